import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from gigcap.views import pins as pin_table

HEADER = "written by gigcap/views/verilog.py (make views) from design/sar10.sizing.json, do not edit"
ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl" / "sarlogic.sv"
BENCH = ROOT / "tb" / "sar10_tb.sv"
VDDD_MIN = 1.08
VDDD_MAX = 1.32
N_AZ_RANGE = (1, 4)


class ViewError(RuntimeError):
    pass


def sized(path):
    """(clock_hz, n_az) of a sizing file."""
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
        clock, n_az = sizing["clock_hz"], sizing["n_az"]
    except OSError as error:
        raise ViewError(f"{path}: cannot read the sizing file ({error.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ViewError(f"{path}: not valid JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise ViewError(f"{path}: no clock_hz or n_az ({error})") from None
    if isinstance(clock, bool) or not isinstance(clock, (int, float)) or not math.isfinite(clock) or clock <= 0:
        raise ViewError(f"{path}: clock_hz = {clock!r} is not a positive number")
    if isinstance(n_az, bool) or not isinstance(n_az, int) or not N_AZ_RANGE[0] <= n_az <= N_AZ_RANGE[1]:
        raise ViewError(f"{path}: n_az = {n_az!r} is not a whole number from {N_AZ_RANGE[0]} to {N_AZ_RANGE[1]}")
    return float(clock), n_az


def predicted_cycles(path):
    """predictions.conversion_cycles of a sizing file."""
    try:
        cycles = json.loads(Path(path).read_text())["predictions"]["conversion_cycles"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ViewError(f"{path}: no predictions.conversion_cycles ({error})") from None
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ViewError(f"{path}: predictions.conversion_cycles = {cycles!r} is not a positive whole number")
    return cycles


def port_lines(pins=pin_table.PINS):
    lines = []
    for pin in pins:
        kind = "real " if pin_table.analog(pin) else "logic"
        direction = "output" if pin.direction == "output" else "input "
        lines += [f"  {direction} {kind} {name}" for name in pin.names()]
    return ",\n".join(lines)


def module(clock_hz, n_az, pins=pin_table.PINS):
    outputs = [name for pin in pins if pin.direction == "output" and pin.width > 1 for name in pin.names()]
    return f"""// {HEADER}
// Behavioural model of the converter in SystemVerilog, with VIN and the supplies as real ports. It is
// compiled with rtl/sarlogic.sv and the kit's model of sg13g2_lgcp_1, by iverilog -g2012 or by the
// version 5 verilator. A comment line must not begin with the latter's name, which it reads as a pragma.
`timescale 1ns/1ps

module sar10 #(
  parameter int  N_AZ = {n_az},
  parameter real CLOCK_HZ = {clock_hz:.1f}
) (
{port_lines(pins)}
);

  localparam real VDDD_MIN = {VDDD_MIN:.2f};
  localparam real VDDD_MAX = {VDDD_MAX:.2f};
  localparam real CODES = 1024.0;

  logic [9:0] d;
  logic       eoc;
  logic       comp;
  logic       comp_en;
  logic       az;
  logic       msb_hold;
  logic       lsb_reset;
  logic       track;
  logic [9:0] plate;
  logic       powered;
  real        held = 0.0;
  realtime    last_rise = 0.0;
  bit         warned = 1'b0;

  sarlogic #(.N_AZ(N_AZ)) control (
    .clk(CLK), .start(START), .pd(PD), .comp(comp), .d(d), .eoc(eoc), .comp_en(comp_en), .az(az),
    .msb_hold(msb_hold), .lsb_reset(lsb_reset), .track(track), .plate(plate)
  );

  // sample and ideal comparator
  // The plates leave VIN when track falls, so the input is held from that edge. The trial bit is kept while
  // the held input reaches the plates' level, which makes the code floor(1024 (VIN - VSS) / (VDDA - VSS)).
  always @(negedge track) held = VIN - VSS;

  assign comp = comp_en && held * CODES >= $itor(plate) * (VDDA - VSS);

  // outputs
  assign powered = VDDD >= VDDD_MIN && VDDD <= VDDD_MAX && VDDA > VSS;
  assign {{{", ".join(outputs)}}} = powered ? d : 'x;
  assign EOC = powered ? eoc : 1'bx;

  // clock faster than the sizing
  always @(posedge CLK) begin
    if (!PD && last_rise > 0.0 && !warned && $realtime - last_rise < 0.999e9 / CLOCK_HZ) begin
      $display("sar10: CLK period %0.1f ns is shorter than the %0.1f ns of the sizing",
               $realtime - last_rise, 1.0e9 / CLOCK_HZ);
      warned = 1'b1;
    end
    last_rise = $realtime;
  end

endmodule
"""


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise ViewError(f"no cell models {', '.join(missing)} (is PDK_ROOT set?)")
    return models


def bench(view, folder, rtl=RTL, testbench=BENCH):
    """Runs tb/sar10_tb.sv on a view in iverilog and returns the conversion length in cycles that it prints.
    Anything but a last line of BENCH PASS fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sar10_tb"
    binary.unlink(missing_ok=True)
    libraries = [word for path in cell_models() for word in ("-l", str(path))]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(view), str(rtl), str(testbench),
                                *libraries], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ViewError("iverilog is not on PATH") from None
    (folder / "build.txt").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not binary.is_file():
        errors = [line for line in (built.stdout + built.stderr).splitlines() if "error" in line.lower()]
        raise ViewError(f"iverilog failed (exit {built.returncode}): {'; '.join(errors[-3:])}")
    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ViewError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ViewError("the bench did not finish within 300 s") from None
    (folder / "bench.log").write_text(run.stdout + run.stderr)
    lines = [line for line in run.stdout.splitlines() if not line.startswith(("- ", "VCD"))
             and "$finish called" not in line]
    if run.returncode != 0 or not lines or lines[-1] != "BENCH PASS":
        failures = [line for line in lines if line.startswith("FAIL")]
        raise ViewError(f"the bench did not pass (exit {run.returncode}, last line "
                        f"{lines[-1] if lines else 'none'!r}): {'; '.join(failures[:3])}")
    counts = [int(found.group(1)) for line in lines if (found := re.fullmatch(r"cycles = (\d+)", line))]
    if len(counts) != 1:
        raise ViewError(f"the bench printed {len(counts)} conversion lengths, not one")
    return counts[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural Verilog of the converter from the sizing")
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--bench", help="folder for a run of tb/sar10_tb.sv on the written view in iverilog")
    args = parser.parse_args(argv)
    try:
        clock, n_az = sized(args.sizing)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(module(clock, n_az))
        if args.bench:
            length = bench(out, args.bench)
            predicted = predicted_cycles(args.sizing)
            if length != predicted:
                raise ViewError(f"a conversion takes {length} cycles, the sizing predicts {predicted}")
            print(f"verilog: tb/sar10_tb.sv passes on {out}, a conversion takes {length} cycles as predicted")
    except ViewError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
