# ======================================================================
# sweep.py   fixed primitive sweep signed off in every CI run
# ======================================================================

from spinel import tech
from spinel.primitives import Box, Cell, guard_ring
from spinel.primitives.guard_ring import MIN_WIDTH
from spinel.primitives.mosfet import cell_name, mosfet

# keeps diffusion, implants and threshold markers of the device clear of the ring
RING_CLEARANCE = 0.30
LARGE_W = 4.0
LONG_L = 2.0
RING_ALONE = Box(0, 0, 2.0, 2.0)

# rows over 30 um long: the shorter is served by its ring, the taller needs tap columns
LONG_ROWS = ("nfet_01v8", "pfet_01v8")
LONG_ROW_POINTS = [(4.0, 2.0, 16), (32.0, 2.0, 16)]

# lone rings from a random draw of legal parameters that once failed drc
DRAWN_RINGS = [
    ("ring_draw_substrate_0p505x0p705", "substrate", Box(0, 0, 0.505, 0.705), 1.975),
    ("ring_draw_nwell_36p655x0p52", "nwell", Box(0, 0, 36.655, 0.52), 1.33),
    ("ring_draw_nwell_3p955x0p515", "nwell", Box(0, 0, 3.955, 0.515), 0.685),
]


def in_ring(device_cell, name):
    """The device cell centred in the ring of its polarity, with its ports labelled on top."""
    kind = ring_kind(device_cell.geometry["device"])
    drawn = device_cell.bbox(["diff", "poly", "li1", "met1", "met2"])
    inner = Box(tech.snap_down(drawn.x0 - RING_CLEARANCE), tech.snap_down(drawn.y0 - RING_CLEARANCE),
                tech.snap_up(drawn.x1 + RING_CLEARANCE), tech.snap_up(drawn.y1 + RING_CLEARANCE))
    ring = guard_ring(kind, inner, name=f"{name}_ring")
    top = Cell(name, ports=list(device_cell.port_order))
    top.place(device_cell)
    top.place(ring)
    if "B" in device_cell.ports:
        rail = device_cell.ports["B"].box
        top.rect("met1", Box(rail.x0, inner.y0 - ring.geometry["width"] / 2, rail.x1, rail.y0))
    top.connect("0", device_cell, device_cell.port_order)
    for port in device_cell.ports.values():
        top.add_port(port.name, port.layer, port.box)
    top.add_port("B", "met1", ring.ports["B"].box)
    top.label()
    return top


def ring_alone(kind, inner=RING_ALONE, width=MIN_WIDTH, name=None):
    name = name or f"ring_{kind}"
    ring = guard_ring(kind, inner, width, name=f"{name}_core")
    top = Cell(name, ports=["B"])
    top.place(ring)
    top.add_port("B", "met1", ring.ports["B"].box)
    top.label()
    return top


def mosfet_points(device):
    """Minimum and large width, minimum and long length, 1, 2 and 8 fingers."""
    shortest = tech.DEVICES[device].min_l
    narrow = tech.DEVICES[device].min_w
    return [
        (narrow, shortest, 1),
        (LARGE_W, shortest, 8),
        (narrow, LONG_L, 2),
        (LARGE_W, LONG_L, 1),
    ]


def ring_kind(device):
    return "nwell" if tech.DEVICES[device].in_nwell else "substrate"


def _cells():
    """(cell name, ring kind, builder) for every sweep cell, in a fixed order."""
    items = []
    points = [(device, point) for device in tech.DEVICES for point in mosfet_points(device)]
    points += [(device, point) for device in LONG_ROWS for point in LONG_ROW_POINTS]
    for device, (w, l, nf) in points:
        name = f"sweep_{cell_name(device, w, l, nf)}"
        items.append((name, ring_kind(device), lambda w=w, l=l, nf=nf, device=device, name=name:
                      in_ring(mosfet(device, w, l, nf), name)))
    for kind in ("substrate", "nwell"):
        items.append((f"ring_{kind}", kind, lambda kind=kind: ring_alone(kind)))
    for name, kind, inner, width in DRAWN_RINGS:
        items.append((name, kind, lambda kind=kind, inner=inner, width=width, name=name:
                      ring_alone(kind, inner, width, name)))
    return items


def entries():
    """(cell name, builder) for every sweep cell, in a fixed order."""
    return [(name, builder) for name, _, builder in _cells()]


def ring_kinds():
    """(cell name, kind of its ring) for every sweep cell."""
    return [(name, kind) for name, kind, _ in _cells()]


def names():
    return [name for name, _, _ in _cells()]
