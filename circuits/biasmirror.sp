* biasmirror: 3-bit binary-weighted NMOS cascode mirror for the OTA and the buffer (doc/biasmirror.md)
.subckt biasmirror VDD VSS IBIAS TRIM0 TRIM1 TRIM2 IB_OTA IB_BUF IB_REF
* input: IBIAS into two cascoded unit cells, diode taken at the top (IBIAS = gate of every MB)
XMBI1 bI1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSI1 cI1 VDD bI1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCI1 IBIAS NC cI1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input: cascode, weak inversion, output >= ~0.4 V
XMBI2 bI2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSI2 cI2 VDD bI2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCI2 IBIAS NC cI2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input: cascode, weak inversion, output >= ~0.4 V
* IB_OTA: base unit (always on), b0 one unit, b1 two units, b2 four units; each unit its own instances
XMBO0 bO0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota base: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO0 cO0 VDD bO0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota base: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO0 IB_OTA NC cO0 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota base: cascode, weak inversion, output >= ~0.4 V
XMBO1 bO1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b0: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO1 cO1 TRIM0 bO1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota b0: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO1 IB_OTA NC cO1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b0: cascode, weak inversion, output >= ~0.4 V
XMBO2 bO2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b1: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO2 cO2 TRIM1 bO2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota b1: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO2 IB_OTA NC cO2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b1: cascode, weak inversion, output >= ~0.4 V
XMBO3 bO3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b1: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO3 cO3 TRIM1 bO3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota b1: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO3 IB_OTA NC cO3 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b1: cascode, weak inversion, output >= ~0.4 V
XMBO4 bO4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO4 cO4 TRIM2 bO4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota b2: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO4 IB_OTA NC cO4 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: cascode, weak inversion, output >= ~0.4 V
XMBO5 bO5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO5 cO5 TRIM2 bO5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota b2: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO5 IB_OTA NC cO5 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: cascode, weak inversion, output >= ~0.4 V
XMBO6 bO6 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO6 cO6 TRIM2 bO6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota b2: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO6 IB_OTA NC cO6 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: cascode, weak inversion, output >= ~0.4 V
XMBO7 bO7 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSO7 cO7 TRIM2 bO7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota b2: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCO7 IB_OTA NC cO7 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota b2: cascode, weak inversion, output >= ~0.4 V
* IB_BUF: two unit cells, always on
XMBB1 bB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buf: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSB1 cB1 VDD bB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buf: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCB1 IB_BUF NC cB1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buf: cascode, weak inversion, output >= ~0.4 V
XMBB2 bB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buf: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSB2 cB2 VDD bB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buf: series switch, ~mV drop at 0.5 uA, hidden by the cascode
XMCB2 IB_BUF NC cB2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buf: cascode, weak inversion, output >= ~0.4 V
* IB_REF: four unit cells, always on (2 uA, untrimmed): the OTA's fold reference
XMBR1 bR1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSR1 cR1 VDD bR1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ref: series switch (always on), as in the trimmed cells
XMCR1 IB_REF NC cR1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: cascode, weak inversion, output >= ~0.4 V
XMBR2 bR2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSR2 cR2 VDD bR2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ref: series switch (always on), as in the trimmed cells
XMCR2 IB_REF NC cR2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: cascode, weak inversion, output >= ~0.4 V
XMBR3 bR3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSR3 cR3 VDD bR3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ref: series switch (always on), as in the trimmed cells
XMCR3 IB_REF NC cR3 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: cascode, weak inversion, output >= ~0.4 V
XMBR4 bR4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: unit sink 0.5 uA, L=4 for matching and ro, Vgs ~0.63 V tt
XMSR4 cR4 VDD bR4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ref: series switch (always on), as in the trimmed cells
XMCR4 IB_REF NC cR4 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ref: cascode, weak inversion, output >= ~0.4 V
* cascode bias NC: plain leg of the IBIAS diode -> PMOS mirror -> long NMOS diode
XMF PD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feed leg: ~0.5 uA from the IBIAS diode (not cascoded, so NC starts from IBIAS)
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS diode of the feed, long for matching
XMPM NC PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mirror: ~0.5 uA into the NC diode
XMX NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NC diode: Vgs(MC) + ~0.25 V, gives MB+MS ~0.25 V at every corner
.ends biasmirror
