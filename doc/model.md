# The real-number model

`rtl/channel_model.sv` is the channel on its pins as its equations, for a chip's top-level simulation and for the
calibration sequencer's bench. Every number in it comes from a parameter file that the model bench writes at one
corner; nothing of the circuit is typed into the model. Its header lists the equations; this note says where each
parameter comes from, how the model is checked against the transistors, and where it stops.

## Pins
`ipd` (real, A: the photocurrent leaving SUM, so OUT rises), `vtest` and `vref` (real, V: the pins' levels), `rst`,
`lowg`, `sh`, `test` (logic, as the channel's control pins), `trim[2:0]` (the parameters hold for one code: a
warning names a mismatch), `out` (real, V: the buffer output, within the limits that the transistors reach at the
corner, below). `VDD` and `VSS` (real, V) are there under `ifdef USE_POWER_PINS`, as the kits' IP views have power
pins; without them the parameter file's supply holds. Module parameters: `PARAMS` (the file), `SEED` (the noise
generator's seed), `NOISE` (0 for noiseless samples).

**No valid level.** OUT is NaN, a real's x (an ADC model's code made from it is x), while a control pin (RST, LOWG,
SH, TEST) is x or z after time 0, and, with the power pins, while VDD - VSS is outside 1.71 to 1.89 V. Each pin
gets a warning as it goes unknown (a pin still unknown 1 ps after time 0 too), and keeps its last known level in
the model's state (the channel's reset state at time 0). The supply gets a warning as it leaves its range and as it
comes back; then the state starts again from the reset level (the channel powers up in reset). Before this, an x
or z read as 0: a floating RST gave an open, integrating gate with a plausible OUT, and no supply was read.

## Where the parameters come from (houlux/model.py, the bench `model`)
One command bench in signoff/houlux.toml (`cell` lists core, sh, buffer, biasmirror; the core is its extracted
netlist). At the corner that signoff gives it, in its own run folder, it runs four decks through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST and reads the extracted core's capacitors (the parameter step, `python3 -m houlux.model
params`, which the sequencer's bench also runs; doc/sequencer.md):

| parameter | bench | how |
|---|---|---|
| c_unit | benches/model/steps.sp | one MIM unit of the bank's drawing, charge over a 1 V ramp |
| ctia_max, ctia_min, out_max, out_min | steps.sp | the swing step: a high-gain gate takes 0.3 pC (0.5 uA for 0.6 us, three times the range) out of SUM, another puts 0.3 pC in; the CTIA's level and OUT's (S/H tracking) 1.8 us after each charge, where the CTIA has moved less than 1 mV in 0.4 us |
| v_reset, v_start_high, v_start_low | steps.sp | the CTIA output in reset, and 2.9 us after each range's release |
| tau_h, tau_l | steps.sp | a 0.4 V falling injection in each range (S/H tracking): least-squares fit of ln(residual) between 20% and 0.5% of the step |
| tau_r | steps.sp | the reset loop: its 5% settling time over ln 20 (a ~1 mV doublet tail after it is left out) |
| q_lowg_fall, q_lowg_rise | steps.sp | a low-gain gate with no charge in which LOWG falls (26 us) and rises again (28 us) with RST low: the CTIA's move across each edge, as the charge that the model's LOWG-edge equations (below) need beyond unit 0's charge, sharing included |
| g_vref_high, g_vref_low | benches/model/noise.sp | the gain from the VREF pin's node to the CTIA output with the gate open (integrate configuration, S/H tracking, held at DC by 1 GH across SUM and the CTIA), each range, .ac at 10 kHz: its magnitude (the phase, ~0.01 rad from the loop gain there, is checked small) |
| c_y | the netlist | extracted capacitors of the range node Y to every net but SUM and OUT (charge that Y carries onto SUM when LOWG rises with the gate open) |
| c_par_high, c_par_low, c_test | the netlist | extracted capacitors of the core: high gain SUM-OUT + SUM-Y (Y follows OUT through the refresh switch); low gain SUM-OUT + Y-OUT (Y is SUM); the test unit's bottom plate to SUM, beside the unit |
| a_ota | benches/model/ac.sp | the drawn core's OTA open-loop gain at 1 Hz with the CTIA held by a DC servo at 0.5, 0.65 and 0.8 V (the high-gain injection's span): 1 / A is their mean. One channel, run in five configurations (alterparam and reset), each with its own operating point |
| c_in_high, c_in_low | ac.sp | SUM's capacitance at 100 kHz with the CTIA at AC ground (the same channel's last two configurations), less the feedback capacitance |
| ped0, ped1, ped2, tau_sh | benches/model/sh.sp | the S/H from a source (10 kOhm, 1 pF) at seven levels 0.3 to 1.5 V: the held level 0.3 us after SH falls less the tracked level 10 ns before, a quadratic about v_ref0; tau_sh: the hold node's 5% settling after each level step over ln 20 |
| g_buf, v_obuf, tau_buf | sh.sp | the buffer output against the hold node 0.75 us after each SH fall (a line); tau_buf: the output's 5% settling after each level step over ln 20 (it slews and rings a little) |
| sigma_high, sigma_low | benches/model/noise.sp | .noise of each range at the buffer output, 1 kHz to 1 GHz, S/H tracking (the integrate configuration held at DC by 1 GH across SUM and the CTIA; one channel, run in high gain and then in low gain, each configuration also giving g_vref at 10 kHz before its .noise), plus kT/C_h with C_h = n C_unit, n the MIM area between the S/H's output and VSS in the netlist's sh subcircuit over the unit's (5 today) |

Then it runs the function frames (benches/function.sp, the function row's own deck and stimuli) on the transistors
and the same stimuli on the model (Icarus, noise off; benches/model/frames_tb.sv drives the pins from the stimulus
file and writes a table like ngspice's), measures both tables with the same code (houlux.measure.frames), and
prints each range's two charge gains (V/pC) and `gain_err_pct`, the worse range's |model / transistors - 1|. The
row model_agreement holds that to 1% at every corner. Last, benches/model/gate.sp compares the model with the
transistors on a VREF step, on LOWG edges inside the gate and on a charge near full swing in each range (below;
rows model_vref, model_lowg, model_full_swing). The ac deck also prints each servo's CTIA
level, and the bench fails if one settled more than 1 mV from its aim (a servo that found another operating point
measures another circuit). No result is shared with another bench, and nothing is cached: each figure comes from
a simulation that the bench ran at that corner. steps.sp runs with time steps of at most 5 ns (below: CPU).

## What the comparison shows
The charge gain's main terms in the model are C_unit and the drawn parasitics (SUM-OUT 0.34 fF plus SUM-Y 0.10 fF
in high gain: 0.44%; Y-OUT 9.8 fF in low gain: 0.48%), then the finite gain, (1 + C_in / C_f) / A = 26 / 82,000 =
0.03% in high gain at tt. The S/H pedestal's slope (-140 ppm at tt) and the buffer's gain (1.0009) are a common
factor of both ranges. Sign-off run of 2026-12-21 01:54 UTC on c2ab879 (`signoff run signoff/houlux.toml`, the
model against the extracted channel): at tt, model 9.9648 / transistors 9.9583 V/pC in high gain (+0.066%) and
0.47445 / 0.47409 V/pC in low gain (+0.077%); gain_err_pct 0.077% (tt), 0.029% (ss_cold), 0.099% (ss_hot),
0.106% (ff_hot), the limit 1%. The remaining ~0.1% is within what a first-order model of the CTIA leaves out: the
high-gain loop speeds up as it settles (its tail's time constant runs from 132 to 107 ns at tt) and keeps a ~30 uV
doublet tail for microseconds. With one low-gain unit of the drawn bank placed on OUT (the planted fault
bank_unit_on_out: 20 working units of 21), the same bench reads 4.67% at tt, and the row fails.

## VREF and LOWG with the gate open
The reset loop is a follower, so in reset the CTIA follows VREF at unit gain. With the gate open SUM still follows
VREF, but the charge that C_in (the photodiode's 2 pF, the test unit, the OTA's input, the wiring) takes at SUM
now comes through the feedback capacitor, so a VREF change between the samples reaches OUT with the noise gain.
It is not 1 + C_in / C_f (24.0 in high gain at tt, with C_in measured at SUM with VREF held): about 0.15 pF of
C_in takes no charge when VREF moves, which fits the input devices' gate capacitance to their common source, since
that source follows VREF too (read from the figures, not simulated apart). So the bench measures the gain, and
the model carries it for each range (g_vref_high 22.49, g_vref_low 2.038 at tt) and applies it to VREF's change
since the gate opened; at the RST fall it takes VREF's level then as the gate's reference.

The range is to change in reset only (the sequencer moves LOWG 1.4 us after RST rises). A LOWG edge with RST low
gets a `$warning` from the model, which then does what the bank does:
- LOWG falling (low to high gain): the break-before-make opens the range switch first, so SUM keeps unit 0's charge,
  and the 20 units on Y, shorted by the refresh switch, hand theirs to the OTA's output. OUT would be continuous,
  but the range switch's channel charge, as it opens, goes partly into SUM, now with only 0.1 pF of feedback:
  about +30 mV at tt (q_lowg_fall = 3.3 fC). The model keeps the target and adds q_lowg_fall / C_eff,high.
- LOWG rising (high to low gain): the refresh switch opens, then the range switch puts Y (at OUT's level, its
  units empty) on SUM, so unit 0's charge spreads over the 21 units: the level above VREF + the OTA's offset falls
  by C_eff,high / C_eff,low (about 1/21). Y's capacitance to everything but SUM and OUT (c_y, 22 fF extracted:
  mostly to the substrate) moves from OUT's level to SUM's and takes (V_OUT - V_SUM) c_y from unit 0's share,
  and the switches add q_lowg_rise / C_eff,low.
Both charges are measured near the reset level (steps.sp, the CTIA within ~30 mV of it) and checked at other
levels by the comparison below.

**Comparison (benches/model/gate.sp, on the transistors and on the model with the same stimuli).** Four gates:
a +10 mV VREF step (10 ns edge, through the pin's 1 kOhm and 10 pF) between the samples of a high-gain and of a
low-gain gate; a low-gain gate charged to ~0.19 V (0.25 uA for 1.6 us) in which LOWG falls after sample 1, then
20 fC in high gain; a high-gain gate charged to ~0.1 V (10 nA for 1 us) in which LOWG rises after sample 1, then
0.4 pC in low gain. The model bench prints `vref_gain_high_tran`, `vref_gain_high_model`, `vref_gain_low_tran`,
`vref_gain_low_model` (dOUT/dVREF, each gate's CDS result over 10 mV) and `vref_step_err_pct` (the worse range's
|model / transistors - 1|); `lowg_fall_tran_mv`, `lowg_fall_model_mv` and `lowg_fall_err_mv` (the third gate's CDS
result and the model's error), the same for `lowg_rise`, `lowg_err_mv` (the worse edge's |error|), and
`lowg_fall_move_tran_mv` / `_model_mv` (the CTIA's move across the edge, 0.05 us before to 0.45 us after), the same
for `lowg_rise`. The bench fails if the model gives no warning of either edge, or warns of a LOWG edge in the
function frames. Project rows hold the two repairs at every corner: model_vref (vref_step_err_pct <= 0.5%) and
model_lowg (lowg_err_mv <= 2 mV).

Run of 2026-12-21 05:17 UTC, `make model-params` (`signoff sim signoff/houlux.toml model --corner tt`) in a frozen
copy of the tree (circuits/ as of 05:15 UTC, the core as redrawn with the IB_REF pin), the model against the
extracted core (the S/H, buffer and bias mirror schematic). The committed tests/cases/channel_model_tt.params is
from `make model-params` of 05:44 UTC on the tree of commit 49e3b31 (the buffer's third cut in place); that run and
the model bench at tt in the sign-off run of 05:50 UTC print the same figures as this table to its digits, and the
sign-off run's sequencer bench made the same parameters again (equal to their printed precision). The sign-off
run at the other corners: vref_step_err_pct 0.012 (ss_cold), 0.060 (ss_hot), 0.18% (ff_hot); lowg_fall_err_mv
0.05 / 0.34 / 0.17, lowg_rise_err_mv 0.15 / 0.84 / 0.96 mV.

| figure | transistors | model | error |
|---|---|---|---|
| dOUT/dVREF, high gain | 22.494 | 22.494 | vref_step_err_pct = 0.016% (worse range) |
| dOUT/dVREF, low gain | 2.0382 | 2.0385 | |
| LOWG falling: CTIA's move across the edge | +30.14 mV | +30.82 mV | |
| LOWG falling: CDS result of the gate | 230.61 mV | 230.97 mV | lowg_fall_err_mv = +0.36 |
| LOWG rising: CTIA's move across the edge | -109.03 mV | -108.57 mV | |
| LOWG rising: CDS result of the gate | 79.48 mV | 79.90 mV | lowg_rise_err_mv = +0.42 |

Parameters of that run: g_vref_high 22.486, g_vref_low 2.0379 (vref.sp, since joined into noise.sp), q_lowg_fall +3.28 fC, q_lowg_rise
-8.07 fC (steps.sp), c_y 22.2 fF (the netlist). The same run: gain_err_pct 0.034% (model_agreement), the model's
ratio 21.006; 2 min 55 s wall and 2 min 52 s of CPU (the five parameter decks about 2 min 20 s of it, the ac
deck's operating point the largest part). No other corner was run. Two earlier runs of the day, on the buffer of
04:59 UTC, read lowg_rise_err_mv = +1.44 (with c_y) and +2.16 (before c_y was taken into the rising edge), and
lowg_fall_err_mv +0.68; the rising edge's remainder is not explained yet (candidates: Y's device capacitance, which
the extraction of capacitors does not list, and the switches' charge varying with the level).

Before this, the model gave a VREF change in the gate unit gain (10 mV for these 10 mV, against 224.9 mV on the
transistors in high gain here) and, with LOWG falling in the gate, took the whole low-gain charge over the
high-gain capacitor (review rows E2 and E3: OUT at the 1.80 V rail, its CTIA at 4.34 V, where the transistors read
0.669 V).

## The swing's ends
A charge past the swing used to leave the model linear: high gain, 1 uA for 2 us gave sample 2 at 1.800 V (the old
clip of OUT at VDD) with the model's CTIA at 20.26 V, and -1 uA gave 0.000 V with it at -19.4 V, with no warning.
Now steps.sp's swing step measures where the transistors stop at the corner: a high-gain gate with 0.3 pC taken out
of SUM (three times the range) and one with 0.3 pC put in, S/H tracking, the CTIA's and OUT's levels read 1.8 us
after each charge (the bench fails if the CTIA still moves 1 mV in the 0.4 us before, or if the levels are not
above the start and below the reset level). The model's CTIA (and the hold node that follows it) stops at
ctia_max and ctia_min, and OUT at out_max and out_min: in a step in which the CTIA sits at a limit and is driven
past it, it stays there (a constant for the S/H and buffer stages after it), and one that reaches a limit inside a
step stops there. Once a gate (and once a reset, where an extreme VREF could take the reset level past a limit) a
target past the limits gets a warning that names the level the charge asked for and where OUT stays. Reset brings
the CTIA back from the limit with tau_r, as the reset switch does.

The extracted channel's CTIA runs into the rails in these steps (runs below): at tt 1.8000 V and 31.2 mV, OUT
1.8005 and 30.7 mV (the buffer's output follows its input to within 0.5 mV of each rail here); at ss_cold (1.71 V)
1.7100 V and 22.7 mV, OUT 1.7104 V and 22.4 mV. So the two charges of the old example now give sample 2 at
1.800 V with the CTIA at 1.800 V, and at 31 mV with the CTIA at 31 mV (tt), each with its warning
(tests/test_model.py runs both). Between the linear swing (the swing row: 1.108 V above reset at ss_cold, where a
step's gain departs 1% from the reference step's) and the rail the transistors' gain falls while the model's does
not: a charge there reads high in the model. The row model_full_swing holds the model at 0.9 V above the start, 0.9
of the 1.0 V swing that the specification promises, below.

## A charge near full swing (row model_full_swing)
gate.sp's last two gates put a charge that moves the CTIA 0.9 V above its start in each range, 2 us pulses at the
function frames' times: houlux/model.py sets their currents from the model's effective feedback capacitances at the
corner (i_full_high, i_full_low: 45.0 nA and 947 nA at tt, more at ss where C_unit is larger), so the transistors'
CDS result is ~0.90 V at every corner. `full_swing_err_pct` is the worse range's |model / transistors - 1|; the
row model_full_swing holds it to 1%. The bench also fails if the model warns of a charge past its swing there, or
in the function frames.

## Runs of this version
`signoff sim signoff/houlux.toml model --corner C --out /work/runs/model/C` for C = tt (08:30 UTC), ss_cold (08:30)
and ff_hot (08:34), in a frozen copy of the tree: the circuits and the drawn core of commit ec86430 (the OTA,
buffer and fixture revisions under way at the time are not in it), with this model, bench and rows; the model
against the extracted core (S/H, buffer and bias mirror schematic). ss_hot was not run. The tt run's parameter file
is the committed tests/cases/channel_model_tt.params (copied as `make model-params` copies it); it is to be made
again on the tree as committed.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| gain_err_pct | 0.0338 | 0.0111 | 0.0503 | model_agreement <= 1% |
| vref_step_err_pct | 0.0160 | 0.0118 | 0.181 | model_vref <= 0.5% |
| lowg_err_mv (fall, rise) | 0.464 (0.355, 0.464) | 0.138 (0.084, 0.138) | 0.921 (0.177, 0.921) | model_lowg <= 2 mV |
| full_swing_err_pct | 0.0029 | 0.0089 | 0.0140 | model_full_swing <= 1% |
| full swing, high gain: transistors / model (mV) | 900.36 / 900.37 | 900.16 / 900.24 | 900.61 / 900.49 | |
| full swing, low gain: transistors / model (mV) | 900.40 / 900.37 | 900.22 / 900.24 | 900.38 / 900.48 | |
| ctia_max, ctia_min (V) | 1.8000, 0.0312 | 1.7100, 0.0227 | 1.8900, 0.0420 | |
| out_max, out_min (V) | 1.8005, 0.0307 | 1.7104, 0.0224 | 1.8902, 0.0390 | |

Every row met at the three corners. The same bench at tt on a copy with tests/faults/bank_unit_on_out.patch applied
(08:39 UTC): gain_err_pct 4.71% (model_agreement fails, as the fault's entry expects), lowg_err_mv 9.0 and
full_swing_err_pct 4.74% (those rows fail too), vref_step_err_pct 0.016%.

The same bench at tt on the working tree of 08:44 UTC (the OTA's revision of its boosters' compensation and cascode
bias under way, and the fixture's ADC switch): the four rows met (gain_err_pct 0.0339%, vref_step_err_pct 0.0161%,
lowg_err_mv 0.471, full_swing_err_pct 0.0382%), 132 s of CPU. Its parameters differ from the committed file past
their tolerances, as the sequencer bench's check will say until the file is made again on the committed tree:
a_ota 120,894 -> 16,210 (101.6 -> 84.2 dB), g_vref_high -0.11%, tau_l 27.4 -> 19.8 ns, tau_r -4.3%, sigma_high
-1.1%.

## The parameter check (the sequencer bench's `params --against`)
The sequencer bench makes the tt parameters again in its own run and compares them with the committed file
(doc/sequencer.md). Each parameter has a tolerance from its effect on OUT, far below the model's 1% budget
(houlux/model.py, TOLERANCE_KIND and tolerances(), from the committed values):

| kind | parameters | tolerance |
|---|---|---|
| gain term | c_unit, c_par_high, c_par_low, c_in_high, c_in_low, a_ota, c_test, g_vref_high, g_vref_low, g_buf, ped1 | the change that moves the gain it sets by 1e-4: c_unit 1e-4 of itself; c_par_* 1e-4 of the range's C_eff; c_in_* and a_ota through (C_f + C_in) / A (so a_ota may move ~50%, c_in_high ~1.2 pF: their whole effect is 0.03%); c_test, g_vref_*, g_buf 1e-4 of themselves; ped1 1e-4 |
| level | vdd, v_ref0, v_reset, v_start_high, v_start_low, v_obuf, ped0, ctia_max, ctia_min, out_max, out_min; ped2 | 20 uV at OUT; ped2 20 uV at 1.2 V from v_ref0 |
| switch charge, time constant, noise | q_lowg_fall, q_lowg_rise, c_y, tau_h, tau_l, tau_r, tau_sh, tau_buf, sigma_high, sigma_low | 1% of itself |
| count or setting | units_low, trim, step_ns | exact |

A parameter beyond its tolerance, or on one side only, or without a tolerance, fails the bench, each named with
both values, the difference and the tolerance; the message says that such a difference is a changed circuit,
layout or bench to be found and judged before the file is made again. Two runs of the parameter step on a frozen
copy of the tree (commit ec86430's circuits, with this model bench), against the tt file that the model bench made
on the same copy at 08:22 UTC:
- `signoff sim signoff/houlux.toml sequencer --corner tt --at vdd=1.8000000018` (started 08:23 UTC): VDD 1e-9 higher in
  the header, the case that failed the old ten-digit check. It passes ("equal ... within each parameter's
  tolerance"); the largest move was tau_r, +0.12% (0.12 of its tolerance), every other parameter below 1e-4 of
  its tolerance.
- The same bench on a copy with tests/faults/bank_unit_on_out.patch applied and the core drawn again (started 08:23 UTC): a
  bank of 20 working units of 21 fails, naming g_vref_low (+2.54%, 254 times its tolerance), q_lowg_rise (+3.4%),
  tau_r (-3.0%), tau_l (+1.2%) and v_start_low (+34 uV). c_in_low moved -4.3% but, through 1 / A, only 2e-6 of the
  low gain: under its tolerance, as for OUT. tests/test_model.py holds both cases (the fault's recorded changes,
  and the old failure's 0.12% and 0.086% moves) against the committed file.

## Where it stops
- A LOWG edge with RST low is modelled as charge on the bank (above) and warned of; its charges are measured at
  one level, near reset, and the switches' channel charge depends a little on where SUM sits.
- Linear up to the swing's ends (above): the transistors' gain falls from the linear swing to the rail, the
  model's does not (held at 0.9 V by model_full_swing). In saturation SUM leaves VREF on the transistors (the
  charge that the CTIA can't hold goes onto C_in); the model keeps the charge and recovers when the charge comes
  back inside, as charge conservation says, but does not model SUM's own move or a junction on SUM.
- The power pins give OUT no valid level outside 1.71 to 1.89 V, but the parameters hold for the file's corner
  supply: a VDD pin at 1.71 V with the tt file reads tt's levels.
- One trim code per parameter file (TRIM 3, as the benches); the pace of low codes is the sequencer's.
- Noise is white and sample-by-sample: each held sample gets an independent normal draw; flicker noise's
  correlation between a frame's two samples (which CDS partly cancels) is not modelled, so the model's CDS noise
  is conservative. Photocurrent shot noise is not modelled (dark calibration).
- Dark current and leakage into SUM, and the reset's charge injection beyond the measured start levels, are
  not modelled; CDS cancels them to first order.

## Time steps
The model is event driven: at every input change and every time step it brings its state forward in closed form
(the CTIA is first order, driven by a ramp while photocurrent flows; the hold node and the buffer are first-order
lags of it), so the step only sets how fresh OUT is between events. It steps every 20 ns while light flows or a
stage is more than 1 mV from rest, 40 ns down to 10 uV, 160 ns down to 1 uV, and then sleeps until an input
changes (step_ns = 5 in the parameter file). Icarus then runs ~2.9 ms of frames a second on the model alone; a
1024-pair calibration of both ranges (33 ms) with the sequencer and its 20 MHz clock takes ~21 s of CPU
(tests/calibration_tb.sv).

## CPU
Each step's CPU seconds (user and system of its ngspice or vvp run), as the bench prints them (`* cpu NAME: ...`),
from `signoff sim signoff/houlux.toml model --corner C --out ...` on 2026-12-21 on a machine shared with three
other workers (load average 11 to 24 on 8 cores, so a figure moves by ~20% from run to run). Before: the bench as
it was (commit ec86430) in a frozen copy of that commit, runs of 08:30 (tt) and 08:36 UTC (ff_hot), each started
beside the "after" run of its corner, and of 08:00 UTC (ss_cold, three runs at once); after: this bench on the same
circuits, runs of 08:30 (tt, ss_cold) and 08:34 UTC (ff_hot).

| step | what changed | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| noise (and vref) | vref.sp's two channels joined noise.sp's, one channel in two configurations: 3 + 2 operating points of two channels became 5 of one | 22.3 + 9.3 | 13.0 | 16.4 + 10.6 | 10.4 | 27.5 + 16.7 | 16.1 |
| ac | five channels in one circuit (each operating point in dynamic gmin stepping, ~15 times one channel's) became one channel in five configurations; a_ota and c_in equal to their printed sixth digit | 79.6 | 23.0 | 76.5 | 19.2 | 127.9 | 12.4 |
| steps | step cap 2 ns -> 5 ns; 9 us longer for the swing step | 60.4 | 47.1 | 74.7 | 45.6 | 85.1 | 49.7 |
| sh | - | 10.3 | 10.2 | 12.9 | 10.1 | 12.5 | 11.4 |
| function | - (the function row's deck) | 14.1 | 11.9 | 16.3 | 12.3 | 13.0 | 11.4 |
| gate (and the model's runs) | two gates added (16 us) for model_full_swing | 27.7 | 24.8 | 29.3 | 28.2 | 24.2 | 41.3 |
| whole bench | | 224 | 130 | 237 | 126 | 307 | 142 |

The step cap's comparison (the parameters at tt with 2 ns, the bench as it was, run of 08:00 UTC, against 5 ns,
this bench's first tt run, 08:18 UTC): tau_h -0.02%, tau_r +0.22%, tau_l
+0.15%, q_lowg_fall -0.02%, q_lowg_rise -0.003%, v_start_low -0.1 uV, every other parameter unchanged but
v_start_high, -44 uV. That level scatters by as much with any cap (ngspice runs of steps.sp's first 12 us at tt
with 1, 2 and 5 ns gave 410.137, 410.198 and 410.154 mV: the reset switch's release, integrated by the solver),
and it enters both samples of a frame
alike: gain_err_pct and vref_step_err_pct were equal to their sixth digit, lowg_fall_err_mv 0.362 -> 0.355 and
lowg_rise_err_mv 0.422 -> 0.464. A 20 ns cap leaves tau_l's fit four points ("too few for a fit"), and 10 ns moved
tau_l by +3.0% and tau_r by -2.6%; so 5 ns.

A sign-off run runs this bench at four corners and again at four for the planted fault bank_unit_on_out (its row
model_agreement), and the sequencer bench runs the parameter step once (noise, ac, steps, sh: 88 s after, ~180 s
before). With ss_hot taken as ss_cold's (not run here), the bench saves about 94 + 111 + 111 + 165 = 480 s over the
four corners, ~960 s with the fault's reruns, and ~90 s in the sequencer bench: about 17 CPU-minutes a sign-off run
(the plan's aim was about 10).
