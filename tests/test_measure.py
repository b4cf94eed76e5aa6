# ============================================================================
# test_measure.py    extracted capacitance and its hand check
# ============================================================================

import os
import subprocess

import pytest

from eritrack import gds, netlist
from eritrack.measure import MeasureError, wiring_cap
from eritrack.primitives.bitcell import BL_SPACE, LONG, MINIMUM, bitcell, frame

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_sum_of_capacitors_on_a_net():
    assert wiring_cap(os.path.join(CASES, "extracted_small.spice"), "BL") == pytest.approx(3.5e-16)


@pytest.mark.parametrize("name, words", [("extracted_garbled.spice", "not understood"),
                                         ("extracted_negative.spice", "negative"),
                                         ("missing.spice", "no extracted netlist")])
def test_bad_input_fails(name, words):
    with pytest.raises(MeasureError, match=words):
        wiring_cap(os.path.join(CASES, name), "BL")


def test_absent_net_fails():
    with pytest.raises(MeasureError, match="net BLX is on no device"):
        wiring_cap(os.path.join(CASES, "extracted_small.spice"), "BLX")


# Kit extraction coefficients (Magic technology file of SG13G2): Metal2 to
# substrate area and fringe, Metal2 over Metal1 area and fringe, Metal2
# sidewall, Metal3 over Metal2 area and both fringes.
M2_AREA, M2_FRINGE = 18.18, 34.80               # aF/um2, aF/um
M2_M1_AREA, M2_M1_FRINGE = 67.23, 49.54
M2_SIDEWALL, M2_SIDEWALL_OFFSET = 40.98, -0.033  # aF/um over (space + offset) in um
M3_M2_AREA, M3_M2_FRINGE, M2_M3_FRINGE = 67.23, 49.54, 36.91


def hand_bitline_cap(sizes):
    """Bitline wiring capacitance of one cell, aF, from the drawing's dimensions."""
    f = frame(sizes)
    width, height = 0.2, f.height / 1000
    rails = 0.4 + (f.height - f.vdd_rail) / 1000
    pad = 0.43                                                  # own contact pad, no capacitance
    free = height - rails - pad
    total = width * free * M2_AREA + 2 * free * M2_FRINGE
    total += width * rails * M2_M1_AREA + 2 * rails * M2_M1_FRINGE
    gap = (BL_SPACE + 80 + sizes.l_ax / 2 - 200) / 1000         # bitline to the word-line via pad
    total += 0.72 * M2_SIDEWALL / (gap + M2_SIDEWALL_OFFSET)
    total += 0.2 * 0.2 * M3_M2_AREA + 2 * 0.2 * (M3_M2_FRINGE + M2_M3_FRINGE)
    return total


@pytest.mark.parametrize("sizes, name", [(MINIMUM, "bitcell"), (LONG, "bitcell_long")])
def test_extracted_bitline_cap_matches_the_hand_calculation(tmp_path, sizes, name):
    root = tmp_path
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "spice").mkdir()
    (root / "signoff").mkdir()
    cell = bitcell(name, sizes)
    gds.write(cell, str(root / "build" / "gds" / f"{name}.gds"))
    netlist.write(cell, str(root / "build" / "spice" / f"{name}.spice"))
    (root / "signoff" / "x.toml").write_text(
        f'kind = "analog"\nkit = "ihp-sg13g2"\n[library]\ncells = ["{name}"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/spice/{cell}.spice"\n')
    subprocess.run(["signoff", "extract", "signoff/x.toml", name], cwd=root, check=True, capture_output=True)
    extracted = wiring_cap(str(root / "build" / "extracted" / f"{name}.spice"), "BL") * 1e18
    hand = hand_bitline_cap(sizes)
    print(f"{name}: hand {hand:.0f} aF, extracted {extracted:.0f} aF")
    assert 0.7 < hand / extracted < 1.3, f"hand {hand:.0f} aF, extracted {extracted:.0f} aF"
