import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "defect_verdict.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import defect_verdict  # noqa: E402


def run(log, expect, name="defect"):
    command = [sys.executable, str(SCRIPT), str(CASES / log), "--name", name, "--expect", str(expect)]
    return subprocess.run(command, capture_output=True, text=True, timeout=30)


# KNOWN ANSWERS
def test_expected_code_is_accepted():
    completed = run("defect_log_fault2.txt", 4, name="s1_never_closes")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip() == ("s1_never_closes: pass = 0, fault_code = 4, expected pass = 0 and "
                                        "fault_code = 4, as expected")


def test_other_code_fails():
    completed = run("defect_log_fault2.txt", 1)
    assert completed.returncode == 1
    assert "fault_code = 4" in completed.stdout and "NOT AS EXPECTED" in completed.stdout


def test_passing_die_fails_whatever_the_code():
    assert defect_verdict.verdict(CASES / "defect_log_passed.txt", 1) == (1, 0, False)
    assert run("defect_log_passed.txt", 1).returncode == 1


# ORDER
def test_figure_order_and_line_order_do_not_matter():
    # fault_code ahead of pass, and the figure line after a row line
    assert defect_verdict.verdict(CASES / "defect_log_reordered.txt", 1) == (0, 1, True)
    assert defect_verdict.verdict(CASES / "defect_log_fault2.txt", 4) == (0, 4, True)


# BAD INPUT
@pytest.mark.parametrize("log, message", [
    ("defect_log_garbled.txt", "not a whole number"),
    ("defect_log_no_code.txt", "no fault_code"),
    ("defect_log_unfinished.txt", "did not finish"),
    ("defect_log_twice.txt", "expected one"),
    ("defect_log_missing.txt", "cannot be read"),
])
def test_bad_logs_cannot_be_judged(log, message):
    completed = run(log, 1)
    assert completed.returncode == 2
    assert message in completed.stderr
    assert completed.stdout == ""


def test_other_corner_is_not_taken():
    with pytest.raises(defect_verdict.LogFault, match="no 'selftest slow_hot:'"):
        defect_verdict.verdict(CASES / "defect_log_fault2.txt", 4, corner="slow_hot")
