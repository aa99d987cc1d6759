#!/usr/bin/env python3
# Mismatch report of the lane sigma

import argparse
import math
import os
import re
import sys

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Standard normal points of the 95 % bounds
Z_TWO_SIDED = 1.959964
Z_ONE_SIDED = 1.644854

# Below this count the Wilson-Hilferty quantile drifts more than 0.1 % off in sigma
MIN_SAMPLES = 20


class ReportError(Exception):
    pass


def relative(path):
    path = os.path.normpath(path)
    inside = os.path.relpath(path)
    return path if inside.startswith("..") else inside


# Statistics

def chi_square_quantile(degrees, z):
    # Wilson-Hilferty approximation, the normal point z mapped to the chi-square distribution
    return degrees * (1 - 2 / (9 * degrees) + z * math.sqrt(2 / (9 * degrees))) ** 3


def sigma_bounds(values):
    values = np.asarray(values, dtype=float)
    count = values.size
    if count < MIN_SAMPLES:
        raise ReportError(f"{count} samples give no trustworthy bound, at least {MIN_SAMPLES} needed")
    degrees = count - 1
    sigma = float(values.std(ddof=1))
    return {
        "samples": count,
        "mean": float(values.mean()),
        "sigma": sigma,
        "low": sigma * math.sqrt(degrees / chi_square_quantile(degrees, Z_TWO_SIDED)),
        "high": sigma * math.sqrt(degrees / chi_square_quantile(degrees, -Z_TWO_SIDED)),
        "upper": sigma * math.sqrt(degrees / chi_square_quantile(degrees, -Z_ONE_SIDED)),
    }


# Samples of one bench

def read_value(path, figure):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: post log is missing")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            words = text.split()
            if not words or words[0] != figure:
                continue
            match = re.fullmatch(rf"{re.escape(figure)} = ({NUMBER})", text)
            if not match or not math.isfinite(float(match.group(1))):
                raise ReportError(f"{path}: line {number} is not '{figure} = number': {text}")
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise ReportError(f"{path}: holds {len(values)} values of {figure}, one expected")
    return values[0]


def read_bench(run, bench, corner, samples, figure):
    folder = os.path.join(run, bench, "spec", bench)
    if not os.path.isdir(folder):
        raise ReportError(f"{folder}: bench folder is missing")
    print(f"reading {relative(folder)}")

    # Check that exactly the samples asked for are there
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = sorted(int(match.group(1)) for name in os.listdir(folder) if (match := pattern.fullmatch(name)))
    if found != list(range(1, samples + 1)):
        raise ReportError(f"{folder}: holds {len(found)} {corner} sample folders, samples 1 to {samples} expected")

    values = [read_value(os.path.join(folder, f"{corner}_sample_{number}", "post.log"), figure) for number in found]
    return sigma_bounds(values)


# Report

def write_report(path, run, corner, figure, results):
    lines = [
        f"# Lane sigma at {corner}",
        "",
        f"Fixed-seed mismatch samples in {relative(run)}, figure {figure}, in %.",
        "The bounds take the chi-square quantiles from the Wilson-Hilferty approximation.",
        "",
        "| Bench | Samples | Mean | Sigma | 95 % interval | 95 % upper bound |",
        "|---|---|---|---|---|---|",
    ]
    for bench, result in results.items():
        lines.append(f"| {bench} | {result['samples']} | {result['mean']:.4f} | {result['sigma']:.4f} "
                     f"| {result['low']:.4f} to {result['high']:.4f} | {result['upper']:.4f} |")
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {relative(path)}")


def main():
    parser = argparse.ArgumentParser(description="Sigma of a mismatch figure with its chi-square bounds")
    parser.add_argument("run", help="folder that holds one signoff sim out folder for each bench, named by the bench")
    parser.add_argument("benches", nargs="+", help="benches to report")
    parser.add_argument("--samples", type=int, required=True, help="samples asked of each bench")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--figure", default="contrast_pct")
    parser.add_argument("--report", required=True, help="Markdown file to write")
    options = parser.parse_args()
    if len(set(options.benches)) != len(options.benches):
        raise ReportError(f"a bench is named twice: {' '.join(options.benches)}")

    results = {bench: read_bench(options.run, bench, options.corner, options.samples, options.figure)
               for bench in options.benches}

    # Print the figures, then write the report
    for bench, result in results.items():
        for name in ("samples", "mean", "sigma", "low", "high", "upper"):
            print(f"{bench}.{name} = {result[name]:.6g}")
    write_report(options.report, options.run, options.corner, options.figure, results)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        sys.exit(1)
