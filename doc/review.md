# Design review: findings and the runs that close them

The plan's design review found twelve faults (R1 to R12) in its first version. Each row below names the run or
test that shows the fault closed in this design, and its figure, or says why it is still open. A second review of
the plan found three more cases (C1 to C3), at the end. "signoff run" is `signoff run signoff/houlux.toml` (the
run recorded in README's results table); block benches are `benches/blocks/run.sh CORNER DECK` (results in
`benches/blocks/*.md`). Every figure is schematic; noise is a .noise estimate.

| # | finding (first plan) | run or test that shows it closed | figure | state |
|---|---|---|---|---|
| R1 | light during the samples; high gain unsettled | function and ratio benches with the frame table's times (`benches/frames.py`): sample 1 at 2 us, pulse after it, sample 2 2 us after the pulse; tau_h from ota_step | function 0.097% at tt, 0.131% worst (ff_hot); tau_h; tau_h 167 to 202 ns over the four corners (budget 250) | closed |
| R2 | rising injection pre-step unsettled; TEST edge before the switch opens | ratio bench: pre-step at 0.1 us after RST falls, samples at the normal times; falling and rising printed per range | falling and rising agree within 0.02 to 0.06% (high gain) and 0.006 to 0.054% (low gain) at the four corners, e.g. tt: 399.55 / -399.46 mV and 19.047 / -19.042 mV | closed |
| R3 | reference charge over the wrong window | `houlux/measure.py` integrates the photocurrent between the two samples; test `test_function_charge_is_the_pulse_between_samples`, and `test_wrong_unit_capacitance_moves_the_error` (a factor of 2 shows) | pytest | closed |
| R4 | transmission gates with a dead band at ss_cold | bank_switches (reset, range, refresh switches against level) and sh_ron at ss_cold; bank: both signal-charge switches at SUM; S/H: bootstrapped NMOS | reset switch 1.46 kOhm and range switch 1.21 kOhm at 0.40 V (budget 5 kOhm); refresh gate 180 kOhm worst at 0.91 V (holds Y only, no signal charge); S/H 5.11 kOhm worst over 0.3 to 1.5 V (budget 20 kOhm) | closed |
| R5 | buffer pairs starve at 1.71 V | buffer_gain at ss_cold: open-loop gain against input level; linearity at ss_cold | 89.0 dB minimum over 0.3 to 1.5 V (budget 60 dB); linearity ss_cold 0.011% of 1.0 V | closed for gain; see C1 for the pairs' handover |
| R6 | gm/Id of 25 assumed; tau_h too long | ota_step at ss_hot and ff_hot | 201 ns (ss_hot), 202 ns (ff_hot) (budget 250 ns) | closed |
| R7 | integrating loops with no DC path in the stability bench | stability bench: 1 GH hold (1 Ohm at the reset level, 1 GOhm with 0.5 nA drawn from SUM at mid-scale), six cases printed, AC from 1 kHz (doc/failures.md 16) | worst over the four corners: reset 78.5 deg, high gain 79.6, low gain 73.6, buffer 76.9 (limit 55) | closed |
| R8 | noise gain read through the VTEST pin's filter | noise bench: gain V(OUT)/V(VTEST pin node) at 1 kHz, prints gain, v_out and the hold term | tt, 85 C: gain 0.9988 V/V = 1.60 uV/e-, v_out 963 uV, hold term 141 uV: 855 e-; worst 864 e- (ff_hot) | closed |
| R9 | power budget counted the OTA's bias twice | power bench at TRIM 3, also 0 and 7 | 92.95 uW at TRIM 3 (48.9 at 0, 151.2 at 7; limit 160 at the default code) | closed |
| R10 | 80 dB to 1.45 V not reachable | ota_gain at each corner: >= 80 dB from 0.40 to 1.20 V, >= 50 dB to 1.45 V at ss_cold | second cut: 92.3 dB worst from 0.40 to 1.20 V (ss_hot), 60.5 dB at 1.45 V at ss_cold; first cut 70.6 dB (doc/failures.md 5) | closed |
| R11 | stretch frame could not re-acquire | linearity_fast: the 0.5 us pulse in the normal frame | 0.044% of 1.0 V worst (ff_hot; stretch row, TRIM 7) | closed |
| R12 | swing from a ramp's dV/dt | swing bench: staircase of 30 equal settled packets at ss_cold, past the top of the swing, printing every step (post.log of the run) | 1.113 V at ss_cold (limit 1.0), scanning up from reset (C3); the next step, from 1.113 V, is 2.0% short | closed |

## Design changes against the plan
- **S/H without the PMOS.** The plan draws a transmission gate with a bootstrapped NMOS beside a PMOS. The
  bootstrapped NMOS alone conducts over the whole 0.3 to 1.5 V range at ss_cold (5.11 kOhm worst), and the PMOS's
  channel charge grows with level, which moved the pedestal by up to 0.4 mV and the range ratio with it
  (doc/failures.md 3). The S/H is therefore a bootstrapped NMOS switch; the specification's word
  "transmission-gate sample-and-hold" describes the first plan. Still open on the S/H: for under 0.5 ns at each
  hold edge, two devices see up to 2.8 V across their gate oxide (sh_pedestal; listed in signoff/pending).
- **SH low once after power-up.** The bootstrap capacitor is charged while SH is low; the benches take SH low
  once in the first reset (0.5 to 0.9 us), as the sequencer must.

## Second review of the plan (cases C1 to C3)

| # | case | state | run or test | figure |
|---|---|---|---|---|
| C1 | the buffer's two input pairs hand over inside the injection's span, and their offsets differ under mismatch; no row simulated it | fixed: the buffer steers one tail between its pairs, so one pair alone works from the reset level to above the high-gain injection's span; the case is kept as the project row ratio_match_mismatch | project row ratio_match_mismatch (signoff/houlux.toml): the ratio bench over 10 fixed-seed mismatch samples at tt; buffer_gain's calibration slope error at the four corners and SEED 1..10 | 0.012 to 0.21% over the 10 samples (limit 0.5; first-cut buffer 0.04 to 1.58%); buffer_gain -0.69 mV/V worst (ss_cold), 0.22 mV/V worst seed (target 1.5) |
| C2 | one injection measurement is too noisy for a 0.5% ratio | not built yet: a rule for the sequencer and the tester (average 1024 frames of each kind), listed in signoff/pending (sequencer) | noise bench (hold term 141 uV at 85 C), buffer_step's output noise (193 to 227 uV, second cut) | ~1.2% rms of D_low for one frame of each kind, by the estimate below |
| C3 | the swing measurement reported the last good step above a bad region | fixed: `houlux.measure.swing` scans up from reset and stops at the first step outside 1% | tests `test_swing_stops_at_first_bad_step_even_if_later_steps_recover`, `test_swing_two_bad_steps_in_both_orders`, `test_swing_compression_at_the_top` | pytest |

C1 in detail. With the first-cut buffer, the NMOS pair turned on across 0.35 to 0.55 V at tt, right at the reset
level (0.40 V); under mismatch the two pairs' offsets differ by about 2 mV, so the buffer's offset had a slope of
~20 mV/V at 0.40 V against ~5 mV/V on average over 0.40 to 0.80 V. The low-gain injection (0.400 to 0.419 V at the
buffer) reads the local slope, the high-gain one (0.40 to 0.80 V) the mean: their difference is the ratio error
(0.04 to 1.58% over 10 samples, 6 over the limit). A smaller VTEST step, as the case suggests, would not have
served at tt, where the handover started at the reset level. The second-cut buffer moves one tail from the PMOS
pair to the NMOS pair above a reference (handover 0.87 V at ss_cold, ~1.1 V at tt and ss_hot, 1.38 V at ff_hot),
so the NMOS pair carries only a constant ~35 nA bleed over the whole injection span; VTEST stays 0.40 V. Its
steering mirror first recovered too slowly after a frame that passed the handover (doc/failures.md 14b).

C2 in detail. The calibration's low-gain result D_low is ~38 mV (VTEST 0.40 V). Each injection result is the
difference of two samples, each carrying the hold capacitor's kT/C (at 85 C, 0.5 pF: 0.10 mV rms) and the
buffer's output noise (buffer_step, second cut: 0.19 to 0.23 mV rms, 1 kHz to 1 GHz): ~0.32 mV rms a result, and
D_low (falling less rising) ~0.45 mV rms, 1.2% of D_low, before the OTA's own noise. To bring the ratio's noise to
0.05% rms, each injection result must be averaged over (1.2 / 0.05)^2 ~ 580 frames: the sequencer and the tester
average 1024 frames of each kind in each range. The ratio budget (0.15% in the plan) gets a noise term of
0.05% rms. These are rules for the sequencer, which is not built yet (signoff/pending: sequencer).
