#!/usr/bin/env python3
# Mismatch samples of one bench figure

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"_sample_(\d+)$")


class RecordError(Exception):
    pass


def read_figure(path, figure):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, path.read_text(errors="replace").splitlines()) if match]
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} lines give {figure}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{path}: {figure} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {figure} is not finite")
    return value


def collect(folder, bench, figure, samples):
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise RecordError(f"{runs}: no such folder")

    # Number every sample folder and check that none is missing
    values = {}
    for run in sorted(runs.iterdir()):
        match = SAMPLE.search(run.name)
        if run.is_dir() and match:
            values[int(match.group(1))] = read_figure(run / "post.log", figure)
    expected = set(range(1, samples + 1))
    if set(values) != expected:
        missing = sorted(expected - set(values))
        extra = sorted(set(values) - expected)
        raise RecordError(f"{runs}: samples {missing} are missing and {extra} are not expected")
    return values


def summary(values):
    if len(values) < 2:
        raise RecordError(f"{len(values)} samples are too few for a spread")
    mean = statistics.fmean(values.values())
    sigma = statistics.stdev(values.values())
    worst = max(values, key=lambda sample: (abs(values[sample] - mean), -sample))
    return {
        "samples": len(values),
        "mean": mean,
        "sigma": sigma,
        "sigma_over_mean": sigma / mean,
        "largest_deviation": values[worst] - mean,
        "largest_deviation_pct": (values[worst] - mean) / mean * 100.0,
        "largest_deviation_sample": worst,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the spread of one figure over the mismatch samples of a signoff sim run.")
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--bench", default="vt0")
    parser.add_argument("--figure", default="output_mv")
    parser.add_argument("--samples", type=int, required=True, help="number of samples the run was asked for")
    args = parser.parse_args(argv)

    print(f"mismatch_record: {args.bench}.{args.figure} over {args.samples} samples in {args.folder}", flush=True)
    try:
        values = collect(args.folder, args.bench, args.figure, args.samples)
        found = summary(values)
    except RecordError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # Every sample, in sample order, for the histogram
    for sample in sorted(values):
        print(f"sample {sample} = {values[sample]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
