"""sitcrl model fit and model against the extracted column."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

from . import measure, model_fit
from .column_post import read_sweep, sense_trip
from .measure import MeasureError
from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16
PROBE = "sitcrl_col_probe"
FIT_TEMPS = (-40.0, 27.0, 125.0)
AC_FREQUENCY = 1e7
AC_POINTS = 7
LINE_LOADS = ROOT / "build/stim/line_loads.inc"
MODES = ("active", "isolated", "standby")
SWEEP_STEP = 1.0
LEAK_STEP = 15.0
LAW_CHECK_TEMP = 76.0
SENSE_READS = (1e-9, 9e-9)
COLUMN_READS = (1.5e-9, 11.5e-9)
ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
MODEL_SOURCES = ("model/sitcrl.sv", "model/tb_sitcrl.sv")
ERRORS = (r"^error", r"error:", r"timestep too small", r"singular matrix", r"simulation\(s\) aborted",
          r"no convergence", r"gmin stepping failed", r"source stepping failed")


class Corner:
    """The corner that the environment names, and the run's folder."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.process = os.environ.get("SIGNOFF_PROCESS", "")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.stdcell = (Path(os.environ["PDK_ROOT"])
                            / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        for path in (self.header, self.netlist, self.stdcell):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        self.temps = tuple(sorted(set(FIT_TEMPS) | {self.temp}))
        self.cpu_seconds = 0.0


# --- probe copy of the extracted column -----------------------------------------

def probe_subckt(netlist_text):
    """A copy of sitcrl_col with RBL, SO and the cells' own supply VDDC as ports.

    Every device with a net of a cell (xcellN_...) is a cell device; its VDD terminals move to
    VDDC, so the cells' leakage is measured apart from the periphery's VDD-rail gates.
    """
    lines = netlist_text.splitlines()
    start = [i for i, line in enumerate(lines) if re.match(r"^\.subckt\s+sitcrl_col\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"the netlist holds {len(start)} subcircuits sitcrl_col, one needed")

    # join continuation lines
    body = []
    for line in lines[start[0]:]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)
        if re.match(r"^\.ends", line, re.I):
            break
    if not re.match(r"^\.ends", body[-1], re.I):
        raise MeasureError("sitcrl_col has no .ends")
    ports = body[0].split()[2:]
    devices = [line for line in body[1:-1] if line[:1] in "Xx"]
    if any(line.split()[-1].lower() == "sitcrl_cell" for line in devices):
        raise MeasureError("sitcrl_col holds sitcrl_cell instances: the probe copy needs the flat extracted column")

    # move the cells' supply to its own port
    copied = [
        "* copy of the extracted sitcrl_col with probe ports: RBL and SO to force and read,",
        "* VDDC the supply of the 16 cells alone",
        f".subckt {PROBE} {' '.join(ports)} RBL_PROBE SO_PROBE VDDC",
    ]
    cell_devices = 0
    nets = set()
    for line in body[1:-1]:
        words = line.split()
        if line[:1] in "Xx":
            terminals = [word.lower() for word in words[1:5]]
            nets.update(terminals)
            if any(net.startswith("xcell") for net in terminals):
                cell_devices += 1
                words[1:5] = ["VDDC" if net == "vdd" else net for net in terminals]
        elif line[:1] in "Cc":
            nets.update(word.lower() for word in words[1:3])
        copied.append(" ".join(words))
    if cell_devices != 12 * ROWS:
        raise MeasureError(f"{cell_devices} cell devices in sitcrl_col, {12 * ROWS} expected")
    for net in ("rbl", "xper_so"):
        if net not in nets:
            raise MeasureError(f"sitcrl_col has no net {net}")
    copied.append("* probe ports joined to their nets")
    copied.append("vprobe_rbl RBL_PROBE rbl 0")
    copied.append("vprobe_so SO_PROBE xper_so 0")
    copied.append(f".ends {PROBE}")
    return "\n".join(copied) + "\n"


def column(name, pins, rows=None, probe=None):
    """One instance of the column (or its probe copy) with rows given, others closed."""
    rows = rows or {}

    def line(kind, closed):
        return [rows.get(row, {}).get(kind, closed) for row in range(ROWS - 1, -1, -1)]

    nets = line("wwl", "wl_low") + line("wwlb", "wl_high") + line("rwl", "wl_low") + line("rwlb", "wl_high")
    nets += [pins[key] for key in ("d", "m", "lbe", "ready_n", "q", "vdd", "vddp", "vss")]
    subckt = "sitcrl_col"
    if probe is not None:
        nets += [probe["rbl"], probe["so"], probe["vddc"]]
        subckt = PROBE
    return card([f"x{name}"] + nets + [subckt])


def cells_state(instance, data, card=".ic"):
    """.ic (or .nodeset) lines that start each cell of a column with its X and Y = not X."""
    lines = []
    for row in range(ROWS):
        x = "{vdd}" if data[row] else "0"
        y = "0" if data[row] else "{vdd}"
        lines.append(f"{card} v(x{instance}.xcell{row}_x)={x} v(x{instance}.xcell{row}_y)={y}")
    return "\n".join(lines)


# --- deck runs ------------------------------------------------------------------

def check_log(name, text):
    """Refuse an ngspice log that reports an error or a failed solution."""
    for pattern in ERRORS:
        found = re.search(pattern, text, re.M | re.I)
        if found:
            raise MeasureError(f"{name}: ngspice says {found.group(0)!r}")
    seconds = [float(match.group(1)) for match in map(ANALYSIS.match, text.splitlines()) if match]
    if not seconds:
        raise MeasureError(f"{name}: no analysis time in the log")
    return sum(seconds)


def run_deck(corner, name, temp, body, control):
    """Write one deck at one temperature, run ngspice on it, and return its log."""
    text = corner.header.read_text()
    if not re.search(r"^\.temp\s", text, re.M):
        raise MeasureError(f"{corner.header}: no .temp line")
    header = corner.folder / f"header_{name}.spice"
    header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    deck = corner.folder / f"{name}.sp"
    deck.write_text(
        f"sitcrl model fit: {name}\n"
        f".include {header}\n"
        f".include {corner.stdcell}\n"
        f".include {corner.netlist}\n"
        f".include {corner.folder / 'probe.spice'}\n\n"
        f"{body}\n\n"
        ".control\nset num_threads=1\n"
        f"{control}\n"
        "rusage time\n.endc\n.end\n")
    print(f"running {name} at {temp:g} C", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = corner.folder / f"{name}.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit {result.returncode}, see {log}")
    seconds = check_log(name, result.stdout)
    print(f"Total analysis time (seconds) = {seconds:.4g}")
    corner.cpu_seconds += seconds
    return result.stdout


def read_table(path, names=()):
    """A wrdata transient table, with its reader's errors as measurement errors."""
    try:
        return read_wrdata(path, names)
    except (WaveError, KeyError) as error:
        raise MeasureError(str(error)) from None


SUPPLIES = """* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpin_low pin_low 0 0
vwl_low wl_low 0 0
vwl_high wl_high 0 {vdd}
"""

PINS_IDLE = {"d": "pin_low", "m": "pin_low", "lbe": "pin_low", "ready_n": "pin_low",
             "vdd": "vdd", "vss": "0"}

OPEN_ROW = {15: {"wwl": "wl_high", "wwlb": "wl_low", "rwl": "wl_high", "rwlb": "wl_low"}}


def dc_runs(corner, temp, tag):
    """Sense trip, and the keeper's and the cell's currents over the swing to it."""
    vdd = corner.vdd
    body = SUPPLIES + f"""vpin_high pin_high 0 {{vdd}}
vvddp vddp 0 {{vdd}}

* RBL of all three held by one swept source through the ammeters
vsweep sweep 0 0
vforce_closed sweep rbl_closed 0
vforce_up sweep rbl_up 0
vforce_down sweep rbl_down 0

* all word lines closed: the keeper and the closed cells against RBL
{column("closed", dict(PINS_IDLE, q="q_closed", vddp="vddp"), probe={"rbl": "rbl_closed", "so": "so_closed", "vddc": "vdd"})}

* Row 15 is open with its write word lines too, so the write driver sets X and the operating
* point is unique. D = 0 writes X = 1, which pulls RBL up.
{column("up", dict(PINS_IDLE, q="q_up", vddp="vddp"), OPEN_ROW, probe={"rbl": "rbl_up", "so": "so_up", "vddc": "vdd"})}

* D = 1 writes X = 0, which pulls RBL down
{column("down", dict(PINS_IDLE, d="pin_high", q="q_down", vddp="vddp"), OPEN_ROW, probe={"rbl": "rbl_down", "so": "so_down", "vddc": "vdd"})}
"""
    control = f"""dc vsweep 0 {vdd} 4m
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dc_{tag}.txt v(so_closed) i(vforce_closed) i(vforce_up) i(vforce_down) v(xup.xcell15_x) v(xdown.xcell15_x)"""
    run_deck(corner, f"dc_{tag}", temp, body, control)
    return dc_figures(read_sweep(corner.folder / f"dc_{tag}.txt"), vdd)


def dc_figures(sweep, vdd):
    """Sense trip, and keeper and read currents averaged over the swing to it, in uA."""
    try:
        v = sweep["v-sweep"]
        if numpy.min(sweep["v(xup.xcell15_x)"]) < 0.8 * vdd or numpy.max(sweep["v(xdown.xcell15_x)"]) > 0.2 * vdd:
            raise MeasureError("dc: a read cell lost its bit during the sweep")
        trip = sense_trip(v, sweep["v(so_closed)"])

        # The closed column's current is the keeper's, with the closed cells' leakage. The open
        # column's is the cell's read current less that.
        i_closed = sweep["i(vforce_closed)"]
        net_up = -sweep["i(vforce_up)"]
        net_down = sweep["i(vforce_down)"]
    except KeyError as error:
        raise MeasureError(f"dc: no vector {error}") from None
    keep_up = model_fit.swing_average(v, i_closed, 0.0, trip)
    keep_down = model_fit.swing_average(v, -i_closed, vdd, trip)
    read_up = model_fit.swing_average(v, net_up, 0.0, trip) + keep_up
    read_down = model_fit.swing_average(v, net_down, vdd, trip) + keep_down
    for label, read, keep in (("up", read_up, keep_up), ("down", read_down, keep_down)):
        if not read > keep > 0:
            raise MeasureError(f"dc: read {label} {read:.4g} A against keeper {keep:.4g} A")

    # The bit-line term is C dV / (I_read(V) - I_keep(V)) integrated over the swing. With C at
    # its swing average, that is C |dV| / I_net with I_net the harmonic mean of the net current.
    net_up_h = model_fit.swing_harmonic(v, net_up, 0.0, trip)
    net_down_h = model_fit.swing_harmonic(v, net_down, vdd, trip)
    figures = {"v_trip_v": trip, "i_read_up_ua": read_up * 1e6, "i_keep_up_ua": keep_up * 1e6,
               "i_read_down_ua": read_down * 1e6, "i_keep_down_ua": keep_down * 1e6,
               "i_net_up_ua": net_up_h * 1e6, "i_net_down_ua": net_down_h * 1e6,
               "i_trip_up_ua": float(numpy.interp(trip, v, net_up)) * 1e6,
               "i_trip_down_ua": float(numpy.interp(trip, v, net_down)) * 1e6}
    curves = {"v": numpy.asarray(v, dtype=float), "net_up": numpy.asarray(net_up, dtype=float),
              "net_down": numpy.asarray(net_down, dtype=float)}
    return figures, curves


def ac_runs(corner, temp, tag, trip, vddp_load=False):
    """RBL capacitance over the swing of each direction, and the column's VDDP capacitance.

    SO is held at its level before the sense stage switches (VDD while RBL rises from 0, 0
    while it falls from VDD), so the sense inverter's gain adds no Miller charge here; t_sense
    holds that part.
    """
    vdd = corner.vdd
    shares = numpy.linspace(0.0, 1.0, AC_POINTS)
    body = SUPPLIES + f"""vvddp vddp 0 {{vdd}}
vso_high so_high 0 {{vdd}}
vso_low so_low 0 0

* all word lines closed, RBL forced by a bias with a small signal on it, SO held
vrbl_up rbl_up 0 dc 0 ac 1
vrbl_down rbl_down 0 dc {{vdd}} ac 1
{column("up", dict(PINS_IDLE, q="q_up", vddp="vddp"), probe={"rbl": "rbl_up", "so": "so_high", "vddc": "vdd"})}
{column("down", dict(PINS_IDLE, q="q_down", vddp="vddp"), probe={"rbl": "rbl_down", "so": "so_low", "vddc": "vdd"})}
"""
    body += f"""
* RBL held at the sense trip and SO forced with a small signal: the charge that SO's swing
* couples back onto RBL through the sense stage and the keeper
vrbl_miller rbl_miller 0 {trip:.6f}
vso_miller so_miller 0 dc 0 ac 1
{column("miller", dict(PINS_IDLE, q="q_miller", vddp="vddp"), probe={"rbl": "rbl_miller", "so": "so_miller", "vddc": "vdd"})}
"""
    if vddp_load:
        body += f"""
* a third column for the VDDP load, RBL held by its keeper
vvddp_ac vddp_ac 0 dc {{vdd}} ac 1
{column("vddp", dict(PINS_IDLE, q="q_vddp", vddp="vddp_ac"))}
"""
    steps = []
    for share in shares:
        up, down = share * trip, trip + share * (vdd - trip)
        steps.append(f"""alter vrbl_up dc = {up:.6f}
alter vrbl_down dc = {down:.6f}
alter vso_miller dc = {share * vdd:.6f}
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let c_up = imag(i(vrbl_up))
let c_down = imag(i(vrbl_down))
let c_miller = imag(i(vrbl_miller))
echo "rbl_up_imag {up:.6f} $&c_up"
echo "rbl_down_imag {down:.6f} $&c_down"
echo "miller_imag {share * vdd:.6f} $&c_miller\"""")
        if vddp_load:
            steps.append(f"""let c_vddp = imag(i(vvddp_ac))
echo "vddp_imag {share:.6f} $&c_vddp\"""")
    log = run_deck(corner, f"ac_{tag}", temp, body, "\n".join(steps))
    return ac_figures(log, vddp_load)


def ac_figures(log, vddp_load):
    """Capacitances in fF from the AC run's 'NAME_imag bias Im(I)' lines.

    C_rbl is every device and wire capacitance on RBL with the word lines closed: the 16
    cells' read drains, the sense gates, the keeper and the coupling to neighbouring nets.
    C_miller is the capacitance from SO to RBL with RBL at the trip, averaged over SO's swing.
    The signal there sits on SO, so the current through C_miller leaves the source that holds
    RBL at its positive node and its sign is turned.
    """
    figures = {}
    names = {"rbl_up": "c_rbl_up_ff", "rbl_down": "c_rbl_down_ff", "miller": "c_miller_ff"}
    if vddp_load:
        names["vddp"] = "c_vddp_col_ff"
    for tag, figure in names.items():
        points = model_fit.parse_points(log, f"{tag}_imag")
        sign = -1.0 if tag == "miller" else 1.0
        figures[figure] = model_fit.swing_capacitance(
            points[:, 0], sign * points[:, 1], AC_FREQUENCY, points[0, 0], points[-1, 0]) * 1e15
    return figures


def rbl_trajectory(curves, c_ff, v_start, v_stop, t_start, span=0.95, points=60):
    """RBL as the model predicts it: t(V) = t_start + C * integral dV / I_net(V), as PWL pairs.

    The trajectory runs from v_start toward v_stop until span of the swing, where I_net has
    fallen toward 0, then steps to v_stop in 0.2 ns.
    """
    v, net = curves["v"], curves["net_up" if v_stop > v_start else "net_down"]
    end = v_start + span * (v_stop - v_start)
    volts = numpy.linspace(v_start, end, points)
    current = numpy.interp(volts, v, net)
    if not numpy.all(current > 0):
        raise MeasureError(f"the net read current reaches 0 before {span:.0%} of the swing to {v_stop:.4g} V")
    inverse = 1.0 / current
    steps = 0.5 * (inverse[1:] + inverse[:-1]) * numpy.abs(numpy.diff(volts)) * c_ff * 1e-15
    times = t_start + numpy.concatenate(([0.0], numpy.cumsum(steps)))
    pairs = list(zip(times, volts)) + [(times[-1] + 0.2e-9, v_stop)]
    return pairs


def pwl(pairs):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in pairs) + ")"


def sense_runs(corner, temp, tag, trip, figures, curves):
    """Sense and output delays, with RBL driven by a source along the model's own trajectory.

    No cell of the column reads and no word line opens: RBL follows dV/dt = I_net(V) / C from
    the DC curves and the AC capacitance of this temperature, rising from 0 at the first read
    and falling from VDD at the second. The keeper and the extracted SO and Q loads stay on the
    nets, so t_sense and t_out come from the sense stage alone, apart from the compared read.
    """
    vdd = corner.vdd
    up = rbl_trajectory(curves, figures["c_rbl_up_ff"], 0.0, vdd, SENSE_READS[0])
    down = rbl_trajectory(curves, figures["c_rbl_down_ff"], vdd, 0.0, SENSE_READS[1])
    if up[-1][0] >= SENSE_READS[1]:
        raise MeasureError(f"sense: the rising trajectory takes {up[-1][0] - SENSE_READS[0]:.4g} s, "
                           f"past the falling read at {SENSE_READS[1]:.4g} s")
    stop = down[-1][0] + 2e-9
    body = SUPPLIES + f"""vvddp vddp 0 {{vdd}}

* RBL along the model's trajectory; every word line closed
vrbl rbl 0 {pwl([(0.0, 0.0)] + up + down)}
{column("sense", dict(PINS_IDLE, q="q", vddp="vddp"), probe={"rbl": "rbl", "so": "so", "vddc": "vdd"})}

* Q into the next stage
xload_q load_q q vbench 0 sg13g2_buf_1
cload_q q 0 10f

* cells alternate; RBL starts at 0 with SO high
{cells_state("sense", [row % 2 for row in range(ROWS)])}
.ic v(so)={{vdd}}
"""
    control = f"""tran 0.02n {stop * 1e9:.3f}n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sense_{tag}.txt v(rbl) v(so) v(q) v(xsense.xcell15_x) v(xsense.xcell14_x)"""
    run_deck(corner, f"sense_{tag}", temp, body, control)
    return sense_figures(read_table(corner.folder / f"sense_{tag}.txt"), vdd, trip, SENSE_READS)


def sense_figures(waves, vdd, trip, reads):
    """Sense delay from RBL at the trip to SO 50%, and output delay from SO 50% to Q 50%, in ns.

    reads holds the time at which the row reading X = 1 opens, then the row reading X = 0.
    """
    try:
        if waves["v(xsense.xcell15_x)"][-1] < 0.8 * vdd or waves["v(xsense.xcell14_x)"][-1] > 0.2 * vdd:
            raise MeasureError("sense: a read changed a stored bit")
        t, rbl, so, q = waves["time"], waves["v(rbl)"], waves["v(so)"], waves["v(q)"]
    except KeyError as error:
        raise MeasureError(f"sense: no vector {error}") from None
    half = vdd / 2

    # RBL rising reads X = 1: SO falls, then Q falls
    up, down, end = reads[0], reads[1], t[-1]
    return {
        "t_sense_up_ns": model_fit.edge_delay(t, rbl, trip, so, half, "fall", up, down) * 1e9,
        "t_out_up_ns": model_fit.edge_delay(t, so, half, q, half, "fall", up, down) * 1e9,
        "t_sense_down_ns": model_fit.edge_delay(t, rbl, trip, so, half, "rise", down, end) * 1e9,
        "t_out_down_ns": model_fit.edge_delay(t, so, half, q, half, "rise", down, end) * 1e9,
    }


# The sequencer's pins in each power mode, CLK stopped low: UP, ISO between the two PD edges,
# and DOWN
SEQ_PINS = {"active": {"ready": 1, "hdr_n": 0, "clamp": 0}, "isolated": {"ready": 0, "hdr_n": 0, "clamp": 1},
            "standby": {"ready": 0, "hdr_n": 1, "clamp": 1}}
# The run that walks each sequencer into its state: reset until 1 ns, then five CLK edges from
# 2 ns, 4 ns apart. READY rises at the third edge with PD low; PD rises before the fifth edge for
# ISO and is high throughout for DOWN.
HINT_CLK = "pulse(0 {vdd} 2n 0.1n 0.1n 1.9n 4n 5)"
HINT_RST_N = "pwl(0 0 1n 0 1.1n {vdd})"
HINT_PD = {"active": "0", "isolated": "pwl(0 0 15n 0 15.1n {vdd})", "standby": "{vdd}"}
HINT_STOP = "22n"
LEAK_SOURCES = ("vvddc_bit1", "vvddc_bit0", "vvdd_bit1", "vvdd_bit0", "vvddp_bit1", "vvddp_bit0", "vwl_high_bit1",
                "vwl_high_bit0", "vvdd_drv", "vvddp_drv", "vselect", "vvdd_clamp", "vvdd_hdr", "vready_n", "vclamp",
                "vclamp_n", "vhdr_n")
SEQ_SOURCES = ("vvdd_seq",)
LOGIC_SOURCES = ("vvdd_ctrl", "vvddp_ctrl", "vvdd_dec", "vvddp_dec", "vready")
# Sources that stand in for the sequencer's outputs while they are high; in the macro the gate
# current of their loads comes from VDD through the sequencer's drivers
SEQ_HIGH = {"active": ("vclamp_n", "vready"), "isolated": ("vready_n", "vclamp"),
            "standby": ("vready_n", "vclamp", "vhdr_n")}
PIN = re.compile(r"(RDE|LBE|WRE|[ADM][0-9]+)$")


def subckt_ports(netlist_text, subckt):
    """Ports of one subcircuit of the netlist, continuation lines joined."""
    found = []
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            found.append(ports)
    if len(found) != 1:
        raise MeasureError(f"the netlist holds {len(found)} subcircuits {subckt}, one needed")
    return found[0]


def instance(name, subckt, ports, nets):
    """One instance line with each port tied to nets(PORT)."""
    return card([f"x{name}"] + [nets(port.upper()) for port in ports] + [subckt])


def card(words):
    """Words of one SPICE card, continued on '+' lines within 100 characters."""
    text, row = [], words[0]
    for word in words[1:]:
        if len(row) + len(word) > 100:
            text.append(row)
            row = "+"
        row += " " + word
    return "\n".join(text + [row])


def control_net(port, mode):
    """The pin buffers' net for port in mode: READY from its own source, other pins low."""
    named = {"VDD": f"vdd_ctrl_{mode}", "VDDP": f"vddp_ctrl_{mode}", "VSS": "0", "READY": f"ready_{mode}"}
    if port in named:
        return named[port]
    return "pin_low" if PIN.match(port) else f"{port.lower()}_{mode}"


def tile_net(port, mode, col):
    """A column control tile's net for port in mode: on the pin buffers' supplies, inputs and
    through lines low, its buffered data and mask its own."""
    if port in ("VDD", "VDDP"):
        return control_net(port, mode)
    if port in ("DB", "MB"):
        return f"tile{col}_{port.lower()}_{mode}"
    if port in ("D", "M", "LBEG", "READY_N", "Q", "VSS"):
        return "0" if port == "VSS" else "pin_low"
    raise MeasureError(f"sitcrl_ctrl_col: port {port} is not known")


def decoder_net(port, mode):
    """The decoder's net for port in mode: address and phases from the pin buffers, selects its own."""
    if port in ("VDD", "VDDP"):
        return f"{port.lower()}_dec_{mode}"
    if port == "VSS":
        return "0"
    if re.match(r"A[0-9]+$", port):
        return f"ab{port[1:]}_{mode}"
    if port in ("RDEG", "WREG"):
        return f"{port.lower()}_{mode}"
    if re.match(r"[RW]SEL_N[0-9]+$", port):
        return f"dec_{port.lower()}_{mode}"
    raise MeasureError(f"sitcrl_rowdec: port {port} is not known")


def sequencers(netlist_text, clk, rst_n, pd):
    """One sequencer for each mode on its own supply; pd maps a mode to its PD source."""
    ports = subckt_ports(netlist_text, "sitcrl_seq")
    text = []
    for mode in MODES:
        nets = {"CLK": clk, "RST_N": rst_n, "PD": f"pd_{mode}", "VDD": f"vdd_seq_{mode}", "VSS": "0"}
        text.append(f"""vvdd_seq_{mode} vdd_seq_{mode} 0 {{vdd}}
vpd_{mode} pd_{mode} 0 {pd[mode]}
{instance(f"seq_{mode}", "sitcrl_seq", ports, lambda port: nets.get(port, f"seq_{port.lower()}_{mode}"))}""")
    return "\n".join(text)


def nodeset_lines(text):
    """.nodeset lines from ngspice's wrnodev lines of the sequencers' own nodes."""
    own = re.compile(r"^\.ic v\((xseq_[a-z]+\.[^#()\s]+|seq_[a-z_]+)\) = (\S+)$", re.I)
    lines = []
    for line in text.splitlines():
        match = own.match(line.strip())
        if match:
            level = float(match.group(2))
            if not math.isfinite(level):
                raise MeasureError(f"sequencer hints: {match.group(1)} is {match.group(2)}")
            lines.append(f".nodeset v({match.group(1)})={level:.6g}")
    if not any(line.startswith(".nodeset v(xseq_") for line in lines):
        raise MeasureError("sequencer hints: no inner node of a sequencer in the hint run")
    return "\n".join(lines)


def sequencer_sweep(corner, netlist_text, hot, cold):
    """The sequencer's leakage in each mode, CLK stopped low, over the temperature sweep.

    Its registers hold either state with CLK stopped, and hints on a few nodes do not survive
    the gmin stepping that its operating point needs. A short transient at the hot end walks
    each sequencer through reset and its CLK edges into its mode, and its last point hints every
    node of the sweep's hot start.
    """
    body = f"""{SUPPLIES}vclk_hint clk_hint 0 {HINT_CLK}
vrst_hint rst_hint 0 {HINT_RST_N}
{sequencers(netlist_text, "clk_hint", "rst_hint", HINT_PD)}"""
    run_deck(corner, "seq_hints", hot, body, f"tran 0.1n {HINT_STOP}\nwrnodev seq_hints.ic")
    hints = nodeset_lines((corner.folder / "seq_hints.ic").read_text())

    pd = {mode: "0" if mode == "active" else "{vdd}" for mode in MODES}
    body = f"""{SUPPLIES}vpin_high pin_high 0 {{vdd}}
{sequencers(netlist_text, "pin_low", "pin_high", pd)}

* every node from the last point of the hint run
{hints}"""
    sources = [f"{kind}_{mode}" for mode in MODES for kind in SEQ_SOURCES]
    probes = [f"v(seq_{pin}_{mode})" for mode in MODES for pin in SEQ_PINS[mode]]
    run_deck(corner, "seq_leak", hot, body, sweep_control(hot, cold, "seq_leak.txt", sources, probes))
    return read_sweep(corner.folder / "seq_leak.txt", falling=True)


def logic_sweep(corner, netlist_text, hot, cold):
    """The pin buffers' and the decoder's leakage in each mode over the temperature sweep.

    Both are gates without state, so their operating point needs no hints. READY is high when
    active, and every other pin low; the pin buffers' address and phases drive the decoder. The
    pin buffers are the control strip's end cell and its 16 column tiles, whose VDDP
    decoupling leaks with them.
    """
    ctrl_ports = subckt_ports(netlist_text, "sitcrl_ctrl")
    tile_ports = subckt_ports(netlist_text, "sitcrl_ctrl_col")
    dec_ports = subckt_ports(netlist_text, "sitcrl_rowdec")
    body = [SUPPLIES]
    for mode in MODES:
        vddp = "0" if mode == "standby" else "{vdd}"
        body.append(f"""* {mode}: VDDP {vddp}
vready_{mode} ready_{mode} 0 {"{vdd}" if mode == "active" else "0"}
vvdd_ctrl_{mode} vdd_ctrl_{mode} 0 {{vdd}}
vvddp_ctrl_{mode} vddp_ctrl_{mode} 0 {vddp}
{instance(f"ctrl_{mode}", "sitcrl_ctrl", ctrl_ports, lambda port: control_net(port, mode))}
{chr(10).join(instance(f"tile{col}_{mode}", "sitcrl_ctrl_col", tile_ports,
                       lambda port, col=col: tile_net(port, mode, col)) for col in range(COLUMNS))}
vvdd_dec_{mode} vdd_dec_{mode} 0 {{vdd}}
vvddp_dec_{mode} vddp_dec_{mode} 0 {vddp}
{instance(f"dec_{mode}", "sitcrl_rowdec", dec_ports, lambda port: decoder_net(port, mode))}
""")
    sources = [f"{kind}_{mode}" for mode in MODES for kind in LOGIC_SOURCES]
    run_deck(corner, "logic_leak", hot, "\n".join(body), sweep_control(hot, cold, "logic_leak.txt", sources, []))
    return read_sweep(corner.folder / "logic_leak.txt", falling=True)


def sweep_control(hot, cold, table, sources, probes):
    """Control lines of a temperature sweep from hot to cold that writes sources and probes."""
    return f"""dc temp {hot:g} {cold:g} -{SWEEP_STEP:g}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {table} {" ".join(f"i({source})" for source in sources)} {" ".join(probes)}"""


def join_sweeps(*sweeps):
    """One table from sweeps over the same temperatures."""
    joined = {}
    for sweep in sweeps:
        try:
            temps = sweep["temp-sweep"]
        except KeyError:
            raise MeasureError("leak: a sweep has no temperature column") from None
        if "temp-sweep" in joined and (len(temps) != len(joined["temp-sweep"])
                                       or numpy.max(numpy.abs(temps - joined["temp-sweep"])) > 1e-6):
            raise MeasureError("leak: the sweeps do not share their temperatures")
        joined.update(sweep)
    return joined


def leakage_sweep(corner, netlist_text):
    """Leakage of a cell in each state, and of each block of the macro, in each power mode.

    One DC sweep of temperature from hot to cold, each point an operating point: a transient
    would still be charging the cells' inner nodes when cold. The cells' state is set by
    .nodeset at the hot start, where the operating point converges at once, and each later
    point starts from the one before; every cell is checked at every point. The sequencer, and
    the pin buffers with the decoder, have sweeps of their own over the same temperatures, as
    the operating points of those blocks need gmin stepping, which drops every hint.
    """
    vdd = corner.vdd
    lines = [SUPPLIES]
    for mode in MODES:
        up = mode != "standby"
        vddp = "{vdd}" if up else "0"
        ready_n = "0" if mode == "active" else "{vdd}"
        clamp = "0" if mode == "active" else "{vdd}"
        clamp_n = "{vdd}" if mode == "active" else "0"

        # The decoder holds every select high while VDDP is up. Each column's closed WWLB and
        # RWLB have their own source, so the gate current of its cells counts with them.
        lines.append(f"""* {mode}: VDDP {vddp}, READY_N {ready_n}, CLAMP {clamp}
vready_n_{mode} ready_n_{mode} 0 {ready_n}
vclamp_{mode} clamp_{mode} 0 {clamp}
vclamp_n_{mode} clamp_n_{mode} 0 {clamp_n}
vhdr_n_{mode} hdr_n_{mode} 0 {"0" if up else "{vdd}"}
vselect_{mode} select_{mode} 0 {vddp}""")
        for x in (1, 0):
            name = f"bit{x}_{mode}"
            pins = dict(PINS_IDLE, ready_n=f"ready_n_{mode}", q=f"q_{name}", vdd=f"vdd_{name}", vddp=f"vddp_{name}")
            probe = {"rbl": f"rbl_{name}", "so": f"so_{name}", "vddc": f"vddc_{name}"}
            lines.append(f"""vvddc_{name} vddc_{name} 0 {{vdd}}
vvdd_{name} vdd_{name} 0 {{vdd}}
vvddp_{name} vddp_{name} 0 {vddp}
vwl_high_{name} wl_high_{name} 0 {{vdd}}
{column(name, pins, probe=probe).replace("wl_high", f"wl_high_{name}")}
{cells_state(name, [x] * ROWS, ".nodeset")}""")
        lines.append(f"""vvdd_drv_{mode} vdd_drv_{mode} 0 {{vdd}}
vvddp_drv_{mode} vddp_drv_{mode} 0 {vddp}
xdrv_{mode} select_{mode} select_{mode} re_{mode} re_n_{mode} we_{mode} we_n_{mode} vdd_drv_{mode} vddp_drv_{mode} 0 sitcrl_wldrv
vvdd_clamp_{mode} vdd_clamp_{mode} 0 {{vdd}}
xclamp_{mode} re_{mode} re_n_{mode} we_{mode} we_n_{mode} clamp_{mode} clamp_n_{mode} wwl_{mode} wwlb_{mode}
+ rwl_{mode} rwlb_{mode} vdd_clamp_{mode} 0 sitcrl_wlclamp
vvdd_hdr_{mode} vdd_hdr_{mode} 0 {{vdd}}
xhdr_{mode} hdr_n_{mode} vdd_hdr_{mode} vddp_hdr_{mode} 0 sitcrl_header
""")
    sources = [f"{kind}_{mode}" for mode in MODES for kind in LEAK_SOURCES]
    probes = [f"v(xbit{x}_{mode}.xcell{row}_x)" for mode in MODES for x in (1, 0) for row in range(ROWS)]
    hot, cold = max(corner.temps), min(corner.temps)
    run_deck(corner, "leak", hot, "\n".join(lines), sweep_control(hot, cold, "leak.txt", sources, probes))
    sweep = join_sweeps(read_sweep(corner.folder / "leak.txt", falling=True),
                        sequencer_sweep(corner, netlist_text, hot, cold),
                        logic_sweep(corner, netlist_text, hot, cold))
    return leak_figures(sweep, vdd, leakage_grid(corner.temps))


def leak_probes():
    """Every cell's X and the sequencer's pins in each mode, as the leakage sweep writes them."""
    cells = [f"v(xbit{x}_{mode}.xcell{row}_x)" for mode in MODES for x in (1, 0) for row in range(ROWS)]
    return cells + [f"v(seq_{pin}_{mode})" for mode in MODES for pin in SEQ_PINS[mode]]


def leak_figures(sweep, vdd, grid):
    """Leakage figures in nA on the grid of temperatures, and the law's worst error in percent.

    The law's error is that of the standby total with X = 1 in every cell, between the grid's
    temperatures, against the sweep.
    """
    try:
        temps = sweep["temp-sweep"]
        for probe in leak_probes():
            if probe.startswith("v(xbit"):
                level = 1 if probe.startswith("v(xbit1") else 0
                what = "cell"
            else:
                pin, mode = probe[6:-1].rsplit("_", 1)
                level = SEQ_PINS[mode][pin]
                what = "sequencer pin"
            worst = numpy.max(numpy.abs(sweep[probe] - level * vdd))
            if worst > 0.1 * vdd:
                raise MeasureError(f"leak: {what} {probe} strays {worst:.3g} V from its level in the sweep")

        # A source's branch current flows into its positive node, so a drawn current is -i.
        # VDDP counts while the header is on; in standby what reaches VDDP comes from VDD and
        # counts there. A source that holds an input high stands in for the block that drives
        # it from VDD, and the gate current it draws counts with the block it feeds (each source
        # of READY_N feeds two columns); one that holds an input low only sinks current drawn
        # elsewhere.
        def drawn(source, mode):
            return -sweep[f"i({source}_{mode})"] * 1e9

        def high(source, mode):
            return drawn(source, mode) if source in SEQ_HIGH[mode] else 0.0

        curves = {}
        for mode in MODES:
            up = 1.0 if mode != "standby" else 0.0
            for x in (1, 0):
                curves[f"leak_cell_x{x}_{mode}_na"] = (drawn(f"vvddc_bit{x}", mode)
                                                       + drawn(f"vwl_high_bit{x}", mode)) / ROWS
            curves[f"leak_colper_{mode}_na"] = (sum(
                drawn(f"vvdd_bit{x}", mode) + up * drawn(f"vvddp_bit{x}", mode) for x in (1, 0))
                + high("vready_n", mode)) / 2
            curves[f"leak_wldrv_{mode}_na"] = (drawn("vvdd_drv", mode)
                                               + up * (drawn("vvddp_drv", mode) + drawn("vselect", mode)))
            curves[f"leak_wlclamp_{mode}_na"] = (drawn("vvdd_clamp", mode) + high("vclamp", mode)
                                                 + high("vclamp_n", mode))
            curves[f"leak_header_{mode}_na"] = drawn("vvdd_hdr", mode) + high("vhdr_n", mode)
            curves[f"leak_seq_{mode}_na"] = drawn("vvdd_seq", mode)
            curves[f"leak_ctrl_{mode}_na"] = (drawn("vvdd_ctrl", mode) + up * drawn("vvddp_ctrl", mode)
                                              + high("vready", mode))
            curves[f"leak_rowdec_{mode}_na"] = drawn("vvdd_dec", mode) + up * drawn("vvddp_dec", mode)
    except KeyError as error:
        raise MeasureError(f"leak: no vector {error}") from None
    for name, curve in curves.items():
        if not (curve > 0).all():
            raise MeasureError(f"leak: {name} is not above 0 over the sweep")

    # each figure on the grid, and the law's worst error on the standby total
    figures = {temp: {name: model_fit.log_interp(temps, curve, temp) for name, curve in curves.items()}
               for temp in grid}
    fitted = [macro_leak_na(figures[temp], "standby") for temp in grid]
    law = numpy.array([model_fit.temperature_law(grid, fitted, temp, exponential=True) for temp in temps])
    law_error = float(numpy.max(numpy.abs(law / macro_leak_na(curves, "standby") - 1.0))) * 100.0
    return figures, law_error


def leakage_grid(temps):
    """Temperatures at which the leakage law is fitted: every LEAK_STEP and those of temps."""
    steps = numpy.arange(FIT_TEMPS[0], FIT_TEMPS[-1] + LEAK_STEP / 2, LEAK_STEP)
    return sorted({float(temp) for temp in steps if min(temps) <= temp <= max(temps)} | set(temps))


def macro_leak_na(figures, mode):
    """Leakage of the macro in one mode with X = 1 in every cell, from per-block figures."""
    return (ROWS * COLUMNS * figures[f"leak_cell_x1_{mode}_na"]
            + COLUMNS * figures[f"leak_colper_{mode}_na"]
            + ROWS * figures[f"leak_wldrv_{mode}_na"]
            + ROWS * figures[f"leak_wlclamp_{mode}_na"]
            + figures[f"leak_header_{mode}_na"]
            + figures[f"leak_seq_{mode}_na"]
            + figures[f"leak_ctrl_{mode}_na"]
            + figures[f"leak_rowdec_{mode}_na"])


def write_runs(corner, c_vddp_col_ff, netlist_text):
    """VDDP ramp as the header turns on, word-line delay, and write time, on the column."""
    load = (COLUMNS - 1) * c_vddp_col_ff
    tile_ports = subckt_ports(netlist_text, "sitcrl_ctrl_col")
    tile_nets = {"VDD": "vdd", "VDDP": "vddp", "VSS": "0"}
    tiles = "\n".join(instance(f"tile{col}", "sitcrl_ctrl_col", tile_ports,
                               lambda port, col=col: tile_nets.get(port, f"tile_{port.lower()}{col}"
                                                                   if port in ("DB", "MB") else "tie_low"))
                      for col in range(COLUMNS))
    if not LINE_LOADS.is_file():
        raise MeasureError(f"{LINE_LOADS}: no such file (make all writes it from the extracted column)")
    body = SUPPLIES + f"""* The header turns on at 2 ns. VDDP carries the 16 column control tiles with their decoupling,
* this column, 16 word-line drivers and the other 15 columns' VDDP capacitance ({load:.1f} fF,
* from the AC run); the decoder, the end cell of the control strip and the strap's resistance
* are left out.
vs_hdr s_hdr 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
xdrv_hdr hdr_n s_hdr vbench 0 sg13g2_buf_1
xhdr hdr_n vdd vddp 0 sitcrl_header
cvddp_columns vddp 0 {load:.4g}f
{tiles}

* row 15 selected: read at 30 ns, write X = 0 at 44 ns and X = 1 at 60 ns
vs_rsel s_rsel 0 pwl(0 {{vdd}} 30n {{vdd}} 30.1n 0 38n 0 38.1n {{vdd}})
vs_wsel s_wsel 0 pwl(0 {{vdd}} 44n {{vdd}} 44.1n 0 50n 0 50.1n {{vdd}} 60n {{vdd}} 60.1n 0 66n 0 66.1n {{vdd}})
vs_d s_d 0 pwl(0 0 40n 0 40.1n {{vdd}} 56n {{vdd}} 56.1n 0)
xdrv_rsel rsel_n s_rsel vbench 0 sg13g2_buf_1
xdrv_wsel wsel_n s_wsel vbench 0 sg13g2_buf_1
xdrv_d d s_d vbench 0 sg13g2_buf_1
xtie_clamp clamp 0 vbench 0 sg13g2_buf_1
xtie_clamp_n clamp_n vbench vbench 0 sg13g2_buf_1
xtie_pin_low tie_low 0 vbench 0 sg13g2_buf_1
xtie_idle idle vbench vbench 0 sg13g2_buf_1
xwldrv15 rsel_n wsel_n re re_n we we_n vdd vddp 0 sitcrl_wldrv
xwlclamp15 re re_n we we_n clamp clamp_n wwl15 wwlb15 rwl15 rwlb15 vdd 0 sitcrl_wlclamp
{chr(10).join(f"xwldrv{row} idle idle re{row} re_n{row} we{row} we_n{row} vdd vddp 0 sitcrl_wldrv" for row in range(ROWS - 1))}

* row 15's lines carry the other 15 columns' wire and gates, from the extracted column
.include {LINE_LOADS}
cwwl15 wwl15 0 {{c_wwl_line}}
cwwlb15 wwlb15 0 {{c_wwlb_line}}
crwl15 rwl15 0 {{c_rwl_line}}
crwlb15 rwlb15 0 {{c_rwlb_line}}
{column("col", dict(PINS_IDLE, d="d", m="tie_low", lbe="tie_low", ready_n="tie_low", q="q", vddp="vddp"), {15: {"wwl": "wwl15", "wwlb": "wwlb15", "rwl": "rwl15", "rwlb": "rwlb15"}})}
xload_q load_q q vbench 0 sg13g2_buf_1
cload_q q 0 10f
{cells_state("col", [row % 2 for row in range(ROWS)])}
"""
    control = """tran 0.05n 72n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata write.txt v(hdr_n) v(vddp) v(rsel_n) v(rwl15) v(wwl15) v(xcol.xcell15_x)"""
    run_deck(corner, "write", corner.temp, body, control)
    return write_figures(read_table(corner.folder / "write.txt"), corner.vdd)


def write_figures(waves, vdd):
    """VDDP ramp (HDR_N 50% to VDDP 95%), word-line delay (RSEL_N 50% to RWL 50%) and write time
    (WWL 50% to X within 10% of its new level, the slower of the two writes), in ns."""
    half = vdd / 2
    try:
        t, x = waves["time"], waves["v(xcol.xcell15_x)"]
        ramp = model_fit.edge_delay(t, waves["v(hdr_n)"], half, waves["v(vddp)"], 0.95 * vdd, "rise", 1e-9, 29e-9)
        wordline = model_fit.edge_delay(t, waves["v(rsel_n)"], half, waves["v(rwl15)"], half, "rise", 29e-9, 38e-9)
        write_zero = model_fit.settle_time(t, waves["v(wwl15)"], half, x, vdd, 0.0, 43e-9, 50e-9)
        write_one = model_fit.settle_time(t, waves["v(wwl15)"], half, x, 0.0, vdd, 59e-9, 66e-9)
    except KeyError as error:
        raise MeasureError(f"write: no vector {error}") from None
    return {"t_vddp_ramp_ns": ramp * 1e9, "t_wl_ns": wordline * 1e9,
            "t_write_ns": max(write_zero, write_one) * 1e9}


def column_access(corner, temp, name="column"):
    """Read access of the extracted column, RWL 50% to Q 50%, both polarities."""
    vdd = corner.vdd
    rows = {15: {"rwl": "rwl15", "rwlb": "rwlb15"}, 14: {"rwl": "rwl14", "rwlb": "rwlb14"}}
    pins = {"d": "tie_low", "m": "tie_low", "lbe": "tie_low", "ready_n": "tie_low", "q": "q",
            "vdd": "vdd", "vddp": "vddp", "vss": "0"}
    if not LINE_LOADS.is_file():
        raise MeasureError(f"{LINE_LOADS}: no such file (make all writes it from the extracted column)")
    body = SUPPLIES + f"""vvddp vddp 0 {{vdd}}

* read word lines of rows 15 and 14 through kit buffers, loaded as in the macro: the other 15
* columns' wire and gates on each line, from the extracted column
.include {LINE_LOADS}
vs_rwl15 s_rwl15 0 pwl(0 0 2n 0 2.1n {{vdd}} 8n {{vdd}} 8.1n 0)
vs_rwlb15 s_rwlb15 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0 8n 0 8.1n {{vdd}})
vs_rwl14 s_rwl14 0 pwl(0 0 12n 0 12.1n {{vdd}} 18n {{vdd}} 18.1n 0)
vs_rwlb14 s_rwlb14 0 pwl(0 {{vdd}} 12n {{vdd}} 12.1n 0 18n 0 18.1n {{vdd}})
xdrv_rwl15 rwl15 s_rwl15 vbench 0 sg13g2_buf_1
xdrv_rwlb15 rwlb15 s_rwlb15 vbench 0 sg13g2_buf_1
xdrv_rwl14 rwl14 s_rwl14 vbench 0 sg13g2_buf_1
xdrv_rwlb14 rwlb14 s_rwlb14 vbench 0 sg13g2_buf_1
crwl15 rwl15 0 {{c_rwl_line}}
crwlb15 rwlb15 0 {{c_rwlb_line}}
crwl14 rwl14 0 {{c_rwl_line}}
crwlb14 rwlb14 0 {{c_rwlb_line}}

* closed word lines and periphery pins held by kit buffers: no write, the macro is up
xtie_low tie_low 0 vbench 0 sg13g2_buf_1
xtie_high tie_high vbench vbench 0 sg13g2_buf_1
{column("col", pins, rows).replace("wl_low", "tie_low").replace("wl_high", "tie_high")}
xload_q load_q q vbench 0 sg13g2_buf_1
cload_q q 0 10f

* Row 15 holds X = 1 and row 14 X = 0, the rest alternate. RBL starts at 0 as the keeper holds
* it after a read of X = 0.
{cells_state("col", [row % 2 for row in range(ROWS)])}
.ic v(xcol.rbl)=0 v(xcol.xper_so)={{vdd}}
"""
    control = f"""tran 0.2n 22n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.txt v(rwl15) v(rwl14) v(q) v(xcol.xcell15_x) v(xcol.xcell14_x)"""
    run_deck(corner, name, temp, body, control)
    return column_figures(read_table(corner.folder / f"{name}.txt"), vdd, COLUMN_READS)


def column_figures(waves, vdd, reads):
    """Read access, RWL 50% to Q 50%, in ns: reads holds the times after which row 15 (X = 1,
    Q falls) and row 14 (X = 0, Q rises) open."""
    half = vdd / 2
    try:
        if waves["v(xcol.xcell15_x)"][-1] < 0.8 * vdd or waves["v(xcol.xcell14_x)"][-1] > 0.2 * vdd:
            raise MeasureError("column: a read changed a stored bit")
        t, q = waves["time"], waves["v(q)"]
        fall = model_fit.edge_delay(t, waves["v(rwl15)"], half, q, half, "fall", reads[0], reads[1])
        rise = model_fit.edge_delay(t, waves["v(rwl14)"], half, q, half, "rise", reads[1], t[-1])
    except KeyError as error:
        raise MeasureError(f"column: no vector {error}") from None
    return {"column_access_fall_ns": fall * 1e9, "column_access_rise_ns": rise * 1e9}


def keeper_ratio(figures):
    """Keeper current over the cell's read current, the worse of the two directions."""
    ratios = []
    for direction in ("up", "down"):
        read, keep = figures[f"i_read_{direction}_ua"], figures[f"i_keep_{direction}_ua"]
        if not read > 0:
            raise MeasureError(f"read current {direction} is {read:.4g} uA, not above 0")
        ratios.append(keep / read)
    return max(ratios)


# --- the model ----------------------------------------------------------------------

def run_model(corner, params_path, temp, name="model"):
    """Compile the model and its bench with Icarus, run the bench, and return its figures."""
    binary = corner.folder / "tb_sitcrl.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    print(f"running the model in Icarus at {temp:g} C", flush=True)
    commands = (["iverilog", "-g2012", "-o", str(binary)] + sources,
                ["vvp", "-n", str(binary), f"+params={params_path}", f"+temp={temp:g}", f"+vdd={corner.vdd:g}"])
    for command in commands:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (corner.folder / f"{name}_{Path(command[0]).name}.log").write_text(result.stdout)
        if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout):
            raise MeasureError(f"{command[0]} failed:\n{result.stdout}")
    figures = model_fit.parse_figures(result.stdout, ("model_access_ns", "model_access_rise_ns",
                                                      "model_access_fall_ns", "model_failures"))
    if figures["model_failures"] != 0:
        raise MeasureError(f"the model bench counts {figures['model_failures']:g} failures:\n{result.stdout}")
    return figures


def fit(corner):
    """Every block run at the fitted temperatures, and the corner's own transients."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist.read_text()
    (corner.folder / "probe.spice").write_text(probe_subckt(netlist))
    params = {"vdd_v": corner.vdd, "corner_temp_c": corner.temp, "temp_count": len(corner.temps),
              "c_rbl_wire_ff": model_fit.net_capacitance(netlist, "sitcrl_col", "rbl") * 1e15}
    by_temp = {}
    for index, temp in enumerate(corner.temps):
        tag = f"t{index}"
        figures, curves = dc_runs(corner, temp, tag)
        figures.update(ac_runs(corner, temp, tag, figures["v_trip_v"], vddp_load=temp == corner.temp))
        figures.update(sense_runs(corner, temp, tag, figures["v_trip_v"], figures, curves))
        by_temp[temp] = figures
        params[f"temp_c_{tag}"] = temp
        params.update({f"{name}_{tag}": value for name, value in figures.items() if name != "c_vddp_col_ff"})
    leakage, law_error = leakage_sweep(corner, netlist)
    params["leak_temp_count"] = len(leakage)
    for index, temp in enumerate(sorted(leakage)):
        tag = f"l{index}"
        params[f"temp_c_{tag}"] = temp
        params.update({f"{name}_{tag}": value for name, value in leakage[temp].items()})
    own = by_temp[corner.temp]
    params.update(write_runs(corner, own["c_vddp_col_ff"], netlist))
    return params, own, {"standby_law_error_pct": law_error}


def compare(corner):
    """Fit, run the model and the extracted column, and return the bench's figures."""
    params, own, checks = fit(corner)
    params_path = corner.folder / "model_params.txt"
    model_fit.write_params(
        params_path,
        f"Generated by python3 -m sitcrl_sim.model_access (bench model_access, copied here by make "
        f"model-params) at corner {corner.name}, {corner.process}, {corner.vdd:g} V, from the extracted "
        "column, the schematics of the other blocks and the sequencer's kit-cell netlist. Do not edit.",
        params)
    model = run_model(corner, params_path, corner.temp)
    measured = column_access(corner, corner.temp)

    # the temperature law between fitted points, against the column there
    law_model = run_model(corner, params_path, LAW_CHECK_TEMP, "law")
    law_column = measure.worst(column_access(corner, LAW_CHECK_TEMP, "column_law"))[1]

    # the model against the extracted column, each at its slower polarity
    column_worst = measure.worst(measured)[1]
    return {
        "model_access_ns": model["model_access_ns"],
        "column_access_ns": column_worst,
        "access_error_pct": model_fit.error_pct(model["model_access_ns"], column_worst),
        "access_fall_error_pct": model_fit.error_pct(model["model_access_fall_ns"], measured["column_access_fall_ns"]),
        "access_rise_error_pct": model_fit.error_pct(model["model_access_rise_ns"], measured["column_access_rise_ns"]),
        "model_access_fall_ns": model["model_access_fall_ns"],
        "model_access_rise_ns": model["model_access_rise_ns"],
        **measured,
        "keeper_ratio": keeper_ratio(own),
        **own,
        "c_rbl_wire_ff": params["c_rbl_wire_ff"],
        "t_wl_ns": params["t_wl_ns"],
        "t_write_ns": params["t_write_ns"],
        "t_vddp_ramp_ns": params["t_vddp_ramp_ns"],
        **{name: value for name, value in model.items() if name.startswith("model_leak_")},
        **checks,
        "law_temp_c": LAW_CHECK_TEMP,
        "law_model_access_ns": law_model["model_access_ns"],
        "law_column_access_ns": law_column,
        "access_law_error_pct": model_fit.error_pct(law_model["model_access_ns"], law_column),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m sitcrl_sim.model_access (environment as signoff sets it)", file=sys.stderr)
        return 2
    try:
        corner = Corner()
        figures = compare(corner)
    except (MeasureError, ValueError, KeyError, OSError) as error:
        print(f"model_access: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {corner.cpu_seconds:.4g}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
