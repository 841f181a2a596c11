# ======================================================================
# test_mim.py   MIM arrays: parameters, shapes, straps and netlist
# ======================================================================

import json
import re

import klayout.db as kdb
import pytest

import kit_rules
from spinel import sweep, tech
from spinel.checks import geometry, rings
from spinel.primitives import Box, Cell, mim_array
from spinel.primitives.mim import GAP, MARGIN

R = tech.RULES
PUMP = {"w": 15.65, "l": 15.65, "rows": 2, "columns": 3, "bottom": "VSS",
        "nets": [["OUT", "OUT", "DUM"], ["OUT", "OUT", "DUM"]]}
MAGIC_TCL = kit_rules.PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tcl"


# ----------------------------------------------------------------------
# Reading the drawing back
# ----------------------------------------------------------------------

def _layout(cell, tmp_path):
    path = cell.write_gds(tmp_path / f"{cell.name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def _region(layout, top, layer):
    return rings.region(layout, top, layer)


def _um(layout, value):
    return round(value * layout.dbu, 4)


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments,parameter", [
    ({"w": 1.995}, "w"),
    ({"w": 30.005}, "w"),
    ({"l": 1.995}, "l"),
    ({"l": 30.005}, "l"),
    ({"w": 5.002}, "w"),
    ({"w": "5"}, "w"),
    ({"rows": 0}, "rows"),
    ({"columns": 1.5}, "columns"),
    ({"nets": 3}, "nets"),
    ({"nets": [["A", "A"]]}, "nets"),
    ({"nets": [["A"], ["A"]]}, "nets"),
    ({"nets": [["A", "A"], ["A", "A b"]]}, r"nets\[1\]\[1\]"),
    ({"nets": [["A", "BOT"], ["A", "A"]]}, "nets"),
    ({"nets": [["A", "B"], ["B", "A"]]}, "nets"),
    ({"bottom": "1x"}, "bottom"),
    ({"dummies": 1}, "dummies"),
    ({"name": "a cell"}, "name"),
])
def test_bad_parameter_is_named(arguments, parameter):
    values = {"w": 5.0, "l": 5.0, "rows": 2, "columns": 2, **arguments}
    with pytest.raises(ValueError, match=f"^{parameter}"):
        mim_array(**values)


def test_kit_range_ends_are_drawn():
    assert mim_array(2.0, 30.0, 1, 1).geometry["unit"] == (2.0, 30.0)
    assert mim_array(30.0, 2.0, 1, 1).geometry["unit"] == (30.0, 2.0)


def test_unit_range_is_the_kits():
    text = MAGIC_TCL.read_text()
    body = text[text.index("proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults"):]
    body = body[body.index("return {"):]
    body = body[:body.index("}")]
    found = {key: float(value) for key, value in re.findall(r"\b([wl]m(?:in|ax)) ([0-9.]+)", body)}
    assert found == {"wmin": tech.MIM["min"], "lmin": tech.MIM["min"],
                     "wmax": tech.MIM["max"], "lmax": tech.MIM["max"]}


def test_split_net_is_refused_with_its_group_count():
    with pytest.raises(ValueError, match="units of A form 2 groups"):
        mim_array(5.0, 5.0, 1, 3, nets=[["A", "B", "A"]])


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_one_device_per_unit_top_plate_first():
    cell = mim_array(**PUMP)
    lines = [line for line in cell.subckt().splitlines() if line.startswith("X")]
    assert len(lines) == 6
    assert sum(" OUT VSS " in line for line in lines) == 4
    assert sum(" DUM VSS " in line for line in lines) == 2
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65") for line in lines)
    assert cell.port_order == ["OUT", "DUM", "VSS"]


def test_dummies_are_written_with_both_plates_on_the_bottom_net():
    cell = mim_array(8.0, 6.0, 1, 2, dummies=True)
    lines = [line for line in cell.subckt().splitlines() if line.startswith("X")]
    assert len(lines) == 12
    assert sum(" BOT BOT " in line for line in lines) == 10
    assert sum(" TOP BOT " in line for line in lines) == 2
    assert cell.geometry["nets"] == {"TOP": 2}


def test_w_runs_along_x(tmp_path):
    layout, top = _layout(mim_array(20.0, 10.0, 1, 1), tmp_path)
    (box,) = [polygon.bbox() for polygon in _region(layout, top, "capm").each()]
    assert (_um(layout, box.width()), _um(layout, box.height())) == (20.0, 10.0)


# ----------------------------------------------------------------------
# Shapes against the capm rules
# ----------------------------------------------------------------------

ARRAYS = [
    {"w": 2.0, "l": 2.0, "rows": 1, "columns": 1},
    {"w": 5.0, "l": 3.0, "rows": 2, "columns": 2, "dummies": True},
    {"w": 6.0, "l": 6.0, "rows": 2, "columns": 5, "nets": [["A", "A", "A", "B", "B"], ["A", "A", "B", "B", "B"]]},
    PUMP,
]


@pytest.mark.parametrize("parameters", ARRAYS, ids=lambda p: f"{p['w']}x{p['l']}_{p['rows']}x{p['columns']}")
def test_capm_rules(tmp_path, parameters):
    layout, top = _layout(mim_array(**parameters), tmp_path)
    dbu = layout.dbu
    capm = _region(layout, top, "capm")
    met3 = _region(layout, top, "met3")
    via3 = _region(layout, top, "via3")
    nm = lambda rule: round(R[rule] / dbu)
    units = parameters["rows"] * parameters["columns"]
    if parameters.get("dummies"):
        units = (parameters["rows"] + 2) * (parameters["columns"] + 2)
    assert capm.count() == units
    assert all(polygon.is_box() for polygon in capm.each())
    assert capm.width_check(nm("capm.1")).is_empty()
    assert capm.space_check(nm("capm.2a")).is_empty()
    assert met3.count() == 1
    assert met3.enclosing_check(capm, nm("capm.3")).is_empty()
    inside = via3 & capm
    outside = via3 - capm
    assert capm.enclosing_check(inside, nm("capm.4")).is_empty()
    assert outside.separation_check(capm, nm("capm.5")).is_empty()
    assert (via3 - inside - outside).is_empty()
    assert _region(layout, top, "via2").is_empty()


@pytest.mark.parametrize("parameters", ARRAYS, ids=lambda p: f"{p['w']}x{p['l']}_{p['rows']}x{p['columns']}")
def test_met4_joins_one_net_and_parts_the_others(tmp_path, parameters):
    cell = mim_array(**parameters)
    layout, top = _layout(cell, tmp_path)
    met4 = list(_region(layout, top, "met4").each())
    # a unit's met4 is the one polygon over its capm
    owner = {}
    capm = sorted(_region(layout, top, "capm").each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    nets = [net for row in _full_grid(cell) for net in row]
    for polygon, net in zip(capm, nets):
        found = [index for index, piece in enumerate(met4) if not (kdb.Region(piece) & kdb.Region(polygon)).is_empty()]
        assert len(found) == 1, f"unit at {polygon.bbox()} has {len(found)} met4 pieces over it"
        owner.setdefault(net, set()).add(found[0])
    for net, pieces in owner.items():
        assert len(pieces) == 1, f"{net} lies on {len(pieces)} met4 pieces"
    assert len({min(pieces) for pieces in owner.values()}) == len(owner)


def _full_grid(cell):
    """The nets of every unit, dummies included, row 0 at the bottom."""
    units = {}
    for unit in cell.capacitors:
        r, c = (int(value) for value in unit.name[1:].split("_"))
        units[r, c] = unit.top
    rows = 1 + max(r for r, _ in units)
    columns = 1 + max(c for _, c in units)
    return [[units[r, c] for c in range(columns)] for r in range(rows)]


def test_top_met4_covers_little_of_the_unit(tmp_path):
    # Magic counts met4 over capm as met4 over the bottom plate, so the top plate
    # is reached by a cross of single via3 rows
    cell = mim_array(15.65, 15.65, 1, 1)
    layout, top = _layout(cell, tmp_path)
    met4 = _region(layout, top, "met4")
    capm = _region(layout, top, "capm")
    assert (met4 & capm).area() / capm.area() < 0.05


def test_dummies_reach_the_bottom_plate_beside_their_capm(tmp_path):
    cell = mim_array(5.0, 5.0, 1, 1, dummies=True)
    layout, top = _layout(cell, tmp_path)
    via3 = _region(layout, top, "via3")
    capm = _region(layout, top, "capm")
    assert (via3 - capm).count() > 0
    no_dummies = mim_array(5.0, 5.0, 1, 1)
    layout, top = _layout(no_dummies, tmp_path)
    assert (_region(layout, top, "via3") - _region(layout, top, "capm")).is_empty()


def test_ports_on_metal():
    cell = mim_array(**PUMP)
    assert {name: port.layer for name, port in cell.ports.items()} == {"OUT": "met4", "DUM": "met4", "VSS": "met3"}
    plate = cell.geometry["plate"]
    assert cell.ports["VSS"].box == Box(plate.x0, plate.y0, plate.x1, plate.y0 + MARGIN)


def test_pump_array_size():
    # four 15.65 um units on OUT and two on DUM in three columns and two rows
    box = mim_array(**PUMP).bbox()
    assert box.width == pytest.approx(3 * 15.65 + 2 * GAP + 2 * MARGIN)
    assert box.height == pytest.approx(2 * 15.65 + GAP + 2 * MARGIN)


# ----------------------------------------------------------------------
# Keep-out and combined cells
# ----------------------------------------------------------------------

def test_capm_rules_enter_the_keepout():
    cell = mim_array(5.0, 5.0, 1, 1)
    assert tech.halo(cell.layers()) == tech.snap_up(R["capm.11"] / 2)


def test_two_arrays_side_by_side_keep_the_plate_rules(tmp_path):
    first = mim_array(5.0, 5.0, 1, 2, name="first")
    second = mim_array(6.0, 4.0, 2, 1, nets="C", name="second")
    top = Cell("pair_of_arrays")
    top.place(first)
    top.place_beside(second, first.keepout, "right")
    layout, cell = _layout(top, tmp_path)
    dbu = layout.dbu
    met3 = _region(layout, cell, "met3")
    capm = _region(layout, cell, "capm")
    assert met3.count() == 2
    assert met3.space_check(round(R["capm.2b"] / dbu)).is_empty()
    # every capm keeps capm.11 from the plate of the other array, taken from both sides
    for plate in met3.each():
        this_plate = kdb.Region(plate)
        foreign = capm - (capm & this_plate)
        assert foreign.separation_check(this_plate, round(R["capm.11"] / dbu)).is_empty()


def test_array_over_the_sweep_pair_keeps_via2_away():
    name = next(name for name in sweep.names() if name.startswith("sweep_mim_over_pair_"))
    cell = dict(sweep.entries())[name]()
    assert not cell.boxes("via2")
    capm = cell.boxes("capm")
    assert len(capm) == 1
    wiring = cell.bbox(["met1", "met2", "li1", "poly", "diff", "tap"])
    assert capm[0].x0 >= wiring.x0 - 1e-9 and capm[0].x1 <= wiring.x1 + 1e-9
    assert set(cell.port_order) >= {"TOP", "BOT", "DA", "DB", "S", "B"}


# ----------------------------------------------------------------------
# The geometry check reads the units back
# ----------------------------------------------------------------------

def test_geometry_check_counts_units(tmp_path):
    cell = sweep.alone(mim_array(**PUMP), "pump_array")
    gds = cell.write_gds(tmp_path / "pump_array.gds")
    declaration = cell.write_declaration(tmp_path / "pump_array.json")
    lines, passed, _ = geometry.check(gds, declaration)
    assert passed, lines
    assert "capm: 6 of 15.650 x 15.650 um, as declared" in lines


def _array_case(tmp_path, declare=None, draw_extra=None, name="units"):
    """A 2 x 1 array of 20 x 10 um units, its declaration optionally replaced."""
    cell = sweep.alone(mim_array(20.0, 10.0, 1, 2), name)
    if draw_extra:
        draw_extra(cell)
    gds = cell.write_gds(tmp_path / f"{name}.gds")
    declaration = cell.write_declaration(tmp_path / f"{name}.json")
    if declare is not None:
        record = json.loads(declaration.read_text())
        record["capacitors"] = declare(record["capacitors"])
        declaration.write_text(json.dumps(record))
    return gds, declaration


@pytest.mark.parametrize("declare,message", [
    (lambda units: units[:1], "1 drawn unit of 20.000 x 10.000 um not declared"),
    (lambda units: units + [dict(units[0], name="extra")], "1 declared unit of 20.000 x 10.000 um not drawn"),
    (lambda units: [dict(unit, w=10.0, l=20.0) for unit in units],
     "2 declared units of 10.000 x 20.000 um not drawn; 2 drawn units of 20.000 x 10.000 um not declared"),
    (lambda units: [units[0], dict(units[1], w=20.005)],
     "1 declared unit of 20.005 x 10.000 um not drawn; 1 drawn unit of 20.000 x 10.000 um not declared"),
    (lambda units: [], "2 drawn units of 20.000 x 10.000 um not declared"),
])
def test_geometry_check_finds_units_that_differ(tmp_path, declare, message):
    gds, declaration = _array_case(tmp_path, declare)
    lines, passed, _ = geometry.check(gds, declaration)
    assert not passed
    assert any(message in line for line in lines), lines


def test_geometry_check_refuses_a_capm_that_is_not_a_rectangle(tmp_path):
    def notch(cell):
        cell.rect("capm", Box(0.43, 10.43, 1.43, 11.43))
    gds, declaration = _array_case(tmp_path, draw_extra=notch)
    lines, passed, _ = geometry.check(gds, declaration)
    assert not passed
    assert any("is not a rectangle" in line for line in lines), lines


@pytest.mark.parametrize("damage,message", [
    (lambda record: {key: value for key, value in record.items() if key != "capacitors"}, "capacitors is not a list"),
    (lambda record: {**record, "capacitors": [{"top": "TOP", "bottom": "BOT", "w": 1, "l": 1}]}, "name is not"),
    (lambda record: {**record, "capacitors": [dict(record["capacitors"][0], w=-1)]}, "w is not a positive"),
    (lambda record: {**record, "capacitors": [dict(record["capacitors"][0], l="2")]}, "l is not a positive"),
    (lambda record: {**record, "capacitors": [dict(record["capacitors"][0], top="")]}, "top is not"),
    (lambda record: {**record, "capacitors": record["capacitors"] + record["capacitors"][:1]}, "share a name"),
])
def test_garbled_unit_declaration_fails(tmp_path, damage, message):
    gds, declaration = _array_case(tmp_path)
    declaration.write_text(json.dumps(damage(json.loads(declaration.read_text()))))
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, declaration)


# ----------------------------------------------------------------------
# The ring check on a cell that declares no ring
# ----------------------------------------------------------------------

def test_ring_check_of_kind_none(tmp_path):
    array = sweep.alone(mim_array(5.0, 5.0, 1, 1), "lone_array").write_gds(tmp_path / "lone_array.gds")
    assert rings.check(array, "none") == (["no ring declared, and no tap or diffusion drawn"], True)
    ringed = dict(sweep.entries())["ring_substrate"]().write_gds(tmp_path / "ring_substrate.gds")
    lines, passed = rings.check(ringed, "none")
    assert not passed and lines == ["tap drawn in a cell that declares no ring"]
    device = dict(sweep.entries())["sweep_nfet_01v8_w0p42_l0p15_nf1"]().write_gds(tmp_path / "device.gds")
    lines, passed = rings.check(device, "none")
    assert not passed and lines == ["tap and diff drawn in a cell that declares no ring"]


def test_rules_of_capm_against_the_kit():
    magic = kit_rules.magic_rules()
    assert R["capm.8"] == pytest.approx(min(magic["capm.8 - via2.4"]) + R["via2.4"])
    assert R["capm.4"] == pytest.approx(min(magic["capm.4 - via3.4"]) + R["via3.4"])
    assert R["capm.5"] == pytest.approx(min(magic["capm.5 - via3.4"]) + R["via3.4"])
    assert R["capm.11"] == max(kit_rules.klayout_rules()["capm.11"] | magic["capm.11"])
