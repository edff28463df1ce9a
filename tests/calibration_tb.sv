// Houlux calibration on the model: one seeded run of the sequencer (FRAMES 1024) for the spread record
// One calibration at pace 0 and TRIM 3 with the model's noise on and the bench ADC of tests/sequencer_tb.sv (compile
// both, root calibration_tb); prints d_high, d_low, the model's own ratio and the flags (stuck, out_of_window) as
// one number. houlux/records.py runs it once for each seed.
`timescale 1ns / 1ps

module calibration_tb #(
    parameter         PARAMS = "channel_model.params",  // (a string) the model's parameter file
    parameter integer SEED   = 1
);
  logic clk = 1'b0;
  always #25 clk = ~clk;  // 20 MHz

  logic rst_n, start;
  logic rst, lowg, sh, test, adc_convert, busy, done, stuck, out_of_window, adc_done;
  logic [11:0] adc_code;
  logic signed [23:0] d_high, d_low;
  real ipd = 0.0, vtest = 0.40, vref = 0.40, out;

  sequencer #(.FRAMES(1024)) seq (
      .clk, .rst_n, .start, .pace(2'd0), .ratio_min(16'd0), .ratio_max(16'hffff), .adc_code, .adc_done, .rst,
      .lowg, .sh, .test, .adc_convert, .busy, .done, .d_high, .d_low, .stuck, .out_of_window);
  channel_model #(.PARAMS(PARAMS), .SEED(SEED), .NOISE(1)) dut (
      .ipd, .vtest, .vref, .rst, .lowg, .sh, .test, .trim(3'd3), .out);
  bench_adc #(.SEED(SEED + 100)) adc (
      .clk, .convert(adc_convert), .vin(out), .vdd(dut.vdd), .mode(0), .latency(0), .done(adc_done),
      .code(adc_code));

  initial begin
    rst_n = 1'bx;
    start = 1'b0;
    #0.1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done === 1'b1);
    $display("d_high = %0d", d_high);
    $display("d_low = %0d", d_low);
    $display("ideal_ratio = %.8f", dut.ideal_ratio());
    $display("flags = %0d", {stuck, out_of_window});
    $finish;
  end

  initial begin
    #40_000_000;  // 40 ms: a calibration takes 32.8 ms at pace 0
    $fatal(1, "calibration_tb: no done after 40 ms");
  end
endmodule
