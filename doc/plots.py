"""Draws the datasheet's curves (doc/*.png) from one sign-off run.

    python3 doc/plots.py RUN_FOLDER

RUN_FOLDER is the out folder of `signoff run signoff/houlux.toml` (build/signoff/houlux). It reads the wrdata
tables that the function bench (tt) and the swing bench (ss_cold) left in their run folders, and draws:
  doc/frame_tt.png      the two function frames at tt: CTIA output, hold node and buffer output against time
  doc/swing_ss_cold.png the swing staircase at ss_cold: each step against the reference step, by level
  doc/linearity.png     the low-gain line's residuals at the four corners (linearity bench), with the model's
                        21-point curve where `make model-records` has left build/records/linearity.csv
  doc/noise_tt.png      the output noise density at tt, 85 C, high gain (noise bench, .noise)
  doc/power_trim.png    supply power and the frame's pace against the trim code (doc/trim.csv, make trim-table)
  doc/calibration_spread.png  the calibration's D_high / D_low against the model's ratio over seeded runs
                        (build/records/spread.csv, make model-records)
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


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RECORDS = DOCS.parent / "build/records"


def linearity_plot(folder):
    fig, ax = plt.subplots(figsize=(7, 3.0), dpi=100)
    for corner in CORNERS:
        data = measure.read_table(Path(folder, f"spec/linearity/{corner}/linearity.txt"), need=("v(out)", "i(vpd_meter)"))
        pulses = [f for f in measure.frames(data, ipd="i(vpd_meter)") if f.kind == "pulse"]
        q = np.array([f.charge for f in pulses])
        v = np.array([f.result for f in pulses])
        gain, offset = np.polyfit(q, v, 1)
        ax.plot(q * 1e12, (v - gain * q - offset) * 1e3, "o-", ms=3, label=f"{corner} (extracted)")
    model_csv = RECORDS / "linearity.csv"
    if model_csv.is_file():
        rows = np.loadtxt(model_csv, delimiter=",", skiprows=1)
        ax.plot(rows[:, 1] * 1e12, rows[:, 3] * 1e3, "k--", lw=1, label="model, tt, 21 points")
    ax.set_xlabel("charge (pC)")
    ax.set_ylabel("residual from the line (mV)")
    ax.set_title("linearity bench, low gain, 50 nA to 1 uA x 2 us: residuals (limit 5 mV)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOCS / "linearity.png")


def noise_plot(folder):
    data = measure.read_table(Path(folder, "spec/noise/tt_temp_85/noise_spectrum.txt"), need=("onoise_spectrum",))
    fig, ax = plt.subplots(figsize=(7, 3.0), dpi=100)
    ax.loglog(data["time"], data["onoise_spectrum"] * 1e9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.set_title("noise bench, tt, 85 C, high gain, S/H tracking, at the buffer output (.noise, extracted core)", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(DOCS / "noise_tt.png")


def power_plot():
    rows = np.genfromtxt(DOCS / "trim.csv", delimiter=",", names=True, skip_header=1)
    fig, ax = plt.subplots(figsize=(7, 3.0), dpi=100)
    ax.plot(rows["trim"], rows["supply_uw"], "o-")
    for code, uw, pace in zip(rows["trim"], rows["supply_uw"], rows["pace"]):
        ax.annotate(f"pace {int(pace)}", (code, uw), textcoords="offset points", xytext=(0, 6), fontsize=7, ha="center")
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("supply power (uW)")
    ax.set_title("supply power against the trim code, tt, at each code's pace (doc/trim.md)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOCS / "power_trim.png")


def spread_plot():
    rows = np.loadtxt(RECORDS / "spread.csv", delimiter=",", skiprows=1)
    errors = 100.0 * (rows[:, 3] / rows[:, 4] - 1.0)
    fig, ax = plt.subplots(figsize=(7, 3.0), dpi=100)
    ax.hist(errors, bins=20)
    rms = np.sqrt(np.mean(errors ** 2))
    ax.axvline(0.0, color="grey", lw=1)
    ax.set_xlabel("D_high / D_low against the model's own ratio (%)")
    ax.set_ylabel("calibrations")
    ax.set_title(f"calibration spread on the model, tt: {len(errors)} seeds, 1024 frame pairs a range, rms {rms:.4f}%",
                 fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOCS / "calibration_spread.png")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    frame_plot(sys.argv[1])
    swing_plot(sys.argv[1])
    linearity_plot(sys.argv[1])
    noise_plot(sys.argv[1])
    power_plot()
    spread_plot()


if __name__ == "__main__":
    main()
