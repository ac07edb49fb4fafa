#!/usr/bin/env python3
"""Convert a flat gate-level Verilog netlist of kit cells into a SPICE subcircuit."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT", "GCLK", "Z"}
CLOCK_PINS = {"CLK", "CLK_N", "GATE_N"}
SUPPLIES = ("vdd", "vss")

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};,.:=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    declared: set = field(default_factory=set)
    ranges: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r}")
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise NetlistError("netlist ends early")
        return self.tokens[self.position]

    def take(self, expected=None):
        kind, value = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"expected a number, found {value!r}")
        return int(value)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def module(self):
        self.take("module")
        module = Module(self.name(), [])
        self.take("(")
        while self.peek()[1] != ")":
            module.ports.append(self.name())
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        while self.peek()[1] != "endmodule":
            self.statement(module)
        self.take("endmodule")
        if self.position != len(self.tokens):
            raise NetlistError("text after endmodule")
        return module

    def statement(self, module):
        keyword = self.peek()[1]
        if keyword in ("input", "output", "inout", "wire", "reg"):
            self.take()
            bounds = self.range()
            while True:
                net = self.name()
                module.declared.add(net)
                if bounds is not None:
                    module.ranges[net] = bounds
                if keyword in ("input", "output", "inout"):
                    module.directions[net] = keyword
                if self.take()[1] == ";":
                    break
        elif keyword == "assign":
            self.take()
            left = self.expression()
            self.take("=")
            right = self.expression()
            self.take(";")
            module.assigns.append((left, right))
        else:
            cell = self.name()
            instance = Instance(cell, self.name(), {})
            self.take("(")
            while self.peek()[1] != ")":
                self.take(".")
                pin = self.name()
                self.take("(")
                if self.peek()[1] != ")":
                    bits = self.expression()
                    if len(bits) != 1:
                        raise NetlistError(f"{instance.name}.{pin} is {len(bits)} bits wide")
                    instance.pins[pin] = bits[0]
                self.take(")")
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
            self.take(";")
            module.instances.append(instance)

    def expression(self):
        """Return the bits of a net expression, most significant first."""
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression()
                if self.take()[1] == "}":
                    return bits
        if kind == "constant":
            self.take()
            return constant_bits(value)
        net = self.name()
        if self.peek()[1] != "[":
            return [("net", net, None)]
        self.take("[")
        high = self.number()
        low = high
        if self.peek()[1] == ":":
            self.take(":")
            low = self.number()
        self.take("]")
        step = -1 if high >= low else 1
        return [("net", net, index) for index in range(high, low + step, step)]


def constant_bits(text):
    width, value = text.split("'")
    base = value[0].lower() if value[0] not in "sS" else value[1].lower()
    digits = value[1:] if value[0] not in "sS" else value[2:]
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"undefined constant {text}")
    number = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    size = int(width) if width else 32
    return [("const", (number >> bit) & 1, None) for bit in reversed(range(size))]


def read_cell_ports(path):
    ports = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names = words[2:]
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                names += lines[following][1:].split()
                following += 1
            ports[words[1]] = [name for name in names if "=" not in name]
    if not ports:
        raise NetlistError(f"no subcircuits in {path}")
    return ports


class Nodes:
    """Verilog bits to SPICE node names, with assign aliases."""

    def __init__(self, module, renames):
        self.module = module
        self.renames = renames
        self.alias = {}
        self.claimed = {"vdd": ("const", 1, None), "vss": ("const", 0, None)}
        self.port_bits = []
        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"port {port} has no direction")
            if port.lower() in SUPPLIES:
                raise NetlistError(f"port {port} clashes with a supply")
            for index in self.indices(port):
                self.port_bits.append(("net", port, index))

    def indices(self, net):
        bounds = self.module.ranges.get(net)
        if bounds is None:
            return [None]
        return list(range(min(bounds), max(bounds) + 1))

    def spice_name(self, bit):
        kind, net, index = bit
        if kind == "const":
            return "vdd" if net else "vss"
        if kind == "open":
            return re.sub(r"[^A-Za-z0-9_]", "_", net) + "_open"
        if net in self.module.directions:
            base = self.renames.get(net, net)
            return base if index is None else f"{base}{index}"
        name = re.sub(r"[^A-Za-z0-9_]", "_", net)
        if not re.match(r"[A-Za-z_]", name):
            name = "n" + name
        return name if index is None else f"{name}_{index}"

    def root(self, bit):
        while bit in self.alias:
            bit = self.alias[bit]
        return bit

    def check(self, bit):
        if bit[0] != "net":
            return
        if bit[1] not in self.module.declared:
            raise NetlistError(f"net {bit[1]} is not declared")
        if bit[2] not in self.indices(bit[1]):
            raise NetlistError(f"{bit[1]}[{bit[2]}] is outside its declared range")

    def join(self, left, right):
        self.check(left)
        self.check(right)
        left, right = self.root(left), self.root(right)
        if left == right:
            return
        left_port = left[0] == "net" and left[1] in self.module.directions
        right_port = right[0] == "net" and right[1] in self.module.directions
        if left[0] == "const" and right[0] == "const":
            raise NetlistError("constant assigned to a constant")
        if left_port and (right_port or right[0] == "const"):
            raise NetlistError(f"port bit {self.spice_name(left)} joined to "
                               f"{self.spice_name(right)}; a buffer or tie cell is needed")
        if right_port and left[0] == "const":
            raise NetlistError(f"port bit {self.spice_name(right)} tied to a constant")
        if left_port or left[0] == "const":
            self.alias[right] = left
        else:
            self.alias[left] = right

    def node(self, bit):
        self.check(bit)
        bit = self.root(bit)
        name = self.spice_name(bit)
        owner = self.claimed.setdefault(name.lower(), bit)
        if owner != bit:
            raise NetlistError(f"two nets map to the node name {name}")
        return name


@dataclass
class WireLoad:
    """Fanout wire-load estimate: a wire length for each fanout, at the capacitance per um of the layer that the
    flow routes signal and clock nets on."""
    lengths: list
    slope: float
    signal: float
    clock: float

    def capacitance(self, fanout, clock=False):
        if fanout < 1:
            return 0.0
        if fanout <= len(self.lengths):
            length = self.lengths[fanout - 1]
        else:
            length = self.lengths[-1] + (fanout - len(self.lengths)) * self.slope
        return length * (self.clock if clock else self.signal)


def liberty_wire_lengths(text):
    """Fanout lengths (um) and slope of the liberty's default wire-load table."""
    default = re.search(r'default_wire_load\s*:\s*"?([\w.]+)"?\s*;', text)
    if not default:
        raise NetlistError("the liberty names no default wire load")
    table = re.search(r'wire_load\s*\(\s*"?' + re.escape(default.group(1)) + r'"?\s*\)\s*\{(.*?)\}', text, re.S)
    if not table:
        raise NetlistError(f"the liberty has no wire_load table {default.group(1)}")
    slope = re.search(r"slope\s*:\s*([\d.eE+-]+)\s*;", table.group(1))
    pairs = re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([\d.eE+-]+)\s*\)", table.group(1))
    if not slope or not pairs:
        raise NetlistError(f"wire_load {default.group(1)} has no slope or no fanout lengths")
    fanouts = [int(fanout) for fanout, _ in pairs]
    if fanouts != list(range(1, len(fanouts) + 1)):
        raise NetlistError(f"wire_load {default.group(1)} lists the fanouts {fanouts}, not 1 upwards")
    return [float(length) for _, length in pairs], float(slope.group(1))


def layer_capacitances(text):
    """Capacitance per um (F) of the layers that set_wire_rc gives signal and clock nets in a flow's RC script."""
    per_layer = {layer: float(value) * 1e-12 for layer, value in
                 re.findall(r"set_layer_rc\s+-layer\s+(\w+)\s+-capacitance\s+([\d.eE+-]+)", text)}
    found = {}
    for kind in ("signal", "clock"):
        layer = re.search(rf"set_wire_rc\s+-{kind}\s+-layer\s+(\w+)", text)
        if not layer or layer.group(1) not in per_layer:
            raise NetlistError(f"the RC script gives no capacitance for the {kind} layer")
        found[kind] = per_layer[layer.group(1)]
    return found["signal"], found["clock"]


def read_wire_load(liberty, rc_script):
    lengths, slope = liberty_wire_lengths(Path(liberty).read_text())
    signal, clock = layer_capacitances(Path(rc_script).read_text())
    return WireLoad(lengths, slope, signal, clock)


def convert(netlist_text, cell_ports, renames=None, source="netlist", wire_load=None):
    module = Parser(tokenize(netlist_text)).module()
    nodes = Nodes(module, renames or {})
    for left, right in module.assigns:
        if len(left) != len(right):
            raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
        for target, value in zip(left, right):
            nodes.join(target, value)

    used = set()
    labels = set()
    lines = []
    sinks, clocked = {}, set()
    for instance in module.instances:
        if instance.cell not in cell_ports:
            raise NetlistError(f"cell {instance.cell} of {instance.name} is not in the kit")
        order = cell_ports[instance.cell]
        unknown = set(instance.pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance.name} has no pin {', '.join(sorted(unknown))}")
        connections = []
        for pin in order:
            if pin in POWER_PINS:
                if pin in instance.pins:
                    raise NetlistError(f"{instance.name} connects power pin {pin}")
                connections.append(POWER_PINS[pin])
            elif pin in instance.pins:
                node = nodes.node(instance.pins[pin])
                connections.append(node)
                if pin not in OUTPUT_PINS and node not in SUPPLIES:
                    sinks[node] = sinks.get(node, 0) + 1
                if pin in CLOCK_PINS or pin == "GCLK":
                    clocked.add(node)
            elif pin in OUTPUT_PINS:
                connections.append(nodes.node(("open", f"{instance.name}_{pin}", None)))
            else:
                raise NetlistError(f"input {pin} of {instance.name} is not connected")
        used.update(node.lower() for node in connections)
        label = "x" + nodes.spice_name(("net", instance.name, None))
        if label.lower() in labels:
            raise NetlistError(f"two instances map to the name {label}")
        labels.add(label.lower())
        lines.append(" ".join([label] + connections + [instance.cell]))

    ports = [nodes.node(bit) for bit in nodes.port_bits] + list(SUPPLIES)
    undriven = [port for port, bit in zip(ports, nodes.port_bits)
                if module.directions[bit[1]] == "output" and port.lower() not in used]
    if undriven:
        raise NetlistError(f"outputs {', '.join(undriven)} are not connected")

    # every output port drives one input of the next block
    for port, bit in zip(ports, nodes.port_bits):
        if module.directions[bit[1]] == "output":
            sinks[port] = sinks.get(port, 0) + 1

    text = [f"* generated by tools/verilog_to_spice.py from {source}"]
    text += wrap(".subckt " + module.name, ports)
    text += lines
    if wire_load:
        text.append("* wire load of each net from its fanout")
        for index, node in enumerate(sorted(sinks)):
            farads = wire_load.capacitance(sinks[node], node in clocked)
            text.append(f"cwire{index} {node} vss {farads * 1e15:.4g}f")
    text.append(f".ends {module.name}")
    return "\n".join(text) + "\n"


def wrap(first, words, width=100):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from yosys write_verilog")
    parser.add_argument("--cells", required=True, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    parser.add_argument("--rename", action="append", default=[], metavar="VERILOG=SPICE",
                        help="node name for a port, bus bits get the index appended")
    parser.add_argument("--wire-load", nargs=2, metavar=("LIBERTY", "RC_SCRIPT"),
                        help="add a wire capacitance to every net: length by fanout from the liberty's default "
                             "wire-load table, capacitance per um from the flow's set_wire_rc layers")
    arguments = parser.parse_args(argv)

    renames = {}
    for item in arguments.rename:
        if item.count("=") != 1:
            parser.error(f"--rename takes VERILOG=SPICE, not {item}")
        verilog, spice = item.split("=")
        renames[verilog] = spice

    try:
        wire_load = read_wire_load(*arguments.wire_load) if arguments.wire_load else None
        text = convert(Path(arguments.netlist).read_text(), read_cell_ports(arguments.cells),
                       renames, source=arguments.netlist, wire_load=wire_load)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
