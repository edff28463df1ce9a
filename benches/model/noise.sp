* model noise: each range's output noise and its gain from VREF with the gate open, for the real-number model
.param trim=3
* One channel in the integrate configuration with the S/H tracking, held at DC by a 1 GH inductor across SUM and
* the CTIA (open above 20 Hz), as in the noise bench; run in two configurations, high gain and then low gain
* (alterparam and reset: each its own operating point, where one circuit of two channels took more than twice one
* channel's). In each: the CTIA's gain from VREF at 10 kHz (.ac, the VREF pin's source at AC 1), then .noise at the
* buffer output, 1 kHz to 1 GHz (its input source only refers the noise to an input, which is not used). The model
* adds one kT/C_h of the hold capacitor to each sample (houlux/model.py).
.param lowg=0
Vdd   vdd 0 {vdd}
Vref_src vref_src 0 DC 0.40 AC 1
Rref  vref_src vref 1k
Cref  vref 0 10n
Vtest_src vtest_src 0 0.40
Rvt   vtest_src vtest 1k
Cvt   vtest 0 10n
Vhi   hi 0 {vdd}
Vt0   t0 0 {vdd*(trim-2*floor(trim/2))}
Vt1   t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2   t2 0 {vdd*floor(trim/4)}
Vlg   lg_drv 0 {vdd*lowg}
Ibias vdd ibs 1u
Rbias ibs ib 1k
Cbias ib 0 2p
Rrst  0 rst 200
Rlg   lg_drv lg 200
Rsh   hi sh 200
Rtest hi test 200
Cpd   pd 0 2p
Cadc  out 0 2p
Xc vdd 0 ib t0 t1 t2 vref vtest pd rst lg sh test out channel
Lhold pd xc.ctia 1G
.include ../../circuits/channel.sp
.include ../../circuits/core.sp
* the circuit's temperature, read for kT (a bench probe, not part of the channel)
Btemp tprobe 0 V=temper
Rtemp tprobe 0 1
.control
set num_threads=1
let tkelvin = 0
let vn_h = 0
let vn_l = 0
let g_h = 0
let g_l = 0
let q_h = 0
let q_l = 0
* ---- high gain
op
let const.tkelvin = v(tprobe) + 273.15
ac lin 1 10k 10k
let const.g_h = real(v(xc.ctia)/v(vref))
let const.q_h = imag(v(xc.ctia)/v(vref))
noise v(out) vref_src dec 20 1k 1G 1
setplot noise2
let const.vn_h = onoise_total
setplot const
* ---- low gain
alterparam lowg=1
reset
ac lin 1 10k 10k
let const.g_l = real(v(xc.ctia)/v(vref))
let const.q_l = imag(v(xc.ctia)/v(vref))
noise v(out) vref_src dec 20 1k 1G 1
setplot noise4
let const.vn_l = onoise_total
setplot const
echo "tkelvin = $&tkelvin"
echo "vn_out_high = $&vn_h"
echo "vn_out_low = $&vn_l"
echo "g_vref_high = $&g_h"
echo "g_vref_low = $&g_l"
echo "g_vref_high_imag = $&q_h"
echo "g_vref_low_imag = $&q_l"
.endc
