# ============================================================================
# test_read_level.py    read-level generator against the study's netlist
# ============================================================================

import os
import re

import pytest

from eritrack import netlist
from eritrack.bench import run
from eritrack.measure import MeasureError
from eritrack.primitives.read_level import PARTS, TRIMMED, read_level

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUDY = os.path.join(ROOT, "benches", "study", "read_level_parts.sp")
BENCH = os.path.join(ROOT, "benches", "read_level.sp")
CASES = os.path.join(ROOT, "tests", "cases")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class PartsError(ValueError):
    """A parts file that cannot be compared."""


@pytest.fixture(scope="module")
def cell():
    return read_level()


# ----------------------------------------------------------------------------
# Study netlist and its comparison
# ----------------------------------------------------------------------------

def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise PartsError(f"size {text!r} is not in microns")
    return round(float(match.group(1)) * 1000)


def study_devices(path):
    """name -> (kind, drain, gate, source, bulk, W, L) of the study's read_level, sizes in nm."""
    if not os.path.isfile(path):
        raise PartsError(f"{path}: no parts file")
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    found = re.search(r"^\.subckt read_level .*?^\.ends", text, re.M | re.S)
    if not found:
        raise PartsError(f"{path}: no read_level subcircuit")
    devices = {}
    for line in found.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if len(words) < 8 or words[5] not in MODELS or not {"w", "l"} <= set(values):
            raise PartsError(f"{path}: device line not understood: {line.strip()}")
        devices[words[0][1:]] = (MODELS[words[5]], *words[1:5], microns(values["w"]), microns(values["l"]))
    if not devices:
        raise PartsError(f"{path}: read_level holds no device")
    return devices


def differences(study, cell):
    """What the drawn cell does not carry of the study's devices; fingers are grouped by name."""
    groups = {}
    for device in cell.devices:
        groups.setdefault(device.name.rsplit("_", 1)[0], []).append(device)
    problems = [f"{name} is missing" for name in study if name not in groups]
    problems += [f"{name} is not in the study" for name in groups if name not in study]
    for name, fingers in groups.items():
        if name not in study:
            continue
        kind, drain, gate, source, bulk, w, l = study[name]
        expected = PARTS[name].w if name in TRIMMED and TRIMMED[name] == w else w
        if {one.kind for one in fingers} != {kind}:
            problems.append(f"{name} is not {kind}")
        if any(one.gate != gate or {one.drain, one.source} != {drain, source} or one.bulk != bulk for one in fingers):
            problems.append(f"{name} is not wired as {drain} {gate} {source} {bulk}")
        if {one.l for one in fingers} != {l}:
            problems.append(f"{name} has L {sorted({one.l for one in fingers})}, not {l}")
        if len({one.w for one in fingers}) != 1 or sum(one.w for one in fingers) != expected:
            problems.append(f"{name} has fingers {[one.w for one in fingers]}, not {expected} in all")
    return problems


def test_cell_carries_the_study_devices(cell):
    study = study_devices(STUDY)
    assert len(study) == 37
    assert differences(study, cell) == []


def test_trims_are_widths_only_and_recorded(cell):
    study = study_devices(STUDY)
    for name, width in TRIMMED.items():
        assert study[name][5] == width and PARTS[name].w != width and PARTS[name].l == study[name][6]
    untouched = [name for name in study if name not in TRIMMED]
    assert all(PARTS[name].w == study[name][5] for name in untouched)


def test_changed_study_shows_up(cell):
    problems = differences(study_devices(os.path.join(CASES, "read_level_parts_resized.sp")), cell)
    assert "ACCESS1 has L [800], not 900" in problems
    assert "DECAP1 is not in the study" in problems


@pytest.mark.parametrize("name", ["nowhere.sp", "read_level_parts_garbled.sp", "read_level_parts_other.sp"])
def test_missing_or_garbled_parts_fail(name):
    with pytest.raises(PartsError):
        study_devices(os.path.join(CASES, name))


def test_size_without_unit_fails():
    with pytest.raises(PartsError):
        microns("0.2")


# ----------------------------------------------------------------------------
# Netlist, ports and pins
# ----------------------------------------------------------------------------

def test_netlist_has_no_multiplier(cell):
    text = netlist.write(cell)
    assert " m=" not in text
    assert text.count("sg13_lv_") == len(cell.devices) == sum(part.fingers for part in PARTS.values())


def test_ports_have_pins_at_the_edges(cell):
    assert cell.ports == ["RL", "READ", "VDD", "VSS"]
    pins = {pin.net: pin for pin in cell.pins}
    assert len(pins) == len(cell.pins) == 4
    assert pins["VSS"].layer == "Metal1" and pins["VSS"].rect[:3] == (0, 0, cell.width)
    assert pins["VDD"].layer == "Metal1" and pins["VDD"].rect[0] == 0
    assert pins["VDD"].rect[2:] == (cell.width, cell.height)
    assert pins["RL"].layer == pins["READ"].layer == "Metal3"
    assert pins["RL"].rect[0] == 0 and pins["READ"].rect[2] == cell.width


def test_cell_is_compact(cell):
    assert cell.width * cell.height < 1500e6


# ----------------------------------------------------------------------------
# Figures of the bench, on a drawn rail
# ----------------------------------------------------------------------------
# The rail sits at 550 mV before the read at 1 ns; every case gives its
# excursions as (time after the edge in ps, mV off the level).

def rail_figures(tmp_path, points, bench=BENCH):
    with open(bench) as handle:
        found = re.search(r"^\.control$.*?^\.endc$", handle.read(), re.M | re.S)
    if not found:
        raise MeasureError(f"{bench}: no control block")
    wave = ["0 0.55", "1n 0.55"] + [f"{1e-9 + t * 1e-12:.6g} {0.55 + mv / 1000:.6g}" for t, mv in points]
    with open(os.path.join(CASES, "read_level_rail.sp")) as handle:
        text = handle.read().replace("RAIL_POINTS", " ".join(wave))
    deck = tmp_path / "rail.sp"
    deck.write_text(text.replace("\n.end", "\n" + found.group(0) + "\n.end"))
    return run(str(deck), "CELL", ROOT, ["rl_level_mv", "rl_droop_mv", "rl_over_mv", "settle_ps"])


def test_rail_back_just_inside_the_limit(tmp_path):
    found = rail_figures(tmp_path, [(50, -6), (250, -3), (298, -2.01), (300, -1.5)])
    assert found["rl_level_mv"] == pytest.approx(550, abs=0.01)
    assert found["rl_droop_mv"] == pytest.approx(6, abs=0.01)
    assert 290 < found["settle_ps"] <= 300


def test_rail_back_just_past_the_limit(tmp_path):
    found = rail_figures(tmp_path, [(50, -6), (250, -3), (302, -2.01), (304, -1.5)])
    assert 300 < found["settle_ps"] < 305


def test_rail_that_never_returns_reads_the_whole_read(tmp_path):
    found = rail_figures(tmp_path, [(50, -6), (300, -3)])
    assert found["settle_ps"] == 1500


def test_rail_that_stays_inside_reads_zero(tmp_path):
    found = rail_figures(tmp_path, [(50, -1.5), (200, 1.5), (400, 0)])
    assert found["settle_ps"] == 0
    assert found["rl_over_mv"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("points, back", [([(50, -10), (200, 0), (600, 0), (650, 3), (700, 0)], 666.7),
                                          ([(50, 3), (100, 0), (500, 0), (650, -10), (700, 0)], 690)])
def test_later_excursion_counts_in_either_order(tmp_path, points, back):
    found = rail_figures(tmp_path, points)
    assert found["rl_droop_mv"] == pytest.approx(10, abs=0.01)
    assert found["rl_over_mv"] == pytest.approx(3, abs=0.01)
    assert found["settle_ps"] == pytest.approx(back, abs=2)


def test_bench_without_its_control_block_fails(tmp_path):
    with pytest.raises(MeasureError):
        rail_figures(tmp_path, [(50, -6)], os.path.join(CASES, "broken.sp"))
