# ============================================================================
# cell.py    one description of a cell, for netlist and layout
# ============================================================================
"""The Cell: ports, devices, instances, shapes, pins and pitch size.

Coordinates are integer nanometres on the 5 nm grid.  A rectangle is
(x0, y0, x1, y1) with x0 < x1 and y0 < y1.
"""

from dataclasses import dataclass, field

from . import tech


class CellError(ValueError):
    """A description that cannot be built or written."""


@dataclass
class Device:
    name: str
    kind: str                   # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    w: int                      # total width, nm
    l: int                      # channel length, nm
    fingers: int = 1

    @property
    def model(self):
        return tech.DEVICE_MODEL[self.kind]

    def check(self):
        if self.kind not in tech.DEVICE_MODEL:
            raise CellError(f"device {self.name}: unknown kind '{self.kind}'")
        if self.fingers < 1 or int(self.fingers) != self.fingers:
            raise CellError(f"device {self.name}: fingers must be a whole number of at least 1")
        if self.w / self.fingers < tech.W_MIN:
            raise CellError(f"device {self.name}: W of {self.w / self.fingers:g} nm a finger is under the kit's "
                            f"minimum of {tech.W_MIN} nm")
        if self.l < tech.L_MIN:
            raise CellError(f"device {self.name}: L of {self.l} nm is under the kit's minimum of {tech.L_MIN} nm")
        for name, value in (("W", self.w), ("L", self.l)):
            if not tech.on_grid(value):
                raise CellError(f"device {self.name}: {name} of {value} nm is off the {tech.GRID} nm grid")


@dataclass
class Pin:
    net: str
    layer: str                  # Metal1, Metal2 or Metal3
    rect: tuple


@dataclass
class Instance:
    name: str
    cell: "Cell"
    x: int
    y: int
    mirror: bool = False        # mirrored about x, then moved up by the cell height
    nets: dict = field(default_factory=dict)
    flip: bool = False          # mirrored about y, then moved right by the cell width

    def transform(self, x, y):
        if self.flip:
            x = self.cell.width - x
        if self.mirror:
            return self.x + x, self.y + self.cell.height - y
        return self.x + x, self.y + y

    def place(self, rect):
        x0, y0 = self.transform(rect[0], rect[1])
        x1, y1 = self.transform(rect[2], rect[3])
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


@dataclass
class Cell:
    name: str
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    width: int = 0
    height: int = 0
    doc: str = ""
    feedthrough: tuple = ()     # ports that only pass through on metal

    def transposed(self, name=None):
        """The same cell mirrored about the diagonal, x and y exchanged."""
        cell = Cell(name or self.name, list(self.ports), list(self.devices), [], {}, [], self.height, self.width,
                    self.doc, self.feedthrough)
        if self.instances:
            raise CellError(f"{self.name}: only a flat cell can be transposed")
        for layer, boxes in self.shapes.items():
            cell.shapes[layer] = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
        for pin in self.pins:
            x0, y0, x1, y1 = pin.rect
            cell.pins.append(Pin(pin.net, pin.layer, (y0, x0, y1, x1)))
        return cell

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        if layer not in tech.LAYERS:
            raise CellError(f"{self.name}: unknown layer '{layer}'")
        box = tuple(int(round(v)) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        if not all(tech.on_grid(v) for v in box):
            raise CellError(f"{self.name}: {layer} shape {box} is off the {tech.GRID} nm grid")
        if box[0] == box[2] or box[1] == box[3]:
            raise CellError(f"{self.name}: {layer} shape {box} has no area")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def pin(self, net, layer, x0, y0, x1, y1, draw=True):
        """A labelled pin; draw=False labels metal that a subcell already holds."""
        if layer not in tech.METALS:
            raise CellError(f"{self.name}: pin {net} must be on metal, not {layer}")
        box = self.rect(layer, x0, y0, x1, y1) if draw else (x0, y0, x1, y1)
        self.pins.append(Pin(net, layer, box))
        return box

    def device(self, device):
        device.check()
        if any(one.name == device.name for one in self.devices):
            raise CellError(f"{self.name}: two devices named {device.name}")
        self.devices.append(device)
        return device

    def add(self, instance):
        if any(one.name == instance.name for one in self.instances):
            raise CellError(f"{self.name}: two instances named {instance.name}")
        self.instances.append(instance)
        return instance

    # ------------------------------------------------------------------------
    # Queries
    # ------------------------------------------------------------------------
    def subcells(self):
        """Every cell below this one, each once, leaves first."""
        order, seen = [], set()

        def visit(cell):
            for instance in cell.instances:
                if instance.cell.name not in seen:
                    visit(instance.cell)
                    seen.add(instance.cell.name)
                    order.append(instance.cell)

        visit(self)
        return order

    def validate(self):
        if not self.name or not self.name.isidentifier():
            raise CellError(f"cell name '{self.name}' is not a plain identifier")
        if not self.ports:
            raise CellError(f"{self.name}: no ports")
        if len(set(self.ports)) != len(self.ports):
            raise CellError(f"{self.name}: a port is listed twice")
        if self.width <= 0 or self.height <= 0:
            raise CellError(f"{self.name}: no size")
        if not self.devices and not self.instances and set(self.ports) - set(self.feedthrough):
            raise CellError(f"{self.name}: neither devices nor instances")
        used = {net for one in self.devices for net in (one.drain, one.gate, one.source, one.bulk)}
        for instance in self.instances:
            missing = [port for port in instance.cell.ports if port not in instance.nets]
            if missing:
                raise CellError(f"{self.name}: instance {instance.name} leaves {', '.join(missing)} unconnected")
            used |= set(instance.nets.values())
        for port in self.ports:
            if port not in used and port not in self.feedthrough:
                raise CellError(f"{self.name}: port {port} reaches no device or instance")
        for pin in self.pins:
            if pin.net not in self.ports:
                raise CellError(f"{self.name}: pin label {pin.net} is not a port")
        labelled = {pin.net for pin in self.pins}
        for port in self.ports:
            if port not in labelled:
                raise CellError(f"{self.name}: port {port} has no pin on metal")
        return self
