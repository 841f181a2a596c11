# ======================================================================
# test_finger_row.py   finger row parameters, wiring, reach and dummies
# ======================================================================

import importlib
import re

import klayout.db as kdb
import pytest

from spinel import tech
from spinel.primitives import Box, finger_row
from spinel.primitives.finger_row import LATCHUP_REACH, ring_reach, wire

# the package exports the function under the module's own name
row_module = importlib.import_module("spinel.primitives.finger_row")

DBU = 0.001
PAIR = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S")}
MIRROR = {"R": ("IN", "IN", "S"), "O": ("OUT", "IN", "S")}
ONE = {"A": ("D", "G", "S")}


def _row(pattern="AA", devices=None, rail=None, ports=None, name=None, port_layer="met2"):
    return finger_row("nfet_01v8", 1.0, 0.15, pattern, ONE if devices is None else devices,
                      rail=rail, ports=ports, name=name, port_layer=port_layer)


# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------

BAD = [
    ({"pattern": ""}, "pattern"),
    ({"pattern": 5}, "pattern"),
    ({"pattern": ["A"]}, "pattern"),
    ({"pattern": "Ax"}, "pattern"),
    ({"pattern": "AdA"}, "pattern"),
    ({"pattern": "dd"}, "pattern"),
    ({"pattern": "AB"}, "devices"),
    ({"devices": {"A": ("D", "G", "S"), "B": ("E", "H", "S")}}, "devices"),
    ({"devices": [("D", "G", "S")]}, "devices"),
    ({"devices": {"A": ("D", "G")}}, "devices"),
    ({"devices": {"A": ("D", "G", "S", "B")}}, "devices"),
    ({"devices": {"A": ("D 1", "G", "S")}}, "devices"),
    ({"devices": {"A": ("D", 7, "S")}}, "devices"),
    ({"devices": {"A": ("D", "G", "B")}}, "devices"),
    ({"devices": {"A": ("S", "G", "S")}}, "devices"),
    ({"devices": {"A": ("D", "S", "S")}}, "devices"),
    ({"rail": "D"}, "rail"),
    ({"pattern": "AB", "devices": {"A": ("D", "G", "S"), "B": ("E", "H", "T")}}, "rail"),
    ({"ports": ["D", "G"]}, "ports"),
    ({"ports": ["D", "G", "S", "B"]}, "ports"),
    ({"ports": ["D", "D", "S"]}, "ports"),
    ({"ports": "DGS"}, "ports"),
    ({"name": "bad name"}, "name"),
    ({"name": 5}, "name"),
    ({"port_layer": "met3"}, "port_layer"),
    ({"port_layer": None}, "port_layer"),
    ({"port_layer": "met1", "pattern": "ABBA", "devices": PAIR}, "port_layer"),
    ({"port_layer": "met1", "pattern": "A|A"}, "port_layer"),
    ({"port_layer": "met1", "devices": {"A": ("D", "D", "S")}}, "port_layer"),
]


@pytest.mark.parametrize("arguments,parameter", BAD)
def test_bad_parameter_is_named(arguments, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}\b"):
        _row(**arguments)


@pytest.mark.parametrize("arguments,parameter", BAD)
def test_bad_parameter_draws_nothing(monkeypatch, arguments, parameter):
    def no_cell(*_args, **_kwargs):
        raise AssertionError("a cell was made before the parameters were checked")
    monkeypatch.setattr(row_module, "Cell", no_cell)
    with pytest.raises(ValueError):
        _row(**arguments)


def test_port_that_is_not_a_name():
    with pytest.raises(ValueError, match=r"^ports\b"):
        _row(ports=[None, "G", "S"])


def test_lower_case_body_net():
    with pytest.raises(ValueError, match=r"^devices\b"):
        _row(devices={"A": ("D", "G", "b")})


# ----------------------------------------------------------------------
# Wiring of the S/D regions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("pattern,devices,finger", [("ABAB", PAIR, "finger 2 (A)"),
                                                    ("ORO", MIRROR, "finger 2 (O)")])
def test_conflicting_pattern_is_refused(pattern, devices, finger):
    with pytest.raises(ValueError, match=rf"^pattern\b.*{re.escape(finger)}"):
        wire(pattern, devices, "S")
    with pytest.raises(ValueError, match=r"^pattern\b"):
        finger_row("nfet_01v8", 1.0, 0.15, pattern, devices)


@pytest.mark.parametrize("pattern,devices", [("ABBA", PAIR), ("AABBBBAA", PAIR), ("dABBAd", PAIR),
                                             ("OOOORROOOO", MIRROR)])
def test_pattern_is_wired(pattern, devices):
    nets = wire(pattern, devices, "S")
    assert len(nets) == len(pattern) + 1
    for index, key in enumerate(pattern):
        if key != "d":
            drain, _, source = devices[key]
            assert {nets[index], nets[index + 1]} == {drain, source}
    cell = finger_row("nfet_01v8", 1.0, 0.15, pattern, devices)
    assert cell.geometry["nets"] == nets


def test_region_nets():
    assert wire("ABBA", PAIR, "S") == ["DA", "S", "DB", "S", "DA"]
    assert wire("AABBBBAA", PAIR, "S") == ["S", "DA", "S", "DB", "S", "DB", "S", "DA", "S"]


def test_one_finger_has_its_source_on_the_left():
    assert wire("A", ONE, "S") == ["S", "D"]
    assert _row("A").geometry["nets"] == ["S", "D"]


# ----------------------------------------------------------------------
# Latch-up reach
# ----------------------------------------------------------------------

HOLE = Box(0, 0, 200, 200)


def test_reach_at_the_limit_and_one_step_past():
    at_limit = Box(1, 1, 199, LATCHUP_REACH)
    past = Box(1, 1, 199, LATCHUP_REACH + tech.GRID)
    assert ring_reach([at_limit], HOLE) == LATCHUP_REACH
    assert ring_reach([past], HOLE) == pytest.approx(LATCHUP_REACH + 0.005)
    assert ring_reach([past], HOLE) > LATCHUP_REACH


def test_reach_served_by_a_tap_column():
    diffusion = Box(80, 90, 90, 110)
    column = Box(90.27, 90, 90.44, 110)
    assert ring_reach([diffusion], HOLE) == 90.0
    assert ring_reach([diffusion], HOLE, [column]) == pytest.approx(10.27)

    # a column further than the reach above or below the diffusion serves nothing
    far = Box(90.27, 130, 90.44, 140)
    assert ring_reach([diffusion], HOLE, [far]) == 90.0


def test_reach_is_the_worst_box_in_either_order():
    near = Box(1, 1, 5, 5)
    far = Box(1, 1, 199, 12)
    assert ring_reach([near, far], HOLE) == ring_reach([far, near], HOLE) == 12.0


# ----------------------------------------------------------------------
# Dummy gates tied to the source rail
# ----------------------------------------------------------------------

CONDUCTORS = ["poly", "licon1", "li1", "mcon", "met1", "via", "met2"]
CONTACTS = [("sd", "licon1"), ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
            ("mcon", "met1"), ("met1", "via"), ("via", "met2")]


def _extracted(cell):
    """Flat nets of the drawing and the conducting layers they are probed on."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for polygon in cell.gds.get_polygons():
        index = layout.layer(polygon.layer, polygon.datatype)
        top.shapes(index).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in polygon.points]))
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(layout.layer(*tech.DRAWING[name]), name) for name in CONDUCTORS}
    diffusion = netlist.make_layer(layout.layer(*tech.DRAWING["diff"]), "diff")
    layers["sd"] = diffusion - layers["poly"]
    netlist.register(layers["sd"], "sd")
    for shapes in layers.values():
        netlist.connect(shapes)
    for lower, upper in CONTACTS:
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()

    def probe(layer, x, y):
        net = netlist.probe_net(layers[layer], kdb.DPoint(x, y))
        assert net is not None, f"nothing on {layer} at ({x}, {y})"
        return net.cluster_id
    return probe


def test_dummy_gates_are_on_the_rail():
    cell = _row("dAAd")
    dummies = [t for t in cell.transistors if t.dummy]
    assert dummies and all(t.gate == "S" for t in dummies)

    probe = _extracted(cell)
    bus = probe("met1", *cell.ports["S"].box.center)
    middle = cell.geometry["w"] / 2
    fingers = cell.geometry["fingers"]
    dummy_gates = [probe("poly", (x0 + x1) / 2, middle) for key, x0, x1 in fingers if key == "d"]
    device_gates = [probe("poly", (x0 + x1) / 2, middle) for key, x0, x1 in fingers if key == "A"]
    assert len(dummy_gates) == 2 and all(net == bus for net in dummy_gates)
    assert len(device_gates) == 2 and all(net != bus for net in device_gates)
    assert probe("met2", *cell.ports["D"].box.center) != bus


def test_nets_differing_in_case_are_refused():
    with pytest.raises(ValueError, match=r"^devices\b.*case"):
        _row(pattern="AB", devices={"A": ("OUT", "G", "S"), "B": ("out", "G2", "S")})


# ----------------------------------------------------------------------
# Met1 ports of a one-device row
# ----------------------------------------------------------------------

def test_met1_ports_refuse_tap_columns(monkeypatch):
    def no_cell(*_args, **_kwargs):
        raise AssertionError("a cell was made before the parameters were checked")
    monkeypatch.setattr(row_module, "Cell", no_cell)
    with pytest.raises(ValueError, match=r"^port_layer\b.*tap columns"):
        finger_row("nfet_01v8", 32.0, 2.0, "A" * 16, ONE, port_layer="met1")


@pytest.mark.parametrize("pattern", ["A", "AA", "AAA", "AAAA", "dAAAd"])
def test_met1_row_reaches_every_region_and_gate(pattern):
    cell = _row(pattern, port_layer="met1")
    assert cell.name == row_module.cell_name("nfet_01v8", 1.0, 0.15, pattern) + "_m1"
    probe = _extracted(cell)
    nets = {name: probe("met1", *cell.ports[name].box.center) for name in ("D", "G", "S")}
    assert len(set(nets.values())) == 3
    middle = cell.geometry["w"] / 2
    for (key, x0, x1), left, right in zip(cell.geometry["fingers"], cell.geometry["nets"], cell.geometry["nets"][1:]):
        gate = probe("poly", (x0 + x1) / 2, middle)
        assert gate == (nets["G"] if key == "A" else nets["S"]), (key, x0)
        for net, x in ((left, x0 - 0.1), (right, x1 + 0.1)):
            assert probe("sd", x, middle) == nets[net], (net, x)
