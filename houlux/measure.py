"""Gain extraction for the Houlux channel's benches.

Reads the tables that ngspice's wrdata writes (with `set wr_singlescale` and `set wr_vecnames`: one header line
of vector names, then one row per time point), finds the frames (each RST-low window is a gate), takes the
correlated double samples (the buffer output 0.3 us after each falling SH edge, when the ADC reads it), and
returns results, charge gains, the range ratio, the line fit and the linear swing.

A frame is classified from the control waveforms themselves, never from its place in the run:
  - its range from LOWG during the gate (high gain: LOWG low);
  - an injection frame from a TEST edge between its two samples (TEST falling: +Q/C_f; TEST rising: -Q/C_f);
  - a pulse frame from the photocurrent's charge between its two samples.
Every result is checked against the sign its kind must have, and the two ranges' gains against each other, so a
swapped range or a reversed step is an error, not a figure.
"""

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

READ_DELAY = 0.3e-6  # the ADC reads the buffer this long after SH falls
UNITS_LOW = 21  # low-gain feedback: 21 units; high gain: 1


class WaveformError(ValueError):
    """A table that cannot be measured: missing, truncated, garbled, or not the frames that were asked for."""


def read_table(path, need=()):
    """{vector name: array} from a wrdata file. Every vector in `need` must be present."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform table")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines: no waveform in it")
    names = lines[0].split()
    if not names or names[0].lower() not in ("time", "frequency"):
        raise WaveformError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the scale does not rise: not one run, or a garbled table")
    table = {name.lower(): data[:, k] for k, name in enumerate(names)}
    table["time"] = table.pop(names[0].lower())
    if missing := [name for name in need if name.lower() not in table]:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} (it has {', '.join(names)})")
    return table


def crossings(t, v, level, rising):
    """Times where v crosses level upwards (rising) or downwards, by linear interpolation."""
    above = v > level
    where = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return [t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) for k in where]


def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise WaveformError(f"a sample at {when * 1e6:.3f} us lies outside the table ({t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us)")
    return float(np.interp(when, t, v))


def integral(t, i, start, stop):
    """The charge of current i between two times (trapezoids, with the end points interpolated)."""
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    ii = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


@dataclasses.dataclass
class Frame:
    start: float  # RST falls: the gate opens
    stop: float  # RST rises
    sample_times: list  # when the ADC reads each sample
    samples: list  # the buffer output then
    low_gain: bool
    kind: str  # "pulse", "falling", "rising" or "dark"
    charge: float  # photocurrent charge between the first and last sample (C); 0 for injection frames

    @property
    def result(self):
        """CDS result: last sample less the first."""
        return self.samples[-1] - self.samples[0]

    @property
    def range(self):
        return "low" if self.low_gain else "high"


def frames(table, out="v(out)", rst="v(rst)", sh="v(sh)", lowg="v(lowg)", test="v(test)", ipd=None, samples=2,
           read_delay=READ_DELAY):
    """The frames of a run. `ipd` names the photocurrent vector (A, positive leaving SUM). Each gate must hold
    `samples` falling SH edges (None: any number of at least two). Each sample is `out` read `read_delay` after
    its SH edge (the ADC's read of the buffer; 0 reads a node that is not held, such as the CTIA output)."""
    t = table["time"]
    need = [name for name in (out, rst, sh, lowg, ipd) if name]
    if missing := [name for name in need if name not in table]:
        raise WaveformError(f"no vector {', '.join(missing)} in the table")
    half = 0.5 * max(np.max(table[rst]), np.max(table[sh]))
    if half < 0.3:
        raise WaveformError("RST and SH never reach a logic level")
    falls, rises = crossings(t, table[rst], half, False), crossings(t, table[rst], half, True)
    found = []
    for start in falls:
        stop = next((r for r in rises if r > start), None)
        if stop is None:
            raise WaveformError(f"the gate opened at {start * 1e6:.3f} us never closes: a truncated run")
        edges = [e for e in crossings(t, table[sh], half, False) if start < e < stop]
        if (samples and len(edges) != samples) or len(edges) < 2:
            raise WaveformError(f"the gate at {start * 1e6:.3f} us holds {len(edges)} samples, not {samples or 'two or more'}")
        times = [e + read_delay for e in edges]
        values = [value_at(t, table[out], when) for when in times]
        low = bool(np.mean(table[lowg][(t > start) & (t < stop)]) > half)
        kind, charge = "dark", 0.0
        if test in table:
            inside = lambda e: times[0] < e < times[-1]  # noqa: E731
            down = [e for e in crossings(t, table[test], half, False) if inside(e)]
            up = [e for e in crossings(t, table[test], half, True) if inside(e)]
            if down and up:
                raise WaveformError(f"the gate at {start * 1e6:.3f} us has TEST edges both ways between its samples")
            kind = "falling" if down else "rising" if up else kind
        if ipd:
            charge = integral(t, table[ipd], times[0], times[-1])
            if abs(charge) > 1e-17:
                if kind != "dark":
                    raise WaveformError(f"the gate at {start * 1e6:.3f} us has both light and a TEST edge")
                kind = "pulse"
        found.append(Frame(start, stop, times, values, low, kind, charge))
    if not found:
        raise WaveformError("no gate (RST falling then rising) in the table")
    return found


def check_signs(found):
    """A pulse and a falling injection raise OUT; a rising injection lowers it. Anything else is a reversed step."""
    want = {"pulse": 1, "falling": 1, "rising": -1}
    for frame in found:
        if frame.kind in want and np.sign(frame.result) != want[frame.kind]:
            raise WaveformError(f"the {frame.kind} frame at {frame.start * 1e6:.3f} us ({frame.range} gain) gives "
                                f"{frame.result * 1e3:+.3f} mV: the wrong sign for its kind")


def gain_errors(found, c_unit):
    """Charge-gain error (%) of each pulse frame against Q / (n C_unit), n = 1 (high) or 21 (low)."""
    check_signs(found)
    errors = []
    for frame in found:
        if frame.kind == "pulse":
            ideal = frame.charge / ((UNITS_LOW if frame.low_gain else 1) * c_unit)
            errors.append((frame, 100.0 * (frame.result / ideal - 1.0)))
    if not errors:
        raise WaveformError("no pulse frame")
    return errors


def _one(found, low, kind):
    match = [frame for frame in found if frame.low_gain == low and frame.kind == kind]
    if len(match) != 1:
        raise WaveformError(f"{len(match)} {kind} frames in {'low' if low else 'high'} gain, where one is needed")
    return match[0]


def slope(found, low):
    """Charge-gain slope (V/C) of one range from its two pulse frames: (r2 - r1) / (Q2 - Q1)."""
    pulses = sorted((f for f in found if f.low_gain == low and f.kind == "pulse"), key=lambda f: f.charge)
    if len(pulses) != 2:
        raise WaveformError(f"{len(pulses)} pulse frames in {'low' if low else 'high'} gain, where two are needed")
    if pulses[1].charge - pulses[0].charge < 0.2 * pulses[1].charge:
        raise WaveformError("the two pulses of a range carry nearly the same charge: no slope")
    return (pulses[1].result - pulses[0].result) / (pulses[1].charge - pulses[0].charge)


RATIO_WINDOW = (10.0, 40.0)  # the high/low ratio is ~21 by design: outside this, the ranges are swapped or broken


def ratio(found):
    """The range ratio from injection against the ratio of charge-gain slopes.

    D = falling - rising in each range; inj = D_high / D_low; raw = falling_high / falling_low;
    slope = slope_high / slope_low; match_err_pct = 100 |inj / slope - 1|."""
    check_signs(found)
    res = {}
    for low, name in ((False, "high"), (True, "low")):
        res[f"falling_{name}_mv"] = _one(found, low, "falling").result * 1e3
        res[f"rising_{name}_mv"] = _one(found, low, "rising").result * 1e3
        res[f"d_{name}_mv"] = res[f"falling_{name}_mv"] - res[f"rising_{name}_mv"]
        res[f"slope_{name}_v_per_pc"] = slope(found, low) * 1e-12
    res["inj"] = res["d_high_mv"] / res["d_low_mv"]
    res["raw"] = res["falling_high_mv"] / res["falling_low_mv"]
    res["slope"] = res["slope_high_v_per_pc"] / res["slope_low_v_per_pc"]
    for name in ("inj", "raw", "slope"):
        if not RATIO_WINDOW[0] < res[name] < RATIO_WINDOW[1]:
            raise WaveformError(f"ratio {name} = {res[name]:.3f}, outside {RATIO_WINDOW}: a swapped or broken range")
    res["match_err_pct"] = 100.0 * abs(res["inj"] / res["slope"] - 1.0)
    return res


def line_fit(charges, results, span=1.0):
    """Least-squares line through (charge, result); returns (gain V/C, offset V, largest |residual| as % of span)."""
    q, v = np.asarray(charges, float), np.asarray(results, float)
    if len(q) < 3 or len(q) != len(v):
        raise WaveformError(f"a line fit needs three or more points of charge and result, not {len(q)} and {len(v)}")
    if np.ptp(q) <= 0:
        raise WaveformError("every point has the same charge: no line")
    gain, offset = np.polyfit(q, v, 1)
    residual = v - (gain * q + offset)
    return float(gain), float(offset), float(100.0 * np.max(np.abs(residual)) / span)


def swing(levels, reference=(0.2, 0.4), tolerance=0.01):
    """Linear swing from a staircase of equal charge packets.

    `levels` are the settled outputs, the first at reset (before any packet), each later one a packet higher.
    The reference step is the mean of the steps that start within `reference` volts above reset. Scanning up
    from reset, the swing is the level (above reset) at the top of the last step before the first step that
    is more than `tolerance` away from the reference: a bad region ends the swing even if later steps recover.
    Returns (swing V, reference step V, [(level at the step's start, step/reference - 1)])."""
    levels = np.asarray(levels, float)
    if len(levels) < 4:
        raise WaveformError(f"a staircase of {len(levels)} levels is too short")
    above = levels - levels[0]
    steps = np.diff(levels)
    starts = above[:-1]
    band = (starts >= reference[0]) & (starts < reference[1])
    if not np.any(band):
        raise WaveformError(f"no step starts {reference[0]}..{reference[1]} V above reset: the staircase is too short or too coarse")
    ref = float(np.mean(steps[band]))
    if ref <= 0:
        raise WaveformError("the reference steps fall: a reversed staircase")
    deviation = steps / ref - 1.0
    table = list(zip(starts.tolist(), deviation.tolist()))
    bad = np.nonzero(np.abs(deviation) > tolerance)[0]
    top = float(above[bad[0]]) if len(bad) else float(above[-1])
    return top, ref, table


def print_figures(figures):
    """Print `name = value` lines, as the benches report figures."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def read_raw(path):
    """{vector name: value} from an ASCII raw file that ngspice's `write` made of a one-point plot (the
    integrated noise plot noise2; a name written as v(name) is read as name). Names and values must agree in
    number; a value must be a number."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Variables:")
        values = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    except (ValueError, StopIteration):
        raise WaveformError(f"{path}: not an ASCII raw file (no Variables: or Values: section)") from None
    names = []
    for line in lines[start + 1:values]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise WaveformError(f"{path}: garbled variable line {line[:60]!r}")
        name = words[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    words = " ".join(lines[values + 1:]).split()
    if len(words) != len(names) + 1 or words[0] != "0":
        raise WaveformError(f"{path}: {max(len(words) - 1, 0)} values for {len(names)} variables: not one point")
    try:
        numbers = [float(word.split(",")[0]) for word in words[1:]]
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(v) for v in numbers):
        raise WaveformError(f"{path}: holds nan or inf")
    return dict(zip(names, numbers))


# onoise_total.m.<instance path>.m<model>.<generator>: a MOSFET's generator (1overf: flicker; the rest: thermal)
_NOISE_SOURCE = re.compile(r"^onoise_total\.(?:m\.)?(?P<device>.+?)\.m?sky130_fd_pr__\w+?\.(?P<generator>\w+)$")


def noise_breakdown(values, total="onoise_total"):
    """Each device's share of the integrated output noise power, flicker and thermal apart, largest first:
    [(device, 'flicker' or 'thermal', percent)]. The values are rms volts (ngspice's default); the shares of
    all devices must add up to the total within 1%, or the table is not the whole circuit."""
    if total not in values or values[total] <= 0:
        raise WaveformError(f"no positive {total} in the noise plot")
    power = values[total] ** 2
    shares = {}
    for name, value in values.items():
        found = _NOISE_SOURCE.match(name)
        if not found:
            continue
        kind = "flicker" if found["generator"] == "1overf" else "thermal"
        key = (found["device"], kind)
        shares[key] = shares.get(key, 0.0) + 100.0 * value ** 2 / power
    others = sum(100.0 * v ** 2 / power for n, v in values.items()
                 if n.startswith(total + ".") and not _NOISE_SOURCE.match(n) and n.count(".") == 1)
    if not shares or abs(sum(shares.values()) + others - 100.0) > 1.0:
        raise WaveformError(f"device shares add up to {sum(shares.values()) + others:.2f}% of {total}, not 100%")
    return sorted(((d, k, s) for (d, k), s in shares.items()), key=lambda row: -row[2])


def path_share(shares, prefix):
    """The summed share (percent of the output noise power) of every noise_breakdown row whose device path starts
    with `prefix` (a block's instance path with its dot, "xchan.xbuf."). A prefix that holds no device fails."""
    found = [share for device, _, share in shares if device.lower().startswith(prefix.lower())]
    if not found:
        raise WaveformError(f"no noise source under {prefix!r}")
    return sum(found)


def noise_electrons(hold_uv, buffer_uv, hold_ktc_uv, uv_per_e):
    """Input-referred noise in electrons rms of the two-sample (CDS) result: each sample holds the hold node's noise
    in track and the buffer adds its own when the ADC reads (uncorrelated), so one sample carries
    hold_uv^2 + buffer_uv^2 and the difference twice that; hold_ktc_uv is the rms of 2 kT/C_h (both samples'
    hold capacitor), added once; uv_per_e is the charge gain at the ADC input. All in uV (rms) and uV per e-."""
    parts = (hold_uv, buffer_uv, hold_ktc_uv, uv_per_e)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in parts):
        raise WaveformError(f"noise parts {parts}: not all finite numbers")
    if min(hold_uv, buffer_uv, hold_ktc_uv) < 0 or uv_per_e <= 0:
        raise WaveformError(f"noise parts {parts}: a negative rms or a gain that is not positive")
    return math.sqrt(2.0 * (hold_uv ** 2 + buffer_uv ** 2) + hold_ktc_uv ** 2) / uv_per_e


def _step(t, v, edge, end):
    """(t, v, final level, step size) of a node that steps at `edge` and rests at v(end); the step runs from v 5 ns
    before the edge. A window outside the table, or no step, fails."""
    t, v = np.asarray(t), np.asarray(v)
    if not t[0] < edge - 5e-9 < edge < end <= t[-1]:
        raise WaveformError(f"the step at {edge * 1e6:.3f} us to {end * 1e6:.3f} us is not inside the table")
    start, final = value_at(t, v, edge - 5e-9), value_at(t, v, end)
    step = final - start
    if abs(step) < 1e-6:
        raise WaveformError(f"no step at {edge * 1e6:.3f} us ({step * 1e6:.2f} uV)")
    return t, v, final, step


def step_response(t, v, edge, end, tolerance=1e-3):
    """Overshoot (% of the step) and settling time (s, to within `tolerance` of the step) of a node that steps at
    `edge` and rests at v(end). The step runs from v 5 ns before the edge to v(end); overshoot is the largest
    excursion past the final level, in the step's direction. A node still outside the tolerance in the last
    tenth of the window has not settled, and fails."""
    t, v, final, step = _step(t, v, edge, end)
    after = (t >= edge) & (t <= end)
    past = (v[after] - final) * np.sign(step)
    overshoot = max(0.0, float(np.max(past))) / abs(step) * 100.0
    outside = np.nonzero(np.abs(v[after] - final) > tolerance * abs(step))[0]
    settle = float(t[after][outside[-1]] - edge) if len(outside) else 0.0
    if settle > 0.9 * (end - edge):  # still moving in the window's last tenth: the final level is not a rest
        raise WaveformError(f"the step at {edge * 1e6:.3f} us has not settled by {end * 1e6:.3f} us")
    return overshoot, settle


def core_steps(table, found, out="v(ctia)", rst="v(rst)", test="v(test)"):
    """Step responses of the CTIA output in a run of injection frames: in each range, the falling injection's TEST
    edge (to the level 10 ns before the second sample), and in reset, the RST rising edge after the high-gain
    falling frame (to the level 10 ns before the next gate opens). {name: value}: overshoot_pct_* and
    settle_ns_* for reset, high and low."""
    t = table["time"]
    half = 0.5 * np.max(table[rst])
    figures = {}
    for frame in found:
        if frame.kind != "falling":
            continue
        edge = next(e for e in crossings(t, table[test], half, False) if frame.sample_times[0] < e < frame.sample_times[-1])
        over, settle = step_response(t, table[out], edge, frame.sample_times[-1] - 10e-9)
        figures[f"overshoot_pct_{frame.range}"], figures[f"settle_ns_{frame.range}"] = over, settle * 1e9
        if not frame.low_gain:
            following = [f.start for f in found if f.start > frame.stop]
            if not following:
                raise WaveformError("no gate after the high-gain falling frame: the reset step has no end")
            over, settle = step_response(t, table[out], frame.stop, following[0] - 10e-9)
            figures["overshoot_pct_reset"], figures["settle_ns_reset"] = over, settle * 1e9
    if len(figures) != 6:
        raise WaveformError(f"core steps: found {sorted(figures)}, where reset, high and low are needed")
    return figures


def _netlist_lines(text):
    """(first word in lower case, words) of each line of a SPICE netlist, continuation lines joined, comments left
    out."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and not words[0].startswith("*"):
            yield words[0].lower(), words


def spice_instances(text):
    """{subcircuit name (lower case, "" for the top level): {instance name: (kind, nets, model)}} from a SPICE
    netlist's X and M lines (continuation lines joined; parameters dropped). kind is "mos" for a device of a
    model named *fet*, else "x"; nets are the instance's nodes; model is the last word before the parameters."""
    tables, current = {"": {}}, ""
    for head, words in _netlist_lines(text):
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            tables.setdefault(current, {})
        elif head == ".ends":
            current = ""
        elif head[0] in "xm":
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                continue
            model = plain[-1].lower()
            kind = "mos" if "fet" in model else "x"
            tables[current][head] = (kind, [n.lower() for n in plain[:-1]], model)
    return tables


def device_label(path, tables):
    """A noise source's instance path (xchan.xcore.x57) as its device: the subcircuit path that holds it, the
    model, its gate net and its two channel ends in name order ("xchan.xcore nfet_01v8 g=xota_vbn
    sd=vss/xota_f1"), so that fingers of one device, drawn apart or mirrored, share a label. The path itself where the netlist does not resolve it."""
    parts, scope = path.lower().split("."), ""
    for k, name in enumerate(parts):
        entry = tables.get(scope, {}).get(name)
        if entry is None:
            return path
        kind, nets, model = entry
        if kind == "mos" and k == len(parts) - 1 and len(nets) >= 3:
            short = model.replace("sky130_fd_pr__", "")
            ends = "/".join(sorted((nets[0], nets[2])))  # a finger drawn mirrored swaps drain and source
            return f"{'.'.join(parts[:-1])} {short} g={nets[1]} sd={ends}"
        scope = model
    return path


def grouped_breakdown(shares, tables):
    """noise_breakdown's rows summed over devices that device_label names alike, largest first."""
    totals = {}
    for device, kind, share in shares:
        key = (device_label(device, tables), kind)
        totals[key] = totals.get(key, 0.0) + share
    return sorted(((d, k, s) for (d, k), s in totals.items()), key=lambda row: -row[2])


def time_constant(t, v, edge, end, low=0.005, high=0.2):
    """First-order time constant (s) of a node that steps at `edge` and rests at v(end): the least-squares slope
    of ln|v(end) - v| over the tail where that residual lies between `low` and `high` of the step (slewing and
    the edge's own transient are above `high`, the solver's noise below `low`). Fewer than five points in that
    tail, a residual that grows, a tail that never starts, or one that departs from the fitted exponential by more
    than a factor of 1.5 anywhere (not a first-order settling), fail."""
    t, v, final, step = _step(t, v, edge, end)
    window = (t > edge) & (t < end - 0.02 * (end - edge))
    tw, rw = t[window], np.abs(final - v[window]) / abs(step)
    above = np.nonzero(rw >= high)[0]
    first = above[-1] + 1 if len(above) else 0
    tail = np.nonzero(rw[first:] > low)[0]
    if not len(tail):
        raise WaveformError(f"the step at {edge * 1e6:.3f} us has no tail between {low:g} and {high:g} of its size")
    keep = slice(first, first + tail[-1] + 1)
    tt, rr = tw[keep], rw[keep]
    if len(tt) < 5 or np.any(rr <= 0):
        raise WaveformError(f"the step at {edge * 1e6:.3f} us: {len(tt)} points in its tail, too few for a fit")
    slope, intercept = np.polyfit(tt, np.log(rr), 1)
    if slope >= 0:
        raise WaveformError(f"the step at {edge * 1e6:.3f} us does not decay (its residual grows)")
    misfit = float(np.max(np.abs(np.log(rr) - (slope * tt + intercept))))
    if misfit > math.log(1.5):
        raise WaveformError(f"the step at {edge * 1e6:.3f} us is not first order: its tail departs from an "
                            f"exponential by a factor of {math.exp(misfit):.2f}")
    return -1.0 / slope


_VALUE = re.compile(r"^([0-9.]+(?:e[+-]?\d+)?)([a-z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def subckt_capacitors(text, subckt):
    """{(net, net): farads} of the plain capacitors (C lines) in one subcircuit of a SPICE netlist, each pair in
    name order and summed; nets keep their case. A missing subcircuit, or a value that can't be read, fails."""
    body, inside, found = {}, False, False
    for head, words in _netlist_lines(text):
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == subckt.lower()
            found |= inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and len(words) >= 4:
            value = _VALUE.match(words[3].lower())
            if not value or value.group(2)[:1] not in _SCALE:
                raise WaveformError(f"capacitor {words[0]}: value {words[3]!r} can't be read")
            pair = tuple(sorted(words[1:3]))
            body[pair] = body.get(pair, 0.0) + float(value.group(1)) * _SCALE[value.group(2)[:1]]
    if not found:
        raise WaveformError(f"no subcircuit {subckt} in the netlist")
    return body


def between(capacitors, ones, others):
    """The capacitance between any net of `ones` and any of `others` (F)."""
    return sum(c for (a, b), c in capacitors.items() if (a in ones and b in others) or (b in ones and a in others))
