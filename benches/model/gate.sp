* model gate: VREF steps, LOWG edges with the gate open and charges near full swing, for the model's comparison
.param trim=3
* Six gates: a +10 mV VREF step between the samples of a high-gain and of a low-gain gate; a low-gain gate in which
* LOWG falls with RST low, and a high-gain gate in which it rises; a high-gain and a low-gain gate whose charge
* takes the CTIA 0.9 V above its start (0.9 of the 1.0 V swing): houlux/model.py sets i_full_high and i_full_low
* from the corner's effective feedback capacitances (the values here are for tt).
.param i_full_high=45.02e-9 i_full_low=947.3e-9
.param tstop=5.05e-05
.csparam tstop={tstop}
Vrst_drv rst_drv 0 PWL(0 {vdd} 3e-06 {vdd} 3.002e-06 0 9.6e-06 0 9.602e-06 {vdd} 1.1e-05 {vdd} 1.1002e-05 0 1.76e-05 0 1.7602e-05 {vdd} 1.9e-05 {vdd} 1.9002e-05 0 2.56e-05 0 2.5602e-05 {vdd} 2.7e-05 {vdd} 2.7002e-05 0 3.36e-05 0 3.3602e-05 {vdd} 3.5e-05 {vdd} 3.5002e-05 0 4.16e-05 0 4.1602e-05 {vdd} 4.3e-05 {vdd} 4.3002e-05 0 4.96e-05 0 4.9602e-05 {vdd})
Vsh_drv sh_drv 0 PWL(0 {vdd} 5e-06 {vdd} 5.002e-06 0 5.4e-06 0 5.402e-06 {vdd} 9.5e-06 {vdd} 9.502e-06 0 9.9e-06 0 9.902e-06 {vdd} 1.3e-05 {vdd} 1.3002e-05 0 1.34e-05 0 1.3402e-05 {vdd} 1.75e-05 {vdd} 1.7502e-05 0 1.79e-05 0 1.7902e-05 {vdd} 2.1e-05 {vdd} 2.1002e-05 0 2.14e-05 0 2.1402e-05 {vdd} 2.55e-05 {vdd} 2.5502e-05 0 2.59e-05 0 2.5902e-05 {vdd} 2.95e-05 {vdd} 2.9502e-05 0 2.99e-05 0 2.9902e-05 {vdd} 3.35e-05 {vdd} 3.3502e-05 0 3.39e-05 0 3.3902e-05 {vdd} 3.7e-05 {vdd} 3.7002e-05 0 3.74e-05 0 3.7402e-05 {vdd} 4.15e-05 {vdd} 4.1502e-05 0 4.19e-05 0 4.1902e-05 {vdd} 4.5e-05 {vdd} 4.5002e-05 0 4.54e-05 0 4.5402e-05 {vdd} 4.95e-05 {vdd} 4.9502e-05 0 4.99e-05 0 4.9902e-05 {vdd})
Vlowg_drv lowg_drv 0 PWL(0 0 1.03e-05 0 1.0302e-05 {vdd} 2.15e-05 {vdd} 2.1502e-05 0 3.05e-05 0 3.0502e-05 {vdd} 3.43e-05 {vdd} 3.4302e-05 0 4.23e-05 0 4.2302e-05 {vdd})
Vtest_drv test_drv 0 PWL(0 {vdd})
Ipd_src pd_src 0 PWL(0 0 1.92e-05 0 1.921e-05 2.5e-07 2.079e-05 2.5e-07 2.08e-05 0 2.25e-05 0 2.251e-05 1e-08 2.449e-05 1e-08 2.45e-05 0 2.72e-05 0 2.721e-05 1e-08 2.819e-05 1e-08 2.82e-05 0 3.1e-05 0 3.101e-05 2.5e-07 3.259e-05 2.5e-07 3.26e-05 0 3.75e-05 0 3.751e-05 {i_full_high} 3.949e-05 {i_full_high} 3.95e-05 0 4.55e-05 0 4.551e-05 {i_full_low} 4.749e-05 {i_full_low} 4.75e-05 0)
* VREF: +10 mV inside each of the first two gates (10 ns edges), through the pin's 1 kOhm and 10 pF
Vref_src vref_src 0 PWL(0 0.40 5.5e-06 0.40 5.51e-06 0.41 1e-05 0.41 1.001e-05 0.40 1.35e-05 0.40 1.351e-05 0.41 1.8e-05 0.41 1.801e-05 0.40)
Rref  vref_src vref 1k
Cref  vref 0 10p
Vdd   vdd 0 {vdd}
Ibias vdd ibias_src 1u
Rbias ibias_src ibias 1k
Cbias ibias 0 2p
Vtest_src vtest_src 0 0.40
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
Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel
.include ../../circuits/channel.sp
.include ../../circuits/core.sp
.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(vref) v(xchan.ctia) v(xchan.hold)
tran 2n $&tstop 0 20n
wrdata gate.txt v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(vref) v(xchan.ctia) v(xchan.hold)
.endc
