# Buffer: design note

`circuits/buffer.sp` (`buffer_amp`, the open-loop amplifier, and `buffer`, it in unity feedback), ports
`VDD VSS IN OUT IB`. Block benches: `benches/blocks/buffer_gain.sp`, `buffer_step.sp` and `buffer_noise.sp`,
results in `benches/blocks/buffer.md` and, at the crossings, in doc/crossings.md.

## What it is
buffer_amp is the open-loop amplifier: PMOS and NMOS input pairs in weak inversion (the PMOS pair's body on its
common source, the NMOS pair's on VSS), a folded cascode summing stage with an NMOS cascode-mirror load, a class-A
NMOS common-source output with a PMOS current-source load, and Miller compensation (1.2 pF MIM with a triode-NMOS
zero resistor). buffer is one buffer_amp with INN tied to OUT.

Tail steering: one ~4 uA PMOS tail feeds the PMOS pair and a PMOS steering pair (XMSA/XMSB, gate on vsw = VDD -
Vsg of the small diode XMB10); as the input nears vsw the tail moves into the steering pair, whose drain current
is mirrored at 9/16 into the NMOS tail (~2.25 uA); a bleed from IB (XMB11) keeps that mirror from starving. So the
PMOS pair alone works (the NMOS pair holds a constant ~1.5% share, the bleed) from 0.3 V up to the handover (half
the tail at ~0.87 V at ss_cold, ~1.1 V at tt and ss_hot, ~1.38 V at ff_hot in the second cut's DC sweep; the
steering pair keeps the PMOS pair's density, so the third cut's larger tail does not move it, and the calibration
slope error below confirms it) and only the NMOS pair above it: the
reset level and the injection span (0.40..0.80 V) see one pair, and the PMOS tail never starves (the steering
clamps its drain).

Bias: the bias mirror sinks IB_BUF = 1 uA out of IB from the PMOS diode XMB0; every other current is mirrored
from it (no self-biasing). As simulated at tt, IN = 0.40 V: diode 1, five bias legs ~0.66 each, tail 4.0, fold
sources 2 x 2.8, output 5.6 uA: 19.8 uA (19.3..20.2 over the locked corners). The PMOS mirrors from XMB0 (W = 3)
carry ~0.23 uA per um of W against XMB0's 0.33 (the kit's wide devices), so the fold sources and the output
load give about 0.7 of their W ratio; the comments beside the devices give the simulated currents.

## Why the sizes are what they are (third cut)
The settling budget (a 5 mV step to 50 uV in 300 ns into 2 pF) is small-signal: 50 uV is 1% of the step, about
4.2 time constants of the unity-gain loop as simulated, so the loop needs ~2.3 MHz of unity-gain frequency at
the slowest corner. That frequency is gm/(2 pi Cc) of the pair in use. The 1 V return (1.40 -> 0.40 V within the
1 us reset) is first slew-limited (the whole PMOS tail into Cc: the input falls, so the PMOS pair takes the tail)
and then the same small-signal settling from ~70 mV. The second cut (2 uA tail, 1.5 pF) gave 1.9 MHz at tt on the
PMOS side and 1.3 V/us: 359..453 ns and 1.2..1.5 us.

- PMOS tail 2.7 -> 4.0 uA (XM2 W 80 -> 120) and Cc 1.5 -> 1.2 pF (XC1 24.3 x 24.3): the PMOS side at 3.0..4.3 MHz
  over the corners, slew 3.3 V/us.
- NMOS tail 9/16 of the steering current (XM1 W 8 -> 4.5), ~2.25 uA: the NMOS pair (L = 0.5) has gm/Id ~24 where the
  short PMOS pair (L = 0.15, kept for its Vsg at ss_cold) has ~14, so at the full tail its side of the loop ran at
  1.7x the PMOS side's frequency and set the margin (the output pole, gm of XM15 over ~2.3 pF, is the same for both).
  At 9/16 the two sides run at about the same frequency (2.9 MHz at ss_hot, 3.5 MHz at ff_hot on the NMOS side).
- Fold sources back into saturation: the PMOS cascode XM9/XM10 has its body on VDD and a Vsg near 1.0 V, so with
  vcp from a W/L 0.5/1 diode its source a1 sat at VDD - 0.10 V and the fold sources ran in triode with ~1.9 uA
  instead of 3. vcp now comes from W/L 0.42/2 (Vsd 0.14..0.22 V), and the fold sources are W = 12 (~2.8 uA), above
  the 2.25 uA NMOS tail, as a folded stage needs (equal currents starved a cascode in the first cut, doc/failures.md 13).
- Mirror loads kept saturated at their new ~4.8 uA (fold plus PMOS pair): vcn from W/L 0.42/12 (was 0.42/5), which
  puts b1 at ~0.32..0.38 V; the output-side cascode XM12 keeps >= 0.18 V below x (~0.53 V at ff_hot).
- NMOS pair bodies on VSS (they were on tn, which needs an isolated p-well): with the bodies on tn, the pair's
  drain junctions coupled tn into a1/a2 while tn fell, at the bleed's ~50 nA, for microseconds after a frame that
  passed the handover; at ff_hot that left a ~35 uV tail on the 1 V return (recovery 1.73 us). On VSS, tn still
  takes ~1.5 us to fall, but nothing couples it into the summing stage (recovery 0.65 us at ff_hot). The body effect
  costs the NMOS pair nothing it needs: at IN = 1.5 V its tail keeps > 0.15 V.
- Zero resistor kept at W/L 0.5/1 (~10 kOhm): longer (1.2, 1.6) it puts the zero below the crossover at the ss
  corners (their triode resistance is highest), whose doublet slowed the settling there (benches/blocks/buffer.md).

## Noise
The output noise (1 kHz..1 GHz, IN on a DC source) is 198..240 uV over the locked corners and ff_lowv_hot against ~130 uV planned;
it was 184..227 uV in the second cut. `benches/blocks/buffer_noise.sp` with `python3 -m houlux.post buffer_noise
build/blocks/CORNER/buffer_noise` gives each device's share. At tt, IN = 0.40 V (205 uV): the NMOS mirror loads
XM13/XM14 33% thermal and 20% flicker, the fold sources XM7/XM8 17%, the zero resistor XM17 8%, the output device
XM15 6% (and 1% flicker), the PMOS input pair 8%, the output load XM16 2%; flicker in all 22%. Most of it is first-stage current noise integrated over the loop's band, which
comes to about kT/Cc times (1 + the loads' and fold sources' gm over the pair's, with the kit's noise factors): the
loads carry the fold current plus the pair's, at a lower Vov than the headroom allows to raise (b2 must stay
~0.15 V below x, the output device's gate), and the fold sources' Vov is that of the diode XMB0, which also sets
the output load's, so it cannot be raised without costing the output swing. What remains (XM15, XM16 and the zero
resistor: their noise reaches OUT through the output pole) is about kT/C_L and does not scale with Cc. Reaching
~130 uV (40% of today's power) needs the first-stage part (~80%) cut about four times: Cc near 5 pF, and four
times the tail current to keep gm/Cc for the settling, some 15 uA more.

In the whole channel, the buffer's own noise at OUT is ~235 uV at 85 C (the noise bench's buffer_uv), which the
noise row's estimate adds to the hold node's noise for each sample (doc/benches.md, noise).

## Budgets (benches/blocks/buffer.md has the figures and runs)
Met at the four locked corners and ff_lowv_hot (schematic): settling <= 300 ns, 1 V recovery <= 1 us, unity-gain
phase margin >= 60 deg at every input level, open-loop gain >= 60 dB over 0.3..1.5 V at ss_cold, the calibration
slope error (offset flat over 0.40..0.80 V). Not met: output noise ~130 uV (198..240 uV, above), and the supply
current rose from 16.3..17.2 to 19.3..20.2 uA against the ~15 uA planned (the whole channel's power row, 160 uW
at tt, has the room: +3 uA is +5.4 uW on 90.9 uW).
