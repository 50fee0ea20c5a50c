import argparse
import json
import sys
from pathlib import Path

from gigcap import corners, firstcut, ngspice, sizing
from gigcap.parasitics import ParasiticsError, extract

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "design" / "comparator.figures.json"
BENCHES = ("noise", "autozero", "decision")


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator figures of the extracted comparator and cdac at "
                                                 "every corner, for the behavioural loop of the transfer bench")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--work", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--sizing", default=str(ROOT / "design" / "sar10.sizing.json"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        held = json.loads(Path(args.sizing).read_text())
        netlists = [extract(ROOT / "build" / "extracted", cell) for cell in ("comparator", "cdac")]
        found = firstcut.run_benches(netlists, corners.load(), Path(args.work), args.workers, BENCHES,
                                     sizing.bench_params(held))
    except (ParasiticsError, ngspice.SimulationError, corners.CornerError, OSError, KeyError,
            json.JSONDecodeError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    record = {"generator": "written by gigcap/characterise.py (make characterise) from the noise, autozero and "
                           "decision benches on the extraction of build/gds/comparator.gds and build/gds/cdac.gds "
                           "by signoff extract, do not edit",
              "clock_hz": held["clock_hz"], "n_az": held["n_az"],
              "corners": {name: {key: sizing.rounded(value) for key, value in values.items()}
                          for name, values in found.items()}}
    Path(args.out).write_text(json.dumps(record, indent=2) + "\n")
    for name, values in found.items():
        print(f"{name}: vn_in {values['vn_in_uv']:.2f} uV, band {values['band_lsb']:.4f} LSB, "
              f"bit 9 band {values['band9_below_lsb']:.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
