* ratio_trim0: the ratio bench at TRIM 0 (IB_OTA 0.5 uA), its frames stretched to the sequencer's pace for that code
.include stim/ratio_trim0.sp
.param trim=0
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
echo trim = 0
echo pace = $&pace
wrdata ratio.txt v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold)
.endc
