"""Booster bench: each gain booster's loop, broken at its output (Tian), on the schematic and the extracted core."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from houlux.model import BenchError, ngspice, printed

ROOT = Path(__file__).resolve().parent.parent
# booster output -> the NMOS cascode that it drives (drain, source): XM8 (booster 1) and XM9 (booster 2), ota.sp
BOOSTERS = {"b1": ("g", "f1"), "b2": ("OUT", "f2")}
# (name, RST, LOWG, DC path across unit 0, current out of SUM): the loops in reset and integrating in high and low
# gain, at the reset level (1 GH alone), at mid-scale (1 GOhm with 0.5 nA) and at the top of the swing, OUT 1.40 V
# (1 GOhm with 1 nA), as benches/stability.sp
CASES = (("reset", 1, 0, "1", "0"), ("high", 0, 0, "1", "0"), ("high_mid", 0, 0, "1G", "0.5n"),
         ("high_top", 0, 0, "1G", "1n"), ("low", 0, 1, "1", "0"), ("low_top", 0, 1, "1G", "1n"))
SCHEMATIC_CELLS = ("core.sp", "ota.sp", "bank.sp", "testunit.sp")


def subckts(text):
    """{name: (start, end)} line spans of each .subckt ... .ends in a netlist's lines."""
    spans, name, start = {}, None, 0
    lines = text.splitlines()
    for k, line in enumerate(lines):
        head = line.split()
        if head and head[0].lower() == ".subckt":
            name, start = head[1].lower(), k
        elif head and head[0].lower() == ".ends" and name:
            spans[name] = (start, k)
            name = None
    return spans


def broken(lines, gate, drain_source, probe):
    """The lines of one subckt with the MOS devices whose gate is `gate` and whose drain and source are the two
    nets `drain_source` moved onto the gate net `gate`_tian, and the Tian probe between the two nets (its voltage
    source from the cascode's side to the booster's side, its current source into the booster's side)."""
    out, hits = [], 0
    for line in lines:
        tok = line.split()
        if (len(tok) > 5 and tok[0][:1].upper() in "XM" and "fet" in line and tok[2] == gate
                and {tok[1], tok[3]} == set(drain_source)):
            tok[2] = gate + "_tian"
            line = " ".join(tok)
            hits += 1
        out.append(line)
    if not hits:
        raise BenchError(f"no cascode with gate {gate} between {drain_source[0]} and {drain_source[1]}")
    end = next(k for k in range(len(out) - 1, -1, -1) if out[k].split()[:1] and out[k].split()[0].lower() == ".ends")
    out[end:end] = [f"Vt{probe} {gate}_tian {gate} DC 0 AC 0", f"It{probe} 0 {gate} DC 0 AC 0"]
    return out, hits


def variant(netlist, kind):
    """The cells' netlist with both boosters' loops broken, and the path prefix of the nets and probes, for the
    extracted core (its nets carry the OTA's labels, xota_*) or the schematic core (circuits/)."""
    lines = netlist.splitlines()
    spans = subckts(netlist)
    if "core" not in spans:
        raise BenchError("the netlist holds no core")
    a, b = spans["core"]
    core = lines[a:b + 1]
    extracted = any(re.match(r"C\S*\s", line) for line in core)
    if kind == "extracted":
        if not extracted:
            raise BenchError("the core in the netlist has no capacitors: not the extracted core")
        for net, (d, s) in BOOSTERS.items():
            ds = tuple(n if n == "OUT" else f"xota_{n}" for n in (d, s))
            core, hits = broken(core, f"xota_{net}", ds, net)
        return "\n".join(lines[:a] + core + lines[b + 1:]), "xchan.xcore.", "xota_"
    # schematic: the core's cells from circuits/, the OTA's boosters broken inside the ota subckt
    keep = [line for k, line in enumerate(lines)
            if not any(spans[c][0] <= k <= spans[c][1] for c in ("core", "ota", "bank", "testunit") if c in spans)]
    cells = []
    for name in SCHEMATIC_CELLS:
        text = (ROOT / "circuits" / name).read_text().splitlines()
        if name == "ota.sp":
            for net, ds in BOOSTERS.items():
                text, hits = broken(text, net, ds, net)
        cells += text
    return "\n".join(keep + cells), "xchan.xcore.xota.", ""


def deck(kind, header, cells, trim):
    """One ngspice deck: the channel in the whole-channel fixture, each case's operating point, each booster's
    loop gain T from the two injections, its phase margin at |T| = 1."""
    _, prefix, net = kind
    body = ["* booster loops, " + kind[0], f".include {header}", f".include {cells}", f".param trim={trim}",
            ".param rstv=0 lowgv=0 rdc=1 idc=0",
            "Vrst_drv rst_drv 0 {rstv*vdd}", "Vlowg_drv lowg_drv 0 {lowgv*vdd}", "Vsh_drv sh_drv 0 {vdd}",
            "Vtest_drv test_drv 0 {vdd}", "Ipd_src pd_src 0 {idc}", f".include {ROOT / 'benches' / 'fixture.sp'}",
            "Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel",
            f".include {ROOT / 'circuits' / 'channel.sp'}",
            "Lhold pd lhold 1G", "Rhold lhold xchan.ctia {rdc}", ".control", "set num_threads=1"]
    for case, rst, lowg, rdc, idc in CASES:
        body += [f"alterparam rstv={rst}", f"alterparam lowgv={lowg}", f"alterparam rdc={rdc}",
                 f"alterparam idc={idc}", "reset"]
        for b in BOOSTERS:
            v, i, y = f"@v.{prefix}vt{b}[acmag]", f"@i.{prefix}it{b}[acmag]", f"{prefix}{net}{b}_tian"
            body += [f"alter {v}=1", "ac dec 40 1k 1G", "set pv = $curplot", f"alter {v}=0", f"alter {i}=1",
                     "ac dec 40 1k 1G", f"alter {i}=0",
                     f"let t = 1/({{$pv}}.v({y}) - i(v.{prefix}vt{b})) - 1",
                     "let tdb = db(t)", "let tph = 180/pi*cph(t)",
                     "meas ac fu when tdb=0 fall=last", "meas ac ph find tph when tdb=0 fall=last",
                     "meas ac dc_db find tdb at=1k",
                     "let pm = 180 + ph", "let fu_mhz = fu/1e6",
                     f'echo "pm_{case}_{b}_deg = $&pm"', f'echo "fu_{case}_{b}_mhz = $&fu_mhz"',
                     f'echo "t1k_{case}_{b}_db = $&dc_db"']
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def main():
    try:
        header, netlist, work = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise BenchError(f"no {missing} in the environment: run it as a signoff command bench") from None
    text = Path(netlist).read_text()
    trim = os.environ.get("SIGNOFF_TRIM", "3")  # the default code, or the run's own (signoff's at = {trim = ...})
    worst = {}
    for kind in ("schematic", "extracted"):
        cells, prefix, net = variant(text, kind)
        folder = Path(work) / kind
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.sp").write_text(cells + "\n")
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        run = folder / "run.sp"
        run.write_text(deck((kind, prefix, net), header, folder / "cells.sp", trim))
        log = ngspice(run)
        pms = {f"{c[0]}_{b}": printed(log, f"pm_{c[0]}_{b}_deg") for c in CASES for b in BOOSTERS}
        for name, pm in pms.items():
            print(f"pm_{kind}_{name}_deg = {pm:.2f}")
            print(f"fu_{kind}_{name}_mhz = {printed(log, f'fu_{name}_mhz'):.3f}")
        worst[kind] = min(pms.values())
    print(f"pm_booster_schematic_deg = {worst['schematic']:.2f}")
    print(f"pm_booster_extracted_deg = {worst['extracted']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"boosters: {err}", file=sys.stderr)
        sys.exit(1)
