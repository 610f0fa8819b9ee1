#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


class NetlistFault(Exception):
    pass


# KIT CELLS

def read_kit_cells(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistFault(f"{path}: cannot read the kit cells ({error.strerror})")

    # Join continuation lines before reading .subckt lines.
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistFault(f"{path}: .subckt line without a name")
        name = fields[1]
        pins = [field for field in fields[2:] if "=" not in field]
        if name in cells and cells[name] != pins:
            raise NetlistFault(f"{path}: {name} is defined twice with different pins")
        cells[name] = pins
    if not cells:
        raise NetlistFault(f"{path}: no .subckt lines")
    return cells


# VERILOG TOKENS

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistFault(f"{path}:{line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment", "attribute"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def where(self):
        if self.index < len(self.tokens):
            return f"{self.path}:{self.tokens[self.index][2]}"
        return f"{self.path}: end of file"

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return (None, None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistFault(f"{self.where()}: netlist ends early")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistFault(f"{self.where()}: expected {wanted!r}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] in ("symbol", "name"):
            self.index += 1
            return True
        return False


# VERILOG MODULE

def read_range(reader):
    if not reader.accept("["):
        return None
    high = int(reader.take("number"))
    reader.take("symbol", ":")
    low = int(reader.take("number"))
    reader.take("symbol", "]")
    return high, low


def bits_of(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def read_reference(reader, nets):
    kind, value, _ = reader.peek()
    if kind == "constant":
        raise NetlistFault(f"{reader.where()}: constant {value} on a pin; tie cells must drive constants")
    if value == "{":
        raise NetlistFault(f"{reader.where()}: concatenation on a pin of a single-bit kit cell")
    name = reader.take("name")
    if name not in nets:
        raise NetlistFault(f"{reader.where()}: net {name!r} is not declared")
    width = nets[name]
    if reader.accept("["):
        bit = int(reader.take("number"))
        reader.take("symbol", "]")
        if width is None or bit not in range(min(width), max(width) + 1):
            raise NetlistFault(f"{reader.where()}: bit {bit} of {name!r} is out of range")
        return f"{name}[{bit}]"
    if width is not None:
        raise NetlistFault(f"{reader.where()}: whole vector {name!r} on a single-bit pin")
    return name


def read_module(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistFault(f"{path}: cannot read the netlist ({error.strerror})")
    reader = Reader(tokenize(text, path), path)

    modules = {}
    while reader.peek()[0] is not None:
        reader.take("name", "module")
        name = reader.take("name")
        if name in modules:
            raise NetlistFault(f"{reader.where()}: module {name} is defined twice")
        modules[name] = read_body(reader)
    if not modules:
        raise NetlistFault(f"{path}: no module")
    if top not in modules:
        raise NetlistFault(f"{path}: no module {top!r} (found {', '.join(sorted(modules))})")
    return modules[top]


def read_body(reader):
    header = []
    if reader.accept("("):
        if not reader.accept(")"):
            header.append(reader.take("name"))
            while reader.accept(","):
                header.append(reader.take("name"))
            reader.take("symbol", ")")
    reader.take("symbol", ";")

    nets = {}
    directions = {}
    aliases = []
    instances = []
    while True:
        kind, value, _ = reader.peek()
        if kind is None:
            raise NetlistFault(f"{reader.where()}: missing endmodule")
        if kind != "name":
            raise NetlistFault(f"{reader.where()}: unexpected {value!r}")
        reader.index += 1

        if value == "endmodule":
            break

        if value in ("input", "output", "inout", "wire"):
            width = read_range(reader)
            names = [reader.take("name")]
            while reader.accept(","):
                names.append(reader.take("name"))
            reader.take("symbol", ";")
            for name in names:
                if name in nets and nets[name] != width:
                    raise NetlistFault(f"{reader.where()}: {name!r} is declared with two widths")
                nets[name] = width
                if value != "wire":
                    directions[name] = value
            continue

        if value == "assign":
            left = read_reference(reader, nets)
            reader.take("symbol", "=")
            right = read_reference(reader, nets)
            reader.take("symbol", ";")
            aliases.append((left, right))
            continue

        if value in KEYWORDS:
            raise NetlistFault(f"{reader.where()}: {value!r} is not handled in a gate netlist")

        cell = value
        instance = reader.take("name")
        reader.take("symbol", "(")
        pins = {}
        if not reader.accept(")"):
            while True:
                reader.take("symbol", ".")
                pin = reader.take("name")
                reader.take("symbol", "(")
                if reader.accept(")"):
                    net = None
                else:
                    net = read_reference(reader, nets)
                    reader.take("symbol", ")")
                if pin in pins:
                    raise NetlistFault(f"{reader.where()}: pin {pin} of {instance} is connected twice")
                pins[pin] = net
                if reader.accept(")"):
                    break
                reader.take("symbol", ",")
        reader.take("symbol", ";")
        instances.append((cell, instance, pins))

    for port in header:
        if port not in directions:
            raise NetlistFault(f"port {port!r} has no direction")
    ports = [bit for port in header for bit in bits_of(port, nets[port])]
    return {"ports": ports, "nets": nets, "aliases": aliases, "instances": instances}


# NET NAMES

def merge_aliases(module):
    ports = set(module["ports"])
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module["aliases"]:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistFault(f"assign joins ports {left!r} and {right!r}, which SPICE cannot alias")
        if right in ports:
            left, right = right, left
        parent[right] = left
    return find


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    if not cleaned or cleaned[0].isdigit():
        cleaned = "n" + cleaned
    return cleaned


def name_nets(module):
    names = {}
    taken = set(SUPPLY_PINS.values())
    for port in module["ports"]:
        name = spice_name(port)
        if name in taken:
            raise NetlistFault(f"port {port!r} clashes with another port or a supply as {name!r}")
        names[port] = name
        taken.add(name)

    def name_of(net):
        if net not in names:
            base = spice_name(net)
            name, serial = base, 1
            while name in taken:
                name, serial = f"{base}_{serial}", serial + 1
            names[net] = name
            taken.add(name)
        return names[net]

    return name_of


# SPICE

def build(module, cells, top):
    find = merge_aliases(module)
    name_of = name_nets(module)

    lines = [f".subckt {top} {' '.join(name_of(port) for port in module['ports'])} vdd vss"]
    used = set()
    instance_names = set()
    for cell, instance, pins in module["instances"]:
        if cell not in cells:
            raise NetlistFault(f"instance {instance}: cell {cell!r} is not in the kit's SPICE")
        order = cells[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistFault(f"instance {instance}: {cell} has no pin {pin!r} (pins: {' '.join(order)})")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS and pin not in pins:
                nodes.append(SUPPLY_PINS[pin])
                continue
            net = pins.get(pin)
            if net is None:
                raise NetlistFault(f"instance {instance}: pin {pin} of {cell} is not connected")
            nodes.append(name_of(find(net)))
            used.add(find(net))

        name = "x" + re.sub(r"[^A-Za-z0-9_]+", "_", instance).strip("_")
        while name in instance_names:
            name += "_"
        instance_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")

    for port in module["ports"]:
        if find(port) not in used:
            raise NetlistFault(f"port {port!r} is connected to no cell")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", help="Yosys netlist from write_verilog -noattr -noexpr")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--top", default="acl_seq")
    parser.add_argument("--cells", help="kit cells' SPICE (default: sg13g2_stdcell under $PDK_ROOT)")
    arguments = parser.parse_args()

    cells_path = arguments.cells
    if cells_path is None:
        if "PDK_ROOT" not in os.environ:
            print("seq_netlist: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells_path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)

    # A failed run removes the old netlist, so that no stale copy is simulated.
    output = Path(arguments.spice)
    try:
        cells = read_kit_cells(cells_path)
        module = read_module(arguments.verilog, arguments.top)
        lines = build(module, cells, arguments.top)
    except NetlistFault as fault:
        output.unlink(missing_ok=True)
        print(f"seq_netlist: {fault}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    # The sign-off tool does not add kit cells to a cell given as a netlist, so the netlist includes them.
    header = f"* {arguments.top} on sg13g2_stdcell from {arguments.verilog}\n.include {os.path.abspath(cells_path)}\n"
    output.write_text(header + "\n".join(lines) + "\n")
    print(f"seq_netlist: {len(lines) - 2} cells written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
