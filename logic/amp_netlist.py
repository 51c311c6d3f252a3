#!/usr/bin/env python3
"""Amplify-mode copy of a mapped netlist: cells held constant by fixed inputs taken out.

    python3 logic/amp_netlist.py NETLIST.json LIBERTY OUT.json --top needa_ctrl --fix "alc=0 clk=0" \
        [--name needa_ctrl_amp]

Every net starts unknown and the fixed inputs take their levels; the kit cells are then evaluated
from their Liberty functions in three-valued logic until nothing changes. A flop or latch is known
only while its clear or preset holds it, or a latch while it is open; an integrated clock gate's
output only while its clock is low. A cell whose every output is then known is taken out, unless it
drives an output port, and each net it drove that something still reads is tied by a kit conb cell
of its own. Cells left driving nothing are taken out too. A port stays driven by its own cell, since
a tie cell's few ohms on a port line stopped a whole-circuit transient with 'Timestep too small'.
The result is written in the same Yosys JSON form, with the same ports, as module --name (default:
the top's own name).
"""

import argparse
import copy
import json
import re
import sys

TIE = "sky130_fd_sc_hd__conb_1"


class AmpError(Exception):
    pass


# ---- Liberty --------------------------------------------------------------------------------

def _block(text, start):
    """Returns the end index of the brace block that opens at or after start."""
    depth = 0
    i = text.index("{", start)
    while i < len(text):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i
        i += 1
    raise AmpError("unbalanced braces in the Liberty file")


def _attr(body, name):
    m = re.search(r"\b" + name + r'\s*:\s*"([^"]*)"', body)
    return m.group(1) if m else None


def _groups(body, kind):
    """(name, text) of each top-level group `kind (...) { ... }` in body."""
    out = []
    for m in re.finditer(r"\b" + kind + r"\s*\(([^)]*)\)\s*\{", body):
        end = _block(body, m.end() - 1)
        out.append((m.group(1).strip().strip('"'), body[m.end():end]))
    return out


def read_cells(path, names):
    """Returns {cell: model} for the named cells of a Liberty file."""
    text = open(path, encoding="utf-8").read()
    cells = {}
    for name in names:
        m = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not m:
            raise AmpError(f"cell {name} not in {path}")
        body = text[m.end():_block(text, m.end() - 1)]
        model = {"outputs": {}, "inputs": [], "ff": None, "latch": None, "icg": None}
        for pin, ptext in _groups(body, "pin"):
            way = re.search(r"\bdirection\s*:\s*\"?(\w+)", ptext).group(1)
            if way == "input":
                model["inputs"].append(pin)
            elif way == "output":
                model["outputs"][pin] = _attr(ptext, "function") or _attr(ptext, "state_function")
        for kind in ("ff", "latch"):
            groups = _groups(body, kind)
            if groups:
                states, gtext = groups[0]
                iq, iqn = [s.strip().strip('"') for s in states.split(",")]
                model[kind] = {"iq": iq, "iqn": iqn, **{k: _attr(gtext, k) for k in
                               ("clear", "preset", "enable", "data_in", "clocked_on", "next_state")}}
        icg = _attr(body, "clock_gating_integrated_cell")
        if icg is not None:
            if icg != "latch_posedge":
                raise AmpError(f"cell {name}: clock gate kind {icg} not handled")
            model["icg"] = True
        for pin, func in model["outputs"].items():
            if func is None:
                raise AmpError(f"cell {name}: output {pin} has no function")
        cells[name] = model
    return cells


# ---- three-valued logic (0, 1, None for unknown) ---------------------------------------------

def _not(a):
    return None if a is None else 1 - a


def _and(a, b):
    if a == 0 or b == 0:
        return 0
    return None if a is None or b is None else 1


def _or(a, b):
    if a == 1 or b == 1:
        return 1
    return None if a is None or b is None else 0


def _xor(a, b):
    return None if a is None or b is None else a ^ b


def parse_function(expr):
    """Compiles a Liberty Boolean function into f(values) -> 0, 1 or None."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'()&*|+^]", expr)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def primary():
        tok = take()
        if tok == "!":
            inner = primary()
            f = lambda v: _not(inner(v))  # noqa: E731
        elif tok == "(":
            f = disjunction()
            if take() != ")":
                raise AmpError(f"unbalanced function {expr!r}")
        elif tok in ("0", "1"):
            value = int(tok)
            f = lambda v: value  # noqa: E731
        elif re.match(r"[A-Za-z_]", tok):
            f = lambda v, n=tok: v[n]  # noqa: E731
        else:
            raise AmpError(f"can't read function {expr!r}")
        while peek() == "'":
            take()
            f = (lambda g: lambda v: _not(g(v)))(f)
        return f

    def xor_term():
        f = primary()
        while peek() == "^":
            take()
            g = primary()
            f = (lambda a, b: lambda v: _xor(a(v), b(v)))(f, g)
        return f

    def conjunction():
        f = xor_term()
        while peek() in ("&", "*") or (peek() is not None and (peek() in "!(01" or re.match(r"[A-Za-z_]", peek()))):
            if peek() in ("&", "*"):
                take()
            g = xor_term()
            f = (lambda a, b: lambda v: _and(a(v), b(v)))(f, g)
        return f

    def disjunction():
        f = conjunction()
        while peek() in ("|", "+"):
            take()
            g = conjunction()
            f = (lambda a, b: lambda v: _or(a(v), b(v)))(f, g)
        return f

    result = disjunction()
    if pos != len(tokens):
        raise AmpError(f"can't read function {expr!r}")
    return result


def evaluate(model, pins, compiled):
    """Output values of one cell from its input values (None = unknown)."""
    state = {}
    if model["ff"] or model["latch"]:
        seq = model["ff"] or model["latch"]
        clear = compiled[seq["clear"]](pins) if seq["clear"] else 0
        preset = compiled[seq["preset"]](pins) if seq["preset"] else 0
        if clear == 1 and preset == 0:
            q = 0
        elif preset == 1 and clear == 0:
            q = 1
        elif model["latch"] and clear == 0 and preset == 0 and compiled[seq["enable"]](pins) == 1:
            q = compiled[seq["data_in"]](pins)
        else:
            q = None
        state = {seq["iq"]: q, seq["iqn"]: _not(q)}
    if model["icg"]:
        # latch_posedge: the enable is latched while CLK is low, so GCLK is low whenever CLK is
        state = {"M0": pins["GATE"] if pins["CLK"] == 0 else None}
    values = {**pins, **state}
    return {pin: compiled[func](values) for pin, func in model["outputs"].items()}


# ---- the netlist ----------------------------------------------------------------------------

def amp_module(netlist, top, models, fixed):
    """Returns (new module, removed cell names, tied nets {bit: level})."""
    module = netlist["modules"][top]
    compiled = {}
    for model in models.values():
        exprs = list(model["outputs"].values())
        for seq in (model["ff"], model["latch"]):
            if seq:
                exprs += [seq[k] for k in ("clear", "preset", "enable", "data_in") if seq[k]]
        for e in exprs:
            compiled.setdefault(e, parse_function(e))

    value = {"0": 0, "1": 1}
    for port, level in fixed.items():
        if port not in module["ports"] or module["ports"][port]["direction"] != "input":
            raise AmpError(f"{port} is not an input of {top}")
        value[module["ports"][port]["bits"][0]] = level

    cells = module["cells"]
    for name, cell in cells.items():
        if cell["type"] not in models:
            raise AmpError(f"cell {name}: no model for {cell['type']}")

    def level(bit):
        return value.get(bit)

    # Evaluate to a fixed point: values only go from unknown to known
    changed = True
    while changed:
        changed = False
        for name, cell in cells.items():
            model = models[cell["type"]]
            pins = {p: level(cell["connections"][p][0]) for p in model["inputs"]}
            for pin, out in evaluate(model, pins, compiled).items():
                bit = cell["connections"].get(pin, [None])[0]
                if bit is not None and out is not None and value.get(bit) is None:
                    value[bit] = out
                    changed = True

    out_bits = {b for p in module["ports"].values() if p["direction"] == "output" for b in p["bits"]}
    removed = set()
    for name, cell in cells.items():
        outs = [cell["connections"][p][0] for p in models[cell["type"]]["outputs"] if p in cell["connections"]]
        if all(value.get(b) is not None for b in outs) and not out_bits & set(outs):
            removed.add(name)

    # Take out cells that drive nothing still read, until none is left
    while True:
        read = set(out_bits)
        for name, cell in cells.items():
            if name in removed:
                continue
            for pin in models[cell["type"]]["inputs"]:
                read.add(cell["connections"][pin][0])
        dead = [n for n, c in cells.items() if n not in removed and not any(
            c["connections"][p][0] in read for p in models[c["type"]]["outputs"] if p in c["connections"])]
        if not dead:
            break
        removed.update(dead)

    # Tie each net that a removed cell drove and something still reads
    tied = {}
    for name in removed:
        cell = cells[name]
        for pin in models[cell["type"]]["outputs"]:
            bit = cell["connections"].get(pin, [None])[0]
            if bit is not None and bit in read:
                tied[bit] = value[bit]

    new = copy.deepcopy(module)
    new["cells"] = {n: c for n, c in new["cells"].items() if n not in removed}
    for i, (bit, lvl) in enumerate(sorted(tied.items(), key=lambda kv: str(kv[0]))):
        pin = "HI" if lvl == 1 else "LO"
        new["cells"][f"amp_tie_{i}"] = {
            "hide_name": 0, "type": TIE, "parameters": {}, "attributes": {},
            "port_directions": {"HI": "output", "LO": "output"}, "connections": {pin: [bit]}}
    return new, sorted(removed), tied


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys write_json of the mapped netlist")
    ap.add_argument("liberty", help="the kit's Liberty file")
    ap.add_argument("out", help="JSON file to write")
    ap.add_argument("--top", required=True)
    ap.add_argument("--fix", required=True, help='fixed inputs, e.g. "alc=0 clk=0"')
    ap.add_argument("--name", help="the new module's name (default: --top)")
    args = ap.parse_args(argv)

    try:
        fixed = {}
        for item in args.fix.split():
            port, _, lvl = item.partition("=")
            if lvl not in ("0", "1"):
                raise AmpError(f"bad fixed input {item!r}")
            fixed[port] = int(lvl)
        with open(args.netlist, encoding="utf-8") as f:
            netlist = json.load(f)
        if args.top not in netlist["modules"]:
            raise AmpError(f"module {args.top} not in {args.netlist}")
        types = {c["type"] for c in netlist["modules"][args.top]["cells"].values()}
        models = read_cells(args.liberty, sorted(types | {TIE}))
        new, removed, tied = amp_module(netlist, args.top, models, fixed)
    except (OSError, ValueError, KeyError, AmpError) as e:
        print(f"amp_netlist: {e}", file=sys.stderr)
        return 1
    out = copy.deepcopy(netlist)
    del out["modules"][args.top]
    out["modules"][args.name or args.top] = new
    with open(args.out, "w", encoding="utf-8") as f:
        json.dump(out, f, indent=1)
    kept = len(new["cells"]) - len(tied)
    print(f"amp_netlist: {args.top} with {args.fix}: {len(removed)} cells out, {kept} kept, "
          f"{len(tied)} nets tied; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
