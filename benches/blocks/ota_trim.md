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

The fixture, one per code side by side: its own bias mirror (IBIAS 1 uA from VDD through the pad's 1 kOhm and 2 pF,
as in benches/fixture.sp; trim pins held at the code through 200 Ohm; IB_BUF into a copy of the buffer's bias diode;
IB_REF into the OTA; 10 fF of wire on each bias line, as in channel.sp) and its own OTA in ota_step's high-gain
fixture. `fold_v_tk` is the booster-held folding node f2 with OUT at the reset level (9.9 us), `nbr_v_tk` the fold
reference.

Runs of 2026-12-21 (about 05:00 UTC) on the OTA with its fixed fold reference (circuits/ota.sp: boosters on nbr, made
from IB_REF; sinks W 30; booster outputs with their MOS capacitors), `benches/blocks/run.sh CORNER
benches/blocks/ota_trim.sp`, the four locked corners (run.sh's resistor and MIM corners included), schematic:

| TRIM | ib_ota_ua (tt) | fold_v tt / ss_cold / ss_hot / ff_hot | tau_h_ns tt / ss_cold / ss_hot / ff_hot | step_err_pct tt / ss_cold / ss_hot / ff_hot | settle_ns tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|---|---|
| 0 | 0.5001 | 0.2646 / 0.2423 / 0.3078 / 0.2919 | 720 / 653 / 690 / 770 | -0.036 / -0.041 / -0.030 / -0.037 | 5986 / 5434 / 5744 / 6402 |
| 1 | 1.0001 | 0.2649 / 0.2427 / 0.3082 / 0.2922 | 373 / 324 / 368 / 410 | -0.027 / -0.032 / -0.025 / -0.026 | 3102 / 2701 / 3060 / 3410 |
| 2 | 1.5001 | 0.2651 / 0.2428 / 0.3084 / 0.2924 | 250 / 213 / 252 / 281 | -0.025 / -0.027 / -0.024 / -0.024 | 2083 / 1779 / 2100 / 2340 |
| 3 | 2.0001 | 0.2652 / 0.2429 / 0.3085 / 0.2925 | 188 / 158 / 192 / 214 | -0.023 / -0.024 / -0.023 / -0.024 | 1563 / 1321 / 1602 / 1784 |
| 4 | 2.5001 | 0.2653 / 0.2430 / 0.3086 / 0.2926 | 150 / 126 / 156 / 173 | -0.022 / -0.022 / -0.023 / -0.023 | 1250 / 1049 / 1296 / 1443 |
| 5 | 3.0000 | 0.2654 / 0.2431 / 0.3087 / 0.2927 | 125 / 104 / 131 / 145 | -0.021 / -0.021 / -0.023 / -0.023 | 1040 / 870 / 1090 / 1212 |
| 6 | 3.5000 | 0.2654 / 0.2431 / 0.3087 / 0.2927 | 107 / 89 / 113 / 125 | -0.021 / -0.020 / -0.024 / -0.024 | 891 / 744 / 940 / 1045 |
| 7 | 3.9999 | 0.2655 / 0.2431 / 0.3088 / 0.2928 | 93 / 78 / 99 / 110 | -0.020 / -0.019 / -0.025 / -0.025 | 780 / 650 / 828 / 919 |

The 0.4 V step's error at each pace's shortest window (err_mv_tk_paceP, mV), at the slowest corner for that
window (ff_hot):

| TRIM | pace 0 (1.9 us) | pace 1 (3.8 us) | pace 2 (7.6 us) | pace 3 (15.2 us) |
|---|---|---|---|---|
| 0 | 34.513 | 2.928 | 0.021 | < 0.001 |
| 1 | 3.950 | 0.039 | < 0.001 | < 0.001 |
| 2 | 0.476 | < 0.001 | < 0.001 | < 0.001 |
| 3 | 0.058 | < 0.001 | < 0.001 | < 0.001 |
| 4 | 0.007 | < 0.001 | < 0.001 | < 0.001 |
| 5 | 0.001 | < 0.001 | < 0.001 | < 0.001 |
| 6 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| 7 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |

tau_h falls with the code at every corner, and the closed-loop step is within 0.041% of the plate's step at every
code and corner: the fold level is the same at every code (within 1 mV), so the output's NMOS cascode keeps its
headroom at TRIM 7. In the first build (fold level from the trimmed chain) the same deck read step errors of -5.24%
(TRIM 6) and -15.2% (TRIM 7) at ss_hot and -3.56% (TRIM 7) at ff_hot, and tau_h stopped falling at TRIM 4 to 5 at the
hot corners (doc/trim.md, last section; doc/failures.md 55). The pace table and its rule are in doc/trim.md.

Mismatch, tt, `SEED=1..6` (runs of 2026-12-21, 05:00 to 05:12 UTC, on this OTA; each code its own instances, so 48
draws): tau_h's sample sigma 3.0% of the nominal value, mean +0.5%, largest draw +8.1% (TRIM 5, 135 ns against 125);
TRIM 0 spreads widest (4.3% sigma over its six draws, 696..774 ns); ib_ota_ua within 0.479..0.525 uA at TRIM 0. The
first build's OTA read 3.1% sigma, largest +6.5%, over the same seeds.

| SEED | tau_h_ns TRIM 0 .. 7 (tt) |
|---|---|
| 1 | 765 354 242 180 146 135 111 92 |
| 2 | 762 377 251 181 154 127 100 94 |
| 3 | 774 375 245 191 152 126 105 94 |
| 4 | 718 377 249 196 147 125 108 96 |
| 5 | 696 365 254 187 148 126 109 92 |
| 6 | 730 379 257 186 144 128 106 92 |

## With the every-code compensation (XMC1, XMC2 W 7 / L 7) and XM19 W 8
Runs ending 2026-12-21 08:37 UTC (`benches/blocks/run.sh CORNER benches/blocks/ota_trim.sp`, the four locked
corners, schematic). tau_h_ns / step_err_pct / the 0.4 V step's error (mV) at the shortest window of the code's pace:

| TRIM (pace) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 (2) | 716 / -0.059 / 0.0101 | 651 / -0.083 / 0.0034 | 687 / -0.049 / 0.0064 | 765 / -0.053 / 0.0199 |
| 1 (1) | 371 / -0.057 / 0.0146 | 323 / -0.075 / 0.0031 | 366 / -0.047 / 0.0126 | 407 / -0.045 / 0.0366 |
| 2 (1) | 249 / -0.053 / 0.0001 | 212 / -0.066 / 0.0001 | 251 / -0.045 / 0.0001 | 279 / -0.043 / 0.0004 |
| 3 (0) | 186 / -0.048 / 0.0160 | 157 / -0.058 / 0.0024 | 191 / -0.043 / 0.0205 | 213 / -0.041 / 0.0551 |
| 4 (0) | 149 / -0.044 / 0.0015 | 125 / -0.052 / 0.0003 | 154 / -0.041 / 0.0020 | 172 / -0.040 / 0.0071 |
| 5 (0) | 124 / -0.041 / 0.0003 | 103 / -0.047 / 0.0001 | 130 / -0.040 / 0.0003 | 144 / -0.038 / 0.0011 |
| 6 (0) | 106 / -0.038 / 0.0002 | 88 / -0.043 / 0.0001 | 112 / -0.039 / 0.0003 | 124 / -0.037 / 0.0003 |
| 7 (0) | 92 / -0.035 / 0.0002 | 77 / -0.039 / 0.0002 | 98 / -0.038 / 0.0002 | 108 / -0.037 / 0.0002 |
