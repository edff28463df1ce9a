# S/H: design note

`circuits/sh.sp`, ports `VDD VSS IN OUT SH` (SH = 1 tracks, SH = 0 holds). Block bench results:
`benches/blocks/sh.md`.

## What it is
A transmission gate from the CTIA output (IN, 0.3..1.5 V) onto C_h = 0.5 pF (five 0.1 pF MIM units, top plates on
OUT), which the buffer reads. Three inverters make the gate drives from SH; both gates swing between the rails, so
no device sees more than VDD between any two terminals except for the tens of millivolts an edge overshoots. It
draws no bias current and needs nothing after power-up: it tracks from the first moment SH is high, so the channel
no longer needs the SH pulse that the bootstrapped switch before it needed (that switch also put up to 2.8 V across
two gate oxides at every hold edge).

- **Switch pair** XMN W 1.5 / XMP W 3, both L 0.15. Near 0.9 V at 1.71 V, ss, -20 C neither device is well on
  (the NMOS has lost its overdrive to the body effect, the PMOS has not gained its own): that dead band sets the
  width. At W 1 / 2 the worst Ron there is 166 kOhm and a full-range step into 0.9 V settles to 0.1 mV in 750 ns
  of the 1 us allowed; at 1.5 / 3 it is 97 kOhm and 472 ns, 575 ns in the worst of six mismatch seeds. Wider costs
  pedestal curvature in proportion (2 / 4 with dummies and an earlier drive: 0.09 mV at ff_hot, against the 0.1 mV
  budget).
- **Dummies** XDN W 0.75 (gate GP) and XDP W 1.5 (gate GN), half of each switch, source and drain on OUT, driven by
  the opposite phase. A TG's channel charge moves with the level: the NMOS's shrinks and the PMOS's grows as the
  level rises, and the two do not cancel, they add (electrons fewer, holes more). The linear part is a gain error
  common to light and injection, but the slope changes where each device turns on or off, and that bend is the
  curvature the ratio sees. Without dummies the pedestal runs from -1.8 to +2.1 mV over 0.3..1.5 V at tt, 3.4 mV/V,
  0.27 mV off its line (0.22..0.30 mV at tt, ss_cold, ff_hot): out of budget. With them, the half of each switch's
  charge that goes to OUT is taken back by a device with the same dependence on the level: slope -0.04 mV/V, 0.026
  mV off the line at tt, 0.041 mV worst (ff_hot).
- **Drives**: XI1 (minimum, on the pin) makes SHB; XI2 makes GN; XI3 (3x) makes GP from GN, so at the hold edge XMN
  turns off first and XMP one short stage later. The order matters: PMOS first bent the pedestal (0.07 mV at tt),
  and three stages of lag did too (0.09..0.11 mV at tt and ff_hot). XI2's pull-down is 2x (the hold edge),
  its pull-up minimum: a fast GN rise at the track edge pushed GP 0.10 V past VDD at ss_cold through XI3's Miller
  capacitance; a slow one leaves 0.06 V at most. The track edge's speed does not matter: the switch then only has to
  settle. XDP's gate is GN itself: a separate inverter after GP for it, which would turn it on only after XMP is off,
  was 0.01 mV flatter but its output overshot VDD by 0.17 V at ss_cold (a minimum inverter fed by a fast edge).

## What the benches show
`benches/blocks/sh_track.sp` (Ron against level, settling from full-range steps) and `sh_frame.sp` (pedestal
against level over frames that return IN to 0.4 V in hold as the CTIA does, stress on every device over the whole
run), schematic, at the four locked corners and the seven crossings: all three targets met, with the figures in
`benches/blocks/sh.md` (worst: settling 472 ns at ss_cold; pedestal 0.041 mV off its line at ff_hot; 1.77 V across
XMP at ss_cold where 1.81 V is allowed).

Whole channel, `signoff sim signoff/houlux.toml BENCH --corner C` with this S/H (schematic) and the drawn core
(extracted, capacitance) of commit 07f4f50, against the same tree with the bootstrapped S/H (and its power-up
pulse):

| run | this S/H | bootstrapped S/H |
|---|---|---|
| function, tt: gain_err_pct | 0.488 | 0.481 |
| function, ss_cold / ss_hot / ff_hot | 0.362 / 0.417 / 0.578 | 0.374 / 0.426 / 0.578 |
| ratio, tt: match_err_pct | 0.025 | 0.013 |
| ratio, ss_cold | 0.025 | 0.113 |
| ratio, ff_hot | 0.317 | 0.082 |
| ratio, tt, 10 mismatch samples (ratio_match_mismatch), worst | 0.274 | 0.185 |

These figures carry an integration error of the benches, not of either S/H. The whole-channel decks run with
ngspice's defaults (trapezoidal, reltol 1e-3), which accept each node within ~0.4 mV at 0.4 V; the held level is a
floating node, and the error it is left with at each hold edge stays in the sample. Rerun with
`.option reltol=1e-5 method=gear` added (same decks, same corner), the two agree:

| same decks with reltol 1e-5, Gear | this S/H | bootstrapped S/H |
|---|---|---|
| function, tt: gain_err_pct | 0.473 | 0.480 |
| ratio, tt: match_err_pct (S/H alone: hold_match_err_pct) | 0.019 (0.003) | 0.014 (0.037) |
| ratio, ff_hot | 0.083 (0.039) | 0.077 (0.035) |

A mismatch sample of an earlier tt run (sample 4, core still schematic) read 0.241% with the defaults and 0.034%
(S/H share 0.002%) with reltol 1e-5 and Gear. With the defaults the transmission gate's pedestal in the channel
moves by up to 0.1 mV from frame to frame (ff_hot: hold_d_low 0.10 mV above ctia_d_low, 0.26% of D_low); the
bootstrapped switch's error was the same in every frame, so it cancelled in the differences. The method alone does
not cure it: Gear at reltol 1e-3 gave 0.166% at tt for this S/H and 0.476% for the bootstrapped one.

The function figures are set by the extracted core (ctia_gain_err_pct -0.40..-0.57% at the four corners). The
S/H's own share (hold less ctia) is -0.008% at tt: its pedestal's slope in the channel, about -0.08 mV/V, steeper
than the block bench's -0.04 mV/V because at the edge the CTIA's output is a smaller capacitance than the bench's
1 pF (a block run with 0.2 pF and 100 kOhm on IN gave -0.07 mV/V at tt).

The offset bench holds SH high from t = 0 now; at tt (30 mismatch samples, drawn core) the worst is 3.85 mV
(limit 10).

## What is left
- The whole-channel decks need a tighter tolerance (reltol 1e-5 and Gear, as the block benches use) for the ratio
  and mismatch rows to judge the S/H rather than the integrator.
- XMP leaks in hold at the top of the range at 1.71 V and 85 C with the fast PMOS (0.16 mV in 0.2 us at 1.5 V, 0.014
  mV at 1.4 V, ff_lowv_hot): a longer XMP would stop it at the cost of dead-band Ron.
- Not run with this S/H: noise, stability, linearity, swing, power, ratio_vtest020, and the channel at the crossings.
- Drawn, the dummies belong beside their switches with equal diffusion on OUT; OUT's wire to the buffer is the held
  charge's only other load.
