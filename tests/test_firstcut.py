import math
import re

import pytest

from gigcap import corners, firstcut, ngspice
from gigcap.firstcut import SizingFailed

TARGETS = {"residue_mv": 1.6, "overshoot_pct": 1.0, "decide_ns": 500.0, "decide_carry_ns": 700.0, "noise_uv": 150.0}


def point(name, width, current, conductance):
    return {"name": name, "wn": width, "l": 1.0, "itrip_ua": current, "g_us": conductance}


def tables(points, reverse=False):
    order = list(reversed(points)) if reverse else points
    corner_names = list(order[0]["g_us"])
    return {corner: [{"wn": entry["wn"], "l": entry["l"], "trip_v": 1.5, "itrip_ua": entry["itrip_ua"],
                      "g_us": entry["g_us"][corner]} for entry in order] for corner in corner_names}, order


def names(order, indices):
    return [order[index]["name"] for index in indices]


def passing():
    return {"az_residue_mv": 0.4, "az2_residue_mv": 0.2, "az_undershoot_mv": 1.0, "az_overshoot_pct": 0.2,
            "az2_overshoot_pct": 0.3, "wrong_decisions": 0.0, "decide_down_ns": 120.0, "decide_up_ns": 140.0,
            "decide_carry_ns": 300.0, "vn_in_uv": 90.0}


def results(**changes):
    every = {name: passing() for name in ("tt", "ss_wcs_cold", "ff_bcs_hot")}
    for corner, figures in changes.items():
        every[corner].update(figures)
    return every


# conductance needed

def test_g_needed_against_hand_values():
    assert firstcut.g_needed(4e-6, 19e-12, 6) == pytest.approx(28.5e-6, rel=1e-12, abs=0)
    assert firstcut.g_needed(4e-6, 0.25e-12, 120) == pytest.approx(7.5e-6, rel=1e-12, abs=0)


# targets

@pytest.mark.parametrize("clock_hz, vdda, residue_mv, decide_ns, carry_ns", [
    # half an LSB of vdda / 1024; 75 % of a quarter period; 75 % of (45 % of the period less 100 ns)
    (500e3, 3.3, 1.611328125, 375.0, 600.0),
    (250e3, 3.0, 1.46484375, 750.0, 1275.0),
])
def test_targets_against_hand_values(clock_hz, vdda, residue_mv, decide_ns, carry_ns):
    goals = firstcut.targets(clock_hz, vdda)
    assert goals["residue_mv"] == pytest.approx(residue_mv, rel=1e-12, abs=0)
    assert goals["decide_ns"] == pytest.approx(decide_ns, rel=1e-12, abs=0)
    assert goals["decide_carry_ns"] == pytest.approx(carry_ns, rel=1e-12, abs=0)
    assert goals["overshoot_pct"] == 0.1 and goals["noise_uv"] == 150.0


# pick

POINTS_NEED_50 = [
    point("low_at_tt", 0.5, 0.5, {"tt": 40.0, "ss_wcs_cold": 100.0}),
    point("just_below_cold", 1.0, 1.0, {"tt": 80.0, "ss_wcs_cold": 49.99}),
    point("exactly_at_need", 2.0, 2.0, {"tt": 80.0, "ss_wcs_cold": 50.0}),
    point("ample", 4.0, 5.0, {"tt": 200.0, "ss_wcs_cold": 200.0}),
]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("larger_first", [True, False])
def test_pick_takes_least_current_that_meets_every_corner(reverse, larger_first):
    table, order = tables(POINTS_NEED_50, reverse)
    assert names(order, firstcut.pick(table, 50.0, larger_first)) == ["exactly_at_need", "ample"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("larger_first, expected", [(True, ["large", "small"]), (False, ["small", "large"])])
def test_pick_breaks_ties_by_area(reverse, larger_first, expected):
    points = [point("small", 1.0, 1.0, {"tt": 60.0}), point("large", 8.0, 1.09, {"tt": 60.0})]
    table, order = tables(points, reverse)
    assert firstcut.TIE == pytest.approx(0.1, rel=1e-6, abs=0)
    assert names(order, firstcut.pick(table, 50.0, larger_first)) == expected


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("larger_first", [True, False])
def test_pick_ranks_by_current_just_past_the_tie(reverse, larger_first):
    points = [point("small", 1.0, 1.0, {"tt": 60.0}), point("large", 8.0, 1.11, {"tt": 60.0})]
    table, order = tables(points, reverse)
    assert names(order, firstcut.pick(table, 50.0, larger_first)) == ["small", "large"]


def test_pick_with_no_point_meeting_the_need_raises():
    table, _ = tables(POINTS_NEED_50)
    with pytest.raises(SizingFailed):
        firstcut.pick(table, 200.01, True)


def test_pick_without_corners_raises():
    with pytest.raises(SizingFailed):
        firstcut.pick({}, 50.0, True)


# check

def test_check_passes_figures_just_inside():
    inside = {"az_residue_mv": 1.59, "az2_residue_mv": -1.59, "az_overshoot_pct": 0.99, "az2_overshoot_pct": 0.99, "decide_down_ns": 499.9,
              "decide_up_ns": 0.01, "decide_carry_ns": 699.9, "vn_in_uv": 149.9}
    assert firstcut.check(results(tt=inside, ss_wcs_cold=inside | {"az_residue_mv": -1.59}), TARGETS) == []


@pytest.mark.parametrize("figure, value, text", [
    ("az_residue_mv", 1.61, "az_residue_mv"),
    ("az_residue_mv", -1.61, "az_residue_mv"),
    ("az2_residue_mv", 1.61, "az2_residue_mv"),
    ("az2_residue_mv", -1.61, "az2_residue_mv"),
    ("az_overshoot_pct", 1.01, "az_overshoot_pct"),
    ("az2_overshoot_pct", 1.01, "az2_overshoot_pct"),
    ("wrong_decisions", 1.0, "wrong decisions"),
    ("decide_down_ns", 500.1, "decide_down_ns"),
    ("decide_up_ns", 500.1, "decide_up_ns"),
    ("decide_down_ns", 0.0, "decide_down_ns"),
    ("decide_up_ns", 0.0, "decide_up_ns"),
    ("decide_down_ns", -3.0, "decide_down_ns"),
    ("decide_up_ns", -3.0, "decide_up_ns"),
    ("decide_carry_ns", 700.1, "decide_carry_ns"),
    ("decide_carry_ns", 0.0, "decide_carry_ns"),
])
@pytest.mark.parametrize("corner", ["tt", "ss_wcs_cold"])
def test_check_reports_figure_just_past(corner, figure, value, text):
    misses = firstcut.check(results(**{corner: {figure: value}}), TARGETS)
    assert len(misses) == 1
    assert misses[0].startswith(f"{corner}: ") and text in misses[0]


def test_check_reports_noise_at_typical_only():
    assert len(firstcut.check(results(tt={"vn_in_uv": 150.1}), TARGETS)) == 1
    assert firstcut.check(results(ss_wcs_cold={"vn_in_uv": 150.1}, ff_bcs_hot={"vn_in_uv": 400.0}), TARGETS) == []


def test_check_reports_every_corner_that_misses():
    misses = firstcut.check(results(ss_wcs_cold={"decide_up_ns": 620.0}, ff_bcs_hot={"az_residue_mv": -2.5}), TARGETS)
    assert sorted(miss.split(":")[0] for miss in misses) == ["ff_bcs_hot", "ss_wcs_cold"]


@pytest.mark.parametrize("figure", ["az_residue_mv", "az_overshoot_pct", "wrong_decisions", "decide_up_ns",
                                    "decide_carry_ns", "vn_in_uv"])
def test_check_with_a_missing_figure_raises(figure):
    every = results()
    del every["tt"][figure]
    with pytest.raises(KeyError):
        firstcut.check(every, TARGETS)


@pytest.mark.parametrize("figure", ["az_residue_mv", "az2_residue_mv", "az_overshoot_pct", "az2_overshoot_pct",
                                    "wrong_decisions", "decide_down_ns", "decide_up_ns", "decide_carry_ns",
                                    "vn_in_uv"])
def test_check_does_not_pass_a_nan_figure(figure):
    try:
        misses = firstcut.check(results(tt={figure: math.nan}), TARGETS)
    except ValueError:
        return
    assert misses


def test_check_without_corners_does_not_pass():
    with pytest.raises(firstcut.SizingFailed):
        firstcut.check({}, TARGETS)


def test_check_without_typical_does_not_pass():
    every = results(ss_wcs_cold={"vn_in_uv": 400.0})
    del every["tt"]
    with pytest.raises(firstcut.SizingFailed):
        firstcut.check(every, TARGETS)


# devices

EVERY_PAIR = [(inv1, inv2) for inv1 in firstcut.candidates() for inv2 in firstcut.candidates()]


def test_devices_keep_pmos_at_twice_nmos_width():
    for inv1, inv2 in EVERY_PAIR:
        sizes = firstcut.devices(inv1, inv2)
        for stage, (wn, length) in (("1", inv1), ("2", inv2)):
            assert sizes[f"mn{stage}"]["w"] == pytest.approx(wn, rel=1e-6, abs=0)
            assert sizes[f"mp{stage}"]["w"] == pytest.approx(2 * sizes[f"mn{stage}"]["w"], rel=1e-6, abs=0)
            assert sizes[f"mn{stage}"]["l"] == sizes[f"mp{stage}"]["l"] == pytest.approx(length, rel=1e-6, abs=0)
            assert sizes[f"mp{stage}"]["kind"] == "pmos" and sizes[f"mn{stage}"]["kind"] == "nmos"


def test_devices_never_go_below_minimum_length():
    for inv1, inv2 in EVERY_PAIR:
        for name, size in firstcut.devices(inv1, inv2).items():
            assert size["l"] >= 0.45, f"{name} at {inv1}, {inv2}"
            assert size["w"] > 0 and size["ng"] == 1


# sweep deck

def test_sweep_deck_has_one_pair_and_three_prints_per_point():
    points = [(0.5, 1.0), (8.0, 16.0), (2.0, 4.0)]
    deck = firstcut.sweep_deck(points)
    cards = deck.splitlines()
    assert sum("sg13_hv_pmos w=" in card for card in cards) == len(points)
    assert sum("sg13_hv_nmos w=" in card for card in cards) == len(points)
    for index, (wn, length) in enumerate(points):
        pmos = [card for card in cards if card.startswith(f"xp{index} ")]
        nmos = [card for card in cards if card.startswith(f"xn{index} ")]
        assert len(pmos) == len(nmos) == 1
        assert re.search(rf"sg13_hv_pmos w={2 * wn:g}u l={length:g}u\b", pmos[0])
        assert re.search(rf"sg13_hv_nmos w={wn:g}u l={length:g}u\b", nmos[0])
        assert f"print trip_v_{index} itrip_ua_{index} g_us_{index}" in cards
    assert not any(f"_{len(points)}" in card for card in cards)


def test_sweep_deck_runs_at_typical(tmp_path):
    typical = corners.named("tt")
    points = [(1.0, 2.0), (4.0, 2.0)]
    values = ngspice.run(firstcut.sweep_deck(points), typical, tmp_path / "sweep")
    narrow = ngspice.need(values, "trip_v_0", "itrip_ua_0", "g_us_0")
    wide = ngspice.need(values, "trip_v_1", "itrip_ua_1", "g_us_1")
    for trip, current, conductance in (narrow, wide):
        assert 0.2 * typical.vdda < trip < 0.8 * typical.vdda
        assert current > 0 and conductance > 0

    # same ratio and length, so four times the width draws about four times the current
    assert wide[0] == pytest.approx(narrow[0], abs=0.05)
    assert 3.0 < wide[1] / narrow[1] < 5.0


def test_sweep_against_finite_difference_and_lone_devices(tmp_path):
    """At tt and (4, 8): g_us against 10 nA pushed into and pulled out of two copies of the pair, and the trip
    current against a lone NMOS and a lone PMOS held at the trip voltage, each within 0.1 %."""
    typical = corners.named("tt")
    trip, current, conductance = ngspice.need(ngspice.run(firstcut.sweep_deck([(4.0, 8.0)]), typical,
                                                          tmp_path / "sweep"), "trip_v_0", "itrip_ua_0", "g_us_0")
    deck = f"""* finite difference and lone devices
vp s 0 {{vdd}}
xpa a a s s sg13_hv_pmos w=8u l=8u ng=1
xna a a 0 0 sg13_hv_nmos w=4u l=8u ng=1
ia 0 a 10n
xpb b b s s sg13_hv_pmos w=8u l=8u ng=1
xnb b b 0 0 sg13_hv_nmos w=4u l=8u ng=1
ib b 0 10n
vg g 0 {trip:.10g}
xn g g 0 0 sg13_hv_nmos w=4u l=8u ng=1
vq q 0 {trip:.10g}
xp q q s s sg13_hv_pmos w=8u l=8u ng=1
.control
op
let g_fd_us = 20e-9/(v(a)-v(b))*1e6
let id_n_ua = -i(vg)*1e6
let id_p_ua = i(vq)*1e6
print g_fd_us id_n_ua id_p_ua
.endc
"""
    g_fd, id_n, id_p = ngspice.need(ngspice.run(deck, typical, tmp_path / "check"), "g_fd_us", "id_n_ua", "id_p_ua")
    assert conductance == pytest.approx(g_fd, rel=1e-3, abs=0)
    assert current == pytest.approx(id_n, rel=1e-3, abs=0)
    assert current == pytest.approx(id_p, rel=1e-3, abs=0)
