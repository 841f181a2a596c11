# ======================================================================
# route.py   Manhattan wires between ports, clear of other nets
# ======================================================================

import math
from collections import Counter
from dataclasses import dataclass
from numbers import Real

import klayout.db as kdb

from spinel import tech
from spinel.primitives.cell import Box, Cell, Port
from spinel.primitives.via_stack import AREA, CUTS, LAYERS, WIDTH, margin

R = tech.RULES

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

ROUTING = ("met1", "met2", "met3", "met4")
PORT_LAYERS = ("li1",) + ROUTING
CUT_LAYERS = {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
              "via3": ("met3", "met4")}
ALONG_X = "met1"
ALONG_Y = "met2"
LONG_LAYER = "met3"

# ----------------------------------------------------------------------
# Spacing to other nets
# ----------------------------------------------------------------------

# The plain rule holds where neither shape lies in or within the wide rule of merged
# metal that holds a HUGE square (the decks shrink by half of it, then grow back);
# elsewhere the wide-metal rule of tech.SPACINGS is kept. Distances are taken as
# squares at the corners, never less strict than the decks' Euclidean measure.
PLAIN = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
WIDE = {"met1": "met1.3b", "met2": "met2.3b", "met3": "met3.3d", "met4": "met4.5b"}
HUGE = 3.0

# keep-outs round every placed MIM top plate (capm): met3 of other nets, and all via2 and via3
PLATE_KEEP_OUTS = (("met3", "capm.11"), ("via2", "capm.8"), ("via3", "capm.5"))

# cut to cut of any net, where two cuts are not the same cut drawn twice
CUT_SPACING = {"mcon": "ct.2", "via": "via.2", "via2": "via2.2", "via3": "via3.2"}

# ----------------------------------------------------------------------
# Current table
# ----------------------------------------------------------------------

# DC limits in the kit's tech LEF (Iavg at Tj = 90 C): mA per um of width, mA per cut
CURRENT_DENSITY = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
CUT_CURRENT     = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
# mA, the design current of a supply strap
SUPPLY_CURRENT  = 0.15
# over the LEF limits, for a junction hotter than 90 C and crowding at the via arrays
EM_MARGIN       = 4.0
# um, past which a leg goes on met3 (0.047 ohm/sq in the tech LEF, met1 0.125)
LONG_RUN        = 20.0

NM = 1000
STEP = 2000


def _nm(box):
    return tuple(round(value * NM) for value in (box.x0, box.y0, box.x1, box.y1))


def _where(nm):
    x0, y0, x1, y1 = (value / NM for value in nm)
    return f"({x0:g}, {y0:g})-({x1:g}, {y1:g})"


def _gap(a, b):
    """Distance between two boxes with squares at the corners; 0 or less where they meet."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def _overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _joined(a, b):
    """Whether two boxes of one layer merge: they overlap or share an edge."""
    across = max(a[0] - b[2], b[0] - a[2])
    along = max(a[1] - b[3], b[1] - a[3])
    return (across < 0 and along <= 0) or (across <= 0 and along < 0)


def _region(boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.Box(*box))
    return region


def _span(centre, size):
    """A run of size about centre, on the grid."""
    low = tech.snap_down(centre - size / 2)
    return low, tech.snap(low + tech.snap_up(size))


class RouteError(ValueError):
    """A wire that would touch or come too near another net, or enter a keep-out."""


@dataclass(frozen=True)
class Shape:
    layer: str
    box: tuple
    net: str
    origin: str


@dataclass(frozen=True)
class KeepOut:
    box: tuple
    layers: frozenset
    reason: str
    # a MIM plate's bottom net, whose met3 may enter where it joins the plate over the capm box
    exempt: str = None
    plate: tuple = None


class _Index:
    """Boxes in nm, bucketed on a 2 um grid, for the shapes near a box."""

    def __init__(self):
        self.items = []
        self.buckets = {}

    @staticmethod
    def _keys(box, reach):
        x0, y0, x1, y1 = box
        for i in range((x0 - reach) // STEP, (x1 + reach) // STEP + 1):
            for j in range((y0 - reach) // STEP, (y1 + reach) // STEP + 1):
                yield i, j

    def add(self, box, item):
        number = len(self.items)
        self.items.append(item)
        for key in self._keys(box, 0):
            self.buckets.setdefault(key, []).append(number)
        return number

    def near(self, box, reach):
        found = set()
        for key in self._keys(box, reach):
            found.update(self.buckets.get(key, ()))
        return [self.items[number] for number in sorted(found)]


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def _net(value, parameter="net"):
    if not isinstance(value, str) or not value.isidentifier():
        raise ValueError(f"{parameter}: {value!r} is not a plain net name")
    return value


def _port(parameter, value):
    if not isinstance(value, Port):
        raise ValueError(f"{parameter}: expected a Port, got {type(value).__name__}")
    if value.layer not in PORT_LAYERS:
        raise ValueError(f"{parameter}: port {value.name} is on {value.layer}, which the router does not reach "
                         f"(ports on {', '.join(PORT_LAYERS)})")
    if not isinstance(value.box, Box):
        raise ValueError(f"{parameter}: port {value.name} has no Box")
    for side in ("x0", "y0", "x1", "y1"):
        tech.length(f"{parameter}.box.{side}", getattr(value.box, side))
    return value


def _routing(parameter, value):
    if not isinstance(value, str):
        raise ValueError(f"{parameter}: expected a layer name, got {type(value).__name__}")
    if value not in ROUTING:
        raise ValueError(f"{parameter}: unknown layer {value!r}; wires run on {', '.join(ROUTING)}")
    return value


def _current(value):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"current: expected a positive current in mA, got {value!r}")
    return float(value)


def carrying(layer, current):
    """The narrowest wire of a layer: the rule width, or wider for current (mA)."""
    width = R[WIDTH[layer]]
    if current is not None:
        width = max(width, tech.snap_up(current * EM_MARGIN / CURRENT_DENSITY[layer]))
    return width


def cuts_for(cut, current):
    if current is None:
        return 1
    return max(1, math.ceil(current * EM_MARGIN / CUT_CURRENT[cut] - 1e-9))


# ----------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------

class Router:
    """Wires drawn into one cell, each kept clear of the metal of every other net:
    the placed children's (taken with obstacles), earlier wires' and the keep-outs'."""

    def __init__(self, cell):
        if not isinstance(cell, Cell):
            raise ValueError(f"cell: expected a Cell, got {type(cell).__name__}")
        self.cell = cell
        self.index = {layer: _Index() for layer in PORT_LAYERS}
        self.cut_index = {layer: _Index() for layer in CUT_LAYERS}
        self.keep_outs = []
        self.seen = Counter()
        self._take(self._unseen(), [], f"metal drawn in {cell.name} before the router")

    # shapes of the cell
    def _flat(self):
        names = {key: name for name, key in tech.DRAWING.items()
                 if name in PORT_LAYERS or name in CUT_LAYERS or name == "capm"}
        shapes = Counter()
        for polygon in self.cell.gds.get_polygons():
            name = names.get((polygon.layer, polygon.datatype))
            if name is not None:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                shapes[name, tuple(round(value * NM) for value in (x0, y0, x1, y1))] += 1
        return shapes

    def _unseen(self):
        """The shapes drawn into the cell since the last look."""
        now = self._flat()
        new = now - self.seen
        self.seen = now
        return list(new.elements())

    def _take(self, shapes, owners, origin):
        """Register shapes as obstacles: the metal joined through cuts to a port of
        owners ((name, port, net)) is on that net, the rest on none."""
        conductors = [(layer, box) for layer, box in shapes
                      if layer in PORT_LAYERS or layer in CUT_LAYERS or layer == "capm"]
        parent = list(range(len(conductors)))

        def root(number):
            while parent[number] != number:
                parent[number] = parent[parent[number]]
                number = parent[number]
            return number

        # clusters, through shared edges and cuts; a via3 on a MIM top plate lands on its
        # capm, which the dielectric keeps apart from the met3 below
        metal = {layer: _Index() for layer in PORT_LAYERS + ("capm",)}
        for number, (layer, box) in enumerate(conductors):
            if layer in metal:
                for other in metal[layer].near(box, 0):
                    if _joined(box, conductors[other][1]):
                        parent[root(other)] = root(number)
                metal[layer].add(box, number)
        for number, (layer, box) in enumerate(conductors):
            if layer in CUT_LAYERS:
                sides = CUT_LAYERS[layer]
                on_plate = any(_overlap(box, conductors[other][1]) for other in metal["capm"].near(box, 0))
                if layer == "via3" and on_plate:
                    sides = ("capm", "met4")
                for side in sides:
                    for other in metal[side].near(box, 0):
                        if _overlap(box, conductors[other][1]):
                            parent[root(other)] = root(number)

        nets, named = {}, {}
        for name, port, net in owners:
            box = _nm(port.box)
            found = [other for other in metal[port.layer].near(box, 0) if _overlap(box, conductors[other][1])]
            if not found:
                raise ValueError(f"ports: {name} at {_where(box)} lies on no {port.layer} of {origin}")
            for other in found:
                cluster = root(other)
                if nets.get(cluster, net) != net:
                    raise ValueError(f"nets: ports {named[cluster]} and {name} of {origin} are joined in its "
                                     f"metal, but are given nets {nets[cluster]} and {net}")
                nets[cluster], named[cluster] = net, name

        for number, (layer, box) in enumerate(conductors):
            if layer in self.index:
                self.index[layer].add(box, Shape(layer, box, nets.get(root(number)), origin))
            elif layer in self.cut_index:
                self.cut_index[layer].add(box, Shape(layer, box, nets.get(root(number)), origin))

        # keep-outs round MIM top plates
        for layer, box in shapes:
            if layer != "capm":
                continue
            plate = [nets.get(root(other)) for other in metal["met3"].near(box, 0)
                     if _overlap(box, conductors[other][1])]
            bottom = plate[0] if plate else None
            for kept, name in PLATE_KEEP_OUTS:
                grown = tuple(value + sign * round(R[name] * NM) for value, sign in zip(box, (-1, -1, 1, 1)))
                exempt = bottom if kept == "met3" else None
                self.keep_outs.append(KeepOut(grown, frozenset([kept]), f"MIM plate of {origin} ({name})",
                                              exempt, box))

    # obstacles and keep-outs
    def obstacles(self, ports, child, nets):
        """Take the metal that placing child added to the cell: metal joined to a
        port named in nets (port -> net) is on that net, the rest on no net, which no
        wire may touch. ports are the child's ports as place() returned them."""
        if not isinstance(child, Cell):
            raise ValueError(f"child: expected a Cell, got {type(child).__name__}")
        if not isinstance(ports, dict) or set(ports) != set(child.ports):
            raise ValueError(f"ports: expected the ports of {child.name} as placed "
                             f"({', '.join(child.ports)}), got {ports!r}")
        for name, port in ports.items():
            if not isinstance(port, Port) or port.layer != child.ports[name].layer:
                raise ValueError(f"ports: {name} is not a placed port of {child.name}")
        if not isinstance(nets, dict):
            raise ValueError(f"nets: expected a dict of port -> net, got {type(nets).__name__}")
        for name, net in nets.items():
            if name not in child.ports:
                raise ValueError(f"nets: {child.name} has no port {name!r}")
            _net(net, f"nets[{name!r}]")
        shapes = self._unseen()
        if not any(layer in PORT_LAYERS for layer, _ in shapes):
            raise ValueError(f"child: {self.cell.name} holds no metal placed since the last look; "
                             f"place {child.name} first")
        self._take(shapes, [(name, ports[name], net) for name, net in nets.items()], child.name)

    def keep_out(self, box, layers=("met3", "via2"), reason="capacitor plate"):
        """A region no wire may draw these layers into."""
        if not isinstance(box, Box):
            raise ValueError(f"box: expected a Box, got {type(box).__name__}")
        for side in ("x0", "y0", "x1", "y1"):
            tech.length(f"box.{side}", getattr(box, side))
        if isinstance(layers, str) or not isinstance(layers, (tuple, list)) or not layers:
            raise ValueError(f"layers: expected a tuple of layer names, got {layers!r}")
        known = PORT_LAYERS + tuple(CUT_LAYERS)
        for layer in layers:
            if layer not in known:
                raise ValueError(f"layers: unknown layer {layer!r}; expected some of {', '.join(known)}")
        if not isinstance(reason, str) or not reason:
            raise ValueError(f"reason: expected a few words, got {reason!r}")
        self.keep_outs.append(KeepOut(_nm(box.snapped()), frozenset(layers), reason))

    # wires
    def wire(self, net, start, end, layers=None, width=None, current=None):
        """An L from the centre of start along x, then along y to the centre of end
        (swap the ports for the other corner), with via stacks at the corner and
        where a port's layer differs. layers are the x and the y layer (default met1
        and met2, met3 for a leg over LONG_RUN or a wire carrying current, in mA).
        Returns the drawn (layer, Box) shapes."""
        net = _net(net)
        start = _port("start", start)
        end = _port("end", end)
        ax, ay = (tech.snap(value) for value in start.box.center)
        bx, by = (tech.snap(value) for value in end.box.center)
        if (ax, ay) == (bx, by):
            raise ValueError(f"end: port {end.name} has the centre of start, so there is nothing to draw")
        current = _current(current)
        if layers is None:
            long_x = abs(bx - ax) > LONG_RUN or current is not None
            long_y = abs(by - ay) > LONG_RUN or current is not None
            layers = (LONG_LAYER if long_x else ALONG_X, LONG_LAYER if long_y else ALONG_Y)
        if isinstance(layers, str) or not isinstance(layers, (tuple, list)) or len(layers) != 2:
            raise ValueError(f"layers: expected the x and the y layer, got {layers!r}")
        along_x, along_y = (_routing("layers", layer) for layer in layers)

        legs = []
        if ax != bx:
            legs.append((along_x, "x"))
        if ay != by:
            legs.append((along_y, "y"))
        widths = {}
        for layer, _ in legs:
            least = carrying(layer, current)
            if width is None:
                widths[layer] = least
                continue
            widths[layer] = tech.length("width", width, least)
        shapes = self._shapes(start, end, (ax, ay), (bx, by), legs, widths, current)

        self._take(self._unseen(), [], f"metal drawn in {self.cell.name} outside the router")
        self._check(net, shapes)
        drawn = []
        for layer, box in shapes:
            drawn.append((layer, self.cell.rect(layer, box)))
            self.seen[layer, _nm(box)] += 1
            if layer in self.index:
                self.index[layer].add(_nm(box), Shape(layer, _nm(box), net, f"wire {net}"))
            elif layer in self.cut_index:
                self.cut_index[layer].add(_nm(box), Shape(layer, _nm(box), net, f"wire {net}"))
        return drawn

    def _shapes(self, start, end, a, b, legs, widths, current):
        (ax, ay), (bx, by) = a, b
        shapes = []
        for layer, direction in legs:
            size = widths[layer]
            if direction == "x":
                y0, y1 = _span(ay, size)
                x0, _ = _span(min(ax, bx), size)
                _, x1 = _span(max(ax, bx), size)
            else:
                x0, x1 = _span(bx, size)
                y0, _ = _span(min(ay, by), size)
                _, y1 = _span(max(ay, by), size)
            shapes.append((layer, Box(x0, y0, x1, y1)))

        first, last = legs[0][0], legs[-1][0]
        stacks = [((ax, ay), start.layer, first, (widths[first], widths[first]))]
        if len(legs) == 2:
            stacks.append(((bx, ay), first, last, (widths[last], widths[first])))
        stacks.append(((bx, by), last, end.layer, (widths[last], widths[last])))
        for point, one, other, spans in stacks:
            if one != other:
                shapes += _stack(point, one, other, spans, current)
        return shapes

    # checks
    def _check(self, net, shapes):
        groups = _groups([_nm(box) for layer, box in shapes if layer == "met3"])
        for layer, box in shapes:
            nm = _nm(box)
            for keep in self.keep_outs:
                if layer not in keep.layers or not _overlap(nm, keep.box):
                    continue
                if net == keep.exempt and self._on_plate(net, groups.get(nm, [nm]), keep.plate):
                    continue
                raise RouteError(f"wire {net}: {layer} at {_where(nm)} enters the keep-out of the "
                                 f"{keep.reason} at {_where(keep.box)}, where no "
                                 f"{' or '.join(sorted(keep.layers))} may be drawn")

        for layer, box in shapes:
            if layer not in self.cut_index:
                continue
            nm = _nm(box)
            space = round(R[CUT_SPACING[layer]] * NM)
            for shape in self.cut_index[layer].near(nm, space):
                gap = _gap(nm, shape.box)
                if shape.box != nm and gap < space:
                    raise RouteError(self._refusal(net, layer, nm, shape, gap, CUT_SPACING[layer]))

        metal = {}
        for layer, box in shapes:
            if layer in self.index:
                metal.setdefault(layer, []).append(_nm(box))
        for layer, boxes in metal.items():
            plain = round(R[PLAIN[layer]] * NM)
            wide = round(R[WIDE[layer]] * NM) if layer in WIDE else plain
            banded = []
            for box in boxes:
                for shape in self.index[layer].near(box, wide):
                    if shape.net == net:
                        continue
                    gap = _gap(box, shape.box)
                    if gap < plain:
                        raise RouteError(self._refusal(net, layer, box, shape, gap, PLAIN[layer]))
                    if gap < wide:
                        banded.append((box, shape, gap))
            if banded:
                large = self._large(layer, boxes)
                for box, shape, gap in banded:
                    if large is not None and _near_large(large, box, shape.box, wide):
                        raise RouteError(self._refusal(net, layer, box, shape, gap, WIDE[layer]))
            self._own(net, layer, boxes, plain)

    def _on_plate(self, net, group, plate):
        """Whether joined met3 boxes of a wire join the met3 of net over a capm box."""
        for box in group:
            for shape in self.index["met3"].near(box, 0):
                if shape.net == net and _overlap(shape.box, plate) and _joined(box, shape.box):
                    return True
        return False

    def _refusal(self, net, layer, box, shape, gap, rule):
        other = f"net {shape.net}" if shape.net is not None else f"metal of no net ({shape.origin})"
        how = "touches" if gap <= 0 else f"comes {gap / NM:g} um from"
        return (f"wire {net}: {layer} at {_where(box)} {how} the {layer} of {other} at {_where(shape.box)}, "
                f"within {rule} ({R[rule]} um)")

    def _large(self, layer, boxes):
        """Metal in or within the wide rule of a HUGE square, near boxes, with them drawn."""
        wide = round(R[WIDE[layer]] * NM)
        half = round(HUGE * NM / 2)
        window = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                  max(b[3] for b in boxes))
        reach = 2 * half + 3 * wide
        merged = _region([shape.box for shape in self.index[layer].near(window, reach)] + boxes).merged()
        opened = merged.sized(-half).sized(half) & merged
        if opened.is_empty():
            return None
        return opened.sized(wide) & merged

    def _own(self, net, layer, boxes, plain):
        """Refuse a gap under the plain rule within the wire's own net, and a piece of
        the wire that joins none of its net's metal and is under the area rule."""
        nearby = [shape.box for box in boxes for shape in self.index[layer].near(box, plain)
                  if shape.net == net]
        errors = _region(boxes + nearby).merged().space_check(plain, False, kdb.Metrics.Square)
        near = errors.edges().interacting(_region(boxes))
        if not near.is_empty():
            place = near.bbox()
            raise RouteError(f"wire {net}: {layer} leaves a gap under {PLAIN[layer]} ({R[PLAIN[layer]]} um) to "
                             f"its own metal at {_where((place.left, place.bottom, place.right, place.top))}")
        least = R[AREA[layer]]
        for piece in _region(boxes).merged().each():
            area = piece.area() / NM ** 2
            if area < least - 1e-9 and _region(nearby).interacting(kdb.Region(piece)).is_empty():
                place = piece.bbox()
                where = _where((place.left, place.bottom, place.right, place.top))
                raise RouteError(f"wire {net}: {layer} at {where} is {area:g} um2 alone, under {AREA[layer]} "
                                 f"({least} um2)")


def _groups(boxes):
    """box -> the boxes joined to it, itself included."""
    groups = {box: [box] for box in boxes}
    for box in boxes:
        for other in boxes:
            if groups[box] is not groups[other] and _joined(box, other):
                merged = groups[box] + groups[other]
                for member in merged:
                    groups[member] = merged
    return groups


def _near_large(large, box, other, wide):
    """Whether the large part of either box lies within the wide rule of the other."""
    for one, two in ((box, other), (other, box)):
        part = large & _region([one])
        if not part.is_empty() and not (part.sized(wide) & _region([two])).is_empty():
            return True
    return False


def _stack(point, bottom, top, spans, current):
    """A via stack centred on point: every layer from bottom to top drawn as one
    box that covers spans (x, y) and holds the cuts current needs."""
    low, high = sorted((LAYERS.index(bottom), LAYERS.index(top)))
    levels = CUTS[low:high]
    side = 0.0
    for cut, size, space, enclosures in levels:
        across = math.ceil(math.sqrt(cuts_for(cut, current)) - 1e-9)
        side = max(side, across * R[size] + (across - 1) * R[space] + 2 * margin(enclosures))
    for layer in LAYERS[low + 1:high]:
        side = max(side, R[WIDTH[layer]], math.sqrt(R[AREA[layer]]))
    x0, x1 = _span(point[0], max(side, spans[0]))
    y0, y1 = _span(point[1], max(side, spans[1]))
    box = Box(x0, y0, x1, y1)
    shapes = [(layer, box) for layer in LAYERS[low:high + 1]]
    scratch = Cell("scratch")
    for cut, size, space, enclosures in levels:
        shapes += [(cut, cut_box) for cut_box in
                   scratch.cuts(cut, box.grow(-margin(enclosures)).snapped(), R[size], R[space])]
    return shapes
