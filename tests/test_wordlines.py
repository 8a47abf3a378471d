"""Word-line, rail and clock-edge measurement tests."""

import math
from pathlib import Path

import numpy
import pytest

from sitcrl_sim.measure import (
    MeasureError, droop, edges_while_high, value_at, wordline_decode_errors, wordline_excursion)
from sitcrl_sim.waves import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
VDD = 1.2
KINDS = ("wwl", "wwlb", "rwl", "rwlb")


@pytest.fixture(scope="module")
def waves():
    return read_wrdata(CASES / "wordline_waves.txt")


@pytest.fixture(scope="module")
def decode():
    return read_wrdata(CASES / "decode_lines.txt")


def lines_of(waves, order=(0, 1)):
    return {f"{kind}{row}": (kind, waves[f"v(xdut.{kind}{row})"]) for row in order for kind in KINDS}


def decode_lines(waves):
    return {(kind, row): waves[f"v(xdut.{kind}{row})"] for kind in KINDS for row in (0, 1)}


ACCESSES = [{"edge": 0.0, "op": "read", "addr": 0}, {"edge": 20 * NS, "op": "write", "addr": 1},
            {"edge": 40 * NS, "op": "read", "addr": 1}]


# word-line excursion

def test_excursion_of_each_kind(waves):
    worst = wordline_excursion(waves["time"], lines_of(waves), waves["v(vdd)"], VDD, 0, 100 * NS)
    assert {kind: name for kind, (name, _) in worst.items()} == {
        "wwl": "wwl1", "wwlb": "wwlb0", "rwl": "rwl0", "rwlb": "rwlb1"}
    assert [worst[kind][1] for kind in KINDS] == pytest.approx([0.08, 0.04, 0.025, 0.06], abs=1e-9)


def test_excursion_same_in_either_order(waves):
    forward = wordline_excursion(waves["time"], lines_of(waves), waves["v(vdd)"], VDD, 0, 100 * NS)
    backward = wordline_excursion(waves["time"], lines_of(waves, (1, 0)), waves["v(vdd)"], VDD,
                                  0, 100 * NS)
    assert backward == forward


def test_excursion_low_lines_follow_the_rail(waves):
    # Inside the dip WWLB1 equals VDD and RWLB0 sits 0.06 V below it, not 0.46 V below nominal.
    worst = wordline_excursion(waves["time"], lines_of(waves), waves["v(vdd)"], VDD, 0, 60 * NS)
    assert worst["rwlb"] == ("rwlb0", pytest.approx(0.05, abs=1e-9))
    assert worst["wwl"] == ("wwl0", pytest.approx(0.05, abs=1e-9))


def test_excursion_window_end_interpolated(waves):
    worst = wordline_excursion(waves["time"], lines_of(waves), waves["v(vdd)"], VDD,
                               0, 69.75 * NS)
    assert worst["wwl"] == ("wwl1", pytest.approx(0.072 / VDD, abs=1e-9))


def test_excursion_scales_with_vdd(waves):
    worst = wordline_excursion(waves["time"], lines_of(waves), waves["v(vdd)"], 2 * VDD, 0, 100 * NS)
    assert worst["wwl"][1] == pytest.approx(0.04, abs=1e-9)


def test_excursion_unknown_kind_raises(waves):
    lines = {"bl0": ("wbl", waves["v(xdut.wwl0)"])}
    with pytest.raises(MeasureError, match="kind 'wbl'"):
        wordline_excursion(waves["time"], lines, waves["v(vdd)"], VDD, 0, 100 * NS)


def test_excursion_nan_raises(waves):
    broken = waves["v(xdut.rwlb1)"].copy()
    broken[40] = math.nan
    lines = lines_of(waves)
    lines["rwlb1"] = ("rwlb", broken)
    with pytest.raises(MeasureError, match="not finite"):
        wordline_excursion(waves["time"], lines, waves["v(vdd)"], VDD, 0, 100 * NS)


def test_excursion_no_lines_raises(waves):
    with pytest.raises(MeasureError, match="no word lines"):
        wordline_excursion(waves["time"], {}, waves["v(vdd)"], VDD, 0, 100 * NS)


def test_excursion_window_outside_data_raises(waves):
    with pytest.raises(MeasureError, match="outside the data"):
        wordline_excursion(waves["time"], lines_of(waves), waves["v(vdd)"], VDD, 0, 120 * NS)


def test_excursion_short_rail_raises(waves):
    with pytest.raises(MeasureError, match="samples"):
        wordline_excursion(waves["time"], lines_of(waves), waves["v(vdd)"][:-1], VDD, 0, 100 * NS)


# rail droop and values at a time

def test_droop_over_window(waves):
    assert droop(waves["time"], waves["v(xdut.vddp)"], VDD, 0, 60 * NS) == pytest.approx(0.025)
    assert droop(waves["time"], waves["v(xdut.vddp)"], VDD, 0, 100 * NS) == pytest.approx(0.1 / 1.2)


def test_droop_empty_window_raises(waves):
    with pytest.raises(MeasureError, match="is empty"):
        droop(waves["time"], waves["v(xdut.vddp)"], VDD, 60 * NS, 40 * NS)


def test_droop_nan_raises(waves):
    broken = waves["v(xdut.vddp)"].copy()
    broken[-1] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        droop(waves["time"], broken, VDD, 0, 60 * NS)


def test_value_at_interpolates(waves):
    assert value_at(waves["time"], waves["v(xdut.vddp)"], 30 * NS) == pytest.approx(1.17)
    assert value_at(waves["time"], waves["v(xdut.vddp)"], 29.75 * NS) == pytest.approx(1.1775)


def test_value_at_outside_data_raises(waves):
    with pytest.raises(MeasureError, match="outside the data"):
        value_at(waves["time"], waves["v(xdut.vddp)"], 200 * NS)


# clock edges while a pin is high

def test_edges_while_high(waves):
    edges, high = edges_while_high(waves["time"], waves["v(clk)"], waves["v(pd)"], VDD / 2, 0)
    assert edges == pytest.approx([10 * NS, 30 * NS, 50 * NS, 70 * NS], abs=1e-15)
    assert high == pytest.approx([30 * NS, 50 * NS], abs=1e-15)


def test_edges_while_high_after_time(waves):
    edges, high = edges_while_high(waves["time"], waves["v(clk)"], waves["v(pd)"], VDD / 2, 40 * NS)
    assert edges == pytest.approx([50 * NS, 70 * NS], abs=1e-15)
    assert high == pytest.approx([50 * NS], abs=1e-15)


def test_edges_while_high_short_wave_raises(waves):
    with pytest.raises(MeasureError, match="samples"):
        edges_while_high(waves["time"], waves["v(clk)"], waves["v(pd)"][:5], VDD / 2, 0)


# every word line in every decode access

def test_decode_clean_run(decode):
    assert wordline_decode_errors(decode["time"], decode_lines(decode), ACCESSES, 20 * NS, VDD) == ([], [])


def test_decode_sagging_wwlb_in_unselected_row(decode):
    sag = decode["v(xdut.wwlb0)"].copy()
    sag[(decode["time"] > 44 * NS) & (decode["time"] < 46 * NS)] = 0.5
    lines = decode_lines(decode)
    lines[("wwlb", 0)] = sag
    wrong, missing = wordline_decode_errors(decode["time"], lines, ACCESSES, 20 * NS, VDD)
    assert missing == []
    assert [(edge, kind, row) for edge, kind, row, _ in wrong] == [(40 * NS, "wwlb", 0)]
    assert wrong[0][3] == pytest.approx(0.5)


def test_decode_addressed_rwlb_that_never_falls(decode):
    lines = decode_lines(decode)
    lines[("rwlb", 1)] = numpy.full_like(decode["time"], VDD)
    wrong, missing = wordline_decode_errors(decode["time"], lines, ACCESSES, 20 * NS, VDD)
    assert wrong == []
    assert [(edge, kind, row) for edge, kind, row, _ in missing] == [
        (20 * NS, "rwlb", 1), (40 * NS, "rwlb", 1)]


def test_decode_write_lines_swapped_between_rows(decode):
    lines = decode_lines(decode)
    lines[("wwl", 0)], lines[("wwl", 1)] = lines[("wwl", 1)], lines[("wwl", 0)]
    wrong, missing = wordline_decode_errors(decode["time"], lines, ACCESSES, 20 * NS, VDD)
    assert [(edge, kind, row) for edge, kind, row, _ in wrong] == [(20 * NS, "wwl", 0)]
    assert [(edge, kind, row) for edge, kind, row, _ in missing] == [(20 * NS, "wwl", 1)]


def test_decode_idle_cycle_opens_no_row(decode):
    idle = [{"edge": 0.0, "op": "idle", "addr": None}]
    wrong, missing = wordline_decode_errors(decode["time"], decode_lines(decode), idle, 20 * NS, VDD)
    assert missing == []
    assert [(kind, row) for _, kind, row, _ in wrong] == [("rwl", 0), ("rwlb", 0)]


def test_decode_missing_line_raises(decode):
    lines = decode_lines(decode)
    del lines[("wwlb", 1)]
    with pytest.raises(MeasureError, match="no trace for word line"):
        wordline_decode_errors(decode["time"], lines, ACCESSES, 20 * NS, VDD)


def test_decode_access_past_data_raises(decode):
    accesses = ACCESSES + [{"edge": 50 * NS, "op": "read", "addr": 0}]
    with pytest.raises(MeasureError, match="outside the data"):
        wordline_decode_errors(decode["time"], decode_lines(decode), accesses, 20 * NS, VDD)


def test_decode_no_accesses_raises(decode):
    with pytest.raises(MeasureError, match="no accesses"):
        wordline_decode_errors(decode["time"], decode_lines(decode), [], 20 * NS, VDD)
