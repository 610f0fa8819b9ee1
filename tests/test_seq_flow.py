import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "seq_flow_figures.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("seq_flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(specification)
specification.loader.exec_module(figures)


def case(name):
    return str(CASES / f"seq_flow_{name}")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


# KNOWN ANSWER

def test_one_corner():
    assert figures.corner_slacks(case("timing_slow.rpt")) == (1.1732, 0.2391)


def test_printed_figures():
    result = run("--drc", case("drc_three.rpt"), case("timing_slow.rpt"), case("timing_fast.rpt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 1.1732",
        "hold_slack_ns = 0.0867",
        "route_violations = 3",
    ]


def test_clean_routing():
    assert figures.drc_violations(case("drc_clean.rpt")) == 0


# WORST OF THE CORNERS
# Setup is worst at slow and hold at fast, so a swapped pick shows in either order.

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    reports = [case(f"timing_{corner}.rpt") for corner in order]
    assert figures.worst_slacks(reports) == (1.1732, 0.0867)


@pytest.mark.parametrize("order", [("negative", "fast"), ("fast", "negative")])
def test_negative_slack_kept(order):
    reports = [case(f"timing_{corner}.rpt") for corner in order]
    assert figures.worst_slacks(reports) == (-0.4210, -0.0635)
    result = run("--drc", case("drc_clean.rpt"), *reports)
    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = -0.4210" in result.stdout
    assert "hold_slack_ns = -0.0635" in result.stdout


# BAD INPUTS

@pytest.mark.parametrize("timing", ["timing_garbled.rpt", "timing_no_hold.rpt", "timing_ps.rpt",
                                    "timing_unannotated.rpt", "timing_missing.rpt"])
def test_bad_timing_report_fails(timing):
    result = run("--drc", case("drc_clean.rpt"), case("timing_slow.rpt"), case(timing))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("drc", ["drc_cut.rpt", "drc_missing.rpt", "timing_slow.rpt"])
def test_bad_drc_report_fails(drc):
    result = run("--drc", case(drc), case("timing_slow.rpt"), case("timing_fast.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_timing_report_fails():
    result = run("--drc", case("drc_clean.rpt"))
    assert result.returncode != 0
