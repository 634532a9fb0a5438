# ---------------------------------------------------------------------------
# extblock.py   EXTBlock over the rppd bodies of a Magic GDS
# ---------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
# see a resistor. EXTBlock is drawn where the kit's own rppd cell draws it,
# over the SalBlock of every cell that holds a PolyRes body. Run as
#   klayout -b -r layout/extblock.py -rd gds=build/layout/pre_core.gds

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    salblock = layout.layer(*SALBLOCK)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)).merged())
    layout.write(path)


main(gds)
