"""Period jitter of the ring, an estimate from .noise.

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the jitter is estimated
from small-signal noise at operating points that copy the running ring. Each device's noise is known separately,
and two terms are summed in power. The bench runs two decks, both of the whole analog chain with pd low and the
trim code CODE.

Running ring. A transient starts from the operating point with the presets closed, with stage 1's output held at
ground for that operating point only, which kicks the ring out of its dead-zone rest. hold falls at T_HOLD, so the
starving gates float and the stage inputs boost them through their coupling capacitors. From the last full period
of stage 1's output (n1) the bench reads, at the rising and at the falling crossing of half the ring rail: the
input level (n5), both starving gates, the switch current and the slew. The node capacitance is that current over
the slew, C = I / (dV/dt), so it includes the Miller and coupling charge of the edge. The boost moves each gate with
the input during the edge, and the estimate holds each gate at its boosted level at the crossing. The
pseudo-resistors have not settled the gates' means in so short a run (their time constant is about 1 us, and the
pump's gate lines start from their operating point), so the gates sit up to about 40 mV off the level that they
settle to, and the ring runs at another current and period than once settled. This changes little: the stage
term below is a ratio that does not depend on the current.

Stage term. A second deck holds two copies of stage 1 inside the ring, one for each edge, with their inputs and
starving gates at the levels read above (each gate through its own preset switch, closed) and their outputs at
half the rail through a 0 V source. A current-controlled source turns the current in that source into a voltage,
so .noise gives the noise current that the charging path delivers into the output, and the bench counts only the
devices of that path: the starving device (both fingers) and the switch in series with it. The operating point
gives the charging current I, which sets the edge time t_edge = C dV / I, with dV from the rail that the output
leaves to the trip point. Over one edge the output integrates the noise current, so the edge's timing variance is
the integral of S_I(f) t_edge^2 sinc^2(f t_edge) over the band, over I^2, which is S_I t_edge / (2 I^2) for white
noise. The node's kT/C, which the output holds when the edge starts, adds kT C / I^2. A period holds 2 N edges,
a rising and a falling one at each of the N stages, and each stage is taken as stage 1. Successive edges are
independent: each is set by other devices (another stage, or the other half of the same stage) over a window that
does not overlap the others, and the same device's next edge comes one period later, where the band's lower end
leaves out what its flicker noise keeps from period to period. The stage term is relative to the running ring's
period in the same transient. The charge term q C dV / I^2 and the kT/C term both scale with the period squared, so
the ratio does not depend on the code or current at which the ring runs. Where the rising and falling edges take
unequal shares of the period, the slower edge's variance weighs more, so a run whose gates have not settled errs
high.

Bias term. The noise on the ring's bias input (idac) from the V-to-I converter with its res_high_po set resistor,
the trim DAC and the ring's bias stacks, referred to a current there and divided by the stacks' current, is a
relative noise of the stage current and so of the frequency. One period averages it, so the relative period error
has the variance of that spectrum weighted by sinc^2(pi f T), from F_LOW (the mean over OBSERVED periods is the
reference) to F_HIGH. The QFG gates' low-pass through the pseudo-resistors is left out, so the term errs high.
T is the period of 2.00 MHz that the trim sets.

Left out: the rail regulator's noise, the noise of the stage's other devices (the switches of the opposite path
sit in their dead zone), and the floating gates' own kT/C through their pseudo-resistors. That last noise lies
almost wholly inside the band, since a gate time constant of about 1 us puts its corner near 150 kHz, and it moves
the current of one edge of a stage for periods at a time. At tt the held copies' gm / I (22 /V for the nfet and
11.5 /V for the pfet starving device) with gate nodes of about 250 and 210 fF (the MIM capacitors and the starving
devices' gate capacitance) put it near 0.09%, to be added in power.
"""

import math
import os
import re
import sys

import numpy as np

from .simulate import ROOT, Setup, SimulationError, included, trim_bits
from .waveform import WaveformError, read_raw

CODE = 16
STAGES = 5
PERIOD = 0.5e-6
OBSERVED = 1000
F_LOW = 1 / (OBSERVED * PERIOD)
F_HIGH = 10e9
POINTS_PER_DECADE = 10
BOLTZMANN = 1.380649e-23
RUN_BODY = ROOT / "bench" / "jitter_run.sp"
NOISE_BODY = ROOT / "bench" / "jitter_ring.sp"
EDGES = ("rise", "fall")

# Transient of the running ring
T_HOLD = 0.3e-6
T_STOP = 2.6e-6
MAX_STEP = 4e-9


class JitterError(ValueError):
    """A noise run, waveform or spectrum that the estimate can't use."""


# Jitter arithmetic

def integrate(frequency, density_squared, start=None, stop=None):
    """Integral of a one-sided spectral density from start to stop, trapezoidal, with the ends interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    density_squared = np.asarray(density_squared, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != density_squared.shape:
        raise JitterError("a spectrum needs at least two points and one value a frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError("spectrum frequencies must be positive and rising")
    if not np.all(np.isfinite(density_squared)) or np.any(density_squared < 0):
        raise JitterError("a spectral density is negative or not finite")
    start = frequency[0] if start is None else start
    stop = frequency[-1] if stop is None else stop
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9) or stop <= start:
        raise JitterError(f"the band {start:.3g} to {stop:.3g} Hz is not inside the spectrum's "
                          f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    inside = (frequency > start) & (frequency < stop)
    axis = np.concatenate(([start], frequency[inside], [stop]))
    values = np.interp(np.log(axis), np.log(frequency), density_squared)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(axis)))


def period_weight(frequency, period):
    """sinc^2(pi f T): how much of a frequency error at f one period's mean keeps."""
    return np.sinc(np.asarray(frequency, dtype=float) * period) ** 2


def bias_variance(frequency, relative_current, period, start, stop):
    """Variance of the relative period error from a relative current noise density (1/Hz)."""
    return integrate(frequency, np.asarray(relative_current) * period_weight(frequency, period), start, stop)


def edge_time(capacitance, swing, current):
    """Time for a current to take a node of this capacitance across the swing."""
    if capacitance <= 0 or swing <= 0 or current == 0:
        raise JitterError(f"an edge needs a positive capacitance and swing and a current, not {capacitance:.3g} F, "
                          f"{swing:.3g} V and {current:.3g} A")
    return capacitance * swing / abs(current)


def charge_variance(frequency, current_density_squared, window, start, stop):
    """Variance of the charge that a noise current (A^2/Hz, one-sided) carries over a window: S_I window / 2 when white."""
    weight = (window * np.sinc(np.asarray(frequency, dtype=float) * window)) ** 2
    return integrate(frequency, np.asarray(current_density_squared) * weight, start, stop)


def edge_variance(frequency, current_density_squared, current, capacitance, swing, kelvin, start, stop):
    """Timing variance of one edge: the charge noise over the edge and the node's kT/C, both over the current squared.

    Returns the two parts.
    """
    window = edge_time(capacitance, swing, current)
    if kelvin <= 0:
        raise JitterError("the temperature must be above 0 K")
    charge = charge_variance(frequency, current_density_squared, window, start, stop) / current ** 2
    thermal = BOLTZMANN * kelvin * capacitance / current ** 2
    return charge, thermal


def period_jitter_pct(bias, rise, fall, period, stages=STAGES):
    """rms period jitter in percent from the bias variance (relative) and the variance of one rising and one falling edge."""
    if period <= 0:
        raise JitterError("the period must be positive")
    return 100 * math.sqrt(bias + stages * (rise + fall) / period ** 2)


# Stage 1 and its copies

def device(line):
    words = line.split()
    model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    return words[0], words[1:words.index(model)], model


def flat_ring(text):
    """The ports and element lines of the flat, extracted qfg_ring."""
    found = re.search(r"(?ims)^\.subckt\s+qfg_ring\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise JitterError("the netlist defines no qfg_ring")
    ports, body = found.group(1).split(), found.group(2)
    if re.search(r"(?im)^x\S*\s.*\bqfg_ring_stage\b", body):
        raise JitterError("qfg_ring is hierarchical; the estimate copies stage 1 from its flat, extracted netlist")
    return ports, [line for line in re.sub(r"\n\+", " ", body).splitlines() if line.strip()]


def element_nodes(line):
    """Name and nodes of a device or capacitor line, or None for any other line."""
    if line[:1] in "Xx":
        parsed = device(line)
        return (parsed[0], parsed[1]) if parsed else None
    if line[:1] in "Cc":
        words = line.split()
        return (words[0], words[1:3]) if len(words) >= 4 else None
    return None


def charging_paths(lines):
    """Stage 1's switch and starving devices of each edge: {"rise": [switch, starving...], "fall": [...]}."""
    fets = [device(line) for line in lines if line[:1] in "Xx"]
    fets = [parsed for parsed in fets if parsed and "fet" in parsed[2] and len(parsed[1]) == 4]
    paths = {}
    for edge, kind, gate in (("rise", "pfet", "x1_gp"), ("fall", "nfet", "x1_gn")):
        switches = [parsed for parsed in fets if kind in parsed[2] and parsed[1][1] == "n5" and "n1" in (parsed[1][0], parsed[1][2])
                    and any(node.startswith("x1_") for node in (parsed[1][0], parsed[1][2]))]
        if len(switches) != 1:
            raise JitterError(f"stage 1 has {len(switches)} {kind} switches from n5 to n1, not one")
        switch = switches[0]
        middle = switch[1][2] if switch[1][0] == "n1" else switch[1][0]
        starving = [parsed for parsed in fets if kind in parsed[2] and parsed[1][1] == gate and middle in (parsed[1][0], parsed[1][2])]
        if not starving:
            raise JitterError(f"stage 1 has no {kind} starving device on {gate} in series with its switch {switch[0]}")
        paths[edge] = [switch] + starving
    return paths


def held_ring(text):
    """The flat qfg_ring with two copies of stage 1 added, as qfg_ring_held.

    Each copy holds every element of stage 1 that touches one of its own nodes, with n5, n1, idac and vbp brought out
    as ports (EDGE_in, EDGE_out, EDGE_bias_n and EDGE_bias_p), so the bench sets its input and output and feeds
    each starving gate through its own preset switch. Returns the subcircuit's text and the charging paths.
    """
    ports, lines = flat_ring(text)
    paths = charging_paths(lines)
    stage = [line for line in lines if (parsed := element_nodes(line)) and any(node.startswith("x1_") for node in parsed[1])]
    copies = []
    for edge in EDGES:
        rename = {"n5": f"{edge}_in", "n1": f"{edge}_out", "idac": f"{edge}_bias_n", "vbp": f"{edge}_bias_p"}
        copies.append(f"* stage 1 held for its {'rising' if edge == 'rise' else 'falling'} edge")
        for line in stage:
            name, nodes = element_nodes(line)
            mapped = [rename.get(node, f"{edge}_{node[3:]}" if node.startswith("x1_") else node) for node in nodes]
            copies.append(" ".join([f"{name}_{edge}"] + mapped + line.split()[1 + len(nodes):]))
    extra = [f"{edge}_{port}" for edge in EDGES for port in ("in", "out", "bias_n", "bias_p")]
    subcircuit = (f".subckt qfg_ring_held {' '.join(ports + extra)}\n" + "\n".join(lines + copies) + "\n.ends qfg_ring_held\n")
    return subcircuit, paths


# Waveform of the running ring

def crossings(time, values, level, rising):
    """Times at which values cross level (an array or a number) in one direction, by linear interpolation.

    Returns the times and, for each, the index of the sample before it.
    """
    time = np.asarray(time, dtype=float)
    offset = np.asarray(values, dtype=float) - level
    if rising:
        found = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        found = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    fraction = offset[found] / (offset[found] - offset[found + 1])
    return time[found] + fraction * (time[found + 1] - time[found]), found


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def running_edges(wave, switches, after):
    """Stage 1's two edges in the last full period of the running ring after a time.

    wave holds time, out, input, gn, gp, vring and the switch currents by name; switches names the rising and the
    falling edge's switch current. Returns the period, the gates' means over it and, for each edge, its time, input,
    gates, switch current, slew at half the rail and swing from the rail that the output leaves.
    """
    for name in ("time", "out", "input", "gn", "gp", "vring") + tuple(switches.values()):
        if name not in wave:
            raise JitterError(f"the transient saved no {name}")
    time, out = wave["time"], wave["out"]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise JitterError("the transient's time axis is too short or not rising")
    trip = 0.5 * wave["vring"]
    rises, _ = crossings(time, out, trip, True)
    rises = rises[rises > after]
    if len(rises) < 2:
        raise JitterError(f"stage 1's output rose {len(rises)} times after {after * 1e6:.3g} us; the ring ran less than a period")
    first, last = rises[-2], rises[-1]
    window = (time >= first) & (time <= last)
    if np.count_nonzero(window) < 10:
        raise JitterError("the last period holds fewer than ten samples")
    falls, _ = crossings(time, out, trip, False)
    falls = falls[(falls > first) & (falls < last)]
    if len(falls) != 1:
        raise JitterError(f"stage 1's output fell {len(falls)} times in its last period, not once")
    grid = np.linspace(first, last, 2001)
    means = {gate: float(np.mean(np.interp(grid, time, wave[gate]))) for gate in ("gn", "gp")}
    low, high = float(np.min(out[window])), float(np.max(out[window]))
    edges = {}
    for edge, moment in (("rise", last), ("fall", falls[0])):
        index = min(max(int(np.searchsorted(time, moment)) - 1, 0), len(time) - 2)
        slew = abs((out[index + 1] - out[index]) / (time[index + 1] - time[index]))
        level = at(time, trip, moment)
        edges[edge] = {"time": float(moment), "input": at(time, wave["input"], moment), "gn": at(time, wave["gn"], moment),
                       "gp": at(time, wave["gp"], moment), "current": abs(at(time, wave[switches[edge]], moment)),
                       "slew": float(slew), "trip": level, "swing": level - low if edge == "rise" else high - level}
        if slew <= 0 or edges[edge]["swing"] <= 0 or edges[edge]["current"] <= 0:
            raise JitterError(f"stage 1's {edge} edge at {moment * 1e6:.4f} us has no slew, swing or current")
    return float(last - first), means, edges


# Noise runs

BIAS_BLOCKS = ("xvtoi", "xdac", "xrpd")
STAGE_NODES = re.compile(r"^(n\d|osc|x\d+_\w+)$")


def ring_bias_devices(lines):
    """Devices of the ring that touch no stage node: the bias stacks, their copies and the replicas."""
    names = set()
    for line in lines:
        parsed = device(line) if line[:1] in "Xx" else None
        if parsed and not any(STAGE_NODES.match(node) for node in parsed[1]):
            names.add(parsed[0].lower())
    return names


def stack_devices(lines):
    """The ring's diode-connected bias nfets on idac, whose current the stages copy."""
    names = []
    for line in lines:
        parsed = device(line) if line[:1] in "Xx" else None
        if parsed and "nfet" in parsed[2] and len(parsed[1]) == 4 and parsed[1][1] == "idac" and "idac" in (parsed[1][0], parsed[1][2]):
            names.append(parsed)
    if not names:
        raise JitterError("the ring has no diode-connected nfet on idac")
    return names


def read_binary_raw(path, axis):
    """Vectors of a real binary raw file with one plot, by lower-case name, the axis included."""
    try:
        wave = read_raw(path, axis)
    except WaveformError as error:
        raise JitterError(str(error)) from None
    return {axis: wave.time, **wave.signals}


def contributions(vectors):
    """Each noise source's output density by instance path: the totals, without their sub-sources."""
    if "onoise_spectrum" not in vectors:
        raise JitterError("the noise run has no onoise_spectrum")
    names = sorted(name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum")
    totals = [name for name in names
              if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)]
    sources = {}
    for name in totals:
        if name.startswith(("onoise.", "onoise_r.", "onoise_d.")):
            parts = name.split(".")
            path = parts[2:-1] if name.startswith("onoise.") else parts[1:-1]
        else:
            path = [name.removeprefix("onoise_")]
        sources[name] = (path, vectors[name])
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(values ** 2 for _, values in sources.values())
    if not np.allclose(summed, total, rtol=0.01, atol=0):
        raise JitterError("the noise sources do not add up to the total output noise")
    return sources


def bias_split(sources, ring_bias):
    """Squared densities of the bias sources and of the resistors among them."""
    bias, resistors = 0, 0
    for name, (path, values) in sources.items():
        top, inner = path[0], path[1] if len(path) > 1 else ""
        if top in BIAS_BLOCKS or (top == "xring" and inner in ring_bias):
            bias = bias + values ** 2
            if name.startswith("onoise_r."):
                resistors = resistors + values ** 2
    if isinstance(bias, int) or isinstance(resistors, int):
        raise JitterError("the noise run lists no bias source or no poly resistor")
    return bias, resistors


def path_density(sources, names):
    """Summed squared density of the ring's devices by name; every one of them must be in the run."""
    wanted = {name.lower() for name in names}
    found, density = set(), 0
    for path, values in sources.values():
        if len(path) > 1 and path[0] == "xring" and path[1] in wanted:
            found.add(path[1])
            density = density + values ** 2
    missing = wanted - found
    if missing:
        raise JitterError(f"the noise run lists no source of {', '.join(sorted(missing))}")
    return density


def report_values(text, names):
    """Numbers that the control section echoes as 'name value', by name."""
    values = dict(re.findall(r"\b(\w+) (-?[\d.]+(?:[eE][+-]?\d+)?)\b", text))
    try:
        return {name: float(values[name]) for name in names}
    except KeyError as missing:
        raise JitterError(f"the log gives no value of {missing}") from None


def spot(frequency, values, at):
    return values[int(np.argmin(abs(np.log(frequency / at))))]


# Decks

def current_vector(name, model):
    return f"@m.xring.{name.lower()}.m{model.lower()}[id]"


def run_deck(setup, vdd, temp, switches):
    """The transient of the running ring."""
    saves = ["v(xring.n1)", "v(xring.n5)", "v(xring.x1_gn)", "v(xring.x1_gp)", "v(vring)"]
    saves += [current_vector(name, model) for name, _, model in switches.values()]
    return "\n".join([
        f"* ringclock jitter estimate, running ring, code {CODE}, {vdd} V, {temp} C",
        '.include "header.spice"',
        f'.include "{setup.netlist}"',
        '.include "bench_cells.spice"',
        " ".join([".param"] + [f"{name}={value}" for name, value in trim_bits(CODE).items()] + [f"t_hold={T_HOLD:.6g}"]),
        f'.include "{RUN_BODY}"',
        ".ic v(xring.n1)=0",
        ".save " + " ".join(saves),
        ".option method=gear",
        ".control",
        f"tran 1n {T_STOP:.6g} 0 {MAX_STEP:.6g}",
        "set filetype=binary",
        "write jitter_run.raw",
        ".endc",
        ".end",
    ]) + "\n"


def noise_deck(setup, vdd, temp, stack, levels):
    """Operating point and three .noise sweeps: at idac, and at each held copy's output current."""
    current = " + ".join(f"abs(@m.xring.{name.lower()}.m{model.lower()}[id])" for name, _, model in stack)
    sweep = f"dec {POINTS_PER_DECADE} {F_LOW / 2:.6g} {F_HIGH:.6g} 1"
    parameters = " ".join(f"{edge}_{name}={value:.6g}" for edge in EDGES for name, value in levels[edge].items())
    probes = ["ibias_probe", "vrise_in_source", "vfall_in_source"]
    lines = [
        f"* ringclock jitter estimate, held stage, code {CODE}, {vdd} V, {temp} C",
        '.include "header.spice"',
        f'.include "{setup.netlist}"',
        '.include "qfg_ring_held.spice"',
        '.include "bench_cells.spice"',
        " ".join([".param"] + [f"{name}={value}" for name, value in trim_bits(CODE).items()]),
        f".param {parameters}",
        f'.include "{NOISE_BODY}"',
        ".control",
        "op",
        f"let stack_current = {current}",
        'echo "op: idac $&v(idac) V, vring $&v(vring) V, stack_current $&stack_current A"',
        'echo "held: rise_current $&i(vrise_sense) A, fall_current $&i(vfall_sense) A"',
        "set filetype=binary",
    ]
    for index, (probe, output, raw) in enumerate((("ibias_probe", "v(idac)", "bias_noise.raw"),
                                                  ("vrise_in_source", "v(rise_current)", "rise_noise.raw"),
                                                  ("vfall_in_source", "v(fall_current)", "fall_noise.raw"))):
        lines += [f"alter @{other}[acmag]={1 if other == probe else 0}" for other in probes]
        lines += [f"noise {output} {probe} {sweep}", f"setplot noise{2 * index + 1}", f"write {raw}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def ngspice(setup, stem):
    """Runs one deck in the setup's folder; returns the log's text and the CPU seconds.

    A noise deck also fails on a singular matrix or a lost convergence, which leave its operating point unusable.
    """
    seconds = setup.ngspice(stem, timeout=600)
    log = setup.folder / f"{stem}.log"
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if re.match(r"\s*(Error|ERROR|Fatal)\b|.*(singular|simulation\(s\) aborted|no convergence|Timestep too small)", line, re.I)]
    if problems:
        raise SimulationError(f"ngspice failed in {log}: {problems[0]}")
    return text, seconds


# Estimate

def run_ring(setup, vdd, temp, paths):
    """Runs the transient; returns the period, the gates' means, the bias lines and the two edges."""
    folder = setup.folder
    switches = {edge: paths[edge][0] for edge in EDGES}
    (folder / "jitter_run.sp").write_text(run_deck(setup, vdd, temp, switches))
    (folder / "jitter_run.raw").unlink(missing_ok=True)
    _, seconds = ngspice(setup, "jitter_run")
    say(f"transient of the running ring to {T_STOP * 1e6:g} us, hold falling at {T_HOLD * 1e6:g} us: {seconds:.1f} s of CPU")
    vectors = read_binary_raw(folder / "jitter_run.raw", "time")
    names = {"time": "time", "out": "v(xring.n1)", "input": "v(xring.n5)", "gn": "v(xring.x1_gn)",
             "gp": "v(xring.x1_gp)", "vring": "v(vring)"}
    names |= {edge: f"i({current_vector(name, model)})" for edge, (name, _, model) in switches.items()}
    missing = [vector for vector in names.values() if vector not in vectors]
    if missing:
        raise JitterError(f"jitter_run.raw has no {', '.join(missing)}")
    wave = {key: vectors[vector] for key, vector in names.items()}
    period, means, edges = running_edges(wave, {edge: edge for edge in EDGES}, T_HOLD)
    lines = {"gn": float(wave["gn"][0]), "gp": float(wave["gp"][0])}
    return period, means, lines, edges, seconds


def estimate(setup, vdd, temp):
    """Runs both decks and prints the estimate with its terms."""
    netlist = included(setup.netlist)
    _, ring_lines = flat_ring(netlist)
    held, paths = held_ring(netlist)
    stack = stack_devices(ring_lines)
    ring_bias = ring_bias_devices(ring_lines)
    folder = setup.folder
    (folder / "header.spice").write_text(setup.header_at(vdd, temp))
    (folder / "qfg_ring_held.spice").write_text(held)
    (folder / "bench_cells.spice").write_text(setup.bench_cells())
    for edge in EDGES:
        say(f"{edge} edge: switch {paths[edge][0][0]}, starving {', '.join(parsed[0] for parsed in paths[edge][1:])}")

    # Running ring
    period, means, lines, edges, run_seconds = run_ring(setup, vdd, temp, paths)
    say(f"running ring at code {CODE}: last period {period * 1e9:.1f} ns; gate means over it gn {means['gn']:.4f} V and "
        f"gp {means['gp']:.4f} V, against bias lines {lines['gn']:.4f} V and {lines['gp']:.4f} V")
    levels = {}
    for edge in EDGES:
        seen = edges[edge]
        levels[edge] = {"in": seen["input"], "trip": seen["trip"], "gn": seen["gn"], "gp": seen["gp"]}
        seen["capacitance"] = seen["current"] / seen["slew"]
        say(f"{edge} edge at {seen['time'] * 1e6:.4f} us: input {seen['input']:.4f} V, trip {seen['trip']:.4f} V, gates gn "
            f"{seen['gn']:.4f} V and gp {seen['gp']:.4f} V, switch current {seen['current'] * 1e9:.1f} nA, slew "
            f"{seen['slew'] / 1e6:.2f} V/us, so C "
            f"{seen['capacitance'] * 1e15:.2f} fF, swing from the rail {seen['swing']:.4f} V")

    # Held stage
    (folder / "jitter_noise.sp").write_text(noise_deck(setup, vdd, temp, stack, levels))
    for stale in ("bias_noise.raw", "rise_noise.raw", "fall_noise.raw"):
        (folder / stale).unlink(missing_ok=True)
    log, noise_seconds = ngspice(setup, "jitter_noise")
    say(f"operating point and three .noise sweeps: {noise_seconds:.1f} s of CPU; {run_seconds + noise_seconds:.1f} s for both decks")
    point = report_values(log, ("idac", "vring", "stack_current", "rise_current", "fall_current"))
    say(f"at the operating point idac {point['idac']:.4f} V carrying {point['stack_current'] * 1e9:.1f} nA into the bias "
        f"stacks, vring {point['vring']:.4f} V")

    # Bias term
    vectors = read_binary_raw(folder / "bias_noise.raw", "frequency")
    frequency = vectors["frequency"]
    bias, resistors = bias_split(contributions(vectors), ring_bias)
    transimpedance = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    relative = bias / transimpedance ** 2 / point["stack_current"] ** 2
    bias_var = bias_variance(frequency, relative, PERIOD, F_LOW, F_HIGH)
    share = bias_variance(frequency, relative * resistors / bias, PERIOD, F_LOW, F_HIGH) / bias_var
    for spot_at in (F_LOW, 1e5, 1 / PERIOD):
        say(f"bias current noise at {spot_at:.3g} Hz: {math.sqrt(spot(frequency, bias, spot_at)) / spot(frequency, transimpedance, spot_at) * 1e15:.1f} "
            f"fA/rtHz from the bias sources, of which the res_high_po resistors "
            f"{math.sqrt(spot(frequency, resistors, spot_at)) / spot(frequency, transimpedance, spot_at) * 1e15:.2f} fA/rtHz")
    figure("bias_term_pct", 100 * math.sqrt(bias_var))
    figure("resistor_share_pct", 100 * share)

    # Stage term
    kelvin = temp + 273.15
    variances = {}
    for edge, sign in (("rise", -1), ("fall", 1)):
        current = point[f"{edge}_current"]
        if current * sign <= 0:
            raise JitterError(f"the copy held for the {edge} edge carries {current * 1e9:.2f} nA the wrong way into its output")
        seen = edges[edge]
        if not 0.5 < abs(current) / seen["current"] < 2:
            raise JitterError(f"the copy held for the {edge} edge carries {abs(current) * 1e9:.1f} nA against the running "
                              f"switch's {seen['current'] * 1e9:.1f} nA, so it does not copy the edge")
        vectors = read_binary_raw(folder / f"{edge}_noise.raw", "frequency")
        names = [parsed[0] + f"_{edge}" for parsed in paths[edge]]
        density = path_density(contributions(vectors), names)
        window = edge_time(seen["capacitance"], seen["swing"], current)
        charge, thermal = edge_variance(vectors["frequency"], density, current, seen["capacitance"], seen["swing"],
                                        kelvin, F_LOW, F_HIGH)
        variances[edge] = charge + thermal
        white = spot(vectors["frequency"], density, 1 / window)
        say(f"{edge} edge held: {abs(current) * 1e9:.1f} nA (the transient's switch {seen['current'] * 1e9:.1f} nA), "
            f"{math.sqrt(white) * 1e15:.2f} fA/rtHz from {', '.join(names)} at 1/t_edge "
            f"({math.sqrt(white / (2 * 1.602176634e-19 * abs(current))):.2f} times shot noise), t_edge {window * 1e9:.1f} ns, "
            f"charge {math.sqrt(charge) * 1e12:.2f} ps and kT/C {math.sqrt(thermal) * 1e12:.2f} ps rms")
        figure(f"edge_{edge}_ps", math.sqrt(variances[edge]) * 1e12)
    figure("stage_term_pct", period_jitter_pct(0.0, variances["rise"], variances["fall"], period))
    say(f"{2 * STAGES} independent edges a period of {period * 1e9:.1f} ns at code {CODE}")
    figure("jitter_pct", period_jitter_pct(bias_var, variances["rise"], variances["fall"], period))


def say(text):
    print(f"jitter: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        setup = Setup.from_signoff()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        say(f"an estimate from .noise at operating points that copy the running ring, code {CODE}, {vdd} V, {temp} C, "
            f"band {F_LOW:g} Hz to {F_HIGH:g} Hz; ngspice has no periodic noise analysis and its devices are silent "
            "in a transient")
        estimate(setup, vdd, temp)
    except (SimulationError, JitterError, KeyError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
