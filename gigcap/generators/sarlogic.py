import argparse
import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

from gigcap import ngspice

TOP = "sarlogic"
KIT_NETLIST = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PORTS = (["clk", "start", "pd", "comp", *(f"d[{bit}]" for bit in range(9, -1, -1)), "eoc", "comp_en", "az",
          "msb_hold", "lsb_reset", "track", *(f"plate[{bit}]" for bit in range(9, -1, -1))])
SUPPLIES = ("VDD", "VSS")

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
MODULE = re.compile(rf"^\s*module\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)^\s*endmodule", re.M | re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([^;]+);", re.M)
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER}(?:\s*\[\s*\d+\s*\])?)?\s*\)")
KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "module", "endmodule", "supply0", "supply1"}


class NetlistError(ValueError):
    pass


def plain(name):
    """A Verilog name without its escape, and with a bus index written as name[bit]."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\s*\[\s*(\d+)\s*\]", r"[\1]", name)


def spice_name(name):
    """Letters and digits of a Verilog name, each run of anything else as one underscore."""
    return re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")


def kit_netlist():
    if "PDK_ROOT" not in os.environ:
        raise NetlistError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / KIT_NETLIST


def kit_cells(path):
    """Port order of every subcircuit in the kit's stdcell SPICE."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the kit's stdcell netlist ({error.strerror})") from None
    joined = ngspice.joined_lines(text)
    cells = {}
    for line in joined:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def read_verilog(path, top=TOP):
    """Ports (bits, in declaration order) and instances (cell, name, {pin: net}) of a flat gate-level module."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the routed netlist ({error.strerror})") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    body = None
    for match in MODULE.finditer(text):
        if plain(match[1]) == top:
            body = match[3]
    if body is None:
        raise NetlistError(f"{path}: no module {top}")
    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError(f"{path}: module {top} has assign statements, which a cell netlist cannot hold")

    ports = []
    for direction, high, low, names in DECLARATION.findall(body):
        for name in names.split(","):
            name = plain(name)
            if high:
                step = -1 if int(high) >= int(low) else 1
                ports += [(f"{name}[{bit}]", direction) for bit in range(int(high), int(low) + step, step)]
            else:
                ports.append((name, direction))

    instances = []
    for cell, name, pins in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        connections = {}
        for pin, net in PIN.findall(pins):
            if pin in connections:
                raise NetlistError(f"{path}: {plain(name)} connects {pin} twice")
            connections[pin] = plain(net) if net else None
        leftover = PIN.sub("", pins).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{path}: cannot read the connections of {plain(name)}: {leftover[:60]!r}")
        instances.append((plain(cell), plain(name), connections))
    if not instances:
        raise NetlistError(f"{path}: module {top} has no instances")
    return ports, instances


def netlist(ports, instances, cells, source):
    """The .subckt text and the count of each cell type."""
    names = [name for name, _ in ports]
    if sorted(names) != sorted(PORTS):
        extra, missing = sorted(set(names) - set(PORTS)), sorted(set(PORTS) - set(names))
        raise NetlistError(f"{source}: ports differ from the SAR logic's (extra {extra}, missing {missing})")

    nets = {port: port for port in PORTS} | {supply: supply for supply in SUPPLIES}
    taken = {}

    def net(name):
        if name not in nets:
            nets[name] = spice_name(name)
            if nets[name] in taken and taken[nets[name]] != name:
                raise NetlistError(f"{source}: nets {taken[nets[name]]} and {name} both become {nets[name]}")
            taken[nets[name]] = name
        return nets[name]

    lines, seen = [], set()
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"{source}: {name} is a {cell}, which the kit's stdcell netlist does not hold")
        instance = "x" + spice_name(name)
        if instance in seen:
            raise NetlistError(f"{source}: two instances become {instance}")
        seen.add(instance)
        unknown = sorted(set(connections) - set(cells[cell]))
        if unknown:
            raise NetlistError(f"{source}: {name} ({cell}) connects {', '.join(unknown)}, which the cell has not")
        wired = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                wired.append(pin)
            elif connections.get(pin):
                wired.append(net(connections[pin]))
            else:
                # an open pin gets a net of its own, so that two open pins are never joined
                wired.append(net(f"{name}.{pin}.open"))
        lines.append(f"{instance} {' '.join(wired)} {cell}")

    text = "\n".join([f".subckt {TOP} {' '.join(PORTS)} {' '.join(SUPPLIES)}", *lines, ".ends", ""])
    return text, Counter(cell for cell, _, _ in instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE view of the routed SAR logic on the kit's stdcells")
    parser.add_argument("--netlist", required=True, help="routed gate-level Verilog of the block")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells", help="also write the count of each cell type here (JSON)")
    parser.add_argument("--kit", help="the kit's stdcell SPICE, by default the one under $PDK_ROOT")
    args = parser.parse_args(argv)

    try:
        cells = kit_cells(args.kit or kit_netlist())
        ports, instances = read_verilog(args.netlist)
        text, counts = netlist(ports, instances, cells, args.netlist)
    except NetlistError as error:
        print(f"sarlogic: {error}", file=sys.stderr)
        return 1

    # fill cells hold no devices and are not in the routed netlist, and the platform places no tap cells
    header = (f"* generated by gigcap/generators/sarlogic.py from {args.netlist}, do not edit\n"
              f"* {sum(counts.values())} cells of sg13g2_stdcell; filler cells have no devices and are left out\n")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header + text)
    if args.cells:
        record = {"generator": f"written by gigcap/generators/sarlogic.py from the routed netlist of make "
                               f"sarlogic, do not edit",
                  "cells": sum(counts.values()), "types": dict(sorted(counts.items()))}
        Path(args.cells).parent.mkdir(parents=True, exist_ok=True)
        Path(args.cells).write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {out}: {sum(counts.values())} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
