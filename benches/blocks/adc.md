# adc: the ADC's acquisition, block bench results (schematic, run by benches/blocks/run.sh)

The whole channel (every block's schematic from circuits/, channel.sp's wire loads) in the benches' fixture
(`benches/fixture.sp`), whose ADC is a sampling switch onto a 2 pF array that it empties to VSS after each
conversion (doc/benches.md, the fixture). The question: how late before an SH fall may the ADC connect its emptied
array to OUT and leave the result within 0.1 mV? A SAR leaves its array far from OUT after a conversion; emptied
to VSS is the far end. The datasheet's acquisition rule rests on the last section's runs (the committed buffer).

## Bench (`benches/blocks/adc_acquire.sp`)
Stimulus `benches/stim/adc_acquire.sp`, from `benches/frames.py` (`acquire_pins`, the frame table at pace 0, TRIM
3). Per range (high gain, then low gain) 19 frames, each with a full-scale pulse (50 nA or 1.05 uA for 2 us: 1.0 V
above reset at tt, OUT ~1.39 V at sample 2; 0.87 V at ss_cold and ss_hot, where the MIM unit is 14% larger, OUT
~1.26 V; 1.15 V at ff_hot, OUT ~1.54 V):

- the ADC at its limit, as every bench runs it: emptied and connected 22 ticks after adc_convert, 2.1 us before
  sample 1 (0.1 us before RST falls) and 3.1 us before sample 2 (mid-gate, SH tracking);
- twice (second and last) the ADC connected through both samples: the fixed 2 pF load of the earlier fixture, the
  reference;
- the reconnect 2.5, 2.0, 1.8, 1.6, 1.4, 1.2, 1.0, 0.8, 0.6 us before sample 2, sample 1 as at the limit;
- the reconnect 1.8, 1.6, 1.4, 1.2, 1.0, 0.8, 0.6 us before sample 1 (after the RST fall), sample 2 at the limit.

Each sample is read as the whole-channel benches read it, OUT 0.3 us after the SH fall (houlux/measure.py), which
is the array's voltage at the instant the switch opens (it opens 5 ns later, the ADC's aperture delay). The error
is the frame's result less the mean of the two reference frames. acquire2_us and acquire1_us are the shortest lead
in each list from which every longer one keeps |error| <= 0.1 mV in both ranges; acquire_us the larger.
The time step is capped at 2 ns (the whole-channel benches cap it at 20 ns): with the 20 ns cap a first run's two
reference frames differed by 62 uV in high gain and frames at the limit read 40 uV off, as large as what is judged;
with 2 ns the references agree within 15 uV.

## Results (schematic; runs of 2026-12-21 08:23 to 09:33 UTC)
`benches/blocks/run.sh CORNER benches/blocks/adc_acquire.sp`, about 10 min each (tt and ss_cold at 08:23 on the
working tree; ff_hot at 09:09 and ss_hot at 09:21 on a copy of it, because the working tree's buffer had changed
meanwhile). All four ran the same circuits: the OTA of the working tree (circuits/ota.sp md5 2cedec74..., the
boosters' compensation under change by another helper), the buffer (md5 3f04449e...), S/H, bias mirror, bank and
test unit as committed.

Error of the CDS result in uV, against the fixed load, by the reconnect's lead before the SH fall:

| lead before sample 2 (us) | 3.1 (limit) | 2.5 | 2.0 | 1.8 | 1.6 | 1.4 | 1.2 | 1.0 | 0.8 | 0.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| high gain, tt | 16 | 7 | 24 | 18 | 3 | -50 | -280 | -1516 | -7014 | 5265 |
| low gain, tt | -5 | -1 | -3 | -6 | 0 | -2 | 2 | 4 | -4566 | 241 |
| high gain, ss_cold | 16 | 18 | 7 | 7 | 11 | -28 | -308 | -1918 | -7971 | 12252 |
| low gain, ss_cold | -11 | -7 | -2 | -7 | -9 | -12 | -13 | -166 | -5991 | 6197 |
| high gain, ss_hot | -2 | 1 | 1 | -1 | -4 | -16 | -77 | -359 | -1494 | -2299 |
| low gain, ss_hot | 4 | -2 | -2 | -3 | -4 | -2 | -3 | -12 | -302 | -6364 |
| high gain, ff_hot | 23 | 16 | 18 | 17 | 15 | -21 | -160 | -702 | -3274 | 4262 |
| low gain, ff_hot | 0 | -2 | -7 | 0 | 0 | 0 | -4 | -5 | -1107 | 119 |

| lead before sample 1 (us) | 2.1 (limit) | 1.8 | 1.6 | 1.4 | 1.2 | 1.0 | 0.8 | 0.6 |
|---|---|---|---|---|---|---|---|---|
| high gain, tt | 16 | 21 | 8 | 10 | 69 | 230 | 807 | 2070 |
| low gain, tt | -5 | -5 | -3 | -2 | 7 | 43 | 244 | 1016 |
| high gain, ss_cold | 16 | 8 | 9 | 20 | 63 | 308 | 1255 | 3609 |
| low gain, ss_cold | -11 | -4 | 0 | -2 | -2 | 46 | 360 | 1757 |
| high gain, ss_hot | -2 | 2 | 5 | 21 | 63 | 167 | 348 | 657 |
| low gain, ss_hot | 4 | 3 | -1 | 3 | 17 | 52 | 141 | 362 |
| high gain, ff_hot | 23 | -4 | -14 | -1 | 32 | 89 | 304 | 741 |
| low gain, ff_hot | 0 | -2 | 1 | 3 | 13 | 25 | 80 | 337 |

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| acquire2_us (before sample 2) | 1.4 | 1.4 | 1.2 | 1.4 |
| acquire1_us (before sample 1) | 1.2 | 1.2 | 1.2 | 1.0 |
| acquire_us | 1.4 | 1.4 | 1.2 | 1.4 |
| reference result, high / low gain (mV) | 995.217 / 995.683 | 868.851 / 869.321 | 869.214 / 869.507 | 1149.38 / 1149.86 |
| the two references apart, high / low (uV) | -4.1 / -3.4 | -5.1 / 15.2 | 0.8 / 5.8 | -0.9 / 3.2 |
| the kick on a settled OUT (high gain, 1.6 us before sample 2): OUT before (V) | 1.387 | 1.263 | 1.257 | 1.536 |
| OUT's dip (V) | 1.237 | 1.127 | 1.121 | 1.354 |
| OUT 300 ns later, against before (mV) | -460 | -408 | -320 | -526 |
| the hold node's largest move through the buffer's input pairs (mV) | 49.3 | 37.9 | 39.4 | 64.7 |
| the hold node 300 ns later (mV) | +9.0 | +2.9 | +9.5 | +12.6 |
| the fixture ADC's own pedestal on its array at the opening, sample 1 / sample 2 (mV) | -2.57 / +1.64 | -2.08 / +0.38 | -2.20 / +1.31 | -3.01 / +3.47 |

On this (third-cut) buffer the shortest lead that kept 0.1 mV was 1.4 us before an SH fall at pace 0 (swept at
TRIM 3, one sample at a time), at the four locked corners: 1.4 us before sample 2 leaves the high-gain result 50 uV
off at tt, 1.2 us 280 uV (308 at ss_cold). Before sample 1 1.2 us is enough (69 uV), 1.0 us is not (230 uV at tt, 308 at ss_cold). The sequencer's limit of 22 ticks after adc_convert
leaves 2.1 us before sample 1 and 3.1 us before sample 2: 0.7 us of margin, and the whole-channel rows run so
(their figures with the switched load are in doc/benches.md).

What takes the time: the emptied array pulls OUT from ~1.39 V to ~0.15 V at once (charge sharing through the
switch), and the buffer's class-A output climbs back on its 5.6 uA pull-up (about 2.6 V/us into the array: OUT is
still 0.46 V low 300 ns later); meanwhile its input pairs' gate charge kicks the hold node by up to 49 mV, which the
S/H's switch returns to the CTIA output and the OTA's loop settles (tau_h). High gain is the slower range (the OTA's
feedback factor there is about a tenth of low gain's: 0.1 pF against ~2.2 pF on SUM). A lead shorter than ~0.7 us
lands the sample in the buffer's recovery itself: the errors there are millivolts (12 mV at 0.6 us, ss_cold).

At TRIM 0 (pace 2, every time x 4; a scratch copy of the deck with `.param trim=0`, the stimulus
`acquire_pins(2)` from benches/frames.py and each sample read at adc_convert, 1.2 us after the SH fall; the leads
x 4; runs of 2026-12-21 08:34 to 08:58 UTC, about 23 min each, same circuits as above, the third-cut buffer):

| lead before sample 2 (us) | 12.4 (limit) | 10 | 8 | 7.2 | 6.4 | 5.6 | 4.8 | 4.0 | 3.2 | 2.4 |
|---|---|---|---|---|---|---|---|---|---|---|
| high gain, tt | -2 | -4 | -13 | -14 | -3 | -14 | 0 | -2 | -3 | -10 |
| low gain, tt | 13 | 14 | 16 | 13 | 17 | 13 | 18 | 23 | 19 | 14 |
| high gain, ss_cold | -29 | -30 | -29 | -18 | -21 | -28 | -20 | -28 | -40 | -97 |
| low gain, ss_cold | 5 | 10 | 8 | 14 | 13 | 23 | 5 | 11 | 23 | 4 |

| lead before sample 1 (us) | 8.4 (limit) | 7.2 | 6.4 | 5.6 | 4.8 | 4.0 | 3.2 | 2.4 |
|---|---|---|---|---|---|---|---|---|
| high gain, tt | -2 | 1 | 11 | 1 | 22 | 0 | 5 | 22 |
| low gain, tt | 13 | 23 | -17 | -17 | -17 | -12 | -12 | -16 |
| high gain, ss_cold | -29 | -2 | -1 | 1 | 0 | 6 | 12 | 31 |
| low gain, ss_cold | 5 | 13 | -3 | -1 | -5 | -11 | 24 | -4 |

Every lead down to 2.4 us (the shortest tried) keeps 0.1 mV at pace 2, the closest -97 uV at ss_cold; the
references agree within 37 uV (tt, low gain), which sets the floor of these tables. So on that buffer a lead
stated in time x 2^pace (5.6 us at pace 2) held there with room: the time that pace 0 needed (1.2 to 1.4 us at
TRIM 3) did not grow four times at TRIM 0. The kick is as at pace 0 (OUT from 1.417 to 0.153 V at tt, the hold
node 50 mV). Pace 1 (TRIM 1 and 2) was not swept.

**With the buffer under change** (the working tree's circuits/buffer.sp, md5 4ce22812... at 09:09 UTC and
879f15ae... at 09:21 UTC, which gave the same figures to the last digit: input pairs 2.5 times wider, a 2.8 pF
Miller capacitor; same OTA; runs of 09:09 to 09:41 UTC, ff_hot and ss_hot on the working tree, tt and ss_cold on a
copy of it) the kick grows and its recovery slows, and the third cut's 1.4 us lead no longer holds:

| lead before sample 1 (us) | 2.1 (limit) | 1.8 | 1.6 | 1.4 | 1.2 |
|---|---|---|---|---|---|
| high gain, tt | (-418, start-up) | 149 | 349 | 860 | 1741 |
| low gain, tt | -3 | 67 | 119 | 342 | 791 |
| high gain, ss_cold | 55 | 1077 | 1557 | 2415 | 3160 |
| low gain, ss_cold | 89 | 533 | 793 | 1413 | 2047 |
| high gain, ss_hot | (-131, start-up) | 98 | 250 | 522 | 998 |
| high gain, ff_hot | (-430, start-up) | -26 | 62 | 202 | 535 |

Before sample 2, 1.6 us leaves -169 uV at tt (high gain) and 1.4 us -986 uV at ss_cold; in low gain at ss_cold
every frame with the ADC switched reads 78 to 89 uV above the fixed load from the longest lead down to 1.4 us. The
hold node moves 83 mV at tt (49 with the third cut), 108 mV at ff_hot (65). So the latest reconnect that
keeps 0.1 mV is about 2.1 us before sample 1 at ss_cold, exactly the limit's lead, with no margin. The first frames
after power-up also drift: frame 0 (sample 1 at 5 us after the start) reads -418, -430 and -131 uV at tt, ff_hot
and ss_hot against the references, the next frames at ff_hot +204, +84, +56 uV, and the two references, 136 us
apart, differ by 77 uV at tt and 91 uV at ff_hot; with the third cut frame 0 reads 16, 23 and -2 uV. So the sweep
was taken again on the buffer that was committed (last section).

Not swept: other levels (the kick grows with OUT's level, as the array starts at VSS: the full-scale pulse is the
worst of the range; at ss_cold the same charge reaches only 0.87 V above reset), the crossings, mismatch.

Rerun: `benches/blocks/run.sh CORNER benches/blocks/adc_acquire.sp` (about 10 min at tt).

## With the committed buffer (fourth cut, capacitive class-AB output)
Runs of 2026-12-21 11:11 to 11:20 UTC (`benches/blocks/run.sh CORNER benches/blocks/adc_acquire.sp`, the four
locked corners, schematic, TRIM 3, pace 0) on the committed circuits (circuits/buffer.sp md5 81ff2f9d..., the OTA
with its W 7 / L 7 booster capacitors and XM19 W 8). Error of the CDS result in uV against the mean of the two
reference frames (fixed load):

| lead before sample 2 (us) | 3.1 (limit) | 2.5 | 2.0 | 1.8 | 1.6 | 1.4 | 1.2 | 1.0 | 0.8 | 0.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| high gain, tt | 17 | -2 | 3 | 11 | 2 | 11 | 10 | 26 | 34 | 55 |
| low gain, tt | 7 | 11 | 7 | 5 | 4 | 9 | 10 | 16 | 31 | 62 |
| high gain, ss_cold | 10 | 5 | 5 | 9 | 5 | 3 | 6 | 21 | 32 | 51 |
| low gain, ss_cold | 0 | 10 | 10 | 10 | 5 | 13 | 9 | 24 | 31 | 49 |
| high gain, ss_hot | 15 | 9 | 5 | 6 | 6 | 8 | 11 | 17 | 26 | 15 |
| low gain, ss_hot | 7 | 10 | 9 | 7 | 7 | 7 | 11 | 14 | 25 | 50 |
| high gain, ff_hot | 7 | -4 | 0 | 1 | 9 | -4 | 14 | 24 | 35 | 71 |
| low gain, ff_hot | 8 | 12 | -2 | 13 | 4 | -1 | 6 | 6 | 32 | 73 |

| lead before sample 1 (us) | 2.1 (limit) | 1.8 | 1.6 | 1.4 | 1.2 | 1.0 | 0.8 | 0.6 |
|---|---|---|---|---|---|---|---|---|
| high gain, tt | 17 | -12 | -7 | 13 | 5 | -4 | 5 | 60 |
| low gain, tt | 7 | -9 | -5 | 1 | 0 | -1 | -1 | 6 |
| high gain, ss_cold | 10 | -9 | -2 | 3 | -6 | 2 | 1 | 30 |
| low gain, ss_cold | 0 | -9 | -1 | -5 | -8 | -7 | -8 | 0 |
| high gain, ss_hot | 15 | -3 | -1 | 0 | 2 | 5 | 17 | 61 |
| low gain, ss_hot | 7 | 0 | 4 | 3 | 2 | 4 | 4 | 14 |
| high gain, ff_hot | 7 | -16 | -15 | -11 | -7 | -16 | 19 | 64 |
| low gain, ff_hot | 8 | -6 | -5 | -1 | -2 | -4 | 0 | 6 |

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| acquire_us (every lead swept keeps 0.1 mV; 0.6 us is the shortest swept) | 0.6 | 0.6 | 0.6 | 0.6 |
| the two references apart, high / low (uV) | -7.3 / 3.5 | 1.2 / 4.9 | -5.2 / -0.4 | -6.1 / -5.3 |
| the kick: OUT before / its dip (V) | 1.404 / 1.207 | 1.277 / 1.091 | 1.271 / 1.088 | 1.557 / 1.299 |
| OUT 300 ns later, against before (mV) | 3.6 | 1.8 | 5.6 | 6.3 |
| the hold node's largest move / 300 ns later (mV) | 40.3 / 2.1 | 31.7 / 0.9 | 33.1 / 2.2 | 51.6 / 4.0 |

The class-AB output pulls OUT back within a few hundred ns (the class-A third cut was still 0.46 V low 300 ns
later), so every lead swept, down to 0.6 us, keeps the result within 0.1 mV: 73 uV at worst (ff_hot, low gain,
0.6 us before sample 2), 35 uV or less from 0.8 us up. Each of these frames moves one sample's reconnect, the
other at the limit; each sample's error enters the result, so with a short lead before both SH falls the two
errors add, and no frame here swept that. With both at the limit (2.1 us before sample 1, 3.1 us before sample 2)
the result is within 17 uV of the fixed load at every corner: that is what the datasheet's acquisition rule asks
for (connected again no later than the limit, 22 ticks after adc_convert, until the next adc_convert). The pace 2
sweep above (third-cut buffer) was not rerun on this buffer.
