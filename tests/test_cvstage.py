import json
import math

import pytest

from gigcap import cvstage
from gigcap.cvstage import Front, SizingError


# Eq. (1)

def test_delta_vout_against_hand():
    # (1 + 0.4) pF / 2 pF * 1.65 V
    assert cvstage.delta_vout(21e-12, 20e-12, 20.4e-12, 20e-12, 2e-12) == pytest.approx(1.155, rel=1e-12)


def test_delta_vout_changes_sign_with_sense_and_reference_swapped():
    assert cvstage.delta_vout(20e-12, 21e-12, 20e-12, 20.4e-12, 2e-12) == pytest.approx(-1.155, rel=1e-12)


@pytest.mark.parametrize("values", [(None, 1e-12, 1e-12, 1e-12, 1e-12), (1e-12, math.nan, 1e-12, 1e-12, 1e-12),
                                    (1e-12, 1e-12, -1e-12, 1e-12, 1e-12), (1e-12, 1e-12, 1e-12, 1e-12, 0.0)])
def test_delta_vout_refuses_garbled(values):
    with pytest.raises(SizingError):
        cvstage.delta_vout(*values)


# swing and CF

def test_swing_and_its_edge():
    assert cvstage.swing(3.3, 0.4) == pytest.approx(2.5, rel=1e-12)
    assert cvstage.swing(3.3, 1.649) == pytest.approx(0.002, rel=1e-9)
    with pytest.raises(SizingError, match="no swing"):
        cvstage.swing(3.3, 1.65)


def test_feedback_against_hand():
    assert cvstage.feedback_min(2.8e-12, 14e-15) == pytest.approx(2.814e-12 * 1.65 / 2.5, rel=1e-12)


def test_sized_full_scale_fits_the_swing_and_a_smaller_cf_does_not():
    stage = cvstage.size(Front())
    signal = stage.full_scale_out_v + cvstage.delta_vout(stage.trim_unit_f / 2, 0.0, 0.0, 0.0, stage.cf_f)
    assert signal <= stage.swing_v
    smaller = (stage.cf_units - 1) * stage.trim_unit_f
    assert cvstage.delta_vout(cvstage.FULL_SCALE + stage.trim_unit_f / 2, 0.0, 0.0, 0.0, smaller) > stage.swing_v


# cap_cmim

def test_cmim_against_hand():
    assert cvstage.cmim(4.265) == pytest.approx(1.5e-15 * 4.265 ** 2 + 40e-18 * 4 * 4.265, rel=1e-12)


def test_cmim_side_stays_at_or_below_its_target():
    side = cvstage.cmim_side(28e-15)
    assert side == pytest.approx(4.265, abs=1e-9)
    assert cvstage.cmim(side) <= 28e-15 < cvstage.cmim(side + cvstage.GRID_UM)


@pytest.mark.parametrize("capacitance", [1.5e-15, 0.0, math.nan])
def test_cmim_side_refuses_too_small_or_garbled(capacitance):
    with pytest.raises(SizingError):
        cvstage.cmim_side(capacitance)


# trim arrays

def test_trim_bits_at_and_just_past_the_range():
    unit = 28e-15
    assert cvstage.trim_bits(2 * 31 * unit, unit) == 5
    assert cvstage.trim_bits(2 * 31 * unit * 1.0001, unit) == 6
    assert cvstage.trim_bits(1e-12, unit) == 5


@pytest.mark.parametrize("offset, unit", [(0.0, 28e-15), (1e-12, None), (1e-12, -1e-15)])
def test_trim_bits_refuse_garbled(offset, unit):
    with pytest.raises(SizingError):
        cvstage.trim_bits(offset, unit)


# reset noise

def test_reset_noise_against_hand():
    out, referred = cvstage.reset_noise(40e-12, 2e-12, 3.3, 300.0)
    charge = math.sqrt(2 * 1.380649e-23 * 300.0 * 40e-12)
    assert (out, referred) == pytest.approx((charge / 2e-12, charge / 1.65), rel=1e-12)
    assert out == pytest.approx(287.8e-6, rel=1e-3)


def test_noise_grows_with_the_base_capacitance():
    typical, largest = cvstage.size(Front(base=20e-12)), cvstage.size(Front(base=100e-12))
    assert typical.noise_out_v < largest.noise_out_v
    assert largest.node_f - typical.node_f == pytest.approx(160e-12 + largest.comp_f - typical.comp_f, rel=1e-12)


# common mode

def test_gain_factor_against_hand():
    # sensors 82.8 pF, 40 pF against them on each input, 2.7 pF more on each input, CF 1.9 pF
    assert cvstage.gain_factor(82.8e-12, 40e-12, 2.7e-12, 1.9e-12) == pytest.approx(1 - 2.8 / 172.0, rel=1e-12)
    assert cvstage.gain_factor(82.8e-12, 0.0, 2.7e-12, 1.9e-12) == pytest.approx(9.2 / 92.0, rel=1e-12)
    assert cvstage.gain_factor(80e-12, 40e-12, 2.7e-12, 1.9e-12) == 1.0


def test_input_step_against_hand_and_its_sign():
    assert cvstage.input_step(80e-12, 0.0, 2.7e-12, 1.9e-12, 3.3) == pytest.approx(-1.65 * 80 / 89.2, rel=1e-12)
    assert cvstage.input_step(80e-12, 50e-12, 2.7e-12, 1.9e-12, 3.3) > 0


@pytest.mark.parametrize("values", [(0.0, 40e-12, 1e-12, 2e-12), (80e-12, -1e-12, 1e-12, 2e-12),
                                    (80e-12, 40e-12, math.nan, 2e-12), (80e-12, 40e-12, 1e-12, None)])
def test_gain_factor_refuses_garbled(values):
    with pytest.raises(SizingError):
        cvstage.gain_factor(*values)


def test_compensation_of_the_typical_front():
    stage = cvstage.size(Front())
    assert stage.comp_count == 30
    assert stage.comp_f <= 40e-12 < stage.comp_count * cvstage.cmim(stage.comp_side_um + cvstage.GRID_UM)
    parasitic = 2 * 31 * stage.trim_unit_f + cvstage.PARASITIC
    assert stage.gain_full_scale == pytest.approx(
        1 - (82.8e-12 - 2 * stage.comp_f) / (82.8e-12 + 2 * stage.comp_f + 2 * parasitic + 2 * stage.cf_f), rel=1e-12)


# whole sizing

def test_size_of_the_typical_front():
    stage = cvstage.size(Front())
    assert (stage.cf_units, stage.trim_bits) == (67, 5)
    assert stage.cf_f == pytest.approx(67 * cvstage.cmim(4.265), rel=1e-12)
    assert stage.trim_range_f >= cvstage.OFFSET


@pytest.mark.parametrize("field, value", [("base", math.nan), ("full_scale", 0.0), ("offset", None),
                                          ("residual", 0.5), ("residual", -0.01), ("parasitic", -1e-12),
                                          ("headroom", 2.0), ("vdd", "3.3")])
def test_size_refuses_garbled(field, value):
    with pytest.raises(SizingError):
        cvstage.size(Front(**{field: value}))


def test_main_writes_both_stages(tmp_path):
    out = tmp_path / "stage.json"
    assert cvstage.main(["--out", str(out)]) == 0
    assert set(json.loads(out.read_text())["stages"]) == {"typical", "max"}


def test_step_in_both_orders_of_the_inputs():
    forward = cvstage.step((41e-12, 40e-12), 40e-12, (1.7e-12, 1.2e-12), 1.9e-12)
    backward = cvstage.step((40e-12, 41e-12), 40e-12, (1.2e-12, 1.7e-12), 1.9e-12)
    assert backward[0] == pytest.approx(-forward[0], rel=1e-12)
    assert backward[1] == pytest.approx(forward[1], rel=1e-12)


def test_step_with_balanced_charge_is_eq_1():
    # sensors that sum to twice the compensation leave no common-mode charge
    output, common = cvstage.step((41e-12, 39e-12), 40e-12, (1.7e-12, 1.2e-12), 2e-12)
    assert common == pytest.approx(0.0, abs=1e-12)
    assert output == pytest.approx(cvstage.delta_vout(41e-12, 39e-12, 0.0, 0.0, 2e-12), rel=1e-9)


@pytest.mark.parametrize("sense, rest", [((41e-12,), (1e-12, 1e-12)), ((41e-12, 40e-12), (1e-12,)),
                                         ((41e-12, math.nan), (1e-12, 1e-12)), ((41e-12, 40e-12), (1e-12, -1e-12))])
def test_step_refuses_garbled(sense, rest):
    with pytest.raises(SizingError):
        cvstage.step(sense, 40e-12, rest, 2e-12)
