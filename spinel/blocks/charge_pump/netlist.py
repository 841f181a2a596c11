# ======================================================================
# netlist.py   charge pump subcircuit from the sizing table
# ======================================================================

import argparse
import json
import sys
from pathlib import Path

from spinel.primitives import Cell, matched_array, matched_pair, mim_array, mosfet

PORTS = ["VDD", "VSS", "UP", "DN", "IREF", "OUT", "DUM"]
NAME = "charge_pump"
CORE_PORTS = ["VDD", "VSS", "UP", "DN", "X", "Y", "OUT", "DUM"]
BUFFER_PORTS = ["VDD", "VSS", "OUT", "DUM", "IREF", "PBIAS", "PCAS", "NCAS"]


class Block:
    """The charge pump's subcircuit, device by device, from the primitives."""

    def __init__(self, name=NAME, ports=PORTS):
        self.name = name
        self.cell = Cell(name, ports=ports)
        self.labels = set()
        self.drawn = {}

    def add(self, label, child, nets):
        if label in self.labels:
            raise ValueError(f"{self.name}: two instances are labelled {label}")
        self.labels.add(label)
        self.cell.connect(label, child, nets)

    def device(self, label, device, w, l, nf, drain, gate, source, body):
        # each size is drawn once and placed as often as the block needs it
        key = (device, w, l, nf)
        if key not in self.drawn:
            self.drawn[key] = mosfet(device, w, l, nf)
        self.add(label, self.drawn[key], [drain, gate, source, body])


# ----------------------------------------------------------------------
# The two matched arrays: sources on one gate line, each under its cascode
# ----------------------------------------------------------------------

# each device: label, finger count in the sizing table, node under the cascode, drain
ARRAYS = {
    # NR (IREF's wide-swing reference), NF (the feed of the PMOS reference), NS
    # (the DN sink) and NG (the feed of the PMOS cascode generator)
    "n": {"device": "nfet_01v8", "width": "w_n", "gate": "IREF", "cascode": "NCAS", "rail": "VSS",
          "devices": [("NR", "n_reference", "nr", "IREF"), ("NF", "n_feed", "nf", "PBIAS"),
                      ("NS", "n_sink", "ys", "Y"), ("NG", "n_generator_feed", "ng", "PCAS")]},
    # PR (the reference, a diode through its cascode), PS (the UP source) and PG
    # (the feed of the NMOS cascode generator)
    "p": {"device": "pfet_01v8", "width": "w_p", "gate": "PBIAS", "cascode": "PCAS", "rail": "VDD",
          "devices": [("PR", "p_reference", "pr", "PBIAS"), ("PS", "p_source", "xs", "X"),
                      ("PG", "p_generator_feed", "pg", "NCAS")]},
}
ARRAY_ROWS = 2


def array(table, side, name=None):
    """The NMOS (n) or PMOS (p) sources on one gate line, each under its cascode,
    at the sizing table's finger counts; the body is the port B."""
    plan, mirror = ARRAYS[side], table["mirror"]
    devices = {label: (mirror["fingers"][count], plan["gate"], node, drain)
               for label, count, node, drain in plan["devices"]}
    return matched_array(plan["device"], mirror[plan["width"]], mirror["l"], devices, plan["rail"],
                         cascode=plan["cascode"], rows=ARRAY_ROWS, name=name or f"cp_array_{side}_core")


def build(table):
    block = Block()
    mirror, generator = table["mirror"], table["generator"]
    fingers = mirror["fingers"]
    l, w_n, w_p = mirror["l"], mirror["w_n"], mirror["w_p"]

    # both arrays as the subcircuits that matched_array writes, dummies included,
    # each body on its rail (the NMOS substrate on VSS, the PMOS n-well on VDD)
    for side in ARRAYS:
        cell = array(table, side)
        rail = ARRAYS[side]["rail"]
        block.add(f"{side.upper()}A", cell, [rail if port == "B" else port for port in cell.port_order])

    # cascode gate generators: long diodes, a finger for each finger of their feed,
    # so that each runs at the density of the sizing table's generator
    block.device("NGEN", "nfet_01v8", generator["n"]["w"], generator["n"]["l"], fingers["p_generator_feed"],
                 "NCAS", "NCAS", "VSS", "VSS")
    block.device("PGEN", "pfet_01v8", generator["p"]["w"], generator["p"]["l"], fingers["n_generator_feed"],
                 "PCAS", "PCAS", "VDD", "VDD")

    # the steering core and the DUM buffer as subcircuits of their own, which their
    # layouts are compared with
    block.add("CORE", core(table).cell, CORE_PORTS)
    block.add("BUF", buffer(table).cell, BUFFER_PORTS)

    # loop capacitor on OUT and the DUM capacitor, one bottom plate on VSS
    cap = table["capacitor"]
    columns_out = cap["out_units"] // cap["rows"]
    nets = [["OUT"] * columns_out + ["DUM"] * (cap["columns"] - columns_out) for _ in range(cap["rows"])]
    block.add("CLOOP", mim_array(cap["unit"], cap["unit"], cap["rows"], cap["columns"], nets=nets, bottom="VSS",
                                 name="cp_loop_cap"), ["OUT", "DUM", "VSS"])

    # start-up: a diode from IREF's node into NCAS, conducting only while the bias
    # loop is dead and IREF's node stands above NCAS. It is placed last because
    # ngspice draws each device's mismatch in netlist order, and a device placed
    # earlier would give every later device other samples.
    startup = table["startup"]
    block.device("STARTUP", startup["device"], startup["w"], startup["l"], startup["nf"], "IREF", "IREF", "NCAS",
                 "VSS")
    return block.cell


# ----------------------------------------------------------------------
# Steering core: both switch pairs and their drivers
# ----------------------------------------------------------------------

def core(table):
    """cp_core: the PMOS pair from X and the NMOS pair into Y, with their drivers."""
    block = Block("cp_core", CORE_PORTS)
    switch = table["switch"]

    # UP to OUT or DUM from X, DN from OUT or DUM into Y; the PMOS pair's body is
    # the shared n-well at VDD
    sp, sn = switch["p"], switch["n"]
    block.device("SUP", "pfet_01v8", sp["finger_w"], sp["l"], sp["nf"], "OUT", "UPB", "X", "VDD")
    block.device("SUPD", "pfet_01v8", sp["finger_w"], sp["l"], sp["nf"], "DUM", "UPD", "X", "VDD")
    block.device("SDN", "nfet_01v8", sn["finger_w"], sn["l"], sn["nf"], "OUT", "DND", "Y", "VSS")
    block.device("SDND", "nfet_01v8", sn["finger_w"], sn["l"], sn["nf"], "DUM", "DNB", "Y", "VSS")

    _drivers(block, table["drivers"])
    return block


def buffer(table):
    """cp_buffer: the two-stage DUM buffer on the block's bias nets."""
    block = Block("cp_buffer", BUFFER_PORTS)
    mirror = table["mirror"]
    _buffer(block, table["buffer"], mirror["w_n"], mirror["w_p"], mirror["l"], table["targets"]["finger_ua"])
    return block


def _drivers(block, d):
    """Make-before-break drivers of both switch pairs. Each input makes a true level A
    through two inverters and a complement B through a pass gate and an inverter, so
    that A and B change at about the same time. Each switch gate follows A or B through
    one inverter. The second inverters of the UP side pass falling edges late and those
    of the DN side rising edges, so the gate that opens a switch moves after the gate
    that closes the other switch of its pair, and both conduct at the crossing. A gate
    that opens a switch is moved by the same kind of edge at both ends of a pulse, so
    the late edges shift the start and the end of each current alike."""
    driver_side(block, d, "UP")
    driver_side(block, d, "DN")


def driver_side(block, d, source):
    side = source[0]

    def inverter(label, gate, target, size):
        block.device(f"{label}N", "nfet_01v8", size["n"], size.get("l_n", d["l"]), 1, target, gate, "VSS", "VSS")
        block.device(f"{label}P", "pfet_01v8", size["p"], size.get("l_p", d["l"]), 1, target, gate, "VDD", "VDD")

    # A: the true level through two inverters; B: the complement through a pass
    # gate and an inverter
    first, passed = f"{side}N1", f"{side}T1"
    true, complement = f"{side}A", f"{side}B"
    second = d["up_second"] if side == "U" else d["dn_second"]
    inverter(f"I{side}1", source, first, d["inverter"])
    inverter(f"I{side}2", first, true, second)
    gate = d["pass_gate"]
    block.device(f"I{side}GN", "nfet_01v8", gate["n"], d["l"], 1, passed, "VDD", source, "VSS")
    block.device(f"I{side}GP", "pfet_01v8", gate["p"], d["l"], 1, passed, "VSS", source, "VDD")
    inverter(f"I{side}3", passed, complement, second)

    # each switch gate from A or B through one inverter: UPB (OUT switch) low and
    # UPD (DUM switch) high while UP is high; DND (OUT switch) high and DNB (DUM
    # switch) low while DN is high
    if side == "U":
        inverter("GUB", true, "UPB", d["up_final"])
        inverter("GUD", complement, "UPD", d["up_final"])
    else:
        inverter("GDD", complement, "DND", d["dn_final"])
        inverter("GDB", true, "DNB", d["dn_final"])


def _buffer(block, b, w_n, w_p, l, finger_ua):
    """Two-stage DUM buffer: complementary lvt pairs folded into one cascode branch,
    a floating class-AB control and Miller capacitors from DUM to both output gates.
    The devices whose inputs are on OUT are on the right (B) of each pair."""
    fold = b["fold"]
    # tails at the mirrors' density
    tail = b["tail_ua"] / finger_ua
    block.device("BTN", "nfet_01v8", w_n * tail, l, 1, "btn", "IREF", "VSS", "VSS")
    block.device("BTP", "pfet_01v8", w_p * tail, l, 1, "btp", "PBIAS", "VDD", "VDD")

    for side, polarity, net, body in (("n", "BIN", "btn", "VSS"), ("p", "BIP", "btp", "VDD")):
        pair = b[f"pair_{side}"]
        cell = matched_pair(pair["device"], pair["w"], pair["l"], pair["nf"], name=f"cp_pair_{side}")
        drains = ("bfp1", "bfp2") if side == "n" else ("bfn1", "bfn2")
        block.add(polarity, cell, [drains[0], "DUM", drains[1], "OUT", net, body])

    # folding sources and their cascodes
    cell = matched_pair("pfet_01v8", fold["w_p"], fold["l"], fold["nf"], name="cp_fold_p")
    block.add("BFP", cell, ["bfp1", "PBIAS", "bfp2", "PBIAS", "VDD", "VDD"])
    cell = matched_pair("nfet_01v8", fold["w_n"], fold["l"], fold["nf"], name="cp_fold_n")
    block.add("BFN", cell, ["bfn1", "blb", "bfn2", "blb", "VSS", "VSS"])
    block.device("BCPL", "pfet_01v8", w_p, l, 1, "blt", "PCAS", "bfp1", "VDD")
    block.device("BCPR", "pfet_01v8", w_p, l, 1, "bgp", "PCAS", "bfp2", "VDD")
    block.device("BCNL", "nfet_01v8", w_n, l, 1, "blb", "NCAS", "bfn1", "VSS")
    block.device("BCNR", "nfet_01v8", w_n, l, 1, "bgn", "NCAS", "bfn2", "VSS")

    # floating class-AB control, the left branch a copy of the right
    cp, cn = b["control_p"], b["control_n"]
    for side, top, low in (("L", "blt", "blb"), ("R", "bgp", "bgn")):
        block.device(f"BA{side}", cp["device"], cp["w"], cp["l"], cp["nf"], low, "bva", top, "VDD")
        block.device(f"BB{side}", cn["device"], cn["w"], cn["l"], cn["nf"], top, "bvb", low, "VSS")

    # output stage
    op, on = b["output_p"], b["output_n"]
    block.device("BOP", op["device"], op["w"], op["l"], op["nf"], "DUM", "bgp", "VDD", "VDD")
    block.device("BON", on["device"], on["w"], on["l"], on["nf"], "DUM", "bgn", "VSS", "VSS")

    # bias of the control: one output finger and one control device in series
    control = b["control_ua"] / finger_ua
    block.device("BDP1", op["device"], op["w"], op["l"], 1, "bd1", "bd1", "VDD", "VDD")
    block.device("BDP2", cp["device"], cp["w"], cp["l"], cp["nf"], "bva", "bva", "bd1", "VDD")
    block.device("BDPS", "nfet_01v8", w_n * control, l, 1, "bva", "IREF", "VSS", "VSS")
    block.device("BDN1", on["device"], on["w"], on["l"], 1, "bd2", "bd2", "VSS", "VSS")
    block.device("BDN2", cn["device"], cn["w"], cn["l"], cn["nf"], "bvb", "bvb", "bd2", "VSS")
    block.device("BDNS", "pfet_01v8", w_p * control, l, 1, "bvb", "PBIAS", "VDD", "VDD")

    # Miller capacitors, the bottom plates on DUM
    side = b["miller_side"]
    cell = mim_array(side, side, 1, 1, nets="TOP", bottom="BOT", name="cp_miller")
    block.add("BCCP", cell, ["bgp", "DUM"])
    block.add("BCCN", cell, ["bgn", "DUM"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.blocks.charge_pump.netlist")
    parser.add_argument("--sizing", default="build/charge_pump/sizing.json")
    parser.add_argument("--out", default="build/spice/charge_pump.spice")
    args = parser.parse_args(argv)
    table = json.loads(Path(args.sizing).read_text())
    cell = build(table)
    cell.write_spice(args.out)
    print(f"wrote {args.out} from {args.sizing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
