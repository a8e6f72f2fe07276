#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py: picture of a GDS cell with enlarged details beside it
# ----------------------------------------------------------------------------
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def composite(source, cell, details, gap):
    """A layout whose top cell holds the whole cell and, to its right and top
    down, each detail window clipped out and enlarged."""
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(cell):
        sys.exit(f"layout_png: no cell {cell} in {source}")
    whole = layout.cell(cell)
    frame = whole.dbbox()
    top = layout.create_cell("picture")
    top.insert(db.DCellInstArray(whole.cell_index(), db.DTrans()))
    x = frame.right + gap
    y = frame.top
    for x1, y1, x2, y2, mag in details:
        window = db.DBox(x1, y1, x2, y2)
        clipped = layout.clip(whole.cell_index(), window.to_itype(layout.dbu))
        y -= window.height() * mag
        shift = db.DCplxTrans(mag, 0, False, x - x1 * mag, y - y1 * mag)
        top.insert(db.DCellInstArray(clipped, shift))
        y -= gap
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of one GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--detail", type=float, nargs=5, action="append", default=[],
                        metavar=("X1", "Y1", "X2", "Y2", "MAG"), help="window to enlarge, in um")
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--height", type=int, default=1600)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    layout, top = composite(args.gds, args.cell, args.detail, gap=4.0)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "picture.gds")
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(path, options)
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(path, True)
        view.load_layer_props(os.path.expandvars(LAYERS))
        view.max_hier()
        view.zoom_fit()
        view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
