* fixture: the channel's bench around it, shared by the whole-channel decks (doc/benches.md)
.option reltol=1e-4 method=gear
* (the hold node floats in hold: the solver's error at a hold edge stays in the sample; doc/benches.md)
.param vtest_ac=0
.param vtest=0.40
Vdd   vdd 0 {vdd}
Ibias vdd ibias_src 1u
Rbias ibias_src ibias 1k
Cbias ibias 0 2p
Vref_src vref_src 0 0.40
Rref  vref_src vref 1k
Cref  vref 0 10n
Vtest_src vtest_src 0 DC {vtest} AC {vtest_ac}
Rvt   vtest_src vtest 1k
Cvt   vtest 0 10n
Rrst  rst_drv rst 200
Rlowg lowg_drv lowg 200
Rsh   sh_drv sh 200
Rtest test_drv test 200
Vt0   t0_drv 0 {vdd*(trim-2*floor(trim/2))}
Vt1   t1_drv 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2   t2_drv 0 {vdd*floor(trim/4)}
Rt0   t0_drv trim0 200
Rt1   t1_drv trim1 200
Rt2   t2_drv trim2 200
Cpd   pd 0 2p
Vpd_meter pd pd_src 0
Cadc  out 0 2p
