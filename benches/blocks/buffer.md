# buffer: block bench results (schematic, fourth cut)

Cell: `circuits/buffer.sp` (md5 a2e91aff...; some runs below read it before comments were corrected: each run's cell
had the same devices, checked device by device): `buffer_amp VDD VSS INP INN OUT IB` (open loop) and `buffer VDD
VSS IN OUT IB` (one buffer_amp with INN on OUT). IB: the bias mirror sinks IB_BUF = 1 uA out of the cell's PMOS
diode. Why each size is what it is: doc/buffer.md.

## Benches (plain decks, run by `benches/blocks/run.sh CORNER DECK`)
- `buffer_gain.sp`: as in the second cut (below).
- `buffer_step.sp`: as in the second cut, and since the fourth cut also `idd_ua_1p40`, the supply current at
  IN = 1.40 V (the fold follows the NMOS tail, so the current now depends on the level).
- `buffer_noise.sp`: .noise of the buffer in unity gain into 2 pF, IN on a DC source (the hold kT/C not counted), at
  IN = 0.40, 0.90 and 1.40 V, 1 kHz..1 GHz; prints `noise_uv_LEVEL` and writes each level's integrated noise of every
  generator (`buffer_noise_LEVEL`, ASCII raw). `python3 -m houlux.post buffer_noise build/blocks/CORNER/buffer_noise`
  prints each device's share of the output noise power, thermal and flicker apart, and the flicker total.
  It takes ~3 s.

## Fourth cut: the figures (schematic)
Runs of 2026-12-21 by `benches/blocks/run.sh` at the four locked corners and the crossing ff_lowv_hot (ff, 1.71 V,
85 C), nominal models (no SEED). Budgets from ../shared/architecture.md (Budgets).

| figure | budget | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot | bench |
|---|---|---|---|---|---|---|---|
| settle_ns (5 mV to 50 uV, worst of 8 steps) | <= 300 | 172 | 152 | 247 | 214 | 221 | buffer_step |
| recover_ns (1 V fall, to 50 uV) | <= 1000 | 592 | 601 | 747 | 639 | 654 | buffer_step |
| recover_1mv_ns | - | 506 | 525 | 610 | 528 | 539 | buffer_step |
| pm_deg (worst of 5 levels, into 2 pF) | >= 60 | 74.2 | 73.4 | 80.0 | 76.1 | 76.5 | buffer_step |
| noise_uv (IN 0.90 V, 1 kHz..1 GHz) | ~130 | 116.1 | 110.5 | 127.2 | 132.7 | 134.2 | buffer_step |
| idd_ua (IN 0.40 V, IB included) | ~15 | 25.2 | 24.4 | 25.1 | 26.0 | 25.5 | buffer_step |
| idd_ua_1p40 (IN 1.40 V) | ~15 | 33.8 | 32.1 | 33.2 | 31.3 | 33.7 | buffer_step |
| noise_uv_0p40 / _0p90 / _1p40 | ~130 | 114.9 / 116.1 / 129.4 | 101.4 / 110.5 / 113.7 | 126.0 / 127.2 / 140.5 | 132.9 / 132.7 / 143.3 | 133.6 / 134.2 / 148.8 | buffer_noise |
| gain_db_min (0.3..1.5 V) | >= 60 at ss_cold | 90.7 | 96.8 | 86.0 | 80.9 | 80.9 | buffer_gain |
| slope_err_mv_per_v | abs <= 1.5 | -0.008 | -0.122 | +0.006 | +0.045 | +0.017 | buffer_gain |
| chord_dev_uv_0p40_0p80 | - | 4.0 | 28.4 | 4.4 | 2.9 | 4.9 | buffer_gain |
| offset_line_mv (0.3..1.5 V) | ~1 | 0.11 | 0.06 | 0.11 | 0.32 | 0.22 | buffer_gain |
| offset at 0.40 V (mV, DC) | - | -0.42 | -0.22 | -0.48 | -0.96 | -0.94 | buffer_gain |
| tran_vs_dc_uv (0.40..0.80 V) | - | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | buffer_gain |

Commands: `benches/blocks/run.sh C benches/blocks/buffer_noise.sp` (09:52 UTC), `... buffer_step.sp` (09:52..10:05
UTC) and `... buffer_gain.sp` (10:07..10:20 UTC) for C in tt, ss_cold, ss_hot, ff_hot, ff_lowv_hot (run folders
build/blocks/C/buffer_*), at most three at a time; buffer_step ~5 min, buffer_gain ~8 min, buffer_noise ~3 s a
corner (one thread each).

Noise breakdown (buffer_noise with the post-script): at ss_hot, IN = 0.40 V (126.0 uV), output device XM15 20.6%
thermal and 3.6% flicker, zero resistor XM17 18.8%, mirror loads XM14 / XM13 10.4 / 10.3% thermal and 3.1 / 3.1%
flicker, output load XM16 7.7%, PMOS pair XM6 / XM5 5.5 / 4.8%, fold sources XM8 / XM7 2.8 / 2.6%; at 1.40 V the
NMOS pair XM4 / XM3 11.9 / 10.3%. At tt, 0.40 V (114.9 uV): XM15 20.2% (and 4.1% flicker), XM17 18.1%, loads 10.0 /
9.8% (3.2 / 3.2% flicker), XM16 7.8%, PMOS pair 5.6 / 5.0%, fold 2.9 / 2.8%. The output stage (XM15, XM16, XM17)
makes 46..53% of the power at 0.40 V and 35..42% at 1.40 V (74..91 uV at every corner); it does not scale with the
Miller capacitor (doc/buffer.md, Noise).

## In the whole channel (signoff sim, 2026-12-21)
The core extracted from build/layout/core.gds of 08:17 UTC, the S/H, buffer and bias mirror schematic:
`signoff sim signoff/houlux.toml BENCH --corner C -j 1 --out /work/runs/buffer/k_BENCH_C` (the log beside it;
ratio at ff_hot with `--samples 0`), 09:53..10:20 UTC. The OTA was being changed in the same tree at the same
time, so rows that the OTA sets are not comparable with the README's table; the buffer's own parts are.

| row / figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| noise: buffer_e TRIM 3 (0, 7) | 114.6 (115.0, 114.3) | - | 128.0 (128.4, 127.7) | 102.9 (103.6, 102.5) |
| noise: buffer_uv TRIM 3 | 129.1 | - | 126.0 | 133.3 |
| noise: electrons TRIM 3 (0, 7) | 870.3 (934.9, 787.9) | - | 889.0 (957.5, 803.7) | 851.3 (913.0, 771.5) |
| pm_buffer_deg TRIM 3 (0, 7) | 73.3 (73.9, 73.6) | 72.6 (73.0, 72.8) | 79.3 (79.4, 79.6) | 75.1 (75.7, 75.4) |
| power: supply_uw TRIM 3 (0, 7) | 115.71 (75.0, 169.1) | - | - | - |
| function: gain_err_pct TRIM 3 (7) | 0.572 (0.504) | - | - | 0.708 (0.616) |
| ratio: match_err_pct TRIM 3 (7) | 0.016 (0.003) | - | - | 0.081 (0.065) |
| ratio: hold_match_err_pct TRIM 3 (7) | 0.022 (0.010) | - | - | 0.066 (0.048) |
| ratio_match_mismatch, 10 samples | 0.003..0.052 | - | - | - |

The noise row runs at 85 C at every corner (tt's column is tt models at 85 C). buffer_e is the buffer's share of
the row, sqrt(2) buffer_uv over the charge gain; with the third cut it was 202..238 e- (the plan: 80 e-).
Function: the buffer's own part is the output's gain error less the hold node's, +0.007 / +0.006% (high / low
gain) at tt and +0.003 / +0.003% at ff_hot; the README's 0.4774 / 0.5602% differ in the CTIA's own error
(ctia_gain_err_high_pct -0.577 / -0.709% here), which the OTA and the tree of the day set, not the buffer. Ratio:
the buffer's part (match_err_pct less hold_match_err_pct) is +0.015% at ff_hot; the README's 0.0576% differs by
the CTIA's part (0.071% here). Power: 115.71 uW at tt against the README's 104.6; paired runs (below) put the
buffer's part at +11.1 uW.

Paired runs, the third cut against the fourth on one tree: copies of the working tree of 09:36 UTC (the OTA then
in it), with the committed third cut (md5 3f04449e...), with attempt 3's second step (200 um pairs) and with this
cell, all schematic, the core too (`cd /work/runs/buffer/pair_old`, `pair_new` or `pair_s80`, then `signoff sim
signoff/houlux.toml BENCH --corner C --schematic -j 1 --out /work/runs/buffer/pair_*_...`, 09:36..10:00 UTC; ratio
with `--samples 0`):

| figure | third cut | attempt 3, second step | fourth cut | run |
|---|---|---|---|---|
| noise ss_hot (85 C): electrons TRIM 3 (0, 7) | 904.7 (962.2, 828.0) | 814.3 (873.5, 740.9) | 881.3 (941.2, 801.6) | pair_*_noise_ss_hot |
| noise ss_hot: buffer_e / hold_e, TRIM 3 | 236.9 / 868.0 | 129.8 / 798.4 | 127.5 / 866.9 | pair_*_noise_ss_hot |
| ratio ff_hot: match_err_pct TRIM 3 (7) | 0.0060 (0.0135) | 0.0532 (0.0833) | 0.0075 (0.0050) | pair_*_ratio_ff_hot |
| ratio ff_hot: hold_match_err_pct TRIM 3 (7) | 0.0194 (0.0044) | 0.0455 (0.0729) | 0.0220 (0.0227) | pair_*_ratio_ff_hot |
| power tt: supply_uw TRIM 3 (0, 7) | 105.78 (64.3, 159.9) | 116.89 (75.6, 171.0) | - | pair_*_power_tt |

The buffer's share of the noise row halves (237 -> 128 e- at ss_hot) and the row falls by ~23 e- (TRIM 0: 962 ->
941). With 200 um pairs the row fell further (814 e-), because their gates load the hold node like a larger hold
capacitor (hold_e 868 -> 798), but not linearly: the ratio at ff_hot rose by ~0.05%. With the pairs at 80 um the
ratio is the third cut's. Power: the second step's pair (+11.1 uW at tt) stands for this cell too (115.71 against
115.75 uW in the runs on the extracted core, 25.2 against 25.3 uA at 0.40 V in the block).

## Large rising steps: capacitive class AB on the output load (schematic, 2026-12-21)
Why and the scratch figures at four corners: doc/buffer.md (Large rising steps). `buffer_step.sp` now also runs
0.40 -> 0.80 V (21 us) and 0.40 -> 1.40 V (27 us) through a 20 ns edge (XB), through 390 kOhm into the hold MIM
(~190 ns, XBR) and as 0.5 us ramps (XBS), and prints `rise_dip_mv_O_T` (wrong-way dip, mV) and
`rise_over_pct_O_T` (overshoot, % of the step) for each, with the worst as `rise_dip_mv` and `rise_over_pct`
(the deck now runs ~7.5 min).

Cell as now (XCA 30 x 30, XRB0..XRB3, XM17 W 8.5), `benches/blocks/run.sh tt benches/blocks/buffer_step.sp`
(11:04..11:11 UTC) and `... ss_cold benches/blocks/buffer_gain.sp` (11:02..11:07 UTC, read no XRB difference: the
cell then had two XRB, which carry no DC current):

| figure | budget | tt | ss_cold |
|---|---|---|---|
| rise_dip_mv / rise_over_pct | few mV / <= 1% | 0.0 / 0.48 | - |
| settle_ns | <= 300 | 169 | - |
| recover_ns / recover_1mv_ns | <= 1000 | 791 / 483 | - |
| pm_deg | >= 60 | 73.7 | - |
| noise_uv (0.90 V) | ~130 | 113.6 | - |
| idd_ua / idd_ua_1p40 | ~26 / ~34 | 25.2 / 33.7 | - |
| gain_db_min / slope_err_mv_per_v | >= 60 / 1.5 | - | 96.8 / -0.122 |

An intermediate cell (two XRB) ran buffer_step at tt, ss_hot and ff_hot (10:54..11:02 UTC): rise_over_pct 0.65 /
0.06 / 0.82, dip 0, settle 176 / 241 / 209 ns, pm 74.2 / 79.3 / 75.0 deg, idd 25.2 / 25.1 / 26.0 and 33.6 / 33.0 /
31.1 uA, but recover_ns 1067 / 981 / 975 (g16 drifted through the shorter resistance during the fall): hence four.
Not rerun on the cell as now at ss_cold, ss_hot, ff_hot (time); scratch runs of the cell as now (/work/runs/buffer2/s,
11:04..11:05 UTC): 1 V return 725 / 823 / 868 ns at ss_cold / ss_hot / ff_hot (the deck's tolerances), buffer_noise
at 0.40 / 0.90 / 1.40 V 122.8 / 124.0 / 138.2 uV at ss_hot (126.0 / 127.2 / 140.5 before) and 131.0 / 130.8 / 142.9
at ff_hot (132.9 / 132.7 / 143.3), margin 74.3 (ss_cold), 79.3 (ss_hot), 75.0 (ff_hot) deg with XRB x2 (R does not
reach the crossover).

In the channel, `signoff sim signoff/houlux.toml model --corner tt --samples 0 -j 1 --out /work/runs/buffer2/model_tt2`
(11:04 UTC): all four model rows met, gain_err_pct 0.0295 (it failed before: the 6 us step not first order);
OUT at that step 0.40973 V, lowest 0.40970 V, highest 0.81039 V = its final value. `... stability --corner ff_hot`
(stab_ff_hot2, 11:07 UTC): pm_buffer 73.7 / 74.3 / 74.0 deg (TRIM 3 / 0 / 7; 75.1 / 75.7 / 75.4 before). `... noise
--corner ss_hot` (noise_ss_hot2, 11:07 UTC): the row 888.5 e- (TRIM 0 957.0, 7 803.1), buffer_e 124.6 (125.0,
124.3; 128.0 before), buffer_uv 122.7.

## Met, and not met (fourth cut)
- Met at every corner run (block, schematic): settling of a 5 mV step to 50 uV <= 300 ns (worst 247 ns, ss_hot);
  return of 1 V within 1 us (worst 747 ns, ss_hot); unity-gain margin >= 60 deg at all five levels (worst 73.4,
  ss_cold); open-loop gain >= 60 dB over 0.3..1.5 V at ss_cold (96.8 dB); calibration slope error <= 1.5 mV/V (worst
  -0.122, ss_cold). In the channel: pm_buffer 72.6 deg or more (TRIM 0, 3, 7), the noise row 771..958 e-, power
  115.71 uW at tt (TRIM 3), and the ratio and function rows as in the table above.
- Not met: output noise ~130 uV at ff_hot and ff_lowv_hot at 0.40 V (132.9, 133.6 uV) and at ss_hot, ff_hot and
  ff_lowv_hot at 1.40 V (140.5..148.8 uV); met at 0.40 V at tt, ss_cold and ss_hot (114.9, 101.4, 126.0 uV) and
  at 1.40 V at tt and ss_cold (129.4, 113.7). The block's ~15 uA is not met either: 24.4..26.0 uA at 0.40 V and
  31.3..33.8 uA at 1.40 V (the third cut: 19.3..20.2 uA, and 19.6 at 1.40 V at tt in an operating point), within
  the +15 uA a channel that ../shared/architecture.md (Power) allows. Why, and what the rest would cost:
  doc/buffer.md, Noise.
- Cost of the cut besides the supply: the area (Miller MIM 36.85 x 36.85 um against 24.3 x 24.3, a PMOS tail 300 um
  wide against 120).
- Not rerun on the fourth cut: the mismatch seeds of buffer_gain (SEED 1..10 at tt) and the crossings other than
  ff_lowv_hot (doc/crossings.md still holds the earlier cuts' figures); the channel's rows ran with `signoff sim`
  only (no `signoff run`); the model's parameter file (make model-params) was not made again.

## Three recorded attempts on the third cut, aimed at the noise (schematic, 2026-12-21)
Each ran on a copy of the cell under build/scratch/buffer/ with the same decks (run folders
build/blocks/CORNER/buffer_step_aN, buffer_noise_aN; the third attempt's first step buffer_*_L1). The third cut
before them: noise 198..240 uV, settle 154..276 ns, recovery 651..891 ns, margin >= 64.1 deg, 19.3..20.2 uA.

1. **Mirror loads' area x2 at the same W/L** (XM13/XM14 1.5/3 -> 2.12/4.24).

   | figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
   |---|---|---|---|---|---|
   | noise_uv 0.40 / 1.40 | 198.0 / 199.9 | 195.7 / 197.8 | 228.1 / 233.7 | 228.2 / 232.1 | 230.7 / 231.4 |
   | settle_ns | 149 | 236 | 273 | 201 | 189 |
   | recover_ns | 653 | 869 | 887 | 630 | 660 |
   | pm_deg | 71.0 | 88.1 | 85.1 | 62.2 | 66.2 |
   | idd_ua | 19.8 | 19.3 | 20.1 | 20.2 | 20.0 |

   Only the loads' flicker moved; the larger gate lowers the mirror pole, most at 1.40 V where the loads carry
   least (x4 area in a quick AC run: 196 uV at tt, 58.5 deg at ff_hot).
2. **Fold sources on their own higher-overdrive bias** (on top of 1: diode XMB12 0.5/4 fed 0.66 uA from vbn, fold
   sources 4/4, ~2.8 uA at gm 19 against 37 uS; XMB8 0.42/2 -> 0.42/8 for their Vsd).

   | figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
   |---|---|---|---|---|---|
   | noise_uv 0.40 / 1.40 | 194.4 / 196.3 | 189.0 / 190.3 | 223.7 / 230.3 | 226.2 / 229.8 | 227.3 / 227.6 |
   | settle_ns | 148 | 233 | 273 | 202 | 189 |
   | recover_ns | 655 | 885 | 854 | 609 | 564 |
   | pm_deg | 70.9 | 87.9 | 85.5 | 62.3 | 66.1 |
   | idd_ua | 20.4 | 19.7 | 21.3 | 21.1 | 20.7 |

   Small because the loads' thermal noise dominates: the kit's NMOS makes gamma ~2 (the weak-inversion PMOS pair
   ~0.5), and the loads carried the fold current plus the pair's (a scratch device bench,
   build/scratch/buffer/dev.sp, not in the tree). 3. **A larger Miller capacitor with the current its settling
   needs**: the first stage x2.5 (10 uA tail), the fold current following the NMOS tail (loads at 6.5 uA below
   the handover instead of 12), the zero resistor's gate on a tracking bias, a filter on IB (doc/buffer.md).
   First step, 2.5 pF, pairs x2.5 (buffer_*_L1):

   | figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
   |---|---|---|---|---|---|
   | noise_uv 0.40 / 1.40 | 119.5 / 134.3 | 105.0 / 117.2 | 130.2 / 144.9 | 138.7 / 149.4 | 139.3 / 154.8 |
   | settle_ns | 182 | 184 | 190 | 168 | 179 |
   | recover_ns | 1416 | 1293 | 1498 | 1540 | 1277 |
   | pm_deg | 65.8 | 65.2 | 72.3 | 67.5 | 67.5 |
   | idd_ua | 25.3 | 24.4 | 25.1 | 26.0 | 25.5 |

   The 1 V return missed: x rose with the fold current alone (1.5 uA into 2.5 pF, 0.6 V/us) while b2 overflowed.
   Second step: the slew boost XMS1 and the Miller capacitor at 2.74 pF (3.6 pF: 325 ns settling at ss_hot in a
   scratch run; 3.0 pF: 248 ns at 0.40 V, left for margin), pairs still x2.5 (buffer_step and buffer_noise runs
   of 09:02..09:49 UTC, since rerun; the channel runs /work/runs/buffer/noise_*, stability_*, power_tt,
   function_*, ratio_*):

   | figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
   |---|---|---|---|---|---|
   | noise_uv 0.40 / 1.40 | 116.8 / 130.2 | 102.7 / 113.7 | 127.6 / 141.0 | 135.8 / 145.3 | 136.3 / 150.3 |
   | settle_ns | 187 | 190 | 223 | 197 | 203 |
   | recover_ns | 556 | 581 | 708 | 607 | 628 |
   | pm_deg | 68.5 | 67.7 | 75.0 | 70.6 | 70.5 |
   | idd_ua / idd_ua_1p40 | 25.3 / 34.0 | 24.4 / 32.3 | 25.2 / 33.4 | 26.0 / 31.4 | 25.5 / 33.9 |

   Its buffer_gain (09:11..09:44 UTC): gain_db_min 96.7 dB at ss_cold, slope_err -0.137..+0.087 mV/V. In the
   channel: buffer_e 105..131 e-, pm_buffer 66.3..74.6 deg, ratio at ff_hot 0.134% (0.055% of it at the CTIA,
   0.125% at the hold node) and 0.094..0.237% over 10 mismatch samples there. The paired runs (above) showed the
   200 um pairs' cost on the ratio; with the pairs back at 80 um it is the fourth cut. Kept.

# Third cut (history)

Cell of md5 3f04449e... (the committed third cut); its design note is in git history (doc/buffer.md of commit
ec86430).

### Third cut: the figures (schematic)
Runs of 2026-12-21 by `benches/blocks/run.sh` at the four locked corners and the crossing ff_lowv_hot (ff, 1.71 V,
85 C), nominal models (no SEED). Budgets from ../shared/architecture.md (Budgets).

| figure | budget | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot | bench |
|---|---|---|---|---|---|---|---|
| settle_ns (5 mV to 50 uV, worst of 8 steps) | <= 300 | 154 | 240 | 276 | 200 | 187 | buffer_step |
| recover_ns (1 V fall, to 50 uV) | <= 1000 | 659 | 872 | 891 | 651 | 687 | buffer_step |
| recover_1mv_ns | - | 582 | 712 | 720 | 486 | 521 | buffer_step |
| pm_deg (worst of 5 levels, into 2 pF) | >= 60 | 72.7 | 89.8 | 86.5 | 64.1 | 68.1 | buffer_step |
| noise_uv (IN 0.90 V, 1 kHz..1 GHz) | ~130 | 207 | 205 | 236 | 237 | 240 | buffer_step |
| noise_uv_0p40 / _1p40 | ~130 | 205 / 200 | 201 / 198 | 235 / 235 | 236 / 235 | 238 / 232 | buffer_noise |
| idd_ua (IN 0.40 V, IB included) | ~15 | 19.8 | 19.3 | 20.1 | 20.2 | 20.0 | buffer_step |
| gain_db_min (0.3..1.5 V) | >= 60 at ss_cold | 89.4 | 93.7 | 87.2 | 81.8 | 81.7 | buffer_gain |
| slope_err_mv_per_v | abs <= 1.5 | -0.004 | -0.126 | +0.009 | +0.040 | +0.025 | buffer_gain |
| chord_dev_uv_0p40_0p80 | - | 3.9 | 38.8 | 2.9 | 2.6 | 2.3 | buffer_gain |
| offset_line_mv (0.3..1.5 V) | ~1 | 0.13 | 0.07 | 0.13 | 0.34 | 0.25 | buffer_gain |
| tran_vs_dc_uv (0.40..0.80 V) | - | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | buffer_gain |

Commands: `benches/blocks/run.sh C benches/blocks/buffer_step.sp`, `... buffer_noise.sp`, `... buffer_gain.sp` for C in
tt, ss_cold, ss_hot, ff_hot, ff_lowv_hot (run folders build/blocks/C/buffer_*). The cell's devices are those of md5
3f04449e...; the ss_hot and ff_hot buffer_step runs read it before two comments were corrected (md5 752dee08..., the
same devices). buffer_step ~3 min, buffer_gain ~5 min, buffer_noise ~3 s a corner (one thread each).

Open-loop gain at ss_cold (buffer_gain): 93.7 dB at 0.30 V (the lowest), 95.3 dB at 0.40 V, 108.5 dB at 1.50 V.
Noise breakdown at tt, IN = 0.40 V (205 uV; buffer_noise with the post-script): mirror loads XM14 / XM13 16.4 /
16.2% thermal and 9.8 / 9.8% flicker, fold sources XM8 / XM7 8.8 / 8.6%, zero resistor XM17 7.6%, output device
XM15 6.1%, PMOS pair XM6 / XM5 4.0 / 3.7%, output load XM16 2.4%, bias diode XMB0 1.9%; flicker 21.9% in all
(10.9% at 1.40 V, where the NMOS pair works). At ss_hot the same order (loads 34% thermal, fold 18%, XM17 8.9%).

Phase margin in the whole channel (benches/stability.sp, `signoff sim signoff/houlux.toml stability --corner
tt,ff_hot --schematic`, 2026-12-21): pm_buffer_deg 72.0 at tt, 63.4 at ff_hot (locked row >= 55; the second cut
read 81.9 and 77.2).

### Met, and not met (third cut)
- Met at every corner run: settling of a 5 mV step to 50 uV <= 300 ns (worst 276 ns, ss_hot); return of 1 V
  within 1 us (worst 891 ns, ss_hot); unity-gain margin >= 60 deg at all five levels (worst 64.1, ff_hot at 1.40 V);
  open-loop gain >= 60 dB over 0.3..1.5 V at ss_cold (93.7 dB); calibration slope error <= 1.5 mV/V (worst -0.13,
  ss_cold); chord departure over 0.40..0.80 V <= 39 uV.
- Not met: output noise 198..240 uV against ~130 uV (the second cut: 184..227); the supply, 19.3..20.2 uA against
  ~15 uA (the second cut: 16.3..17.2). Why, and what the noise would cost: doc/buffer.md, Noise.
- Not rerun on the third cut: the mismatch seeds (SEED 1..10 at tt) and the crossings other than ff_lowv_hot.

### Three recorded attempts on the second cut (buffer_step and buffer_noise, schematic, 2026-12-21)
The second cut's figures before them (its own table below, and doc/crossings.md): settle 359..453 ns, recovery
1.22..1.48 us at the locked corners (324..459 ns and 1.17..1.60 us with the crossings), noise 184..227 uV,
16.3..17.2 uA. Each attempt ran on a copy of the cell under build/ with the same decks (run folders
build/blocks/CORNER/buffer_*_aN).

1. **Attempt 1, the mend doc/crossings.md named: Cc 1.5 -> 1.0 pF with a zero resistor sized to cancel the output
   pole** (XM17 W/L 0.5/1 -> 0.5/1.6, ~16 kOhm; 0.5/2.4 first, which in a quick AC run gave 110 deg and 345 uV at ss_hot).

   | figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
   |---|---|---|---|---|---|
   | settle_ns | 253 | 326 | 390 | 208 | 254 |
   | recover_ns | 942 | 1169 | 1128 | 1658 | 824 |
   | pm_deg | 70.4 | 78.9 | 85.9 | 68.0 | 67.7 |
   | noise_uv (0.90 V) | 231 | 238 | 278 | 257 | 266 |
   | idd_ua | 16.8 | 16.3 | 17.1 | 17.2 | 17.0 |

   Margin kept (67.7 deg at ff_lowv_hot against 56.8 with 1.0 pF alone), but the triode resistor's spread put the
   zero below the crossover at the ss corners (up to 103 deg on the PMOS side), whose doublet left ss_hot at 390 ns; noise rose by
   kT/Cc and by the resistor's own noise (it reaches OUT through the output pole: ~kT Rz gm15 / C_L). The ff_hot
   return kept a slow tail (1658 ns to 50 uV, 653 ns to 1 mV).
2. **Attempt 2: speed from the pair, not the zero.** PMOS tail 2.7 -> 4.0 uA (XM2 W 80 -> 120), Cc 1.2 pF, NMOS
   tail mirror 1:1 -> 1:2 (XM1 W 8 -> 4; the NMOS pair's gm/Id is 1.7x the short PMOS pair's), fold sources out of
   triode (vcp diode XMB8 0.5/1 -> 0.42/2; XM7/XM8 W 9 -> 12, ~2.8 uA), mirror loads kept saturated (vcn diode
   XMB6 L 5 -> 12), zero resistor back to 0.5/1.

   | figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
   |---|---|---|---|---|---|
   | settle_ns | 159 | 268 | 318 | 208 | 191 |
   | recover_ns | 662 | 870 | 901 | 648 | 710 |
   | pm_deg | 74.7 | 90.1 | 86.9 | 65.9 | 70.4 |
   | noise_uv (0.90 V) | 208 | 212 | 238 | 238 | 241 |
   | idd_ua | 19.8 | 19.3 | 20.1 | 20.2 | 20.0 |

   Recovery met everywhere; settling missed only at ss_hot at 1.40 V (318 ns), where the NMOS side of the loop, at
   half the tail, ran at 2.4 MHz.
3. **Attempt 3: NMOS tail to 5/8 (XM1 W 5), with the zero resistor at 0.5/1.2 for the margin at ff_hot**, then, as the
   ff_hot return failed, the NMOS pair's bodies moved from tn to VSS and XM1 to W 4.5 (9/16), zero resistor 0.5/1:
   the third cut. First step (bodies on tn, XM1 W 5, XM17 0.5/1.2):

   | figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
   |---|---|---|---|---|---|
   | settle_ns | 181 | 259 | 305 | 188 | 170 |
   | recover_ns | 704 | 917 | 943 | 1731 | 1238 |
   | pm_deg | 76.1 | 94.0 | 91.1 | 67.1 | 71.4 |
   | noise_uv (0.90 V) | 211 | 218 | 249 | 237 | 243 |
   | gain_db_min | 89.4 | 93.7 | 87.3 | 81.8 | 81.7 |

   The longer zero resistor again slowed ss_hot (305 ns against 277 with 0.5/1 on the PMOS side). With XM17 at 0.5/1
   (build/blocks/*/buffer_step_a3b, ss_hot and ff_hot only): ss_hot 276 ns, but ff_hot recovery 1734 ns (490 ns to
   1 mV). A scratch transient of the return at ff_hot showed why: the NMOS pair's tail node tn, left at ~0.78 V,
   falls at the bleed's ~50 nA for ~3 us, and with the bodies on tn the pair's drain junctions coupled it into
   a1/a2 (a drift of ~35 uV after 1 us). Bodies on VSS: tn falls in ~1.5 us and the output is settled to its final
   value when the pair turns back on (a ~30 uV step 1.2..1.5 us after the edge, inside the band). That is the third cut (table above).

# Second cut (history)

Cell: `circuits/buffer.sp`: `buffer_amp VDD VSS INP INN OUT IB` (open loop) and `buffer VDD VSS IN OUT IB`
(one buffer_amp with INN on OUT). IB: the bias mirror sinks IB_BUF = 1 uA out of the cell's PMOS diode.

### What changed from the first cut, and why
The first cut ran both input pairs on fixed tails. At tt the NMOS pair turned on across 0.35..0.55 V, right at
the reset level, so under mismatch the offset (a weighted mean of the two pairs' offsets, ~2 mV apart, sigma)
bent at 0.40 V: local slope ~20 mV/V against a mean ~5 mV/V over 0.40..0.80 V, ~1.5% of range-ratio error.
The second cut steers one tail between the pairs:
- One 2 uA PMOS tail (XM2) feeds the PMOS pair and a PMOS steering pair (XMSA/XMSB, body on the tail node, the
  same density as the input pair). Its gate vsw = VDD - Vsg of a small PMOS diode (XMB10, W/L = 4/0.18 at
  0.5 uA), 0.18..0.28 V above the steering pair's Vsg. Above vsw the tail goes to the steering pair, whose
  drain is mirrored 1:1 (XMSD -> XM1) into the NMOS tail. Below vsw the NMOS pair has no current at all, so its
  mismatch does not enter the offset there.
- PMOS pair and steering pair at L = 0.15 (Vsg 0.67 V at ss, -20 C against 0.81 V at L = 0.25), so the PMOS
  pair alone reaches ~0.85 V at ss_cold and the handover can sit above the injection span.
- The tail's half-current point (scratch DC sweep, nominal): 0.87 V ss_cold, 1.11 V tt, 1.10 V ss_hot,
  1.38 V ff_hot. The NMOS pair's share at 0.80 V: 24% ss_cold, 0.9% tt, 0.8% ss_hot, 0.02% ff_hot.
- Everything else (fold, mirror load, output stage, Miller 1.5 pF with the triode zero resistor) is the first
  cut's. One bias leg more (0.5 uA).

### Benches (plain decks, run by `benches/blocks/run.sh CORNER DECK`)
- `buffer_gain.sp`: open-loop gain at 1 Hz against input level 0.30..1.50 V (servo fixtures, 17 levels, denser
  over 0.70..1.10 V where the pairs hand over); the closed-loop offset V(OUT)-V(IN) from a 50 mV staircase
  transient; and the calibration figure `slope_err_mv_per_v` = [Vos(0.419) - Vos(0.400)]/0.019 V -
  [Vos(0.80) - Vos(0.40)]/0.40 V (mV/V), from DC points of the same buffer cell as the transient (one mismatch
  draw), each checked against the transient (`tran_vs_dc_uv`); `chord_dev_uv_0p40_0p80` is the largest
  departure of Vos at 0.40..0.80 V (0.1 V grid) from its chord.
- `buffer_step.sp` (unchanged): settling of +-5 mV steps to 50 uV, recovery after a 1 V fall, unity-gain phase
  margin into 2 pF (Tian) at five levels, output noise, supply current.

### Figures (schematic)
Nominal corners (run.sh, no SEED):

| figure | target | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| slope_err_mv_per_v | abs <= 1.5 | -0.071 | -0.685 | -0.060 | +0.002 | buffer_gain |
| local / mean slope (mV/V) | - | -0.04 / +0.03 | -0.03 / +0.65 | -0.02 / +0.04 | -0.06 / -0.06 | buffer_gain |
| offset at 0.40 V (mV, DC) | - | -1.02 | -0.65 | -1.16 | -1.77 | buffer_gain |
| chord_dev_uv_0p40_0p80 | - | 17 | 127 | 16 | 0.3 | buffer_gain |
| tran_vs_dc_uv (0.40..0.80 V) | - | 29 | 17 | 23 | 3 | buffer_gain |
| gain_db_min (0.3..1.5 V) | >= 60 at ss_cold | 82.7 | 86.6 (at 0.30 V) | 81.9 | 77.5 | buffer_gain |
| offset_line_mv (0.3..1.5 V) | ~1 | 0.30 | 0.18 | 0.34 | 0.58 | buffer_gain |
| pm_deg (worst of 5 levels) | >= 60 | 73.1 | 86.8 | 84.8 | 72.7 | buffer_step |
| settle_ns (5 mV to 50 uV) | <= 300 | 385 | 388 | 475 | 429 | buffer_step |
| recover_ns (1 V fall, to 50 uV) | <= 1000 | 1409 | 1432 | 1480 | 1393 | buffer_step |
| recover_1mv_ns | - | 1088 | 1153 | 1172 | 1134 | buffer_step |
| noise_uv (1 kHz..1 GHz, .noise) | ~130 | 197 | 185 | 229 | 215 | buffer_step |
| idd_ua (transient, IN = 0.40 V) | ~15-20 | 16.7 | 16.2 | 17.0 | 17.1 | buffer_step |

Open-loop gain at ss_cold (dB): 0.30: 86.6, 0.40: 88.0, 0.50: 88.9, 0.60: 89.6, 0.70: 90.7, 0.75: 91.9,
0.80: 93.8, 0.85: 96.7, 0.90: 100.1, 0.95: 103.4, 1.00: 105.8, 1.10: 108.2, 1.20..1.50: 106.4..109.3.

Mismatch at tt (`SEED=N benches/blocks/run.sh tt benches/blocks/buffer_gain.sp`):

| SEED | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| slope_err_mv_per_v | +0.217 | +0.049 | +0.048 | +0.001 | +0.095 | +0.022 | -0.169 | -0.148 | -0.030 | -0.203 |
| offset at 0.40 V (mV) | 8.46 | 6.46 | -0.58 | 1.45 | 7.35 | -1.47 | -1.89 | -2.12 | -6.02 | -4.64 |
| chord_dev_uv_0p40_0p80 | 58 | 16 | 12 | 3 | 31 | 5 | 40 | 37 | 8 | 52 |
| tran_vs_dc_uv | 160 | 79 | 2 | 18 | 105 | 42 | 63 | 56 | 77 | 112 |
| offset_line_mv (0.3..1.5 V) | 1.28 | 1.38 | 0.23 | 0.12 | 1.45 | 0.16 | 1.01 | 0.81 | 0.57 | 1.12 |
| gain_db_min | 82.8 | 82.4 | 82.8 | 81.7 | 83.0 | 82.7 | 83.1 | 83.3 | 81.9 | 82.3 |

Worst |slope_err| over SEED 1..10 at tt: 0.22 mV/V (first cut: ~20 mV/V local against ~5 mV/V mean).

### Met, and not met
- Met: |slope_err| <= 1.5 mV/V at all four corners (nominal; worst -0.68 at ss_cold) and over SEED 1..10 at tt
  (worst 0.22); open-loop gain >= 60 dB over 0.3..1.5 V at ss_cold (86.6 dB worst); phase margin >= 60 deg at
  every corner (72.7 worst, was 60.1); no DC input current (gates only); 16.2..17.1 uA; ports unchanged.
- Worse than the first cut, not met: settling 385..475 ns (first cut 175..341, budget 300). One pair at a time
  gives half the overlap's gm where the first cut had both pairs on, with the same 1.5 pF Miller capacitor: the
  loop is over-compensated (pm 73..97 deg). Next step, not run: Cc back to 1.0 pF (the first cut's 46 deg at
  ff_hot came from the doubled gm of the overlap, which the steering removes).
- Worse than the first cut, not met: noise 185..229 uV (first cut 153..192, target ~130). Likely the L = 0.15
  PMOS pair's smaller area (1/f); no noise breakdown was run.
- Not met, as in the first cut: 1 V recovery 1.39..1.48 us to 50 uV (budget 1 us), slew-limited by the 2 uA
  tail into 1.5 pF.
- Open: the steering mirror node (st) carries only nA just below the handover and has ~1.3 pF of gate on it,
  so over 0.6..0.8 V at tt the 2 us staircase lags its DC points by up to 160 uV under mismatch (tran_vs_dc_uv;
  at 0.40 V they agree within 1 uV). The calibration uses settled levels, so slope_err is read from DC points,
  but a level reached 2 us after a step can carry such a tail. Candidate fix, not run: smaller XMSD/XM1 (less
  gate on st) or a higher vsw at tt.
- The handover (~1.1 V at tt) now lies inside the low-gain linearity span (0.4..1.4 V): under mismatch
  offset_line_mv over 0.3..1.5 V reaches 1.45 mV (budget ~1 mV of the 5 mV limit), at tt nominal 0.30 mV.

### Design failures met in this cut
1. **Pairs handed over at the reset level** (first cut): the NMOS pair turned on across 0.35..0.55 V at tt, so
   the two pairs' ~2 mV offset difference bent Vos at 0.40 V (1.5% ratio error). Fix: one tail steered from the
   PMOS pair to the NMOS pair by a PMOS steering pair at vsw = VDD - Vsg(small diode); NMOS tail mirrored.
2. **PMOS pair out of headroom below the span at ss_cold**: at L = 0.25 its Vsg is 0.81 V at 1 uA (ss, -20 C)
   and the tail needs ~0.15 V, so the PMOS pair alone ends near 0.75 V. Fix: L = 0.15 (0.67 V).
3. **Handover too low with a W/L = 2/0.25 reference diode**: half-current point 0.79 V at ss_cold (slope_err
   -1.21 mV/V nominal), NMOS share 6.4% at 0.80 V at tt. Fix: W/L = 4/0.18 (0.87 V / 1.11 V; -0.68 / -0.07).
4. **Bench: a 1 mV DC sweep over 17 fixtures** needed gmin stepping at every point (8 s a point). Fix: six op
   points set by `alter` of a series source, values carried as variables (each op opens a new plot).
5. **Bench: Vos(0.419) - Vos(0.400) from 2 us transient steps** carried an 8 uV settling residue, a false
   0.4 mV/V. Fix: DC points of the same cell, checked against the staircase transient.
6. **Settling and noise regressed** (not fixed, see above): over-compensated single-pair loop; L = 0.15 pair.

### Rerun
    cd /work/main
    for c in tt ss_cold ss_hot ff_hot; do benches/blocks/run.sh $c benches/blocks/buffer_gain.sp; done
    for s in 1 2 3 4 5 6 7 8 9 10; do SEED=$s benches/blocks/run.sh tt benches/blocks/buffer_gain.sp; done
    for c in tt ss_cold ss_hot ff_hot; do benches/blocks/run.sh $c benches/blocks/buffer_step.sp; done
buffer_gain takes ~5 min a run, buffer_step ~3 min (one thread each; at most two at once).

### After the channel run: steering mirror made fast (change made after this cut's report)
In the whole channel the steering mirror above (W/L = 80/1 twice, nA below the handover) took microseconds to
turn off after a frame that had passed the handover, and the input pair then moved charge into the floating
hold node after the next frame's first sample (ratio at tt 1.4%; doc/failures.md 14b). The mirror is now
W/L = 8/1 (XMSD, XM1) with a ~35 nA bleed from IB into its diode (XMB11, W/L = 0.42/8), so the NMOS pair keeps
a constant ~2% share below the handover. Rerun after the change (schematic, nominal):

| figure | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| slope_err_mv_per_v (target <= 1.5) | +0.024 | -0.065 | -0.027 | +0.015 | buffer_gain |
| gain_db_min (0.3..1.5 V) | 83.0 | 86.6 | 82.4 | 78.2 | buffer_gain |
| pm_deg (worst of 5 levels) | 73.1 | 86.5 | 85.0 | 73.2 | buffer_step |
| settle_ns (5 mV to 50 uV; budget 300) | 359 | 377 | 453 | 393 | buffer_step |
| recover_ns (1 V fall to 50 uV; budget 1000) | 1324 | 1421 | 1481 | 1222 | buffer_step |
| noise_uv (1 kHz..1 GHz) | 193 | 184 | 227 | 211 | buffer_step |
| idd_ua | 16.8 | 16.3 | 17.1 | 17.2 | buffer_step |

The mismatch seeds above were not rerun on the changed mirror; the whole channel's ratio over 10 mismatch
samples at tt (project row ratio_match_mismatch) reads 0.012 to 0.21% with it.

## The decks

`buffer_gain.sp` (open-loop gain and closed-loop offset against input level, review item R5):

Part 1, closed loop: the buffer cell itself follows a staircase 0.30 .. 1.50 V in 50 mV steps, 2 us each,
10 ns edges, fed through 1 kOhm (the S/H switch) onto the 0.5 pF hold MIM; 2 pF ADC load. The offset
V(OUT) - V(IN) is read at the end of each step (levels from the transient).
Part 2, open loop: one fixture per level; buffer_amp with INP held at the level through 1 kOhm and the
hold MIM, INN on a fixture-only servo (1 GH from OUT, DC only) and driven by the common AC source through
1 F; open-loop gain = V(OUT)/V(INN) at 1 Hz (dominant pole ~100 Hz) around the DC point, which is printed.
During the transient the servo is a plain follower (1 nH, 1 fF: no stiff 1 GH / 1 F pair to integrate);
the 1 GH and 1 F are altered in before the DC point and the AC analysis.
Part 3, calibration slope: DC points of the same cell as Part 1 (so a mismatch sample is the same draw), its
level set by Vst in series with Vin (Vin is 0.30 V at t = 0): 0.400, 0.419, 0.50, 0.60, 0.70, 0.80 V, each
checked against the staircase transient (tran_vs_dc_uv). The range-ratio calibration sees
slope_err = [Vos(0.419) - Vos(0.400)]/0.019 V - [Vos(0.80) - Vos(0.40)]/0.40 V, printed in mV/V. DC points,
not the 2 us steps: the steering mirror, nearly off below the handover, leaves a ~10 uV tail after 2 us,
which over 19 mV would read as 0.5 mV/V.
IB is sunk at 1 uA from the buffer's PMOS diode, as the bias mirror does (drawn from VDD).

`buffer_step.sp` (small-step settling, 1 V recovery, unity-gain phase margin by Tian's method, output noise):

Transient: the buffer cell, IN fed through 1 kOhm (the S/H switch) onto the 0.5 pF hold MIM, 2 pF ADC
load. At 0.40, 0.70, 1.00 and 1.40 V: a +5 mV step (1 ns edge) and 1.5 us later a -5 mV step; then a
1 V falling step 1.40 -> 0.40 V (the return to reset). settle_ns: worst time after a 5 mV step edge to
stay within 50 uV of the level reached 1.5 us later; recover_ns: the same to 50 uV after the 1 V step
(recover_1mv_ns to 1 mV). idd_ua: the cell's supply current (IB included) at 0.40 V, from the transient.
Stability: buffer_amp in unity feedback through a Tian probe at five input levels, 2 pF on OUT. Each
level has two identical fixtures in one AC run: one with voltage injection (Vv: OUT = f, INN = r),
one with current injection (Vi at 0 V, Ii into r). Tv = -V(f)/V(r); Ti = -I(Vi)/(1 + I(Vi));
T = (Tv Ti - 1)/(Tv + Ti + 2); pm = 180 + phase(T) where |T| = 1; pm_deg is the worst level.
Noise: a buffer with IN on a plain DC source (so the hold kT/C is not counted), output noise 1 kHz .. 1 GHz.
idd_ua_1p40 (since the fourth cut): the cell's supply current at 1.40 V, from the same transient.
IB of each fixture is sunk at 1 uA from the buffer's PMOS diode, as the bias mirror does (from VDD).
