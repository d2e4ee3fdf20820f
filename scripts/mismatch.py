#!/usr/bin/env python3
# ==============================================================================
# mismatch.py
# Mismatch spread of the tune bench's samples
# ==============================================================================

import math
import os
import sys

import numpy as np

# design targets of sigma/mean, in percent
TARGETS = {
    "f_low_ghz":  2.5,
    "f_high_ghz": 2.5,
    "swing_mv":   10.0,
}

USAGE = "usage: mismatch.py RUN_DIR CORNER SAMPLES"


class SampleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def sample_folder(run_dir, corner, seed):
    """Run folder of one sample, named as signoff sim names it."""
    return os.path.join(run_dir, "spec", "tune", f"{corner}_sample_{seed}")


def read_figures(path):
    """The 'name = number' lines that the bench's post script printed."""
    if not os.path.isfile(path):
        raise SampleError(f"no file {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, text = line.partition("=")
            name = name.strip()
            if not equals or name not in TARGETS:
                continue
            if name in figures:
                raise SampleError(f"{path}: {name} printed twice")
            try:
                value = float(text)
            except ValueError:
                raise SampleError(f"{path}: {name} = {text.strip()} is not a number") from None
            if not math.isfinite(value):
                raise SampleError(f"{path}: {name} = {text.strip()} is not finite")
            figures[name] = value
    return figures


def read_samples(run_dir, corner, count):
    """{figure: values of seeds 1..count}; every sample must give every figure."""
    values = {name: [] for name in TARGETS}
    errors = []
    for seed in range(1, count + 1):
        path = os.path.join(sample_folder(run_dir, corner, seed), "post.log")
        try:
            figures = read_figures(path)
        except SampleError as error:
            errors.append(f"sample {seed}: {error}")
            continue
        for name in TARGETS:
            if name in figures:
                values[name].append(figures[name])
            else:
                errors.append(f"sample {seed}: no {name} in {path}")
    if errors:
        raise SampleError("\n".join(errors))
    return {name: np.array(found) for name, found in values.items()}


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def spread(values):
    """(mean, sigma, sigma/mean in percent), sigma with n - 1 (sample standard deviation)."""
    if len(values) < 2:
        raise SampleError("two or more samples are needed for a sigma")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    if sigma == 0:
        raise SampleError("every sample gave the same value, so mismatch did not act")
    return mean, sigma, abs(sigma / mean) * 100


def table(values):
    """Lines of the result table and whether every target was met."""
    lines = [f"{'figure':<12} {'samples':>7} {'mean':>10} {'sigma':>10} {'sigma/mean':>11} {'target':>7}  status"]
    met_all = True
    for name, target in TARGETS.items():
        mean, sigma, ratio = spread(values[name])
        met = ratio <= target
        met_all &= met
        lines.append(f"{name:<12} {len(values[name]):>7} {mean:>10.4g} {sigma:>10.4g} "
                     f"{ratio:>10.2f}% {target:>6.1f}%  {'met' if met else 'MISSED'}")
    return lines, met_all


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4 or not argv[3].isdigit():
        print(USAGE, file=sys.stderr)
        return 2
    run_dir, corner, count = argv[1], argv[2], int(argv[3])
    try:
        values = read_samples(run_dir, corner, count)
        lines, met_all = table(values)
    except SampleError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    print(f"tune at {corner}, seeds 1 to {count}, sigma with n - 1")
    print("\n".join(lines))
    return 0 if met_all else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
