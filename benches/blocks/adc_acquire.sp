adc_acquire: how late the ADC may reconnect its emptied array before an SH fall, whole channel (schematic)
.include $ROOT/benches/stim/adc_acquire.sp
.param trim=3
.include $ROOT/benches/fixture.sp
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include $ROOT/circuits/channel.sp
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/bank.sp
.include $ROOT/circuits/testunit.sp
.include $ROOT/circuits/sh.sp
.include $ROOT/circuits/buffer.sp
.include $ROOT/circuits/biasmirror.sp
.control
set num_threads=1
option numdgt=10
save v(out) v(adc) v(sh) v(adcs) v(xchan.hold) v(xchan.ctia)
* the time step capped at 2 ns, not the benches' 20 ns: frame to frame, the 20 ns cap left up to ~60 uV of solver
* error on a high-gain result, as large as the errors judged here (benches/blocks/adc.md)
tran 2n $&tstop 0 2n
* frames as benches/frames.py's acquire_pins writes them, 19 a range (high gain, then low gain), each with a pulse
* of full scale (OUT ~1.4 V at sample 2): 0 the ADC at its limit (2.1 us before sample 1, 3.1 us before sample 2); 1
* and 18 connected through both samples (the fixed load: the reference); 2..10 the reconnect 2.5, 2.0, 1.8, 1.6,
* 1.4, 1.2, 1.0, 0.8, 0.6 us before sample 2 (ACQUIRE_2); 11..17 1.8, 1.6, 1.4, 1.2, 1.0, 0.8, 0.6 us before sample
* 1 (ACQUIRE_1). Each sample is OUT 0.3 us after its SH fall, as the benches read it (houlux/measure.py): the
* array's voltage at the opening instant. The array 15 ns later also holds the switch's own charge (the fixture
* ADC's pedestal, printed for frame 2, which converts both samples).
let half = 0.5*vecmax(v(sh))
let nf = 38
let r_out = vector(nf)
let k = 0
while k < nf
  let n1 = 2*k + 1
  let n2 = 2*k + 2
  meas tran ta when v(sh)=$&half fall=$&n1
  meas tran tb when v(sh)=$&half fall=$&n2
  let ta1 = ta + 0.3u
  let tb1 = tb + 0.3u
  meas tran oa find v(out) at=$&ta1
  meas tran ob find v(out) at=$&tb1
  let r_out[k] = ob - oa
  if k = 2
    let ta2 = ta + 0.32u
    let tb2 = tb + 0.32u
    meas tran aa find v(adc) at=$&ta2
    meas tran ab find v(adc) at=$&tb2
    let adc_pedestal_mv_s1 = 1e3*(aa - oa)
    let adc_pedestal_mv_s2 = 1e3*(ab - ob)
  end
  let k = k + 1
end
echo adc_pedestal_mv_s1 = $&adc_pedestal_mv_s1
echo adc_pedestal_mv_s2 = $&adc_pedestal_mv_s2
compose before2 values 3.1 2.5 2.0 1.8 1.6 1.4 1.2 1.0 0.8 0.6
compose before1 values 2.1 1.8 1.6 1.4 1.2 1.0 0.8 0.6
define mx(u1,u2) (u1 + u2 + abs(u1 - u2))/2
* acquireN_us: the shortest lead in its list from which every longer one keeps |error| <= 0.1 mV, both ranges
let acquire2_us = 0
let acquire1_us = 0
foreach jj 0 19
  let j0 = $jj
  if j0 = 0
    set g = high
  else
    set g = low
  end
  let ref_out = (r_out[j0 + 1] + r_out[j0 + 18])/2
  let e2 = vector(10)
  let e1 = vector(8)
  let e2[0] = 1e6*(r_out[j0] - ref_out)
  let e1[0] = e2[0]
  let i = 1
  while i < 10
    let e2[i] = 1e6*(r_out[j0 + 1 + i] - ref_out)
    let i = i + 1
  end
  let i = 1
  while i < 8
    let e1[i] = 1e6*(r_out[j0 + 10 + i] - ref_out)
    let i = i + 1
  end
  let ref_mv = 1e3*ref_out
  let ref_drift_uv = 1e6*(r_out[j0 + 18] - r_out[j0 + 1])
  echo {$g}_ref_mv = $&ref_mv
  echo {$g}_ref_drift_uv = $&ref_drift_uv
  echo {$g}_err_uv_before2_3p1_2p5_2p0_1p8_1p6_1p4_1p2_1p0_0p8_0p6 = $&e2
  echo {$g}_err_uv_before1_2p1_1p8_1p6_1p4_1p2_1p0_0p8_0p6 = $&e1
  let i = 0
  while i < 10
    if abs(e2[i]) > 100
      break
    end
    let i = i + 1
  end
  if i = 0
    let acquire2_us = 99
  else
    let acquire2_us = mx(acquire2_us, before2[i - 1])
  end
  let i = 0
  while i < 8
    if abs(e1[i]) > 100
      break
    end
    let i = i + 1
  end
  if i = 0
    let acquire1_us = 99
  else
    let acquire1_us = mx(acquire1_us, before1[i - 1])
  end
end
echo acquire2_us = $&acquire2_us
echo acquire1_us = $&acquire1_us
let acquire_us = mx(acquire1_us, acquire2_us)
echo acquire_us = $&acquire_us
* the kick on a settled full-scale OUT: frame 5 of the high range reconnects 1.6 us before sample 2, 0.4 us after the
* pulse (the tenth rise of adcs); OUT and the hold node 300 ns later
meas tran tk when v(adcs)=$&half rise=10
let tk0 = tk - 10n
let tk1 = tk + 0.3u
meas tran kick_out_before find v(out) at=$&tk0
meas tran kick_out_min min v(out) from=$&tk to=$&tk1
meas tran kick_out_later find v(out) at=$&tk1
meas tran kick_hold_before find v(xchan.hold) at=$&tk0
meas tran kick_hold_min min v(xchan.hold) from=$&tk to=$&tk1
meas tran kick_hold_max max v(xchan.hold) from=$&tk to=$&tk1
meas tran kick_hold_later find v(xchan.hold) at=$&tk1
let kick_at_us = 1e6*tk
let kick_out_dip_v = kick_out_before - kick_out_min
let kick_out_300ns_mv = 1e3*(kick_out_later - kick_out_before)
let kick_hold_mv = 1e3*mx(kick_hold_max - kick_hold_before, kick_hold_before - kick_hold_min)
let kick_hold_300ns_mv = 1e3*(kick_hold_later - kick_hold_before)
echo kick_at_us = $&kick_at_us
echo kick_out_before_v = $&kick_out_before
echo kick_out_dip_v = $&kick_out_dip_v
echo kick_out_300ns_mv = $&kick_out_300ns_mv
echo kick_hold_mv = $&kick_hold_mv
echo kick_hold_300ns_mv = $&kick_hold_300ns_mv
.endc
.end
