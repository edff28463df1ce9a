* ota: folded-cascode OTA of the CTIA, PMOS input pair, gain-boosted NMOS cascodes (doc/ota.md)
.subckt ota VDD VSS INP INN OUT IB IB_REF
* bias input: PMOS diode and its x1 legs
XM0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias diode: IB 2 uA, L=2 for mirror accuracy
XM1 tail IB VDD VDD sky130_fd_pr__pfet_01v8 W=70 L=2 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ tail: x8 of the diode (W +9% for its lower Vsd), 16 uA
XM2 vcn IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ leg x1: 2 uA into the NMOS cascode bias
XM3 vbn IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ leg x1: 2 uA into the NMOS sink bias
* input pair, wells on the common source
XM4 f1 INP tail tail sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ pair (INP): 8 uA, weak inversion, gm/Id ~ 17 at 27 C
XM5 f2 INN tail tail sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ pair (INN): 8 uA, weak inversion, gm/Id ~ 17 at 27 C
* NMOS sinks and boosted cascodes
XM6 f1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sink: 10 uA (20 uA at TRIM 7); W/L 3.75: Vdsat <= 0.23 V at 20 uA, >= 65 mV under the fold level at 85 C; L=8 for 1/f and offset
XM7 f2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sink: 10 uA (20 uA at TRIM 7); W/L 3.75: Vdsat <= 0.23 V at 20 uA, >= 65 mV under the fold level at 85 C; L=8 for 1/f and offset
XM8 g b1 f1 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS cascode: 2 uA, weak inversion; short for a low Cgs; gate from booster 1
XM9 OUT b2 f2 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS cascode: 2 uA, weak inversion; short for a low Cgs; gate from booster 2
* PMOS cascode mirror (wide swing); the tops' gate is the diode-side cascode drain
XM10 t1 g VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top: 2 uA; L=1 halves the gate area (mirror pole, reset margin); Vsd(sat) 0.11..0.13 V
XM11 t2 g VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top: 2 uA; L=1 halves the gate area (mirror pole, reset margin); Vsd(sat) 0.11..0.13 V
XM12 g vcp t1 VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS cascode: 2 uA, Vsd(sat) ~ 0.08 V for the top swing
XM13 OUT vcp t2 VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS cascode: 2 uA, Vsd(sat) ~ 0.08 V for the top swing
* NMOS sink bias (trimmed, so the sinks follow the tail): diode under its own cascode; its drain sits at nbs (0.19..0.46 V
* over the codes), the sinks' at nbr, so the sinks carry 5 IB_OTA within the error that ota_gain_trim prints (doc/ota.md)
XM14 vbn vcn nbs VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bias cascode: density of XM8 (2 uA each)
XM15 nbs vbn VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink bias: W 1/5 of a sink, IB_OTA against 5 IB_OTA (2 against 10 uA at TRIM 3, 4 against 20 at TRIM 7)
* NMOS cascode bias: low-W/L diode; nbs = Vgs(XM16) - Vgs(XM14) follows the trim (0.19..0.46 V), the sink diode's drain only
XM16 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ cascode bias diode: low W/L keeps XM15 saturated under XM14 at every code
* PMOS cascode bias: diode under a triode device, sunk by a x1 NMOS leg
XM17 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg: IB_OTA (2 uA at TRIM 3) out of the PMOS cascode bias (copy of XM15, follows the trim as the tops' current does)
XM18 vcp vcp py VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS cascode replica: density of XM12 (2 uA each)
XM19 py vcp VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode: the tops' Vsd; W 8 sized for TRIM 7 (W 3 left XM13 in triode at OUT 1.40 V, ss_cold), tops still saturated at TRIM 0
* Gain boosters of the NMOS cascodes: PMOS pair (f_i against nbr), NMOS mirror load; the output on the f_i side
* drives that cascode's gate, holding f_i at the fixed fold level nbr. Booster gain ~ 40 dB; tails trimmed with the OTA.
XM20 bt1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ booster 1 tail: x1/2 of the diode, 1 uA at TRIM 3, follows the trim as the cascodes' gm (its loop's second pole) does
XM21 b1 f1 bt1 bt1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ booster 1 input (f1): weak inversion for gm, ~17 fF on the fold node
XM22 bd1 nbr bt1 bt1 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ booster 1 reference (nbr, the fixed fold level)
XM23 bd1 bd1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ booster 1 load diode: 0.6 uA, small gate for a high mirror pole
XM24 b1 bd1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ booster 1 load: output to the cascode gate; L=2 for the booster's gain
XMC1 VSS b1 VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ booster 1 compensation: 0.37 pF gate cap on b1 (inverted, b1 ~0.9 V): its loop (the doublet) ~5.6 MHz at TRIM 7, ss_cold, between the high-gain and the reset/low-gain crossovers
XM25 bt2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ booster 2 tail: x1/2 of the diode, 1 uA at TRIM 3, follows the trim as the cascodes' gm (its loop's second pole) does
XM26 b2 f2 bt2 bt2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ booster 2 input (f2): weak inversion for gm, ~17 fF on the fold node
XM27 bd2 nbr bt2 bt2 sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ booster 2 reference (nbr, the fixed fold level)
XM28 bd2 bd2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ booster 2 load diode: 0.6 uA, small gate for a high mirror pole
XM29 b2 bd2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ booster 2 load: output to the cascode gate; L=2 for the booster's gain
XMC2 VSS b2 VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ booster 2 compensation: 0.37 pF gate cap on b2 (inverted, b2 ~0.9 V): its loop (the doublet) ~5.6 MHz at TRIM 7, ss_cold, between the high-gain and the reset/low-gain crossovers
* Fold reference of the boosters: XM16, XM14 and XM15 again on the untrimmed IB_REF (2 uA), so the level nbr that
* the boosters hold f1 and f2 at is the same at every trim code (0.27 / 0.24 / 0.31 / 0.29 V at tt / ss_cold / ss_hot / ff_hot)
XM30 IB_REF IB_REF VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode: IB_REF 2 uA (untrimmed), as XM0 at TRIM 3
XM31 vcr IB_REF VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ leg x1: 2 uA into the replica cascode-bias diode
XM32 vbr IB_REF VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ leg x1: 2 uA into the replica sink stack
XM33 vcr vcr VSS VSS sky130_fd_pr__nfet_01v8 W=1.35 L=8 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ W 1.35 (XM16 1.2): nbr ~25 mV under TRIM 3's nbs, room for the output cascode at TRIM 7 and the reset level
XM34 vbr vcr nbr VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM14, at 2 uA
XM35 nbr vbr VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM15, at 2 uA
.ends ota
