"""sitcrl bench figures."""

import json
import os
import sys
from pathlib import Path

from . import measure, vddp_path
import numpy

from .stimulus import BITS, CELL_NODE, LBE_RISE, Q_SAMPLE, SCHEMATIC_CELL_NODE, WORDS
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
WORDLINE_KINDS = ("wwl", "wwlb", "rwl", "rwlb")


def run_dir():
    """The folder of the run that just finished."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    """The corner's supply voltage."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def expectations(name):
    """The expected reads and windows that the stimulus writer left for a sequence."""
    path = ROOT / "build" / "stim" / f"{name}_expect.json"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no expectations, run make stim")
    return json.loads(path.read_text())


def q_traces(waves):
    return {bit: waves[f"v(q{bit})"] for bit in range(BITS)}


def read_errors(waves, samples, vdd):
    """Bit errors of every expected read."""
    pairs = [(sample["time"], sample["word"]) for sample in samples]
    errors, _ = measure.bit_compare(waves["time"], q_traces(waves), pairs, vdd)
    return errors


def cell_errors(waves, words, time, vdd):
    """Cells whose stored bit, read from Y, differs from the expected words at one time."""
    # The deck saves Y under the extracted column's name or under the schematic's.
    node = CELL_NODE if f"v({CELL_NODE.format(col=0, row=0, net='y')})" in waves else SCHEMATIC_CELL_NODE
    errors = 0
    for row, word in enumerate(words):
        traces = {col: waves[f"v({node.format(col=col, row=row, net='y')})"] for col in range(BITS)}
        count, _ = measure.bit_compare(waves["time"], traces, [(time, word)], vdd)
        errors += count
    return errors


def wordline_figures(waves, vdd, t_start, t_stop):
    """Largest excursion of each kind of word line over a window, printed as fractions of VDD."""
    lines = {f"{kind}{row}": (kind, waves[f"v(xdut.{kind}{row})"])
             for kind in WORDLINE_KINDS for row in range(WORDS)}
    worst = measure.wordline_excursion(waves["time"], lines, waves["v(vdd)"], vdd, t_start, t_stop)
    for kind in WORDLINE_KINDS:
        print(f"{kind}_excursion_frac = {worst[kind][1]:.5f}")
    name, fraction = max(worst.values(), key=lambda item: item[1])
    print(f"wl_excursion_frac = {fraction:.5f}")
    print(f"# worst word line: {name}")


def isolation_window(waves, vdd, after, until=None):
    """From READY falling after a given time to the given end, or to the end of the run."""
    t = waves["time"]
    falls = measure.crossings(t, waves["v(ready)"], vdd / 2, "fall")
    falls = falls[falls > after]
    if not len(falls):
        raise measure.MeasureError("READY never fell, so the clamps were never engaged")
    stop = float(t[-1]) if until is None else until
    if stop <= falls[0]:
        raise measure.MeasureError("the isolation window ends before READY falls")
    return float(falls[0]), stop


def first_access_after(expect, time):
    """Edge of the first access cycle after a given time."""
    edges = [access["edge"] for access in expect["accesses"] if access["edge"] > time]
    if not edges:
        raise measure.MeasureError(f"no access after {time:.4g} s")
    return edges[0]


def pattern():
    """Read errors, active power and loop-back settle of the pattern run."""
    vdd = supply()
    expect = expectations("pattern")
    waves = read_wrdata(run_dir() / "pattern.txt")
    t = waves["time"]

    errors = read_errors(waves, expect["samples"], vdd)

    window = expect["power_window"]
    current = measure.leakage_sum(t, {"vdd": -waves["i(vdd)"]}, window["t_start"], window["t_stop"])

    # loop-back settle of the masked columns in every masked write
    settles = {}
    for write in expect["masked_writes"]:
        start = write["edge"] + LBE_RISE - 0.5e-9
        for col in (1, 15):
            delay, _ = measure.access_edge(
                t, waves["v(lbe)"], waves[f"v(xdut.xcol{col}.wbl)"], vdd / 2,
                0.9 * vdd, 0.1 * vdd, start)
            settles[f"cycle {write['cycle']} column {col}"] = delay
    if not settles:
        raise measure.MeasureError("pattern: no masked write to time the loop-back on")
    _, settle = measure.worst(settles)

    # VDDP at the farthest column's write driver, behind the strap, its tile's riser and its own
    # rail (the path's drop applied to the column's recorded current), and at the header's output
    far = vddp_path.far_end(waves["v(xdut.vddp)"], waves["i(v.xdut.vvddp15)"], BITS - 1)
    droop = measure.droop(t, far, vdd, window["t_start"], window["t_stop"])
    droop_header = measure.droop(t, waves["v(xdut.vddp)"], vdd, window["t_start"], window["t_stop"])

    print(f"errors = {errors}")
    print(f"power_uw = {current * vdd * 1e6:.3f}")
    print(f"lbe_settle_ns = {settle * 1e9:.4f}")
    print(f"vddp_droop_frac = {droop:.5f}")
    print(f"vddp_droop_header_frac = {droop_header:.5f}")


def access():
    """Read access, RWL 50% to Q 50%, worst over both polarities and every bit."""
    vdd = supply()
    expect = expectations("access")
    waves = read_wrdata(run_dir() / "access.txt")
    t = waves["time"]

    # the second and third reads move every Q, up then down
    delays = {}
    pin_delays = {}
    for sample in expect["samples"][1:]:
        edge = sample["time"] - Q_SAMPLE
        word_line = waves[f"v(xdut.rwl{sample['addr']})"]
        for bit in range(BITS):
            delay, direction = measure.access_edge(
                t, word_line, waves[f"v(q{bit})"], vdd / 2, vdd / 2, vdd / 2, edge)
            delays[f"Q{bit} {direction} in cycle {sample['cycle']}"] = delay
            delay, direction = measure.access_edge(
                t, waves["v(rde)"], waves[f"v(q{bit})"], vdd / 2, vdd / 2, vdd / 2, edge)
            pin_delays[f"Q{bit} {direction} in cycle {sample['cycle']}"] = delay
    directions = {name.split()[1] for name in delays}
    if directions != {"rise", "fall"}:
        raise measure.MeasureError(f"access: Q moved only in {directions}, both polarities needed")
    name, delay = measure.worst(delays)
    pin_name, pin_delay = measure.worst(pin_delays)
    print(f"errors = {read_errors(waves, expect['samples'], vdd)}")
    print(f"t_access_ns = {delay * 1e9:.4f}")
    print(f"# worst: {name}")

    # the same reads from the RDE pin, for the datasheet
    print(f"t_rde_access_ns = {pin_delay * 1e9:.4f}")
    print(f"# worst from RDE: {pin_name}")


def gated_window(t, vddp, vdd, after):
    """From the time VDDP falls below 0.1 VDD after a given time, to the end of the run."""
    falls = measure.crossings(t, vddp, 0.1 * vdd, "fall")
    falls = falls[falls > after]
    if not len(falls):
        raise measure.MeasureError("VDDP never fell below 0.1 x VDD")
    return float(falls[0]), float(t[-1])


def standby():
    """Standby current with the periphery gated and CLK low, VDDP after the header turns off,
    word-line isolation, and every bit held."""
    vdd = supply()
    expect = expectations("standby")
    waves = read_wrdata(run_dir() / "standby.txt")
    t = waves["time"]
    entry = expect["power_window"]["t_start"]

    # exactly two rising CLK edges with PD high, and none after them
    edges, pd_high = measure.edges_while_high(t, waves["v(clk)"], waves["v(pd)"], vdd / 2, entry)
    if len(pd_high) != 2 or edges[-1] > pd_high[-1]:
        raise measure.MeasureError(
            f"standby: {len(pd_high)} CLK edges with PD high and {len(edges)} in all after "
            "PD rose; exactly two with PD high and none after them are needed")

    # VDDP judged 200 ns after HDR_N rises
    header_off = measure.crossings(t, waves["v(xdut.hdr_n)"], vdd / 2, "rise")
    header_off = header_off[header_off > entry]
    if not len(header_off):
        raise measure.MeasureError("standby: HDR_N never rose, so the header never turned off")
    vddp_200 = measure.value_at(t, waves["v(xdut.vddp)"], float(header_off[0]) + 200e-9)

    # Skip 40 ns after VDDP has fallen, so the discharge of the periphery is not counted.
    fallen, stop = gated_window(t, waves["v(xdut.vddp)"], vdd, entry)
    start = fallen + 40e-9
    if stop - start < 100e-9:
        raise measure.MeasureError(f"standby window of {(stop - start) * 1e9:.1f} ns is too short")
    if start < edges[-1]:
        raise measure.MeasureError("CLK rose inside the standby window")
    current = measure.leakage_sum(t, {"vdd": -waves["i(vdd)"]}, start, stop)

    print(f"i_standby_ua = {current * 1e6:.5f}")
    print(f"vddp_200ns_frac = {vddp_200 / vdd:.5f}")
    print(f"vddp_fall_ns = {(fallen - header_off[0]) * 1e9:.3f}")
    wordline_figures(waves, vdd, *isolation_window(waves, vdd, entry))
    print(f"held_errors = {cell_errors(waves, expect['initial'], stop, vdd)}")


def wake():
    """Release from DOWN to READY, VDDP at E0 and at the release edge E2, header in-rush, bits kept, first read."""
    vdd = supply()
    expect = expectations("wake")
    waves = read_wrdata(run_dir() / "wake.txt")
    t = waves["time"]
    release = expect["power_window"]["t_start"]

    # PD falls 0.3 ns after the edge that opens the window, READY rises two edges after E0
    pd_fall = measure.crossings(t, waves["v(pd)"], vdd / 2, "fall")
    pd_fall = pd_fall[pd_fall > release]
    ready_rise = measure.crossings(t, waves["v(ready)"], vdd / 2, "rise")
    ready_rise = ready_rise[ready_rise > release]
    if not len(pd_fall) or not len(ready_rise):
        raise measure.MeasureError("wake: no PD fall or no READY rise after the release")
    t_ready = ready_rise[0] - pd_fall[0]

    edges = measure.crossings(t, waves["v(clk)"], vdd / 2, "rise")
    edges = edges[edges > pd_fall[0]]
    if len(edges) < 3:
        raise measure.MeasureError("wake: fewer than three clock edges after PD fell")
    vddp = waves["v(xdut.vddp)"]
    vddp_e0 = float(numpy.interp(edges[0], t, vddp))
    vddp_release = float(numpy.interp(edges[2], t, vddp))

    inside = (t >= pd_fall[0]) & (t <= ready_rise[0])
    peak = float(numpy.max(-waves["i(vdd)"][inside]))

    # Q while READY is low, from 1 ns after it falls
    ready_fall = measure.crossings(t, waves["v(ready)"], vdd / 2, "fall")
    if not len(ready_fall):
        raise measure.MeasureError("wake: READY never fell")
    low = (t >= ready_fall[0] + 1e-9) & (t <= ready_rise[0])
    q_max = max(float(numpy.max(waves[f"v(q{bit})"][low])) for bit in range(BITS))
    settles = []
    for bit in range(BITS):
        falls = measure.crossings(t, waves[f"v(q{bit})"], 0.1 * vdd, "fall")
        falls = falls[(falls > ready_fall[0] - 1e-9) & (falls < ready_rise[0])]
        if len(falls):
            settles.append(float(falls[-1]))
    if not settles:
        raise measure.MeasureError("wake: no Q fell after READY fell, so the Q gate is not exercised")
    q_settle = max(settles) - ready_fall[0]

    first_read = expect["samples"][-1]
    first_errors, _ = measure.bit_compare(t, q_traces(waves), [(first_read["time"], first_read["word"])], vdd)

    print(f"t_ready_ns = {t_ready * 1e9:.3f}")
    print(f"vddp_e0_frac = {vddp_e0 / vdd:.4f}")
    print(f"vddp_release_frac = {vddp_release / vdd:.4f}")
    print(f"header_peak_ma = {peak * 1e3:.4f}")
    print(f"bit_errors = {cell_errors(waves, expect['initial'], float(t[-1]), vdd)}")
    print(f"first_read_errors = {first_errors}")
    print(f"q_max_ready_low_frac = {q_max / vdd:.4f}")
    print(f"q_low_settle_ns = {q_settle * 1e9:.4f}")
    isolated = isolation_window(waves, vdd, 0.0, first_access_after(expect, float(ready_rise[0])))
    wordline_figures(waves, vdd, *isolated)


def retention():
    """Every bit after VDD dipped to 0.8 V in DOWN, word-line isolation, and a read after wake."""
    vdd = supply()
    expect = expectations("retention")
    waves = read_wrdata(run_dir() / "retention.txt")
    t = waves["time"]
    low = float(numpy.min(waves["v(vdd)"]))
    if low > 0.81:
        raise measure.MeasureError(f"retention: VDD fell only to {low:.3f} V")
    ready_rise = measure.crossings(t, waves["v(ready)"], vdd / 2, "rise")
    ready_rise = ready_rise[ready_rise > expect["power_window"]["t_start"]]
    if not len(ready_rise):
        raise measure.MeasureError("retention: READY never rose after the release")

    # every stored bit at the end, and the read after READY
    held = cell_errors(waves, expect["initial"], float(t[-1]), vdd)
    print(f"vdd_min_v = {low:.4f}")
    print(f"bit_errors = {held + read_errors(waves, expect['samples'], vdd)}")
    isolated = isolation_window(waves, vdd, 0.0, first_access_after(expect, float(ready_rise[0])))
    wordline_figures(waves, vdd, *isolated)


def decode():
    """Read errors of unique words, and word lines that open outside the addressed row."""
    vdd = supply()
    expect = expectations("decode")
    waves = read_wrdata(run_dir() / "decode.txt")
    t = waves["time"]

    # every line of every row in every cycle after READY, the idle ones too
    lines = {(kind, row): waves[f"v(xdut.{kind}{row})"] for kind in WORDLINE_KINDS for row in range(WORDS)}
    used = {access["cycle"]: access for access in expect["accesses"]}
    cycles = [used.get(index, {"edge": expect["t0"] + index * expect["period"], "op": "idle", "addr": None})
              for index in range(expect["ready_cycle"], expect["cycles"])]
    wrong, missing = measure.wordline_decode_errors(t, lines, cycles, expect["period"], vdd)
    for edge, kind, row, level in (wrong + missing)[:5]:
        print(f"# cycle at {edge * 1e9:.1f} ns: {kind}{row} reached {level:.3f} V")
    print(f"errors = {read_errors(waves, expect['samples'], vdd)}")
    print(f"wordline_errors = {len(wrong) + len(missing)}")


BENCHES = {
    "pattern": pattern,
    "access": access,
    "standby": standby,
    "wake": wake,
    "retention": retention,
    "decode": decode,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sitcrl_sim.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (measure.MeasureError, ValueError, KeyError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
