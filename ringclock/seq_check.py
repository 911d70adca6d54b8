"""Checks of the sequencer bench: counting, hold, clk_ok, clk_en and the gated clock through every pd."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waveform import WaveformError, read_wrdata

HOLD_EDGE = 4
OK_EDGE = 16
PD_SETTLE = 1e-6
OK_LEAD = 20e-9
EDGE_MATCH = 20e-9
WIDTH_MATCH = 0.05
RUNNING_PULSES = 6
SIGNALS = ("pd", "clk_raw", "hold", "clk_en", "clk_ok", "clk_out", "rst_n")


class Wake:
    """One stretch from a pd release to the next pd, or to the end of the run."""

    def __init__(self, wave, half, release, stop):
        self.release, self.stop = release, stop
        self.half = half
        edges = lambda name, direction, start=release: measure.crossings(wave.time, wave[name], half, direction,
                                                                          start=start, stop=stop)
        reset_end = edges("rst_n", +1)
        self.reset_end = reset_end[0] if len(reset_end) else None
        counted_from = self.reset_end if self.reset_end is not None else stop
        self.rises = edges("clk_raw", +1, counted_from)
        self.falls = edges("clk_raw", -1, counted_from)
        self.hold_falls = edges("hold", -1)
        self.hold_rises = edges("hold", +1)
        self.ok_rises = edges("clk_ok", +1)
        self.en_rises = edges("clk_en", +1)
        self.out_rises = edges("clk_out", +1)
        self.out_falls = edges("clk_out", -1)

    def fall_after(self, time):
        later = self.falls[self.falls > time]
        return later[0] if len(later) else self.stop

    def cycle(self, number):
        """The rise and the following fall of clk_raw's numbered cycle (from 1), or None."""
        if len(self.rises) < number:
            return None
        rise = self.rises[number - 1]
        return rise, self.fall_after(rise)

    def count_before(self, time):
        return int(np.sum(self.rises < time))


def check_output_at(wake, failures, name, times, edge, phase, label):
    """An output that changes once, in the given phase of clk_raw's numbered cycle, or never if the run is cut first."""
    cycle = wake.cycle(edge)
    if cycle is None:
        if len(times):
            failures.append(f"wake at {wake.release * 1e6:.3f} us: {name} {label} at {times[0] * 1e6:.3f} us, "
                            f"before clk_raw's cycle {edge}")
        return
    rise, fall = cycle
    following = wake.cycle(edge + 1)
    start, stop = (rise, fall) if phase == "high" else (fall, following[0] if following else wake.stop)
    if len(times) == 0:
        if stop < wake.stop:
            failures.append(f"wake at {wake.release * 1e6:.3f} us: {name} never {label} in cycle {edge}")
        return
    if len(times) > 1:
        failures.append(f"wake at {wake.release * 1e6:.3f} us: {name} {label} {len(times)} times")
    if not start <= times[0] <= stop:
        counted = wake.count_before(times[0])
        failures.append(f"wake at {wake.release * 1e6:.3f} us: {name} {label} at {times[0] * 1e6:.3f} us, after "
                        f"{counted} clk_raw rises, not in the {phase} phase of cycle {edge}")


def check_gated_clock(wake, failures):
    """clk_out starts on the first cycle after clk_en and repeats clk_raw's pulses whole until pd."""
    if len(wake.en_rises) == 0:
        if len(wake.out_rises):
            failures.append(f"wake at {wake.release * 1e6:.3f} us: clk_out rises at {wake.out_rises[0] * 1e6:.3f} us "
                            "with clk_en low")
        return
    enabled = wake.en_rises[0]
    early = wake.out_rises[wake.out_rises < enabled]
    if len(early):
        failures.append(f"wake at {wake.release * 1e6:.3f} us: clk_out rises at {early[0] * 1e6:.3f} us, before clk_en")
    expected = wake.rises[wake.rises > enabled]
    if len(expected) == 0:
        return
    if len(wake.out_rises) == 0 or abs(wake.out_rises[0] - expected[0]) > EDGE_MATCH:
        found = f"at {wake.out_rises[0] * 1e6:.3f} us" if len(wake.out_rises) else "never"
        failures.append(f"wake at {wake.release * 1e6:.3f} us: the first gated pulse should start with clk_raw at "
                        f"{expected[0] * 1e6:.3f} us, and clk_out rises {found}")
        return
    for rise in wake.out_rises:
        source = wake.rises[np.argmin(np.abs(wake.rises - rise))]
        if abs(source - rise) > EDGE_MATCH:
            failures.append(f"wake at {wake.release * 1e6:.3f} us: clk_out rises at {rise * 1e6:.3f} us with no clk_raw rise")
            continue
        source_fall = wake.fall_after(source)
        falls = wake.out_falls[wake.out_falls > rise]
        if source_fall >= wake.stop or len(falls) == 0 or falls[0] >= wake.stop:
            continue
        width, source_width = falls[0] - rise, source_fall - source
        if abs(width - source_width) > WIDTH_MATCH * source_width:
            failures.append(f"wake at {wake.release * 1e6:.3f} us: clk_out pulse at {rise * 1e6:.3f} us lasts "
                            f"{width * 1e9:.1f} ns against clk_raw's {source_width * 1e9:.1f} ns")


def check_power_down(wave, wake, asserted, failures):
    """At pd, clk_ok falls first, clk_out ends low with no new pulse, and hold and clk_en return to reset."""
    half = wake.half
    after = lambda name, direction: measure.crossings(wave.time, wave[name], half, direction,
                                                      start=asserted - OK_LEAD, stop=asserted + PD_SETTLE)
    ok_high = wave["clk_ok"][wave.time.searchsorted(asserted)] > half
    out_edges = np.sort(np.concatenate([after("clk_out", +1), after("clk_out", -1)]))
    out_edges = out_edges[out_edges >= asserted]
    if ok_high:
        ok_falls = after("clk_ok", -1)
        if len(ok_falls) == 0:
            failures.append(f"pd at {asserted * 1e6:.3f} us: clk_ok does not fall")
        elif len(out_edges) and ok_falls[0] > out_edges[0]:
            failures.append(f"pd at {asserted * 1e6:.3f} us: clk_out moves at {out_edges[0] * 1e6:.3f} us, before clk_ok falls")
    rising = after("clk_out", +1)
    if len(rising[rising > asserted]):
        failures.append(f"pd at {asserted * 1e6:.3f} us: clk_out rises again at {rising[rising > asserted][0] * 1e6:.3f} us")
    settled = wave.time.searchsorted(asserted + PD_SETTLE)
    for name, level in (("clk_out", False), ("clk_ok", False), ("clk_en", False), ("hold", True)):
        if (wave[name][settled] > half) != level:
            failures.append(f"pd at {asserted * 1e6:.3f} us: {name} is {'low' if level else 'high'} "
                            f"{PD_SETTLE * 1e6:g} us after pd")


def check(wave, vdd):
    """The failures of a run that releases pd, cuts a count with pd, cuts a running clock with pd in a clk_out high
    phase, and releases pd again; each failure is a sentence."""
    for name in SIGNALS:
        if name not in wave:
            raise WaveformError(f"the bench saved no {name}")
    half = vdd / 2
    failures = []
    releases = measure.crossings(wave.time, wave["pd"], half, -1)
    asserts = measure.crossings(wave.time, wave["pd"], half, +1)
    if len(releases) != 3 or len(asserts) != 2:
        failures.append(f"pd falls {len(releases)} times and rises {len(asserts)} times; the bench plans 3 and 2")
        return failures
    ends = list(asserts) + [wave.time[-1]]
    wakes = [Wake(wave, half, release, stop) for release, stop in zip(releases, ends)]
    for wake in wakes:
        if wake.reset_end is None:
            failures.append(f"wake at {wake.release * 1e6:.3f} us: rst_n never rises")
            continue
        if len(wake.rises) and wake.rises[0] < wake.reset_end:
            failures.append(f"wake at {wake.release * 1e6:.3f} us: clk_raw runs before rst_n rises")
        check_output_at(wake, failures, "hold", wake.hold_falls, HOLD_EDGE, "high", "falls")
        check_output_at(wake, failures, "clk_ok", wake.ok_rises, OK_EDGE, "high", "rises")
        check_output_at(wake, failures, "clk_en", wake.en_rises, OK_EDGE, "low", "rises")
        if len(wake.hold_rises):
            failures.append(f"wake at {wake.release * 1e6:.3f} us: hold rises again at {wake.hold_rises[0] * 1e6:.3f} us")
        check_gated_clock(wake, failures)

    # Check that each pd lands where the bench means it to
    mid_count = wakes[0].count_before(asserts[0])
    if not HOLD_EDGE < mid_count < OK_EDGE:
        failures.append(f"the first pd comes after {mid_count} clk_raw rises, not mid-count")
    if len(wakes[1].ok_rises) == 0 or wave["clk_out"][wave.time.searchsorted(asserts[1])] <= half:
        failures.append(f"the second pd at {asserts[1] * 1e6:.3f} us does not come in a running clk_out high phase")
    for wake, asserted in zip(wakes, asserts):
        check_power_down(wave, wake, asserted, failures)

    # Check that the last wake runs on
    last = wakes[-1]
    if len(last.ok_rises) == 0 or len(last.out_rises) < RUNNING_PULSES:
        failures.append(f"the last wake gives {len(last.out_rises)} clk_out pulses, not {RUNNING_PULSES} or more")
    return failures


def summary(wave, vdd):
    """Lines that say when each wake counted, held and released, for the bench's log."""
    half = vdd / 2
    releases = measure.crossings(wave.time, wave["pd"], half, -1)
    ends = list(measure.crossings(wave.time, wave["pd"], half, +1)) + [wave.time[-1]]
    lines = []
    for release, stop in zip(releases, ends):
        wake = Wake(wave, half, release, stop)
        marks = [f"pd released at {release * 1e6:.3f} us"]
        for name, times in (("hold falls", wake.hold_falls), ("clk_ok rises", wake.ok_rises),
                            ("clk_en rises", wake.en_rises)):
            if len(times):
                marks.append(f"{name} after {wake.count_before(times[0])} clk_raw rises")
        marks.append(f"{len(wake.out_rises)} clk_out pulses")
        marks.append(f"ends at {stop * 1e6:.3f} us")
        lines.append(", ".join(marks))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 2 else float(argv[1])
        wave = read_wrdata(folder / "seq.dat")
        failures = check(wave, vdd)
        for line in summary(wave, vdd):
            print(f"seq: {line}", flush=True)
    except (KeyError, ValueError, WaveformError, measure.MeasureError) as error:
        print(f"seq check failed: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"seq failure: {failure}", flush=True)
    print(f"failures = {len(failures)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
