* model vref: the CTIA's gain from VREF with the gate open, in each range, for the real-number model
.param trim=3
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
.control
set num_threads=1
op
ac lin 1 10k 10k
let g_h = real(v(xch.ctia)/v(vref))
let g_l = real(v(xcl.ctia)/v(vref))
let q_h = imag(v(xch.ctia)/v(vref))
let q_l = imag(v(xcl.ctia)/v(vref))
echo "g_vref_high = $&g_h"
echo "g_vref_low = $&g_l"
echo "g_vref_high_imag = $&q_h"
echo "g_vref_low_imag = $&q_l"
.endc
