# ============================================================================
# level_sense.py    level-sense inverter of a replica bitline
# ============================================================================
"""Level-sense inverter under a replica column, with an optional reset.

The PMOS (two fingers around a shared Y drain) sits over the VDD rail at the
bottom edge, the two series NMOS above it on the same two gate lines, and a
poly bar between the stacks joins the gates.  The top edge mirrors the bottom
edge of a column (VSS rail, tap and pSD), and A rises on Metal2 under the
column's bitline.  The supply straps of the column run on through the cell.

The reset NMOS stands in the substrate right of the PMOS well, below the
level of the series stack, so both variants share one height.  PRE runs on
Metal3 across the cell.

The buffered variant keeps the series stack under a small pull-up, so that
A takes little charge, and two inverters restore the edge and the sense.
All its PMOS share one row over the VDD rail and all its NMOS one row under
the VSS rail, with the gate bars and their contacts between the rows.
"""

from .. import tech
from ..cell import Cell, CellError
from ..mos import Side, poly_contact, tap_contacts, transistor, via_stack
from .bitcell import PSD_TAP, PTAP, RAIL_VSS, STRAP, STRAP_VIA, WEAK_READ, describe, frame

# ----------------------------------------------------------------------------
# Devices, nm
# ----------------------------------------------------------------------------
W_PULL_UP   = 2000              # a finger, two fingers
W_PULL_DOWN = 150
W_RESET     = 1000
LENGTH      = tech.L_MIN

# ----------------------------------------------------------------------------
# Fixed offsets, nm
# ----------------------------------------------------------------------------
RAIL_VDD    = 560               # VDD rail height at the bottom edge
NTAP        = (240, 540)        # N tap under the VDD rail
PMOS_Y      = 870               # pSD.d1 clear of the N tap
GATE_X      = 990               # left gate line, upper NWell 310 nm inside the edge
GATE_Y      = 3130              # A poly bar and contact
A_X         = 255               # A on Metal2, under the replica bitline
TRACK_Y     = 3380              # Y Metal1 track from the PMOS drain to the NMOS
RESET_X     = 3100              # reset gate
RESET_Y     = 1400
PRE_SPACE   = 300               # reset channel to its PRE contact
PRE_VIA     = 600               # reset gate to the PRE via stack
CONTACT     = 140               # contact to gate
REACH       = CONTACT + tech.CNT_A + tech.CNT_C
GATE_STEP   = LENGTH + 2 * CONTACT + tech.CNT_A


def edge_supplies(cell, f):
    """VDD rail and N tap along the bottom edge, the column's VSS edge along the top, and the straps."""
    w, height, c = cell.width, cell.height, f.centre
    cell.pin("VDD", "Metal1", 0, 0, w, RAIL_VDD)
    cell.rect("Activ", 300, NTAP[0], w - 300, NTAP[1])
    tap_contacts(cell, 300, w - 300, (NTAP[0] + NTAP[1]) // 2)
    cell.pin("VSS", "Metal1", 0, height - RAIL_VSS, w, height)
    cell.rect("Activ", 300, height - PTAP[1], w - 300, height - PTAP[0])
    cell.rect("pSD", 0, height - PSD_TAP, w, height)
    tap_contacts(cell, 300, w - 300, height - (PTAP[0] + PTAP[1]) // 2)
    half = tech.V1_A // 2
    for net, x, y in (("VDD", c - STRAP, RAIL_VDD // 2), ("VSS", c + STRAP, height - STRAP_VIA)):
        cell.pin(net, "Metal2", x - 100, 0, x + 100, height)
        cell.rect("Via1", x - half, y - half, x + half, y + half)


def level_sense(name="level_sense", sizes=WEAK_READ, reset=False):
    f = frame(sizes)
    w, c = f.width, f.centre
    left, right = GATE_X, GATE_X + GATE_STEP
    drain_x = left + LENGTH + CONTACT + tech.CNT_A // 2
    y_via = (drain_x, PMOS_Y + W_PULL_UP // 2)

    # The Y pin rises on Metal2 left of the VDD strap, so a narrow frame is refused.
    needed = 2 * (y_via[0] + 100 + tech.M2_B + 100 + STRAP)
    if w < needed:
        raise CellError(f"{name}: the pitch of the bitcell with {describe(sizes)} is {w} nm, under the "
                        f"{needed} nm that the level sense needs")

    well_top = PMOS_Y + W_PULL_UP + tech.NW_C
    nmos_y = well_top + tech.NW_D
    nmos_top = nmos_y + max(W_PULL_DOWN, tech.CNT_A + 2 * tech.CNT_C)
    height = max(nmos_top + tech.ACT_B + PTAP[1], nmos_top + tech.PSD_D + PSD_TAP)
    ports = ["A", "Y", "VDD", "VSS"] + (["PRE"] if reset else [])
    kind = "level-sense inverter with reset" if reset else "level-sense inverter"
    cell = Cell(name, ports, width=w, height=height,
                doc=f"{kind}, pitch of the bitcell with {describe(sizes)}")

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    edge_supplies(cell, f)
    cell.rect("NWell", 0, 0, w, NTAP[1] + tech.NW_E)
    cell.rect("NWell", left - REACH - tech.NW_C, 0, right + LENGTH + REACH + tech.NW_C, well_top)

    # ------------------------------------------------------------------------
    # Pull-up, two fingers around the Y drain
    # ------------------------------------------------------------------------
    up = GATE_Y - PMOS_Y - W_PULL_UP
    p1 = transistor(cell, "P1", "pmos", left, PMOS_Y, W_PULL_UP, LENGTH,
                    Side("VDD", REACH, True, CONTACT), "A", Side("Y", REACH, True, CONTACT), "VDD", poly_above=up)
    p2 = transistor(cell, "P2", "pmos", right, PMOS_Y, W_PULL_UP, LENGTH,
                    Side("Y", GATE_STEP - LENGTH, False), "A", Side("VDD", REACH, True, CONTACT), "VDD",
                    poly_above=up)
    for metal in (p1.metal["left"], p2.metal["right"]):
        cell.rect("Metal1", metal[0], 0, metal[2], metal[3])

    # ------------------------------------------------------------------------
    # Pull-down, two in series on the same gate lines
    # ------------------------------------------------------------------------
    down = nmos_y - GATE_Y
    n2 = transistor(cell, "N2", "nmos", left, nmos_y, W_PULL_DOWN, LENGTH,
                    Side("VSS", REACH, True, CONTACT), "A", Side("MID", GATE_STEP - LENGTH, False), "VSS",
                    poly_below=down)
    n1 = transistor(cell, "N1", "nmos", right, nmos_y, W_PULL_DOWN, LENGTH,
                    Side("MID", GATE_STEP - LENGTH, False), "A", Side("Y", REACH, True, CONTACT), "VSS",
                    poly_below=down)
    vss = n2.metal["left"]
    cell.rect("Metal1", vss[0], vss[1], vss[2], height)

    # ------------------------------------------------------------------------
    # Input A: gate bar, contact left of the gates, up to Metal2
    # ------------------------------------------------------------------------
    pad = tech.CNT_A // 2 + tech.CNT_D
    contact_x = left - 200
    cell.rect("GatPoly", contact_x - pad, GATE_Y - pad, right + LENGTH, GATE_Y + pad)
    poly_contact(cell, contact_x, GATE_Y)
    reach = tech.CNT_A // 2 + tech.M1_C1
    cell.rect("Metal1", A_X - 105, GATE_Y - tech.CNT_A // 2, contact_x + reach, GATE_Y + tech.CNT_A // 2)
    via_stack(cell, A_X, GATE_Y, "Metal2")
    cell.pin("A", "Metal2", A_X - 100, GATE_Y - 360, A_X + 100, height)

    # ------------------------------------------------------------------------
    # Output Y: drain column up to the track, down to Metal2
    # ------------------------------------------------------------------------
    drain, output = p1.metal["right"], n1.metal["right"]
    track = (TRACK_Y - tech.M1_A // 2, TRACK_Y + tech.M1_A // 2)
    cell.rect("Metal1", drain[0], drain[3], drain[2], track[1])
    cell.rect("Metal1", output[0], track[0], output[2], output[1])
    track_end = output[2]
    via_stack(cell, *y_via, "Metal2")
    cell.pin("Y", "Metal2", y_via[0] - 100, 0, y_via[0] + 100, y_via[1] + 360)

    # ------------------------------------------------------------------------
    # Reset, Y to VSS while PRE is high
    # ------------------------------------------------------------------------
    if reset:
        pre_y = RESET_Y - PRE_SPACE
        drawn = transistor(cell, "RESET", "nmos", RESET_X, RESET_Y, W_RESET, LENGTH,
                           Side("Y", REACH, True, CONTACT), "PRE", Side("VSS", REACH, True, CONTACT), "VSS",
                           poly_below=PRE_SPACE)
        reset_y, reset_vss = drawn.metal["left"], drawn.metal["right"]
        cell.rect("Metal1", reset_y[0], reset_y[3], reset_y[2], track[1])
        cell.rect("Metal1", reset_vss[0], reset_vss[3], reset_vss[2], height)
        track_end = reset_y[2]

        gate_x = RESET_X + LENGTH // 2
        via_x = tech.snap(max(c + STRAP + 100 + tech.M2_B + 100, RESET_X + PRE_VIA))
        poly_contact(cell, gate_x, pre_y)
        cell.rect("Metal1", gate_x - reach, pre_y - tech.CNT_A // 2, via_x, pre_y + tech.CNT_A // 2)
        via_stack(cell, via_x, pre_y, "Metal3", m1=(215, 105))
        cell.pin("PRE", "Metal3", 0, pre_y - 100, w, pre_y + 100)

    cell.rect("Metal1", drain[0], track[0], track_end, track[1])
    return cell.validate()


# ----------------------------------------------------------------------------
# Buffered level sense, devices and offsets, nm
# ----------------------------------------------------------------------------
W_FIRST_P   = 600               # first stage pull-up
W_FIRST_N   = 150               # two in series
W_BUFFER_P  = 300
W_BUFFER_N  = 600               # low buffer trip, so the first stage's rise is taken early
W_OUT_P     = 2000              # a finger, two fingers
W_OUT_N     = 1000
FIRST_X     = 660               # first stage left gate line
BUFFER_X    = 2280              # buffer inverter gate line
OUT_X       = 3300              # output inverter left gate line
CROSS_Y     = 240               # PMOS top to the gate bars and their contacts
PRE_STEP    = 480               # gate bars to the PRE contact
PRE_VIA_X   = 4200
SIDE_PAD    = 85                # contact pad offset left of the buffer gate line
NEAR        = tech.CNT_F        # contact to gate where the device is at least a dogbone wide
NEAR_REACH  = NEAR + tech.CNT_A + tech.CNT_C
NEAR_STEP   = LENGTH + 2 * NEAR + tech.CNT_A


def level_sense_buffered(name="level_sense_buffered", sizes=WEAK_READ, reset=False):
    f = frame(sizes)
    w, c = f.width, f.centre
    left, right = FIRST_X, FIRST_X + GATE_STEP
    out_left, out_right = OUT_X, OUT_X + NEAR_STEP
    # The NWell encloses every PMOS inside the cell, so the pitch holds the row and two enclosures.
    needed = out_right + LENGTH + NEAR_REACH + tech.NW_C
    if w < needed:
        raise CellError(f"{name}: the pitch of the bitcell with {describe(sizes)} is {w} nm, under the "
                        f"{needed} nm that the buffered level sense needs")

    pmos_top = PMOS_Y + W_OUT_P
    well_top = pmos_top + tech.NW_C
    cross_y = pmos_top + CROSS_Y
    pre_y = cross_y + PRE_STEP
    nmos_y = pre_y + 270
    nmos_top = nmos_y + W_OUT_N
    height = max(nmos_top + tech.ACT_B + PTAP[1], nmos_top + tech.PSD_J + PSD_TAP)
    ports = ["A", "Y", "VDD", "VSS"] + (["PRE"] if reset else [])
    kind = "buffered level sense with reset" if reset else "buffered level sense"
    cell = Cell(name, ports, width=w, height=height,
                doc=f"{kind}, pitch of the bitcell with {describe(sizes)}")

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    edge_supplies(cell, f)
    cell.rect("NWell", 0, 0, w, well_top)
    cell.rect("pSD", 0, PMOS_Y - tech.PSD_I, w, pmos_top + tech.PSD_I)

    def to_rail(metal, net):
        if net == "VDD":
            cell.rect("Metal1", metal[0], 0, metal[2], metal[3])
        else:
            cell.rect("Metal1", metal[0], metal[1], metal[2], height)

    pad = tech.CNT_A // 2 + tech.CNT_D
    reach = tech.CNT_A // 2 + tech.M1_C1
    track = (cross_y - tech.M1_A // 2, cross_y + tech.M1_A // 2)

    # ------------------------------------------------------------------------
    # First stage, one PMOS over two series NMOS
    # ------------------------------------------------------------------------
    p1 = transistor(cell, "P1", "pmos", left, PMOS_Y, W_FIRST_P, LENGTH,
                    Side("VDD", NEAR_REACH, True, NEAR), "A", Side("SENSE", REACH, True, CONTACT), "VDD",
                    poly_above=cross_y - PMOS_Y - W_FIRST_P)
    n2 = transistor(cell, "N2", "nmos", left, nmos_y, W_FIRST_N, LENGTH,
                    Side("VSS", REACH, True, CONTACT), "A", Side("MID", GATE_STEP - LENGTH, False), "VSS",
                    poly_below=nmos_y - cross_y)
    n1 = transistor(cell, "N1", "nmos", right, nmos_y, W_FIRST_N, LENGTH,
                    Side("MID", GATE_STEP - LENGTH, False), "A", Side("SENSE", REACH, True, CONTACT), "VSS",
                    poly_below=nmos_y - cross_y)
    to_rail(p1.metal["left"], "VDD")
    to_rail(n2.metal["left"], "VSS")

    # input A, gate bar with its contact left of the gates
    contact_x = left - 200
    cell.rect("GatPoly", contact_x - pad, cross_y - pad, right + LENGTH, cross_y + pad)
    poly_contact(cell, contact_x, cross_y)
    cell.rect("Metal1", A_X - 105, track[0], contact_x + reach, track[1])
    via_stack(cell, A_X, cross_y, "Metal2")
    cell.pin("A", "Metal2", A_X - 100, cross_y - 360, A_X + 100, height)

    # ------------------------------------------------------------------------
    # Buffer inverter, contact on a pad left of its gate line
    # ------------------------------------------------------------------------
    gate_below = nmos_y - PMOS_Y - W_BUFFER_P
    bp = transistor(cell, "BP", "pmos", BUFFER_X, PMOS_Y, W_BUFFER_P, LENGTH,
                    Side("VDD", NEAR_REACH, True, NEAR), "SENSE", Side("BUFFER", NEAR_REACH, True, NEAR), "VDD",
                    poly_above=gate_below)
    bn = transistor(cell, "BN", "nmos", BUFFER_X, nmos_y, W_BUFFER_N, LENGTH,
                    Side("VSS", NEAR_REACH, True, NEAR), "SENSE", Side("BUFFER", NEAR_REACH, True, NEAR), "VSS")
    to_rail(bp.metal["left"], "VDD")
    to_rail(bn.metal["left"], "VSS")
    sense_x = BUFFER_X - SIDE_PAD
    poly_contact(cell, sense_x, cross_y)

    # SENSE track from the pull-up drain past the NMOS drain to the buffer gate
    up, down = p1.metal["right"], n1.metal["right"]
    cell.rect("Metal1", up[0], up[3], up[2], track[1])
    cell.rect("Metal1", down[0], track[0], down[2], down[1])
    cell.rect("Metal1", up[0], track[0], sense_x + reach, track[1])

    # BUFFER column between the drains
    buffer_up, buffer_down = bp.metal["right"], bn.metal["right"]
    cell.rect("Metal1", buffer_up[0], buffer_up[3], buffer_up[2], buffer_down[1])

    # ------------------------------------------------------------------------
    # Output inverter, two PMOS fingers around the Y drain
    # ------------------------------------------------------------------------
    op1 = transistor(cell, "OP1", "pmos", out_left, PMOS_Y, W_OUT_P, LENGTH,
                     Side("VDD", NEAR_REACH, True, NEAR), "BUFFER", Side("Y", NEAR_REACH, True, NEAR), "VDD",
                     poly_above=nmos_y - pmos_top)
    op2 = transistor(cell, "OP2", "pmos", out_right, PMOS_Y, W_OUT_P, LENGTH,
                     Side("Y", NEAR_STEP - LENGTH, False), "BUFFER", Side("VDD", NEAR_REACH, True, NEAR), "VDD",
                     poly_above=cross_y + pad - pmos_top)
    on = transistor(cell, "ON", "nmos", out_left, nmos_y, W_OUT_N, LENGTH,
                    Side("VSS", NEAR_REACH, True, NEAR), "BUFFER", Side("Y", NEAR_REACH, True, NEAR), "VSS")
    to_rail(op1.metal["left"], "VDD")
    to_rail(op2.metal["right"], "VDD")
    to_rail(on.metal["left"], "VSS")

    # gate bar under the Y column, contact over the left source column
    buffer_x = out_left - NEAR - tech.CNT_A // 2
    cell.rect("GatPoly", buffer_x - pad, cross_y - pad, out_right + LENGTH, cross_y + pad)
    poly_contact(cell, buffer_x, cross_y)
    cell.rect("Metal1", buffer_up[0], track[0], buffer_x + reach, track[1])

    output_up, output_down = op1.metal["right"], on.metal["right"]
    cell.rect("Metal1", output_up[0], output_up[3], output_up[2], output_down[1])
    y_x = (output_up[0] + output_up[2]) // 2
    y_via = PMOS_Y + W_OUT_P // 2
    via_stack(cell, y_x, y_via, "Metal2")
    cell.pin("Y", "Metal2", y_x - 100, 0, y_x + 100, y_via + 360)

    # ------------------------------------------------------------------------
    # Reset, Y to VSS while PRE is high, on the right gate line above the bar
    # ------------------------------------------------------------------------
    if reset:
        drawn = transistor(cell, "RESET", "nmos", out_right, nmos_y, W_RESET, LENGTH,
                           Side("Y", NEAR_STEP - LENGTH, False), "PRE", Side("VSS", NEAR_REACH, True, NEAR), "VSS",
                           poly_below=nmos_y - pre_y + pad)
        to_rail(drawn.metal["right"], "VSS")
        pre_x = output_up[2] + tech.M1_B + reach
        cell.rect("GatPoly", out_right, pre_y - pad, pre_x + pad, pre_y + pad)
        poly_contact(cell, pre_x, pre_y)
        cell.rect("Metal1", pre_x - reach, pre_y - tech.CNT_A // 2, PRE_VIA_X, pre_y + tech.CNT_A // 2)
        via_stack(cell, PRE_VIA_X, pre_y, "Metal3", m1=(215, 105))
        cell.pin("PRE", "Metal3", 0, pre_y - 100, w, pre_y + 100)

    return cell.validate()
