# ======================================================================
# cell.py   layout cell with ports and SPICE subcircuit
# ======================================================================

from dataclasses import dataclass
from pathlib import Path

import gdstk

from spinel import tech


def _content(cell):
    """What a gdstk cell draws, in a form that compares equal for equal drawings."""
    polygons = sorted((p.layer, p.datatype, tuple(tuple(round(v, 4) for v in point) for point in p.points))
                      for p in cell.polygons)
    labels = sorted((t.layer, t.texttype, t.text, tuple(round(v, 4) for v in t.origin)) for t in cell.labels)
    references = sorted((r.cell.name if isinstance(r.cell, gdstk.Cell) else str(r.cell),
                         tuple(round(v, 4) for v in r.origin), r.rotation, r.x_reflection, r.magnification)
                        for r in cell.references)
    return polygons, labels, references


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box {self} has negative size")

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def snapped(self):
        return Box(tech.snap(self.x0), tech.snap(self.y0), tech.snap(self.x1), tech.snap(self.y1))


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: Box


class Cell:
    """A gdstk cell with its ports and the SPICE subcircuit it stands for."""

    def __init__(self, name, ports=()):
        self.name = name
        self.gds = gdstk.Cell(name)
        self.ports = {}
        self.port_order = list(ports)
        self.children = []
        self.instances = []
        self.devices = []

    # drawing
    def rect(self, layer, box):
        box = box.snapped()
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        number, datatype = tech.DRAWING[layer]
        self.gds.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                     layer=number, datatype=datatype))
        return box

    def cuts(self, layer, box, size, space):
        """A centred array of square cuts inside box; returns the cut boxes."""
        nx = tech.cut_count(box.width, size, space)
        ny = tech.cut_count(box.height, size, space)
        if nx == 0 or ny == 0:
            raise ValueError(f"{self.name}: no {layer} cut fits in {box}")
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        x0 = tech.snap_down(box.x0 + (box.width - span_x) / 2)
        y0 = tech.snap_down(box.y0 + (box.height - span_y) / 2)
        placed = []
        for i in range(nx):
            for j in range(ny):
                cx = x0 + i * (size + space)
                cy = y0 + j * (size + space)
                placed.append(self.rect(layer, Box(cx, cy, cx + size, cy + size)))
        return placed

    def place(self, child, x=0.0, y=0.0):
        """Layout only: the netlist takes the child through connect()."""
        self.gds.add(gdstk.Reference(child.gds, (tech.snap(x), tech.snap(y))))

    def add_port(self, name, layer, box):
        if layer not in tech.PIN:
            raise ValueError(f"{self.name}: port {name} on {layer}, which has no pin purpose")
        box = box.snapped()
        self.ports[name] = Port(name, layer, box)
        if name not in self.port_order:
            self.port_order.append(name)

    def label(self):
        """Pin shapes and labels of every port, drawn in this cell."""
        for port in self.ports.values():
            box = port.box
            number, datatype = tech.PIN[port.layer]
            self.gds.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                         layer=number, datatype=datatype))
            number, datatype = tech.LABEL[port.layer]
            self.gds.add(gdstk.Label(port.name, box.center, layer=number, texttype=datatype))

    # geometry
    def bbox(self, layers=None):
        """Bounding box of drawn shapes, optionally on some layers only, references included."""
        wanted = None if layers is None else {tech.DRAWING[name] for name in layers}
        boxes = []
        for polygon in self.gds.get_polygons():
            if wanted is not None and (polygon.layer, polygon.datatype) not in wanted:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(Box(x0, y0, x1, y1))
        if not boxes:
            return None
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result.snapped()

    # netlist
    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.port_order)}"]
        for label, child, nets in self.instances:
            lines.append(f"X{label} {' '.join(nets)} {child.name}")
        for line in self.devices:
            lines.append(line)
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def connect(self, label, child, nets):
        """Instance of a child cell's subcircuit, with its ports on these nets."""
        if len(nets) != len(child.port_order):
            raise ValueError(f"{self.name}: {child.name} has ports {child.port_order}, got nets {nets}")
        self.instances.append((label, child, list(nets)))
        if child not in self.children:
            self.children.append(child)

    def netlist(self):
        """This subcircuit after every subcircuit it uses, each once."""
        order = []

        def visit(cell):
            for child in cell.children:
                visit(child)
            if cell not in order:
                order.append(cell)

        visit(self)
        return "".join(cell.subckt() + "\n" for cell in order)

    # output
    def write_gds(self, path):
        # gdstk keeps one cell of each name, so a second drawing under a name would be lost
        cells = {}
        waiting = [self.gds]
        while waiting:
            cell = waiting.pop()
            seen = cells.setdefault(cell.name, cell)
            if seen is cell:
                waiting.extend(r.cell for r in cell.references if isinstance(r.cell, gdstk.Cell))
            elif _content(seen) != _content(cell):
                raise ValueError(f"{self.name}: two different cells are named {cell.name}")
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(*cells.values())
        library.write_gds(str(path))
        return path

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {self.name}: written by spinel from its layout parameters\n\n" + self.netlist())
        return path
