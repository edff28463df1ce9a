sh_track: S/H tracking, Ron against level and settling from full-range input steps
.include $ROOT/circuits/sh.sp
Vdd vdd 0 {vdd}
Vs vs 0 PWL(0u 0.3 1.2u 0.3 1.201u 0.3 2.4u 0.3 2.401u 1.5 3.6u 1.5 3.601u 0.3 4.8u 0.3 4.801u 0.3 6u 0.3 6.001u 0.4 7.2u 0.4 7.201u 1.5 8.4u 1.5 8.401u 0.4 9.6u 0.4 9.601u 0.3 10.8u 0.3 10.801u 0.5 12u 0.5 12.001u 1.5 13.2u 1.5 13.201u 0.5 14.4u 0.5 14.401u 0.3 15.6u 0.3 15.601u 0.6 16.8u 0.6 16.801u 1.5 18u 1.5 18.001u 0.6 19.2u 0.6 19.201u 0.3 20.4u 0.3 20.401u 0.7 21.6u 0.7 21.601u 1.5 22.8u 1.5 22.801u 0.7 24u 0.7 24.001u 0.3 25.2u 0.3 25.201u 0.8 26.4u 0.8 26.401u 1.5 27.6u 1.5 27.601u 0.8 28.8u 0.8 28.801u 0.3 30u 0.3 30.001u 0.9 31.2u 0.9 31.201u 1.5 32.4u 1.5 32.401u 0.9 33.6u 0.9 33.601u 0.3 34.8u 0.3 34.801u 1 36u 1 36.001u 1.5 37.2u 1.5 37.201u 1 38.4u 1 38.401u 0.3 39.6u 0.3 39.601u 1.1 40.8u 1.1 40.801u 1.5 42u 1.5 42.001u 1.1 43.2u 1.1 43.201u 0.3 44.4u 0.3 44.401u 1.2 45.6u 1.2 45.601u 1.5 46.8u 1.5 46.801u 1.2 48u 1.2 48.001u 0.3 49.2u 0.3 49.201u 1.3 50.4u 1.3 50.401u 1.5 51.6u 1.5 51.601u 1.3 52.8u 1.3 52.801u 0.3 54u 0.3 54.001u 1.4 55.2u 1.4 55.201u 1.5 56.4u 1.5 56.401u 1.4 57.6u 1.4 57.601u 0.3 58.8u 0.3 58.801u 1.5 60u 1.5 60.001u 1.5 61.2u 1.5 61.201u 1.5) $ 51 steps of 1.2 us: into each level 0.3..1.5 V from 0.3 V and from 1.5 V
Voff vsl vs 0 $ offsets the level for the Ron sweep only
Rs vsl in 5k $ the OTA's output resistance, with the CTIA node's 1 pF
Cs in 0 1p
Vsh shs 0 {vdd} $ SH high (tracking) through the pin's 200 Ohm
Rsh shs shp 200
X1 vdd 0 in out shp sh
Cbuf out 0 10f $ the buffer's input and the hold wire
Iac 0 out DC 0 AC 1 $ Ron = V(out) - V(in) for 1 A ac into OUT
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
.control
set num_threads=1
let lev = 0.3 + 0.05*vector(25)
let ron = lev*0
let k = 0
while k < 25
  alter voff dc = lev[k] - 0.3
  ac lin 1 1 1
  let ron[k] = real(v(out) - v(in))/1e3
  let k = k + 1
end
alter voff dc = 0
echo ron_kohm_0p30_to_1p50_by_0p05 = $&ron
let ron_kohm_max = vecmax(ron)
echo "ron_kohm_max = $&ron_kohm_max"
let tau_ns_max = ron_kohm_max*1e3*0.51e-12*1e9
echo "tau_ns_max = $&tau_ns_max"
save v(out) v(vs)
tran 0.5n 62.4u 0 2n
linearize v(out) v(vs)
let err = abs(v(out) - v(vs))
let tset = vector(51)*0
let e1u = vector(51)*0
let tgt = vector(51)*0
let i = 1
while i < 52
  let n0 = 2400*i
  let w = err[n0, n0 + 2380]
  let tset[i-1] = 0.5*vecmax((w gt 1e-4)*vector(2381))
  let e1u[i-1] = 1e3*err[n0 + 2000]
  let tgt[i-1] = v(vs)[n0 + 2380]
  let i = i + 1
end
let settle_ns_max = vecmax(tset)
let err_mv_at_1us_max = vecmax(e1u)
let k = 0
while k < 51
  if tset[k] = settle_ns_max
    let settle_worst_level_v = tgt[k]
  end
  let k = k + 1
end
echo "settle_ns_max = $&settle_ns_max"
echo "settle_worst_level_v = $&settle_worst_level_v"
echo "err_mv_at_1us_max = $&err_mv_at_1us_max"
.endc
.end
