# ============================================================================
# test_tiler.py    abutment, shorts and the pitch grid
# ============================================================================

import pytest

from eritrack.cell import Cell, CellError, Device
from eritrack.tiler import Tiler, touching


def block(name, left, right, width=1000, height=1000):
    """A cell with one Metal1 pin on each side edge."""
    ports = sorted({left, right})
    cell = Cell(name, ports, width=width, height=height)
    cell.device(Device("M1", "nmos", left, right, left, right, 150, 130))
    cell.pin(left, "Metal1", 0, 400, 200, 600)
    cell.pin(right, "Metal1", width - 200, 400, width, 600)
    return cell


def test_abutment_joins_the_shared_net():
    a, b = block("a", "X", "N"), block("b", "N", "Y")
    tiler = Tiler("row", 1000, 1000)
    tiler.place(a, 0, 0, name="A")
    tiler.place(b, 1000, 0, name="B")
    nets = tiler.nets()
    assert nets[("A", "N")] == nets[("B", "N")] == "N"
    assert nets[("A", "X")] == "X" and nets[("B", "Y")] == "Y"
    cell = tiler.build(["X", "Y"])
    assert cell.width == 2000 and [one.nets for one in cell.instances][0]["N"] == "N"


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_touching_pins_of_different_nets_are_refused(order):
    a, b = block("a", "X", order[0]), block("b", order[1], "Y")
    tiler = Tiler("row", 1000, 1000)
    tiler.place(a, 0, 0, name="A")
    tiler.place(b, 1000, 0, name="B")
    with pytest.raises(CellError, match=f"pin {order[0]} of A .* touches pin {order[1]} of B"):
        tiler.nets()


def test_given_names_that_abutment_joins_are_refused():
    a, b = block("a", "X", "N"), block("b", "N", "Y")
    tiler = Tiler("row", 1000, 1000)
    tiler.place(a, 0, 0, name="A")
    tiler.place(b, 1000, 0, name="B")
    with pytest.raises(CellError, match="nets N1 and N2 are joined"):
        tiler.nets({("A", "N"): "N1", ("B", "N"): "N2"})


@pytest.mark.parametrize("x, y", [(5, 0), (0, 995), (1005, 1000)])
def test_off_grid_placement_is_refused(x, y):
    with pytest.raises(CellError, match="off the 1000 x 1000 nm pitch grid"):
        Tiler("row", 1000, 1000).place(block("a", "X", "Y"), x, y)


def test_width_off_the_column_pitch_is_refused():
    with pytest.raises(CellError, match="not a whole number"):
        Tiler("row", 1000, 1000).place(block("a", "X", "Y", width=1500), 0, 0)


def test_overlap_is_refused():
    tiler = Tiler("row", 1000, 1000)
    tiler.place(block("a", "X", "Y", width=2000), 0, 0, name="A")
    with pytest.raises(CellError, match="overlaps A"):
        tiler.place(block("b", "X", "Y"), 1000, 0, name="B")


def test_mirrored_row_keeps_pins_on_the_grid():
    cell = Cell("r", ["T"], width=1000, height=1000)
    cell.device(Device("M1", "nmos", "T", "T", "T", "T", 150, 130))
    cell.pin("T", "Metal2", 400, 900, 600, 1000)
    tiler = Tiler("col", 1000, 1000)
    tiler.place(cell, 0, 0, name="A")
    tiler.place(cell, 0, 1000, mirror=True, name="B")
    nets = tiler.nets()
    assert nets[("A", "T")] == nets[("B", "T")]


def test_corner_contact_is_no_touch():
    assert not touching((0, 0, 10, 10), (10, 10, 20, 20))
    assert touching((0, 0, 10, 10), (10, 0, 20, 10))
    assert not touching((0, 0, 10, 10), (11, 0, 20, 10))


@pytest.mark.parametrize("thing", [None, "bitcell", {"name": "x"}])
def test_garbled_cell_is_refused(thing):
    with pytest.raises(CellError, match="only a Cell"):
        Tiler("row", 1000, 1000).place(thing, 0, 0)


def test_empty_cell_is_refused():
    with pytest.raises(CellError):
        Tiler("row", 1000, 1000).place(Cell("empty", width=1000, height=1000), 0, 0)


def test_empty_tile_is_refused():
    with pytest.raises(CellError, match="nothing is placed"):
        Tiler("row", 1000, 1000).build(["X"])
