"""Resistance of the VDDP path from the header's output to each column's write driver.

Extraction is capacitance only, so this resistance is computed from the drawn and planned
widths and lengths. Sheet resistances come from the kit's tech LEF (RPERSQ): Metal1 0.135 ohm,
Metal2 0.103 ohm a square.

The whole-macro runs hold one 0 V source between the header's output and each column's VDDP
port and record its current. Resistor elements in that place stopped ngspice on a time step
too small at the header's output (design notes, VDDP rail resistance out of every run), so the
drop is taken from the recorded current: V(column's far end) = V(VDDP) - R(column) x I(column).
"""

M1_OHM_SQ = 0.135
M2_OHM_SQ = 0.103
# the drawn column's pitch, um: one strap segment a column
COLUMN_PITCH = 4.525
# each column's VDDP rail as drawn: Metal1 0.16 um wide, 10.06 um from the centre of its port
# (0.20 um to 0.60 um above the rail's bottom end) to its top end over the write driver, so
# 62.9 squares; the whole rail is counted in series with the column's VDDP, the worst place
# for the write driver at the rail's far end
RAIL_WIDTH = 0.16
RAIL_LENGTH = 10.06
# the strap from the header along the column bottoms, Metal2 2.0 um wide as planned: 30 um from
# the header's output past the decoder to column 0, then one column pitch to each next column
STRAP_WIDTH = 2.0
STRAP_FEED = 30.0


def squares(length, width):
    return length / width


def feed_ohms():
    return M2_OHM_SQ * squares(STRAP_FEED, STRAP_WIDTH)


def step_ohms():
    return M2_OHM_SQ * squares(COLUMN_PITCH, STRAP_WIDTH)


def rail_ohms():
    return M1_OHM_SQ * squares(RAIL_LENGTH, RAIL_WIDTH)


def path_ohms(col):
    """Header output to column col's write driver: feed, col strap segments and the rail."""
    if not 0 <= col < 16:
        raise ValueError(f"no column {col}")
    return feed_ohms() + col * step_ohms() + rail_ohms()


def far_end(v_vddp, i_column, col):
    """VDDP at column col's far end from the header's output and the column's current."""
    return v_vddp - path_ohms(col) * i_column
