"""Model fit measurement tests."""

import math
from pathlib import Path

import numpy
import pytest

from sitcrl_sim import model_access, model_fit
from sitcrl_sim.column_post import read_sweep
from sitcrl_sim.measure import MeasureError
from sitcrl_sim.waves import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
TRIP = 3.6 / 7
OMEGA = 2 * math.pi * 1e7


def waves(name):
    return read_wrdata(CASES / name)


# swing average and capacitance

def test_swing_average_of_a_ramp():
    v = numpy.linspace(0.0, VDD, 121)
    assert model_fit.swing_average(v, 2.0 * v, 0.0, 0.5) == pytest.approx(0.5, abs=1e-12)


def test_swing_average_takes_either_order_of_its_ends():
    v = numpy.linspace(0.0, VDD, 121)
    values = 1.0 + v ** 2
    assert model_fit.swing_average(v, values, VDD, TRIP) == model_fit.swing_average(v, values, TRIP, VDD)


@pytest.mark.parametrize("start, stop", [(-0.1, 0.5), (0.5, 1.3), (0.4, 0.4)])
def test_swing_average_refuses_a_swing_outside_the_sweep(start, stop):
    v = numpy.linspace(0.0, VDD, 13)
    with pytest.raises(MeasureError):
        model_fit.swing_average(v, numpy.ones(13), start, stop)


def test_swing_average_refuses_a_sweep_that_turns_back():
    v = numpy.array([0.0, 0.2, 0.1, 0.4])
    with pytest.raises(MeasureError):
        model_fit.swing_average(v, numpy.ones(4), 0.0, 0.3)


def test_swing_average_refuses_nan():
    v = numpy.linspace(0.0, VDD, 13)
    values = numpy.ones(13)
    values[3] = numpy.nan
    with pytest.raises(MeasureError):
        model_fit.swing_average(v, values, 0.0, 0.5)


def test_swing_capacitance_of_a_capacitor():
    bias = numpy.linspace(0.0, 0.5, 6)
    current = -OMEGA * 30e-15 * numpy.ones(6)
    assert model_fit.swing_capacitance(bias, current, 1e7, 0.0, 0.5) == pytest.approx(30e-15, rel=1e-9)


def test_swing_capacitance_refuses_the_wrong_sign():
    bias = numpy.linspace(0.0, 0.5, 6)
    with pytest.raises(MeasureError):
        model_fit.swing_capacitance(bias, OMEGA * 30e-15 * numpy.ones(6), 1e7, 0.0, 0.5)


# parsers

def test_parse_figures_reads_names_and_values():
    text = "tb: start\nmodel_access_ns = 1.5\n  model_failures = 0\nnot a figure\n"
    assert model_fit.parse_figures(text, ("model_access_ns",)) == {"model_access_ns": 1.5, "model_failures": 0.0}


@pytest.mark.parametrize("text", ["model_access_ns = fast\n", "model_access_ns = nan\n", "model_failures = 0\n"])
def test_parse_figures_refuses_a_garbled_or_missing_figure(text):
    with pytest.raises(MeasureError):
        model_fit.parse_figures(text, ("model_access_ns",))


def test_parse_prints_reads_each_name_once():
    text = "i(vvdd) = -1.5e-09\nv(x.a) = 1.2\nNote: done\n"
    assert model_fit.parse_prints(text, ["i(vvdd)", "v(x.a)"]) == {"i(vvdd)": -1.5e-9, "v(x.a)": 1.2}


@pytest.mark.parametrize("text", ["i(vvdd) = -1.5e-09\ni(vvdd) = -1.5e-09\n", "i(vvdd) = x1\n", "Note: done\n"])
def test_parse_prints_refuses_twice_garbled_or_missing(text):
    with pytest.raises(MeasureError):
        model_fit.parse_prints(text, ["i(vvdd)"])


@pytest.mark.parametrize("token, value", [("15f", 15e-15), ("1.5e-17", 1.5e-17), ("0.26p", 0.26e-12),
                                          ("2meg", 2e6), ("3", 3.0)])
def test_spice_number(token, value):
    assert model_fit.spice_number(token) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("token", ["abc", "3x", "1.2.3f"])
def test_spice_number_refuses_garbled_tokens(token):
    with pytest.raises(MeasureError):
        model_fit.spice_number(token)


def test_net_capacitance_sums_the_net_alone():
    text = (CASES / "model_column_flat.spice").read_text()
    assert model_fit.net_capacitance(text, "sitcrl_col", "rbl") == pytest.approx(14.5e-15, rel=1e-12)
    assert model_fit.net_capacitance(text, "sitcrl_col", "WBL") == pytest.approx(7e-15, rel=1e-12)


@pytest.mark.parametrize("subckt, net", [("sitcrl_colper", "rbl"), ("sitcrl_col", "q")])
def test_net_capacitance_refuses_a_missing_subcircuit_or_net(subckt, net):
    text = (CASES / "model_column_flat.spice").read_text()
    with pytest.raises(MeasureError):
        model_fit.net_capacitance(text, subckt, net)


def test_net_capacitance_refuses_a_cut_netlist():
    text = (CASES / "model_column_flat.spice").read_text().replace(".ends sitcrl_col", "")
    with pytest.raises(MeasureError):
        model_fit.net_capacitance(text, "sitcrl_col", "rbl")


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, "generated for a test", {"vdd_v": 1.2, "t_wl_ns": 0.25})
    assert path.read_text().splitlines()[0] == "# generated for a test"
    assert model_fit.read_params(path) == {"vdd_v": 1.2, "t_wl_ns": 0.25}


@pytest.mark.parametrize("params", [{"Bad-Name": 1.0}, {"t_wl_ns": float("nan")}])
def test_write_params_refuses_a_bad_name_or_value(tmp_path, params):
    with pytest.raises(MeasureError):
        model_fit.write_params(tmp_path / "params.txt", "test", params)


def test_read_params_refuses_a_garbled_line():
    with pytest.raises(MeasureError):
        model_fit.read_params(CASES / "model_params_garbled.txt")


# edges

def test_edge_delay_of_a_known_wave():
    figures = model_access.sense_figures(waves("model_sense.txt"), VDD, 0.5, (1e-9, 9e-9))
    assert figures["t_sense_up_ns"] == pytest.approx(2.2 - 11 / 6, abs=1e-6)
    assert figures["t_out_up_ns"] == pytest.approx(0.2, abs=1e-6)
    assert figures["t_sense_down_ns"] == pytest.approx(9.9 - 9 - 7 / 12, abs=1e-6)
    assert figures["t_out_down_ns"] == pytest.approx(0.3, abs=1e-6)


def test_edge_delay_refuses_a_swapped_output():
    with pytest.raises(MeasureError):
        model_access.sense_figures(waves("model_sense_swapped.txt"), VDD, 0.5, (1e-9, 9e-9))


def test_edge_delay_refuses_a_trigger_outside_its_window():
    t = numpy.linspace(0.0, 10e-9, 101)
    trig = numpy.where(t > 6e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        model_fit.edge_delay(t, trig, 0.6, trig, 0.6, "rise", 1e-9, 5e-9)


def test_settle_time_and_ramp_of_the_write_run():
    figures = model_access.write_figures(waves("model_write.txt"), VDD)
    assert figures["t_vddp_ramp_ns"] == pytest.approx(3.95, abs=1e-6)
    assert figures["t_wl_ns"] == pytest.approx(0.3, abs=1e-6)
    assert figures["t_write_ns"] == pytest.approx(0.54, abs=1e-6)


def test_settle_time_refuses_a_node_still_moving():
    t = numpy.linspace(0.0, 10e-9, 101)
    trig = numpy.where(t > 1e-9, VDD, 0.0)
    x = numpy.interp(t, [0, 1e-9, 20e-9], [0, 0, VDD])
    with pytest.raises(MeasureError):
        model_fit.settle_time(t, trig, 0.6, x, 0.0, VDD, 0.5e-9, 9e-9)


@pytest.mark.parametrize("case, fall, rise", [("model_column_fall_worse.txt", 1.5, 1.2),
                                              ("model_column_rise_worse.txt", 1.5, 2.0)])
def test_column_access_of_both_polarities(case, fall, rise):
    figures = model_access.column_figures(waves(case), VDD, (1.5e-9, 11.5e-9))
    assert figures["column_access_fall_ns"] == pytest.approx(fall, abs=1e-6)
    assert figures["column_access_rise_ns"] == pytest.approx(rise, abs=1e-6)


def test_column_access_refuses_a_missing_vector():
    table = waves("model_sense.txt")
    with pytest.raises(MeasureError):
        model_access.column_figures(table, VDD, (1.5e-9, 11.5e-9))


# DC and AC fits

def test_dc_figures_of_known_currents():
    figures, curves = model_access.dc_figures(read_sweep(CASES / "model_dc.txt"), VDD)
    assert figures["v_trip_v"] == pytest.approx(TRIP, abs=1e-9)
    # net currents 16 + 8 V uA rising and 44 - 8 V uA falling: harmonic means over each swing
    assert figures["i_net_up_ua"] == pytest.approx(TRIP * 8.0 / math.log((16.0 + 8.0 * TRIP) / 16.0), rel=1e-4)
    assert figures["i_net_down_ua"] == pytest.approx(
        (VDD - TRIP) * 8.0 / math.log((44.0 - 8.0 * TRIP) / (44.0 - 8.0 * VDD)), rel=1e-4)
    assert figures["i_trip_up_ua"] == pytest.approx(16.0 + 8.0 * TRIP, rel=1e-3)
    assert figures["i_trip_down_ua"] == pytest.approx(44.0 - 8.0 * TRIP, rel=1e-3)
    assert curves["v"][-1] == pytest.approx(VDD)
    assert figures["i_read_up_ua"] == pytest.approx(20.0, rel=1e-9)
    assert figures["i_keep_up_ua"] == pytest.approx(4.0 - 4.0 * TRIP, rel=1e-9)
    assert figures["i_read_down_ua"] == pytest.approx(40.0, rel=1e-9)
    assert figures["i_keep_down_ua"] == pytest.approx(4.0 * (TRIP + VDD) - 4.0, rel=1e-9)


@pytest.mark.parametrize("case", ["model_dc_lost_bit.txt", "model_dc_keeper_wins.txt"])
def test_dc_figures_refuse_a_lost_bit_or_a_keeper_that_wins(case):
    with pytest.raises(MeasureError):
        model_access.dc_figures(read_sweep(CASES / case), VDD)


def test_ac_figures_of_known_capacitances():
    figures = model_access.ac_figures((CASES / "model_ac.log").read_text(), True)
    assert figures["c_rbl_up_ff"] == pytest.approx(32.0, rel=1e-6)
    assert figures["c_rbl_down_ff"] == pytest.approx(28.0, rel=1e-6)
    assert figures["c_miller_ff"] == pytest.approx(2.0, rel=1e-6)
    assert figures["c_vddp_col_ff"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("case", ["model_ac_garbled.log", "model_ac_no_vddp.log"])
def test_ac_figures_refuse_a_garbled_or_missing_line(case):
    with pytest.raises(MeasureError):
        model_access.ac_figures((CASES / case).read_text(), True)


@pytest.mark.parametrize("up, down", [((4.0, 20.0), (2.0, 40.0)), ((1.0, 20.0), (8.0, 40.0))])
def test_keeper_ratio_takes_the_worse_direction(up, down):
    figures = {"i_keep_up_ua": up[0], "i_read_up_ua": up[1], "i_keep_down_ua": down[0], "i_read_down_ua": down[1]}
    assert model_access.keeper_ratio(figures) == pytest.approx(max(up[0] / up[1], down[0] / down[1]))


def test_keeper_ratio_refuses_a_cell_without_current():
    with pytest.raises(MeasureError):
        model_access.keeper_ratio({"i_keep_up_ua": 1, "i_read_up_ua": 0, "i_keep_down_ua": 1, "i_read_down_ua": 4})


# leakage and its temperature law

def test_temperature_law_exponential_and_linear():
    assert model_fit.temperature_law([0, 50, 100], [1.0, 4.0, 8.0], 25, exponential=True) == pytest.approx(2.0)
    assert model_fit.temperature_law([0, 50, 100], [1.0, 4.0, 8.0], 25, exponential=False) == pytest.approx(2.5)
    assert model_fit.temperature_law([0, 50, 100], [1.0, 4.0, 8.0], 75, exponential=True) == pytest.approx(32 ** 0.5)
    assert model_fit.temperature_law([0, 50, 100], [1.0, 4.0, 8.0], 100, exponential=True) == pytest.approx(8.0)


@pytest.mark.parametrize("values, temp", [([1.0, 4.0, 8.0], 101), ([1.0, 0.0, 8.0], 25)])
def test_temperature_law_refuses_outside_or_not_positive(values, temp):
    with pytest.raises(MeasureError):
        model_fit.temperature_law([0, 50, 100], values, temp, exponential=True)


def test_log_interp_of_an_exponential():
    temps = numpy.arange(-40.0, 126.0, 5.0)
    assert model_fit.log_interp(temps, numpy.exp(temps / 30.0), 27.0) == pytest.approx(math.exp(0.9), rel=1e-12)


def test_leak_figures_of_known_exponentials():
    sweep = read_sweep(CASES / "model_leak.txt", falling=True)
    figures, law_error = model_access.leak_figures(sweep, VDD, [-40.0, 27.0, 125.0])
    growth = math.exp((27.0 - 25.0) / 30.0)
    at_27 = figures[27.0]

    # a cell with the gate current of its closed WWLB and RWLB
    assert at_27["leak_cell_x1_standby_na"] == pytest.approx((3 * 1.6e-3 + 0.4e-3) * growth, rel=1e-6)
    assert at_27["leak_cell_x0_active_na"] == pytest.approx((1.2e-3 + 0.2e-3) * growth, rel=1e-6)
    # a column's periphery, with half of the READY_N source's current while READY_N is high
    assert at_27["leak_colper_active_na"] == pytest.approx(0.3 * growth, rel=1e-6)
    assert at_27["leak_colper_standby_na"] == pytest.approx(0.205 * growth, rel=1e-6)

    # VDDP and the selects count while VDDP is up, VDD alone in standby
    assert at_27["leak_wldrv_isolated_na"] == pytest.approx(0.22 * growth, rel=1e-6)
    assert at_27["leak_wldrv_standby_na"] == pytest.approx(0.15 * growth, rel=1e-6)
    assert at_27["leak_ctrl_isolated_na"] == pytest.approx(0.45 * growth, rel=1e-6)
    assert at_27["leak_ctrl_standby_na"] == pytest.approx(0.05 * growth, rel=1e-6)
    assert at_27["leak_rowdec_active_na"] == pytest.approx(0.63 * growth, rel=1e-6)
    assert at_27["leak_rowdec_standby_na"] == pytest.approx(0.03 * growth, rel=1e-6)

    # the gate current of the sequencer's outputs that are high counts with their loads: CLAMP_N
    # and READY when active, READY_N and CLAMP when isolated, and HDR_N too in standby
    assert at_27["leak_wlclamp_active_na"] == pytest.approx(0.14 * growth, rel=1e-6)
    assert at_27["leak_wlclamp_isolated_na"] == pytest.approx(0.12 * growth, rel=1e-6)
    assert at_27["leak_header_isolated_na"] == pytest.approx(2.0 * growth, rel=1e-6)
    assert at_27["leak_header_standby_na"] == pytest.approx(2.08 * growth, rel=1e-6)
    assert at_27["leak_ctrl_active_na"] == pytest.approx(0.61 * growth, rel=1e-6)
    assert at_27["leak_seq_standby_na"] == pytest.approx(1.0 * growth, rel=1e-6)
    assert model_access.macro_leak_na(at_27, "standby") == pytest.approx(
        (256 * 5.2e-3 + 16 * 0.205 + 16 * 0.15 + 16 * 0.12 + 2.08 + 1.0 + 0.05 + 0.03) * growth, rel=1e-6)
    assert law_error < 1e-6


def test_leak_law_error_of_a_floor():
    sweep = read_sweep(CASES / "model_leak_floor.txt", falling=True)
    _, coarse = model_access.leak_figures(sweep, VDD, [-40.0, 27.0, 125.0])
    _, fine = model_access.leak_figures(sweep, VDD, model_access.leakage_grid((-40.0, 27.0, 125.0)))
    assert coarse > 5.0
    assert fine < coarse / 4


def test_leak_figures_refuse_a_cell_that_strays():
    with pytest.raises(MeasureError):
        model_access.leak_figures(read_sweep(CASES / "model_leak_stray.txt", falling=True), VDD, [-40.0, 125.0])


def test_leak_figures_refuse_a_sequencer_out_of_its_state():
    with pytest.raises(MeasureError):
        model_access.leak_figures(read_sweep(CASES / "model_leak_seq_awake.txt", falling=True), VDD, [-40.0, 125.0])


def test_join_sweeps_of_one_grid():
    temps = numpy.array([-40.0, 27.0, 125.0])
    joined = model_access.join_sweeps({"temp-sweep": temps, "i(a)": temps * 2},
                                      {"temp-sweep": temps.copy(), "i(b)": temps * 3})
    assert joined["i(b)"][2] == pytest.approx(375.0)
    assert joined["i(a)"][0] == pytest.approx(-80.0)


@pytest.mark.parametrize("other", [numpy.array([-40.0, 27.0]), numpy.array([-40.0, 28.0, 125.0])])
def test_join_sweeps_refuses_other_temperatures(other):
    with pytest.raises(MeasureError):
        model_access.join_sweeps({"temp-sweep": numpy.array([-40.0, 27.0, 125.0])}, {"temp-sweep": other})


def test_nodeset_lines_keep_the_sequencers_own_nodes():
    text = "\n".join(["* Intermediate Transient Solution", ".ic v(vdd) = 1.2", ".ic v(clk_hint) = 0",
                      ".ic v(xseq_active.xready_reg.net5) = 1.19999", ".ic v(seq_ready_n_standby) = 1.2",
                      ".ic v(xseq_standby.x_04_.xn0.n.x#dbody) = 0.1"])
    lines = model_access.nodeset_lines(text).splitlines()
    assert lines == [".nodeset v(xseq_active.xready_reg.net5)=1.19999", ".nodeset v(seq_ready_n_standby)=1.2"]


@pytest.mark.parametrize("text", [".ic v(seq_ready_active) = 1.2\n", ".ic v(xseq_active.net5) = nan\n"])
def test_nodeset_lines_refuse_no_or_a_garbled_sequencer_node(text):
    with pytest.raises(MeasureError):
        model_access.nodeset_lines(text)


def test_block_nets_of_the_pin_buffers_and_decoder():
    assert model_access.control_net("READY", "isolated") == "ready_isolated"
    assert model_access.control_net("D15", "active") == "pin_low"
    assert model_access.control_net("AB3", "active") == "ab3_active"
    assert model_access.decoder_net("A3", "standby") == "ab3_standby"
    assert model_access.decoder_net("RDEG", "active") == "rdeg_active"
    assert model_access.decoder_net("WSEL_N0", "active") == "dec_wsel_n0_active"
    with pytest.raises(MeasureError):
        model_access.decoder_net("CLK", "active")


def test_subckt_ports_join_continuations_and_refuse_a_missing_block():
    text = ".subckt sitcrl_seq CLK RST_N PD\n+ HDR_N VDD VSS\nX1 a b VDD VSS sg13g2_inv_1\n.ends\n"
    assert model_access.subckt_ports(text, "sitcrl_seq") == ["CLK", "RST_N", "PD", "HDR_N", "VDD", "VSS"]
    with pytest.raises(MeasureError):
        model_access.subckt_ports(text, "sitcrl_ctrl")


def test_leak_sweep_must_fall():
    with pytest.raises(MeasureError):
        read_sweep(CASES / "model_leak.txt")


def test_leakage_grid_holds_the_corner():
    grid = model_access.leakage_grid((-40.0, 27.0, 125.0))
    assert grid[0] == -40.0 and grid[-1] == 125.0 and 27.0 in grid
    assert max(numpy.diff(grid)) <= 15.0


# probe copy of the extracted column and the run log

def test_probe_copy_gives_the_cells_their_own_supply():
    text = model_access.probe_subckt((CASES / "model_column_flat.spice").read_text())
    lines = text.splitlines()
    assert lines[2].endswith("RBL_PROBE SO_PROBE VDDC")
    cell_lines = [line for line in lines if line.startswith("X") and "xcell" in line]
    assert len(cell_lines) == 192
    assert all(" VDD " not in f" {line} " for line in cell_lines)
    assert sum(" VDDC " in f" {line} " for line in cell_lines) == 96
    assert any(line.endswith("xper_so rbl VDDP VDD sg13_lv_pmos w=0.3u l=0.13u") for line in lines)


def test_probe_copy_refuses_a_hierarchical_column():
    with pytest.raises(MeasureError):
        model_access.probe_subckt((CASES / "model_column_hierarchical.spice").read_text())


def test_probe_copy_refuses_a_missing_cell():
    text = (CASES / "model_column_flat.spice").read_text().replace("X5 ", "* X5 ")
    with pytest.raises(MeasureError):
        model_access.probe_subckt(text)


def test_check_log_sums_the_analysis_time():
    log = "Note: run\nTotal analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2\n"
    assert model_access.check_log("dc", log) == pytest.approx(3.5)


@pytest.mark.parametrize("log", ["Note: run\n", "Error: no such vector\nTotal analysis time (seconds) = 1\n",
                                 "doAnalyses: TRAN:  Timestep too small\nTotal analysis time (seconds) = 1\n"])
def test_check_log_refuses_an_error_or_no_time(log):
    with pytest.raises(MeasureError):
        model_access.check_log("dc", log)


def test_error_pct_in_both_directions():
    assert model_fit.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_fit.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        model_fit.error_pct(1.0, 0.0)


def test_bench_refuses_a_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_access.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_trajectory_of_a_constant_current_is_a_ramp():
    # 10 uA into 20 fF: 2 ns a volt, to 95% of 1.2 V, then a 0.2 ns step to the rail
    v = numpy.linspace(0.0, 1.2, 121)
    curves = {"v": v, "net_up": numpy.full_like(v, 10e-6), "net_down": numpy.full_like(v, 10e-6)}
    pairs = model_access.rbl_trajectory(curves, 20.0, 0.0, 1.2, 1e-9)
    assert pairs[0] == (pytest.approx(1e-9), pytest.approx(0.0))
    assert pairs[-2][0] == pytest.approx(1e-9 + 0.95 * 1.2 * 2e-9, rel=1e-9)
    assert pairs[-1] == (pytest.approx(pairs[-2][0] + 0.2e-9), pytest.approx(1.2))


def test_trajectory_refuses_a_current_that_stops():
    v = numpy.linspace(0.0, 1.2, 121)
    curves = {"v": v, "net_up": 10e-6 * (0.6 - v), "net_down": numpy.full_like(v, 10e-6)}
    with pytest.raises(MeasureError):
        model_access.rbl_trajectory(curves, 20.0, 0.0, 1.2, 1e-9)
