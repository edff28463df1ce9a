* offset: the channel held in reset, |V(SUM) - V(VREF)| at the end of a 20 us transient (doc/benches.md)
.param trim=3
Vrst_drv  rst_drv  0 {vdd}
Vlowg_drv lowg_drv 0 0
Vsh_drv   sh_drv   0 {vdd}
Vtest_drv test_drv 0 {vdd}
Ipd_src   pd_src   0 0
* the ADC held connected (no conversion in this bench): its 2 pF array through the sampling switch loads OUT
Vadcs_drv adcs_drv 0 {vdd}
Vadce_drv adce_drv 0 0
.include fixture.sp
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../circuits/channel.sp
.include ../circuits/core.sp
.control
set num_threads=1
save v(pd) v(vref)
tran 10n 20u
meas tran vsum find v(pd) at=20u
meas tran vref_end find v(vref) at=20u
let detector_mv = 1000*abs(vsum - vref_end)
print detector_mv
.endc
