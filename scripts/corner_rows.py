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
missing, unparsed or out of its limits. With --pending, a row whose key
NAME:spec:ROW stands in that list is still judged and printed, and its miss
is listed without failing, as the sign-off treats it.

    python3 scripts/corner_rows.py [--pending PENDING NAME] LIMITS SIM_OUTPUT BENCH CORNER ROW [ROW ...]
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
    """Figures of the line 'BENCH CORNER: a=1, b=2' that signoff sim prints.

    A run whose measurement script failed ('BENCH CORNER: the post of bench
    BENCH exited with N: ...') printed no figure, so every row is a miss.
    """
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise RowError(f"{len(lines)} summary lines for {bench} at {corner}, one needed")
    if re.match(rf"\s*the post of bench {re.escape(bench)} exited with \d+: ", lines[0][len(prefix):]):
        return {}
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
    """(ok, value); a figure the run did not print is a miss with value None."""
    bench_name, name = spec["figure"].split(".", 1)
    if bench_name != bench:
        raise RowError(f"row {spec['name']} is on bench {bench_name}, not {bench}")
    value = figures.get(name)
    if value is None:
        return False, None
    low, high = spec.get("min"), spec.get("max")
    ok = (low is None or value >= low) and (high is None or value <= high)
    return ok, value


def read_pending(path, name):
    """Rows of NAME that the pending list names as NAME:spec:ROW."""
    rows = set()
    with open(path) as handle:
        for line in handle:
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
                rows.add(parts[2])
    return rows


def main(argv):
    args = list(argv[1:])
    pending_path = name = None
    if args[:1] == ["--pending"]:
        if len(args) < 3:
            print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
            return 2
        pending_path, name, args = args[1], args[2], args[3:]
    if len(args) < 5:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    limits, output, bench, corner, rows = args[0], args[1], args[2], args[3], args[4:]
    try:
        specs = read_limits(limits, rows)
        pending = read_pending(pending_path, name) if pending_path else set()
        with open(output) as handle:
            figures = read_figures(handle.read(), bench, corner)
        failed = 0
        for spec in specs:
            ok, value = judge(spec, figures, bench)
            shown = "no value" if value is None else f"{value:g}"
            if ok:
                print(f"met {spec['name']} = {shown} at {corner}")
            elif spec["name"] in pending:
                print(f"MISSED {spec['name']} = {shown} at {corner} (pending)")
            else:
                print(f"MISSED {spec['name']} = {shown} at {corner}")
                failed += 1
    except (OSError, RowError, KeyError) as error:
        print(f"corner_rows: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
