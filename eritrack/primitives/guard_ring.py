# ============================================================================
# guard_ring.py    P+ or N+ guard ring around a box
# ============================================================================
"""A closed tap ring with contacts and Metal1 on every side.

A P+ ring ties the substrate (VSS) around NMOS devices.  An N+ ring ties
an NWell (VDD) that fills the ring and its inside, for PMOS devices.
"""

from .. import tech
from ..cell import Cell, CellError
from ..mos import tap_column, tap_contacts

RING = tech.CNT_A + 2 * tech.CNT_C          # ring Activ width, one contact
SPACE = tech.PSD_D + tech.PSD_C1            # ring to a device Activ inside (pSD.d with pSD.c1)
BOX_MIN = 300                               # smallest box side
BOX_MAX = 100000                            # largest box side


def draw_ring(cell, outer, kind="p", implant_to_edge=()):
    """Draw a ring whose Activ outer edge is the box outer (x0, y0, x1, y1).

    implant_to_edge names the sides ("left", "right", "bottom", "top") whose
    pSD runs out to the cell edge, so that abutted rings share it."""
    if kind not in ("p", "n"):
        raise CellError(f"{cell.name}: guard ring kind must be 'p' or 'n', not {kind!r}")
    x0, y0, x1, y1 = outer
    if x1 - x0 < 2 * RING + BOX_MIN or y1 - y0 < 2 * RING + BOX_MIN:
        raise CellError(f"{cell.name}: guard ring of {x1 - x0} x {y1 - y0} nm leaves no inside")
    sides = {"bottom": (x0, y0, x1, y0 + RING), "top": (x0, y1 - RING, x1, y1),
             "left": (x0, y0 + RING, x0 + RING, y1 - RING), "right": (x1 - RING, y0 + RING, x1, y1 - RING)}
    for side, box in sides.items():
        cell.rect("Activ", *box)
        cell.rect("Metal1", *box)
        if side in ("bottom", "top"):
            tap_contacts(cell, box[0], box[2], (box[1] + box[3]) // 2)
        else:
            tap_column(cell, (box[0] + box[2]) // 2, box[1] + tech.CNT_B - tech.CNT_C, box[3] - tech.CNT_B + tech.CNT_C)

    # implant or well
    if kind == "p":
        grow = tech.PSD_C1
        edges = {"left": 0 if "left" in implant_to_edge else x0 - grow,
                 "bottom": 0 if "bottom" in implant_to_edge else y0 - grow,
                 "right": cell.width if "right" in implant_to_edge else x1 + grow,
                 "top": cell.height if "top" in implant_to_edge else y1 + grow}
        cell.rect("pSD", edges["left"], edges["bottom"], edges["right"], y0 + RING + grow)
        cell.rect("pSD", edges["left"], y1 - RING - grow, edges["right"], edges["top"])
        cell.rect("pSD", edges["left"], edges["bottom"], x0 + RING + grow, edges["top"])
        cell.rect("pSD", x1 - RING - grow, edges["bottom"], edges["right"], edges["top"])
    else:
        grow = tech.NW_E
        cell.rect("NWell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def guard_ring(name="guard_ring_p", width=2000, height=2000, kind="p"):
    """A ring around a box of width x height nm, with the box's clearance inside."""
    for label, value in (("width", width), ("height", height)):
        if isinstance(value, bool) or not isinstance(value, int) or not BOX_MIN <= value <= BOX_MAX:
            raise CellError(f"{name}: box {label} must be a whole number of nm from {BOX_MIN} to {BOX_MAX}, "
                            f"not {value!r}")
        if not tech.on_grid(value):
            raise CellError(f"{name}: box {label} of {value} nm is off the {tech.GRID} nm grid")
    margin = tech.NW_E if kind == "n" else tech.PSD_C1
    edge = margin + RING + SPACE
    net = "VDD" if kind == "n" else "VSS"
    cell = Cell(name, [net], width=width + 2 * edge, height=height + 2 * edge, feedthrough=(net,),
                doc=f"{'N+' if kind == 'n' else 'P+'} guard ring around a {width / 1000:g} x {height / 1000:g} um box")
    draw_ring(cell, (margin, margin, cell.width - margin, cell.height - margin), kind)
    cell.pin(net, "Metal1", margin, margin, cell.width - margin, margin + RING, draw=False)
    return cell.validate()
