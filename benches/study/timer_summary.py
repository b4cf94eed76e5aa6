#!/usr/bin/env python3
# ============================================================================
# timer_summary.py    line-started timers per corner at one trim
# ============================================================================
"""timer_summary.py [--root FOLDER] [--trim D] [--gaps]

Reads FOLDER/CORNER (left by run_study.sh timers_line, default
build/study_runs/timers_line) and prints, per corner, the CONV delay, T,
T over the unit, the capture counts, and the DCCRBD at one start-depth
trim: the mean of the per-sample ratio, the sigma ratio, and the split
at each sense enable as the mean minus 3 sigma, with the worst peak and
sag of the replica lines.  The trim is 2k - 2 at the lowest capture count
of every corner and sample unless --trim sets it.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from eritrack.measure import MeasureError
from eritrack.study import count_table, runs, statistics, trim_depth

CORNERS = ("tt", "tt_cold", "tt_hot", "ss_hot", "ff_cold", "sf", "fs")
BENCH = "timers_line"
BASE = ["sae_conv_ps", "conv_wl_ps", "t_ps", "tau_ps", "units", "capture_count", "bl_diff_conv_mv",
        "peak_conv_v", "peak_upper_v", "peak_lower_v", "sag_conv_mv", "sag_upper_mv", "sag_lower_mv"]


def trimmed(trim):
    return [f"sae_ps_trim{trim}", f"ratio_trim{trim}", f"split_mv_trim{trim}"]


def read(root, gaps):
    """({corner: {run: {figure: value}}} of the base figures, lines naming the runs left out)."""
    found, notes = {}, []
    for corner in CORNERS:
        folder = os.path.join(root, corner)
        if not os.path.isdir(folder):
            continue
        found[corner], left_out = runs(folder, BENCH, BASE, gaps=gaps)
        notes += [f"{corner:8s} left out {name}, which lacks a figure" for name in left_out]
    if not found:
        raise MeasureError(f"{root}: no corner was run")
    return found, notes


def summary(root, trim=None, gaps=False):
    """Lines of the table; the trim is set by the counts of every run unless given."""
    base, notes = read(root, gaps)
    if trim is None:
        trim = trim_depth([row["capture_count"] for table in base.values() for row in table.values()])
    lines = [f"trim {trim} units"] + notes
    for corner, table in base.items():
        at_trim, left_out = runs(os.path.join(root, corner), BENCH, BASE + trimmed(trim), gaps=gaps)
        for name in left_out:
            lines.append(f"{corner:8s} left out {name}, which has no output at trim {trim}")
        rows = list(at_trim.values())
        column = {name: statistics([row[name] for row in rows]) for name in BASE + trimmed(trim)}
        sigma_ratio = column[f"sae_ps_trim{trim}"]["sigma"] / column["sae_conv_ps"]["sigma"] \
            if column["sae_conv_ps"]["sigma"] > 0 else float("nan")
        peak = max(column[name]["greatest"] for name in ("peak_conv_v", "peak_upper_v", "peak_lower_v"))
        sag = max(column[name]["greatest"] for name in ("sag_conv_mv", "sag_upper_mv", "sag_lower_mv"))
        low_conv = column["bl_diff_conv_mv"]["mean"] - 3 * column["bl_diff_conv_mv"]["sigma"]
        split = column[f"split_mv_trim{trim}"]
        low_split = split["mean"] - 3 * split["sigma"]
        ratio = column[f"ratio_trim{trim}"]
        lines.append(
            f"{corner:8s} n={len(rows):3d} conv_wl={column['conv_wl_ps']['mean']:7.1f} "
            f"conv={column['sae_conv_ps']['mean']:7.1f}/{column['sae_conv_ps']['sigma']:5.2f} "
            f"T={column['t_ps']['mean']:6.1f}/{column['t_ps']['sigma']:5.2f} "
            f"tau={column['tau_ps']['mean']:5.1f} T/tau={column['units']['mean']:5.2f} "
            f"ratio={ratio['mean']:.3f} [{ratio['least']:.3f}, {ratio['greatest']:.3f}] "
            f"sigma_ratio={sigma_ratio:.3f} split_conv={low_conv:6.1f} split={low_split:6.1f} "
            f"peak={peak:.3f} sag={sag:5.1f} counts {count_table([row['capture_count'] for row in rows])}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=os.path.join("build", "study_runs", BENCH))
    parser.add_argument("--trim", type=int)
    parser.add_argument("--gaps", action="store_true")
    args = parser.parse_args()
    try:
        lines = summary(args.root, args.trim, args.gaps)
    except MeasureError as error:
        print(f"timer_summary: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
