import ast
import math
import operator
import os
import re
from pathlib import Path

import pytest

# One BLAS thread, as the solves are tiny and a thread pool beside running simulations costs far more.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

FILES = {
    "core": "benches/core.sp",
    "rf_path": "spice/acl_rf_path.spice",
    "match": "spice/acl_match.spice",
    "load": "spice/acl_load.spice",
    "inductor": "spice/acl_inductor.spice",
    "top": "spice/acl_top.spice",
    "window": "spice/acl_window.spice",
}

# fixture element, block file, block element
KIT_PARTS = [
    ("XCblk", "match", "XCblk"),
    ("XCp", "match", "XCp"),
    ("XRs", "match", "XRs"),
    ("XRload", "load", "XRload"),
    ("XCdec", "load", "XCdec"),
]
# fixture inductance and series resistance, block file, block inductor
INDUCTORS = [
    ("Lg", "RLg", "match", "XLg"),
    ("Llf", "RLlf", "match", "XLlf"),
    ("Ls", "RLs", "rf_path", "XLs"),
]
WIRES = [
    ("Cwire_rfin", "match"),
    ("Cwire_n1", "match"),
    ("Cwire_gate", "match"),
    ("Cwire_drain", "load"),
    ("Cwire_src", "rf_path"),
    ("Cwire_rep", "top"),
    ("Cwire_lad", "top"),
]


class FixtureFault(Exception):
    pass


# SPICE READING

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?(?![\w.])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names, where):
    """A SPICE value or {expression} with the given parameters."""
    def number(match):
        mantissa, exponent, suffix = match.groups()
        value = float(mantissa + (exponent or "")) * SUFFIX.get((suffix or "").lower(), 1.0)
        return repr(value)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise FixtureFault(f"{where}: cannot evaluate {text!r}")

    expression = NUMBER.sub(number, text.strip().strip("{}'"))
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise FixtureFault(f"{where}: cannot evaluate {text!r}")
    return walk(tree)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


class Netlist:
    """The elements and parameters of one subcircuit, or of a deck's top level."""

    def __init__(self, text, where, subcircuit=None):
        self.where = where
        self.ports, self.elements, self.params = [], {}, {}
        lines = logical_lines(text)
        if subcircuit is None:
            lines = self.top_level(lines[1:])
        else:
            lines = self.body(lines, subcircuit)
        for line in lines:
            fields = line.split()
            if fields[0].lower() == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                    try:
                        self.params[name.lower()] = evaluate(value, self.params, where)
                    except FixtureFault:
                        pass
            elif not fields[0].startswith("."):
                self.elements[fields[0].lower()] = fields

    def top_level(self, lines):
        kept, depth = [], 0
        for line in lines:
            keyword = line.split()[0].lower()
            if keyword == ".control":
                break
            depth += keyword == ".subckt"
            if depth == 0:
                kept.append(line)
            depth -= keyword == ".ends"
        return kept

    def body(self, lines, name):
        starts = [index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and line.split()[1] == name]
        if len(starts) != 1:
            raise FixtureFault(f"{self.where}: {len(starts)} subcircuits {name}, expected one")
        header = lines[starts[0]].split()
        self.ports = [field for field in header[2:] if "=" not in field]
        self.params = {key.lower(): evaluate(value, {}, self.where)
                       for key, value in (field.split("=", 1) for field in header[2:] if "=" in field)}
        body = []
        for line in lines[starts[0] + 1:]:
            if line.split()[0].lower() == ".ends":
                return body
            body.append(line)
        raise FixtureFault(f"{self.where}: subcircuit {name} has no .ends")

    def element(self, name):
        fields = self.elements.get(name.lower())
        if fields is None:
            raise FixtureFault(f"{self.where}: no element {name}")
        return fields

    def instance(self, name):
        """Nets, subcircuit and parameters of an X line."""
        fields = self.element(name)
        plain = [field for field in fields[1:] if "=" not in field]
        params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        return plain[:-1], plain[-1], params

    def two_terminal(self, name):
        """Nodes and value of an R, C or L line."""
        fields = self.element(name)
        if len(fields) < 4:
            raise FixtureFault(f"{self.where}: {name} has no value")
        return fields[1:3], evaluate(fields[3], self.params, f"{self.where} {name}")


# FIXTURE AGAINST THE BLOCKS

def read_files(root=ROOT):
    texts = {}
    for key, name in FILES.items():
        try:
            texts[key] = (root / name).read_text()
        except OSError as error:
            raise FixtureFault(f"{name} cannot be read ({error})")
    return texts


def single_instance(netlist, cell):
    found = [name for name in netlist.elements if name.startswith("x") and netlist.instance(name)[1] == cell]
    if len(found) != 1:
        raise FixtureFault(f"{netlist.where}: {len(found)} instances of {cell}, expected one")
    return netlist.instance(found[0])[0]


def units_between(netlist, prefix, top, bottom):
    """Unit sizes and the resistance from top to bottom in units, of the resistors named PREFIX*."""
    parts = [netlist.instance(name) for name in netlist.elements if name.startswith(prefix.lower())]
    if not parts:
        raise FixtureFault(f"{netlist.where}: no elements {prefix}*")
    sizes = sorted({(cell, params.get("w"), params.get("l"), params.get("b")) for _, cell, params in parts})
    nodes = sorted({node for nets, _, _ in parts for node in nets[:2]} - {top})
    if bottom not in nodes:
        raise FixtureFault(f"{netlist.where}: {prefix}* do not reach {bottom}")
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for nets, _, _ in parts:
        for here, there in (nets[:2], nets[1::-1]):
            if here in index:
                conductance[index[here], index[here]] += 1
                if there in index:
                    conductance[index[here], index[there]] -= 1
    current = np.zeros(len(nodes))
    current[index[bottom]] = 1
    try:
        voltage = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError:
        raise FixtureFault(f"{netlist.where}: {prefix}* leave a node floating")
    return sizes, float(voltage[index[bottom]])


def gate_loads(netlist, net):
    loads = []
    for name in netlist.elements:
        if not name.startswith("x"):
            continue
        nets, cell, params = netlist.instance(name)
        if cell.startswith("sg13_") and len(nets) == 4 and nets[1] == net:
            loads.append((cell, params.get("w"), params.get("l"), params.get("ng", "1")))
    return sorted(loads)


def differences(texts):
    core = Netlist(texts["core"], FILES["core"])
    blocks = {
        "rf_path": Netlist(texts["rf_path"], FILES["rf_path"], "acl_rf_path"),
        "match": Netlist(texts["match"], FILES["match"], "acl_match"),
        "load": Netlist(texts["load"], FILES["load"], "acl_load"),
        "top": Netlist(texts["top"], FILES["top"], "acl_top"),
    }
    inductor = Netlist(texts["inductor"], FILES["inductor"], "acl_inductor")
    window = Netlist(texts["window"], FILES["window"], "acl_window")
    found = []

    # block nets as the fixture names them: through the top, the RF path and their instances, vss as 0
    top_nets = {"vss": "0"}
    path_nets = dict(zip(blocks["rf_path"].ports, single_instance(blocks["top"], "acl_rf_path")))
    path_nets = {port: top_nets.get(net, net) for port, net in path_nets.items()}
    rename = {"top": top_nets, "rf_path": path_nets}
    for key, owner, cell in (("match", "rf_path", "acl_match"), ("load", "top", "acl_load")):
        nets = dict(zip(blocks[key].ports, single_instance(blocks[owner], cell)))
        rename[key] = {port: rename[owner].get(net, net) for port, net in nets.items()}

    def fixture_nets(key, nets):
        return [rename[key].get(net, net) for net in nets]

    # core connections
    core_nets = fixture_nets("rf_path", single_instance(blocks["rf_path"], "acl_core"))
    if single_instance(core, "acl_core") != core_nets:
        found.append(f"acl_core: fixture nets {single_instance(core, 'acl_core')}, RF path {core_nets}")

    # capacitors and resistors
    for name, key, block_name in KIT_PARTS:
        nets, cell, params = blocks[key].instance(block_name)
        expected = (fixture_nets(key, nets), cell, params)
        if core.instance(name) != expected:
            found.append(f"{name}: fixture {core.instance(name)}, {FILES[key]} {expected}")

    # inductors and the series resistance of their Q
    for inductance, resistance, key, block_name in INDUCTORS:
        nets, cell, params = blocks[key].instance(block_name)
        if cell != "acl_inductor" or "ind" not in params:
            raise FixtureFault(f"{FILES[key]}: {block_name} is no acl_inductor with ind")
        henry = evaluate(params["ind"], {}, f"{FILES[key]} {block_name}")
        names = dict(inductor.params, ind=henry)
        ohm = evaluate(inductor.element("R1")[3], names, f"{FILES['inductor']} R1")
        own_henry = evaluate(inductor.element("L1")[3], names, f"{FILES['inductor']} L1")
        if not math.isclose(own_henry, henry, rel_tol=1e-12):
            found.append(f"{FILES['inductor']}: L1 is not ind")
        ends = fixture_nets(key, nets)
        inductance_nets, fixture_henry = core.two_terminal(inductance)
        resistance_nets, fixture_ohm = core.two_terminal(resistance)
        if not math.isclose(fixture_henry, henry, rel_tol=1e-12):
            found.append(f"{inductance}: fixture {fixture_henry:g} H, {FILES[key]} {henry:g} H")
        if not math.isclose(fixture_ohm, ohm, rel_tol=1e-12):
            found.append(f"{resistance}: fixture {fixture_ohm:g} ohm, acl_inductor gives {ohm:g} ohm")
        chain = [inductance_nets[0], resistance_nets[1]]
        if chain != ends or inductance_nets[1] != resistance_nets[0]:
            found.append(f"{inductance} and {resistance}: fixture {inductance_nets} {resistance_nets}, "
                         f"{FILES[key]} {ends}")

    # wire loads
    for name, key in WIRES:
        nets, farad = blocks[key].two_terminal(name)
        fixture = core.two_terminal(name)
        if fixture[0] != fixture_nets(key, nets) or not math.isclose(fixture[1], farad, rel_tol=1e-12):
            found.append(f"{name}: fixture {fixture}, {FILES[key]} {(fixture_nets(key, nets), farad)}")

    # window loads; the window's ladder is XRladder_1 to XRladder_22 and XRlad
    for fixture_prefix, window_prefix, net in (("XRrep_", "XRrep_", "rep"), ("XRladder_", "XRlad", "lad")):
        fixture = units_between(core, fixture_prefix, "vdd", net)
        window_units = units_between(window, window_prefix, "vdd", net)
        if fixture[0] != window_units[0] or not math.isclose(fixture[1], window_units[1], rel_tol=1e-9):
            found.append(f"{net} end: fixture {fixture[1]:g} units of {fixture[0]}, "
                         f"window {window_units[1]:g} units of {window_units[0]}")
    fixture_gates = gate_loads(core, "nbias")
    window_gates = gate_loads(window, "nbias")
    if fixture_gates != window_gates:
        found.append(f"nbias gates: fixture {fixture_gates}, window {window_gates}")
    return found


# TESTS

def test_fixture_equals_the_blocks():
    assert differences(read_files()) == []


@pytest.mark.parametrize("key, old, new, named", [
    ("core", "XCp n1 0 cap_cmim w=14u", "XCp n1 0 cap_cmim w=14.1u", "XCp"),
    ("core", "XRs rfin nlf 0", "XRs n1 nlf 0", "XRs"),
    ("core", ".param lg=8.4n", ".param lg=4.2n", "Lg"),
    ("core", "Lg n1 lg_loss", "Lg rfin lg_loss", "Lg and RLg"),
    ("core", "RLlf llf_loss 0", "RLlf llf_loss gate", "Llf and RLlf"),
    ("core", "RLs ls_loss 0 {2*3.14159265*1.4e9*ls/15}", "RLs ls_loss 0 {2*3.14159265*1.4e9*ls/30}", "RLs"),
    ("core", "XRladder_23 ladder_22 lad 0 rppd w=2u l=1.65u", "XRladder_23 ladder_22 lad 0 rppd w=2u l=3.3u",
     "lad end"),
    ("core", "XRrep_3_5 rep_string_3_4 rep", "XRrep_3_5 rep_string_3_4 rep_string_3_5", "rep end"),
    ("core", "XMtail_low vdd nbias 0 0 sg13_lv_nmos w=36u", "XMtail_low vdd nbias 0 0 sg13_lv_nmos w=18u",
     "nbias"),
    ("match", "XLg n1 gate acl_inductor ind=8.4n", "XLg n1 gate acl_inductor ind=8.5n", "Lg"),
    ("match", "XCblk rfin n1 cap_cmim w=81.6u l=81.6u", "XCblk rfin n1 cap_cmim w=81.6u l=40.8u", "XCblk"),
    ("match", "Cwire_n1 n1 vss 5f", "Cwire_n1 n1 vss 10f", "Cwire_n1"),
    ("rf_path", "XLs src ls_return acl_inductor ind=1.3n", "XLs src ls_return acl_inductor ind=2.6n", "Ls"),
    ("rf_path", "Cwire_src src vss 7f", "Cwire_src src vss 14f", "Cwire_src"),
    ("load", "XRload vdd drain vss rppd w=20u l=3.5u", "XRload vdd drain vss rppd w=20u l=7u", "XRload"),
    ("load", "XCdec vdd vss cap_cmim w=100u", "XCdec vdd vss cap_cmim w=50u", "XCdec"),
    ("load", "Cwire_drain drain vss 9f", "Cwire_drain drain vss 18f", "Cwire_drain"),
    ("inductor", "*1.4e9*ind/15}", "*1.4e9*ind/30}", "RLlf"),
    ("top", "Cwire_rep rep vss 15f", "Cwire_rep rep vss 30f", "Cwire_rep"),
    ("window", "XMhigh_amp_tail high_amp_tail nbias vss vss sg13_lv_nmos w=36u",
     "XMhigh_amp_tail high_amp_tail nbias vss vss sg13_lv_nmos w=72u", "nbias"),
])
def test_a_changed_value_is_found(key, old, new, named):
    texts = read_files()
    assert texts[key].count(old) == 1
    texts[key] = texts[key].replace(old, new)
    found = differences(texts)
    assert any(line.startswith(named) for line in found), found


@pytest.mark.parametrize("key, line_start", [
    ("core", "Cwire_n1 "),
    ("core", "RLg "),
    ("core", "XCdec "),
    ("rf_path", "XLs "),
    ("match", "XRs "),
    ("inductor", "R1 "),
])
def test_a_missing_element_fails(key, line_start):
    texts = read_files()
    lines = texts[key].splitlines()
    kept = [line for line in lines if not line.startswith(line_start)]
    assert len(kept) == len(lines) - 1
    texts[key] = "\n".join(kept) + "\n"
    with pytest.raises(FixtureFault):
        differences(texts)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FixtureFault, match="cannot be read"):
        read_files(tmp_path)


def test_a_garbled_value_fails():
    texts = read_files()
    texts["match"] = texts["match"].replace("ind=8.4n", "ind=8.4nx")
    with pytest.raises(FixtureFault, match="cannot evaluate"):
        differences(texts)
