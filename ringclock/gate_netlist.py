"""Gate-level sequencer on kit transistors."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUBCIRCUIT = "ringclock_seq"
PORTS = ("vseq", "vss", "clk", "rst_n", "hold", "clk_en", "clk_ok")
SIGNALS = PORTS[2:]
SUPPLY_PINS = {"VPWR": "vseq", "VPB": "vseq", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vseq"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "GCLK", "COUT", "SUM", "CON"}
PASSIVE = ("fill", "tap", "decap")
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
CAP_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
KEYWORDS = {"input", "output", "inout", "wire", "assign", "endmodule", "supply0", "supply1"}


class NetlistError(ValueError):
    """A netlist or parasitics file that can't be converted."""


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)


# Verilog reader

TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)|([()\[\]{},;.:=#])|(\S)")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"(?m)^\s*`.*$", " ", text)
    for found in TOKEN.finditer(text):
        escaped, word, number, mark, other = found.groups()
        if other:
            raise NetlistError(f"unexpected character {other!r} in the Verilog netlist")
        if escaped:
            yield ("name", escaped)
        elif word:
            yield ("word", word)
        elif number:
            yield ("number", number)
        else:
            yield ("mark", mark)


class Reader:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else ("end", "")

    def take(self, expected=None):
        kind, value = self.peek()
        if kind == "end":
            raise NetlistError("the Verilog netlist ends inside a statement")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r} in the Verilog netlist, found {value!r}")
        self.at += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind not in ("word", "name"):
            raise NetlistError(f"expected a name in the Verilog netlist, found {value!r}")
        return value

    def until(self, mark):
        while self.peek()[1] != mark:
            self.take()
        self.take(mark)

    def reference(self):
        """A net, a bit of a bus, a constant, or None for an empty connection."""
        kind, value = self.peek()
        if value == ")":
            return None
        if kind == "number":
            self.take()
            bits = re.fullmatch(r"(?:1)?'[bBhHdD]([01])", value) or re.fullmatch(r"([01])", value)
            if not bits:
                raise NetlistError(f"constant {value} is not a single 0 or 1 bit")
            return CONSTANTS[bits.group(1)]
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            kind, index = self.take()
            if kind != "number" or not index.isdigit():
                raise NetlistError(f"bus {name} is indexed by {index!r}")
            self.take("]")
            name = f"{name}[{index}]"
        return name


def read_verilog(text):
    """The one module of a flat gate-level netlist: its ports, cell instances and assigns."""
    reader = Reader(text)
    modules = []
    while reader.peek()[0] != "end":
        if reader.take()[1] != "module":
            raise NetlistError("the Verilog netlist holds something outside a module")
        module = Module(reader.identifier(), [])
        if reader.peek()[1] == "(":
            reader.take("(")
            while reader.peek()[1] != ")":
                kind, value = reader.take()
                if kind in ("word", "name") and value not in KEYWORDS and value not in ("logic", "reg", "wire"):
                    module.ports.append(value)
            reader.take(")")
        reader.take(";")
        while True:
            kind, word = reader.take()
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire", "supply0", "supply1"):
                reader.until(";")
            elif word == "assign":
                target = reader.reference()
                reader.take("=")
                source = reader.reference()
                reader.take(";")
                module.aliases.append((target, source))
            elif kind in ("word", "name"):
                module.instances.append(instance(reader, word))
            else:
                raise NetlistError(f"unexpected {word!r} in module {module.name}")
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"the Verilog netlist holds {len(modules)} modules, not one flat module")
    return modules[0]


def instance(reader, cell):
    name = reader.identifier()
    reader.take("(")
    pins = {}
    while reader.peek()[1] != ")":
        reader.take(".")
        pin = reader.identifier()
        reader.take("(")
        net = reader.reference()
        reader.take(")")
        if pin in pins:
            raise NetlistError(f"instance {name} connects pin {pin} twice")
        if net is not None:
            pins[pin] = net
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return Instance(cell, name, pins)


# SPEF reader

def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(text):
    """Total capacitance of each net in farads, by net name."""
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(\S+)", text)
    if not unit or unit.group(2).upper() not in CAP_UNITS:
        raise NetlistError("the SPEF has no *C_UNIT line that gives a capacitance unit")
    scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]
    names = {}
    mapping = re.search(r"(?ms)^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS|DEFINE)\b", text)
    if mapping:
        for line in mapping.group(1).splitlines():
            if line.strip():
                parts = line.split()
                if len(parts) != 2 or not parts[0].startswith("*"):
                    raise NetlistError(f"garbled name map line in the SPEF: {line.strip()!r}")
                names[parts[0]] = unescape(parts[1])
    nets = {}
    blocks = re.split(r"(?m)^\*D_NET\s+", text)[1:]
    if not blocks:
        raise NetlistError("the SPEF holds no *D_NET section")
    for block in blocks:
        first, _, body = block.partition("\n")
        parts = first.split()
        if len(parts) != 2:
            raise NetlistError(f"garbled *D_NET line in the SPEF: {first.strip()!r}")
        name = names.get(parts[0], unescape(parts[0])) if parts[0].startswith("*") else unescape(parts[0])
        if parts[0].startswith("*") and parts[0] not in names:
            raise NetlistError(f"the SPEF names net {parts[0]} but its name map does not")
        try:
            total = float(parts[1]) * scale
        except ValueError:
            raise NetlistError(f"net {name} has capacitance {parts[1]!r} in the SPEF") from None
        if not re.search(r"(?m)^\*END\b", body):
            raise NetlistError(f"net {name} has no *END in the SPEF")
        if total < 0:
            raise NetlistError(f"net {name} has a negative capacitance in the SPEF")
        nets[name] = total
    return nets


# Kit cells

def kit_ports(text):
    """Port order of every subcircuit in a SPICE library."""
    cells = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        found = re.match(r"(?i)^\.subckt\s+(\S+)\s+(.*)$", line)
        if found:
            cells[found.group(1)] = [word for word in found.group(2).split() if "=" not in word]
    return cells


def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", ""))


# Conversion

def connectivity(module):
    """Each Verilog net's node: ports keep their names, assigns merge nets, constants become rails."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        return (net not in PORTS, net)

    for target, source in module.aliases:
        if target is None or source is None:
            raise NetlistError("an assign in the Verilog netlist has an empty side")
        first, second = sorted((root(target), root(source)), key=rank)
        if first in PORTS and second in PORTS and first != second:
            raise NetlistError(f"an assign shorts ports {first} and {second}")
        parent[second] = first
    return root


def convert(module, capacitance, library, sources=()):
    """SPICE text of the sequencer: kit cell instances and one wiring capacitor a net."""
    if module.name != SUBCIRCUIT:
        raise NetlistError(f"the Verilog module is {module.name}, not {SUBCIRCUIT}")
    missing = [port for port in SIGNALS if port not in module.ports]
    if missing:
        raise NetlistError(f"module {module.name} lacks port {', '.join(missing)}")
    root = connectivity(module)

    # Map supply ports by the pins they reach
    supplies = {}
    for port in module.ports:
        if port in SIGNALS:
            continue
        rails = {SUPPLY_PINS.get(pin) for item in module.instances for pin, net in item.pins.items() if root(net) == port}
        if len(rails) != 1 or None in rails:
            raise NetlistError(f"port {port} is neither a sequencer signal nor a supply of the cells")
        supplies[port] = rails.pop()

    def node(net):
        net = root(net)
        return supplies.get(net, net)

    # Check every cell against the kit
    counts, lines, passive, used = {}, [], 0, {}
    names = set()
    for item in module.instances:
        if item.cell not in library:
            raise NetlistError(f"cell {item.cell} of instance {item.name} is not in the kit's SPICE library")
        order = library[item.cell]
        unknown = set(item.pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {item.name} connects pins {', '.join(sorted(unknown))} that {item.cell} lacks")
        label = "X" + node_name(item.name)
        if label.lower() in names:
            raise NetlistError(f"instance name {item.name} collides with another once made a SPICE name")
        names.add(label.lower())
        terminals = []
        for pin in order:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif pin in item.pins:
                net = node(item.pins[pin])
                terminals.append(net)
                if net not in ("vseq", "vss"):
                    used.setdefault(net, []).append(f"{item.name}.{pin}")
            elif pin in OUTPUT_PINS:
                terminals.append(f"open_{node_name(item.name)}_{pin}")
            else:
                raise NetlistError(f"instance {item.name} leaves input {pin} of {item.cell} unconnected")
        lines.append(" ".join([label] + [net if net in PORTS else spice_node(net) for net in terminals] + [item.cell]))
        counts[item.cell] = counts.get(item.cell, 0) + 1
        passive += any(word in item.cell for word in PASSIVE)
    for port in SIGNALS:
        used.setdefault(port, [])

    # Place one wiring capacitor on every net
    known = {node(net) for net in capacitance}
    stray = sorted(net for net in known if net not in used and net not in ("vseq", "vss"))
    if stray:
        raise NetlistError(f"the SPEF has nets that the Verilog netlist lacks: {', '.join(stray[:5])}")
    wiring = {}
    for net, farads in capacitance.items():
        target = node(net)
        if target in ("vseq", "vss"):
            continue
        wiring[target] = wiring.get(target, 0.0) + farads
    bare = sorted(net for net, pins in used.items() if net not in wiring and len(pins) + (net in SIGNALS) > 1)
    if bare:
        raise NetlistError(f"the SPEF gives no capacitance for nets {', '.join(bare[:5])}")
    nodes = {}
    for net in used:
        spice = net if net in PORTS else spice_node(net)
        if spice.lower() in nodes and nodes[spice.lower()] != net:
            raise NetlistError(f"nets {net} and {nodes[spice.lower()]} collide once made SPICE names")
        nodes[spice.lower()] = net
    capacitors = [f"Cw_{net if net in PORTS else spice_node(net)} {net if net in PORTS else spice_node(net)} vss {farads * 1e15:.6g}f"
                  for net, farads in sorted(wiring.items()) if farads > 0]

    total = sum(wiring.values())
    header = [f"* {SUBCIRCUIT} on sky130_fd_sc_hd transistors",
              f"* Generated by ringclock/gate_netlist.py from {', '.join(str(source) for source in sources) or 'a gate-level netlist'}; do not edit.",
              f"* {len(module.instances)} cells ({passive} fill, tap or decap), {len(wiring)} nets with {total * 1e15:.2f} fF of wiring",
              "* Cells have VPWR and VPB on the switched rail vseq, VGND and VNB on vss. Coupling capacitance is",
              "* lumped to vss.",
              f".subckt {SUBCIRCUIT} {' '.join(PORTS)}"]
    text = "\n".join(header + ["", "* Cells"] + lines + ["", "* Wiring"] + capacitors + [f".ends {SUBCIRCUIT}", ""])
    return text, {"cells": len(module.instances), "passive": passive, "nets": len(wiring), "wiring_f": total, "kinds": counts}


def spice_node(net):
    return "w_" + node_name(net)


def cells_used(text):
    """Kit cells that a converted netlist instantiates."""
    return sorted({line.split()[-1] for line in text.splitlines() if re.match(r"(?i)^x\S*\s", line)})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed sequencer as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--library", type=Path, default=KIT_CELLS)
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.verilog, arguments.spef, arguments.library):
            if not path.is_file():
                raise NetlistError(f"{path} is missing")
        module = read_verilog(arguments.verilog.read_text())
        capacitance = read_spef(arguments.spef.read_text())
        library = kit_ports(arguments.library.read_text(errors="replace"))
        text, summary = convert(module, capacitance, library, (arguments.verilog, arguments.spef))
    except NetlistError as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"gate_netlist: wrote {arguments.output}: {summary['cells']} cells ({summary['passive']} fill, tap or decap), "
          f"{summary['nets']} nets, {summary['wiring_f'] * 1e15:.2f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
