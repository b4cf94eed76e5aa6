# ============================================================================
# precharge.py    bitline precharge and equalize, pitch matched
# ============================================================================
"""Three PMOS on one column: BL and BLB to VDD, and BL to BLB.

The lower strip holds the equalizer, the upper strip the two precharge
devices beside their bitline contacts.  PRE_B is active low and runs on
Metal3 across the column.  The bottom edge repeats the bitcell's VSS rail
and tap, so the cell abuts the top row of a column (a mirrored row).
"""

from .. import tech
from ..cell import Cell, CellError
from ..mos import Side, poly_contact, tap_contacts, transistor, via_stack
from .bitcell import MINIMUM, WEAK_READ, PSD_TAP, PTAP, RAIL_VSS, STRAP, STRAP_VIA, describe, frame

W_PRECHARGE = 680               # two contacts per side
W_EQUALIZE = 300
EQUALIZE_Y = 1100
GATE_Y = 1680                   # PRE_B poly contacts, Metal1 and Metal3 line
PRECHARGE_Y = 1950
NWELL_Y = 700
INSET = 210                     # bitline contacts inside the Metal2 bitlines, for NW.c at the cell edge


def top_edge(top):
    """N tap height and cell height above PMOS whose Activ ends at top."""
    ntap_y = max(top + tech.PSD_I + tech.PSD_D1, top + tech.ACT_B)
    return ntap_y, ntap_y + 540


def supplies(cell, f, ntap_y):
    """The bitcell's VSS edge along the bottom, the VDD rail and N tap at the top, the well and the straps."""
    w, height, c = cell.width, cell.height, f.centre
    cell.pin("VSS", "Metal1", 0, 0, w, RAIL_VSS)
    cell.rect("Activ", 300, PTAP[0], w - 300, PTAP[1])
    cell.rect("pSD", 0, 0, w, PSD_TAP)
    tap_contacts(cell, 300, w - 300, (PTAP[0] + PTAP[1]) // 2)
    cell.pin("VDD", "Metal1", 0, ntap_y - 20, w, height)
    cell.rect("Activ", 300, ntap_y, w - 300, ntap_y + 300)
    tap_contacts(cell, 300, w - 300, ntap_y + 150)
    cell.rect("NWell", 0, NWELL_Y, w, height)
    half = tech.V1_A // 2
    for net, x, y in (("VSS", c + STRAP, STRAP_VIA), ("VDD", c - STRAP, (ntap_y - 20 + height) // 2)):
        cell.pin(net, "Metal2", x - 100, 0, x + 100, height)
        cell.rect("Via1", x - half, y - half, x + half, y + half)


def precharge(name="precharge", sizes=MINIMUM, w_precharge=W_PRECHARGE, w_equalize=W_EQUALIZE):
    f = frame(sizes)
    c, bl, blb, w = f.centre, f.bl_x, f.blb_x, f.width
    ntap_y, height = top_edge(PRECHARGE_Y + max(w_precharge, 300))
    cell = Cell(name, ["BL", "BLB", "PRE_B", "VDD", "VSS"], width=w, height=height, feedthrough=("VSS",),
                doc=f"bitline precharge, {w_precharge / 1000:g} um precharge and {w_equalize / 1000:g} um "
                    f"equalize devices, pitch of the bitcell with {describe(sizes)}")

    # supplies
    supplies(cell, f, ntap_y)
    half = tech.V1_A // 2

    # equalizer, gate on the centre line
    contact_edge = tech.CNT_A // 2
    gate_x = c - tech.L_MIN // 2
    far = (tech.CNT_A + tech.CNT_C)
    space = gate_x - (bl + INSET + contact_edge)
    eq = transistor(cell, "EQ", "pmos", gate_x, EQUALIZE_Y, w_equalize, tech.L_MIN,
                    Side("BL", space + far, True, space), "PRE_B", Side("BLB", space + far, True, space), "VDD",
                    poly_above=GATE_Y + 150 - EQUALIZE_Y - w_equalize)
    poly_contact(cell, c, GATE_Y)
    for side, x in (("left", bl), ("right", blb)):
        contact, metal = eq.contacts[side][0], eq.metal[side]
        y = (contact[1] + contact[3]) // 2 - 100
        via_stack(cell, x, y, "Metal2")
        cell.rect("Metal1", min(x - 105, metal[0]), y - 215, max(x + 105, metal[2]), metal[3])

    # precharge devices beside their bitline contacts
    inner = contact_edge + 140
    reach = 140 + far
    below = PRECHARGE_Y - (GATE_Y - 150)
    gates = []
    for device, x, bitline, sign in (("PRE_L", bl, "BL", 1), ("PRE_R", blb, "BLB", -1)):
        gate = x + INSET + inner if sign > 0 else x - INSET - inner - tech.L_MIN
        outer, centre_side = Side(bitline, reach), Side("VDD", reach)
        drawn = transistor(cell, device, "pmos", gate, PRECHARGE_Y, w_precharge, tech.L_MIN,
                           outer if sign > 0 else centre_side, "PRE_B", centre_side if sign > 0 else outer, "VDD",
                           poly_below=below)
        gates.append(gate + tech.L_MIN // 2)
        poly_contact(cell, tech.snap(gate + tech.L_MIN / 2), GATE_Y)
        bitline_side, vdd_side = ("left", "right") if sign > 0 else ("right", "left")
        contact, metal = drawn.contacts[bitline_side][-1], drawn.metal[bitline_side]
        y = (contact[1] + contact[3]) // 2
        via_stack(cell, x, y, "Metal2")
        cell.rect("Metal1", min(x - 105, metal[0]), y - 215, max(x + 105, metal[2]), metal[3])
        vdd = drawn.metal[vdd_side]
        cell.rect("Metal1", vdd[0], vdd[1], vdd[2], height)
    for net, x in (("BL", bl), ("BLB", blb)):
        cell.pin(net, "Metal2", x - 100, 0, x + 100, height)

    # PRE_B: Metal1 along the gate contacts, up to Metal3 between BL and the VDD strap
    reach_m1 = tech.CNT_A // 2 + tech.M1_C1
    gates = [tech.snap(x) for x in gates]
    cell.rect("Metal1", gates[0] - reach_m1, GATE_Y - 80, gates[1] + reach_m1, GATE_Y + 80)
    via_x = tech.snap((bl + 410 + c - STRAP - 100 - 310) / 2)
    via_stack(cell, via_x, GATE_Y, "Metal3", m1=(215, 105))
    cell.pin("PRE_B", "Metal3", 0, GATE_Y - 100, w, GATE_Y + 100)

    # one implant across the cell, so that columns side by side merge theirs (pSD.b)
    device_implant = [box for box in cell.shapes["pSD"] if box[1] >= NWELL_Y]
    cell.rect("pSD", 0, min(box[1] for box in device_implant), w, max(box[3] for box in device_implant))
    return cell.validate()


# ----------------------------------------------------------------------------
# Replica-line precharge
# ----------------------------------------------------------------------------
RBL_BAR_Y = (1150, 1450)        # PRE_B poly bar under the fingers
RBL_PMOS_Y = 1520               # Cnt.e and Gat.d clear of the bar
RBL_STRAP_Y = (960, 1120)       # Metal1 from the drain to BL, under the bar
RBL_FINGER_X = 420              # first diffusion edge
RBL_GATE_X = 3010               # PRE_B contact, clear of the VSS strap on Metal2
BLB_WIDTH = 300                 # BLB precharge
BLB_DRAIN_X = 4050              # its drain contact, NW.c inside the cell edge


def rbl_precharge(name="rbl_precharge", sizes=WEAK_READ, width=600):
    """One PMOS from VDD to BL in two fingers around one BL contact, and a small one on BLB.

    A replica line needs no equalizer, whose drain would load it.  BLB only
    carries the dummy cells' right access drains, and its device keeps it
    precharged with the line.
    """
    half_width = width // 2
    if width % 2 or half_width < tech.W_MIN or not tech.on_grid(half_width):
        raise CellError(f"{name}: the width of {width} nm must split into two fingers of at least "
                        f"{tech.W_MIN} nm on the {tech.GRID} nm grid")
    f = frame(sizes)
    c, bl, blb, w = f.centre, f.bl_x, f.blb_x, f.width
    band = max(half_width, 300)
    ntap_y, height = top_edge(RBL_PMOS_Y + band)
    cell = Cell(name, ["BL", "BLB", "PRE_B", "VDD", "VSS"], width=w, height=height, feedthrough=("VSS",),
                doc=f"replica-line precharge, {width / 1000:g} um in two fingers and 0.3 um on BLB, "
                    f"pitch of the bitcell with {describe(sizes)}")

    # supplies
    supplies(cell, f, ntap_y)
    half = tech.V1_A // 2

    # fingers VDD | BL | VDD
    end, inner = tech.CNT_C + tech.CNT_A + 140, 2 * 140 + tech.CNT_A
    below = RBL_PMOS_Y - RBL_BAR_Y[0]
    first = RBL_FINGER_X + end
    second = first + tech.L_MIN + inner
    one = transistor(cell, "PRE1", "pmos", first, RBL_PMOS_Y, half_width, tech.L_MIN,
                     Side("VDD", end), "PRE_B", Side("BL", inner), "VDD", poly_below=below)
    two = transistor(cell, "PRE2", "pmos", second, RBL_PMOS_Y, half_width, tech.L_MIN,
                     Side("BL", inner, False), "PRE_B", Side("VDD", end), "VDD", poly_below=below)
    for metal in (one.metal["left"], two.metal["right"]):
        cell.rect("Metal1", metal[0], metal[1], metal[2], height)

    # drain down to a strap and over to BL
    drain = one.metal["right"]
    cell.rect("Metal1", drain[0], RBL_STRAP_Y[0], drain[2], drain[3])
    cell.rect("Metal1", bl - 105, RBL_STRAP_Y[0], drain[2], RBL_STRAP_Y[1])
    strap_y = (RBL_STRAP_Y[0] + RBL_STRAP_Y[1]) // 2
    cell.rect("Metal1", bl - 105, strap_y - 145, bl + 105, strap_y + 145)
    cell.rect("Via1", bl - half, strap_y - half, bl + half, strap_y + half)
    cell.pin("BL", "Metal2", bl - 100, 0, bl + 100, height)

    # BLB device, its drain left of the BLB line for NW.c at the cell edge
    gate_b = BLB_DRAIN_X - tech.CNT_A // 2 - 140 - tech.L_MIN
    tie = transistor(cell, "PRE_BLB", "pmos", gate_b, RBL_PMOS_Y, BLB_WIDTH, tech.L_MIN, Side("VDD", end), "PRE_B",
                     Side("BLB", end), "VDD", poly_below=below)
    vdd, drain_b = tie.metal["left"], tie.metal["right"]
    cell.rect("Metal1", vdd[0], vdd[1], vdd[2], height)
    cell.rect("Metal1", drain_b[0], drain_b[1], blb + 105, drain_b[3])
    via_stack(cell, blb, (drain_b[1] + drain_b[3]) // 2, "Metal2")
    cell.pin("BLB", "Metal2", blb - 100, 0, blb + 100, height)

    # PRE_B: poly bar from the gates to its contact, up to Metal3 across the cell
    bar_y = (RBL_BAR_Y[0] + RBL_BAR_Y[1]) // 2
    cell.rect("GatPoly", first, RBL_BAR_Y[0], gate_b + tech.L_MIN, RBL_BAR_Y[1])
    poly_contact(cell, RBL_GATE_X, bar_y)
    via_stack(cell, RBL_GATE_X, bar_y, "Metal3", m1=(215, 105))
    cell.pin("PRE_B", "Metal3", 0, bar_y - 100, w, bar_y + 100)

    # one implant across the cell, as the bitline precharge
    device_implant = [box for box in cell.shapes["pSD"] if box[1] >= NWELL_Y]
    cell.rect("pSD", 0, min(box[1] for box in device_implant), w, max(box[3] for box in device_implant))
    return cell.validate()
