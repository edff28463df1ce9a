ota_gain_trim: OTA DC open-loop gain, fold level, sink and cascode saturation at each TRIM code, ideal bias sinks
.include $ROOT/circuits/ota.sp
.subckt gfix vdd inp acin out params: lvl=0.4 code=3
Iib ib 0 DC {0.5u*(1+code)} $ IB_OTA at the code, as the bias mirror sinks it
Iibr ibr 0 DC 2u $ IB_REF, untrimmed
Bsv fb 0 V = V(out) - {lvl} + V(inp)
Lsv fb inn 1G
Csv inn acin 1
Csum inn 0 2.1p
XCh out 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=5
Cout out 0 0.5p
Xota vdd 0 inp inn out ib ibr ota
.ends gfix
Vdd vdd 0 {vdd}
Vref vrefp 0 DC 0.40
Rref vrefp inp 1k
Cref inp 0 10n
Vac acin 0 DC 0 AC 1
X0_040 vdd inp acin o0_040 gfix lvl=0.40 code=0
X0_080 vdd inp acin o0_080 gfix lvl=0.80 code=0
X0_120 vdd inp acin o0_120 gfix lvl=1.20 code=0
X0_140 vdd inp acin o0_140 gfix lvl=1.40 code=0
X0_145 vdd inp acin o0_145 gfix lvl=1.45 code=0
X1_040 vdd inp acin o1_040 gfix lvl=0.40 code=1
X1_080 vdd inp acin o1_080 gfix lvl=0.80 code=1
X1_120 vdd inp acin o1_120 gfix lvl=1.20 code=1
X1_140 vdd inp acin o1_140 gfix lvl=1.40 code=1
X1_145 vdd inp acin o1_145 gfix lvl=1.45 code=1
X2_040 vdd inp acin o2_040 gfix lvl=0.40 code=2
X2_080 vdd inp acin o2_080 gfix lvl=0.80 code=2
X2_120 vdd inp acin o2_120 gfix lvl=1.20 code=2
X2_140 vdd inp acin o2_140 gfix lvl=1.40 code=2
X2_145 vdd inp acin o2_145 gfix lvl=1.45 code=2
X3_040 vdd inp acin o3_040 gfix lvl=0.40 code=3
X3_080 vdd inp acin o3_080 gfix lvl=0.80 code=3
X3_120 vdd inp acin o3_120 gfix lvl=1.20 code=3
X3_140 vdd inp acin o3_140 gfix lvl=1.40 code=3
X3_145 vdd inp acin o3_145 gfix lvl=1.45 code=3
X4_040 vdd inp acin o4_040 gfix lvl=0.40 code=4
X4_080 vdd inp acin o4_080 gfix lvl=0.80 code=4
X4_120 vdd inp acin o4_120 gfix lvl=1.20 code=4
X4_140 vdd inp acin o4_140 gfix lvl=1.40 code=4
X4_145 vdd inp acin o4_145 gfix lvl=1.45 code=4
X5_040 vdd inp acin o5_040 gfix lvl=0.40 code=5
X5_080 vdd inp acin o5_080 gfix lvl=0.80 code=5
X5_120 vdd inp acin o5_120 gfix lvl=1.20 code=5
X5_140 vdd inp acin o5_140 gfix lvl=1.40 code=5
X5_145 vdd inp acin o5_145 gfix lvl=1.45 code=5
X6_040 vdd inp acin o6_040 gfix lvl=0.40 code=6
X6_080 vdd inp acin o6_080 gfix lvl=0.80 code=6
X6_120 vdd inp acin o6_120 gfix lvl=1.20 code=6
X6_140 vdd inp acin o6_140 gfix lvl=1.40 code=6
X6_145 vdd inp acin o6_145 gfix lvl=1.45 code=6
X7_040 vdd inp acin o7_040 gfix lvl=0.40 code=7
X7_080 vdd inp acin o7_080 gfix lvl=0.80 code=7
X7_120 vdd inp acin o7_120 gfix lvl=1.20 code=7
X7_140 vdd inp acin o7_140 gfix lvl=1.40 code=7
X7_145 vdd inp acin o7_145 gfix lvl=1.45 code=7
.control
set num_threads=1
op
* per code and level: the folding node f2, the sink XM7 and NMOS cascode XM9 (Vds, Vdsat), the PMOS cascode XM13
* (Vsd, Vdsat) and the top XM11 (Vsd, Vdsat), output side
foreach k 0 1 2 3 4 5 6 7
  foreach l 040 080 120 140 145
    let fold = v(x{$k}_{$l}.xota.f2)
    let vdsat = @m.x{$k}_{$l}.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
    let vcas = v(o{$k}_{$l}) - v(x{$k}_{$l}.xota.f2)
    let vdcas = @m.x{$k}_{$l}.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
    let vpc = v(x{$k}_{$l}.xota.t2) - v(o{$k}_{$l})
    let vdpc = @m.x{$k}_{$l}.xota.xm13.msky130_fd_pr__pfet_01v8[vdsat]
    let vtop = v(vdd) - v(x{$k}_{$l}.xota.t2)
    let vdtop = @m.x{$k}_{$l}.xota.xm11.msky130_fd_pr__pfet_01v8[vdsat]
    echo "fold_v_t{$k}_{$l} = $&fold  sink_vdsat_t{$k}_{$l} = $&vdsat  cas_vds_t{$k}_{$l} = $&vcas  cas_vdsat_t{$k}_{$l} = $&vdcas"
    echo "pcas_vsd_t{$k}_{$l} = $&vpc  pcas_vdsat_t{$k}_{$l} = $&vdpc  top_vsd_t{$k}_{$l} = $&vtop  top_vdsat_t{$k}_{$l} = $&vdtop"
  end
  let sid = @m.x{$k}_040.xota.xm7.msky130_fd_pr__nfet_01v8[id]
  let serr = 100*(sid/(5*0.5u*(1+$k)) - 1)
  echo "sink_err_pct_t{$k} = $&serr"
  let nbs = v(x{$k}_040.xota.nbs)
  let nbr = v(x{$k}_040.xota.nbr)
  echo "nbs_v_t{$k} = $&nbs  nbr_v_t{$k} = $&nbr"
end
ac lin 1 1 1
foreach k 0 1 2 3 4 5 6 7
  foreach l 040 080 120 140 145
    let g = vdb(o{$k}_{$l})
    echo "gain_db_t{$k}_{$l} = $&g"
  end
end
.endc
.end
