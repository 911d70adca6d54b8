"""Clock measurements on sampled waveforms."""

import numpy as np

TARGET_HZ = 2.0e6


class MeasureError(ValueError):
    """A waveform that does not hold what a measurement needs."""


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds a value that is not finite")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise MeasureError(f"the window from {start:g} to {stop:g} s is empty")
    return time, values, start, stop


def crossings(time, values, level, direction=+1, start=None, stop=None):
    """Times at which values cross level upward (direction +1) or downward (-1), linearly interpolated."""
    time, values, start, stop = _window(time, values, start, stop)
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    found = time[index] + fraction * (time[index + 1] - time[index])
    return found[(found >= start) & (found <= stop)]


def periods(time, values, level, start=None, stop=None):
    edges = crossings(time, values, level, +1, start, stop)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising edges through {level:g} in the window; a period needs two")
    return np.diff(edges)


def frequency(time, values, level, start=None, stop=None):
    """Mean frequency over the whole periods between the first and last rising edge of the window."""
    edges = crossings(time, values, level, +1, start, stop)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges through {level:g} in the window; a frequency needs three")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, values, level, start=None, stop=None):
    """High time over period, in percent, over the whole periods of the window."""
    rising = crossings(time, values, level, +1, start, stop)
    falling = crossings(time, values, level, -1, start, stop)
    if len(rising) < 2:
        raise MeasureError(f"{len(rising)} rising edges in the window; a duty cycle needs a whole period")
    high = 0.0
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {first:.4g} s")
        high += inside[0] - first
    return 100.0 * high / (rising[-1] - rising[0])


def error_pct(frequency_hz, target_hz=TARGET_HZ):
    """Distance from the target, in percent of the target."""
    if target_hz <= 0 or not np.isfinite(frequency_hz):
        raise MeasureError("a frequency error needs a finite frequency and a positive target")
    return 100.0 * abs(frequency_hz - target_hz) / target_hz


def release_time(time, pd, level):
    """The first falling edge of pd."""
    edges = crossings(time, pd, level, -1)
    if len(edges) == 0:
        raise MeasureError("pd never falls through its threshold")
    return edges[0]


def wake_time(time, pd, clk_ok, level):
    """Seconds from the first release of pd to the first rise of clk_ok after it."""
    release = release_time(time, pd, level)
    ready = crossings(time, clk_ok, level, +1, start=release)
    if len(ready) == 0:
        raise MeasureError("clk_ok never rises after pd is released")
    return ready[0] - release


def first_gated_period(time, clk_out, level, after):
    """The period between the first two rising edges of clk_out after a time."""
    edges = crossings(time, clk_out, level, +1, start=after)
    if len(edges) < 2:
        raise MeasureError(f"clk_out has {len(edges)} rising edges after {after:.4g} s; a period needs two")
    return edges[1] - edges[0]


def counted_cycles(time, clk_raw, rst_n, clk_ok, level):
    """Rising edges of clk_raw from the release of reset up to the rise of clk_ok."""
    released = crossings(time, rst_n, level, +1)
    if len(released) == 0:
        raise MeasureError("rst_n never rises")
    ready = crossings(time, clk_ok, level, +1, start=released[0])
    if len(ready) == 0:
        raise MeasureError("clk_ok never rises after reset is released")
    return len(crossings(time, clk_raw, level, +1, start=released[0], stop=ready[0]))


def runt_count(time, values, supply, start=None, stop=None, min_width=200e-9):
    """Pulses of either polarity that are narrower than min_width at half swing or never reach 90% of the swing.

    An excursion above 10% of the supply is a high pulse and one below 90% is a low pulse. An excursion cut
    by the edge of the window is not judged.
    """
    time, values, start, stop = _window(time, values, start, stop)
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    if len(time) < 2:
        raise MeasureError("the window holds fewer than two points")
    if supply <= 0:
        raise MeasureError("the supply must be positive")
    count = 0
    for polarity in (+1, -1):
        signal = values if polarity > 0 else supply - values
        active = signal > 0.1 * supply
        change = np.nonzero(np.diff(active.astype(int)))[0] + 1
        bounds = np.concatenate(([0], change, [len(signal)]))
        for begin, end in zip(bounds[:-1], bounds[1:]):
            if not active[begin] or begin == 0 or end == len(signal):
                continue
            piece_time, piece = time[begin - 1:end + 1], signal[begin - 1:end + 1]
            if piece.max() < 0.9 * supply:
                count += 1
                continue
            up = crossings(piece_time, piece, 0.5 * supply, +1)
            down = crossings(piece_time, piece, 0.5 * supply, -1)
            if len(up) == 0 or len(down) == 0 or down[-1] - up[0] < min_width:
                count += 1
    return count


def average(time, values, start, stop):
    """Time average of a sampled quantity over a window, by the trapezoid rule."""
    time, values, start, stop = _window(time, values, start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window from {start:g} to {stop:g} s is outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[:-1] + samples[1:]) / 2) / (stop - start))
