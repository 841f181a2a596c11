# ======================================================================
# test_geometry.py   geometry check on drawn cases and real cells
# ======================================================================

import json
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

from drawn import side_by_side

from spinel import build, sweep, tech
from spinel.checks import geometry
from spinel.checks.rings import Nets, load
from spinel.primitives import Box, current_mirror, guard_ring, matched_array, matched_pair
from spinel.primitives.finger_row import finger_row
from spinel.primitives.matched import ARRAY_CASCODE_KEYS

CASES = json.loads((Path(__file__).parent / "cases" / "geometry.json").read_text())["cases"]
ENTRIES = dict(sweep.entries())

# one finger: a diffusion island with a contact on each side and one on the gate above
W, L = 1.0, 0.5
SIDE = 0.5
PITCH = 2.0
CUT = 0.17


# ----------------------------------------------------------------------
# Drawing a case
# ----------------------------------------------------------------------

def _rect(cell, layer, x0, y0, x1, y1, table=tech.DRAWING):
    number, datatype = table[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def _contact(cell, x, y, net):
    """licon and an li1 pad centred on (x, y), the pad labelled with net."""
    _rect(cell, "licon1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    _rect(cell, "li1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    number, datatype = tech.LABEL["li1"]
    cell.add(gdstk.Label(net, (x, y), layer=number, texttype=datatype))


def _finger(cell, device, x, y, nets, width=W):
    drain, gate, source = nets
    right = x + SIDE + L + SIDE
    _rect(cell, "diff", x, y, right, y + width)
    _rect(cell, "poly", x + SIDE, y - 0.15, x + SIDE + L, y + width + 0.55)
    _contact(cell, x + SIDE / 2, y + width / 2, drain)
    _contact(cell, right - SIDE / 2, y + width / 2, source)
    _contact(cell, x + SIDE + L / 2, y + width + 0.3, gate)
    kind = tech.DEVICES[device]
    _rect(cell, kind.implant, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    for marker in kind.markers:
        _rect(cell, marker, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if kind.in_nwell:
        _rect(cell, "nwell", x - 0.4, y - 0.4, right + 0.4, y + width + 0.9)


def _fingers(case):
    if "fingers" in case:
        return [(key, x, y) for key, x, y in case["fingers"]]
    shift = case.get("shift", {})
    placed = [(key, index * PITCH + shift.get(key, [0, 0])[0], shift.get(key, [0, 0])[1])
              for index, key in enumerate(case["pattern"])]
    if "move" in case:
        index, dx, dy = case["move"]
        key, x, y = placed[index]
        placed[index] = (key, x + dx, y + dy)
    return placed


def _ring(cell, spec, drawn):
    """A guard ring around the drawn fingers, or around a lone 2 um hole."""
    inner = Box(0, 0, 2.0, 2.0)
    if drawn is not None:
        x0, y0 = drawn[0]
        x1, y1 = drawn[1]
        inner = Box(tech.snap_down(x0 - 0.6), tech.snap_down(y0 - 0.6), tech.snap_up(x1 + 0.6), tech.snap_up(y1 + 0.6))
    away = spec.get("away", 0)
    inner = Box(inner.x0 + away, inner.y0, inner.x1 + away, inner.y1)
    ring = guard_ring(spec["kind"], inner)
    shapes = ring.gds.copy("ring_shapes").flatten().polygons
    if spec.get("gap"):
        # a notch through tap, li1 and met1 across the right side
        notch = gdstk.rectangle((inner.x1 - 0.1, inner.center[1] - 0.2), (inner.x1 + 1.0, inner.center[1] + 0.2))
        kept = []
        for polygon in shapes:
            if (polygon.layer, polygon.datatype) in {tech.DRAWING[name] for name in ("tap", "li1", "met1")}:
                kept += gdstk.boolean(polygon, notch, "not", layer=polygon.layer, datatype=polygon.datatype)
            else:
                kept.append(polygon)
        shapes = kept
    cell.add(*shapes)
    number, datatype = tech.LABEL["met1"]
    cell.add(gdstk.Label("B", ring.ports["B"].box.center, layer=number, texttype=datatype))


def draw_case(case, folder):
    """The case's GDS and declaration in folder."""
    name = case["name"]
    model = case.get("model", "nfet_01v8")
    cell = gdstk.Cell(name)
    placed = _fingers(case)
    for index, (key, x, y) in enumerate(placed):
        width = W - tech.GRID if case.get("narrow") == index else W
        _finger(cell, model, x, y, case["devices"][key], width)
    ring = case.get("ring")
    if ring and ring.get("drawn", True):
        _ring(cell, ring, cell.bounding_box() if placed else None)
    gds = folder / f"{name}.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(gds))

    counts = {}
    for key, _, _ in placed:
        counts[key] = counts.get(key, 0) + 1
    counts.update(case.get("nf", {}))
    dummies = case.get("dummies", [])
    declared = case.get("declare", list(case["devices"]))
    devices = []
    for key in declared:
        drain, gate, source = case["devices"][key]
        nf = counts.get(key, 1)
        devices.append({"name": key, "model": tech.DEVICES[case.get("declared_model", model)].model,
                        "drain": drain, "gate": gate, "source": source, "body": "B",
                        "w": nf * W, "l": L, "nf": nf, "dummy": key in dummies})
    rings = []
    if ring:
        rings.append({"name": "ring", "kind": ring.get("declared_kind", ring["kind"]), "net": "B",
                      "guards": list(declared)})
    declaration = folder / f"{name}.json"
    declaration.write_text(json.dumps({"cell": name, "devices": devices, "groups": case.get("groups", []),
                                       "dummies": dummies, "rings": rings, "capacitors": []}))
    return gds, declaration


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(tmp_path, case):
    lines, passed, _ = geometry.check(*draw_case(case, tmp_path))
    if case["expect"] == "PASS":
        assert passed, lines
    else:
        assert not passed, lines
        assert any(case["expect"] in line for line in lines), lines
    if "prints" in case:
        assert any(case["prints"] in line for line in lines), lines


def test_one_step_offset_is_reported_in_nm(tmp_path):
    case = next(case for case in CASES if case["name"] == "one_step_apart_in_x")
    lines, _, offsets = geometry.check(*draw_case(case, tmp_path))
    assert offsets == [("group A B", 5.0, 0.0)]
    assert any("worst offset 5 nm in x and 0 nm in y (A against B in x)" in line for line in lines), lines


def test_half_step_offset_fails_and_is_not_rounded(tmp_path):
    case = next(case for case in CASES if case["name"] == "half_a_step_apart")
    _, passed, offsets = geometry.check(*draw_case(case, tmp_path))
    assert not passed and offsets == [("group A B", 2.5, 0.0)]


@pytest.mark.parametrize("count", [2, 14, 40])
def test_one_moved_finger_moves_the_centroid_by_a_step_over_the_count(tmp_path, count):
    case = next(case for case in CASES if case["name"] == f"one_of_{count}_fingers_one_step_right")
    _, passed, offsets = geometry.check(*draw_case(case, tmp_path))
    assert not passed
    assert offsets[0][1] == pytest.approx(5 / count, abs=1e-9) and offsets[0][2] == 0


@pytest.mark.parametrize("value, text", [(Fraction(0), "0"), (Fraction(5, 2), "2.5"), (Fraction(1, 8), "0.125"),
                                         (Fraction(8580), "8580"), (Fraction(1, 300000), "below 0.0001")])
def test_offsets_print_without_rounding_to_zero(value, text):
    assert geometry.nm_text(value) == text


# ----------------------------------------------------------------------
# Unreadable inputs
# ----------------------------------------------------------------------

def _good(tmp_path):
    return draw_case(CASES[0], tmp_path)


def test_garbled_gds_fails(tmp_path):
    gds, declaration = _good(tmp_path)
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    with pytest.raises(geometry.GeometryError, match="unreadable GDS"):
        geometry.check(gds, declaration)


def test_missing_gds_fails(tmp_path):
    _, declaration = _good(tmp_path)
    with pytest.raises(geometry.GeometryError, match="no such GDS"):
        geometry.check(tmp_path / "absent.gds", declaration)


def test_missing_declaration_fails(tmp_path):
    gds, _ = _good(tmp_path)
    with pytest.raises(geometry.GeometryError, match="no such declaration"):
        geometry.check(gds, tmp_path / "absent.json")


@pytest.mark.parametrize("damage,message", [
    (lambda record: "{not json", "unreadable declaration"),
    (lambda record: [], "is a JSON object"),
    (lambda record: {**record, "devices": None}, "devices is not a list"),
    (lambda record: {**record, "cell": "other"}, "the declaration is of other"),
    (lambda record: {**record, "devices": [{**record["devices"][0], "nf": 0}] + record["devices"][1:]}, "nf is not"),
    (lambda record: {**record, "devices": [{**record["devices"][0], "nf": 2.0}] + record["devices"][1:]}, "nf is not"),
    (lambda record: {**record, "devices": [{**record["devices"][0], "w": "1"}] + record["devices"][1:]}, "w is not"),
    (lambda record: {**record, "devices": [{**record["devices"][0], "model": "nokit_nfet"}] + record["devices"][1:]},
     "unknown model"),
    (lambda record: {**record, "devices": [{**record["devices"][0], "gate": ""}] + record["devices"][1:]}, "gate is not"),
    (lambda record: {**record, "devices": record["devices"] + [record["devices"][0]]}, "declared twice"),
    (lambda record: {**record, "devices": record["devices"] + [{**record["devices"][0], "name": "C",
                                                                "drain": "S", "source": "DA"}]}, "same nets"),
    (lambda record: {**record, "groups": [["A"]]}, "two devices or more"),
    (lambda record: {**record, "groups": [["A", "Z"]]}, "undeclared devices"),
    (lambda record: {**record, "dummies": ["A"]}, "disagree"),
    (lambda record: {**record, "dummies": [["A"]]}, "disagree"),
    (lambda record: {**record, "groups": [["A", ["B"]]]}, "two devices or more"),
    (lambda record: {**record, "devices": ["A"]}, "name is not"),
    (lambda record: {**record, "rings": [{"name": "r", "kind": "substrate", "net": "B", "guards": [{}]}]},
     "not declared devices"),
    (lambda record: {**record, "rings": [{"name": "r", "kind": "nokit", "net": "B", "guards": []}]}, "kind nokit"),
    (lambda record: {**record, "rings": [{"name": "r", "kind": "substrate", "net": "B", "guards": ["Z"]}]},
     "not declared devices"),
])
def test_garbled_declaration_fails(tmp_path, damage, message):
    gds, declaration = _good(tmp_path)
    record = json.loads(declaration.read_text())
    damaged = damage(record)
    declaration.write_text(damaged if isinstance(damaged, str) else json.dumps(damaged))
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, declaration)


# ----------------------------------------------------------------------
# Worst offsets, in both orders
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A"), ("B", "C", "A")])
def test_spread_takes_the_extremes_in_any_order(order):
    points = {"A": (Fraction(0), Fraction(7)), "B": (Fraction(3), Fraction(0)), "C": (Fraction(10), Fraction(2))}
    dx, low_x, high_x, dy, low_y, high_y = geometry.spread({name: points[name] for name in order})
    assert (dx, low_x, high_x) == (10, "A", "C")
    assert (dy, low_y, high_y) == (7, "B", "A")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_cells_in_both_orders(reverse):
    results = [("one", [("group A B", 0.0, 7.5)]), ("two", [("group R O", 2.5, 0.0)])]
    if reverse:
        results.reverse()
    assert geometry.worst(results) == ((2.5, "two", "group R O"), (7.5, "one", "group A B"))
    assert geometry.worst([("ring", [])]) is None


# ----------------------------------------------------------------------
# Generator cells: rows, the sweep, combined cells
# ----------------------------------------------------------------------

PAIR = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S")}


def _judge(cell, tmp_path):
    gds = cell.write_gds(tmp_path / f"{cell.name}.gds")
    declaration = cell.write_declaration(tmp_path / f"{cell.name}.json")
    return geometry.check(gds, declaration)


@pytest.mark.parametrize("pattern,passes", [("dAABBBBAAd", True), ("dAABBAABBd", False)])
def test_finger_row_patterns(tmp_path, pattern, passes):
    row = finger_row("nfet_01v8", 1.0, 0.5, pattern, PAIR, ports=["DA", "GA", "DB", "GB", "S"], name="row")
    row.groups.append(["A", "B"])
    lines, passed, _ = _judge(sweep.in_ring(row, "row_in_ring"), tmp_path)
    assert passed == passes, lines
    if not passes:
        assert any("not common-centroid" in line for line in lines), lines


def test_one_to_four_mirror_output(tmp_path):
    cell = ENTRIES["sweep_mirror_nfet_01v8_w1_l0p5_x4_nf2_r1_d1"]()
    lines, passed, offsets = _judge(cell, tmp_path)
    assert passed, lines
    assert [line.split(":")[0] for line in lines] == ["device 0/R (nfet_01v8)", "device 0/O (nfet_01v8)",
                                                      "device 0/DUMMY0 (nfet_01v8, dummy)", "group 0/R 0/O",
                                                      f"ring {cell.name}_ring (substrate, B)"]
    assert "2 fingers" in lines[0] and "8 fingers" in lines[1] and "2 fingers" in lines[2]
    assert offsets == [("group 0/R 0/O", 0.0, 0.0)]


@pytest.mark.parametrize("dx", [0, -tech.GRID, tech.GRID], ids=["unmoved", "left", "right"])
def test_one_reference_gate_moved_by_a_grid_step(tmp_path, dx):
    mirror = current_mirror("pfet_01v8", 1, 0.5, 7, nf=2)
    cell = sweep.in_ring(mirror, "mirror_x7_in_ring")
    gds = cell.write_gds(tmp_path / "mirror.gds")
    declaration = cell.write_declaration(tmp_path / "mirror.json")
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0].flatten()
    # the mirror sits at the origin of its ring cell
    _, x0, x1 = next(finger for finger in mirror.geometry["fingers"] if finger[0] == "R")
    poly = tech.DRAWING["poly"]
    gates = [shape for shape in top.polygons if (shape.layer, shape.datatype) == poly
             and shape.bounding_box()[0][0] == pytest.approx(x0) and shape.bounding_box()[1][0] == pytest.approx(x1)]
    assert len(gates) == 1
    gates[0].translate(dx, 0)
    flat = gdstk.Library(unit=library.unit, precision=library.precision)
    flat.add(top)
    flat.write_gds(str(gds))
    lines, passed, offsets = geometry.check(gds, declaration)
    if dx == 0:
        assert passed and offsets == [("group 0/R 0/O", 0.0, 0.0)], lines
        return
    assert not passed
    assert any("not common-centroid, worst offset 2.5 nm in x" in line for line in lines), lines


def test_every_sweep_cell_passes(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path)]) == 0
    assert geometry.main(["--sweep", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"geometry: {len(sweep.names())} of {len(sweep.names())} cells pass" in out
    assert "worst centroid offset 0 nm in x" in out


def test_command_line_exit_codes(tmp_path, capsys):
    good = draw_case(CASES[0], tmp_path)
    bad = draw_case(next(case for case in CASES if case["name"] == "abab_pair"), tmp_path)
    assert geometry.main([str(good[0]), "--declaration", str(good[1])]) == 0
    assert geometry.main([str(bad[0]), "--declaration", str(bad[1])]) == 1
    assert "not common-centroid" in capsys.readouterr().out
    assert geometry.main([str(tmp_path / "absent.gds"), "--declaration", str(good[1])]) == 2
    assert geometry.main([str(good[0])]) == 2
    assert "no such declaration" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        geometry.main([])
    with pytest.raises(SystemExit):
        geometry.main(["--sweep", "build", str(good[0])])


def test_two_cells_in_their_ringsside_by_side(tmp_path):
    mirror = sweep.in_ring(current_mirror("nfet_01v8", 1.0, 0.5, 4), "mirror_in_ring")
    pair = sweep.in_ring(matched_pair("pfet_01v8", 1.0, 0.5, 4), "pair_in_ring")
    top = side_by_side("two_cells", mirror, pair, ["IN", "OUT", "VSS", "SUB"],
                        ["DA", "GA", "DB", "GB", "VDD", "WELL"])
    lines, passed, offsets = _judge(top, tmp_path)
    assert passed, lines
    assert [group for group, _, _ in offsets] == ["group 1/0/R 1/0/O", "group 2/0/A 2/0/B"]
    rings = [line for line in lines if line.startswith("ring ")]
    assert len(rings) == 2 and all("closed" in line for line in rings), rings


def test_gap_in_one_of_two_rings_is_named(tmp_path):
    # two substrate rings: the open one is named, the closed one passes
    first = sweep.in_ring(current_mirror("nfet_01v8", 1.0, 0.5, 4), "first_in_ring")
    second = sweep.in_ring(matched_pair("nfet_01v8", 1.0, 0.5, 4), "second_in_ring")
    top = side_by_side("two_rings", first, second, ["IN", "OUT", "S1", "B"], ["DA", "GA", "DB", "GB", "S2", "B"])
    gds = top.write_gds(tmp_path / "two_rings.gds")
    declaration = top.write_declaration(tmp_path / "two_rings.json")
    flat = gdstk.read_gds(str(gds)).top_level()[0].flatten()
    tap = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == tech.DRAWING["tap"]]
    (_, low), (right, high) = max((polygon.bounding_box() for polygon in tap), key=lambda box: box[1][0])
    middle = (low + high) / 2
    notch = gdstk.rectangle((right - 0.5, middle - 0.2), (right + 1.0, middle + 0.2))
    layer, datatype = tech.DRAWING["tap"]
    flat.remove(*tap)
    flat.add(*gdstk.boolean(tap, notch, "not", layer=layer, datatype=datatype))
    rewritten = gdstk.Library(unit=1e-6, precision=1e-9)
    rewritten.add(flat)
    rewritten.write_gds(str(gds))
    lines, passed, _ = geometry.check(gds, declaration)
    assert not passed
    rings = [line for line in lines if line.startswith("ring ")]
    assert any(line.startswith("ring 1/first_in_ring_ring") and "closed" in line for line in rings), rings
    assert any(line.startswith("ring 2/second_in_ring_ring") and "ring open" in line for line in rings), rings


# ----------------------------------------------------------------------
# Matched arrays: moved fingers, one-sided devices, stacked fingers
# ----------------------------------------------------------------------

ARRAY = {"A": (2, "G", "DA"), "B": (4, "G", "DB"), "C": (6, "H", "DC")}
STACKED = {"A": (2, "G", "NA", "DA"), "B": (4, "G", "NB", "DB"), "C": (6, "H", "NC", "DC")}
ARRAY_GROUP = "group 0/A 0/B 0/C"
CASCODE_GROUP = "group 0/AC 0/BC 0/CC"


def _first_finger(array, key):
    return next((x0, x1) for finger_key, x0, x1 in array.geometry["fingers"] if finger_key == key)


def _with_moved_gates(cell, tmp_path, moves):
    """The cell written flat with the poly of some fingers moved in x: moves holds
    ((x0, x1), dx) of each finger."""
    gds = cell.write_gds(tmp_path / f"{cell.name}.gds")
    declaration = cell.write_declaration(tmp_path / f"{cell.name}.json")
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0].flatten()
    poly = tech.DRAWING["poly"]
    for (x0, x1), dx in moves:
        # the finger reaches below the diffusion, its gate strap lies above it
        gates = [shape for shape in top.polygons if (shape.layer, shape.datatype) == poly
                 and shape.bounding_box()[0][0] == pytest.approx(x0)
                 and shape.bounding_box()[1][0] == pytest.approx(x1) and shape.bounding_box()[0][1] < 0]
        assert len(gates) == 1
        gates[0].translate(dx, 0)
    flat = gdstk.Library(unit=library.unit, precision=library.precision)
    flat.add(top)
    flat.write_gds(str(gds))
    return gds, declaration


# a finger of A (2 fingers) moves its centroid by 2.5 nm, one of C (6) by 5/6 nm
@pytest.mark.parametrize("moves,offset,worst", [
    ({"B": 1}, 1.25, "0/A against 0/B"),
    ({"B": -1}, 1.25, "0/B against 0/A"),
    ({"A": 1, "C": -1}, 10 / 3, "0/C against 0/A"),
    ({"A": -1, "C": 1}, 10 / 3, "0/A against 0/C"),
    ({"A": 1, "C": 1}, 2.5, "0/B against 0/A"),
    ({"A": -1, "C": -1}, 2.5, "0/A against 0/B"),
], ids=["B-right", "B-left", "A-right-C-left", "A-left-C-right", "both-right", "both-left"])
def test_array_finger_moved_by_a_grid_step(tmp_path, moves, offset, worst):
    array = matched_array("nfet_01v8", 1.0, 0.5, ARRAY, "S")
    cell = sweep.in_ring(array, "array_moved")
    # the array sits at the origin of its ring cell, and its finger keys are its labels
    moved = [(_first_finger(array, label), steps * tech.GRID) for label, steps in moves.items()]
    lines, passed, offsets = geometry.check(*_with_moved_gates(cell, tmp_path, moved))
    assert not passed
    assert offsets == [(ARRAY_GROUP, pytest.approx(offset), 0.0)], lines
    assert any(line.startswith(f"{ARRAY_GROUP}: not common-centroid") and f"({worst} in x)" in line
               for line in lines), lines


def test_array_unmoved_passes(tmp_path):
    cell = sweep.in_ring(matched_array("nfet_01v8", 1.0, 0.5, ARRAY, "S"), "array_unmoved")
    lines, passed, offsets = geometry.check(*_with_moved_gates(cell, tmp_path, []))
    assert passed and offsets == [(ARRAY_GROUP, 0.0, 0.0)], lines


# A's fingers all at one end of the row
@pytest.mark.parametrize("pattern,worst", [("dAABBCCCCCCBBd", "0/A against 0/B"),
                                           ("dBBCCCCCCBBAAd", "0/B against 0/A")])
def test_array_device_on_one_side_fails(tmp_path, pattern, worst):
    devices = {label: (drain, gate, "S") for label, (_, gate, drain) in ARRAY.items()}
    row = finger_row("nfet_01v8", 1.0, 0.5, pattern, devices, rail="S", name="one_side")
    row.groups.append(list(ARRAY))
    lines, passed, offsets = _judge(sweep.in_ring(row, "one_side_in_ring"), tmp_path)
    assert not passed
    # A lies six finger pitches of 0.78 um from B and C
    assert offsets == [(ARRAY_GROUP, pytest.approx(4680), 0.0)], lines
    assert any(line.startswith(f"{ARRAY_GROUP}: not common-centroid") and f"({worst} in x)" in line
               for line in lines), lines


@pytest.mark.parametrize("pattern,worst", [("dANNABOOBBOOBd", ("0/A against 0/B", "0/AC against 0/BC")),
                                           ("dBOOBBOOBANNAd", ("0/B against 0/A", "0/BC against 0/AC"))])
def test_stacked_device_on_one_side_fails(tmp_path, pattern, worst):
    devices = {"A": ("NA", "G", "S"), "N": ("DA", "K", "NA"), "B": ("NB", "G", "S"), "O": ("DB", "K", "NB")}
    row = finger_row("nfet_01v8", 1.0, 0.5, pattern, devices, rail="S", name="stacked_one_side")
    labels = {"A": "A", "N": "AC", "B": "B", "O": "BC"}
    row.transistors = [device if device.dummy else replace(device, name=labels[device.name])
                       for device in row.transistors]
    row.groups += [["A", "B"], ["AC", "BC"]]
    lines, passed, offsets = _judge(sweep.in_ring(row, "stacked_one_side_in_ring"), tmp_path)
    assert not passed
    assert [group for group, _, _ in offsets] == ["group 0/A 0/B", "group 0/AC 0/BC"]
    # both tiers of A lie six finger pitches of 0.78 um from those of B
    assert all(dx == pytest.approx(4680) and dy == 0 for _, dx, dy in offsets), offsets
    for group, pair in zip(("group 0/A 0/B", "group 0/AC 0/BC"), worst):
        assert any(line.startswith(f"{group}: not common-centroid") and f"({pair} in x)" in line
                   for line in lines), lines


def test_stacked_array_passes_and_tells_tiers_apart(tmp_path):
    array = matched_array("nfet_01v8", 1.0, 0.5, STACKED, "S", cascode="K")
    lines, passed, offsets = _judge(sweep.in_ring(array, "stacked_in_ring"), tmp_path)
    assert passed, lines
    assert offsets == [(ARRAY_GROUP, 0.0, 0.0), (CASCODE_GROUP, 0.0, 0.0)]
    for label, (count, _, _, _) in STACKED.items():
        for name in (label, f"{label}C"):
            assert any(line.startswith(f"device 0/{name} (nfet_01v8): {count} fingers ") for line in lines), lines

    # every finger to the device its nets name, by its place in the row
    keys = {label: label for label in STACKED}
    keys.update({ARRAY_CASCODE_KEYS[index]: f"{label}C" for index, label in enumerate(STACKED)})
    expected = {round((x0 + x1) * 1000): keys.get(key) for key, x0, x1 in array.geometry["fingers"]}
    declared = geometry.read_declaration(tmp_path / "stacked_in_ring.json")["devices"]
    layout, top = load(tmp_path / "stacked_in_ring.gds")
    assert layout.dbu == pytest.approx(0.001)
    found = {}
    for finger in geometry.fingers(layout, top, Nets(layout, top)):
        fitting = [name for name, device in declared.items() if finger.fits(device)]
        assert len(fitting) == 1, fitting
        found[finger.twice_x] = fitting[0]
    assert {x: name for x, name in found.items() if not name.startswith("0/DUMMY")} == \
        {x: f"0/{name}" for x, name in expected.items() if name}


# one finger of AC (2 fingers) and one of CC (6) moved: the cascodes fail, the sources pass
@pytest.mark.parametrize("steps,worst", [((1, -1), "0/CC against 0/AC"), ((-1, 1), "0/AC against 0/CC")])
def test_stacked_array_cascode_finger_moved(tmp_path, steps, worst):
    array = matched_array("nfet_01v8", 1.0, 0.5, STACKED, "S", cascode="K")
    cell = sweep.in_ring(array, "stacked_moved")
    moved = [(_first_finger(array, ARRAY_CASCODE_KEYS[index]), step * tech.GRID)
             for index, step in zip((0, 2), steps)]
    lines, passed, offsets = geometry.check(*_with_moved_gates(cell, tmp_path, moved))
    assert not passed
    assert offsets == [(ARRAY_GROUP, 0.0, 0.0), (CASCODE_GROUP, pytest.approx(10 / 3), 0.0)], lines
    assert any(line.startswith(f"{CASCODE_GROUP}: not common-centroid") and f"({worst} in x)" in line
               for line in lines), lines
    assert any(line.startswith(f"{ARRAY_GROUP}: common-centroid") for line in lines), lines
