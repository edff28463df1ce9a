"""Writes the results table of README.md from one sign-off run.

    python3 doc/results.py RUN_FOLDER "NAME OF THE RUN"

RUN_FOLDER is the out folder of `signoff run signoff/houlux.toml` (build/signoff/houlux): its spec/values.csv
(every figure at every corner) and report.json (each row's verdict). The limits come from the locked
signoff/houlux.limits.toml; the pending reasons from signoff/pending. The table replaces what stands between the
two marker lines in README.md. Generated text: rerun this after a sign-off run and commit README.md with it.
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: begin (doc/results.py) -->", "<!-- results: end -->"
# what each bench simulates, where it is not the whole channel with the extracted core
NETLIST = {"stability": "schematic", "model": "model vs extracted", "sequencer": "RTL (Icarus)",
           "flow": "routed (OpenROAD)"}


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
             "wires the schematic OTA, bank and test unit); model_agreement compares the real-number model with the "
             "extracted channel; the logic rows judge the sequencer's RTL in Icarus and its routed layout at the "
             "flow's slow and fast corners, once (shown under tt). The noise figure is a .noise estimate; rows with mismatch "
             "samples show their worst sample; a row held at one corner with another supply shows it in that "
             "corner's column (linearity_ff_lowv: ff_hot at 1.71 V). Met: within the limit at every corner that "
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
        netlist = "-" if not found else NETLIST.get(bench, "extracted")
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {netlist} | {word} |")
    return "\n".join(lines)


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


if __name__ == "__main__":
    main()
