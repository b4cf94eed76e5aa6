# ============================================================================
# test_sa_delay.py    sense-amplifier delay bench and its figures
# ============================================================================

import os
import tomllib

import pytest

from eritrack.bench import output, run, signoff_sim
from eritrack.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "sa_delay.sp")
STAND_IN = os.path.join(ROOT, "tests", "cases", "sa_delay_stand_in.sp")
INPUT = os.path.join(ROOT, "benches", "sa_input.sp")
CAPACITOR = os.path.join(ROOT, "tests", "cases", "sa_input_stand_in.sp")
EDGE = 5.0                  # ps, half the stand-in's 10 ps edge


def limit(row):
    with open(os.path.join(ROOT, "signoff", "eritrack.toml"), "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return rows[row]["max"]


def stand_in_deck(folder, deck=DECK, stand_in=STAND_IN, **planted):
    """A bench on an ideal amplifier, with these settings in picoseconds or shares of VDD."""
    with open(deck) as handle:
        text = handle.read()
    text = text.replace(".include ../build/spice/sense_amp.spice", f".include {stand_in}")
    lines = text.splitlines()
    end = max(n for n, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = [f".param {name} = {value}" for name, value in planted.items()]
    path = folder / "sa_delay_stand_in.sp"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def printed(deck):
    return output(deck, ROOT)[0]


# ----------------------------------------------------------------------------
# Figure code on the ideal amplifier
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("win_q, win_qb", [(100, 130), (130, 100)])
def test_delay_is_the_later_output_in_either_order(tmp_path, win_q, win_qb):
    found = run(stand_in_deck(tmp_path, win_q=f"{win_q}p", win_qb=f"{win_qb}p"), "sense_amp", ROOT,
                ["q_ps", "qb_ps", "delay_ps"])
    assert found["q_ps"] == pytest.approx(win_q + EDGE, abs=0.01)
    assert found["qb_ps"] == pytest.approx(win_qb + EDGE, abs=0.01)
    assert found["delay_ps"] == pytest.approx(130 + EDGE, abs=0.01)


def test_floating_amplifier_gives_its_own_delay_and_no_kick(tmp_path):
    found = run(stand_in_deck(tmp_path, win_q="90p", win_qb="120p"), "sense_amp", ROOT, ["floating_ps", "kick_mv"])
    assert found["floating_ps"] == pytest.approx(90 + EDGE, abs=0.01)
    assert found["kick_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("reset_q, reset_qb", [(300, 200), (200, 300)])
def test_reset_is_the_later_output_in_either_order(tmp_path, reset_q, reset_qb):
    found = run(stand_in_deck(tmp_path, reset_q=f"{reset_q}p", reset_qb=f"{reset_qb}p"), "sense_amp", ROOT,
                ["reset_ps"])
    assert found["reset_ps"] == pytest.approx(300 + EDGE, abs=0.01)


@pytest.mark.parametrize("glitch_q, glitch_qb", [(0.3, 0.1), (0.1, 0.3)])
def test_glitch_is_the_higher_losing_output_in_either_order(tmp_path, glitch_q, glitch_qb):
    found = run(stand_in_deck(tmp_path, glitch_q=glitch_q, glitch_qb=glitch_qb), "sense_amp", ROOT, ["glitch"])
    assert found["glitch"] == pytest.approx(0.3, abs=1e-4)


def test_glitch_just_past_its_limit_reads_past_it(tmp_path):
    assert limit("sa_glitch") == 0.3
    found = run(stand_in_deck(tmp_path, glitch_qb=0.305), "sense_amp", ROOT, ["glitch"])
    assert found["glitch"] == pytest.approx(0.305, abs=1e-4)
    assert found["glitch"] > limit("sa_glitch")


def test_sae_that_never_falls_gives_no_glitch_or_reset(tmp_path):
    found = printed(stand_in_deck(tmp_path, fall="5n"))
    assert "glitch" not in found and "reset_ps" not in found and "delay_ps" in found


@pytest.mark.parametrize("row, corner_limit", [("sa_delay", 150), ("sa_delay_ss_hot", 250)])
def test_delay_just_past_each_limit_reads_past_it(tmp_path, row, corner_limit):
    assert limit(row) == corner_limit
    win = corner_limit + 0.5 - EDGE
    found = run(stand_in_deck(tmp_path, win_q=f"{win}p"), "sense_amp", ROOT, ["delay_ps"])
    assert found["delay_ps"] == pytest.approx(corner_limit + 0.5, abs=0.01)
    assert found["delay_ps"] > limit(row)


def test_output_that_never_rises_gives_no_delay(tmp_path):
    deck = stand_in_deck(tmp_path, win_qb="5n")
    assert "delay_ps" not in printed(deck)
    with pytest.raises(MeasureError, match="printed no delay_ps|reported an error"):
        run(deck, "sense_amp", ROOT, ["delay_ps"])


def test_output_that_never_resets_gives_no_reset(tmp_path):
    deck = stand_in_deck(tmp_path, reset_q="5n")
    found = printed(deck)
    assert "reset_ps" not in found and "delay_ps" in found


def test_output_high_before_sae_gives_no_delay(tmp_path):
    deck = stand_in_deck(tmp_path, win_q="-80p")
    assert "delay_ps" not in printed(deck)


# ----------------------------------------------------------------------------
# Bitline load on a known capacitor
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("farads, expected", [("5f", 5.0), ("12.5f", 12.5)])
def test_input_bench_reads_a_known_capacitor(tmp_path, farads, expected):
    found = run(stand_in_deck(tmp_path, INPUT, CAPACITOR, c_in=farads), "sense_amp", ROOT, ["input_ff"])
    assert found["input_ff"] == pytest.approx(expected, rel=1e-3)


def test_input_bench_without_a_step_gives_nothing(tmp_path):
    deck = stand_in_deck(tmp_path, INPUT, CAPACITOR, swing=0)
    assert "input_ff" not in printed(deck)


# ----------------------------------------------------------------------------
# Drawn cell, schematic against extracted
# ----------------------------------------------------------------------------

def sim(*options):
    out = os.path.join(ROOT, "build", "test_sa_delay", "_".join(option.strip("-") for option in options) or "rc")
    return signoff_sim(ROOT, "sa_delay", out, *options)


def test_extracted_delay_against_the_schematic():
    """The wiring only adds load, so the extracted delay lies at or above the
    schematic's, and by well under a factor of 2."""
    extracted, drawn = sim(), sim("--schematic")
    ratio = extracted["delay_ps"] / drawn["delay_ps"]
    print(f"delay {extracted['delay_ps']:.1f} ps extracted, {drawn['delay_ps']:.1f} ps schematic, ratio {ratio:.3f}")
    assert 1.0 <= ratio <= 1.4
    assert extracted["delay_ps"] <= limit("sa_delay")
