"""Jitter arithmetic on spectra and waveforms with known answers, and the netlists and noise files it reads."""

import math
from pathlib import Path

import numpy as np
import pytest

from ringclock import jitter
from ringclock.jitter import JitterError

PERIOD = 0.5e-6
FREQUENCY = np.logspace(2, 10, 1601)
RING = (Path(__file__).parent / "cases" / "jitter_ring.spice").read_text()
CHARGE = 1.602176634e-19


# Spectra

def test_flat_density_integrates_to_density_times_band():
    assert jitter.integrate(FREQUENCY, np.full_like(FREQUENCY, 4e-12), 1e3, 1e6) == pytest.approx(4e-12 * 999e3, rel=1e-6)


def test_band_edges_between_points_are_interpolated():
    coarse = np.array([1e3, 1e4, 1e5])
    assert jitter.integrate(coarse, np.ones(3), 2e3, 5e4) == pytest.approx(4.8e4, rel=1e-9)


def test_white_frequency_noise_averaged_over_one_period():
    # A period's mean of white relative noise S has variance S / (2 T)
    density = 1e-12
    variance = jitter.bias_variance(FREQUENCY, np.full_like(FREQUENCY, density), PERIOD, 1e2, 1e10)
    assert variance == pytest.approx(density / (2 * PERIOD), rel=0.01)


def test_slow_frequency_noise_passes_whole():
    density = np.where(FREQUENCY < 1e4, 1e-10, 0.0)
    variance = jitter.bias_variance(FREQUENCY, density, PERIOD, 1e2, 1e10)
    assert variance == pytest.approx(1e-10 * (1e4 - 1e2), rel=0.02)


def test_a_band_outside_the_spectrum_fails():
    with pytest.raises(JitterError):
        jitter.integrate(FREQUENCY, np.ones_like(FREQUENCY), 10, 1e6)
    with pytest.raises(JitterError):
        jitter.integrate(FREQUENCY, np.ones_like(FREQUENCY), 1e6, 1e5)


def test_a_garbled_spectrum_fails():
    with pytest.raises(JitterError):
        jitter.integrate(FREQUENCY[::-1], np.ones_like(FREQUENCY))
    with pytest.raises(JitterError):
        jitter.integrate(FREQUENCY, np.full_like(FREQUENCY, np.nan))
    with pytest.raises(JitterError):
        jitter.integrate(FREQUENCY, -np.ones_like(FREQUENCY))


# Edges

def test_white_current_noise_over_a_window_carries_half_its_density_times_the_window():
    window = 50e-9
    variance = jitter.charge_variance(FREQUENCY, np.full_like(FREQUENCY, 1e-24), window, 1e2, 1e10)
    assert variance == pytest.approx(1e-24 * window / 2, rel=0.01)


def test_noise_slower_than_the_window_passes_whole():
    window = 50e-9
    density = np.where(FREQUENCY < 1e4, 1e-24, 0.0)
    variance = jitter.charge_variance(FREQUENCY, density, window, 1e2, 1e10)
    assert variance == pytest.approx(1e-24 * (1e4 - 1e2) * window ** 2, rel=0.02)


def test_edge_time_is_capacitance_times_swing_over_current():
    assert jitter.edge_time(100e-15, 0.5, -1e-6) == pytest.approx(50e-9, rel=1e-12)
    assert jitter.edge_time(100e-15, 0.5, 2e-6) == pytest.approx(25e-9, rel=1e-12)


def test_shot_noise_edge_has_q_c_swing_over_current_squared():
    # 2 q I over t = C dV / I gives sigma^2 = q C dV / I^2: 100 fF, 0.5 V, 1 uA is 89.5 ps
    current, capacitance, swing = 1e-6, 100e-15, 0.5
    density = np.full_like(FREQUENCY, 2 * CHARGE * current)
    charge, thermal = jitter.edge_variance(FREQUENCY, density, current, capacitance, swing, 300.0, 1e2, 1e10)
    assert math.sqrt(charge) == pytest.approx(math.sqrt(CHARGE * capacitance * swing) / current, rel=0.01)
    assert math.sqrt(charge) == pytest.approx(89.5e-12, rel=0.01)
    # kT/C over the slew I / C: 300 K, 100 fF, 1 uA is 20.4 ps
    assert math.sqrt(thermal) == pytest.approx(20.35e-12, rel=0.01)


def test_a_falling_edge_current_gives_the_same_variance():
    density = np.full_like(FREQUENCY, 1e-24)
    rising = jitter.edge_variance(FREQUENCY, density, -1e-6, 100e-15, 0.5, 300.0, 1e2, 1e10)
    falling = jitter.edge_variance(FREQUENCY, density, 1e-6, 100e-15, 0.5, 300.0, 1e2, 1e10)
    assert rising == pytest.approx(falling, rel=1e-12)


def test_an_edge_without_current_capacitance_or_swing_fails():
    density = np.full_like(FREQUENCY, 1e-24)
    for current, capacitance, swing in ((0.0, 1e-13, 0.5), (1e-6, 0.0, 0.5), (1e-6, 1e-13, -0.1)):
        with pytest.raises(JitterError):
            jitter.edge_variance(FREQUENCY, density, current, capacitance, swing, 300.0, 1e2, 1e10)


def test_terms_add_in_power_over_the_edges_of_a_period():
    # Five rising and five falling edges of 100 and 200 ps over 500 ns: sqrt(5 (1e-20 + 4e-20)) / 500 ns = 0.1%
    rise, fall = (100e-12) ** 2, (200e-12) ** 2
    assert jitter.period_jitter_pct(0.0, rise, fall, PERIOD) == pytest.approx(0.1, rel=1e-9)
    assert jitter.period_jitter_pct(0.0, fall, rise, PERIOD) == pytest.approx(0.1, rel=1e-9)
    assert jitter.period_jitter_pct(1e-6, rise, fall, PERIOD) == pytest.approx(0.1 * math.sqrt(2), rel=1e-9)
    assert jitter.period_jitter_pct(4e-6, 0.0, 0.0, PERIOD) == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(JitterError):
        jitter.period_jitter_pct(1e-6, rise, fall, 0.0)


# Waveform of the running ring

def running_wave(stop=2.0e-6):
    # Output rises 0.1 to 1.0 V at 20 V/us from 100 ns into each 500 ns period, and falls at 10 V/us from 350 ns,
    # so it crosses 0.5 V 20 ns after the rise starts and 50 ns after the fall starts
    knots_time, knots_value = [], []
    for start in np.arange(0, stop, PERIOD):
        knots_time += [start + 100e-9, start + 145e-9, start + 350e-9, start + 440e-9]
        knots_value += [0.1, 1.0, 1.0, 0.1]
    time = np.arange(0, stop, 1e-9)
    out = np.interp(time, knots_time, knots_value)
    return {"time": time, "out": out, "input": 0.1e6 * time, "vring": np.ones_like(time),
            "gn": 0.5 + 0.01 * np.sin(2 * np.pi * time / PERIOD), "gp": np.full_like(time, 0.45),
            "rise": np.full_like(time, -1e-6), "fall": np.full_like(time, 2e-6)}


def test_last_period_edges_are_read_at_half_the_rail():
    period, means, edges = jitter.running_edges(running_wave(), {"rise": "rise", "fall": "fall"}, 0.3e-6)
    assert period == pytest.approx(500e-9, rel=1e-6)
    assert means["gn"] == pytest.approx(0.5, abs=1e-5) and means["gp"] == pytest.approx(0.45, abs=1e-9)
    rise, fall = edges["rise"], edges["fall"]
    assert rise["time"] == pytest.approx(1620e-9, rel=1e-6) and fall["time"] == pytest.approx(1400e-9, rel=1e-6)
    assert rise["slew"] == pytest.approx(20e6, rel=1e-6) and fall["slew"] == pytest.approx(10e6, rel=1e-6)
    assert rise["swing"] == pytest.approx(0.4, rel=1e-6) and fall["swing"] == pytest.approx(0.5, rel=1e-6)
    assert rise["input"] == pytest.approx(0.162, rel=1e-4) and fall["input"] == pytest.approx(0.140, rel=1e-4)
    assert rise["current"] == pytest.approx(1e-6) and fall["current"] == pytest.approx(2e-6)
    assert rise["trip"] == pytest.approx(0.5)


def test_crossings_are_found_in_one_direction():
    time = np.linspace(0, 1, 1001)
    values = np.sin(2 * np.pi * 2 * time)
    up, _ = jitter.crossings(time, values, 0.0, True)
    down, _ = jitter.crossings(time, values, 0.0, False)
    assert np.allclose(up, [0.5], atol=1e-9) and np.allclose(down, [0.25, 0.75], atol=1e-9)


def test_a_ring_that_did_not_run_or_a_missing_vector_fails():
    wave = running_wave()
    with pytest.raises(JitterError, match="less than a period"):
        jitter.running_edges(wave, {"rise": "rise", "fall": "fall"}, 1.5e-6)
    still = dict(wave, out=np.full_like(wave["time"], 0.45))
    with pytest.raises(JitterError):
        jitter.running_edges(still, {"rise": "rise", "fall": "fall"}, 0.3e-6)
    del wave["gp"]
    with pytest.raises(JitterError, match="gp"):
        jitter.running_edges(wave, {"rise": "rise", "fall": "fall"}, 0.3e-6)


# Netlists

def test_stage_one_is_copied_for_each_edge():
    text, paths = jitter.held_ring(RING)
    assert ".subckt qfg_ring_held vdd vss vring idac pd preset osc vgn vgp rise_in rise_out rise_bias_n rise_bias_p " \
           "fall_in fall_out fall_bias_n fall_bias_p" in text
    assert "X1_rise rise_out rise_in rise_pm vring sky130_fd_pr__pfet_01v8" in text
    assert "X5_fall fall_nm fall_gn vlow vss sky130_fd_pr__nfet_01v8" in text
    assert "X7_rise rise_gn preset rise_bias_n vss" in text and "X8_fall fall_gp preset fall_bias_p vss" in text
    assert "X6_rise rise_in rise_gn sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in text
    assert "Cw1_fall fall_out fall_gn 1.2898e-16" in text
    assert not any(name in text for name in ("X9_", "X10_", "X11_", "Cw2_"))
    assert "X10 idac idac nb1 vss" in text and "Cw2 n1 n2" in text
    assert [parsed[0] for parsed in paths["rise"]] == ["X1", "X3", "X4"]
    assert [parsed[0] for parsed in paths["fall"]] == ["X2", "X5"]


def test_ring_devices_are_sorted_into_bias_and_stack():
    _, lines = jitter.flat_ring(RING)
    assert jitter.ring_bias_devices(lines) == {"x10"}
    assert [parsed[0] for parsed in jitter.stack_devices(lines)] == ["X10"]


def test_a_ring_without_a_charging_path_fails():
    with pytest.raises(JitterError, match="starving"):
        jitter.held_ring(RING.replace("x1_pm x1_gp", "x1_pm vbp"))
    with pytest.raises(JitterError, match="switches"):
        jitter.held_ring(RING.replace("X2 n1 n5", "X2 n1 n4"))
    with pytest.raises(JitterError, match="hierarchical"):
        jitter.held_ring(RING.replace("X11 vss n1", "X12 vring vss vlow n5 n1 idac vbp vgn vgp preset qfg_ring_stage\nX11 vss n1"))
    with pytest.raises(JitterError, match="no qfg_ring"):
        jitter.held_ring("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")


# Noise files

def test_noise_sources_are_split_without_their_parts():
    ones = np.ones(3)
    vectors = {"frequency": np.array([1.0, 2.0, 3.0]), "onoise_spectrum": 2 * ones,
               "onoise.m.xvtoi.xm1.msky130_fd_pr__nfet_01v8": ones,
               "onoise.m.xvtoi.xm1.msky130_fd_pr__nfet_01v8.id": ones,
               "onoise_r.xvtoi.xrs1.rbody": ones, "onoise_r.xvtoi.xrs1.rbody_thermal": ones,
               "onoise.m.xring.x5_fall.msky130_fd_pr__nfet_01v8": ones, "onoise_rref_source": ones}
    sources = jitter.contributions(vectors)
    assert sorted(sources) == ["onoise.m.xring.x5_fall.msky130_fd_pr__nfet_01v8", "onoise.m.xvtoi.xm1.msky130_fd_pr__nfet_01v8",
                               "onoise_r.xvtoi.xrs1.rbody", "onoise_rref_source"]
    bias, resistors = jitter.bias_split(sources, ring_bias=set())
    assert np.allclose(bias, 2) and np.allclose(resistors, 1)
    assert np.allclose(jitter.path_density(sources, ["X5_fall"]), 1)
    with pytest.raises(JitterError, match="x2_fall"):
        jitter.path_density(sources, ["X5_fall", "X2_fall"])


def test_silent_resistors_or_sources_that_miss_the_total_fail():
    ones = np.ones(3)
    with pytest.raises(JitterError, match="add up"):
        jitter.contributions({"frequency": np.array([1.0, 2.0, 3.0]), "onoise_spectrum": 3 * ones,
                              "onoise_r.xvtoi.xrs1.rbody": ones})
    sources = jitter.contributions({"frequency": np.array([1.0, 2.0, 3.0]), "onoise_spectrum": ones,
                                    "onoise.m.xvtoi.xm1.msky130_fd_pr__nfet_01v8": ones})
    with pytest.raises(JitterError, match="poly resistor"):
        jitter.bias_split(sources, ring_bias=set())


def test_echoed_values_are_read_and_a_missing_one_fails():
    log = "op: idac 0.5532 V, vring 0.9988 V, stack_current 6.68e-07 A\nheld: rise_current -1.6872e-06 A, fall_current 8.089e-07 A\n"
    values = jitter.report_values(log, ("idac", "rise_current", "fall_current"))
    assert values == {"idac": 0.5532, "rise_current": -1.6872e-06, "fall_current": 8.089e-07}
    with pytest.raises(JitterError, match="fall_current"):
        jitter.report_values(log.replace("fall_current", "fall"), ("fall_current",))


def raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())
    return path


def test_binary_raw_is_read(tmp_path):
    table = [[1e3, 2e-9], [1e4, 1e-9]]
    vectors = jitter.read_binary_raw(raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], table), "frequency")
    assert np.allclose(vectors["frequency"], [1e3, 1e4]) and np.allclose(vectors["onoise_spectrum"], [2e-9, 1e-9])


def test_truncated_or_missing_raw_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_binary_raw(raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], [[1e3, 2e-9]], points=2), "frequency")
    with pytest.raises(JitterError):
        jitter.read_binary_raw(tmp_path / "absent.raw", "frequency")
