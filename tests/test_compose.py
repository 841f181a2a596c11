# ======================================================================
# test_compose.py   placement transforms, keep-outs, legal spacing
# ======================================================================

import klayout.db as kdb
import pytest

import drawn

from spinel import tech
from spinel.area import legal_offset, separate
from spinel.primitives import Box, Cell, matched_pair, mosfet, via_stack
from spinel.primitives.cell import transform_box, transform_point

DBU = 0.001
PLACEMENTS = [(rotation, mirror) for rotation in (0, 90, 180, 270) for mirror in (False, True)]


def _flat(cell, layer):
    return drawn.regions(cell)(layer)


def _box(box):
    return kdb.Region(kdb.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(DBU))


# ----------------------------------------------------------------------
# Transforms against hand values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rotation,mirror,expected", [
    (0, False, (3.0, 1.0)),
    (90, False, (-1.0, 3.0)),
    (180, False, (-3.0, -1.0)),
    (270, False, (1.0, -3.0)),
    (0, True, (3.0, -1.0)),
    (90, True, (1.0, 3.0)),
])
def test_point_transform(rotation, mirror, expected):
    assert transform_point((3.0, 1.0), 0, 0, rotation, mirror) == pytest.approx(expected)


def test_box_transform_moves_after_turning():
    assert transform_box(Box(0, 0, 2, 1), 10, 5, 90) == Box(9, 5, 10, 7)


# ----------------------------------------------------------------------
# Ports move with the shapes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rotation,mirror", PLACEMENTS)
def test_placed_ports_lie_on_their_shapes(rotation, mirror):
    child = matched_pair("nfet_01v8", 1.0, 0.5, 4)
    top = Cell("top")
    ports = top.place(child, 3.0, -2.0, rotation, mirror)
    assert set(ports) == set(child.ports)
    for port in ports.values():
        uncovered = _box(port.box) - _flat(top, port.layer)
        assert uncovered.is_empty(), f"{port.name} at {port.box} is off its {port.layer} shapes"


@pytest.mark.parametrize("rotation,mirror", PLACEMENTS)
def test_placed_box_is_the_transformed_box(rotation, mirror):
    child = mosfet("nfet_01v8", 1.0, 0.15, 2)
    top = Cell("top")
    top.place(child, 1.0, 2.0, rotation, mirror)
    assert top.bbox() == transform_box(child.bbox(), 1.0, 2.0, rotation, mirror).snapped()


@pytest.mark.parametrize("arguments,parameter", [
    ({"rotation": 45}, "rotation"),
    ({"rotation": True}, "rotation"),
    ({"rotation": "90"}, "rotation"),
    ({"mirror": "yes"}, "mirror"),
    ({"mirror": 1}, "mirror"),
    ({"x": 0.0025}, "x"),
    ({"y": None}, "y"),
])
def test_bad_placement_is_named(arguments, parameter):
    top = Cell("top")
    with pytest.raises(ValueError, match=rf"^{parameter}\b"):
        top.place(mosfet("nfet_01v8", 1.0, 0.15), **arguments)
    assert not top.gds.references


# ----------------------------------------------------------------------
# Keep-outs
# ----------------------------------------------------------------------

def test_halo_is_half_the_largest_spacing():
    # nsdm.1 (0.38) leads for an nfet; nwell.2a (1.27) once an n-well is drawn
    assert tech.halo(["diff", "nsdm", "poly", "met1"]) == 0.19
    assert tech.halo(["diff", "psdm", "nwell"]) == tech.snap_up(1.27 / 2)
    # any met3 may neighbour a MIM plate, so capm.11 (1.34 um) leads once met3 is drawn
    assert tech.halo(["met1", "via", "met2"]) == 0.14
    assert tech.halo(["met1", "via", "met2", "via2", "met3"]) == 0.67


def test_halo_takes_the_largest_in_either_order():
    assert tech.halo(["met1", "nwell"]) == tech.halo(["nwell", "met1"]) == 0.635


def test_halo_refuses_an_unknown_layer():
    with pytest.raises(ValueError, match="^layers"):
        tech.halo(["met1", "nokit"])


def test_keepout_grows_the_drawn_box():
    cell = via_stack("met1", "met2", Box(0, 0, 1.0, 1.0))
    assert cell.keepout == Box(-0.14, -0.14, 1.14, 1.14)


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_place_beside_abuts_the_keepouts(side):
    first = matched_pair("nfet_01v8", 1.0, 0.5, 4, name="first")
    second = mosfet("pfet_01v8", 1.0, 0.5, 2, name="second")
    top = Cell("top")
    top.place(first)
    top.place_beside(second, first.keepout, side)
    placed = next(r for r in top.gds.references if r.cell.name == "second")
    x, y = placed.origin
    moved = Box(second.keepout.x0 + x, second.keepout.y0 + y, second.keepout.x1 + x, second.keepout.y1 + y)
    overlap_x = min(moved.x1, first.keepout.x1) - max(moved.x0, first.keepout.x0)
    overlap_y = min(moved.y1, first.keepout.y1) - max(moved.y0, first.keepout.y0)
    # apart, and touching to within one grid step
    assert min(overlap_x, overlap_y) <= 1e-9
    assert min(overlap_x, overlap_y) >= -tech.GRID - 1e-9


def test_place_beside_refuses_a_side():
    with pytest.raises(ValueError, match="^side"):
        Cell("top").place_beside(mosfet("nfet_01v8", 1.0, 0.15), Box(0, 0, 1, 1), "behind")


# ----------------------------------------------------------------------
# Legal spacing of separate cells, against a hand count
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device,gap", [
    ("nfet_01v8", 0.125 + 0.38 + 0.125),        # nsd.5a, nsdm.1, nsd.5a
    ("nfet_01v8_lvt", 0.18 + 0.38 + 0.18),      # lvtn.4b, lvtn.1a, lvtn.4b
])
def test_legal_gap_of_two_devices(device, gap):
    left = mosfet(device, 1.0, 0.5, 1, name="left")
    right = mosfet(device, 1.0, 0.5, 1, name="right")
    offset = legal_offset(left, right)
    assert offset - left.bbox(["diff"]).x1 == pytest.approx(gap)


def test_legal_offset_is_not_symmetric_in_its_arguments():
    wide = mosfet("nfet_01v8", 1.0, 0.5, 4, name="wide")
    narrow = mosfet("nfet_01v8", 1.0, 0.5, 1, name="narrow")
    assert legal_offset(wide, narrow) > legal_offset(narrow, wide)


def test_separate_cells_keep_their_order():
    cell = separate("dAABd", "nfet_01v8", 1.0, 0.5)
    names = [reference.cell.name for reference in cell.gds.references]
    assert names == [f"separate_dAABd_{i}" for i in range(4)]
    xs = [reference.origin[0] for reference in cell.gds.references]
    assert xs == sorted(xs)


def test_area_table_in_the_docs_is_current():
    from pathlib import Path

    from spinel import area

    committed = (Path(__file__).resolve().parent.parent / "doc" / "matched_area.rst").read_text()
    assert committed == area.table(), "run python -m spinel.area --out doc/matched_area.rst"


# ----------------------------------------------------------------------
# Netlist of a composed cell: one definition a subcircuit name
# ----------------------------------------------------------------------

def test_equal_children_are_defined_once():
    top = Cell("top", ports=["A", "B"])
    top.connect("X1", mosfet("nfet_01v8", 1.0, 0.15, 2), ["A", "A", "B", "B"])
    top.connect("X2", mosfet("nfet_01v8", 1.0, 0.15, 2), ["B", "B", "A", "A"])
    text = top.netlist()
    assert text.count(".subckt nfet_01v8_w1_l0p15_nf2 ") == 1
    assert "XX1 A A B B nfet_01v8_w1_l0p15_nf2" in text and "XX2 B B A A nfet_01v8_w1_l0p15_nf2" in text


def test_different_children_of_one_name_fail():
    top = Cell("top", ports=["A", "B"])
    top.connect("X1", mosfet("nfet_01v8", 1.0, 0.15, 2, name="same"), ["A", "A", "B", "B"])
    top.connect("X2", mosfet("nfet_01v8", 1.0, 0.15, 4, name="same"), ["A", "A", "B", "B"])
    with pytest.raises(ValueError, match="two different subcircuits are named same"):
        top.netlist()
