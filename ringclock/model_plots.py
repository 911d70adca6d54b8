"""Model frequency against temperature at each corner, with whole-circuit points."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import model_fit
from .benches import BOUND_STOP, SETTLE, TRIM_WINDOW
from .simulate import Setup

CORNERS = (("tt", "tt", 1.6, 27.0, "typical"), ("slow", "ss", 1.3, -20.0, "high"), ("fast", "ff", 1.9, 85.0, "low"))
SUPPLIES = (1.3, 1.6, 1.9)
TEMPERATURES = (-20.0, 27.0, 85.0)


def plot(results, path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(results), sharey=True, figsize=(10, 3.8), dpi=90)
    sweep = np.linspace(-20, 85, 106)
    for axis, (corner, vdd, card, points) in zip(axes, results):
        for supply, style in zip(SUPPLIES, ("--", "-", ":")):
            axis.plot(sweep, [card.frequency(model_fit.JUDGED_CODE, supply, temp) / 1e6 for temp in sweep], style,
                      linewidth=1, label=f"model, {supply} V")
        axis.plot([temp for temp, _ in points], [found / 1e6 for _, found in points], "o", markersize=5,
                  label=f"transistors, {vdd} V")
        axis.set_title(f"{corner}, fitted at {vdd} V", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(f"frequency at code {model_fit.JUDGED_CODE} (MHz)")
    axes[-1].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at each corner and plot it against temperature.")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--plot", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    results = []
    for corner, process, vdd, temp, rescap in CORNERS:
        print(f"== {corner}", flush=True)
        setup = Setup.standalone(Path(args.out) / corner, process, vdd, temp, rescap)
        card, found = model_fit.fit(setup, vdd, temp)

        # Add whole-circuit points at the other temperatures, read as the fit's own run reads them
        points = [(temp, found)]
        for other in TEMPERATURES:
            if other == temp:
                continue
            wave = setup.run(f"whole_{other:g}C", vdd, other, model_fit.JUDGED_CODE, BOUND_STOP,
                             probes=("pd", "xdut.clk_raw", "clk_ok"), currents=(), gate=False, after_ok=SETTLE + TRIM_WINDOW)
            frequency = model_fit.window_frequency(wave, vdd, clock="xdut.clk_raw")
            model = card.frequency(model_fit.JUDGED_CODE, vdd, other)
            print(f"{corner} at {other:g} C: transistors {frequency / 1e6:.5f} MHz, model {model / 1e6:.5f} MHz "
                  f"({100 * (model / frequency - 1):+.2f}%)", flush=True)
            points.append((other, frequency))
        results.append((corner, vdd, card, sorted(points)))

    plot(results, args.plot, f"ringclock_model at code {model_fit.JUDGED_CODE}, each corner's own fit "
                             f"(make model-plots); points: whole circuit, extracted core")
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
