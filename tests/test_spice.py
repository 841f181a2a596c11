# ======================================================================
# test_spice.py   the project's ngspice behaviour and finger count
# ======================================================================

import pytest

from spinel import spice

DEVICE = "sky130_fd_pr__nfet_01v8"
FINGER_W = 4.0
LENGTH = 0.5
GATE = 0.9


def _deck(process, temp, title, lines):
    """Eight fingers of DEVICE several ways, each on its own 0.9 V drain: lines are
    (name, instance text) and print the drain currents under those names."""
    sources = "\n".join(f"V{name} d{name} 0 0.9" for name, _ in lines)
    devices = "\n".join(f"X{name} d{name} g 0 0 {DEVICE} {text}" for name, text in lines)
    currents = "\n".join(f"let {name} = -i(V{name})" for name, _ in lines)
    return f"""* {title}
.lib {spice.model_library()} {process}
.temp {temp}
Vg g 0 {GATE}
{sources}
{devices}
.control
op
{currents}
print {' '.join(name for name, _ in lines)}
.endc
.end
"""


def _parallel(name):
    """Eight separate one-finger devices on one drain."""
    return [(f"{name}{i}", f"w={FINGER_W} l={LENGTH} nf=1") for i in range(8)]


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    lines = [("eight", f"w={8 * FINGER_W} l={LENGTH} nf=8"), ("four", f"w={8 * FINGER_W} l={LENGTH} nf=4")]
    deck = _deck("tt", 27, "one device of eight fingers against eight devices of one", lines + _parallel("p"))
    found = spice.values(spice.run(deck, tmp_path_factory.mktemp("fingers")), ["eight", "four"]
                         + [f"p{i}" for i in range(8)])
    found["parallel"] = sum(found.pop(f"p{i}") for i in range(8))
    return found


def test_spiceinit_sets_the_kit_behaviour():
    lines = [line.split() for line in spice.SPICEINIT.read_text().splitlines()]
    assert ["set", "ngbehavior=hsa"] in lines
    assert ["set", "num_threads=1"] in lines


def test_eight_fingers_equal_eight_devices(currents):
    assert 400e-6 < currents["eight"] < 900e-6
    assert currents["eight"] == pytest.approx(currents["parallel"], rel=1e-3)


def test_finger_count_is_not_free(currents):
    assert abs(currents["four"] / currents["eight"] - 1) > 0.01


def test_run_copies_the_spiceinit(tmp_path):
    spice.run("* one resistor\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT.read_text()


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nX1 a b nokit_device\n.control\nop\n.endc\n.end\n", tmp_path)


def test_missing_value_raises():
    with pytest.raises(spice.SpiceError, match="found 0"):
        spice.values("eight = 1.0\n", ["four"])
    with pytest.raises(spice.SpiceError, match="found 2"):
        spice.values("four = 1.0\nfour = 2.0\n", ["four"])
    with pytest.raises(spice.SpiceError, match="found 0"):
        spice.values("four = 1.0.0\n", ["four"])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* none\n.end\n", tmp_path)


def test_missing_kit_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.model_library()


# ----------------------------------------------------------------------
# Fingers at a process corner: the kit shifts the threshold by the
# instance's w, so a line of unit fingers (as written) follows the
# drawn fingers and a line of the total width does not
# ----------------------------------------------------------------------

def test_unit_finger_line_follows_the_drawn_fingers_at_a_corner(tmp_path):
    lines = [("units", f"w={FINGER_W} l={LENGTH} nf=1 m=8 mult=8"), ("total", f"w={8 * FINGER_W} l={LENGTH} nf=8")]
    deck = _deck("fs", -40, "eight fingers three ways at fs, -40 C", lines + _parallel("p"))
    found = spice.values(spice.run(deck, tmp_path), ["units", "total"] + [f"p{i}" for i in range(8)])
    found["parallel"] = sum(found.pop(f"p{i}") for i in range(8))
    assert found["units"] == pytest.approx(found["parallel"], rel=1e-6)
    assert abs(found["total"] / found["parallel"] - 1) > 0.01


def test_primitive_lines_are_unit_fingers():
    from spinel.primitives import mosfet
    line = mosfet("nfet_01v8", 2.0, 0.5, 4).devices[0]
    assert " w=2 l=0.5 nf=1 m=4 mult=4 " in line
