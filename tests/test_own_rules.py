"""Tests of the latch-up tie and wide-line spacing script."""

import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import own_rules  # noqa: E402


def write(tmp_path, shapes, name="case.gds"):
    """A one-cell GDS with boxes given in um as (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def n_active(x1, x2):
    return (own_rules.ACTIV, x1, 0, x2, 1)


def tie(x1, x2):
    return [(own_rules.ACTIV, x1, 0, x2, 1), (own_rules.PSD, x1 - 0.1, -0.1, x2 + 0.1, 1.1)]


def metal(layer, x1, y1, x2, y2):
    return (own_rules.METALS[layer], x1, y1, x2, y2)


def wires(tmp_path, name, *shapes):
    """Metal cases carry one substrate tie, so the layout has active area."""
    return write(tmp_path, list(shapes) + tie(50, 51), name)


def test_tie_near_and_far(tmp_path):
    near = write(tmp_path, [n_active(0, 1)] + tie(15, 16), "near.gds")
    far = write(tmp_path, [n_active(0, 1)] + tie(25, 26), "far.gds")
    assert own_rules.check(near)["lu_b_violations"] == 0
    assert own_rules.check(far)["lu_b_violations"] == 1


def test_every_part_of_a_long_strip(tmp_path):
    # the strip's far end lies 39 um from the tie
    path = write(tmp_path, [n_active(-40, 0)] + tie(1, 2))
    assert own_rules.check(path)["lu_b_violations"] == 1


def test_n_active_in_well_needs_no_tie(tmp_path):
    path = write(tmp_path, [n_active(0, 1), (own_rules.NWELL, -1, -1, 2, 2)] + tie(40, 41))
    assert own_rules.check(path)["lu_b_violations"] == 0


def test_wide_metal1_space(tmp_path):
    tight = wires(tmp_path, "tight.gds", metal("Metal1", 0, 0, 0.5, 3), metal("Metal1", 0.7, 0, 0.9, 3))
    loose = wires(tmp_path, "loose.gds", metal("Metal1", 0, 0, 0.5, 3), metal("Metal1", 0.73, 0, 0.93, 3))
    narrow = wires(tmp_path, "narrow.gds", metal("Metal1", 0, 0, 0.25, 3), metal("Metal1", 0.45, 0, 0.65, 3))
    short = wires(tmp_path, "short.gds", metal("Metal1", 0, 0, 0.5, 3), metal("Metal1", 0.7, 0, 0.9, 0.8))
    figures = [own_rules.check(path, "top")["wide_space_violations"] for path in (tight, loose, narrow, short)]
    assert figures == [1, 0, 0, 0]


def test_metal2_needs_more_space_than_metal1(tmp_path):
    # 0.23 um passes Metal1's 0.22 um and fails Metal2's 0.24 um, in either order of the lines
    on_metal1 = wires(tmp_path, "m1.gds", metal("Metal1", 0, 0, 0.5, 3), metal("Metal1", 0.73, 0, 0.93, 3))
    on_metal2 = wires(tmp_path, "m2.gds", metal("Metal2", 0, 0, 0.5, 3), metal("Metal2", 0.73, 0, 0.93, 3))
    swapped = wires(tmp_path, "m2b.gds", metal("Metal2", 0.43, 0, 0.93, 3), metal("Metal2", 0, 0, 0.2, 3))
    assert own_rules.check(on_metal1, "top")["wide_space_violations"] == 0
    assert own_rules.check(on_metal2, "top")["wide_space_violations"] == 1
    assert own_rules.check(swapped, "top")["wide_space_violations"] == 1


def test_garbled_and_missing_inputs(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(own_rules.RuleError):
        own_rules.check(str(text))
    with pytest.raises(own_rules.RuleError):
        own_rules.check(str(tmp_path / "missing.gds"))
    empty = write(tmp_path, [metal("Metal1", 0, 0, 1, 1)], "no_active.gds")
    with pytest.raises(own_rules.RuleError):
        own_rules.check(empty)
    assert own_rules.main([str(text)]) == 1


def test_very_wide_lines_need_0p6(tmp_path):
    # 0.5 um passes the 0.24 um rule and fails the 0.6 um rule of lines past 10 um
    wide = wires(tmp_path, "wide.gds", metal("Metal3", 0, 0, 11, 12), metal("Metal3", 11.5, 0, 22.5, 12))
    apart = wires(tmp_path, "apart.gds", metal("Metal3", 0, 0, 11, 12), metal("Metal3", 11.7, 0, 22.7, 12))
    assert own_rules.check(wide, "top")["wide_space_violations"] == 1
    assert own_rules.check(apart, "top")["wide_space_violations"] == 0


def gate_layout(tmp_path):
    # two gates over one active strip, with a substrate tie
    shapes = [n_active(0, 3), (own_rules.GATPOLY, 0.8, -0.2, 0.93, 1.2), (own_rules.GATPOLY, 1.8, -0.2, 1.93, 1.2)]
    return write(tmp_path, shapes + tie(5, 6), "gates.gds")


def netlist(tmp_path, devices, name="top"):
    lines = [f".subckt {name} a b VSS"]
    lines += [f"X{index} a b a VSS sg13_lv_nmos w=0.15u l=0.13u" for index in range(devices)]
    lines += ["C1 a VSS 1f", ".ends"]
    path = tmp_path / f"{name}_{devices}.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_netlist_must_hold_the_drawn_devices(tmp_path):
    gds = gate_layout(tmp_path)
    assert own_rules.check(gds, "top", netlist(tmp_path, 2))["gates"] == 2
    for devices in (1, 3):
        with pytest.raises(own_rules.RuleError):
            own_rules.check(gds, "top", netlist(tmp_path, devices))


def test_netlist_of_another_cell_or_missing(tmp_path):
    gds = gate_layout(tmp_path)
    with pytest.raises(own_rules.RuleError):
        own_rules.check(gds, "top", netlist(tmp_path, 2, name="other"))
    with pytest.raises(own_rules.RuleError):
        own_rules.check(gds, "top", str(tmp_path / "missing.spice"))
