import json
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
SIZING = ROOT / "design" / "sar10.sizing.json"

PORTS = ["MSB", "LSB", "P9", "P8", "P7", "P6", "P5", "P4", "P3", "P2", "P1", "P0", "PT", "MSBINITN", "LSBINIT",
         "VDDA", "VSS"]
UNITS = {"P9": 16, "P8": 8, "P7": 4, "P6": 2, "P5": 1, "P4": 16, "P3": 8, "P2": 4, "P1": 2, "P0": 1, "PT": 1}


def generate(sizing_path, out_path):
    if not HDL21_PYTHON.exists():
        pytest.fail(f"{HDL21_PYTHON} is missing, run make setup")
    return subprocess.run([str(HDL21_PYTHON), "-m", "gigcap.generators.cdac", "--sizing", str(sizing_path),
                           "--out", str(out_path)], cwd=ROOT, capture_output=True, text=True)


def cards(text):
    ports, instances = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        instances[words[0]] = (nodes[-1], nodes[:-1], params)
    return ports, instances


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("cdac") / "cdac.spice"
    done = generate(SIZING, out)
    assert done.returncode == 0, done.stderr
    return cards(out.read_text())


def test_ports(netlist):
    ports, _ = netlist
    assert ports == PORTS


def test_units_of_every_bit_on_their_nodes(netlist):
    sizing = json.loads(SIZING.read_text())
    unit = sizing["cdac"]["unit"]
    _, instances = netlist
    plates = Counter()
    for name, (model, nodes, params) in instances.items():
        if model == "cap_cmim" and nodes[1] in UNITS:
            plates[nodes[1]] += 1
            assert nodes[0] == ("MSB" if nodes[1] in ("P9", "P8", "P7", "P6", "P5") else "LSB"), name
            assert (params["w"], params["l"]) == (f"{unit['w']:g}u", f"{unit['l']:g}u")
    assert plates == Counter(UNITS)


def test_bridge_dummies_and_switches(netlist):
    sizing = json.loads(SIZING.read_text())
    bridge, hold, reset = sizing["cdac"]["bridge"], sizing["switches"]["msb_hold"], sizing["switches"]["lsb_reset"]
    _, instances = netlist
    assert instances["xcbridge"] == ("cap_cmim", ["MSB", "LSB"], {"w": f"{bridge['w']:g}u", "l": f"{bridge['l']:g}u"})
    dummies = [nodes for model, nodes, _ in instances.values() if model == "cap_cmim" and nodes == ["VSS", "VSS"]]
    assert len(dummies) == 36 + 1 + 2
    assert instances["xmmsb_init"] == ("sg13_hv_pmos", ["MSB", "MSBINITN", "VDDA", "VDDA"],
                                       {"w": f"{hold['w']:g}u", "l": f"{hold['l']:g}u", "ng": str(hold["ng"])})
    assert instances["xmlsb_init"] == ("sg13_hv_nmos", ["LSB", "LSBINIT", "VSS", "VSS"],
                                       {"w": f"{reset['w']:g}u", "l": f"{reset['l']:g}u", "ng": str(reset["ng"])})
    assert not any("m" in params for _, _, params in instances.values())


@pytest.mark.parametrize("edit, message", [
    (lambda sizing: sizing["cdac"].pop("bridge"), "cdac.bridge is missing"),
    (lambda sizing: sizing["cdac"]["unit"].update(w="wide"), "is not a number"),
    (lambda sizing: sizing["cdac"]["unit"].update(w=0.5), "at least 1.14"),
    (lambda sizing: sizing["switches"]["msb_hold"].update(kind="nmos"), "expected 'pmos'"),
    (lambda sizing: sizing["switches"]["lsb_reset"].update(l=0.3), "below the sg13_hv minimum"),
    (lambda sizing: sizing.update(kit="nokit"), "only 'ihp-sg13g2'"),
])
def test_missing_or_garbled_sizing_fails(tmp_path, edit, message):
    sizing = json.loads(SIZING.read_text())
    edit(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    out = tmp_path / "cdac.spice"
    out.write_text("stale")
    done = generate(path, out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_unreadable_sizing_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{ not json")
    done = generate(path, tmp_path / "cdac.spice")
    assert done.returncode != 0 and "not valid JSON" in done.stderr
