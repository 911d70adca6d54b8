"""Command benches of the ringclock macro, one for each figure group that needs a trim search."""

import os
import sys

from . import measure, trim
from .simulate import PROBES, T_RELEASE, Setup, SimulationError
from .waveform import WaveformError

TRIM_VDD = 1.6
TRIM_TEMP = 27.0
TRIM_STOP = 15e-6
RUN_STOP = 25e-6
T_ASSERT = 22e-6
UNTRIMMED_CODE = 14
SETTLE = 0.3e-6


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def point():
    """The supply and temperature that signoff asks for."""
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def settled(wave, vdd):
    """The time, just after clk_ok rises, from which clk_out is measured."""
    ready = measure.crossings(wave.time, wave["clk_ok"], vdd / 2, +1)
    if len(ready) == 0:
        raise measure.MeasureError("clk_ok never rises")
    return ready[0] + SETTLE


def steady_frequency(wave, vdd):
    """clk_out frequency from just after clk_ok to the end of the run."""
    return measure.frequency(wave.time, wave["clk_out"], vdd / 2, start=settled(wave, vdd))


def trimmed(setup):
    """The trim code found at 27 C and 1.6 V, and the search's result."""

    def at(code):
        wave = setup.run(f"trim_code{code}", TRIM_VDD, TRIM_TEMP, code, TRIM_STOP)
        found = steady_frequency(wave, TRIM_VDD)
        say(f"trim search at {setup.corner}: code {code} gives {found / 1e6:.5f} MHz")
        return found

    result = trim.search(at, first=(UNTRIMMED_CODE, 30))
    say(f"trim search at {setup.corner}: landed on code {result.code} after {result.transients} transients")
    return result


def bench_trim(setup):
    result = trimmed(setup)
    figure("trim_error_pct", result.error_pct)
    figure("trim_code", result.code)
    figure("f_untrimmed_mhz", result.measured[UNTRIMMED_CODE] / 1e6)


def bench_freq(setup):
    code = trimmed(setup).code
    vdd, temp = point()
    wave = setup.run("point", vdd, temp, code, TRIM_STOP)
    found = steady_frequency(wave, vdd)
    figure("freq_error_pct", measure.error_pct(found))
    figure("f_mhz", found / 1e6)
    figure("trim_code", code)


def wake_run(setup, **options):
    code = trimmed(setup).code
    vdd, temp = point()
    return setup.run("wake", vdd, temp, code, RUN_STOP, **options), vdd, code


def bench_function(setup):
    wave, vdd, code = wake_run(setup)
    half = vdd / 2
    figure("f_out_mhz", steady_frequency(wave, vdd) / 1e6)
    figure("counted_cycles", measure.counted_cycles(wave.time, wave["xdut.clk_raw"], wave["xdut.rst_n"], wave["clk_ok"], half))
    figure("trim_code", code)


def bench_wakeup(setup):
    wave, vdd, code = wake_run(setup, t_assert=T_ASSERT, probes=PROBES + ("xdut.osc",))
    half = vdd / 2
    wake = measure.wake_time(wave.time, wave["pd"], wave["clk_ok"], half)
    release = measure.release_time(wave.time, wave["pd"], half)
    period = measure.first_gated_period(wave.time, wave["clk_out"], half, release + wake)
    figure("t_wake_us", wake * 1e6)
    figure("first_period_error_pct", measure.error_pct(1 / period))
    figure("trim_code", code)

    # Count runts up to the second pd, which may cut a pulse short by design
    asserted = measure.crossings(wave.time, wave["pd"], half, +1, start=release)
    if len(asserted) == 0:
        raise measure.MeasureError("pd is never asserted again")
    figure("runt_count", measure.runt_count(wave.time, wave["clk_out"], vdd, start=release, stop=asserted[0]))

    # Check that the ring stops and clk_ok falls once pd is asserted
    dropped = measure.crossings(wave.time, wave["clk_ok"], half, -1, start=asserted[0])
    if len(dropped) == 0:
        raise measure.MeasureError("clk_ok stays high after pd is asserted")
    figure("t_ok_low_ns", (dropped[0] - asserted[0]) * 1e9)
    late = measure.crossings(wave.time, wave["xdut.osc"], 0.5, +1, start=asserted[0] + 0.2e-6)
    figure("ring_edges_after_pd", len(late))


def whole_periods(wave, vdd):
    """The first and last clk_out rising edges after clk_ok, which bound whole periods."""
    edges = measure.crossings(wave.time, wave["clk_out"], vdd / 2, +1, start=settled(wave, vdd))
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} clk_out edges after clk_ok; two whole periods are needed")
    return edges[0], edges[-1]


def bench_current(setup):
    wave, vdd, code = wake_run(setup)
    start, stop = whole_periods(wave, vdd)
    figure("i_run_ua", -measure.average(wave.time, wave["i(vdd)"], start, stop) * 1e6)
    figure("trim_code", code)


def bench_duty(setup):
    wave, vdd, code = wake_run(setup)
    start, stop = whole_periods(wave, vdd)
    figure("duty_pct", measure.duty_cycle(wave.time, wave["clk_out"], vdd / 2, start, stop))
    figure("trim_code", code)


def bench_pd_current(setup):
    vdd, temp = point()
    for code in (0, 31):
        wave = setup.run(f"pd_code{code}", vdd, temp, code, 4e-6, pd_after=1, probes=("pd", "clk_out"))
        current = -measure.average(wave.time, wave["i(vdd)"], T_RELEASE + 2e-6, 4e-6)
        say(f"pd current at code {code}: {current * 1e9:.3f} nA")
        figure("i_pd_na", current * 1e9)


BENCHES = {name.removeprefix("bench_"): function for name, function in globals().items() if name.startswith("bench_")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ringclock.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Setup.from_signoff())
    except (SimulationError, WaveformError, measure.MeasureError, trim.TrimError) as error:
        print(f"{argv[0]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
