import json
import math
from pathlib import Path

import pytest

from gigcap import corners, drivers, ngspice, sizing_file
from gigcap.drivers import DriverError

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "sar10.sizing.json"

# fF/um2 and fF/um, near the kit's cap_cmim at typ and two spreads around it
DENSITIES = [(1.5, 0.04), (1.35, 0.03), (1.65, 0.05)]
SETTLE_CONSTANT = drivers.PULL_UP_SETTLED_S / math.log(drivers.PULL_UP_STEP_LSB)


# ramp capacitor and ramp time

@pytest.mark.parametrize("current, turn_on, densities, margin", [
    (3.0e-6, 300e-9, DENSITIES[0], 1.0),
    (2.6e-6, 300e-9, DENSITIES[1], 1.0),
    (6.9e-6, 300e-9, DENSITIES[2], 1.0),
    (3.0e-6, 200e-9, DENSITIES[0], 1.0),
    (3.0e-6, 73e-9, DENSITIES[0], 1.5),
])
def test_side_from_a_time_gives_at_least_that_time(current, turn_on, densities, margin):
    side = drivers.ramp_cap_side(current, 3.3, turn_on, densities, margin)
    assert side / drivers.CAP_GRID_UM == pytest.approx(round(side / drivers.CAP_GRID_UM), rel=1e-9, abs=0)
    assert drivers.ramp_time(side, current, 3.3, densities) >= margin * turn_on
    assert drivers.ramp_time(side - drivers.CAP_GRID_UM, current, 3.3, densities) < margin * turn_on


@pytest.mark.parametrize("side", [2.0, 9.5, 16.0, 21.5])
def test_time_from_a_side_gives_that_side_back(side):
    for densities in DENSITIES:
        time = drivers.ramp_time(side, 3.0e-6, 3.3, densities)
        assert drivers.ramp_cap_side(3.0e-6, 3.3, time, densities) == side
        assert drivers.ramp_cap_side(3.0e-6, 3.3, time * 1.001, densities) == side + drivers.CAP_GRID_UM


def test_ramp_time_hand_value():
    # 16 um at 1.5 fF/um2 and 40 aF/um: 384 fF + 2.56 fF = 386.56 fF, over 3.0117 uA from 3.3 V = 423.56 ns
    assert drivers.ramp_time(16.0, 3.0117e-6, 3.3, (1.5, 0.04)) == pytest.approx(423.56e-9, rel=1e-4, abs=0)


def test_largest_cap_accepted_and_just_past_refused():
    largest = drivers.ramp_time(drivers.CAP_MAX_UM, 3.0e-6, 3.3, DENSITIES[0])
    assert drivers.ramp_cap_side(3.0e-6, 3.3, largest, DENSITIES[0]) == drivers.CAP_MAX_UM
    with pytest.raises(DriverError, match="30.5 um cap_cmim, above 30 um"):
        drivers.ramp_cap_side(3.0e-6, 3.3, largest * (1 + 1e-6), DENSITIES[0])


def test_margin_lengthens_the_ramp():
    plain = drivers.ramp_cap_side(3.0e-6, 3.3, 300e-9, DENSITIES[0])
    wide = drivers.ramp_cap_side(3.0e-6, 3.3, 300e-9, DENSITIES[0], margin=2.0)
    assert wide > plain
    assert drivers.ramp_time(wide, 3.0e-6, 3.3, DENSITIES[0]) >= 600e-9


# devices

@pytest.mark.parametrize("width, fingers", [(0.5, 1), (10.0, 1), (10.01, 2), (20.0, 2), (20.01, 3)])
def test_fingers_at_most_ten_microns(width, fingers):
    assert drivers.mos("pmos", width) == {"kind": "pmos", "w": width, "l": drivers.LENGTH_UM, "ng": fingers}


def test_width_rounded_up_to_ten_nanometres():
    assert drivers.mos("nmos", 1.2345)["w"] == 1.24
    assert drivers.mos("nmos", 1.23)["w"] == 1.23


# pull-ups and pull-downs

def expected_width(product):
    return max(drivers.up(10.0 * product / SETTLE_CONSTANT, drivers.WIDTH_GRID_UM), drivers.WIDTH_GRID_UM)


@pytest.mark.parametrize("resistance, unit", [
    # the worst R C has the smaller R, then the larger R, so neither R nor C alone picks it
    ({"a": 600.0, "b": 400.0}, {"a": 0.5e-12, "b": 0.9e-12}),
    ({"a": 400.0, "b": 600.0}, {"a": 0.9e-12, "b": 0.5e-12}),
    ({"b": 600.0, "a": 400.0}, {"b": 0.5e-12, "a": 0.9e-12}),
])
def test_pull_up_from_the_corner_of_largest_rc(resistance, unit):
    gates = {"b9": {"units": 16, "w": 3.0, "l": 0.45, "ng": 1}, "b5": {"units": 1, "w": 0.5, "l": 0.45, "ng": 1}}
    table = {name: {"pmos_ohm_10um": value, "nmos_ohm_10um": 1.0} for name, value in resistance.items()}
    found = drivers.driver_sizes(gates, table, unit)

    for name, gate in gates.items():
        worst = 400.0 * gate["units"] * 0.9e-12
        width = found[name]["pull_up"]["w"]
        assert width == expected_width(worst), name

        # settled within the time constant, and half a grid step narrower would not be
        if width > drivers.WIDTH_GRID_UM:
            assert 10.0 * worst / width <= SETTLE_CONSTANT * (1 + 1e-9), name
            assert 10.0 * worst / (width - drivers.WIDTH_GRID_UM) > SETTLE_CONSTANT, name
        assert found[name]["pull_down"] == drivers.mos("nmos", gate["w"]), name
        assert found[name]["units"] == gate["units"], name
    assert found["b9"]["pull_up"]["w"] < expected_width(600.0 * 16 * 0.9e-12)


def test_small_pull_up_kept_at_one_grid_step():
    found = drivers.driver_sizes({"b0": {"units": 1, "w": 0.5}}, {"tt": {"pmos_ohm_10um": 1.0}}, {"tt": 1e-18})
    assert found["b0"]["pull_up"]["w"] == drivers.WIDTH_GRID_UM


def test_committed_drivers_follow_from_the_committed_predictions():
    sizing = json.loads(SIZING.read_text())
    predictions = sizing["predictions"]
    unit = {name: node["unit_f"] for name, node in predictions["nodes"].items()}
    found = drivers.driver_sizes(sizing["switches"]["input_gates"], predictions["switch_resistance_ohm_10um"], unit)
    assert found == sizing["switches"]["drivers"]


def test_bit9_pull_up_is_the_widest():
    found = json.loads(SIZING.read_text())["switches"]["drivers"]
    widths = {bit: driver["pull_up"]["w"] for bit, driver in found.items()}
    assert widths["b9"] == max(widths.values())
    # b4 heads the LSB side with the same 16 units, so it ties with b9
    assert all(widths["b9"] > width for bit, width in widths.items() if bit not in ("b9", "b4"))
    assert widths["b4"] == widths["b9"]


# saturation current of a ramp device

def fake_run(monkeypatch, result):
    decks = []

    def run(body, corner, folder, *args, **kwargs):
        decks.append(body)
        return result() if callable(result) else result

    monkeypatch.setattr(ngspice, "run", run)
    return decks


@pytest.mark.parametrize("kind, card", [
    ("pmos", "xd meter 0 vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1"),
    ("nmos", "xd vdda vdda meter 0 sg13_hv_nmos w=0.3u l=20u ng=1"),
])
def test_saturation_current_reads_the_figure(monkeypatch, tmp_path, kind, card):
    decks = fake_run(monkeypatch, {"isat_ua": 3.0117})
    device = {"kind": kind, "w": 0.3, "l": 10.0 if kind == "pmos" else 20.0}
    current = drivers.saturation_current(corners.named("tt"), tmp_path, device)
    assert current == pytest.approx(3.0117e-6, rel=1e-12, abs=0)
    assert card in decks[0].splitlines()


@pytest.mark.parametrize("log, error, message", [
    ("", ngspice.SimulationError, "isat_ua"),
    ("isat_ua = 3.01.17\n", ngspice.SimulationError, "isat_ua"),
    ("isat_ua = 0.000000e+00\n", DriverError, "conducts 0 A"),
    ("isat_ua = -3.0117\n", DriverError, "conducts"),
    ("isat_ua = nan\n", ngspice.SimulationError, "isat_ua is nan"),
], ids=["missing", "garbled", "zero", "negative", "nan"])
def test_saturation_current_refuses_a_bad_figure(monkeypatch, tmp_path, log, error, message):
    fake_run(monkeypatch, lambda: ngspice.parse(log))
    with pytest.raises(error, match=message):
        drivers.saturation_current(corners.named("tt"), tmp_path, {"kind": "pmos", "w": 0.3, "l": 10.0})


def test_saturation_current_refuses_an_unknown_kind(monkeypatch, tmp_path):
    decks = fake_run(monkeypatch, {"isat_ua": 3.0})
    with pytest.raises(DriverError, match="'resistor' is neither nmos nor pmos"):
        drivers.saturation_current(corners.named("tt"), tmp_path, {"kind": "resistor", "w": 0.3, "l": 10.0})
    assert decks == []


# fixed sizes against the sizing file's checks

def test_logic_covers_every_key_the_loader_needs():
    found = drivers.logic()
    assert found.keys() == sizing_file.SWITCH_LOGIC.keys()
    assert {name: size["kind"] for name, size in found.items()} == sizing_file.SWITCH_LOGIC


def test_shifter_covers_every_key_the_loader_needs():
    found = drivers.shifter()
    assert found["devices"].keys() == sizing_file.SHIFTER_DEVICES.keys()
    assert {name: size["kind"] for name, size in found["devices"].items()} == sizing_file.SHIFTER_DEVICES
    assert set(found["capacitors"]) == {"preset"}


def test_ramps_cover_every_key_the_loader_needs():
    assert {name: device["kind"] for name, device in drivers.RAMPS.items()} == sizing_file.RAMPS


def test_fixed_sizes_pass_the_loader(tmp_path):
    sizing = json.loads(SIZING.read_text())
    sizing["switches"]["logic"] = drivers.logic()
    sizing["levelshift"] = drivers.shifter()
    for name, device in drivers.RAMPS.items():
        sizing["switches"]["ramps"][name]["device"] = drivers.mos(device["kind"], device["w"], device["l"])
    path = tmp_path / "fixed.json"
    path.write_text(json.dumps(sizing))
    assert sizing_file.load(path, parts=("switches", "levelshift")) == sizing


def test_committed_fixed_sizes_are_current():
    sizing = json.loads(SIZING.read_text())
    assert sizing["switches"]["logic"] == drivers.logic()
    assert sizing["levelshift"] == drivers.shifter()
    for name, device in drivers.RAMPS.items():
        assert sizing["switches"]["ramps"][name]["device"] == drivers.mos(device["kind"], device["w"], device["l"])
