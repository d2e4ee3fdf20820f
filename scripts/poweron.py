#!/usr/bin/env python3
# ==============================================================================
# poweron.py
# Ring start at the gate's enable after power-up
# ==============================================================================

import os
import sys

import numpy as np

from ringmeas import (HYSTERESIS, MeasureError, column, crossings, differential,
                      mode_ok, read_wrdata, startup_time)

# the ring must be in its mode this long after ring_en rises, judged over WINDOW
SETTLE = 20e-9
WINDOW = 12e-9


# ------------------------------------------------------------------------------
# Bias at enable
# ------------------------------------------------------------------------------

def value_at(time, value, when):
    """value linearly interpolated at when, which must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e9:.2f} ns lies outside the record")
    return float(np.interp(when, time, value))


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def rise_time(time, value):
    """Time where value first rises through half its final value."""
    edges = crossings(time, value, level=0.5 * value[-1], edge="rise")
    if value[-1] <= 0 or len(edges) == 0:
        raise MeasureError("ring_en never rises")
    return edges[0]


def mode_in_window(time, stages, start, band, length=WINDOW):
    """mode_ok over start to start + length, 0 unless the ring runs from start on."""
    if time[-1] < start + length:
        raise MeasureError(f"the record ends {(time[-1] - start) * 1e9:.2f} ns after the mode "
                           f"window opens, {length * 1e9:.0f} ns needed")
    keep = (time >= start) & (time <= start + length)
    cropped = [stage[keep] for stage in stages]
    ok, freq, lags = mode_ok(time[keep], cropped, start, band)
    if ok:
        first = crossings(time[keep], cropped[-1], edge="rise", hysteresis=HYSTERESIS)[0]
        if first - start > 1.0 / band[0]:
            ok = 0
    return ok, freq, lags


def largest_step(time, start):
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError("no fine steps recorded")
    return float(np.diff(time[keep]).max())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench_poweron(folder):
    waves = read_wrdata(os.path.join(folder, "poweron.dat"))
    time = column(waves, "time")
    band = (float(column(waves, "band_low")[0]), float(column(waves, "band_high")[0]))
    fine_from = float(column(waves, "fine_from")[0])
    step_limit = float(column(waves, "step_limit")[0])
    enable = rise_time(time, column(waves, "ring_en"))

    # the kick and the ring must lie inside the fine part of the run
    if fine_from >= enable:
        raise MeasureError(f"fine steps start at {fine_from * 1e9:.2f} ns, after ring_en rises "
                           f"at {enable * 1e9:.2f} ns")
    step = largest_step(time, fine_from)
    if step > step_limit * (1 + 1e-6):
        raise MeasureError(f"step of {step * 1e12:.3f} ps after {fine_from * 1e9:.2f} ns, "
                           f"{step_limit * 1e12:.3f} ps allowed")

    cm_error = value_at(time, column(waves, "oc") - column(waves, "vcm"), enable)
    servo_error = value_at(time, column(waves, "ysum") - column(waves, "yref"), enable)
    stages = [differential(waves, stage) for stage in (1, 2, 3, 4)]
    ok, freq, lags = mode_in_window(time, stages, enable + SETTLE, band)
    figures = {
        "t_enable_us": enable * 1e6,
        "cm_error_mv": abs(cm_error) * 1e3,
        "servo_error_mv": abs(servo_error) * 1e3,
        "max_step_ps": step * 1e12,
        "mode_ok": ok,
    }
    if ok:
        figures["t_full_ns"] = startup_time(time, stages[3], enable) * 1e9
        figures["f_ghz"] = freq / 1e9
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: poweron.py (reads poweron.dat in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = bench_poweron(folder)
    except MeasureError as error:
        print(f"poweron: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
