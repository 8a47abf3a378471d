"""Writer of the model fit test inputs.

Writes the model_*.txt, model_*.log and model_*.spice files of this folder (python3
tests/cases/make_model_cases.py): wrdata tables in the layout that ngspice 45 gives under
wr_singlescale and wr_vecnames, AC echo lines, a small flat column netlist and parameter files
of round figures. Every figure that the tests expect follows from the lines below.
"""

import math
from pathlib import Path

import numpy

from make_cases import pwl, table

HERE = Path(__file__).resolve().parent
NS = 1e-9
VDD = 1.2
ROWS = 16
MODES = ("active", "isolated", "standby")


# DC sweep: SO falls linearly from VDD at 0.4 V to 0 at 0.6 V, so it meets v_out = v_in at
# 3.6 / 7 V. The closed column's current is 4 uA - 8 uA/V x RBL, the up cell drives 20 uA and
# the down cell 40 uA against it.
DC_NAMES = ["v-sweep", "v(so_closed)", "i(vforce_closed)", "i(vforce_up)", "i(vforce_down)",
            "v(xup.xcell15_x)", "v(xdown.xcell15_x)"]


def dc_table(cell_up=20e-6, lost=False):
    v = numpy.linspace(0.0, VDD, 121)
    so = numpy.interp(v, [0.0, 0.4, 0.6, VDD], [VDD, VDD, 0.0, 0.0])
    closed = 4e-6 - 8e-6 * v
    up = -(cell_up - closed)
    down = 40e-6 + closed
    x_up = numpy.full_like(v, VDD)
    if lost:
        x_up[v > 0.3] = 0.0
    return table(DC_NAMES, [v, so, closed, up, down, x_up, numpy.zeros_like(v)])


# AC echo lines: C_rbl up runs from 30 to 34 fF over its swing, down is 28 fF, C_miller 2 fF,
# VDDP 50 fF
def ac_log(vddp=True, garble=False):
    omega = 2 * math.pi * 1e7
    lines = ["Note: an AC run", ""]
    trip = 0.5
    for share in numpy.linspace(0.0, 1.0, 7):
        up, down = share * trip, trip + share * (VDD - trip)
        lines.append(f"rbl_up_imag {up:.6f} {-omega * (30e-15 + 4e-15 * share):.6e}")
        lines.append(f"rbl_down_imag {down:.6f} {-omega * 28e-15:.6e}")
        lines.append(f"miller_imag {share * VDD:.6f} {omega * 2e-15:.6e}")
        if vddp:
            lines.append(f"vddp_imag {share:.6f} {-omega * 50e-15:.6e}")
    if garble:
        lines[4] = "rbl_up_imag 0.083333 -1.9e-06x"
    lines.append("Total analysis time (seconds) = 1.5")
    return "\n".join(lines) + "\n"


# Sense run: RBL crosses the 0.5 V trip at 11/6 ns and at 9 + 7/12 ns, SO crosses 50% at
# 2.2 and 9.9 ns, Q at 2.4 and 10.2 ns
def sense_table(q_swapped=False):
    t = numpy.arange(0.0, 16.0001, 0.05) * NS
    rbl = pwl(t, [(0, 0), (1 * NS, 0), (3 * NS, VDD), (9 * NS, VDD), (10 * NS, 0), (16 * NS, 0)])
    so = pwl(t, [(0, VDD), (2.0 * NS, VDD), (2.4 * NS, 0), (9.7 * NS, 0), (10.1 * NS, VDD), (16 * NS, VDD)])
    q = pwl(t, [(0, VDD), (2.3 * NS, VDD), (2.5 * NS, 0), (10.0 * NS, 0), (10.4 * NS, VDD), (16 * NS, VDD)])
    if q_swapped:
        q = VDD - q
    names = ["time", "v(rbl)", "v(so)", "v(q)", "v(xsense.xcell15_x)", "v(xsense.xcell14_x)"]
    return table(names, [t, rbl, so, q, numpy.full_like(t, VDD), numpy.zeros_like(t)])


# Write run: VDDP passes 95% 3.95 ns after HDR_N falls through 50%, RWL15 rises 0.3 ns after
# RSEL_N, and X settles within 10% 0.36 ns (to 0) and 0.54 ns (to 1) after WWL15 rises
def write_table():
    t = numpy.arange(0.0, 72.0001, 0.05) * NS
    hdr_n = pwl(t, [(0, VDD), (2.0 * NS, VDD), (2.1 * NS, 0), (72 * NS, 0)])
    vddp = pwl(t, [(0, 0), (2.0 * NS, 0), (6.0 * NS, 0.95 * VDD), (7.0 * NS, VDD), (72 * NS, VDD)])
    rsel_n = pwl(t, [(0, VDD), (30.0 * NS, VDD), (30.1 * NS, 0), (38 * NS, 0), (38.1 * NS, VDD), (72 * NS, VDD)])
    rwl = pwl(t, [(0, 0), (30.3 * NS, 0), (30.4 * NS, VDD), (38.3 * NS, VDD), (38.4 * NS, 0), (72 * NS, 0)])
    wwl = pwl(t, [(0, 0), (44.3 * NS, 0), (44.4 * NS, VDD), (50.3 * NS, VDD), (50.4 * NS, 0),
                  (60.3 * NS, 0), (60.4 * NS, VDD), (66.3 * NS, VDD), (66.4 * NS, 0), (72 * NS, 0)])
    x = pwl(t, [(0, VDD), (44.35 * NS, VDD), (44.75 * NS, 0), (60.35 * NS, 0), (60.95 * NS, VDD), (72 * NS, VDD)])
    names = ["time", "v(hdr_n)", "v(vddp)", "v(rsel_n)", "v(rwl15)", "v(wwl15)", "v(xcol.xcell15_x)"]
    return table(names, [t, hdr_n, vddp, rsel_n, rwl, wwl, x])


# Column read: Q falls 1.5 ns after RWL15 rises; Q rises 1.2 ns (or 2.0 ns) after RWL14 rises
def column_table(rise_ns=1.2):
    t = numpy.arange(0.0, 22.0001, 0.05) * NS
    rwl15 = pwl(t, [(0, 0), (2.1 * NS, 0), (2.2 * NS, VDD), (8.1 * NS, VDD), (8.2 * NS, 0), (22 * NS, 0)])
    rwl14 = pwl(t, [(0, 0), (12.1 * NS, 0), (12.2 * NS, VDD), (18.1 * NS, VDD), (18.2 * NS, 0), (22 * NS, 0)])
    fall, rise = 3.65 * NS, (12.15 + rise_ns) * NS
    q = pwl(t, [(0, VDD), (fall - 0.05 * NS, VDD), (fall + 0.05 * NS, 0), (rise - 0.05 * NS, 0),
                (rise + 0.05 * NS, VDD), (22 * NS, VDD)])
    names = ["time", "v(rwl15)", "v(rwl14)", "v(q)", "v(xcol.xcell15_x)", "v(xcol.xcell14_x)"]
    return table(names, [t, rwl15, rwl14, q, numpy.full_like(t, VDD), numpy.zeros_like(t)])


# Leakage sweep from 125 C down to -40 C. Every current is its value at 25 C times
# exp((T - 25 C) / 30 C), or with floor=True the cells' current has a 5 pA floor as well.
# At 25 C a cell draws 1.6 pA x (mode + 1) and 1.2 pA, a column's periphery (VDD and VDDP
# sources together) 0.3 nA, a driver 0.2 nA, a clamp 0.1 nA, the header 2 nA, the sequencer
# 1 nA, the pin buffers 0.05 nA on VDD and 0.4 nA on VDDP, the decoder 0.03 and 0.6 nA. The
# sources of inputs held high draw 0.4 and 0.2 pA a cell (WWLB and RWLB), 0.02 nA (the
# driver's selects), and 0.01, 0.02, 0.04, 0.08 and 0.16 nA (READY_N, CLAMP, CLAMP_N, HDR_N and
# READY), in every mode, whether that input is high there or not.
LEAK_SOURCES = {"vvddc_bit1": 16 * 1.6e-12, "vvddc_bit0": 16 * 1.2e-12, "vvdd_bit1": 0.2e-9,
                "vvdd_bit0": 0.2e-9, "vvddp_bit1": 0.1e-9, "vvddp_bit0": 0.1e-9, "vwl_high_bit1": 16 * 0.4e-12,
                "vwl_high_bit0": 16 * 0.2e-12, "vvdd_drv": 0.15e-9, "vvddp_drv": 0.05e-9, "vselect": 0.02e-9,
                "vvdd_clamp": 0.1e-9, "vvdd_hdr": 2e-9, "vready_n": 0.01e-9, "vclamp": 0.02e-9,
                "vclamp_n": 0.04e-9, "vhdr_n": 0.08e-9, "vvdd_seq": 1e-9, "vvdd_ctrl": 0.05e-9,
                "vvddp_ctrl": 0.4e-9, "vvdd_dec": 0.03e-9, "vvddp_dec": 0.6e-9, "vready": 0.16e-9}
# the sequencer's pins in each mode, in units of VDD
SEQ_PINS = {"active": {"ready": 1, "hdr_n": 0, "clamp": 0}, "isolated": {"ready": 0, "hdr_n": 0, "clamp": 1},
            "standby": {"ready": 0, "hdr_n": 1, "clamp": 1}}


def leak_table(floor=False, stray=False, awake=False):
    temps = numpy.arange(125.0, -40.5, -5.0)
    growth = numpy.exp((temps - 25.0) / 30.0)
    names, columns = ["temp-sweep"], [temps]
    for mode_index, mode in enumerate(MODES):
        for source, at_25 in LEAK_SOURCES.items():
            current = at_25 * growth
            if source == "vvddc_bit1":
                current = current * (mode_index + 1)
            if floor and source.startswith("vvddc"):
                current = current + 16 * 5e-12
            names.append(f"i({source}_{mode})")
            columns.append(-current)
    for mode in MODES:
        for x in (1, 0):
            for row in range(ROWS):
                level = numpy.full_like(temps, x * VDD)
                if stray and mode == "standby" and x == 1 and row == 7:
                    level[temps < 0] = 0.0
                names.append(f"v(xbit{x}_{mode}.xcell{row}_x)")
                columns.append(level)
    # with awake=True the standby sequencer's header gate falls below 0 C
    for mode in MODES:
        for pin, level in SEQ_PINS[mode].items():
            wave = numpy.full_like(temps, level * VDD)
            if awake and mode == "standby" and pin == "hdr_n":
                wave[temps < 0] = 0.0
            names.append(f"v(seq_{pin}_{mode})")
            columns.append(wave)
    return table(names, columns)


# Flat column: 12 devices for each of 16 cells, the sense inverter and keeper, and five
# capacitors, three of them on RBL (10, 4 and 0.5 fF)
def column_netlist(hierarchical=False):
    ports = " ".join([f"WWL{r}" for r in range(15, -1, -1)] + [f"WWLB{r}" for r in range(15, -1, -1)]
                     + [f"RWL{r}" for r in range(15, -1, -1)] + [f"RWLB{r}" for r in range(15, -1, -1)]
                     + ["D", "M", "LBE", "READY_N", "Q", "VDD", "VDDP", "VSS"])
    lines = ["* sitcrl_col, a flat test column", f".subckt sitcrl_col {ports}"]
    if hierarchical:
        lines += [f"xcell{row} wbl rbl WWL{row} WWLB{row} RWL{row} RWLB{row} VDD VSS sitcrl_cell" for row in range(ROWS)]
    else:
        device = 0
        for row in range(ROWS):
            cell = f"xcell{row}"
            for drain, gate, source, bulk, kind in (
                    (f"{cell}_y", f"{cell}_x", "VDD", "VDD", "p"), (f"{cell}_y", f"{cell}_x", "VSS", "VSS", "n"),
                    (f"{cell}_lp", f"{cell}_y", "VDD", "VDD", "p"), (f"{cell}_x", f"WWL{row}", f"{cell}_lp", "VDD", "p"),
                    (f"{cell}_ln", f"{cell}_y", "VSS", "VSS", "n"), (f"{cell}_x", f"WWLB{row}", f"{cell}_ln", "VSS", "n"),
                    ("wbl", f"WWL{row}", f"{cell}_x", "VSS", "n"), ("wbl", f"WWLB{row}", f"{cell}_x", "VDD", "p"),
                    (f"{cell}_rp", f"{cell}_y", "VDD", "VDD", "p"), ("rbl", f"RWLB{row}", f"{cell}_rp", "VDD", "p"),
                    (f"{cell}_rn", f"{cell}_y", "VSS", "VSS", "n"), ("rbl", f"RWL{row}", f"{cell}_rn", "VSS", "n")):
                lines.append(f"X{device} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos w=0.15u l=0.13u")
                device += 1
        lines += [f"X{device} xper_so rbl VDDP VDD sg13_lv_pmos w=0.3u l=0.13u",
                  f"X{device + 1} xper_so rbl VSS VSS sg13_lv_nmos w=1u l=0.13u",
                  f"X{device + 2} rbl xper_so VSS VSS sg13_lv_nmos w=0.15u l=8u"]
    lines += ["Cw0 rbl VSS 1e-14", "Cw1 RWL3 rbl 4f", "Cw2 rbl xper_so 0.0005p", "Cw3 wbl VSS 7f",
              "Cw4 rbl rbl 1f", ".ends sitcrl_col"]
    return "\n".join(lines) + "\n"


# Parameter files of round figures: up, 30 fF x 0.5 V / (20 - 5) uA + 0.4 + 0.2 = 1.6 ns;
# down, 20 fF x 0.7 V / (40 - 5) uA + 0.3 + 0.3 = 1.0 ns, at 27 C. The currents double from
# each fitted temperature to the next, and every leakage figure grows by e over 30 C. With
# C_rbl down at 60 fF the down read takes 1.8 ns and is the slower.
def params(drop=None, extra=None):
    lines = ["# round figures for the model's tests, written by tests/cases/make_model_cases.py",
             "vdd_v 1.2", "corner_temp_c 27", "c_rbl_wire_ff 19", "temp_count 3",
             "t_wl_ns 0.25", "t_write_ns 0.1", "t_vddp_ramp_ns 4"]
    access = {"v_trip_v": 0.5, "i_read_up_ua": 20, "i_keep_up_ua": 5, "i_read_down_ua": 40,
              "i_keep_down_ua": 5, "c_rbl_up_ff": 30, "c_rbl_down_ff": 20, "t_sense_up_ns": 0.4,
              "t_out_up_ns": 0.2, "t_sense_down_ns": 0.3, "t_out_down_ns": 0.3, "i_net_up_ua": 15,
              "i_net_down_ua": 35, "c_miller_ff": 1.5, "i_trip_up_ua": 12, "i_trip_down_ua": 30}
    for index, temp in enumerate((-40, 27, 125)):
        lines.append(f"temp_c_t{index} {temp}")
        for name, value in access.items():
            scale = 2.0 ** (index - 1) if name.startswith("i_") else 1.0
            lines.append(f"{name}_t{index} {value * scale:g}")
    per_block = {"cell_x1": 0.01, "cell_x0": 0.008, "colper": 0.3, "wldrv": 0.2, "wlclamp": 0.1, "header": 2.0,
                 "seq": 0.7, "ctrl": 0.4, "rowdec": 0.9}
    leak_temps = (-40, -10, 20, 27, 50, 80, 110, 125)
    lines.append(f"leak_temp_count {len(leak_temps)}")
    for index, temp in enumerate(leak_temps):
        lines.append(f"temp_c_l{index} {temp}")
        for mode_index, mode in enumerate(MODES):
            for block, value in per_block.items():
                scale = math.exp((temp - 27) / 30.0) * (0.5 if mode == "standby" and block != "cell_x1" else 1.0)
                lines.append(f"leak_{block}_{mode}_na_l{index} {value * scale:.6g}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"


def main():
    files = {
        "model_dc.txt": dc_table(),
        "model_dc_lost_bit.txt": dc_table(lost=True),
        "model_dc_keeper_wins.txt": dc_table(cell_up=1e-6),
        "model_ac.log": ac_log(),
        "model_ac_garbled.log": ac_log(garble=True),
        "model_ac_no_vddp.log": ac_log(vddp=False),
        "model_sense.txt": sense_table(),
        "model_sense_swapped.txt": sense_table(q_swapped=True),
        "model_write.txt": write_table(),
        "model_column_fall_worse.txt": column_table(1.2),
        "model_column_rise_worse.txt": column_table(2.0),
        "model_leak.txt": leak_table(),
        "model_leak_floor.txt": leak_table(floor=True),
        "model_leak_stray.txt": leak_table(stray=True),
        "model_leak_seq_awake.txt": leak_table(awake=True),
        "model_column_flat.spice": column_netlist(),
        "model_column_hierarchical.spice": column_netlist(hierarchical=True),
        "model_params_round.txt": params(),
        "model_params_down_slower.txt": params(extra="c_rbl_down_ff_t1 60"),
        "model_params_missing.txt": params(drop="t_out_down_ns_t1"),
        "model_params_garbled.txt": params(extra="t_wl_ns fast"),
        "model_params_unknown.txt": params(extra="t_read_ns 1.0"),
    }
    for name, text in files.items():
        (HERE / name).write_text(text)
        print(f"wrote {name}")


if __name__ == "__main__":
    main()
