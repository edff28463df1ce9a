buffer_gain: buffer open-loop gain and closed-loop offset against input level (review item R5)
.include $ROOT/circuits/buffer.sp
.subckt gfix vdd acin out inp params: lvl=0.9
Iib ib 0 DC 1u
Vlv lvp 0 DC {lvl}
Rlv lvp inp 1k
XCh inp 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Lsv out inn 1n
Csv inn acin 1f
Cadc out 0 2p
Xamp vdd 0 inp inn out ib buffer_amp
.ends gfix
Vdd vdd 0 {vdd}
Iib ib 0 DC 1u
Vin inp 0 PWL(0 0.30 2.000u 0.30 2.010u 0.35 4.000u 0.35 4.010u 0.40 6.000u 0.40 6.010u 0.45
+ 8.000u 0.45 8.010u 0.50 10.000u 0.50 10.010u 0.55 12.000u 0.55 12.010u 0.60
+ 14.000u 0.60 14.010u 0.65 16.000u 0.65 16.010u 0.70 18.000u 0.70 18.010u 0.75
+ 20.000u 0.75 20.010u 0.80 22.000u 0.80 22.010u 0.85 24.000u 0.85 24.010u 0.90
+ 26.000u 0.90 26.010u 0.95 28.000u 0.95 28.010u 1.00 30.000u 1.00 30.010u 1.05
+ 32.000u 1.05 32.010u 1.10 34.000u 1.10 34.010u 1.15 36.000u 1.15 36.010u 1.20
+ 38.000u 1.20 38.010u 1.25 40.000u 1.25 40.010u 1.30 42.000u 1.30 42.010u 1.35
+ 44.000u 1.35 44.010u 1.40 46.000u 1.40 46.010u 1.45 48.000u 1.45 48.010u 1.50
+ )
Vst inps inp DC 0
Rin inps in 1k
XCh in 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Cadc out 0 2p
XB vdd 0 in out ib buffer
Vac acin 0 DC 0 AC 1
X0p30 vdd acin o0p30 i0p30 gfix lvl=0.30
X0p40 vdd acin o0p40 i0p40 gfix lvl=0.40
X0p50 vdd acin o0p50 i0p50 gfix lvl=0.50
X0p60 vdd acin o0p60 i0p60 gfix lvl=0.60
X0p70 vdd acin o0p70 i0p70 gfix lvl=0.70
X0p75 vdd acin o0p75 i0p75 gfix lvl=0.75
X0p80 vdd acin o0p80 i0p80 gfix lvl=0.80
X0p85 vdd acin o0p85 i0p85 gfix lvl=0.85
X0p90 vdd acin o0p90 i0p90 gfix lvl=0.90
X0p95 vdd acin o0p95 i0p95 gfix lvl=0.95
X1p00 vdd acin o1p00 i1p00 gfix lvl=1.00
X1p05 vdd acin o1p05 i1p05 gfix lvl=1.05
X1p10 vdd acin o1p10 i1p10 gfix lvl=1.10
X1p20 vdd acin o1p20 i1p20 gfix lvl=1.20
X1p30 vdd acin o1p30 i1p30 gfix lvl=1.30
X1p40 vdd acin o1p40 i1p40 gfix lvl=1.40
X1p50 vdd acin o1p50 i1p50 gfix lvl=1.50
.save in out acin o0p30 o0p40 o0p50 o0p60 o0p70 o0p75 o0p80 o0p85 o0p90 o0p95 o1p00 o1p05 o1p10 o1p20 o1p30 o1p40 o1p50 i0p30 i0p40 i0p50 i0p60 i0p70 i0p75 i0p80 i0p85 i0p90 i0p95 i1p00 i1p05 i1p10 i1p20 i1p30 i1p40 i1p50
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1
tran 2n 50u 0 5n
let ofs = v(out) - v(in)
let oo = vector(25)
let k = 0
foreach lv 0p30 0p35 0p40 0p45 0p50 0p55 0p60 0p65 0p70 0p75 0p80 0p85 0p90 0p95 1p00 1p05 1p10 1p15 1p20 1p25 1p30 1p35 1p40 1p45 1p50
  let tk = 2u*(k+1) - 20n
  meas tran om find ofs at=$&tk
  let om = om*1000
  let oo[k] = om
  echo "offset_mv_$lv = $&om"
  let k = k + 1
end
* offset departure from its own best-fit line over 0.30 .. 1.50 V, and the largest second difference
let xv = 0.3 + 0.05*vector(25)
let xm = mean(xv)
let om = mean(oo)
let sl = mean((xv-xm)*(oo-om))/mean((xv-xm)*(xv-xm))
let res = oo - om - sl*(xv-xm)
let offset_line_mv = vecmax(abs(res))
let offset_span_mv = vecmax(oo) - vecmin(oo)
let d2 = abs(oo[2,24] - 2*oo[1,23] + oo[0,22])
let offset_kink_mv = vecmax(d2)
echo "offset_line_mv = $&offset_line_mv"
echo "offset_span_mv = $&offset_span_mv"
echo "offset_kink_mv = $&offset_kink_mv"
* calibration slope from DC points of the same cell (servo fixtures are plain followers here); each op makes
* its own plot, so the values travel as variables
let t400 = oo[2]
let t500 = oo[4]
let t600 = oo[6]
let t700 = oo[8]
let t800 = oo[10]
set tr400 = $&t400
set tr500 = $&t500
set tr600 = $&t600
set tr700 = $&t700
set tr800 = $&t800
alter vst dc = 0.100
op
let o = (v(out) - v(in))*1000
set dc400 = $&o
alter vst dc = 0.119
op
let o = (v(out) - v(in))*1000
set dc419 = $&o
alter vst dc = 0.200
op
let o = (v(out) - v(in))*1000
set dc500 = $&o
alter vst dc = 0.300
op
let o = (v(out) - v(in))*1000
set dc600 = $&o
alter vst dc = 0.400
op
let o = (v(out) - v(in))*1000
set dc700 = $&o
alter vst dc = 0.500
op
let o = (v(out) - v(in))*1000
set dc800 = $&o
alter vst dc = 0
let od400 = $dc400
let od419 = $dc419
let od800 = $dc800
let local_slope_mv_per_v = (od419 - od400)/0.019
let mean_slope_mv_per_v = (od800 - od400)/0.40
let slope_err_mv_per_v = local_slope_mv_per_v - mean_slope_mv_per_v
echo "offset_dc_mv_0p400 = $&od400"
echo "offset_dc_mv_0p419 = $&od419"
echo "offset_dc_mv_0p800 = $&od800"
echo "local_slope_mv_per_v = $&local_slope_mv_per_v"
echo "mean_slope_mv_per_v = $&mean_slope_mv_per_v"
echo "slope_err_mv_per_v = $&slope_err_mv_per_v"
* transient check: staircase offsets at 0.40, 0.50 .. 0.80 V against the DC points
let tr = vector(5)
let tr[0] = $tr400
let tr[1] = $tr500
let tr[2] = $tr600
let tr[3] = $tr700
let tr[4] = $tr800
let dcp = vector(5)
let dcp[0] = $dc400
let dcp[1] = $dc500
let dcp[2] = $dc600
let dcp[3] = $dc700
let dcp[4] = $dc800
let tran_vs_dc_uv = vecmax(abs(tr - dcp))*1000
echo "tran_vs_dc_uv = $&tran_vs_dc_uv"
* largest departure of the DC offsets 0.40 .. 0.80 V (0.1 V grid) from their chord
let xin = 0.4 + 0.1*vector(5)
let chord = od400 + (od800 - od400)*(xin - 0.4)/0.4
let chord_dev_uv_0p40_0p80 = vecmax(abs(dcp - chord))*1000
echo "chord_dev_uv_0p40_0p80 = $&chord_dev_uv_0p40_0p80"
* open loop, around each fixture's DC point
alter l.x0p30.lsv = 1G
alter c.x0p30.csv = 1
alter l.x0p40.lsv = 1G
alter c.x0p40.csv = 1
alter l.x0p50.lsv = 1G
alter c.x0p50.csv = 1
alter l.x0p60.lsv = 1G
alter c.x0p60.csv = 1
alter l.x0p70.lsv = 1G
alter c.x0p70.csv = 1
alter l.x0p75.lsv = 1G
alter c.x0p75.csv = 1
alter l.x0p80.lsv = 1G
alter c.x0p80.csv = 1
alter l.x0p85.lsv = 1G
alter c.x0p85.csv = 1
alter l.x0p90.lsv = 1G
alter c.x0p90.csv = 1
alter l.x0p95.lsv = 1G
alter c.x0p95.csv = 1
alter l.x1p00.lsv = 1G
alter c.x1p00.csv = 1
alter l.x1p05.lsv = 1G
alter c.x1p05.csv = 1
alter l.x1p10.lsv = 1G
alter c.x1p10.csv = 1
alter l.x1p20.lsv = 1G
alter c.x1p20.csv = 1
alter l.x1p30.lsv = 1G
alter c.x1p30.csv = 1
alter l.x1p40.lsv = 1G
alter c.x1p40.csv = 1
alter l.x1p50.lsv = 1G
alter c.x1p50.csv = 1
op
foreach n 0p30 0p40 0p50 0p60 0p70 0p75 0p80 0p85 0p90 0p95 1p00 1p05 1p10 1p20 1p30 1p40 1p50
  let vo = (v(o$n) - v(i$n))*1000
  echo "offset_dc_mv_$n = $&vo"
end
ac lin 1 1 1
let gmin = 1000
foreach n 0p30 0p40 0p50 0p60 0p70 0p75 0p80 0p85 0p90 0p95 1p00 1p05 1p10 1p20 1p30 1p40 1p50
  let g = vdb(o$n)
  echo "gain_db_$n = $&g"
  let gmin = min(gmin, g)
end
echo "gain_db_min = $&gmin"
.endc
.end
