// channel_model: real-number model of the Houlux channel on its pins
//
// The channel as its equations, with every number read from a parameter file that the model bench writes from
// block benches at one corner (houlux/model.py; doc/model.md): nothing of the circuit is typed in here.
//   gate open (RST low):  Q     = charge taken from SUM since the gate opened: the photocurrent's, and the test
//                                 unit's, Q += C_test (v_bottom before - v_bottom after) at each TEST or VTEST step
//                         C_f   = n C_unit + C_par            (n = 1 in high gain, units_low = 21 in low gain)
//                         C_eff = C_f + (C_f + C_in) / A
//                         v_tgt = v_base + G_vref (VREF - vref_base) + Q / C_eff
//                         at the RST fall: v_base = v_start + (VREF - v_ref0), vref_base = VREF, Q = 0
//                         G_vref: the range's gain from VREF with the gate open (g_vref_high, g_vref_low:
//                         SUM follows VREF and C_in's charge goes through C_f, 1 + C_in / C_f less what the
//                         OTA's input devices bootstrap)
//                         the CTIA follows v_tgt, first order, with the range's tau_h or tau_l
//   LOWG edge, RST low:   a warning (the range changes only in reset), then v_base, vref_base and Q are
//                         taken again (Q = 0, vref_base = VREF): falling (low to high gain), the 20 units' charge
//                         leaves through the refresh switch and unit 0 keeps its own, so OUT would be continuous
//                         but for the range switch's charge into SUM as it opens, q_lowg_fall:
//                         v_base = v_tgt + q_lowg_fall / C_eff,high; rising (high to low gain), unit 0's charge
//                         is shared with the 20 units, Y's capacitance to the rest (c_y) takes its share as Y
//                         moves from OUT to SUM, and the switches add q_lowg_rise:
//                         v_base = VREF + off + ((v_tgt - VREF - off) (C_eff,high - c_y) + q_lowg_rise) / C_eff,low
//                         with off = v_reset - v_ref0 (the OTA's offset)
//   reset (RST high):     the CTIA follows v_reset + (VREF - v_ref0) with tau_r; Q = 0
//   S/H:                  SH high: the hold node follows the CTIA with tau_sh; SH falling: the sample is held
//                         with its pedestal, ped(v) = ped0 + ped1 (v - v_ref0) + ped2 (v - v_ref0)^2, and its noise
//   buffer:               OUT follows g_buf hold + v_obuf with tau_buf
//   swing:                the CTIA (and the hold node that follows it) stays within ctia_min and ctia_max, and
//                         OUT within out_min and out_max: the levels that the transistors reach at the corner in a
//                         swing step of each sign (benches/model/steps.sp); a target past the CTIA's limits gets
//                         one warning a gate (or a reset), and OUT then stays at the limit as the transistors' does
//   noise:                each held sample gets a normal draw of rms sigma_high or sigma_low (V), from .noise of
//                         the channel at the corner plus kT/C_h, from a generator seeded by SEED (NOISE = 0: none)
//   no valid level:       OUT is NaN (a real's "x": an ADC model's code from it is x) while a control pin (RST,
//                         LOWG, SH, TEST) is x or z after time 0, which gets a warning, the pin keeping its last
//                         level in the state; and, with USE_POWER_PINS, while VDD - VSS is outside 1.71 to 1.89 V
//                         (a warning as it leaves and as it returns; the state starts again from reset then)
// The photocurrent ipd (A) is positive leaving SUM (OUT rises); inputs are piecewise constant between events and
// the state is brought forward exactly (closed forms) at every event and time step. Between the CTIA's linear
// swing (the swing row) and its limits the transistors' gain falls while the model's does not (model_full_swing
// holds it at 0.9 V). For benches: `vdd` holds the corner's supply, and ideal_ratio() the model's own range ratio
// C_f,eff(low) / C_f,eff(high).
`timescale 1ns / 1ps

module channel_model #(
    parameter         PARAMS = "channel_model.params",  // (a string) written by the model bench (houlux/model.py)
    parameter integer SEED   = 1,                       // seed of the sample-noise generator
    parameter bit     NOISE  = 1                        // 0: noiseless samples (the model bench compares so)
) (
`ifdef USE_POWER_PINS
    input  real        VDD,    // supply (V); OUT has no valid level outside 1.71 to 1.89 V above VSS
    input  real        VSS,
`endif
    input  real        ipd,    // photocurrent leaving SUM (A)
    input  real        vtest,  // VTEST pin (V)
    input  real        vref,   // VREF pin (V)
    input  logic       rst,    // 1: reset switch closed
    input  logic       lowg,   // 1: low gain (21 units)
    input  logic       sh,     // 1: the S/H tracks
    input  logic       test,   // 1: test unit's bottom plate on VTEST
    input  logic [2:0] trim,   // OTA bias code (the parameters hold for one code)
    output real        out     // buffer output (V)
);
  // ---- parameters, from the file (SI units)
  real vdd, c_unit, c_par_high, c_par_low, c_in_high, c_in_low, c_test, a_ota;
  real tau_h, tau_l, tau_r, v_start_high, v_start_low, v_reset, v_ref0;
  real tau_sh, ped0, ped1, ped2, g_buf, v_obuf, tau_buf, sigma_high, sigma_low, g_vref_high, g_vref_low;
  real q_lowg_fall, q_lowg_rise, c_y;
  real ctia_max, ctia_min, out_max, out_min;
  real units_low, step_ns;
  integer trim_code;

  // ---- state, and the inputs as they stood since the last event (the model's own copies)
  real q, ctia, hold, vbuf;
  real v_base, vref_base;  // the gate's level with Q = 0 at VREF = vref_base (taken at the RST fall)
  real i_in, vtest_in, vref_in;
  logic rst_in, lowg_in, sh_in, test_in;
  realtime t_state;
  integer seed;
  bit ready = 0, constants_ready = 0;
  bit known = 1, powered = 1;  // every control pin 0 or 1 (after time 0); the supply within its range
  bit swing_warned = 0;        // the target passed the CTIA's limits in this gate (or reset) and was warned of
  event wake;
  localparam real VDD_MIN = 1.71, VDD_MAX = 1.89;
  // constants of the step, worked out once (Icarus spends far more on a function call than on arithmetic)
  real ceff_h, ceff_l, t2s, t3s, k12[3], k13[3], k23;
  // the CTIA's target, worked out again wherever q or an input changes (target(), below)
  real tgt;
  real tau_of[3];  // 0: reset, 1: high gain, 2: low gain

  function automatic real read_param(input string name);
    integer fd, got;
    string line, key;
    real value;
    read_param = 0.0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "channel_model: can't open the parameter file %s", PARAMS);
    got = 0;
    while (!$feof(fd) && got == 0) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() > 0 && line[0] != "#" && $sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        read_param = value;
        got = 1;
      end
    end
    $fclose(fd);
    if (got == 0) $fatal(1, "channel_model: %s holds no parameter %s", PARAMS, name);
  endfunction

  // C_f + (C_f + C_in) / A: the feedback capacitance that the OTA's finite gain makes effective
  function automatic real c_eff(input bit low);
    real cf;
    cf = low ? units_low * c_unit + c_par_low : c_unit + c_par_high;
    c_eff = cf + (cf + (low ? c_in_low : c_in_high)) / a_ota;
  endfunction

  function automatic real ideal_ratio();
    ideal_ratio = c_eff(1) / c_eff(0);
  endfunction

  // a standard normal draw (Box-Muller) from the seeded generator
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    gauss = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real ped(input real v);
    ped = ped0 + ped1 * (v - v_ref0) + ped2 * (v - v_ref0) * (v - v_ref0);
  endfunction

  // the model's own copies of the inputs, which hold until the next event (a pin at x or z keeps its last level;
  // at time zero the channel's reset state: RST, SH and TEST high, LOWG low)
  task take_inputs();
    i_in = ipd;
    vtest_in = vtest;
    vref_in = vref;
    if (!$isunknown(rst)) rst_in = rst;
    if (!$isunknown(lowg)) lowg_in = lowg;
    if (!$isunknown(sh)) sh_in = sh;
    if (!$isunknown(test)) test_in = test;
  endtask

  function automatic real limit(input real v, input real lo, input real hi);
    limit = v > hi ? hi : (v < lo ? lo : v);
  endfunction

  // OUT: the buffer within its limits, or no valid level (NaN)
  task show();
    out = (known && powered) ? limit(vbuf, out_min, out_max) : $sqrt(-1.0);
  endtask

  // a control pin at x or z after time 0: a warning for each pin as it goes unknown, and OUT has no valid level
  bit [3:0] unknown_warned = 0;
  task check_known();
    logic [3:0] pins;
    integer k;
    pins = {rst, lowg, sh, test};
    known = 1;
    for (k = 0; k < 4; k++) begin
      if ($isunknown(pins[k])) begin
        known = 0;
        if (!unknown_warned[k] && $realtime > 0)
          $warning("channel_model: %s is %b at %0.3f us: OUT has no valid level until it is 0 or 1",
                   k == 3 ? "RST" : (k == 2 ? "LOWG" : (k == 1 ? "SH" : "TEST")), pins[k], $realtime / 1000.0);
        unknown_warned[k] = $realtime > 0;
      end else unknown_warned[k] = 0;
    end
  endtask

  // once a gate (or a reset), a target past the CTIA's limits: the charge passes the swing
  task check_swing();
    if (!swing_warned && (tgt > ctia_max || tgt < ctia_min)) begin
      $warning("channel_model: %s takes the CTIA to %0.3f V at %0.3f us, past its swing (%0.3f to %0.3f V): OUT stays at %0.3f V",
               rst_in ? "VREF in reset" : "the charge in the gate", tgt, $realtime / 1000.0, ctia_min, ctia_max,
               limit(g_buf * limit(tgt, ctia_min, ctia_max) + v_obuf, out_min, out_max));
      swing_warned = 1;
    end
  endtask

  initial begin
    vdd = read_param("vdd");
    c_unit = read_param("c_unit");
    units_low = read_param("units_low");
    c_par_high = read_param("c_par_high");
    c_par_low = read_param("c_par_low");
    c_in_high = read_param("c_in_high");
    c_in_low = read_param("c_in_low");
    c_test = read_param("c_test");
    a_ota = read_param("a_ota");
    tau_h = read_param("tau_h");
    tau_l = read_param("tau_l");
    tau_r = read_param("tau_r");
    v_start_high = read_param("v_start_high");
    v_start_low = read_param("v_start_low");
    v_reset = read_param("v_reset");
    v_ref0 = read_param("v_ref0");
    tau_sh = read_param("tau_sh");
    ped0 = read_param("ped0");
    ped1 = read_param("ped1");
    ped2 = read_param("ped2");
    g_buf = read_param("g_buf");
    v_obuf = read_param("v_obuf");
    tau_buf = read_param("tau_buf");
    sigma_high = read_param("sigma_high");
    sigma_low = read_param("sigma_low");
    g_vref_high = read_param("g_vref_high");
    g_vref_low = read_param("g_vref_low");
    q_lowg_fall = read_param("q_lowg_fall");
    q_lowg_rise = read_param("q_lowg_rise");
    c_y = read_param("c_y");
    ctia_max = read_param("ctia_max");
    ctia_min = read_param("ctia_min");
    out_max = read_param("out_max");
    out_min = read_param("out_min");
    if (!(ctia_min < v_reset && v_reset < ctia_max && out_min < out_max))
      $fatal(1, "channel_model: %s: the swing's limits (%g to %g V, OUT %g to %g V) do not hold the reset level",
             PARAMS, ctia_min, ctia_max, out_min, out_max);
    step_ns = read_param("step_ns");
    trim_code = $rtoi(read_param("trim"));
    seed = SEED;
    rst_in = 1;
    lowg_in = 0;
    sh_in = 1;
    test_in = 1;
    take_inputs();  // the inputs as they stand at time zero
    check_known();
    power_up();
    ready = 1;
  end

  // the state from the reset level, with the inputs as they stand (time zero, or the supply's return)
  task power_up();
    q = 0.0;
    ctia = v_reset + (vref_in - v_ref0);
    hold = ctia;
    vbuf = g_buf * hold + v_obuf;
    vref_base = vref_in;
    v_base = (lowg_in ? v_start_low : v_start_high) + (vref_in - v_ref0);
    t_state = $realtime;
    show();
  endtask

  // the CTIA's target: in reset the reset level (it follows VREF); with the gate open the start level, VREF's change
  // since the gate opened times the range's gain, and the charge over the range's effective feedback capacitance
  function automatic real target();
    target = rst_in ? v_reset + (vref_in - v_ref0)
             : v_base + (lowg_in ? g_vref_low : g_vref_high) * (vref_in - vref_base) + q / (lowg_in ? ceff_l : ceff_h);
  endfunction

  // two time constants too close for the closed forms below are kept 2% apart
  function automatic real apart(input real tau, input real from);
    apart = (tau > 0.98 * from && tau < 1.02 * from) ? 1.02 * from : tau;
  endfunction

  initial begin : constants
    integer k;
    wait (ready);
    ceff_h = c_eff(0);
    ceff_l = c_eff(1);
    tau_of[0] = tau_r;
    tau_of[1] = tau_h;
    tau_of[2] = tau_l;
    t3s = tau_buf;
    t2s = apart(tau_sh, t3s);
    for (k = 0; k < 3; k++) begin
      tau_of[k] = apart(apart(tau_of[k], t2s), t3s);
      k12[k] = tau_of[k] / (tau_of[k] - t2s);
      k13[k] = tau_of[k] / (tau_of[k] - t3s);
    end
    k23 = t2s / (t2s - t3s);
    tgt = target();
    constants_ready = 1;
    // the pins and the supply just after time zero, where a bench has driven them: a pin still x or z, or a
    // supply out of range, is warned of
    #0.001;
    advance();
    check_known();
    check_power();
    show();
    -> wake;
  end


  // brings the state from t_state to now, with the inputs held since then, exactly: the CTIA is first order,
  // driven by a ramp while photocurrent flows, ctia(s) = a + b s + c e^(-s/tau); the hold node follows it
  // (tau_sh) while SH is high, and the buffer follows the hold node (tau_buf); each a first-order lag of a
  // ramp and exponentials, in closed form
  task advance();
    real dt, t1, a, b, c, d, p, e1, e2, e3, hold0, vbuf0, next;
    integer m;
    dt = ($realtime - t_state) * 1e-9;
    t_state = $realtime;
    if (dt <= 0.0) return;
    m = rst_in ? 0 : (lowg_in ? 2 : 1);
    t1 = tau_of[m];
    b = rst_in ? 0.0 : i_in / (lowg_in ? ceff_l : ceff_h);
    a = tgt - b * t1;
    c = ctia - a;
    e1 = $exp(-dt / t1);
    next = a + b * dt + c * e1;
    // at a limit, and driven past it: the CTIA stays there through the step (a constant for the stages after it);
    // else it follows its closed form, and stops at a limit that it reaches within the step
    if ((ctia >= ctia_max && next >= ctia_max) || (ctia <= ctia_min && next <= ctia_min)) begin
      a = ctia;
      b = 0.0;
      c = 0.0;
    end
    ctia = limit(next, ctia_min, ctia_max);
    q = rst_in ? 0.0 : q + i_in * dt;  // the reset switch empties the feedback capacitors
    hold0 = hold;
    vbuf0 = vbuf;
    e3 = $exp(-dt / t3s);
    if (sh_in) begin
      e2 = $exp(-dt / t2s);
      d = hold0 - (a - b * t2s + c * k12[m]);
      hold = a + b * (dt - t2s) + c * k12[m] * e1 + d * e2;
      p = g_buf * (a - b * t2s) + v_obuf;
      vbuf = p + g_buf * (b * (dt - t3s) + c * k12[m] * k13[m] * e1 + d * k23 * e2)
             + (vbuf0 - p + g_buf * (b * t3s - c * k12[m] * k13[m] - d * k23)) * e3;
    end else begin
      vbuf = g_buf * hold0 + v_obuf + (vbuf0 - g_buf * hold0 - v_obuf) * e3;
    end
    hold = limit(hold, ctia_min, ctia_max);
    vbuf = limit(vbuf, out_min, out_max);
    show();
    tgt = target();
    check_swing();
  endtask

  // an input changed: the state is brought to now with the old inputs, then the new ones act
  always @(ipd or vtest or vref or rst or lowg or sh or test) begin : inputs
    logic test_to, lowg_to;  // the pins' new levels (a pin at x or z keeps its last)
    if (constants_ready) begin
      advance();
      check_known();
      test_to = $isunknown(test) ? test_in : test;
      lowg_to = $isunknown(lowg) ? lowg_in : lowg;
      if (!rst_in && (test_to != test_in || vtest != vtest_in))  // the test unit's bottom plate steps
        q += c_test * ((test_in ? vtest_in : 0.0) - (test_to ? vtest : 0.0));
      if (sh_in && sh === 1'b0)  // the S/H opens: the sample is held with its pedestal and its noise
        hold = hold + ped(hold) + (NOISE ? (lowg_in ? sigma_low : sigma_high) * gauss() : 0.0);
      if (!rst_in && rst !== 1'b1 && lowg_in != lowg_to) begin  // the range changes with the gate open
        $warning("channel_model: LOWG %s at %0.3f us with RST low: the range changes only in reset",
                 lowg_in ? "falls" : "rises", $realtime / 1000.0);
        tgt = target();
        v_base = lowg_in ? tgt + q_lowg_fall / ceff_h
                 : vref_in + (v_reset - v_ref0) + ((tgt - vref_in - (v_reset - v_ref0)) * (ceff_h - c_y) + q_lowg_rise) / ceff_l;
        vref_base = vref_in;
        q = 0.0;
      end
      if (rst_in && rst === 1'b0) begin  // the gate opens
        vref_base = vref;
        v_base = (lowg_to ? v_start_low : v_start_high) + (vref - v_ref0);
      end
      if (rst_in != (rst === 1'b1) && !$isunknown(rst)) swing_warned = 0;  // a new gate, or a new reset
      take_inputs();
      tgt = target();
      check_swing();
      show();
      -> wake;
    end
  end

  // the supply (USE_POWER_PINS): OUT has no valid level while VDD - VSS is outside its range; the state starts
  // again from reset when it returns (the channel powers up in reset). Without the pins, the parameter file's
  // supply holds.
  task check_power();
`ifdef USE_POWER_PINS
    if (powered != (VDD - VSS >= VDD_MIN && VDD - VSS <= VDD_MAX)) begin
      advance();
      powered = !powered;
      if (powered) begin
        $warning("channel_model: the supply is back in range (%0.3f V) at %0.3f us: the state starts again from reset",
                 VDD - VSS, $realtime / 1000.0);
        power_up();
        tgt = target();
      end else
        $warning("channel_model: the supply is %0.3f V at %0.3f us, outside %0.2f to %0.2f V: OUT has no valid level",
                 VDD - VSS, $realtime / 1000.0, VDD_MIN, VDD_MAX);
      show();
      -> wake;
    end
`endif
  endtask

`ifdef USE_POWER_PINS
  always @(VDD or VSS) if (constants_ready && $realtime > 0) check_power();
`endif

  always @(trim)
    if (ready && trim !== trim_code[2:0])
      $warning("channel_model: TRIM = %0d, but the parameters in %s hold for TRIM %0d", trim, PARAMS, trim_code);

  // time steps while anything moves. The state is exact at every step and every event whatever the step, so the
  // step only sets how fresh OUT is between events: 4 step_ns while photocurrent flows or a stage is more than
  // 1 mV from rest, 8 step_ns down to 10 uV, 32 step_ns down to 1 uV, then none until an input changes.
  real unrest, gap;
  always begin : stepping
    wait (constants_ready);
    gap = limit(tgt, ctia_min, ctia_max);
    unrest = ctia > gap ? ctia - gap : gap - ctia;
    if (sh_in) begin
      gap = hold > ctia ? hold - ctia : ctia - hold;
      if (gap > unrest) unrest = gap;
    end
    gap = vbuf - limit(g_buf * hold + v_obuf, out_min, out_max);
    if (gap > unrest || -gap > unrest) unrest = gap > 0.0 ? gap : -gap;
    if (unrest < 1e-6 && i_in == 0.0) @(wake);
    else if (unrest < 1e-5 && i_in == 0.0) #(32 * step_ns);
    else if (unrest < 1e-3 && i_in == 0.0) #(8 * step_ns);
    else #(4 * step_ns);
    advance();
  end
endmodule
