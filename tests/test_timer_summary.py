# ============================================================================
# test_timer_summary.py    per-corner summary of the line-started timers
# ============================================================================

import os
import re
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))

from timer_summary import summary          # noqa: E402
from eritrack.measure import MeasureError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "timers_line")


def test_trim_follows_the_lowest_count_of_any_corner():
    lines = summary(CASE)
    assert lines[0] == "trim 16 units"
    tt = next(line for line in lines if line.startswith("tt "))
    assert "ratio=1.544 [1.540, 1.547]" in tt and "sigma_ratio=1.900" in tt and "counts 10 (2)" in tt


def test_lowest_count_in_the_first_corner(tmp_path):
    shutil.copytree(CASE, tmp_path / "runs")
    log = tmp_path / "runs" / "tt" / "spec" / "timers_line" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("capture_count = 10", "capture_count = 8"))
    assert summary(str(tmp_path / "runs"))[0] == "trim 14 units"


def test_a_set_trim_and_the_split_at_it():
    lines = summary(CASE, trim=12)
    hot = next(line for line in lines if line.startswith("ss_hot"))
    assert lines[0] == "trim 12 units" and "split=  92.7" in hot


def test_a_run_without_a_figure_fails_or_is_named(tmp_path):
    shutil.copytree(CASE, tmp_path / "runs")
    log = tmp_path / "runs" / "ss_hot" / "spec" / "timers_line" / "ss_hot_sample_1" / "run.log"
    log.write_text(log.read_text().replace("t_ps = 700", "t_ps = x"))
    with pytest.raises(MeasureError):
        summary(str(tmp_path / "runs"))
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("t_ps")))
    with pytest.raises(MeasureError, match="no t_ps"):
        summary(str(tmp_path / "runs"))
    lines = summary(str(tmp_path / "runs"), gaps=True)
    assert lines[0] == "trim 18 units" and lines[1].startswith("ss_hot   left out ss_hot_sample_1")


@pytest.mark.parametrize("line, peak, sag", [("conv", "1.250", "52.0"), ("lower", "1.260", "53.0")])
def test_worst_peak_and_sag_on_either_line(tmp_path, line, peak, sag):
    shutil.copytree(CASE, tmp_path / "runs")
    log = tmp_path / "runs" / "tt" / "spec" / "timers_line" / "tt_sample_1" / "run.log"
    text = re.sub(rf"(?m)^peak_{line}_v = .*$", f"peak_{line}_v = {peak}", log.read_text())
    log.write_text(re.sub(rf"(?m)^sag_{line}_mv = .*$", f"sag_{line}_mv = {sag}", text))
    tt = next(entry for entry in summary(str(tmp_path / "runs")) if entry.startswith("tt "))
    assert f"peak={peak}" in tt and f"sag= {sag}" in tt


def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no corner"):
        summary(str(tmp_path))
