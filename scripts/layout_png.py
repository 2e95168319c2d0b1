#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py   picture of the drawn delay line's left end
# ---------------------------------------------------------------------------
"""Render the head dummy, s2d cell, conditioning cell and cell 1 of a delay line GDS with KLayout."""

import sys

import klayout.db as db
import klayout.lay as lay

UNITS_SHOWN = 4


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    pitch = box.width() / 21
    view.zoom_box(db.DBox(box.left - 0.5, box.bottom - 0.5,
                          box.left + UNITS_SHOWN * pitch + 0.5, box.top + 0.5))
    view.save_image(png, 1400, 560)


if __name__ == "__main__":
    main(*sys.argv[1:3])
