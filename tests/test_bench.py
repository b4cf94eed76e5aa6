# ============================================================================
# test_bench.py    refusals of the ngspice bench runner
# ============================================================================

import os

import pytest

from eritrack.bench import figures, run
from eritrack.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def bench(tmp_path, name, params=None):
    return run(os.path.join(CASES, name), "bitcell", str(tmp_path), ["level"], params=params)


# ----------------------------------------------------------------------------
# Figures read from the log
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["t_ps = 420.5\nsense_ps = 80\nt_ps = 431.5\n",
                                  "t_ps = 4.205e+02\nt_ps = 419\n",
                                  "q_level = 1.199986e+00\nq_level = 1.19998\n"])
def test_figure_printed_twice_with_two_values_fails(text):
    with pytest.raises(MeasureError, match="printed twice"):
        figures(text)


@pytest.mark.parametrize("text, value", [("t_ps = 420.5\nt_ps = 4.205e+02\n", 420.5),
                                         ("q_level = 1.199986e+00\nq_level = 1.19999\n", 1.199986),
                                         ("q_level = 1.19999\nq_level = 1.199986e+00\n", 1.199986)],
                         ids=["one_value", "meas_then_echo", "echo_then_meas"])
def test_figure_printed_twice_with_one_value_is_read(text, value):
    assert figures(text) == {text.split()[0]: value}


# ----------------------------------------------------------------------------
# Runs that ngspice refuses
# ----------------------------------------------------------------------------

def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(MeasureError, match="exit 1"):
        bench(tmp_path, "bench_exit.sp")


def test_error_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="reported an error"):
        bench(tmp_path, "bench_error_line.sp")


def test_parameter_without_end_line_fails(tmp_path):
    assert bench(tmp_path, "bench_no_end.sp") == {"level": 1.0}
    with pytest.raises(MeasureError, match="no .end line to set base before"):
        bench(tmp_path, "bench_no_end.sp", params={"base": 1})
