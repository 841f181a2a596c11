# ======================================================================
# test_mosfet.py   MOSFET parameters, netlist and drawn diffusion
# ======================================================================

import importlib
import re

import klayout.db as kdb
import pytest

import drawn
from lines import totals

from spinel import tech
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
