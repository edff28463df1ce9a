# ota_trim: block bench results (schematic, run by benches/blocks/run.sh)

`benches/blocks/ota_trim.sp`: the OTA's high-gain settling at each TRIM code 0..7, biased through the bias mirror.
Eight fixtures side by side, one per code, each with its own `biasmirror` (IBIAS 1 uA from VDD through 1 kOhm and
2 pF, trim pins held at the code through 200 Ohm, IB_BUF into a copy of the buffer's bias diode) and its own OTA
in ota_step's high-gain fixture (SUM: photodiode 2 pF, test unit, unit 0 to OUT, reset NMOS; OUT: hold MIM 0.5 pF
plus 0.5 pF). Steps on the test unit's plate: 0.1 V down at 10 us and back at 22 us, 0.4 V down at 34 us and back
at 52 us. Each edge is read against a line through its own late level (8..11.95 us after a 0.1 V edge, 12..17.95 us
after a 0.4 V edge), so the slow drift of the dark leakage into SUM is not counted as settling (without it, every
code showed a common 0.04..0.06 mV "residue" at tt, which was that drift).

Figures per code k: `ib_ota_ua_tk` (the mirror's output into the OTA), `tau_h_ns_tk` (worst of the four edges, from
the 1/e and 1/e^3 points, as ota_step), `step_err_pct_tk` (closed-loop step against the plate's step, largest of
the four edges, signed), `settle_ns_tk` (to 0.1 mV after a 0.4 V edge, the worse one), `err_mv_tk_paceP` (the
0.4 V step's error at 1.9 us x 2^P, the frame's shortest window at pace P; the worse edge).

Runs of 2026-12-21 on this deck, `benches/blocks/run.sh CORNER benches/blocks/ota_trim.sp`, the four locked corners
(run.sh's resistor and MIM corners included); CPU time 107 s (tt), 113 s (ss_cold), 113 s (ss_hot), 111 s (ff_hot).

| TRIM | ib_ota_ua (tt) | tau_h_ns tt / ss_cold / ss_hot / ff_hot | step_err_pct tt / ss_cold / ss_hot / ff_hot | settle_ns tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|---|
| 0 | 0.5001 | 720 / 654 / 688 / 769 | -0.048 / -0.065 / -0.037 / -0.044 | 5988 / 5439 / 5725 / 6398 |
| 1 | 1.0001 | 373 / 325 / 367 / 410 | -0.038 / -0.046 / -0.031 / -0.032 | 3106 / 2705 / 3052 / 3409 |
| 2 | 1.5001 | 251 / 214 / 253 / 282 | -0.032 / -0.037 / -0.030 / -0.031 | 2089 / 1784 / 2105 / 2345 |
| 3 | 2.0001 | 189 / 159 / 196 / 216 | -0.029 / -0.032 / -0.035 / -0.031 | 1573 / 1327 / 1630 / 1801 |
| 4 | 2.5001 | 152 / 127 / 165 / 178 | -0.027 / -0.029 / -0.065 / -0.037 | 1266 / 1058 / 1372 / 1479 |
| 5 | 3.0000 | 128 / 106 / 155 / 155 | -0.030 / -0.027 / -0.224 / -0.065 | 1069 / 883 / 1334 / 1286 |
| 6 | 3.5000 | 113 / 91 / 187 / 146 | -0.041 / -0.028 / -5.24 / -0.195 | 940 / 763 / 1223 / 1229 |
| 7 | 3.9999 | 104 / 81 / 154 / 184 | -0.084 / -0.033 / -15.2 / -3.56 | 874 / 679 / 876 / 1523 |

The 0.4 V step's error at each pace's shortest window (err_mv_tk_paceP, mV), at the slowest corner for that
window (ff_hot unless named):

| TRIM | pace 0 (1.9 us) | pace 1 (3.8 us) | pace 2 (7.6 us) | pace 3 (15.2 us) |
|---|---|---|---|---|
| 0 | 34.6 | 2.93 | 0.021 | < 0.001 |
| 1 | 3.96 | 0.038 | < 0.001 | < 0.001 |
| 2 | 0.484 | < 0.001 | < 0.001 | < 0.001 |
| 3 | 0.064 | < 0.001 | < 0.001 | < 0.001 |
| 4 | 0.010 | < 0.001 | < 0.001 | < 0.001 |
| 5 | 0.005 (ss_hot) | < 0.001 | < 0.001 | < 0.001 |
| 6 | 0.002 | < 0.001 | < 0.001 | < 0.001 |
| 7 | 0.015 | < 0.001 | < 0.001 | < 0.001 |

TRIM 3 reads as ota_step does with a 2 uA source (189 / 159 / 195 / 216 ns in benches/blocks/ota.md): the mirror
adds nothing to the loop. Up to TRIM 5 tau_h follows 1/IB_OTA. At ss_hot from TRIM 6 and at ff_hot at TRIM 7 the
step falls short (step_err_pct) and the 0.1 V step toward the reset level slows (it sets tau_h there): a scratch
run of the TRIM 3 and TRIM 7 fixtures at ss_hot with the OTA's nodes saved (not kept as a bench) read the fold
level nbs at 0.336 V (TRIM 3) and 0.459 V (TRIM 7), the latter above the reset level (0.418 V); with OUT at the
reset level the output's NMOS cascode had 4 mV across it (f2 0.413 V) and its booster sat at 1.37 V, near its
tail. The pace table and its rule are in doc/trim.md.

Mismatch, tt, `SEED=1..6` (each code its own instances, so 48 draws): tau_h's sample sigma 3.1% of the nominal
value, largest draw +6.5% (TRIM 2, 267 ns); TRIM 3 spreads widest (5.3% sigma over its six draws, 171..199 ns);
ib_ota_ua within 0.479..0.525 uA at TRIM 0.

| SEED | tau_h_ns TRIM 0 .. 7 (tt) |
|---|---|
| 1 | 748 368 247 191 153 124 116 99 |
| 2 | 719 387 267 171 152 124 115 104 |
| 3 | 728 359 256 198 152 133 113 109 |
| 4 | 704 374 243 192 154 134 116 102 |
| 5 | 711 356 252 199 155 130 111 104 |
| 6 | 754 371 257 188 148 131 113 103 |
