# ======================================================================
# rings.py   guard ring closure check on a drawn GDS
# ======================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from spinel import tech

RING_LAYERS = ("tap", "li1", "met1")


class RingError(Exception):
    """The GDS cannot be judged: unreadable, no top cell, or no ring drawn."""


def _region(layout, top, layer):
    number, datatype = tech.DRAWING[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top, layer):
    number, datatype = tech.LABEL[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, text.x, text.y))
        shapes.next()
    return found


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


def check(path, kind, port="B"):
    """Lines of the report and whether the ring passed."""
    if kind not in ("substrate", "nwell"):
        raise RingError(f"kind: expected substrate or nwell, got {kind!r}")
    layout, top = load(path)
    lines = []
    passed = True

    # each ring layer is one polygon with one hole
    rings = {}
    for layer in RING_LAYERS:
        region = _region(layout, top, layer)
        if region.is_empty():
            raise RingError(f"{path}: no {layer} drawn, so there is no ring to judge")
        polygons = list(region.each())
        holes = sum(polygon.holes() for polygon in polygons)
        if len(polygons) == 1 and holes == 1:
            lines.append(f"{layer}: closed")
        else:
            passed = False
            lines.append(f"{layer}: ring open ({len(polygons)} polygons, {holes} holes)")
        rings[layer] = region

    # the port label lies on the met1 ring
    labels = [label for label in _labels(layout, top, "met1") if label[0] == port]
    if not labels:
        passed = False
        lines.append(f"port {port}: no met1 label")
    else:
        for name, x, y in labels:
            probe = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
            if (probe & rings["met1"]).is_empty():
                passed = False
                lines.append(f"port {port}: label at ({x * layout.dbu:.3f}, {y * layout.dbu:.3f}) is off the met1 ring")
            else:
                lines.append(f"port {port}: on the met1 ring")

    # an n-well ring lies inside its n-well with the kit's enclosure
    if kind == "nwell":
        nwell = _region(layout, top, "nwell")
        enclosure = round(tech.RULES["difftap.10"] / layout.dbu)
        outside = rings["tap"].sized(enclosure) - nwell
        if nwell.is_empty() or not outside.is_empty():
            passed = False
            lines.append(f"nwell: tap not enclosed by {tech.RULES['difftap.10']} um of n-well")
        else:
            lines.append("nwell: encloses the ring")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.checks.rings")
    parser.add_argument("gds")
    parser.add_argument("--kind", required=True, choices=["substrate", "nwell"])
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.gds, args.kind)
    except RingError as error:
        print(f"error: {error}")
        return 2
    for line in lines:
        print(line)
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
