# buffer: block bench results (schematic, third cut)

Cell: `circuits/buffer.sp` (md5 3f04449e...): `buffer_amp VDD VSS INP INN OUT IB` (open loop) and `buffer VDD VSS
IN OUT IB` (one buffer_amp with INN on OUT). IB: the bias mirror sinks IB_BUF = 1 uA out of the cell's PMOS diode.
Why each size is what it is: doc/buffer.md.

## Benches (plain decks, run by `benches/blocks/run.sh CORNER DECK`)
- `buffer_gain.sp`, `buffer_step.sp`: as in the second cut (below).
- `buffer_noise.sp`: .noise of the buffer in unity gain into 2 pF, IN on a DC source (the hold kT/C not counted), at
  IN = 0.40, 0.90 and 1.40 V, 1 kHz..1 GHz; prints `noise_uv_LEVEL` and writes each level's integrated noise of every
  generator (`buffer_noise_LEVEL`, ASCII raw). `python3 -m houlux.post buffer_noise build/blocks/CORNER/buffer_noise`
  prints each device's share of the output noise power, thermal and flicker apart, and the flicker total.
  It takes ~3 s.

## Third cut: the figures (schematic)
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

## Met, and not met (third cut)
- Met at every corner run: settling of a 5 mV step to 50 uV <= 300 ns (worst 276 ns, ss_hot); return of 1 V
  within 1 us (worst 891 ns, ss_hot); unity-gain margin >= 60 deg at all five levels (worst 64.1, ff_hot at 1.40 V);
  open-loop gain >= 60 dB over 0.3..1.5 V at ss_cold (93.7 dB); calibration slope error <= 1.5 mV/V (worst -0.13,
  ss_cold); chord departure over 0.40..0.80 V <= 39 uV.
- Not met: output noise 198..240 uV against ~130 uV (the second cut: 184..227); the supply, 19.3..20.2 uA against
  ~15 uA (the second cut: 16.3..17.2). Why, and what the noise would cost: doc/buffer.md, Noise.
- Not rerun on the third cut: the mismatch seeds (SEED 1..10 at tt) and the crossings other than ff_lowv_hot.

## Three recorded attempts on the second cut (buffer_step and buffer_noise, schematic, 2026-12-21)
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
IB of each fixture is sunk at 1 uA from the buffer's PMOS diode, as the bias mirror does (from VDD).
