# ============================================================================
# sense_amp.py    latch sense amplifier, pitch matched to one column
# ============================================================================
"""StrongARM latch with an NMOS input pair in a P+ guard ring.

The cell is drawn lying down and transposed at the end: drawing x runs up
the column, drawing y across it.  Every device sits on one row with its
channel width across the column, so the input fingers stack along the
column in the order dummy, A, B, B, A, dummy.  Nets run on Metal2 tracks
along the row, reached from the contacts by Metal1 stubs; the sense enable
also runs across the column on Metal3.

The input pair's drains sit on three Activ islands, [D A] [B B] [A D], so
that both drains have two end diffusions and the dummies, gated and sourced
at VSS, touch only the tail node.  On one continuous strip the dummies and
twice the diffusion would load the A drain alone, which gave a systematic
offset of about 120 mV in the netlist.

Each internal node has an NMOS gate capacitor of 1.0/1.6 um.  It slows the
first phase so that the input pair integrates before the latch pair turns
on; without it the latch pair's mismatch reached the input two to three
times larger and the offset sigma was about 37 mV.
"""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, CellError
from ..mos import DOGBONE, Side, poly_contact, tap_column, transistor
from .bitcell import WEAK_READ, frame
from .guard_ring import RING, draw_ring

# ----------------------------------------------------------------------------
# Sizes, nm
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Sizes:
    w_in: int = 1000            # input finger, two a side
    l_in: int = 500
    l_latch_n: int = 300        # latch NMOS, three fingers of W_ROW a side
    l_latch_p: int = 300        # latch PMOS, one finger a side
    l_cap: int = 1600           # internal-node capacitor
    l_reset: int = 500          # reset PMOS, W_RESET
    l_tail: int = 130           # tail, four fingers
    l_out: int = 130            # output inverters


SIZES = Sizes()
W_ROW = 1000                    # channel width of the row
W_RESET = 300

# ----------------------------------------------------------------------------
# Drawing frame: row and Metal2 track levels across the column
# ----------------------------------------------------------------------------
ROW = (1795, 2795)              # channel of W_ROW devices
CENTRE = 2295
LEVEL = {"L1": 255, "L2": 665, "L3": 1075, "L4": 1495,
         "C": CENTRE, "U4": 3095, "U3": 3515, "U2": 3925, "U1": 4335}
GAP = tech.ACT_B                                    # island to island
PAD = 150                                           # poly pad half width

NETS = {"A": {"O": "OA", "X": "XA", "Q": "Q", "IN": "BL"},
        "B": {"O": "OB", "X": "XB", "Q": "QB", "IN": "BLB"}}


class Drawing:
    """The cell lying down, with its wiring helpers."""

    def __init__(self, name, width):
        self.cell = Cell(name, ["BL", "BLB", "SAE", "Q", "QB", "VDD", "VSS"], height=width)

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------
    def track(self, level, x0, x1, net):
        """A Metal2 track; the ends reach 50 nm past the end vias (M2.c1)."""
        y = LEVEL[level]
        self.cell.rect("Metal2", max(0, x0 - 50), y - 100, x1 + 50, y + 100)

    def via(self, x, y):
        half = tech.V1_A // 2
        self.cell.rect("Via1", x - half, y - half, x + half, y + half)
        self.cell.rect("Metal1", x - 105, y - 145, x + 105, y + 145)

    def via2(self, x, y):
        half = tech.V1_A // 2
        self.cell.rect("Via2", x - half, y - half, x + half, y + half)

    def pad_via(self, pad):
        """A via straight onto a gate pad, with Metal1 of the minimum area (M1.d)."""
        x, y = pad
        self.via(x, y)
        self.cell.rect("Metal1", x - 150, y - 150, x + 150, y + 150)

    def stub(self, x, y0, y1):
        """Metal1 from a contact column or pad at y0 to a via at y1."""
        low, high = min(y0, y1), max(y0, y1)
        self.cell.rect("Metal1", x - 80, low, x + 80, high)

    def column_to(self, column, level):
        """A contact column's Metal1 to the track at level, with a via there."""
        x = (column[0] + column[2]) // 2
        y = LEVEL[level]
        if y < column[1]:
            self.stub(x, y, column[1] + tech.GRID)
        elif y > column[3]:
            self.stub(x, column[3] - tech.GRID, y)
        self.via(x, y)
        return x

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    def island(self, x, names, kind, lengths, gates, nets, bulk, width=W_ROW, align="bottom"):
        """Gates in a row sharing diffusion; returns (contact columns, gate spans, channel y)."""
        y = ROW[0] if align == "bottom" else ROW[1] - width
        # a channel narrower than a contact takes a dogbone, which keeps Gat.d to the gate
        space = tech.CNT_F if width >= DOGBONE else tech.CNT_C + tech.GAT_D
        reach_end = space + tech.CNT_A + tech.CNT_C
        reach_mid = 2 * space + tech.CNT_A
        columns, spans = [], []
        for n, (name, length, gate) in enumerate(zip(names, lengths, gates)):
            left = Side(nets[n], reach_end if n == 0 else reach_mid, n == 0, space)
            right = Side(nets[n + 1], reach_end if n == len(names) - 1 else reach_mid, True, space)
            start = x + reach_end + sum(lengths[:n]) + n * reach_mid
            drawn = transistor(self.cell, name, kind, start, y, width, length, left, gate, right, bulk)
            if n == 0:
                columns.append(drawn.metal["left"])
            columns.append(drawn.metal["right"])
            spans.append((start, start + length))
        end = x + 2 * reach_end + sum(lengths) + (len(names) - 1) * reach_mid
        return columns, spans, (y, y + width), end

    def pad(self, span, channel, side):
        """Gate poly out to a contact pad below or above the channel; returns its centre."""
        return _bar(self, [span], channel, side)

    def gate_to(self, pad, level):
        cx, cy = pad
        y = LEVEL[level]
        if y != cy:
            self.stub(cx, cy, y)
        self.via(cx, y)


def _x(column):
    return (column[0] + column[2]) // 2


# ============================================================================
# Sense amplifier
# ============================================================================

def sense_amp(name="sense_amp", sizes=SIZES, pitch=WEAK_READ):
    s = sizes
    for label, value in s.__dict__.items():
        if not tech.on_grid(value) or value < tech.L_MIN and label.startswith("l"):
            raise CellError(f"{name}: {label} of {value} nm is off the grid or under the kit's minimum")
    if s.w_in < tech.W_MIN:
        raise CellError(f"{name}: input finger of {s.w_in} nm is under the kit's minimum width")
    width = frame(pitch).width
    if width != 4590:
        raise CellError(f"{name}: drawn for a 4.59 um column, not {width / 1000:g} um")
    d = Drawing(name, width)
    c = d.cell

    # ------------------------------------------------------------------------
    # VSS rail, output NMOS
    # ------------------------------------------------------------------------
    c.rect("Metal1", 0, 0, 400, width)
    c.rect("Activ", 105, 300, 405, width - 300)
    c.rect("pSD", 0, 0, 435, width)
    tap_column(c, 255, 300, width - 300)

    x = 405 + GAP
    cols, spans, ch, x_end = d.island(x, ["OUT_NA", "OUT_NB"], "nmos", [s.l_out, s.l_out],
                                      ["OA", "OB"], ["Q", "VSS", "QB"], "VSS")
    oa_first = d.pad(spans[0], ch, "down")
    ob_first = d.pad(spans[1], ch, "up")
    d.gate_to(oa_first, "L2")
    d.gate_to(ob_first, "U2")
    d.column_to(cols[0], "U3")
    vss_x = d.column_to(cols[1], "C")
    d.column_to(cols[2], "L3")
    d.track("C", 100, vss_x + 100, "VSS")
    d.via(200, CENTRE)

    # ------------------------------------------------------------------------
    # NWell, VDD rail, PMOS
    # ------------------------------------------------------------------------
    well_start = x_end + tech.NW_D
    rail = (well_start + tech.NW_E, well_start + tech.NW_E + RING)
    c.rect("Activ", rail[0], 300, rail[1], width - 300)
    c.rect("Metal1", rail[0], 0, rail[1], width)
    tap_column(c, (rail[0] + rail[1]) // 2, 300, width - 300)
    c.pin("VDD", "Metal1", rail[0], 0, rail[1], width, draw=False)

    x = rail[1] + tech.PSD_D1 + tech.PSD_C
    cols, spans, ch, x_end = d.island(x, ["OUT_PA", "OUT_PB"], "pmos", [s.l_out, s.l_out],
                                      ["OA", "OB"], ["Q", "VDD", "QB"], "VDD")
    d.gate_to(d.pad(spans[0], ch, "down"), "L2")
    d.gate_to(d.pad(spans[1], ch, "up"), "U2")
    d.column_to(cols[0], "U3")
    vdd_x = [d.column_to(cols[1], "C")]
    q_end = d.column_to(cols[2], "L3")

    # each track of a pair spans the same length as its twin, so that the
    # two sides of the latch carry equal wiring
    d.track("U3", 0, q_end + 100, "Q")
    d.track("L3", 0, q_end + 100, "QB")

    x = x_end + GAP
    cols, spans, ch, x_end = d.island(x, ["LATCH_PA", "LATCH_PB"], "pmos", [s.l_latch_p, s.l_latch_p],
                                      ["OB", "OA"], ["OA", "VDD", "OB"], "VDD")
    d.gate_to(d.pad(spans[0], ch, "up"), "U2")
    d.gate_to(d.pad(spans[1], ch, "down"), "L2")
    d.column_to(cols[0], "L2")
    vdd_x.append(d.column_to(cols[1], "C"))
    d.column_to(cols[2], "U2")

    x = x_end + GAP
    cols, spans, ch, x_end = d.island(x, ["RESET_A", "RESET_XA"], "pmos", [s.l_reset, s.l_reset],
                                      ["SAE", "SAE"], ["OA", "VDD", "XA"], "VDD", width=W_RESET, align="top")
    sae_up = [d.pad(span, ch, "up") for span in spans]
    d.column_to(cols[0], "L2")
    vdd_x.append(d.column_to(cols[1], "C"))
    xa_start = d.column_to(cols[2], "L3")

    sae_x = x_end + GAP + 300
    x = sae_x + 300 + GAP
    cols, spans, ch, x_end = d.island(x, ["RESET_XB", "RESET_B"], "pmos", [s.l_reset, s.l_reset],
                                      ["SAE", "SAE"], ["XB", "VDD", "OB"], "VDD", width=W_RESET)
    sae_down = [d.pad(span, ch, "down") for span in spans]
    xb_start = d.column_to(cols[0], "U3")
    vdd_x.append(d.column_to(cols[1], "C"))
    d.column_to(cols[2], "U2")
    d.track("C", rail[0], max(vdd_x) + 100, "VDD")
    d.via((rail[0] + rail[1]) // 2, CENTRE)
    well_end = x_end + tech.NW_C
    c.rect("NWell", well_start, 0, well_end, width)

    # sense enable: Metal3 across the column, Metal2 on both pad levels
    for pad in sae_up + sae_down:
        d.pad_via(pad)

    d.via2(sae_x, LEVEL["L4"])
    d.via2(sae_x, LEVEL["U4"])
    c.pin("SAE", "Metal3", sae_x - 100, 0, sae_x + 100, width)

    # ------------------------------------------------------------------------
    # Latch NMOS, capacitors, tail
    # ------------------------------------------------------------------------
    x = well_end + tech.NW_D
    three = [s.l_latch_n] * 3
    cols, spans, ch, x_end = d.island(x, ["LATCH_NA1", "LATCH_NA2", "LATCH_NA3"], "nmos", three,
                                      ["OB"] * 3, ["XA", "OA", "XA", "OA"], "VSS")
    d.gate_to(_bar(d, spans, ch, "up"), "U2")
    for column, level in zip(cols, ("L3", "L2", "L3", "L2")):
        d.column_to(column, level)

    x = x_end + GAP
    cols, spans, ch, x_end = d.island(x, ["LATCH_NB1", "LATCH_NB2", "LATCH_NB3"], "nmos", three,
                                      ["OA"] * 3, ["XB", "OB", "XB", "OB"], "VSS")
    pad_oa = _bar(d, spans, ch, "down")
    d.gate_to(pad_oa, "L2")
    for column, level in zip(cols, ("U3", "U2", "U3", "U2")):
        d.column_to(column, level)
    o_span = (min(oa_first[0], ob_first[0]) - 100, max(pad_oa[0], _x(cols[3])) + 100)
    d.track("L2", *o_span, "OA")
    d.track("U2", *o_span, "OB")

    x = x_end + GAP
    cols, spans, ch, x_end = d.island(x, ["CAP_A", "CAP_B"], "nmos", [s.l_cap, s.l_cap],
                                      ["XA", "XB"], ["VSS", "VSS", "VSS"], "VSS")
    d.gate_to(d.pad(spans[0], ch, "down"), "L3")
    d.gate_to(d.pad(spans[1], ch, "up"), "U3")
    vss_x = [d.column_to(cols[0], "L1"), d.column_to(cols[1], "L1"), d.column_to(cols[1], "U1"),
             d.column_to(cols[2], "U1")]

    x = x_end + GAP
    tail = ["TAIL1", "TAIL2", "TAIL3", "TAIL4"]
    cols, spans, ch, x_end = d.island(x, tail, "nmos", [s.l_tail] * 4, ["SAE"] * 4,
                                      ["VSS", "S", "VSS", "S", "VSS"], "VSS")
    sae_tail = _bar(d, spans, ch, "up", pad_at=1)
    d.pad_via(sae_tail)
    sae_span = (min(p[0] for p in sae_up) - 100, sae_tail[0] + 100)
    d.track("U4", *sae_span, "SAE")
    d.track("L4", *sae_span, "SAE")
    for n in (1, 3):
        d.column_to(cols[n], "C")
    vss_x += [d.column_to(cols[0], "U1"), d.column_to(cols[2], "L1"), d.column_to(cols[4], "L1"),
              d.column_to(cols[4], "U1")]
    s_start = _x(cols[1])

    # ------------------------------------------------------------------------
    # Guard ring and input pair
    # ------------------------------------------------------------------------
    ring_x0 = x_end + tech.PSD_D + tech.PSD_C1
    strip_x = ring_x0 + RING + tech.PSD_D + tech.PSD_C1
    finger = ([s.l_in] * 2, s.w_in)
    islands = [(["DUMMY1", "IN_A1"], ["VSS", "BL"], ["VSS", "S", "XA"], finger),
               (["IN_B1", "IN_B2"], ["BLB", "BLB"], ["XB", "S", "XB"], finger),
               (["IN_A2", "DUMMY2"], ["BL", "VSS"], ["XA", "S", "VSS"], finger)]
    x = strip_x
    fingers = {}
    for names, gates, nets, (lengths, w_finger) in islands:
        cols, spans, ch, x_end = d.island(x, names, "nmos", lengths, gates, nets, "VSS", width=w_finger)
        for name, span in zip(names, spans):
            fingers[name] = span
            fingers["channel_" + name] = ch
        for net, column in zip(nets, cols):
            if net == "S":
                d.column_to(column, "C")
            elif net == "XA":
                d.column_to(column, "L3")
            elif net == "XB":
                d.column_to(column, "U3")
            else:
                d.stub(_x(column), 405, column[3])
                if names[0] == "DUMMY1":
                    d.stub(_x(column), column[1], width - 405)
                fingers["tie_" + names[0]] = column
        x = x_end + GAP + 90
    strip_end = x_end
    bl_pads = [d.pad(fingers[name], fingers["channel_" + name], "down") for name in ("IN_A1", "IN_A2")]
    blb_pads = [d.pad(fingers[name], fingers["channel_" + name], "up") for name in ("IN_B1", "IN_B2")]
    # BL and BLB on the pad levels, since vias on L2 and U2 would crowd the ring
    for pad in bl_pads + blb_pads:
        d.pad_via(pad)
    for name, tie in (("DUMMY1", "tie_DUMMY1"), ("DUMMY2", "tie_IN_A2")):
        cx, cy = d.pad(fingers[name], fingers["channel_" + name], "down")
        column = fingers[tie]
        c.rect("Metal1", min(cx - 80, column[0]), cy - 130, max(cx + 80, column[2]), cy + 130)

    height = tech.snap(strip_end + tech.PSD_D + tech.PSD_C1 + RING + 105)
    c.width = height
    draw_ring(c, (ring_x0, 105, height - 105, width - 105), "p", implant_to_edge=("bottom", "top", "right"))
    c.rect("Metal1", height - 400, 0, height, width)
    c.pin("VSS", "Metal1", height - 400, 0, height, width, draw=False)
    c.pin("VSS", "Metal1", 0, 0, 400, width, draw=False)

    # tracks
    x_jog = strip_end + 250
    x_span = (min(xa_start, xb_start) - 100, max(_x_last(d, "XA"), _x_last(d, "XB")) + 100)
    d.track("L3", *x_span, "XA")
    d.track("U3", *x_span, "XB")
    d.track("C", s_start - 100, _x_last(d, "S") + 100, "S")
    for level in ("L1", "U1"):
        d.track(level, min(vss_x) - 100, ring_x0 + RING // 2 + 100, "VSS")
        d.via(ring_x0 + RING // 2, LEVEL[level])
    in_start = min(p[0] for p in bl_pads + blb_pads) - 100
    d.track("L4", in_start, x_jog + 50, "BL")
    d.track("U4", in_start, x_jog + 50, "BLB")
    c.rect("Metal2", x_jog - 100, LEVEL["L1"] - 100, x_jog + 100, LEVEL["L4"] + 100)
    c.rect("Metal2", x_jog - 100, LEVEL["U4"] - 100, x_jog + 100, LEVEL["U1"] + 100)
    c.pin("BL", "Metal2", x_jog - 100, LEVEL["L1"] - 100, height, LEVEL["L1"] + 100)
    c.pin("BLB", "Metal2", x_jog - 100, LEVEL["U1"] - 100, height, LEVEL["U1"] + 100)
    c.pin("Q", "Metal2", 0, LEVEL["U3"] - 100, 400, LEVEL["U3"] + 100, draw=False)
    c.pin("QB", "Metal2", 0, LEVEL["L3"] - 100, 400, LEVEL["L3"] + 100, draw=False)

    c.doc = (f"latch sense amplifier, input {2 * s.w_in / 1000:g}/{s.l_in / 1000:g} um a side as two fingers "
             f"A B B A with dummies in a P+ guard ring, "
             f"pitch of a {width / 1000:g} um column")
    return c.transposed().validate()


def _bar(d, spans, channel, side, pad_at=None):
    """One pad for a row of gates, joined by a poly bar."""
    centre = spans[len(spans) // 2 if pad_at is None else pad_at]
    cx = tech.snap((centre[0] + centre[1]) / 2)
    x0, x1 = spans[0][0], spans[-1][1]
    if side == "down":
        cy = LEVEL["L4"]
        d.cell.rect("GatPoly", x0, cy - PAD, x1, channel[0] - tech.GAT_D)
        for one in spans:
            d.cell.rect("GatPoly", one[0], channel[0] - tech.GAT_D - 5, one[1], channel[0])
    else:
        cy = LEVEL["U4"]
        d.cell.rect("GatPoly", x0, channel[1] + tech.GAT_D, x1, cy + PAD)
        for one in spans:
            d.cell.rect("GatPoly", one[0], channel[1], one[1], channel[1] + tech.GAT_D + 5)
    poly_contact(d.cell, cx, cy)
    d.cell.rect("Metal1", cx - 80, cy - 130, cx + 80, cy + 130)
    return cx, cy


def _x_last(d, net):
    """Right end of the vias on a net's level, from the Metal1 via pads drawn so far."""
    level = {"XA": "L3", "XB": "U3", "S": "C"}[net]
    y = LEVEL[level]
    xs = [(box[0] + box[2]) // 2 for box in d.cell.shapes["Via1"] if box[1] + tech.V1_A // 2 == y]
    return max(xs)
