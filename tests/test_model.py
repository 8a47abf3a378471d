"""Real-number model tests in Icarus."""

import math
import subprocess
from pathlib import Path

import pytest

from sitcrl_sim import model_fit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "tb_sitcrl.vvp"
    print("compiling the model and its testbench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model/sitcrl.sv"),
                    str(ROOT / "model/tb_sitcrl.sv")], check=True)
    return path


def run(binary, params, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", *plusargs],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


def figures(binary, params, *plusargs):
    code, text = run(binary, params, *plusargs)
    assert code == 0, text
    return model_fit.parse_figures(text, ("model_access_ns", "model_failures"))


def test_access_equation_of_round_figures(binary):
    found = figures(binary, CASES / "model_params_round.txt", "+temp=27")
    assert found["model_failures"] == 0
    assert found["model_access_fall_ns"] == pytest.approx(30 * 0.5 / 15 + 1.5 * 0.6 / 12 + 0.6, abs=1e-5)
    assert found["model_access_rise_ns"] == pytest.approx(20 * 0.7 / 35 + 1.5 * 0.6 / 30 + 0.6, abs=1e-5)
    assert found["model_access_ns"] == pytest.approx(1.675, abs=1e-5)
    assert found["model_wake_edges"] == 3


def test_access_takes_the_slower_polarity(binary):
    found = figures(binary, CASES / "model_params_down_slower.txt", "+temp=27")
    assert found["model_failures"] == 0
    assert found["model_access_rise_ns"] == pytest.approx(60 * 0.7 / 35 + 1.5 * 0.6 / 30 + 0.6, abs=1e-5)
    assert found["model_access_ns"] == pytest.approx(1.83, abs=1e-5)


def test_leakage_of_each_mode(binary):
    found = figures(binary, CASES / "model_params_round.txt", "+temp=27")

    # 240 bits hold X = 1 or are unknown, 16 hold X = 0; the header, sequencer, pin buffers and
    # decoder count once
    assert found["model_leak_isolated_ua"] == pytest.approx(
        1e-3 * (240 * 0.01 + 16 * 0.008 + 16 * (0.3 + 0.2 + 0.1) + 2.0 + 0.7 + 0.4 + 0.9), rel=1e-5)
    assert found["model_leak_standby_ua"] == pytest.approx(
        1e-3 * (240 * 0.01 + 16 * 0.004 + 16 * (0.15 + 0.1 + 0.05) + 1.0 + 0.35 + 0.2 + 0.45), rel=1e-5)


def test_temperature_law_between_fitted_points(binary):
    found = figures(binary, CASES / "model_params_round.txt", "+temp=76")
    assert found["model_access_fall_ns"] == pytest.approx(
        30 * 0.5 / (15 * math.sqrt(2)) + 1.5 * 0.6 / (12 * math.sqrt(2)) + 0.6, abs=1e-5)


def test_standby_grows_by_e_over_30_degrees(binary):
    code, text = run(binary, CASES / "model_params_round.txt", "+temp=27", "+sweep")
    assert code == 0, text
    sweep = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "model_sweep" and words[1] != "temp_c":
            sweep[int(words[1])] = [float(word) for word in words[2:]]
    assert sorted(sweep) == list(range(-40, 126, 5))

    # access, then active, isolated and standby leakage
    assert all(len(values) == 4 for values in sweep.values())
    assert sweep[55][2] / sweep[25][2] == pytest.approx(math.e, rel=1e-5)
    assert sweep[55][3] / sweep[25][3] == pytest.approx(math.e, rel=1e-5)
    assert sweep[25][3] < sweep[25][2]
    assert sweep[125][0] < sweep[-40][0]


@pytest.mark.parametrize("params, plusargs", [
    ("model_params_missing.txt", ["+temp=27"]),
    ("model_params_garbled.txt", ["+temp=27"]),
    ("model_params_unknown.txt", ["+temp=27"]),
    ("no_such_file.txt", ["+temp=27"]),
    ("model_params_round.txt", ["+temp=130"]),
    ("model_params_round.txt", ["+temp=27", "+vdd=1.1"]),
    ("model_params_round.txt", []),
])
def test_model_refuses_bad_parameters_or_conditions(binary, params, plusargs):
    code, text = run(binary, CASES / params, *plusargs)
    assert code != 0
    assert "FATAL" in text
