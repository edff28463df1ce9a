Design review: findings, severity, fix and the run that covers each
====================================================================

The plan's first review found twelve faults (R1 to R12); a second review of the plan found three cases (C1 to C3);
the review of the first build found five (D1 to D5). Each row gives the failing case, its severity, the fix (or
the reason for none), and the test or run that covers it, with its figure.

Severity: **high**, a locked row of the specification fails or a device is overstressed; **medium**, a row's
margin or a block budget erodes, or a figure misleads; **low**, documentation or measurement form only.

Runs named here: "the sign-off run" is ``signoff run signoff/houlux.toml`` of 2026-12-21 00:10 UTC on commit 7c89354 (README's results table: the
core extracted from ``layout/core.py``, capacitance only; the S/H, buffer and bias mirror schematic); "the core
run" is ``signoff run signoff/core.toml`` of the same commit (DRC, LVS, extraction, the core's own bench, extracted);
block benches are ``benches/blocks/run.sh CORNER DECK`` (schematic; results in ``benches/blocks/*.md``, crossings in
``doc/crossings.md``). Noise is a .noise estimate.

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

The second review's design changes against the plan, and what stands of them: the S/H went back to a
transmission gate (D1), so the plan's "no device beyond VDD on any terminal pair" holds without the bootstrap's
power-up pulse. C2 in detail: the low-gain result D_low is ~38 mV at VTEST 0.40 V; each injection result is the
difference of two samples, each with the hold capacitor's kT/C (0.10 mV rms at 85 C) and the buffer's output noise
(0.16 to 0.23 mV rms), so D_low carries ~0.45 mV rms, ~1.2% of itself, before the OTA's own noise; averaging 1024
frames of each kind brings the ratio's noise to ~0.04% rms. That is a rule for the sequencer, which is not built yet.
