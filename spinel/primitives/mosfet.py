# ======================================================================
# mosfet.py   multi-finger MOSFET, the one-device finger row
# ======================================================================

from spinel import tech
from spinel.primitives.finger_row import (DUMMY, LATCHUP_REACH, PORT_LAYERS, RING_DISTANCE, finger_row,
                                          met1_refusal)

__all__ = ["mosfet", "cell_name", "LATCHUP_REACH", "RING_DISTANCE", "PORT_LAYERS"]

KEY = "0"


def cell_name(device, w, l, nf, dummies=0, ports="met2"):
    name = f"{device}_w{tech.name_text(w)}_l{tech.name_text(l)}_nf{nf}"
    name = f"{name}_d{dummies}" if dummies else name
    return name if ports == "met2" else f"{name}_m1"


def mosfet(device, w, l, nf=1, dummies=0, name=None, ports="met2"):
    """Multi-finger MOSFET with ports D, G, S (and B where the row needs tap
    columns), optionally with dummy fingers at both ends, gates tied to S. ports
    met2 puts D and G on met2 tracks; met1 keeps D on a drain strip and G on the
    gate strap's pad, with no met2 or via, for a device without tap columns."""
    tech.device(device)
    w = tech.length("w", w, tech.DEVICES[device].min_w)
    l = tech.length("l", l, tech.DEVICES[device].min_l)
    nf = tech.count("nf", nf, 1)
    dummies = tech.count("dummies", dummies, 0)
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    if not isinstance(ports, str) or ports not in PORT_LAYERS:
        raise ValueError(f"ports: expected one of {', '.join(PORT_LAYERS)}, got {ports!r}")
    pattern = DUMMY * dummies + KEY * nf + DUMMY * dummies
    terminals = {KEY: ("D", "G", "S")}
    if ports == "met1":
        reason = met1_refusal(device, w, l, pattern, terminals)
        if reason:
            raise ValueError(f"ports: {reason}")
    cell = finger_row(device, w, l, pattern, terminals, name=name or cell_name(device, w, l, nf, dummies, ports),
                      port_layer=ports)
    device_line = next(t for t in cell.transistors if not t.dummy)
    cell.geometry.update(nf=nf, dummies=dummies, ad=device_line.ad, pd=device_line.pd,
                         ps=device_line.ps, gates=[(x0, x1) for key, x0, x1 in cell.geometry["fingers"]
                                                   if key == KEY])
    cell.geometry["as"] = device_line.as_
    return cell
