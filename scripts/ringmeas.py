#!/usr/bin/env python3
# ==============================================================================
# ringmeas.py
# Ring figures from ngspice waveform dumps
# ==============================================================================

"""Frequency, swing, duty, start-up time and mode of the ring.

Each bench deck dumps its waveforms with `wrdata` (single scale, vector names
on the first line) into its run folder; this script reads the dump and prints
the bench's figures as `name = value`. Any missing file, garbled line or too
short a record raises MeasureError and exits non-zero, so no figure is printed
from a run that did not give one.
"""

import os
import sys

import numpy as np

MIN_CYCLES = 10

# a cycle must swing this far past its threshold either way (V)
HYSTERESIS = 0.01


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a `wrdata` dump written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names on the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name} in the dump (has {', '.join(sorted(waves))})")
    return waves[key]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level=0.0, edge="rise", hysteresis=0.0):
    """Interpolated times where value passes level on the given edge.

    With hysteresis, an edge counts only once value has been beyond
    level -/+ hysteresis on the other side since the last edge, so that
    numerical ringing of a dead circuit gives no cycles.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    sign = 1.0 if edge == "rise" else -1.0
    shifted = sign * (value - level)
    above = shifted > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if hysteresis > 0 and len(index):
        armed = np.zeros(len(shifted), dtype=bool)
        state = False
        low, high = shifted < -hysteresis, shifted > hysteresis
        for i in range(len(shifted)):
            if low[i]:
                state = True
            armed[i] = state
            if high[i]:
                state = False
        keep = []
        last_fire = -1
        for i in index:
            if armed[i] and i > last_fire:
                ahead = np.nonzero(high[i + 1:])[0]
                if len(ahead):
                    keep.append(i)
                    last_fire = i + 1 + ahead[0]
        index = np.array(keep, dtype=int)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, value, start):
    keep = time >= start
    return time[keep], value[keep]


def cycles_after(time, value, start, level=0.0, hysteresis=None):
    if hysteresis is None:
        hysteresis = HYSTERESIS
    edges = crossings(*window(time, value, start), level=level, edge="rise", hysteresis=hysteresis)
    if len(edges) < MIN_CYCLES + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} cycles after {start * 1e9:.2f} ns, "
                           f"{MIN_CYCLES} needed")
    return edges


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def frequency(time, value, start, level=0.0, hysteresis=None):
    """Mean frequency over every whole cycle after start."""
    edges = cycles_after(time, value, start, level, hysteresis)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def swing_pp(time, value, start):
    """Peak-to-peak over whole cycles after start, the lower of first and last half."""
    edges = cycles_after(time, value, start)
    keep = (time >= edges[0]) & (time <= edges[-1])
    t, v = time[keep], value[keep]
    middle = edges[len(edges) // 2]
    halves = [v[t <= middle], v[t >= middle]]
    return min(half.max() - half.min() for half in halves)


def duty(time, value, start, level):
    """Share of each period spent above level, averaged over whole cycles."""
    rises = cycles_after(time, value, start, level)
    falls = crossings(*window(time, value, start), level=level, edge="fall", hysteresis=HYSTERESIS)
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle at {first * 1e9:.3f} ns")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))


def hold_swing(time, value, enable_time):
    """Peak-to-peak before enable: how still the held ring is."""
    keep = time < enable_time
    if keep.sum() < 2:
        raise MeasureError("fewer than two points before enable")
    return float(value[keep].max() - value[keep].min())


def startup_time(time, value, enable_time, share=0.9):
    """Time from enable until the cycle swing first reaches share of its final value."""
    edges = cycles_after(time, value, enable_time)
    final = swing_pp(time, value, edges[-MIN_CYCLES - 2])
    for first, second in zip(edges[:-1], edges[1:]):
        keep = (time >= first) & (time <= second)
        cycle = value[keep]
        if cycle.max() - cycle.min() >= share * final:
            return first - enable_time
    raise MeasureError("swing never reached its final value")


def stage_lags(time, stages, start):
    """Delay of each stage after the one before it, as a share of the period."""
    edges = [cycles_after(time, stage, start) for stage in stages]
    period = (edges[0][-1] - edges[0][0]) / (len(edges[0]) - 1)
    lags = []
    for before, after in zip(edges[:-1], edges[1:]):
        reference = before[len(before) // 2]
        following = after[after > reference]
        if len(following) == 0:
            raise MeasureError("no later edge to compare")
        lags.append(((following[0] - reference) / period) % 1.0)
    return lags, 1.0 / period


def mode_ok(time, stages, start, band, lag=0.125, tolerance=0.04):
    """1 when every stage lags the one before by lag of a period in band, else 0.

    A latched ring or one in the inductive-side twin (each stage leading by an
    eighth of a period) gives 0; neither is an error of the measurement.
    """
    try:
        lags, freq = stage_lags(time, stages, start)
    except MeasureError:
        return 0, 0.0, []
    in_band = band[0] <= freq <= band[1]
    in_step = all(abs(step - lag) <= tolerance for step in lags)
    return int(in_band and in_step), freq, lags


def step_check(time, start, freq, share=0.01):
    """Largest time step after start; an error above share of the period.

    With about 9 points a period ngspice's gear integrator damps the ring, so
    a figure is only taken from a run whose steps stay a hundredth of its
    period.
    """
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two points after {start * 1e9:.2f} ns")
    largest = float(np.diff(time[keep]).max())
    if freq <= 0 or largest > share / freq * (1 + 1e-6):
        raise MeasureError(f"time step {largest * 1e12:.2f} ps after {start * 1e9:.2f} ns is more than "
                           f"{share:.0%} of the {1e12 / max(freq, 1e-30):.1f} ps period")
    return largest


def worst(values, pick):
    """The worst of several values, by pick ('min' or 'max')."""
    if not values:
        raise MeasureError("nothing to pick from")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    raise MeasureError(f"unknown pick {pick}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def differential(waves, stage):
    return column(waves, f"p{stage}") - column(waves, f"n{stage}")


def bench_tune(folder):
    figures = {}
    swings = []
    for end, name in (("low", "f_low_ghz"), ("high", "f_high_ghz")):
        waves = read_wrdata(os.path.join(folder, f"tune_{end}.dat"))
        time = column(waves, "time")
        start = float(column(waves, "settle")[0])
        out = differential(waves, 4)
        freq = frequency(time, out, start)
        step_check(time, start, freq)
        figures[name] = freq / 1e9
        swings.append(swing_pp(time, out, start) * 1e3)
    figures["swing_mv"] = worst(swings, "min")
    return figures


def bench_startup(folder):
    waves = read_wrdata(os.path.join(folder, "startup.dat"))
    time = column(waves, "time")
    enable = float(column(waves, "enable")[0])
    band = (float(column(waves, "band_low")[0]), float(column(waves, "band_high")[0]))
    stages = [differential(waves, stage) for stage in (1, 2, 3, 4)]
    settled = time[-1] - (time[-1] - enable) / 3
    ok, freq, lags = mode_ok(time, stages, settled, band)
    figures = {"hold_mv": hold_swing(time, stages[3], enable) * 1e3, "mode_ok": ok}
    if ok:
        step_check(time, enable, freq)
        figures["t_full_ns"] = startup_time(time, stages[3], enable) * 1e9
        figures["f_ghz"] = freq / 1e9
    return figures


def bench_supply(folder, tunings=("0.2", "0.6", "1.0")):
    """Largest change from 1.08 V to 1.32 V, as a share of the mean of the two.

    shift_pct is the ring frequency's, i2_shift_pct that of I2, read at the
    dump's first point, while the ring is still held.
    """
    shifts, i2_shifts = [], []
    for tuning in tunings:
        freqs, currents = {}, {}
        for supply in ("1.08", "1.32"):
            waves = read_wrdata(os.path.join(folder, f"supply_{tuning}_{supply}.dat"))
            time = column(waves, "time")
            start = float(column(waves, "settle")[0])
            freqs[supply] = frequency(time, differential(waves, 4), start)
            step_check(time, start, freqs[supply])
            currents[supply] = float(column(waves, "i2")[0])
            if currents[supply] <= 0:
                raise MeasureError(f"no I2 at vtune {tuning}, supply {supply}")
        shifts.append(relative_change(freqs["1.08"], freqs["1.32"]))
        i2_shifts.append(relative_change(currents["1.08"], currents["1.32"]))
    return {"shift_pct": worst(shifts, "max"), "i2_shift_pct": worst(i2_shifts, "max")}


def relative_change(low, high):
    """Change from low to high in percent of their mean, sign dropped."""
    return abs(high - low) / ((high + low) / 2) * 100


def bench_restart(folder):
    """A running ring stopped by en and started again.

    stop_mv is the stage 4 swing over the last third of the time en is low,
    and mode_ok the mode after the second enable.
    """
    waves = read_wrdata(os.path.join(folder, "restart.dat"))
    time = column(waves, "time")
    stop = float(column(waves, "disable")[0])
    again = float(column(waves, "reenable")[0])
    band = (float(column(waves, "band_low")[0]), float(column(waves, "band_high")[0]))
    if not stop < again < time[-1]:
        raise MeasureError("disable and re-enable times out of order")
    stages = [differential(waves, stage) for stage in (1, 2, 3, 4)]
    quiet = time > again - (again - stop) / 3
    figures = {"stop_mv": hold_swing(time[quiet], stages[3][quiet], again) * 1e3}
    settled = time[-1] - (time[-1] - again) / 3
    ok, freq, lags = mode_ok(time, stages, settled, band)
    figures["mode_ok"] = ok
    if ok:
        step_check(time, again, freq)
        figures["f_ghz"] = freq / 1e9
    return figures


def bench_duty(folder):
    duties = []
    for end in ("low", "high"):
        waves = read_wrdata(os.path.join(folder, f"duty_{end}.dat"))
        time = column(waves, "time")
        start = float(column(waves, "settle")[0])
        level = float(column(waves, "half")[0])
        clock = column(waves, "clk_out")
        step_check(time, start, frequency(time, clock, start, level=level))
        duties.append(duty(time, clock, start, level) * 100)
    far = max(duties, key=lambda value: abs(value - 50))
    return {"duty_pct": far}


def bench_chip(folder):
    waves = read_wrdata(os.path.join(folder, "chip.dat"))
    time = column(waves, "time")
    start = float(column(waves, "settle")[0])
    ring = frequency(time, differential(waves, 4), start)
    step_check(time, start, ring)
    divided = frequency(time, column(waves, "clkdiv"), start, level=float(column(waves, "half")[0]))
    code = float(column(waves, "codes")[0])
    cycles = float(column(waves, "window")[0])
    reference = float(column(waves, "ref")[0])
    expected = ring * cycles / (16 * reference)
    return {"f_ghz": ring / 1e9, "div_ratio": ring / divided,
            "code_expected": expected, "code_error": abs(code - expected)}


BENCHES = {
    "tune": bench_tune,
    "startup": bench_startup,
    "supply": bench_supply,
    "duty": bench_duty,
    "restart": bench_restart,
    "chip": bench_chip,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: ringmeas.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"ringmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
