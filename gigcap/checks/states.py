import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "design" / "sar10.sizing.json"
# cycles of a conversion besides the auto-zero
CONVERSION_CYCLES = 13
PERIOD_NS = 1000
MAX_REGISTERS = 16

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
PORT = re.compile(r"^\s*(input|output)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", re.M)
LINE = re.compile(r"^state (\d+) cycles (-?\d+) comp_en ([01xz]) eoc ([01xz])$")


class StatesError(RuntimeError):
    pass


def conversion_length(path=SIZING):
    try:
        return CONVERSION_CYCLES + int(json.loads(Path(path).read_text())["n_az"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise StatesError(f"{path}: no n_az ({error})") from None


def read(netlist, top):
    """Ports (name, direction, width), flip-flops (instance, Q net) and the clock gate of the top module."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise StatesError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    match = re.search(rf"^\s*module\s+{re.escape(top)}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if not match:
        raise StatesError(f"{netlist}: no module {top}")
    body = match.group(1)
    ports = []
    for direction, width, names in PORT.findall(body):
        for name in names.split(","):
            ports.append((name.strip(), direction, width.replace(" ", "")))
    flops, gates = [], []
    for cell, name, pins in INSTANCE.findall(body):
        connections = dict(PIN.findall(pins))
        if cell.startswith("sg13g2_lgcp"):
            gates.append(name)
        elif "CLK" in connections and "D" in connections and "Q" in connections:
            flops.append((name, connections["Q"], connections["CLK"], connections["D"]))
    shared = {}
    for name, _, clock, data in flops:
        shared.setdefault((clock, data), []).append(name)
    for (clock, data), names in shared.items():
        if len(names) > 1:
            raise StatesError(f"{netlist}: {', '.join(names)} share the data net {data} on clock {clock}, so they "
                              "cannot be loaded apart")
    if len(gates) != 1:
        raise StatesError(f"{netlist}: {len(gates)} clock gates, the check needs exactly one")
    if not flops:
        raise StatesError(f"{netlist}: no flip-flop")
    names = {name for name, _, _ in ports}
    for needed in ("clk", "start", "pd", "comp_en", "eoc"):
        if needed not in names:
            raise StatesError(f"{netlist}: module {top} has no port {needed}")
    return ports, flops, gates[0]


def chosen(flops, patterns):
    """Flip-flops whose Q net matches one of the patterns, every pattern matching at least one."""
    picked = []
    for pattern in patterns:
        found = [flop for flop in flops if re.search(pattern, flop[1])]
        if not found:
            raise StatesError(f"no flip-flop has a Q net that matches {pattern!r}")
        picked += [flop for flop in found if flop not in picked]
    if len(picked) > MAX_REGISTERS:
        raise StatesError(f"{len(picked)} flip-flops to step, more than {MAX_REGISTERS}")
    return picked


def reference(name):
    # escaped identifiers keep their closing space in a hierarchical name
    return f"dut.{name} " if name.startswith("\\") else f"dut.{name}"


def testbench(top, ports, flops, picked, gate, limit):
    lines = ["`timescale 1ns/10ps", "module states_tb;"]
    connections = []
    for name, direction, width in ports:
        kind = "reg" if direction == "input" else "wire"
        lines.append(f"  {kind} {width} {name};".replace("  ", " ").replace("( ", "("))
        connections.append(f".{name}({name})")
    lines.append(f"  {top} dut ({', '.join(connections)});")
    lines.append("  integer state, cycle, idle, high;")
    half = PERIOD_NS // 2

    # A force on a port forces the whole net, so every flip-flop on a clock net is loaded by one pulse of that net:
    # the chosen ones with their bit, the others with their own output.
    def load(values):
        steps = []
        clocks = {}
        for instance, _, clock, _ in flops:
            clocks.setdefault(clock, []).append(instance)
        for clock, members in clocks.items():
            if not any(instance in values for instance in members):
                continue
            for instance in members:
                flop = reference(instance)
                steps.append(f"    force {flop}.D = {values.get(instance, f'{flop}.Q')};")
            first = reference(members[0])
            steps += [f"    force {first}.CLK = 1'b0; #1 force {first}.CLK = 1'b1; #1 release {first}.CLK;",
                      "    " + " ".join(f"release {reference(instance)}.D;" for instance in members) + " #1"]
        return steps

    lines.append("  initial begin")
    for name, direction, _ in ports:
        if direction == "input" and name != "pd":
            lines.append(f"    {name} = 0;")
    lines += ["    pd = 1; #10 pd = 0; #10"]
    lines += load({flop[0]: "1'b0" for flop in flops})
    # a few free cycles let a release of pd through its flip-flops before any state is loaded
    lines.append(f"    repeat (4) begin clk = 1; #{half} clk = 0; #{half}; end")
    lines.append(f"    for (state = 0; state < {1 << len(picked)}; state = state + 1) begin")
    lines += load({flop[0]: f"state[{bit}]" for bit, flop in enumerate(picked)})
    gclk = f"{reference(gate)}.GCLK"
    lines += [
        "      idle = -1;",
        f"      for (cycle = 0; cycle <= {limit} && idle < 0; cycle = cycle + 1) begin",
        f"        high = 0; clk = 1; #1 if ({gclk} !== 1'b0) high = 1;",
        f"        #{half - 2} if ({gclk} !== 1'b0) high = 1; #1 clk = 0; #{half}",
        "        if (!high) idle = cycle;",
        "      end",
        '      $display("state %0d cycles %0d comp_en %b eoc %b", state, idle, comp_en, eoc);',
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def simulate(netlist, bench, folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    folder = Path(folder)
    (folder / "states_tb.v").write_text(bench)
    try:
        built = subprocess.run(["iverilog", "-o", str(folder / "states"), str(folder / "states_tb.v"), str(netlist),
                                str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")],
                               capture_output=True, text=True)
    except FileNotFoundError:
        raise StatesError("iverilog is not on PATH") from None
    if built.returncode != 0:
        errors = [line for line in built.stderr.splitlines() if "sorry: ifnone" not in line]
        raise StatesError(f"iverilog failed: {'; '.join(errors[-3:])}")
    try:
        run = subprocess.run(["vvp", "-n", str(folder / "states")], capture_output=True, text=True)
    except FileNotFoundError:
        raise StatesError("vvp is not on PATH") from None
    if run.returncode != 0:
        raise StatesError(f"vvp exited with {run.returncode}")
    return run.stdout


def parse(output, count):
    """Cycles to idle, comp_en and eoc at the end, for each state. Every state once, and no other state line."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("state"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise StatesError(f"unreadable line: {line.strip()}")
        state = int(match[1])
        if state in found or state >= count:
            raise StatesError(f"state {state} reported twice or out of range")
        found[state] = (int(match[2]), match[3], match[4])
    if len(found) != count:
        raise StatesError(f"{count - len(found)} of {count} states were not reported")
    return found


def judge(found, limit):
    """Figures and misses: a state that never reaches idle within limit cycles, or ends with comp_en not low,
    is a miss; eoc high at idle is counted, because only D can tell whether a conversion finished."""
    never = sorted(state for state, (cycles, _, _) in found.items() if cycles < 0)
    comparator_on = sorted(state for state, (cycles, comp_en, _) in found.items() if cycles >= 0 and comp_en != "0")
    eoc_high = sorted(state for state, (cycles, _, eoc) in found.items() if cycles >= 0 and eoc != "0")
    # a state that never reaches idle counts as one cycle past the limit
    figures = {"cycles_to_idle": limit + 1 if never else max(cycles for cycles, _, _ in found.values()),
               "never_idle": len(never), "comparator_on_at_idle": len(comparator_on), "eoc_at_idle": len(eoc_high)}
    misses = [f"state {state} does not reach idle within {limit} cycles" for state in never]
    misses += [f"state {state} reaches idle with comp_en {found[state][1]}" for state in comparator_on]
    return figures, misses, eoc_high


def check(netlist, top, patterns, limit, folder):
    ports, flops, gate = read(netlist, top)
    picked = chosen(flops, patterns)
    output = simulate(netlist, testbench(top, ports, flops, picked, gate, limit), folder)
    return picked, judge(parse(output, 1 << len(picked)), limit)


def main(argv=None):
    parser = argparse.ArgumentParser(description="every state of the sequencer and control flip-flops stepped to "
                                                 "idle in a gate-level simulation")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--top", default="sarlogic")
    parser.add_argument("--registers", nargs="+", required=True, help="patterns of the Q nets to step")
    parser.add_argument("--limit", type=int, help="cycles allowed to idle (default: one conversion)")
    parser.add_argument("--work", default=str(ROOT / "build" / "states"))
    args = parser.parse_args(argv)
    try:
        limit = args.limit if args.limit is not None else conversion_length()
        Path(args.work).mkdir(parents=True, exist_ok=True)
        picked, (figures, misses, eoc_high) = check(args.netlist, args.top, args.registers, limit,
                                                    tempfile.mkdtemp(dir=args.work))
    except StatesError as error:
        print(f"check-states: {error}", file=sys.stderr)
        return 1
    print(f"stepped {1 << len(picked)} states of {len(picked)} flip-flops: {', '.join(flop[1] for flop in picked)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if eoc_high:
        print(f"eoc high at idle from {len(eoc_high)} states, allowed only where D holds a finished conversion")
    print("\n".join(f"FAIL {miss}" for miss in misses) if misses
          else f"every state reaches idle within {figures['cycles_to_idle']} of {limit} cycles with comp_en low")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
