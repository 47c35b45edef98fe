#!/usr/bin/env python3
"""Gate-level Verilog of kit cells to a SPICE subcircuit, for example:
flow/gates_to_spice.py 1_2_yosys.v sg13g2_stdcell.spice out.spice --top terda_sequencer
"""

import argparse
import re
import sys

SUPPLY = "vdd_logic"
GROUND = "vss"
CELL_SUPPLY_PINS = {"VDD": SUPPLY, "VSS": GROUND}


class NetlistError(Exception):
    pass


# kit cell pins

def read_cell_pins(path):
    """Pin order of every subcircuit in a SPICE library, continuation lines joined."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells = {}
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected character {text[position]!r} near line {line}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"netlist ends early, expected {expected or 'more'}")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def take_name(self):
        kind, value = self.tokens[self.index] if self.index < len(self.tokens) else (None, None)
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.index += 1
        return value

    def take_int(self):
        value = self.take()
        if not value.isdigit():
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        """Bit names of a declared net, left index first."""
        if name not in self.ranges:
            raise NetlistError(f"{self.name}: net {name} is not declared")
        bounds = self.ranges[name]
        if bounds is None:
            return [name]
        left, right = bounds
        step = -1 if left > right else 1
        return [f"{name}[{index}]" for index in range(left, right + step, step)]


def parse_range(parser):
    if parser.peek() != "[":
        return None
    parser.take("[")
    left = parser.take_int()
    parser.take(":")
    right = parser.take_int()
    parser.take("]")
    return left, right


def parse_constant(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", text)
    if not match:
        raise NetlistError(f"constant {text} is not sized")
    width = int(match.group(1)) if match.group(1) else 32
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"constant {text} has undefined bits")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    value = int(digits, base)
    return ["1'b1" if (value >> bit) & 1 else "1'b0" for bit in range(width - 1, -1, -1)]


def parse_expression(parser, module):
    """Bits of an expression, most significant first, as net bit names or 1'b0 and 1'b1."""
    token = parser.peek()
    if token == "{":
        parser.take("{")
        bits = parse_expression(parser, module)
        while parser.peek() == ",":
            parser.take(",")
            bits += parse_expression(parser, module)
        parser.take("}")
        return bits
    if token is not None and re.fullmatch(r"\d*'.*", token):
        return parse_constant(parser.take())
    name = parser.take_name()
    if parser.peek() != "[":
        return module.bits(name)
    parser.take("[")
    left = parser.take_int()
    if parser.peek() == ":":
        parser.take(":")
        right = parser.take_int()
    else:
        right = left
    parser.take("]")
    if module.ranges.get(name) is None:
        raise NetlistError(f"{module.name}: {name} is not a vector")
    declared = module.bits(name)
    selected = [bit for bit in declared
                if min(left, right) <= int(bit[len(name) + 1:-1]) <= max(left, right)]
    if len(selected) != abs(left - right) + 1:
        raise NetlistError(f"{module.name}: {name}[{left}:{right}] is out of range")
    if (left >= right) != (module.ranges[name][0] >= module.ranges[name][1]):
        selected.reverse()
    return selected


def parse_module(parser):
    parser.take("module")
    module = Module(parser.take_name())
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            module.port_order.append(parser.take_name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    while parser.peek() != "endmodule":
        keyword = parser.peek()
        if keyword is None:
            raise NetlistError(f"{module.name}: no endmodule")
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            bounds = parse_range(parser)
            while True:
                name = parser.take_name()
                if keyword != "wire":
                    module.directions[name] = keyword
                if name in module.ranges and module.ranges[name] != bounds:
                    raise NetlistError(f"{module.name}: {name} declared with two widths")
                module.ranges[name] = bounds
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif keyword == "assign":
            parser.take()
            left = parse_expression(parser, module)
            parser.take("=")
            right = parse_expression(parser, module)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"{module.name}: assign of {len(right)} bits to {len(left)}")
            module.assigns += list(zip(left, right))
        else:
            cell = parser.take_name()
            name = parser.take_name()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                if parser.peek() != ".":
                    raise NetlistError(f"{module.name}: {name} is connected by position")
                parser.take(".")
                pin = parser.take_name()
                parser.take("(")
                bits = [] if parser.peek() == ")" else parse_expression(parser, module)
                parser.take(")")
                if len(bits) > 1:
                    raise NetlistError(f"{module.name}: {name}.{pin} takes {len(bits)} bits")
                if pin in pins:
                    raise NetlistError(f"{module.name}: {name}.{pin} connected twice")
                pins[pin] = bits[0] if bits else None
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, name, pins))
    parser.take("endmodule")

    for port in module.port_order:
        if port not in module.directions:
            raise NetlistError(f"{module.name}: port {port} has no direction")
    return module


def read_modules(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek() is not None:
        module = parse_module(parser)
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module in the netlist")
    return modules


# SPICE

class Nets:
    """Bit names joined by assigns, with rails for constants."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    return re.sub(r"[^A-Za-z0-9_]", "_", bit.replace("[", "_").replace("]", ""))


def wrap(first, words, width=96):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def convert(module, cells, subckt):
    port_bits = []
    for port in module.port_order:
        port_bits += module.bits(port)

    nets = Nets()
    for left, right in module.assigns:
        if left.startswith("1'b"):
            raise NetlistError(f"{module.name}: assign to a constant")
        nets.join(left, right)

    # one SPICE node for each group of joined bits
    names = {"1'b0": GROUND, "1'b1": SUPPLY}
    taken = {GROUND, SUPPLY}
    for bit in port_bits:
        root = nets.find(bit)
        if root in ("1'b0", "1'b1"):
            raise NetlistError(f"{module.name}: port bit {bit} is tied to a constant")
        if root in names:
            raise NetlistError(f"{module.name}: ports {names[root]} and {bit} are joined")
        node = spice_name(bit)
        if node.lower() in taken:
            raise NetlistError(f"{module.name}: port bit {bit} clashes with {node}")
        names[root] = node
        taken.add(node.lower())

    def node_of(bit):
        root = nets.find(bit)
        if root not in names:
            node = spice_name(root)
            while node.lower() in taken:
                node += "_"
            names[root] = node
            taken.add(node.lower())
        return names[root]

    lines = wrap(f".subckt {subckt}", [node_of(bit) for bit in port_bits] + [SUPPLY, GROUND])
    instance_names = set()
    dangling = 0
    for cell, name, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"{module.name}: cell {cell} of {name} is not in the library")
        order = cells[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{module.name}: {cell} has no pin {', '.join(unknown)} ({name})")
        nodes = []
        for pin in order:
            if pin in pins:
                if pins[pin] is None:
                    dangling += 1
                    node = f"unconnected_{dangling}"
                    while node.lower() in taken:
                        node += "_"
                    taken.add(node.lower())
                    nodes.append(node)
                else:
                    nodes.append(node_of(pins[pin]))
            elif pin in CELL_SUPPLY_PINS:
                nodes.append(CELL_SUPPLY_PINS[pin])
            else:
                raise NetlistError(f"{module.name}: pin {pin} of {name} ({cell}) is not connected")
        instance = "x" + spice_name(name)
        while instance.lower() in instance_names:
            instance += "_"
        instance_names.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {subckt}")
    return lines


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("netlist")
    arguments.add_argument("library", help="SPICE file of the kit's cells")
    arguments.add_argument("output")
    arguments.add_argument("--top", required=True)
    arguments.add_argument("--subckt", help="subcircuit name (default TOP_gates)")
    options = arguments.parse_args(argv)

    try:
        cells = read_cell_pins(options.library)
        with open(options.netlist) as handle:
            modules = read_modules(handle.read())
        if options.top not in modules:
            raise NetlistError(f"no module {options.top} in {options.netlist}")
        subckt = options.subckt or f"{options.top}_gates"
        lines = convert(modules[options.top], cells, subckt)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    header = f"* {subckt}: kit cells of {options.top}, from its gate netlist"
    with open(options.output, "w") as handle:
        handle.write("\n".join([header] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
