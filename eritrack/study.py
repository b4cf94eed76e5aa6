# ============================================================================
# study.py    figures of the study runs, per corner and sample
# ============================================================================
"""Reads the run logs that ``signoff sim --out FOLDER`` leaves and sums them up.

A run folder is FOLDER/spec/BENCH/RUN/run.log, where RUN starts with the
corner name.  Every figure is a 'name = number' line of the log.
"""

import glob
import math
import os

from .bench import figures
from .measure import MeasureError


def runs(folder, bench, wanted, gaps=False):
    """({run name: {figure: value}}, [runs left out]) for bench under folder.

    A run that lacks a wanted figure fails, or with gaps=True is left out
    and named in the list."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "run.log")))
    if not logs:
        raise MeasureError(f"{folder}: no run logs of bench {bench}")
    found, left_out = {}, []
    for log in logs:
        with open(log) as handle:
            values = figures(handle.read())
        name = os.path.basename(os.path.dirname(log))
        missing = [figure for figure in wanted if figure not in values]
        if missing and not gaps:
            raise MeasureError(f"{log}: no {', '.join(missing)}")
        if missing:
            left_out.append(name)
            continue
        found[name] = {figure: values[figure] for figure in wanted}
    if not found:
        raise MeasureError(f"{folder}: no run of bench {bench} has {', '.join(wanted)}")
    return found, left_out


def statistics(values):
    """Mean, sample sigma, least and greatest of a list of figures."""
    if not values:
        raise MeasureError("no values to sum up")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def worst(table, key, sense):
    """The (name, row) of table whose key is least (sense 'min') or greatest ('max')."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be min or max, not {sense!r}")
    if not table:
        raise MeasureError("no rows to pick from")
    pick = min if sense == "min" else max
    return pick(table.items(), key=lambda item: item[1][key])


def _whole(counts):
    """The capture counts as integers; none, or one that is not a whole number, fails."""
    if not counts:
        raise MeasureError("no capture counts")
    for count in counts:
        if math.isnan(count) or count != int(count):
            raise MeasureError(f"a capture count of {count} is not a whole number of units")
    return [int(count) for count in counts]


def trim_depth(counts):
    """Start-depth trim d = 2k - 2 at the lowest capture count k of all runs.

    A count must be a whole number of units; a lowest count under 1 leaves no
    trim, so it fails."""
    lowest = min(_whole(counts))
    if lowest < 0:
        raise MeasureError(f"a capture count of {lowest} is not a whole number of units")
    if lowest < 1:
        raise MeasureError(f"a lowest capture count of {lowest} leaves no trim")
    return 2 * lowest - 2


def count_table(counts):
    """The capture counts and how many runs had each, as '7 (31), 8 (9)'."""
    tally = {}
    for count in _whole(counts):
        tally[count] = tally.get(count, 0) + 1
    return ", ".join(f"{count} ({tally[count]})" for count in sorted(tally))
