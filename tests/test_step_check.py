# ==============================================================================
# test_step_check.py
# Known-answer tests of the step comparison
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import step_check  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "step_check")


def run(coarse, fine, benches=("tune",)):
    return step_check.compare(os.path.join(CASES, coarse), os.path.join(CASES, fine),
                              list(benches), ["typ"], 0.5)


def test_known_changes_pass():
    rows, failures = run("coarse", "fine", ("tune", "supply"))
    moved = {(bench, name): change for bench, _, name, _, _, change in rows}
    assert moved[("tune", "f_low_ghz")] == pytest.approx(0.2963, abs=1e-3)
    assert moved[("tune", "f_high_ghz")] == pytest.approx(0.3030, abs=1e-3)
    assert moved[("supply", "shift_pct")] == pytest.approx(0.40, abs=1e-9)
    assert failures == []


@pytest.mark.parametrize("coarse, fine", [("coarse", "moved"), ("moved", "coarse")])
def test_a_move_over_the_limit_fails_in_either_order(coarse, fine):
    rows, failures = run(coarse, fine)
    assert len(failures) == 1 and "f_low_ghz" in failures[0]


def test_points_not_percent_for_a_percentage():
    assert step_check.change("shift_pct", 6.5, 6.9) == pytest.approx(0.4)
    assert step_check.change("f_ghz", 2.0, 2.02) == pytest.approx(1.0)


def test_garbled_figure_fails():
    with pytest.raises(step_check.StepCheckError):
        run("coarse", "garbled")


def test_figure_missing_in_one_run_fails():
    with pytest.raises(step_check.StepCheckError):
        run("coarse", "short")


def test_missing_run_fails(tmp_path):
    with pytest.raises(step_check.StepCheckError):
        step_check.compare(os.path.join(CASES, "coarse"), str(tmp_path), ["tune"], ["typ"], 0.5)


def test_cli_fails_on_a_move(capsys):
    status = step_check.main([os.path.join(CASES, "coarse"), os.path.join(CASES, "moved"),
                              "--benches", "tune", "--corners", "typ"])
    assert status == 1


def test_fine_runs_under_the_suffixed_corner():
    rows, failures = step_check.compare(os.path.join(CASES, "coarse"), os.path.join(CASES, "suffixed"),
                                        ["tune"], ["typ"], 0.5, "_tmax_1p")
    assert len(rows) == 3 and failures == []
    with pytest.raises(step_check.StepCheckError):
        step_check.compare(os.path.join(CASES, "coarse"), os.path.join(CASES, "suffixed"),
                           ["tune"], ["typ"], 0.5)
