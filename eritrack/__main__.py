# ============================================================================
# __main__.py    command line: build every signed-off cell
# ============================================================================
"""python3 -m eritrack build [CELL ...] writes build/gds and build/spice."""

import argparse
import os
import sys

from . import gds, netlist
from .catalog import CELLS
from .cell import CellError


def build(names, out):
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    for name in names:
        cell = CELLS[name]()
        gds.write(cell, os.path.join(out, "gds", f"{name}.gds"))
        netlist.write(cell, os.path.join(out, "spice", f"{name}.spice"))
        print(f"{name:24s} {cell.width / 1000:7.3f} x {cell.height / 1000:7.3f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eritrack")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="write the GDS and SPICE of the cells")
    making.add_argument("cells", nargs="*", help="default: every cell of the catalogue")
    making.add_argument("--out", default="build")
    commands.add_parser("list", help="name every cell of the catalogue")
    args = parser.parse_args(argv)
    if args.command == "list":
        print("\n".join(CELLS))
        return 0
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no cell named {', '.join(unknown)}")
    try:
        build(args.cells or list(CELLS), args.out)
    except CellError as error:
        print(f"eritrack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
