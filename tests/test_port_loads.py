"""Port-load tests: one column's load on LBE and READY_N from an extracted netlist."""

from pathlib import Path

import pytest

from sitcrl_sim import line_loads, port_loads

CASES = Path(__file__).resolve().parent / "cases"
COLUMN = CASES / "port_loads_column.spice"
MODEL = CASES / "line_loads_model.lib"
EPS = line_loads.EPS0 * 4.0


def gate(kind, w):
    # channel and both overlaps at L 0.13 um on the case's round oxide figures
    if kind == "n":
        return EPS * w * (0.13e-6 / 2e-9 + 2 * 2e-8 / 2e-9)
    return EPS * w * (0.13e-6 / 1e-9 + 2 * 1e-8 / 1e-9)


def params(text):
    return {line.split()[1]: line_loads.spice_number(line.split()[3])
            for line in text.splitlines() if line.startswith(".param")}


def test_each_port_takes_its_wire_and_gates():
    loads = port_loads.port_loads(COLUMN, MODEL)
    # a capacitor from LBE to itself holds no charge and is left out
    assert loads["lbe"][0] == pytest.approx(1.5e-15)
    assert loads["lbe"][2] == 2
    assert loads["ready_n"][0] == pytest.approx(2e-15)
    found = params(port_loads.include_text(loads, COLUMN))
    assert found["c_col_lbe"] == pytest.approx(1.5e-15 + gate("n", 0.3e-6) + gate("p", 0.3e-6), rel=1e-3)
    assert found["c_col_ready_n"] == pytest.approx(2e-15 + gate("n", 0.3e-6) + gate("p", 0.8e-6), rel=1e-3)


def test_the_ports_are_not_exchanged():
    found = params(port_loads.include_text(port_loads.port_loads(COLUMN, MODEL), COLUMN))
    assert found["c_col_ready_n"] > 1.5 * found["c_col_lbe"]


def test_a_port_with_no_gate_is_refused(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in COLUMN.read_text().splitlines()
                             if not line.startswith(("X51 ", "X98 "))))
    with pytest.raises(line_loads.LineLoadError, match="ready_n"):
        port_loads.port_loads(cut, MODEL)


def test_a_garbled_capacitor_is_refused(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(COLUMN.read_text().replace("Cw1 LBE VSS 1f", "Cw1 LBE VSS one"))
    with pytest.raises(line_loads.LineLoadError, match="not a number"):
        port_loads.port_loads(cut, MODEL)


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    assert port_loads.main([str(tmp_path / "none.spice"), str(MODEL), str(tmp_path / "out.inc")]) == 1
    assert not (tmp_path / "out.inc").exists()
