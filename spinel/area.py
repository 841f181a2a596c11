# ======================================================================
# area.py   matched rows against separate devices, as a table
# ======================================================================

import argparse
import sys

from spinel import tech
from spinel.primitives import Cell, current_mirror, matched_pair, mosfet
from spinel.primitives.finger_row import DUMMY

# the two cells compared: (title, builder, device, w, l)
COMPARED = [
    ("1:4 mirror", lambda: current_mirror("nfet_01v8", 1.0, 0.5, 4, nf=2), "nfet_01v8", 1.0, 0.5),
    ("pair", lambda: matched_pair("nfet_01v8", 1.0, 0.5, 4), "nfet_01v8", 1.0, 0.5),
]


def layer_boxes(cell):
    return {layer: cell.bbox([layer]) for layer in cell.layers()}


def legal_offset(left, right):
    """The least x shift of right (drawn from x = 0) that keeps every spacing rule of
    tech.SPACINGS between the bounding boxes of each layer of left and of right."""
    first, second = layer_boxes(left), layer_boxes(right)
    shift = None
    for a, b, rule in tech.SPACINGS:
        for lower, upper in ((a, b), (b, a)):
            if lower in first and upper in second:
                needed = first[lower].x1 + tech.RULES[rule] - second[upper].x0
                shift = needed if shift is None else max(shift, needed)
    if shift is None:
        raise ValueError(f"{left.name}, {right.name}: no spacing rule relates their layers")
    return tech.snap_up(shift)


def runs(pattern):
    """The pattern as runs of one key: 'dAABd' -> [('d', 1), ('A', 2), ('B', 1), ('d', 1)]."""
    found = []
    for key in pattern:
        if found and found[-1][0] == key:
            found[-1] = (key, found[-1][1] + 1)
        else:
            found.append((key, 1))
    return found


def separate(pattern, device, w, l):
    """Each run of the pattern as its own mosfet cell (dummies as one-finger cells),
    side by side at the legal spacing, in one cell."""
    top = Cell(f"separate_{pattern}")
    x = 0.0
    previous = None
    for index, (key, count) in enumerate(runs(pattern)):
        name = f"separate_{pattern}_{index}"
        cell = mosfet(device, w, l, count, name=name)
        if previous is not None:
            x += legal_offset(previous, cell)
        top.place(cell, x, 0)
        previous = cell
    return top


def diffusion_length(cell):
    box = cell.bbox(["diff"])
    return round(box.x1 - box.x0, 3)


def area(cell):
    box = cell.bbox()
    return round(box.width * box.height, 2)


def rows():
    found = []
    for title, build, device, w, l in COMPARED:
        matched = build()
        pattern = matched.geometry["patterns"][0]
        apart = separate(pattern, device, w, l)
        found.append((title, pattern, diffusion_length(matched), diffusion_length(apart),
                      area(matched), area(apart)))
    return found


def table():
    lines = [
        "..  Written by python -m spinel.area; do not edit by hand.",
        "",
        "=============  ==============  ================  ================  ===============  ===============",
        "cell           pattern         row (um), shared  row (um), apart   area (um2),      area (um2),",
        "                                                                   shared           apart",
        "=============  ==============  ================  ================  ===============  ===============",
    ]
    for title, pattern, shared_row, apart_row, shared_area, apart_area in rows():
        lines.append(f"{title:<13}  {pattern:<14}  {shared_row:<16}  {apart_row:<16}  "
                     f"{shared_area:<15}  {apart_area:<15}")
    lines.append("=============  ==============  ================  ================  ===============  ===============")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.area")
    parser.add_argument("--out", help="file to write (default: standard output)")
    args = parser.parse_args(argv)
    text = table()
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
