"""sitcrl column bench stimulus."""

import argparse
import json
import sys
from pathlib import Path

from .stimulus import (INPUT_CHANGE, LBE_FALL, LBE_RISE, RDE_FALL, RDE_RISE, WORDS, WRE_FALL,
                       WRE_RISE, _Track, _femto, _seconds, pwl_source)

PERIOD = 20e-9
T0 = 5e-9
EDGE = 100e-12
FAR_ROW = WORDS - 1
CONTROL_ROW = FAR_ROW


def stored_a(row):
    """X of each word in the first pass: alternating from word to word."""
    return row % 2


def crl_mc_cycles():
    """Cycles of one polarity pass of the column mismatch run, as (kind, row, d, m, pass)."""
    # masked writes with D = X on every word; RBL starts at the far word's X, opposite word 0
    cycles = [("write", row, stored_a(row), 1, "masked") for row in range(WORDS)]

    # control: one unmasked write with D = X must flip exactly one bit; only the second pass runs it
    cycles.append(("write", CONTROL_ROW, stored_a(CONTROL_ROW), 0, "control"))
    return cycles


def col_mask_cycles():
    """Cycles of the short mask bench: one masked and one unmasked write, both with D = X."""
    return [
        ("write", 0, stored_a(0), 1, "masked"),
        ("write", 0, stored_a(0), 0, "unmasked"),
    ]


SEQUENCES = {
    "crl_mc": crl_mc_cycles,
    "col_mask": col_mask_cycles,
}

# polarity passes of each sequence: (wave file, X and D inverted, cycles run)
PASSES = {
    "crl_mc": [("crl_mc_a.txt", 0, WORDS), ("crl_mc_b.txt", 1, WORDS + 1)],
    "col_mask": [("col_mask.txt", 0, 2)],
}

# D, X and Y follow the deck's parameter invert (0 or 1), so one pin file serves both passes
LEVEL_TOKENS = {1: "{vdd*(1-invert)}", 0: "{vdd*invert}"}


def pass_stop(cycles):
    """End of a pass that runs the given number of cycles, in seconds."""
    return _femto(T0 + cycles * PERIOD)


def _inverted_text(track):
    """PWL source of a pin whose levels follow the parameter invert."""
    return pwl_source(track.name, [f"{_seconds(time)} {LEVEL_TOKENS[level]}"
                                   for time, level in track.points])


def column_files(name):
    """Pins, initial conditions and expectations of a column sequence."""
    cycles = SEQUENCES[name]()
    tracks = {pin: _Track(pin, level, EDGE) for pin, level in
              [("d", 0), ("m", 0), ("lbe", 0)]
              + [(f"rsel_n{row}", 1) for row in range(WORDS)]
              + [(f"wsel_n{row}", 1) for row in range(WORDS)]}

    writes = []
    for index, (kind, row, d, m, phase) in enumerate(cycles):
        edge = T0 + index * PERIOD
        if kind != "write":
            raise ValueError(f"column sequence {name}: cycle {index} is a {kind}, not a write")
        tracks["d"].move(edge + INPUT_CHANGE, d)
        tracks["m"].move(edge + INPUT_CHANGE, m)
        tracks[f"rsel_n{row}"].move(edge + RDE_RISE, 0)
        tracks["lbe"].move(edge + LBE_RISE, 1)
        tracks[f"wsel_n{row}"].move(edge + WRE_RISE, 0)
        tracks[f"wsel_n{row}"].move(edge + WRE_FALL, 1)
        tracks["lbe"].move(edge + LBE_FALL, 0)
        tracks[f"rsel_n{row}"].move(edge + RDE_FALL, 1)
        writes.append({"cycle": index, "edge": _femto(edge), "row": row, "d": d, "m": m,
                       "pass": phase})

    pins = [f"* column pins for {len(cycles)} cycles of 20ns from 5ns",
            "* ramps of 0.1ns centred on each event time; D follows the parameter invert"]
    pins += [_inverted_text(track) if pin == "d" else track.text() for pin, track in tracks.items()]

    # cells alternate from word to word; RBL starts as the far word left it, opposite word 0
    ic = []
    for row in range(WORDS):
        x = stored_a(row)
        ic.append(f".ic v(xcol.xcell{row}.x)={LEVEL_TOKENS[x]} v(xcol.xcell{row}.y)={LEVEL_TOKENS[1 - x]}")
    ic.append(f".ic v(xcol.rbl)={LEVEL_TOKENS[stored_a(FAR_ROW)]}")
    expect = {
        "sequence": name,
        "t0": T0,
        "period": PERIOD,
        "cycles": len(cycles),
        "far_row": FAR_ROW,
        "initial_x": [stored_a(row) for row in range(WORDS)],
        "passes": [{"file": file_name, "invert": invert, "cycles": count,
                    "t_end": pass_stop(count)}
                   for file_name, invert, count in PASSES[name]],
        "writes": writes,
    }
    return "\n".join(pins) + "\n", "\n".join(ic) + "\n", expect


def crl_mc_files():
    """Pins, initial conditions and expectations of the column mismatch run."""
    return column_files("crl_mc")


def write_files(name, outdir):
    """Write NAME_pins.inc, NAME_ic.inc and NAME_expect.json."""
    pins, ic, expect = column_files(name)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{name}_pins.inc").write_text(pins)
    (outdir / f"{name}_ic.inc").write_text(ic)
    (outdir / f"{name}_expect.json").write_text(json.dumps(expect, indent=1) + "\n")
    return expect


def main(argv=None):
    """Command line: write the bench files of one column sequence."""
    parser = argparse.ArgumentParser(prog="python3 -m sitcrl_sim.column")
    parser.add_argument("name", choices=sorted(SEQUENCES), help="column sequence")
    parser.add_argument("outdir", help="folder for the pins, initial conditions and expectations")
    args = parser.parse_args(argv)
    expect = write_files(args.name, args.outdir)
    print(f"column {args.name}: {expect['cycles']} column cycles, {len(expect['writes'])} writes, "
          f"written to {args.outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
