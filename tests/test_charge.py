# ============================================================================
# test_charge.py    line charge by hand against the charge method
# ============================================================================

import os
import re
import subprocess

import pytest

from eritrack.bench import run
from eritrack.charge import EPSILON_OX, JUNCTION, device_charge_by_gate, junction_charge, line_charge, number
from eritrack.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "charge")
STUDY = os.path.join(ROOT, "benches", "study")
DEFAULT = {"line_charge_one.sp": "rbl_half_wr_f3", "line_charge_foot.sp": "rbl_half_wr_foot3"}


# ----------------------------------------------------------------------------
# Hand formula
# ----------------------------------------------------------------------------

def test_junction_charge_at_zero_grading_is_plain_c_dv():
    assert junction_charge((1e-15, 0.7, 0.0), 1.15, 0.75) == pytest.approx(0.4e-15)


def test_junction_charge_falls_with_reverse_bias():
    # 1 fF at zero bias, 0.7 V built in, grading 0.5: C at 1 V is 1 / sqrt(1 + 1 / 0.7)
    low = junction_charge((1e-15, 0.7, 0.5), 0.0, 0.01) / 0.01
    high = junction_charge((1e-15, 0.7, 0.5), 0.99, 1.0) / 0.01
    assert low == pytest.approx(1e-15, rel=0.01)
    assert high == pytest.approx(1e-15 / (1 + 1 / 0.7) ** 0.5, rel=0.01)


def test_junction_charge_is_the_same_in_both_orders():
    assert junction_charge((1e-15, 0.7, 0.3), 0.2, 0.9) == junction_charge((1e-15, 0.7, 0.3), 0.9, 0.2)


def test_forward_bias_past_built_in_is_refused():
    with pytest.raises(MeasureError, match="forward"):
        junction_charge((1e-15, 0.7, 0.3), 0.0, -0.71)
    assert junction_charge((1e-15, 0.7, 0.3), 0.0, -0.69) > 0


def test_overlap_of_the_kit():
    # NMOS: lov 20.4 nm over toxovo 2.24 nm is 0.31 fF a um of width
    assert JUNCTION["sg13_lv_nmos"]["overlap"] * 1e-6 == pytest.approx(0.314e-15, rel=0.01)
    assert EPSILON_OX == pytest.approx(3.453e-11, rel=0.001)


@pytest.mark.parametrize("text, value", [("0.1p", 1e-13), ("59f", 59e-15), ("2.26u", 2.26e-6), ("1e-15", 1e-15),
                                         ("3", 3.0)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.1x", "p", "", "1..2u"])
def test_garbled_numbers_fail(text):
    with pytest.raises(MeasureError, match="not understood"):
        number(text)


def test_hand_line_by_parts():
    parts = line_charge(os.path.join(CASES, "line.spice"), "RBL", 1.15, 0.75, 1.2)
    assert parts["wire"] == pytest.approx(1.5e-15 * 0.4)
    overlap = 0.2e-6 * JUNCTION["sg13_lv_nmos"]["overlap"] + 0.5e-6 * JUNCTION["sg13_lv_pmos"]["overlap"]
    assert parts["overlap"] == pytest.approx(overlap * 0.4)
    nmos, pmos = JUNCTION["sg13_lv_nmos"], JUNCTION["sg13_lv_pmos"]
    junction = (0.1e-12 * junction_charge(nmos["bottom"], 1.15, 0.75)
                + 1e-6 * junction_charge(nmos["sti"], 1.15, 0.75) + 0.2e-6 * junction_charge(nmos["gate"], 1.15, 0.75)
                + 0.2e-12 * junction_charge(pmos["bottom"], 0.05, 0.45)
                + 2e-6 * junction_charge(pmos["sti"], 0.05, 0.45) + 0.5e-6 * junction_charge(pmos["gate"], 0.05, 0.45))
    assert parts["junction"] == pytest.approx(junction)


@pytest.mark.parametrize("name, words", [("garbled.spice", "not understood"), ("no_area.spice", "without ad"),
                                         ("gate.spice", "gate on RBL"), ("negative.spice", "negative"),
                                         ("resistor.spice", "line not understood"),
                                         ("missing.spice", "no extracted netlist")])
def test_bad_netlists_fail(name, words):
    with pytest.raises(MeasureError, match=words):
        line_charge(os.path.join(CASES, name), "RBL", 1.15, 0.75, 1.2)


def test_device_charge_by_gate_adds_up_to_the_devices():
    path = os.path.join(CASES, "line.spice")
    parts, by_gate = line_charge(path, "RBL", 1.15, 0.75, 1.2), device_charge_by_gate(path, "RBL", 1.15, 0.75, 1.2)
    assert set(by_gate) == {"RWL", "RPRE_B"}
    assert sum(by_gate.values()) == pytest.approx(parts["junction"] + parts["overlap"])
    assert by_gate["RPRE_B"] > by_gate["RWL"]


def test_absent_net_and_rising_swing_fail():
    with pytest.raises(MeasureError, match="net BLX is on no device"):
        line_charge(os.path.join(CASES, "line.spice"), "BLX", 1.15, 0.75, 1.2)
    with pytest.raises(MeasureError, match="must fall"):
        line_charge(os.path.join(CASES, "line.spice"), "RBL", 0.75, 1.15, 1.2)


# ----------------------------------------------------------------------------
# Against the charge method on extracted lines, at tt
# ----------------------------------------------------------------------------

def deck_of(cell, deck):
    """A copy of a study deck with its default line replaced by cell."""
    with open(os.path.join(STUDY, deck)) as handle:
        text, count = re.subn(rf"\b{DEFAULT[deck]}\b", cell, handle.read())
    assert count >= 2, f"{deck} no longer names {DEFAULT[deck]} in its .include and its instance"

    # The copy sits two folders under the root, as the study decks do, so
    # that their relative .include of build/extracted still reaches it.
    folder = os.path.join(ROOT, "build", "test_charge")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell}_{deck}")
    with open(path, "w") as handle:
        handle.write(text)
    return path


@pytest.mark.parametrize("cell, deck", [("rbl_half_wr_f3", "line_charge_one.sp"),
                                        ("rbl_half_wr_foot3", "line_charge_foot.sp"),
                                        ("column16_conv_wr_w3", "line_charge_one.sp")])
def test_hand_sum_against_the_charge_method(cell, deck):
    done = subprocess.run(["signoff", "extract", "signoff/eritrack.toml", cell], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    simulated = run(deck_of(cell, deck), cell, ROOT, ["c_line_ff"])["c_line_ff"]
    parts = line_charge(os.path.join(ROOT, "build", "extracted", f"{cell}.spice"), "RBL", 1.15, 0.75, 1.2)
    hand = sum(parts.values()) / 0.4 * 1e15
    print(f"{cell}: {simulated:.2f} fF by charge, {hand:.2f} fF by hand")
    assert 0.85 < hand / simulated < 1.15
