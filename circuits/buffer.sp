* buffer: rail-to-rail unity-gain buffer from the hold capacitor to the ADC input (doc/buffer.md)
.subckt buffer_amp VDD VSS INP INN OUT IB
* bias: PMOS diode on IB and its legs
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias diode: IB 1 uA, Vov ~0.15 V, L=2 for mirror accuracy
XCB VDD IB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ IB filter: ~3.5 pF of gate on the diode's 1/gm (~80 kOhm), a pole near 0.6 MHz, so XMB0's noise no longer reaches OUT through the output load XM16 (10% of the output noise at ff_hot in a scratch cut without it)
XMB1 vbn IB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leg x0.5: 0.5 uA into the NMOS tail diode
XMB2 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS tail diode, weak inversion like the tail
XMB3 vbt vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink 0.5 uA into the PMOS tail diode
XMB4 vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS tail diode, weak inversion like the tail
XMB5 vcn IB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leg x0.5: 0.5 uA into the NMOS cascode bias
XMB6 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS cascode bias: Vgs of the cascode + ~0.38 V, so the mirror loads (Vdsat 0.20..0.34) keep >= 58 mV of margin (ff_hot)
XMB7 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink 0.5 uA from the PMOS cascode bias
XMB8 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS cascode bias: Vsg ~1.5 V, so the fold sources keep Vsd 0.43..0.57 V, above their Vdsat (0.14..0.30; L=2 left 0.17 V, too little for their higher overdrive)
XMB9 vsw vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink 0.5 uA from the steering reference
XMB10 vsw vsw VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steering reference: small W/L, Vsg 0.18..0.28 V above the steering pair's, so the handover sits near 0.87 V at ss_cold and >= 1.1 V elsewhere, above the 0.40..0.80 V span
XMB12 vbf vbf VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold bias diode, the fold sources' own (1/3 of them by W): L=4 for a higher overdrive (Vdsat ~0.19 V against XMB0's ~0.14), so less gm for their current
XMB13 vbf vbn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fixed sink ~0.66 uA into the fold bias: the fold's ~1.5 uA below the handover, enough to bias the cascodes (the loads carry it, so it is kept small for their noise)
XMB14 vbf st VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=1 nf=1 ad=0.9686 as=0.9686 pd=7.26 ps=7.26 $ steered sink: 1/6 of XMSD, so above the handover the fold grows with the NMOS tail (XM1 = 1/2 of XMSD): 5.4 uA against the tail's 4.9 at IN 1.4 V, tt, so the NMOS pair never starves a cascode
XMS1 vbf b2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slew boost: off at b2's ~0.38 V (nA); when a falling input overflows b2 it pulls vbf down and the fold sources charge x with several uA, so the 1 V return is not slewed at the fold's 1.5 uA (1.4 us without it)
XMB15 vz IB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leg x0.5: ~0.65 uA into the zero resistor's bias (0.59 uA at ss_cold, where vz's ~1.59 V leaves it 0.12 V, just under its Vdsat)
XMR2 vz vz vr1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ zero bias diode, the zero resistor's L: XM17's overdrive is this diode's (~0.22 V), so Rz = 1/(its gm x 13.3) tracks 1/gm of XM15 over the corners (Rz gm15 1.5..1.9 over the five corners; 1.6..3.7 with the gate on VDD)
XMR1 vr1 vr1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ replica of XM15 (1/8 of its W at ~1/10 of its current): XMR2's source sits at about x's level, as XM17's does
* tails, weak inversion so they hold their current down to ~0.15 V; the NMOS tail is fed by the steering pair
XM2 tp vbt VDD VDD sky130_fd_pr__pfet_01v8 W=300 L=1 nf=1 ad=87 as=87 pd=600.58 ps=600.58 $ PMOS tail: x15 of XMB4, ~10 uA: PMOS-pair gm for 2.6..3.7 MHz with the 2.74 pF Miller cap (noise ~ kT/Cc: the cap is the noise lever, the tail keeps gm/Cc for the settling)
XMSA st vsw tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ steering pair half: same density as the PMOS pair, body on tp, so the handover is at IN ~ vsw at every corner
XMSB st vsw tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ steering pair half: two halves = the pair's width, takes the whole tail above vsw
XMSD st st VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steering mirror diode: 0.13..10 uA; its gate and its mirrors' scale with the current, so st follows the steering current as fast as before
XMB11 st IB VDD VDD sky130_fd_pr__pfet_01v8 W=1.05 L=8 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ bleed ~0.13 uA into st (W x2.5 with the tail): st never starves, so it recovers fast after the handover; a constant ~0.6% share for the NMOS pair bends nothing
XM1 tn st VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS tail: 1/2 of XMSD, ~4.9 uA above the handover (the NMOS pair's gm/Id ~24 against the PMOS pair's ~14, and the PMOS side loses ~15% of its gm to the short pair's gds at the low fold current: at 1/2 the two sides run at about the same frequency, 2.65 and 2.75 MHz at ss_hot)
* input pairs: PMOS bodies on their common source (no body effect; an n-well of their own), NMOS bodies on VSS
XM3 a2 INP tn VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ NMOS pair (INP): ~2.5 uA, still weak inversion at W=80 (W=200 put ~0.05% more on the ratio at ff_hot: its gate loads the hold node), Vgs ~0.57 V at ss -20 C; body on VSS (no isolated well: its junctions on tn do not couple into a1/a2 while tn falls after the handover)
XM4 a1 INN tn VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ NMOS pair (INN): ~2.5 uA, weak inversion; body on VSS
XM5 b2 INP tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PMOS pair (INP): 5 uA, still weak inversion at W=80 (W=200: more load on the hold node, no more gm); L=0.15 for Vsg ~0.68 V at ss -20 C: works up to ~0.85 V there
XM6 b1 INN tp tp sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PMOS pair (INN): 5 uA, weak inversion, L=0.15 for Vsg ~0.68 V at ss -20 C
* folded summing stage
XM7 a1 vbf VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fold source on its own bias (x3 of XMB12 by W, ~2.2x as simulated): ~1.5 uA below the handover, ~5.4 uA at IN 1.4 V (above the NMOS tail's 4.9); gm ~16 uS at 1.5 uA (37 uS at 2.8 uA on XMB0's bias before)
XM8 a2 vbf VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fold source on its own bias, as XM7
XM9 y vcp a1 VDD sky130_fd_pr__pfet_01v8 W=25 L=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ PMOS cascode: the fold current less the NMOS pair's, 1.5 uA below the handover, ~2.9 uA at 1.4 V; W x2.5 with the stage
XM10 x vcp a2 VDD sky130_fd_pr__pfet_01v8 W=25 L=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ PMOS cascode: 1.5..2.9 uA, as XM9
XM11 y vcn b1 VSS sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ NMOS cascode: 1.5..2.9 uA
XM12 x vcn b2 VSS sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ NMOS cascode: 1.5..2.9 uA; Vds >= 0.14 V (x ~0.53 V at ff_hot, b2 ~0.40 V)
XM13 b1 y VSS VSS sky130_fd_pr__nfet_01v8 W=2.375 L=4.6 nf=1 ad=0.68875 as=0.68875 pd=5.33 ps=5.33 $ mirror load (diode side): ~6.5 uA below the handover (PMOS pair 5 + fold 1.5; 12 uA with a fixed fold), ~3 uA at 1.4 V; Vov ~0.3 V, the most the headroom under x allows, for low gm (the kit's NMOS makes ~4x the PMOS pair's noise per gm); long for flicker
XM14 b2 y VSS VSS sky130_fd_pr__nfet_01v8 W=2.375 L=4.6 nf=1 ad=0.68875 as=0.68875 pd=5.33 ps=5.33 $ mirror load (output side): as XM13
* output stage: class A at DC (XM16 a current source from IB), its load's gate AC-coupled to x (XCA) for large steps; Miller compensation
XM15 OUT x VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output CS: 6.3 uA (XM16's), weak inversion, gm ~120..150 uS: the output pole sets the margin at ff_hot
XM16 OUT g16 VDD VDD sky130_fd_pr__pfet_01v8 W=27 L=2 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ output load: x9 of XMB0 by W, 6.3 uA as simulated (a wide device carries less per um); W 24 -> 27 for the output pole under the larger first stage; gate on g16 (IB at DC, x's swing in a transient)
XRB0 rb1 VDD IB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ g16's DC path to IB, a quarter of it: NMOS in triode (gate on VDD, no current), a few MOhm in all, so XCA's charge holds through a ~1 us step; two of them let g16 drift during the 1 V fall and its tail took the return to 1.07 us (tt; four: 0.80, eight: 0.78); four of L=12 converge at ss (four or one of L=20 did not), and a PMOS at IB's ~0.7 V sat in weak inversion and left g16 0.15 V off IB
XRB1 rb2 VDD rb1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ g16's DC path, as XRB0
XRB2 rb3 VDD rb2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ g16's DC path, as XRB0
XRB3 g16 VDD rb3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ g16's DC path, as XRB0
XCA x g16 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ class-AB coupling ~1.9 pF against XM16's ~0.45 pF of gate: when a rising step pulls x down, g16 follows by ~0.8 and XM16 pulls OUT up with tens of uA, so the output keeps up with the first stage (6.3 uA fixed into 2 pF + Cc made 1.3 V/us, x fell to 0.1 V and its recovery through Cc overshot OUT by 0.2 V); 22 x 22 (~1 pF) left 1.6% overshoot on a 20 ns, 1 V step at ff_hot
XM17 x vz z VSS sky130_fd_pr__nfet_01v8 W=8.5 L=4 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ zero resistor: triode at XMR2's overdrive, so it tracks 1/gm of the output stage over the corners; W 5.6 -> 8.5 (2/3 of the fourth cut's 10..16 kOhm) with XCA: the output stage's gm is now XM15's plus ~0.8 of XM16's, and at 5.6 the zero sat low, the loop wider and the noise +13 uV (ss_hot); at 8.5 the noise is back under the fourth cut's, margin 74..79 deg
XC1 z OUT sky130_fd_pr__cap_mim_m3_1 W=36.85 L=36.85 $ Miller cap 2.74 pF at tt (2.42..3.07 over the cap corners; x2.3 the third cut's 1.2 pF): the first stage's noise goes as kT/Cc; 2.6..3.7 MHz with the 10 uA tail, settling <= 300 ns at ss_hot; top plate on the high-impedance side
.ends buffer_amp

* buffer: the amplifier in unity feedback (INN on OUT)
.subckt buffer VDD VSS IN OUT IB
XA VDD VSS IN OUT OUT IB buffer_amp $ unity-gain follower
.ends buffer
