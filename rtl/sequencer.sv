// Houlux dark range-ratio calibration sequencer
`timescale 1ns / 1ps

// For the high range and then the low range, the sequencer drives FRAMES pairs of falling and rising test-injection
// frames on the channel's rst, sh, test and lowg pins, reads two ADC codes a frame, and sums falling less rising
// (code 2 - code 1) into d_high and d_low, alternating falling-rising and rising-falling pairs so that a linear
// drift cancels. At the end it flags a stuck channel or ADC (stuck) and a range ratio d_high / d_low outside
// [ratio_min, ratio_max] / 256 (out_of_window); the results hold, with done high, until the next start.
// start and adc_done come from other clock domains (a register bank, the ADC's own clock): each goes through a
// two-flop synchroniser and acts on its synchronised rising edge. The ADC holds adc_code and adc_done from the end
// of its conversion to the next adc_convert, so the code is still valid when the synchronised edge takes it.
module sequencer #(
    parameter int FRAMES    = 1024,  // frame pairs per range: ~1.2% rms of D_low in one pair, averaged to ~0.04%
    parameter int STUCK_MIN = 16     // least D a frame pair may give, in codes (a low-gain pair gives ~87 at 0.40 V)
) (
    input  logic               clk,            // 20 MHz
    input  logic               rst_n,          // asynchronous reset, active low
    input  logic               start,          // rising edge starts (held >= 2 cycles); ignored while busy
    input  logic        [ 1:0] pace,           // tick = 50 ns x 2^pace
    input  logic        [15:0] ratio_min,      // window on d_high / d_low, unsigned, 8 fraction bits
    input  logic        [15:0] ratio_max,
    input  logic        [11:0] adc_code,       // held valid while adc_done is high
    input  logic               adc_done,       // high from the end of a conversion to the next adc_convert
    output logic               rst,            // channel pins
    output logic               lowg,
    output logic               sh,
    output logic               test,
    output logic               adc_convert,    // one-cycle pulse 6 ticks after each SH fall
    output logic               busy,
    output logic               done,
    output logic signed [23:0] d_high,         // sum over the range of falling less rising, in codes
    output logic signed [23:0] d_low,
    output logic               stuck,
    output logic               out_of_window
);

  // Frame table, in ticks from the RST fall (benches/frames.py writes the same times for the transistor benches).
  localparam int T_PRE       = 2;    // rising frame: TEST falls (pre-step, reset switch already open)
  localparam int T_SH1       = 40;   // SH falls: sample 1 (2.0 us)
  localparam int T_CONV1     = 46;   // adc_convert for code 1 (0.3 us later)
  localparam int T_SH1_END   = 48;   // SH tracks again
  localparam int T_STEP      = 50;   // TEST edge: falls in a falling frame, rises in a rising frame (2.5 us)
  localparam int T_SH2       = 130;  // SH falls: sample 2 (6.5 us)
  localparam int T_RST       = 132;  // RST rises: reset
  localparam int T_CONV2     = 136;  // adc_convert for code 2
  localparam int T_SH2_END   = 138;  // SH tracks again
  localparam int T_LOWG      = 146;  // LOWG changes, where the range does (0.7 us before the next RST fall)
  localparam int T_TEST_UP   = 148;  // TEST back high in reset after a falling frame (0.6 us before)
  localparam int T_FRAME     = 160;  // next RST fall: 1.4 us of reset
  localparam int T_PRERESET  = 28;   // whole reset before the first frame, LOWG already low
  localparam int ADC_WAIT    = 24;   // ticks from adc_convert to the last edge that takes its synchronised adc_done
  // The last tick at whose first clock edge a conversion's synchronised adc_done is still taken: ADC_WAIT ticks
  // after the edge that raised adc_convert (adc_convert is a register: it rises at the end of the first cycle of
  // T_CONV1 or T_CONV2). Code 2's falls on tick 0 of what follows: the next frame, or the window's first cycle.
  // The synchroniser takes two of those clock edges, so the ADC's limit is ADC_WAIT x 2^pace - 2 clock edges
  // after the one that raised adc_convert: 22 ticks at pace 0 (1.1 us), and 22 ticks holds at every pace.
  localparam int T_DUE1      = T_CONV1 + ADC_WAIT;            // 70
  localparam int T_DUE2      = T_CONV2 + ADC_WAIT - T_FRAME;  // 0

  localparam int FW = (FRAMES > 1) ? $clog2(2 * FRAMES) : 2;  // frame index in a range: 0 .. 2 FRAMES - 1
  localparam logic signed [23:0] D_MIN = 24'(STUCK_MIN * FRAMES);  // 16 x 1024 = 16384

  // |D| <= 2 FRAMES x 4095 must fit the 24-bit signed sums (FRAMES <= 1024), and D_MIN must fit too.
  if (FRAMES < 1 || FRAMES > 1024 || STUCK_MIN < 0 || STUCK_MIN * FRAMES >= (1 << 23)) begin : g_bad_params
    $error("sequencer: FRAMES must be 1..1024 and STUCK_MIN x FRAMES below 2^23");
  end
  // code 1's wait ends before code 2's conversion; code 2's on the first tick after the frame
  if (T_DUE1 >= T_CONV2 || T_DUE2 != 0) begin : g_bad_table
    $error("sequencer: the ADC's wait does not fit the frame table");
  end

  typedef enum logic [1:0] {IDLE, PRERESET, FRAMING, WINDOW} state_t;
  state_t            state;
  logic      [ 1:0]  pace_q;      // pace taken at start
  logic      [ 2:0]  pre;         // clock cycles within a tick: 0 .. 2^pace - 1
  logic      [ 7:0]  t;           // tick within the frame (0 .. 159) or the pre-reset (0 .. 27)
  logic      [FW-1:0] f;          // frame within the range
  logic              low_range;   // 0: high range (lowg = 0), 1: low range
  logic              waiting;     // an adc_convert is out and its adc_done has not come
  logic              second;      // the conversion out is code 2 of the frame
  logic              code_low;    // ... and goes to d_low (its range, taken at adc_convert)
  logic              code_plus;   // ... and counts + (its sign, taken at adc_convert)
  logic              last_code;   // the window's first cycle: the last frame's code 2 may still come
  logic signed [40:0] prod;       // ratio x d_low, shift-and-add, MSB first: |prod| < 2^39
  logic      [ 3:0]  bitn;        // ratio bit being added
  logic              upper;       // 0: comparing with ratio_min, 1: with ratio_max

  // Two-flop synchronisers for the inputs from other clock domains, and a third flop for each rising edge. The
  // start chain resets to 1, so a start already high when rst_n rises is not an edge: it needs a rising edge.
  logic      [ 2:0]  start_q;     // start_q[0] samples start; start_q[1] is synchronised; start_q[2] one cycle older
  logic      [ 2:0]  done_q;      // the same for adc_done
  wire start_rise = start_q[1] && !start_q[2];
  wire done_rise  = done_q[1] && !done_q[2];

  // Where the frame is.
  wire tick_first = (pre == 3'd0);
  wire tick_last  = (pre == 3'((1 << pace_q) - 1));
  wire falling    = (f[0] == f[1]);                        // frames F R R F, F R R F, ... in each range
  wire last_frame = (f == FW'(2 * FRAMES - 1));            // of this range
  wire next_lowg  = last_frame ? ~low_range : low_range;   // after the low range the channel idles in high
  wire framing    = (state == FRAMING);

  // Pin levels for the tick in progress. Every pin is a register that follows them one clock later, so all edges
  // keep the table's spacing exactly; pace is taken at start.
  logic rst_d, sh_d, test_d, lowg_d, conv_d;
  always_comb begin
    rst_d  = 1'b1;
    sh_d   = 1'b1;
    test_d = 1'b1;
    lowg_d = 1'b0;
    conv_d = 1'b0;
    if (framing) begin
      rst_d  = (t >= 8'(T_RST));
      sh_d   = !((t >= 8'(T_SH1) && t < 8'(T_SH1_END)) || (t >= 8'(T_SH2) && t < 8'(T_SH2_END)));
      test_d = falling ? !(t >= 8'(T_STEP) && t < 8'(T_TEST_UP)) : !(t >= 8'(T_PRE) && t < 8'(T_STEP));
      lowg_d = (t >= 8'(T_LOWG)) ? next_lowg : low_range;
      conv_d = tick_first && (t == 8'(T_CONV1) || t == 8'(T_CONV2));
    end
  end

  // A code counts + in sample 2 of a falling frame and in sample 1 of a rising frame, - otherwise; its range and sign
  // are taken with its adc_convert, since code 2 may come on the next frame's first tick. The code is taken at the
  // synchronised rising edge of adc_done, at any clock edge up to ADC_WAIT ticks after the one that raised
  // adc_convert (24 ticks: the ADC's own limit is 22, the synchroniser takes the rest); one not there at that edge is
  // a missing conversion: the frame keeps its timing, the code is left out of the sum and stuck is raised, so a
  // silent ADC never hangs the calibration; a later adc_done is ignored, and so is the level still held from the
  // conversion before (only a rising edge after adc_convert is a new code).
  wire               take     = waiting && done_rise;
  wire               code_bad = (adc_code == 12'd0) || (adc_code == 12'hfff);
  wire signed [23:0] code_s   = 24'(signed'({1'b0, adc_code}));
  wire signed [23:0] term     = code_plus ? code_s : -code_s;
  wire signed [23:0] sum      = (code_low ? d_low : d_high) + term;  // one adder serves both ranges
  wire               timeout  = waiting && !done_rise && tick_first &&
                                (second ? t == 8'(T_DUE2) : t == 8'(T_DUE1));

  // Window products after the last frame: prod = ratio x d_low, one ratio bit a cycle from bit 15 down, first for
  // ratio_min, then for ratio_max (32 cycles: hold both steady until done), each against 256 d_high, full width.
  wire        [15:0] ratio     = upper ? ratio_max : ratio_min;
  wire signed [40:0] prod_next = (prod <<< 1) + (ratio[bitn] ? 41'(d_low) : 41'sd0);
  wire signed [41:0] margin    = 42'(d_high) * 42'sd256 - 42'(prod_next);  // 256 d_high - ratio d_low

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      pace_q <= 2'd0;
      pre <= 3'd0;
      t <= 8'd0;
      f <= '0;
      low_range <= 1'b0;
      waiting <= 1'b0;
      second <= 1'b0;
      code_low <= 1'b0;
      code_plus <= 1'b0;
      last_code <= 1'b0;
      prod <= '0;
      bitn <= 4'd0;
      upper <= 1'b0;
      start_q <= 3'b111;
      done_q <= 3'b000;
      rst <= 1'b1;
      sh <= 1'b1;
      test <= 1'b1;
      lowg <= 1'b0;
      adc_convert <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      d_high <= '0;
      d_low <= '0;
      stuck <= 1'b0;
      out_of_window <= 1'b0;
    end else begin
      start_q <= {start_q[1:0], start};
      done_q <= {done_q[1:0], adc_done};
      rst <= rst_d;
      sh <= sh_d;
      test <= test_d;
      lowg <= lowg_d;
      adc_convert <= conv_d;

      // ticks
      if (state == PRERESET || state == FRAMING) pre <= tick_last ? 3'd0 : pre + 3'd1;

      // conversions: one out at a time; a late adc_done is ignored
      if (conv_d) begin
        waiting <= 1'b1;
        second <= (t == 8'(T_CONV2));
        code_low <= low_range;
        code_plus <= ((t == 8'(T_CONV2)) == falling);
      end else if (take) begin
        waiting <= 1'b0;
        if (code_low) d_low <= sum;
        else d_high <= sum;
        if (code_bad) stuck <= 1'b1;
      end else if (timeout) begin
        waiting <= 1'b0;
        stuck <= 1'b1;
      end

      case (state)
        IDLE:
          if (start_rise) begin
            state <= PRERESET;
            busy <= 1'b1;
            done <= 1'b0;
            pace_q <= pace;
            pre <= 3'd0;
            t <= 8'd0;
            f <= '0;
            low_range <= 1'b0;
            d_high <= '0;
            d_low <= '0;
            stuck <= 1'b0;
            out_of_window <= 1'b0;
          end
        PRERESET:
          if (tick_last) begin
            if (t == 8'(T_PRERESET - 1)) begin
              state <= FRAMING;
              t <= 8'd0;
            end else t <= t + 8'd1;
          end
        FRAMING:
          if (tick_last) begin
            if (t == 8'(T_FRAME - 1)) begin
              t <= 8'd0;
              if (last_frame) begin
                f <= '0;
                low_range <= ~low_range;
                if (low_range) begin  // both ranges done: the last code may still come in the window's first cycle
                  state <= WINDOW;
                  last_code <= 1'b1;
                  prod <= '0;
                  bitn <= 4'd15;
                  upper <= 1'b0;
                end
              end else f <= f + FW'(1);
            end else t <= t + 8'd1;
          end
        WINDOW: if (last_code) last_code <= 1'b0;  // the last frame's code 2 is taken or timed out in this cycle
        else begin
          if (d_high < D_MIN || d_low < D_MIN) stuck <= 1'b1;  // the sums are final here
          prod <= prod_next;
          bitn <= bitn - 4'd1;
          if (bitn == 4'd0) begin
            prod <= '0;
            bitn <= 4'd15;
            upper <= 1'b1;
            if (!upper) begin
              if (margin < 0) out_of_window <= 1'b1;   // ratio below ratio_min
            end else begin
              if (margin > 0) out_of_window <= 1'b1;   // ratio above ratio_max
              state <= IDLE;
              busy <= 1'b0;
              done <= 1'b1;
            end
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
