# buffer: block bench results (schematic, second cut)

Cell: `circuits/buffer.sp`: `buffer_amp VDD VSS INP INN OUT IB` (open loop) and `buffer VDD VSS IN OUT IB`
(one buffer_amp with INN on OUT). IB: the bias mirror sinks IB_BUF = 1 uA out of the cell's PMOS diode.

## What changed from the first cut, and why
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

## Benches (plain decks, run by `benches/blocks/run.sh CORNER DECK`)
- `buffer_gain.sp`: open-loop gain at 1 Hz against input level 0.30..1.50 V (servo fixtures, 17 levels, denser
  over 0.70..1.10 V where the pairs hand over); the closed-loop offset V(OUT)-V(IN) from a 50 mV staircase
  transient; and the calibration figure `slope_err_mv_per_v` = [Vos(0.419) - Vos(0.400)]/0.019 V -
  [Vos(0.80) - Vos(0.40)]/0.40 V (mV/V), from DC points of the same buffer cell as the transient (one mismatch
  draw), each checked against the transient (`tran_vs_dc_uv`); `chord_dev_uv_0p40_0p80` is the largest
  departure of Vos at 0.40..0.80 V (0.1 V grid) from its chord.
- `buffer_step.sp` (unchanged): settling of +-5 mV steps to 50 uV, recovery after a 1 V fall, unity-gain phase
  margin into 2 pF (Tian) at five levels, output noise, supply current.

## Figures (schematic)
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

## Met, and not met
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

## Design failures met in this cut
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

## Rerun
    cd /work/main
    for c in tt ss_cold ss_hot ff_hot; do benches/blocks/run.sh $c benches/blocks/buffer_gain.sp; done
    for s in 1 2 3 4 5 6 7 8 9 10; do SEED=$s benches/blocks/run.sh tt benches/blocks/buffer_gain.sp; done
    for c in tt ss_cold ss_hot ff_hot; do benches/blocks/run.sh $c benches/blocks/buffer_step.sp; done
buffer_gain takes ~5 min a run, buffer_step ~3 min (one thread each; at most two at once).

## After the channel run: steering mirror made fast (change made after this cut's report)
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
