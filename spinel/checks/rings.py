# ======================================================================
# rings.py   guard ring check on a drawn GDS
# ======================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from spinel import tech

KINDS = {
    "substrate": {"implant": "psdm", "other": "nsdm"},
    "nwell":     {"implant": "nsdm", "other": "psdm"},
}

# conductors from the tap up to met4, each with the cut above it
STACK = [("li1", "mcon"), ("met1", "via"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]
LABELLED = ("li1", "met1", "met2", "met3", "met4")


class RingError(Exception):
    """The GDS cannot be judged: unreadable, no top cell, or no ring drawn."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*tech.DRAWING[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top, port):
    """(layer, point) of every label named port on a metal label purpose."""
    found = []
    for layer in LABELLED:
        index = layout.find_layer(*tech.LABEL[layer])
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text.string == port:
                text = shape.text.transformed(shapes.trans())
                found.append((layer, kdb.Point(text.x, text.y)))
            shapes.next()
    return found


# ----------------------------------------------------------------------
# Connectivity: taps, S/D and poly through licon, li1, mcon, met1, via, met2
# ----------------------------------------------------------------------

class Nets:
    """Flat nets of the conducting layers, with the named labels attached."""

    def __init__(self, layout, top):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.layers = {}

        def make(name, shapes=None):
            if shapes is None:
                index = layout.find_layer(*tech.DRAWING[name])
                index = layout.layer(*tech.DRAWING[name]) if index is None else index
                shapes = self.l2n.make_layer(index, name)
            else:
                self.l2n.register(shapes, name)
            self.layers[name] = shapes
            self.l2n.connect(shapes)
            return shapes

        diff = self.l2n.make_layer(layout.layer(*tech.DRAWING["diff"]), "diff_drawn")
        poly = make("poly")
        make("sd", diff - poly)
        make("tap")
        licon = make("licon1")
        for lower in ("sd", "tap", "poly"):
            self.l2n.connect(self.layers[lower], licon)
        below = licon
        for metal, cut in STACK:
            shapes = make(metal)
            self.l2n.connect(below, shapes)
            if cut is not None:
                below = make(cut)
                self.l2n.connect(shapes, below)
        for metal in LABELLED:
            text = self.l2n.make_text_layer(layout.layer(*tech.LABEL[metal]), f"{metal}_label")
            self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()

    def probe(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def names(self, net):
        if net is None:
            return set()
        return {name.strip() for name in (net.name or "").split(",") if name.strip()}


# ----------------------------------------------------------------------
# Ring items, each judged on the taps given
# ----------------------------------------------------------------------

def closure(layout, top, band, layer):
    """Whether layer is drawn over the tap band as one closed ring."""
    own = (region(layout, top, layer) & band).merged()
    polygons = list(own.each())
    holes = sum(polygon.holes() for polygon in polygons)
    if len(polygons) == 1 and holes == 1:
        return True, f"{layer}: closed"
    return False, f"{layer}: ring open ({len(polygons)} polygons, {holes} holes)"


def implant(layout, top, tap, kind):
    """Whether every tap lies under the implant of its kind and none under the other."""
    dbu = layout.dbu
    wanted, other = KINDS[kind]["implant"], KINDS[kind]["other"]
    uncovered = tap - region(layout, top, wanted)
    crossed = tap & region(layout, top, other)
    if uncovered.is_empty() and crossed.is_empty():
        return True, f"implant: {wanted} over every tap"
    return False, (f"implant: wrong implant, a {kind} tap needs {wanted} "
                   f"({uncovered.area() * dbu * dbu:.3f} um2 without it, "
                   f"{crossed.area() * dbu * dbu:.3f} um2 under {other})")


def nwell_enclosure(layout, top, tap):
    """Whether the n-well encloses every tap by the kit's margin."""
    nwell = region(layout, top, "nwell")
    outside = tap.sized(round(tech.RULES["difftap.10"] / layout.dbu)) - nwell
    if nwell.is_empty() or not outside.is_empty():
        return False, f"nwell: tap not enclosed by {tech.RULES['difftap.10']} um of n-well"
    return True, "nwell: encloses the ring"


# ----------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------

def inside_point(polygon):
    """A point inside a polygon, away from its edges where the polygon allows."""
    for box in kdb.Region(polygon).decompose_trapezoids_to_region().each():
        bbox = box.bbox()
        if bbox.width() > 2 and bbox.height() > 2:
            return bbox.center()
    return polygon.bbox().center()


def check(path, kind, port="B"):
    """Lines of the report and whether the ring passed; a cell of kind none must
    draw no tap and no diffusion."""
    if kind != "none" and kind not in KINDS:
        raise RingError(f"kind: expected substrate, nwell or none, got {kind!r}")
    layout, top = load(path)
    dbu = layout.dbu
    if kind == "none":
        drawn = [layer for layer in ("tap", "diff") if not region(layout, top, layer).is_empty()]
        if drawn:
            return [f"{' and '.join(drawn)} drawn in a cell that declares no ring"], False
        return ["no ring declared, and no tap or diffusion drawn"], True
    lines = []
    passed = True

    def fail(line):
        nonlocal passed
        passed = False
        lines.append(line)

    def record(ok, line):
        if ok:
            lines.append(line)
        else:
            fail(line)

    # the ring is the one tap polygon with a hole; any other tap lies in that hole
    tap = region(layout, top, "tap")
    if tap.is_empty():
        raise RingError(f"{path}: no tap drawn, so there is no ring to judge")
    polygons = list(tap.each())
    rings = [polygon for polygon in polygons if polygon.holes() > 0]
    hole = None
    if len(rings) == 1 and rings[0].holes() == 1:
        ring = rings[0]
        hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
        band = kdb.Region(ring)
        lines.append("tap: closed")
    elif len(rings) > 1:
        fail(f"tap: {len(rings)} rings, where this check judges one ring a cell")
    else:
        holes = sum(polygon.holes() for polygon in polygons)
        fail(f"tap: ring open ({len(polygons)} polygons, {holes} holes)")

    # the ring's own li1 and met1, over its tap
    if hole is not None:
        for layer in ("li1", "met1"):
            record(*closure(layout, top, band, layer))

        # everything guarded lies in the hole
        outside = region(layout, top, "diff") - hole
        if outside.is_empty():
            lines.append("diffusion: inside the ring")
        else:
            box = outside.bbox()
            fail(f"diffusion: outside the ring at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})")
        columns = tap - band
        if not (columns - hole).is_empty():
            fail("tap: a tap lies outside the ring")

    # implant
    record(*implant(layout, top, tap, kind))

    # every tap reaches the port through licon, li1, mcon and met1
    found = labels(layout, top, port)
    if not found:
        fail(f"port {port}: no label")
    else:
        nets = Nets(layout, top)
        on_metal = any(nets.probe(layer, point) is not None for layer, point in found)
        if not on_metal:
            fail(f"port {port}: not connected, its label lies on no metal")
        loose = 0
        for polygon in polygons:
            net = nets.probe("tap", inside_point(polygon))
            if port not in nets.names(net):
                loose += 1
        if loose:
            fail(f"port {port}: not connected to {loose} of {len(polygons)} tap shapes")
        elif on_metal:
            lines.append(f"port {port}: connected to every tap")

    # an n-well ring lies inside its n-well with the kit's enclosure
    if kind == "nwell":
        record(*nwell_enclosure(layout, top, tap))
    return lines, passed


def report(jobs, judge, error_type):
    """Print the lines and verdict of every (name, arguments) job under its name.
    The status is 1 where a cell failed and 2 where one could not be judged; the
    judged jobs come back as (name, what judge returned)."""
    status, judged = 0, []
    for name, arguments in jobs:
        try:
            outcome = judge(*arguments)
        except error_type as error:
            print(f"{name}: error: {error}")
            status = 2
            continue
        lines, passed = outcome[0], outcome[1]
        for line in lines:
            print(f"{name}: {line}")
        print(f"{name}: {'PASS' if passed else 'FAIL'}")
        if not passed:
            status = max(status, 1)
        judged.append((name, outcome))
    return status, judged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.checks.rings")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--kind", choices=sorted(KINDS) + ["none"])
    parser.add_argument("--port", default="B", help="the port the ring is on (default B)")
    parser.add_argument("--sweep", metavar="FOLDER",
                        help="judge every sweep cell in FOLDER/CELL.gds, each with its own ring kind")
    args = parser.parse_args(argv)
    if args.sweep:
        if args.gds or args.kind:
            parser.error("--sweep takes no GDS and no --kind")
        from spinel import sweep
        jobs = [(Path(args.sweep) / f"{name}.gds", kind, sweep.ring_port(name)) for name, kind in sweep.ring_kinds()]
    elif args.gds and args.kind:
        jobs = [(Path(args.gds), args.kind, args.port)]
    else:
        parser.error("give a GDS with --kind, or --sweep FOLDER")
    if args.sweep and args.port != "B":
        parser.error("--sweep takes each cell's own port")

    status, _ = report([(path.stem, (path, kind, port)) for path, kind, port in jobs], check, RingError)
    return status


if __name__ == "__main__":
    sys.exit(main())
