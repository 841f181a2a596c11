# ======================================================================
# test_buffer_layout.py   cp_buffer layout against its subcircuit
# ======================================================================

from dataclasses import replace

import klayout.db as kdb
import pytest

import drawn
from spinel import tech
from spinel.blocks.charge_pump import buffer, netlist
from spinel.checks import geometry, rings

R = tech.RULES
PORT_LAYERS = ("met1", "met2", "met3")


@pytest.fixture(scope="module")
def cell(table):
    return buffer.draw(table)


@pytest.fixture(scope="module")
def written(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cp_buffer")
    return cell.write_gds(folder / "cp_buffer.gds"), cell.write_declaration(folder / "cp_buffer.json")


def _leaf(name):
    """A device's name below the band and ring instances (N/0/BIN/A -> BIN/A)."""
    parts = name.split("/")
    return "/".join(parts[2:]) if parts[0] in ("N", "P") else name


def _point(layout, box):
    x, y = box.center
    return kdb.Point(round(x / layout.dbu), round(y / layout.dbu))


def _nets(path):
    """The layout's nets, read flat without the via3 cuts on MIM top plates: a cut
    there lands on the capm, which rings.Nets does not draw, and would join the
    top plate to the bottom plate's met3."""
    layout, top = rings.load(path)
    top.flatten(True)
    via3 = layout.layer(*tech.DRAWING["via3"])
    plates = rings.region(layout, top, "capm")
    cuts = kdb.Region(top.shapes(via3))
    top.shapes(via3).clear()
    top.shapes(via3).insert(cuts.not_interacting(plates))
    return layout, top, rings.Nets(layout, top)


# ----------------------------------------------------------------------
# Devices, ports and matching
# ----------------------------------------------------------------------

def test_devices_are_the_schematic_ones(cell, table):
    schematic = netlist.buffer(table).cell
    layout = sorted((replace(device, name=_leaf(device.name)) for device in cell.flat_transistors()),
                    key=lambda device: device.name)
    assert layout == sorted(schematic.flat_transistors(), key=lambda device: device.name)
    assert sorted(cell.flat_capacitors(), key=lambda unit: unit.name) == \
        sorted(schematic.flat_capacitors(), key=lambda unit: unit.name)


def test_every_port_is_labelled_on_its_own_metal(cell, written):
    layout, top, nets = _nets(written[0])
    assert cell.port_order == netlist.BUFFER_PORTS
    for name in netlist.BUFFER_PORTS:
        port = cell.ports[name]
        assert port.layer in PORT_LAYERS, name
        assert [layer for layer, _ in rings.labels(layout, top, name)] == [port.layer], name
        assert nets.names(nets.probe(port.layer, _point(layout, port.box))) == {name}, name


def test_input_pairs_share_their_centroids(written):
    lines, passed, offsets = geometry.check(*written)
    assert passed, [line for line in lines if "PASS" not in line]
    pairs = {title: (dx, dy) for title, dx, dy in offsets if "BIN/A" in title or "BIP/A" in title}
    assert pairs == {"group N/0/BIN/A N/0/BIN/B": (0.0, 0.0), "group P/0/BIP/A P/0/BIP/B": (0.0, 0.0)}


def test_bad_table_is_named():
    with pytest.raises(ValueError, match="^table: expected the sizing table"):
        buffer.draw([])
    with pytest.raises(ValueError, match="^table: the sizing table has no buffer"):
        buffer.draw({"mirror": {}, "targets": {}})


# ----------------------------------------------------------------------
# Two buffers side by side
# ----------------------------------------------------------------------

def test_two_buffers_side_by_side_keep_apart(cell, tmp_path):
    left = [f"{port}_1" for port in netlist.BUFFER_PORTS]
    right = [f"{port}_2" for port in netlist.BUFFER_PORTS]
    top = drawn.side_by_side("two_buffers", cell, cell, left, right)
    layout, _, nets = _nets(top.write_gds(tmp_path / "two_buffers.gds"))
    for mine, theirs in ((left, right), (right, left)):
        for name, own in zip(mine, netlist.BUFFER_PORTS):
            port = top.ports[name]
            names = nets.names(nets.probe(port.layer, _point(layout, port.box)))
            assert names == {name, own}, name

    # flat, each buffer's own labels name nets of that buffer alone
    circuit = next(nets.l2n.netlist().each_circuit_top_down())
    named = [nets.names(net) for net in circuit.each_net() if nets.names(net)]
    assert not [names for names in named if names & set(left) and names & set(right)]
    inside = {name for names in named for name in names} - set(left + right + netlist.BUFFER_PORTS)
    assert inside and all(sum(name in names for names in named) == 2 for name in inside)

    # the wells and plates of the two keep their rules
    region = drawn.regions(top)
    offset = top.gds.references[1].origin[0]
    one = drawn.regions(cell)
    for layer, rule in (("nwell", "nwell.2a"), ("met3", "capm.2b")):
        first, second = one(layer), one(layer).moved(round(offset / drawn.DBU), 0)
        assert (region(layer) - (first + second).merged()).is_empty()
        assert first.separation_check(second, round(R[rule] / drawn.DBU)).is_empty(), layer
