// Houlux sequencer self-checking bench around the channel's real-number model
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "channel_model_tt.params"
`endif

// The bench ADC: 12 bits over 0 to VDD, code = floor(OUT / VDD x 4096) clipped to 0..4095, with the level
// handshake of doc/sequencer.md. It runs on its own clock (43 ns, not a multiple of the sequencer's 50 ns, so the
// two clocks' edges meet at every phase over a calibration), started at a phase drawn from SEED. At the first edge
// of its clock that sees adc_convert high it samples OUT, lowers done and makes its bus unknown (x); 2 to 7 of its
// cycles later (a seeded draw for each conversion) it puts the code on the bus and raises done, and holds both until
// it sees the next adc_convert. Modes: 0 normal, 1 codes stuck at 0, 2 stuck at 4095, 3 silent (done stays low
// after adc_convert), 4 the limit cases, on the sequencer's clock: code and done 1 ns after the sequencer's clock
// edge `latency` - 1 edges after the one that raised adc_convert, so that edge `latency` is the first to see them.
module bench_adc #(
    parameter int  SEED   = 11,
    parameter real CLK_NS = 43.0
) (
    input  logic        clk,      // the sequencer's clock (mode 4 only)
    input  logic        convert,
    input  real         vin,
    input  real         vdd,
    input  int          mode,
    input  int          latency,  // mode 4: clock edges from adc_convert's rise to the first that sees adc_done
    output logic        done,
    output logic [11:0] code
);
  int seed = SEED;
  logic aclk = 1'b0;
  real phase_ns;
  initial begin
    done = 1'b0;
    code = 'x;
    phase_ns = CLK_NS * ($unsigned($random(seed)) % 10000) / 10000.0;
    #(phase_ns);
    forever #(CLK_NS / 2.0) aclk = ~aclk;
  end

  function automatic logic [11:0] convert_now();
    int c;
    c = $rtoi($floor(vin / vdd * 4096.0));
    if (c < 0) c = 0;
    if (c > 4095) c = 4095;
    if (mode == 1) c = 0;
    if (mode == 2) c = 4095;
    return 12'(c);
  endfunction

  // modes 0 to 3: the ADC's own clock
  logic seen = 1'b0;  // adc_convert as this clock last saw it
  int left = -1;      // its cycles until the code is out (-1: none under way)
  logic [11:0] result;
  always @(posedge aclk) if (mode != 4) begin
    if (convert && !seen) begin
      result = convert_now();
      #0.5 done = 1'b0;
      code = 'x;
      left = (mode == 3) ? -1 : 2 + ($unsigned($random(seed)) % 6);
    end else if (left > 0) begin
      left -= 1;
      if (left == 0) begin
        #0.5 code = result;
        done = 1'b1;
        left = -1;
      end
    end
    seen = convert;
  end

  // mode 4: at a set edge of the sequencer's clock
  always @(posedge clk) if (mode == 4 && convert) begin : at_limit
    logic [11:0] c;
    c = convert_now();  // convert is seen one edge after the edge that raised it
    #0.5 done = 1'b0;
    code = 'x;
    repeat (latency - 2) @(posedge clk);
    #1 code = c;
    done = 1'b1;
  end
endmodule

// Two sequencers (FRAMES 1024, the default, for the good channel; FRAMES 16 for the other cases) and one channel
// model and bench ADC, wired to the sequencer that `long_run` selects; a checker of the frame table on its pins.
module calib_rig #(
    parameter int SEED = 1
) (
    input logic clk
);
  localparam int LONG = 1024, SHORT = 16;
  bit long_run;
  logic rst_n, start;
  logic [1:0] pace;
  logic [15:0] ratio_min, ratio_max;
  logic [2:0] trim;
  real vtest, vref, ipd, out;
  int adc_mode, adc_latency;
  logic adc_done;
  logic [11:0] adc_code;
  logic rst, lowg, sh, test, adc_convert, busy, done, stuck, out_of_window;
  logic signed [23:0] d_high, d_low;

  // each sequencer's outputs: {rst, lowg, sh, test, adc_convert, busy, done, stuck, out_of_window}
  logic [8:0] pins_long, pins_short;
  logic signed [23:0] d_high_long, d_low_long, d_high_short, d_low_short;
  sequencer #(.FRAMES(LONG)) seq_long (
      .clk, .rst_n, .start(start && long_run), .pace, .ratio_min, .ratio_max, .adc_code,
      .adc_done(adc_done && long_run), .rst(pins_long[8]), .lowg(pins_long[7]), .sh(pins_long[6]),
      .test(pins_long[5]), .adc_convert(pins_long[4]), .busy(pins_long[3]), .done(pins_long[2]),
      .stuck(pins_long[1]), .out_of_window(pins_long[0]), .d_high(d_high_long), .d_low(d_low_long));
  sequencer #(.FRAMES(SHORT)) seq_short (
      .clk, .rst_n, .start(start && !long_run), .pace, .ratio_min, .ratio_max, .adc_code,
      .adc_done(adc_done && !long_run), .rst(pins_short[8]), .lowg(pins_short[7]), .sh(pins_short[6]),
      .test(pins_short[5]), .adc_convert(pins_short[4]), .busy(pins_short[3]), .done(pins_short[2]),
      .stuck(pins_short[1]), .out_of_window(pins_short[0]), .d_high(d_high_short), .d_low(d_low_short));
  assign {rst, lowg, sh, test, adc_convert, busy, done, stuck, out_of_window} = long_run ? pins_long : pins_short;
  assign d_high = long_run ? d_high_long : d_high_short;
  assign d_low = long_run ? d_low_long : d_low_short;

  channel_model #(.PARAMS(`MODEL_PARAMS), .SEED(SEED), .NOISE(1)) dut (
      .ipd, .vtest, .vref, .rst, .lowg, .sh, .test, .trim, .out);
  bench_adc #(.SEED(SEED + 100)) adc (
      .clk, .convert(adc_convert), .vin(out), .vdd(dut.vdd), .mode(adc_mode), .latency(adc_latency), .done(adc_done),
      .code(adc_code));

  int frames;  // of the selected sequencer
  assign frames = long_run ? LONG : SHORT;

  initial begin
    long_run = 1'b0;
    rst_n = 1'b1;
    start = 1'b0;
    pace = 2'd0;
    ratio_min = 16'd0;
    ratio_max = 16'hffff;
    trim = 3'd3;
    vtest = 0.40;
    vref = 0.40;
    ipd = 0.0;
    adc_mode = 0;
    adc_latency = 0;
  end

  // ---- frame-table checker: every frame's pins, tick by tick, against the table as written in doc/sequencer.md
  bit monitor_on = 1'b1;
  int frames_seen;          // frames since the last start
  int timing_errors;        // since the last start
  realtime t_start, t_prev_frame;
  string first_error;

  function automatic real tick_ns();
    return 50.0 * (1 << pace);
  endfunction

  task automatic timing_error(input string what);
    if (timing_errors == 0) first_error = what;
    timing_errors += 1;
  endtask

  // frame n of a calibration: range n / (2 FRAMES); within it pair p = f / 2 runs falling then rising when p is
  // even, rising then falling when p is odd
  function automatic bit expect_falling(input int n);
    int f;
    f = n % (2 * frames);
    return ((f / 2) % 2 == 0) ? (f % 2 == 0) : (f % 2 == 1);
  endfunction

  always @(negedge rst) if (monitor_on && busy) begin : frame_check
    realtime t0;
    int n, k;
    bit fall, rng, rng_next, e_rst, e_sh, e_test, e_lowg;
    t0 = $realtime;
    n = frames_seen;
    frames_seen += 1;
    fall = expect_falling(n);
    rng = (n / (2 * frames)) % 2;
    rng_next = (n + 1 < 4 * frames) ? ((n + 1) / (2 * frames)) % 2 : 1'b0;
    if (n >= 4 * frames) timing_error($sformatf("frame %0d: more than 4 x FRAMES frames", n));
    if (n == 0 && t0 - t_start < 28 * tick_ns())
      timing_error($sformatf("first RST fall %0.1f ns after start: less than one whole reset", t0 - t_start));
    if (n > 0 && t0 - t_prev_frame != 160 * tick_ns())
      timing_error($sformatf("frame %0d starts %0.1f ns after the last one", n, t0 - t_prev_frame));
    t_prev_frame = t0;
    #(tick_ns() / 2);
    for (k = 0; k < 160; k += 1) begin
      e_rst = (k >= 132);
      e_sh = !((k >= 40 && k < 48) || (k >= 130 && k < 138));
      e_test = fall ? (k < 50 || k >= 148) : (k < 2 || k >= 50);
      e_lowg = (k < 146) ? rng : rng_next;
      if (monitor_on && {rst, sh, test, lowg} !== {e_rst, e_sh, e_test, e_lowg})
        timing_error($sformatf("frame %0d (%s, %s range) tick %0d: rst sh test lowg at %b%b%b%b, table %b%b%b%b",
                     n, fall ? "falling" : "rising", rng ? "low" : "high", k, rst, sh, test, lowg,
                     e_rst, e_sh, e_test, e_lowg));
      if (k < 159) #(tick_ns());
    end
  end

  // adc_convert: one cycle long, 46 or 136 ticks after the RST fall
  always @(posedge adc_convert) if (monitor_on) begin : convert_check
    realtime dt;
    dt = $realtime - t_prev_frame;
    if (dt != 46 * tick_ns() && dt != 136 * tick_ns())
      timing_error($sformatf("adc_convert %0.1f ns after the RST fall", dt));
    @(posedge clk) #1;
    if (adc_convert !== 1'b0) timing_error("adc_convert longer than one cycle");
  end

  // LOWG moves only while the channel is in reset (RST high)
  always @(lowg) if (monitor_on && rst !== 1'b1) timing_error("LOWG moved with RST low");

  // ---- one calibration: start pulse, then wait for done; returns the busy length in cycles (-1: never ended)
  task automatic calibrate(output int busy_cycles, input int extra_starts = 0);
    int limit, c;
    limit = (28 + 640 * frames) * (1 << pace) + 1000;
    frames_seen = 0;
    timing_errors = 0;
    first_error = "";
    @(negedge clk) start = 1'b1;
    t_start = $realtime;
    @(negedge clk) start = 1'b0;
    busy_cycles = 0;
    c = 0;
    while (busy !== 1'b1 && c < 10) begin
      @(negedge clk) c += 1;
    end
    while (busy === 1'b1 && busy_cycles < limit) begin
      // stray starts while busy: in the pre-reset, in the first frame, in the low range and in the window products
      if (extra_starts > 0 && (busy_cycles == 5 || busy_cycles == 30 * (1 << pace) + 77 ||
                               busy_cycles == (28 + 400 * frames) * (1 << pace) ||
                               busy_cycles == (28 + 640 * frames) * (1 << pace) + 10))
        start = 1'b1;
      @(negedge clk) start = 1'b0;
      busy_cycles += 1;
    end
    if (busy === 1'b1) busy_cycles = -1;
  endtask

  // start raised and held high: counts the calibrations that start while it is high, the first one's busy length,
  // and the cycles done stays high in the 2000 after it ends (start still high); then start falls
  task automatic start_held(output int runs, output int high_after, output int busy_cycles);
    int k;
    bit was_busy;
    frames_seen = 0;
    timing_errors = 0;
    first_error = "";
    runs = 0;
    busy_cycles = 0;
    high_after = 0;
    @(negedge clk) start = 1'b1;
    t_start = $realtime;
    k = 0;
    while (busy !== 1'b1 && k < 10) begin
      @(negedge clk) k += 1;
    end
    if (busy === 1'b1) runs = 1;
    while (busy === 1'b1 && busy_cycles < (28 + 640 * frames) * (1 << pace) + 1000) begin
      @(negedge clk) busy_cycles += 1;
    end
    was_busy = 1'b0;
    for (k = 0; k < 2000; k += 1) begin
      @(negedge clk);
      if (busy === 1'b1 && !was_busy) runs += 1;
      was_busy = busy === 1'b1;
      if (done === 1'b1 && busy === 1'b0) high_after += 1;
    end
    start = 1'b0;
    repeat (10) @(negedge clk);
  endtask

  function automatic int expected_busy_cycles();
    // pre-reset, 4 FRAMES frames of 160 ticks, the last code's cycle and 32 window cycles
    return (28 + 640 * frames) * (1 << pace) + 33;
  endfunction

  function automatic real measured_ratio();
    return (d_low != 0) ? $itor(d_high) / $itor(d_low) : 0.0;
  endfunction

  // fixed-point window edges from a ratio
  function automatic logic [15:0] fix8(input real r);
    return 16'($rtoi(r * 256.0 + 0.5));
  endfunction
endmodule

module sequencer_tb #(
    parameter int SEED = 1  // the model's noise and the ADC's latency draws
);
  logic clk = 1'b0;
  always #25 clk = ~clk;  // 20 MHz

  calib_rig #(.SEED(SEED)) rig (.clk);

  int failures = 0;
  int cycles, ref_cycles;
  logic signed [23:0] ref_high, ref_low;
  real ideal;

  task automatic verdict(input string name, input bit ok, input string why);
    if (ok) $display("case %s: pass (%s)", name, why);
    else begin
      $display("case %s: FAIL (%s)", name, why);
      failures += 1;
    end
  endtask

  // within pct % of a reference (the two runs differ only by the model's noise draws)
  function automatic bit near(input int value, input int reference, input real pct);
    real diff;
    diff = value - reference;
    if (diff < 0) diff = -diff;
    return diff <= (reference < 0 ? -reference : reference) * pct / 100.0;
  endfunction

  function automatic string flags(input logic stuck, input logic oow);
    return $sformatf("stuck %b, out_of_window %b", stuck, oow);
  endfunction

  // a run that does not end by 100 ms of simulated time has hung: no figure, and vvp exits non-zero
  initial begin
    #100_000_000;
    $fatal(1, "sequencer_tb: no end after 100 ms of simulated time");
  end

  initial begin : cases
    bit ok;
    real r, err;
    string why;

    // from a reset
    rig.rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rig.rst_n = 1'b1;
    repeat (40) @(negedge clk);  // the model settles in reset

    // 1. good channel, FRAMES 1024, pace 0, noise on: no flag, ratio within 0.2% of the model's own
    rig.long_run = 1'b1;
    repeat (40) @(negedge clk);
    ideal = rig.dut.ideal_ratio();
    rig.ratio_min = rig.fix8(ideal * 0.98);
    rig.ratio_max = rig.fix8(ideal * 1.02);
    rig.calibrate(cycles);
    r = rig.measured_ratio();
    err = (r / ideal - 1.0) * 100.0;
    ok = cycles == rig.expected_busy_cycles() && rig.done === 1'b1 && rig.stuck === 1'b0 &&
         rig.out_of_window === 1'b0 && err < 0.2 && err > -0.2 && rig.timing_errors == 0 &&
         rig.frames_seen == 4 * 1024;
    why = {$sformatf("d_high %0d, d_low %0d, ratio %0.5f, model %0.5f, error %+0.4f%%, %s, ", rig.d_high, rig.d_low,
                     r, ideal, err, flags(rig.stuck, rig.out_of_window)),
           $sformatf("busy %0d cycles (%0d), %0d frames, %0d timing errors %s", cycles, rig.expected_busy_cycles(),
                     rig.frames_seen, rig.timing_errors, rig.first_error)};
    verdict("good_channel", ok, why);
    $display("good_ratio_error_pct = %0.5f", err);

    // 2. good channel, FRAMES 16: the reference run for the stray-start case
    rig.long_run = 1'b0;
    repeat (40) @(negedge clk);
    ideal = rig.dut.ideal_ratio();
    rig.ratio_min = rig.fix8(ideal * 0.95);
    rig.ratio_max = rig.fix8(ideal * 1.05);
    rig.calibrate(ref_cycles);
    ref_high = rig.d_high;
    ref_low = rig.d_low;
    ok = ref_cycles == rig.expected_busy_cycles() && rig.stuck === 1'b0 && rig.out_of_window === 1'b0 &&
         rig.timing_errors == 0 && rig.frames_seen == 64;
    verdict("good_channel_short", ok,
            {$sformatf("d_high %0d, d_low %0d, ratio %0.4f, %s, ", ref_high, ref_low, rig.measured_ratio(),
                       flags(rig.stuck, rig.out_of_window)),
             $sformatf("busy %0d cycles (%0d), %0d timing errors %s", ref_cycles, rig.expected_busy_cycles(),
                       rig.timing_errors, rig.first_error)});

    // 3. start while busy: ignored, the run ends as the undisturbed one did
    rig.calibrate(cycles, 1);
    ok = cycles == ref_cycles && rig.stuck === 1'b0 && rig.out_of_window === 1'b0 && rig.timing_errors == 0 &&
         rig.frames_seen == 64 && near(rig.d_high, ref_high, 1.0) && near(rig.d_low, ref_low, 2.0);
    verdict("start_while_busy", ok,
            {$sformatf("busy %0d cycles (undisturbed %0d), d_high %0d (%0d), d_low %0d (%0d), ", cycles, ref_cycles,
                       rig.d_high, ref_high, rig.d_low, ref_low),
             $sformatf("%s, %0d frames, %0d timing errors %s", flags(rig.stuck, rig.out_of_window), rig.frames_seen,
                       rig.timing_errors, rig.first_error)});

    // 4. stuck channel: the test unit's drive open (VTEST held at 0 V)
    rig.vtest = 0.0;
    rig.calibrate(cycles);
    verdict("stuck_channel", rig.stuck === 1'b1 && cycles == ref_cycles,
            $sformatf("vtest 0 V: d_high %0d, d_low %0d, %s", rig.d_high, rig.d_low,
                      flags(rig.stuck, rig.out_of_window)));
    rig.vtest = 0.40;

    // 5, 6. ratio outside the window, below it and above it
    rig.ratio_min = rig.fix8(ideal * 1.03);
    rig.ratio_max = rig.fix8(ideal * 1.20);
    rig.calibrate(cycles);
    verdict("ratio_below_window", rig.out_of_window === 1'b1 && rig.stuck === 1'b0,
            $sformatf("ratio %0.4f, window %0.4f..%0.4f: %s", rig.measured_ratio(), rig.ratio_min / 256.0,
                      rig.ratio_max / 256.0, flags(rig.stuck, rig.out_of_window)));
    rig.ratio_min = rig.fix8(ideal * 0.80);
    rig.ratio_max = rig.fix8(ideal * 0.97);
    rig.calibrate(cycles);
    verdict("ratio_above_window", rig.out_of_window === 1'b1 && rig.stuck === 1'b0,
            $sformatf("ratio %0.4f, window %0.4f..%0.4f: %s", rig.measured_ratio(), rig.ratio_min / 256.0,
                      rig.ratio_max / 256.0, flags(rig.stuck, rig.out_of_window)));
    rig.ratio_min = rig.fix8(ideal * 0.95);
    rig.ratio_max = rig.fix8(ideal * 1.05);

    // 7, 8, 9. ADC codes stuck at 0, at 4095, and an ADC that never answers (the run still ends on time)
    rig.adc_mode = 1;
    rig.calibrate(cycles);
    verdict("adc_stuck_at_0", rig.stuck === 1'b1 && cycles == ref_cycles,
            $sformatf("%s, busy %0d cycles", flags(rig.stuck, rig.out_of_window), cycles));
    rig.adc_mode = 2;
    rig.calibrate(cycles);
    verdict("adc_stuck_at_4095", rig.stuck === 1'b1 && cycles == ref_cycles,
            $sformatf("%s, busy %0d cycles", flags(rig.stuck, rig.out_of_window), cycles));
    rig.adc_mode = 3;
    rig.calibrate(cycles);
    verdict("adc_silent", rig.stuck === 1'b1 && cycles == ref_cycles && rig.done === 1'b1,
            $sformatf("%s, busy %0d cycles (%0d), done %b", flags(rig.stuck, rig.out_of_window), cycles,
                      ref_cycles, rig.done));
    rig.adc_mode = 0;

    // 10. slow pace (tick 200 ns), FRAMES 16: the frame table stretched, no flag
    rig.pace = 2'd2;
    rig.calibrate(cycles);
    ok = cycles == rig.expected_busy_cycles() && rig.stuck === 1'b0 && rig.out_of_window === 1'b0 &&
         rig.timing_errors == 0 && rig.frames_seen == 64;
    verdict("pace_2", ok, $sformatf("ratio %0.4f, %s, busy %0d cycles (%0d), %0d timing errors %s",
            rig.measured_ratio(), flags(rig.stuck, rig.out_of_window), cycles, rig.expected_busy_cycles(),
            rig.timing_errors, rig.first_error));
    rig.pace = 2'd0;

    // 11, 12. the ADC's limit, pace 0 and 1: its code and adc_done out 1 ns before the sequencer's clock edge
    // `edges` after the one that raised adc_convert. 22 ticks is the documented limit at every pace (22 edges at
    // pace 0, 44 at pace 1): taken (no flag, at pace 0 the sums as the undisturbed run's); at pace 1 the
    // synchroniser leaves two more edges (46 taken); one edge later than the last taken, every conversion is
    // missing (stuck, both sums 0), and each run ends on time
    begin : adc_limit
      int p, k, edges[3];
      for (p = 0; p < 2; p += 1) begin
        rig.pace = 2'(p);
        edges[0] = 22 * (1 << p);      // the documented limit, 22 ticks
        edges[1] = 24 * (1 << p) - 2;  // the sequencer's own: 24 ticks less the synchroniser's two edges
        edges[2] = edges[1] + 1;
        rig.adc_mode = 4;
        for (k = 0; k < 3; k += 1) begin
          if (k == 1 && edges[1] == edges[0]) continue;
          rig.adc_latency = edges[k];
          rig.calibrate(cycles);
          if (k < 2) begin
            ok = cycles == rig.expected_busy_cycles() && rig.stuck === 1'b0 && rig.out_of_window === 1'b0 &&
                 rig.timing_errors == 0 && (p > 0 || (near(rig.d_high, ref_high, 1.0) && near(rig.d_low, ref_low, 2.0)));
            why = $sformatf("adc_done %0d edges after adc_convert: d_high %0d, d_low %0d, %s, busy %0d cycles (%0d)",
                            edges[k], rig.d_high, rig.d_low, flags(rig.stuck, rig.out_of_window), cycles,
                            rig.expected_busy_cycles());
            if (k == 0) verdict($sformatf("adc_at_limit_pace_%0d", p), ok, why);
            else verdict($sformatf("adc_at_synchroniser_limit_pace_%0d", p), ok, why);
          end else begin
            ok = cycles == rig.expected_busy_cycles() && rig.stuck === 1'b1 && rig.done === 1'b1 &&
                 rig.d_high === 24'sd0 && rig.d_low === 24'sd0 && rig.timing_errors == 0;
            why = $sformatf("adc_done %0d edges after adc_convert: d_high %0d, d_low %0d, %s, busy %0d cycles (%0d)",
                            edges[k], rig.d_high, rig.d_low, flags(rig.stuck, rig.out_of_window), cycles,
                            rig.expected_busy_cycles());
            verdict($sformatf("adc_past_limit_pace_%0d", p), ok, why);
          end
        end
      end
      rig.adc_mode = 0;
      rig.pace = 2'd0;
    end

    // 13. start held high (a level from another clock domain): one calibration, not one after another; done
    // stays high after it while start is still high, until start falls and rises again
    begin : start_held
      int runs, high_after;
      rig.start_held(runs, high_after, cycles);
      ok = runs == 1 && cycles == ref_cycles && high_after == 2000 && rig.stuck === 1'b0 &&
           rig.out_of_window === 1'b0 && rig.timing_errors == 0;
      verdict("start_held_high", ok,
              $sformatf("%0d calibrations while start was high (1), busy %0d cycles (%0d), done high through %0d of 2000 cycles after, %s",
                        runs, cycles, ref_cycles, high_after, flags(rig.stuck, rig.out_of_window)));
    end

    // 14. reset in mid-calibration: every output back to its reset value, and it stays so until a start
    begin : mid_reset
      int bad, k;
      logic [2:0] at_reset;  // busy, lowg, rst just before the reset: 110 in the low range's gate
      bad = 0;
      fork
        rig.calibrate(cycles);
        begin
          repeat (6000) @(negedge clk);  // low range, sixth frame, tick ~56: LOWG and TEST away from reset
          at_reset = {rig.busy, rig.lowg, rig.rst};
          rig.monitor_on = 1'b0;
          rig.rst_n = 1'b0;
          for (k = 0; k < 200; k += 1) begin
            @(negedge clk);
            if (k == 100) rig.rst_n = 1'b1;
            if ({rig.rst, rig.lowg, rig.sh, rig.test, rig.adc_convert, rig.busy, rig.done,
                 rig.stuck, rig.out_of_window} !== 9'b1011_0000_0 || rig.d_high !== 24'sd0 ||
                rig.d_low !== 24'sd0)
              bad += 1;
          end
        end
      join
      rig.monitor_on = 1'b1;
      rig.calibrate(cycles);  // and a whole calibration after it
      ok = at_reset === 3'b110 && bad == 0 && cycles == ref_cycles && rig.stuck === 1'b0 &&
           rig.out_of_window === 1'b0 && rig.timing_errors == 0;
      verdict("reset_mid_calibration", ok,
              {$sformatf("reset with busy lowg rst at %b; %0d cycles off the reset values ", at_reset, bad),
               "over 100 in reset and 100 after; ",
               $sformatf("the next run: busy %0d cycles, %s, %0d timing errors %s", cycles,
                         flags(rig.stuck, rig.out_of_window), rig.timing_errors, rig.first_error)});
    end

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
