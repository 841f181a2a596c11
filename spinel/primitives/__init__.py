# ======================================================================
# __init__.py   layout primitives
# ======================================================================

from spinel.primitives.cell import Box, Cell, Port, Transistor
from spinel.primitives.finger_row import finger_row
from spinel.primitives.guard_ring import guard_ring
from spinel.primitives.matched import current_mirror, matched_array, matched_pair
from spinel.primitives.mim import mim_array
from spinel.primitives.mosfet import mosfet
from spinel.primitives.route import Router
from spinel.primitives.via_stack import via_stack

__all__ = ["Box", "Cell", "Port", "Router", "Transistor", "current_mirror", "finger_row", "guard_ring",
           "matched_array", "matched_pair", "mim_array", "mosfet", "via_stack"]
