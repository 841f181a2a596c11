# ======================================================================
# finger_row.py   shared-diffusion finger row of several devices
# ======================================================================

from dataclasses import dataclass

from spinel import tech
from spinel.primitives.cell import Box, Cell, Transistor

R = tech.RULES
DUMMY = "d"
BODY = "B"
# a diffusion break between two fingers: each side ends its own diffusion
BREAK = "|"

# ----------------------------------------------------------------------
# Fixed dimensions of the row
# ----------------------------------------------------------------------

CONTACT = R["licon.1"]
END_DIFF = max(R["poly.7"], R["licon.11"] + CONTACT + R["licon.5c"])
INNER_DIFF = 2 * R["licon.11"] + CONTACT
SD_METAL = max(R["ct.1_a"] + 2 * R["791_m1.4"], R["via.1a_a"] + 2 * R["via.4a"])
# a lone S/D li strip is kept 0.01 um over the li.6 area at li.1 width
LI_SHORTEST = 0.34
SOURCE_BUS_GAP = 0.25
SOURCE_BUS_HEIGHT = 0.30
BODY_RAIL_GAP = 0.25
BODY_RAIL_HEIGHT = 0.30
TAP_WIDTH = tech.snap(R["licon.1"] + 2 * R["licon.5c"])

# met2 tracks, each carrying one net across the row
TRACK = R["via.1a_a"] + 2 * R["m2.4"]
TRACK_PITCH = TRACK + R["m2.2"]
VIA_METAL = R["via.1a_a"] + 2 * R["via.5a"]
JOIN_WIDTH = SD_METAL
JOIN_PITCH = JOIN_WIDTH + R["m1.2"]

# gate levels: one poly strap height per gate net, so that straps of
# neighbouring fingers with different gates never meet
STRAP_HEIGHT = CONTACT + 2 * R["licon.8a"]
STRAP_SHORTEST = CONTACT + 2 * R["licon.8"]
LEVEL_PITCH = STRAP_HEIGHT + R["poly.2"]
# poly contacts clear the diffusion by licon.9 + psdm.5a with margin, and their li the S/D li
GATE_CONTACT_GAP = 0.27
# the S/D met1 reaches at most this far over the diffusion: licon.5c, li.5 and m1.5 less
# the mcon's own enclosure in li, which may be nil
S_D_METAL_OVER = -R["licon.5c"] + R["li.5"] + R["m1.5"]

# port layers: met2 tracks over the row, or met1 on the strips and the gate pad alone
PORT_LAYERS = ("met2", "met1")

# Magic's full rules grow each tap contact by 14.915 um (LU.2, LU.3); the margin is kept
LATCHUP_REACH = 14.5
# the body ring's tap contacts lie at most this far outside the cell's box
RING_DISTANCE = 1.0


def via(cell, x, y):
    """A via1 cut centred on (x, y)."""
    half = R["via.1a_a"] / 2
    return cell.rect("via", Box(x - half, y - half, x + half, y + half))


@dataclass(frozen=True)
class Finger:
    index: int
    key: str
    x: float            # left edge of the gate
    left: int           # S/D region on the left
    right: int


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def _check_pattern(pattern, devices, rail):
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"pattern: expected a string of finger keys, got {pattern!r}")
    for key in pattern:
        if key not in (DUMMY, BREAK) and not (key.isascii() and (key.isupper() or key.isdigit())):
            raise ValueError(f"pattern: finger key {key!r} is not an upper-case letter, a digit, "
                             f"{DUMMY!r} for a dummy or {BREAK!r} for a diffusion break")
    keys = pattern.replace(BREAK, "")
    if keys.strip(DUMMY) == "":
        raise ValueError(f"pattern: {pattern!r} holds no device finger")
    if DUMMY in pattern.strip(DUMMY).replace(BREAK, ""):
        raise ValueError(f"pattern: {pattern!r} has a dummy between device fingers; dummies stand only "
                         f"at the row's ends")
    for index, key in enumerate(pattern):
        if key != BREAK:
            continue
        if index in (0, len(pattern) - 1) or BREAK in (pattern[index - 1], pattern[index + 1]):
            raise ValueError(f"pattern: {pattern!r} has a break that does not stand between two fingers")
        if DUMMY in (pattern[index - 1], pattern[index + 1]):
            raise ValueError(f"pattern: {pattern!r} has a break beside a dummy; dummies close the row's "
                             f"ends, breaks stand between device fingers")
    if not isinstance(devices, dict) or not devices:
        raise ValueError(f"devices: expected a dict of key -> (drain, gate, source), got {devices!r}")
    nets = {}
    for key, terminals in devices.items():
        if not isinstance(key, str) or len(key) != 1 or key in (DUMMY, BREAK) or key not in keys:
            raise ValueError(f"devices: key {key!r} has no finger in pattern {pattern!r}")
        if not isinstance(terminals, (tuple, list)) or len(terminals) != 3:
            raise ValueError(f"devices: {key} needs (drain, gate, source), got {terminals!r}")
        for net in terminals:
            if not isinstance(net, str) or not net.isidentifier():
                raise ValueError(f"devices: {key} has net {net!r}, which is not a plain net name")
            # SPICE reads net names without case
            if net.upper() == BODY:
                raise ValueError(f"devices: {key} uses net {net}, which SPICE reads as the row's body {BODY}")
        drain, gate, source = terminals
        if drain == source:
            raise ValueError(f"devices: {key} has drain and source both on {drain}")
        for other, seen in nets.items():
            if seen[1] == gate and {seen[0], seen[2]} == {drain, source}:
                raise ValueError(f"devices: {other} and {key} are on the same nets {seen}; give them one key")
        nets[key] = tuple(terminals)
    spelled = {}
    for net in (net for terminals in nets.values() for net in terminals):
        first = spelled.setdefault(net.upper(), net)
        if first != net:
            raise ValueError(f"devices: nets {first} and {net} differ only in case, which SPICE joins")
    missing = sorted(set(keys) - set(nets) - {DUMMY})
    if missing:
        raise ValueError(f"devices: pattern {pattern!r} has fingers of {', '.join(missing)}, "
                         f"which have no nets")
    sources = list(dict.fromkeys(source for _, _, source in nets.values()))
    if rail is None:
        if len(sources) != 1:
            raise ValueError(f"rail: the devices have sources {', '.join(sources)}; name the one "
                             f"on the source bus")
        rail = sources[0]
    elif rail not in sources:
        raise ValueError(f"rail: {rail!r} is not the source of any device ({', '.join(sources)})")
    for key, (_, gate, _) in nets.items():
        if gate == rail:
            raise ValueError(f"devices: {key} has its gate on the source rail {rail}, as only a dummy may")
    return nets, rail


# ----------------------------------------------------------------------
# Nets of the S/D regions
# ----------------------------------------------------------------------

def wire(pattern, devices, rail):
    """The net of every S/D region: each device finger between its drain and its
    source, regions touched only by dummies on the rail. Each diffusion between
    breaks has one region more than it has fingers, and is wired on its own. Of all
    wirings the one with the fewest regions off the rail is taken, so drain area
    stays small; a pattern that no wiring serves is refused."""
    nets = []
    offset = 0
    for segment in pattern.split(BREAK):
        nets += _wire_segment(segment, devices, rail, offset, pattern)
        offset += len(segment)
    return nets


def _wire_segment(pattern, devices, rail, offset, whole):
    count = len(pattern)

    def on_rail_only(region):
        touching = [pattern[i] for i in (region - 1, region) if 0 <= i < count]
        return all(key == DUMMY for key in touching)

    def choices(region):
        if on_rail_only(region):
            return [rail]
        key = pattern[region] if region < count and pattern[region] != DUMMY else pattern[region - 1]
        drain, _, source = devices[key]
        return [source, drain]

    def beside_dummy(region):
        return any(pattern[i] == DUMMY for i in (region - 1, region) if 0 <= i < count)

    # net of the region -> (regions off the rail, of them those beside a dummy,
    # order of preference, nets so far); a drain beside a dummy would put a device
    # on that drain, so of two wirings with as few regions off the rail the one
    # with fewer such regions is taken
    states = {}
    for net in choices(0):
        flag = int(net != rail)
        states.setdefault(net, (flag, flag * beside_dummy(0), (flag,), [net]))
    for index, key in enumerate(pattern):
        following = {}
        for net, (cost, beside, order, path) in states.items():
            if key == DUMMY:
                options = choices(index + 1)
            else:
                drain, _, source = devices[key]
                if net == source:
                    options = [drain]
                elif net == drain:
                    options = [source]
                else:
                    options = []
            for option in options:
                flag = int(option != rail)
                candidate = (cost + flag, beside + flag * beside_dummy(index + 1), order + (flag,),
                             path + [option])
                best = following.get(option)
                if best is None or candidate[:3] < best[:3]:
                    following[option] = candidate
        if not following:
            drain, _, source = devices[key]
            left = ", ".join(sorted(states))
            raise ValueError(f"pattern: {whole!r} cannot be wired: finger {offset + index} ({key}) needs its "
                             f"drain {drain} or source {source} on its left, where the fingers before "
                             f"it leave {left}")
        states = following
    best = min(states.values(), key=lambda state: state[:3])
    return best[3]


# ----------------------------------------------------------------------
# Latch-up reach
# ----------------------------------------------------------------------

def ring_reach(diffusion, hole, columns=()):
    """The largest distance (um) from a point of the diffusion boxes to the nearest
    tap: a side of a ring whose contacts line the box hole, each side of full length,
    or a tap column (the box of its contacts) that spans the diffusion within reach."""
    worst = 0.0
    for box in diffusion:
        left, right = hole.x0, hole.x1
        for column in columns:
            if column.y0 - LATCHUP_REACH <= box.y0 and box.y1 <= column.y1 + LATCHUP_REACH:
                if column.x1 <= box.x0:
                    left = max(left, column.x1)
                elif column.x0 >= box.x1:
                    right = min(right, column.x0)
        worst = max(worst, min(box.x1 - left, right - box.x0, (right - left) / 2,
                               box.y1 - hole.y0, hole.y1 - box.y0, hole.height / 2))
    return round(worst, 4)


def segments(count, l, split):
    """Finger counts of the diffusion segments: one, or, where split, as few as keep
    every segment within reach of a tap column or the ring on either side."""
    if not split:
        return [count]
    longest = 2 * (LATCHUP_REACH - RING_DISTANCE)
    most = max(1, int((longest - 2 * END_DIFF + INNER_DIFF) // (l + INNER_DIFF)))
    pieces = -(-count // most)
    if pieces % 2 == 0 and count % pieces % 2:
        # an odd remainder over an even number of segments cannot be shared out
        # symmetrically, and an asymmetric split moves the columns off the centroid
        pieces += 1
    base, extra = divmod(count, pieces)
    sizes = [base] * pieces
    if extra % 2:
        sizes[pieces // 2] += 1
    # the other larger segments go in mirrored pairs, from the middle out
    left = (pieces - 1) // 2 - pieces % 2
    right = pieces // 2 + pieces % 2
    for step in range(extra // 2):
        sizes[left - step] += 1
        sizes[right + step] += 1
    return sizes


# ----------------------------------------------------------------------
# The row
# ----------------------------------------------------------------------

def cell_name(device, w, l, pattern, port_layer="met2"):
    name = f"{device}_w{tech.name_text(w)}_l{tech.name_text(l)}_{pattern.replace(BREAK, '_')}"
    return name if port_layer == "met2" else f"{name}_m1"


@dataclass
class Row:
    """What the steps of finger_row share: the parameters, then what each step adds."""
    kind: tech.Device
    w: float
    l: float
    pattern: str
    devices: dict
    rail: str
    nets: list
    cell: Cell
    port_layer: str = "met2"
    # heights and levels
    track_y: dict = None
    level: dict = None
    dummy_level: int = 0
    base: float = 0.0
    split: bool = False
    # fingers and segments
    fingers: list = None
    pieces: list = None
    spans: list = None
    columns: list = None
    box: Box = None
    # S/D contacts, source bus and tracks
    rail_columns: list = None
    bus: Box = None
    end_strips: dict = None
    tracks: dict = None
    gate_tracks: dict = None
    body_rail: Box = None
    column_contacts: list = None
    # met1 ports: the drain strips, the bar that joins them, the gate pad
    drain_strips: list = None
    bar_y: tuple = None
    bar: Box = None
    gate_pad: Box = None

    @property
    def keys(self):
        """The finger keys, without the breaks."""
        return self.pattern.replace(BREAK, "")

    @property
    def count(self):
        return len(self.keys)

    @property
    def last_region(self):
        return len(self.nets) - 1

    @property
    def breaks(self):
        """The indices of the fingers that begin a diffusion after a break."""
        found, index = [], 0
        for key in self.pattern:
            if key == BREAK:
                found.append(index)
            else:
                index += 1
        return found

    @property
    def track_nets(self):
        return list(self.track_y)

    @property
    def gate_nets(self):
        return list(self.level)


def finger_row(device, w, l, pattern, devices, rail=None, ports=None, name=None, port_layer="met2"):
    """One diffusion of fingers, each of a device of devices (key -> drain, gate,
    source nets) or a dummy (d) at the row's ends. The rail net is the source bus on
    met1 below the row; every other S/D net has a met2 track over or just above the
    diffusion, and every gate net a poly strap level with a met2 track above that.
    Dummy gates are tied to the rail at the row's ends. The body (B) comes from a
    ring within RING_DISTANCE of the cell's box, and from tap columns on a met1 rail
    (port B) where the row is too tall for it. ports gives the order of the nets in
    the subcircuit (default: as they first appear in devices). With port_layer met1
    a row of one device draws no met2 and no via: the drain port is its first met1
    drain strip, a met1 bar over the gates joins several, and the gate port is the
    met1 pad of its strap."""
    kind = tech.device(device)
    w = tech.length("w", w, kind.min_w)
    l = tech.length("l", l, kind.min_l)
    devices, rail = _check_pattern(pattern, devices, rail)
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    _check_port_layer("port_layer", port_layer)
    nets = wire(pattern, devices, rail)
    order = _port_order(devices, ports)
    row = Row(kind, w, l, pattern, devices, rail, nets, None, port_layer)
    _heights(row)
    if port_layer == "met1":
        reason = _met1_refusal(row)
        if reason:
            raise ValueError(f"port_layer: {reason}")
    cell = Cell(name or cell_name(device, w, l, pattern, port_layer), ports=order + [BODY])
    row.cell = cell

    _fingers(row)
    _diffusion(row)
    track_vias = _source_drain(row)
    _source_bus(row)
    _tracks(row, track_vias)
    _tap_columns(row)
    _gates(row)
    _joins(row)
    _ports(row, order)
    _netlist(row)
    cell.geometry = {
        "device": device, "w": w, "l": l, "pattern": pattern, "rail": rail,
        "nets": nets,
        "fingers": [(f.key, tech.snap(f.x), tech.snap(f.x + l)) for f in row.fingers],
        "tap_columns": row.columns,
        "tap_contacts": row.column_contacts,
        "diffusion": row.spans,
        "ring_distance": RING_DISTANCE,
        "port_layer": port_layer,
    }
    return cell


def _check_port_layer(parameter, value):
    if not isinstance(value, str) or value not in PORT_LAYERS:
        raise ValueError(f"{parameter}: expected one of {', '.join(PORT_LAYERS)}, got {value!r}")
    return value


def met1_refusal(device, w, l, pattern, devices, rail=None):
    """Why a row cannot have met1 ports, or None; the parameters are checked first."""
    kind = tech.device(device)
    w = tech.length("w", w, kind.min_w)
    l = tech.length("l", l, kind.min_l)
    devices, rail = _check_pattern(pattern, devices, rail)
    row = Row(kind, w, l, pattern, devices, rail, wire(pattern, devices, rail), None, "met1")
    _heights(row)
    return _met1_refusal(row)


def _met1_refusal(row):
    if len(row.devices) != 1:
        return (f"met1 ports are drawn for a row of one device, and {row.pattern!r} has "
                f"{len(row.devices)}; the others need met2 tracks")
    (drain, gate, _), = row.devices.values()
    if gate == drain:
        return f"met1 ports cannot join the gate to its own drain {drain}, which needs a met2 join"
    if BREAK in row.pattern:
        return f"met1 ports join the drains over one diffusion, and {row.pattern!r} has a break"
    if row.split:
        return (f"w = {row.w} um makes the row too tall for its ring's reach, and the tap columns would "
                f"part the gate strap, which met1 ports do not join")
    return None


def _port_order(devices, ports):
    order = []
    for terminals in devices.values():
        for net in terminals:
            if net not in order:
                order.append(net)
    if ports is not None:
        if (not isinstance(ports, (list, tuple)) or not all(isinstance(net, str) for net in ports)
                or sorted(ports) != sorted(order)):
            raise ValueError(f"ports: expected an order of exactly the nets {', '.join(order)}, got {ports!r}")
        order = list(ports)
    return order


# ----------------------------------------------------------------------
# Heights: S/D tracks, then gate levels
# ----------------------------------------------------------------------

def _heights(row):
    w, devices, pattern = row.w, row.devices, row.pattern
    gate_nets = list(dict.fromkeys(devices[key][1] for key in row.keys if key != DUMMY))
    row.level = {net: i for i, net in enumerate(gate_nets)}
    if row.port_layer == "met1":
        _met1_heights(row)
    else:
        track_nets = [net for net in dict.fromkeys(row.nets) if net != row.rail]
        top_centre = max(w - TRACK / 2, TRACK / 2 + (len(track_nets) - 1) * TRACK_PITCH)
        row.track_y = {net: tech.snap(top_centre - i * TRACK_PITCH) for i, net in enumerate(track_nets)}

        # the heights above the diffusion do not depend on the columns, so the
        # vertical reach is known before the row is laid out along x
        strip_top = max([w + S_D_METAL_OVER] + [y + R["via.1a_a"] / 2 + R["via.5a"] for y in row.track_y.values()])
        track_top = max(row.track_y.values(), default=0.0) + TRACK / 2
        row.base = tech.snap_up(max(w + GATE_CONTACT_GAP,
                                    strip_top + R["m1.2"] + R["m1.5"],
                                    track_top + R["m2.2"] + TRACK / 2 - CONTACT / 2))
    row.dummy_level = _dummy_level(row.keys, devices, row.level)
    levels = max(len(gate_nets), row.dummy_level + 1)
    row_top = row.base + (levels - 1) * LEVEL_PITCH + CONTACT + R["npc.grow"]
    row_bottom = -(SOURCE_BUS_GAP + SOURCE_BUS_HEIGHT)
    # the diffusion point furthest from both the ring's sides below and above
    vertical = (row_top - row_bottom) / 2 + RING_DISTANCE
    row.split = vertical > LATCHUP_REACH


def _cut_span(low, high, size, space):
    """The first and last edge of the centred array that Cell.cuts puts between low and high."""
    count = tech.cut_count(high - low, size, space)
    start = tech.snap_down(low + (high - low - count * size - (count - 1) * space) / 2)
    return start, tech.snap(start + count * size + (count - 1) * space)


def _strip(w):
    """The y extents of an S/D region's licons and li1, and with met1 ports of a
    drain's met1 and the top of the rail's, as _source_drain draws them."""
    contacts = _cut_span(R["licon.5c"], w - R["licon.5c"], CONTACT, R["licon.2"])
    low, high = contacts[0] - R["li.5"], contacts[1] + R["li.5"]
    if high - low < LI_SHORTEST:
        middle = (low + high) / 2
        low, high = middle - LI_SHORTEST / 2, middle + LI_SHORTEST / 2
    li = (tech.snap_down(low), tech.snap_up(high))
    bottom, top = _cut_span(*li, R["ct.1_a"], R["ct.2"])
    drain = (tech.snap(top - R["ct.1_a"] - R["m1.5"]), tech.snap(top + R["m1.5"]))
    return contacts, li, drain, tech.snap(bottom + R["ct.1_a"] + R["m1.5"])


def _drain_metal(low, high):
    """A lone drain strip, grown about its middle to the met1 area."""
    if (high - low) * SD_METAL < R["m1.6"]:
        extra = R["m1.6"] / SD_METAL - (high - low)
        low, high = low - extra / 2, high + extra / 2
    return tech.snap_down(low), tech.snap_up(high)


def _met1_heights(row):
    """No tracks: each drain's met1 covers its highest mcon, and several drains are
    joined by a met1 bar above them. The gate contacts stand as low as the rules
    let them: clear of the diffusion, the S/D contacts' npc, li1 and the met1 below."""
    row.track_y = {}
    contacts, li, (low, high), rail_top = _strip(row.w)
    drains = [net for net in row.nets if net != row.rail]
    if len(drains) > 1:
        bottom = max(tech.snap_up(rail_top + R["m1.2"]), tech.snap(high - R["m1.1"]))
        row.bar_y = (bottom, tech.snap(bottom + R["m1.1"]))
        top = row.bar_y[1]
    else:
        top = _drain_metal(low, high)[1]
    diffusion = R["licon.14"] if row.kind.polarity == "n" else max(R["licon.14"], R["licon.9 + psdm.5a"])
    row.base = tech.snap_up(max(row.w + diffusion, contacts[1] + R["licon.4"] + R["npc.grow"],
                                li[1] + R["li.3"], top + R["m1.2"] + R["m1.5"]))


# ----------------------------------------------------------------------
# Fingers, S/D pieces and tap columns along the row
# ----------------------------------------------------------------------

def _fingers(row):
    """Fingers left to right. Diffusion ends at a break, which adds a region, and at
    a tap column, whose two pieces keep one region."""
    w, l, keys, count = row.w, row.l, row.keys, row.count
    if row.breaks:
        if row.split:
            raise ValueError(f"w: {w} um fingers make the row too tall for its ring's reach and need tap "
                             f"columns, which a row with diffusion breaks does not draw")
        sizes = [len(part) for part in row.pattern.split(BREAK)]
    else:
        sizes = segments(count, l, row.split)
    fingers = []
    pieces = []          # (region, left, right, contact centre)
    spans = []           # diffusion segments
    columns = []         # tap columns between segments
    x = 0.0
    index = 0
    region = 0
    for size in sizes:
        start = x
        for i in range(size):
            if i == 0:
                pieces.append((region, start, x + END_DIFF, x + END_DIFF - R["licon.11"] - CONTACT / 2))
                x += END_DIFF
            fingers.append(Finger(index, keys[index], tech.snap(x), region, region + 1))
            x += l
            index += 1
            region += 1
            if i == size - 1:
                pieces.append((region, x, x + END_DIFF, x + R["licon.11"] + CONTACT / 2))
                x += END_DIFF
            else:
                pieces.append((region, x, x + INNER_DIFF, x + INNER_DIFF / 2))
                x += INNER_DIFF
        spans.append(Box(start, 0, x, w).snapped())
        if index < count and row.breaks:
            x += R["difftap.3"]
            region += 1
        elif index < count:
            column_x = x + R["difftap.3"]
            columns.append(Box(column_x, 0, column_x + TAP_WIDTH, w).snapped())
            x = column_x + TAP_WIDTH + R["difftap.3"]
    row.fingers = fingers
    row.pieces = [(k, tech.snap(a), tech.snap(b), tech.snap(c)) for k, a, b, c in pieces]
    row.spans = spans
    row.columns = columns
    row.box = Box(0, 0, x, w).snapped()


def _diffusion(row):
    """Diffusion, implants, markers and well."""
    cell, kind, w = row.cell, row.kind, row.w
    half_gap = R["difftap.3"] / 2
    for span in row.spans:
        cell.rect("diff", span)
        left = R["nsd.5a"] if span.x0 == 0 else half_gap
        right = R["nsd.5a"] if span.x1 == row.box.x1 else half_gap
        cell.rect(kind.implant, Box(span.x0 - left, -R["nsd.5a"], span.x1 + right, w + R["nsd.5a"]))
        for marker in kind.markers:
            cell.rect(marker, span.grow(R["lvtn.4b"] if marker == "lvtn" else R["hvtp.grow"]))
    for column in row.columns:
        cell.rect("tap", column)
        # the implants of diffusion and tap abut halfway across the gap
        cell.rect(kind.tap_implant, Box(column.x0 - half_gap, -R["nsd.5a"], column.x1 + half_gap, w + R["nsd.5a"]))
    if kind.in_nwell:
        cell.rect("nwell", row.box.grow(R["difftap.8"]))


# ----------------------------------------------------------------------
# S/D contacts, li and met1 strips, vias to the tracks
# ----------------------------------------------------------------------

def _source_drain(row):
    """Every S/D region's contacts and strips; returns the via1 cuts of each track net."""
    cell, w = row.cell, row.w
    track_vias = {net: [] for net in row.track_nets}
    row.rail_columns = []
    row.drain_strips = []
    for region, left, right, center in row.pieces:
        half = CONTACT / 2
        contacts = cell.cuts("licon1", Box(center - half, R["licon.5c"], center + half, w - R["licon.5c"]),
                             CONTACT, R["licon.2"])
        low = min(box.y0 for box in contacts) - R["li.5"]
        high = max(box.y1 for box in contacts) + R["li.5"]
        if high - low < LI_SHORTEST:
            middle = (low + high) / 2
            low, high = middle - LI_SHORTEST / 2, middle + LI_SHORTEST / 2
        strip = cell.rect("li1", Box(center - half, tech.snap_down(low), center + half, tech.snap_up(high)))
        net = row.nets[region]
        if row.port_layer == "met1":
            # li1 carries the region, and met1 takes it from the one mcon at the
            # strip's end: the rail's lowest, a drain's highest
            first, last = _cut_span(strip.y0, strip.y1, R["ct.1_a"], R["ct.2"])
            bottom = first if net == row.rail else tech.snap(last - R["ct.1_a"])
            mcons = [cell.rect("mcon", Box(center - half, bottom, center + half, bottom + R["ct.1_a"]))]
        else:
            mcons = cell.cuts("mcon", strip, R["ct.1_a"], R["ct.2"])
        low = min(box.y0 for box in mcons) - R["m1.5"]
        high = max(box.y1 for box in mcons) + R["m1.5"]
        metal_half = SD_METAL / 2
        if net == row.rail:
            row.rail_columns.append((region, center, tech.snap_up(high)))
            continue
        if row.port_layer == "met1":
            low, high = (low, row.bar_y[1]) if row.bar_y else _drain_metal(low, high)
            row.drain_strips.append(cell.rect("met1", Box(center - metal_half, tech.snap_down(low),
                                                          center + metal_half, tech.snap_up(high))))
            continue
        y = row.track_y[net]
        cut = via(cell, center, y)
        low = min(low, cut.y0 - R["via.5a"])
        high = max(high, cut.y1 + R["via.5a"])
        if (high - low) * SD_METAL < R["m1.6"]:
            extra = R["m1.6"] / SD_METAL - (high - low)
            low, high = low - extra / 2, high + extra / 2
        cell.rect("met1", Box(center - metal_half, tech.snap_down(low), center + metal_half, tech.snap_up(high)))
        track_vias[net].append(cut)
    return track_vias


def _source_bus(row):
    """The rail on met1 below the diffusion, with a strip up to each of its regions."""
    cell = row.cell
    bus_top = -SOURCE_BUS_GAP
    dummy_ends = {0: row.keys[0] == DUMMY, row.last_region: row.keys[-1] == DUMMY}
    row.bus = Box(row.rail_columns[0][1] - SD_METAL / 2, bus_top - SOURCE_BUS_HEIGHT,
                  row.rail_columns[-1][1] + SD_METAL / 2, bus_top)
    cell.rect("met1", row.bus)
    row.end_strips = {}
    for region, center, top in row.rail_columns:
        strip = cell.rect("met1", Box(center - SD_METAL / 2, bus_top - SOURCE_BUS_HEIGHT, center + SD_METAL / 2, top))
        if dummy_ends.get(region):
            row.end_strips[region] = strip


def _tracks(row, track_vias):
    """One met2 track per S/D net off the rail, drawn once the joins have reached it;
    with met1 ports the bar over the drain strips instead."""
    row.tracks = {}
    if row.bar_y:
        strips = row.drain_strips
        row.bar = row.cell.rect("met1", Box(strips[0].x0, row.bar_y[0], strips[-1].x1, row.bar_y[1]))
    for net in row.track_nets:
        vias = track_vias[net]
        y = row.track_y[net]
        row.tracks[net] = Box(min(v.x0 for v in vias) - R["m2.5"], y - TRACK / 2,
                              max(v.x1 for v in vias) + R["m2.5"], y + TRACK / 2)


# ----------------------------------------------------------------------
# Tap columns on li1, down under the source bus to a met1 body rail
# ----------------------------------------------------------------------

def _tap_columns(row):
    cell, w = row.cell, row.w
    row.body_rail = None
    row.column_contacts = []
    if not row.columns:
        return
    rail_top = row.bus.y0 - BODY_RAIL_GAP
    row.body_rail = cell.rect("met1", Box(row.box.x0, rail_top - BODY_RAIL_HEIGHT, row.box.x1, rail_top))
    middle = (row.body_rail.y0 + row.body_rail.y1) / 2
    for column in row.columns:
        center = (column.x0 + column.x1) / 2
        half = CONTACT / 2
        contacts = cell.cuts("licon1", Box(column.x0 + R["licon.5c"], R["licon.7"],
                                           column.x1 - R["licon.5c"], w - R["licon.7"]),
                             CONTACT, R["licon.2"])
        row.column_contacts.append(Box(min(b.x0 for b in contacts), min(b.y0 for b in contacts),
                                       max(b.x1 for b in contacts), max(b.y1 for b in contacts)))
        top = max(box.y1 for box in contacts) + R["li.5"]
        landing = Box(center - half, middle - half, center + half, middle + half)
        cell.rect("li1", Box(center - half, landing.y0, center + half, tech.snap_up(top)))
        cell.cuts("mcon", landing.snapped(), R["ct.1_a"], R["ct.2"])


# ----------------------------------------------------------------------
# Gates: one poly strap per run of fingers with one gate net
# ----------------------------------------------------------------------

def _gate_runs(row):
    runs = []
    for finger in row.fingers:
        gate = row.rail if finger.key == DUMMY else row.devices[finger.key][1]
        same_segment = runs and not any(runs[-1][1][-1].x < column.x0 < finger.x for column in row.columns)
        if same_segment and runs[-1][0] == gate:
            runs[-1][1].append(finger)
        else:
            runs.append((gate, [finger]))
    return runs


def _gates(row):
    """Straps, poly contacts and pads of every run; dummy pads go to the rail's end
    strips, the others by via1 to a met2 track per gate net."""
    cell, l = row.cell, row.l
    gate_vias = {net: [] for net in row.gate_nets}
    npc_span = None
    dummy_pads = []
    for gate, members in _gate_runs(row):
        step = row.dummy_level if gate == row.rail else row.level[gate]
        contact_y = row.base + step * LEVEL_PITCH
        strap_low = contact_y - R["licon.8a"]
        strap_high = contact_y + CONTACT + R["licon.8a"]
        for finger in members:
            cell.rect("poly", Box(finger.x, -R["poly.8"], finger.x + l, strap_high))
        strap_x0, strap_x1 = members[0].x, members[-1].x + l
        if strap_x1 - strap_x0 < STRAP_SHORTEST:
            middle = (strap_x0 + strap_x1) / 2
            strap_x0 = tech.snap_down(middle - STRAP_SHORTEST / 2)
            strap_x1 = tech.snap_up(middle + STRAP_SHORTEST / 2)
        cell.rect("poly", Box(strap_x0, strap_low, strap_x1, strap_high))
        poly_contacts = cell.cuts("licon1", Box(strap_x0 + R["licon.8"], contact_y,
                                                strap_x1 - R["licon.8"], contact_y + CONTACT),
                                  CONTACT, R["licon.2"])
        span = Box(poly_contacts[0].x0, contact_y, poly_contacts[-1].x1, contact_y + CONTACT)
        npc_span = span if npc_span is None else npc_span.union(span)
        gate_li = cell.rect("li1", Box(span.x0 - R["li.5"], span.y0, span.x1 + R["li.5"], span.y1))
        gate_mcons = cell.cuts("mcon", gate_li, R["ct.1_a"], R["ct.2"])
        if row.port_layer == "met1" and gate != row.rail:
            row.gate_pad = cell.rect("met1", _gate_pad(gate_mcons, contact_y))
            continue
        middle = tech.snap((span.x0 + span.x1) / 2)
        pad_x0 = min(gate_mcons[0].x0 - R["m1.5"], middle - VIA_METAL / 2)
        pad_x1 = max(gate_mcons[-1].x1 + R["m1.5"], middle + VIA_METAL / 2)
        pad = cell.rect("met1", Box(pad_x0, contact_y - R["m1.5"], pad_x1, contact_y + CONTACT + R["m1.5"]))
        if gate == row.rail:
            dummy_pads.append(pad)
            continue
        via_y = contact_y + CONTACT / 2
        gate_vias[gate].append(via(cell, middle, via_y))
    cell.rect("npc", npc_span.grow(R["npc.grow"]))

    # dummy gates reach the rail through the row's end strips
    for pad in dummy_pads:
        region = 0 if pad.x0 < row.box.x1 / 2 else row.last_region
        strip = row.end_strips[region]
        cell.rect("met1", Box(strip.x0, strip.y0, strip.x1, pad.y1))
        cell.rect("met1", Box(min(strip.x0, pad.x0), pad.y0, max(strip.x1, pad.x1), pad.y1))

    row.gate_tracks = {}
    for net in row.gate_nets if row.port_layer == "met2" else ():
        vias = gate_vias[net]
        y = (vias[0].y0 + vias[0].y1) / 2
        row.gate_tracks[net] = Box(min(v.x0 for v in vias) - R["m2.5"], y - TRACK / 2,
                                   max(v.x1 for v in vias) + R["m2.5"], y + TRACK / 2)


def _gate_pad(mcons, contact_y):
    """The least met1 over a strap's mcons, grown along the strap to the met1 area."""
    x0, x1 = mcons[0].x0 - R["m1.5"], mcons[-1].x1 + R["m1.5"]
    y0, y1 = contact_y - R["m1.5"], contact_y + CONTACT + R["m1.5"]
    if (x1 - x0) * (y1 - y0) < R["m1.6"]:
        extra = R["m1.6"] / (y1 - y0) - (x1 - x0)
        x0, x1 = x0 - extra / 2, x1 + extra / 2
    return Box(tech.snap_down(x0), y0, tech.snap_up(x1), y1)


# ----------------------------------------------------------------------
# Joins right of the row for nets on both an S/D track and a gate track
# ----------------------------------------------------------------------

def _joins(row):
    cell, tracks, gate_tracks = row.cell, row.tracks, row.gate_tracks
    joined = [net for net in row.gate_nets if net in tracks]
    if joined:
        right = cell.bbox(["met1"]).x1 + R["m1.2"]
        for i, net in enumerate(joined):
            x0 = tech.snap_up(right + i * JOIN_PITCH)
            x1 = x0 + JOIN_WIDTH
            middle = (x0 + x1) / 2
            ends = [via(cell, middle, (box.y0 + box.y1) / 2) for box in (tracks[net], gate_tracks[net])]
            cell.rect("met1", Box(x0, ends[0].y0 - R["via.5a"], x1, ends[1].y1 + R["via.5a"]))
            reach = ends[0].x1 + R["m2.5"]
            tracks[net] = Box(tracks[net].x0, tracks[net].y0, reach, tracks[net].y1)
            gate_tracks[net] = Box(gate_tracks[net].x0, gate_tracks[net].y0, reach, gate_tracks[net].y1)
    for box in list(tracks.values()) + list(gate_tracks.values()):
        cell.rect("met2", box)


def _ports(row, order):
    cell = row.cell
    for net in order:
        if net == row.rail:
            cell.add_port(net, "met1", row.bus)
        elif row.port_layer == "met1":
            gate = net not in row.nets
            cell.add_port(net, "met1", row.gate_pad if gate else row.drain_strips[0])
        elif net in row.tracks:
            cell.add_port(net, "met2", row.tracks[net])
        else:
            cell.add_port(net, "met2", row.gate_tracks[net])
    if row.body_rail is not None:
        cell.add_port(BODY, "met1", row.body_rail)


# ----------------------------------------------------------------------
# Netlist: every S/D region shared equally by the fingers it touches
# ----------------------------------------------------------------------

def _netlist(row):
    w, l, nets, rail, devices = row.w, row.l, row.nets, row.rail, row.devices
    shares = {}
    for region, left, right, _ in row.pieces:
        # a region split by a tap column is two pieces, each touching one finger
        touching = [f for f in row.fingers if abs(f.x - right) < 1e-6 or abs(f.x + l - left) < 1e-6]
        length = right - left
        for finger in touching:
            shares.setdefault(finger.index, []).append((nets[region], length * w, 2 * (length + w),
                                                        len(touching)))
    groups = {}
    for finger in row.fingers:
        if finger.key == DUMMY:
            left_net, right_net = nets[finger.left], nets[finger.right]
            drain = right_net if left_net == rail else left_net
            terminals = (drain, rail, rail)
            key = ("dummy", terminals)
        else:
            terminals = devices[finger.key]
            key = (finger.key, terminals)
        groups.setdefault(key, []).append(finger)

    dummy_number = 0
    # devices in the order given, dummies after them
    ordered = sorted(groups.items(), key=lambda item: (item[0][0] == "dummy",
                     list(devices).index(item[0][0]) if item[0][0] != "dummy" else 0))
    for (key, (drain, gate, source)), members in ordered:
        ad = as_ = pd = ps = 0.0
        for finger in members:
            for net, area, perimeter, touching in shares[finger.index]:
                if net == drain and drain != source:
                    ad += area / touching
                    pd += perimeter / touching
                else:
                    as_ += area / touching
                    ps += perimeter / touching
        if key == "dummy":
            label = f"DUMMY{dummy_number}"
            dummy_number += 1
        else:
            label = key
        row.cell.transistors.append(Transistor(
            label, row.kind.model, drain, gate, source, BODY, round(w * len(members), 6), l, len(members),
            round(ad, 6), round(as_, 6), round(pd, 6), round(ps, 6), dummy=key == "dummy"))


def _dummy_level(pattern, devices, level):
    """The gate level of the dummies: the lowest one whose gate net has no finger
    beside a dummy, else a level of their own above the others."""
    if DUMMY not in pattern:
        return len(level)
    beside = set()
    for i, key in enumerate(pattern):
        if key == DUMMY:
            for j in (i - 1, i + 1):
                if 0 <= j < len(pattern) and pattern[j] != DUMMY:
                    beside.add(devices[pattern[j]][1])
    for net, step in sorted(level.items(), key=lambda item: item[1]):
        if net not in beside:
            return step
    return len(level)
