# Houlux photodiode channel: datasheet

Houlux is a photodiode front-end channel for wearable pulse-oximetry and near-infrared tissue-sensing chips on
SKY130 (nfet_01v8, pfet_01v8, cap_mim_m3_1; one supply of 1.71 to 1.89 V; -20 to 85 C). A gated capacitive
transimpedance amplifier (CTIA) integrates the photodiode's current while the LED is on, in one of two charge
ranges built from one 0.1 pF MIM unit: high gain (1 unit, 10 V/pC) and low gain (21 units, 0.476 V/pC). The output
is sampled after reset release and again after the light (correlated double sampling), held on 0.5 pF by a
transmission-gate sample-and-hold and buffered into a 2 pF ADC input. A 0.1 pF test unit injects a known dark
charge, so the two ranges' ratio can be calibrated in production without light, to within 0.5% of the ratio that
light sees. A 3-bit trimmed bias mirror sets the OTA's current from one 1 uA reference. The deliverables beside the
circuits: the drawn core (OTA, bank, test unit; `layout/core.py`), a real-number SystemVerilog model
(`rtl/channel_model.sv`) and a calibration sequencer (`rtl/sequencer.sv`, through the stock OpenROAD flow).

Every figure below says where it comes from: **extracted** (the whole channel with the drawn core extracted by
Magic, capacitance only, and the S/H, buffer and bias mirror as schematics), **schematic** (schematics only, with
junction areas and estimated wire loads), or **model** (the real-number model), and names its run. Noise figures
are .noise estimates: ngspice has no periodic noise analysis, and its devices are silent in a transient.

## Pins

| pin | dir | level | what |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply |
| IBIAS | in | 1 uA drawn from VDD | bias reference, into an NMOS diode |
| TRIM0..2 | in | 1.8 V logic | OTA bias IB_OTA = 0.5 uA x (1 + code); default code 3; see the trim table |
| VREF | in | 0.40 V | the CTIA's reference (non-inverting input); decouple at the pin (10 nF) |
| VTEST | in | 0.20 to 0.40 V | the test injection's step; decouple at the pin (10 nF); a calibration needs at least ~0.08 V, and a lower step is flagged stuck (Calibration, below) |
| PD | in | at VREF | photodiode cathode (anode on VSS); the photocurrent leaves PD; 2 pF of photodiode assumed; held at VREF while the CTIA is inside its swing (light beyond it: below) |
| RST | in | 1.8 V logic | 1: reset (a switch across the feedback capacitance) |
| LOWG | in | 1.8 V logic | 1: low gain (2.1 pF), 0: high gain (0.1 pF); change it in reset only |
| SH | in | 1.8 V logic | 1: track, 0: hold |
| TEST | in | 1.8 V logic | the test unit's plate: 1 on VTEST, 0 on VSS |
| OUT | out | 0.3 to 1.5 V | buffer output into a 2 pF ADC input |

The control pins are plain logic: each block makes its own complements and non-overlap. The sequencer drives RST,
LOWG, SH and TEST (below); TRIM0..2 are static.

## Operating the channel

**A frame** (times from RST falling; the sequencer's tick is 50 ns x 2^pace, and every time stretches with it):

| time (pace 0) | event |
|---|---|
| 0 | RST falls: the gate opens |
| 2.0 us | SH falls: sample 1; the ADC reads OUT 0.3 us later |
| 2.4 us | SH rises: tracks again before any light |
| 2.5 us to 2.5 us + T | the LED pulse (T = 2 us in the benches), or the TEST edge of an injection frame |
| 4.5 us + T | SH falls: sample 2; the ADC reads 0.3 us later |
| 4.6 us + T | RST rises (the hold capacitor keeps sample 2); SH rises after the ADC's read |
| 1.4 us | of reset before the next frame (at least 1 us) |

The result is sample 2 less sample 1: Q / C_f, with Q the light's charge (photocurrent out of PD) between the two
samples. Reset level: VREF plus the OTA's offset (3.8 mV worst of 30 mismatch samples, extracted). Full scale is
1.0 V above reset: 0.1 pC in high gain, 2.1 pC in low gain.

**Light beyond the swing.** Once the CTIA output stops at the top of its swing, the loop no longer holds SUM, and the
rest of the gate's charge comes off the photodiode's capacitance: PD falls, below VSS with enough light, until a
junction holds it (the channel has no input clamp). Then the reset and range switches on SUM (off, with OUT at the
top) and, when reset returns, the S/H's switches can hold more than 1.95 V, the limit to which the kit's models of
its 1.8 V devices are valid (SkyWater PDK documentation, device details of the 1.8 V NMOS and PMOS FETs), until
reset. In high gain this happens with light that low gain reads inside its range. The benches that drive the channel
past its swing (the swing staircase, the model bench's swing step) read neither PD nor these devices' voltages.

**ADC acquisition.** The ADC samples OUT through a switch onto its input capacitance (2 pF in the benches) at
adc_convert, 0.3 us x 2^pace after each SH fall, and converts with the switch open; a SAR then leaves its array
far from OUT. An array emptied to VSS pulls OUT from 1.40 V down by ~0.2 V and kicks the hold node by up to
52 mV through the buffer's input pairs, and the channel needs time to settle again before the next SH fall. Rule:
**the ADC connects its input to OUT again no later than its limit, 22 ticks after adc_convert, and stays connected
until its next adc_convert**: at least 2.1 us x 2^pace before sample 1 (the limit falls 0.1 us before the next
RST fall) and 3.1 us x 2^pace before sample 2 (mid-gate, while SH tracks). So connected, the result is within
17 uV of a fixed 2 pF load (full scale, both ranges, the four corners, TRIM 3, pace 0), and every whole-channel
bench runs its ADC so (doc/benches.md). Shorter leads were swept before one SH fall at a time, the other sample's
reconnect at the limit: 0.8 us before sample 2 leaves at most 35 uV, 0.6 us 73 uV; before sample 1, 19 and 64 uV.
Each sample's error enters the result, so with shorter leads before both SH falls the two errors add; no run here
covers that case, nor leads longer than the limit's. Figures: block bench benches/blocks/adc_acquire.sp,
schematic, the committed circuits, runs of 2026-12-21 11:11 to 11:20 UTC (benches/blocks/adc.md).

**Trim code and pace.** A lower code saves power and slows the high-gain loop (tau_h), so the frame must stretch.
The pace for each code holds 8 tau_h in the frame's shortest window at the worst corner, with tau_h 9.2% longer
for mismatch (doc/trim.md). Both ranges hold at every code: the OTA's gain boosters hold the folding nodes at a level
made from IB_REF, which no trim bit moves (doc/ota.md), so the OTA keeps its gain at every code (block figures,
below), and the ratio and function rows run at TRIM 7 as at TRIM 3 (characteristics, below).

<!-- trim: begin (doc/results.py) -->
Power from doc/trim.md (`make trim-table`, tt, schematic, each code at its pace); doc/trim.csv holds the same table for the plot. Codes above 160 uW (the power row's limit, which the specification sets at the default code, TRIM 3): TRIM 7 (170.6 uW).

| TRIM | IB_OTA (uA) | pace | tick (ns) | frame (us) | supply power (uW, tt, schematic) | high gain |
|---|---|---|---|---|---|---|
| 0 | 0.5 | 2 | 200 | 32 | 74.5 | yes |
| 1 | 1 | 1 | 100 | 16 | 88.7 | yes |
| 2 | 1.5 | 1 | 100 | 16 | 102.5 | yes |
| 3 | 2 | 0 | 50 | 8 | 116.5 | yes |
| 4 | 2.5 | 0 | 50 | 8 | 130.2 | yes |
| 5 | 3 | 0 | 50 | 8 | 143.7 | yes |
| 6 | 3.5 | 0 | 50 | 8 | 157.2 | yes |
| 7 | 4 | 0 | 50 | 8 | 170.6 | yes |
<!-- trim: end -->

**Calibration.** In each range, a falling injection frame (TEST high through reset, falling at 2.5 us: +C_test
VTEST / C_f) and a rising one (TEST falling at 0.1 us, the pre-step, and rising at 2.5 us: -C_test VTEST / C_f);
D = falling - rising, so the dark charge and the release transient cancel. The range ratio is D_high / D_low
(about 21.00); the raw ratio falling_high / falling_low is also available. One frame pair's D_low carries ~1.2% rms
of noise (hold kT/C, buffer and ADC rounding on a 38 mV result), so the sequencer averages: `rtl/sequencer.sv`, from
a 20 MHz clock, runs FRAMES = 1024 pairs per range (high, then low), interleaved falling-rising and rising-falling
so a linear drift cancels, reads a 12-bit ADC (code of OUT over 0 to VDD) 0.3 us after each SH fall, and sums
falling less rising into d_high and d_low (24-bit signed). It flags **stuck** (a range's sum below STUCK_MIN =
16 codes a pair, any code at 0 or 4095, or a conversion that never came) and **out_of_window** (d_high / d_low
outside [ratio_min, ratio_max] / 256). One calibration takes 4096 frames, 32.8 ms at pace 0 (x 2^pace). The
calibration's spread on the model: see the curves. Ports, frame table and flags: doc/sequencer.md.
**The step, VTEST.** D_low is about 2 VTEST / 21 at OUT (C_test / C_f = 1 / 21): at 0.40 V, 38 mV or 87 codes of
1.80 V / 4096 a low-gain pair (arithmetic, not a run). The stuck floor is 16 codes a pair, so a step below about
0.074 V (0.078 V at 1.89 V) reads under it on a working channel and the calibration is flagged stuck. The ratio's figures are at VTEST 0.40 and
0.20 V (characteristics, below; extracted), and the sequencer's bench runs at 0.40 V (and at 0 V, flagged stuck):
use a step of 0.20 to 0.40 V.
**The ADC's handshake** is a level: the ADC holds adc_code and adc_done from the end of its conversion to the next
adc_convert, and drops adc_done for at least two clock cycles (100 ns) within each conversion; the sequencer
synchronises adc_done (two flops) and takes the code on its rising edge. **Its limit is 22 ticks after
adc_convert** (1.1 us at pace 0, 22 x 2^pace clock cycles): adc_done high a setup time before the clock edge 22 ticks
after the one that raised adc_convert; a later conversion counts as missing (stuck). `start` is synchronised too:
a rising edge starts a calibration (hold it high at least two cycles; a start held high starts one, and done holds
until the next rising edge).

**The model.** `rtl/channel_model.sv` is the channel on the same pins (real photocurrent, VTEST, VREF and OUT;
logic RST, LOWG, SH, TEST, TRIM), for a chip's top-level simulation (VDD and VSS under `ifdef USE_POWER_PINS`). It
reads its parameters from a file that the model bench writes at a corner (`tests/cases/channel_model_tt.params` is
tt's); it holds for one trim code. Its CTIA stops at the ends of the swing that the transistors reach at that corner
(a warning once a gate when a charge passes them), it warns of an x or z on a control pin, and its OUT has no valid
level (NaN) then and, with the power pins, while VDD is outside 1.71 to 1.89 V. doc/model.md gives its equations
and limits.

## Electrical characteristics

<!-- characteristics: begin (doc/results.py) -->
From signoff run signoff/houlux.toml in the CI run of commit 9a1b3c8 on a clean clone (2026-12-21 11:53 to 12:17 UTC, SIGNOFF PASS: spec 36 of 36, faults 3 of 3): least and greatest over the corners that ran (tt, ss_cold, ss_hot, ff_hot; the noise bench at 85 C; swing and power at their one corner), typical at tt. The reset offset is the worst of 30 mismatch samples at tt.

| quantity | least | typical (tt) | greatest | unit | netlist |
|---|---|---|---|---|---|
| Charge gain, high gain | 8.689 | 9.945 | 11.47 | V/pC | extracted (model bench's transistor run) |
| Charge gain, low gain | 0.4142 | 0.474 | 0.5467 | V/pC | extracted (model bench's transistor run) |
| MIM unit C_unit (kit model at the corner) | 86.6 | 99.97 | 114.5 | fF | kit model |
| Charge gain against Q / (n C_unit), worse range | 0.4665 | 0.5778 | 0.6973 | % | extracted |
| Range ratio from injection, D_high / D_low (VTEST 0.40 V) | 20.97 | 20.98 | 20.99 |  | extracted |
| Range ratio from light slopes (25% and 75% of full scale) | 20.97 | 20.97 | 20.98 |  | extracted |
| Ratio match, injection against light | 0.02081 | 0.04895 | 0.06697 | % | extracted |
| Ratio match at VTEST 0.20 V | 0.04117 | 0.08032 | 0.1003 | % | extracted |
| Ratio match at TRIM 0, pace 2 | 0.01358 | 0.02885 | 0.1173 | % | extracted |
| Ratio match at TRIM 7, pace 0 | 0.01598 | 0.03921 | 0.04791 | % | extracted |
| Charge gain against Q / (n C_unit) at TRIM 7, worse range | 0.4273 | 0.5031 | 0.61 | % | extracted |
| Low-gain linearity, 50 nA to 1 uA x 2 us | 0.004573 | 0.008562 | 0.02551 | % of 1 V | extracted |
| Low-gain linearity, 0.2 to 4 uA x 0.5 us (TRIM 7) | 0.005618 | 0.009037 | 0.02579 | % of 1 V | extracted |
| Linear swing above reset (1.71 V, -20 C) | - | 1.108 (ss_cold) | - | V | extracted |
| Input-referred noise, high gain, 85 C | 851 | 869.9 | 888.5 | e- rms | extracted, .noise |
| High-gain loop time constant tau_h (0.4 V step) | 144.1 | 152.1 | 158.5 | ns | extracted |
| Phase margin, reset loop | 69.49 | 70.46 | 70.48 | deg | schematic |
| Phase margin, high gain | 84.44 | 84.68 | 86.16 | deg | schematic |
| Phase margin, low gain | 73.53 | 74.71 | 75.18 | deg | schematic |
| Phase margin, buffer | 73.06 | 73.09 | 78.5 | deg | schematic |
| Phase margin, gain boosters' loops (worse booster) | 84.84 | 84.95 | 85.27 | deg | schematic |
| Phase margin, gain boosters' loops (worse booster) | 84.03 | 84.32 | 84.48 | deg | extracted |
| Supply power, TRIM 3 (whole frames) | - | 115.4 | - | uW | extracted |
| Supply power, TRIM 0 | - | 74.57 | - | uW | extracted |
| Supply power, TRIM 7 | - | 168.8 | - | uW | extracted |
| Model against transistors, charge gain, worse range | 0.01475 | 0.02951 | 0.0498 | % | model vs extracted |
| Model sample noise, high gain (at OUT) | 694.2 | 854.2 | 1016 | uV rms | model (.noise + kT/C_h) |
| Model sample noise, low gain (at OUT) | 164 | 191.5 | 222.2 | uV rms | model (.noise + kT/C_h) |
| Reset offset, \|SUM - VREF\|, worst of 30 samples | - | - | 3.53 | mV | extracted |
| Sequencer bench failures | - | 0 | - |  | RTL (Icarus) around the model |
| Unknown outputs after reset | - | 0 | - |  | RTL (Icarus) |
| Sequencer setup slack, slow corner, 20 MHz, 5% derate | - | 17.36 | - | ns | routed (OpenROAD) |
| Sequencer hold slack, fast corner | - | 0.1117 | - | ns | routed (OpenROAD) |
| Sequencer route violations | - | 0 | - |  | routed (OpenROAD) |
| Calibration: D_high / D_low against the model's ratio, 100 seeds, rms | - | 0.0472 | 0.108 (worst) | % | model (make model-records) |
<!-- characteristics: end -->

## Curves

The two function frames at tt (extracted): CTIA output, hold node and buffer output; vertical lines at the ADC's
reads.

![function frames at tt](frame_tt.png)

The low-gain line's residuals at the four corners (linearity bench, extracted; the model's 21-point curve at tt
dashed, where `make model-records` has run):

![linearity residuals](linearity.png)

The output noise density at tt, 85 C, high gain, S/H tracking (noise bench, .noise, extracted):

![noise spectrum](noise_tt.png)

The swing staircase at ss_cold (1.71 V, -20 C; extracted): each 50 mV packet's step against the reference step:

![swing staircase at ss_cold](swing_ss_cold.png)

Supply power against the trim code at tt, each code at its pace (`make trim-table`, schematic):

![power against trim code](power_trim.png)

The calibration's spread on the model (tt parameters, noise on): D_high / D_low of 100 seeded calibrations with
the sequencer, 1024 frame pairs a range, against the model's own ratio (`make model-records`, doc/model_records.md):

![calibration spread](calibration_spread.png)

The drawn core (build/layout/core.gds rendered by `layout/render.py`): the OTA on the left, the switches and their
logic in the middle (test unit above SUM's shielded line, bank below), the 7 x 7 MIM array on the right (unit 0
and the test unit at its centre, units 1..20 in the four outer rows of the inner 5 x 5, a ring of dummies):

![drawn core](core_layout.png)

## Block figures (block benches, `benches/blocks/*.md`; schematic)

| block | figure | worst corner |
|---|---|---|
| OTA | DC gain over OUT 0.40 to 1.20 V, TRIM 3 | 87.7 dB (ss_cold; benches/blocks/ota_gain_trim.sp) |
| OTA | DC gain over OUT 0.40 to 1.20 V, every TRIM code | 84.6 dB (ss_cold, TRIM 0; benches/blocks/ota_gain_trim.sp); the drawn OTA has less: 84.2 dB at tt, TRIM 3, extracted (the model bench's a_ota, 16,210, the mean of 1/A over CTIA 0.5 to 0.8 V; tests/cases/channel_model_tt.params, run of 2026-12-21 11:13 UTC) |
| OTA | DC gain at OUT 1.40 / 1.45 V, every TRIM code, ss_cold | 76.9 / 63.9 dB (TRIM 7; doc/ota.md, "Every code") |
| OTA | gain boosters' fold level, spread over the eight codes | 1 mV (every corner; benches/blocks/ota_trim.md) |
| OTA | high-gain settling time constant tau_h at TRIM 3 | 213 ns (ff_hot) |
| OTA | tau_h at TRIM 0 / 1 / 2 / 7 | 765 / 407 / 279 / 108 ns (ff_hot; benches/blocks/ota_trim.md) |
| OTA | offset sigma, 10 mismatch samples at tt (second cut; not rerun) | 1.59 mV |
| bank | reset / range switch at 0.40 V, ss_cold | 1.46 / 1.21 kOhm |
| S/H | on-resistance over 0.3 to 1.5 V (transmission gate), worst at ss_cold | 97 kOhm; settles to 0.1 mV in 472 ns |
| S/H | pedestal departure from its own line over 0.4 to 1.4 V | 0.041 mV (ff_hot) |
| buffer | open-loop gain over 0.3 to 1.5 V at ss_cold (fourth cut) | 96.8 dB |
| buffer | calibration slope error (offset slope at 0.40 V less its mean over 0.40 to 0.80 V) | 0.122 mV/V |
| buffer | 5 mV settling to 50 uV / 1 V recovery | 247 ns / 747 ns (ss_hot; budgets 300 ns / 1 us) |
| buffer | output noise at IN 0.40 / 1.40 V | 134 / 149 uV (ff_lowv_hot): over the ~130 uV budget (below) |
| buffer | supply current at IN 0.40 / 1.40 V | 26.0 uA (ff_hot) / 33.8 uA (tt) |
| bias mirror | trim error against the ideal code | 0.066% (ff_hot) |

## Not met, and not measured

Not met:
- **Noise, stretch row**: 650 e- asked; the extracted channel gives 851 to 888 e- at 85 C at TRIM 3 (771 to 957 e-
  over TRIM 0 and 7) by the specification's reading (the hold node plus the buffer's own noise, through the charge
  gain at the detector; the first build's reading at the buffer output gave ~736 e-).
  Three recorded attempts on the OTA (doc/failures.md 20 to 22); the low-noise mode of the next version aims at it.
  The locked row (1000 e-) is met.
- **Buffer noise budget**: output noise 101 to 134 uV at IN 0.40 V and 114 to 149 uV at 1.40 V (budget ~130 uV;
  the third cut's 198 to 240 uV), after three recorded attempts aimed at its noise (doc/failures.md 89 to 93;
  signoff/pending): the output stage's own noise, which the Miller capacitor does not scale, holds it above the
  budget at the hot corners. Its supply (24.4 to 26.0 uA at 0.40 V, 31.3 to 33.8 uA at 1.40 V) is within the
  channel's power table (+15 uA); its settling, 1 V recovery and margin are met.

Not measured (no bench in this build): supply rejection and supply noise; the photodiode's own dark current and
shot noise (the benches model it as a current source with 2 pF); ESD and the pads; temperature drift between the
corners; mismatch at corners other than tt (mismatch samples run at tt); the channel's start-up from a supply ramp
(every bias derives from IBIAS, so no self-biased block needs a start-up row); the four-channel version with
ambient-light skimming. Flicker noise's correlation between a frame's two samples is not in the noise estimate,
which counts both samples' noise in full (conservative).
