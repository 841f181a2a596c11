# ======================================================================
# matched.py   common-centroid differential pairs and current mirrors
# ======================================================================

from dataclasses import replace
from numbers import Integral

from spinel import tech
from spinel.primitives.cell import Box, Cell
from spinel.primitives.finger_row import (BODY, DUMMY, JOIN_PITCH, JOIN_WIDTH, LATCHUP_REACH,
                                          RING_DISTANCE, finger_row, ring_reach, via)

R = tech.RULES
ROWS = (1, 2)

PAIR_DEVICES = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S")}
PAIR_PORTS = ["DA", "GA", "DB", "GB", "S"]
MIRROR_DEVICES = {"R": ("IN", "IN", "S"), "O": ("OUT", "IN", "S")}
MIRROR_PORTS = ["IN", "OUT", "S"]


def _common(device, w, l, rows, dummies, name):
    kind = tech.device(device)
    w = tech.length("w", w, kind.min_w)
    l = tech.length("l", l, kind.min_l)
    if isinstance(rows, bool) or not isinstance(rows, Integral) or rows not in ROWS:
        raise ValueError(f"rows: expected 1 or 2, got {rows!r}")
    rows = int(rows)
    dummies = tech.count("dummies", dummies, 1)
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    return w, l, rows, dummies


def centred(outer, inner, outer_count, inner_count):
    """outer^a inner^2b outer^a: both devices centred on the row's middle."""
    return outer * (outer_count // 2) + inner * inner_count + outer * (outer_count // 2)


# ----------------------------------------------------------------------
# Row patterns
# ----------------------------------------------------------------------

def pair_patterns(nf, rows):
    """ABBA in one row; in two rows ABBA over BAAB, or A..B over B..A where half a
    side is odd, for nf fingers on each side."""
    if rows == 1:
        if nf % 2:
            raise ValueError(f"nf: {nf} fingers a side cannot be centred in one row (ABBA needs an even count)")
        return [centred("A", "B", nf, nf)]
    if nf % 2:
        raise ValueError(f"nf: {nf} fingers a side cannot be centred in two rows of equal length, each of which "
                         f"must hold half of each device for the centroids to agree in y")
    half = nf // 2
    if half % 2:
        return ["A" * half + "B" * half, "B" * half + "A" * half]
    return [centred("A", "B", half, half), centred("B", "A", half, half)]


def mirror_patterns(ratio, nf, rows):
    """The reference (R, nf fingers) and output (O, ratio x nf fingers) centred on
    each other: O..RR..O in one row; in two rows O..RR..O over R..OO..R, or, where
    each row holds an odd number of reference fingers, R..O over O..R."""
    output = ratio * nf
    if rows == 1:
        if nf % 2:
            raise ValueError(f"nf: {nf} reference fingers cannot be centred in one row (O..RR..O needs an even "
                             f"count, since a reference run between output fingers begins and ends on a source)")
        return [centred("O", "R", output, nf)]
    if nf % 2:
        raise ValueError(f"nf: {nf} reference fingers cannot be centred in two rows of equal length, each of "
                         f"which must hold half of each device for the centroids to agree in y (rows of "
                         f"unequal length are not drawn)")
    reference, out = nf // 2, output // 2
    if reference % 2 == 0 and out % 2 == 0:
        return [centred("O", "R", out, reference), centred("R", "O", reference, out)]
    first = "R" * reference + "O" * out
    return [first, first[::-1]]


# ----------------------------------------------------------------------
# Two rows, the second reflected so that the gate levels face each other
# ----------------------------------------------------------------------

def _merged(transistors):
    """The devices of several rows, each device once with the fingers of all rows;
    dummies of equal nets become one device."""
    merged = {}
    for transistor in transistors:
        nets = (transistor.drain, transistor.gate, transistor.source)
        key = ("dummy", nets) if transistor.dummy else (transistor.name, nets)
        seen = merged.get(key)
        if seen is None:
            merged[key] = transistor
            continue
        merged[key] = replace(seen, w=round(seen.w + transistor.w, 6), nf=seen.nf + transistor.nf,
                              ad=round(seen.ad + transistor.ad, 6), as_=round(seen.as_ + transistor.as_, 6),
                              pd=round(seen.pd + transistor.pd, 6), ps=round(seen.ps + transistor.ps, 6))
    devices = [t for t in merged.values() if not t.dummy]
    dummies = [replace(t, name=f"DUMMY{i}") for i, t in enumerate(t for t in merged.values() if t.dummy)]
    return devices + dummies


def two_rows(device, w, l, patterns, devices, ports, name):
    rows = [finger_row(device, w, l, pattern, devices, ports=ports, name=f"{name}_row{i + 1}")
            for i, pattern in enumerate(patterns)]
    if any(row.geometry["tap_columns"] for row in rows):
        raise ValueError(f"w: {w} um fingers need tap columns, which two facing rows do not draw; "
                         f"use narrower fingers")
    cell = Cell(name, ports=list(ports) + [BODY])
    first, second = rows
    lower = cell.place(first)
    layers = [layer for layer in set(first.layers()) | set(second.layers()) if layer != "nwell"]
    gap = 2 * tech.halo(layers)
    upper_box = second.bbox()
    shift = tech.snap_up(first.bbox().y1 + gap + upper_box.y1)
    upper = cell.place(second, 0, shift, mirror=True)
    if tech.DEVICES[device].in_nwell:
        cell.rect("nwell", cell.bbox(["nwell"]))

    # one vertical a net right of both rows, the rail's first so that its met1 bus
    # crosses no other vertical
    rail = first.geometry["rail"]
    right = cell.bbox(["met1"]).x1 + R["m1.2"]
    nets = [rail] + [net for net in ports if net != rail]
    for i, net in enumerate(nets):
        x0 = tech.snap_up(right + i * JOIN_PITCH)
        x1 = x0 + JOIN_WIDTH
        middle = (x0 + x1) / 2
        ends = []
        for port in (lower[net], upper[net]):
            y = (port.box.y0 + port.box.y1) / 2
            if port.layer == "met1":
                cell.rect("met1", Box(port.box.x0, port.box.y0, x1, port.box.y1))
                ends.append(port.box)
                continue
            cut = via(cell, middle, y)
            cell.rect("met2", Box(port.box.x0, port.box.y0, cut.x1 + R["m2.5"], port.box.y1))
            ends.append(cut.grow(0, R["via.5a"]))
        low = min(end.y0 for end in ends)
        high = max(end.y1 for end in ends)
        cell.rect("met1", Box(x0, low, x1, high))

    for net in ports:
        cell.add_port(net, lower[net].layer, lower[net].box)

    reach = ring_reach(cell.boxes("diff"), cell.bbox().grow(RING_DISTANCE))
    if reach > LATCHUP_REACH:
        raise ValueError(f"w: {w} um fingers leave diffusion {reach} um from a ring around both rows, "
                         f"over the {LATCHUP_REACH} um latch-up reach; use narrower fingers")

    cell.transistors = _merged(first.transistors + second.transistors)
    cell.geometry = {"device": device, "w": w, "l": l, "patterns": list(patterns), "rail": rail,
                     "rows": [first.geometry, second.geometry], "tap_columns": []}
    return cell


def _build(device, w, l, patterns, devices, ports, dummies, name):
    patterns = [DUMMY * dummies + pattern + DUMMY * dummies for pattern in patterns]
    if len(patterns) == 1:
        cell = finger_row(device, w, l, patterns[0], devices, ports=ports, name=name)
        cell.geometry["patterns"] = patterns
    else:
        cell = two_rows(device, w, l, patterns, devices, ports, name)
    cell.groups.append(list(devices))
    return cell


# ----------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------

def pair_name(device, w, l, nf, rows=1, dummies=1):
    return f"pair_{device}_w{tech.name_text(w)}_l{tech.name_text(l)}_nf{nf}_r{rows}_d{dummies}"


def mirror_name(device, w, l, ratio, nf=2, rows=1, dummies=1):
    return f"mirror_{device}_w{tech.name_text(w)}_l{tech.name_text(l)}_x{ratio}_nf{nf}_r{rows}_d{dummies}"


def matched_pair(device, w, l, nf, rows=1, dummies=1, name=None):
    """Common-centroid differential pair: devices A (DA, GA, S) and B (DB, GB, S),
    nf fingers of width w each, in one ABBA row or in two rows (ABBA over BAAB, or
    AAABBB over BBBAAA where nf / 2 is odd), with dummy fingers at both ends of
    every row."""
    w, l, rows, dummies = _common(device, w, l, rows, dummies, name)
    nf = tech.count("nf", nf, 1)
    patterns = pair_patterns(nf, rows)
    name = name or pair_name(device, w, l, nf, rows, dummies)
    cell = _build(device, w, l, patterns, PAIR_DEVICES, PAIR_PORTS, dummies, name)
    cell.geometry.update(kind="pair", nf=nf)
    return cell


def current_mirror(device, w, l, ratio, nf=2, rows=1, dummies=1, name=None):
    """Common-centroid 1:ratio mirror: a diode-connected reference R (IN, IN, S) of
    nf fingers and an output O (OUT, IN, S) of ratio x nf fingers, every finger of
    width w, with dummy fingers at both ends of every row."""
    w, l, rows, dummies = _common(device, w, l, rows, dummies, name)
    ratio = tech.count("ratio", ratio, 1)
    nf = tech.count("nf", nf, 1)
    patterns = mirror_patterns(ratio, nf, rows)
    name = name or mirror_name(device, w, l, ratio, nf, rows, dummies)
    cell = _build(device, w, l, patterns, MIRROR_DEVICES, MIRROR_PORTS, dummies, name)
    cell.geometry.update(kind="mirror", ratio=ratio, nf=nf)
    return cell
