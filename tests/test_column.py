"""Column bench measurement tests."""

import shutil
from pathlib import Path

import numpy
import pytest

from sitcrl_sim import column, column_post
from sitcrl_sim.measure import MeasureError
from sitcrl_sim.waves import Waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
TRIP = 3.6 / 7


def run_post(tmp_path, monkeypatch, capsys, bench, files, expect=None):
    """Run one bench's figures on case files, as signoff would, and return them by name."""
    for case, name in files.items():
        shutil.copy(CASES / case, tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if expect is not None:
        monkeypatch.setattr(column_post, "expectations", lambda name: expect)
    getattr(column_post, bench)()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# sense trip

def test_trip_of_a_linear_transfer_curve():
    v = numpy.linspace(0.0, VDD, 121)
    out = numpy.interp(v, [0.0, 0.4, 0.6, VDD], [VDD, VDD, 0.0, 0.0])
    assert column_post.sense_trip(v, out) == pytest.approx(TRIP, abs=1e-9)


def test_trip_follows_a_shifted_curve():
    v = numpy.linspace(0.0, VDD, 121)
    out = numpy.interp(v, [0.0, 0.2, 0.4, VDD], [VDD, VDD, 0.0, 0.0])
    # 1.2 - 6 (v - 0.2) = v
    assert column_post.sense_trip(v, out) == pytest.approx(2.4 / 7, abs=1e-9)


def test_trip_refuses_a_curve_that_never_crosses():
    v = numpy.linspace(0.0, VDD, 121)
    with pytest.raises(MeasureError, match="0 times"):
        column_post.sense_trip(v, numpy.full(121, VDD))


def test_trip_refuses_two_crossings():
    v = numpy.linspace(0.0, VDD, 121)
    out = numpy.interp(v, [0.0, 0.3, 0.5, 0.7, 0.9, VDD], [VDD, VDD, 0.0, 0.0, VDD, VDD])
    with pytest.raises(MeasureError, match="times, not once"):
        column_post.sense_trip(v, out)


# swing average

def test_swing_ratio_of_constant_currents():
    v = numpy.linspace(0.0, VDD, 13)
    ratio, keep, cell = column_post.swing_ratio(v, numpy.full(13, 1e-6), numpy.full(13, 4e-6), 0.0, 0.5)
    assert (ratio, keep, cell) == pytest.approx((0.25, 1e-6, 4e-6), rel=1e-9)


def test_swing_ratio_averages_a_ramp_over_the_swing_alone():
    # the keeper current rises as 8 uA/V, so its average to the trip is half its end value
    v = numpy.linspace(0.0, VDD, 121)
    ratio, keep, _ = column_post.swing_ratio(v, 8e-6 * v, numpy.full(121, 20e-6), 0.0, TRIP)
    assert keep == pytest.approx(4e-6 * TRIP, rel=1e-9)
    assert ratio == pytest.approx(0.2 * TRIP, rel=1e-9)


def test_swing_ratio_takes_either_order_of_its_ends():
    v = numpy.linspace(0.0, VDD, 121)
    keep = 40e-6 * (VDD - v)
    down = column_post.swing_ratio(v, keep, numpy.full(121, 40e-6), VDD, TRIP)
    assert down == column_post.swing_ratio(v, keep, numpy.full(121, 40e-6), TRIP, VDD)
    assert down[0] == pytest.approx((VDD - TRIP) / 2, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(0.0, 1.3), (-0.1, 0.5), (0.5, 0.5)])
def test_swing_ratio_refuses_a_swing_outside_the_sweep(start, stop):
    v = numpy.linspace(0.0, VDD, 13)
    with pytest.raises(MeasureError, match="swing"):
        column_post.swing_ratio(v, numpy.ones(13), numpy.ones(13), start, stop)


def test_swing_ratio_refuses_a_cell_that_drives_no_current():
    v = numpy.linspace(0.0, VDD, 13)
    with pytest.raises(MeasureError, match="read current"):
        column_post.swing_ratio(v, numpy.ones(13), -numpy.ones(13), 0.0, 0.5)


# keeper bench

def test_keeper_worst_is_the_down_direction(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, "keeper", {"keeper_down_worse.txt": "keeper.txt"})
    assert figures["trip_v"] == pytest.approx(TRIP, abs=1e-4)
    assert figures["ratio_up"] == pytest.approx(0.2 * TRIP, abs=1e-4)
    assert figures["ratio_down"] == pytest.approx((VDD - TRIP) / 2, abs=1e-4)
    assert figures["ratio"] == figures["ratio_down"]
    assert figures["i_read_up_ua"] == pytest.approx(20.0, abs=1e-3)
    assert figures["i_read_down_ua"] == pytest.approx(40.0, abs=1e-3)


def test_keeper_worst_is_the_up_direction(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, "keeper", {"keeper_up_worse.txt": "keeper.txt"})
    assert figures["ratio_down"] == pytest.approx((VDD - TRIP) / 20, abs=1e-4)
    assert figures["ratio"] == figures["ratio_up"] == pytest.approx(0.2 * TRIP, abs=1e-4)


def test_keeper_refuses_a_garbled_table(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="word in place of a number"):
        run_post(tmp_path, monkeypatch, capsys, "keeper", {"keeper_garbled.txt": "keeper.txt"})


def test_keeper_refuses_a_missing_table(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="no such file"):
        run_post(tmp_path, monkeypatch, capsys, "keeper", {})


def test_keeper_refuses_a_cell_that_lost_its_bit(tmp_path, monkeypatch, capsys):
    text = (CASES / "keeper_down_worse.txt").read_text().splitlines()
    # the up cell's X drops to 0.5 V at one sweep point
    fields = text[60].split()
    fields[7] = "5.0e-01"
    text[60] = " ".join(fields)
    (tmp_path / "keeper.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="lost its bit"):
        column_post.keeper()


# col_mask bench

def col_mask_expect():
    _, _, expect = column.column_files("col_mask")
    return expect


def test_col_mask_counts_the_unmasked_flip(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, "col_mask", {"col_mask_good.txt": "col_mask.txt"},
                       col_mask_expect())
    assert figures == pytest.approx({"masked_flips": 0, "unmasked_flips": 1, "vddp_droop_frac": 0.025},
                                    abs=1e-4)


def test_col_mask_counts_a_masked_flip(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, "col_mask", {"col_mask_slip.txt": "col_mask.txt"},
                       col_mask_expect())
    assert (figures["masked_flips"], figures["unmasked_flips"]) == (1, 0)


def test_col_mask_refuses_a_run_that_stopped_early(tmp_path, monkeypatch, capsys):
    lines = (CASES / "col_mask_good.txt").read_text().splitlines()
    (tmp_path / "col_mask.txt").write_text("\n".join(lines[:300]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(column_post, "expectations", lambda name: col_mask_expect())
    with pytest.raises(MeasureError, match="stops at"):
        column_post.col_mask()


def test_col_mask_refuses_a_missing_wave_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(Exception, match="no such file"):
        run_post(tmp_path, monkeypatch, capsys, "col_mask", {}, col_mask_expect())


def test_col_mask_reads_the_extracted_column_names(tmp_path, monkeypatch, capsys):
    # the extracted column is flat, so X of cell 3 is xcell3_x there
    text = (CASES / "col_mask_good.txt").read_text()
    flat = text.replace(".x)", "_x)")
    assert flat != text
    source = tmp_path / "flat"
    source.mkdir()
    (source / "col_mask.txt").write_text(flat)
    figures = run_post(tmp_path, monkeypatch, capsys, "col_mask", {str(source / "col_mask.txt"): "col_mask.txt"},
                       col_mask_expect())
    assert figures["masked_flips"] == 0 and figures["unmasked_flips"] == 1


def test_cell_x_refuses_both_names_or_none():
    waves = Waves({"time": [0, 1], "v(xcol.xcell0.x)": [0, 0], "v(xcol.xcell0_x)": [0, 0]}, "both")
    with pytest.raises(MeasureError):
        column_post.cell_x(waves, 0)
    with pytest.raises(MeasureError):
        column_post.cell_x(Waves({"time": [0, 1]}, "none"), 0)


def test_col_access_counts_no_flip_when_the_reads_keep_the_bits(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, "col_access", {"col_access_good.txt": "col_access.txt"})
    assert figures == {"read_flips": 0}


def test_col_access_counts_a_flipped_bit(tmp_path, monkeypatch, capsys):
    figures = run_post(tmp_path, monkeypatch, capsys, "col_access", {"col_access_flipped.txt": "col_access.txt"})
    assert figures == {"read_flips": 1}


def test_col_access_refuses_a_missing_vector(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="Y of cell 3"):
        run_post(tmp_path, monkeypatch, capsys, "col_access", {"col_access_no_y.txt": "col_access.txt"})


def test_col_access_fails_without_its_wave_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert column_post.main(["col_access"]) == 1
