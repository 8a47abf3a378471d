"""sitcrl bench figures."""

import json
import os
import sys
from pathlib import Path

from . import measure
import numpy

from .stimulus import BITS, LBE_RISE, Q_SAMPLE, WORDS
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent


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
    errors = 0
    for row, word in enumerate(words):
        traces = {col: waves[f"v(xdut.xcol{col}.xcell{row}.y)"] for col in range(BITS)}
        count, _ = measure.bit_compare(waves["time"], traces, [(time, word)], vdd)
        errors += count
    return errors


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

    print(f"errors = {errors}")
    print(f"power_uw = {current * vdd * 1e6:.3f}")
    print(f"lbe_settle_ns = {settle * 1e9:.4f}")


def access():
    """Read access, RWL 50% to Q 50%, worst over both polarities and every bit."""
    vdd = supply()
    expect = expectations("access")
    waves = read_wrdata(run_dir() / "access.txt")
    t = waves["time"]

    # the second and third reads move every Q, up then down
    delays = {}
    for sample in expect["samples"][1:]:
        edge = sample["time"] - Q_SAMPLE
        word_line = waves[f"v(xdut.rwl{sample['addr']})"]
        for bit in range(BITS):
            delay, direction = measure.access_edge(
                t, word_line, waves[f"v(q{bit})"], vdd / 2, vdd / 2, vdd / 2, edge)
            delays[f"Q{bit} {direction} in cycle {sample['cycle']}"] = delay
    directions = {name.split()[1] for name in delays}
    if directions != {"rise", "fall"}:
        raise measure.MeasureError(f"access: Q moved only in {directions}, both polarities needed")
    name, delay = measure.worst(delays)
    print(f"errors = {read_errors(waves, expect['samples'], vdd)}")
    print(f"t_access_ns = {delay * 1e9:.4f}")
    print(f"# worst: {name}")


def gated_window(t, vddp, vdd, after):
    """From the time VDDP falls below 0.1 VDD after a given time, to the end of the run."""
    falls = measure.crossings(t, vddp, 0.1 * vdd, "fall")
    falls = falls[falls > after]
    if not len(falls):
        raise measure.MeasureError("VDDP never fell below 0.1 x VDD")
    return float(falls[0]), float(t[-1])


def standby():
    """Standby current with the periphery gated and CLK low, and every bit held."""
    vdd = supply()
    expect = expectations("standby")
    waves = read_wrdata(run_dir() / "standby.txt")
    t = waves["time"]

    # Skip 40 ns after VDDP has fallen, so the discharge of the periphery is not counted.
    fallen, stop = gated_window(t, waves["v(xdut.vddp)"], vdd, expect["power_window"]["t_start"])
    start = fallen + 40e-9
    if stop - start < 100e-9:
        raise measure.MeasureError(f"standby window of {(stop - start) * 1e9:.1f} ns is too short")
    clock_edges = measure.crossings(t, waves["v(clk)"], vdd / 2, "rise")
    if len(clock_edges[clock_edges > start]):
        raise measure.MeasureError("CLK rose inside the standby window")
    current = measure.leakage_sum(t, {"vdd": -waves["i(vdd)"]}, start, stop)
    inside = (t >= start) & (t <= stop)
    vddp = float(numpy.max(waves["v(xdut.vddp)"][inside]))

    print(f"i_standby_ua = {current * 1e6:.5f}")
    print(f"vddp_window_frac = {vddp / vdd:.5f}")
    print(f"vddp_fall_ns = {(fallen - expect['power_window']['t_start']) * 1e9:.3f}")
    print(f"held_errors = {cell_errors(waves, expect['initial'], stop, vdd)}")


def wake():
    """Release from DOWN to READY, VDDP at E0 and E3, header in-rush, bits kept, first read."""
    vdd = supply()
    expect = expectations("wake")
    waves = read_wrdata(run_dir() / "wake.txt")
    t = waves["time"]
    release = expect["power_window"]["t_start"]

    # PD falls 0.3 ns after the edge that opens the window, READY rises three edges after E0
    pd_fall = measure.crossings(t, waves["v(pd)"], vdd / 2, "fall")
    pd_fall = pd_fall[pd_fall > release]
    ready_rise = measure.crossings(t, waves["v(ready)"], vdd / 2, "rise")
    ready_rise = ready_rise[ready_rise > release]
    if not len(pd_fall) or not len(ready_rise):
        raise measure.MeasureError("wake: no PD fall or no READY rise after the release")
    t_ready = ready_rise[0] - pd_fall[0]

    edges = measure.crossings(t, waves["v(clk)"], vdd / 2, "rise")
    edges = edges[edges > pd_fall[0]]
    if len(edges) < 4:
        raise measure.MeasureError("wake: fewer than four clock edges after PD fell")
    vddp = waves["v(xdut.vddp)"]
    vddp_e0 = float(numpy.interp(edges[0], t, vddp))
    vddp_e3 = float(numpy.interp(edges[3], t, vddp))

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
    print(f"vddp_e3_frac = {vddp_e3 / vdd:.4f}")
    print(f"header_peak_ma = {peak * 1e3:.4f}")
    print(f"bit_errors = {cell_errors(waves, expect['initial'], float(t[-1]), vdd)}")
    print(f"first_read_errors = {first_errors}")
    print(f"q_max_ready_low_frac = {q_max / vdd:.4f}")
    print(f"q_low_settle_ns = {q_settle * 1e9:.4f}")


def retention():
    """Every word read after VDD dipped to 0.8 V in DOWN."""
    vdd = supply()
    expect = expectations("retention")
    waves = read_wrdata(run_dir() / "retention.txt")
    low = float(numpy.min(waves["v(vdd)"]))
    if low > 0.81:
        raise measure.MeasureError(f"retention: VDD fell only to {low:.3f} V")
    print(f"vdd_min_v = {low:.4f}")
    print(f"bit_errors = {read_errors(waves, expect['samples'], vdd)}")


def decode():
    """Read errors of unique words, and word lines that open outside the addressed row."""
    vdd = supply()
    expect = expectations("decode")
    waves = read_wrdata(run_dir() / "decode.txt")
    t = waves["time"]

    # every access cycle: only the addressed row's word lines may pass half VDD
    wrong = 0
    missing = 0
    for access in expect["accesses"]:
        inside = (t >= access["edge"]) & (t <= access["edge"] + expect["period"])
        for row in range(WORDS):
            for line, used in (("rwl", True), ("wwl", access["op"] == "write")):
                peak = float(numpy.max(waves[f"v(xdut.{line}{row})"][inside]))
                if row == access["addr"] and used:
                    missing += peak < 0.9 * vdd
                else:
                    wrong += peak > 0.5 * vdd
    print(f"errors = {read_errors(waves, expect['samples'], vdd)}")
    print(f"wordline_errors = {wrong + missing}")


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
