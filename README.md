# Houlux: SKY130 photodiode channel

Houlux is an analog front-end IP for wearable pulse-oximetry and near-infrared tissue-sensing chips on SKY130
(nfet_01v8, pfet_01v8, cap_mim_m3_1; 1.71 to 1.89 V, -20 to 85 C). A gated capacitive transimpedance amplifier
(CTIA) integrates the photodiode's current while the LED pulse is on, in one of two charge ranges: 0.1 pF (high
gain, 10 V/pC) or 2.1 pF (low gain), both built from one 0.1 pF MIM unit. The output is sampled just after reset
release and again at the end of the gate (correlated double sampling), held on 0.5 pF and buffered into a 2 pF ADC
input. A 0.1 pF test unit injects a dark, known charge when TEST steps its plate by VTEST: the ratio of the two
ranges' injection results gives the range ratio, so firmware can stitch the ranges after a production
calibration without light. A 3-bit trimmed bias mirror sets the OTA's current from one 1 uA reference.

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
 IBIAS (1 uA) -> biasmirror -> IB_OTA = 0.5 uA x (1 + TRIM) (x8 in the OTA), IB_BUF = 1 uA
 Controls RST, LOWG, SH, TEST, TRIM0..2: 1.8 V logic pins; each block makes its own complements and non-overlap.
```

Blocks, one file each in `circuits/`: `ota.sp`, `bank.sp`, `testunit.sp`, `sh.sp`, `buffer.sp` (with its
open-loop `buffer_amp`), `biasmirror.sp`; levels above: `core.sp` (ota + bank + testunit, the block to be drawn)
and `channel.sp` (the whole channel). Ports are in each file's `.subckt` line.

## Results

<!-- results: begin (doc/results.py) -->
Figures from signoff run signoff/houlux.toml of 2026-12-21 00:10 UTC on commit 7c89354. Netlist: "extracted" rows ran the whole channel with the drawn core (layout/core.py) extracted by Magic (capacitance) and the S/H, buffer and bias mirror as schematics; "schematic" rows ran schematics only (the stability bench breaks the OTA loop inside the core, so it wires the schematic OTA, bank and test unit). The noise figure is a .noise estimate; rows with mismatch samples show their worst sample; a row held at one corner with another supply shows it in that corner's column (linearity_ff_lowv: ff_hot at 1.71 V). Met: within the limit at every corner that ran; pending: listed in signoff/pending, with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|
| function_typical | <= 2 % | 0.4717 | - | - | - | extracted | met |
| function | <= 3 % | 0.4717 | 0.3536 | 0.422 | 0.5709 | extracted | met |
| ratio_match | <= 0.5 % | 0.009489 | 0.01989 | 0.0365 | 0.09264 | extracted | met |
| linearity | <= 0.5 % of 1.0 V | 0.02168 | 0.01093 | 0.0272 | 0.04632 | extracted | met |
| linear_swing | >= 1 V | - | 1.066 | - | - | extracted | met |
| noise | <= 1000 e- rms | 736.1 | 738.3 | 738.3 | 736.6 | extracted | met |
| reset_offset | <= 10 mV | 3.846 | - | - | - | extracted | met |
| pm_reset | >= 55 deg | 77.37 | 77.61 | 76.23 | 76.11 | schematic | met |
| pm_high_gain | >= 55 deg | 82.24 | 87.64 | 83.85 | 81.02 | schematic | met |
| pm_low_gain | >= 55 deg | 80.39 | 81.29 | 80.02 | 79.42 | schematic | met |
| pm_buffer | >= 55 deg | 81.93 | 93.3 | 90.98 | 77.19 | schematic | met |
| power | <= 160 uW | 90.89 | - | - | - | extracted | met |
| model_agreement | <= 1 % | - | - | - | - | - | pending: the real-number SystemVerilog model is not built yet (third step of the plan) |
| logic_bench | <= 0 failures | - | - | - | - | - | pending: the sequencer and its self-checking bench are not built yet (third step) |
| logic_reset | <= 0 outputs | - | - | - | - | - | pending: the sequencer's Icarus reset test is not built yet (third step) |
| logic_setup_slack | >= 0 ns | - | - | - | - | - | pending: the sequencer has not been through the OpenROAD flow yet (third step) |
| logic_hold_slack | >= 0 ns | - | - | - | - | - | pending: the sequencer has not been through the OpenROAD flow yet (third step) |
| logic_route_violations | <= 0 violations | - | - | - | - | - | pending: the sequencer has not been through the OpenROAD flow yet (third step) |
| noise_stretch | <= 650 e- rms | 736.1 | 738.3 | 738.3 | 736.6 | extracted | stretch (gates nothing): not met |
| linearity_fast_stretch | <= 0.5 % of 1.0 V | 0.02125 | 0.01005 | 0.05565 | 0.04774 | extracted | stretch (gates nothing): met |
| ratio_match_mismatch | <= 0.5 % | 0.07629 | - | - | - | extracted | met |
| ratio_match_vtest020 | <= 0.5 % | 0.007551 | 0.02757 | 0.03683 | 0.1277 | extracted | met |
| linearity_ff_lowv | <= 0.5 % of 1.0 V | - | - | - | 0.05679 | extracted | met |
<!-- results: end -->

The drawn core alone, `signoff run signoff/core.toml` of the same commit: **SIGNOFF PASS**: zero errors in Magic's
and KLayout's DRC decks, LVS match (98 devices, 10 ports), area 25,450 um^2; its own row core_ratio_match (the ratio
read at the core's output with the S/H as its load, extracted) 0.0021% at tt, 0.0022% at ss_cold, 0.039% at ff_hot
(limit 0.5%); the loop's step responses there (extracted, tt): overshoot 0.17% in reset, none in high and low gain,
settling to 0.1% of the step in 875 ns (reset), 968 ns (high gain, 0.4 V) and 196 ns (low gain). The floor plan and
its extracted couplings are in doc/core_layout.md; the drawing is doc/core_layout.png. Open items: signoff/pending
(the model, the sequencer and its flow, their two planted faults, and the buffer's settling budget).

## Using the channel

One frame, times from RST falling: sample 1 when SH falls at 2.0 us (the ADC reads the buffer 0.3 us later); SH
tracks again at 2.4 us; the LED pulse (T = 2 us) from 2.5 us; sample 2 when SH falls at 4.5 us + T; RST rises
0.1 us later; reset lasts at least 1 us. The result is sample 2 less sample 1: Q / C_f. Range changes (LOWG) only
in reset. Injection frames keep TEST high through reset: a falling frame drops TEST at 2.5 us (+Q/C_f),
a rising frame drops it at 0.1 us and raises it at 2.5 us (-Q/C_f); D = falling - rising in each range, and the
range ratio is D_high / D_low.

## Tools the project needs

- `signoff` (installed on this machine kind): the project's sign-off. `signoff run signoff/houlux.toml` runs
  every bench at every corner of the locked limits on the extracted core and the schematic S/H, buffer and bias
  mirror, and judges each row; `signoff run signoff/core.toml` checks the drawn core (DRC in Magic's and
  KLayout's decks, LVS in netgen, Magic's extraction) and runs the core's own bench on its extracted netlist. The
  last line of each is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything that
  failed is on the list in `signoff/pending`, which CI prints.
- ngspice 45, Magic, netgen, KLayout's Python module (`$PYTHON_EXE`) and the SKY130 kit under
  `$PDK_ROOT/sky130A` (models from `libs.tech/combined`).
- Python 3 with numpy and pytest (the measurement code `houlux/` and its tests).

## Commands

On a fresh machine of this kind, from the repository's root:

- `make typical` runs the whole channel at the typical corner (function, ratio and power benches) and prints
  its main figures.
- `make layout` draws the core (`layout/core.py`, klayout.db) into `build/layout/core.gds`; `make layout-png`
  also renders it to `doc/core_layout.png`.
- `make test` is the project's test, the one CI runs: the measurement tests (pytest), the layout, then
  `signoff run` on `signoff/houlux.toml` and on `signoff/core.toml`, then the open items in `signoff/pending`.
Both first install the Python packages they import (numpy, pytest; `make deps`); ngspice, the kit and signoff
come with the machine. `.ci/run` also installs the Debian packages it uses, then calls `make test`.
- `make blocks` runs the block benches (`benches/blocks/`) at the four corners; they are not in CI. Their results
  are in `benches/blocks/*.md`.
- `make stim` and `make cases` regenerate the benches' pin stimuli (`benches/frames.py`) and the measurement
  tests' synthetic waveforms (`tests/cases/make_cases.py`).

## Where things are

| path | what |
|---|---|
| `circuits/` | the blocks and the two levels above, hand-written SPICE with the reason for each size |
| `benches/*.sp` | whole-channel benches: function, ratio, ratio_vtest020, linearity, linearity_fast, swing, noise, offset, stability, power; and the core's own bench, core (doc/benches.md) |
| `benches/fixture.sp`, `benches/stim/` | the channel on the bench; the pin stimuli made by `benches/frames.py` |
| `benches/blocks/` | block benches (switch conductance, OTA gain and step, buffer gain and step, S/H, bias mirror) |
| `houlux/` | measurement code: reads ngspice's wrdata tables, finds the frames, returns gains, ratio, line fit, swing |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds its synthetic waveforms and their generator |
| `layout/` | `core.py` (the script that draws the core), `devices.py` (its device and wiring functions), `ota.py` (the OTA's part), `render.py` (doc/core_layout.png) |
| `signoff/` | `houlux.toml` (cells and benches), `houlux.limits.toml` (the locked limits, an unchanged copy), `core.toml` (the drawn core), `pending` |
| `tests/faults/` | the planted faults: patches that a [[fault]] entry applies to a copy of the project |
| `doc/` | design notes per block, `design_review.rst` (review findings and the runs that close them), `failures.md`, `crossings.md`, `datasheet.md`, `results.py`, `plots.py` |
