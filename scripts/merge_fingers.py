#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py
# Parallel fingers of an extracted netlist as one device
# ==============================================================================

"""Merge the parallel MOS fingers and capacitors of Magic's extracted netlist.

    python3 scripts/merge_fingers.py build/extracted/ring_core.spice OUT

Fingers of one model with the same gate, bulk and drain/source pair (either
way round) and equal l, finger width and other parameters become one device:
w, as, ad, ps and pd are summed and ng counts the fingers. The merged device
takes the name and the drain/source order of its first finger. A finger written
the other way round gives its as and ps to the merged drain, and its ad and pd
to the merged source, so that each junction stays on the net it was drawn on.
Capacitors between the same two nets become one, with the sum of their values.
Resistors, comments, the port line and every net name are copied as they are.

With --multiplier, fingers with equal parameters are written as m copies of one
finger instead, whose as, ad, ps and pd are the group's sums divided by m. Note
that the kit divides the outer fringe capacitance (cfrw) by ng, so a device of
ng fingers has less gate and drain capacitance than the same fingers as separate
devices. Copies simulate like Magic's separate fingers.
"""

import argparse
import os
import re
import sys

MOS_MODELS    = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KEPT_MODELS   = {"rppd", "rhigh", "rsil"}
JUNCTIONS     = ("as", "ad", "ps", "pd")
SUMMED        = {"w", "ng"} | set(JUNCTIONS)

NOTE = "* parallel fingers and capacitors merged by scripts/merge_fingers.py"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)


class MergeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def read_lines(path):
    """Lines of the file with continuation lines joined, each with its line number."""
    if not os.path.isfile(path):
        raise MergeError(f"no netlist {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        raw = handle.read().splitlines()
    if not any(line.strip() for line in raw):
        raise MergeError(f"{path}: empty netlist")

    lines = []
    for index, line in enumerate(raw, 1):
        if line.lstrip().startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise MergeError(f"{path}:{index}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((index, line))
    return lines


def parameters(tokens, where):
    result = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise MergeError(f"{where}: not a parameter: {token!r}")
        if name.lower() in result:
            raise MergeError(f"{where}: parameter {name} given twice")
        result[name.lower()] = (name, value)
    return result


def parse_subcircuit_instance(tokens, where):
    """An X line as (kind, nodes, model, parameters); kind is mos or kept."""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2 or tokens[1:len(names) + 1] != names:
        raise MergeError(f"{where}: cannot parse instance line")
    model = names[-1]
    nodes = names[:-1]
    params = parameters(tokens[len(names) + 1:], where)

    if model.lower() in KEPT_MODELS:
        if len(nodes) != 3:
            raise MergeError(f"{where}: {model} needs 3 nodes, has {len(nodes)}")
        return "kept", nodes, model, params
    if model.lower() not in MOS_MODELS:
        raise MergeError(f"{where}: unknown element model {model}")
    if len(nodes) != 4:
        raise MergeError(f"{where}: {model} needs 4 nodes, has {len(nodes)}")
    for name in ("w", "l") + JUNCTIONS:
        if name not in params:
            raise MergeError(f"{where}: {model} without {name}")
    return "mos", nodes, model, params


def parse(path):
    """The netlist as a list of items in file order.

    Each item is ("text", line), ("mos", ...), or ("cap", ...). Items carry a
    scope number so that nothing is merged across subcircuits.
    """
    items = []
    scope = 0
    inside = False
    for index, line in read_lines(path):
        where = f"{path}:{index}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            items.append(("text", line))
            continue

        head = tokens[0].lower()
        if head == ".subckt":
            if inside or len(tokens) < 2:
                raise MergeError(f"{where}: cannot parse .subckt line")
            inside = True
            scope += 1
            items.append(("text", line))
        elif head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends without .subckt")
            inside = False
            scope += 1
            items.append(("text", line))
        elif head == ".end":
            items.append(("text", line))
        elif head.startswith("."):
            raise MergeError(f"{where}: unexpected control line {tokens[0]}")

        elif head[0] == "x":
            kind, nodes, model, params = parse_subcircuit_instance(tokens, where)
            if kind == "kept":
                items.append(("text", line))
            else:
                items.append(("mos", scope, tokens[0], nodes, model, params, where, line))
        elif head[0] == "c":
            if len(tokens) != 4:
                raise MergeError(f"{where}: cannot parse capacitor line")
            items.append(("cap", scope, tokens[0], tokens[1], tokens[2],
                          number(tokens[3], where), line))
        elif head[0] == "r":
            if len(tokens) != 4:
                raise MergeError(f"{where}: cannot parse resistor line")
            number(tokens[3], where)
            items.append(("text", line))
        else:
            raise MergeError(f"{where}: unknown element {tokens[0]}")

    if inside:
        raise MergeError(f"{path}: .subckt without .ends")
    if not any(item[0] != "text" for item in items):
        raise MergeError(f"{path}: no device found")
    return items


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def key_value(value):
    return f"{value:.6e}"


def mos_key(item, multiplier):
    _, scope, _, (drain, gate, source, bulk), model, params, where, _ = item
    if multiplier:
        summed = {"m"} | set(JUNCTIONS)
        width = ()
    else:
        summed = SUMMED
        fingers = number(params["ng"][1], where) if "ng" in params else 1.0
        width = (key_value(number(params["w"][1], where) / fingers),)
    others = tuple(sorted((name, key_value(number(value, where)))
                          for name, (_, value) in params.items() if name not in summed))
    return (scope, model.lower(), gate, bulk, tuple(sorted((drain, source)))) + width + others


def merge_mos(fingers, multiplier):
    """One device line for a group of parallel fingers."""
    _, _, name, nodes, model, params, _, line = fingers[0]
    if len(fingers) == 1:
        return line
    drain = nodes[0]
    total = {"w": 0.0, "ng": 0.0, "m": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    for _, _, _, (finger_drain, _, _, _), _, finger_params, where, _ in fingers:
        value = {name: number(text, where) for name, (_, text) in finger_params.items()
                 if name in SUMMED | {"m"}}
        value.setdefault("ng", 1.0)
        value.setdefault("m", 1.0)
        copies = value["m"] if multiplier else 1.0

        # junctions follow their nets, not the finger's pin order
        swapped = finger_drain != drain
        total["w"]  += value["w"]
        total["ng"] += value["ng"]
        total["m"]  += value["m"]
        total["as"] += copies * value["ad" if swapped else "as"]
        total["ad"] += copies * value["as" if swapped else "ad"]
        total["ps"] += copies * value["pd" if swapped else "ps"]
        total["pd"] += copies * value["ps" if swapped else "pd"]

    # with m the junctions are those of one copy
    share = total["m"] if multiplier else 1.0
    written = {
        "as": f"{total['as'] / share * 1e12:.9g}p",
        "ad": f"{total['ad'] / share * 1e12:.9g}p",
        "ps": f"{total['ps'] / share * 1e6:.9g}u",
        "pd": f"{total['pd'] / share * 1e6:.9g}u",
    }
    if multiplier:
        count = ("m", f"{round(total['m'])}")
    else:
        count = ("ng", f"{round(total['ng'])}")
        written["w"] = f"{total['w'] * 1e6:.9g}u"
    written[count[0]] = count[1]

    out = []
    for lower, (original, value) in params.items():
        out.append(f"{original}={written.get(lower, value)}")
        if lower == "l" and count[0] not in params:
            out.append(f"{count[0]}={count[1]}")
    return " ".join([name, *nodes, model, *out])


def merge(items, multiplier=False):
    """Output lines and counts of the merge."""
    mos_groups = {}
    cap_groups = {}
    for item in items:
        if item[0] == "mos":
            mos_groups.setdefault(mos_key(item, multiplier), []).append(item)
        elif item[0] == "cap":
            scope, first, second = item[1], item[3], item[4]
            cap_groups.setdefault((scope, tuple(sorted((first, second)))), []).append(item)

    lines = []
    for item in items:
        if item[0] == "text":
            lines.append(item[1])
        elif item[0] == "mos":
            group = mos_groups[mos_key(item, multiplier)]
            if group[0] is item:
                lines.append(merge_mos(group, multiplier))
        else:
            group = cap_groups[(item[1], tuple(sorted((item[3], item[4]))))]
            if len(group) == 1:
                lines.append(item[6])
            elif group[0] is item:
                total = sum(cap[5] for cap in group)
                lines.append(f"{item[2]} {item[3]} {item[4]} {total:.9g}")

    # the note goes below a leading title comment
    lines.insert(1 if lines[0].startswith("*") else 0, NOTE)

    counts = {
        "fingers":      sum(len(group) for group in mos_groups.values()),
        "devices":      len(mos_groups),
        "capacitors":   sum(len(group) for group in cap_groups.values()),
        "merged_caps":  len(cap_groups),
        "capacitance":  sum(item[5] for item in items if item[0] == "cap"),
    }
    return lines, counts


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(path, lines):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = f"{path}.tmp"
    with open(temporary, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel fingers and capacitors")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    parser.add_argument("--multiplier", action="store_true",
                        help="write m copies of one finger in place of ng fingers")
    args = parser.parse_args(argv)

    try:
        lines, counts = merge(parse(args.netlist), args.multiplier)
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1

    write(args.output, lines)
    print(f"merge_fingers: {counts['fingers']} MOS fingers into {counts['devices']} devices, "
          f"{counts['capacitors']} capacitors into {counts['merged_caps']}, "
          f"{counts['capacitance'] * 1e15:.3f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
