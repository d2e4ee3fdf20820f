#!/usr/bin/env python3
# ==============================================================================
# coupling.py
# Coupling between the nodes of the ring's CASFAI loads
# ==============================================================================

"""Coupling between the x, y and s2 nodes of each load in an extracted netlist."""

import argparse
import os
import re
import sys
from collections import defaultdict

LIMIT_FF = 2.0

STAGES = (1, 2, 3, 4)
SIDES = ("p", "n")
PAIRS = (("x", "y"), ("s2", "y"), ("x", "s2"))
OUTPUTS = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse_value(text):
    """A SPICE number with an optional scale letter, in farads."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(handle):
    """Lines with continuations joined and comments dropped, with the number
    of the line each starts on."""
    joined, start = None, 0
    for number, raw in enumerate(handle, start=1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if joined is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined += " " + line[1:]
            continue
        if joined is not None:
            yield start, joined
        joined, start = line, number
    if joined is not None:
        yield start, joined


def read_netlist(path):
    """Capacitance between each pair of nets, keyed by the pair as a
    frozenset, and the set of every net named in the netlist."""
    if not os.path.isfile(path):
        raise NetlistError(f"no netlist {path}")
    pairs = defaultdict(float)
    nets = set()
    with open(path) as handle:
        for number, line in logical_lines(handle):
            if not line or line.startswith("*"):
                continue
            fields = line.lower().split()
            if fields[0].startswith("."):
                if fields[0] == ".subckt":
                    nets.update(field for field in fields[2:] if "=" not in field)
                continue
            nets.update(field for field in fields[1:] if "=" not in field)
            if not fields[0].startswith("c"):
                continue
            if len(fields) != 4:
                raise NetlistError(f"{path}:{number}: a capacitor line needs two nets and a value: {line}")
            try:
                value = parse_value(fields[3])
            except ValueError as error:
                raise NetlistError(f"{path}:{number}: {error}") from None
            if value < 0:
                raise NetlistError(f"{path}:{number}: negative capacitance: {line}")
            if fields[1] != fields[2]:
                pairs[frozenset(fields[1:3])] += value
    return pairs, nets


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

def coupling(pairs, first, second):
    """Every capacitor between the two nets, in either order (F)."""
    return pairs.get(frozenset((first.lower(), second.lower())), 0.0)


def total(pairs, net):
    """Every capacitor on the net, to ground and to other nets (F)."""
    net = net.lower()
    return sum(value for key, value in pairs.items() if net in key)


def load_nets(stage, side):
    """Flat names of a load's nodes: x and y are the stage's, s2 the load's own."""
    return {"x": f"x{stage}_x{side}", "y": f"x{stage}_y{side}", "s2": f"x{stage}_xl{side}_s2"}


def require(nets, names):
    missing = [name for name in names if name not in nets]
    if missing:
        raise NetlistError(f"not in the netlist: {', '.join(missing)}")


def load_table(pairs, nets):
    """A row for each load: its name, the pairs' couplings and the nodes'
    totals, all in fF."""
    rows = []
    for stage in STAGES:
        for side in SIDES:
            names = load_nets(stage, side)
            require(nets, names.values())
            couplings = {(a, b): 1e15 * coupling(pairs, names[a], names[b]) for a, b in PAIRS}
            totals = {node: 1e15 * total(pairs, name) for node, name in names.items()}
            rows.append({"load": f"x{stage} {side}", "nets": names,
                         "coupling": couplings, "total": totals})
    return rows


def worst(rows):
    """The load and pair of the largest coupling, and its value (fF)."""
    found = None
    for row in rows:
        for pair, value in row["coupling"].items():
            if found is None or value > found[2]:
                found = (row, pair, value)
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(pairs, nets, limit):
    rows = load_table(pairs, nets)
    require(nets, OUTPUTS)
    heads = [f"{a}-{b}" for a, b in PAIRS] + ["x", "y", "s2"]
    print("load  " + "".join(f"{head + ' fF':>11}" for head in heads))
    for row in rows:
        values = [row["coupling"][pair] for pair in PAIRS] + [row["total"][node] for node in ("x", "y", "s2")]
        print(f"{row['load']:<6}" + "".join(f"{value:11.2f}" for value in values))
    print()
    print("net   total fF")
    for net in OUTPUTS:
        print(f"{net:<6}{1e15 * total(pairs, net):8.1f}")
    print()
    row, (a, b), value = worst(rows)
    print(f"worst: {row['nets'][a]} to {row['nets'][b]}, {value:.2f} fF (limit {limit:.2f} fF)")
    over = [(row, pair) for row in rows for pair in PAIRS if round(row["coupling"][pair], 6) >= limit]
    for row, (a, b) in over:
        print(f"over the limit: {row['nets'][a]} to {row['nets'][b]}, {row['coupling'][(a, b)]:.2f} fF")
    return not over


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=LIMIT_FF, help="largest coupling allowed, fF (exclusive)")
    args = parser.parse_args(argv)
    try:
        pairs, nets = read_netlist(args.netlist)
        passed = report(pairs, nets, args.limit)
    except NetlistError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 2
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
