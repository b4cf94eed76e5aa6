# ============================================================================
# column.py    data column and CONV replica column of 16 rows
# ============================================================================
"""Columns tiled from the primitives.

Row 0 sits at the bottom, odd rows are mirrored about x, and the precharge
abuts the top row.  The CONV column puts its replica cells next to the
bottom end, where the replica control line enters.
"""

from ..primitives.bitcell import MINIMUM, bitcell, dummy_cell, replica_cell
from ..primitives.precharge import precharge
from ..tiler import Tiler

ROWS = 16


def _stack(name, rows, top, pitch):
    tiler = Tiler(name, pitch[0], pitch[1])
    for row, cell in enumerate(rows):
        tiler.place(cell, 0, row * pitch[1], mirror=row % 2 == 1, name=f"R{row}")
    tiler.place(top, 0, len(rows) * pitch[1], name="PRE")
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
