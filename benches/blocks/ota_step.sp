ota_step: OTA high-gain settling (tau_h, 0.4 V step to 0.1 mV), reset offset and loop gain of the reset, high- and low-gain loops
.include $ROOT/circuits/ota.sp
* Common: supply, VREF pin through 1 kOhm with its 10 nF decoupler. Each fixture sinks its own IB (2 uA,
* TRIM 3) as the bias mirror does, and loads OUT with the hold MIM (0.5 pF) plus 0.5 pF (bank bottom plates,
* buffer input). SUM carries the photodiode (2 pF) and the 0.1 pF test unit (MIM, bottom plate grounded).
Vdd vdd 0 {vdd}
Vref vrefp 0 DC 0.40
Rref vrefp inp 1k
Cref inp 0 10n

* ---- transient: reset through an NMOS switch (~5 kOhm), release, then +-0.1 V on the test unit's bottom plate
* (a 0.1 pF x 0.1 V packet, OUT steps 0.1 V: small-signal, no slewing). RST and the step through 200 Ohm.
Vddt vddt 0 {vdd}
Iibt ibt 0 DC 2u
Iibrt ibrt 0 DC 2u
Xt vddt 0 inp sumt outt ibt ibrt ota
Cpdt sumt 0 2p
XCtt sumt vtt sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCft sumt outt sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XMrt outt rstg sumt 0 sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vrst rstp 0 PULSE(1.8 0 5u 2n 2n 1 2)
Rrst rstp rstg 200
Vstep vtp 0 PWL(0 0.2 8u 0.2 8.002u 0.1 11u 0.1 11.002u 0.2)
Rstep vtp vtt 200
XCht outt 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=5
Clt outt 0 0.5p

* ---- transient, full injection step: a second OTA, same fixture, reset released at 5 us; the test unit's bottom
* plate falls 0.4 V at 8 us (OUT rises 0.4 V, reset to reset + 0.4 V as in a falling injection) and rises back
* at 16 us (OUT falls back to the reset level, as in a rising injection). The error 2 us after each edge is read
* against the level 8 us after it (a slow booster doublet would show as a tail that the 2 us windows keep).
Vdds vdds 0 {vdd}
Iibs ibs 0 DC 2u
Iibrs ibrs 0 DC 2u
Xs vdds 0 inp sums outs ibs ibrs ota
Cpds sums 0 2p
XCts sums vts sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCfs sums outs sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XMrs outs rstg sums 0 sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsteps vsp 0 PWL(0 0.4 8u 0.4 8.002u 0 16u 0 16.002u 0.4)
Rsteps vsp vts 200
XChs outs 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=5
Cls outs 0 0.5p

* ---- loop gain (Tian's method): the loop is cut at the OTA output, OA (OTA side) to ON (network side), by
* Vpr_* and Ipr_*; all five loops run side by side, each with its own OTA.
.subckt fx_load on
XCh on 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=5
Cl on 0 0.5p
.ends fx_load
* reset: unit 0 across SUM-OUT and the reset switch closed (gate at VDD)
.subckt fx_reset vdd inp oa on
Iib ib 0 DC 2u
Iibr ibr 0 DC 2u
Xo vdd 0 inp sum oa ib ibr ota
Cpd sum 0 2p
XCt sum 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCf sum on sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XMr on vdd sum 0 sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl on fx_load
.ends fx_reset
* integrate: NF units of feedback; DC held by 1 GH across them (reset level) or by 1 GOhm with 0.5 nA out of SUM
* (mid-scale, OUT ~ 0.9 V). Chx (1 fF) gives the node between the 1 GH and the 1 GOhm a capacitance: without it the
* transient can ring on that node and stall (met with one mismatch draw); through 1 GOhm it loads nothing.
.subckt fx_int vdd inp oa on params: nf=1 mid=0
Iib ib 0 DC 2u
Iibr ibr 0 DC 2u
Xo vdd 0 inp sum oa ib ibr ota
Cpd sum 0 2p
XCt sum 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCf sum on sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m={nf}
Lhold sum hx 1G
Rhold hx on {1m + mid*1G}
Chx hx 0 1f
Ipd sum 0 DC {mid*0.5n}
Xl on fx_load
.ends fx_int
Xrs vdd inp oa_rs on_rs fx_reset
Xhr vdd inp oa_hr on_hr fx_int nf=1 mid=0
Xhm vdd inp oa_hm on_hm fx_int nf=1 mid=1
Xlr vdd inp oa_lr on_lr fx_int nf=21 mid=0
Xlm vdd inp oa_lm on_lm fx_int nf=21 mid=1
Vpr_rs on_rs oa_rs DC 0 AC 1
Ipr_rs 0 on_rs DC 0 AC 0
Vpr_hr on_hr oa_hr DC 0 AC 1
Ipr_hr 0 on_hr DC 0 AC 0
Vpr_hm on_hm oa_hm DC 0 AC 1
Ipr_hm 0 on_hm DC 0 AC 0
Vpr_lr on_lr oa_lr DC 0 AC 1
Ipr_lr 0 on_lr DC 0 AC 0
Vpr_lm on_lm oa_lm DC 0 AC 1
Ipr_lm 0 on_lm DC 0 AC 0
.save outt sumt inp vtt outs on_rs on_hr on_hm on_lr on_lm i(vddt) i(vpr_rs) i(vpr_hr) i(vpr_hm) i(vpr_lr) i(vpr_lm)

.control
set num_threads=1
* ---------------- transient
tran 2n 24u
meas tran vsum_rst avg v(sumt) from=4.5u to=4.9u
meas tran vref_rst avg v(inp) from=4.5u to=4.9u
meas tran vout_rst avg v(outt) from=4.5u to=4.9u
meas tran idd_avg avg i(vddt) from=4.5u to=4.9u
let offset_mv = (vsum_rst - vref_rst)*1000
let idd_ua = -idd_avg*1e6
echo "offset_mv = $&offset_mv"
echo "vout_reset_v = $&vout_rst"
echo "idd_ua = $&idd_ua"
* rising step at 8 us (bottom plate falls 0.1 V), falling step back at 11 us
meas tran v0u find v(outt) at=7.95u
meas tran v1u find v(outt) at=10.95u
let a1u = v0u + (v1u-v0u)*(1-exp(-1))
let a3u = v0u + (v1u-v0u)*(1-exp(-3))
meas tran t1u when v(outt)=a1u rise=1 from=8u
meas tran t3u when v(outt)=a3u rise=1 from=8u
meas tran v1d find v(outt) at=13.95u
let a1d = v1u + (v1d-v1u)*(1-exp(-1))
let a3d = v1u + (v1d-v1u)*(1-exp(-3))
meas tran t1d when v(outt)=a1d fall=1 from=11u
meas tran t3d when v(outt)=a3d fall=1 from=11u
let tau_up_ns = (t3u - t1u)/2*1e9
let tau_dn_ns = (t3d - t1d)/2*1e9
let step_v = v1u - v0u
let tau_h_ns = max(tau_up_ns, tau_dn_ns)
echo "step_v = $&step_v"
echo "tau_up_ns = $&tau_up_ns"
echo "tau_dn_ns = $&tau_dn_ns"
echo "tau_h_ns = $&tau_h_ns"
* 0.4 V step: OUT 2 us after each edge against OUT 8 us after it
meas tran vs_pre find v(outs) at=7.95u
meas tran vs_u2 find v(outs) at=10u
meas tran vs_u8 find v(outs) at=16u
meas tran vs_d2 find v(outs) at=18u
meas tran vs_d8 find v(outs) at=24u
let step4_v = vs_u8 - vs_pre
let err_up_mv = (vs_u2 - vs_u8)*1000
let err_dn_mv = (vs_d2 - vs_d8)*1000
let settle_err_mv_2us = max(abs(err_up_mv), abs(err_dn_mv))
echo "step4_v = $&step4_v"
echo "settle_err_up_mv_2us = $&err_up_mv"
echo "settle_err_dn_mv_2us = $&err_dn_mv"
echo "settle_err_mv_2us = $&settle_err_mv_2us"
* ---------------- loop gain: run 1 voltage injection, run 2 current injection
ac dec 40 1k 1G
foreach n rs hr hm lr lm
  let v1_$n = v(on_$n)
  let i1_$n = i(vpr_$n)
  alter vpr_$n ac = 0
  alter ipr_$n ac = 1
end
ac dec 40 1k 1G
foreach n rs hr hm lr lm
  let tl = -1/(1-1/(2*(ac1.i1_$n*v(on_$n)-ac1.v1_$n*i(vpr_$n))+ac1.v1_$n+i(vpr_$n)))
  let tdb_$n = db(tl)
  let tph_$n = 180/pi*cph(tl)
  let tdc = tdb_$n[0]
  meas ac fu_$n when tdb_$n=0 fall=1
  meas ac ph_$n find tph_$n when tdb_$n=0 fall=1
  let fu_mhz = fu_$n/1e6
  let pm = 180 + ph_$n
  echo "loopgain_db_1k_$n = $&tdc"
  echo "ugf_mhz_$n = $&fu_mhz"
  echo "pm_deg_$n = $&pm"
end
.endc
.end
