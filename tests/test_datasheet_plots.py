import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402


# HELPERS

def write_stability(run, corner, mu_of_code, gamma_of_code):
    folder = run / "spec" / "stability" / corner
    folder.mkdir(parents=True)
    frequency = np.array([1e8, 1e9, 1e10])
    for code in datasheet_plots.CODES:
        rows = [f"{f:.8e} {mu_of_code(code, k):.8e} {f:.8e} {gamma_of_code(code, k):.8e}"
                for k, f in enumerate(frequency)]
        (folder / f"stability_code_{code}.dat").write_text("\n".join(rows) + "\n")
    return folder


# KNOWN ANSWERS

def test_stability_takes_least_mu_and_most_gamma(tmp_path):
    # code 3 has the least mu at the first point, code 12 at the last; gamma peaks at code 5
    def mu(code, k):
        return 1.5 - (0.4 if (code, k) in ((3, 0), (12, 2)) else 0.0)

    def gamma(code, k):
        return 0.5 + (0.3 if code == 5 else 0.0) + 0.01 * k

    write_stability(tmp_path, "typ", mu, gamma)
    frequency, least_mu, most_gamma = datasheet_plots.stability_curves(tmp_path, "typ")
    assert np.allclose(frequency, [1e8, 1e9, 1e10])
    assert np.allclose(least_mu, [1.1, 1.5, 1.1])
    assert np.allclose(most_gamma, [0.8, 0.81, 0.82])


def test_selftest_waves_by_name(tmp_path):
    folder = tmp_path / "spec" / "selftest" / "typ"
    folder.mkdir(parents=True)
    rows = []
    for t in (0.0, 1e-9, 2e-9):
        fields = []
        for index in range(len(datasheet_plots.WAVES)):
            fields += [f"{t:.6e}", f"{index + t * 1e9:.6e}"]
        rows.append(" ".join(fields))
    (folder / "selftest_waves.dat").write_text("\n".join(rows) + "\n")
    time, waves = datasheet_plots.selftest_waves(tmp_path, "typ")
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(waves["cold"], [0, 1, 2])
    assert np.allclose(waves["pass"], [8, 9, 10])


# BAD INPUTS

def test_missing_code_fails(tmp_path):
    folder = write_stability(tmp_path, "typ", lambda code, k: 1.2, lambda code, k: 0.5)
    (folder / "stability_code_7.dat").unlink()
    with pytest.raises(datasheet_plots.PlotInputError, match="stability_code_7"):
        datasheet_plots.stability_curves(tmp_path, "typ")


def test_garbled_code_fails(tmp_path):
    folder = write_stability(tmp_path, "typ", lambda code, k: 1.2, lambda code, k: 0.5)
    (folder / "stability_code_2.dat").write_text("1e8 1.2 1e8\n")
    with pytest.raises(datasheet_plots.PlotInputError, match="columns"):
        datasheet_plots.stability_curves(tmp_path, "typ")


def test_missing_corner_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotInputError, match="not found"):
        datasheet_plots.te_curves(tmp_path, "slow_hot")
