#!/usr/bin/env python3
"""Add the rhigh marks that Magic leaves out of its GDS (nSD and EXTBlock, equal to pSD)."""
import sys

import klayout.db as db

PSD, NSD, EXTBLOCK, POLYRES = (14, 0), (7, 0), (111, 0), (128, 0)


def finish(source, target):
    layout = db.Layout()
    layout.read(source)
    if layout.top_cell() is None:
        raise SystemExit(f"{source}: no top cell")
    psd, nsd, extblock, polyres = (layout.layer(*pair) for pair in (PSD, NSD, EXTBLOCK, POLYRES))
    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        implant = db.Region(cell.shapes(psd)).interacting(bodies)
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert(implant)
        marked += bodies.count()
    if marked == 0:
        raise SystemExit(f"{source}: no rhigh body found")
    layout.write(target)
    print(f"{target}: {marked} rhigh bodies marked in their cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: finish.py MAGIC_GDS GDS")
    finish(sys.argv[1], sys.argv[2])
