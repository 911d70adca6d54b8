"""Measurements on synthetic waveforms with known answers."""

from pathlib import Path

import numpy as np
import pytest

from ringclock import measure
from ringclock.measure import MeasureError
from ringclock.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.6
HALF = SUPPLY / 2


def case(name):
    return read_wrdata(CASES / name)


def test_frequency_of_a_2mhz_clock():
    wave = case("clock_2mhz_50.dat")
    assert measure.frequency(wave.time, wave["clk"], HALF) == pytest.approx(2.0e6, rel=1e-4)


def test_frequency_tells_1mhz_from_2mhz():
    wave = case("clock_1mhz_30.dat")
    assert measure.frequency(wave.time, wave["clk"], HALF) == pytest.approx(1.0e6, rel=1e-4)


def test_frequency_in_a_window():
    wave = case("clock_2mhz_50.dat")
    assert measure.frequency(wave.time, wave["clk"], HALF, start=2e-6, stop=4e-6) == pytest.approx(2.0e6, rel=1e-4)


def test_periods_of_a_2mhz_clock():
    wave = case("clock_2mhz_50.dat")
    assert np.allclose(measure.periods(wave.time, wave["clk"], HALF), 0.5e-6, rtol=1e-4)


def test_duty_cycle_of_a_half_clock():
    wave = case("clock_2mhz_50.dat")
    assert measure.duty_cycle(wave.time, wave["clk"], HALF) == pytest.approx(50.0, abs=0.1)


def test_duty_cycle_is_high_time_not_low_time():
    wave = case("clock_1mhz_30.dat")
    assert measure.duty_cycle(wave.time, wave["clk"], HALF) == pytest.approx(30.0, abs=0.1)


def test_duty_cycle_of_the_complement():
    wave = case("clock_1mhz_30.dat")
    assert measure.duty_cycle(wave.time, SUPPLY - wave["clk"], HALF) == pytest.approx(70.0, abs=0.1)


def test_crossings_keep_their_direction():
    wave = case("clock_1mhz_30.dat")
    rising = measure.crossings(wave.time, wave["clk"], HALF, +1)
    falling = measure.crossings(wave.time, wave["clk"], HALF, -1)
    assert rising[0] == pytest.approx(0.1e-6, abs=2e-9)
    assert falling[0] == pytest.approx(0.4e-6, abs=2e-9)


def test_frequency_error_has_no_sign():
    assert measure.error_pct(1.9e6) == pytest.approx(5.0)
    assert measure.error_pct(2.1e6) == pytest.approx(5.0)
    assert measure.error_pct(4.0e6) == pytest.approx(100.0)


def test_wake_time():
    wave = case("wakeup.dat")
    expected = 2e-6 + 15 * 0.5e-6 + 1e-9 - 1e-6
    assert measure.wake_time(wave.time, wave["pd"], wave["clk_ok"], HALF) == pytest.approx(expected, abs=5e-9)


def test_wake_time_fails_without_clk_ok():
    wave = case("wakeup.dat")
    with pytest.raises(MeasureError, match="clk_ok never rises"):
        measure.wake_time(wave.time, wave["pd"], np.zeros_like(wave.time), HALF)


def test_first_gated_period():
    wave = case("wakeup.dat")
    ready = measure.crossings(wave.time, wave["clk_ok"], HALF, +1)[0]
    period = measure.first_gated_period(wave.time, wave["clk_out"], HALF, ready)
    assert period == pytest.approx(0.5e-6, rel=1e-3)


def test_counted_cycles():
    wave = case("wakeup.dat")
    assert measure.counted_cycles(wave.time, wave["clk_raw"], wave["rst_n"], wave["clk_ok"], HALF) == 16


def test_runts_found():
    wave = case("runts.dat")
    assert measure.runt_count(wave.time, wave["clk_out"], SUPPLY) == 2


def test_whole_clock_has_no_runts():
    wave = case("clock_2mhz_50.dat")
    assert measure.runt_count(wave.time, wave["clk"], SUPPLY) == 0


def test_narrow_low_gap_is_a_runt():
    time = np.arange(0, 3e-6, 1e-9)
    high = ((time > 0.5e-6) & (time < 1.5e-6)) | ((time > 1.6e-6) & (time < 2.5e-6))
    assert measure.runt_count(time, SUPPLY * high, SUPPLY) == 1


def test_average_current():
    wave = case("current.dat")
    assert -measure.average(wave.time, wave["i(vdd)"], 0.5e-6, 3.5e-6) == pytest.approx(3e-6, rel=1e-3)


def test_average_outside_the_run_fails():
    wave = case("current.dat")
    with pytest.raises(MeasureError, match="outside the run"):
        measure.average(wave.time, wave["i(vdd)"], 0.5e-6, 9e-6)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.frequency(time, np.zeros_like(time), HALF)


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_wrdata(CASES / "absent.dat")


def test_empty_file_fails():
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(CASES / "empty.dat")


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(CASES / "garbled.dat")


def test_wrong_column_count_fails():
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(CASES / "columns.dat")


def test_unknown_vector_fails():
    wave = case("clock_2mhz_50.dat")
    with pytest.raises(WaveformError, match="no vector"):
        wave["clk_ok"]
