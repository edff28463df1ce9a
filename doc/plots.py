"""Draws the datasheet's curves (doc/*.png) from one sign-off run.

    python3 doc/plots.py RUN_FOLDER

RUN_FOLDER is the out folder of `signoff run signoff/houlux.toml` (build/signoff/houlux). It reads the wrdata
tables that the function bench (tt) and the swing bench (ss_cold) left in their run folders, and draws:
  doc/frame_tt.png      the two function frames at tt: CTIA output, hold node and buffer output against time
  doc/swing_ss_cold.png the swing staircase at ss_cold: each step against the reference step, by level
Generated files: rerun after a sign-off run and commit the PNGs with it. Needs matplotlib (pip install matplotlib).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from houlux import measure  # noqa: E402

DOCS = Path(__file__).parent


def frame_plot(folder):
    data = measure.read_table(Path(folder, "spec/function/tt/function.txt"), need=("v(out)", "v(xchan.ctia)", "v(xchan.hold)"))
    t = data["time"] * 1e6
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot(t, data["v(xchan.ctia)"], label="CTIA output", lw=1)
    ax.plot(t, data["v(xchan.hold)"], label="hold node", lw=1)
    ax.plot(t, data["v(out)"], label="buffer output (ADC)", lw=1, ls="--")
    for frame in measure.frames(data, ipd="i(vpd_meter)"):
        for when in frame.sample_times:
            ax.axvline(when * 1e6, color="grey", lw=0.5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("function bench, tt, extracted core: high gain 25 nA x 2 us, then low gain 0.5 uA x 2 us", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOCS / "frame_tt.png")


def swing_plot(folder):
    data = measure.read_table(Path(folder, "spec/swing/ss_cold/swing.txt"), need=("v(out)",))
    (frame,) = measure.frames(data, samples=None)
    top, ref, steps = measure.swing(frame.samples)
    levels, deviation = np.array(steps).T
    fig, ax = plt.subplots(figsize=(7, 3.0), dpi=100)
    ax.plot(levels, deviation * 100, "o-", ms=3)
    ax.axhspan(-1, 1, color="green", alpha=0.1, label="within 1% of the reference step")
    ax.axvline(top, color="red", lw=1, label=f"linear swing {top:.3f} V")
    ax.set_xlabel("level above reset at the step's start (V)")
    ax.set_ylabel("step / reference - 1 (%)")
    ax.set_title(f"swing bench, ss_cold (1.71 V, -20 C), extracted core: packets of {ref * 1e3:.1f} mV", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOCS / "swing_ss_cold.png")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    frame_plot(sys.argv[1])
    swing_plot(sys.argv[1])


if __name__ == "__main__":
    main()
