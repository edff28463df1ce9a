# Capacitor bank and test unit: design note

`circuits/bank.sp` (ports `VDD VSS SUM OUT RST LOWG`) and `circuits/testunit.sp` (ports `VDD VSS SUM VTEST TEST`).
Block bench: `benches/blocks/bank_switches.sp`, results in `benches/blocks/bank.md`.

## Bank
- 21 MIM units of 0.1 pF (cap_mim_m3_1, W = L = 6.92 um: 2 fF/um^2 over 7.07 um squared with the kit's edge term,
  at the typical corner), each its own instance so each draws its own mismatch.
- Every bottom plate (met3, the plate with the larger parasitic to substrate) is on OUT, driven by the OTA. Unit 0's
  top plate is on SUM: the high-gain feedback capacitor (1 unit, 10 V/pC). Units 1..20 have their top plates on Y.
- Low gain (LOWG = 1): the range switch joins Y to SUM: C_f = 21 units = 2.1 pF. High gain (LOWG = 0): the range
  switch is open and Y is refreshed to OUT, so units 1..20 hold no charge and only load OUT. Range changes are made
  in reset only.
- The two switches that touch signal charge (reset SUM-OUT, range Y-SUM) sit at SUM (~0.40 V), where an NMOS has
  Vgs ~1.3 V at every corner: no transmission gate passes a mid-rail level at a sampling instant. The refresh
  gate Y-OUT must pass any OUT level, so it is an NMOS and PMOS pair; it carries no signal charge.
- Drivers inside: RSTG follows RST through two inverters; the range control makes LOWGB and a break-before-make
  between the range switch and the refresh gate from two cross-coupled NOR gates, each crossing delayed by two slow
  inverters (L = 1: a few ns of dead time).

## Test unit
- One MIM unit of the bank's drawing, top plate on SUM. Its bottom plate B is switched by two NMOS: to VSS while
  TEST = 0, to the VTEST pin while TEST = 1. A TEST edge moves B by VTEST (at most 0.4 V) and so puts
  C_test x VTEST into SUM; the loop moves it onto C_f.
- Both switches see at most 0.4 V, so an NMOS alone conducts (Vgs >= 1.3 V) at every corner. Whatever channel
  charge a switch leaves on B is taken back when the other closes: B ends on a DC level, so the injected charge is
  C_test x (V_end - V_start) alone. Break-before-make from two cross-coupled NOR gates, as in the bank.

## Calibration
D = falling - rising in each range; the range ratio D_high / D_low is independent of C_test and of VTEST, and the
raw ratio falling_high / falling_low is also reported. The ratio row (0.40 V) and the project row at 0.20 V judge
it against the ratio of the light slopes.
