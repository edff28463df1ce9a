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

The ADC (benches/fixture.sp: a sampling switch onto its 2 pF array, and a switch that empties the array to VSS), as
the sequencer runs it (doc/sequencer.md): adc_convert 0.3 us after each SH fall, where the ADC takes its sample and
opens its switch (pin adcs falls, after its 5 ns aperture delay); its limit is 22 ticks after adc_convert (1.1 us),
where it has emptied its array (pin adce high from 80 ns to 20 ns before) and connects it to OUT again (adcs rises),
the latest the limit allows: 3.4 us after RST falls for sample 2 (in the gate, SH tracking) and 0.1 us before the
next RST fall for the next frame's sample 1. The first frame's sample 1 finds the ADC as every later one does:
emptied and connected 0.1 us before its RST fall. A frame can move either reconnect earlier or later before its SH
fall, or keep the ADC connected through a sample (the fixed 2 pF load of the earlier fixture):
benches/blocks/adc_acquire.sp sweeps it.

Stretched frame (the sequencer's pace input, for low TRIM codes; doc/trim.md): every time of the frame table above,
the reset between frames included, is multiplied by 2^pace (T too: sample 2 at (4.5 us + T) x 2^pace). The pulse
itself keeps its length T and its current, so its charge is unchanged, and starts where the frame's TEST edge is
(2.5 us x 2^pace); logic and pulse edges keep their lengths. The ADC's times from an SH fall (adc_convert, its
limit) stretch too; the emptying pulse is the ADC's own and keeps its length.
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
# The ADC, in the sequencer's ticks of 50 ns x 2^pace: adc_convert 6 ticks after an SH fall (the sample), and the
# ADC's documented limit 22 ticks after adc_convert, where it reconnects its emptied array to OUT at the latest.
ADC_CONVERT = 0.3e-6
ADC_LIMIT = 1.1e-6
ADC_EMPTY = (80e-9, 20e-9)  # the array's switch to VSS closes and opens this long before the reconnect
# The ADC's aperture delay: its switch opens this long after adc_convert. The benches read OUT at adc_convert
# (houlux/measure.py: 0.3 us after the SH fall), with the array still on it, so the sample they read is the array's
# voltage at the opening instant; the switch's own charge then lands on the array and on OUT (doc/benches.md).
ADC_APERTURE = 5e-9
LATEST = None  # a frame's acquire entry: reconnect at the ADC's limit after the last adc_convert
CONNECTED = "connected"  # acquire entry: the ADC stays connected through this sample (no conversion before it)


class Pins:
    """Piecewise-linear logic pins and the photocurrent, built frame by frame."""

    def __init__(self, vdd="vdd", pace=None):
        self.vdd = vdd
        self.pace = pace or 0  # None: the frame table as it is, and no pace parameter in the stimulus
        self.paced = pace is not None
        self.level = {"rst": 1, "sh": 1, "lowg": 0, "test": 1, "adcs": 0, "adce": 1}
        self.points = {name: [(0.0, level)] for name, level in self.level.items()}
        self.current = [(0.0, 0.0)]
        self.t = START
        self.notes = []
        self.converted = None  # the last adc_convert whose reconnect is still to come (None: the ADC is connected)
        self.first = True  # the ADC starts open and emptied, as after a conversion

    def sample(self, when, acquire=LATEST, gate=None):
        """SH falls at `when`: the ADC reconnects before it as `acquire` says (LATEST: at its limit after the last
        adc_convert, or 0.1 us x 2^pace before `gate`, the RST fall, for the first sample of a run; a number: that
        long before this SH fall; CONNECTED: no conversion since the last sample, the ADC stays connected), and
        converts (opens) ADC_CONVERT x 2^pace after it."""
        s = 2 ** self.pace
        if acquire == CONNECTED:
            if self.first:
                raise ValueError("the first sample of a run finds the ADC open: it can't stay connected")
        elif acquire is not LATEST:
            self.reconnect(when - acquire)
        elif self.first:
            self.reconnect(gate - 0.1e-6 * s)
        else:
            self.reconnect(self.converted + ADC_LIMIT * s)
        self.first = False
        self.set("sh", 0, when)
        self.converted = when + ADC_CONVERT * s

    def reconnect(self, when):
        """The ADC opens at the last adc_convert (if it was connected since), empties its array, and connects it to
        OUT again at `when`."""
        if not self.first:
            if when - ADC_EMPTY[0] <= self.converted + ADC_APERTURE + EDGE:
                raise ValueError(f"the ADC's reconnect at {when} comes before its conversion at {self.converted} ends")
            self.set("adcs", 0, self.converted + ADC_APERTURE)
            self.set("adce", 1, when - ADC_EMPTY[0])
        self.set("adce", 0, when - ADC_EMPTY[1])
        self.set("adcs", 1, when)
        self.converted = None

    def set(self, pin, level, when):
        if self.level[pin] != level:
            last = self.points[pin][-1][0]
            if when <= last + EDGE:
                raise ValueError(f"{pin} edges at {last} and {when} overlap")
            self.points[pin] += [(when, self.level[pin]), (when + EDGE, level)]
            self.level[pin] = level

    def pulse(self, start, length, amps):
        self.current += [(start, 0.0), (start + PD_EDGE, amps), (start + length - PD_EDGE, amps), (start + length, 0.0)]

    def frame(self, kind, low_gain, amps=0.0, length=2e-6, acquire=(LATEST, LATEST)):
        """One gate: kind is 'pulse', 'falling', 'rising' or 'dark'; acquire: the ADC's reconnect before each
        sample (Pins.sample)."""
        t0, s = self.t, 2 ** self.pace  # s: the frame table's stretch (1 at pace 0)
        self.set("lowg", int(low_gain), t0 - RESET * s / 2)
        self.set("test", 1, t0 - RESET * s / 2 + 0.1e-6 * s)
        span = length if kind == "pulse" else 2e-6
        self.set("rst", 0, t0)
        if kind == "rising":
            self.set("test", 0, t0 + 0.1e-6 * s)
        self.sample(t0 + 2.0e-6 * s, acquire[0], gate=t0)
        self.set("sh", 1, t0 + 2.4e-6 * s)
        if kind == "pulse":
            self.pulse(t0 + 2.5e-6 * s, length, amps)
        elif kind in ("falling", "rising"):
            self.set("test", 0 if kind == "falling" else 1, t0 + 2.5e-6 * s)
        self.sample(t0 + 4.5e-6 * s + span * s, acquire[1])
        self.set("rst", 1, t0 + 4.6e-6 * s + span * s)
        self.set("sh", 1, t0 + 4.9e-6 * s + span * s)
        self.notes.append(f"{t0 * 1e6:8.2f} us  {'low' if low_gain else 'high'} gain  {kind}"
                          + (f"  {amps * 1e9:g} nA x {length * 1e6:g} us" if kind == "pulse" else "")
                          + "".join(f"  ADC {'connected through' if a == CONNECTED else f'{a * 1e6:g} us before'} sample {k}"
                                    for k, a in enumerate(acquire, 1) if a is not LATEST))
        self.t = t0 + 4.6e-6 * s + span * s + RESET * s

    def staircase(self, packets, amps, length, period=3.5e-6):
        """One long low-gain gate with equal charge packets, each settled and sampled before the next. The period
        leaves the ADC, reconnected at its limit 1.4 us after a sample, 2.1 us before the next one, as before a
        frame's sample 1 (benches/blocks/adc.md: at 2.0 us, 0.6 us after the reconnect, the kick was not settled)."""
        t0 = self.t
        self.set("lowg", 1, t0 - RESET / 2)
        self.set("test", 1, t0 - RESET / 2 + 0.1e-6)
        self.set("rst", 0, t0)
        t = t0 + 2.0e-6
        for k in range(packets + 1):
            self.sample(t, gate=t0)
            self.set("sh", 1, t + 0.4e-6)
            if k < packets:
                self.pulse(t + 0.5e-6, length, amps)
            t += period
        self.set("rst", 1, t)
        self.notes.append(f"{t0 * 1e6:8.2f} us  low gain staircase: {packets} packets of {amps * 1e9:g} nA x {length * 1e6:g} us")
        self.t = t + RESET

    def write(self, name, about, folder=OUT):
        stop = self.t
        if self.converted is not None and self.converted + ADC_LIMIT * 2 ** self.pace < stop:
            self.reconnect(self.converted + ADC_LIMIT * 2 ** self.pace)  # the last conversion's, when it falls in the run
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


# benches/blocks/adc_acquire.sp: how late the ADC may reconnect before an SH fall (benches/blocks/adc.md)
ACQUIRE_2 = (2.5e-6, 2.0e-6, 1.8e-6, 1.6e-6, 1.4e-6, 1.2e-6, 1.0e-6, 0.8e-6, 0.6e-6)  # before sample 2
ACQUIRE_1 = (1.8e-6, 1.6e-6, 1.4e-6, 1.2e-6, 1.0e-6, 0.8e-6, 0.6e-6)  # before sample 1


def acquire_pins(pace=None):
    """Per range, a full-scale pulse (1.0 V above reset) in every frame: one frame with the ADC at its limit
    (reconnected 2.1 us before sample 1, 3.1 us before sample 2), one with it connected through both samples (the
    fixed 2 pF load), one for each of ACQUIRE_2 (the reconnect that long before sample 2), one for each of ACQUIRE_1
    (before sample 1), and the connected frame again; at a pace, every time x 2^pace"""
    pins = Pins(pace=pace)
    s = 2 ** pins.pace
    for low, amps in ((False, 50e-9), (True, 1.05e-6)):
        pins.frame("pulse", low, amps)
        pins.frame("pulse", low, amps, acquire=(CONNECTED, CONNECTED))
        for before in ACQUIRE_2:
            pins.frame("pulse", low, amps, acquire=(LATEST, before * s))
        for before in ACQUIRE_1:
            pins.frame("pulse", low, amps, acquire=(before * s, LATEST))
        pins.frame("pulse", low, amps, acquire=(CONNECTED, CONNECTED))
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
    acquire_pins().write("adc_acquire", " ".join(acquire_pins.__doc__.split()))
    ratio_pins(PACE[0]).write("ratio_trim0", "the ratio frames for TRIM 0, at that code's pace: per range, pulses at 25% "
                              "and 75% of full scale (2 us), a falling and a rising injection")


if __name__ == "__main__":
    main()
