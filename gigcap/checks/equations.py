import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gigcap import corners, equations, ngspice, sizing

ROOT = Path(__file__).resolve().parents[2]
LIMIT_V = 0.5e-3
VDDA = 3.3
VM = VDDA / 2
UNIT_SIDE_UM = 14.0
PARASITIC_SHARE = 0.12
INPUTS = (0.05, VDDA / 2, VDDA - 0.05)
CODES = (512, 511, 256, 255, 1, 1023)


SIZING = json.loads((ROOT / "design" / "sar10.sizing.json").read_text())
PERIOD = 1 / SIZING["clock_hz"]
EDGE = 10e-9
GAP = 50e-9
N_AZ = SIZING["n_az"]


class CheckError(RuntimeError):
    pass


def drawn(side=UNIT_SIDE_UM, share=PARASITIC_SHARE):
    """Unit side, bridge length and both parasitics (F) of the array in the deck. The typical densities only draw
    the bridge near its value; the check takes the values that the deck measures."""
    unit = sizing.cmim_value(side, side) * 1e-15
    par_msb = share * sum(equations.UNITS) * unit
    par_lsb = share * (sum(equations.UNITS) + 1) * unit
    bridge_length = sizing.cmim_length(equations.bridge_for(unit, par_lsb) * 1e15, side)
    return side, bridge_length, par_msb, par_lsb


def pulse(closed):
    """PWL of a switch control, 1 V while closed; closed is a list of (from, to) in seconds."""
    points = [(0.0, 1.0 if closed and closed[0][0] <= 0 else 0.0)]
    for start, stop in closed:
        if start > 0:
            points += [(start, 0.0), (start + EDGE, 1.0)]
        points += [(stop, 1.0), (stop + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.12g} {value:g}" for time, value in points) + ")"


def rising(cycle):
    return cycle * PERIOD


def falling(cycle):
    return cycle * PERIOD + PERIOD / 2


def schedule(codes):
    """Switch timing of the reset sequence and of one trial cycle per code, counted in clock periods from an
    idle period."""
    reset = 1
    track = reset + 1
    first_trial = track + N_AZ + 1
    times = {"lsb_release": falling(reset), "track": rising(track), "msb_release": falling(track),
             "az_open": falling(track + N_AZ), "trials": [rising(first_trial + index) for index in range(len(codes))]}
    times["sample"] = times["az_open"] - PERIOD / 10
    times["ends"] = [start + PERIOD * 0.9 for start in times["trials"]]
    times["stop"] = times["trials"][-1] + PERIOD
    return times


def plate_controls(codes, bit, times):
    """Closed intervals of the VIN, VDDA and VSS switches of one plate group; bit None is the termination."""
    vin = [(times["track"] + GAP, times["trials"][0])]
    high, low = [], [(0.0, times["track"])]
    for index, code in enumerate(codes):
        start = times["trials"][index] + GAP
        stop = times["trials"][index + 1] if index + 1 < len(codes) else times["stop"]
        on = bit is not None and (code >> bit) & 1
        (high if on else low).append((start, stop))
    return vin, high, low


def deck(vin, codes=CODES, side=UNIT_SIDE_UM, share=PARASITIC_SHARE):
    side, bridge_length, par_msb, par_lsb = drawn(side, share)
    times = schedule(codes)
    lines = [f"vsupply vdda 0 {VDDA:g}", f"vinput vin 0 {vin:.9g}", f"vmid vm 0 {VM:.9g}",
             ".model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e14"]

    # plates
    groups = [(f"b{bit}", bit, 2 ** (bit % equations.HALF), "msb" if bit >= equations.HALF else "lsb")
              for bit in range(equations.BITS - 1, -1, -1)] + [("term", None, 1, "lsb")]
    for name, bit, units, node in groups:
        for unit in range(units):
            lines.append(f"xc_{name}_{unit} {node} p_{name} cap_cmim w={side:g}u l={side:g}u")
        for source, closed in zip(("vin", "vdda", "0"), plate_controls(codes, bit, times)):
            control = f"k_{name}_{source}"
            lines += [f"v{control} {control} 0 {pulse(closed)}", f"s_{name}_{source} p_{name} {source} {control} 0 ideal"]

    # bridge, parasitics and node switches
    lines += [f"xc_bridge msb lsb cap_cmim w={side:g}u l={bridge_length:.6g}u",
              f"cpar_msb msb 0 {par_msb:.9g}", f"cpar_lsb lsb 0 {par_lsb:.9g}"]
    for name, node, rail, closed in (("hold_msb", "msb", "vdda", [(0.0, times["msb_release"])]),
                                     ("hold_lsb", "lsb", "0", [(0.0, times["lsb_release"])]),
                                     ("short", "msb", "vm", [(times["msb_release"] + GAP, times["az_open"])])):
        lines += [f"vk_{name} k_{name} 0 {pulse(closed)}", f"s_{name} {node} {rail} k_{name} 0 ideal"]

    # lone unit and bridge for their values
    lines += [f"vunit nu 0 dc 0 ac 1", f"xc_unit nu 0 cap_cmim w={side:g}u l={side:g}u",
              f"vbridge nb 0 dc 0 ac 1", f"xc_lone_bridge nb 0 cap_cmim w={side:g}u l={bridge_length:.6g}u"]

    control = [".options reltol=1e-6 abstol=1e-15 vntol=1e-9", ".control",
               "ac lin 1 1meg 1meg",
               "let cu_ff = mag(i(vunit))/(2*pi*1e6)*1e15", "let cs_ff = mag(i(vbridge))/(2*pi*1e6)*1e15",
               "print cu_ff", "print cs_ff",
               f"tran 5n {times['stop']:.9g} 0 5n",
               f"meas tran vlsb_sample find v(lsb) at={times['sample']:.9g}",
               f"meas tran vmsb_sample find v(msb) at={times['sample']:.9g}"]
    control += [f"meas tran vmsb_{index} find v(msb) at={end:.9g}" for index, end in enumerate(times["ends"])]
    control += [".endc"]
    return "\n".join(lines + control)


def simulate(vin, folder, codes=CODES):
    corner = corners.named("tt")
    values = ngspice.run(deck(vin, codes), corner, Path(folder) / f"vin_{vin:.3f}")
    names = ["cu_ff", "cs_ff", "vlsb_sample", "vmsb_sample"] + [f"vmsb_{index}" for index in range(len(codes))]
    found = dict(zip(names, ngspice.need(values, *names)))
    return found


def measured(found, share=PARASITIC_SHARE):
    """The deck's array with the unit and bridge that its AC run measured."""
    _, _, par_msb, par_lsb = drawn(share=share)
    return equations.nominal(found["cu_ff"] * 1e-15, par_msb, par_lsb, bridge=found["cs_ff"] * 1e-15)


def compare(vin, found, codes=CODES, share=PARASITIC_SHARE):
    """Rows (what, vin, ngspice, equations) for one input."""
    array = measured(found, share)
    charge = equations.release_charge(array, VDDA)
    rows = [("auto-zero", vin, found["vmsb_sample"], VM),
            ("LSB node sampled", vin, found["vlsb_sample"],
             float(equations.v_lsb_sample(array, vin, VDDA, VM, charge)))]
    for index, code in enumerate(codes):
        rows.append((f"code {code}", vin, found[f"vmsb_{index}"],
                     float(equations.v_msb(array, code, vin, VDDA, VM, charge))))
    return rows


def judge(rows, limit=LIMIT_V):
    """The row of the largest difference and whether every row is within the limit. No rows, or a value that
    is not a number, fails."""
    if not rows:
        raise CheckError("no comparison was made")
    worst = None
    for row in rows:
        difference = row[2] - row[3]
        if not math.isfinite(difference):
            raise CheckError(f"{row[0]} at vin {row[1]:g} V is not a number")
        if worst is None or abs(difference) > abs(worst[2] - worst[3]):
            worst = row
    return worst, abs(worst[2] - worst[3]) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="MSB node voltage of equations (1) to (4) against ngspice")
    parser.add_argument("--out", default=str(ROOT / "build" / "equations"))
    parser.add_argument("--workers", type=int, default=len(INPUTS))
    args = parser.parse_args(argv)

    try:
        with ThreadPoolExecutor(args.workers) as pool:
            found = list(pool.map(lambda vin: simulate(vin, args.out), INPUTS))
        rows = [row for vin, values in zip(INPUTS, found) for row in compare(vin, values)]
        worst, passed = judge(rows)
    except (ngspice.SimulationError, equations.EquationError, CheckError, corners.CornerError) as error:
        print(f"check-equations: {error}", file=sys.stderr)
        return 1

    print(f"cu {found[0]['cu_ff']:.4f} fF, bridge {found[0]['cs_ff']:.4f} fF at tt")
    for what, vin, simulated, predicted in rows:
        print(f"vin {vin:5.3f} V  {what:<17} ngspice {simulated:9.6f} V  equations {predicted:9.6f} V  "
              f"difference {(simulated - predicted) * 1e3:+8.4f} mV")
    for vin, values in zip(INPUTS, found):
        paper = float(equations.v_lsb_sample(measured(values), vin, VDDA, VM))
        print(f"vin {vin:5.3f} V  LSB node sampled sits {(values['vlsb_sample'] - paper) * 1e3:+.2f} mV from "
              f"equation (1) without its release charge")
    difference = (worst[2] - worst[3]) * 1e3
    if not passed:
        print(f"check-equations: FAIL, equations differ from ngspice by {difference:+.4f} mV ({worst[0]} at vin "
              f"{worst[1]:.3f} V), more than {LIMIT_V * 1e3:g} mV")
        return 1
    print(f"check-equations: pass, largest difference {difference:+.4f} mV ({worst[0]} at vin {worst[1]:.3f} V), "
          f"limit {LIMIT_V * 1e3:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
