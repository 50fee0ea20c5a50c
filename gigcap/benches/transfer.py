import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from gigcap import corners, model, ngspice, sizing

ROOT = Path(__file__).resolve().parent.parent.parent
WEIGHTS_DECK = ROOT / "benches" / "weights.sp"
COMPARATOR = ROOT / "design" / "comparator.figures.json"
WEIGHTS = ("w9_lsb", "w8_lsb", "w7_lsb", "w6_lsb", "w5_lsb", "w4_lsb", "w3_lsb", "w2_lsb", "w1_lsb", "w0_lsb")
CAPACITANCES = ("cu_ff", "cu_lsb_side_ff", "cs_ff", "cpar_msb_ff", "cpar_lsb_ff")
COMPARATOR_FIGURES = ("vn_in_uv", "az_residue_mv", "band_lsb", "band9_below_lsb")
KELVIN = 273.15


class TransferError(RuntimeError):
    pass


# array weights

def array_figures(netlist, corner, folder, header=None):
    """Bit weights (LSB), the termination, the attenuation and the node capacitances (fF) of a cdac netlist from
    the weights deck. header replaces the kit's model lines, for the mismatch sample that signoff draws."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TransferError(f"no netlist {netlist}")
    libraries = None if header is None else [f'.include "{Path(header).resolve()}"']
    values = ngspice.run(ngspice.deck_body(WEIGHTS_DECK), corner, folder, [netlist], libraries=libraries)
    names = WEIGHTS + ("wt_lsb", "attenuation") + CAPACITANCES
    return dict(zip(names, ngspice.need(values, *names)))


def msb_node_f(figures):
    unit, unit_lsb, bridge, par_msb, par_lsb = (figures[name] * 1e-15 for name in CAPACITANCES)
    return sizing.node_capacitances(unit, bridge, par_msb, par_lsb, unit_lsb)[0]


# comparator of the corner

def comparator_figures(corner_name, path=COMPARATOR):
    path = Path(path)
    try:
        table = json.loads(path.read_text())["corners"][corner_name]
        found = {name: float(table[name]) for name in COMPARATOR_FIGURES}
    except FileNotFoundError:
        raise TransferError(f"no comparator figures {path}") from None
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise TransferError(f"{path}: no comparator figures at {corner_name} ({error})") from None
    if not all(np.isfinite(list(found.values()))) or found["vn_in_uv"] < 0 or found["band_lsb"] < 0 \
            or found["band9_below_lsb"] < 0:
        raise TransferError(f"{path}: comparator figures at {corner_name} are not usable: {found}")
    return found


def loop_inputs(array, comparator, corner):
    """Weights, offset, shifts and sigmas of the behavioural loop, all referred to VIN (V).

    Bits 8 to 0 follow a trial whose output was an accept, so a reject by less than the band is missed and
    their thresholds move down by the band. Bit 9 starts from the auto-zero point, where OUT rests on the
    reject side, so an accept needs the band of its own below the threshold."""
    lsb = corner.vdda / model.CODES
    attenuation = array["attenuation"]
    if not 0 < attenuation <= 1:
        raise TransferError(f"attenuation {attenuation!r} is not in (0, 1]")
    weights = np.array([array[name] for name in WEIGHTS]) * lsb
    shifts = np.array([comparator["band9_below_lsb"]] + [-comparator["band_lsb"]] * (model.BITS - 1)) * lsb
    return {"weights": weights, "offset": comparator["az_residue_mv"] * 1e-3 / attenuation, "shifts": shifts,
            "sigma_ktc": model.ktc_sigma(msb_node_f(array), corner.temp + KELVIN) / attenuation,
            "sigma_comparator": comparator["vn_in_uv"] * 1e-6}


def figures(inputs, vdda, seed=model.SEED):
    levels = model.transitions(inputs["weights"], inputs["offset"], inputs["shifts"])
    static = model.linearity(levels, vdda)
    codes = model.convert(model.tone(vdda), inputs["weights"], inputs["offset"], inputs["shifts"],
                          inputs["sigma_ktc"], inputs["sigma_comparator"], seed)
    dynamic = model.spectrum(codes)
    return {"dnl_max_lsb": static.dnl_max, "dnl_min_lsb": static.dnl_min, "inl_max_lsb": static.inl_max,
            "inl_min_lsb": static.inl_min, "gain_error_pct": static.gain_error_pct, "offset_lsb": static.offset_lsb,
            "sndr_db": dynamic.sndr_db, "sfdr_db": dynamic.sfdr_db}, static, codes


def run(netlist, corner, folder, header=None, comparator=COMPARATOR, seed=model.SEED):
    array = array_figures(netlist, corner, folder, header)
    inputs = loop_inputs(array, comparator_figures(corner.name, comparator), corner)
    found, static, codes = figures(inputs, corner.vdda, seed)
    return found, array, inputs, static, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="static and dynamic transfer of the converter from the AC "
                                                 "weights of a cdac netlist and the behavioural loop")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "transfer")))
    parser.add_argument("--comparator", default=str(COMPARATOR))
    args = parser.parse_args(argv)
    if not args.netlist:
        print("transfer: no netlist, set SIGNOFF_NETLIST or give --netlist", file=sys.stderr)
        return 1
    try:
        corner = corners.named(args.corner)
        found, array, inputs, _, _ = run(args.netlist, corner, Path(args.work) / "weights", args.header,
                                         args.comparator)
    except (TransferError, model.ModelError, ngspice.SimulationError, corners.CornerError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    lsb = corner.vdda / model.CODES
    print(f"tone: {model.CYCLES} cycles in {model.RECORD} samples at {model.SAMPLE_RATE:g} S/s, amplitude "
          f"{(corner.vdda / 2 - lsb / 2) * 1e3:.2f} mV (511.5 LSB) about VDDA/2 + LSB/4")
    print(f"loop: sigma_comparator {inputs['sigma_comparator'] * 1e6:.2f} uV, sigma_ktc "
          f"{inputs['sigma_ktc'] * 1e6:.2f} uV, offset {inputs['offset'] * 1e6:.2f} uV, seed {model.SEED}")
    for name in WEIGHTS + ("wt_lsb", "attenuation"):
        print(f"{name} = {array[name]:.6f}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
