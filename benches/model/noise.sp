* model noise: each range's output noise at the buffer (S/H tracking), for the real-number model's samples
.param trim=3
* Two channels, high gain (h) and low gain (l), in the integrate configuration with the S/H tracking, each held at
* DC by a 1 GH inductor across SUM and the CTIA (open above 20 Hz), as in the noise bench; .noise at each buffer
* output, 1 kHz to 1 GHz. The model adds one kT/C_h of the hold capacitor to each sample (houlux/model.py).
Vdd   vdd 0 {vdd}
Vref_src vref_src 0 0.40
Rref  vref_src vref 1k
Cref  vref 0 10n
Vtest_src vtest_src 0 DC 0.40 AC 1
Rvt   vtest_src vtest 1k
Cvt   vtest 0 10n
Vhi   hi 0 {vdd}
Vt0   t0 0 {vdd*(trim-2*floor(trim/2))}
Vt1   t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2   t2 0 {vdd*floor(trim/4)}
* ---- h: high gain
Ibiash vdd ibsh 1u
Rbiash ibsh ibh 1k
Cbiash ibh 0 2p
Rrsth 0 rsth 200
Rlgh 0 lgh 200
Rshh hi shh 200
Rtesth hi testh 200
Cpdh pdh 0 2p
Cadch outh 0 2p
Xch vdd 0 ibh t0 t1 t2 vref vtest pdh rsth lgh shh testh outh channel
Lholdh pdh xch.ctia 1G
* ---- l: low gain
Ibiasl vdd ibsl 1u
Rbiasl ibsl ibl 1k
Cbiasl ibl 0 2p
Rrstl 0 rstl 200
Rlgl hi lgl 200
Rshl hi shl 200
Rtestl hi testl 200
Cpdl pdl 0 2p
Cadcl outl 0 2p
Xcl vdd 0 ibl t0 t1 t2 vref vtest pdl rstl lgl shl testl outl channel
Lholdl pdl xcl.ctia 1G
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
op
let const.tkelvin = v(tprobe) + 273.15
noise v(outh) vtest_src dec 20 1k 1G 1
setplot noise2
let const.vn_h = onoise_total
setplot const
noise v(outl) vtest_src dec 20 1k 1G 1
setplot noise4
let const.vn_l = onoise_total
setplot const
echo "tkelvin = $&tkelvin"
echo "vn_out_high = $&vn_h"
echo "vn_out_low = $&vn_l"
.endc
