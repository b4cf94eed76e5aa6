# ============================================================================
# test_study.py    reading and summing up the study runs
# ============================================================================

import os

import pytest

from eritrack.measure import MeasureError
from eritrack.study import count_table, runs, statistics, trim_depth, worst

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_runs_are_read_per_sample():
    found, left_out = runs(os.path.join(CASES, "study"), "timers", ["sae_conv_ps", "capture_count"])
    assert left_out == []
    assert found == {"tt_sample_1": {"sae_conv_ps": 580.5, "capture_count": 9},
                     "tt_sample_2": {"sae_conv_ps": 600.5, "capture_count": 8}}


@pytest.mark.parametrize("case, words", [("study_garbled", "not a number"), ("study_short", "no t_ps"),
                                         ("missing", "no run logs")])
def test_bad_runs_fail(case, words):
    with pytest.raises(MeasureError, match=words):
        runs(os.path.join(CASES, case), "timers", ["sae_conv_ps", "t_ps"])


def test_gaps_leave_out_a_short_run_and_name_it(tmp_path):
    for name, text in (("tt_sample_1", "sae_conv_ps = 580\nt_ps = 420\n"), ("tt_sample_2", "sae_conv_ps = 590\n")):
        (tmp_path / "spec" / "timers" / name).mkdir(parents=True)
        (tmp_path / "spec" / "timers" / name / "run.log").write_text(text)
    found, left_out = runs(str(tmp_path), "timers", ["sae_conv_ps", "t_ps"], gaps=True)
    assert list(found) == ["tt_sample_1"] and left_out == ["tt_sample_2"]


def test_gaps_still_fail_when_no_run_has_the_figures():
    with pytest.raises(MeasureError, match="no run of bench"):
        runs(os.path.join(CASES, "study_short"), "timers", ["sae_conv_ps", "t_ps"], gaps=True)


def test_statistics():
    summed = statistics([1.0, 2.0, 3.0])
    assert summed == {"mean": 2.0, "sigma": 1.0, "least": 1.0, "greatest": 3.0}
    assert statistics([4.0])["sigma"] == 0.0


@pytest.mark.parametrize("values", [[600.0, 560.0, 640.0, 580.0, 620.0], [620.0, 580.0, 640.0, 560.0, 600.0]],
                         ids=["forward", "reversed"])
def test_statistics_of_unsorted_values(values):
    summed = statistics(values)
    assert summed["least"] == 560.0 and summed["greatest"] == 640.0

    # by hand: squares 0 + 1600 + 1600 + 400 + 400 over 4
    assert summed["mean"] == pytest.approx(600.0)
    assert summed["sigma"] == pytest.approx(31.6228, abs=1e-4)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_statistics_refuse_bad_values(values):
    with pytest.raises(MeasureError):
        statistics(values)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    rows = {"a": {"mv": 61.0}, "b": {"mv": 58.5}}
    table = {name: rows[name] for name in order}
    assert worst(table, "mv", "min")[0] == "b"
    assert worst(table, "mv", "max")[0] == "a"


def test_worst_refuses_a_bad_sense_or_no_rows():
    with pytest.raises(MeasureError):
        worst({"a": {"mv": 1.0}}, "mv", "least")
    with pytest.raises(MeasureError):
        worst({}, "mv", "min")


# ----------------------------------------------------------------------------
# Start-depth trim and capture counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [[7, 9, 8], [9, 8, 7], [8, 7, 9]])
def test_trim_is_set_by_the_lowest_count_in_any_order(counts):
    assert trim_depth(counts) == 12


def test_trim_at_the_lowest_count_that_leaves_one():
    assert trim_depth([1, 5]) == 0
    with pytest.raises(MeasureError, match="leaves no trim"):
        trim_depth([0, 5])


@pytest.mark.parametrize("counts", [[], [7, 7.5], [7, float("nan")], [-1, 7]])
def test_trim_refuses_bad_counts(counts):
    with pytest.raises(MeasureError):
        trim_depth(counts)


def test_count_table():
    assert count_table([8, 7, 8, 7, 7]) == "7 (3), 8 (2)"
    with pytest.raises(MeasureError):
        count_table([])
    with pytest.raises(MeasureError):
        count_table([7, 6.5])
