import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PART_FILES = sorted(path.relative_to(ROOT).as_posix() for path in CASES.glob("acl_model_seq*.params"))
SOURCES = ["rtl/acl_seq.sv", "rtl/acl_seq.tcl", "scripts/seq_netlist.py", "scripts/seq_common.sh",
           "scripts/seq_bench.sh", "scripts/seq_reset.sh", "tb/acl_seq_tb.sv", "tb/acl_seq_reset_tb.sv",
           "model/acl_model.sv"] + PART_FILES


# HELPERS

def copy_project(tmp_path, patch=None):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    copy = tmp_path / "project"
    for source in SOURCES:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / source, copy / source)
    if patch:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CASES / patch)],
                                cwd=copy, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(["yosys", "-q", "-c", "rtl/acl_seq.tcl"], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def run_bench(copy, script):
    work = copy / "run"
    work.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(["sh", f"scripts/{script}.sh"], cwd=copy, env=environment, capture_output=True, text=True)


def figure(result, name):
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
    assert len(values) == 1, result.stdout + result.stderr
    return int(values[0])


# KNOWN ANSWER

def test_clean_copy_passes(tmp_path):
    copy = copy_project(tmp_path)
    bench = run_bench(copy, "seq_bench")
    assert bench.returncode == 0, bench.stderr
    assert figure(bench, "failures") == 0
    reset = run_bench(copy, "seq_reset")
    assert reset.returncode == 0, reset.stderr
    assert figure(reset, "unknown_outputs") == 0


# SELFTEST DECK
# The transistor-level deck hard-codes the cold settle in its measures and the sequence length in its stop time.

def deck_parameter(name):
    values = re.findall(rf"^\.param {name}=(\d+)$", (ROOT / "benches/selftest.sp").read_text(), re.M)
    assert len(values) == 1, f"no single .param {name}=N in benches/selftest.sp"
    return int(values[0])


def rtl_parameter(name):
    values = re.findall(rf"parameter int {name}\s*=\s*(\d+)", (ROOT / "rtl/acl_seq.sv").read_text())
    assert len(values) == 1, f"no single parameter {name} in rtl/acl_seq.sv"
    return int(values[0])


def test_selftest_deck_follows_the_sequencer(tmp_path):
    bench = run_bench(copy_project(tmp_path), "seq_bench")
    assert bench.returncode == 0, bench.stderr
    assert deck_parameter("cold_settle") == rtl_parameter("COLD_SETTLE")
    assert deck_parameter("sequence") == figure(bench, "sequence_cycles")


# PLANTED BUGS

@pytest.mark.parametrize("patch, message", [
    ("seq_bug_fault2_ignores_hi.patch", "FAIL hi bridged to lo: fault code = 0, expected 4"),
    ("seq_bug_read_on_next_pulse.patch", "FAIL last cold decision high: fault code = 0, expected 2"),
    ("seq_bug_pre_whole_settle.patch", "FAIL good part: pre cycles = 20, expected 10"),
    ("seq_bug_pass_not_reset.patch",
     "FAIL monitor: unknown output, cold pre clk_cmp busy pass fault2 fault1 fault0 = 0000x000"),
])
def test_bench_catches_bug(tmp_path, patch, message):
    bench = run_bench(copy_project(tmp_path, patch), "seq_bench")
    assert bench.returncode == 0, bench.stderr
    assert figure(bench, "failures") > 0
    assert f"rtl: {message}" in bench.stdout
    assert f"gates: {message}" in bench.stdout


def test_reset_test_catches_cold_from_synchroniser(tmp_path):
    reset = run_bench(copy_project(tmp_path, "seq_bug_cold_from_synchroniser.patch"), "seq_reset")
    assert reset.returncode != 0
    assert "cold does not follow mode" in reset.stderr


def test_reset_test_catches_pass_not_reset(tmp_path):
    reset = run_bench(copy_project(tmp_path, "seq_bug_pass_not_reset.patch"), "seq_reset")
    assert reset.returncode == 0, reset.stderr
    assert figure(reset, "unknown_outputs") > 0
    assert "rtl: unknown output bit 3" in reset.stdout
    assert "gates: unknown output bit 3" in reset.stdout


# MODEL PARTS
# Each faulty part is the typical part with one parameter changed, so a new fit of the typical file must
# be carried into the others.

def parameters(name):
    lines = [line.split() for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]
    assert all(len(line) == 2 for line in lines), name
    return {line[0]: float(line[1]) for line in lines}


@pytest.mark.parametrize("name, changed, factor", [
    ("acl_model_seq_gain_high.params", "rep_gain", 1.25),
    ("acl_model_seq_gain_low.params", "rep_gain", 0.75),
])
def test_faulty_gain_parts_follow_the_typical_part(name, changed, factor):
    typical = parameters("acl_model_seq.params")
    part = parameters(name)
    assert part.keys() == typical.keys()
    assert part[changed] == pytest.approx(factor * typical[changed], abs=0.001)
    assert {key: value for key, value in part.items() if key != changed} == \
        {key: value for key, value in typical.items() if key != changed}


def test_biased_ambient_part_follows_the_typical_part():
    typical = parameters("acl_model_seq.params")
    part = parameters("acl_model_seq_ambient_biased.params")
    assert part.keys() == typical.keys()
    assert part["rep_amb"] == typical["rep_gain"]
    assert {key: value for key, value in part.items() if key != "rep_amb"} == \
        {key: value for key, value in typical.items() if key != "rep_amb"}


def test_bench_names_every_part_file():
    named = re.findall(r'PARAMS\("([^"]+)"\)', (ROOT / "tb/acl_seq_tb.sv").read_text())
    assert sorted(set(named)) == PART_FILES


# CHECKS THAT CANNOT RUN

def test_missing_gate_netlist_fails(tmp_path):
    copy = copy_project(tmp_path)
    (copy / "build/acl_seq/acl_seq.v").unlink()
    for script in ("seq_bench", "seq_reset"):
        result = run_bench(copy, script)
        assert result.returncode != 0
        assert "acl_seq.v not found" in result.stderr


def test_stale_gate_netlist_fails(tmp_path):
    copy = copy_project(tmp_path)
    stamp = (copy / "build/acl_seq/acl_seq.v").stat().st_mtime
    os.utime(copy / "rtl/acl_seq.sv", (stamp + 60, stamp + 60))
    result = run_bench(copy, "seq_bench")
    assert result.returncode != 0
    assert "is older than rtl/acl_seq.sv" in result.stderr


def test_bench_that_does_not_compile_fails(tmp_path):
    copy = copy_project(tmp_path)
    bench = copy / "tb/acl_seq_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", "", 1))
    result = run_bench(copy, "seq_bench")
    assert result.returncode != 0
    assert "does not compile on the rtl" in result.stderr


def test_bench_without_figures_fails(tmp_path):
    copy = copy_project(tmp_path)
    bench = copy / "tb/acl_seq_reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    result = run_bench(copy, "seq_reset")
    assert result.returncode != 0
    assert "no single 'unknown_outputs = N' line" in result.stderr


def test_missing_model_fails(tmp_path):
    copy = copy_project(tmp_path)
    (copy / "model/acl_model.sv").unlink()
    result = run_bench(copy, "seq_bench")
    assert result.returncode != 0
    assert "model/acl_model.sv not found" in result.stderr


def test_missing_part_file_fails(tmp_path):
    copy = copy_project(tmp_path)
    (copy / "tests/cases/acl_model_seq_gain_low.params").unlink()
    result = run_bench(copy, "seq_bench")
    assert result.returncode != 0
    assert "acl_model_seq_gain_low.params not found" in result.stderr


def test_garbled_part_file_stops_the_bench(tmp_path):
    copy = copy_project(tmp_path)
    part = copy / "tests/cases/acl_model_seq.params"
    text = part.read_text()
    assert "\ntau_ns 534\n" in text
    part.write_text(text.replace("\ntau_ns 534\n", "\ntau_ns five hundred\n"))
    result = run_bench(copy, "seq_bench")
    assert result.returncode != 0
    assert "stopped with an error on the rtl" in result.stderr
    assert "FATAL" in result.stderr
