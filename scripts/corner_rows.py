#!/usr/bin/env python3
# ==============================================================================
# corner_rows.py
# Judges sampled rows at a corner that the sign-off does not run them at
# ==============================================================================
"""Read the summary line of one `signoff sim BENCH --corner C --samples 0`
and judge the named rows against the locked limits.

`signoff run` judges a row that has mismatch samples on the typical samples
alone and does not run it at the other corners. This script stands in for
those corners until the tool does, and judges nothing else. It reads the
limits from the project's copy of the lock, and fails on any figure that is
missing, unparsed or out of its limits.

    python3 scripts/corner_rows.py LIMITS SIM_OUTPUT BENCH CORNER ROW [ROW ...]
"""

import re
import sys
import tomllib


class RowError(Exception):
    """A figure is missing or unreadable."""


def read_limits(path, rows):
    with open(path, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    missing = [row for row in rows if row not in specs]
    if missing:
        raise RowError(f"no row {', '.join(missing)} in {path}")
    return [specs[row] for row in rows]


def read_figures(text, bench, corner):
    """Figures of the line 'BENCH CORNER: a=1, b=2' that signoff sim prints."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise RowError(f"{len(lines)} summary lines for {bench} at {corner}, one needed")
    figures = {}
    for item in lines[0][len(prefix):].split(","):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*", item)
        if not match:
            raise RowError(f"unparsed item '{item.strip()}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            figures[match.group(1)] = None
    return figures


def judge(spec, figures, bench):
    bench_name, name = spec["figure"].split(".", 1)
    if bench_name != bench:
        raise RowError(f"row {spec['name']} is on bench {bench_name}, not {bench}")
    value = figures.get(name)
    if value is None:
        raise RowError(f"no value for {name}")
    low, high = spec.get("min"), spec.get("max")
    ok = (low is None or value >= low) and (high is None or value <= high)
    return ok, value


def main(argv):
    if len(argv) < 6:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    limits, output, bench, corner, rows = argv[1], argv[2], argv[3], argv[4], argv[5:]
    try:
        specs = read_limits(limits, rows)
        with open(output) as handle:
            figures = read_figures(handle.read(), bench, corner)
        failed = 0
        for spec in specs:
            ok, value = judge(spec, figures, bench)
            print(f"{'met' if ok else 'MISSED'} {spec['name']} = {value:g} at {corner}")
            failed += not ok
    except (OSError, RowError, KeyError) as error:
        print(f"corner_rows: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
