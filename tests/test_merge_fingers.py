import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases"


def run_merge(source, target, schematic=CASES / "merge_fingers_schematic.spice"):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(schematic), str(target)],
                          capture_output=True, text=True, timeout=30)


def number(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (tuple(words[1:6]), {key: number(text) for key, text in parameters.items()})
    return found


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "merged.spice"
    completed = run_merge(CASES / "merge_fingers.spice", target)
    assert completed.returncode == 0, completed.stderr
    return target, completed.stdout


# KNOWN ANSWERS

def test_fingers_become_their_schematic_device(merged):
    target, printed = merged
    terminals, main = devices(target)["XMmain"]

    assert terminals == ("out", "in", "tail", "vss", "sg13_lv_nmos")
    assert main["m"] == 3
    assert main["w"] == pytest.approx(5e-6)
    assert main["l"] == pytest.approx(0.13e-6)
    assert "extracted_transistors = 8" in printed and "merged_transistors = 6" in printed


def test_reversed_finger_brings_its_areas_to_the_other_side(merged):
    main = devices(merged[0])["XMmain"][1]

    # X1 has its drain on tail, so its ad (3p) and pd (8u) count as source areas. Areas are per copy.
    assert main["ad"] == pytest.approx((1e-12 + 0.5e-12 + 1e-12) / 3)
    assert main["as"] == pytest.approx((2e-12 + 3e-12 + 2e-12) / 3)
    assert main["pd"] == pytest.approx((4e-6 + 2e-6 + 4e-6) / 3)
    assert main["ps"] == pytest.approx((6e-6 + 8e-6 + 6e-6) / 3)


def test_other_length_or_gate_stays_apart(merged):
    found = devices(merged[0])

    assert found["XMlong"][1]["l"] == pytest.approx(0.26e-6) and found["XMlong"][1]["m"] == 1
    assert found["XMbias"][0][1] == "bias" and found["XMbias"][1]["m"] == 1


@pytest.mark.parametrize("name, finger, copies", [("XMp1", 2e-6, 1), ("XMp2", 1e-6, 2)])
def test_parallel_devices_share_the_fingers_by_width(merged, name, finger, copies):
    pmos = devices(merged[0])[name][1]

    assert pmos["w"] == pytest.approx(finger)
    assert pmos["m"] == copies


def test_dummy_is_kept_apart(merged):
    terminals, dummy = devices(merged[0])["Xdummy0"]

    assert terminals == ("vss", "vss", "vss", "vss", "sg13_lv_nmos")
    assert dummy["m"] == 1


def test_other_lines_are_kept(merged):
    text = merged[0].read_text()

    for line in ("X7 out vss vss rppd l=2u w=1u b=0", "Cw0 out vss 1.5e-15", "Cw1 in tail 2.5e-16",
                 ".subckt pair in out bias vdd vss", ".ends pair"):
        assert line in text.splitlines()
    assert text.index(".subckt") < text.index("XMmain") < text.index(".ends")


# FAULTS

@pytest.mark.parametrize("which", ["extracted", "schematic"])
def test_missing_file_fails(tmp_path, which):
    absent = tmp_path / "absent.spice"
    if which == "extracted":
        completed = run_merge(absent, tmp_path / "out.spice")
    else:
        completed = run_merge(CASES / "merge_fingers.spice", tmp_path / "out.spice", schematic=absent)

    assert completed.returncode != 0
    assert "cannot be read" in completed.stderr
    assert not (tmp_path / "out.spice").exists()


def test_width_against_schematic_fails(tmp_path):
    schematic = tmp_path / "wider.spice"
    schematic.write_text((CASES / "merge_fingers_schematic.spice").read_text().replace("w=15u", "w=20u"))
    completed = run_merge(CASES / "merge_fingers.spice", tmp_path / "out.spice", schematic=schematic)

    assert completed.returncode != 0
    assert "15 um of extracted" in completed.stderr and "20 um in the schematic" in completed.stderr


def test_transistor_without_length_fails(tmp_path):
    completed = run_merge(CASES / "merge_fingers_garbled.spice", tmp_path / "out.spice")

    assert completed.returncode != 0
    assert "line 3" in completed.stderr and "no l" in completed.stderr


def test_garbled_value_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text((CASES / "merge_fingers.spice").read_text().replace("w=5u l=0.26u", "w=5x l=0.26u"))
    completed = run_merge(source, tmp_path / "out.spice")

    assert completed.returncode != 0
    assert "'5x' is not a number" in completed.stderr


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nR1 a b 1k\n.ends empty\n")
    completed = run_merge(source, tmp_path / "out.spice")

    assert completed.returncode != 0
    assert "no transistor" in completed.stderr


# SMALL COUPLINGS

def capacitors(path):
    return {words[0]: (words[1], words[2], number(words[3].replace("f", "e-15")))
            for words in (line.split() for line in path.read_text().splitlines())
            if words and words[0].startswith("C")}


def run_grounded(tmp_path, threshold):
    target = tmp_path / "grounded.spice"
    completed = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "merge_fingers_couplings.spice"),
                                str(CASES / "merge_fingers_couplings.spice"), str(target),
                                "--ground-below", threshold], capture_output=True, text=True, timeout=30)
    return completed, target


def test_small_couplings_go_to_ground_at_both_ends(tmp_path):
    completed, target = run_grounded(tmp_path, "0.1f")
    assert completed.returncode == 0, completed.stderr
    assert "grounded_couplings = 2" in completed.stdout
    found = capacitors(target)
    assert found["Cw0_a"] == ("in", "vss", pytest.approx(5e-17))
    assert found["Cw0_b"] == ("out", "vss", pytest.approx(5e-17))
    assert found["Cw4_a"] == ("in", "vss", pytest.approx(8e-17))
    assert found["Cw1"] == ("in", "out", pytest.approx(2.5e-16))
    assert found["Cw2"] == ("out", "vdd", pytest.approx(1e-17))
    assert found["Cw3"] == ("in", "vss", pytest.approx(2e-17))
    assert "Cw0" not in found and "Cw4" not in found


def test_each_net_keeps_its_total_capacitance(tmp_path):
    completed, target = run_grounded(tmp_path, "1f")
    assert completed.returncode == 0, completed.stderr
    found = capacitors(target)
    assert all(vdd_or_vss in ("vdd", "vss") for _, vdd_or_vss, _ in found.values())
    total_in = sum(value for a, b, value in found.values() if "in" in (a, b))
    assert total_in == pytest.approx(5e-17 + 2.5e-16 + 2e-17 + 8e-17)


def test_threshold_keeps_larger_couplings(tmp_path):
    completed, target = run_grounded(tmp_path, "0.06f")
    assert "grounded_couplings = 1" in completed.stdout
    assert capacitors(target)["Cw4"] == ("in", "out", pytest.approx(8e-17))


@pytest.mark.parametrize("threshold", ["abc", "0", "-1f"])
def test_bad_threshold_fails(tmp_path, threshold):
    completed, target = run_grounded(tmp_path, threshold)
    assert completed.returncode != 0
    assert not target.exists()


def test_garbled_capacitance_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text((CASES / "merge_fingers_couplings.spice").read_text().replace("5e-17", "5x-17"))
    completed = subprocess.run([sys.executable, str(SCRIPT), str(source), str(CASES / "merge_fingers_couplings.spice"),
                                str(tmp_path / "out.spice"), "--ground-below", "0.1f"],
                               capture_output=True, text=True, timeout=30)
    assert completed.returncode != 0
    assert "Cw0" in completed.stderr
