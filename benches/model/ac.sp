* model ac: the OTA's open-loop gain in the drawn core, and the capacitance at SUM, for the real-number model
.param trim=3
* One channel, run in five configurations (alterparam and reset: each its own operating point; the five as five
* channels of one circuit took ~15 times one channel's operating point, in gmin stepping). Its VREF and VTEST pins
* through 1 kOhm and 10 nF; RST low, TEST and SH high (bottom plate on VTEST, S/H tracking), as between a frame's
* samples. SUM (pd) is held at DC by a fixture servo: a 1 GH inductor from a source at
* V(vref) + 0.05 tanh((V(ctia) - lvl) / 0.05), so the CTIA sits at lvl plus its offset (the tanh, of unit slope
* there, keeps SUM within 50 mV of VREF, where the OTA has one operating point: a plain V(ctia) - lvl + V(vref)
* let the operating point settle with the CTIA at -0.19 V); above a few uHz the servo is open and SUM is driven
* from acin through 1 F, through a 0 V meter.
*   a, b, c: high gain, CTIA at 0.5, 0.65 and 0.8 V (the high-gain injection's span): open-loop gain at 1 Hz
*   h, l: high and low gain, CTIA at 0.6 V, tied to AC ground by 1 F (cg): capacitance at SUM at 100 kHz
.param vtest=0.40 lvl=0.5 lowg=0 cg=1e-21
Vdd   vdd 0 {vdd}
Vref_src vref_src 0 0.40
Rref  vref_src vref 1k
Cref  vref 0 10n
Vtest_src vtest_src 0 {vtest}
Rvt   vtest_src vtest 1k
Cvt   vtest 0 10n
Vac   acin 0 DC 0 AC 1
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
Bsv   fb 0 V = V(vref) + 0.05*tanh((V(xc.ctia) - lvl)/0.05)
Lsv   fb pd 1G
Csv   acin m 1
Vm    m pd 0
Cg    xc.ctia 0 {cg}
* start the servo loop at its level (a loop with a B-source can settle on the wrong rail)
.nodeset v(xc.ctia)={lvl} v(pd)=0.4
.include ../../circuits/channel.sp
.include ../../circuits/core.sp
.control
set num_threads=1
* ---- a: high gain, CTIA at 0.5 V
op
let v_a = v(xc.ctia)
echo "ctia_dc_a = $&v_a"
ac lin 1 1 1
let g_a = mag(v(xc.ctia)/v(pd))
echo "a_ota_a = $&g_a"
* ---- b: high gain, CTIA at 0.65 V
alterparam lvl=0.65
reset
op
let v_b = v(xc.ctia)
echo "ctia_dc_b = $&v_b"
ac lin 1 1 1
let g_b = mag(v(xc.ctia)/v(pd))
echo "a_ota_b = $&g_b"
* ---- c: high gain, CTIA at 0.8 V
alterparam lvl=0.8
reset
op
let v_c = v(xc.ctia)
echo "ctia_dc_c = $&v_c"
ac lin 1 1 1
let g_c = mag(v(xc.ctia)/v(pd))
echo "a_ota_c = $&g_c"
* ---- h: high gain, CTIA at 0.6 V and AC ground
alterparam lvl=0.6
alterparam cg=1
reset
op
let v_h = v(xc.ctia)
echo "ctia_dc_h = $&v_h"
ac lin 1 100k 100k
let c_h = imag(i(vm)/v(pd))/(2*pi*100k)
echo "c_sum_h = $&c_h"
* ---- l: low gain, CTIA at 0.6 V and AC ground
alterparam lowg=1
reset
op
let v_l = v(xc.ctia)
echo "ctia_dc_l = $&v_l"
ac lin 1 100k 100k
let c_l = imag(i(vm)/v(pd))/(2*pi*100k)
echo "c_sum_l = $&c_l"
.endc
