# ======================================================================
# matched.py   common-centroid pairs, current mirrors and matched arrays
# ======================================================================

from dataclasses import replace
from numbers import Integral

from spinel import tech
from spinel.primitives.cell import Box, Cell
from spinel.primitives.finger_row import (BODY, BREAK, DUMMY, JOIN_PITCH, JOIN_WIDTH, LATCHUP_REACH,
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


def two_rows(device, w, l, patterns, devices, ports, name, rail=None):
    rows = [finger_row(device, w, l, pattern, devices, rail=rail, ports=ports, name=f"{name}_row{i + 1}")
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


# ----------------------------------------------------------------------
# Matched arrays: several devices on shared gate lines, each stack centred
# ----------------------------------------------------------------------
# A stack is a source finger and, with a cascode tier, the cascode finger beside
# it in the same diffusion (source, source gate, shared node, cascode gate,
# drain). Neighbouring stacks share a source, which every device may share, or
# a drain, which only two stacks of one device may share. Two stacks of one
# device about a shared drain (a unit) are centred on their middle; a lone
# stack leaves its drain beside a diffusion break, where the lone stack of
# another device may face it. A row of one array is mirror-symmetric about its
# middle; a second row is the first turned by 180 degrees.

ARRAY_SOURCE_KEYS = "ABCDEFGHIJKLM"
ARRAY_CASCODE_KEYS = "NOPQRSTUVWXYZ"
ARRAY_PLAIN_KEYS = ARRAY_SOURCE_KEYS + ARRAY_CASCODE_KEYS + "0123456789"
CASCODE_SUFFIX = "C"

UNIT, RIGHT, LEFT, MIDDLE, GAP = "unit", "right", "left", "middle", "break"


def _mirrored(tokens):
    """The tokens of a row half as they read from the other end."""
    swap = {RIGHT: LEFT, LEFT: RIGHT}
    return [(swap.get(kind, kind), index) for kind, index in reversed(tokens)]


def _lone_tokens(lone):
    """Lone stacks paired across one break each, drain facing drain."""
    tokens = []
    for first, second in zip(lone[0::2], lone[1::2]):
        tokens += [(RIGHT, first), (GAP, None), (LEFT, second)]
    return tokens


def array_rows(counts, cascode, rows):
    """The rows of an array as tokens (unit, right, left, middle or break, device
    index), for counts (stacks of each device), with or without a cascode tier, in
    one row or two; the fewest breaks that centre every device. A count that no
    pattern centres is refused, naming its device."""
    names = list(counts)
    values = [counts[name] for name in names]
    odd = [name for name, value in zip(names, values) if value % 2]
    if rows == 2 and odd:
        raise ValueError(f"devices: {', '.join(odd)} {'has' if len(odd) == 1 else 'have'} an odd count of "
                         f"{'stacks' if cascode else 'fingers'}, which two rows cannot centre: each row must "
                         f"hold half of every device for the centroids to agree in y")
    if cascode and odd:
        raise ValueError(f"devices: {', '.join(odd)} {'has' if len(odd) == 1 else 'have'} an odd count of "
                         f"stacks, which no row centres: a stack's source gate lies on one side of its "
                         f"cascode gate, so a device's source and cascode centroids agree only over as many "
                         f"stacks facing one way as the other")
    if len(odd) > 1:
        raise ValueError(f"devices: {', '.join(odd)} have odd counts of fingers; one row centres only one "
                         f"device of an odd count, on the finger at its middle")
    half = [value // 2 for value in values]
    # larger devices outside, so the small ones lie near the middle
    order = sorted(range(len(names)), key=lambda i: -values[i])
    units = [(UNIT, i) for i in order for _ in range(half[i] // 2)]
    lone = [i for i in order if half[i] % 2]

    if rows == 2:
        first, rest = units[:len(units) // 2], units[len(units) // 2:]
        row = first + _lone_tokens(lone[:len(lone) - len(lone) % 2])
        if len(lone) % 2:
            row += [(RIGHT, lone[-1]), (GAP, None)] + rest if rest else [(GAP, None), (LEFT, lone[-1])]
        else:
            row += rest
        return [row, _mirrored(row)]

    if odd:
        # the odd device's middle finger, with its lone fingers beside it where it
        # has them, is a run whose two ends are a source and a drain, so a break
        # stands at each end; each break takes the lone finger of another device
        middle = names.index(odd[0])
        run = [(MIDDLE, middle)]
        if middle in lone:
            lone.remove(middle)
            run = [(RIGHT, middle)] + run + [(LEFT, middle)]
        tail = [(RIGHT, lone.pop())] if lone else []
        single = [(RIGHT, lone.pop()), (GAP, None)] if len(lone) % 2 else []
        left = units + single + _lone_tokens(lone) + tail + [(GAP, None)]
        return [left + run + _mirrored(left)]
    if not lone:
        return [units + _mirrored(units)]
    # the smallest lone device takes the middle, where its stack and the mirror's
    # share a drain
    centre = lone[-1]
    others = lone[:-1]
    left = units + _lone_tokens(others[:len(others) - len(others) % 2])
    if len(others) % 2:
        left += [(RIGHT, others[-1]), (GAP, None)]
    left += [(RIGHT, centre)]
    return [left + _mirrored(left)]


def _counted(rows):
    """Stacks of each device index in the rows' tokens."""
    found = {}
    for row in rows:
        for kind, index in row:
            if kind != GAP:
                found[index] = found.get(index, 0) + (2 if kind == UNIT else 1)
    return found


def break_count(rows):
    return sum(kind == GAP for row in rows for kind, _ in row)


def _render(row, source_keys, cascode_keys):
    text = ""
    for kind, index in row:
        if kind == GAP:
            text += BREAK
            continue
        s = source_keys[index]
        if cascode_keys is None:
            text += s * (2 if kind == UNIT else 1)
            continue
        c = cascode_keys[index]
        text += {UNIT: s + c + c + s, RIGHT: s + c, LEFT: c + s}[kind]
    return text


def _array_devices(devices, rail, cascode):
    """The checked device table: label -> (count, gate, node or None, drain)."""
    if not isinstance(devices, dict) or len(devices) < 2:
        raise ValueError(f"devices: a matched array holds two devices or more, given as label -> (fingers, "
                         f"gate, drain){' with the node under the cascode before the drain' if cascode else ''}; "
                         f"got {devices!r}")
    limit = len(ARRAY_SOURCE_KEYS) if cascode is not None else len(ARRAY_PLAIN_KEYS)
    if len(devices) > limit:
        raise ValueError(f"devices: {len(devices)} devices, over the {limit} that one array draws")
    if not isinstance(rail, str) or not rail.isidentifier():
        raise ValueError(f"rail: {rail!r} is not a plain net name")
    if cascode is not None and (not isinstance(cascode, str) or not cascode.isidentifier()):
        raise ValueError(f"cascode: {cascode!r} is not a plain net name")
    if rail.upper() == BODY:
        raise ValueError(f"rail: {rail} is the body's net, which SPICE reads without case")
    if cascode is not None and cascode == rail:
        raise ValueError(f"cascode: {cascode} is the rail, where a cascode's gate would hold it off")
    if cascode is not None and cascode.upper() == BODY:
        raise ValueError(f"cascode: {cascode} is the body's net, which SPICE reads without case")
    size = 3 if cascode is None else 4
    table = {}
    spelled = {}
    for label, entry in devices.items():
        if not isinstance(label, str) or not label.isidentifier():
            raise ValueError(f"devices: label {label!r} is not a plain name")
        if label.upper().startswith("DUMMY"):
            raise ValueError(f"devices: label {label} would clash with the dummies' names (DUMMY0, DUMMY1, ...)")
        first = spelled.setdefault(label.upper(), label)
        if first != label:
            raise ValueError(f"devices: labels {first} and {label} differ only in case, which SPICE joins")
        if not isinstance(entry, (tuple, list)) or len(entry) != size:
            shape = "(fingers, gate, drain)" if cascode is None else "(fingers, gate, node, drain)"
            raise ValueError(f"devices: {label} needs {shape}, got {entry!r}")
        fingers = tech.count(f"devices: {label}: fingers", entry[0], 1)
        nets = list(entry[1:])
        for net in nets:
            if not isinstance(net, str) or not net.isidentifier():
                raise ValueError(f"devices: {label} has net {net!r}, which is not a plain net name")
        body = [net for net in nets if net.upper() == BODY]
        if body:
            raise ValueError(f"devices: {label} uses net {body[0]}, which SPICE reads as the body {BODY}")
        gate, drain = nets[0], nets[-1]
        node = nets[1] if cascode is not None else None
        if drain == rail:
            raise ValueError(f"devices: {label} has its drain on the rail {rail}")
        if gate == rail:
            raise ValueError(f"devices: {label} has its gate on the rail {rail}, as only a dummy may")
        if cascode is not None:
            if node in (rail, gate, drain, cascode):
                raise ValueError(f"devices: {label} has its node {node} on another of the array's nets")
        for other, seen in table.items():
            if cascode is None and (seen[1], seen[3]) == (gate, drain):
                raise ValueError(f"devices: {other} and {label} have the same gate {gate} and drain {drain}; "
                                 f"give them one label")
        table[label] = (fingers, gate, node, drain)
    labels = list(table)
    if cascode is not None:
        clash = [f"{label}{CASCODE_SUFFIX}" for label in labels if f"{label}{CASCODE_SUFFIX}" in table]
        if clash:
            raise ValueError(f"devices: {', '.join(clash)} would name both a device and a cascode")
        nodes = [entry[2] for entry in table.values()]
        shared = sorted({node for node in nodes if nodes.count(node) > 1})
        others = {net for entry in table.values() for net in (entry[1], entry[3])}
        shared += sorted(node for node in set(nodes) & others)
        if shared:
            raise ValueError(f"devices: node {shared[0]} is not one device's own, as the node under each "
                             f"cascode must be")
        if cascode in {entry[1] for entry in table.values()}:
            raise ValueError(f"cascode: {cascode} is also a gate of the source devices")
    return table


def array_name(device, w, l, counts, rows, cascode):
    tier = "_c" if cascode else ""
    return (f"array_{device}_w{tech.name_text(w)}_l{tech.name_text(l)}_"
            f"{'_'.join(str(count) for count in counts)}{tier}_r{rows}")


def matched_array(device, w, l, devices, rail, cascode=None, rows=1, dummies=1, name=None):
    """Common-centroid array of several devices of one kind, W and L on a shared
    source rail: devices maps a label to (fingers, gate, drain), or with a cascode
    tier to (fingers, gate, node, drain), where the cascode (gate net cascode,
    label + C) is stacked on every source finger and node is the net between
    them. Every device's and every cascode's centroid lies at the array's middle,
    in one mirror-symmetric row or in two (the second the first turned by 180
    degrees), with the fewest diffusion breaks; a lone drain stands beside a
    break, dummy fingers on the rail close both ends of every row. Ports: the
    rail, the gates, the cascode, the drains, then the nodes, and B."""
    w, l, rows, dummies = _common(device, w, l, rows, dummies, name)
    table = _array_devices(devices, rail, cascode)
    labels = list(table)
    tokens = array_rows({label: entry[0] for label, entry in table.items()}, cascode is not None, rows)
    if _counted(tokens) != {index: table[label][0] for index, label in enumerate(labels)}:
        raise AssertionError(f"matched_array: the rows {tokens} do not hold the counts of {labels}")

    # single-letter finger keys for the row, labels again in the netlist
    keyed, label_of = {}, {}
    source_keys = ARRAY_SOURCE_KEYS if cascode is not None else ARRAY_PLAIN_KEYS
    for index, label in enumerate(labels):
        _, gate, node, drain = table[label]
        key = source_keys[index]
        label_of[key] = label
        if cascode is None:
            keyed[key] = (drain, gate, rail)
        else:
            keyed[key] = (node, gate, rail)
            keyed[ARRAY_CASCODE_KEYS[index]] = (drain, cascode, node)
            label_of[ARRAY_CASCODE_KEYS[index]] = f"{label}{CASCODE_SUFFIX}"
    patterns = [DUMMY * dummies + _render(row, source_keys, ARRAY_CASCODE_KEYS if cascode is not None else None)
                + DUMMY * dummies for row in tokens]

    ports = [rail] + [entry[1] for entry in table.values()] + ([cascode] if cascode else [])
    ports += [entry[3] for entry in table.values()] + [entry[2] for entry in table.values() if entry[2]]
    ports = list(dict.fromkeys(ports))
    name = name or array_name(device, w, l, [entry[0] for entry in table.values()], rows, cascode)
    if rows == 1:
        cell = finger_row(device, w, l, patterns[0], keyed, rail=rail, ports=ports, name=name)
    else:
        cell = two_rows(device, w, l, patterns, keyed, ports, name, rail=rail)
    # a dummy beside a drain would be a device on that drain net
    beside = [t.drain for t in cell.transistors if t.dummy and t.drain != rail]
    if beside:
        raise ValueError(f"devices: the patterns {patterns} put a dummy beside the drain {beside[0]}")
    cell.transistors = [t if t.dummy else replace(t, name=label_of[t.name]) for t in cell.transistors]
    cell.groups.append(labels)
    if cascode is not None:
        cell.groups.append([f"{label}{CASCODE_SUFFIX}" for label in labels])
    cell.geometry.update(kind="array", patterns=patterns, row_count=rows, cascode=cascode, breaks=break_count(tokens),
                         devices={label: {"fingers": entry[0], "gate": entry[1], "node": entry[2],
                                          "drain": entry[3]} for label, entry in table.items()})
    return cell
