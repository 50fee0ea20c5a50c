import json
import math

import numpy as np
import pytest

from gigcap.studies import mems
from gigcap.studies.mems import Sensor, StudyError

UNIT = mems.UNIT


# hand codes: with the exact bridge the sampled array weighs x + 16 units, so at vin = v VDDA with bit 9 kept the
# loop keeps the largest rest R (in LSB) below 32 (16 v - x (1 - v))

@pytest.mark.parametrize("units, fraction, expected", [(10.3, 0.5, 603), (10.3, 0.6, 687), (3.7, 0.5, 708)])
def test_code_against_hand(units, fraction, expected):
    assert 512 + math.floor(32 * (16 * fraction - units * (1 - fraction))) == expected
    for par_msb, par_lsb in ((0.0, 0.0), (mems.PAR_MSB, mems.PAR_LSB)):
        got = mems.codes([units * UNIT], fraction * mems.VDDA, par_msb=par_msb, par_lsb=par_lsb)
        assert got.tolist() == [expected]


def test_sensor_above_its_own_trial_clears_bit_9():
    # at mid input a sensor of 16.2 units fails its own trial, and the rest then saturates at 511
    assert mems.codes([16.2 * UNIT], mems.VDDA / 2).tolist() == [511]


# two bits lost

def test_full_range_loses_two_bits():
    capacitance, codes = mems.full_range(41)
    assert (codes[0], codes[-1]) == (767, 512)
    assert mems.check_loss(mems.resolution(codes)) == pytest.approx(8.0, abs=mems.TOLERANCE_BITS)


@pytest.mark.parametrize("bits", [7.991, 8.0, 8.009])
def test_loss_inside_tolerance(bits):
    assert mems.check_loss(bits) == bits


@pytest.mark.parametrize("bits", [7.989, 8.011, 7.32])
def test_loss_just_past_tolerance(bits):
    with pytest.raises(StudyError, match="not 8 within"):
        mems.check_loss(bits)


@pytest.mark.parametrize("bits", [math.nan, None, "8", -1.0])
def test_loss_refuses_garbled(bits):
    with pytest.raises(StudyError):
        mems.check_loss(bits)


# resolution of a run of codes

def test_resolution_in_both_orders():
    run = np.array([767, 700, 600, 512])
    assert mems.resolution(run) == mems.resolution(run[::-1]) == pytest.approx(math.log2(255), abs=1e-12)


@pytest.mark.parametrize("run, message", [([600, 610, 605], "not monotonic"), ([520, 500], "trial level of bit 9"),
                                          ([600, 600], "single code"), ([300, 511], "saturate"),
                                          ([1.0, 2.0], "integer"), ([600], "two or more")])
def test_resolution_refuses(run, message):
    with pytest.raises(StudyError, match=message):
        mems.resolution(np.array(run))


def test_range_across_bit_9_is_refused():
    with pytest.raises(StudyError):
        mems.resolution(mems.codes(UNIT * np.linspace(12.0, 17.0, 21), mems.VDDA / 2))


# sensor

def test_sensor_capacitance_against_hand():
    sensor = mems.design_sensor()
    root = math.sqrt(0.8 * 0.5)
    expected = 4 * (0.12e-12 + 0.6e-12 * math.atanh(root) / root)
    assert sensor.capacitance(5e4) == pytest.approx(expected, rel=1e-12)
    assert sensor.capacitance(0.0) == pytest.approx(4 * 0.72e-12, rel=1e-12)


@pytest.mark.parametrize("field, value", [("count", 0), ("count", 2.0), ("active", math.nan), ("active", 0.0),
                                          ("fixed", -1e-15), ("full_scale", None), ("deflection", 1.0)])
def test_sensor_refuses_garbled(field, value):
    values = {"count": 4, "active": 0.6e-12, "fixed": 0.12e-12, "substrate": 0.2e-12, "full_scale": 1e5,
              "deflection": 0.8}
    values[field] = value
    with pytest.raises(StudyError):
        Sensor(**values)


@pytest.mark.parametrize("pressure", [-1.0, 1.0001e5, math.nan])
def test_sensor_refuses_pressure_outside_its_range(pressure):
    with pytest.raises(StudyError):
        mems.design_sensor().capacitance(pressure)


@pytest.mark.parametrize("vin, capacitance", [(3.3, 3e-12), (0.0, 3e-12), (math.nan, 3e-12), (1.65, 0.0),
                                              (1.65, math.nan)])
def test_codes_refuse_garbled(vin, capacitance):
    with pytest.raises(StudyError):
        mems.codes([capacitance], vin)


# transitions by bisection against the hand slope of 16 codes per unit

def test_transitions_sixteen_per_unit():
    targets, edges = mems.transitions(8.01 * UNIT, 8.99 * UNIT, mems.VDDA / 2)
    assert targets.tolist() == list(range(625, 640))
    assert edges / UNIT == pytest.approx(16 - (targets - 512) / 16, abs=1e-9)


# whole study

def test_study_writes_its_files(tmp_path):
    assert mems.main(["--out", str(tmp_path), "--points", "41"]) == 0
    result = json.loads((tmp_path / "summary.json").read_text())
    assert result["full_range_codes"] == [767, 512]
    assert result["paper_swing_f"] / UNIT == pytest.approx(2 ** 7.32 / 16, rel=1e-12)
    for name in ("transfer.csv", "inl.csv", "inputs.csv", "mems_transfer.png", "mems_inputs.png"):
        assert (tmp_path / name).stat().st_size > 0


def test_study_refuses_one_point(tmp_path):
    assert mems.main(["--out", str(tmp_path), "--points", "1"]) == 1
    assert not (tmp_path / "summary.json").exists()


def test_transitions_rising_below_mid_input():
    # bit 9 cleared at 0.3 VDDA: D = floor(9.6 (16 + x)), so code k starts at x = k / 9.6 - 16 units
    targets, edges = mems.transitions(10.01 * UNIT, 10.99 * UNIT, 0.3 * mems.VDDA)
    assert targets.tolist() == list(range(250, 260))
    assert edges / UNIT == pytest.approx(targets / 9.6 - 16, abs=1e-9)


# second simulation: AC weights of a stand-in array in ngspice, with the sensor as bit 9

def sensor_standin(side):
    lines = [".subckt cdac MSB LSB P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 PT MSBINITN LSBINIT VDDA VSS",
             "c9 MSB P9 {csensor}"]
    for node, first in (("MSB", 8), ("LSB", 4)):
        for bit in range(first, first - 4 if node == "MSB" else -1, -1):
            for index in range(2 ** (bit if node == "LSB" else bit - 5)):
                lines.append(f"x{bit}_{index} {node} P{bit} cap_cmim w={side}u l={side}u")
    lines += [f"xt LSB PT cap_cmim w={side}u l={side}u", "cbridge MSB LSB {32 * cunit / 31}", ".ends cdac"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("units, expected", [(10.3, 603), (3.7, 708)])
def test_code_from_ngspice_weights(units, expected, tmp_path):
    from gigcap import corners, model, ngspice
    from gigcap.benches import transfer

    side = 14.14
    unit = 1.5e-15 * side ** 2 + 40e-18 * 4 * side
    netlist = tmp_path / "cdac.sp"
    netlist.write_text(sensor_standin(side))
    corner = corners.named("tt")
    values = ngspice.run(ngspice.deck_body(transfer.WEIGHTS_DECK), corner, tmp_path / "run", [netlist],
                         params={"csensor": units * unit, "cunit": unit})
    weights = np.array(ngspice.need(values, *transfer.WEIGHTS)) * corner.vdda / model.CODES
    assert model.convert(np.array([corner.vdda / 2]), weights).tolist() == [expected]
    assert mems.codes([units * unit], corner.vdda / 2, unit=unit, par_msb=0.0, par_lsb=0.0).tolist() == [expected]


@pytest.mark.parametrize("rows", [[(0.4, math.nan), (0.48, 6.36), (0.5, 6.30)], [(0.5, 6.30), (0.48, 6.36), (0.4, math.nan)]])
def test_best_input_in_both_orders(rows):
    assert mems.best_input(rows) == (0.48, 6.36)


def test_best_input_refuses_all_refused():
    with pytest.raises(StudyError, match="no input"):
        mems.best_input([(0.4, math.nan), (0.45, math.nan)])
