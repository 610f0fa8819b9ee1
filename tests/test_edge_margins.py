import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("edge_margins", ROOT / "crossings" / "edge_margins.py")
edge_margins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edge_margins)


# HELPERS

def write_run(tmp_path, corner, samples, printed_margins=True):
    """samples: (edge_high, edge_low, rep_error) in percent, or the raw text of a run.log."""
    run = tmp_path / f"mismatch.{corner}"
    for index, sample in enumerate(samples, start=1):
        folder = run / "spec" / "edges" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        if isinstance(sample, str):
            text = sample
        else:
            high, low, rep = sample
            text = f"edge_low_pct = {low}\nedge_high_pct = {high}\nrep_error_pct = {rep}\n"
            if printed_margins:
                text += f"margin_high_pct = {high - rep}\nmargin_low_pct = {rep - low}\n"
        (folder / "run.log").write_text("Note: noise before the figures\n" + text)
    return run


def run_main(run, capsys):
    status = edge_margins.main([str(run)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# KNOWN ANSWER

def test_margins_of_known_samples(tmp_path):
    # high margins 14, 16, 14, 16 and low margins 16, 14, 16, 14: mean 15, sigma sqrt(4/3)
    run = write_run(tmp_path, "slow_cold", [(15, -15, 1), (15, -15, -1), (15, -15, 1), (15, -15, -1)])
    result = edge_margins.summary(edge_margins.read_run(run)["slow_cold"])
    assert result["samples"] == 4
    assert result["margin_high_pct"] == pytest.approx((15.0, math.sqrt(4 / 3)))
    assert result["margin_low_pct"] == pytest.approx((15.0, math.sqrt(4 / 3)))
    assert result["rep_error_pct"] == pytest.approx((0.0, math.sqrt(4 / 3)))
    assert result["edge_high_pct"] == pytest.approx((15.0, 0.0))


def test_low_margin_takes_the_sign_of_the_low_edge(tmp_path):
    run = write_run(tmp_path, "fast_cold", [(18, -12, 3), (16, -14, 1)])
    result = edge_margins.summary(edge_margins.read_run(run)["fast_cold"])
    assert result["margin_high_pct"][0] == pytest.approx(15.0)
    assert result["margin_low_pct"][0] == pytest.approx(15.0)
    assert result["rep_error_pct"][0] == pytest.approx(2.0)


def test_report_prints_mean_over_sigma(tmp_path, capsys):
    run = write_run(tmp_path, "slow_cold", [(15, -15, 1), (15, -15, -1), (15, -15, 1), (15, -15, -1)])
    status, out, _ = run_main(run, capsys)
    assert status == 0
    assert "margin_high_pct: mean 15.000, sigma 1.155, mean/sigma 12.99" in out
    assert "edge_high_pct: mean 15.000, sigma 0.000, mean - 3 sigma 15.000, mean + 3 sigma 15.000" in out


# BOTH ORDERS

@pytest.mark.parametrize("samples, short, kept", [
    ([(5, -15, 1), (9, -15, -1)], "margin_high_pct", "margin_low_pct"),
    ([(15, -5, -1), (15, -9, 1)], "margin_low_pct", "margin_high_pct"),
])
def test_short_margin_fails_on_either_side(tmp_path, capsys, samples, short, kept):
    status, _, err = run_main(write_run(tmp_path, "fast_cold", samples), capsys)
    assert status == 1
    assert f"fast_cold {short}" in err
    assert f"fast_cold {kept}" not in err


def test_samples_in_either_order_agree(tmp_path):
    samples = [(16, -14, 2), (17, -13, -1), (15, -16, 0.5)]
    forward = edge_margins.summary(edge_margins.read_run(write_run(tmp_path / "a", "typ", samples))["typ"])
    backward = edge_margins.summary(edge_margins.read_run(write_run(tmp_path / "b", "typ", samples[::-1]))["typ"])
    for name, value in forward.items():
        assert value == pytest.approx(backward[name])


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("text, message", [
    ("edge_low_pct = -15\nedge_high_pct = 15\n", "expected one 'rep_error_pct = N' line, found 0"),
    ("edge_low_pct = -15\nedge_high_pct = 15\nrep_error_pct = 1.2.3\n", "rep_error_pct is not a number"),
    ("edge_low_pct = -15\nedge_high_pct = nan\nrep_error_pct = 0\n", "edge_high_pct is nan"),
    ("edge_low_pct = -15\nedge_low_pct = -14\nedge_high_pct = 15\nrep_error_pct = 0\n", "found 2"),
    ("edge_low_pct = -15\nedge_high_pct = 15\nrep_error_pct = 0\nmargin_high_pct = 30\n", "margin_high_pct printed as 30"),
])
def test_garbled_sample_fails(tmp_path, capsys, text, message):
    status, _, err = run_main(write_run(tmp_path, "typ", [(15, -15, 0), text]), capsys)
    assert status == 2
    assert message in err


def test_missing_log_fails(tmp_path, capsys):
    run = write_run(tmp_path, "typ", [(15, -15, 0), (15, -15, 1)])
    (run / "spec/edges/typ_sample_2/run.log").unlink()
    status, _, err = run_main(run, capsys)
    assert status == 2
    assert "run.log not found" in err


def test_run_without_samples_fails(tmp_path, capsys):
    run = tmp_path / "mismatch.typ"
    (run / "spec/edges/typ").mkdir(parents=True)
    status, _, err = run_main(run, capsys)
    assert status == 2
    assert "holds no mismatch samples" in err


def test_single_sample_fails(tmp_path, capsys):
    status, _, err = run_main(write_run(tmp_path, "typ", [(15, -15, 0)]), capsys)
    assert status == 2
    assert "at least 2 are needed" in err


def test_missing_run_folder_fails(tmp_path, capsys):
    status, _, err = run_main(tmp_path / "never_run", capsys)
    assert status == 2
    assert "not found" in err
