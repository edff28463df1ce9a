buffer_step: buffer small-step settling, 1 V recovery, large rising steps, unity-gain phase margin (Tian) and output noise
.include $ROOT/circuits/buffer.sp
Vdd vdd 0 {vdd}
Iib ib 0 DC 1u
Vin inp 0 PWL(0.000u 0.400 1.500u 0.400 1.501u 0.405 3.000u 0.405 3.001u 0.400 4.500u 0.400
+ 4.510u 0.700 6.000u 0.700 6.001u 0.705 7.500u 0.705 7.501u 0.700 9.000u 0.700
+ 9.010u 1.000 10.500u 1.000 10.501u 1.005 12.000u 1.005 12.001u 1.000 13.500u 1.000
+ 13.510u 1.400 15.000u 1.400 15.001u 1.405 16.500u 1.405 16.501u 1.400 18.000u 1.400
+ 18.001u 0.400 21.000u 0.400 21.020u 0.800 24.000u 0.800 24.001u 0.400 27.000u 0.400 27.020u 1.400
+ )
Rin inp in 1k
XCh in 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Cadc out 0 2p
Vmb vdd vddb DC 0
XB vddb 0 in out ib buffer
* large rising steps 0.40 -> 0.80 V (21 us) and 0.40 -> 1.40 V (27 us): through 20 ns edges above (XB), an RC
* edge (390 kOhm into the hold capacitor, ~190 ns, as the S/H passes the CTIA's step; XBR) and 0.5 us ramps (XBS)
Iibr ibr 0 DC 1u
Vinr inpr 0 PWL(0 0.400 21.000u 0.400 21.001u 0.800 24.000u 0.800 24.001u 0.400 27.000u 0.400 27.001u 1.400)
Rinr inpr inr 390k
XChr inr 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Cadcr outr 0 2p
XBR vdd 0 inr outr ibr buffer
Iibs ibs 0 DC 1u
Vins inps 0 PWL(0 0.400 21.000u 0.400 21.500u 0.800 24.000u 0.800 24.001u 0.400 27.000u 0.400 27.500u 1.400)
Rins inps ins 1k
XChs ins 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Cadcs outs 0 2p
XBS vdd 0 ins outs ibs buffer
* Tian fixture: buffer_amp, OUT = f, INN = r; the probe sits outside, between f and r
.subckt tfix vdd f r params: lvl=0.9
Iib ib 0 DC 1u
Vlv lvp 0 DC {lvl}
Rlv lvp inp 1k
XCh inp 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Cadc f 0 2p
Xamp vdd 0 inp r f ib buffer_amp
.ends tfix
XTV0p40 vdd fv0p40 rv0p40 tfix lvl=0.40
Vv0p40 fv0p40 rv0p40 DC 0 AC 1
XTI0p40 vdd fi0p40 ri0p40 tfix lvl=0.40
Vi0p40 fi0p40 ri0p40 DC 0
Ii0p40 0 ri0p40 DC 0 AC 1
XTV0p65 vdd fv0p65 rv0p65 tfix lvl=0.65
Vv0p65 fv0p65 rv0p65 DC 0 AC 1
XTI0p65 vdd fi0p65 ri0p65 tfix lvl=0.65
Vi0p65 fi0p65 ri0p65 DC 0
Ii0p65 0 ri0p65 DC 0 AC 1
XTV0p90 vdd fv0p90 rv0p90 tfix lvl=0.90
Vv0p90 fv0p90 rv0p90 DC 0 AC 1
XTI0p90 vdd fi0p90 ri0p90 tfix lvl=0.90
Vi0p90 fi0p90 ri0p90 DC 0
Ii0p90 0 ri0p90 DC 0 AC 1
XTV1p15 vdd fv1p15 rv1p15 tfix lvl=1.15
Vv1p15 fv1p15 rv1p15 DC 0 AC 1
XTI1p15 vdd fi1p15 ri1p15 tfix lvl=1.15
Vi1p15 fi1p15 ri1p15 DC 0
Ii1p15 0 ri1p15 DC 0 AC 1
XTV1p40 vdd fv1p40 rv1p40 tfix lvl=1.40
Vv1p40 fv1p40 rv1p40 DC 0 AC 1
XTI1p40 vdd fi1p40 ri1p40 tfix lvl=1.40
Vi1p40 fi1p40 ri1p40 DC 0
Ii1p40 0 ri1p40 DC 0 AC 1
* noise fixture
Iibn ibn 0 DC 1u
Vnin nin 0 DC 0.90 AC 1
Cadcn onz 0 2p
XBN vdd 0 nin onz ibn buffer
.nodeset v(fv0p40)=0.40 v(fi0p40)=0.40 v(fv0p65)=0.65 v(fi0p65)=0.65 v(fv0p90)=0.90 v(fi0p90)=0.90 v(fv1p15)=1.15 v(fi1p15)=1.15 v(fv1p40)=1.40 v(fi1p40)=1.40 v(onz)=0.9
.save in out vmb#branch onz fv0p40 rv0p40 fv0p65 rv0p65 fv0p90 rv0p90 fv1p15 rv1p15 fv1p40 rv1p40 vi0p40#branch vi0p65#branch vi0p90#branch vi1p15#branch vi1p40#branch
.control
set num_threads=1
op
ac dec 20 1 1g
let pmw = 180
let tv = -v(fv0p40)/v(rv0p40)
let ti = -i(vi0p40)/(1 + i(vi0p40))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 cross=last
meas ac phu find tph at=ugf
let pm = 180 + phu
let ugm = ugf/1e6
let dc = tdb[0]
echo "pm_deg_0p40 = $&pm"
echo "ugf_mhz_0p40 = $&ugm"
echo "loop_db_0p40 = $&dc"
let pmw = min(pmw, pm)
let tv = -v(fv0p65)/v(rv0p65)
let ti = -i(vi0p65)/(1 + i(vi0p65))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 cross=last
meas ac phu find tph at=ugf
let pm = 180 + phu
let ugm = ugf/1e6
let dc = tdb[0]
echo "pm_deg_0p65 = $&pm"
echo "ugf_mhz_0p65 = $&ugm"
echo "loop_db_0p65 = $&dc"
let pmw = min(pmw, pm)
let tv = -v(fv0p90)/v(rv0p90)
let ti = -i(vi0p90)/(1 + i(vi0p90))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 cross=last
meas ac phu find tph at=ugf
let pm = 180 + phu
let ugm = ugf/1e6
let dc = tdb[0]
echo "pm_deg_0p90 = $&pm"
echo "ugf_mhz_0p90 = $&ugm"
echo "loop_db_0p90 = $&dc"
let pmw = min(pmw, pm)
let tv = -v(fv1p15)/v(rv1p15)
let ti = -i(vi1p15)/(1 + i(vi1p15))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 cross=last
meas ac phu find tph at=ugf
let pm = 180 + phu
let ugm = ugf/1e6
let dc = tdb[0]
echo "pm_deg_1p15 = $&pm"
echo "ugf_mhz_1p15 = $&ugm"
echo "loop_db_1p15 = $&dc"
let pmw = min(pmw, pm)
let tv = -v(fv1p40)/v(rv1p40)
let ti = -i(vi1p40)/(1 + i(vi1p40))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 cross=last
meas ac phu find tph at=ugf
let pm = 180 + phu
let ugm = ugf/1e6
let dc = tdb[0]
echo "pm_deg_1p40 = $&pm"
echo "ugf_mhz_1p40 = $&ugm"
echo "loop_db_1p40 = $&dc"
let pmw = min(pmw, pm)
echo "pm_deg = $&pmw"
save all
noise v(onz) vnin dec 20 1k 1g
setplot noise2
let nuv = onoise_total*1e6
echo "noise_uv = $&nuv"
delete all
save in out vmb#branch outr outs
* tight tolerances for the 50 uV settling band, in the transient only
option reltol=1e-5 abstol=1e-14 vntol=1e-8
tran 0.5n 30u 0 1n
let sworst = 0
meas tran vf find v(out) at=2.980u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=1.500u to=2.980u
let ts = (tx - 1.500u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_1p50 = $&ts"
meas tran vf find v(out) at=4.480u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=3.000u to=4.480u
let ts = (tx - 3.000u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_3p00 = $&ts"
meas tran vf find v(out) at=7.480u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=6.000u to=7.480u
let ts = (tx - 6.000u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_6p00 = $&ts"
meas tran vf find v(out) at=8.980u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=7.500u to=8.980u
let ts = (tx - 7.500u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_7p50 = $&ts"
meas tran vf find v(out) at=11.980u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=10.500u to=11.980u
let ts = (tx - 10.500u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_10p50 = $&ts"
meas tran vf find v(out) at=13.480u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=12.000u to=13.480u
let ts = (tx - 12.000u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_12p00 = $&ts"
meas tran vf find v(out) at=16.480u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=15.000u to=16.480u
let ts = (tx - 15.000u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_15p00 = $&ts"
meas tran vf find v(out) at=17.980u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=16.500u to=17.980u
let ts = (tx - 16.500u)*1e9
let sworst = max(sworst, ts)
echo "settle_ns_16p50 = $&ts"
echo "settle_ns = $&sworst"
meas tran vf find v(out) at=20.98u
let err = abs(v(out) - vf)
meas tran tx when err=50u cross=last from=18u to=20.98u
meas tran ty when err=1m cross=last from=18u to=20.98u
let rec = (tx - 18u)*1e9
let rec1 = (ty - 18u)*1e9
echo "recover_ns = $&rec"
echo "recover_1mv_ns = $&rec1"
* large rising steps: the wrong-way dip (mV) and the overshoot (% of the step), each edge and their worst
let dipw = 0
let ovw = -100
meas tran v0 find v(out) at=20.99u
meas tran vmin min v(out) from=21u to=21.6u
meas tran vmax max v(out) from=21u to=23.9u
meas tran vf find v(out) at=23.95u
let dip = (v0 - vmin)*1e3
let ovp = 100*(vmax - vf)/(vf - v0)
let dipw = max(dipw, dip)
let ovw = max(ovw, ovp)
echo "rise_dip_mv_out_21 = $&dip"
echo "rise_over_pct_out_21 = $&ovp"
meas tran v0 find v(out) at=26.99u
meas tran vmin min v(out) from=27u to=27.6u
meas tran vmax max v(out) from=27u to=29.9u
meas tran vf find v(out) at=29.95u
let dip = (v0 - vmin)*1e3
let ovp = 100*(vmax - vf)/(vf - v0)
let dipw = max(dipw, dip)
let ovw = max(ovw, ovp)
echo "rise_dip_mv_out_27 = $&dip"
echo "rise_over_pct_out_27 = $&ovp"
meas tran v0 find v(outr) at=20.99u
meas tran vmin min v(outr) from=21u to=21.6u
meas tran vmax max v(outr) from=21u to=23.9u
meas tran vf find v(outr) at=23.95u
let dip = (v0 - vmin)*1e3
let ovp = 100*(vmax - vf)/(vf - v0)
let dipw = max(dipw, dip)
let ovw = max(ovw, ovp)
echo "rise_dip_mv_outr_21 = $&dip"
echo "rise_over_pct_outr_21 = $&ovp"
meas tran v0 find v(outr) at=26.99u
meas tran vmin min v(outr) from=27u to=27.6u
meas tran vmax max v(outr) from=27u to=29.9u
meas tran vf find v(outr) at=29.95u
let dip = (v0 - vmin)*1e3
let ovp = 100*(vmax - vf)/(vf - v0)
let dipw = max(dipw, dip)
let ovw = max(ovw, ovp)
echo "rise_dip_mv_outr_27 = $&dip"
echo "rise_over_pct_outr_27 = $&ovp"
meas tran v0 find v(outs) at=20.99u
meas tran vmin min v(outs) from=21u to=21.6u
meas tran vmax max v(outs) from=21u to=23.9u
meas tran vf find v(outs) at=23.95u
let dip = (v0 - vmin)*1e3
let ovp = 100*(vmax - vf)/(vf - v0)
let dipw = max(dipw, dip)
let ovw = max(ovw, ovp)
echo "rise_dip_mv_outs_21 = $&dip"
echo "rise_over_pct_outs_21 = $&ovp"
meas tran v0 find v(outs) at=26.99u
meas tran vmin min v(outs) from=27u to=27.6u
meas tran vmax max v(outs) from=27u to=29.9u
meas tran vf find v(outs) at=29.95u
let dip = (v0 - vmin)*1e3
let ovp = 100*(vmax - vf)/(vf - v0)
let dipw = max(dipw, dip)
let ovw = max(ovw, ovp)
echo "rise_dip_mv_outs_27 = $&dip"
echo "rise_over_pct_outs_27 = $&ovp"
echo "rise_dip_mv = $&dipw"
echo "rise_over_pct = $&ovw"
meas tran idd avg i(vmb) from=1u to=1.4u
let iddu = idd*1e6
echo "idd_ua = $&iddu"
meas tran idd14 avg i(vmb) from=14.6u to=15u
let iddu14 = idd14*1e6
echo "idd_ua_1p40 = $&iddu14"
.endc
.end
