#!/usr/bin/env python3
# ============================================================================
# layout/render_png.py             a small PNG of a drawn layout
# ============================================================================
# Usage: render_png.py GDS TOPCELL PNG [WIDTH_PX] [SUBCELL]
# Draws the layout with the kit's layer colours (libs.tech/klayout/tech/sg13g2.lyp),
# every hierarchy level shown; with SUBCELL, a second panel below shows the first
# placement of that cell at full width. Exit 2 if the GDS, a cell or the layer
# table is missing.
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) not in (4, 5, 6):
        print("usage: render_png.py GDS TOPCELL PNG [WIDTH_PX] [SUBCELL]", file=sys.stderr)
        return 2
    gds, top, png = argv[1], argv[2], argv[3]
    width = int(argv[4]) if len(argv) >= 5 else 1200
    sub = argv[5] if len(argv) == 6 else None
    lyp = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if not Path(gds).is_file() or not lyp.is_file():
        print(f"render_png: missing {gds if not Path(gds).is_file() else lyp}", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(top):
        print(f"render_png: no cell {top} in {gds}", file=sys.stderr)
        return 2
    boxes = [layout.cell(top).dbbox()]
    if sub:
        if not layout.has_cell(sub):
            print(f"render_png: no cell {sub} in {gds}", file=sys.stderr)
            return 2
        placements = layout.cell(top).each_inst()
        sub_index = layout.cell(sub).cell_index()
        first = next((i for i in placements if i.cell_index == sub_index), None)
        if first is None:
            print(f"render_png: {sub} is not placed in {top}", file=sys.stderr)
            return 2
        boxes.append(first.dbbox())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.active_cellview().cell_name = top
    view.load_layer_props(str(lyp))
    view.max_hier()
    panels = []
    for box in boxes:
        height = max(60, int(width * box.height() / box.width()))
        view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.03))
        panels.append(view.get_pixels(width, height))
    gap = 8
    total = sum(p.height() for p in panels) + gap * (len(panels) - 1)
    image = lay.PixelBuffer(width, total)
    image.fill(0xffffffff)
    y0 = 0
    for panel in panels:
        for y in range(panel.height()):
            for x in range(width):
                image.set_pixel(x, y0 + y, panel.pixel(x, y))
        y0 += panel.height() + gap
    image.write_png(png)
    outline = boxes[0]
    print(f"wrote {png} ({width} x {total} px) of {top}, "
          f"{outline.width():.1f} x {outline.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
