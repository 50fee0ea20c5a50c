import json
import math
from collections import Counter

import pytest

import test_netlist as netlist
from test_netlist import SIZING, edited, microns, parse

BITS = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "termination"]
PORTS = (["VIN", "TRACK"] + [f"PLATE{index}" for index in range(9, -1, -1)]
         + [f"P{index}" for index in range(9, -1, -1)] + ["PT", "VDDA", "VSS"])

# shared track logic, two groups of gate lines, settle and release, then twelve devices for each of the 11 plates
TRANSISTORS = 2 + 14 + 8 + 2 + 14 + 12 * 11
# gate and gate_bar of both groups, settle, and the slow pull-down gate of every plate
CAPACITORS = 2 + 2 + 1 + 11

# instance: device, nets in the kit's pin order, where its size lives in the sizing file
EXPECTED = {
    # bit 3, in the group that follows bit 9
    "mswitch_n3": ("sg13_hv_nmos", ["P3", "gate", "VIN", "VSS"], ("input_gates", "b3")),
    "mswitch_p3": ("sg13_hv_pmos", ["P3", "gate_bar", "VIN", "VDDA"], ("input_gates", "b3")),
    "mup_na3": ("sg13_hv_nmos", ["up3", "PLATE3", "up_stack3", "VSS"], ("logic", "up_gate_n")),
    "mup_nb3": ("sg13_hv_nmos", ["up_stack3", "enable", "VSS", "VSS"], ("logic", "up_gate_n")),
    "mpull_up3": ("sg13_hv_pmos", ["P3", "up3", "VDDA", "VDDA"], ("drivers", "b3", "pull_up")),
    "mpull_down3": ("sg13_hv_nmos", ["P3", "down3", "VSS", "VSS"], ("drivers", "b3", "pull_down")),
    "mdown_nb3": ("sg13_hv_nmos", ["down3", "enable_bar", "VSS", "VSS"], ("logic", "down_gate_n")),
    "mdown_pa3": ("sg13_hv_pmos", ["down_stack3", "PLATE3", "VDDA", "VDDA"], ("logic", "down_gate_p")),
    "mdown_pb3": ("sg13_hv_pmos", ["down3", "enable_bar", "down_stack3", "VDDA"], ("ramps", "pull_down", "device")),
    "cdown3": ("cap_cmim", ["down3", "VSS"], ("ramps", "pull_down", "cap")),
    # bit 9 leads, on its own gate lines and enable
    "mswitch_n9": ("sg13_hv_nmos", ["P9", "gate_lead", "VIN", "VSS"], ("input_gates", "b9")),
    "mswitch_p9": ("sg13_hv_pmos", ["P9", "gate_bar_lead", "VIN", "VDDA"], ("input_gates", "b9")),
    "mup_nb9": ("sg13_hv_nmos", ["up_stack9", "enable_lead", "VSS", "VSS"], ("logic", "up_gate_n")),
    "mpull_up9": ("sg13_hv_pmos", ["P9", "up9", "VDDA", "VDDA"], ("drivers", "b9", "pull_up")),
    "mdown_pb9": ("sg13_hv_pmos", ["down9", "enable_bar_lead", "down_stack9", "VDDA"],
                  ("ramps", "pull_down", "device")),
    # the termination has no level, so its nand sees VSS and only the pull-down acts
    "mup_nat": ("sg13_hv_nmos", ["upt", "VSS", "up_stackt", "VSS"], ("logic", "up_gate_n")),
    "mpull_upt": ("sg13_hv_pmos", ["PT", "upt", "VDDA", "VDDA"], ("drivers", "termination", "pull_up")),
    "mpull_downt": ("sg13_hv_nmos", ["PT", "downt", "VSS", "VSS"], ("drivers", "termination", "pull_down")),
    # gate lines of the lead group
    "mtrack_n": ("sg13_hv_nmos", ["track_bar_lead", "TRACK", "VSS", "VSS"], ("logic", "track_n")),
    "mgate_p_lead": ("sg13_hv_pmos", ["gate_lead", "track_bar_lead", "VDDA", "VDDA"],
                     ("ramps", "gate_rise", "device")),
    "mgate_n_lead": ("sg13_hv_nmos", ["gate_lead", "track_bar_lead", "VSS", "VSS"], ("logic", "gate_n")),
    "mgate_bar_n_lead": ("sg13_hv_nmos", ["gate_bar_lead", "TRACK", "VSS", "VSS"], ("ramps", "gate_fall", "device")),
    "mgate_bar_p_lead": ("sg13_hv_pmos", ["gate_bar_lead", "TRACK", "VDDA", "VDDA"], ("logic", "gate_bar_p")),
    "msense_p_lead": ("sg13_hv_pmos", ["gate_low_lead", "gate_lead", "VDDA", "VDDA"], ("logic", "sense_p")),
    "menable_nb_lead": ("sg13_hv_nmos", ["enable_a_lead", "gate_low_lead", "enable_b_lead", "VSS"],
                        ("logic", "enable_n")),
    "menable_p_lead": ("sg13_hv_pmos", ["enable_lead", "enable_bar_lead", "VDDA", "VDDA"], ("logic", "enable_out_p")),
    "cgate_lead": ("cap_cmim", ["gate_lead", "VSS"], ("ramps", "gate_rise", "cap")),
    "cgate_bar_lead": ("cap_cmim", ["gate_bar_lead", "VSS"], ("ramps", "gate_fall", "cap")),
    # settle ramp and release of the other plates
    "msettle_p": ("sg13_hv_pmos", ["settle", "enable_bar_lead", "VDDA", "VDDA"], ("ramps", "settle", "device")),
    "msettle_n": ("sg13_hv_nmos", ["settle", "enable_bar_lead", "VSS", "VSS"], ("logic", "settle_n")),
    "csettle": ("cap_cmim", ["settle", "VSS"], ("ramps", "settle", "cap")),
    "msettled_n": ("sg13_hv_nmos", ["settled_bar", "settle", "VSS", "VSS"], ("logic", "settled_n")),
    "mrelease_na": ("sg13_hv_nmos", ["track_bar", "enable_bar_lead", "VSS", "VSS"], ("logic", "release_n")),
    "mrelease_nb": ("sg13_hv_nmos", ["track_bar", "settled_bar", "VSS", "VSS"], ("logic", "release_n")),
    "mrelease_pa": ("sg13_hv_pmos", ["release_stack", "enable_bar_lead", "VDDA", "VDDA"], ("logic", "release_p")),
    "mrelease_pb": ("sg13_hv_pmos", ["track_bar", "settled_bar", "release_stack", "VDDA"], ("logic", "release_p")),
    # gate lines of the other plates
    "mtrack_rest_p": ("sg13_hv_pmos", ["track_rest", "track_bar", "VDDA", "VDDA"], ("logic", "track_p")),
    "mgate_p": ("sg13_hv_pmos", ["gate", "track_bar", "VDDA", "VDDA"], ("ramps", "gate_rise", "device")),
    "mgate_bar_n": ("sg13_hv_nmos", ["gate_bar", "track_rest", "VSS", "VSS"], ("ramps", "gate_fall", "device")),
    "cgate": ("cap_cmim", ["gate", "VSS"], ("ramps", "gate_rise", "cap")),
    "cgate_bar": ("cap_cmim", ["gate_bar", "VSS"], ("ramps", "gate_fall", "cap")),
}


def generate(sizing_path, out_path):
    return netlist.generate(sizing_path, out_path, "switches")


def entry(sizing, where):
    record = sizing["switches"]
    for key in where:
        record = record[key]
    return record


def every_device(switches):
    yield from switches["input_gates"].values()
    for driver in switches["drivers"].values():
        yield driver["pull_up"]
        yield driver["pull_down"]
    for ramp in switches["ramps"].values():
        yield ramp["device"]
    yield from switches["logic"].values()


def scaled():
    sizing = json.loads(SIZING.read_text())
    for size in every_device(sizing["switches"]):
        size.update(w=round(size["w"] * 1.5, 3), l=round(size["l"] + 0.05, 3), ng=size["ng"] + 1)
    for index, ramp in enumerate(sizing["switches"]["ramps"].values()):
        ramp["cap"].update(w=11.5 + index, l=9.0 + 2 * index)
    return sizing


@pytest.fixture(scope="module", params=["committed", "scaled"])
def generated(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"switches_{request.param}")
    if request.param == "committed":
        sizing_path = SIZING
    else:
        sizing_path = folder / "scaled.json"
        sizing_path.write_text(json.dumps(scaled()))
    out = folder / "switches.spice"
    result = generate(sizing_path, out)
    assert result.returncode == 0, result.stderr
    return json.loads(sizing_path.read_text()), out.read_text()


def test_header(generated):
    _, text = generated
    first = text.splitlines()[0]
    assert first.startswith("*") and "gigcap/generators/switches.py" in first and "do not edit" in first


def test_ports(generated):
    _, text = generated
    subckts, _ = parse(text)
    assert subckts == [["switches"] + PORTS]


def test_device_count_and_kinds(generated):
    _, text = generated
    _, instances = parse(text)
    models = Counter(model for model, _, _ in instances.values())
    assert sum(models.values()) == TRANSISTORS + CAPACITORS
    assert models["cap_cmim"] == CAPACITORS
    assert set(models) == {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}

    # every plate has its pair of input switches and its driver
    for suffix in [*(str(index) for index in range(10)), "t"]:
        for name, model in (("mswitch_n", "sg13_hv_nmos"), ("mswitch_p", "sg13_hv_pmos"),
                            ("mpull_up", "sg13_hv_pmos"), ("mpull_down", "sg13_hv_nmos")):
            assert instances[f"{name}{suffix}"][0] == model, f"{name}{suffix}"


def test_nets_and_sizes(generated):
    sizing, text = generated
    _, instances = parse(text)
    for name, (device, nets, where) in EXPECTED.items():
        model, nodes, params = instances[name]
        assert (model, nodes) == (device, nets), name
        size = entry(sizing, where)
        if device == "cap_cmim":
            assert set(params) == {"w", "l"}, name
        else:
            assert set(params) == {"w", "l", "ng"}, name
            assert params["ng"] == str(size["ng"]), name
        assert math.isclose(microns(params["w"]), size["w"]), name
        assert math.isclose(microns(params["l"]), size["l"]), name


def test_every_driver_sized_from_its_bit(generated):
    sizing, text = generated
    _, instances = parse(text)
    for bit in BITS:
        suffix = "t" if bit == "termination" else bit.removeprefix("b")
        for side in ("pull_up", "pull_down"):
            size = sizing["switches"]["drivers"][bit][side]
            _, _, params = instances[f"m{side}{suffix}"]
            assert (microns(params["w"]), microns(params["l"]), int(params["ng"])) == (
                pytest.approx(size["w"], rel=1e-9, abs=0), pytest.approx(size["l"], rel=1e-9, abs=0), size["ng"])


def test_no_multiplier(generated):
    _, text = generated
    subckts, instances = parse(text)
    assert len(subckts) == 1
    assert not any("m" in params for _, _, params in instances.values())


@pytest.mark.parametrize("change, expected", [
    (lambda s: s["switches"]["drivers"].pop("b3"), "switches.drivers.b3 is missing"),
    (lambda s: s["switches"]["ramps"]["gate_fall"]["cap"].update(w="21.5u"), "switches.ramps.gate_fall.cap w"),
    (lambda s: s["switches"]["drivers"]["b9"]["pull_up"].update(kind="nmos"), "expected 'pmos'"),
    (lambda s: s["switches"]["ramps"]["settle"]["device"].update(kind="nmos"), "expected 'pmos'"),
    (lambda s: s["switches"]["logic"]["sense_p"].update(l=0.4), "below the sg13_hv minimum of 0.45 um"),
    (lambda s: s["switches"].pop("logic"), "switches.logic is missing"),
], ids=["no_driver_b3", "garbled_ramp_cap", "wrong_kind_driver", "wrong_kind_ramp", "short_l", "no_logic"])
def test_bad_sizing_leaves_no_netlist(tmp_path, change, expected):
    path = edited(tmp_path, change)
    out = tmp_path / "switches.spice"
    out.write_text("* stale\n")
    result = generate(path, out)
    assert result.returncode != 0
    assert str(path) in result.stderr and expected in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_kind_in_an_input_gate_entry_is_ignored(tmp_path):
    # an input gate entry sizes both switches of its plate, so a kind in it must not turn the nmos into a pmos
    path = edited(tmp_path, lambda s: s["switches"]["input_gates"]["b3"].update(kind="pmos"))
    out = tmp_path / "switches.spice"
    result = generate(path, out)
    assert result.returncode == 0, result.stderr
    _, instances = parse(out.read_text())
    assert instances["mswitch_n3"][0] == "sg13_hv_nmos"
    assert instances["mswitch_p3"][0] == "sg13_hv_pmos"
