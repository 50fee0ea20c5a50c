import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scipy.stats import norm

import optuna

from gigcap import corners, drivers, equations, firstcut, gmid, inverters, leakage, ngspice, track
from gigcap.noise import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "build" / "fit" / "cmim.json"
SIZING = ROOT / "design" / "sar10.sizing.json"
PARASITICS = ROOT / "design" / "cdac.parasitics.json"

# dnl budget next to the mid-scale carry
DNL_KEPT_LSB = 0.15
DNL_SIGMAS = 4.3
MID_SCALE_UNITS = 31
UNIT_WEIGHT_LSB = 32

# The decision band of bits 8 to 0 moves every transition they decide, so code 511 is 1 + d - d9 wide. The worst
# extracted band, 0.164 LSB at fs_bcs_cold, is taken out of the DNL limit before the unit is sized, because the
# comparator is not sized for the 0.05 LSB that would make it negligible.
BAND_LSB = 0.164
BAND_RUN = "sign-off run on commit c6742cf, extracted comparator, band_lsb at fs_bcs_cold"

# parasitics of the array nodes until the extracted array gives them, as shares of the units on each node
PAR_MSB_SHARE = 0.05
PAR_LSB_SHARE = 0.05

# The plates must rise within a tenth of the half period, and a node switch must follow them ten times faster. That
# rule gives the first sizes only: the bounds are on the simulated MSB peak at track start and the LSB dip at the
# end (gigcap/track.py), which widen the LSB reset by these factors until it holds.
RESET_SCALES = (1.0, 1.5, 2.0, 3.0, 4.0)
PLATE_RISE_SHARE = 0.1
NODE_RC_SHARE = 0.1
RISE_TIME_CONSTANTS = math.log(9)

SIDE_GRID_UM = 0.1
WIDTH_GRID_UM = 0.5
FINGER_MAX_UM = 10.0
SWITCH_L_UM = 0.45
PROBE_V = 0.01
SAMPLES = (40, 500)

# first-cut inverters, chosen by the transient search of gigcap/firstcut.py on commit c6742cf; the search starts
# from them and calibrates its decision model on them
INV1 = (4.0, 8.0)
INV2 = (0.5, 6.0)
FIRST_CLOCK_HZ = 500e3
FIRST_N_AZ = 3
CC_SIDE_UM = 10.0
RATE_HZ = 800.0
# cycles from the release of PD to the first EOC: two synchroniser stages, the START sample, then the conversion
WAKEUP_EXTRA_CYCLES = 3
BENCHES = ("noise", "autozero", "decision")
# the band of the noise bench, written for 500 kHz
DECISION_BAND_HZ = (8e3, 500e3)

# Optuna search over the clock, N_az and the two inverters (n width and length, the pmos twice as wide)
CLOCKS_HZ = (400e3, 500e3, 625e3, 800e3, 1000e3)
N_AZ_CHOICES = (2, 3, 4, 5)
INV1_WN = tuple(0.5 * step for step in range(2, 17))
INV1_L = (2.0, 4.0, 6.0, 8.0, 10.0)
# The models hold no part of INV2's auto-zero loop, whose overshoot rises as INV2 gets faster: on the schematic
# with the 3 um switch, INV2 at 0.5/2 um overshot by 24.5 % at ss_wcs_cold and 0.5/4 um by 0.46 % at fs_bcs_cold
# (make size on the work tree of e31b771), against 0.003 % at 0.5/6 um. Only INV2s at least as slow as 0.5/6 um
# are searched.
INV2_WN = (0.5,)
INV2_L = (6.0, 8.0, 10.0)
SEED = 2026
TRIALS = 160
# the models must keep this share of each limit that they predict (current and wake-up)
ROW_SHARE = 0.8
# Planned logic until sarlogic is synthesised: 25 flip-flops and 125 gates, taken as 100 nand2 for the two-input
# gates and 25 inverters. Its leakage counts at every corner, and the proof compares the current at tt and
# ff_bcs_hot.
LOGIC_CELLS = {"sg13g2_dfrbp_1": 25, "sg13g2_nand2_1": 100, "sg13g2_inv_1": 25}
PROOF_CORNERS = ("tt", "ff_bcs_hot")
NOISE_GOAL_UV = 150.0
# decisions are modelled at every corner; the calibration is taken at the slow-capacitor corners, where the
# schematic of the first cut is slowest
DECISION_CORNERS = ("ss_wcs_cold", "sf_wcs_hot")
DECISIONS = ("decide_down_ns", "decide_carry_ns")
# The auto-zero model holds INV1 alone; it must bring IN within this of the trip point in half the auto-zero,
# leaving the other half to INV2's loop and the release. On the schematic with the predicted MSB node, N_az = 2 at
# 500 kHz left -0.68 mV at ss_wcs_cold, while this model gave 1.7 LSB at sf_wcs_hot after 2 us.
AZ_SETTLED_LSB = 0.25
VERIFY_TRIES = 3

class SizingFailed(RuntimeError):
    pass


def up(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


# specification

def dnl_limit(path=corners.LIMITS):
    """The DNL bound of the specification, the tighter of dnl_max and dnl_min."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return min(float(rows["dnl_max"]["max"]), -float(rows["dnl_min"]["min"]))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SizingFailed(f"{path}: no dnl_max and dnl_min bounds ({error})") from None


# extracted array

def extracted(path=PARASITICS):
    """The capacitances of the extracted cdac at tt from make parasitics (F), or None where it was never run."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
        values = {name: float(record[name]) * 1e-15 for name in ("cu_ff", "cu_lsb_side_ff", "cs_ff", "cpar_msb_ff",
                                                                "cpar_lsb_ff")}
        values["bridge_w"], values["bridge_l"] = (float(record["bridge_drawn_um"][key]) for key in ("w", "l"))
    except (OSError, KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise SizingFailed(f"{path}: unreadable parasitics of the extracted array ({error})") from None
    if not all(math.isfinite(value) and value >= 0 for value in values.values()) or values["cu_ff"] <= 0:
        raise SizingFailed(f"{path}: a capacitance is not a positive number")
    return values


def bridge_for_extracted(unit_msb, unit_lsb, par_lsb):
    """Bridge that makes the 32 units of the LSB side weigh one MSB unit, with the two sides' units apart (F)."""
    return unit_msb * (32 * unit_lsb + par_lsb) / (32 * unit_lsb - unit_msb)


# fit

def mismatch_coefficient(path=FIT):
    """A_C of cap_cmim in % um with its confidence interval, from make fit."""
    try:
        fit = json.loads(Path(path).read_text())
        value, (low, high) = float(fit["a_c_pct_um"]), (float(bound) for bound in fit["a_c_ci_pct_um"])
    except FileNotFoundError:
        raise SizingFailed(f"{path}: no cap_cmim fit; run make fit first") from None
    except (OSError, KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise SizingFailed(f"{path}: unreadable cap_cmim fit ({error})") from None
    if not (math.isfinite(value) and 0 < low <= value <= high and math.isfinite(high)):
        raise SizingFailed(f"{path}: A_C {value!r} with interval [{low!r}, {high!r}] is not usable")
    return value, low, high


# unit capacitor

def mid_scale_sigma(sigma_unit):
    """Spread of the mid-scale step in LSB for a relative unit sigma."""
    return UNIT_WEIGHT_LSB * math.sqrt(MID_SCALE_UNITS) * sigma_unit


def unit_sigma_needed(limit, band, kept=DNL_KEPT_LSB, sigmas=DNL_SIGMAS):
    rest = limit - kept - band
    if not rest > 0:
        raise SizingFailed(f"nothing of the {limit:g} LSB DNL limit is left for mismatch after {kept:g} LSB kept "
                           f"and a band of {band:g} LSB")
    return rest / sigmas / (UNIT_WEIGHT_LSB * math.sqrt(MID_SCALE_UNITS))


def unit_side(a_c_pct_um, sigma_unit):
    """Side of a square unit (um) whose sigma is at most sigma_unit, on the side grid."""
    return up(a_c_pct_um / 100 / sigma_unit, SIDE_GRID_UM)


def failure_probability(sigma_step, offset, limit):
    """Chance that the mid-scale step leaves +-limit with a normal spread about offset (LSB)."""
    return float(norm.sf((limit - offset) / sigma_step) + norm.cdf((-limit - offset) / sigma_step))


def any_fails(probability, samples):
    """Chance that at least one of samples fails, kept accurate where it is tiny."""
    return -math.expm1(samples * math.log1p(-probability))


# capacitance of drawn cap_cmim

CMIM_DECK = """* two cap_cmim sizes for their area and edge densities
va a 0 dc 0 ac 1
xa a 0 cap_cmim w={w1}u l={l1}u
vb b 0 dc 0 ac 1
xb b 0 cap_cmim w={w2}u l={l2}u
.control
ac lin 1 1meg 1meg
let ca_ff = mag(i(va))/(2*pi*1e6)*1e15
let cb_ff = mag(i(vb))/(2*pi*1e6)*1e15
print ca_ff
print cb_ff
.endc
"""


def cmim_densities(corner, folder, side):
    """Area (fF/um2) and edge (fF/um) densities at a corner, from a unit and a unit twice as long."""
    values = ngspice.run(CMIM_DECK.format(w1=side, l1=side, w2=side, l2=2 * side), corner,
                         Path(folder) / f"cmim_{corner.name}")
    single, double = ngspice.need(values, "ca_ff", "cb_ff")
    # c = a w l + 2 p (w + l), so single = a s2 + 4 p s and double = 2 a s2 + 6 p s
    edge = (2 * single - double) / (2 * side)
    area = (single - 4 * edge * side) / (side * side)
    if not (area > 0 and edge >= 0):
        raise SizingFailed(f"cap_cmim at {corner.name}: area {area:.4g} fF/um2 and edge {edge:.4g} fF/um")
    return area, edge


# area and edge densities of cap_cmim at typ, fF/um2 and fF/um, for drawing before a corner's run gives them
TYPICAL_DENSITIES = (1.5, 0.04)


def cmim_value(width, length, densities=TYPICAL_DENSITIES):
    area, edge = densities
    return area * width * length + 2 * edge * (width + length)


def cmim_length(capacitance, width, densities=TYPICAL_DENSITIES):
    area, edge = densities
    return (capacitance - 2 * edge * width) / (area * width + 2 * edge)


# switch on-resistance

SWITCH_DECK = """* on-resistance of sg13_hv switches, 10 um wide, at a 10 mV drop
vdda vdda 0 {{vdd}}
* pmos node switch from VDDA, gate at VSS
xp pd 0 vdda vdda sg13_hv_pmos w=10u l={length}u ng=1
vpd vdda pd {probe}
* nmos node switch to VSS, gate at VDDA
xn nd vdda 0 0 sg13_hv_nmos w=10u l={length}u ng=1
vnd nd 0 {probe}
* transmission gate, both 10 um, over the input range
xtn tin vdda tout 0 sg13_hv_nmos w=10u l={length}u ng=1
xtp tin 0 tout vdda sg13_hv_pmos w=10u l={length}u ng=1
vtin tin 0 0
vtout tin tout {probe}
.control
op
let r_pmos_ohm = {probe}/abs(i(vpd))
let r_nmos_ohm = {probe}/abs(i(vnd))
print r_pmos_ohm
print r_nmos_ohm
dc vtin 0 {top} 0.01
let r_tg = {probe}/abs(i(vtout))
let r_tg_ohm = vecmax(r_tg)
print r_tg_ohm
.endc
"""


def switch_resistance(corner, folder, length=SWITCH_L_UM):
    """On-resistance of 10 um wide switches (ohm): the PMOS from VDDA, the NMOS to VSS and the transmission gate at
    its worst input."""
    values = ngspice.run(SWITCH_DECK.format(length=length, probe=PROBE_V, top=round(corner.vdda - PROBE_V, 6)), corner,
                         Path(folder) / f"switches_{corner.name}")
    pmos, nmos, gate = ngspice.need(values, "r_pmos_ohm", "r_nmos_ohm", "r_tg_ohm")
    for name, value in (("pmos", pmos), ("nmos", nmos), ("transmission gate", gate)):
        if not 0 < value < 1e9:
            raise SizingFailed(f"{corner.name}: {name} on-resistance {value:g} ohm")
    return {"pmos_ohm_10um": pmos, "nmos_ohm_10um": nmos, "tg_ohm_10um": gate}


def fingers(width):
    return max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))


def scaled(size, factor):
    """A switch size widened by factor on the width grid, with fingers of at most 10 um."""
    width = up(size["w"] * factor, WIDTH_GRID_UM)
    return {**size, "w": width, "ng": fingers(width)}


def width_for(product_10um, target):
    """Width on the width grid whose R C is at most target (s), from the R C of a 10 um device, with fingers of at
    most 10 um."""
    width = up(10.0 * product_10um / target, WIDTH_GRID_UM)
    return {"w": max(width, WIDTH_GRID_UM), "l": SWITCH_L_UM, "ng": fingers(width)}


# switch sizes at the corner of the largest R C

def worst_rc(resistance, kind, load):
    """Largest product over the corners of the 10 um on-resistance of a switch kind and load(corner name), in s."""
    return max(resistance[name][kind] * load(name) for name in resistance)


def switch_sizes(clock, resistance, nodes, unit):
    """Plate rise time (s) for a clock, and the MSB hold, LSB reset and input gates sized from the on-resistances,
    the array nodes and the unit at every corner."""
    rise = PLATE_RISE_SHARE * 0.5 / clock
    hold = width_for(worst_rc(resistance, "pmos_ohm_10um", lambda name: nodes[name]["msb_f"]), NODE_RC_SHARE * rise)
    reset = width_for(worst_rc(resistance, "nmos_ohm_10um", lambda name: nodes[name]["lsb_f"]), NODE_RC_SHARE * rise)
    gates = {}
    for index, units in enumerate(equations.UNITS * 2 + (1,)):
        name = f"b{9 - index}" if index < 10 else "termination"
        product = worst_rc(resistance, "tg_ohm_10um", lambda corner: units * unit[corner])
        gates[name] = {"units": units, **width_for(product, rise / RISE_TIME_CONSTANTS)}
    return rise, {"msb_hold": {"kind": "pmos", **hold}, "lsb_reset": {"kind": "nmos", **reset},
                  "input_gates": gates}


# comparator inverters from the gm/ID tables

def inverter(tables, corner_name, wn, length, vdda, p_to_n=firstcut.P_TO_N):
    """Trip point (V), trip current (A), conductance gm_n + gm_p + gds_n + gds_p (S) and input-referred white and
    1 kHz flicker densities (V/sqrt(Hz)) of an inverter with its input tied to its output."""
    wp = p_to_n * wn

    def device(kind, width, vgs):
        figures = gmid.lookup(tables, gmid.DEVICES[kind], corner_name, length, vgs=vgs)
        current = width * figures["id_per_w_a_um"]
        gm = current * figures["gm_id_per_v"]
        # the tables refer noise to the gate of a device of the table width, and both densities go as 1/sqrt(W)
        scale = math.sqrt(gmid.WIDTH / width)
        return (current, gm, gm / figures["gm_gds"], scale * figures["vn_white_v_rthz"],
                scale * figures["vn_flicker_1k_v_rthz"])

    low, high = 0.5, vdda - 0.5
    for _ in range(50):
        middle = (low + high) / 2
        if device("nmos", wn, middle)[0] > device("pmos", wp, vdda - middle)[0]:
            high = middle
        else:
            low = middle
    trip = (low + high) / 2
    current, gm_n, gds_n, white_n, flicker_n = device("nmos", wn, trip)
    _, gm_p, gds_p, white_p, flicker_p = device("pmos", wp, vdda - trip)
    gm = gm_n + gm_p

    def referred(density_n, density_p):
        return math.sqrt((gm_n * density_n) ** 2 + (gm_p * density_p) ** 2) / gm

    return {"trip_v": trip, "current_a": current, "g_s": gm + gds_n + gds_p, "gm_s": gm,
            "white_v_rthz": referred(white_n, white_p), "flicker_1k_v_rthz": referred(flicker_n, flicker_p)}


def node_capacitances(unit, bridge, par_msb, par_lsb, unit_lsb=None):
    """MSB node (its own units, its parasitic and the bridge in series with the LSB side) and LSB node, in F. The
    LSB side's unit may differ from the MSB side's, as in an extracted array."""
    lsb_side = 32 * (unit if unit_lsb is None else unit_lsb) + par_lsb
    return 31 * unit + par_msb + bridge * lsb_side / (bridge + lsb_side), lsb_side + bridge


def decision_noise(white, flicker, attenuation, band=DECISION_BAND_HZ):
    """rms over the decision band of a white and a 1/f density at 1 kHz, referred to the bottom plates (V)."""
    low, high = band
    power = white ** 2 * (high - low) + flicker ** 2 * 1e3 * math.log(high / low)
    return math.sqrt(power) / abs(attenuation)


def rounded(value, digits=5):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    return value


# search over the clock, N_az and the inverters

def row_limit(name, path=corners.LIMITS):
    """The upper bound of a row of the specification."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return float(rows[name]["max"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SizingFailed(f"{path}: no upper bound of {name} ({error})") from None


def noise_band(clock_hz):
    """The band of the noise bench: from the high-pass corner of ten periods between the opening of the shorts and
    the bit 0 decision, 1 / (2 pi 10 T), to the noise bandwidth of a half-period decision window, f."""
    return clock_hz / (20 * math.pi), clock_hz


@dataclass
class Context:
    """What the search holds fixed: the tables, the corners, the capacitances of the array and of cc, the
    drain capacitances of the devices, the bounds of the rows it predicts and the calibration of its decision
    model."""
    tables: dict
    every: list
    nodes: dict
    unit_f: float
    attenuation: float
    drains: dict
    coupling: dict
    current_limit_ua: float
    wakeup_limit_us: float
    calibration: dict = field(default_factory=lambda: {name: 1.0 for name in DECISIONS})
    cache: dict = field(default_factory=dict)
    # leakage of the logic by corner (uA); none leaves the logic out of the current
    logic_ua: dict | None = None


def chains(context, point):
    return {corner.name: inverters.comparator(context.tables, corner.name, point["inv1"], point["inv2"], corner.vdda,
                                              corner.vddd, context.drains[corner.name], context.coupling[corner.name])
            for corner in context.every}


def decisions(context, point, chain, corner):
    """Modelled decide_down and decide_carry (ns) of the decision bench at a corner, None where no decision
    comes within the low time."""
    period = 1 / point["clock_hz"]
    high = inverters.HIGH_SHARE * period
    array, lsb = context.nodes[corner.name]["msb_f"], corner.vdda / 1024

    def ns(value):
        return None if value is None else value * 1e9
    return (ns(inverters.decide(chain, inverters.DOWN, (high,), array, lsb, period - high)),
            ns(inverters.decide(chain, inverters.CARRY, (period, high), array, lsb, period - high)))


def logic_leakage(path, every, cells=LOGIC_CELLS):
    """Leakage of the planned logic at every corner (uA), from the leakage table of make fit."""
    unknown = [cell for cell in cells if cell not in leakage.CELLS]
    if unknown:
        raise SizingFailed(f"no leakage is fitted for {', '.join(unknown)}")
    try:
        table = leakage.read(path, every)
    except leakage.LeakageError as error:
        raise SizingFailed(str(error)) from None
    return {corner.name: sum(count * table[cell][corner.name] for cell, count in cells.items()) * 1e-3
            for corner in every}


def average_current(context, point, comparators):
    """Average current at the conversion rate (uA) at every corner, from the comparator while it is on, the
    charge that the array takes from VDDA in a conversion and the logic's leakage. The row must hold at the worst
    corner. The top-level parts are those of tt."""
    on_share = (13 + point["n_az"]) / point["clock_hz"] * RATE_HZ
    parts = {}
    for corner in context.every:
        node, chain = context.nodes[corner.name], comparators[corner.name]
        charge = node["msb_f"] * (corner.vdda - chain.trip1) + 63 * node["unit_f"] * corner.vdda
        if context.logic_ua is None:
            logic = 0.0
        elif corner.name in context.logic_ua:
            logic = context.logic_ua[corner.name]
        else:
            raise SizingFailed(f"no leakage of the logic at {corner.name}")
        parts[corner.name] = {"comparator_ua": chain.current * on_share * 1e6, "array_ua": charge * RATE_HZ * 1e6,
                              "logic_ua": logic}
        parts[corner.name]["total_ua"] = sum(parts[corner.name].values())
    worst = max(parts, key=lambda name: parts[name]["total_ua"])
    current = {**parts["tt"]}
    current |= {f"total_{name}_ua": parts[name]["total_ua"] for name in PROOF_CORNERS[1:] if name in parts}
    current |= {"worst_corner": worst, "worst_total_ua": parts[worst]["total_ua"], "corners": parts,
                "logic_cells": {} if context.logic_ua is None else dict(LOGIC_CELLS)}
    return current


def evaluate(context, point):
    """Figures of a point from the models, and its violations: each figure over its bound less one, so that a
    point holds every row where none is above zero. The decisions are modelled only once the rest holds."""
    key = (point["clock_hz"], point["n_az"], point["inv1"], point["inv2"])
    if key in context.cache:
        return context.cache[key]
    clock, n_az = point["clock_hz"], point["n_az"]
    typical = next(corner for corner in context.every if corner.name == "tt")
    every = chains(context, point)
    cycles = 13 + n_az
    current = average_current(context, point, every)
    noise, residue = {}, {}
    for corner in context.every:
        first = inverter(context.tables, corner.name, *point["inv1"], corner.vdda)
        held = math.sqrt(BOLTZMANN * (corner.temp + 273.15) / context.nodes[corner.name]["msb_f"])
        decision = decision_noise(first["white_v_rthz"], first["flicker_1k_v_rthz"], context.attenuation,
                                  noise_band(clock))
        noise[corner.name] = math.hypot(decision, held) * 1e6
        settled = inverters.settle(every[corner.name], context.nodes[corner.name]["msb_f"], 0.5 * n_az / clock)
        residue[corner.name] = abs(settled) / (corner.vdda / 1024)
    figures = {"current": current, "wakeup_us": (cycles + WAKEUP_EXTRA_CYCLES) / clock * 1e6,
               "noise_uv": noise, "az_half_residue_lsb": residue}
    violations = {"current": current["worst_total_ua"] / (ROW_SHARE * context.current_limit_ua) - 1,
                  "wakeup": figures["wakeup_us"] / (ROW_SHARE * context.wakeup_limit_us) - 1,
                  "noise": max(noise.values()) / NOISE_GOAL_UV - 1,
                  "autozero": max(residue.values()) / AZ_SETTLED_LSB - 1}
    if max(violations.values()) <= 0:
        goals = firstcut.targets(clock, typical.vdda)
        modelled = {}
        for corner in context.every:
            modelled[corner.name] = dict(zip(DECISIONS, decisions(context, point, every[corner.name], corner)))
        figures["decisions_model_ns"] = modelled

        def worst(figure, goal):
            values = [entry[figure] for entry in modelled.values()]
            if any(value is None for value in values):
                return 1.0
            return max(values) / context.calibration[figure] / goals[goal] - 1
        violations["decide_down"] = worst("decide_down_ns", "decide_ns")
        violations["decide_carry"] = worst("decide_carry_ns", "decide_carry_ns")
    else:
        # not modelled: the point already misses a row
        violations["decide_down"] = violations["decide_carry"] = 1.0
    context.cache[key] = figures, violations
    return figures, violations


def suggest(trial):
    return {"clock_hz": trial.suggest_categorical("clock_hz", CLOCKS_HZ),
            "n_az": trial.suggest_categorical("n_az", N_AZ_CHOICES),
            "inv1": (trial.suggest_categorical("inv1_wn", INV1_WN), trial.suggest_categorical("inv1_l", INV1_L)),
            "inv2": (trial.suggest_categorical("inv2_wn", INV2_WN), trial.suggest_categorical("inv2_l", INV2_L))}


def first_point():
    return {"clock_hz": FIRST_CLOCK_HZ, "n_az": FIRST_N_AZ, "inv1": INV1, "inv2": INV2}


def search(context, trials=TRIALS, seed=SEED):
    """Optuna's TPE sampler with a fixed seed, one trial at a time, from the first cut. Returns the points that
    hold every modelled row, least current first, each once, and the number of trials."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    def objective(trial):
        figures, violations = evaluate(context, suggest(trial))
        for name in sorted(violations):
            trial.set_constraint(name, float(violations[name]))
        trial.set_user_attr("violations", [float(violations[name]) for name in sorted(violations)])
        return figures["current"]["total_ua"]

    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    start = first_point()
    study.enqueue_trial({"clock_hz": start["clock_hz"], "n_az": start["n_az"], "inv1_wn": start["inv1"][0],
                         "inv1_l": start["inv1"][1], "inv2_wn": start["inv2"][0], "inv2_l": start["inv2"][1]})
    study.optimize(objective, n_trials=trials, n_jobs=1)
    held, seen = [], set()
    for trial in study.trials:
        if trial.state != optuna.trial.TrialState.COMPLETE or max(trial.user_attrs["violations"]) > 0:
            continue
        point = {"clock_hz": trial.params["clock_hz"], "n_az": trial.params["n_az"],
                 "inv1": (trial.params["inv1_wn"], trial.params["inv1_l"]),
                 "inv2": (trial.params["inv2_wn"], trial.params["inv2_l"])}
        key = (point["clock_hz"], point["n_az"], point["inv1"], point["inv2"])
        if key not in seen:
            seen.add(key)
            held.append((trial.value, trial.number, point))
    held.sort(key=lambda entry: (entry[0], entry[1]))
    return held, len(study.trials)


def calibrate(context, sizing, folder, workers):
    """Ratio of modelled to schematic time of each decision of the first cut, the least over the decision
    corners, so that a modelled time divided by it is not below the schematic's there. Returns the ratios by
    figure and the figures."""
    every = [corner for corner in context.every if corner.name in DECISION_CORNERS]
    netlists = firstcut.generate(sizing, Path(folder))
    # the decision times alone, without the band searches
    params = {**bench_params(sizing), "searches": 0}
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda corner: firstcut.bench("decision", corner, netlists, Path(folder), params), every))
    results = {corner.name: dict(zip(DECISIONS, ngspice.need(values, *DECISIONS))) for corner, values in zip(every, done)}
    point = first_point()
    chain = chains(context, point)
    ratios, figures = {}, {}
    for corner in every:
        modelled = dict(zip(DECISIONS, decisions(context, point, chain[corner.name], corner)))
        figures[corner.name] = {"model": modelled, "schematic": {name: results[corner.name][name] for name in modelled}}
        for name, value in modelled.items():
            measured = results[corner.name][name]
            if value is None or not 0 < measured < 1e6:
                raise SizingFailed(f"{corner.name}: no {name} to calibrate the decision model on "
                                   f"(model {value}, schematic {measured})")
            ratios[name] = min(ratios.get(name, math.inf), value / measured)
    return ratios, figures


def choose(held, check, tries=VERIFY_TRIES):
    """The first of the held points, least current first, whose schematic check (number, point) -> (results,
    misses) finds no miss. At most tries points are checked, and then the first cut, which the search starts
    from, if it was not among them. Returns the point, its results and every point checked."""
    candidates = held[:tries]
    start = next((entry for entry in held if entry[2] == first_point()), None)
    if start is not None and start not in candidates:
        candidates.append(start)
    tried = []
    for current_ua, number, point in candidates:
        results, misses = check(number, point)
        tried.append({"trial": number, "point": point, "model_total_ua": current_ua, "misses": misses})
        if not misses:
            return point, results, tried
    raise SizingFailed("the comparator misses its targets on the predicted array at every point tried:\n  "
                       + "\n  ".join(f"trial {entry['trial']}: {'; '.join(entry['misses'])}" for entry in tried))


def bench_params(sizing):
    """Parameters of the comparator benches that follow the sizing: the clock period and N_az."""
    return {"tclk": 1 / sizing["clock_hz"], "naz": sizing["n_az"]}


def verify(sizing, every, folder, workers, band=BAND_LSB):
    """The comparator benches on the schematic at every corner, loaded by the schematic array of the sizing. The
    bands of the decision bench must stay within the band that the unit was sized for."""
    results = firstcut.evaluate(sizing, every, Path(folder), workers, BENCHES, params=bench_params(sizing))
    misses = firstcut.check(results, firstcut.targets(sizing["clock_hz"], every[0].vdda))
    for name, figures in results.items():
        for figure in ("band_lsb", "band9_below_lsb", "band9_above_lsb"):
            if not figures[figure] <= band:
                misses.append(f"{name}: {figure} {figures[figure]:.3g} LSB, above the {band:g} LSB of the unit sizing")
    return results, misses


def size(every, fit_folder, work, workers, parasitics=PARASITICS):
    typical = next(corner for corner in every if corner.name == "tt")
    limit = dnl_limit()
    a_c, a_c_low, a_c_high = mismatch_coefficient(Path(fit_folder) / "cmim.json")
    tables = gmid.read_tables(fit_folder)
    work = Path(work)

    # unit capacitor
    needed = unit_sigma_needed(limit, BAND_LSB)
    side = unit_side(a_c, needed)
    with ThreadPoolExecutor(workers) as pool:
        densities = dict(zip([corner.name for corner in every],
                             pool.map(lambda corner: cmim_densities(corner, work, side), every)))
        resistance = dict(zip([corner.name for corner in every],
                              pool.map(lambda corner: switch_resistance(corner, work), every)))
        drains = dict(zip([corner.name for corner in every],
                          pool.map(lambda corner: inverters.drain_capacitance(corner, work), every)))
    unit = {name: cmim_value(side, side, value) * 1e-15 for name, value in densities.items()}
    spread = {key: mid_scale_sigma(value / 100 / side) for key, value in (("fit", a_c), ("fit_high", a_c_high))}
    chance = {key: failure_probability(value, BAND_LSB, limit) for key, value in spread.items()}
    with_kept = failure_probability(spread["fit"], BAND_LSB + DNL_KEPT_LSB, limit)

    # bridge from its equation with the parasitics of the extracted array, or their estimate before it exists; the
    # extracted bridge holds the direct coupling of the MSB and LSB wiring too, which the drawn bridge gives back
    found = extracted(parasitics)
    if found is None:
        par_msb = PAR_MSB_SHARE * 31 * unit["tt"]
        par_lsb = PAR_LSB_SHARE * 32 * unit["tt"]
        bridge = equations.bridge_for(unit["tt"], par_lsb)
        coupling = 0.0
    else:
        par_msb, par_lsb = found["cpar_msb_ff"], found["cpar_lsb_ff"]
        coupling = found["cs_ff"] - cmim_value(found["bridge_w"], found["bridge_l"], densities["tt"]) * 1e-15
        bridge = bridge_for_extracted(found["cu_ff"], found["cu_lsb_side_ff"], par_lsb) - coupling
    bridge_length = round(cmim_length(bridge * 1e15, side, densities["tt"]), 2)
    nodes = {}
    for name, value in densities.items():
        drawn = cmim_value(side, bridge_length, value) * 1e-15 + coupling
        nodes[name] = dict(zip(("msb_f", "lsb_f"), node_capacitances(unit[name], drawn, par_msb, par_lsb)),
                           unit_f=unit[name], bridge_f=drawn)
    array = equations.nominal(unit["tt"], par_msb, par_lsb, bridge=nodes["tt"]["bridge_f"])
    attenuation = equations.attenuation(array)

    def sized(point):
        return {"generator": "written by gigcap/sizing.py (make size), do not edit", "kit": corners.KIT,
                "design": "sar10", "clock_hz": int(point["clock_hz"]), "n_az": point["n_az"],
                "comparator": {"devices": firstcut.devices(point["inv1"], point["inv2"]),
                               "capacitors": {"cc": {"w": CC_SIDE_UM, "l": CC_SIDE_UM}}},
                "cdac": {"unit": {"w": side, "l": side}, "bridge": {"w": side, "l": bridge_length},
                         "par_msb_f": rounded(par_msb), "par_lsb_f": rounded(par_lsb), "coupling_f": rounded(coupling),
                         "parasitics": "5 % estimate" if found is None else "extracted, design/cdac.parasitics.json"},
                "switches": switch_sizes(point["clock_hz"], resistance, nodes, unit)[1]}

    # clock, N_az and inverters: the models calibrated on the first cut, searched, then the schematic benches
    context = Context(tables, every, nodes, unit["tt"], attenuation, drains,
                      {name: cmim_value(CC_SIDE_UM, CC_SIDE_UM, value) * 1e-15 for name, value in densities.items()},
                      row_limit("current"), row_limit("wakeup"),
                      logic_ua=logic_leakage(Path(fit_folder) / "leakage.json", every))
    context.calibration, calibration = calibrate(context, sized(first_point()), work / "calibrate", workers)
    held, count = search(context)
    if not held:
        raise SizingFailed(f"no point of {count} trials holds every modelled row")
    point, results, tried = choose(held, lambda number, point: verify(sized(point), every, work / f"verify_{number}",
                                                                   workers))
    clock, n_az = point["clock_hz"], point["n_az"]
    figures, _ = evaluate(context, point)

    sizing = sized(point)
    rise, switches = switch_sizes(clock, resistance, nodes, unit)
    hold, reset, gates = switches["msb_hold"], switches["lsb_reset"], switches["input_gates"]

    # track start and conversion end on the schematic array: the gates' turn-on for the MSB peak, then the LSB reset
    resets = [scaled(reset, factor) for factor in RESET_SCALES]

    def array_netlist(number):
        trial = json.loads(json.dumps(sizing))
        trial["switches"]["lsb_reset"] = resets[number]
        return firstcut.generate(trial, work / "track" / f"array_{number}")[1]

    turn_on, chosen, track_results, track_tried = track.choose(every, array_netlist, len(resets), work / "track",
                                                               gates, clock, workers)
    reset = resets[chosen]
    sizing["switches"]["lsb_reset"] = reset
    sizing["switches"]["plate_turn_on_ns"] = turn_on

    # plate drivers, the ramps that hold the plates to that turn-on, and the level shifters
    ramps, ramp_estimates = drivers.size(every, work / "drivers", turn_on, densities, workers)
    sizing["switches"]["drivers"] = drivers.driver_sizes(gates, resistance, unit)
    sizing["switches"]["ramps"] = ramps
    sizing["switches"]["logic"] = drivers.logic()
    sizing["levelshift"] = drivers.shifter()

    def ratio(width, per_10um, capacitance):
        return per_10um * 10.0 / width * capacitance / rise

    switch_checks = {name: {"msb_hold_rc_per_rise": ratio(hold["w"], resistance[name]["pmos_ohm_10um"], nodes[name]["msb_f"]),
                            "lsb_reset_rc_per_rise": ratio(reset["w"], resistance[name]["nmos_ohm_10um"], nodes[name]["lsb_f"]),
                            "b9_gate_rise_per_rise": RISE_TIME_CONSTANTS * ratio(gates["b9"]["w"], resistance[name]["tg_ohm_10um"],
                                                                                 16 * unit[name])}
                     for name in resistance}

    # predictions of the model
    duration = n_az / clock
    chosen = chains(context, point)
    comparator = {}
    for corner in every:
        first = inverter(tables, corner.name, *point["inv1"], corner.vdda)
        held_noise = math.sqrt(BOLTZMANN * (corner.temp + 273.15) / nodes[corner.name]["msb_f"])
        decision = decision_noise(first["white_v_rthz"], first["flicker_1k_v_rthz"], attenuation, noise_band(clock))
        chain = chosen[corner.name]
        comparator[corner.name] = {
            "inv1_trip_v": chain.trip1, "inv2_trip_v": chain.trip2, "supply_ua": chain.current * 1e6,
            "inv1_g_us": first["g_s"] * 1e6,
            "sv_white_nv": first["white_v_rthz"] / abs(attenuation) * 1e9,
            "sv_1k_nv": first["flicker_1k_v_rthz"] / abs(attenuation) * 1e9,
            "vn_decision_uv": decision * 1e6, "vn_held_uv": held_noise * 1e6,
            "vn_in_uv": math.hypot(decision, held_noise) * 1e6,
            "az_residue_mv": inverters.settle(chain, nodes[corner.name]["msb_f"], duration) * 1e3,
            "az_half_residue_lsb": figures["az_half_residue_lsb"][corner.name]}
    cycles = 13 + n_az

    sizing["predictions"] = rounded({
        "dnl": {"limit_lsb": limit, "kept_lsb": DNL_KEPT_LSB, "band_lsb": BAND_LSB, "band_run": BAND_RUN,
                "sigmas": DNL_SIGMAS, "sigma_unit_needed_pct": 100 * needed, "a_c_pct_um": a_c,
                "a_c_ci_pct_um": [a_c_low, a_c_high], "sigma_unit_pct": a_c / side,
                "mid_scale_sigma_lsb": spread["fit"], "mid_scale_sigma_at_ci_high_lsb": spread["fit_high"],
                "fail_per_sample": chance["fit"], "fail_per_sample_at_ci_high": chance["fit_high"],
                "fail_per_sample_with_kept": with_kept,
                "any_fails": {f"{count}": any_fails(chance["fit"], count) for count in SAMPLES},
                "any_fails_at_ci_high": {f"{count}": any_fails(chance["fit_high"], count) for count in SAMPLES},
                "any_fails_with_kept": {f"{count}": any_fails(with_kept, count) for count in SAMPLES}},
        "nodes": nodes, "attenuation": attenuation,
        "weights_lsb": list(equations.weights(array, typical.vdda) / (typical.vdda / 1024)),
        "switch_resistance_ohm_10um": resistance, "switch_checks": switch_checks, "plate_rise_s": rise,
        "track": {"vin_v": track.VIN_V, "peak_above_vdda_v": track.PEAK_ABOVE_VDDA_V, "lsb_dip_v": track.LSB_DIP_V,
                  "settled_lsb": track.SETTLED_LSB, "reset_scales": list(RESET_SCALES),
                  "estimate_above_vdda_v": {name: track.estimate(resistance[name], hold["w"], gates)
                                            for name in resistance},
                  "schematic": track_results, "tried": track_tried},
        "ramps": {"margin": drivers.RAMP_MARGIN, "estimate": ramp_estimates},
        "drain_f_per_um": drains, "comparator_model": comparator, "average_current": figures["current"],
        "conversion_cycles": cycles, "wakeup_cycles": cycles + WAKEUP_EXTRA_CYCLES,
        "wakeup_us": (cycles + WAKEUP_EXTRA_CYCLES) / clock * 1e6,
        "search": {"sampler": "optuna TPESampler", "optuna": optuna.__version__, "seed": SEED, "trials": count,
                   "space": {"clock_hz": list(CLOCKS_HZ), "n_az": list(N_AZ_CHOICES), "inv1_wn_um": list(INV1_WN),
                             "inv1_l_um": list(INV1_L), "inv2_wn_um": list(INV2_WN), "inv2_l_um": list(INV2_L)},
                   "row_share": ROW_SHARE, "noise_goal_uv": NOISE_GOAL_UV, "az_settled_lsb": AZ_SETTLED_LSB,
                   "decision_corners": list(DECISION_CORNERS),
                   "calibration": {"model_per_schematic": context.calibration, "first_cut": calibration},
                   "held": len(held), "best": [{"trial": number, "model_total_ua": value, "point": entry}
                                               for value, number, entry in held[:5]],
                   "tried": tried, "decisions_model_ns": figures["decisions_model_ns"]},
        "schematic": results})
    return sizing


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitor, switch and inverter sizes of sar10 from the fits")
    parser.add_argument("--out", default=str(SIZING))
    parser.add_argument("--fit", default=str(ROOT / "build" / "fit"))
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        every = corners.load()
        sizing = size(every, args.fit, Path(args.work), args.workers)
    except (SizingFailed, ngspice.SimulationError, corners.CornerError, gmid.GmidError, inverters.ModelError,
            firstcut.SizingFailed, track.TrackError, drivers.DriverError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(sizing, indent=2) + "\n")
    cdac, devices = sizing["cdac"], sizing["comparator"]["devices"]
    print(f"wrote {args.out}: clock {sizing['clock_hz'] / 1e3:g} kHz, N_az {sizing['n_az']}, inv1 "
          f"{devices['mn1']['w']:g}/{devices['mn1']['l']:g} um, inv2 {devices['mn2']['w']:g}/{devices['mn2']['l']:g} um, "
          f"unit {cdac['unit']['w']:g} um square, bridge {cdac['bridge']['w']:g} x {cdac['bridge']['l']:g} um, "
          f"msb hold {sizing['switches']['msb_hold']['w']:g} um, lsb reset {sizing['switches']['lsb_reset']['w']:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
