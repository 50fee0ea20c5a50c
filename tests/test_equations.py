import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from gigcap import equations
from gigcap.equations import (C_LSB, C_MSB, C_PAR_LSB, C_PAR_MSB, C_S, Q_RELEASE, SUM_LSB, SUM_MSB, V_IN, V_M,
                              EquationError)

CASES = Path(__file__).parent / "cases"
UNIT = 300e-15
VDDA = 3.3


def paper():
    """Equations (1) to (4) as the converter paper prints them, with no release charge."""
    d_lsb = C_S + C_LSB + C_PAR_LSB
    v_lsb = V_M * C_S / d_lsb + V_IN * C_LSB / d_lsb
    q_lsb = C_LSB * (v_lsb - V_IN) - C_S * (V_M - v_lsb) + C_PAR_LSB * v_lsb
    q_msb = C_MSB * (V_M - V_IN) + C_S * (V_M - v_lsb) + C_PAR_MSB * V_M
    v_msb = (q_msb + SUM_MSB + C_S * (q_lsb + SUM_LSB) / d_lsb) / (C_MSB + C_S + C_PAR_MSB - C_S * C_S / d_lsb)
    return v_lsb, q_lsb, q_msb, v_msb


def test_derivation_gives_the_paper_equations():
    derived = {name: expression.subs(Q_RELEASE, 0) for name, expression in equations.derived().items()}
    for name, printed in zip(("v_lsb_sample", "q_lsb_sample", "q_msb_sample", "v_msb"), paper()):
        assert sp.simplify(derived[name] - printed) == 0, name


def test_release_charge_cancels_in_the_msb_node():
    case = tomllib.loads((CASES / "release_charge.toml").read_text())
    array = equations.nominal(case["unit"], case["par_msb"], case["par_lsb"])
    charge = equations.release_charge(array, case["vdda"])
    assert charge == pytest.approx(-array.bridge * case["vdda"], rel=1e-6, abs=0)
    d_lsb = array.c_lsb + array.bridge + array.par_lsb
    for vin in case["inputs"]:
        for code in case["codes"]:
            without = equations.v_msb(array, code, vin, case["vdda"], case["vm"])
            kept = equations.v_msb(array, code, vin, case["vdda"], case["vm"], charge)
            assert kept == pytest.approx(without, abs=1e-12), (vin, code)

        # the LSB node itself sits Cs VDDA / (C_LSB + Cs + C_par,LSB) below equation (1), about 0.1 V
        shift = equations.v_lsb_sample(array, vin, case["vdda"], case["vm"], charge) \
            - equations.v_lsb_sample(array, vin, case["vdda"], case["vm"])
        assert shift == pytest.approx(-array.bridge * case["vdda"] / d_lsb, rel=1e-12, abs=0)
        assert -0.11 < shift < -0.095


def test_bridge_equation_gives_binary_weights_with_parasitics():
    array = equations.nominal(UNIT, 0.45e-12, 0.48e-12)
    assert array.bridge == pytest.approx((32 * UNIT + 0.48e-12) / 31, rel=1e-6, abs=0)
    lsb = VDDA / 1024
    assert equations.weights(array, VDDA) / lsb == pytest.approx([512, 256, 128, 64, 32, 16, 8, 4, 2, 1], rel=1e-12, abs=0)
    assert equations.levels(array, VDDA)[[0, 1, 511, 512, 1023]] / lsb == pytest.approx([0, 1, 511, 512, 1023], rel=1e-6, abs=0)


def test_a_bridge_off_its_value_moves_the_lsb_array_alone():
    array = equations.nominal(UNIT, 0.45e-12, 0.48e-12)
    heavy = equations.nominal(UNIT, 0.45e-12, 0.48e-12, bridge=1.03 * array.bridge)
    ratio = equations.weights(heavy, VDDA) / equations.weights(array, VDDA)
    assert ratio[:5] == pytest.approx(np.full(5, ratio[0]), rel=1e-12, abs=0)

    # hand value: an LSB plate couples through Cs / (C_LSB + Cs + C_par,LSB), and C_LSB + C_par,LSB is 31 Cs
    hand = 1.03 * 32 / 32.03
    assert ratio[5:] / ratio[0] == pytest.approx(np.full(5, hand), rel=1e-12, abs=0)


def test_msb_node_against_hand_values():
    par_msb, par_lsb = 0.45e-12, 0.48e-12
    array = equations.nominal(UNIT, par_msb, par_lsb)
    d_lsb = 32 * UNIT + array.bridge + par_lsb
    d_msb = 31 * UNIT + array.bridge + par_msb - array.bridge ** 2 / d_lsb
    attenuation = -(31 * UNIT + array.bridge * 32 * UNIT / d_lsb) / d_msb
    assert equations.attenuation(array) == pytest.approx(attenuation, rel=1e-12, abs=0)
    assert -0.96 < attenuation < -0.95

    vm, vin = 1.4, 1.0
    for code in (0, 1, 511, 512, 1023):
        hand = vm + attenuation * (vin - code * VDDA / 1024)
        assert equations.v_msb(array, code, vin, VDDA, vm) == pytest.approx(hand, abs=1e-12), code


def test_parasitics_pull_the_msb_node_toward_vm():
    clean = equations.nominal(UNIT, 0.0, 0.0)
    loaded = equations.nominal(UNIT, 2e-12, 2e-12)
    swing = [abs(equations.v_msb(array, 1023, 0.05, VDDA, 1.65) - 1.65) for array in (clean, loaded)]
    assert swing[1] < swing[0]
    assert equations.attenuation(clean) == pytest.approx(-1.0, rel=1e-12, abs=0)


def test_codes_outside_the_range_fail():
    array = equations.nominal(UNIT, 0.45e-12, 0.48e-12)
    assert np.isfinite(equations.v_msb(array, 1023, 0.1, VDDA, 1.65))
    for code in (-1, 1024, 3.0, np.array([1, 1024])):
        with pytest.raises(EquationError):
            equations.v_msb(array, code, 0.1, VDDA, 1.65)


@pytest.mark.parametrize("change, message", [
    (dict(msb=(1e-12,) * 4), "5 bit capacitors"),
    (dict(lsb=(1e-12,) * 6), "5 bit capacitors"),
    (dict(bridge=math.nan), "not a number"),
    (dict(bridge=0.0), "bridge is 0"),
    (dict(termination=-1e-15), "termination is -1e-15"),
    (dict(par_lsb=-1e-15), "par_lsb is -1e-15"),
    (dict(par_msb="0.4p"), "not a number"),
    (dict(msb=(8e-12, 4e-12, 2e-12, 1e-12, math.inf)), "not a number"),
])
def test_garbled_arrays_fail(change, message):
    fields = dict(msb=(4.8e-12, 2.4e-12, 1.2e-12, 0.6e-12, 0.3e-12), lsb=(4.8e-12, 2.4e-12, 1.2e-12, 0.6e-12, 0.3e-12),
                  termination=0.3e-12, bridge=0.325e-12, par_msb=0.45e-12, par_lsb=0.48e-12)
    equations.Array(**fields)
    with pytest.raises(EquationError, match=message):
        equations.Array(**{**fields, **change})


def test_zero_parasitics_are_allowed():
    array = equations.nominal(UNIT, 0.0, 0.0)
    assert array.bridge == pytest.approx(32 * UNIT / 31, rel=1e-6, abs=0)
