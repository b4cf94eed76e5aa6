# ============================================================================
# make_stand_in.py    read-path sized netlist for ngspice timing
# ============================================================================
"""Writes stand_in.sp for an array of bitcell_long into a run folder.

Every cell of the read row holds Q = 0, so each BL discharges.  The other
rows hold Q = VDD, which puts their leakage on BLB, against the read.
"""

import argparse
import os
import shutil
import sys

# repository root, eritrack is not installed
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from eritrack import netlist
from eritrack.primitives.bitcell import LONG, bitcell

HERE = os.path.dirname(os.path.abspath(__file__))
NGSPICE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
VDD = 1.2


def deck(columns, rows, stop, step, corner, seed, load):
    word_lines = [f"Vhold{row} WL{row} 0 0" for row in range(1, rows)]
    array, initial = [], []
    for row in range(rows):
        for column in range(columns):
            instance = f"row{row}_column{column}"
            array.append(f"X{instance} BL{column} BLB{column} WL{row} VDD VSS bitcell_long")
            q = 0 if row == 0 else VDD
            initial.append(f".ic v(x{instance}.q)={q:g} v(x{instance}.qb)={VDD - q:g}")
    array += [f"Cload_{line}{column} {line}{column} VSS {load}" for column in range(columns) for line in ("BL", "BLB")]
    initial += [f".ic v(BL{column})={VDD:g} v(BLB{column})={VDD:g}" for column in range(columns)]
    initial.append(f".ic v(VDD)={VDD:g} " + " ".join(f"v(WL{row})=0" for row in range(rows)))
    with open(os.path.join(HERE, "stand_in.sp")) as handle:
        template = handle.read()
    return template.format(
        models=os.path.join(NGSPICE, "models", "cornerMOSlv.lib"), corner=corner, seed=seed,
        bitcell=netlist.write(bitcell("bitcell_long", LONG)).strip(),
        word_lines="\n".join(word_lines), array="\n".join(array), initial="\n".join(initial),
        saved="v(WL0) v(BL0) v(BLB0) v(xrow0_column0.q)", step=step, stop=stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder, created if missing")
    parser.add_argument("--columns", type=int, default=10)
    parser.add_argument("--rows", type=int, default=16)
    parser.add_argument("--stop", default="1.3n")
    parser.add_argument("--step", default="20p", help="step limit, also the print step")
    parser.add_argument("--corner", default="mos_tt", choices=["mos_tt", "mos_tt_mismatch"])
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--load", default="10f", help="wire load on each bitline")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    shutil.copy(os.path.join(NGSPICE, ".spiceinit"), args.folder)
    path = os.path.join(args.folder, "stand_in.sp")
    with open(path, "w") as handle:
        handle.write(deck(args.columns, args.rows, args.stop, args.step, args.corner, args.seed, args.load))
    print(f"{path}: {args.columns * args.rows * 6} devices")


if __name__ == "__main__":
    main()
