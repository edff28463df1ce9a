* linearity: whole channel in low gain, 8 pulses of 50 nA to 1 uA for 2 us, line fit
.include stim/linearity.sp
.param trim=3
.include fixture.sp
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../circuits/channel.sp
.include ../circuits/core.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold)
tran 2n $&tstop 0 20n
echo trim = 3
wrdata linearity.txt v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold)
.endc
