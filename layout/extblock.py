# ---------------------------------------------------------------------------
# extblock.py    adds EXTBlock over the rppd resistors of a GDS
# ---------------------------------------------------------------------------
"""Magic writes rppd without the EXTBlock layer (111/0) that the kit's
PCell draws. This copies the GDS and covers the poly of every resistor
cell, heads included, with EXTBlock at the kit's 0.18 um enclosure. A GDS
without rppd is copied unchanged."""

import sys

import klayout.db as db

POLY     = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
MARGIN   = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN / layout.dbu))

    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly))
        for body in bodies.each():
            resistor = heads.interacting(db.Region(body)) + db.Region(body)
            cell.shapes(extblock).insert(resistor.bbox().enlarged(margin, margin))
            count += 1

    layout.write(target)
    print(f"extblock: {count} resistor(s) covered")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
