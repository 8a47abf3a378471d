"""Stimulus writer tests."""

import json
import re
from pathlib import Path

import pytest

from sitcrl_sim import sequences
from sitcrl_sim.stimulus import (
    PINS, Cycle, cell_node, expected_reads, ic_text, main, pins_text, ready_cycles)

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


def cycle_of(entry):
    return Cycle(entry["op"], addr=entry["addr"], data=int(entry["data"], 16),
                 mask=int(entry["mask"], 16), clock=entry.get("clock", True))


def sources(text):
    """PWL points of each Vs_ source, as (time in ns, level text) pairs."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        match = re.fullmatch(r"Vs_(\w+) s_(\w+) 0 PWL\((.*)\)", line.strip())
        if not match:
            continue
        assert match.group(1) == match.group(2)
        tokens = match.group(3).split()
        points = []
        for time, level in zip(tokens[::2], tokens[1::2]):
            points.append((float(time.rstrip("n")) if time != "0" else 0.0, level))
        found[match.group(1)] = points
    return found


def events(points):
    """Centre time and direction of each ramp."""
    found = []
    for (start, before), (stop, after) in zip(points[1::2], points[2::2]):
        assert stop - start == pytest.approx(0.1, abs=1e-9)
        found.append((round((start + stop) / 2, 6), "rise" if after == "{vdd}" else "fall"))
        assert before != after
    return found


@pytest.fixture(scope="module")
def case():
    return json.loads((CASES / "stimulus_cycles.json").read_text())


@pytest.fixture(scope="module")
def written(case):
    cycles = [cycle_of(entry) for entry in case["cycles"]]
    return sources(pins_text(cycles, period=case["period_ns"] * NS, edge=case["edge_ns"] * NS,
                             t0=case["t0_ns"] * NS))


# pin waveforms

def test_every_pin_has_one_source(written):
    assert sorted(written) == sorted(PINS)
    assert len(PINS) == 42


def test_pins_start_at_first_cycle_levels(written, case):
    for name, points in written.items():
        assert points[0] == (0.0, "{vdd}" if name in case["start_high"] else "0"), name


@pytest.mark.parametrize("pin", ["clk", "rde", "lbe", "wre", "a0", "a2", "d4", "m11"])
def test_phase_edges_of_write_and_read_cycles(written, case, pin):
    expected = [(time, edge) for time, edge in case["events_ns"][pin]]
    assert events(written[pin]) == expected


def test_unchanged_pins_get_no_points(written, case):
    for name, points in written.items():
        if name not in case["events_ns"]:
            assert len(points) == 1, name


def test_every_changing_pin_matches_case(written, case):
    changing = {name for name, points in written.items() if len(points) > 1}
    assert changing == set(case["events_ns"])
    for name in changing:
        assert events(written[name]) == [tuple(event) for event in case["events_ns"][name]], name


def test_long_pwl_split_over_continuation_lines():
    cycles = [Cycle("read", addr=row % 16) for row in range(20)]
    text = pins_text(cycles)
    block = text.split("Vs_clk")[1].split("Vs_")[0]
    lines = block.strip().splitlines()
    assert len(lines) > 5
    assert all(line.startswith("+ ") for line in lines[1:])
    assert max(len(line) for line in lines) < 80


def test_overlapping_ramps_raise():
    with pytest.raises(ValueError, match="pin lbe: ramp .* overlaps"):
        pins_text([Cycle("write")], period=30e-9, edge=11e-9, t0=10e-9)


def test_period_too_short_for_read_raises():
    with pytest.raises(ValueError, match="RDE"):
        pins_text([Cycle("read")], period=19e-9)


def test_bad_cycle_fields_raise():
    with pytest.raises(ValueError, match="op"):
        Cycle("erase")
    with pytest.raises(ValueError, match="addr"):
        Cycle("read", addr=16)
    with pytest.raises(ValueError, match="mask"):
        Cycle("write", mask=0x10000)
    with pytest.raises(ValueError, match="clock"):
        Cycle(clock=1)


# memory model

def test_masked_write_keeps_masked_bits(case):
    memory = case["memory"]
    cycles = [cycle_of(entry) for entry in memory["cycles"]]
    initial = [int(word, 16) for word in memory["initial"]]
    reads = expected_reads(cycles, initial)
    assert [(round(time / NS, 6), word, index) for time, word, index in reads] == [
        (time, int(word, 16), index) for time, word, index in memory["reads"]]


def test_memory_model_needs_sixteen_words():
    with pytest.raises(ValueError, match="16 words"):
        expected_reads([Cycle("read")], [0] * 15)


# initial conditions

def test_ic_polarity_x_is_inverse_of_bit(case):
    words = [int(word, 16) for word in case["ic_words"]]
    lines = ic_text(words).splitlines()
    assert len(lines) == 256
    assert lines[0] == ".ic v(xdut.xcol0.xcell0_x)=0"
    assert lines[1] == ".ic v(xdut.xcol1.xcell0_y)=0"
    assert lines[3 * 16 + 15] == ".ic v(xdut.xcol15.xcell3_x)=0"
    assert lines[3 * 16 + 14] == ".ic v(xdut.xcol14.xcell3_y)=0"


def test_ic_node_template():
    lines = ic_text([1] + [0] * 15, node="xcol{col}.xcell{row}.{net}").splitlines()
    assert lines[:2] == [".ic v(xcol0.xcell0.x)=0", ".ic v(xcol1.xcell0.y)=0"]


def test_cell_node_follows_configured_column(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "sitcrl_col"\nlayout = "build/layout/sitcrl_col.gds"\n')
    assert cell_node(config) == "xdut.xcol{col}.xcell{row}_{net}"
    config.write_text('[[cell]]\nname = "sitcrl_rowdec"\nlayout = "rowdec.gds"\n')
    assert cell_node(config) == "xdut.xcol{col}.xcell{row}.{net}"
    config.write_text('[library]\ncells = ["sitcrl_col"]\n')
    assert cell_node(config) == "xdut.xcol{col}.xcell{row}.{net}"


def test_cell_node_unreadable_config_raises(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[cell]\nname = sitcrl_col\n")
    with pytest.raises(ValueError):
        cell_node(config)


def test_ic_wide_word_raises():
    with pytest.raises(ValueError, match="words"):
        ic_text([0x10000] + [0] * 15)


# sequencer readiness

def test_ready_on_third_edge_after_reset():
    cycles = [Cycle(rst_n=0)] + [Cycle() for _ in range(6)]
    assert ready_cycles(cycles) == [False] * 4 + [True] * 3


def test_power_down_drops_ready_on_next_edge():
    cycles = [Cycle(rst_n=0)] + [Cycle() for _ in range(3)] + [Cycle(pd=1), Cycle(), Cycle()]
    assert ready_cycles(cycles) == [False] * 4 + [True, False, False]


def test_reset_before_first_edge_is_ready_on_third_edge():
    cycles = [Cycle() for _ in range(5)]
    assert ready_cycles(cycles, reset=True) == [False] * 2 + [True] * 3
    assert ready_cycles(cycles) == [False] * 5


def test_reset_until_drives_rst_n_low_then_high():
    text = pins_text([Cycle(), Cycle("read", addr=1)], reset_until=2 * NS)
    assert events(sources(text)["rst_n"]) == [(2.0, "rise")]
    assert sources(text)["rst_n"][0] == (0.0, "0")


def test_reset_until_with_rst_n_low_in_a_cycle_raises():
    with pytest.raises(ValueError, match="cycle 1 drives RST_N low"):
        pins_text([Cycle(), Cycle(rst_n=0)], reset_until=2 * NS)


@pytest.mark.parametrize("time", [0.0, 4.95 * NS, 6 * NS])
def test_reset_until_outside_first_cycle_raises(time):
    with pytest.raises(ValueError, match="reset_until"):
        pins_text([Cycle()], reset_until=time)


def test_stopped_clock_holds_state():
    cycles = [Cycle(rst_n=0), Cycle(), Cycle(clock=False), Cycle(), Cycle(), Cycle()]
    assert ready_cycles(cycles) == [False] * 5 + [True]


# pattern sequence

def test_pattern_checkerboard_words():
    assert [sequences.checkerboard(row) for row in range(4)] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]


def test_pattern_cycles_and_expected_reads():
    pattern = sequences.pattern()
    assert len(pattern.cycles) == 51
    assert pattern.power_cycles == (3, 50)
    assert pattern.initial[:2] == (0x5555, 0xAAAA)
    masked = pattern.cycles[19]
    assert (masked.op, masked.addr, masked.data, masked.mask) == ("write", 0, 0x5555, 0xAAAA)
    reads = expected_reads(pattern.cycles, pattern.initial)
    assert [word for _, word, _ in reads] == [0xFFFF, 0x0000] * 8
    assert reads[0][0] == pytest.approx((5 + 35 * 20 + 18.5) * NS, abs=1e-15)


def test_every_sequence_starts_in_reset_and_is_ready_on_third_edge():
    for name, make in sequences.SEQUENCES.items():
        sequence = make()
        assert sequence.reset_until == pytest.approx(2 * NS), name
        assert all(cycle.rst_n for cycle in sequence.cycles), name
        assert ready_cycles(sequence.cycles, reset=True)[:3] == [False, False, True], name


def test_standby_holds_x_high_and_stops_clock_after_two_pd_edges():
    standby = sequences.standby()
    assert standby.initial == (0,) * 16
    assert ic_text(standby.initial).count("_y)=0") == 256
    cycles = standby.cycles
    first = standby.power_cycles[0]
    pd_edges = [index for index in range(first + 1, len(cycles))
                if cycles[index].clock and cycles[index - 1].pd]
    assert pd_edges == [first + 1, first + 2]
    assert not any(cycle.clock for cycle in cycles[first + 3:])
    # the run lasts past 200 ns after the header-off edge
    header_off = standby.t0 + pd_edges[-1] * standby.period
    assert standby.t0 + len(cycles) * standby.period > header_off + 200 * NS


def test_wake_releases_pd_just_after_an_edge_with_80_ns_in_down():
    wake = sequences.wake()
    cycles = wake.cycles
    first = wake.power_cycles[0]
    assert cycles[first - 1].pd == 1 and cycles[first].pd == 0
    ready = ready_cycles(cycles, reset=True)
    down_edge = next(index for index in range(1, len(cycles))
                     if cycles[index - 1].pd and cycles[index - 2].pd)
    assert (first + 1 - down_edge) * 20 == 80
    assert ready[first + 3] and not ready[first + 2]
    assert cycles[-1].op == "read" and ready[len(cycles) - 2]


def test_retention_dip_lies_inside_down():
    retention = sequences.retention()
    cycles = retention.cycles
    pd_cycles = [index for index, cycle in enumerate(cycles) if cycle.pd]
    down_from = retention.t0 + (pd_cycles[0] + 2) * retention.period
    release = retention.t0 + (pd_cycles[-1] + 2) * retention.period
    dip = sequences.RETENTION_DIP
    assert list(dip) == sorted(dip)
    assert down_from + 20 * NS <= dip[0] and dip[-1] < release


def test_command_writes_bench_files(tmp_path, capsys):
    assert main(["pattern", str(tmp_path)]) == 0
    assert "pattern: 51 cycles" in capsys.readouterr().out
    expect = json.loads((tmp_path / "pattern_expect.json").read_text())
    assert expect["power_window"] == {
        "first_cycle": 3, "last_cycle": 50, "t_start": 65e-9, "t_stop": 1025e-9}
    assert expect["reset_until"] == 2e-9
    assert len(expect["samples"]) == 16
    assert (tmp_path / "pattern_pins.inc").read_text().count("PWL(") == 42
    assert (tmp_path / "pattern_ic.inc").read_text().count(".ic ") == 256


def test_command_unknown_sequence_fails(tmp_path, capsys):
    assert main(["nosuch", str(tmp_path)]) == 1
    assert "no sequence 'nosuch'" in capsys.readouterr().err
