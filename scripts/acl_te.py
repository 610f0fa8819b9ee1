#!/usr/bin/env python3
import argparse
import os
import sys

# One BLAS thread. The script runs beside simulations on shared cores, and
# starting a thread pool costs more CPU than the arithmetic here.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

BOLTZMANN = 1.380649e-23  # J/K
GRID_RTOL = 1e-7  # wrdata prints 8 significant digits


class InputFault(Exception):
    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")


# FILE READING

def read_table(path, columns):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise InputFault(path, "file not found")
    except (OSError, UnicodeDecodeError) as error:
        raise InputFault(path, f"cannot be read ({error})")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise InputFault(path, f"line {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputFault(path, f"line {number} holds a non-number: {line.strip()!r}")
    if not rows:
        raise InputFault(path, "empty file, no data lines")

    table = np.array(rows)
    frequency = table[:, 0]
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise InputFault(path, "frequency column is not finite and strictly increasing")
    return table


def read_noise(path):
    table = read_table(path, 2)
    frequency, density = table[:, 0], table[:, 1]

    if np.any(np.isnan(density)):
        where = frequency[np.isnan(density)][0]
        raise InputFault(path, f"noise density is NaN at {where:.6g} Hz")
    if np.any(density < 0) or np.any(np.isinf(density)):
        where = frequency[(density < 0) | np.isinf(density)][0]
        raise InputFault(path, f"noise density is negative or infinite at {where:.6g} Hz")
    return frequency, density


def read_sparam(path):
    table = read_table(path, 3)
    frequency = table[:, 0]
    s11 = table[:, 1] + 1j * table[:, 2]

    if not np.all(np.isfinite(s11)):
        where = frequency[~np.isfinite(s11)][0]
        raise InputFault(path, f"S11 is not finite at {where:.6g} Hz")
    magnitude = np.abs(s11)
    if np.any(magnitude >= 1):
        index = int(np.argmax(magnitude >= 1))
        raise InputFault(path, f"|S11| = {magnitude[index]:.6g} at {frequency[index]:.6g} Hz, "
                               "available power is undefined for |S11| >= 1")
    return frequency, s11


# NOISE TEMPERATURE

def same_grid(first, second):
    return first.shape == second.shape and np.allclose(first, second, rtol=GRID_RTOL, atol=0)


def available_temperature(noise_path, sparam_path, z0):
    frequency, density = read_noise(noise_path)
    sparam_frequency, s11 = read_sparam(sparam_path)
    if not same_grid(frequency, sparam_frequency):
        raise InputFault(sparam_path, f"frequency grid differs from {noise_path} "
                                      f"({len(sparam_frequency)} against {len(frequency)} points)")

    power = density ** 2 / z0
    return frequency, power / (BOLTZMANN * (1 - np.abs(s11) ** 2))


def band_mask(frequency, band, path):
    low, high = band
    slack = GRID_RTOL * max(abs(low), abs(high))
    mask = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(mask) < 2:
        raise InputFault(path, f"{np.count_nonzero(mask)} grid points in the band "
                               f"{low:.6g} to {high:.6g} Hz, at least 2 are needed")
    return mask


def temperature_at(frequency, temperature, at, path):
    if at < frequency[0] or at > frequency[-1]:
        raise InputFault(path, f"{at:.6g} Hz lies outside the grid "
                               f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return float(np.interp(at, frequency, temperature))


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Available noise temperature of a one-port from ngspice wrdata files.")
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="NOISE SPARAM, or with --spread two or more NOISE SPARAM pairs")
    parser.add_argument("--spread", action="store_true",
                        help="print the largest Te difference between pairs over the band")
    parser.add_argument("--z0", type=float, default=50.0, help="port impedance in ohm")
    parser.add_argument("--band", type=float, nargs=2, default=[1.35e9, 1.45e9],
                        metavar=("LOW", "HIGH"), help="band in Hz, both edges included")
    parser.add_argument("--at", type=float, default=1.4e9, help="spot frequency in Hz")
    parser.add_argument("--name", default="", help="prefix of the printed figure names, such as ambient")
    parser.add_argument("--physical", type=float, metavar="CELSIUS",
                        help="also print the in-band difference of Te from this physical temperature")
    arguments = parser.parse_args(argv)

    if arguments.spread:
        if len(arguments.files) < 4 or len(arguments.files) % 2:
            parser.error("--spread takes two or more NOISE SPARAM pairs")
    elif len(arguments.files) != 2:
        parser.error("expected exactly two files, NOISE and SPARAM")
    if not arguments.z0 > 0:
        parser.error("--z0 must be positive")
    if not arguments.band[0] < arguments.band[1]:
        parser.error("--band LOW must be below HIGH")
    if arguments.physical is not None and not arguments.physical > -273.15:
        parser.error("--physical must lie above absolute zero")
    if arguments.physical is not None and arguments.spread:
        parser.error("--physical takes a single NOISE SPARAM pair")
    if arguments.name and not arguments.name.isidentifier():
        parser.error("--name must be a plain word")
    return arguments


def single(arguments):
    noise_path, sparam_path = arguments.files
    frequency, temperature = available_temperature(noise_path, sparam_path, arguments.z0)
    mask = band_mask(frequency, arguments.band, noise_path)
    spot = temperature_at(frequency, temperature, arguments.at, noise_path)
    figures = [("te_max_k", float(np.max(temperature[mask]))), ("te_1g4_k", spot)]

    # Signed difference at the band point farthest from the physical temperature
    if arguments.physical is not None:
        difference = temperature[mask] - (arguments.physical + 273.15)
        figures.append(("te_difference_k", float(difference[np.argmax(np.abs(difference))])))
    return figures


def spread(arguments):
    pairs = list(zip(arguments.files[0::2], arguments.files[1::2]))
    grid = None
    temperatures = []
    for noise_path, sparam_path in pairs:
        frequency, temperature = available_temperature(noise_path, sparam_path, arguments.z0)
        if grid is None:
            grid = frequency
        elif not same_grid(grid, frequency):
            raise InputFault(noise_path, f"frequency grid differs from {pairs[0][0]}")
        temperatures.append(temperature)

    mask = band_mask(grid, arguments.band, pairs[0][0])
    stack = np.array(temperatures)[:, mask]
    return [("te_spread_k", float(np.max(stack.max(axis=0) - stack.min(axis=0))))]


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = spread(arguments) if arguments.spread else single(arguments)
    except InputFault as fault:
        print(f"acl_te: {fault}", file=sys.stderr)
        return 1

    prefix = f"{arguments.name}_" if arguments.name else ""
    for name, value in figures:
        print(f"{prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
