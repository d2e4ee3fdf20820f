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
