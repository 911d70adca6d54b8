"""The sequencer bench's cases on the whole macro on transistors, outside CI."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

from . import seq_check
from .benches import TRIM_TEMP, TRIM_VDD, trimmed
from .simulate import ROOT, Setup, trim_bits
from .waveform import read_wrdata

STOP = 55e-6

# name, process, resistors and capacitors, vdd, temperature
CORNERS = (("tt", "tt", "typical", 1.6, 27), ("slow", "ss", "high", 1.3, -20), ("fast", "ff", "low", 1.9, 85))

# The macro's sequencer instance is wired out to the bench's one d_cosim library, which holds the
# sequencer and the pd stimulus, because ngspice crashes with two d_cosim instances.
WIRING = """.global seq_vseq seq_clk seq_rst_n seq_hold seq_en seq_ok
.subckt ringclock_seq vseq vss clk rst_n hold clk_en clk_ok
Vvseq vseq seq_vseq 0
Vclk clk seq_clk 0
Vrst_n rst_n seq_rst_n 0
Vhold hold seq_hold 0
Vclk_en clk_en seq_en 0
Vclk_ok clk_ok seq_ok 0
.ends ringclock_seq
"""

BENCH = """Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 100k
Vtick tick 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Xlogic vdd 0 seq_vseq tick seq_clk clk_out clk_ok seq_rst_n pd seq_ok seq_en seq_hold seq_logic
Vtrim4_source trim4_source 0 {vdd * trim_bit4}
Vtrim3_source trim3_source 0 {vdd * trim_bit3}
Vtrim2_source trim2_source 0 {vdd * trim_bit2}
Vtrim1_source trim1_source 0 {vdd * trim_bit1}
Vtrim0_source trim0_source 0 {vdd * trim_bit0}
Xtrim4_driver trim4_source 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_1
Xtrim3_driver trim3_source 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_1
Xtrim2_driver trim2_source 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
Xtrim1_driver trim1_source 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
Xtrim0_driver trim0_source 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1
Xdut vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 clk_out clk_ok ringclock
Xclk_load clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__buf_1
Cclk_out clk_out 0 50f
Xok_load clk_ok 0 0 vbench vbench ok_load sky130_fd_sc_hd__buf_1
"""


def run(corner, folder):
    """Trim at 27 C and 1.6 V, then run the bench's cases at the corner; returns the log lines and failures."""
    name, process, rescap, vdd, temp = corner
    setup = Setup.standalone(Path(folder) / name, process, TRIM_VDD, TRIM_TEMP, rescap)
    code = trimmed(setup).code
    setup.folder.joinpath("header.spice").write_text(setup.header_at(vdd, temp))
    setup.folder.joinpath("ringclock_top.spice").write_text(setup.top())
    logic = (ROOT / "bench" / "seq_logic.spice").read_text().replace("$ROOT", str(ROOT))
    setup.folder.joinpath("seq_logic.spice").write_text(logic + WIRING + setup.bench_cells())
    parameters = " ".join(f"{key}={value}" for key, value in trim_bits(code).items())
    deck = [f"* sequencer cases on the macro, {name}, code {code}",
            '.include "header.spice"', f'.include "{setup.netlist}"', '.include "ringclock_top.spice"',
            '.include "seq_logic.spice"', f".param {parameters}", BENCH,
            ".save v(pd) v(xdut.clk_raw) v(xdut.hold) v(xdut.xgate.clk_en) v(clk_ok) v(clk_out) v(xdut.rst_n)",
            ".option method=gear chgtol=1e-16", ".control", f"tran 10n {STOP:.6g}", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=9", "let clk_raw = v(xdut.clk_raw)", "let hold = v(xdut.hold)",
            "let clk_en = v(xdut.xgate.clk_en)", "let rst_n = v(xdut.rst_n)",
            "wrdata seq.dat v(pd) clk_raw hold clk_en v(clk_ok) v(clk_out) rst_n", ".endc", ".end"]
    setup.folder.joinpath("seq.sp").write_text("\n".join(deck) + "\n")
    seconds = setup.ngspice("seq")
    wave = read_wrdata(setup.folder / "seq.dat")
    lines = [f"{name} ({process}, {vdd} V, {temp} C, code {code}): ngspice took {seconds:.0f} s of CPU"]
    lines += [f"  {line}" for line in seq_check.summary(wave, vdd)]
    failures = seq_check.check(wave, vdd)
    lines += [f"  failure: {failure}" for failure in failures] or ["  no failure"]
    return lines, len(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer bench's cases on the whole macro.")
    parser.add_argument("--out", default=str(ROOT / "build" / "seq_macro"), help="run folder")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, CORNERS, [args.out] * len(CORNERS)))
    total = 0
    for lines, failures in results:
        print("\n".join(lines), flush=True)
        total += failures
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
