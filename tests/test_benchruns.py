"""Bench runs of make typ and make corners: kept logs of clean and failed runs."""
import pytest

from conftest import CASES
from ostap import benchruns

RUNS = CASES / "benchruns"
AC_ROWS = ["q_nominal", "f0_typical", "stopband"]
POWER_ROWS = ["power"]
STARTUP_ROWS = ["startup", "startup_tone", "startup_slow_ramp", "startup_fast_ramp_top"]


def problems(case, bench, rows, corner="tt_27C"):
    folder = RUNS / case
    return benchruns.run_problems(bench, corner, folder / f"{bench}.log", folder / bench / "spec" / "values.csv", rows)


def test_clean_runs_pass():
    assert problems("clean", "ac", AC_ROWS) == []
    # one figures line for each point of the rows' at sweeps
    assert problems("clean", "startup", STARTUP_ROWS) == []


def test_clean_run_at_another_corner_fails():
    assert problems("clean", "ac", AC_ROWS, corner="ss_0C")


def test_missed_row_is_printed_not_failed():
    assert problems("clean", "ac", AC_ROWS) == []
    assert [line.split(",")[0] for line in benchruns.missed_rows(RUNS / "clean" / "ac.log")] == ["row stopband"]


@pytest.mark.parametrize("case, bench, rows", [
    ("signoff_error", "ac", AC_ROWS),
    ("ngspice_error", "power", POWER_ROWS),
    ("not_measured", "power", POWER_ROWS),
    ("empty", "ac", AC_ROWS),
    ("garbled", "ac", AC_ROWS),
    ("no_values", "ac", AC_ROWS),
])
def test_failed_runs_fail(case, bench, rows):
    assert problems(case, bench, rows)


def test_each_failure_is_seen_on_its_own():
    lines = (RUNS / "signoff_error" / "ac.log").read_text().splitlines()
    assert benchruns.figure_problems(lines, "ac", "tt_27C")
    lines = (RUNS / "ngspice_error" / "power.log").read_text().splitlines()
    assert benchruns.figure_problems(lines, "power", "tt_27C")
    assert benchruns.values_problems(RUNS / "ngspice_error" / "power" / "spec" / "values.csv", "tt_27C", POWER_ROWS)
    # the not-measured run printed its other figures: only the missing row and the words tell
    lines = (RUNS / "not_measured" / "power.log").read_text().splitlines()
    assert benchruns.figure_problems(lines, "power", "tt_27C") == []
    assert benchruns.values_problems(RUNS / "not_measured" / "power" / "spec" / "values.csv", "tt_27C", POWER_ROWS)
    lines = (RUNS / "garbled" / "ac.log").read_text().splitlines()
    assert benchruns.figure_problems(lines, "ac", "tt_27C")
    assert benchruns.values_problems(RUNS / "garbled" / "ac" / "spec" / "values.csv", "tt_27C", AC_ROWS)


def test_a_row_without_a_value_fails():
    assert benchruns.values_problems(RUNS / "clean" / "ac" / "spec" / "values.csv", "tt_27C", AC_ROWS + ["thd"])


def test_rows_of_a_bench_leave_out_sampled_rows_and_follow_includes():
    config = RUNS / "config.toml"
    assert sorted(benchruns.bench_rows(config, "ac")) == ["q_nominal", "stopband"]
    assert benchruns.bench_rows(config, "power") == ["power"]
    assert benchruns.bench_rows(config, "noise") == []


def test_target_exits_non_zero_on_a_failed_bench(capsys):
    assert benchruns.main([str(RUNS / "config.toml"), "tt_27C", str(RUNS / "clean"), "ac"]) == 0
    assert benchruns.main([str(RUNS / "config.toml"), "tt_27C", str(RUNS / "not_measured"), "power"]) == 1
    assert "power" in capsys.readouterr().out
