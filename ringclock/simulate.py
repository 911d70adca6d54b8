"""Whole-circuit transients of the ringclock macro in ngspice."""

import os
import re
import resource
import subprocess
from pathlib import Path

from .gate_netlist import cells_used
from .waveform import read_raw, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("vtoi", "trim_dac", "rail_reg", "qfg_ring", "qfg_bias", "level_shifter", "clock_gate")
PROBES = ("pd", "clk_out", "clk_ok", "xdut.clk_raw", "xdut.rst_n", "xdut.hold")
T_RELEASE = 1e-6
TESTBENCH = ROOT / "bench" / "ringclock_tb.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
BENCH_CELLS = ("sky130_fd_sc_hd__buf_1",)
DRAWN = ("trim_dac", "qfg_ring")
EXTRACTED = ROOT / "build" / "extracted"
MERGED = ROOT / "build" / "merged"
COSIM = ROOT / "build" / "cosim" / "seq_cosim.so"
GATE_SEQUENCER = ROOT / "build" / "gates" / "ringclock_seq.spice"


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote no waveform."""


def trim_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return {f"trim_bit{bit}": (code >> bit) & 1 for bit in range(5)}


def included(path, depth=0):
    """A netlist's text with its .include lines replaced by the files that they name."""
    path = Path(path)
    if depth > 8:
        raise SimulationError(f"{path}: includes nested more than eight deep")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if found:
            target = Path(found.group(1))
            lines.append(included(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


class Setup:
    """Where the models and cells come from, and where runs are written."""

    def __init__(self, folder, header, netlist, corner="tt", process=None):
        self.folder = Path(folder).resolve()
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.process = process or corner
        self.runs = 0

    @classmethod
    def from_signoff(cls):
        """The setup that signoff gives a command bench, through its SIGNOFF_ variables."""
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return cls(os.environ["SIGNOFF_DIR"], header, os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", ""),
                   os.environ.get("SIGNOFF_PROCESS", ""))

    @classmethod
    def standalone(cls, folder, process="tt", vdd=1.6, temp=27.0, rescap="typical", extracted=EXTRACTED):
        """A setup from the kit's models and the project's own files, for runs outside signoff.

        rescap is "typical", "high" or "low", for the resistors and capacitors together. The drawn blocks come from
        their extracted netlists in the folder extracted (written by `make extract`), or from their schematics where
        extracted is None. From the default folder the trim DAC's netlist is the one with merged fingers that signoff
        simulates too.
        """
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        models = KIT / "libs.tech" / "combined"
        level = {"typical": "nom", "high": "high", "low": "low"}[rescap]
        header = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                  ".param process_mc_factor=1", ".param mismatch_factor=1",
                  f".include {models}/continuous/parameters_fet_{process}.spice",
                  f".include {models}/continuous/parameters_res_{level}.spice",
                  f".include {models}/continuous/parameters_cap_{level}.spice"]
        header += [f".include {models}/continuous/models_{kind}.spice"
                   for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        header += [f".include {models}/corners/{process}.spice",
                   f".include {models}/corners/{process}/specialized_cells.spice",
                   f".include {models}/rescap/res_{rescap}__cap_{rescap}.spice",
                   f".include {models}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
                   f".temp {temp}", f".param vdd={vdd}", ".param vref=0.6", ""]
        cells = []
        for leaf in LEAVES:
            source = ROOT / "circuit" / f"{leaf}.spice"
            if extracted is not None and leaf in DRAWN:
                source = Path(extracted) / f"{leaf}.spice"
                if leaf == "trim_dac" and Path(extracted) == EXTRACTED:
                    source = MERGED / f"{leaf}.spice"
                if not source.is_file():
                    raise SimulationError(f"{source} is missing; run make extract first")
            cells.append(f'.include "{source}"')
        cells.append(f'.include "{KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"')
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(cells) + "\n")
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        return cls(folder, "\n".join(header), netlist, process, process)

    def header_at(self, vdd, temp):
        """The header with the supply and temperature of this run in place of the corner's own."""
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", self.header)
        text = re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if f".temp {temp}" not in text or f".param vdd={vdd}" not in text:
            raise SimulationError("the header sets no .temp or .param vdd to replace")
        return text

    def top(self):
        """The macro's top level, with its includes dropped, since the netlist defines the blocks."""
        return re.sub(r"(?im)^\.include .*$", "", (ROOT / "circuit" / "ringclock.spice").read_text())

    def macro_texts(self):
        """The netlist texts that define the macro as every run simulates it: the blocks and the top level."""
        return [included(self.netlist), self.top()]

    def kit_cells(self, cells, skip=()):
        """Subcircuits of the kit cells named, but for those that the netlist already defines or skip names."""
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text(errors="replace"))}
        library = (KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
        text = []
        for cell in dict.fromkeys(cells):
            if cell.lower() in defined or cell in skip:
                continue
            found = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends\b", library)
            if not found:
                raise SimulationError(f"the kit has no {cell}")
            text.append(found.group(0))
        return "\n".join(text) + "\n"

    def bench_cells(self):
        """Kit cells that the testbench drives and loads with."""
        return self.kit_cells(BENCH_CELLS)

    def sequencer_cells(self, sequencer):
        """Kit cells of a gate-level sequencer, but for those that the testbench brings."""
        return self.kit_cells(cells_used(sequencer), skip=BENCH_CELLS)

    def run(self, label, vdd, temp, code, stop, pd_after=0, pd_events=0, steps=None, probes=PROBES, currents=("vdd",),
            step="10n", gate=True, after_ok=None, t_pulse=40e-9, raw=False, gate_sequencer=None):
        """One transient of the whole macro from an operating point in power-down; returns its waveforms.

        With after_ok set, the run ends that long after clk_ok first rises, and stop only bounds a run whose
        clk_ok never rises. With pd_events set, the first pd pulse lasts t_pulse. With raw set, every probe is a
        node voltage and the run is written as a binary raw file, for runs that save many nodes.

        Gear integration keeps the trapezoidal ringing off the standard cells' latch nodes. Where clk_out is judged
        (gate true), the charge tolerance is well below the default 10 fC, because the clock gate's latch otherwise
        flips in a step that follows a failed Newton iteration, and the flip moves less charge than the default
        tolerance lets the step control see. A run that reads only clk_raw keeps the default and takes about half
        the time. The KLU solver takes about a fifth less CPU time than ngspice's default sparse solver on these
        runs (25.7 against 20.5 s for a trim transient, 67.4 against 55.0 s for a clk_out run, at tt), and moved
        their frequency by less than 0.02%. Noise decks keep the default solver, since KLU breaks .noise.

        With gate_sequencer set to a converted gate-level netlist (GATE_SEQUENCER, from make seq-netlist), the
        sequencer runs on the kit cells' transistors with its wire loads in place of its RTL through d_cosim.
        """
        if gate_sequencer is None and not COSIM.is_file():
            raise SimulationError(f"{COSIM} is missing; run make cosim first")
        if gate_sequencer is not None and not Path(gate_sequencer).is_file():
            raise SimulationError(f"{gate_sequencer} is missing; run make seq-netlist first")
        self.runs += 1
        stem = f"{self.runs:02d}_{label}"
        (self.folder / f"{stem}.header.spice").write_text(self.header_at(vdd, temp))
        (self.folder / "ringclock_top.spice").write_text(self.top())
        if gate_sequencer is None:
            sequencer_file = "seq_cosim.spice"
            sequencer = (ROOT / "bench" / "seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
        else:
            sequencer_file = "seq_gates.spice"
            sequencer = Path(gate_sequencer).read_text() + self.sequencer_cells(Path(gate_sequencer).read_text())
        sequencer += self.bench_cells()
        (self.folder / sequencer_file).write_text(sequencer)
        vectors = [f"v({name})" for name in probes] + [f"i({name})" for name in currents]
        saves = [".save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]
        t_step, levels = steps if steps else (1.0, (vdd,) * 4)
        if len(levels) != 4:
            raise ValueError(f"a supply profile takes four levels, not {len(levels)}")
        parameters = trim_bits(code) | {"t_release": T_RELEASE, "pd_after": pd_after, "pd_events": pd_events,
                                        "t_pulse": t_pulse, "t_step": t_step} | {f"vdd_{index}": level for index, level in enumerate(levels, 1)}
        deck = [
            f"* ringclock {label}, code {code}, {vdd} V, {temp} C",
            f'.include "{stem}.header.spice"',
            f'.include "{self.netlist}"',
            '.include "ringclock_top.spice"',
            f'.include "{sequencer_file}"',
            " ".join([".param"] + [f"{name}={value}" for name, value in parameters.items()]),
            f'.include "{TESTBENCH}"',
            *saves,
            ".option klu method=gear chgtol=1e-16" if gate else ".option klu method=gear",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *self.transient(step, stop, vdd, after_ok),
            *([f"set filetype=binary", f"write {stem}.raw"] if raw else [f"wrdata {stem}.dat " + " ".join(vectors)]),
            ".endc",
            ".end",
        ]
        (self.folder / f"{stem}.sp").write_text("\n".join(deck) + "\n")
        seconds = self.ngspice(stem)
        wave = read_raw(self.folder / f"{stem}.raw") if raw else read_wrdata(self.folder / f"{stem}.dat")
        summary = f"{stem}: ngspice took {seconds:.1f} s of CPU and ended at {wave.time[-1] * 1e6:.3f} us"
        print(summary, flush=True)
        with open(self.folder / f"{stem}.log", "a") as output:
            output.write(f"* {summary}\n")
        return wave

    @staticmethod
    def transient(step, stop, vdd, after_ok):
        """Control lines of the transient, which pause when clk_ok rises and end after_ok later.

        ngspice reports a pause as an interrupted analysis, with a convergence message, and resume continues the
        same solution point for point.
        """
        if after_ok is None:
            return [f"tran {step} {stop:.6g}"]
        return [f"stop when v(clk_ok) > {vdd / 2:.6g}",
                f"tran {step} {stop:.6g}",
                "let t_paused = time[length(time) - 1]",
                f"if t_paused < {stop * 0.999:.6g}",
                f"  let t_end = t_paused + {after_ok:.6g}",
                "  delete all",
                "  stop when time > $&t_end",
                "  resume",
                "end"]

    def ngspice(self, stem, timeout=1800):
        """Runs one deck; returns the CPU seconds that it took."""
        log = self.folder / f"{stem}.log"
        environment = dict(os.environ)
        environment.setdefault("SPICE_USERINIT_DIR", str(self.folder))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, timeout=timeout)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = log.read_text(errors="replace")
        problems = [line.strip() for line in text.splitlines()
                    if re.match(r"\s*(Error|ERROR|Fatal)\b|.*(Timestep too small|simulation\(s\) aborted)", line)]
        if done.returncode != 0 or problems:
            raise SimulationError(f"ngspice failed in {log}: {problems[0] if problems else f'exit code {done.returncode}'}")
        return seconds
