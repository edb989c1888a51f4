"""Add EXTBlock (111/0) over every rppd body in a GDS that Magic wrote, in place."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD_OVER_POLY = 0.18


def add_extblock(path):
    """Magic reads GDS cell by cell, so the marker goes into the cell that holds the resistor."""
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(PSD_OVER_POLY / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        resistor = db.Region(cell.shapes(marker))
        bodies = (db.Region(cell.shapes(poly)) + resistor).merged().interacting(resistor)
        if not bodies.is_empty():
            cell.shapes(extblock).insert(bodies.sized(grow))
            count += bodies.count()
    layout.write(path)
    return count


if __name__ == "__main__":
    print(f"extblock: {add_extblock(sys.argv[1])} rppd bodies")
