# ======================================================================
# test_parts.py   block benches with one sub-cell extracted
# ======================================================================

import tomllib
from pathlib import Path

import pytest

from spinel.blocks.charge_pump import netlist, parts

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """.subckt inner A B
R1 A B 1k
.ends

.subckt part A B
XI A B inner
.ends

.subckt top A B C
XP A B part
R2 B C 1k
.ends
"""


def test_without_takes_out_the_part_alone():
    text = parts.without(NETLIST, "part")
    assert ".subckt part" not in text
    assert ".subckt inner A B" in text and ".subckt top A B C" in text
    assert "XP A B part" in text


def test_without_refuses_a_missing_or_doubled_part():
    with pytest.raises(ValueError, match="0 times"):
        parts.without(NETLIST, "nopart")
    with pytest.raises(ValueError, match="2 times"):
        parts.without(NETLIST + "\n.subckt part A B\n.ends\n", "part")


def test_without_refuses_a_part_that_nothing_places():
    with pytest.raises(ValueError, match="no instance"):
        parts.without(NETLIST.replace("XP A B part\n", ""), "part")


def test_without_keeps_a_subcircuit_whose_name_starts_alike():
    text = parts.without(NETLIST.replace(".subckt inner", ".subckt part_inner").replace(" inner\n", " part_inner\n"),
                         "part")
    assert ".subckt part_inner A B" in text


def test_include_follows_the_title_line():
    deck = "bench: title\nV1 a 0 1\n.end\n"
    lines = parts.with_include(deck, "build/spice/x.spice").split("\n")
    assert lines[:3] == ["bench: title", ".include $ROOT/build/spice/x.spice", "V1 a 0 1"]


@pytest.mark.parametrize("deck", ["", "* comment first\nV1 a 0 1\n", ".tran 1n 2n\n"])
def test_include_refuses_a_deck_without_title(deck):
    with pytest.raises(ValueError, match="title"):
        parts.with_include(deck, "x.spice")


def test_include_refuses_a_deck_with_an_include():
    with pytest.raises(ValueError, match="includes"):
        parts.with_include("bench\n.include other.spice\n", "x.spice")


def test_written_benches_differ_from_the_blocks_by_one_line(table, tmp_path):
    block = netlist.build(table).netlist()
    parts.write(block, tmp_path / "build", ROOT / "benches" / "charge_pump", root=tmp_path)
    for part, names in parts.PARTS.items():
        schematic = (tmp_path / "build" / "spice" / f"charge_pump_without_{part}.spice").read_text()
        assert f".subckt {part} " not in schematic and ".subckt charge_pump " in schematic
        for name in names:
            own = (ROOT / "benches" / "charge_pump" / f"{name}.sp").read_text().split("\n")
            written = (tmp_path / "build" / "benches" / parts.CONFIGS[part] / f"{name}.sp").read_text().split("\n")
            assert written[1] == f".include $ROOT/build/spice/charge_pump_without_{part}.spice"
            assert written[:1] + written[2:] == own


def test_each_part_has_its_configuration():
    for part, config in parts.CONFIGS.items():
        settings = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
        assert settings["library"]["cells"] == [part]
        decks = {bench["name"]: bench["deck"] for bench in settings["bench"] if "deck" in bench}
        assert decks == {name: f"build/benches/{config}/{name}.sp" for name in parts.PARTS[part]}


def test_corners_equal_the_locked_specification():
    locked = tomllib.loads((ROOT / "signoff" / "charge_pump.limits.toml").read_text())["corner"]
    own = tomllib.loads((ROOT / "signoff" / "include" / "charge_pump_corners.toml").read_text())["corner"]
    assert own == locked
