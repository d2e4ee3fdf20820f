#!/usr/bin/env python3
# ==============================================================================
# step_check.py
# Figures at two maximum time steps, compared
# ==============================================================================

"""Compare the figures of the same benches run at a maximum step and at half of it.

Each run folder is signoff sim's (SPEC/BENCH/CORNER/post.log, the post
script's output); signoff sim --at tmax=1p names the fine runs'
folders CORNER_tmax_1p. A figure whose name ends in _pct is itself a percentage and
is compared in points; every other figure by its change in percent. Any change
over the limit, a missing run, or a figure that is missing or unreadable in
either run fails.
"""

import argparse
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class StepCheckError(Exception):
    pass


def read_figures(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StepCheckError(f"{path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise StepCheckError(f"{path}: unreadable figure in '{line.strip()}'") from None
    if not figures:
        raise StepCheckError(f"{path}: no figure")
    return figures


def change(name, coarse, fine):
    """Change from coarse to fine: points for a _pct figure, else percent."""
    if name.endswith("_pct"):
        return abs(fine - coarse)
    if coarse == 0:
        raise StepCheckError(f"{name} is zero at the coarse step")
    return abs(fine - coarse) / abs(coarse) * 100


def compare(coarse_dir, fine_dir, benches, corners, limit, fine_suffix=""):
    rows, failures = [], []
    for bench in benches:
        for corner in corners:
            coarse = read_figures(os.path.join(coarse_dir, "spec", bench, corner, "post.log"))
            fine = read_figures(os.path.join(fine_dir, "spec", bench, corner + fine_suffix, "post.log"))
            if set(coarse) != set(fine):
                raise StepCheckError(f"{bench} at {corner}: figures differ between the runs "
                                     f"({sorted(set(coarse) ^ set(fine))})")
            for name in sorted(coarse):
                moved = change(name, coarse[name], fine[name])
                rows.append((bench, corner, name, coarse[name], fine[name], moved))
                if moved > limit:
                    failures.append(f"{bench}.{name} at {corner} moved {moved:.3f}")
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("coarse_dir")
    parser.add_argument("fine_dir")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--limit", type=float, default=0.5)
    parser.add_argument("--fine-suffix", default="",
                        help="ending of the fine runs' corner folders, as signoff sim --at names them")
    args = parser.parse_args(argv)
    try:
        rows, failures = compare(args.coarse_dir, args.fine_dir, args.benches, args.corners, args.limit,
                                 args.fine_suffix)
    except StepCheckError as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':8} {'corner':18} {'figure':14} {'step':>12} {'half step':>12} {'change':>8}")
    for bench, corner, name, coarse, fine, moved in rows:
        unit = "pt" if name.endswith("_pct") else "%"
        print(f"{bench:8} {corner:18} {name:14} {coarse:12.5g} {fine:12.5g} {moved:6.3f} {unit}")
    for failure in failures:
        print(f"step_check: {failure}, more than {args.limit}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
