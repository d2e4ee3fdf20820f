#!/usr/bin/env python3
# ==============================================================================
# crossings.py
# Table of crossing-corner figures against their limits
# ==============================================================================

import argparse
import csv
import os
import re
import sys
import tomllib


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_rows(config, benches):
    """The [[spec]] rows of the configuration whose figure one of these benches prints."""
    try:
        with open(config, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{config}: {error}") from None
    rows = [spec for spec in specs if spec["figure"].split(".", 1)[0] in benches]
    for spec in rows:
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"row {spec['name']} has no limit")
    idle = [bench for bench in benches if not any(spec["figure"].startswith(bench + ".") for spec in rows)]
    if idle:
        raise CrossingError(f"no row in {config} reads bench {', '.join(idle)}")
    return rows


def read_values(run_dir, bench, corner):
    """{row: [values]} from the values.csv of one signoff sim, or None when it wrote none."""
    path = os.path.join(run_dir, bench, corner, "spec", "values.csv")
    if not os.path.isfile(path):
        return None
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["where"].split()[0] != corner:
                raise CrossingError(f"{path}: a value at {record['where']}, not at {corner}")
            try:
                number = float(record["value"])
            except ValueError:
                raise CrossingError(f"{path}: {record['row']} = {record['value']} is not a number") from None
            values.setdefault(record["row"], []).append(number)
    return values


def read_reason(run_dir, bench, corner, name):
    """Why signoff sim gave a row no value, from its printed output."""
    path = os.path.join(run_dir, bench, f"{corner}.log")
    if not os.path.isfile(path):
        return f"no output {path}"
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"(?m)^row {re.escape(name)}, not measured: (.*)$", text)
    if match:
        return match.group(1)
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else f"{path} is empty"


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def margin(spec, value):
    bars = [value - spec["min"]] if "min" in spec else []
    bars += [spec["max"] - value] if "max" in spec else []
    return min(bars)


def worst(spec, values):
    return min(values, key=lambda value: margin(spec, value))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f">= {spec['min']:g}{unit}"
    return f"<= {spec['max']:g}{unit}"


def judge(run_dir, rows, corners):
    """Cells of the table, the notes on missing values and the count of misses."""
    found = {}
    cells, notes, misses = {}, [], 0
    for spec in rows:
        bench = spec["figure"].split(".", 1)[0]
        for corner in corners:
            if (bench, corner) not in found:
                found[bench, corner] = read_values(run_dir, bench, corner)
            values = (found[bench, corner] or {}).get(spec["name"])
            if not values:
                cells[spec["name"], corner] = "no value"
                notes.append(f"{spec['name']} at {corner}: {read_reason(run_dir, bench, corner, spec['name'])}")
                misses += 1
                continue
            value = worst(spec, values)
            text = f"{value:.4g}"
            if margin(spec, value) < 0:
                text += " MISSED"
                misses += 1
            cells[spec["name"], corner] = text
    return cells, notes, misses


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(rows, corners, cells):
    """An reStructuredText simple table: row, limit, one column a corner."""
    head = ["row", "limit", *corners]
    body = [[spec["name"], limit_text(spec), *(cells[spec["name"], corner] for corner in corners)] for spec in rows]
    widths = [max(len(line[column]) for line in [head, *body]) for column in range(len(head))]
    rule = " ".join("=" * width for width in widths)

    def line(fields):
        return " ".join(field.ljust(width) for field, width in zip(fields, widths)).rstrip()

    return [rule, line(head), rule, *map(line, body), rule]


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("config")
    parser.add_argument("run_dir")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv[1:])
    try:
        rows = read_rows(args.config, args.benches)
        cells, notes, misses = judge(args.run_dir, rows, args.corners)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(rows, args.corners, cells)))
    if notes:
        print()
        print("\n".join(f"- {note}" for note in notes))
    print()
    print(f"{misses} of {len(rows) * len(args.corners)} figures missed or gave no value")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
