# ============================================================================
# sa_under_column.py    two sense amplifiers under two columns, for DRC
# ============================================================================
"""python3 benches/layout/sa_under_column.py, then
signoff run build/abut/abut.toml --only drc"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from eritrack import gds, netlist                      # noqa: E402
from eritrack.catalog import CELLS                     # noqa: E402
from eritrack.cell import Cell, Instance, Pin          # noqa: E402

SHARED = ("SAE", "VDD", "VSS", "PRE_B")


def block():
    amplifier, column = CELLS["sense_amp"](), CELLS["column16_wr"]()
    top = Cell("sa_under_column", [], width=2 * amplifier.width, height=amplifier.height + column.height)
    for k in range(2):
        for cell, y, prefix in ((amplifier, 0, "SA"), (column, amplifier.height, "COL")):
            nets = {port: port if port in SHARED or port.startswith("WL") else f"{port}_{k}" for port in cell.ports}
            top.add(Instance(f"{prefix}{k}", cell, k * amplifier.width, y, nets=nets))

    # one label a net, on the first pin that carries it
    for instance in top.instances:
        for pin in instance.cell.pins:
            net = instance.nets[pin.net]
            if net not in top.ports:
                top.ports.append(net)
                top.pins.append(Pin(net, pin.layer, instance.place(pin.rect)))
    return top


if __name__ == "__main__":
    os.makedirs("build/abut", exist_ok=True)
    cell = block()
    gds.write(cell, "build/abut/sa_under_column.gds")
    netlist.write(cell, "build/abut/sa_under_column.spice")
    with open("build/abut/abut.toml", "w") as handle:
        handle.write('include = "signoff/eritrack.limits.toml"\n[library]\ncells = ["sa_under_column"]\n'
                     'layout = "build/abut/{cell}.gds"\nschematic = "build/abut/{cell}.spice"\n')
    print(f"{cell.name}: {cell.width / 1000:g} x {cell.height / 1000:g} um")
