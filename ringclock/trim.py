"""Trim code search on f = a (N + code)."""

import dataclasses

from .measure import TARGET_HZ, error_pct

CODES = range(32)

# The DAC's base of 34 units plus the ring's own offset, from the line through codes 14 and 30 on the
# whole circuit at tt (1.95094 and 2.54968 MHz). Only the first prediction uses it.
N_EFFECTIVE = 38

# A search that has not bracketed the target by then stops with the best code measured
MOST_TRANSIENTS = 6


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


def search(measure, target=TARGET_HZ, first=14, offset=N_EFFECTIVE, codes=CODES, most=MOST_TRANSIENTS):
    """The code whose measured frequency lies nearest the target.

    measure(code) returns a frequency. The first code and the line f = a (offset + code) through it predict the
    landing code. From then on the line runs through the two measured codes farthest apart, and each landing
    that misses the target by more than half a step of it moves to the code that the line puts at the target,
    at least one code towards the target. The search ends once a landing is within half a step, or the target
    lies between two measured neighbours, or at the end of the range.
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

    def clamp(code):
        return min(max(code, lowest), highest)

    # Predict the landing from the first code
    slope = frequency(first) / (offset + first)
    landing = clamp(round(first + (target - measured[first]) / slope))

    # Move along the line until the target is within half a step or bracketed
    while True:
        miss = frequency(landing) - target
        if len(measured) > 1:
            low, high = min(measured), max(measured)
            slope = (measured[high] - measured[low]) / (high - low)
            if slope <= 0:
                raise TrimError(f"the frequency does not rise with the code ({measured[low]:.5g} Hz at {low}, "
                                f"{measured[high]:.5g} Hz at {high})")
        if abs(miss) <= slope / 2 or len(measured) >= most:
            break
        towards = -1 if miss > 0 else 1
        following = clamp(landing + towards * max(1, abs(round(miss / slope))))
        if following in measured:
            following = clamp(landing + towards)
        if following == landing or following in measured:
            break
        landing = following

    best = min(measured, key=lambda code: (abs(measured[code] - target), code))
    return TrimResult(best, measured[best], error_pct(measured[best], target), dict(sorted(measured.items())))
