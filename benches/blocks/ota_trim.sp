ota_trim: OTA high-gain settling (tau_h, 0.4 V step) at each TRIM code 0..7, biased through the bias mirror
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/biasmirror.sp
Vdd vdd 0 {vdd}
Vref vrefp 0 DC 0.40
Rref vrefp inp 1k
Cref inp 0 10n
Vrst rstd 0 PWL(0 {vdd} 3u {vdd} 3.002u 0)
Vstep stpd 0 PWL(0 0.4 10u 0.4 10.002u 0.3 22u 0.3 22.002u 0.4 34u 0.4 34.002u 0 52u 0 52.002u 0.4)

.subckt fx vdd inp rstd stpd params: code=0
Ib vdd ibs 1u
Rb ibs ibias 1k
Cb ibias 0 2p
Vt0 t0d 0 {vdd*(code-2*floor(code/2))}
Vt1 t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2d 0 {vdd*floor(code/4)}
Rt0 t0d t0 200
Rt1 t1d t1 200
Rt2 t2d t2 200
Xb vdd 0 ibias t0 t1 t2 ibo ibb ibr biasmirror
Cwo ibo 0 10f
Cwb ibb 0 10f
Cwr ibr 0 10f
XMbd ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vm ib ibo 0
Xo vdd 0 inp sum out ib ibr ota
Cpd sum 0 2p
XCt sum vt sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCf sum out sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XMr out rstg sum 0 sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rrst rstd rstg 200
Rstp stpd vt 200
XCh out 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=5
Cl out 0 0.5p
.ends fx
X0 vdd inp rstd stpd fx code=0
X1 vdd inp rstd stpd fx code=1
X2 vdd inp rstd stpd fx code=2
X3 vdd inp rstd stpd fx code=3
X4 vdd inp rstd stpd fx code=4
X5 vdd inp rstd stpd fx code=5
X6 vdd inp rstd stpd fx code=6
X7 vdd inp rstd stpd fx code=7
.option method=gear reltol=1e-4
.save v(x0.out) v(x1.out) v(x2.out) v(x3.out) v(x4.out) v(x5.out) v(x6.out) v(x7.out)
+ i(v.x0.vm) i(v.x1.vm) i(v.x2.vm) i(v.x3.vm) i(v.x4.vm) i(v.x5.vm) i(v.x6.vm) i(v.x7.vm)
+ v(x0.xo.f2) v(x0.xo.nbr)
+ v(x1.xo.f2) v(x1.xo.nbr)
+ v(x2.xo.f2) v(x2.xo.nbr)
+ v(x3.xo.f2) v(x3.xo.nbr)
+ v(x4.xo.f2) v(x4.xo.nbr)
+ v(x5.xo.f2) v(x5.xo.nbr)
+ v(x6.xo.f2) v(x6.xo.nbr)
+ v(x7.xo.f2) v(x7.xo.nbr)

.control
set num_threads=1
tran 5n 70u
* Each step is read against its own late line: the level and slope between 8 and 11.95 us after a 0.1 V edge (12
* and 17.95 us after a 0.4 V edge), so that the slow drift of the dark leakage into SUM (which the CDS difference
* cancels) is not counted as settling. e = OUT less that line; tau from the times where |e| falls to 1/e and 1/e^3
* of the step; step_err_pct: the closed-loop step (the line at the edge less OUT just before it) against the plate's
* step (unit 0 and the test unit are equal units), the largest of the four edges, signed; settle_ns: the last time
* |e| exceeds 0.1 mV after a 0.4 V edge; err_mv_*_pace*: |e| at the shortest window of each pace (1.9 us x 2^pace:
* the rising frame's pre-step to sample 1), the worse of the 0.4 V step's two edges.
let tau_worst = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran ib_$k avg i(v.x{$k}.vm) from=8u to=9.9u
  let ib_ua = ib_$k*1e6
  echo "ib_ota_ua_t$k = $&ib_ua"
  meas tran fold_$k find v(x{$k}.xo.f2) at=9.9u
  meas tran nbr_$k find v(x{$k}.xo.nbr) at=9.9u
  let fv = fold_$k
  let nv = nbr_$k
  echo "fold_v_t$k = $&fv"
  echo "nbr_v_t$k = $&nv"
  let tau = 0
  let serr = 0
  let settle = 0
  let err0 = 0
  let err1 = 0
  let err2 = 0
  let err3 = 0
  foreach edge 10 22 34 52
    if $edge < 30
      let ta = ($edge + 8)*1u
      let tb = ($edge + 11.95)*1u
    else
      let ta = ($edge + 12)*1u
      let tb = ($edge + 17.95)*1u
    end
    let t0 = $edge*1u - 50n
    meas tran la find v(x{$k}.out) at=$&ta
    meas tran lb find v(x{$k}.out) at=$&tb
    meas tran l0 find v(x{$k}.out) at=$&t0
    let ls = (lb - la)/(tb - ta)
    let e = v(x{$k}.out) - (la + ls*(time - ta))
    let te = $edge*1u
    let tz = tb
    let step = la + ls*(te - ta) - l0
    let sg = step/abs(step)
    let es = e*sg
    let a1 = -abs(step)*exp(-1)
    let a3 = -abs(step)*exp(-3)
    meas tran t1 when es=a1 rise=1 from=$&te
    meas tran t3 when es=a3 rise=1 from=$&te
    let tau = max(tau, (t3 - t1)/2*1e9)
    let drv = 0.1
    if $edge > 30
      let drv = 0.4
    end
    let se = 100*(abs(step)/drv - 1)
    if abs(se) > abs(serr)
      let serr = se
    end
    if $edge > 30
      let lim = -1e-4
      meas tran ts when es=lim cross=last from=$&te to=$&tz
      let settle = max(settle, (ts - te)*1e9)
      foreach p 0 1 2 3
        let tw = te + 1.9u*2^$p
        meas tran ew find es at=$&tw
        let err$p = max(err$p, abs(ew)*1e3)
      end
    end
  end
  let tau_worst = max(tau_worst, tau)
  echo "tau_h_ns_t$k = $&tau"
  echo "step_err_pct_t$k = $&serr"
  echo "settle_ns_t$k = $&settle"
  echo "err_mv_t{$k}_pace0 = $&err0"
  echo "err_mv_t{$k}_pace1 = $&err1"
  echo "err_mv_t{$k}_pace2 = $&err2"
  echo "err_mv_t{$k}_pace3 = $&err3"
end
echo "tau_h_ns_worst = $&tau_worst"
.endc
.end
