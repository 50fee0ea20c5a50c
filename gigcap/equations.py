import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

BITS = 10
HALF = BITS // 2
UNITS = tuple(2 ** k for k in range(HALF - 1, -1, -1))
CODES = 2 ** BITS


class EquationError(ValueError):
    pass


@dataclass(frozen=True)
class Array:
    """Capacitances in farads. msb holds bits 9 to 5 and lsb bits 4 to 0, largest first; the termination unit
    sits on the LSB node and stays at VSS in every trial."""
    msb: tuple
    lsb: tuple
    termination: float
    bridge: float
    par_msb: float
    par_lsb: float

    def __post_init__(self):
        if len(self.msb) != HALF or len(self.lsb) != HALF:
            raise EquationError(f"each array needs {HALF} bit capacitors, got {len(self.msb)} and {len(self.lsb)}")
        for name, value in self.values():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise EquationError(f"{name} is {value!r}, not a number")
            if value < 0 or (value == 0 and not name.startswith("par")):
                raise EquationError(f"{name} is {value:g} F")

    def values(self):
        yield from ((f"msb[{k}]", value) for k, value in enumerate(self.msb))
        yield from ((f"lsb[{k}]", value) for k, value in enumerate(self.lsb))
        yield from (("termination", self.termination), ("bridge", self.bridge),
                    ("par_msb", self.par_msb), ("par_lsb", self.par_lsb))

    @property
    def c_msb(self):
        return float(sum(self.msb))

    @property
    def c_lsb(self):
        return float(sum(self.lsb)) + self.termination


def bridge_for(unit, par_lsb):
    """Bridge that makes the 32 units of the LSB side weigh one MSB unit."""
    return (2 ** HALF * unit + par_lsb) / (2 ** HALF - 1)


def nominal(unit, par_msb, par_lsb, bridge=None):
    return Array(tuple(n * unit for n in UNITS), tuple(n * unit for n in UNITS), unit,
                 bridge_for(unit, par_lsb) if bridge is None else bridge, par_msb, par_lsb)


# symbols: sampled totals, bridge, parasitics, the trial sums sum(C_i V_i) of each side, the LSB node's
# charge at its release
C_MSB, C_LSB, C_S, C_PAR_MSB, C_PAR_LSB = sp.symbols("C_MSB C_LSB C_s C_par_MSB C_par_LSB", positive=True)
V_M, V_IN, SUM_MSB, SUM_LSB, Q_RELEASE = sp.symbols("V_m V_in Sum_MSB Sum_LSB Q_release", real=True)
SYMBOLS = (C_MSB, C_LSB, C_S, C_PAR_MSB, C_PAR_LSB, V_M, V_IN, SUM_MSB, SUM_LSB, Q_RELEASE)


def lsb_charge(v_lsb, v_msb, c_lsb_times_plates):
    return C_LSB * v_lsb - c_lsb_times_plates + C_S * (v_lsb - v_msb) + C_PAR_LSB * v_lsb


def msb_charge(v_msb, v_lsb, c_msb_times_plates):
    return C_MSB * v_msb - c_msb_times_plates + C_S * (v_msb - v_lsb) + C_PAR_MSB * v_msb


@functools.cache
def derived():
    """Equations (1) to (4) of the converter paper from charge conservation on both nodes, with the LSB node's
    release charge kept (it is zero in the paper)."""
    v_lsb, v_msb, v_lsb_trial = sp.symbols("V_LSB V_MSB V_LSB_trial", real=True)

    # sampling: plates at VIN, MSB node held at Vm by the auto-zero, LSB node floating
    v_lsb_sample = sp.solve(sp.Eq(lsb_charge(v_lsb, V_M, C_LSB * V_IN), Q_RELEASE), v_lsb)[0]
    q_lsb = sp.simplify(lsb_charge(v_lsb_sample, V_M, C_LSB * V_IN))
    q_msb = msb_charge(V_M, v_lsb_sample, C_MSB * V_IN)

    # trial: both nodes float, plates at their trial voltages
    solution = sp.solve([sp.Eq(msb_charge(v_msb, v_lsb_trial, SUM_MSB), q_msb),
                         sp.Eq(lsb_charge(v_lsb_trial, v_msb, SUM_LSB), q_lsb)], [v_msb, v_lsb_trial], dict=True)[0]
    v_msb_trial = sp.simplify(solution[v_msb])
    return {"v_lsb_sample": v_lsb_sample, "q_lsb_sample": q_lsb, "q_msb_sample": q_msb,
            "v_msb": v_msb_trial, "v_lsb": sp.simplify(solution[v_lsb_trial]),
            "v_in_balance": sp.solve(sp.Eq(v_msb_trial, V_M), V_IN)[0]}


@functools.cache
def evaluator(name):
    return sp.lambdify(SYMBOLS, derived()[name], "numpy")


def plate_sums(array, code, vdda):
    """sum(C_i V_i) over the MSB and the LSB side for one code or an array of codes."""
    code = np.asarray(code)
    if np.any((code < 0) | (code >= CODES)) or not np.issubdtype(code.dtype, np.integer):
        raise EquationError(f"codes must be integers from 0 to {CODES - 1}")
    bits = (code[..., None] >> np.arange(BITS - 1, -1, -1)) & 1
    return (bits[..., :HALF] @ np.array(array.msb) * vdda, bits[..., HALF:] @ np.array(array.lsb) * vdda)


def evaluate(name, array, vdda, vm, vin=0.0, code=0, q_release=0.0):
    sum_msb, sum_lsb = plate_sums(array, code, vdda)
    return evaluator(name)(array.c_msb, array.c_lsb, array.bridge, array.par_msb, array.par_lsb,
                           vm, np.asarray(vin, dtype=float), sum_msb, sum_lsb, q_release)


def v_msb(array, code, vin, vdda, vm, q_release=0.0):
    """MSB node voltage with code on the plates after sampling vin."""
    return evaluate("v_msb", array, vdda, vm, vin, code, q_release)


def v_lsb(array, code, vin, vdda, vm, q_release=0.0):
    return evaluate("v_lsb", array, vdda, vm, vin, code, q_release)


def v_lsb_sample(array, vin, vdda, vm, q_release=0.0):
    return evaluate("v_lsb_sample", array, vdda, vm, vin, 0, q_release)


def release_charge(array, vdda):
    """LSB node charge when it is released at VSS with the plates at VSS and the MSB node held at VDDA."""
    return -array.bridge * vdda


def levels(array, vdda):
    """Input at which each code's trial balances the MSB node at Vm, for codes 0 to 1023 (volts)."""
    return evaluate("v_in_balance", array, vdda, 0.0, 0.0, np.arange(CODES))


def weights(array, vdda):
    """Input-referred weight of bits 9 to 0 (volts)."""
    return np.array([levels(array, vdda)[1 << bit] for bit in range(BITS - 1, -1, -1)])


def attenuation(array):
    """dV_MSB / dV_in of the sampled charge, negative because a higher input lowers the node in a trial."""
    return float(sp.lambdify(SYMBOLS, sp.diff(derived()["v_msb"], V_IN), "numpy")(
        array.c_msb, array.c_lsb, array.bridge, array.par_msb, array.par_lsb, 0, 0, 0, 0, 0))
