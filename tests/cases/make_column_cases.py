"""Writer of the column bench test inputs.

Writes the keeper_*.txt and col_mask_*.txt files of this folder (python3
tests/cases/make_column_cases.py) in the layout that ngspice gives wrdata under wr_singlescale
and wr_vecnames. Every figure that the tests expect follows from the lines below.
"""

from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
NS = 1e-9
VDD = 1.2

# keeper sweep: SO falls linearly from VDD at 0.4 V to 0 at 0.6 V, so it meets v_out = v_in
# at 3.6 / 7 V; the up cell drives 20 uA against 8 uA/V of keeper, the down cell 40 uA
KEEPER_NAMES = ["v-sweep", "v(vddp)", "v(xper_up.so)", "i(vforce_up)", "i(vcell_up)",
                "i(vforce_down)", "i(vcell_down)", "v(xcell_up.x)", "v(xcell_down.x)"]
KEEPER_DOWN_SLOPES = {"keeper_down_worse.txt": 40e-6, "keeper_up_worse.txt": 4e-6}


def table(names, columns):
    """Text of one wrdata table."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def keeper_columns(down_slope):
    v = numpy.linspace(0.0, VDD, 121)
    so = numpy.interp(v, [0.0, 0.4, 0.6, VDD], [VDD, VDD, 0.0, 0.0])
    i_cell_up = numpy.full_like(v, 20e-6)
    i_keep_up = 8e-6 * v
    i_cell_down = numpy.full_like(v, 40e-6)
    i_keep_down = down_slope * (VDD - v)
    return [v, numpy.full_like(v, VDD), so, i_keep_up - i_cell_up, -i_cell_up,
            i_cell_down - i_keep_down, i_cell_down, numpy.full_like(v, VDD), numpy.zeros_like(v)]


def col_mask_columns(masked_flips):
    """Two writes of word 0 from 5 ns and 25 ns; word 0 flips in the second, or in the first."""
    t = numpy.linspace(0.0, 45 * NS, 451)
    flip_at = 15 * NS if masked_flips else 35 * NS
    x0 = numpy.interp(t, [0.0, flip_at, flip_at + 0.5 * NS, t[-1]], [0.0, 0.0, VDD, VDD])
    cells = [x0] + [numpy.full_like(t, VDD * (row % 2)) for row in range(1, 16)]
    vddp = VDD - 0.03 * numpy.exp(-(((t - 12 * NS) / NS) ** 2))
    return [t] + cells + [numpy.full_like(t, VDD), numpy.full_like(t, VDD), vddp]


def main():
    for name, slope in KEEPER_DOWN_SLOPES.items():
        (HERE / name).write_text(table(KEEPER_NAMES, keeper_columns(slope)))
        print(f"make_column_cases: wrote {name}")
    names = (["time"] + [f"v(xcol.xcell{row}.x)" for row in range(16)]
             + ["v(xcol.wbl)", "v(xcol.rbl)", "v(vddp)"])
    for name, masked in (("col_mask_good.txt", False), ("col_mask_slip.txt", True)):
        (HERE / name).write_text(table(names, col_mask_columns(masked)))
        print(f"make_column_cases: wrote {name}")

    # garbled: one current is a word
    lines = (HERE / "keeper_up_worse.txt").read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan_current", 1)
    (HERE / "keeper_garbled.txt").write_text("\n".join(lines) + "\n")
    print("make_column_cases: wrote keeper_garbled.txt")


if __name__ == "__main__":
    main()
