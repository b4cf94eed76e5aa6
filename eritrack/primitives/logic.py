# ============================================================================
# logic.py    static CMOS gates on one row height
# ============================================================================
"""Inverter, NAND2, NAND3 and NOR2 on one row, and the wiring of gate rows.

Diffusion columns and gates alternate on a 410 nm slot grid, the pitch of a
Metal2 track, so every pin of a row can rise on its own Metal2 line without
meeting another.  NMOS sit on the VSS rail at the bottom and PMOS hang from
the VDD rail at the top.  The gap between them holds the gate pads (PAD) and
one Metal1 jog (JOG) that joins the output columns.
"""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, CellError, Instance, Pin
from ..mos import Side, poly_contact, tap_contacts, transistor

# ----------------------------------------------------------------------------
# Row, nm
# ----------------------------------------------------------------------------
SLOT        = 410               # Metal2 pitch, column to gate
RAIL_VSS    = 400
PTAP        = (60, 360)
PSD_TAP     = 390
NMOS_Y      = PSD_TAP + tech.PSD_J
WN_MAX      = 1500
JOG         = 2430              # output jog, 180 nm over the tallest NMOS column
PAD         = JOG + 450         # gate pads, clear of the jog and its landing
PMOS_TOP    = 4400
WP_MAX      = 1300
WP_MIN      = 300               # a narrower PMOS would take a dogbone into the N tap
NTAP        = (PMOS_TOP + 330, PMOS_TOP + 630)
HEIGHT      = NTAP[1] + tech.NW_E
RAIL_VDD    = NTAP[0] + 15
WELL        = PMOS_TOP - WP_MAX - tech.NW_C
WELL_OVER   = 100               # NWell past the cell edge, for NW.c at the end columns
SPACE       = SLOT - tech.GAT_A // 2 - tech.CNT_A // 2     # contact to gate
REACH       = SPACE + tech.CNT_A + tech.CNT_C
REACH_MID   = SLOT - tech.GAT_A // 2          # each half of a stack node between two gates

# Metal3 tracks over a row for the wiring of composite cells
TRACKS      = tuple(620 + 410 * k for k in range(11))


@dataclass
class Input:
    net: str
    wn: int                     # NMOS width, nm
    wp: int                     # PMOS width, nm


def slot_x(slot):
    return SLOT * (slot + 1)


def row_cell(name, ports, slots, doc):
    """An empty row cell of the given number of slots, with rails, ties and wells."""
    width = SLOT * (slots + 1)
    cell = Cell(name, ports, width=width, height=HEIGHT, doc=doc)
    cell.pin("VSS", "Metal1", 0, 0, width, RAIL_VSS)
    cell.rect("Activ", 250, PTAP[0], width - 250, PTAP[1])
    cell.rect("pSD", 0, 0, width, PSD_TAP)
    tap_contacts(cell, 250, width - 250, (PTAP[0] + PTAP[1]) // 2)
    cell.pin("VDD", "Metal1", 0, RAIL_VDD, width, HEIGHT)
    cell.rect("Activ", 250, NTAP[0], width - 250, NTAP[1])
    tap_contacts(cell, 250, width - 250, (NTAP[0] + NTAP[1]) // 2)
    cell.rect("NWell", -WELL_OVER, WELL, width + WELL_OVER, HEIGHT)
    return cell


def gate(name, inputs, columns, output="Y", doc=""):
    """A complementary gate: inputs left to right, columns (NMOS net, PMOS net) around them.

    A column net that appears once in its row is a stack node and takes no
    contact.  The output may use the jog; no other net may.
    """
    if len(columns) != len(inputs) + 1:
        raise CellError(f"{name}: {len(inputs)} gates need {len(inputs) + 1} columns")
    for one in inputs:
        if not tech.W_MIN <= one.wn <= WN_MAX or not WP_MIN <= one.wp <= WP_MAX:
            raise CellError(f"{name}: input {one.net} of {one.wn}/{one.wp} nm lies outside the row's "
                            f"{tech.W_MIN}-{WN_MAX} nm NMOS and {WP_MIN}-{WP_MAX} nm PMOS")
    nets = list(dict.fromkeys(one.net for one in inputs))
    cell = row_cell(name, nets + [output, "VDD", "VSS"], 2 * len(inputs) + 1, doc)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    metal = {"nmos": {}, "pmos": {}}
    for kind, pick, bulk in (("nmos", 0, "VSS"), ("pmos", 1, "VDD")):
        row = [column[pick] for column in columns]
        contacted = [row.count(net) > 1 or net in (output, "VDD", "VSS") for net in row]
        for n, one in enumerate(inputs):
            w = one.wn if kind == "nmos" else one.wp
            y = NMOS_Y if kind == "nmos" else PMOS_TOP - w
            x = slot_x(2 * n + 1) - tech.GAT_A // 2
            left = Side(row[n], REACH if contacted[n] else REACH_MID, contacted[n] and n == 0, SPACE)
            right = Side(row[n + 1], REACH if contacted[n + 1] else REACH_MID, contacted[n + 1], SPACE)
            if n > 0 and contacted[n]:
                left = Side(row[n], REACH, False, SPACE)
            if kind == "nmos":
                drawn = transistor(cell, f"N{n}", kind, x, y, w, tech.GAT_A, left, one.net, right, bulk,
                                   poly_above=PMOS_TOP - one.wp - y - w)
            else:
                drawn = transistor(cell, f"P{n}", kind, x, y, w, tech.GAT_A, left, one.net, right, bulk)
            for side, column in (("left", n), ("right", n + 1)):
                if side in drawn.metal:
                    metal[kind][column] = drawn.metal[side]
    implant = PMOS_TOP - max(one.wp for one in inputs) - tech.PSD_I
    cell.rect("pSD", 0, implant, cell.width, PMOS_TOP + tech.PSD_I)

    # ------------------------------------------------------------------------
    # Supplies and output
    # ------------------------------------------------------------------------
    jog = []
    for kind, pick in (("nmos", 0), ("pmos", 1)):
        for column, box in metal[kind].items():
            net = columns[column][pick]
            if net == "VSS":
                cell.rect("Metal1", box[0], 0, box[2], box[3])
            elif net == "VDD":
                cell.rect("Metal1", box[0], box[1], box[2], HEIGHT)
            elif net == output:
                low, high = (box[3], JOG + 80) if kind == "nmos" else (JOG - 80, box[1])
                cell.rect("Metal1", box[0], min(low, high), box[2], max(low, high))
                jog.append(slot_x(2 * column))
            else:
                raise CellError(f"{name}: column net {net} would need a second jog")
    cell.rect("Metal1", min(jog) - 80, JOG - 80, max(jog) + 80, JOG + 80)
    landing = slot_x(2 * max(range(len(columns)), key=lambda c: (output in columns[c], c)))
    cell.pin(output, "Metal1", landing - 105, JOG - 145, landing + 105, JOG + 145)

    # ------------------------------------------------------------------------
    # Inputs: a pad on the first gate of each net, a poly bar to the others
    # ------------------------------------------------------------------------
    half = 150
    for net in nets:
        slots = [2 * n + 1 for n, one in enumerate(inputs) if one.net == net]
        poly_contact(cell, slot_x(slots[0]), PAD)
        if len(slots) > 1:
            cell.rect("GatPoly", slot_x(slots[0]), PAD - half, slot_x(slots[-1]) + tech.GAT_A // 2, PAD + half)
        cell.pin(net, "Metal1", slot_x(slots[0]) - half, PAD - half, slot_x(slots[0]) + half, PAD + half)
    return cell.validate()


# ============================================================================
# Gates
# ============================================================================

def inv(name, wn, wp, fingers=1):
    columns = [("VSS", "VDD") if n % 2 == 0 else ("Y", "Y") for n in range(fingers + 1)]
    return gate(name, [Input("A", wn, wp)] * fingers, columns,
                doc=f"inverter, {fingers} x {wp / 1000:g}/{wn / 1000:g} um")


def nand2(name, a, b):
    """a and b are (wn, wp); A is the upper NMOS, next to the output."""
    return gate(name, [Input("B", *b), Input("A", *a)], [("VSS", "VDD"), ("S1", "Y"), ("Y", "VDD")],
                doc="two-input NAND")


def nand3(name, wn, wp):
    return gate(name, [Input("C", wn, wp), Input("B", wn, wp), Input("A", wn, wp)],
                [("VSS", "VDD"), ("S1", "Y"), ("S2", "VDD"), ("Y", "Y")], doc="three-input NAND")


def nor2(name, wn, wp):
    """A is the lower PMOS, next to the output."""
    return gate(name, [Input("B", wn, wp), Input("A", wn, wp)], [("Y", "VDD"), ("VSS", "S1"), ("Y", "Y")],
                doc="two-input NOR")


# ============================================================================
# Rows of gates and their wiring
# ============================================================================

V_HALF      = tech.V1_A // 2
M2_LENGTH   = 720               # Metal2 and Metal3 pieces of at least the minimum area, 200 nm wide
END         = V_HALF + 50       # metal past a via at a line end


class Row:
    """Cells side by side on the slot grid, wired on Metal2 lines and Metal3 tracks.

    Each pin rises or falls on a Metal2 line at its own slot to the track of
    its net.  A pin on Metal1 takes a Via1 first.  Nets share a track where
    their spans leave room.
    """

    def __init__(self, name, ports, doc=""):
        self.cell = Cell(name, ports, height=HEIGHT, doc=doc)
        self.pins = {}              # net -> [(x, y, layer, rect)]
        self.width = 0

    def place(self, label, cell, nets, flip=False):
        instance = self.cell.add(Instance(label, cell, self.width, 0, nets=nets, flip=flip))
        for pin in cell.pins:
            if pin.net in ("VDD", "VSS"):
                continue
            rect = instance.place(pin.rect)
            x, y = (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2
            self.pins.setdefault(nets[pin.net], []).append((x, y, pin.layer, rect))
        self.width += cell.width
        return instance

    def line(self, x, y0, y1):
        low, high = min(y0, y1) - END, max(y0, y1) + END
        if high - low < M2_LENGTH:
            low, high = (low + high) // 2 - M2_LENGTH // 2, (low + high) // 2 + M2_LENGTH // 2
        return self.cell.rect("Metal2", x - 100, tech.snap(low), x + 100, tech.snap(high))

    def via(self, layer, x, y):
        self.cell.rect(layer, x - V_HALF, y - V_HALF, x + V_HALF, y + V_HALF)

    def lift(self, x, y, layer, to):
        """A Metal2 line from a pin to height to, with a Via1 first under a Metal1 pin."""
        if layer == "Metal1":
            self.via("Via1", x, y)
        return self.line(x, y, to)

    def port(self, net):
        """A port of one pin: labelled on Metal2, rising from Metal1 where it must."""
        (x, y, layer, rect), = self.pins.pop(net)
        if layer == "Metal1":
            layer, rect = "Metal2", self.lift(x, y, layer, y)
        self.cell.pins.append(Pin(net, layer, rect))

    def tie(self, net, rail):
        """Every pin of net to the rail above (VDD) or below (VSS) on its own Metal2 line."""
        y = tech.snap((RAIL_VDD + HEIGHT) // 2) if rail == "VDD" else RAIL_VSS // 2
        for x, y_pin, layer, _ in self.pins.pop(net):
            self.lift(x, y_pin, layer, y)
            self.via("Via1", x, y)

    def strap(self, net, y):
        """A net joined on Metal2 alone: a line from each pin to a Metal2 strap at y.

        The strap must lie clear of every other Metal2 line of the row, which
        holds while the other nets keep to tracks on the far side of their pins.
        """
        pins = self.pins.pop(net)
        for x, y_pin, layer, _ in pins:
            self.lift(x, y_pin, layer, y)
        xs = [x for x, *_ in pins]
        box = self.cell.rect("Metal2", min(xs) - 100, y - 100, max(xs) + 100, y + 100)
        self.cell.pins.append(Pin(net, "Metal2", box))

    def wire(self, reserved=(), label=()):
        """Route every net of two or more pins; label the listed nets on their tracks."""
        boxes = []
        for net, pins in self.pins.items():
            if len(pins) > 1:
                left, right = min(x for x, *_ in pins) - END, max(x for x, *_ in pins) + END
                if right - left < M2_LENGTH:
                    left = right - M2_LENGTH
                boxes.append((left, right, net))
        free = [track for track in TRACKS if track not in reserved]
        taken, chosen = [], {}

        def clear(track, left, right, gap):
            return all(abs(track - one) > gap or right + tech.M2_B <= low or high + tech.M2_B <= left
                       for one, low, high in taken)

        for left, right, net in sorted(boxes):
            # A track with both neighbours empty keeps the coupling down, and
            # the track nearest the pins keeps the Metal2 lines short.
            middle = sum(y for _, y, *_ in self.pins[net]) / len(self.pins[net])
            near = sorted(free, key=lambda one: (not clear(one, left, right, SLOT), abs(one - middle), one))
            track = next((one for one in near if clear(one, left, right, 0)), None)
            if track is None:
                raise CellError(f"{self.cell.name}: no Metal3 track left for {net}")
            chosen[net] = track
            taken.append((track, left, right))
        for left, right, net in boxes:
            track = chosen[net]
            for x, y, layer, _ in self.pins.pop(net):
                self.lift(x, y, layer, track)
                self.via("Via2", x, track)
            box = self.cell.rect("Metal3", left, track - 100, right, track + 100)
            if net in label:
                self.cell.pins.append(Pin(net, "Metal3", box))

    def finish(self):
        """Label the rails and any single-pin ports; left-over pins stay open."""
        self.cell.width = self.width
        for net in [net for net in self.pins if net in self.cell.ports]:
            self.port(net)
        self.cell.pins.append(Pin("VSS", "Metal1", (0, 0, self.width, RAIL_VSS)))
        self.cell.pins.append(Pin("VDD", "Metal1", (0, RAIL_VDD, self.width, HEIGHT)))
        return self.cell.validate()


# ============================================================================
# Latch
# ============================================================================

def latch(name="latch_x1"):
    """D latch of NAND2 gates, transparent while CLK is low."""
    row = Row(name, ["D", "CLK", "Q", "QB", "VDD", "VSS"], doc="D latch, transparent while CLK is low")
    small, gate2 = inv("inv_x1", 300, 600), nand2("nand2_x1", (600, 600), (600, 600))
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    row.place("ENABLE", small, {"A": "CLK", "Y": "E", **supplies})
    row.place("INVERT", small, {"A": "D", "Y": "DB", **supplies})
    row.place("SET", gate2, {"A": "D", "B": "E", "Y": "SB", **supplies})
    row.place("RESET", gate2, {"A": "DB", "B": "E", "Y": "RB", **supplies})
    row.place("HOLD", gate2, {"A": "SB", "B": "QB", "Y": "Q", **supplies})
    row.place("HOLDB", gate2, {"A": "RB", "B": "Q", "Y": "QB", **supplies})
    row.wire(label=("D", "Q", "QB"))
    return row.finish()
