# ==============================================================================
# test_ringmeas.py
# Known-answer tests of the ring measurements
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ringmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 1e-12


def sine(freq, amplitude=0.2, stop=10e-9, phase=0.0):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


def pulse(freq, high_share, stop=10e-9):
    time = np.arange(0, stop, STEP)
    return time, np.where((time * freq) % 1.0 < high_share, 1.2, 0.0)


def write_dump(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

def test_step_check_passes_a_hundredth_of_the_period():
    time = np.arange(0, 10e-9, 2e-12)
    assert ringmeas.step_check(time, 1e-9, 4e9) == pytest.approx(2e-12)


def test_step_check_fails_nine_points_a_period():
    time = np.arange(0, 10e-9, 27e-12)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.step_check(time, 1e-9, 4e9)


def test_step_check_sees_one_long_step_after_start_only():
    time = np.concatenate([[0.0, 50e-9], np.arange(50.002e-9, 60e-9, 2e-12)])
    assert ringmeas.step_check(time, 50e-9, 4e9) == pytest.approx(2e-12, rel=1e-3)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.step_check(time, 0.0, 4e9)


def test_step_check_twice_the_limit_fails():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.step_check(time, 0.0, 4e9)


def test_step_check_needs_points():
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.step_check(np.array([0.0]), 0.0, 4e9)


# ------------------------------------------------------------------------------
# Frequency and swing
# ------------------------------------------------------------------------------

def test_frequency_of_known_sine():
    time, value = sine(2.5e9)
    assert ringmeas.frequency(time, value, 1e-9) == pytest.approx(2.5e9, rel=1e-3)


def test_frequency_needs_ten_cycles():
    time, value = sine(0.8e9)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.frequency(time, value, 1e-9)


def test_flat_line_is_an_error_not_a_zero():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.frequency(time, np.full_like(time, 0.96), 1e-9)


def test_swing_is_peak_to_peak_not_amplitude():
    time, value = sine(2.5e9, amplitude=0.2)
    assert ringmeas.swing_pp(time, value, 1e-9) == pytest.approx(0.4, rel=1e-3)


def test_swing_takes_the_smaller_half():
    time, value = sine(2.5e9, amplitude=0.2)
    value = np.where(time > 4e-9, value * 0.5, value)
    assert ringmeas.swing_pp(time, value, 1e-9) == pytest.approx(0.2, rel=1e-2)


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_duty_of_known_pulse():
    time, value = pulse(2.5e9, 0.40)
    assert ringmeas.duty(time, value, 1e-9, 0.6) == pytest.approx(0.40, abs=2e-3)


def test_duty_is_not_the_low_share():
    time, value = pulse(2.5e9, 0.30)
    assert ringmeas.duty(time, value, 1e-9, 0.6) < 0.5


# ------------------------------------------------------------------------------
# Start-up and mode
# ------------------------------------------------------------------------------

def test_startup_time_of_known_envelope():
    enable, rise = 1e-9, 2e-9
    time, carrier = sine(2.5e9, amplitude=1.0, stop=20e-9)
    envelope = np.where(time < enable, 0.0, 1 - np.exp(-(time - enable) / rise))
    value = 0.2 * envelope * carrier
    expected = rise * np.log(10)
    measured = ringmeas.startup_time(time, value, enable)
    assert measured == pytest.approx(expected, abs=0.5e-9)


def test_hold_swing_is_taken_before_enable_only():
    enable = 5e-9
    time, carrier = sine(2.5e9, amplitude=1.0, stop=10e-9)
    value = np.where(time < enable, 0.05, 0.5) * carrier
    assert ringmeas.hold_swing(time, value, enable) == pytest.approx(0.1, rel=0.02)


def test_hold_swing_needs_points_before_enable():
    time, value = sine(2.5e9)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.hold_swing(time, value, time[0])


def stages(lag_share, freq=2.5e9, amplitude=0.2):
    time = np.arange(0, 10e-9, STEP)
    waves = [amplitude * np.sin(2 * np.pi * (freq * time - index * lag_share)) for index in range(4)]
    return time, waves


def test_mode_intended_lag():
    time, waves = stages(0.125)
    ok, freq, lags = ringmeas.mode_ok(time, waves, 1e-9, (1.3e9, 5e9))
    assert ok == 1
    assert freq == pytest.approx(2.5e9, rel=1e-3)
    assert lags == pytest.approx([0.125] * 3, abs=1e-3)


def test_mode_inductive_twin_fails():
    time, waves = stages(-0.125, freq=1.4e9)
    ok, _, lags = ringmeas.mode_ok(time, waves, 1e-9, (1.3e9, 5e9))
    assert ok == 0
    assert lags == pytest.approx([0.875] * 3, abs=1e-3)


def test_mode_out_of_band_fails():
    time, waves = stages(0.125, freq=6e9)
    assert ringmeas.mode_ok(time, waves, 1e-9, (1.3e9, 5e9))[0] == 0


def test_mode_latched_gives_zero():
    time = np.arange(0, 10e-9, STEP)
    waves = [np.full_like(time, 0.1 * (-1) ** index) for index in range(4)]
    assert ringmeas.mode_ok(time, waves, 1e-9, (1.3e9, 5e9))[0] == 0


# ------------------------------------------------------------------------------
# Worst pick, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[310.0, 420.0], [420.0, 310.0]])
def test_worst_min_either_order(values):
    assert ringmeas.worst(values, "min") == 310.0


@pytest.mark.parametrize("values", [[5.1, 7.9], [7.9, 5.1]])
def test_worst_max_either_order(values):
    assert ringmeas.worst(values, "max") == 7.9


def test_duty_bench_reports_the_end_farther_from_half(tmp_path):
    for first, second in ((0.47, 0.42), (0.42, 0.47)):
        for end, share in (("low", first), ("high", second)):
            time, value = pulse(2.5e9, share)
            write_dump(tmp_path / f"duty_{end}.dat", {
                "time": time, "clk_out": value,
                "settle": np.full_like(time, 1e-9), "half": np.full_like(time, 0.6)})
        figures = ringmeas.bench_duty(str(tmp_path))
        assert figures["duty_pct"] == pytest.approx(42.0, abs=0.3)


def test_tune_bench_from_case_files(tmp_path):
    for end, freq, amplitude in (("low", 2.0e9, 0.2), ("high", 3.5e9, 0.16)):
        time, value = sine(freq, amplitude=amplitude / 2)
        write_dump(tmp_path / f"tune_{end}.dat", {
            "time": time, "p4": value, "n4": -value,
            "settle": np.full_like(time, 1e-9)})
    figures = ringmeas.bench_tune(str(tmp_path))
    assert figures["f_low_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert figures["f_high_ghz"] == pytest.approx(3.5, rel=1e-3)
    assert figures["swing_mv"] == pytest.approx(320.0, rel=1e-2)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.read_wrdata(str(tmp_path / "absent.dat"))


def test_garbled_case_fails():
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.read_wrdata(os.path.join(CASES, "ringmeas_garbled.dat"))


def test_short_row_case_fails():
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.read_wrdata(os.path.join(CASES, "ringmeas_short_row.dat"))


def test_missing_vector_fails(tmp_path):
    time, value = sine(2.5e9)
    write_dump(tmp_path / "tune_low.dat", {"time": time, "p4": value})
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.bench_tune(str(tmp_path))


def test_cli_exit_code_on_missing_dump(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ringmeas.main(["ringmeas.py", "startup"]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("order", [(2.50e9, 2.60e9, 2.40e9), (2.40e9, 2.60e9, 2.50e9)])
def test_supply_bench_takes_the_largest_shift(tmp_path, order):
    # 2.0 GHz to 2.6 GHz is 0.6 over a mean of 2.3, the largest of the three
    shifts = dict(zip(("0.2", "0.6", "1.0"), order))
    for tuning, high in shifts.items():
        for supply, freq in (("1.08", 2.0e9), ("1.32", high)):
            time, value = sine(freq, amplitude=0.1)
            write_dump(tmp_path / f"supply_{tuning}_{supply}.dat", {
                "time": time, "p4": value, "n4": -value, "settle": np.full_like(time, 1e-9),
                "i2": np.full_like(time, 100e-6)})
    figures = ringmeas.bench_supply(str(tmp_path))
    assert figures["shift_pct"] == pytest.approx(0.6 / 2.3 * 100, rel=2e-3)


def write_supply_case(folder, i2):
    for tuning in ("0.2", "0.6", "1.0"):
        for supply in ("1.08", "1.32"):
            time, value = sine(2.5e9, amplitude=0.1)
            write_dump(folder / f"supply_{tuning}_{supply}.dat", {
                "time": time, "p4": value, "n4": -value, "settle": np.full_like(time, 1e-9),
                "i2": np.full_like(time, i2(tuning, supply))})


@pytest.mark.parametrize("worst_at", ["0.2", "1.0"])
def test_supply_bench_i2_shift_takes_the_largest(tmp_path, worst_at):
    # 110 uA at 1.32 V against 100 uA at 1.08 V where worst_at, 101 uA elsewhere
    def i2(tuning, supply):
        if supply == "1.32":
            return 110e-6 if tuning == worst_at else 101e-6
        return 100e-6
    write_supply_case(tmp_path, i2)
    figures = ringmeas.bench_supply(str(tmp_path))
    assert figures["i2_shift_pct"] == pytest.approx(10 / 105 * 100, rel=1e-6)
    assert figures["shift_pct"] == pytest.approx(0.0, abs=1e-6)


def test_supply_bench_i2_shift_keeps_its_sign_free_scale(tmp_path):
    # a falling I2 counts as much as a rising one, against the mean not 1.08 V
    def i2(tuning, supply):
        return {"1.08": 120e-6, "1.32": 80e-6}[supply]
    write_supply_case(tmp_path, i2)
    assert ringmeas.bench_supply(str(tmp_path))["i2_shift_pct"] == pytest.approx(40.0, rel=1e-6)


def test_supply_bench_without_i2_fails(tmp_path):
    write_supply_case(tmp_path, lambda tuning, supply: 0.0)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.bench_supply(str(tmp_path))


def restart_case(folder, second):
    """Ring running, stopped from 30 to 60 ns, then started again as second says."""
    time = np.arange(0, 100e-9, 2e-12)
    freq, stages = 2.5e9, {}
    for stage in range(1, 5):
        running = 0.2 * np.sin(2 * np.pi * freq * time - 2 * np.pi * 0.125 * (stage - 1))
        if second == "twin":
            again = 0.2 * np.sin(2 * np.pi * freq * time + 2 * np.pi * 0.125 * (stage - 1))
        else:
            again = running
        wave = np.where(time < 30e-9, running, 0.0)
        if second == "still_running":
            wave = running
        wave = np.where(time >= 60e-9, again, wave)
        stages[f"p{stage}"] = wave / 2
        stages[f"n{stage}"] = -wave / 2
    write_dump(folder / "restart.dat", {"time": time, **stages,
                                        "disable": np.full_like(time, 30e-9),
                                        "reenable": np.full_like(time, 60e-9),
                                        "band_low": np.full_like(time, 1.1e9),
                                        "band_high": np.full_like(time, 5.3e9)})


def test_restart_stopped_and_started_again(tmp_path):
    restart_case(tmp_path, "good")
    figures = ringmeas.bench_restart(str(tmp_path))
    assert figures["stop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["mode_ok"] == 1
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-3)


def test_restart_ring_that_keeps_running_shows_its_swing(tmp_path):
    restart_case(tmp_path, "still_running")
    assert ringmeas.bench_restart(str(tmp_path))["stop_mv"] == pytest.approx(400.0, rel=1e-3)


def test_restart_in_the_twin_mode_fails(tmp_path):
    restart_case(tmp_path, "twin")
    assert ringmeas.bench_restart(str(tmp_path))["mode_ok"] == 0


def test_restart_times_out_of_order_fail(tmp_path):
    restart_case(tmp_path, "good")
    path = tmp_path / "restart.dat"
    text = path.read_text().splitlines()
    header = text[0].split()
    swap = {header.index("disable"), header.index("reenable")}
    rows = []
    for line in text[1:]:
        cells = line.split()
        d, r = sorted(swap)
        cells[d], cells[r] = cells[r], cells[d]
        rows.append(" ".join(cells))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.bench_restart(str(tmp_path))


@pytest.mark.parametrize("code, error", [(25.0, 0.0), (24.0, 1.0), (27.0, 2.0)])
def test_chip_bench_known_code(tmp_path, code, error):
    time, ring = sine(2.5e9, amplitude=0.1, stop=20e-9)
    _, divided = pulse(2.5e9 / 4, 0.5, stop=20e-9)
    full = np.full_like(time, 1.0)
    write_dump(tmp_path / "chip.dat", {
        "time": time, "p4": ring, "n4": -ring, "clkdiv": divided,
        "settle": full * 2e-9, "half": full * 0.6, "codes": full * code,
        "window": full * 16, "ref": full * 100e6})
    figures = ringmeas.bench_chip(str(tmp_path))
    assert figures["f_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert figures["div_ratio"] == pytest.approx(4.0, rel=2e-3)
    assert figures["code_expected"] == pytest.approx(25.0, rel=1e-3)
    assert figures["code_error"] == pytest.approx(error, abs=0.03)


def test_chip_bench_divide_by_two_is_caught(tmp_path):
    time, ring = sine(2.5e9, amplitude=0.1, stop=20e-9)
    _, divided = pulse(2.5e9 / 2, 0.5, stop=20e-9)
    full = np.full_like(time, 1.0)
    write_dump(tmp_path / "chip.dat", {
        "time": time, "p4": ring, "n4": -ring, "clkdiv": divided,
        "settle": full * 2e-9, "half": full * 0.6, "codes": full * 25,
        "window": full * 16, "ref": full * 100e6})
    assert ringmeas.bench_chip(str(tmp_path))["div_ratio"] == pytest.approx(2.0, rel=2e-3)


def test_ringing_of_a_dead_ring_gives_no_frequency():
    time, value = sine(2.5e9, amplitude=2e-5)
    with pytest.raises(ringmeas.MeasureError):
        ringmeas.frequency(time, value, 1e-9)


def test_hysteresis_keeps_a_real_swing():
    time, value = sine(2.5e9, amplitude=0.05)
    assert ringmeas.frequency(time, value, 1e-9) == pytest.approx(2.5e9, rel=1e-3)


def test_falling_edges_are_not_rising_ones():
    time, value = pulse(2.5e9, 0.3)
    rises = ringmeas.crossings(time, value, 0.6, "rise", hysteresis=0.1)
    falls = ringmeas.crossings(time, value, 0.6, "fall", hysteresis=0.1)
    assert rises[0] == pytest.approx(0.4e-9, abs=2e-12)
    assert falls[0] == pytest.approx(0.12e-9, abs=2e-12)
    assert falls[1] == pytest.approx(0.52e-9, abs=2e-12)
