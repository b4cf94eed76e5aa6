#!/usr/bin/env python3
# ============================================================================
# summary.py    per-corner statistics of the study runs
# ============================================================================
"""summary.py BENCH FIGURE [FIGURE ...] [--ratio A/B] [--gaps] [--worst FIGURE]

Reads build/study_runs/BENCH/CORNER (left by run_study.sh) and prints the
mean, sigma, least and greatest of each figure at each corner.  --ratio
adds the per-sample ratio of two figures as one more figure.  --gaps
leaves out a run that lacks a figure and names it.  --worst names the
corner where a figure's mean minus 3 sigma is least.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from eritrack.measure import MeasureError
from eritrack.study import runs, statistics, worst

CORNERS = ("tt", "tt_cold", "tt_hot", "ss_hot", "ff_cold", "sf", "fs")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--ratio", action="append", default=[])
    parser.add_argument("--root", default="build/study_runs")
    parser.add_argument("--gaps", action="store_true")
    parser.add_argument("--worst", action="append", default=[])
    args = parser.parse_args()
    unknown = [name for name in args.worst if name not in args.figures]
    if unknown:
        parser.error(f"--worst takes a listed figure, not {', '.join(unknown)}")
    ratios = [tuple(pair.split("/")) for pair in args.ratio]
    wanted = sorted(set(args.figures) | {name for pair in ratios for name in pair})
    status, lows = 0, {}
    for corner in CORNERS:
        folder = os.path.join(args.root, args.bench, corner)
        if not os.path.isdir(folder):
            continue
        try:
            found, left_out = runs(folder, args.bench, wanted, gaps=args.gaps)
        except MeasureError as error:
            print(f"{corner}: {error}")
            status = 1
            continue
        for name in left_out:
            print(f"{corner:8s} left out {name}, which lacks a figure")
        columns = {name: [row[name] for row in found.values()] for name in args.figures}
        for top, bottom in ratios:
            columns[f"{top}/{bottom}"] = [row[top] / row[bottom] for row in found.values()]
        for name, values in columns.items():
            summed = statistics(values)
            print(f"{corner:8s} {name:28s} n={len(values):3d} mean={summed['mean']:10.4g} "
                  f"sigma={summed['sigma']:9.3g} least={summed['least']:10.4g} greatest={summed['greatest']:10.4g}")
            lows.setdefault(name, {})[corner] = {"low": summed["mean"] - 3 * summed["sigma"]}
    for name in args.worst:
        if name not in lows:
            print(f"worst {name}: no corner was read")
            status = 1
            continue
        corner, row = worst(lows[name], "low", "min")
        print(f"worst {name}: mean minus 3 sigma {row['low']:.4g} at {corner}")
    return status


if __name__ == "__main__":
    sys.exit(main())
