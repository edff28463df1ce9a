# Bias mirror: design note

`circuits/biasmirror.sp`, ports `VDD VSS IBIAS TRIM0 TRIM1 TRIM2 IB_OTA IB_BUF IB_REF`. Block bench:
`benches/blocks/biasmirror_trim.sp`, results in `benches/blocks/biasmirror.md` and, at the crossings, in
doc/crossings.md.

IBIAS = 1 uA from the bench (a current source from VDD into IBIAS) enters a cascoded NMOS diode of
two unit cells. Every output is made of the same 0.5 uA unit cell: MB (W=2 L=4, gate IBIAS) ->
MS (series switch at the cascode node, gate TRIMk, or VDD where always on) -> MC (cascode, gate NC).
NC comes from a long NMOS diode fed 0.5 uA by a PMOS mirror whose input is a plain NMOS leg of the
IBIAS diode, so the block biases itself from IBIAS alone. IB_OTA = 0.5 uA x (1 + b0 + 2 b1 + 4 b2),
IB_BUF = 1.0 uA, IB_REF = 2.0 uA (four unit cells always on: the OTA's fold reference, which must not move with
the trim; doc/ota.md); outputs sit at PMOS diode levels 0.8..1.5 V. Own legs: 1 + 0.5 + 0.5 = 2 uA.
Designed against sky130 tt/ss/ff at 1.71..1.89 V, -20..85 C (benches/blocks/biasmirror_trim.sp).

Every bias of the channel derives from the IBIAS pin, so no block is self-biased and no start-up row applies.
