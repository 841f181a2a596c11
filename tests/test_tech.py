# ======================================================================
# test_tech.py   layer map, grid and rules against the kit's files
# ======================================================================

import pytest

import kit_rules
from spinel import tech

GROWN = {"lvtn.4b": "LVTN", "hvtp.grow": "HVTP", "npc.grow": "NPC"}


@pytest.fixture(scope="module")
def kit():
    if not kit_rules.KLAYOUT_DECK.is_file() or not kit_rules.MAGIC_TECH.is_file():
        pytest.fail(f"the kit's rule files are missing under {kit_rules.PDK_ROOT}")
    return kit_rules.klayout_rules(), kit_rules.magic_rules()


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rule_matches_kit(kit, name):
    deck, magic = kit
    value = tech.RULES[name]
    stated = deck.get(name, set()) | magic.get(name, set())
    if name in GROWN:
        assert kit_rules.magic_output_grow(GROWN[name]) == value
    elif name in tech.NOT_STATED:
        assert value not in stated, f"{name} is stated by the kit after all; drop it from NOT_STATED"
    else:
        assert value in stated, f"{name} = {value} but the kit's files give {sorted(stated) or 'nothing'}"


def test_parsers_read_known_values(kit):
    deck, magic = kit
    assert 0.21 in deck["poly.2"]
    assert 0.25 in magic["poly.7"]
    assert kit_rules.magic_output_grow("NPC") == 0.1


def test_parser_rejects_unknown_layer():
    with pytest.raises(KeyError):
        kit_rules.magic_output_grow("NOKIT")


def test_every_rule_value_is_on_grid():
    off = {name: value for name, value in tech.RULES.items()
           if not name.endswith((".6", ".6a", ".4a")) and not tech.on_grid(value)}
    assert not off


@pytest.mark.parametrize("value,expected", [(0.0025, 0.005), (0.0024, 0.0), (-0.0076, -0.01), (1.234, 1.235)])
def test_snap(value, expected):
    assert tech.snap(value) == pytest.approx(expected)


def test_layer_map_has_every_drawn_layer():
    needed = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
              "met3", "via3", "met4", "capm", "nsdm", "psdm", "npc", "lvtn", "hvtp"}
    assert needed <= set(tech.DRAWING)
    assert len(set(tech.DRAWING.values())) == len(tech.DRAWING)
    for layer in tech.PIN:
        assert tech.PIN[layer][0] == tech.LABEL[layer][0] == tech.DRAWING[layer][0]


def test_unknown_rule_is_named():
    with pytest.raises(KeyError, match="nokit.1"):
        tech.rule("nokit.1")


@pytest.mark.parametrize("bad", ["nokit", None, 3])
def test_unknown_device(bad):
    with pytest.raises(ValueError, match="device"):
        tech.device(bad)
