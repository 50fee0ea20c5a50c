import json
import math
from collections import Counter

import pytest

import test_netlist as netlist
from test_netlist import SIZING, edited, microns, parse

PLATES = [f"PLATE{index}" for index in range(9, -1, -1)]
PORTS = (["COMP_EN_IN", "AZ_IN", "MSB_HOLD_IN", "LSB_RESET_IN", "TRACK_IN"] + [f"{plate}_IN" for plate in PLATES]
         + ["EN", "ENN", "AZN", "MSBINITN", "LSBINIT", "TRACK"] + PLATES + ["VDDA", "VDDD", "VSS"])

# 15 lines of eight devices, 13 outputs of the same sense and 3 of the inverse sense, two devices each
TRANSISTORS = 15 * 8 + 2 * (13 + 3)
# comp_en, msb_hold and lsb_reset have a safe state, with a capacitor on each latch node
CAPACITORS = 3 * 2

# instance: device, nets in the kit's pin order, where its size lives under levelshift
EXPECTED = {
    # track, input at VDDD and output TRACK of the same sense
    "minv_n_track": ("sg13_hv_nmos", ["track_n", "TRACK_IN", "VSS", "VSS"], ("devices", "inv_n")),
    "minv_p_track": ("sg13_hv_pmos", ["track_n", "TRACK_IN", "VDDD", "VDDD"], ("devices", "inv_p")),
    "min_na_track": ("sg13_hv_nmos", ["track_xn", "TRACK_IN", "VSS", "VSS"], ("devices", "in_n")),
    "min_nb_track": ("sg13_hv_nmos", ["track_xp", "track_n", "VSS", "VSS"], ("devices", "in_n")),
    "mlatch_pa_track": ("sg13_hv_pmos", ["track_xn", "track_xp", "VDDA", "VDDA"], ("devices", "latch_p")),
    "mlatch_pb_track": ("sg13_hv_pmos", ["track_xp", "track_xn", "VDDA", "VDDA"], ("devices", "latch_p")),
    "mlatch_na_track": ("sg13_hv_nmos", ["track_xn", "track_xp", "VSS", "VSS"], ("devices", "latch_n")),
    "mlatch_nb_track": ("sg13_hv_nmos", ["track_xp", "track_xn", "VSS", "VSS"], ("devices", "latch_n")),
    "mout_n_track": ("sg13_hv_nmos", ["TRACK", "track_xn", "VSS", "VSS"], ("devices", "out_n")),
    "mout_p_track": ("sg13_hv_pmos", ["TRACK", "track_xn", "VDDA", "VDDA"], ("devices", "out_p")),
    # outputs of both senses and of the inverse sense only
    "mout_p_comp_en": ("sg13_hv_pmos", ["EN", "comp_en_xn", "VDDA", "VDDA"], ("devices", "out_p")),
    "moutb_n_comp_en": ("sg13_hv_nmos", ["ENN", "comp_en_xp", "VSS", "VSS"], ("devices", "out_n")),
    "moutb_p_az": ("sg13_hv_pmos", ["AZN", "az_xp", "VDDA", "VDDA"], ("devices", "out_p")),
    "moutb_n_msb_hold": ("sg13_hv_nmos", ["MSBINITN", "msb_hold_xp", "VSS", "VSS"], ("devices", "out_n")),
    "mout_n_lsb_reset": ("sg13_hv_nmos", ["LSBINIT", "lsb_reset_xn", "VSS", "VSS"], ("devices", "out_n")),
    "min_na_plate0": ("sg13_hv_nmos", ["plate0_xn", "PLATE0_IN", "VSS", "VSS"], ("devices", "in_n")),
    "mout_p_plate0": ("sg13_hv_pmos", ["PLATE0", "plate0_xn", "VDDA", "VDDA"], ("devices", "out_p")),
    # preset: comp_en starts off (EN low), msb_hold starts holding (MSBINITN low), lsb_reset starts resetting
    # (LSBINIT high)
    "cpreset_high_comp_en": ("cap_cmim", ["comp_en_xn", "VDDA"], ("capacitors", "preset")),
    "cpreset_low_comp_en": ("cap_cmim", ["comp_en_xp", "VSS"], ("capacitors", "preset")),
    "cpreset_high_msb_hold": ("cap_cmim", ["msb_hold_xp", "VDDA"], ("capacitors", "preset")),
    "cpreset_low_msb_hold": ("cap_cmim", ["msb_hold_xn", "VSS"], ("capacitors", "preset")),
    "cpreset_high_lsb_reset": ("cap_cmim", ["lsb_reset_xp", "VDDA"], ("capacitors", "preset")),
    "cpreset_low_lsb_reset": ("cap_cmim", ["lsb_reset_xn", "VSS"], ("capacitors", "preset")),
}
# lines with one output only
ABSENT = ["moutb_n_track", "moutb_p_track", "mout_n_az", "mout_p_az", "mout_n_msb_hold", "moutb_n_lsb_reset",
          "moutb_p_plate0", "cpreset_high_az", "cpreset_high_track", "cpreset_low_plate9"]


def generate(sizing_path, out_path):
    return netlist.generate(sizing_path, out_path, "levelshift")


def scaled():
    sizing = json.loads(SIZING.read_text())
    for size in sizing["levelshift"]["devices"].values():
        size.update(w=round(size["w"] * 1.5, 3), l=round(size["l"] + 0.05, 3), ng=size["ng"] + 1)
    sizing["levelshift"]["capacitors"]["preset"].update(w=3.5, l=2.5)
    return sizing


@pytest.fixture(scope="module", params=["committed", "scaled"])
def generated(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"levelshift_{request.param}")
    if request.param == "committed":
        sizing_path = SIZING
    else:
        sizing_path = folder / "scaled.json"
        sizing_path.write_text(json.dumps(scaled()))
    out = folder / "levelshift.spice"
    result = generate(sizing_path, out)
    assert result.returncode == 0, result.stderr
    return json.loads(sizing_path.read_text()), out.read_text()


def test_header(generated):
    _, text = generated
    first = text.splitlines()[0]
    assert first.startswith("*") and "gigcap/generators/levelshift.py" in first and "do not edit" in first


def test_ports(generated):
    _, text = generated
    subckts, _ = parse(text)
    assert subckts == [["levelshift"] + PORTS]


def test_device_count_and_kinds(generated):
    _, text = generated
    _, instances = parse(text)
    models = Counter(model for model, _, _ in instances.values())
    assert sum(models.values()) == TRANSISTORS + CAPACITORS
    assert models["cap_cmim"] == CAPACITORS
    assert set(models) == {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
    assert not set(ABSENT) & set(instances)


def test_nets_and_sizes(generated):
    sizing, text = generated
    _, instances = parse(text)
    for name, (device, nets, (group, key)) in EXPECTED.items():
        model, nodes, params = instances[name]
        assert (model, nodes) == (device, nets), name
        size = sizing["levelshift"][group][key]
        if device == "cap_cmim":
            assert set(params) == {"w", "l"}, name
        else:
            assert set(params) == {"w", "l", "ng"}, name
            assert params["ng"] == str(size["ng"]), name
        assert math.isclose(microns(params["w"]), size["w"]), name
        assert math.isclose(microns(params["l"]), size["l"]), name


def test_only_the_vddd_inverter_sits_on_vddd(generated):
    _, text = generated
    _, instances = parse(text)
    on_vddd = {name for name, (_, nodes, _) in instances.items() if "VDDD" in nodes}
    assert on_vddd == {name for name in instances if name.startswith("minv_p_")}
    assert len(on_vddd) == 15


def test_no_multiplier(generated):
    _, text = generated
    subckts, instances = parse(text)
    assert len(subckts) == 1
    assert not any("m" in params for _, _, params in instances.values())


@pytest.mark.parametrize("change, expected", [
    (lambda s: s["levelshift"]["capacitors"].pop("preset"), "levelshift.capacitors.preset is missing"),
    (lambda s: s["levelshift"]["capacitors"]["preset"].update(w=1.13), "at least 1.14 um"),
    (lambda s: s["levelshift"]["devices"]["latch_n"].update(l=0.44), "below the sg13_hv minimum of 0.45 um"),
    (lambda s: s["levelshift"]["devices"]["latch_p"].update(kind="nmos"), "expected 'pmos'"),
    (lambda s: s["levelshift"]["devices"]["in_n"].pop("ng"), "levelshift.devices.in_n has no ng"),
    (lambda s: s.pop("levelshift"), "levelshift is missing"),
], ids=["no_preset", "narrow_preset", "short_l", "wrong_kind", "no_ng", "no_section"])
def test_bad_sizing_leaves_no_netlist(tmp_path, change, expected):
    path = edited(tmp_path, change)
    out = tmp_path / "levelshift.spice"
    out.write_text("* stale\n")
    result = generate(path, out)
    assert result.returncode != 0
    assert str(path) in result.stderr and expected in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()
