"""wrdata reader tests."""

from pathlib import Path

import numpy
import pytest

from sitcrl_sim.waves import MissingWaveError, WaveError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_columns_by_lower_case_name():
    waves = read_wrdata(CASES / "waves_good.txt")
    assert list(waves) == ["time", "v(a)", "v(xdut.q0)", "i(vdd)"]
    assert waves["time"] == pytest.approx([0.0, 0.5e-9, 1.0e-9, 2.0e-9, 4.0e-9], abs=1e-18)
    assert waves["v(a)"] == pytest.approx([0.0, 0.3, 0.6, 1.2, 1.2])
    assert waves["v(xdut.q0)"] == pytest.approx([1.2, 1.2, 0.9, 0.1, 0.0])


def test_source_current_keeps_ngspice_sign():
    waves = read_wrdata(CASES / "waves_good.txt")
    assert waves["i(vdd)"][1] == pytest.approx(-2.5e-4)


def test_mixed_case_lookup_finds_column():
    waves = read_wrdata(CASES / "waves_good.txt")
    assert numpy.array_equal(waves["V(XDUT.Q0)"], waves["v(xdut.q0)"])


def test_absent_name_raises():
    waves = read_wrdata(CASES / "waves_good.txt")
    with pytest.raises(MissingWaveError, match=r"v\(q1\)"):
        waves["v(q1)"]


def test_absent_requested_name_raises_on_read():
    with pytest.raises(MissingWaveError, match=r"v\(wbl\)"):
        read_wrdata(CASES / "waves_good.txt", names=["v(a)", "v(wbl)"])


def test_missing_file_raises():
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(CASES / "waves_absent.txt")


@pytest.mark.parametrize("name, message", [
    ("waves_empty.txt", "empty file"),
    ("waves_no_header.txt", "no header"),
    ("waves_ragged.txt", "line 4: 3 columns"),
    ("waves_text.txt", "line 5: '1.2x' is not a number"),
    ("waves_nan.txt", "line 3: v\\(a\\) is nan"),
    ("waves_time_back.txt", "line 4: time .* rise strictly"),
    ("waves_time_repeat.txt", "line 4: time .* rise strictly"),
    ("waves_one_row.txt", "1 rows of data"),
    ("waves_header_only.txt", "0 rows of data"),
    ("waves_two_scales.txt", "'time' appears twice"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(CASES / name)
