# ======================================================================
# test_array.py   matched arrays: parameters, centring, breaks, netlist
# ======================================================================

import importlib
import itertools
import re
from fractions import Fraction

import pytest

from drawn import side_by_side

from lines import totals

from spinel import sweep
from spinel.checks import geometry
from spinel.primitives import finger_row, matched_array, matched_pair
from spinel.primitives.finger_row import BREAK, DUMMY, wire
from spinel.primitives.matched import _render, array_rows, break_count

# the package exports the functions under the modules' own names
row_module = importlib.import_module("spinel.primitives.finger_row")
matched_module = importlib.import_module("spinel.primitives.matched")

RAIL = "S"
CASCODE = "K"
LABELS = "ABCD"
# finger keys of this file's own renderings
SOURCE_KEYS = "ABCD"
CASCODE_KEYS = "WXYZ"

TWO = {"A": (2, "G", "DA"), "B": (4, "G", "DB")}
STACKED = {"A": (2, "G", "NA", "DA"), "B": (4, "G", "NB", "DB")}


def _array(**changes):
    arguments = {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "devices": TWO, "rail": RAIL}
    arguments.update(changes)
    return matched_array(**arguments)


def _table(counts, cascode):
    """Devices of these counts, each on its own drain (and node), on two gates."""
    table = {}
    for index, (label, count) in enumerate(zip(LABELS, counts)):
        gate = "G" if index % 2 == 0 else "H"
        table[label] = (count, gate, f"N{label}", f"D{label}") if cascode else (count, gate, f"D{label}")
    return table


def _names(counts, cascode):
    """Device name of a finger by the nets of its two sides."""
    names = {}
    for label in LABELS[:len(counts)]:
        if cascode:
            names[frozenset((RAIL, f"N{label}"))] = label
            names[frozenset((f"N{label}", f"D{label}"))] = f"{label}C"
        else:
            names[frozenset((RAIL, f"D{label}"))] = label
    return names


# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------

MANY_STACKED = {f"L{index}": (2, "G", f"N{index}", f"D{index}") for index in range(14)}
MANY_PLAIN = {f"L{index}": (2, "G", f"D{index}") for index in range(37)}

BAD = [
    ({"device": "nokit_fet"}, "device", "unknown device"),
    ({"device": None}, "device", "expected a device name"),
    ({"w": 1.0025}, "w", "off the"),
    ({"w": 0.3}, "w", "below the minimum"),
    ({"l": 0.5025}, "l", "off the"),
    ({"rows": 3}, "rows", "expected 1 or 2"),
    ({"rows": True}, "rows", "expected 1 or 2"),
    ({"rows": 1.0}, "rows", "expected 1 or 2"),
    ({"rows": 2.0}, "rows", "expected 1 or 2"),
    ({"dummies": 0}, "dummies", "below the minimum"),
    ({"dummies": 1.0}, "dummies", "whole number"),
    ({"name": "bad name"}, "name", "not a plain cell name"),
    ({"name": ""}, "name", "not a plain cell name"),
    ({"rail": "S 1"}, "rail", "not a plain net name"),
    ({"rail": None}, "rail", "not a plain net name"),
    ({"devices": {"A": (2, "G", "DA")}}, "devices", "two devices or more"),
    ({"devices": {}}, "devices", "two devices or more"),
    ({"devices": [("A", 2, "G", "DA"), ("B", 2, "G", "DB")]}, "devices", "two devices or more"),
    ({"devices": {"A": (2, "G"), "B": (2, "G", "DB")}}, "devices", r"A needs \(fingers, gate, drain\)"),
    ({"devices": {"A": 2, "B": (2, "G", "DB")}}, "devices", r"A needs \(fingers, gate, drain\)"),
    ({"devices": STACKED}, "devices", r"A needs \(fingers, gate, drain\)"),
    ({"devices": TWO, "cascode": CASCODE}, "devices", r"A needs \(fingers, gate, node, drain\)"),
    ({"devices": {"A": (0, "G", "DA"), "B": (2, "G", "DB")}}, "devices", "A: fingers: 0 is below the minimum"),
    ({"devices": {"A": (-1, "G", "DA"), "B": (2, "G", "DB")}}, "devices", "A: fingers: -1 is below the minimum"),
    ({"devices": {"A": (2.5, "G", "DA"), "B": (2, "G", "DB")}}, "devices", "A: fingers: expected a whole number"),
    ({"devices": {"A": (True, "G", "DA"), "B": (2, "G", "DB")}}, "devices", "A: fingers: expected a whole number"),
    ({"devices": {"A": (2, "G", "D A"), "B": (2, "G", "DB")}}, "devices", "not a plain net name"),
    ({"devices": {"A": (2, 7, "DA"), "B": (2, "G", "DB")}}, "devices", "not a plain net name"),
    ({"devices": {"A": (2, "G", ""), "B": (2, "G", "DB")}}, "devices", "not a plain net name"),
    ({"devices": {"A B": (2, "G", "DA"), "B": (2, "G", "DB")}}, "devices", "label 'A B' is not a plain name"),
    ({"devices": {1: (2, "G", "DA"), "B": (2, "G", "DB")}}, "devices", "label 1 is not a plain name"),
    ({"devices": {"A": (2, "G", RAIL), "B": (2, "G", "DB")}}, "devices", "A has its drain on the rail S"),
    ({"devices": {"A": (2, RAIL, "DA"), "B": (2, "G", "DB")}}, "devices", "A has its gate on the rail S"),
    ({"devices": {"A": (2, "G", "NA", RAIL), "B": (2, "G", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "A has its drain on the rail S"),
    # nodes
    ({"devices": {"A": (2, "G", "N", "DA"), "B": (2, "G", "N", "DB")}, "cascode": CASCODE}, "devices",
     "node N is not one device's own"),
    ({"devices": {"A": (2, "G", "G", "DA"), "B": (2, "G", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "A has its node G on another"),
    ({"devices": {"A": (2, "G", "DA", "DA"), "B": (2, "G", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "A has its node DA on another"),
    ({"devices": {"A": (2, "G", CASCODE, "DA"), "B": (2, "G", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "A has its node K on another"),
    ({"devices": {"A": (2, "G", RAIL, "DA"), "B": (2, "G", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "A has its node S on another"),
    ({"devices": {"A": (2, "G", "NA", "DA"), "B": (2, "NA", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "node NA is not one device's own"),
    ({"devices": {"A": (2, "G", "NA", "DA"), "B": (2, "G", "NB", "NA")}, "cascode": CASCODE}, "devices",
     "node NA is not one device's own"),
    # cascode
    ({"devices": STACKED, "cascode": "G"}, "cascode", "G is also a gate of the source devices"),
    ({"devices": STACKED, "cascode": "K 1"}, "cascode", "not a plain net name"),
    ({"devices": STACKED, "cascode": 5}, "cascode", "not a plain net name"),
    ({"devices": {"A": (2, "G", "NA", "DA"), "AC": (2, "G", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "AC would name both a device and a cascode"),
    ({"devices": MANY_STACKED, "cascode": CASCODE}, "devices", "14 devices, over the 13"),
    ({"devices": MANY_PLAIN}, "devices", "37 devices, over the 36"),
    # counts no row centres
    ({"devices": {"A": (3, "G", "DA"), "B": (1, "G", "DB")}}, "devices", "A, B have odd counts"),
    ({"devices": {"A": (2, "G", "DA"), "B": (1, "G", "DB")}, "rows": 2}, "devices", "B has an odd count"),
    ({"devices": {"A": (3, "G", "NA", "DA"), "B": (2, "G", "NB", "DB")}, "cascode": CASCODE}, "devices",
     "A has an odd count of stacks"),
]
BAD_IDS = [f"{parameter}-{index}" for index, (_, parameter, _) in enumerate(BAD)]


@pytest.mark.parametrize("arguments,parameter,reason", BAD, ids=BAD_IDS)
def test_bad_parameter_is_named(arguments, parameter, reason):
    with pytest.raises(ValueError, match=rf"^{parameter}\b") as error:
        _array(**arguments)
    assert re.search(reason, str(error.value)), str(error.value)


@pytest.mark.parametrize("arguments,parameter,reason", BAD, ids=BAD_IDS)
def test_bad_parameter_draws_nothing(monkeypatch, arguments, parameter, reason):
    def no_cell(*_args, **_kwargs):
        raise AssertionError("a cell was made before the parameters were checked")
    monkeypatch.setattr(row_module, "Cell", no_cell)
    monkeypatch.setattr(matched_module, "Cell", no_cell)
    with pytest.raises(ValueError):
        _array(**arguments)


@pytest.mark.parametrize("arguments", [
    {"devices": {"A": (2, "G", "DA"), "B": (2, "DA", "DB")}},
    {"devices": {"A": (2, "IN", "IN"), "B": (4, "IN", "OUT")}},
    {"devices": {"A": (2, "G", "NA", CASCODE), "B": (2, "G", "NB", "DB")}, "cascode": CASCODE},
    {"devices": {label: (2, "G", f"N{label}", f"D{label}") for label in "ABCDEFGHIJKLM"}, "cascode": CASCODE},
    {"devices": {f"L{index}": (2, "G", f"D{index}") for index in range(36)}},
    {"dummies": 2, "device": "pfet_01v8_lvt", "l": 0.35},
], ids=["gate-on-a-drain", "diode", "drain-on-cascode", "13-stacked", "36-plain", "two-dummies"])
def test_good_parameters_are_drawn(arguments):
    cell = _array(**arguments)
    assert cell.geometry["kind"] == "array"
    cell.declaration()


# a label or net the array would pass on to its row is refused under the array's
# own parameter and label
@pytest.mark.parametrize("arguments,parameter,reason", [
    ({"devices": STACKED, "cascode": RAIL}, "cascode", "rail"),
    ({"rail": "B"}, "rail", "B"),
    ({"devices": {"ref": (2, "G", "B"), "out": (2, "G", "DB")}}, "devices", "ref"),
    ({"devices": {"ref": (2, "G", "D"), "out": (2, "G", "D")}}, "devices", "ref.*out"),
], ids=["cascode-on-rail", "rail-on-body", "drain-on-body-label", "same-nets-labels"])
def test_refusal_names_the_label_and_parameter(arguments, parameter, reason):
    with pytest.raises(ValueError) as error:
        _array(**arguments)
    assert str(error.value).startswith(f"{parameter}:") and re.search(reason, str(error.value)), str(error.value)


def test_label_of_a_dummy_is_refused():
    with pytest.raises(ValueError, match=r"^devices\b"):
        _array(devices={"DUMMY0": (2, "G", "D1"), "X": (2, "G", "D2")})


def test_labels_that_differ_only_in_case_are_refused():
    with pytest.raises(ValueError, match=r"^devices\b"):
        _array(devices={"a": (2, "G", "D1"), "A": (2, "G", "D2")})


# ----------------------------------------------------------------------
# Centring rule, every case of 2 to 4 devices of 1 to 6
# ----------------------------------------------------------------------

ALL = [(counts, cascode, rows) for size in (2, 3, 4) for counts in itertools.product(range(1, 7), repeat=size)
       for cascode in (False, True) for rows in (1, 2)]


def _counts(counts):
    return dict(zip(LABELS, counts))


def _centrable(counts, cascode, rows):
    odd = [count for count in counts if count % 2]
    if cascode or rows == 2:
        return not odd
    return len(odd) <= 1


def _accepted():
    return [case for case in ALL if _centrable(*case)]


def test_refused_exactly_where_no_row_centres():
    wrong = []
    for counts, cascode, rows in ALL:
        odd = [label for label, count in _counts(counts).items() if count % 2]
        try:
            array_rows(_counts(counts), cascode, rows)
        except ValueError as error:
            if _centrable(counts, cascode, rows) or not str(error).startswith(f"devices: {', '.join(odd)} "):
                wrong.append((counts, cascode, rows, str(error)))
            continue
        if not _centrable(counts, cascode, rows):
            wrong.append((counts, cascode, rows, "drawn"))
    assert not wrong, wrong[:5]


# ----------------------------------------------------------------------
# Rows read back: fingers, regions, breaks
# ----------------------------------------------------------------------

def _walk(pattern):
    """(key, left region, right region, breaks before) of every finger of a row."""
    fingers, region, breaks = [], 0, 0
    for key in pattern:
        if key == BREAK:
            region += 1
            breaks += 1
            continue
        fingers.append((key, region, region + 1, breaks))
        region += 1
    return fingers


def _named(pattern, nets, names):
    """The device of every finger by its nets, None for a dummy."""
    found = []
    for key, left, right, _ in _walk(pattern):
        if key == DUMMY:
            found.append(None)
            continue
        found.append(names.get(frozenset((nets[left], nets[right])), f"unknown finger {key}"))
    return found


def _row_faults(pattern, nets, names, dummies):
    """Faults of one row: dummies off the rail or inside it, drains alone away from a break."""
    faults = []
    fingers = _walk(pattern)
    if len(nets) != fingers[-1][2] + 1:
        faults.append(f"{len(nets)} region nets for {pattern}")
        return faults
    ends = DUMMY * dummies
    if not (pattern.startswith(ends) and pattern.endswith(ends)) or DUMMY in pattern[dummies:-dummies]:
        faults.append(f"dummies of {pattern} not {dummies} at each end only")
    for key, left, right, _ in fingers:
        if key == DUMMY and {nets[left], nets[right]} != {RAIL}:
            faults.append(f"dummy beside {nets[left]} and {nets[right]} in {pattern}")
    named = _named(pattern, nets, names)
    faults += [name for name in named if name and name.startswith("unknown")]

    # regions beside a break
    beside = set()
    for (_, _, right, before), (_, left, _, after) in zip(fingers, fingers[1:]):
        if after != before:
            beside |= {right, left}
    for region, net in enumerate(nets):
        touching = [key for key, left, right, _ in fingers if key != DUMMY and region in (left, right)]
        if net != RAIL and len(touching) == 1 and region not in beside:
            faults.append(f"lone {net} at region {region} of {pattern} stands beside no break")
    return faults


def _stacks(names):
    return sorted(set(names.values()))


def _symbolic_faults(rows, names):
    """Every device centred over the rows for any finger pitch and break width: the
    finger indices and the breaks before each finger, summed, are centred on their own."""
    faults = []
    lengths = {(len(_walk(pattern)), pattern.count(BREAK)) for pattern, _ in rows}
    if len(lengths) != 1:
        return [f"rows of unequal length {lengths}"]
    (count, breaks), = lengths
    for name in _stacks(names):
        per_row = []
        index_sum = before_sum = 0
        for pattern, nets in rows:
            members = [(index, finger[3]) for index, (finger, found)
                       in enumerate(zip(_walk(pattern), _named(pattern, nets, names))) if found == name]
            per_row.append(len(members))
            index_sum += sum(index for index, _ in members)
            before_sum += sum(before for _, before in members)
        total = sum(per_row)
        if len(set(per_row)) != 1:
            faults.append(f"{name}: {per_row} fingers in the rows")
        if 2 * index_sum != total * (count - 1) or 2 * before_sum != total * breaks:
            faults.append(f"{name}: off centre in {[pattern for pattern, _ in rows]}")
    return faults


def _keyed(counts, cascode):
    """finger_row devices of this file's renderings: key -> (drain, gate, source)."""
    keyed = {}
    for index, (label, (_, gate, *rest)) in enumerate(_table(counts, cascode).items()):
        if cascode:
            node, drain = rest
            keyed[SOURCE_KEYS[index]] = (node, gate, RAIL)
            keyed[CASCODE_KEYS[index]] = (drain, CASCODE, node)
        else:
            keyed[SOURCE_KEYS[index]] = (rest[0], gate, RAIL)
    return keyed


def test_row_checks_see_faults():
    names = _names((2, 4), False)
    one_side = [("dAABBBBd", ["S", "S", "DA", "S", "DB", "S", "DB", "S", "S"])]
    assert [fault.split(":")[0] for fault in _symbolic_faults(one_side, names)] == ["A", "B"]
    assert _symbolic_faults([("dBBAABBd", ["S", "S", "DB", "S", "DA", "S", "DB", "S", "S"])], names) == []
    # the second A turned, its drain beside the end dummy
    faults = _row_faults("dA|Ad", ["S", "S", "DA", "S", "DA", "S"], names, 1)
    assert faults == ["dummy beside DA and S in dA|Ad", "lone DA at region 4 of dA|Ad stands beside no break"]
    assert _row_faults("dA|Ad", ["S", "S", "DA", "DA", "S", "S"], names, 1) == []


def test_every_accepted_pattern_centres_without_drawing():
    faults = []
    for counts, cascode, rows in _accepted():
        tokens = array_rows(_counts(counts), cascode, rows)
        keyed = _keyed(counts, cascode)
        names = _names(counts, cascode)
        patterns = [DUMMY + _render(row, SOURCE_KEYS, CASCODE_KEYS if cascode else None) + DUMMY for row in tokens]
        wired = [(pattern, wire(pattern, keyed, RAIL)) for pattern in patterns]
        case = f"{counts} cascode {cascode} rows {rows}: "
        faults += [case + fault for pattern, nets in wired for fault in _row_faults(pattern, nets, names, 1)]
        faults += [case + fault for fault in _symbolic_faults(wired, names)]
        if len(tokens) != rows or (rows == 2 and patterns[1] != patterns[0][::-1]):
            faults.append(case + f"rows {patterns}")
        for name, count in zip(LABELS, counts):
            named = [found for pattern, nets in wired for found in _named(pattern, nets, names)]
            if named.count(name) != count or (cascode and named.count(f"{name}C") != count):
                faults.append(case + f"{name} drawn {named.count(name)} times")
    assert not faults, faults[:5]


# ----------------------------------------------------------------------
# Drawn arrays: centroids to the nm, dummies, breaks, the turned row
# ----------------------------------------------------------------------

SAMPLE_STEP = 7


def _sample():
    """Every seventh accepted case, with extra dummies on every third of those."""
    picked = _accepted()[::SAMPLE_STEP]
    return [(counts, cascode, rows, 2 if index % 3 == 2 else 1)
            for index, (counts, cascode, rows) in enumerate(picked)]


def _nm(value):
    return round(value * 1000)


@pytest.fixture
def draw(monkeypatch):
    """matched_array, with the geometry of every row it draws. The array keeps only
    the row count under geometry rows, so the rows are caught from finger_row."""
    caught = []

    def catching(*arguments, **options):
        row = finger_row(*arguments, **options)
        caught.append(row.geometry)
        return row

    monkeypatch.setattr(matched_module, "finger_row", catching)

    def drawn(*arguments, **options):
        caught.clear()
        cell = matched_array(*arguments, **options)
        return cell, list(caught)
    return drawn


def _placements(cell, rows):
    """Each row's geometry with its placement (x, y in nm, reflected) in the array."""
    if len(rows) == 1:
        return [(rows[0], 0, 0, False)]
    references = {reference.cell.name: reference for reference in cell.gds.references}
    placed = []
    for index, geometry in enumerate(rows):
        reference = references[f"{cell.name}_row{index + 1}"]
        assert reference.rotation == 0 and reference.magnification == 1
        x, y = reference.origin
        placed.append((geometry, _nm(x), _nm(y), reference.x_reflection))
    return placed


def _drawn_fingers(cell, rows, names):
    """(device, twice x, twice y) of every drawn finger in nm, dummies as None."""
    w = _nm(cell.geometry["w"])
    found = []
    for geometry, x, y, reflected in _placements(cell, rows):
        named = _named(geometry["pattern"], geometry["nets"], names)
        for name, (_, x0, x1) in zip(named, geometry["fingers"]):
            twice_y = 2 * y - w if reflected else 2 * y + w
            found.append((name, 2 * x + _nm(x0) + _nm(x1), twice_y))
    return found


def _drawn_faults(cell, rows, names, dummies):
    faults = []
    box = cell.bbox(["diff"])
    centre = (_nm(box.x0) + _nm(box.x1), _nm(box.y0) + _nm(box.y1))
    fingers = _drawn_fingers(cell, rows, names)
    for name in _stacks(names):
        members = [(x, y) for found, x, y in fingers if found == name]
        centroid = (Fraction(sum(x for x, _ in members), len(members)),
                    Fraction(sum(y for _, y in members), len(members)))
        if centroid != centre:
            faults.append(f"{name} at {[float(value) / 2 for value in centroid]} nm, "
                          f"centre {[value / 2 for value in centre]}")
    for geometry in rows:
        faults += _row_faults(geometry["pattern"], geometry["nets"], names, dummies)
    patterns = cell.geometry["patterns"]
    if [geometry["pattern"] for geometry in rows] != patterns:
        faults.append(f"patterns {patterns} are not the rows drawn")
    if len(rows) == 2:
        if patterns[1] != patterns[0][::-1]:
            faults.append(f"second row {patterns[1]} is not {patterns[0]} reversed")
        turned = sorted((name or DUMMY, 2 * centre[0] - x, 2 * centre[1] - y) for name, x, y in fingers)
        if turned != sorted((name or DUMMY, x, y) for name, x, y in fingers):
            faults.append("the array is not its own turn by 180 degrees")
    return faults


def test_sample_covers_every_kind_of_case():
    sample = _sample()
    assert {(cascode, rows) for _, cascode, rows, _ in sample} == {(False, 1), (False, 2), (True, 1), (True, 2)}
    assert {len(counts) for counts, _, _, _ in sample} == {2, 3, 4}


def test_drawn_check_sees_a_device_off_centre():
    row = finger_row("nfet_01v8", 1.0, 0.5, "dAABBBBd", {"A": ("DA", "G", RAIL), "B": ("DB", "G", RAIL)})
    row.geometry["patterns"] = [row.geometry["pattern"]]
    faults = _drawn_faults(row, [row.geometry], _names((2, 4), False), 1)
    assert [fault.split(" ")[0] for fault in faults] == ["A", "B"]


def test_sample_is_centred_to_the_nm_as_drawn(draw):
    faults = []
    for counts, cascode, rows, dummies in _sample():
        cell, drawn = draw("nfet_01v8", 1.0, 0.5, _table(counts, cascode), RAIL,
                           cascode=CASCODE if cascode else None, rows=rows, dummies=dummies)
        assert len(drawn) == rows
        faults += [f"{counts} cascode {cascode} rows {rows}: {fault}"
                   for fault in _drawn_faults(cell, drawn, _names(counts, cascode), dummies)]
    assert not faults, faults[:5]


@pytest.mark.parametrize("device,w,l,counts,cascode,rows", [
    ("pfet_01v8", 1.0, 0.5, (2, 4, 6), True, 2),
    ("pfet_01v8_lvt", 0.55, 0.35, (1, 2, 6), False, 1),
    ("nfet_01v8", 0.42, 0.15, (4, 2, 2, 6), True, 1),
    ("nfet_01v8", 2.0, 1.0, (3, 2), False, 1),
    ("nfet_01v8", 26.0, 0.5, (8, 24, 12), False, 1),
], ids=["pfet-stacked-two-rows", "lvt", "narrow-short", "wide-long", "tap-columns"])
def test_kinds_and_sizes_are_centred(draw, device, w, l, counts, cascode, rows):
    cell, drawn = draw(device, w, l, _table(counts, cascode), RAIL, cascode=CASCODE if cascode else None, rows=rows)
    assert not _drawn_faults(cell, drawn, _names(counts, cascode), 1)
    assert bool(cell.geometry["tap_columns"]) == (w == 26.0)


def test_second_row_is_the_first_turned():
    tokens = array_rows({"A": 2, "B": 4, "C": 6}, True, 2)
    assert tokens[1] == matched_module._mirrored(tokens[0])
    cell = matched_array("nfet_01v8", 1.0, 0.5, _table((2, 4, 6), True), RAIL, cascode=CASCODE, rows=2)
    first, second = cell.geometry["patterns"]
    assert second == first[::-1]
    assert cell.geometry["breaks"] == break_count(tokens) == first.count(BREAK) + second.count(BREAK)


def test_two_rows_keep_their_geometry():
    pair = matched_pair("nfet_01v8", 1.0, 0.5, 4, rows=2)
    assert [row["pattern"] for row in pair.geometry["rows"]] == pair.geometry["patterns"]
    cell = _array(rows=2)
    assert [row["pattern"] for row in cell.geometry["rows"]] == cell.geometry["patterns"]


# ----------------------------------------------------------------------
# Fewest breaks against a search over every row of stacks
# ----------------------------------------------------------------------

def _centred(placed, breaks):
    """Every finger kind centred for any finger pitch and break width."""
    kinds = {}
    for kind, index, before in placed:
        kinds.setdefault(kind, []).append((index, before))
    count = len(placed)
    return all(2 * sum(index for index, _ in members) == len(members) * (count - 1)
               and 2 * sum(before for _, before in members) == len(members) * breaks
               for members in kinds.values())


def _fewest_breaks(counts, cascode, centred):
    """Fewest breaks in a row of stacks, each turned either way, with both ends on the
    rail; a break stands where neighbours do not share a net, and may stand anywhere."""
    def turns(device):
        drain = ("drain", device)
        fingers = [("source", device), ("cascode", device)] if cascode else [("source", device)]
        return [(RAIL, drain, fingers), (drain, RAIL, fingers[::-1])]

    def search(remaining, right, budget, placed, breaks):
        if not any(remaining):
            return right == RAIL and (not centred or _centred(placed, breaks))
        for device, left_over in enumerate(remaining):
            if not left_over:
                continue
            for left, turned_right, fingers in turns(device):
                if not placed:
                    gaps = [0] if left == RAIL else []
                else:
                    gaps = [0, 1] if left == right else [1]
                for gap in gaps:
                    if breaks + gap > budget:
                        continue
                    rest = remaining[:device] + (left_over - 1,) + remaining[device + 1:]
                    added = placed + [(finger, len(placed) + i, breaks + gap) for i, finger in enumerate(fingers)]
                    if search(rest, turned_right, budget, added, breaks + gap):
                        return True
        return False

    for budget in range(2 * sum(counts) + 1):
        if search(tuple(counts), None, budget, [], 0):
            return budget
    return None


def _least(counts, cascode, rows):
    if rows == 1:
        return _fewest_breaks(counts, cascode, True)
    # the second row turned centres any first row that holds half of every device,
    # and no row of that half does with fewer breaks than the fewest found here
    return 2 * _fewest_breaks([count // 2 for count in counts], cascode, False)


TINY = [(counts, cascode, rows) for size in (2, 3) for counts in itertools.product(range(1, 5), repeat=size)
        for cascode in (False, True) for rows in (1, 2) if _centrable(counts, cascode, rows)]
def _tiny_param(counts, cascode, rows):
    return pytest.param(counts, cascode, rows, id=f"{'-'.join(map(str, counts))}{'-c' if cascode else ''}-r{rows}")


@pytest.mark.parametrize("counts,cascode,rows", [_tiny_param(*case) for case in TINY])
def test_fewest_breaks(counts, cascode, rows):
    assert break_count(array_rows(_counts(counts), cascode, rows)) == _least(counts, cascode, rows)


def test_fewer_breaks_than_drawn_centre_too(tmp_path):
    assert _fewest_breaks([2, 3], False, True) == 2
    assert _fewest_breaks([1, 1], False, True) is None
    # the two-break row the search finds for A=2 B=3 passes the geometry check
    row = finger_row("nfet_01v8", 1.0, 0.5, "dA|BBB|Ad", {"A": ("DA", "G", RAIL), "B": ("DB", "G", RAIL)},
                     name="spare_breaks")
    row.groups.append(["A", "B"])
    lines, passed, offsets = _judge(sweep.in_ring(row, "spare_breaks_in_ring"), tmp_path)
    assert passed and offsets == [("group 0/A 0/B", 0.0, 0.0)], lines


@pytest.mark.xfail(strict=True, reason="devices on one drain net may share a drain region: ABBA centres A and B "
                                       "with no break, the array draws A|BB|A")
def test_devices_on_one_drain_share_it(tmp_path):
    devices = {"A": ("D", "G", RAIL), "B": ("D", "H", RAIL)}
    row = finger_row("nfet_01v8", 1.0, 0.5, "dABBAd", devices, name="shared_drain")
    row.groups.append(["A", "B"])
    _, passed, _ = _judge(sweep.in_ring(row, "shared_drain_in_ring"), tmp_path)
    assert passed
    assert _array(devices={"A": (2, "G", "D"), "B": (2, "H", "D")}).geometry["breaks"] == 0


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def _lines(cell):
    """Device lines of the subcircuit: name -> (nets, totals)."""
    found = {}
    for line in cell.subckt().splitlines():
        if line.startswith("X"):
            words = line.split()
            assert words[0][1:] not in found, line
            found[words[0][1:]] = (tuple(words[1:5]), totals(line))
            assert " nf=1 " in line and f" m={int(found[words[0][1:]][1]['nf'])} " in line, line
    return found


@pytest.mark.parametrize("rows", [1, 2])
def test_stacked_netlist(draw, rows):
    counts = (2, 4, 6)
    cell, drawn = draw("pfet_01v8", 1.0, 0.5, _table(counts, True), RAIL, cascode=CASCODE, rows=rows)
    lines = _lines(cell)
    dummies = [name for name in lines if name.startswith("DUMMY")]
    assert set(lines) == {"A", "B", "C", "AC", "BC", "CC"} | set(dummies) and dummies
    for (label, (count, gate, node, drain)) in _table(counts, True).items():
        assert lines[label][0] == (node, gate, RAIL, "B")
        assert lines[f"{label}C"][0] == (drain, CASCODE, node, "B")
        for name in (label, f"{label}C"):
            assert lines[name][1]["nf"] == count and lines[name][1]["w"] == pytest.approx(count * 1.0)
    for name in dummies:
        assert lines[name][0] == (RAIL, RAIL, RAIL, "B")
    assert cell.groups == [["A", "B", "C"], ["AC", "BC", "CC"]]
    assert cell.port_order == [RAIL, "G", "H", CASCODE, "DA", "DB", "DC", "NA", "NB", "NC", "B"]

    # one node net a device, on every region between its two tiers
    for geometry in drawn:
        for key, left, right, _ in _walk(geometry["pattern"]):
            nets = {geometry["nets"][left], geometry["nets"][right]}
            assert key == DUMMY or len(nets & {"NA", "NB", "NC"}) == 1

    declared = cell.declaration()
    assert declared["groups"] == cell.groups
    assert sorted(declared["dummies"]) == sorted(dummies)
    marked = {device["name"]: device["dummy"] for device in declared["devices"]}
    assert marked == {name: name in dummies for name in lines}
    assert {device["name"]: device["nf"] for device in declared["devices"] if not device["dummy"]} == \
        {"A": 2, "B": 4, "C": 6, "AC": 2, "BC": 4, "CC": 6}


def test_plain_netlist():
    cell = matched_array("nfet_01v8", 1.0, 0.5, {"ref": (2, "IN", "IN"), "out": (6, "IN", "OUT"),
                                                "tail": (3, "VB", "TAIL")}, "VSS", dummies=2)
    lines = _lines(cell)
    assert lines["ref"][0] == ("IN", "IN", "VSS", "B") and lines["ref"][1]["nf"] == 2
    assert lines["out"][0] == ("OUT", "IN", "VSS", "B") and lines["out"][1]["nf"] == 6
    assert lines["tail"][0] == ("TAIL", "VB", "VSS", "B") and lines["tail"][1]["nf"] == 3
    dummies = [device for device in cell.transistors if device.dummy]
    assert dummies and all(device.name.startswith("DUMMY") for device in dummies)
    assert sum(device.nf for device in dummies) == 4
    assert cell.groups == [["ref", "out", "tail"]]
    declared = cell.declaration()
    assert declared["dummies"] == [device.name for device in dummies]


# ----------------------------------------------------------------------
# Combined cells judged by the geometry check
# ----------------------------------------------------------------------

def _judge(cell, folder):
    gds = cell.write_gds(folder / f"{cell.name}.gds")
    declaration = cell.write_declaration(folder / f"{cell.name}.json")
    return geometry.check(gds, declaration)


def _all_centred(lines, passed, offsets, groups):
    assert passed, lines
    assert [group for group, _, _ in offsets] == groups, offsets
    assert all(dx == 0 and dy == 0 for _, dx, dy in offsets), offsets


@pytest.mark.parametrize("tie", [None, RAIL], ids=["ring-on-B", "ring-on-rail"])
@pytest.mark.parametrize("device,counts,cascode,rows", [
    ("nfet_01v8", (2, 3, 6), False, 1),
    ("pfet_01v8", (2, 4, 6), True, 2),
])
def test_array_in_its_ring(tmp_path, tie, device, counts, cascode, rows):
    array = matched_array(device, 1.0, 0.5, _table(counts, cascode), RAIL, cascode=CASCODE if cascode else None,
                          rows=rows)
    cell = sweep.in_ring(array, "array_in_ring", tie=tie)
    lines, passed, offsets = _judge(cell, tmp_path)
    groups = ["group 0/A 0/B 0/C"] + (["group 0/AC 0/BC 0/CC"] if cascode else [])
    _all_centred(lines, passed, offsets, groups)
    ring = [line for line in lines if line.startswith("ring ")]
    assert len(ring) == 1 and "closed" in ring[0] and f"connected to {tie or 'B'}" in ring[0], ring


def test_two_arraysside_by_side(tmp_path):
    plain = sweep.in_ring(matched_array("nfet_01v8", 1.0, 0.5, _table((2, 3, 6), False), RAIL), "plain_in_ring",
                          tie=RAIL)
    stacked = sweep.in_ring(matched_array("pfet_01v8", 1.0, 0.5, _table((2, 4, 6), True), RAIL, cascode=CASCODE,
                                          rows=2), "stacked_in_ring")
    top = side_by_side("two_arrays", plain, stacked, ["VSS", "G1", "H1", "D1", "D2", "D3"],
                        ["VDD", "G2", "H2", "K2", "E1", "E2", "E3", "N1", "N2", "N3", "WELL"])
    lines, passed, offsets = _judge(top, tmp_path)
    _all_centred(lines, passed, offsets, ["group 1/0/A 1/0/B 1/0/C", "group 2/0/A 2/0/B 2/0/C",
                                          "group 2/0/AC 2/0/BC 2/0/CC"])
    rings = [line for line in lines if line.startswith("ring ")]
    assert len(rings) == 2 and all("closed" in line for line in rings), rings
