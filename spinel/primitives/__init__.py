# ======================================================================
# __init__.py   layout primitives
# ======================================================================

from spinel.primitives.cell import Box, Cell, Port
from spinel.primitives.guard_ring import guard_ring
from spinel.primitives.mosfet import mosfet

__all__ = ["Box", "Cell", "Port", "guard_ring", "mosfet"]
