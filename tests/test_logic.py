# ============================================================================
# test_logic.py    gates on one row and the latch
# ============================================================================

import os

import pytest

from eritrack import netlist
from eritrack.bench import run
from eritrack.cell import CellError
from eritrack.primitives.logic import HEIGHT, SLOT, Input, gate, inv, latch, nand2, nand3, nor2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def devices_of(cell):
    return {device.name: device for device in cell.devices}


def terminals(device):
    return device.gate, {device.drain, device.source}


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def test_inverter_fingers_share_one_input():
    cell = inv("inv_x4", 300, 600, fingers=4)
    devices = devices_of(cell)
    assert len(devices) == 8 and cell.ports == ["A", "Y", "VDD", "VSS"]
    for n in range(4):
        assert terminals(devices[f"N{n}"]) == ("A", {"Y", "VSS"})
        assert terminals(devices[f"P{n}"]) == ("A", {"Y", "VDD"})
    assert cell.width == SLOT * 10 and cell.height == HEIGHT


def test_nand2_puts_a_next_to_the_output():
    devices = devices_of(nand2("nand2_tmc", (1300, 1300), (1300, 800)))
    assert terminals(devices["N1"]) == ("A", {"Y", "S1"})
    assert terminals(devices["N0"]) == ("B", {"S1", "VSS"})
    assert terminals(devices["P0"]) == ("B", {"Y", "VDD"}) and devices["P0"].w == 800
    assert terminals(devices["P1"]) == ("A", {"Y", "VDD"}) and devices["P1"].w == 1300


def test_nand3_stack_and_nor2_stack():
    three = devices_of(nand3("nand3_x1", 900, 600))
    assert terminals(three["N2"]) == ("A", {"Y", "S2"})
    assert terminals(three["N1"]) == ("B", {"S1", "S2"})
    assert terminals(three["N0"]) == ("C", {"S1", "VSS"})
    two = devices_of(nor2("nor2_x1", 300, 1200))
    assert terminals(two["P1"]) == ("A", {"Y", "S1"})
    assert terminals(two["P0"]) == ("B", {"S1", "VDD"})
    assert sorted(two[n].gate for n in ("N0", "N1")) == ["A", "B"]
    assert all(terminals(two[n])[1] == {"Y", "VSS"} for n in ("N0", "N1"))


@pytest.mark.parametrize("wn, wp", [(145, 600), (1505, 600), (300, 295), (300, 1305)])
def test_widths_just_past_the_row_are_refused(wn, wp):
    with pytest.raises(CellError, match="outside the row"):
        inv("x", wn, wp)


@pytest.mark.parametrize("wn, wp", [(150, 600), (1500, 600), (300, 300), (300, 1300)])
def test_widths_at_the_row_ends_are_drawn(wn, wp):
    assert inv("x", wn, wp).devices


def test_wrong_column_count_and_second_jog_are_refused():
    with pytest.raises(CellError, match="columns"):
        gate("x", [Input("A", 300, 600)], [("VSS", "VDD")])
    with pytest.raises(CellError, match="second jog"):
        gate("x", [Input("A", 300, 600), Input("B", 300, 600)], [("Z", "VDD"), ("Y", "Y"), ("Z", "VDD")])


def test_no_multiplier_in_any_gate():
    for cell in (inv("a", 300, 600, 2), nand2("b", (600, 600), (600, 600)), nand3("c", 900, 600),
                 nor2("d", 300, 1200), latch()):
        assert "m=" not in netlist.write(cell)


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

def test_latch_holds_four_nand2_and_two_inverters():
    cell = latch()
    names = sorted(instance.cell.name for instance in cell.instances)
    assert names == ["inv_x1", "inv_x1", "nand2_x1", "nand2_x1", "nand2_x1", "nand2_x1"]
    assert cell.ports == ["D", "CLK", "Q", "QB", "VDD", "VSS"]


def test_latch_is_transparent_while_clock_is_low():
    folder = os.path.join(ROOT, "build", "spice")
    os.makedirs(folder, exist_ok=True)
    netlist.write(latch(), os.path.join(folder, "latch_x1.spice"))
    found = run(os.path.join(CASES, "latch_function.sp"), "latch_x1", ROOT,
                ["q_follow_high", "q_follow_low", "q_held_low", "q_held_high"])
    assert found["q_follow_high"] > 1.1 and found["q_follow_low"] < 0.1
    assert found["q_held_low"] < 0.1 and found["q_held_high"] > 1.1


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mirror, flip", [(False, False), (False, True), (True, False), (True, True)])
def test_gds_puts_a_shape_where_the_instance_says(mirror, flip):
    import klayout.db as kdb
    from eritrack import gds
    from eritrack.cell import Cell, Instance

    sub = Cell("sub", ["A"], width=1000, height=2000)
    sub.pin("A", "Metal1", 100, 200, 300, 600)
    top = Cell("top", ["A"], width=5000, height=5000)
    instance = top.add(Instance("I", sub, 1500, 700, mirror=mirror, nets={"A": "A"}, flip=flip))
    top.pins.append(sub.pins[0].__class__("A", "Metal1", instance.place((100, 200, 300, 600))))
    layout = kdb.Layout()
    path = os.path.join(ROOT, "build", f"flip_{mirror}_{flip}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    gds.library(top).write_gds(path)
    layout.read(path)
    shapes = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0)))
    box = shapes.bbox()
    assert (box.left, box.bottom, box.right, box.top) == instance.place((100, 200, 300, 600))


@pytest.mark.parametrize("nets, fits", [(11, True), (12, False)])
def test_row_takes_one_track_a_net_up_to_the_last(nets, fits):
    from eritrack.cell import CellError as Refused
    from eritrack.primitives.logic import TRACKS, Row

    assert len(TRACKS) == 11
    row = Row("r", ["VDD", "VSS"])
    small = inv("inv_x1", 300, 600)
    # every net has a pin in the first half and one in the second, so all spans overlap
    for n in range(nets):
        row.place(f"L{n}", small, {"A": f"N{n}", "Y": f"X{n}", "VDD": "VDD", "VSS": "VSS"})
    for n in range(nets):
        row.place(f"R{n}", small, {"A": f"N{n}", "Y": f"Z{n}", "VDD": "VDD", "VSS": "VSS"})
    if fits:
        row.wire()
        assert len(row.cell.shapes["Metal3"]) == nets
    else:
        with pytest.raises(Refused, match="no Metal3 track left"):
            row.wire()
