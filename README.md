# Houlux: SKY130 photodiode channel

Houlux is an analog front-end IP for wearable pulse-oximetry and near-infrared tissue-sensing chips on SKY130
(nfet_01v8, pfet_01v8, cap_mim_m3_1; 1.71 to 1.89 V, -20 to 85 C). A gated capacitive transimpedance amplifier
(CTIA) integrates the photodiode's current while the LED pulse is on, in one of two charge ranges: 0.1 pF (high
gain, 10 V/pC) or 2.1 pF (low gain), both built from one 0.1 pF MIM unit. The output is sampled just after reset
release and again at the end of the gate (correlated double sampling), held on 0.5 pF and buffered into a 2 pF ADC
input. A 0.1 pF test unit injects a dark, known charge when TEST steps its plate by VTEST: the ratio of the two
ranges' injection results gives the range ratio, so firmware can stitch the ranges after a production
calibration without light. A 3-bit trimmed bias mirror sets the OTA's current from one 1 uA reference.

Beside the circuits: the core (OTA, bank, test unit) is drawn (`layout/core.py`) and signed off extracted; a
real-number SystemVerilog model of the channel (`rtl/channel_model.sv`) takes its parameters from block benches
at each corner and agrees with the extracted channel on each range's charge gain within 0.050% (the sign-off
run of the results table), clamps at the swing measured at its corner and warns on an unknown control pin; a calibration sequencer (`rtl/sequencer.sv`, 20 MHz) runs the dark injection calibration through both ranges, averages 1024 frame pairs
a range and flags a stuck or out-of-window result, takes its start and the ADC's handshake (a level) through
synchronisers, and goes through the stock OpenROAD flow (sky130hd). The
datasheet is `doc/datasheet.md`.

## Block diagram

```
                  +-------------------------- core ----------------------------+
                  |      bank: unit 0 (0.1 pF) SUM-OUT; units 1..20 on Y;      |
                  |      range switch Y-SUM, refresh Y-OUT, reset SUM-OUT      |
                  |         +--------------------------------------+           |
 PD (photodiode) -+- SUM ---+--(-)\                                |           |
   2 pF, I_pd     |         |      OTA >------ CTIA ---------------+-----------+--> sh ---HOLD---> buffer ---> OUT
                  | VREF ------(+)/   (folded cascode,             |           |   (transmission      (2 pF ADC
                  |         |          PMOS pair)                  |           |    gate, C_h 0.5 pF)  input)
                  | testunit: 0.1 pF, plate VSS <-> VTEST (TEST)   |           |
                  +------------------------------------------------------------+
 IBIAS (1 uA) -> biasmirror -> IB_OTA = 0.5 uA x (1 + TRIM) (x8 in the OTA), IB_BUF = 1 uA,
                               IB_REF = 2 uA (untrimmed: the OTA's gain boosters' fold level)
 Controls RST, LOWG, SH, TEST, TRIM0..2: 1.8 V logic pins; each block makes its own complements and non-overlap.

 sequencer (rtl/sequencer.sv, 20 MHz) --RST, LOWG, SH, TEST--> channel --OUT--> 12-bit ADC --code, done--> sequencer
   start, pace, ratio_min/max in; busy, done, d_high, d_low, stuck, out_of_window out
```

Blocks, one file each in `circuits/`: `ota.sp`, `bank.sp`, `testunit.sp`, `sh.sp`, `buffer.sp` (with its
open-loop `buffer_amp`), `biasmirror.sp`; levels above: `core.sp` (ota + bank + testunit, the block to be drawn)
and `channel.sp` (the whole channel). Ports are in each file's `.subckt` line.

## Results

<!-- results: begin (doc/results.py) -->
Figures from signoff run signoff/houlux.toml in the CI run of commit 9a1b3c8 on a clean clone (2026-12-21 11:53 to 12:17 UTC, SIGNOFF PASS: spec 36 of 36, faults 3 of 3). Netlist: "extracted" rows ran the whole channel with the drawn core (layout/core.py) extracted by Magic (capacitance) and the S/H, buffer and bias mirror as schematics; "schematic" rows ran schematics only (the stability bench breaks the OTA loop inside the core, so it wires the schematic OTA, bank and test unit; the boosters bench runs each booster's loop on both the schematic and the extracted core, one row each); model_agreement compares the real-number model with the extracted channel; the logic rows judge the sequencer's RTL in Icarus and its routed layout at the flow's slow and fast corners, once (shown under tt). The noise figure is a .noise estimate; rows with mismatch samples show their worst sample; a row held at one corner with another supply shows it in that corner's column (linearity_ff_lowv: ff_hot at 1.71 V); the TRIM 7 rows ran at TRIM 7, the *_trim07 rows at TRIM 0 and 7 (each column the worse of the two), the others at TRIM 3 (TRIM 0 where named). OUT is loaded by the fixture's ADC, a sampling switch onto 2 pF, emptied and reconnected at the ADC's limit (benches/fixture.sp). Met: within the limit at every corner that ran; pending: listed in signoff/pending, with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|
| function_typical | <= 2 % | 0.5778 | - | - | - | extracted | met |
| function | <= 3 % | 0.5778 | 0.5216 | 0.4665 | 0.6973 | extracted | met |
| ratio_match | <= 0.5 % | 0.04895 | 0.06697 | 0.02081 | 0.04503 | extracted | met |
| linearity | <= 0.5 % of 1.0 V | 0.008562 | 0.004573 | 0.008502 | 0.02551 | extracted | met |
| linear_swing | >= 1 V | - | 1.108 | - | - | extracted | met |
| noise | <= 1000 e- rms | 869.9 | 888.5 | 888.5 | 851 | extracted | met |
| reset_offset | <= 10 mV | 3.53 | - | - | - | extracted | met |
| pm_reset | >= 55 deg | 70.46 | 70.48 | 70.08 | 69.49 | schematic | met |
| pm_high_gain | >= 55 deg | 84.68 | 86.16 | 84.83 | 84.44 | schematic | met |
| pm_low_gain | >= 55 deg | 74.71 | 75.18 | 74.75 | 73.53 | schematic | met |
| pm_buffer | >= 55 deg | 73.09 | 73.06 | 78.5 | 73.69 | schematic | met |
| power | <= 160 uW | 115.4 | - | - | - | extracted | met |
| model_agreement | <= 1 % | 0.02951 | 0.01475 | 0.03514 | 0.0498 | model vs extracted | met |
| logic_bench | <= 0 failures | 0 | - | - | - | RTL (Icarus) | met |
| logic_reset | <= 0 outputs | 0 | - | - | - | RTL (Icarus) | met |
| logic_setup_slack | >= 0 ns | 17.36 | - | - | - | routed (OpenROAD) | met |
| logic_hold_slack | >= 0 ns | 0.1117 | - | - | - | routed (OpenROAD) | met |
| logic_route_violations | <= 0 violations | 0 | - | - | - | routed (OpenROAD) | met |
| noise_stretch | <= 650 e- rms | 869.9 | 888.5 | 888.5 | 851 | extracted | stretch (gates nothing): not met |
| linearity_fast_stretch | <= 0.5 % of 1.0 V | 0.009037 | 0.005618 | 0.008819 | 0.02579 | extracted | stretch (gates nothing): met |
| ratio_match_mismatch | <= 0.5 % | 0.08967 | - | - | - | extracted | met |
| ratio_match_vtest020 | <= 0.5 % | 0.08032 | 0.1003 | 0.04117 | 0.09164 | extracted | met |
| ratio_match_trim0 | <= 0.5 % | 0.02885 | 0.0544 | 0.01358 | 0.1173 | extracted | met |
| linearity_ff_lowv | <= 0.5 % of 1.0 V | - | - | - | 0.02716 | extracted | met |
| ratio_match_trim7 | <= 0.5 % | 0.03921 | 0.04791 | 0.01598 | 0.02457 | extracted | met |
| function_trim7 | <= 3 % | 0.5031 | 0.4362 | 0.4273 | 0.61 | extracted | met |
| pm_booster_schematic | >= 55 deg | 84.95 | 84.84 | 85.27 | 84.98 | schematic | met |
| pm_booster_extracted | >= 55 deg | 84.32 | 84.03 | 84.45 | 84.48 | extracted | met |
| pm_reset_trim07 | >= 55 deg | 63.49 | 62.63 | 64.06 | 63.64 | schematic | met |
| pm_high_gain_trim07 | >= 55 deg | 83.27 | 84.53 | 84.15 | 82.58 | schematic | met |
| pm_low_gain_trim07 | >= 55 deg | 70.41 | 62.73 | 71.39 | 70.03 | schematic | met |
| pm_booster_schematic_trim07 | >= 55 deg | 83.69 | 83.66 | 84.16 | 83.71 | schematic | met |
| pm_booster_extracted_trim07 | >= 55 deg | 83.13 | 82.86 | 83.34 | 83.34 | extracted | met |
| linear_swing_trim07 | >= 1 V | - | 1.065 | - | - | extracted | met |
| noise_trim07 | <= 1000 e- rms | 934.5 | 957 | 957 | 912.8 | extracted | met |
| model_vref | <= 0.5 % | 0.02169 | 0.009241 | 0.05651 | 0.2604 | model vs extracted | met |
| model_lowg | <= 2 mV | 0.2098 | 0.1454 | 0.2219 | 0.2676 | model vs extracted | met |
| model_full_swing | <= 1 % | 0.03911 | 0.06223 | 0.04129 | 0.01421 | model vs extracted | met |
<!-- results: end -->

The drawn core alone, `signoff run signoff/core.toml` in the same CI run (commit 9a1b3c8): **SIGNOFF PASS**:
zero errors in Magic's and KLayout's DRC decks, LVS match (106 devices, 11 ports), area 25,450 um^2 (the OTA redrawn
with its W 7 / L 7 booster capacitors and XM19 W 8 in its outline); its own row core_ratio_match (the ratio read at
the core's output with the S/H as its load, extracted) 0.031% at tt, 0.029% at ss_cold, 0.050% at ff_hot (limit
0.5%); the loop's step responses at tt (extracted): overshoot 0.18% in reset (1.24% with the booster capacitors of
the earlier build), none in high and low gain, settling to 0.1% of the step in 855 ns (reset), 955 ns (high gain,
0.4 V) and 222 ns (low gain); the planted layout fault is caught by LVS. The floor plan and its extracted couplings
are in doc/core_layout.md; the drawing is doc/core_layout.png. Every locked row but power holds at TRIM 0, 3 and 7
where a row runs it: the stability, booster, swing and noise rows run at TRIM 0 and 7 beside TRIM 3 (*_trim07), the
ratio and function rows at TRIM 7 and the ratio at TRIM 0; the boosters' doublet sits between the OTA's high-gain
and low-gain crossovers at every code, and the PMOS cascode keeps its room at TRIM 7 (doc/ota.md, "Every code").
Every whole-channel row loads OUT with the fixture's ADC, a sampling switch onto 2 pF that is emptied and reconnected
at the ADC's limit, as the datasheet's acquisition rule asks (connected again no later than 22 ticks after adc_convert).
Power at TRIM 3 is 115.4 uW (extracted); TRIM 7 draws 170.6 uW (schematic, `make trim-table`), above 160 uW, which
the datasheet names. Open items (signoff/pending, printed by CI): the buffer's output noise budget (a block budget,
no locked row: 98 to 132 uV at 0.40 V and up to 149 uV at 1.40 V against ~130 uV after three recorded attempts aimed
at its noise; its settling, recovery and margin are met). No locked row is open.
Records too long for CI, on the model (`make model-records`, doc/model_records.md): the low-gain line over 21
points departs from its fit by 0.0011% of 1 V; 100 seeded calibrations with the sequencer give D_high / D_low
within 0.0472% rms of the model's own ratio, worst 0.108% (the plan's target 0.05% rms; records of 2026-12-21
11:20 to 11:45 UTC on the committed tt parameters, with the sequencer bench's ADC on its own clock).

## Using the channel

One frame, times from RST falling: sample 1 when SH falls at 2.0 us (the ADC reads the buffer 0.3 us later); SH
tracks again at 2.4 us; the LED pulse (T = 2 us) from 2.5 us; sample 2 when SH falls at 4.5 us + T; RST rises
0.1 us later; reset lasts at least 1 us. The result is sample 2 less sample 1: Q / C_f. Range changes (LOWG) only
in reset. Injection frames keep TEST high through reset: a falling frame drops TEST at 2.5 us (+Q/C_f),
a rising frame drops it at 0.1 us and raises it at 2.5 us (-Q/C_f); D = falling - rising in each range, and the
range ratio is D_high / D_low. The frame stretches by 2^pace at low trim codes (TRIM 0: pace 2; TRIM 1 and 2:
pace 1; TRIM 3 to 7: pace 0; doc/trim.md); both ranges hold at every code. The ADC samples OUT through its own
switch: it must hold its input on OUT for a lead time before each SH fall (the datasheet's acquisition rule) and
finish its conversion within 22 ticks of adc_convert (1.1 us at pace 0); its handshake with the sequencer is a
level (adc_done held from the end of a conversion to the next adc_convert). The sequencer runs the calibration
(doc/sequencer.md); the model (doc/model.md) stands for the channel in a chip's top-level simulation: it clamps at
the swing measured at its corner, warns on an x or z at a control pin and gives no valid OUT outside the supply
range. Pins, timing, characteristics and curves: doc/datasheet.md.

## Tools the project needs

- `signoff` (installed on this machine kind): the project's sign-off. `signoff run signoff/houlux.toml` runs
  every bench at every corner of the locked limits on the extracted core and the schematic S/H, buffer and bias
  mirror, and judges each row; `signoff run signoff/core.toml` checks the drawn core (DRC in Magic's and
  KLayout's decks, LVS in netgen, Magic's extraction) and runs the core's own bench on its extracted netlist. The
  last line of each is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything that
  failed is on the list in `signoff/pending`, which CI prints.
- ngspice 45, Magic, netgen, KLayout's Python module (`$PYTHON_EXE`) and the SKY130 kit under
  `$PDK_ROOT/sky130A` (models from `libs.tech/combined`).
- Icarus Verilog 13 (iverilog, vvp: the model, the sequencer's benches), Yosys with read_slang and OpenROAD with
  the stock OpenROAD-flow-scripts at `$FLOW_HOME` (the sequencer's layout, sky130hd); the flow's SDC takes its port
  budgets from signoff's SDC procedures (/opt/signoff/sdc.tcl).
- Python 3 with numpy and pytest (the measurement code `houlux/` and its tests).

## Commands

On a fresh machine of this kind, from the repository's root:

- `make typical` runs the whole channel at the typical corner (function, ratio and power benches, at TRIM 3 and
  TRIM 7) and prints its main figures; it draws the core first when `build/layout/core.gds` is missing or older
  than `layout/*.py` (in a fresh clone with an empty HOME it took 61 s on 8 cores, 2026-12-21).
- `make layout` draws the core (`layout/core.py`, klayout.db) into `build/layout/core.gds`; `make layout-png`
  also renders it to `doc/core_layout.png`.
- `make test` is the project's test, the one CI runs: the measurement tests (pytest), the layout, then
  `signoff run` on `signoff/houlux.toml` and on `signoff/core.toml`, then the open items in `signoff/pending`.
Both first install the Python packages they import (numpy, pytest; `make deps`); ngspice, the kit and signoff
come with the machine. `.ci/run` also installs the Debian packages it uses, checks the tools above, then calls
`make test`. On a clean clone of commit 9a1b3c8 with an empty HOME (2026-12-21 11:53 to 12:17 UTC), both
configurations SIGNOFF PASS in 23 min 32 s on 8 cores and 148.8 min of CPU (user and system); pytest 106 passed.
On a 2-core machine expect 75 to 80 minutes.
- `make blocks` runs the block benches (`benches/blocks/`) at the four corners; they are not in CI. Their results
  are in `benches/blocks/*.md`.
- `make logic` runs the sequencer's reset test and self-checking bench (Icarus); `make flow` runs the sequencer
  through the OpenROAD flow (build/flow).
- `make model-params` runs the model bench at tt and copies its parameter file to `tests/cases/` (the sequencer
  bench makes the same parameters in the sign-off run and fails where they differ from it: rerun it after a change
  to a circuit or the layout); `make model-records` runs the records too long for CI on the model (the full linearity curve,
  the calibration's spread over 100 seeds) into doc/model_records.md; `make trim-table` the power at each trim
  code into doc/trim.md. None of them is in CI.
- `make stim` and `make cases` regenerate the benches' pin stimuli (`benches/frames.py`) and the measurement
  tests' synthetic waveforms (`tests/cases/make_cases.py`).

## Where things are

| path | what |
|---|---|
| `circuits/` | the blocks and the two levels above, hand-written SPICE with the reason for each size |
| `benches/*.sp` | whole-channel benches: function, ratio, ratio_vtest020, ratio_trim0, linearity, linearity_fast, swing, noise, offset, stability, power; and the core's own bench, core (doc/benches.md) |
| `benches/model/` | the model bench's decks (steps, ac, noise, sh, gate) and `frames_tb.sv`, which drives the model with a bench's stimuli |
| `rtl/` | `channel_model.sv` (the real-number model) and `sequencer.sv` (the calibration sequencer) |
| `flow/` | the sequencer through the stock OpenROAD flow: `run.sh`, `config.mk`, `sequencer.sdc`, `post_cts.tcl` |
| `benches/fixture.sp`, `benches/stim/` | the channel on the bench (its ADC a sampling switch onto 2 pF, emptied and reconnected at the ADC's limit); the pin stimuli made by `benches/frames.py` |
| `benches/blocks/` | block benches (switch conductance, OTA gain and step, OTA gain and step at every trim code, buffer gain, step and noise, S/H, bias mirror, the ADC's acquisition) |
| `houlux/` | measurement code (`measure.py`: reads ngspice's wrdata tables, finds the frames, returns gains, ratio, line fit, swing, time constants), the benches' post-scripts (`post.py`), the model bench (`model.py`), the gain boosters' loop bench (`boosters.py`) and the model's records (`records.py`) |
| `tests/` | pytest tests of the measurement code and the model bench; the sequencer's benches (`sequencer_tb.sv`, `sequencer_reset_tb.sv`, `run_sequencer.sh`, `calibration_tb.sv`); `tests/cases/` holds the synthetic waveforms with their generator and the model's tt parameter file (written by `make model-params`) |
| `layout/` | `core.py` (the script that draws the core), `devices.py` (its device and wiring functions), `ota.py` (the OTA's part), `render.py` (doc/core_layout.png), `figures.py` (doc/core_layout.md's extracted figures); their interfaces in doc/layout.md |
| `signoff/` | `houlux.toml` (cells and benches), `houlux.limits.toml` (the locked limits, an unchanged copy), `core.toml` (the drawn core), `pending` |
| `tests/faults/` | the planted faults: patches that a [[fault]] entry applies to a copy of the project |
| `doc/` | design notes per block, `model.md`, `sequencer.md`, `trim.md`, `design_review.rst` (review findings and the runs that close them), `failures.md`, `crossings.md`, `datasheet.md`, `model_records.md`, `results.py` (README's and the datasheet's tables), `plots.py` (the datasheet's curves) |
