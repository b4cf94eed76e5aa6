# ============================================================================
# test_sense_amp.py    sense amplifier, guard ring and offset search
# ============================================================================

import math
import os
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from eritrack import gds, netlist
from eritrack.bench import figures, run
from eritrack.cell import CellError
from eritrack.checks.guard_ring import CheckError, check, netlist_failures
from eritrack.measure import MeasureError
from eritrack.primitives.bitcell import MINIMUM
from eritrack.primitives.guard_ring import BOX_MAX, BOX_MIN, guard_ring
from eritrack.primitives.sense_amp import Sizes, sense_amp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSET = os.path.join(ROOT, "benches", "offset.sp")
SWEEP = os.path.join(ROOT, "tests", "cases", "offset_sweep.sp")
AVT_NMOS = 3.9              # mV um, sg13g2_lv_nmos_delvto_mm of the kit


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def test_sense_amp_is_pitch_matched_with_its_dummies():
    cell = sense_amp()
    assert cell.width == 4590
    names = {device.name: device for device in cell.devices}
    for name in ("DUMMY1", "DUMMY2"):
        dummy = names[name]
        assert dummy.gate == "VSS" and "VSS" in (dummy.drain, dummy.source) and "S" in (dummy.drain, dummy.source)
    inputs = [device for device in cell.devices if device.name.startswith("IN_")]
    assert sorted(one.gate for one in inputs) == ["BL"] * 4 + ["BLB"] * 4
    assert all((one.w, one.l) == (1000, 200) for one in inputs)
    assert "m=" not in netlist.write(cell)


def test_eight_fingers_a_side_read_a_b_a_b_mirrored_in_pairs():
    cell = sense_amp("s", Sizes(n_in=8))
    order = ["DUMMY1", "IN_A1", "IN_A2", "IN_B1", "IN_B2", "IN_A3", "IN_A4", "IN_B3", "IN_B4",
             "IN_B5", "IN_B6", "IN_A5", "IN_A6", "IN_B7", "IN_B8", "IN_A7", "IN_A8", "DUMMY2"]
    assert [device.name for device in cell.devices if device.name in order] == order


def test_pair_reads_a_b_b_a_in_pairs_between_dummies_up_the_column():
    cell = sense_amp()
    order = ["DUMMY1", "IN_A1", "IN_A2", "IN_B1", "IN_B2", "IN_B3", "IN_B4", "IN_A3", "IN_A4", "DUMMY2"]
    assert [device.name for device in cell.devices if device.name.startswith(("IN_", "DUMMY"))] == order


@pytest.mark.parametrize("sizes", [Sizes(l_in=125), Sizes(w_in=145), Sizes(l_cap=1602), Sizes(n_in=6),
                                   Sizes(n_in=2), Sizes(n_in=8.0), Sizes(n_tail=9), Sizes(n_latch_p=0),
                                   Sizes(n_out_p=True), Sizes(w_reset=1005), Sizes(w_out_n=145)],
                         ids=["l_in", "w_in", "l_cap", "n_in_6", "n_in_2", "n_in_float", "n_tail_odd",
                              "n_latch_p_0", "n_out_p_bool", "w_reset_over_row", "w_out_n_under_minimum"])
def test_sizes_off_limits_are_refused(sizes):
    with pytest.raises(CellError):
        sense_amp("s", sizes)


def test_other_column_pitch_is_refused():
    with pytest.raises(CellError, match="4.59 um column"):
        sense_amp("s", pitch=MINIMUM)


# ----------------------------------------------------------------------------
# Guard-ring check on the drawn cell
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [Sizes(), Sizes(n_in=8, l_in=130)], ids=["drawn", "eight_a_side"])
def test_drawn_sense_amp_passes_the_guard_ring_check(tmp_path, sizes):
    path = str(tmp_path / "sense_amp.gds")
    gds.write(sense_amp("sense_amp", sizes), path)
    assert check(path, "sense_amp") == []


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_drawn_ring_with_a_gap_fails(tmp_path, side):
    cell = sense_amp()
    ring = [box for box in cell.shapes["Activ"] if box[2] - box[0] == 300 and box[3] - box[1] > 5000]
    assert len(ring) == 2
    cut = min(ring) if side == "bottom" else max(ring)
    cell.shapes["Activ"].remove(cut)
    path = str(tmp_path / "gap.gds")
    gds.write(cell, path)
    failures = check(path, "sense_amp")
    assert any(line.startswith("ring_closed") for line in failures)


# ----------------------------------------------------------------------------
# Guard-ring primitive
# ----------------------------------------------------------------------------

def _region(layout, top, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("kind, width, height", [("p", BOX_MIN, BOX_MIN), ("p", 5000, 800), ("n", 2000, 1500),
                                                 ("n", BOX_MAX, BOX_MIN)])
def test_ring_is_one_closed_piece_on_its_net(tmp_path, kind, width, height):
    cell = guard_ring("ring", width, height, kind)
    path = str(tmp_path / "ring.gds")
    gds.write(cell, path)
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    for layer in ((1, 0), (8, 0)):
        pieces = list(_region(layout, top, layer).each())
        assert len(pieces) == 1 and pieces[0].holes() == 1
    contacts = _region(layout, top, (6, 0))
    assert not contacts.is_empty()
    assert (contacts - _region(layout, top, (1, 0)) - _region(layout, top, (8, 0))).is_empty()
    inside = pieces[0].bbox()
    assert inside.width() >= width and inside.height() >= height
    assert [pin.net for pin in cell.pins] == ["VDD" if kind == "n" else "VSS"]


@pytest.mark.parametrize("width", [BOX_MIN - 5, BOX_MAX + 5, 1002, 2000.0, True])
def test_ring_box_off_limits_is_refused(width):
    with pytest.raises(CellError):
        guard_ring("ring", width, 1000)


def test_ring_kind_other_than_p_or_n_is_refused():
    with pytest.raises(CellError):
        guard_ring("ring", 1000, 1000, "x")


# ----------------------------------------------------------------------------
# Offset search
# ----------------------------------------------------------------------------

def _netlist(tmp_path, text):
    """The netlist under tmp_path/build and copies of the decks beside it, so
    that their relative includes find this netlist and not the project's."""
    folder = tmp_path / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sense_amp.spice").write_text(text)
    for source, target in ((OFFSET, "benches/offset.sp"), (SWEEP, "tests/cases/offset_sweep.sp")):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / target).write_text(open(source).read())
    return str(tmp_path / "benches" / "offset.sp"), str(tmp_path / "tests" / "cases" / "offset_sweep.sp")


def _shrunk(text):
    """The BL input fingers at the kit's minimum size."""
    return re.sub(r"^(XIN_A\d .*) w=1u l=0.2u", r"\1 w=0.15u l=0.13u", text, flags=re.M)


def test_flip_far_outside_the_usual_bracket_is_found(tmp_path):
    text = _shrunk(netlist.write(sense_amp()))
    assert text.count("w=0.15u l=0.13u") == 4
    deck, _ = _netlist(tmp_path, text)
    offset = run(deck, "sense_amp", str(tmp_path), ["offset_mv"], timeout=300)["offset_mv"]
    print(f"shrunk BL input: offset {offset:.2f} mV")
    assert 100 < offset < 1199


def test_sample_that_never_flips_prints_the_span_end(tmp_path):
    text = re.sub(r"^(XIN_A\d \S+) BL ", r"\1 VSS ", netlist.write(sense_amp()), flags=re.M)
    deck, _ = _netlist(tmp_path, text)
    found = run(deck, "sense_amp", str(tmp_path), ["offset_mv"], timeout=300)
    print(f"dead BL input: offset {found['offset_mv']:.2f} mV")
    assert found["offset_mv"] == pytest.approx(1200)


def test_bisection_agrees_with_a_sweep_of_the_same_sample(tmp_path):
    """A latch has no DC transfer, so the second method steps the input in
    fixed increments, one decision a step, and finds the flip between two."""
    deck, sweep_deck = _netlist(tmp_path, _shrunk(netlist.write(sense_amp())))
    offset = run(deck, "sense_amp", str(tmp_path), ["offset_mv"], timeout=300)["offset_mv"]
    sweep = run(sweep_deck, "sense_amp", str(tmp_path), ["flip_mv"], timeout=300,
                params={"start": round(offset - 2.0, 3) / 1000})["flip_mv"]
    print(f"bisection {offset:.2f} mV, sweep {sweep:.2f} mV")
    assert abs(sweep - offset) < 0.5


def test_pair_offset_sigma_against_the_kit_mismatch_by_hand(tmp_path):
    """Twelve fixed seeds with mismatch on the input pair alone, against
    sqrt(2) AVT / sqrt(W L) for four fingers of 1.0/0.2 um a side."""
    text = netlist.write(sense_amp())
    text = re.sub(r"^(X(?!IN_)\S+ .* ng=\d+)$", r"\1 mm_ok=0", text, flags=re.M)
    assert text.count("mm_ok=0") == len(sense_amp().devices) - 8
    deck_path, _ = _netlist(tmp_path, text)
    deck = open(deck_path).read().replace("mos_tt\n", "mos_tt_mismatch\n")
    paths = []
    for seed in range(1, 13):
        path = tmp_path / "benches" / f"seed_{seed}.sp"
        path.write_text(deck.replace(".param vdd = 1.2", f".option seed={seed}\n.param vdd = 1.2"))
        paths.append(str(path))

    # four ngspice processes of one thread each
    with ThreadPoolExecutor(max_workers=4) as pool:
        offsets = list(pool.map(lambda path: run(path, "sense_amp", str(tmp_path), ["offset_mv"],
                                                 timeout=300)["offset_mv"], paths))
    hand = math.sqrt(2) * AVT_NMOS / math.sqrt(4 * 1.0 * 0.2)
    sigma = statistics.stdev(offsets)
    print(f"pair alone: sigma {sigma:.2f} mV over 12 seeds, {hand:.2f} mV by hand")
    assert 0.7 * hand <= sigma <= 1.4 * hand


@pytest.mark.parametrize("text", ["offset_mv = 12.5mV", "offset_mv = -", "offset_mv = nan", "offset_mv = -inf"])
def test_garbled_offset_line_fails(text):
    with pytest.raises(MeasureError):
        figures(text)


# ----------------------------------------------------------------------------
# Pair and dummies in the extracted netlist
# ----------------------------------------------------------------------------

def _spice(tmp_path, text):
    path = tmp_path / "sense_amp.spice"
    path.write_text(text)
    return str(path)


def test_netlist_with_both_dummies_passes(tmp_path):
    assert netlist_failures(_spice(tmp_path, netlist.write(sense_amp())), "sense_amp") == []


@pytest.mark.parametrize("dummy", ["XDUMMY1", "XDUMMY2"])
def test_netlist_missing_either_dummy_fails(tmp_path, dummy):
    text = "\n".join(line for line in netlist.write(sense_amp()).splitlines() if not line.startswith(dummy + " "))
    assert netlist_failures(_spice(tmp_path, text), "sense_amp")[0].startswith("netlist_dummies")


@pytest.mark.parametrize("finger, gate", [("XIN_A1", "BL"), ("XIN_B2", "BLB")])
def test_netlist_missing_a_finger_fails(tmp_path, finger, gate):
    text = re.sub(rf"^({finger} \S+) {gate} ", r"\1 VSS ", netlist.write(sense_amp()), flags=re.M)
    assert netlist_failures(_spice(tmp_path, text), "sense_amp")[0].startswith("netlist_pair")


def test_dummy_of_another_size_fails(tmp_path):
    text = re.sub(r"^(XDUMMY2 .*) w=1u l=0.2u", r"\1 w=1u l=0.5u", netlist.write(sense_amp()), flags=re.M)
    assert netlist_failures(_spice(tmp_path, text), "sense_amp")[0].startswith("netlist_dummies")


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt other A\nXM A A A A sg13_lv_nmos w=1u l=1u\n.ends\n",
                                  ".subckt sense_amp A\nXM A A A sg13_lv_nmos\n.ends\n",
                                  ".subckt sense_amp A\nXM A A A A sg13_lv_nmos w=1u l=1u\n"])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(CheckError):
        netlist_failures(_spice(tmp_path, text), "sense_amp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError):
        netlist_failures(str(tmp_path / "none.spice"), "sense_amp")


def test_shrunk_pair_flip_by_a_dc_run_against_the_fault_copy():
    """Four fingers of 0.15/0.13 um against four of 1.0/0.2 um at equal
    current, tt_hot, tail node at 0.1 V: the flip against the mean offset of
    the sa_input_shrunk copy over seeds 1 to 40 (458.9 mV, sense-amplifier
    datasheet, section 9), and the transconductance ratio that divides the
    narrow side's mismatch.  The DC run leaves out the latch, so it is held
    within 15 %."""
    found = run(os.path.join(ROOT, "tests", "cases", "pair_gm.sp"), "none", ROOT, ["offset_mv", "gm_ratio"])
    print(f"flip {found['offset_mv']:.1f} mV, gm ratio {found['gm_ratio']:.2f}")
    assert 0.85 * 458.9 <= found["offset_mv"] <= 1.15 * 458.9
    assert 2.0 <= found["gm_ratio"] <= 3.2
