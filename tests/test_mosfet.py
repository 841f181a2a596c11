# ======================================================================
# test_mosfet.py   MOSFET parameters, netlist and drawn diffusion
# ======================================================================

import importlib
import re

import klayout.db as kdb
import pytest

import drawn
from lines import totals

from spinel import sweep, tech
from spinel.primitives.mosfet import mosfet

# the package exports the function under the module's own name
mosfet_module = importlib.import_module("spinel.primitives.mosfet")
row_module = importlib.import_module("spinel.primitives.finger_row")

DBU = 0.001


_drawn = drawn.regions


# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------

BAD = [
    ({"device": "nokit_fet", "w": 1.0, "l": 0.15}, "device"),
    ({"device": None, "w": 1.0, "l": 0.15}, "device"),
    ({"device": "nfet_01v8", "w": 0.4225, "l": 0.15}, "w"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.1525}, "l"),
    ({"device": "nfet_01v8", "w": 0.415, "l": 0.15}, "w"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.145}, "l"),
    ({"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.345}, "l"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "nf": 0}, "nf"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "nf": -2}, "nf"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "nf": 1.5}, "nf"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "nf": True}, "nf"),
    ({"device": "nfet_01v8", "w": True, "l": 0.15}, "w"),
    ({"device": "nfet_01v8", "w": "1", "l": 0.15}, "w"),
    ({"device": "nfet_01v8", "w": "0.42um", "l": 0.15}, "w"),
    ({"device": "nfet_01v8", "w": None, "l": 0.15}, "w"),
    ({"device": "nfet_01v8", "w": float("nan"), "l": 0.15}, "w"),
    ({"device": "nfet_01v8", "w": 1.0, "l": float("inf")}, "l"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "name": "bad name"}, "name"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "ports": "met3"}, "ports"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "ports": "li1"}, "ports"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "ports": None}, "ports"),
    ({"device": "nfet_01v8", "w": 1.0, "l": 0.15, "ports": ["met1"]}, "ports"),
    ({"device": "nfet_01v8", "w": 32.0, "l": 2.0, "nf": 16, "ports": "met1"}, "ports"),
]


@pytest.mark.parametrize("arguments,parameter", BAD)
def test_bad_parameter_is_named(arguments, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}\b"):
        mosfet(**arguments)


@pytest.mark.parametrize("arguments,parameter", BAD)
def test_bad_parameter_draws_nothing(monkeypatch, arguments, parameter):
    def no_cell(*_args, **_kwargs):
        raise AssertionError("a cell was made before the parameters were checked")
    monkeypatch.setattr(row_module, "Cell", no_cell)
    with pytest.raises(ValueError):
        mosfet(**arguments)


def test_missing_parameter_fails():
    with pytest.raises(TypeError, match="l"):
        mosfet("nfet_01v8", 1.0)


# ----------------------------------------------------------------------
# Rule minimums: at the minimum passes, one grid step below fails
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_minimum_width_and_length(device):
    kind = tech.DEVICES[device]
    mosfet(device, kind.min_w, kind.min_l)
    with pytest.raises(ValueError, match="^w"):
        mosfet(device, kind.min_w - tech.GRID, kind.min_l)
    with pytest.raises(ValueError, match="^l"):
        mosfet(device, kind.min_w, kind.min_l - tech.GRID)


def test_one_finger_is_the_least():
    mosfet("nfet_01v8", 0.42, 0.15, 1)
    with pytest.raises(ValueError, match="^nf"):
        mosfet("nfet_01v8", 0.42, 0.15, 0)


# ----------------------------------------------------------------------
# Netlist against a hand calculation
# ----------------------------------------------------------------------

def _values(line):
    return totals(line)


def test_netlist_hand_calculation():
    # nf = 2, w = 1 um: source ends of 0.285 um (0.055 + 0.17 + 0.06) and one
    # inner drain of 0.28 um (0.055 + 0.17 + 0.055)
    cell = mosfet("nfet_01v8", 1.0, 0.15, 2)
    line = cell.devices[0]
    assert line.startswith("X0 D G S B sky130_fd_pr__nfet_01v8 ")
    values = _values(line)
    assert values["w"] == pytest.approx(2.0)
    assert values["l"] == pytest.approx(0.15)
    assert values["nf"] == 2
    assert values["ad"] == pytest.approx(0.28 * 1.0)
    assert values["as"] == pytest.approx(2 * 0.285 * 1.0)
    assert values["pd"] == pytest.approx(2 * (0.28 + 1.0))
    assert values["ps"] == pytest.approx(2 * 2 * (0.285 + 1.0))


def test_odd_finger_count_puts_drains_inside():
    # nf = 3: S D S D, two end regions of 0.285 um and two inner of 0.28 um
    values = _values(mosfet("pfet_01v8", 0.5, 0.2, 3).devices[0])
    assert values["as"] == pytest.approx((0.285 + 0.28) * 0.5)
    assert values["ad"] == pytest.approx((0.28 + 0.285) * 0.5)
    assert values["w"] == pytest.approx(1.5)


def test_subcircuit_ports():
    cell = mosfet("nfet_01v8", 1.0, 0.15, 2)
    assert cell.subckt().splitlines()[0] == f".subckt {cell.name} D G S B"
    assert set(cell.ports) == {"D", "G", "S"}


# ----------------------------------------------------------------------
# Drawn diffusion against the netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device,w,l,nf", [("nfet_01v8", 1.0, 0.15, 2), ("pfet_01v8_lvt", 4.0, 0.35, 8),
                                           ("nfet_01v8_lvt", 0.42, 2.0, 1)])
def test_drawn_diffusion_matches_netlist(device, w, l, nf):
    cell = mosfet(device, w, l, nf)
    region = _drawn(cell)
    diffusion = region("diff")
    gate = diffusion & region("poly")
    source_drain = diffusion - gate
    area = source_drain.area() * DBU ** 2
    values = _values(cell.devices[0])
    assert area == pytest.approx(values["ad"] + values["as"], abs=1e-6)
    assert gate.area() * DBU ** 2 == pytest.approx(w * l * nf, abs=1e-6)
    assert gate.count() == nf
    assert source_drain.count() == nf + 1


# ----------------------------------------------------------------------
# Whole numbers from sizing code
# ----------------------------------------------------------------------

def test_numpy_integer_finger_count():
    numpy = pytest.importorskip("numpy")
    cell = mosfet("nfet_01v8", 1.0, 0.15, numpy.int64(3))
    assert " nf=1 m=3 mult=3 " in cell.devices[0]
    assert mosfet("nfet_01v8", numpy.float64(1.0), 0.15, numpy.int32(2)).geometry["nf"] == 2
    for bad in (numpy.float64(3.0), numpy.bool_(True), 3.0):
        with pytest.raises(ValueError, match="^nf"):
            mosfet("nfet_01v8", 1.0, 0.15, bad)


# ----------------------------------------------------------------------
# Latch-up: tap columns wherever the ring alone leaves diffusion out of reach
# ----------------------------------------------------------------------

def _served(cell, with_columns=True):
    """Diffusion left further than the latch-up reach from every tap contact, in um2."""
    region = _drawn(cell)
    reach = round(mosfet_module.LATCHUP_REACH / DBU)
    ring_reach = round((mosfet_module.LATCHUP_REACH - mosfet_module.RING_DISTANCE) / DBU)
    box = region("diff").bbox() + region("met1").bbox() + region("poly").bbox()
    served = kdb.Region(box) - kdb.Region(box).sized(-ring_reach)
    if with_columns:
        tap_contacts = region("licon1") & region("tap")
        served += tap_contacts.sized(reach)
    left = (region("diff") - region("poly")) - served
    return left.area() * DBU ** 2


@pytest.mark.parametrize("device,w,l,nf,columns", [
    ("nfet_01v8", 4.0, 2.0, 16, 0),
    ("nfet_01v8", 32.0, 2.0, 16, 1),
    ("pfet_01v8", 32.0, 2.0, 16, 1),
    ("nfet_01v8", 25.0, 0.5, 40, 0),
    ("nfet_01v8", 30.0, 0.15, 120, 1),
    ("nfet_01v8", 30.0, 0.15, 180, 2),
    ("pfet_01v8_lvt", 60.0, 30.0, 1, 0),
    ("nfet_01v8_lvt", 60.0, 0.5, 60, 1),
])
def test_every_diffusion_is_in_latchup_reach(device, w, l, nf, columns):
    cell = mosfet(device, w, l, nf)
    assert len(cell.geometry["tap_columns"]) == columns
    left = _served(cell)
    assert left == 0.0


def test_reach_probe_sees_a_row_without_columns():
    left = _served(mosfet("nfet_01v8", 32.0, 2.0, 16), with_columns=False)
    assert left > 10.0


def test_tap_columns_keep_the_netlist():
    # the split source region keeps its net, so two end pieces replace one inner
    values = _values(mosfet("nfet_01v8", 32.0, 2.0, 16).devices[0])
    unsplit = _values(mosfet("nfet_01v8", 4.0, 2.0, 16).devices[0])
    assert values["w"] == pytest.approx(512.0)
    assert values["nf"] == 16
    assert values["ad"] / 32.0 == pytest.approx(unsplit["ad"] / 4.0)
    assert values["as"] / 32.0 == pytest.approx(unsplit["as"] / 4.0 - 0.28 + 2 * 0.285)


def test_body_rail_only_with_tap_columns():
    assert "B" not in mosfet("nfet_01v8", 4.0, 2.0, 16).ports
    rail = mosfet("nfet_01v8", 32.0, 2.0, 16).ports["B"]
    assert rail.layer == "met1"


@pytest.mark.parametrize("device,w,l,nf", [("nfet_01v8", 32.0, 2.0, 16), ("pfet_01v8_hvt", 30.0, 0.15, 120)])
def test_tap_column_implant_abuts_the_row(device, w, l, nf):
    region = _drawn(mosfet(device, w, l, nf))
    row_implant = tech.DEVICES[device].implant
    tap_implant = "psdm" if row_implant == "nsdm" else "nsdm"
    assert (region(row_implant) & region(tap_implant)).is_empty()
    assert (region("tap") - region(tap_implant)).is_empty()
    assert (region("diff") - region(row_implant)).is_empty()
    both = (region(row_implant) + region(tap_implant)).merged()
    assert both.count() == 1 and list(both.each())[0].holes() == 0


# ----------------------------------------------------------------------
# Met1 ports: no met2, no via, D and S on their strips, G on its pad
# ----------------------------------------------------------------------

MET1 = [("nfet_01v8", 0.42, 0.15, 1, 0), ("pfet_01v8", 1.0, 0.15, 2, 0), ("nfet_01v8_lvt", 1.0, 0.15, 3, 0),
        ("pfet_01v8_hvt", 0.42, 0.15, 4, 1), ("pfet_01v8_lvt", 1.28, 0.35, 1, 0)]


@pytest.mark.parametrize("device,w,l,nf,dummies", MET1)
def test_met1_ports_draw_no_met2(device, w, l, nf, dummies):
    cell = mosfet(device, w, l, nf, dummies, ports="met1")
    region = _drawn(cell)
    assert region("met2").is_empty() and region("via").is_empty()
    assert {port.layer for port in cell.ports.values()} == {"met1"}
    assert set(cell.ports) == {"D", "G", "S"}
    assert cell.name == mosfet_module.cell_name(device, w, l, nf, dummies) + "_m1"
    assert cell.name != mosfet(device, w, l, nf, dummies).name
    assert cell.geometry["port_layer"] == "met1"


@pytest.mark.parametrize("device,w,l,nf,dummies", MET1)
def test_met1_ports_stand_on_their_metal(device, w, l, nf, dummies):
    cell = mosfet(device, w, l, nf, dummies, ports="met1")
    region = _drawn(cell)
    metal = region("met1")
    for port in cell.ports.values():
        box = kdb.Region(kdb.DBox(port.box.x0, port.box.y0, port.box.x1, port.box.y1).to_itype(DBU))
        assert (box - metal).is_empty(), port.name

    # D on the met1 of a drain region, over its end nearer the gate pad, G on the pad
    # above the diffusion, S on the bus below
    drain, width = cell.ports["D"].box, cell.geometry["w"]
    region = sum(x1 <= drain.center[0] for _, _, x1 in cell.geometry["fingers"])
    assert cell.geometry["nets"][region] == "D"
    assert 0 < drain.y0 < width and drain.y1 > width / 2
    assert cell.ports["G"].box.y0 > drain.y1 > 0 > cell.ports["S"].box.y1


@pytest.mark.parametrize("device,w,l,nf,dummies", MET1)
def test_met1_ports_keep_the_netlist(device, w, l, nf, dummies):
    lines = mosfet(device, w, l, nf, dummies, ports="met1").devices
    assert lines == mosfet(device, w, l, nf, dummies).devices
    region = _drawn(mosfet(device, w, l, nf, dummies, ports="met1"))
    diffusion = region("diff")
    source_drain = diffusion - (diffusion & region("poly"))
    values = [_values(line) for line in lines]
    # the netlist writes each finger's share to 6 places
    assert source_drain.area() * DBU ** 2 == pytest.approx(sum(v["ad"] + v["as"] for v in values), abs=1e-5)


def test_met1_hand_calculation():
    # nf = 2, w = 1 um: as the default drawing, source ends of 0.285 um and one inner
    # drain of 0.28 um
    values = _values(mosfet("nfet_01v8", 1.0, 0.15, 2, ports="met1").devices[0])
    assert values["ad"] == pytest.approx(0.28 * 1.0)
    assert values["as"] == pytest.approx(2 * 0.285 * 1.0)
    assert values["pd"] == pytest.approx(2 * (0.28 + 1.0))
    assert values["ps"] == pytest.approx(2 * 2 * (0.285 + 1.0))
    # nf = 1, w = 0.42 um: both regions are ends
    values = _values(mosfet("pfet_01v8", 0.42, 0.15, 1, ports="met1").devices[0])
    assert values["ad"] == values["as"] == pytest.approx(0.285 * 0.42)
    assert values["pd"] == values["ps"] == pytest.approx(2 * (0.285 + 0.42))


def test_met1_is_the_lighter_drawing():
    light, full = mosfet("nfet_01v8", 0.42, 0.15, 1, ports="met1"), mosfet("nfet_01v8", 0.42, 0.15, 1)
    assert _drawn(light)("met1").area() < _drawn(full)("met1").area()
    # the gate contact stands no higher than in the default drawing
    assert light.ports["G"].box.y1 <= full.bbox(["poly"]).y1


def test_default_ports_are_met2():
    cell = mosfet("nfet_01v8", 1.0, 0.15, 2, ports="met2")
    assert cell.name == mosfet("nfet_01v8", 1.0, 0.15, 2).name
    assert cell.ports["D"].layer == cell.ports["G"].layer == "met2"
    assert cell.gds.get_polygons() and len(cell.gds.polygons) == len(mosfet("nfet_01v8", 1.0, 0.15, 2).gds.polygons)


@pytest.mark.parametrize("first,second", [("nfet_01v8", "pfet_01v8"), ("pfet_01v8", "nfet_01v8"),
                                          ("nfet_01v8_lvt", "pfet_01v8_hvt")])
def test_met1_devices_side_by_side_keep_apart(first, second):
    # each in its ring, as the sweep signs them off
    left = sweep.in_ring(mosfet(first, 0.42, 0.15, 1, ports="met1"), f"left_{first}")
    right = sweep.in_ring(mosfet(second, 1.0, 0.15, 2, ports="met1"), f"right_{second}")
    top = drawn.side_by_side("met1_pair", left, right, ["D1", "G1", "S1", "B1"], ["D2", "G2", "S2", "B2"])
    (x, y), = [reference.origin for reference in top.gds.references if reference.origin[0] != 0]
    own, other_cell = _drawn(left), _drawn(right)
    for one_layer, two_layer, rule in tech.SPACINGS:
        one = own(one_layer)
        other = other_cell(two_layer).moved(round(x / DBU), round(y / DBU))
        if one.is_empty() or other.is_empty():
            continue
        assert (one & other).is_empty(), f"{one_layer} of {first} on {two_layer} of {second}"
        assert one.separation_check(other, round(tech.RULES[rule] / DBU)).is_empty(), \
            f"{one_layer} to {two_layer} ({rule})"


def test_met1_strips_take_one_mcon_each():
    # li1 carries each region; its met1 covers one mcon, at the drain's top and the
    # source's bottom, where the riser and the bus meet it
    light, full = (mosfet("pfet_01v8", 1.28, 0.15, 1, ports=ports) for ports in ("met1", "met2"))
    for cell, count in ((light, 2), (full, 6)):
        region = _drawn(cell)
        assert (region("mcon") & region("li1") & region("diff")).count() == count
        assert (region("licon1") & region("diff")).count() == 6
    over = [(_drawn(cell)("met1") & _drawn(cell)("diff")).area() for cell in (light, full)]
    assert over[0] < over[1] / 2
