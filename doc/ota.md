# OTA: design note

`circuits/ota.sp`, ports `VDD VSS INP INN OUT IB IB_REF`. Block bench results: `benches/blocks/ota.md`.

## What it is
The CTIA's amplifier: a single-stage folded cascode, compensated by its load (about 1 pF on OUT: the hold
capacitor, the bank's bottom plates and wiring). INN is SUM, the inverting input; INP is VREF (about 0.40 V).

- **Input pair** (XM4, XM5): PMOS, W 160 / L 0.5, 8 uA each, in weak inversion (gm/Id ~ 17 at 27 C, gm ~ 125 uS at
  85 C), their wells tied to the common source so the tail keeps ~0.3 V at ss, 1.71 V, -20 C with the input at
  0.40 V. The pair's gate capacitance (~0.16 pF at INN) is part of C_in, the noise gain's denominator.
- **Tail** (XM1): a x8 copy of the bias diode XM0 (IB 2 uA at TRIM 3: 16 uA), W +9% for its lower Vsd.
- **NMOS sinks** (XM6, XM7): 10 uA each at TRIM 3 (pair 8 + cascode branch 2), 20 uA at TRIM 7. W 30 / L 8:
  sized so that at 20 uA their Vdsat (0.226 V at ss_hot, 0.223 V at ff_hot) stays at least 50 mV under the fold
  level (0.31 and 0.29 V there); L 8 keeps 1/f and offset small. They are the largest noise source (below).
- **Gain-boosted NMOS cascodes** (XM8, XM9): a small PMOS-input booster each (XM20..XM29, ~1.2 uA at TRIM 3)
  holds its folding node at nbr, the fold level made from the untrimmed IB_REF (below). The boosters (~40 dB) raise the NMOS side's output
  resistance ~100x, so the PMOS cascode mirror sets the gain (>= 86 dB from OUT 0.40 to 1.20 V at every corner).
  Each booster is a loop of its own (booster, cascode gate, cascode source back to the booster's input); its
  output carries a MOS capacitor (XMC1, XMC2: W 3 / L 3, ~0.08 pF, inverted at ~0.9 V) that sets its loop's
  crossover at 7..13 MHz, under the folding node's pole (section "The boosters' loops").
- **PMOS cascode mirror** (XM10..XM13, wide swing): makes OUT single-ended; tops W 8 / L 1 (short: half the gate
  area, a high mirror pole for the reset loop's margin), cascodes W 20 / L 1.
- **Biases**: x1 legs of the diode feed the NMOS cascode bias (a low-W/L diode XM16), the sink bias (XM15 through
  its own cascode XM14, so it sees the sinks' Vds; 2/10 of a sink), and a leg XM17 sinks 2 uA from the PMOS
  cascode bias (XM18 over the triode device XM19). x1/2 legs feed the boosters' tails. All of these follow the
  trim, so the sinks and the cascodes scale with the tail.
- **Fold reference** (XM30..XM35): IB_REF (2 uA from the bias mirror, the same at every code) into its own PMOS
  diode, two x1 legs, and XM16, XM14, XM15 again (XM33..XM35): nbr = Vgs(XM33) - Vgs(XM34), the level at which the
  boosters hold f1 and f2. Supply current ~37 uA at TRIM 3 (ota_step, fourth cut: 36.6 to 37.3 uA).

## The fold reference: every trim code
The fold level is where the two boosters hold the folding nodes f1, f2. It must sit above the sinks' Vdsat (or the
sinks leave saturation) and below the reset level by the output cascode's saturation voltage (or the cascode leaves
saturation with OUT at the reset level, and the high-gain loop loses its gain there). In the first build the fold
level was the sink-bias chain's own nbs = Vgs(XM16) - Vgs(XM14), with both devices on the trimmed current: it rose
with the code (0.22 V at TRIM 0 to 0.46 V at TRIM 7, ss_hot) above the reset level, and at TRIM 6 and 7 the
high-gain step fell 5.2% and 15.2% short at ss_hot (doc/failures.md 55). Putting XM16 alone on a fixed current
would move the fault to TRIM 0 (the plan's review, T3). So the boosters' reference has a chain of its own on IB_REF,
untrimmed: nbr does not move with the code, and the trimmed chain still biases the sink diode XM15 (its drain at
nbs; the sinks follow the tail at every code). XM33 is a little wider than XM16 (1.35 against 1.2 um), which puts
nbr ~25 mV under TRIM 3's old fold level: room for the output cascode at TRIM 7's current. The sinks are then sized
for TRIM 7's 20 uA with their Vdsat at least 50 mV under nbr at the hot corners.

Block benches (schematic, doc/trim.md and benches/blocks/ota_trim.md): `ota_gain_trim.sp` (ideal sinks at each
code's IB_OTA and 2 uA of IB_REF, DC servo at OUT 0.40, 0.80, 1.20 V) and `ota_trim.sp` (each code through its own
bias mirror, tau_h and the closed-loop step). Runs of 2026-12-21 on this ota.sp:

| figure | tt | ss_cold | ss_hot | ff_hot | budget |
|---|---|---|---|---|---|
| fold level nbr, V (every code, OUT 0.40 V) | 0.265 | 0.243 | 0.308..0.309 | 0.292..0.293 | within +-30 mV over the codes |
| sinks' Vdsat at TRIM 7, V | 0.191 | 0.164 | 0.226 | 0.223 | <= fold - 50 mV at 85 C |
| OTA gain, worst of TRIM 0..7 and OUT 0.40..1.20 V, dB | 96.6 | 92.3 | 91.8 | 95.0 | >= 80 |
| OTA gain at OUT 0.40 V, TRIM 7, dB | 102.7 | 105.7 | 91.8 | 94.6 | >= 80 |

## The boosters' loops
Each booster is a feedback loop: its output drives the cascode's gate, the cascode's source (the folding node)
follows, and the booster's input reads it. Its second pole is the folding node's, gm of the cascode over the node's
capacitance (the pair's and the sink's drains, ~0.4 pF); its crossover is the booster's gm over its output node's
capacitance. Without compensation the crossover (~21 MHz) sat above that pole: 31.6 to 50.1 deg at tt (schematic;
these and the figures below to the MOS capacitor are `signoff sim ... boosters --schematic` runs of 2026-12-21,
04:30 to 04:45 UTC, the extracted ones the sign-off run of 05:50 UTC).
A smaller booster tail (a quarter of the current) moved the crossover only to 14 MHz (42.8 to 61.9 deg), since the
booster's output node is mostly the cascode's gate. A MOS capacitor on each booster output (nfet W 3 / L 3 with
source, drain and body on VSS, ~0.08 pF in inversion) brings the crossover to 7..13 MHz: 67 deg or more at every
corner on the schematic, more on the extracted core (its wires add to the output node). The boosters' tails follow
the trim, like the cascodes whose gm is their loop's second pole: with the tails on the fixed IB_REF, TRIM 0's
margin fell to 54.2 deg at ss_hot (the cascodes' gm a quarter, the booster's unchanged).

The bench is `houlux/boosters.py` (signoff bench `boosters`, rows pm_booster_schematic and pm_booster_extracted,
at least 55 deg): the loop broken at each booster's output by Tian's method (the cascode's gate moved onto its own
net with the probe between), in reset and in high gain at the reset level and at mid-scale, once on the schematic
core (circuits/) and once on the extracted core (its cascode fingers found by their gate, drain and source nets).
Figures in doc/trim.md for TRIM 0 and 7 and in README's results table for TRIM 3.

## Noise (the stretch row, 650 e-)
The noise row is a .noise estimate at 85 C (benches/noise.sp, which also prints each device's share of the output
noise power, thermal and flicker apart). On the landed OTA (sinks W 50 / L 4 at 11 uA, fold level 0.22 V) the
sinks gave 67% of the output noise power (56% thermal, 11% flicker), the pair 14%, the PMOS tops 6%: 853 e- at tt
(schematic). The sinks' gm (176 uS) was larger than the pair's (129 uS), and that gm is what their thermal noise
follows. Three attempts, recorded in doc/failures.md (noise), lowered it: a narrower sink at the same area, a
higher fold level so the narrower sink stays saturated, and 2 uA rather than 3 uA in the cascode branches, so
the sinks carry 10 uA. The result, 697 e- at tt and 702 e- worst (ff_hot), schematic, misses the 650 e- stretch (on the extracted core, the sign-off run of 2026-12-21 00:10 UTC reads 736 e- at tt and 738 e-
worst):
the sinks still give ~47% (their Vdsat must stay below the fold level, 0.26 to 0.34 V over the corners, which must stay
below the reset level by the NMOS cascode's saturation voltage for the NMOS cascode), and the pair's own thermal noise is ~17%. A lower fold level costs the
OTA's gain at the reset level (a run with XM16 W 0.8 read a charge gain 10% low).

The fourth cut (every trim code, this build) sizes the sinks for TRIM 7's 20 uA under a fold level that must leave
the output cascode room at the reset level: W 30 / L 8, whose Vov at TRIM 3's 10 uA is lower, so their gm and
thermal noise are higher. At tt (schematic, the noise bench's breakdown by device, old reading at the buffer output; `signoff sim
signoff/houlux.toml noise --corner tt --schematic` of 2026-12-21 04:35 UTC, with the second-cut buffer)
the sinks give ~60% of the output noise power (54.5% thermal, 5.4% flicker), the pair ~19%: 743.6 e- against the
third cut's 697 e- on the same reading. The noise row is now read as the specification defines it (the hold node
plus the buffer's own noise, doc/benches.md): 871 to 921 e- at 85 C on the extracted core (README's results table),
under the 1000 e- limit; the stretch (650 e-) is the low-noise mode's aim in the next version.

## What the benches show
`benches/blocks/ota_gain.sp`: open-loop gain against output level (DC servo) and C_in; `ota_step.sp`: tau_h from a
high-gain step, settling of a 0.4 V step, reset offset, supply current, and the loop gain of the reset, high-gain
and low-gain loops by Tian's method. Figures per corner in `benches/blocks/ota.md`; at the crossings in
`doc/crossings.md`.
