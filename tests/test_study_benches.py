# ============================================================================
# test_study_benches.py    study decks under signoff sim at tt
# ============================================================================

import glob
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from eritrack.bench import figures
from eritrack.measure import MeasureError

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG  = "signoff/eritrack.toml"
STUDY   = "benches/study"
LEVEL   = "0.548"               # settled read level at tt (run_study.sh)
WORKERS = 4


@dataclass
class Run:
    code:    int
    output:  str
    seconds: float
    logs:    list


def study_benches():
    """{bench name: entry} of the registered benches whose deck lies in benches/study."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    found = {}
    for entry in config.get("bench", []):
        deck = os.path.normpath(entry.get("deck", ""))
        if os.path.dirname(deck) != STUDY:
            continue
        found[entry["name"]] = entry
    return found


def needs_level(text):
    """Whether a deck reads the parameter level in its circuit, outside comments and control blocks."""
    circuit = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    circuit = "\n".join(line for line in circuit.splitlines() if not line.lstrip().startswith("*"))
    return bool(re.search(r"(?i)\{[^}]*\blevel\b[^}]*\}|'[^'\n]*\blevel\b[^'\n]*'", circuit))


def printed(text, may_fail=()):
    """Figures of a run log, less the measures that the bench may fail; a log with none fails."""
    skipped = {name.lower() for name in may_fail}
    kept = [line for line in text.splitlines() if line.split("=")[0].strip().lower() not in skipped]
    found = figures("\n".join(kept))
    if not found:
        raise MeasureError("the run printed no figure")
    return found


def simulate(name, entry):
    with open(os.path.join(ROOT, entry["deck"])) as handle:
        level = needs_level(handle.read())
    out = os.path.join("build", "test_study", name)
    command = ["signoff", "sim", CONFIG, name, "--corner", "tt"]
    if level:
        command += ["--at", f"level={LEVEL}"]
    command += ["--out", out]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    logs = sorted(glob.glob(os.path.join(ROOT, out, "spec", name, "*", "run.log")))
    return Run(done.returncode, done.stdout + done.stderr, time.monotonic() - start, logs)


BENCHES = study_benches()


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_level_is_found_only_in_the_circuit():
    assert needs_level("title\nVrl rl 0 {level}\n.end\n")
    assert needs_level("title\nB1 a 0 v='level * 2'\n.end\n")
    assert not needs_level("title\n.param level = 0.548\nVrwl rwl 0 0\n.end\n")
    assert not needs_level("title\n* Vrl rl 0 {level}\n.control\nlet x = {level}\n.endc\n.end\n")


@pytest.mark.parametrize("text", ["", "Doing analysis at TEMP = 27.0\n", "tau_ps = 7x2\n", "tau_ps = nan\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(MeasureError):
        printed(text)


def test_a_measure_that_may_fail_is_left_out():
    assert printed("recover_ps          =   failed\nrl_level_mv = 549.9\n", ["recover_ps"]) == {"rl_level_mv": 549.9}
    with pytest.raises(MeasureError, match="not a number"):
        printed("recover_ps          =   failed\nrl_level_mv = 549.9\n")


# ----------------------------------------------------------------------------
# Every study bench at tt
# ----------------------------------------------------------------------------

def test_every_study_deck_is_registered():
    decks = {os.path.normpath(entry["deck"]) for entry in BENCHES.values()}
    for path in sorted(glob.glob(os.path.join(ROOT, STUDY, "*.sp"))):
        with open(path) as handle:
            whole = re.search(r"(?im)^\.end\s*$", handle.read())
        name = os.path.basename(path)
        if whole:
            assert os.path.join(STUDY, name) in decks, f"{name} is a full deck with no [[bench]] in {CONFIG}"


@pytest.fixture(scope="module")
def runs():
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, entry) for name, entry in BENCHES.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_study_bench_runs_at_tt(name, runs):
    run = runs[name]
    print(f"{name}: exit {run.code} in {run.seconds:.1f} s")
    assert run.code == 0, run.output[-1500:]
    errors = [line for line in run.output.splitlines() if re.search(r"(?i)\berror\b", line)]
    assert not errors, "\n".join(errors)
    assert run.logs, f"{name} left no run log"
    for log in run.logs:
        with open(log) as handle:
            found = printed(handle.read(), BENCHES[name].get("may_fail", []))
        print(", ".join(f"{figure} = {value:.5g}" for figure, value in found.items()))
