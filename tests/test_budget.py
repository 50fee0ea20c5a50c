import csv
import json

import numpy as np
import pytest

from gigcap import equations, model
from gigcap.studies import budget
from gigcap.studies.budget import StudyError

FILES = ("sndr_mismatch.csv", "sndr_noise.csv", "sndr_mismatch.png", "sndr_noise.png", "summary.json")


# 3 dB point

def test_crossing_just_past_a_grid_point():
    x = [0.0, 1.0, 2.0, 3.0]
    assert budget.crossing(x, [60.0, 57.0 + 1e-6, 56.0, 50.0]) == pytest.approx(1.0 + 1e-6 / (1.0 + 1e-6), rel=1e-12, abs=0)
    assert budget.crossing(x, [60.0, 57.0, 56.0, 50.0]) == 1.0
    assert budget.crossing(x, [60.0, 59.0, 58.0, 55.0]) == pytest.approx(2.0 + 1.0 / 3.0, rel=1e-12, abs=0)


def test_crossing_refused_when_the_curve_stops_short():
    with pytest.raises(StudyError, match="never falls"):
        budget.crossing([0.0, 1.0, 2.0], [60.0, 58.0, 57.0 + 1e-6])


@pytest.mark.parametrize("y, expected", [([60.0, 56.0, 59.0, 50.0], 0.75), ([60.0, 50.0, 59.0, 56.0], 0.3),
                                         ([60.0, 58.0, 56.0, 59.0, 54.0], 1.5), ([60.0, 58.0, 54.0, 59.0, 56.0], 1.25)])
def test_crossing_takes_the_first_of_two_dips(y, expected):
    assert budget.crossing(np.arange(len(y), dtype=float), y) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y", [([0.0, 1.0], [60.0, np.nan]), ([0.0, 1.0, 1.0], [60.0, 58.0, 50.0]),
                                  ([0.0], [60.0]), ([0.0, 1.0], [60.0, 50.0, 40.0])])
def test_crossing_refuses_bad_curves(x, y):
    with pytest.raises(StudyError):
        budget.crossing(x, y)


# spread of the draws

@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_either_order(order):
    mean, low, high = budget.spread(np.arange(101.0)[::order])
    assert (mean, low, high) == pytest.approx((50.0, 5.0, 95.0), rel=1e-12, abs=0)


def test_spread_refuses_nothing_and_nan():
    for values in ([], [1.0, np.nan]):
        with pytest.raises(StudyError):
            budget.spread(values)


# drawn arrays

def test_drawn_array_without_mismatch_is_nominal():
    drawn, nominal = budget.drawn_array(0.0, 3), budget.nominal_array()
    for got, want in zip(drawn.msb + drawn.lsb + (drawn.termination,), nominal.msb + nominal.lsb + (nominal.termination,)):
        assert got == pytest.approx(want, rel=1e-12, abs=0)
    assert equations.weights(drawn, budget.VDDA) == pytest.approx(equations.weights(nominal, budget.VDDA), rel=1e-9, abs=0)


def test_drawn_units_are_own_draws_and_the_rest_nominal():
    sigma = 0.01
    drawn = budget.drawn_array(sigma, 3)
    units = budget.UNIT * (1 + sigma * np.random.default_rng(3).standard_normal(63))
    assert drawn.msb[0] == pytest.approx(units[:16].sum(), rel=1e-12, abs=0)
    assert drawn.msb[4] == units[30] and drawn.lsb[4] == units[61] and drawn.termination == units[62]
    assert len({drawn.msb[4], drawn.lsb[4], drawn.termination}) == 3
    assert drawn.bridge == budget.nominal_array().bridge
    assert (drawn.par_msb, drawn.par_lsb) == (budget.PAR_MSB, budget.PAR_LSB)
    assert budget.drawn_array(sigma, 3) == drawn and budget.drawn_array(sigma, 4) != drawn


# study

def test_tiny_study_writes_every_file(tmp_path):
    assert budget.main(["--out", str(tmp_path), "--draws", "3", "--seeds", "2"]) == 0
    for name in FILES:
        assert (tmp_path / name).stat().st_size > 0
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert 0 < summary["mismatch_3db_pct"] < 1 and 0 < summary["noise_3db_node_uv"] < 1000
    with (tmp_path / "sndr_mismatch.csv").open() as handle:
        assert len(list(csv.reader(handle))) == 1 + len(budget.MISMATCH)
    with (tmp_path / "sndr_noise.csv").open() as handle:
        assert len(list(csv.reader(handle))) == 1 + len(budget.NOISE)


def test_study_fails_without_a_crossing(tmp_path, monkeypatch, capsys):
    (tmp_path / "summary.json").write_text("{}")
    monkeypatch.setattr(budget, "NOISE", budget.NOISE[:3])
    assert budget.main(["--out", str(tmp_path), "--draws", "2", "--seeds", "2"]) == 1
    assert "noise" in capsys.readouterr().err
    assert not (tmp_path / "summary.json").exists()


# hand checks of both 3 dB points

def record_quantisation():
    """Codes of the ideal loop on the test tone, and their error power in LSB2 about the code centres."""
    lsb = budget.VDDA / 1024
    tone = model.tone(budget.VDDA)
    codes = model.convert(tone, lsb * 2.0 ** np.arange(9, -1, -1))
    return codes, float(np.mean((tone / lsb - codes - 0.5) ** 2))


def test_noise_point_where_noise_power_equals_the_quantisation_error():
    _, error = record_quantisation()
    gain = abs(equations.attenuation(budget.nominal_array()))
    hand = np.sqrt(error) * budget.VDDA / 1024 * gain
    rows = budget.noise_curve()
    point = budget.crossing([row[0] for row in rows], [row[2] for row in rows])
    assert point == pytest.approx(hand, rel=0.05, abs=0)


def test_mismatch_point_against_the_inl_power_of_the_msb_units():
    # each MSB unit weighs 32 LSB and the weights are referred to the whole sampled array, so a code with MSB
    # bits b (unit counts n, m of them kept) is off by 32 sum(b S) - m S, with S_i of variance n_i sigma2 and S
    # their sum; averaged over the codes of the tone this is E sigma2 in LSB2
    codes, error = record_quantisation()
    counts = np.array(equations.UNITS)
    bits = (codes[:, None] >> np.arange(9, 4, -1)) & 1
    kept = bits @ counts
    per_sigma2 = float(((32 * bits - kept[:, None]) ** 2 @ counts).mean())
    hand = np.sqrt(error / per_sigma2)
    rows = budget.mismatch_curve()
    point = budget.crossing([row[0] for row in rows], [row[1] for row in rows])
    assert point == pytest.approx(hand, rel=0.2, abs=0)
