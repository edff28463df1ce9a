"""Tests of the gain extraction (houlux/measure.py) on synthetic waveforms of known slope and charge.

The tables in tests/cases/ come from tests/cases/make_cases.py (an ideal channel driven by the benches' own frame
timing); the staircases and line-fit points are made here."""

from pathlib import Path

import numpy as np
import pytest

from houlux import measure
from houlux.measure import WaveformError

CASES = Path(__file__).parent / "cases"


def frames(name):
    return measure.frames(measure.read_table(CASES / name), ipd="i(vpd_meter)")


def test_ratio_known_answer():
    res = measure.ratio(frames("ratio_ok.txt"))
    assert res["slope_high_v_per_pc"] == pytest.approx(10.0, rel=1e-4)
    assert res["slope_low_v_per_pc"] == pytest.approx(10.0 / 21 * 0.997, rel=1e-4)
    assert res["d_high_mv"] == pytest.approx(800.0, rel=1e-4)
    assert res["d_low_mv"] == pytest.approx(800.0 / 21 * 0.999, rel=1e-4)
    assert res["inj"] == pytest.approx(21 / 0.999, rel=1e-4)
    assert res["slope"] == pytest.approx(21 / 0.997, rel=1e-4)
    assert res["match_err_pct"] == pytest.approx(100 * (0.999 / 0.997 - 1), abs=2e-3)


def test_ratio_frames_classified_from_waveforms():
    found = frames("ratio_ok.txt")
    kinds = [(f.range, f.kind) for f in found]
    assert kinds == [("high", "pulse"), ("high", "pulse"), ("high", "falling"), ("high", "rising"),
                     ("low", "pulse"), ("low", "pulse"), ("low", "falling"), ("low", "rising")]
    assert found[0].charge == pytest.approx(12.5e-9 * 2e-6, rel=0.015)
    assert found[5].charge == pytest.approx(0.75e-6 * 2e-6, rel=0.015)


def test_swapped_range_is_caught():
    with pytest.raises(WaveformError, match="swapped"):
        measure.ratio(frames("ratio_swapped.txt"))


def test_reversed_step_sign_is_caught():
    with pytest.raises(WaveformError, match="wrong sign"):
        measure.ratio(frames("ratio_reversed.txt"))


@pytest.mark.parametrize("name, high, low", [("function_a.txt", 0.8, -1.5), ("function_b.txt", -1.5, 0.8)])
def test_function_worst_in_both_orders(name, high, low):
    errors = {f.range: e for f, e in measure.gain_errors(frames(name), 0.1e-12)}
    assert errors["high"] == pytest.approx(high, abs=0.01)
    assert errors["low"] == pytest.approx(low, abs=0.01)
    assert max(abs(e) for e in errors.values()) == pytest.approx(1.5, abs=0.01)


def test_function_charge_is_the_pulse_between_samples():
    found = frames("function_a.txt")
    assert [f.kind for f in found] == ["pulse", "pulse"]
    # the whole pulse, edges included, as the table samples it (20 ns points on 10 ns edges: 1% short of I x T)
    assert found[0].charge == pytest.approx(25e-9 * 2e-6, rel=0.015)
    assert found[1].charge == pytest.approx(0.5e-6 * 2e-6, rel=0.015)
    assert found[0].result == pytest.approx(found[0].charge / 0.1e-12 * 1.008, rel=1e-5)  # Q / 0.1 pF, +0.8%


def test_wrong_unit_capacitance_moves_the_error():
    errors = [e for _, e in measure.gain_errors(frames("function_a.txt"), 0.2e-12)]
    assert errors[0] == pytest.approx(100 * (2 * 1.008 - 1), abs=0.1)  # a factor of 2 shows as +100%


def _cut(tmp_path, name, keep):
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(lines[: int(len(lines) * keep)]) + "\n")
    return path


def test_truncated_waveform_fails(tmp_path):
    path = _cut(tmp_path, "ratio_ok.txt", 0.9)
    with pytest.raises(WaveformError):
        measure.ratio(measure.frames(measure.read_table(path), ipd="i(vpd_meter)"))


def test_truncated_row_fails(tmp_path):
    lines = (CASES / "function_a.txt").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:3])
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="columns"):
        measure.read_table(path)


def test_garbled_waveform_fails(tmp_path):
    lines = (CASES / "function_a.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        measure.read_table(path)


def test_missing_waveform_and_vector_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(WaveformError, match="no vector"):
        measure.read_table(CASES / "function_a.txt", need=("v(hold)",))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveformError):
        measure.read_table(tmp_path / "empty.txt")


def test_line_fit_known_residual():
    q = np.arange(8) * 0.25e-12
    bow = 2e-3 * np.array([1, -1, -1, 1, 1, -1, -1, 1])  # orthogonal to 1 and q: the fit's residuals are exactly it
    gain, offset, err = measure.line_fit(q, 0.02 + q / 2.1e-12 + bow)
    assert gain == pytest.approx(1 / 2.1e-12, rel=1e-9)
    assert offset == pytest.approx(0.02, abs=1e-9)
    assert err == pytest.approx(0.2, rel=1e-6)  # 2 mV of a 1.0 V span


def test_line_fit_rejects_too_few_points():
    with pytest.raises(WaveformError):
        measure.line_fit([1e-12, 2e-12], [0.1, 0.2])


def _staircase(step, count, bad=None):
    steps = np.full(count, step)
    for index, factor in (bad or {}).items():
        steps[index] *= factor
    return 0.4 + np.concatenate(([0.0], np.cumsum(steps)))


def test_swing_stops_at_first_bad_step_even_if_later_steps_recover():
    levels = _staircase(0.05, 26, {10: 0.96})  # the step starting at 0.50 V above reset is 4% low
    top, ref, _ = measure.swing(levels)
    assert ref == pytest.approx(0.05, rel=1e-9)
    assert top == pytest.approx(0.50, abs=1e-9)


def test_swing_all_good_reports_the_top():
    top, _, _ = measure.swing(_staircase(0.05, 26))
    assert top == pytest.approx(1.30, abs=1e-9)


@pytest.mark.parametrize("first, second, expect", [(14, 20, 0.70), (20, 14, 0.70)])
def test_swing_two_bad_steps_in_both_orders(first, second, expect):
    levels = _staircase(0.05, 26, {first: 0.97, second: 1.02})
    top, _, _ = measure.swing(levels)
    assert top == pytest.approx(expect, abs=1e-9)


def test_swing_compression_at_the_top():
    steps = [0.05] * 20 + [0.0497, 0.049, 0.045, 0.03]  # 0.6%, then 2% low from 1.05 V on
    levels = 0.4 + np.concatenate(([0.0], np.cumsum(steps)))
    top, _, table = measure.swing(levels)
    assert top == pytest.approx(1.0497, abs=1e-9)
    assert table[21][1] == pytest.approx(-0.02, abs=1e-9)


def test_swing_rejects_reversed_or_short_staircase():
    with pytest.raises(WaveformError):
        measure.swing(_staircase(-0.05, 26))
    with pytest.raises(WaveformError):
        measure.swing(_staircase(0.05, 2))


# Noise breakdown: tests/cases/noise_breakdown.txt holds onoise_total = 1 mV rms and five generators of known share.
NOISE_RAW = CASES / "noise_breakdown.txt"


def test_noise_breakdown_known_shares_largest_first():
    rows = measure.noise_breakdown(measure.read_raw(NOISE_RAW))
    assert [(d.split(".")[-1], k) for d, k, _ in rows] == [
        ("xm6", "thermal"), ("xmb0", "thermal"), ("xm4", "thermal"), ("xm6", "flicker"), ("xm1", "thermal")]
    assert [s for _, _, s in rows] == pytest.approx([36, 26, 25, 9, 4], abs=1e-9)


def test_noise_breakdown_order_does_not_depend_on_the_files_order():
    values = measure.read_raw(NOISE_RAW)
    backwards = dict(reversed(list(values.items())))
    assert measure.noise_breakdown(backwards) == measure.noise_breakdown(values)


def test_noise_breakdown_a_factor_of_two_in_one_device_shows():
    values = measure.read_raw(NOISE_RAW)
    name = "onoise_total.m.xchan.xcore.xota.xm4.msky130_fd_pr__pfet_01v8.id"
    values[name] *= 2 ** 0.5  # its power doubles: 25% -> 50%, and the shares no longer add up to the total
    with pytest.raises(WaveformError, match="add up"):
        measure.noise_breakdown(values)


def test_noise_breakdown_missing_device_fails():
    values = measure.read_raw(NOISE_RAW)
    del values["onoise_total.m.xchan.xbias.xmb0.msky130_fd_pr__nfet_01v8.id"]
    with pytest.raises(WaveformError, match="add up"):
        measure.noise_breakdown(values)


def test_noise_breakdown_without_total_fails():
    values = measure.read_raw(NOISE_RAW)
    del values["onoise_total"]
    with pytest.raises(WaveformError, match="onoise_total"):
        measure.noise_breakdown(values)


def test_read_raw_truncated_and_garbled(tmp_path):
    text = NOISE_RAW.read_text()
    truncated = tmp_path / "truncated.raw"
    truncated.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(WaveformError, match="values for"):
        measure.read_raw(truncated)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("Values:", "Values-"))
    with pytest.raises(WaveformError, match="not an ASCII raw"):
        measure.read_raw(garbled)
    with pytest.raises(WaveformError, match="no such"):
        measure.read_raw(tmp_path / "missing.raw")


# Step responses (the core's own bench): steps of known overshoot and settling made here.
def _second_order(zeta, f_n=2e6, step=0.4, start=0.4, edge=1e-6, stop=6e-6, dt=1e-9):
    t = np.arange(0.0, stop, dt)
    w, x = 2 * np.pi * f_n, np.clip(t - edge, 0.0, None)
    if zeta >= 1.0:  # first order with the same time constant 1/w
        y = 1.0 - np.exp(-w * x)
    else:
        wd = w * np.sqrt(1 - zeta ** 2)
        y = 1.0 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return t, start + step * y


def test_step_first_order_settles_in_6p9_tau():
    t, v = _second_order(1.0)
    over, settle = measure.step_response(t, v, 1e-6, 5.9e-6)
    tau = 1 / (2 * np.pi * 2e6)
    assert over == pytest.approx(0.0, abs=1e-9)
    assert settle == pytest.approx(tau * np.log(1000), rel=0.01)


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_step_second_order_overshoot_both_directions(step):
    t, v = _second_order(0.5, step=step)
    over, settle = measure.step_response(t, v, 1e-6, 5.9e-6)
    assert over == pytest.approx(100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), rel=0.01)  # 16.3%
    assert 0.8e-6 < settle < 1.2e-6  # envelope exp(-zeta w t) / sqrt(1 - zeta^2) = 1e-3 at 1.12 us


def test_step_unsettled_or_outside_fails():
    t, v = _second_order(0.05)
    with pytest.raises(WaveformError, match="not settled"):
        measure.step_response(t, v, 1e-6, 2e-6)
    with pytest.raises(WaveformError, match="not inside"):
        measure.step_response(t, v, 1e-6, 7e-6)


def test_core_steps_on_an_ideal_channel():
    table = measure.read_table(CASES / "ratio_ok.txt")
    found = measure.frames(table, ipd="i(vpd_meter)")
    steps = measure.core_steps(table, found, out="v(out)")
    assert sorted(steps) == sorted(f"{k}_{r}" for k in ("overshoot_pct", "settle_ns") for r in ("reset", "high", "low"))
    assert all(steps[f"overshoot_pct_{r}"] == pytest.approx(0.0, abs=1e-6) for r in ("reset", "high", "low"))
    assert steps["settle_ns_high"] < 25 and steps["settle_ns_low"] < 25  # within one 20 ns table step
    # in reset the ideal output is still held until SH rises 0.3 us after RST, then it steps at once
    assert steps["settle_ns_reset"] == pytest.approx(290, abs=20)


def test_core_steps_without_a_low_gain_injection_fails():
    table = measure.read_table(CASES / "ratio_ok.txt")
    found = [f for f in measure.frames(table, ipd="i(vpd_meter)") if not f.low_gain]
    with pytest.raises(WaveformError, match="reset, high and low"):
        measure.core_steps(table, found, out="v(out)")


NETLIST = """* two fingers of one sink, one drawn mirrored, and a second device
Xchan vdd 0 ctia channel
.subckt channel VDD VSS OUT
Xcore VDD VSS OUT core
.ends channel
.subckt core VDD VSS OUT
X57 xota_f1 xota_vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.58 w=9 l=8
X195 VSS xota_vbn xota_f1 VSS sky130_fd_pr__nfet_01v8 ad=2.61
+ pd=18.58 w=9 l=8
X3 OUT xota_g VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
.ends core
"""


def test_noise_grouped_by_device_nets():
    tables = measure.spice_instances(NETLIST)
    label = measure.device_label("xchan.xcore.x57", tables)
    assert label == "xchan.xcore nfet_01v8 g=xota_vbn sd=vss/xota_f1"
    assert measure.device_label("xchan.xcore.x195", tables) == label
    rows = measure.grouped_breakdown([("xchan.xcore.x57", "thermal", 20.0), ("xchan.xcore.x3", "thermal", 30.0),
                                      ("xchan.xcore.x195", "thermal", 20.0), ("xchan.xcore.x57", "flicker", 5.0)],
                                     tables)
    assert rows[0] == (label, "thermal", 40.0)  # the two fingers add up and now lead the 30% device
    assert rows[1][2] == 30.0 and rows[2] == (label, "flicker", 5.0)


def test_noise_label_of_an_unknown_path_is_the_path():
    tables = measure.spice_instances(NETLIST)
    assert measure.device_label("xchan.xbuf.xm3", tables) == "xchan.xbuf.xm3"


# The noise row's estimate: the buffer's share from the breakdown, and the parts summed per sample, then doubled.
def test_path_share_sums_one_block():
    rows = measure.noise_breakdown(measure.read_raw(NOISE_RAW))
    assert measure.path_share(rows, "xchan.xcore.xota.") == pytest.approx(70.0, abs=1e-9)
    assert measure.path_share(rows, "xchan.xbuf.") == pytest.approx(4.0, abs=1e-9)
    assert measure.path_share(rows, "xchan.") == pytest.approx(100.0, abs=1e-9)


def test_path_share_of_a_missing_block_fails():
    rows = measure.noise_breakdown(measure.read_raw(NOISE_RAW))
    with pytest.raises(WaveformError, match="no noise source"):
        measure.path_share(rows, "xchan.xnothere.")


def test_noise_electrons_known_answer():
    # 300 uV at the hold node, 400 uV of buffer: 500 uV a sample, 707.1 uV for two; with 100 uV of 2 kT/C_h
    # sqrt(2 * 500^2 + 100^2) = 714.1 uV, at 1.5 uV per electron 476.1 e-
    assert measure.noise_electrons(300.0, 400.0, 100.0, 1.5) == pytest.approx(476.095, abs=1e-3)
    # the two samples double the power: 1 uV at the hold node alone is sqrt(2) e- at 1 uV/e-
    assert measure.noise_electrons(1.0, 0.0, 0.0, 1.0) == pytest.approx(2 ** 0.5)
    # the kT/C term is added once (it already holds both samples)
    assert measure.noise_electrons(0.0, 0.0, 1.0, 1.0) == pytest.approx(1.0)


def test_noise_electrons_catches_a_factor_of_two():
    base = measure.noise_electrons(800.0, 200.0, 130.0, 1.4)
    assert measure.noise_electrons(800.0, 200.0, 130.0, 0.7) == pytest.approx(2 * base)
    # the buffer's part counts as much as the hold node's: swapping them changes nothing, doubling one shows
    assert measure.noise_electrons(200.0, 800.0, 130.0, 1.4) == pytest.approx(base)
    assert measure.noise_electrons(800.0, 400.0, 130.0, 1.4) > 1.05 * base


@pytest.mark.parametrize("parts", [(float("nan"), 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, 0.0), (1.0, -1.0, 1.0, 1.0),
                                   (1.0, 1.0, float("inf"), 1.0), (1.0, 1.0, 1.0, -1.5), ("800", 1.0, 1.0, 1.0)])
def test_noise_electrons_rejects_garbled_parts(parts):
    with pytest.raises(WaveformError):
        measure.noise_electrons(*parts)
