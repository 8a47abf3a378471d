"""Datasheet plot readers"""

from pathlib import Path

import pytest

from sitcrl_sim.plots import main, read_sweep_table

CASES = Path(__file__).parent / "cases"


def test_sweep_table_columns():
    sweep = read_sweep_table(CASES / "sweep_two.txt")
    assert sweep["temp_c"] == [-40.0, 125.0]
    assert sweep["i_standby_ua"] == [0.003, 0.5]
    assert sweep["t_access_ns"][1] == 1.5


def test_sweep_table_short_row_fails():
    with pytest.raises(ValueError, match="fields"):
        read_sweep_table(CASES / "sweep_short_row.txt")


def test_missing_sweep_folder_fails(tmp_path):
    assert main(["model", str(tmp_path), str(tmp_path / "out.png"), "--corner", "typical"]) == 1
    assert not (tmp_path / "out.png").exists()
