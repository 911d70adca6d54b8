"""Wake-up of the macro at typical: trim search, one whole-circuit transient, figures and a plot."""

import argparse
import sys
import time
from pathlib import Path

from . import measure
from .benches import BOUND_STOP, RUN_WINDOW, SETTLE, TRIM_TEMP, TRIM_VDD, steady_frequency, trimmed, whole_periods
from .simulate import ROOT, Setup


def plot(wave, vdd, path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(7, 4.2), dpi=90)
    for axis, name, label in zip(axes, ("pd", "clk_ok", "clk_out"), ("pd", "clk_ok", "clk_out")):
        axis.plot(wave.time * 1e6, wave[name], linewidth=0.8)
        axis.set_ylabel(f"{label} (V)")
        axis.set_ylim(-0.1 * vdd, 1.15 * vdd)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake the ringclock macro at typical and report its clock.")
    parser.add_argument("--out", default=str(ROOT / "build" / "main"), help="run folder")
    parser.add_argument("--plot", default=None, help="PNG of pd, clk_ok and clk_out (default: in the run folder)")
    args = parser.parse_args(argv)

    began = time.time()
    setup = Setup.standalone(args.out, "tt", TRIM_VDD, TRIM_TEMP)
    print(f"tt, {TRIM_VDD} V, {TRIM_TEMP:g} C, trim DAC and QFG ring from their extracted layout; runs in {setup.folder}", flush=True)
    code = trimmed(setup).code

    # Wake up at the trimmed code
    clock = time.time()
    wave = setup.run("wake", TRIM_VDD, TRIM_TEMP, code, BOUND_STOP, after_ok=SETTLE + RUN_WINDOW)
    seconds = time.time() - clock
    half = TRIM_VDD / 2
    wake = measure.wake_time(wave.time, wave["pd"], wave["clk_ok"], half)
    frequency = steady_frequency(wave, TRIM_VDD)
    start, stop = whole_periods(wave, TRIM_VDD)
    current = -measure.average(wave.time, wave["i(vdd)"], start, stop)

    print(f"trim code        {code}")
    print(f"clk_out          {frequency / 1e6:.4f} MHz ({measure.error_pct(frequency):.2f}% from 2.00 MHz)")
    print(f"wake-up          {wake * 1e6:.2f} us from pd release to clk_ok")
    print(f"supply current   {current * 1e6:.3f} uA running")
    print(f"whole-circuit transient of {wave.time[-1] * 1e6:.1f} us took {seconds:.1f} s; all runs {time.time() - began:.0f} s")

    path = Path(args.plot) if args.plot else setup.folder / "wakeup_tt.png"
    plot(wave, TRIM_VDD, path, f"wake-up at tt, {TRIM_VDD} V, {TRIM_TEMP:g} C, code {code} (extracted core, make)")
    print(f"plot             {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
