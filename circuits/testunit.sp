* testunit: 0.1 pF test unit for the dark range-ratio calibration (doc/bank.md)
.subckt testunit VDD VSS SUM VTEST TEST
XCT  SUM B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ the test unit: the same 0.1 pF drawing as the bank's
XMSV B GV VTEST VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B to VTEST: ~2 kOhm into 0.1 pF settles in ns
XMSG B GG VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B to VSS: the same size, the same edge
* TESTB = not TEST
XMT1N TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMT1P TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the hole mobility
* GV = NOR(TESTB, GGD): B to VTEST only once the VSS switch is off; GG = NOR(TEST, GVD)
XMA1N GV TESTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-downs in parallel
XMA2N GV GGD   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1P NA1 TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-ups at 4x
XMA2P GV GGD    NA1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB1N GG TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-downs in parallel
XMB2N GG GVD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P NB1 TEST VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-ups at 4x
XMB2P GG GVD   NB1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* delays of the cross-coupling (two slow inverters each, L=1: a few ns of dead time)
XMD1N GVX GV  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: dead-time delay
XMD1P GVX GV  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N GVD GVX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2P GVD GVX VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3N GGX GG  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3P GGX GG  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4N GGD GGX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4P GGD GGX VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends testunit
