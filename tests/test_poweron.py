# ==============================================================================
# test_poweron.py
# Known-answer tests of the power-on measurements
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import poweron  # noqa: E402
import ringmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQ = 2.5e9
BAND = (1.1e9, 5.3e9)


def settling(time, start, size, tau):
    """Error of size at start decaying with tau, zero before start."""
    return np.where(time < start, 0.0, size * np.exp(-(time - start) / tau))


def ring(time, start, lag=0.125, amplitude=0.2, rise=0.5e-9):
    """Four stages lagging by lag of a period, growing from start."""
    envelope = 1 - np.exp(-np.maximum(time - start, 0.0) / rise)
    return [amplitude * envelope * np.sin(2 * np.pi * (FREQ * (time - start) - index * lag))
            for index in range(4)]


def record(enable=1.41e-6, lag=0.125, step=2e-12, fine_from=None, stop=None, ring_start=None):
    """Columns of a poweron dump: coarse up to fine_from, step after it.

    oc - vcm is -40 mV and ysum - yref is 3 mV at enable, each falling to
    half in 20 ns ln 2 after it; the ring starts at ring_start (enable if
    not given).
    """
    if fine_from is None:
        fine_from = enable - 2e-9
    if stop is None:
        stop = enable + 40e-9
    if ring_start is None:
        ring_start = enable
    time = np.concatenate([np.arange(0, fine_from, 10e-9), np.arange(fine_from, stop, step)])
    tau = 20e-9
    decay = np.exp(-(time - enable) / tau)
    vcm = np.full_like(time, 0.8)
    oc = vcm - 0.04 * decay
    yref = np.full_like(time, 0.15)
    ysum = yref + 0.003 * decay
    columns = {"time": time, "oc": oc, "vcm": vcm, "ysum": ysum, "yref": yref,
               "ring_en": np.where(time < enable, 0.0, 1.2)}
    for index, stage in enumerate(ring(time, ring_start, lag), start=1):
        columns[f"p{index}"] = 0.8 + stage / 2
        columns[f"n{index}"] = 0.8 - stage / 2
    columns["fine_from"] = np.full_like(time, fine_from)
    columns["band_low"] = np.full_like(time, BAND[0])
    columns["band_high"] = np.full_like(time, BAND[1])
    columns["step_limit"] = np.full_like(time, 2e-12)
    return columns


def write_dump(folder, columns):
    with open(os.path.join(folder, "poweron.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Bias at enable
# ------------------------------------------------------------------------------

TIME = np.arange(0, 2e-6, 1e-9)


def test_value_at_of_a_known_ramp():
    # 1 V/us: 0.5005 V at 500.5 ns, between two samples
    assert poweron.value_at(TIME, TIME * 1e6, 500.5e-9) == pytest.approx(0.5005, abs=1e-9)


def test_value_at_keeps_the_sign():
    assert poweron.value_at(TIME, -TIME * 1e6, 1e-6) == pytest.approx(-1.0, abs=1e-9)


def test_value_at_outside_the_record_fails():
    with pytest.raises(ringmeas.MeasureError):
        poweron.value_at(TIME, TIME, 2.5e-6)


# ------------------------------------------------------------------------------
# Ring mode and enable
# ------------------------------------------------------------------------------

RING_TIME = np.arange(0, 60e-9, 2e-12)


def test_mode_in_window_intended():
    ok, freq, lags = poweron.mode_in_window(RING_TIME, ring(RING_TIME, 5e-9), 20e-9, BAND)
    assert ok == 1
    assert freq == pytest.approx(FREQ, rel=1e-3)


def test_mode_in_window_twin_is_zero():
    ok, _, _ = poweron.mode_in_window(RING_TIME, ring(RING_TIME, 5e-9, lag=-0.125), 20e-9, BAND)
    assert ok == 0


def test_mode_in_window_stages_swapped_is_zero():
    stages = ring(RING_TIME, 5e-9)
    ok, _, _ = poweron.mode_in_window(RING_TIME, stages[::-1], 20e-9, BAND)
    assert ok == 0


def test_mode_in_window_late_start_is_zero():
    # the ring starts 4 ns into the window: ten cycles still fit, but it was not running
    ok, _, _ = poweron.mode_in_window(RING_TIME, ring(RING_TIME, 24e-9), 20e-9, BAND)
    assert ok == 0


def test_mode_in_window_needs_the_whole_window():
    with pytest.raises(ringmeas.MeasureError):
        poweron.mode_in_window(RING_TIME, ring(RING_TIME, 5e-9), 50e-9, BAND)


def test_rise_time_of_known_edge():
    value = np.clip((RING_TIME - 10e-9) / 100e-12, 0, 1) * 1.2
    assert poweron.rise_time(RING_TIME, value) == pytest.approx(10.05e-9, abs=2e-12)


def test_rise_time_of_a_low_line_fails():
    with pytest.raises(ringmeas.MeasureError):
        poweron.rise_time(RING_TIME, np.zeros_like(RING_TIME))


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def test_bench_known_record(tmp_path):
    write_dump(tmp_path, record(enable=1.41e-6))
    figures = poweron.bench_poweron(str(tmp_path))
    assert figures["t_enable_us"] == pytest.approx(1.41, abs=1e-4)
    # errors at enable, not at the end of the record nor at the start
    assert figures["cm_error_mv"] == pytest.approx(40, abs=0.5)
    assert figures["servo_error_mv"] == pytest.approx(3, abs=0.05)
    assert figures["mode_ok"] == 1
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-3)
    # full swing a little over 0.5 ns ln 10 after enable
    assert figures["t_full_ns"] == pytest.approx(0.5 * np.log(10), abs=0.5)
    assert figures["max_step_ps"] == pytest.approx(2, rel=1e-3)


def test_bench_ring_late_after_enable(tmp_path):
    # the ring starts 25 ns after ring_en, inside the window that opens at 20 ns
    write_dump(tmp_path, record(enable=1.41e-6, ring_start=1.435e-6))
    assert poweron.bench_poweron(str(tmp_path))["mode_ok"] == 0


def test_bench_ring_early_is_judged_from_enable(tmp_path):
    # a ring already running at enable still counts as in its mode
    write_dump(tmp_path, record(enable=1.41e-6, ring_start=1.40e-6, fine_from=1.39e-6))
    figures = poweron.bench_poweron(str(tmp_path))
    assert figures["mode_ok"] == 1


def test_bench_record_too_short_fails(tmp_path):
    # the mode window needs 32 ns after enable
    write_dump(tmp_path, record(enable=1.41e-6, stop=1.41e-6 + 30e-9))
    with pytest.raises(ringmeas.MeasureError):
        poweron.bench_poweron(str(tmp_path))


def test_bench_twin_mode(tmp_path):
    write_dump(tmp_path, record(lag=-0.125))
    assert poweron.bench_poweron(str(tmp_path))["mode_ok"] == 0


def test_bench_coarse_step_in_the_ring_fails(tmp_path):
    write_dump(tmp_path, record(step=3e-12))
    with pytest.raises(ringmeas.MeasureError):
        poweron.bench_poweron(str(tmp_path))


def test_bench_fine_steps_after_enable_fail(tmp_path):
    write_dump(tmp_path, record(enable=1.41e-6, fine_from=1.415e-6))
    with pytest.raises(ringmeas.MeasureError):
        poweron.bench_poweron(str(tmp_path))


def test_bench_missing_column_fails(tmp_path):
    columns = record()
    del columns["vcm"]
    write_dump(tmp_path, columns)
    with pytest.raises(ringmeas.MeasureError):
        poweron.bench_poweron(str(tmp_path))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "poweron.py")],
                          env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_dump(tmp_path, record())
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "mode_ok = 1" in result.stdout


def test_script_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "ringmeas_garbled.dat")) as source:
        text = source.read()
    with open(os.path.join(tmp_path, "poweron.dat"), "w") as handle:
        handle.write(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
