"""Tests of the model bench's measurements and of the model's equations.

The model bench's measurements (houlux/measure.py's time constant and netlist capacitors, and
houlux/model.py's stimulus events, feedback parasitics, hold capacitor, parameter files and their tolerances) on
inputs of known answer, and of the real-number model (rtl/channel_model.sv, in Icarus) on the committed tt
parameters: its gain from VREF with the gate open, what it does on a LOWG edge with RST low, at the ends of its
swing, with a control pin at x or z, and with its supply out of range."""

import re
from pathlib import Path

import numpy as np
import pytest

from houlux import measure, model
from houlux.measure import WaveformError

ROOT = Path(__file__).resolve().parents[1]


def exp_step(tau, size=0.4, edge=1e-6, stop=4e-6, dt=2e-9):
    t = np.arange(0.0, stop, dt)
    v = 0.4 + np.where(t > edge, size * (1.0 - np.exp(-(t - edge) / tau)), 0.0)
    return t, v


@pytest.mark.parametrize("tau", [20e-9, 119e-9, 300e-9])
def test_time_constant_of_an_exponential(tau):
    t, v = exp_step(tau)
    assert measure.time_constant(t, v, 1e-6, 3.9e-6) == pytest.approx(tau, rel=0.01)


def test_time_constant_falling_step_and_twice_the_tau():
    t, v = exp_step(100e-9, size=-0.3)
    t2, v2 = exp_step(200e-9, size=-0.3)
    assert measure.time_constant(t, v, 1e-6, 3.9e-6) == pytest.approx(100e-9, rel=0.01)
    assert measure.time_constant(t2, v2, 1e-6, 3.9e-6) == pytest.approx(200e-9, rel=0.01)


def test_time_constant_without_a_step_fails():
    t = np.arange(0.0, 4e-6, 2e-9)
    with pytest.raises(WaveformError, match="no step"):
        measure.time_constant(t, np.full_like(t, 0.4), 1e-6, 3.9e-6)


def test_time_constant_outside_the_table_fails():
    t, v = exp_step(100e-9)
    with pytest.raises(WaveformError, match="not inside"):
        measure.time_constant(t, v, 1e-6, 5e-6)


@pytest.mark.parametrize("shape", ["ramp", "ringing"])
def test_time_constant_of_a_settling_that_is_not_first_order_fails(shape):
    t = np.arange(0.0, 4e-6, 2e-9)
    s = np.clip(t - 1e-6, 0.0, None)
    if shape == "ramp":  # slews all the way: a straight line into its final level
        v = 0.4 + 0.4 * np.clip(s / 1e-6, 0.0, 1.0)
    else:  # an underdamped loop: its residual rings through zero
        v = 0.4 + 0.4 * (1.0 - np.exp(-s / 300e-9) * np.cos(2 * np.pi * s / 200e-9))
    with pytest.raises(WaveformError, match="not first order|too few"):
        measure.time_constant(t, v, 1e-6, 3.9e-6)


NETLIST = """* test
.subckt other A B
C1 A B 1p
.ends
.subckt core VDD VSS PD OUT
Cw0 PD OUT 3e-16
Cw1 OUT PD 4e-17
Cw2 PD xbank_y 0.1f
Cw3 xbank_y OUT 9.7f
Cw4 PD xtest_b
+ 7.4e-16
Cw5 PD VSS 2e-14
Cw6 VSS xbank_y 3e-14
X1 PD OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends core
"""


def test_subckt_capacitors_sums_pairs_in_one_subcircuit():
    caps = measure.subckt_capacitors(NETLIST, "core")
    assert caps[("OUT", "PD")] == pytest.approx(3.4e-16)
    assert caps[("PD", "xtest_b")] == pytest.approx(7.4e-16)  # a continuation line
    assert ("A", "B") not in caps  # another subcircuit's
    assert measure.between(caps, {"PD"}, {"OUT", "xbank_y"}) == pytest.approx(4.4e-16)


def test_subckt_capacitors_missing_or_garbled_fails():
    with pytest.raises(WaveformError, match="no subcircuit"):
        measure.subckt_capacitors(NETLIST, "nothere")
    with pytest.raises(WaveformError, match="can't be read"):
        measure.subckt_capacitors(NETLIST.replace("9.7f", "9.7q"), "core")


def test_feedback_parasitics_by_range():
    par = model.feedback_parasitics(NETLIST)
    assert par["c_par_high"] == pytest.approx(3.4e-16 + 1e-16)  # SUM-OUT and SUM-Y (Y follows OUT)
    assert par["c_par_low"] == pytest.approx(3.4e-16 + 9.7e-15)  # SUM-OUT and Y-OUT (Y is SUM)
    assert par["c_test_par"] == pytest.approx(7.4e-16)
    assert par["c_y"] == pytest.approx(3e-14)  # Y to the rest: not SUM-Y, not Y-OUT


def test_feedback_parasitics_without_the_drawn_nets_fails():
    with pytest.raises(model.BenchError, match="no net xbank_y"):
        model.feedback_parasitics(NETLIST.replace("xbank_y", "ynet"))
    with pytest.raises(model.BenchError, match="no capacitors"):
        model.feedback_parasitics(".subckt core PD OUT\n.ends\n")


def charge(events, pin="ipd"):
    """The charge of a piecewise-constant current given as events."""
    points = [(t, v) for t, p, v in events if p == pin]
    stop = next(t for t, p, _ in events if p == "stop")
    return sum(v * (t1 - t0) for (t0, v), (t1, _) in zip(points, points[1:] + [(stop, 0.0)]))


def test_stim_events_keep_the_function_frames_charge_and_edges():
    events = model.stim_events(ROOT / "benches/stim/function.sp")
    # one 25 nA and one 0.5 uA pulse of 2 us with 10 ns edges: a trapezoid's charge each
    assert charge(events) == pytest.approx((25e-9 + 0.5e-6) * (2e-6 - 10e-9), rel=1e-9)
    rst = [(t, v) for t, p, v in events if p == "rst"]
    assert [v for _, v in rst] == [1, 0, 1, 0, 1]  # two gates
    assert rst[1][0] == pytest.approx(3.001e-6)  # the edge's midpoint
    assert [t for t, _, _ in events] == sorted(t for t, _, _ in events)


def test_stim_events_of_a_garbled_file_fail(tmp_path):
    bad = tmp_path / "stim.sp"
    bad.write_text((ROOT / "benches/stim/function.sp").read_text().replace("Vsh_drv", "Vxx_drv"))
    with pytest.raises(model.BenchError, match="no PWL for sh"):
        model.stim_events(bad)


# ---- the model itself (rtl/channel_model.sv in Icarus) on the committed tt parameters

PARAMS = ROOT / "tests/cases/channel_model_tt.params"


def params():
    return {name: value for name, (value, _) in model.read_params(PARAMS).items()}


def pins(*changes, stop):
    """Events from the channel's reset state: (time, pin, value) changes, in time order, and a stop."""
    start = [(0.0, "vtest", 0.40), (0.0, "vref", 0.40), (0.0, "ipd", 0.0), (0.0, "rst", 1), (0.0, "lowg", 0),
             (0.0, "sh", 1), (0.0, "test", 1)]
    return start + sorted(changes, key=lambda e: e[0]) + [(stop, "stop", 0)]


def run(tmp_path, events, params_file=PARAMS):
    table = model.run_model(tmp_path, params_file, events)
    return table, (tmp_path / "vvp.log").read_text()


def out_of(p, ctia):
    """OUT of a held CTIA level: the S/H's pedestal, then the buffer's line."""
    v = ctia - p["v_ref0"]
    return p["g_buf"] * (ctia + p["ped0"] + p["ped1"] * v + p["ped2"] * v * v) + p["v_obuf"]


@pytest.mark.parametrize("low", [False, True])
def test_vref_step_in_the_gate_has_the_ranges_gain(tmp_path, low):
    p = params()
    table, log = run(tmp_path, pins((1e-6, "lowg", int(low)), (3e-6, "rst", 0), (5e-6, "sh", 0), (5.4e-6, "sh", 1),
                                    (5.5e-6, "vref", 0.41), (9.5e-6, "sh", 0), (9.6e-6, "rst", 1),
                                    (9.9e-6, "sh", 1), (10.0e-6, "vref", 0.40), stop=11e-6))
    (frame,) = measure.frames(table)
    start = p["v_start_low" if low else "v_start_high"]
    gain = p["g_vref_low" if low else "g_vref_high"]
    assert gain > 2.0 if low else gain > 15.0  # the noise gain, not a follower's unit gain
    expected = out_of(p, start + gain * 0.010) - out_of(p, start)
    assert frame.result == pytest.approx(expected, rel=2e-4)
    assert "LOWG" not in log  # the range changed in reset


def test_vref_step_in_reset_is_followed_at_unit_gain(tmp_path):
    p = params()
    table, _ = run(tmp_path, pins((2e-6, "vref", 0.45), stop=3e-6))
    ctia = measure.value_at(table["time"], table["v(xchan.ctia)"], 2.9e-6)
    assert ctia == pytest.approx(p["v_reset"] + 0.05, abs=1e-6)


def test_lowg_falling_with_the_gate_open_keeps_unit_0s_charge_and_warns(tmp_path):
    p = params()
    table, log = run(tmp_path, pins((1e-6, "lowg", 1), (3e-6, "rst", 0), (3.2e-6, "ipd", 0.25e-6), (4.8e-6, "ipd", 0.0),
                                    (5.5e-6, "lowg", 0), (7.5e-6, "ipd", 10e-9), (9.5e-6, "ipd", 0.0),
                                    stop=10.6e-6))
    t, ctia = table["time"], table["v(xchan.ctia)"]
    before, after = measure.value_at(t, ctia, 5.45e-6), measure.value_at(t, ctia, 7.45e-6)
    assert before - p["v_start_low"] == pytest.approx(0.4e-12 / 2.1e-12, rel=0.03)  # the low-gain level
    # the level is kept (not Q / C_high, ~4 V) but for the range switch's own charge, in high gain
    assert after - before == pytest.approx(p["q_lowg_fall"] / model.c_eff(p, False), abs=10e-6)
    assert measure.value_at(t, ctia, 10.5e-6) - after == pytest.approx(20e-15 / model.c_eff(p, False), rel=1e-3)
    assert "LOWG falls" in log and "RST low" in log


def test_lowg_rising_with_the_gate_open_shares_unit_0s_charge_and_warns(tmp_path):
    p = params()
    table, log = run(tmp_path, pins((3e-6, "rst", 0), (3.2e-6, "ipd", 10e-9), (5.2e-6, "ipd", 0.0),
                                    (6e-6, "lowg", 1), stop=7e-6))
    t, ctia = table["time"], table["v(xchan.ctia)"]
    before, after = measure.value_at(t, ctia, 5.95e-6), measure.value_at(t, ctia, 6.95e-6)
    assert before - p["v_start_high"] == pytest.approx(0.2, rel=0.03)  # 20 fC in high gain
    high, low = model.c_eff(p, False), model.c_eff(p, True)
    zero = 0.40 + p["v_reset"] - p["v_ref0"]
    assert after - zero == pytest.approx(((before - zero) * (high - p["c_y"]) + p["q_lowg_rise"]) / low, abs=10e-6)
    assert "LOWG rises" in log


def test_lowg_charges_from_levels_of_known_answer():
    p = {"units_low": 21, "c_unit": 1e-13, "c_par_high": 0.0, "c_par_low": 0.0, "c_in_high": 2e-12,
         "c_in_low": 2e-12, "a_ota": 1e12, "v_reset": 0.4, "c_y": 2e-14}
    # +3 fC as LOWG falls: +30 mV in high gain; then 30 mV x (0.1 - 0.02) pF shared over 2.1 pF, and -2.1 fC: -1 mV
    fall, rise = model.lowg_charges(p, (0.4, 0.43, 0.4 + 0.03 * 0.08 / 2.1 - 0.001))
    assert fall == pytest.approx(3e-15, rel=1e-6)
    assert rise == pytest.approx(-2.1e-15, rel=1e-6)


@pytest.mark.parametrize("order", [("rst", "lowg"), ("lowg", "rst")])
def test_lowg_moving_as_rst_rises_gives_no_warning(tmp_path, order):
    # the sequencer's asynchronous reset in the low range's gate puts RST high and LOWG low on one edge
    levels = {"rst": 1, "lowg": 0}
    _, log = run(tmp_path, pins((1e-6, "lowg", 1), (3e-6, "rst", 0), *[(4e-6, pin, levels[pin]) for pin in order],
                                stop=5e-6))
    assert "LOWG" not in log


def test_a_parameter_file_without_the_vref_gain_fails(tmp_path):
    text = PARAMS.read_text()
    assert "\ng_vref_high " in text
    bad = tmp_path / "bad.params"
    bad.write_text(re.sub(r"(?m)^g_vref_high .*\n", "", text))
    with pytest.raises(model.BenchError, match="g_vref_high"):
        model.run_model(tmp_path / "run", bad, pins(stop=1e-6))


# ---- the swing's ends: OUT stays at the levels of the transistors' swing step, with one warning a gate

def warnings(log, what):
    return len(re.findall(what, log))


def test_a_charge_past_the_top_of_the_swing_stops_at_its_limit_and_warns_once_a_gate(tmp_path):
    p = params()
    # high gain, 1 uA for 2 us (20 V of charge over 0.1 pF), in two gates
    gate = [(3e-6, "rst", 0), (5e-6, "sh", 0), (5.4e-6, "sh", 1), (5.5e-6, "ipd", 1e-6), (7.5e-6, "ipd", 0.0),
            (9.5e-6, "sh", 0), (9.6e-6, "rst", 1), (9.9e-6, "sh", 1)]
    second = [(t + 8e-6, pin, v) for t, pin, v in gate]
    table, log = run(tmp_path, pins(*gate, *second, stop=19e-6))
    found = measure.frames(table)
    top = min(p["out_max"], p["g_buf"] * p["ctia_max"] + p["v_obuf"])
    for frame in found:
        assert frame.samples[1] == pytest.approx(top, abs=2e-3)  # not 1.8 V: the swing's end, less the pedestal
        assert frame.samples[1] < p["out_max"] + 1e-9
    ctia = table["v(xchan.ctia)"]
    assert ctia.max() == pytest.approx(p["ctia_max"], abs=1e-9)  # not 20 V
    assert warnings(log, "past its swing") == 2  # once in each gate, not at every step
    assert "charge in the gate" in log


def test_a_charge_past_the_bottom_of_the_swing_stops_at_its_limit_and_warns(tmp_path):
    p = params()
    table, log = run(tmp_path, pins((3e-6, "rst", 0), (5e-6, "sh", 0), (5.4e-6, "sh", 1), (5.5e-6, "ipd", -1e-6),
                                    (7.5e-6, "ipd", 0.0), (9.5e-6, "sh", 0), (9.6e-6, "rst", 1), (9.9e-6, "sh", 1),
                                    stop=11e-6))
    (frame,) = measure.frames(table)
    bottom = max(p["out_min"], p["g_buf"] * p["ctia_min"] + p["v_obuf"])
    assert frame.samples[1] == pytest.approx(bottom, abs=2e-3)  # not 0 V with the CTIA at -19 V
    assert frame.samples[1] > p["out_min"] - 1e-9
    assert table["v(xchan.ctia)"].min() == pytest.approx(p["ctia_min"], abs=1e-9)
    assert warnings(log, "past its swing") == 1
    # in reset the CTIA comes back to its reset level from the limit
    assert measure.value_at(table["time"], table["v(xchan.ctia)"], 10.9e-6) == pytest.approx(p["v_reset"], abs=1e-5)


def test_a_charge_inside_the_swing_gives_no_warning(tmp_path):
    p = params()
    charge = 0.9 * model.c_eff(p, False)  # 0.9 V in high gain
    current = charge / 2e-6
    table, log = run(tmp_path, pins((3e-6, "rst", 0), (5e-6, "sh", 0), (5.4e-6, "sh", 1), (5.5e-6, "ipd", current),
                                    (7.5e-6, "ipd", 0.0), (9.5e-6, "sh", 0), (9.6e-6, "rst", 1), (9.9e-6, "sh", 1),
                                    stop=11e-6))
    (frame,) = measure.frames(table)
    assert frame.result == pytest.approx(out_of(p, p["v_start_high"] + 0.9) - out_of(p, p["v_start_high"]), rel=2e-4)
    assert "past its swing" not in log


def test_the_swing_limits_come_from_the_parameter_file(tmp_path):
    # a file whose top limit lies 0.3 V above reset clamps there: the limit is read, not typed in the model
    text = PARAMS.read_text()
    low_top = params()["v_reset"] + 0.3
    moved = tmp_path / "moved.params"
    moved.write_text(re.sub(r"(?m)^ctia_max .*$", f"ctia_max {low_top:.10g}", text))
    table, log = run(tmp_path / "run", pins((3e-6, "rst", 0), (3.5e-6, "ipd", 1e-6), (4.5e-6, "ipd", 0.0), stop=6e-6),
                     params_file=moved)
    assert table["v(xchan.ctia)"].max() == pytest.approx(low_top, abs=1e-9)
    assert "past its swing" in log


# ---- pins at x or z, and the supply

def raw_table(folder):
    """The model's table as text columns (an OUT with no valid level is nan, a pin at x is x)."""
    lines = (folder / "model.txt").read_text().splitlines()
    names = lines[0].split()
    return [dict(zip(names, line.split())) for line in lines[1:]]


@pytest.mark.parametrize("pin,level", [("rst", "x"), ("rst", "z"), ("lowg", "x"), ("sh", "z"), ("test", "x")])
def test_a_control_pin_at_x_or_z_is_warned_of_and_out_has_no_valid_level(tmp_path, pin, level):
    model.run_model(tmp_path, PARAMS, pins((3e-6, "rst", 0), (4e-6, pin, level), (5e-6, pin, 0 if pin != "sh" else 1),
                                           stop=6e-6), table=False)
    log = (tmp_path / "vvp.log").read_text()
    assert warnings(log, rf"{pin.upper()} is {level}") == 1  # once, as it goes unknown
    rows = raw_table(tmp_path)
    during = [r["v(out)"] for r in rows if 4.05e-6 < float(r["time"]) < 4.95e-6]
    after = [r["v(out)"] for r in rows if float(r["time"]) > 5.05e-6]
    assert during and all(v == "nan" for v in during)
    assert after and all(v != "nan" for v in after)


def test_pins_known_from_time_zero_give_no_warning(tmp_path):
    _, log = run(tmp_path, pins((3e-6, "rst", 0), stop=4e-6))
    assert "WARNING" not in log.upper()


def test_out_has_no_valid_level_while_the_supply_is_out_of_range(tmp_path):
    p = params()
    events = pins((0.0, "vdd", 1.8), (2e-6, "vdd", 1.70), (3e-6, "vdd", 1.8), (4e-6, "vdd", 1.90),
                  (5e-6, "vdd", 1.71), stop=6e-6)
    model.run_model(tmp_path, PARAMS, events, defines=("USE_POWER_PINS",), table=False)
    log = (tmp_path / "vvp.log").read_text()
    assert warnings(log, "outside 1.71 to 1.89 V") == 2  # at 1.70 V and at 1.90 V
    assert warnings(log, "back in range") == 2
    rows = raw_table(tmp_path)
    out = lambda a, b: [r["v(out)"] for r in rows if a < float(r["time"]) < b]  # noqa: E731
    assert all(v == "nan" for v in out(2.05e-6, 2.95e-6) + out(4.05e-6, 4.95e-6))
    valid = [float(v) for v in out(0.5e-6, 1.95e-6) + out(3.5e-6, 3.95e-6) + out(5.5e-6, 6e-6)]
    assert valid and all(v == pytest.approx(out_of(p, p["v_reset"]) - p["ped0"] * p["g_buf"], abs=2e-3) for v in valid)


def test_without_power_pins_the_model_is_powered(tmp_path):
    table, log = run(tmp_path, pins(stop=2e-6))
    assert np.all(np.isfinite(table["v(out)"]))
    assert "supply" not in log


# ---- the S/H's hold capacitor, and the full-swing currents

SH_NETLIST = """.subckt sh VDD VSS IN OUT SH
XMN IN GN OUT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XCH1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCH2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=2
XCH3 VSS OUT sky130_fd_pr__cap_mim_m3_1 w=3.46 l=6.92
XCX IN VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends sh
.subckt other OUT VSS
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends
"""


def test_hold_units_counts_the_mim_area_on_the_hold_node():
    # 1 + 2 (m=2) + 0.5 (half a unit, plates either way); not the one on IN, nor another subcircuit's
    assert model.hold_units(SH_NETLIST) == pytest.approx(3.5)
    assert model.hold_units(SH_NETLIST.replace("m=2", "")) == pytest.approx(2.5)


def test_hold_units_without_a_hold_capacitor_fails():
    with pytest.raises(model.BenchError, match="no MIM capacitor"):
        model.hold_units(SH_NETLIST.replace("cap_mim_m3_1", "cap_other"))
    with pytest.raises(model.BenchError, match="W and L"):
        model.hold_units(SH_NETLIST.replace("w=3.46 ", ""))


def test_full_swing_currents_move_the_ctia_by_0_9_v_in_each_range():
    p = params()
    currents = model.full_swing_currents(p)
    for rng, low in (("high", False), ("low", True)):
        charge = currents[f"i_full_{rng}"] * (2e-6 - 10e-9)  # the pulse's trapezoid
        assert charge / model.c_eff(p, low) == pytest.approx(0.9, rel=1e-9)
    assert currents["i_full_low"] / currents["i_full_high"] == pytest.approx(model.params_ratio(p), rel=1e-9)


# ---- the sequencer bench's check of the committed parameters (houlux.model params --against), with tolerances

def committed():
    return model.read_params(PARAMS)


def moved(changes):
    """The committed parameters with some moved: {name: relative change} (or (absolute change,) as a 1-tuple)."""
    fresh = {}
    for name, (value, text) in committed().items():
        change = changes.get(name, 0.0)
        fresh[name] = (value + change[0] if isinstance(change, tuple) else value * (1.0 + change), text)
    return fresh


def test_every_committed_parameter_has_a_tolerance():
    assert set(committed()) == set(model.TOLERANCE_KIND)


def test_params_within_their_tolerances_pass():
    assert model.param_differences(committed(), committed()) == []
    # a 1e-9 relative change of VDD moved nine parameters of the sequencer bench's run: the fitted charges and time
    # constants by up to 0.12% (q_lowg_fall 0.12%, tau_l 0.086%), the levels and gain terms in their last digits
    cpu = moved({"q_lowg_fall": 1.2e-3, "q_lowg_rise": -8e-4, "tau_l": 8.6e-4, "tau_h": 3e-4, "tau_r": -5e-4,
                 "tau_sh": 2e-4, "tau_buf": -2e-4, "v_start_high": (5e-6,), "v_start_low": (-3e-6,),
                 "a_ota": 1e-4, "c_in_high": 1e-6, "g_vref_high": 2e-6, "ped1": (1e-7,), "sigma_high": 1e-4})
    assert model.param_differences(committed(), cpu) == []


@pytest.mark.parametrize("name,change", [("tau_l", 0.011), ("q_lowg_fall", -0.011), ("v_start_high", (25e-6,)),
                                         ("ctia_max", (-25e-6,)), ("g_vref_low", 1.2e-4), ("c_unit", -1.2e-4),
                                         ("g_buf", 1.2e-4), ("ped1", (1.2e-4,)), ("units_low", (-1.0,)),
                                         ("step_ns", (1.0,))])
def test_a_parameter_past_its_tolerance_fails_and_is_named(name, change):
    differ = model.param_differences(committed(), moved({name: change}))
    assert [line.split(":")[0] for line in differ] == [name]
    assert "tolerance" in differ[0]


# The parameter step on a copy with the planted fault bank_unit_on_out applied (one low-gain unit's top plate on
# OUT: 20 working units of 21), against the good file made on the same tree: each parameter's change as that run
# recorded it (doc/model.md, run of 2026-12-21 08:23 UTC), relative or (absolute,).
BANK_20_OF_21 = {"g_vref_low": 0.025355, "q_lowg_rise": 0.033645, "tau_r": -0.030063, "tau_l": 0.012206,
                 "v_start_low": (33.54e-6,), "c_in_low": -0.042818, "c_par_low": -0.014966, "c_y": -0.003980,
                 "sigma_low": 0.005581, "q_lowg_fall": 0.001438, "tau_h": -0.000112, "v_start_high": (0.1e-6,)}


def test_a_bank_of_20_working_units_of_21_fails():
    # the parameter step on the planted fault bank_unit_on_out (one low-gain unit's top plate on OUT), against the
    # good file: the changes that the run of doc/model.md recorded
    differ = model.param_differences(committed(), moved(BANK_20_OF_21))
    names = [line.split(":")[0] for line in differ]
    assert names == ["g_vref_low", "q_lowg_rise", "tau_l", "tau_r", "v_start_low"]
    # C_in's 4% moves the gain through 1 / A by ~2e-6: under its tolerance, as it is for OUT
    assert "c_in_low" not in names


def test_params_only_on_one_side_are_named():
    fresh = committed()
    fresh.pop("units_low")
    fresh["g_vref_extra"] = (2.0, "2.0")
    assert [line.split(":")[0] for line in model.param_differences(committed(), fresh)] == \
        ["g_vref_extra", "units_low"]


def test_params_file_garbled_fails(tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text("c_unit 9.9e-14\nv_ref0 0.4 V\n")
    with pytest.raises(model.BenchError, match="can't read"):
        model.read_params(bad)
    bad.write_text("# only a comment\n")
    with pytest.raises(model.BenchError, match="no parameter"):
        model.read_params(bad)
