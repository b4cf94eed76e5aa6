# ============================================================================
# netlist.py    hierarchical SPICE writer
# ============================================================================
"""Writes one .subckt per cell, leaves first, with the kit's MOSFET subcircuits.

An instance of a project subcircuit is never written with m=; a repeated
instance is written as repeated lines.
"""

from .cell import CellError


def microns(nm):
    return f"{nm / 1000:g}u"


def subckt(cell):
    cell.validate()
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        device.check()
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={microns(device.w)} l={microns(device.l)} ng={device.fingers}")
    for instance in cell.instances:
        nets = [instance.nets[port] for port in instance.cell.ports]
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def write(cell, path=None):
    """The netlist of a cell and every cell below it; written to path when given."""
    names = {}
    for one in cell.subcells() + [cell]:
        if one.name in names and names[one.name] is not one:
            raise CellError(f"two different cells are named {one.name}")
        names[one.name] = one
    text = "\n\n".join([f"* {cell.name}: written by eritrack.netlist from the cell description"]
                       + [subckt(one) for one in names.values()]) + "\n"
    if path:
        with open(path, "w") as handle:
            handle.write(text)
    return text
