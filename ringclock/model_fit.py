"""Verilog-A model of the ringclock macro: block runs, fit, and the model against the whole circuit."""

import dataclasses
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure
from .benches import BOUND_STOP, SETTLE, TRIM_WINDOW, settled
from .simulate import ROOT, Setup, SimulationError, trim_bits
from .waveform import WaveformError, read_wrdata

OSDI = ROOT / "build" / "model" / "ringclock.osdi"
BIAS_BENCH = ROOT / "bench" / "model_bias.sp"
RING_BENCH = ROOT / "bench" / "model_ring.sp"
MODEL_BENCH = ROOT / "bench" / "model_run.sp"

# The fit reads the DAC at codes 0 and 15, which never turn bit 4 on, and the judged figure is the whole
# circuit at code 16, bit 4 alone. Bit 4's weight of 16 units is a design value that only the judged figure
# tests, and a slip in any bit moves the judged figure by the most that a single code can show.
FIT_CODES = (0, 15)
JUDGED_CODE = 16
RING_CODES = (0, 31)

# Kit values of res_high_po, from its model card
TNOM = 30.0
TC1 = 0.514e-3
TC2 = 1.22e-6
VREF = 0.6
REFERENCE_FINGERS = 36

# Ring bench timeline: pd released at T_RELEASE, hold set low at the 4th clk_raw edge, the first bias level
# held FIRST_LEVEL from then and each further level LEVEL; a further level is fitted from LEVEL_SKIP after its
# start. A ring that has not started by T_RING_LIMIT fails the fit.
T_RELEASE = 0.2e-6
FIRST_LEVEL = 14e-6
LEVEL = 6e-6
LEVEL_SKIP = 2e-6
T_RING_LIMIT = 60e-6
SETTLED_WINDOW = 3e-6
SOURCE_RESISTANCE = 1e9

# The first level and the second temperature are read over SETTLED_WINDOW before the first level ends. The settling after hold falls is fitted over a grid of time constants from HOLD_SKIP on, past the
# bottom of the dip, because the judged window lies in its tail.
HOLD_SKIP = 2.5e-6
RISE_GRID = np.geomspace(0.05e-6, 3e-6, 30)
QFG_GRID = np.geomspace(0.3e-6, 6e-6, 40)

# Bias wake-up: the DAC current counts as up at this share of its value at the end of the run
DAC_UP = 0.9
DAC_WAKE_STOP = 12e-6

LINE = re.compile(r"^model_fit:\s+(\w+)\s+(\S+)\s*$")


class FitError(ValueError):
    """Block results that the model can't be fitted to."""


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


@dataclasses.dataclass
class ModelCard:
    """Parameters of ringclock_model, in the units of model/ringclock.va."""

    rset: float
    n_base: float
    dac_line: float
    vring_fit: float
    rail_line: float
    q_ring: float
    t_switch: float
    tc_ring: float
    hold_ratio: float
    dip: float
    tau_rise: float
    tau_qfg: float
    t_bias: float
    vdd_fit: float
    temp_fit: float
    vref: float = VREF
    tnom: float = TNOM
    tc1: float = TC1
    tc2: float = TC2
    n_ref: float = REFERENCE_FINGERS

    def text(self, name="ringclock_card"):
        words = [f"{key}={value:.9g}" for key, value in dataclasses.asdict(self).items()]
        lines = [f".model {name} ringclock_model"]
        lines += ["+ " + " ".join(words[start:start + 5]) for start in range(0, len(words), 5)]
        return "\n".join(lines) + "\n"

    def unit_current(self, temp):
        return self.vref / (self.n_ref * self.rset * resistor_factor(temp, self.tnom, self.tc1, self.tc2))

    def dac_current(self, code, vdd, temp):
        return (self.n_base + code) * self.unit_current(temp) * (1 + self.dac_line * (vdd - self.vdd_fit))

    def frequency(self, code, vdd, temp):
        """The settled frequency of ringclock_model, as model/ringclock.va computes it."""
        vring = self.vring_fit + self.rail_line * (vdd - self.vdd_fit)
        charge = self.q_ring * (1 + self.tc_ring * (temp - self.temp_fit)) * vring / self.vring_fit
        return 1 / (charge / self.dac_current(code, vdd, temp) + self.t_switch)


def resistor_factor(temp, tnom=TNOM, tc1=TC1, tc2=TC2):
    """res_high_po's resistance at temp over its value at tnom."""
    delta = temp - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


def fit_dac(currents, temp, codes=FIT_CODES, vref=VREF, fingers=REFERENCE_FINGERS):
    """R_set at the kit's nominal temperature and the base in units, from the DAC current at two codes.

    Each binary unit is taken as one unit by design, so the unit current is the slope between the two codes.
    """
    low, high = codes
    missing = [code for code in codes if code not in currents]
    if missing or high <= low:
        raise FitError(f"the DAC fit needs the current at codes {low} and {high} (missing {missing})")
    unit = (currents[high] - currents[low]) / (high - low)
    if not (math.isfinite(unit) and unit > 0 and currents[low] > 0):
        raise FitError(f"the DAC current does not rise with the code: {currents[low]:.4g} A at {low}, "
                       f"{currents[high]:.4g} A at {high}")
    base = currents[low] / unit - low
    rset = vref / (fingers * unit * resistor_factor(temp))
    return rset, base


def relative_slope(x1, y1, x2, y2):
    """(y2 / y1 - 1) / (x2 - x1): the relative change of y per unit of x."""
    if x2 == x1 or not y1:
        raise FitError(f"a slope needs two points apart and a non-zero first value ({x1}, {y1}), ({x2}, {y2})")
    return (y2 / y1 - 1) / (x2 - x1)


def fit_ring(currents, frequencies):
    """q_ring and t_switch of period = q_ring / I + t_switch, by least squares over the bias levels."""
    currents = np.asarray(currents, dtype=float)
    periods = 1 / np.asarray(frequencies, dtype=float)
    if len(currents) != len(periods) or len(set(currents.tolist())) < 2:
        raise FitError("the ring fit needs at least two distinct bias currents, each with a frequency")
    if not (np.all(currents > 0) and np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise FitError("the ring fit needs positive currents and frequencies")
    matrix = np.column_stack((1 / currents, np.ones_like(currents)))
    (charge, fixed), *_ = np.linalg.lstsq(matrix, periods, rcond=None)
    if charge <= 0:
        raise FitError(f"the ring's period does not fall with its bias current (q_ring {charge:.4g} C)")
    residuals = 100 * (periods - matrix @ np.array([charge, fixed])) / periods
    return float(charge), float(fixed), residuals


def fit_settling(times, frequencies, settled_hz):
    """dip, tau_rise and tau_qfg of f = f_settled (1 - dip (exp(-t / tau_qfg) - exp(-t / tau_rise))).

    times count from hold's fall. For each pair of time constants on the grids the fit is linear in dip, and
    the pair with the least squared error is kept.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(times) != len(frequencies) or len(times) < 6:
        raise FitError(f"the settling fit needs six periods or more, not {len(times)}")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and settled_hz > 0):
        raise FitError("the settling fit needs positive frequencies")
    deficit = 1 - frequencies / settled_hz
    best = None
    for rise in RISE_GRID:
        for qfg in QFG_GRID[QFG_GRID > 1.05 * rise]:
            shape = np.exp(-times / qfg) - np.exp(-times / rise)
            dip = float(shape @ deficit / (shape @ shape))
            error = float(np.sum((dip * shape - deficit) ** 2))
            if best is None or error < best[0]:
                best = (error, dip, float(rise), float(qfg))
    return best[1:]


def fit_level(times, frequencies, tau):
    """The settled frequency of f = f_settled - b exp(-t / tau), t counted from a step of the bias current."""
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(times) != len(frequencies) or len(times) < 3:
        raise FitError(f"a level fit needs three periods or more, not {len(times)}")
    matrix = np.column_stack((np.ones_like(times), np.exp(-times / tau)))
    (settled_hz, _), *_ = np.linalg.lstsq(matrix, frequencies, rcond=None)
    if not settled_hz > 0:
        raise FitError(f"a level fit gave {settled_hz:.4g} Hz")
    return float(settled_hz)


def error_pct(model_hz, circuit_hz):
    if not (circuit_hz > 0 and math.isfinite(model_hz)):
        raise FitError(f"no error from a model at {model_hz} Hz and a circuit at {circuit_hz} Hz")
    return 100 * abs(model_hz - circuit_hz) / circuit_hz


def read_results(path):
    """The model_fit: NAME VALUE lines of an ngspice log, as a dictionary; a repeated name keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}: {match.group(1)} is not a number ({match.group(2)})") from None
            if not math.isfinite(value):
                raise FitError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    return found


def need(results, names, where):
    missing = [name for name in names if name not in results]
    if missing:
        raise FitError(f"{where} gave no {', '.join(missing)}")
    return [results[name] for name in names]


def other_supply(vdd):
    return 1.9 if vdd <= 1.6 else 1.3


def other_temperature(temp):
    return 85.0 if temp < 56 else -20.0


class Bench:
    """The block decks of the fit, run through signoff's header and netlist."""

    def __init__(self, setup, vdd, temp):
        self.setup = setup
        self.vdd = vdd
        self.temp = temp
        self.cpu = []

    def deck(self, stem, label, parameters, body, control, temp=None, osdi=False):
        header = f"{stem}.header.spice"
        (self.setup.folder / header).write_text(self.setup.header_at(self.vdd, self.temp if temp is None else temp))
        sequencer = (ROOT / "bench" / "seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
        (self.setup.folder / "seq_cosim.spice").write_text(sequencer + self.setup.bench_cells())
        lines = [f"* {label}"]
        if osdi:
            lines += [".control", f"pre_osdi {OSDI}", ".endc"]
        lines += [f'.include "{header}"', f'.include "{self.setup.netlist}"', '.include "seq_cosim.spice"',
                  " ".join([".param"] + [f"{name}={value:.9g}" for name, value in parameters.items()]),
                  f'.include "{body}"', ".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  *control, ".endc", ".end"]
        (self.setup.folder / f"{stem}.sp").write_text("\n".join(lines) + "\n")

    def run(self, stem, what):
        seconds = self.setup.ngspice(stem)
        self.cpu.append((what, seconds))
        say(f"{stem}: {what}, ngspice took {seconds:.1f} s of CPU")
        return self.setup.folder / f"{stem}.log"

    # Bias blocks

    def bias(self, codes, vdd_other, temp_other, wake_code):
        """DAC currents at codes and supplies, the rail at both supplies, and the DAC's wake-up at wake_code."""
        control = []

        def at_code(code, vdd):
            bits = trim_bits(code)
            return [f"alter vtrim{bit}_source dc = {vdd * bits[f'trim_bit{bit}']:.6g}" for bit in range(5)]

        for code in codes:
            control += [*at_code(code, self.vdd), "op", f"echo model_fit: dac{code} $&i(vsense)"]
        control += ["echo model_fit: vring $&v(vring)"]
        last = codes[-1]
        control += [f"alter vdd dc = {vdd_other:.6g}", *at_code(last, vdd_other), "op",
                    f"echo model_fit: dac{last}_other_vdd $&i(vsense)", "echo model_fit: vring_other_vdd $&v(vring)",
                    f"alter vdd dc = {self.vdd:.6g}", f"option temp = {temp_other:.6g}", *at_code(last, self.vdd), "op",
                    f"echo model_fit: dac{last}_other_temp $&i(vsense)", f"option temp = {self.temp:.6g}"]
        control += [*at_code(wake_code, self.vdd), f"tran 10n {DAC_WAKE_STOP:.6g}",
                    "wrdata dac_wake.dat i(vsense) v(pd)"]
        parameters = {"t_release": T_RELEASE, **trim_bits(0)}
        self.deck("01_bias", "V-to-I converter, trim DAC and rail for the model fit", parameters, BIAS_BENCH,
                  control)
        log = self.run("01_bias", "bias blocks: DAC operating points, rail, DAC wake-up")
        return read_results(log), read_wrdata(self.setup.folder / "dac_wake.dat")

    # Ring

    def ring(self, stem, levels, unit, temp):
        """The ring bench, hold set low at the 4th clk_raw edge and the bias stepped through levels.

        The run pauses at each clk_raw crossing up to the 4th rising edge, and then at each level's end, and
        the control section alters hold and the current step while it is paused. It returns the waveforms and
        the times at which hold was set low and each level ended.
        """
        high, low = 0.6 * self.vdd, 0.4 * self.vdd
        parameters = {"t_release": T_RELEASE, "i_unit": unit, "i_bias": levels[0]}
        probes = " ".join(f"v({name})" for name in ("clk_raw", "hold", "idac", "vring"))
        control = [f"save {probes}", f"stop when v(clk_raw) > {high:.6g}", f"tran 10n {T_RING_LIMIT:.6g}"]
        for _ in range(3):
            control += ["delete all", f"stop when v(clk_raw) < {low:.6g}", "resume",
                        "delete all", f"stop when v(clk_raw) > {high:.6g}", "resume"]
        control += ["alter vhold_source dc = 0", "let t_end = time[length(time) - 1]",
                    "echo model_fit: hold_set $&t_end"]
        for index, level in enumerate(levels):
            span = FIRST_LEVEL if index == 0 else LEVEL
            control += [f"let t_end = t_end + {span:.6g}", "delete all", "stop when time > $&t_end", "resume",
                        f"echo model_fit: level{index}_end $&t_end"]
            if index + 1 < len(levels):
                control.append(f"alter istep dc = {levels[index + 1] - levels[0]:.9g}")
        control.append(f"wrdata {stem}.dat {probes}")
        self.deck(stem, f"ring, gate-line bias, rail and level shifter at {temp:g} C", parameters, RING_BENCH,
                  control, temp=temp)
        log = self.run(stem, f"ring at {temp:g} C, {', '.join(f'{level * 1e9:.1f}' for level in levels)} nA")
        results = read_results(log)
        ends = need(results, ["hold_set"] + [f"level{index}_end" for index in range(len(levels))], f"{stem}")
        wave = read_wrdata(self.setup.folder / f"{stem}.dat")
        if wave.time[-1] < ends[-1] * (1 - 1e-6):
            raise FitError(f"{stem} ends at {wave.time[-1] * 1e6:.3f} us, before its last level at {ends[-1] * 1e6:.3f} us")
        return wave, ends[0], ends[1:]

    # Model

    def model(self, card, code, stop):
        parameters = {"t_release": T_RELEASE, **trim_bits(code)}
        (self.setup.folder / "card.spice").write_text(card.text())
        control = [*Setup.transient("10n", stop, self.vdd, SETTLE + TRIM_WINDOW),
                   "wrdata 04_model.dat v(clk_raw) v(clk_ok) v(pd) v(hold)"]
        self.deck("04_model", f"ringclock_model at code {code}", parameters, MODEL_BENCH, control, osdi=True)
        self.run("04_model", f"Verilog-A model at code {code}")
        return read_wrdata(self.setup.folder / "04_model.dat")


def window_frequency(wave, vdd, clock="clk_raw"):
    """Frequency from just after clk_ok to the end of the run, as the trim search reads it."""
    return measure.frequency(wave.time, wave[clock], vdd / 2, start=settled(wave, vdd))


def ring_started(wave, vdd, hold_set):
    """The ring bench's clk_raw rising edges, once the ring has made four cycles by the time hold was set low."""
    edges = measure.crossings(wave.time, wave["clk_raw"], vdd / 2, +1, start=T_RELEASE)
    if np.sum(edges <= hold_set) < 4:
        raise measure.MeasureError(f"the ring made {np.sum(edges <= hold_set)} cycles before hold was set low at "
                                   f"{hold_set * 1e6:.3f} us; four are needed")
    return edges


def hold_fall(wave, vdd):
    falls = measure.crossings(wave.time, wave["hold"], vdd / 2, -1)
    if len(falls) == 0:
        raise measure.MeasureError("hold never falls")
    return falls[0]


def cycle_frequencies(wave, vdd, start, stop):
    """Each period's frequency between start and stop, at the period's midpoint."""
    edges = measure.crossings(wave.time, wave["clk_raw"], vdd / 2, +1, start=start, stop=stop)
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} clk_raw edges from {start:.4g} to {stop:.4g} s")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def fit(setup, vdd, temp):
    """Fits the card at the point, runs the model and the whole circuit at the judged code, and prints both."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; run make model first")
    bench = Bench(setup, vdd, temp)
    vdd_other, temp_other = other_supply(vdd), other_temperature(temp)
    say(f"model fit at {setup.corner}, {vdd:g} V, {temp:g} C; second supply {vdd_other:g} V, second temperature "
        f"{temp_other:g} C; judged: whole-circuit clk_raw frequency at code {JUDGED_CODE}, read from 0.3 to 3.3 us "
        f"after clk_ok as the trim search reads it, against the model at the same code and point")

    # Fit the DAC from codes 0 and 15
    results, wake = bench.bias(FIT_CODES, vdd_other, temp_other, JUDGED_CODE)
    low, high = FIT_CODES
    currents = dict(zip(FIT_CODES, need(results, [f"dac{code}" for code in FIT_CODES], "the bias run")))
    rset, base = fit_dac(currents, temp)
    other_vdd, other_temp, vring, vring_other = need(
        results, [f"dac{high}_other_vdd", f"dac{high}_other_temp", "vring", "vring_other_vdd"], "the bias run")
    dac_line = relative_slope(vdd, currents[high], vdd_other, other_vdd)
    rail_line = (vring_other - vring) / (vdd_other - vdd)
    predicted_other = currents[high] * resistor_factor(temp) / resistor_factor(temp_other)
    say(f"trim DAC: {currents[low] * 1e9:.3f} nA at code {low}, {currents[high] * 1e9:.3f} nA at code {high}; "
        f"unit {(currents[high] - currents[low]) / (high - low) * 1e9:.4f} nA, base {base:.3f} units")
    say(f"trim DAC at code {high} and {temp_other:g} C: {other_temp * 1e9:.3f} nA, against {predicted_other * 1e9:.3f} nA "
        f"from R_set's temperature coefficients alone ({100 * (other_temp / predicted_other - 1):+.2f}%)")
    say(f"rail: {vring:.5f} V at {vdd:g} V and {vring_other:.5f} V at {vdd_other:g} V")

    # Time the DAC's wake-up
    release = measure.release_time(wake.time, wake["v(pd)"], vdd / 2)
    current = -wake["i(vsense)"] if wake["i(vsense)"][-1] < 0 else wake["i(vsense)"]
    final = current[-1]
    up = measure.crossings(wake.time, current, DAC_UP * final, +1, start=release)
    if len(up) == 0:
        raise measure.MeasureError("the DAC current never reaches its final value after pd release")
    t_dac = up[0] - release
    say(f"trim DAC wake-up at code {JUDGED_CODE}: {100 * DAC_UP:g}% of {final * 1e9:.2f} nA {t_dac * 1e6:.3f} us after pd release")

    # Run the ring at the judged code's modelled current and at the ends of the DAC range
    card = ModelCard(rset=rset, n_base=base, dac_line=dac_line, vring_fit=vring, rail_line=rail_line, q_ring=1,
                     t_switch=0, tc_ring=0, hold_ratio=1, dip=0, tau_rise=1e-7, tau_qfg=1e-6, t_bias=1e-6,
                     vdd_fit=vdd, temp_fit=temp)
    codes = (JUDGED_CODE, *RING_CODES)
    levels = [card.dac_current(code, vdd, temp) for code in codes]
    wave, hold_set, ends = bench.ring("02_ring", levels, card.unit_current(temp), temp)
    edges = ring_started(wave, vdd, hold_set)
    falls = hold_fall(wave, vdd)
    first = measure.frequency(wave.time, wave["clk_raw"], vdd / 2, start=ends[0] - SETTLED_WINDOW, stop=ends[0])
    times, cycle = cycle_frequencies(wave, vdd, falls + HOLD_SKIP, ends[0])
    dip, tau_rise, tau_qfg = fit_settling(times - falls, cycle, first)
    frequencies = [first]
    for start, stop in zip(ends[:-1], ends[1:]):
        times, cycle = cycle_frequencies(wave, vdd, start + LEVEL_SKIP, stop)
        frequencies.append(fit_level(times - start, cycle, tau_qfg))
    bias = [level + (vdd - np.interp(stop, wave.time, wave["idac"])) / SOURCE_RESISTANCE
            for level, stop in zip(levels, ends)]
    q_ring, t_switch, residuals = fit_ring(bias, frequencies)
    for code, level, found, residual in zip(codes, bias, frequencies, residuals):
        say(f"ring at {level * 1e9:.2f} nA (code {code} from the DAC fit): {found / 1e6:.5f} MHz settled, "
            f"{residual:+.3f}% of the period off the fit")

    # Read the ring's start and its frequency while hold is high
    t_ring = edges[0] - T_RELEASE
    held = edges[edges < falls]
    hold_ratio = ((len(held) - 2) / (held[-1] - held[1])) / first
    say(f"ring bench: first clk_raw edge {t_ring * 1e6:.3f} us after pd release, hold falls at {falls * 1e6:.3f} us; "
        f"after hold falls the frequency dips by {dip:.4f} (exp(-t / {tau_qfg * 1e6:.3f} us) - "
        f"exp(-t / {tau_rise * 1e6:.3f} us))")

    # Run the ring at the second temperature
    level_other = card.dac_current(JUDGED_CODE, vdd, temp_other)
    hot, hold_other, ends_other = bench.ring("03_ring_other_temp", [level_other], card.unit_current(temp_other), temp_other)
    ring_started(hot, vdd, hold_other)
    found_other = measure.frequency(hot.time, hot["clk_raw"], vdd / 2, start=ends_other[0] - SETTLED_WINDOW,
                                    stop=ends_other[0])
    bias_other = level_other + (vdd - np.interp(ends_other[0], hot.time, hot["idac"])) / SOURCE_RESISTANCE
    charge_other = (1 / found_other - t_switch) * bias_other
    tc_ring = relative_slope(temp, q_ring, temp_other, charge_other)
    say(f"ring at {temp_other:g} C and {bias_other * 1e9:.2f} nA: {found_other / 1e6:.5f} MHz settled")

    card = dataclasses.replace(card, q_ring=q_ring, t_switch=t_switch, tc_ring=tc_ring, hold_ratio=hold_ratio,
                               dip=dip, tau_rise=tau_rise, tau_qfg=tau_qfg, t_bias=t_dac + t_ring)
    say("fitted card:\n" + card.text().rstrip())

    # Run the model and the whole circuit at the judged code
    modelled = bench.model(card, JUDGED_CODE, BOUND_STOP)
    f_model = window_frequency(modelled, vdd)
    wake_model = measure.wake_time(modelled.time, modelled["pd"], modelled["clk_ok"], vdd / 2)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    circuit = setup.run(f"whole_code{JUDGED_CODE}", vdd, temp, JUDGED_CODE, BOUND_STOP, probes=("pd", "xdut.clk_raw", "clk_ok"),
                        currents=(), gate=False, after_ok=SETTLE + TRIM_WINDOW)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.cpu.append((f"whole circuit at code {JUDGED_CODE}",
                      after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    f_circuit = window_frequency(circuit, vdd, clock="xdut.clk_raw")
    wake_circuit = measure.wake_time(circuit.time, circuit["pd"], circuit["clk_ok"], vdd / 2)

    say(f"code {JUDGED_CODE}: model {f_model / 1e6:.5f} MHz (settled {card.frequency(JUDGED_CODE, vdd, temp) / 1e6:.5f} MHz), "
        f"whole circuit {f_circuit / 1e6:.5f} MHz")
    say(f"wake-up to clk_ok (informative): model {wake_model * 1e6:.3f} us, transistors {wake_circuit * 1e6:.3f} us")
    figure("f_model_mhz", f_model / 1e6)
    figure("f_circuit_mhz", f_circuit / 1e6)
    figure("t_wake_model_us", wake_model * 1e6)
    figure("t_wake_circuit_us", wake_circuit * 1e6)
    say("CPU seconds of each simulation: " + "; ".join(f"{what} {seconds:.1f}" for what, seconds in bench.cpu))
    figure("cpu_s", sum(seconds for _, seconds in bench.cpu))
    figure("model_error_pct", error_pct(f_model, f_circuit))
    return card, f_circuit


def main(argv=None):
    try:
        fit(Setup.from_signoff(), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (SimulationError, WaveformError, measure.MeasureError, FitError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
