# ======================================================================
# nodes.py   capacitance of X and Y beside its hand calculation
# ======================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from spinel import spice

NODES = ("X", "Y")
WITHOUT_CORE = Path("build/spice/charge_pump_without_cp_core.spice")
CORE_GDS = Path("build/gds/cp_core.gds")

# junction parameters of the kit's nshort_model and pshort_model cards (equal in
# every bin), at tt: area (F/m2), sidewall and gate-edge (F/m), grading, built-in (V)
JUNCTIONS = {
    "nfet": {"cj": 1.35e-3, "mj": 0.44, "pb": 0.729,
             "cjsw": 3.67354204e-11, "mjsw": 9e-4, "pbsw": 0.2,
             "cjswg": 2.38232788e-10, "mjswg": 0.8, "pbswg": 0.95578},
    "pfet": {"cj": 7.408e-4, "mj": 0.34629, "pb": 0.6587,
             "cjsw": 9.888892e-11 * 7.408e-4 / 7.3802e-4, "mjsw": 0.29781, "pbsw": 0.7418,
             "cjswg": 2.39155046e-10 * 7.408e-4 / 7.3802e-4, "mjswg": 0.9274, "pbswg": 1.4338},
}

# Magic's default area (aF/um2) and perimeter (aF/um) capacitance to the substrate
WIRES = {
    "li1":  (36.99, 40.70),
    "met1": (25.78, 40.57),
    "met2": (17.5, 37.76),
    "met3": (12.37, 40.99),
}

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NodeError(Exception):
    """A netlist, file or figure that the node capacitance needs is missing or unreadable."""


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def number(text):
    match = re.fullmatch(rf"({spice.NUMBER})(meg|[munpfa]?)", text.strip().lower())
    if not match:
        raise NodeError(f"{text!r} is no number")
    return float(match.group(1)) * (1e6 if match.group(2) == "meg" else SUFFIX[match.group(2)])


def subcircuits(text):
    """name -> (ports, element lines) of every subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NodeError(f"subcircuit {current} is not closed before {words[1]}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NodeError("an .ends closes no subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise NodeError(f"subcircuit {current} is not closed")
    return found


def flatten(cells, top, nets, path=""):
    """Kit devices and capacitors below an instance of top on nets, by instance path:
    ('device', path, model, {d, s, b: net}, parameters) and ('cap', a, b, farads)."""
    if top not in cells:
        raise NodeError(f"no subcircuit {top}")
    ports, elements = cells[top]
    if len(ports) != len(nets):
        raise NodeError(f"{top} has {len(ports)} ports, placed on {len(nets)} nets")
    mapping = dict(zip(ports, nets))

    def net(name):
        return mapping.get(name, f"{path}{name}")

    found = []
    for words in elements:
        name = words[0].lower()
        if name.startswith("c"):
            found.append(("cap", net(words[1]), net(words[2]), number(words[3])))
        elif name.startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            model, pins = terminals[-1], terminals[:-1]
            parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            if model.startswith("sky130_fd_pr__") and len(pins) == 4 and "fet" in model:
                found.append(("device", f"{path}{name}", model,
                              {"d": net(pins[0]), "s": net(pins[2]), "b": net(pins[3])},
                              {key: number(value) for key, value in parameters.items()}))
            elif model.startswith("sky130_fd_pr__"):
                touched = [net(pin) for pin in pins if net(pin) in NODES]
                if touched:
                    raise NodeError(f"{path}{name}: a {model} on {touched[0]}, which the sum does not count")
            else:
                found += flatten(cells, model, [net(pin) for pin in pins], f"{path}{name}.")
        elif name.startswith(("r", "v", "i", "b", "e", "g")):
            continue
        else:
            raise NodeError(f"{top}: element {words[0]} is neither a device, a capacitor nor an instance")
    return found


# ----------------------------------------------------------------------
# Junctions, hand calculation
# ----------------------------------------------------------------------

def junction_by_hand(model, area, perimeter, width, reverse, multiplier=1):
    """Junction capacitance (F) of one drain or source: area in um2, perimeter and
    width in um, as the kit's cards take them (the perimeter includes the gate edge),
    at a reverse bias in V."""
    kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
    if kind is None:
        raise NodeError(f"model {model} is no nfet or pfet")
    if reverse < 0:
        raise NodeError(f"{model}: the junction is forward biased by {-reverse:.3f} V")
    k = JUNCTIONS[kind]
    side = max(perimeter - width, 0.0)
    total = (area * 1e-12 * k["cj"] * (1 + reverse / k["pb"]) ** -k["mj"]
             + side * 1e-6 * k["cjsw"] * (1 + reverse / k["pbsw"]) ** -k["mjsw"]
             + width * 1e-6 * k["cjswg"] * (1 + reverse / k["pbswg"]) ** -k["mjswg"])
    return total * multiplier


# ----------------------------------------------------------------------
# Wire, hand calculation from the drawn metal of each node
# ----------------------------------------------------------------------

def wire_by_hand(gds, label):
    """Area and perimeter capacitance (F) to the substrate of the metal joined to a
    port label of the top cell, through mcon, via and via2."""
    import klayout.db as kdb

    from spinel import tech

    layout = kdb.Layout()
    if not Path(gds).is_file():
        raise NodeError(f"{gds}: no such layout")
    layout.read(str(gds))
    top = layout.top_cell()

    def region(name, purpose=tech.DRAWING):
        number, datatype = purpose[name]
        index = layout.find_layer(number, datatype)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    metals = list(WIRES)
    cuts = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2"}
    shapes = {name: region(name) for name in metals}
    holes = {pair: region(name) for pair, name in cuts.items()}
    net = {name: kdb.Region() for name in metals}
    for name in metals:
        number, datatype = tech.LABEL[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == label:
                point = kdb.Region(kdb.Box(shape.text_pos.x - 1, shape.text_pos.y - 1,
                                           shape.text_pos.x + 1, shape.text_pos.y + 1))
                net[name] += shapes[name].interacting(point)
    if all(part.is_empty() for part in net.values()):
        raise NodeError(f"{gds}: no metal under a label {label}")
    while True:
        grown = False
        for (lower, upper), hole in holes.items():
            for near, far in ((lower, upper), (upper, lower)):
                reached = shapes[far].interacting(hole.interacting(net[near]))
                added = reached - net[far]
                if not added.is_empty():
                    net[far] = (net[far] + reached).merged()
                    grown = True
        if not grown:
            break
    dbu = layout.dbu
    total = 0.0
    for name, part in net.items():
        area_cap, edge_cap = WIRES[name]
        total += (part.area() * dbu * dbu * area_cap + part.perimeter() * dbu * edge_cap) * 1e-18
    return total


# ----------------------------------------------------------------------
# Operating point of the block with the extracted core
# ----------------------------------------------------------------------

def deck(header, core, rest, vout):
    """The block idle with OUT held, printing the node voltages and every junction
    capacitance on X and Y."""
    cells = {**subcircuits(rest.read_text()), **subcircuits(core.read_text())}
    if "charge_pump" not in cells or "cp_core" not in cells:
        raise NodeError("the netlists hold no charge_pump or no cp_core")
    block = cells["charge_pump"][0]
    elements = flatten(cells, "charge_pump", block)
    junctions = []
    for element in elements:
        if element[0] != "device":
            continue
        _, path, model, pins, parameters = element
        for terminal, capacitance in (("d", "capbd"), ("s", "capbs")):
            if pins[terminal] in NODES:
                junctions.append((path, model, terminal, capacitance, pins, parameters))
    if not junctions:
        raise NodeError("no device has a drain or source on X or Y")
    lines = [f"* X and Y of the charge pump, idle, OUT at {vout} V",
             f".include {header}", f".include {core}", f".include {rest}",
             "Vdd  vdd  0 {vdd}", "Iref vdd  iref dc 5u", f"Vout out  0 {vout}",
             "Xdut vdd 0 0 0 iref out dum charge_pump",
             ".control", "op"]
    prints = ["node_x_v = v(xdut.x)", "node_y_v = v(xdut.y)"]
    for index, (path, model, terminal, capacitance, _, _) in enumerate(junctions):
        prints.append(f"junction_{index} = @m.xdut.{path}.m{model}[{capacitance}]")
    for item in prints:
        name, expression = item.split(" = ", 1)
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), junctions, elements


def figures(output, junctions, elements, wire_hand):
    """The simulated and hand capacitance of X and Y (fF)."""
    names = ["node_x_v", "node_y_v"] + [f"junction_{index}" for index in range(len(junctions))]
    values = spice.values(output, names)
    voltage = {"X": values["node_x_v"], "Y": values["node_y_v"]}
    found = {"X": 0.0, "Y": 0.0}
    hand = {"X": 0.0, "Y": 0.0}
    for index, (path, model, terminal, _, pins, parameters) in enumerate(junctions):
        node = pins[terminal]
        found[node] += values[f"junction_{index}"]
        body = 1.8 if "pfet" in model else 0.0
        reverse = body - voltage[node] if "pfet" in model else voltage[node] - body
        for key in ("w", f"a{terminal}", f"p{terminal}"):
            if key not in parameters:
                raise NodeError(f"device {path} gives no {key}")
        hand[node] += junction_by_hand(model, parameters[f"a{terminal}"], parameters[f"p{terminal}"],
                                       parameters["w"], reverse, parameters.get("m", 1.0))
    wire = {"X": 0.0, "Y": 0.0}
    for element in elements:
        if element[0] == "cap":
            _, a, b, farads = element
            for node in NODES:
                if node in (a, b):
                    wire[node] += farads
    for node in NODES:
        found[node] += wire[node]
        hand[node] += wire_hand[node]
    simulated = found["X"] + found["Y"]
    by_hand = hand["X"] + hand["Y"]
    return {
        "node_x_ff": found["X"] * 1e15,
        "node_y_ff": found["Y"] * 1e15,
        "node_xy_ff": simulated * 1e15,
        "node_wire_ff": (wire["X"] + wire["Y"]) * 1e15,
        "node_xy_hand_ff": by_hand * 1e15,
        "node_hand_ratio": simulated / by_hand,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spinel.blocks.charge_pump.nodes")
    parser.add_argument("--vout", type=float, default=0.9)
    parser.add_argument("--rest", default=str(WITHOUT_CORE))
    parser.add_argument("--gds", default=str(CORE_GDS))
    args = parser.parse_args(argv)
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "VDD")}
        missing = [name for name, value in settings.items() if not value]
        if missing:
            raise NodeError(f"signoff sets no {', '.join('SIGNOFF_' + name for name in missing)}")
        if float(settings["VDD"]) != 1.8:
            raise NodeError(f"the hand sum takes the bodies at 1.8 V, and the corner's VDD is {settings['VDD']} V")
        header, core, rest = (Path(settings["HEADER"]), Path(settings["NETLIST"]), Path(args.rest).resolve())
        for path in (header, core, rest):
            if not path.is_file():
                raise NodeError(f"{path}: no such file")
        text, junctions, elements = deck(header, core, rest, args.vout)
        output = spice.run(text, settings["DIR"], "nodes")
        wire_hand = {node: wire_by_hand(args.gds, node) for node in NODES}
        for name, value in figures(output, junctions, elements, wire_hand).items():
            print(f"{name} = {value:.6g}")
    except (NodeError, spice.SpiceError) as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
