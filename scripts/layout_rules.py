#!/usr/bin/env python3
# ============================================================================
# scripts/layout_rules.py          latch-up tie distance and wide-line spacing
# ============================================================================
# Usage: layout_rules.py GDS TOPCELL
#
# Measures two rules of the kit's design rules on the layout as drawn:
#   LU.b    every part of N+ active outside an NWell lies within 20 um of a
#           substrate tie (contacted P+ active outside an NWell)
#   Mn.e/f  the space beside a wide metal line over a long parallel run
#   TM2.bR  the same on TopMetal2
# One line per rule with its count; exit 1 on any violation, 2 on any input
# that cannot be read. Layer numbers come from the kit's layer table.
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64

# rule, layer, wider than (um), run above (um), least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    rule
    for n in range(2, 6)
    for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                 (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

FRONT_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "Cont"]


class InputError(Exception):
    pass


def layer_table():
    """Layer name -> (layer, datatype), read from the kit's layer table."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set: the kit's layer table cannot be found")
    path = Path(root) / LAYER_TABLE
    if not path.is_file():
        raise InputError(f"no layer table at {path}")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    return table


def layer_number(table, name):
    key = name if "." in name else name + ".drawing"
    if key not in table:
        raise InputError(f"layer {key} is not in the kit's layer table")
    return table[key]


class Layout:
    def __init__(self, gds, top):
        if not Path(gds).is_file():
            raise InputError(f"no such file: {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise InputError(f"cannot read {gds}: {error}")
        if not self.layout.has_cell(top):
            raise InputError(f"no cell {top} in {gds}")
        self.top = self.layout.cell(top)
        self.dbu = self.layout.dbu
        self.table = layer_table()

    def units(self, um):
        return int(round(um / self.dbu))

    def region(self, name):
        layer, datatype = layer_number(self.table, name)
        index = self.layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(self.top.begin_shapes_rec(index))
        return region.merged()

    def place(self, box):
        return f"{box.center().x * self.dbu:.2f}, {box.center().y * self.dbu:.2f} um"


def circle(radius):
    """Polygon inscribed in a circle: every point of it lies within radius."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout):
    """LU.b: N+ active outside NWell farther than 20 um from every tie."""
    activ = layout.region("Activ")
    if activ.is_empty():
        raise InputError("no Activ in the top cell: LU.b cannot run")
    psd = layout.region("pSD")
    nsd_block = layout.region("nSD.block")
    nwell = layout.region("NWell")
    pwell_block = layout.region("PWell.block")
    cont = layout.region("Cont")

    # substrate: outside NWell and PWell block
    n_active = activ - psd - nsd_block - nwell - pwell_block
    ties = (activ & psd) - nwell - pwell_block
    ties = ties.interacting(cont)
    reach = ties.minkowski_sum(circle(layout.units(TIE_REACH_UM))).merged()
    far = (n_active - reach).merged()
    return [layout.place(polygon.bbox()) for polygon in far.each()]


def wide_spacing(layout, layer, wide_um, run_um, space_um):
    """Space from the parts of a layer wider than wide_um to any shape."""
    metal = layout.region(layer)
    half = layout.units(wide_um) // 2
    # opening: what survives shrinking by half the width is wider than it
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    # unshielded: the wide part's own outline would otherwise hide its neighbours
    pairs = wide.separation_check(
        metal, layout.units(space_um), False, db.Region.Euclidian, None,
        layout.units(run_um) + 1, None, False)
    return [layout.place(pair.bbox()) for pair in pairs.each()]


def main(argv):
    if len(argv) != 3:
        print("usage: layout_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        layout = Layout(argv[1], argv[2])
        results = [("LU.b", tie_distance(layout))]
        if layout.region("Metal1").is_empty():
            raise InputError("no Metal1 in the top cell: the spacing rules cannot run")
        for rule, layer, wide_um, run_um, space_um in WIDE_RULES:
            results.append((rule, wide_spacing(layout, layer, wide_um, run_um, space_um)))
    except InputError as error:
        print(f"layout_rules: cannot check: {error}", file=sys.stderr)
        return 2

    failed = False
    for rule, places in results:
        line = f"{rule:7s} {len(places)} violations"
        if places:
            failed = True
            line += f"  first at {places[0]}"
        print(line)
    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
