"""Word-line load tests: one column's share of each line from an extracted netlist."""

from pathlib import Path

import pytest

from sitcrl_sim import line_loads

CASES = Path(__file__).resolve().parent / "cases"
COLUMN = CASES / "line_loads_column.spice"
MODEL = CASES / "line_loads_model.lib"
EPS = line_loads.EPS0 * 4.0
# channel and both overlaps of one 0.15/0.13 um device on the case's round oxide figures
NMOS = EPS * 0.15e-6 * (0.13e-6 / 2e-9 + 2 * 2e-8 / 2e-9)
PMOS = EPS * 0.15e-6 * (0.13e-6 / 1e-9 + 2 * 1e-8 / 1e-9)


def params(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            name, value = line.split()[1], line.split()[3]
            found[name] = line_loads.spice_number(value)
    return found


def test_each_line_takes_its_wire_and_gates_of_the_heaviest_row():
    loads = line_loads.column_loads(COLUMN, MODEL, rows=2)
    assert loads[("wwl", 0)][0] == pytest.approx(1.5e-15)
    assert loads[("wwl", 0)][2] == 2
    assert loads[("rwl", 1)][2] == 1
    found = params(line_loads.include_text(loads, COLUMN, rows=2))
    expected = {"wwl": 2e-15 + NMOS + PMOS, "wwlb": 1.5e-15 + NMOS + PMOS, "rwl": 1.0e-15 + NMOS,
                "rwlb": 0.8e-15 + PMOS}
    for line, value in expected.items():
        assert found[f"c_{line}_col"] == pytest.approx(value, rel=1e-3)
        assert found[f"c_{line}_line"] == pytest.approx(15 * value, rel=1e-3)


def test_a_line_with_no_gate_is_refused(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in COLUMN.read_text().splitlines() if not line.startswith("X10 ")))
    with pytest.raises(line_loads.LineLoadError, match="rwl1"):
        line_loads.column_loads(cut, MODEL, rows=2)


def test_a_model_without_overlap_is_refused(tmp_path):
    model = tmp_path / "model.lib"
    model.write_text("\n".join(line for line in MODEL.read_text().splitlines() if "lov" not in line))
    with pytest.raises(line_loads.LineLoadError, match="lov"):
        line_loads.column_loads(COLUMN, model, rows=2)


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    assert line_loads.main([str(tmp_path / "none.spice"), str(MODEL), str(tmp_path / "out.inc")]) == 1
    assert not (tmp_path / "out.inc").exists()
