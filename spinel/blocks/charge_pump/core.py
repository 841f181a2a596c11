# ======================================================================
# core.py   steering core layout, switch pairs and their drivers
# ======================================================================

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from spinel import tech
from spinel.primitives import Box, Cell, Port, Router, guard_ring, mosfet
from spinel.primitives.finger_row import LATCHUP_REACH, ring_reach
from spinel.primitives.guard_ring import MIN_WIDTH as RING_WIDTH
from spinel.sweep import RING_CLEARANCE, contact_hole

R = tech.RULES
NAME = "cp_core"
PORTS = ["VDD", "VSS", "UP", "DN", "X", "Y", "OUT", "DUM"]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Four rings from the bottom: the DN chain's NMOS row with the NMOS pair in its
# middle, the DN chain's PMOS row, the UP chain's NMOS row, and the UP chain's
# PMOS row with the PMOS pair in its middle. A chain is one row of inverter
# columns, each NMOS below and its PMOS above the two rings' sides between them
# (the channel), so that a driver net crosses the channel once on met2. The DN
# chain is the UP chain mirrored in x, which puts the OUT switch of both pairs on
# the left. The substrate rings stand out left of the n-well rings for the VSS
# strap, the n-well rings right of them for the VDD strap.
#
# The drivers have met1 ports. In each row a driver's drain rises on met1 beside
# its own gate pad to a via at the pads' level and runs on over met1 to the gate pad
# of its load, so that the net's met2 is its crossing between the two vias and, for
# a final, its run to the switch gate, whose met2 port is kept: the switches'
# drains carry the pump current to the OUT and DUM wires on their full met1 strips.

WIRE          = R["m2.1"]
SPACE         = R["m2.2"]
VIA_SIDE      = tech.snap(R["via.1a_a"] + 2 * max(R["via.5a"], R["m2.5"]))
RAIL          = 0.30
SPINE         = VIA_SIDE
PORT_LENGTH   = 0.5
IMPLANT_SPACE = R["nsdm.1"]
# p tap to n-well, then the n-well over the n tap
RING_GAP      = tech.snap(R["difftap.11"] + R["difftap.10"])
STRAP_STEP    = tech.snap(RING_WIDTH + 2 * R["m1.2"])
# the wire of a pair that passes the other wire's via pad at the spine
EXIT_STEP     = tech.snap_up(VIA_SIDE / 2 + SPACE + WIRE / 2 + 0.03)
# a via pad beside a wire of another net, with a margin
PAD_STEP      = tech.snap(VIA_SIDE / 2 + SPACE + WIRE / 2 + 0.02)
DRIVER_PORTS  = "met1"

# what a ring keeps its clearance from
CONTENT = ["diff", "poly", "li1", "met1"]
# neighbouring columns of a row keep these rules between all their shapes
SPACINGS = {"diff": "difftap.3", "poly": "poly.2", "li1": "li.3", "met1": "m1.2", "licon1": "licon.2",
            "mcon": "ct.2", "npc": "npc.1", "met2": "m2.2"}

# each side: its input, the nets of its chain, and its two finals, each with the
# switch it drives and that switch's drain; the first final takes the true level
SIDES = {
    "U": {"input": "UP", "first": "UN1", "passed": "UT1", "true": "UA", "complement": "UB",
          "finals": (("GUB", "UPB", "SUP", "OUT"), ("GUD", "UPD", "SUPD", "DUM")), "pair": "p", "node": "X"},
    "D": {"input": "DN", "first": "DN1", "passed": "DT1", "true": "DA", "complement": "DB",
          "finals": (("GDB", "DNB", "SDND", "DUM"), ("GDD", "DND", "SDN", "OUT")), "pair": "n", "node": "Y"},
}
SWITCHES = ["SUP", "SUPD", "SDN", "SDND"]


# ----------------------------------------------------------------------
# The schematic's devices, from the sizing table
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    label: str
    device: str
    w: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str
    body: str

    @property
    def nets(self):
        return [self.drain, self.gate, self.source, self.body]

    @property
    def row(self):
        return "n" if self.device.startswith("n") else "p"


def _size(entry, key):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"table: no {key} in the sizing entry {entry!r}")
    return value


def parts(table):
    """Every device of the steering core by label, with its size and nets."""
    if not isinstance(table, dict) or not isinstance(table.get("switch"), dict) \
            or not isinstance(table.get("drivers"), dict):
        raise ValueError("table: expected the sizing table, with its switch and drivers entries")
    switch, drivers = table["switch"], table["drivers"]
    length = _size(drivers, "l")
    found = {}

    def add(label, device, w, l, nf, drain, gate, source, body):
        found[label] = Part(label, device, w, l, nf, drain, gate, source, body)

    def inverter(label, gate, out, size):
        add(f"{label}N", "nfet_01v8", _size(size, "n"), size.get("l_n", length), 1, out, gate, "VSS", "VSS")
        add(f"{label}P", "pfet_01v8", _size(size, "p"), size.get("l_p", length), 1, out, gate, "VDD", "VDD")

    # switches
    for side, polarity, device, rail in (("U", "p", "pfet_01v8", "VDD"), ("D", "n", "nfet_01v8", "VSS")):
        size = switch.get(polarity)
        for _, gate, label, drain in sorted(SIDES[side]["finals"], key=lambda final: final[3] != "OUT"):
            add(label, device, _size(size, "finger_w"), _size(size, "l"), _size(size, "nf"), drain, gate,
                SIDES[side]["node"], rail)

    # drivers: the true level through two inverters, the complement through a pass
    # gate and an inverter, each switch gate through one inverter more
    for side, nets in SIDES.items():
        second = drivers.get("up_second" if side == "U" else "dn_second")
        final = drivers.get("up_final" if side == "U" else "dn_final")
        gate = drivers.get("pass_gate")
        inverter(f"I{side}1", nets["input"], nets["first"], drivers.get("inverter"))
        inverter(f"I{side}2", nets["first"], nets["true"], second)
        add(f"I{side}GN", "nfet_01v8", _size(gate, "n"), length, 1, nets["passed"], "VDD", nets["input"], "VSS")
        add(f"I{side}GP", "pfet_01v8", _size(gate, "p"), length, 1, nets["passed"], "VSS", nets["input"], "VDD")
        inverter(f"I{side}3", nets["passed"], nets["complement"], second)
        (true_final, true_out, _, _), (complement_final, complement_out, _, _) = nets["finals"]
        inverter(true_final, nets["true"], true_out, final)
        inverter(complement_final, nets["complement"], complement_out, final)
    return found


def _mosfets(found):
    """Each device's cell, drawn once for each size and port layer."""
    drawn, cells = {}, {}
    for label, part in found.items():
        ports = "met2" if label in SWITCHES else DRIVER_PORTS
        key = (part.device, part.w, part.l, part.nf, ports)
        if key not in drawn:
            drawn[key] = mosfet(part.device, part.w, part.l, part.nf, ports=ports)
        cells[label] = drawn[key]
    return cells


def _columns(side, found):
    """The chain's six columns (NMOS, PMOS) from its input end: two inverters, the
    two finals in the middle, the complement's inverter and the pass gate."""
    finals = SIDES[side]["finals"]
    labels = [f"I{side}1", f"I{side}2", finals[0][0], finals[1][0], f"I{side}3", f"I{side}G"]
    return [(found[f"{label}N"], found[f"{label}P"]) for label in labels]


# ----------------------------------------------------------------------
# A device seen from its gate port: u along x from the port's left edge,
# v away from the channel from the port's channel-side edge
# ----------------------------------------------------------------------

class Outline:
    def __init__(self, cell):
        self.cell = cell
        gate = cell.ports["G"].box
        self.left, self.edge = gate.x0, gate.y1
        self.layers = set(cell.layers())

    def uv(self, box):
        return Box(round(box.x0 - self.left, 4), round(self.edge - box.y1, 4),
                   round(box.x1 - self.left, 4), round(self.edge - box.y0, 4))

    def port(self, name):
        return self.uv(self.cell.ports[name].box)

    def boxes(self, layer):
        return [self.uv(box) for box in self.cell.boxes(layer)] if layer in self.layers else []

    def extent(self, layers):
        boxes = [box for layer in layers for box in self.boxes(layer)]
        return _union(boxes) if boxes else None

    def drain_strip(self):
        """The met1 that the drain port stands on."""
        drain = self.port("D")
        return [box for box in self.boxes("met1")
                if box.x0 < drain.x1 and drain.x0 < box.x1 and box.y0 < drain.y1 and drain.y0 < box.y1]


def _union(boxes):
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def _pitch(left, right):
    """The least pitch of two devices of a row facing one way, left before right."""
    need = 0.0
    for layer, rule in SPACINGS.items():
        one, two = left.extent([layer]), right.extent([layer])
        if one is not None and two is not None:
            need = max(need, one.x1 + R[rule] - two.x0)
    return need


@dataclass(frozen=True)
class Riser:
    """A driver's drain taken up on met1 beside its own gate pad: u of the riser
    and of the via at its top, v of the pads' level and of the riser's foot."""
    rise: float
    via: float
    level: float
    foot: float

    @property
    def edge(self):
        """u of the riser's outer edge."""
        return self.rise + WIRE / 2


def _riser(view):
    pad, drain = view.port("G"), view.port("D")
    rise = tech.snap(max(pad.x1 + R["m1.2"] + WIRE / 2, drain.x0 + WIRE / 2))
    if rise - WIRE / 2 >= drain.x1:
        raise ValueError(f"table: the drain strip of {view.cell.name} lies under its own gate pad, where no "
                         f"riser reaches it")
    return Riser(rise, tech.snap(rise + (VIA_SIDE - WIRE) / 2), tech.snap(pad.center[1]),
                 tech.snap(drain.y0 + WIRE))


def _others(view):
    """A device's met1 but its gate pad, which a driver's output may reach."""
    pad = view.port("G")
    return [box for box in view.boxes("met1") if box != pad]


def _clear(view, boxes):
    """The least offset of boxes (met1 of other nets, u from their own origin) at
    which a driver's riser and via clear them."""
    riser = _riser(view)
    need = 0.0
    for box in boxes:
        need = max(need, riser.edge + R["m1.2"] - box.x0)
        if box.y0 < riser.level + VIA_SIDE / 2 + R["m1.2"]:
            need = max(need, riser.via + VIA_SIDE / 2 + R["m1.2"] - box.x0)
    return need


def _column_via(outline, column):
    """u of the via of a column's output, the same in both rows."""
    return max(_riser(outline[part.label]).via for part in column)


# ----------------------------------------------------------------------
# What both chains share, so that they are drawn alike
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    height: float          # channel, from the NMOS gate ports to the PMOS ones
    anchors: tuple         # each column's gate port edge, from the input end
    middle: float          # axis of the pairs
    switch_anchor: dict    # the left switch of the pair of each row
    rails: dict            # v of the supply rails of each row
    beyond: dict           # v past every driver's met1 of each row
    track: dict            # v of the input track's centre in each row
    exits: dict            # v of the DUM and the OUT wire beside each pair
    steps: dict            # how far the OUT wire of each pair runs outside the DUM one
    node: dict             # v of each pair's node via
    substrate_side: float  # the channel's side of the substrate ring (centre)
    nwell_side: float      # and of the n-well ring
    feed: float            # the inputs' level in the channel


def _frame(found, cells):
    outline = {label: Outline(cells[label]) for label in found}
    columns = {side: _columns(side, found) for side in SIDES}

    # pitches of the outer columns, the same from both ends of both chains
    def pitch(first, second):
        need = 0.0
        for side in SIDES:
            for one, two in ((columns[side][first], columns[side][second]),
                             (columns[side][5 - first], columns[side][5 - second])):
                for left, right in zip(one, two):
                    view, other = outline[left.label], outline[right.label]
                    need = max(need, _pitch(view, other), _clear(view, _others(other)))
        return tech.snap_up(need)

    first = pitch(0, 1)
    second = tech.snap(first + pitch(1, 2))
    outer = (0.0, first, second)

    # middle: each pair's left switch a diffusion space past its final
    middle, switch_anchor = 0.0, {}
    for nets in SIDES.values():
        view, switch_view = outline[f"{nets['finals'][0][0]}{nets['pair'].upper()}"], outline[nets["finals"][0][2]]
        final, switch = view.extent(["diff"]), switch_view.extent(["diff"])
        # the switch faces the final with its far end: its met1 from its diffusion's near edge
        facing = [Box(switch.x1 - box.x1, box.y0, switch.x1 - box.x0, box.y1) for box in _others(switch_view)]
        start = second + max(final.x1 + R["difftap.3"], _clear(view, facing))
        switch_anchor[nets["pair"]] = tech.snap(start + switch.x1)
        middle = max(middle, start + switch.width + R["difftap.3"] / 2)
    middle = tech.snap_up(middle)
    anchors = outer + tuple(tech.snap(2 * middle - anchor) for anchor in reversed(outer))

    # channel across both rings' sides
    excess = max(-outline[label].extent(CONTENT).y0 for label in found)
    excess = max([excess] + [VIA_SIDE / 2 - _riser(outline[label]).level for label in found if label not in SWITCHES])
    clearance = tech.snap(excess + RING_CLEARANCE)
    height = tech.snap(2 * (clearance + RING_WIDTH) + RING_GAP)

    # rails past the drains and the pass gate's source pads; input track past all
    rails, beyond, track = {}, {}, {}
    for row in ("n", "p"):
        drivers = [part for side in SIDES for column in columns[side] for part in column if part.row == row]
        reach = 0.0
        for part in drivers:
            view = outline[part.label]
            if part.source in ("VSS", "VDD"):
                reach = max(reach, max(box.y1 for box in view.drain_strip()))
            else:
                source = view.port("S")
                reach = max(reach, view.extent(["met1"]).y1, source.center[1] + VIA_SIDE / 2)
        low = tech.snap_up(reach + R["m1.2"])
        rails[row] = (low, tech.snap(low + RAIL))
        beyond[row] = max([rails[row][1]] + [outline[part.label].extent(["met1"]).y1 for part in drivers])
        track[row] = tech.snap_up(beyond[row] + R["m1.2"] + VIA_SIDE / 2)

    # OUT and DUM past each pair's row; a pair's node via past them both. The pair
    # whose drains stand nearer gets the larger step, so that one spine spacing gives
    # both pairs' wires equal lengths.
    apart = {}
    for nets in SIDES.values():
        drain = outline[nets["finals"][0][2]].port("D").center[0]
        apart[nets["pair"]] = 2 * (middle - switch_anchor[nets["pair"]] + drain)
    exits, steps, node = {}, {}, {}
    for row, other in (("n", "p"), ("p", "n")):
        steps[row] = tech.snap_up(EXIT_STEP + max(0.0, apart[other] - apart[row]))
        inner = tech.snap_up(beyond[row] + SPACE + WIRE / 2)
        exits[row] = (inner, tech.snap(inner + steps[row]))
        bar = outline[next(nets["finals"][0][2] for nets in SIDES.values() if nets["pair"] == row)].port("S")
        node[row] = max(tech.snap(bar.center[1]), tech.snap_up(exits[row][1] + WIRE / 2 + SPACE + VIA_SIDE / 2))

    side = tech.snap(clearance + RING_WIDTH / 2)
    return Frame(height, anchors, middle, switch_anchor, rails, beyond, track, exits, steps, node, side,
                 tech.snap(height - side), tech.snap(height / 2))


# ----------------------------------------------------------------------
# Sketch of a chain in its own frame: x from the input end's gate port,
# y from the NMOS gate ports' channel-side edge
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class At:
    """A point of the sketch on a layer."""
    layer: str
    x: float
    y: float


@dataclass(frozen=True)
class On:
    """A placed device's port."""
    label: str
    port: str


@dataclass
class Sketch:
    height: float
    placements: dict = field(default_factory=dict)
    wires: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)

    def place(self, label, cell, anchor, direction, row):
        self.placements[label] = (cell, Outline(cell), tech.snap(anchor), direction, row)

    def local(self, label, box):
        """A device's (u, v) box in the sketch's frame."""
        _, _, anchor, direction, row = self.placements[label]
        x0, x1 = sorted((anchor + direction * box.x0, anchor + direction * box.x1))
        y0, y1 = (-box.y1, -box.y0) if row == "n" else (self.height + box.y0, self.height + box.y1)
        return Box(round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))

    def x(self, label, u):
        _, _, anchor, direction, _ = self.placements[label]
        return tech.snap(anchor + direction * u)

    def y(self, row, v):
        return tech.snap(-v if row == "n" else self.height + v)

    def wire(self, net, start, end, layers=("met2", "met2"), width=None, ring=False):
        # ring: the wire ends on a ring's side, so it waits for the rings
        self.wires.append((net, start, end, layers, width, ring))


def _chain(side, found, cells, frame):
    nets = SIDES[side]
    columns = _columns(side, found)
    sketch = Sketch(frame.height)
    for (n_part, p_part), anchor, direction in zip(columns, frame.anchors, (1, 1, 1, -1, -1, -1)):
        sketch.place(n_part.label, cells[n_part.label], anchor, direction, "n")
        sketch.place(p_part.label, cells[p_part.label], anchor, direction, "p")
    pair = nets["pair"]
    left, right = nets["finals"][0][2], nets["finals"][1][2]
    sketch.place(left, cells[left], frame.switch_anchor[pair], -1, pair)
    sketch.place(right, cells[right], 2 * frame.middle - frame.switch_anchor[pair], 1, pair)
    outline = {label: placed[1] for label, placed in sketch.placements.items()}

    def output(column, loads):
        """A column's drains up to their vias, the crossing between the vias, and in
        each row a met1 run on to the gate pad of its load there. Returns the vias."""
        via = _column_via(outline, columns[column])
        vias = {}
        for part in columns[column]:
            riser = _riser(outline[part.label])
            level = sketch.y(part.row, riser.level)
            vias[part.row] = start = At("met1", sketch.x(part.label, via), level)
            load = loads.get(part.row)
            if load is not None:
                pad = outline[load].port("G")
                if not pad.y0 + WIRE / 2 <= riser.level <= pad.y1 - WIRE / 2:
                    raise ValueError(f"table: the gate pads of {part.label} and {load} stand at different levels")
                start = At("met1", sketch.x(load, pad.center[0]), level)
            foot = At("met1", sketch.x(part.label, riser.rise), sketch.y(part.row, riser.foot))
            sketch.wire(part.drain, start, foot, layers=("met1", "met1"))
        sketch.wire(columns[column][0].drain, vias["n"], vias["p"])
        return vias

    # stage to stage, then each final on met2 to its switch's gate at the pads' level
    for source, target in ((0, 1), (1, 2), (5, 4), (4, 3)):
        output(source, {part.row: part.label for part in columns[target]})
    for column, switch in ((2, left), (3, right)):
        via = output(column, {})[pair]
        gate = sketch.local(switch, outline[switch].port("G"))
        near = gate.x0 + WIRE / 2 if gate.x0 > via.x else gate.x1 - WIRE / 2
        sketch.wire(columns[column][0].drain, At("met2", via.x, via.y), At("met2", tech.snap(near), via.y))

    def outside(column, net):
        """A via beyond an outer column's met1, away from its output, and in each row a
        met1 run from the gate pad to it. Returns u of the via and the pads' levels."""
        parts = columns[column]
        u = tech.snap(min(box.x0 for part in parts for box in _others(outline[part.label])) - R["m1.2"] - VIA_SIDE / 2)
        levels = {}
        for part in parts:
            levels[part.row] = sketch.y(part.row, _riser(outline[part.label]).level)
            if net is not None:
                sketch.wire(net, On(part.label, "G"), At("met1", sketch.x(part.label, u), levels[part.row]),
                            layers=("met1", "met1"))
        return u, levels

    # input: the UP chain's track below its NMOS row, the DN chain's above its PMOS row
    row = "n" if side == "U" else "p"
    track = sketch.y(row, frame.track[row])
    inner, levels = outside(0, nets["input"])
    first = sketch.x(columns[0][0].label, inner)
    stops = [track, levels["n"], levels["p"]] if row == "n" else [levels["n"], levels["p"], track]
    for low, high in zip(stops, stops[1:]):
        sketch.wire(nets["input"], At("met1", first, low), At("met1", first, high))

    # pass gate: its gates across to the ring sides, its sources out to the input
    pass_n, pass_p = columns[5]
    ground, levels = outside(5, None)
    tie = tech.snap(ground - PAD_STEP)
    end = tech.snap(tie - PAD_STEP - VIA_SIDE / 2 + WIRE / 2)
    x_ground, x_tie, x_end = (sketch.x(pass_n.label, u) for u in (ground, tie, end))
    sketch.wire("VDD", On(pass_n.label, "G"), At("met1", x_tie, levels["n"]), layers=("met1", "met1"))
    sketch.wire("VSS", On(pass_p.label, "G"), At("met1", x_ground, levels["p"]), layers=("met1", "met1"))
    sketch.wire("VDD", At("met1", x_tie, levels["n"]), At("met1", x_tie, frame.nwell_side), ring=True)
    sketch.wire("VSS", At("met1", x_ground, levels["p"]), At("met1", x_ground, frame.substrate_side), ring=True)
    levels = {}
    for part in (pass_n, pass_p):
        levels[part.row] = sketch.y(part.row, outline[part.label].port("S").center[1])
        sketch.wire(nets["input"], On(part.label, "S"), At("met1", x_end, levels[part.row]), layers=("met1", "met1"))
    stops = [track, levels["n"], levels["p"]] if row == "n" else [levels["n"], levels["p"], track]
    for low, high in zip(stops, stops[1:]):
        sketch.wire(nets["input"], At("met1", x_end, low), At("met1", x_end, high))
    sketch.wire(nets["input"], At("met1", first, track), At("met1", x_end, track), layers=("met1", "met1"))
    sketch.marks["input"] = (first, x_end)

    # sources down to the rails, a half each side of the pair
    for row, rail in (("n", "VSS"), ("p", "VDD")):
        y = sketch.y(row, sum(frame.rails[row]) / 2)
        halves = []
        for members in (columns[:3], columns[3:]):
            xs = []
            for part in (part for column in members for part in column if part.row == row and part.source == rail):
                source = outline[part.label].port("S")
                x = sketch.x(part.label, source.center[0])
                sketch.wire(rail, On(part.label, "S"), At("met1", x, y), layers=("met1", "met1"),
                            width=tech.snap(source.width))
                xs.append(x)
            halves.append((min(xs), max(xs)))
        sketch.marks[row] = (y, halves)

    # the pair's node: a bar between its two sources, its via past the OUT and DUM wires
    source = outline[left].port("S")
    sketch.wire(nets["node"], On(left, "S"), On(right, "S"), layers=("met1", "met1"), width=tech.snap(source.height))
    bar, via = sketch.y(pair, source.center[1]), sketch.y(pair, frame.node[pair])
    if via != bar:
        sketch.wire(nets["node"], At("met1", frame.middle, bar), At("met1", frame.middle, via), layers=("met1", "met1"))
    sketch.marks["node"] = (frame.middle, via)
    return sketch


# ----------------------------------------------------------------------
# A sketch drawn into a cell, at an x origin, a sense (-1 mirrors it) and a y origin
# ----------------------------------------------------------------------

# (x reflected, y reflected) -> rotation and mirror, as Cell.place applies them
FLIPS = {(False, False): (0, False), (True, False): (180, True), (False, True): (0, True), (True, True): (180, False)}


def point(layer, x, y, net):
    return Port(net, layer, Box(x, y, x, y))


def route(router, record, net, start, end, layers=("met2", "met2"), width=None, part=None):
    """A router wire, kept with its centre line for the drawing's own checks."""
    router.wire(net, start, end, layers=layers, width=width)
    (ax, ay), (bx, by) = [[tech.snap(value) for value in port.box.center] for port in (start, end)]
    points = [[ax, ay], [bx, ay], [bx, by]]
    record.append({"net": net, "layers": list(layers), "width": width or WIRE, "part": part,
                   "points": [p for index, p in enumerate(points) if index == 0 or p != points[index - 1]]})


class Drawn:
    def __init__(self, sketch, x, sense, y):
        self.sketch, self.origin_x, self.sense, self.origin_y = sketch, x, sense, y
        self.ports = {}

    def x(self, value):
        return tech.snap(self.origin_x + self.sense * value)

    def y(self, value):
        return tech.snap(self.origin_y + value)

    def box(self, box):
        x0, x1 = sorted((self.x(box.x0), self.x(box.x1)))
        return Box(x0, self.y(box.y0), x1, self.y(box.y1))

    def device_box(self, label, layers):
        _, view, _, _, _ = self.sketch.placements[label]
        return self.box(self.sketch.local(label, view.extent(layers)))

    def port(self, ref, net):
        if isinstance(ref, On):
            return self.ports[ref.label][ref.port]
        return point(ref.layer, self.x(ref.x), self.y(ref.y), net)

    def place(self, cell, router, found):
        for label, (child, view, anchor, direction, row) in self.sketch.placements.items():
            flip_x, flip_y = self.sense * direction < 0, row == "p"
            rotation, mirror = FLIPS[flip_x, flip_y]
            gate_x, gate_y = self.x(anchor), self.y(0.0 if row == "n" else self.sketch.height)
            x = tech.snap(gate_x + view.left if flip_x else gate_x - view.left)
            y = tech.snap(gate_y + view.edge if flip_y else gate_y - view.edge)
            self.ports[label] = cell.place(child, x, y, rotation, mirror)
            part = found[label]
            router.obstacles(self.ports[label], child, {"D": part.drain, "G": part.gate, "S": part.source})

        # implants of neighbouring devices of a row joined where they would stand too close
        for row, layer in (("n", "nsdm"), ("p", "psdm")):
            boxes = sorted((self.device_box(label, [layer]) for label, placed in self.sketch.placements.items()
                            if placed[4] == row), key=lambda box: box.x0)
            for left, right in zip(boxes, boxes[1:]):
                if 0 < right.x0 - left.x1 < IMPLANT_SPACE - 1e-9:
                    cell.rect(layer, Box(left.x1, max(left.y0, right.y0), right.x0, min(left.y1, right.y1)))

    def route(self, router, record, rings=True):
        for net, start, end, layers, width, ring in self.sketch.wires:
            if rings or not ring:
                route(router, record, net, self.port(start, net), self.port(end, net), layers, width)


def _content(cell, layers=CONTENT):
    wanted = {tech.DRAWING[layer] for layer in layers}
    boxes = []
    for polygon in cell.gds.get_polygons():
        if (polygon.layer, polygon.datatype) in wanted:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(Box(x0, y0, x1, y1))
    return boxes


# ----------------------------------------------------------------------
# The core
# ----------------------------------------------------------------------

def draw(table):
    """cp_core: both switch pairs and their drivers in four rings, wired, with
    its ports labelled and its devices and rings declared."""
    found = parts(table)
    cells = _mosfets(found)
    frame = _frame(found, cells)
    sketches = {side: _chain(side, found, cells, frame) for side in SIDES}
    senses = {"U": (0.0, 1), "D": (tech.snap(2 * frame.middle), -1)}

    # each chain alone first, for the extents of its two rows
    extents = {}
    for side, (x, sense) in senses.items():
        trial = Cell(f"{NAME}_trial")
        router = Router(trial)
        drawn = Drawn(sketches[side], x, sense, 0.0)
        drawn.place(trial, router, found)
        drawn.route(router, [], rings=False)
        boxes = _content(trial)
        extents[side, "n"] = _union([box for box in boxes if box.center[1] < frame.height / 2]).snapped()
        extents[side, "p"] = _union([box for box in boxes if box.center[1] >= frame.height / 2]).snapped()

    # the DN chain at the bottom, the UP chain one ring gap above it
    rise = tech.snap(extents["D", "p"].y1 + 2 * (RING_CLEARANCE + RING_WIDTH) + RING_GAP - extents["U", "n"].y0)
    origins = {"D": 0.0, "U": rise}
    core = Cell(NAME, ports=PORTS)
    router = Router(core)
    record = []
    drawn = {side: Drawn(sketches[side], *senses[side], origins[side]) for side in SIDES}
    for side in SIDES:
        drawn[side].place(core, router, found)
    rings = _rings(core, router, drawn, extents, frame)
    for side in SIDES:
        drawn[side].route(router, record)
    _supplies(router, record, drawn, rings, frame)
    spines = _exits(core, router, record, drawn, frame)
    _ends(core, router, record, drawn, frame, rings, spines)

    # the driver nets get a name label without a pin, on their first met2 wire, so
    # that the geometry check can tell the drivers' fingers apart
    named = set(PORTS)
    layer, texttype = tech.LABEL["met2"]
    for wire in record:
        if wire["net"] not in named and wire["layers"] == ["met2", "met2"]:
            (x0, y0), (x1, y1) = wire["points"][:2]
            core.gds.add(gdstk.Label(wire["net"], (tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2)),
                                     layer=layer, texttype=texttype))
            named.add(wire["net"])

    # the schematic's devices on its nets, and the rings that guard them
    for label in SWITCHES + [label for label in found if label not in SWITCHES]:
        core.connect(label, cells[label], found[label].nets)
    for ring, kind, net, guards in rings.values():
        core.rings.append({"name": ring.name, "kind": kind, "net": net,
                           "guards": [f"{label}/{cells[label].transistors[0].name}" for label in guards]})
    core.geometry = {
        "wires": record,
        "middle": frame.middle,
        "ports": {label: {name: [port.box.x0, port.box.y0, port.box.x1, port.box.y1] for name, port in placed.items()}
                  for side in SIDES for label, placed in drawn[side].ports.items()},
    }
    return core


def _rings(core, router, drawn, extents, frame):
    """A substrate ring at VSS round each chain's NMOS row and an n-well ring at VDD
    round its PMOS row, their sides in the channel at the frame's places."""
    low = min(box.x0 for box in extents.values())
    high = max(box.x1 for box in extents.values())
    spans = {"n": (tech.snap_down(low - RING_CLEARANCE - STRAP_STEP), tech.snap_up(high + RING_CLEARANCE)),
             "p": (tech.snap_down(low - RING_CLEARANCE), tech.snap_up(high + RING_CLEARANCE + STRAP_STEP))}
    edge = tech.snap(frame.substrate_side - RING_WIDTH / 2)
    rings = {}
    for side, tag in (("D", "dn"), ("U", "up")):
        base = drawn[side].origin_y
        for row, kind, net in (("n", "substrate", "VSS"), ("p", "nwell", "VDD")):
            x0, x1 = spans[row]
            if row == "n":
                inner = Box(x0, tech.snap_down(base + extents[side, row].y0 - RING_CLEARANCE), x1,
                            tech.snap(base + edge))
            else:
                inner = Box(x0, tech.snap(base + frame.height - edge), x1,
                            tech.snap_up(base + extents[side, row].y1 + RING_CLEARANCE))
            ring = guard_ring(kind, inner, name=f"{NAME}_ring_{tag}_{row}")
            router.obstacles(core.place(ring), ring, {"B": net})
            sketch = drawn[side].sketch
            guards = [label for label, placed in sketch.placements.items() if placed[4] == row]
            reach = ring_reach([drawn[side].device_box(label, ["diff"]) for label in guards], contact_hole(ring))
            if reach > LATCHUP_REACH:
                raise ValueError(f"table: diffusion in {ring.name} lies {reach} um from its taps, over the "
                                 f"{LATCHUP_REACH} um latch-up reach")
            rings[side, row] = (ring, kind, net, guards)
    return rings


def _supplies(router, record, drawn, rings, frame):
    """Each rail half out to its ring's nearer side, and the straps between the rings."""
    for side in SIDES:
        for row, net in (("n", "VSS"), ("p", "VDD")):
            inner = rings[side, row][0].geometry["inner"]
            y, halves = drawn[side].sketch.marks[row]
            y = drawn[side].y(y)
            for low, high in halves:
                ends = sorted((drawn[side].x(low), drawn[side].x(high)))
                if sum(ends) / 2 < frame.middle:
                    start, end = tech.snap(inner.x0 - RING_WIDTH / 2), ends[1]
                else:
                    start, end = tech.snap(inner.x1 + RING_WIDTH / 2), ends[0]
                route(router, record, net, point("met1", start, y, net), point("met1", end, y, net),
                      ("met1", "met1"), RAIL, part="rail")

    # the substrate rings joined left of the n-well ring between them, the n-well rings right
    for row, net in (("n", "VSS"), ("p", "VDD")):
        lower, upper = rings["D", row][0].geometry["inner"], rings["U", row][0].geometry["inner"]
        x = tech.snap(lower.x0 - RING_WIDTH / 2) if row == "n" else tech.snap(lower.x1 + RING_WIDTH / 2)
        route(router, record, net, point("met1", x, tech.snap(lower.y1 + RING_WIDTH / 2), net),
              point("met1", x, tech.snap(upper.y0 - RING_WIDTH / 2), net), ("met1", "met1"), RING_WIDTH,
              part="strap")


def _exits(core, router, record, drawn, frame):
    """OUT and DUM from both pairs to two met1 spines right of the rings. The wire of
    a pair's left (OUT) switch runs outside the other, and the spines stand apart by
    what gives a pair's two wires one length; both spines span the same height."""
    pairs = {"top": (drawn["U"], "SUP", "SUPD"), "bottom": (drawn["D"], "SDN", "SDND")}
    up, down = drawn["U"], drawn["D"]
    dum_y = {"top": up.y(frame.height + frame.exits["p"][0]), "bottom": down.y(-frame.exits["n"][0])}
    out_y = {"top": up.y(frame.height + frame.exits["p"][1]), "bottom": down.y(-frame.exits["n"][1])}
    out_x, dum_x = (tech.snap(up.ports[label]["D"].box.center[0]) for label in ("SUP", "SUPD"))

    edge = max(box.x1 for box in _content(core, ["met1"]))
    x_out = tech.snap_up(edge + R["met1.3b"] + SPINE / 2)
    x_dum = tech.snap(x_out + frame.steps["p"] + dum_x - out_x)
    spines = {}
    for net, x in (("OUT", x_out), ("DUM", x_dum)):
        route(router, record, net, point("met1", x, out_y["bottom"], net), point("met1", x, out_y["top"], net),
              ("met1", "met1"), SPINE, part="spine")
        spines[net] = Box(x - SPINE / 2, out_y["bottom"] - SPINE / 2, x + SPINE / 2, out_y["top"] + SPINE / 2)
    for part, (placed, out, dum) in pairs.items():
        for net, label, x, y in (("OUT", out, x_out, out_y[part]), ("DUM", dum, x_dum, dum_y[part])):
            route(router, record, net, point("met1", x, y, net), placed.ports[label]["D"], part=part)
    return spines


def _ends(core, router, record, drawn, frame, rings, spines):
    """The inputs in from the left edge, X out at the top and Y at the bottom, and
    every port labelled."""
    edges = core.bbox()
    for side in SIDES:
        net = SIDES[side]["input"]
        first, last = drawn[side].sketch.marks["input"]
        target = min(drawn[side].x(first), drawn[side].x(last))
        y = drawn[side].y(frame.feed)
        route(router, record, net, point("met2", tech.snap(edges.x0 + WIRE / 2), y, net), point("met2", target, y, net),
              part="input")
        core.add_port(net, "met2", Box(edges.x0, y - WIRE / 2, edges.x0 + PORT_LENGTH, y + WIRE / 2))
    for side, edge, sign in (("U", edges.y1, -1), ("D", edges.y0, 1)):
        net = SIDES[side]["node"]
        x, y = drawn[side].sketch.marks["node"]
        x, y = drawn[side].x(x), drawn[side].y(y)
        route(router, record, net, point("met1", x, y, net), point("met2", x, tech.snap(edge + sign * WIRE / 2), net),
              part="node")
        low, high = sorted((edge, tech.snap(edge + sign * PORT_LENGTH)))
        core.add_port(net, "met2", Box(x - WIRE / 2, low, x + WIRE / 2, high))

    top = rings["U", "p"][0].geometry["inner"]
    core.add_port("VDD", "met1", Box(top.x0 - RING_WIDTH, top.y1, top.x1 + RING_WIDTH, top.y1 + RING_WIDTH))
    bottom = rings["D", "n"][0].geometry["inner"]
    core.add_port("VSS", "met1", Box(bottom.x0 - RING_WIDTH, bottom.y0 - RING_WIDTH, bottom.x1 + RING_WIDTH,
                                     bottom.y0))
    for net, box in spines.items():
        core.add_port(net, "met1", box)
    core.label()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.blocks.charge_pump.core")
    parser.add_argument("--sizing", default="build/charge_pump/sizing.json")
    parser.add_argument("--gds", default=f"build/gds/{NAME}.gds")
    parser.add_argument("--declaration", default=f"build/geometry/{NAME}.json")
    args = parser.parse_args(argv)
    table = json.loads(Path(args.sizing).read_text())
    cell = draw(table)
    cell.write_gds(args.gds)
    cell.write_declaration(args.declaration)
    print(f"wrote {args.gds} and {args.declaration} from {args.sizing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
