"""Tests of the model bench's measurements (houlux/measure.py's time constant and netlist capacitors, and
houlux/model.py's stimulus events and feedback parasitics) on inputs of known answer."""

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
