"""Model bench: the real-number model's parameters from block benches at one corner, and its agreement with the
transistors on each range's charge gain.

    python3 -m houlux.model            (a signoff command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)

At the corner that signoff gives, in $SIGNOFF_DIR, one ngspice run each (doc/model.md):
  benches/model/steps.sp   C_unit (one MIM unit), the CTIA's reset and start levels, tau_h, tau_l, tau_r
  benches/model/ac.sp      the OTA's open-loop gain in the drawn core (CTIA at 0.5, 0.65, 0.8 V), SUM's capacitance
  benches/model/noise.sp   each range's output noise (.noise, S/H tracking)
  benches/model/sh.sp      the S/H's pedestal against level, the buffer's gain, offset and settling
and the netlist's capacitors between SUM, the range node Y and OUT in the drawn core (the feedback parasitic).
It writes channel_model.params, then runs the function bench's frames on the transistors (benches/function.sp, as
the row's bench runs them) and on the model (Icarus, rtl/channel_model.sv with its noise off, driven by the same
stimuli), measures both tables alike (houlux.measure.frames) and prints each range's two charge gains and
gain_err_pct, the worse range's |model / transistors - 1| in percent. Every figure comes from a simulation run here,
at this corner; nothing is cached. Any failure exits non-zero.
"""

from __future__ import annotations

import datetime
import math
import os
import re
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
HOLD_UNITS = 5  # the S/H's C_h: five MIM units (circuits/sh.sp)
K_BOLTZMANN = 1.380649e-23
STEP_NS = 5.0  # the model's time step


class BenchError(RuntimeError):
    """A simulation that failed or printed less than it must."""


def deck(source, header, netlist, folder):
    """A runnable copy of a bench deck in `folder`: the corner's header and the cells' netlist first, the deck's
    own includes made absolute, and the includes of cells that the netlist holds dropped."""
    source = Path(source)
    lines = source.read_text().splitlines()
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


def ngspice(run_sp):
    """Runs a deck in its folder; returns its log. An error, an aborted run or a failed measure fails."""
    folder = run_sp.parent
    done = subprocess.run(["ngspice", "-b", run_sp.name], cwd=folder, capture_output=True, text=True)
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
    SUM); test unit: its bottom plate to SUM, beside the MIM unit."""
    caps = measure.subckt_capacitors(netlist_text, "core")
    if not caps:
        raise BenchError("the core in the netlist has no capacitors: not the extracted core")
    nets = {n for pair in caps for n in pair}
    if missing := {SUM, Y, OUT, TEST_PLATE} - nets:
        raise BenchError(f"the extracted core has no net {', '.join(sorted(missing))}")
    sum_out = measure.between(caps, {SUM}, {OUT})
    return {"c_par_high": sum_out + measure.between(caps, {SUM}, {Y}),
            "c_par_low": sum_out + measure.between(caps, {Y}, {OUT}),
            "c_test_par": measure.between(caps, {SUM}, {TEST_PLATE})}


def steps_parameters(folder, log):
    """Levels and time constants of the CTIA (benches/model/steps.sp's timing)."""
    table = measure.read_table(folder / "steps.txt", need=("v(xchan.ctia)", "v(vref)"))
    t, v = table["time"], table["v(xchan.ctia)"]
    at = lambda when: measure.value_at(t, v, when)  # noqa: E731
    return {
        "c_unit": printed(log, "cunit"),
        "v_ref0": measure.value_at(t, table["v(vref)"], 2.9e-6),
        "v_reset": at(2.9e-6),
        "v_start_high": at(5.9e-6),
        "tau_h": measure.time_constant(t, v, 6.0e-6, 11.9e-6),
        # the reset loop's fast settling (its ~1 mV doublet tail is left out): 5% settling over ln(20) = 3 tau
        "tau_r": measure.step_response(t, v, 12.0e-6, 14.9e-6, tolerance=0.05)[1] / math.log(20.0),
        "v_start_low": at(17.9e-6),
        "tau_l": measure.time_constant(t, v, 18.0e-6, 21.9e-6),
    }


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


def stim_events(stim, vtest=0.40, vref=0.40, substep=0.5e-9):
    """Pin events for the model's bench from a benches/stim file: each logic edge at its midpoint, the
    photocurrent as a staircase whose steps hold the ramp's midpoint values (its charge exact), and a stop."""
    text = Path(stim).read_text()
    stop = re.search(r"(?m)^\.param tstop=(\S+)", text)
    if not stop:
        raise BenchError(f"{stim}: no tstop")
    events = [(0.0, "vtest", vtest), (0.0, "vref", vref)]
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


def run_model(folder, params_file, events, seed=1, noise=False):
    """The model driven by `events` (Icarus); returns its table."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "events.txt", "w") as out:
        for t, pin, value in events:
            out.write(f"{t * 1e9:.6f} {pin} {value:.9g}\n")
    sources = [ROOT / "rtl/channel_model.sv", ROOT / "benches/model/frames_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "frames_tb.vvp",
                               f"-Pframes_tb.PARAMS=\"{params_file}\"", f"-Pframes_tb.SEED={seed}",
                               f"-Pframes_tb.NOISE={int(noise)}", *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    ran = subprocess.run(["vvp", "-n", "frames_tb.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"(?i)fatal|error", ran.stdout + ran.stderr):
        raise BenchError(f"the model's run failed: {(ran.stdout + ran.stderr).strip()[-500:]}")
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


def main():
    env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "CORNER")}
    if missing := [name for name, value in env.items() if not value]:
        raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set: run as a signoff command bench")
    if not shutil.which("iverilog") or not shutil.which("vvp") or not shutil.which("ngspice"):
        raise BenchError("ngspice, iverilog and vvp are needed")
    work = Path(env["DIR"]).resolve()
    header, netlist = Path(env["HEADER"]).resolve(), Path(env["NETLIST"]).resolve()

    # ---- block benches at this corner
    params = {"vdd": float(os.environ.get("SIGNOFF_VDD", "nan"))}
    runs = {}
    for name in ("noise", "ac", "steps", "sh"):
        runs[name] = ngspice(deck(ROOT / f"benches/model/{name}.sp", header, netlist, work / name))
    params |= steps_parameters(work / "steps", runs["steps"])
    par = feedback_parasitics(netlist.read_text())
    c_unit = params["c_unit"]
    params["units_low"] = UNITS_LOW
    params["c_par_high"], params["c_par_low"] = par["c_par_high"], par["c_par_low"]
    params["c_test"] = c_unit + par["c_test_par"]
    gains = [printed(runs["ac"], f"a_ota_{n}") for n in "abc"]
    params["a_ota"] = len(gains) / sum(1.0 / g for g in gains)  # the mean of 1/A over the injection's span
    params["c_in_high"] = printed(runs["ac"], "c_sum_h") - (c_unit + par["c_par_high"])
    params["c_in_low"] = printed(runs["ac"], "c_sum_l") - (UNITS_LOW * c_unit + par["c_par_low"])
    before, pedestals, buffer = sh_parameters(work / "sh")
    x = np.asarray(before) - params["v_ref0"]
    params["ped2"], params["ped1"], params["ped0"] = (float(c) for c in np.polyfit(x, pedestals, 2))
    params |= buffer
    kt_ch = K_BOLTZMANN * printed(runs["noise"], "tkelvin") / (HOLD_UNITS * c_unit)
    params["sigma_high"] = math.sqrt(printed(runs["noise"], "vn_out_high") ** 2 + kt_ch)
    params["sigma_low"] = math.sqrt(printed(runs["noise"], "vn_out_low") ** 2 + kt_ch)
    params["trim"] = 3  # benches/fixture.sp and the decks above: TRIM 3
    params["step_ns"] = STEP_NS
    if not all(math.isfinite(v) for v in params.values()):
        raise BenchError(f"a parameter is not a number: {params}")
    params_file = work / "channel_model.params"
    write_params(params_file, params, env["CORNER"])

    # ---- the function frames on the transistors and on the model
    ngspice(deck(ROOT / "benches/function.sp", header, netlist, work / "function"))
    tran = measure.read_table(work / "function/function.txt", need=("v(out)", "v(rst)", "v(sh)", "v(lowg)", "i(vpd_meter)"))
    found_tran = measure.frames(tran, ipd="i(vpd_meter)")
    model = run_model(work / "model", params_file, stim_events(ROOT / "benches/stim/function.sp"))
    found_model = measure.frames(model)
    if [(f.kind, f.range) for f in found_model] != [("dark" if f.kind == "pulse" else f.kind, f.range) for f in found_tran]:
        raise BenchError("the model's frames are not the transistors' frames")
    measure.check_signs(found_tran)
    p = params
    figures = {"c_unit_ff": p["c_unit"] * 1e15, "c_par_high_ff": p["c_par_high"] * 1e15,
               "c_par_low_ff": p["c_par_low"] * 1e15, "c_in_high_pf": p["c_in_high"] * 1e12,
               "a_ota_db": 20 * math.log10(p["a_ota"]), "tau_h_ns": p["tau_h"] * 1e9, "tau_l_ns": p["tau_l"] * 1e9,
               "tau_r_ns": p["tau_r"] * 1e9, "ped_slope_ppm": p["ped1"] * 1e6, "g_buf": p["g_buf"],
               "v_obuf_mv": p["v_obuf"] * 1e3, "sigma_high_uv": p["sigma_high"] * 1e6,
               "sigma_low_uv": p["sigma_low"] * 1e6}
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
    measure.print_figures(figures)


def params_ratio(p):
    """The model's own range ratio, C_f,eff(low) / C_f,eff(high), as rtl/channel_model.sv's ideal_ratio()."""
    def c_eff(cf, c_in):
        return cf + (cf + c_in) / p["a_ota"]
    return c_eff(p["units_low"] * p["c_unit"] + p["c_par_low"], p["c_in_low"]) / c_eff(p["c_unit"] + p["c_par_high"], p["c_in_high"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, OSError) as error:
        sys.exit(f"houlux.model: {error}")
