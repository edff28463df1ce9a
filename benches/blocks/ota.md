# ota: block bench results (schematic)

Cell `circuits/ota.sp`, ports `VDD VSS INP INN OUT IB IB_REF` (design note: doc/ota.md). IB and IB_REF are sunk at
2 uA each (TRIM 3) by each bench fixture. Benches: `ota_gain.sp` (open-loop gain against output level, DC servo in the fixture; input
capacitance of the INN pin at 100 kHz) and `ota_step.sp` (high-gain 0.1 V step for tau_h; a 0.4 V high-gain step
up and back down, error 2 us after each edge against the level 8 us after it; reset offset and supply current from
a transient; loop gain of the reset, high-gain and low-gain loops by Tian's method, each at the reset level and at
mid-scale). Run with `benches/blocks/run.sh CORNER benches/blocks/DECK.sp` (SEED=N for mismatch).

## Fourth cut (every trim code): the boosters' fold level from IB_REF, sinks W 30 / L 8, booster compensation
(These runs are of the fourth cut, with XMC1/XMC2 W 3 / L 3 and XM19 W 3. ota_gain and ota_step were not rerun
after XMC1/XMC2 became W 7 / L 7 and XM19 W 8; ota_gain_trim and ota_trim were, and the OTA's loops at TRIM 0, 3
and 7 are the stability rows: doc/ota.md, "Every code".)
Runs of 2026-12-21 (about 05:00 UTC) on the committed ota.sp, four locked corners (run.sh's resistor and MIM corners
included), schematic. ota_gain's fixture: one servo fixture per output level, IB and IB_REF sunk at 2 uA as the bias
mirror does, a fixture-only servo holding OUT at the level at DC (INN follows OUT - LVL + INP through a 1 GH
inductor, a 1 F capacitor drives INN from the AC source above a few uHz), SUM 2.1 pF, OUT the hold MIM plus 0.5 pF.

| figure (bench) | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| gain_db_min_0p4_1p2 (ota_gain) | 100.8 | 98.7 | 95.8 | 98.6 | >= 80 |
| gain_db_0p40 (ota_gain) | 103.1 | 103.9 | 95.8 | 98.6 |  |
| gain_db_at_1p45 (ota_gain) | 83.2 | 64.5 | 55.4 | 92.8 | >= 50 at ss_cold |
| cin_pf_080, INN pin, 100 kHz (ota_gain) | 0.156 | 0.165 | 0.151 | 0.151 | <= 0.3 |
| tau_h_ns (ota_step) | 188 | 158 | 192 | 214 | <= 250 |
| settle_err_mv_2us, 0.4 V step (ota_step) | 0.033 | 0.022 | 0.056 | 0.094 | <= 0.1 |
| pm_deg_rs, reset (ota_step) | 63.0 | 61.9 | 58.2 | 61.6 | >= 60 (55 locked) |
| pm_deg_hr / hm, high gain (ota_step) | 88.6 / 88.7 | 88.6 / 88.6 | 88.5 / 88.5 | 88.6 / 88.6 | >= 60 |
| pm_deg_lr / lm, low gain (ota_step) | 80.3 / 80.4 | 80.7 / 80.8 | 79.6 / 79.6 | 79.2 / 79.3 | >= 60 |
| idd_ua (ota_step, transient) | 36.9 | 37.3 | 37.0 | 36.6 | <= ~40 |
| offset_mv, nominal models (ota_step) | 0.002 | 0.001 | 0.002 | 0.003 | |

Against the third cut: the gain at the reset level at ss_hot rose from 86.1 to 95.8 dB (the output cascode has
~90 mV more room under the lower fold level), the supply current from ~32 to ~37 uA (IB_REF's diode and its two
legs, 6 uA), and the reset loop's block-bench margin fell from 62.8 to 58.2 deg at ss_hot, under the 60 deg target:
the boosters' compensation slows the folding nodes' recovery inside that loop. The locked row pm_reset is the
whole channel's (benches/stability.sp: the bank's own reset switch and wiring), figures in README. Every trim code
and the fold level: benches/blocks/ota_trim.md and doc/trim.md; the boosters' own loops: doc/ota.md.

## Third cut (lower noise): sinks W 18 / L 8 at 10 uA, cascode branches 2 uA, fold level 0.26..0.34 V
Runs of 2026-12-20 on the committed ota.sp, four locked corners (run.sh's resistor and MIM corners included).

| figure (bench) | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| gain_db_min_0p4_1p2 (ota_gain) | 97.1 | 94.1 | 86.1 | 91.8 | >= 80 |
| gain_db_0p40 (ota_gain) | 98.9 | 99.6 | 86.1 | 91.8 | |
| gain_db_at_1p45 (ota_gain) | 80.6 | 61.6 | 52.1 | 90.3 | >= 50 at ss_cold |
| cin_pf_080, INN pin, 100 kHz (ota_gain) | 0.156 | 0.165 | 0.151 | 0.151 | <= 0.3 |
| tau_h_ns (ota_step) | 189 | 159 | 195 | 216 | <= 250 |
| settle_err_mv_2us, 0.4 V step (ota_step) | 0.034 | 0.022 | 0.056 | 0.095 | <= 0.1 |
| pm_deg_rs, reset (ota_step) | 67.6 | 66.3 | 62.8 | 66.8 | >= 60 (55 locked) |
| pm_deg_hr / hm, high gain (ota_step) | 88.9 / 88.9 | 88.9 / 88.9 | 88.9 / 88.8 | 88.9 / 88.9 | >= 60 |
| pm_deg_lr / lm, low gain (ota_step) | 83.0 / 83.2 | 83.3 / 83.4 | 82.6 / 82.9 | 82.1 / 82.4 | >= 60 |
| idd_ua (ota_step, transient) | 32.2 | 32.8 | 32.3 | 31.6 | <= ~40 |
| offset_mv, nominal models (ota_step) | 0.003 | 0.001 | 0.004 | 0.005 | |

Operating point (scratch transient, unity feedback at 0.40 V, IB 2 uA, 2026-12-21): fold level nbs 0.288 / 0.264 /
0.336 / 0.316 V, cascode gates 0.91 / 0.94 / 0.94 / 0.88 V, booster tails 1.30 / 1.37 / 1.26 / 1.22 V (tt / ss_cold /
ss_hot / ff_hot): at ss_hot the NMOS output cascode keeps only ~0.07 V at OUT 0.40 V, which is why its gain there
(86.1 dB) is the lowest.

The whole channel's noise row with this cut (benches/noise.sp, 85 C, schematic): 697 / 695 / 695 / 702 e- at tt /
ss_cold / ss_hot / ff_hot, against 853 / 850 / 850 / 864 with the second cut. The mismatch table below is the
second cut's (not rerun).

## Second cut (landed before the noise work): sinks W 50 / L 4 at 11 uA, cascode branches 3 uA

| figure (bench) | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| gain_db_min_0p4_1p2 (ota_gain) | 95.8 | 94.0 | 92.3 | 96.7 | >= 80 |
| gain_db_0p40 / 0p80 (ota_gain) | 100.2 / 99.5 | 100.1 / 98.8 | 98.9 / 98.8 | 99.3 / 99.8 | |
| gain_db_at_1p15 (ota_gain) | 96.6 | 95.2 | 94.1 | 97.3 | |
| gain_db_at_1p45 (ota_gain) | 78.8 | 60.5 | 50.6 | 87.7 | >= 50 at ss_cold |
| cin_pf_080, INN pin, 100 kHz (ota_gain) | 0.156 | 0.165 | 0.150 | 0.150 | <= 0.3 |
| tau_h_ns (ota_step) | 188 | 167 | 201 | 202 | <= 250 |
| settle_err_mv_2us, 0.4 V step (ota_step) | 0.034 | 0.026 | 0.071 | 0.072 | <= 0.1 |
| pm_deg_rs, reset (ota_step) | 67.5 | 65.5 | 62.5 | 67.5 | >= 60 (55 locked) |
| pm_deg_hr / hm, high gain (ota_step) | 88.9 / 88.9 | 88.9 / 88.9 | 88.9 / 88.9 | 88.9 / 88.9 | >= 60 |
| pm_deg_lr / lm, low gain (ota_step) | 83.0 / 83.1 | 82.9 / 83.0 | 82.6 / 82.7 | 82.6 / 82.7 | >= 60 |
| ugf_mhz_rs / lr / hr (ota_step) | 6.8 / 5.2 / 0.83 | 7.6 / 5.8 / 0.94 | 6.2 / 4.9 / 0.77 | 6.4 / 4.8 / 0.77 | |
| idd_ua (ota_step, transient) | 32.8 | 33.0 | 32.9 | 32.6 | <= ~40 |
| offset_mv, nominal models (ota_step) | 0.003 | 0.001 | 0.003 | 0.005 | |

cin_pf is what the INN pin draws with INP held (the tail follows half of INN, so half of the pair's Cgs shows);
the pair's own gate capacitance (operating-point cgg, first cut, unchanged devices) is 0.26..0.29 pF per side.

First cut, same benches, for comparison: gain_db_min_0p4_1p2 72.9 / 74.1 / 70.8 / 70.6, gain_db_at_1p45
67.8 / 52.9 / 46.6 / 76.1, pm_deg_rs 63.5 / 61.2 / 59.1 / 64.0 (tt / ss_cold / ss_hot / ff_hot). With the first
cut in the new ota_step at ss_hot (a scratch run), settle_err_mv_2us was 0.075: the small residue at 2 us is not
the boosters' doublet.

Estimated from the gain figures (not a channel run): the high-gain error 26/A is <= 0.063% over OUT 0.40..1.20 V
and differs by ~0.02% between the injection region (0.40..0.80 V) and the slope region (0.65..1.15 V), against
0.71% of ratio error with the first cut at ss_hot in the channel.

Mismatch, tt, `SEED=1..10` on ota_step: see the table below (offset_mv sample sigma in the last line).

| SEED | offset_mv | tau_h_ns | settle_err_mv_2us | pm_deg_rs | idd_ua |
|---|---|---|---|---|---|
| 1 | 1.81 | 180 | 0.033 | 68.2 | 34.3 |
| 2 | 0.46 | 179 | 0.034 | 67.9 | 34.6 |
| 3 | -1.74 | 185 | 0.034 | 67.2 | 33.8 |
| 4 | -0.74 | 188 | 0.036 | 68.2 | 33.2 |
| 5 | 2.85 | 183 | 0.030 | 67.3 | 31.8 |
| 6 | -1.77 | 184 | 0.034 | 67.8 | 33.0 |
| 7 | 0.67 | 189 | 0.036 | 67.0 | 32.7 |
| 8 | -1.84 | 188 | 0.038 | 67.2 | 32.4 |
| 9 | 0.77 | 183 | 0.037 | 66.5 | 32.7 |
| 10 | 0.32 | 183 | 0.033 | 68.6 | 32.6 |

Sample sigma of offset_mv: 1.59 mV (mean 0.08 mV; target sigma <= 3 mV; first cut 1.14 mV). By a hand
estimate most of the rise is the shorter tops (half the first cut's area); ten samples leave the sigma ~25% uncertain.

Not run as a bench: noise; TRIM 0 and TRIM 7. Scratch runs of ota_gain with IB = 0.5 uA and 4 uA (not kept as
benches) gave gain_db_min_0p4_1p2 of 91.9 and 87.1 dB at ss_hot, 89.2 and 94.8 dB at ss_cold.

Design failures met in this cut:
- First booster (pair W 1, L 2; tops W 8, L 2): gain 93..99 dB, but the reset loop's margin fell from 59.1 to
  56.2 deg at ss_hot: the reset loop's crossover rose (5.6 to 6.3 MHz) and the booster's unity gain (~8 MHz by
  estimate) sat near it. Fix: booster pair W 4, L 1
  (weak inversion, ~2x gm) and tops W 8, L 1 (half the gate area on the mirror node): 62.5 deg at ss_hot.
- Shorter tops alone (W 4, L 1) left only 50.4 dB at 1.45 V at ss_cold: the triode device gave the tops
  ~0.23 V and the PMOS cascode ~0.03 V. Fix: tops W 8, L 1 (lower Vsd(sat)) and triode device W 3 (0.19..0.24 V
  across the tops): 60.5 dB.
- ota_step with mismatch SEED=8 stalled at 0.13 ns of its transient (time step collapsing): the node between
  the 1 GH inductor and the 1 GOhm resistor of the mid-scale loop fixtures has no capacitance and rang. Fix in
  the fixture: 1 fF from that node to ground (through 1 GOhm it loads nothing; tt margins unchanged to 0.01 deg).
