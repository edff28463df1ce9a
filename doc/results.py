"""Writes the results table of README.md from one sign-off run.

    python3 doc/results.py RUN_FOLDER "NAME OF THE RUN"

RUN_FOLDER is the out folder of `signoff run signoff/houlux.toml` (build/signoff/houlux): its spec/values.csv
(every figure at every corner) and report.json (each row's verdict). The limits come from the locked
signoff/houlux.limits.toml; the pending reasons from signoff/pending. The table replaces what stands between the
two marker lines in README.md. It also writes doc/datasheet.md's electrical characteristics (from what each bench
printed at each corner of the same run) and its trim table (paces from benches/frames.py, power from doc/trim.md),
doc/trim.csv for the plot, and doc/benches.md's table of each bench's time in the run. Generated text: rerun this after a sign-off run and commit it with the run's files.
"""

import csv
import re
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: begin (doc/results.py) -->", "<!-- results: end -->"
# what each bench simulates, where it is not the whole channel with the extracted core
NETLIST = {"stability": "schematic", "model": "model vs extracted", "sequencer": "RTL (Icarus)",
           "flow": "routed (OpenROAD)"}
# rows whose bench runs both netlists, by row
ROW_NETLIST = {"pm_booster_schematic": "schematic", "pm_booster_extracted": "extracted",
               "pm_booster_schematic_trim07": "schematic", "pm_booster_extracted_trim07": "extracted"}
CPU_BEGIN, CPU_END = "<!-- cpu: begin (doc/results.py) -->", "<!-- cpu: end -->"


def limit(row):
    parts = [f"<= {row['max']:g}" if "max" in row else "", f">= {row['min']:g}" if "min" in row else ""]
    return " and ".join(p for p in parts if p) + f" {row.get('unit', '')}"


def pending_reasons():
    reasons = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, why = line.partition(" ")
            reasons[key] = why.strip()
    return reasons


def table(folder, run):
    rows = tomllib.loads((ROOT / "signoff/houlux.limits.toml").read_text())["spec"]
    rows += tomllib.loads((ROOT / "signoff/houlux.toml").read_text()).get("spec", [])  # the project's own rows
    values = {}
    with open(Path(folder, "spec/values.csv")) as f:
        for entry in csv.DictReader(f):
            values.setdefault(entry["row"], []).append(entry)
    items = {item["name"]: item for item in json.loads(Path(folder, "report.json").read_text())["checks"]["spec"]["items"]}
    pending = pending_reasons()
    lines = [f"Figures from {run}. Netlist: \"extracted\" rows ran the whole channel with the drawn core "
             "(layout/core.py) extracted by Magic (capacitance) and the S/H, buffer and bias mirror as schematics; "
             "\"schematic\" rows ran schematics only (the stability bench breaks the OTA loop inside the core, so it "
             "wires the schematic OTA, bank and test unit; the boosters bench runs each booster's loop on both the "
             "schematic and the extracted core, one row each); model_agreement compares the real-number model with the "
             "extracted channel; the logic rows judge the sequencer's RTL in Icarus and its routed layout at the "
             "flow's slow and fast corners, once (shown under tt). The noise figure is a .noise estimate; rows with mismatch "
             "samples show their worst sample; a row held at one corner with another supply shows it in that "
             "corner's column (linearity_ff_lowv: ff_hot at 1.71 V); the TRIM 7 rows ran at TRIM 7, the *_trim07 rows at "
             "TRIM 0 and 7 (each column the worse of the two), the others at TRIM 3 (TRIM 0 where named). OUT is "
             "loaded by the fixture's ADC, a sampling switch onto 2 pF, emptied and reconnected at the ADC's limit "
             "(benches/fixture.sp). Met: within the limit at every corner that "
             "ran; pending: listed in signoff/pending, with its reason.", "",
             "| row | limit | " + " | ".join(("tt", "ss_cold", "ss_hot", "ff_hot")) + " | netlist | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = {}  # corner: its worst value (over mismatch samples, where the row has them)
        for entry in values.get(row["name"], []):
            if entry["value"] in ("", "nan"):
                continue
            corner, value = entry["where"].split()[0], float(entry["value"])
            worse = max if "max" in row else min
            found[corner] = worse(found.get(corner, value), value)
        cells = [f"{found[c]:.4g}" if c in found else "-" for c in ("tt", "ss_cold", "ss_hot", "ff_hot")]
        status = items.get(row["name"], {}).get("status", "not run")
        key = f"houlux:spec:{row['name']}"
        if row.get("stretch"):
            got = [float(c) for c in cells if c != "-"]
            ok = got and all(row.get("min", -1e99) <= v <= row.get("max", 1e99) for v in got)
            word = "stretch (gates nothing): " + ("met" if ok else "not met")
        elif status == "pass":
            word = "met"
        elif key in pending:
            word = "pending: " + pending[key]
        else:
            word = "FAILED"
        bench = row["figure"].split(".")[0]
        netlist = "-" if not found else ROW_NETLIST.get(row["name"], NETLIST.get(bench, "extracted"))
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {netlist} | {word} |")
    return "\n".join(lines)


FIGURE = re.compile(r"(?m)^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot")


def printed(folder, bench, at=""):
    """{corner: {figure: value}} of what a bench printed at each corner of a run (its deck's, post-script's or
    command's log); runs at a temperature of the row's own keep their corner's name; with `at` (a run folder's
    suffix, "_trim_7"), only the runs at that setting; mismatch samples and other supplies are left out (the
    rows' table has them)."""
    found = {}
    for run in sorted(Path(folder, "spec", bench).glob("*")):
        name = run.name.replace("_temp_85", "")
        if at:
            if not name.endswith(at):
                continue
            name = name[: -len(at)]
        if name not in CORNER_ORDER:
            continue
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).is_file():
                figures |= {k: float(v) for k, v in FIGURE.findall((run / log).read_text(errors="replace"))}
        found[name] = figures
    return found


def samples_worst(folder, bench, figure):
    values = []
    for run in Path(folder, "spec", bench).glob("tt_sample_*"):
        values += [float(v) for k, v in FIGURE.findall((run / "run.log").read_text(errors="replace")) if k == figure]
    return max(values) if values else None


# datasheet rows: label, bench, figure, scale, unit, what ran (and the run folders' suffix of an `at` setting)
SHEET = [
    ("Charge gain, high gain", "model", "gain_high_tran_v_per_pc", 1, "V/pC", "extracted (model bench's transistor run)"),
    ("Charge gain, low gain", "model", "gain_low_tran_v_per_pc", 1, "V/pC", "extracted (model bench's transistor run)"),
    ("MIM unit C_unit (kit model at the corner)", "model", "c_unit_ff", 1, "fF", "kit model"),
    ("Charge gain against Q / (n C_unit), worse range", "function", "gain_err_pct", 1, "%", "extracted"),
    ("Range ratio from injection, D_high / D_low (VTEST 0.40 V)", "ratio", "inj", 1, "", "extracted"),
    ("Range ratio from light slopes (25% and 75% of full scale)", "ratio", "slope", 1, "", "extracted"),
    ("Ratio match, injection against light", "ratio", "match_err_pct", 1, "%", "extracted"),
    ("Ratio match at VTEST 0.20 V", "ratio_vtest020", "match_err_pct", 1, "%", "extracted"),
    ("Ratio match at TRIM 0, pace 2", "ratio_trim0", "match_err_pct", 1, "%", "extracted"),
    ("Ratio match at TRIM 7, pace 0", "ratio", "match_err_pct", 1, "%", "extracted", "_trim_7"),
    ("Charge gain against Q / (n C_unit) at TRIM 7, worse range", "function", "gain_err_pct", 1, "%", "extracted",
     "_trim_7"),
    ("Low-gain linearity, 50 nA to 1 uA x 2 us", "linearity", "err_pct", 1, "% of 1 V", "extracted"),
    ("Low-gain linearity, 0.2 to 4 uA x 0.5 us (TRIM 7)", "linearity_fast", "err_pct", 1, "% of 1 V", "extracted"),
    ("Linear swing above reset (1.71 V, -20 C)", "swing", "linear_v", 1, "V", "extracted"),
    ("Input-referred noise, high gain, 85 C", "noise", "electrons", 1, "e- rms", "extracted, .noise"),
    ("High-gain loop time constant tau_h (0.4 V step)", "model", "tau_h_ns", 1, "ns", "extracted"),
    ("Phase margin, reset loop", "stability", "pm_reset_deg", 1, "deg", "schematic"),
    ("Phase margin, high gain", "stability", "pm_high_deg", 1, "deg", "schematic"),
    ("Phase margin, low gain", "stability", "pm_low_deg", 1, "deg", "schematic"),
    ("Phase margin, buffer", "stability", "pm_buffer_deg", 1, "deg", "schematic"),
    ("Phase margin, gain boosters' loops (worse booster)", "boosters", "pm_booster_schematic_deg", 1, "deg", "schematic"),
    ("Phase margin, gain boosters' loops (worse booster)", "boosters", "pm_booster_extracted_deg", 1, "deg", "extracted"),
    ("Supply power, TRIM 3 (whole frames)", "power", "supply_uw", 1, "uW", "extracted"),
    ("Supply power, TRIM 0", "power", "supply_uw_trim0", 1, "uW", "extracted"),
    ("Supply power, TRIM 7", "power", "supply_uw_trim7", 1, "uW", "extracted"),
    ("Model against transistors, charge gain, worse range", "model", "gain_err_pct", 1, "%", "model vs extracted"),
    ("Model sample noise, high gain (at OUT)", "model", "sigma_high_uv", 1, "uV rms", "model (.noise + kT/C_h)"),
    ("Model sample noise, low gain (at OUT)", "model", "sigma_low_uv", 1, "uV rms", "model (.noise + kT/C_h)"),
]


def characteristics(folder, run):
    lines = [f"From {run}: least and greatest over the corners that ran (tt, ss_cold, ss_hot, ff_hot; the "
             "noise bench at 85 C; swing and power at their one corner), typical at tt. The reset offset is the worst "
             "of 30 mismatch samples at tt.", "",
             "| quantity | least | typical (tt) | greatest | unit | netlist |", "|---|---|---|---|---|---|"]
    for label, bench, figure, scale, unit, what, *at in SHEET:
        got = {c: f[figure] * scale for c, f in printed(folder, bench, *at).items() if figure in f}
        if not got:
            raise SystemExit(f"results.py: {bench} printed no {figure} in {folder}")
        if len(got) == 1:  # a row of one corner: its value under typical, with the corner where it is not tt
            (corner, value), = got.items()
            cells = ["-", f"{value:.4g}" + ("" if corner == "tt" else f" ({corner})"), "-"]
        else:
            cells = [f"{min(got.values()):.4g}", f"{got['tt']:.4g}" if "tt" in got else "-", f"{max(got.values()):.4g}"]
        lines.append(f"| {label} | {' | '.join(cells)} | {unit} | {what} |")
    worst = samples_worst(folder, "offset", "detector_mv")
    if worst is None:
        raise SystemExit(f"results.py: the offset bench printed no detector_mv in {folder}")
    lines.append(f"| Reset offset, \\|SUM - VREF\\|, worst of 30 samples | - | - | {worst:.3g} | mV | extracted |")
    logic = printed(folder, "sequencer").get("tt", {}) | printed(folder, "flow").get("tt", {})
    for label, figure, unit, what in (("Sequencer bench failures", "failures", "", "RTL (Icarus) around the model"),
                                      ("Unknown outputs after reset", "unknown_outputs", "", "RTL (Icarus)"),
                                      ("Sequencer setup slack, slow corner, 20 MHz, 5% derate", "setup_slack_ns", "ns", "routed (OpenROAD)"),
                                      ("Sequencer hold slack, fast corner", "hold_slack_ns", "ns", "routed (OpenROAD)"),
                                      ("Sequencer route violations", "route_violations", "", "routed (OpenROAD)")):
        if figure not in logic:
            raise SystemExit(f"results.py: no {figure} in {folder}")
        lines.append(f"| {label} | - | {logic[figure]:.4g} | - | {unit} | {what} |")
    spread = ROOT / "build/records/spread.csv"
    if spread.is_file():
        rows = [list(map(float, line.split(","))) for line in spread.read_text().splitlines()[1:] if line.strip()]
        errs = [100.0 * (r[3] / r[4] - 1.0) for r in rows]
        rms = (sum(e * e for e in errs) / len(errs)) ** 0.5
        lines.append(f"| Calibration: D_high / D_low against the model's ratio, {len(errs)} seeds, rms | - | {rms:.3g} "
                     f"| {max(abs(e) for e in errs):.3g} (worst) | % | model (make model-records) |")
    return "\n".join(lines)


def trim_table():
    """The trim table of the datasheet: pace from benches/frames.py, power from doc/trim.md's generated table."""
    sys.path.insert(0, str(ROOT))
    from benches.frames import PACE  # noqa: E402
    power = dict(re.findall(r"(?m)^\| (\d) \| [0-9.]+ \| \d \| ([0-9.]+) \|$", (ROOT / "doc/trim.md").read_text()))
    if len(power) != 8:
        raise SystemExit("results.py: doc/trim.md's table does not give the power at the eight codes")
    lines = ["| TRIM | IB_OTA (uA) | pace | tick (ns) | frame (us) | supply power (uW, tt, schematic) | high gain |",
             "|---|---|---|---|---|---|---|"]
    with open(ROOT / "doc/trim.csv", "w") as out:
        out.write("# generated by doc/results.py from benches/frames.py (pace) and doc/trim.md (power); do not edit\n")
        out.write("trim,ib_ota_ua,pace,supply_uw\n")
        for code in range(8):
            pace = PACE[code]
            lines.append(f"| {code} | {0.5 * (1 + code):g} | {pace} | {50 * 2 ** pace} | {8 * 2 ** pace} | {power[str(code)]} "
                         "| yes |")
            out.write(f"{code},{0.5 * (1 + code):g},{pace},{power[str(code)]}\n")
    over = [str(code) for code in range(8) if float(power[str(code)]) > 160.0]
    note = ("Codes above 160 uW (the power row's limit, which the specification sets at the default code, TRIM 3): "
            + (", ".join(f"TRIM {c} ({power[c]} uW)" for c in over) if over else "none") + ".")
    return "Power from doc/trim.md (`make trim-table`, tt, schematic, each code at its pace); doc/trim.csv holds the " \
           "same table for the plot. " + note + "\n\n" + "\n".join(lines)


def cpu_table(folder):
    """Each bench's and each planted fault's time in a sign-off run, from its run folders: a run's command file
    (X.log.cmd) is written as it starts and its log (X.log) as it ends. One ngspice thread a run, as many runs at
    once as the machine has cores, so a deck's time is close to its CPU time; the flow runs OpenROAD on several
    threads, so its CPU is larger than its time."""
    spent, runs = {}, {}
    for cmd in Path(folder).rglob("*.log.cmd"):
        log = cmd.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"results.py: {cmd} has no {log.name}: a run that did not end")
        part = cmd.relative_to(folder).parts
        key = "/".join(part[:2]) if part[0] in ("spec", "faults") else part[0]
        spent[key] = spent.get(key, 0.0) + max(0.0, log.stat().st_mtime - cmd.stat().st_mtime)
        if cmd.name in ("run.log.cmd", "command.log.cmd"):
            runs[key] = runs.get(key, 0) + 1
    if not spent:
        raise SystemExit(f"results.py: no run folders under {folder}")
    lines = ["| bench or fault | runs | minutes |", "|---|---|---|"]
    for key in sorted(spent, key=lambda k: -spent[k]):
        lines.append(f"| {key} | {runs.get(key, 0)} | {spent[key] / 60:.1f} |")
    lines.append(f"| all | {sum(runs.values())} | {sum(spent.values()) / 60:.1f} |")
    return "\n".join(lines)


def replace(text, name, body):
    begin, end = f"<!-- {name}: begin (doc/results.py) -->", f"<!-- {name}: end -->"
    if begin not in text or end not in text:
        raise SystemExit(f"results.py: no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + body + "\n" + end + tail


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(sys.argv[1], sys.argv[2]) + "\n" + END + tail)
    sheet = ROOT / "doc/datasheet.md"
    text = replace(sheet.read_text(), "characteristics", characteristics(sys.argv[1], sys.argv[2]))
    sheet.write_text(replace(text, "trim", trim_table()))
    benches = ROOT / "doc/benches.md"
    text = benches.read_text()
    if CPU_BEGIN not in text or CPU_END not in text:
        raise SystemExit("results.py: doc/benches.md has no cpu markers")
    head, rest = text.split(CPU_BEGIN, 1)
    _, tail = rest.split(CPU_END, 1)
    benches.write_text(head + CPU_BEGIN + "\n" + f"From {sys.argv[2]}.\n\n" + cpu_table(sys.argv[1]) + "\n" + CPU_END + tail)


if __name__ == "__main__":
    main()
