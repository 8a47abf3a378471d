"""Abutment of the drawn row slice with column 0: word-line ports meet on Metal3."""

from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
ROW_HEIGHT_UM = 2.82
ARRAY_Y_UM = 0.80
LINES = ("WWL", "WWLB", "RWL", "RWLB")
DRIVER_TO_CLAMP = {"RE_N": "RE_N", "WE_N": "WE_N", "WE": "WE", "RE": "RE"}


def load(name):
    path = LAYOUT / f"{name}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout first")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def port_boxes(name):
    """Metal3 box under each Metal3 label of the cell, in um, by label text."""
    layout, cell = load(name)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL3)))
    boxes = {}
    for shape in cell.shapes(layout.layer(*METAL3_TEXT)).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pieces = list((metal & probe).each())
        hits = [polygon for polygon in metal.each() if polygon.bbox().contains(point)]
        if not pieces or not hits:
            pytest.fail(f"{name}: label {shape.text.string} is not on Metal3")
        boxes[shape.text.string] = hits[0].bbox().to_dtype(layout.dbu)
    return boxes


def clamp_in_row(box, clamp_width, row):
    """The clamp's box placed left of column 0 in the given row, mirrored as the column's cells are."""
    y0 = ARRAY_Y_UM + row * ROW_HEIGHT_UM
    if row % 2:
        return db.DBox(box.left - clamp_width, y0 + ROW_HEIGHT_UM - box.top,
                       box.right - clamp_width, y0 + ROW_HEIGHT_UM - box.bottom)
    return db.DBox(box.left - clamp_width, y0 + box.bottom, box.right - clamp_width, y0 + box.top)


def edge_width(name):
    layout, cell = load(name)
    # the rails run from x 0 to the cell's right edge
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
    return metal1.bbox().to_dtype(layout.dbu).right


@pytest.mark.parametrize("row", [0, 1, 14, 15])
def test_clamp_word_lines_meet_column_zero(row):
    clamp = port_boxes("sitcrl_wlclamp")
    column = port_boxes("sitcrl_col")
    width = edge_width("sitcrl_wlclamp")
    print(f"row {row}: clamp width {width} um")
    for line in LINES:
        placed = clamp_in_row(clamp[line], width, row)
        target = column[f"{line}{row}"]
        assert abs(placed.right - target.left) < 1e-6, (line, placed, target)
        assert abs(placed.bottom - target.bottom) < 1e-6 and abs(placed.top - target.top) < 1e-6, (line, placed, target)


def test_other_lines_do_not_meet():
    # a swapped line would meet the wrong track: each clamp output meets exactly one column port
    clamp = port_boxes("sitcrl_wlclamp")
    column = port_boxes("sitcrl_col")
    width = edge_width("sitcrl_wlclamp")
    for line in LINES:
        placed = clamp_in_row(clamp[line], width, 0)
        touching = [name for name, box in column.items() if box.left == placed.right
                    and box.bottom < placed.top and box.top > placed.bottom]
        assert touching == [f"{line}0"], (line, touching)


def test_driver_outputs_meet_clamp_inputs():
    driver = port_boxes("sitcrl_wldrv")
    clamp = port_boxes("sitcrl_wlclamp")
    width = edge_width("sitcrl_wldrv")
    for out, into in DRIVER_TO_CLAMP.items():
        placed = db.DBox(driver[out].left - width, driver[out].bottom, driver[out].right - width, driver[out].top)
        assert abs(placed.right - clamp[into].left) < 1e-6, (out, placed, clamp[into])
        # the driver's WE stub is drawn taller than the track, so the clamp's input lies within it
        assert placed.bottom <= clamp[into].bottom + 1e-6 and placed.top >= clamp[into].top - 1e-6, (out, placed)


def test_row_slice_width_budget():
    total = edge_width("sitcrl_wldrv") + edge_width("sitcrl_wlclamp")
    print(f"row slice width {total:.3f} um")
    assert total <= 25.0
