#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py: PNG of a drawn block from its GDS
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    for path in (args.gds, args.layers):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot_layout: {args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect ratio
    box = cell.dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.save_image(args.output, args.width, height)
    print(f"{args.output}: {args.cell}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
