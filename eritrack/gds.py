# ============================================================================
# gds.py    GDS writer on gdstk
# ============================================================================
"""Writes a cell and its subcells to GDS.

Pin shapes and labels are written in the top cell only.  Subcells are
written without labels, so that a flattened layout has each port name once.
"""

import math

import gdstk

from . import tech
from .cell import CellError

UNIT, PRECISION = 1e-6, 1e-9


def _shapes(cell, target):
    for layer, boxes in cell.shapes.items():
        number, datatype = tech.LAYERS[layer]
        for x0, y0, x1, y1 in boxes:
            target.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                       layer=number, datatype=datatype))
    number, datatype = tech.LAYERS["prBoundary"]
    target.add(gdstk.rectangle((0, 0), (cell.width / 1000, cell.height / 1000), layer=number, datatype=datatype))


def _labels(cell, target):
    for pin in cell.pins:
        x0, y0, x1, y1 = pin.rect
        number, datatype = tech.LAYERS[pin.layer + ".pin"]
        target.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        number, datatype = tech.LAYERS[pin.layer + ".txt"]
        target.add(gdstk.Label(pin.net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=datatype))


def library(cell):
    cell.validate()
    made = {}
    for one in cell.subcells() + [cell]:
        if one.name in made:
            raise CellError(f"two different cells are named {one.name}")
        target = gdstk.Cell(one.name)
        _shapes(one, target)
        for instance in one.instances:
            # a flip about y is a reflection about x turned half a turn
            x = instance.x + (instance.cell.width if instance.flip else 0)
            y = instance.y + (instance.cell.height if instance.mirror else 0)
            target.add(gdstk.Reference(made[instance.cell.name], origin=(x / 1000, y / 1000),
                                       rotation=math.pi if instance.flip else 0,
                                       x_reflection=instance.mirror != instance.flip))
        made[one.name] = target
    _labels(cell, made[cell.name])
    lib = gdstk.Library(unit=UNIT, precision=PRECISION)
    for target in made.values():
        lib.add(target)
    return lib


def write(cell, path):
    library(cell).write_gds(path)
