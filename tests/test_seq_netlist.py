import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "seq_netlist.py"
CASES = ROOT / "tests" / "cases"


# HELPERS

def kit_cells():
    # A missing kit fails here rather than skipping the known answer.
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert path.is_file(), f"kit cells not found at {path}"
    return path


def convert(tmp_path, verilog, cells=None):
    output = tmp_path / "out.spice"
    command = [sys.executable, str(SCRIPT), str(verilog), str(output), "--top", "seq_small",
               "--cells", str(cells or kit_cells())]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def netlist_lines(output):
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


# KNOWN ANSWER

def test_pin_order_follows_the_kit(tmp_path):
    result, output = convert(tmp_path, CASES / "seq_good.v")
    assert result.returncode == 0, result.stderr

    # Pin orders typed in from the kit's .subckt lines: a21oi_1 Y A1 A2 B1, dfrbpq_1 Q CLK D RESET_B, inv_1 Y A.
    assert netlist_lines(output) == [
        f".include {kit_cells()}",
        ".subckt seq_small clk rst_n d_1 d_0 q y vdd vss",
        "x1 n0 d_1 d_0 y vdd vss sg13g2_a21oi_1",
        "x2 y clk n0 rst_n vdd vss sg13g2_dfrbpq_1",
        "x3 q y vdd vss sg13g2_inv_1",
        ".ends seq_small",
    ]


def test_kit_subckt_lines_are_read(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(
        "* two cells, one with a continuation line\n"
        ".subckt sg13g2_inv_1 Y A VDD VSS\n"
        ".ends\n"
        ".SUBCKT sg13g2_a21oi_1 Y A1\n"
        "+ A2 B1 VDD VSS\n"
        ".ends\n"
        ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n"
        ".ends\n"
    )
    result, output = convert(tmp_path, CASES / "seq_good.v", cells)
    assert result.returncode == 0, result.stderr
    assert "x1 n0 d_1 d_0 y vdd vss sg13g2_a21oi_1" in netlist_lines(output)


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("seq_unknown_cell.v", "cell 'sg13g2_inv_3' is not in the kit"),
    ("seq_unknown_pin.v", "has no pin 'Z'"),
    ("seq_missing_pin.v", "pin RESET_B of sg13g2_dfrbpq_1 is not connected"),
    ("seq_empty_pin.v", "pin RESET_B of sg13g2_dfrbpq_1 is not connected"),
    ("seq_garbled.v", "seq_garbled.v:9"),
    ("seq_undeclared_net.v", "net 'b' is not declared"),
    ("seq_port_alias.v", "assign joins ports"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    output = tmp_path / "out.spice"
    output.write_text("stale\n")
    result, output = convert(tmp_path, CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("")
    result, _ = convert(tmp_path, empty)
    assert result.returncode != 0
    assert "no module" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result, _ = convert(tmp_path, tmp_path / "absent.v")
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr


def test_missing_kit_file_fails(tmp_path):
    result, _ = convert(tmp_path, CASES / "seq_good.v", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read the kit cells" in result.stderr
