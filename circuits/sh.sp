* sh: transmission-gate sample-and-hold onto 0.5 pF (5 MIM units), SH = 1 tracks, SH = 0 holds
.subckt sh VDD VSS IN OUT SH
XMN IN GN OUT VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, lower half of the range; with XMP, Ron <= 100 kOhm in the 0.85-1.0 V dead band at ss_cold (tau 50 ns, 0.1 mV in < 0.5 us); L minimum for the least channel charge
XMP IN GP OUT VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch, upper half: 2x XMN for the hole mobility; wider buys tracking but raises the pedestal's curvature in proportion
XDN OUT GP OUT VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ dummy, half of XMN, gate on GP: turns on just after XMN turns off and takes back the half of XMN's channel charge that went to OUT
XDP OUT GN OUT VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy, half of XMP, gate on GN: takes back XMP's half and cancels the overlap feedthrough of GP's rise
XCH1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ C_h 1/5: the project's 0.1 pF unit, top plate on OUT; 0.5 pF sets kT/C_h and the tracking tau
XCH2 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ C_h 2/5
XCH3 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ C_h 3/5
XCH4 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ C_h 4/5
XCH5 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ C_h 5/5
XI1N SHB SH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SH input inverter, minimum: least load on the pin
XI1P SHB SH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the hole mobility
XI2N GN SHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ GN pull-down, 2x: the hold edge (XMN off) is fast into ~9 fF (XMN, XDP, XI3)
XI2P GN SHB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ GN pull-up, minimum: a slow rise at the track edge keeps GP's overshoot above VDD under 0.1 V at ss_cold
XI3N GP GN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ GP driver, 3x: XMP turns off one short stage after XMN (a longer lag bends the pedestal)
XI3P GP GN VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x for the hole mobility
.ends sh
