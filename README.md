# Eritrack

Eritrack is a Python library of SG13G2 1.2 V layout primitives and an array compiler for SRAM sense-enable timing. Every primitive is one Python description that yields both its SPICE subcircuit and its GDS, so schematic and layout cannot drift apart. The first product is a 16-word by 16-bit SRAM macro timed by a digitized cascade replica bitline (DCCRBD) with a timing multiplier, beside a conventional replica column on the same array.

This release holds the compiler core (cell description, transistor generator, netlister, GDS writer, tiler), the 6T bitcell, the replica and dummy cells, the precharge, and 16-row data and CONV replica columns in three sizes, among them the weak-read cell that the read timing study picked, with the 8-row half replica lines of the DCCRBD. It also holds the latch sense amplifier with its guard ring, offset bench and guard-ring check, the level-sense inverter with and without its reset, the guard-ring generator, the logic gates and latch on one row height, the TMC delay unit with a 12-unit TMC and its bench, and the generator of the read word-line level with its bench. For the second round of the study it holds replica cells in fingers around shared bitline contacts, tied to VSS or to a foot line, the replica-line precharge, the foot driver, the CONV and half replica lines built from them, and the buffered level sense, with the benches of their current ratio, sag, charge and trip, and the deck of the line-started CONV and DCCRBD timers with the stages after the sense enable. The cells and their sizes are given in the cell datasheet (`doc/cells.rst`), the sense amplifier and level-sense datasheet (`doc/sense_amp.rst`), the logic cells and TMC datasheet (`doc/logic.rst`) and the read-level generator datasheet (`doc/read_level.rst`), the study in the read timing study (`doc/timing_study.rst`), and the open items in `signoff/pending`.

## 1. Commands

The project runs from the repository root. `make` installs the Python packages of `requirements.txt` when one of them is missing.

| Command | What it does |
|---|---|
| `make` | the main job: installs missing Python packages, then writes `build/gds/CELL.gds` and `build/spice/CELL.spice` for every cell |
| `make test` | passes the tests: pytest, then the sign-off, which must end in SIGNOFF PASS or SIGNOFF OPEN |

`python3 -m eritrack list` names the cells, and `python3 -m eritrack build CELL` writes one of them. `benches/study/run_study.sh BENCH` runs a study deck at the seven corners through `signoff sim`, and `benches/study/summary.py` sums up its runs. `benches/study/line_parts.py` prints the charge of each replica line by parts at tt. `benches/study/timer_summary.py` sums up the timer runs per corner at one start-depth trim, and `benches/study/preview_cut.py CORNER LEVEL` runs the timers on a copy with three replica cells a half.

## 2. Sign-off

The project needs the sign-off command `signoff` on the PATH, with Magic, Netgen, KLayout and ngspice, and the SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `signoff run signoff/eritrack.toml` judges DRC, LVS, extraction and the specification rows. Only a last line of SIGNOFF PASS is signed off. While rows of `signoff/pending` are open, the verdict is SIGNOFF OPEN. The specification is `signoff/eritrack.limits.toml`, an unchanged copy of the locked file.

## 3. Repository

The repository is laid out as follows.

| Path | Content |
|---|---|
| eritrack/ | tech (layers and rules), cell, mos (transistor generator), netlist, gds, tiler, measure and bench (figures of extracted netlists and study decks), charge (line charge by hand from an extracted netlist), timing (hand formulas of the study), study (figures of study runs), catalog, command line |
| eritrack/primitives/ | bitcell, replica cells and dummy cell; precharge and replica-line precharge; foot driver; sense amplifier; level-sense inverters; guard ring; logic gates, latch and their row wiring; TMC unit and TMC; read-level generator |
| eritrack/checks/ | guard-ring check of the sense amplifier's layout and extracted netlist |
| eritrack/blocks/ | data column, CONV replica column and the replica lines of the second round |
| benches/ | ngspice decks: the write-margin, read-disturb, offset, sense-amplifier delay and input, TMC and read-level benches of the sign-off, the read-current study, the read timing study (benches/study) and the run-cost stand-in (benches/cost) |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests; tests/cases holds own inputs, tests/fixtures files from elsewhere, tests/faults planted faults |
| doc/ | cell datasheet, sense amplifier and level-sense datasheet, logic cells and TMC datasheet, read-level generator datasheet, read timing study, design review table |
| .ci/run | CI: installs the Python packages, runs `make` and `make test`, prints the pending list |

## 4. Packages

Every Python package the project imports (gdstk, numpy, scipy, sympy, klayout, pytest) was served by the registry, so nothing stands in for a missing one.
