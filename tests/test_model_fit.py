"""Fits and readings of the Verilog-A model bench."""

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from ringclock import model_fit
from ringclock.model_fit import FitError, ModelCard

CASES = Path(__file__).parent / "cases"
VERILOG_A = Path(__file__).resolve().parent.parent / "model" / "ringclock.va"


def card(**changes):
    values = dict(rset=1.25e6, n_base=34.1, dac_line=0.01, vring_fit=1.0, rail_line=5e-4, q_ring=3.1e-13,
                  t_switch=33e-9, tc_ring=-8e-4, hold_ratio=1.0, dip=0.2, tau_rise=0.5e-6, tau_qfg=1.4e-6,
                  t_bias=2e-6, vdd_fit=1.6, temp_fit=27.0)
    values.update(changes)
    return ModelCard(**values)


# Resistor and DAC

def test_resistor_factor_is_one_at_the_kit_nominal_and_rises_when_hot():
    assert model_fit.resistor_factor(30.0) == pytest.approx(1.0)
    assert model_fit.resistor_factor(80.0) == pytest.approx(1 + 0.514e-3 * 50 + 1.22e-6 * 2500)
    assert model_fit.resistor_factor(-20.0) == pytest.approx(1 - 0.514e-3 * 50 + 1.22e-6 * 2500)


def test_dac_fit_recovers_rset_and_base():
    known = card(rset=1.3e6, n_base=34.4)
    currents = {code: known.dac_current(code, 1.6, 85.0) for code in (0, 15)}
    rset, base = model_fit.fit_dac(currents, 85.0)
    assert rset == pytest.approx(1.3e6, rel=1e-9)
    assert base == pytest.approx(34.4, rel=1e-9)


def test_dac_fit_does_not_read_the_judged_code():
    known = card()
    currents = {code: known.dac_current(code, 1.6, 27.0) for code in (0, 15)}
    currents[16] = 2 * known.dac_current(16, 1.6, 27.0)
    assert model_fit.fit_dac(currents, 27.0) == pytest.approx((known.rset, known.n_base), rel=1e-9)


def test_dac_fit_fails_without_a_code_or_with_a_falling_current():
    with pytest.raises(FitError):
        model_fit.fit_dac({0: 4.5e-7}, 27.0)
    with pytest.raises(FitError):
        model_fit.fit_dac({0: 6.5e-7, 15: 4.5e-7}, 27.0)


def test_bit_four_slip_moves_the_judged_code_only():
    # Bit 4 a tenth strong: codes 0 and 15 are unchanged, code 16 carries 1.6 units more
    known = card()
    unit = known.unit_current(27.0)
    currents = {code: known.dac_current(code, 1.6, 27.0) for code in (0, 15)}
    rset, base = model_fit.fit_dac(currents, 27.0)
    fitted = dataclasses.replace(known, rset=rset, n_base=base)
    slipped = (known.n_base + 16 * 1.1) * unit
    assert 100 * (slipped / fitted.dac_current(16, 1.6, 27.0) - 1) == pytest.approx(100 * 1.6 / 50.1, rel=1e-6)


# Ring

def test_ring_fit_recovers_charge_and_fixed_time():
    currents = [455e-9, 668e-9, 868e-9]
    frequencies = [1 / (3.1e-13 / current + 33e-9) for current in currents]
    charge, fixed, residuals = model_fit.fit_ring(currents, frequencies)
    assert charge == pytest.approx(3.1e-13, rel=1e-9)
    assert fixed == pytest.approx(33e-9, rel=1e-6)
    assert np.max(np.abs(residuals)) < 1e-9


def test_ring_fit_fails_on_one_current_or_a_frequency_that_falls_with_current():
    with pytest.raises(FitError):
        model_fit.fit_ring([668e-9, 668e-9], [2e6, 2e6])
    with pytest.raises(FitError):
        model_fit.fit_ring([455e-9, 868e-9], [2.5e6, 1.4e6])
    with pytest.raises(FitError):
        model_fit.fit_ring([455e-9, 868e-9], [1.4e6])


def test_settling_fit_recovers_a_known_dip():
    rise, qfg = model_fit.RISE_GRID[12], model_fit.QFG_GRID[22]
    times = np.arange(0.3e-6, 11e-6, 0.49e-6)
    frequencies = 2.03e6 * (1 - 0.3 * (np.exp(-times / qfg) - np.exp(-times / rise)))
    dip, found_rise, found_qfg = model_fit.fit_settling(times, frequencies, 2.03e6)
    assert dip == pytest.approx(0.3, rel=1e-6)
    assert (found_rise, found_qfg) == (rise, qfg)
    dip, *_ = model_fit.fit_settling(times, 2.03e6 * (1 + 0.3 * (np.exp(-times / qfg) - np.exp(-times / rise))), 2.03e6)
    assert dip == pytest.approx(-0.3, rel=1e-6)


def test_settling_fit_fails_on_too_few_periods():
    with pytest.raises(FitError):
        model_fit.fit_settling([1e-6, 2e-6, 3e-6], [1.9e6, 2.0e6, 2.02e6], 2.03e6)
    with pytest.raises(FitError):
        model_fit.fit_settling(np.arange(1, 8) * 1e-6, np.full(7, 2e6), 0.0)


def test_level_fit_extrapolates_the_settled_frequency():
    times = np.arange(2e-6, 6e-6, 0.4e-6)
    rising = 2.5774e6 - 0.4e6 * np.exp(-times / 1.2e-6)
    falling = 1.4079e6 + 0.3e6 * np.exp(-times / 1.2e-6)
    assert model_fit.fit_level(times, rising, 1.2e-6) == pytest.approx(2.5774e6, rel=1e-9)
    assert model_fit.fit_level(times, falling, 1.2e-6) == pytest.approx(1.4079e6, rel=1e-9)
    with pytest.raises(FitError):
        model_fit.fit_level(times[:2], rising[:2], 1.2e-6)


# Slopes and the judged error

def test_relative_slope_has_its_sign():
    assert model_fit.relative_slope(1.6, 100.0, 1.9, 101.0) == pytest.approx(0.01 / 0.3)
    assert model_fit.relative_slope(1.9, 101.0, 1.6, 100.0) == pytest.approx((100 / 101 - 1) / -0.3)
    with pytest.raises(FitError):
        model_fit.relative_slope(1.6, 100.0, 1.6, 101.0)


def test_error_is_absolute_and_relative_to_the_circuit():
    assert model_fit.error_pct(2.04e6, 2.0e6) == pytest.approx(2.0)
    assert model_fit.error_pct(1.96e6, 2.0e6) == pytest.approx(2.0)
    assert model_fit.error_pct(2.0e6, 1.96e6) == pytest.approx(100 * 0.04 / 1.96)
    with pytest.raises(FitError):
        model_fit.error_pct(2.0e6, 0.0)


# Card and model

def test_card_frequency_follows_the_equations():
    known = card()
    unit = 0.6 / (36 * 1.25e6 * model_fit.resistor_factor(27.0))
    current = (34.1 + 16) * unit
    assert known.dac_current(16, 1.6, 27.0) == pytest.approx(current, rel=1e-12)
    assert known.frequency(16, 1.6, 27.0) == pytest.approx(1 / (3.1e-13 / current + 33e-9), rel=1e-12)
    assert known.frequency(31, 1.6, 27.0) > known.frequency(0, 1.6, 27.0)
    plain = card(tc_ring=0.0)
    assert plain.frequency(16, 1.6, 85.0) < plain.frequency(16, 1.6, -20.0)
    assert known.frequency(16, 1.6, 85.0) / plain.frequency(16, 1.6, 85.0) > 1


def test_card_names_every_parameter_of_the_verilog_a_model():
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", VERILOG_A.read_text()))
    text = card().text()
    named = set(re.findall(r"(\w+)=", text))
    assert named == {field.name for field in dataclasses.fields(ModelCard)}
    assert named <= declared
    assert text.startswith(".model ringclock_card ringclock_model\n")


# ngspice logs

def test_results_are_read_from_a_log():
    results = model_fit.read_results(CASES / "model_bias.log")
    assert results["dac0"] == pytest.approx(4.54575e-07)
    assert results["dac15_other_temp"] == pytest.approx(6.33719e-07)
    assert model_fit.need(results, ["vring", "vring_other_vdd"], "the case") == [0.99916, 0.99932]


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(FitError):
        model_fit.read_results(CASES / "model_garbled.log")
    with pytest.raises(FitError):
        model_fit.read_results(tmp_path / "absent.log")
    results = model_fit.read_results(CASES / "model_bias.log")
    with pytest.raises(FitError):
        model_fit.need(results, ["dac16"], "the case")


def test_second_points_lie_across_the_range():
    assert model_fit.other_supply(1.3) == 1.9
    assert model_fit.other_supply(1.9) == 1.3
    assert model_fit.other_temperature(-20.0) == 85.0
    assert model_fit.other_temperature(85.0) == -20.0
