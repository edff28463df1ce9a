ota_gain_trim: OTA DC open-loop gain, fold level and sink saturation at each TRIM code, ideal bias sinks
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
X1_040 vdd inp acin o1_040 gfix lvl=0.40 code=1
X1_080 vdd inp acin o1_080 gfix lvl=0.80 code=1
X1_120 vdd inp acin o1_120 gfix lvl=1.20 code=1
X2_040 vdd inp acin o2_040 gfix lvl=0.40 code=2
X2_080 vdd inp acin o2_080 gfix lvl=0.80 code=2
X2_120 vdd inp acin o2_120 gfix lvl=1.20 code=2
X3_040 vdd inp acin o3_040 gfix lvl=0.40 code=3
X3_080 vdd inp acin o3_080 gfix lvl=0.80 code=3
X3_120 vdd inp acin o3_120 gfix lvl=1.20 code=3
X4_040 vdd inp acin o4_040 gfix lvl=0.40 code=4
X4_080 vdd inp acin o4_080 gfix lvl=0.80 code=4
X4_120 vdd inp acin o4_120 gfix lvl=1.20 code=4
X5_040 vdd inp acin o5_040 gfix lvl=0.40 code=5
X5_080 vdd inp acin o5_080 gfix lvl=0.80 code=5
X5_120 vdd inp acin o5_120 gfix lvl=1.20 code=5
X6_040 vdd inp acin o6_040 gfix lvl=0.40 code=6
X6_080 vdd inp acin o6_080 gfix lvl=0.80 code=6
X6_120 vdd inp acin o6_120 gfix lvl=1.20 code=6
X7_040 vdd inp acin o7_040 gfix lvl=0.40 code=7
X7_080 vdd inp acin o7_080 gfix lvl=0.80 code=7
X7_120 vdd inp acin o7_120 gfix lvl=1.20 code=7
.control
set num_threads=1
op
let fold = v(x0_040.xota.f2)
let vds = v(x0_040.xota.f2)
let vdsat = @m.x0_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o0_040) - v(x0_040.xota.f2)
let vdcas = @m.x0_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t0_040 = $&fold  sink_vdsat_t0_040 = $&vdsat  cas_vds_t0_040 = $&vcas  cas_vdsat_t0_040 = $&vdcas"
let fold = v(x0_080.xota.f2)
let vds = v(x0_080.xota.f2)
let vdsat = @m.x0_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o0_080) - v(x0_080.xota.f2)
let vdcas = @m.x0_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t0_080 = $&fold  sink_vdsat_t0_080 = $&vdsat  cas_vds_t0_080 = $&vcas  cas_vdsat_t0_080 = $&vdcas"
let fold = v(x0_120.xota.f2)
let vds = v(x0_120.xota.f2)
let vdsat = @m.x0_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o0_120) - v(x0_120.xota.f2)
let vdcas = @m.x0_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t0_120 = $&fold  sink_vdsat_t0_120 = $&vdsat  cas_vds_t0_120 = $&vcas  cas_vdsat_t0_120 = $&vdcas"
let nbs = v(x0_040.xota.nbs)
let nbr = v(x0_040.xota.nbr)
echo "nbs_v_t0 = $&nbs  nbr_v_t0 = $&nbr"
let fold = v(x1_040.xota.f2)
let vds = v(x1_040.xota.f2)
let vdsat = @m.x1_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o1_040) - v(x1_040.xota.f2)
let vdcas = @m.x1_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t1_040 = $&fold  sink_vdsat_t1_040 = $&vdsat  cas_vds_t1_040 = $&vcas  cas_vdsat_t1_040 = $&vdcas"
let fold = v(x1_080.xota.f2)
let vds = v(x1_080.xota.f2)
let vdsat = @m.x1_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o1_080) - v(x1_080.xota.f2)
let vdcas = @m.x1_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t1_080 = $&fold  sink_vdsat_t1_080 = $&vdsat  cas_vds_t1_080 = $&vcas  cas_vdsat_t1_080 = $&vdcas"
let fold = v(x1_120.xota.f2)
let vds = v(x1_120.xota.f2)
let vdsat = @m.x1_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o1_120) - v(x1_120.xota.f2)
let vdcas = @m.x1_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t1_120 = $&fold  sink_vdsat_t1_120 = $&vdsat  cas_vds_t1_120 = $&vcas  cas_vdsat_t1_120 = $&vdcas"
let nbs = v(x1_040.xota.nbs)
let nbr = v(x1_040.xota.nbr)
echo "nbs_v_t1 = $&nbs  nbr_v_t1 = $&nbr"
let fold = v(x2_040.xota.f2)
let vds = v(x2_040.xota.f2)
let vdsat = @m.x2_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o2_040) - v(x2_040.xota.f2)
let vdcas = @m.x2_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t2_040 = $&fold  sink_vdsat_t2_040 = $&vdsat  cas_vds_t2_040 = $&vcas  cas_vdsat_t2_040 = $&vdcas"
let fold = v(x2_080.xota.f2)
let vds = v(x2_080.xota.f2)
let vdsat = @m.x2_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o2_080) - v(x2_080.xota.f2)
let vdcas = @m.x2_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t2_080 = $&fold  sink_vdsat_t2_080 = $&vdsat  cas_vds_t2_080 = $&vcas  cas_vdsat_t2_080 = $&vdcas"
let fold = v(x2_120.xota.f2)
let vds = v(x2_120.xota.f2)
let vdsat = @m.x2_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o2_120) - v(x2_120.xota.f2)
let vdcas = @m.x2_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t2_120 = $&fold  sink_vdsat_t2_120 = $&vdsat  cas_vds_t2_120 = $&vcas  cas_vdsat_t2_120 = $&vdcas"
let nbs = v(x2_040.xota.nbs)
let nbr = v(x2_040.xota.nbr)
echo "nbs_v_t2 = $&nbs  nbr_v_t2 = $&nbr"
let fold = v(x3_040.xota.f2)
let vds = v(x3_040.xota.f2)
let vdsat = @m.x3_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o3_040) - v(x3_040.xota.f2)
let vdcas = @m.x3_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t3_040 = $&fold  sink_vdsat_t3_040 = $&vdsat  cas_vds_t3_040 = $&vcas  cas_vdsat_t3_040 = $&vdcas"
let fold = v(x3_080.xota.f2)
let vds = v(x3_080.xota.f2)
let vdsat = @m.x3_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o3_080) - v(x3_080.xota.f2)
let vdcas = @m.x3_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t3_080 = $&fold  sink_vdsat_t3_080 = $&vdsat  cas_vds_t3_080 = $&vcas  cas_vdsat_t3_080 = $&vdcas"
let fold = v(x3_120.xota.f2)
let vds = v(x3_120.xota.f2)
let vdsat = @m.x3_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o3_120) - v(x3_120.xota.f2)
let vdcas = @m.x3_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t3_120 = $&fold  sink_vdsat_t3_120 = $&vdsat  cas_vds_t3_120 = $&vcas  cas_vdsat_t3_120 = $&vdcas"
let nbs = v(x3_040.xota.nbs)
let nbr = v(x3_040.xota.nbr)
echo "nbs_v_t3 = $&nbs  nbr_v_t3 = $&nbr"
let fold = v(x4_040.xota.f2)
let vds = v(x4_040.xota.f2)
let vdsat = @m.x4_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o4_040) - v(x4_040.xota.f2)
let vdcas = @m.x4_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t4_040 = $&fold  sink_vdsat_t4_040 = $&vdsat  cas_vds_t4_040 = $&vcas  cas_vdsat_t4_040 = $&vdcas"
let fold = v(x4_080.xota.f2)
let vds = v(x4_080.xota.f2)
let vdsat = @m.x4_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o4_080) - v(x4_080.xota.f2)
let vdcas = @m.x4_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t4_080 = $&fold  sink_vdsat_t4_080 = $&vdsat  cas_vds_t4_080 = $&vcas  cas_vdsat_t4_080 = $&vdcas"
let fold = v(x4_120.xota.f2)
let vds = v(x4_120.xota.f2)
let vdsat = @m.x4_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o4_120) - v(x4_120.xota.f2)
let vdcas = @m.x4_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t4_120 = $&fold  sink_vdsat_t4_120 = $&vdsat  cas_vds_t4_120 = $&vcas  cas_vdsat_t4_120 = $&vdcas"
let nbs = v(x4_040.xota.nbs)
let nbr = v(x4_040.xota.nbr)
echo "nbs_v_t4 = $&nbs  nbr_v_t4 = $&nbr"
let fold = v(x5_040.xota.f2)
let vds = v(x5_040.xota.f2)
let vdsat = @m.x5_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o5_040) - v(x5_040.xota.f2)
let vdcas = @m.x5_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t5_040 = $&fold  sink_vdsat_t5_040 = $&vdsat  cas_vds_t5_040 = $&vcas  cas_vdsat_t5_040 = $&vdcas"
let fold = v(x5_080.xota.f2)
let vds = v(x5_080.xota.f2)
let vdsat = @m.x5_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o5_080) - v(x5_080.xota.f2)
let vdcas = @m.x5_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t5_080 = $&fold  sink_vdsat_t5_080 = $&vdsat  cas_vds_t5_080 = $&vcas  cas_vdsat_t5_080 = $&vdcas"
let fold = v(x5_120.xota.f2)
let vds = v(x5_120.xota.f2)
let vdsat = @m.x5_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o5_120) - v(x5_120.xota.f2)
let vdcas = @m.x5_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t5_120 = $&fold  sink_vdsat_t5_120 = $&vdsat  cas_vds_t5_120 = $&vcas  cas_vdsat_t5_120 = $&vdcas"
let nbs = v(x5_040.xota.nbs)
let nbr = v(x5_040.xota.nbr)
echo "nbs_v_t5 = $&nbs  nbr_v_t5 = $&nbr"
let fold = v(x6_040.xota.f2)
let vds = v(x6_040.xota.f2)
let vdsat = @m.x6_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o6_040) - v(x6_040.xota.f2)
let vdcas = @m.x6_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t6_040 = $&fold  sink_vdsat_t6_040 = $&vdsat  cas_vds_t6_040 = $&vcas  cas_vdsat_t6_040 = $&vdcas"
let fold = v(x6_080.xota.f2)
let vds = v(x6_080.xota.f2)
let vdsat = @m.x6_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o6_080) - v(x6_080.xota.f2)
let vdcas = @m.x6_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t6_080 = $&fold  sink_vdsat_t6_080 = $&vdsat  cas_vds_t6_080 = $&vcas  cas_vdsat_t6_080 = $&vdcas"
let fold = v(x6_120.xota.f2)
let vds = v(x6_120.xota.f2)
let vdsat = @m.x6_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o6_120) - v(x6_120.xota.f2)
let vdcas = @m.x6_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t6_120 = $&fold  sink_vdsat_t6_120 = $&vdsat  cas_vds_t6_120 = $&vcas  cas_vdsat_t6_120 = $&vdcas"
let nbs = v(x6_040.xota.nbs)
let nbr = v(x6_040.xota.nbr)
echo "nbs_v_t6 = $&nbs  nbr_v_t6 = $&nbr"
let fold = v(x7_040.xota.f2)
let vds = v(x7_040.xota.f2)
let vdsat = @m.x7_040.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o7_040) - v(x7_040.xota.f2)
let vdcas = @m.x7_040.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t7_040 = $&fold  sink_vdsat_t7_040 = $&vdsat  cas_vds_t7_040 = $&vcas  cas_vdsat_t7_040 = $&vdcas"
let fold = v(x7_080.xota.f2)
let vds = v(x7_080.xota.f2)
let vdsat = @m.x7_080.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o7_080) - v(x7_080.xota.f2)
let vdcas = @m.x7_080.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t7_080 = $&fold  sink_vdsat_t7_080 = $&vdsat  cas_vds_t7_080 = $&vcas  cas_vdsat_t7_080 = $&vdcas"
let fold = v(x7_120.xota.f2)
let vds = v(x7_120.xota.f2)
let vdsat = @m.x7_120.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vcas = v(o7_120) - v(x7_120.xota.f2)
let vdcas = @m.x7_120.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v_t7_120 = $&fold  sink_vdsat_t7_120 = $&vdsat  cas_vds_t7_120 = $&vcas  cas_vdsat_t7_120 = $&vdcas"
let nbs = v(x7_040.xota.nbs)
let nbr = v(x7_040.xota.nbr)
echo "nbs_v_t7 = $&nbs  nbr_v_t7 = $&nbr"
ac lin 1 1 1
let g = vdb(o0_040)
echo "gain_db_t0_040 = $&g"
let g = vdb(o0_080)
echo "gain_db_t0_080 = $&g"
let g = vdb(o0_120)
echo "gain_db_t0_120 = $&g"
let g = vdb(o1_040)
echo "gain_db_t1_040 = $&g"
let g = vdb(o1_080)
echo "gain_db_t1_080 = $&g"
let g = vdb(o1_120)
echo "gain_db_t1_120 = $&g"
let g = vdb(o2_040)
echo "gain_db_t2_040 = $&g"
let g = vdb(o2_080)
echo "gain_db_t2_080 = $&g"
let g = vdb(o2_120)
echo "gain_db_t2_120 = $&g"
let g = vdb(o3_040)
echo "gain_db_t3_040 = $&g"
let g = vdb(o3_080)
echo "gain_db_t3_080 = $&g"
let g = vdb(o3_120)
echo "gain_db_t3_120 = $&g"
let g = vdb(o4_040)
echo "gain_db_t4_040 = $&g"
let g = vdb(o4_080)
echo "gain_db_t4_080 = $&g"
let g = vdb(o4_120)
echo "gain_db_t4_120 = $&g"
let g = vdb(o5_040)
echo "gain_db_t5_040 = $&g"
let g = vdb(o5_080)
echo "gain_db_t5_080 = $&g"
let g = vdb(o5_120)
echo "gain_db_t5_120 = $&g"
let g = vdb(o6_040)
echo "gain_db_t6_040 = $&g"
let g = vdb(o6_080)
echo "gain_db_t6_080 = $&g"
let g = vdb(o6_120)
echo "gain_db_t6_120 = $&g"
let g = vdb(o7_040)
echo "gain_db_t7_040 = $&g"
let g = vdb(o7_080)
echo "gain_db_t7_080 = $&g"
let g = vdb(o7_120)
echo "gain_db_t7_120 = $&g"
.endc
.end
