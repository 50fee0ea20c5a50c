import argparse
import re
import subprocess
import sys
from pathlib import Path

from gigcap.views import pins as pin_table

HEADER = "written by gigcap/views/symbol.py (make views) from gigcap/views/pins.py, do not edit"
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
PITCH = 20
STUB = 20
HALF_WIDTH = 120
TEXT = 0.2
XSCHEM_DIRECTION = {"input": "in", "output": "out", "supply": "inout", "ground": "inout"}


def placed(pins=pin_table.PINS):
    """(name, direction, x, y, side) of every port: inputs on the left, outputs on the right, the supplies on top
    and the ground below."""
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    side_of = {"input": "left", "output": "right", "supply": "top", "ground": "bottom"}
    for pin in pins:
        if pin.direction not in side_of:
            raise ValueError(f"pin {pin.name}: unknown direction {pin.direction!r}")
        for name in pin.names():
            sides[side_of[pin.direction]].append((name, pin.direction))
    rows = max(len(sides["left"]), len(sides["right"]))
    half_height = PITCH * (rows + 1) // 2 // 10 * 10 + 10
    found = []
    for side in ("left", "right"):
        x = -(HALF_WIDTH + STUB) if side == "left" else HALF_WIDTH + STUB
        for index, (name, direction) in enumerate(sides[side]):
            found.append((name, direction, x, -half_height + PITCH * (index + 1), side))
    for side in ("top", "bottom"):
        y = -(half_height + STUB) if side == "top" else half_height + STUB
        count = len(sides[side])
        for index, (name, direction) in enumerate(sides[side]):
            found.append((name, direction, (2 * index - count + 1) * 2 * PITCH, y, side))
    return found, half_height


def text(body, x, y, flip=0, rotation=0, extra=""):
    return f"T {{{body}}} {x} {y} {rotation} {flip} {TEXT} {TEXT} {{{extra}}}"


def symbol(cell="sar10", pins=pin_table.PINS):
    found, half_height = placed(pins)
    order = {name: index for index, name in enumerate(pin_table.ports(pins))}
    lines = [
        f"v {{{XSCHEM_VERSION}",
        f"* {HEADER}",
        "}",
        "G {}",
        # primitive, so that a netlist names the cell and the top netlist is included, with no empty subcircuit
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-HALF_WIDTH} {-half_height} {HALF_WIDTH} {-half_height} {{}}",
        f"L 4 {-HALF_WIDTH} {half_height} {HALF_WIDTH} {half_height} {{}}",
        f"L 4 {-HALF_WIDTH} {-half_height} {-HALF_WIDTH} {half_height} {{}}",
        f"L 4 {HALF_WIDTH} {-half_height} {HALF_WIDTH} {half_height} {{}}",
    ]

    # stubs and labels
    for name, direction, x, y, side in found:
        if side == "left":
            lines.append(f"L 4 {x} {y} {x + STUB} {y} {{}}")
            lines.append(text(name, x + STUB + 5, y - 4))
        elif side == "right":
            lines.append(f"L 4 {x - STUB} {y} {x} {y} {{}}")
            lines.append(text(name, x - STUB - 5, y - 4, flip=1))
        elif side == "top":
            lines.append(f"L 4 {x} {y} {x} {y + STUB} {{}}")
            lines.append(text(name, x - 4, y + STUB + 5, rotation=1, flip=1))
        else:
            lines.append(f"L 4 {x} {y - STUB} {x} {y} {{}}")
            lines.append(text(name, x - 4, y - STUB - 5, rotation=1))

    # pins in subcircuit order, which sets @pinlist
    for name, direction, x, y, _ in sorted(found, key=lambda entry: order[entry[0]]):
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={name} dir={XSCHEM_DIRECTION[direction]}}}")

    lines.append(text("@symname", 0, -6, extra="hcenter=true"))
    lines.append(text("@name", HALF_WIDTH - 20, -half_height - 16))
    return "\n".join(lines) + "\n"


class SymbolError(RuntimeError):
    pass


def check(path, folder, pins=pin_table.PINS):
    """Loads one instance of the symbol in xschem in batch mode, with a label of each pin's name placed on that
    pin, and netlists it. Returns the instance's pins and the net on each, as xschem reads them, and the nets of
    the instance line of the netlist."""
    path, folder = Path(path).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found, _ = placed(pins)
    lines = ["v {%s}" % XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{path}}} 0 0 0 0 {{name=x1}}"]
    for index, (name, _, x, y, _) in enumerate(found):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=p{index} lab={name}}}")
    schematic = folder / "symbol_check.sch"
    schematic.write_text("\n".join(lines) + "\n")
    netlist = folder / "symbol_check.spice"
    netlist.unlink(missing_ok=True)
    command = 'puts "PINMAP [xschem instance_nodemap x1]"'
    try:
        run = subprocess.run(["xschem", "-x", "-q", "-r", "-n", "-s", "-o", str(folder), "--command", command,
                              str(schematic)], capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise SymbolError("xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SymbolError("xschem did not finish within 120 s") from None
    (folder / "xschem.log").write_text(run.stdout + run.stderr)

    # pins and nets as loaded
    maps = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("PINMAP ")]
    if len(maps) != 1 or not maps[0] or maps[0][0] != "x1" or len(maps[0]) % 2 != 1:
        raise SymbolError(f"xschem gave no pin map of x1 (exit {run.returncode}), see {folder / 'xschem.log'}")
    pin_names, nets = maps[0][1::2], maps[0][2::2]

    # the netlist
    if not netlist.is_file():
        raise SymbolError(f"xschem wrote no netlist (exit {run.returncode}), see {folder / 'xschem.log'}")
    instances = [line.split() for line in netlist.read_text().splitlines() if re.match(r"x1\s", line)]
    if len(instances) != 1:
        raise SymbolError(f"{netlist}: expected one line of x1, found {len(instances)}")
    words = instances[0]
    if words[-1] != path.stem:
        raise SymbolError(f"{netlist}: x1 is a {words[-1]}, not a {path.stem}")
    return pin_names, nets, words[1:-1]


def mismatches(pin_names, nets, netlisted, ports):
    """What differs between xschem's reading of the symbol and the pin table."""
    found = []
    if pin_names != ports:
        found.append(f"pins {' '.join(pin_names)}")
    if nets != pin_names:
        found.append(f"labels land on other pins: {' '.join(nets)}")
    if netlisted != ports:
        found.append(f"netlist line {' '.join(netlisted)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="xschem symbol of the converter from its pin table")
    parser.add_argument("--out", required=True)
    parser.add_argument("--check", help="folder for a batch netlist of the written symbol in xschem")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(symbol(out.stem))
    if args.check:
        try:
            pin_names, nets, netlisted = check(out, args.check)
        except SymbolError as error:
            print(f"symbol: {error}", file=sys.stderr)
            return 1
        differ = mismatches(pin_names, nets, netlisted, pin_table.ports())
        if differ:
            print(f"symbol: xschem's reading differs from the pin table: {'; '.join(differ)}", file=sys.stderr)
            return 1
        print(f"symbol: xschem loads {out} and netlists it as x1 {' '.join(netlisted)} {out.stem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
