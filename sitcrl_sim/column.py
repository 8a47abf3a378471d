"""sitcrl column bench stimulus."""

from .stimulus import (INPUT_CHANGE, LBE_FALL, LBE_RISE, RDE_FALL, RDE_RISE, WORDS, WRE_FALL,
                       WRE_RISE, _Track, _femto)

PERIOD = 20e-9
T0 = 5e-9
EDGE = 100e-12
FAR_ROW = WORDS - 1
CONTROL_ROW = FAR_ROW


def stored_a(row):
    """X of each word in the first pass: alternating from word to word."""
    return row % 2


def crl_mc_cycles():
    """Cycles of the column mismatch run, as (kind, row, d, m, pass)."""
    # a read of the far word first, so RBL starts opposite word 0
    cycles = [("read", FAR_ROW, 0, 0, None)]

    # pass A: masked writes with D = X on every word
    cycles += [("write", row, stored_a(row), 1, "a") for row in range(WORDS)]

    # unmasked writes with D = X invert every word for pass B
    cycles += [("write", row, stored_a(row), 0, None) for row in range(WORDS)]

    # pass B: the opposite polarity of the same pattern
    cycles += [("write", row, 1 - stored_a(row), 1, "b") for row in range(WORDS)]

    # control: one unmasked write with D = X must flip exactly one bit
    cycles.append(("write", CONTROL_ROW, 1 - stored_a(CONTROL_ROW), 0, "control"))
    cycles.append(("idle", 0, 0, 0, None))
    return cycles


def crl_mc_files():
    """Pins, initial conditions and expectations of the column mismatch run."""
    cycles = crl_mc_cycles()
    tracks = {name: _Track(name, level, EDGE) for name, level in
              [("d", 0), ("m", 0), ("lbe", 0)]
              + [(f"rsel_n{row}", 1) for row in range(WORDS)]
              + [(f"wsel_n{row}", 1) for row in range(WORDS)]}

    writes = []
    for index, (kind, row, d, m, phase) in enumerate(cycles):
        edge = T0 + index * PERIOD
        if kind == "read":
            tracks[f"rsel_n{row}"].move(edge + RDE_RISE, 0)
            tracks[f"rsel_n{row}"].move(edge + RDE_FALL, 1)
        if kind != "write":
            continue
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
            "* ramps of 0.1ns centred on each event time"]
    pins += [track.text() for track in tracks.values()]
    ic = []
    for row in range(WORDS):
        x = stored_a(row)
        ic.append(f".ic v(xcol.xcell{row}.x)={'{vdd}' if x else 0} "
                  f"v(xcol.xcell{row}.y)={0 if x else '{vdd}'}")
    expect = {
        "sequence": "crl_mc",
        "t0": T0,
        "period": PERIOD,
        "cycles": len(cycles),
        "t_end": _femto(T0 + len(cycles) * PERIOD),
        "far_row": FAR_ROW,
        "initial_x": [stored_a(row) for row in range(WORDS)],
        "writes": writes,
    }
    return "\n".join(pins) + "\n", "\n".join(ic) + "\n", expect
