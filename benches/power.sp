* power: mean VDD power over four whole frames at TRIM 3, also at TRIM 0 and 7
.include stim/power.sp
.param trim=3
.include fixture.sp
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../circuits/channel.sp
.include ../circuits/core.sp
.control
set num_threads=1
save v(vdd) i(vdd)
foreach code 0 7 3
  alterparam trim=$code
  reset
  tran 2n $&tstop 0 20n
  let p = -v(vdd)*i(vdd)
  meas tran pavg avg p from=3u to=35u
  let uw = pavg*1e6
  echo supply_uw_trim$code = $&uw
end
echo supply_uw = $&uw
.endc
