# ============================================================================
# bitcell.py    6T bitcell, replica cell and dummy cell
# ============================================================================
"""The 6T cell and the two replica-column cells built from its drawing.

All gates are vertical, so the access length sets the cell width and the
bitline pitch (cell height) stays fixed.  The NMOS strip runs along the
bottom (BL, PG_L, Q, PD_L, VSS, PD_R, QB, PG_R, BLB), the PMOS strip above
it (Q, PU_L, VDD, PU_R, QB).  Q and QB cross over on two Metal1 tracks
between the strips.  Rows are mirrored about x, so each edge holds half of
a shared supply rail with its tap.

Layers: bitlines and the supply straps run vertically on Metal2, the word
line horizontally on Metal3, the supply rails horizontally on Metal1.  A
replica cell carries its control line RWL vertically on Metal3 over the
cell centre, away from BL.

Every cell of the family has the footprint of the bitcell with the same
sizes, since the NMOS strip is drawn tall enough for a replica access of
M_MAX times the data access width.
"""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, CellError
from ..mos import Side, poly_contact, tap_contacts, transistor, via_stack

M_MAX = 3                       # widest replica strength ratio of the footprint


@dataclass(frozen=True)
class Sizes:
    """Device sizes in nm: access (ax), pull-down (pd) and pull-up (pu)."""
    w_ax: int = 150
    l_ax: int = 130
    w_pd: int = 300
    l_pd: int = 130
    w_pu: int = 150
    l_pu: int = 130

    def check(self):
        for name in ("w_ax", "w_pd", "w_pu"):
            if getattr(self, name) < tech.W_MIN:
                raise CellError(f"bitcell: {name} of {getattr(self, name)} nm is under {tech.W_MIN} nm")
        for name in ("l_ax", "l_pd", "l_pu"):
            value = getattr(self, name)
            if not tech.L_MIN <= value <= tech.L_MAX:
                raise CellError(f"bitcell: {name} of {value} nm is outside {tech.L_MIN} to {tech.L_MAX} nm")
        for name, value in self.__dict__.items():
            if not tech.on_grid(value):
                raise CellError(f"bitcell: {name} of {value} nm is off the {tech.GRID} nm grid")
        return self


# Minimum devices; the long-access cell of the first study (pull-up lengthened
# so that the cell stays writable, cell datasheet, section 6); and the
# weak-read cell that the timing study picked for reads at a lowered word line.
MINIMUM = Sizes()
LONG = Sizes(l_ax=2000, l_pu=650)
WEAK_READ = Sizes(w_ax=200, l_ax=800, l_pu=200)

# ----------------------------------------------------------------------------
# Fixed offsets, nm (derived in the cell datasheet, section 5)
# ----------------------------------------------------------------------------
RAIL_VSS = 400                  # VSS rail height at the bottom edge
PTAP = (105, 405)               # substrate tie under the VSS rail
PSD_TAP = 435                   # its pSD, touching the edge
NMOS_Y = 1120                   # bottom of the NMOS strip
WL_Y = 840                      # access gate contacts and the word line
CENTRE_SPACE = 140              # VSS and VDD contacts to the inner gates
Q_SPACE = 150                   # storage contacts to the inner gates
ACCESS_SPACE = 200              # storage contacts to the access gates
BL_SPACE = 300                  # bitline contacts to the access gates
PAD_OFFSET = 150                # cross-couple poly pads from the centre line
TRACK = 300                     # NMOS top to the Q track
TRACK_STEP = 480                # Q track to the QB track
POLY_STEP = 360                 # NMOS top to the pull-up gate, clear of access gate end caps
PMOS_STEP = 270                 # QB track to the PMOS strip
STRAP = 300                     # supply straps from the centre line
STRAP_VIA = 250                 # VSS strap via above the edge, clear of the mirrored row's
CONTACT_SPACE = 140             # contact to gate where a dogbone steps (Cnt.c and Gat.d)


@dataclass
class Frame:
    """Coordinates shared by every cell of the family and by the precharge."""
    sizes: Sizes
    width: int
    height: int
    centre: int
    nmos_top: int
    track_q: int
    track_qb: int
    pmos_y: int
    ntap_y: int
    bl_x: int
    blb_x: int

    @property
    def vdd_rail(self):
        return self.ntap_y - 20


def frame(sizes):
    sizes.check()
    s = sizes
    inner = tech.CNT_A // 2 + CENTRE_SPACE                  # inner gate edge from the centre
    storage = inner + Q_SPACE + tech.CNT_A // 2             # storage contact centre, before L
    access = storage + tech.CNT_A // 2 + ACCESS_SPACE       # access gate edge, before L
    bitline = access + BL_SPACE + tech.CNT_A // 2           # bitline contact centre, before L
    half = max(bitline + tech.CNT_A // 2 + tech.CNT_C + tech.ACT_B // 2 + s.l_pd + s.l_ax,
               storage + tech.CNT_A // 2 + tech.CNT_C + tech.NW_C + s.l_pu)
    half = tech.snap(half)

    nmos_h = max(300, s.w_pd, M_MAX * s.w_ax)
    nmos_top = NMOS_Y + nmos_h
    track_q = nmos_top + TRACK
    track_qb = track_q + TRACK_STEP
    pmos_y = track_qb + PMOS_STEP
    pmos_top = pmos_y + max(300, s.w_pu)
    ntap_y = max(pmos_top + tech.PSD_I + tech.PSD_D1, pmos_top + tech.ACT_B, pmos_y + 520)
    height = ntap_y + 540
    centre = half
    return Frame(s, 2 * half, height, centre, nmos_top, track_q, track_qb, pmos_y, ntap_y,
                 centre - (bitline + s.l_pd + s.l_ax), centre + (bitline + s.l_pd + s.l_ax))


def supplies(cell, f):
    """Rails, taps, wells and the vertical supply straps, with their pins."""
    w, h, c = f.width, f.height, f.centre
    cell.pin("VSS", "Metal1", 0, 0, w, RAIL_VSS)
    cell.rect("Activ", 300, PTAP[0], w - 300, PTAP[1])
    cell.rect("pSD", 0, 0, w, PSD_TAP)
    tap_contacts(cell, 300, w - 300, (PTAP[0] + PTAP[1]) // 2)
    cell.pin("VDD", "Metal1", 0, f.vdd_rail, w, h)
    cell.rect("Activ", 300, f.ntap_y, w - 300, f.ntap_y + 300)
    tap_contacts(cell, 300, w - 300, f.ntap_y + 150)
    cell.rect("NWell", 0, f.nmos_top + 500, w, h)
    half = tech.V1_A // 2
    for net, x, y in (("VSS", c + STRAP, STRAP_VIA), ("VDD", c - STRAP, (f.vdd_rail + h) // 2)):
        cell.pin(net, "Metal2", x - 100, 0, x + 100, h)
        cell.rect("Via1", x - half, y - half, x + half, y + half)


def core(cell, f, access_w, access_gates, q="Q"):
    """The six devices and the cross-coupling; returns the access gate x centres."""
    s, c = f.sizes, f.centre
    inner = tech.CNT_A // 2 + CENTRE_SPACE
    centre_reach = CENTRE_SPACE + tech.CNT_A + tech.CNT_C
    storage_reach = Q_SPACE + tech.CNT_A + tech.CNT_C
    access_reach = ACCESS_SPACE + tech.CNT_A + tech.CNT_C
    bitline_reach = BL_SPACE + tech.CNT_A + tech.CNT_C
    below = NMOS_Y - (WL_Y - tech.CNT_A // 2 - tech.CNT_D)

    # pull-downs, sharing the VSS contact drawn by PD_R
    pd_l = transistor(cell, "PD_L", "nmos", c - inner - s.l_pd, NMOS_Y, s.w_pd, s.l_pd,
                      Side(q, storage_reach, True, Q_SPACE), "QB", Side("VSS", centre_reach, False), "VSS",
                      poly_above=f.nmos_top + POLY_STEP - NMOS_Y - s.w_pd)
    pd_r = transistor(cell, "PD_R", "nmos", c + inner, NMOS_Y, s.w_pd, s.l_pd,
                      Side("VSS", centre_reach, True, CENTRE_SPACE), q, Side("QB", storage_reach, True, Q_SPACE),
                      "VSS", poly_above=f.nmos_top + POLY_STEP - NMOS_Y - s.w_pd)

    # pull-ups, sharing the VDD contact drawn by PU_R
    pu_l = transistor(cell, "PU_L", "pmos", c - inner - s.l_pu, f.pmos_y, s.w_pu, s.l_pu,
                      Side(q, storage_reach, True, Q_SPACE), "QB", Side("VDD", centre_reach, False), "VDD",
                      poly_below=f.pmos_y - f.nmos_top - POLY_STEP)
    pu_r = transistor(cell, "PU_R", "pmos", c + inner, f.pmos_y, s.w_pu, s.l_pu,
                      Side("VDD", centre_reach, True, CENTRE_SPACE), q, Side("QB", storage_reach, True, Q_SPACE),
                      "VDD", poly_below=f.pmos_y - f.nmos_top - POLY_STEP)

    # access devices
    left_x = pd_l.contacts["left"][0][0] - ACCESS_SPACE - s.l_ax
    right_x = pd_r.contacts["right"][0][2] + ACCESS_SPACE
    pg_l = transistor(cell, "PG_L", "nmos", left_x, NMOS_Y, access_w[0], s.l_ax,
                      Side("BL", bitline_reach, True, BL_SPACE), access_gates[0], Side(q, access_reach, False),
                      "VSS", poly_below=below)
    pg_r = transistor(cell, "PG_R", "nmos", right_x, NMOS_Y, access_w[1], s.l_ax,
                      Side("QB", access_reach, False), access_gates[1], Side("BLB", bitline_reach, True, BL_SPACE),
                      "VSS", poly_below=below)
    centres = (tech.snap(left_x + s.l_ax / 2), tech.snap(right_x + s.l_ax / 2))
    for x in centres:
        poly_contact(cell, x, WL_Y)

    # bitline contacts down to the Metal2 bitlines
    for net, drawn, side in (("BL", pg_l, "left"), ("BLB", pg_r, "right")):
        contact = drawn.contacts[side][0]
        x, y = (contact[0] + contact[2]) // 2, (contact[1] + contact[3]) // 2
        via_stack(cell, x, y, "Metal2")
        cell.pin(net, "Metal2", x - 100, 0, x + 100, f.height)

    # cross-coupling tracks
    q_n, q_p = pd_l.metal["left"], pu_l.metal["left"]
    qb_n, qb_p = pd_r.metal["right"], pu_r.metal["right"]
    half = tech.M1_A // 2
    poly_contact(cell, c + PAD_OFFSET, f.track_q)
    poly_contact(cell, c - PAD_OFFSET, f.track_qb)
    cell.rect("Metal1", min(q_n[0], q_p[0]), f.track_q - half, c + PAD_OFFSET + tech.CNT_A // 2 + tech.M1_C1,
              f.track_q + half)
    cell.rect("Metal1", q_n[0], q_n[1], q_n[2], f.track_q + half)
    cell.rect("Metal1", q_p[0], f.track_q - half, q_p[2], q_p[3])
    cell.rect("Metal1", c - PAD_OFFSET - tech.CNT_A // 2 - tech.M1_C1, f.track_qb - half, max(qb_n[2], qb_p[2]),
              f.track_qb + half)
    cell.rect("Metal1", qb_n[0], qb_n[1], qb_n[2], f.track_qb + half)
    cell.rect("Metal1", qb_p[0], f.track_qb - half, qb_p[2], qb_p[3])

    # supply contacts to the rails
    vss, vdd = pd_r.metal["left"], pu_r.metal["left"]
    cell.rect("Metal1", vss[0], 0, vss[2], vss[3])
    cell.rect("Metal1", vdd[0], vdd[1], vdd[2], f.height)
    return centres, pd_l


def gate_to_vss(cell, x):
    """Tie an access gate contact down to the VSS rail."""
    half = tech.M1_A // 2
    cell.rect("Metal1", x - half, 0, x + half, WL_Y + tech.CNT_A // 2 + tech.M1_C1)


def bitcell(name="bitcell", sizes=MINIMUM):
    f = frame(sizes)
    cell = Cell(name, ["BL", "BLB", "WL", "VDD", "VSS"], width=f.width, height=f.height,
                doc=f"6T bitcell, {describe(sizes)}")
    supplies(cell, f)
    centres, _ = core(cell, f, (sizes.w_ax, sizes.w_ax), ("WL", "WL"))
    for x in centres:
        via_stack(cell, x, WL_Y, "Metal3")
    cell.pin("WL", "Metal3", 0, WL_Y - 100, f.width, WL_Y + 100)
    return cell.validate()


def replica_cell(name="replica_cell", sizes=MINIMUM, m=1):
    """Bitcell with Q tied to VSS, its left access m times wide and gated by RWL."""
    if isinstance(m, bool) or not isinstance(m, int) or not 1 <= m <= M_MAX:
        raise CellError(f"replica_cell: the strength ratio m must be a whole number from 1 to {M_MAX}, not {m!r}")
    f = frame(sizes)
    cell = Cell(name, ["BL", "BLB", "RWL", "VDD", "VSS"], width=f.width, height=f.height,
                doc=f"replica cell, m = {m}, {describe(sizes)}")
    supplies(cell, f)
    centres, pd_l = core(cell, f, (m * sizes.w_ax, sizes.w_ax), ("RWL", "VSS"), q="VSS")
    # RWL on Metal3 over the cell centre, away from BL, to cut the push of its edge
    via_stack(cell, centres[0], WL_Y, "Metal3")
    cell.rect("Metal3", centres[0] - tech.V1_A // 2 - tech.VN_C1, WL_Y - 100, f.centre + 100, WL_Y + 100)
    cell.pin("RWL", "Metal3", f.centre - 100, 0, f.centre + 100, f.height)
    gate_to_vss(cell, centres[1])
    storage = pd_l.metal["left"]
    cell.rect("Metal1", storage[0], storage[1], f.centre + tech.CNT_A // 2, storage[3])
    return cell.validate()


# ----------------------------------------------------------------------------
# Replica cell in fingers around shared bitline contacts
# ----------------------------------------------------------------------------
END_REGION = 370                # outer diffusion: contact space, contact and enclosure
INNER_REGION = 440              # diffusion shared by two fingers
FINGER_X = 105                  # first diffusion edge, as the bitcell's BL diffusion
BAR_Y = (1600, 1900)            # RWL poly bar above the fingers
TRACK_Y = (2100, 2260)          # Metal1 track from the inner drains to BL
LINK_Y = (650, 860)             # Metal1 link from the sources to FOOT
RWL_SHIFT = 125                 # RWL contact right of the first gate's centre
RWL_PAD = (360, 100)            # its Metal2 pad, along the bar and clear of the BL track
FOOT_X = 3500                   # FOOT on Metal2, between the VSS strap and BLB


def replica_cell_fingered(name="replica_cell_fingered", sizes=WEAK_READ, m=2, foot=False):
    """Replica cell whose access is m fingers of the data access, two to a bitline contact.

    The fingers take the whole NMOS strip, so the storage devices are left
    out and the tied node is the fingers' source: VSS, or FOOT with foot=True.
    """
    if isinstance(m, bool) or not isinstance(m, int) or not 1 <= m <= M_MAX:
        raise CellError(f"{name}: the strength ratio m must be a whole number from 1 to {M_MAX}, not {m!r}")
    f = frame(sizes)
    s, c = f.sizes, f.centre
    tied = "FOOT" if foot else "VSS"

    # drains at the odd places of S D S D ..., so that two fingers share each inner one
    drain_first = m % 2 == 1
    nets = [("BL" if (place % 2 == 0) == drain_first else tied) for place in range(m + 1)]
    lengths = [END_REGION] + [INNER_REGION] * (m - 1) + [END_REGION]
    span = sum(lengths) + m * s.l_ax
    if FINGER_X + span > f.width - FINGER_X:
        raise CellError(f"{name}: {m} fingers of {s.l_ax} nm need {span} nm, more than the cell holds")
    if NMOS_Y + max(s.w_ax, tech.CNT_A + 2 * tech.CNT_C) + tech.GAT_D > BAR_Y[0]:
        raise CellError(f"{name}: an access {s.w_ax} nm wide reaches the RWL poly bar")
    ports = ["BL", "BLB", "RWL", "VDD", "VSS"] + (["FOOT"] if foot else [])
    cell = Cell(name, ports, width=f.width, height=f.height, feedthrough=("BLB", "VDD"),
                doc=f"replica cell, m = {m} in shared-contact fingers, tied to {tied}, {describe(sizes)}")
    supplies(cell, f)

    # fingers, each inner diffusion drawn by both neighbours and contacted by the right one
    metal, x = [], FINGER_X + lengths[0]
    for finger in range(m):
        last = finger == m - 1
        left = Side(nets[finger], lengths[finger], True, CONTACT_SPACE)
        right = Side(nets[finger + 1], lengths[finger + 1], last, CONTACT_SPACE)
        drawn = transistor(cell, f"PG{finger + 1}", "nmos", x, NMOS_Y, s.w_ax, s.l_ax, left, "RWL", right, "VSS",
                           poly_above=BAR_Y[1] - NMOS_Y - s.w_ax)
        metal.append(drawn.metal["left"])
        if last:
            metal.append(drawn.metal["right"])
        x += s.l_ax + lengths[finger + 1]

    # RWL: poly bar over the fingers, one contact over the first, Metal3 to the centre line
    first = FINGER_X + lengths[0]
    cell.rect("GatPoly", first, BAR_Y[0], x - lengths[-1], BAR_Y[1])
    gate = tech.snap(first + s.l_ax / 2 + RWL_SHIFT)
    bar = (BAR_Y[0] + BAR_Y[1]) // 2
    poly_contact(cell, gate, bar)
    via_stack(cell, gate, bar, "Metal3", m1=(215, 105), m2=RWL_PAD)
    cell.rect("Metal3", gate - tech.V1_A // 2 - tech.VN_C1, bar - 100, c + 100, bar + 100)
    cell.pin("RWL", "Metal3", c - 100, 0, c + 100, f.height)

    # drains up to one track and over to BL
    drains = [box for box, net in zip(metal, nets) if net == "BL"]
    for box in drains:
        cell.rect("Metal1", box[0], box[1], box[2], TRACK_Y[1])
    cell.rect("Metal1", f.bl_x - 105, TRACK_Y[0], max(box[2] for box in drains), TRACK_Y[1])
    via_y = (TRACK_Y[0] + TRACK_Y[1]) // 2
    cell.rect("Metal1", f.bl_x - 105, via_y - 145, f.bl_x + 105, via_y + 145)
    half = tech.V1_A // 2
    cell.rect("Via1", f.bl_x - half, via_y - half, f.bl_x + half, via_y + half)
    cell.pin("BL", "Metal2", f.bl_x - 100, 0, f.bl_x + 100, f.height)
    cell.pin("BLB", "Metal2", f.blb_x - 100, 0, f.blb_x + 100, f.height)

    # sources down to the VSS rail, or to the FOOT link
    sources = [box for box, net in zip(metal, nets) if net == tied]
    bottom = LINK_Y[0] if foot else 0
    for box in sources:
        cell.rect("Metal1", box[0], bottom, box[2], box[3])
    if foot:
        cell.rect("Metal1", min(box[0] for box in sources), LINK_Y[0],
                  max(FOOT_X + 145, max(box[2] for box in sources)), LINK_Y[1])
        link_y = (LINK_Y[0] + LINK_Y[1]) // 2
        cell.rect("Via1", FOOT_X - half, link_y - half, FOOT_X + half, link_y + half)
        cell.pin("FOOT", "Metal2", FOOT_X - 100, 0, FOOT_X + 100, f.height)
    return cell.validate()


def dummy_cell(name="dummy_cell", sizes=MINIMUM):
    """Bitcell with both access gates tied to VSS."""
    f = frame(sizes)
    cell = Cell(name, ["BL", "BLB", "VDD", "VSS"], width=f.width, height=f.height,
                doc=f"dummy cell, {describe(sizes)}")
    supplies(cell, f)
    centres, _ = core(cell, f, (sizes.w_ax, sizes.w_ax), ("VSS", "VSS"))
    for x in centres:
        gate_to_vss(cell, x)
    return cell.validate()


def describe(sizes):
    return ", ".join(f"{name} {value / 1000:g} um" for name, value in sizes.__dict__.items())
