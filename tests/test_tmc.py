# ============================================================================
# test_tmc.py    TMC unit, multiplier and their compiler limits
# ============================================================================

import os
import tomllib

import pytest

from eritrack import netlist
from eritrack.bench import output, run, signoff_sim
from eritrack.cell import CellError
from eritrack.measure import MeasureError
from eritrack.primitives.tmc import N_MAX, tmc, tmc_unit
from eritrack.timing import effort_delay, tmc_unit_by_hand

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FO1 = 26e-12                    # FO1 inverter of 0.3/0.6 um at tt (plan, timing budget)
STAND_IN = os.path.join(ROOT, "tests", "cases", "tmc_stand_in.sp")


def limits(row):
    """min and max of a project row in signoff/eritrack.toml."""
    with open(os.path.join(ROOT, "signoff", "eritrack.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    spec = next(entry for entry in rows if entry["name"] == row)
    return spec["min"], spec["max"]


def units_of(cell):
    return [instance for instance in cell.instances if instance.cell.name == "tmc_unit"]


def bench(*options):
    """Figures of benches/tmc.sp at tt through signoff sim."""
    return signoff_sim(ROOT, "tmc", os.path.join(ROOT, "build", "test_tmc", "_".join(options) or "extracted"), *options)


# ----------------------------------------------------------------------------
# Compiler
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("units, trim", [(0, 0), (N_MAX + 1, 0), (12.0, 0), (12.5, 0), ("12", 0), (True, 0),
                                         (12, 13), (12, -1), (12, 1.0), (1, 2)])
def test_sizes_outside_the_range_are_refused(units, trim):
    with pytest.raises(CellError):
        tmc("t", units=units, trim=trim)


@pytest.mark.parametrize("units, trim", [(1, 0), (1, 1), (12, 12), (N_MAX, 0)])
def test_sizes_at_the_range_ends_are_built(units, trim):
    assert len(units_of(tmc("t", units=units, trim=trim))) == 3 * units - trim


def test_trim_past_n_names_its_range():
    with pytest.raises(CellError, match="outside 0 to 12"):
        tmc("t", units=12, trim=13)


def test_forward_and_backward_wiring():
    cell = tmc("t", units=4, trim=1)
    named = {instance.name: instance.nets for instance in units_of(cell)}
    assert "B1" not in named and sorted(named) == sorted(["F1", "F2", "F3", "F4"] + [f"B{j}" for j in range(2, 9)])
    assert named["F1"]["IN"] == "S0" and named["F3"]["IN"] == "F2"
    assert all(named[f"F{k}"]["MID"] == f"A{k}" and named[f"F{k}"]["HOLD"] == named[f"F{k}"]["GATED"] == f"N{k}"
               for k in range(1, 5))
    assert named["B8"]["IN"] == "VDD" and named["B7"]["IN"] == "U7" and named["B2"]["GATED"] == "U1"
    assert [named[f"B{j}"]["HOLD"] for j in range(2, 9)] == ["N1", "N2", "N2", "N3", "N3", "N4", "N4"]
    gates = {instance.name: instance.nets for instance in cell.instances}
    assert gates["OUTPUT"]["A"] == "U1" and gates["OUTPUT"]["Y"] == "SAE"
    assert (gates["DELAY1"]["A"], gates["DELAY1"]["Y"], gates["DELAY2"]["Y"]) == ("START", "STARTB", "S0")
    assert "m=" not in netlist.write(cell)


def test_unit_holds_two_nand2_and_an_inverter():
    cell = tmc_unit()
    assert sorted(instance.cell.name for instance in cell.instances) == ["inv_tmc", "nand2_sense", "nand2_tmc"]
    assert cell.ports == ["IN", "HOLD", "SENSE", "MID", "GATED", "OUT", "VDD", "VSS"]


# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

def test_effort_delay_by_hand():
    assert effort_delay(20e-12, [(1, 1, 1, 1)]) == pytest.approx(20e-12)
    assert effort_delay(20e-12, [(4 / 3, 2, 3, 6), (1, 1, 2, 8)]) == pytest.approx(10e-12 * (8 / 3 + 2 + 5))


@pytest.mark.parametrize("fo1, stages", [(0, [(1, 1, 1, 1)]), (-1e-12, [(1, 1, 1, 1)]), (2e-11, []),
                                         (2e-11, [(1, 1, 0, 1)]), (2e-11, [(0, 1, 1, 1)]), (2e-11, [(1, -1, 1, 1)])])
def test_effort_delay_refuses_what_it_cannot_time(fo1, stages):
    with pytest.raises(MeasureError):
        effort_delay(fo1, stages)


# ----------------------------------------------------------------------------
# Against simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    return bench()


def test_extracted_chain_against_the_hand_estimate(extracted):
    hand = tmc_unit_by_hand(FO1) * 1e12
    print(f"tau {extracted['tau_chain_ps']:.1f} ps extracted chain, {hand:.1f} ps by hand")
    assert 0.7 < hand / extracted["tau_chain_ps"] < 1.4


def test_extracted_output_follows_t_plus_2k_tau(extracted):
    print(f"count {extracted['capture_count']:.0f}, out {extracted['out_ps']:.0f} ps, tau {extracted['tau_ps']:.1f} ps")
    count_low, count_high = limits("tmc_count")
    out_low, out_high = limits("tmc_output")
    assert count_low <= extracted["count_excess"] <= count_high
    assert out_low <= extracted["out_excess"] <= out_high


def test_schematic_against_extracted():
    drawn = bench("--schematic")
    print(f"tau {drawn['tau_ps']:.1f} ps on the schematic, count {drawn['capture_count']:.0f}")
    count_low, count_high = limits("tmc_count")
    out_low, out_high = limits("tmc_output")
    assert drawn["capture_count"] >= 3
    assert count_low <= drawn["count_excess"] <= count_high and out_low <= drawn["out_excess"] <= out_high


# ----------------------------------------------------------------------------
# Figure code on stand-in cells
# ----------------------------------------------------------------------------

# T / tau of 3.31 with three captures, and out_excess 3
CLEAN = {"t": 265e-12, "place_unit": 80e-12, "chain_unit": 70e-12, "back_unit": 75e-12,
         "captured": 3, "undecided": 0, "sae_after": 985e-12}
ALL = ["capture_count", "t_ps", "tau_ps", "tau_chain_ps", "tau_back_ps", "out_ps", "t_units",
       "count_excess", "out_excess"]


def stand_in_deck(folder, **changes):
    """benches/tmc.sp on the stand-in cells, with the clean case's settings and these changes."""
    with open(os.path.join(ROOT, "benches", "tmc.sp")) as handle:
        lines = handle.read().splitlines()
    lines.insert(1, f".include {STAND_IN}")
    end = max(n for n, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = [f".param {name} = {value!r}" for name, value in dict(CLEAN, **changes).items()]
    path = folder / "tmc_stand_in_bench.sp"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def printed(deck):
    """Every figure and the whole log of a plain ngspice run of deck."""
    return output(deck, ROOT)


def hand(**changes):
    """The bench's figures worked out from the settings."""
    case = dict(CLEAN, **changes)
    tau = case["place_unit"]
    t_units = case["t"] / tau
    return {"t_units": t_units, "count_excess": case["captured"] - round(t_units),
            "out_excess": (case["sae_after"] - case["t"] - 2 * case["captured"] * tau) / tau}


def test_stand_in_gives_the_planted_figures(tmp_path):
    found = run(stand_in_deck(tmp_path), "tmc", ROOT, ALL)
    assert found["capture_count"] == 3
    assert found["t_ps"] == pytest.approx(265, abs=0.01)
    assert found["tau_ps"] == pytest.approx(80, abs=0.01)
    assert found["tau_chain_ps"] == pytest.approx(70, abs=0.01)
    assert found["tau_back_ps"] == pytest.approx(75, abs=0.01)
    assert found["out_ps"] == pytest.approx(985, abs=0.01)
    assert found["t_units"] == pytest.approx(hand()["t_units"], abs=1e-4)
    assert found["count_excess"] == hand()["count_excess"] == 0
    assert found["out_excess"] == pytest.approx(hand()["out_excess"], abs=1e-4)


@pytest.mark.parametrize("captured, planted", [(4, 1), (2, -1)])
def test_one_capture_more_or_less_falls_outside_the_count_row(tmp_path, captured, planted):
    found = run(stand_in_deck(tmp_path, captured=captured), "tmc", ROOT, ["count_excess"])
    low, high = limits("tmc_count")
    assert found["count_excess"] == hand(captured=captured)["count_excess"] == planted
    assert not low <= found["count_excess"] <= high


@pytest.mark.parametrize("side", ["under", "over"])
def test_output_just_past_a_limit_falls_outside_the_output_row(tmp_path, side):
    low, high = limits("tmc_output")
    excess = low - 0.05 if side == "under" else high + 0.05
    sae_after = CLEAN["t"] + (2 * CLEAN["captured"] + excess) * CLEAN["place_unit"]
    found = run(stand_in_deck(tmp_path, sae_after=sae_after), "tmc", ROOT, ["out_excess"])
    assert found["out_excess"] == pytest.approx(hand(sae_after=sae_after)["out_excess"], abs=1e-3)
    assert found["out_excess"] == pytest.approx(excess, abs=1e-3)
    assert not low <= found["out_excess"] <= high


def test_undecided_capture_node_gives_no_count(tmp_path):
    deck = stand_in_deck(tmp_path, undecided=2)
    found, log = printed(deck)
    assert "capture node a2 undecided" in log
    assert not {"capture_count", "count_excess", "out_excess"} & set(found)
    assert found["tau_ps"] == pytest.approx(80, abs=0.01)
    with pytest.raises(MeasureError, match="printed no count_excess"):
        run(deck, "tmc", ROOT, ["count_excess"])


def test_unit_in_the_wrong_order_gives_no_tau(tmp_path):
    deck = stand_in_deck(tmp_path, place_unit=-20e-12)
    found, log = printed(deck)
    assert "no tau_ps: r10 fell before r2" in log
    assert not {"tau_ps", "t_units", "count_excess", "out_excess"} & set(found)
    assert found["capture_count"] == 3
    with pytest.raises(MeasureError, match="printed no tau_ps"):
        run(deck, "tmc", ROOT, ["tau_ps"])


# SAE never rises within the 4 ns run, or A10 of the free copy never falls
@pytest.mark.parametrize("changes, lost", [({"sae_after": 10e-9}, {"out_ps", "out_excess"}),
                                           ({"place_unit": 400e-12}, {"tau_ps", "t_units", "count_excess",
                                                                      "out_excess"})])
def test_failed_measure_leaves_its_figures_unprinted(tmp_path, changes, lost):
    deck = stand_in_deck(tmp_path, **changes)
    found, log = printed(deck)
    assert "failed!" in log
    assert not lost & set(found)
    assert found["capture_count"] == 3
    with pytest.raises(MeasureError):
        run(deck, "tmc", ROOT, sorted(lost))
