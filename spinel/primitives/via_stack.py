# ======================================================================
# via_stack.py   stacked contact arrays from poly up to met4
# ======================================================================

from spinel import tech
from spinel.primitives.cell import Box, Cell

R = tech.RULES

# ----------------------------------------------------------------------
# Conducting layers and the cuts between them
# ----------------------------------------------------------------------

LAYERS = ("poly", "li1", "met1", "met2", "met3", "met4")

# cut layer, size rule, spacing rule, enclosure rules of the layers below and above
CUTS = (
    ("licon1", "licon.1",   "licon.2", ("licon.8", "licon.8a", "li.5")),
    ("mcon",   "ct.1_a",    "ct.2",    ("791_m1.4", "m1.5")),
    ("via",    "via.1a_a",  "via.2",   ("via.4a", "via.5a", "m2.4", "m2.5")),
    # the deck's via2.5 holds met2, not met3, to 0.085 um in one direction (Magic's via2.4a)
    ("via2",   "via2.1a_a", "via2.2",  ("via2.4", "via2.5", "m3.4")),
    ("via3",   "via3.1_a",  "via3.2",  ("via3.4", "via3.5", "m4.3")),
)

WIDTH = {"poly": "poly.1a", "li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}

DIFFUSION = ("diff", "tap")


def margin(enclosures):
    """The largest enclosure, kept on all four sides of the array."""
    return max(R[name] for name in enclosures)


def cell_name(bottom, top, box):
    return f"via_stack_{bottom}_{top}_{tech.name_text(box.width)}x{tech.name_text(box.height)}"


def _layer(parameter, value):
    if not isinstance(value, str):
        raise ValueError(f"{parameter}: expected a layer name, got {type(value).__name__}")
    if value in DIFFUSION:
        raise ValueError(f"{parameter}: a diffusion contact belongs to a device or ring, since a contact "
                         f"on {value} needs an implant (draw it with mosfet or guard_ring)")
    if value == "capm":
        raise ValueError(f"{parameter}: capm is the MIM capacitor's top plate, not a routing layer")
    if value not in LAYERS:
        raise ValueError(f"{parameter}: unknown layer {value!r}; expected one of {', '.join(LAYERS)}")
    return LAYERS.index(value)


def _check_box(box, levels, metals):
    """Refuse a box that some layer of the stack can't fill legally."""
    narrow = min(box.width, box.height)
    for cut, size, space, enclosures in levels:
        needed = tech.snap(R[size] + 2 * margin(enclosures))
        if narrow < needed - 1e-9:
            widest = max(enclosures, key=lambda name: R[name])
            raise ValueError(f"box: {narrow} um side fits no {cut} cut, which needs {needed} um "
                             f"({size} + 2 x {widest})")
    for layer in metals:
        if narrow < R[WIDTH[layer]] - 1e-9:
            raise ValueError(f"box: {narrow} um side is below the {layer} width of "
                             f"{R[WIDTH[layer]]} um ({WIDTH[layer]})")
    area = round(box.width * box.height, 6)
    for layer in metals:
        if layer in AREA and area < R[AREA[layer]] - 1e-9:
            raise ValueError(f"box: {area} um2 is below the {layer} area of "
                             f"{R[AREA[layer]]} um2 ({AREA[layer]})")


def via_stack(bottom, top, box, name=None):
    """Every layer from bottom to top drawn as box, joined by the largest cut arrays
    that fit inside it (port N on top)."""
    low = _layer("bottom", bottom)
    high = _layer("top", top)
    if low >= high:
        raise ValueError(f"bottom: {bottom} is not below top {top}")
    if not isinstance(box, Box):
        raise ValueError(f"box: expected a Box, got {type(box).__name__}")
    for side in ("x0", "y0", "x1", "y1"):
        tech.length(f"box.{side}", getattr(box, side))
    box = box.snapped()
    metals = LAYERS[low:high + 1]
    levels = CUTS[low:high]
    _check_box(box, levels, metals)
    if name is not None and (not isinstance(name, str) or not name.isidentifier()):
        raise ValueError(f"name: {name!r} is not a plain cell name")
    cell = Cell(name or cell_name(bottom, top, box), ports=["N"])

    # layers
    for layer in metals:
        cell.rect(layer, box)

    # cut arrays
    counts = {}
    for cut, size, space, enclosures in levels:
        placed = cell.cuts(cut, box.grow(-margin(enclosures)).snapped(), R[size], R[space])
        counts[cut] = len(placed)
        if cut == "licon1":
            span = Box(min(b.x0 for b in placed), min(b.y0 for b in placed),
                       max(b.x1 for b in placed), max(b.y1 for b in placed))
            cell.rect("npc", span.grow(R["npc.grow"]))

    cell.add_port("N", top, box)
    cell.geometry = {"bottom": bottom, "top": top, "box": box, "cuts": counts}
    return cell
