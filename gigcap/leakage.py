import argparse
import itertools
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gigcap import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path("libs.ref") / "sg13g2_stdcell"
NETLIST = LIBRARY / "spice" / "sg13g2_stdcell.spice"
LIBERTY = LIBRARY / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLY = "VDD"
GROUND = "VSS"
# an output must sit within this share of VDDD from its rail, or the operating point is not the state asked for
RAIL_SHARE = 0.1
POWER_UNITS = {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}
DEFINITION = ("current drawn from VDDD at an operating point: the VDD pin and every input held high, whose "
              "current comes from VDDD through the driving cell; the mean over the states with equal weights")


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    name: str
    inputs: dict
    outputs: dict
    held: dict = field(default_factory=dict)


def gate_states(inputs, function, output="Y"):
    states = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        pins = dict(zip(inputs, values))
        states.append(State("_".join(f"{pin.lower()}{value}" for pin, value in pins.items()), pins,
                            {output: function(pins)}))
    return tuple(states)


def flip_flop_states():
    """Every stored value, clock level and data level of sg13g2_dfrbp_1 with RESET_B high. An operating point of a
    latch may settle in either state, so the stored value is set by nodesets on the kit's internal nodes: net5
    and net2 in the slave, net4 and net6 in the master, which holds the stored value while the clock is high."""
    states = []
    for clock, data, stored in itertools.product((0, 1), repeat=3):
        held = {"net5": stored, "net2": 1 - stored}
        if clock:
            held |= {"net4": stored, "net6": 1 - stored}
        states.append(State(f"clk{clock}_d{data}_q{stored}", {"CLK": clock, "D": data, "RESET_B": 1},
                            {"Q": stored, "Q_N": 1 - stored}, held))
    return tuple(states)


CELLS = {"sg13g2_dfrbp_1": flip_flop_states(),
         "sg13g2_nand2_1": gate_states(("A", "B"), lambda pins: 1 - (pins["A"] & pins["B"])),
         "sg13g2_inv_1": gate_states(("A",), lambda pins: 1 - pins["A"])}


# kit files

def kit_file(relative):
    if "PDK_ROOT" not in os.environ:
        raise LeakageError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / corners.KIT / relative


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise LeakageError(f"{path}: no such {what}") from None


def subcircuits(path, names):
    """Ports and node names of each named subcircuit of a SPICE netlist."""
    joined = ngspice.joined_lines(read_text(path, "netlist"))

    found = {}
    current = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] in names:
            current = words[1]
            found[current] = {"ports": words[2:], "nodes": set(words[2:])}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith(("*", ".")):
            found[current]["nodes"].update(word for word in words[1:] if "=" not in word)
    missing = [name for name in names if name not in found]
    if missing:
        raise LeakageError(f"{path}: no subcircuit {', '.join(missing)}")
    return found


def check_cell(name, states, circuit, where):
    ports = set(circuit["ports"])
    pins = set(states[0].inputs) | set(states[0].outputs) | {SUPPLY, GROUND}
    if ports != pins:
        raise LeakageError(f"{where}: {name} has ports {' '.join(circuit['ports'])}, expected {' '.join(sorted(pins))}")
    unknown = {node for state in states for node in state.held} - circuit["nodes"]
    if unknown:
        raise LeakageError(f"{where}: {name} has no node {', '.join(sorted(unknown))}")


# ngspice

def deck(ports, cell, state, vddd):
    """One instance of a cell in one state, with its own supply and input sources."""
    nodes = {pin: pin.lower() for pin in (*state.inputs, *state.outputs)} | {SUPPLY: "vdd", GROUND: "0"}
    lines = [f"* {cell} leakage in {state.name}", f"vdd vdd 0 {vddd:g}",
             *(f"v{pin.lower()} {nodes[pin]} 0 {level * vddd:g}" for pin, level in state.inputs.items()),
             f"x1 {' '.join(nodes[port] for port in ports)} {cell}"]
    if state.held:
        lines.append(".nodeset " + " ".join(f"v(x1.{node})={level * vddd:g}" for node, level in state.held.items()))
    high = [f"-i(v{pin.lower()})" for pin, level in state.inputs.items() if level]
    lets = {"supply": "-i(vdd)", "inputs": " + ".join(high) or "0",
            **{f"out_{pin.lower()}": f"v({nodes[pin]})" for pin in state.outputs}}
    control = [".control", "op", *(f"let {name} = {value}" for name, value in lets.items()),
               *(f"print {name}" for name in lets), ".endc"]
    return "\n".join(lines + control)


def measure(corner, folder, cells=CELLS, netlist=None):
    """Leakage of every state of every cell at a corner (A), one operating point a state. A deck of many
    instances fell back to gmin stepping, which loses the nodesets, so every state runs alone."""
    netlist = Path(netlist) if netlist is not None else kit_file(NETLIST)
    circuits = subcircuits(netlist, list(cells))
    for name, states in cells.items():
        check_cell(name, states, circuits[name], netlist)

    currents = {name: {} for name in cells}
    for cell, states in cells.items():
        for state in states:
            values = ngspice.run(deck(circuits[cell]["ports"], cell, state, corner.vddd), corner,
                                 Path(folder) / cell / state.name, netlists=[netlist])
            supply, inputs = ngspice.need(values, "supply", "inputs")
            for pin, level in state.outputs.items():
                (voltage,) = ngspice.need(values, f"out_{pin.lower()}")
                if abs(voltage - level * corner.vddd) > RAIL_SHARE * corner.vddd:
                    raise LeakageError(f"{corner.name}: {cell} {state.name} settled with {pin} at {voltage:.4g} V, "
                                       f"not {level * corner.vddd:g} V")
            total = supply + inputs
            if not total > 0:
                raise LeakageError(f"{corner.name}: {cell} {state.name} draws {total:.4g} A from VDDD")
            currents[cell][state.name] = total
    return currents


def average(values):
    """Mean over the states with equal weights, and the state that leaks most."""
    if not values:
        raise LeakageError("no states to average")
    worst = max(values, key=values.get)
    return sum(values.values()) / len(values), worst


# leakage.json

def summary(results, every, netlist):
    table = {}
    for cell in CELLS:
        table[cell] = {}
        for corner in every:
            values = results[corner.name][cell]
            mean, worst = average(values)
            table[cell][corner.name] = {"mean_na": mean * 1e9, "worst_state": worst, "worst_na": values[worst] * 1e9,
                                        "states_na": {state: value * 1e9 for state, value in values.items()}}
    return {"generator": "written by gigcap/leakage.py (make fit), do not edit", "kit": corners.KIT,
            "netlist": str(netlist), "definition": DEFINITION,
            "corners": {corner.name: {"process": corner.process, "temp_c": corner.temp, "vddd_v": corner.vddd}
                        for corner in every},
            "cells": {cell: {"states": [state.name for state in CELLS[cell]], "corners": table[cell]}
                      for cell in CELLS}}


def read(path, every):
    """Mean leakage (nA) by cell and corner from leakage.json. Every corner of every must be there, taken at its
    own process, temperature and VDDD."""
    path = Path(path)
    try:
        record = json.loads(read_text(path, "leakage table; run make fit first"))
    except json.JSONDecodeError as error:
        raise LeakageError(f"{path}: not JSON ({error})") from None
    try:
        taken = {}
        for corner in every:
            entry = record["corners"][corner.name]
            taken[corner.name] = (entry["process"], float(entry["temp_c"]), float(entry["vddd_v"]))
        table = {cell: {corner.name: float(record["cells"][cell]["corners"][corner.name]["mean_na"])
                        for corner in every} for cell in CELLS}
    except (KeyError, TypeError, ValueError) as error:
        raise LeakageError(f"{path}: no leakage for {error}") from None
    for corner in every:
        if taken[corner.name] != (corner.process, corner.temp, corner.vddd):
            process, temperature, voltage = taken[corner.name]
            raise LeakageError(f"{path}: corner {corner.name} was taken at {process}, {temperature:g} C and "
                               f"{voltage:g} V, not as the specification has it")
    for cell, values in table.items():
        for name, value in values.items():
            if not (math.isfinite(value) and value > 0):
                raise LeakageError(f"{path}: {cell} at {name} leaks {value!r} nA")
    return table


# liberty

def liberty_group(text, kind, name, where):
    """Body of the first group kind (name) { ... } of a Liberty text, of any name where name is None."""
    pattern = r"[^)]*" if name is None else rf"\s*\"?{re.escape(name)}\"?\s*"
    label = kind if name is None else f"{kind} {name}"
    match = re.search(rf"\b{kind}\s*\({pattern}\)\s*\{{", text)
    if match is None:
        raise LeakageError(f"{where}: no {label}")
    depth = 1
    for brace in re.finditer(r"[{}]", text[match.end():]):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            return text[match.end():match.end() + brace.start()]
    raise LeakageError(f"{where}: {label} is not closed")


def liberty_attribute(text, name, where):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    if match is None:
        raise LeakageError(f"{where}: no {name}")
    return match[1].strip()


def liberty_number(text, name, where):
    value = liberty_attribute(text, name, where)
    try:
        return float(value)
    except ValueError:
        raise LeakageError(f"{where}: {name} {value!r} is not a number") from None


def holds(condition, levels, where):
    """Whether a Liberty when condition of ANDed pins (& or *, each maybe negated by !) holds at the levels."""
    result = True
    for term in re.split(r"[&*]", condition):
        term = term.strip()
        match = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", term)
        if match is None:
            raise LeakageError(f"{where}: cannot read the condition {condition!r}")
        if match[2] not in levels:
            raise LeakageError(f"{where}: the condition {condition!r} names {match[2]}, which the states do not set")
        result &= levels[match[2]] == (0 if match[1] else 1)
    return result


def liberty_leakage(path, cell, states):
    """Leakage current (A) of every state from a Liberty file's leakage_power groups: the power over the
    library's nominal voltage, since the characterisation drives every pin from that one supply. Returns the
    currents by state, the voltage (V) and the temperature (C)."""
    text = read_text(path, "Liberty file")
    where = Path(path).name
    library = liberty_group(text, "library", None, where)
    voltage = liberty_number(library, "nom_voltage", where)
    temperature = liberty_number(library, "nom_temperature", where)
    unit = re.fullmatch(r"1\s*([a-zA-Z]+)", liberty_attribute(library, "leakage_power_unit", where))
    if unit is None or unit[1].lower() not in POWER_UNITS:
        raise LeakageError(f"{where}: leakage_power_unit is not one of 1{', 1'.join(POWER_UNITS)}")
    scale = POWER_UNITS[unit[1].lower()]

    body = liberty_group(library, "cell", cell, where)
    groups = re.findall(r"\bleakage_power\s*\(\s*\)\s*\{([^{}]*)\}", body)
    entries = []
    for group in groups:
        entries.append((liberty_number(group, "value", f"{where} {cell}"), liberty_attribute(group, "when", where)))
    if not entries:
        raise LeakageError(f"{where}: {cell} has no leakage_power with a when condition")

    currents = {}
    for state in states:
        levels = {**state.inputs, **state.outputs}
        matched = [value for value, condition in entries if holds(condition, levels, f"{where} {cell}")]
        if len(matched) != 1:
            raise LeakageError(f"{where}: {len(matched)} leakage_power groups of {cell} hold in {state.name}")
        if not (math.isfinite(matched[0]) and matched[0] > 0):
            raise LeakageError(f"{where}: {cell} leaks {matched[0]!r} in {state.name}")
        currents[state.name] = matched[0] * scale / voltage
    return currents, voltage, temperature


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="leakage of the SAR logic's stdcells at every corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "fit"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corner", action="append", help="a corner of the specification, all when left out")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        every = [corners.named(name) for name in args.corner] if args.corner else corners.load()
        netlist = kit_file(NETLIST)
        with ThreadPoolExecutor(args.workers) as pool:
            done = list(pool.map(lambda corner: measure(corner, out / "leakage" / corner.name, netlist=netlist),
                                 every))
    except (LeakageError, ngspice.SimulationError, corners.CornerError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    record = summary({corner.name: result for corner, result in zip(every, done)}, every, netlist)
    out.mkdir(parents=True, exist_ok=True)
    (out / "leakage.json").write_text(json.dumps(record, indent=2) + "\n")

    for cell, entry in record["cells"].items():
        figures = ", ".join(f"{name} {values['mean_na']:.4g}" for name, values in entry["corners"].items())
        print(f"{cell} leakage (nA): {figures}")
    print(f"wrote {out / 'leakage.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
