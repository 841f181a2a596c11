# ======================================================================
# drawn.py   a cell's flattened shapes as klayout regions
# ======================================================================

import klayout.db as kdb

from spinel import tech
from spinel.primitives import Cell

DBU = 0.001


def regions(cell):
    """layer name -> merged klayout region of what the cell draws, in nm."""
    def region(layer):
        shapes = kdb.Region()
        number, datatype = tech.DRAWING[layer]
        for polygon in cell.gds.get_polygons():
            if (polygon.layer, polygon.datatype) == (number, datatype):
                shapes.insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in polygon.points]).to_itype(DBU))
        return shapes.merged()
    return region


def side_by_side(name, left, right, nets_left, nets_right):
    """Two cells in one parent, the right one beside the left's keep-out, each on
    its own nets, with their ports labelled on top."""
    top = Cell(name, ports=list(dict.fromkeys(nets_left + nets_right)))
    placed_left = top.place(left)
    top.connect("1", left, nets_left)
    placed_right = top.place_beside(right, left.keepout, "right")
    top.connect("2", right, nets_right)
    for placed, nets, child in ((placed_left, nets_left, left), (placed_right, nets_right, right)):
        for port, net in zip(child.port_order, nets):
            top.add_port(net, placed[port].layer, placed[port].box)
    top.label()
    return top
