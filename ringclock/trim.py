"""Trim code search on f = a (N0 + code)."""

import dataclasses

from .measure import TARGET_HZ, error_pct

CODES = range(32)


class TrimError(ValueError):
    """A trim search that can't find a code."""


@dataclasses.dataclass
class TrimResult:
    code: int
    frequency: float
    error_pct: float
    measured: dict

    @property
    def transients(self):
        return len(self.measured)


def search(measure, target=TARGET_HZ, first=(14, 30), codes=CODES):
    """The code whose measured frequency lies nearest the target.

    measure(code) returns a frequency. Two codes fix the line f = a (N0 + code), and the code that the line
    puts at the target is measured. Its neighbour on the target's side is measured too, but only where the
    landing code misses the target by more than half a step of the line.
    """
    lowest, highest = min(codes), max(codes)
    measured = {}

    def frequency(code):
        if code not in measured:
            value = measure(code)
            if not value > 0:
                raise TrimError(f"code {code} gave a frequency of {value}")
            measured[code] = value
        return measured[code]

    # Fit the line through two codes
    low, high = sorted(first)
    if low == high:
        raise TrimError("the search needs two different first codes")
    slope = (frequency(high) - frequency(low)) / (high - low)
    if slope <= 0:
        raise TrimError(f"the frequency does not rise with the code ({measured[low]:.5g} Hz at {low}, {measured[high]:.5g} Hz at {high})")

    # Measure the landing code, and its neighbour where the landing misses by more than half a step
    offset = frequency(low) / slope - low
    landing = min(max(round(target / slope - offset), lowest), highest)
    miss = frequency(landing) - target
    if abs(miss) > slope / 2:
        neighbour = landing - 1 if miss > 0 else landing + 1
        if lowest <= neighbour <= highest:
            frequency(neighbour)

    best = min(measured, key=lambda code: (abs(measured[code] - target), code))
    return TrimResult(best, measured[best], error_pct(measured[best], target), dict(sorted(measured.items())))
