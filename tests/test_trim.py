"""Trim search on synthetic frequency against code."""

import pytest

from ringclock import trim
from ringclock.trim import TrimError


def linear(per_unit, base=34):
    return lambda code: per_unit * (base + code)


def test_lands_on_the_nearest_code():
    result = trim.search(linear(2.0e6 / 48.3))
    assert result.code == 14
    assert result.error_pct == pytest.approx(100 * 0.3 / 48.3, rel=1e-6)
    assert sorted(result.measured) == [14, 30]


def test_fast_corner_lands_low():
    result = trim.search(linear(2.0e6 / 35.9))
    assert result.code == 2
    assert result.error_pct < 1.5


def test_slow_corner_lands_high():
    result = trim.search(linear(2.0e6 / 64.6))
    assert result.code == 31
    assert result.error_pct < 1.5


def test_out_of_reach_reports_the_end_code():
    result = trim.search(linear(2.0e6 / 80))
    assert result.code == 31
    assert result.error_pct == pytest.approx(100 * (1 - 65 / 80), rel=1e-6)


def test_dac_offset_is_followed():
    result = trim.search(linear(2.0e6 / 50, base=30))
    assert result.code == 20
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)


def test_landing_on_a_new_code_takes_three_transients():
    result = trim.search(linear(2.0e6 / 51.2))
    assert sorted(result.measured) == [14, 17, 30]
    assert result.code == 17


def test_neighbour_only_past_half_a_step():
    # The line through 14 and 30 steps 25 kHz a code and lands on 18
    table = {14: 1.90e6, 30: 2.30e6, 17: 1.99e6, 18: 2.015e6, 19: 2.04e6, 16: 1.96e6}
    wide = trim.search(table.__getitem__)
    assert sorted(wide.measured) == [14, 17, 18, 30]
    assert wide.code == 17
    narrow = trim.search({**table, 18: 2.01e6}.__getitem__)
    assert sorted(narrow.measured) == [14, 18, 30]
    assert narrow.code == 18


def test_neighbour_below_the_target():
    table = {14: 1.90e6, 30: 2.30e6, 18: 1.985e6, 19: 2.008e6, 17: 1.96e6}
    result = trim.search(table.__getitem__)
    assert sorted(result.measured) == [14, 18, 19, 30]
    assert result.code == 19


def test_picks_the_smaller_error_in_either_order():
    table = {14: 1.90e6, 30: 2.30e6, 17: 1.99e6, 18: 2.015e6}
    assert trim.search(table.__getitem__).code == 17
    mirrored = {14: 1.90e6, 30: 2.30e6, 17: 1.985e6, 18: 2.0137e6}
    assert trim.search(mirrored.__getitem__).code == 18


def test_frequency_falling_with_code_fails():
    with pytest.raises(TrimError, match="does not rise"):
        trim.search(lambda code: 3.0e6 - 1e4 * code)


def test_dead_ring_fails():
    with pytest.raises(TrimError, match="gave a frequency"):
        trim.search(lambda code: 0.0)
