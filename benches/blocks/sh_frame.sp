sh_frame: S/H pedestal against level and the largest voltage across any device terminal pair, frame by frame
.include $ROOT/circuits/sh.sp
Vdd vdd 0 {vdd}
Vs vs 0 PWL(0u 0.4 0.5u 0.4 0.501u 0.3 2.1u 0.3 2.101u 0.4 3u 0.4 3.001u 0.4 4.6u 0.4 4.601u 0.4 5.5u 0.4 5.501u 0.5 7.1u 0.5 7.101u 0.4 8u 0.4 8.001u 0.6 9.6u 0.6 9.601u 0.4 10.5u 0.4 10.501u 0.7 12.1u 0.7 12.101u 0.4 13u 0.4 13.001u 0.8 14.6u 0.8 14.601u 0.4 15.5u 0.4 15.501u 0.9 17.1u 0.9 17.101u 0.4 18u 0.4 18.001u 1 19.6u 1 19.601u 0.4 20.5u 0.4 20.501u 1.1 22.1u 1.1 22.101u 0.4 23u 0.4 23.001u 1.2 24.6u 1.2 24.601u 0.4 25.5u 0.4 25.501u 1.3 27.1u 1.3 27.101u 0.4 28u 0.4 28.001u 1.4 29.6u 1.4 29.601u 0.4 30.5u 0.4 30.501u 1.5 32.1u 1.5 32.101u 0.4) $ 13 frames of 2.5 us from 0.5 us: 0.4 V, a step to the level (0.3..1.5 V), back to 0.4 V 0.1 us after the hold edge
Rs vs in 5k $ the OTA's output resistance, with the CTIA node's 1 pF
Cs in 0 1p
Vsh shs 0 PULSE({vdd} 0 2u 2n 2n 0.398u 2.5u) $ hold edge 1.5 us into each frame, track edge 0.4 us later, 2 ns edges
Rsh shs shp 200
X1 vdd 0 in out shp sh
Cbuf out 0 10f $ the buffer's input and the hold wire
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
.control
set num_threads=1
save v(vdd) v(in) v(out) v(shp) v(x1.shb) v(x1.gn) v(x1.gp)
tran 0.5n 33u 0 1n
* stress: per device the largest of its six terminal-pair voltages (max less min of d, g, s, b) over the whole run
define mx(u1,u2) (u1 + u2 + abs(u1 - u2))/2
define mn(u1,u2) (u1 + u2 - abs(u1 - u2))/2
define span(u1,u2,u3,u4) mx(mx(u1,u2),mx(u3,u4)) - mn(mn(u1,u2),mn(u3,u4))
let st_xmn = vecmax(span(v(in), v(x1.gn), v(out), 0))
let st_xmp = vecmax(span(v(in), v(x1.gp), v(out), v(vdd)))
let st_xdn = vecmax(span(v(out), v(x1.gp), v(out), 0))
let st_xdp = vecmax(span(v(out), v(x1.gn), v(out), v(vdd)))
let st_xch = vecmax(abs(v(out)))
let st_xi1n = vecmax(span(v(x1.shb), v(shp), 0, 0))
let st_xi1p = vecmax(span(v(x1.shb), v(shp), v(vdd), v(vdd)))
let st_xi2n = vecmax(span(v(x1.gn), v(x1.shb), 0, 0))
let st_xi2p = vecmax(span(v(x1.gn), v(x1.shb), v(vdd), v(vdd)))
let st_xi3n = vecmax(span(v(x1.gp), v(x1.gn), 0, 0))
let st_xi3p = vecmax(span(v(x1.gp), v(x1.gn), v(vdd), v(vdd)))
let vpair_max_v = 0
set vpair_device = none
foreach d xmn xmp xdn xdp xch xi1n xi1p xi2n xi2p xi3n xi3p
  if st_$d > vpair_max_v
    let vpair_max_v = st_$d
    set vpair_device = $d
  end
end
let vpair_limit_v = vecmax(v(vdd)) + 0.1
echo "vpair_max_v = $&vpair_max_v"
echo "vpair_device = $vpair_device"
echo "vpair_limit_v = $&vpair_limit_v"
linearize
* pedestal: V(OUT) 0.3 us after the hold edge less V(IN) 1 ns before it (samples every 0.5 ns from t = 0)
let lev = 0.3 + 0.1*vector(13)
let ped = lev*0
let ped_early = lev*0
let k = 0
while k < 13
  let nh = 4000 + 5000*k
  let ped[k] = 1e3*(v(out)[nh + 600] - v(in)[nh - 2])
  let ped_early[k] = 1e3*(v(out)[nh + 180] - v(in)[nh - 2])
  let k = k + 1
end
echo pedestal_mv_0p3_to_1p5 = $&ped
let x = lev[1,11]
let y = ped[1,11]
let b = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let res = y - mean(y) - b*(x - mean(x))
let pedestal_slope_mv_per_v = b
let pedestal_curv_mv = vecmax(abs(res))
let hold_step_mv_max = vecmax(abs(ped - ped_early))
echo "pedestal_slope_mv_per_v = $&pedestal_slope_mv_per_v"
echo "pedestal_curv_mv = $&pedestal_curv_mv"
echo "hold_step_mv_max = $&hold_step_mv_max"
.endc
.end
