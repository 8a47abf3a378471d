#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing on a GDS."""

import argparse
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# (layer, wider than um, parallel run above um, least space um)
WIDE_SPACE = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_SPACE += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_SPACE += [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_SPACE += [("TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(RuntimeError):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b(layout, cell):
    """Parts of N+ active in the substrate farther than 20 um from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError("the layout has no active area")
    nwell = region(layout, cell, NWELL)
    pplus = region(layout, cell, PSD)
    substrate = db.Region(activ.bbox().enlarged(1, 1)) - nwell

    # N+ is active outside pSD; a tie is pSD active in the substrate
    n_active = (activ - pplus) & substrate
    ties = (activ & pplus) & substrate
    reach = round(TIE_REACH_UM / layout.dbu)
    covered = ties.sized(reach, reach, 2) if not ties.is_empty() else db.Region()
    return (n_active - covered).merged()


def wide_space(layout, cell, layer, wider, run, space):
    """Edge pairs closer than the space beside a line wider than the limit, over the run."""
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return db.EdgePairs()
    half = round(wider / layout.dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    wide_edges = wide.edges() & metal.edges()

    # every short space with enough parallel run, kept where one side is a wide part
    pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Projection, None,
                              round(run / layout.dbu) + 1, None)
    kept = db.EdgePairs()
    for pair in pairs.each():
        first = db.Edges([pair.first]) & wide_edges
        second = db.Edges([pair.second]) & wide_edges
        if not first.is_empty() or not second.is_empty():
            kept.insert(pair)
    return kept


def gates(layout, cell):
    """Transistor gates drawn: poly over active, one piece each."""
    return (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)).merged().count()


def netlist_devices(path, cell_name):
    """MOS devices of one subcircuit in a SPICE netlist."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    inside = False
    count = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell_name:
            inside, count = True, 0
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm" and any(re.fullmatch(r"sg13_(lv|hv)_[np]mos", w) for w in words):
            count += 1
    if count is None:
        raise RuleError(f"{path}: no subcircuit {cell_name}")
    return count


def check(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    figures = {"lu_b_violations": lu_b(layout, cell).count()}

    # the figures count only for the layout that the netlist was extracted from
    if netlist:
        drawn, extracted = gates(layout, cell), netlist_devices(netlist, cell.name)
        if drawn != extracted:
            raise RuleError(f"{path} draws {drawn} gates, {netlist} has {extracted} devices in {cell.name}")
        figures["gates"] = drawn
    wide = 0
    for layer, wider, run, space in WIDE_SPACE:
        wide += wide_space(layout, cell, layer, wider, run, space).count()
    figures["wide_space_violations"] = wide
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="extracted netlist whose devices the layout must draw")
    args = parser.parse_args(argv)
    print(f"own_rules: reading {args.gds}")
    try:
        figures = check(args.gds, args.cell, args.netlist)
    except RuleError as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
