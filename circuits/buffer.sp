* buffer: rail-to-rail unity-gain buffer from the hold capacitor to the ADC input (doc/buffer.md)
.subckt buffer_amp VDD VSS INP INN OUT IB
* bias: PMOS diode on IB and its legs
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias diode: IB 1 uA, Vov ~0.15 V, L=2 for mirror accuracy
XMB1 vbn IB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leg x0.5: 0.5 uA into the NMOS tail diode
XMB2 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS tail diode, weak inversion like the tail
XMB3 vbt vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink 0.5 uA into the PMOS tail diode
XMB4 vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS tail diode, weak inversion like the tail
XMB5 vcn IB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leg x0.5: 0.5 uA into the NMOS cascode bias
XMB6 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS cascode bias: Vgs of the cascode + ~0.32 V, so the mirror loads (~4.8 uA, Vdsat 0.23..0.30) stay saturated (0.2 V at L=5 left them at the edge)
XMB7 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink 0.5 uA from the PMOS cascode bias
XMB8 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS cascode bias: Vsg of the cascode (~1.0 V, body on VDD) + ~0.2 V: the fold sources keep Vsd 0.14..0.22 V (W/L 0.5/1 left them in triode at 0.10 V)
XMB9 vsw vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink 0.5 uA from the steering reference
XMB10 vsw vsw VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steering reference: small W/L, Vsg 0.18..0.28 V above the steering pair's, so the handover sits near 0.87 V at ss_cold and >= 1.1 V elsewhere, above the 0.40..0.80 V span
* tails, weak inversion so they hold their current down to ~0.15 V; the NMOS tail is fed by the steering pair
XM2 tp vbt VDD VDD sky130_fd_pr__pfet_01v8 W=120 L=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ PMOS tail: x6 of XMB4, ~4 uA: PMOS-pair gm for a 3.5 MHz unity-gain loop with 1.2 pF, and 4 uA / 1.2 pF = 3.3 V/us for the 1 V recovery
XMSA st vsw tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ steering pair half: same density as the PMOS pair, body on tp, so the handover is at IN ~ vsw at every corner
XMSB st vsw tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ steering pair half: two halves = the pair's width, takes the whole tail above vsw
XMSD st st VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steering mirror diode: 0.1..4 uA; small gate (~0.1 pF on st) so st follows the steering current within ~0.1 us
XMB11 st IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleed ~0.1 uA into st: st never starves, so it recovers fast after the handover; a constant ~1.5% share for the NMOS pair bends nothing
XM1 tn st VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ NMOS tail: 9/16 of XMSD, ~2.25 uA above the handover (the NMOS pair's gm/Id ~24 against the PMOS pair's ~14: its loop is then no faster than the PMOS pair's; 64 deg at ff_hot, 1.40 V); ~50 nA of bleed below it
* input pairs: PMOS bodies on their common source (no body effect; an n-well of their own), NMOS bodies on VSS
XM3 a2 INP tn VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ NMOS pair (INP): 1.1 uA, weak inversion, Vgs ~0.5 V at ss -20 C; body on VSS (no isolated well: its junctions on tn no longer couple into a1/a2 while tn falls after the handover)
XM4 a1 INN tn VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ NMOS pair (INN): 1.1 uA, weak inversion; body on VSS
XM5 b2 INP tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PMOS pair (INP): 2 uA, L=0.15 for Vsg ~0.67 V at ss -20 C (0.81 V at L=0.25): works up to ~0.85 V there
XM6 b1 INN tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PMOS pair (INN): 2 uA, L=0.15 for Vsg ~0.67 V at ss -20 C
* folded summing stage
XM7 a1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fold source: ~2.8 uA (x4 of XMB0 by W; a wide device carries ~0.23 uA/um against XMB0's 0.33), above the 2.25 uA NMOS tail; strong inversion for low noise
XM8 a2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fold source: ~2.8 uA (x4 of XMB0 by W), above the 2.25 uA NMOS tail; strong inversion for low noise
XM9 y vcp a1 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS cascode: ~2.8 uA
XM10 x vcp a2 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS cascode: ~2.8 uA
XM11 y vcn b1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS cascode: ~2.8 uA
XM12 x vcn b2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS cascode: ~2.8 uA; Vds >= 0.18 V (x ~0.53 V at ff_hot, b2 ~0.34 V)
XM13 b1 y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror load (diode side): ~4.8 uA (fold + PMOS pair), Vov ~0.25 V; low gm, long for flicker
XM14 b2 y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror load (output side): ~4.8 uA
* class-A output stage and Miller compensation
XM15 OUT x VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output CS: 5.6 uA (XM16's), weak inversion, gm ~120 uS: the output pole sets the margin at ff_hot
XM16 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ output load: x8 of XMB0 by W, 5.6 uA as simulated (a wide device carries less per um)
XM17 x VDD z VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ zero resistor: triode, ~10 kOhm > 1/gm of XM15 (~8 kOhm): no RHP zero (L=1.2 lowered the zero below the ss corners' crossover: slower settling there)
XC1 z OUT sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 $ Miller cap 1.2 pF: 3.5 MHz with the 4 uA PMOS pair, margin >= 63 deg; top plate on the high-impedance side
.ends buffer_amp

* buffer: the amplifier in unity feedback (INN on OUT)
.subckt buffer VDD VSS IN OUT IB
XA VDD VSS IN OUT OUT IB buffer_amp $ unity-gain follower
.ends buffer
