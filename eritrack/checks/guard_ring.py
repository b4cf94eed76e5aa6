# ============================================================================
# guard_ring.py    closed P+ ring and dummy fingers of the sense amplifier
# ============================================================================
"""python3 -m eritrack.checks.guard_ring GDS [--cell TOP] [--netlist EXTRACTED]"""

import argparse
import os
import re
import sys
from decimal import Decimal

import klayout.db as kdb

from .. import tech

# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------
CONDUCTORS = ("GatPoly", "diffusion", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")

WIRING = (
    ("GatPoly",   "Cont"),
    ("diffusion", "Cont"),
    ("Cont",      "Metal1"),
    ("Metal1",    "Via1"),
    ("Via1",      "Metal2"),
    ("Metal2",    "Via2"),
    ("Via2",      "Metal3"),
)

# ----------------------------------------------------------------------------
# Pair row
# ----------------------------------------------------------------------------
PAIR = {"BL": "A", "BLB": "B"}
LEGEND = "D dummy, A gate on BL, B gate on BLB, X other gate"


def expected_row(count):
    """The row of count fingers a side between two dummies, or None.

    Two a side read A B B A.  A multiple of four sits in pairs of one net,
    A B A B ... mirrored, as the sense amplifier draws them."""
    if count == 2:
        return "DABBAD"
    if count < 4 or count % 4:
        return None
    half = ["AA", "BB"] * (count // 4)
    return "D" + "".join(half + half[::-1]) + "D"


TOLERANCE = tech.GRID   # nm, gate centres on one row line


class CheckError(ValueError):
    """A layout on which the guard-ring check cannot decide."""


class Gate:
    def __init__(self, polygon, net):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.centre = self.box.center()
        self.net = net
        self.symbol = "X"


# ============================================================================
# Layout and nets
# ============================================================================

def _load(path, cell):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({error})") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: no cell named {cell}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(one.name for one in tops))
            raise CheckError(f"{path}: several top cells ({names}), name one with --cell")
        top = tops[0]

    # Flatten so that every probe lands in one circuit and net ids compare directly.
    top.flatten(True)
    return layout, top


def _layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def _region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(_layer(layout, name)))


def _extract(layout, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("Activ",) + CONDUCTORS:
        if name != "diffusion":
            layers[name] = l2n.make_polygon_layer(_layer(layout, name), name)
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    l2n.register(layers["diffusion"], "diffusion")

    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in WIRING:
        l2n.connect(layers[lower], layers[upper])

    l2n.extract_netlist()
    return l2n, layers


def _probe(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return None if net is None else net.cluster_id


def _labelled(layout, top, l2n, layers, path):
    """Net ids under each label, probed on the metal the label belongs to."""
    named = {}
    for metal in tech.METALS:
        for shape in top.shapes(_layer(layout, metal + ".txt")).each():
            if not shape.is_text():
                continue
            point = kdb.Point() + shape.text.trans.disp
            net = _probe(l2n, layers[metal], point)
            if net is not None:
                named.setdefault(shape.text.string, set()).add(net)
    for name in PAIR:
        if name not in named:
            raise CheckError(f"{path}: no {name} label on a metal")
    if named["BL"] & named["BLB"]:
        raise CheckError(f"{path}: BL and BLB are one net")
    return named


def _interior(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(point.x for point in points) // len(points),
                     sum(point.y for point in points) // len(points))


# ============================================================================
# Row of fingers
# ============================================================================

def _axis(pair, tolerance):
    """Index of the coordinate the row runs along (0 for x, 1 for y), or None."""
    spread = [max(gate.centre.x for gate in pair) - min(gate.centre.x for gate in pair),
              max(gate.centre.y for gate in pair) - min(gate.centre.y for gate in pair)]
    if spread[0] <= tolerance < spread[1]:
        return 1
    if spread[1] <= tolerance < spread[0]:
        return 0
    return None


def _coordinate(point, axis):
    return point.y if axis else point.x


def _outer_net(l2n, layers, gate, axis, below, step):
    box, centre = gate.box, gate.centre
    if axis:
        point = kdb.Point(centre.x, box.bottom - step if below else box.top + step)
    else:
        point = kdb.Point(box.left - step if below else box.right + step, centre.y)
    return _probe(l2n, layers["diffusion"], point)


def _row(gates, pair, axis, tolerance):
    """The pair's gates with the nearest gate on the line beyond each end.

    Other devices of the cell may share the line further out; only the
    neighbours of the pair's end fingers are the dummies' places."""
    line = sum(_coordinate(gate.centre, 1 - axis) for gate in pair) / len(pair)
    on_line = [gate for gate in gates if abs(_coordinate(gate.centre, 1 - axis) - line) <= tolerance]
    on_line.sort(key=lambda gate: _coordinate(gate.centre, axis))
    low = min(_coordinate(gate.centre, axis) for gate in pair)
    high = max(_coordinate(gate.centre, axis) for gate in pair)
    inner = [gate for gate in on_line if low <= _coordinate(gate.centre, axis) <= high]
    below = [gate for gate in on_line if _coordinate(gate.centre, axis) < low]
    above = [gate for gate in on_line if _coordinate(gate.centre, axis) > high]
    return below[-1:] + inner + above[:1]


def _mark_dummies(l2n, layers, row, pair, axis, step):
    low = min(_coordinate(gate.centre, axis) for gate in pair)
    high = max(_coordinate(gate.centre, axis) for gate in pair)
    for gate in row:
        if gate.symbol != "X":
            continue
        position = _coordinate(gate.centre, axis)
        if low < position < high:
            continue
        outer = _outer_net(l2n, layers, gate, axis, position < low, step)
        if outer is not None and outer == gate.net:
            gate.symbol = "D"


def _where(gate, dbu):
    return f"{gate.symbol} at ({gate.centre.x * dbu:.3f}, {gate.centre.y * dbu:.3f}) um"


# ============================================================================
# Check
# ============================================================================

def check(path, cell=None):
    """Failed conditions of the guard ring and dummy fingers, empty on a pass."""
    layout, top = _load(path, cell)
    try:
        l2n, layers = _extract(layout, top)
        named = _labelled(layout, top, l2n, layers, path)
        gate_region = _region(layout, top, "GatPoly") & _region(layout, top, "Activ")
        gates = [Gate(polygon, _probe(l2n, layers["GatPoly"], _interior(polygon)))
                 for polygon in gate_region.merged().each()]
        ring = (_region(layout, top, "Activ") & _region(layout, top, "pSD")).merged()
    except RuntimeError as error:
        raise CheckError(f"{path}: {error}") from None

    # input pair
    for gate in gates:
        for name, symbol in PAIR.items():
            if gate.net in named[name]:
                gate.symbol = symbol
    for name, symbol in PAIR.items():
        if not any(gate.symbol == symbol for gate in gates):
            raise CheckError(f"{path}: no gate on {name}")
    pair = [gate for gate in gates if gate.symbol in "AB"]

    tolerance = max(1, round(TOLERANCE / 1000 / layout.dbu))

    # finger row
    axis = _axis(pair, tolerance)
    if axis is None:
        row = pair
        order = "dummy_fingers: the BL and BLB gates do not lie on one row"
    else:
        row = _row(gates, pair, axis, tolerance)
        _mark_dummies(l2n, layers, row, pair, axis, tolerance)
        reading = "".join(gate.symbol for gate in row)
        expected = expected_row(reading.count("A"))
        order = None
        if reading != expected:
            direction = "bottom to top" if axis else "left to right"
            wanted = f"expected {' '.join(expected)}" if expected else "expected 2 or a multiple of 4 A gates"
            order = f"dummy_fingers: row reads {' '.join(reading)} {direction}, {wanted} ({LEGEND})"

    # ring closed
    failures = []
    holes = [kdb.Polygon(list(polygon.each_point_hole(number)))
             for polygon in ring.each() for number in range(polygon.holes())]
    if not holes:
        failures.append("ring_closed: Activ and pSD form no closed ring")

    # ring encloses the row
    outside = row
    for hole in holes:
        inside = kdb.Region(hole)
        left_out = [gate for gate in row if not (kdb.Region(gate.polygon) - inside).is_empty()]
        if len(left_out) < len(outside):
            outside = left_out
    if outside:
        listed = "; ".join(_where(gate, layout.dbu) for gate in outside)
        failures.append(f"ring_encloses: no ring hole holds the whole pair row "
                        f"({len(outside)} of {len(row)} gates outside: {listed})")

    if order:
        failures.append(order)
    return failures


# ============================================================================
# Extracted netlist
# ============================================================================

SIZE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?")
SCALE = {None: 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6}   # SPICE suffix, power of ten


def _lines(path, cell):
    """The lines of the cell's subcircuit, or of the whole file when it has none."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such netlist")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if not starts:
        return lines
    named = [n for n in starts if len(lines[n].split()) > 1 and lines[n].split()[1] == cell]
    if cell is None and len(starts) == 1:
        named = starts
    if len(named) != 1:
        raise CheckError(f"{path}: no single subcircuit named {cell}")
    end = next((n for n in range(named[0], len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise CheckError(f"{path}: subcircuit {cell} has no .ends")
    return lines[named[0] + 1:end]


def _size(path, text, line):
    """A device size in metres, kept exact so that 1u, 1.0u and 1e-6 are one size."""
    match = SIZE.fullmatch(text)
    if not match:
        raise CheckError(f"{path}: size {text} not understood: {line.strip()}")
    value = Decimal(match.group(1)).scaleb(SCALE[match.group(2)])
    if value <= 0:
        raise CheckError(f"{path}: size {text} is not positive: {line.strip()}")
    return value


def _devices(path, cell=None):
    """(drain, gate, source, model, w, l) of every MOSFET line of a netlist, sizes in metres."""
    found = []
    for line in _lines(path, cell):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(word.startswith("sg13_lv_") for word in words):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if len(words) < 6 or "w" not in sizes or "l" not in sizes:
            raise CheckError(f"{path}: device line without its terminals or size: {line.strip()}")
        found.append((words[1], words[2], words[3], words[5],
                      _size(path, sizes["w"], line), _size(path, sizes["l"], line)))
    if not found:
        raise CheckError(f"{path}: no MOSFET in the netlist")
    return found


def netlist_failures(path, cell=None):
    """The pair and its two dummies as the extracted netlist holds them."""
    devices = [one for one in _devices(path, cell) if one[3] == "sg13_lv_nmos"]
    fingers = [one for one in devices if one[1] in PAIR]
    counts = {name: sum(one[1] == name for one in fingers) for name in PAIR}
    if counts["BL"] != counts["BLB"] or expected_row(counts["BL"]) is None:
        return [f"netlist_pair: {counts['BL']} fingers on BL and {counts['BLB']} on BLB, expected an equal count "
                f"of 2 or a multiple of 4"]
    common = set.intersection(*({one[0], one[2]} for one in fingers))
    sizes = {(one[4], one[5]) for one in fingers}
    if len(common) != 1 or len(sizes) != 1:
        return ["netlist_pair: the four fingers share no single source net or differ in size"]
    source = common.pop()
    dummies = [one for one in devices if one[1] not in PAIR and one[1] in (one[0], one[2])
               and source in (one[0], one[2]) and (one[4], one[5]) in sizes]
    if len(dummies) != 2:
        return [f"netlist_dummies: {len(dummies)} fingers of the pair's size on its source net {source} with the "
                f"gate tied to the other side, expected 2"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eritrack.checks.guard_ring",
                                     description="check the P+ guard ring and dummy fingers of a sense amplifier")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the file holds several")
    parser.add_argument("--netlist", help="extracted netlist of the cell, whose pair and dummies are checked too")
    args = parser.parse_args(argv)
    try:
        failures = check(args.gds, args.cell)
        if args.netlist:
            failures += netlist_failures(args.netlist, args.cell)
    except CheckError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(failure)
    print(f"guard_ring_errors = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
