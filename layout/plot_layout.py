#!/usr/bin/env python3
"""Layout picture from a GDS."""

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay


def turned(gds, cell_name, folder):
    """A copy of the layout whose top cell holds the drawn cell turned by 90 degrees."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name) if cell_name else layout.top_cells()[0]
    top = layout.create_cell(f"{cell.name}_turned")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    path = os.path.join(folder, "turned.gds")
    layout.write(path)
    return path, top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--height", type=int, default=960)
    parser.add_argument("--turn", action="store_true", help="lay a tall cell on its side")
    args = parser.parse_args(argv)

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"plot_layout: no layer properties at {properties}", file=sys.stderr)
        return 1
    if not os.path.isfile(args.gds):
        print(f"plot_layout: no layout at {args.gds}", file=sys.stderr)
        return 1

    folder = tempfile.mkdtemp()
    if args.turn:
        args.gds, args.cell = turned(args.gds, args.cell, folder)

    save_picture(args.gds, args.cell, properties, args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png}")
    return 0


def save_picture(source, cell, properties, png, width, height):
    """Every level of the hierarchy on a white ground; source is a GDS path or a klayout Layout."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if isinstance(source, str):
        view.load_layout(source, True)
    else:
        view.cellview(view.create_layout(True)).layout().assign(source)
    view.load_layer_props(properties)
    if cell:
        view.active_cellview().set_cell_name(cell)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    sys.exit(main())
