# biasmirror: block bench results (schematic, run by benches/blocks/run.sh)

`circuits/biasmirror.sp`, ports `VDD VSS IBIAS TRIM0 TRIM1 TRIM2 IB_OTA IB_BUF IB_REF`. IBIAS = 1 uA into a
cascoded NMOS diode; every output leg is the same 0.5 uA unit cell (MB W=2 L=4, series switch MS at the
cascode node, cascode MC W=2 L=1), each unit its own instances. Cascode gate NC from a long NMOS diode fed
0.5 uA through a PMOS mirror. Own legs 2.0 uA (IBIAS 1 + feed 0.5 + NC 0.5).

| figure (outputs at 1.1 V) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ib_ota_ua_t0 .. t7 | 0.5002 1.0004 1.5006 2.0008 2.5011 3.0011 3.5013 4.0015 | 0.5002 1.0004 1.5006 2.0007 2.5010 3.0010 3.5012 4.0014 | 0.5002 1.0004 1.5006 2.0007 2.5010 3.0010 3.5012 4.0013 | 0.5003 1.0005 1.5008 2.0009 2.5013 3.0013 3.5016 4.0017 |
| ib_buf_ua | 1.0004 | 1.0003 | 1.0003 | 1.0004 |
| ib_ref_ua, every code (runs of 2026-12-21 05:05 UTC, IB_REF held at 1.1 V) | 2.0007 | 2.0007 | 2.0006 | 2.0009 |
| err_pct_max (vs 0.5 uA x (1+code), 1.0 uA) | 0.042 | 0.039 | 0.040 | 0.066 |
| hold_pct_max (0.8 and 1.5 V vs 1.1 V) | 0.026 | 0.028 | 0.021 | 0.027 |
| i_own_ua (VDD, IBIAS included) | 2.03 | 2.02 | 2.02 | 2.04 |
| v_ibias / v_nc (V) | 0.63 / 0.89 | 0.68 / 0.93 | 0.62 / 0.93 | 0.58 / 0.85 |

Mismatch, tt only, two fixed seeds (SEED=1, 2): err_pct_max 3.1% and 2.5% (whole mirror low, t7 3.91 uA);
hold_pct_max unchanged (0.03%). The trim absorbs it; not a row.

The fixture: supply, IBIAS = 1 uA as a current source from VDD, trim bits from 1.8 V logic through 200 Ohm with 2 ns
edges, stepping the code 0..7 every 7.5 us; IB_OTA and IB_BUF held by sources at 1.1 V, then 0.8 V, then 1.5 V in
each code (the OTA's and the buffer's PMOS diode levels), IB_REF at 1.1 V; currents read at the plateau ends.
IB_REF (four unit cells, always on, the OTA's fold reference) reads the same to 1e-5 at every code. The table's other
rows are the runs before IB_REF was added; the IB_REF runs repeat them to the printed digits (err_pct_max 0.042 /
0.039 / 0.040 / 0.066).

Bench uses Gear integration: with the default trapezoidal rule the 200 Ohm trim-pin nodes ring and the
output current alternates +-8% point to point.

Rerun: `benches/blocks/run.sh CORNER benches/blocks/biasmirror_trim.sp` (CORNER: tt ss_cold ss_hot ff_hot;
`SEED=N` for a mismatch sample).
