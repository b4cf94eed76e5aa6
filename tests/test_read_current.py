# ============================================================================
# test_read_current.py    read current by two methods
# ============================================================================

import os

import pytest

from eritrack import netlist
from eritrack.bench import figures, run
from eritrack.measure import MeasureError
from eritrack.primitives.bitcell import LONG, MINIMUM, bitcell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.mark.parametrize("sizes, name", [(MINIMUM, "bitcell"), (LONG, "bitcell_long")])
def test_operating_point_agrees_with_the_bitline_slope(tmp_path, sizes, name):
    (tmp_path / "build" / "spice").mkdir(parents=True)
    netlist.write(bitcell(name, sizes), str(tmp_path / "build" / "spice" / f"{name}.spice"))
    held = run(os.path.join(BENCHES, "read_current.sp"), name, str(tmp_path), ["read_current_ua"])
    slope = run(os.path.join(BENCHES, "read_discharge.sp"), name, str(tmp_path), ["read_current_ua"])
    print(f"{name}: {held['read_current_ua']:.2f} uA held, {slope['read_current_ua']:.2f} uA from the slope")
    assert 0.9 < slope["read_current_ua"] / held["read_current_ua"] < 1.1


def test_figure_lines_are_read():
    assert figures("x\nread_current_ua = 10.25\nother text = words here\n") == {"read_current_ua": 10.25}


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        figures("read_current_ua = ten")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="printed no read_current_ua"):
        run(os.path.join(CASES, "no_figure.sp"), "bitcell", str(tmp_path), ["read_current_ua"])


def test_failing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(os.path.join(CASES, "broken.sp"), "bitcell", str(tmp_path), ["read_current_ua"])


def test_parameter_is_set_before_the_end(tmp_path):
    found = run(os.path.join(CASES, "parameter.sp"), "bitcell", str(tmp_path), ["doubled"], params={"base": 21})
    assert found == {"doubled": 42}


@pytest.mark.parametrize("params", [{"not a name": 1}, {"base": "21 extra"}])
def test_bad_parameter_fails(tmp_path, params):
    with pytest.raises(MeasureError):
        run(os.path.join(CASES, "parameter.sp"), "bitcell", str(tmp_path), ["doubled"], params=params)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="ngspice is not on the PATH"):
        run(os.path.join(BENCHES, "read_current.sp"), "bitcell", str(tmp_path), ["read_current_ua"])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="no kit .spiceinit"):
        run(os.path.join(BENCHES, "read_current.sp"), "bitcell", str(tmp_path), ["read_current_ua"])
