# ======================================================================
# test_sweep.py   sweep list against its sign-off configuration
# ======================================================================

import json
import tomllib
from pathlib import Path

import pytest

from spinel import build, sweep, tech
from spinel.primitives import Box, Cell, matched_array, mosfet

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
    kinds = dict(sweep.ring_kinds())
    assert build.main(["--out", str(tmp_path)]) == 0
    for name in sweep.names():
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        text = (tmp_path / "spice" / f"{name}.spice").read_text()
        assert f".subckt {name} " in text
        declared = json.loads((tmp_path / "geometry" / f"{name}.json").read_text())
        assert declared["cell"] == name
        devices = {device["name"] for device in declared["devices"]}
        assert all(set(group) <= devices for group in declared["groups"])
        if kinds[name] == "none":
            assert declared["rings"] == [] and devices == set() and declared["capacitors"]
            continue
        assert len(declared["rings"]) == 1
        assert set(declared["rings"][0]["guards"]) == devices


def test_sweep_covers_the_matched_cells():
    names = sweep.names()
    for device in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"):
        assert {rows for d, rows, _ in sweep.PAIRS if d == device} == {1, 2}
    for device in ("nfet_01v8", "pfet_01v8"):
        assert {nf for d, rows, nf in sweep.PAIRS if d == device and rows == 2} == {2, 4, 6}
    for device in ("nfet_01v8", "pfet_01v8"):
        assert {ratio for d, ratio, _ in sweep.MIRRORS if d == device} == {1, 4, 10}
    assert sum(name.startswith("sweep_mirror_") and "_x10_" in name and "_l0p5_" in name
               for name in names) >= 4
    assert {(bottom, top) for bottom, top, _ in sweep.VIA_STACKS} == {("li1", "met4"), ("met1", "met3")}


def _square_diffusion(side):
    cell = Cell("square")
    cell.rect("diff", Box(0, 0, side, side))
    cell.geometry = {"device": "nfet_01v8"}
    return cell


def test_ring_reach_limit_in_the_sweep_ring():
    # the ring's contacts start 0.3 um clearance plus 0.06 um inside the ring, so a
    # square of side s reaches s / 2 + 0.36 um: 28.28 um is at 14.5 um, 28.29 um past it
    sweep.in_ring(_square_diffusion(28.28), "square_in_reach")
    with pytest.raises(ValueError, match="latch-up reach"):
        sweep.in_ring(_square_diffusion(28.29), "square_out_of_reach")


def test_ring_tied_to_a_rail():
    array = matched_array("nfet_01v8", 1.0, 0.5, {"A": (2, "G", "DA"), "B": (2, "G", "DB")}, "S")
    cell = sweep.in_ring(array, "tied", tie="S")
    assert "B" not in cell.port_order and cell.rings[0]["net"] == "S"
    assert all(transistor.body == "S" for transistor in cell.flat_transistors())
    # a gate track is on met2, and a row with tap columns has a body rail of its own
    with pytest.raises(ValueError, match="^tie: tied_gate has no met1 port 'G'"):
        sweep.in_ring(array, "tied_gate", tie="G")
    with pytest.raises(ValueError, match="^tie: tied_none has no met1 port 'X'"):
        sweep.in_ring(array, "tied_none", tie="X")
    tall = mosfet("nfet_01v8", 32.0, 2.0, 16)
    assert "B" in tall.ports
    with pytest.raises(ValueError, match="^tie: tied_tall has a body rail of its own"):
        sweep.in_ring(tall, "tied_tall", tie="S")


def test_build_rejects_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "nokit_cell"])


def test_library_benches_follow_the_sweep():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    names = set(sweep.names())
    benches = {bench["name"]: (ROOT / bench["deck"]).read_text() for bench in config["bench"]}
    for row in config["spec"]:
        assert row["cell"] in names
        bench, figure = row["figure"].split(".")
        assert f"{figure} " in benches[bench] or f"{figure}\n" in benches[bench]
    # every cell a bench instantiates is in the sweep, a kit device aside (the array
    # bench's cascode generators), and every MIM unit size of the sweep appears in
    # the reference expressions of the mim bench
    models = {device.model for device in tech.DEVICES.values()}
    for text in benches.values():
        for line in text.splitlines():
            if not line.startswith("X"):
                continue
            kit = [word for word in line.split() if word.startswith("sky130_fd_pr__")]
            if kit:
                assert kit[0] in models and "=" in line.split()[-1], line
            else:
                assert line.split()[-1] in names, line
    sides = {parameters["w"] for parameters in sweep.MIMS} | {parameters["l"] for parameters in sweep.MIMS}
    sides |= set(sweep.OVER_PAIR_UNIT.values())
    for side in sides:
        assert f"({side:g}+dw)" in benches["mim"], side
