# ======================================================================
# drawn.py   a cell's flattened shapes as klayout regions
# ======================================================================

import klayout.db as kdb

from spinel import tech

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
