# ============================================================================
# test_replica_line.py    fingered replica cells, precharge, foot and lines
# ============================================================================

import os

import pytest

from eritrack import netlist
from eritrack.bench import run
from eritrack.blocks.column import replica_line
from eritrack.cell import CellError
from eritrack.primitives.bitcell import NMOS_Y, TRACK_Y, WEAK_READ, Sizes, bitcell, frame, replica_cell_fingered
from eritrack.primitives.foot_driver import foot_driver
from eritrack.primitives.precharge import rbl_precharge

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUDY = os.path.join(ROOT, "benches", "study")


def devices_of(cell):
    return {device.name: device for device in cell.devices}


# ----------------------------------------------------------------------------
# Replica cell in fingers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("m, drains", [(1, 1), (2, 1), (3, 2)])
@pytest.mark.parametrize("foot", [False, True])
def test_fingers_share_their_bitline_contacts(m, drains, foot):
    cell = replica_cell_fingered("r", WEAK_READ, m, foot=foot)
    tied = "FOOT" if foot else "VSS"
    assert len(cell.devices) == m
    for device in cell.devices:
        assert (device.w, device.l) == (WEAK_READ.w_ax, WEAK_READ.l_ax)
        assert device.gate == "RWL" and {device.drain, device.source} == {"BL", tied} and device.bulk == "VSS"
    # one contact a diffusion, and the drains are those whose metal rises to the BL track
    strip = [box for box in cell.shapes["Cont"] if NMOS_Y <= box[1] and box[3] <= NMOS_Y + 300]
    assert len(strip) == m + 1
    rising = [box for box in strip if any(metal[0] <= box[0] and box[2] <= metal[2] and metal[1] <= box[1]
                                          and metal[3] >= TRACK_Y[1] for metal in cell.shapes["Metal1"])]
    assert len(rising) == drains


def test_fingers_keep_the_footprint_and_the_pins():
    plain, cell = bitcell("b", WEAK_READ), replica_cell_fingered("r", WEAK_READ, 3, foot=True)
    assert (cell.width, cell.height) == (plain.width, plain.height)
    assert cell.ports == ["BL", "BLB", "RWL", "VDD", "VSS", "FOOT"]
    f = frame(WEAK_READ)
    lines = {pin.net: pin.rect for pin in cell.pins if pin.layer == "Metal2" and pin.rect[3] == cell.height}
    assert lines["BL"][0] == f.bl_x - 100 and lines["BLB"][0] == f.blb_x - 100
    rwl = [pin.rect for pin in cell.pins if pin.net == "RWL"]
    assert rwl == [(f.centre - 100, 0, f.centre + 100, cell.height)]


@pytest.mark.parametrize("m", [0, 4, 1.5, "2", True])
def test_finger_count_off_limits_is_refused(m):
    with pytest.raises(CellError, match="whole number from 1 to 3"):
        replica_cell_fingered("r", WEAK_READ, m)


def test_fingers_that_reach_the_poly_bar_are_refused():
    replica_cell_fingered("r", Sizes(w_ax=410, l_ax=800, l_pu=200), 2)
    with pytest.raises(CellError, match="reaches the RWL poly bar"):
        replica_cell_fingered("r", Sizes(w_ax=415, l_ax=800, l_pu=200), 2)


def test_fingers_that_overrun_the_cell_are_refused():
    replica_cell_fingered("r", Sizes(w_ax=200, l_ax=1150, l_pu=200), 3)
    with pytest.raises(CellError, match="more than the cell holds"):
        replica_cell_fingered("r", Sizes(w_ax=200, l_ax=1200, l_pu=200), 3)


# ----------------------------------------------------------------------------
# Precharge and foot driver
# ----------------------------------------------------------------------------

def test_replica_precharge_has_no_equalizer():
    devices = devices_of(rbl_precharge("p", WEAK_READ, 2900))
    assert sorted(devices) == ["PRE1", "PRE2", "PRE_BLB"]
    for name in ("PRE1", "PRE2"):
        assert devices[name].w == 1450 and devices[name].gate == "PRE_B"
        assert {devices[name].drain, devices[name].source} == {"BL", "VDD"}
    assert {devices["PRE_BLB"].drain, devices["PRE_BLB"].source} == {"BLB", "VDD"}


@pytest.mark.parametrize("width", [290, 605, 2901])
def test_replica_precharge_width_that_does_not_split_is_refused(width):
    with pytest.raises(CellError, match="two fingers"):
        rbl_precharge("p", WEAK_READ, width)


def test_replica_precharge_at_its_narrowest():
    assert devices_of(rbl_precharge("p", WEAK_READ, 300))["PRE1"].w == 150


def test_foot_driver_is_an_inverter_onto_foot():
    cell = foot_driver("d", WEAK_READ, 8100, 1000)
    devices = devices_of(cell)
    assert sorted(devices) == ["N1", "N2", "P1", "P2"]
    for name, kind, width, supply in (("N1", "nmos", 4050, "VSS"), ("N2", "nmos", 4050, "VSS"),
                                      ("P1", "pmos", 500, "VDD"), ("P2", "pmos", 500, "VDD")):
        device = devices[name]
        assert device.kind == kind and device.w == width and device.gate == "START"
        assert {device.drain, device.source} == {"FOOT", supply}
    assert cell.width == frame(WEAK_READ).width and cell.feedthrough == ("BL", "RWL")


@pytest.mark.parametrize("widths", [(290, 1000), (8100, 299), (8105, 1000)])
def test_foot_driver_widths_that_do_not_split_are_refused(widths):
    with pytest.raises(CellError, match="two fingers"):
        foot_driver("d", WEAK_READ, *widths)


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

def test_half_line_and_conv_line():
    half = replica_line("h", WEAK_READ, 6, 3, 8, precharge_width=2900)
    kinds = [instance.cell.name for instance in half.instances]
    assert kinds.count("replica_h") == 6 and kinds.count("dummy_h") == 2 and kinds[-1] == "precharge_h"
    assert half.ports == ["RBL", "RWL", "RPRE_B", "VDD", "VSS"]
    conv = replica_line("c", WEAK_READ, 2, 3, precharge_width=900)
    assert [instance.cell.name for instance in conv.instances].count("dummy_c") == 14
    assert " m=" not in netlist.write(half) + netlist.write(conv)


def test_foot_line_puts_its_driver_under_row_zero():
    line = replica_line("h", WEAK_READ, 6, 2, 8, foot_width=5400)
    assert line.ports == ["RBL", "RWL", "RPRE_B", "START", "FOOT", "VDD", "VSS"]
    driver, first = line.instances[0], line.instances[1]
    assert driver.cell.name == "driver_h" and (driver.x, driver.y) == (0, 0)
    assert first.name == "R0" and first.y == driver.cell.height
    assert driver.nets["BL"] == "RBL" and driver.nets["FOOT"] == first.nets["FOOT"] == "FOOT"


def test_foot_line_of_wide_cells_is_refused():
    with pytest.raises(CellError, match="only a replica cell in fingers"):
        replica_line("h", WEAK_READ, 6, 3, 8, foot_width=8100, shared=False)


# ----------------------------------------------------------------------------
# Plain ngspice on the schematic netlists at tt
# ----------------------------------------------------------------------------

def test_fingers_carry_m_times_the_data_cell_current():
    found = run(os.path.join(STUDY, "replica_current.sp"), "", ROOT,
                ["i_data_ua", "ratio_f2", "ratio_f3", "ratio_m3"])
    print(found)
    assert 2.5 < found["i_data_ua"] < 5
    assert 1.8 < found["ratio_f2"] < 2.4 and 2.7 < found["ratio_f3"] < 3.6
    assert found["ratio_f3"] / found["ratio_f2"] == pytest.approx(1.5, rel=0.05)


def test_a_shorter_access_cannot_reach_m_of_three():
    found = run(os.path.join(STUDY, "replica_current.sp"), "", ROOT, ["ratio_l013", "ratio_l030"])
    print(found)
    assert max(found.values()) < 2


def test_equal_sag_on_conv_and_half_lines():
    wanted = ["sag_conv_f3_mv", "sag_ratio_f2", "sag_ratio_f3", "sag_ratio_w3", "sag_ratio_m3",
              "sag_half_foot3_mv", "foot_half_foot3_mv"]
    found = run(os.path.join(STUDY, "replica_sag.sp"), "", ROOT, wanted)
    print(found)
    for name in ("sag_ratio_f2", "sag_ratio_f3", "sag_ratio_w3"):
        assert 0.9 < found[name] < 1.1
    assert found["sag_ratio_m3"] > 2
    assert 20 < found["sag_conv_f3_mv"] < 100
    assert abs(found["sag_half_foot3_mv"]) < 1 and 0 < found["foot_half_foot3_mv"] < 30
