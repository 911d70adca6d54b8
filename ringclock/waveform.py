"""Waveforms written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or can't be read."""


class Waveforms:
    """Columns of one transient, by vector name, on a common time axis."""

    def __init__(self, time, signals):
        self.time = np.asarray(time, dtype=float)
        self.signals = {name.lower(): np.asarray(values, dtype=float) for name, values in signals.items()}
        if self.time.ndim != 1 or len(self.time) < 2:
            raise WaveformError("a waveform needs at least two time points")
        if np.any(np.diff(self.time) < 0):
            raise WaveformError("time must not run backwards")
        for name, values in self.signals.items():
            if values.shape != self.time.shape:
                raise WaveformError(f"{name} has {len(values)} points against {len(self.time)} time points")
            if not np.all(np.isfinite(values)):
                raise WaveformError(f"{name} holds a value that is not a finite number")

    def __getitem__(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.signals:
                return self.signals[candidate]
        raise WaveformError(f"no vector {name} in the waveform (it has {', '.join(sorted(self.signals))})")

    def __contains__(self, name):
        key = name.lower()
        return key in self.signals or f"v({key})" in self.signals


def read_wrdata(path):
    """Read a file that wrdata wrote with wr_singlescale and wr_vecnames set. Lines that begin with # are notes."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    text = path.read_text(errors="replace")
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")
    names = lines[0]
    if len(names) < 2 or names[0].lower() != "time":
        raise WaveformError(f"{path}: the first line must name the vectors, starting with time")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(words)} columns against {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {' '.join(words)[:80]}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    return Waveforms(table[:, 0], {name: table[:, column] for column, name in enumerate(names) if column})


def finite(value):
    return value is not None and not math.isnan(value) and not math.isinf(value)
