# ======================================================================
# test_guard_ring.py   guard ring parameters and the ring closure check
# ======================================================================

import json
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from spinel import build, sweep, tech
from spinel.checks import rings
from spinel.primitives import Box, Cell, guard_ring
from spinel.primitives.guard_ring import MIN_WIDTH

CASES = json.loads((Path(__file__).parent / "cases" / "rings.json").read_text())["cases"]
HOLE = Box(0, 0, 2.0, 2.0)


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments,parameter", [
    ({"kind": "nokit", "inner": HOLE}, "kind"),
    ({"kind": None, "inner": HOLE}, "kind"),
    ({"kind": "substrate", "inner": (0, 0, 2, 2)}, "inner"),
    ({"kind": "substrate", "inner": Box(0, 0, 2.0025, 2)}, "inner.x1"),
    ({"kind": "substrate", "inner": Box(0, 0, 0.145, 2)}, "inner"),
    ({"kind": "substrate", "inner": HOLE, "width": tech.snap(MIN_WIDTH - tech.GRID)}, "width"),
    ({"kind": "nwell", "inner": HOLE, "width": "0.29"}, "width"),
])
def test_bad_parameter_is_named(arguments, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}\b"):
        guard_ring(**arguments)


def test_minimum_width_passes():
    guard_ring("substrate", HOLE, width=MIN_WIDTH)


# ----------------------------------------------------------------------
# Small holes: drawn legal from difftap.3 up, refused below naming inner
# ----------------------------------------------------------------------

def _implant_holes(ring, layer):
    number, datatype = tech.DRAWING[layer]
    region = kdb.Region()
    for polygon in ring.gds.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            region.insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in polygon.points]).to_itype(0.001))
    region.merge()
    return [hole for polygon in region.each() for hole in range(polygon.holes())], region


@pytest.mark.parametrize("kind,inner,width", [
    ("substrate", Box(0, 0, 0.27, 0.27), MIN_WIDTH),
    ("nwell", Box(0, 0, 0.27, 5.0), MIN_WIDTH),
    ("substrate", Box(0, 0, 0.625, 0.625), MIN_WIDTH),
    ("substrate", Box(0, 0, 0.505, 0.705), 1.975),
    ("nwell", Box(0, 0, 36.655, 0.52), 1.33),
    ("nwell", Box(0, 0, 3.955, 0.515), 0.685),
])
def test_small_hole_fills_the_implant(kind, inner, width):
    ring = guard_ring(kind, inner, width)
    implant = "psdm" if kind == "substrate" else "nsdm"
    holes, _ = _implant_holes(ring, implant)
    assert holes == []


def test_implant_hole_at_its_minimum():
    ring = guard_ring("substrate", Box(0, 0, 0.63, 0.63))
    _, region = _implant_holes(ring, "psdm")
    polygon = list(region.merged().each())[0]
    assert polygon.holes() == 1
    hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert hole.width() == hole.height() == round(tech.RULES["nsdm.1"] / 0.001)


@pytest.mark.parametrize("inner", [Box(0, 0, 0.265, 2.0), Box(0, 0, 2.0, 0.265), Box(0, 0, 0.15, 0.15),
                                   Box(0, 0, 0.25, 0.25)])
def test_hole_below_tap_spacing_is_refused(inner):
    with pytest.raises(ValueError, match=r"^inner\b"):
        guard_ring("nwell", inner)


# ----------------------------------------------------------------------
# Names: from every parameter, and never two drawings under one name
# ----------------------------------------------------------------------

def test_default_names_differ_with_every_parameter():
    names = {guard_ring("substrate", HOLE).name, guard_ring("nwell", HOLE).name,
             guard_ring("substrate", Box(0, 0, 2.0, 2.5)).name,
             guard_ring("substrate", Box(-1.0, 0, 2.0, 2.0)).name,
             guard_ring("substrate", HOLE, width=0.5).name}
    assert len(names) == 5
    assert guard_ring("substrate", Box(-1.5, 0, 2.0, 2.0)).name == "ring_substrate_m1p5_0_2_2_w0p29"


def test_two_rings_keep_their_own_holes(tmp_path):
    top = Cell("two_rings")
    top.place(guard_ring("substrate", HOLE))
    top.place(guard_ring("substrate", Box(0, 0, 3.0, 2.0)), 10.0, 0)
    path = top.write_gds(tmp_path / "two.gds")
    library = gdstk.read_gds(str(path))
    assert len(library.cells) == 3


def test_one_name_for_two_drawings_is_refused(tmp_path):
    top = Cell("clash")
    top.place(guard_ring("substrate", HOLE, name="ring_a"))
    top.place(guard_ring("substrate", Box(0, 0, 3.0, 2.0), name="ring_a"), 10.0, 0)
    with pytest.raises(ValueError, match="two different cells are named ring_a"):
        top.write_gds(tmp_path / "clash.gds")


def test_one_name_for_equal_drawings_is_kept(tmp_path):
    top = Cell("twice")
    top.place(guard_ring("substrate", HOLE))
    top.place(guard_ring("substrate", HOLE), 10.0, 0)
    library = gdstk.read_gds(str(top.write_gds(tmp_path / "twice.gds")))
    assert len(library.cells) == 2


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        guard_ring("substrate")


# ----------------------------------------------------------------------
# Closure check on drawn cases
# ----------------------------------------------------------------------

def _layer_polygons(flat, layer):
    number, datatype = tech.DRAWING[layer]
    return [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]


def draw_case(case, path):
    if "cell" in case:
        cell = dict(sweep.entries())[case["cell"]]()
        flat = cell.gds.copy("case").flatten()
        flat.remove(*flat.labels)
        port_box = cell.ports["B"].box
    else:
        ring = guard_ring(case["kind"], HOLE)
        flat = ring.gds.copy("case").flatten()
        port_box = ring.ports["B"].box
    cut = case.get("cut")
    if cut:
        x0, y0, x1, y1 = cut["box"]
        hole = gdstk.rectangle((x0, y0), (x1, y1))
        for layer in cut["layers"]:
            number, datatype = tech.DRAWING[layer]
            kept = _layer_polygons(flat, layer)
            flat.remove(*kept)
            flat.add(*gdstk.boolean(kept, hole, "not", layer=number, datatype=datatype))
    for layer in case.get("drop", []):
        flat.remove(*_layer_polygons(flat, layer))
    if case.get("swap"):
        old, new = case["swap"]
        number, datatype = tech.DRAWING[new]
        for polygon in _layer_polygons(flat, old):
            polygon.layer, polygon.datatype = number, datatype
    if case.get("add"):
        number, datatype = tech.DRAWING[case["add"]["layer"]]
        x0, y0, x1, y1 = case["add"]["box"]
        flat.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    if case.get("nwell_shrink"):
        number, datatype = tech.DRAWING["nwell"]
        wells = _layer_polygons(flat, "nwell")
        flat.remove(*wells)
        flat.add(*gdstk.offset(wells, -case["nwell_shrink"], join="miter", layer=number, datatype=datatype))
    spot = case.get("label_at", port_box.center)
    if spot is not None:
        number, datatype = tech.LABEL["met1"]
        flat.add(gdstk.Label("B", tuple(spot), layer=number, texttype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(flat)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_ring_case(tmp_path, case):
    lines, passed = rings.check(draw_case(case, tmp_path / "case.gds"), case.get("judge_as", case["kind"]))
    if case["expect"] == "PASS":
        assert passed, lines
    else:
        assert not passed
        assert any(case["expect"] in line for line in lines), lines


def test_two_rings_side_by_side_are_not_judged_as_one(tmp_path):
    top = Cell("pair_of_rings", ports=["B"])
    left = dict(sweep.entries())["sweep_nfet_01v8_w4_l2_nf1"]()
    top.place(left)
    top.place(dict(sweep.entries())["sweep_nfet_01v8_w0p42_l2_nf2"](), 10.0, 0)
    top.add_port("B", "met1", left.ports["B"].box)
    top.label()
    lines, passed = rings.check(top.write_gds(tmp_path / "pair.gds"), "substrate")
    assert not passed
    assert "tap: 2 rings, where this check judges one ring a cell" in lines


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rings.RingError, match="no such GDS"):
        rings.check(tmp_path / "absent.gds", "substrate")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    with pytest.raises(rings.RingError):
        rings.check(path, "substrate")


def test_cell_without_ring_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("bare")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(str(tmp_path / "bare.gds"))
    with pytest.raises(rings.RingError, match="no tap"):
        rings.check(tmp_path / "bare.gds", "substrate")


def test_ring_on_a_rail_is_judged_on_that_port(tmp_path):
    # the charge pump's NMOS array has its ring on VSS; judged on B it has no label
    path = dict(sweep.entries())["cp_array_n"]().write_gds(tmp_path / "cp_array_n.gds")
    lines, passed = rings.check(path, "substrate", "VSS")
    assert passed and "port VSS: connected to every tap" in lines, lines
    lines, passed = rings.check(path, "substrate")
    assert not passed and "port B: no label" in lines


def test_command_exit_codes(tmp_path, capsys):
    good = draw_case(CASES[0], tmp_path / "good.gds")
    assert rings.main([str(good), "--kind", "substrate"]) == 0
    bad = draw_case(next(case for case in CASES if case["name"] == "gap_one_grid_step"), tmp_path / "bad.gds")
    assert rings.main([str(bad), "--kind", "substrate"]) == 1
    assert rings.main([str(tmp_path / "absent.gds"), "--kind", "substrate"]) == 2
    assert "ring open" in capsys.readouterr().out


# ----------------------------------------------------------------------
# Every sweep cell, lone rings included: the stand-in for their LVS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name,kind", sweep.ring_kinds())
def test_sweep_cell_ring(tmp_path, name, kind):
    path = dict(sweep.entries())[name]().write_gds(tmp_path / f"{name}.gds")
    lines, passed = rings.check(path, kind, sweep.ring_port(name))
    assert passed, lines
    if kind == "none":
        assert lines == ["no ring declared, and no tap or diffusion drawn"]
    else:
        assert "tap: closed" in lines and "diffusion: inside the ring" in lines


def test_sweep_command(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path)]) == 0
    assert rings.main(["--sweep", str(tmp_path / "gds")]) == 0
    (tmp_path / "gds" / "ring_nwell.gds").unlink()
    assert rings.main(["--sweep", str(tmp_path / "gds")]) == 2
    assert "ring_nwell: error" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        rings.main(["--sweep", "build/gds", "--kind", "nwell"])
    with pytest.raises(SystemExit):
        rings.main([])
