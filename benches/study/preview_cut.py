#!/usr/bin/env python3
# ============================================================================
# preview_cut.py    timers with three replica cells a half
# ============================================================================
"""preview_cut.py CORNER LEVEL [signoff sim options]

Builds the cells that timers_line.sp needs into build/preview, with
rbl_half_wr_f2 drawn with three replica cells in place of six (the copy of
the replica_count_cut fault), writes build/preview/preview.toml and runs
the deck on that copy into build/study_runs/timers_line_cut/CORNER.
"""

import os
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, ROOT)

from eritrack import gds, netlist                      # noqa: E402
from eritrack.blocks.column import replica_line         # noqa: E402
from eritrack.catalog import CELLS                      # noqa: E402
from eritrack.primitives.bitcell import WEAK_READ       # noqa: E402

OUT = os.path.join(ROOT, "build", "preview")
USED = ["inv_x1", "inv_x2", "inv_x4", "inv_x8", "nand2_x1", "nand3_x1", "nand2_sense", "inv_tmc",
        "tmc_unit", "tmc", "column16_wr", "sense_amp", "level_sense_buffered", "level_sense_buffered_reset",
        "column16_conv_wr_f2", "column16_conv_wr_f3", "column16_conv_wr_foot2", "column16_conv_wr_foot3",
        "rbl_half_wr_f2", "rbl_half_wr_f3", "rbl_half_wr_foot2", "rbl_half_wr_foot3"]


def cut_half():
    """The half line of the catalogue with three replica cells, under its own name."""
    return replica_line("rbl_half_wr_f2", WEAK_READ, 3, 2, 8, precharge_width=2000)


def build():
    for folder in ("gds", "spice"):
        os.makedirs(os.path.join(OUT, folder), exist_ok=True)
    for name in USED:
        cell = cut_half() if name == "rbl_half_wr_f2" else CELLS[name]()
        gds.write(cell, os.path.join(OUT, "gds", f"{name}.gds"))
        netlist.write(cell, os.path.join(OUT, "spice", f"{name}.spice"))


def config():
    with open(os.path.join(ROOT, "signoff", "eritrack.toml"), "rb") as handle:
        bench = next(entry for entry in tomllib.load(handle)["bench"] if entry["name"] == "timers_line")
    path = os.path.join(OUT, "preview.toml")
    cells = ", ".join(f'"{name}"' for name in USED)
    with open(path, "w") as handle:
        handle.write(f'include = "signoff/eritrack.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                     f'layout = "build/preview/gds/{{cell}}.gds"\nschematic = "build/preview/spice/{{cell}}.spice"\n\n'
                     f'[[bench]]\nname = "timers_line"\ndeck = "{bench["deck"]}"\n')
    return os.path.relpath(path, ROOT)


def main():
    if len(sys.argv) < 3:
        print(__doc__)
        return 2
    corner, level = sys.argv[1], sys.argv[2]
    build()
    command = ["signoff", "sim", config(), "timers_line", "--corner", corner, "--at", f"level={level}",
               "--out", os.path.join("build", "study_runs", "timers_line_cut", corner)] + sys.argv[3:]
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
