# ============================================================================
# test_timing.py    hand formulas of the timing study against ngspice
# ============================================================================

import os

import pytest

from eritrack import netlist
from eritrack.bench import run
from eritrack.catalog import CELLS
from eritrack.measure import MeasureError
from eritrack.timing import development_time, units_captured

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUDY = os.path.join(ROOT, "benches", "study")


def write_netlist(name):
    folder = os.path.join(ROOT, "build", "spice")
    os.makedirs(folder, exist_ok=True)
    netlist.write(CELLS[name](), os.path.join(folder, f"{name}.spice"))


# ----------------------------------------------------------------------------
# Against simulation
# ----------------------------------------------------------------------------

def test_development_time_agrees_with_the_data_column():
    write_netlist("column16_wr")
    wanted = ["i_cell_ua", "c_bl_ff", "q_push_fc", "t_dev_ps"]
    found = run(os.path.join(STUDY, "data_column.sp"), "column16_wr", ROOT, wanted)
    hand = development_time(found["c_bl_ff"] * 1e-15, 0.075, found["q_push_fc"] * 1e-15,
                            found["i_cell_ua"] * 1e-6) * 1e12
    print(f"t_dev {found['t_dev_ps']:.0f} ps simulated, {hand:.0f} ps by hand")
    assert 0.7 < hand / found["t_dev_ps"] < 1.3


def test_capture_count_and_output_follow_the_interval():
    wanted = ["capture_count", "out_ps", "tau_ps", "tau_back_ps"]
    short, long = (run(os.path.join(STUDY, "tmc.sp"), "tmc8", ROOT, wanted, params={"t": f"{interval}p"})
                   for interval in (150, 350))
    steps = long["capture_count"] - short["capture_count"]
    print(f"counts {short['capture_count']:.0f} and {long['capture_count']:.0f}, tau {short['tau_ps']:.1f} ps")
    hand_steps = units_captured(350e-12, short["tau_ps"] * 1e-12) - units_captured(150e-12, short["tau_ps"] * 1e-12)
    assert abs(steps - hand_steps) <= 1
    assert 0.67 < long["capture_count"] / (350 / long["tau_ps"]) < 1.5
    hand = 200 + 2 * steps * short["tau_back_ps"]
    assert 0.95 < (long["out_ps"] - short["out_ps"]) / hand < 1.05


# ----------------------------------------------------------------------------
# Formulas
# ----------------------------------------------------------------------------

def test_development_time_by_hand():
    assert development_time(30e-15, 0.075, 0.4e-15, 4e-6) == pytest.approx(662.5e-12)


@pytest.mark.parametrize("args", [(0, 0.075, 0, 4e-6), (30e-15, 0, 0, 4e-6), (30e-15, 0.075, 0, 0),
                                  (30e-15, 0.075, -1e-18, 4e-6), (30e-15, 0.075, 0, -1e-9)])
def test_development_time_refuses_bad_values(args):
    with pytest.raises(MeasureError):
        development_time(*args)


def test_units_captured_at_and_past_an_edge():
    assert units_captured(250e-12, 50e-12, 0) == 5
    assert units_captured(249.9e-12, 50e-12, 0) == 4
    assert units_captured(260e-12, 50e-12, 10e-12) == 5


@pytest.mark.parametrize("tau", [0, -50e-12])
def test_units_captured_refuses_a_bad_unit(tau):
    with pytest.raises(MeasureError, match="unit delay"):
        units_captured(250e-12, tau)


def test_units_captured_refuses_an_interval_under_the_offset():
    with pytest.raises(MeasureError, match="shorter"):
        units_captured(5e-12, 50e-12, 10e-12)

