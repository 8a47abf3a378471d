"""sitcrl waveform measurements."""

import math

import numpy

EDGES = ("rise", "fall", "either")
WORD_BITS = 16


class MeasureError(ValueError):
    """A figure that the waveforms cannot decide."""


def crossings(t, v, level, edge):
    """Times where v crosses level in the given direction, linearly interpolated."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    level = _finite_number(level, "level")
    t, v = _trace(t, v, "v")

    # Samples exactly at the level take no side, so a touch that turns back is no crossing
    # and a crossing that dwells on the level is dated where it first arrives there.
    offset = v - level
    sides = numpy.flatnonzero(offset != 0)
    times = []
    for before, after in zip(sides[:-1], sides[1:]):
        rising = offset[after] > 0
        if (offset[before] > 0) == rising:
            continue
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        if after == before + 1:
            share = offset[before] / (offset[before] - offset[after])
            times.append(t[before] + share * (t[after] - t[before]))
        else:
            times.append(t[before + 1])
    return numpy.array(times)


def access_edge(t, trig, targ, trig_level, targ_rise_level, targ_fall_level, t_after):
    """Delay from the first trigger crossing after t_after to the next target edge."""
    t, trig = _trace(t, trig, "trig")
    t, targ = _trace(t, targ, "targ")
    t_after = _inside(t, t_after, "t_after")

    # find the trigger
    triggers = crossings(t, trig, trig_level, "either")
    triggers = triggers[triggers > t_after]
    if not triggers.size:
        raise MeasureError(f"trig never crosses {trig_level} after {t_after:.4g} s")
    start = triggers[0]

    # take whichever target edge comes first
    rises = crossings(t, targ, targ_rise_level, "rise")
    falls = crossings(t, targ, targ_fall_level, "fall")
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    if not rises.size and not falls.size:
        raise MeasureError(
            f"targ neither rises through {targ_rise_level} nor falls through "
            f"{targ_fall_level} after the trigger at {start:.4g} s")
    if not falls.size or rises.size and rises[0] <= falls[0]:
        return float(rises[0] - start), "rise"
    return float(falls[0] - start), "fall"


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise MeasureError("no figures to compare")
    best_name, best_value = None, None
    for name, value in figures.items():
        value = _finite_number(value, f"figure {name!r}")
        if best_value is None or value > best_value:
            best_name, best_value = name, value
    return best_name, best_value


def leakage_sum(t, currents, t_start, t_stop):
    """Time average of the summed supply currents over [t_start, t_stop], in amperes."""
    if not currents:
        raise MeasureError("no supply currents given")
    t = _time(t)
    t_start = _inside(t, t_start, "t_start")
    t_stop = _inside(t, t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window [{t_start:.4g}, {t_stop:.4g}] s is empty")
    inner = (t > t_start) & (t < t_stop)
    if numpy.count_nonzero((t >= t_start) & (t <= t_stop)) < 2:
        raise MeasureError(
            f"window [{t_start:.4g}, {t_stop:.4g}] s holds fewer than two samples")

    # Each current counts positive when drawn, so pass -i(VNAME) of an ngspice source,
    # whose branch current flows into its positive node.
    total = numpy.zeros_like(t)
    for name, current in currents.items():
        total = total + _trace(t, current, f"current {name!r}")[1]

    # integrate with the window ends interpolated
    times = numpy.concatenate(([t_start], t[inner], [t_stop]))
    values = numpy.interp(times, t, total)
    charge = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times))
    return float(charge / (t_stop - t_start))


def bit_compare(t, q, samples, vdd, low=0.2, high=0.8):
    """Count the Q bits that do not read as the expected word at each sample time."""
    vdd = _finite_number(vdd, "vdd")
    low = _finite_number(low, "low")
    high = _finite_number(high, "high")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    if not 0 < low < high < 1:
        raise MeasureError(f"thresholds must satisfy 0 < low < high < 1, not {low}, {high}")
    if not samples:
        raise MeasureError("no samples to compare")
    t = _time(t)
    missing = [bit for bit in range(WORD_BITS) if bit not in q]
    if missing:
        raise MeasureError(f"no waveform for Q bit {missing[0]}")
    unknown = [bit for bit in q if bit not in range(WORD_BITS)]
    if unknown:
        raise MeasureError(f"Q bit {unknown[0]!r} is not a bit of a {WORD_BITS}-bit word")
    traces = {bit: _trace(t, q[bit], f"Q bit {bit}")[1] for bit in range(WORD_BITS)}

    # read each bit at each sample
    mismatches = []
    for index, sample in enumerate(samples):
        if len(sample) < 2:
            raise MeasureError(f"sample {index} is not a (time, word) pair")
        time = _inside(t, sample[0], f"sample {index} time")
        word = sample[1]
        if isinstance(word, bool) or not isinstance(word, (int, numpy.integer)) \
                or not 0 <= word < 1 << WORD_BITS:
            raise MeasureError(f"sample {index} word {word!r} is not a {WORD_BITS}-bit word")
        for bit in range(WORD_BITS):
            expected = (int(word) >> bit) & 1
            seen = float(numpy.interp(time, t, traces[bit]))
            if expected and seen > high * vdd or not expected and seen < low * vdd:
                continue
            mismatches.append((index, bit, expected, seen))
    return len(mismatches), mismatches


ACTIVE_HIGH = ("wwl", "rwl")
ACTIVE_LOW = ("wwlb", "rwlb")


def value_at(t, v, time):
    """v at one time, linearly interpolated; the time must lie inside the data."""
    t, v = _trace(t, v, "v")
    time = _inside(t, time, "time")
    return float(numpy.interp(time, t, v))


def droop(t, v, level, t_start, t_stop):
    """Largest fall of v below level over [t_start, t_stop], as a fraction of level."""
    level = _finite_number(level, "level")
    if level <= 0:
        raise MeasureError(f"level must be positive, not {level}")
    lowest = _extreme(t, v, t_start, t_stop, numpy.min)
    return (level - lowest) / level


def wordline_excursion(t, lines, vdd_trace, vdd, t_start, t_stop):
    """Largest excursion of each kind of word line toward its active level, as a fraction of vdd.

    WWL and RWL count from VSS upward and WWLB and RWLB from the VDD trace downward, so a dip of
    the array rail itself is no excursion. lines maps a name to (kind, trace); returns a dict of
    kind to (worst name, fraction) for every kind given.
    """
    vdd = _finite_number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    if not lines:
        raise MeasureError("no word lines given")
    _, rail = _trace(t, vdd_trace, "vdd trace")
    worst_by_kind = {}
    for name, (kind, trace) in lines.items():
        _, trace = _trace(t, trace, f"word line {name!r}")
        if kind in ACTIVE_HIGH:
            excursion = _extreme(t, trace, t_start, t_stop, numpy.max)
        elif kind in ACTIVE_LOW:
            excursion = _extreme(t, rail - trace, t_start, t_stop, numpy.max)
        else:
            raise MeasureError(f"word line {name!r} has kind {kind!r}, not one of "
                               f"{', '.join(ACTIVE_HIGH + ACTIVE_LOW)}")
        fraction = excursion / vdd
        if kind not in worst_by_kind or fraction > worst_by_kind[kind][1]:
            worst_by_kind[kind] = (name, fraction)
    return worst_by_kind


def wordline_decode_errors(t, lines, accesses, period, vdd):
    """Word lines that fail to open in the addressed row, or open outside it, in every access.

    lines maps (kind, row) to a trace; accesses are dicts with edge, op and addr, and an idle
    one opens no row. The addressed
    row's RWL and RWLB, and its WWL and WWLB in a write, must pass 0.9 x VDD and fall below
    0.1 x VDD; every other line must stay within half VDD of its idle level.
    """
    vdd = _finite_number(vdd, "vdd")
    period = _finite_number(period, "period")
    if vdd <= 0 or period <= 0:
        raise MeasureError(f"vdd and period must be positive, not {vdd} and {period}")
    if not accesses:
        raise MeasureError("no accesses to check")
    t = _time(t)
    kinds = ACTIVE_HIGH + ACTIVE_LOW
    rows = sorted({row for _, row in lines})
    absent = [(kind, row) for kind in kinds for row in rows if (kind, row) not in lines]
    if not rows or absent:
        raise MeasureError(f"no trace for word line {absent[0] if absent else 'of any row'}")
    traces = {key: _trace(t, trace, f"word line {key}")[1] for key, trace in lines.items()}

    wrong, missing = [], []
    for access in accesses:
        start = _inside(t, access["edge"], "access edge")
        stop = _inside(t, start + period, "access end")
        idle = access["op"] == "idle"
        if not idle and access["addr"] not in rows:
            raise MeasureError(f"access to row {access['addr']}, which has no word lines here")
        for (kind, row), trace in traces.items():
            used = not idle and row == access["addr"] and (kind.startswith("r") or access["op"] == "write")
            if kind in ACTIVE_LOW:
                level = _extreme(t, trace, start, stop, numpy.min)
                failed = level > 0.1 * vdd if used else level < 0.5 * vdd
            else:
                level = _extreme(t, trace, start, stop, numpy.max)
                failed = level < 0.9 * vdd if used else level > 0.5 * vdd
            if failed:
                (missing if used else wrong).append((access["edge"], kind, row, level))
    return wrong, missing


def edges_while_high(t, clock, level_wave, threshold, t_after):
    """Rising clock edges after t_after, and those of them at which level_wave is above threshold."""
    t, clock = _trace(t, clock, "clock")
    t, level_wave = _trace(t, level_wave, "level wave")
    threshold = _finite_number(threshold, "threshold")
    edges = crossings(t, clock, threshold, "rise")
    edges = edges[edges > _inside(t, t_after, "t_after")]
    high = edges[numpy.interp(edges, t, level_wave) > threshold]
    return edges, high


def _extreme(t, v, t_start, t_stop, pick):
    """pick (min or max) of v over [t_start, t_stop], window ends interpolated."""
    t, v = _trace(t, v, "v")
    t_start = _inside(t, t_start, "t_start")
    t_stop = _inside(t, t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window [{t_start:.4g}, {t_stop:.4g}] s is empty")
    inner = (t > t_start) & (t < t_stop)
    values = numpy.concatenate((numpy.interp([t_start, t_stop], t, v), v[inner]))
    return float(pick(values))


def _finite_number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def _time(t):
    t = numpy.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time needs at least two samples")
    if not numpy.isfinite(t).all():
        raise MeasureError("time holds a value that is not finite")
    if (numpy.diff(t) <= 0).any():
        raise MeasureError("time does not rise strictly")
    return t


def _trace(t, v, what):
    t = _time(t)
    try:
        v = numpy.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if v.shape != t.shape:
        raise MeasureError(f"{what} has {v.size} samples, time has {t.size}")
    if not numpy.isfinite(v).all():
        raise MeasureError(f"{what} holds a value that is not finite")
    return t, v


def _inside(t, time, what):
    # A time within 1 fs of an end is that end, so sums of cycle times meet the last sample.
    time = _finite_number(time, what)
    if abs(time - t[0]) <= 1e-15 or abs(time - t[-1]) <= 1e-15:
        return float(min(max(time, t[0]), t[-1]))
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{what} {time:.4g} s lies outside the data, {t[0]:.4g} to {t[-1]:.4g} s")
    return time
