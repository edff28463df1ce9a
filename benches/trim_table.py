"""Supply power at each TRIM code, each at its own pace (make trim-table; not in CI).

For each pace of benches/frames.py's PACE table, writes the power bench's four whole frames (high gain 25 nA and
low gain 0.5 uA, alternately) stretched to that pace, and a deck of the whole channel (schematic: every block's
circuits/*.sp, with channel.sp's wire loads) that runs each code of that pace in turn; runs each deck at tt with
benches/blocks/run.sh (the kit's models, section by section); and writes the table of mean VDD power over the
frames, IBIAS included, into doc/trim.md between its trim-table markers. Decks, stimuli and logs stay under
build/trim/ and build/blocks/tt/. Any run that fails, or a figure that a run does not print, stops the script
with an error and leaves doc/trim.md as it was.
"""

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import frames  # noqa: E402

CORNER = "tt"
WORK = ROOT / "build" / "trim"
DOC = ROOT / "doc" / "trim.md"
BEGIN, END = "<!-- trim-table: begin (make trim-table) -->", "<!-- trim-table: end -->"
CELLS = ("channel", "core", "ota", "bank", "testunit", "sh", "buffer", "biasmirror")


def deck(pace, codes):
    lines = [f"power_pace{pace}: mean VDD power over four whole frames at pace {pace}, TRIM {', '.join(map(str, codes))}",
             f".include $ROOT/build/trim/stim_pace{pace}.sp",
             ".param trim=3",
             ".include $ROOT/benches/fixture.sp",
             "Xchan vdd 0 ibias trim0 trim1 trim2 vref vtest pd rst lowg sh test out channel"]
    lines += [f".include $ROOT/circuits/{cell}.sp" for cell in CELLS]
    lines += [".control", "set num_threads=1", "save v(vdd) i(vdd)",
              f"foreach code {' '.join(map(str, codes))}",
              "  alterparam trim=$code",
              "  reset",
              "  tran 2n $&tstop",
              "  let p = -v(vdd)*i(vdd)",
              f"  meas tran pavg avg p from={frames.START:g} to=$&tstop",
              "  let uw = pavg*1e6",
              "  echo supply_uw_trim$code = $&uw",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    by_pace = {}
    for code, pace in sorted(frames.PACE.items()):
        by_pace.setdefault(pace, []).append(code)
    power = {}
    for pace, codes in sorted(by_pace.items()):
        frames.power_pins(pace).write(f"stim_pace{pace}", frames.power_pins.__doc__, folder=WORK)
        name = f"power_pace{pace}"
        (WORK / f"{name}.sp").write_text(deck(pace, codes))
        print(f"== {name}: TRIM {codes} at {CORNER}", flush=True)
        run = subprocess.run([str(ROOT / "benches/blocks/run.sh"), CORNER, f"build/trim/{name}.sp"], cwd=ROOT,
                             capture_output=True, text=True)
        print(run.stdout + run.stderr, end="", flush=True)
        if run.returncode:
            sys.exit(f"trim_table: {name} failed")
        for code in codes:
            found = re.findall(rf"(?m)^supply_uw_trim{code} = (\S+)$", run.stdout)
            if len(found) != 1:
                sys.exit(f"trim_table: {name} printed {len(found)} supply_uw_trim{code} lines")
            power[code] = float(found[0])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rows = [f"Mean VDD power over four whole frames (high gain 25 nA and low gain 0.5 uA, alternately) at each code's "
            f"pace, IBIAS included: `make trim-table` of {when} on commit {commit or 'unknown'}, tt (1.80 V, 27 C), "
            "whole channel, schematic (every block from circuits/, channel.sp's wire loads).", "",
            "| TRIM | IB_OTA (uA) | pace | supply power (uW) |", "|---|---|---|---|"]
    rows += [f"| {code} | {0.5 * (1 + code):g} | {frames.PACE[code]} | {power[code]:.1f} |" for code in sorted(power)]
    text = DOC.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"trim_table: {DOC} must hold one '{BEGIN}' and one '{END}'")
    head, rest = text.split(BEGIN)
    DOC.write_text(head + BEGIN + "\n" + "\n".join(rows) + "\n" + END + rest.split(END, 1)[1])
    print("\n".join(rows))


if __name__ == "__main__":
    main()
