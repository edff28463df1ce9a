# Block benches at the corners' crossings

The locked table closes four corners (tt, ss_cold, ss_hot, ff_hot). The specification's ranges (1.71 to 1.89 V, -20
to 85 C, the kit's process corners) also allow corners that none of those four is the worst of: a crossing here is
such a combination, run on the block benches before the corners count as closed. `benches/blocks/run.sh` holds them
in its corner table:

| crossing | process | VDD | temp | res / cap | why |
|---|---|---|---|---|---|
| ss_cold (locked) | ss | 1.71 V | -20 C | high / high | slowest, least headroom |
| ff_lowv_hot | ff | 1.71 V | 85 C | low / low | fast and hot at low supply: leakage and weak inversion with the least gate drive |
| sf_cold, sf_hot | sf | 1.71 V | -20 / 85 C | nom | slow NMOS against fast PMOS |
| fs_cold, fs_hot | fs | 1.71 V | -20 / 85 C | nom | fast NMOS against slow PMOS |
| ss_cold_rcl | ss | 1.71 V | -20 C | low / low | slow transistors with small MIM and low resistors |
| ff_hot_rch | ff | 1.89 V | 85 C | high / high | fast transistors with large MIM and high resistors |

Run: `benches/blocks/run.sh CORNER benches/blocks/DECK.sp`, one ngspice thread a run, at most two runs at once. To
keep the circuit files fixed while others changed the tree, each crossing run was made from a copy of run.sh, the
decks and the circuits under `build/` (same files, md5 below), so a run folder was never shared with another worker.
Every figure below is from a schematic simulation of the block alone (no block is drawn); no mismatch seed.

Circuit files run (md5sum):

| file | md5 | runs |
|---|---|---|
| circuits/ota.sp, third cut (committed in c207a1d) | 13ed9be6b29cc48aac9a064d06a1e239 | ota_gain, ota_step: tt and every crossing |
| circuits/ota.sp, second cut (83062d2) | 8f2547240c68bf07ad7f656cfcff4ae7 | ota_gain, ota_step: tt and every crossing (table at the end) |
| circuits/bank.sp | faf6c675e34a6947dfccd9fead52a456 (83062d2; c207a1d, 1656b374..., changes only comments) | bank_switches |
| circuits/buffer.sp | cfee41d0e47605e3b0015d46b960eb96 | buffer_step, buffer_gain |
| circuits/biasmirror.sp | 9b9ab14a99a3cd68fb9b152809cb6201 | biasmirror_trim |
| benches/blocks/run.sh | f6a4add95516eab1c007e0ec29cdb3a7 | all |

## Which bench per block (timed at tt, one thread, machine shared)

| block | bench | time | why |
|---|---|---|---|
| OTA | ota_gain + ota_step | 10 s + 44 s | ota_gain alone has the gain and C_in but neither tau_h, the settling nor the phase margins; both are short |
| buffer | buffer_step | 192 s | the shortest: phase margin, loop gain at 0.40..1.40 V, settling, recovery, noise, current |
| buffer | buffer_gain | 220 s | also run: the gain down to 0.3 and up to 1.5 V and the calibration slope (slope_err), which moves with the handover between the pairs, the one thing a 1.71 V crossing is expected to move |
| bias mirror | biasmirror_trim | 2 s | all eight codes and IB_BUF at 0.8 / 1.1 / 1.5 V |
| bank | bank_switches | 3 s | switch resistance against level and the off leakage into SUM |

Not run here: the S/H (being rebuilt) and the test unit (it has no block bench of its own; its two NMOS switches see
at most 0.4 V, as the bank's reset and range switches do).

## Results

Schematic, nominal models (no mismatch seed), runs of 2026-12-20 at the crossings by `benches/blocks/run.sh`. The
OTA rows are the third cut (md5 13ed9be6...). "works" means every figure within its target; the locked-corner
figures are in `benches/blocks/*.md`. The buffer's targets are from ../shared/architecture.md (Budgets) and
benches/blocks/buffer.md.

| block | crossing | bench | main figures | target | works / misses |
|---|---|---|---|---|---|
| OTA | ss_cold | ota_gain + ota_step | gain 94.1 dB (0.4..1.2 V), 76.6 / 61.6 dB at 1.40 / 1.45 V; tau_h 159 ns; settle 0.022 mV; pm rs / h / l 66.3 / 88.9 / 83.3 deg; C_in 0.165 pF; 32.8 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| OTA | ff_lowv_hot | ota_gain + ota_step | gain 91.6 dB (0.4..1.2 V), 62.6 / 53.6 dB at 1.40 / 1.45 V; tau_h 217 ns; settle 0.096 mV; pm rs / h / l 64.6 / 88.9 / 82.1 deg; C_in 0.151 pF; 31.5 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| OTA | sf_cold | ota_gain + ota_step | gain 96.4 dB (0.4..1.2 V), 78.9 / 63.7 dB at 1.40 / 1.45 V; tau_h 166 ns; settle 0.026 mV; pm rs / h / l 67.3 / 88.8 / 82.6 deg; C_in 0.165 pF; 31.9 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| OTA | sf_hot | ota_gain + ota_step | gain 91.6 dB (0.4..1.2 V), 63.0 / 54.0 dB at 1.40 / 1.45 V; tau_h 202 ns; settle 0.069 mV; pm rs / h / l 63.6 / 88.7 / 81.8 deg; C_in 0.150 pF; 31.6 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| OTA | fs_cold | ota_gain + ota_step | gain 93.4 dB (0.4..1.2 V), 76.0 / 61.0 dB at 1.40 / 1.45 V; tau_h 171 ns; settle 0.027 mV; pm rs / h / l 67.3 / 89.0 / 83.5 deg; C_in 0.165 pF; 32.7 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| OTA | fs_hot | ota_gain + ota_step | gain 85.8 dB (0.4..1.2 V), 61.2 / 51.7 dB at 1.40 / 1.45 V; tau_h 208 ns; settle 0.074 mV; pm rs / h / l 63.7 / 88.9 / 82.8 deg; C_in 0.151 pF; 32.2 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| OTA | ss_cold_rcl | ota_gain + ota_step | gain 94.1 dB (0.4..1.2 V), 76.6 / 61.6 dB at 1.40 / 1.45 V; tau_h 178 ns; settle 0.033 mV; pm rs / h / l 66.1 / 89.0 / 83.2 deg; C_in 0.165 pF; 32.8 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| OTA | ff_hot_rch | ota_gain + ota_step | gain 91.8 dB (0.4..1.2 V), 94.0 / 90.3 dB at 1.40 / 1.45 V; tau_h 194 ns; settle 0.057 mV; pm rs / h / l 67.1 / 88.7 / 82.2 deg; C_in 0.150 pF; 31.6 uA | >= 80 dB; >= 50 dB at 1.45 V (ss_cold); <= 250 ns; <= 0.1 mV; >= 60 deg; <= 0.3 pF | works |
| bank | ss_cold | bank_switches | R_on reset / range at 0.40 V 1.46 / 1.21 kOhm (worst over 0.2..0.7 V 5.93 / 3.48); into SUM at OUT 1.40 V, high / low gain -0.80 / -0.28 pA | <= 5 kOhm; <= 10 pA at 85 C | works |
| bank | ff_lowv_hot | bank_switches | R_on reset / range at 0.40 V 1.35 / 1.48 kOhm (worst over 0.2..0.7 V 2.96 / 3.11); into SUM at OUT 1.40 V, high / low gain -2.29 / +10.20 pA | <= 5 kOhm; <= 10 pA at 85 C | misses |
| bank | sf_cold | bank_switches | R_on reset / range at 0.40 V 1.08 / 1.04 kOhm (worst over 0.2..0.7 V 2.59 / 2.47); into SUM at OUT 1.40 V, high / low gain -0.80 / -0.27 pA | <= 5 kOhm; <= 10 pA at 85 C | works |
| bank | sf_hot | bank_switches | R_on reset / range at 0.40 V 1.44 / 1.51 kOhm (worst over 0.2..0.7 V 2.96 / 3.07); into SUM at OUT 1.40 V, high / low gain -2.29 / -2.49 pA | <= 5 kOhm; <= 10 pA at 85 C | works |
| bank | fs_cold | bank_switches | R_on reset / range at 0.40 V 1.40 / 1.20 kOhm (worst over 0.2..0.7 V 6.79 / 3.70); into SUM at OUT 1.40 V, high / low gain -0.80 / -0.27 pA | <= 5 kOhm; <= 10 pA at 85 C | works |
| bank | fs_hot | bank_switches | R_on reset / range at 0.40 V 1.84 / 1.72 kOhm (worst over 0.2..0.7 V 5.76 / 4.14); into SUM at OUT 1.40 V, high / low gain -2.29 / +1.85 pA | <= 5 kOhm; <= 10 pA at 85 C | works |
| bank | ss_cold_rcl | bank_switches | R_on reset / range at 0.40 V 1.46 / 1.21 kOhm (worst over 0.2..0.7 V 5.93 / 3.48); into SUM at OUT 1.40 V, high / low gain -0.80 / -0.28 pA | <= 5 kOhm; <= 10 pA at 85 C | works |
| bank | ff_hot_rch | bank_switches | R_on reset / range at 0.40 V 1.09 / 1.20 kOhm (worst over 0.2..0.7 V 1.73 / 1.94); into SUM at OUT 1.40 V, high / low gain -2.29 / -2.18 pA | <= 5 kOhm; <= 10 pA at 85 C | works |
| bias mirror | ss_cold | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5002 / 2.0007 / 4.0014 uA, IB_BUF 1.0003 uA; err 0.039 %, hold 0.028 %; own 2.02 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| bias mirror | ff_lowv_hot | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5003 / 2.0009 / 4.0018 uA, IB_BUF 1.0004 uA; err 0.067 %, hold 0.027 %; own 2.02 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| bias mirror | sf_cold | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5002 / 2.0009 / 4.0019 uA, IB_BUF 1.0005 uA; err 0.050 %, hold 0.034 %; own 2.02 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| bias mirror | sf_hot | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5003 / 2.0009 / 4.0017 uA, IB_BUF 1.0004 uA; err 0.062 %, hold 0.025 %; own 2.02 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| bias mirror | fs_cold | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5002 / 2.0007 / 4.0014 uA, IB_BUF 1.0004 uA; err 0.040 %, hold 0.029 %; own 2.02 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| bias mirror | fs_hot | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5002 / 2.0007 / 4.0013 uA, IB_BUF 1.0003 uA; err 0.040 %, hold 0.022 %; own 2.02 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| bias mirror | ss_cold_rcl | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5002 / 2.0007 / 4.0014 uA, IB_BUF 1.0003 uA; err 0.039 %, hold 0.028 %; own 2.02 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| bias mirror | ff_hot_rch | biasmirror_trim | IB_OTA t0 / t3 / t7 0.5003 / 2.0009 / 4.0017 uA, IB_BUF 1.0004 uA; err 0.066 %, hold 0.027 %; own 2.04 uA | 0.5 uA x (1 + code), 1.0 uA; ~3 uA of legs | works |
| buffer | ss_cold | buffer_step + buffer_gain | pm 90.6 deg; loop gain >= 88.3 dB (0.40..1.40 V); open-loop gain 86.6 dB worst over 0.3..1.5 V, slope_err -0.065 mV/V (buffer_gain); settle 432 ns; recover 1604 ns; noise 180 uV; 16.3 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |
| buffer | ff_lowv_hot | buffer_step + buffer_gain | pm 70.4 deg; loop gain >= 79.6 dB (0.40..1.40 V); open-loop gain 78.0 dB worst over 0.3..1.5 V, slope_err -0.008 mV/V (buffer_gain); settle 371 ns; recover 1173 ns; noise 223 uV; 17.0 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |
| buffer | sf_cold | buffer_step + buffer_gain | pm 74.8 deg; loop gain >= 85.2 dB (0.40..1.40 V); open-loop gain 83.2 dB worst over 0.3..1.5 V, slope_err -0.712 mV/V (buffer_gain); settle 332 ns; recover 1295 ns; noise 161 uV; 16.5 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |
| buffer | sf_hot | buffer_step + buffer_gain | pm 76.4 deg; loop gain >= 80.4 dB (0.40..1.40 V); open-loop gain 78.7 dB worst over 0.3..1.5 V, slope_err -0.131 mV/V (buffer_gain); settle 443 ns; recover 1439 ns; noise 213 uV; 17.1 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |
| buffer | fs_cold | buffer_step + buffer_gain | pm 83.1 deg; loop gain >= 87.4 dB (0.40..1.40 V); open-loop gain 85.8 dB worst over 0.3..1.5 V, slope_err +0.320 mV/V (buffer_gain); settle 372 ns; recover 1463 ns; noise 187 uV; 16.2 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |
| buffer | fs_hot | buffer_step + buffer_gain | pm 82.6 deg; loop gain >= 83.4 dB (0.40..1.40 V); open-loop gain 81.6 dB worst over 0.3..1.5 V, slope_err +0.022 mV/V (buffer_gain); settle 450 ns; recover 1473 ns; noise 224 uV; 16.9 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |
| buffer | ss_cold_rcl | buffer_step + buffer_gain | pm 81.9 deg; loop gain >= 88.3 dB (0.40..1.40 V); open-loop gain 86.6 dB worst over 0.3..1.5 V, slope_err -0.065 mV/V (buffer_gain); settle 324 ns; recover 1246 ns; noise 188 uV; 16.3 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |
| buffer | ff_hot_rch | buffer_step + buffer_gain | pm 75.7 deg; loop gain >= 79.9 dB (0.40..1.40 V); open-loop gain 78.2 dB worst over 0.3..1.5 V, slope_err +0.015 mV/V (buffer_gain); settle 459 ns; recover 1380 ns; noise 203 uV; 17.2 uA | >= 60 deg; >= 60 dB; abs slope_err <= 1.5; <= 300 ns; <= 1000 ns; ~130 uV | works; misses settle / recover |

Second cut of the OTA (md5 8f254724..., the file before c207a1d), same benches, tt for reference:

| crossing | gain min 0.4..1.2 V (dB) | gain at 0.40 V | gain at 1.45 V | tau_h (ns) | settle 0.4 V step (mV) | pm reset (deg) | pm high / low (deg) | idd (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 95.8 | 100.2 | 78.8 | 188 | 0.034 | 67.5 | 88.9 / 83.0 | 32.8 |
| ss_cold | 94.0 | 100.1 | 60.5 | 159 | 0.022 | 65.6 | 88.8 / 83.0 | 33.0 |
| ff_lowv_hot | 92.4 | 98.7 | 51.1 | 215 | 0.096 | 65.2 | 88.9 / 82.6 | 32.5 |
| sf_cold | 95.4 | 101.1 | 62.1 | 166 | 0.026 | 66.8 | 88.8 / 82.5 | 32.4 |
| sf_hot | 93.4 | 99.9 | 51.9 | 200 | 0.070 | 64.0 | 88.8 / 82.2 | 32.4 |
| fs_cold | 92.9 | 99.0 | 59.7 | 170 | 0.027 | 66.8 | 89.0 / 83.3 | 33.1 |
| fs_hot | 91.3 | 97.5 | 49.9 | 204 | 0.074 | 63.8 | 88.9 / 83.0 | 32.9 |
| ss_cold_rcl | 94.0 | 100.1 | 60.5 | 177 | 0.033 | 65.4 | 89.0 / 82.9 | 33.0 |
| ff_hot_rch | 96.7 | 99.3 | 87.7 | 192 | 0.057 | 67.7 | 88.8 / 82.7 | 32.6 |

Every figure of the second cut was within its target at every crossing (its 49.9 dB at 1.45 V at fs_hot is below
50 dB, a budget judged at ss_cold only).

## What misses, why, and which whole-channel row it threatens

1. **Bank, ff_lowv_hot: off current into SUM in low gain, +10.2 pA at OUT 1.40 V (target 10 pA at 85 C).** Cause:
   the refresh gate's PMOS (XMFP, W 2, L 0.15; gate on REFB = VDD, source on OUT, drain on Y, which the range switch
   joins to SUM in low gain). At VDD 1.71 V its gate is only 0.31 V above its source at OUT 1.40 V (0.49 V at
   ff_hot's 1.89 V), and this short PMOS at ff, 85 C conducts in weak inversion. A scratch DC run of that device
   alone under the same bias (build/, schematic): +11.7 pA at OUT 1.40 V and +246 pA at 1.50 V at ff_lowv_hot; -1.1
   / +1.0 pA at ff_hot; +3.4 / +92 pA at fs_hot (the ~-1 pA readings are at the level of ngspice's gmin). So the
   leak grows about 20x for the last 0.1 V of the low-gain range, and the bench, which reads at 1.40 V only, shows
   the onset. High gain is not affected (Y is refreshed to OUT: no voltage across the gate). Rows it threatens:
   linearity (low gain: a current into SUM that rises with OUT bends the top of the line) and linear_swing above
   ~1.45 V when hot (that row is judged at ss_cold, where the device is cold and slow). Size of the threat, by
   estimate: 0.25 nA at 1.50 V for the last ~0.3 us of a 1 uA frame is ~0.04 mV at the output against 5 mV of
   linearity limit, so no row is expected to fail; the block budget is missed. Not edited (bank): a longer PMOS (L
   0.35, as the range switch) would cut its weak-inversion current by roughly an order of magnitude; its
   on-resistance is not critical (it only holds Y, ~5 fF, at OUT; 180 kOhm at ss_cold is already accepted).
2. **Buffer, every crossing: settling 324..459 ns (target 300) and 1 V recovery 1173..1604 ns (target 1000).** The
   same two misses as at the locked corners (benches/blocks/buffer.md, "not met"); no crossing makes them new. The
   ss_cold figures here (432 / 1604 ns) are higher than buffer.md's (377 / 1421) because run.sh now runs the locked
   corners with their MIM corner (cap high: the 1.5 pF Miller MIM and the 0.5 pF hold MIM grow); with low MIM
   (ss_cold_rcl) the same transistors give 324 / 1246 ns. Cause: the 1.5 pF Miller capacitor was sized for the first
   cut's two-pair overlap; with one pair at a time the loop is over-compensated (phase margin 70..91 deg), and the 2
   uA tail slews 1.5 pF at ~1.3 V/us. Scratch run with the Miller MIM at 1.0 pF (W = L = 22.2, buffer_step,
   schematic): at ff_lowv_hot settle 216 ns, recovery 889 ns, but phase margin 56.8 deg at 1.40 V (target 60, locked
   row 55), against 70.4 deg with 1.5 pF; at ss_cold settle 264 ns, recovery 1048 ns, margin 75.4 deg; output noise
   rises with the bandwidth (256 / 195 uV against 223 / 180). So 1.0 pF meets the settling at ss_cold but not the
   recovery, and loses the 60 deg margin at ff_lowv_hot; between 1.0 and 1.5 pF the slow corners' settling and the
   fast low-supply hot corner's margin pull opposite ways, so the Miller capacitor alone is no clean mend. What
   limits the margin, by estimate, is the output pole at IN 1.40 V (NMOS pair; gm of XM15 over 2 pF). Not mended
   here: a mend needs that pole moved (more output-stage current, or a smaller Cc with a zero resistor that cancels
   it), then the buffer rerun at the four locked corners and every crossing. Rows it threatens: the ones read by the
   ADC 0.3 us after SH falls (function, ratio_match, linearity: a settling residue after the hold step; the whole
   channel meets them at the four locked corners with this buffer) and pm_buffer if Cc is cut.
3. **Buffer noise, every crossing: 161..224 uV (about 130 uV planned).** As at the locked corners; the noise row
   (the whole channel at 85 C) is where it counts: 695..702 e- at the locked corners with the third-cut OTA
   (benches/blocks/ota.md; limit 1000). Threatens noise (and the 650 e- stretch).

Works, with the thinnest margins:
- OTA third cut at fs_hot: open-loop gain 85.8 dB at OUT 0.40 V (target 80; 97.5 dB with the second cut). Cause, by
  estimate from the fold level that doc/ota.md gives (no operating point printed): the third cut raised the fold
  level to 0.26..0.34 V (0.34 V at ss_hot), so at OUT 0.40 V the NMOS output cascode has 0.07..0.14 V, near its saturation voltage when hot (the
  same drop shows at ss_hot, 86.1 dB in benches/blocks/ota.md, and at ff_lowv_hot / sf_hot, 91.6 dB). Row it would
  threaten: ratio_match (the high-gain error 26/A differs between the injection region near the reset level and the
  slope region; 26/A is 0.13% at 85.8 dB against 0.03% at 0.80 V), then function.
- OTA at ff_lowv_hot: 0.4 V step error 2 us after the edge 0.096 mV (target 0.1; 0.0958 with the third cut, 0.0963
  with the second). Rows: function, ratio_match, linearity (high-gain settling at the sample).
- OTA at fs_hot: gain at OUT 1.45 V 51.7 dB (third cut) and 49.9 dB (second cut). The 50 dB budget is at ss_cold
  only, where the swing row is judged (61.6 / 60.5 dB there); at 85 C the top of the swing is not a row. Row:
  linear_swing, if it were judged hot.
- OTA reset-loop margin 63.6..67.3 deg at the crossings (target 60, locked row 55): lowest at sf_hot / fs_hot. Row:
  pm_reset.
- Bank reset switch over 0.2..0.7 V: worst 6.8 kOhm at fs_cold (at 0.69 V); at its working level, 0.40 V, 1.40 kOhm
  (target 5 kOhm). Row: pm_reset, only if SUM left 0.40 V.
- Bias mirror: within 0.07% of its codes at every crossing; nothing to report.

Not run: the S/H (being rebuilt), the test unit (no block bench), mismatch seeds at the crossings, the whole channel
at the crossings (signoff runs the locked corners only).

## Mended after these runs
- **Bank refresh-gate PMOS (miss 1): L 0.15 -> 0.35** (circuits/bank.sp XMFP, layout/core.py; the drawn core passed
  both DRC decks and LVS again, `signoff run signoff/core.toml --only drc,lvs`). bank_switches rerun (schematic,
  2026-12-20): current into SUM, low gain, OUT 1.40 V: -2.57 pA at ff_lowv_hot (was +10.20), -2.38 at ff_hot, -0.20 at
  tt, -0.29 at ss_cold; the refresh gate's worst on-resistance rose to 1.65 MOhm at 0.98 V at ss_cold (83 kOhm at tt,
  14 kOhm at ff_hot), which still holds Y's ~10 fF to ground at OUT within ~16 ns. The case is kept as the project
  row linearity_ff_lowv in signoff/houlux.toml (the linearity row at ff, 1.71 V, 85 C on the extracted core).
- **Buffer (misses 2 and 3): not mended in that build** (the figures above are the second-cut buffer's). The third cut
  (doc/buffer.md, benches/blocks/buffer.md, runs of 2026-12-21) meets the settling and the 1 V recovery at the four
  locked corners and ff_lowv_hot; its output noise still misses (signoff/pending, blocks:buffer_noise). The other
  crossings were not rerun on the third cut.
