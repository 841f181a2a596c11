# ======================================================================
# guard_ring.py   substrate and n-well tap rings
# ======================================================================

from spinel import tech
from spinel.primitives.cell import Box, Cell

R = tech.RULES

KINDS = {
    "substrate": {"implant": "psdm", "nwell": False},
    "nwell":     {"implant": "nsdm", "nwell": True},
}

# licon with a 0.06 um side margin; licon.7 is met along the ring
MIN_WIDTH = tech.snap(R["licon.1"] + 2 * R["licon.5c"])
MIN_HOLE = R["difftap.3"]


def cell_name(kind, inner, width):
    corners = "_".join(tech.name_text(value) for value in (inner.x0, inner.y0, inner.x1, inner.y1))
    return f"ring_{kind}_{corners}_w{tech.name_text(width)}"


def ring_sides(inner, width):
    """Four rectangles that merge into one closed ring around inner."""
    outer = inner.grow(width)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def guard_ring(kind, inner, width=MIN_WIDTH, name=None):
    """A closed tap ring around the box inner (its hole), contacted up to met1 (port B)."""
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"kind: expected one of {', '.join(KINDS)}, got {kind!r}")
    if not isinstance(inner, Box):
        raise ValueError(f"inner: expected a Box, got {type(inner).__name__}")
    for side in ("x0", "y0", "x1", "y1"):
        tech.length(f"inner.{side}", getattr(inner, side))
    width = tech.length("width", width, MIN_WIDTH)
    if inner.width < MIN_HOLE or inner.height < MIN_HOLE:
        raise ValueError(f"inner: {inner.width} x {inner.height} um hole is below the "
                         f"{MIN_HOLE} um tap spacing across it (difftap.3)")
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    spec = KINDS[kind]
    cell = Cell(name or cell_name(kind, inner, width), ports=["B"])
    outer = inner.grow(width)

    # tap, implant, well
    for box in ring_sides(inner, width):
        cell.rect("tap", box)
    implant_inner = inner.grow(-R["nsd.5a"])
    if min(implant_inner.width, implant_inner.height) < R["nsdm.1"]:
        # an implant hole this narrow breaks nsdm.1 or psdm.1, so the implant fills it
        cell.rect(spec["implant"], outer.grow(R["nsd.5a"]))
    else:
        for box in ring_sides(implant_inner, width + 2 * R["nsd.5a"]):
            cell.rect(spec["implant"], box)
    if spec["nwell"]:
        cell.rect("nwell", outer.grow(R["difftap.10"]))

    # li and met1 rings
    for box in ring_sides(inner, width):
        cell.rect("li1", box)
        cell.rect("met1", box)

    # contacts: along the bottom and top past the corners, then the sides between
    _cut_ring(cell, "licon1", inner, width, R["licon.1"], R["licon.2"], R["licon.7"])
    _cut_ring(cell, "mcon", inner, width, R["ct.1_a"], R["ct.2"], R["m1.5"])

    cell.add_port("B", "met1", Box(inner.x0, outer.y0, inner.x1, inner.y0))
    cell.geometry = {"kind": kind, "inner": inner, "width": width}
    return cell


def _cut_ring(cell, layer, inner, width, size, space, end):
    """Cuts centred across the ring; end is the enclosure kept at the outer corners."""
    outer = inner.grow(width)
    margin = (width - size) / 2
    rows = [
        Box(outer.x0 + end, outer.y0 + margin, outer.x1 - end, inner.y0 - margin),
        Box(outer.x0 + end, inner.y1 + margin, outer.x1 - end, outer.y1 - margin),
    ]
    low = inner.y0 - margin + space
    high = inner.y1 + margin - space
    if high - low >= size:
        rows.append(Box(outer.x0 + margin, low, inner.x0 - margin, high))
        rows.append(Box(inner.x1 + margin, low, outer.x1 - margin, high))
    for box in rows:
        cell.cuts(layer, box.snapped(), size, space)
