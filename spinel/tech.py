# ======================================================================
# tech.py   SKY130 layer map, grid and design rules
# ======================================================================

import math
from numbers import Integral, Real

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

GRID = 0.005
GRID_NM = 5


def snap(value):
    """Nearest grid point, in um; a point halfway goes up."""
    return round(math.floor(value / GRID + 0.5 + 1e-9) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def name_text(value):
    """A length as it appears in a cell name: 0.42 -> 0p42, -1.5 -> m1p5."""
    return f"{value + 0.0:.6g}".replace("-", "m").replace(".", "p")


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# ----------------------------------------------------------------------
# Layer map: name -> (layer, datatype) by purpose
# ----------------------------------------------------------------------

DRAWING = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon1": (66, 44),
    "npc":    (95, 20),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "hvtp":   (78, 44),
}

LABEL = {
    "nwell": (64, 5),
    "poly":  (66, 5),
    "li1":   (67, 5),
    "met1":  (68, 5),
    "met2":  (69, 5),
    "met3":  (70, 5),
    "met4":  (71, 5),
}

PIN = {
    "nwell": (64, 16),
    "poly":  (66, 16),
    "li1":   (67, 16),
    "met1":  (68, 16),
    "met2":  (69, 16),
    "met3":  (70, 16),
    "met4":  (71, 16),
}

METALS = ("li1", "met1", "met2", "met3", "met4")

# ----------------------------------------------------------------------
# Design rules (um, um2), under the kit's rule names
# ----------------------------------------------------------------------

RULES = {
    # wells and implants
    "nwell.1":     0.84,    # width
    "nwell.2a":    1.27,    # spacing
    "difftap.8":   0.18,    # nwell enclosure of p+ diff
    "difftap.9":   0.34,    # n+ diff to nwell
    "difftap.10":  0.18,    # nwell enclosure of n+ tap
    "difftap.11":  0.13,    # p+ tap to nwell
    "nsd.5a":      0.125,   # implant enclosure of diff
    "nsdm.2":      0.38,    # implant width
    "nsdm.1":      0.38,    # implant spacing
    "lvtn.1a":     0.38,
    "lvtn.4b":     0.18,    # lvtn enclosure of gate
    "hvtp.1":      0.38,
    "hvtp.grow":   0.18,    # hvtp enclosure of gate
    # diffusion
    "difftap.1":   0.15,    # diff or tap width
    "difftap.2":   0.42,    # transistor width
    "difftap.3":   0.27,    # diff or tap spacing
    # poly
    "poly.1a":     0.15,    # width
    "poly.2":      0.21,    # spacing
    "poly.4":      0.075,   # poly to diff
    "poly.7":      0.25,    # diff extension past gate
    "poly.8":      0.13,    # poly endcap past diff
    # licon
    "licon.1":     0.17,    # size
    "licon.2":     0.17,    # spacing
    "licon.5a":    0.04,    # diff enclosure
    "licon.5c":    0.06,    # diff enclosure, one direction
    "licon.7":     0.12,    # tap enclosure, one direction
    "licon.8":     0.05,    # poly enclosure
    "licon.8a":    0.08,    # poly enclosure, one direction
    "licon.11":    0.055,   # diff licon to gate
    "licon.14":    0.19,    # poly licon to diff
    "licon.9 + psdm.5a": 0.235,   # poly licon to p+ diff
    "licon.4":     0.09,    # diff licon to npc
    "npc.1":       0.27,
    "npc.grow":    0.10,    # npc enclosure of poly licon
    # local interconnect
    "li.1":        0.17,
    "li.3":        0.17,
    "li.5":        0.08,    # li enclosure of licon, one direction
    "li.6":        0.0561,  # area
    # mcon and met1
    "ct.1_a":      0.17,
    "ct.2":        0.19,
    "m1.1":        0.14,
    "m1.2":        0.14,
    "791_m1.4":    0.03,    # met1 enclosure of mcon
    "m1.5":        0.06,    # met1 enclosure of mcon, one direction
    "m1.6":        0.083,   # area
    # via and met2
    "via.1a_a":    0.15,
    "via.2":       0.17,
    "via.4a":      0.055,   # met1 enclosure of via
    "via.5a":      0.085,   # met1 enclosure of via, one direction
    "m2.1":        0.14,
    "m2.2":        0.14,
    "m2.4":        0.055,   # met2 enclosure of via
    "m2.5":        0.085,   # met2 enclosure of via, one direction
    "m2.6":        0.0676,  # area
    # via2 and met3
    "via2.1a_a":   0.20,
    "via2.2":      0.20,
    "via2.4":      0.04,    # met2 enclosure of via2
    "via2.5":      0.085,   # met2 enclosure of via2, one direction
    "m3.1":        0.30,
    "m3.2":        0.30,
    "m3.4":        0.065,   # met3 enclosure of via2
    "m3.6":        0.24,    # area
    # via3 and met4
    "via3.1_a":    0.20,
    "via3.2":      0.20,
    "via3.4":      0.06,    # met3 enclosure of via3
    "via3.5":      0.09,    # met3 enclosure of via3, one direction
    "m4.1":        0.30,
    "m4.2":        0.30,
    "m4.3":        0.065,   # met4 enclosure of via3
    "m4.4a":       0.24,    # area
    # MIM capacitor
    "capm.1":      1.00,    # width
    "capm.2a":     0.84,    # spacing
    "capm.2b":     1.20,    # spacing between bottom plates (met3 within 0.14 um of capm)
    "capm.2b_a":   1.20,    # bottom plate to other met3
    "capm.3":      0.14,    # met3 enclosure of capm
    "capm.4":      0.14,    # capm enclosure of via3
    "capm.5":      0.14,    # capm to via3
    "capm.8":      0.14,    # capm to via2
    "capm.11":     1.34,    # capm to met3 that does not overlap it
    # wide metal
    "met1.3b":     0.28,    # met1 spacing beside met1 over 3 um wide
    "met2.3b":     0.28,
    "met3.3d":     0.40,
    "met4.5b":     0.40,
    # latch-up
    "LU.2":        15.0,    # n-diff to a contacted p-tap
    "LU.3":        15.0,    # p-diff to a contacted n-tap
}

# Values that the kit's decks and Magic rules do not state under this name
NOT_STATED = {
    "difftap.2": "the decks state difftap.2 only inside SRAM cores (0.14 um); "
                 "0.42 um is the smallest transistor width the plan and the kit's lvt models allow",
    "lvtn.4b":   "Magic's GDS output grows LVTN by this much around an lvt device",
    "hvtp.grow": "Magic's GDS output grows HVTP by this much around a pfet_01v8_hvt",
    "npc.grow":  "Magic's GDS output grows NPC by this much around a poly contact",
    "capm.8":    "Magic's full rules state 0.10 um from its via2 contact, which is the cut grown by "
                 "via2.4 (0.04 um); the KLayout deck has no capm.8",
    "LU.2":      "Magic's full rules state 15 um only in the message; the check grows every "
                 "tap contact by 14.915 um in 0.84 um steps",
    "LU.3":      "Magic's full rules state 15 um only in the message; the check grows every "
                 "tap contact by 14.915 um in 1.27 um steps",
}


# Spacing rules between shapes of two layers, used for keep-outs; wide-metal
# spacing is taken for every metal, since a neighbour cannot see a shape's width
SPACINGS = [
    ("nwell",  "nwell",  "nwell.2a"),
    ("diff",   "nwell",  "difftap.9"),
    ("tap",    "nwell",  "difftap.11"),
    ("diff",   "diff",   "difftap.3"),
    ("tap",    "tap",    "difftap.3"),
    ("diff",   "tap",    "difftap.3"),
    ("nsdm",   "nsdm",   "nsdm.1"),
    ("psdm",   "psdm",   "nsdm.1"),
    ("lvtn",   "lvtn",   "lvtn.1a"),
    ("hvtp",   "hvtp",   "hvtp.1"),
    ("npc",    "npc",    "npc.1"),
    ("poly",   "poly",   "poly.2"),
    ("poly",   "diff",   "poly.4"),
    ("licon1", "licon1", "licon.2"),
    ("licon1", "diff",   "licon.14"),
    ("li1",    "li1",    "li.3"),
    ("mcon",   "mcon",   "ct.2"),
    ("met1",   "met1",   "met1.3b"),
    ("via",    "via",    "via.2"),
    ("met2",   "met2",   "met2.3b"),
    ("via2",   "via2",   "via2.2"),
    ("met3",   "met3",   "met3.3d"),
    ("via3",   "via3",   "via3.2"),
    ("met4",   "met4",   "met4.5b"),
    ("capm",   "capm",   "capm.2a"),
    ("met3",   "met3",   "capm.2b"),
    ("met3",   "met3",   "capm.2b_a"),
    ("capm",   "met3",   "capm.11"),
    ("capm",   "via3",   "capm.5"),
    ("capm",   "via2",   "capm.8"),
]

# capm.11 is 0.5 um in the KLayout deck and 1.34 um in Magic's full rules (capm.2b's
# 1.2 um from a plate that reaches capm.3 past the capm); both decks run, so the larger
# is kept. capm.7 (capm drawn as rectangles only) has no value; mim_array draws rectangles.
# Every met3 shape keeps half of capm.11 clear, since a neighbour may be a MIM plate.



def halo(layers):
    """Half the largest spacing rule that involves any of these layers."""
    layers = set(layers)
    unknown = layers - set(DRAWING)
    if unknown:
        raise ValueError(f"layers: unknown layer {sorted(unknown)}")
    spacings = [RULES[name] for first, second, name in SPACINGS if first in layers or second in layers]
    return snap_up(max(spacings, default=0.0) / 2)


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in spinel.tech") from None


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# cap_mim_m3_1 unit sides, as the kit's device generator bounds them (wmin to wmax, lmin to lmax)
MIM = {"model": "sky130_fd_pr__cap_mim_m3_1", "min": 2.0, "max": 30.0}

class Device:
    def __init__(self, name, polarity, min_l, markers=()):
        self.name = name
        self.polarity = polarity
        self.min_l = min_l
        self.min_w = RULES["difftap.2"]
        self.markers = tuple(markers)

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def implant(self):
        return "nsdm" if self.polarity == "n" else "psdm"

    @property
    def tap_implant(self):
        """The implant of the body tap beside this device."""
        return "psdm" if self.polarity == "n" else "nsdm"

    @property
    def in_nwell(self):
        return self.polarity == "p"


# pfet_01v8_lvt is binned from L = 0.35 um in the kit's models
DEVICES = {
    "nfet_01v8":     Device("nfet_01v8",     "n", 0.15),
    "pfet_01v8":     Device("pfet_01v8",     "p", 0.15),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 0.15, ["lvtn"]),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 0.35, ["lvtn"]),
    "pfet_01v8_hvt": Device("pfet_01v8_hvt", "p", 0.15, ["hvtp"]),
}


def device(name):
    if not isinstance(name, str):
        raise ValueError(f"device: expected a device name, got {type(name).__name__}")
    if name not in DEVICES:
        raise ValueError(f"device: unknown device {name!r}; known: {', '.join(DEVICES)}")
    return DEVICES[name]


# ----------------------------------------------------------------------
# Parameter checks shared by the primitives
# ----------------------------------------------------------------------

def length(name, value, minimum=None):
    """A length in um: a real number on the grid, at least minimum."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name}: expected a length in um, got {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value} is not a finite length")
    if not on_grid(value):
        raise ValueError(f"{name}: {value} um is off the {GRID} um grid")
    if minimum is not None and value < minimum - 1e-9:
        raise ValueError(f"{name}: {value} um is below the minimum of {minimum} um")
    return snap(value)


def count(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name}: expected a whole number, got {type(value).__name__}")
    value = int(value)
    if value < minimum:
        raise ValueError(f"{name}: {value} is below the minimum of {minimum}")
    return value


def cut_count(span, size, space):
    """How many cuts of a size and spacing fit in a span."""
    if span < size - 1e-9:
        return 0
    return int(math.floor((span - size) / (size + space) + 1e-6)) + 1
