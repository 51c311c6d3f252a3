#!/usr/bin/env python3
"""Writes a Yosys-mapped gate netlist (write_json) as one self-contained SPICE subcircuit.

    python3 logic/yosys2spice.py NETLIST.json KIT.spice OUT.spice --top needa_ctrl \
        --ports "pd test g1 ... sel_out_b" [--supplies "vdd vss"]

The subcircuit's ports are --ports (every port of the mapped module, in this order) and then
the two supplies. Each cell becomes an X instance whose pins follow the kit subcircuit's pin
order; VPWR and VPB go to the first supply, VGND and VNB to the second. An output pin left
unconnected (a tie cell's unused rail) gets a node of its own; an unconnected input is an error,
as is any unconnected pin of a cell whose blackbox module (with port directions) is not in the
netlist. The kit subcircuits of the cells used are copied after it, as they are, so the file
needs only the device models.
"""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": 0, "VPB": 0, "VGND": 1, "VNB": 1}


class ConvertError(Exception):
    pass


def read_kit(path):
    """Returns {cell: (pins, lines)} for every .subckt of a SPICE library."""
    cells = {}
    name = None
    for raw in open(path, encoding="utf-8"):
        line = raw.rstrip("\n")
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            pins = words[2:]
            body = [line]
            continue
        if name is None:
            continue
        if words and words[0].startswith("+") and len(body) == 1:
            pins += words[0][1:].split() + words[1:]  # header continued on a "+" line
        body.append(line)
        if words and words[0].lower() == ".ends":
            cells[name] = ([p for p in pins if "=" not in p], body)
            name = None
    return cells


def net_names(module, supplies):
    """Names each bit: a port name first, then a public net name, else n<bit>."""
    names = {}
    for port, info in module["ports"].items():
        for i, bit in enumerate(info["bits"]):
            names.setdefault(bit, port if len(info["bits"]) == 1 else f"{port}[{i}]")
    for net, info in sorted(module["netnames"].items(), key=lambda kv: (kv[1]["hide_name"], kv[0])):
        if info["hide_name"]:
            continue
        for i, bit in enumerate(info["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, net if len(info["bits"]) == 1 else f"{net}_{i}")

    def name(bit):
        if bit == "0":
            return supplies[1]
        if bit == "1":
            return supplies[0]
        if not isinstance(bit, int):
            raise ConvertError(f"undriven or unknown bit {bit!r} (run setundef before write_json)")
        return re.sub(r"[^A-Za-z0-9_]", "_", names.get(bit, f"n{bit}"))

    return name


def direction(netlist, ctype, pin):
    """A cell pin's direction from the cell's blackbox module in the netlist, else None."""
    port = netlist["modules"].get(ctype, {}).get("ports", {}).get(pin, {})
    return port.get("direction")


def convert(netlist, kit, top, ports, supplies, source):
    module = netlist["modules"].get(top)
    if module is None:
        raise ConvertError(f"module {top} not in the netlist")
    if sorted(module["ports"]) != sorted(ports):
        raise ConvertError(f"ports differ: netlist {sorted(module['ports'])}, asked {sorted(ports)}")
    bits = {}
    for port in ports:
        pbits = module["ports"][port]["bits"]
        if len(pbits) != 1:
            raise ConvertError(f"port {port} is {len(pbits)} bits wide; only single bits are written")
        if pbits[0] in bits:
            raise ConvertError(f"ports {bits[pbits[0]]} and {port} are one net (insbuf missing)")
        if not isinstance(pbits[0], int):
            raise ConvertError(f"port {port} is tied to a constant; use a tie cell")
        bits[pbits[0]] = port
    name = net_names(module, supplies)

    lines = [f".subckt {top} {' '.join(ports + supplies)}"]
    used = []
    for i, (cname, cell) in enumerate(module["cells"].items()):
        ctype = cell["type"]
        if ctype not in kit:
            raise ConvertError(f"cell {cname}: {ctype} is not in the kit's SPICE")
        pins, _ = kit[ctype]
        conns = cell["connections"]
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(supplies[POWER_PINS[pin]])
            elif pin in conns:
                if len(conns[pin]) != 1:
                    raise ConvertError(f"cell {cname}: pin {pin} is {len(conns[pin])} bits")
                nodes.append(name(conns[pin][0]))
            elif direction(netlist, ctype, pin) == "output":
                # an unused output, such as a tie cell's other rail, gets a node of its own
                nodes.append(f"x{i}_{pin.lower()}_open")
            else:
                raise ConvertError(f"cell {cname} ({ctype}): pin {pin} unconnected")
        extra = set(conns) - set(pins)
        if extra:
            raise ConvertError(f"cell {cname} ({ctype}): pins {sorted(extra)} not in the kit cell")
        lines.append(f"x{i} {' '.join(nodes)} {ctype}")
        if ctype not in used:
            used.append(ctype)
    lines.append(f".ends {top}")

    out = [
        f"* Generated by logic/yosys2spice.py from {source} (Yosys write_json); do not edit or commit.",
        f"* {top}: {len(module['cells'])} sky130_fd_sc_hd cells; kit subcircuits copied below.",
        "",
    ]
    out += lines
    for ctype in sorted(used):
        out += ["", *kit[ctype][1]]
    return "\n".join(out) + "\n", used


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys write_json output")
    ap.add_argument("kit", help="the kit's cell SPICE (sky130_fd_sc_hd.spice)")
    ap.add_argument("out", help="SPICE file to write")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ports", required=True, help="the subcircuit's signal ports, in order")
    ap.add_argument("--supplies", default="vdd vss", help="positive and ground supply ports")
    args = ap.parse_args(argv)

    supplies = args.supplies.split()
    if len(supplies) != 2:
        ap.error("--supplies takes two names")
    try:
        with open(args.netlist, encoding="utf-8") as f:
            netlist = json.load(f)
        kit = read_kit(args.kit)
        if not kit:
            raise ConvertError(f"no .subckt in {args.kit}")
        text, used = convert(netlist, kit, args.top, args.ports.split(), supplies, args.netlist)
    except (OSError, ValueError, ConvertError) as e:
        print(f"yosys2spice: {e}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="utf-8") as f:
        f.write(text)
    print(f"yosys2spice: wrote {args.out}: {', '.join(sorted(used))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
