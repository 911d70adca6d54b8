"""Command benches of the ringclock macro, one for each figure group that needs a trim search."""

import os
import sys

from . import measure, stress, trim
from .simulate import GATE_SEQUENCER, TESTBENCH, Setup, SimulationError
from .waveform import WaveformError

TRIM_VDD = 1.6
TRIM_TEMP = 27.0
UNTRIMMED_CODE = 14

# A bench's own search starts at the code on which every nominal search of the CI run of 29bddac landed at that
# process, so it takes one transient where the landing is still within half a step, and the trim bench starts at the
# untrimmed code that its spread row reads
FIRST_CODES = {"tt": 16, "ss": 27, "ff": 5}
SETTLE = 0.3e-6
PD_MARGIN = 5e-9
FREQUENCY_PROBES = ("clk_out", "clk_ok")

# Runs end a window after clk_ok rises; the stop time only bounds a run whose clk_ok never rises
BOUND_STOP = 30e-6
TRIM_WINDOW = 3e-6
RUN_WINDOW = 6e-6
EVENTS_STOP = 40e-6

# Power-down current: pd held from the first pd event (about PD_LEAD after clk_ok) for good; the current is averaged
# from PD_WAIT after pd over PD_WINDOW, and its decay is logged over PD_PROFILE
PD_HELD = 1.0
PD_LEAD = 2e-6
PD_WAIT = 5e-6
PD_WINDOW = 5e-6
PD_PROFILE = ((0, 0.3e-6), (0.3e-6, 1e-6), (1e-6, 2e-6), (2e-6, 5e-6), (5e-6, 10e-6))

# Every DAC unit is off in pd whatever the code, and code 31 left 0.8 to 0.9 nA more than code 0 at each corner in
# the CI run of 223e6c5 (16.3 against 15.4 nA at fast), so the bench runs code 31 alone
PD_CODE = 31

# Stress run: a wake-up, pd held STRESS_OFF, a second wake-up, then pd for good, and STRESS_TAIL of it
STRESS_OFF = 6e-6
STRESS_TAIL = 2e-6
STRESS_STOP = 45e-6
COSIMULATED = ("ringclock_seq",)

# Supply profile of the step bench: 0.3 V steps in 1 us, each held 3 us, from clk_ok on
STEP_START = 16e-6
STEP_STOP = 32e-6
STEP_PROFILES = {1.3: (1.6, 1.9, 1.6, 1.3), 1.6: (1.9, 1.6, 1.3, 1.6), 1.9: (1.6, 1.3, 1.6, 1.9)}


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


def steady_frequency(wave, vdd, stop=None, clock="clk_out"):
    """Frequency of a clock from just after clk_ok to the end of the run, or to stop."""
    return measure.frequency(wave.time, wave[clock], vdd / 2, start=settled(wave, vdd), stop=stop)


def trimmed(setup, first=None):
    """The trim code found at 27 C and 1.6 V, and the search's result.

    The search starts at first, or at the process's code in FIRST_CODES (UNTRIMMED_CODE for any other process).

    Once clk_ok has risen, clk_out repeats clk_raw cycle for cycle, so the search reads the frequency at clk_raw
    and its transients leave out the charge tolerance that only the clock gate's latch needs.
    """

    def at(code):
        wave = setup.run(f"trim_code{code}", TRIM_VDD, TRIM_TEMP, code, BOUND_STOP, probes=("xdut.clk_raw", "clk_ok"),
                         currents=(), gate=False, after_ok=SETTLE + TRIM_WINDOW)
        found = steady_frequency(wave, TRIM_VDD, clock="xdut.clk_raw")
        say(f"trim search at {setup.corner}: code {code} gives {found / 1e6:.5f} MHz")
        return found

    start = first if first is not None else FIRST_CODES.get(setup.process, UNTRIMMED_CODE)
    result = trim.search(at, first=start)
    say(f"trim search at {setup.corner}: landed on code {result.code} after {result.transients} transients")
    return result


def bench_trim(setup):
    result = trimmed(setup, first=UNTRIMMED_CODE)
    figure("trim_error_pct", result.error_pct)
    figure("trim_code", result.code)
    figure("f_untrimmed_mhz", result.measured[UNTRIMMED_CODE] / 1e6)


def bench_freq(setup):
    code = trimmed(setup).code
    vdd, temp = point()
    wave = setup.run("point", vdd, temp, code, BOUND_STOP, probes=FREQUENCY_PROBES, currents=(), after_ok=SETTLE + RUN_WINDOW)
    found = steady_frequency(wave, vdd)
    figure("freq_error_pct", measure.error_pct(found))
    figure("f_mhz", found / 1e6)
    figure("trim_code", code)


def wake_run(setup, stop=BOUND_STOP, after_ok=SETTLE + RUN_WINDOW, **options):
    code = trimmed(setup).code
    vdd, temp = point()
    return setup.run("wake", vdd, temp, code, stop, after_ok=after_ok, **options), vdd, code


def bench_function(setup):
    wave, vdd, code = wake_run(setup, probes=("clk_out", "clk_ok", "xdut.clk_raw", "xdut.rst_n"), currents=())
    half = vdd / 2
    figure("f_out_mhz", steady_frequency(wave, vdd) / 1e6)
    figure("counted_cycles", measure.counted_cycles(wave.time, wave["xdut.clk_raw"], wave["xdut.rst_n"], wave["clk_ok"], half))
    figure("trim_code", code)


def pd_response(wave, half, asserted):
    """Nanoseconds from clk_ok's fall to the first clk_out edge after pd is asserted, or to the end of the run.

    clk_ok falls straight from pd through a gate whose threshold lies below half the supply, so its fall can come
    a fraction of a nanosecond before pd crosses half the supply, and it is looked for from just before that.
    """
    dropped = measure.crossings(wave.time, wave["clk_ok"], half, -1, start=asserted - PD_MARGIN)
    if len(dropped) == 0:
        raise measure.MeasureError(f"clk_ok stays high after pd is asserted at {asserted:.4g} s")
    edges = sorted(list(measure.crossings(wave.time, wave["clk_out"], half, +1, start=asserted))
                   + list(measure.crossings(wave.time, wave["clk_out"], half, -1, start=asserted)))
    edge = edges[0] if edges else wave.time[-1]
    return (edge - dropped[0]) * 1e9, len(edges)


def bench_wakeup(setup):
    wave, vdd, code = wake_run(setup, stop=EVENTS_STOP, after_ok=None, pd_events=1, probes=("pd", "clk_out", "clk_ok", "xdut.osc"),
                               currents=())
    half = vdd / 2
    release = measure.release_time(wave.time, wave["pd"], half)
    wake = measure.wake_time(wave.time, wave["pd"], wave["clk_ok"], half)
    period = measure.first_gated_period(wave.time, wave["clk_out"], half, release + wake)
    figure("t_wake_us", wake * 1e6)
    figure("first_period_error_pct", measure.error_pct(1 / period))
    figure("trim_code", code)

    # Find the pd pulse in a high phase and the final pd in a low phase
    rises = measure.crossings(wave.time, wave["pd"], half, +1, start=release)
    falls = measure.crossings(wave.time, wave["pd"], half, -1, start=release + 1e-9)
    if len(rises) != 2 or len(falls) != 1:
        raise measure.MeasureError(f"pd rises {len(rises)} and falls {len(falls)} times after release; 2 and 1 are planned")
    pulse, pulse_end, final = rises[0], falls[0], rises[1]
    say(f"wakeup: pd pulse at {pulse * 1e6:.3f} us for {(pulse_end - pulse) * 1e9:.1f} ns, pd asserted at {final * 1e6:.3f} us")

    # Check that clk_ok leads clk_out in either phase
    for name, asserted in (("high", pulse), ("low", final)):
        phase = wave["clk_out"][wave.time.searchsorted(asserted)] > half
        lead, edges = pd_response(wave, half, asserted)
        following = "the next clk_out edge" if edges else "the end of the run, with no clk_out edge after pd"
        say(f"wakeup: pd in a clk_out {name} phase (clk_out {'high' if phase else 'low'} at pd): clk_ok falls "
            f"{lead:.2f} ns before {following}")
        figure("ok_lead_ns", lead)

    # Count runts up to each pd, which may cut a pulse short by design
    rewake = measure.crossings(wave.time, wave["clk_ok"], half, +1, start=pulse_end)
    if len(rewake) == 0:
        raise measure.MeasureError("clk_ok never rises again after the pd pulse")
    figure("t_rewake_us", (rewake[0] - pulse_end) * 1e6)
    runts = (measure.runt_count(wave.time, wave["clk_out"], vdd, start=release, stop=pulse)
             + measure.runt_count(wave.time, wave["clk_out"], vdd, start=pulse_end, stop=final))
    figure("runt_count", runts)

    # Check that the ring stops once pd is asserted
    late = measure.crossings(wave.time, wave["xdut.osc"], 0.5, +1, start=final + 0.2e-6)
    figure("ring_edges_after_pd", len(late))


def whole_periods(wave, vdd):
    """The first and last clk_out rising edges after clk_ok, which bound whole periods."""
    edges = measure.crossings(wave.time, wave["clk_out"], vdd / 2, +1, start=settled(wave, vdd))
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} clk_out edges after clk_ok; two whole periods are needed")
    return edges[0], edges[-1]


def on_transistors(bench):
    """Logs that the bench's own runs take the routed sequencer on transistors; fails where it is missing."""
    if not GATE_SEQUENCER.is_file():
        raise SimulationError(f"{GATE_SEQUENCER} is missing; run make seq-netlist first")
    source = next((line for line in GATE_SEQUENCER.read_text().splitlines() if line.startswith("* Generated")), "")
    say(f"{bench}: the sequencer runs on sky130_fd_sc_hd transistors behind its header, with its wire loads, "
        f"from {GATE_SEQUENCER.relative_to(GATE_SEQUENCER.parent.parent.parent)} ({source.removeprefix('* ').rstrip('.')})")
    return GATE_SEQUENCER


def bench_current(setup):
    """Running supply current after clk_ok, with the sequencer on transistors.

    The trim search reads only clk_raw, which the sequencer does not load, so it keeps the sequencer's RTL through
    d_cosim; the judged run takes the gate-level sequencer.
    """
    sequencer = on_transistors("current")
    wave, vdd, code = wake_run(setup, probes=FREQUENCY_PROBES + ("xdut.clk_raw", "xdut.rst_n"), gate_sequencer=sequencer)
    counted = measure.counted_cycles(wave.time, wave["xdut.clk_raw"], wave["xdut.rst_n"], wave["clk_ok"], vdd / 2)
    say(f"current: the sequencer on transistors counted {counted} ring cycles from reset release to clk_ok")
    start, stop = whole_periods(wave, vdd)
    figure("i_run_ua", -measure.average(wave.time, wave["i(vdd)"], start, stop) * 1e6)
    figure("trim_code", code)


def bench_duty(setup):
    wave, vdd, code = wake_run(setup, probes=FREQUENCY_PROBES, currents=())
    start, stop = whole_periods(wave, vdd)
    figure("duty_pct", measure.duty_cycle(wave.time, wave["clk_out"], vdd / 2, start, stop))
    figure("trim_code", code)


def bench_pd_current(setup):
    """Supply current in power-down on a macro that has run: pd is asserted after clk_ok and held.

    The current is averaged from PD_WAIT after pd over PD_WINDOW, once the rail, the bias lines and the negative
    rail have discharged; the log gives the current against time from pd on. The sequencer runs on transistors
    behind its header, so its cells' leakage is part of the current.
    """
    sequencer = on_transistors("pd_current")
    vdd, temp = point()
    code = PD_CODE
    wave = setup.run(f"pd_code{code}", vdd, temp, code, BOUND_STOP + PD_WAIT + PD_WINDOW, pd_events=1,
                     t_pulse=PD_HELD, probes=("pd", "clk_ok"), gate=False,
                     after_ok=PD_LEAD + PD_WAIT + PD_WINDOW, gate_sequencer=sequencer)
    half = vdd / 2
    release = measure.release_time(wave.time, wave["pd"], half)
    asserted = measure.crossings(wave.time, wave["pd"], half, +1, start=release)
    if len(asserted) == 0:
        raise measure.MeasureError("pd is never asserted after clk_ok")
    start, stop = asserted[0] + PD_WAIT, asserted[0] + PD_WAIT + PD_WINDOW
    if wave.time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {wave.time[-1] * 1e6:.3f} us, before the window ends at "
                                   f"{stop * 1e6:.3f} us")
    supply = -wave["i(vdd)"]
    profile = [(a, b, measure.average(wave.time, supply, asserted[0] + a, asserted[0] + b)) for a, b in PD_PROFILE]
    say(f"pd current at code {code} after pd at {asserted[0] * 1e6:.3f} us: " + ", ".join(
        f"{current * 1e9:.2f} nA from {a * 1e6:g} to {b * 1e6:g} us" for a, b, current in profile))
    current = measure.average(wave.time, supply, start, stop)
    say(f"pd current at code {code}: {current * 1e9:.3f} nA, averaged from {PD_WAIT * 1e6:g} to "
        f"{(PD_WAIT + PD_WINDOW) * 1e6:g} us after pd")
    figure("i_pd_na", current * 1e9)


def bench_stress(setup):
    """Largest terminal voltage and junction forward bias of every device through two wake-ups and two pds."""
    code = trimmed(setup).code
    vdd, temp = point()
    flat = stress.flatten(setup.macro_texts(), stress.read_instance(TESTBENCH, "Xdut"), cosimulated=COSIMULATED)
    nodes = flat.nodes()
    say(f"stress: {len(flat.devices)} kit devices, {len(flat.junctions)} junctions and {len(nodes)} nodes judged; "
        f"{flat.wiring} wiring capacitors are not devices; not judged: "
        + ", ".join(f"{count} {name} (run as RTL through d_cosim)" for name, count in flat.skipped.items()))
    wave = setup.run("stress", vdd, temp, code, STRESS_STOP, pd_events=1, t_pulse=STRESS_OFF, probes=nodes,
                     currents=(), raw=True)
    half = vdd / 2
    release = measure.release_time(wave.time, wave["pd"], half)
    asserted = measure.crossings(wave.time, wave["pd"], half, +1, start=release)
    released = measure.crossings(wave.time, wave["pd"], half, -1, start=release + 1e-9)
    ready = measure.crossings(wave.time, wave["clk_ok"], half, +1)
    if len(asserted) != 2 or len(released) != 1 or len(ready) != 2:
        raise measure.MeasureError(f"pd rises {len(asserted)} times, falls {len(released)} times after release and "
                                   f"clk_ok rises {len(ready)} times; 2, 1 and 2 are planned")
    if wave.time[-1] < asserted[1] + STRESS_TAIL:
        raise measure.MeasureError(f"the run ends {(wave.time[-1] - asserted[1]) * 1e6:.2f} us after the last pd, "
                                   f"not {STRESS_TAIL * 1e6:g} us")
    signals = {node: wave[node] for node in nodes if node in wave}
    phases = [("in power-down before release", None, release), ("through the first wake-up", release, ready[0]),
              ("running", ready[0], asserted[0]), ("in power-down", asserted[0], released[0]),
              ("through the second wake-up", released[0], ready[1]), ("running again", ready[1], asserted[1]),
              ("after pd for good", asserted[1], None)]
    for name, start, stop in phases:
        worst, forward = stress.measure(flat, wave.time, signals, start, stop)
        span = f"{(start or 0) * 1e6:.3f} to {(stop or wave.time[-1]) * 1e6:.3f} us"
        say(f"stress {name} ({span}): largest terminal voltage {worst.describe()}; "
            f"largest junction forward bias {forward.describe()}")
    whole = stress.Stress(flat, wave.time, signals)
    worst, forward = whole.worst()
    by_stress, by_forward = whole.ranking()
    say("stress: devices with the largest terminal voltage over the run: "
        + "; ".join(record.describe() for record in by_stress))
    say("stress: devices with the largest junction forward bias over the run: "
        + "; ".join(record.describe() for record in by_forward))
    say(f"stress_max_v is set by {worst.describe()}")
    say(f"junction_forward_v is set by {forward.describe()}")
    figure("stress_max_v", worst.value)
    figure("junction_forward_v", forward.value)
    figure("trim_code", code)


def bench_supply_step(setup):
    code = trimmed(setup).code
    vdd, temp = point()
    if vdd not in STEP_PROFILES:
        raise SimulationError(f"no supply profile starts at {vdd} V")
    levels = STEP_PROFILES[vdd]
    say(f"supply steps at {setup.corner}, {temp:g} C, code {code}: {vdd} V, then {', '.join(f'{level} V' for level in levels)}")
    wave = setup.run("steps", vdd, temp, code, STEP_STOP, steps=(STEP_START, levels), probes=FREQUENCY_PROBES, currents=())

    # Judge every clk_out period from clk_ok to the end of the steps
    half = min(levels + (vdd,)) / 2
    start = settled(wave, vdd)
    periods = measure.periods(wave.time, wave["clk_out"], half, start=start)
    worst = max(measure.error_pct(1 / period) for period in periods)
    say(f"supply steps: {len(periods)} periods from {min(periods) * 1e9:.1f} to {max(periods) * 1e9:.1f} ns")
    figure("step_period_error_pct", worst)
    figure("step_runt_count", measure.runt_count(wave.time, wave["clk_out"], half * 2, start=start))
    figure("step_ok_drops", len(measure.crossings(wave.time, wave["clk_ok"], half, -1, start=start)))
    figure("trim_code", code)


BENCHES = {name.removeprefix("bench_"): function for name, function in globals().items() if name.startswith("bench_")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ringclock.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Setup.from_signoff())
    except (SimulationError, WaveformError, measure.MeasureError, trim.TrimError, stress.StressError) as error:
        print(f"{argv[0]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
