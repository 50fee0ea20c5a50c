import json
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy.stats import norm

from gigcap import corners, equations, firstcut, gmid, inverters, ngspice, sizing, sizing_file
from gigcap.sizing import SizingFailed

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "sar10.sizing.json"
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.fixture(scope="module")
def typical():
    return corners.named("tt")


@pytest.fixture(scope="module")
def tables(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("gmid")
    return {(table.device, table.corner): table
            for table in (gmid.sweep(kind, typical, folder / kind, (8.0,)) for kind in ("nmos", "pmos"))}


# dnl budget

def test_unit_sigma_hand_value():
    assert sizing.unit_sigma_needed(0.7, 0.164) == pytest.approx((0.7 - 0.15 - 0.164) / 4.3 / (32 * math.sqrt(31)), rel=1e-6, abs=0)


def test_nothing_left_for_mismatch_fails():
    assert sizing.unit_sigma_needed(0.7, 0.549) > 0
    with pytest.raises(SizingFailed, match="nothing of the 0.7 LSB"):
        sizing.unit_sigma_needed(0.7, 0.55)


def test_unit_side_rounds_up_to_the_grid():
    assert sizing.unit_side(1.0, 0.0005) == 20.0
    assert sizing.unit_side(1.0, 0.000499) == 20.1
    assert sizing.unit_side(1.0167, 0.00050383) == 20.2


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_failure_probability_counts_both_tails(offset):
    sigma = 0.7 / 4
    hand = norm.sf((0.7 - offset) / sigma) + norm.cdf((-0.7 - offset) / sigma)
    assert sizing.failure_probability(sigma, offset, 0.7) == pytest.approx(hand, rel=1e-12, abs=0)
    assert sizing.failure_probability(sigma, 0.0, 0.7) == pytest.approx(2 * norm.sf(4.0), rel=1e-12, abs=0)
    assert sizing.failure_probability(sigma, offset, 0.7) > sizing.failure_probability(sigma, 0.0, 0.7)


@pytest.mark.parametrize("text, message", [
    ("", "no dnl_max"),
    ("[[spec]]\nname = 'dnl_max'\nmax = 0.7\n", "no dnl_max"),
    ("not toml [", "no dnl_max"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingFailed, match=message):
        sizing.dnl_limit(path)


@pytest.mark.parametrize("high, low, expected", [(0.7, -0.6, 0.6), (0.6, -0.7, 0.6)])
def test_tighter_dnl_bound_is_taken(tmp_path, high, low, expected):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[spec]]\nname = 'dnl_max'\nmax = {high}\n[[spec]]\nname = 'dnl_min'\nmin = {low}\n")
    assert sizing.dnl_limit(path) == expected
    assert sizing.dnl_limit() == 0.7


# fit

@pytest.mark.parametrize("content, message", [
    (None, "run make fit first"),
    ("{", "unreadable"),
    ('{"a_c_pct_um": 1.0}', "unreadable"),
    ('{"a_c_pct_um": 1.2, "a_c_ci_pct_um": [0.9, 1.1]}', "not usable"),
    ('{"a_c_pct_um": NaN, "a_c_ci_pct_um": [0.9, 1.1]}', "not usable"),
])
def test_missing_or_garbled_fit_fails(tmp_path, content, message):
    path = tmp_path / "cmim.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SizingFailed, match=message):
        sizing.mismatch_coefficient(path)


# capacitors

def test_cmim_densities_from_two_sizes(tmp_path, typical):
    area, edge = sizing.cmim_densities(typical, tmp_path, 14.0)
    assert area == pytest.approx(1.5, rel=1e-6, abs=0) and edge == pytest.approx(0.04, rel=1e-4, abs=0)
    assert sizing.cmim_length(sizing.cmim_value(14.0, 21.9, (area, edge)), 14.0, (area, edge)) == pytest.approx(21.9, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, spread", [("ss_wcs_cold", 1.1), ("ff_bcs_hot", 0.9)])
def test_cmim_densities_follow_the_cap_corner(tmp_path, name, spread):
    # The kit scales CJ by 1.1 at cap_wcs and 0.9 at cap_bcs and leaves CJSW alone. Both go with TC1 and TC2 of
    # cmim_core about TNOM = 27 C.
    corner = corners.named(name)
    offset = corner.temp - 27
    drift = 1 + 3.6e-6 * offset + 2e-9 * offset ** 2
    area, edge = sizing.cmim_densities(corner, tmp_path, 14.0)
    assert area == pytest.approx(1.5 * spread * drift, rel=1e-6, abs=0)
    assert edge == pytest.approx(0.04 * drift, rel=1e-4, abs=0)


@pytest.mark.parametrize("single, double, holds", [
    (150.0, 300.0, True),
    (150.0, 300.001, False),
    (200.0, 300.001, True),
    (200.0, 300.0, False),
])
def test_cmim_densities_just_past_their_limits(monkeypatch, tmp_path, typical, single, double, holds):
    # on a 10 um side, 150 and 300 fF leave no edge, and 200 and 300 fF no area
    monkeypatch.setattr(ngspice, "run", lambda deck, corner, folder: {"ca_ff": single, "cb_ff": double})
    if holds:
        area, edge = sizing.cmim_densities(typical, tmp_path, 10.0)
        assert area > 0 and edge >= 0
    else:
        with pytest.raises(SizingFailed, match="cap_cmim at tt"):
            sizing.cmim_densities(typical, tmp_path, 10.0)


def test_node_capacitances_hand_value():
    unit, bridge, par_msb, par_lsb = 600e-15, 650e-15, 1e-12, 1e-12
    lsb_side = 32 * unit + par_lsb
    msb, lsb = sizing.node_capacitances(unit, bridge, par_msb, par_lsb)
    assert msb == pytest.approx(31 * unit + par_msb + 1 / (1 / bridge + 1 / lsb_side), rel=1e-6, abs=0)
    assert lsb == pytest.approx(lsb_side + bridge, rel=1e-6, abs=0)


@pytest.mark.parametrize("unit, unit_lsb", [(600e-15, 620e-15), (620e-15, 600e-15)])
def test_node_capacitances_with_the_lsb_side_unit(unit, unit_lsb):
    bridge, par_msb, par_lsb = 650e-15, 1e-12, 0.8e-12
    lsb_side = 32 * unit_lsb + par_lsb
    msb, lsb = sizing.node_capacitances(unit, bridge, par_msb, par_lsb, unit_lsb)
    assert msb == pytest.approx(31 * unit + par_msb + 1 / (1 / bridge + 1 / lsb_side), rel=1e-9, abs=0)
    assert lsb == pytest.approx(lsb_side + bridge, rel=1e-9, abs=0)


# switches

@pytest.mark.parametrize("product, width, fingers", [(1e-8, 10.0, 1), (1.001e-8, 10.5, 2), (2e-10, 0.5, 1)])
def test_width_on_the_grid_and_fingers(product, width, fingers):
    found = sizing.width_for(product, 1e-8)
    assert found == {"w": width, "l": 0.45, "ng": fingers}


# the hold's R C is largest at ss_wcs_cold, the reset's at tt and the gates' at ss_wcs_cold
SWITCH_CORNERS = {
    "tt": ({"pmos_ohm_10um": 2000.0, "nmos_ohm_10um": 1000.0, "tg_ohm_10um": 3000.0},
           {"msb_f": 20e-12, "lsb_f": 30e-12}, 600e-15),
    "ss_wcs_cold": ({"pmos_ohm_10um": 1500.0, "nmos_ohm_10um": 1250.0, "tg_ohm_10um": 2500.0},
                    {"msb_f": 30e-12, "lsb_f": 20e-12}, 800e-15),
}


@pytest.mark.parametrize("names", [("tt", "ss_wcs_cold"), ("ss_wcs_cold", "tt")])
def test_switches_are_sized_at_the_corner_of_the_largest_rc(names):
    resistance = {name: SWITCH_CORNERS[name][0] for name in names}
    nodes = {name: SWITCH_CORNERS[name][1] for name in names}
    unit = {name: SWITCH_CORNERS[name][2] for name in names}
    rise, switches = sizing.switch_sizes(500e3, resistance, nodes, unit)
    # a tenth of the 1 us half period, and node R C of a tenth of that
    assert rise == pytest.approx(1e-7, rel=1e-12, abs=0)
    assert switches["msb_hold"] == {"kind": "pmos", "w": 45.0, "l": 0.45, "ng": 5}
    assert switches["lsb_reset"] == {"kind": "nmos", "w": 30.0, "l": 0.45, "ng": 3}
    gates = switches["input_gates"]
    assert gates["b9"] == {"units": 16, **sizing.width_for(16 * 2500 * 800e-15, 1e-7 / math.log(9))}
    assert gates["b9"]["w"] == 7.5
    assert gates["termination"] == {"units": 1, **sizing.width_for(2500 * 800e-15, 1e-7 / math.log(9))}
    assert sizing.worst_rc(resistance, "nmos_ohm_10um", lambda name: nodes[name]["lsb_f"]) == pytest.approx(
        3e-8, rel=1e-12, abs=0)


SMALL_SIGNAL = """* switches at zero drop for their small-signal conductance
vdda vdda 0 {vdd}
xp pd 0 vdda vdda sg13_hv_pmos w=10u l=0.45u ng=1
vpd vdda pd 0
xn nd vdda 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
vnd nd 0 0
.control
op
let r_pmos_ss = 1/@n.xp.nsg13_hv_pmos[gds]
let r_nmos_ss = 1/@n.xn.nsg13_hv_nmos[gds]
print r_pmos_ss
print r_nmos_ss
.endc
"""


def test_switch_resistance_against_small_signal(tmp_path, typical):
    found = sizing.switch_resistance(typical, tmp_path)
    small = ngspice.run(SMALL_SIGNAL, typical, tmp_path / "small")
    assert found["pmos_ohm_10um"] == pytest.approx(small["r_pmos_ss"], rel=0.02, abs=0)
    assert found["nmos_ohm_10um"] == pytest.approx(small["r_nmos_ss"], rel=0.02, abs=0)
    assert found["tg_ohm_10um"] > max(found["pmos_ohm_10um"], found["nmos_ohm_10um"]) / 2


# inverters

def test_inverter_model_against_the_sweep(tmp_path, tables, typical):
    model = sizing.inverter(tables, "tt", 4.0, 8.0, typical.vdda)
    swept = firstcut.sweep_deck([(4.0, 8.0)])
    values = ngspice.run(swept, typical, tmp_path / "sweep")
    assert model["trip_v"] == pytest.approx(values["trip_v_0"], abs=0.015)
    assert model["current_a"] * 1e6 == pytest.approx(values["itrip_ua_0"], rel=0.03, abs=0)
    assert model["g_s"] * 1e6 == pytest.approx(values["g_us_0"], rel=0.03, abs=0)


def test_decision_noise_hand_value():
    # 10 nV/rtHz over 492 kHz and 100 nV/rtHz at 1 kHz over 8 kHz to 500 kHz, divided by 0.95
    hand = math.sqrt(1e-16 * 492e3 + 1e-14 * 1e3 * math.log(500 / 8)) / 0.95
    assert sizing.decision_noise(10e-9, 100e-9, -0.95) == pytest.approx(hand, rel=1e-12, abs=0)


def test_unknown_device_refused(tables):
    with pytest.raises(gmid.GmidError):
        gmid.lookup(tables, "nokit_hv_nmos", "tt", 8.0, vgs=1.45)


# committed sizing against the benches

def deck_param(name, key):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return re.search(rf"^\.param\b.*\b{key}=(\S+)", text, re.M)[1]


def chosen(committed):
    """The point that the search chose and the schematic passed: the last one tried."""
    return committed["predictions"]["search"]["tried"][-1]


def test_committed_sizing_loads_and_names_its_generator():
    committed = sizing_file.load(COMMITTED)
    assert committed["generator"].startswith("written by gigcap/sizing.py")
    point = chosen(committed)
    assert point["misses"] == []
    assert committed["comparator"]["devices"] == firstcut.devices(tuple(point["point"]["inv1"]),
                                                                  tuple(point["point"]["inv2"]))
    assert committed["clock_hz"] == point["point"]["clock_hz"] and committed["n_az"] == point["point"]["n_az"]


@pytest.mark.parametrize("bench", ["autozero", "decision"])
def test_benches_run_the_committed_timing(bench):
    committed = json.loads(COMMITTED.read_text())
    assert int(deck_param(bench, "naz")) == committed["n_az"]
    assert deck_param(bench, "tclk") == f"{1e6 / committed['clock_hz']:g}u"


def test_noise_bench_runs_the_committed_clock():
    committed = json.loads(COMMITTED.read_text())
    assert deck_param("noise", "tclk") == f"{1e6 / committed['clock_hz']:g}u"


def subckt_ports(text):
    return next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt"))


@pytest.fixture(scope="module")
def cdac_ports(tmp_path_factory):
    assert HDL21.exists(), "run make setup: .venv-hdl21 is missing"
    netlist = tmp_path_factory.mktemp("cdac") / "cdac.spice"
    subprocess.run([str(HDL21), "-m", "gigcap.generators.cdac", "--sizing", str(COMMITTED), "--out", str(netlist)],
                   cwd=ROOT, check=True)
    return subckt_ports(netlist.read_text())


@pytest.mark.parametrize("bench", ["noise", "autozero", "decision"])
def test_benches_load_the_array(bench, cdac_ports):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("xcdac ")]
    assert len(instances) == 1
    # IN of the comparator is the MSB node, and every other net carries the name of its port
    assert instances[0][-1] == "cdac"
    assert instances[0][1:-1] == ["in"] + [port.lower() for port in cdac_ports[1:]]
    assert [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"] == ["xdut", "xcdac"]


def test_standin_array_has_the_ports_of_the_cell(cdac_ports):
    assert subckt_ports((ROOT / "tests" / "cases" / "cdac_standin.sp").read_text()) == cdac_ports


def test_any_fails_hand_values():
    assert sizing.any_fails(1e-4, 500) == pytest.approx(1 - (1 - 1e-4) ** 500, rel=1e-9, abs=0)
    assert sizing.any_fails(1e-12, 500) == pytest.approx(5e-10, rel=1e-6, abs=0)
    assert sizing.any_fails(0.0, 40) == 0.0


# parasitics of the extracted array

def test_bridge_with_equal_units_is_the_bridge_equation():
    assert sizing.bridge_for_extracted(615e-15, 615e-15, 0.5e-12) == pytest.approx(
        equations.bridge_for(615e-15, 0.5e-12), rel=1e-12, abs=0)


def test_bridge_makes_the_lsb_side_weigh_one_msb_unit():
    # with the units of the two sides apart, 32 LSB-side units seen through the bridge weigh one MSB unit
    unit_msb, unit_lsb, par_lsb = 616e-15, 612e-15, 0.7e-12
    bridge = sizing.bridge_for_extracted(unit_msb, unit_lsb, par_lsb)
    lsb_side = 32 * unit_lsb
    assert bridge * lsb_side / (lsb_side + par_lsb + bridge) == pytest.approx(unit_msb, rel=1e-12, abs=0)


def test_bridge_hand_value_from_the_extracted_lsb_node():
    # the extracted array of commit a95cb78: 617.08 fF units and C_par,LSB of 781.5 fF, (32 x 617.08 + 781.5) / 31
    assert equations.bridge_for(617.08e-15, 781.5e-15) * 1e15 == pytest.approx(662.195, abs=0.001)


@pytest.mark.parametrize("factor, sign", [(1.02, -1), (0.98, 1)])
def test_carry_dnl_of_a_bridge_two_percent_off(factor, sign):
    # a bridge 2 % large makes the 32 LSB-side units about 1.94 % heavy against the MSB units, so the code below
    # each 32-code carry is narrow by about 32 x 1.94 % = 0.62 LSB, and a small bridge widens it as much
    unit, par_msb, par_lsb = 617.08e-15, 840.4e-15, 781.5e-15
    bridge = equations.bridge_for(unit, par_lsb)
    side = 32 * unit + par_lsb
    heavy = factor * (bridge + side) / (factor * bridge + side) - 1
    weights = equations.weights(equations.nominal(unit, par_msb, par_lsb, bridge=factor * bridge), 3.3) / (3.3 / 1024)
    carry = weights[4] - sum(weights[5:]) - 1
    assert carry == pytest.approx(-32 * heavy, rel=0.05, abs=0)
    assert sign * carry > 0.55


def test_missing_parasitics_are_the_estimate(tmp_path):
    assert sizing.extracted(tmp_path / "absent.json") is None


@pytest.mark.parametrize("text", ["{", "{}", '{"cu_ff": "x"}',
                                  '{"cu_ff": 0, "cu_lsb_side_ff": 1, "cs_ff": 1, "cpar_msb_ff": 1, "cpar_lsb_ff": 1, '
                                  '"bridge_drawn_um": {"w": 20.2, "l": 21.9}}'])
def test_garbled_parasitics_fail(tmp_path, text):
    path = tmp_path / "parasitics.json"
    path.write_text(text)
    with pytest.raises(SizingFailed):
        sizing.extracted(path)


def test_parasitics_are_read_in_farads():
    found = sizing.extracted(ROOT / "tests" / "cases" / "parasitics_round.json")
    expected = {"cu_ff": 615e-15, "cu_lsb_side_ff": 612e-15, "cs_ff": 660e-15, "cpar_msb_ff": 840e-15,
                "cpar_lsb_ff": 780e-15}
    assert found.keys() == expected.keys() | {"bridge_w", "bridge_l"}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-12, abs=0), name
    assert (found["bridge_w"], found["bridge_l"]) == (20.2, 21.7)


# average current with the logic's leakage

ROUND_LEAKAGE = ROOT / "tests" / "cases" / "leakage_round.json"
POINT = {"clock_hz": 500e3, "n_az": 3, "inv1": (4.0, 8.0), "inv2": (0.5, 6.0)}


def current_context(every, logic_ua, **changes):
    nodes = json.loads(COMMITTED.read_text())["predictions"]["nodes"]
    values = dict(tables={}, every=list(every), nodes=nodes, unit_f=nodes["tt"]["unit_f"], attenuation=-0.95238,
                  drains={}, coupling={}, current_limit_ua=3.0, wakeup_limit_us=50.0, logic_ua=logic_ua)
    values.update(changes)
    return sizing.Context(**values)


def test_logic_leakage_hand_value():
    # 25 flip-flops at 30 nA, 100 nand2 at 3 nA and 25 inverters at 2 nA
    logic = sizing.logic_leakage(ROUND_LEAKAGE, corners.load())
    assert logic["ff_bcs_hot"] == pytest.approx((25 * 30 + 100 * 3 + 25 * 2) * 1e-3, rel=1e-12, abs=0)
    assert logic["tt"] == pytest.approx((25 * 0.5 + 100 * 0.07 + 25 * 0.05) * 1e-3, rel=1e-12, abs=0)


def test_logic_term_of_the_current_hand_value():
    every = [corners.named("tt"), corners.named("ff_bcs_hot")]
    context = current_context(every, sizing.logic_leakage(ROUND_LEAKAGE, every))
    comparators = {name: SimpleNamespace(current=3e-6, trip1=1.4) for name in ("tt", "ff_bcs_hot")}
    current = sizing.average_current(context, POINT, comparators)
    hot = current["corners"]["ff_bcs_hot"]
    assert hot["logic_ua"] == pytest.approx(1.1, rel=1e-12, abs=0)
    # 16 cycles of 2 us at 800 conversions a second
    assert hot["comparator_ua"] == pytest.approx(3.0 * 16 * 2e-6 * 800, rel=1e-12, abs=0)
    node = context.nodes["ff_bcs_hot"]
    charge = node["msb_f"] * (3.3 - 1.4) + 63 * node["unit_f"] * 3.3
    assert hot["array_ua"] == pytest.approx(charge * 800 * 1e6, rel=1e-12, abs=0)
    assert hot["total_ua"] == pytest.approx(hot["comparator_ua"] + hot["array_ua"] + 1.1, rel=1e-12, abs=0)
    assert current["total_ff_bcs_hot_ua"] == hot["total_ua"]
    assert current["total_ua"] == current["corners"]["tt"]["total_ua"]
    assert current["logic_cells"] == sizing.LOGIC_CELLS


@pytest.mark.parametrize("hot_logic_ua, worst", [(2.0, "ff_bcs_hot"), (0.0, "tt")])
def test_worst_corner_in_both_orders(hot_logic_ua, worst):
    names = ("tt", "ff_bcs_hot")
    comparators = {name: SimpleNamespace(current=3e-6, trip1=1.4) for name in names}
    # tt leaks 1 uA, so ff_bcs_hot is worst only with its 2 uA
    logic = {"tt": 1.0, "ff_bcs_hot": hot_logic_ua}
    found = []
    for order in (names, names[::-1]):
        current = sizing.average_current(current_context([corners.named(name) for name in order], logic), POINT,
                                         comparators)
        assert current["worst_corner"] == worst
        assert current["worst_total_ua"] == max(entry["total_ua"] for entry in current["corners"].values())
        found.append(current["worst_total_ua"])
    assert found[0] == found[1]


def test_logic_missing_at_a_corner_fails():
    every = [corners.named("tt"), corners.named("ff_bcs_hot")]
    comparators = {name: SimpleNamespace(current=3e-6, trip1=1.4) for name in ("tt", "ff_bcs_hot")}
    with pytest.raises(SizingFailed, match="no leakage of the logic at ff_bcs_hot"):
        sizing.average_current(current_context(every, {"tt": 0.02}), POINT, comparators)


def test_missing_leakage_table_fails(tmp_path):
    with pytest.raises(SizingFailed, match="run make fit first"):
        sizing.logic_leakage(tmp_path / "leakage.json", corners.load())


def test_unfitted_logic_cell_fails():
    with pytest.raises(SizingFailed, match="no leakage is fitted for sg13g2_nor2_1"):
        sizing.logic_leakage(ROUND_LEAKAGE, corners.load(), {"sg13g2_nor2_1": 10})


@pytest.fixture(scope="module")
def hot_pair(tmp_path_factory):
    every = [corners.named("tt"), corners.named("ff_bcs_hot")]
    folder = tmp_path_factory.mktemp("hot_pair")
    tables = {(table.device, table.corner): table
              for corner in every for kind in ("nmos", "pmos")
              for table in [gmid.sweep(kind, corner, folder / f"{kind}_{corner.name}", gmid.LENGTHS)]}
    drains = {corner.name: inverters.drain_capacitance(corner, folder) for corner in every}
    return every, tables, drains


def hot_context(hot_pair, limit_ua):
    every, tables, drains = hot_pair
    return current_context(every, sizing.logic_leakage(ROUND_LEAKAGE, every), tables=tables, drains=drains,
                           coupling={corner.name: sizing.cmim_value(10, 10) * 1e-15 for corner in every},
                           current_limit_ua=limit_ua, calibration={"decide_down_ns": 0.77, "decide_carry_ns": 0.75})


@pytest.mark.parametrize("factor, holds", [(1.001, True), (0.999, False)])
def test_current_just_past_its_bound_at_ff_bcs_hot_only(hot_pair, factor, holds):
    figures, _ = sizing.evaluate(hot_context(hot_pair, 3.0), POINT)
    hot = figures["current"]["total_ff_bcs_hot_ua"]
    limit = hot / sizing.ROW_SHARE * factor
    # tt alone keeps well inside the bound, so only ff_bcs_hot can refuse the point
    assert figures["current"]["total_ua"] < 0.5 * sizing.ROW_SHARE * limit
    context = hot_context(hot_pair, limit)
    _, violations = sizing.evaluate(context, POINT)
    assert (violations["current"] <= 0) == holds
    held, _ = sizing.search(hot_context(hot_pair, limit), trials=1)
    assert [point for _, _, point in held] == ([sizing.first_point()] if holds else [])


# calibration on the first cut

CALIBRATION_CORNERS = ("tt", "ss_wcs_cold", "sf_wcs_hot")


def calibration_context(monkeypatch, measured, modelled):
    """A context at tt and the two decision corners whose first-cut benches and models are the given figures.
    Returns the context and the calls of the decision bench."""
    calls = []

    def bench(name, corner, netlists, folder, params):
        calls.append((name, corner.name, params))
        return measured[corner.name]
    monkeypatch.setattr(firstcut, "generate", lambda sizing, folder: [])
    monkeypatch.setattr(firstcut, "bench", bench)
    monkeypatch.setattr(sizing, "decisions", lambda context, point, chain, corner: modelled[corner.name])
    monkeypatch.setattr(sizing, "chains", lambda context, point: dict.fromkeys(CALIBRATION_CORNERS))
    return current_context([corners.named(name) for name in CALIBRATION_CORNERS], None), calls


FIRST_CUT = {"clock_hz": 500000, "n_az": 3}


def test_calibration_runs_the_decision_times_alone_at_the_decision_corners(monkeypatch, tmp_path):
    measured = {"ss_wcs_cold": {"decide_down_ns": 300.0, "decide_carry_ns": 400.0},
                "sf_wcs_hot": {"decide_down_ns": 350.0, "decide_carry_ns": 410.0}}
    # the least down ratio is at ss_wcs_cold and the least carry ratio at sf_wcs_hot
    modelled = {"ss_wcs_cold": (210.0, 300.0), "sf_wcs_hot": (315.0, 300.0)}
    context, calls = calibration_context(monkeypatch, measured, modelled)
    ratios, figures = sizing.calibrate(context, FIRST_CUT, tmp_path, 1)
    assert sorted(corner for _, corner, _ in calls) == ["sf_wcs_hot", "ss_wcs_cold"]
    assert all(name == "decision" for name, _, _ in calls)
    assert all(params == {"tclk": 2e-6, "naz": 3, "searches": 0} for _, _, params in calls)
    assert figures == {name: {"model": dict(zip(sizing.DECISIONS, modelled[name])), "schematic": measured[name]}
                       for name in measured}
    assert ratios["decide_down_ns"] == pytest.approx(0.7, rel=1e-12, abs=0)
    assert ratios["decide_carry_ns"] == pytest.approx(300 / 410, rel=1e-12, abs=0)


@pytest.mark.parametrize("model, measured, holds", [
    (250.0, 999999.0, True),
    (250.0, 1e6, False),
    (250.0, 0.0, False),
    (250.0, -5.0, False),
    (None, 300.0, False),
])
def test_calibration_just_past_its_limits(monkeypatch, tmp_path, model, measured, holds):
    schematic = {"ss_wcs_cold": {"decide_down_ns": measured, "decide_carry_ns": 400.0},
                 "sf_wcs_hot": {"decide_down_ns": 350.0, "decide_carry_ns": 410.0}}
    modelled = {"ss_wcs_cold": (model, 300.0), "sf_wcs_hot": (315.0, 330.0)}
    context, _ = calibration_context(monkeypatch, schematic, modelled)
    if holds:
        ratios, _ = sizing.calibrate(context, FIRST_CUT, tmp_path, 1)
        assert ratios["decide_down_ns"] == pytest.approx(250.0 / 999999.0, rel=1e-12, abs=0)
    else:
        with pytest.raises(SizingFailed, match="ss_wcs_cold: no decide_down_ns to calibrate"):
            sizing.calibrate(context, FIRST_CUT, tmp_path, 1)


# choice among the held points

OTHER = {"clock_hz": 625e3, "n_az": 3, "inv1": (5.0, 8.0), "inv2": (0.5, 6.0)}
THIRD = {"clock_hz": 500e3, "n_az": 4, "inv1": (3.0, 8.0), "inv2": (0.5, 8.0)}
FOURTH = {"clock_hz": 800e3, "n_az": 2, "inv1": (2.0, 4.0), "inv2": (0.5, 6.0)}
FIFTH = {"clock_hz": 400e3, "n_az": 5, "inv1": (6.0, 10.0), "inv2": (0.5, 10.0)}


def test_choice_returns_the_point_whose_check_passes():
    held = [(0.5, 7, OTHER), (0.6, 9, THIRD), (0.69, 0, sizing.first_point())]
    point, results, tried = sizing.choose(held, lambda number, point: (
        {"clock_hz": point["clock_hz"]}, [] if point == THIRD else [f"trial {number}: miss"]))
    assert point == THIRD and results == {"clock_hz": 500e3}
    assert tried == [{"trial": 7, "point": OTHER, "model_total_ua": 0.5, "misses": ["trial 7: miss"]},
                     {"trial": 9, "point": THIRD, "model_total_ua": 0.6, "misses": []}]


def test_choice_checks_three_points_then_the_first_cut():
    held = [(0.5, 7, OTHER), (0.6, 9, THIRD), (0.62, 11, FOURTH), (0.65, 12, FIFTH), (0.69, 0, sizing.first_point())]
    checked = []

    def check(number, point):
        checked.append(number)
        return {}, ["miss"]
    with pytest.raises(SizingFailed, match="trial 0: miss"):
        sizing.choose(held, check)
    assert checked == [7, 9, 11, 0]
