# ======================================================================
# buffer.py   DUM buffer layout, one ring per polarity
# ======================================================================

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from spinel import tech
from spinel.blocks.charge_pump import netlist
from spinel.primitives import Box, Cell, Port, Router
from spinel.primitives.guard_ring import MIN_WIDTH as RING_WIDTH
from spinel.primitives.mim import MARGIN
from spinel.sweep import RING_CLEARANCE, in_ring

R = tech.RULES
NAME = "cp_buffer"

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Each band holds one polarity in its ring: rows of devices left and right of a
# routing channel, each row listed from the channel outward. Every wire leaves
# its device along x on met2 to a met1 trunk in the channel, over the devices
# nearer the channel, so a device further out is raised until its wires pass
# their tracks. Sources on the band's rail run on met1 straight out to the ring.
BANDS = {
    "n": {"rail": "VSS", "kind": "substrate",
          "left": [["BFN"], ["BIN", "BON"]],
          "right": [["BCNL", "BBL", "BTN"], ["BCNR", "BBR", "BDPS"], ["BDN1", "BDN2"]]},
    "p": {"rail": "VDD", "kind": "nwell",
          "left": [["BFP"], ["BIP"]],
          "right": [["BCPL", "BCPR", "BAL", "BAR"], ["BTP", "BDNS", "BDP2"], ["BOP", "BDP1"]]},
}
# inputs leave to the left edge below the NMOS band's wiring and above the PMOS band's
LOW_PORTS = ["IREF", "NCAS", "OUT", "DUM"]
HIGH_PORTS = ["PBIAS", "PCAS"]
# the Miller units sit above the PMOS ring, their bottom plates joined on DUM
MILLERS = [("BCCP", "bgp"), ("BCCN", "bgn")]
MILLER_NETS = {net for _, net in MILLERS} | {"DUM"}

CORE_LAYERS = ["diff", "poly", "li1", "met1", "met2", "met3", "met4"]

# routing clearances (um), from the router's via pads (a via1 with its met2
# enclosure along the wire) and wires at the rule width
HALF = R["m1.1"] / 2
PAD = R["via.1a_a"] / 2 + R["via.5a"]
# trunk to trunk: two via pads and the spacing
PITCH = tech.snap_up(2 * PAD + R["m1.2"])
# centre to centre of two met2 wires of other nets, where one passes the other's via pad
PASSING = tech.snap_up(PAD + R["m2.1"] / 2 + R["m2.2"])
# a band's last via beyond the vias of its wires
EDGE = PITCH
# first and last trunk from the stacks: a via pad and the wide-metal spacing
CHANNEL_MARGIN = tech.snap_up(PAD + R["met1.3b"])
STAGGER_STEP = 0.05
# the top plates' met3 wires under the plates, each at a level of its own: half a
# via3 pad (the larger), and from level to level two pads and the met3 spacing
STRAP_HALF = R["via3.1_a"] / 2 + R["via3.5"]
STRAP_PITCH = tech.snap_up(2 * STRAP_HALF + R["m3.2"])
STRAP_FIRST = 0.3
BRIDGE_HEIGHT = 1.0
PORT_LENGTH = 0.5
# between the substrate ring's implant and the n-well ring's well: their keep-outs
RINGS_APART = tech.halo(["tap", "psdm", "licon1", "li1", "mcon", "met1"]) + tech.halo(["nwell"])


@dataclass
class Placed:
    label: str
    child: Cell
    nets: list
    side: str
    x: float
    y: float

    def box(self, layers=None):
        local = self.child.bbox(layers) if layers else _body(self.child)
        return Box(local.x0 + self.x, local.y0 + self.y, local.x1 + self.x, local.y1 + self.y)

    def net(self, port):
        return self.nets[self.child.port_order.index(port)]

    def ports(self):
        return {name: Port(name, port.layer, _moved(port.box, self.x, self.y))
                for name, port in self.child.ports.items()}


@dataclass
class Pin:
    net: str
    side: str
    y: float
    start: Port


def _moved(box, x, y):
    return Box(round(box.x0 + x, 4), round(box.y0 + y, 4), round(box.x1 + x, 4), round(box.y1 + y, 4))


def _body(cell):
    """Every drawn layer but the n-well, which the ring's own n-well covers."""
    return cell.bbox([layer for layer in cell.layers() if layer != "nwell"])


def _gap(cells):
    return 2 * tech.halo([layer for cell in cells for layer in cell.layers() if layer != "nwell"])


def _point(name, layer, x, y, half=HALF):
    return Port(name, layer, Box(tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half)))


# ----------------------------------------------------------------------
# Devices of a row, each raised clear of the wires nearer the channel
# ----------------------------------------------------------------------

def _pins(device, rail):
    """The wires a placed device sends to the channel: every port but the rail
    source of a device that reaches the ring, each at its centre line."""
    pins = []
    for name, port in device.ports().items():
        net = device.net(name)
        if port.layer == "met2":
            pins.append(Pin(net, device.side, tech.snap(port.box.center[1]), port))
            continue
        if net == rail:
            continue
        # a source bus: the via stands at the bus end nearest the channel
        box = port.box
        x = box.x1 - PAD if device.side == "left" else box.x0 + PAD
        y = tech.snap(box.center[1])
        pins.append(Pin(net, device.side, y, _point(name, "met1", x, y)))
    return pins


def _apart(pin, net, y):
    """Whether two wires' vias keep clear: other nets by PASSING, one net's vias on
    one trunk either at one height or a via pad and the spacing apart."""
    distance = abs(pin.y - y)
    if net != pin.net:
        return distance >= PASSING - 1e-9
    return distance < 1e-9 or distance >= 2 * PAD + R["m2.2"] - 1e-9


def _clear(far, nearer, rail, across=()):
    """Whether the wires of far pass every met2 centre line of the devices nearer
    the channel and keep their vias clear of the other side's (across), and a
    rail bus of a nearer device passes under far."""
    lines = [(pin.net, pin.y) for device in nearer for pin in _pins(device, rail)]
    for pin in _pins(far, rail):
        if not all(_apart(pin, net, y) for net, y in lines):
            return False
        if not all(_apart(pin, other.net, other.y) for other in across if other.net == pin.net):
            return False
    low = far.box(["met1"]).y0
    for device in nearer:
        bus = device.ports()["S"].box
        if device.net("S") == rail and not (far.net("S") == rail and abs(far.y - device.y) < 1e-9):
            if bus.y1 + R["m1.2"] > low + 1e-9:
                return False
    return True


def _row(cells, labels, side, channel_edge, base, gap, rail, across):
    placed = []
    edge = channel_edge
    for label in labels:
        child, nets = cells[label]
        body = _body(child)
        x = edge - body.x1 if side == "left" else edge - body.x0
        x = tech.snap(x)
        device = Placed(label, child, nets, side, x, tech.snap(base - body.y0))
        while not _clear(device, placed, rail, across):
            device.y = tech.snap(device.y + STAGGER_STEP)
        placed.append(device)
        box = device.box()
        edge = box.x0 - gap if side == "left" else box.x1 + gap
    return placed


def _stack(cells, rows, side, channel_edge, gap, rail, across=()):
    placed, base = [], 0.0
    for labels in rows:
        row = _row(cells, labels, side, channel_edge, base, gap, rail, across)
        placed += row
        base = tech.snap_up(max(device.box().y1 for device in row) + gap)
    return placed


# ----------------------------------------------------------------------
# Channel: a met1 trunk per net, in the fewest columns
# ----------------------------------------------------------------------

def _columns(spans, pins, count):
    """net -> column. Trunks whose spans meet take other columns, and of a left and
    a right wire that pass within PASSING of each other the left one's trunk lies
    further left, so neither wire reaches the other's via."""
    before = {net: set() for net in spans}
    lefts = [pin for pin in pins if pin.side == "left"]
    rights = [pin for pin in pins if pin.side == "right"]
    for left in lefts:
        for right in rights:
            if left.net != right.net and abs(left.y - right.y) < PASSING - 1e-9:
                before[right.net].add(left.net)
    share = {net: sum(pin.side == "right" for pin in pins if pin.net == net)
             / max(1, sum(pin.net == net for pin in pins)) for net in spans}
    column, taken = {}, [[] for _ in range(count)]
    waiting = set(spans)
    while waiting:
        ready = [net for net in waiting if before[net] <= set(column)]
        if not ready:
            raise ValueError(f"table: at these sizes the wires of {', '.join(sorted(waiting))} reach each "
                             f"other's vias from both sides of the channel, which BANDS must order otherwise")
        net = min(ready, key=lambda name: (share[name], spans[name][0], name))
        waiting.remove(net)
        low, high = spans[net]
        first = max([column[other] + 1 for other in before[net]], default=0)
        for index in range(first, count):
            if all(high + 2 * PAD + R["m1.2"] <= other_low or other_high + 2 * PAD + R["m1.2"] <= low
                   for other_low, other_high in taken[index]):
                column[net] = index
                taken[index].append((low, high))
                break
        else:
            raise ValueError(f"table: at these sizes the channel's {count} columns cannot take the trunk of {net}")
    return column


# ----------------------------------------------------------------------
# Bands: devices, wires to the channel and trunks, in their rings
# ----------------------------------------------------------------------

@dataclass
class Band:
    side: str
    rail: str
    kind: str
    devices: list
    pins: list
    frame: Box = None
    lowest: float = 0.0
    highest: float = 0.0

    def shift(self, dy):
        for device in self.devices:
            device.y = tech.snap(device.y + dy)
        self.pins = [Pin(pin.net, pin.side, tech.snap(pin.y + dy),
                         Port(pin.start.name, pin.start.layer, _moved(pin.start.box, 0, dy))) for pin in self.pins]
        self.lowest, self.highest = tech.snap(self.lowest + dy), tech.snap(self.highest + dy)
        self.frame = _moved(self.frame, 0, dy)

    @property
    def nets(self):
        return list(dict.fromkeys(pin.net for pin in self.pins))


def _plan(side, cells, edges):
    plan = BANDS[side]
    labels = [label for stack in ("left", "right") for row in plan[stack] for label in row]
    gap = _gap([cells[label][0] for label in labels])
    devices = _stack(cells, plan["left"], "left", edges[0], gap, plan["rail"])
    across = [pin for device in devices for pin in _pins(device, plan["rail"])]
    devices += _stack(cells, plan["right"], "right", edges[1], gap, plan["rail"], across)
    pins = [pin for device in devices for pin in _pins(device, plan["rail"])]
    band = Band(side, plan["rail"], plan["kind"], devices, pins)
    lines = [pin.y for pin in pins]
    band.lowest, band.highest = min(lines), max(lines)
    return band


def _ring_outer(frame):
    """The outer edge of the tap ring that in_ring draws round a frame."""
    inner = Box(tech.snap_down(frame.x0 - RING_CLEARANCE), tech.snap_down(frame.y0 - RING_CLEARANCE),
                tech.snap_up(frame.x1 + RING_CLEARANCE), tech.snap_up(frame.y1 + RING_CLEARANCE))
    return inner, inner.grow(RING_WIDTH)


def _tied(band):
    """The lowest left device on the rail, whose bus the ring's strap reaches."""
    return min((device for device in band.devices if device.side == "left" and device.net("S") == band.rail),
               key=lambda device: device.y)


def _band_cell(band, trunk_x, trunks, name):
    """The band's devices and wiring; ports are every net on a box of its trunk,
    and the rail on the bus of the lowest left device, where the ring's strap lands."""
    nets = [band.rail] + [net for net in trunks if net != band.rail]
    cell = Cell(f"{name}_core", ports=nets)
    router = Router(cell)
    for device in band.devices:
        ports = cell.place(device.child, device.x, device.y)
        router.obstacles(ports, device.child, {port: device.net(port) for port in device.child.ports})
        cell.connect(device.label, device.child, device.nets)

    # wires along x to the trunks, then the trunks
    for pin in band.pins:
        router.wire(pin.net, pin.start, _point(pin.net, "met1", trunk_x[pin.net], pin.y), layers=("met2", "met1"))
    for net, (low, high) in trunks.items():
        x = trunk_x[net]
        if high > low:
            router.wire(net, _point(net, "met1", x, low), _point(net, "met1", x, high), layers=("met2", "met1"))
        cell.add_port(net, "met1", Box(tech.snap(x - HALF), tech.snap(low - HALF), tech.snap(x + HALF),
                                       tech.snap(high + HALF)))

    cell.add_port(band.rail, "met1", _tied(band).ports()["S"].box)
    return cell


# ----------------------------------------------------------------------
# Both bands: frames, exits and the channel's columns
# ----------------------------------------------------------------------

def _frame(band, low, high):
    """The box that in_ring will find round the band's drawing: its devices and
    its trunks, which reach from low to high."""
    core = [device.box(CORE_LAYERS) for device in band.devices]
    return Box(min(box.x0 for box in core), min([box.y0 for box in core] + [tech.snap(low - HALF)]),
               max(box.x1 for box in core), max([box.y1 for box in core] + [tech.snap(high + HALF)]))


def _plans(cells, width):
    """Both bands, their stacks at the channel's edges, which both bands share;
    the frames of both are width wide where the stacks allow."""
    trial = {side: _plan(side, cells, (0.0, 0.0)) for side in BANDS}
    left = max(-min(device.box(CORE_LAYERS).x0 for device in band.devices if device.side == "left")
               for band in trial.values())
    right = max(max(device.box(CORE_LAYERS).x1 for device in band.devices if device.side == "right")
                for band in trial.values())
    return {side: _plan(side, cells, (tech.snap_up(left), tech.snap_down(max(width, left + right) - right)))
            for side in BANDS}


@dataclass
class Exits:
    """Where nets leave the bands: the inputs' heights, the NMOS band's top vias
    and the PMOS band's bottom and top vias."""
    low_ports: dict
    high_ports: dict
    low_top: float
    high_bottom: float
    high_top: float


def _exits(bands):
    """The inputs below every wire of the NMOS band and above every wire of the
    PMOS band, the nets of both bands and of the Miller units beyond every wire
    of their band; the PMOS band is moved up over the NMOS ring, the rings'
    keep-outs apart."""
    low, high = bands["n"], bands["p"]
    low_ports = {net: tech.snap(low.lowest - PASSING - index * PITCH) for index, net in enumerate(LOW_PORTS)}
    high_ports = {net: tech.snap(high.highest + PASSING + index * PITCH) for index, net in enumerate(HIGH_PORTS)}
    exits = Exits(low_ports, high_ports, tech.snap(low.highest + EDGE), tech.snap(high.lowest - EDGE),
                  tech.snap(max(high_ports.values()) + EDGE))
    low.frame = _frame(low, min(low_ports.values()), exits.low_top)
    high.frame = _frame(high, exits.high_bottom, exits.high_top)
    _, low_outer = _ring_outer(low.frame)
    dy = tech.snap_up(low_outer.y1 + R["nsd.5a"] + RINGS_APART + R["difftap.10"] + RING_WIDTH + RING_CLEARANCE
                      - high.frame.y0)
    high.shift(dy)
    exits.high_ports = {net: tech.snap(y + dy) for net, y in high_ports.items()}
    exits.high_bottom, exits.high_top = tech.snap(exits.high_bottom + dy), tech.snap(exits.high_top + dy)
    return exits


def _channel(bands, exits):
    """net -> x of its trunk, and each net's span of vias over both bands."""
    low, high = bands["n"], bands["p"]
    left = max(device.box().x1 for band in bands.values() for device in band.devices if device.side == "left")
    right = min(device.box().x0 for band in bands.values() for device in band.devices if device.side == "right")
    first = tech.snap_up(left + CHANNEL_MARGIN)
    count = int((right - CHANNEL_MARGIN - first) // PITCH + 1e-9) + 1
    if count < 1:
        raise ValueError("table: at these sizes the devices leave no routing channel between the stacks")
    spans = {}
    heights = [(pin.net, pin.y) for pin in low.pins + high.pins]
    heights += list(exits.low_ports.items()) + list(exits.high_ports.items())
    for net, y in heights:
        y0, y1 = spans.get(net, (y, y))
        spans[net] = (min(y0, y), max(y1, y))
    for net in set(low.nets) & set(high.nets):
        spans[net] = (min(spans[net][0], exits.low_top), max(spans[net][1], exits.high_bottom))
    for net in MILLER_NETS:
        spans[net] = (spans[net][0], exits.high_top)
    column = _columns(spans, low.pins + high.pins, count)
    return {net: tech.snap(first + index * PITCH) for net, index in column.items()}, spans


def _trunks(band, spans, bottom, top):
    return {net: (max(spans[net][0], bottom), min(spans[net][1], top)) for net in band.nets}


def _ringed(bands, trunk_x, spans, exits):
    """Each band as a cell in its ring, tied to its rail."""
    found = {}
    for band, bottom, top in ((bands["n"], bands["n"].frame.y0, exits.low_top),
                              (bands["p"], exits.high_bottom, exits.high_top)):
        name = f"{NAME}_{band.side}"
        core = _band_cell(band, trunk_x, _trunks(band, spans, bottom, top), name)
        if core.bbox(CORE_LAYERS) != band.frame:
            raise AssertionError(f"buffer: {name} draws {core.bbox(CORE_LAYERS)}, not its frame {band.frame}")
        found[band.side] = (in_ring(core, name, band.kind, label=False, tie=band.rail), core)
    return found


# ----------------------------------------------------------------------
# The buffer
# ----------------------------------------------------------------------

def draw(table):
    """cp_buffer: the DUM buffer of the sizing table, its NMOS band in a substrate
    ring on VSS under its PMOS band in an n-well ring on VDD, the Miller units above."""
    if not isinstance(table, dict):
        raise ValueError(f"table: expected the sizing table as a dict, got {type(table).__name__}")
    missing = [key for key in ("buffer", "mirror", "targets") if key not in table]
    if missing:
        raise ValueError(f"table: the sizing table has no {', '.join(missing)}")
    schematic = netlist.buffer(table).cell
    cells = {label: (child, nets) for label, child, nets in schematic.instances}
    miller = cells[MILLERS[0][0]][0]

    # the bands as wide as the two Miller units side by side
    plate = miller.bbox()
    width = tech.snap(2 * plate.width + 2 * tech.halo(miller.layers()) - 2 * (RING_CLEARANCE + RING_WIDTH))
    bands = _plans(cells, width)
    exits = _exits(bands)
    trunk_x, spans = _channel(bands, exits)
    rings = _ringed(bands, trunk_x, spans, exits)
    outer = {side: _ring_outer(band.frame) for side, band in bands.items()}

    top = Cell(NAME, ports=list(netlist.BUFFER_PORTS))
    router = Router(top)
    for side, label in (("n", "N"), ("p", "P")):
        ring = rings[side][0]
        ports = top.place(ring)
        view, nets = _rail_view(ring, bands[side])
        router.obstacles(ports | {name: view.ports[name] for name in view.ports if name not in ports}, view, nets)
        top.connect(label, ring, ring.port_order)
    if rings["p"][0].bbox().y0 - rings["n"][0].bbox().y1 < RINGS_APART - 1e-9:
        raise AssertionError("buffer: the two rings are drawn nearer than their keep-outs allow")

    # rail sources out to the ring's side, at the bus's own height
    for band in bands.values():
        inner, ring_box = outer[band.side]
        for device in band.devices:
            if device.net("S") != band.rail or device is _tied(band):
                continue
            bus = device.ports()["S"].box
            y = tech.snap(bus.center[1])
            if device.side == "left":
                start, end = bus.x0 + bus.height / 2, tech.snap((ring_box.x0 + inner.x0) / 2)
            else:
                start, end = bus.x1 - bus.height / 2, tech.snap((ring_box.x1 + inner.x1) / 2)
            router.wire(band.rail, _point(band.rail, "met1", start, y), _point(band.rail, "met1", end, y),
                        layers=("met1", "met2"), width=bus.height)

    # met2 across both rings between the bands
    for net in sorted(set(bands["n"].nets) & set(bands["p"].nets), key=lambda name: trunk_x[name]):
        router.wire(net, _point(net, "met1", trunk_x[net], exits.low_top),
                    _point(net, "met1", trunk_x[net], exits.high_bottom), layers=("met1", "met2"))

    # inputs out to the left edge on met2
    left_edge = min(box.x0 for _, box in outer.values())
    for net, y in list(exits.low_ports.items()) + list(exits.high_ports.items()):
        router.wire(net, _point(net, "met1", trunk_x[net], y), _point(net, "met2", left_edge + HALF, y),
                    layers=("met2", "met1"))
        top.add_port(net, "met2", Box(left_edge, tech.snap(y - HALF), tech.snap(left_edge + PORT_LENGTH),
                                      tech.snap(y + HALF)))

    _millers(top, router, miller, trunk_x, exits.high_top, left_edge, outer["p"][1].y1 + R["difftap.10"])

    # supplies on the rings' left sides
    for side, net in (("n", "VSS"), ("p", "VDD")):
        inner, ring_box = outer[side]
        top.add_port(net, "met1", Box(ring_box.x0, tech.snap(inner.y0 + 0.5), inner.x0, tech.snap(inner.y0 + 1.5)))
    top.label()

    # the other nets named on their trunks, for the geometry check
    number, datatype = tech.LABEL["met1"]
    for _, core in rings.values():
        for net, port in core.ports.items():
            if net not in top.ports:
                top.gds.add(gdstk.Label(net, port.box.center, layer=number, texttype=datatype))
    return top


def _millers(top, router, miller, trunk_x, trunk_top, left_edge, ring_top):
    """Both Miller units above the PMOS ring. Each top plate is reached by met2 up
    from its trunk, met3 along at a level of its own under the plates and met4 up
    to its cross, the met3 capm.11 from every plate; the bottom plates are joined
    by a met3 bridge, and DUM comes up into a plate's margin under the capm,
    where via2 keeps capm.8 and its met3 joins the plate."""
    plate = miller.bbox()
    levels = {net: tech.snap_up(ring_top + STRAP_FIRST + index * STRAP_PITCH)
              for index, (_, net) in enumerate(reversed(MILLERS))}
    plate_y = tech.snap_up(max(levels.values()) + STRAP_HALF + R["capm.11"] - MARGIN)
    placed = {}
    x = left_edge
    for label, net in MILLERS:
        ports = top.place(miller, x, plate_y)
        router.obstacles(ports, miller, {"TOP": net, "BOT": "DUM"})
        top.connect(label, miller, [net, "DUM"])
        placed[label] = _moved(plate, x - plate.x0, plate_y - plate.y0)
        x = tech.snap(x + plate.width + 2 * tech.halo(miller.layers()))

    # top plates
    for label, net in MILLERS:
        along = _along(miller, placed[label])
        router.wire(net, _point(net, "met3", trunk_x[net], levels[net]),
                    _point(net, "met4", along.center[0], along.y0 + 0.3), layers=("met3", "met4"))
        router.wire(net, _point(net, "met1", trunk_x[net], trunk_top), _point(net, "met3", trunk_x[net], levels[net]),
                    layers=("met1", "met2"))

    # bottom plates
    first, second = (placed[label] for label, _ in MILLERS)
    bridge_y = tech.snap(plate_y + BRIDGE_HEIGHT)
    router.wire("DUM", _point("DUM", "met3", first.x1 - 0.2, bridge_y, 0.15),
                _point("DUM", "met3", second.x0 + 0.2, bridge_y, 0.15), layers=("met3", "met3"))
    column_x = trunk_x["DUM"]
    landing = min(placed.values(), key=lambda box: max(box.x0 - column_x, column_x - box.x1))
    land_x = min(max(column_x, landing.x0 + 0.3), landing.x1 - 0.3)
    land = _point("DUM", "met3", land_x, tech.snap(landing.y0 + R["via2.1a_a"] / 2 + 0.05))
    trunk_end = _point("DUM", "met1", column_x, trunk_top)
    if land_x == column_x:
        router.wire("DUM", trunk_end, land, layers=("met1", "met2"))
    else:
        router.wire("DUM", land, trunk_end, layers=("met2", "met2"))


def _rail_view(ring, band):
    """A stand-in of a ringed band for the router, with a port on the bus of every
    rail source: the router names a child's metal through its ports, one box a net,
    and these buses join the rail only through the wires drawn at this level."""
    view = Cell(ring.name)
    view.ports = dict(ring.ports)
    nets = {port: port for port in ring.ports}
    for device in band.devices:
        if device.net("S") == band.rail:
            name = f"{band.rail}_{device.label}"
            view.ports[name] = Port(name, "met1", device.ports()["S"].box)
            nets[name] = band.rail
    return view, nets


def _along(miller, plate):
    """A unit's met4 strip along y, as placed at plate."""
    strip = max((box for box in miller.boxes("met4") if box.height > box.width), key=lambda box: box.height)
    origin = miller.bbox()
    return _moved(strip, plate.x0 - origin.x0, plate.y0 - origin.y0)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.blocks.charge_pump.buffer")
    parser.add_argument("--sizing", default="build/charge_pump/sizing.json")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    table = json.loads(Path(args.sizing).read_text())
    cell = draw(table)
    out = Path(args.out)
    cell.write_gds(out / "gds" / f"{NAME}.gds")
    cell.write_declaration(out / "geometry" / f"{NAME}.json")
    box = cell.bbox()
    print(f"wrote {out}/gds/{NAME}.gds and {out}/geometry/{NAME}.json, {box.width} x {box.height} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
