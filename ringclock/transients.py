"""Whole-circuit transients that each bench of a signoff run ran, from the benches' own logs."""

import argparse
import collections
import re
import sys
from pathlib import Path

RUN = re.compile(r"(?m)^(\d+)_(\w+): ngspice took ([\d.]+) s of CPU and ended at ([\d.]+) us$")


def tally(folder):
    """Transients and CPU seconds per bench, split into trim searches and the bench's own runs."""
    table = collections.defaultdict(lambda: {"points": 0, "trim": 0, "runs": 0, "seconds": 0.0})
    for log in sorted(Path(folder).glob("*/*/command.log")):
        bench = log.parent.parent.name
        entry = table[bench]
        entry["points"] += 1
        for _, label, seconds, _ in RUN.findall(log.read_text(errors="replace")):
            entry["trim" if label.startswith("trim_code") else "runs"] += 1
            entry["seconds"] += float(seconds)
    return dict(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the whole-circuit transients of each bench of a signoff run.")
    parser.add_argument("folder", help="the run's spec folder, such as build/signoff/ringclock/spec")
    args = parser.parse_args(argv)

    table = tally(args.folder)
    if not table:
        print(f"no command bench logs under {args.folder}", file=sys.stderr)
        return 1

    # Print one line a bench, then the sum
    print(f"{'bench':<14}{'points':>8}{'trim runs':>11}{'own runs':>10}{'CPU min':>9}")
    for bench, entry in sorted(table.items()):
        print(f"{bench:<14}{entry['points']:>8}{entry['trim']:>11}{entry['runs']:>10}{entry['seconds'] / 60:>9.1f}")
    total = {key: sum(entry[key] for entry in table.values()) for key in ("points", "trim", "runs", "seconds")}
    print(f"{'all':<14}{total['points']:>8}{total['trim']:>11}{total['runs']:>10}{total['seconds'] / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
