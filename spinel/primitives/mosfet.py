# ======================================================================
# mosfet.py   multi-finger MOSFET with shared source and drain
# ======================================================================

from spinel import tech
from spinel.primitives.cell import Box, Cell

R = tech.RULES

# ----------------------------------------------------------------------
# Fixed dimensions of the finger stack
# ----------------------------------------------------------------------

CONTACT = R["licon.1"]
END_DIFF = max(R["poly.7"], R["licon.11"] + CONTACT + R["licon.5c"])
INNER_DIFF = 2 * R["licon.11"] + CONTACT
SD_METAL = max(R["ct.1_a"] + 2 * R["791_m1.4"], R["via.1a_a"] + 2 * R["via.4a"])
# poly contacts sit high enough that the gate strap clears the S/D metal
GATE_CONTACT_GAP = 0.27
SOURCE_BUS_GAP = 0.25
SOURCE_BUS_HEIGHT = 0.30
# a lone S/D li strip is kept 0.01 um over the li.6 area at li.1 width
LI_SHORTEST = 0.34

# Magic's full rules grow each tap contact by 14.915 um (LU.2, LU.3); the margin is kept
LATCHUP_REACH = 14.5
# the body ring's tap contacts lie at most this far outside the cell's box
RING_DISTANCE = 1.0
# from the diffusion's edge to the box's edge below and above, at most
VERTICAL_REACH_USED = RING_DISTANCE + 0.6
TAP_WIDTH = tech.snap(R["licon.1"] + 2 * R["licon.5c"])
BODY_RAIL_GAP = 0.25
BODY_RAIL_HEIGHT = 0.30


def _fmt(value):
    return f"{value:.6g}"


def cell_name(device, w, l, nf):
    return f"{device}_w{tech.name_text(w)}_l{tech.name_text(l)}_nf{nf}"


def segments(w, l, nf):
    """Finger counts of the diffusion segments, split by tap columns where the body
    ring alone would leave diffusion out of latch-up reach."""
    if w / 2 + VERTICAL_REACH_USED <= LATCHUP_REACH:
        return [nf]
    longest = 2 * (LATCHUP_REACH - RING_DISTANCE)
    most = max(1, int((longest - 2 * END_DIFF + INNER_DIFF) // (l + INNER_DIFF)))
    count = -(-nf // most)
    base, extra = divmod(nf, count)
    # the larger segments go to the middle so the row stays symmetric where it can
    sizes = [base] * count
    order = sorted(range(count), key=lambda i: abs(i - (count - 1) / 2))
    for i in order[:extra]:
        sizes[i] += 1
    return sizes


def mosfet(device, w, l, nf=1, name=None):
    """Multi-finger MOSFET: gates strapped on poly above the diffusion and contacted
    to met1 (G), sources strapped on met1 below (S), drains strapped on met2 across
    the fingers (D). The body (B) comes from a ring within RING_DISTANCE of the cell's
    box, and from tap columns on a met1 rail (port B) where the row is too tall for it."""
    kind = tech.device(device)
    w = tech.length("w", w, kind.min_w)
    l = tech.length("l", l, kind.min_l)
    nf = tech.count("nf", nf, 1)
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    cell = Cell(name or cell_name(device, w, l, nf), ports=["D", "G", "S", "B"])

    # ---------------------------------------------------------------
    # Fingers, S/D pieces and tap columns along the row
    # ---------------------------------------------------------------
    gates = []
    pieces = []          # (region index, left, right, contact centre)
    spans = []           # diffusion segments
    columns = []         # tap columns between segments
    x = 0.0
    finger = 0
    for size in segments(w, l, nf):
        start = x
        for i in range(size):
            if i == 0:
                pieces.append((finger, start, x + END_DIFF, x + END_DIFF - R["licon.11"] - CONTACT / 2))
                x += END_DIFF
            gates.append(x)
            x += l
            finger += 1
            if i == size - 1:
                pieces.append((finger, x, x + END_DIFF, x + R["licon.11"] + CONTACT / 2))
                x += END_DIFF
            else:
                pieces.append((finger, x, x + INNER_DIFF, x + INNER_DIFF / 2))
                x += INNER_DIFF
        spans.append(Box(start, 0, x, w))
        if finger < nf:
            column_x = x + R["difftap.3"]
            columns.append(Box(column_x, 0, column_x + TAP_WIDTH, w))
            x = column_x + TAP_WIDTH + R["difftap.3"]
    pieces = [(k, tech.snap(a), tech.snap(b), tech.snap(c)) for k, a, b, c in pieces]
    row = Box(0, 0, x, w)

    # ---------------------------------------------------------------
    # Diffusion, implants, markers and well
    # ---------------------------------------------------------------
    half_gap = R["difftap.3"] / 2
    for span in spans:
        cell.rect("diff", span)
        left = R["nsd.5a"] if span.x0 == 0 else half_gap
        right = R["nsd.5a"] if span.x1 == row.x1 else half_gap
        cell.rect(kind.implant, Box(span.x0 - left, -R["nsd.5a"], span.x1 + right, w + R["nsd.5a"]))
        for marker in kind.markers:
            cell.rect(marker, span.grow(R["lvtn.4b"] if marker == "lvtn" else R["hvtp.grow"]))
    for column in columns:
        cell.rect("tap", column)
        # the implants of diffusion and tap abut halfway across the gap
        cell.rect(kind.tap_implant, Box(column.x0 - half_gap, -R["nsd.5a"], column.x1 + half_gap, w + R["nsd.5a"]))
    if kind.in_nwell:
        cell.rect("nwell", row.grow(R["difftap.8"]))

    via_y = tech.snap(w / 2 - R["via.1a_a"] / 2)
    via_box_y = (via_y, via_y + R["via.1a_a"])
    drain_vias = []
    source_columns = []
    for k, left, right, center in pieces:
        half = CONTACT / 2
        contacts = cell.cuts("licon1", Box(center - half, R["licon.5c"], center + half, w - R["licon.5c"]),
                             CONTACT, R["licon.2"])
        low = min(box.y0 for box in contacts) - R["li.5"]
        high = max(box.y1 for box in contacts) + R["li.5"]
        if high - low < LI_SHORTEST:
            middle = (low + high) / 2
            low, high = middle - LI_SHORTEST / 2, middle + LI_SHORTEST / 2
        strip = cell.rect("li1", Box(center - half, tech.snap_down(low), center + half, tech.snap_up(high)))
        mcons = cell.cuts("mcon", strip, R["ct.1_a"], R["ct.2"])
        low = min(box.y0 for box in mcons) - R["m1.5"]
        high = max(box.y1 for box in mcons) + R["m1.5"]
        metal_half = SD_METAL / 2
        if k % 2:
            via = cell.rect("via", Box(center - R["via.1a_a"] / 2, via_box_y[0], center + R["via.1a_a"] / 2, via_box_y[1]))
            low = min(low, via.y0 - R["via.5a"])
            high = max(high, via.y1 + R["via.5a"])
            if (high - low) * SD_METAL < R["m1.6"]:
                extra = R["m1.6"] / SD_METAL - (high - low)
                low, high = low - extra / 2, high + extra / 2
            cell.rect("met1", Box(center - metal_half, tech.snap_down(low), center + metal_half, tech.snap_up(high)))
            drain_vias.append(via)
        else:
            source_columns.append((center, tech.snap_up(high)))

    # ---------------------------------------------------------------
    # Source bus on met1 below the diffusion
    # ---------------------------------------------------------------
    bus_top = -SOURCE_BUS_GAP
    bus = Box(source_columns[0][0] - SD_METAL / 2, bus_top - SOURCE_BUS_HEIGHT,
              source_columns[-1][0] + SD_METAL / 2, bus_top)
    cell.rect("met1", bus)
    for center, top in source_columns:
        cell.rect("met1", Box(center - SD_METAL / 2, bus_top - SOURCE_BUS_HEIGHT, center + SD_METAL / 2, top))

    # ---------------------------------------------------------------
    # Drain bus on met2 across the fingers
    # ---------------------------------------------------------------
    drain_bus = Box(drain_vias[0].x0 - R["m2.5"], via_box_y[0] - R["m2.4"],
                    drain_vias[-1].x1 + R["m2.5"], via_box_y[1] + R["m2.4"])
    cell.rect("met2", drain_bus)

    # ---------------------------------------------------------------
    # Tap columns on li1, down under the source bus to a met1 body rail
    # ---------------------------------------------------------------
    if columns:
        rail_top = bus.y0 - BODY_RAIL_GAP
        rail = Box(row.x0, rail_top - BODY_RAIL_HEIGHT, row.x1, rail_top)
        cell.rect("met1", rail)
        middle = (rail.y0 + rail.y1) / 2
        for column in columns:
            center = (column.x0 + column.x1) / 2
            half = CONTACT / 2
            contacts = cell.cuts("licon1", Box(column.x0 + R["licon.5c"], R["licon.7"],
                                               column.x1 - R["licon.5c"], w - R["licon.7"]),
                                 CONTACT, R["licon.2"])
            top = max(box.y1 for box in contacts) + R["li.5"]
            landing = Box(center - half, middle - half, center + half, middle + half)
            cell.rect("li1", Box(center - half, landing.y0, center + half, tech.snap_up(top)))
            cell.cuts("mcon", landing.snapped(), R["ct.1_a"], R["ct.2"])

    # ---------------------------------------------------------------
    # Gates and poly strap
    # ---------------------------------------------------------------
    contact_y = tech.snap(w + GATE_CONTACT_GAP)
    strap_low = contact_y - R["licon.8"]
    strap_high = contact_y + CONTACT + R["licon.8"]
    for x in gates:
        cell.rect("poly", Box(x, -R["poly.8"], x + l, strap_high))
    strap_x0, strap_x1 = gates[0], gates[-1] + l
    shortest = CONTACT + 2 * R["licon.8a"]
    if strap_x1 - strap_x0 < shortest:
        middle = (strap_x0 + strap_x1) / 2
        strap_x0 = tech.snap_down(middle - shortest / 2)
        strap_x1 = tech.snap_up(middle + shortest / 2)
    cell.rect("poly", Box(strap_x0, strap_low, strap_x1, strap_high))
    poly_contacts = cell.cuts("licon1", Box(strap_x0 + R["licon.8a"], contact_y,
                                            strap_x1 - R["licon.8a"], contact_y + CONTACT),
                              CONTACT, R["licon.2"])
    span = Box(poly_contacts[0].x0, contact_y, poly_contacts[-1].x1, contact_y + CONTACT)
    cell.rect("npc", span.grow(R["npc.grow"]))
    gate_li = cell.rect("li1", Box(span.x0 - R["li.5"], span.y0, span.x1 + R["li.5"], span.y1))
    gate_mcons = cell.cuts("mcon", gate_li, R["ct.1_a"], R["ct.2"])
    gate_metal = Box(gate_mcons[0].x0 - R["m1.5"], contact_y - R["791_m1.4"],
                     gate_mcons[-1].x1 + R["m1.5"], contact_y + CONTACT + R["791_m1.4"])
    shortest = R["m1.6"] / gate_metal.height
    if gate_metal.width < shortest:
        grow = tech.snap_up((shortest - gate_metal.width) / 2)
        gate_metal = gate_metal.grow(grow, 0)
    cell.rect("met1", gate_metal)

    # ---------------------------------------------------------------
    # Ports and netlist
    # ---------------------------------------------------------------
    cell.add_port("G", "met1", gate_metal)
    cell.add_port("S", "met1", bus)
    cell.add_port("D", "met2", drain_bus)
    if columns:
        cell.add_port("B", "met1", rail)

    drain_area = drain_perimeter = source_area = source_perimeter = 0.0
    for k, left, right, _ in pieces:
        length = right - left
        if k % 2:
            drain_area += length * w
            drain_perimeter += 2 * (length + w)
        else:
            source_area += length * w
            source_perimeter += 2 * (length + w)
    cell.geometry = {
        "device": device, "w": w, "l": l, "nf": nf,
        "ad": round(drain_area, 6), "as": round(source_area, 6),
        "pd": round(drain_perimeter, 6), "ps": round(source_perimeter, 6),
        "gates": [(tech.snap(x), tech.snap(x + l)) for x in gates],
        "tap_columns": [column.snapped() for column in columns],
        "ring_distance": RING_DISTANCE,
    }
    g = cell.geometry
    cell.devices.append(
        f"X0 D G S B {kind.model} w={_fmt(w * nf)} l={_fmt(l)} nf={nf} "
        f"ad={_fmt(g['ad'])} as={_fmt(g['as'])} pd={_fmt(g['pd'])} ps={_fmt(g['ps'])}")
    return cell
