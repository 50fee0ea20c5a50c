import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gigcap import corners, equations, firstcut, ngspice, sizing
from gigcap.parasitics import ParasiticsError, extract, measure

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sar10.sizing.json"
PARASITICS = ROOT / "design" / "cdac.parasitics.json"
BRIDGE_CASE = ROOT / "tests" / "cases" / "bridge_3pct.toml"
BRIDGE_ARRAY = ROOT / "tests" / "cases" / "cdac_bridge_3pct.sp"
EXTRACTED = ROOT / "build" / "extracted"

PARTS = ("weights", "dnl", "noise", "current", "wakeup")
NOT_BUILT = {"current": "not built, it needs the converter's supply bench",
             "wakeup": "not built, it needs the converter's wake-up bench"}
TOLERANCES = {"weights": 0.01, "dnl": 0.2, "noise": 0.2}
CELLS = {"weights": ("cdac",), "noise": ("comparator", "cdac")}
CORNER = "tt"
WEIGHTS = ("w9_lsb", "w8_lsb", "w7_lsb", "w6_lsb", "w5_lsb", "w4_lsb", "w3_lsb", "w2_lsb", "w1_lsb", "w0_lsb")

# spot frequencies of the noise bench
WHITE_HZ = 2e6
FLICKER_HZ = 1e3

# codes of the dnl transient, all read after one sample of VIN
CODES = (1, 511, 512, 1023)
DNL_CODE = 511
DNL_VIN = 1.65
SLOT = 1e-6
EDGE = 10e-9
PLATES = ("p9", "p8", "p7", "p6", "p5", "p4", "p3", "p2", "p1", "p0", "pt")


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    part: str
    figure: str
    unit: str
    prediction: float
    simulated: float
    tolerance: float

    @property
    def ratio(self):
        return self.prediction / self.simulated

    @property
    def holds(self):
        return abs(self.prediction - self.simulated) <= self.tolerance * abs(self.simulated)

    def miss(self):
        return f"proof: {self.part} {self.figure} misses ngspice by more than {self.tolerance * 100:g} %"


def row(part, figure, unit, prediction, simulated):
    """A row of the table; a figure that is not a number, or an ngspice figure of zero, cannot be judged."""
    for name, value in (("prediction", prediction), ("ngspice", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ProofError(f"{part} {figure}: the {name} is {value!r}, not a number")
    if simulated == 0:
        raise ProofError(f"{part} {figure}: the ngspice figure is zero, so no share of it can be judged")
    return Row(part, figure, unit, float(prediction), float(simulated), TOLERANCES[part])


# inputs

def read_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ProofError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ProofError(f"{path}: not JSON ({error})") from None


def number(record, path, *keys, positive=True):
    value = record
    try:
        for key in keys:
            value = value[key]
        value = float(value)
    except (KeyError, IndexError, TypeError, ValueError):
        raise ProofError(f"{path}: no number at {'.'.join(map(str, keys))}") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ProofError(f"{path}: {'.'.join(map(str, keys))} is {value!r}")
    return value


# weights of the extracted array

def weight_predictions(held, found, vdda, sizing_path=SIZING, parasitics_path=PARASITICS):
    """Bit weights (LSB) of equations (1) to (4) with the fitted unit at tt and the bridge and C_par of the
    extracted array."""
    unit = number(held, sizing_path, "predictions", "nodes", CORNER, "unit_f")
    bridge, par_msb, par_lsb = (number(found, parasitics_path, name) * 1e-15
                                for name in ("cs_ff", "cpar_msb_ff", "cpar_lsb_ff"))
    array = equations.nominal(unit, par_msb, par_lsb, bridge=bridge)
    return list(equations.weights(array, vdda) / (vdda / 1024))


def weight_rows(predicted, simulated):
    return [row("weights", f"bit {9 - index} weight", "LSB", weight, simulated[name])
            for index, (weight, name) in enumerate(zip(predicted, WEIGHTS))]


def weights_part(paths, netlists, folder):
    tt = corners.named(CORNER)
    predicted = weight_predictions(read_json(paths["sizing"]), read_json(paths["parasitics"]), tt.vdda,
                                   paths["sizing"], paths["parasitics"])
    return weight_rows(predicted, measure(netlists["cdac"], folder))


# dnl next to the mid-scale carry, bridge 3 % off

def bridge_case(path=BRIDGE_CASE):
    path = Path(path)
    try:
        case = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ProofError(f"{path}: no such case") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ProofError(f"{path}: not TOML ({error})") from None
    unit, par_msb, par_lsb, factor, vdda = (number(case, path, name) for name in
                                            ("unit_f", "par_msb_f", "par_lsb_f", "bridge_factor", "vdda_v"))
    bridge = factor * equations.bridge_for(unit, par_lsb)
    return equations.nominal(unit, par_msb, par_lsb, bridge=bridge), vdda


def dnl_prediction(array, vdda, code=DNL_CODE):
    """DNL (LSB of the average step from code 1 to 1023) of a code from the equations' transition levels."""
    levels = equations.levels(array, vdda)
    step = (levels[equations.CODES - 1] - levels[1]) / (equations.CODES - 2)
    return float((levels[code + 1] - levels[code]) / step - 1)


def dnl_from_nodes(volts, code=DNL_CODE):
    """The same DNL from the MSB node in the trials of codes 1, code, code + 1 and 1023 after one sample. The node
    moves with each trial level at one slope, so the slope, VIN and the auto-zero point cancel."""
    span = volts[equations.CODES - 1] - volts[1]
    if not math.isfinite(span) or span == 0:
        raise ProofError(f"the MSB node does not move from code 1 to code {equations.CODES - 1}")
    return (equations.CODES - 2) * (volts[code + 1] - volts[code]) / span - 1


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def dnl_deck(vdda, vin=DNL_VIN, codes=CODES):
    """A transient of a cdac: the LSB node released at VSS, the plates sampling VIN with the MSB node shorted to
    VDDA/2, then one trial slot a code with both nodes floating."""
    release, sample, opening = SLOT, 2 * SLOT, 3 * SLOT
    trials = [(4 + index) * SLOT for index in range(len(codes))]
    stop = trials[-1] + SLOT
    lines = [f"xdut msb lsb {' '.join(PLATES)} msbinitn lsbinit vdda 0 cdac",
             f"vsupply vdda 0 {vdda:.9g}", f"vmid vm 0 {vdda / 2:.9g}",
             f"vmsbinitn msbinitn 0 {vdda:.9g}", "vlsbinit lsbinit 0 0",
             ".model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e14",
             f"vkreset kreset 0 {pwl([(0, 1), (release, 1), (release + EDGE, 0)])}",
             "sreset lsb 0 kreset 0 ideal",
             f"vkshort kshort 0 {pwl([(0, 1), (opening, 1), (opening + EDGE, 0)])}",
             "sshort msb vm kshort 0 ideal"]
    for index, plate in enumerate(PLATES):
        bit = equations.BITS - 1 - index
        points = [(0, 0), (sample, 0), (sample + EDGE, vin)]
        level = vin
        for start, code in zip(trials, codes):
            new = vdda if bit >= 0 and (code >> bit) & 1 else 0.0
            points += [(start, level), (start + EDGE, new)]
            level = new
        lines.append(f"v{plate} {plate} 0 {pwl(points)}")
    lines += [".options reltol=1e-6 abstol=1e-15 vntol=1e-9", ".control", f"tran 5n {stop:.9g} 0 5n"]
    lines += [f"meas tran vmsb_{code} find v(msb) at={start + 0.9 * SLOT:.9g}" for start, code in zip(trials, codes)]
    lines += [".endc"]
    return "\n".join(lines)


def dnl_transient(array_path, vdda, folder, codes=CODES):
    array_path = Path(array_path)
    if not array_path.is_file():
        raise ProofError(f"{array_path}: no such array")
    values = ngspice.run(dnl_deck(vdda, codes=codes), corners.named(CORNER), folder, [array_path])
    return dict(zip(codes, ngspice.need(values, *(f"vmsb_{code}" for code in codes))))


def dnl_part(paths, netlists, folder):
    array, vdda = bridge_case(paths["case"])
    volts = dnl_transient(paths["array"], vdda, folder)
    return [row("dnl", f"code {DNL_CODE} DNL, bridge 3 % off", "LSB", dnl_prediction(array, vdda),
                dnl_from_nodes(volts))]


# comparator noise

def spot_density(white, flicker_1k, frequency):
    """Density at a frequency from the model's white density and its 1/f density at 1 kHz."""
    return math.hypot(white, flicker_1k * math.sqrt(1e3 / frequency))


def noise_predictions(held, path=SIZING):
    """Decision-phase densities at the input (nV/sqrt(Hz)) at the two spot frequencies, from the gm/ID model of
    INV1 that make size writes."""
    white, flicker = (number(held, path, "predictions", "comparator_model", CORNER, name)
                      for name in ("sv_white_nv", "sv_1k_nv"))
    return {"sv_2meg_nv": spot_density(white, flicker, WHITE_HZ), "sv_1k_nv": spot_density(white, flicker, FLICKER_HZ)}


def noise_rows(predicted, simulated):
    return [row("noise", "density at 2 MHz", "nV/sqrt(Hz)", predicted["sv_2meg_nv"], simulated["sv_2meg_nv"]),
            row("noise", "density at 1 kHz", "nV/sqrt(Hz)", predicted["sv_1k_nv"], simulated["sv_1k_nv"])]


def noise_part(paths, netlists, folder):
    held = read_json(paths["sizing"])
    predicted = noise_predictions(held, paths["sizing"])
    try:
        params = sizing.bench_params(held)
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ProofError(f"{paths['sizing']}: no clock or N_az ({error})") from None
    found = firstcut.run_benches([netlists["comparator"], netlists["cdac"]], [corners.named(CORNER)], folder, 1,
                                 ("noise",), params)
    return noise_rows(predicted, found[CORNER])


RUNNERS = {"weights": weights_part, "dnl": dnl_part, "noise": noise_part}


# table

def table(rows):
    lines = [f"{'part':<8} {'figure':<32} {'unit':<12} {'prediction':>12} {'ngspice':>12} {'ratio':>8} "
             f"{'tolerance':>9}  verdict"]
    for entry in rows:
        lines.append(f"{entry.part:<8} {entry.figure:<32} {entry.unit:<12} {entry.prediction:>12.6g} "
                     f"{entry.simulated:>12.6g} {entry.ratio:>8.4f} {entry.tolerance * 100:>7g} %  "
                     f"{'pass' if entry.holds else 'MISS'}")
    return lines


def chosen(names):
    wanted = []
    for name in names:
        for part in PARTS if name == "all" else (name,):
            if part not in PARTS:
                raise ProofError(f"no part {part!r}; the parts are {', '.join(PARTS)} or all")
            if part not in wanted:
                wanted.append(part)
    if not wanted:
        raise ProofError("no part asked for")
    return sorted(wanted, key=PARTS.index)


def prove(parts, paths, work, workers, extract_cell=extract):
    """Rows of every part that ran, and the reason of every part that could not."""
    failed = {part: NOT_BUILT[part] for part in parts if part in NOT_BUILT}
    running = [part for part in parts if part not in NOT_BUILT]
    netlists = {}
    for cell in dict.fromkeys(cell for part in running for cell in CELLS.get(part, ())):
        try:
            netlists[cell] = extract_cell(paths["extracted"], cell)
        except (ParasiticsError, OSError) as error:
            for part in running:
                if cell in CELLS.get(part, ()):
                    failed.setdefault(part, f"the extraction of {cell} failed: {error}")
    running = [part for part in running if part not in failed]

    def run(part):
        try:
            return RUNNERS[part](paths, netlists, Path(work) / part), None
        except (ProofError, ngspice.SimulationError, equations.EquationError, corners.CornerError, OSError) as error:
            return [], str(error)

    rows = []
    with ThreadPoolExecutor(max(1, workers)) as pool:
        for part, (found, error) in zip(running, pool.map(run, running)):
            rows += found
            if error is not None:
                failed[part] = error
    return rows, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="predictions of the sizing and the equations against ngspice at tt")
    parser.add_argument("parts", nargs="*", default=["all"], help=f"{', '.join(PARTS)} or all")
    parser.add_argument("--work", default=str(ROOT / "build" / "proof"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--parasitics", default=str(PARASITICS))
    parser.add_argument("--case", default=str(BRIDGE_CASE))
    parser.add_argument("--array", default=str(BRIDGE_ARRAY))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    try:
        parts = chosen(args.parts)
    except ProofError as error:
        print(f"proof: {error}", file=sys.stderr)
        return 2
    paths = {"sizing": Path(args.sizing), "parasitics": Path(args.parasitics), "case": Path(args.case),
             "array": Path(args.array), "extracted": Path(args.extracted)}
    rows, failed = prove(parts, paths, args.work, args.workers)

    for line in table(rows):
        print(line)
    misses = [entry for entry in rows if not entry.holds]
    for entry in misses:
        print(entry.miss())
    for part in parts:
        if part in failed:
            print(f"proof: {part} cannot run, {failed[part]}")
    if misses or failed:
        print(f"proof: FAIL, {len(misses)} of {len(rows)} figures missed, {len(failed)} of {len(parts)} parts "
              f"did not run")
        return 1
    print(f"proof: pass, {len(rows)} figures of {', '.join(parts)} within their tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
