# ============================================================================
# tiler.py    places cells on the pitch grid by abutment
# ============================================================================
"""Places cells on a grid and joins their nets through touching pins.

Two pins on the same metal that share an edge or overlap are one net, and
they must carry the same port name.  A pin that touches a pin of another
name is a short, and the tiler refuses it.
"""

from .cell import Cell, CellError, Instance


def touching(a, b):
    """Closed rectangles that share at least a segment (a lone corner does not count)."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def overlapping(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


class Tiler:
    def __init__(self, name, pitch_x, pitch_y):
        if pitch_x <= 0 or pitch_y <= 0:
            raise CellError(f"{name}: the pitch must be positive")
        self.name, self.pitch_x, self.pitch_y = name, pitch_x, pitch_y
        self.placed = []

    def place(self, cell, x, y, mirror=False, name=None):
        """Place cell with its lower left corner at (x, y) in nm."""
        if not isinstance(cell, Cell):
            raise CellError(f"{self.name}: only a Cell can be placed, not {type(cell).__name__}")
        cell.validate()
        name = name or f"I{len(self.placed)}"
        if x % self.pitch_x or y % self.pitch_y:
            raise CellError(f"{self.name}: {name} ({cell.name}) at ({x}, {y}) nm is off the "
                            f"{self.pitch_x} x {self.pitch_y} nm pitch grid")
        if cell.width % self.pitch_x:
            raise CellError(f"{self.name}: {cell.name} is {cell.width} nm wide, not a whole number of "
                            f"{self.pitch_x} nm columns")
        instance = Instance(name, cell, x, y, mirror)
        box = (x, y, x + cell.width, y + cell.height)
        for other in self.placed:
            if overlapping(box, (other.x, other.y, other.x + other.cell.width, other.y + other.cell.height)):
                raise CellError(f"{self.name}: {name} ({cell.name}) overlaps {other.name} ({other.cell.name})")
        if any(other.name == name for other in self.placed):
            raise CellError(f"{self.name}: two instances named {name}")
        self.placed.append(instance)
        return instance

    def pins(self):
        """Every placed pin as (instance, port, layer, rectangle in the tile)."""
        return [(instance, pin.net, pin.layer, instance.place(pin.rect))
                for instance in self.placed for pin in instance.cell.pins]

    def nets(self, names=None):
        """Join touching pins; returns {(instance name, port): net name}."""
        names = names or {}
        pins = self.pins()
        parent = {(one.name, port): (one.name, port) for one in self.placed for port in one.cell.ports}

        def root(key):
            while parent[key] != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        for n, (a, port_a, layer_a, box_a) in enumerate(pins):
            for b, port_b, layer_b, box_b in pins[n + 1:]:
                if a is b or layer_a != layer_b or not touching(box_a, box_b):
                    continue
                if port_a != port_b:
                    raise CellError(f"{self.name}: pin {port_a} of {a.name} ({a.cell.name}) touches pin {port_b} "
                                    f"of {b.name} ({b.cell.name}) on {layer_a}")
                parent[root((a.name, port_a))] = root((b.name, port_b))

        for key in names:
            if key not in parent:
                raise CellError(f"{self.name}: no port {key[1]} on an instance {key[0]}")
        groups = {}
        for key in parent:
            groups.setdefault(root(key), []).append(key)
        chosen = {}
        for group_root, members in groups.items():
            given = sorted({names[key] for key in members if key in names})
            if len(given) > 1:
                raise CellError(f"{self.name}: nets {given[0]} and {given[1]} are joined by abutment")
            chosen[group_root] = given[0] if given else None
        used = [net for net in chosen.values() if net]
        if len(used) != len(set(used)):
            twice = sorted({net for net in used if used.count(net) > 1})
            raise CellError(f"{self.name}: net {twice[0]} is given to pins that do not touch")
        for group_root, members in groups.items():
            if chosen[group_root] is None:
                ports = {port for _, port in members}
                plain = next(iter(ports)) if len(ports) == 1 else None
                clash = plain in used or sum(1 for other in groups.values()
                                             if {port for _, port in other} == ports) > 1
                chosen[group_root] = plain if plain and not clash else "_".join(min(members))
                used.append(chosen[group_root])
        return {key: chosen[root(key)] for key in parent}

    def build(self, ports, names=None, doc=""):
        """The tiled Cell, with the given ports labelled on their pins."""
        if not self.placed:
            raise CellError(f"{self.name}: nothing is placed")
        joined = self.nets(names)
        cell = Cell(self.name, list(ports), doc=doc)
        for instance in self.placed:
            instance.nets = {port: joined[(instance.name, port)] for port in instance.cell.ports}
            cell.add(instance)
        cell.width = max(one.x + one.cell.width for one in self.placed)
        cell.height = max(one.y + one.cell.height for one in self.placed)
        if min(one.x for one in self.placed) != 0 or min(one.y for one in self.placed) != 0:
            raise CellError(f"{self.name}: the tile must start at the origin")
        known = set(joined.values())
        for port in ports:
            if port not in known:
                raise CellError(f"{self.name}: port {port} is no net of the tile")
        for instance, port, layer, box in self.pins():
            net = joined[(instance.name, port)]
            if net in ports:
                cell.pin(net, layer, *box, draw=False)
        return cell.validate()
