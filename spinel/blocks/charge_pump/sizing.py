# ======================================================================
# sizing.py   charge pump sizes from targets and device data
# ======================================================================

import argparse
import hashlib
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spinel import spice, tech
from spinel.blocks.charge_pump import netlist
from spinel.primitives.matched import array_rows

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "charge_pump.limits.toml"
# device data is kept in the checkout's own build folder, whatever folder a build writes
DATA = ROOT / "build" / "charge_pump"

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------

VDD = 1.8
CURRENT_UA = 50.0
IREF_UA = 5.0
OUT_LOW = 0.45
OUT_HIGH = 1.35
# every mirror finger carries this current at the reference's density
FINGER_UA = 2.5
# the PMOS reference's finger counts tried (with its NMOS feed): its devices set
# most of the Monte Carlo spread and every finger costs FINGER_UA of the supply
# row; the matched arrays centre a stacked device only over an even count
REFERENCE_FINGERS = (4, 6)
# each cascode generator's feed: one finger would be a lone stack, which the
# arrays cannot centre, so each feed has two and its generator twice the width
GENERATOR_FEED_FINGERS = 2
# finding 5.2 of the design review: the schematic's supply leaves this much of the
# row for the extracted drivers' wiring
WIRING_MARGIN_UA = 10.0
# the static mismatch costs 2 ps per 1% of a 200 ps pulse, so 1.5% is the design target
MISMATCH_TARGET_PCT = 1.5
# 8 um PMOS switches drop 50.5 mV at sf_cold and take a fifth less gate charge than
# 10 um, which the drivers' share of the supply row needs
SWITCH_DROP_MV = 52.0
# BSIM's vdsat in moderate inversion; the mismatch row judges the rest
SATURATION_MARGIN_V = 0.03
SUPPLY_LIMIT_UA = 150.0
# the pump's pulse rate and the pulse width of the specification's timing row
FREQUENCY_HZ = 625e6
PULSE_S = 200e-12

# ----------------------------------------------------------------------
# Choices that the measured data must bear out
# ----------------------------------------------------------------------

MIRROR_L = 1.0
# finger widths: larger fingers lower the Monte Carlo spread and cost area
FINGER_W = {"n": 4.0, "p": 8.0}
GENERATOR_L = (2.5, 3.0, 4.0, 5.0, 6.0)
# each finger of a cascode generator runs at one finger current, at the mirrors' density
GENERATOR_W = {"n": 1.5, "p": 3.0}
SWITCH_L = 0.15
# one 8 um finger of L = 0.15 um is about 2.6 kOhm of poly, which C-only extraction
# leaves out, so every switch finger is kept at 4 um or less
SWITCH_FINGER_MAX = 4.0
SWITCH_W = {"p": (6.0, 8.0, 10.0), "n": (2.0, 4.0, 6.0)}

# buffer: bias shared with the pump's mirrors, input pairs in lvt
BUFFER = {
    "tail_ua": 1.25,
    "fold_ua": 2.5,
    "control_ua": 1.25,
    # folding sources at the mirrors' density, twice as long for a quarter of their spread
    "fold": {"w_p": 8.0, "w_n": 4.0, "l": 2.0, "nf": 2},
    "pair_n": {"device": "nfet_01v8_lvt", "w": 10.0, "l": 1.0, "nf": 2},
    "pair_p": {"device": "pfet_01v8_lvt", "w": 10.0, "l": 1.0, "nf": 4},
    "output_p": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 1.0, "nf": 3},
    "output_n": {"device": "nfet_01v8", "w": 2.5, "l": 0.5, "nf": 4},
    "control_p": {"device": "pfet_01v8_lvt", "w": 4.0, "l": 0.5, "nf": 1},
    "control_n": {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "nf": 1},
    "miller_side": 14.0,
    "load_ff": 1000.0,
}
# Pelgrom threshold coefficients per device (mV um), from the kit's model cards
PELGROM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856, "nfet_01v8_lvt": 5.456, "pfet_01v8_lvt": 13.89}
# switch drivers: per input an inverter and a second inverter to the true level A, a
# pass gate and a second inverter to the complement B, and one inverter from A or B
# to each switch gate. The second inverters' long device (falling edges late on the
# UP side, rising edges late on the DN side) makes each pair's gates cross low (PMOS)
# or high (NMOS). In scratch sweeps of the eleven corners at 0.45, 0.9 and 1.35 V,
# NAND-latch drivers met the timing row only with 0.52 um NMOS stacks in the DN
# latch, and with 1 fF more on each latch net they lost up to 64 ps of the UP pulse
# at ss_hot. The DN side's long PMOS is 0.2 um: at 0.3 um its pair overlapped for
# about 100 ps with the gates crossing near 1.78 V, and that conduction between OUT
# and DUM took the steady skew row to 13.9 ps at sf_cold, 0.45 V (7.1 ps at 0.2 um,
# while 0.15 um takes the crossing under 1.5 V at ff_hot).
DRIVERS = {
    "l": 0.15,
    "inverter": {"n": 0.42, "p": 0.84},
    "pass_gate": {"n": 0.42, "p": 0.42},
    "up_second": {"n": 0.42, "p": 1.28, "l_n": 0.32},
    "dn_second": {"n": 0.64, "p": 0.42, "l_p": 0.2},
    "up_final": {"n": 0.84, "p": 1.28},
    "dn_final": {"n": 0.42, "p": 1.0},
}
# start-up: a diode from IREF's node into NCAS. While the bias loop is dead, NCAS
# sits near 0.13 V and IREF's source pulls its node towards VDD, so the diode
# carries IREF into the NCAS generator until the cascodes conduct. Once started,
# NCAS stands above IREF's node (the generator is longer than the reference) and
# the diode is off with no gate drive. The sizing code refuses a generator that
# leaves NCAS less than STARTUP_MARGIN_V above IREF's node at any corner.
STARTUP = {"device": "nfet_01v8", "w": 1.0, "l": 1.0, "nf": 1}
STARTUP_MARGIN_V = 0.1
# the output stage's quiescent current, set by the class-AB control's loop: 9.1 uA at
# tt in an operating point of the schematic (7.9 uA at ss_cold, 10.1 uA at ff_hot)
QUIESCENT_UA = 9.0

MODEL = "sky130_fd_pr__{}"


def corners(limits=LIMITS):
    """(name, process, temp) of every corner of the locked specification."""
    with open(limits, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise ValueError(f"{limits}: no corner")
    return [(corner["name"], corner["process"], corner["temp"]) for corner in found]


# ----------------------------------------------------------------------
# Device data: one deck a corner
# ----------------------------------------------------------------------

def _line(name, d, g, s, b, device, w, l, m=1):
    return f"X{name} {d} {g} {s} {b} {MODEL.format(device)} w={w:g} l={l:g} nf=1 m={m} mult={m}\n"


def _probe(name, device):
    return f"@m.x{name}.m{MODEL.format(device)}"


def data_deck(process, temp):
    n, p = FINGER_W["n"], FINGER_W["p"]
    deck = f"* charge pump device data at {process}, {temp} C\n.lib {spice.model_library()} {process}\n.temp {temp}\n"
    deck += f"Vdd vdd 0 {VDD}\n"
    prints = []

    # unit fingers as diodes at the finger current
    deck += f"Iun vdd gun {FINGER_UA}u\n" + _line("un", "gun", "gun", 0, 0, "nfet_01v8", n, MIRROR_L)
    deck += f"Iup gup 0 {FINGER_UA}u\n" + _line("up", "gup", "gup", "vdd", "vdd", "pfet_01v8", p, MIRROR_L)
    for unit, device in (("un", "nfet_01v8"), ("up", "pfet_01v8")):
        prints += [f"{unit}_vgs=abs(v(g{unit})-{0 if unit == 'un' else 'v(vdd)'})",
                   f"{unit}_vdsat={_probe(unit, device)}[vdsat]",
                   f"{unit}_gmid={_probe(unit, device)}[gm]/{FINGER_UA}e-6"]

    # wide-swing stacks: a source finger under its cascode, the cascode gate from
    # a generator diode at two finger currents
    for i, length in enumerate(GENERATOR_L):
        deck += (f"Ign{i} vdd cn{i} {FINGER_UA}u\n" + _line(f"gn{i}", f"cn{i}", f"cn{i}", 0, 0, "nfet_01v8",
                 GENERATOR_W["n"], length)
                 + f"Isn{i} vdd tn{i} {FINGER_UA}u\n" + _line(f"cn{i}c", f"tn{i}", f"cn{i}", f"sn{i}", 0,
                 "nfet_01v8", n, MIRROR_L) + _line(f"sn{i}", f"sn{i}", f"tn{i}", 0, 0, "nfet_01v8", n, MIRROR_L))
        deck += (f"Igp{i} cp{i} 0 {FINGER_UA}u\n" + _line(f"gp{i}", f"cp{i}", f"cp{i}", "vdd", "vdd",
                 "pfet_01v8", GENERATOR_W["p"], length)
                 + f"Isp{i} tp{i} 0 {FINGER_UA}u\n" + _line(f"cp{i}c", f"tp{i}", f"cp{i}", f"sp{i}", "vdd",
                 "pfet_01v8", p, MIRROR_L) + _line(f"sp{i}", f"sp{i}", f"tp{i}", "vdd", "vdd", "pfet_01v8", p,
                 MIRROR_L))
        prints += [f"gen_n{i}_gate=v(cn{i})", f"gen_n{i}_vds=v(sn{i})", f"gen_n{i}_vdsat={_probe(f'sn{i}', 'nfet_01v8')}[vdsat]",
                   f"gen_n{i}_cas=v(tn{i})-v(sn{i})", f"gen_n{i}_casat={_probe(f'cn{i}c', 'nfet_01v8')}[vdsat]",
                   f"gen_p{i}_vds=v(vdd)-v(sp{i})", f"gen_p{i}_vdsat=abs({_probe(f'sp{i}', 'pfet_01v8')}[vdsat])",
                   f"gen_p{i}_cas=v(sp{i})-v(tp{i})",
                   f"gen_p{i}_casat=abs({_probe(f'cp{i}c', 'pfet_01v8')}[vdsat])"]

    # switches at the range ends, the PMOS body at VDD
    for w in SWITCH_W["p"]:
        fingers = math.ceil(w / SWITCH_FINGER_MAX)
        tag = f"swp{w:g}"
        deck += (f"I{tag} vdd x{tag} {CURRENT_UA}u\nV{tag} o{tag} 0 {OUT_HIGH}\n"
                 + _line(tag, f"o{tag}", 0, f"x{tag}", "vdd", "pfet_01v8", tech.snap_up(w / fingers), SWITCH_L,
                         fingers))
        prints.append(f"{tag}_mv=(v(x{tag})-{OUT_HIGH})*1000")
    for w in SWITCH_W["n"]:
        fingers = math.ceil(w / SWITCH_FINGER_MAX)
        tag = f"swn{w:g}"
        deck += (f"I{tag} y{tag} 0 {CURRENT_UA}u\nV{tag} o{tag} 0 {OUT_LOW}\n"
                 + _line(tag, f"o{tag}", "vdd", f"y{tag}", 0, "nfet_01v8", tech.snap_up(w / fingers), SWITCH_L,
                         fingers))
        prints.append(f"{tag}_mv=({OUT_LOW}-v(y{tag}))*1000")

    # gate charge of each switch candidate from off to on, the PMOS at the top of
    # the range and the NMOS at the bottom, where each holds the most channel charge
    for side in ("p", "n"):
        for w in SWITCH_W[side]:
            fingers = math.ceil(w / SWITCH_FINGER_MAX)
            finger = tech.snap_up(w / fingers)
            device = f"{side}fet_01v8"
            if side == "p":
                source, drain, body, states = OUT_HIGH + 0.04, OUT_HIGH, "vdd", (("on", 0), ("off", VDD))
            else:
                source, drain, body, states = OUT_LOW - 0.04, OUT_LOW, 0, (("on", VDD), ("off", 0))
            tag = f"q{side}{w:g}"
            deck += f"V{tag}s s{tag} 0 {source}\nV{tag}d d{tag} 0 {drain}\n"
            for state, level in states:
                deck += f"V{tag}{state} g{tag}{state} 0 {level}\n" + _line(f"{tag}{state}", f"d{tag}", f"g{tag}{state}",
                                                                          f"s{tag}", body, device, finger, SWITCH_L,
                                                                          fingers)
            prints.append(f"{tag}_fc=abs({_probe(tag + 'on', device)}[qg]-{_probe(tag + 'off', device)}[qg])*1e15")

    # buffer input pairs at half their tail current: the input range of each
    half = BUFFER["tail_ua"] / 2
    pair_n, pair_p = BUFFER["pair_n"], BUFFER["pair_p"]
    deck += (f"Ibn vdd gbn {half}u\n" + _line("bn", "gbn", "gbn", 0, 0, pair_n["device"], pair_n["w"],
             pair_n["l"], pair_n["nf"]))
    deck += (f"Ibp gbp 0 {half}u\n" + _line("bp", "gbp", "gbp", "vdd", "vdd", pair_p["device"], pair_p["w"],
             pair_p["l"], pair_p["nf"]))
    prints += ["pair_n_vgs=v(gbn)", "pair_p_vsg=v(vdd)-v(gbp)",
               f"pair_n_gmid={_probe('bn', pair_n['device'])}[gm]/{half}e-6",
               f"pair_p_gmid={_probe('bp', pair_p['device'])}[gm]/{half}e-6"]

    deck += ".control\nop\n"
    for item in prints:
        name, expression = item.split("=", 1)
        deck += f"let {name} = {expression}\nprint {name}\n"
    deck += ".endc\n.end\n"
    names = [item.split("=", 1)[0] for item in prints]
    return deck, names


def drivers_deck(process, temp):
    """Supply charge of each side's drivers into each switch candidate, pumping at the
    specification's rate, with X, Y, OUT and DUM held where the gates hold most charge."""
    period = 1 / FREQUENCY_HZ
    high = PULSE_S - 30e-12
    candidates = [(side, w, f"drive_{side}{w:g}") for side in ("p", "n") for w in SWITCH_W[side]]
    # every copy sits in one parent, which writes each device subcircuit once
    nets = [f"{kind}{tag}" for _, _, tag in candidates for kind in ("s", "n", "o")]
    copies = netlist.Block("driver_copies", ["VSS", "UP", "DN"] + nets)
    deck = f"* charge pump driver charge at {process}, {temp} C\n.lib {spice.model_library()} {process}\n.temp {temp}\n"
    deck += (f"Vup up 0 pulse(0 {VDD} 0.2n 30p 30p {high:.4g} {period:.4g})\n"
             f"Vdn dn 0 pulse(0 {VDD} 0.2n 30p 30p {high:.4g} {period:.4g})\n")
    measures, names = "", []
    for side, w, tag in candidates:
        source = "UP" if side == "p" else "DN"
        fingers = math.ceil(w / SWITCH_FINGER_MAX)
        finger = tech.snap_up(w / fingers)
        block = netlist.Block(tag, ["VDD", "VSS", source, "NODE", "OUT", "DUM"])
        netlist.driver_side(block, DRIVERS, source)
        if side == "p":
            block.device("SUP", "pfet_01v8", finger, SWITCH_L, fingers, "OUT", "UPB", "NODE", "VDD")
            block.device("SUPD", "pfet_01v8", finger, SWITCH_L, fingers, "DUM", "UPD", "NODE", "VDD")
            node, out = OUT_HIGH + 0.04, OUT_HIGH
        else:
            block.device("SDN", "nfet_01v8", finger, SWITCH_L, fingers, "OUT", "DND", "NODE", "VSS")
            block.device("SDND", "nfet_01v8", finger, SWITCH_L, fingers, "DUM", "DNB", "NODE", "VSS")
            node, out = OUT_LOW - 0.04, OUT_LOW
        copies.add(tag, block.cell, [f"s{tag}", "VSS", source, f"n{tag}", f"o{tag}", f"o{tag}"])
        deck += f"V{tag} s{tag} 0 {VDD}\nVn{tag} n{tag} 0 {node}\nVo{tag} o{tag} 0 {out}\n"
        measures += f"meas tran q{tag} integ v{tag}#branch from={0.2e-9 + period:.4g} to={0.2e-9 + 3 * period:.4g}\n"
        measures += f"let {tag}_ua = -q{tag} / 2 / {period:.6g} * 1e6\nprint {tag}_ua\n"
        names.append(f"{tag}_ua")
    deck += copies.cell.netlist() + f"Xcopies 0 up dn {' '.join(nets)} driver_copies\n"
    deck += f".control\ntran 1p {0.2e-9 + 3 * period + 0.05e-9:.4g} 0 2p\n{measures}.endc\n.end\n"
    return deck, names


def measure(folder, jobs=2):
    """Device data at every corner of the specification, from the kit's models."""
    folder = Path(folder)

    def one(corner):
        name, process, temp = corner
        deck, names = data_deck(process, temp)
        found = spice.values(spice.run(deck, folder / name, "data"), names)
        deck, names = drivers_deck(process, temp)
        found.update(spice.values(spice.run(deck, folder / name, "drivers"), names))
        return name, found

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, corners()))


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

def _fingers(current_ua):
    count = current_ua / FINGER_UA
    if abs(count - round(count)) > 1e-9:
        raise ValueError(f"{current_ua} uA is no whole number of {FINGER_UA} uA fingers")
    return int(round(count))


def _sigma_vth(device, w, l, m):
    """Threshold sigma in mV of a device of m fingers. Only nfet_01v8's model scales
    its mismatch term by the geometry factors of the corner shift."""
    if device == "nfet_01v8":
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
    else:
        factor = 1.0
    return PELGROM[device] * factor / math.sqrt(w * l * m)


def mirror_fingers(reference):
    """The finger count of every mirror device, the PMOS reference (and its NMOS
    feed) at reference fingers; refused by name where an array cannot centre it."""
    fingers = {
        "n_reference": _fingers(IREF_UA), "n_feed": reference, "n_sink": _fingers(CURRENT_UA),
        "n_generator_feed": GENERATOR_FEED_FINGERS,
        "p_reference": reference, "p_source": _fingers(CURRENT_UA),
        "p_generator_feed": GENERATOR_FEED_FINGERS,
    }
    for side, plan in netlist.ARRAYS.items():
        counts = {label: fingers[key] for label, key, _, _ in plan["devices"]}
        try:
            array_rows(counts, True, netlist.ARRAY_ROWS)
        except ValueError as error:
            named = ", ".join(f"{key} = {fingers[key]} ({label})" for label, key, _, _ in plan["devices"])
            raise ValueError(f"mirror fingers: the {side.upper()}MOS array cannot centre {named}: {error}") from None
    return fingers


def monte_carlo(typical, fingers):
    """The predicted spread of the UP/DN mismatch from the devices that the UP and
    DN chains do not share, at tt."""
    w_n, w_p = FINGER_W["n"], FINGER_W["p"]
    parts = {
        "n_feed": typical["un_gmid"] * _sigma_vth("nfet_01v8", w_n, MIRROR_L, fingers["n_feed"]),
        "n_sink": typical["un_gmid"] * _sigma_vth("nfet_01v8", w_n, MIRROR_L, fingers["n_sink"]),
        "p_reference": typical["up_gmid"] * _sigma_vth("pfet_01v8", w_p, MIRROR_L, fingers["p_reference"]),
        "p_source": typical["up_gmid"] * _sigma_vth("pfet_01v8", w_p, MIRROR_L, fingers["p_source"]),
    }
    # mV times 1/V gives per mille; as a percentage of the current
    parts = {key: value / 10 for key, value in parts.items()}
    sigma = math.sqrt(sum(value ** 2 for value in parts.values()))
    return {"sigma_pct_by_device": {k: round(v, 3) for k, v in parts.items()},
            "sigma_pct": round(sigma, 3), "three_sigma_pct": round(3 * sigma, 3),
            "area_um2": {key: round(FINGER_W[key[0]] * MIRROR_L * fingers[key], 2)
                         for key in ("n_feed", "n_sink", "p_reference", "p_source")}}


def branches(fingers, table):
    """Supply current by branch from VDD, IREF's 5 uA included."""
    return {
        "up_source": CURRENT_UA, "iref": IREF_UA, "p_reference": fingers["p_reference"] * FINGER_UA,
        "n_cascode_generator": fingers["p_generator_feed"] * FINGER_UA,
        "p_cascode_generator": fingers["n_generator_feed"] * FINGER_UA,
        "buffer": BUFFER["tail_ua"] + 2 * BUFFER["fold_ua"] + 2 * BUFFER["control_ua"] + QUIESCENT_UA,
        "drivers": table["drivers"]["budget_ua"],
        # the start-up diode draws from IREF's node, not from VDD, and only while dead
        "startup": 0.0,
    }


def size(data):
    """The sizing table: every W, L and finger count, with the budgets behind them."""
    if not data:
        raise ValueError("no device data")
    worst = lambda key, pick=max: pick(corner[key] for corner in data.values())
    table = {"targets": {"current_ua": CURRENT_UA, "iref_ua": IREF_UA, "finger_ua": FINGER_UA,
                         "out_low": OUT_LOW, "out_high": OUT_HIGH, "vdd": VDD}}

    # switches: the narrowest that drops at most the budget at the worst corner
    switch = {}
    for side in ("p", "n"):
        for w in SWITCH_W[side]:
            drop = worst(f"sw{side}{w:g}_mv")
            if drop <= SWITCH_DROP_MV:
                break
        else:
            raise ValueError(f"no {side} switch width drops at most {SWITCH_DROP_MV} mV")
        nf = math.ceil(w / SWITCH_FINGER_MAX)
        finger = tech.snap_up(w / nf)
        switch[side] = {"w": round(finger * nf, 4), "nf": nf, "finger_w": finger, "l": SWITCH_L,
                        "drop_mv": round(drop, 2), "key": f"sw{side}{w:g}_mv", "w_key": f"{w:g}"}
    table["switch"] = switch

    # generator length: the candidate with the most margin left in the worse of the
    # source's saturation and, at the range end, the output cascode's
    def room(side, corner):
        if side == "p":
            return VDD - OUT_HIGH - corner[switch["p"]["key"]] / 1000
        return OUT_LOW - corner[switch["n"]["key"]] / 1000

    def margin(side, i):
        return min(min(c[f"gen_{side}{i}_vds"] - c[f"gen_{side}{i}_vdsat"],
                       room(side, c) - c[f"gen_{side}{i}_vds"] - c[f"gen_{side}{i}_casat"]) for c in data.values())
    generator = {}
    for side in ("n", "p"):
        best = max(range(len(GENERATOR_L)), key=lambda i: margin(side, i))
        if margin(side, best) < SATURATION_MARGIN_V:
            raise ValueError(f"no generator length leaves {SATURATION_MARGIN_V} V of saturation margin on the "
                             f"{side} side (best {margin(side, best):.3f} V)")
        generator[side] = {"w": GENERATOR_W[side], "l": GENERATOR_L[best], "index": best,
                           "margin_v": round(margin(side, best), 4),
                           "vds": round(worst(f"gen_{side}{best}_vds", min), 4)}
    table["generator"] = generator

    # start-up diode: NCAS over IREF's node once started, the reference's unit
    # finger standing for IREF's node
    i = generator["n"]["index"]
    reverse = {name: corner[f"gen_n{i}_gate"] - corner["un_vgs"] for name, corner in data.items()}
    least = min(reverse, key=reverse.get)
    if reverse[least] < STARTUP_MARGIN_V:
        raise ValueError(f"start-up: NCAS stands only {reverse[least]:.3f} V above IREF's node at {least}, "
                         f"under {STARTUP_MARGIN_V} V, so the start-up diode would conduct once started")
    table["startup"] = {**STARTUP, "reverse_v": round(reverse[least], 4), "reverse_corner": least}

    # headroom at both range ends, every corner: source and cascode in saturation
    table["headroom"] = {}
    for name, corner in data.items():
        i = generator["p"]["index"]
        high = VDD - OUT_HIGH - corner[switch["p"]["key"]] / 1000 - corner[f"gen_p{i}_vds"]
        j = generator["n"]["index"]
        low = OUT_LOW - corner[switch["n"]["key"]] / 1000 - corner[f"gen_n{j}_vds"]
        table["headroom"][name] = {"p_cascode_vds": round(high, 4), "p_cascode_vdsat": round(
            corner[f"gen_p{i}_casat"], 4), "n_cascode_vds": round(low, 4),
            "n_cascode_vdsat": round(corner[f"gen_n{j}_casat"], 4)}

    typical = data.get("tt") or next(iter(data.values()))
    # buffer: input range of each pair and the offset budget
    buffer = json.loads(json.dumps(BUFFER))
    pair_n, pair_p = BUFFER["pair_n"], BUFFER["pair_p"]
    buffer["n_pair_lowest_in"] = round(worst("pair_n_vgs") + 0.1, 4)
    buffer["p_pair_highest_in"] = round(VDD - worst("pair_p_vsg") - 0.1, 4)
    if buffer["n_pair_lowest_in"] > OUT_HIGH or buffer["p_pair_highest_in"] < OUT_LOW:
        raise ValueError("the buffer's input pairs leave part of the output range uncovered")
    if buffer["p_pair_highest_in"] < buffer["n_pair_lowest_in"]:
        raise ValueError(f"dead band between {buffer['p_pair_highest_in']} and {buffer['n_pair_lowest_in']} V")
    pair_sigma = {side: math.sqrt(2) * _sigma_vth(pair["device"], pair["w"], pair["l"], pair["nf"])
                  for side, pair in (("n", pair_n), ("p", pair_p))}
    # the folding sources add their current error over the pairs' transconductance
    gm_in = {"n": typical["pair_n_gmid"] * BUFFER["tail_ua"] / 2, "p": typical["pair_p_gmid"] * BUFFER["tail_ua"] / 2}
    geometry = BUFFER["fold"]
    fold = {
        "p": math.sqrt(2) * typical["up_gmid"] * BUFFER["fold_ua"]
        * _sigma_vth("pfet_01v8", geometry["w_p"], geometry["l"], geometry["nf"]),
        "n": math.sqrt(2) * typical["un_gmid"] * BUFFER["fold_ua"]
        * _sigma_vth("nfet_01v8", geometry["w_n"], geometry["l"], geometry["nf"]),
    }
    # the Monte Carlo rows run at tt, so the pairs active at each point are taken there,
    # with a tail of 50 mV
    offset = {}
    for end, level in (("low", OUT_LOW), ("mid", (OUT_LOW + OUT_HIGH) / 2), ("high", OUT_HIGH)):
        active = [side for side, on in (("n", level >= typical["pair_n_vgs"] + 0.05),
                                         ("p", level <= VDD - typical["pair_p_vsg"] - 0.05)) if on]
        gm = sum(gm_in[side] for side in active)
        pairs = math.sqrt(sum((gm_in[side] * pair_sigma[side]) ** 2 for side in active)) / gm
        sources = math.sqrt(fold["p"] ** 2 + fold["n"] ** 2) / gm
        offset[end] = {"pairs": active, "pairs_mv": round(pairs, 3), "fold_mv": round(sources, 3),
                       "three_sigma_mv": round(3 * math.hypot(pairs, sources), 3)}
    buffer["offset_budget"] = offset

    # phase margin: the pairs' gm over both Miller capacitors, against the output pole
    # (both output devices at the quiescent current, on the DUM capacitor) and the
    # right-half-plane zero
    miller_ff = BUFFER["miller_side"] ** 2 * 2.0 + 0.19 * 4 * BUFFER["miller_side"]
    unity = sum(gm_in.values()) * 1e-6 / (2 * math.pi * 2 * miller_ff * 1e-15)
    gm_out = (typical["un_gmid"] + typical["up_gmid"]) * QUIESCENT_UA * 1e-6
    pole = gm_out / (2 * math.pi * (BUFFER["load_ff"] + 2 * miller_ff) * 1e-15)
    zero = gm_out / (2 * math.pi * 2 * miller_ff * 1e-15)
    buffer.update(miller_ff=round(miller_ff, 1), unity_mhz=round(unity / 1e6, 2),
                  output_pole_mhz=round(pole / 1e6, 2), zero_mhz=round(zero / 1e6, 2),
                  phase_margin_deg=round(90 - math.degrees(math.atan(unity / pole))
                                         - math.degrees(math.atan(unity / zero)), 1))
    table["buffer"] = buffer

    # drivers: the supply charge per cycle of each side into the chosen switches, at
    # the worst corner
    drive = {name: {side: round(corner[f"drive_{side}{switch[side]['w_key']}_ua"], 3) for side in ("p", "n")}
             for name, corner in data.items()}
    worst_drive = max(drive, key=lambda name: sum(drive[name].values()))
    table["drivers"] = json.loads(json.dumps(DRIVERS))
    table["drivers"].update(
        supply_ua_by_corner=drive, worst_corner=worst_drive,
        budget_ua=round(sum(drive[worst_drive].values()), 2),
        gate_charge_fc={side: round(worst(f"q{side}{switch[side]['w_key']}_fc"), 2) for side in ("p", "n")})

    # the reference: of the counts tried, the one of least predicted Monte Carlo
    # spread whose supply stays within the row
    tried, counts = {}, {}
    for count in REFERENCE_FINGERS:
        counts[count] = mirror_fingers(count)
        tried[count] = {"reference_ua": count * FINGER_UA,
                        "three_sigma_pct": monte_carlo(typical, counts[count])["three_sigma_pct"],
                        "supply_ua": round(sum(branches(counts[count], table).values()), 2)}
    fitting = [count for count in REFERENCE_FINGERS if tried[count]["supply_ua"] <= SUPPLY_LIMIT_UA]
    if not fitting:
        raise ValueError(f"supply budget: every reference count tried ({tried}) is over {SUPPLY_LIMIT_UA} uA")
    chosen = min(fitting, key=lambda count: tried[count]["three_sigma_pct"])
    fingers = counts[chosen]
    table["targets"]["reference_ua"] = chosen * FINGER_UA
    table["mirror"] = {"l": MIRROR_L, "w_n": FINGER_W["n"], "w_p": FINGER_W["p"], "fingers": fingers,
                       "reference_tried": {str(count): figures for count, figures in tried.items()}}
    table["monte_carlo"] = monte_carlo(typical, fingers)

    # supply current by branch, VDD and IREF
    parts = branches(fingers, table)
    total = round(sum(parts.values()), 2)
    table["supply_ua"] = {"branches": parts, "total": total, "limit": SUPPLY_LIMIT_UA,
                          "buffer_quiescent_output_ua": QUIESCENT_UA,
                          "wiring_margin_ua": round(SUPPLY_LIMIT_UA - total, 2),
                          "wiring_margin_wanted_ua": WIRING_MARGIN_UA}

    table["capacitor"] = {"unit": 15.65, "rows": 2, "columns": 3, "out_units": 4, "dum_units": 2}
    return table


def load_or_measure(out):
    """Device data from out, measured again only when the decks have changed."""
    out = Path(out)
    decks = "".join(data_deck(process, temp)[0] + drivers_deck(process, temp)[0] for _, process, temp in corners())
    digest = hashlib.sha256(decks.encode()).hexdigest()
    path = out / "device_data.json"
    if path.is_file():
        saved = json.loads(path.read_text())
        if saved.get("decks") == digest:
            return saved["corners"]
    data = measure(out / "device_data")
    out.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"decks": digest, "corners": data}, indent=1, sort_keys=True) + "\n")
    return data


def write_table(path):
    """Size from the checkout's device data and write the table to path."""
    table = size(load_or_measure(DATA))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.blocks.charge_pump.sizing")
    parser.add_argument("--out", default="build/charge_pump", help="output folder (default build/charge_pump)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    table = write_table(out / "sizing.json")
    print(f"sized the charge pump from device data at {len(table['headroom'])} corners into {out}/sizing.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
