# ======================================================================
# test_charge_pump.py   sizing, netlist and bench measurements
# ======================================================================

import copy
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import decks
from spinel import spice
from spinel.blocks.charge_pump import netlist, sizing, terms

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "charge_pump"
BENCHES = ROOT / "benches" / "charge_pump"


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

def test_corners_come_from_the_locked_limits():
    names = [name for name, _, _ in sizing.corners()]
    assert len(names) == 11
    assert {"tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"} <= set(names)


def test_fingers_follow_the_currents(table):
    fingers = table["mirror"]["fingers"]
    assert fingers["n_sink"] * sizing.FINGER_UA == sizing.CURRENT_UA
    assert fingers["p_source"] * sizing.FINGER_UA == sizing.CURRENT_UA
    assert fingers["n_reference"] * sizing.FINGER_UA == sizing.IREF_UA
    assert fingers["n_feed"] == fingers["p_reference"]
    with pytest.raises(ValueError, match="no whole number"):
        sizing._fingers(3.0)


def test_switch_fingers_are_capped(table):
    for side in ("p", "n"):
        switch = table["switch"][side]
        assert switch["finger_w"] <= sizing.SWITCH_FINGER_MAX
        assert switch["drop_mv"] <= sizing.SWITCH_DROP_MV
        assert switch["w"] == pytest.approx(switch["finger_w"] * switch["nf"])


def _with(data, key, value, corner="ss_cold"):
    changed = copy.deepcopy(data)
    changed[corner][key] = value
    return changed


def _same_drive(data):
    # every candidate switch costs the drivers what the narrowest does, so a test of
    # the switch choice is not stopped by the supply budget
    changed = copy.deepcopy(data)
    for corner in changed.values():
        for side in ("p", "n"):
            for w in sizing.SWITCH_W[side]:
                corner[f"drive_{side}{w:g}_ua"] = corner[f"drive_{side}{sizing.SWITCH_W[side][0]:g}_ua"]
    return changed


def test_switch_width_just_past_the_budget(data):
    narrow = f"swn{sizing.SWITCH_W['n'][0]:g}_mv"
    inside = sizing.size(_with(_same_drive(data), narrow, sizing.SWITCH_DROP_MV - 0.01))
    assert inside["switch"]["n"]["w"] == sizing.SWITCH_W["n"][0]
    past = sizing.size(_with(_same_drive(data), narrow, sizing.SWITCH_DROP_MV + 0.01))
    assert past["switch"]["n"]["w"] > sizing.SWITCH_W["n"][0]


def test_wider_switch_costs_its_measured_drive(data, table):
    # the next NMOS width brings its own measured driver charge into the budget; its
    # charge is set 1 uA over the narrow switch's, which keeps the total under the row
    narrow = f"swn{sizing.SWITCH_W['n'][0]:g}_mv"
    changed = _with(data, narrow, sizing.SWITCH_DROP_MV + 0.01)
    for corner in changed.values():
        corner[f"drive_n{sizing.SWITCH_W['n'][1]:g}_ua"] = corner[f"drive_n{sizing.SWITCH_W['n'][0]:g}_ua"] + 1.0
    data = changed
    wider = sizing.size(changed)
    w = wider["switch"]["n"]["w"]
    assert w == sizing.SWITCH_W["n"][1]
    worst = wider["drivers"]["worst_corner"]
    assert wider["drivers"]["supply_ua_by_corner"][worst]["n"] == pytest.approx(data[worst][f"drive_n{w:g}_ua"], abs=1e-3)
    assert wider["drivers"]["budget_ua"] > table["drivers"]["budget_ua"]


def test_wider_switch_past_the_supply_budget_fails(data):
    # the same wider switch with its drivers' charge raised until the total passes 150 uA
    narrow = f"swn{sizing.SWITCH_W['n'][0]:g}_mv"
    changed = _with(data, narrow, sizing.SWITCH_DROP_MV + 0.01)
    for corner in changed.values():
        corner[f"drive_n{sizing.SWITCH_W['n'][1]:g}_ua"] += 20.0
    with pytest.raises(ValueError, match="supply budget"):
        sizing.size(changed)


def test_switch_width_with_no_candidate_fails(data):
    changed = copy.deepcopy(data)
    for w in sizing.SWITCH_W["p"]:
        changed["ss_cold"][f"swp{w:g}_mv"] = sizing.SWITCH_DROP_MV + 1
    with pytest.raises(ValueError, match="no p switch width"):
        sizing.size(changed)


def test_generator_takes_the_larger_margin_in_both_orders(data):
    # raise one candidate's source margin everywhere; then the other
    def favour(index, side="n"):
        changed = copy.deepcopy(data)
        for corner in changed.values():
            corner[f"gen_{side}{index}_vdsat"] = corner[f"gen_{side}{index}_vds"] - 0.2
            corner[f"gen_{side}{index}_casat"] = 0.0
            # the shorter generators leave NCAS under the start-up diode's margin
            corner[f"gen_{side}{index}_gate"] = corner["un_vgs"] + 0.2
        return changed
    assert sizing.size(favour(0))["generator"]["n"]["index"] == 0
    assert sizing.size(favour(1))["generator"]["n"]["index"] == 1


def test_generator_with_too_little_margin_fails(data):
    changed = copy.deepcopy(data)
    for corner in changed.values():
        for i in range(len(sizing.GENERATOR_L)):
            corner[f"gen_p{i}_vdsat"] = corner[f"gen_p{i}_vds"] - sizing.SATURATION_MARGIN_V + 0.001
    with pytest.raises(ValueError, match="saturation margin on the p side"):
        sizing.size(changed)


def test_worst_corner_is_taken_in_both_orders(data, table):
    key = table["switch"]["p"]["key"]
    high = sizing.size(_with(data, key, 51.5, "tt"))["switch"]["p"]["drop_mv"]
    low = sizing.size(_with(data, key, 1.0, "tt"))["switch"]["p"]["drop_mv"]
    assert high == pytest.approx(51.5)
    assert low == pytest.approx(max(c[key] for name, c in data.items() if name != "tt"), abs=0.01)


@pytest.mark.parametrize("vsg, message", [(1.2, "dead band"), (1.3, "uncovered")])
def test_dead_band_of_the_buffer_fails(data, vsg, message):
    # the lvt PMOS pair reaches 1.8 - vsg - 0.1 V; the NMOS pair starts near 0.57 V
    changed = copy.deepcopy(data)
    changed["ss_cold"]["pair_p_vsg"] = vsg
    with pytest.raises(ValueError, match=message):
        sizing.size(changed)


def test_missing_or_garbled_data_fails(data):
    with pytest.raises(ValueError, match="no device data"):
        sizing.size({})
    missing = copy.deepcopy(data)
    del missing["tt"]["un_gmid"]
    with pytest.raises(KeyError):
        sizing.size(missing)
    garbled = copy.deepcopy(data)
    garbled["ff_hot"]["swn2_mv"] = "n/a"
    with pytest.raises(TypeError):
        sizing.size(garbled)


def test_supply_budget_just_past_the_limit(data, table):
    worst = table["drivers"]["worst_corner"]
    key = f"drive_p{table['switch']['p']['w_key']}_ua"
    room = sizing.SUPPLY_LIMIT_UA - table["supply_ua"]["total"]
    inside = sizing.size(_with(data, key, data[worst][key] + room - 0.01, worst))
    assert inside["supply_ua"]["total"] <= sizing.SUPPLY_LIMIT_UA
    with pytest.raises(ValueError, match="supply budget"):
        sizing.size(_with(data, key, data[worst][key] + room + 0.01, worst))


@pytest.mark.parametrize("first, second", [("ss_cold", "tt_hot"), ("tt_hot", "ss_cold")])
def test_driver_budget_takes_the_worst_corner_in_both_orders(data, table, first, second):
    key = f"drive_n{table['switch']['n']['w_key']}_ua"
    changed = copy.deepcopy(data)
    for corner in changed.values():
        corner[key] = 10.0
        corner[f"drive_p{table['switch']['p']['w_key']}_ua"] = 30.0
    changed = _with(changed, key, 14.0, first)
    changed = _with(changed, key, 13.0, second)
    drivers = sizing.size(changed)["drivers"]
    assert drivers["worst_corner"] == first
    assert drivers["budget_ua"] == pytest.approx(44.0, abs=0.01)


def test_driver_budget_without_its_data_fails(data):
    changed = copy.deepcopy(data)
    del changed["ff_hot"]["drive_p8_ua"]
    with pytest.raises(KeyError):
        sizing.size(changed)


def test_gate_charge_by_hand(table, data):
    # an on 8 um PMOS of L = 0.15 um holds about Cox W L of channel charge over the
    # overdrive; Cox of the 4.1 nm oxide is about 8.4 fF/um2, and the swing adds the overlaps
    charge = data["tt"][f"qp{table['switch']['p']['w_key']}_fc"]
    channel = 8.4 * table["switch"]["p"]["w"] * 0.15 * (sizing.OUT_HIGH + 0.04)
    assert 0.5 * channel < charge < 2 * channel


def test_pelgrom_prediction_by_hand(table):
    # the PMOS source alone: gm/Id times 5.856 mV um over sqrt(W L), as a percentage
    typical = json.loads((CASES / "device_data.json").read_text())["corners"]["tt"]
    fingers = table["mirror"]["fingers"]["p_source"]
    area = sizing.FINGER_W["p"] * sizing.MIRROR_L * fingers
    by_hand = typical["up_gmid"] * 5.856 / area ** 0.5 / 10
    assert table["monte_carlo"]["sigma_pct_by_device"]["p_source"] == pytest.approx(by_hand, rel=1e-3)


def test_threshold_sigma_by_hand():
    # only nfet_01v8 scales its mismatch term by the corner shift's geometry factors
    assert sizing._sigma_vth("nfet_01v8_lvt", 10.0, 1.0, 2) == pytest.approx(5.456 / 20 ** 0.5)
    assert sizing._sigma_vth("pfet_01v8", 8.0, 1.0, 20) == pytest.approx(5.856 / 160 ** 0.5)
    factor = (0.008 * 8 + 0.992) * (0.035 * 7 / 4 + 0.965)
    assert sizing._sigma_vth("nfet_01v8", 4.0, 1.0, 20) == pytest.approx(3.356 * factor / 80 ** 0.5)


def test_measured_data_matches_a_fresh_run_at_tt(tmp_path, data):
    deck, names = sizing.data_deck("tt", 27)
    fresh = spice.values(spice.run(deck, tmp_path, "data"), names)
    for name in ("un_gmid", "up_vgs", "swp10_mv", "gen_n4_vds", "pair_p_vsg"):
        assert fresh[name] == pytest.approx(data["tt"][name], rel=1e-6)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_netlist_ports_and_no_ideal_element(table):
    cell = netlist.build(table)
    assert cell.port_order == netlist.PORTS
    text = cell.netlist()
    for line in text.splitlines():
        if line and not line.startswith((".", "*")):
            assert line[0] == "X", f"not a subcircuit or kit device: {line}"
    names = re.findall(r"^\.subckt (\w+)", text, re.M)
    assert len(names) == len(set(names))
    models = set(re.findall(r" (sky130_fd_pr__\w+) ", text))
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                      "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"}


def test_netlist_devices_follow_the_table(table):
    devices = {t.name: t for t in netlist.build(table).flat_transistors()}
    fingers = table["mirror"]["fingers"]
    assert devices["PA/PS"].nf == fingers["p_source"]
    assert devices["PA/PS"].w == pytest.approx(table["mirror"]["w_p"] * fingers["p_source"])
    assert devices["PA/PSC"].nf == fingers["p_source"]
    assert (devices["PA/PSC"].source, devices["PA/PS"].drain) == ("xs", "xs")
    assert devices["NA/NS"].nf == fingers["n_sink"]
    assert devices["NA/NG"].nf == fingers["n_generator_feed"]
    assert devices["NGEN/0"].nf == fingers["p_generator_feed"]
    assert devices["NA/NS"].body == "VSS" and devices["PA/PS"].body == "VDD"
    assert devices["CORE/SUP/0"].l == table["switch"]["p"]["l"]
    assert devices["CORE/SUP/0"].body == "VDD"
    assert devices["BUF/BIP/A"].model == "sky130_fd_pr__pfet_01v8_lvt"


def test_block_places_its_core_and_buffer_whole(table):
    # the flattened block holds each sub-cell's devices on the block's nets
    block = {t.name: t for t in netlist.build(table).flat_transistors()}
    for label, part in (("CORE", netlist.core(table)), ("BUF", netlist.buffer(table))):
        nets = dict(zip(part.cell.port_order, netlist.CORE_PORTS if label == "CORE" else netlist.BUFFER_PORTS))
        for device in part.cell.flat_transistors():
            placed = block[f"{label}/{device.name}"]
            inner = {net: nets.get(net, f"{label}/{net}") for net in
                     (device.drain, device.gate, device.source, device.body)}
            assert placed == device.renamed(placed.name, inner)


def test_halved_source_reaches_the_netlist(table):
    # the sizing table alone sets the UP source; the reference keeps its width
    changed = copy.deepcopy(table)
    changed["mirror"]["fingers"]["p_source"] //= 2
    devices = {t.name: t for t in netlist.build(changed).flat_transistors()}
    assert devices["PA/PS"].nf == table["mirror"]["fingers"]["p_source"] // 2
    assert devices["PA/PR"].nf == table["mirror"]["fingers"]["p_reference"]


def test_count_the_arrays_cannot_centre_is_refused_by_name(data, monkeypatch):
    # one finger of a generator feed would be a lone stack
    monkeypatch.setattr(sizing, "GENERATOR_FEED_FINGERS", 1)
    with pytest.raises(ValueError, match=r"^mirror fingers: the NMOS array cannot centre .*n_generator_feed = 1 \(NG\)"):
        sizing.size(data)


def test_reference_takes_the_least_spread_that_fits_in_both_orders(data, monkeypatch):
    # with the drivers' charge lowered by 10 uA both counts fit, and the larger
    # reference has the smaller spread; listed the other way round it is still taken
    lowered = copy.deepcopy(data)
    for corner in lowered.values():
        for key in [key for key in corner if key.startswith("drive_p")]:
            corner[key] -= 10.0
    for order in ((4, 6), (6, 4)):
        monkeypatch.setattr(sizing, "REFERENCE_FINGERS", order)
        chosen = sizing.size(lowered)["mirror"]["fingers"]["p_reference"]
        assert chosen == 6
    monkeypatch.setattr(sizing, "REFERENCE_FINGERS", (4, 6))
    table = sizing.size(data)
    assert table["mirror"]["fingers"]["p_reference"] == 4
    assert table["mirror"]["reference_tried"]["6"]["supply_ua"] > sizing.SUPPLY_LIMIT_UA


def test_reference_with_no_count_inside_the_row_fails(data):
    raised = copy.deepcopy(data)
    for corner in raised.values():
        for key in [key for key in corner if key.startswith("drive_p")]:
            corner[key] += 10.0
    with pytest.raises(ValueError, match="^supply budget: every reference count tried"):
        sizing.size(raised)


def _idle_supply(folder, table):
    """VDD and IREF current of the schematic at tt, UP and DN low, OUT at 0.9 V."""
    return decks.idle_figure(folder, netlist.build(table).netlist(), "supply_ua", "-i(vdd) * 1e6")


def test_static_supply_against_the_budget(tmp_path, table):
    # an operating point of the schematic at tt, idle, against the budget's branches
    # without the drivers, which draw nothing at rest
    simulated = _idle_supply(tmp_path, table)
    budget = table["supply_ua"]
    static = budget["total"] - budget["branches"]["drivers"]
    assert simulated == pytest.approx(static, rel=0.02)


def test_loop_and_dum_capacitors(table):
    units = [unit for unit in netlist.build(table).flat_capacitors() if unit.name.startswith("CLOOP")]
    assert sum(unit.top == "OUT" for unit in units) == table["capacitor"]["out_units"]
    assert sum(unit.top == "DUM" for unit in units) == table["capacitor"]["dum_units"]
    assert {unit.bottom for unit in units} == {"VSS"}


def test_slope_bench_uses_the_drawn_unit(table):
    text = (BENCHES / "slope.sp").read_text()
    side = f"{table['capacitor']['unit']:g}"
    assert f"{table['capacitor']['out_units']}*(camimc*({side}+dw)*({side}+dw)" in text


# ----------------------------------------------------------------------
# Bench measurements, on a stand-in block of ideal sources
# ----------------------------------------------------------------------

@pytest.mark.parametrize("i_up, i_dn", [(52.0, 49.0), (49.0, 52.0)])
def test_dc_figures_both_orders(tmp_path, i_up, i_dn):
    names = ["mismatch_pct", "current_error_pct", "mismatch_mid_pct", "i_up_ua", "i_dn_ua"]
    found = decks.run_stand_in(tmp_path, "dc", decks.stand_in(i_up, i_dn), names)
    assert found["mismatch_pct"] == pytest.approx(abs(i_up - i_dn) / ((i_up + i_dn) / 2) * 100, rel=1e-4)
    assert found["mismatch_mid_pct"] == pytest.approx((i_up - i_dn) / ((i_up + i_dn) / 2) * 100, rel=1e-4)
    assert found["current_error_pct"] == pytest.approx(4.0, rel=1e-4)
    assert found["i_up_ua"] == pytest.approx(i_up, rel=1e-6)
    assert found["i_dn_ua"] == pytest.approx(i_dn, rel=1e-6)


def test_dc_mismatch_just_past_the_row(tmp_path):
    # 4% of the mean: 51.02 against 48.98 is 4.08%
    found = decks.run_stand_in(tmp_path, "dc", decks.stand_in(51.02, 48.98), ["mismatch_pct"])
    assert found["mismatch_pct"] > 4.0


@pytest.mark.parametrize("offsets, worst", [((0.5, 1.0, -5.1, 0.0), 5.1), ((5.1, -0.2, 1.0, 0.0), 5.1),
                                            ((0.0, 0.1, 0.2, -4.9), 4.9)])
def test_tracking_takes_the_worst_state(tmp_path, offsets, worst):
    found = decks.run_stand_in(tmp_path, "buffer", decks.stand_in(50, 50, offsets), ["tracking_mv"])
    assert found["tracking_mv"] == pytest.approx(worst, rel=1e-4)


def test_leakage_reads_the_off_current(tmp_path):
    block = decks.stand_in(50, 50).replace("Rref IREF VSS 100k", "Rref IREF VSS 100k\nRleak OUT VSS 1.1G")
    found = decks.run_stand_in(tmp_path, "leak", block, ["leakage_na"])
    # 1.35 V over 1.1 GOhm is just past 1 nA
    assert found["leakage_na"] == pytest.approx(1.35 / 1.1, rel=1e-3)


@pytest.mark.parametrize("offsets", [(0.0, 1.01, 0.0, 0.0), (0.0, 0.0, 0.0, -1.01)])
def test_step_ringing_takes_the_worst_state(tmp_path, offsets):
    found = decks.run_stand_in(tmp_path, "buffer_step", decks.stand_in(50, 50, offsets),
                               ["buffer_ringing_mv", "buffer_overshoot_pct"], ".param vout=0.9\n")
    assert found["buffer_ringing_mv"] == pytest.approx(1.01, rel=1e-3)
    assert found["buffer_overshoot_pct"] == pytest.approx(max(0.0, max(offsets)) / 50 * 100, abs=1e-3)


def test_slope_against_a_known_current(tmp_path):
    found = decks.run_stand_in(tmp_path, "slope", decks.stand_in(50, 50),
                               ["i_up_slope_ua", "i_dn_slope_ua", "slope_error_pct"],
                               ".param camimc=2e-15 cpmimc=0.19e-15 m3_dw=-0.025e-6 tol_m3=0\n")
    # the stand-in has no loop capacitor, so the bench's C_MIM shows as a surplus
    cmim = 4 * (2e-15 * 15.625 ** 2 + 0.19e-15 * 4 * 15.625)
    expected = 50 * (1e-9 + cmim) / 1e-9
    assert found["i_up_slope_ua"] == pytest.approx(expected, rel=1e-3)
    assert found["i_dn_slope_ua"] == pytest.approx(expected, rel=1e-3)
    assert found["slope_error_pct"] == pytest.approx((expected / 50 - 1) * 100, rel=1e-2)


def test_bench_without_its_figure_fails(tmp_path):
    block = decks.stand_in(50, 50).replace("Bout VSS OUT", "* Bout VSS OUT")
    with pytest.raises(spice.SpiceError):
        decks.run_stand_in(tmp_path, "dc", block, ["mismatch_pct"])


# ----------------------------------------------------------------------
# Pumping benches, on the stand-in
# ----------------------------------------------------------------------

TRAN = ["timing_error_ps", "supply_ua", "dum_step_mv", "net_charge_fc", "i_up_ua", "i_dn_ua"]


# each pumping bench: the first measured leading edge (s) and the edges measured
PUMPING = {"tran": (160.5e-9, 20), "tran_ideal": (8.5e-9, 5)}


@pytest.mark.parametrize("bench", PUMPING)
@pytest.mark.parametrize("i_up, i_dn", [(52.0, 48.0), (48.0, 52.0)])
def test_tran_charge_both_orders(tmp_path, bench, i_up, i_dn):
    found = decks.run_stand_in(tmp_path, bench, decks.stand_in(i_up, i_dn), TRAN, ".param vout=0.9\n")
    # the stand-in switches at 0.9 V, the 50% points of 200 ps pulses; the cells'
    # pulses are trimmed to within 0.3 ps, 2% of the 4 uA difference's charge
    charge = (i_up - i_dn) * 1e-6 * 200e-12
    tolerance = 0.02 if bench == "tran" else 2e-3
    assert found["net_charge_fc"] == pytest.approx(charge * 1e15, rel=tolerance)
    assert found["timing_error_ps"] == pytest.approx(abs(charge) / 50e-6 * 1e12, rel=tolerance)


@pytest.mark.parametrize("bench", PUMPING)
def test_tran_timing_just_past_the_row(tmp_path, bench):
    # 2.52 uA for 200 ps over the 50 uA mean is 10.08 ps
    found = decks.run_stand_in(tmp_path, bench, decks.stand_in(51.26, 48.74), TRAN, ".param vout=0.9\n")
    assert found["timing_error_ps"] > 10.0


@pytest.mark.parametrize("bench", PUMPING)
def test_tran_supply_just_past_the_row(tmp_path, bench):
    block = decks.stand_in(50, 50).replace("Rref IREF VSS 100k", "Rref IREF VSS 100k\nIload VDD VSS 145.01u")
    found = decks.run_stand_in(tmp_path, bench, block, TRAN, ".param vout=0.9\n")
    # the 5 uA of IREF comes from VDD too, and the cells' rail is not counted
    assert found["supply_ua"] == pytest.approx(150.01, abs=1e-3)


@pytest.mark.parametrize("bench", PUMPING)
@pytest.mark.parametrize("sign", [1, -1])
def test_dum_step_takes_the_worst_edge_in_both_orders(tmp_path, bench, sign):
    # DUM drifts from OUT by a step a cycle from the first measured edge, so the
    # worst edge is the last one or, with the sign turned, the first
    first, edges = PUMPING[bench]
    slope = sign * 5.2 / (edges - 1)
    start = 0.0 if sign > 0 else 5.2
    block = decks.stand_in(50, 50).replace(
        "Bdum DUM VSS v = {v(out) + ", f"Bdum DUM VSS v = {{v(out) + ({start} + {slope}*(time-{first})/1.6e-9)*1e-3 + ")
    found = decks.run_stand_in(tmp_path, bench, block, TRAN, ".param vout=0.9\n")
    assert found["dum_step_mv"] == pytest.approx(5.2, rel=1e-3)


@pytest.mark.parametrize("loaded, other", [("UP", "DN"), ("DN", "UP")])
def test_tran_trims_each_pin_to_200_ps(tmp_path, loaded, other):
    # 30 fF on one pin cuts its untrimmed pulse to about 137 ps; the trim gives
    # that source a flat top about 70 ps longer and both pins 200 ps again. The
    # stand-in's step in current is placed within one time step on these slow
    # edges, up to 2 ps of 52 uA, so the charge is judged within 0.1 fC, where
    # the untrimmed pulse would read about -3.4 fC.
    block = decks.stand_in(52, 48).replace("Rref IREF VSS 100k", f"Rref IREF VSS 100k\nCload {loaded} VSS 30f")
    names = TRAN + ["up_top_ps", "dn_top_ps"]
    found = decks.run_stand_in(tmp_path, "tran", block, names, ".param vout=0.9\n")
    assert found[f"{loaded.lower()}_top_ps"] - found[f"{other.lower()}_top_ps"] > 50.0
    assert found["net_charge_fc"] == pytest.approx(4e-6 * 200e-12 * 1e15, abs=0.1)


@pytest.mark.parametrize("i_up, ratio", [(50, 0.95), (50, 1.05), (57.5, 0.95), (57.5, 1.05)])
def test_tran_settling_just_inside_and_past_its_bound(tmp_path, i_up, ratio):
    # a current into OUT that grows linearly, k A/s, moves the mean charge of the
    # last 20 cycles from the 20 before by k (32 ns)^2 / 20, the settling figure
    # d ps at the mean current, and adds k 176.1 ns 1.6 ns a cycle, 5.503 d ps.
    # Equal currents read about 1.1 ps, where the bound is 0.2 ps; 57.5 and
    # 50 uA read about 31.4 ps, where it is 2% of the figure, so d is found
    # from d = ratio 0.02 (27.907 ps + 5.503 d).
    current = (i_up + 50) / 2 * 1e-6
    static_ps = (i_up - 50) * 1e-6 * 200e-12 / current * 1e12
    added = 20 * 176.1e-9 * 1.6e-9 / 32e-9 ** 2
    drift = ratio * 0.2 if static_ps == 0 else ratio * 0.02 * static_ps / (1 - ratio * 0.02 * added)
    k = drift * 1e-12 * 20 * current / 32e-9 ** 2
    block = decks.stand_in(i_up, 50).replace(
        "Rref IREF VSS 100k", f"Rref IREF VSS 100k\nIdrift VSS OUT pwl(0 0 200n {k * 200e-9:.6e})")
    if ratio < 1:
        found = decks.run_stand_in(tmp_path, "tran", block, TRAN + ["settle_ps"], ".param vout=0.9\n")
        assert found["settle_ps"] == pytest.approx(drift, rel=0.02)
        assert found["timing_error_ps"] == pytest.approx(static_ps + added * drift, rel=0.02)
    else:
        with pytest.raises(spice.SpiceError, match="has not settled"):
            decks.run_stand_in(tmp_path, "tran", block, TRAN, ".param vout=0.9\n")


def test_tran_with_a_pin_that_never_rises_fails(tmp_path):
    block = decks.stand_in(50, 50).replace("Rref IREF VSS 100k", "Rref IREF VSS 100k\nRshort UP VSS 10")
    with pytest.raises(spice.SpiceError):
        decks.run_stand_in(tmp_path, "tran", block, TRAN, ".param vout=0.9\n")


SKEW = ("skew", "skew_step")


@pytest.mark.parametrize("bench", SKEW)
@pytest.mark.parametrize("up_level, dn_level, sign", [(1.2, 0.9, -1), (0.9, 1.2, 1)])
def test_skew_reads_a_shortened_pulse_both_orders(tmp_path, bench, up_level, dn_level, sign):
    # a threshold 0.3 V above the 50% point shortens a pulse of 30 ps edges by
    # 2 x 30 ps x 0.3 / 1.8 = 10 ps
    block = decks.stand_in(50, 50).replace("v(up) > 0.9 ?", f"v(up) > {up_level} ?").replace(
        "v(dn) > 0.9 ?", f"v(dn) > {dn_level} ?")
    names = [f"{bench}_error_ps", f"{bench}_charge_fc"]
    found = decks.run_stand_in(tmp_path, bench, block, names, ".param vout=0.9\n")
    # the behavioural threshold is crossed within one 2 ps time step
    assert found[names[0]] == pytest.approx(10.0, abs=1.0)
    assert found[names[1]] == pytest.approx(sign * 0.5, abs=0.05)


def _proportional(i_up, i_dn, extra_ua=0.0):
    """The stand-in with currents in proportion to UP and DN, so that a pulse of
    linear edges gives exactly its width at the 50% points, and extra_ua into OUT
    from 1 ns on, which the held operating points never see."""
    threshold = f"Bout VSS OUT i = {{(v(up) > 0.9 ? {i_up}e-6 : 0) - (v(dn) > 0.9 ? {i_dn}e-6 : 0)}}"
    return decks.stand_in(i_up, i_dn).replace(threshold, (
        f"Bout VSS OUT i = {{({i_up}e-6 * v(up) - {i_dn}e-6 * v(dn)) / 1.8}}\n"
        f"Iextra VSS OUT pwl(0 0 1n {extra_ua}u)"))


@pytest.mark.parametrize("bench", SKEW)
@pytest.mark.parametrize("extra_ua", [0.315625, -0.315625])
def test_skew_just_past_the_row_in_both_orders(tmp_path, bench, extra_ua):
    # 0.315625 uA over a 1.6 ns cycle is 0.505 fC, 10.1 ps of the 50 uA mean
    names = [f"{bench}_error_ps", f"{bench}_charge_fc"]
    found = decks.run_stand_in(tmp_path, bench, _proportional(52, 48, extra_ua), names, ".param vout=0.9\n")
    assert found[names[0]] == pytest.approx(10.1, abs=1e-3)
    assert found[names[0]] > 10.0
    assert found[names[1]] == pytest.approx(0.505 if extra_ua > 0 else -0.505, abs=1e-4)


@pytest.mark.parametrize("bench", SKEW)
def test_skew_without_its_current_fails(tmp_path, bench):
    block = decks.stand_in(50, 50).replace("Bout VSS OUT", "* Bout VSS OUT")
    with pytest.raises(spice.SpiceError):
        decks.run_stand_in(tmp_path, bench, block, [f"{bench}_error_ps"], ".param vout=0.9\n")


def test_skew_drain_holds_the_operating_point_only(tmp_path):
    # DUM on 1 kOhm: the first pass drains I_DN / 8 (48 uA: 6 uA), and the last
    # OUT's mean pumping current, (52 uA 400 ps - 48 uA 200 ps) / 1.6 ns = 7 uA,
    # which sets DUM at -7 mV in the pumping operating point and nothing once
    # released at the first edge
    block = _proportional(52, 48).replace("Bdum DUM VSS v = ", "Rdum DUM VSS 1k\n* ")
    edits = [("let i_up = $i_up", "meas tran dum_start find v(dum) at=0\nmeas tran dum_settled find v(dum) at=8.1n\n"
                                 "let i_up = $i_up")]
    found = decks.run_stand_in(tmp_path, "skew", block, ["dum_start", "dum_settled", "dum_drain_ua", "dum_first_ua"],
                               ".param vout=0.9\n", edits)
    assert found["dum_first_ua"] == pytest.approx(6.0, rel=1e-6)
    assert found["dum_drain_ua"] == pytest.approx(7.0, rel=1e-4)
    assert found["dum_start"] == pytest.approx(-7e-3, rel=1e-4)
    assert found["dum_settled"] == pytest.approx(0.0, abs=1e-12)


def _following(gain):
    """The proportional stand-in whose OUT takes, while pumping, gain times the
    step of the drain from 6 uA, as a buffer that has not settled would: the
    drain of the pumping operating point is held on a node of 1 MOhm and 1 F."""
    return _proportional(52, 48).replace("Bdum DUM VSS", (
        "Vsense DUM DUMX 0\nBmem VSS mem i = {-i(vsense)}\nRmem mem VSS 1meg\nCmem mem VSS 1\n"
        f"Bfollow VSS OUT i = {{(time > 0 ? 1 : 0) * {gain} * (v(mem) / 1e6 - 6e-6)}}\nBdum DUMX VSS"))


@pytest.mark.parametrize("gain", [0.5, -0.5])
def test_skew_drain_finds_the_steady_point_in_both_senses(tmp_path, gain):
    # OUT's mean current is 7 uA + gain (d - 6 uA), so the steady drain is
    # d = (7 - 6 gain) / (1 - gain): 8 uA and 6.667 uA
    found = decks.run_stand_in(tmp_path, "skew", _following(gain), ["dum_drain_ua", "dum_first_ua"],
                               ".param vout=0.9\n")
    assert found["dum_first_ua"] == pytest.approx(6.0, rel=1e-6)
    assert found["dum_drain_ua"] == pytest.approx((7.0 - 6.0 * gain) / (1 - gain), rel=1e-4)


def test_skew_drain_with_no_steady_point_fails(tmp_path):
    # OUT's mean current grows faster than the drain, so no drain is steady
    with pytest.raises(spice.SpiceError, match="no steady drain"):
        decks.run_stand_in(tmp_path, "skew", _following(1.5), ["skew_error_ps"], ".param vout=0.9\n")


def test_skew_drain_stays_out_of_the_held_currents_and_the_window(tmp_path):
    # DUM's current is copied into OUT: a drain left on in a held operating point
    # would move I_UP or I_DN by 7 uA, and one left on while pumping would add
    # 56 fC over the window, either far past 1 ps
    block = _proportional(52, 48).replace("Bdum DUM VSS", "Vsense DUM DUMX 0\nFcopy VSS OUT Vsense 1\nBdum DUMX VSS")
    found = decks.run_stand_in(tmp_path, "skew", block, ["skew_error_ps", "dum_drain_ua"], ".param vout=0.9\n")
    assert found["dum_drain_ua"] == pytest.approx(7.0, rel=1e-4)
    assert found["skew_error_ps"] < 1e-3


def test_skew_supply_reads_a_known_load(tmp_path):
    block = decks.stand_in(50, 50).replace("Rref IREF VSS 100k", "Rref IREF VSS 100k\nIload VDD VSS 145.01u")
    found = decks.run_stand_in(tmp_path, "skew", block, ["skew_supply_ua"], ".param vout=0.9\n")
    # the 5 uA of IREF comes from VDD too
    assert found["skew_supply_ua"] == pytest.approx(150.01, abs=1e-3)


@pytest.mark.parametrize("bench", PUMPING)
def test_tran_without_its_current_fails(tmp_path, bench):
    block = decks.stand_in(50, 50).replace("Bout VSS OUT", "* Bout VSS OUT")
    with pytest.raises(spice.SpiceError):
        decks.run_stand_in(tmp_path, bench, block, TRAN, ".param vout=0.9\n")


GATES = ["p_cross_v", "n_cross_v"]


@pytest.mark.parametrize("p_lead, p_trail", [(0.31, 0.1), (0.1, 0.31)])
def test_gates_take_the_higher_pmos_crossing_in_both_orders(tmp_path, p_lead, p_trail):
    found = decks.run_stand_in(tmp_path, "gates", decks.gates_stand_in(p_lead, p_trail, 1.7, 1.7), GATES, ".param vout=0.9\n")
    # 0.31 V is just past the row's 0.3 V; the stand-in's edges are 2 ps steps of 60 mV
    assert found["p_cross_v"] == pytest.approx(0.31, abs=0.03)
    assert found["p_cross_v"] > 0.3


@pytest.mark.parametrize("n_lead, n_trail", [(1.49, 1.7), (1.7, 1.49)])
def test_gates_take_the_lower_nmos_crossing_in_both_orders(tmp_path, n_lead, n_trail):
    found = decks.run_stand_in(tmp_path, "gates", decks.gates_stand_in(0.1, 0.1, n_lead, n_trail), GATES, ".param vout=0.9\n")
    assert found["n_cross_v"] == pytest.approx(1.49, abs=0.03)
    assert found["n_cross_v"] < 1.5


@pytest.mark.parametrize("late_ps", [235, 400])
@pytest.mark.parametrize("levels", [(0.31, 0.1, 1.49, 1.7), (0.1, 0.31, 1.7, 1.49)])
def test_gates_follow_slow_drivers(tmp_path, late_ps, levels):
    # the leading crossings lie past 15.15 ns, as from slow drivers. Each split
    # sits halfway between the copy's edges at VDD/2, 115 ps into its pulse.
    block = decks.gates_stand_in(*levels, late_ps=late_ps)
    found = decks.run_stand_in(tmp_path, "gates", block, GATES + ["p_split", "n_split"], ".param vout=0.9\n")
    assert found["p_cross_v"] == pytest.approx(0.31, abs=0.03)
    assert found["p_cross_v"] > 0.3
    assert found["n_cross_v"] == pytest.approx(1.49, abs=0.03)
    assert found["n_cross_v"] < 1.5
    for split in ("p_split", "n_split"):
        assert found[split] == pytest.approx((14.9e3 + late_ps + 115) * 1e-12, abs=1e-12)


@pytest.mark.parametrize("old, new, p_cross, n_cross", [(" : 1.8}", " : 0.9}", 1.8, 1.7),
                                                       (" : 0}", " : 0.9}", 0.1, 0.0)], ids=["upd", "dnb"])
def test_gates_of_a_pair_off_its_rails_read_the_far_rail(tmp_path, old, new, p_cross, n_cross):
    # one pair's opening gate stays at mid-rail while the copy is high, so that
    # pair reads its far rail and the other its own crossing
    block = decks.gates_stand_in(0.1, 0.1, 1.7, 1.7)
    assert block.count(old) == 1
    found = decks.run_stand_in(tmp_path, "gates", block.replace(old, new), GATES, ".param vout=0.9\n")
    assert found["p_cross_v"] == pytest.approx(p_cross, abs=0.05)
    assert found["n_cross_v"] == pytest.approx(n_cross, abs=0.05)


@pytest.mark.parametrize("old, new", [
    ("Bupb UPB VSS v = {1.8 - v(late)}", "Bupb UPB VSS v = {1.8}"),
    ("Bdnd DND VSS v = {v(late)}", "Bdnd DND VSS v = {0}"),
    ("Bupb UPB VSS v = {1.8 - v(late)}", "Bupb UPB VSS v = {time > 15e-9 ? 0 : 1.8 - v(late)}"),
    ("Bdnd DND VSS v = {v(late)}", "Bdnd DND VSS v = {time > 15e-9 ? 1.8 : v(late)}"),
], ids=["upb_high", "dnd_low", "upb_stays_low", "dnd_stays_high"])
def test_gates_with_a_gate_that_misses_half_vdd_fail(tmp_path, old, new):
    # stuck at a rail, or stuck after its first crossing in the last measured cycle
    block = decks.gates_stand_in(0.1, 0.1, 1.7, 1.7)
    assert old in block
    with pytest.raises(spice.SpiceError):
        decks.run_stand_in(tmp_path, "gates", block.replace(old, new), GATES, ".param vout=0.9\n")
    output = (tmp_path / "gates.out").read_text()
    assert "gates found no VDD/2 crossing" in output
    assert not re.search(r"^\s*[pn]_cross_v\s*=", output, re.MULTILINE)


def test_gates_without_the_gate_nets_fail(tmp_path):
    block = decks.gates_stand_in(0.1, 0.1, 1.7, 1.7).replace("Bdnb DNB", "Bdnb DNX")
    with pytest.raises(spice.SpiceError):
        decks.run_stand_in(tmp_path, "gates", block, GATES, ".param vout=0.9\n")


# ----------------------------------------------------------------------
# Pumping benches on the schematic at tt: the short form, the supply by
# hand and the timing against a known charge
# ----------------------------------------------------------------------

def _schematic_bench(tmp_path, bench, table, names, edits=(), process="tt", temp=27, vout=0.9):
    return decks.run_schematic(tmp_path, bench, netlist.build(table).netlist(), names, edits, process, temp, vout)


def test_short_form_against_forty_cycles(tmp_path, table):
    # one run of 40 cycles: the deck's own window (cycles 6 to 10) against cycles 36 to 40
    found = _schematic_bench(tmp_path, "tran_ideal", table, ["timing_error_ps", "late_error_ps"], [
        ("tran 1p 16.2n 0 2p", "tran 1p 64.2n 0 2p"),
        ("let net_charge_fc", "meas tran late integ vout#branch from=56.1n to=64.1n\n"
                              "let late_error_ps = abs(late / 5) / current * 1e12\nprint late_error_ps\n"
                              "let net_charge_fc")])
    assert found["timing_error_ps"] == pytest.approx(found["late_error_ps"], abs=0.5)


def test_supply_against_a_hand_sum(tmp_path, table, data):
    # the idle operating point's supply current, which holds every static branch,
    # plus the drivers' measured charge per cycle at tt
    static = _idle_supply(tmp_path / "op", table)
    drivers = table["drivers"]["supply_ua_by_corner"]["tt"]
    hand = static + drivers["p"] + drivers["n"]
    found = _schematic_bench(tmp_path / "tran", "tran_ideal", table, ["supply_ua"])
    assert found["supply_ua"] == pytest.approx(hand, rel=0.10)


@pytest.mark.parametrize("up_high, dn_high", [("210p", "170p"), ("170p", "210p")])
def test_timing_against_a_known_charge(tmp_path, table, up_high, dn_high):
    # pulses of 240 and 200 ps at the 50% points: 40 ps of the longer current, less
    # the few picoseconds that the equal-pulse row allows
    found = _schematic_bench(tmp_path, "tran_ideal", table, ["net_charge_fc", "timing_error_ps", "i_up_ua", "i_dn_ua"], [
        ("Vup   up   uph pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)", f"Vup   up   uph pulse(0 {{vdd}} 0.5n 30p 30p {up_high} 1.6n)"),
        ("Vdn   dn   dnh pulse(0 {vdd} 0.5n 30p 30p 170p 1.6n)", f"Vdn   dn   dnh pulse(0 {{vdd}} 0.5n 30p 30p {dn_high} 1.6n)")])
    up_width = 240e-12 if up_high == "210p" else 200e-12
    dn_width = 240e-12 if dn_high == "210p" else 200e-12
    hand = (found["i_up_ua"] * up_width - found["i_dn_ua"] * dn_width) * 1e-6 * 1e15
    assert abs(hand) == pytest.approx(2.0, rel=0.05)
    assert found["net_charge_fc"] == pytest.approx(hand, abs=0.4)
    mean = (found["i_up_ua"] + found["i_dn_ua"]) / 2 * 1e-6
    assert found["timing_error_ps"] == pytest.approx(abs(found["net_charge_fc"]) * 1e-15 / mean * 1e12, rel=1e-3)


def test_cell_driven_timing_against_a_known_charge(tmp_path, table):
    # the UP pin trimmed to 240 ps and DN to 200 ps: 40 ps of I_UP into OUT, less
    # the few picoseconds that the equal-pulse row allows
    found = _schematic_bench(tmp_path, "tran", table, ["net_charge_fc", "i_up_ua", "i_dn_ua", "settle_ps"], [
        ("let up_miss = up_width - 200e-12", "let up_miss = up_width - 240e-12")])
    hand = (found["i_up_ua"] * 240e-12 - found["i_dn_ua"] * 200e-12) * 1e-6 * 1e15
    assert hand == pytest.approx(2.0, rel=0.05)
    assert found["net_charge_fc"] == pytest.approx(hand, abs=0.4)
    assert found["settle_ps"] <= 0.2


# ----------------------------------------------------------------------
# Steady skew on the schematic at sf_cold, against a long run
# ----------------------------------------------------------------------

# the skew_step deck, which has no DUM drain, with 150 cycles to settle and 5 measured
LONG_SKEW = [
    ("tran 1p 16.2n 0 2p", "tran 1p 248.2n 0 2p"),
    ("if last lt 16.2n or last lt 16.1n", "if last lt 248.2n or last lt 248.1n"),
    ("meas tran charge integ vout#branch from=8.1n to=16.1n", "meas tran charge integ vout#branch from=240.1n to=248.1n"),
]


def test_steady_skew_against_150_cycles_at_sf_cold(tmp_path, table):
    runs = {"steady": ("skew", "skew_error_ps", []), "long": ("skew_step", "skew_step_error_ps", LONG_SKEW)}

    def one(kind):
        bench, figure, edits = runs[kind]
        return kind, _schematic_bench(tmp_path / kind, bench, table, [figure], edits, "sf", -40, 0.45)[figure]

    with ThreadPoolExecutor(2) as pool:
        found = dict(pool.map(one, runs))
    print(f"skew_error_ps at sf_cold, 0.45 V: {found['steady']:.3f} (steady form), {found['long']:.3f} (150 cycles)")
    assert found["steady"] == pytest.approx(found["long"], abs=0.5)


# ----------------------------------------------------------------------
# Timing error by term: the split of four runs, on made-up figures
# ----------------------------------------------------------------------

def _runs(full=-0.30, held=-0.20, offset=0.10, half=-0.15, i_up=50.5, i_dn=49.5, dum=-1.0):
    """Four runs of one voltage: net charge per cycle (fC), the held currents
    (uA, halved in the half run) and the signed DUM offset (mV)."""
    def run(charge, scale=1.0):
        return {"net_charge_fc": charge, "i_up_ua": i_up * scale, "i_dn_ua": i_dn * scale, "dum_signed_mv": dum}
    return {"full": run(full), "held": run(held), "offset": run(offset), "half": run(half, 0.5)}


def test_terms_by_hand():
    found = terms.split(_runs())
    # static: 1 uA for 200 ps is 0.2 fC; held - static is -0.4 fC at 50 uA and
    # -0.25 fC at 25 uA, so dw is -0.006 fC/uA and the residue -0.1 fC
    # sharing: (0.10 + 0.20) / 5 mV is 60 fF, times -1 mV is -0.06 fC
    fc = {"static": 0.2, "drivers": -0.3, "residue": -0.1, "sharing": -0.06, "transient": -0.04}
    for term, charge in fc.items():
        assert found["terms_ps"][term] == pytest.approx(charge / 50.0 * 1000.0, abs=1e-9), term
    assert found["per_volt_ff"] == pytest.approx(60.0)
    assert sum(found["terms_ps"].values()) == pytest.approx(found["full_ps"])
    assert found["full_ps"] == pytest.approx(-6.0)


@pytest.mark.parametrize("i_up, i_dn", [(50.5, 49.5), (49.5, 50.5)])
def test_static_term_keeps_its_sign_in_both_orders(i_up, i_dn):
    found = terms.split(_runs(i_up=i_up, i_dn=i_dn))
    assert found["terms_ps"]["static"] == pytest.approx((i_up - i_dn) * 200.0 / 50.0)


@pytest.mark.parametrize("dum", [2.0, -2.0])
def test_sharing_term_follows_the_dum_offset_in_both_orders(dum):
    found = terms.split(_runs(dum=dum))
    # 60 fF times 2 mV is 0.12 fC, 2.4 ps at 50 uA
    assert found["terms_ps"]["sharing"] == pytest.approx(2.4 if dum > 0 else -2.4)


def test_terms_without_a_run_or_a_figure_fail():
    runs = _runs()
    del runs["half"]
    with pytest.raises(terms.TermsError, match="no half run"):
        terms.split(runs)
    runs = _runs()
    del runs["offset"]["dum_signed_mv"]
    with pytest.raises(terms.TermsError, match="offset run printed no dum_signed_mv"):
        terms.split(runs)


def test_terms_without_a_smaller_current_fail():
    runs = _runs()
    runs["half"]["i_up_ua"], runs["half"]["i_dn_ua"] = 50.5, 49.5
    with pytest.raises(terms.TermsError, match="not well below"):
        terms.split(runs)


def test_terms_deck_without_its_line_fails():
    with pytest.raises(terms.TermsError, match="has no line"):
        terms.deck("tt", 27, 0.9, [("no such line", "x")], "")


def test_terms_of_an_unknown_corner_fail(tmp_path, table):
    with pytest.raises(terms.TermsError, match="no corner 'nokit_hot'"):
        terms.study("nokit_hot", table, tmp_path)


def test_static_term_against_the_dc_bench(tmp_path, table):
    # the held currents of the tran deck against the dc bench's signed mismatch at
    # tt and 0.9 V: 1% of mismatch is 2 ps of a 200 ps pulse
    full = _schematic_bench(tmp_path / "tran", "tran_ideal", table, ["i_up_ua", "i_dn_ua"])
    dc = _schematic_bench(tmp_path / "dc", "dc", table, ["mismatch_mid_pct"])
    static_ps = (full["i_up_ua"] - full["i_dn_ua"]) * 200.0 / ((full["i_up_ua"] + full["i_dn_ua"]) / 2)
    assert static_ps == pytest.approx(2.0 * dc["mismatch_mid_pct"], abs=0.05)
