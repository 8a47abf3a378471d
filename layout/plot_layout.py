#!/usr/bin/env python3
"""Layout picture from a GDS."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--height", type=int, default=960)
    args = parser.parse_args(argv)

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"plot_layout: no layer properties at {properties}", file=sys.stderr)
        return 1
    if not os.path.isfile(args.gds):
        print(f"plot_layout: no layout at {args.gds}", file=sys.stderr)
        return 1

    # draw every level of the hierarchy on a white ground
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    if args.cell:
        view.active_cellview().set_cell_name(args.cell)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
