#!/usr/bin/env python3
"""Column testbench writer.

Types out the plain ngspice decks of the benches that run one sitcrl_col with its word-line
drivers, whose instance and save lists run to dozens of lines. The outputs are generated: edit
this script, never them. Run from the project root.
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from sitcrl_sim.column import crl_mc_cycles, PERIOD as COLUMN_PERIOD, T0 as COLUMN_T0  # noqa: E402

from generate_decks import GENERATED, control, wrapped  # noqa: E402

GENERATED_COLUMN = GENERATED.replace("generate_decks.py", "generate_column_decks.py")


def crl_mc():
    """The column alone, its word lines through sitcrl_wldrv and sitcrl_wlclamp, under mismatch."""
    out = [
        "sitcrl crl_mc: masked writes with D = X on every word of one column, under mismatch",
        GENERATED_COLUMN,
        "",
        "* column and stimulus",
        ".include $ROOT/build/stim/crl_mc_pins.inc",
        ".include $ROOT/build/stim/crl_mc_ic.inc",
        "xcol " + " ".join(f"wwl{row}" for row in range(15, -1, -1)),
        "+ " + " ".join(f"wwlb{row}" for row in range(15, -1, -1)),
        "+ " + " ".join(f"rwl{row}" for row in range(15, -1, -1)),
        "+ " + " ".join(f"rwlb{row}" for row in range(15, -1, -1)),
        "+ d m lbe ready_n q vdd vddp 0 sitcrl_col",
        "",
        "* supplies; VDDP stands for the header's output",
        "vdd vdd 0 {vdd}",
        "vddp vddp 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* pins through kit buffers; the macro is up, so READY_N and CLAMP are low",
        "xdrv_d d s_d vbench 0 sg13g2_buf_1",
        "xdrv_m m s_m vbench 0 sg13g2_buf_1",
        "xdrv_lbe lbe s_lbe vbench 0 sg13g2_buf_1",
        "xtie_ready_n ready_n 0 vbench 0 sg13g2_buf_1",
        "xtie_clamp clamp 0 vbench 0 sg13g2_buf_1",
        "xtie_clamp_n clamp_n vbench vbench 0 sg13g2_buf_1",
        "xload_q load_q q vbench 0 sg13g2_buf_1",
        "cload_q q 0 10f",
        "",
        "* word lines of the macro: the wire and the gates of the other 15 columns",
        "* 13 fF of wire as in the top level, and 15 columns x 2 gates x 0.3 fF = 9 fF",
        ".param c_line = 22f",
    ]
    for row in range(16):
        out += [
            f"xdrv_rsel_n{row} rsel_n{row} s_rsel_n{row} vbench 0 sg13g2_buf_1",
            f"xdrv_wsel_n{row} wsel_n{row} s_wsel_n{row} vbench 0 sg13g2_buf_1",
            f"xwldrv{row} rsel_n{row} wsel_n{row} re{row} re_n{row} we{row} we_n{row} vdd vddp 0 sitcrl_wldrv",
            f"xwlclamp{row} re{row} re_n{row} we{row} we_n{row} clamp clamp_n "
            f"wwl{row} wwlb{row} rwl{row} rwlb{row} vdd 0 sitcrl_wlclamp",
            f"cwwl{row} wwl{row} 0 {{c_line}}",
            f"cwwlb{row} wwlb{row} 0 {{c_line}}",
            f"crwl{row} rwl{row} 0 {{c_line}}",
            f"crwlb{row} rwlb{row} 0 {{c_line}}",
        ]
    saves = ([f"v(xcol.xcell{row}.x)" for row in range(16)]
             + ["v(xcol.wbl)", "v(xcol.rbl)", "v(wwl15)", "v(wwlb15)", "v(lbe)"]
             + [f"v(rwl{row})" for row in range(16)])
    out += [
        "",
        "* the column alone converges at the looser tolerance, and takes a third off each sample",
        ".options method=gear reltol=1e-3 rshunt=1e12",
        *wrapped(".save", saves),
        f".tran 0.2n {(COLUMN_T0 + len(crl_mc_cycles()) * COLUMN_PERIOD) * 1e9:g}n",
        "",
        *control("crl_mc", saves),
    ]
    return out


def main():
    outputs = {"crl_mc.sp": crl_mc()}
    for file_name, lines in outputs.items():
        (HERE / file_name).write_text("\n".join(lines) + "\n")
        print(f"generate_column_decks: wrote benches/{file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
