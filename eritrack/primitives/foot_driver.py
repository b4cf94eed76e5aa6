# ============================================================================
# foot_driver.py    foot-line driver under a replica column
# ============================================================================
"""An inverter from START to FOOT, pitch matched to the replica column.

FOOT stands at VDD while START is low, so the replica cells tied to it draw
no current, and falls on the start edge.  Both devices are two fingers
around one FOOT drain column under the FOOT line.  The VDD rail and its N
tap lie along the bottom edge, and the top edge mirrors the bottom edge of
a column (VSS rail, tap and pSD).  BL passes through on Metal2 and RWL on
Metal3, and START arrives on Metal2 at the bottom edge.
"""

from .. import tech
from ..cell import Cell, CellError
from ..mos import Side, poly_contact, transistor, via_stack
from .bitcell import FOOT_X, PSD_TAP, PTAP, WEAK_READ, describe, frame
from .level_sense import PMOS_Y, edge_supplies

START_X = 1200                  # START via stack, between BL and the VDD strap
CONTACT = 140


def foot_driver(name="foot_driver", sizes=WEAK_READ, w_pull_down=4000, w_pull_up=1000):
    for label, value in (("pull-down", w_pull_down), ("pull-up", w_pull_up)):
        if value % 2 or value // 2 < tech.W_MIN or not tech.on_grid(value // 2):
            raise CellError(f"{name}: the {label} width of {value} nm must split into two fingers of at least "
                            f"{tech.W_MIN} nm on the {tech.GRID} nm grid")
    f = frame(sizes)
    w, c = f.width, f.centre
    down, up = w_pull_down // 2, w_pull_up // 2
    pmos_band = max(up, 300)
    well_top = PMOS_Y + pmos_band + tech.NW_C
    nmos_y = well_top + tech.NW_D
    nmos_top = nmos_y + max(down, 300)
    poly_top = nmos_top + tech.GAT_C
    height = max(nmos_top + tech.ACT_B + PTAP[1], nmos_top + tech.PSD_J + PSD_TAP, poly_top + tech.GAT_D + PTAP[1])
    height = tech.snap(height)
    cell = Cell(name, ["START", "FOOT", "BL", "RWL", "VDD", "VSS"], width=w, height=height,
                feedthrough=("BL", "RWL"),
                doc=f"foot-line driver, pull-down {w_pull_down / 1000:g} um and pull-up {w_pull_up / 1000:g} um "
                    f"in two fingers, pitch of the bitcell with {describe(sizes)}")

    # supplies
    edge_supplies(cell, f)
    cell.rect("NWell", 0, 0, w, well_top)

    # both devices on two gate lines around the FOOT column
    reach = CONTACT + tech.CNT_A + tech.CNT_C
    inner = 2 * CONTACT + tech.CNT_A
    left = FOOT_X - tech.CNT_A // 2 - CONTACT - tech.L_MIN
    right = FOOT_X + tech.CNT_A // 2 + CONTACT
    gap = (PMOS_Y + pmos_band + nmos_y) // 2
    p1 = transistor(cell, "P1", "pmos", left, PMOS_Y, up, tech.L_MIN, Side("VDD", reach), "START",
                    Side("FOOT", inner), "VDD", poly_above=gap + 150 - PMOS_Y - up)
    p2 = transistor(cell, "P2", "pmos", right, PMOS_Y, up, tech.L_MIN, Side("FOOT", inner, False), "START",
                    Side("VDD", reach), "VDD", poly_above=gap + 150 - PMOS_Y - up)
    n1 = transistor(cell, "N1", "nmos", left, nmos_y, down, tech.L_MIN, Side("VSS", reach), "START",
                    Side("FOOT", inner), "VSS", poly_below=nmos_y - gap + 150)
    n2 = transistor(cell, "N2", "nmos", right, nmos_y, down, tech.L_MIN, Side("FOOT", inner, False), "START",
                    Side("VSS", reach), "VSS", poly_below=nmos_y - gap + 150)
    for metal in (p1.metal["left"], p2.metal["right"]):
        cell.rect("Metal1", metal[0], 0, metal[2], metal[3])
    for metal in (n1.metal["left"], n2.metal["right"]):
        cell.rect("Metal1", metal[0], metal[1], metal[2], height)

    # FOOT: both drain columns up to the Metal2 line
    for drawn, y, band in ((p1, PMOS_Y, pmos_band), (n1, nmos_y, max(down, 300))):
        via_stack(cell, FOOT_X, y + band // 2, "Metal2")
        drain = drawn.metal["right"]
        cell.rect("Metal1", drain[0], min(drain[1], y + band // 2 - 215), drain[2], max(drain[3], y + band // 2 + 215))
    cell.pin("FOOT", "Metal2", FOOT_X - 100, PMOS_Y, FOOT_X + 100, height)

    # START: poly bar in the gap, contact left of the devices, down to the bottom edge
    cell.rect("GatPoly", START_X - 150, gap - 150, right + tech.L_MIN, gap + 150)
    poly_contact(cell, START_X, gap)
    via_stack(cell, START_X, gap, "Metal2", m1=(215, 105))
    cell.pin("START", "Metal2", START_X - 100, 0, START_X + 100, gap + 360)

    # feedthroughs
    cell.pin("BL", "Metal2", f.bl_x - 100, 0, f.bl_x + 100, height)
    cell.pin("RWL", "Metal3", c - 100, 0, c + 100, height)
    return cell.validate()
