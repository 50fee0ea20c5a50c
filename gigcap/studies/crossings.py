import argparse
import csv
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gigcap import firstcut, ngspice
from gigcap.corners import Corner

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "sar10.toml"
BENCHES = ("noise", "autozero", "decision", "weights", "plates", "skew", "shifter", "supplyorder")

# the crossings that the specification's ranges allow, outside its five corners
CROSSINGS = (
    Corner("ss_bcs_cold_low", "ss", "bcs", "typ", "typ", -40.0, 3.3, 1.08),
    Corner("ff_wcs_hot_low", "ff", "wcs", "typ", "typ", 85.0, 3.3, 1.08),
    Corner("sf_wcs_cold", "sf", "wcs", "typ", "typ", -40.0, 3.3, 1.2),
    Corner("fs_bcs_hot", "fs", "bcs", "typ", "typ", 85.0, 3.3, 1.2),
)


class StudyError(RuntimeError):
    pass


def rows(config=CONFIG):
    """(name, bench, figure, min, max) of every row, locked or own, whose bench is a cell bench of BENCHES."""
    config = Path(config)
    found = []
    try:
        for path in (config, config.parent / tomllib.loads(config.read_text())["include"].split("/")[-1]):
            for row in tomllib.loads(path.read_text()).get("spec", []):
                bench, figure = row["figure"].split(".", 1)
                if bench in BENCHES:
                    found.append((row["name"], bench, figure, row.get("min", -math.inf), row.get("max", math.inf)))
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{config}: {error}") from None
    if {bench for _, bench, _, _, _ in found} != set(BENCHES):
        raise StudyError(f"{config}: no row for some of {', '.join(BENCHES)}")
    return found


def judge(results, every_row):
    """Every miss, as text. A missing figure or one that is not a number is a miss."""
    misses = []
    for corner, values in results.items():
        for name, bench, figure, low, high in every_row:
            value = values.get(bench, {}).get(figure, math.nan)
            if not low <= value <= high:
                misses.append(f"{corner}: {name} {value:.4g} outside [{low:g}, {high:g}]")
    return misses


def run(netlists, folder, workers):
    jobs = [(corner, bench) for corner in CROSSINGS for bench in BENCHES]

    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda job: firstcut.bench(job[1], job[0], list(netlists), Path(folder)), jobs))
    results = {corner.name: {} for corner in CROSSINGS}
    for (corner, bench), values in zip(jobs, done):
        results[corner.name][bench] = values
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="cell benches at the corner crossings")
    # the benches load one cell with the others, so every extracted cell is needed
    extracted = ROOT / "build" / "signoff" / "sar10" / "netlists"
    parser.add_argument("--netlists", nargs="+",
                        default=[str(extracted / f"{cell}.spice") for cell in ("comparator", "cdac", "switches",
                                                                               "levelshift")])
    parser.add_argument("--work", default=str(ROOT / "build" / "studies" / "crossings"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    absent = [netlist for netlist in args.netlists if not Path(netlist).exists()]
    if absent:
        print(f"crossings: no netlist {', '.join(absent)}; run make signoff first", file=sys.stderr)
        return 1
    try:
        every_row = rows()
        results = run(args.netlists, args.work, args.workers)
    except (StudyError, ngspice.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    table = Path(args.work) / "crossings.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "row", "value", "min", "max"])
        for corner, values in results.items():
            for name, bench, figure, low, high in every_row:
                writer.writerow([corner, name, values[bench].get(figure, "missing"), low, high])
                print(f"{corner:<16} {name:<16} {values[bench].get(figure, math.nan):10.4g}")
    misses = judge(results, every_row)
    print("\n".join(misses) if misses else f"every row holds at {len(CROSSINGS)} crossings; table in {table}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
