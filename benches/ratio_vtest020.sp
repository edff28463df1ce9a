* ratio_vtest020: the ratio bench with the test step VTEST at 0.20 V
.include stim/ratio.sp
.param trim=3
.include fixture.sp
.param vtest=0.20
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../circuits/channel.sp
.include ../circuits/core.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold) v(vtest)
tran 2n $&tstop 0 20n
meas tran vtest_pin_v find v(vtest) at=1u
wrdata ratio.txt v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold)
.endc
