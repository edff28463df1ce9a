# OTA: design note

`circuits/ota.sp`, ports `VDD VSS INP INN OUT IB`. Block bench results: `benches/blocks/ota.md`.

## What it is
The CTIA's amplifier: a single-stage folded cascode, compensated by its load (about 1 pF on OUT: the hold
capacitor, the bank's bottom plates and wiring). INN is SUM, the inverting input; INP is VREF (about 0.40 V).

- **Input pair** (XM4, XM5): PMOS, W 160 / L 0.5, 8 uA each, in weak inversion (gm/Id ~ 17 at 27 C, gm ~ 125 uS at
  85 C), their wells tied to the common source so the tail keeps ~0.3 V at ss, 1.71 V, -20 C with the input at
  0.40 V. The pair's gate capacitance (~0.16 pF at INN) is part of C_in, the noise gain's denominator.
- **Tail** (XM1): a x8 copy of the bias diode XM0 (IB 2 uA at TRIM 3: 16 uA), W +9% for its lower Vsd.
- **NMOS sinks** (XM6, XM7): 10 uA each (pair 8 + cascode branch 2). They were the largest noise source (see
  below), so they are long and narrow: W 18 / L 8, a low gm for their current, and their area keeps 1/f and
  offset small.
- **Gain-boosted NMOS cascodes** (XM8, XM9): a small PMOS-input booster each (XM20..XM29, ~1.2 uA) holds its
  folding node at nbs, the fold level of the sink-bias replica. The boosters (~40 dB) raise the NMOS side's output
  resistance ~100x, so the PMOS cascode mirror sets the gain (>= 86 dB from OUT 0.40 to 1.20 V at every corner).
  Their unity-gain frequency (~12..16 MHz) sits above the reset loop's crossover (6..8 MHz) and below the folding
  pole, so the doublet costs little margin and leaves no slow tail.
- **PMOS cascode mirror** (XM10..XM13, wide swing): makes OUT single-ended; tops W 8 / L 1 (short: half the gate
  area, a high mirror pole for the reset loop's margin), cascodes W 20 / L 1.
- **Biases**: x1 legs of the diode feed the NMOS cascode bias (a low-W/L diode XM16: the replica fold level nbs),
  the sink bias (XM15 through its own cascode XM14, so it sees the sinks' Vds; 2/10 of a sink), and a leg XM17
  sinks 2 uA from the PMOS cascode bias (XM18 over the triode device XM19). x1/2 legs feed the boosters' tails.
  Supply current ~32 uA at TRIM 3 (ota_step).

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

## What the benches show
`benches/blocks/ota_gain.sp`: open-loop gain against output level (DC servo) and C_in; `ota_step.sp`: tau_h from a
high-gain step, settling of a 0.4 V step, reset offset, supply current, and the loop gain of the reset, high-gain
and low-gain loops by Tian's method. Figures per corner in `benches/blocks/ota.md`; at the crossings in
`doc/crossings.md`.
