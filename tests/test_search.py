import json
import math
from pathlib import Path

import pytest

from gigcap import corners, firstcut, gmid, inverters, sizing
from gigcap.sizing import SizingFailed

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "sar10.sizing.json"
LENGTHS = gmid.LENGTHS
NAMES = ("tt", "ss_wcs_cold")


@pytest.fixture(scope="module")
def every():
    return [corners.named(name) for name in NAMES]


@pytest.fixture(scope="module")
def tables(tmp_path_factory, every):
    folder = tmp_path_factory.mktemp("gmid")
    return {(table.device, table.corner): table
            for corner in every for kind in ("nmos", "pmos")
            for table in [gmid.sweep(kind, corner, folder / f"{kind}_{corner.name}", LENGTHS)]}


@pytest.fixture(scope="module")
def drains(tmp_path_factory, every):
    folder = tmp_path_factory.mktemp("drain")
    return {corner.name: inverters.drain_capacitance(corner, folder) for corner in every}


@pytest.fixture
def context(tables, every, drains):
    return make_context(tables, every, drains)


def make_context(tables, every, drains, **changes):
    nodes = json.loads(COMMITTED.read_text())["predictions"]["nodes"]
    values = dict(tables=tables, every=list(every), nodes=nodes, unit_f=nodes["tt"]["unit_f"], attenuation=-0.95238,
                  drains=drains, coupling={name: sizing.cmim_value(10, 10) * 1e-15 for name in NAMES},
                  current_limit_ua=3.0, wakeup_limit_us=50.0,
                  calibration={"decide_down_ns": 0.77, "decide_carry_ns": 0.75})
    values.update(changes)
    return sizing.Context(**values)


POINT = {"clock_hz": 500e3, "n_az": 3, "inv1": (4.0, 8.0), "inv2": (0.5, 6.0)}


# specification and bands

def test_row_limits_of_the_specification():
    assert sizing.row_limit("current") == 3.0
    assert sizing.row_limit("wakeup") == 50.0


@pytest.mark.parametrize("text", ["[[spec]]\nname = \"current\"\nmin = 0\n", "not toml [", ""])
def test_missing_or_garbled_row_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingFailed, match="no upper bound of current"):
        sizing.row_limit("current", path)


def test_noise_band_hand_value():
    low, high = sizing.noise_band(500e3)
    # ten 2 us periods: 1 / (2 pi 20 us)
    assert low == pytest.approx(1 / (2 * math.pi * 20e-6), rel=1e-12, abs=0)
    assert high == 500e3


# the modelled rows, each just inside and just past its bound

def test_first_cut_holds_every_modelled_row(context):
    _, violations = sizing.evaluate(context, POINT)
    assert max(violations.values()) <= 0


@pytest.mark.parametrize("factor, holds", [(1.001, True), (0.999, False)])
def test_current_just_past_its_bound(tables, every, drains, context, factor, holds):
    figures, _ = sizing.evaluate(context, POINT)
    limit = figures["current"]["total_ua"] / sizing.ROW_SHARE * factor
    _, violations = sizing.evaluate(make_context(tables, every, drains, current_limit_ua=limit), POINT)
    assert (violations["current"] <= 0) == holds


@pytest.mark.parametrize("factor, holds", [(1.001, True), (0.999, False)])
def test_wakeup_just_past_its_bound(tables, every, drains, factor, holds):
    # 19 cycles of 2 us
    limit = 38.0 / sizing.ROW_SHARE * factor
    _, violations = sizing.evaluate(make_context(tables, every, drains, wakeup_limit_us=limit), POINT)
    assert (violations["wakeup"] <= 0) == holds


@pytest.mark.parametrize("factor, holds", [(1.001, True), (0.999, False)])
def test_noise_just_past_its_goal(context, monkeypatch, factor, holds):
    figures, _ = sizing.evaluate(context, POINT)
    monkeypatch.setattr(sizing, "NOISE_GOAL_UV", max(figures["noise_uv"].values()) * factor)
    context.cache.clear()
    _, violations = sizing.evaluate(context, POINT)
    assert (violations["noise"] <= 0) == holds


@pytest.mark.parametrize("factor, holds", [(1.001, True), (0.999, False)])
def test_autozero_just_past_its_bound(context, monkeypatch, factor, holds):
    figures, _ = sizing.evaluate(context, POINT)
    monkeypatch.setattr(sizing, "AZ_SETTLED_LSB", max(figures["az_half_residue_lsb"].values()) * factor)
    context.cache.clear()
    _, violations = sizing.evaluate(context, POINT)
    assert (violations["autozero"] <= 0) == holds


@pytest.mark.parametrize("factor, holds", [(0.999, True), (1.001, False)])
def test_decision_just_past_its_target(tables, every, drains, context, factor, holds):
    figures, _ = sizing.evaluate(context, POINT)
    slowest = max(entry["decide_down_ns"] for entry in figures["decisions_model_ns"].values())
    target = firstcut.targets(POINT["clock_hz"], every[0].vdda)["decide_ns"]
    # the calibration that puts the estimate of the slowest decision at factor times the target
    calibration = {"decide_down_ns": slowest / target / factor, "decide_carry_ns": 0.75}
    _, violations = sizing.evaluate(make_context(tables, every, drains, calibration=calibration), POINT)
    assert (violations["decide_down"] <= 0) == holds


def test_worst_corner_in_both_orders(tables, every, drains):
    forward = sizing.evaluate(make_context(tables, every, drains), POINT)[1]
    backward = sizing.evaluate(make_context(tables, list(reversed(every)), drains), POINT)[1]
    assert forward == backward
    figures = sizing.evaluate(make_context(tables, every, drains), POINT)[0]
    residues = figures["az_half_residue_lsb"]
    assert residues["tt"] != residues["ss_wcs_cold"]


def test_point_that_misses_a_row_is_not_modelled_further(tables, every, drains):
    figures, violations = sizing.evaluate(make_context(tables, every, drains, wakeup_limit_us=10.0), POINT)
    assert violations["wakeup"] > 0
    assert "decisions_model_ns" not in figures
    assert violations["decide_down"] > 0 and violations["decide_carry"] > 0


# calibration, search and choice

def test_calibration_takes_the_least_ratio_of_each_decision_in_both_orders(context, monkeypatch, tmp_path):
    measured = {"ss_wcs_cold": {"decide_down_ns": 300.0, "decide_carry_ns": 400.0},
                "sf_wcs_hot": {"decide_down_ns": 350.0, "decide_carry_ns": 410.0}}
    # the least ratio of each decision is at ss_wcs_cold in the first set and at sf_wcs_hot in the second
    for modelled in ({"ss_wcs_cold": (210.0, 300.0), "sf_wcs_hot": (315.0, 330.0)},
                     {"ss_wcs_cold": (270.0, 328.0), "sf_wcs_hot": (245.0, 300.0)}):
        monkeypatch.setattr(firstcut, "generate", lambda sizing, folder: [])
        monkeypatch.setattr(firstcut, "bench", lambda name, corner, netlists, folder, params: measured[corner.name])
        monkeypatch.setattr(sizing, "decisions", lambda context, point, chain, corner: modelled[corner.name])
        monkeypatch.setattr(sizing, "chains", lambda context, point: {"ss_wcs_cold": None, "sf_wcs_hot": None})
        everywhere = make_context(context.tables, [corners.named("ss_wcs_cold"), corners.named("sf_wcs_hot")],
                                  context.drains)
        ratios, _ = sizing.calibrate(everywhere, {"clock_hz": 500000, "n_az": 3}, tmp_path, 1)
        for index, figure in enumerate(sizing.DECISIONS):
            expected = min(modelled[name][index] / measured[name][figure] for name in measured)
            assert ratios[figure] == pytest.approx(expected, rel=1e-12, abs=0)


def test_calibration_without_a_decision_fails(context, monkeypatch, tmp_path):
    measured = {"ss_wcs_cold": {"decide_down_ns": 1e9, "decide_carry_ns": 400.0},
                "sf_wcs_hot": {"decide_down_ns": 350.0, "decide_carry_ns": 410.0}}
    monkeypatch.setattr(firstcut, "generate", lambda sizing, folder: [])
    monkeypatch.setattr(firstcut, "bench", lambda name, corner, netlists, folder, params: measured[corner.name])
    monkeypatch.setattr(sizing, "decisions", lambda context, point, chain, corner: (250.0, 300.0))
    monkeypatch.setattr(sizing, "chains", lambda context, point: {"ss_wcs_cold": None, "sf_wcs_hot": None})
    everywhere = make_context(context.tables, [corners.named("ss_wcs_cold"), corners.named("sf_wcs_hot")],
                              context.drains)
    with pytest.raises(SizingFailed, match="to calibrate"):
        sizing.calibrate(everywhere, {"clock_hz": 500000, "n_az": 3}, tmp_path, 1)


def test_search_is_repeated_and_starts_from_the_first_cut(tables, every, drains):
    first, count = sizing.search(make_context(tables, every, drains), trials=6)
    again, _ = sizing.search(make_context(tables, every, drains), trials=6)
    assert count == 6
    assert first == again
    assert any(number == 0 and point == sizing.first_point() for _, number, point in first)
    assert [entry[0] for entry in first] == sorted(entry[0] for entry in first)


def held_points():
    other = {"clock_hz": 625e3, "n_az": 3, "inv1": (5.0, 8.0), "inv2": (0.5, 6.0)}
    third = {"clock_hz": 500e3, "n_az": 4, "inv1": (3.0, 8.0), "inv2": (0.5, 8.0)}
    return [(0.5, 7, other), (0.6, 9, third), (0.69, 0, sizing.first_point())]


def test_choice_passes_over_a_miss_to_the_next():
    def check(number, point):
        return {"trial": number}, (["tt: 1 wrong decisions"] if number == 7 else [])
    point, results, tried = sizing.choose(held_points(), check)
    assert results == {"trial": 9}
    assert [entry["trial"] for entry in tried] == [7, 9]


def test_choice_ends_at_the_first_cut():
    point, _, tried = sizing.choose(held_points(), lambda number, point: ({}, [] if number == 0 else ["miss"]),
                                    tries=1)
    assert point == sizing.first_point()
    assert [entry["trial"] for entry in tried] == [7, 0]


def test_choice_fails_when_every_point_misses():
    with pytest.raises(SizingFailed, match="every point tried"):
        sizing.choose(held_points(), lambda number, point: ({}, ["miss"]))


@pytest.mark.xfail(strict=True, reason="listed miss: the models hold no part of INV2's auto-zero loop, so they "
                   "pass a point whose INV2 (0.5/4 um) overshot by 0.46 % at fs_bcs_cold on the schematic in "
                   "make size on the work tree of e31b771, against the 0.1 % target")
def test_model_rejects_a_point_whose_inv2_loop_overshoots(tables, every, drains):
    point = {"clock_hz": 500e3, "n_az": 3, "inv1": (3.0, 6.0), "inv2": (0.5, 4.0)}
    _, violations = sizing.evaluate(make_context(tables, every, drains), point)
    assert max(violations.values()) > 0
