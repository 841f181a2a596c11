# ======================================================================
# test_startup.py   start-up diode, its sizing check and its benches
# ======================================================================

import copy
from pathlib import Path

import pytest

import decks
from spinel import spice
from spinel.blocks.charge_pump import netlist, sizing

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "charge_pump"
STARTUP = ["startup_gap_mv", "startup_current_pct"]
IDLE = ["startup_idle_ua"]


# ----------------------------------------------------------------------
# Sizing and netlist
# ----------------------------------------------------------------------

def _reverse(data, table, corner):
    index = table["generator"]["n"]["index"]
    return data[corner][f"gen_n{index}_gate"] - data[corner]["un_vgs"]


def _with_reverse(data, table, corner, volts):
    # NCAS of the chosen generator set to stand volts above IREF's node at one corner
    index = table["generator"]["n"]["index"]
    changed = copy.deepcopy(data)
    changed[corner][f"gen_n{index}_gate"] = changed[corner]["un_vgs"] + volts
    return changed


def test_startup_diode_by_hand(data, table):
    # NCAS is the generator diode's gate, IREF's node the reference finger's:
    # 0.17 V apart at the cold corners in the kit's models
    startup = table["startup"]
    least = min(data, key=lambda corner: _reverse(data, table, corner))
    assert startup["reverse_corner"] == least
    assert startup["reverse_v"] == pytest.approx(_reverse(data, table, least), abs=1e-4)
    assert 0.1 < startup["reverse_v"] < 0.3


def test_startup_margin_against_the_schematic(tmp_path, table):
    # the table's margin, from unit devices of the data deck, against NCAS and
    # IREF's node in an operating point of the whole schematic at its corner
    corner = table["startup"]["reverse_corner"]
    process, temp = next((process, temp) for name, process, temp in sizing.corners() if name == corner)
    found = decks.idle_figure(tmp_path, netlist.build(table).netlist(), "reverse_v", "v(xdut.ncas) - v(iref)",
                              process, temp)
    assert found == pytest.approx(table["startup"]["reverse_v"], rel=0.1)


def test_startup_margin_just_past_the_limit(data, table):
    inside = sizing.size(_with_reverse(data, table, "tt", sizing.STARTUP_MARGIN_V + 0.001))
    assert inside["startup"]["reverse_corner"] == "tt"
    with pytest.raises(ValueError, match="^start-up: NCAS stands only 0.099 V above IREF's node at tt"):
        sizing.size(_with_reverse(data, table, "tt", sizing.STARTUP_MARGIN_V - 0.001))


@pytest.mark.parametrize("first, second", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_startup_margin_takes_the_least_corner_in_both_orders(data, table, first, second):
    changed = _with_reverse(data, table, first, 0.11)
    changed = _with_reverse(changed, table, second, 0.12)
    startup = sizing.size(changed)["startup"]
    assert startup["reverse_corner"] == first
    assert startup["reverse_v"] == pytest.approx(0.11, abs=1e-4)


def test_startup_margin_without_its_data_fails(data, table):
    changed = copy.deepcopy(data)
    del changed["sf_hot"][f"gen_n{table['generator']['n']['index']}_gate"]
    with pytest.raises(KeyError):
        sizing.size(changed)


def test_startup_diode_in_the_netlist(table):
    devices = {device.name: device for device in netlist.build(table).flat_transistors()}
    diode = devices["STARTUP/0"]
    assert (diode.drain, diode.gate, diode.source, diode.body) == ("IREF", "IREF", "NCAS", "VSS")
    assert diode.model == "sky130_fd_pr__nfet_01v8"
    assert (diode.w, diode.l, diode.nf) == (sizing.STARTUP["w"], sizing.STARTUP["l"], sizing.STARTUP["nf"])
    # nothing of the start-up circuit reaches OUT or DUM
    assert not {"OUT", "DUM"} & {diode.drain, diode.gate, diode.source}


def test_startup_costs_no_supply_branch(table):
    assert table["supply_ua"]["branches"]["startup"] == 0.0


def test_netlist_without_the_startup_entry_fails(table):
    changed = copy.deepcopy(table)
    del changed["startup"]
    with pytest.raises(KeyError):
        netlist.build(changed)


# ----------------------------------------------------------------------
# Benches on stand-in blocks, with the kit's pfet_01v8 for IREF's mirror
# ----------------------------------------------------------------------

def _stand_in(up=1.0, dn=1.0, offsets=(0.0, 0.0, 0.0), startup_ua=(0.0, 0.0, 0.0), dead=False):
    """A charge_pump of behavioural sources: 50 uA into OUT with UP high and out
    of it with DN high, scaled by up and dn once the transient has started (the
    operating points stand at time 0), none at all after the start if dead, DUM
    at OUT plus an offset (mV) at OUT = 0.45, 0.9 and 1.35 V, and a start-up
    device of level-1 MOSFET drawing startup_ua at those levels from VDD. Each
    level is told by OUT's value."""
    def by_level(values):
        low, mid, high = values
        return f"(v(out) < 0.6 ? {low} : (v(out) < 1.1 ? {mid} : {high}))"

    after = "0" if dead else "1"
    # Id = kp / 2 (W / L) Vov^2 with W = L and Vov = 1 V: the gate is held at
    # the square root of the wanted current over kp / 2 above VSS
    kp = 2e-6
    gate = by_level([(current * 1e-6 / (kp / 2)) ** 0.5 for current in startup_ua])
    return f""".subckt charge_pump VDD VSS UP DN IREF OUT DUM
Bout VSS OUT i = {{(time > 0 ? {after} : 1) * ((v(up) > 0.9 ? 50e-6 * (time > 0 ? {up} : 1) : 0)
+ - (v(dn) > 0.9 ? 50e-6 * (time > 0 ? {dn} : 1) : 0))}}
Bdum DUM VSS v = {{v(out) + {by_level(offsets)} * 1e-3}}
Rref IREF VSS 100k
Bgate sg VSS v = {{{gate}}}
XSTARTUP VDD sg VSS VSS standin_startup
.ends

.subckt standin_startup D G S B
X0 D G S B standin_fet
.ends

.subckt standin_fet D G S B
Msky130_fd_pr__nfet_01v8 D G S B standin_nmos w=1u l=1u
.ends

.model standin_nmos nmos level=1 vto=0 kp={kp} lambda=0
"""


def _deck(bench, block, ramp="1u", edits=()):
    title, body = decks.edited((BENCHES / f"{bench}.sp").read_text(), edits).split("\n", 1)
    return f"{title}\n.lib {spice.model_library()} tt\n.temp 27\n.param vdd=1.8 ramp={ramp}\n{block}{body}"


def _run(tmp_path, bench, block, names, **options):
    return spice.values(spice.run(_deck(bench, block, **options), tmp_path, bench), names)


def test_live_stand_in_passes_every_row(tmp_path):
    found = _run(tmp_path / "startup", "startup", _stand_in(), STARTUP)
    assert found["startup_gap_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["startup_current_pct"] == pytest.approx(0.0, abs=1e-6)
    idle = _run(tmp_path / "idle", "startup_idle", _stand_in(startup_ua=(0.5, 0.5, 0.5)), IDLE)
    assert idle["startup_idle_ua"] == pytest.approx(0.5, rel=1e-3)


def test_dead_stand_in_fails_the_current_row(tmp_path):
    # the operating points carry 50 uA and the powered-up block nothing
    found = _run(tmp_path, "startup", _stand_in(dead=True), STARTUP)
    assert found["startup_current_pct"] == pytest.approx(100.0, rel=1e-6)


def test_startup_that_stays_on_fails_the_idle_row(tmp_path):
    # an always-on device of 2.6 uA passes the other two rows and fails this one
    block = _stand_in(startup_ua=(2.6, 2.6, 2.6))
    assert _run(tmp_path / "startup", "startup", block, STARTUP)["startup_current_pct"] < 1
    found = _run(tmp_path / "idle", "startup_idle", block, IDLE)
    assert found["startup_idle_ua"] == pytest.approx(2.6, rel=1e-3)
    assert found["startup_idle_ua"] > 1


@pytest.mark.parametrize("currents", [(1.01, 0.2, 0.99), (0.99, 0.2, 1.01)])
def test_idle_takes_the_worst_level_in_both_orders(tmp_path, currents):
    found = _run(tmp_path, "startup_idle", _stand_in(startup_ua=currents), IDLE)
    assert found["startup_idle_ua"] == pytest.approx(1.01, rel=1e-3)
    assert found["startup_idle_ua"] > 1


def test_idle_just_inside_the_row(tmp_path):
    found = _run(tmp_path, "startup_idle", _stand_in(startup_ua=(0.99, 0.99, 0.99)), IDLE)
    assert found["startup_idle_ua"] == pytest.approx(0.99, rel=1e-3)


@pytest.mark.parametrize("up, dn", [(1.0101, 0.995), (0.995, 0.9899)])
def test_current_takes_the_larger_change_in_both_orders(tmp_path, up, dn):
    found = _run(tmp_path, "startup", _stand_in(up=up, dn=dn), STARTUP)
    assert found["startup_current_pct"] == pytest.approx(1.01, abs=1e-3)
    assert found["startup_current_pct"] > 1


def test_current_just_inside_the_row(tmp_path):
    found = _run(tmp_path, "startup", _stand_in(up=1.0099, dn=0.9901), STARTUP)
    assert found["startup_current_pct"] == pytest.approx(0.99, abs=1e-3)


@pytest.mark.parametrize("offsets", [(5.01, -1.0, 4.99), (-4.99, 1.0, -5.01)])
def test_gap_takes_the_worst_level_in_both_orders(tmp_path, offsets):
    found = _run(tmp_path, "startup", _stand_in(offsets=offsets), STARTUP + ["startup_gap_low_mv"])
    assert found["startup_gap_mv"] == pytest.approx(5.01, abs=1e-3)
    assert found["startup_gap_low_mv"] == pytest.approx(abs(offsets[0]), abs=1e-3)


def test_gap_just_inside_the_row(tmp_path):
    found = _run(tmp_path, "startup", _stand_in(offsets=(4.99, 4.99, 4.99)), STARTUP)
    assert found["startup_gap_mv"] == pytest.approx(4.99, abs=1e-3)


def test_slow_ramp_reads_the_same_stand_in(tmp_path):
    found = _run(tmp_path, "startup", _stand_in(up=1.0101), STARTUP, ramp="100u")
    assert found["startup_current_pct"] == pytest.approx(1.01, abs=1e-3)


def test_stand_in_without_output_current_prints_no_figure(tmp_path):
    # no current in the operating points: the figure cannot be formed
    block = _stand_in().replace("Bout VSS OUT", "* Bout VSS OUT").replace("+ - (v(dn)", "* - (v(dn)")
    with pytest.raises(spice.SpiceError, match=r"ended at .* s before its stop time"):
        _run(tmp_path, "startup", block, STARTUP)


def test_block_without_the_startup_device_fails_the_idle_bench(tmp_path):
    block = _stand_in().replace("XSTARTUP VDD sg VSS VSS standin_startup", "")
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, "startup_idle", block, IDLE)


@pytest.mark.parametrize("bench, names, stop", [
    ("startup", STARTUP, ".csparam stop = 'ramp + 8.1u'"),
    ("startup_idle", IDLE, ".csparam stop = 'ramp + 4.1u'")])
def test_run_cut_before_its_last_window_prints_no_figure(tmp_path, bench, names, stop):
    block = _stand_in()
    assert _run(tmp_path / "whole", bench, block, names)
    with pytest.raises(spice.SpiceError, match=r"ended at .* s before its stop time"):
        _run(tmp_path / "cut", bench, block, names, edits=[(stop, ".csparam stop = 'ramp + 3u'")])


@pytest.mark.parametrize("bench, names, end", [("startup", STARTUP, "9.05e-6"), ("startup_idle", IDLE, "5.05e-6")])
def test_run_that_ends_before_its_stop_time_prints_no_figure(tmp_path, bench, names, end):
    # as an aborted run would: past the last window by 50 ns, short of the stop time
    with pytest.raises(spice.SpiceError, match=r"ended at .* s before its stop time"):
        _run(tmp_path, bench, _stand_in(), names, edits=[("tran $&step $&stop uic", f"tran $&step {end} uic")])
