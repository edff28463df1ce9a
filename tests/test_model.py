"""Tests of the model bench's measurements and of the model's equations.

The model bench's measurements (houlux/measure.py's time constant and netlist capacitors, and
houlux/model.py's stimulus events, feedback parasitics and parameter files) on inputs of known answer, and of the
real-number model (rtl/channel_model.sv, in Icarus) on the committed tt parameters: its gain from VREF with the gate
open, and what it does on a LOWG edge with RST low."""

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


# ---- the sequencer bench's check of the committed parameters (houlux.model params --against)

def test_params_compare_to_their_printed_precision(tmp_path):
    committed = tmp_path / "a.params"
    committed.write_text("# header\nc_unit 9.996913e-14\nv_ref0 0.4\nunits_low 21\nped0 -1.285098687e-05\n")
    same = {"c_unit": (9.9969130004e-14, ""), "v_ref0": (0.40000000002, ""), "units_low": (21.0, ""),
            "ped0": (-1.2850986874e-05, "")}
    assert model.param_differences(model.read_params(committed), same) == []
    moved = dict(same, v_ref0=(0.4000000011, ""), ped0=(-1.285098677e-05, ""))
    differ = model.param_differences(model.read_params(committed), moved)
    assert [line.split(":")[0] for line in differ] == ["ped0", "v_ref0"]  # each named, the rest pass
    missing = {k: v for k, v in same.items() if k != "units_low"} | {"g_vref_low": (2.0, "")}
    assert [line.split(":")[0] for line in model.param_differences(model.read_params(committed), missing)] == \
        ["g_vref_low", "units_low"]


def test_params_file_garbled_fails(tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text("c_unit 9.9e-14\nv_ref0 0.4 V\n")
    with pytest.raises(model.BenchError, match="can't read"):
        model.read_params(bad)
    bad.write_text("# only a comment\n")
    with pytest.raises(model.BenchError, match="no parameter"):
        model.read_params(bad)
