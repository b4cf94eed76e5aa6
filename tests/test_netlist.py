# ============================================================================
# test_netlist.py    hierarchical SPICE writer
# ============================================================================

import re

import pytest

from eritrack import netlist
from eritrack.cell import Cell, CellError, Device, Instance


def inverter(name="inv"):
    cell = Cell(name, ["A", "Y", "VDD", "VSS"], width=1000, height=1000)
    cell.device(Device("MN", "nmos", "Y", "A", "VSS", "VSS", 300, 130))
    cell.device(Device("MP", "pmos", "Y", "A", "VDD", "VDD", 600, 130))
    for port in cell.ports:
        cell.pin(port, "Metal1", 0, 0, 200, 200)
    return cell


def pair(repeat=2):
    child = inverter()
    top = Cell("chain", ["IN", "OUT", "VDD", "VSS"], width=2000, height=1000)
    nets = ["IN"] + [f"n{k}" for k in range(1, repeat)] + ["OUT"]
    for k in range(repeat):
        top.add(Instance(f"I{k}", child, 1000 * k, 0, nets={"A": nets[k], "Y": nets[k + 1], "VDD": "VDD", "VSS": "VSS"}))
    for port in top.ports:
        top.pin(port, "Metal1", 0, 0, 200, 200)
    return top


def test_port_order_and_devices():
    text = netlist.write(inverter())
    assert ".subckt inv A Y VDD VSS" in text
    assert "XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1" in text


def test_hierarchy_leaves_first_and_ports_in_order():
    text = netlist.write(pair())
    assert text.index(".subckt inv") < text.index(".subckt chain")
    assert "XI0 IN n1 VDD VSS inv" in text
    assert "XI1 n1 OUT VDD VSS inv" in text


def test_repeated_instance_is_repeated_lines_never_m():
    text = netlist.write(pair(3))
    lines = [line for line in text.splitlines() if line.startswith("XI")]
    assert len(lines) == 3
    assert not re.search(r"\bm\s*=", "\n".join(lines))


@pytest.mark.parametrize("width, length, words", [(140, 130, "under the kit's minimum"),
                                                   (150, 125, "under the kit's minimum"),
                                                   (150, 132, "off the 5 nm grid"),
                                                   (153, 130, "off the 5 nm grid")])
def test_device_off_limits_is_refused(width, length, words):
    cell = Cell("bad", ["A"], width=1000, height=1000)
    with pytest.raises(CellError, match=words):
        cell.device(Device("M1", "nmos", "A", "A", "A", "A", width, length))


def test_device_at_the_limits_is_accepted():
    cell = Cell("edge", ["A"], width=1000, height=1000)
    cell.device(Device("M1", "nmos", "A", "A", "A", "A", 150, 130))


def test_unknown_kind_is_refused():
    with pytest.raises(CellError, match="unknown kind"):
        Device("M1", "npn", "A", "A", "A", "A", 150, 130).check()


def test_unconnected_instance_port_is_refused():
    top = pair()
    del top.instances[0].nets["VSS"]
    with pytest.raises(CellError, match="leaves VSS unconnected"):
        netlist.write(top)


def test_empty_description_fails():
    with pytest.raises(CellError):
        netlist.write(Cell("empty"))


def test_wiring_only_cell_needs_every_port_to_pass_through():
    ring = Cell("ring", ["VSS"], width=1000, height=1000, feedthrough=("VSS",))
    ring.pin("VSS", "Metal1", 0, 0, 1000, 300)
    assert netlist.write(ring).splitlines()[2:] == [".subckt ring VSS", ".ends ring"]
    wire = Cell("wire", ["A", "VSS"], width=1000, height=1000, feedthrough=("VSS",))
    for port in wire.ports:
        wire.pin(port, "Metal1", 0, 0, 1000, 300)
    with pytest.raises(CellError, match="neither devices nor instances"):
        netlist.write(wire)


def test_transposed_cell_exchanges_x_and_y():
    cell = inverter()
    cell.rect("Metal2", 100, 300, 200, 900)
    flipped = cell.transposed("flipped")
    assert (flipped.width, flipped.height) == (cell.height, cell.width)
    assert (300, 100, 900, 200) in flipped.shapes["Metal2"]
    assert [pin.rect for pin in flipped.pins] == [(0, 0, 200, 200)] * 4
    assert flipped.devices == cell.devices
    with pytest.raises(CellError, match="flat"):
        pair().transposed()
