# ======================================================================
# mosfet.py   multi-finger MOSFET, the one-device finger row
# ======================================================================

from spinel import tech
from spinel.primitives.finger_row import DUMMY, LATCHUP_REACH, RING_DISTANCE, finger_row

__all__ = ["mosfet", "cell_name", "LATCHUP_REACH", "RING_DISTANCE"]

KEY = "0"


def cell_name(device, w, l, nf, dummies=0):
    name = f"{device}_w{tech.name_text(w)}_l{tech.name_text(l)}_nf{nf}"
    return f"{name}_d{dummies}" if dummies else name


def mosfet(device, w, l, nf=1, dummies=0, name=None):
    """Multi-finger MOSFET with ports D, G, S (and B where the row needs tap
    columns), optionally with dummy fingers at both ends, gates tied to S."""
    tech.device(device)
    w = tech.length("w", w, tech.DEVICES[device].min_w)
    l = tech.length("l", l, tech.DEVICES[device].min_l)
    nf = tech.count("nf", nf, 1)
    dummies = tech.count("dummies", dummies, 0)
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    pattern = DUMMY * dummies + KEY * nf + DUMMY * dummies
    cell = finger_row(device, w, l, pattern, {KEY: ("D", "G", "S")},
                      name=name or cell_name(device, w, l, nf, dummies))
    device_line = next(t for t in cell.transistors if not t.dummy)
    cell.geometry.update(nf=nf, dummies=dummies, ad=device_line.ad, pd=device_line.pd,
                         ps=device_line.ps, gates=[(x0, x1) for key, x0, x1 in cell.geometry["fingers"]
                                                   if key == KEY])
    cell.geometry["as"] = device_line.as_
    return cell
