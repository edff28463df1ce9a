// Houlux sequencer reset test (Icarus)
`timescale 1ns / 1ps

// With rst_n low from time zero, and for 4000 cycles after its release (a calibration started, the ADC silent),
// every output of the sequencer must be 0 or 1, looked at 1 ns after every clock edge. Prints the number of output
// ports that were ever x or z as unknown_outputs, and the number of looks with rst_n low at which an output was off
// its reset value as reset_value_errors.
module sequencer_reset_tb;
  logic rst_n;  // unknown at power-up, then driven low: the flops see the fall
  logic clk = 1'b0, start = 1'b0, adc_done = 1'b0;
  logic [1:0] pace = 2'd0;
  logic [15:0] ratio_min = 16'd5120, ratio_max = 16'd5632;  // 20.0 and 22.0
  logic [11:0] adc_code = 12'd2048;
  logic rst, lowg, sh, test, adc_convert, busy, done, stuck, out_of_window;
  logic signed [23:0] d_high, d_low;

  sequencer #(.FRAMES(4)) dut (.*);

  always #25 clk = ~clk;  // 20 MHz

  // one bit a port: set once the port was seen unknown
  logic [10:0] seen_unknown = '0;
  integer reset_value_errors = 0;
  wire [10:0] unknown = {$isunknown(rst), $isunknown(lowg), $isunknown(sh), $isunknown(test),
                         $isunknown(adc_convert), $isunknown(busy), $isunknown(done), $isunknown(d_high),
                         $isunknown(d_low), $isunknown(stuck), $isunknown(out_of_window)};
  wire at_reset = rst === 1'b1 && lowg === 1'b0 && sh === 1'b1 && test === 1'b1 && adc_convert === 1'b0 &&
                  busy === 1'b0 && done === 1'b0 && d_high === 24'd0 && d_low === 24'd0 && stuck === 1'b0 &&
                  out_of_window === 1'b0;

  task automatic look();
    seen_unknown |= unknown;
    if (!rst_n && !at_reset) reset_value_errors += 1;
  endtask

  initial begin
    #0.1 rst_n = 1'b0;
    #0.9 look();
    repeat (20) begin
      @(posedge clk) #1 look();
      @(negedge clk) #1 look();
    end
    rst_n = 1'b1;  // released between clock edges
    repeat (100) begin
      @(posedge clk) #1 look();
      @(negedge clk) #1 look();
    end
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3900) begin
      @(posedge clk) #1 look();
      @(negedge clk) #1 look();
    end
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $display("reset_value_errors = %0d", reset_value_errors);
    $finish;
  end
endmodule
