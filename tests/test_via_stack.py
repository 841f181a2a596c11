# ======================================================================
# test_via_stack.py   via stack parameters, cut arrays and enclosures
# ======================================================================

import importlib
import math

import pytest

import kit_rules
from spinel import sweep, tech
from spinel.primitives import Box, via_stack

# the package exports the function under the module's own name
stack_module = importlib.import_module("spinel.primitives.via_stack")

SQUARE = Box(0, 0, 2.0, 2.0)

# cut layer, layer below, layer above, as the stack runs
LEVELS = [
    ("licon1", "poly", "li1"),
    ("mcon",   "li1",  "met1"),
    ("via",    "met1", "met2"),
    ("via2",   "met2", "met3"),
    ("via3",   "met3", "met4"),
]

# rule names of cut size and spacing, then of each enclosing layer
KIT_CUT = {
    "licon1": ("licon.1", "licon.2"),
    "mcon":   ("ct.1_a", "ct.2"),
    "via":    ("via.1a_a", "via.2"),
    "via2":   ("via2.1a_a", "via2.2"),
    "via3":   ("via3.1_a", "via3.2"),
}
KIT_ENCLOSURE = {
    ("licon1", "poly"): ["licon.8", "licon.8a"],
    ("licon1", "li1"):  ["li.5"],
    ("mcon", "li1"):    [],
    ("mcon", "met1"):   ["791_m1.4", "m1.5"],
    ("via", "met1"):    ["via.4a", "via.5a"],
    ("via", "met2"):    ["m2.4", "m2.5"],
    ("via2", "met2"):   ["via2.4", "via2.4a"],
    ("via2", "met3"):   ["m3.4"],
    ("via3", "met3"):   ["via3.4", "via3.5"],
    ("via3", "met4"):   ["m4.3"],
}
KIT_WIDTH = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
KIT_AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}


# ----------------------------------------------------------------------
# Kit values: lengths in nm, areas in um2
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    if not kit_rules.KLAYOUT_DECK.is_file() or not kit_rules.MAGIC_TECH.is_file():
        pytest.fail(f"the kit's rule files are missing under {kit_rules.PDK_ROOT}")
    deck, magic = kit_rules.klayout_rules(), kit_rules.magic_rules()
    values = {}
    for name in set(deck) | set(magic):
        values[name] = max(deck.get(name, set()) | magic.get(name, set()))

    # Magic states via2.4a only above via2.4, and its via2 layer holds the via2.4 enclosure
    base = (magic["via2.1a + 2 * via2.4"].pop() - values["via2.1a_a"]) / 2
    values["via2.4a"] = round(base + magic["via2.4a - via2.4"].pop(), 4)
    areas = set(KIT_AREA.values())
    return {name: value if name in areas else round(value * 1000) for name, value in values.items()}


def _enclosure(kit, cut, layer):
    return max([kit[name] for name in KIT_ENCLOSURE[(cut, layer)]], default=0)


def _expected_counts(kit, bottom, top, box):
    """Cuts along each side from the kit's size, spacing and enclosures, in whole nm."""
    counts = {}
    for cut, below, above in LEVELS:
        if below not in _stack(bottom, top) or above not in _stack(bottom, top):
            continue
        size, space = (kit[name] for name in KIT_CUT[cut])
        margin = max(_enclosure(kit, cut, below), _enclosure(kit, cut, above))
        sides = []
        for span in (round(box.width * 1000), round(box.height * 1000)):
            room = span - 2 * margin
            sides.append(0 if room < size else (room - size) // (size + space) + 1)
        counts[cut] = sides[0] * sides[1]
    return counts


def _stack(bottom, top):
    order = ["poly", "li1", "met1", "met2", "met3", "met4"]
    return order[order.index(bottom):order.index(top) + 1]


def _smallest_side(kit, bottom, top):
    """The smallest square box the kit allows for a stack, in nm."""
    side = 0
    for cut, below, above in LEVELS:
        if below in _stack(bottom, top) and above in _stack(bottom, top):
            margin = max(_enclosure(kit, cut, below), _enclosure(kit, cut, above))
            side = max(side, kit[KIT_CUT[cut][0]] + 2 * margin)
    for layer in _stack(bottom, top):
        if layer in KIT_WIDTH:
            side = max(side, kit[KIT_WIDTH[layer]])
        if layer in KIT_AREA:
            side = max(side, 5 * math.ceil(math.sqrt(kit[KIT_AREA[layer]]) * 1000 / 5 - 1e-6))
    return side


def _boxes(cell, layer):
    number, datatype = tech.DRAWING[layer]
    boxes = []
    for polygon in cell.gds.get_polygons():
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            assert len(polygon.points) == 4
            boxes.append(tuple(round(value * 1000) for value in (x0, y0, x1, y1)))
    return boxes


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments,parameter,words", [
    ({"bottom": "met5", "top": "met4"}, "bottom", "unknown layer"),
    ({"bottom": "nokit", "top": "met4"}, "bottom", "unknown layer"),
    ({"bottom": "li1", "top": "nokit"}, "top", "unknown layer"),
    ({"bottom": 1, "top": "met4"}, "bottom", "layer name"),
    ({"bottom": "met3", "top": "met1"}, "bottom", "not below"),
    ({"bottom": "met1", "top": "met1"}, "bottom", "not below"),
    ({"bottom": "diff", "top": "met1"}, "bottom", "device or ring"),
    ({"bottom": "tap", "top": "met1"}, "bottom", "device or ring"),
    ({"bottom": "met3", "top": "capm"}, "top", "not a routing layer"),
    ({"bottom": "capm", "top": "met4"}, "bottom", "not a routing layer"),
    ({"box": (0, 0, 2, 2)}, "box", "expected a Box"),
    ({"box": Box(0, 0, 2.0025, 2)}, "box.x1", "grid"),
    ({"box": Box(0.001, 0, 2, 2)}, "box.x0", "grid"),
    ({"box": Box(0, 0, 0.375, 2.0)}, "box", "via3.1_a"),
    ({"bottom": "met1", "top": "met2", "box": Box(0, 0, 1.0, 0.315)}, "box", "via.1a_a"),
    ({"box": Box(0, 0, 0.45, 0.45)}, "box", "m3.6"),
    ({"bottom": "met1", "top": "met2", "box": Box(0, 0, 0.32, 0.2)}, "box", "via"),
    ({"bottom": "met1", "top": "met3", "box": Box(0, 0, 0.4, 0.55)}, "box", "m3.6"),
    ({"name": "1stack"}, "name", "plain cell name"),
    ({"name": 7}, "name", "plain cell name"),
])
def test_bad_parameter_is_named(arguments, parameter, words):
    given = {"bottom": "li1", "top": "met4", "box": SQUARE} | arguments
    with pytest.raises(ValueError, match=rf"^{parameter}\b.*{words}"):
        via_stack(**given)


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        via_stack("li1", "met4")


# ----------------------------------------------------------------------
# Cell, port and netlist
# ----------------------------------------------------------------------

def test_cell_has_one_port_and_no_device():
    cell = via_stack("li1", "met4", SQUARE)
    assert cell.name == "via_stack_li1_met4_2x2"
    assert via_stack("met1", "met3", Box(0, 0, 1.5, 1.5)).name == "via_stack_met1_met3_1p5x1p5"
    assert cell.port_order == ["N"]
    assert cell.ports["N"].layer == "met4" and cell.ports["N"].box == SQUARE
    assert cell.subckt() == ".subckt via_stack_li1_met4_2x2 N\n.ends\n"
    assert cell.geometry["bottom"] == "li1" and cell.geometry["top"] == "met4"
    assert via_stack("li1", "met4", SQUARE, name="tie").name == "tie"


def test_every_layer_is_the_box():
    cell = via_stack("poly", "met4", Box(-1.0, 0.5, 1.0, 2.5))
    for layer in _stack("poly", "met4"):
        assert _boxes(cell, layer) == [(-1000, 500, 1000, 2500)]
    for layer in ("diff", "tap", "capm", "nsdm", "psdm", "nwell"):
        assert _boxes(cell, layer) == []


# ----------------------------------------------------------------------
# Cut arrays against the kit's rules
# ----------------------------------------------------------------------

STACKS = [
    ("li1", "met4", Box(0, 0, 2.0, 2.0)),
    ("li1", "met4", Box(0, 0, 0.49, 0.49)),
    ("li1", "met4", Box(0.5, -0.2, 3.835, 1.3)),
    ("li1", "met4", Box(0, 0, 0.38, 5.0)),
    ("li1", "met4", Box(0, 0, 1.575, 1.725)),
    ("met1", "met3", Box(0, 0, 1.5, 1.5)),
    ("met1", "met3", Box(0, 0, 0.49, 0.49)),
    ("met1", "met3", Box(0, 0, 2.715, 0.905)),
    ("met1", "met3", Box(0, 0, 1.565, 1.595)),
    ("poly", "met2", Box(0, 0, 1.005, 0.6)),
]


@pytest.mark.parametrize("bottom,top,box", STACKS)
def test_cut_count_fills_the_box(kit, bottom, top, box):
    cell = via_stack(bottom, top, box)
    expected = _expected_counts(kit, bottom, top, box)
    assert cell.geometry["cuts"] == expected
    for cut, count in expected.items():
        assert len(_boxes(cell, cut)) == count


@pytest.mark.parametrize("bottom,top,box", STACKS)
def test_cut_enclosure_meets_the_kit(kit, bottom, top, box):
    cell = via_stack(bottom, top, box)
    for cut, below, above in LEVELS:
        if below not in _stack(bottom, top) or above not in _stack(bottom, top):
            continue
        size, space = (kit[name] for name in KIT_CUT[cut])
        cuts = sorted(_boxes(cell, cut))
        for x0, y0, x1, y1 in cuts:
            assert x1 - x0 == y1 - y0 == size
        for layer in (below, above):
            least = _enclosure(kit, cut, layer)
            for outer in _boxes(cell, layer):
                for x0, y0, x1, y1 in cuts:
                    sides = (x0 - outer[0], y0 - outer[1], outer[2] - x1, outer[3] - y1)
                    assert min(sides) >= least, (cut, layer, sides)
        steps = {b[0] - a[0] for a, b in zip(cuts, cuts[1:]) if b[0] != a[0]}
        assert not steps or min(steps) >= size + space


def test_poly_contacts_get_npc(kit):
    cell = via_stack("poly", "li1", Box(0, 0, 1.0, 1.0))
    (npc,) = _boxes(cell, "npc")
    cuts = _boxes(cell, "licon1")
    grow = round(kit_rules.magic_output_grow("NPC") * 1000)
    assert npc == (min(c[0] for c in cuts) - grow, min(c[1] for c in cuts) - grow,
                   max(c[2] for c in cuts) + grow, max(c[3] for c in cuts) + grow)


@pytest.mark.parametrize("cut", [cut for cut, _, _ in LEVELS])
def test_generator_margin_is_the_kit_enclosure(kit, cut):
    _, below, above = next(level for level in LEVELS if level[0] == cut)
    rules = next(level[3] for level in stack_module.CUTS if level[0] == cut)
    drawn = round(stack_module.margin(rules) * 1000)
    assert drawn == max(_enclosure(kit, cut, below), _enclosure(kit, cut, above))


# ----------------------------------------------------------------------
# Smallest box
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bottom,top", [("li1", "met4"), ("met1", "met3"), ("poly", "met1"),
                                        ("met1", "met2")])
def test_smallest_box(kit, bottom, top):
    side = _smallest_side(kit, bottom, top) / 1000
    via_stack(bottom, top, Box(0, 0, side, side))
    smaller = tech.snap(side - tech.GRID)
    with pytest.raises(ValueError, match=r"^box\b"):
        via_stack(bottom, top, Box(0, 0, smaller, smaller))


# ----------------------------------------------------------------------
# Sweep stacks in their rings: one net from bottom to top, apart from B
# ----------------------------------------------------------------------

# signoff's lvs cannot compare a cell that holds no device, so this stands in for it
@pytest.mark.parametrize("name", [name for name in sweep.names() if name.startswith("sweep_via_stack_")])
def test_sweep_stack_is_one_net(tmp_path, name):
    import klayout.db as kdb

    from spinel.checks import rings

    cell = dict(sweep.entries())[name]()
    path = cell.write_gds(tmp_path / f"{name}.gds")
    layout, top = rings.load(path)
    nets = rings.Nets(layout, top)
    stack = next(reference.cell for reference in cell.gds.references
                 if reference.cell.name.startswith("via_stack_"))
    (x0, y0), (x1, y1) = stack.bounding_box()
    centre = kdb.Point(round((x0 + x1) / 2 / layout.dbu), round((y0 + y1) / 2 / layout.dbu))
    bottom, upper = name.split("_")[3:5]
    layers = list(stack_module.LAYERS)
    found = set()
    for layer in layers[layers.index(bottom):layers.index(upper) + 1]:
        net = nets.probe(layer, centre)
        assert net is not None, f"{layer} is not drawn under the stack's centre"
        found.add(net.cluster_id)
        assert nets.names(net) == {"N"}, f"{layer} is on {nets.names(net)}"
    assert len(found) == 1
