"""sitcrl pin stimulus writer."""

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

OPS = ("idle", "read", "write")
WORDS = 16
BITS = 16
WORD_MASK = (1 << BITS) - 1
ADDRESS_BITS = 4

# phase events after the rising clock edge
INPUT_CHANGE = 0.3e-9
RDE_RISE, RDE_FALL = 1.0e-9, 19.0e-9
LBE_RISE, LBE_FALL = 7.0e-9, 17.5e-9
WRE_RISE, WRE_FALL = 9.0e-9, 16.0e-9
Q_SAMPLE = 18.5e-9

PINS = (("clk", "rst_n", "pd", "rde", "lbe", "wre")
        + tuple(f"a{bit}" for bit in range(ADDRESS_BITS))
        + tuple(f"d{bit}" for bit in range(BITS))
        + tuple(f"m{bit}" for bit in range(BITS)))

# The extracted column is one flat netlist, so the label xcell0_X of the drawn column stands for
# the schematic's xcell0.X.
CELL_NODE = "xdut.xcol{col}.xcell{row}_{net}"
SCHEMATIC_CELL_NODE = "xdut.xcol{col}.xcell{row}.{net}"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "sitcrl.toml"


def cell_node(config=CONFIG):
    """Name template of a cell's X and Y in the column netlist that the configuration simulates.

    ngspice counts an .ic or a saved vector on a missing node as a fault, so the benches name
    the nodes of the one netlist in use.
    """
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    drawn = any(cell.get("name") == "sitcrl_col"
                and any(map(cell.get, ("layout", "extracted", "parasitics", "netlist"))) for cell in cells)
    return CELL_NODE if drawn else SCHEMATIC_CELL_NODE


HIGH = "{vdd}"
LOW = "0"
POINTS_PER_LINE = 4


@dataclass(frozen=True)
class Cycle:
    """One 20 ns bench cycle of the macro pins."""

    op: str = "idle"
    addr: int = 0
    data: int = 0
    mask: int = 0
    pd: int = 0
    rst_n: int = 1
    clock: bool = True

    def __post_init__(self):
        if self.op not in OPS:
            raise ValueError(f"op must be one of {', '.join(OPS)}, not {self.op!r}")
        _check_int(self.addr, WORDS - 1, "addr")
        _check_int(self.data, WORD_MASK, "data")
        _check_int(self.mask, WORD_MASK, "mask")
        _check_int(self.pd, 1, "pd")
        _check_int(self.rst_n, 1, "rst_n")
        if not isinstance(self.clock, bool):
            raise ValueError(f"clock must be True or False, not {self.clock!r}")

    def pin_levels(self):
        """Levels of the pins that change 0.3 ns after the edge."""
        levels = {"rst_n": self.rst_n, "pd": self.pd}
        for bit in range(ADDRESS_BITS):
            levels[f"a{bit}"] = (self.addr >> bit) & 1
        for bit in range(BITS):
            levels[f"d{bit}"] = (self.data >> bit) & 1
            levels[f"m{bit}"] = (self.mask >> bit) & 1
        return levels


def pwl_source(name, tokens):
    """PWL source s_NAME from its "time level" tokens, continued on '+' lines."""
    lines = [f"Vs_{name} s_{name} 0 PWL({tokens[0]}"]
    for first in range(1, len(tokens), POINTS_PER_LINE):
        lines.append("+ " + " ".join(tokens[first:first + POINTS_PER_LINE]))
    lines[-1] += ")"
    return "\n".join(lines)


class _Track:
    """PWL points of one pin, built edge by edge."""

    def __init__(self, name, level, edge):
        self.name = name
        self.level = level
        self.edge = edge
        self.points = [(0.0, level)]

    def move(self, time, level):
        if level == self.level:
            return
        start, stop = time - self.edge / 2, time + self.edge / 2
        if start <= self.points[-1][0]:
            raise ValueError(
                f"pin {self.name}: ramp at {time:.4g} s overlaps the one before it")
        self.points += [(start, self.level), (stop, level)]
        self.level = level

    def text(self):
        return pwl_source(self.name, [f"{_seconds(time)} {HIGH if level else LOW}"
                                      for time, level in self.points])


def pins_text(cycles, period=20e-9, edge=100e-12, t0=5e-9, reset_until=None):
    """PWL voltage sources of every pin for the given cycles.

    With reset_until, RST_N is low from the operating point and rises at that time, before the
    first clock edge, and every cycle must hold RST_N high.
    """
    cycles = list(cycles)
    if not cycles:
        raise ValueError("no cycles")
    if not edge > 0:
        raise ValueError(f"edge {edge!r} must be a positive time")
    if RDE_FALL + edge / 2 >= period:
        raise ValueError(f"period {period:.4g} s leaves no room for RDE to fall inside the cycle")
    if t0 - edge / 2 <= 0:
        raise ValueError(f"t0 {t0:.4g} s leaves no room for the first clock ramp")
    _check_reset(cycles, reset_until, t0, edge)

    # start every pin at its level in the first cycle
    tracks = {"clk": _Track("clk", 0, edge)}
    for name in ("rde", "lbe", "wre"):
        tracks[name] = _Track(name, 0, edge)
    for name, level in cycles[0].pin_levels().items():
        tracks[name] = _Track(name, level, edge)
    if reset_until is not None:
        tracks["rst_n"] = _Track("rst_n", 0, edge)
        tracks["rst_n"].move(reset_until, 1)

    # lay out each cycle from its clock edge
    for index, cycle in enumerate(cycles):
        rise = t0 + index * period
        if cycle.clock:
            tracks["clk"].move(rise, 1)
            tracks["clk"].move(rise + period / 2, 0)
        for name, level in cycle.pin_levels().items():
            tracks[name].move(rise + INPUT_CHANGE, level)
        if cycle.op in ("read", "write"):
            tracks["rde"].move(rise + RDE_RISE, 1)
            tracks["rde"].move(rise + RDE_FALL, 0)
        if cycle.op == "write":
            tracks["lbe"].move(rise + LBE_RISE, 1)
            tracks["lbe"].move(rise + LBE_FALL, 0)
            tracks["wre"].move(rise + WRE_RISE, 1)
            tracks["wre"].move(rise + WRE_FALL, 0)

    header = [
        f"* pins for {len(cycles)} cycles of {_seconds(period)}s from {_seconds(t0)}s",
        f"* ramps of {_seconds(edge)}s centred on each event time",
    ]
    return "\n".join(header + [tracks[name].text() for name in PINS]) + "\n"


def expected_reads(cycles, initial, t0=5e-9, period=20e-9):
    """Sample time, expected word and cycle of every read, from a plain memory model."""
    memory = _words(initial, "initial")
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            old = memory[cycle.addr]
            memory[cycle.addr] = (old & cycle.mask) | (cycle.data & ~cycle.mask & WORD_MASK)
        elif cycle.op == "read":
            reads.append((t0 + index * period + Q_SAMPLE, memory[cycle.addr], index))
    return reads


def ready_cycles(cycles, reset=False):
    """READY of each cycle after its clock edge, from the sequencer state table.

    reset marks a run whose RST_N is low before the first edge, so it starts in DOWN.
    """
    # The state is unknown until RST_N is first low, and unknown never counts as ready.
    cycles = list(cycles)
    if not cycles:
        return []
    state = "down" if reset else None
    rst_n, pd = cycles[0].rst_n, cycles[0].pd
    ready = []
    for cycle in cycles:
        if cycle.clock:
            if not rst_n:
                state = "down"
            elif state is not None:
                state = _next_state(state, pd)
        rst_n, pd = cycle.rst_n, cycle.pd
        if not rst_n:
            state = "down"
        ready.append(state == "up")
    return ready


def ic_text(words, node=CELL_NODE):
    """Initial conditions that start each word at the given value.

    Only the low node of each cell is set, to 0, and the latch drives the other high at the
    operating point, so the file holds no corner's supply.
    """
    words = _words(words, "words")
    lines = []
    for row, word in enumerate(words):
        for col in range(BITS):
            low = "x" if (word >> col) & 1 else "y"
            lines.append(f".ic v({node.format(col=col, row=row, net=low)})={LOW}")
    return "\n".join(lines) + "\n"


def write_sequence(name, outdir):
    """Write the pins, initial conditions and expected reads of a named sequence."""
    from . import sequences

    if name not in sequences.SEQUENCES:
        raise ValueError(f"no sequence {name!r}, known: {', '.join(sorted(sequences.SEQUENCES))}")
    sequence = sequences.SEQUENCES[name]()
    cycles = sequence.cycles
    t0, period = sequence.t0, sequence.period
    reset_until = sequence.reset_until

    # refuse accesses that the sequencer would not allow
    ready = ready_cycles(cycles, reset=reset_until is not None)
    blocked = [index for index, cycle in enumerate(cycles) if cycle.op != "idle" and not ready[index]]
    if blocked:
        raise ValueError(f"sequence {name}: cycle {blocked[0]} accesses the macro before READY")

    first, last = sequence.power_cycles
    if not 0 <= first <= last < len(cycles):
        raise ValueError(f"sequence {name}: power window {first} to {last} is outside the cycles")
    reads = expected_reads(cycles, sequence.initial, t0=t0, period=period)
    expect = {
        "sequence": name,
        "t0": _femto(t0),
        "period": _femto(period),
        "cycles": len(cycles),
        "t_end": _femto(t0 + len(cycles) * period),
        "reset_until": None if reset_until is None else _femto(reset_until),
        "ready_cycle": ready.index(True) if True in ready else None,
        "power_window": {
            "first_cycle": first,
            "last_cycle": last,
            "t_start": _femto(t0 + first * period),
            "t_stop": _femto(t0 + (last + 1) * period),
        },
        "initial": list(sequence.initial),
        "accesses": [
            {"cycle": index, "edge": _femto(t0 + index * period), "op": cycle.op, "addr": cycle.addr}
            for index, cycle in enumerate(cycles) if cycle.op != "idle"
        ],
        "masked_writes": [
            {"cycle": index, "edge": _femto(t0 + index * period), "addr": cycle.addr,
             "data": cycle.data, "mask": cycle.mask}
            for index, cycle in enumerate(cycles) if cycle.op == "write" and cycle.mask
        ],
        "samples": [
            {"time": _femto(time), "cycle": index, "addr": cycles[index].addr, "word": word}
            for time, word, index in reads
        ],
    }

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{name}_pins.inc").write_text(
        pins_text(cycles, period=period, t0=t0, reset_until=reset_until))
    (outdir / f"{name}_ic.inc").write_text(ic_text(sequence.initial, cell_node()))
    (outdir / f"{name}_expect.json").write_text(json.dumps(expect, indent=1) + "\n")
    return expect


def main(argv=None):
    """Command line: write the bench files of one sequence."""
    parser = argparse.ArgumentParser(prog="python3 -m sitcrl_sim.stimulus")
    parser.add_argument("name", help="sequence name")
    parser.add_argument("outdir", help="folder for NAME_pins.inc, NAME_ic.inc and NAME_expect.json")
    args = parser.parse_args(argv)
    if args.name == "crl_mc":
        from .column import crl_mc_files

        pins, ic, expect = crl_mc_files()
        outdir = Path(args.outdir)
        outdir.mkdir(parents=True, exist_ok=True)
        (outdir / "crl_mc_pins.inc").write_text(pins)
        (outdir / "crl_mc_ic.inc").write_text(ic)
        (outdir / "crl_mc_expect.json").write_text(json.dumps(expect, indent=1) + "\n")
        print(f"stimulus crl_mc: {expect['cycles']} column cycles, {len(expect['writes'])} writes, "
              f"written to {args.outdir}")
        return 0
    try:
        expect = write_sequence(args.name, args.outdir)
    except ValueError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1
    window = expect["power_window"]
    print(f"stimulus {args.name}: {expect['cycles']} cycles, {len(expect['samples'])} reads, "
          f"power over cycles {window['first_cycle']} to {window['last_cycle']}, "
          f"written to {args.outdir}")
    return 0


def _next_state(state, pd):
    if pd:
        return "down" if state in ("down", "iso") else "iso"
    return {"down": "s1", "iso": "s1", "s1": "s2", "s2": "up", "up": "up"}[state]


def _check_reset(cycles, reset_until, t0, edge):
    if reset_until is None:
        return
    reset_until = float(reset_until)
    if not edge / 2 < reset_until < t0 - edge:
        raise ValueError(f"reset_until {reset_until:.4g} s must fall between 0 and the first clock edge")
    held = [index for index, cycle in enumerate(cycles) if not cycle.rst_n]
    if held:
        raise ValueError(f"cycle {held[0]} drives RST_N low after the reset was released")


def _check_int(value, largest, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= largest:
        raise ValueError(f"{what} must be an integer from 0 to {largest}, not {value!r}")


def _words(words, what):
    words = list(words)
    if len(words) != WORDS:
        raise ValueError(f"{what} must hold {WORDS} words, not {len(words)}")
    for word in words:
        _check_int(word, WORD_MASK, f"each word of {what}")
    return words


def _femto(time):
    return round(time * 1e15) / 1e15


def _seconds(time):
    """Time in nanoseconds as ngspice text, to 1 fs."""
    if time == 0:
        return "0"
    return f"{time * 1e9:.6f}".rstrip("0").rstrip(".") + "n"


if __name__ == "__main__":
    # Run the imported module's main, so that sequences and this command share one Cycle class.
    from sitcrl_sim.stimulus import main as imported_main
    sys.exit(imported_main())
