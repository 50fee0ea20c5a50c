import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gigcap.benches.carries import CarriesError, printed

COLUMNS = ["eoc", "comp_en", *(f"d{bit}" for bit in range(9, -1, -1))]
TIMING = ("tclk_s", "pd_first", "release")
EXPECTED = 300


class WakeupError(CarriesError):
    pass


def waves(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WakeupError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS):
        raise WakeupError(f"{path} has {table.shape[1]} columns, not {2 * len(COLUMNS)}")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def crossings(time, values, level, sense, after):
    """Times at which values cross level upwards (sense 1) or downwards (-1) after a moment, interpolated."""
    above = values > level
    found = []
    for index in np.nonzero(np.diff(above.astype(int)) == sense)[0]:
        if time[index + 1] <= after:
            continue
        start, end = values[index], values[index + 1]
        found.append(float(time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])))
    return found


def figures(time, data, tclk, pd_first, release, vddd):
    half = vddd / 2
    if not time[0] <= release < time[-1]:
        raise WakeupError(f"the run ends before the release at {release:.4g} s")
    false_eoc = int(np.interp(release, time, data["eoc"]) > half)
    valid = None
    for count, rise in enumerate(crossings(time, data["eoc"], half, 1, release)):
        moment = rise + 0.3 * tclk
        code = sum(int(np.interp(moment, time, data[f"d{bit}"]) > half) << bit for bit in range(10))
        if count == 0 and code == EXPECTED:
            valid = rise
        else:
            false_eoc += 1
    if valid is None:
        raise WakeupError(f"no EOC with code {EXPECTED} after the release")
    falls = crossings(time, data["eoc"], half, -1, pd_first)
    if not falls or falls[0] > release:
        raise WakeupError("EOC did not fall in power-down")
    enable_rise = crossings(time, data["comp_en"], half, 1, release)
    enable_fall = crossings(time, data["comp_en"], half, -1, release)
    if not enable_rise or not enable_fall or enable_fall[0] < enable_rise[0]:
        raise WakeupError("comp_en did not rise and fall after the release")
    return {"t_valid_us": 1e6 * (valid - release), "false_eoc": false_eoc,
            "eoc_clear_ns": 1e9 * (falls[0] - pd_first),
            "conversion_cycles": round((enable_fall[0] - enable_rise[0]) / tclk) + 1}


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up figures from the wakeup bench's first run")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "nan")))
    args = parser.parse_args(argv)
    try:
        if not args.vddd > 0:
            raise WakeupError("VDDD is not known (SIGNOFF_VDDD or --vddd)")
        values = printed(args.folder / "run.log")
        missing = [name for name in TIMING if name not in values]
        if missing:
            raise WakeupError(f"run.log prints no {', '.join(missing)}")
        time, data = waves(args.folder / "wakeup.txt")
        found = figures(time, data, *(values[name] for name in TIMING), args.vddd)
    except CarriesError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
