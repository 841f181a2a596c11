# ======================================================================
# test_nodes.py   capacitance of X and Y beside its hand calculation
# ======================================================================

import gdstk
import pytest

from spinel import spice, tech
from spinel.blocks.charge_pump import nodes

CORE = """.subckt fet D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=0.56 as=1.14 pd=4.28 ps=8.57
.ends
.subckt pair A X B
XA A G X B fet
C1 X B 2f
.ends
.subckt top VDD X OUT
XP OUT X VDD pair
.ends
"""


# ----------------------------------------------------------------------
# Junctions against the kit's models in ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("model, body, drain", [("pfet_01v8", 1.8, 1.3), ("nfet_01v8", 0.0, 0.45)])
def test_junction_by_hand_meets_ngspice(tmp_path, model, body, drain):
    deck = f"""* drain junction of a kit device
.lib {spice.model_library()} tt
X1 d g s b sky130_fd_pr__{model} w=4 l=0.15 nf=1 m=2 mult=2 ad=0.56 as=1.14 pd=4.28 ps=8.57
Vd d 0 {drain}
Vg g 0 {body}
Vs s 0 {body}
Vb b 0 {body}
.control
op
let c = @m.x1.msky130_fd_pr__{model}[capbd]
print c
.endc
.end
"""
    simulated = spice.values(spice.run(deck, tmp_path, "junction"), ["c"])["c"]
    hand = nodes.junction_by_hand(model, 0.56, 4.28, 4.0, abs(body - drain), 2)
    assert hand == pytest.approx(simulated, rel=0.01)


def test_junction_by_hand_refuses_a_forward_bias_or_another_device():
    with pytest.raises(nodes.NodeError, match="forward"):
        nodes.junction_by_hand("sky130_fd_pr__nfet_01v8", 1.0, 4.0, 1.0, -0.1)
    with pytest.raises(nodes.NodeError, match="no nfet or pfet"):
        nodes.junction_by_hand("sky130_fd_pr__cap_mim_m3_1", 1.0, 4.0, 1.0, 0.5)


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def test_flatten_finds_a_device_two_levels_down():
    found = nodes.flatten(nodes.subcircuits(CORE), "top", ["VDD", "X", "OUT"])
    devices = [element for element in found if element[0] == "device"]
    assert [(element[1], element[3]["s"], element[4]["m"]) for element in devices] == [("xp.xa.x0", "X", 2.0)]
    assert devices[0][3]["b"] == "VDD" and devices[0][3]["d"] == "OUT"
    assert ("cap", "X", "VDD", pytest.approx(2e-15)) in found
    # a net inside an instance carries the instance's path
    assert nodes.flatten(nodes.subcircuits(CORE.replace("XA A G X B fet", "XA A G Z B fet")), "top",
                         ["VDD", "X", "OUT"])[0][3]["s"] == "xp.Z"


@pytest.mark.parametrize("text, message", [
    (CORE.replace(".ends\n.subckt pair", ".subckt pair"), "not closed"),
    (CORE + ".ends\n", "closes no"),
    (CORE.replace("C1 X B 2f", "L1 X B 2n"), "neither"),
    (CORE.replace("C1 X B 2f", "C1 X B 2q"), "no number"),
    (CORE.replace("C1 X B 2f", "XM X B sky130_fd_pr__cap_mim_m3_1 w=2 l=2"), "does not count"),
])
def test_flatten_refuses_a_garbled_netlist(text, message):
    with pytest.raises(nodes.NodeError, match=message):
        nodes.flatten(nodes.subcircuits(text), "top", ["VDD", "X", "OUT"])


def test_flatten_refuses_a_missing_cell_or_wrong_port_count():
    with pytest.raises(nodes.NodeError, match="no subcircuit"):
        nodes.flatten(nodes.subcircuits(CORE), "notop", ["VDD"])
    with pytest.raises(nodes.NodeError, match="3 ports"):
        nodes.flatten(nodes.subcircuits(CORE), "top", ["VDD", "X"])


# ----------------------------------------------------------------------
# Figures from a run
# ----------------------------------------------------------------------

def test_figures_add_junctions_and_wire_of_both_nodes():
    elements = nodes.flatten(nodes.subcircuits(CORE), "top", ["VDD", "X", "OUT"])
    junctions = [("xp.xa.x0", "sky130_fd_pr__pfet_01v8", "s", "capbs", elements[0][3], elements[0][4])]
    output = "node_x_v = 1.3\nnode_y_v = 0.45\njunction_0 = 4e-15\n"
    found = nodes.figures(output, junctions, elements, {"X": 1e-15, "Y": 0.5e-15})
    hand = nodes.junction_by_hand("pfet", 1.14, 8.57, 4.0, 0.5, 2) + 1.5e-15
    assert found["node_x_ff"] == pytest.approx(6.0)
    assert found["node_y_ff"] == pytest.approx(0.0)
    assert found["node_wire_ff"] == pytest.approx(2.0)
    assert found["node_xy_hand_ff"] == pytest.approx(hand * 1e15)
    assert found["node_hand_ratio"] == pytest.approx(6e-15 / hand)


def test_figures_need_every_printed_value():
    elements = nodes.flatten(nodes.subcircuits(CORE), "top", ["VDD", "X", "OUT"])
    junctions = [("xp.xa.x0", "sky130_fd_pr__pfet_01v8", "s", "capbs", elements[0][3], elements[0][4])]
    with pytest.raises(spice.SpiceError):
        nodes.figures("node_x_v = 1.3\nnode_y_v = 0.45\n", junctions, elements, {"X": 0, "Y": 0})


# ----------------------------------------------------------------------
# Wire, hand calculation from a drawing
# ----------------------------------------------------------------------

def _drawing(path, label="X"):
    cell = gdstk.Cell("wires")
    for layer, box in (("met1", (0, 0, 10, 1)), ("via", (9.2, 0.2, 9.35, 0.35)), ("met2", (9, 0, 10, 5)),
                       ("met1", (0, 3, 5, 4))):
        number, datatype = tech.DRAWING[layer]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    number, datatype = tech.LABEL["met1"]
    cell.add(gdstk.Label(label, (0.5, 0.5), layer=number, texttype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_wire_by_hand_follows_the_net_through_its_via(tmp_path):
    found = nodes.wire_by_hand(_drawing(tmp_path / "wires.gds"), "X")
    # met1 10 x 1 and met2 1 x 5; the met1 strip at y = 3 is another net
    met1 = 10 * 25.78 + 22 * 40.57
    met2 = 5 * 17.5 + 12 * 37.76
    assert found == pytest.approx((met1 + met2) * 1e-18)


def test_wire_by_hand_refuses_a_missing_label_or_file(tmp_path):
    with pytest.raises(nodes.NodeError, match="no metal under a label X"):
        nodes.wire_by_hand(_drawing(tmp_path / "wires.gds", "Y"), "X")
    with pytest.raises(nodes.NodeError, match="no such layout"):
        nodes.wire_by_hand(tmp_path / "none.gds", "X")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert nodes.main([]) == 1
    assert "signoff sets no" in capsys.readouterr().err
