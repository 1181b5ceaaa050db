#!/usr/bin/env python3
# Error against temperature plot

import argparse
import csv
import re
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WHERE = re.compile(r"^(\w+) temp=([-\d.]+) vdd=([\d.]+)$")


def read_errors(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "error":
                continue
            match = WHERE.match(row["where"])
            if not match:
                raise SystemExit(f"plot_error: cannot read the point {row['where']!r}")
            corner, temp, vdd = match.groups()
            curves[(corner, float(vdd))].append((float(temp), float(row["value"])))
    if not curves:
        raise SystemExit(f"plot_error: {path} holds no error row")
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the error row of a sign-off run against temperature.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--out", default="doc/error_vs_temperature.png")
    args = parser.parse_args(argv)

    curves = read_errors(args.values)
    print(f"plot_error: {len(curves)} curves from {args.values}")
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=120)
    for (corner, vdd), points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=f"{corner}, {vdd:g} V")
    for limit in (-2.0, 2.0):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Output - reference VT0 (%)")
    axes.set_title("Error without mismatch, schematic", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_error: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
