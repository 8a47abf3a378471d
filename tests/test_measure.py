"""Measurement tests."""

import json
import math
from pathlib import Path

import numpy
import pytest

from sitcrl_sim.measure import (
    MeasureError, access_edge, bit_compare, crossings, leakage_sum, worst)
from sitcrl_sim.waves import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
US = 1e-6
VDD = 1.2


@pytest.fixture(scope="module")
def crossing():
    waves = read_wrdata(CASES / "crossing_wave.txt")
    return waves["time"], waves["v(sig)"]


@pytest.fixture(scope="module")
def read():
    return read_wrdata(CASES / "access_read.txt")


@pytest.fixture(scope="module")
def loopback():
    return read_wrdata(CASES / "access_loopback.txt")


@pytest.fixture(scope="module")
def leakage():
    return read_wrdata(CASES / "leakage_currents.txt")


@pytest.fixture(scope="module")
def bits():
    waves = read_wrdata(CASES / "bits_read.txt")
    return waves["time"], {bit: waves[f"v(q{bit})"] for bit in range(16)}


# crossings

def test_crossings_rise_interpolated_and_dwell_dated_on_arrival(crossing):
    assert crossings(*crossing, 0.4, "rise") == pytest.approx([0.4 * NS, 10.0 * NS], abs=1e-15)


def test_crossings_fall_on_slow_slope(crossing):
    assert crossings(*crossing, 0.4, "fall") == pytest.approx([5.4 * NS], abs=1e-15)


def test_crossings_either_in_time_order(crossing):
    assert crossings(*crossing, 0.4, "either") == pytest.approx(
        [0.4 * NS, 5.4 * NS, 10.0 * NS], abs=1e-15)


def test_crossings_level_moves_times(crossing):
    assert crossings(*crossing, 0.8, "rise") == pytest.approx([0.8 * NS, 11.0 * NS + NS / 1.5], abs=1e-15)


def test_crossings_none_is_empty(crossing):
    assert crossings(*crossing, 1.1, "either").size == 0


def test_crossings_bad_edge_raises(crossing):
    with pytest.raises(MeasureError, match="edge"):
        crossings(*crossing, 0.4, "up")


def test_crossings_length_mismatch_raises(crossing):
    t, v = crossing
    with pytest.raises(MeasureError, match="samples"):
        crossings(t, v[:-1], 0.4, "rise")


def test_crossings_nan_raises(crossing):
    t, v = crossing
    v = v.copy()
    v[5] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        crossings(t, v, 0.4, "rise")


# access edge

def test_access_rising_target(read):
    delay, edge = access_edge(read["time"], read["v(rwl)"], read["v(q_rise)"], 0.6, 0.6, 0.6, 0.0)
    assert edge == "rise"
    assert delay == pytest.approx(1.5 * NS, abs=1e-14)


def test_access_falling_target(read):
    delay, edge = access_edge(read["time"], read["v(rwl)"], read["v(q_fall)"], 0.6, 0.6, 0.6, 0.0)
    assert edge == "fall"
    assert delay == pytest.approx(2.5 * NS, abs=1e-14)


def test_access_falling_trigger_after_t_after(read):
    t = read["time"]
    assert access_edge(t, read["v(rwl)"], read["v(q_rise)"], 0.6, 0.6, 0.6, 5 * NS) == (
        pytest.approx(3.0 * NS, abs=1e-14), "fall")
    assert access_edge(t, read["v(rwl)"], read["v(q_fall)"], 0.6, 0.6, 0.6, 5 * NS) == (
        pytest.approx(1.0 * NS, abs=1e-14), "rise")


def test_access_later_trigger_both_targets(read):
    t = read["time"]
    assert access_edge(t, read["v(rwl)"], read["v(q_rise)"], 0.6, 0.6, 0.6, 20 * NS) == (
        pytest.approx(1.0 * NS, abs=1e-14), "rise")
    assert access_edge(t, read["v(rwl)"], read["v(q_fall)"], 0.6, 0.6, 0.6, 20 * NS) == (
        pytest.approx(4.0 * NS, abs=1e-14), "fall")


def test_loopback_rise_uses_rise_level(loopback):
    delay, edge = access_edge(loopback["time"], loopback["v(lbe)"], loopback["v(wbl_rise)"],
                              0.5 * VDD, 0.9 * VDD, 0.1 * VDD, 0.0)
    assert edge == "rise"
    assert delay == pytest.approx(1.1 * NS, abs=1e-14)


def test_loopback_fall_uses_fall_level(loopback):
    delay, edge = access_edge(loopback["time"], loopback["v(lbe)"], loopback["v(wbl_fall)"],
                              0.5 * VDD, 0.9 * VDD, 0.1 * VDD, 0.0)
    assert edge == "fall"
    assert delay == pytest.approx(0.64 * NS, abs=1e-14)


def test_access_held_target_raises(loopback):
    with pytest.raises(MeasureError, match="neither rises"):
        access_edge(loopback["time"], loopback["v(lbe)"], loopback["v(wbl_held)"],
                    0.5 * VDD, 0.9 * VDD, 0.1 * VDD, 0.0)


def test_access_no_trigger_after_t_after_raises(loopback):
    with pytest.raises(MeasureError, match="trig never crosses"):
        access_edge(loopback["time"], loopback["v(lbe)"], loopback["v(wbl_rise)"],
                    0.5 * VDD, 0.9 * VDD, 0.1 * VDD, 8 * NS)


def test_access_t_after_outside_data_raises(read):
    with pytest.raises(MeasureError, match="outside the data"):
        access_edge(read["time"], read["v(rwl)"], read["v(q_rise)"], 0.6, 0.6, 0.6, -1 * NS)


def test_access_short_target_raises(read):
    with pytest.raises(MeasureError, match="samples"):
        access_edge(read["time"], read["v(rwl)"], read["v(q_rise)"][:10], 0.6, 0.6, 0.6, 0.0)


# worst

@pytest.mark.parametrize("case", json.loads((CASES / "worst_figures.json").read_text()))
def test_worst_picks_largest_in_either_order(case):
    assert worst(case["figures"]) == (case["name"], pytest.approx(case["value"]))


def test_worst_empty_raises():
    with pytest.raises(MeasureError, match="no figures"):
        worst({})


def test_worst_nan_raises():
    with pytest.raises(MeasureError, match="nan"):
        worst({"access_cold": 2.1e-9, "access_hot": math.nan})


def test_worst_text_raises():
    with pytest.raises(MeasureError, match="not a number"):
        worst({"access_cold": "fast"})


# leakage sum

def drawn(leakage):
    return {"vdd": -leakage["i(vdd)"], "vbench": -leakage["i(vbench)"]}


def test_leakage_window_ends_interpolated(leakage):
    average = leakage_sum(leakage["time"], drawn(leakage), 2.5 * US, 7.5 * US)
    assert average == pytest.approx(3.4e-6, rel=1e-9)


def test_leakage_uneven_window(leakage):
    average = leakage_sum(leakage["time"], drawn(leakage), 2.5 * US, 7.2 * US)
    assert average == pytest.approx(1.0e-6 + 10.8e-12 / 4.7e-6, rel=1e-9)


def test_leakage_whole_record(leakage):
    average = leakage_sum(leakage["time"], drawn(leakage), 0.0, 10 * US)
    assert average == pytest.approx(3.2e-6, rel=1e-9)


def test_leakage_single_supply(leakage):
    average = leakage_sum(leakage["time"], {"vdd": -leakage["i(vdd)"]}, 1.5 * US, 8.5 * US)
    assert average == pytest.approx(1.0e-6, rel=1e-9)


def test_leakage_keeps_given_sign(leakage):
    currents = {"vdd": leakage["i(vdd)"], "vbench": leakage["i(vbench)"]}
    assert leakage_sum(leakage["time"], currents, 2.5 * US, 7.5 * US) == pytest.approx(-3.4e-6, rel=1e-9)


def test_leakage_window_outside_data_raises(leakage):
    with pytest.raises(MeasureError, match="outside the data"):
        leakage_sum(leakage["time"], drawn(leakage), 5 * US, 12 * US)


def test_leakage_reversed_window_raises(leakage):
    with pytest.raises(MeasureError, match="is empty"):
        leakage_sum(leakage["time"], drawn(leakage), 7.5 * US, 2.5 * US)


def test_leakage_window_without_samples_raises(leakage):
    with pytest.raises(MeasureError, match="fewer than two samples"):
        leakage_sum(leakage["time"], drawn(leakage), 2.2 * US, 2.8 * US)


def test_leakage_no_currents_raises(leakage):
    with pytest.raises(MeasureError, match="no supply currents"):
        leakage_sum(leakage["time"], {}, 2.5 * US, 7.5 * US)


def test_leakage_short_current_raises(leakage):
    with pytest.raises(MeasureError, match="samples"):
        leakage_sum(leakage["time"], {"vdd": -leakage["i(vdd)"][:-1]}, 2.5 * US, 7.5 * US)


# bit compare

def test_bit_compare_clean_word(bits):
    assert bit_compare(*bits, [(10.5 * NS, 0xA5C3)], VDD) == (0, [])


def test_bit_compare_counts_wrong_and_undecided_bits(bits):
    errors, mismatches = bit_compare(*bits, [(10.5 * NS, 0xA5C3), (30.5 * NS, 0x0F0F)], VDD)
    assert errors == 4
    assert [(index, bit, expected) for index, bit, expected, _ in mismatches] == [
        (1, 0, 1), (1, 4, 0), (1, 11, 1), (1, 12, 0)]
    assert [seen for *_, seen in mismatches] == pytest.approx([0.0, 0.6, 0.9, 1.2])


def test_bit_compare_inverted_word_fails_every_bit(bits):
    errors, _ = bit_compare(*bits, [(10.5 * NS, ~0xA5C3 & 0xFFFF)], VDD)
    assert errors == 16


def test_bit_compare_thresholds_scale_with_vdd(bits):
    errors, mismatches = bit_compare(*bits, [(30.5 * NS, 0x0F0F)], 1.08)
    assert [bit for _, bit, _, _ in mismatches] == [0, 4, 12]
    assert errors == 3


def test_bit_compare_missing_bit_raises(bits):
    t, q = bits
    q = {bit: wave for bit, wave in q.items() if bit != 7}
    with pytest.raises(MeasureError, match="Q bit 7"):
        bit_compare(t, q, [(10.5 * NS, 0xA5C3)], VDD)


def test_bit_compare_sample_outside_data_raises(bits):
    with pytest.raises(MeasureError, match="outside the data"):
        bit_compare(*bits, [(10.5 * NS, 0xA5C3), (45 * NS, 0xA5C3)], VDD)


def test_bit_compare_wide_word_raises(bits):
    with pytest.raises(MeasureError, match="16-bit word"):
        bit_compare(*bits, [(10.5 * NS, 0x1A5C3)], VDD)


def test_bit_compare_no_samples_raises(bits):
    with pytest.raises(MeasureError, match="no samples"):
        bit_compare(*bits, [], VDD)


def test_bit_compare_garbled_wave_raises(bits):
    t, q = bits
    q = dict(q)
    q[3] = numpy.where(t > 25 * NS, math.nan, q[3])
    with pytest.raises(MeasureError, match="not finite"):
        bit_compare(t, q, [(10.5 * NS, 0xA5C3)], VDD)
