#!/usr/bin/env python3
"""sitcrl top-level netlist writer.

Types out spice/sitcrl.spice, the top level of the macro: 16 columns, 16 word-line drivers and
clamps, and one of each other block, with the estimated wire loads. The output is generated:
edit this script, never it. Run from the project root: python3 spice/generate_top.py
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from sitcrl_sim import vddp_path  # noqa: E402

WORDS = 16
BITS = 16

# floorplan, in um: the drawn 4.525 um by 2.82 um cell, the row periphery (decoder NAND3, word-line driver,
# clamp) left of the array in each 3 um row, the column periphery below each 4 um column, and
# the control block, sequencer and header in the corner between them, with the pins on its edge
FF_PER_UM = 0.2
COLUMN_PITCH = vddp_path.COLUMN_PITCH
ROW_PITCH = 2.82
CORNER_STUB = 10.0
ROW_BLOCK = 8.0
PIN_STUB = 5.0


def vddp_network():
    """Header output to each column's VDDP port: one 0 V source a column, for its current.

    The path's resistance (strap from the header to that column and the column's own rail) is
    computed in sitcrl_sim/vddp_path.py and applied to the recorded current afterwards: resistor
    elements here, chained or one a column, stopped ngspice on a time step too small at the
    header's output (design notes, VDDP rail resistance out of every run).
    """
    out = [
        "* VDDP to each column: 0 V sources whose currents give the drop along the strap and rail",
        f"* strap feed {vddp_path.STRAP_FEED:g} um / {vddp_path.STRAP_WIDTH:g} um x "
        f"{vddp_path.M2_OHM_SQ:g} ohm = {vddp_path.feed_ohms():.4g} ohm, Metal2",
        f"* strap a column {vddp_path.COLUMN_PITCH:g} um / {vddp_path.STRAP_WIDTH:g} um x "
        f"{vddp_path.M2_OHM_SQ:g} ohm = {vddp_path.step_ohms():.4g} ohm, Metal2",
        f"* column rail {vddp_path.RAIL_LENGTH:g} um / {vddp_path.RAIL_WIDTH:g} um x "
        f"{vddp_path.M1_OHM_SQ:g} ohm = {vddp_path.rail_ohms():.4g} ohm, Metal1",
    ]
    for col in range(BITS):
        out.append(f"vvddp{col} VDDP VDDP_C{col} 0 $ path {vddp_path.path_ohms(col):.4g} ohm, "
                   "applied to this current afterwards")
    return out


def bus(name, width):
    return " ".join(f"{name}{i}" for i in range(width - 1, -1, -1))


def wire(name, net, length):
    """A wire load from its length, with the length beside it."""
    return f"{name} {net} VSS {FF_PER_UM * length:.2f}f $ {length:g} um"


def wire_loads():
    """Estimated C on every net between blocks and on every pin net."""
    array_width = BITS * COLUMN_PITCH
    array_height = WORDS * ROW_PITCH
    out = [
        "* estimated wire loads at 0.2 fF/um of minimum-width metal beside its neighbour tracks,",
        "* as on the bit lines of sitcrl_col, from the drawn 4.525 um by 2.82 um cell",
        "* word lines run across each drawn column and the drawn row slice and are extracted with",
        "* them, so none is estimated here",
        "* CLAMP, CLAMP_N and READY_N: 16 rows or columns, about 75 um of wire with the stubs, 15 fF",
        ".param c_control = 15f",
        "* VDDP: the rail around the periphery and into 16 columns, about 450 um, 90 fF",
        ".param c_vddp = 90f",
        "",
        "* sequencer outputs",
        "cvddp VDDP VSS {c_vddp}",
        "cclamp CLAMP VSS {c_control}",
        "cclamp_n CLAMP_N VSS {c_control}",
        "cready_n READY_N VSS {c_control}",
        wire("chdr_n", "HDR_N", CORNER_STUB),
        wire("cready", "READY", 2 * CORNER_STUB),
        "",
        "* control block to the decoder, up its 16 rows",
        wire("crdeg", "RDEG", CORNER_STUB + array_height),
        wire("cwreg", "WREG", CORNER_STUB + array_height),
    ]
    out += [wire(f"cab{bit}", f"AB{bit}", CORNER_STUB + PIN_STUB) for bit in range(4)]

    # each column's data and mask from the control block in the corner
    out += ["", "* control block to the column periphery"]
    out.append(wire("clbeg", "LBEG", CORNER_STUB + array_width))
    for col in range(BITS):
        length = CORNER_STUB + COLUMN_PITCH * (col + 0.5)
        out.append(wire(f"cdb{col}", f"DB{col}", length))
        out.append(wire(f"cmb{col}", f"MB{col}", length))

    # pins sit on the control block's edge, and each Q below its column
    out += ["", "* pin nets"]
    pins = ([f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
            + [f"M{bit}" for bit in range(BITS)] + ["RDE", "LBE", "WRE", "CLK", "RST_N", "PD"]
            + [f"Q{bit}" for bit in range(BITS)])
    out += [wire(f"c{pin.lower()}", pin, PIN_STUB) for pin in pins]
    return out


def row_loads(row):
    """Wires from the decoder, not yet drawn, to one row slice.

    The row slice is drawn: RE, RE_N, WE and WE_N pass from the driver to the clamp by
    abutment, and the clamp's word lines meet column 0 by abutment, so their wire is in the
    extracted blocks and no estimate stands here.
    """
    return [
        wire(f"crsel_n{row}", f"RSEL_N{row}", ROW_BLOCK),
        wire(f"cwsel_n{row}", f"WSEL_N{row}", ROW_BLOCK),
    ]


def main():
    ports = " ".join([bus("A", 4), bus("D", BITS), bus("M", BITS), "RDE LBE WRE CLK RST_N PD",
                      bus("Q", BITS), "READY VDD VSS"])
    out = [
        "* sitcrl top level",
        "* Generated by spice/generate_top.py; edit that script, never this file.",
        "",
        f".subckt sitcrl {ports}",
        "",
        *wire_loads(),
        "",
        "* sequencer and header on VDD",
        "xseq CLK RST_N PD HDR_N CLAMP CLAMP_N READY READY_N VDD VSS sitcrl_seq",
        "xhdr HDR_N VDD VDDP VSS sitcrl_header",
        "",
        "* pin buffers and gated phases",
        f"xctrl RDE LBE WRE READY {bus('A', 4)} {bus('D', BITS)} {bus('M', BITS)}",
        f"+ RDEG LBEG WREG {bus('AB', 4)} {bus('DB', BITS)} {bus('MB', BITS)} VDD VDDP VSS sitcrl_ctrl",
        "",
        "* row decoder",
        f"xrowdec {bus('AB', 4)} RDEG WREG",
        f"+ {bus('RSEL_N', WORDS)}",
        f"+ {bus('WSEL_N', WORDS)} VDD VDDP VSS sitcrl_rowdec",
        "",
        "* word-line drivers, clamps and wire",
    ]
    for row in range(WORDS):
        out += [
            f"xwldrv{row} RSEL_N{row} WSEL_N{row} RE{row} RE_N{row} WE{row} WE_N{row} VDD VDDP VSS sitcrl_wldrv",
            f"xwlclamp{row} RE{row} RE_N{row} WE{row} WE_N{row} CLAMP CLAMP_N "
            f"WWL{row} WWLB{row} RWL{row} RWLB{row} VDD VSS sitcrl_wlclamp",
            *row_loads(row),
        ]
    out += ["", *vddp_network(), "", "* columns, each on its own end of the VDDP rail"]
    wordlines = [bus("WWL", WORDS), bus("WWLB", WORDS), bus("RWL", WORDS), bus("RWLB", WORDS)]
    for col in range(BITS):
        out += [
            f"xcol{col} {wordlines[0]}",
            f"+ {wordlines[1]}",
            f"+ {wordlines[2]}",
            f"+ {wordlines[3]}",
            f"+ DB{col} MB{col} LBEG READY_N Q{col} VDD VDDP_C{col} VSS sitcrl_col",
        ]
    out += ["", ".ends sitcrl", ""]
    path = HERE / "sitcrl.spice"
    path.write_text("\n".join(out))
    print(f"generate_top: wrote {path.relative_to(HERE.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
