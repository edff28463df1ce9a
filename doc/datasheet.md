# Houlux photodiode channel: datasheet (drawn core, extracted)

The core (OTA, bank, test unit) is drawn (layout/core.py) and its rows are simulated on its extracted netlist
(Magic, capacitance); the S/H, the buffer and the bias mirror are schematic. The signed-off figures, row by row
and corner by corner, are README's results table, which names its run and says schematic or extracted. The
curves below come from that same run (`python3 doc/plots.py build/signoff/houlux`). The full datasheet (model,
calibration procedure with the sequencer, more curves) comes with the model and the sequencer.

## Pins

| pin | dir | level | what |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply |
| IBIAS | in | 1 uA drawn from VDD | bias reference, into an NMOS diode |
| TRIM0..2 | in | 1.8 V logic | OTA bias: IB_OTA = 0.5 uA x (1 + code); default code 3 |
| VREF | in | ~0.40 V | CTIA reference (non-inverting input); decouple at the pin |
| VTEST | in | <= 0.40 V | test-injection step; decouple at the pin |
| PD | in | ~VREF | photodiode cathode (anode on VSS); photocurrent leaves PD |
| RST | in | 1.8 V logic | 1: reset (switch across the feedback capacitor) |
| LOWG | in | 1.8 V logic | 1: low gain (2.1 pF), 0: high gain (0.1 pF); change in reset only |
| SH | in | 1.8 V logic | 1: track, 0: hold |
| TEST | in | 1.8 V logic | test unit's plate: 1 on VTEST, 0 on VSS |
| OUT | out | 0.3 to 1.5 V | buffer output into a 2 pF ADC input |

## Operation

| quantity | value |
|---|---|
| charge gain, high gain | 1 / 0.1 pF = 10 V/pC (1.6 uV/e-); full scale 0.1 pC = 1.0 V above reset |
| charge gain, low gain | 1 / 2.1 pF = 0.476 V/pC; full scale 2.1 pC |
| frame | RST falls at 0; samples at SH's falling edges, 2.0 us and 4.5 us + T; light between 2.5 and 2.5 + T us; RST rises at 4.6 + T; reset >= 1 us |
| calibration | per range: a falling (TEST 1 -> 0 at 2.5 us) and a rising (0 -> 1 at 2.5 us, after a pre-step at 0.1 us) injection; D = falling - rising; range ratio D_high / D_low (average 1024 frames of each, doc/design_review.rst C2) |
| supply current | about 50 uA at TRIM 3 (power bench: README) |

## Curves

The two function frames at tt (vertical lines: the ADC's reads):

![function frames at tt](frame_tt.png)

The swing staircase at ss_cold (1.71 V, -20 C): each 50 mV packet's step against the reference step:

![swing staircase at ss_cold](swing_ss_cold.png)

The drawn core (build/layout/core.gds rendered by `layout/render.py`): the OTA on the left, the switches and their
logic in the middle (test unit above SUM's shielded line, bank below), the 7 x 7 MIM array on the right (unit 0
and the test unit at its centre, units 1..20 in the four outer rows of the inner 5 x 5, a ring of dummies):

![drawn core](core_layout.png)

## Block figures (block benches, `benches/blocks/*.md`; schematic)

| block | figure | worst corner |
|---|---|---|
| OTA | DC gain over OUT 0.40 to 1.20 V (third cut) | 86.1 dB (ss_hot); 85.8 dB at the crossing fs_hot |
| OTA | high-gain settling time constant tau_h (third cut) | 216 ns (ff_hot) |
| OTA | offset sigma, 10 mismatch samples at tt (second cut; not rerun) | 1.59 mV |
| bank | reset / range switch at 0.40 V, ss_cold | 1.46 / 1.21 kOhm |
| S/H | on-resistance over 0.3 to 1.5 V (transmission gate), worst at ss_cold | 97 kOhm; settles to 0.1 mV in 472 ns |
| S/H | pedestal departure from its own line over 0.4 to 1.4 V | 0.041 mV (ff_hot) |
| buffer | open-loop gain over 0.3 to 1.5 V | 78.2 dB (ff_hot); 86.6 dB at ss_cold |
| buffer | calibration slope error (offset slope at 0.40 V less its mean over 0.40 to 0.80 V) | 0.065 mV/V (ss_cold) |
| buffer | 5 mV settling to 50 uV / 1 V recovery / output noise | 453 ns / 1.48 us / 227 uV (ss_hot): over budget, listed in signoff/pending |
| bias mirror | trim error against the ideal code | 0.066% (ff_hot) |
