import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gigcap import equations, model
from gigcap.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
VDDA = 3.3
LSB = VDDA / 1024
IDEAL = LSB * 2.0 ** np.arange(9, -1, -1)

# weights in units of one LSB, so every trial level is an exact integer
UNIT_VDDA = 1024.0
BINARY = 2.0 ** np.arange(9, -1, -1)


def binary_with(**changes):
    weights = BINARY.copy()
    for name, value in changes.items():
        weights[9 - int(name[3:])] = value
    return weights


def from_widths(widths):
    return 1.0 + np.concatenate([[0.0], np.cumsum(widths)])


def mean_noise_sndr(seeds, **noise):
    ratios = [10 ** (-model.spectrum(model.convert(model.tone(VDDA), IDEAL, seed=seed, **noise)).sndr_db / 10)
              for seed in range(seeds)]
    return -10 * math.log10(np.mean(ratios))


def signal_power():
    return (VDDA / 2 - LSB / 2) ** 2 / 2


def hand_sndr(sigma):
    return 10 * math.log10(signal_power() / (LSB ** 2 / 12 + sigma ** 2))


# hand checks

def test_ideal_sndr_hand_value():
    assert model.spectrum(model.convert(model.tone(VDDA), IDEAL)).sndr_db == pytest.approx(61.96, abs=0.3)


# the first tone of the model was centred on transition 512; the case stays as the miss that moved the centre
@pytest.mark.xfail(strict=True, reason="ideal loop gives 62.32 dB, 0.36 dB above 61.96 dB: the 1024 phases of the "
                                       "tone, centred on transition 512, quantise to 0.077 LSB2 and not LSB2/12")
def test_ideal_sndr_hand_value_with_the_tone_on_a_transition():
    centred = model.tone(VDDA) - LSB / 4
    assert model.spectrum(model.convert(centred, IDEAL)).sndr_db == pytest.approx(61.96, abs=0.3)


def test_ideal_loop_is_a_floor_quantiser():
    inputs = model.tone(UNIT_VDDA)
    codes = model.convert(inputs, BINARY)
    assert np.array_equal(codes, np.ceil(inputs).astype(int) - 1)
    assert codes.min() == 0 and codes.max() == 1023


def test_ideal_enob_follows_sndr():
    figures = model.spectrum(model.convert(model.tone(VDDA), IDEAL))
    assert figures.enob == pytest.approx((figures.sndr_db - 1.76) / 6.02, rel=1e-12, abs=0)
    assert 9.9 < figures.enob < 10.2


# the draws are averaged over 8 seeds because one record scatters by about 0.2 dB
@pytest.mark.xfail(strict=True, reason="0.5 LSB of comparator noise gives 56.31 dB over 8 seeds against 55.94 dB: "
                                       "a wrong decision only moves the code to a threshold on the path, so noise "
                                       "per decision costs less than the same noise at the input")
def test_comparator_noise_hand_value():
    assert mean_noise_sndr(8, sigma_comparator=0.5 * LSB) == pytest.approx(hand_sndr(0.5 * LSB), abs=0.3)


def test_small_comparator_noise_hand_value():
    assert mean_noise_sndr(8, sigma_comparator=0.25 * LSB) == pytest.approx(hand_sndr(0.25 * LSB), abs=0.3)


def test_input_noise_hand_value():
    assert mean_noise_sndr(8, sigma_ktc=0.5 * LSB) == pytest.approx(hand_sndr(0.5 * LSB), abs=0.3)


def test_comparator_noise_costs_no_more_than_input_noise():
    sigma = 0.5 * LSB
    assert mean_noise_sndr(8, sigma_comparator=sigma) > mean_noise_sndr(8, sigma_ktc=sigma)


def test_ktc_sigma_hand_value():
    assert model.ktc_sigma(1e-12, 300.0) == pytest.approx(64.4e-6, rel=1e-3, abs=0)
    assert model.ktc_sigma(4e-12, 300.0) == pytest.approx(32.2e-6, rel=1e-3, abs=0)


@pytest.mark.parametrize("capacitance, temperature", [(0.0, 300.0), (-1e-12, 300.0), (1e-12, 0.0), (math.nan, 300.0)])
def test_ktc_sigma_refuses(capacitance, temperature):
    with pytest.raises(ModelError):
        model.ktc_sigma(capacitance, temperature)


# the DR5 proof case

def bridge_case():
    case = tomllib.loads((CASES / "bridge_3pct.toml").read_text())
    bridge = case["bridge_factor"] * equations.bridge_for(case["unit_f"], case["par_lsb_f"])
    return equations.nominal(case["unit_f"], case["par_msb_f"], case["par_lsb_f"], bridge=bridge), case["vdda_v"]


def test_carry_dnl_against_equation_levels():
    array, vdda = bridge_case()
    levels = equations.levels(array, vdda)
    step = (levels[1023] - levels[1]) / 1022
    expected = (levels[512] - levels[511]) / step - 1

    found = model.linearity(model.transitions(equations.weights(array, vdda)), vdda).dnl[511 - 1]
    assert -0.95 < expected < -0.85
    assert found == pytest.approx(expected, rel=0.2, abs=0)


def test_carry_dnl_vanishes_with_the_nominal_bridge():
    array, vdda = bridge_case()
    nominal = equations.nominal(array.msb[-1], array.par_msb, array.par_lsb)
    assert abs(model.linearity(model.transitions(equations.weights(nominal, vdda)), vdda).dnl[510]) < 0.01


# loop and transitions

def test_convert_flips_exactly_at_each_transition():
    rng = np.random.default_rng(7)
    shifts = rng.uniform(-0.3, 0.3, 10)
    for weights in (BINARY, BINARY * rng.uniform(0.8, 1.25, 10), binary_with(bit8=300.0, bit4=20.0)):
        levels = model.transitions(weights, offset=0.37, shifts=shifts)
        below = model.convert(levels, weights, offset=0.37, shifts=shifts)
        above = model.convert(np.nextafter(levels, np.inf), weights, offset=0.37, shifts=shifts)
        assert np.all(below < np.arange(1, 1024)) and np.all(above >= np.arange(1, 1024))
        inputs = rng.uniform(-10.0, 1100.0, 5000)
        assert np.array_equal(model.convert(inputs, weights, offset=0.37, shifts=shifts),
                              np.searchsorted(levels, inputs, side="left"))


def test_ideal_transitions_and_linearity():
    levels = model.transitions(IDEAL)
    assert levels == pytest.approx(LSB * np.arange(1, 1024), rel=1e-12, abs=0)
    figures = model.linearity(levels, VDDA)
    assert max(abs(figures.dnl_max), abs(figures.dnl_min), abs(figures.inl_max), abs(figures.inl_min)) < 1e-9
    assert abs(figures.gain_error_pct) < 1e-9 and abs(figures.offset_lsb) < 1e-9 and figures.missing == ()


def test_offset_and_gain_error():
    figures = model.linearity(model.transitions(IDEAL * 1.01, offset=0.25 * LSB), VDDA)
    assert figures.gain_error_pct == pytest.approx(1.0, rel=1e-9, abs=0)
    assert figures.offset_lsb == pytest.approx(0.01 + 0.25, rel=1e-9, abs=0)
    assert max(abs(figures.dnl_max), abs(figures.dnl_min)) < 1e-9


def test_wide_code_below_the_carry():
    levels = model.transitions(binary_with(bit9=513.0))
    hand = np.arange(1.0, 1024.0) + (np.arange(1, 1024) >= 512)
    assert np.array_equal(levels, hand)
    figures = model.linearity(levels, UNIT_VDDA)
    assert figures.dnl[510] == pytest.approx(1021 / 1023, rel=1e-12, abs=0)
    assert np.delete(figures.dnl, 510) == pytest.approx(-1 / 1023, rel=1e-9, abs=0)
    assert figures.dnl_max == pytest.approx(1021 / 1023, rel=1e-12, abs=0)
    assert figures.inl_max == pytest.approx((513 - 1 - 511 * 1023 / 1022) / (1023 / 1022), rel=1e-9, abs=0)
    assert figures.missing == ()


def test_missing_code_below_the_carry():
    levels = model.transitions(binary_with(bit9=511.0))
    assert levels[510] == levels[511] == 511.0
    figures = model.linearity(levels, UNIT_VDDA)
    assert figures.dnl[510] == -1.0 and figures.dnl_min == -1.0
    assert figures.missing == (511,)


def test_missing_and_wide_codes_in_every_block():
    # bit 1 weighs 3, so within every four codes x01 is two LSB wide and x11 is missing, except at the top
    figures = model.linearity(model.transitions(binary_with(bit1=3.0)), UNIT_VDDA)
    hand = np.tile([-1 / 1023, 1021 / 1023, -1 / 1023, -1.0], 256)[1:1023]
    assert figures.dnl == pytest.approx(hand, rel=1e-9, abs=1e-12)
    assert figures.missing == tuple(range(3, 1023, 4))
    assert figures.dnl_max == pytest.approx(1021 / 1023, rel=1e-6, abs=0) and figures.dnl_min == -1.0


@pytest.mark.parametrize("band", [0.15, -0.15])
def test_band_of_bits_8_to_0(band):
    dnl = model.linearity(model.transitions(BINARY, shifts=[0.0] + [band] * 9), UNIT_VDDA).dnl
    assert dnl[510] == pytest.approx(-band, abs=1e-9) and dnl[511] == pytest.approx(band, abs=1e-9)
    assert np.abs(np.delete(dnl, [510, 511])).max() < 1e-9


@pytest.mark.parametrize("band", [0.2, -0.2])
def test_shift_of_bit_9_raises_its_transition(band):
    levels = model.transitions(BINARY, shifts=[band] + [0.0] * 9)
    assert levels[511] == 512.0 + band
    assert np.array_equal(np.delete(levels, 511), np.delete(np.arange(1.0, 1024.0), 511))


def test_draws_repeat_with_the_seed():
    inputs = model.tone(VDDA)
    first = model.convert(inputs, IDEAL, sigma_ktc=LSB, sigma_comparator=LSB, seed=3)
    assert np.array_equal(first, model.convert(inputs, IDEAL, sigma_ktc=LSB, sigma_comparator=LSB, seed=3))
    assert not np.array_equal(first, model.convert(inputs, IDEAL, sigma_ktc=LSB, sigma_comparator=LSB, seed=4))


def test_ktc_draw_is_one_per_conversion():
    inputs = model.tone(VDDA)
    held = inputs + 2 * LSB * np.random.default_rng(5).standard_normal(inputs.shape)
    assert np.array_equal(model.convert(inputs, IDEAL, sigma_ktc=2 * LSB, seed=5), model.convert(held, IDEAL))


def test_stacked_weights_convert_like_single_calls():
    inputs = model.tone(VDDA)
    stack = IDEAL * np.random.default_rng(11).uniform(0.9, 1.1, (3, 10))
    codes = model.convert(inputs, stack[:, None, :])
    for row, weights in zip(codes, stack):
        assert np.array_equal(row, model.convert(inputs, weights))


# refused inputs

@pytest.mark.parametrize("weights", [IDEAL[:9], np.append(IDEAL, LSB), np.where(np.arange(10) == 4, np.nan, IDEAL),
                                     np.where(np.arange(10) == 9, -LSB, IDEAL), np.where(np.arange(10) == 0, 0.0, IDEAL),
                                     np.where(np.arange(10) == 2, np.inf, IDEAL)])
def test_bad_weights_refused(weights):
    with pytest.raises(ModelError):
        model.convert(model.tone(VDDA), weights)
    with pytest.raises(ModelError):
        model.transitions(weights)


@pytest.mark.parametrize("noise", [{"sigma_ktc": -1e-12}, {"sigma_comparator": -1e-12}, {"sigma_ktc": math.nan},
                                   {"offset": math.nan}, {"shifts": [0.0] * 9}, {"shifts": [0.0] * 11},
                                   {"shifts": [math.nan] + [0.0] * 9}])
def test_bad_noise_and_shifts_refused(noise):
    with pytest.raises(ModelError):
        model.convert(model.tone(VDDA), IDEAL, **noise)


def test_zero_sigma_accepted():
    assert np.array_equal(model.convert(model.tone(VDDA), IDEAL, sigma_ktc=0.0, sigma_comparator=0.0),
                          model.convert(model.tone(VDDA), IDEAL))


def test_nan_input_refused():
    inputs = model.tone(VDDA)
    inputs[17] = np.nan
    with pytest.raises(ModelError):
        model.convert(inputs, IDEAL)


def garbled(kind):
    levels = np.arange(1.0, 1024.0)
    if kind == "short":
        return levels[:-1]
    if kind == "long":
        return np.append(levels, 1024.0)
    if kind == "nan":
        levels[300] = np.nan
    if kind == "falling":
        levels[300] = np.nextafter(levels[299], -np.inf)
    if kind == "flat":
        levels[:] = 5.0
    return levels


@pytest.mark.parametrize("kind", ["short", "long", "nan", "falling", "flat"])
def test_garbled_levels_refused(kind):
    with pytest.raises(ModelError):
        model.linearity(garbled(kind), UNIT_VDDA)


def test_equal_neighbours_accepted():
    levels = np.arange(1.0, 1024.0)
    levels[300] = levels[299]
    assert model.linearity(levels, UNIT_VDDA).missing == (300,)


# greatest and least

@pytest.mark.parametrize("first, last", [(0.5, 0.3), (0.3, 0.5), (-0.5, -0.3), (-0.3, -0.5)])
def test_dnl_extremes_at_either_end(first, last):
    widths = np.ones(1022)
    widths[0], widths[-1] = 1 + first, 1 + last
    figures = model.linearity(from_widths(widths), UNIT_VDDA)
    step = widths.mean()
    if first > 0:
        assert figures.dnl_max == pytest.approx((1 + max(first, last)) / step - 1, rel=1e-9, abs=0)
    else:
        assert figures.dnl_min == pytest.approx((1 + min(first, last)) / step - 1, rel=1e-9, abs=0)


@pytest.mark.parametrize("near, far", [(0.4, 0.2), (0.2, 0.4), (-0.4, -0.2), (-0.2, -0.4)])
def test_inl_extremes_at_either_end(near, far):
    levels = np.arange(1.0, 1024.0)
    levels[1] += near
    levels[-2] += far
    figures = model.linearity(levels, UNIT_VDDA)
    if near > 0:
        assert figures.inl_max == pytest.approx(max(near, far), rel=1e-9, abs=0) and figures.inl_min == 0.0
    else:
        assert figures.inl_min == pytest.approx(min(near, far), rel=1e-9, abs=0) and figures.inl_max == 0.0
    assert figures.inl[0] == 0.0 and figures.inl[-1] == pytest.approx(0.0, abs=1e-12)


# test tone and spectrum

def test_tone_is_full_scale_without_clipping():
    inputs = model.tone(VDDA)
    assert len(inputs) == 1024
    assert inputs.max() == pytest.approx(VDDA - LSB / 4, rel=1e-12, abs=0)
    assert inputs.min() == pytest.approx(3 * LSB / 4, rel=1e-9, abs=0)
    assert inputs.mean() == pytest.approx(VDDA / 2 + LSB / 4, rel=1e-12, abs=0)
    assert model.tone_frequency() == pytest.approx(80.47, abs=0.005)


def record(spurs):
    samples = np.arange(1024)
    codes = 512 + 400 * np.sin(2 * np.pi * 103 * samples / 1024)
    for bin_, amplitude in spurs:
        codes += amplitude * np.cos(2 * np.pi * bin_ * samples / 1024)
    return codes


@pytest.mark.parametrize("spurs", [((200, 4.0), (300, 2.0)), ((200, 2.0), (300, 4.0))])
def test_sfdr_picks_the_largest_spur(spurs):
    figures = model.spectrum(record(spurs))
    assert figures.sfdr_db == pytest.approx(20 * math.log10(400 / 4.0), abs=1e-9)
    assert figures.sndr_db == pytest.approx(10 * math.log10(400 ** 2 / (4.0 ** 2 + 2.0 ** 2)), abs=1e-9)


def test_nyquist_bin_counts_once():
    # a tone at half the sample rate carries its whole amplitude squared, twice a sine of that amplitude
    figures = model.spectrum(record(((512, 2.0),)))
    assert figures.sndr_db == pytest.approx(10 * math.log10(400 ** 2 / 2 / 2.0 ** 2), abs=1e-9)


def test_stacked_records():
    figures = model.spectrum(np.stack([record(((200, 4.0),)), record(((200, 2.0),))]))
    assert figures.sfdr_db == pytest.approx([40.0, 20 * math.log10(200)], abs=1e-9)


@pytest.mark.parametrize("length", [1023, 1025])
def test_record_length_refused(length):
    with pytest.raises(ModelError):
        model.spectrum(np.resize(record(()), length))


@pytest.mark.parametrize("cycles", [102, 104, 0, 512, 103.0, True])
def test_cycles_refused(cycles):
    with pytest.raises(ModelError):
        model.spectrum(record(()), cycles=cycles)
    with pytest.raises(ModelError):
        model.tone(VDDA, cycles=cycles)


def test_coprime_cycles_accepted():
    assert model.spectrum(record(()), cycles=103).sndr_db > 200
    assert len(model.tone(VDDA, cycles=511)) == 1024


def test_nan_record_refused():
    codes = record(())
    codes[5] = np.nan
    with pytest.raises(ModelError):
        model.spectrum(codes)
