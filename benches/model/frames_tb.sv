// model frames: drives the real-number model with a bench's pin events and writes its waveform table
// The events file holds lines "time_ns pin value" in time order (pins rst, lowg, sh, test: 0, 1, x or z; ipd in
// A; vtest, vref in V; vdd, the supply pin in V, compiled with USE_POWER_PINS), written by houlux/model.py from the
// bench's stimuli. The table has the columns of the transistor benches' wrdata tables (time in s), one row every
// TABLE_NS, so both are measured alike (an OUT with no valid level is written as nan).
`timescale 1ns / 1ps

module frames_tb #(
    parameter         PARAMS = "channel_model.params",
    parameter         EVENTS = "events.txt",
    parameter         TABLE = "model.txt",
    parameter real    TABLE_NS = 5.0,
    parameter integer SEED = 1,
    parameter bit     NOISE = 0
);
  real ipd = 0.0, vtest = 0.40, vref = 0.40, out, vdd = 1.8;
  logic rst = 1, lowg = 0, sh = 1, test = 1;
  logic [2:0] trim;
  real stop_ns = 0.0;
  bit done = 0;

  channel_model #(.PARAMS(PARAMS), .SEED(SEED), .NOISE(NOISE)) dut (
`ifdef USE_POWER_PINS
      .VDD(vdd), .VSS(0.0),
`endif
      .ipd(ipd), .vtest(vtest), .vref(vref), .rst(rst), .lowg(lowg), .sh(sh), .test(test), .trim(trim), .out(out));

  // a logic pin's level from the events file: 0, 1 (any number above 0.5), x or z
  function automatic logic level(input string word);
    real value;
    if (word == "x") return 1'bx;
    if (word == "z") return 1'bz;
    if ($sscanf(word, "%f", value) != 1) $fatal(1, "frames_tb: %s: unread level %s", EVENTS, word);
    return value > 0.5;
  endfunction

  initial begin : drive
    integer fd, n;
    string line, pin, word;
    real t, value;
    trim = 3'd3;
    #0.001 trim = dut.trim_code[2:0];  // the code that the parameter file holds (read at time 0)
    fd = $fopen(EVENTS, "r");
    if (fd == 0) $fatal(1, "frames_tb: can't open %s", EVENTS);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#") continue;
      n = $sscanf(line, "%f %s %s", t, pin, word);
      if (n != 3) $fatal(1, "frames_tb: %s: unread line: %s", EVENTS, line);
      if (pin != "rst" && pin != "lowg" && pin != "sh" && pin != "test" && $sscanf(word, "%f", value) != 1)
        $fatal(1, "frames_tb: %s: unread value in line: %s", EVENTS, line);
      if (t < $realtime - 0.002) $fatal(1, "frames_tb: %s: events out of time order at %f ns", EVENTS, t);
      if (t > $realtime) #(t - $realtime);
      if (pin == "rst") rst = level(word);
      else if (pin == "lowg") lowg = level(word);
      else if (pin == "sh") sh = level(word);
      else if (pin == "test") test = level(word);
      else if (pin == "vdd") vdd = value;
      else if (pin == "ipd") ipd = value;
      else if (pin == "vtest") vtest = value;
      else if (pin == "vref") vref = value;
      else if (pin == "stop") stop_ns = t;
      else $fatal(1, "frames_tb: %s: unknown pin %s", EVENTS, pin);
    end
    $fclose(fd);
    if (stop_ns == 0.0) $fatal(1, "frames_tb: %s has no stop event", EVENTS);
    done = 1;
  end

  initial begin : record
    integer fd;
    fd = $fopen(TABLE, "w");
    if (fd == 0) $fatal(1, "frames_tb: can't write %s", TABLE);
    $fdisplay(fd, "time v(out) v(rst) v(sh) v(lowg) v(test) i(vpd_meter) v(xchan.ctia) v(xchan.hold)");
    forever begin
      #(TABLE_NS);
      $fdisplay(fd, "%.9e %.9e %0b %0b %0b %0b %.9e %.9e %.9e", $realtime * 1e-9, out, rst, sh, lowg, test, ipd,
                dut.ctia, dut.hold);
      if (done && $realtime >= stop_ns) begin
        $fclose(fd);
        $finish;
      end
    end
  end
endmodule
