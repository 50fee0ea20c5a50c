import json
import math

import numpy as np
import pytest
from scipy import stats

from gigcap import corners, fit, ngspice
from gigcap.fit import FitError

SIDES = (5.0, 7.0, 10.0, 14.0, 20.0)


def synthetic(a_c, b=0.0, samples=200, seed=1, sides=SIDES):
    """Capacitances (fF), samples x sizes, with sigma^2 = a_c^2 / (W L) + b^2 in %."""
    rng = np.random.default_rng(seed)
    sides = np.asarray(sides)
    sigma = np.sqrt(a_c**2 / sides**2 + b**2) / 100
    return fit.nominal_ff(sides) * (1 + sigma * rng.standard_normal((samples, sides.size)))


@pytest.fixture(scope="module")
def kit_file():
    return fit.section_models(fit.model_folder() / fit.CORNER_FILE)


def edited(tmp_path, source, old, new, count=1):
    """A copy of a kit file with the first count occurrences of old replaced. In the mismatch file the cap_cmim
    subcircuit comes before cap_rfcmim, which repeats its agauss and scale lines."""
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# fits on synthetic data

def test_pooled_fit_recovers_a_known_a_c():
    report = fit.analyse(SIDES, synthetic(1.0), 1.0)
    low, high = report["one_term"]["a_c_ci_pct_um"]
    assert low < 1.0 < high
    # the interval against the normal approximation of chi-square, half-width z / sqrt(2 N) of the value
    freedom = len(SIDES) * 199
    assert (high - low) / report["one_term"]["a_c_pct_um"] == pytest.approx(2 * 1.96 / math.sqrt(2 * freedom), rel=0.02, abs=0)
    assert report["area_independent"]["kept"] is False
    assert report["a_c_pct_um"] == report["one_term"]["a_c_pct_um"]


def test_pooled_fit_is_the_weighted_mean_of_s2_wl():
    a_c, (low, high) = fit.pooled_fit([25, 100], [11, 21], [0.2, 0.1])
    squared = (10 * 0.04 * 25 + 20 * 0.01 * 100) / 30
    assert a_c == pytest.approx(math.sqrt(squared), rel=1e-6, abs=0)
    assert low == pytest.approx(math.sqrt(squared * 30 / stats.chi2.ppf(0.975, 30)), rel=1e-6, abs=0)
    assert high == pytest.approx(math.sqrt(squared * 30 / stats.chi2.ppf(0.025, 30)), rel=1e-6, abs=0)


def test_size_interval_covers_the_true_sigma_at_its_confidence():
    rng = np.random.default_rng(5)
    covered = 0
    for _ in range(1000):
        figures = fit.size_statistics(100 * (1 + 0.002 * rng.standard_normal(200)))
        covered += figures["ci_pct"][0] < 0.2 < figures["ci_pct"][1]
    assert 0.93 < covered / 1000 < 0.97


def test_size_interval_width_against_chi_square():
    figures = fit.size_statistics(synthetic(1.0)[:, 2])
    low, high = figures["ci_pct"]
    assert low < figures["sigma_pct"] < high
    assert (high - low) / figures["sigma_pct"] == pytest.approx(2 * 1.96 / math.sqrt(2 * 199), rel=0.03, abs=0)


def test_three_samples_against_the_exact_chi_square_bounds():
    samples = [99.0, 100.0, 102.0]
    mean = sum(samples) / 3
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / 2) / mean * 100
    figures = fit.size_statistics(samples)
    assert figures["n"] == 3
    assert figures["sigma_pct"] == pytest.approx(sigma, rel=1e-12, abs=0)
    low, high = figures["ci_pct"]
    assert low == pytest.approx(sigma * math.sqrt(2 / stats.chi2.ppf(0.975, 2)), rel=1e-12, abs=0)
    assert high == pytest.approx(sigma * math.sqrt(2 / stats.chi2.ppf(0.025, 2)), rel=1e-12, abs=0)


def test_sizes_in_either_order_give_one_fit():
    data = synthetic(1.0, b=0.03)
    forward = fit.analyse(SIDES, data, 1.0)
    backward = fit.analyse(SIDES[::-1], data[:, ::-1], 1.0)
    assert backward["one_term"]["a_c_pct_um"] == pytest.approx(forward["one_term"]["a_c_pct_um"], rel=1e-12, abs=0)
    assert backward["area_independent"]["b2_pct2"] == pytest.approx(forward["area_independent"]["b2_pct2"], rel=1e-9, abs=0)


def test_added_area_independent_term_is_kept():
    report = fit.analyse(SIDES, synthetic(1.0, b=0.05), 1.0)
    both = report["area_independent"]
    assert both["kept"] is True
    assert both["b2_ci_pct2"][0] < 0.05**2 < both["b2_ci_pct2"][1]
    assert both["a_c_ci_pct_um"][0] < 1.0 < both["a_c_ci_pct_um"][1]
    assert report["a_c_pct_um"] == both["a_c_pct_um"]
    # without the term the pooled fit reads the floor as area mismatch
    assert report["one_term"]["a_c_ci_pct_um"][0] > 1.0


def test_area_independent_term_is_seldom_kept_when_absent():
    rng = np.random.default_rng(11)
    areas = np.array(SIDES) ** 2
    kept = 0
    for _ in range(400):
        sigmas = np.sqrt(rng.chisquare(199, areas.size) / 199) / np.sqrt(areas)
        kept += fit.two_term_fit(areas, [200] * areas.size, sigmas)["kept"]
    # one side of a 95 % interval, so 2.5 % is expected
    assert kept / 400 < 0.05


# limits

def test_one_size_is_refused_and_two_are_fitted():
    with pytest.raises(FitError, match="1 sizes"):
        fit.pooled_fit([100], [200], [0.1])
    with pytest.raises(FitError, match="1 sizes"):
        fit.two_term_fit([100], [200], [0.1])
    assert fit.pooled_fit([100, 400], [200, 200], [0.1, 0.05])[0] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert fit.two_term_fit([100, 400], [200, 200], [0.1, 0.05])["b2_pct2"] == pytest.approx(0, abs=1e-12)


def test_one_sample_is_refused_and_two_are_used():
    with pytest.raises(FitError, match="1 samples"):
        fit.size_statistics([100.0])
    assert fit.size_statistics([99.0, 101.0])["sigma_pct"] == pytest.approx(math.sqrt(2), rel=1e-6, abs=0)
    with pytest.raises(FitError, match="fewer than 2 samples"):
        fit.pooled_fit([25, 100], [1, 200], [0.2, 0.1])
    assert fit.pooled_fit([25, 100], [2, 200], [0.2, 0.1])[0] > 0


@pytest.mark.parametrize("areas", [[0, 100], [-25, 100], [math.nan, 100], [100, 100]],
                         ids=["zero", "negative", "nan", "repeated"])
def test_bad_area_is_refused(areas):
    with pytest.raises(FitError, match="area"):
        fit.pooled_fit(areas, [200, 200], [0.2, 0.1])
    with pytest.raises(FitError, match="area"):
        fit.two_term_fit(areas, [200, 200], [0.2, 0.1])


def test_zero_side_is_refused():
    with pytest.raises(FitError, match="side"):
        fit.analyse((0.0, 10.0), synthetic(1.0, sides=(5.0, 10.0)), 1.0)


@pytest.mark.parametrize("sigmas", [[0.0, 0.1], [math.nan, 0.1], [-0.2, 0.1]], ids=["zero", "nan", "negative"])
def test_bad_sigma_is_refused(sigmas):
    with pytest.raises(FitError, match="sigma"):
        fit.pooled_fit([25, 100], [200, 200], sigmas)


def test_counts_of_other_length_are_refused():
    with pytest.raises(FitError, match="one length"):
        fit.pooled_fit([25, 100], [200], [0.2, 0.1])


def test_two_term_fit_with_a_variance_below_zero_raises():
    with pytest.raises(FitError, match="below zero"):
        fit.two_term_fit([25, 49, 100, 196, 400], [200] * 5, [0.2, 0.14, 0.1, 0.01, 0.001])


# garbled capacitances

@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -151.6], ids=["nan", "inf", "zero", "negative"])
def test_bad_capacitance_is_refused(bad):
    data = synthetic(1.0)
    data[17, 2] = bad
    with pytest.raises(FitError, match="capacitance"):
        fit.analyse(SIDES, data, 1.0)


def test_equal_capacitances_are_refused():
    with pytest.raises(FitError, match="equal"):
        fit.size_statistics([151.6] * 10)


def test_array_of_wrong_shape_is_refused():
    with pytest.raises(FitError, match="shape"):
        fit.analyse(SIDES, synthetic(1.0)[:, :4], 1.0)


def test_missing_figure_from_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"c_ff_0": 38.3})
    with pytest.raises(ngspice.SimulationError, match="seed 1: ngspice printed no c_ff_1"):
        fit.simulate((5.0, 10.0), [1, 2], tmp_path, 1)


def test_nan_from_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"c_ff_0": 38.3, "c_ff_1": math.nan})
    with pytest.raises(FitError, match="seed 1"):
        fit.simulate((5.0, 10.0), [1], tmp_path, 1)


def test_failed_run_makes_main_fail(tmp_path, monkeypatch, capsys):
    def run(body, corner, folder, **kwargs):
        if kwargs["seed"] == 2:
            raise ngspice.SimulationError(f"{folder}: ngspice exited with 1")
        return {f"c_ff_{index}": 100.0 + kwargs["seed"] for index in range(len(fit.SIDES_UM))}

    monkeypatch.setattr(ngspice, "run", run)
    assert fit.main(["--out", str(tmp_path), "--seeds", "3"]) == 1
    assert "seed 2" in capsys.readouterr().err
    assert not (tmp_path / "cmim.json").exists()


def test_main_writes_report_and_plot(tmp_path, monkeypatch, capsys):
    def run(body, corner, folder, **kwargs):
        rng = np.random.default_rng(kwargs["seed"])
        return {f"c_ff_{index}": fit.nominal_ff(side) * (1 + 0.01 / side * rng.standard_normal())
                for index, side in enumerate(fit.SIDES_UM)}

    monkeypatch.setattr(ngspice, "run", run)
    assert fit.main(["--out", str(tmp_path), "--seeds", "2", "--workers", "1"]) == 0
    report = json.loads((tmp_path / "cmim.json").read_text())
    assert [size["n"] for size in report["sizes"]] == [2] * len(fit.SIDES_UM)
    assert report["seeds"] == {"first": 1, "last": 2, "count": 2}
    assert report["model"]["section"] == "cap_typ_mismatch"
    assert (tmp_path / "cmim.png").stat().st_size > 0
    assert len(capsys.readouterr().out.splitlines()) == len(fit.SIDES_UM) + 3


@pytest.mark.parametrize("argument", [["--seeds", "1"], ["--workers", "0"]], ids=["one_seed", "no_worker"])
def test_argument_past_its_limit_is_refused(tmp_path, argument):
    with pytest.raises(SystemExit):
        fit.main(["--out", str(tmp_path), *argument])


# kit coefficient

def test_kit_coefficient_is_one_percent_um(kit_file):
    assert kit_file.name == "capacitors_mod_mismatch.lib"
    assert fit.kit_coefficient(kit_file) == pytest.approx(1.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, count, expected", [
    ("agauss(1, 0.01,", "agauss(1, 0.02,", 1, 2.0),
    ("sqrt(l*w*1e12)", "sqrt(l*w*4e12)", 2, 0.5),
], ids=["sigma", "length_unit"])
def test_kit_coefficient_follows_the_model_text(tmp_path, kit_file, old, new, count, expected):
    assert fit.kit_coefficient(edited(tmp_path, kit_file, old, new, count)) == pytest.approx(expected, rel=1e-6, abs=0)


def test_kit_coefficient_ignores_cap_rfcmim(tmp_path, kit_file):
    text = kit_file.read_text()
    start = text.index(".subckt cap_rfcmim")
    path = tmp_path / kit_file.name
    path.write_text(text[:start] + text[start:].replace("agauss(1, 0.01,", "agauss(1, 0.05,"))
    assert fit.kit_coefficient(path) == pytest.approx(1.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new, match", [
    (".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n.if (ic>1E9)", ".if (ic>1E9)", "no single line"),
    ("agauss(1, 0.01, (mm_ok", "gauss(1, 0.01, (mm_ok", "no single line"),
    ("agauss(1, 0.01, (mm_ok", "agauss(2, 0.01, (mm_ok", "nominal 1"),
    ("agauss(1, 0.01, (mm_ok", "agauss(1, -0.01, (mm_ok", "positive sigma"),
    ("ic=ic scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'", "ic=ic", "do not all carry"),
    ("sqrt(l*w*1e12)", "sqrt(l*w*4e12)", "do not all carry"),
    (".subckt cap_cmim PLUS MINUS", ".subckt cap_mim PLUS MINUS", "exactly 1"),
], ids=["no_agauss", "gauss", "nominal", "negative_sigma", "unscaled_branch", "two_factors", "no_subcircuit"])
def test_garbled_model_file_raises(tmp_path, kit_file, old, new, match):
    with pytest.raises(FitError, match=match):
        fit.kit_coefficient(edited(tmp_path, kit_file, old, new))


def test_missing_model_file_raises(tmp_path):
    with pytest.raises(FitError, match="no such model file"):
        fit.kit_coefficient(tmp_path / "absent.lib")
    with pytest.raises(FitError, match="no such model file"):
        fit.section_models(tmp_path / "absent.lib")


def test_missing_section_raises(tmp_path):
    source = fit.model_folder() / fit.CORNER_FILE
    with pytest.raises(FitError, match="0 lines match"):
        fit.section_models(edited(tmp_path, source, ".LIB cap_typ_mismatch", ".LIB cap_typ_other"))
    with pytest.raises(FitError, match="includes 2 files"):
        fit.section_models(source, "cap_typ_stat")


def test_missing_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FitError, match="PDK_ROOT"):
        fit.model_folder()


# against the kit

PROBE = """* cmim_core with and without scale 2
v1 a1 0 dc 0 ac 1
c1 a1 0 cmim_core l=10 w=10
v2 a2 0 dc 0 ac 1
c2 a2 0 cmim_core l=10 w=10 scale=2
.control
ac lin 1 1meg 1meg
let c1_ff = mag(i(v1))/(2*pi*1e6)*1e15
let c2_ff = mag(i(v2))/(2*pi*1e6)*1e15
print c1_ff c2_ff
.endc
"""


def test_scale_multiplies_the_perimeter_part_too(tmp_path):
    # hand values: 1.5 fF/um2 on 100 um2 and 40 aF/um on 40 um of edge; scale on the area alone would give 301.6 fF
    library = [f".lib {fit.model_folder() / fit.CORNER_FILE} cap_typ"]
    values = ngspice.run(PROBE, corners.named("tt"), tmp_path, libraries=library)
    single, double = ngspice.need(values, "c1_ff", "c2_ff")
    assert single == pytest.approx(151.6, rel=1e-6, abs=0)
    assert double == pytest.approx(303.2, rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    return fit.simulate((10.0, 20.0), range(1, 21), tmp_path_factory.mktemp("cmim"), 2)


def test_measured_sigma_of_10_um_holds_the_hand_value(small_run, kit_file):
    report = fit.analyse((10.0, 20.0), small_run, fit.kit_coefficient(kit_file))
    size = report["sizes"][0]
    assert size["hand_sigma_pct"] == pytest.approx(0.1, rel=1e-6, abs=0)
    assert size["ci_pct"][0] < 0.1 < size["ci_pct"][1]
    # the mean holds the nominal to 0.1 %, about 4.5 of its standard errors
    for size in report["sizes"]:
        assert size["mean_ff"] == pytest.approx(size["nominal_ff"], rel=1e-3, abs=0)


def test_every_instance_and_seed_draws_its_own_deviation(tmp_path, small_run):
    assert np.all(np.diff(small_run, axis=0) != 0)
    first, second = fit.simulate((10.0, 10.0), [1], tmp_path, 1)[0]
    assert first != second


def test_same_seed_repeats_exactly(tmp_path, small_run):
    again = fit.simulate((10.0, 20.0), [7, 8], tmp_path, 1)
    assert np.array_equal(again, small_run[6:8])
