import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

SETTINGS = {"SIGNOFF_HEADER": "/signoff/header.spice", "SIGNOFF_NETLIST": "/signoff/cells.spice"}


def elements(lines):
    """Top-level element lines and the subcircuit definitions of a deck, by name."""
    top, definitions, inside = [], {}, None
    for line in lines:
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1]
            definitions.setdefault(inside, []).append([fields])
        elif keyword == ".ends":
            inside = None
        elif inside:
            definitions[inside][-1].append(fields)
        elif not keyword.startswith("."):
            top.append(fields)
    return top, definitions


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "model_fit.sp"
    model_bench.write_deck(path, "model bench test deck", SETTINGS, [])
    return path.read_text().splitlines()


# THE REPOSITORY'S OWN FILES

def test_deck_has_one_rf_path_and_no_sequencer(deck):
    top, definitions = elements(deck)
    assert list(definitions) == ["acl_rf_path"]
    assert len(definitions["acl_rf_path"]) == 1
    cells = [model_bench.instance(fields)[1] for fields in top]
    assert cells.count("acl_rf_path") == 1
    assert "acl_seq" not in cells and "acl_top" not in cells
    assert "acl_core" not in cells and "acl_match" not in cells


def test_sense_source_is_in_series_with_the_return_of_ls(deck):
    top, definitions = elements(deck)
    header, *body = definitions["acl_rf_path"][0]
    ports = header[2:]
    on_sense = [fields for fields in top if "src_sense" in fields[1:]]
    assert len(on_sense) == 2
    sources = [fields for fields in on_sense if fields[0].lower() == "vcore"]
    assert sources == [["Vcore", "src_sense", "vss", "0"]]
    nets, cell = model_bench.instance(next(fields for fields in on_sense if fields[0].lower() != "vcore"))
    assert cell == "acl_rf_path"
    assert [port for port, net in zip(ports, nets) if net == "src_sense"] == ["ls_return"]

    inside = [fields for fields in body if "ls_return" in fields[1:]]
    assert len(inside) == 1
    nets, cell = model_bench.instance(inside[0])
    assert inside[0][0] == "XLs" and cell == "acl_inductor" and nets == ["src", "ls_return"]


def test_deck_includes_only_the_signoff_files(deck):
    includes = [line.split()[1] for line in deck if line.lower().startswith(".include")]
    assert includes == [SETTINGS["SIGNOFF_HEADER"], SETTINGS["SIGNOFF_NETLIST"]]
    assert not any("$ROOT" in line for line in deck)


# EDITED COPIES

@pytest.fixture
def copy(tmp_path):
    (tmp_path / "spice").mkdir()
    for name in ("acl_top.spice", "acl_rf_path.spice"):
        shutil.copy(ROOT / "spice" / name, tmp_path / "spice" / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_copy_builds_as_the_repository_does(copy):
    assert model_bench.analog_top(copy) == model_bench.analog_top()


def test_fails_when_the_top_ties_the_return_elsewhere(copy):
    edit(copy / "spice" / "acl_top.spice", "nbias vss vdd vss acl_rf_path", "nbias src vdd vss acl_rf_path")
    with pytest.raises(model_bench.BenchFault, match="tie"):
        model_bench.analog_top(copy)


def test_fails_when_ls_no_longer_ends_at_the_return_port(copy):
    edit(copy / "spice" / "acl_rf_path.spice", "XLs src ls_return", "XLs src vss")
    with pytest.raises(model_bench.BenchFault, match="ls_return"):
        model_bench.analog_top(copy)


def test_fails_when_the_rf_path_file_is_missing(copy):
    (copy / "spice" / "acl_rf_path.spice").unlink()
    with pytest.raises(model_bench.BenchFault, match="cannot be read"):
        model_bench.analog_top(copy)


def test_fails_when_the_top_no_longer_includes_the_rf_path(copy):
    edit(copy / "spice" / "acl_top.spice", ".include $ROOT/spice/acl_rf_path.spice", "")
    with pytest.raises(model_bench.BenchFault, match="includes 0"):
        model_bench.analog_top(copy)


def test_fails_on_a_second_rf_path(copy):
    top = copy / "spice" / "acl_top.spice"
    line = next(line for line in top.read_text().splitlines() if line.startswith("Xrf "))
    edit(top, line, line + "\n" + line.replace("Xrf ", "Xrf_copy ", 1))
    with pytest.raises(model_bench.BenchFault, match="2 RF paths"):
        model_bench.analog_top(copy)


def test_fails_without_the_sequencer(copy):
    top = copy / "spice" / "acl_top.spice"
    line = next(line for line in top.read_text().splitlines() if line.split()[-1:] == ["acl_seq"])
    edit(top, line, "")
    with pytest.raises(model_bench.BenchFault, match="0 sequencers"):
        model_bench.analog_top(copy)


def test_only_the_transient_decks_run_on_klu(tmp_path):
    # KLU breaks .noise, so a deck with a noise analysis must stay on the default solver
    point = tmp_path / "point.sp"
    model_bench.write_deck(point, "points", SETTINGS, model_bench.point_lines("p", 8, 1.2, cold=True),
                           model_bench.POINT_OPTIONS)
    settle = tmp_path / "settle.sp"
    model_bench.write_deck(settle, "settling", SETTINGS, model_bench.settle_lines("s", 1.2, False, 100, 5),
                           model_bench.SETTLE_OPTIONS)
    supply = tmp_path / "supply.sp"
    model_bench.write_deck(supply, "supply", SETTINGS, model_bench.supply_lines("s", 8, 1.2, cold=True),
                           model_bench.SUPPLY_OPTIONS, pulse=True)
    point_text = point.read_text().lower()
    assert "\nnoise " in point_text and "klu" not in point_text
    for deck in (settle, supply):
        text = deck.read_text().lower()
        assert "\ntran " in text and "\nnoise " not in text
        assert "klu" in text.split(".control")[0]


# SUPPLY CURRENT

def clock(path):
    top, _ = elements(path.read_text().splitlines())
    sources = [fields for fields in top if fields[0].lower() == "vclk"]
    assert len(sources) == 1
    return " ".join(sources[0][3:])


def test_only_the_supply_deck_pulses_the_clock_through_rclk(tmp_path):
    stopped, pulsed = tmp_path / "stopped.sp", tmp_path / "pulsed.sp"
    model_bench.write_deck(stopped, "stopped", SETTINGS, [])
    model_bench.write_deck(pulsed, "pulsed", SETTINGS, [], pulse=True)
    assert clock(stopped) == "0"
    # rises at 2 ns, high for 20 ns, falls by 22.4 ns, with 0.2 ns edges
    assert clock(pulsed) == "PWL(0 0 2.0n 0 2.2n {vsup} 22.2n {vsup} 22.4n 0)"
    top, _ = elements(pulsed.read_text().splitlines())
    assert ["Rclk", "clk_source", "clk_cmp", "1k"] in top
    end = model_bench.CLOCK_RISE_NS + 2 * model_bench.CLOCK_EDGE_NS + model_bench.CLOCK_HIGH_NS
    assert model_bench.SUPPLY_WINDOW_NS[0] > end + 50


def test_point_decks_print_no_supply_current():
    lines = model_bench.point_lines("p", 8, 1.2, cold=True)
    assert not any("i(vdd)" in line for line in lines)


def test_supply_current_of_a_known_waveform():
    # Vdd delivers 0.9142 mA after a dip and a ringing clock pulse, written as ngspice's wrdata does
    assert model_bench.read_supply(CASES / "model_supply_known.dat") == pytest.approx(0.9142, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("model_supply_garbled.dat", "non-number"),
    ("model_supply_short.dat", "inside"),
    ("model_supply_reversed.dat", "in place of delivering"),
    ("model_supply_absent.dat", "not found"),
])
def test_supply_current_fails_on_a_bad_waveform(name, message):
    with pytest.raises(model_bench.BenchFault, match=message):
        model_bench.read_supply(CASES / name)
