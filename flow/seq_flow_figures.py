import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    return path.read_text().splitlines()


# TIMING

def corner_slacks(path):
    """Returns (setup, hold) in ns from one corner's report of seq_timing.tcl."""
    lines = [line.strip() for line in read_report(path)]

    if "time 1ns" not in lines:
        raise ReportError(f"{path}: no 'time 1ns' line from report_units")

    annotation = {}
    for line in lines:
        match = UNANNOTATED.match(line)
        if match:
            annotation[match.group(2)] = int(match.group(1))
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise ReportError(f"{path}: no parasitic annotation report")
    if any(annotation.values()):
        raise ReportError(f"{path}: {annotation['unannotated']} unannotated and "
                          f"{annotation['partially unannotated']} partially annotated drivers")

    slacks = {"max": [], "min": []}
    for line in lines:
        match = SLACK.match(line)
        if match:
            if not NUMBER.match(match.group(2)):
                raise ReportError(f"{path}: cannot read '{line}'")
            slacks[match.group(1)].append(float(match.group(2)))
    for kind, values in slacks.items():
        if len(values) != 1:
            raise ReportError(f"{path}: {len(values)} 'worst slack {kind}' lines, expected one")
    return slacks["max"][0], slacks["min"][0]


def worst_slacks(paths):
    if not paths:
        raise ReportError("no timing report given")
    corners = [corner_slacks(path) for path in paths]
    return min(setup for setup, _ in corners), min(hold for _, hold in corners)


# ROUTING

def drc_violations(path):
    """Counts the markers in a report of drt::check_drc or the detailed router (three lines each)."""
    lines = [line.strip() for line in read_report(path) if line.strip()]
    keys = ("violation type:", "srcs:", "bbox =")
    for index, line in enumerate(lines):
        if not line.startswith(keys[index % 3]):
            raise ReportError(f"{path}: line '{line}' where '{keys[index % 3]}' was expected")
    if len(lines) % 3:
        raise ReportError(f"{path}: the last marker is cut short")
    return len(lines) // 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the routed sequencer's slacks and DRC count.")
    parser.add_argument("--drc", required=True, help="marker report of the routed design")
    parser.add_argument("timing", nargs="+", help="one report of seq_timing.tcl for each corner")
    arguments = parser.parse_args(argv)
    try:
        setup, hold = worst_slacks(arguments.timing)
        violations = drc_violations(arguments.drc)
    except ReportError as error:
        print(f"seq_flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
