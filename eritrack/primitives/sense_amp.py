# ============================================================================
# sense_amp.py    latch sense amplifier, pitch matched to one column
# ============================================================================
"""StrongARM latch with an NMOS input pair in a P+ guard ring.

The cell is drawn lying down and transposed at the end: drawing x runs up
the column, drawing y across it.  Every device sits on one row with its
channel width across the column, so the input fingers stack along the
column.  Nets run on Metal2 tracks along the row, reached from the contacts
by Metal1 stubs; the sense enable also runs across the column on Metal3.

The input fingers sit in pairs on islands of one net each, [A A] or [B B],
with the tail node in the middle and a drain at each end, so that every
finger has one end diffusion of its own and the gate pad sits over the
tail contact, clear of the drain stubs.  The islands read A B B A (A B A B
mirrored for more fingers), and a dummy island at each end, gated and
sourced at VSS, touches only the tail node.

The input fingers are short for speed, and their width is held down for
the bitline load.  The wide latch NMOS and a 1.0/1.6 um NMOS gate capacitor
on each internal node keep the latch pair's mismatch small at the input.
The output inverters are skewed high, so Q rises while OA is still well
above half VDD.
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
    w_in: int = 1000            # input finger
    l_in: int = 200
    n_in: int = 4               # input fingers a side, a multiple of four
    l_latch_n: int = 300        # latch NMOS, fingers of W_ROW
    n_latch_n: int = 6          # latch NMOS fingers a side
    l_latch_p: int = 130        # latch PMOS, fingers of W_ROW
    n_latch_p: int = 4
    l_cap: int = 1600           # internal-node capacitor
    w_reset: int = 600          # reset PMOS
    l_reset: int = 130
    l_tail: int = 130           # tail, fingers of W_ROW
    n_tail: int = 12
    l_out: int = 130            # output inverters
    w_out_n: int = 1000         # output NMOS, one finger a side
    n_out_p: int = 3            # output PMOS fingers of W_ROW a side


SIZES = Sizes()
W_ROW = 1000                    # channel width of the row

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

    def pad_via_along(self, pad):
        """A via onto a pad over a contact column, its Metal1 long along the row to keep clear of the column."""
        x, y = pad
        half = tech.V1_A // 2
        self.cell.rect("Via1", x - half, y - half, x + half, y + half)
        self.cell.rect("Metal1", x - 200, y - 115, x + 200, y + 115)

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
        elif column[3] - column[1] < 460:
            # a short column and its via fall under the Metal1 area (M1.d)
            self.cell.rect("Metal1", x - 105, y - 230, x + 105, y + 230)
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
        if label.startswith("n_"):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise CellError(f"{name}: {label} of {value!r} is not a finger count")
        elif not tech.on_grid(value) or value < tech.L_MIN and label.startswith("l"):
            raise CellError(f"{name}: {label} of {value} nm is off the grid or under the kit's minimum")
    if s.w_in < tech.W_MIN or any(not tech.W_MIN <= w <= W_ROW for w in (s.w_out_n, s.w_reset)):
        raise CellError(f"{name}: a finger width is under the kit's minimum or over the row")
    if s.n_in % 4:
        raise CellError(f"{name}: {s.n_in} input fingers a side do not make a common-centroid row; use a multiple of 4")
    if s.n_tail % 2:
        raise CellError(f"{name}: {s.n_tail} tail fingers leave the tail node at the island end; use an even count")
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
                                      ["OA", "OB"], ["Q", "VSS", "QB"], "VSS", width=s.w_out_n)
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

    # output PMOS, one island a side with VDD between drains
    x = rail[1] + tech.PSD_D1 + tech.PSD_C
    vdd_x = []
    x, _ = _pmos_side(d, x, "OUT_PA", s.n_out_p, s.l_out, "OA", "Q", "down", "L2", "U3", vdd_x)
    x, q_end = _pmos_side(d, x, "OUT_PB", s.n_out_p, s.l_out, "OB", "QB", "up", "U2", "L3", vdd_x)

    # each track of a pair spans the same length as its twin, so that the
    # two sides of the latch carry equal wiring
    d.track("U3", 0, q_end + 100, "Q")
    d.track("L3", 0, q_end + 100, "QB")

    # latch PMOS, one island a side with VDD between drains
    x, _ = _pmos_side(d, x, "LATCH_PA", s.n_latch_p, s.l_latch_p, "OB", "OA", "up", "U2", "L2", vdd_x)
    x, _ = _pmos_side(d, x, "LATCH_PB", s.n_latch_p, s.l_latch_p, "OA", "OB", "down", "L2", "U2", vdd_x)

    cols, spans, ch, x_end = d.island(x, ["RESET_A", "RESET_XA"], "pmos", [s.l_reset, s.l_reset],
                                      ["SAE", "SAE"], ["OA", "VDD", "XA"], "VDD", width=s.w_reset, align="top")
    sae_up = [_bar(d, spans, ch, "up", pad_at="middle")]
    d.column_to(cols[0], "L2")
    vdd_x.append(d.column_to(cols[1], "C"))
    xa_start = d.column_to(cols[2], "L3")

    sae_x = x_end + GAP + 300
    x = sae_x + 300 + GAP
    cols, spans, ch, x_end = d.island(x, ["RESET_XB", "RESET_B"], "pmos", [s.l_reset, s.l_reset],
                                      ["SAE", "SAE"], ["XB", "VDD", "OB"], "VDD", width=s.w_reset)
    sae_down = [_bar(d, spans, ch, "down", pad_at="middle")]
    xb_start = d.column_to(cols[0], "U3")
    vdd_x.append(d.column_to(cols[1], "C"))
    d.column_to(cols[2], "U2")
    d.track("C", rail[0], max(vdd_x) + 100, "VDD")
    d.via((rail[0] + rail[1]) // 2, CENTRE)
    well_end = x_end + tech.NW_C
    c.rect("NWell", well_start, 0, well_end, width)

    # sense enable: Metal3 across the column, Metal2 on both pad levels
    for pad in sae_up + sae_down:
        d.pad_via_along(pad)

    d.via2(sae_x, LEVEL["L4"])
    d.via2(sae_x, LEVEL["U4"])
    c.pin("SAE", "Metal3", sae_x - 100, 0, sae_x + 100, width)

    # ------------------------------------------------------------------------
    # Latch NMOS, capacitors, tail
    # ------------------------------------------------------------------------
    x = well_end + tech.NW_D
    n = s.n_latch_n
    lengths = [s.l_latch_n] * n
    nets = [("XA", "OA")[k % 2] for k in range(n + 1)]
    cols, spans, ch, x_end = d.island(x, [f"LATCH_NA{k + 1}" for k in range(n)], "nmos", lengths,
                                      ["OB"] * n, nets, "VSS")
    d.gate_to(_bar(d, spans, ch, "up"), "U2")
    for column, net in zip(cols, nets):
        d.column_to(column, {"XA": "L3", "OA": "L2"}[net])

    x = x_end + GAP
    nets = [("XB", "OB")[k % 2] for k in range(n + 1)]
    cols, spans, ch, x_end = d.island(x, [f"LATCH_NB{k + 1}" for k in range(n)], "nmos", lengths,
                                      ["OA"] * n, nets, "VSS")
    pad_oa = _bar(d, spans, ch, "down")
    d.gate_to(pad_oa, "L2")
    for column, net in zip(cols, nets):
        d.column_to(column, {"XB": "U3", "OB": "U2"}[net])
    o_span = (min(oa_first[0], ob_first[0]) - 100, max(pad_oa[0], _x(cols[-1])) + 100)
    d.track("L2", *o_span, "OA")
    d.track("U2", *o_span, "OB")

    x = x_end + GAP
    cols, spans, ch, x_end = d.island(x, ["CAP_A", "CAP_B"], "nmos", [s.l_cap, s.l_cap],
                                      ["XA", "XB"], ["VSS", "VSS", "VSS"], "VSS")
    d.gate_to(d.pad(spans[0], ch, "down"), "L3")
    d.gate_to(d.pad(spans[1], ch, "up"), "U3")
    vss_x = [d.column_to(cols[0], "L1"), d.column_to(cols[1], "L1"), d.column_to(cols[1], "U1"),
             d.column_to(cols[2], "U1")]

    # tail: VSS columns down to L1, the first and last up to U1 as well
    x = x_end + GAP
    n = s.n_tail
    nets = [("VSS", "S")[k % 2] for k in range(n + 1)]
    cols, spans, ch, x_end = d.island(x, [f"TAIL{k + 1}" for k in range(n)], "nmos", [s.l_tail] * n,
                                      ["SAE"] * n, nets, "VSS")
    sae_tail = _bar(d, spans, ch, "up", pad_at=1)
    d.pad_via(sae_tail)
    sae_span = (min(p[0] for p in sae_up) - 100, sae_tail[0] + 100)
    d.track("U4", *sae_span, "SAE")
    d.track("L4", *sae_span, "SAE")
    for k, (column, net) in enumerate(zip(cols, nets)):
        if net == "S":
            d.column_to(column, "C")
            continue
        if k > 0:
            vss_x.append(d.column_to(column, "L1"))
        if k in (0, n):
            vss_x.append(d.column_to(column, "U1"))
    s_start = _x(cols[1])

    # ------------------------------------------------------------------------
    # Guard ring and input pair
    # ------------------------------------------------------------------------
    # islands of one net each, in a common-centroid row between two dummies
    ring_x0 = x_end + tech.PSD_D + tech.PSD_C1
    strip_x = ring_x0 + RING + tech.PSD_D + tech.PSD_C1
    half = ["A", "B"] * (s.n_in // 4)
    islands = [(["DUMMY1"], ["VSS"], ["VSS", "S"])]
    count = {"A": 0, "B": 0}
    for side in half + half[::-1]:
        names = [f"IN_{side}{count[side] + 1}", f"IN_{side}{count[side] + 2}"]
        count[side] += 2
        islands.append((names, [NETS[side]["IN"]] * 2, [NETS[side]["X"], "S", NETS[side]["X"]]))
    islands.append((["DUMMY2"], ["VSS"], ["S", "VSS"]))

    x = strip_x
    bl_pads, blb_pads = [], []
    for names, gates, nets in islands:
        lengths = [s.l_in] * len(names)
        cols, spans, ch, x_end = d.island(x, names, "nmos", lengths, gates, nets, "VSS", width=s.w_in)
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
                tie = column
        if gates[0] == "BL":
            bl_pads.append(_bar(d, spans, ch, "down", pad_at="middle"))
        elif gates[0] == "BLB":
            blb_pads.append(_bar(d, spans, ch, "up", pad_at="middle"))
        else:
            cx, cy = d.pad(spans[0], ch, "down")
            c.rect("Metal1", min(cx - 80, tie[0]), cy - 130, max(cx + 80, tie[2]), cy + 130)
        x = x_end + GAP + 90
    strip_end = x_end
    # BL and BLB on the pad levels, since vias on L2 and U2 would crowd the ring
    for pad in bl_pads + blb_pads:
        d.pad_via_along(pad)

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

    c.doc = (f"latch sense amplifier, input {s.n_in} fingers of {s.w_in / 1000:g}/{s.l_in / 1000:g} um a side "
             f"in a common-centroid row with dummies in a P+ guard ring, "
             f"pitch of a {width / 1000:g} um column")
    return c.transposed().validate()


def _pmos_side(d, x, prefix, n, length, gate, drain, pad_side, gate_level, level, vdd_x):
    """n PMOS fingers of one gate net between drains and VDD, padded in the
    middle; returns the next island's start and the last drain's x."""
    nets = [drain if k % 2 == 0 else "VDD" for k in range(n + 1)]
    cols, spans, ch, x_end = d.island(x, [f"{prefix}{k + 1}" for k in range(n)], "pmos", [length] * n,
                                      [gate] * n, nets, "VDD")
    d.gate_to(_bar(d, spans, ch, pad_side, pad_at="middle"), gate_level)
    for net, column in zip(nets, cols):
        if net == "VDD":
            vdd_x.append(d.column_to(column, "C"))
        else:
            drain_x = d.column_to(column, level)
    return x_end + GAP, drain_x


def _bar(d, spans, channel, side, pad_at=None):
    """One pad for a row of gates, joined by a poly bar; at a gate or in the middle of the row."""
    x0, x1 = spans[0][0], spans[-1][1]
    if pad_at == "middle":
        cx = tech.snap((x0 + x1) / 2)
    else:
        centre = spans[len(spans) // 2 if pad_at is None else pad_at]
        cx = tech.snap((centre[0] + centre[1]) / 2)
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
