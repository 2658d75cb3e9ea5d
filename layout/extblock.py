"""Adds the EXTBlock layer (111/0) over each rppd body of a GDS that Magic wrote.

Magic draws the kit's rppd without it, and the kit's LVS then finds no resistor there.
Usage: extblock.py GDS BODIES, where BODIES has one body a line: x1 y1 x2 y2 in microns.
"""
import sys

import klayout.db as db


def main(gds, bodies):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    layer = layout.layer(111, 0)
    count = 0
    with open(bodies) as lines:
        for line in lines:
            x1, y1, x2, y2 = (float(v) for v in line.split())
            # 0.2 um past the body on each long side; its ends stop at the body's, short of the contacts
            top.shapes(layer).insert(db.DBox(x1 - 0.2, y1, x2 + 0.2, y2))
            count += 1
    if count == 0:
        sys.exit(f"{bodies}: no resistor body")
    layout.write(gds)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
