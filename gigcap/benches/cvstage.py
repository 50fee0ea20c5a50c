import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from gigcap import corners, cvstage, ngspice

GAIN = 1e5
SWITCH = "w=2u l=0.45u ng=1"
RELEASE_US = 2.0
STEP_US = 5.0
EDGE_US = 0.1
STOP_US = 15.0
TOLERANCE = 0.002
ARRAYS = ("su", "ru", "sd", "rd")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """Sensor capacitors (F), the code of the trim array beside each of them, and whether the compensation is
    placed."""
    name: str
    csu: float
    cru: float
    csd: float
    crd: float
    trim: tuple = (0, 0, 0, 0)
    compensated: bool = True


BASE = cvstage.BASE_TYPICAL
HALF = cvstage.FULL_SCALE / 2
CASES = (
    Case("full_scale", BASE + HALF, BASE, BASE + HALF, BASE),
    Case("negative_full_scale", BASE, BASE + HALF, BASE, BASE + HALF),
    Case("offset_trimmed", BASE + 0.6e-12, BASE, BASE, BASE, trim=(0, 11, 0, 10)),
    Case("uncompensated", BASE + HALF, BASE, BASE + HALF, BASE, compensated=False),
)


def checked_case(case, stage):
    for name in ("csu", "cru", "csd", "crd"):
        cvstage.positive(name, getattr(case, name))
    if len(case.trim) != len(ARRAYS):
        raise BenchError(f"{case.name}: {len(case.trim)} trim codes for {len(ARRAYS)} arrays")
    for array, code in zip(ARRAYS, case.trim):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** stage.trim_bits:
            raise BenchError(f"{case.name}: trim code {code!r} of array {array} is not a {stage.trim_bits}-bit code")
    return case


def effective(case, stage):
    """Sensor capacitors with the trim units that the code switches to the common plate, and the idle trim units
    of inputs 1 and 2."""
    units = [code * stage.trim_unit_f for code in case.trim]
    sensors = [case.csu + units[0], case.cru + units[1], case.csd + units[2], case.crd + units[3]]
    full = 2 ** stage.trim_bits - 1
    idle = ((2 * full - case.trim[0] - case.trim[2]) * stage.trim_unit_f,
            (2 * full - case.trim[1] - case.trim[3]) * stage.trim_unit_f)
    return sensors, idle


def expected(case, stage, vdd):
    """Eq. (1), and the output and input steps of cvstage.step, which keeps the common-mode charge."""
    sensors, idle = effective(case, stage)
    comp = stage.comp_f if case.compensated else 0.0
    equation = cvstage.delta_vout(*sensors, stage.cf_f, vdd)
    output, common = cvstage.step((sensors[0] + sensors[2], sensors[1] + sensors[3]), comp, idle, stage.cf_f, vdd)
    return equation, output, common


def units(prefix, node, other, side, count):
    return [f"x{prefix}_{index} {node} {other} cap_cmim w={side:g}u l={side:g}u" for index in range(count)]


def deck(case, stage):
    """Deck body: sensors as ideal capacitors, the amplifier as an ideal stand-in, cap_cmim for CF, the trim
    arrays and the compensation, sg13_hv_nmos reset switches."""
    case = checked_case(case, stage)
    lines = [f"* C/V stage at a {1e12 * stage.cf_f:.4f} pF CF, case {case.name}",
             f".param gain={GAIN:g}",
             "vcm vcm 0 {vdd/2}",
             "vfix fix 0 {vdd}",
             f"vcp cp 0 pwl(0 {{vdd}} {STEP_US}u {{vdd}} {STEP_US + EDGE_US}u {{vdd/2}})",
             f"vdrive drive 0 pwl(0 {{vdd/2}} {STEP_US}u {{vdd/2}} {STEP_US + EDGE_US}u {{vdd}})",
             f"vrst rst 0 pwl(0 {{vdd}} {RELEASE_US}u {{vdd}} {RELEASE_US + 0.01}u 0)",
             "",
             "* sensors",
             f"csu x1 cp {case.csu:.6e}", f"csd x1 cp {case.csd:.6e}",
             f"cru x2 cp {case.cru:.6e}", f"crd x2 cp {case.crd:.6e}",
             "",
             "* amplifier stand-in, output common mode held at vcm",
             "e1 y1 vcm x2 x1 {gain/2}", "e2 y2 vcm x1 x2 {gain/2}",
             "ed d 0 y1 y2 1", "bxc xc 0 v=(v(x1)+v(x2))/2",
             "",
             "* reset",
             f"xr1 y1 rst x1 0 sg13_hv_nmos {SWITCH}", f"xr2 y2 rst x2 0 sg13_hv_nmos {SWITCH}",
             "",
             "* feedback"]
    lines += units("f1", "x1", "y1", stage.trim_side_um, stage.cf_units)
    lines += units("f2", "x2", "y2", stage.trim_side_um, stage.cf_units)
    lines.append("")
    lines.append("* trim arrays, a selected unit on the common plate")
    for array, node, code in zip(ARRAYS, ("x1", "x2", "x1", "x2"), case.trim):
        for bit in range(stage.trim_bits):
            plate = "cp" if code >> bit & 1 else "fix"
            lines += units(f"t{array}{bit}", node, plate, stage.trim_side_um, 2 ** bit)
    if case.compensated:
        lines.append("")
        lines.append("* compensation, driven against the common plate")
        lines += units("c1", "x1", "drive", stage.comp_side_um, stage.comp_count)
        lines += units("c2", "x2", "drive", stage.comp_side_um, stage.comp_count)
    lines += ["", ".control", f"tran 10n {STOP_US}u",
              f"meas tran d_before find v(d) at={STEP_US - 0.1}u",
              f"meas tran d_after find v(d) at={STOP_US - 0.1}u",
              f"meas tran cm_before find v(xc) at={STEP_US - 0.1}u",
              f"meas tran cm_after find v(xc) at={STOP_US - 0.1}u",
              ".endc"]
    return "\n".join(lines)


def compare(bench, reference, full_scale, tolerance=TOLERANCE):
    """Passes when the bench lies within tolerance of full scale from the reference."""
    for name, value in (("bench", bench), ("reference", reference), ("full scale", full_scale)):
        cvstage.positive(name, abs(value) if isinstance(value, (int, float)) else value, allow_zero=True)
    if not full_scale > 0:
        raise BenchError("full scale must be positive")
    return abs(bench - reference) <= tolerance * full_scale


def run_case(case, stage, corner, folder):
    values = ngspice.run(deck(case, stage), corner, folder)
    before, after, cm_before, cm_after = ngspice.need(values, "d_before", "d_after", "cm_before", "cm_after")
    equation, closed, step = expected(case, stage, corner.vdda)
    bench = after - before
    return {"case": case.name, "bench_v": bench, "equation_v": equation, "closed_form_v": closed,
            "input_step_v": cm_after - cm_before, "input_step_hand_v": step,
            "within": compare(bench, closed, stage.full_scale_out_v),
            "off_equation_pct_fs": 100 * (bench - equation) / stage.full_scale_out_v}


def main(argv=None):
    parser = argparse.ArgumentParser(description="C/V stage against Eq. (1) at tt")
    parser.add_argument("--out", default="build/cvstage/bench")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = out / "bench.json"
    summary.unlink(missing_ok=True)
    try:
        stage = cvstage.size(cvstage.Front())
        corner = corners.named("tt")
        if abs(corner.vdda - cvstage.VDD) > 1e-9:
            raise BenchError(f"tt runs at {corner.vdda:g} V, the stage is sized for {cvstage.VDD:g} V")
        rows = [run_case(case, stage, corner, out / case.name) for case in CASES]
    except (BenchError, cvstage.SizingError, ngspice.SimulationError, corners.CornerError) as error:
        print(f"cvstage bench: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['case']}: {1e3 * row['bench_v']:.2f} mV, Eq. (1) {1e3 * row['equation_v']:.2f} mV, closed form "
              f"{1e3 * row['closed_form_v']:.2f} mV, input step {row['input_step_v']:.4f} V "
              f"(hand {row['input_step_hand_v']:.4f} V), {'within' if row['within'] else 'OUTSIDE'} "
              f"{100 * TOLERANCE:g} % of full scale")
    summary.write_text(json.dumps({"stage": asdict(stage), "tolerance_of_full_scale": TOLERANCE, "rows": rows},
                                  indent=2) + "\n")
    return 0 if all(row["within"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
