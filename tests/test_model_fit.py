import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitFault  # noqa: E402

KELVIN = 273.15

TRUTH = dict(
    temp_fit_c=27.0, vdd_fit_v=1.2, ibias_fit_ua=50.0,
    core_ma=7.5, core_per_v=0.11,
    te_cold_k=73.0, te_per_x_k=-12.0, te_per_x2_k=11.0, te_per_v_k=-4.0,
    gamma_cold=0.016, gamma_per_x=-0.05, gamma_per_x2=0.35, gamma_per_v=0.0015,
    te_amb_excess_k=0.9, gamma_amb=0.026,
    idd_fixed_ma=1.3, idd_trim_ma=7.7, idd_per_v=0.1, idd_amb_ma=0.94, idd_amb_trim_ma=0.58, idd_amb_per_v=0.17,
    rep_gain=0.995, rep_amb=3e-6,
    tau_ns=500.0, tau_pre_ns=50.0, tau_amb_ns=20.0,
)


# MODEL EQUATIONS, WRITTEN OUT AGAIN

def share(code):
    return (0.8 + 0.4 * code / 15) / (0.8 + 0.4 * 8 / 15)


def forward(p, code, vdd, temp_c, cold, ibias_ua=50.0):
    bias = ibias_ua / p["ibias_fit_ua"]
    dv = vdd - p["vdd_fit_v"]
    thermal = (temp_c + KELVIN) / (p["temp_fit_c"] + KELVIN)
    x = bias * share(code) * (1 + p["core_per_v"] * dv) - 1
    if cold:
        return dict(
            core_ma=p["core_ma"] * (1 + x),
            te_k=thermal * (p["te_cold_k"] + p["te_per_x_k"] * x + p["te_per_x2_k"] * x * x + p["te_per_v_k"] * dv),
            gamma_in=p["gamma_cold"] + p["gamma_per_x"] * x + p["gamma_per_x2"] * x * x + p["gamma_per_v"] * dv,
            idd_ma=bias * (p["idd_fixed_ma"] + p["idd_trim_ma"] * share(code)) * (1 + p["idd_per_v"] * dv),
            rep_ratio=p["rep_gain"] * share(code))
    return dict(
        core_ma=0.0,
        te_k=temp_c + KELVIN + thermal * p["te_amb_excess_k"],
        gamma_in=p["gamma_amb"],
        idd_ma=bias * (p["idd_amb_ma"] + p["idd_amb_trim_ma"] * (share(code) - 1)) * (1 + p["idd_amb_per_v"] * dv),
        rep_ratio=p["rep_amb"])


def synthetic(p):
    cold = []
    for code, vdd in [(0, 1.2), (4, 1.2), (8, 1.2), (12, 1.2), (15, 1.2), (0, 1.32), (8, 1.32), (15, 1.32)]:
        point = forward(p, code, vdd, p["temp_fit_c"], cold=True)
        point.update(code=code, vdd_v=vdd)
        cold.append(point)
    supply = []
    for code, vdd in [(0, 1.2), (8, 1.2), (15, 1.2), (8, 1.08), (8, 1.32)]:
        for state in (True, False):
            supply.append(dict(code=code, vdd_v=vdd, cold=state,
                               idd_ma=forward(p, code, vdd, p["temp_fit_c"], state)["idd_ma"]))
    return cold, forward(p, 8, 1.2, p["temp_fit_c"], cold=False), supply


def fit_truth(truth):
    cold, ambient, supply = synthetic(truth)
    return model_fit.fit(cold, ambient, supply, truth["temp_fit_c"], truth["vdd_fit_v"], truth["ibias_fit_ua"],
                         truth["tau_ns"], truth["tau_pre_ns"], truth["tau_amb_ns"])


# FIT

def test_fit_returns_known_parameters():
    parameters, residuals = fit_truth(TRUTH)
    for name in model_fit.PARAMETER_NAMES:
        assert parameters[name] == pytest.approx(TRUTH[name], rel=1e-6, abs=1e-9), name
    assert residuals["fit_te_residual_k"] < 1e-6


def test_fit_follows_signs():
    flipped = dict(TRUTH, te_per_x_k=12.0, te_per_v_k=4.0, gamma_per_x=0.05, core_per_v=-0.11)
    parameters, _ = fit_truth(flipped)
    for name in ("te_per_x_k", "te_per_v_k", "gamma_per_x", "core_per_v"):
        assert parameters[name] == pytest.approx(flipped[name], rel=1e-6), name


def test_fit_residual_shows_a_broken_trim_law():
    cold, ambient, supply = synthetic(TRUTH)
    cold[0]["te_k"] += 100.0
    _, residuals = model_fit.fit(cold, ambient, supply, 27.0, 1.2, 50.0, 500.0, 50.0, 20.0)
    assert residuals["fit_te_residual_k"] > 20


def test_fit_needs_the_anchor_and_a_second_supply():
    cold, ambient, supply = synthetic(TRUTH)
    with pytest.raises(FitFault):
        model_fit.fit([point for point in cold if point["code"] != 8 or point["vdd_v"] != 1.2],
                      ambient, supply, 27.0, 1.2, 50.0, 500.0, 50.0, 20.0)
    with pytest.raises(FitFault):
        model_fit.fit([point for point in cold if point["vdd_v"] == 1.2], ambient, supply,
                      27.0, 1.2, 50.0, 500.0, 50.0, 20.0)


# The ambient current has its own trimmed part and slope in the truth, so a fit that borrowed the cold
# state's would miss both.
def test_fit_keeps_the_supply_laws_of_the_states_apart():
    parameters, residuals = fit_truth(TRUTH)
    assert parameters["idd_amb_trim_ma"] == pytest.approx(0.58, rel=1e-6)
    assert parameters["idd_amb_per_v"] == pytest.approx(0.17, rel=1e-6)
    assert parameters["idd_per_v"] == pytest.approx(0.1, rel=1e-6)
    assert residuals["fit_idd_residual_pct"] < 1e-6


def test_fit_residual_shows_a_stray_supply_current():
    cold, ambient, supply = synthetic(TRUTH)
    stray = next(point for point in supply if not point["cold"] and point["code"] == 0)
    stray["idd_ma"] += 0.05
    _, residuals = model_fit.fit(cold, ambient, supply, 27.0, 1.2, 50.0, 500.0, 50.0, 20.0)
    assert residuals["fit_idd_residual_pct"] > 1


def test_fit_needs_the_supply_points_of_both_states():
    cold, ambient, supply = synthetic(TRUTH)
    for missing in (True, False):
        with pytest.raises(FitFault, match="cold" if missing else "ambient"):
            model_fit.fit(cold, ambient, [point for point in supply if point["cold"] != missing],
                          27.0, 1.2, 50.0, 500.0, 50.0, 20.0)
    flat = [point for point in supply if point["vdd_v"] == 1.2]
    with pytest.raises(FitFault, match="another supply"):
        model_fit.fit(cold, ambient, flat, 27.0, 1.2, 50.0, 500.0, 50.0, 20.0)
    supply[0]["idd_ma"] = float("nan")
    with pytest.raises(FitFault, match="not positive"):
        model_fit.fit(cold, ambient, supply, 27.0, 1.2, 50.0, 500.0, 50.0, 20.0)


# SETTLING

@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.2, 0.3)])
def test_time_constant_of_a_known_step(initial, final):
    times = np.arange(0, 5000, 1.0)
    values = np.where(times <= 20, initial, final + (initial - final) * np.exp(-(times - 20) / 400.0))
    assert model_fit.time_constant(times, values, 20.0) == pytest.approx(400.0, rel=0.01)
    assert model_fit.time_constant(times, values, 20.0, residual=math.exp(-1)) == pytest.approx(400.0, rel=0.01)


def test_time_constant_refuses_an_unsettled_step():
    times = np.arange(0, 1000, 1.0)
    values = np.where(times <= 20, 0.0, 1 - np.exp(-(times - 20) / 400.0))
    with pytest.raises(FitFault):
        model_fit.time_constant(times, values, 20.0)


def test_time_constant_refuses_a_flat_or_garbled_trace():
    times = np.arange(0, 1000, 1.0)
    with pytest.raises(FitFault):
        model_fit.time_constant(times, np.zeros_like(times), 20.0)
    with pytest.raises(FitFault):
        model_fit.time_constant(times, np.full_like(times, np.nan), 20.0)


# SUPPLY-CURRENT WINDOW

def test_window_mean_of_a_known_ramp():
    times = np.arange(0, 102, 1.5)
    values = 9.0 + 0.0002 * times  # the window ends fall between points
    assert model_fit.window_mean(times, values, 80.0, 100.0) == pytest.approx(9.018, rel=1e-9)
    assert model_fit.window_mean(times, -values, 80.0, 100.0) == pytest.approx(-9.018, rel=1e-9)


def test_window_mean_refuses_an_unsettled_current():
    times = np.arange(0, 101, 1.0)
    values = 0.9 - 0.05 * np.exp(-(times - 22) / 30.0)
    with pytest.raises(FitFault, match="settled"):
        model_fit.window_mean(times, values, 80.0, 100.0)
    assert model_fit.window_mean(times, values, 80.0, 100.0, settled=1e-2) == pytest.approx(0.9, rel=1e-2)


@pytest.mark.parametrize("times, values, start, stop, message", [
    (np.arange(0, 90.0, 1.0), np.ones(90), 80.0, 100.0, "inside"),
    (np.arange(0, 101, 1.0), np.ones(101), 100.0, 80.0, "inside"),
    (np.array([0.0, 79.0, 90.0, 101.0]), np.ones(4), 80.0, 100.0, "fewer than 3"),
    (np.arange(0, 101, 1.0), np.where(np.arange(101) == 90, np.nan, 1.0), 80.0, 100.0, "non-finite"),
    (np.arange(0, 101, 1.0)[::-1], np.ones(101), 80.0, 100.0, "does not increase"),
])
def test_window_mean_refuses_a_garbled_waveform(times, values, start, stop, message):
    with pytest.raises(FitFault, match=message):
        model_fit.window_mean(times, values, start, stop)


# FIGURES AND PARAMETER FILES

def test_read_figures_needs_whole_lines():
    names = ["fit_c8_v1200_core_ma", "fit_c8_v1200_idd_ma", "fit_c8_v1200_rep_ratio"]
    with pytest.raises(FitFault, match="idd_ma"):
        model_fit.read_figures((CASES / "model_log_split.txt").read_text(), names, "split")
    with pytest.raises(FitFault, match="idd_ma"):
        model_fit.read_figures((CASES / "model_log_nan.txt").read_text(), names, "nan")
    with pytest.raises(FitFault, match="twice"):
        model_fit.read_figures("a = 1\na = 2\n", ["a"], "twice")


# COMPARISON

def states(te, idd_cold, idd_ambient, ratio_cold, hi=0, lo=0):
    return dict(cold=dict(te_k=te, gamma_in=0.02, idd_ma=idd_cold, rep_ratio=ratio_cold, hi=hi, lo=0),
                ambient=dict(te_k=301.0, gamma_in=0.03, idd_ma=idd_ambient, rep_ratio=0.0, hi=0, lo=lo))


def test_compare_takes_the_worse_state_in_either_order():
    transistor = states(72.0, 10.0, 1.0, 1.0, lo=1)
    cold_worse = model_fit.compare(states(75.0, 11.0, 1.02, 1.0, lo=1), transistor)
    ambient_worse = model_fit.compare(states(69.0, 10.2, 1.1, 1.0, lo=1), transistor)
    assert cold_worse["te_error_k"] == pytest.approx(3.0)
    assert ambient_worse["te_error_k"] == pytest.approx(3.0)
    assert cold_worse["idd_error_pct"] == pytest.approx(10.0)
    assert ambient_worse["idd_error_pct"] == pytest.approx(10.0)
    assert cold_worse["flag_errors"] == 0


def test_compare_counts_flags():
    transistor = states(72.0, 10.0, 1.0, 1.2, hi=1, lo=1)
    assert model_fit.compare(states(72.0, 10.0, 1.0, 1.2, hi=0, lo=0), transistor)["flag_errors"] == 2
    assert model_fit.flags(1.2) == dict(hi=1, lo=0)
    assert model_fit.flags(0.8) == dict(hi=0, lo=1)


def test_compare_fails_without_a_state():
    with pytest.raises(FitFault):
        model_fit.compare(dict(cold=states(1, 1, 1, 1)["cold"]), states(1, 1, 1, 1))


# BENCH PARTS

def test_supplies_stay_in_range_and_apart():
    for vdd in (1.08, 1.2, 1.32):
        fit, test = model_bench.supplies(vdd)
        assert vdd in fit and 1.08 in fit and 1.32 in fit
        assert 1.08 < test < 1.32 and test not in fit


def test_bench_fails_without_signoff_settings():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT,
                               env=environment, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


# MODEL IN ICARUS

@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, the model cannot run")


def truth_file(tmp_path):
    path = tmp_path / "acl_model.params"
    model_fit.write_parameters(path, TRUTH, "tests/test_model_fit.py")
    return path


# The model reads the written file, so this is also the round trip of write_parameters.
@pytest.mark.parametrize("code, vdd, temp_c", [(10, 1.26, 27.0), (3, 1.1, 70.0)])
def test_model_follows_its_equations(tmp_path, icarus, code, vdd, temp_c):
    model = model_bench.run_model(tmp_path, truth_file(tmp_path), code, vdd, temp_c, 20000)
    for state, cold in (("cold", True), ("ambient", False)):
        expected = forward(TRUTH, code, vdd, temp_c, cold)
        for name in ("te_k", "gamma_in", "idd_ma", "rep_ratio"):
            assert model[state][name] == pytest.approx(expected[name], rel=1e-5, abs=1e-7), (state, name)
        assert model[state]["hi"] == model_fit.flags(expected["rep_ratio"])["hi"]
        assert model[state]["lo"] == model_fit.flags(expected["rep_ratio"])["lo"]


def test_model_flags_at_the_trim_ends(tmp_path, icarus):
    params = truth_file(tmp_path)
    low = model_bench.run_model(tmp_path, params, 0, 1.2, 27.0, 20000)
    high = model_bench.run_model(tmp_path, params, 15, 1.2, 27.0, 20000)
    assert (low["cold"]["hi"], low["cold"]["lo"]) == (0, 1)
    assert (high["cold"]["hi"], high["cold"]["lo"]) == (1, 0)
    assert (low["ambient"]["hi"], low["ambient"]["lo"]) == (0, 1)


# The model's own checks of a parameter file are tested in test_acl_model.py. Here the bench must stop on them.
def test_model_run_stops_on_a_garbled_parameter_file(tmp_path, icarus):
    params = truth_file(tmp_path)
    params.write_text(params.read_text().replace("\ntau_ns ", "\ntau_ns x"))
    with pytest.raises(model_bench.BenchFault, match="FATAL"):
        model_bench.run_model(tmp_path, params, 8, 1.2, 27.0, 20000)


def test_model_stops_without_a_parameter_file(tmp_path, icarus):
    with pytest.raises(model_bench.BenchFault):
        model_bench.run_model(tmp_path, tmp_path / "none.params", 8, 1.2, 27.0, 20000)
