# ======================================================================
# mim.py   cap_mim_m3_1 unit arrays on one bottom plate
# ======================================================================

from collections.abc import Sequence
from dataclasses import dataclass
from numbers import Integral

from spinel import tech
from spinel.primitives.cell import Box, Cell

R = tech.RULES

GAP = R["capm.2a"]
# a via3 row between the outer capm edge and the plate's edge, for the dummies
MARGIN = tech.snap_up(R["capm.5"] + R["via3.1_a"] + R["via3.5"])


@dataclass(frozen=True)
class Capacitor:
    """One cap_mim_m3_1 unit of a subcircuit, top plate first."""
    name: str
    top: str
    bottom: str
    w: float
    l: float

    def spice(self):
        return f"X{self.name} {self.top} {self.bottom} {tech.MIM['model']} w={self.w:.6g} l={self.l:.6g}"


def cell_name(w, l, rows, columns, dummies):
    ring = "_d1" if dummies else ""
    return f"mim_w{tech.name_text(w)}_l{tech.name_text(l)}_{rows}x{columns}{ring}"


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def _unit(name, value):
    value = tech.length(name, value, tech.MIM["min"])
    if value > tech.MIM["max"] + 1e-9:
        raise ValueError(f"{name}: {value} um is above the kit's largest cap_mim_m3_1 side of {tech.MIM['max']} um")
    return value


def _net(parameter, value):
    if not isinstance(value, str) or not value.isidentifier():
        raise ValueError(f"{parameter}: {value!r} is not a plain net name")
    return value


def _grid(nets, rows, columns, bottom):
    """nets as rows (row 0 at the bottom) of columns names each."""
    if isinstance(nets, str):
        nets = [[nets] * columns for _ in range(rows)]
    if not isinstance(nets, Sequence) or len(nets) != rows:
        raise ValueError(f"nets: expected one net name or {rows} rows of net names")
    grid = []
    for r, row in enumerate(nets):
        if isinstance(row, str) or not isinstance(row, Sequence) or len(row) != columns:
            raise ValueError(f"nets: row {r} must hold {columns} net names")
        grid.append([_net(f"nets[{r}][{c}]", net) for c, net in enumerate(row)])
        if bottom in grid[-1]:
            raise ValueError(f"nets: row {r} puts a top plate on the bottom plate net {bottom}, which "
                             f"shorts the unit; ask for dummies instead")
    return grid


def _groups(grid, net):
    """How many groups the units of one net form, joining side neighbours."""
    places = {(r, c) for r, row in enumerate(grid) for c, name in enumerate(row) if name == net}
    count = 0
    while places:
        count += 1
        waiting = [places.pop()]
        while waiting:
            r, c = waiting.pop()
            for step in ((r + 1, c), (r - 1, c), (r, c + 1), (r, c - 1)):
                if step in places:
                    places.remove(step)
                    waiting.append(step)
    return count


# ----------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------

def mim_array(w, l, rows, columns, nets="TOP", bottom="BOT", dummies=False, name=None):
    """rows x columns cap_mim_m3_1 units of w x l um (w along x) on one met3 bottom
    plate; each unit's top plate is on its net in nets, and side neighbours of one
    net are strapped on met4. Dummy units in a ring around have both plates on the
    bottom net. Ports: one met4 port per top net, then the bottom net on met3."""
    w = _unit("w", w)
    l = _unit("l", l)
    rows = tech.count("rows", rows)
    columns = tech.count("columns", columns)
    bottom = _net("bottom", bottom)
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies: expected True or False, got {dummies!r}")
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    grid = _grid(nets, rows, columns, bottom)
    tops = list(dict.fromkeys(net for row in grid for net in row))
    for net in tops:
        groups = _groups(grid, net)
        if groups > 1:
            raise ValueError(f"nets: the units of {net} form {groups} groups that share no side, "
                             f"and the array straps a net on met4 between side neighbours only")

    # the full grid, dummies included
    if dummies:
        grid = ([[bottom] * (columns + 2)] + [[bottom] + row + [bottom] for row in grid]
                + [[bottom] * (columns + 2)])
    total_rows, total_columns = len(grid), len(grid[0])
    cell = Cell(name or cell_name(w, l, rows, columns, dummies), ports=tops + [bottom])

    def plate(r, c):
        x = tech.snap(MARGIN + c * (w + GAP))
        y = tech.snap(MARGIN + r * (l + GAP))
        return Box(x, y, x + w, y + l)

    width = tech.snap(2 * MARGIN + total_columns * w + (total_columns - 1) * GAP)
    height = tech.snap(2 * MARGIN + total_rows * l + (total_rows - 1) * GAP)
    outline = Box(0, 0, width, height)
    cell.rect("met3", outline)

    # units: a dummy's top plate is covered in via3 and met4, and a unit's top plate
    # is reached by a met4 cross only, since Magic takes met4 over capm for met4 over
    # the bottom plate and would add its area to the unit's capacitance
    capacitors = []
    crosses = {}
    for r, row in enumerate(grid):
        for c, net in enumerate(row):
            box = plate(r, c)
            cell.rect("capm", box)
            if net == bottom:
                cell.cuts("via3", box.grow(-R["capm.4"]), R["via3.1_a"], R["via3.2"])
                cell.rect("met4", box)
                capacitors.append(Capacitor(f"D{r}_{c}", net, bottom, w, l))
            else:
                crosses[r, c] = _cross(cell, box)
                capacitors.append(Capacitor(f"C{r}_{c}", net, bottom, w, l))

    # met4 straps between side neighbours of one net
    for r, row in enumerate(grid):
        for c, net in enumerate(row):
            right = c + 1 < total_columns and grid[r][c + 1] == net
            above = r + 1 < total_rows and grid[r + 1][c] == net
            if net == bottom:
                here = plate(r, c)
                if right:
                    cell.rect("met4", Box(here.x1, here.y0, plate(r, c + 1).x0, here.y1))
                if above:
                    cell.rect("met4", Box(here.x0, here.y1, here.x1, plate(r + 1, c).y0))
                continue
            across, along = crosses[r, c]
            if right:
                cell.rect("met4", Box(across.x1, across.y0, crosses[r, c + 1][0].x0, across.y1))
            if above:
                cell.rect("met4", Box(along.x0, along.y1, along.x1, crosses[r + 1, c][1].y0))

    # dummy top plates down to the bottom plate, through via3 rows in the margin
    if dummies:
        for r, row in enumerate(grid):
            for c, _ in enumerate(row):
                sides = _outer_sides(r, c, total_rows, total_columns)
                if sides:
                    _tie_down(cell, plate(r, c), outline, sides)

    # ports
    cell.capacitors = capacitors
    for net in tops:
        r, c = next((r, c) for r, row in enumerate(grid) for c, name in enumerate(row) if name == net)
        cell.add_port(net, "met4", crosses[r, c][0])
    cell.add_port(bottom, "met3", Box(0, 0, width, MARGIN))
    cell.geometry = {"unit": (w, l), "rows": rows, "columns": columns, "dummies": dummies,
                     "nets": {net: sum(row.count(net) for row in grid) for net in tops},
                     "bottom": bottom, "plate": outline}
    return cell


def _outer_sides(r, c, rows, columns):
    sides = []
    if r == 0:
        sides.append("below")
    if r == rows - 1:
        sides.append("above")
    if c == 0:
        sides.append("left")
    if c == columns - 1:
        sides.append("right")
    return sides


def _cross(cell, box):
    """The middle row and column of the full via3 array of a unit, each under a
    met4 strip; returns the strips, across (x) then along (y)."""
    inner = box.grow(-R["capm.4"])
    size, space = R["via3.1_a"], R["via3.2"]
    pitch = size + space
    nx = tech.cut_count(inner.width, size, space)
    ny = tech.cut_count(inner.height, size, space)
    x0 = tech.snap_down(inner.x0 + (inner.width - (nx * pitch - space)) / 2)
    y0 = tech.snap_down(inner.y0 + (inner.height - (ny * pitch - space)) / 2)
    middle_x = tech.snap(x0 + (nx // 2) * pitch)
    middle_y = tech.snap(y0 + (ny // 2) * pitch)
    for i in range(nx):
        x = tech.snap(x0 + i * pitch)
        cell.rect("via3", Box(x, middle_y, x + size, middle_y + size))
    for j in range(ny):
        if j != ny // 2:
            y = tech.snap(y0 + j * pitch)
            cell.rect("via3", Box(middle_x, y, middle_x + size, y + size))
    across = Box(x0, middle_y, tech.snap(x0 + nx * pitch - space), middle_y + size).grow(R["m4.3"])
    along = Box(middle_x, y0, middle_x + size, tech.snap(y0 + ny * pitch - space)).grow(R["m4.3"])
    cell.rect("met4", across)
    cell.rect("met4", along)
    return across.snapped(), along.snapped()


def _tie_down(cell, box, outline, sides):
    """met4 from a dummy's top plate out to the plate's edge, with via3 rows
    between capm.5 from the capm and via3.5 from the met3 edge."""
    inside = R["capm.5"]
    edge = R["via3.5"]
    ends = R["via3.5"]
    strips = {
        "below": Box(box.x0 + ends, outline.y0 + edge, box.x1 - ends, box.y0 - inside),
        "above": Box(box.x0 + ends, box.y1 + inside, box.x1 - ends, outline.y1 - edge),
        "left":  Box(outline.x0 + edge, box.y0 + ends, box.x0 - inside, box.y1 - ends),
        "right": Box(box.x1 + inside, box.y0 + ends, outline.x1 - edge, box.y1 - ends),
    }
    reach = Box(outline.x0 if "left" in sides else box.x0, outline.y0 if "below" in sides else box.y0,
                outline.x1 if "right" in sides else box.x1, outline.y1 if "above" in sides else box.y1)
    cell.rect("met4", reach)
    for side in sides:
        cell.cuts("via3", strips[side], R["via3.1_a"], R["via3.2"])
