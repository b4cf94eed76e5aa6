# ============================================================================
# column.py    data column and CONV replica column of 16 rows
# ============================================================================
"""Columns tiled from the primitives.

Row 0 sits at the bottom, odd rows are mirrored about x, and the precharge
abuts the top row.  The CONV column puts its replica cells next to the
bottom end, where the replica control line enters.  A replica line tied to
a foot line stacks its foot driver under row 0, so the rows then sit on the
manufacturing grid rather than the row pitch.
"""

from .. import tech
from ..cell import CellError
from ..primitives.bitcell import MINIMUM, bitcell, dummy_cell, replica_cell, replica_cell_fingered
from ..primitives.foot_driver import foot_driver
from ..primitives.precharge import precharge, rbl_precharge
from ..tiler import Tiler

ROWS = 16


def _stack(name, rows, top, pitch, bottom=None):
    """Rows from y = 0, or above a bottom cell, on the manufacturing grid when there is one."""
    tiler = Tiler(name, pitch[0], tech.GRID if bottom else pitch[1])
    base = 0
    if bottom:
        tiler.place(bottom, 0, 0, name="FOOT_DRIVER")
        base = bottom.height
    for row, cell in enumerate(rows):
        tiler.place(cell, 0, base + row * pitch[1], mirror=row % 2 == 1, name=f"R{row}")
    tiler.place(top, 0, base + len(rows) * pitch[1], name="PRE")
    return tiler


def column(name="column16", sizes=MINIMUM, rows=ROWS):
    """A data column: rows of bitcells under one precharge."""
    cell = bitcell(f"bitcell_{name}", sizes)
    tiler = _stack(name, [cell] * rows, precharge(f"precharge_{name}", sizes), (cell.width, cell.height))
    names = {(f"R{row}", "WL"): f"WL{row}" for row in range(rows)}
    ports = ["BL", "BLB"] + [f"WL{row}" for row in range(rows)] + ["PRE_B", "VDD", "VSS"]
    return tiler.build(ports, names, doc=f"data column of {rows} bitcells with precharge")


def replica_column(name="column16_conv", sizes=MINIMUM, replicas=2, m=1, rows=ROWS):
    """A CONV replica column: replica cells at the bottom, dummy cells above."""
    replica = replica_cell(f"replica_{name}", sizes, m)
    dummy = dummy_cell(f"dummy_{name}", sizes)
    stack = [replica] * replicas + [dummy] * (rows - replicas)
    tiler = _stack(name, stack, precharge(f"precharge_{name}", sizes), (replica.width, replica.height))
    names = {("R0", "BL"): "RBL", ("PRE", "PRE_B"): "RPRE_B"}
    return tiler.build(["RBL", "RWL", "RPRE_B", "VDD", "VSS"], names,
                       doc=f"CONV replica column, {replicas} replica cells (m = {m}) and {rows - replicas} dummy cells")


def replica_line(name, sizes, replicas, m, rows=ROWS, precharge_width=600, foot_width=None, shared=True):
    """A replica column under a replica-line precharge, its cells in shared-contact fingers.

    With foot_width the cells are tied to a foot line, whose driver of that
    pull-down width sits under row 0 and pulls FOOT down on START.  With
    shared=False the cells keep one access m times wide, for comparison.
    """
    foot = foot_width is not None
    if foot and not shared:
        raise CellError(f"{name}: only a replica cell in fingers can be tied to a foot line")
    if shared:
        replica = replica_cell_fingered(f"replica_{name}", sizes, m, foot=foot)
    else:
        replica = replica_cell(f"replica_{name}", sizes, m)
    dummy = dummy_cell(f"dummy_{name}", sizes)
    top = rbl_precharge(f"precharge_{name}", sizes, precharge_width)
    driver = foot_driver(f"driver_{name}", sizes, foot_width) if foot else None
    stack = [replica] * replicas + [dummy] * (rows - replicas)
    tiler = _stack(name, stack, top, (replica.width, replica.height), driver)
    names = {("R0", "BL"): "RBL", ("PRE", "PRE_B"): "RPRE_B"}
    ports = ["RBL", "RWL", "RPRE_B"] + (["START", "FOOT"] if foot else []) + ["VDD", "VSS"]
    access = "in shared-contact fingers" if shared else "as one wide access"
    tied = f"tied to a foot line with a {foot_width / 1000:g} um pull-down on START" if foot else "tied to VSS"
    return tiler.build(ports, names,
                       doc=f"replica line, {replicas} replica cells (m = {m} {access}) and {rows - replicas} dummy "
                           f"cells under a {precharge_width / 1000:g} um precharge, {tied}")
