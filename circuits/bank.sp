* bank: CTIA feedback bank of 21 MIM units with its reset and range switches (doc/bank.md)
.subckt bank VDD VSS SUM OUT RST LOWG
* --- capacitor units: separate instances, so each draws its own mismatch
XC0  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ unit 0: high-gain C_f, 0.1 pF
XC1  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ units 1..20: added in low gain
XC2  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC3  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC4  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC5  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC6  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC7  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC8  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC9  Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC10 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC11 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC12 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC13 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC14 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC15 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC16 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC17 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC18 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC19 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC20 Y   OUT sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* --- reset switch SUM-OUT: NMOS at ~0.40 V; Ron ~2 kOhm at ss_cold keeps the reset loop's second pole far out
XMRS OUT RSTG SUM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L: least channel charge into SUM at release
* --- range switch Y-SUM (on in low gain): NMOS at ~0.40 V, in series with 2.0 pF: ~5 ns, far faster than the loop
XMRG Y RNG SUM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron ~2 kOhm at ss_hot; L=0.35: low leakage from Y (at OUT in high gain) into SUM
* --- refresh switch Y-OUT (on in high gain): passes any OUT level, so a transmission gate; carries no signal charge
XMFN Y REF  OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds Y to OUT; off with Vgs = -0.4 V in low gain
XMFP Y REFB OUT VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the top of the OUT range, where the NMOS is off; L=0.35: off, it leaks < 10 pA into SUM at OUT 1.40 V, ff, 1.71 V, 85 C
* --- reset driver: two inverters, RSTG follows RST
XMR1N RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMR1P RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the hole mobility
XMR2N RSTG RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one 1 um switch gate
XMR2P RSTG RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the hole mobility
* --- range control: LOWGB = not LOWG; break-before-make from two cross-coupled NOR gates
* RNG = NOR(LOWGB, REFD): on only once the refresh gate is off; REF = NOR(LOWG, RNGD): on only once RNG is off
XMLIN LOWGB LOWG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMLIP LOWGB LOWG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the hole mobility
XMA1N RNG LOWGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-downs in parallel
XMA2N RNG REFD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1P NA1 LOWGB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-ups at 4x
XMA2P RNG REFD  NA1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB1N REF LOWG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-downs in parallel
XMB2N REF RNGD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P NB1 LOWG VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-ups at 4x
XMB2P REF RNGD NB1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* delays of the cross-coupling (two slow inverters each, L=1: a few ns of dead time)
XMD1N RNGX RNG  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: dead-time delay
XMD1P RNGX RNG  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N RNGD RNGX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2P RNGD RNGX VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3N REFB REF  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ also the PMOS refresh gate's complement
XMD3P REFB REF  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4N REFD REFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4P REFD REFB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bank
