# ============================================================================
# test_guard_ring_check.py    guard-ring check on synthetic sense amplifiers
# ============================================================================

import os
import subprocess
import sys

import gdstk
import pytest

from eritrack import tech
from eritrack.checks import guard_ring
from eritrack.checks.guard_ring import CheckError, check, expected_row, netlist_failures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Synthetic sense-amplifier row, nm
# ----------------------------------------------------------------------------
CLEAN = (("D", "A"), ("B", "B"), ("A", "D"))

WIDTH = 1000        # Activ width across the row
LENGTH = 130        # gate length
DIFFUSION = 500     # diffusion between and beside gates
ISLAND_GAP = 800    # room for a ring side between islands
RING = 300          # ring width
MARGIN = 800        # ring hole beyond the row ends
BL_X = -540         # BL Metal2 spine
BLB_X = 1540        # BLB Metal2 spine


class Sketch:
    """Rectangles and labels in nm, with x and y swapped when transposed."""

    def __init__(self, transpose):
        self.transpose = transpose
        self.shift = 0
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = x0 + self.shift, x1 + self.shift
        if self.transpose:
            x0, y0, x1, y1 = y0, x0, y1, x1
        self.boxes.append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        if self.transpose:
            x, y = y, x
        self.labels.append((layer, text, x, y))


def contact(sketch, x, y, via=False):
    sketch.square("Cont", x, y, tech.CNT_A)
    sketch.square("Metal1", x, y, 300)
    if via:
        sketch.square("Via1", x, y, tech.V1_A)


def fingers(sketch, islands, shift=0):
    """Draws the row, the last island moved by shift across it, and returns its extent."""
    count = sum(len(island) for island in islands)
    y, index = 0, 0
    for number, island in enumerate(islands):
        bottom = y
        if number == len(islands) - 1:
            sketch.shift = shift
        for kind in island:
            gate = y + DIFFUSION
            centre = gate + LENGTH / 2
            below, above = y + DIFFUSION / 2, gate + LENGTH + DIFFUSION / 2
            if kind in "AB":
                pad = BL_X if kind == "A" else BLB_X
                sketch.box("GatPoly", min(pad, -180), gate, max(pad, WIDTH + 180), gate + LENGTH)
                sketch.square("GatPoly", pad, centre, 300)
                contact(sketch, pad, centre, via=True)
            else:
                # dummy tied to its outer (D) or inner (I) diffusion
                lower_half = index < count / 2
                tie = below if (kind == "D") == lower_half else above
                sketch.box("GatPoly", -180, gate, 1450, gate + LENGTH)
                sketch.square("GatPoly", 1300, centre, 300)
                contact(sketch, 1300, centre)
                contact(sketch, 500, tie)
                sketch.box("Metal1", 350, min(tie, centre) - 150, 1450, max(tie, centre) + 150)
            y = gate + LENGTH
            index += 1
        y += DIFFUSION
        sketch.box("Activ", 0, bottom, WIDTH, y)
        y += ISLAND_GAP
    sketch.shift = 0
    return 0, y - ISLAND_GAP


def ring(sketch, y0, y1, gap_layer=None):
    """P+ ring with its Metal1 and contacts around x -1100..2100, y0..y1."""
    x0, x1 = -1100, 2100
    sides = ((x0 - RING, y0 - RING, x1 + RING, y0),
             (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1),
             (x1, y0, x1 + RING, y1))
    for layer, grow in (("Activ", 0), ("pSD", 50), ("Metal1", 0)):
        for index, (a, b, c, d) in enumerate(sides):
            if layer == gap_layer and index == 3:
                middle = (b + d) / 2
                sketch.box(layer, a - grow, b - grow, c + grow, middle - 200)
                sketch.box(layer, a - grow, middle + 200, c + grow, d + grow)
            else:
                sketch.box(layer, a - grow, b - grow, c + grow, d + grow)
    for y in (y0 - RING / 2, y1 + RING / 2):
        contact(sketch, 500, y)
    sketch.label("Metal1.txt", "VSS", x0 - RING / 2, (y0 + y1) / 2)


def sense_amp(path, islands=CLEAN, transpose=False, ring_span=None, gap_layer=None,
              labels=("BL", "BLB", "VSS"), blb_wired=True, shift=0):
    sketch = Sketch(transpose)
    low, high = fingers(sketch, islands, shift)
    y0, y1 = ring_span if ring_span else (low - MARGIN, high + MARGIN)
    ring(sketch, y0, y1, gap_layer)

    # VSS ties of the dummies to the ring
    bottom, top = low + DIFFUSION / 2, high - DIFFUSION / 2
    if islands[0][0] == "D" and y0 < bottom:
        sketch.box("Metal1", 400, y0, 600, bottom)
    if islands[-1][-1] == "D" and y1 > top:
        sketch.box("Metal1", 400, top, 600, y1)

    # bit-line spines
    sketch.box("Metal2", BL_X - 100, low, BL_X + 100, high)
    spine = BLB_X if blb_wired else BLB_X + 500
    sketch.box("Metal2", spine - 100, low, spine + 100, high)
    if "BL" in labels:
        sketch.label("Metal2.txt", "BL", BL_X, (low + high) / 2)
    if "BLB" in labels:
        sketch.label("Metal2.txt", "BLB", spine, (low + high) / 2)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pair = library.new_cell("sa_pair")
    for layer, x0, y0, x1, y1 in sketch.boxes:
        number, datatype = tech.LAYERS[layer]
        pair.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    top = library.new_cell("sa_latch")
    top.add(gdstk.Reference(pair))
    for layer, text, x, y in sketch.labels:
        number, datatype = tech.LAYERS[layer]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    library.write_gds(str(path))
    return str(path)


def run(argv, capsys):
    status = guard_ring.main(argv)
    out, err = capsys.readouterr()
    return status, out, err


def failed(failures, name):
    return [failure for failure in failures if failure.startswith(name + ":")]


# ============================================================================
# Passing layouts
# ============================================================================

@pytest.mark.parametrize("transpose", [False, True])
def test_clean_layout_passes(tmp_path, capsys, transpose):
    path = sense_amp(tmp_path / "sa.gds", transpose=transpose)
    assert check(path) == []
    status, out, err = run([path], capsys)
    assert status == 0
    assert out == "guard_ring_errors = 0\n"


def test_command_line_module(tmp_path):
    path = sense_amp(tmp_path / "sa.gds", islands=(("A",), ("B", "B"), ("A", "D")))
    result = subprocess.run([sys.executable, "-m", "eritrack.checks.guard_ring", path, "--cell", "sa_latch"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[-1] == "guard_ring_errors = 1"
    assert lines[0].startswith("dummy_fingers:")


# ============================================================================
# Ring
# ============================================================================

@pytest.mark.parametrize("gap_layer", ["Activ", "pSD"])
def test_ring_with_gap_fails(tmp_path, capsys, gap_layer):
    path = sense_amp(tmp_path / "sa.gds", gap_layer=gap_layer)
    failures = check(path)
    assert failed(failures, "ring_closed") and failed(failures, "ring_encloses")
    assert not failed(failures, "dummy_fingers")
    status, out, _ = run([path], capsys)
    assert status == 0 and out.splitlines()[-1] == "guard_ring_errors = 2"


@pytest.mark.parametrize("end", ["top", "bottom"])
def test_short_ring_leaves_finger_outside(tmp_path, end):
    low, high = fingers(Sketch(False), CLEAN)
    island = 2 * DIFFUSION + 2 * LENGTH + DIFFUSION
    if end == "top":
        span = (low - MARGIN, high - island - ISLAND_GAP / 2 - RING / 2)
    else:
        span = (low + island + ISLAND_GAP / 2 + RING / 2, high + MARGIN)
    failures = check(sense_amp(tmp_path / "sa.gds", ring_span=span))
    assert len(failures) == 1
    assert failures[0].startswith("ring_encloses: no ring hole holds the whole pair row (2 of 6 gates outside")
    assert "A at" in failures[0] and "D at" in failures[0]


# ============================================================================
# Dummy fingers and pair order
# ============================================================================

@pytest.mark.parametrize("transpose", [False, True])
@pytest.mark.parametrize("islands, reading", [
    ((("D", "A"), ("B", "B"), ("A",)), "D A B B A"),
    ((("A",), ("B", "B"), ("A", "D")), "A B B A D"),
    ((("I", "A"), ("B", "B"), ("A", "D")), "X A B B A D"),
    ((("D", "A"), ("B", "B"), ("A", "I")), "D A B B A X"),
], ids=["no_top_dummy", "no_bottom_dummy", "bottom_tied_inside", "top_tied_inside"])
def test_dummy_missing_at_either_end_fails(tmp_path, islands, reading, transpose):
    failures = check(sense_amp(tmp_path / "sa.gds", islands=islands, transpose=transpose))
    assert len(failures) == 1
    assert failures[0].startswith(f"dummy_fingers: row reads {reading} ")


@pytest.mark.parametrize("islands, reading", [
    ((("D", "A"), ("B", "A"), ("B", "D")), "D A B A B D"),
    ((("D", "B"), ("A", "A"), ("B", "D")), "D B A A B D"),
])
def test_wrong_pair_order_fails(tmp_path, islands, reading):
    failures = check(sense_amp(tmp_path / "sa.gds", islands=islands))
    assert [failure.split(",")[0] for failure in failures] == [f"dummy_fingers: row reads {reading} bottom to top"]


# eight fingers a side in pairs of one net, A B A B mirrored, as drawn
PAIRS = (("D",), ("A", "A"), ("B", "B"), ("A", "A"), ("B", "B"), ("B", "B"), ("A", "A"), ("B", "B"), ("A", "A"),
         ("D",))


@pytest.mark.parametrize("transpose", [False, True])
def test_pairs_of_one_net_mirrored_pass(tmp_path, transpose):
    assert check(sense_amp(tmp_path / "sa.gds", islands=PAIRS, transpose=transpose)) == []


@pytest.mark.parametrize("islands, reading", [
    ((("D",), ("A", "A"), ("B", "B"), ("A", "A"), ("B", "B"), ("D",)), "D A A B B A A B B D"),
    ((("D",), ("B", "B"), ("A", "A"), ("A", "A"), ("B", "B"), ("D",)), "D B B A A A A B B D"),
    ((("D",), ("A", "A"), ("B", "B"), ("B", "B"), ("A", "A"), ("B", "B"), ("A", "A"), ("D",)),
     "D A A B B B B A A B B A A D"),
], ids=["four_not_mirrored", "four_b_outside", "six_a_side"])
def test_pairs_out_of_order_fail(tmp_path, islands, reading):
    failures = check(sense_amp(tmp_path / "sa.gds", islands=islands))
    assert [failure.split(",")[0] for failure in failures] == [f"dummy_fingers: row reads {reading} bottom to top"]


@pytest.mark.parametrize("count, row", [(2, "DABBAD"), (4, "DAABBBBAAD"), (8, "DAABBAABBBBAABBAAD"),
                                        (1, None), (3, None), (6, None), (0, None)])
def test_expected_row_for_each_count(count, row):
    assert expected_row(count) == row


@pytest.mark.parametrize("transpose", [False, True])
def test_row_line_tolerance(tmp_path, transpose):
    assert check(sense_amp(tmp_path / "near.gds", shift=tech.GRID, transpose=transpose)) == []
    failures = check(sense_amp(tmp_path / "off.gds", shift=50, transpose=transpose))
    assert failures == ["dummy_fingers: the BL and BLB gates do not lie on one row"]


# ============================================================================
# Cannot decide
# ============================================================================

def assert_cannot_run(path, capsys, message):
    with pytest.raises(CheckError, match=message):
        check(path)
    status, out, err = run([str(path)], capsys)
    assert status == 2
    assert "guard_ring_errors" not in out
    assert message in err


def test_missing_file_fails(tmp_path, capsys):
    assert_cannot_run(tmp_path / "absent.gds", capsys, "no such file")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    assert_cannot_run(path, capsys, "not a readable layout")


def test_truncated_file_fails(tmp_path, capsys):
    path = sense_amp(tmp_path / "sa.gds")
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:len(data) // 2])
    assert_cannot_run(path, capsys, "not a readable layout")


def test_layout_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    assert_cannot_run(path, capsys, "no top cell")


@pytest.mark.parametrize("missing", ["BL", "BLB"])
def test_missing_bit_line_label_fails(tmp_path, capsys, missing):
    labels = tuple(name for name in ("BL", "BLB", "VSS") if name != missing)
    assert_cannot_run(sense_amp(tmp_path / "sa.gds", labels=labels), capsys, f"no {missing} label")


def test_bit_line_without_gate_fails(tmp_path, capsys):
    assert_cannot_run(sense_amp(tmp_path / "sa.gds", blb_wired=False), capsys, "no gate on BLB")


def test_several_top_cells_need_a_cell_name(tmp_path, capsys):
    path = sense_amp(tmp_path / "sa.gds")
    library = gdstk.read_gds(path)
    library.new_cell("spare")
    library.write_gds(path)
    assert_cannot_run(path, capsys, "several top cells")
    assert check(path, cell="sa_latch") == []
    with pytest.raises(CheckError, match="no cell named"):
        check(path, cell="sa_nothing")


# ============================================================================
# Pair and dummies in the extracted netlist
# ============================================================================
PAIR_ROW = (
    ("XDUMMY1", "S  VSS VSS"),
    ("XIN_A1",  "XA BL  S"),
    ("XIN_B1",  "S  BLB XB"),
    ("XIN_B2",  "XB BLB S"),
    ("XIN_A2",  "S  BL  XA"),
    ("XDUMMY2", "VSS VSS S"),
)


def pair_netlist(tmp_path, width="1.2u", **widths):
    """The pair row of sa_latch with every finger width, or the one named, as written."""
    lines = [".subckt sa_latch BL BLB XA XB S VSS"]
    for name, nets in PAIR_ROW:
        lines.append(f"{name} {nets} VSS sg13_lv_nmos w={widths.get(name, width)} l=0.5u ng=1")
    lines.append(".ends sa_latch")
    path = tmp_path / "sa_latch.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def eight_a_side(tmp_path, bl=8, blb=8):
    """A pair netlist of bl and blb fingers between two dummies."""
    lines = [".subckt sa_latch BL BLB XA XB S VSS", "XDUMMY1 S VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"]
    lines += [f"XIN_A{k} XA BL S VSS sg13_lv_nmos w=1u l=0.13u ng=1" for k in range(bl)]
    lines += [f"XIN_B{k} XB BLB S VSS sg13_lv_nmos w=1u l=0.13u ng=1" for k in range(blb)]
    lines += ["XDUMMY2 VSS VSS S VSS sg13_lv_nmos w=1u l=0.13u ng=1", ".ends sa_latch"]
    path = tmp_path / "sa_latch.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_netlist_eight_a_side_passes(tmp_path):
    assert netlist_failures(eight_a_side(tmp_path), "sa_latch") == []


@pytest.mark.parametrize("bl, blb", [(8, 7), (7, 8), (6, 6)])
def test_netlist_unequal_or_odd_counts_fail(tmp_path, bl, blb):
    failures = netlist_failures(eight_a_side(tmp_path, bl, blb), "sa_latch")
    assert len(failures) == 1 and failures[0].startswith(f"netlist_pair: {bl} fingers on BL and {blb} on BLB")


def test_netlist_pair_passes(tmp_path):
    assert netlist_failures(pair_netlist(tmp_path), "sa_latch") == []


def test_netlist_finger_of_another_width_fails(tmp_path, capsys):
    netlist = pair_netlist(tmp_path, XIN_A1="1u")
    failures = netlist_failures(netlist, "sa_latch")
    assert len(failures) == 1 and failures[0].startswith("netlist_pair")
    status, out, _ = run([sense_amp(tmp_path / "sa.gds"), "--cell", "sa_latch", "--netlist", netlist], capsys)
    assert status == 0 and out.splitlines()[-1] == "guard_ring_errors = 1"


@pytest.mark.parametrize("other", ["1.0u", "1e-6", "1000n", "1U"])
def test_netlist_width_written_two_ways_passes(tmp_path, other):
    netlist = pair_netlist(tmp_path, "1u", XIN_A1=other, XIN_B2=other, XDUMMY2=other)
    assert netlist_failures(netlist, "sa_latch") == []


@pytest.mark.parametrize("size", ["wide", "1.2.u", "{w}", "nan", "-1.2u"])
def test_netlist_unreadable_or_negative_width_fails(tmp_path, capsys, size):
    netlist = pair_netlist(tmp_path, XIN_B1=size)
    with pytest.raises(CheckError, match="size"):
        netlist_failures(netlist, "sa_latch")
    status, out, err = run([sense_amp(tmp_path / "sa.gds"), "--cell", "sa_latch", "--netlist", netlist], capsys)
    assert status == 2
    assert "guard_ring_errors" not in out
    assert f"size {size.lower()}" in err
