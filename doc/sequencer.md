# The calibration sequencer

`rtl/sequencer.sv` runs the channel's dark range-ratio calibration on its control pins from a 20 MHz clock and
reads an external 12-bit ADC (code of OUT over 0 to VDD). Ports and reset values are the table in the plan
(architecture, "Sequencer and model"), but for two inputs that come from other clock domains and are now levels:
`start` (a rising edge starts) and `adc_done` (high from the end of a conversion to the next adc_convert; below).
Parameters FRAMES (frame pairs per range, 1024) and STUCK_MIN (16 codes a pair). This note says how it works, what
its benches cover and what the flow gave.

## Operation
- `start` comes from another clock domain (a register bank): it goes through a two-flop synchroniser and a third
  flop, and its synchronised rising edge (ignored while `busy`) clears the results and flags, takes `pace`, raises
  `busy` (three clock edges after the edge that first sees start high), and holds the channel in reset for 28
  ticks (one whole reset, LOWG low for the high range) before the first frame. Hold start high for at least two
  clock cycles (a shorter pulse from another domain can fall between two edges); a start held high starts one
  calibration, not one after another, and `done` stays high until start falls and rises again. The synchroniser
  resets to 1, so a start already high when rst_n rises starts nothing until it falls and rises.
- For the high range (LOWG = 0) and then the low range (LOWG = 1) it runs 2 x FRAMES injection frames. Pairs
  alternate falling-rising and rising-falling (F R R F F R R F ...), so a drift that is linear in time cancels
  in every two pairs.
- Each frame takes two conversions; each code is added to the range's sum with its sign: + for code 2 and - for
  code 1 of a falling frame, the other way round in a rising frame. So `d_high` and `d_low` are the sums of
  falling less rising results (code 2 - code 1), in codes: about +1820 codes a high-gain pair and +87 a low-gain
  pair at VTEST = 0.40 V.
- After the last frame, one cycle in which the last frame's code 2 may still come (its wait ends there, below),
  then 32 cycles compute the window products (below); then `busy` falls and `done` rises, (28 + 640 FRAMES) x
  2^pace + 33 cycles after `busy` rose. The results, the flags and `done` hold until the next start's rising edge.
  `rst_n` low puts every output back to its reset value at once.

## Frame table
Ticks of 50 ns x 2^pace (pace 0: the times of the transistor benches, `benches/frames.py`), from the RST fall.

| tick | us (pace 0) | event |
|---|---|---|
| 0 | 0 | RST falls: the gate opens |
| 2 | 0.1 | rising frame only: TEST falls (the pre-step) |
| 40 | 2.0 | SH falls: sample 1 |
| 46 | 2.3 | adc_convert (one cycle); code 1 taken at adc_done's synchronised rising edge |
| 48 | 2.4 | SH rises |
| 50 | 2.5 | TEST falls (falling frame) or rises (rising frame) |
| 130 | 6.5 | SH falls: sample 2 |
| 132 | 6.6 | RST rises |
| 136 | 6.8 | adc_convert; code 2 taken the same way |
| 138 | 6.9 | SH rises |
| 146 | 7.3 | LOWG changes, only where the range does (after the last high frame; back to 0 after the last low one) |
| 148 | 7.4 | TEST rises, in a falling frame (it ended low) |
| 160 | 8.0 | next RST fall (1.4 us of reset) |

A frame is 8 us at pace 0, so a whole calibration at FRAMES = 1024 is 4096 frames, 32.8 ms (x 2^pace). Pins are
registers that follow the tick counter one clock later, so every edge keeps the table's spacing exactly.

## ADC handshake
The ADC runs on its own clock, so its handshake is a level: it holds `adc_code` and `adc_done` from the end of its
conversion to the next `adc_convert`, drops `adc_done` within each conversion for at least two clock cycles (100
ns), and raises it again with the new code on the bus. The sequencer passes adc_done through a two-flop
synchroniser and a third flop, and takes `adc_code` at the synchronised rising edge: by then the code has been
steady for at least a clock cycle, and it stays so until the next adc_convert, so the 12-bit bus needs no
synchroniser of its own. (A one-cycle adc_done would have been lost: synchronised, it is seen two cycles late,
when the code is no longer promised, and a faster ADC's pulse can fall between two edges.) Only a rising edge
after adc_convert is a new code: the level still held from the conversion before is not.

`adc_convert` is a one-cycle pulse 6 ticks after each SH fall. **The ADC's limit is 22 ticks** (1.1 us at pace 0,
22 x 2^pace clock cycles): adc_done high, with the code, a setup time before the clock edge 22 ticks after the edge
that raised adc_convert. The sequencer's own deadline stays 24 ticks after that edge (the frame table is
unchanged): a rising edge of the synchronised adc_done seen at any clock edge up to it is taken, and the
synchroniser's two edges take the rest, so at pace 0 the limit is exactly 22 ticks and at higher paces the
sequencer leaves 2^pace x 24 - 2 clock edges (46 at pace 1), more than 22 ticks. A code not there by then counts as
a missing conversion: it is left out of the sum and `stuck` is raised, and the frame goes on with its timing, so a
silent ADC never hangs a calibration. A late adc_done, or one with no conversion out, is ignored. Code 1's wait
ends at tick 70, before code 2's conversion; code 2's ends on the first tick after the frame (the next frame's RST
fall, or the window's first cycle after the last frame), so each code's range and sign are taken with its
`adc_convert`, not read when the code comes. The fixture's ADC in the transistor benches (benches/frames.py)
reconnects its sampling switch at the 22-tick limit, the latest this allows.

**Acquisition.** The ADC's limit is also the latest it may connect its sampling capacitance to OUT again, and it
stays connected until its adc_convert (the datasheet's rule, "ADC acquisition"). At 22 ticks the reconnect comes at
tick 68, 62 ticks before sample 2 (tick 130), and at tick 158, 42 ticks before the next frame's sample 1 (tick 200):
the leads that the acquisition sweep and every whole-channel bench ran (benches/blocks/adc.md). A change to the
frame table or to the limit that shortens either lead is not covered by those runs.

## Counters and widths
| register | bits | why |
|---|---|---|
| pre | 3 | clock cycles in a tick, up to 2^3 at pace 3 |
| t | 8 | tick in the frame, 0..159 (and 0..27 in the pre-reset) |
| f | 11 | frame in the range, 0..2047 at FRAMES = 1024 ($clog2(2 FRAMES)) |
| waiting, second, code_low, code_plus | 1 each | a conversion is out; it is code 2; its range; its sign |
| start_q, done_q | 3 each | two-flop synchronisers of start and adc_done, and the flop before for each edge |
| last_code | 1 | the window's first cycle, where the last frame's code 2 may still come |
| d_high, d_low | 24 signed | at most 2 FRAMES x 4095 = 8,386,560 < 2^23: FRAMES above 1024 is refused at elaboration |
| prod | 41 signed | ratio x d_low, shift-and-add one ratio bit a cycle: |prod| < 2^16 x 2^23 |

142 registers in all; one 24-bit adder serves both sums.

## Flags
- `stuck`: any code at 0 or 4095; a missing conversion; or, at the end, a range's sum below STUCK_MIN x FRAMES
  (16,384 codes at the defaults; a negative sum is below it too).
- `out_of_window`: 256 d_high < ratio_min d_low, or 256 d_high > ratio_max d_low, as full-width signed products
  (no overflow). ratio_min and ratio_max are unsigned with 8 fraction bits (21.0 = 5376) and are read in the 32
  cycles after the last frame: hold them steady through a calibration.

## Benches (`make logic`, or `signoff sim signoff/houlux.toml sequencer --corner tt`)
`tests/run_sequencer.sh` compiles both with Icarus (iverilog -g2012) in $SIGNOFF_DIR or build/sequencer and
prints their figures; it fails when a tool, a file or a figure is missing or a simulation stops.

**The model's parameters.** Under signoff the bench is a command bench with the model bench's cells (core
extracted, sh, buffer, biasmirror) and `no_corners`: its rows (logic_bench, logic_reset) are at tt, so `signoff
run` gives it the tt header and netlist. It makes the model's parameters itself with the model bench's parameter
step (`python3 -m houlux.model params --against tests/cases/channel_model_tt.params`: the four block decks of
doc/model.md, not the function or gate comparisons), compares each with the committed file within its own
tolerance, set by its effect on OUT and far below the model's 1% budget (gain terms to 1e-4 of the gain they set,
levels to 20 uV, switch charges, time constants and noise figures to 1%; houlux/model.py's TOLERANCE_KIND, and
doc/model.md), and fails, naming each parameter beyond it or missing on either side with both values, the
difference and the tolerance; the bench then runs on the parameters made in that run. Until 2026-12-21 the
comparison was to the file's tenth significant digit, and a 1e-9 relative change of VDD in the header moved nine
parameters past it (q_lowg_fall by 0.12%, tau_l by 0.086%): another CPU or ngspice build could do the same. Such
moves now pass, and a bank of 20 working units of 21 still fails (doc/model.md gives both runs). So a change to
the drawn core or to a block that moves a parameter past its tolerance fails the sequencer bench until the change
has been judged and `make model-params` has remade the committed file,
which `make logic`, `houlux.records` and the model's pytest tests read. (Signoff's benches share no results, so
the sequencer bench can't read the model bench's folder; it repeats the parameter step.) `signoff sim` without
`--corner` runs it at every corner: away from tt there is no committed file, and it runs on that corner's own
parameters, saying so. Outside signoff (`make logic`) it reads $MODEL_PARAMS or the committed tt file and says that
the parameters were not made in the run.
- **Reset test** (`tests/sequencer_reset_tb.sv`, FRAMES 4): rst_n low from power-up for 20 cycles, then 4000
  cycles with a calibration started and the ADC silent; every output is looked at on every clock edge and between
  edges. Prints `unknown_outputs` (output ports ever x or z; row logic_reset) and `reset_value_errors` (looks
  with an output off its reset value while rst_n is low).
- **Self-checking bench** (`tests/sequencer_tb.sv`): the channel's real-number model (`rtl/channel_model.sv`, its
  tt parameter file `tests/cases/channel_model_tt.params`, noise on, seed 1) between two sequencers (FRAMES 1024
  and 16, one selected at a time) and a bench ADC (floor(OUT / VDD x 4096) clipped to 0..4095) on its own clock:
  43 ns, so that over a calibration its edges meet the sequencer's at every phase, started at a phase drawn from
  the seed. At the first edge of its clock that sees adc_convert it samples OUT, drops adc_done and puts x on its
  bus; 2 to 7 of its cycles later (a seeded draw) it puts the code out and raises adc_done, and holds both to the
  next adc_convert. A code taken outside that window would put x into the sums and fail the case. A checker looks
  at every tick of every frame (RST, SH, TEST, LOWG against the table above, the frame kinds in F R R F order,
  160 ticks between frames, at least 28 ticks of reset before the first, adc_convert one cycle at tick 46 or 136,
  LOWG moving only with RST high), and each case checks busy's length against (28 + 640 FRAMES) x 2^pace + 33
  cycles. Cases, each printed with pass or FAIL and its figures, then `failures` (row logic_bench):
  good channel (FRAMES 1024, VTEST 0.40 V, VREF 0.40 V, TRIM 3, pace 0: no flag, d_high / d_low within 0.2% of
  the model's `ideal_ratio()`); good channel at FRAMES 16 (the reference for the next case); start pulses while
  busy (in the pre-reset, the first frame, the low range and the window products: the run ends as the
  undisturbed one did); stuck channel (VTEST held at 0 V); ratio below and above the window; ADC codes stuck at 0
  and at 4095; a silent ADC (stuck, and the run still ends on time); pace 2 (the table stretched x 4); the ADC at
  its limit, at pace 0 and pace 1 (FRAMES 16, the code and adc_done out 1 ns before the sequencer's clock edge 22
  ticks after the one that raised adc_convert: no flag, at pace 0 the sums as the undisturbed run's; at pace 1 also
  at 46 edges, the sequencer's own limit; one clock edge past the last taken: every conversion missing, stuck,
  both sums 0, the run on time); start held high (one calibration in all, busy as long as the undisturbed run, and
  done high through the 2000 cycles after it while start stays high); and a reset in mid-calibration (every output
  at its reset value through 100 cycles of reset and 100 after, then a whole calibration).

Run of 2026-12-21 08:34 UTC, `signoff sim signoff/houlux.toml sequencer --corner tt --out /work/runs/model/seq_tt`
in a frozen copy of the tree (commit ec86430 with the synchronised sequencer, this bench and the model with its
swing's ends; the committed tt file from the model bench's run of 08:30 UTC on the same copy, doc/model.md):
"model parameters at tt: equal to ... within each parameter's tolerance"; failures = 0, unknown_outputs = 0,
reset_value_errors = 0; good channel d_high 1,870,271, d_low 89,127, ratio 20.9843 against the model's 21.0055
(-0.101%); every case as listed passed: the ADC at its limit taken at 22 edges (pace 0) and at 44 and 46 (pace 1),
missing at 23 and 47; start held high gave one calibration and done high through the 2000 cycles after. 3 min 27 s
wall and 2 min 43 s of CPU on a loaded machine, of which 88 s is the parameter step (noise 7 s, ac 14 s, steps 53
s, sh 14 s; it was about 140 s before the model bench's decks were made cheaper) and ~75 s the two Icarus runs (the
model with its clamp and checks; ~61 s before, on another load). `make logic` on the committed file
(tests/run_sequencer.sh outside signoff) gave the same failures = 0. The planted fault
`tests/faults/sequencer_window_reversed.patch` applied to a copy of this sequencer (the patch applies at an offset
of 38 lines), the bench run by hand on the committed file (iverilog and vvp as run_sequencer.sh runs them): failures
= 9 (every case with a good ratio flags out_of_window), so row logic_bench fails. The sequencer as it was before
the synchronisers (commit ec86430's rtl/sequencer.sv) in this bench, run the same way (08:43 UTC): failures = 7.
Start held high ran two calibrations; in the ADC limit cases, whose ADC drops adc_done 0.5 ns after the clock edge
that sees adc_convert, it took the level still high from the conversion before, with its old code (sums of
-13,716 and -1,593 where +29,206 and +1,401 were due); and the mid-calibration reset came while the second
calibration of the case before was still running, so it fell in a frame's reset rather than in the gate that the
case aims at. With the bench ADC on its own clock it passed, since that ADC had always dropped
adc_done before the sequencer's next edge: a race that the old handshake did not rule out.

Earlier runs, on the sequencer before the synchronisers (its ADC handshake a one-cycle adc_done, taken at the edge
where it was high, with a 24-tick limit; the bench ADC on the sequencer's clock):
Run of 2026-12-21 05:21 UTC, `signoff sim signoff/houlux.toml sequencer --corner tt` in a frozen copy of the tree
(the same copy, core GDS and circuits as the model bench's run of 05:17 UTC in doc/model.md, whose parameter file
is the committed one): "model parameters at tt: equal to tests/cases/channel_model_tt.params to its printed
precision"; failures = 0, unknown_outputs = 0, reset_value_errors = 0; good channel d_high 1,870,264, d_low
89,124, ratio 20.9850 against the model's 21.0055 (-0.098%); every case as listed passed, the ADC limit cases
with adc_done 24 (pace 0) and 48 (pace 1) clock edges after adc_convert taken and 25 and 49 missing. 3 min 47 s
wall and 3 min 43 s of CPU, of which about 2 min 20 s is the parameter step and 40 s the two Icarus runs (on
the model with a changed frame tail; 39 s before). The same bench at 05:05 UTC, with the committed file still
the one of 01:17 UTC, failed as it should, naming 25 parameters (the redrawn OTA's, the buffer's and the new
ones); and at 05:12, after a revision of the buffer landed between the committed file's run and its own, it failed
naming 19 (tau_h 137.1 against 152.9 ns, and others down to their sixth digit). Earlier, on the model of 01:17 UTC's parameters: d_high
1,870,881, d_low 89,137, ratio 20.9888 against the model's 21.0028 (-0.067%); 39 s of CPU for both. The same bench with
seeds 2 to 11 (model): good-channel error -0.0003% to +0.088%, failures 0 at every seed; with seed 1, -0.067% to
+0.088% over the eleven, 0.047% rms about zero, near the plan's 0.041% for 1024 pairs.

Planted fault `tests/faults/sequencer_window_reversed.patch` (the window compared the wrong way round): the same
run on a patched copy of the frozen tree above (2026-12-21 05:25 UTC, its parameters equal to the committed file)
gave failures = 7 (the good channel at both lengths, the stray-start case, pace 2, both ADC cases at the limit and
the run after the reset, all flagged out_of_window), so row logic_bench fails; 4 min 26 s wall on a loaded
machine. The patch still applies to rtl/sequencer.sv (offset 20 lines).

## Flow (`make flow`, or `signoff sim signoff/houlux.toml flow`)
`flow/run.sh` runs the stock OpenROAD flow ($FLOW_HOME, `make finish`) on `flow/config.mk` with its work folders
in $SIGNOFF_DIR or build/flow. sky130hd; synthesis by read_slang; CORNERS = slow fast from the kit's Liberty
(ss, 100 C, 1.60 V and ff, -40 C, 1.95 V: both beyond the channel's 1.71 to 1.89 V and -20 to 85 C); 35%
utilisation; setup margin 0.5 ns and hold margin 0.1 ns in repair; two threads a tool. `flow/sequencer.sdc`:
50 ns clock, 0.25 ns setup and 0.1 ns hold uncertainty, a 5% derate early and late on cells and nets, a
sky130_fd_sc_hd__buf_2 driving each input, 50 fF on each output, and port budgets of 10 ns (a fifth of the
period; 0 ns minimum) counted from the registers' mean clock arrival (`at_mean_arrival` of /opt/signoff/sdc.tcl).
The clock-tree stage skips its own repair; `flow/post_cts.tcl` sources the SDC again with the tree built, then
repairs setup and hold and legalises. The figures are the final report's worst slacks over both corners, on the
routed block with its extracted parasitics, and the detailed router's violation count.

Run of 2026-12-21 04:50 UTC, `signoff sim signoff/houlux.toml flow --out build/h_model/flow` (no corners), on the
sequencer with the ADC's 24-tick wait (the last code's cycle, its range and sign registers): setup_slack_ns =
16.69, hold_slack_ns = 0.166, route_violations = 0; 136 flip-flops (132 dfrtp, 4 dfstp) in synthesis; 9 min 37 s
wall, 14 min 30 s of user CPU on a shared machine. The run before it, on the sequencer as it was (23-clock wait):
setup_slack_ns = 13.65 (slow corner, ratio_min[8] to
out_of_window through the window product's adder and compare), hold_slack_ns = 0.185 (fast corner, a prod
register's own loop), route_violations = 0. 1,946 cells besides fill (435 taps, 133 flip-flops, 135 repair
buffers), 13,682 um^2 of cells on a 33,506 um^2 die. 7 min 4 s wall, 11 min 15 s of user CPU: global routing
2 min 54 s and detailed routing 6 min 51 s of it, the detailed router's pin access about 2 min 45 s in each.
