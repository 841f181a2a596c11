# ======================================================================
# cell.py   layout cell with ports and SPICE subcircuit
# ======================================================================

import json
import math
from dataclasses import asdict, dataclass, replace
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


@dataclass(frozen=True)
class Transistor:
    """One MOS device line of a subcircuit: w is the total width, as the kit's models take it."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: int
    ad: float
    as_: float
    pd: float
    ps: float
    dummy: bool = False

    def spice(self):
        # one line of nf unit fingers, as the layout extracts: the kit's corner shift of
        # the threshold depends on the instance's w, so a line of the total width would
        # shift otherwise than the drawn fingers; mult sets the mismatch area
        n = self.nf
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={_number(self.w / n)} l={_number(self.l)} nf=1 m={n} mult={n} ad={_number(self.ad / n)} "
                f"as={_number(self.as_ / n)} pd={_number(self.pd / n)} ps={_number(self.ps / n)}")

    def renamed(self, name, nets):
        """This device under another name, with its nets looked up in nets."""
        return replace(self, name=name, drain=nets.get(self.drain, self.drain), gate=nets.get(self.gate, self.gate),
                       source=nets.get(self.source, self.source), body=nets.get(self.body, self.body))


def _number(value):
    return f"{value:.6g}"


# ----------------------------------------------------------------------
# Placement transforms, as GDS applies them: reflect across x, rotate, move
# ----------------------------------------------------------------------

ROTATIONS = (0, 90, 180, 270)


def transform_point(point, x=0.0, y=0.0, rotation=0, mirror=False):
    px, py = point
    if mirror:
        py = -py
    cos, sin = {0: (1, 0), 90: (0, 1), 180: (-1, 0), 270: (0, -1)}[rotation]
    return (px * cos - py * sin + x, px * sin + py * cos + y)


def transform_box(box, x=0.0, y=0.0, rotation=0, mirror=False):
    corners = [transform_point(p, x, y, rotation, mirror) for p in ((box.x0, box.y0), (box.x1, box.y1))]
    xs = [p[0] for p in corners]
    ys = [p[1] for p in corners]
    return Box(round(min(xs), 4), round(min(ys), 4), round(max(xs), 4), round(max(ys), 4))


def _placement(x, y, rotation, mirror):
    x = tech.length("x", x)
    y = tech.length("y", y)
    if isinstance(rotation, bool) or rotation not in ROTATIONS:
        raise ValueError(f"rotation: expected one of {ROTATIONS} degrees, got {rotation!r}")
    if not isinstance(mirror, bool):
        raise ValueError(f"mirror: expected True or False, got {mirror!r}")
    return x, y, int(rotation), mirror


class Cell:
    """A gdstk cell with its ports and the SPICE subcircuit it stands for."""

    def __init__(self, name, ports=()):
        self.name = name
        self.gds = gdstk.Cell(name)
        self.ports = {}
        self.port_order = list(ports)
        self.children = []
        self.instances = []
        self.transistors = []
        self.capacitors = []
        self.groups = []
        self.rings = []
        self.geometry = {}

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

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        """Layout only: the netlist takes the child through connect(). The child is
        reflected across x if mirror, rotated counter-clockwise by rotation degrees,
        then moved to (x, y); its ports come back in this cell's coordinates."""
        x, y, rotation, mirror = _placement(x, y, rotation, mirror)
        self.gds.add(gdstk.Reference(child.gds, (x, y), rotation=math.radians(rotation), x_reflection=mirror))
        return {name: Port(name, port.layer, transform_box(port.box, x, y, rotation, mirror))
                for name, port in child.ports.items()}

    def place_beside(self, child, fixed, side, rotation=0, mirror=False, align="low"):
        """Place child so that its keep-out abuts the box fixed on one side (left,
        right, below, above), aligned to fixed's low edge, centre or high edge."""
        if side not in ("left", "right", "below", "above"):
            raise ValueError(f"side: expected left, right, below or above, got {side!r}")
        if align not in ("low", "centre", "high"):
            raise ValueError(f"align: expected low, centre or high, got {align!r}")
        if not isinstance(fixed, Box):
            raise ValueError(f"fixed: expected a Box, got {type(fixed).__name__}")
        _placement(0, 0, rotation, mirror)
        moved = transform_box(child.keepout, 0, 0, rotation, mirror)
        if side in ("left", "right"):
            dx = fixed.x1 - moved.x0 if side == "right" else fixed.x0 - moved.x1
            dy = {"low": fixed.y0 - moved.y0, "high": fixed.y1 - moved.y1,
                  "centre": fixed.center[1] - moved.center[1]}[align]
        else:
            dy = fixed.y1 - moved.y0 if side == "above" else fixed.y0 - moved.y1
            dx = {"low": fixed.x0 - moved.x0, "high": fixed.x1 - moved.x1,
                  "centre": fixed.center[0] - moved.center[0]}[align]
        # rounding outward keeps the keep-outs apart by up to one grid step
        dx = tech.snap_up(dx) if side == "right" else tech.snap_down(dx) if side == "left" else tech.snap(dx)
        dy = tech.snap_up(dy) if side == "above" else tech.snap_down(dy) if side == "below" else tech.snap(dy)
        return self.place(child, dx, dy, rotation, mirror)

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

    def boxes(self, layer):
        """The bounding box of every shape drawn on one layer, references included."""
        wanted = tech.DRAWING[layer]
        found = []
        for polygon in self.gds.get_polygons():
            if (polygon.layer, polygon.datatype) == wanted:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append(Box(x0, y0, x1, y1))
        return found

    def layers(self):
        """Names of the drawn layers, references included."""
        numbers = {(polygon.layer, polygon.datatype) for polygon in self.gds.get_polygons()}
        return sorted(name for name, key in tech.DRAWING.items() if key in numbers)

    @property
    def keepout(self):
        """The box a neighbour's shapes must stay out of: the drawn box grown by half
        the largest spacing rule of any layer drawn here, so two cells whose keep-outs
        do not overlap meet every spacing rule of tech.SPACINGS between them."""
        drawn = self.bbox()
        if drawn is None:
            raise ValueError(f"{self.name}: an empty cell has no keep-out")
        return drawn.grow(tech.halo(self.layers())).snapped()

    # netlist
    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.port_order)}"]
        for label, child, nets in self.instances:
            lines.append(f"X{label} {' '.join(nets)} {child.name}")
        for device in self.transistors + self.capacitors:
            lines.append(device.spice())
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def connect(self, label, child, nets):
        """Instance of a child cell's subcircuit, with its ports on these nets."""
        if len(nets) != len(child.port_order):
            raise ValueError(f"{self.name}: {child.name} has ports {child.port_order}, got nets {nets}")
        self.instances.append((label, child, list(nets)))
        if child not in self.children:
            self.children.append(child)

    @property
    def devices(self):
        """The SPICE lines of this cell's own devices."""
        return [device.spice() for device in self.transistors + self.capacitors]

    def flat_transistors(self):
        """Every device below this cell, named by instance path (0/A), on this cell's nets."""
        found = list(self.transistors)
        for label, child, nets in self.instances:
            mapping = dict(zip(child.port_order, nets))
            for transistor in child.flat_transistors():
                inner = {net: mapping.get(net, f"{label}/{net}") for net in
                         (transistor.drain, transistor.gate, transistor.source, transistor.body)}
                found.append(transistor.renamed(f"{label}/{transistor.name}", inner))
        return found

    def flat_capacitors(self):
        """Every MIM unit below this cell, named by instance path, on this cell's nets."""
        found = list(self.capacitors)
        for label, child, nets in self.instances:
            mapping = dict(zip(child.port_order, nets))
            for unit in child.flat_capacitors():
                found.append(replace(unit, name=f"{label}/{unit.name}",
                                     top=mapping.get(unit.top, f"{label}/{unit.top}"),
                                     bottom=mapping.get(unit.bottom, f"{label}/{unit.bottom}")))
        return found

    def flat_groups(self):
        found = [list(group) for group in self.groups]
        for label, child, _ in self.instances:
            found += [[f"{label}/{name}" for name in group] for group in child.flat_groups()]
        return found

    def flat_rings(self):
        """Every ring below this cell, its name, net and guarded devices by instance path."""
        found = [dict(ring) for ring in self.rings]
        for label, child, nets in self.instances:
            mapping = dict(zip(child.port_order, nets))
            for ring in child.flat_rings():
                found.append({**ring, "name": f"{label}/{ring['name']}",
                              "net": mapping.get(ring["net"], f"{label}/{ring['net']}"),
                              "guards": [f"{label}/{name}" for name in ring["guards"]]})
        return found

    def declaration(self):
        """What the geometry check reads: devices with their nets and finger counts,
        matched groups, dummies, rings and MIM units, all from this cell's own subcircuit."""
        transistors = self.flat_transistors()
        seen = {}
        for transistor in transistors:
            key = (transistor.model, transistor.gate, frozenset((transistor.drain, transistor.source)))
            if key in seen:
                raise ValueError(f"{self.name}: devices {seen[key]} and {transistor.name} have the same "
                                 f"terminal nets, so their fingers could not be told apart")
            seen[key] = transistor.name
        names = {transistor.name for transistor in transistors}
        for group in self.flat_groups():
            missing = [name for name in group if name not in names]
            if missing:
                raise ValueError(f"{self.name}: matched group {group} names no device {missing}")
        devices = []
        for transistor in transistors:
            record = asdict(transistor)
            record["as"] = record.pop("as_")
            devices.append(record)
        return {
            "cell": self.name,
            "devices": devices,
            "groups": self.flat_groups(),
            "dummies": [transistor.name for transistor in transistors if transistor.dummy],
            "rings": self.flat_rings(),
            "capacitors": [asdict(unit) for unit in self.flat_capacitors()],
        }

    def write_declaration(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.declaration(), indent=2) + "\n")
        return path

    def netlist(self):
        """This subcircuit after every subcircuit it uses, each once."""
        order = []

        def visit(cell):
            for child in cell.children:
                visit(child)
            if cell not in order:
                order.append(cell)

        visit(self)
        # one definition a name, as in write_gds
        texts = {}
        for cell in order:
            text = cell.subckt()
            seen = texts.setdefault(cell.name, text)
            if seen != text:
                raise ValueError(f"{self.name}: two different subcircuits are named {cell.name}")
        return "".join(text + "\n" for text in texts.values())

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
