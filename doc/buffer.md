# Buffer: design note

`circuits/buffer.sp` (`buffer_amp`, the open-loop amplifier, and `buffer`, it in unity feedback), ports
`VDD VSS IN OUT IB`. Block benches: `benches/blocks/buffer_gain.sp`, `buffer_step.sp` and `buffer_noise.sp`,
results in `benches/blocks/buffer.md` and, at the crossings, in doc/crossings.md (earlier cuts there).

## What it is
buffer_amp is the open-loop amplifier: PMOS and NMOS input pairs in weak inversion (the PMOS pair's body on its
common source, the NMOS pair's on VSS), a folded cascode summing stage with an NMOS cascode-mirror load, an NMOS
common-source output with a PMOS load that is a current source at DC and, through a capacitor from the output
device's gate, a push-pull device in a transient (capacitive class AB, below), and Miller compensation (2.74 pF MIM
with a triode-NMOS zero resistor). buffer is one buffer_amp with INN tied to OUT.

Tail steering: one ~10 uA PMOS tail feeds the PMOS pair and a PMOS steering pair (XMSA/XMSB, gate on vsw = VDD -
Vsg of the small diode XMB10); as the input nears vsw the tail moves into the steering pair, whose drain current
is mirrored at 1/2 into the NMOS tail (~4.9 uA); a bleed from IB (XMB11) keeps that mirror from starving. So the
PMOS pair alone works (the NMOS pair holds a constant ~0.6% share, the bleed) from 0.3 V up to the handover (half
the tail at ~0.87 V at ss_cold, ~1.1 V at tt and ss_hot, ~1.38 V at ff_hot; the steering pair keeps the PMOS pair's
density and vsw is unchanged, so the handover is where the second cut's DC sweep put it) and only the NMOS pair
above it: the reset level and the injection span (0.40..0.80 V) see one pair, and the PMOS tail never starves
(the steering clamps its drain).

The fold follows the NMOS tail. The fold sources XM7/XM8 have their own bias diode XMB12, fed by a fixed sink
(XMB13, ~0.66 uA) and a sink on the steering mirror (XMB14, 1/6 of XMSD). Below the handover the fold carries only
~1.5 uA, enough to bias the cascodes; above it, about the NMOS tail plus that fixed part (5.4 uA against the tail's
4.9 at IN = 1.4 V, tt), as a folded stage needs so that the NMOS pair never starves a PMOS cascode. A fixed fold
would have to carry the largest NMOS tail at every level, and the mirror loads would carry it too (below).

Bias: the bias mirror sinks IB_BUF = 1 uA out of IB from the PMOS diode XMB0; every other current is mirrored from
it (no self-biasing). A 3.5 pF gate (XCB) on IB filters the diode's noise (a pole near 0.6 MHz): it reached OUT
through the output load XM16 (10% of the output noise at ff_hot in a scratch cut without it). As simulated at tt
(buffer_step): 25.2 uA at IN = 0.40 V (tail 10, fold 2 x 1.5, output 6.3, the legs and diodes the rest) and 33.8 uA
at 1.40 V (the fold 2 x 5.4, which carries the NMOS tail's 4.9, and its diode's 2.1); over the corners 24.4..26.0 uA
at 0.40 V and 31.3..33.8 uA at 1.40 V (benches/blocks/buffer.md). The PMOS mirrors from XMB0 (W = 3) carry ~0.7 of
their W ratio (the kit's wide devices); the comments beside the devices give the simulated currents.

## Why the sizes are what they are (fourth cut)
The third cut's output noise, 198..240 uV against ~130 uV planned, was 12 times kT/Cc in power, and its input pair
made only ~8% of it. A scratch device bench (each device's channel noise at 1 MHz against 4kT gm;
build/scratch/buffer/dev.sp, not in the tree) shows why: the kit's NMOS makes gamma ~2 at every L, the
weak-inversion PMOS pair ~0.5, the PMOS fold sources ~0.8..1.2. The NMOS mirror loads carried the fold current plus
the pair's (4.8 uA), so at about the pair's gm they made 4x its noise (33% of the output noise, plus 20% flicker),
the fold sources 2x (17%). So:

- Fold current only where it is needed (above): the loads carry 6.5 uA below the handover with a 10 uA tail,
  where a fixed fold above the NMOS tail would have made them carry 12 uA.
- Loads at the highest overdrive the headroom allows (XM13/XM14 2.375/4.6, Vov ~0.3 V; b2 must stay below x, the
  output device's gate, by the cascode's Vds): least gm for their current, and long for flicker. vcn unchanged
  (XMB6 0.42/12) leaves them >= 58 mV above Vdsat (ff_hot, 0.40 V).
- Fold sources on their own diode at L = 4 (Vdsat ~0.19 V against XMB0's ~0.14): less gm for their current. The
  PMOS cascode bias XMB8 went from 0.42/2 to 0.42/8 (Vsg ~1.5 V), so the sources keep Vsd 0.43..0.57 V.
- The first stage x2.5 (tail 4 -> 10 uA; the steering mirror and the cascodes in W) and the Miller capacitor
  1.2 -> 2.74 pF (XC1 36.85 x 36.85): what is left of the first stage's noise goes as kT/Cc, and the tail keeps gm/Cc
  for the settling (2.6..3.7 MHz over the corners and levels; settling <= 247 ns against 300). The NMOS tail is
  1/2 of the steering current (9/16 before): at the low fold current the PMOS side loses ~15% of its gm to the short
  pair's gds (the cascode's input conductance is lower), so at 1/2 the two sides run at about the same frequency.
- Slew boost XMS1 (0.42/2, gate on b2, drain on the fold bias). A falling input puts the whole PMOS tail into b2;
  the output-side load then sinks only the fold current, the NMOS cascode turns off, and x, which must rise for OUT
  to fall, gets only the fold current: 1.5 uA into 2.5 pF made 0.6 V/us and a 1.3..1.5 us return (attempt 3's
  first step). b2 then rises to near the PMOS tail node; XMS1, off (nA) at b2's ~0.38 V, pulls the fold bias down
  and the fold sources charge x with several uA until the loop closes: return 592..747 ns. It does nothing in
  small signal (at b2's level it carries 0.05..10 nA over the corners, at most 1.4% of the fold bias, common to
  both fold sources), and the rising direction needs no help (the diode side of the mirror takes the whole tail
  and the output side pulls x down with it).
- Zero resistor XM17 (5.6/4) with its gate on vz, from a leg (XMB15) through a diode of the same L (XMR2, 0.42/4)
  stacked on a replica of the output device at its current density (XMR1, 2.5/0.5, 1/8 of XM15): XM17's source
  sits at x, XMR2's at the replica's x level, so XM17 takes XMR2's overdrive (~0.22 V) and Rz = 1.5..1.9 / gm15 at
  every corner (10..16 kOhm). With its gate on VDD it was 1.6..3.7 / gm15 (the supply and the process move a
  triode's overdrive of ~1 V by a third): the zero fell under the crossover at the ss corners, widening the loop's
  band there (UGF 4.7 against 3.1 MHz at ss_hot in a scratch run with 2.4 pF), and with it the noise. XMB15 leaves
  saturation at ss_cold (vz ~1.59 V at 1.71 V: 0.59 uA instead of 0.65), which the corner runs include.
- Input and steering pairs kept at W = 80: at 2.5x the current they are still in weak inversion (the same gm), and
  the pairs' gates load the hold node. At W = 200 (attempt 3's second step) the ratio at ff_hot rose from 0.006% to
  0.053% (0.083% at TRIM 7) in paired schematic runs, most of it already at the hold node; at W = 80 it reads
  0.0075% (0.0050%), and the smaller drains also leave the summing nodes faster (margin 70.6 -> 76.1 deg at
  ff_hot).
- Output load XM16 W 24 -> 27 (6.3 uA): the output pole for the margin at ff_hot under the larger first stage.
- Capacitive class AB on the output load (after the fourth cut's first channel runs): XM16's gate on its own node
  g16, held at IB's level at DC by four NMOS in triode (XRB0..XRB3, 0.42/12, gate on VDD, no current) and coupled to
  x by XCA (MIM 30 x 30, ~1.9 pF, against XM16's ~0.45 pF of gate); the zero resistor XM17 W 5.6 -> 8.5 with it.
  Why: OUT rose only on XM16's fixed 6.3 uA, and with x at the bottom Cc sits in parallel with the 2 pF load, so
  OUT rose at 6.3 uA / 4.74 pF = 1.3 V/us, slower than the first stage (10 uA / 2.74 pF = 3.6 V/us) and than an
  RC-shaped input (0.4 V with a 190 ns time constant starts at 2.1 V/us). A class-A Miller stage slews cleanly only
  if its load current exceeds I_tail (1 + C_L/Cc), 17 uA here (the third cut's 4 uA and 1.2 pF asked ~11). So a
  large rising step pulled x from 0.59 to 0.11 V: that fall, through Cc, pulled OUT down first (the dip), and x's
  climb back on the fold's 1.5 uA (then XMS1, once b2 overflowed) pushed OUT up through Cc by about as much again
  (the overshoot); b2's jump from 0.1 to 1.0 V kicked the input through XM5's gate-drain capacitance. The model
  bench's steps deck showed it first (OUT 0.427 -> 0.402 -> 1.011 V on the CTIA's 0.41 -> 0.81 V step at tt: "not
  first order"). With XCA, a falling x pulls g16 down by ~0.8 of its swing and XM16 sources tens of uA, so x moves
  only as far as the output needs. In small signal XM16 adds ~0.8 of its gm to XM15's: with XM17 at 5.6 the zero
  sat low, the loop was wider and the noise 13 uV higher (ss_hot, 0.40 V: 139.0 against 126.0 uV); XM17 at 8.5
  (Rz x2/3) puts it at 122.7 uV and the margin at 74..79 deg (scratch runs, below). XCA at 22 x 22 (~1 pF) left
  1.0..1.6% overshoot on 20 ns edges (tt, ff_hot). The triode NMOS make a few MOhm, so XCA's charge holds through
  a ~1 us step: with two of them g16 drifted during the 1 V fall and its tail took the return to 50 uV to 1.07 us at
  tt (four: 0.80 us, eight: 0.78); the return is 0.73..0.87 us now (0.60..0.75 before). A PMOS there (gate on IB
  or VSS) sat in weak inversion at IB's ~0.7 V and left g16 0.15 V above IB (XM16 nearly off, the loop unstable),
  and four of L = 20 (or one) failed the operating point at ss_hot.
- Bleed XMB11 W x2.5 (0.42 -> 1.05, ~0.13 uA) with the steering mirror's widths, so st turns on from the bleed as
  fast as before.

Kept from the third cut, for its reasons: the steering reference and the pairs' sizes (handover above the span,
the PMOS pair's Vsg at ss_cold), the NMOS pair's bodies on VSS (no coupling of tn into a1/a2 while tn falls after
a frame that passed the handover), the cascode sizes' L, the output device.

## Large rising steps
Scratch runs (2026-12-21, /work/runs/buffer2/s/rise.sp: the fourth cut at 10:28..10:33 UTC, rfin_* with the cell
as now at 11:05 UTC; schematic: one buffer behind the 0.49 pF hold MIM into 2 pF; 0.40 -> 0.80 V and 0.40 -> 1.40 V
through a 20 ns edge and through 390 kOhm (~190 ns), 0.40 -> 0.80 V as a 0.5 us ramp), wrong-way dip / overshoot in
% of the step:

| corner | fourth cut, 20 ns (0.4 / 1.0 V) | fourth cut, RC | fourth cut, 0.5 us | with class AB, 20 ns | RC | 0.5 us |
|---|---|---|---|---|---|---|
| tt | 76 / 89 mV, 62 / 30% | 0 / 51 mV, 47 / 29% | 0, 1.7% | 0 mV, 0.41 / 0.36% | 0, < 0.01% | 0, 0.03% |
| ss_cold | 116 / 129 mV, 80 / 31% | 16 / 96 mV, 68 / 31% | 0, 3.5% | 0 mV, 0.36 / 0.18% | 0, < 0.01% | 0, 0.04% |
| ss_hot | 46 / 62 mV, 52 / 24% | 0 / 13 mV, 0 / 21% | 0, 0.8% | 0 mV, 0.03 / 0.03% | 0, < 0.01% | 0, 0.01% |
| ff_hot | 36 / 49 mV, 44 / 19% | 0 / 4 mV, 10 / 18% | 0, 0.9% | 0 mV, 0.24 / 0.50% | 0, < 0.01% | 0, 0.02% |

buffer_step.sp now runs the same steps (rise_dip_mv, rise_over_pct; benches/blocks/buffer.md). In the channel
(`signoff sim signoff/houlux.toml model --corner tt --samples 0`, 10:52 UTC, /work/runs/buffer2/model_tt) the CTIA's
0.41 -> 0.81 V step at 6 us now reaches OUT without a dip (26 uV) or overshoot, and the fit passes
(gain_err_pct 0.027).

## Noise
The output noise (1 kHz..1 GHz, IN on a DC source; benches/blocks/buffer.md has the runs) is, at 0.40 / 1.40 V:
114.9 / 129.4 uV at tt, 101.4 / 113.7 at ss_cold, 126.0 / 140.5 at ss_hot, 132.9 / 143.3 at ff_hot and 133.6 /
148.8 at ff_lowv_hot, against ~130 uV planned (the third cut: 198..240). `benches/blocks/buffer_noise.sp` with
`python3 -m houlux.post buffer_noise build/blocks/CORNER/buffer_noise` gives each device's share. At ss_hot, IN =
0.40 V (126.0 uV): the output device XM15 21% (and 3.6% flicker), the zero resistor XM17 19%, the mirror loads
XM13/XM14 21% (and 6% flicker), the output load XM16 8%, the PMOS pair 10%, the fold sources 5%. At 1.40 V the
NMOS pair works and makes 22% (the kit's NMOS noise), which is why that level reads 10..15 uV higher.

What is left does not scale with the Miller capacitor: XM15, XM17 and XM16 make 46..53% of the power at 0.40 V
and 35..42% at 1.40 V, 74..91 uV at every corner (about kT/C_L each, reaching OUT through the output pole; 2 pF of
ADC load). A lower zero resistance cuts XM17's part but costs margin and speed (XM17 at 3/4 of its resistance, a
scratch run on attempt 3's second step: 132 uV at ff_hot, 59.4 deg at tt). The first stage's part (70..120 uV)
falls as kT/Cc only with the tail current that keeps the settling. By estimate from the breakdown: ~130 uV at
0.40 V at every corner (the level of the noise row) needs it cut from 98 to 93 uV at ff_lowv_hot, Cc ~3.0 pF with
a ~11 uA tail, about +1 uA at 0.40 V but +2.5 uA at 1.40 V, where the supply is already 33.8 uA (tt) against the
~35 uA (+15) that the channel's power table leaves; ~130 uV at 1.40 V too needs it cut from 120 to 95 uV
(ff_lowv_hot), Cc ~4.3 pF with a ~16 uA tail, about +8 uA at 0.40 V and +13 uA at 1.40 V (some 47 uA there). A
larger load at OUT would cut the output stage's part instead, at the cost of its pole (the margin).

In the whole channel, the buffer's own noise at OUT (the noise bench's buffer_uv, at the dark level, 85 C) is
126..134 uV, 102..128 e- of the noise row (buffer_e; 202..238 e- with the third cut) against the plan's 80 e-
(runs in benches/blocks/buffer.md).

## Budgets (benches/blocks/buffer.md has the figures and runs)
Met at the four locked corners and ff_lowv_hot (schematic): settling <= 300 ns (247 ns worst, ss_hot), 1 V recovery
<= 1 us (747 ns worst, ss_hot), unity-gain phase margin >= 60 deg at every input level (73.4 deg worst, ss_cold),
open-loop gain >= 60 dB over 0.3..1.5 V at ss_cold (96.8 dB), calibration slope error <= 1.5 mV/V (-0.122
worst, ss_cold). Not met: output noise ~130 uV at ff_hot and ff_lowv_hot (133 and 134 uV at 0.40 V) and at 1.40 V at
ss_hot, ff_hot and ff_lowv_hot (140..149 uV); the block's ~15 uA: 24.4..26.0 uA at 0.40 V and 31.3..33.8 uA at
1.40 V (the third cut: 19.3..20.2, about the same at both levels).

In the channel (signoff sim, benches/blocks/buffer.md): pm_buffer 72.6..79.6 deg over the four corners and TRIM 0,
3 and 7 (locked row >= 55); the channel draws +11.1 uW at tt, TRIM 3 (paired schematic runs; 115.7 uW on the
extracted core, inside the 135 uW that ../shared/architecture.md (Power) allows), and TRIM 7 reads 169.1 uW (159.9
with the third cut). The ratio is the third cut's (paired at ff_hot: 0.0075% against 0.0060%); with 200 um input
pairs it was not (above). Every change to this cell moves the model's buffer parameters (g_buf, v_obuf, tau_buf,
the noise), so the model's tt parameter file is to be made again (make model-params).
