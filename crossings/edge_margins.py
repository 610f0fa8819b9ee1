#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("edge_high_pct", "edge_low_pct", "rep_error_pct")
PRINTED_MARGINS = ("margin_high_pct", "margin_low_pct")
LEAST_RATIO = 4.0
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")


class MarginError(Exception):
    pass


# READING

def read_figure(text, name, log):
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise MarginError(f"{log}: expected one '{name} = N' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise MarginError(f"{log}: {name} is not a number ({values[0]})") from None
    if not math.isfinite(value):
        raise MarginError(f"{log}: {name} is {values[0]}")
    return value


def read_sample(log):
    if not log.is_file():
        raise MarginError(f"{log} not found")
    text = log.read_text(errors="replace")
    sample = {name: read_figure(text, name, log) for name in FIGURES}
    sample["margin_high_pct"] = sample["edge_high_pct"] - sample["rep_error_pct"]
    sample["margin_low_pct"] = sample["rep_error_pct"] - sample["edge_low_pct"]

    # The bench prints the margins too. A difference means the two definitions have parted.
    for name in PRINTED_MARGINS:
        if re.search(rf"^{name} = ", text, re.M):
            printed = read_figure(text, name, log)
            if abs(printed - sample[name]) > 1e-3:
                raise MarginError(f"{log}: {name} printed as {printed}, but the edges give {sample[name]:.6g}")
    return sample


def read_run(folder):
    bench = Path(folder) / "spec" / "edges"
    if not bench.is_dir():
        raise MarginError(f"{bench} not found")
    corners = {}
    for sample in bench.iterdir():
        match = SAMPLE_FOLDER.match(sample.name)
        if match:
            corners.setdefault(match["corner"], []).append(read_sample(sample / "run.log"))
    if not corners:
        raise MarginError(f"{bench} holds no mismatch samples")
    return corners


# STATISTICS

def summary(samples):
    if len(samples) < 2:
        raise MarginError(f"{len(samples)} sample, at least 2 are needed for a sigma")
    result = {"samples": len(samples)}
    for name in FIGURES + PRINTED_MARGINS:
        values = [sample[name] for sample in samples]
        result[name] = (statistics.mean(values), statistics.stdev(values))
    return result


def ratio(mean, sigma):
    return math.inf if sigma == 0 else mean / sigma


def report(corner, result):
    lines = [f"{corner}: {result['samples']} samples"]
    for name in FIGURES:
        mean, sigma = result[name]
        lines.append(f"  {name}: mean {mean:.3f}, sigma {sigma:.3f}, "
                     f"mean - 3 sigma {mean - 3 * sigma:.3f}, mean + 3 sigma {mean + 3 * sigma:.3f}")
    for name in PRINTED_MARGINS:
        mean, sigma = result[name]
        lines.append(f"  {name}: mean {mean:.3f}, sigma {sigma:.3f}, mean/sigma {ratio(mean, sigma):.2f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Self-test margins of the edges bench over its mismatch samples.")
    parser.add_argument("runs", nargs="+", help="run folders of 'signoff sim ... edges --samples N --out FOLDER'")
    options = parser.parse_args(arguments)

    short = []
    try:
        for folder in options.runs:
            for corner, samples in sorted(read_run(folder).items()):
                result = summary(samples)
                print(report(corner, result))
                for name in PRINTED_MARGINS:
                    if ratio(*result[name]) < LEAST_RATIO:
                        short.append(f"{corner} {name}")
    except MarginError as error:
        print(f"edge_margins: {error}", file=sys.stderr)
        return 2

    if short:
        print(f"edge_margins: mean/sigma below {LEAST_RATIO:g} for " + ", ".join(short), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
