#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "crossings"))

import acl_te  # noqa: E402
import edge_margins  # noqa: E402

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
CODES = range(16)
WAVES = ("cold", "pre", "clk_cmp", "hi", "lo", "gate", "rep", "busy", "pass")


class PlotInputError(Exception):
    pass


# READING

def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotInputError(f"{folder} not found")
    return folder


def read_columns(path, columns):
    try:
        return acl_te.read_table(path, columns)
    except acl_te.InputFault as fault:
        raise PlotInputError(str(fault)) from None


def te_curves(run, corner):
    folder = corner_folder(run, "rf", corner)
    curves = {}
    for state, suffix in (("cold", ""), ("ambient", "_ambient")):
        noise = folder / f"te_noise{suffix}.dat"
        sparam = folder / f"te_s11{suffix}.dat"
        try:
            frequency, temperature = acl_te.available_temperature(noise, sparam, 50.0)
            _, s11 = acl_te.read_sparam(sparam)
        except acl_te.InputFault as fault:
            raise PlotInputError(str(fault)) from None
        curves[state] = (frequency, temperature, 20 * np.log10(np.abs(s11)))
    return curves


def stability_curves(run, corner):
    folder = corner_folder(run, "stability", corner)
    frequency = None
    mu = []
    gamma = []
    for code in CODES:
        table = read_columns(folder / f"stability_code_{code}.dat", 4)
        if not np.allclose(table[:, 0], table[:, 2], rtol=acl_te.GRID_RTOL, atol=0):
            raise PlotInputError(f"{folder}/stability_code_{code}.dat: the two frequency columns differ")
        if frequency is None:
            frequency = table[:, 0]
        elif not acl_te.same_grid(frequency, table[:, 0]):
            raise PlotInputError(f"{folder}/stability_code_{code}.dat: frequency grid differs from code 0")
        mu.append(table[:, 1])
        gamma.append(table[:, 3])
    return frequency, np.min(mu, axis=0), np.max(gamma, axis=0)


def edge_samples(run, corner):
    try:
        corners = edge_margins.read_run(run)
    except edge_margins.MarginError as error:
        raise PlotInputError(str(error)) from None
    if corner not in corners:
        raise PlotInputError(f"{run}: no edges samples at {corner}")
    return corners[corner]


def selftest_waves(run, corner):
    table = read_columns(corner_folder(run, "selftest", corner) / "selftest_waves.dat", 2 * len(WAVES))
    time = table[:, 0]
    for index in range(1, len(WAVES)):
        if not np.array_equal(time, table[:, 2 * index]):
            raise PlotInputError(f"selftest_waves.dat: time column of {WAVES[index]} differs")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(WAVES)}


# PLOTS

def plot_te(pyplot, run, label, out):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, temperature, _ = te_curves(run, corner)["cold"]
        axes.plot(frequency / 1e9, temperature, label=corner)
    axes.axhline(210, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Te, cold state (K)")
    axes.set_ylim(0, 230)
    axes.set_title(f"Te at the trim code found, extracted core and window ({label})", fontsize=9)
    axes.legend(fontsize=8, ncol=5, loc="lower center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "te_band.png", dpi=100)


def plot_s11(pyplot, run, label, out):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        curves = te_curves(run, corner)
        line, = axes.plot(curves["cold"][0] / 1e9, curves["cold"][2], label=f"{corner} cold")
        axes.plot(curves["ambient"][0] / 1e9, curves["ambient"][2], linestyle=":", color=line.get_color(),
                  label=f"{corner} ambient")
    axes.axhline(-12, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title(f"Input match of both states, extracted core and window ({label})", fontsize=9)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "s11_band.png", dpi=100)


def plot_stability(pyplot, run, label, out):
    figure, (mu_axes, gamma_axes) = pyplot.subplots(1, 2, figsize=(7.6, 3.4))
    for corner in CORNERS:
        frequency, mu, gamma = stability_curves(run, corner)
        mu_axes.semilogx(frequency / 1e9, mu, label=corner)
        gamma_axes.semilogx(frequency / 1e9, gamma, label=corner)
    for axes, name in ((mu_axes, "mu, least over codes 0 to 15"), (gamma_axes, "|Gamma_in|, most over codes")):
        axes.axhline(1, color="k", linestyle="--", linewidth=0.8)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(name, fontsize=8)
        axes.grid(alpha=0.3, which="both")
    mu_axes.legend(fontsize=7)
    figure.suptitle(f"Stability, extracted core and window ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "stability.png", dpi=100)


def plot_edges(pyplot, run, label, out):
    samples = edge_samples(run, "typ")
    index = np.arange(1, len(samples) + 1)
    figure, (edge_axes, margin_axes) = pyplot.subplots(1, 2, figsize=(7.6, 3.4))
    for name, marker in (("edge_high_pct", "^"), ("rep_error_pct", "o"), ("edge_low_pct", "v")):
        edge_axes.plot(index, [sample[name] for sample in samples], marker, label=name.replace("_pct", ""))
    for bound in (7, 23, -7, -23):
        edge_axes.axhline(bound, color="k", linestyle="--", linewidth=0.6)
    edge_axes.set_xlabel("mismatch sample")
    edge_axes.set_ylabel("% of I_T")
    edge_axes.legend(fontsize=7, loc="upper right", bbox_to_anchor=(1.0, 0.92))
    for name, marker in (("margin_high_pct", "^"), ("margin_low_pct", "v")):
        margin_axes.plot(index, [sample[name] for sample in samples], marker, label=name.replace("_pct", ""))
    margin_axes.axhline(0, color="k", linewidth=0.8)
    margin_axes.set_xlabel("mismatch sample")
    margin_axes.set_ylabel("self-test margin (%)")
    margin_axes.set_ylim(bottom=-2)
    margin_axes.legend(fontsize=7, loc="lower right")
    for axes in (edge_axes, margin_axes):
        axes.grid(alpha=0.3)
    figure.suptitle(f"Window edges and self-test margins, typ, {len(samples)} samples ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "edges.png", dpi=100)


def plot_selftest(pyplot, run, label, out):
    time, waves = selftest_waves(run, "typ")
    logic = ("busy", "cold", "pre", "clk_cmp", "hi", "lo", "pass")
    figure, (logic_axes, analog_axes) = pyplot.subplots(2, 1, figsize=(7.6, 4.6), sharex=True,
                                                         gridspec_kw={"height_ratios": [2, 1]})
    for offset, name in enumerate(reversed(logic)):
        logic_axes.plot(time * 1e6, waves[name] / 1.2 * 0.8 + 1.2 * offset, linewidth=0.8)
    logic_axes.set_yticks([1.2 * offset + 0.4 for offset in range(len(logic))], list(reversed(logic)))
    analog_axes.plot(time * 1e6, waves["gate"], label="gate")
    analog_axes.plot(time * 1e6, waves["rep"], label="rep")
    analog_axes.set_ylabel("V")
    analog_axes.set_xlabel("time (us)")
    analog_axes.legend(fontsize=7)
    analog_axes.grid(alpha=0.3)
    figure.suptitle(f"Self-test from mode = 0 at code 8, typ, extracted core and window ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "selftest.png", dpi=100)


PLOTS = (plot_te, plot_s11, plot_stability, plot_edges, plot_selftest)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the output folder of a signoff run.")
    parser.add_argument("run", help="the run's folder, such as build/signoff/arl_cold_load")
    parser.add_argument("--label", required=True, help="the run that made the files, printed in each title")
    parser.add_argument("--out", default="doc/plots", help="folder of the PNG files")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in PLOTS:
            plot(pyplot, arguments.run, arguments.label, out)
            pyplot.close("all")
    except PlotInputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
