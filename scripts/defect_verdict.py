#!/usr/bin/env python3
import argparse
import math
import re
import sys

FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")


class LogFault(Exception):
    pass


# SIM LOG
def figures(path, bench, corner):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LogFault(f"{path}: cannot be read ({error})")

    found = []
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            found.append((number, match["figures"]))
    if not found:
        raise LogFault(f"{path}: no '{bench} {corner}:' figure line, so the run did not finish")
    if len(found) > 1:
        raise LogFault(f"{path}: {len(found)} '{bench} {corner}:' figure lines (lines "
                       f"{', '.join(str(number) for number, _ in found)}), expected one")

    number, text = found[0]
    values = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise LogFault(f"{path}: line {number}: {item!r} is not name=value")
        name = match["name"]
        if name in values:
            raise LogFault(f"{path}: line {number}: {name} is printed twice")
        try:
            values[name] = float(match["value"])
        except ValueError:
            raise LogFault(f"{path}: line {number}: {name}={match['value']} is not a number")
    return values


def whole(values, name, low, high, path):
    if name not in values:
        raise LogFault(f"{path}: the figure line has no {name}")
    value = values[name]
    if not math.isfinite(value) or value != int(value) or not low <= value <= high:
        raise LogFault(f"{path}: {name} = {value:g} is not a whole number from {low} to {high}")
    return int(value)


def verdict(path, expected, bench="selftest", corner="typ"):
    values = figures(path, bench, corner)
    passed = whole(values, "pass", 0, 1, path)
    code = whole(values, "fault_code", 0, 7, path)
    return passed, code, passed == 0 and code == expected


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Judge a selftest run on a defective die: pass must be 0 with the expected fault code.")
    parser.add_argument("log", help="output of signoff sim for the selftest bench")
    parser.add_argument("--name", required=True, help="defect name, for the printed line")
    parser.add_argument("--expect", type=int, required=True, choices=range(1, 8), metavar="CODE",
                        help="expected fault code, 1 to 7")
    parser.add_argument("--corner", default="typ")
    arguments = parser.parse_args(argv)

    try:
        passed, code, good = verdict(arguments.log, arguments.expect, corner=arguments.corner)
    except LogFault as fault:
        print(f"{arguments.name}: cannot be judged: {fault}", file=sys.stderr)
        return 2

    outcome = "as expected" if good else "NOT AS EXPECTED"
    print(f"{arguments.name}: pass = {passed}, fault_code = {code}, expected pass = 0 and "
          f"fault_code = {arguments.expect}, {outcome}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
