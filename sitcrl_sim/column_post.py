"""sitcrl column bench figures."""

import sys
from pathlib import Path

import numpy

from . import measure
from .post import expectations, run_dir, supply
from .stimulus import LBE_RISE, WORDS, WRE_RISE
from .waves import read_wrdata


def level(value, vdd):
    """A node read as 1 above 0.8 VDD, 0 below 0.2 VDD, else None."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def cell_x(waves, row):
    """X of one cell, under the extracted column's flat name or the schematic's."""
    names = [name for name in (f"v(xcol.xcell{row}_x)", f"v(xcol.xcell{row}.x)") if name in waves]
    if len(names) != 1:
        raise measure.MeasureError(f"{waves.source}: {len(names)} vectors for X of cell {row}, one needed")
    return waves[names[0]]


def pass_writes(expect, vdd, folder):
    """Each pass's waves, the X it starts from, and its writes with the words each changed."""
    period = expect["period"]
    for run in expect["passes"]:
        waves = read_wrdata(folder / run["file"])
        t = waves["time"]
        if t[-1] < run["t_end"] - 1e-12:
            raise measure.MeasureError(f"{run['file']}: the run stops at {t[-1]:.4g} s, before {run['t_end']:.4g} s")
        initial = [x ^ run["invert"] for x in expect["initial_x"]]

        def at(name, time):
            return float(numpy.interp(time, t, waves[name]))

        def x_at(row, time):
            return float(numpy.interp(time, t, cell_x(waves, row)))

        changes = []
        for write in expect["writes"]:
            edge = write["edge"]
            if edge + period > run["t_end"] + 1e-12:
                continue
            before = [level(x_at(r, edge), vdd) for r in range(WORDS)]
            after = [level(x_at(r, edge + period), vdd) for r in range(WORDS)]
            if None in before or None in after:
                raise measure.MeasureError(f"{run['file']}: a cell is between levels around cycle {write['cycle']}")
            changes.append((write, before, [r for r in range(WORDS) if before[r] != after[r]]))
        yield run, waves, initial, changes


def vddp_droop(waves, vdd):
    """Largest drop of VDDP below VDD over the run, as a share of VDD."""
    return float((vdd - numpy.min(waves["v(vddp)"])) / vdd)


def crl_mc():
    """Flips of masked cells, the control write, and how hard the retention loop was tested."""
    vdd = supply()
    expect = expectations("crl_mc")
    period = expect["period"]
    flips = 0
    control_flips = []
    wbl_opposite = []
    rbl_opposite = []
    margins = []
    open_times = []
    droops = []
    for run, waves, stored, changes in pass_writes(expect, vdd, run_dir()):
        t = waves["time"]

        def at(name, time):
            return float(numpy.interp(time, t, waves[name]))

        wbl_count = rbl_count = 0
        for write, before, changed in changes:
            edge, row = write["edge"], write["row"]

            # a cell that changed outside a write counts as a flip
            flips += sum(b != s for b, s in zip(before, stored))
            stored = list(before)
            x = stored[row]

            if write["m"]:
                # the bit lines before the loop-back and before the read word line opens
                wbl = level(at("v(xcol.wbl)", edge + LBE_RISE - 0.1e-9), vdd)
                rbl = level(at("v(xcol.rbl)", edge + 0.9e-9), vdd)
                wbl_count += wbl == 1 - x
                rbl_count += rbl == 1 - x

                # margin of the masked cell while its loop is open
                inside = (t >= edge + WRE_RISE) & (t <= edge + period)
                trace = cell_x(waves, row)[inside]
                margins.append(float(numpy.min(trace) - vdd / 2 if x else vdd / 2 - numpy.max(trace)))
                flips += len(changed)
            else:
                control_flips.append(len(changed))

            # full-open time of the far cell's loop
            if row == expect["far_row"]:
                inside = (t >= edge) & (t <= edge + period)
                open_mask = (waves["v(wwl15)"] > 0.9 * vdd) & (waves["v(wwlb15)"] < 0.1 * vdd)
                steps = numpy.diff(t[inside])
                opened = open_mask[inside][:-1] & open_mask[inside][1:]
                open_times.append(float(numpy.sum(steps[opened])))
            for r in changed:
                stored[r] = 1 - stored[r]
        wbl_opposite.append(wbl_count)
        rbl_opposite.append(rbl_count)
        droops.append(vddp_droop(waves, vdd))
    if len(control_flips) != 1 or not margins or len(open_times) < len(expect["passes"]):
        raise measure.MeasureError(
            f"crl_mc: {len(control_flips)} control writes, {len(margins)} masked writes and "
            f"{len(open_times)} far-row writes in {len(expect['passes'])} passes")

    print(f"flips = {flips}")
    print(f"control_flips = {control_flips[0]}")
    print(f"wbl_opposite_words = {min(wbl_opposite)}")
    print(f"rbl_opposite_words = {min(rbl_opposite)}")
    print(f"open_ns = {min(open_times) * 1e9:.4f}")
    print(f"x_margin_v = {min(margins):.4f}")
    print(f"vddp_droop_frac = {max(droops):.4f}")


def col_mask():
    """Flips of one masked and one unmasked write of D = X."""
    vdd = supply()
    expect = expectations("col_mask")
    flips = {}
    for _, waves, _, changes in pass_writes(expect, vdd, run_dir()):
        for write, _, changed in changes:
            flips[write["pass"]] = len(changed)
        droop = vddp_droop(waves, vdd)
    if set(flips) != {"masked", "unmasked"}:
        raise measure.MeasureError(f"col_mask: writes {sorted(flips)} in place of one masked and one unmasked")
    print(f"masked_flips = {flips['masked']}")
    print(f"unmasked_flips = {flips['unmasked']}")
    print(f"vddp_droop_frac = {droop:.4f}")


# col_access: the cells whose bits the two reads must leave as they were, and the time after both
COL_ACCESS_BITS = (("x", 15, 1), ("x", 14, 0), ("x", 3, 1), ("y", 3, 0))
COL_ACCESS_END = 21e-9


def cell_node(waves, row, node):
    """X or Y of one cell, under the extracted column's flat name or the schematic's."""
    names = [name for name in (f"v(xcol.xcell{row}_{node})", f"v(xcol.xcell{row}.{node})") if name in waves]
    if len(names) != 1:
        raise measure.MeasureError(
            f"{waves.source}: {len(names)} vectors for {node.upper()} of cell {row}, one needed")
    return waves[names[0]]


def col_access():
    """Bits that the column's two reads flipped; every vector must be there and at a level."""
    vdd = supply()
    waves = read_wrdata(run_dir() / "col_access.txt")
    t = waves["time"]
    if t[-1] < COL_ACCESS_END:
        raise measure.MeasureError(f"col_access: the run stops at {t[-1]:.4g} s, before {COL_ACCESS_END:.4g} s")
    flips = 0
    for node, row, stored in COL_ACCESS_BITS:
        value = level(float(numpy.interp(COL_ACCESS_END, t, cell_node(waves, row, node))), vdd)
        if value is None:
            raise measure.MeasureError(f"col_access: {node.upper()} of cell {row} is between levels after the reads")
        flips += value != stored
    print(f"read_flips = {flips}")


def read_sweep(path, falling=False):
    """Read an ngspice wrdata table of a DC sweep (wr_singlescale, wr_vecnames).

    A falling sweep is returned in rising order.
    """
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise measure.MeasureError(f"{path}: {max(len(lines) - 1, 0)} rows, at least 2 are needed")
    header = [name.lower() for name in lines[0]]
    if len(set(header)) != len(header):
        raise measure.MeasureError(f"{path}: a vector appears twice in the header")
    try:
        table = numpy.array(lines[1:], dtype=float)
    except ValueError:
        raise measure.MeasureError(f"{path}: a row is ragged or holds a word in place of a number") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise measure.MeasureError(f"{path}: rows do not match the {len(header)} names of the header")
    if not numpy.isfinite(table).all():
        raise measure.MeasureError(f"{path}: a value is not finite")
    if falling:
        table = table[::-1]
    if (numpy.diff(table[:, 0]) <= 0).any():
        order = "fall" if falling else "rise"
        raise measure.MeasureError(f"{path}: the sweep {header[0]} does not {order} strictly")
    return {name: table[:, index] for index, name in enumerate(header)}


def sense_trip(v_in, v_out):
    """Input level where an inverter's transfer curve crosses v_out = v_in."""
    trips = measure.crossings(v_in, numpy.asarray(v_out, dtype=float) - v_in, 0.0, "either")
    if trips.size != 1:
        raise measure.MeasureError(f"the transfer curve meets v_out = v_in {trips.size} times, not once")
    return float(trips[0])


def swing_ratio(v, i_keep, i_cell, v_start, v_stop):
    """Keeper current over cell current, each averaged over the swing from v_start to v_stop."""
    v = numpy.asarray(v, dtype=float)
    low, high = sorted((float(v_start), float(v_stop)))
    if not v[0] <= low < high <= v[-1]:
        raise measure.MeasureError(
            f"swing {low:.4g} to {high:.4g} V is empty or leaves the sweep {v[0]:.4g} to {v[-1]:.4g} V")

    # integrate over the swing with its ends interpolated
    inner = (v > low) & (v < high)
    points = numpy.concatenate(([low], v[inner], [high]))

    def average(current):
        values = numpy.interp(points, v, numpy.asarray(current, dtype=float))
        return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)) / (high - low))

    keep, cell = average(i_keep), average(i_cell)
    if not cell > 0:
        raise measure.MeasureError(f"the cell's read current averages {cell:.4g} A over the swing, not above 0")
    return keep / cell, keep, cell


def keeper():
    """Keeper against one cell's read current, both directions, to the sense inverter's trip."""
    vdd = supply()
    sweep = read_sweep(run_dir() / "keeper.txt")
    try:
        v = sweep["v-sweep"]
        if numpy.min(sweep["v(xcell_up.x)"]) < 0.8 * vdd or numpy.max(sweep["v(xcell_down.x)"]) > 0.2 * vdd:
            raise measure.MeasureError("keeper: a cell lost its bit during the sweep")
        trip = sense_trip(v, sweep["v(xper_up.so)"])

        # current that each cell drives into RBL, and what its keeper takes against it
        i_cell_up = -sweep["i(vcell_up)"]
        i_keep_up = sweep["i(vforce_up)"] + i_cell_up
        i_cell_down = sweep["i(vcell_down)"]
        i_keep_down = i_cell_down - sweep["i(vforce_down)"]
        vddp = float(sweep["v(vddp)"][-1])
    except KeyError as error:
        raise measure.MeasureError(f"keeper: no vector {error}") from None

    up, keep_up, cell_up = swing_ratio(v, i_keep_up, i_cell_up, 0.0, trip)
    down, keep_down, cell_down = swing_ratio(v, i_keep_down, i_cell_down, vddp, trip)
    print(f"trip_v = {trip:.4f}")
    print(f"i_read_up_ua = {cell_up * 1e6:.3f}")
    print(f"i_keep_up_ua = {keep_up * 1e6:.3f}")
    print(f"i_read_down_ua = {cell_down * 1e6:.3f}")
    print(f"i_keep_down_ua = {keep_down * 1e6:.3f}")
    print(f"ratio_up = {up:.4f}")
    print(f"ratio_down = {down:.4f}")
    print(f"ratio = {max(up, down):.4f}")


BENCHES = {
    "crl_mc": crl_mc,
    "col_access": col_access,
    "col_mask": col_mask,
    "keeper": keeper,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sitcrl_sim.column_post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (measure.MeasureError, ValueError, KeyError) as error:
        print(f"column_post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
