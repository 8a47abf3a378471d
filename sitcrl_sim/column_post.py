"""sitcrl column bench figures."""

import sys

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


def crl_mc():
    """Flips of masked cells, the control write, and how hard the retention loop was tested."""
    vdd = supply()
    expect = expectations("crl_mc")
    waves = read_wrdata(run_dir() / "crl_mc.txt")
    t = waves["time"]

    def at(name, time):
        return float(numpy.interp(time, t, waves[name]))

    period = expect["period"]
    stored = list(expect["initial_x"])
    flips = 0
    control_flips = None
    wbl_opposite = {"a": 0, "b": 0}
    rbl_opposite = {"a": 0, "b": 0}
    margin = None
    open_times = []
    for write in expect["writes"]:
        edge, row = write["edge"], write["row"]
        x = stored[row]
        before = [level(at(f"v(xcol.xcell{r}.x)", edge), vdd) for r in range(WORDS)]
        after = [level(at(f"v(xcol.xcell{r}.x)", edge + period), vdd) for r in range(WORDS)]
        if None in before or None in after:
            raise measure.MeasureError(f"crl_mc: a cell is between levels around cycle {write['cycle']}")

        # the bit lines before the loop-back and before the read word line opens
        if write["pass"] in wbl_opposite:
            wbl = level(at("v(xcol.wbl)", edge + LBE_RISE - 0.1e-9), vdd)
            rbl = level(at("v(xcol.rbl)", edge + 0.9e-9), vdd)
            wbl_opposite[write["pass"]] += wbl == 1 - x
            rbl_opposite[write["pass"]] += rbl == 1 - x

            # margin of the masked cell while its loop is open
            inside = (t >= edge + WRE_RISE) & (t <= edge + period)
            trace = waves[f"v(xcol.xcell{row}.x)"][inside]
            cell_margin = float(numpy.min(trace) - vdd / 2 if x else vdd / 2 - numpy.max(trace))
            margin = cell_margin if margin is None else min(margin, cell_margin)

        # full-open time of the far cell's loop
        if row == expect["far_row"]:
            inside = (t >= edge) & (t <= edge + period)
            open_mask = (waves["v(wwl15)"] > 0.9 * vdd) & (waves["v(wwlb15)"] < 0.1 * vdd)
            steps = numpy.diff(t[inside])
            opened = open_mask[inside][:-1] & open_mask[inside][1:]
            open_times.append(float(numpy.sum(steps[opened])))

        changed = [r for r in range(WORDS) if before[r] != after[r]]
        expected = [] if write["m"] else ([row] if write["d"] == x else [])
        if write["pass"] == "control":
            control_flips = len(changed)
        elif write["m"]:
            flips += len(changed)
        elif changed != expected:
            raise measure.MeasureError(
                f"crl_mc: unmasked write of word {row} changed words {changed}")
        for r in changed:
            stored[r] = after[r]
    if control_flips is None or margin is None or not open_times:
        raise measure.MeasureError("crl_mc: the run holds no control write, masked write or far-row write")

    print(f"flips = {flips}")
    print(f"control_flips = {control_flips}")
    print(f"wbl_opposite_words = {min(wbl_opposite.values())}")
    print(f"rbl_opposite_words = {min(rbl_opposite.values())}")
    print(f"open_ns = {min(open_times) * 1e9:.4f}")
    print(f"x_margin_v = {margin:.4f}")


BENCHES = {
    "crl_mc": crl_mc,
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
