import math
import os

# One BLAS thread, as the bench shares its cores with simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

KELVIN = 273.15
CODE_TARGET = 8
EDGE_LOW = 0.85
EDGE_HIGH = 1.15

# The order of acl_model's own list. Every name is written and read exactly once.
PARAMETER_NAMES = [
    "temp_fit_c", "vdd_fit_v", "ibias_fit_ua",
    "core_ma", "core_per_v",
    "te_cold_k", "te_per_x_k", "te_per_x2_k", "te_per_v_k",
    "gamma_cold", "gamma_per_x", "gamma_per_x2", "gamma_per_v",
    "te_amb_excess_k", "gamma_amb",
    "idd_fixed_ma", "idd_trim_ma", "idd_per_v", "idd_amb_ma", "idd_amb_trim_ma", "idd_amb_per_v",
    "rep_gain", "rep_amb",
    "tau_ns", "tau_pre_ns", "tau_amb_ns",
]

STATE_FIGURES = ["core_ma", "rep_ratio", "te_k", "gamma_in"]
SETTLED = 1e-3  # largest difference of the two halves of a supply-current window, as a share of its mean


class FitFault(Exception):
    pass


def trim_share(code):
    return 0.8 + 0.4 * code / 15.0


# FIGURES FROM A LOG

def read_figures(text, names, source):
    """Return the value of every `name = number` line for the names asked, each of which must appear once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise FitFault(f"{source}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FitFault(f"{source}: {name} is not a number: {value.strip()!r}")
        if not math.isfinite(number):
            raise FitFault(f"{source}: {name} is {value.strip()}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FitFault(f"{source}: missing {', '.join(missing)}")
    return found


# PARAMETER FILE

def write_parameters(path, parameters, generator):
    lines = [f"# acl_model parameters, written by {generator}"]
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if not math.isfinite(value):
            raise FitFault(f"{name} is {value}, the fit failed")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# FIT

def least_squares(matrix, values, what):
    matrix = np.asarray(matrix, dtype=float)
    values = np.asarray(values, dtype=float)
    if matrix.shape[0] < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitFault(f"{what}: {matrix.shape[0]} points do not determine {matrix.shape[1]} coefficients")
    solution, _, _, _ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return solution, float(np.max(np.abs(residual)))


def supply_law(points, vdd_v, state):
    """Fixed and trimmed parts of the supply current at vdd_v, the trimmed part taken at code 8, and its
    relative slope with the supply, from points (dicts with code, vdd_v and idd_ma) of one state. Returns
    them with the largest relative residual."""
    dv = np.array([point["vdd_v"] - vdd_v for point in points])
    share = np.array([trim_share(point["code"]) / trim_share(CODE_TARGET) for point in points])
    idd = np.array([point["idd_ma"] for point in points])
    flat = np.abs(dv) <= 1e-6
    if len({point["code"] for point, at in zip(points, flat) if at}) < 2 or flat.all():
        raise FitFault(f"the {state} supply current needs two codes at {vdd_v} V and a point at another supply")
    (fixed, trim), _ = least_squares(np.column_stack([np.ones(flat.sum()), share[flat]]), idd[flat],
                                     f"{state} idd")
    base = fixed + trim * share
    (per_v,), _ = least_squares((base * dv)[~flat, None], (idd - base)[~flat], f"{state} idd_per_v")
    residual = float(np.max(np.abs(base * (1 + per_v * dv) - idd) / idd))
    return fixed, trim, per_v, residual


def fit(cold, ambient, supply, temp_c, vdd_v, ibias_ua, tau_ns, tau_pre_ns, tau_amb_ns):
    """Fit acl_model's parameters to cold-state points (dicts with code, vdd_v and STATE_FIGURES, all at the
    fit's bench current), one ambient point at code 8 and vdd_v, and supply-current points (dicts with code,
    vdd_v, cold and idd_ma). Returns the parameters and the largest residual of each fitted figure at the
    points."""
    if len(cold) < 5:
        raise FitFault(f"{len(cold)} cold points, the fit needs at least 5")
    anchor = [point for point in cold if point["code"] == CODE_TARGET and abs(point["vdd_v"] - vdd_v) < 1e-6]
    if len(anchor) != 1:
        raise FitFault(f"the fit needs exactly one cold point at code {CODE_TARGET} and {vdd_v} V")
    anchor = anchor[0]
    if not (tau_ns > 0 and tau_pre_ns > 0 and tau_amb_ns > 0):
        raise FitFault("the settling time constants must be positive")

    dv = np.array([point["vdd_v"] - vdd_v for point in cold])
    share = np.array([trim_share(point["code"]) / trim_share(CODE_TARGET) for point in cold])
    figure = {name: np.array([point[name] for point in cold]) for name in STATE_FIGURES}
    supplied = np.abs(dv) > 1e-6
    if not supplied.any():
        raise FitFault("no cold point away from the fit's supply")

    # core current and the model's own offset x
    core_ma = anchor["core_ma"]
    if core_ma <= 0:
        raise FitFault(f"the core current at code {CODE_TARGET} is {core_ma} mA")
    (core_per_v,), core_residual = least_squares(
        (share * dv)[supplied, None], (figure["core_ma"] / core_ma - share)[supplied], "core_per_v")
    x = share * (1 + core_per_v * dv) - 1

    # Te and Gamma_in, quadratic in x and linear in the supply
    terms = np.column_stack([np.ones_like(x), x, x * x, dv])
    te, te_residual = least_squares(terms, figure["te_k"], "Te")
    gamma, gamma_residual = least_squares(terms, figure["gamma_in"], "Gamma_in")

    # supply current of each state, from its own points
    if any(not point["idd_ma"] > 0 for point in supply):
        raise FitFault("a supply current is not positive")
    idd_fixed, idd_trim, idd_per_v, cold_residual = supply_law(
        [point for point in supply if point["cold"]], vdd_v, "cold")
    amb_fixed, amb_trim, idd_amb_per_v, ambient_residual = supply_law(
        [point for point in supply if not point["cold"]], vdd_v, "ambient")
    idd_residual = max(cold_residual, ambient_residual)

    (rep_gain,), rep_residual = least_squares(share[:, None], figure["rep_ratio"], "rep_gain")

    parameters = dict(
        temp_fit_c=temp_c, vdd_fit_v=vdd_v, ibias_fit_ua=ibias_ua,
        core_ma=core_ma, core_per_v=core_per_v,
        te_cold_k=te[0], te_per_x_k=te[1], te_per_x2_k=te[2], te_per_v_k=te[3],
        gamma_cold=gamma[0], gamma_per_x=gamma[1], gamma_per_x2=gamma[2], gamma_per_v=gamma[3],
        te_amb_excess_k=ambient["te_k"] - (temp_c + KELVIN), gamma_amb=ambient["gamma_in"],
        idd_fixed_ma=idd_fixed, idd_trim_ma=idd_trim, idd_per_v=idd_per_v,
        idd_amb_ma=amb_fixed + amb_trim, idd_amb_trim_ma=amb_trim, idd_amb_per_v=idd_amb_per_v,
        rep_gain=rep_gain, rep_amb=ambient["rep_ratio"],
        tau_ns=tau_ns, tau_pre_ns=tau_pre_ns, tau_amb_ns=tau_amb_ns,
    )
    parameters = {name: float(value) for name, value in parameters.items()}
    residuals = dict(fit_te_residual_k=te_residual, fit_gamma_residual=gamma_residual,
                     fit_idd_residual_pct=100 * idd_residual, fit_rep_residual=rep_residual,
                     fit_core_residual=core_residual)
    return parameters, residuals


# SETTLING

def time_constant(times, values, start, residual=math.exp(-3)):
    """Time constant of a step response that begins at `start`: the last time the distance from the final
    value exceeds `residual` of the step, over -ln(residual). The final value is the mean of the last tenth,
    which must lie within 1% of the step of it."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 20:
        raise FitFault("the step response needs matching time and value columns of 20 or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise FitFault("the step response has a non-finite value or a time that does not increase")
    before = times <= start
    if not before.any():
        raise FitFault("the step response has no point before the step")
    initial = values[before][-1]
    tail = times >= times[0] + 0.9 * (times[-1] - times[0])
    final = float(np.mean(values[tail]))
    step = final - initial
    if step == 0:
        raise FitFault("the step response does not move")
    if np.max(np.abs(values[tail] - final)) > 0.01 * abs(step):
        raise FitFault("the step response has not settled by the end of the run")
    outside = np.nonzero(np.abs(values - final) > residual * abs(step))[0]
    outside = outside[times[outside] > start]
    if len(outside) == 0:
        raise FitFault("the step response settled within one time step")
    last = outside[-1]
    if last + 1 >= len(times):
        raise FitFault("the step response ends outside its residual")
    # linear interpolation to the crossing after the last point outside
    distance = np.abs(values - final) - residual * abs(step)
    fraction = distance[last] / (distance[last] - distance[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return (crossing - start) / -math.log(residual)


# SUPPLY CURRENT

def window_mean(times, values, start, stop, settled=SETTLED):
    """Mean of a waveform from start to stop by the trapezoidal rule, the waveform interpolated at both ends.
    The means of the two halves must agree within `settled` of the mean."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise FitFault("the waveform needs matching time and value columns")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise FitFault("the waveform has a non-finite value or a time that does not increase")
    if not (start < stop and times[0] <= start and stop <= times[-1]):
        raise FitFault(f"the window {start:g} to {stop:g} does not lie inside the waveform")
    if np.count_nonzero((times > start) & (times < stop)) < 3:
        raise FitFault(f"the waveform has fewer than 3 points inside {start:g} to {stop:g}")

    def mean(low, high):
        inside = (times > low) & (times < high)
        t = np.concatenate([[low], times[inside], [high]])
        v = np.concatenate([[np.interp(low, times, values)], values[inside], [np.interp(high, times, values)]])
        return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (high - low))

    middle = (start + stop) / 2
    whole, first, second = mean(start, stop), mean(start, middle), mean(middle, stop)
    if abs(second - first) > settled * abs(whole):
        raise FitFault(f"the waveform has not settled from {start:g} to {stop:g} "
                       f"(halves at {first:.6g} and {second:.6g})")
    return whole


# COMPARISON

def flags(ratio, ibias_ua=1.0):
    return dict(hi=int(ratio > EDGE_HIGH), lo=int(ratio < EDGE_LOW and ibias_ua > 0))


def compare(model, transistor):
    """Errors of the model against the transistors, each a dict of 'cold' and 'ambient' states with te_k,
    gamma_in, idd_ma, rep_ratio, hi and lo. The supply current and ratio errors are the worse state's."""
    for source, name in ((model, "model"), (transistor, "transistor")):
        for state in ("cold", "ambient"):
            if state not in source:
                raise FitFault(f"the {name} results lack the {state} state")
    cold_model, cold_transistor = model["cold"], transistor["cold"]
    errors = dict(
        te_error_k=abs(cold_model["te_k"] - cold_transistor["te_k"]),
        gamma_error=abs(cold_model["gamma_in"] - cold_transistor["gamma_in"]),
        ambient_te_error_k=abs(model["ambient"]["te_k"] - transistor["ambient"]["te_k"]),
        ambient_gamma_error=abs(model["ambient"]["gamma_in"] - transistor["ambient"]["gamma_in"]),
    )
    errors["idd_error_pct"] = max(
        100 * abs(model[state]["idd_ma"] / transistor[state]["idd_ma"] - 1) for state in ("cold", "ambient"))
    errors["rep_error_pct"] = max(
        100 * abs(model[state]["rep_ratio"] - transistor[state]["rep_ratio"]) for state in ("cold", "ambient"))
    errors["flag_errors"] = sum(
        int(model[state][flag] != transistor[state][flag]) for state in ("cold", "ambient") for flag in ("hi", "lo"))
    return errors
