import math
import random
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch
from scipy.special import ndtr

from gigcap import corners
from gigcap.studies import trnoise

CASES = Path(__file__).parent / "cases"
LSB = 3.3 / 1024
WHITE, FLICKER, ALPHA = 2.76e-16, 7.77e-11, 1.055


def counts(sigma, mu=0.0, runs=1000, steps=trnoise.STEPS_OF_SIGMA):
    return [(mu + step * sigma, runs, int(round(runs * ndtr(step)))) for step in steps]


def test_known_sigma_is_recovered():
    mu, sigma, error = trnoise.fit(counts(26.0, mu=130.0))
    assert mu == pytest.approx(130.0, abs=0.3)
    assert sigma == pytest.approx(26.0, rel=0.02)
    assert 0 < error < 2.0


def test_binomial_draws_recover_sigma_within_their_error():
    draw = np.random.default_rng(3)
    table = [(od, 48, int(draw.binomial(48, ndtr((od - 50.0) / 20.0)))) for od in np.linspace(10.0, 90.0, 9)]
    _, sigma, error = trnoise.fit(table)
    assert abs(sigma - 20.0) < 3 * error
    assert error < 5.0


def test_error_halves_with_four_times_the_runs():
    _, _, few = trnoise.fit(counts(26.0, runs=48))
    _, _, many = trnoise.fit(counts(26.0, runs=192))
    assert many == pytest.approx(few / 2, rel=0.05)


def test_order_of_rows_does_not_matter():
    table = counts(12.0, mu=-5.0, runs=40)
    shuffled = table[:]
    random.Random(1).shuffle(shuffled)
    assert trnoise.fit(shuffled) == pytest.approx(trnoise.fit(table))
    assert trnoise.fit(table[::-1]) == pytest.approx(trnoise.fit(table))


def test_wider_set_gives_wider_sigma():
    _, narrow, _ = trnoise.fit(counts(10.0))
    _, wide, _ = trnoise.fit(counts(20.0))
    assert wide == pytest.approx(2 * narrow, rel=0.03)


@pytest.mark.parametrize("ratio, passes", [(0.699, False), (0.701, True), (1.399, True), (1.401, False)])
def test_tolerance_edges(ratio, passes):
    found, misses = trnoise.judge(ratio * 26.0, 26.0)
    assert found == pytest.approx(ratio)
    assert (misses == []) == passes


def test_factor_of_two_either_way_is_a_miss():
    assert trnoise.judge(52.3, 26.14)[1]
    assert trnoise.judge(13.0, 26.14)[1]


@pytest.mark.parametrize("sigma, reference", [(math.nan, 26.0), (26.0, math.nan), (26.0, 0.0), (math.inf, 26.0)])
def test_undecided_comparison_is_a_miss(sigma, reference):
    assert trnoise.judge(sigma, reference)[1]


@pytest.mark.parametrize("table", [
    [(od, 48, 0) for od in range(9)],
    [(od, 48, 48) for od in range(9)],
    [(0.0, 48, 0), (1.0, 48, 0), (2.0, 48, 48), (3.0, 48, 48)],
    [(0.0, 48, 0), (1.0, 48, 20), (2.0, 48, 48)],
])
def test_sets_that_cannot_fit_fail(table):
    with pytest.raises(trnoise.StudyError):
        trnoise.fit(table)


@pytest.mark.parametrize("table", [
    [(0.0, 48, 10), (1.0, 48, 49), (2.0, 48, 40)],
    [(0.0, 48, 10), (1.0, 48, -1), (2.0, 48, 40)],
    [(0.0, 0, 0), (1.0, 48, 20), (2.0, 48, 40)],
    [(0.0, 48, 10), (1.0, 48.5, 20), (2.0, 48, 40)],
    [(math.nan, 48, 10), (1.0, 48, 20), (2.0, 48, 40)],
    [("x", 48, 10), (1.0, 48, 20), (2.0, 48, 40)],
    [(0.0, 48), (1.0, 48, 20), (2.0, 48, 40)],
    [(1.0, 48, 10), (1.0, 48, 20), (2.0, 48, 40)],
    [],
])
def test_garbled_counts_fail(table):
    with pytest.raises(trnoise.StudyError):
        trnoise.fit(table)


def test_table_round_trip(tmp_path):
    rows = counts(26.0, mu=130.0, runs=48)
    trnoise.write_table(tmp_path / "t.csv", rows, 3222.65625)
    again = trnoise.read_table(tmp_path / "t.csv")
    assert [(runs, low) for _, runs, low in again] == [(runs, low) for _, runs, low in rows]
    assert [od for od, _, _ in again] == pytest.approx([od for od, _, _ in rows], abs=1e-3)


@pytest.mark.parametrize("text", [
    None,
    "",
    "od_lsb,od_uv,runs\n0.1,300,48\n",
    "od_lsb,od_uv,runs,out_low,wrong\n",
    "od_lsb,od_uv,runs,out_low,wrong\n0.1,300,48,ten,38\n",
    "od_lsb,od_uv,runs,out_low,wrong\n0.1,,48,10,38\n",
])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "trnoise.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(trnoise.StudyError):
        trnoise.fit(trnoise.read_table(path))


def test_spectrum_returns_the_parts_it_was_built_from():
    f_low, f_high = trnoise.band_edges(625e3)
    density = lambda f: WHITE + FLICKER * f ** -ALPHA
    decision = math.sqrt(WHITE * (f_high - f_low) + trnoise.flicker_power(FLICKER, ALPHA, f_low, f_high))
    white, k, alpha = trnoise.spectrum(math.sqrt(density(2e6)) * 1e9, math.sqrt(density(1e3)) * 1e9,
                                       decision * 1e6, f_low, f_high)
    assert (white, k, alpha) == pytest.approx((WHITE, FLICKER, ALPHA), rel=1e-4)


def test_flicker_power_by_hand():
    assert trnoise.flicker_power(1e-10, 1.0, 1e4, 1e5) == pytest.approx(1e-10 * math.log(10))
    assert trnoise.flicker_power(1e-10, 2.0, 1e4, 1e5) == pytest.approx(1e-10 * (1e-4 - 1e-5))


@pytest.mark.parametrize("white_nv, flicker_nv, decision_uv", [
    (17.0, 17.0, 18.0), (17.0, 10.0, 18.0), (17.0, 230.0, 5.0), (17.0, 230.0, 500.0), (math.nan, 230.0, 18.0),
    (-17.0, 230.0, 18.0)])
def test_spectrum_that_cannot_be_built_fails(white_nv, flicker_nv, decision_uv):
    with pytest.raises(trnoise.StudyError):
        trnoise.spectrum(white_nv, flicker_nv, decision_uv, *trnoise.band_edges(625e3))


def test_waveform_density_by_hand():
    spectra = []
    for seed in range(48):
        frequencies, power = welch(trnoise.waveform(WHITE, FLICKER, ALPHA, 4096, seed), fs=1 / trnoise.STEP,
                                   nperseg=4096, detrend=False)
        spectra.append(power)
    power = np.mean(spectra, axis=0)
    for frequency in (1e5, 1e6, 1e7):
        band = (frequencies > frequency / 1.5) & (frequencies < frequency * 1.5)
        expected = np.mean(WHITE + FLICKER * frequencies[band] ** -ALPHA)
        assert np.mean(power[band]) == pytest.approx(expected, rel=0.12)


def test_waveform_repeats_with_its_seed():
    first = trnoise.waveform(WHITE, FLICKER, ALPHA, 512, 11)
    assert np.array_equal(first, trnoise.waveform(WHITE, FLICKER, ALPHA, 512, 11))
    assert not np.array_equal(first, trnoise.waveform(WHITE, FLICKER, ALPHA, 512, 12))


def test_source_holds_every_point():
    text = trnoise.source([0.0, 1e-4, -2e-4, 3e-4, 0.0, 1e-5, 2e-5], step=1e-8)
    assert text.startswith("vnoise s1 s2 pwl(0 0.000000e+00 1e-08 1.000000e-04")
    assert text.count("\n+ ") == 1
    assert "6e-08 2.000000e-05)" in text


class Fake(trnoise.Runner):
    def __init__(self, turn):
        self.turn, self.count = turn, 4

    def out_low(self, name, od_lsb, noise):
        return od_lsb > self.turn


@pytest.mark.parametrize("turn", [0.0421, -0.1303])
def test_threshold_by_bisection(turn):
    width = (trnoise.SEARCH[1] - trnoise.SEARCH[0]) / 2 ** trnoise.SEARCH_STEPS
    assert abs(Fake(turn).threshold() - turn) <= width


@pytest.mark.parametrize("turn", [0.3, -0.3])
def test_threshold_outside_the_search_fails(turn):
    with pytest.raises(trnoise.StudyError):
        Fake(turn).threshold()


def test_record_reaches_the_latching_edge():
    assert trnoise.record_length(625e3, 4) * trnoise.STEP >= 16 / 625e3


def standin(tmp_path, offset_lsb=0.0):
    # the stand-in comparator of the decision bench's tests, with the record on the plates of the stand-in array
    netlist = tmp_path / "standin.sp"
    netlist.write_text((CASES / "decision_standin.sp").read_text().replace("OFFSET", f"{offset_lsb * LSB:.6e}")
                       .replace("TAU", "10n"))
    return trnoise.Runner([netlist, CASES / "cdac_standin.sp"], corners.named("tt"), tmp_path, {},
                          trnoise.record_length(625e3, 4))


def test_bench_sense_and_turning_point_on_a_standin(tmp_path):
    runner = standin(tmp_path, offset_lsb=0.1)
    quiet = np.zeros(runner.count)
    assert runner.out_low("above", 0.12, quiet)
    assert not runner.out_low("below", 0.08, quiet)
    width = (trnoise.SEARCH[1] - trnoise.SEARCH[0]) / 2 ** trnoise.SEARCH_STEPS
    assert abs(runner.threshold() - 0.1) <= width + 1e-6 / LSB


def test_record_before_the_opening_cancels_and_after_it_counts_whole(tmp_path):
    # the shorts open at 8.88 us; a 10 LSB level from the start is stored by the auto-zero, a step of -0.1 LSB at
    # 10.2 us reaches IN whole and turns a decision at +0.05 LSB
    runner = standin(tmp_path)
    level = np.full(runner.count, 10 * LSB)
    assert runner.out_low("level", 0.05, level)
    step = np.zeros(runner.count)
    step[600:] = -0.1 * LSB
    assert not runner.out_low("step", 0.05, step)
    assert runner.out_low("step_small", 0.15, step)


def test_white_part_starts_at_the_opening():
    record = np.array([3.0, -1.0, 2.0, 5.0, 4.0])
    assert list(trnoise.from_opening(record, 2)) == [0.0, 0.0, 2.0, 5.0, 4.0]
    assert list(record) == [3.0, -1.0, 2.0, 5.0, 4.0]
    # the shorts open 5.55 periods in at N_az = 4, and the point after AZN's 5 ns edge is the first one counted
    index = trnoise.opening(625e3, 4)
    assert (index - 1) * trnoise.STEP < 5.55 * 1.6e-6 + 5e-9 <= index * trnoise.STEP
