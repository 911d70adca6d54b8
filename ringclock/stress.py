"""Device stress over a whole-circuit transient: terminal voltages and junction forward bias.

The macro's netlist is flattened as ngspice flattens it, every kit device is listed with its terminals, and the
waveforms of every node that a device touches are searched for

- the largest voltage between any two terminals of any device: gate, drain, source and body of a MOSFET, and the
  ring of the deep n-well that holds it; both ends and the body of a resistor; both plates of a capacitor; both
  sides of a well diode;
- the largest forward bias of any junction: a MOSFET's source or drain to its body, a pfet's n-well to the
  substrate, a p-well to its deep n-well, and a deep n-well to the substrate.

A p-well in a deep n-well is known by the kit's p-well to deep n-well diode whose anode it is; the diode's cathode
is then the ring of every device on that p-well. Any other element but a capacitor (wiring) or an instance of a
cell named as run by cosimulation fails the flattening, so that no device is left out unseen.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GROUND = "0"


class StressError(ValueError):
    """A netlist or waveform set from which the stress can't be measured."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: dict = field(hash=False)

    def pairs(self):
        """Every pair of its terminals, by role."""
        roles = list(self.terminals)
        return [(a, b) for index, a in enumerate(roles) for b in roles[index + 1:]]


@dataclass(frozen=True)
class Junction:
    device: str
    name: str
    anode: str
    cathode: str


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    what: str
    time: float

    def describe(self, unit="V"):
        return f"{self.value:.4f} {unit} on {self.device} ({self.what}) at {self.time * 1e6:.4f} us"


@dataclass
class Flat:
    devices: list
    junctions: list
    wiring: int
    skipped: dict

    def nodes(self):
        found = {node for device in self.devices for node in device.terminals.values()}
        found |= {node for junction in self.junctions for node in (junction.anode, junction.cathode)}
        return sorted(found - {GROUND})


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"a continuation line with nothing to continue: {raw.strip()[:60]}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subckts(texts):
    """Subcircuits by name, each as (ports, body lines), from netlist texts."""
    subckts = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise StressError(f".subckt {words[1]} opens inside {current[0]}")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise StressError(".ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(words)
    if current is not None:
        raise StressError(f".subckt {current[0]} is never closed")
    return subckts


def kit_terminals(model, nodes):
    """Role names of a kit device's terminals, or None where the model is not a kit device."""
    if not model.startswith("sky130_fd_pr__"):
        return None
    if "fet" in model:
        roles = ("d", "g", "s", "b")
    elif "__res_" in model:
        roles = ("r0", "r1", "b")
    elif "__cap_mim" in model:
        roles = ("c0", "c1")
    elif "diode_pw2dn" in model:
        roles = ("a", "c")
    else:
        raise StressError(f"kit device {model} has no terminal roles here")
    if len(nodes) != len(roles):
        raise StressError(f"kit device {model} takes {len(roles)} terminals, not {len(nodes)}")
    return dict(zip(roles, nodes))


def flatten(texts, instance, cosimulated=()):
    """The kit devices under one instance line, such as the bench's 'Xdut vdd 0 ... ringclock'.

    Node names are ngspice's: an instance path joined by dots, then the local name; the instance's ports take the
    bench's nodes. Subcircuits named in cosimulated are left out and counted.
    """
    subckts = read_subckts(texts)
    devices, wiring, skipped = [], [0], {}

    def expand(words, path, mapping):
        name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        full = f"{path}.{name}" if path else name
        nodes = [mapping(node) for node in nodes]
        roles = kit_terminals(model, nodes)
        if roles is not None:
            devices.append(Device(full, model, roles))
            return
        if model in cosimulated:
            skipped[model] = skipped.get(model, 0) + 1
            return
        if model not in subckts:
            raise StressError(f"{full} instantiates {model}, which is neither defined nor a kit device")
        ports, body = subckts[model]
        if len(ports) != len(nodes):
            raise StressError(f"{full} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
        bound = dict(zip(ports, nodes))

        def inner(node, bound=bound, full=full):
            if node in bound:
                return bound[node]
            if node in (GROUND, "gnd"):
                return GROUND
            return f"{full}.{node}"

        for element in body:
            kind = element[0][0]
            if kind == "x":
                expand(element, full, inner)
            elif kind == "c":
                wiring[0] += 1
            else:
                raise StressError(f"{full}: element {element[0]} of kind '{kind}' can't be judged here")

    words = logical_lines(instance)
    if len(words) != 1 or not words[0].startswith("x"):
        raise StressError("the top must be one instance line")
    expand(words[0].split(), "", lambda node: GROUND if node in (GROUND, "gnd") else node)
    return Flat(devices, junctions_of(devices, substrate=GROUND), wiring[0], skipped)


def junctions_of(devices, substrate=GROUND):
    """The junctions of the devices, each as anode and cathode nodes; p-wells in a deep n-well from its diodes."""
    rings = {}
    for device in devices:
        if "diode_pw2dn" in device.model:
            rings[device.terminals["a"]] = device.terminals["c"]
    junctions = []
    for device in devices:
        t = device.terminals
        if "nfet" in device.model:
            if t["b"] != substrate:
                if t["b"] not in rings:
                    raise StressError(f"{device.name} has its body on {t['b']}, which is neither the substrate "
                                      "nor a p-well in a deep n-well")
                t["ring"] = rings[t["b"]]
            junctions += [Junction(device.name, "body to drain", t["b"], t["d"]),
                          Junction(device.name, "body to source", t["b"], t["s"])]
        elif "pfet" in device.model:
            junctions += [Junction(device.name, "drain to n-well", t["d"], t["b"]),
                          Junction(device.name, "source to n-well", t["s"], t["b"])]
            if t["b"] != substrate:
                junctions.append(Junction(device.name, "substrate to n-well", substrate, t["b"]))
        elif "diode_pw2dn" in device.model:
            junctions += [Junction(device.name, "p-well to deep n-well", t["a"], t["c"]),
                          Junction(device.name, "substrate to deep n-well", substrate, t["c"])]
    return junctions


def _columns(signals, nodes, time):
    """One array of every node's voltage, ground included as zeros; fails on a missing node."""
    missing = [node for node in nodes if node != GROUND and node not in signals]
    if missing:
        raise StressError(f"{len(missing)} device nodes have no waveform, such as {', '.join(missing[:5])}")
    index = {node: column for column, node in enumerate(nodes)}
    table = np.empty((len(time), len(nodes)))
    for node, column in index.items():
        table[:, column] = 0.0 if node == GROUND else signals[node]
    if not np.all(np.isfinite(table)):
        raise StressError("a device node's waveform holds a value that is not finite")
    return table, index


def _pair_extremes(table, index, pairs, signed, chunk=256):
    """For each pair (a, b), the largest of v(a) - v(b) over time (or of its magnitude) and its time index."""
    values = np.empty(len(pairs))
    rows = np.empty(len(pairs), dtype=int)
    for start in range(0, len(pairs), chunk):
        part = pairs[start:start + chunk]
        a = np.array([index[x] for x, _ in part])
        b = np.array([index[y] for _, y in part])
        difference = table[:, a] - table[:, b]
        if not signed:
            difference = np.abs(difference)
        found = np.argmax(difference, axis=0)
        rows[start:start + len(part)] = found
        values[start:start + len(part)] = difference[found, np.arange(len(part))]
    return values, rows


class Stress:
    """Terminal voltages and junction forward bias of every device over a window of one transient."""

    def __init__(self, flat, time, signals, start=None, stop=None):
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or len(time) < 2:
            raise StressError("the waveform needs two time points or more")
        if not flat.devices:
            raise StressError("no device to judge")
        if not flat.junctions:
            raise StressError("no junction to judge")
        keep = np.ones(len(time), dtype=bool)
        if start is not None:
            keep &= time >= start
        if stop is not None:
            keep &= time <= stop
        if not keep.any():
            raise StressError("the window holds no time point")
        nodes = [GROUND] + flat.nodes()
        table, index = _columns(signals, nodes, time)
        table, self.time = table[keep], time[keep]

        self.pairs, self.owners = [], []
        for device in flat.devices:
            for a, b in device.pairs():
                self.pairs.append((device.terminals[a], device.terminals[b]))
                self.owners.append((device.name, a, b))
        self.stress, stress_rows = _pair_extremes(table, index, self.pairs, signed=False)
        self.stress_records = []
        for number, (x, y) in enumerate(self.pairs):
            row = stress_rows[number]
            device, a, b = self.owners[number]
            if table[row, index[x]] < table[row, index[y]]:
                a, b = b, a
            self.stress_records.append(Worst(float(self.stress[number]), device, f"{a} above {b}", float(self.time[row])))

        self.junctions = flat.junctions
        pairs = [(junction.anode, junction.cathode) for junction in flat.junctions]
        self.forward, forward_rows = _pair_extremes(table, index, pairs, signed=True)
        self.forward_records = [Worst(float(self.forward[number]), junction.device, junction.name,
                                      float(self.time[forward_rows[number]]))
                                for number, junction in enumerate(flat.junctions)]

    def worst(self):
        """The largest terminal voltage and the largest junction forward bias, as Worst records."""
        return (self.stress_records[int(np.argmax(self.stress))],
                self.forward_records[int(np.argmax(self.forward))])

    def ranking(self, count=8):
        """The devices with the largest terminal voltage and junction forward bias, one record a device, worst first."""
        def best_per_device(records):
            kept = {}
            for record in records:
                if record.device not in kept or record.value > kept[record.device].value:
                    kept[record.device] = record
            return sorted(kept.values(), key=lambda record: -record.value)[:count]
        return best_per_device(self.stress_records), best_per_device(self.forward_records)


def measure(flat, time, signals, start=None, stop=None):
    """The worst terminal voltage and the worst junction forward bias over a window, as Worst records.

    signals maps each node name to its voltage on the time axis.
    """
    return Stress(flat, time, signals, start, stop).worst()


def read_instance(bench, name):
    """The line of one instance in a bench deck, such as Xdut."""
    for line in logical_lines(Path(bench).read_text()):
        if line.split()[0] == name.lower():
            return line
    raise StressError(f"{bench} has no instance {name}")
