"""Model bench: the real-number model's parameters at one corner, and its agreement with the transistors.

    python3 -m houlux.model            (a signoff command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)
    python3 -m houlux.model params [--against FILE]
                                       the parameter step alone (the sequencer's bench: tests/run_sequencer.sh)

At the corner that signoff gives, in $SIGNOFF_DIR, one ngspice run each (doc/model.md):
  benches/model/steps.sp   C_unit (one MIM unit), the CTIA's reset and start levels, tau_h, tau_l, tau_r, the
                           LOWG edges' charges, and the swing step: the CTIA's and OUT's limits at each end
  benches/model/ac.sp      the OTA's open-loop gain in the drawn core (CTIA at 0.5, 0.65, 0.8 V), SUM's capacitance
  benches/model/noise.sp   each range's output noise (.noise, S/H tracking) and the CTIA's gain from VREF with the
                           gate open
  benches/model/sh.sp      the S/H's pedestal against level, the buffer's gain, offset and settling
and the netlist's capacitors between SUM, the range node Y and OUT in the drawn core (the feedback parasitic), and
the S/H's hold capacitor in MIM units. It writes channel_model.params (the parameter step ends here; with
--against, each parameter is compared with FILE's within its tolerance, set by its effect on OUT (TOLERANCE,
below), and any difference beyond it fails, naming the parameter), then runs the function bench's frames on the
transistors (benches/function.sp, as the row's bench runs them) and on the model (Icarus, rtl/channel_model.sv with
its noise off, driven by the same stimuli), measures both tables alike (houlux.measure.frames) and prints each
range's two charge gains and gain_err_pct, the worse range's |model / transistors - 1| in percent. Then
benches/model/gate.sp (VREF steps inside a gate in each range, LOWG edges with the gate open, and a charge to 0.9 V
above the start in each range) on the transistors and the model, with the same stimuli: vref_step_err_pct,
lowg_err_mv and full_swing_err_pct. Each step prints its CPU seconds as a comment line. Every figure comes from a
simulation run here, at this corner; nothing is cached. Any failure exits non-zero.
"""

from __future__ import annotations

import datetime
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from houlux import measure

ROOT = Path(__file__).resolve().parent.parent
# the cells that the netlist holds (the drawn core's levels, and the schematic blocks); channel.sp is included
CELL_FILES = {"core.sp", "ota.sp", "bank.sp", "testunit.sp", "sh.sp", "buffer.sp", "biasmirror.sp"}
SUM, Y, OUT, TEST_PLATE = "PD", "xbank_y", "OUT", "xtest_b"  # nets of the extracted core (layout/core.py labels)
UNITS_LOW = measure.UNITS_LOW
UNIT_UM = 6.92  # the MIM unit's side (benches/model/steps.sp's reference unit): the S/H's C_h is counted in units
K_BOLTZMANN = 1.380649e-23
STEP_NS = 5.0  # the model's time step
AC_LEVELS = {"a": 0.5, "b": 0.65, "c": 0.8, "h": 0.6, "l": 0.6}  # benches/model/ac.sp: each channel's CTIA level


class BenchError(RuntimeError):
    """A simulation that failed or printed less than it must."""


def cpu_seconds():
    """CPU seconds (user and system) of the finished child processes so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def deck(source, header, netlist, folder, values=None):
    """A runnable copy of a bench deck in `folder`: the corner's header and the cells' netlist first, the deck's
    own includes made absolute, and the includes of cells that the netlist holds dropped. `values` {name: number}
    fills each {name} in the deck (a bench script's stimulus level)."""
    source = Path(source)
    lines = fill(source.read_text(), values).splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            path = (source.parent / found.group(1)).resolve()
            if path.parent == ROOT / "circuits" and path.name in CELL_FILES:
                continue
            line = f".include {path}"
        text.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return folder / "run.sp"


def fill(text, values):
    """The text with each {name} of `values` replaced by its number."""
    for name, value in (values or {}).items():
        text = text.replace(f"{{{name}}}", f"{value:.9g}")
    return text


def ngspice(run_sp):
    """Runs a deck in its folder; returns its log. An error, an aborted run or a failed measure fails. Prints the
    run's CPU seconds as a comment line."""
    folder = run_sp.parent
    before = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", run_sp.name], cwd=folder, capture_output=True, text=True)
    print(f"* cpu {folder.name}: {cpu_seconds() - before:.1f} s")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = re.search(r"(?m)^(Error|ERROR).*|Timestep too small.*|simulation\(s\) aborted|^\w+ *= *failed", log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {run_sp}: {bad.group(0) if bad else f'exit {done.returncode}'}")
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[-1]}")
    return value


def feedback_parasitics(netlist_text):
    """The drawn core's capacitors that act as feedback or injection, from the extracted netlist (F):
    high gain: SUM-OUT and SUM-Y (Y follows OUT through the refresh switch); low gain: SUM-OUT and Y-OUT (Y is
    SUM); test unit: its bottom plate to SUM, beside the MIM unit; c_y: Y to every net but SUM and OUT (the charge
    it carries onto SUM when LOWG rises with the gate open)."""
    caps = measure.subckt_capacitors(netlist_text, "core")
    if not caps:
        raise BenchError("the core in the netlist has no capacitors: not the extracted core")
    nets = {n for pair in caps for n in pair}
    if missing := {SUM, Y, OUT, TEST_PLATE} - nets:
        raise BenchError(f"the extracted core has no net {', '.join(sorted(missing))}")
    sum_out = measure.between(caps, {SUM}, {OUT})
    return {"c_par_high": sum_out + measure.between(caps, {SUM}, {Y}),
            "c_par_low": sum_out + measure.between(caps, {Y}, {OUT}),
            "c_test_par": measure.between(caps, {SUM}, {TEST_PLATE}),
            "c_y": measure.between(caps, {Y}, nets - {Y, SUM, OUT})}


def steps_parameters(folder, log):
    """Levels and time constants of the CTIA, and the limits of its swing and of OUT (benches/model/steps.sp's
    timing)."""
    table = measure.read_table(folder / "steps.txt", need=("v(xchan.ctia)", "v(out)", "v(vref)"))
    t, v = table["time"], table["v(xchan.ctia)"]
    at = lambda when: measure.value_at(t, v, when)  # noqa: E731
    top, bottom = at(SWING_READS[0]), at(SWING_READS[1])
    if not (top > at(5.9e-6) + 0.5 and bottom < at(2.9e-6)):
        raise BenchError(f"steps.sp: the swing step's levels {top:.4f} and {bottom:.4f} V are not the CTIA's ends "
                         f"(the reset level {at(2.9e-6):.4f} V)")
    for when in SWING_READS:  # settled at its limit: a level still moving is not the limit
        if abs(at(when) - at(when - 0.4e-6)) > 1e-3:
            raise BenchError(f"steps.sp: the CTIA moves {1e3 * (at(when) - at(when - 0.4e-6)):+.2f} mV in the 0.4 us "
                             f"before {when * 1e6:.1f} us: not settled at its limit")
    return {
        "ctia_max": top,
        "ctia_min": bottom,
        "out_max": measure.value_at(t, table["v(out)"], SWING_READS[0]),
        "out_min": measure.value_at(t, table["v(out)"], SWING_READS[1]),
        "c_unit": printed(log, "cunit"),
        "v_ref0": measure.value_at(t, table["v(vref)"], 2.9e-6),
        "v_reset": at(2.9e-6),
        "v_start_high": at(5.9e-6),
        "tau_h": measure.time_constant(t, v, 6.0e-6, 11.9e-6),
        # the reset loop's fast settling (its ~1 mV doublet tail is left out): 5% settling over ln(20) = 3 tau
        "tau_r": measure.step_response(t, v, 12.0e-6, 14.9e-6, tolerance=0.05)[1] / math.log(20.0),
        "v_start_low": at(17.9e-6),
        "tau_l": measure.time_constant(t, v, 18.0e-6, 21.9e-6),
        # a low-gain gate with no charge, LOWG falling at 26 us and rising at 28 us: the CTIA's levels between
        "lowg_levels": (at(25.9e-6), at(27.9e-6), at(29.9e-6)),
    }


SWING_READS = (34.9e-6, 39.4e-6)  # steps.sp: the swing step at the top and at the bottom, settled


def hold_units(netlist_text):
    """The S/H's hold capacitor in MIM units: the area of the cap_mim_m3_1 devices between its OUT and VSS in the
    netlist's sh subcircuit (W x L x m) over the unit's. None there fails."""
    units, inside, ports = 0.0, False, []
    for head, words in measure._netlist_lines(netlist_text):
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == "sh"
            ports = [w.lower() for w in words[2:]]
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and any(w.lower() == "sky130_fd_pr__cap_mim_m3_1" for w in words):
            nets = [w.lower() for w in words[1:3]]
            if set(nets) != {ports[3] if len(ports) > 3 else "out", "vss"}:
                continue
            size = {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}
            try:
                area = float(size["w"]) * float(size["l"]) * float(size.get("m", 1))
            except (KeyError, ValueError):
                raise BenchError(f"the S/H's capacitor {words[0]} has no W and L to read") from None
            units += area / UNIT_UM ** 2
    if units <= 0:
        raise BenchError("the netlist's sh subcircuit holds no MIM capacitor on its output")
    return units


def c_eff(p, low):
    """C_f + (C_f + C_in) / A of a range, as rtl/channel_model.sv's c_eff()."""
    cf = p["units_low"] * p["c_unit"] + p["c_par_low"] if low else p["c_unit"] + p["c_par_high"]
    return cf + (cf + p["c_in_low" if low else "c_in_high"]) / p["a_ota"]


def lowg_charges(p, levels):
    """The charge that each LOWG edge with the gate open puts into SUM beyond the model's charge sharing (the
    switches' channel charge, mostly), from steps.sp's levels in a low-gain gate with no charge at VREF = v_ref0:
    falling, the CTIA's move times C_eff,high; rising, its move beyond unit 0's charge, less Y's to the rest
    (c_y), shared over the 21 units, times C_eff,low (rtl/channel_model.sv's equations at a LOWG edge, solved for
    the charge)."""
    before, mid, after = levels
    zero = p["v_reset"]  # VREF + the OTA's offset, where the feedback holds no charge
    fall = (mid - before) * c_eff(p, False)
    rise = (after - zero) * c_eff(p, True) - (mid - zero) * (c_eff(p, False) - p["c_y"])
    return fall, rise


def sh_parameters(folder):
    """Pedestal against level (quadratic about v_ref0 is fitted by the caller's v_ref0), buffer line and settling
    (benches/model/sh.sp's timing: levels from the start and every 3 us from 4 us; SH falls 2 us after each)."""
    table = measure.read_table(folder / "sh.txt", need=("v(ctia)", "v(hold)", "v(out)", "v(sh)"))
    t = table["time"]
    falls = measure.crossings(t, table["v(sh)"], 0.5 * np.max(table["v(sh)"]), False)
    if len(falls) != 7:
        raise BenchError(f"sh.sp: {len(falls)} SH falling edges, where 7 are needed")
    before = [measure.value_at(t, table["v(hold)"], f - 10e-9) for f in falls]
    after = [measure.value_at(t, table["v(hold)"], f + 0.3e-6) for f in falls]
    outs = [measure.value_at(t, table["v(out)"], f + 0.75e-6) for f in falls]
    holds = [measure.value_at(t, table["v(hold)"], f + 0.75e-6) for f in falls]
    g_buf, v_obuf = np.polyfit(holds, outs, 1)
    steps = [4e-6 + 3e-6 * k for k in range(6)]
    # the S/H and the buffer slew and ring a little on 0.2 V steps: each time constant is the 5% settling time
    # over ln 20 (they set how fast OUT follows between samples, not the held values)
    settle = lambda node, s: measure.step_response(t, table[node], s, s + 1.9e-6, tolerance=0.05)[1]  # noqa: E731
    tau_sh = float(np.median([settle("v(hold)", s) for s in steps])) / math.log(20.0)
    tau_buf = float(np.median([settle("v(out)", s) for s in steps])) / math.log(20.0)
    return before, [a - b for a, b in zip(after, before)], {"g_buf": float(g_buf), "v_obuf": float(v_obuf),
                                                            "tau_sh": tau_sh, "tau_buf": tau_buf}


def write_params(path, params, corner):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# channel_model parameters at corner {corner}, model bench run of {stamp}",
             "# written by houlux/model.py from block benches at that corner and the extracted core's capacitors;",
             "# do not edit by hand. SI units."]
    lines += [f"{name} {value:.10g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def stim_events(stim, vtest=0.40, vref=0.40, substep=0.5e-9, values=None):
    """Pin events for the model's bench from a benches/stim file (or a deck written alike): each logic edge at its
    midpoint, the photocurrent as a staircase whose steps hold the ramp's midpoint values (its charge exact), VREF
    from the file's `Vref_src vref_src 0 PWL(...)` if it has one (each edge at its midpoint, else `vref`), and a
    stop. `values` fills the file's {name} levels, as deck() does."""
    text = fill(Path(stim).read_text(), values)
    stop = re.search(r"(?m)^\.param tstop=(\S+)", text)
    if not stop:
        raise BenchError(f"{stim}: no tstop")
    events = [(0.0, "vtest", vtest)]
    found = re.search(r"(?m)^Vref_src vref_src 0 PWL\((.*)\)$", text)
    if found:
        words = [float(w) for w in found.group(1).split()]
        if len(words) < 2 or len(words) % 2:
            raise BenchError(f"{stim}: the VREF PWL can't be read")
        points = list(zip(words[0::2], words[1::2]))
        events.append((0.0, "vref", points[0][1]))
        events += [(0.5 * (t0 + t1), "vref", v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]
    else:
        events.append((0.0, "vref", vref))
    for pin in ("rst", "lowg", "sh", "test"):
        found = re.search(rf"(?m)^V{pin}_drv {pin}_drv 0 PWL\((.*)\)$", text)
        if not found:
            raise BenchError(f"{stim}: no PWL for {pin}")
        words = found.group(1).split()
        points = [(float(words[k]), 0 if words[k + 1] == "0" else 1) for k in range(0, len(words), 2)]
        events.append((0.0, pin, points[0][1]))
        for (t0, l0), (t1, l1) in zip(points, points[1:]):
            if l1 != l0:
                events.append((0.5 * (t0 + t1), pin, l1))
    found = re.search(r"(?m)^Ipd_src pd_src 0 PWL\((.*)\)$", text)
    if not found:
        raise BenchError(f"{stim}: no photocurrent PWL")
    words = [float(w) for w in found.group(1).split()]
    points = list(zip(words[0::2], words[1::2]))
    events.append((0.0, "ipd", points[0][1]))
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if i1 == i0:
            continue
        n = max(1, round((t1 - t0) / substep))
        for k in range(n):
            events.append((t0 + k * (t1 - t0) / n, "ipd", i0 + (k + 0.5) / n * (i1 - i0)))
        events.append((t1, "ipd", i1))
    events.append((float(stop.group(1)), "stop", 0))
    events.sort(key=lambda e: e[0])
    return events


def run_model(folder, params_file, events, seed=1, noise=False, defines=(), table=True):
    """The model driven by `events` (Icarus; `defines` such as USE_POWER_PINS); returns its table (table=False:
    none, for a run whose OUT may have no valid level). A logic pin's value may be "x" or "z"."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "events.txt", "w") as out:
        for t, pin, value in events:
            out.write(f"{t * 1e9:.6f} {pin} {value if isinstance(value, str) else format(value, '.9g')}\n")
    sources = [ROOT / "rtl/channel_model.sv", ROOT / "benches/model/frames_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "frames_tb.vvp", *[f"-D{name}" for name in defines],
                               f"-Pframes_tb.PARAMS=\"{params_file}\"", f"-Pframes_tb.SEED={seed}",
                               f"-Pframes_tb.NOISE={int(noise)}", *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    before = cpu_seconds()
    ran = subprocess.run(["vvp", "-n", "frames_tb.vvp"], cwd=folder, capture_output=True, text=True)
    print(f"* cpu {folder.name}: {cpu_seconds() - before:.1f} s")
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"(?i)fatal|error", ran.stdout + ran.stderr):
        raise BenchError(f"the model's run failed: {(ran.stdout + ran.stderr).strip()[-500:]}")
    if not table:
        return None
    return measure.read_table(folder / "model.txt", need=("v(out)", "v(rst)", "v(sh)", "v(lowg)"))


def pulse_gains(found):
    """{range: (charge, result)} of the one pulse frame of each range."""
    gains = {}
    for frame in found:
        if frame.kind == "pulse":
            if frame.range in gains:
                raise BenchError(f"two {frame.range}-gain pulse frames, where the function frames have one")
            gains[frame.range] = (frame.charge, frame.result)
    if set(gains) != {"high", "low"}:
        raise BenchError(f"pulse frames found in {sorted(gains)}, where high and low are needed")
    return gains


def signoff_env():
    """The command bench's environment: header, netlist, folder and corner."""
    env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD")}
    if missing := [name for name, value in env.items() if not value]:
        raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set: run as a signoff command bench")
    if not shutil.which("iverilog") or not shutil.which("vvp") or not shutil.which("ngspice"):
        raise BenchError("ngspice, iverilog and vvp are needed")
    return (Path(env["HEADER"]).resolve(), Path(env["NETLIST"]).resolve(), Path(env["DIR"]).resolve(),
            env["CORNER"], float(env["VDD"]))


def make_params(header, netlist, work, corner, vdd):
    """The parameter step: the block benches at this corner and the netlist's capacitors; writes
    work/channel_model.params and returns (params, its path)."""
    params = {"vdd": vdd}
    runs = {}
    for name in ("noise", "ac", "steps", "sh"):
        runs[name] = ngspice(deck(ROOT / f"benches/model/{name}.sp", header, netlist, work / name))
    params |= steps_parameters(work / "steps", runs["steps"])
    par = feedback_parasitics(netlist.read_text())
    c_unit = params["c_unit"]
    params["units_low"] = UNITS_LOW
    params["c_par_high"], params["c_par_low"] = par["c_par_high"], par["c_par_low"]
    params["c_test"] = c_unit + par["c_test_par"]
    params["c_y"] = par["c_y"]
    units_h = hold_units(netlist.read_text())
    for name, level in AC_LEVELS.items():  # a servo that settled elsewhere measures another circuit
        if abs(printed(runs["ac"], f"ctia_dc_{name}") - level) > 1e-3:
            raise BenchError(f"ac.sp: channel {name}'s CTIA settled at {printed(runs['ac'], f'ctia_dc_{name}'):.4f} V, "
                             f"not at its servo's {level} V")
    gains = [printed(runs["ac"], f"a_ota_{n}") for n in "abc"]
    params["a_ota"] = len(gains) / sum(1.0 / g for g in gains)  # the mean of 1/A over the injection's span
    params["c_in_high"] = printed(runs["ac"], "c_sum_h") - (c_unit + par["c_par_high"])
    params["c_in_low"] = printed(runs["ac"], "c_sum_l") - (UNITS_LOW * c_unit + par["c_par_low"])
    params |= vref_parameters(runs["noise"])
    params["q_lowg_fall"], params["q_lowg_rise"] = lowg_charges(params, params.pop("lowg_levels"))
    before, pedestals, buffer = sh_parameters(work / "sh")
    x = np.asarray(before) - params["v_ref0"]
    params["ped2"], params["ped1"], params["ped0"] = (float(c) for c in np.polyfit(x, pedestals, 2))
    params |= buffer
    kt_ch = K_BOLTZMANN * printed(runs["noise"], "tkelvin") / (units_h * c_unit)
    params["sigma_high"] = math.sqrt(printed(runs["noise"], "vn_out_high") ** 2 + kt_ch)
    params["sigma_low"] = math.sqrt(printed(runs["noise"], "vn_out_low") ** 2 + kt_ch)
    params["trim"] = 3  # benches/fixture.sp and the decks above: TRIM 3
    params["step_ns"] = STEP_NS
    if not all(math.isfinite(v) for v in params.values()):
        raise BenchError(f"a parameter is not a number: {params}")
    params_file = work / "channel_model.params"
    write_params(params_file, params, corner)
    return params, params_file


def vref_parameters(log):
    """The CTIA's gain from VREF with the gate open (benches/model/noise.sp, 10 kHz): its magnitude. The OTA's loop
    gain at 10 kHz (~130 in high gain) leaves a phase of ~0.01 rad and moves the magnitude by ~3e-5; a larger phase
    would mean that the DC hold or a leak acts at that frequency, and fails."""
    found = {}
    for rng in ("high", "low"):
        real, imag = printed(log, f"g_vref_{rng}"), printed(log, f"g_vref_{rng}_imag")
        if not 1.0 < real < 100.0 or abs(imag) > 0.03 * real:
            raise BenchError(f"noise.sp: the {rng}-gain VREF gain {real:g} (imaginary part {imag:g}) is not a "
                             "charge amplifier's")
        found[f"g_vref_{rng}"] = math.hypot(real, imag)
    return found


def read_params(path):
    """{name: (value, as printed)} of a parameter file; a line that can't be read fails."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            found[words[0]] = (float(words[1]), words[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: can't read '{line}'") from None
    if not found:
        raise BenchError(f"{path} holds no parameter")
    return found


# The parameter check's tolerances, each from the parameter's effect on OUT and far below the model's 1% budget:
# a gain term to the change that moves the gain it sets by 1e-4; a level to 20 uV at OUT; a switch charge, a time
# constant or a noise figure to 1% of itself (they set the LOWG edges' few-mV moves, the settling inside windows of
# at least 8 time constants, and the samples' spread); counts and settings exactly. Another CPU or ngspice build
# moves the last digits of a fitted time constant or charge by ~0.1% (tau_l, q_lowg_fall); a change to a circuit,
# the layout or a bench moves some parameter past its tolerance (a bank of 20 working units of 21 moves g_vref_low
# by ~2%).
GAIN, LEVEL, RELATIVE, EXACT = "gain term: 1e-4 of the gain it sets", "level: 20 uV at OUT", "1% of itself", "exact"
TOLERANCE_KIND = {
    "vdd": LEVEL, "v_ref0": LEVEL, "v_reset": LEVEL, "v_start_high": LEVEL, "v_start_low": LEVEL, "v_obuf": LEVEL,
    "ped0": LEVEL, "ped2": LEVEL, "ctia_max": LEVEL, "ctia_min": LEVEL, "out_max": LEVEL, "out_min": LEVEL,
    "c_unit": GAIN, "c_par_high": GAIN, "c_par_low": GAIN, "c_in_high": GAIN, "c_in_low": GAIN, "a_ota": GAIN,
    "c_test": GAIN, "g_vref_high": GAIN, "g_vref_low": GAIN, "g_buf": GAIN, "ped1": GAIN,
    "tau_h": RELATIVE, "tau_l": RELATIVE, "tau_r": RELATIVE, "tau_sh": RELATIVE, "tau_buf": RELATIVE,
    "q_lowg_fall": RELATIVE, "q_lowg_rise": RELATIVE, "c_y": RELATIVE, "sigma_high": RELATIVE, "sigma_low": RELATIVE,
    "units_low": EXACT, "trim": EXACT, "step_ns": EXACT,
}
GAIN_REL = 1e-4
LEVEL_V = 20e-6
SPAN_V = 1.2  # the CTIA's span from v_ref0 over which the pedestal's curvature acts (to the top of the swing)


def tolerances(p):
    """{name: absolute tolerance} of each parameter of TOLERANCE_KIND, from the committed values p {name: value}."""
    high, low = c_eff(p, False), c_eff(p, True)
    cf_h, cf_l = p["c_unit"] + p["c_par_high"], p["units_low"] * p["c_unit"] + p["c_par_low"]
    a = p["a_ota"]
    gain = {
        "c_unit": GAIN_REL * p["c_unit"],  # both ranges' C_f are units of it
        "c_par_high": GAIN_REL * high,  # high gain's C_eff
        "c_par_low": GAIN_REL * low,
        "c_in_high": GAIN_REL * high * a,  # through (C_f + C_in) / A
        "c_in_low": GAIN_REL * low * a,
        # through (C_f + C_in) / A, the smaller of the two ranges' tolerances
        "a_ota": GAIN_REL * a * min(high * a / (cf_h + p["c_in_high"]), low * a / (cf_l + p["c_in_low"])),
        "c_test": GAIN_REL * abs(p["c_test"]),  # the injected charge
        "g_vref_high": GAIN_REL * abs(p["g_vref_high"]),  # dOUT/dVREF with the gate open
        "g_vref_low": GAIN_REL * abs(p["g_vref_low"]),
        "g_buf": GAIN_REL * abs(p["g_buf"]),  # OUT's gain from the hold node
        "ped1": GAIN_REL,  # the S/H's gain is 1 + ped1
    }
    found = {}
    for name, kind in TOLERANCE_KIND.items():
        if kind == GAIN:
            found[name] = gain[name]
        elif kind == LEVEL:
            found[name] = LEVEL_V / SPAN_V ** 2 if name == "ped2" else LEVEL_V  # ped2: 20 uV at the span's end
        elif kind == RELATIVE:
            found[name] = 0.01 * abs(p[name])
        else:
            found[name] = 0.0
    return found


def param_differences(committed, fresh):
    """The parameters whose fresh value differs from the committed one by more than its tolerance (tolerances()),
    or that only one side has, or that have no tolerance: a line naming each, with both values, the difference and
    the tolerance."""
    lines = []
    values = {name: value for name, (value, _) in committed.items()}
    try:
        allowed = tolerances(values)
    except (KeyError, ZeroDivisionError) as error:
        return [f"the committed file can't set the tolerances: no usable {error}"]
    for name in sorted(set(committed) | set(fresh)):
        if name not in fresh or name not in committed:
            lines.append(f"{name}: only in the {'committed' if name in committed else 'fresh'} file")
            continue
        if name not in allowed:
            lines.append(f"{name}: no tolerance for it in houlux/model.py (TOLERANCE_KIND)")
            continue
        (old, text), (new, _) = committed[name], fresh[name]
        if abs(new - old) > allowed[name] * (1.0 + 1e-9):
            lines.append(f"{name}: committed {text}, this run {new:.10g}: differs by {new - old:+.4g}, tolerance "
                         f"{allowed[name]:.3g} ({TOLERANCE_KIND[name]})")
    return lines


VREF_STEP = 0.010  # benches/model/gate.sp: VREF 0.40 -> 0.41 V between the samples of its first two gates
LOWG_FALL, LOWG_RISE = 21.5e-6, 30.5e-6  # gate.sp: LOWG's edges with the gate open (third and fourth gates)


FULL_SWING = 0.9  # gate.sp's last two gates: the CTIA's move, V (0.9 of the specification's 1.0 V swing)
PULSE, PD_EDGE = 2e-6, 10e-9  # their photocurrent pulses: length and edges (the charge is a trapezoid's)


def full_swing_currents(p):
    """gate.sp's i_full_high and i_full_low: the currents whose 2 us pulses move the CTIA by FULL_SWING in each
    range, by the model's effective feedback capacitances at this corner."""
    return {"i_full_high": FULL_SWING * c_eff(p, False) / (PULSE - PD_EDGE),
            "i_full_low": FULL_SWING * c_eff(p, True) / (PULSE - PD_EDGE)}


def gate_comparison(header, netlist, work, params_file, params):
    """benches/model/gate.sp on the transistors and the model, with the same stimuli: a +10 mV VREF step between
    the samples of a high-gain and of a low-gain gate (dOUT/dVREF of each); a low-gain gate charged to ~0.19 V in
    which LOWG falls after sample 1 with RST low, then 20 fC in high gain; a high-gain gate charged to ~0.1 V in
    which LOWG rises after sample 1, then 0.4 pC in low gain; a high-gain and a low-gain gate whose charge moves the
    CTIA by 0.9 V. Returns the figures: the gains and the worse range's error in percent, the CDS results of the
    LOWG gates and the model's error in mV (and the worse edge's), the CTIA's move across each edge, and the
    full-swing results and the worse range's error in percent. The model must warn of both LOWG edges, and of no
    charge past its swing."""
    currents = full_swing_currents(params)
    ngspice(deck(ROOT / "benches/model/gate.sp", header, netlist, work / "gate", values=currents))
    need = ("v(out)", "v(rst)", "v(sh)", "v(lowg)", "v(xchan.ctia)")
    tran = measure.read_table(work / "gate/gate.txt", need=need + ("i(vpd_meter)",))
    model = run_model(work / "gate_model", params_file, stim_events(ROOT / "benches/model/gate.sp", values=currents))
    log = (work / "gate_model/vvp.log").read_text()
    if "LOWG falls" not in log or "LOWG rises" not in log:
        raise BenchError("the model did not warn of both LOWG edges with RST low in gate.sp")
    if "past its swing" in log:
        raise BenchError("the model warned of a charge past its swing in gate.sp, whose charges stay inside it")
    results = {}
    for name, table in (("tran", tran), ("model", model)):
        found = measure.frames(table)
        if len(found) != 6:
            raise BenchError(f"gate.sp: {len(found)} gates on the {name} side, where 6 are needed")
        t, ctia = table["time"], table["v(xchan.ctia)"]
        move = lambda edge: measure.value_at(t, ctia, edge + 0.45e-6) - measure.value_at(t, ctia, edge - 0.05e-6)  # noqa: E731
        results[name] = {"high": found[0].result / VREF_STEP, "low": found[1].result / VREF_STEP,
                         "fall": found[2].result, "rise": found[3].result,
                         "fall_move": move(LOWG_FALL), "rise_move": move(LOWG_RISE),
                         "full_high": found[4].result, "full_low": found[5].result}
        if found[4].low_gain or not found[5].low_gain:
            raise BenchError(f"gate.sp: the full-swing gates on the {name} side are not high then low gain")
    figures, worst = {}, 0.0
    for rng in ("high", "low"):
        g_tran, g_model = results["tran"][rng], results["model"][rng]
        figures[f"vref_gain_{rng}_tran"] = g_tran
        figures[f"vref_gain_{rng}_model"] = g_model
        worst = max(worst, abs(100.0 * (g_model / g_tran - 1.0)))
    figures["vref_step_err_pct"] = worst
    for edge in ("fall", "rise"):
        figures[f"lowg_{edge}_move_tran_mv"] = results["tran"][f"{edge}_move"] * 1e3
        figures[f"lowg_{edge}_move_model_mv"] = results["model"][f"{edge}_move"] * 1e3
        figures[f"lowg_{edge}_tran_mv"] = results["tran"][edge] * 1e3
        figures[f"lowg_{edge}_model_mv"] = results["model"][edge] * 1e3
        figures[f"lowg_{edge}_err_mv"] = (results["model"][edge] - results["tran"][edge]) * 1e3
    figures["lowg_err_mv"] = max(abs(figures["lowg_fall_err_mv"]), abs(figures["lowg_rise_err_mv"]))
    worst = 0.0
    for rng in ("high", "low"):
        v_tran, v_model = results["tran"][f"full_{rng}"], results["model"][f"full_{rng}"]
        figures[f"full_swing_{rng}_tran_mv"] = v_tran * 1e3
        figures[f"full_swing_{rng}_model_mv"] = v_model * 1e3
        worst = max(worst, abs(100.0 * (v_model / v_tran - 1.0)))
    figures["full_swing_err_pct"] = worst
    return figures


def main():
    header, netlist, work, corner, vdd = signoff_env()

    # ---- block benches at this corner
    params, params_file = make_params(header, netlist, work, corner, vdd)

    # ---- the function frames on the transistors and on the model
    ngspice(deck(ROOT / "benches/function.sp", header, netlist, work / "function"))
    tran = measure.read_table(work / "function/function.txt", need=("v(out)", "v(rst)", "v(sh)", "v(lowg)", "i(vpd_meter)"))
    found_tran = measure.frames(tran, ipd="i(vpd_meter)")
    model = run_model(work / "model", params_file, stim_events(ROOT / "benches/stim/function.sp"))
    found_model = measure.frames(model)
    if [(f.kind, f.range) for f in found_model] != [("dark" if f.kind == "pulse" else f.kind, f.range) for f in found_tran]:
        raise BenchError("the model's frames are not the transistors' frames")
    measure.check_signs(found_tran)
    if "LOWG" in (work / "model/vvp.log").read_text():
        raise BenchError("the model warned of a LOWG edge in the function frames, which change the range in reset")
    if "past its swing" in (work / "model/vvp.log").read_text():
        raise BenchError("the model warned of a charge past its swing in the function frames, which stay inside it")
    p = params
    figures = {"c_unit_ff": p["c_unit"] * 1e15, "c_par_high_ff": p["c_par_high"] * 1e15,
               "c_par_low_ff": p["c_par_low"] * 1e15, "c_in_high_pf": p["c_in_high"] * 1e12,
               "a_ota_db": 20 * math.log10(p["a_ota"]), "g_vref_high": p["g_vref_high"],
               "g_vref_low": p["g_vref_low"], "tau_h_ns": p["tau_h"] * 1e9, "tau_l_ns": p["tau_l"] * 1e9,
               "tau_r_ns": p["tau_r"] * 1e9, "ped_slope_ppm": p["ped1"] * 1e6, "g_buf": p["g_buf"],
               "v_obuf_mv": p["v_obuf"] * 1e3, "sigma_high_uv": p["sigma_high"] * 1e6,
               "sigma_low_uv": p["sigma_low"] * 1e6, "ctia_max_v": p["ctia_max"], "ctia_min_v": p["ctia_min"],
               "out_max_v": p["out_max"], "out_min_v": p["out_min"],
               "swing_above_reset_v": p["ctia_max"] - p["v_reset"]}
    pulse_gains(found_tran)  # one pulse frame in each range, as the function frames have
    worst = 0.0
    for tran_frame, model_frame in zip(found_tran, found_model):
        if tran_frame.kind != "pulse":
            continue
        if abs(model_frame.start - tran_frame.start) > 50e-9:
            raise BenchError(f"the model's gate at {model_frame.start * 1e6:.3f} us is not the transistors' "
                             f"({tran_frame.start * 1e6:.3f} us)")
        rng, charge = tran_frame.range, tran_frame.charge
        g_tran, g_model = tran_frame.result / charge, model_frame.result / charge
        err = 100.0 * (g_model / g_tran - 1.0)
        figures[f"gain_{rng}_tran_v_per_pc"] = g_tran * 1e-12
        figures[f"gain_{rng}_model_v_per_pc"] = g_model * 1e-12
        figures[f"gain_err_{rng}_pct"] = err
        worst = max(worst, abs(err))
    figures["ratio_model"] = params_ratio(params)
    figures["gain_err_pct"] = worst

    # ---- VREF steps, LOWG edges and charges near full swing inside the gate, on the transistors and on the model
    figures |= gate_comparison(header, netlist, work, params_file, params)
    measure.print_figures(figures)


def params_main(argv):
    """`params [--against FILE]`: the parameter step alone; with --against, a difference from FILE fails."""
    against = None
    if argv[:1] == ["--against"] and len(argv) == 2:
        against = Path(argv[1])
    elif argv:
        raise BenchError(f"usage: python3 -m houlux.model params [--against FILE], not {' '.join(argv)}")
    header, netlist, work, corner, vdd = signoff_env()
    _, params_file = make_params(header, netlist, work, corner, vdd)
    print(f"model parameters at {corner}: {params_file}")
    if against:
        differ = param_differences(read_params(against), read_params(params_file))
        if differ:
            raise BenchError(f"the parameters made at {corner} differ from {against} beyond their tolerances, which "
                             "lie far below any CPU's or ngspice build's last digits: a circuit, the layout or a bench "
                             "has changed the channel. Find the change that moved them and judge it before making the "
                             "file again (make model-params):\n  " + "\n  ".join(differ))
        print(f"model parameters at {corner}: equal to {against} within each parameter's tolerance")


def params_ratio(p):
    """The model's own range ratio, C_f,eff(low) / C_f,eff(high), as rtl/channel_model.sv's ideal_ratio()."""
    return c_eff(p, True) / c_eff(p, False)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["params"]:
            params_main(sys.argv[2:])
        else:
            main()
    except (BenchError, measure.WaveformError, OSError) as error:
        sys.exit(f"houlux.model: {error}")
