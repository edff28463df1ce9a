"""Writes the synthetic waveform tables in tests/cases/ that the measurement tests read.

Generated files: run `python3 tests/cases/make_cases.py` after changing this file, and commit both.

Each table is what ngspice's wrdata writes for a whole-channel bench (header of vector names, one row a time
point), made from the benches' own frame timing (benches/frames.py) and an ideal channel: in the gate, the CTIA
output is the reset level plus the integrated photocurrent charge, and the test injection, over C_f; the buffer
output follows it while SH is high and holds while SH is low. The gains are chosen, so each figure is known:
  ratio_ok.txt       high gain 10.0 V/pC, low gain 10/21 V/pC x (1 - 0.003): slope ratio 21 / 0.997;
                     injection: C_test 0.1 pF, step 0.4 V, high 0.1 pF, low 2.1 pF x (1 - 0.001):
                     inj ratio 21 / 0.999, so match_err_pct = 100 (0.997 / 0.999 - 1) = -0.2002 -> 0.2002
  ratio_swapped.txt  the same run with LOWG inverted: the frames' ranges are swapped
  ratio_reversed.txt the same run with the test injection's sign reversed (as if TEST were inverted in the deck)
  function_a.txt     the function frames with the high-gain result +0.8% and the low-gain result -1.5% off
  function_b.txt     the same with the errors the other way round (-1.5% high, +0.8% low)
  noise_breakdown.txt  an integrated-noise plot as ngspice's `write` puts it in ASCII: onoise_total 1 mV rms and
                     five generators of four devices whose powers are 36% (xm6 thermal), 26% (xmb0 thermal),
                     25% (xm4 thermal), 9% (xm6 flicker) and 4% (xm1 thermal) of it, with a device's own total
                     and an input-referred vector beside them, which the breakdown must not count
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.frames import function_pins, ratio_pins  # noqa: E402

HERE = Path(__file__).parent
STEP = 20e-9
RESET_LEVEL = 0.41
C_UNIT = 0.1e-12
VTEST = 0.4


def waveform(points, t, vdd):
    times = np.array([p[0] for p in points])
    levels = np.array([p[1] for p in points], float) * vdd
    return np.interp(t, times, levels)


def simulate(pins, high=1.0, low_pulse=1.0, low_inj=1.0, injection_sign=1.0, invert_lowg=False, vdd=1.8):
    """The ideal channel's buffer output for a stimulus. C_f is 1 unit (high gain) or 21 units (low gain); the
    high range's charge gain is scaled by `high`, the low range's by `low_pulse` for the photocurrent and by
    `low_inj` for the test injection, so each figure is known."""
    t = np.arange(0.0, pins.t, STEP)
    rst, sh = waveform(pins.points["rst"], t, vdd), waveform(pins.points["sh"], t, vdd)
    lowg, test = waveform(pins.points["lowg"], t, vdd), waveform(pins.points["test"], t, vdd)
    ipd = np.interp(t, [p[0] for p in pins.current], [p[1] for p in pins.current])
    out, ctia, held = np.empty_like(t), RESET_LEVEL, RESET_LEVEL
    for k in range(len(t)):
        is_low = lowg[k] > vdd / 2
        if rst[k] > vdd / 2:
            ctia = RESET_LEVEL
        elif k:
            pulse = ipd[k] * STEP * (low_pulse if is_low else high)
            inject = -injection_sign * C_UNIT * VTEST * (test[k] - test[k - 1]) / vdd * (low_inj if is_low else high)
            ctia += (pulse + inject) / ((21 if is_low else 1) * C_UNIT)
        if sh[k] > vdd / 2:
            held = ctia
        out[k] = held
    if invert_lowg:
        lowg = vdd - lowg
    return {"time": t, "v(out)": out, "v(rst)": rst, "v(sh)": sh, "v(lowg)": lowg, "v(test)": test, "i(vpd_meter)": ipd}


def write(name, table):
    names = list(table)
    rows = np.column_stack([table[n] for n in names])
    with open(HERE / name, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in rows:
            f.write(" ".join(f"{x:.8e}" for x in row) + "\n")


NOISE_SHARES = [  # (vector name, share of the output noise power)
    ("onoise_total.m.xchan.xcore.xota.xm6.msky130_fd_pr__nfet_01v8.1overf", 0.09),
    ("onoise_total.m.xchan.xcore.xota.xm4.msky130_fd_pr__pfet_01v8.id", 0.25),
    ("onoise_total.m.xchan.xcore.xota.xm6.msky130_fd_pr__nfet_01v8.id", 0.36),
    ("onoise_total.m.xchan.xbuf.xa.xm1.msky130_fd_pr__pfet_01v8.rd", 0.04),
    ("onoise_total.m.xchan.xbias.xmb0.msky130_fd_pr__nfet_01v8.id", 0.26),
    ("onoise_total.m.xchan.xcore.xota.xm6.msky130_fd_pr__nfet_01v8", 0.45),
    ("inoise_total.m.xchan.xcore.xota.xm6.msky130_fd_pr__nfet_01v8.id", 0.5),
]


def write_noise_raw(name, total=1e-3):
    vectors = [("onoise_total", total)] + [(n, total * share ** 0.5) for n, share in NOISE_SHARES]
    lines = ["Title: noise breakdown case", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\tv({n})\tvoltage" for k, (n, _) in enumerate(vectors)]
    lines += ["Values:", f" 0\t{vectors[0][1]:.15e}"] + [f"\t{v:.15e}" for _, v in vectors[1:]]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    pins = ratio_pins()
    write("ratio_ok.txt", simulate(pins, low_pulse=0.997, low_inj=0.999))
    write("ratio_swapped.txt", simulate(pins, low_pulse=0.997, low_inj=0.999, invert_lowg=True))
    write("ratio_reversed.txt", simulate(pins, low_pulse=0.997, low_inj=0.999, injection_sign=-1.0))
    pins = function_pins()
    write("function_a.txt", simulate(pins, high=1.008, low_pulse=0.985))
    write("function_b.txt", simulate(pins, high=0.985, low_pulse=1.008))
    write_noise_raw("noise_breakdown.txt")


if __name__ == "__main__":
    main()
