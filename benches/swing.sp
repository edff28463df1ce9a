* swing: low-gain staircase of 30 equal settled packets, linear swing above reset
.include stim/swing.sp
.param trim=3
.csparam trim={trim}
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
echo "trim = $&trim"
wrdata swing.txt v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold)
.endc
