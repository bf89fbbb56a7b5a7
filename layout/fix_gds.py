# ------------------------------------------------------------------------
# fix_gds.py   Resistor marker layers that Magic leaves out
# ------------------------------------------------------------------------
# Magic writes the kit's rppd and rhigh without EXTBlock (111/0), and
# rhigh without nSD (7/0). The kit's own PCells draw both equal to the
# resistor's pSD (14/0) shapes, so they are copied from there.
# Usage: $PYTHON_EXE layout/fix_gds.py FILE.gds

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def copy_layer(layout, cell, source, target):
    region = db.Region(cell.shapes(layout.layer(*source)))
    if region.is_empty():
        raise SystemExit(f"fix_gds.py: cell {cell.name} has no pSD to copy")
    cell.shapes(layout.layer(*target)).insert(region)


def main(path):
    layout = db.Layout()
    layout.read(path)
    fixed = 0
    for cell in layout.each_cell():
        if cell.name.startswith(("rppd", "rhigh")):
            copy_layer(layout, cell, PSD, EXTBLOCK)
            fixed += 1
        if cell.name.startswith("rhigh"):
            copy_layer(layout, cell, PSD, NSD)
    layout.write(path)
    print(f"fix_gds.py: {path}: {fixed} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: fix_gds.py FILE.gds")
    main(sys.argv[1])
