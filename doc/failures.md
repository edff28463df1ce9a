# Design failures

Each failure met while building the channel, with its cause and its fix. "Block bench" runs are
`benches/blocks/run.sh CORNER DECK`; channel runs are `signoff sim signoff/houlux.toml BENCH --corner C`.
All figures here are schematic.

## Bank and test unit
1. **Refresh gate dead band; range switch over 5 kOhm.** First cut: refresh gate Y-OUT a W/L = 0.5/0.5
   transmission gate, range switch W/L = 1/0.5. bank_switches at ss_cold: refresh gate 2.1 MOhm at OUT = 1.0 V;
   range switch 3.5 kOhm at 0.40 V but 5.2 kOhm at ss_hot (budget 5 kOhm). Cause: body effect on a small NMOS
   and a PMOS too narrow to cover the middle of the range. Fix: range switch W/L = 2/0.35 (1.75 kOhm at ss_hot),
   refresh NMOS 1/0.15 and PMOS 2/0.15 (180 kOhm worst at ss_cold, 0.9 V; the gate carries no signal charge:
   it only holds Y, ~5 fF, at OUT in high gain).

## S/H and channel start-up
2. **S/H uninitialised after power-up.** The first whole-channel run held SH high from t = 0. The S/H's
   bootstrap capacitor is charged only while SH is low, so until the first hold phase the S/H drew 177 nA from
   the CTIA output and its hold node lagged the CTIA by several mV: the first high-gain frame read -3.9%
   (function, tt). Fix: the stimulus (benches/frames.py) and the offset bench take SH low once, 0.5 to 0.9 us,
   in the first reset, as the sequencer must after power-up; the second cut of the S/H is to draw no DC current
   from IN in any state. Function at tt then -0.81%.
3. **S/H kick and level-dependent pedestal in the channel.** ratio at tt: match error 1.19%, while the same
   frames read at the CTIA output give 0.06%. At the hold edge the CTIA node jumps +28 mV (IN 0.40 V and
   1.15 V) or -5.9 mV (0.65 to 0.80 V): about 30 fC put into IN, and the pedestal moves from +1.1 mV to -0.8 mV
   with level. The first cut's pedestal bench drove IN through 50 kOhm || 1 pF, stiffer than the CTIA output
   (about 200 kOhm closed loop in high gain), which hid it. Cause: the kick capacitor's charge on the
   bootstrap's control node reached IN through the keeper and the still-conducting bottom-plate switch. Fix:
   second cut, a classic clock-bootstrap switch (precharge only once the gate is low, gate pulled down through
   a device whose gate is VDD), 53 fF on the bootstrap capacitor's bottom plate, M1 at L = 0.3 so its channel
   charge's level dependence cancels its overlap feedthrough, and no PMOS beside it (its channel charge grew
   with level). sh_pedestal with a 200 kOhm || 1 pF source: kick 1.2 to 1.6 fC, pedestal span 0.055 to
   0.071 mV at the four corners; ratio at tt read at the hold node: 0.013% (CTIA 0.002%).
4. **S/H second cut, plain classic bootstrap: kick 2.5 to 3.6 fC.** The gate's fall coupled ~5 fC into the
   floating bootstrap, dragging its bottom plate to -0.55 V so the bottom switch refilled it from IN. Fix:
   minimum-length gates on G and the 53 fF bottom-plate capacitor. Also: M3 and M6 at L = 0.15 leaked
   1.6 to 2.4 nA into IN at ff_hot and let the gate droop 0.3 to 0.7 V over 20 us (fix: L = 0.3 and 0.5);
   M3 at L = 0.5 left the .op gate at 1.51 V (fix: L = 0.3).

## OTA
5. **DC gain below its 80 dB budget (first cut).** ota_gain: 72.9 dB (tt) to 70.6 dB (ff_hot) worst over 0.40
   to 1.20 V; the NMOS sinks and short cascodes set the output resistance, and longer cascodes push the folding
   pole down into the reset loop (L = 8 cascodes gave -4 deg reset margin). In the channel the range ratio read
   at the CTIA output missed by 0.71% at ss_hot: the slope frames reach reset + 0.75 V, where the gain fell.
   Fix (second cut): gain-boosted NMOS cascodes (a 5-device booster each, ~1.2 uA), PMOS tops W/L = 8/1:
   ota_gain 92.3 dB worst (ss_hot), 60.5 dB at 1.45 V at ss_cold; the ratio at the CTIA output 0.002% at tt.
   On the way: a booster with a W/L = 1/2 input pair put its unity-gain frequency (~8 MHz) next to the reset
   loop's crossover (reset margin 56.2 deg at ss_hot): pair W/L = 4/1; tops of W/L = 4/1 left the PMOS cascode
   0.03 V at 1.45 V (50.4 dB at ss_cold): tops W/L = 8/1 and the triode bias device W 3.
6. **Folding-node bias drifted with temperature** (triode-NMOS bias): the OUT-side cascode left saturation at
   hot corners (40 to 62 dB). Fix: a low-W/L NMOS diode for that bias (0.17 to 0.22 V over corners).
7. **Reset loop unstable with long cascodes** (W/L = 60/8 and large sinks: folding pole ~14 MHz, -4 deg). Fix:
   L = 1 cascodes, W/L = 50/4 sinks, 3 uA branches: 59 to 64 deg in the OTA's own bench.
8. **Tail current low** (14.6 uA of 16 uA: less Vds than its diode). Fix: tail W 64 -> 70.

## Bias mirror
9. **Trim-edge ringing in the bench** (trapezoidal integration, 200 Ohm trim-pin nodes): +-8% point to point.
   Fix: Gear integration in the bench.

## S/H first cut (block bench)
10. **Gate pull-down overstressed**: an NMOS cascode with gate at VDD put IN + Vt across it (2.2 V at 1.5 V).
   Fix: pull the gate onto the capacitor bottom plate (M7), started by a 20 fF kick.
11. **Non-overlap too short**: the bottom plate went to VSS while the switch was still on, pulling charge from
   IN. Fix: four L = 0.5 inverters of delay each way.
12. **Track-start path fought the kick** and drove current from VDD into IN (+28 mV). Fix: gated by the
   earliest track phase. **Keeper too strong** (L = 0.5 defeated the kick): kept at L = 2.

## Buffer
13. **Gap between the input pairs at 1.71 V**: the PMOS pair at L = 1 needs Vsg ~1.1 V at 1 uA (ss, -20 C).
   Fix: PMOS pair L = 0.25 (~0.8 V) and a wide NMOS pair (~0.5 V). Fold sources equal to the 2 uA tail let one
   pair starve a cascode (1.1 us tails at 1.4 V): fold sources at 3 uA. A W/L = 2/2 mirror load put a pole near
   10 MHz (23 deg at 1.4 V, tt): W/L = 1.5/3 and the fold change. A 1.0 pF Miller capacitor gave 45.7 deg at
   ff_hot: 1.5 pF.
14. **Buffer recovery and settling over their budgets (first cut), three attempts recorded** (buffer_step): 1.0 pF Miller
   with a longer zero resistor: 41 deg at ss_cold; 1.5 pF with L = 1.2: 402 ns settling at ss_cold; 3 uA tails:
   54 deg at ss_hot. Kept 1.5 pF: settling 341 ns at ss_cold (budget 300), 1 V recovery 1.14 to 1.38 us
   (budget 1 us; slew-limited, 1.3 V/us). The frame reads the next sample more than 2 us after the step.
14a. **Buffer input pairs handing over at the reset level (first cut; review case C1).** At tt the NMOS pair
   turned on across 0.35 to 0.55 V, and under mismatch the pairs' offsets differ by ~2 mV: the offset's slope at
   0.40 V was ~20 mV/V against ~5 mV/V over 0.40 to 0.80 V. The ratio over 10 mismatch samples at tt: 0.04 to
   1.58% (6 over 0.5%). Fix (second cut): one tail steered from the PMOS pair to the NMOS pair above a reference
   (handover 0.87 V at ss_cold, 1.1 V at tt and ss_hot, 1.38 V at ff_hot), PMOS pair at L = 0.15 (Vsg 0.67 V at
   ss_cold, so it reaches the handover). buffer_gain: calibration slope error -0.69 mV/V worst (ss_cold), 0.22 mV/V
   worst of 10 seeds at tt (target 1.5). On the way: a W/L = 2/0.25 reference put the handover at 0.79 V at
   ss_cold (-1.21 mV/V). Cost (before the mirror fix of 14b): settling 385 to 475 ns, 1 V recovery 1.39 to
   1.48 us, noise 185 to 229 uV; after it, 359 to 453 ns, 1.22 to 1.48 us, 184 to 227 uV (benches/blocks/buffer.md).
14b. **Slow steering mirror (second cut, in the channel).** The mirror that feeds the NMOS tail carried only nA
   below the handover against ~1.3 pF of gate (W/L = 80/1 twice), so after a frame that reached 1.1 V it took
   microseconds to turn off, and the buffer's input pair moved charge into the floating hold node after the next
   frame's first sample: that sample read 0.6 mV low, and ratio at tt missed by 1.4% (1.2 to 1.5% over 10
   mismatch samples), while the same frames at the CTIA read 0.03%. Fix: mirror W/L = 8/1 and a ~35 nA bleed from
   IB into its diode (a constant 2% share for the NMOS pair, which bends nothing): ratio 0.004% at tt, 0.01 to
   0.21% over the 10 samples.
15. **Buffer bench slips**: a 1 GH / 1 F servo stopped the transient (timestep too small): 1 nH / 1 fF in the
   transient, 1 GH / 1 F by alter before the AC; reltol 1e-5 broke the multi-fixture DC point: tight
   tolerances for the transient only; .noise failed when .save did not name its output: save all before it.
   A DC sweep over 17 fixtures needed gmin stepping at every point (~8 s each): six op points by alter. Offsets
   taken from 2 us transient steps kept an 8 uV settling residue (a false 0.4 mV/V): DC points, checked against
   the transient.

## Benches and measurement
16. **Stability read from the hold network's resonance.** The first AC sweeps started at 10 Hz, where the 1 GH
   hold inductor resonates with the SUM capacitance: |T| first crossed 1 at 14 Hz and the phase was unwrapped
   from -180 deg, so margins read -12 to +0.6 deg. Fix: sweep from 1 kHz, above the hold network.
17. **Noise bench lost its scalars** computed in the op and ac plots after `setplot noise2`. Fix: scalars kept
   in the const plot, created before the first analysis.
18. **Block runner took ngspice's gmin-stepping notes for errors.** Fix: it now fails on errors, aborted
   runs and failed measures only.
19. **OTA bench load caps 10x small**: `mf` on cap_mim_m3_1 scales only its mismatch, so tau_h read 70 ns.
   Fix: the instance multiplier `m`. The mid-scale fixture's node between the 1 GH inductor and 1 GOhm had no
   capacitance and rang in a transient (SEED 8 stalled at 0.13 ns): 1 fF on it.

## Noise stretch row (650 e-): three recorded attempts on the OTA
Runs: the noise bench (benches/noise.sp, 85 C, schematic) on scratch copies of the OTA at tt, then the committed
OTA at the four corners. Breakdown of the output noise power by device (the bench's post-script) on the second
cut at tt: NMOS sinks XM6/XM7 56% thermal and 11% flicker, input pair 12% thermal and 2% flicker, PMOS tops 5%:
853 e- (tt), 864 e- worst (ff_hot). The sinks (W 50 / L 4, 11 uA, Vds 0.22 V, Vdsat 0.11 V) had a gm of 176 uS,
more than the pair's 129 uS.
20. **Attempt 1: narrower sinks at the same area**, W 50 / L 4 -> W 25 / L 8 (W/L 12.5 -> 3.1), the sink-bias
   replica and its copy scaled with them: 775 e- at tt. Narrower still (W 12.5 / L 8, and W 16 / L 12): 1014 and
   1082 e-: the sinks' Vdsat passed the 0.22 V fold level and they left saturation. Not met.
21. **Attempt 2: a higher fold level** so narrower sinks stay saturated: the NMOS cascode-bias diode XM16 W 2 -> 1.2
   (nbs 0.22 V -> 0.26..0.34 V over the locked corners, measured on the kept third cut) with sinks W 25 / L 8: 743 e-; W 18 / L 8: 721 e-. XM16 W 0.8 read 582..589 e- but with
   a charge gain 8 to 10% low (1.44 to 1.47 uV/e- against 1.60): the NMOS cascode left saturation at the reset
   level, so the OTA's gain at OUT = 0.40 V collapsed; rejected. Not met.
22. **Attempt 3: less current in the sinks**: cascode branches 3 -> 2 uA (sink bias 2/10 of a sink, so the sinks
   carry 10 uA), with the NMOS cascode bias and PMOS cascode replica at the branches' density (XM14, XM18 W 20),
   sinks W 18 / L 8, XM16 W 1.2: 697 e- at tt; 695 / 695 / 702 e- at ss_cold / ss_hot / ff_hot. Not met: kept as
   the OTA's third cut (every other OTA budget holds: ota_gain >= 86.1 dB over 0.40 to 1.20 V, ota_step tau_h
   <= 216 ns, reset margin >= 62.8 deg; benches/blocks/ota.md). What remains: the sinks give ~47% of the power,
   the pair ~17% thermal. Their Vdsat is bounded by the fold level, which must stay ~0.14 V below the reset
   level for the NMOS cascode; lowering the sinks' gm further needs either a lower reset level (VREF is the
   channel's pin, ~0.40 V) or degeneration (a resistor the kit has, but res_xhigh_po loses its temperature
   coefficient and is slow in ngspice here). The stretch row stays printed as not met (best 702 e-, ff_hot).

## Core layout (layout/core.py, layout/devices.py)
Runs: `signoff run CONFIG --only drc,lvs` on test layouts under build/ (devices; bank and test unit without the
OTA), and Magic's C-only extraction of those runs.
23. **Y lines over a shared OUT plate.** With the units' bottom plates merged into one met3 OUT plate, Y's met4
   lines crossed it: Y-OUT extracted 38.6 fF, 1.8% of the low-gain range, enough to threaten the 2% function row
   at tt. Cause: Magic counts ~0.17 fF/um of fringe for a 0.3 um met4 line over met3. Fix: each unit keeps its own
   plate, joined by short bridges away from the Y lines, with one crossing per half: Y-OUT 10.0 fF (0.5% of the
   low-gain range, common to light and injection).
24. **Reset and range switches with full met1 source and drain strips.** SUM-OUT 0.19 fF and SUM-Y 0.26 fF from
   the switches alone, over the 0.3 fF budget together. Cause: source and drain metal side by side over the whole
   width. Fix: li-only strips, the source contacted at the top end and the drain at the bottom: 0.05 and 0.10 fF.
25. **First device test failed metal spacing** (m1.2, m2.2: 0.115 um). Cause: square 0.32 um via1 pads on 0.26 um
   strips 0.435 apart. Fix: pads 0.26 x 0.36, long side along the strip.
26. **OUT's met3 line too close to Y's via stack** (m3.2). Cause: the line was placed from the bank block's
   extent and landed 0.15 um from Y's met3 pad. Fix: the line runs at least 1.5 um below where Y arrives.

## Crossings (doc/crossings.md)
27. **Refresh-gate PMOS leaked into SUM at low supply when hot.** bank_switches at ff_lowv_hot (ff, 1.71 V, 85 C):
   +10.2 pA into SUM in low gain at OUT 1.40 V (budget 10 pA), and 246 pA at 1.50 V in a run of the device alone.
   Cause: XMFP (W 2 / L 0.15) has its gate at VDD, only ~0.31 V above its source at OUT 1.40 V when VDD is
   1.71 V. Fix: L 0.35 (bank.sp and layout/core.py): -2.57 pA at ff_lowv_hot; the refresh gate's worst on-
   resistance at ss_cold rose from 180 kOhm to 1.65 MOhm at 0.98 V, which only holds Y's ~10 fF to ground at OUT
   (~16 ns). Kept as the project row linearity_ff_lowv (the linearity row at ff, 1.71 V, 85 C).
28. **Buffer compensation at 1.0 pF trades margin for speed** (scratch run, not kept): settling 264 ns and recovery
   1048 ns at ss_cold, but 56.8 deg of margin at ff_lowv_hot (target 60). The buffer's settling and recovery
   misses stay open (signoff/pending: blocks:buffer_settling).
29. **Block runs collided in one run folder.** run.sh deletes and reuses build/blocks/CORNER/DECK, and two workers
   ran the same deck at the same corner at once: the first ss_cold OTA figures of the crossings were mixed and
   were thrown away. Fix: the crossings ran from snapshot copies under build/ with the circuit files' md5 recorded.

## S/H as a transmission gate (block benches sh_track, sh_frame; whole channel)
30. **No dummies: pedestal 0.22 to 0.30 mV off its line** over 0.4 to 1.4 V (tt, ss_cold, ff_hot; budget 0.1). Cause:
   the NMOS's and the PMOS's channel charges add rather than cancel (electrons fewer, holes more as the level
   rises), and the slope bends where each device turns on or off. Fix: half-size dummies driven by the opposite
   phase: 0.014 to 0.041 mV.
31. **Gate-drive order bent the pedestal** (0.07 to 0.11 mV) with the PMOS turning off first, or three stages after
   the NMOS. Fix: XMP turns off one short, 3x stage after XMN.
32. **A separate minimum inverter for the dummy PMOS overshot VDD by 0.17 V** at ss_cold (Miller coupling of a fast
   edge). Fix: XDP's gate on GN.
33. **GP 0.10 V past VDD at ss_cold** at the track edge, through XI3's Miller capacitance. Fix: minimum pull-up in
   XI2 (0.06 V at most).
34. **Channel benches at ngspice's default tolerance misread the ratio with this S/H**: ratio 0.317% at ff_hot and
   0.274% worst of the 10 mismatch samples, against 0.083% and 0.034% with reltol 1e-5 and Gear; the held level
   carried 0.05 to 0.1 mV of integration error that changed from frame to frame (the bootstrapped switch's error had
   been the same in every frame, so it cancelled). Two S/H variants (slower hold edge, no dummies) stayed at ~0.34%
   at the default tolerance. Fix: the fixture integrates with Gear at reltol 1e-4 (+25% time): 0.093% at ff_hot.
35. **Scratch-bench slips** while building the S/H benches: a node named GND is ground; `ne` is an operator in
   ngspice expressions; a `define` argument named `c` is the speed of light; `.param wn` / `ln` collide with the
   kit's model parameters; `meas ... failed` strings trip run.sh's error check.

## Core layout, the OTA (layout/ota.py)
36. **IB and VREF coupled 8.4 fF**: both pins first left the OTA's middle channel on its lower half, their tracks side
   by side for ~90 um. Fix: IB's pin on the upper half (y 46.3): 1.1 fF; DRC and LVS stayed clean.
37. **The first OTA floor plan was 80.6 um tall** (over the 80 um region; found by arithmetic before drawing): XM18
   drawn 4 x 5 and 2.2 um between double rows. Fix: XM18 5 x 4 and 2.0 um (nwells still 1.4 um apart): 75.5 um.

## Real-number model and its bench (rtl/channel_model.sv, houlux/model.py, benches/model/)
38. **The gain servo at 0.9 V found a wrong operating point** (CTIA at -0.66 V, gain 0.36) in benches/model/ac.sp,
   even with .nodeset; at 0.8 V it converges. The servo copies now sit at 0.5, 0.65 and 0.8 V (the high-gain
   injection's span).
39. **The noise deck ran no .noise**: its VTEST source had no AC value (`noise ... vtest_src` needs one), so the
   noise plots were missing and the deck aborted. Fix: `AC 1` on Vtest_src.
40. **Icarus 13 can't pass a typed string parameter** (`parameter string PARAMS` given through `#(.PARAMS(P))`:
   "Unable to bind variable"), and a `case` on a string variable fails in vvp ("operand width mismatch"). Fix:
   untyped parameters for file names, and if-else on string equality.
41. **A first-order fit of the reset loop gave tau_r = 601 ns**: the reset settles in tens of ns, then a ~1 mV
   undershoot recovers over ~1 us (a doublet), and the fit of the tail's 20% to 0.5% caught the doublet. Fix:
   tau_r from the 5% settling time over ln 20 (14 ns at tt).
42. **The buffer's and S/H's tails are not exponential at ff_hot** (the buffer rings a little on a 0.2 V step: the
   log-residual left its fit by a factor of 29); the fit now refuses a tail that leaves a first-order shape by more
   than a factor of 1.5, and tau_sh and tau_buf come from the 5% settling time over ln 20.
43. **The model ran 35 us of CPU a time step** in Icarus (2.9 s a millisecond of frames; a 1024-pair calibration of
   both ranges would take 95 s). Neither static tasks nor fewer function calls helped much: Icarus spends on each
   real operation. Fix: exact closed-form updates (first-order lags of a ramp and of exponentials), so the step
   only sets how fresh OUT is; steps of 20 / 40 / 160 ns as the stages near rest, and none at rest: 0.35 s a
   millisecond, with the function frames' gains unchanged to 1e-6.

## Sequencer, its benches and its flow (rtl/sequencer.sv, tests/sequencer_*.sv, flow/)
44. **The reset test read 11 unknown outputs**: rst_n was initialised to 0 where it was declared, which gives Icarus
   no negedge, so the asynchronous-reset flops never reset. The fault was in the bench: rst_n now starts unknown
   and is driven low at 0.1 ns.
45. **The stray-start case failed with equal results**: in Icarus 13, `$abs` of a signed 24-bit difference returned
   the unsigned value (16777201 for -15). Fix: the bench compares reals with its own near().
46. **The good case stopped after 71 frames**: the selected sequencer's frame count is a continuous assign that had
   not updated in the time step where the run's cycle limit was computed. Fix: 40 cycles' wait after switching.
47. **The mid-calibration reset hit an idle sequencer** (at cycle 20,000, after the 10,300-cycle FRAMES-16 run had
   ended). Fix: reset at cycle 6,000, inside the low range's gate, and the case checks busy, lowg and rst there.
48. **Names that are keywords**: `small` (a Verilog strength) and `before` (SystemVerilog) would not compile.
49. **The first bench took 2 min 28 s of CPU**: two models, one for each sequencer length, both stepping throughout.
   Fix: one model shared by both sequencers (1 min 33 s), then the model's event-driven steps (29 to 39 s).
50. **The flow at its default 8 threads used 19 min 44 s of CPU** (global placement 350 s at 556%). Fix:
   NUM_CORES = 2: 11 min 15 s.
51. **Too many hold buffers**: the 0.25 ns uncertainty applied to hold as well made the flow add 189 buffers for 0.09 ns
   of hold slack. Fix: 0.1 ns of hold uncertainty: 135 buffers, 0.185 ns.

## Trim codes and the frame's pace (benches/blocks/ota_trim.sp, benches/ratio_trim0.sp, doc/trim.md)
52. **The first tau_h figures at every code carried a 0.04-0.06 mV "residue"**: the dark leakage into SUM (~0.4 pA at
   tt) drifted the output after the step. Fix: each edge is read against a line through its own late level.
53. **ngspice control-section names**: `$k.out` reads as a variable named `k.out` and `$k_$p` as `k_`; there is no
   `sgn`. Fix: `{$k}`, and step/abs(step) for the sign.
54. **TRIM 2 at pace 0 holds only 6.7 tau_h at ff_hot** (tau_h 282 ns against the plan's estimate, which put TRIM 2
   at pace 0). Fix: pace 1 for TRIM 1 and 2 (doc/trim.md); the sequencer takes the pace as an input.
55. **Codes 6 and 7 lose the high-gain loop's gain at 85 C**: the closed-loop step falls 5.2% (TRIM 6) and 15.2%
   (TRIM 7) short at ss_hot, 3.6% (TRIM 7) at ff_hot (ota_trim, schematic). The fold level nbs, set by
   Vgs(XM16) - Vgs(XM14) with both currents trimmed, rises with the bias (0.459 V at TRIM 7, ss_hot) above the
   reset level (0.418 V), and the output's NMOS cascode loses its headroom. Not fixed in this build: the fix (a
   fold reference from an untrimmed current) changes the drawn OTA. Open in signoff/pending; the datasheet gave
   high gain at TRIM 0 to 5 only. Mended in the next build: the boosters' fold level from IB_REF (58 to 61).
56. **A planted pace slip was not caught**: the TRIM 0 ratio bench at pace 0 (the fixed frame) read 0.439% at tt
   and 0.352% at ff_hot, inside the 0.5% limit, because the unsettled injection (~4% short on the rising frame)
   and the light slopes (~1.3% low) partly cancel; the plan's estimate of ~1.2% was not reproduced. That slip was
   not kept as a fault.
57. **The 20 ns step cap misread the core's own bench**: with `tran 2n TSTOP 0 20n` the core bench (the CTIA output
   read directly, 10 ns before each SH edge) gave core_ratio_match 0.041% at tt against 0.0021% with the 2 ns cap,
   its low-gain falling injection 16 uV off and the reset step's overshoot 0.61% against 0.17% (sign-off run of
   01:54 UTC). The whole-channel benches, read at the buffer output, moved by at most 0.02% of the ratio
   (doc/benches.md). Fix: the core bench keeps the 2 ns cap (it runs in under a minute).

## Every trim code: the fold reference and the boosters' loops (circuits/ota.sp, benches/blocks/ota_gain_trim.sp, houlux/boosters.py)
58. **The fixed fold reference with the first build's sinks missed the sinks' budget at TRIM 7**: with the boosters on
   nbr (the replica on IB_REF, XM33 W 1.2) and the sinks still W 18 / L 8, at ss_hot the sinks' Vdsat at 20 uA read
   0.292 V against a fold level of 0.333 V (41 mV, budget 50), and the OTA's gain at OUT 0.40 V fell to 78.0 dB at TRIM
   7 (the output cascode's Vds 67 mV against its Vdsat 80 mV; ota_gain_trim, schematic). Cause: the fold level was
   still TRIM 3's, too close to the reset level for TRIM 7's cascode current, and the sinks too narrow for 20 uA.
   Fix: XM33 W 1.35 (nbr ~25 mV lower) and sinks W 30 (their bias devices XM15, XM17, XM35 W 6): Vdsat 0.226 V
   under a 0.308 V fold at ss_hot, 0.223 under 0.292 V at ff_hot; gain >= 91.8 dB at every code.
59. **A first resizing (sinks W 26, XM33 W 1.5) left 36 mV at ff_hot** (Vdsat 0.239 V under a 0.275 V fold): the fold
   had moved down with the replica more than the sinks' Vdsat. Fix: the step above (W 30, XM33 1.35).
60. **The gain boosters' loops had 31.6 to 50.1 deg at tt** (schematic, houlux/boosters.py; the review's probe read
   40 to 46 deg): the booster's crossover (~21 MHz) sat above its loop's second pole, the folding node's (the
   cascode's gm over ~0.4 pF, ~13 MHz). A quarter of the booster's tail current (W 4 -> 1) moved the crossover only
   to 14 MHz (42.8 to 61.9 deg): the booster's output node is mostly the cascode's gate, whose capacitance stays.
   Fix: a MOS capacitor on each booster output (nfet W 3 / L 3, ~0.08 pF in inversion): 67 deg or more at every
   corner (schematic), 72.7 deg or more extracted at tt and ss_hot.
61. **Booster tails on the untrimmed IB_REF cost TRIM 0 its booster margin**: 54.2 deg at ss_hot and 55.2 deg at tt
   (reset, booster 1), since at TRIM 0 the cascodes' gm (the booster loop's second pole) is a quarter of TRIM 3's
   while the booster's gm stayed. Fix: the tails back on the trimmed IB (the fold reference alone is untrimmed):
   74.4 deg or more at TRIM 0, 59.9 deg or more at TRIM 7.
62. **The booster bench's first TRIM 0 run read TRIM 3's figures**: its deck set `.param trim=3` after signoff's
   header, and the last .param wins in ngspice. Fix: the deck takes the code from SIGNOFF_TRIM (signoff's `at`), 3
   when none is given.
63. **ota_trim's first fold-level print failed**: `echo "$&fold_$k"` reads a vector named `fold_`. Fix: copy into a
   plain vector first (`let fv = fold_$k`).

## The drawn core again: the fold reference's devices and the review's layout faults (layout/, doc/core_layout.md)
64. **The sinks at W 30 as two 15 um fingers**: at INN y 40 the bottom double row lacked 1.43 um, and once it fitted
   Magic gave 3 LU.2 errors (a 15 um finger reaches more than 15 um from its tap). Fix: INN may sit higher, and the
   sinks are 2-finger segments of 7.5 um; the tops' VDD rail was shortened and the mirror row's VDD rail extended left
   so its column still lands.
65. **f1 and f2 columns moved out of the quad without touching the tracks**: PD-f1 / VREF-f2 still 1.35 / 2.07 fF,
   from the track order in the pair's channel. Fix: a mirrored track order in the two halves. Two other orders failed:
   f1 and f2 on adjacent tracks (f1-f2 10.8 fF), and INN, f1, INP, f2 (PD-f1 1.32 fF); an empty track between f1 and
   f2 brought f1-f2 to 7.1 fF.
66. **Trailing empty tracks grew the OTA to 80.34 um** (its region is 80 um tall). Fix: XM18 drawn as 10 x 2.
67. **The first SUM floor shorted VSS to PD in LVS**: `wire()` extends w/2 past each end and ran into the switch
   risers. Fix: boxes. The guard ring's contacts were off the 5 nm grid; fixed by snapping.
68. **The first net trace in layout/figures.py joined OUT and PD**: a via3 over capm lands on the top plate, not on
   met3. Fix: via3 split by capm.

## The model's VREF and LOWG pins, the sequencer's ADC limit and its parameters (rtl/, houlux/model.py, benches/model/)
69. **ac.sp found a false operating point on the redrawn OTA**: the 0.8 V servo settled with the CTIA at -0.19 V
   (a_ota 41 dB, gain_err 16.9%): the servo could pull SUM about 0.6 V below VREF. Fix: the servo goes through
   0.05 tanh(), and the bench fails if any servo's CTIA is more than 1 mV off its aim. Source stepping (gminsteps=0)
   ran over 8 minutes and was abandoned.
70. **vref.sp's first phase check failed**: |imag| < 1e-3 real, while the loop gain at 10 kHz leaves ~0.01 rad.
   Fix: the magnitude, with |imag| < 3% of it.
71. **LOWG falling mid-gate was assumed to leave OUT continuous**: the transistors jump about +30 mV (+30.14 mV at
   tt), ~3.3 fC of the range switch's channel charge into SUM with 0.1 pF of feedback left. Fix: the model adds the
   measured charge q_lowg_fall (steps.sp's no-charge gate).
72. **LOWG rising: charge sharing alone left 2.16 mV of error**; Y's extracted 22 fF to the rest (c_y) brought it to
   1.44 mV, and 0.42 mV on the current buffer (what is left is not explained yet).

## The buffer's settling, recovery and noise, third cut (circuits/buffer.sp, benches/blocks/buffer_*.sp), and the noise estimate
73. **Buffer attempt 1 (the mend doc/crossings.md named): Miller capacitor 1.0 pF with the zero resistor sized to
   cancel the output pole** (XM17 0.5 / 1.6). The margin held (67.7 deg at ff_lowv_hot), but the triode resistor's
   spread put the zero below the crossover at the ss corners (margin up to 103 deg): settling 390 ns at ss_hot,
   recovery 1.13 to 1.66 us, noise 231 to 278 uV. L 2.4 was worse (110 deg, 345 uV at ss_hot).
74. **Buffer attempt 2: the speed from the pair** (tail 4 uA, Miller 1.2 pF, NMOS tail mirror 1:2, fold and cascode
   biases mended): recovery 648 to 901 ns, margin 65.9 deg or more; it missed only ss_hot at 1.40 V (318 ns, the NMOS
   side's loop at 2.4 MHz). Noise 208 to 241 uV, supply 19.3 to 20.2 uA.
75. **Buffer attempt 3, first step: NMOS tail mirror 5/8 and a zero resistor 0.5 / 1.2**: ss_hot settled in 305 ns,
   but the 1 V return at ff_hot took 1731 ns (1238 at ff_lowv_hot), and 1734 ns with the resistor at 0.5 / 1. Cause
   (a transient of the return alone): the NMOS tail node falls at the ~50 nA bleed for ~3 us, and with the NMOS pair's
   bodies on that node their drain junctions couple it into the folding nodes. Fix (the third cut): the NMOS pair's
   bodies on VSS and the mirror at 9/16: recovery 651 to 891 ns, settling 154 to 276 ns, margin 64.1 deg or more.
   Output noise stays at 198 to 240 uV (budget ~130): out of reach after these three attempts (signoff/pending).
76. **The second cut's fold sources sat in triode** (found from an operating point): vcp from a 0.5 / 1 diode against
   the cascode's ~1.0 V Vsg with its body on VDD left 0.10 V across the sources (1.9 uA instead of 3). Fix: XMB8
   0.42 / 2, fold sources W 12 (~2.8 uA), mirror loads kept saturated (XMB6 L 12). Wide PMOS mirrors also carry
   ~0.7 of their W ratio (XM16 gives 5.6 uA, not 8).
77. **Scratch slips**: a longer fold source did not raise its Vov, which the shared diode XMB0 sets (6 / 4 gave 0.7 uA);
   `write buffer_noise_$lv.raw` read `$lv.raw` as one variable (53 again): the name is set first.
78. **The noise estimate was read at OUT** (review E7): the buffer's closed loop filters the hold node's noise. The old
   reading gave 707 e- against 863 e- by the specification's reading on the same circuits (tt, schematic).

## Every row at every code: the boosters' doublet, the tops' bias, the noise row's gain (circuits/ota.sp, houlux/boosters.py, benches/noise.sp)
79. **The low-gain loop missed the locked margin at TRIM 7**: benches/stability.sp case 5 (low gain, OUT 0.90 V) at
   ss_cold read 53.9 deg at TRIM 7 (limit 55), the reset loop 60.8 deg (`signoff sim signoff/houlux.toml stability
   --corner ss_cold --at trim=7 --schematic`, 2026-12-21 08:00 UTC). Cause: the boosters' tails follow the trim, so
   their loops, compensated by 66 fF (XMC1, XMC2 W 3 / L 3) for TRIM 3, crossed at 20-22 MHz at TRIM 7, on the
   OTA's own low-gain crossover (23.8 MHz): the doublet that a booster puts in the main loop sat at the crossover.
   Fix: XMC1, XMC2 W 7 / L 7 (0.37 pF at 0.9 V, tt): the boosters' loops cross at 5.5-5.7 MHz (schematic) and
   4.6-4.8 MHz (extracted) at TRIM 7, ss_cold, about twice the high-gain crossover (2.33 MHz) and a quarter of the
   low-gain one; pm_low 62.7, pm_reset 61.9 deg there. W 6 / L 6 (7.1-7.5 MHz: reset 61.7, low 62.0 deg) and W 8 /
   L 8 (4.3-4.5 MHz, within a factor 1.9 of the high-gain crossover: reset 63.1, low 64.5) were run beside it.
80. **The PMOS cascode lost its room at TRIM 7 at the top of the swing**: ota_gain_trim (schematic, ss_cold) read
   XM13's Vsd 58 mV against its Vdsat 94 mV at OUT 1.40 V and 63.5 dB (56.0 dB at 1.45 V) at TRIM 7, against 80.1
   (64.5) dB at TRIM 3. Cause: the tops' Vsd is the triode drop of XM19 under XM18 (a self-cascode), and with the
   PMOS cascode bias on the trimmed current it grew from 0.128 V (TRIM 0) to 0.252 V (TRIM 7) while the tops'
   Vdsat grew only from 0.062 to 0.117 V: 135 mV of unused drop at TRIM 7. Moving the bias leg onto IB_REF alone
   would leave the tops' Vsd fixed while XM13's Vsg falls at TRIM 0 (by hand, ~0.26 V across the tops there, XM13
   near triode at 1.40 V): the fault moved to TRIM 0. Fix: XM19 W 3 -> 8 (L 4), sized for TRIM 7: the tops' Vsd 0.096
   (TRIM 0) to 0.160 V (TRIM 7) at ss_cold, still above their Vdsat (0.063, 0.118); gain at TRIM 7 76.9 dB at 1.40
   V and 63.9 dB at 1.45 V at ss_cold; the worst gain over OUT 0.40..1.20 V fell from 91.8 to 84.6 dB (TRIM 0,
   1.20 V, ss_cold), above the 80 dB budget. W 4.5, 5 and 6 were run beside it (TRIM 7 at 1.40 V, ss_cold: 71.8,
   73.8, 76.0 dB).
81. **The noise row's charge gain read the schematic test unit**: gain = V(OUT)/V(VTEST) over a MIM unit of the
   schematic's drawing, so any extra extracted coupling from the test unit's plate to SUM raised the apparent
   gain and lowered the electrons. Fix: the gain is now read at the detector itself, an AC current from the
   photodiode's own source (V(OUT) x 2 pi f / I at 1 kHz); the deck also prints the test unit's charge per volt as
   the channel sees it (c_test_eff_ff, 115.2 fF against 114.5 fF for the schematic unit at ss_hot, 85 C, TRIM 0,
   extracted core): the old reading flattered the row by 0.6% there.

## The ADC's sampling load (benches/fixture.sp, benches/frames.py, benches/blocks/adc_acquire.sp)
82. **The switched ADC read at its own opening.** The first whole-channel run with the fixture's ADC as a sampling
   switch, opening exactly at adc_convert (0.3 us after the SH fall), read function at tt +0.20% (high) and +0.09%
   (low) where the fixed 2 pF load read -0.445% and -0.477% (`signoff sim signoff/houlux.toml function --corner tt`,
   2026-12-21 08:04 UTC). Cause: the benches read OUT 0.3 us after the SH crossing, the midpoint of the switch's
   own gate edge: its channel charge pulled OUT 7 mV low at sample 1 (4 mV at sample 2) at that instant, and moved
   the held sample ~0.17 mV through the buffer's input pairs. Fix: the switch opens 5 ns after adc_convert (the
   ADC's aperture delay, benches/frames.py ADC_APERTURE), so the read is the array's voltage at the opening
   instant: -0.445% / -0.477% again.
83. **The swing staircase did not let the ADC's kick settle.** With the ADC reconnected at its limit (1.4 us after
   each sample) the 2 us staircase left 0.6 us before the next sample: linear_swing read 0 V at ss_cold (steps 40.3
   to 59.4 mV against a 42.0 mV reference; 08:18 UTC). Cause: the acquisition rule needs >= 1.4 us. Fix: the
   staircase samples every 3.5 us (the reconnect 2.1 us before each sample, as before a frame's sample 1): 1.108 V.
84. **The acquisition sweep below its own solver error.** The first adc_acquire runs capped the step at 20 ns as
   the whole-channel benches do: its two reference frames (fixed load) differed by 62 uV in high gain, the size of
   the 0.1 mV rule being judged. Fix: the block bench caps the step at 2 ns (references within 15 uV).

## The model and the sequencer at a chip's level (rtl/, houlux/model.py, benches/model/)
85. **The model bench's ac deck spent its time in gmin stepping**: five channels in one circuit, three operating
   points, 77 to 124 s of CPU a corner; each operating point stepped gmin, and five channels together took ~15
   times one channel's (op alone: 38 s for five, 2.6 s for one, tt). Fix: one channel in five configurations
   (alterparam and reset), 12 to 23 s; the printed figures equal to their sixth digit.
86. **steps.sp with a 20 ns step cap failed its own fit** ("the step at 18.000 us: 4 points in its tail, too few for
   a fit"; tau_l ~27 ns); 10 ns moved tau_l +3.0% and tau_r -2.6%. Fix: 5 ns (tau_h -0.02%, tau_r +0.22%, tau_l
   +0.15% against 2 ns).
87. **The same 5 ns cap moved v_start_high by -44 uV**, past the new 20 uV tolerance of the parameter check: the
   level's own numerical scatter with the step cap (1, 2, 5 ns: 410.137, 410.198, 410.154 mV), which moves no CDS
   result. Fix: the committed tt file is made by the bench as it is now; a 1e-9 change of VDD moves it by 0.1 uV.
88. **Icarus 13 refused an array assignment pattern** in the sequencer bench ('{22, 22, 23}: "sorry: I do not know how
   to elaborate assignment patterns using old method") and a task that used a variable declared further down.
   Fix: the limits computed element by element; the declarations moved up.

## The buffer's noise, fourth cut: three recorded attempts aimed at its noise (circuits/buffer.sp, benches/blocks/buffer_*.sp)
All block figures are schematic, from `benches/blocks/run.sh CORNER DECK` at tt, ss_cold, ss_hot, ff_hot and
ff_lowv_hot (the attempts on copies of the cell; the kept cut's runs are named in benches/blocks/buffer.md).
Noise is the output noise 1 kHz..1 GHz, IN on a DC source, at 0.40 / 0.90 / 1.40 V. The third cut before them:
noise 198-240 uV (0.40 V: 201-238), settle 154-276 ns, recovery 651-891 ns, margin 64.1 deg or more,
19.3-20.2 uA. Entries 73 to 75 aimed at settling and recovery, not at the noise.

89. **Buffer attempt 1 (noise): the mirror loads' area x2 at the same W/L** (XM13/XM14 1.5/3 -> 2.12/4.24; their flicker
was 20% of the output noise power at tt). Not kept as such (the kept cut sizes the loads anew):

| figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
|---|---|---|---|---|---|
| noise_uv 0.40 / 1.40 | 198.0 / 199.9 | 195.7 / 197.8 | 228.1 / 233.7 | 228.2 / 232.1 | 230.7 / 231.4 |
| settle_ns | 149 | 236 | 273 | 201 | 189 |
| recover_ns | 653 | 869 | 887 | 630 | 660 |
| pm_deg | 71.0 | 88.1 | 85.1 | 62.2 | 66.2 |
| idd_ua | 19.8 | 19.3 | 20.1 | 20.2 | 20.0 |

   Only the flicker part moves (about -7 uV); the larger gate puts the mirror pole lower, worst at 1.40 V where the
   loads carry the least current: x4 area (3/6, a quick AC run) gave 196 uV at tt and 58.5 deg at ff_hot.

90. **Buffer attempt 2 (noise): the fold sources on their own higher-overdrive bias**, on top of attempt 1: a diode
XMB12 (0.5/4) fed 0.66 uA from vbn, fold sources 4/4 (~2.8 uA, gm 19 against 37 uS), the PMOS cascode bias XMB8
0.42/2 -> 0.42/8 so the sources keep Vsd 0.37..0.42 V. Not kept as such:

| figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
|---|---|---|---|---|---|
| noise_uv 0.40 / 1.40 | 194.4 / 196.3 | 189.0 / 190.3 | 223.7 / 230.3 | 226.2 / 229.8 | 227.3 / 227.6 |
| settle_ns | 148 | 233 | 273 | 202 | 189 |
| recover_ns | 655 | 885 | 854 | 609 | 564 |
| pm_deg | 70.9 | 87.9 | 85.5 | 62.3 | 66.1 |
| idd_ua | 20.4 | 19.7 | 21.3 | 21.1 | 20.7 |

   Cause of the small gain, from a scratch device bench (build/scratch/buffer/dev.sp, not in the tree: each device's
   channel noise at 1 MHz against 4kT gm): the kit's NMOS makes gamma ~2 at any L, the weak-inversion PMOS pair
   ~0.5, the fold sources ~0.8..1.2. So the mirror loads, which carry the fold current plus the pair's (4.8 uA),
   make 4x the pair's noise at about its gm; the fold sources 2x. Neither area nor the fold's overdrive touches the
   loads' thermal part.

91. **Buffer attempt 3, first step: the first stage x2.5 with a 2.5 pF Miller capacitor, the fold current following
the NMOS tail, and a zero resistor that tracks the output device** (run folders *_L1). PMOS tail 4 -> 10 uA, pairs,
steering pair, steering mirror and cascodes x2.5, NMOS tail 1/2 of the steering current; the fold sources on their
own diode fed by a fixed ~0.66 uA sink plus a sink on the steering mirror (XMB14), so below the handover the fold is
~1.5 uA and the loads carry 6.5 uA instead of 12 (a fixed fold must stay above the NMOS tail, the +29 uA of the
review's estimate); the zero resistor's gate from a diode stack (XMB15, XMR2, XMR1: Rz gm15 1.5..1.9 at every
corner, where the gate on VDD gave 1.6..3.7 and put the zero under the crossover at the ss corners); a 3.5 pF
gate on IB (XMB0's noise reached OUT through the output load: 10% at ff_hot in a scratch cut). Not kept:

| figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
|---|---|---|---|---|---|
| noise_uv 0.40 / 1.40 | 119.5 / 134.3 | 105.0 / 117.2 | 130.2 / 144.9 | 138.7 / 149.4 | 139.3 / 154.8 |
| settle_ns | 182 | 184 | 190 | 168 | 179 |
| recover_ns | 1416 | 1293 | 1498 | 1540 | 1277 |
| pm_deg | 65.8 | 65.2 | 72.3 | 67.5 | 67.5 |
| idd_ua | 25.3 | 24.4 | 25.1 | 26.0 | 25.5 |

   The 1 V return missed (1.3 to 1.5 us): when a falling input puts the whole PMOS tail into b2, the mirror load
   sinks only the fold current there, the NMOS cascode turns off, and x rises with the fold current alone: 1.5 uA
   into 2.5 pF, 0.6 V/us (the third cut's 2.8 uA into 1.2 pF made 2.3 V/us).

92. **Buffer attempt 3, second step: a slew boost on the fold bias and the Miller capacitor at 2.74 pF**, the input and
steering pairs x2.5 with the tail (200 um wide). XMS1 (0.42/2, gate on b2, drain on the fold bias) is off at b2's
~0.38 V and, when b2 overflows, pulls the fold bias down, so the fold sources charge x with several uA during the
return only (484 ns at tt with 2.5 pF in a scratch run); with that margin the Miller capacitor went to 2.74 pF (3.6
pF: 325 ns settling at ss_hot in a scratch run, missed; 3.0 pF: 248 ns at 0.40 V, left for margin). Block runs of
09:02..09:49 UTC (since rerun on the kept cut):

| figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
|---|---|---|---|---|---|
| noise_uv 0.40 / 1.40 | 116.8 / 130.2 | 102.7 / 113.7 | 127.6 / 141.0 | 135.8 / 145.3 | 136.3 / 150.3 |
| settle_ns | 187 | 190 | 223 | 197 | 203 |
| recover_ns | 556 | 581 | 708 | 607 | 628 |
| pm_deg | 68.5 | 67.7 | 75.0 | 70.6 | 70.5 |
| idd_ua (IN 0.40 V) / idd_ua_1p40 | 25.3 / 34.0 | 24.4 / 32.3 | 25.2 / 33.4 | 26.0 / 31.4 | 25.5 / 33.9 |

   Every block budget but the noise met; in the channel (/work/runs/buffer/noise_*, stability_*, ratio_*) buffer_e
   105..131 e-, pm_buffer 66.3..74.6 deg. Not kept: paired schematic runs on one tree (scratch runs,
   old and new cell) put the ratio at ff_hot at 0.053% against the third cut's 0.006% (TRIM 7: 0.083 against 0.013%), most
   of it already at the hold node, which the 2.5x wider pairs' gates load. The same load lowered the hold node's own
   noise (hold_e 868 -> 798 e- at ss_hot), as a larger hold capacitor would, but not linearly.

93. **Buffer attempt 3, kept (the fourth cut): the input and steering pairs back to W = 80** (at 2.5x the current
still in weak inversion, the same gm). Paired ratio at ff_hot 0.0075% (TRIM 7 0.0050%), as the third cut's. The
kept cut's figures (benches/blocks/buffer.md has them with their runs):

| figure | tt | ss_cold | ss_hot | ff_hot | ff_lowv_hot |
|---|---|---|---|---|---|
| noise_uv 0.40 / 1.40 | 114.9 / 129.4 | 101.4 / 113.7 | 126.0 / 140.5 | 132.9 / 143.3 | 133.6 / 148.8 |
| settle_ns | 172 | 152 | 247 | 214 | 221 |
| recover_ns | 592 | 601 | 747 | 639 | 654 |
| pm_deg | 74.2 | 73.4 | 80.0 | 76.1 | 76.5 |
| idd_ua (IN 0.40 V) / idd_ua_1p40 | 25.2 / 33.8 | 24.4 / 32.1 | 25.1 / 33.2 | 26.0 / 31.3 | 25.5 / 33.7 |

   The budget (~130 uV) is met at 0.40 V at tt, ss_cold and ss_hot, not at ff_hot and ff_lowv_hot (133..134 uV), and
   not at 1.40 V at the hot corners (140..149 uV), where the NMOS pair works (the kit's NMOS noise). What is left
   does not scale with the Miller capacitor: the output device XM15, the zero resistor XM17 and the output load XM16
   make 46..53% of the power at 0.40 V (about kT/C_L each, through the output pole). A scratch cut with the zero
   resistor at 3/4 of its value (XM17 W 7.5, with the 200 um pairs) gave 132 uV at ff_hot but 59.4 deg at tt and a
   slower loop. In the whole channel: buffer_e 102..128 e- (TRIM 0, 3, 7, 85 C; the third
   cut 202..238), pm_buffer 72.6..79.6 deg, ratio at ff_hot 0.081% (0.071% of it at the CTIA), power 115.71 uW at
   tt. Paired schematic runs at ss_hot (third cut against the kept cut): the noise row 904.7 -> 881.3 e- (TRIM 0: 962.2
   -> 941.2), buffer_e 236.9 -> 127.5.

94. **Scratch slips on the way**: in a scratch AC/noise deck cut from buffer_step.sp, its .nodeset lines made ngspice 45
stop with a segmentation fault and no message (cause not found; the nodesets were dropped there, and the operating
points checked against the third cut's figures); the variant generator read circuits/buffer.sp after it had been
rewritten and doubled the new devices (it reads a copy of the third cut now).
95. **Buffer, fourth cut: large rising steps dipped and overshot** (found by the model bench's steps deck, tt: OUT
0.427 -> 0.402 V, then 1.011 V on a 0.41 -> 0.81 V CTIA step, "not first order"). Scratch runs (2026-12-21
10:28..10:52 UTC, schematic, one buffer into 2 pF behind the 0.49 pF hold MIM):
0.40 -> 0.80 V and 0.40 -> 1.40 V through a 20 ns edge, a 390 kOhm RC edge (~190 ns) and a 0.5 us ramp. Kept cut:
dip 36..129 mV on the 20 ns edges (up to 96 mV on the RC edge at ss_cold), overshoot 18..80% of the step on the
20 ns edges, 9..68% on the RC edges (0 at ss_hot), 0.8..3.5% on the 0.5 us ramps.
Cause: the class-A output. OUT rises only on XM16's fixed 6.3 uA, and with x at the bottom Cc is in parallel with
the 2 pF load: 6.3 uA / 4.74 pF = 1.3 V/us, under the first stage's 10 uA / 2.74 pF and under an RC-shaped input
(2.1 V/us at 190 ns for 0.4 V). A class-A Miller stage slews cleanly only if its load current exceeds
I_tail (1 + C_L/Cc), 17 uA here (the third cut's 4 uA tail and 1.2 pF needed ~11). So the first stage pulled x
from 0.59 V to 0.11 V; the 0.48 V fall through Cc pulled OUT down first (the dip), and x's climb back (on the
fold's 1.5 uA, then on XMS1 once b2 overflowed) pushed OUT up through Cc by about as much again (the overshoot),
with b2's 0.1 -> 1.0 V jump kicking the input through XM5's gate-drain capacitance. XMS1 is not the cause; it
only acts in the recovery.
Fix: capacitive class AB on the output load. XM16's gate on its own node g16, tied to IB at DC through four NMOS
in triode (XRB0..XRB3 0.42/12, gate on VDD) and coupled to x by XCA (MIM 30 x 30, ~1.9 pF): a falling x pulls g16
down and XM16 sources tens of uA. The extra output gm moved the Miller zero and widened the loop: with XM17 at
5.6 the noise rose by 13 uV at ss_hot (126.0 -> 139.0 uV at 0.40 V), so XM17 W 5.6 -> 8.5 (Rz x2/3): 122.7 uV.
Slips on the way: a PMOS pseudo-resistor (gate on IB or VSS) sat in weak inversion at IB's ~0.7 V, left g16
0.15 V above IB, XM16 nearly off, and the loop unstable (margin -43 deg); four NMOS of L = 20 (and one) failed the
operating point at ss_hot (gmin and source stepping), L = 12 converges; with two of them g16 drifted
during the 1 V fall and the return to 50 uV took 1.07 us at tt (budget 1 us): four (0.80 us) kept. Coupling from b2 instead of x
(small-signal silent, it seemed) made 194 uV of noise.

## Integration
96. **The planted buffer fault no longer applied**: the CI run of commit df7b4ed (2026-12-21 11:20 to 11:48 UTC)
   failed its faults check on buffer_zero_resistor_off ("1 out of 1 hunk FAILED"): the patch had been made on the
   fourth cut before the class-AB change moved XM17 to W 8.5, and its context line no longer matched. Fix: the patch
   made again from the committed cell (same fault: XM17's gate on VSS); on a patched copy the stability bench's
   pm_buffer fails, as the [[fault]] entry expects.
