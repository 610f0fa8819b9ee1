import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "acl_te.py"
CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23
TOLERANCE = 0.01
COLD = 77.0
HOT = 400.0


# HELPERS

@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    results = {}

    def run(deck, **variables):
        key = (deck, tuple(sorted(variables.items())))
        if key in results:
            return results[key]

        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH, the Te tests cannot run")

        folder = tmp_path_factory.mktemp(Path(deck).stem)
        command = [ngspice, "-b", "-n"]
        for name, value in variables.items():
            command += ["-D", f"{name}={value}"]
        command.append(str(CASES / deck))
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)

        noise, sparam = folder / "te_noise.txt", folder / "te_sparam.txt"
        log = completed.stdout + completed.stderr
        if completed.returncode != 0 or "error" in log.lower():
            pytest.fail(f"ngspice failed on {deck}:\n{log}")
        if not (noise.is_file() and sparam.is_file()):
            pytest.fail(f"ngspice wrote no output for {deck}:\n{log}")
        results[key] = (noise, sparam)
        return results[key]

    return run


def run_te(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=30)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    values = {}
    for line in completed.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(completed, *words):
    assert completed.returncode != 0
    assert completed.stdout == ""
    message = completed.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message


def tank_temperature(frequency, series_temperature, shunt_temperature):
    # Open-circuit noise of each resistor over the real part of the port impedance.
    omega = 2 * math.pi * frequency
    series = 20 + 1j * omega * 10e-9 + 1 / (1j * omega * 1e-12)
    shunt = 50
    total = series + shunt
    impedance = series * shunt / total
    weighted = (series_temperature * 20 * abs(shunt / total) ** 2
                + shunt_temperature * 50 * abs(series / total) ** 2)
    return weighted / impedance.real


def copy_with(source, target, edit):
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(edit(lines)))
    return target


# KNOWN ANSWERS

@pytest.mark.parametrize("resistance", [50, 120])
@pytest.mark.parametrize("temperature", [COLD, HOT])
def test_resistor_gives_own_temperature(simulate, resistance, temperature):
    noise, sparam = simulate("te_resistor.sp", rdut=resistance, tdut=temperature)
    values = figures(run_te(noise, sparam))

    assert values["te_max_k"] == pytest.approx(temperature, rel=TOLERANCE)
    assert values["te_1g4_k"] == pytest.approx(temperature, rel=TOLERANCE)


def test_resistor_noise_follows_dtemp(simulate):
    noise, _ = simulate("te_resistor.sp", rdut=120, tdut=COLD)
    density = float(noise.read_text().split()[1])
    expected = math.sqrt(4 * BOLTZMANN * COLD * 120) * 50 / (120 + 50)

    assert density == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("pad, termination", [(COLD, HOT), (HOT, COLD)])
def test_pad_gives_mean_temperature(simulate, pad, termination):
    noise, sparam = simulate("te_pad.sp", t1=pad, t2=termination)
    values = figures(run_te(noise, sparam))

    assert values["te_max_k"] == pytest.approx((pad + termination) / 2, rel=TOLERANCE)
    assert values["te_1g4_k"] == pytest.approx((pad + termination) / 2, rel=TOLERANCE)


@pytest.mark.parametrize("series, shunt", [(HOT, COLD), (COLD, HOT)])
def test_te_max_takes_worst_band_edge(simulate, series, shunt):
    noise, sparam = simulate("te_tank.sp", t1=series, t2=shunt)
    values = figures(run_te(noise, sparam))

    edges = [tank_temperature(frequency, series, shunt) for frequency in (1.35e9, 1.45e9)]
    assert abs(edges[0] - edges[1]) > 20
    assert values["te_max_k"] == pytest.approx(max(edges), rel=TOLERANCE)
    assert values["te_1g4_k"] == pytest.approx(tank_temperature(1.4e9, series, shunt), rel=TOLERANCE)


def test_band_and_spot_options(simulate):
    noise, sparam = simulate("te_tank.sp", t1=HOT, t2=COLD)
    values = figures(run_te(noise, sparam, "--band", 1.3e9, 1.32e9, "--at", 1.305e9))

    assert values["te_max_k"] == pytest.approx(tank_temperature(1.32e9, HOT, COLD), rel=TOLERANCE)
    assert values["te_1g4_k"] == pytest.approx(tank_temperature(1.305e9, HOT, COLD), rel=TOLERANCE)


def test_z0_scales_temperature(simulate):
    noise, sparam = simulate("te_resistor.sp", rdut=50, tdut=HOT)
    values = figures(run_te(noise, sparam, "--z0", 100))

    assert values["te_1g4_k"] == pytest.approx(HOT / 2, rel=TOLERANCE)


# PHYSICAL TEMPERATURE

@pytest.mark.parametrize("temperature", [COLD, HOT])
def test_resistor_at_physical_temperature_has_no_difference(simulate, temperature):
    noise, sparam = simulate("te_resistor.sp", rdut=50, tdut=temperature)
    values = figures(run_te(noise, sparam, "--name", "ambient", "--physical", temperature - 273.15))

    assert set(values) == {"ambient_te_max_k", "ambient_te_1g4_k", "ambient_te_difference_k"}
    assert abs(values["ambient_te_difference_k"]) < TOLERANCE * temperature


@pytest.mark.parametrize("resistor, physical", [(HOT, COLD), (COLD, HOT)])
def test_difference_keeps_its_sign(simulate, resistor, physical):
    noise, sparam = simulate("te_resistor.sp", rdut=120, tdut=resistor)
    values = figures(run_te(noise, sparam, "--physical", physical - 273.15))

    assert values["te_difference_k"] == pytest.approx(resistor - physical, rel=TOLERANCE)


@pytest.mark.parametrize("series, shunt", [(HOT, COLD), (COLD, HOT)])
def test_difference_takes_farthest_band_point(simulate, series, shunt):
    noise, sparam = simulate("te_tank.sp", t1=series, t2=shunt)
    edges = [tank_temperature(frequency, series, shunt) for frequency in (1.35e9, 1.45e9)]
    physical = min(edges) + 0.25 * (max(edges) - min(edges))
    values = figures(run_te(noise, sparam, "--physical", physical - 273.15))

    assert values["te_difference_k"] == pytest.approx(max(edges) - physical, rel=TOLERANCE)


@pytest.mark.parametrize("option", [["--physical", "warm"], ["--physical", "-300"], ["--name", "cold load"]])
def test_bad_physical_options_fail(good, option):
    completed = run_te(*good, *option)

    assert completed.returncode != 0
    assert completed.stdout == ""


# SPREAD

@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_two_resistors(simulate, order):
    pairs = [simulate("te_resistor.sp", rdut=120, tdut=temperature) for temperature in (COLD, HOT)]
    files = [path for pair in pairs[::order] for path in pair]
    values = figures(run_te("--spread", *files))

    assert values == pytest.approx({"te_spread_k": HOT - COLD}, rel=TOLERANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_worst_frequency(simulate, order):
    pairs = [simulate("te_tank.sp", t1=HOT, t2=COLD), simulate("te_tank.sp", t1=COLD, t2=HOT)]
    files = [path for pair in pairs[::order] for path in pair]
    values = figures(run_te("--spread", *files))

    def difference(frequency):
        return abs(tank_temperature(frequency, HOT, COLD) - tank_temperature(frequency, COLD, HOT))

    expected = max(difference(1.35e9 + step * 1e7) for step in range(11))
    assert difference(1.35e9) != pytest.approx(difference(1.45e9), rel=0.1)
    assert values["te_spread_k"] == pytest.approx(expected, rel=TOLERANCE)


def test_spread_of_three_pairs(simulate):
    files = [*simulate("te_resistor.sp", rdut=50, tdut=HOT),
             *simulate("te_pad.sp", t1=COLD, t2=HOT),
             *simulate("te_resistor.sp", rdut=120, tdut=COLD)]
    values = figures(run_te("--spread", *files))

    assert values["te_spread_k"] == pytest.approx(HOT - COLD, rel=TOLERANCE)


# FAULTS

@pytest.fixture
def good(simulate):
    return simulate("te_resistor.sp", rdut=120, tdut=COLD)


def faulty_pair(good, tmp_path, which, edit):
    noise, sparam = good
    if which == "noise":
        return copy_with(noise, tmp_path / "bad_noise.txt", edit), sparam
    return noise, copy_with(sparam, tmp_path / "bad_sparam.txt", edit)


def drop_column(lines):
    lines[3] = " ".join(lines[3].split()[:-1]) + "\n"
    return lines


def non_number(lines):
    fields = lines[5].split()
    fields[1] = "1.0e-1O"
    lines[5] = " ".join(fields) + "\n"
    return lines


@pytest.mark.parametrize("which", ["noise", "sparam"])
def test_missing_file_fails(good, tmp_path, which):
    noise, sparam = good
    missing = tmp_path / "missing.txt"
    pair = (missing, sparam) if which == "noise" else (noise, missing)

    assert_fails(run_te(*pair), str(missing), "not found")


@pytest.mark.parametrize("which", ["noise", "sparam"])
def test_empty_file_fails(good, tmp_path, which):
    noise, sparam = faulty_pair(good, tmp_path, which, lambda lines: [])

    assert_fails(run_te(noise, sparam), "bad_", "empty")


@pytest.mark.parametrize("which", ["noise", "sparam"])
def test_wrong_column_count_fails(good, tmp_path, which):
    noise, sparam = faulty_pair(good, tmp_path, which, drop_column)

    assert_fails(run_te(noise, sparam), "bad_", "line 4", "columns")


@pytest.mark.parametrize("which", ["noise", "sparam"])
def test_non_number_fails(good, tmp_path, which):
    noise, sparam = faulty_pair(good, tmp_path, which, non_number)

    assert_fails(run_te(noise, sparam), "bad_", "line 6", "non-number")


def test_different_grids_fail(good, tmp_path):
    noise, sparam = faulty_pair(good, tmp_path, "sparam", lambda lines: lines[:-1])

    assert_fails(run_te(noise, sparam), "bad_sparam.txt", "grid differs")


def test_spread_with_different_grids_fails(good, simulate, tmp_path):
    noise, sparam = good
    short_noise = copy_with(noise, tmp_path / "short_noise.txt", lambda lines: lines[1:])
    short_sparam = copy_with(sparam, tmp_path / "short_sparam.txt", lambda lines: lines[1:])

    assert_fails(run_te("--spread", noise, sparam, short_noise, short_sparam),
                 "short_noise.txt", "grid differs")


def test_single_point_band_fails(good):
    assert_fails(run_te(*good, "--band", 1.395e9, 1.405e9), "1 grid points in the band")


def test_spot_outside_grid_fails(good):
    assert_fails(run_te(*good, "--at", 1.6e9), "outside the grid")


def test_unit_reflection_fails(good, tmp_path):
    def reflect(lines):
        lines[10] = lines[10].split()[0] + " 0.6 -0.8\n"
        return lines

    noise, sparam = faulty_pair(good, tmp_path, "sparam", reflect)

    assert_fails(run_te(noise, sparam), "bad_sparam.txt", "|S11| = 1")


@pytest.mark.parametrize("value, word", [("-2.1e-10", "negative"), ("nan", "NaN")])
def test_bad_noise_value_fails(good, tmp_path, value, word):
    def replace(lines):
        lines[7] = lines[7].split()[0] + f" {value}\n"
        return lines

    noise, sparam = faulty_pair(good, tmp_path, "noise", replace)

    assert_fails(run_te(noise, sparam), "bad_noise.txt", word)


def test_wrong_file_count_fails(good):
    noise, sparam = good

    assert run_te(noise).returncode != 0
    completed = run_te("--spread", noise, sparam)
    assert completed.returncode != 0
    assert completed.stdout == ""
