# ============================================================================
# test_generators.py    bitcell family, precharge and columns
# ============================================================================

import pytest

from eritrack import netlist
from eritrack.blocks.column import column, replica_column
from eritrack.cell import CellError
from eritrack.catalog import CELLS
from eritrack.primitives.bitcell import LONG, M_MAX, MINIMUM, Sizes, bitcell, dummy_cell, frame, replica_cell
from eritrack.primitives.precharge import precharge


@pytest.mark.parametrize("sizes", [MINIMUM, Sizes(l_ax=3400), Sizes(l_ax=3400, l_pu=2500),
                                   Sizes(l_ax=135, l_pd=135, l_pu=135), LONG])
def test_bitcell_builds_over_its_range(sizes):
    cell = bitcell("b", sizes)
    assert [device.name for device in cell.devices] == ["PD_L", "PD_R", "PU_L", "PU_R", "PG_L", "PG_R"]
    assert cell.width % 10 == 0 and cell.height == frame(sizes).height


@pytest.mark.parametrize("sizes", [Sizes(l_ax=125), Sizes(l_ax=10005), Sizes(w_ax=145), Sizes(l_pu=132)])
def test_bitcell_outside_its_range_is_refused(sizes):
    with pytest.raises(CellError):
        bitcell("b", sizes)


def test_family_shares_the_footprint():
    for sizes in (MINIMUM, LONG):
        sizes_of = {(cell.width, cell.height) for cell in (bitcell("b", sizes), dummy_cell("d", sizes),
                                                            *(replica_cell("r", sizes, m) for m in range(1, M_MAX + 1)))}
        assert len(sizes_of) == 1


@pytest.mark.parametrize("m", [0, 4, 1.5, 2.0, "2", True])
def test_replica_ratio_off_limits_is_refused(m):
    with pytest.raises(CellError, match="whole number from 1 to 3"):
        replica_cell("r", MINIMUM, m)


@pytest.mark.parametrize("m", [1, 3])
def test_replica_ratio_at_the_limits_widens_the_access(m):
    cell = replica_cell("r", LONG, m)
    access = {device.name: device for device in cell.devices}
    assert access["PG_L"].w == m * LONG.w_ax and access["PG_L"].l == LONG.l_ax
    assert access["PG_L"].gate == "RWL" and {access["PG_L"].source, access["PG_L"].drain} == {"BL", "VSS"}
    assert access["PG_R"].gate == "VSS"


def test_dummy_gates_are_tied_low():
    devices = {device.name: device for device in dummy_cell("d", LONG).devices}
    assert devices["PG_L"].gate == devices["PG_R"].gate == "VSS"


def test_precharge_matches_the_column_pitch():
    for sizes in (MINIMUM, LONG):
        assert precharge("p", sizes).width == bitcell("b", sizes).width


def test_columns_connect_every_row():
    cell = column("c", LONG)
    text = netlist.write(cell)
    assert len(cell.instances) == 17
    for row in range(16):
        assert f"WL{row}" in cell.ports
    assert all(instance.nets.get("BL") == "BL" for instance in cell.instances)
    assert len([line for line in text.splitlines() if line.startswith("XR") and line.endswith(" bitcell_c")]) == 16


def test_conv_column_has_two_replica_cells():
    cell = replica_column("rc", LONG)
    kinds = [instance.cell.name for instance in cell.instances]
    assert kinds.count("replica_rc") == 2 and kinds.count("dummy_rc") == 14
    assert cell.ports == ["RBL", "RWL", "RPRE_B", "VDD", "VSS"]
    assert {instance.nets["BL"] for instance in cell.instances} == {"RBL"}


def test_catalogue_builds():
    for name, make in CELLS.items():
        assert make().name == name


@pytest.mark.parametrize("sizes", [MINIMUM, LONG])
def test_precharge_implant_reaches_both_edges(sizes):
    cell = precharge("p", sizes)
    spans = [box for box in cell.shapes["pSD"] if box[0] == 0 and box[2] == cell.width]
    assert len(spans) == 2
