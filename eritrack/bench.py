# ============================================================================
# bench.py    runs a study deck in ngspice and reads its figures
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import tempfile
from decimal import Decimal

from .measure import MeasureError

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$")


def figures(text):
    """The 'name = number' lines of an ngspice log; any other form of such a line fails,
    and so does a figure printed twice with two values."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite: {word}")
        printed = Decimal(word)
        step = Decimal(1).scaleb(printed.as_tuple().exponent)

        # A meas line and an echo of the same figure print it to different
        # digits, so two printings are one value when they differ by at most
        # half the coarser last digit.  The finer one is kept.
        if name in found:
            before, before_step = found[name]
            if abs(printed - before) > max(step, before_step) / 2:
                raise MeasureError(f"figure {name} is printed twice, as {before} and {word}")
            if before_step <= step:
                continue
        found[name] = (printed, step)
    return {name: float(printed) for name, (printed, _) in found.items()}


def _absolute(line, deck_folder, root):
    """An .include or .lib line with its relative path made absolute, from
    the deck's folder or else the project root; kit files stay as written."""
    words = line.split()
    if len(words) < 2 or words[0].lower() not in (".include", ".lib") or os.path.isabs(words[1]):
        return line
    for base in (deck_folder, root):
        path = os.path.normpath(os.path.join(base, words[1]))
        if os.path.exists(path):
            return " ".join([words[0], path] + words[2:])
    return line


def _ngspice(text, timeout):
    """(exit status, log) of ngspice on a deck's text, in a folder of its own with the kit's .spiceinit."""
    if not shutil.which("ngspice"):
        raise MeasureError("ngspice is not on the PATH")
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise MeasureError(f"no kit .spiceinit at {kit}")
    folder = tempfile.mkdtemp(prefix="eritrack_bench_")
    try:
        shutil.copy(kit, folder)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(text)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return result.returncode, result.stdout + result.stderr


def run(deck, cell, root, wanted, timeout=120, params=None):
    """Run deck with CELL replaced by cell, from a folder of its own; returns the wanted figures.

    params sets .param values after the deck's own, as signoff sim --at does."""
    with open(deck) as handle:
        text = handle.read().replace("CELL", cell)
    lines = [_absolute(line, os.path.dirname(os.path.abspath(deck)), os.path.abspath(root))
             for line in text.splitlines()]
    for name, value in (params or {}).items():
        if not name.isidentifier():
            raise MeasureError(f"parameter name {name!r} is not an identifier")
        end = max((n for n, line in enumerate(lines) if line.strip().lower() == ".end"), default=None)
        if end is None:
            raise MeasureError(f"{deck} has no .end line to set {name} before")
        lines.insert(end, f".param {name} = {value}")
    status, log = _ngspice("\n".join(lines) + "\n", timeout)
    if status:
        raise MeasureError(f"ngspice failed on {deck}: exit {status}")
    if re.search(r"^\s*Error", log, re.M):
        raise MeasureError(f"ngspice reported an error on {deck}")
    found = figures(log)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def output(deck, root, timeout=120):
    """(figures, log) of deck in ngspice, with no refusal of an error line or exit status, for tests of
    what a deck leaves out."""
    with open(deck) as handle:
        lines = [_absolute(line, os.path.dirname(os.path.abspath(deck)), os.path.abspath(root))
                 for line in handle.read().splitlines()]
    _, log = _ngspice("\n".join(lines) + "\n", timeout)
    return figures(log), log


def signoff_sim(root, bench, out, *options, corner="tt", config="signoff/eritrack.toml"):
    """Figures that signoff sim prints for one nominal run of bench at corner, in the folder out."""
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", out, *options],
                            cwd=root, capture_output=True, text=True, timeout=600)
    log = os.path.join(out, "spec", bench, corner, "run.log")
    if result.returncode or not os.path.isfile(log):
        raise MeasureError(f"signoff sim failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    with open(log) as handle:
        return figures(handle.read())
