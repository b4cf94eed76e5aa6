# ============================================================================
# read_level.py    read word-line level generator
# ============================================================================
"""Replica-biased regulator of the read word-line level, from kit devices only.

From the bottom edge: the VSS rail, a row of NMOS gate capacitors (the
decoupling of RL, the hold of BIAS and the reservoir), a second VSS rail, the
NMOS row, a routing channel, the PMOS row and the VDD rail.  Every gate
channel runs vertically.  Each net that leaves its island rises or falls on a
Metal2 stripe into the channel and runs along it on a Metal3 track, one track
a net.  Stripes of one row stand at least one stripe pitch apart, and a
stripe from below and one from above that come closer than that land on
tracks two apart, which the track assignment sees to.
"""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, CellError
from ..mos import DOGBONE, Side, poly_contact, tap_contacts, transistor

# ----------------------------------------------------------------------------
# Devices: total W and L in nm, and the fingers drawn
# ----------------------------------------------------------------------------
# The sizes are the timing study's, except the widths in TRIMMED, and every L
# is the study's.  The trims hold the rail within 2 mV of its level through a
# read of the drawn cell with the bench's word-line drivers (read-level
# generator datasheet, sections 3 and 6).


@dataclass(frozen=True)
class Part:
    kind: str
    drain: str
    gate: str
    source: str
    w: int
    l: int
    fingers: int = 1


PARTS = {
    # replica bias
    "BIAS":      Part("pmos", "BIAS",   "VSS",    "VDD",    150,    370),
    "ACCESS1":   Part("nmos", "BIAS",   "BIAS",   "CELL1",  200,    800),
    "ACCESS2":   Part("nmos", "BIAS",   "BIAS",   "CELL2",  200,    800),
    "ACCESS3":   Part("nmos", "BIAS",   "BIAS",   "CELL3",  200,    800),
    "ACCESS4":   Part("nmos", "BIAS",   "BIAS",   "CELL4",  200,    800),
    "DOWN1":     Part("nmos", "CELL1",  "VDD",    "VSS",    300,    130),
    "DOWN2":     Part("nmos", "CELL2",  "VDD",    "VSS",    300,    130),
    "DOWN3":     Part("nmos", "CELL3",  "VDD",    "VSS",    300,    130),
    "DOWN4":     Part("nmos", "CELL4",  "VDD",    "VSS",    300,    130),
    "HOLD":      Part("nmos", "VSS",    "BIAS",   "VSS",    20000,  2000, 2),

    # tail and bleeder bias
    "SINK":      Part("pmos", "SINK",   "VSS",    "VDD",    150,    3000),
    "ACCESS5":   Part("nmos", "SINK",   "SINK",   "CELL5",  200,    800),
    "DOWN5":     Part("nmos", "CELL5",  "VDD",    "VSS",    300,    130),

    # error amplifier
    "TAIL":      Part("nmos", "TAIL",   "SINK",   "VSS",    600,    2000),
    "BOOST":     Part("nmos", "BOOST",  "SINK",   "VSS",    150,    2000),
    "SWITCH":    Part("nmos", "TAIL",   "READ",   "BOOST",  1000,   130),
    "SENSE":     Part("nmos", "MIRROR", "RL",     "TAIL",   8000,   500,  4),
    "TARGET":    Part("nmos", "GATE",   "BIAS",   "TAIL",   8000,   500,  4),
    "LOAD":      Part("pmos", "MIRROR", "MIRROR", "VDD",    10000,  130,  4),
    "LOADGATE":  Part("pmos", "GATE",   "MIRROR", "VDD",    10000,  130,  4),

    # pass device and bleeder
    "PASS":      Part("pmos", "RL",     "GATE",   "VDD",    8000,   130,  4),
    "BLEED":     Part("nmos", "RL",     "SINK",   "VSS",    250,    2000),

    # reservoir and its switches
    "STEP1N":    Part("nmos", "STEP1",  "READ",   "VSS",    1000,   130),
    "STEP1P":    Part("pmos", "STEP1",  "READ",   "VDD",    2000,   130),
    "STEP2N":    Part("nmos", "STEP2",  "STEP1",  "VSS",    1000,   130),
    "STEP2P":    Part("pmos", "STEP2",  "STEP1",  "VDD",    2000,   130),
    "STEP3N":    Part("nmos", "DUMP",   "STEP2",  "VSS",    2000,   130),
    "STEP3P":    Part("pmos", "DUMP",   "STEP2",  "VDD",    4000,   130,  2),
    "NANDN1":    Part("nmos", "CHARGE", "STEP1",  "STACK",  1000,   130),
    "NANDN2":    Part("nmos", "STACK",  "DUMP",   "VSS",    1000,   130),
    "NANDP1":    Part("pmos", "CHARGE", "STEP1",  "VDD",    1000,   130),
    "NANDP2":    Part("pmos", "CHARGE", "DUMP",   "VDD",    1000,   130),
    "FILL":      Part("pmos", "STORE",  "CHARGE", "VDD",    2000,   130),
    "DUMP":      Part("pmos", "RL",     "DUMP",   "STORE",  16000,  130,  8),
    "STORE":     Part("nmos", "VSS",    "STORE",  "VSS",    2000,   2000, 2),

    # decoupling
    "DECAP1":    Part("nmos", "VSS",    "RL",     "VSS",    140000, 2000, 8),
    "DECAP2":    Part("nmos", "VSS",    "RL",     "VSS",    140000, 2000, 8),
}

# the study's total width of each trimmed device, nm
TRIMMED = {
    "BOOST":  6000,
    "BLEED":  500,
    "STORE":  1000,
    "DUMP":   4000,
    "DECAP1": 20000,
    "DECAP2": 20000,
    "STEP1N": 500,
    "STEP1P": 1000,
    "STEP2N": 500,
    "STEP2P": 1000,
    "STEP3N": 1000,
    "STEP3P": 2000,
}

# nets that join two devices through shared diffusion only
LOCAL = ("CELL1", "CELL2", "CELL3", "CELL4", "CELL5", "STACK", "BOOST")

# ----------------------------------------------------------------------------
# Placement, left to right: nets between the fingers, and how gates are reached
# ----------------------------------------------------------------------------
# A bar joins the gates of an island on one poly strip with one pad, over a
# column that carries no stripe ("column", n) or over a gate whose contacts
# keep a stripe pitch from it ("gate", n).


@dataclass(frozen=True)
class Island:
    tokens: tuple               # net, part, net, part, ..., net
    bar: tuple = ()


CAPACITORS = Island(("VSS", "HOLD", "VSS", "HOLD", "VSS") + ("DECAP1", "VSS") * 8 + ("DECAP2", "VSS") * 8)

NMOS_ROW = (
    Island(("MIRROR", "SENSE", "TAIL", "TARGET", "GATE", "TARGET", "TAIL", "SENSE",
            "MIRROR", "SENSE", "TAIL", "TARGET", "GATE", "TARGET", "TAIL", "SENSE", "MIRROR")),
    Island(("RL", "BLEED", "VSS", "BOOST", "BOOST", "SWITCH", "TAIL", "TAIL", "VSS")),
    Island(("SINK", "ACCESS5", "CELL5", "DOWN5", "VSS")),
    Island(("BIAS", "ACCESS1", "CELL1", "DOWN1", "VSS", "DOWN2", "CELL2", "ACCESS2",
            "BIAS", "ACCESS3", "CELL3", "DOWN3", "VSS", "DOWN4", "CELL4", "ACCESS4", "BIAS")),
    Island(("VSS", "STORE", "VSS", "STORE", "VSS"), ("column", 1)),
    Island(("STEP1", "STEP1N", "VSS", "STEP2N", "STEP2")),
    Island(("DUMP", "STEP3N", "VSS", "NANDN2", "STACK", "NANDN1", "CHARGE")),
)

# The PMOS row is drawn in two groups: the amplifier's loads, the pass device
# and the bias sources over the amplifier, and the reservoir switches with
# their logic over the NMOS logic at the right end.
PMOS_ROW = (
    (Island(("VDD", "LOAD", "MIRROR", "LOAD", "VDD", "LOADGATE", "GATE", "LOADGATE", "VDD",
             "LOADGATE", "GATE", "LOADGATE", "VDD", "LOAD", "MIRROR", "LOAD", "VDD"), ("column", 4)),
     Island(("VDD", "PASS", "RL", "PASS", "VDD", "PASS", "RL", "PASS", "VDD"), ("column", 2)),
     Island(("BIAS", "BIAS", "VDD", "SINK", "SINK"), ("column", 1))),
    (Island(("VDD", "FILL", "STORE")),
     Island(("STORE", "DUMP", "RL", "DUMP", "STORE", "DUMP", "RL", "DUMP", "STORE",
             "DUMP", "RL", "DUMP", "STORE", "DUMP", "RL", "DUMP", "STORE"), ("gate", 4)),
     Island(("STEP1", "STEP1P", "VDD", "STEP2P", "STEP2")),
     Island(("DUMP", "STEP3P", "VDD", "STEP3P", "DUMP")),
     Island(("VDD", "NANDP1", "CHARGE", "NANDP2", "VDD"))),
)

# ----------------------------------------------------------------------------
# Fixed offsets, nm
# ----------------------------------------------------------------------------
RAIL = 600                      # supply rail height
TAP = (150, 450)                # substrate tie under a VSS rail, from its lower edge
TAP_PSD = (120, 480)            # its pSD
NTAP = (540, 240)               # N tie under the VDD rail, from the top edge
ROW_CLEAR = 800                 # VSS rail to the NMOS channels: pSD.j, and M1.e to the rail
PMOS_CLEAR = 870                # PMOS channels to the top edge: pSD.d1 to the N tie, M1.e to the rail
CONTACT = 140                   # contact to gate
PITCH = 410                     # stripe and track pitch (Mn.a + Mn.b)
PAD = 345                       # channel edge to a gate pad centre: Cnt.e, and M1.b to the contact columns
PAD_HALF = tech.CNT_A // 2 + tech.CNT_D
LANDING = tech.V1_A // 2 + tech.VN_C1    # stripe or track end beyond its via centre
STRIPE_MIN = 500                # stripe start to its track, for Mn.d
TRACK_MIN = 720                 # shortest track, Mn.d
GAP_TRACKS = 2                  # tracks between two stripes that meet head on
EDGE = 400                      # cell edge to the first island
ISLAND_GAP = 300                # Activ to Activ between islands, above Act.b
PMOS_SHIFT_STEP = 205           # trial shifts of the PMOS row against the NMOS row
PMOS_SHIFTS = 48
OPEN_END = 10 ** 9              # a track that runs out to the right edge, before the width is known
TRACK_COST = 20000              # a track weighed as this much Metal3 in the choice of shift

PINS = {"RL": "left", "READ": "right"}      # Metal3 tracks run out to this cell edge


@dataclass
class Terminal:
    net: str
    x: int
    y: int                      # stripe start: the via on a column, pad or rail
    up: bool                    # stripe runs up from y to the track


# ============================================================================
# Rows of islands
# ============================================================================

def _finger_names():
    count, names = {}, []
    for island in (CAPACITORS,) + NMOS_ROW + PMOS_ROW[0] + PMOS_ROW[1]:
        for part in island.tokens[1::2]:
            count[part] = count.get(part, 0) + 1
            names.append((part, count[part]))
    for part, spec in PARTS.items():
        if count.get(part, 0) != spec.fingers:
            raise CellError(f"read_level: {part} is placed {count.get(part, 0)} times for {spec.fingers} fingers")
    return {(part, n): part if PARTS[part].fingers == 1 else f"{part}_{n}" for part, n in names}


def _finger_width(part):
    spec = PARTS[part]
    if spec.w % spec.fingers or not tech.on_grid(spec.w // spec.fingers):
        raise CellError(f"read_level: {part} of {spec.w} nm does not split into {spec.fingers} fingers on grid")
    return spec.w // spec.fingers


class IslandRow:
    """Islands of one kind along a baseline, gates reached from the channel side."""

    def __init__(self, cell, names, kind, base, up, rail_edge):
        self.cell, self.names, self.kind = cell, names, kind
        self.base, self.up, self.rail_edge = base, up, rail_edge
        self.terminals, self.used = [], {}
        self.end = 0

    def _space(self, island, n, side, routed):
        """Contact-to-gate space on one side of finger n."""
        part = island.tokens[2 * n + 1]
        column = island.tokens[2 * n + (0 if side == "left" else 2)]
        length = PARTS[part].l
        pads_here = not island.bar or island.bar == ("gate", n)
        if pads_here and column in routed:
            return tech.snap(max(CONTACT, PITCH - length / 2 - tech.CNT_A / 2))
        return CONTACT

    def layout(self, island, x, routed):
        """Columns and gates of an island with its left Activ edge at x (no drawing)."""
        parts = island.tokens[1::2]
        nets = island.tokens[0::2]
        columns, gates = [], []
        cursor = x
        for n, part in enumerate(parts):
            left = self._space(island, n, "left", routed)
            right = self._space(island, n, "right", routed)
            if n == 0:
                columns.append(cursor + tech.CNT_C + tech.CNT_A // 2)
                cursor += tech.CNT_C + tech.CNT_A
            cursor += left
            gates.append((cursor, cursor + PARTS[part].l))
            cursor += PARTS[part].l + right
            columns.append(cursor + tech.CNT_A // 2)
            cursor += tech.CNT_A
        end = cursor + tech.CNT_C
        stripes = [(net, cx) for net, cx in zip(nets, columns) if net in routed]
        if island.bar:
            where, index = island.bar
            bar_x = columns[index] if where == "column" else (gates[index][0] + gates[index][1]) // 2
            stripes.append((PARTS[parts[0]].gate, tech.snap(bar_x)))
        else:
            stripes += [(PARTS[part].gate, (g0 + g1) // 2) for part, (g0, g1) in zip(parts, gates)]
        return columns, gates, end, stripes

    def place(self, island, x, routed):
        parts = island.tokens[1::2]
        nets = island.tokens[0::2]
        columns, gates, end, _ = self.layout(island, x, routed)
        feet = [max(_finger_width(part), DOGBONE) for part in parts]
        foot = max(feet)
        pad_y = self.base + (foot + PAD if self.up else -foot - PAD)

        drawn_metal = {}
        for n, part in enumerate(parts):
            spec, w = PARTS[part], _finger_width(part)
            name = self.names[(part, self.used.get(part, 0) + 1)]
            self.used[part] = self.used.get(part, 0) + 1
            if spec.kind != self.kind or {nets[n], nets[n + 1]} != {spec.drain, spec.source}:
                raise CellError(f"read_level: {name} does not fit between {nets[n]} and {nets[n + 1]}")
            left, right = _sides(parts, nets, columns, gates, n)
            y = self.base if self.up else self.base - feet[n]
            reach = foot - w + PAD if self.up else foot - feet[n] + PAD
            drawn = transistor(self.cell, name, spec.kind, gates[n][0], y, w, spec.l, left, spec.gate, right,
                               "VSS" if spec.kind == "nmos" else "VDD",
                               poly_above=reach if self.up else tech.GAT_C,
                               poly_below=tech.GAT_C if self.up else reach)
            for side, column in (("left", n), ("right", n + 1)):
                if side in drawn.metal:
                    drawn_metal[column] = (drawn.metal[side], drawn.contacts[side])

        # columns: to the rail, or a via and a stripe into the channel
        for n, net in enumerate(nets):
            metal, contacts = drawn_metal[n]
            if net == self.rail_net:
                if self.up:
                    self.cell.rect("Metal1", metal[0], self.rail_edge, metal[2], metal[1] + tech.GRID)
                else:
                    self.cell.rect("Metal1", metal[0], metal[3] - tech.GRID, metal[2], self.rail_edge)
            else:
                contact = contacts[-1] if self.up else contacts[0]
                cx, cy = (contact[0] + contact[2]) // 2, (contact[1] + contact[3]) // 2
                if net in routed:
                    self._via(cx, cy)
                    self.terminals.append(Terminal(net, cx, cy, self.up))
                else:
                    self.cell.rect("Metal1", cx - 150, cy - 150, cx + 150, cy + 150)

        # gates: own pads, or one bar
        if island.bar:
            where, index = island.bar
            bar_x = tech.snap(columns[index] if where == "column" else (gates[index][0] + gates[index][1]) / 2)
            net = PARTS[parts[0]].gate
            if any(PARTS[part].gate != net for part in parts):
                raise CellError(f"read_level: a bar joins gates of more than one net in {island.tokens}")
            self.cell.rect("GatPoly", gates[0][0], pad_y - PAD_HALF, gates[-1][1], pad_y + PAD_HALF)
            self._pad(net, bar_x, pad_y)
        else:
            for part, (g0, g1) in zip(parts, gates):
                cx = (g0 + g1) // 2
                if g1 - g0 < 2 * PAD_HALF:
                    cx = tech.snap(cx)
                self._pad(PARTS[part].gate, cx, pad_y)
        self.end = max(self.end, end)
        return end

    @property
    def rail_net(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    def _pad(self, net, x, y):
        poly_contact(self.cell, x, y)
        self.cell.rect("Metal1", x - 150, y - 150, x + 150, y + 150)
        self._via(x, y)
        self.terminals.append(Terminal(net, x, y, self.up))

    def _via(self, x, y):
        half = tech.V1_A // 2
        self.cell.rect("Metal1", x - 150, y - 150, x + 150, y + 150)
        self.cell.rect("Via1", x - half, y - half, x + half, y + half)


def _sides(parts, nets, columns, gates, n):
    """Both diffusion sides of finger n.

    The wider of two neighbours draws their shared contacts.  Where the widths
    differ, the wider one's diffusion stops past the contacts, so that it keeps
    Gat.d from the narrower one's gate beyond that gate's channel."""
    w = _finger_width(parts[n])
    g0, g1 = gates[n]
    sides = []
    for side, other, column in (("left", n - 1, n), ("right", n + 1, n + 1)):
        cx = columns[column]
        space = g0 - (cx + tech.CNT_A // 2) if side == "left" else cx - tech.CNT_A // 2 - g1
        enclose = space + tech.CNT_A + tech.CNT_C
        if 0 <= other < len(parts):
            neighbour = _finger_width(parts[other])
            contact = w > neighbour if side == "left" else w >= neighbour
            gap = g0 - gates[other][1] if side == "left" else gates[other][0] - g1
            reach = enclose if w > neighbour else gap
        else:
            contact, reach = True, enclose
        sides.append(Side(nets[column], reach, contact, space))
    return sides


def _pmos_groups(names, starts, routed):
    """Stripes of the PMOS row with its groups at these starts, the VDD stripe left of the first (no drawing)."""
    probe = IslandRow(Cell("probe", ["X"]), names, "pmos", 0, False, 0)
    stripes, ends = [Terminal("VDD", starts[0] - PITCH, 0, False)], []
    for group, x in zip(PMOS_ROW, starts):
        for island in group:
            _, _, end, found = probe.layout(island, x, routed)
            stripes += [Terminal(net, sx, 0, False) for net, sx in found]
            x = end + ISLAND_GAP
        ends.append(x - ISLAND_GAP)
    return stripes, ends


def _clear(stripes, origin, reserved):
    """Smallest shift of stripes (relative x) past origin that keeps a pitch from every reserved x."""
    shift = origin
    for _ in range(1000):
        near = [r for r in reserved for _, x in stripes if abs(x + shift - r) < PITCH]
        if not near:
            return shift
        shift += tech.GRID * 10
    raise CellError("read_level: no room beside the reserved stripes")


# ============================================================================
# Tracks
# ============================================================================

def _tracks(terminals, edge_nets):
    """Track index of each net, bottom first; stripes that meet head on land two tracks apart."""
    spans = {}
    for t in terminals:
        low, high = spans.get(t.net, (t.x, t.x))
        spans[t.net] = (min(low, t.x), max(high, t.x))
    for net in spans:
        low, high = spans[net]
        low, high = low - LANDING, high + LANDING
        if edge_nets.get(net) == "left":
            low = 0
        elif edge_nets.get(net) == "right":
            high = OPEN_END
        if high - low < TRACK_MIN:
            high = low + TRACK_MIN
        spans[net] = (low, high)

    below = {net: set() for net in spans}
    ordered = sorted(terminals, key=lambda one: one.x)
    for n, a in enumerate(ordered):
        for b in ordered[n + 1:]:
            if b.x - a.x >= PITCH:
                break
            if a.net == b.net:
                continue
            if a.up == b.up:
                raise CellError(f"read_level: stripes of {a.net} and {b.net} at {a.x} and {b.x} nm "
                                f"are closer than {PITCH} nm")
            lower, upper = (a, b) if a.up else (b, a)
            below[upper.net].add(lower.net)

    track, level, idle = {}, 0, 0
    while len(track) < len(spans):
        ready = [net for net in spans if net not in track
                 and all(other in track and track[other] <= level - GAP_TRACKS for other in below[net])]
        taken = []
        for net in sorted(ready, key=lambda one: spans[one][0]):
            low, high = spans[net]
            if all(high + tech.M2_B <= spans[other][0] or spans[other][1] + tech.M2_B <= low for other in taken):
                track[net] = level
                taken.append(net)
        idle = 0 if taken else idle + 1
        if idle > GAP_TRACKS + 1:
            return None, spans
        level += 1
    return track, spans


# ============================================================================
# Generator
# ============================================================================

def read_level(name="read_level"):
    names = _finger_names()
    nets = {net for island in (CAPACITORS,) + NMOS_ROW + PMOS_ROW[0] + PMOS_ROW[1] for net in island.tokens[0::2]}
    routed = (nets | {spec.gate for spec in PARTS.values()}) - set(LOCAL) - {"VSS", "VDD"}
    cell = Cell(name, ["RL", "READ", "VDD", "VSS"])

    # ------------------------------------------------------------------------
    # Capacitor row between the two VSS rails
    # ------------------------------------------------------------------------
    cap_base = TAP_PSD[1] + tech.PSD_J
    cap_top = cap_base + max(_finger_width(part) for part in CAPACITORS.tokens[1::2])
    rail_b = tech.snap(cap_top + PAD + PAD_HALF + tech.M1_E)
    caps = IslandRow(cell, names, "nmos", cap_base, True, RAIL)
    vss_x = _draw_capacitors(cell, caps, cap_top, rail_b)

    # ------------------------------------------------------------------------
    # NMOS row, right of the stripes that rise from the capacitors
    # ------------------------------------------------------------------------
    nmos_base = rail_b + ROW_CLEAR
    reserved = [t.x for t in caps.terminals] + [vss_x]
    nmos = IslandRow(cell, names, "nmos", nmos_base, True, rail_b + RAIL)
    x = EDGE
    for island in NMOS_ROW:
        _, _, _, stripes = nmos.layout(island, 0, routed)
        x = _clear(stripes, x, reserved)
        x = nmos.place(island, x, routed) + ISLAND_GAP
    lower = caps.terminals + nmos.terminals + [Terminal("VSS", vss_x, rail_b + RAIL // 2, True)]
    half = tech.V1_A // 2
    cell.rect("Via1", vss_x - half, rail_b + RAIL // 2 - half, vss_x + half, rail_b + RAIL // 2 + half)

    # ------------------------------------------------------------------------
    # PMOS row, shifted until its stripes and the NMOS stripes share the channel
    # ------------------------------------------------------------------------
    _, widths = _pmos_groups(names, (0, 0), routed)
    best = None
    for trial in range(PMOS_SHIFTS):
        for step in range(-PMOS_SHIFTS // 2, PMOS_SHIFTS // 8):
            starts = (EDGE + PITCH + trial * PMOS_SHIFT_STEP, nmos.end - widths[1] + step * PMOS_SHIFT_STEP)
            upper, ends = _pmos_groups(names, starts, routed)
            if ends[0] + ISLAND_GAP > starts[1]:
                continue
            track, spans = _tracks(lower + upper, PINS)
            if track is None:
                continue
            cost = (max(track.values()) + 1) * TRACK_COST + sum(high - low for low, high in spans.values())
            if best is None or cost < best[2]:
                best = (starts, max(track.values()), cost)
    if best is None:
        raise CellError(f"{name}: no shift of the PMOS row gives a channel without a crossing of stripes")

    # channel and PMOS row positions
    nmos_top = max(t.y for t in lower)
    first = nmos_top + STRIPE_MIN
    last = first + best[1] * PITCH
    pmos_pads = last + STRIPE_MIN
    foot = max(max(_finger_width(part), DOGBONE) for island in PMOS_ROW[0] + PMOS_ROW[1]
               for part in island.tokens[1::2])
    pmos_top = pmos_pads + PAD + foot
    height = tech.snap(pmos_top + PMOS_CLEAR)
    pmos = IslandRow(cell, names, "pmos", pmos_top, False, height - RAIL)
    for group, x in zip(PMOS_ROW, best[0]):
        for island in group:
            x = pmos.place(island, x, routed) + ISLAND_GAP
    vdd_x = best[0][0] - PITCH
    vdd_y = height - RAIL // 2
    cell.rect("Via1", vdd_x - half, vdd_y - half, vdd_x + half, vdd_y + half)
    terminals = lower + pmos.terminals + [Terminal("VDD", vdd_x, vdd_y, False)]
    track, spans = _tracks(terminals, PINS)
    if track is None:
        raise CellError(f"{name}: the drawn stripes cross in the channel")

    width = tech.snap(max(caps.end, nmos.end, pmos.end, vdd_x + PITCH) + EDGE)
    cell.width, cell.height = width, height

    # ------------------------------------------------------------------------
    # Stripes and tracks
    # ------------------------------------------------------------------------
    for t in terminals:
        y = first + track[t.net] * PITCH
        if t.up:
            cell.rect("Metal2", t.x - 100, t.y - LANDING, t.x + 100, y + LANDING)
        else:
            cell.rect("Metal2", t.x - 100, y - LANDING, t.x + 100, t.y + LANDING)

    # stripes of one net closer than a pitch share a Metal2 bridge and one via
    for net in track:
        y = first + track[net] * PITCH
        xs = sorted({t.x for t in terminals if t.net == net})
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < PITCH:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            if len(group) > 1:
                cell.rect("Metal2", group[0] - 100, y - LANDING, group[-1] + 100, y + LANDING)
            cell.rect("Via2", group[0] - half, y - half, group[0] + half, y + half)
    for net, (low, high) in spans.items():
        y = first + track[net] * PITCH
        box = (max(0, low), y - 100, min(width, high), y + 100)
        cell.rect("Metal3", *box)
        if net in PINS:
            cell.pin(net, "Metal3", *box, draw=False)

    # ------------------------------------------------------------------------
    # Rails, ties and well
    # ------------------------------------------------------------------------
    for bottom in (0, rail_b):
        cell.rect("Metal1", 0, bottom, width, bottom + RAIL)
        cell.rect("Activ", 300, bottom + TAP[0], width - 300, bottom + TAP[1])
        cell.rect("pSD", 0, bottom + (TAP_PSD[0] if bottom else 0), width, bottom + TAP_PSD[1])
        tap_contacts(cell, 300, width - 300, bottom + (TAP[0] + TAP[1]) // 2)
    cell.pin("VSS", "Metal1", 0, 0, width, RAIL, draw=False)

    cell.pin("VDD", "Metal1", 0, height - RAIL, width, height)
    cell.rect("Activ", 300, height - NTAP[0], width - 300, height - NTAP[1])
    tap_contacts(cell, 300, width - 300, height - (NTAP[0] + NTAP[1]) // 2)
    cell.rect("NWell", 0, pmos_top - foot - tech.NW_C, width, height)

    p = sum(1 for d in cell.devices if d.kind == "pmos")
    cell.doc = (f"read word-line level generator, {len(cell.devices)} fingers ({p} PMOS), "
                f"{width / 1000:g} x {height / 1000:g} um")
    return cell.validate()


def _draw_capacitors(cell, caps, top, rail_b):
    """The capacitor island, its columns tied to both rails and one pad a gate net.

    Returns the x of the VSS stripe, between the first two pads."""
    parts = CAPACITORS.tokens[1::2]
    columns, gates, end, _ = caps.layout(CAPACITORS, EDGE, set())
    groups = {}
    for part, gate in zip(parts, gates):
        groups.setdefault(PARTS[part].gate, []).append(gate)
    pad_y = top + PAD
    for n, part in enumerate(parts):
        spec, w = PARTS[part], _finger_width(part)
        key = (part, caps.used.get(part, 0) + 1)
        caps.used[part] = key[1]
        left, right = _sides(parts, CAPACITORS.tokens[0::2], columns, gates, n)
        drawn = transistor(cell, caps.names[key], "nmos", gates[n][0], caps.base, w, spec.l, left, spec.gate,
                           right, "VSS", poly_above=top - caps.base - w + PAD)
        for side in ("left", "right"):
            if side in drawn.metal:
                metal = drawn.metal[side]
                cell.rect("Metal1", metal[0], RAIL - tech.GRID, metal[2], rail_b + tech.GRID)

    # one pad a gate net, on the first gate of its group
    for net, spans in groups.items():
        if len(spans) > 1:
            cell.rect("GatPoly", spans[0][0], pad_y - PAD_HALF, spans[-1][1], pad_y + PAD_HALF)
        g0, g1 = spans[0]
        caps._pad(net, tech.snap((g0 + g1) / 2), pad_y)
    caps.end = end
    first, second = sorted(t.x for t in caps.terminals)[:2]
    return tech.snap((first + second) / 2)
