import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# each carry k, the bit whose trial decides it, in the order of the deck's conversion pairs
CARRIES = [(512, 9), (256, 8), (32, 5)]
COLUMNS = ["vin", "msb", "eoc", *(f"d{bit}" for bit in range(9, -1, -1))]
TIMING = ("lsb_v", "tclk_s", "r0_s", "step_s")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class CarriesError(RuntimeError):
    pass


def printed(log):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise CarriesError(f"cannot read {log}: {error.strerror}") from None
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def waves(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CarriesError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS):
        raise CarriesError(f"{path} has {table.shape[1]} columns, not {2 * len(COLUMNS)}")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise CarriesError(f"no data at {moment:.4g} s")
    return float(np.interp(moment, time, values))


def code(time, data, moment, half):
    if at(time, data["eoc"], moment) < half:
        return None
    return sum(int(at(time, data[f"d{bit}"], moment) > half) << bit for bit in range(10))


def figures(time, data, lsb, tclk, r0, step, vddd):
    """Transition levels (LSB) from the residues, the DNL of the codes on both sides of each carry, the
    attenuation of each pair and the number of wrong codes."""
    half, found, dnl, wrong = vddd / 2, {}, {}, 0
    for pair, (carry, bit) in enumerate(CARRIES):
        sides = []
        for side in (0, 1):
            reset = r0 + (2 * pair + side) * step
            reference = at(time, data["msb"], reset + 6 * tclk - 10e-9)
            deciding = at(time, data["msb"], reset + (16 - bit) * tclk - 3e-9)
            last = at(time, data["msb"], reset + 16 * tclk - 3e-9)
            vin = at(time, data["vin"], reset + 6 * tclk - 10e-9)
            result = code(time, data, reset + 16 * tclk + 0.3 * tclk, half)
            wrong += result != carry - 1 + side
            sides.append((vin, deciding - reference, last - reference, result))
        (vin_low, deciding_low, last_low, _), (vin_high, deciding_high, last_high, _) = sides
        if vin_high <= vin_low:
            raise CarriesError(f"the inputs about carry {carry} are not in order ({vin_low} V, {vin_high} V)")
        # a higher input lowers the MSB node in the same trial
        attenuation = (deciding_low - deciding_high) / (vin_high - vin_low)
        if not 0.5 < attenuation < 1.5:
            raise CarriesError(f"attenuation {attenuation:.3f} at carry {carry}: the residues are not those of "
                               f"the deciding trial")
        level = lambda vin, residue: (vin + residue / attenuation) / lsb
        here, below, above = level(vin_low, deciding_low), level(vin_low, last_low), level(vin_high, last_high)
        found[carry] = {"attenuation": attenuation, "below": below, "at": here, "above": above}
        dnl[carry - 1], dnl[carry] = here - below - 1, above - here - 1
    return found, dnl, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL at the carries from the carries bench's residues")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "nan")))
    args = parser.parse_args(argv)

    try:
        if not args.vddd > 0:
            raise CarriesError("VDDD is not known (SIGNOFF_VDDD or --vddd)")
        values = printed(args.folder / "run.log")
        missing = [name for name in TIMING if name not in values]
        if missing:
            raise CarriesError(f"run.log prints no {', '.join(missing)}")
        time, data = waves(args.folder / "carries.txt")
        found, dnl, wrong = figures(time, data, *(values[name] for name in TIMING), args.vddd)
    except CarriesError as error:
        print(f"carries: {error}", file=sys.stderr)
        return 1

    for carry, levels in found.items():
        print(f"t{carry}_lsb = {levels['at']:.4f}")
        print(f"attenuation{carry} = {levels['attenuation']:.4f}")
    for index, value in sorted(dnl.items()):
        print(f"dnl{index}_lsb = {value:.4f}")
    print(f"dnl_max_lsb = {max(dnl.values()):.4f}")
    print(f"dnl_min_lsb = {min(dnl.values()):.4f}")
    print(f"wrong_codes = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
