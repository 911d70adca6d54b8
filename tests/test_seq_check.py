"""Sequencer bench checks on synthetic runs with known faults."""

import numpy as np
import pytest

from ringclock import seq_check
from ringclock.waveform import WaveformError, Waveforms

SUPPLY = 1.6
EDGE = 2e-9
PERIOD = 500e-9
STEP = 1e-9


def render(time, initial, changes):
    """A logic signal that starts at initial and takes each (time, level) of changes, with EDGE ramps."""
    signal = np.full_like(time, float(initial))
    level = initial
    for moment, new in sorted(changes):
        if new == level:
            continue
        ramp = np.clip((time - moment + EDGE / 2) / EDGE, 0, 1)
        signal = signal + (new - level) * ramp
        level = new
    return SUPPLY * signal


def bench_run(hold_edge=4, ok_edge=16, en_in_high_phase=False, short_first_pulse=False, early_out=False,
              second_pd_phase="high", last_cycles=12):
    """A run of the bench as a correct sequencer would give it, with the named slips applied."""
    pd, clk_raw, hold, clk_en, clk_ok, clk_out, rst_n = ([] for _ in range(7))
    release = 1e-6
    plan = [("mid", 7), ("running", ok_edge + 5), ("end", ok_edge + last_cycles)]
    pd.append((release, 0))
    for cut, cycles in plan:
        rst_n.append((release + 0.5e-6, 1))
        rises = release + 3e-6 + PERIOD * np.arange(cycles)
        phase = 0.25 if cut == "mid" or second_pd_phase == "high" else 0.75
        asserted = rises[-1] + PERIOD * phase if cut != "end" else None
        for number, rise in enumerate(rises, start=1):
            fall = rise + PERIOD / 2 if asserted is None else min(rise + PERIOD / 2, asserted + 15e-9)
            clk_raw += [(rise, 1), (fall, 0)]
            if number == hold_edge:
                hold.append((rise + 5e-9, 0))
            if number == ok_edge:
                clk_ok.append((rise + 5e-9, 1))
                clk_en.append((rise + 5e-9 if en_in_high_phase else fall + 5e-9, 1))
            if number > ok_edge:
                width = PERIOD / 4 if short_first_pulse and number == ok_edge + 1 else fall - rise
                clk_out += [(rise + 1e-9, 1), (rise + 1e-9 + width, 0)]
        if early_out and cut == "mid":
            clk_out += [(rises[5] + 1e-9, 1), (rises[5] + 1e-9 + PERIOD / 2, 0)]
        if asserted is None:
            break
        pd.append((asserted, 1))
        for signal, level in ((clk_ok, 0), (clk_en, 0), (rst_n, 0), (hold, 1)):
            signal.append((asserted + 10e-9, level))
        release = asserted + 2e-6
        pd.append((release, 0))
    end = release + 3e-6 + PERIOD * (ok_edge + last_cycles + 1)
    time = np.arange(0, end, STEP)
    levels = {"pd": render(time, 1, pd), "clk_raw": render(time, 0, clk_raw), "hold": render(time, 1, hold),
              "clk_en": render(time, 0, clk_en), "clk_ok": render(time, 0, clk_ok), "clk_out": render(time, 0, clk_out),
              "rst_n": render(time, 0, rst_n)}
    return Waveforms(time, {f"v({name})" if name != "clk_en" else name: values for name, values in levels.items()})


def test_a_correct_run_has_no_failure():
    assert seq_check.check(bench_run(), SUPPLY) == []


def test_hold_released_a_cycle_late_fails():
    failures = seq_check.check(bench_run(hold_edge=5), SUPPLY)
    assert any("hold falls" in failure and "cycle 4" in failure for failure in failures)


def test_hold_released_a_cycle_early_fails():
    failures = seq_check.check(bench_run(hold_edge=3), SUPPLY)
    assert any("hold falls" in failure for failure in failures)


def test_clk_ok_a_cycle_late_fails():
    failures = seq_check.check(bench_run(ok_edge=17), SUPPLY)
    assert any("clk_ok rises" in failure for failure in failures)


def test_clk_en_in_the_high_phase_fails():
    failures = seq_check.check(bench_run(en_in_high_phase=True), SUPPLY)
    assert any("clk_en rises" in failure and "low phase" in failure for failure in failures)


def test_a_short_first_gated_pulse_fails():
    failures = seq_check.check(bench_run(short_first_pulse=True), SUPPLY)
    assert any("lasts" in failure for failure in failures)


def test_a_pulse_before_clk_en_fails():
    failures = seq_check.check(bench_run(early_out=True), SUPPLY)
    assert any("before clk_en" in failure or "clk_en low" in failure for failure in failures)


def test_a_second_pd_in_a_low_phase_is_a_missed_case():
    failures = seq_check.check(bench_run(second_pd_phase="low"), SUPPLY)
    assert any("high phase" in failure for failure in failures)


def test_a_short_last_wake_fails():
    failures = seq_check.check(bench_run(last_cycles=3), SUPPLY)
    assert failures and all("clk_out pulses" in failure for failure in failures)


def test_a_run_without_its_pd_pulses_fails():
    wave = bench_run()
    flat = Waveforms(wave.time, {name: (np.zeros_like(wave.time) if name == "v(pd)" else values)
                                 for name, values in wave.signals.items()})
    failures = seq_check.check(flat, SUPPLY)
    assert len(failures) == 1 and "plans 3 and 2" in failures[0]


def test_a_missing_signal_fails():
    wave = bench_run()
    partial = Waveforms(wave.time, {name: values for name, values in wave.signals.items() if name != "v(hold)"})
    with pytest.raises(WaveformError):
        seq_check.check(partial, SUPPLY)


def test_a_missing_waveform_file_fails(tmp_path, capsys):
    assert seq_check.main([str(tmp_path), "1.6"]) == 1
    assert "seq check failed" in capsys.readouterr().err
