"""Add the layers that Magic leaves out of an rhigh resistor's GDS.

Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), so the kit's
decks see no resistor. Both are drawn over the body, where SalBlock (28/0)
covers PolyRes (128/0), in every cell of the file, which is rewritten.
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    salblock = layout.layer(*SALBLOCK)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    bodies = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(salblock)).interacting(db.Region(cell.shapes(polyres)))
        if body.is_empty():
            continue
        cell.shapes(extblock).insert(body)
        cell.shapes(nsd).insert(body)
        bodies += body.count()
    layout.write(path)
    print(f"{path}: EXTBlock and nSD over {bodies} rhigh bodies")


if __name__ == "__main__":
    main(sys.argv[1])
