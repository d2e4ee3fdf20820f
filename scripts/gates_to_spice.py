#!/usr/bin/env python3
"""Turn a flat Yosys JSON gate netlist into one SPICE .subckt of kit cells.

Usage (from the repository root, as rtl/logic.mk runs it):

    python3 scripts/gates_to_spice.py build/logic/test_counter.json \
        --cells $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
        --subckt test_counter_gates -o build/logic/test_counter_gates.sp

Rules
  * Every cell's nodes are written in the order of its .subckt line in the
    cell file, read from that file (never from the JSON's pin order).
  * Supply pins (VDD, VSS) of a cell take the subcircuit's vdd and vss.
  * Ports: the top module's ports in declaration order, buses expanded LSB
    first as name+index (win[1:0] -> win0 win1), then vdd vss.
  * Constants: a constant bit on a cell pin goes to vdd or vss; an output
    port that is a constant is driven by a tie cell; an output port that
    shares its net with an earlier port is driven through a buffer cell.
  * It fails (exit status 1, a message on stderr, no output file written) on
    a missing or unparsable file, an unknown cell, a pin missing on either
    side, a multi-bit cell pin, an undefined (x/z) bit or a hierarchical
    netlist.
"""

import argparse
import json
import os
import re
import sys
import tempfile

SUPPLY = {"VDD": "vdd", "VSS": "vss"}
CONST = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    """A problem with the inputs; reported and turned into exit status 1."""


def read_cell_library(path):
    """Return {cell name (lower case): (cell name, [pins in .subckt order])}."""
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            text = fh.read()
    except OSError as exc:
        raise NetlistError(f"cannot read cell file {path}: {exc.strerror}") from exc
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    cells = {}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].lower() != ".subckt":
            continue
        if len(tokens) < 2:
            raise NetlistError(f"{path}: .subckt line without a name: {line!r}")
        name = tokens[1]
        pins = []
        for tok in tokens[2:]:
            if "=" in tok or tok.lower() in ("params:", "param:"):
                break
            pins.append(tok)
        key = name.lower()
        if key in cells:
            raise NetlistError(f"{path}: cell {name} defined twice")
        if len({p.lower() for p in pins}) != len(pins):
            raise NetlistError(f"{path}: cell {name} repeats a pin")
        cells[key] = (name, pins)
    if not cells:
        raise NetlistError(f"{path}: no .subckt found (not a SPICE cell library?)")
    return cells


def read_json(path):
    try:
        with open(path, encoding="utf-8") as fh:
            data = json.load(fh)
    except OSError as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc.strerror}") from exc
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise NetlistError(f"{path}: not valid JSON: {exc}") from exc
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError(f"{path}: not a Yosys JSON netlist (no 'modules' object)")
    return data


def is_blackbox(mod):
    attrs = mod.get("attributes", {}) or {}
    for key in ("blackbox", "whitebox"):
        val = attrs.get(key)
        if val is not None and str(val).strip("0") != "":
            return True
    return False


def pick_top(data, path, top):
    modules = data["modules"]
    if top is not None:
        if top not in modules:
            raise NetlistError(f"{path}: no module {top}")
        return top
    tops = [name for name, mod in modules.items()
            if str((mod.get("attributes") or {}).get("top", "0")).strip("0") != ""]
    if len(tops) == 1:
        return tops[0]
    real = [name for name, mod in modules.items() if not is_blackbox(mod)]
    if len(real) == 1:
        return real[0]
    raise NetlistError(f"{path}: cannot tell the top module (candidates: {', '.join(real) or 'none'}); use --top")


_BAD = re.compile(r"[^A-Za-z0-9_]")


def sanitize(name):
    name = name.lstrip("\\")
    out = _BAD.sub("_", name).strip("_")
    out = re.sub(r"_+", "_", out)
    if not out or not out[0].isalpha():
        out = "n_" + out
    return out


def bit_indices(wire):
    """HDL index of each bit of a Yosys wire, in the JSON's bit order."""
    width = len(wire["bits"])
    offset = int(wire.get("offset", 0))
    if wire.get("upto"):
        return [offset + width - 1 - i for i in range(width)]
    return [offset + i for i in range(width)]


def check_bit(bit, where):
    if isinstance(bit, bool) or not isinstance(bit, (int, str)):
        raise NetlistError(f"{where}: bad net bit {bit!r}")
    if isinstance(bit, str) and bit not in CONST:
        raise NetlistError(f"{where}: undefined bit {bit!r} (run setundef before writing the netlist)")
    return bit


def convert(data, json_path, cells_lib, top=None, subckt=None,
            tiehi=("sg13g2_tiehi", "L_HI"), tielo=("sg13g2_tielo", "L_LO"),
            buf=("sg13g2_buf_1", "A", "X")):
    """Return (subckt name, list of SPICE lines without the header line)."""
    top = pick_top(data, json_path, top)
    mod = data["modules"][top]
    if is_blackbox(mod):
        raise NetlistError(f"{json_path}: top module {top} is a blackbox")
    subckt = subckt or f"{top}_gates"
    used = {"vdd", "vss", "0", "gnd"}           # taken node names, lower case
    names = {}                                  # net bit -> node name
    ports = []                                  # subckt port names in order
    extra = []                                  # tie/buffer instances for ports
    inst_names = set()

    def claim(name):
        base, n = name, 1
        while name.lower() in used:
            n += 1
            name = f"{base}_{n}"
        used.add(name.lower())
        return name

    def new_inst(prefix):
        name = "X" + prefix
        base, n = name, 1
        while name.lower() in inst_names:
            n += 1
            name = f"{base}_{n}"
        inst_names.add(name.lower())
        return name

    def cell_pins(ctype, where):
        entry = cells_lib.get(ctype.lower())
        if entry is None:
            raise NetlistError(f"{where}: unknown cell {ctype} (not in the cell file)")
        return entry

    port_items = mod.get("ports")
    if not isinstance(port_items, dict) or not port_items:
        raise NetlistError(f"{json_path}: module {top} has no ports")
    for pname, port in port_items.items():
        direction = port.get("direction")
        bits = port.get("bits")
        if direction not in ("input", "output", "inout") or not isinstance(bits, list):
            raise NetlistError(f"{json_path}: port {pname} malformed")
        idx = bit_indices(port)
        for bit, i in zip(bits, idx):
            where = f"{json_path}: port {pname}"
            check_bit(bit, where)
            node = sanitize(pname) + (str(i) if len(bits) > 1 else "")
            if node.lower() in used:
                raise NetlistError(f"{where}: port node name {node} clashes with another port")
            used.add(node.lower())
            ports.append(node)
            if isinstance(bit, str):
                if direction == "input":
                    raise NetlistError(f"{where}: input bit tied to constant {bit}")
                cname, pin = tiehi if bit == "1" else tielo
                ref, pins = cell_pins(cname, where)
                conns = {pin: node}
                extra.append((new_inst(f"tie_{node}"), ref, pins, conns, where))
            elif bit in names:
                if direction == "input":
                    raise NetlistError(f"{where}: input shares its net with port node {names[bit]}")
                cname, pin_in, pin_out = buf
                ref, pins = cell_pins(cname, where)
                conns = {pin_in: names[bit], pin_out: node}
                extra.append((new_inst(f"buf_{node}"), ref, pins, conns, where))
            else:
                names[bit] = node

    # internal nets: public names first, then anything else as n<bit>
    netnames = mod.get("netnames") or {}
    ordered = sorted(netnames.items(), key=lambda kv: (bool(kv[1].get("hide_name")), kv[0]))
    for nname, net in ordered:
        bits = net.get("bits")
        if not isinstance(bits, list):
            raise NetlistError(f"{json_path}: net {nname} malformed")
        if net.get("hide_name"):
            continue
        for bit, i in zip(bits, bit_indices(net)):
            if isinstance(bit, int) and bit not in names:
                names[bit] = claim(sanitize(nname) + (f"_{i}" if len(bits) > 1 else ""))

    def node_of(bit, where):
        check_bit(bit, where)
        if isinstance(bit, str):
            return CONST[bit]
        if bit not in names:
            names[bit] = claim(f"n{bit}")
        return names[bit]

    lines = []
    cells = mod.get("cells") or {}
    if not isinstance(cells, dict):
        raise NetlistError(f"{json_path}: cells of {top} malformed")
    for cname, cell in cells.items():
        ctype = cell.get("type")
        where = f"{json_path}: cell {cname} ({ctype})"
        if not isinstance(ctype, str):
            raise NetlistError(f"{where}: no type")
        if ctype in data["modules"] and not is_blackbox(data["modules"][ctype]):
            raise NetlistError(f"{where}: hierarchical netlist, flatten it first")
        ref, pins = cell_pins(ctype, where)
        conns = {}
        for pin, bits in (cell.get("connections") or {}).items():
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} is not one bit")
            conns[pin] = node_of(bits[0], f"{where} pin {pin}")
        prefix = sanitize(cname) if not cell.get("hide_name") and not cname.startswith("$") else "g"
        lines.append(instance(new_inst(prefix), ref, pins, conns, where))
    for inst, ref, pins, conns, where in extra:
        lines.append(instance(inst, ref, pins, conns, where))

    head = [f".subckt {subckt}"] + wrap(ports + ["vdd", "vss"])
    return subckt, head + lines + [f".ends {subckt}"]


def instance(inst, ref, pins, conns, where):
    """One X line: nodes in the cell file's pin order."""
    lower = {k.lower(): (k, v) for k, v in conns.items()}
    if len(lower) != len(conns):
        raise NetlistError(f"{where}: pins differ only in case")
    nodes = []
    for pin in pins:
        hit = lower.pop(pin.lower(), None)
        if hit is not None:
            nodes.append(hit[1])
        elif pin.upper() in SUPPLY:
            nodes.append(SUPPLY[pin.upper()])
        else:
            raise NetlistError(f"{where}: pin {pin} of {ref} is not connected (missing pin)")
    if lower:
        extra = ", ".join(k for k, _ in lower.values())
        raise NetlistError(f"{where}: pin(s) {extra} not on {ref} in the cell file")
    return " ".join([inst] + nodes + [ref])


def wrap(tokens, width=100):
    """Continuation lines for a long .subckt port list."""
    out, line = [], "+"
    for tok in tokens:
        if len(line) + 1 + len(tok) > width and line != "+":
            out.append(line)
            line = "+"
        line += " " + tok
    if line != "+":
        out.append(line)
    return out


def default_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("json", help="flat Yosys JSON netlist (write_json)")
    ap.add_argument("-o", "--out", required=True, help="SPICE file to write")
    ap.add_argument("--cells", default=None,
                    help="kit cell SPICE file (default: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice)")
    ap.add_argument("--top", default=None, help="top module (default: the one Yosys marked top)")
    ap.add_argument("--subckt", default=None, help="subcircuit name (default: TOP_gates)")
    args = ap.parse_args(argv)
    try:
        cells_path = args.cells or default_cells()
        if not cells_path:
            raise NetlistError("no cell file: give --cells or set PDK_ROOT")
        cells_lib = read_cell_library(cells_path)
        data = read_json(args.json)
        subckt, body = convert(data, args.json, cells_lib, top=args.top, subckt=args.subckt)
        header = [f"* Generated by scripts/gates_to_spice.py from {args.json} "
                  f"(cells: {os.path.basename(cells_path)}); do not edit",
                  f"* Needs the kit cells: .include {os.path.basename(cells_path)} "
                  f"and the MOS models (.lib cornerMOSlv.lib mos_tt)"]
        out_dir = os.path.dirname(os.path.abspath(args.out))
        os.makedirs(out_dir, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=out_dir, prefix=".gates_to_spice.")
        try:
            with os.fdopen(fd, "w", encoding="utf-8") as fh:
                fh.write("\n".join(header + body) + "\n")
            umask = os.umask(0)
            os.umask(umask)
            os.chmod(tmp, 0o666 & ~umask)
            os.replace(tmp, args.out)
        except BaseException:
            os.unlink(tmp)
            raise
    except NetlistError as exc:
        print(f"gates_to_spice: error: {exc}", file=sys.stderr)
        return 1
    n_inst = sum(1 for line in body if line.startswith("X"))
    print(f"gates_to_spice: wrote {args.out}: .subckt {subckt}, {n_inst} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
