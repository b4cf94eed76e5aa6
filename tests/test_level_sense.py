# ============================================================================
# test_level_sense.py    level-sense inverter and its reset variant
# ============================================================================

import pytest

from eritrack import netlist
from eritrack.cell import CellError
from eritrack.primitives.bitcell import LONG, MINIMUM, WEAK_READ, frame
from eritrack.primitives.level_sense import level_sense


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
