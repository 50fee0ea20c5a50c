import argparse
import re
import sys
from pathlib import Path

from gigcap.generators.sarlogic import PORTS, SUPPLIES, NetlistError, read_verilog

NAME = "sarlogic_gates"
# on-resistance of every output, near that of an sg13g2 buffer
DRIVE = 2000

# each kit cell as steps of XSPICE primitives (model, inputs, output); t0, t1 ... are the cell's own nodes
FUNCTIONS = {
    "a21o": [("and", ["A1", "A2"], "t0"), ("or", ["t0", "B1"], "X")],
    "a21oi": [("and", ["A1", "A2"], "t0"), ("nor", ["t0", "B1"], "Y")],
    "a221oi": [("and", ["A1", "A2"], "t0"), ("and", ["B1", "B2"], "t1"), ("nor", ["t0", "t1", "C1"], "Y")],
    "and2": [("and", ["A", "B"], "X")],
    "and3": [("and", ["A", "B", "C"], "X")],
    "buf": [("buffer", ["A"], "X")],
    "dlygate4sd3": [("delay", ["A"], "X")],
    "inv": [("inverter", ["A"], "Y")],
    # the consensus term keeps the output steady while S moves with both inputs high, as the cell does
    "mux2": [("inverter", ["S"], "t0"), ("and", ["A0", "t0"], "t1"), ("and", ["A1", "S"], "t2"),
             ("and", ["A0", "A1"], "t3"), ("or", ["t1", "t2", "t3"], "X")],
    "nand2": [("nand", ["A", "B"], "Y")],
    "nand2b": [("inverter", ["A_N"], "t0"), ("nand", ["t0", "B"], "Y")],
    "nand3": [("nand", ["A", "B", "C"], "Y")],
    "nand3b": [("inverter", ["A_N"], "t0"), ("nand", ["t0", "B", "C"], "Y")],
    "nand4": [("nand", ["A", "B", "C", "D"], "Y")],
    "nor2": [("nor", ["A", "B"], "Y")],
    "nor2b": [("inverter", ["B_N"], "t0"), ("nor", ["A", "t0"], "Y")],
    "nor3": [("nor", ["A", "B", "C"], "Y")],
    "nor4": [("nor", ["A", "B", "C", "D"], "Y")],
    "o21ai": [("or", ["A1", "A2"], "t0"), ("nand", ["t0", "B1"], "Y")],
    "or2": [("or", ["A", "B"], "X")],
    "or3": [("or", ["A", "B", "C"], "X")],
    "or4": [("or", ["A", "B", "C", "D"], "X")],
    "xor2": [("xor", ["A", "B"], "X")],
    "xnor2": [("xnor", ["A", "B"], "Y")],
    "tiehi": [("high", [], "L_HI")],
    "tielo": [("low", [], "L_LO")],
    "dfrbpq": [("inverter", ["RESET_B"], "t0"), ("flop", ["D", "CLK", "t0"], "Q")],
    # the gate is latched while CLK is low
    "lgcp": [("inverter", ["CLK"], "t0"), ("latch", ["GATE", "t0"], "t1"), ("and", ["t1", "CLK"], "GCLK")],
}

# gates switch in 30 ps and flip-flops in 400 ps, so that no hold race appears through the clock tree
MODELS = """\
.model and d_and rise_delay=30p fall_delay=30p
.model nand d_nand rise_delay=30p fall_delay=30p
.model or d_or rise_delay=30p fall_delay=30p
.model nor d_nor rise_delay=30p fall_delay=30p
.model xor d_xor rise_delay=30p fall_delay=30p
.model xnor d_xnor rise_delay=30p fall_delay=30p
.model inverter d_inverter rise_delay=30p fall_delay=30p
.model buffer d_buffer rise_delay=30p fall_delay=30p
.model delay d_buffer rise_delay=300p fall_delay=300p
.model high d_pullup
.model low d_pulldown
.model flop d_dff clk_delay=400p reset_delay=400p
.model latch d_dlatch data_delay=30p enable_delay=30p
.model bridge_in adc_bridge in_low=0 in_high=0
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=200p t_fall=200p
"""


def kind(cell):
    """The FUNCTIONS key of a kit cell name, sg13g2_nand2b_1 -> nand2b."""
    match = re.fullmatch(r"sg13g2_(\w+?)(?:_\d+)?", cell)
    if not match or match[1] not in FUNCTIONS:
        raise NetlistError(f"no XSPICE form for {cell}")
    return match[1]


def node(name):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def primitive(label, model, inputs, output):
    if model in ("high", "low"):
        return f"{label} {output} {model}"
    if model == "flop":
        data, clock, reset = inputs
        return f"{label} {data} {clock} NULL {reset} {output} NULL {model}"
    if model == "latch":
        data, enable = inputs
        return f"{label} {data} {enable} NULL NULL {output} NULL {model}"
    if model in ("inverter", "buffer", "delay"):
        return f"{label} {inputs[0]} {output} {model}"
    return f"{label} [{' '.join(inputs)}] {output} {model}"


def gates(ports, instances, source):
    """The text of the XSPICE subcircuit and the number of primitives."""
    names = [name for name, _ in ports]
    if sorted(names) != sorted(PORTS):
        extra, missing = sorted(set(names) - set(PORTS)), sorted(set(PORTS) - set(names))
        raise NetlistError(f"{source}: ports differ from the SAR logic's (extra {extra}, missing {missing})")
    directions = dict(ports)

    lines, driven, read, count = [], {}, set(), 0
    for cell, name, connections in instances:
        steps = FUNCTIONS[kind(cell)]
        pins = {pin for _, inputs, output in steps for pin in (*inputs, output) if not re.fullmatch(r"t\d+", pin)}
        unknown = sorted(set(connections) - pins - set(SUPPLIES))
        if unknown:
            raise NetlistError(f"{source}: {name} ({cell}) connects {', '.join(unknown)}, which its form has not")
        own = re.sub(r"[^A-Za-z0-9_]", "_", name)

        def wire(pin, is_output):
            if re.fullmatch(r"t\d+", pin):
                return f"i_{own}_{pin}"
            net = connections.get(pin)
            if net is None:
                if not is_output:
                    raise NetlistError(f"{source}: input {pin} of {name} ({cell}) is open")
                return f"open_{own}_{pin}"
            if is_output:
                if net in driven:
                    raise NetlistError(f"{source}: {net} is driven by {driven[net]} and {name}")
                driven[net] = name
            else:
                read.add(net)
            return node(net)

        for index, (model, inputs, output) in enumerate(steps):
            label = f"a_{own}_{index}"
            lines.append(primitive(label, model, [wire(pin, False) for pin in inputs], wire(output, True)))
            count += 1

    floating = sorted(net for net in read if net not in driven and directions.get(net) != "input")
    if floating:
        raise NetlistError(f"{source}: {', '.join(floating[:5])} are read but never driven")
    undriven = [port for port in PORTS if directions[port] == "output" and port not in driven]
    if undriven:
        raise NetlistError(f"{source}: outputs {', '.join(undriven)} are not driven")

    # bridges at the ports, with input levels and output charge from VDD
    bridges = []
    for port in PORTS:
        digital = node(port)
        if directions[port] == "input":
            level = f"l_{port}"
            bridges += [f"b_{port} {level} 0 v = v({port}) - v(VSS) - 0.5*(v(VDD) - v(VSS))",
                        f"a_{port} [{level}] [{digital}] bridge_in"]
        else:
            label = re.sub(r"\W", "_", port).strip("_")
            analog = f"o_{label}"
            # conductances that follow the bridge's ramp, because ideal switches stalled the time step
            bridges += [f"a_{label} [{digital}] [{analog}] bridge_out",
                        f"b_up_{label} VDD {port} i = (v(VDD) - v({port})) * v({analog}) / {DRIVE}",
                        f"b_down_{label} {port} VSS i = (v({port}) - v(VSS)) * (1 - v({analog})) / {DRIVE}"]

    text = "\n".join([f".subckt {NAME} {' '.join(PORTS)} {' '.join(SUPPLIES)}", *bridges, *lines,
                      MODELS.rstrip("\n"), f".ends {NAME}", ""])
    return text, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="XSPICE digital form of the routed SAR logic")
    parser.add_argument("--netlist", required=True, help="routed gate-level Verilog of the block")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        ports, instances = read_verilog(args.netlist)
        text, count = gates(ports, instances, args.netlist)
    except NetlistError as error:
        Path(args.out).unlink(missing_ok=True)
        print(f"sarlogic_gates: {error}", file=sys.stderr)
        return 1

    header = (f"* generated by gigcap/generators/sarlogic_gates.py from {args.netlist}, do not edit\n"
              f"* {len(instances)} cells as {count} XSPICE primitives, with bridges at the ports\n")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header + text)
    print(f"wrote {out}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
