* model ac: the OTA's open-loop gain in the drawn core, and the capacitance at SUM, for the real-number model
.param trim=3
* Five channels, each with its own bias pin, logic pins and loads; the VREF and VTEST pins (1 kOhm, 10 nF) and
* the trim pins are shared. RST is low, TEST and SH high (bottom plate on VTEST, S/H tracking), as between a
* frame's samples. SUM (pd*) is held at DC by a fixture servo: a 1 GH inductor from a source at
* V(vref) + 0.05 tanh((V(ctia) - LVL) / 0.05), so the CTIA sits at LVL plus its offset (the tanh, of unit slope
* there, keeps SUM within 50 mV of VREF, where the OTA has one operating point: a plain V(ctia) - LVL + V(vref)
* let the operating point settle with the CTIA at -0.19 V); above a few uHz the servo is open and SUM is driven
* from acin through 1 F, through a 0 V meter.
*   a, b, c: high gain, CTIA at 0.5, 0.65 and 0.8 V (the high-gain injection's span): open-loop gain at 1 Hz
*   h, l: high and low gain, CTIA at 0.6 V, tied to AC ground by 1 F: capacitance at SUM at 100 kHz
.param vtest=0.40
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
* ---- a: high gain, CTIA at 0.5 V
Ibiasa vdd ibsa 1u
Rbiasa ibsa iba 1k
Cbiasa iba 0 2p
Rrsta 0 rsta 200
Rlga 0 lga 200
Rsha hi sha 200
Rtesta hi testa 200
Cpda pda 0 2p
Cadca outa 0 2p
Xca vdd 0 iba t0 t1 t2 vref vtest pda rsta lga sha testa outa channel
Bsva fba 0 V = V(vref) + 0.05*tanh((V(xca.ctia) - 0.5)/0.05)
Lsva fba pda 1G
Csva acin ma 1
Vma ma pda 0
* ---- b: high gain, CTIA at 0.65 V
Ibiasb vdd ibsb 1u
Rbiasb ibsb ibb 1k
Cbiasb ibb 0 2p
Rrstb 0 rstb 200
Rlgb 0 lgb 200
Rshb hi shb 200
Rtestb hi testb 200
Cpdb pdb 0 2p
Cadcb outb 0 2p
Xcb vdd 0 ibb t0 t1 t2 vref vtest pdb rstb lgb shb testb outb channel
Bsvb fbb 0 V = V(vref) + 0.05*tanh((V(xcb.ctia) - 0.65)/0.05)
Lsvb fbb pdb 1G
Csvb acin mb 1
Vmb mb pdb 0
* ---- c: high gain, CTIA at 0.8 V
Ibiasc vdd ibsc 1u
Rbiasc ibsc ibc 1k
Cbiasc ibc 0 2p
Rrstc 0 rstc 200
Rlgc 0 lgc 200
Rshc hi shc 200
Rtestc hi testc 200
Cpdc pdc 0 2p
Cadcc outc 0 2p
Xcc vdd 0 ibc t0 t1 t2 vref vtest pdc rstc lgc shc testc outc channel
Bsvc fbc 0 V = V(vref) + 0.05*tanh((V(xcc.ctia) - 0.8)/0.05)
Lsvc fbc pdc 1G
Csvc acin mc 1
Vmc mc pdc 0
* ---- h: high gain, CTIA at 0.6 V and AC ground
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
Bsvh fbh 0 V = V(vref) + 0.05*tanh((V(xch.ctia) - 0.6)/0.05)
Lsvh fbh pdh 1G
Csvh acin mh 1
Vmh mh pdh 0
Cgh xch.ctia 0 1
* ---- l: low gain, CTIA at 0.6 V and AC ground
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
Bsvl fbl 0 V = V(vref) + 0.05*tanh((V(xcl.ctia) - 0.6)/0.05)
Lsvl fbl pdl 1G
Csvl acin ml 1
Vml ml pdl 0
Cgl xcl.ctia 0 1
* start the servo loops at their levels (a loop with a B-source can settle on the wrong rail)
.nodeset v(xca.ctia)=0.5 v(xcb.ctia)=0.65 v(xcc.ctia)=0.8 v(xch.ctia)=0.6 v(xcl.ctia)=0.6
.nodeset v(pda)=0.4 v(pdb)=0.4 v(pdc)=0.4 v(pdh)=0.4 v(pdl)=0.4
.include ../../circuits/channel.sp
.include ../../circuits/core.sp
.control
set num_threads=1
op
let v_a = v(xca.ctia)
echo "ctia_dc_a = $&v_a"
let v_b = v(xcb.ctia)
echo "ctia_dc_b = $&v_b"
let v_c = v(xcc.ctia)
echo "ctia_dc_c = $&v_c"
let v_h = v(xch.ctia)
echo "ctia_dc_h = $&v_h"
let v_l = v(xcl.ctia)
echo "ctia_dc_l = $&v_l"
ac lin 1 1 1
let g_a = mag(v(xca.ctia)/v(pda))
echo "a_ota_a = $&g_a"
let g_b = mag(v(xcb.ctia)/v(pdb))
echo "a_ota_b = $&g_b"
let g_c = mag(v(xcc.ctia)/v(pdc))
echo "a_ota_c = $&g_c"
ac lin 1 100k 100k
let c_h = imag(i(vmh)/v(pdh))/(2*pi*100k)
echo "c_sum_h = $&c_h"
let c_l = imag(i(vml)/v(pdl))/(2*pi*100k)
echo "c_sum_l = $&c_l"
.endc
