# ======================================================================
# test_matched.py   matched pairs and mirrors: netlist, centroid, ports
# ======================================================================

import importlib

import klayout.db as kdb
import pytest

import drawn
from lines import totals

from spinel import sweep, tech
from spinel.primitives import Cell, current_mirror, finger_row, matched_pair, mosfet

# the package exports the functions under the modules' own names
row_module = importlib.import_module("spinel.primitives.finger_row")
matched_module = importlib.import_module("spinel.primitives.matched")

DBU = 0.001
PAIR = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S")}


_drawn = drawn.regions


def _pair(**changes):
    arguments = {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "nf": 4}
    arguments.update(changes)
    return matched_pair(**arguments)


def _mirror(**changes):
    arguments = {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "ratio": 4, "nf": 2}
    arguments.update(changes)
    return current_mirror(**arguments)


# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------

COMMON = [
    ({"device": "nokit_fet"}, "device"),
    ({"device": None}, "device"),
    ({"w": 1.0025}, "w"),
    ({"w": 0.415}, "w"),
    ({"l": 0.5025}, "l"),
    ({"l": 0.145}, "l"),
    ({"device": "pfet_01v8_lvt", "l": 0.345}, "l"),
    ({"nf": 0}, "nf"),
    ({"nf": 1.5}, "nf"),
    ({"nf": True}, "nf"),
    ({"rows": 0}, "rows"),
    ({"rows": 3}, "rows"),
    ({"rows": True}, "rows"),
    ({"rows": "2"}, "rows"),
    ({"dummies": 0}, "dummies"),
    ({"dummies": -1}, "dummies"),
    ({"name": "bad name"}, "name"),
    ({"name": 5}, "name"),
]
BAD = ([(_pair, arguments, parameter) for arguments, parameter in COMMON]
       + [(_pair, {"nf": 3}, "nf"), (_pair, {"nf": 3, "rows": 2}, "nf"), (_pair, {"nf": 5, "rows": 2}, "nf")]
       + [(_mirror, arguments, parameter) for arguments, parameter in COMMON]
       + [(_mirror, {"nf": 3}, "nf"), (_mirror, {"nf": 3, "ratio": 12, "rows": 2}, "nf"),
          (_mirror, {"ratio": 0}, "ratio"), (_mirror, {"ratio": 2.0}, "ratio"), (_mirror, {"ratio": True}, "ratio")])
IDS = [f"{builder.__name__[1:]}-{'-'.join(f'{key}={value}' for key, value in arguments.items())}"
       for builder, arguments, _ in BAD]


@pytest.mark.parametrize("builder,arguments,parameter", BAD, ids=IDS)
def test_bad_parameter_is_named(builder, arguments, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}\b"):
        builder(**arguments)


@pytest.mark.parametrize("builder,arguments,parameter", BAD, ids=IDS)
def test_bad_parameter_draws_nothing(monkeypatch, builder, arguments, parameter):
    def no_cell(*_args, **_kwargs):
        raise AssertionError("a cell was made before the parameters were checked")
    monkeypatch.setattr(row_module, "Cell", no_cell)
    monkeypatch.setattr(matched_module, "Cell", no_cell)
    with pytest.raises(ValueError):
        builder(**arguments)


@pytest.mark.parametrize("builder", [_pair, _mirror])
def test_float_row_count(builder):
    with pytest.raises(ValueError, match=r"^rows\b"):
        builder(rows=2.0)


# ----------------------------------------------------------------------
# Netlist against a hand count
# ----------------------------------------------------------------------

def _devices(cell):
    """Device lines of the subcircuit: name -> (nets, values)."""
    found = {}
    for line in cell.subckt().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        found[words[0][1:]] = (tuple(words[1:5]), totals(line))
    return found


def _check_count(cell, devices, dummies):
    found = _devices(cell)
    for name, (nets, expected) in devices.items():
        assert found[name][0] == nets
        assert found[name][1] == pytest.approx(expected)
    dummy_lines = {nets: values for name, (nets, values) in found.items() if name.startswith("DUMMY")}
    assert len(found) == len(devices) + len(dummy_lines)
    assert set(dummy_lines) == set(dummies)
    for nets, expected in dummies.items():
        assert dummy_lines[nets] == pytest.approx(expected)


# w = 1 um: end regions of 0.285 um (0.285 um2, 2.57 um of perimeter) and inner
# regions of 0.28 um (0.28 um2, 2.56 um), an inner region split between the two
# fingers beside it (0.14 um2 and 1.28 um each)

# the two end dummies of one row: a whole end region and half an inner one each, all on S
END_DUMMIES = {"w": 2 * 1.0, "l": 0.5, "nf": 2, "ad": 0.0, "as": 2 * (0.285 + 0.14), "pd": 0.0,
               "ps": 2 * (2.57 + 1.28)}


def test_pair_one_row_count():
    # dAABBBBAAd: every device finger has half a drain and half a source
    device = {"w": 4 * 1.0, "l": 0.5, "nf": 4, "ad": 4 * 0.14, "as": 4 * 0.14, "pd": 4 * 1.28, "ps": 4 * 1.28}
    _check_count(_pair(), {"A": (("DA", "GA", "S", "B"), device), "B": (("DB", "GB", "S", "B"), device)},
                 {("S", "S", "S", "B"): END_DUMMIES})


def test_mirror_one_row_count():
    # dOOOORROOOOd: R 2 fingers, O 8, each finger half a drain and half a source
    reference = {"w": 2 * 1.0, "l": 0.5, "nf": 2, "ad": 2 * 0.14, "as": 2 * 0.14, "pd": 2 * 1.28,
                 "ps": 2 * 1.28}
    output = {"w": 8 * 1.0, "l": 0.5, "nf": 8, "ad": 8 * 0.14, "as": 8 * 0.14, "pd": 8 * 1.28, "ps": 8 * 1.28}
    _check_count(_mirror(), {"R": (("IN", "IN", "S", "B"), reference), "O": (("OUT", "IN", "S", "B"), output)},
                 {("S", "S", "S", "B"): END_DUMMIES})


# in two rows of nf = 4: a device of 2 + 2 fingers, each half a drain and half a
# source; the two dummies of one drain net own an end region each on S and half
# an inner region each on that drain
TWO_ROW_DEVICE = {"w": 4 * 1.0, "l": 0.5, "nf": 4, "ad": 4 * 0.14, "as": 4 * 0.14, "pd": 4 * 1.28,
                  "ps": 4 * 1.28}
TWO_ROW_DUMMIES = {"w": 2 * 1.0, "l": 0.5, "nf": 2, "ad": 2 * 0.14, "as": 2 * 0.285, "pd": 2 * 1.28,
                   "ps": 2 * 2.57}


def test_pair_two_rows_count():
    # dABBAd over dBAABd
    cell = _pair(rows=2)
    assert cell.geometry["patterns"] == ["dABBAd", "dBAABd"]
    _check_count(cell, {"A": (("DA", "GA", "S", "B"), TWO_ROW_DEVICE), "B": (("DB", "GB", "S", "B"), TWO_ROW_DEVICE)},
                 {("DA", "S", "S", "B"): TWO_ROW_DUMMIES, ("DB", "S", "S", "B"): TWO_ROW_DUMMIES})


@pytest.mark.parametrize("nf, patterns", [(2, ["dABd", "dBAd"]), (4, ["dABBAd", "dBAABd"]),
                                          (6, ["dAAABBBd", "dBBBAAAd"]), (8, ["dAABBBBAAd", "dBBAAAABBd"])])
def test_pair_two_rows_patterns(nf, patterns):
    assert _pair(nf=nf, rows=2).geometry["patterns"] == patterns


REFUSALS = [
    (_pair, {"nf": 3}, "3 fingers a side cannot be centred in one row (ABBA needs an even count)"),
    (_pair, {"nf": 3, "rows": 2}, "3 fingers a side cannot be centred in two rows of equal length, each of which "
                                  "must hold half of each device for the centroids to agree in y"),
    (_mirror, {"nf": 3}, "3 reference fingers cannot be centred in one row (O..RR..O needs an even count"),
    (_mirror, {"nf": 3, "ratio": 12, "rows": 2}, "3 reference fingers cannot be centred in two rows of equal "
                                                 "length, each of which must hold half of each device"),
]


@pytest.mark.parametrize("builder, arguments, text", REFUSALS,
                         ids=["pair-1", "pair-2", "mirror-1", "mirror-2"])
def test_refusal_states_the_reason(builder, arguments, text):
    with pytest.raises(ValueError) as error:
        builder(**arguments)
    assert text in str(error.value)


def test_mirror_two_rows_count():
    # dORROd over dROORd, counted as the pair
    cell = _mirror(ratio=1, nf=4, rows=2)
    assert cell.geometry["patterns"] == ["dORROd", "dROORd"]
    _check_count(cell, {"R": (("IN", "IN", "S", "B"), TWO_ROW_DEVICE), "O": (("OUT", "IN", "S", "B"), TWO_ROW_DEVICE)},
                 {("OUT", "S", "S", "B"): TWO_ROW_DUMMIES, ("IN", "S", "S", "B"): TWO_ROW_DUMMIES})


# ----------------------------------------------------------------------
# Common centroid of the drawn gates
# ----------------------------------------------------------------------

def _centroids(cell, patterns):
    """key -> (x, y, gate count) of the drawn gates, taken left to right in each
    row, rows from the bottom, against the row patterns."""
    region = _drawn(cell)
    boxes = [polygon.bbox() for polygon in (region("diff") & region("poly")).each()]
    rows = {}
    for box in boxes:
        rows.setdefault(box.center().y, []).append(box)
    assert len(rows) == len(patterns)
    found = {}
    for (_, row), pattern in zip(sorted(rows.items()), patterns):
        assert len(row) == len(pattern)
        for box, key in zip(sorted(row, key=lambda gate: gate.left), pattern):
            found.setdefault(key, []).append((box.center().x * DBU, box.center().y * DBU))
    return {key: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points), len(points))
            for key, points in found.items()}


CENTRED = [("pair", {}), ("pair", {"rows": 2}), ("pair", {"nf": 2, "rows": 2}), ("pair", {"nf": 6, "rows": 2}),
           ("pair", {"nf": 10, "rows": 2}), ("mirror", {}), ("mirror", {"ratio": 1, "nf": 4, "rows": 2}),
           ("mirror", {"ratio": 3, "nf": 2, "rows": 2}),
           ("mirror", {"device": "pfet_01v8", "w": 1.2, "ratio": 10, "nf": 4, "rows": 2})]


@pytest.mark.parametrize("kind,changes", CENTRED)
def test_common_centroid(kind, changes):
    cell = _pair(**changes) if kind == "pair" else _mirror(**changes)
    first, second = ("A", "B") if kind == "pair" else ("R", "O")
    centroids = _centroids(cell, cell.geometry["patterns"])
    assert centroids[first][0] == pytest.approx(centroids[second][0], abs=0.005)
    assert centroids[first][1] == pytest.approx(centroids[second][1], abs=0.005)
    if kind == "mirror":
        nf = cell.geometry["nf"]
        assert centroids["R"][2] == nf
        assert centroids["O"][2] == cell.geometry["ratio"] * nf
    else:
        assert centroids["A"][2] == centroids["B"][2] == cell.geometry["nf"]


def test_one_row_gates_where_the_geometry_puts_them():
    cell = _pair()
    region = _drawn(cell)
    gates = sorted((box.left, box.right) for box in
                   (polygon.bbox() for polygon in (region("diff") & region("poly")).each()))
    assert gates == [(round(x0 / DBU), round(x1 / DBU)) for _, x0, x1 in cell.geometry["fingers"]]


def test_probe_sees_a_pattern_off_centre():
    cell = finger_row("nfet_01v8", 1.0, 0.5, "dAABBd", PAIR)
    centroids = _centroids(cell, ["dAABBd"])
    assert abs(centroids["A"][0] - centroids["B"][0]) > 0.5


def test_common_centroid_with_tap_columns():
    cell = _pair(w=30.0, nf=36)
    assert len(cell.geometry["tap_columns"]) == 2
    centroids = _centroids(cell, cell.geometry["patterns"])
    assert centroids["A"][0] == pytest.approx(centroids["B"][0], abs=0.005)


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind,rows", [("pair", 1), ("pair", 2), ("mirror", 1), ("mirror", 2)])
def test_ports_lie_on_drawn_metal(kind, rows):
    if kind == "pair":
        cell, order = _pair(rows=rows), ["DA", "GA", "DB", "GB", "S", "B"]
    else:
        cell = _mirror() if rows == 1 else _mirror(ratio=1, nf=4, rows=2)
        order = ["IN", "OUT", "S", "B"]
    assert cell.subckt().splitlines()[0] == f".subckt {cell.name} {' '.join(order)}"
    assert set(cell.ports) == set(order) - {"B"}
    region = _drawn(cell)
    for port in cell.ports.values():
        box = kdb.Region(kdb.DBox(port.box.x0, port.box.y0, port.box.x1, port.box.y1).to_itype(DBU))
        assert (box - region(port.layer)).is_empty(), f"port {port.name} is off its {port.layer}"


# ----------------------------------------------------------------------
# Declarations of the sweep cells
# ----------------------------------------------------------------------

SWEEP = dict(sweep.entries())


@pytest.mark.parametrize("name,devices,dummies", [
    ("sweep_pair_nfet_01v8_w1_l0p5_nf4_r1_d1",
     {"0/A": ("DA", "GA", "S", 4), "0/B": ("DB", "GB", "S", 4)}, {("S", "S", "S"): 2}),
    ("sweep_mirror_nfet_01v8_w1_l0p5_x4_nf2_r1_d1",
     {"0/R": ("IN", "IN", "S", 2), "0/O": ("OUT", "IN", "S", 8)}, {("S", "S", "S"): 2}),
])
def test_declaration(name, devices, dummies):
    declaration = SWEEP[name]().declaration()
    records = {record["name"]: record for record in declaration["devices"]}
    for device, (drain, gate, source, nf) in devices.items():
        record = records[device]
        assert (record["drain"], record["gate"], record["source"], record["body"]) == (drain, gate, source, "B")
        assert record["nf"] == nf and not record["dummy"]
    assert declaration["groups"] == [list(devices)]
    found = {(records[dummy]["drain"], records[dummy]["gate"], records[dummy]["source"]): records[dummy]["nf"]
             for dummy in declaration["dummies"]}
    assert found == dummies
    assert set(records) == set(devices) | set(declaration["dummies"])
    assert len(declaration["rings"]) == 1
    assert sorted(declaration["rings"][0]["guards"]) == sorted(records)


@pytest.mark.parametrize("second", [("D", "G", "S"), ("S", "G", "D")])
def test_row_refuses_devices_on_the_same_nets(second):
    with pytest.raises(ValueError, match=r"^devices\b.*same nets"):
        finger_row("nfet_01v8", 1.0, 0.15, "AC", {"A": ("D", "G", "S"), "C": second})


@pytest.mark.parametrize("second", [["D", "G", "S", "B"], ["S", "G", "D", "B"]])
def test_declaration_refuses_devices_on_the_same_nets(second):
    top = Cell("parallel", ports=["D", "G", "S", "B"])
    top.connect("1", mosfet("nfet_01v8", 1.0, 0.15, name="device_1"), ["D", "G", "S", "B"])
    top.connect("2", mosfet("nfet_01v8", 1.0, 0.15, name="device_2"), second)
    with pytest.raises(ValueError, match="same terminal nets"):
        top.declaration()


# ----------------------------------------------------------------------
# Two rows refused where their ring cannot serve them
# ----------------------------------------------------------------------

def test_two_rows_refuse_tap_columns():
    with pytest.raises(ValueError, match=r"^w\b.*tap columns"):
        matched_pair("nfet_01v8", 30.0, 0.5, 80, rows=2)


def test_two_rows_refuse_diffusion_out_of_reach():
    # each row alone is served by a ring around it, but between two rows the
    # diffusion's far edge lies 20 um plus the bus and the ring from the taps
    with pytest.raises(ValueError, match=r"^w\b.*latch-up reach"):
        matched_pair("nfet_01v8", 20.0, 0.5, 40, rows=2)
    matched_pair("nfet_01v8", 12.0, 0.5, 40, rows=2)
