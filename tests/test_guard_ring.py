# ======================================================================
# test_guard_ring.py   guard ring parameters and the ring closure check
# ======================================================================

import json
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from spinel import sweep, tech
from spinel.checks import rings
from spinel.primitives import Box, guard_ring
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


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        guard_ring("substrate")


# ----------------------------------------------------------------------
# Closure check on drawn cases
# ----------------------------------------------------------------------

def draw_case(case, path):
    ring = guard_ring(case["kind"], HOLE)
    flat = ring.gds.copy("case").flatten()
    cut = case.get("cut")
    if cut:
        x0, y0, x1, y1 = cut["box"]
        hole = gdstk.rectangle((x0, y0), (x1, y1))
        for layer in cut["layers"]:
            number, datatype = tech.DRAWING[layer]
            kept = [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]
            flat.remove(*kept)
            flat.add(*gdstk.boolean(kept, hole, "not", layer=number, datatype=datatype))
    if case.get("nwell_shrink"):
        number, datatype = tech.DRAWING["nwell"]
        wells = [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]
        flat.remove(*wells)
        flat.add(*gdstk.offset(wells, -case["nwell_shrink"], join="miter", layer=number, datatype=datatype))
    spot = case.get("label_at", ring.ports["B"].box.center)
    if spot is not None:
        number, datatype = tech.LABEL["met1"]
        flat.add(gdstk.Label("B", tuple(spot), layer=number, texttype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(flat)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_ring_case(tmp_path, case):
    lines, passed = rings.check(draw_case(case, tmp_path / "case.gds"), case["kind"])
    if case["expect"] == "PASS":
        assert passed, lines
    else:
        assert not passed
        assert any(case["expect"] in line for line in lines), lines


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


def test_command_exit_codes(tmp_path, capsys):
    good = draw_case(CASES[0], tmp_path / "good.gds")
    assert rings.main([str(good), "--kind", "substrate"]) == 0
    bad = draw_case(CASES[2], tmp_path / "bad.gds")
    assert rings.main([str(bad), "--kind", "substrate"]) == 1
    assert rings.main([str(tmp_path / "absent.gds"), "--kind", "substrate"]) == 2
    assert "ring open" in capsys.readouterr().out


# ----------------------------------------------------------------------
# The sweep's rings alone: the stand-in for their LVS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_sweep_ring_alone_is_closed(tmp_path, kind):
    path = sweep.ring_alone(kind).write_gds(tmp_path / f"ring_{kind}.gds")
    lines, passed = rings.check(path, kind)
    assert passed, lines


@pytest.mark.parametrize("name", [name for name in sweep.names() if name.startswith("sweep_")])
def test_sweep_device_sits_in_its_ring_hole(tmp_path, name):
    cell = dict(sweep.entries())[name]()
    path = cell.write_gds(tmp_path / f"{name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    tap = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.DRAWING["tap"]))).merged()
    diffusion = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.DRAWING["diff"]))).merged()
    assert tap.count() == 1 and list(tap.each())[0].holes() == 1
    ring = list(tap.each())[0]
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (diffusion - hole).is_empty()
