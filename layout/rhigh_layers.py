#!/usr/bin/env python3
# ============================================================================
# layout/rhigh_layers.py           nSD and EXTBlock on the kit's rhigh cells
# ============================================================================
# Usage: rhigh_layers.py GDS
# Magic's sg13g2 GDS output draws an rhigh resistor without nSD (7/0) and
# without EXTBlock (111/0), which the kit's deck requires over its body
# (Rhi.b: nSD identical to pSD there; Rhi.c and Rhi.e: nSD and EXTBlock
# enclose its GatPoly by 0.18 um). In every cell that Magic's generator named
# rhigh_*, this adds one box of each layer: the extent of the cell's GatPoly
# grown by ENCLOSURE, which lies inside the generator's pSD and inside the
# inner edge of its substrate guard ring. The GDS is rewritten in place.
# Exit 2 if the file is missing or holds no rhigh cell.
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.20      # um; the deck asks for 0.18


def main(argv):
    if len(argv) != 2 or not Path(argv[1]).is_file():
        print("usage: rhigh_layers.py GDS (an existing file)", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    grow = int(round(ENCLOSURE / layout.dbu))
    gp = layout.find_layer(*GATPOLY)
    nsd = layout.layer(*NSD)
    ext = layout.layer(*EXTBLOCK)
    done = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh_"):
            continue
        if gp is None:
            break
        body = db.Region(cell.shapes(gp)).bbox()
        if body.empty():
            continue
        box = body.enlarged(grow, grow)
        cell.shapes(nsd).insert(box)
        cell.shapes(ext).insert(box)
        print(f"rhigh_layers: {cell.name}: nSD and EXTBlock {box.to_dtype(layout.dbu)}")
        done += 1
    if done == 0:
        print(f"rhigh_layers: no rhigh cell with GatPoly in {argv[1]}", file=sys.stderr)
        return 2
    layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
