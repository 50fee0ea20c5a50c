import argparse
import json
import subprocess
import sys
from pathlib import Path

from gigcap import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "design" / "cdac.parasitics.json"
FIGURES = ("cu_ff", "cu_lsb_side_ff", "cs_ff", "cpar_msb_ff", "cpar_lsb_ff", "attenuation", "carry_dnl_max_lsb",
           "carry_dnl_min_lsb", "w9_lsb", "w8_lsb", "w7_lsb", "w6_lsb", "w5_lsb", "w4_lsb", "w3_lsb", "w2_lsb",
           "w1_lsb", "w0_lsb", "wt_lsb")


class ParasiticsError(RuntimeError):
    pass


def bridge_of(netlist):
    """w and l (um) of the bridge in a netlist of cdac, schematic or extracted."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xcbridge":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return {key: float(params[key].removesuffix("u")) for key in ("w", "l")}
            except (KeyError, ValueError) as error:
                raise ParasiticsError(f"{netlist}: unreadable bridge line '{line.strip()}' ({error})") from None
    raise ParasiticsError(f"{netlist}: no bridge capacitor")


def measure(netlist, folder):
    """The weights bench at tt on a netlist of cdac."""
    values = ngspice.run(ngspice.deck_body(ROOT / "benches" / "weights.sp"), corners.named("tt"), Path(folder),
                         [Path(netlist).resolve()])
    return dict(zip(FIGURES, ngspice.need(values, *FIGURES)))


def extract(folder, cell="cdac"):
    done = subprocess.run(["signoff", "extract", "signoff/sar10.toml", cell, "--to", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    netlist = Path(folder) / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise ParasiticsError(f"signoff extract failed: {(done.stderr or done.stdout).strip()}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitances of the extracted cdac at tt, for the bridge of make size")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--work", default=str(ROOT / "build" / "parasitics"))
    args = parser.parse_args(argv)
    try:
        # the place that signoff extract writes by default, where the tests of the extracted array read it
        extracted = extract(ROOT / "build" / "extracted")
        figures = measure(extracted, Path(args.work) / "weights")
        bridge = bridge_of(ROOT / "build" / "netlists" / "cdac.spice")
    except (ParasiticsError, ngspice.SimulationError, OSError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    record = {"generator": "written by gigcap/parasitics.py (make parasitics) from the extraction of build/gds/cdac.gds "
                           "by signoff extract and the weights bench at tt, do not edit",
              "bridge_drawn_um": bridge, **{name: round(value, 6) for name, value in figures.items()}}
    Path(args.out).write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {args.out}: C_par,MSB {figures['cpar_msb_ff']:.1f} fF, C_par,LSB {figures['cpar_lsb_ff']:.1f} fF, "
          f"Cs {figures['cs_ff']:.1f} fF, carry DNL {figures['carry_dnl_min_lsb']:.3f} to {figures['carry_dnl_max_lsb']:.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
