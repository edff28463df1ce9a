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
  resistance ~100x, so the PMOS cascode mirror sets the gain (at least 84.6 dB over OUT 0.40 to 1.20 V at every code
  and corner, schematic: "Every code", below; the drawn OTA has less, 84.2 dB at tt, TRIM 3, by the model bench's
  a_ota on the extracted core in tests/cases/channel_model_tt.params, run of 2026-12-21 11:13 UTC).
  Each booster is a loop of its own (booster, cascode gate, cascode source back to the booster's input); its
  output carries a MOS capacitor (XMC1, XMC2: W 7 / L 7, 0.37 pF, inverted at ~0.9 V) that sets its loop's
  crossover between the OTA's high-gain crossover and its reset and low-gain crossovers at every code (section
  "The boosters' loops").
- **PMOS cascode mirror** (XM10..XM13, wide swing): makes OUT single-ended; tops W 8 / L 1 (short: half the gate
  area, a high mirror pole for the reset loop's margin), cascodes W 20 / L 1.
- **Biases**: x1 legs of the diode feed the NMOS cascode bias (a low-W/L diode XM16), the sink bias (XM15 under
  its own cascode XM14; W 1/5 of a sink, so the sinks carry 5 IB_OTA), and a leg XM17 sinks IB_OTA from the PMOS
  cascode bias (XM18 over the triode device XM19). x1/2 legs feed the boosters' tails. All of these follow the
  trim, so the sinks and the cascodes scale with the tail. XM15's drain sits at nbs (0.19..0.46 V over the codes)
  while the sinks' drains sit at the fold level nbr, so the sinks carry a little more than 5 IB_OTA: +5.2% at
  TRIM 0 to +1.2% at TRIM 7 at tt, +8.1% to +2.6% at ss_cold, +5.5% to +2.0% at ss_hot, +2.8% to -0.04% at ff_hot
  (ota_gain_trim's sink_err_pct, runs below). The surplus flows in the NMOS cascodes (2 uA each at TRIM 3), which
  only raises their gm a little.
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
code's IB_OTA and 2 uA of IB_REF, DC servo at OUT 0.40, 0.80, 1.20, 1.40 and 1.45 V) and `ota_trim.sp` (each code
through its own bias mirror, tau_h and the closed-loop step). The fold level at each code is in
benches/blocks/ota_trim.md (fold_v_tk); the gain on the committed ota.sp is in "Every code", below.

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
margin fell to 54.2 deg at ss_hot (the cascodes' gm a quarter, the booster's unchanged). That W 3 / L 3 capacitor
set the doublet on the OTA's low-gain crossover at TRIM 7; it is now W 7 / L 7 (next section).

The bench is `houlux/boosters.py` (signoff bench `boosters`, rows pm_booster_schematic and pm_booster_extracted,
at least 55 deg): the loop broken at each booster's output by Tian's method (the cascode's gate moved onto its own
net with the probe between), in reset, in high gain at the reset level, at mid-scale and at OUT 1.40 V, and in low
gain at the reset level and at OUT 1.40 V, once on the schematic core (circuits/) and once on the extracted core
(its cascode fingers found by their gate, drain and source nets). Rows pm_booster_schematic_trim07 and
pm_booster_extracted_trim07 run it at TRIM 0 and 7; figures in README's results table.

## Every code: where the boosters' doublet sits, and the tops' room
**The doublet.** A booster closes a loop of its own around its cascode; in the OTA's loop gain it shows as a
pole-zero pair (a doublet) near the booster loop's crossover. The boosters' tails follow the trim (so that their
loops keep their margin at TRIM 0, doc/failures.md 61), and so does the OTA's gm: every crossover scales with the
code. With the 66 fF MOS capacitors of the fourth cut, the doublet sat at 10-12 MHz at TRIM 3 and 20-22 MHz at
TRIM 7, on the OTA's own low-gain crossover (23.8 MHz at ss_cold): 53.9 deg at TRIM 7 (doc/failures.md 79). It
cannot sit above the crossovers (the booster's second pole, its folding node, lies at 21-40 MHz), so it sits below
the reset and low-gain crossovers and above the high-gain crossover, at every code and corner, about a factor of
two from each: XMC1 and XMC2 are W 7 / L 7 (0.37 pF at 0.9 V). At TRIM 7, ss_cold, the boosters' loops cross at
5.5-5.7 MHz on the schematic core and 4.6-4.8 MHz on the extracted core (its wires add to the booster's output),
against 2.33 MHz (high gain) and 19.7 MHz (reset and low gain) for the OTA's loops; each booster's own margin is
83 deg or more there (`signoff sim signoff/houlux.toml boosters --corner ss_cold --at trim=7`, 2026-12-21 08:22
UTC; stability: `signoff sim ... stability --corner ss_cold --at trim=7 --schematic`, 08:17 UTC). A doublet below
the crossover adds a slow tail to the step, about 1/(2 pi f_doublet): ~30 ns at TRIM 7, ~60 ns at TRIM 3 and
~0.25 us at TRIM 0, inside the frame's windows at each code's pace (ota_trim below).

The high-gain step at each code through its own bias mirror (benches/blocks/ota_trim.sp, `benches/blocks/run.sh
CORNER benches/blocks/ota_trim.sp`, runs ending 2026-12-21 08:37 UTC, schematic, with XMC1/XMC2 W 7 and XM19 W 8):
tau_h 77 ns (TRIM 7, ss_cold) to 765 ns (TRIM 0, ff_hot), within 2% of the fourth cut's at every code and corner;
the 0.4 V step's error at the shortest window of each code's pace at most 0.055 mV (TRIM 3, ff_hot; 0.058 mV
before), so the pace table stands; the closed-loop step against the plate's step -0.035% to -0.083% (TRIM 0,
ss_cold; -0.041% before, the doublet's tail in the 8 us window: a gain term common to light and injection).

OTA loop margins at TRIM 0 and 7 after the change (schematic, benches/stability.sp, `signoff sim ... stability
--corner C --at trim=T --schematic`, runs ending 2026-12-21 08:17 to 08:27 UTC):

| TRIM | figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 7 | pm_reset / pm_high / pm_low, deg | 63.1 / 84.0 / 70.1 | 61.9 / 85.4 / 62.7 | 63.6 / 85.3 / 71.0 | 63.5 / 83.0 / 70.0 |
| 0 | pm_reset / pm_high / pm_low, deg | - | 78.5 / 88.2 / 81.0 | 75.3 / 86.7 / 78.1 | 74.4 / 86.9 / 76.9 |

**The tops' room.** The PMOS cascode's bias is a self-cascode: XM18 over the triode device XM19, both on IB_OTA,
so the tops' Vsd is XM19's drop, which grows with the code faster than the tops' Vdsat (0.128 to 0.252 V against
0.062 to 0.117 V from TRIM 0 to 7 at ss_cold with XM19 W 3). At TRIM 7 that left XM13 in triode at OUT 1.40 V
(63.5 dB). A fixed bias (the leg on IB_REF) would keep the drop but let XM13's Vsg fall at TRIM 0, moving the
fault there (doc/failures.md 80). XM19 is W 8 instead, sized for TRIM 7: ota_gain_trim (ideal sinks at each code's
IB_OTA, DC servo at OUT 0.40, 0.80, 1.20, 1.40 and 1.45 V; `benches/blocks/run.sh CORNER
benches/blocks/ota_gain_trim.sp`, runs ending 2026-12-21 08:21 to 08:23 UTC, schematic):

| figure | tt | ss_cold | ss_hot | ff_hot | budget |
|---|---|---|---|---|---|
| OTA gain, worst of TRIM 0..7 over OUT 0.40..1.20 V, dB | 89.7 | 84.6 | 89.0 | 93.1 | >= 80 |
| OTA gain at OUT 1.40 V, worst code, dB | 85.7 | 76.9 | 65.1 | 90.5 | |
| OTA gain at OUT 1.45 V, worst code, dB | 81.4 | 63.9 | 52.7 | 89.1 | >= 50 at ss_cold |
| tops' Vsd / Vdsat at OUT 1.40 V, TRIM 0, V | 0.116 / 0.068 | 0.096 / 0.063 | 0.128 / 0.076 | 0.136 / 0.074 | Vsd > Vdsat |
| tops' Vsd / Vdsat at OUT 1.40 V, TRIM 7, V | 0.183 / 0.125 | 0.160 / 0.118 | 0.198 / 0.139 | 0.208 / 0.133 | Vsd > Vdsat |
| XM13's Vsd / Vdsat at OUT 1.40 V, TRIM 7, V | 0.217 / 0.090 | 0.150 / 0.084 | 0.112 / 0.103 | 0.282 / 0.098 | Vsd > Vdsat |

The swing row at TRIM 0 and 7 (project row linear_swing_trim07, ss_cold): 1.150 V and 1.066 V (`signoff sim
signoff/houlux.toml swing --corner ss_cold --at trim=T`, 2026-12-21 08:28 UTC, extracted core; the fixture then had the switched ADC load).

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
