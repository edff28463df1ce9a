"""Post-scripts of the whole-channel benches: read the run's wrdata table, print the figures.

    python3 -m houlux.post BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR. Every figure is printed as `name = value`; anything that can't be
measured raises, so the bench fails rather than printing a figure it did not measure."""

import os
import re
import sys
from pathlib import Path

from houlux import measure


def printed(folder, name):
    """The last `name = number` line that the deck printed into run.log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise measure.WaveformError(f"{log}: no run log")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found:
        raise measure.WaveformError(f"{log}: the deck printed no {name}")
    return float(found[-1])


def table(folder, bench):
    return measure.read_table(Path(folder, f"{bench}.txt"), need=("v(out)", "v(rst)", "v(sh)", "v(lowg)"))


# Where an error arises along the chain: the same frames read at the CTIA output 10 ns before each SH edge
# (before the S/H and its edge's kick) and at the hold node when the ADC reads (before the buffer). Printed with
# these prefixes, as diagnostics; the rows judge the buffer output alone.
STAGES = {"ctia_": ("v(xchan.ctia)", -10e-9), "hold_": ("v(xchan.hold)", measure.READ_DELAY)}


def stages(data, stretch=1, **options):
    """The frames read at each stage; the hold node's read (the ADC's instant) stretches with the frame's pace."""
    for prefix, (node, delay) in STAGES.items():
        if node in data:
            yield prefix, measure.frames(data, out=node, read_delay=delay * (stretch if delay > 0 else 1), **options)


def stretch(folder):
    """2^pace of a deck whose stimulus is stretched (it prints `pace = N`); 1 for the frame table as it is (a
    stimulus written without a pace prints none). The ADC reads 0.3 us x 2^pace after each SH fall."""
    if not re.search(r"(?m)^pace\s*=", Path(folder, "run.log").read_text(errors="replace")):
        return 1
    pace = printed(folder, "pace")
    if pace not in (0, 1, 2, 3):
        raise measure.WaveformError(f"pace = {pace:g}: not a pace of the sequencer (0..3)")
    return 2 ** int(pace)


def function(folder):
    c_unit = printed(folder, "cunit")
    if not 0.05e-12 < c_unit < 0.2e-12:
        raise measure.WaveformError(f"C_unit = {c_unit:g} F: not a 0.1 pF unit")
    data = table(folder, "function")
    found = measure.frames(data, ipd="i(vpd_meter)")
    errors = measure.gain_errors(found, c_unit)
    figures = {f"gain_err_{f.range}_pct": e for f, e in errors}
    for prefix, at_stage in stages(data, ipd="i(vpd_meter)"):
        figures |= {f"{prefix}gain_err_{f.range}_pct": e for f, e in measure.gain_errors(at_stage, c_unit)}
    figures["c_unit_ff"] = c_unit * 1e15
    figures["gain_err_pct"] = max(abs(e) for _, e in errors)
    return figures


def ratio(folder):
    data = table(folder, "ratio")
    s = stretch(folder)
    figures = measure.ratio(measure.frames(data, ipd="i(vpd_meter)", read_delay=measure.READ_DELAY * s))
    for prefix, at_stage in stages(data, stretch=s, ipd="i(vpd_meter)"):
        figures |= {f"{prefix}{name}": value for name, value in measure.ratio(at_stage).items()
                    if name in ("d_high_mv", "d_low_mv", "inj", "slope", "match_err_pct")}
    return figures


def _linearity(folder, bench):
    found = measure.frames(table(folder, bench), ipd="i(vpd_meter)")
    measure.check_signs(found)
    pulses = [f for f in found if f.kind == "pulse"]
    if len(pulses) != 8 or not all(f.low_gain for f in pulses):
        raise measure.WaveformError(f"{bench}: {len(pulses)} pulse frames, where 8 in low gain are needed")
    gain, offset, err = measure.line_fit([f.charge for f in pulses], [f.result for f in pulses])
    figures = {"gain_v_per_pc": gain * 1e-12, "offset_mv": offset * 1e3, "err_pct": err,
               "top_mv": max(f.result for f in pulses) * 1e3}
    return figures


def linearity(folder):
    return _linearity(folder, "linearity")


def linearity_fast(folder):
    return _linearity(folder, "linearity_fast")


def swing(folder):
    found = measure.frames(table(folder, "swing"), samples=None)
    if len(found) != 1 or not found[0].low_gain:
        raise measure.WaveformError("swing: one low-gain gate is needed")
    levels = found[0].samples
    top, ref, steps = measure.swing(levels)
    for level, deviation in steps:
        print(f"* step from {level * 1e3:7.1f} mV above reset: {deviation * 100:+.3f}% of the reference step")
    return {"linear_v": top, "ref_step_mv": ref * 1e3, "reset_v": levels[0], "top_level_v": levels[-1] - levels[0]}


def core(folder):
    """The drawn core alone: the ratio read at the CTIA output 10 ns before each SH edge (its load is the S/H),
    and the step responses of its loop in reset and in each range."""
    data = measure.read_table(Path(folder, "core.txt"), need=("v(ctia)", "v(rst)", "v(sh)", "v(lowg)", "v(test)"))
    found = measure.frames(data, out="v(ctia)", ipd="i(vpd_meter)", read_delay=-10e-9)
    return measure.ratio(found) | measure.core_steps(data, found)


# the buffer's instance in channel.sp: its devices' share of the noise at OUT is the buffer's own noise
BUFFER_PATH = "xchan.xbuf."
SH_PATH = "xchan.xsh."


def noise(folder, rows=12):
    """The row's estimate from the parts that the deck prints, and the breakdown of the output noise at OUT by
    device, flicker and thermal apart. A sample holds the hold node's noise in track (v_hold_uv) plus, when the
    ADC reads, the buffer's own output noise (its devices' share of the noise at OUT); the two samples double
    that power, and 2 kT/C_h (hold_ktc_uv) is added once; the sum is referred through the charge gain."""
    values = measure.read_raw(Path(folder, "noise_breakdown.raw"))
    shares = measure.noise_breakdown(values)
    v_out = printed(folder, "v_out_uv")
    if abs(values["onoise_total"] * 1e6 - v_out) > 1e-3 * v_out:
        raise measure.WaveformError(f"noise_breakdown.raw's total {values['onoise_total'] * 1e6:g} uV is not the "
                                    f"printed v_out_uv {v_out:g}: the raw file is from another run")
    buffer_pct = measure.path_share(shares, BUFFER_PATH)
    buffer_uv = v_out * (buffer_pct / 100.0) ** 0.5
    v_hold = printed(folder, "v_hold_uv")
    ktc = printed(folder, "hold_ktc_uv")
    uv_per_e = printed(folder, "uv_per_e")
    electrons = measure.noise_electrons(v_hold, buffer_uv, ktc, uv_per_e)
    # the S/H switches' own noise at the hold node in track (part of v_hold) and at OUT (after the buffer's closed
    # loop, which passes only its few MHz of their ~300 MHz band)
    at_hold = measure.read_raw(Path(folder, "noise_hold_breakdown.raw"))
    if abs(at_hold["onoise_total"] * 1e6 - v_hold) > 1e-3 * v_hold:
        raise measure.WaveformError("noise_hold_breakdown.raw's total is not the printed v_hold_uv")
    sh_hold_uv = v_hold * (measure.path_share(measure.noise_breakdown(at_hold), SH_PATH) / 100.0) ** 0.5
    sh_out_uv = v_out * (measure.path_share(shares, SH_PATH) / 100.0) ** 0.5
    # name each source by its device's nets (an extracted netlist numbers its devices, one per finger)
    netlists = [Path(folder, name) for name in ("run.sp", "cells.spice") if Path(folder, name).is_file()]
    tables = measure.spice_instances("\n".join(p.read_text(errors="replace") for p in netlists))
    grouped = measure.grouped_breakdown(shares, tables)
    for device, kind, share in grouped[:rows]:
        print(f"* output noise power at OUT: {share:6.2f}%  {kind:7s}  {device}")
    return {"electrons": electrons, "buffer_uv": buffer_uv, "buffer_share_pct": buffer_pct,
            "hold_e": 2 ** 0.5 * v_hold / uv_per_e, "buffer_e": 2 ** 0.5 * buffer_uv / uv_per_e,
            "hold_ktc_e": ktc / uv_per_e, "sh_at_hold_uv": sh_hold_uv, "sh_at_out_uv": sh_out_uv,
            "largest_share_pct": grouped[0][2], "listed_share_pct": sum(share for _, _, share in grouped[:rows])}


def buffer_noise(folder, rows=12):
    """The block deck benches/blocks/buffer_noise.sp: the buffer's output noise in unity gain into 2 pF at each input
    level that it ran, and each device's share of it, thermal and flicker apart (paths inside the buffer cell)."""
    raws = sorted(Path(folder).glob("buffer_noise_*"))
    if not raws:
        raise measure.WaveformError(f"{folder}: no buffer_noise_LEVEL raw files")
    figures = {}
    for raw in raws:
        level = raw.name.removeprefix("buffer_noise_")
        values = measure.read_raw(raw)
        shares = measure.noise_breakdown(values)
        # the deck's fixture for this level is XN<level>, and the amplifier inside the buffer cell is XB.XA
        shares = [(d.split(".xb.", 1)[-1], k, s) for d, k, s in shares if d.lower().startswith(f"xn{level}.")]
        if not shares:
            raise measure.WaveformError(f"{raw}: no noise source under the fixture XN{level}")
        flicker = sum(s for _, k, s in shares if k == "flicker")
        for device, kind, share in shares[:rows]:
            print(f"* IN {level}: {share:6.2f}%  {kind:7s}  {device}")
        figures[f"noise_uv_{level}"] = values["onoise_total"] * 1e6
        figures[f"flicker_pct_{level}"] = flicker
    return figures


BENCHES = {"function": function, "ratio": ratio, "linearity": linearity, "linearity_fast": linearity_fast, "swing": swing,
           "noise": noise, "buffer_noise": buffer_noise, "core": core}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m houlux.post {{{'|'.join(BENCHES)}}} [RUN_FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("houlux.post: no run folder (give one, or set SIGNOFF_DIR)")
    try:
        measure.print_figures(BENCHES[argv[1]](folder))
    except measure.WaveformError as error:
        sys.exit(f"houlux.post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
