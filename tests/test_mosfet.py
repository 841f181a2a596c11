# ======================================================================
# test_mosfet.py   MOSFET parameters, netlist and drawn diffusion
# ======================================================================

import importlib
import re

import klayout.db as kdb
import pytest

from spinel import tech
from spinel.primitives.mosfet import mosfet

# the package exports the function under the module's own name
mosfet_module = importlib.import_module("spinel.primitives.mosfet")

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
    monkeypatch.setattr(mosfet_module, "Cell", no_cell)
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
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}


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
def test_drawn_diffusion_matches_netlist(tmp_path, device, w, l, nf):
    cell = mosfet(device, w, l, nf)
    path = cell.write_gds(tmp_path / "device.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.DRAWING[layer]))).merged()

    diffusion = region("diff")
    gate = diffusion & region("poly")
    source_drain = diffusion - gate
    area = source_drain.area() * layout.dbu ** 2
    values = _values(cell.devices[0])
    assert area == pytest.approx(values["ad"] + values["as"], abs=1e-6)
    assert gate.area() * layout.dbu ** 2 == pytest.approx(w * l * nf, abs=1e-6)
    assert gate.count() == nf
    assert source_drain.count() == nf + 1
