"""Merges the parallel fingers of an extracted netlist into one instance each, for faster transients.

Magic writes every finger of the trim DAC's unit array as its own device: 211 of them, which made each whole-circuit
transient about half as slow again as with the schematic. Fingers with the same model, terminals, width and length
are one device with m (and the kit's mult, which scales its mismatch) set to their count, and the mean of their
junction areas and perimeters, so the total junction load is kept. Dummies whose terminals all sit on one net
carry no current and load only that net, and are left out, as LVS leaves them out. Every capacitor is kept as
extracted. The result is the project's own extraction, named by `extracted =` in the sign-off configuration.

usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

DEVICE = re.compile(r"(?i)^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
JUNCTION = ("ad", "pd", "as", "ps")


def parameters(text):
    values = OrderedDict()
    for name, value in re.findall(r"(\w+)=(\S+)", text):
        values[name.lower()] = value
    return values


def merge(lines):
    """The netlist with its parallel fingers merged, and the device counts before and after."""
    groups = OrderedDict()
    out = []
    slot = None
    before = 0
    for line in lines:
        found = DEVICE.match(line)
        if not found:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, rest = found.groups()
        if len({drain, gate, source, bulk}) == 1:
            continue
        values = parameters(rest)
        if set(values) - set(JUNCTION) - {"w", "l"}:
            raise ValueError(f"{name} has parameters this merge does not know: {rest}")
        key = (model, drain, gate, source, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            if slot is None:
                slot = len(out)
            out.append(key)
        groups[key].append((name, values))
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, width, length = item
        members = groups[item]
        count = len(members)
        junction = " ".join(f"{key}={sum(float(values[key]) for _, values in members) / count:.6g}" for key in JUNCTION)
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"{members[0][0]} {drain} {gate} {source} {bulk} {model} {junction} w={width} l={length}{multiplier}")
    return merged, before, len(groups)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    lines, before, after = merge(source.read_text().splitlines())
    lines.insert(1, f"* parallel fingers merged by layout/merge_fingers.py: {before} devices became {after}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {source} has {before} devices, {target} {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
