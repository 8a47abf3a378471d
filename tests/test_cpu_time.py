"""Tests of the sign-off CPU time sum."""

import pytest

from sitcrl_sim import cpu_time


def run_log(folder, bench, run, seconds, extra=""):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    text = f"Note: start\n{extra}Total analysis time (seconds) = {seconds}\nTotal elapsed time (seconds) = 999\n"
    (path / "run.log").write_text(text)


def test_sum_by_bench(tmp_path):
    run_log(tmp_path, "pattern", "typical", "120.0")
    run_log(tmp_path, "pattern", "slow", "60")
    run_log(tmp_path, "access", "slow_temp_125", "30.5")
    rows = cpu_time.runs(tmp_path)
    assert sorted(rows) == [("access", "slow_temp_125", 30.5), ("pattern", "slow", 60.0),
                            ("pattern", "typical", 120.0)]
    assert cpu_time.main([str(tmp_path)]) == 0


def test_elapsed_time_is_not_taken(tmp_path, capsys):
    run_log(tmp_path, "wake", "fast", "6", extra="Total elapsed time (seconds) = 500\n")
    assert cpu_time.runs(tmp_path) == [("wake", "fast", 6.0)]
    cpu_time.main([str(tmp_path)])
    assert "total CPU minutes = 0.1" in capsys.readouterr().out


def test_log_without_time_fails(tmp_path):
    path = tmp_path / "spec" / "decode" / "typical"
    path.mkdir(parents=True)
    (path / "run.log").write_text("Error: simulation interrupted\n")
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.runs(tmp_path)
    assert cpu_time.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.runs(tmp_path)


def test_command_bench_counts_where_it_prints_times(tmp_path):
    run_log(tmp_path, "pattern", "typical", "120.0")
    model = tmp_path / "spec" / "model_access" / "typical"
    model.mkdir(parents=True)
    (model / "command.log").write_text("running dc_t0 at -40 C\nTotal analysis time (seconds) = 2.5\n"
                                       "running leak at 125 C\nTotal analysis time (seconds) = 5\n")
    rules = tmp_path / "spec" / "own_rules" / "typical"
    rules.mkdir(parents=True)
    (rules / "command.log").write_text("lu_b_violations = 0\n")
    assert sorted(cpu_time.runs(tmp_path)) == [("model_access", "typical", 7.5), ("pattern", "typical", 120.0)]


def test_fault_runs_counted_without_their_report(tmp_path):
    run_log(tmp_path, "col_mask", "typical", "20")
    fault = tmp_path / "faults" / "mask_select_slip"
    run_log(fault / "run", "col_mask", "typical", "18")
    (fault / "run.log").write_text("SIGNOFF FAIL sitcrl (not signed off)\n")
    assert sorted(cpu_time.runs(tmp_path)) == [("col_mask", "typical", 20.0),
                                               ("fault mask_select_slip, col_mask", "typical", 18.0)]
