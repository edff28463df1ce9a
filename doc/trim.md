# Trim codes and the frame's pace: design note

TRIM0..2 set the OTA's bias: IB_OTA = 0.5 uA x (1 + TRIM) (circuits/biasmirror.sp), x8 in the OTA's tail. The
default code is 3. A lower code saves power, but the high-gain loop's time constant tau_h = C_L / (beta gm) grows
as gm falls: at TRIM 0 it is ~0.7 us, and the frame's windows of 2 us, made for TRIM 3's ~0.2 us, no longer let
the loop settle (the plan's review, S2, estimated the ratio ~1.2% off at TRIM 0 with the fixed frame; the runs
below read 0.44%, with the rising injection 4% short of the falling one). The calibration sequencer
therefore has a pace input: its frame table's tick is 50 ns x 2^pace, so every time of the frame stretches by
2^pace. This note gives tau_h at each code, the pace chosen for each code and why, the ratio row that checks the
lowest code, and the supply power at each code.

## tau_h at each code

Block bench `benches/blocks/ota_trim.sp` (run with `benches/blocks/run.sh CORNER benches/blocks/ota_trim.sp`;
schematic; record and run list in `benches/blocks/ota_trim.md`): eight copies of ota_step's high-gain fixture, each
biased through its own bias mirror at one code. tau_h is the worst of four edges (a 0.1 V step up and down, a 0.4 V
step up and down), each read against its own late level, so that the dark leakage's slow drift is not counted.

| TRIM | IB_OTA (uA) | tt | ss_cold | ss_hot | ff_hot | worst |
|---|---|---|---|---|---|---|
| 0 | 0.5 | 720 | 653 | 690 | 770 | 770 |
| 1 | 1.0 | 373 | 324 | 368 | 410 | 410 |
| 2 | 1.5 | 250 | 213 | 252 | 281 | 281 |
| 3 | 2.0 | 188 | 158 | 192 | 214 | 214 |
| 4 | 2.5 | 150 | 126 | 156 | 173 | 173 |
| 5 | 3.0 | 125 | 104 | 131 | 145 | 145 |
| 6 | 3.5 | 107 | 89 | 113 | 125 | 125 |
| 7 | 4.0 | 93 | 78 | 99 | 110 | 110 |

tau_h in ns, runs of 2026-12-21 (about 05:00 UTC) on the OTA with its fixed fold reference (doc/ota.md). From
TRIM 0 to 3 it falls nearly as 1/IB_OTA, as a pair in weak inversion should (720 ns at tt is 3.8 x TRIM 3's 188 ns);
above TRIM 3 it falls more slowly, as the pair leaves weak inversion, but it falls at every corner up to TRIM 7.
ff_hot is the slowest corner. The closed-loop step is within 0.041% of the plate's step at every code and corner
(step_err_pct, benches/blocks/ota_trim.md): every code holds high gain. The first build's codes 6 and 7 lost it at
the hot corners (the last section). Mismatch, tt, six fixed seeds through the mirror (48 draws, each
code its own instances, runs of 2026-12-21 on this OTA): tau_h's sample sigma is 3.0% of its nominal value,
the largest draw 8.1% above it (the first build's OTA: 3.1% and 6.5%).

## The pace for each code

The shortest settling window of the frame is the rising injection frame's: the pre-step at 0.1 us, sample 1 at
2.0 us, so 1.9 us x 2^pace. Every other window is longer (reset release to sample 1: 2.0 us x 2^pace; TEST edge
to sample 2: 4.0 us x 2^pace; end of a 2 us light pulse to sample 2: 4.0 us x 2^pace - 2 us, since the pulse
keeps its length).

Rule: the smallest pace whose shortest window holds 8 tau_h at the worst of the four corners with tau_h made 3
sigma of its mismatch spread longer (3 x 3.1% = 9.2%, the first build's sigma, kept: above this OTA's 3 x 3.0%), that is 1.9 us x 2^pace >= 8.74 tau_h(worst). Eight
tau_h leave e^-8 = 3.4e-4 of a step unsettled (0.13 mV of the 0.4 V injection), which costs the range ratio
less than 0.02%; the 9.2% covers a die whose OTA and mirror draw slow at the slowest corner. The table also gives
the bench's own residue: the 0.4 V step's error at that window, the worse of its two edges, at the worst corner.

| TRIM | pace | tick (ns) | shortest window (us) | windows / tau_h (worst) | 0.4 V residue at the window (mV, worst corner) | one pace lower: windows / tau_h |
|---|---|---|---|---|---|---|
| 0 | 2 | 200 | 7.6 | 9.9 | 0.021 (ff_hot) | 4.9 |
| 1 | 1 | 100 | 3.8 | 9.3 | 0.039 (ff_hot) | 4.6 |
| 2 | 1 | 100 | 3.8 | 13.5 | 0.001 | 6.8 |
| 3 | 0 | 50 | 1.9 | 8.87 | 0.058 (ff_hot) | - |
| 4 | 0 | 50 | 1.9 | 11.0 | 0.007 (ff_hot) | - |
| 5 | 0 | 50 | 1.9 | 13.1 | 0.001 | - |
| 6 | 0 | 50 | 1.9 | 15.2 | < 0.001 | - |
| 7 | 0 | 50 | 1.9 | 17.3 | < 0.001 | - |

TRIM 2 needs pace 1: at pace 0 it holds only 6.8 tau_h at ff_hot (7.6 even at tt). TRIM 3, the default, meets the
rule with little to spare (8.87 against 8.74); the locked ratio rows judge it directly at pace 0 (README), and the
project rows ratio_match_trim7 and function_trim7 judge the highest code at pace 0, at every corner.
The table is `PACE` in benches/frames.py, which writes the stretched stimuli from it. A pace stretches the whole
calibration by 2^pace: with the benches' 8 us frame (1.4 us of reset), one range's 1024 frame pairs take 16.4 ms
at pace 0 and 65.5 ms at pace 2.

## The ratio row at TRIM 0

`benches/ratio_trim0.sp` is the ratio bench (the same eight frames, VTEST 0.40 V, post `python3 -m houlux.post
ratio`) with `.param trim=0` and its stimulus `benches/stim/ratio_trim0.sp`: the frame table x 4 (pace 2): sample 1
at 8.0 us, the pre-step at 0.4 us, the TEST edge and the light pulse at 10 us, sample 2 at 26 us, RST high 5.6 us
between frames. The pulses keep their 2 us and their current, so their charge, and the slopes' reference, is the
ratio bench's. Row ratio_match_trim0 holds its match_err_pct to 0.5% at every corner (signoff/houlux.toml).

Runs of `signoff sim signoff/houlux.toml ratio_trim0 --corner CORNER --samples 0 -j 1` (the core extracted, the
S/H, buffer and mirror schematic), 2026-12-21:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| match_err_pct (limit 0.5) | 0.0515 | 0.0044 | 0.0353 | 0.149 |
| inj / slope | 20.987 / 20.998 | 20.987 / 20.988 | 20.996 / 21.004 | 20.975 / 21.006 |
| falling / rising, high gain (mV) | 401.14 / -400.86 | 401.12 / -400.87 | 401.24 / -400.53 | 401.10 / -400.16 |
| falling / rising, low gain (mV) | 19.109 / -19.105 | 19.114 / -19.099 | 19.112 / -19.074 | 19.124 / -19.077 |
| CPU time of the run | 371 s | 479 s | 361 s | 488 s |

The locked ratio row (TRIM 3, pace 0) read 0.0095 / 0.0199 / 0.0365 / 0.0926% in the sign-off run. At pace 2 the
falling and rising results differ by up to 0.23% (ff_hot) in high gain: that is not settling (the pre-step has
~e^-10 left) but dark current into SUM over the 18 us between the samples, which adds to both results with the same
sign and cancels in D = falling - rising. Read from falling + rising, it is 2.0 pA (ss_hot) and 2.6 pA (ff_hot),
alike in both ranges.

The same bench at lower paces, run in a scratch copy of the project with PACE[0] set to 0, then 1, and the stimuli
regenerated (signoff sim, extracted core; not kept as rows):

| TRIM 0 at | match_err_pct tt | match_err_pct ff_hot | falling / rising, high gain, tt (mV) | CPU time tt / ff_hot |
|---|---|---|---|---|
| pace 0 (fixed frame) | 0.439 | 0.352 | 402.15 / -386.30 | 109 s / 136 s |
| pace 1 | 0.097 | 0.196 | 401.08 / -400.42 | 237 s / 232 s |
| pace 2 (chosen) | 0.052 | 0.149 | 401.14 / -400.86 | 371 s / 488 s |

With the fixed frame the row is met, but only just (0.44% at tt): the rising injection is ~4% short of the falling
one (its pre-step unsettled at sample 1) and D_high 1.7% low, and the light slopes, whose pulses end only 2 us before sample 2, come out ~1.3% low
too, so much of the error cancels in the ratio; this is a cancellation between two unsettled measurements, not a
margin. Pace 1 (4.9 tau_h) would meet the row at these two corners with 0.2%; pace 2 is what the settling rule
asks for, and reads 0.149% at worst (ff_hot) against 0.093% for the TRIM 3 row there.

## Supply power at each code

Each code at its own pace: the power bench's four frames stretched to that pace, generated and run by
`make trim-table` (benches/trim_table.py; not in CI; 335 s of CPU for the three runs). The mean hardly moves with
the pace, since every phase of the frame stretches alike. The locked power row is the power bench at TRIM 3
(extracted, the default code); it also prints TRIM 0 and 7 (README's results table and the datasheet's
characteristics, from the sign-off run). Since the buffer's fourth cut (+~6 uA at IN 0.40 V, +~14 uA at 1.40 V)
TRIM 7 draws more than 160 uW; the datasheet's trim table names it.

<!-- trim-table: begin (make trim-table) -->
Mean VDD power over four whole frames (high gain 25 nA and low gain 0.5 uA, alternately) at each code's pace, IBIAS included: `make trim-table` of 2026-12-21 11:19 UTC on commit ec86430, tt (1.80 V, 27 C), whole channel, schematic (every block from circuits/, channel.sp's wire loads).

| TRIM | IB_OTA (uA) | pace | supply power (uW) |
|---|---|---|---|
| 0 | 0.5 | 2 | 74.5 |
| 1 | 1 | 1 | 88.7 |
| 2 | 1.5 | 1 | 102.5 |
| 3 | 2 | 0 | 116.5 |
| 4 | 2.5 | 0 | 130.2 |
| 5 | 3 | 0 | 143.7 |
| 6 | 3.5 | 0 | 157.2 |
| 7 | 4 | 0 | 170.6 |
<!-- trim-table: end -->

## Codes 6 and 7 at the hot corners, and the fold reference that mended them

In the first build the block runs showed the high-gain closed-loop step short of the plate's step at the highest
codes: -5.2% (TRIM 6) and -15.2% (TRIM 7) at ss_hot, -3.6% (TRIM 7) at ff_hot, against 0.03..0.07% at TRIM 0..4;
the whole-channel ratio at ss_hot read 0.602% (TRIM 6) and 2.225% (TRIM 7). The fold level nbs, at which the boosters
held the folding nodes, rose with the bias (0.336 V at TRIM 3, 0.459 V at TRIM 7, ss_hot), above the reset level
(0.418 V), and the output's NMOS cascode had 4 mV across it with OUT at the reset level (doc/failures.md 55).

The OTA now makes the boosters' fold level from IB_REF, a 2 uA output of the bias mirror that no trim bit touches
(doc/ota.md, "The fold reference"): the level is 0.265 / 0.243 / 0.308 / 0.292 V at tt / ss_cold / ss_hot / ff_hot,
the same within 1 mV at every code (fold_v_tK in benches/blocks/ota_trim.md); the OTA's open-loop gain holds at every
code and corner (doc/ota.md, "Every code"), and the closed-loop step is within 0.083% of the plate's step
(benches/blocks/ota_trim.md, runs ending 2026-12-21 08:37 UTC). High gain is offered at every code. The boosters'
tails still follow the trim, so each booster's loop keeps its margin at every code (houlux/boosters.py at TRIM 0 and
7: rows pm_booster_schematic_trim07 and pm_booster_extracted_trim07 in README's results table; doc/ota.md).
