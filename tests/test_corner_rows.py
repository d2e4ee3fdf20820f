"""Tests of the stand-in judge of sampled rows at the other corners."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import corner_rows  # noqa: E402

LIMITS = os.path.join(HERE, "cases", "corner_limits.toml")
ROWS = ["startup_time", "startup_mode"]
MET = ("startup slow_1p08V_m40C: vref_error_mv=6.1, cm_error_mv=1.5, hold_mv=0.91, "
       "mode_ok=1, t_full_ns=0.4643, f_ghz=1.4051\nNot a sign-off.\n")


def run(tmp_path, text, corner="slow_1p08V_m40C", rows=ROWS):
    path = tmp_path / "sim.log"
    path.write_text(text)
    return corner_rows.main(["corner_rows.py", LIMITS, str(path), "startup", corner, *rows])


def test_met_line_passes(tmp_path):
    assert run(tmp_path, MET) == 0


def test_latched_ring_fails(tmp_path):
    assert run(tmp_path, MET.replace("mode_ok=1", "mode_ok=0")) == 1


def test_slow_start_fails_and_a_fast_one_does_not(tmp_path):
    assert run(tmp_path, MET.replace("t_full_ns=0.4643", "t_full_ns=25")) == 1
    assert run(tmp_path, MET.replace("t_full_ns=0.4643", "t_full_ns=19.9")) == 0


def test_missing_figure_fails(tmp_path):
    assert run(tmp_path, MET.replace(", t_full_ns=0.4643", "")) == 1


def test_none_figure_fails(tmp_path):
    assert run(tmp_path, MET.replace("t_full_ns=0.4643", "t_full_ns=none")) == 1


def test_garbled_line_fails(tmp_path):
    assert run(tmp_path, MET.replace("mode_ok=1", "mode_ok 1")) == 1


def test_other_corner_line_fails(tmp_path):
    assert run(tmp_path, MET, corner="fast_1p32V_m40C") == 1


def test_missing_output_fails(tmp_path):
    assert corner_rows.main(["corner_rows.py", LIMITS, str(tmp_path / "none.log"),
                             "startup", "slow_1p08V_m40C", *ROWS]) == 1


def test_unknown_row_fails(tmp_path):
    assert run(tmp_path, MET, rows=["startup_unknown"]) == 1


def test_limits_are_read_not_assumed():
    specs = corner_rows.read_limits(LIMITS, ROWS)
    assert [spec.get("max") for spec in specs] == [20, None]
    assert [spec.get("min") for spec in specs] == [None, 1]


@pytest.mark.parametrize("value, ok", [(0.5, False), (1.0, True), (1.5, True)])
def test_min_row_accepts_values_at_or_above(value, ok):
    spec = {"name": "startup_mode", "figure": "startup.mode_ok", "min": 1}
    assert corner_rows.judge(spec, {"mode_ok": value}, "startup")[0] == ok


def run_pending(tmp_path, text, pending_text, corner="slow_1p08V_m40C"):
    log = tmp_path / "sim.log"
    log.write_text(text)
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    return corner_rows.main(["corner_rows.py", "--pending", str(pending), "hanvoc",
                             LIMITS, str(log), "startup", corner, *ROWS])


LATCHED = MET.replace("mode_ok=1", "mode_ok=0").replace(", t_full_ns=0.4643", "")


def test_pending_misses_are_listed_not_failed(tmp_path, capsys):
    pending = ("hanvoc:spec:startup_time   slow corner\n"
               "hanvoc:spec:startup_mode   slow corner\n")
    assert run_pending(tmp_path, LATCHED, pending) == 0
    out = capsys.readouterr().out
    assert "MISSED startup_mode = 0 at slow_1p08V_m40C (pending)" in out
    assert "MISSED startup_time = no value at slow_1p08V_m40C (pending)" in out


def test_a_row_not_on_the_list_still_fails(tmp_path):
    assert run_pending(tmp_path, LATCHED, "hanvoc:spec:startup_mode   slow corner\n") == 1


def test_another_configs_row_does_not_excuse(tmp_path):
    pending = ("other:spec:startup_time   x\nother:spec:startup_mode   x\n"
               "startup_mode   no colon key\n")
    assert run_pending(tmp_path, LATCHED, pending) == 1


def test_missing_pending_file_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(MET)
    assert corner_rows.main(["corner_rows.py", "--pending", str(tmp_path / "none"), "hanvoc",
                             LIMITS, str(log), "startup", "slow_1p08V_m40C", *ROWS]) == 1


def test_pending_rows_that_are_met_print_met(tmp_path, capsys):
    pending = "hanvoc:spec:startup_time   x\nhanvoc:spec:startup_mode   x\n"
    assert run_pending(tmp_path, MET, pending) == 0
    assert "met startup_mode = 1 at slow_1p08V_m40C" in capsys.readouterr().out


POST_FAILED = ("startup slow_1p08V_m40C: the post of bench startup exited with 1: ringmeas: "
               "3 cycles after 20008.00 ns, 10 needed; see post.log\nNot a sign-off.\n")


def test_failed_measurement_is_a_miss(tmp_path, capsys):
    assert run(tmp_path, POST_FAILED) == 1
    assert "MISSED startup_time = no value" in capsys.readouterr().out


def test_failed_measurement_of_a_pending_row_is_listed(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("hanvoc:spec:startup_time  reason\nhanvoc:spec:startup_mode  reason\n")
    path = tmp_path / "sim.log"
    path.write_text(POST_FAILED)
    code = corner_rows.main(["corner_rows.py", "--pending", str(pending), "hanvoc", LIMITS,
                             str(path), "startup", "slow_1p08V_m40C", *ROWS])
    assert code == 0
    assert "MISSED startup_mode = no value at slow_1p08V_m40C (pending)" in capsys.readouterr().out


def test_post_failure_of_another_bench_is_garbled(tmp_path):
    assert run(tmp_path, POST_FAILED.replace("bench startup exited", "bench duty exited")) == 1
