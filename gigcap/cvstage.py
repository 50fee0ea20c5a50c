import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from gigcap.noise import BOLTZMANN

VDD = 3.3
HEADROOM = 0.4
TEMPERATURE = 300.0

# front-end data of the rad-hard pressure ASIC (Table 1), and the offset spread assumed here
BASE_TYPICAL = 20e-12
BASE_MAX = 100e-12
FULL_SCALE = 2.8e-12
OFFSET = 1.0e-12
RESIDUAL = 0.005
PARASITIC = 1.0e-12

# cap_cmim: area and perimeter capacitance of the kit's model card, the least width of the kit's DRC deck (MIM.a),
# the side of the compensation squares and the drawing grid
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
CMIM_MIN_UM = 1.14
CMIM_MAX_UM = 30.0
GRID_UM = 0.005


class SizingError(ValueError):
    pass


def positive(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{name} is {value!r}, not a number")
    if value < 0 or (value == 0 and not allow_zero):
        raise SizingError(f"{name} is {value:g}")
    return float(value)


def delta_vout(csu, cru, csd, crd, cf, vdd=VDD):
    """Differential output step of the C/V stage (V), Eq. (1) of the rad-hard pressure ASIC."""
    for name, value in (("CSu", csu), ("CRu", cru), ("CSd", csd), ("CRd", crd)):
        positive(name, value, allow_zero=True)
    return (csu - cru + csd - crd) / positive("CF", cf) * positive("vdd", vdd) / 2


def swing(vdd=VDD, headroom=HEADROOM):
    """Peak differential output with each output kept headroom from either rail around a mid-supply common mode."""
    vdd, headroom = positive("vdd", vdd), positive("headroom", headroom, allow_zero=True)
    if headroom >= vdd / 2:
        raise SizingError(f"a headroom of {headroom:g} V leaves no swing at {vdd:g} V")
    return 2 * (vdd / 2 - headroom)


def feedback_min(full_scale, residual, vdd=VDD, headroom=HEADROOM):
    """Smallest CF that keeps the full-scale input plus the residual offset inside the swing."""
    full_scale, residual = positive("full scale", full_scale), positive("residual", residual, allow_zero=True)
    return (full_scale + residual) * vdd / 2 / swing(vdd, headroom)


def cmim(side_um):
    """Capacitance of a square cap_cmim of side_um (F)."""
    side_um = positive("side", side_um)
    return CMIM_AREA * side_um ** 2 + CMIM_PERIMETER * 4 * side_um


def cmim_side(capacitance):
    """Largest side on the drawing grid whose square cap_cmim stays at or below capacitance (um)."""
    capacitance = positive("capacitance", capacitance)
    exact = (-4 * CMIM_PERIMETER + math.sqrt((4 * CMIM_PERIMETER) ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    side = math.floor(exact / GRID_UM + 1e-9) * GRID_UM
    if side < CMIM_MIN_UM:
        raise SizingError(f"{capacitance * 1e15:.2f} fF needs a cap_cmim of {exact:.3f} um, below {CMIM_MIN_UM} um")
    return round(side, 3)


def gain_factor(sense, comp, parasitic, cf):
    """dVout over Eq. (1) when the amplifier holds its output common mode and lets the inputs float together.
    sense is the sum of the four sensor capacitors and of the trim units switched to the common plate, comp the
    compensation capacitor of each input, driven against the common plate, and parasitic the rest of one input
    node. Only the common-mode charge that the compensation leaves, sense - 2 comp, moves the inputs."""
    sense, cf = positive("sense", sense), positive("CF", cf)
    comp, parasitic = positive("comp", comp, allow_zero=True), positive("parasitic", parasitic, allow_zero=True)
    return 1 - (sense - 2 * comp) / (sense + 2 * comp + 2 * parasitic + 2 * cf)


def step(sense, comp, rest, cf, vdd=VDD):
    """Differential output step and common-mode input step (V) when the common plate falls by vdd / 2 and the
    compensation rises by as much, for an ideal amplifier that holds its output common mode. sense and rest hold
    the capacitors of inputs 1 and 2 that go to the common plate and to fixed nodes."""
    sense = [positive("sense", value) for value in sense]
    rest = [positive("rest", value, allow_zero=True) for value in rest]
    comp, cf = positive("comp", comp, allow_zero=True), positive("CF", cf)
    if len(sense) != 2 or len(rest) != 2:
        raise SizingError("need the sense and the rest capacitance of both inputs")
    swing = -positive("vdd", vdd) / 2
    charge = [(value - comp) * swing for value in sense]
    node = [value + comp + other for value, other in zip(sense, rest)]
    common = sum(charge) / (sum(node) + 2 * cf)
    return ((node[0] - node[1]) * common - (charge[0] - charge[1])) / cf, common


def input_step(sense, comp, parasitic, cf, vdd=VDD):
    """Common-mode step of both inputs (V) with the sensors split evenly between them."""
    sense = positive("sense", sense)
    return step((sense / 2, sense / 2), comp, (parasitic, parasitic), cf, vdd)[1]


def trim_bits(offset, unit):
    """Bits of each of the two binary arrays that serve one sign of the offset. Both arrays of a sign step by one
    unit, so together they cover 2 (2^n - 1) units."""
    offset, unit = positive("offset", offset), positive("trim unit", unit)
    return max(1, math.ceil(math.log2(offset / (2 * unit) + 1) - 1e-12))


def reset_noise(node, cf, vdd=VDD, temperature=TEMPERATURE):
    """rms differential output (V) and input-referred capacitance (F) of the charge frozen on both input nodes when
    the reset switches open, each node carrying kT C_node."""
    node, cf = positive("node capacitance", node), positive("CF", cf)
    charge = math.sqrt(2 * BOLTZMANN * positive("temperature", temperature) * node)
    return charge / cf, charge / (positive("vdd", vdd) / 2)


@dataclass(frozen=True)
class Front:
    base: float = BASE_TYPICAL
    full_scale: float = FULL_SCALE
    offset: float = OFFSET
    residual: float = RESIDUAL
    parasitic: float = PARASITIC
    vdd: float = VDD
    headroom: float = HEADROOM
    temperature: float = TEMPERATURE


@dataclass(frozen=True)
class Stage:
    swing_v: float
    cf_min_f: float
    trim_unit_f: float
    trim_side_um: float
    trim_bits: int
    trim_range_f: float
    cf_units: int
    cf_f: float
    full_scale_out_v: float
    node_f: float
    noise_out_v: float
    noise_input_f: float
    snr_db: float
    comp_count: int
    comp_side_um: float
    comp_f: float
    gain_full_scale: float
    gain_uncompensated: float
    input_step_uncompensated_v: float


def size(front):
    """CF, trim arrays and reset noise of the C/V stage. The trim unit is the cap_cmim that keeps the residual
    offset after trim, half a unit, within the residual fraction of full scale, and CF is a whole number of those
    units so that the gain follows their ratio."""
    base = positive("base capacitance", front.base)
    full_scale = positive("full scale", front.full_scale)
    residual = positive("residual", front.residual)
    if residual >= 0.5:
        raise SizingError(f"a residual of {residual:g} of full scale is no trim")
    vdd = positive("vdd", front.vdd)

    side = cmim_side(2 * residual * full_scale)
    unit = cmim(side)
    bits = trim_bits(front.offset, unit)
    cf_min = feedback_min(full_scale, unit / 2, vdd, front.headroom)
    units = math.ceil(cf_min / unit - 1e-9)
    cf = units * unit

    # the common-mode charge of the sensors at rest is taken back by a capacitor on each input, of 30 um squares
    comp_count = math.ceil(2 * base / cmim(CMIM_MAX_UM) - 1e-9)
    comp_side = cmim_side(2 * base / comp_count)
    comp = comp_count * cmim(comp_side)

    # each input node: two sensor capacitors, two trim arrays, the compensation and the amplifier's input and wiring
    parasitic = 2 * (2 ** bits - 1) * unit + positive("parasitic", front.parasitic, allow_zero=True)
    node = 2 * base + comp + parasitic
    noise_out, noise_input = reset_noise(node, cf, vdd, front.temperature)
    return Stage(swing_v=swing(vdd, front.headroom), cf_min_f=cf_min, trim_unit_f=unit, trim_side_um=side,
                 trim_bits=bits, trim_range_f=2 * (2 ** bits - 1) * unit, cf_units=units, cf_f=cf,
                 full_scale_out_v=delta_vout(full_scale, 0.0, 0.0, 0.0, cf, vdd),
                 node_f=node, noise_out_v=noise_out, noise_input_f=noise_input,
                 snr_db=20 * math.log10(full_scale / noise_input), comp_count=comp_count, comp_side_um=comp_side,
                 comp_f=comp, gain_full_scale=gain_factor(4 * base + full_scale, comp, parasitic, cf),
                 gain_uncompensated=gain_factor(4 * base + full_scale, 0.0, parasitic, cf),
                 input_step_uncompensated_v=input_step(4 * base, 0.0, parasitic, cf, vdd))


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing of the fully differential C/V stage")
    parser.add_argument("--out", default="build/cvstage/stage.json")
    args = parser.parse_args(argv)
    try:
        stages = {name: size(Front(base=base)) for name, base in (("typical", BASE_TYPICAL), ("max", BASE_MAX))}
    except SizingError as error:
        print(f"cvstage: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"front": asdict(Front()), "stages": {k: asdict(v) for k, v in stages.items()}},
                              indent=2) + "\n")
    for name, stage in stages.items():
        print(f"{name}: CF {stage.cf_units} x {stage.trim_unit_f * 1e15:.2f} fF = {stage.cf_f * 1e12:.3f} pF, "
              f"full scale {stage.full_scale_out_v:.3f} V of {stage.swing_v:.2f} V, trim {stage.trim_bits} bits per "
              f"array ({stage.trim_range_f * 1e12:.3f} pF a sign), reset noise {stage.noise_out_v * 1e6:.0f} uV rms "
              f"({stage.noise_input_f * 1e18:.0f} aF, {stage.snr_db:.1f} dB), compensation {stage.comp_count} x "
              f"{stage.comp_side_um:g} um = {stage.comp_f * 1e12:.2f} pF, gain at full scale "
              f"{stage.gain_full_scale:.4f} of Eq. (1), without compensation {stage.gain_uncompensated:.4f} and an "
              f"input step of {stage.input_step_uncompensated_v:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
