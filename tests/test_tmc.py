# ============================================================================
# test_tmc.py    TMC unit, multiplier and their compiler limits
# ============================================================================

import os
import subprocess

import pytest

from eritrack import netlist
from eritrack.bench import figures
from eritrack.cell import CellError
from eritrack.measure import MeasureError
from eritrack.primitives.tmc import N_MAX, tmc, tmc_unit
from eritrack.timing import effort_delay, tmc_unit_by_hand

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FO1 = 26e-12                    # FO1 inverter of 0.3/0.6 um at tt (plan, timing budget)


def units_of(cell):
    return [instance for instance in cell.instances if instance.cell.name == "tmc_unit"]


def bench(*options):
    """Figures of benches/tmc.sp at tt through signoff sim."""
    out = os.path.join(ROOT, "build", "test_tmc", "_".join(options) or "extracted")
    result = subprocess.run(["signoff", "sim", "signoff/eritrack.toml", "tmc", "--corner", "tt", "--out", out,
                             *options], cwd=ROOT, capture_output=True, text=True, timeout=600)
    log = os.path.join(out, "spec", "tmc", "tt", "run.log")
    if result.returncode or not os.path.isfile(log):
        raise MeasureError(f"signoff sim failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    with open(log) as handle:
        return figures(handle.read())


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
    assert -1 <= extracted["count_excess"] <= 1
    assert 1.5 <= extracted["out_excess"] <= 5


def test_schematic_against_extracted():
    drawn = bench("--schematic")
    print(f"tau {drawn['tau_ps']:.1f} ps on the schematic")
    assert drawn["capture_count"] >= 4 and -1 <= drawn["count_excess"] <= 1 and 1.5 <= drawn["out_excess"] <= 5
