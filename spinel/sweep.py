# ======================================================================
# sweep.py   fixed primitive sweep signed off in every CI run
# ======================================================================

from spinel import tech
from spinel.primitives import (Box, Cell, current_mirror, guard_ring, matched_array, matched_pair, mim_array,
                               via_stack)
from spinel.primitives.finger_row import LATCHUP_REACH, ring_reach
from spinel.primitives.guard_ring import MIN_WIDTH
from spinel.primitives.matched import array_name, mirror_name, pair_name
from spinel.primitives.mim import cell_name as mim_name
from spinel.primitives.mosfet import cell_name, mosfet
from spinel.primitives.route import SUPPLY_CURRENT, Router
from spinel.primitives.via_stack import cell_name as via_stack_name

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


# matched cells and via stacks, each signed off in its ring
PAIRS = [(device, rows, 4) for device in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt") for rows in (1, 2)]
# two rows of A^k B^k over B^k A^k, where ABBA over BAAB does not divide
PAIRS += [(device, 2, nf) for device in ("nfet_01v8", "pfet_01v8") for nf in (2, 6)]
PAIR_SIZE = {"w": 1.0, "l": 0.5}
MIRRORS = [(device, ratio, rows) for device in ("nfet_01v8", "pfet_01v8")
           for ratio, rows in ((1, 2), (4, 1), (10, 1))]
MIRROR_SIZE = {"w": 1.0, "l": 0.5}
# the charge pump's 1:10 mirrors: about 48 um (PMOS) and 30 um (NMOS) of output width at L = 0.5 um
PUMP_MIRRORS = [("pfet_01v8", 1.2), ("nfet_01v8", 0.75)]
VIA_STACKS = [("li1", "met4", Box(0, 0, 2.0, 2.0)), ("met1", "met3", Box(0, 0, 1.5, 1.5))]

# matched arrays: three devices of 2, 4 and 6 fingers in one row without a cascode
# and in two rows with one, and four devices of an odd count in each of two rows;
# the charge pump's two arrays (cp_array_n and cp_array_p) follow its sizing table
ARRAY_SIZE = {"w": 1.0, "l": 0.5}
ARRAYS = [
    ("nfet_01v8", {"A": (2, "G", "DA"), "B": (4, "G", "DB"), "C": (6, "H", "DC")}, None, 1),
    ("pfet_01v8", {"A": (2, "G", "NA", "DA"), "B": (4, "G", "NB", "DB"), "C": (6, "H", "NC", "DC")}, "K", 2),
    ("nfet_01v8", {"A": (2, "G", "NA", "DA"), "B": (2, "G", "NB", "DB"), "C": (6, "G", "NC", "DC"),
                   "D": (6, "G", "ND", "DD")}, "K", 2),
]
PUMP_ARRAYS = ("cp_array_n", "cp_array_p")

# MIM arrays of 1, 4 (inside a ring of dummies) and 10 units, and the charge pump's loop and DUM
# capacitors: four 15.65 um units for 2 pF on OUT, two for 1 pF on DUM, over VSS
MIMS = [
    {"w": 20.0, "l": 10.0, "rows": 1, "columns": 1},
    {"w": 8.0, "l": 8.0, "rows": 2, "columns": 2, "dummies": True},
    {"w": 6.0, "l": 6.0, "rows": 2, "columns": 5, "nets": [["A", "A", "A", "B", "B"], ["A", "A", "B", "B", "B"]]},
    {"w": 15.65, "l": 15.65, "rows": 2, "columns": 3, "bottom": "VSS",
     "nets": [["OUT", "OUT", "DUM"], ["OUT", "OUT", "DUM"]]},
]
# one unit over a matched pair whose wiring stays on met2 and below
OVER_PAIR = ("nfet_01v8", 2, 4)
OVER_PAIR_UNIT = {"w": 7.5, "l": 6.2}
# two devices in one ring, the left drain wired to the right gate by an L of met1
# then met2, the sources by a met3 supply strap. The right device sits ROUTED_DROP
# lower, so that the met1 leg passes over its gate.
ROUTED = ("nfet_01v8", 1.0, 0.5, 1)
ROUTED_DROP = 1.0
# small devices with met1 ports (device, w, l, nf, dummies): one finger, two fingers
# on one drain, and three or four, whose drains a met1 bar joins
MET1_POINTS = [
    ("nfet_01v8", 0.42, 0.15, 1, 0),
    ("nfet_01v8", 1.0, 0.15, 2, 0),
    ("pfet_01v8", 0.42, 0.15, 1, 0),
    ("pfet_01v8", 1.0, 0.15, 2, 0),
    ("nfet_01v8_lvt", 1.0, 0.15, 3, 0),
    ("pfet_01v8_hvt", 0.42, 0.15, 1, 0),
    ("pfet_01v8", 1.0, 0.15, 4, 1),
]


def contact_hole(ring):
    """The box inside the inner edge of a ring's tap contacts."""
    inner, width = ring.geometry["inner"], ring.geometry["width"]
    return inner.grow((width - tech.RULES["licon.1"]) / 2)


def in_ring(device_cell, name, kind=None, label=True, tie=None):
    """The cell centred in the ring of its polarity (or of kind), with its ports
    labelled on top unless label is false; refused where the ring leaves diffusion
    out of latch-up reach. With tie, the ring and the cell's body are on the cell's
    met1 port of that name (a source rail), joined by a strap down to the ring."""
    kind = kind or ring_kind(device_cell.geometry["device"])
    drawn = device_cell.bbox(["diff", "poly", "li1", "met1", "met2", "met3", "met4"])
    inner = Box(tech.snap_down(drawn.x0 - RING_CLEARANCE), tech.snap_down(drawn.y0 - RING_CLEARANCE),
                tech.snap_up(drawn.x1 + RING_CLEARANCE), tech.snap_up(drawn.y1 + RING_CLEARANCE))
    ring = guard_ring(kind, inner, name=f"{name}_ring")
    reach = ring_reach(device_cell.boxes("diff"), contact_hole(ring), device_cell.geometry.get("tap_contacts", ()))
    if reach > LATCHUP_REACH:
        raise ValueError(f"{name}: diffusion lies {reach} um from the ring's taps, over the "
                         f"{LATCHUP_REACH} um latch-up reach")
    body = "B"
    if tie is not None:
        port = device_cell.ports.get(tie)
        if port is None or port.layer != "met1" or tie == "B":
            raise ValueError(f"tie: {name} has no met1 port {tie!r} to put its ring on")
        if "B" in device_cell.ports:
            raise ValueError(f"tie: {name} has a body rail of its own (port B), which its ring would short")
        body = tie
    ports = [port for port in device_cell.port_order if port != "B" or tie is None]
    top = Cell(name, ports=ports)
    top.place(device_cell)
    top.place(ring)
    strap = tie if tie is not None else "B" if "B" in device_cell.ports else None
    if strap is not None:
        rail = device_cell.ports[strap].box
        top.rect("met1", Box(rail.x0, inner.y0 - ring.geometry["width"] / 2, rail.x1, rail.y0))
    top.connect("0", device_cell, [body if port == "B" else port for port in device_cell.port_order])
    for port in device_cell.ports.values():
        if port.name != "B" or tie is None:
            top.add_port(port.name, port.layer, port.box)
    if tie is None:
        top.add_port("B", "met1", ring.ports["B"].box)
    if label:
        top.label()
    top.rings.append({"name": ring.name, "kind": kind, "net": body,
                      "guards": [transistor.name for transistor in top.flat_transistors()]})
    return top


def pump_array(name):
    """cp_array_n or cp_array_p at the charge pump's sizing table, in its ring on
    the array's source rail (VSS, or VDD for the n-well)."""
    from spinel.blocks.charge_pump import netlist, sizing
    table = sizing.size(sizing.load_or_measure(sizing.DATA))
    array = netlist.array(table, name[-1])
    return in_ring(array, name, tie=array.geometry["rail"])


def alone(cell, name):
    """A cell with no device as a top cell, its ports labelled."""
    top = Cell(name, ports=list(cell.port_order))
    top.place(cell)
    top.connect("0", cell, cell.port_order)
    for port in cell.ports.values():
        top.add_port(port.name, port.layer, port.box)
    top.label()
    return top


def mim_over_pair(device, rows, nf, unit, name):
    """A matched pair in its ring under one MIM unit centred on the ring (ports
    TOP and BOT after the pair's)."""
    top = in_ring(matched_pair(device, nf=nf, rows=rows, **PAIR_SIZE), name, label=False)
    array = mim_array(unit["w"], unit["l"], 1, 1, name=f"{name}_mim")
    below, above = top.bbox(), array.bbox()
    placed = top.place(array, tech.snap(below.center[0] - above.center[0]),
                       tech.snap(below.center[1] - above.center[1]))
    top.connect("1", array, array.port_order)
    for port in placed.values():
        top.add_port(port.name, port.layer, port.box)
    top.label()
    return top


def routed_pair(device, w, l, nf, name):
    """Two devices side by side in one ring, routed: the left one's drain to the
    right one's gate (X), and both sources (S) by a supply strap."""
    unit = mosfet(device, w, l, nf)
    core = Cell(f"{name}_core", ports=["G", "X", "D", "S", "B"])
    router = Router(core)
    left = core.place(unit)
    router.obstacles(left, unit, {"D": "X", "G": "G", "S": "S"})
    right = core.place(unit, unit.keepout.width, -ROUTED_DROP)
    router.obstacles(right, unit, {"D": "D", "G": "X", "S": "S"})
    router.wire("X", left["D"], right["G"])
    router.wire("S", left["S"], right["S"], current=SUPPLY_CURRENT)
    core.connect("1", unit, ["X", "G", "S", "B"])
    core.connect("2", unit, ["D", "X", "S", "B"])
    for port, placed in (("G", left["G"]), ("X", left["D"]), ("D", right["D"]), ("S", left["S"])):
        core.add_port(port, placed.layer, placed.box)
    core.geometry = {"device": device}
    return in_ring(core, name)


def ring_alone(kind, inner=RING_ALONE, width=MIN_WIDTH, name=None):
    name = name or f"ring_{kind}"
    ring = guard_ring(kind, inner, width, name=f"{name}_core")
    top = Cell(name, ports=["B"])
    top.place(ring)
    top.add_port("B", "met1", ring.ports["B"].box)
    top.label()
    top.rings.append({"name": ring.name, "kind": kind, "net": "B", "guards": []})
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
    for device, rows, nf in PAIRS:
        name = f"sweep_{pair_name(device, nf=nf, rows=rows, **PAIR_SIZE)}"
        items.append((name, ring_kind(device), lambda device=device, rows=rows, nf=nf, name=name:
                      in_ring(matched_pair(device, nf=nf, rows=rows, **PAIR_SIZE), name)))
    mirrors = [(device, ratio, rows, MIRROR_SIZE["w"], 2 if ratio > 1 else 4)
               for device, ratio, rows in MIRRORS]
    mirrors += [(device, 10, 2, w, 4) for device, w in PUMP_MIRRORS]
    for device, ratio, rows, w, nf in mirrors:
        name = f"sweep_{mirror_name(device, w, MIRROR_SIZE['l'], ratio, nf, rows)}"
        items.append((name, ring_kind(device), lambda device=device, ratio=ratio, rows=rows, w=w, nf=nf, name=name:
                      in_ring(current_mirror(device, w, MIRROR_SIZE["l"], ratio, nf=nf, rows=rows), name)))
    for device, devices, cascode, rows in ARRAYS:
        counts = [entry[0] for entry in devices.values()]
        name = f"sweep_{array_name(device, ARRAY_SIZE['w'], ARRAY_SIZE['l'], counts, rows, cascode)}"
        items.append((name, ring_kind(device), lambda device=device, devices=devices, cascode=cascode, rows=rows,
                      name=name: in_ring(matched_array(device, devices=devices, rail="S", cascode=cascode, rows=rows,
                                                       **ARRAY_SIZE), name)))
    for name in PUMP_ARRAYS:
        device = "nfet_01v8" if name == "cp_array_n" else "pfet_01v8"
        items.append((name, ring_kind(device), lambda name=name: pump_array(name)))
    for bottom, top, box in VIA_STACKS:
        name = f"sweep_{via_stack_name(bottom, top, box)}"
        items.append((name, "substrate", lambda bottom=bottom, top=top, box=box, name=name:
                      in_ring(via_stack(bottom, top, box), name, "substrate")))
    for parameters in MIMS:
        shape = [parameters[key] for key in ("w", "l", "rows", "columns")]
        name = f"sweep_{mim_name(*shape, parameters.get('dummies', False))}"
        items.append((name, "none", lambda parameters=parameters, name=name:
                      alone(mim_array(**parameters), name)))
    device, rows, nf = OVER_PAIR
    name = f"sweep_mim_over_{pair_name(device, nf=nf, rows=rows, **PAIR_SIZE)}"
    items.append((name, ring_kind(device), lambda device=device, rows=rows, nf=nf, name=name:
                  mim_over_pair(device, rows, nf, OVER_PAIR_UNIT, name)))
    for kind in ("substrate", "nwell"):
        items.append((f"ring_{kind}", kind, lambda kind=kind: ring_alone(kind)))
    for name, kind, inner, width in DRAWN_RINGS:
        items.append((name, kind, lambda kind=kind, inner=inner, width=width, name=name:
                      ring_alone(kind, inner, width, name)))
    device, w, l, nf = ROUTED
    name = f"sweep_route_{cell_name(device, w, l, nf)}"
    items.append((name, ring_kind(device), lambda device=device, w=w, l=l, nf=nf, name=name:
                  routed_pair(device, w, l, nf, name)))
    for device, w, l, nf, dummies in MET1_POINTS:
        name = f"sweep_{cell_name(device, w, l, nf, dummies, 'met1')}"
        items.append((name, ring_kind(device), lambda device=device, w=w, l=l, nf=nf, dummies=dummies, name=name:
                      in_ring(mosfet(device, w, l, nf, dummies, ports="met1"), name)))
    return items


def entries():
    """(cell name, builder) for every sweep cell, in a fixed order."""
    return [(name, builder) for name, _, builder in _cells()]


def ring_kinds():
    """(cell name, kind of its ring) for every sweep cell."""
    return [(name, kind) for name, kind, _ in _cells()]


def names():
    return [name for name, _, _ in _cells()]


def ring_port(name):
    """The port that a sweep cell's ring is on: B, or for the charge pump's arrays
    the source rail it is tied to."""
    if name in PUMP_ARRAYS:
        from spinel.blocks.charge_pump import netlist
        return netlist.ARRAYS[name[-1]]["rail"]
    return "B"
