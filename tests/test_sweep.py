# ======================================================================
# test_sweep.py   sweep list against its sign-off configuration
# ======================================================================

import tomllib
from pathlib import Path

import pytest

from spinel import build, sweep, tech

ROOT = Path(__file__).resolve().parent.parent


def test_configuration_lists_exactly_the_sweep():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == sweep.names()
    assert config["library"]["layout"] == "build/gds/{cell}.gds"
    assert config["library"]["schematic"] == "build/spice/{cell}.spice"


def test_sweep_size_and_spread():
    names = sweep.names()
    assert len(names) >= 20
    assert len(set(names)) == len(names)
    for device in tech.DEVICES:
        points = sweep.mosfet_points(device)
        assert {w for w, _, _ in points} == {tech.DEVICES[device].min_w, sweep.LARGE_W}
        assert {l for _, l, _ in points} == {tech.DEVICES[device].min_l, sweep.LONG_L}
        assert {nf for _, _, nf in points} == {1, 2, 8}
    assert {"ring_substrate", "ring_nwell"} <= set(names)


def test_build_writes_every_view(tmp_path):
    assert build.main(["--out", str(tmp_path)]) == 0
    for name in sweep.names():
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        text = (tmp_path / "spice" / f"{name}.spice").read_text()
        assert f".subckt {name} " in text


def test_build_rejects_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "nokit_cell"])
