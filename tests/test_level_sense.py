# ============================================================================
# test_level_sense.py    level-sense inverter and its reset variant
# ============================================================================

import os
import shutil

import pytest

from eritrack import bench, netlist
from eritrack.catalog import CELLS
from eritrack.cell import CellError
from eritrack.primitives.bitcell import LONG, MINIMUM, WEAK_READ, Sizes, frame
from eritrack.primitives.level_sense import level_sense, level_sense_buffered

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def devices_of(cell):
    return {device.name: device for device in cell.devices}


def test_inverter_has_the_study_devices():
    cell = level_sense()
    devices = devices_of(cell)
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert sorted(devices) == ["N1", "N2", "P1", "P2"]
    for name in ("P1", "P2"):
        finger = devices[name]
        assert finger.kind == "pmos" and (finger.w, finger.l) == (2000, 130)
        assert finger.gate == "A" and {finger.drain, finger.source} == {"Y", "VDD"} and finger.bulk == "VDD"
    upper, lower = devices["N1"], devices["N2"]
    for device in (upper, lower):
        assert device.kind == "nmos" and (device.w, device.l) == (150, 130)
        assert device.gate == "A" and device.bulk == "VSS"
    assert {upper.drain, upper.source} == {"Y", "MID"}
    assert {lower.drain, lower.source} == {"MID", "VSS"}


def test_inverter_is_pitch_matched_to_the_weak_read_column():
    cell = level_sense()
    assert cell.width == frame(WEAK_READ).width == 4590
    assert level_sense("wide", LONG).width == frame(LONG).width


def test_input_meets_the_replica_bitline():
    cell = level_sense()
    pins = [pin.rect for pin in cell.pins if pin.net == "A"]
    assert pins and all(rect[0] == 155 and rect[2] == 355 and rect[3] == cell.height for rect in pins)


def test_reset_adds_pre_and_its_device():
    plain, cell = level_sense(), level_sense("level_sense_reset", reset=True)
    assert cell.ports == ["A", "Y", "VDD", "VSS", "PRE"]
    assert (cell.width, cell.height) == (plain.width, plain.height)
    added = devices_of(cell)["RESET"]
    assert added.kind == "nmos" and (added.w, added.l) == (1000, 130)
    assert added.gate == "PRE" and {added.drain, added.source} == {"Y", "VSS"}
    assert set(devices_of(cell)) - set(devices_of(plain)) == {"RESET"}
    line = [pin.rect for pin in cell.pins if pin.net == "PRE"]
    assert line == [(0, line[0][1], cell.width, line[0][3])]


@pytest.mark.parametrize("reset", [False, True])
def test_netlist_has_no_multiplier(reset):
    text = netlist.write(level_sense("ls", reset=reset))
    assert " m=" not in text
    assert text.count("sg13_lv_pmos w=2u l=0.13u") == 2


def test_narrow_pitch_is_refused():
    with pytest.raises(CellError, match="under the 4100 nm"):
        level_sense("ls", MINIMUM)


# ----------------------------------------------------------------------------
# Buffered level sense
# ----------------------------------------------------------------------------

def test_buffered_has_a_small_first_stage_and_two_inverters():
    cell = level_sense_buffered()
    devices = devices_of(cell)
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    expected = {"P1": ("pmos", 600, "A"), "N1": ("nmos", 150, "A"), "N2": ("nmos", 150, "A"),
                "BP": ("pmos", 300, "SENSE"), "BN": ("nmos", 600, "SENSE"),
                "OP1": ("pmos", 2000, "BUFFER"), "OP2": ("pmos", 2000, "BUFFER"), "ON": ("nmos", 1000, "BUFFER")}
    assert {name: (one.kind, one.w, one.gate) for name, one in devices.items()} == expected
    assert all(one.l == 130 and one.fingers == 1 for one in devices.values())
    assert all(one.bulk == ("VDD" if one.kind == "pmos" else "VSS") for one in devices.values())

    # three inversions from A to Y, so Y rises as A falls, as in level_sense
    output = {"P1": "SENSE", "N1": "SENSE", "BP": "BUFFER", "BN": "BUFFER", "OP1": "Y", "OP2": "Y", "ON": "Y"}
    for name, net in output.items():
        one = devices[name]
        rail = "VDD" if one.kind == "pmos" else "VSS"
        assert {one.drain, one.source} == {net, rail} or name == "N1" and {one.drain, one.source} == {net, "MID"}
    assert {devices["N2"].drain, devices["N2"].source} == {"MID", "VSS"}


def test_buffered_is_pitch_matched_with_the_input_under_the_bitline():
    cell = level_sense_buffered()
    assert cell.width == frame(WEAK_READ).width == 4590
    pins = [pin.rect for pin in cell.pins if pin.net == "A"]
    assert pins and all(rect[0] == 155 and rect[2] == 355 and rect[3] == cell.height for rect in pins)
    straps = {(pin.net, pin.rect[0], pin.rect[2]) for pin in cell.pins if pin.layer == "Metal2" and pin.net in ("VDD", "VSS")}
    assert straps == {("VDD", 1895, 2095), ("VSS", 2495, 2695)}
    assert [pin.layer for pin in cell.pins if pin.net == "Y"] == ["Metal2"]
    assert all(x0 >= 0 and x1 <= cell.width for x0, _, x1, _ in cell.shapes["NWell"])


def test_buffered_needs_the_weak_read_pitch():
    # the weak-read pitch of 4590 nm is exactly what the row of devices and its wells need
    level_sense_buffered("lsb", Sizes(w_ax=200, l_ax=800, l_pu=200))
    with pytest.raises(CellError, match="under the 4590 nm"):
        level_sense_buffered("lsb", Sizes(w_ax=200, l_ax=795, l_pu=200))


def test_buffered_reset_adds_only_its_device_and_pre():
    plain, cell = level_sense_buffered(), level_sense_buffered("level_sense_buffered_reset", reset=True)
    assert cell.ports == ["A", "Y", "VDD", "VSS", "PRE"]
    assert (cell.width, cell.height) == (plain.width, plain.height)
    assert set(devices_of(cell)) - set(devices_of(plain)) == {"RESET"}
    assert all(devices_of(cell)[name] == one for name, one in devices_of(plain).items())
    added = devices_of(cell)["RESET"]
    assert added.kind == "nmos" and (added.w, added.l) == (1000, 130)
    assert added.gate == "PRE" and {added.drain, added.source} == {"Y", "VSS"}
    line = [pin for pin in cell.pins if pin.net == "PRE"]
    assert [(pin.layer, pin.rect[0], pin.rect[2]) for pin in line] == [("Metal3", 0, cell.width)]


@pytest.mark.parametrize("reset", [False, True])
def test_buffered_netlist_has_no_multiplier(reset):
    text = netlist.write(level_sense_buffered("lsb", reset=reset))
    assert " m=" not in text
    assert text.count("sg13_lv_pmos w=0.6u l=0.13u") == 1


def test_buffered_trip_and_input_charge(tmp_path):
    # The deck is copied, so its relative includes find these netlists and not the build's.
    cell = level_sense_buffered("level_sense_buffered")
    folder = tmp_path / "build" / "spice"
    folder.mkdir(parents=True)
    for one in (cell, level_sense(), CELLS["inv_x1"]()):
        netlist.write(one, str(folder / f"{one.name}.spice"))
    deck = tmp_path / "benches" / "study" / "level_sense_trip.sp"
    deck.parent.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "benches", "study", "level_sense_trip.sp"), deck)
    found = bench.run(str(deck), cell.name, str(tmp_path), ["trip_v", "q_in_fc", "c_in_ff", "delay_ps"])
    assert 0.65 <= found["trip_v"] <= 0.85
    assert found["c_in_ff"] < 2.0
    assert found["delay_ps"] < 400
