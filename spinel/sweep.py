# ======================================================================
# sweep.py   fixed primitive sweep signed off in every CI run
# ======================================================================

from spinel import tech
from spinel.primitives import Box, Cell, guard_ring
from spinel.primitives.mosfet import cell_name, mosfet

# keeps diffusion, implants and threshold markers of the device clear of the ring
RING_CLEARANCE = 0.30
LARGE_W = 4.0
LONG_L = 2.0
RING_ALONE = Box(0, 0, 2.0, 2.0)


def in_ring(device_cell, name):
    """The device cell centred in the ring of its polarity, with its ports labelled on top."""
    kind = "nwell" if tech.DEVICES[device_cell.geometry["device"]].in_nwell else "substrate"
    drawn = device_cell.bbox(["diff", "poly", "li1", "met1", "met2"])
    inner = Box(tech.snap_down(drawn.x0 - RING_CLEARANCE), tech.snap_down(drawn.y0 - RING_CLEARANCE),
                tech.snap_up(drawn.x1 + RING_CLEARANCE), tech.snap_up(drawn.y1 + RING_CLEARANCE))
    ring = guard_ring(kind, inner, name=f"{name}_ring")
    top = Cell(name, ports=list(device_cell.port_order))
    top.place(device_cell)
    top.place(ring)
    top.connect("0", device_cell, device_cell.port_order)
    for port in device_cell.ports.values():
        top.add_port(port.name, port.layer, port.box)
    top.add_port("B", "met1", ring.ports["B"].box)
    top.label()
    return top


def ring_alone(kind):
    name = f"ring_{kind}"
    ring = guard_ring(kind, RING_ALONE, name=f"{name}_core")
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


def entries():
    """(cell name, builder) for every sweep cell, in a fixed order."""
    items = []
    for device in tech.DEVICES:
        for w, l, nf in mosfet_points(device):
            core = cell_name(device, w, l, nf)
            name = f"sweep_{core}"
            items.append((name, lambda w=w, l=l, nf=nf, device=device, name=name:
                          in_ring(mosfet(device, w, l, nf), name)))
    for kind in ("substrate", "nwell"):
        items.append((f"ring_{kind}", lambda kind=kind: ring_alone(kind)))
    return items


def names():
    return [name for name, _ in entries()]
