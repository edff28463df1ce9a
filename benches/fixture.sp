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
* the ADC's input (doc/benches.md): a sampling switch onto its 2 pF array, which it empties to VSS at the end of
* each conversion; adcs = 1 connects the array to OUT (the stimulus opens it 5 ns after adc_convert, 0.3 us after
* each SH fall, and closes it at the ADC's limit, 1.1 us after adc_convert, x 2^pace: benches/frames.py), adce = 1
* empties it. The ADC has its own supply at the channel's level, so the power benches read the channel alone; a
* deck that drives neither pin (an AC or loop bench of another file) finds the array connected through the keepers.
Vadc_vdd adc_vdd 0 {vdd}
Rkeep_s adc_vdd adcs_drv 1G
Rkeep_e adce_drv 0 1G
Radcs adcs_drv adcs 200
Radce adce_drv adce 200
XADN out adcs adc 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sampling switch, lower half: with XADP, Ron 0.16..1.8 kOhm over OUT 0.3..1.6 V at tt, 14.8 kOhm at worst (0.9 V, ss_cold): tau <= 30 ns on 2 pF, against the 2.1 and 3.1 us leads before the SH falls that the datasheet's acquisition rule asks for; L minimum
XADP out adcb adc adc_vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sampling switch, upper half: 2x XADN for the hole mobility
XAIN adcb adcs 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ XADP's gate inverter: ~20 fF of gate in ~1 ns
XAIP adcb adcs adc_vdd adc_vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the hole mobility
XAE adc adce 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the array: Ron ~1 kOhm from 1.5 V, 2 pF to < 1 uV in the 60 ns pulse
Cadc  adc 0 2p
