"""Resistance of the VDDP path from the header's output to each column's write driver.

Extraction is capacitance only, so this resistance is computed from the drawn widths and
lengths. The header's bench holds it as resistors (spice/sitcrl_vddp.spice). The whole-macro
runs hold one 0 V source between the header's output and each column's VDDP port and record
its current: resistor elements there stopped ngspice on a time step too small (design notes,
VDDP rail resistance out of every run), so the drop is taken from the recorded current:
V(column's far end) = V(VDDP) - R(column) x I(column).
Sheet resistances come from the kit's tech LEF (RPERSQ): Metal1 0.135 ohm, Metal2 and Metal3
0.103 ohm a square.
"""

M1_OHM_SQ = 0.135
M2_OHM_SQ = 0.103
M3_OHM_SQ = 0.103
# the drawn column's pitch, um: one strap segment a column
COLUMN_PITCH = 4.525
# the strap, Metal3 2.0 um wide across each column control tile (layout/sitcrl_ctrl_col.tcl)
# and the control strip's end cell, 47.64 um, which the header abuts on its left
STRAP_WIDTH = 2.0
STRAP_FEED = 47.64
# each tile's riser from the strap to the column: 4.06 um of 0.3 um Metal1 and Metal2 side by
# side, from the strap's lower edge to the tile's top, then 1.5 um of 0.16 um Metal1 into the
# column's empty lane to its rail's lower end
RISER_PAIR_LENGTH = 4.06
RISER_PAIR_WIDTH = 0.3
RISER_LANE_LENGTH = 1.5
RISER_LANE_WIDTH = 0.16
# each column's VDDP rail as drawn: Metal1 0.16 um wide, 11.98 um from its lower end (1.28 um
# above the column's bottom edge) to its top end over the write driver, 1.92 um below the
# column's VDDP port and 10.06 um above it; the whole rail is counted in series, the worst
# place for the write driver at the rail's far end
RAIL_WIDTH = 0.16
RAIL_LENGTH = 11.98


def squares(length, width):
    return length / width


def feed_ohms():
    return M3_OHM_SQ * squares(STRAP_FEED, STRAP_WIDTH)


def step_ohms():
    return M3_OHM_SQ * squares(COLUMN_PITCH, STRAP_WIDTH)


def riser_ohms():
    m1 = M1_OHM_SQ * squares(RISER_PAIR_LENGTH, RISER_PAIR_WIDTH)
    m2 = M2_OHM_SQ * squares(RISER_PAIR_LENGTH, RISER_PAIR_WIDTH)
    return m1 * m2 / (m1 + m2) + M1_OHM_SQ * squares(RISER_LANE_LENGTH, RISER_LANE_WIDTH)


def rail_ohms():
    return M1_OHM_SQ * squares(RAIL_LENGTH, RAIL_WIDTH)


def column_ohms():
    """Strap to the write driver: the tile's riser and the column's rail."""
    return riser_ohms() + rail_ohms()


def path_ohms(col):
    """Header output to column col's write driver: feed, col strap segments, riser and rail."""
    if not 0 <= col < 16:
        raise ValueError(f"no column {col}")
    return feed_ohms() + col * step_ohms() + column_ohms()


def far_end(v_vddp, i_column, col):
    """VDDP at column col's far end from the header's output and the column's current."""
    return v_vddp - path_ohms(col) * i_column
