# The real-number model

`rtl/channel_model.sv` is the channel on its pins as its equations, for a chip's top-level simulation and for the
calibration sequencer's bench. Every number in it comes from a parameter file that the model bench writes at one
corner; nothing of the circuit is typed into the model. Its header lists the equations; this note says where each
parameter comes from, how the model is checked against the transistors, and where it stops.

## Pins
`ipd` (real, A: the photocurrent leaving SUM, so OUT rises), `vtest` and `vref` (real, V: the pins' levels), `rst`,
`lowg`, `sh`, `test` (logic, as the channel's control pins), `trim[2:0]` (the parameters hold for one code: a
warning names a mismatch), `out` (real, V: the buffer output, within 0 and VDD). `VDD` and `VSS` are there under
`ifdef USE_POWER_PINS`, as the kits' IP views have them. Module parameters: `PARAMS` (the file), `SEED` (the
noise generator's seed), `NOISE` (0 for noiseless samples).

## Where the parameters come from (houlux/model.py, the bench `model`)
One command bench in signoff/houlux.toml (`cell` lists core, sh, buffer, biasmirror; the core is its extracted
netlist). At the corner that signoff gives it, in its own run folder, it runs five decks through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST and reads the extracted core's capacitors (the parameter step, `python3 -m houlux.model
params`, which the sequencer's bench also runs; doc/sequencer.md):

| parameter | bench | how |
|---|---|---|
| c_unit | benches/model/steps.sp | one MIM unit of the bank's drawing, charge over a 1 V ramp |
| v_reset, v_start_high, v_start_low | steps.sp | the CTIA output in reset, and 2.9 us after each range's release |
| tau_h, tau_l | steps.sp | a 0.4 V falling injection in each range (S/H tracking): least-squares fit of ln(residual) between 20% and 0.5% of the step |
| tau_r | steps.sp | the reset loop: its 5% settling time over ln 20 (a ~1 mV doublet tail after it is left out) |
| q_lowg_fall, q_lowg_rise | steps.sp | a low-gain gate with no charge in which LOWG falls (26 us) and rises again (28 us) with RST low: the CTIA's move across each edge, as the charge that the model's LOWG-edge equations (below) need beyond unit 0's charge, sharing included |
| g_vref_high, g_vref_low | benches/model/vref.sp | the gain from the VREF pin's node to the CTIA output with the gate open (integrate configuration, S/H tracking, held at DC by 1 GH across SUM and the CTIA), each range, .ac at 10 kHz: its magnitude (the phase, ~0.01 rad from the loop gain there, is checked small) |
| c_y | the netlist | extracted capacitors of the range node Y to every net but SUM and OUT (charge that Y carries onto SUM when LOWG rises with the gate open) |
| c_par_high, c_par_low, c_test | the netlist | extracted capacitors of the core: high gain SUM-OUT + SUM-Y (Y follows OUT through the refresh switch); low gain SUM-OUT + Y-OUT (Y is SUM); the test unit's bottom plate to SUM, beside the unit |
| a_ota | benches/model/ac.sp | the drawn core's OTA open-loop gain at 1 Hz with the CTIA held by a DC servo at 0.5, 0.65 and 0.8 V (the high-gain injection's span): 1 / A is their mean |
| c_in_high, c_in_low | ac.sp | SUM's capacitance at 100 kHz with the CTIA at AC ground, less the feedback capacitance |
| ped0, ped1, ped2, tau_sh | benches/model/sh.sp | the S/H from a source (10 kOhm, 1 pF) at seven levels 0.3 to 1.5 V: the held level 0.3 us after SH falls less the tracked level 10 ns before, a quadratic about v_ref0; tau_sh: the hold node's 5% settling after each level step over ln 20 |
| g_buf, v_obuf, tau_buf | sh.sp | the buffer output against the hold node 0.75 us after each SH fall (a line); tau_buf: the output's 5% settling after each level step over ln 20 (it slews and rings a little) |
| sigma_high, sigma_low | benches/model/noise.sp | .noise of each range at the buffer output, 1 kHz to 1 GHz, S/H tracking (the integrate configuration held at DC by 1 GH across SUM and the CTIA), plus kT/C_h with C_h = 5 C_unit |

Then it runs the function frames (benches/function.sp, the function row's own deck and stimuli) on the transistors
and the same stimuli on the model (Icarus, noise off; benches/model/frames_tb.sv drives the pins from the stimulus
file and writes a table like ngspice's), measures both tables with the same code (houlux.measure.frames), and
prints each range's two charge gains (V/pC) and `gain_err_pct`, the worse range's |model / transistors - 1|. The
row model_agreement holds that to 1% at every corner. Last, benches/model/gate.sp compares the model with the
transistors on a VREF step and on LOWG edges inside the gate (below). The ac deck also prints each servo's CTIA
level, and the bench fails if one settled more than 1 mV from its aim (a servo that found another operating point
measures another circuit). No result is shared with another bench, and nothing is cached: each figure comes from
a simulation that the bench ran at that corner.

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
result and the model's error), the same for `lowg_rise`, and `lowg_fall_move_tran_mv` / `_model_mv` (the CTIA's
move across the edge, 0.05 us before to 0.45 us after), the same for `lowg_rise`. The bench fails if the model gives
no warning of either edge, or warns of a LOWG edge in the function frames. These figures hold no row; the bench
prints them at every corner.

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

Parameters of that run: g_vref_high 22.486, g_vref_low 2.0379 (vref.sp), q_lowg_fall +3.28 fC, q_lowg_rise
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

## Where it stops
- A LOWG edge with RST low is modelled as charge on the bank (above) and warned of; its charges are measured at
  one level, near reset, and the switches' channel charge depends a little on where SUM sits.
- Linear range only: the CTIA is not clipped at the top of its swing (the swing row, on transistors, gives
  1.07 V above reset at ss_cold); the buffer output is held within 0 and VDD.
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
