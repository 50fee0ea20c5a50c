import json
import math
from pathlib import Path

import pytest

from gigcap import spectable
from gigcap.studies import mc

CASES = Path(__file__).resolve().parent / "cases"
ROWS = CASES / "mc_rows.toml"
VALUES = CASES / "mc_values.csv"


def rows():
    return mc.mismatch_rows(spectable.read_rows(ROWS, root=CASES))


def edited(tmp_path, replace=None, drop=None):
    text = VALUES.read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    if drop:
        text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(drop))
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def summary_of(path, count=3):
    picked = rows()
    return mc.summarise(mc.sampled(spectable.read_values(path), picked, count), picked)


def test_case_summary():
    summary = summary_of(VALUES)
    assert summary["samples"] == 3 and summary["passing"] == 3 and summary["failing"] == {}
    worst = summary["worst"]
    assert (worst["dnl_max_mc"]["value"], worst["dnl_max_mc"]["sample"]) == (0.143524, 1)
    assert (worst["dnl_min_mc"]["value"], worst["dnl_min_mc"]["sample"]) == (-0.21, 3)
    assert (worst["inl_max_mc"]["value"], worst["inl_max_mc"]["sample"]) == (0.13, 3)
    assert (worst["inl_min_mc"]["value"], worst["inl_min_mc"]["sample"]) == (-0.123175, 1)
    assert (worst["sndr_mc"]["value"], worst["sndr_mc"]["sample"]) == (61.6755, 1)


@pytest.mark.parametrize("values, kind, expected", [
    ([0.1, 0.3, 0.2], "greatest", (0.3, 2)), ([0.3, 0.1, 0.2], "greatest", (0.3, 1)),
    ([0.2, 0.1, 0.3], "greatest", (0.3, 3)), ([-0.1, -0.3], "least", (-0.3, 2)), ([-0.3, -0.1], "least", (-0.3, 1)),
])
def test_extreme_in_both_orders(values, kind, expected):
    assert mc.extreme(values, kind) == expected


def test_sample_just_past_a_limit_fails(tmp_path):
    summary = summary_of(edited(tmp_path, ("dnl_max_mc,tt sample 2,0.0555742", "dnl_max_mc,tt sample 2,0.7001")))
    assert summary["passing"] == 2 and summary["failing"] == {2: ["dnl_max_mc"]}
    summary = summary_of(edited(tmp_path, ("dnl_max_mc,tt sample 2,0.0555742", "dnl_max_mc,tt sample 2,0.6999")))
    assert summary["passing"] == 3


def test_sndr_just_below_its_limit_fails(tmp_path):
    summary = summary_of(edited(tmp_path, ("sndr_mc,tt sample 3,61.7", "sndr_mc,tt sample 3,53.99")))
    assert summary["failing"] == {3: ["sndr_mc"]}
    assert summary["worst"]["sndr_mc"]["value"] == 53.99


def test_missing_sample_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="1 of 3 samples missing"):
        summary_of(edited(tmp_path, drop="inl_min_mc,tt sample 2,"))


def test_fewer_samples_than_asked_fails():
    with pytest.raises(mc.MonteCarloError, match="missing"):
        summary_of(VALUES, count=4)


def test_more_samples_than_asked_fails():
    with pytest.raises(mc.MonteCarloError, match="past 2"):
        summary_of(VALUES, count=2)


@pytest.mark.parametrize("garbled", ["0.14x", "nan", ""])
def test_garbled_value_fails(tmp_path, garbled):
    with pytest.raises(spectable.SpecTableError):
        summary_of(edited(tmp_path, ("dnl_max_mc,tt sample 1,0.143524", f"dnl_max_mc,tt sample 1,{garbled}")))


def test_garbled_header_or_line_fails(tmp_path):
    with pytest.raises(spectable.SpecTableError, match="header"):
        summary_of(edited(tmp_path, ("row,where,value", "row,corner,value")))
    with pytest.raises(spectable.SpecTableError, match="not a row"):
        summary_of(edited(tmp_path, ("sndr_mc,tt sample 2,61.7643,dB,layout", "sndr_mc,tt sample 2,61.7643")))


def test_twice_given_sample_fails(tmp_path):
    path = edited(tmp_path)
    path.write_text(path.read_text() + "sndr_mc,tt sample 2,61.8,dB,layout\n")
    with pytest.raises(spectable.SpecTableError, match="twice"):
        summary_of(path)


def test_no_values_file_fails(tmp_path):
    with pytest.raises(spectable.SpecTableError, match="cannot read"):
        spectable.read_values(tmp_path / "values.csv")


def test_predicted_chance_by_hand(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"predictions": {"dnl": {"fail_per_sample": 1e-3, "fail_per_sample_at_ci_high": 2e-3,
                                                          "fail_per_sample_with_kept": 0.0, "kept_lsb": 0.15,
                                                          "mid_scale_sigma_lsb": 0.09,
                                                          "mid_scale_sigma_at_ci_high_lsb": 0.094}}}))
    chances = mc.predicted(sizing, 500)
    # 1 - 0.999^500 and 1 - 0.998^500
    assert chances["any_fails"] == pytest.approx(0.39362, abs=1e-5)
    assert chances["any_fails_at_ci_high"] == pytest.approx(0.63249, abs=1e-5)
    assert chances["any_fails_with_kept"] == 0.0


def test_predicted_chance_of_the_sizing_matches_its_own_figure():
    sizing = Path(mc.SIZING)
    if not sizing.is_absolute():
        sizing = CASES.parent.parent / sizing
    recorded = json.loads(sizing.read_text())["predictions"]["dnl"]["any_fails"]["500"]
    assert mc.predicted(sizing, 500)["any_fails"] == pytest.approx(recorded, rel=1e-3)


def test_sizing_without_predictions_fails(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"predictions": {}}))
    with pytest.raises(mc.MonteCarloError):
        mc.predicted(sizing, 500)


def test_configuration_without_mismatch_rows_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "sndr"\nfigure = "transfer.sndr_db"\nmin = 54\n')
    with pytest.raises(mc.MonteCarloError):
        mc.mismatch_rows(spectable.read_rows(config, root=tmp_path))


def test_main_writes_summary(tmp_path):
    folder = tmp_path / "sim"
    write_logs(folder, 3)
    (folder / "spec" / "values.csv").write_text(VALUES.read_text())
    out = tmp_path / "summary.json"
    assert mc.main([str(folder), "--samples", "3", "--config", str(ROWS), "--out", str(out)]) == 0
    assert json.loads(out.read_text())["passing"] == 3
    assert not math.isnan(json.loads(out.read_text())["predicted"]["any_fails"])
    assert json.loads(out.read_text())["mid_scale"]["sigma_lsb"] > 0


# code 511 from the weights

IDEAL = [512.0, 256.0, 128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0]


def test_mid_scale_dnl_by_hand():
    assert mc.mid_scale_dnl(IDEAL) == pytest.approx(0.0, abs=1e-12)
    # bit 9 half an LSB heavy: code 511 is 1.5 wide against an average step of 1022.5 / 1022
    assert mc.mid_scale_dnl([512.5] + IDEAL[1:]) == pytest.approx(1.5 / (1022.5 / 1022) - 1, rel=1e-12)
    assert mc.mid_scale_dnl([512.5] + IDEAL[1:]) == pytest.approx(0.49927, abs=1e-5)
    # bit 8 heavy narrows code 511
    assert mc.mid_scale_dnl([512.0, 256.25] + IDEAL[2:]) < -0.2


def test_spread_by_hand():
    sigma, (low, high) = mc.spread([1.0, -1.0, 1.0, -1.0])
    assert sigma == pytest.approx(2 / 3 ** 0.5, rel=1e-12)
    assert low < sigma < high
    with pytest.raises(mc.MonteCarloError):
        mc.spread([1.0])


def write_logs(folder, count, text=None):
    for index in range(1, count + 1):
        run = folder / "spec" / "transfer" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        weights = [512.0 + 0.1 * index] + IDEAL[1:]
        lines = [f"w{bit}_lsb = {weight:.6f}" for bit, weight in zip(range(9, -1, -1), weights)]
        (run / "command.log").write_text(text if text is not None and index == count else "\n".join(lines) + "\n")


def test_weights_of_every_sample_are_read(tmp_path):
    write_logs(tmp_path, 3)
    weights = mc.sample_weights(tmp_path, 3)
    assert weights.shape == (3, 10) and list(weights[:, 0]) == pytest.approx([512.1, 512.2, 512.3])


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, 2)
    with pytest.raises(mc.MonteCarloError, match="cannot read"):
        mc.sample_weights(tmp_path, 3)


@pytest.mark.parametrize("text", ["w9_lsb = 512\n", "w9_lsb = 51x\n" + "\n".join(f"w{bit}_lsb = 1" for bit in range(9)),
                                  "\n".join(f"w{bit}_lsb = nan" for bit in range(10))])
def test_garbled_log_fails(tmp_path, text):
    write_logs(tmp_path, 2, text)
    with pytest.raises(mc.MonteCarloError):
        mc.sample_weights(tmp_path, 2)
