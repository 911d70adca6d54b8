"""Waveforms written by ngspice's wrdata, or by write as a binary raw file."""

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
        names = sorted(self.signals)
        listed = ", ".join(names[:12]) + (f" and {len(names) - 12} more" if len(names) > 12 else "")
        raise WaveformError(f"no vector {name} in the waveform (it has {listed})")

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


def read_raw(path, axis="time"):
    """Read a real binary raw file that ngspice's write made (filetype=binary); vectors keep ngspice's names.

    axis names the first vector, the transient's time or a small-signal run's frequency, which becomes the time of the
    Waveforms returned.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: no binary section; write it with filetype=binary")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in header[number + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise WaveformError(f"{path}: a complex raw file is not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: the header gives no number of variables or points") from None
    if len(names) != count or not names or names[0].lower() != axis:
        raise WaveformError(f"{path}: {len(names)} variable names against {count}, starting with {axis}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise WaveformError(f"{path}: {len(body)} bytes of data against {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    return Waveforms(table[:, 0], {name: table[:, column] for column, name in enumerate(names) if column})


def finite(value):
    return value is not None and not math.isnan(value) and not math.isinf(value)
