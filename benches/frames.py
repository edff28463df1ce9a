"""Writes the benches' pin stimuli (benches/stim/*.sp) from the channel's frame timing.

Generated files: run `python3 benches/frames.py` after changing this file, and commit both.

One frame, times from RST falling (the gate opens), as the channel's timing table gives them:
    0           RST falls
    2.0 us      SH falls: sample 1 (the ADC reads the buffer 0.3 us later)
    2.4 us      SH rises: tracks again, before any light
    2.5 us      photocurrent pulse of length T (10 ns edges), or the TEST edge of an injection frame
    4.5 + T     SH falls: sample 2
    4.6 + T     RST rises (the hold capacitor keeps sample 2)
    4.9 + T     SH rises, after the ADC read; reset lasts until the next frame's RST fall (>= 1 us)
Injection frames: TEST is high through reset. Falling: TEST falls at 2.5 us (+Q/C_f). Rising: TEST falls at 0.1 us
(pre-step, with the reset switch open) and rises at 2.5 us (-Q/C_f). LOWG changes only in mid-reset.
Logic edges are 2 ns (the pins are driven through 200 Ohm in the decks); the photocurrent's edges are 10 ns.

Stretched frame (the sequencer's pace input, for low TRIM codes; doc/trim.md): every time of the frame table above,
the reset between frames included, is multiplied by 2^pace (T too: sample 2 at (4.5 us + T) x 2^pace). The pulse
itself keeps its length T and its current, so its charge is unchanged, and starts where the frame's TEST edge is
(2.5 us x 2^pace); logic and pulse edges keep their lengths.
"""

from pathlib import Path

EDGE = 2e-9  # logic pin edges
PD_EDGE = 10e-9  # photocurrent pulse edges
START = 3e-6  # first RST fall: power-up settles with the channel in reset
RESET = 1.4e-6  # RST high between frames (>= 1 us)
OUT = Path(__file__).parent / "stim"
# The sequencer's pace for each TRIM code: the frame table's tick is 50 ns x 2^pace. Chosen from the OTA's tau_h
# at each code (benches/blocks/ota_trim.sp) so that every settling window holds >= 8 tau_h with margin (doc/trim.md).
PACE = {0: 2, 1: 1, 2: 1, 3: 0, 4: 0, 5: 0, 6: 0, 7: 0}


class Pins:
    """Piecewise-linear logic pins and the photocurrent, built frame by frame."""

    def __init__(self, vdd="vdd", pace=None):
        self.vdd = vdd
        self.pace = pace or 0  # None: the frame table as it is, and no pace parameter in the stimulus
        self.paced = pace is not None
        self.level = {"rst": 1, "sh": 1, "lowg": 0, "test": 1}
        self.points = {name: [(0.0, level)] for name, level in self.level.items()}
        self.current = [(0.0, 0.0)]
        self.t = START
        self.notes = []

    def set(self, pin, level, when):
        if self.level[pin] != level:
            last = self.points[pin][-1][0]
            if when <= last + EDGE:
                raise ValueError(f"{pin} edges at {last} and {when} overlap")
            self.points[pin] += [(when, self.level[pin]), (when + EDGE, level)]
            self.level[pin] = level

    def pulse(self, start, length, amps):
        self.current += [(start, 0.0), (start + PD_EDGE, amps), (start + length - PD_EDGE, amps), (start + length, 0.0)]

    def frame(self, kind, low_gain, amps=0.0, length=2e-6):
        """One gate: kind is 'pulse', 'falling', 'rising' or 'dark'."""
        t0, s = self.t, 2 ** self.pace  # s: the frame table's stretch (1 at pace 0)
        self.set("lowg", int(low_gain), t0 - RESET * s / 2)
        self.set("test", 1, t0 - RESET * s / 2 + 0.1e-6 * s)
        span = length if kind == "pulse" else 2e-6
        self.set("rst", 0, t0)
        if kind == "rising":
            self.set("test", 0, t0 + 0.1e-6 * s)
        self.set("sh", 0, t0 + 2.0e-6 * s)
        self.set("sh", 1, t0 + 2.4e-6 * s)
        if kind == "pulse":
            self.pulse(t0 + 2.5e-6 * s, length, amps)
        elif kind in ("falling", "rising"):
            self.set("test", 0 if kind == "falling" else 1, t0 + 2.5e-6 * s)
        self.set("sh", 0, t0 + 4.5e-6 * s + span * s)
        self.set("rst", 1, t0 + 4.6e-6 * s + span * s)
        self.set("sh", 1, t0 + 4.9e-6 * s + span * s)
        self.notes.append(f"{t0 * 1e6:8.2f} us  {'low' if low_gain else 'high'} gain  {kind}"
                          + (f"  {amps * 1e9:g} nA x {length * 1e6:g} us" if kind == "pulse" else ""))
        self.t = t0 + 4.6e-6 * s + span * s + RESET * s

    def staircase(self, packets, amps, length, period=2.0e-6):
        """One long low-gain gate with equal charge packets, each settled and sampled before the next."""
        t0 = self.t
        self.set("lowg", 1, t0 - RESET / 2)
        self.set("test", 1, t0 - RESET / 2 + 0.1e-6)
        self.set("rst", 0, t0)
        t = t0 + 2.0e-6
        for k in range(packets + 1):
            self.set("sh", 0, t)
            self.set("sh", 1, t + 0.4e-6)
            if k < packets:
                self.pulse(t + 0.5e-6, length, amps)
            t += period
        self.set("rst", 1, t)
        self.notes.append(f"{t0 * 1e6:8.2f} us  low gain staircase: {packets} packets of {amps * 1e9:g} nA x {length * 1e6:g} us")
        self.t = t + RESET

    def write(self, name, about, folder=OUT):
        stop = self.t
        lines = [f"* {name}: pin stimuli, generated by benches/frames.py; do not edit by hand.", f"* {about}"]
        if self.paced:
            lines.append(f"* pace {self.pace}: every time of the frame table x {2 ** self.pace}; pulses keep their length and charge")
        lines += [f"*{note}" for note in self.notes]
        lines.append(f".param tstop={stop:.4g}")
        lines.append(".csparam tstop={tstop}")
        if self.paced:
            lines += [f".param pace={self.pace}", ".csparam pace={pace}"]
        for pin, points in self.points.items():
            pwl = " ".join(f"{t:.6g} {{{self.vdd}*{level}}}" if level else f"{t:.6g} 0" for t, level in points + [(stop, self.level[pin])])
            lines.append(f"V{pin}_drv {pin}_drv 0 PWL({pwl})")
        pwl = " ".join(f"{t:.6g} {i:.6g}" for t, i in self.current + [(stop, 0.0)])
        lines.append(f"Ipd_src pd_src 0 PWL({pwl})")
        (Path(folder) / f"{name}.sp").write_text("\n".join(lines) + "\n")


def function_pins():
    """One high-gain frame (25 nA x 2 us) and one low-gain frame (0.5 uA x 2 us)."""
    pins = Pins()
    pins.frame("pulse", False, 25e-9)
    pins.frame("pulse", True, 0.5e-6)
    return pins


def ratio_pins(pace=None):
    """Per range: pulses at 25% and 75% of full scale (2 us), a falling and a rising injection."""
    pins = Pins(pace=pace)
    for low, (small, large) in ((False, (12.5e-9, 37.5e-9)), (True, (0.25e-6, 0.75e-6))):
        pins.frame("pulse", low, small)
        pins.frame("pulse", low, large)
        pins.frame("falling", low)
        pins.frame("rising", low)
    return pins


def power_pins(pace=None):
    """four whole frames: high gain 25 nA and low gain 0.5 uA, alternately"""
    pins = Pins(pace=pace)
    for k in range(4):
        pins.frame("pulse", k % 2 == 1, (25e-9, 0.5e-6)[k % 2])
    return pins


def main():
    OUT.mkdir(exist_ok=True)
    function_pins().write("function", function_pins.__doc__)
    ratio_pins().write("ratio", ratio_pins.__doc__)

    pins = Pins()
    for k in range(8):
        pins.frame("pulse", True, 50e-9 + k * (1e-6 - 50e-9) / 7)
    pins.write("linearity", "low gain: 8 pulses of 50 nA to 1 uA for 2 us")

    pins = Pins()
    for k in range(8):
        pins.frame("pulse", True, 0.2e-6 + k * (4e-6 - 0.2e-6) / 7, length=0.5e-6)
    pins.write("linearity_fast", "low gain: 8 pulses of 0.2 to 4 uA for 0.5 us")

    pins = Pins()
    pins.staircase(30, 0.21e-6, 0.5e-6)
    pins.write("swing", "low gain staircase: 30 packets of 105 fC (~50 mV each on 2.1 pF), past the top of the swing")

    power_pins().write("power", power_pins.__doc__)
    ratio_pins(PACE[0]).write("ratio_trim0", "the ratio frames for TRIM 0, at that code's pace: per range, pulses at 25% "
                              "and 75% of full scale (2 us), a falling and a rising injection")


if __name__ == "__main__":
    main()
