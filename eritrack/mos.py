# ============================================================================
# mos.py    draws one sg13_lv MOSFET and records it
# ============================================================================
"""Transistor generator.

The gate is a vertical GatPoly strip, so the channel length runs along x.
Each side of the gate has a diffusion reach and, optionally, a column of
contacts with first metal.  A shared source or drain is drawn by the two
devices with overlapping reaches, the contact by one of them only.
"""

from dataclasses import dataclass

from . import tech
from .cell import CellError, Device

DOGBONE = tech.CNT_A + 2 * tech.CNT_C       # Activ height that holds one contact


@dataclass
class Side:
    net: str
    reach: int                  # Activ beyond the gate edge
    contact: bool = True
    space: int = 140            # contact to gate (Cnt.f, and Gat.d where a dogbone steps)


@dataclass
class Drawn:
    device: Device
    gate: tuple                 # GatPoly rectangle
    contacts: dict              # side -> list of Cont rectangles
    metal: dict                 # side -> Metal1 rectangle over the contact column


def contact_rows(height):
    """Contact y offsets in an Activ band of this height, bottom first."""
    count = max(1, (height - 2 * tech.CNT_C + tech.CNT_B) // (tech.CNT_A + tech.CNT_B))
    return [tech.CNT_C + row * (tech.CNT_A + tech.CNT_B) for row in range(count)]


def transistor(cell, name, kind, x, y, w, l, left, gate, right, bulk,
               poly_below=tech.GAT_C, poly_above=tech.GAT_C):
    """Draw a device with gate left edge x and channel bottom y, and record it."""
    if kind not in tech.DEVICE_MODEL:
        raise CellError(f"{cell.name}/{name}: unknown kind '{kind}'")
    device = cell.device(Device(name, kind, right.net, gate, left.net, bulk, w, l))
    if poly_below < tech.GAT_C or poly_above < tech.GAT_C:
        raise CellError(f"{cell.name}/{name}: gate end cap under Gat.c")

    cell.rect("Activ", x, y, x + l, y + w)
    band = max(w, DOGBONE)
    rows = contact_rows(band)
    contacts, metal = {}, {}
    for label, side, sign in (("left", left, -1), ("right", right, 1)):
        edge = x if sign < 0 else x + l
        if side.reach < tech.ACT_C:
            raise CellError(f"{cell.name}/{name}: {label} diffusion reach under Act.c")
        cell.rect("Activ", edge, y, edge + sign * side.reach, y + w)
        if not side.contact:
            continue
        if side.space < tech.CNT_F:
            raise CellError(f"{cell.name}/{name}: {label} contact closer to the gate than Cnt.f")
        if w < DOGBONE and side.space < tech.CNT_C + tech.GAT_D:
            raise CellError(f"{cell.name}/{name}: {label} dogbone closer to the gate than Gat.d")
        near = edge + sign * side.space
        far = near + sign * tech.CNT_A
        if side.reach < side.space + tech.CNT_A + tech.CNT_C:
            raise CellError(f"{cell.name}/{name}: {label} reach does not enclose its contact")
        cell.rect("Activ", near - sign * tech.CNT_C, y, far + sign * tech.CNT_C, y + band)
        contacts[label] = [cell.rect("Cont", near, y + row, far, y + row + tech.CNT_A) for row in rows]
        metal[label] = cell.rect("Metal1", near, y + rows[0] - tech.M1_C1, far,
                                 y + rows[-1] + tech.CNT_A + tech.M1_C1)

    poly = cell.rect("GatPoly", x, y - poly_below, x + l, y + w + poly_above)
    if kind == "pmos":
        x0 = min(x - left.reach - tech.PSD_C, x - tech.PSD_I)
        x1 = max(x + l + right.reach + tech.PSD_C, x + l + tech.PSD_I)
        cell.rect("pSD", x0, y - tech.PSD_I, x1, y + max(w + tech.PSD_I, band + tech.PSD_C))
    return Drawn(device, poly, contacts, metal)


def poly_contact(cell, cx, cy):
    """A GatPoly pad with one contact centred at (cx, cy); returns the Cont rectangle."""
    half = tech.CNT_A // 2 + tech.CNT_D
    cell.rect("GatPoly", cx - half, cy - half, cx + half, cy + half)
    return cell.rect("Cont", cx - tech.CNT_A // 2, cy - tech.CNT_A // 2, cx + tech.CNT_A // 2, cy + tech.CNT_A // 2)


def _tap_starts(low, high):
    """Lower edges of the contacts spread along a tap strip from low to high."""
    pitch = tech.CNT_A + tech.CNT_B + 160
    count = max(1, (high - low - 2 * tech.CNT_C - tech.CNT_A) // pitch + 1)
    start = tech.snap((low + high - (count - 1) * pitch - tech.CNT_A) / 2)
    return [start + n * pitch for n in range(count)]


def tap_contacts(cell, x0, x1, cy):
    """A row of contacts along a tap strip between x0 and x1, centred at height cy."""
    half = tech.CNT_A // 2
    return [cell.rect("Cont", x, cy - half, x + tech.CNT_A, cy + half) for x in _tap_starts(x0, x1)]


def tap_column(cell, cx, y0, y1):
    """A column of contacts along a vertical tap strip between y0 and y1, centred at x cx."""
    half = tech.CNT_A // 2
    return [cell.rect("Cont", cx - half, y, cx + half, y + tech.CNT_A) for y in _tap_starts(y0, y1)]


def via_stack(cell, cx, cy, top, m1=(105, 215), m2=(100, 360)):
    """Via1 (and Via2 when top is Metal3) centred at (cx, cy) with their landing pads."""
    half = tech.V1_A // 2
    cell.rect("Metal1", cx - m1[0], cy - m1[1], cx + m1[0], cy + m1[1])
    cell.rect("Via1", cx - half, cy - half, cx + half, cy + half)
    cell.rect("Metal2", cx - m2[0], cy - m2[1], cx + m2[0], cy + m2[1])
    if top == "Metal3":
        cell.rect("Via2", cx - half, cy - half, cx + half, cy + half)
