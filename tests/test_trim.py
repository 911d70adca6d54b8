"""Trim search on synthetic frequency against code."""

import pytest

from ringclock import trim
from ringclock.trim import TrimError


def linear(per_unit, base=34):
    return lambda code: per_unit * (base + code)


def test_lands_on_the_first_code_in_one_transient():
    result = trim.search(linear(2.0e6 / 48.3))
    assert result.code == 14
    assert result.error_pct == pytest.approx(100 * 0.3 / 48.3, rel=1e-6)
    assert sorted(result.measured) == [14]


def test_predicted_landing_takes_two_transients():
    result = trim.search(linear(2.0e6 / 51.2))
    assert sorted(result.measured) == [14, 17]
    assert result.code == 17


def test_fast_corner_lands_low():
    result = trim.search(linear(2.0e6 / 35.9))
    assert result.code == 2
    assert result.error_pct < 1.5
    assert sorted(result.measured) == [1, 2, 14]


def test_slow_corner_lands_high():
    result = trim.search(linear(2.0e6 / 64.6))
    assert result.code == 31
    assert result.error_pct < 1.5


def test_out_of_reach_reports_the_end_code():
    result = trim.search(linear(2.0e6 / 80))
    assert result.code == 31
    assert result.error_pct == pytest.approx(100 * (1 - 65 / 80), rel=1e-6)
    low = trim.search(linear(2.0e6 / 30))
    assert low.code == 0
    assert low.error_pct == pytest.approx(100 * (34 / 30 - 1), rel=1e-6)


def test_dac_offset_is_followed():
    result = trim.search(linear(2.0e6 / 50, base=30))
    assert result.code == 20
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)


def test_neighbour_only_past_half_a_step():
    # 14 predicts 16; the line through 14 and 16 then steps 47.5 or 46.5 kHz a code
    table = {14: 1.93e6, 16: 2.025e6, 15: 1.98e6}
    wide = trim.search(table.__getitem__)
    assert sorted(wide.measured) == [14, 15, 16]
    assert wide.code == 15
    narrow = trim.search({**table, 16: 2.023e6}.__getitem__)
    assert sorted(narrow.measured) == [14, 16]
    assert narrow.code == 16


def test_neighbour_below_the_target():
    table = {14: 1.93e6, 16: 1.975e6, 17: 2.004e6}
    result = trim.search(table.__getitem__)
    assert sorted(result.measured) == [14, 16, 17]
    assert result.code == 17


def test_stops_once_the_target_is_bracketed():
    # A wide step at the 15-to-16 transition: 15 is low, 16 is high, and both miss by more than half a step
    table = {14: 1.93e6, 16: 2.03e6, 15: 1.955e6}
    result = trim.search(table.__getitem__)
    assert sorted(result.measured) == [14, 15, 16]
    assert result.code == 16


def test_picks_the_smaller_error_in_either_order():
    table = {14: 1.93e6, 16: 2.03e6, 15: 1.99e6}
    assert trim.search(table.__getitem__).code == 15
    mirrored = {14: 1.93e6, 16: 2.03e6, 15: 1.965e6}
    assert trim.search(mirrored.__getitem__).code == 16


def test_search_is_bounded():
    result = trim.search(linear(2.0e6 / 35.9), most=2)
    assert sorted(result.measured) == [1, 14]
    assert result.code == 1


def test_frequency_falling_with_code_fails():
    with pytest.raises(TrimError, match="does not rise"):
        trim.search(lambda code: 3.0e6 - 1e4 * code)


def test_dead_ring_fails():
    with pytest.raises(TrimError, match="gave a frequency"):
        trim.search(lambda code: 0.0)
