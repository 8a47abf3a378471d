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

from sitcrl_sim import column  # noqa: E402

from generate_decks import GENERATED, wrapped  # noqa: E402

GENERATED_COLUMN = GENERATED.replace("generate_decks.py", "generate_column_decks.py")


# 16 cells' drains on each bit line: 4.45 fF from the charge of a 0 to 1.2 V ramp on 16
# sitcrl_cell at typical with their word lines closed, plus 48 um of wire at 0.2 fF/um
BIT_LINE_LOAD = "14.1f"
SIDE_COLUMNS = range(1, 16)


def column_harness():
    """One sitcrl_col in its macro surroundings: header, VDDP, word-line drivers, 15 peripheries."""
    out = [
        "* column",
        "xcol " + " ".join(f"wwl{row}" for row in range(15, -1, -1)),
        "+ " + " ".join(f"wwlb{row}" for row in range(15, -1, -1)),
        "+ " + " ".join(f"rwl{row}" for row in range(15, -1, -1)),
        "+ " + " ".join(f"rwlb{row}" for row in range(15, -1, -1)),
        "+ d m lbe ready_n q vdd vddp 0 sitcrl_col",
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* VDDP from the header, switched on, with the rail wire of the top level",
        "xdrv_hdr_n hdr_n 0 vbench 0 sg13g2_buf_1",
        "xhdr hdr_n vdd vddp 0 sitcrl_header",
        "cvddp vddp 0 90f",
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
        "* LBE spans the 16 columns as LBEG does in the macro, 64 um of wire",
        "clbe lbe 0 13f",
        "",
        "* the other 15 columns: periphery from its schematic, bit lines as their load",
        "* The include is ignored beside the schematic column, which holds its own copy.",
        ".include $ROOT/build/netlist/sitcrl_colper.spice",
        f"* WBL and RBL of each carry {BIT_LINE_LOAD[:-1]} fF: 4.45 fF of 16 cells' drains (charge of a 0 to",
        "* 1.2 V ramp on 16 sitcrl_cell at typical, word lines closed) and 9.6 fF of 48 um wire. Each is",
        "* masked with D equal to the level its keeper holds on RBL, so every write driver switches",
        "* its WBL at both LBE edges, as all 16 do in a masked write of D = X.",
        "xtie_d_high d_high vbench vbench 0 sg13g2_buf_1",
        "xtie_d_low d_low 0 vbench 0 sg13g2_buf_1",
        "xtie_m_side m_side vbench vbench 0 sg13g2_buf_1",
    ]
    for col in SIDE_COLUMNS:
        data = "d_high" if col % 2 else "d_low"
        out += [
            f"xside{col} rbl_side{col} wbl_side{col} {data} m_side lbe ready_n q_side{col} vdd vddp 0 sitcrl_colper",
            f"cwbl_side{col} wbl_side{col} 0 {BIT_LINE_LOAD}",
            f"crbl_side{col} rbl_side{col} 0 {BIT_LINE_LOAD}",
            f"xload_q_side{col} load_q_side{col} q_side{col} vbench 0 sg13g2_buf_1",
            f"cload_q_side{col} q_side{col} 0 10f",
        ]
    out += [
        ".ic " + " ".join(f"v(rbl_side{col})={'{vdd}' if col % 2 else 0}" for col in SIDE_COLUMNS[:8]),
        ".ic " + " ".join(f"v(rbl_side{col})={'{vdd}' if col % 2 else 0}" for col in SIDE_COLUMNS[8:]),
        "",
        "* word lines through the row drivers on VDDP and the clamps on VDD; each line carries",
        "* the other 15 columns' share of its wire and cell gates, from the extracted column",
        ".include $ROOT/build/stim/line_loads.inc",
    ]
    for row in range(16):
        out += [
            f"xdrv_rsel_n{row} rsel_n{row} s_rsel_n{row} vbench 0 sg13g2_buf_1",
            f"xdrv_wsel_n{row} wsel_n{row} s_wsel_n{row} vbench 0 sg13g2_buf_1",
            f"xwldrv{row} rsel_n{row} wsel_n{row} re{row} re_n{row} we{row} we_n{row} vdd vddp 0 sitcrl_wldrv",
            f"xwlclamp{row} re{row} re_n{row} we{row} we_n{row} clamp clamp_n "
            f"wwl{row} wwlb{row} rwl{row} rwlb{row} vdd 0 sitcrl_wlclamp",
            f"cwwl{row} wwl{row} 0 {{c_wwl_line}}",
            f"cwwlb{row} wwlb{row} 0 {{c_wwlb_line}}",
            f"crwl{row} rwl{row} 0 {{c_rwl_line}}",
            f"crwlb{row} rwlb{row} 0 {{c_rwlb_line}}",
        ]
    return out


def column_deck(name, title, saves):
    passes = column.PASSES[name]
    out = [
        title,
        GENERATED_COLUMN,
        "",
        "* stimulus; X, Y and D are inverted in a pass with invert = 1",
        ".param invert = 0",
        f".include $ROOT/build/stim/{name}_pins.inc",
        f".include $ROOT/build/stim/{name}_ic.inc",
        "",
        *column_harness(),
        "",
        *SOLVER,
        *wrapped(".save", saves),
        f".tran 0.2n {column.pass_stop(passes[0][2]) * 1e9:g}n",
        "",
        "* wrdata takes no continuation lines, so the vectors go in one line",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "rusage time",
        f"wrdata {passes[0][0]} {' '.join(saves)}",
    ]
    if len(passes) > 1:
        out.append("* the second pass keeps the sample's mismatch across the reset")
    for file_name, invert, cycles in passes[1:]:
        out += [
            f"alterparam invert = {invert}",
            "reset",
            f"tran 0.2n {column.pass_stop(cycles) * 1e9:g}n",
            "rusage time",
            f"wrdata {file_name} {' '.join(saves)}",
        ]
    out += [".endc", ".end"]
    return out


CELLS_X = [f"v(xcol.xcell{row}.x)" for row in range(16)]

# KLU gave the same figures as the default solver in crl_mc at slow, -40 C, in 15% less time
SOLVER = [
    "* the column converges at the looser tolerance, which takes a third off each sample",
    ".options method=gear reltol=1e-3 rshunt=1e12 klu",
]


def crl_mc():
    """The column under mismatch: masked writes with D = X on every word, both polarities."""
    saves = CELLS_X + ["v(xcol.wbl)", "v(xcol.rbl)", "v(wwl15)", "v(wwlb15)", "v(vddp)"]
    return column_deck("crl_mc", "sitcrl crl_mc: masked writes with D = X on every word of one column, "
                       "under mismatch", saves)


def col_mask():
    """The column, nominal: one masked and one unmasked write of D = X."""
    # the pins and row 0's word lines go along for the datasheet's waveform plot
    saves = CELLS_X + ["v(xcol.wbl)", "v(xcol.rbl)", "v(vddp)", "v(rwl0)", "v(wwl0)", "v(lbe)", "v(d)",
                       "v(q)"]
    return column_deck("col_mask", "sitcrl col_mask: one masked and one unmasked write of D = X", saves)


def main():
    outputs = {"crl_mc.sp": crl_mc(), "col_mask.sp": col_mask()}
    for file_name, lines in outputs.items():
        (HERE / file_name).write_text("\n".join(lines) + "\n")
        print(f"generate_column_decks: wrote benches/{file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
