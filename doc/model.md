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
netlist). At the corner that signoff gives it, in its own run folder, it runs four decks through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST and reads the extracted core's capacitors:

| parameter | bench | how |
|---|---|---|
| c_unit | benches/model/steps.sp | one MIM unit of the bank's drawing, charge over a 1 V ramp |
| v_reset, v_start_high, v_start_low | steps.sp | the CTIA output in reset, and 2.9 us after each range's release |
| tau_h, tau_l | steps.sp | a 0.4 V falling injection in each range (S/H tracking): least-squares fit of ln(residual) between 20% and 0.5% of the step |
| tau_r | steps.sp | the reset loop: its 5% settling time over ln 20 (a ~1 mV doublet tail after it is left out) |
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
row model_agreement holds that to 1% at every corner. No result is shared with another bench, and nothing is
cached: each figure comes from a simulation that the bench ran at that corner.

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

## Where it stops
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
