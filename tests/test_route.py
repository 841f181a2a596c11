# ======================================================================
# test_route.py   router wires, spacing, keep-outs and connectivity
# ======================================================================

import klayout.db as kdb
import pytest

import drawn
from spinel import sweep, tech
from spinel.checks import geometry, rings
from spinel.primitives import Box, Cell, Port, Router, mim_array, mosfet
from spinel.primitives.mim import MARGIN
from spinel.primitives.route import SUPPLY_CURRENT, RouteError

R = tech.RULES
DBU = 0.001


def _child(name, shapes, ports):
    """A cell of (layer, box) shapes, with ports name -> (layer, box)."""
    cell = Cell(name, ports=list(ports))
    for layer, box in shapes:
        cell.rect(layer, box)
    for port, (layer, box) in ports.items():
        cell.add_port(port, layer, box)
    return cell


def _pads(name, layer, first, second):
    """Two pads of one layer, ports A and B."""
    return _child(name, [(layer, first), (layer, second)], {"A": (layer, first), "B": (layer, second)})


def _placed(router, child, nets, x=0.0, y=0.0):
    ports = router.cell.place(child, x, y)
    router.obstacles(ports, child, nets)
    return ports


def _count(cell):
    return len(cell.gds.polygons)


def _region(boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(DBU))
    return region.merged()


def _nets(cell, tmp_path):
    layout, top = rings.load(cell.write_gds(tmp_path / f"{cell.name}.gds"))
    return layout, top, rings.Nets(layout, top)


def _names(names):
    return "|".join(sorted(names))


def _probe(layout, nets, port):
    x, y = port.box.center
    return nets.probe(port.layer, kdb.Point(round(x / layout.dbu), round(y / layout.dbu)))


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def _ends():
    top = Cell("ends")
    router = Router(top)
    ports = _placed(router, _pads("ends_pads", "met1", Box(0, 0, 0.5, 0.5), Box(3.0, 3.0, 3.5, 3.5)),
                    {"A": "X", "B": "X"})
    return top, router, ports


@pytest.mark.parametrize("arguments,parameter,words", [
    ({"net": 7}, "net", "plain net name"),
    ({"net": "two words"}, "net", "plain net name"),
    ({"start": Box(0, 0, 0.5, 0.5)}, "start", "expected a Port"),
    ({"end": "B"}, "end", "expected a Port"),
    ({"start": Port("A", "poly", Box(0, 0, 0.5, 0.5))}, "start", "does not reach"),
    ({"start": Port("A", "met1", Box(0.0025, 0, 0.5, 0.5))}, "start.box.x0", "grid"),
    ({"layers": ("met1", "met9")}, "layers", "unknown layer"),
    ({"layers": ("li1", "met2")}, "layers", "unknown layer"),
    ({"layers": "met1"}, "layers", "x and the y layer"),
    ({"layers": ("met1",)}, "layers", "x and the y layer"),
    ({"width": 0}, "width", "below the minimum"),
    ({"width": 0.135}, "width", "below the minimum"),
    ({"width": 0.1425}, "width", "grid"),
    ({"width": "0.2"}, "width", "length"),
    ({"current": -0.1}, "current", "positive"),
    ({"current": True}, "current", "positive"),
    ({"current": SUPPLY_CURRENT, "layers": ("met1", "met2"), "width": 0.14}, "width", "below the minimum"),
])
def test_bad_wire_is_named_before_drawing(arguments, parameter, words):
    top, router, ports = _ends()
    given = {"net": "X", "start": ports["A"], "end": ports["B"]} | arguments
    before = _count(top)
    with pytest.raises(ValueError, match=rf"^{parameter}\b.*{words}"):
        router.wire(**given)
    assert _count(top) == before


def test_wire_to_its_own_start_is_refused():
    _, router, ports = _ends()
    with pytest.raises(ValueError, match="^end: .*centre of start"):
        router.wire("X", ports["A"], ports["A"])


def test_bad_router_arguments_are_named():
    with pytest.raises(ValueError, match="^cell: expected a Cell"):
        Router("top")
    top, router, _ = _ends()
    child = _pads("more_pads", "met1", Box(5, 0, 5.5, 0.5), Box(8, 0, 8.5, 0.5))
    ports = top.place(child)
    with pytest.raises(ValueError, match="^nets: more_pads has no port 'C'"):
        router.obstacles(ports, child, {"C": "X"})
    with pytest.raises(ValueError, match=r"^nets\['A'\]: .*plain net name"):
        router.obstacles(ports, child, {"A": 3})
    with pytest.raises(ValueError, match="^ports: expected the ports of more_pads"):
        router.obstacles({"A": ports["A"]}, child, {})
    with pytest.raises(ValueError, match="^child: expected a Cell"):
        router.obstacles(ports, "more_pads", {})
    for arguments, parameter in [({"box": (0, 0, 1, 1)}, "box"), ({"box": Box(0, 0, 1.0025, 1)}, "box.x1"),
                                 ({"layers": ("met3", "capm")}, "layers"), ({"layers": "met3"}, "layers"),
                                 ({"reason": ""}, "reason")]:
        with pytest.raises(ValueError, match=rf"^{parameter}\b"):
            router.keep_out(**({"box": Box(0, 0, 1, 1)} | arguments))


def test_ports_joined_in_metal_take_one_net():
    top = Cell("joined")
    router = Router(top)
    strip = Box(0, 0, 4.0, 0.3)
    child = _child("strip", [("met1", strip)], {"A": ("met1", Box(0, 0, 0.3, 0.3)),
                                               "B": ("met1", Box(3.7, 0, 4.0, 0.3))})
    ports = top.place(child)
    with pytest.raises(ValueError, match="^nets: ports A and B of strip are joined in its metal, "
                                         "but are given nets X and Y"):
        router.obstacles(ports, child, {"A": "X", "B": "Y"})


# ----------------------------------------------------------------------
# Other nets: crossing, spacing at the rule, wide metal
# ----------------------------------------------------------------------

def test_wire_across_another_net_track_is_refused():
    top = Cell("across")
    router = Router(top)
    ends = _child("across_ends", [("met1", Box(0, 0, 0.5, 0.5)), ("met2", Box(3.0, 4.0, 3.5, 4.5))],
                  {"A": ("met1", Box(0, 0, 0.5, 0.5)), "B": ("met2", Box(3.0, 4.0, 3.5, 4.5))})
    ports = _placed(router, ends, {"A": "X", "B": "X"})
    track = _child("track", [("met2", Box(-1.0, 2.0, 6.0, 2.26))], {"T": ("met2", Box(-1.0, 2.0, 6.0, 2.26))})
    _placed(router, track, {"T": "Y"})
    before = _count(top)
    with pytest.raises(RouteError, match=r"^wire X: met2 at .* touches the met2 of net Y at \(-1, 2\)-\(6, 2.26\)"):
        router.wire("X", ports["A"], ports["B"])
    assert _count(top) == before


def _beside(obstacle, gap, width=None):
    """A vertical met2 wire of X, gap um right of an obstacle of net Y whose right edge is at x = 0.14."""
    top = Cell("beside")
    router = Router(top)
    _placed(router, _child("obstacle", [("met2", obstacle)], {"T": ("met2", obstacle)}), {"T": "Y"})
    half = (width or R["m2.1"]) / 2
    x = tech.snap(0.14 + gap + half)
    pads = _pads("beside_pads", "met2", Box(x - 0.07, -1.0, x + 0.07, -0.5), Box(x - 0.07, 5.5, x + 0.07, 6.0))
    ports = _placed(router, pads, {"A": "X", "B": "X"})
    return top, lambda: router.wire("X", ports["A"], ports["B"], width=width)


NARROW = Box(0, 0.5, 0.14, 4.5)
PLATE = Box(-3.86, 0.5, 0.14, 4.5)


@pytest.mark.parametrize("obstacle,rule", [(NARROW, "m2.2"), (PLATE, "met2.3b")])
def test_spacing_is_kept_to_the_grid_step(obstacle, rule):
    step = tech.GRID
    _, inside = _beside(obstacle, tech.snap(R[rule] - step))
    with pytest.raises(RouteError, match=rf"^wire X: met2 .* comes {R[rule] - step:g} um from the met2 "
                                         rf"of net Y .* within {rule} \({R[rule]} um\)"):
        inside()
    top, at_rule = _beside(obstacle, R[rule])
    wire = _region([box for layer, box in at_rule() if layer == "met2"])
    other = _region([obstacle])
    assert wire.separation_check(other, round(R[rule] / DBU), False, kdb.Metrics.Euclidian).is_empty()
    assert (wire & other).is_empty()


def test_narrow_neighbours_keep_the_plain_rule_only():
    # 0.2 um is legal beside narrow metal, and under met2.3b beside a plate
    _beside(NARROW, 0.2)[1]()
    with pytest.raises(RouteError, match="met2.3b"):
        _beside(PLATE, 0.2)[1]()


def test_wide_wire_keeps_the_wide_rule():
    with pytest.raises(RouteError, match=r"^wire X: met2 .* net Y .* within met2.3b"):
        _beside(NARROW, 0.2, width=3.2)[1]()


def test_corners_are_measured_as_squares():
    # 0.135 um apart in both x and y: 0.19 um corner to corner, but refused
    top = Cell("corner")
    router = Router(top)
    block = Box(0, 0, 1.0, 1.0)
    _placed(router, _child("block", [("met1", block)], {"T": ("met1", block)}), {"T": "Y"})
    pads = _pads("corner_pads", "met1", Box(1.135, 1.135, 1.635, 1.635), Box(4.0, 1.135, 4.5, 1.635))
    ports = _placed(router, pads, {"A": "X", "B": "X"})
    with pytest.raises(RouteError, match=r"comes 0.135 um from the met1 of net Y"):
        router.wire("X", ports["A"], ports["B"], width=0.5)


def test_metal_of_no_net_is_never_touched():
    top = Cell("unnamed")
    router = Router(top)
    device = mosfet("nfet_01v8", 1.0, 0.5, 2)
    ports = _placed(router, device, {"D": "X"})
    pads = _pads("unnamed_pads", "met2", Box(0.75, 3.0, 1.1, 3.4), Box(5.0, 3.0, 5.4, 3.4))
    ends = _placed(router, pads, {"A": "X", "B": "X"})
    with pytest.raises(RouteError, match=r"met2 of metal of no net \(nfet_01v8_w1_l0p5_nf2\)"):
        router.wire("X", ends["A"], ports["D"], layers=("met2", "met2"))


def test_metal_joined_to_a_port_is_on_its_net():
    # the drain's met1 strip lies under its met2 track, joined by via1: a met1 wire of
    # the drain may cross it
    top = Cell("joined_strip")
    router = Router(top)
    device = mosfet("nfet_01v8", 1.0, 0.5, 1)
    ports = _placed(router, device, {"D": "X"})
    pad = _pads("strip_pads", "met1", Box(3.0, 0.7, 3.4, 1.04), Box(3.0, 3.0, 3.4, 3.34))
    ends = _placed(router, pad, {"A": "X", "B": "X"})
    router.wire("X", ports["D"], ends["A"])


def test_earlier_wires_keep_their_nets():
    top = Cell("earlier")
    router = Router(top)
    across = _placed(router, _pads("across_pads", "met2", Box(0, 2.0, 0.5, 2.5), Box(6.0, 2.0, 6.5, 2.5)),
                     {"A": "X", "B": "X"})
    router.wire("X", across["A"], across["B"], layers=("met2", "met2"))
    up = _placed(router, _pads("up_pads", "met2", Box(3.0, 0, 3.5, 0.5), Box(3.0, 4.0, 3.5, 4.5)),
                 {"A": "Y", "B": "Y"})
    with pytest.raises(RouteError, match=r"^wire Y: met2 .* touches the met2 of net X at \(0.18, 2.18\)"):
        router.wire("Y", up["A"], up["B"])
    again = _placed(router, _pads("again_pads", "met2", Box(4.5, -2.0, 5.0, -1.5), Box(4.5, 6.0, 5.0, 6.5)),
                    {"A": "X", "B": "X"})
    router.wire("X", again["A"], again["B"])


def test_own_net_gap_is_refused():
    top = Cell("own_gap")
    router = Router(top)
    pads = _pads("gap_pads", "met1", Box(0, 0, 0.3, 0.3), Box(0, 2.0, 0.3, 2.3))
    ports = _placed(router, pads, {"A": "X", "B": "X"})
    strip = Box(0.45, -1.0, 0.65, 3.0)
    _placed(router, _child("own_strip", [("met1", strip)], {"T": ("met1", strip)}), {"T": "X"})
    router.wire("X", ports["A"], ports["B"], layers=("met1", "met1"), width=0.3)
    with pytest.raises(RouteError, match=r"^wire X: met1 leaves a gap under m1.2 \(0.14 um\) to its own metal"):
        router.wire("X", ports["A"], ports["B"], layers=("met1", "met1"), width=0.4)


# ----------------------------------------------------------------------
# Keep-outs under capacitor plates
# ----------------------------------------------------------------------

def _met3_ends(router, left, right, net="X"):
    pads = _pads(f"pads_{net}", "met3", left, right)
    return _placed(router, pads, {"A": net, "B": net})


def test_met3_into_a_plate_keep_out_is_refused():
    top = Cell("keep_out")
    router = Router(top)
    router.keep_out(Box(2.0, 2.0, 8.0, 8.0), ("met3", "via2"), "capacitor plate")
    ports = _met3_ends(router, Box(0, 4.0, 0.6, 4.6), Box(10.0, 4.0, 10.6, 4.6))
    before = _count(top)
    with pytest.raises(RouteError, match=r"^wire X: met3 at .* enters the keep-out of the capacitor plate at "
                                         r"\(2, 2\)-\(8, 8\), where no met3 or via2 may be drawn"):
        router.wire("X", ports["A"], ports["B"], layers=("met3", "met3"))
    assert _count(top) == before
    # the same wire on met1 passes under the plate
    router.wire("X", ports["A"], ports["B"], layers=("met1", "met2"))


def test_via2_into_a_keep_out_is_refused():
    top = Cell("keep_out_via")
    router = Router(top)
    router.keep_out(Box(2.0, 2.0, 8.0, 8.0), ("via2",), "capacitor plate")
    ports = _met3_ends(router, Box(4.0, 4.0, 4.6, 4.6), Box(10.0, 4.0, 10.6, 4.6))
    with pytest.raises(RouteError, match=r"^wire X: via2 at .* keep-out of the capacitor plate"):
        router.wire("X", ports["A"], ports["B"], layers=("met2", "met2"))


# right edges of a 6 um unit's met3 plate and of its capm
PLATE_EDGE = 2 * MARGIN + 6.0
CAPM_EDGE = MARGIN + 6.0


def _mim_and_pads(net, left):
    """A 6 um MIM unit and a vertical met3 wire of net whose left edge is at left."""
    top = Cell("over_mim")
    router = Router(top)
    array = mim_array(6.0, 6.0, 1, 1)
    _placed(router, array, {"TOP": "TOP", "BOT": "BOT"})
    x = tech.snap(left - R["m3.1"] / 2)
    ports = _met3_ends(router, Box(x, -4.0, x + 0.6, -3.4), Box(x, 10.0, x + 0.6, 10.6), net)
    return router, ports


def test_placed_mim_plate_keeps_other_met3_away():
    # 0.5 um from the plate's met3 (over met3.3d), 0.93 um from its capm (under capm.11)
    router, ports = _mim_and_pads("Y", tech.snap(PLATE_EDGE + 0.5))
    with pytest.raises(RouteError, match=r"^wire Y: met3 .* keep-out of the MIM plate of mim_w6_l6_1x1 \(capm.11\)"):
        router.wire("Y", ports["A"], ports["B"], layers=("met3", "met3"))
    router, ports = _mim_and_pads("Y", tech.snap(CAPM_EDGE + R["capm.11"]))
    router.wire("Y", ports["A"], ports["B"], layers=("met3", "met3"))


def test_bottom_plate_net_keeps_capm_11_unless_joined():
    # the plate's own net is spared only where its met3 joins the plate
    router, ports = _mim_and_pads("BOT", tech.snap(PLATE_EDGE + 0.5))
    with pytest.raises(RouteError, match="capm.11"):
        router.wire("BOT", ports["A"], ports["B"], layers=("met3", "met3"))
    top = Cell("onto_plate")
    router = Router(top)
    array = mim_array(6.0, 6.0, 1, 1)
    plate = _placed(router, array, {"TOP": "TOP", "BOT": "BOT"})
    x = tech.snap(plate["BOT"].box.center[0] - 0.3)
    (pad,) = _placed(router, _child("below", [("met3", Box(x, -4.0, x + 0.6, -3.4))],
                                    {"A": ("met3", Box(x, -4.0, x + 0.6, -3.4))}), {"A": "BOT"}).values()
    router.wire("BOT", pad, plate["BOT"], layers=("met3", "met3"))


# ----------------------------------------------------------------------
# Widths, layers and via stacks
# ----------------------------------------------------------------------

def test_signal_wire_is_at_the_rule_width():
    _, router, ports = _ends()
    shapes = router.wire("X", ports["A"], ports["B"])
    # legs of the rule width; the via pads are wider
    assert sorted(min(box.width, box.height) for layer, box in shapes if layer in ("met1", "met2")) == \
        [R["m1.1"], R["m2.1"], 0.32, 0.32, 0.32, 0.32]
    assert sum(layer == "via" for layer, _ in shapes) == 2


def test_supply_strap_is_wider_and_goes_on_met3():
    top = Cell("supply")
    router = Router(top)
    ports = _placed(router, _pads("supply_pads", "met1", Box(0, 0, 0.5, 0.5), Box(6.0, 3.0, 6.5, 3.5)),
                    {"A": "S", "B": "S"})
    strap = router.wire("S", ports["A"], ports["B"], layers=("met1", "met2"), current=SUPPLY_CURRENT)
    assert {box.height for layer, box in strap if layer == "met1" and box.width > 1} == {0.215}
    assert sum(layer == "via" for layer, _ in strap) >= 3
    top = Cell("supply_met3")
    router = Router(top)
    ports = _placed(router, _pads("supply_pads", "met1", Box(0, 0, 0.5, 0.5), Box(6.0, 3.0, 6.5, 3.5)),
                    {"A": "S", "B": "S"})
    strap = router.wire("S", ports["A"], ports["B"], current=SUPPLY_CURRENT)
    legs = [box for layer, box in strap if layer == "met3" and max(box.width, box.height) > 1]
    assert len(legs) == 2 and {min(box.width, box.height) for box in legs} == {R["m3.1"]}
    assert sum(layer == "via2" for layer, _ in strap) >= 4


def test_long_run_goes_on_met3():
    top = Cell("long")
    router = Router(top)
    ports = _placed(router, _pads("long_pads", "met1", Box(0, 0, 0.5, 0.5), Box(30.0, 0, 30.5, 0.5)),
                    {"A": "X", "B": "X"})
    shapes = router.wire("X", ports["A"], ports["B"])
    assert [(box.width, box.height) for layer, box in shapes if layer == "met3" and box.width > 20] == \
        [(30.3, R["m3.1"])]
    assert {layer for layer, _ in shapes} == {"met1", "via", "met2", "via2", "met3"}


def test_short_met3_wire_under_its_area_is_refused():
    top = Cell("short")
    router = Router(top)
    ports = _placed(router, _pads("short_pads", "met1", Box(0, 0, 0.3, 0.3), Box(0.1, 0, 0.4, 0.3)),
                    {"A": "X", "B": "X"})
    with pytest.raises(RouteError, match=r"^wire X: met3 at .* um2 alone, under m3.6 \(0.24 um2\)"):
        router.wire("X", ports["A"], ports["B"], layers=("met3", "met3"))
    router.wire("X", ports["A"], ports["B"])


def test_every_shape_is_on_the_grid():
    _, router, ports = _ends()
    for _, box in router.wire("X", ports["A"], ports["B"], current=SUPPLY_CURRENT):
        assert all(tech.on_grid(getattr(box, side)) for side in ("x0", "y0", "x1", "y1")), box


# ----------------------------------------------------------------------
# One net: an L between met1 and met2 ports
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first,second", [("met1", "met2"), ("met2", "met1")])
def test_l_wire_joins_its_ports(tmp_path, first, second):
    top = Cell(f"l_{first}_{second}")
    router = Router(top)
    start, end = Box(0, 0, 0.5, 0.5), Box(3.0, 3.0, 3.5, 3.5)
    ends = _child(f"l_ends_{first}", [(first, start), (second, end)], {"A": (first, start), "B": (second, end)})
    ports = _placed(router, ends, {"A": "X", "B": "X"})
    shapes = router.wire("X", ports["A"], ports["B"])
    # a via at the corner, and at both ends where the ports are on the other layer
    assert sum(layer == "via" for layer, _ in shapes) == (1 if first == "met1" else 3)
    layout, _, nets = _nets(top, tmp_path)
    found = {_probe(layout, nets, ports[name]).cluster_id for name in ("A", "B")}
    assert len(found) == 1


# ----------------------------------------------------------------------
# Placed devices: the sweep cell and two rows side by side
# ----------------------------------------------------------------------

ROUTED = "sweep_route_nfet_01v8_w1_l0p5_nf1"


def test_sweep_cell_is_listed():
    assert ROUTED in sweep.names()


def test_sweep_route_keeps_every_net_apart(tmp_path):
    cell = dict(sweep.entries())[ROUTED]()
    layout, top, nets = _nets(cell, tmp_path)
    for port in cell.ports.values():
        assert nets.names(_probe(layout, nets, port)) == {port.name}, port.name
    # X is labelled on the left drain only, so the right gate's poly carries it through the wire
    found = geometry.fingers(layout, top, nets)
    assert sorted(_names(finger.gate_names) for finger in found) == ["G", "X"]
    assert sorted(sorted(map(_names, finger.sides)) for finger in found) == [["D", "S"], ["S", "X"]]


def test_rows_side_by_side_join_drains_and_sources(tmp_path):
    top = Cell("two_rows", ports=["D", "G1", "G2", "S"])
    router = Router(top)
    unit = mosfet("nfet_01v8", 1.0, 0.5, 2)
    left = top.place(unit)
    router.obstacles(left, unit, {"D": "D", "G": "G1", "S": "S"})
    right = top.place_beside(unit, unit.keepout, "right")
    router.obstacles(right, unit, {"D": "D", "G": "G2", "S": "S"})
    region = drawn.regions(top)
    before = {layer: region(layer) for layer in ("met1", "met2")}
    drains = router.wire("D", left["D"], right["D"], layers=("met2", "met2"))
    sources = router.wire("S", left["S"], right["S"], layers=("met1", "met1"), current=SUPPLY_CURRENT)
    for name, port in (("D", left["D"]), ("G1", left["G"]), ("G2", right["G"]), ("S", left["S"])):
        top.add_port(name, port.layer, port.box)
    top.label()

    # the wires' metal meets no shape that was of another net, by at least the plain rule
    for layer, wire, net in (("met2", drains, "D"), ("met1", sources, "S")):
        ends = _region([left[net].box, right[net].box])
        others = before[layer] - before[layer].interacting(ends)
        own = _region([box for shape_layer, box in wire if shape_layer == layer])
        assert not others.is_empty()
        assert own.interacting(others).is_empty(), net
        assert own.separation_check(others, round(R["m1.2"] / DBU)).is_empty(), net

    layout, _, nets = _nets(top, tmp_path)
    for name, port in (("D", right["D"]), ("S", right["S"]), ("G1", left["G"]), ("G2", right["G"])):
        assert nets.names(_probe(layout, nets, port)) == {name}, name


@pytest.mark.xfail(strict=True, reason="an L has one corner and the router searches no path: at equal "
                                       "height the met1 leg from the left drain meets the right device's "
                                       "source strip, and the other corner meets the left gate")
def test_drain_to_gate_at_equal_height():
    top = Cell("equal_height")
    router = Router(top)
    unit = mosfet("nfet_01v8", 1.0, 0.5, 1)
    left = top.place(unit)
    router.obstacles(left, unit, {"D": "X", "G": "G", "S": "S"})
    right = top.place_beside(unit, unit.keepout, "right")
    router.obstacles(right, unit, {"D": "D", "G": "X", "S": "S"})
    try:
        router.wire("X", left["D"], right["G"])
    except RouteError:
        router.wire("X", right["G"], left["D"])


# ----------------------------------------------------------------------
# Cuts of one net
# ----------------------------------------------------------------------

def _waypoint(name, x, y):
    return Port(name, "met2", Box(x, y, x, y))


@pytest.mark.parametrize("offset, refused", [(0.26, True), (0.315, True), (0.32, False), (0.0, False)])
def test_cuts_of_one_net_keep_their_spacing(offset, refused):
    # two stacks of net X at the ends of two wires from one pad: cuts of 0.15 um
    # whose centres lie offset apart, 0.17 um of via.2 at 0.32; the same stack
    # drawn twice is one cut
    top, router, ports = _ends()
    router.wire("X", ports["A"], _waypoint("W1", 2.0, 0.25))
    second = _waypoint("W2", 2.0 + offset, 0.25)
    if refused:
        with pytest.raises(RouteError, match=r"wire X: via .* of net X .*within via\.2"):
            router.wire("X", ports["A"], second)
    else:
        router.wire("X", ports["A"], second)
