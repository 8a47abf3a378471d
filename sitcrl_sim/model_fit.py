"""sitcrl model parameter fits."""

import math
import re
from pathlib import Path

import numpy

from . import measure
from .measure import MeasureError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PARAM_NAME = re.compile(r"^[a-z_][a-z0-9_]*$")


def parse_figures(text, names=()):
    """Figures printed as name = value, with every name in names present and numeric."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"figure {name} is {token!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {token}")
        figures[name] = value
    absent = [name for name in names if name not in figures]
    if absent:
        raise MeasureError(f"no figure {absent[0]} in the output")
    return figures


def parse_points(text, tag):
    """(bias, value) pairs of lines 'tag bias value', in the order printed."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise MeasureError(f"line {line.strip()!r} is not '{tag} bias value'")
        try:
            bias, value = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"line {line.strip()!r} holds a word in place of a number") from None
        if not (math.isfinite(bias) and math.isfinite(value)):
            raise MeasureError(f"line {line.strip()!r} holds a value that is not finite")
        points.append((bias, value))
    if len(points) < 2:
        raise MeasureError(f"{len(points)} '{tag}' lines, at least 2 are needed")
    return numpy.array(points)


def parse_prints(text, names):
    """Values of ngspice print lines 'name = value', each name printed exactly once."""
    wanted = {name.lower() for name in names}
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0].lower() not in wanted:
            continue
        name = words[0].lower()
        if name in values:
            raise MeasureError(f"{name} is printed twice")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"{name} is {words[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {words[2]}")
        values[name] = value
    absent = sorted(wanted - set(values))
    if absent:
        raise MeasureError(f"no value printed for {absent[0]}")
    return values


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def spice_number(token):
    """A SPICE value such as 1.5e-17, 15f or 0.26p, in base units."""
    match = NUMBER.match(token)
    if not match:
        raise MeasureError(f"{token!r} is not a SPICE number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix and suffix[0] not in SCALE:
        raise MeasureError(f"{token!r} has an unknown scale")
    return float(match.group(1)) * (SCALE[suffix[0]] if suffix else 1.0)


def net_capacitance(netlist_text, subckt, net):
    """Sum of the capacitors of one subcircuit that touch net, in farads.

    A capacitor to any other net counts whole, as if that net held still.
    """
    inside, found, total, count = False, False, 0.0, 0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            if found:
                raise MeasureError(f"the netlist holds two subcircuits {subckt}")
            inside = found = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            inside = False
        if not inside or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line {line.strip()!r} has no value")
        ends = {words[1].lower(), words[2].lower()}
        if net.lower() in ends and len(ends) == 2:
            total += spice_number(words[3])
            count += 1
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {subckt}")
    if inside:
        raise MeasureError(f"subcircuit {subckt} has no .ends")
    if not count:
        raise MeasureError(f"no capacitor of {subckt} touches {net}")
    return total


def _curve(x, y, name):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError(f"{name}: the curve needs two equal 1-D arrays of at least 2 points")
    if not (numpy.isfinite(x).all() and numpy.isfinite(y).all()):
        raise MeasureError(f"{name}: a value is not finite")
    if (numpy.diff(x) <= 0).any():
        raise MeasureError(f"{name}: the sweep does not rise strictly")
    return x, y


def swing_average(v, values, v_start, v_stop):
    """Average of values over the swing between v_start and v_stop, in either order."""
    v, values = _curve(v, values, "swing average")
    low, high = sorted((float(v_start), float(v_stop)))
    if not v[0] <= low < high <= v[-1]:
        raise MeasureError(
            f"swing {low:.4g} to {high:.4g} V is empty or leaves the sweep {v[0]:.4g} to {v[-1]:.4g} V")

    # integrate with the swing's ends interpolated
    inner = (v > low) & (v < high)
    points = numpy.concatenate(([low], v[inner], [high]))
    samples = numpy.interp(points, v, values)
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)) / (high - low))


def swing_harmonic(v, values, v_start, v_stop):
    """Harmonic mean of values over the swing: |dV| / integral dV / value, in either order.

    A bit line charged by a current I(V) crosses the swing in C |dV| / harmonic mean, so this
    is the current that the model's C |dV| / I term needs. Every value must be above 0.
    """
    v, values = _curve(v, values, "swing harmonic mean")
    low, high = sorted((float(v_start), float(v_stop)))
    if not v[0] <= low < high <= v[-1]:
        raise MeasureError(
            f"swing {low:.4g} to {high:.4g} V is empty or leaves the sweep {v[0]:.4g} to {v[-1]:.4g} V")
    inner = (v > low) & (v < high)
    points = numpy.concatenate(([low], v[inner], [high]))
    samples = numpy.interp(points, v, values)
    if not numpy.all(samples > 0):
        raise MeasureError(f"the current falls to {numpy.min(samples):.4g} A inside the swing {low:.4g} to {high:.4g} V")
    inverse = 1.0 / samples
    return float((high - low) / numpy.sum(0.5 * (inverse[1:] + inverse[:-1]) * numpy.diff(points)))


def swing_capacitance(bias, current_imag, frequency, v_start, v_stop):
    """Capacitance C = -Im(I) / omega at each bias, averaged over the swing.

    current_imag is the imaginary part of the ngspice branch current of the forcing source,
    which flows into its positive node, so a capacitive load gives a negative value.
    """
    frequency = float(frequency)
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, not {frequency}")
    bias, current_imag = _curve(bias, current_imag, "capacitance")
    capacitance = -current_imag / (2 * math.pi * frequency)
    if not (capacitance > 0).all():
        raise MeasureError("a bias point gives no positive capacitance: the source's sign or the AC run is wrong")
    return swing_average(bias, capacitance, v_start, v_stop)


def temperature_law(temps, values, temp, exponential):
    """A figure at temp from its values at the fitted temperatures.

    Between two fitted temperatures T0 and T1 a current (exponential) follows
    I(T) = I(T0) * (I(T1) / I(T0)) ** ((T - T0) / (T1 - T0)); any other figure runs linearly.
    This is the law of the SystemVerilog model.
    """
    temps, values = _curve(temps, values, "temperature law")
    temp = float(temp)
    if not temps[0] <= temp <= temps[-1]:
        raise MeasureError(f"{temp:g} C is outside the fitted {temps[0]:g} to {temps[-1]:g} C")
    if exponential and not (values > 0).all():
        raise MeasureError("an exponential law needs values above 0")
    index = min(int(numpy.searchsorted(temps, temp, side="right")) - 1, temps.size - 2)
    share = (temp - temps[index]) / (temps[index + 1] - temps[index])
    low, high = values[index], values[index + 1]
    if exponential:
        return float(low * (high / low) ** share)
    return float(low + share * (high - low))


def log_interp(x, y, x0):
    """y at x0 by interpolation of log(y) between the sweep's points; x must rise."""
    x, y = _curve(x, y, "log interpolation")
    if not (y > 0).all():
        raise MeasureError("log interpolation needs values above 0")
    if not x[0] <= float(x0) <= x[-1]:
        raise MeasureError(f"{x0:g} is outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(numpy.exp(numpy.interp(float(x0), x, numpy.log(y))))


def edge_delay(t, trig, trig_level, targ, targ_level, targ_edge, t_after, t_stop):
    """Delay from the first trig crossing after t_after to the next targ crossing of targ_edge.

    Both must fall before t_stop, so an edge of a later event is never taken.
    """
    t, trig = _curve(t, trig, "trigger")
    t, targ = _curve(t, targ, "target")
    starts = measure.crossings(t, trig, trig_level, "either")
    starts = starts[(starts > t_after) & (starts < t_stop)]
    if not starts.size:
        raise MeasureError(f"the trigger never crosses {trig_level:.4g} between {t_after:.4g} and {t_stop:.4g} s")
    ends = measure.crossings(t, targ, targ_level, targ_edge)
    ends = ends[(ends >= starts[0]) & (ends < t_stop)]
    if not ends.size:
        raise MeasureError(
            f"the target never crosses {targ_level:.4g} ({targ_edge}) between the trigger at "
            f"{starts[0]:.4g} s and {t_stop:.4g} s")
    return float(ends[0] - starts[0])


def settle_time(t, trig, trig_level, x, v_old, v_new, t_after, t_stop, band=0.1):
    """Time from the first trig crossing after t_after until x stays within band of v_new.

    The band is a share of the step |v_new - v_old|; x must stay inside it until t_stop.
    """
    t, trig = _curve(t, trig, "trigger")
    t, x = _curve(t, x, "settling node")
    step = abs(float(v_new) - float(v_old))
    if not step > 0:
        raise MeasureError("the old and new levels are equal, so no step settles")
    starts = measure.crossings(t, trig, trig_level, "either")
    starts = starts[starts > t_after]
    if not starts.size:
        raise MeasureError(f"the trigger never crosses {trig_level:.4g} after {t_after:.4g} s")
    start = starts[0]
    if not start < t_stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {t_stop:.4g} s leaves the run or is empty")

    # last exit from the band before t_stop
    inside = (t >= start) & (t <= t_stop)
    outside = numpy.abs(x - v_new) > band * step
    if outside[inside][-1]:
        raise MeasureError(f"the node is still outside the {band:g} band at {t_stop:.4g} s")
    offset = numpy.abs(x - v_new) - band * step
    entries = measure.crossings(t[inside], offset[inside], 0.0, "fall")
    if not entries.size:
        return 0.0
    return float(entries[-1] - start)


def error_pct(model, reference):
    """Relative error of model against reference, in percent."""
    model, reference = float(model), float(reference)
    if not (math.isfinite(model) and math.isfinite(reference)) or not reference > 0:
        raise MeasureError(f"cannot compare {model} with a reference of {reference}")
    return 100.0 * abs(model - reference) / reference


def write_params(path, first_line, params):
    """Write parameters as name value lines under one comment line."""
    lines = [f"# {first_line}"]
    for name, value in params.items():
        if not PARAM_NAME.match(name):
            raise MeasureError(f"parameter name {name!r} is not lower-case letters, digits and _")
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters of a name value file, comment lines aside."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or not PARAM_NAME.match(words[0]):
            raise MeasureError(f"{path}, line {number}: {line!r} is not 'name value'")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {words[1]!r} is not a number") from None
    return params
