* function: whole channel, one high-gain and one low-gain frame against Q_pulse / (n C_unit)
.include stim/function.sp
.param trim=3
.include fixture.sp
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../circuits/channel.sp
.include ../circuits/core.sp
* reference unit: C_unit = charge / 1 V
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Vcref cref 0 PWL(0 0 1u 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) i(vcref) v(xchan.ctia) v(xchan.hold)
tran 2n $&tstop 0 20n
meas tran cunit_q integ i(vcref) from=0 to=1u
let cunit = -cunit_q
print cunit
wrdata function.txt v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold)
.endc
