import json
import math
import subprocess
from pathlib import Path

import pytest

from gigcap.sizing_file import SizingError, load

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
SIZING = ROOT / "design" / "sar10.sizing.json"

PORTS = ["IN", "OUT", "AZN", "EN", "ENN", "VDDA", "VDDD", "VSS"]

# instance: device, nets in the kit's pin order
EXPECTED = {
    "mp1": ("sg13_hv_pmos", ["out1", "IN", "sp1", "VDDA"]),
    "mn1": ("sg13_hv_nmos", ["out1", "IN", "sn1", "VSS"]),
    "mph1": ("sg13_hv_pmos", ["sp1", "ENN", "VDDA", "VDDA"]),
    "mnf1": ("sg13_hv_nmos", ["sn1", "EN", "VSS", "VSS"]),
    "mpz1": ("sg13_hv_pmos", ["out1", "AZN", "IN", "VDDA"]),
    "mnc1": ("sg13_hv_nmos", ["out1", "ENN", "VSS", "VSS"]),
    "cc": ("cap_cmim", ["in2", "out1"]),
    "mp2": ("sg13_hv_pmos", ["out2", "in2", "sp2", "VDDA"]),
    "mn2": ("sg13_hv_nmos", ["out2", "in2", "sn2", "VSS"]),
    "mph2": ("sg13_hv_pmos", ["sp2", "ENN", "VDDA", "VDDA"]),
    "mnf2": ("sg13_hv_nmos", ["sn2", "EN", "VSS", "VSS"]),
    "mpz2": ("sg13_hv_pmos", ["out2", "AZN", "in2", "VDDA"]),
    "mnc2": ("sg13_hv_nmos", ["out2", "ENN", "VSS", "VSS"]),
    "mni2": ("sg13_hv_nmos", ["in2", "ENN", "VSS", "VSS"]),
    "mp3": ("sg13_hv_pmos", ["OUT", "out2", "VDDD", "VDDD"]),
    "mn3": ("sg13_hv_nmos", ["OUT", "out2", "VSS", "VSS"]),
}


def generate(sizing_path, out_path, cell="comparator"):
    if not HDL21_PYTHON.exists():
        pytest.fail(f"{HDL21_PYTHON} is missing, run make setup")
    return subprocess.run(
        [str(HDL21_PYTHON), "-m", f"gigcap.generators.{cell}", "--sizing", str(sizing_path), "--out", str(out_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def parse(text):
    subckts, instances = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckts.append(words[1:])
        elif words[0].lower() == ".ends":
            continue
        else:
            assert words[0].lower().startswith("x"), f"unexpected card: {line}"
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            instances[words[0][1:]] = (nodes[-1], nodes[:-1], params)
    return subckts, instances


def microns(text):
    assert text.endswith("u"), f"{text} has no u suffix"
    return float(text[:-1])


def scaled(tmp_path):
    sizing = json.loads(SIZING.read_text())
    for size in sizing["comparator"]["devices"].values():
        size.update(w=round(size["w"] * 1.5, 3), l=round(size["l"] + 0.05, 3), ng=size["ng"] + 1)
    sizing["comparator"]["capacitors"]["cc"].update(w=12.5, l=9.0)
    path = tmp_path / "scaled.json"
    path.write_text(json.dumps(sizing))
    return path


@pytest.fixture(params=["committed", "scaled"])
def generated(request, tmp_path):
    sizing_path = SIZING if request.param == "committed" else scaled(tmp_path)
    out = tmp_path / "comparator.spice"
    result = generate(sizing_path, out)
    assert result.returncode == 0, result.stderr
    return json.loads(sizing_path.read_text()), out.read_text()


def test_header(generated):
    _, text = generated
    first = text.splitlines()[0]
    assert first.startswith("*") and "gigcap/generators/comparator.py" in first and "do not edit" in first


def test_ports(generated):
    _, text = generated
    subckts, _ = parse(text)
    assert subckts == [["comparator"] + PORTS]


def test_devices_nets_and_sizes(generated):
    sizing, text = generated
    _, instances = parse(text)
    assert sorted(instances) == sorted(EXPECTED)

    for name, (device, nets) in EXPECTED.items():
        model, nodes, params = instances[name]
        assert (model, nodes) == (device, nets), name
        if device == "cap_cmim":
            size = sizing["comparator"]["capacitors"][name]
            assert set(params) == {"w", "l"}, name
        else:
            size = sizing["comparator"]["devices"][name]
            assert set(params) == {"w", "l", "ng"}, name
            assert params["ng"] == str(size["ng"]), name
        assert math.isclose(microns(params["w"]), size["w"]), name
        assert math.isclose(microns(params["l"]), size["l"]), name


def test_no_multiplier_on_own_subcircuits(generated):
    _, text = generated
    subckts, instances = parse(text)
    own = {subckt[0] for subckt in subckts}
    for name, (model, _, params) in instances.items():
        if model in own:
            assert "m" not in params, name
    assert not any("m" in params for _, _, params in instances.values())


def edited(tmp_path, change):
    sizing = json.loads(SIZING.read_text())
    change(sizing)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(sizing))
    return path


def drop_mpz2(sizing):
    del sizing["comparator"]["devices"]["mpz2"]


def short_mn1(sizing):
    sizing["comparator"]["devices"]["mn1"]["l"] = 0.4


def other_kit(sizing):
    sizing["kit"] = "nokit"


@pytest.mark.parametrize("case, expected", [
    ("missing", "cannot read"),
    ("garbled", "not valid JSON"),
    ("no_device", "mpz2"),
    ("short_l", "below the sg13_hv minimum of 0.45 um"),
    ("nokit", "nokit"),
])
def test_bad_sizing_file(tmp_path, case, expected):
    if case == "missing":
        path = tmp_path / "absent.json"
    elif case == "garbled":
        path = tmp_path / "garbled.json"
        path.write_text(SIZING.read_text()[:200])
    else:
        change = {"no_device": drop_mpz2, "short_l": short_mn1, "nokit": other_kit}[case]
        path = edited(tmp_path, change)

    out = tmp_path / "netlists" / "comparator.spice"
    result = generate(path, out)
    assert result.returncode != 0
    assert str(path) in result.stderr and expected in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_stale_netlist_removed(tmp_path):
    out = tmp_path / "comparator.spice"
    out.write_text("* stale\n")
    result = generate(edited(tmp_path, other_kit), out)
    assert result.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("change, expected", [
    (lambda s: s["comparator"]["devices"]["mp1"].update(kind="nmos"), "kind"),
    (lambda s: s["comparator"]["devices"]["mp1"].pop("w"), "has no w"),
    (lambda s: s["comparator"]["devices"]["mp1"].update(w="2u"), "not a number"),
    (lambda s: s["comparator"]["devices"]["mp1"].update(w=True), "not a number"),
    (lambda s: s["comparator"]["devices"]["mp1"].update(w=0), "not positive"),
    (lambda s: s["comparator"]["devices"]["mn3"].update(l=-1.0), "not positive"),
    (lambda s: s["comparator"]["devices"]["mn3"].update(ng=1.5), "not a whole number"),
    (lambda s: s["comparator"]["devices"].update(mx9={"kind": "nmos", "w": 1, "l": 1, "ng": 1}), "mx9"),
    (lambda s: s["comparator"]["capacitors"]["cc"].pop("l"), "has no l"),
    (lambda s: s["comparator"]["capacitors"]["cc"].update(w=1.0), "at least 1.14 um"),
    (lambda s: s["comparator"]["capacitors"]["cc"].update(w=1.13, l=2.0), "at least 1.14 um"),
    (lambda s: s["comparator"]["capacitors"]["cc"].update(w=2.0, l=1.13), "at least 1.14 um"),
    (lambda s: s["comparator"]["capacitors"]["cc"].update(w=1.14, l=1.14), "below the cap_cmim minimum of 1.3 um2"),
    (lambda s: s["comparator"]["capacitors"].clear(), "capacitors.cc"),
    (lambda s: s.pop("comparator"), "comparator"),
])
def test_loader_rejects(tmp_path, change, expected):
    with pytest.raises(SizingError, match=expected) as error:
        load(edited(tmp_path, change))
    assert "edited.json" in str(error.value)


@pytest.mark.parametrize("w, l", [(1.14, 1.15), (1.15, 1.14)])
def test_loader_accepts_cap_cmim_just_inside(tmp_path, w, l):
    sizing = load(edited(tmp_path, lambda s: s["comparator"]["capacitors"]["cc"].update(w=w, l=l)))
    assert sizing["comparator"]["capacitors"]["cc"] == {"w": w, "l": l}


def test_loader_accepts_committed_file():
    assert load(SIZING) == json.loads(SIZING.read_text())
