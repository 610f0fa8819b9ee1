#!/usr/bin/env python3
import argparse
import fnmatch
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from acl_te import (BOLTZMANN, GRID_RTOL, InputFault, available_temperature, read_sparam,  # noqa: E402
                    temperature_at)

REMAINDER_LIMIT_K = 1.0
SUM_RTOL = 1e-6

# CONTRIBUTORS
# Instance paths of the schematic top as the budget bench builds it. Every noisy device must match exactly one
# group, so a device added to a block stops the budget until it is placed here.
RF_PATH = "xdut.xrf."
CORE = RF_PATH + "xcore."
MATCH = RF_PATH + "xmatch."
GROUPS = [
    ("lg", "Lg", [MATCH + "xlg"]),
    ("ls", "Ls", [RF_PATH + "xls"]),
    ("llf_rs", "Llf with Rs", [MATCH + "xllf", MATCH + "xrs"]),
    ("cblk", "Cblk", [MATCH + "xcblk"]),
    ("cp", "Cp", [MATCH + "xcp"]),
    ("ramb_camb", "Ramb and Camb behind the open S2", [CORE + "xramb", CORE + "xcamb"]),
    ("s2", "S2", [CORE + "xs2"]),
    ("s1", "S1", [CORE + "xs1"]),
    ("mcore", "core (Mcore)", [CORE + "xmcore"]),
    ("cgs", "Cgs", [CORE + "xcgs"]),
    ("mcasc", "cascode (Mcasc)", [CORE + "xmcasc"]),
    ("rmid", "Rmid", [CORE + "xrmid"]),
    ("cmid", "Cmid", [CORE + "xcmid"]),
    ("drain_damping", "drain damping (Rdd, Cdd)", [CORE + "xrdd", CORE + "xcdd"]),
    ("rb", "Rb", [CORE + "xrb"]),
    ("rrep", "replica gate resistor (Rrep)", [CORE + "xrrep"]),
    ("precharge", "precharge gates (Spre)", [CORE + "xspre_bn", CORE + "xspre_bp", CORE + "xspre_rn",
                                             CORE + "xspre_rp"]),
    ("precharge_inverter", "precharge inverter (Mpre)", [CORE + "xmpre_n", CORE + "xmpre_p"]),
    ("mode_buffer", "mode buffer (Mi1 to Mi3, Rambf)", [CORE + "xmi[123][np]", CORE + "xrambf"]),
    ("load", "load (Rload, Cdec)", ["xdut.xload.xrload", "xdut.xload.xcdec"]),
    ("bias", "bias network", [CORE + name for name in (
        "xmb", "xmbc", "xmbias_diode", "xmbias_sink", "xmdac_cascode", "xmlad_cascode", "xmk[1-4]",
        "xml[1-9]", "xml1[0-9]", "xmota_tail", "xmota_rep", "xmota_ref", "xmota_load_ref", "xmota_load_rep",
        "xmpd", "xmpdc", "xmpo", "xmpoc", "xmrc", "xmref[1-9]", "xmref1[0-6]", "xmrep[1-9]", "xmrep1[0-6]",
        "xmrepc", "xms[1-4]",
        "xmt[np][0-3]", "xmu[0-4]", "xrc1", "xrc2", "xcbias", "xccas", "xcota", "xcref")]),
    ("window", "window (acl_window)", ["xdut.xwindow.*"]),
    ("sequencer", "sequencer (acl_seq)", ["xdut.xseq.*"]),
    ("bench", "bench pin resistors", ["rib", "rmode", "rt[0-3]", "rtemp"]),
]


# RAWFILE
def read_raw(path):
    """Names and points of an ngspice ASCII rawfile of one real plot."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise InputFault(path, "file not found")
    except (OSError, UnicodeDecodeError) as error:
        raise InputFault(path, f"cannot be read ({error})")

    header = {}
    index = 0
    while index < len(lines) and lines[index] not in ("Variables:", "Values:"):
        key, _, text = lines[index].partition(":")
        header[key.strip()] = text.strip()
        index += 1
    if header.get("Plotname") != "Noise Spectral Density Curves":
        raise InputFault(path, f"plot {header.get('Plotname')!r}, expected the noise density plot")
    if header.get("Flags") != "real":
        raise InputFault(path, f"flags {header.get('Flags')!r}, expected an ASCII rawfile of a real plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise InputFault(path, "no readable variable and point counts in the header")
    if index == len(lines) or lines[index] != "Variables:" or count < 1 or points < 1:
        raise InputFault(path, "no variable list")

    names = []
    for offset in range(1, count + 1):
        fields = lines[index + offset].split("\t") if index + offset < len(lines) else []
        if len(fields) != 4 or fields[0] != "" or fields[1] != str(offset - 1):
            raise InputFault(path, f"variable line {offset} is garbled")
        names.append(fields[2])
    index += count + 1
    if index >= len(lines) or lines[index] != "Values:":
        raise InputFault(path, "no value section after the variable list")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise InputFault(path, f"{len(tokens)} value fields, expected {points * (count + 1)} "
                               f"for {points} points of {count} variables")
    rows = []
    for point in range(points):
        chunk = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise InputFault(path, f"point {point} is numbered {chunk[0]!r}")
        try:
            row = [float(token) for token in chunk[1:]]
        except ValueError:
            raise InputFault(path, f"point {point} holds a non-number")
        if not all(math.isfinite(value) for value in row):
            raise InputFault(path, f"point {point} holds a value that is not finite")
        rows.append(row)
    return names, rows


def point_at(frequencies, at, path):
    matches = [index for index, frequency in enumerate(frequencies)
               if abs(frequency - at) <= GRID_RTOL * at]
    if len(matches) != 1:
        raise InputFault(path, f"{len(matches)} points at {at:.6g} Hz, expected one")
    return matches[0]


# DEVICES
def device_noise(names, row, path):
    """Output noise density of each device, from ngspice's per-device vectors.

    ngspice writes each device's total as onoise_DEVICE, followed by one onoise_DEVICE_GENERATOR vector for
    each of its noise generators, and the circuit's total as onoise_spectrum.
    """
    if names[0] != "frequency":
        raise InputFault(path, f"the first variable is {names[0]!r}, not frequency")
    total = None
    devices = {}
    index = 1
    while index < len(names):
        name = names[index]
        if name == "inoise_spectrum":
            index += 1
            continue
        if name == "onoise_spectrum":
            total = row[index]
            index += 1
            continue
        if not name.startswith("onoise_"):
            raise InputFault(path, f"variable {name!r} is not a noise vector")
        end = index + 1
        while end < len(names) and names[end].startswith(name + "_"):
            end += 1
        if end == index + 1:
            raise InputFault(path, f"{name!r} has no generator vectors after it, so the file is not "
                                   "from .noise with a points-per-summary of 1")
        generators = math.sqrt(sum(value * value for value in row[index + 1:end]))
        if abs(generators - row[index]) > SUM_RTOL * max(row[index], 1e-30):
            raise InputFault(path, f"the generators of {name!r} give {generators:.6g}, its total "
                                   f"is {row[index]:.6g}")
        device = name[len("onoise_"):]
        if device in devices:
            raise InputFault(path, f"device {device!r} is listed twice")
        devices[device] = row[index]
        index = end
    if total is None:
        raise InputFault(path, "no onoise_spectrum")
    if not devices:
        raise InputFault(path, "no device contributions, so .noise had no points-per-summary")
    summed = math.sqrt(sum(density * density for density in devices.values()))
    if abs(summed - total) > SUM_RTOL * total:
        raise InputFault(path, f"the devices give {summed:.6g} and onoise_spectrum is {total:.6g}")
    return devices


def instance(device):
    """The instance path of a flattened device: n.xdut.xrf.xcore.xrb.nr1 is xdut.xrf.xcore.xrb."""
    parts = device.split(".")
    return device if len(parts) == 1 else ".".join(parts[1:-1])


def grouped(devices, groups=GROUPS):
    """Noise power of each group; a device in no group or in two fails."""
    power = {key: 0.0 for key, _, _ in groups}
    unmatched = []
    for device, density in devices.items():
        path = instance(device)
        keys = [key for key, _, patterns in groups
                if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns)]
        if not keys:
            unmatched.append(device)
        elif len(keys) > 1:
            raise ValueError(f"device {device!r} matches the groups {', '.join(keys)}")
        else:
            power[keys[0]] += density * density
    if unmatched:
        shown = ", ".join(sorted(unmatched)[:8])
        more = f" and {len(unmatched) - 8} more" if len(unmatched) > 8 else ""
        raise ValueError(f"{len(unmatched)} devices match no contributor: {shown}{more} "
                         "(a run without --schematic renumbers the devices)")
    return power


# BUDGET
def budget(noise_path, sparam_path, te_noise_path, te_sparam_path, at=1.4e9, z0=50.0, groups=GROUPS):
    """Shares of the groups in K, and Te at the same frequency as scripts/acl_te.py takes it."""
    names, rows = read_raw(noise_path)
    point = point_at([row[0] for row in rows], at, noise_path)
    devices = device_noise(names, rows[point], noise_path)

    frequency, s11 = read_sparam(sparam_path)
    gamma = s11[point_at(list(frequency), at, sparam_path)]
    scale = 1.0 / (z0 * BOLTZMANN * (1 - abs(gamma) ** 2))
    shares = {key: power * scale for key, power in grouped(devices, groups).items()}

    frequency, temperature = available_temperature(te_noise_path, te_sparam_path, z0)
    te = temperature_at(frequency, temperature, at, te_noise_path)
    return shares, te


def table(shares, te, groups=GROUPS):
    width = max(len(label) for _, label, _ in groups) + 2
    lines = [f"{'contributor':<{width}}{'share (K)':>10}{'of Te':>9}"]
    for key, label, _ in groups:
        lines.append(f"{label:<{width}}{shares[key]:>10.3f}{100 * shares[key] / te:>8.1f}%")
    total = sum(shares.values())
    lines.append(f"{'sum of shares':<{width}}{total:>10.3f}")
    lines.append(f"{'Te':<{width}}{te:>10.3f}")
    lines.append(f"{'remainder':<{width}}{te - total:>10.3f}")
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Share of each contributor in the available noise temperature at one frequency.")
    parser.add_argument("noise", help="ASCII rawfile of the .noise plot with a points-per-summary of 1")
    parser.add_argument("sparam", help="wrdata file of S11 on the same frequencies")
    parser.add_argument("te_noise", help="wrdata file of onoise_spectrum over the band, as in the rf bench")
    parser.add_argument("te_sparam", help="wrdata file of S11 over the band")
    parser.add_argument("--at", type=float, default=1.4e9, help="frequency in Hz")
    parser.add_argument("--z0", type=float, default=50.0, help="port impedance in ohm")
    parser.add_argument("--table", metavar="FILE", help="also write the table to FILE")
    arguments = parser.parse_args(argv)
    if not arguments.z0 > 0 or not arguments.at > 0:
        parser.error("--z0 and --at must be positive")

    try:
        shares, te = budget(arguments.noise, arguments.sparam, arguments.te_noise, arguments.te_sparam,
                            arguments.at, arguments.z0)
    except (InputFault, ValueError) as fault:
        print(f"te_budget: {fault}", file=sys.stderr)
        return 1

    lines = table(shares, te)
    if arguments.table:
        with open(arguments.table, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    remainder = te - sum(shares.values())
    print("\n".join(lines))
    print(f"budget_te_k = {te:.4f}")
    print(f"budget_sum_k = {sum(shares.values()):.4f}")
    print(f"budget_remainder_k = {remainder:.4f}")
    for key, _, _ in GROUPS:
        print(f"share_{key}_k = {shares[key]:.4f}")
    if abs(remainder) > REMAINDER_LIMIT_K:
        print(f"te_budget: the shares miss Te by {remainder:.3f} K, more than {REMAINDER_LIMIT_K} K",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
