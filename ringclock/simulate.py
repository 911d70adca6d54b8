"""Whole-circuit transients of the ringclock macro in ngspice."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("vtoi", "trim_dac", "rail_reg", "qfg_ring", "qfg_bias", "level_shifter", "clock_gate")
PROBES = ("pd", "clk_out", "clk_ok", "xdut.clk_raw", "xdut.rst_n", "xdut.hold")
T_RELEASE = 1e-6
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
BENCH_CELLS = ("sky130_fd_sc_hd__buf_1",)
DRAWN = ("trim_dac", "qfg_ring")
EXTRACTED = ROOT / "build" / "extracted"
MERGED = ROOT / "build" / "merged"
RUN_CACHE = ROOT / "build" / "runcache"
COSIM = ROOT / "build" / "cosim" / "seq_cosim.so"
COMMENT = re.compile(r"(?m)^\*.*\n?")
INCLUDE = re.compile(r'(?im)^\s*\.(?:include|lib)\s+"?([^"\s]+)"?')


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote no waveform."""


def trim_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return {f"trim_bit{bit}": (code >> bit) & 1 for bit in range(5)}


def fingerprint(text, folder, digest, seen=None, aliases=None):
    """Adds a deck's text, and the text of every file that it includes outside the kit, to a hash.

    Comment lines, such as a header's first line that names its point or a netlist's that names its bench, are left
    out. The kit's model files are fixed on this machine, so they count by their paths alone. aliases maps an
    include name as hashed to the file that it stands for.
    """
    seen = set() if seen is None else seen
    digest.update(COMMENT.sub("", text).encode())
    for name in INCLUDE.findall(text):
        path = (Path(folder) / (aliases or {}).get(name, name)).resolve()
        if path in seen or path.is_relative_to(KIT.resolve()):
            continue
        seen.add(path)
        if not path.is_file():
            raise SimulationError(f"the deck includes {path}, which is missing")
        fingerprint(path.read_text(errors="replace"), path.parent, digest, seen)


class Setup:
    """Where the models and cells come from, and where runs are written."""

    def __init__(self, folder, header, netlist, corner="tt"):
        self.folder = Path(folder).resolve()
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.runs = 0

    @classmethod
    def from_signoff(cls):
        """The setup that signoff gives a command bench, through its SIGNOFF_ variables."""
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return cls(os.environ["SIGNOFF_DIR"], header, os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", ""))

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
        return cls(folder, "\n".join(header), netlist, process)

    def header_at(self, vdd, temp):
        """The header with the supply and temperature of this run in place of the corner's own."""
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", self.header)
        text = re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if f".temp {temp}" not in text or f".param vdd={vdd}" not in text:
            raise SimulationError("the header sets no .temp or .param vdd to replace")
        return text

    def bench_cells(self):
        """Kit cells that the testbench drives and loads with, where the netlist does not already define them."""
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text(errors="replace")))
        defined = {name.lower() for name in defined}
        library = (KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
        text = []
        for cell in BENCH_CELLS:
            if cell in defined:
                continue
            found = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends\b", library)
            if not found:
                raise SimulationError(f"the kit has no {cell}")
            text.append(found.group(0))
        return "\n".join(text) + "\n"

    def run(self, label, vdd, temp, code, stop, pd_after=0, pd_events=0, steps=None, probes=PROBES, currents=("vdd",),
            step="10n", gate=True):
        """One transient of the whole macro from an operating point in power-down; returns its waveforms.

        Gear integration keeps the trapezoidal ringing off the standard cells' latch nodes. Where clk_out is judged
        (gate true), the charge tolerance is well below the default 10 fC, because the clock gate's latch otherwise
        flips in a step that follows a failed Newton iteration, and the flip moves less charge than the default
        tolerance lets the step control see. A run that reads only clk_raw keeps the default and takes about half
        the time.
        """
        self.runs += 1
        stem = f"{self.runs:02d}_{label}"
        (self.folder / f"{stem}.header.spice").write_text(self.header_at(vdd, temp))
        top = re.sub(r"(?im)^\.include .*$", "", (ROOT / "circuit" / "ringclock.spice").read_text())
        (self.folder / "ringclock_top.spice").write_text(top)
        sequencer = (ROOT / "bench" / "seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
        sequencer += self.bench_cells()
        (self.folder / "seq_cosim.spice").write_text(sequencer)
        vectors = [f"v({name})" for name in probes] + [f"i({name})" for name in currents]
        t_step, levels = steps if steps else (1.0, (vdd,) * 4)
        if len(levels) != 4:
            raise ValueError(f"a supply profile takes four levels, not {len(levels)}")
        parameters = trim_bits(code) | {"t_release": T_RELEASE, "pd_after": pd_after, "pd_events": pd_events,
                                        "t_step": t_step} | {f"vdd_{index}": level for index, level in enumerate(levels, 1)}
        deck = [
            f"* ringclock {label}, code {code}, {vdd} V, {temp} C",
            f'.include "{stem}.header.spice"',
            f'.include "{self.netlist}"',
            '.include "ringclock_top.spice"',
            '.include "seq_cosim.spice"',
            " ".join([".param"] + [f"{name}={value}" for name, value in parameters.items()]),
            f'.include "{ROOT}/bench/ringclock_tb.spice"',
            ".save " + " ".join(vectors),
            ".option method=gear chgtol=1e-16" if gate else ".option method=gear",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            f"tran {step} {stop:.6g}",
            f"wrdata {stem}.dat " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        (self.folder / f"{stem}.sp").write_text("\n".join(deck) + "\n")
        return self.simulate(stem, deck)

    def key(self, stem, deck):
        """A hash of everything that the transient depends on: the deck, the files it includes, the cosimulated
        sequencer, ngspice's start-up file and ngspice itself."""
        digest = hashlib.sha256()
        neutral = "\n".join(deck).replace(stem, "RUN").replace(str(self.netlist), "NETLIST")
        fingerprint(neutral, self.folder, digest, aliases={"RUN.header.spice": f"{stem}.header.spice",
                                                           "NETLIST": str(self.netlist)})
        for path in (COSIM, self.folder / ".spiceinit", Path(shutil.which("ngspice") or "ngspice")):
            digest.update(path.read_bytes() if path.is_file() else b"missing")
        return digest.hexdigest()

    def simulate(self, stem, deck):
        """Runs the deck in ngspice, or takes the waveform of an earlier run of the very same deck.

        Benches at different supplies and temperatures share their trim search, which runs at 27 C and 1.6 V, and
        the function, current and duty benches share their wake-up run. ngspice gives the same waveform for the same
        deck, so each such transient runs once and the others copy its waveform from build/runcache, keyed by a
        hash of the deck and every file it reads. The run's log says where a waveform came from.
        """
        log = self.folder / f"{stem}.log"
        data = self.folder / f"{stem}.dat"
        RUN_CACHE.mkdir(parents=True, exist_ok=True)
        key = self.key(stem, deck)
        cached_data, cached_log = RUN_CACHE / f"{key}.dat", RUN_CACHE / f"{key}.log"
        with open(RUN_CACHE / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if cached_data.is_file() and cached_log.is_file():
                shutil.copyfile(cached_data, data)
                log.write_text(f"* waveform of an identical earlier run (run cache {key[:16]}), whose log follows\n"
                               + cached_log.read_text(errors="replace"))
                print(f"{stem}: waveform of an identical earlier run (run cache {key[:16]})", flush=True)
                return read_wrdata(data)
            self.ngspice(stem, log)
            waveform = read_wrdata(data)
            for source, target in ((data, cached_data), (log, cached_log)):
                partial = target.with_suffix(".part")
                shutil.copyfile(source, partial)
                partial.rename(target)
            return waveform

    def ngspice(self, stem, log):
        environment = dict(os.environ)
        environment.setdefault("SPICE_USERINIT_DIR", str(self.folder))
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, timeout=1800)
        text = log.read_text(errors="replace")
        problems = [line.strip() for line in text.splitlines()
                    if re.match(r"\s*(Error|ERROR|Fatal)\b|.*(Timestep too small|simulation\(s\) aborted)", line)]
        if done.returncode != 0 or problems:
            raise SimulationError(f"ngspice failed in {log}: {problems[0] if problems else f'exit code {done.returncode}'}")
