import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gigcap import equations, model

VDDA = 3.3
UNIT = 300e-15
PAR_MSB = 0.45e-12
PAR_LSB = 0.48e-12
MSB_UNITS = equations.UNITS[0]

# the four parallel sensors of the design case, each a clamped circular membrane over its counter electrode
SENSORS = 4
SENSOR_ACTIVE = 0.6e-12
SENSOR_FIXED = 0.12e-12
SENSOR_SUBSTRATE = 0.2e-12
FULL_SCALE = 1e5
DEFLECTION = 0.8

POINTS = 401
INPUTS = np.round(np.arange(0.30, 0.7001, 0.005), 4)
LOST_BITS = 2
TOLERANCE_BITS = 0.01
PAPER_BITS = 7.32
FIGURE_SIZE = (6.4, 4.0)


class StudyError(RuntimeError):
    pass


def checked(name, value, least=0.0, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise StudyError(f"{name} is {value!r}, not a number")
    if value < least or (strict and value == least):
        raise StudyError(f"{name} is {value:g}, must be {'above' if strict else 'at least'} {least:g}")
    return float(value)


# sensor

@dataclass(frozen=True)
class Sensor:
    """Capacitances in farads, pressure in pascal. active is the membrane capacitance at zero deflection, fixed
    the pressure-independent part in parallel with it (anchor and leads), substrate the part from the node-side
    electrode to the substrate. deflection is the centre deflection over the gap at full scale."""
    count: int
    active: float
    fixed: float
    substrate: float
    full_scale: float
    deflection: float

    def __post_init__(self):
        if isinstance(self.count, bool) or not isinstance(self.count, (int, np.integer)) or self.count < 1:
            raise StudyError(f"sensor count is {self.count!r}")
        checked("active capacitance", self.active)
        checked("fixed capacitance", self.fixed, strict=False)
        checked("substrate capacitance", self.substrate, strict=False)
        checked("full-scale pressure", self.full_scale)
        checked("full-scale deflection", self.deflection)
        if self.deflection >= 1.0:
            raise StudyError(f"full-scale deflection is {self.deflection:g} of the gap, so the membrane touches")

    def capacitance(self, pressure):
        """Capacitance of all sensors in parallel. The deflection of a clamped plate, w0 (1 - r^2/a^2)^2, gives
        C0 artanh(sqrt(s)) / sqrt(s) with s = w0 / gap, and w0 is taken as linear in pressure."""
        pressure = np.asarray(pressure, dtype=float)
        if not np.all(np.isfinite(pressure)) or np.any(pressure < 0) or np.any(pressure > self.full_scale):
            raise StudyError(f"pressure must lie from 0 to {self.full_scale:g} Pa")
        root = np.sqrt(self.deflection * pressure / self.full_scale)
        shape = np.ones_like(root)
        bent = root > 0
        shape[bent] = np.arctanh(root[bent]) / root[bent]
        return self.count * (self.fixed + self.active * shape)


def design_sensor():
    return Sensor(SENSORS, SENSOR_ACTIVE, SENSOR_FIXED, SENSOR_SUBSTRATE, FULL_SCALE, DEFLECTION)


# array with the sensor as bit 9

def sensor_array(capacitance, unit=UNIT, par_msb=PAR_MSB, par_lsb=PAR_LSB):
    """sar10 array with the bit 9 capacitor replaced by capacitance; the bridge keeps its nominal size."""
    try:
        nominal = equations.nominal(unit, par_msb, par_lsb)
        return equations.Array((float(capacitance),) + nominal.msb[1:], nominal.lsb, nominal.termination,
                               nominal.bridge, par_msb, par_lsb)
    except equations.EquationError as error:
        raise StudyError(str(error)) from None


def codes(capacitances, vin, vdda=VDDA, unit=UNIT, par_msb=PAR_MSB, par_lsb=PAR_LSB):
    """Codes of the noise-free loop for every sensor capacitance, with vin sampled."""
    vdda = checked("vdda", vdda)
    vin = checked("vin", vin)
    if vin >= vdda:
        raise StudyError(f"vin of {vin:g} V is not below vdda")
    capacitances = np.atleast_1d(np.asarray(capacitances, dtype=float))
    weights = np.array([bit_weights(sensor_array(value, unit, par_msb, par_lsb), vdda) for value in capacitances])
    return model.convert(np.full(len(capacitances), vin), weights)


def bit_weights(array, vdda):
    """equations.weights from the ten one-bit codes alone, which the study needs thousands of times."""
    return equations.evaluate("v_in_balance", array, vdda, 0.0, 0.0, 1 << np.arange(equations.BITS - 1, -1, -1))


def resolution(values):
    """Bits spanned by a monotonic run of codes, log2 |last - first|. A run that leaves the branch of bit 9 it
    starts in, or that pins bits 8 to 0 at all ones, is ambiguous and refused."""
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < 2 or not np.issubdtype(values.dtype, np.integer):
        raise StudyError("a resolution needs two or more integer codes")
    steps = np.diff(values)
    if not (np.all(steps <= 0) or np.all(steps >= 0)):
        raise StudyError("the code is not monotonic over the range")
    top = values >> (equations.BITS - 1)
    if np.any(top != top[0]):
        raise StudyError("the range crosses the trial level of bit 9")
    if np.any(values & (equations.CODES // 2 - 1) == equations.CODES // 2 - 1):
        raise StudyError("bits 8 to 0 saturate inside the range")
    span = abs(int(values[-1]) - int(values[0]))
    if span == 0:
        raise StudyError("the range gives a single code")
    return math.log2(span)


def check_loss(bits, converter=equations.BITS, lost=LOST_BITS, tolerance=TOLERANCE_BITS):
    """The full-range case must lose exactly lost bits of the converter's, within tolerance."""
    bits = checked("resolution", bits)
    if abs(bits - (converter - lost)) > tolerance:
        raise StudyError(f"the full-range sensor gives {bits:.4f} bits, not {converter - lost} within {tolerance:g}")
    return bits


def full_range(points=POINTS, unit=UNIT):
    """Sensor from a thousandth of a unit to just below the 16 units of bit 9, input at mid supply, no parasitics."""
    capacitance = unit * np.linspace(1e-3, MSB_UNITS - 1e-3, points)
    return capacitance, codes(capacitance, VDDA / 2, VDDA, unit, 0.0, 0.0)


def transitions(low, high, vin, par_msb=PAR_MSB, steps=48):
    """Sensor capacitances at which the code changes between low and high (farads), by bisection."""
    edges = codes([low, high], vin, par_msb=par_msb)
    first, last = sorted(int(code) for code in edges)
    falling = edges[0] > edges[1]
    targets = np.arange(first + 1, last + 1)
    below, above = np.full(len(targets), low), np.full(len(targets), high)
    for _ in range(steps):
        middle = 0.5 * (below + above)
        reached = codes(middle, vin, par_msb=par_msb) >= targets
        if falling:
            below, above = np.where(reached, middle, below), np.where(reached, above, middle)
        else:
            below, above = np.where(reached, below, middle), np.where(reached, middle, above)
    return targets, 0.5 * (below + above)


def endpoint_inl(x, y):
    """Distance of y from the straight line through its end points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return y - line


# outputs

def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def input_sweep(capacitance):
    rows = []
    for fraction in INPUTS:
        try:
            bits = resolution(codes(capacitance, fraction * VDDA))
        except StudyError:
            bits = math.nan
        rows.append((float(fraction), bits))
    return rows


def best_input(rows):
    """Row of (input fraction, bits) with the most bits; refused ranges (nan) are skipped."""
    usable = [row for row in rows if math.isfinite(row[1])]
    if not usable:
        raise StudyError("no input gives an unambiguous range")
    return max(usable, key=lambda row: row[1])


def plot_transfer(path, pressure, code, inl):
    figure, (left, right) = plt.subplots(1, 2, figsize=(FIGURE_SIZE[0] * 1.6, FIGURE_SIZE[1]))
    left.plot(pressure / 1e5, code, color="tab:blue", label="code")
    left.plot(pressure[[0, -1]] / 1e5, code[[0, -1]], color="gray", linestyle=":", label="end-point line")
    left.set_xlabel("pressure (bar)")
    left.set_ylabel("output code")
    left.grid(True, alpha=0.3)
    left.legend(fontsize="small")
    right.plot(pressure / 1e5, inl, color="tab:red")
    right.set_xlabel("pressure (bar)")
    right.set_ylabel("distance from the end-point line (LSB)")
    right.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_inputs(path, design, ideal):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for rows, label, colour in ((ideal, "sensor 0 to 16 units, no parasitics", "tab:green"),
                                (design, "design case, 0 to 1 bar", "tab:blue")):
        axes.plot([row[0] for row in rows], [row[1] for row in rows], color=colour, marker=".", label=label)
    axes.axhline(equations.BITS - LOST_BITS, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("input / VDDA")
    axes.set_ylabel("resolution over the range (bits)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower center", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sensor capacitance as the bit 9 capacitor of sar10")
    parser.add_argument("--out", default="build/studies/mems")
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)
    if args.points < 2:
        print("mems: points must be at least 2", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = out / "summary.json"
    summary.unlink(missing_ok=True)

    try:
        ideal_capacitance, ideal_codes = full_range(args.points)
        ideal_bits = resolution(ideal_codes)

        sensor = design_sensor()
        pressure = np.linspace(0.0, sensor.full_scale, args.points)
        capacitance = sensor.capacitance(pressure)
        par_msb = PAR_MSB + sensor.count * sensor.substrate
        if np.any(capacitance >= MSB_UNITS * UNIT):
            raise StudyError("the sensors reach the 16 units of bit 9, so the code saturates at mid input")
        design_codes = codes(capacitance, VDDA / 2, par_msb=par_msb)
        design_bits = resolution(design_codes)
        targets, edges = transitions(capacitance[0], capacitance[-1], VDDA / 2, par_msb)
        capacitance_inl = endpoint_inl(targets, edges) / ((edges[-1] - edges[0]) / (targets[-1] - targets[0]))
        pressure_inl = endpoint_inl(pressure, design_codes.astype(float))
        design_inputs, ideal_inputs = input_sweep(capacitance), input_sweep(ideal_capacitance)
        best = best_input(design_inputs)
        check_loss(ideal_bits)
    except StudyError as error:
        print(f"mems: {error}", file=sys.stderr)
        return 1

    write_csv(out / "transfer.csv", ["pressure_bar", "capacitance_pf", "code"],
              [(f"{p / 1e5:.5f}", f"{1e12 * c:.6f}", int(d)) for p, c, d in zip(pressure, capacitance, design_codes)])
    write_csv(out / "inl.csv", ["code", "transition_pf", "inl_lsb"],
              [(int(t), f"{1e12 * e:.6f}", f"{i:.4f}") for t, e, i in zip(targets, edges, capacitance_inl)])
    write_csv(out / "inputs.csv", ["vin_over_vdda", "design_bits", "full_range_bits"],
              [(f"{d[0]:.3f}", f"{d[1]:.4f}", f"{i[1]:.4f}") for d, i in zip(design_inputs, ideal_inputs)])
    plot_transfer(out / "mems_transfer.png", pressure, design_codes, pressure_inl)
    plot_inputs(out / "mems_inputs.png", design_inputs, ideal_inputs)

    rest = MSB_UNITS * UNIT
    paper_swing = 2 ** PAPER_BITS * rest / (equations.CODES // 4)
    result = {
        "vdda_v": VDDA, "unit_f": UNIT, "par_msb_f": par_msb, "par_lsb_f": PAR_LSB, "points": args.points,
        "full_range_codes": [int(ideal_codes[0]), int(ideal_codes[-1])], "full_range_bits": ideal_bits,
        "sensor": {"count": sensor.count, "active_f": sensor.active, "fixed_f": sensor.fixed,
                   "substrate_f": sensor.substrate, "full_scale_pa": sensor.full_scale, "deflection": sensor.deflection},
        "design_capacitance_f": [float(capacitance[0]), float(capacitance[-1])],
        "design_codes": [int(design_codes[0]), int(design_codes[-1])], "design_bits": design_bits,
        "design_inl_capacitance_lsb": [float(capacitance_inl.min()), float(capacitance_inl.max())],
        "design_inl_pressure_lsb": [float(pressure_inl.min()), float(pressure_inl.max())],
        "design_best_input": {"vin_over_vdda": best[0], "bits": best[1]},
        "attenuation": equations.attenuation(sensor_array(capacitance[0], par_msb=par_msb)),
        "paper_bits": PAPER_BITS, "paper_swing_f": paper_swing,
    }
    summary.write_text(json.dumps(result, indent=2) + "\n")
    print(f"full-range sensor at mid input: codes {ideal_codes[0]} to {ideal_codes[-1]}, {ideal_bits:.3f} bits")
    print(f"design case: {1e12 * capacitance[0]:.3f} to {1e12 * capacitance[-1]:.3f} pF, codes {design_codes[0]} "
          f"to {design_codes[-1]}, {design_bits:.3f} bits; best input {best[0]:.3f} VDDA with {best[1]:.3f} bits")
    print(f"the paper's {PAPER_BITS} bits at mid input need a swing of {1e12 * paper_swing:.3f} pF "
          f"({paper_swing / UNIT:.2f} units)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
