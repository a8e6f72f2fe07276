#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py: picture of a GDS cell with the kit's layer colours
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of one GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--height", type=int, default=1600)
    parser.add_argument("--window", type=float, nargs=4, default=None, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if args.cell:
        if not layout.has_cell(args.cell):
            sys.exit(f"layout_png: no cell {args.cell} in {args.gds}")
        view.cellview(index).cell = layout.cell(args.cell)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
