# ======================================================================
# test_core.py   steering core layout against its subcircuit
# ======================================================================

from collections import Counter

import klayout.db as kdb
import pytest

import drawn
from spinel import tech
from spinel.blocks.charge_pump import core, netlist
from spinel.checks import geometry, rings
from spinel.primitives import Box

DBU = 0.001
R = tech.RULES
# each UP driver net and the DN net drawn in its place
COUNTERPARTS = {"UN1": "DN1", "UA": "DA", "UT1": "DT1", "UB": "DB", "UPB": "DNB", "UPD": "DND"}
# routed wire of one driver net, past which the drivers pay more than today's drawing
DRIVER_WIRE = 4.5


@pytest.fixture(scope="module")
def cell(table):
    return core.draw(table)


@pytest.fixture(scope="module")
def layout(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    gds = cell.write_gds(folder / "cp_core.gds")
    declaration = cell.write_declaration(folder / "cp_core.json")
    loaded, top = rings.load(gds)
    return loaded, top, rings.Nets(loaded, top), gds, declaration


def _devices(cell):
    return sorted((t.name, t.model, t.drain, t.gate, t.source, t.body, t.w, t.l, t.nf) for t in cell.flat_transistors())


def _length(wire):
    points = wire["points"]
    return round(sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:])), 4)


def _net_metal(layout, port, layer):
    """The drawn shapes on a layer of the net that a port's label names."""
    loaded, top, nets, _, _ = layout
    (label_layer, where), = rings.labels(loaded, top, port)
    net = nets.probe(label_layer, where)
    return nets.l2n.shapes_of_net(net, nets.layers[layer], True)


def _half(region, box):
    return (region & kdb.Region(kdb.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(DBU))).area()


# ----------------------------------------------------------------------
# Devices and ports
# ----------------------------------------------------------------------

def test_drawn_devices_are_the_schematics(cell, table):
    schematic = netlist.core(table).cell
    assert _devices(cell) == _devices(schematic)
    # the drivers are drawn with met1 ports, in cells that hold the schematic's
    # devices under their names with _m1; the switches as the schematic draws them
    drawn_children = {label: child for label, child, _ in cell.instances}
    schematic_children = {label: child for label, child, _ in schematic.instances}
    assert drawn_children.keys() == schematic_children.keys()
    for label, child in drawn_children.items():
        wanted = schematic_children[label]
        switch = label in core.SWITCHES
        assert child.name == (wanted.name if switch else f"{wanted.name}_m1"), label
        assert child.devices == wanted.devices, label
        assert child.geometry["port_layer"] == ("met2" if switch else "met1"), label
    # each device placed once, and nothing else but its rings
    placed = Counter(reference.cell.name for reference in cell.gds.references)
    rings_placed = {name for name in placed if name.startswith(f"{core.NAME}_ring_")}
    assert len(rings_placed) == 4 and all(placed[name] == 1 for name in rings_placed)
    assert placed - Counter({name: 1 for name in rings_placed}) == Counter(child.name for _, child, _ in cell.instances)


def test_every_port_is_on_metal_and_labelled(cell, layout):
    loaded, top, _, _, _ = layout
    assert cell.port_order == netlist.CORE_PORTS
    for name in netlist.CORE_PORTS:
        port = cell.ports[name]
        assert port.layer in ("met1", "met2", "met3")
        found = rings.labels(loaded, top, name)
        assert [layer for layer, _ in found] == [port.layer], name
        box = kdb.Region(kdb.DBox(port.box.x0, port.box.y0, port.box.x1, port.box.y1).to_itype(DBU))
        assert (box - rings.region(loaded, top, port.layer)).is_empty(), f"{name} is not all on {port.layer}"


def test_ports_leave_at_their_edges(cell):
    edges = cell.bbox()
    ports = {name: port.box for name, port in cell.ports.items()}
    assert ports["X"].y1 == edges.y1 and ports["Y"].y0 == edges.y0
    assert ports["UP"].x0 == edges.x0 and ports["DN"].x0 == edges.x0
    assert ports["DUM"].x1 == edges.x1
    rings_right = max(reference.cell.bounding_box()[1][0] for reference in cell.gds.references
                      if reference.cell.name.startswith(f"{core.NAME}_ring_"))
    assert min(ports["OUT"].x0, ports["DUM"].x0) > rings_right


def test_bad_table_is_named():
    with pytest.raises(ValueError, match="^table"):
        core.draw({})
    with pytest.raises(ValueError, match="^table"):
        core.draw({"switch": {}, "drivers": {"l": 0.15}})


def test_bad_size_is_named(table):
    changed = {**table, "drivers": {**table["drivers"], "inverter": {"n": 0.4225, "p": 0.84}}}
    with pytest.raises(ValueError, match="^w"):
        core.draw(changed)


# ----------------------------------------------------------------------
# Symmetry
# ----------------------------------------------------------------------

def test_x_and_y_are_short_and_alike_to_both_switches(cell):
    middle = cell.geometry["middle"]
    ports = {label: {name: Box(*box) for name, box in placed.items()}
             for label, placed in cell.geometry["ports"].items()}
    for node, (left, right) in (("X", ("SUP", "SUPD")), ("Y", ("SDN", "SDND"))):
        assert cell.ports[node].box.center[0] == pytest.approx(middle)
        for name in ("D", "G", "S"):
            one, two = ports[left][name], ports[right][name]
            assert (one.x0 + two.x1, one.y0, one.x1 + two.x0, one.y1) == \
                   pytest.approx((2 * middle, two.y0, 2 * middle, two.y1)), f"{left} and {right} {name}"
        wires = [wire for wire in cell.geometry["wires"] if wire["net"] == node]
        assert sum(_length(wire) for wire in wires) < 2.5


def test_out_and_dum_leave_both_pairs_alike(cell, layout):
    wires = cell.geometry["wires"]
    for part in ("top", "bottom", "spine"):
        lengths = {net: sorted((_length(wire), wire["layers"]) for wire in wires
                               if wire["part"] == part and wire["net"] == net) for net in ("OUT", "DUM")}
        assert lengths["OUT"] == lengths["DUM"] and lengths["OUT"], part

    # the same from the drawn metal of each net, pair by pair
    edges = cell.bbox()
    middle = (cell.ports["X"].box.y0 + cell.ports["Y"].box.y1) / 2
    halves = [Box(edges.x0, edges.y0, edges.x1, middle), Box(edges.x0, middle, edges.x1, edges.y1)]
    for layer in ("met1", "met2"):
        out, dum = _net_metal(layout, "OUT", layer), _net_metal(layout, "DUM", layer)
        for half in halves:
            assert _half(out, half) == _half(dum, half) > 0, layer


def test_chains_are_drawn_alike(cell):
    """The DN chain is the UP chain mirrored about the pairs' axis."""
    middle = cell.geometry["middle"]
    ports = cell.geometry["ports"]
    for up, down in (("IU1", "ID1"), ("IU2", "ID2"), ("IUG", "IDG"), ("IU3", "ID3"), ("GUB", "GDB"), ("GUD", "GDD")):
        for polarity in "NP":
            one, two = ports[up + polarity]["G"], ports[down + polarity]["G"]
            assert one[0] + two[2] == pytest.approx(2 * middle), up + polarity

    def crossings(net):
        return sorted(wire["points"][0][0] for wire in cell.geometry["wires"] if wire["net"] == net
                      and len(wire["points"]) == 2 and wire["points"][0][0] == wire["points"][1][0]
                      and abs(wire["points"][1][1] - wire["points"][0][1]) > 1.0)

    for up, down in COUNTERPARTS.items():
        assert crossings(up) and [pytest.approx(2 * middle - x) for x in reversed(crossings(down))] == crossings(up)


def test_driver_wires_stay_short(cell):
    for net in list(COUNTERPARTS) + list(COUNTERPARTS.values()):
        routed = sum(_length(wire) for wire in cell.geometry["wires"] if wire["net"] == net)
        assert 0 < routed < DRIVER_WIRE, net


def test_driver_nets_cross_once_on_met2(cell, layout):
    """Each driver net's met2 is its one crossing of the channel, between a via in
    each row, and for a final its run along the pads to its switch's met2 gate; the
    rest is met1 and the drivers' own met1 ports."""
    finals = {"UPB", "UPD", "DNB", "DND"}
    for net in list(COUNTERPARTS) + list(COUNTERPARTS.values()):
        wires = [wire for wire in cell.geometry["wires"] if wire["net"] == net]
        upper = [wire for wire in wires if "met2" in wire["layers"]]
        assert all(wire["layers"] == ["met2", "met2"] for wire in upper), net
        crossings = [wire for wire in upper if wire["points"][0][0] == wire["points"][-1][0]]
        runs = [wire for wire in upper if wire["points"][0][1] == wire["points"][-1][1]]
        assert len(crossings) == 1 and abs(crossings[0]["points"][-1][1] - crossings[0]["points"][0][1]) > 1.0, net
        assert len(runs) == (1 if net in finals else 0) and len(upper) == len(crossings) + len(runs), net
        assert all(wire["layers"] == ["met1", "met1"] for wire in wires if wire not in upper), net
        assert _net_metal(layout, net, "met2").merged().count() == 1, net


# ----------------------------------------------------------------------
# Rings and neighbours
# ----------------------------------------------------------------------

def test_geometry_check_finds_every_device_in_its_ring(cell, layout):
    _, _, _, gds, declaration = layout
    lines, passed, _ = geometry.check(gds, declaration)
    assert passed, lines
    assert sum(line.startswith("ring ") and "closed" in line for line in lines) == 4
    guarded = [name for ring in cell.rings for name in ring["guards"]]
    assert sorted(guarded) == sorted(t.name for t in cell.flat_transistors())
    assert {(ring["kind"], ring["net"]) for ring in cell.rings} == {("substrate", "VSS"), ("nwell", "VDD")}


def test_two_cores_side_by_side_keep_apart(cell):
    left = [f"{net}1" for net in netlist.CORE_PORTS]
    right = [f"{net}2" for net in netlist.CORE_PORTS]
    top = drawn.side_by_side("two_cores", cell, cell, left, right)
    (x, y), = [reference.origin for reference in top.gds.references if reference.origin[0] != 0]
    own = drawn.regions(cell)
    for first, second, rule in tech.SPACINGS:
        one = own(first)
        other = own(second).moved(round(x / DBU), round(y / DBU))
        if one.is_empty() or other.is_empty():
            continue
        assert (one & other).is_empty(), f"{first} of one core on {second} of the other"
        assert one.separation_check(other, round(R[rule] / DBU)).is_empty(), f"{first} to {second} ({rule})"
