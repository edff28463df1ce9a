Design review: findings, severity, fix and the run that covers each
====================================================================

The plan's first review found twelve faults (R1 to R12); a second review of the plan found three cases (C1 to C3);
the review of the first build found five (D1 to D5); the plan's second version found two (S1, S2); the model's and the sequencer's runs gave M1 to M4 and L1, L2; the review of the signed-off build (netlists, benches, the drawn core's GDS, the model and the sequencer, read and probed with short runs) found twelve (E1 to E12), and the plan's third version five (T1 to T5: T3 closes with E1, the others with the modes and the four-channel version, open until those are built); the review of the every-code build (the OTA and its boosters at every code, the buffer and the noise row, the model and the sequencer, read and probed with short runs) found eleven (G1 to G11), and the plan's fourth version five (V1 to V5: V1, V4 and V5 close here; V2 and V3 stay open for the macro and the quad). Each row gives the failing case, its severity, the fix (or
the reason for none), and the test or run that covers it, with its figure.

Severity: **high**, a locked row of the specification fails or a device is overstressed; **medium**, a row's
margin or a block budget erodes, or a figure misleads; **low**, documentation or measurement form only. The review of
the signed-off build called each of E1 to E12 serious or minor; its serious ones are high here (the IP fails at a
code, a pin or a command that a chip team would use), its minor ones medium or low by the scale above.

Runs named here. R1 to R12, C1 to C3 and D1 to D5: "the sign-off run" is ``signoff run signoff/houlux.toml`` of
2026-12-21 00:10 UTC on commit 7c89354 (the core extracted from ``layout/core.py``, capacitance only; the S/H, buffer
and bias mirror schematic; transients with a 2 ns step cap); "the core run" is ``signoff run signoff/core.toml`` of
the same commit. S1, S2, M1 to M4, L1 and L2: "the sign-off run" is ``signoff run signoff/houlux.toml`` of
2026-12-21 01:54 UTC on commit c2ab879 (SIGNOFF PASS; README's results table; the same netlists, whole-channel
transients with a 20 ns step cap, doc/benches.md). Block benches are ``benches/blocks/run.sh CORNER DECK``
(schematic; results in ``benches/blocks/*.md``, crossings in ``doc/crossings.md``). Noise is a .noise estimate.
E1 to E12 and T1 to T5: "the sign-off run" is ``signoff run signoff/houlux.toml`` of 2026-12-21 05:50 UTC on the tree
of commit 49e3b31 (SIGNOFF PASS; README's results table; the core extracted from the redrawn ``layout/core.py``, the
S/H, buffer and bias mirror schematic), and the core run ``signoff run signoff/core.toml`` of 06:09 UTC on the same
tree (SIGNOFF PASS). G1 to G11 and V1 to V5: "README's results table" is ``signoff run signoff/houlux.toml`` in the
CI run of commit 9a1b3c8 on a clean clone (2026-12-21 11:53 to 12:17 UTC, SIGNOFF PASS: spec 36 of 36, faults 3 of
3; the run of commit df7b4ed before it gave the same figures and failed only on a stale fault patch, doc/failures.md
96), and the core run ``signoff run signoff/core.toml`` of the same CI run (SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it, and its figure
   * - R1
     - High-gain frame sampled while the loop moves and light flows (sample 1 at 100 ns): high gain 6 to 11% low, ratio ~6% off.
     - high
     - Light only between settled samples: sample 1 at 2.0 us, the pulse from 2.5 us, sample 2 2.0 us after it (benches/frames.py).
     - function and ratio benches, sign-off run (extracted): function 0.47% at tt, 0.57% worst (ff_hot, limit 3%); ratio 0.093% worst. ota_step tau_h 159 to 216 ns over the locked corners, <= 217 ns at the crossings (budget 250).
   * - R2
     - Rising injection's pre-step unsettled by sample 1; a TEST edge before the reset switch opens loses its charge.
     - high
     - Injection frames keep the normal sample times; the pre-step comes 0.1 us after RST falls.
     - ratio bench printing falling and rising results per range, sign-off run: tt 401.14 / -401.06 mV (high) and 19.097 / -19.100 mV (low); within 0.064% (high, ff_hot) and 0.057% (low, ss_hot) of each other at the four corners.
   * - R3
     - Function reference charge taken over the wrong window (-5% by construction).
     - medium
     - The reference is the photocurrent's integral between the two samples (houlux/measure.py).
     - pytest: test_function_charge_is_the_pulse_between_samples, test_wrong_unit_capacitance_moves_the_error.
   * - R4
     - Transmission gates passing 0.8 to 1.2 V at ss_cold have a dead band.
     - high
     - Bank: both switches that carry signal charge sit at SUM (~0.40 V, NMOS); the refresh gate Y-OUT carries none. S/H: a transmission gate sized for the dead band (D1).
     - bank_switches at ss_cold: reset 1.46 kOhm, range 1.21 kOhm at 0.40 V (budget 5 kOhm); sh_track: S/H R_on 97 kOhm worst (ss_cold, 0.95 V), settling to 0.1 mV in 472 ns (budget 1 us).
   * - R5
     - Buffer input pairs starve at 1.71 V, ss, -20 C: loop gain collapses mid-range.
     - high
     - Body-tied pairs in weak inversion; one tail steered between the pairs (C1).
     - buffer_gain: 86.6 dB worst over 0.3 to 1.5 V at ss_cold, 78.0 dB at the crossing ff_lowv_hot (budget 60 dB); linearity row 0.011% at ss_cold (sign-off run).
   * - R6
     - gm/Id of 25 assumed; tau_h too long for the frame.
     - medium
     - gm/Id ~ 18 budgeted, C_h 0.5 pF, windows of >= 8 tau_h.
     - ota_step (third cut): tau_h 195 ns at ss_hot, 216 ns at ff_hot (budget 250); the core's own bench (extracted): high-gain 0.4 V step settles to 0.1% in 0.88 to 1.05 us, within the 2 us window.
   * - R7
     - Integrating loops have no DC path in the stability bench: Tian's probe keeps a railed operating point.
     - high
     - A 1 GH inductor across unit 0 holds DC (1 Ohm at the reset level; 1 GOhm and 0.5 nA at mid-scale); sweep from 1 kHz.
     - stability bench (schematic OTA loop, D5), sign-off run: worst reset 76.1, high gain 81.0, low gain 79.4, buffer 77.2 deg (ff_hot; limit 55).
   * - R8
     - Noise charge gain read through the VTEST pin's 1 kOhm / 10 nF: noise overstated up to 6x.
     - medium
     - Gain read at the pin node at 1 kHz; the total counts 4 kT/C_h (conservative, said so).
     - noise bench, sign-off run (extracted core), tt 85 C: 1.6055 uV/e-, v_out 830 uV, hold term 141 uV: 736 e-; 738 e- worst (ss_cold, ss_hot; limit 1000).
   * - R9
     - Power budget counted the OTA's bias twice.
     - low
     - IB_OTA = 0.5 uA x (1 + TRIM), x8 inside the OTA.
     - power bench, sign-off run: 90.9 uW at TRIM 3 (48.5 at 0, 146.6 at 7; limit 160 at the default code).
   * - R10
     - OTA gain of 80 dB up to 1.45 V not reachable, and not needed there.
     - medium
     - >= 80 dB from the reset level to reset + 0.8 V at every corner, >= 50 dB to 1.45 V at ss_cold.
     - ota_gain (third cut): 86.1 dB worst over 0.40 to 1.20 V (ss_hot), 85.8 dB at the crossing fs_hot; 61.6 dB at 1.45 V at ss_cold.
   * - R11
     - The stretch frame could not re-acquire sample 1 before a 0.5 us gate.
     - low
     - The 0.5 us pulse sits in the normal frame.
     - linearity_fast (stretch), sign-off run: 0.056% of 1.0 V worst (ss_hot).
   * - R12
     - Swing read from a ramp's dV/dt with current flowing.
     - medium
     - A staircase of equal settled packets in one gate; the reference steps near reset + 0.3 V.
     - swing bench at ss_cold, sign-off run: 1.066 V (limit 1.0); the next step, from 1.066 V, is 1.27% short (post.log).
   * - C1
     - The buffer's two input pairs hand over inside the injection's span, and their offsets differ under mismatch.
     - high
     - One tail steered from the PMOS to the NMOS pair above ~0.9 V, so one pair alone serves the reset level and the injection span; kept as the project row ratio_match_mismatch.
     - ratio_match_mismatch (10 fixed-seed samples of the whole channel at tt, extracted core), sign-off run: 0.076% worst (limit 0.5).
   * - C2
     - One injection measurement is too noisy for a 0.5% ratio (~1.2% rms of D_low a frame pair).
     - medium
     - Not built yet: the sequencer averages 1024 frames of each injection kind in each range (signoff/pending: sequencer); the ratio budget carries 0.05% rms of noise.
     - noise bench hold term 141 uV at 85 C (sign-off run); buffer_step output noise 161 to 227 uV (locked corners and crossings). The averaging has no run yet.
   * - C3
     - The swing measurement reported the last good step above a bad region.
     - medium
     - houlux.measure.swing scans up from reset and stops at the first step outside 1%.
     - pytest: test_swing_stops_at_first_bad_step_even_if_later_steps_recover, test_swing_two_bad_steps_in_both_orders, test_swing_compression_at_the_top.
   * - D1
     - The bootstrapped NMOS S/H put up to 2.8 V across two gate oxides (1.8 V devices) at every hold edge, and needed an SH pulse after power-up; the specification asks for a transmission gate.
     - high
     - A transmission gate (NMOS W 1.5, PMOS W 3, L 0.15) with half-size dummies driven by the opposite phase, gate drives made inside and swinging rail to rail, onto 5 MIM units (doc/sh.md). The power-up SH pulse is gone from the stimuli and the docs.
     - sh_track and sh_frame at the four locked corners and seven crossings (benches/blocks/sh.md): settling to 0.1 mV in 472 ns worst (1 us allowed, 0.3 to 1.5 V); pedestal 0.041 mV off its own line over 0.4 to 1.4 V (ff_hot; budget 0.1); largest voltage across any terminal pair 1.772 V at ss_cold (VDD + 0.1 = 1.81) and 1.921 V at ff_hot (1.99). Whole channel, sign-off run: ratio 0.093% worst, function 0.57% worst.
   * - D2
     - Noise held with 14% margin on the schematic (864 e-) and must hold on the extracted core; the 650 e- stretch row missed; the OTA's NMOS sinks gave ~67% of the output noise.
     - medium
     - Three recorded attempts on the OTA (doc/failures.md 20 to 22): narrower sinks at the same area, a higher fold level, 2 uA cascode branches (sinks W 18 / L 8 at 10 uA). The noise bench prints the breakdown by device, thermal and flicker apart. The stretch row stays not met: the sinks' Vdsat is bounded by the fold level, which the reset level bounds.
     - noise bench, sign-off run (extracted core, 85 C): 736 e- at tt, 738 e- worst (limit 1000; stretch 650 not met); schematic 697 e- at tt (was 853). Breakdown at tt, 85 C (post.log): sinks 23% + 23% thermal, 4% + 4% flicker; input pair 9% + 7% thermal; PMOS tops 4% + 4%.
   * - D3
     - The ratio row ran only at VTEST = 0.40 V, where the low-gain result is 19 mV, though the specification allows any step up to 0.4 V.
     - medium
     - A project row: the ratio bench at VTEST = 0.20 V (benches/ratio_vtest020.sp), same limit and frames, every corner, no mismatch.
     - ratio_match_vtest020, sign-off run (extracted core): 0.128% worst (ff_hot; limit 0.5); 0.008% at tt.
   * - D4
     - The review's result was a Markdown table in docs/, without severity, beside a second documentation folder.
     - low
     - docs/ moved to doc/; this file replaces docs/review.md, with a severity for every row.
     - This file; the before-stop check of the repository's layout (doc/ only).
   * - D5
     - Once the core is drawn, the stability bench can no longer break the OTA loop inside it.
     - medium
     - benches/stability.sp includes ota.sp, bank.sp and testunit.sp itself (it says so) and its rows are marked schematic; the drawn loop is shown by the core's own bench on the extracted core.
     - stability rows, sign-off run (schematic): worst 76.1 / 81.0 / 79.4 deg. The core run (extracted), tt: overshoot 0.17% (reset), 0% (high), 0.00002% (low); settling to 0.1% of the step in 875 ns (reset), 968 ns (high, 0.4 V step), 196 ns (low); worst 0.36% overshoot and 1.05 us settling at ff_hot.
   * - S1
     - The sequencer bench's good-channel case held to 0.05% of the model's ratio: after 1024 pairs the ratio's noise is ~0.041% rms, so a correct sequencer fails about one seed in five; with the model's noise off, ADC rounding alone moves D_low by up to 1.2%.
     - medium
     - The case checks D_high / D_low within 0.2% (about 4 sigma) of the model's own ratio (``ideal_ratio()``), with the model's noise on (it dithers the ADC); the spread over 100 seeds is a make target recorded against the 0.05% target.
     - Sequencer bench (model, tt parameters), sign-off run: failures 0, good channel -0.067% at seed 1; seeds 2 to 11 (doc/sequencer.md): -0.0003% to +0.088%. ``make model-records`` (doc/model_records.md, model): 100 seeds, rms 0.0465% about the model's ratio (target 0.05%).
   * - S2
     - TRIM 0 with the fixed frame: a quarter of the bias makes tau_h ~0.7 us, so the rising frame's pre-step is far from settled by sample 1.
     - high
     - The sequencer's pace input stretches the frame table by 2^pace; tau_h measured at every code through the bias mirror, and the pace chosen to hold 8 tau_h (plus 3 sigma of mismatch) in the shortest window at the worst corner: TRIM 0 pace 2, TRIM 1 and 2 pace 1, TRIM 3 to 7 pace 0 (doc/trim.md). The plan put TRIM 2 at pace 0; at pace 0 it holds only 6.7 tau_h at ff_hot. A project row runs the ratio bench at TRIM 0 with the stretched frame at every corner.
     - ota_trim block bench (schematic): tau_h at TRIM 0 720 ns (tt), 688 ns (ss_hot), 769 ns worst (ff_hot). ratio_match_trim0, sign-off run (extracted): 0.022% (tt), 0.017% (ss_cold), 0.034% (ss_hot), 0.147% (ff_hot); limit 0.5. At pace 0 (scratch run, not kept) 0.439% at tt and 0.352% at ff_hot, so the plan's ~1.2% was not reproduced, but the margin was thin.
   * - M1
     - Does the real-number model agree with the transistors on each range's charge gain at every corner (the row model_agreement)?
     - high
     - The model bench takes C_unit, the drawn feedback parasitics, the OTA's gain in the drawn core, SUM's capacitance, each range's settling, the S/H's pedestal, the buffer's gain and offset and each range's noise from block benches at the corner, then runs the function frames on both (doc/model.md).
     - model_agreement, sign-off run (model against extracted): 0.077% (tt), 0.029% (ss_cold), 0.099% (ss_hot), 0.106% (ff_hot); limit 1. Planted fault bank_unit_on_out (a low-gain unit on OUT, 20 of 21 working): 4.67% at tt in a scratch run of the patched copy, and caught by the sign-off run's faults check (3 of 3 faults caught).
   * - M2
     - A first-order fit of the reset loop's tail read tau_r = 601 ns, from a ~1 mV doublet that follows a settling of tens of ns; the S/H's and buffer's tails ring at ff_hot and left a first-order fit by a factor of 29.
     - low
     - The fit refuses a tail that departs from an exponential by more than 1.5x; tau_r, tau_sh and tau_buf come from the 5% settling time over ln 20 (they set how fast OUT follows between samples, not the held values).
     - pytest test_model.py (a ramp and a ringing step are refused); model bench at the four corners (tau_r 14 ns at tt).
   * - M3
     - The model cost 35 us of CPU a time step in Icarus: a 1024-pair calibration of both ranges would take 95 s, and the 100-seed record hours.
     - low
     - Exact closed-form updates at every event and step (first-order lags of a ramp and of exponentials), steps of 20, 40 and 160 ns as the stages near rest, none at rest.
     - Function frames' gains unchanged to 1e-6 of the fixed-step model; a calibration in ~21 s of CPU (``make model-records``).
   * - M4
     - TRIM 6 and 7 at 85 C: the high-gain loop's step falls 5.2% (TRIM 6) and 15.2% (TRIM 7) short at ss_hot, 3.6% (TRIM 7) at ff_hot: the OTA's fold level (Vgs(XM16) - Vgs(XM14), both trimmed) rises above the reset level and the output's NMOS cascode loses its headroom.
     - medium
     - Not fixed in that build: the fix (a fold reference from an untrimmed current) changes the drawn OTA and its pins. The datasheet gave high gain at TRIM 0 to 5; signoff/pending listed it. The review of the signed-off build found that locked rows fail there (E1, which closes it).
     - ota_trim block bench (schematic, benches/blocks/ota_trim.md): step_err_pct at TRIM 0 to 5 within 0.22% at every corner; at TRIM 6 and 7 as above.
   * - L1
     - Sequencer cases: a good channel, a start while busy, a stuck channel (VTEST held at 0 V), a ratio below and above the window, ADC codes at 0 and at 4095, a silent ADC, pace 2, a reset in mid-calibration; every frame's pins tick by tick against the table.
     - high
     - rtl/sequencer.sv as doc/sequencer.md; a missing adc_done after 24 ticks raises stuck and the frame keeps its timing, so a silent ADC cannot hang a calibration.
     - Sequencer bench (model), sign-off run: failures 0 over the eleven cases (each printed pass with its figures); reset test: unknown_outputs 0, reset_value_errors 0. Planted fault sequencer_window_reversed: failures 5 in a run of a patched copy, and caught by the sign-off run's faults check.
   * - L2
     - The routed sequencer must hold setup and hold at the kit's slow and fast corners with a 5% derate, routed with no violation.
     - high
     - flow/ over the stock OpenROAD flow: CORNERS slow fast, SDC read again after the clock tree (flow/post_cts.tcl), 0.1 ns hold uncertainty.
     - Flow bench, sign-off run: setup slack 13.65 ns (slow), hold slack 0.185 ns (fast), 0 route violations.
   * - E1
     - TRIM 6 and 7 at 85 C failed locked rows on the project's own decks with only the trim changed: at ss_hot the ratio read 0.602% (TRIM 6) and 2.225% (TRIM 7), function's high-gain error -5.65% at TRIM 7; the pace table accepted both codes. Cause: the boosters' fold level nbs = Vgs(XM16) - Vgs(XM14), both on the trimmed current, rose above the reset level (0.459 V at TRIM 7, ss_hot).
     - high
     - The boosters' fold reference made from IB_REF, a new untrimmed 2 uA output of the bias mirror (four unit cells), through its own XM16/XM14/XM15 (XM30..XM35); the sink diode stays trimmed under its own cascode; sinks W 30 / L 8 for 20 uA at TRIM 7 (Vdsat 0.226 V under a 0.308 V fold at ss_hot, 0.223 under 0.292 at ff_hot). High gain is offered at every code (datasheet); pending's blocks:trim_high_codes removed.
     - ota_trim and ota_gain_trim block benches (schematic, doc/trim.md): fold level the same within 1 mV over the eight codes at each corner; on the committed OTA (runs ending 2026-12-21 08:23 and 08:37 UTC) OTA gain >= 84.6 dB over OUT 0.40..1.20 V at every code and corner (budget 80), closed-loop step within 0.083% at every code. Project rows ratio_match_trim7 and function_trim7 at every corner, and ratio_match_trim0, in the sign-off run: ratio_match_trim7 0.0040 to 0.033% (ff_hot), function_trim7 0.40 to 0.56% (ff_hot), ratio_match_trim0 0.011 to 0.108% (ff_hot).
   * - E2
     - The model gave a VREF change during the gate unit gain; the transistors give it the noise gain: a +10 mV VREF step between the samples read 223.7 mV on the transistors and 10.0 mV in the model in high gain (20.33 against 10.01 mV in low gain).
     - high
     - benches/model/vref.sp measures dOUT/dVREF in each range at the corner (.ac at 10 kHz, integrate configuration: 22.486 high, 2.0379 low at tt, extracted); the parameter file carries g_vref_high and g_vref_low, and the model applies them with RST low.
     - Model bench's gate.sp (a +10 mV VREF step between the samples, transistors and model on one stimulus): vref_step_err_pct 0.012 to 0.18% (ff_hot) over the four corners; pytest test_vref_step_in_the_gate_has_the_ranges_gain[high/low] on the committed tt parameters.
   * - E3
     - LOWG changed with RST low was neither modelled nor warned: a falling LOWG mid-gate read 0.669 V on the transistors and 1.800 V in the model (its CTIA at 4.34 V).
     - high
     - The model warns on any LOWG edge with RST low (none when RST rises on the same edge); on a falling edge unit 0 keeps its charge and the range switch's measured charge q_lowg_fall is added (the transistors jump ~+30 mV, not continuous as first assumed); on a rising edge unit 0's charge is shared over the 21 units less Y's extracted capacitance, plus q_lowg_rise (doc/model.md).
     - Model bench's gate.sp: lowg_fall_err_mv and lowg_rise_err_mv 0.05 to 0.36 mV (falling) and 0.15 to 0.96 mV (rising, ff_hot) on results of 70 to 272 mV, over the four corners; pytest test_lowg_* (both edges, and no warning when RST rises with LOWG).
   * - E4
     - blocks:buffer_settling said "out of reach after three recorded attempts", but those attempts were on the first-cut buffer, before the steering redesign; the current buffer had one scratch run, no noise breakdown, and doc/crossings.md named a mend never tried.
     - medium
     - Three recorded attempts on the steering buffer (doc/failures.md 73 to 75) and a noise breakdown by device (benches/blocks/buffer_noise.sp). The third cut stands: PMOS tail 4 uA, Miller 1.2 pF, NMOS tail mirror 9/16, fold sources and cascode biases back in saturation, the NMOS pair's bodies on VSS. Settling and the 1 V recovery are met; the output noise (198 to 240 uV against ~130) and the supply (19.3 to 20.2 uA against ~15) are not, and stay in signoff/pending (blocks:buffer_noise) with those attempts.
     - Block benches buffer_step, buffer_gain, buffer_noise at the four corners and ff_lowv_hot (schematic, benches/blocks/buffer.md, runs of 2026-12-21): settling 154 to 276 ns (budget 300), recovery 651 to 891 ns (budget 1 us), margin 64.1 deg or more, open-loop gain 81.7 dB or more, slope error within 0.13 mV/V; the largest noise sources are the mirror loads (33% thermal, 20% flicker at tt). Row pm_buffer in the sign-off run: pm_buffer 63.4 deg worst (ff_hot, the 1.4 V case), 72.0 deg at tt; pm_low_gain 74.4 deg worst (ss_cold).
   * - E5
     - The two gain boosters are loops that no bench showed: a Tian probe at each booster's output read 40 to 46 deg on the schematic core and 53.4 to 58.6 deg on the extracted core at tt (31.6 to 50.1 deg in this project's own bench on the schematic, tt, before the fix).
     - high
     - A MOS capacitor on each booster output (XMC1, XMC2: nfet W 3 / L 3, ~0.08 pF): crossover 7..13 MHz, under the folding node's pole; the boosters' tails follow the trim, so the margin holds at every code (74.4 deg or more at TRIM 0, 59.9 at TRIM 7, schematic, four corners).
     - houlux/boosters.py (bench boosters): each booster's loop broken at its output, in reset and in high gain (reset level and mid-scale), on the schematic and the extracted core; project rows pm_booster_schematic and pm_booster_extracted (>= 55 deg, every corner): schematic 67.3 deg worst (ss_cold), extracted 72.0 deg worst (ss_cold).
   * - E6
     - pm_buffer never put the buffer's input above 0.9 V, so the NMOS pair's region was unjudged (the block bench's lowest margin is there: 73.2 deg at 1.40 V, ff_hot).
     - medium
     - A seventh stability case: low gain, 1 nA into SUM through 1 GOhm across unit 0, so the CTIA, the hold node and the buffer's input sit at VREF + 1.0 V (1.4 V); pm_buffer is the worst of the seven cases, pm_low_gain of the three low-gain cases.
     - stability bench, sign-off run: pm_buffer 63.4 deg worst (ff_hot, the 1.4 V case), 72.0 deg at tt; pm_low_gain 74.4 deg worst (ss_cold).
   * - E7
     - The noise figure was read after the buffer's 2 MHz closed loop, but the S/H holds what is on C_h: at ss_hot the tracked hold node carried 842 uV against 726 uV at OUT (~885 e- against the 738 e- printed); doc/benches.md's "already holds one kT/C_h" was not what the S/H switches give (4.9 uV).
     - medium
     - The noise bench runs .noise at the hold node in track and at OUT; the estimate is sqrt(2 (v_hold^2 + v_buffer^2) + 2 kT/C_h) through the charge gain, with the buffer's own noise its devices' share at OUT (houlux.measure.noise_electrons, tested); it prints the parts. doc/benches.md corrected: the S/H switches give ~5 uV at OUT and 22 to 25 uV at the hold node.
     - Noise row, sign-off run (extracted, 85 C): 894.6 e- at tt, 921.3 e- at ss_hot, 870.8 e- at ff_hot (limit 1000): the hold node gives 848 to 885 e-, the buffer 182 to 238 e-, the hold capacitor's 2 kT/C_h 82 to 94 e-. On the same schematic circuits the old reading gave 707 e- against 863 e- by this one (tt).
   * - E8
     - The sequencer timed out an ADC at 23 clocks after adc_convert where doc/sequencer.md says 24: an ADC chosen to the document failed every calibration.
     - medium
     - 24 ticks, as documented; each code's range and sign latched when adc_convert goes out, and the window waits one more cycle for the last code (busy (28 + 640 FRAMES) 2^pace + 33 cycles; 136 registers).
     - Sequencer bench: adc_at_limit and adc_past_limit cases at pace 0 and 1 (failures 0; 7 on the old RTL); flow bench setup slack 16.69 ns, hold slack 0.166 ns, 0 route violations.
   * - E9
     - tests/run_sequencer.sh ran the model from committed parameters that CI did not remake; nothing failed if they drifted.
     - low
     - The sequencer bench makes the model's tt parameters itself (the model bench's parameter step through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), fails naming every parameter that differs from tests/cases/channel_model_tt.params beyond its printed precision, and runs the sequencer on the fresh ones.
     - Sign-off run's sequencer bench: parameters equal, failures 0. In the helper's runs it named 25 parameters against the old file and 19 after a buffer revision.
   * - E10
     - Drawn core: SUM's met2 had no cover over 71 um outside the array (a met3 wire crossing it, edged during the gate, puts 560 to 1000 e- on SUM); no guard ring round the input pair's wells (7.1 to 8.0 um from the RST and TEST inverters); the f1 and f2 met3 columns crossed the lower quad row over the other side's gates (PD-f1 0.935 fF, VREF-f2 0.691 fF, f1 69.5 fF against f2 59.2 fF); unit 0 alone had a full-width OUT bridge (13.84 um of top-plate edge against 3.29 um on average).
     - medium
     - A VSS met3 strap over and a VSS met1 floor under SUM and its shields, from the OTA to the dummy ring; a p-tap VSS guard ring round the OTA; the columns that join two double rows kept left of the quad, and the pair channel's tracks in mirrored order with an empty track between f1 and f2; unit 0 joined by two 1.37 um bridges like the others (doc/core_layout.md).
     - ``signoff run signoff/core.toml`` (SIGNOFF PASS, extracted), read by layout/figures.py: SUM bare 0.1 um above and 2.7 um below (was 71.1 / 71.1); PD-f1 0.486 fF; VREF-f2 0.906 fF (up from 0.691: both sides now cross the same tracks, VREF is a decoupled DC pin); f1 66.9 against f2 62.1 fF; unit 0's edge 2.74 um against 2.73 um on average. core_ratio_match: 0.00083% at tt, 0.00079% at ss_cold, 0.035% at ff_hot.
   * - E11
     - doc/benches.md's claim that the 20 ns step cap moves the ratio by at most 0.02% rested on tt alone.
     - low
     - The ratio bench run at ff_hot once with each cap, recorded in doc/benches.md.
     - ``signoff sim signoff/houlux.toml ratio --corner ff_hot --samples 0`` on commit 5bcf982 (extracted), 2026-12-21 04:25 and 04:27 UTC: match_err_pct 0.0926 (2 ns) against 0.0848 (20 ns), d_low_mv 38.206 / 38.203: 0.008% of the ratio.
   * - E12
     - The README's first command failed on a fresh clone: ``make typical`` needed build/layout/core.gds and did not make it (every row "not measured").
     - high
     - The Makefile has a file target for build/layout/core.gds (remade when missing or older than ``layout/*.py``); typical, signoff, model-params and layout-png depend on it; ``make layout`` and ``make test`` always draw (a planted layout fault's build runs ``make layout`` on a patched copy).
     - ``make typical`` in a fresh clone of commit eb91083 with an empty HOME (2026-12-21 06:14 UTC): it installed numpy and pytest, drew the core, and ran function, ratio and power at tt (extracted core) in 61 s: function 0.477%, ratio_match 0.028%, power 104.6 uW, ratio_match_trim7 0.0081%, function_trim7 0.477%, every row met.
   * - T1
     - Skim search at 6 uA (coarse) and 0.8 uA (fine): a trial 1.9 uA short or 0.14 uA over rails OUT before sample 1, so the CDS result cannot decide it (the plan's third version).
     - high
     - Open: the skim search is part of the modes (not built yet). The plan decides each trial on sample 2 against the reset level read during reset.
     - Open until the modes are built: the sequencer bench's search cases on the model at 0.8 uA and 6 uA.
   * - T2
     - Ambient in high gain at pace 1 to 3, and an ambient that falls 0.25% between frames: a 4 nA step over a 13 to 52 us gate is 52 to 208 fC against a 100 fC range; a residual aimed at 0 clips (~6%).
     - high
     - Open: fine step 2 nA, high gain with ambient at pace 0 and 1 only, residual aimed 2 steps above zero, ambient frames on both sides of the LED frame (the plan).
     - Open until the modes are built: ambient_high at every corner; the datasheet's mode table.
   * - T3
     - Fold reference moved by putting XM16 alone on a fixed current: nbs then falls with the trim (0.39 V at TRIM 0, ss_hot; 28 mV across the NMOS cascode at the reset level).
     - high
     - Closed with E1: the boosters' own chain on IB_REF (XM16, XM14 and XM15 again), the sink diode trimmed.
     - As E1: ota_trim at every code at the four corners (fold level within 1 mV over the codes), ratio_match_trim0 and ratio_match_trim7, function_trim7.
   * - T4
     - LN with 1.0 pF against a 600 e- row: by the corrected estimate (E7), ~235 e- does not scale with the load, so 1.0 pF gives ~650 to 660 e- at best.
     - high
     - Open: LN switches 1.5 pF, two paces slower at TRIM 3, row at 650 e- (the plan's modes).
     - Open until the modes are built: noise_low_noise at 85 C on the extracted core; ratio_match_ln.
   * - T5
     - The four-channel crosstalk budget set in low gain (0.5 mV): the same coupling moves a dark high-gain neighbour by 10.5 mV (~6,600 e-).
     - high
     - Open: budget in high gain, <= 50 aF into PD or SUM from another channel's OUT, hold or CTIA output, grounded pins between PD and OUT pins (the plan's four-channel version).
     - Open until the four-channel version is drawn: its extracted layout in high gain at every corner.
   * - G1
     - The OTA's low-gain loop at TRIM 7: stability case 5 (low gain, OUT 0.90 V) at ss_cold read 53.9 deg (limit 55), the reset loop 60.8 to 62.3 deg at the four corners; the boosters' loops, compensated for TRIM 3, crossed at 20 to 22 MHz at TRIM 7, on the OTA's own crossover.
     - high
     - XMC1, XMC2 W 3 / L 3 -> W 7 / L 7 (0.37 pF): the boosters' doublet at 5.5 to 5.7 MHz (schematic) and 4.6 to 4.8 MHz (extracted) at TRIM 7, ss_cold, about twice the high-gain crossover (2.33 MHz) and a quarter of the low-gain one (19.7 MHz); the tails still follow the trim, so the doublet scales with the code as the crossovers do (doc/ota.md, "Every code"; doc/failures.md 79). Project rows pm_reset_trim07, pm_high_gain_trim07, pm_low_gain_trim07, pm_booster_schematic_trim07 and pm_booster_extracted_trim07; the boosters bench gained a low-gain case and OUT 1.40 V cases.
     - stability at TRIM 0 and 7 at the four corners (schematic; ``signoff sim signoff/houlux.toml stability --corner C --at trim=T --schematic``, runs ending 2026-12-21 08:17 to 08:27 UTC): pm_reset 61.9 deg worst (TRIM 7, ss_cold; was 60.8), pm_low 62.7 (TRIM 7, ss_cold; was 53.9), pm_high 83.0 (TRIM 7, ff_hot); the boosters at TRIM 7, ss_cold: 83.7 deg schematic, 82.9 extracted (08:22 UTC). The sign-off run's rows pm_reset_trim07, pm_high_gain_trim07, pm_low_gain_trim07, pm_booster_*_trim07: README's results table.
   * - G2
     - At TRIM 7 the PMOS cascode XM13 in triode at the top of the swing: at ss_cold, OUT 1.40 V, 58 mV across it against a 94 mV Vdsat, the OTA's gain 63.5 dB (56.0 at 1.45 V) against 80.1 (64.5) at TRIM 3; about a 1.5% high-gain step error at 1.40 V.
     - high
     - XM19 W 3 -> 8 (L 4), sized for TRIM 7: the tops' Vsd no longer runs 135 mV above their Vdsat at TRIM 7 (the self-cascode XM18/XM19 still follows the trim, so TRIM 0 keeps its tops saturated; a bias on IB_REF would have moved the fault to TRIM 0: doc/failures.md 80). ota_gain_trim reaches 1.40 and 1.45 V and prints each cascode's and top's Vsd and Vdsat. Project row linear_swing_trim07 (the swing row at TRIM 0 and 7, ss_cold).
     - ota_gain_trim at the four corners (schematic, runs ending 2026-12-21 08:23 UTC): at TRIM 7, ss_cold, 76.9 dB at 1.40 V and 63.9 dB at 1.45 V (budget >= 50 at 1.45 V); worst over OUT 0.40 to 1.20 V and every code 84.6 dB (ss_cold, TRIM 0; budget 80). linear_swing_trim07 at ss_cold: 1.150 V (TRIM 0), 1.066 V (TRIM 7) (``signoff sim ... swing --corner ss_cold --at trim=T``, 08:28 UTC, extracted core); the sign-off run's row: README's results table.
   * - G10
     - Comments against the simulation: XMC1/XMC2 said ~0.08 pF (65.6 to 67.0 fF simulated); XM15 said 2 uA against 10 uA at every code; XM20/XM25 said ~1.2 uA (1 uA); the sink bias said it sees the sinks' Vds (XM15's drain sits at nbs, the sinks' at nbr).
     - low
     - Comments now give the simulated figures (XMC 0.37 pF at 0.9 V, tt; XM15 IB_OTA against 5 IB_OTA; the tails 1 uA at TRIM 3); the sink bias's comment names nbs and nbr and doc/ota.md gives the sinks' current error over the codes.
     - ota_gain_trim's sink_err_pct (schematic, runs ending 08:23 UTC): the sinks carry 5 IB_OTA +5.2% (TRIM 0) to +1.2% (TRIM 7) at tt, +8.1% to +2.6% at ss_cold, +5.5% to +2.0% at ss_hot, +2.8% to -0.04% at ff_hot. The MOS capacitor: a W 7 / L 7 nfet at 0.9 V, 367 fF (an AC deck at tt).
   * - G11
     - The noise row's charge gain was V(OUT)/V(VTEST) over a schematic MIM unit, so extra extracted coupling from the test unit to SUM raised the gain and lowered the electrons; houlux/model.py typed HOLD_UNITS = 5.
     - medium
     - benches/noise.sp reads the charge gain at the detector (an AC current from the photodiode's own source: V(OUT) x 2 pi f / I) and prints the test unit's charge per volt as the channel sees it (c_test_eff_ff); the model bench reads the hold capacitor's units from the sh subcircuit of the netlist.
     - stability at TRIM 0 and 7 at the four corners (schematic; ``signoff sim signoff/houlux.toml stability --corner C --at trim=T --schematic``, runs ending 2026-12-21 08:17 to 08:27 UTC): pm_reset 61.9 deg worst (TRIM 7, ss_cold; was 60.8), pm_low 62.7 (TRIM 7, ss_cold; was 53.9), pm_high 83.0 (TRIM 7, ff_hot); the boosters at TRIM 7, ss_cold: 83.7 deg schematic, 82.9 extracted (08:22 UTC). The sign-off run's rows pm_reset_trim07, pm_high_gain_trim07, pm_low_gain_trim07, pm_booster_*_trim07: README's results table.1
   * - G3
     - Every bench loaded OUT with a permanent 2 pF, so no bench switched the ADC's sampling capacitor onto OUT and no document said when an ADC may connect: a 1 kOhm switch onto 2 pF at another level, closed 0.3 us after the hold edge, kicked the hold node 32 mV through the buffer's input pairs, OUT still 11.5 mV off 300 ns later (~7,000 e- in high gain).
     - high
     - The fixture's ADC is a sampling switch of kit transistors (a transmission gate, nfet 6 / 0.15 and pfet 12 / 0.15) onto 2 pF, emptied to VSS at the end of each conversion and reconnected then, at the ADC's limit (22 ticks after adc_convert), opened 5 ns after adc_convert (its aperture), driven from benches/frames.py's timing; every whole-channel row runs with it (noise, offset and stability hold it connected). A block bench (benches/blocks/adc_acquire.sp) sweeps the reconnect's lead before each SH fall; the datasheet gives the acquisition rule. The post-scripts read a paced frame's samples at 0.3 us x 2^pace (the ADC's instant).
     - The acquisition sweep at the four corners on the committed circuits (``benches/blocks/run.sh CORNER benches/blocks/adc_acquire.sp``, 2026-12-21 11:11 to 11:20 UTC, schematic): at the limit's leads, 2.1 and 3.1 us, the result is within 17 uV of the fixed load, which the rule asks for; shorter leads, swept before one SH fall at a time with the other at the limit, 35 uV at 0.8 us, 73 uV at 0.6 us. Whole-channel rows with the switched load (helper runs on the earlier buffer, extracted core): function 0.4775% at tt against 0.4774% with the fixed load, ratio_match 0.011% (tt), linear_swing 1.108 V (ss_cold); every whole-channel row of the sign-off run ran with it (README's results table).
   * - G4
     - signoff/pending's blocks:buffer_noise was untrue in three clauses: its three attempts aimed at settling and recovery, not at the devices that set the noise (the mirror loads, 52.6% of the power, and the fold sources, 17.4%); "~15 uA more" ignored the fold sources' floor above the NMOS tail; "near 5 pF" reached ~130 uV at tt only. The buffer took 202 to 238 e- of the noise row against the plan's 80.
     - high
     - Three recorded attempts aimed at the noise (doc/failures.md 89 to 93): the loads' area x2 (196 to 234 uV), the fold sources on their own higher-overdrive bias (189 to 230 uV), and, kept, a 2.74 pF Miller capacitor with a 10 uA tail, the fold current following the NMOS tail, a slew boost and a zero resistor that tracks the output device. Its first kept form dipped and overshot on large rising steps (0.2 V on a 0.4 V step at tt: a class-A output slower than its first stage; doc/failures.md 95); the output load is now capacitive class AB (XM16's gate coupled to x by a 1.9 pF MIM, held at IB at DC through triode NMOS), the zero resistor W 8.5. The pending row now says what each attempt gave, the next step's cost and the buffer's share of the noise row.
     - Block benches on the kept cut (schematic, 2026-12-21 11:11 to 11:20 UTC): output noise 98 to 132 uV at IN 0.40 V and 111 to 149 uV at 1.40 V (the third cut 198 to 240); settling 237 ns, recovery 862 ns, margin 73.7 deg worst; supply 24.4 to 26.0 uA at 0.40 V; rising steps of 0.4 and 1.0 V overshoot 0.55% at most (0.2 V on a 0.4 V step before the class-AB load). buffer_e at ss_hot 124.3 to 125.0 e- (TRIM 0, 3, 7). The budget stays unmet at the hot corners: signoff/pending blocks:buffer_noise, every clause from these runs.
   * - G5
     - The model never saturated: high gain, 1 uA for 2 us gave sample 2 = 1.800 V with the CTIA at 20.26 V; -1 uA gave 0.000 V at -19.4 V, with no warning.
     - high
     - The model bench measures where the extracted CTIA and OUT stop in a swing step of each sign at the corner (benches/model/steps.sp); rtl/channel_model.sv clamps there and warns once a gate when a charge passes them.
     - tests/test_model.py drives charges past both ends (both signs) and checks the clamp and the one warning a gate; the model bench at tt, ss_cold and ff_hot (helper runs of 2026-12-21, on a copy of commit ec86430 with the model's files): the CTIA stops at 1.800 V and 31 mV (tt), 1.71 V and 23 mV (ss_cold), 1.89 V and 42 mV (ff_hot). Project row model_full_swing (below, G9).
   * - G6
     - The sequencer bench's parameter check compared 10 significant digits: a 1e-9 relative change of VDD in the header moved nine parameters past it and failed the run.
     - high
     - A tolerance per parameter from its effect on OUT, far below the model's 1% budget: gain terms 1e-4 relative, levels 20 uV, switch charges, time constants and noise figures 1% (houlux/model.py); the message asks for the change to be judged before the file is remade.
     - A 1e-9 VDD change now passes (largest move tau_r, 0.12 of its tolerance); a bank of 20 working units of 21 fails it (g_vref_low +2.5%, 254 times its tolerance; q_lowg_rise, tau_r, tau_l, v_start_low too), and model_agreement reads 4.71% on it (doc/model.md).
   * - G7
     - No input of rtl/sequencer.sv was synchronised: adc_done loaded the 24-bit sums, so a SAR on its own clock raising it near an edge could leave a wrong sum unflagged; a start held high restarted the calibration each time it ended.
     - high
     - The ADC handshake is a level (adc_code and adc_done held from the end of a conversion to the next adc_convert); two-flop synchronisers on adc_done and start, start edge-detected, the code taken at adc_done's synchronised rising edge, done held to the next start. The frame table is unchanged and the ADC's documented limit falls from 24 to 22 ticks (datasheet, doc/sequencer.md); the fixture's reconnect follows it.
     - The sequencer bench's ADC runs on its own 43 ns clock at a seeded phase, its bus x outside the held window; new cases: the ADC at its limit at pace 0 and 1, and a held start; the old sequencer fails 7 of the cases; the planted window fault still fails it (9 failures). Reset test and flow rerun: rows logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route_violations in README's results table.
   * - G8
     - The model read x or z on RST, LOWG, SH and TEST as 0 (a floating RST gave an open, integrating gate with a plausible OUT), and never read VDD or VSS under USE_POWER_PINS.
     - high
     - A warning on x or z at a control pin after time 0, and OUT NaN while it lasts; under USE_POWER_PINS, VDD and VSS are real (volts) and OUT is NaN while VDD - VSS is outside 1.71 to 1.89 V.
     - tests/test_model.py: an x or z on RST, LOWG, SH or TEST warns once and leaves OUT NaN until the pin is known again; a supply stepped to 1.70 V and to 1.90 V gives no valid OUT (two warnings, two returns), 1.80 V and 1.71 V a valid one; pins known from time 0 give no warning.
   * - G9
     - vref_step_err_pct and lowg_fall_err_pct held no row, so their repairs could regress unseen; a charge near full swing was under no row.
     - medium
     - Project rows from the model bench: model_vref (<= 0.5%), model_lowg (<= 2 mV), model_full_swing (a charge to 0.9 of the swing in each range, <= 1%).
     - The model bench at tt, ss_cold and ff_hot (helper runs on a copy of commit ec86430 with the model's files): model_vref 0.016 / 0.012 / 0.181%, model_lowg 0.46 / 0.14 / 0.92 mV, model_full_swing 0.003 / 0.009 / 0.014%; on the committed tree at tt (``make model-params``, 11:14 UTC) model_agreement 0.030%. The sign-off run's rows at the four corners: README's results table.
   * - V1
     - CI's CPU: 109 CPU-minutes before this build, with the modes, three leaf configurations, the TRIM 0/7 rows, the macro and the quad each budgeted apart: about 250 against 150 when added up.
     - medium
     - One table summing to 180 CPU-minutes (the plan's "CI's cost"): every row at every code +10 net (the TRIM 0/7 rows about +20, paid in part by a cheaper model bench: one channel in five configurations for its AC deck, VREF folded into its noise deck, a 5 ns step cap on its steps deck); doc/benches.md prints each bench's minutes from the sign-off run (doc/results.py).
     - doc/benches.md's table of each bench's minutes in the sign-off run; the whole CI run of commit 9a1b3c8: 23 min 32 s on 8 cores, 148.8 CPU-minutes (under 180), against 109 before this build (this step's share was +10: the TRIM 0/7 rows and the booster bench's six cases cost more than the model bench's saving).
   * - V2
     - Inner channel of the quad dark in high gain, both neighbours in low gain at 0.9 of full scale: six ramping nets at 50 aF each give 2.7 mV against the 0.5 mV row.
     - high
     - Open: a coupling budget per victim, the sum of C_c x swing <= 25 aC (the plan's four-channel version).
     - Open until the quad is drawn: the coupling row summed per victim on the extracted quad; the crosstalk row.
   * - V3
     - The macro's LEF from Magic's ``lef write -hide`` with no metal on met5: a met5 wire over unit 0 puts ~0.2 fF on SUM.
     - high
     - Open: a VSS met5 plate over the core, the PD route and the S/H; every routing layer up to met5 obstructed (the plan's channel macro).
     - Open until the macro is drawn: the channel configuration's LEF check; the coupling row with a met5 route over the macro.
   * - V4
     - adc_done synchronised while the ADC's contract kept a one-cycle pulse: the code seen two cycles late, when no longer promised; a faster ADC's pulse could fall between two edges; T_DUE2 = 0 had no slack.
     - high
     - As G7: the handshake is a level, the limit counted from the synchronised edge, the documented limit 22 ticks (the frame table unchanged; datasheet, doc/sequencer.md).
     - As G7: the sequencer bench's ADC on its own clock at a seeded phase, its bus x outside the held window, cases at the limit at pace 0 and 1.
   * - V5
     - Power with this build's additions: TRIM 7 drew ~160 uW at tt already; a fixed tops' bias and the buffer's attempts take it higher.
     - medium
     - The power row stays at the default code, as the specification words it; the channel stays <= 135 uW at TRIM 3 (the buffer's attempts within +15 uA); the datasheet's trim table prints power per code and names each code above 160 uW (doc/results.py).
     - ``make trim-table`` (tt, schematic, each code at its pace, 2026-12-21 11:19 UTC): 116.5 uW at TRIM 3 (<= 135), 74.5 at TRIM 0, 170.6 at TRIM 7 (above 160 uW, named in the datasheet's trim table); the power row (TRIM 3, extracted) in README's results table.
   * - W1
     - Documents: OTA gain stated 91.8 dB (84.6 schematic, less drawn); acquisition figures beyond their conditions; no VTEST floor; light beyond the swing unstated.
     - medium
     - Each statement narrowed to the recorded runs, or added (datasheet).
     - The runs the datasheet names.

The second review's design changes against the plan, and what stands of them: the S/H went back to a
transmission gate (D1), so the plan's "no device beyond VDD on any terminal pair" holds without the bootstrap's
power-up pulse, for light within the swing (datasheet, "Light beyond the swing"). C2 in detail: the low-gain result D_low is ~38 mV at VTEST 0.40 V; each injection result is the
difference of two samples, each with the hold capacitor's kT/C (0.10 mV rms at 85 C) and the buffer's output noise
(0.16 to 0.23 mV rms), so D_low carries ~0.45 mV rms, ~1.2% of itself, before the OTA's own noise; averaging 1024
frames of each kind brings the ratio's noise to ~0.04% rms. That is a rule for the sequencer, which is not built yet.
