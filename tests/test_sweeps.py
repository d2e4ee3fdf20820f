# ==============================================================================
# test_sweeps.py
# Tests of the mismatch and crossings scripts
# ==============================================================================

import os
import sys
import tomllib

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402
import mismatch  # noqa: E402

CORNER = "typ_1p20V_25C"


def run_mismatch(case, samples=3):
    return mismatch.main(["mismatch.py", os.path.join(CASES, case), CORNER, str(samples)])


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# Sample sigma (n - 1) of 1, 2, 3 is 1, so sigma/mean is 50 %; the population
# sigma would give 40.8 %.
def test_sample_sigma_of_one_two_three():
    mean, sigma, ratio = mismatch.spread(np.array([1.0, 2.0, 3.0]))
    assert (mean, sigma) == pytest.approx((2.0, 1.0))
    assert ratio == pytest.approx(50.0)


# f_low 2.0, 2.1, 2.2 GHz: 0.1 / 2.1 = 4.762 % (3.888 % with population sigma)
# f_high 3.00, 3.03, 3.06 GHz: 0.03 / 3.03 = 0.990 %
# swing 500, 540, 580 mV: 40 / 540 = 7.407 %
def test_known_answer(capsys):
    values = mismatch.read_samples(os.path.join(CASES, "sweeps_mismatch_known"), CORNER, 3)
    ratios = {name: mismatch.spread(values[name])[2] for name in mismatch.TARGETS}
    assert ratios["f_low_ghz"] == pytest.approx(4.7619, abs=1e-3)
    assert ratios["f_high_ghz"] == pytest.approx(0.9901, abs=1e-3)
    assert ratios["swing_mv"] == pytest.approx(7.4074, abs=1e-3)
    assert run_mismatch("sweeps_mismatch_known") == 1
    printed = capsys.readouterr().out
    assert "4.76% " in printed and "MISSED" in printed


def test_targets_are_the_design_targets():
    assert mismatch.TARGETS == {"f_low_ghz": 2.5, "f_high_ghz": 2.5, "swing_mv": 10.0}


def test_missing_figure_and_missing_sample_fail(capsys):
    assert run_mismatch("sweeps_mismatch_missing") == 2
    error = capsys.readouterr().err
    assert "sample 2: no f_low_ghz" in error
    assert "sample 3: no file" in error


def test_one_sample_more_than_ran_fails():
    assert run_mismatch("sweeps_mismatch_known", samples=4) == 2


def test_garbled_figure_fails(capsys):
    assert run_mismatch("sweeps_mismatch_garbled") == 2
    assert "2.1.3 is not a number" in capsys.readouterr().err


def test_equal_samples_fail():
    with pytest.raises(mismatch.SampleError):
        mismatch.spread(np.array([2.5, 2.5, 2.5]))


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def run_crossings(corners):
    return crossings.main(["crossings.py", os.path.join(ROOT, "sweeps", "crossings.toml"),
                           os.path.join(CASES, "sweeps_crossings"), "--benches", "replica",
                           "--corners", *corners])


def test_crossing_table_marks_a_miss_and_a_missing_value(capsys):
    assert run_crossings(["slow_rcbcs_1p08V_110C"]) == 1
    printed = capsys.readouterr().out
    lines = {line.split()[0]: line for line in printed.splitlines() if line.strip()}
    assert lines["servo_stability"].split()[-1] == "62.5"
    assert lines["m1_headroom"].endswith("0.19 MISSED")
    assert lines["replica_stability"].endswith("no value")
    assert "replica_stability at slow_rcbcs_1p08V_110C: 1 of 1 runs gave no value" in printed


def test_crossing_without_a_run_gives_no_value(capsys):
    assert run_crossings(["fast_1p08V_110C"]) == 1
    assert "MISSED" not in capsys.readouterr().out


def test_crossing_rows_carry_the_locked_limits():
    locked = {}
    for name in ("hanvoc.limits.toml", "hanvoc.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            locked |= {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    with open(os.path.join(ROOT, "sweeps", "crossings.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    assert rows
    for row in rows:
        original = locked[row["name"]]
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == original.get(key), f"{row['name']}: {key}"
