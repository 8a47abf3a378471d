#!/usr/bin/env python3
"""The drawn leaves side by side as the floorplan places them, as one picture, with their areas.

Places each leaf's GDS at the floorplan of the architecture (stage two): the 16 columns
abutted, the column control tiles under them and the strip's end cell left of tile 0, the
header abutting the end cell's strap, the row slice left of the array and the decoder left of
it, the sequencer above the header. It draws nothing of its own: no strap, pin or wire between
the leaves. Prints each leaf's area (its pitch box where it abuts its neighbours), their sum, the bounding box,
and any two leaves whose boxes overlap.
"""

import argparse
import os
import sys

import klayout.db as db

from plot_layout import save_picture

LEAVES = ("sitcrl_col", "sitcrl_ctrl_col", "sitcrl_ctrl", "sitcrl_header", "sitcrl_wldrv", "sitcrl_wlclamp",
          "sitcrl_rowdec", "sitcrl_seq")
WORDS = BITS = 16
COLUMN_PITCH = 4.525
ROW_PITCH = 2.82
# the column's cell row 0 starts 0.8 um above the column cell's origin
ARRAY_Y = 0.8
# the decoder's word rows are 11.96 um wide (layout/sitcrl_rowdec.tcl, rows_w); its wider
# predecoder rows below row 0 reach under the row slice
DECODER_ROWS_W = 11.96
# pitch boxes, um, of the leaves that abut their neighbours: wells, rails and the tile's VDDP
# riser reach past them, shared with the neighbour or by design; the decoder as its word rows
# and its predecoder rows
BODY = {"sitcrl_col": [(0.0, -14.37, COLUMN_PITCH, 46.28)], "sitcrl_ctrl_col": [(0.0, 0.0, COLUMN_PITCH, 9.3)],
        "sitcrl_wldrv": [(0.0, 0.0, 12.5, ROW_PITCH)], "sitcrl_wlclamp": [(0.0, 0.0, 12.5, ROW_PITCH)],
        "sitcrl_rowdec": [(0.0, 0.0, DECODER_ROWS_W, WORDS * ROW_PITCH), (0.0, -17.2, 17.9, 0.0)]}


def placements(boxes):
    """(leaf, x, y, mirrored) of every instance, in um; boxes maps a leaf to its bounding box."""
    tile_h = 9.3                       # the tile's body; its VDDP riser reaches on into the column
    column_y = tile_h - boxes["sitcrl_col"].bottom
    row0 = column_y + ARRAY_Y
    slice_w = boxes["sitcrl_wldrv"].width() + boxes["sitcrl_wlclamp"].width()
    decoder_w = DECODER_ROWS_W
    seq_w = boxes["sitcrl_seq"].width()
    x0 = max(seq_w + decoder_w + slice_w, boxes["sitcrl_ctrl"].width() + boxes["sitcrl_header"].width())
    out = []
    for col in range(BITS):
        out.append(("sitcrl_col", x0 + col * COLUMN_PITCH, column_y, False))
        out.append(("sitcrl_ctrl_col", x0 + col * COLUMN_PITCH, 0.0, False))
    end_x = x0 - boxes["sitcrl_ctrl"].width()
    out.append(("sitcrl_ctrl", end_x, 0.0, False))
    header_x = end_x - boxes["sitcrl_header"].right
    out.append(("sitcrl_header", header_x, 0.0, False))
    for row in range(WORDS):
        mirrored = row % 2 == 1
        y = row0 + (row + 1 if mirrored else row) * ROW_PITCH
        out.append(("sitcrl_wlclamp", x0 - boxes["sitcrl_wlclamp"].width(), y, mirrored))
        out.append(("sitcrl_wldrv", x0 - slice_w, y, mirrored))
    out.append(("sitcrl_rowdec", x0 - slice_w - decoder_w, row0, False))
    out.append(("sitcrl_seq", 0.0, boxes["sitcrl_header"].top, False))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout_dir")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=460)
    parser.add_argument("--gds", help="also write the placed leaves here, for a look")
    args = parser.parse_args(argv)

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"plot_floorplan: no layer properties at {properties}", file=sys.stderr)
        return 1

    layout = db.Layout()
    for leaf in LEAVES:
        path = os.path.join(args.layout_dir, f"{leaf}.gds")
        if not os.path.isfile(path):
            print(f"plot_floorplan: no layout at {path}", file=sys.stderr)
            return 1
        layout.read(path)
    boxes, bodies = {}, {}
    for leaf in LEAVES:
        cell = layout.cell(leaf)
        if cell is None:
            print(f"plot_floorplan: no cell {leaf} in its GDS", file=sys.stderr)
            return 1
        bodies[leaf] = [db.DBox(*box) for box in BODY[leaf]] if leaf in BODY else [cell.dbbox()]
        boxes[leaf] = bodies[leaf][0]
        for box in bodies[leaf][1:]:
            boxes[leaf] += box

    top = layout.create_cell("sitcrl_floorplan")
    placed = []
    for leaf, x, y, mirrored in placements(boxes):
        trans = db.DCplxTrans(1.0, 0.0, mirrored, x, y)
        top.insert(db.DCellInstArray(layout.cell(leaf).cell_index(), trans))
        placed += [(leaf, box.transformed(trans)) for box in bodies[leaf]]

    total = 0.0
    for leaf in LEAVES:
        count = sum(1 for name, _, _, _ in placements(boxes) if name == leaf)
        area = sum(box.width() * box.height() for box in bodies[leaf])
        total += area * count
        print(f"{leaf}: {boxes[leaf].width():.2f} um x {boxes[leaf].height():.2f} um, {area:.1f} um2, "
              f"{count} placed, {area * count:.1f} um2")
    box = top.dbbox()
    print(f"sum of the leaves: {total:.0f} um2")
    print(f"bounding box: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
    # abutting leaves share their edges; a true overlap has area
    for i, (leaf_a, box_a) in enumerate(placed):
        for leaf_b, box_b in placed[i + 1:]:
            common = box_a & box_b
            if not common.empty() and common.width() > 0.01 and common.height() > 0.01:
                print(f"overlap: {leaf_a} and {leaf_b}, {common.width():.2f} um x {common.height():.2f} um")

    if args.gds:
        layout.write(args.gds)
    save_picture(layout, "sitcrl_floorplan", properties, args.png, args.width, args.height)
    print(f"plot_floorplan: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
