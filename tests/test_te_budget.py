import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "te_budget.py"
CASES = ROOT / "tests" / "cases"
S11 = CASES / "te_budget_s11.dat"  # |Gamma| = 0.6
TE_NOISE = CASES / "te_budget_te_noise.dat"  # 62.75 K over the band
TE_S11 = CASES / "te_budget_te_s11.dat"

sys.path.insert(0, str(ROOT / "scripts"))
import te_budget  # noqa: E402

# shares written into the cases, in K
KNOWN = dict(lg=40.0, mcore=20.0, rb=2.0, bias=0.5, sequencer=0.25)


def run(raw, *extra, te_noise=TE_NOISE):
    files = [CASES / raw, S11, te_noise, TE_S11]
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, files), *map(str, extra)],
                          capture_output=True, text=True, timeout=30)


def printed(completed):
    values = {}
    for line in completed.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# KNOWN ANSWER
def test_known_shares_and_te():
    completed = run("te_budget_known_raw.txt")
    assert completed.returncode == 0, completed.stderr
    values = printed(completed)
    for key, share in KNOWN.items():
        assert values[f"share_{key}_k"] == pytest.approx(share, abs=1e-3)
    assert values["share_ls_k"] == 0 and values["share_bench_k"] == 0
    assert values["budget_te_k"] == pytest.approx(62.75, abs=1e-3)
    assert values["budget_sum_k"] == pytest.approx(62.75, abs=1e-3)
    assert abs(values["budget_remainder_k"]) < 1e-3


def test_table_lists_every_contributor(tmp_path):
    table = tmp_path / "table.txt"
    completed = run("te_budget_known_raw.txt", "--table", table)
    assert completed.returncode == 0, completed.stderr
    lines = table.read_text().splitlines()
    assert len(lines) == len(te_budget.GROUPS) + 4
    assert lines[1].split()[:2] == ["Lg", "40.000"]
    assert completed.stdout.splitlines()[:len(lines)] == lines


# ORDER
def test_unequal_shares_follow_their_devices_in_either_order():
    # Lg and Mcore swap their shares and their place in the file
    shares, te = te_budget.budget(CASES / "te_budget_swapped_raw.txt", S11, TE_NOISE, TE_S11)
    assert shares["lg"] == pytest.approx(20.0, abs=1e-3)
    assert shares["mcore"] == pytest.approx(40.0, abs=1e-3)
    shares, te = te_budget.budget(CASES / "te_budget_known_raw.txt", S11, TE_NOISE, TE_S11)
    assert shares["lg"] == pytest.approx(40.0, abs=1e-3)
    assert shares["mcore"] == pytest.approx(20.0, abs=1e-3)


def test_instance_path():
    assert te_budget.instance("n.xdut.xrf.xcore.xrb.nr1") == "xdut.xrf.xcore.xrb"
    assert te_budget.instance("r.xdut.xrf.xls.r1") == "xdut.xrf.xls"
    assert te_budget.instance("rt3") == "rt3"


# DEVICES THAT FIT NO GROUP
def test_device_in_no_group_fails():
    completed = run("te_budget_unmatched_raw.txt")
    assert completed.returncode == 1
    assert "n.xdut.xrf.xcore.xmspare.nsg13_lv_nmos" in completed.stderr
    assert "share_" not in completed.stdout


def test_renumbered_devices_fail():
    completed = run("te_budget_renumbered_raw.txt")
    assert completed.returncode == 1
    assert "--schematic" in completed.stderr


def test_device_in_two_groups_fails():
    groups = te_budget.GROUPS + [("spare", "spare", ["xdut.xrf.xcore.xrb"])]
    with pytest.raises(ValueError, match="rb, spare"):
        te_budget.grouped({"n.xdut.xrf.xcore.xrb.nr1": 1e-11}, groups)


# BAD INPUT
@pytest.mark.parametrize("raw, message", [
    ("te_budget_garbled_raw.txt", "non-number"),
    ("te_budget_no_total_raw.txt", "no onoise_spectrum"),
    ("te_budget_missing_raw.txt", "file not found"),
    ("te_budget_s11.dat", "expected the noise density plot"),
    ("te_budget_short_raw.txt", "the devices give"),
])
def test_bad_files_fail(raw, message):
    completed = run(raw)
    assert completed.returncode == 1
    assert message in completed.stderr
    assert "budget_te_k" not in completed.stdout


def test_shares_that_miss_te_fail():
    # the band file stands for 64 K against 62.75 K of shares
    completed = run("te_budget_known_raw.txt", te_noise=CASES / "te_budget_te_noise_high.dat")
    assert completed.returncode == 1
    assert "miss Te by 1.250 K" in completed.stderr
    assert printed(completed)["budget_remainder_k"] == pytest.approx(1.25, abs=1e-3)


def test_missing_band_file_fails():
    completed = run("te_budget_known_raw.txt", te_noise=CASES / "te_budget_te_missing.dat")
    assert completed.returncode == 1
    assert "file not found" in completed.stderr


def test_frequency_must_be_on_the_grid():
    completed = run("te_budget_known_raw.txt", "--at", "1.45e9")
    assert completed.returncode == 1
    assert "0 points at 1.45e+09 Hz" in completed.stderr
