import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "gigcap" / "layout" / "switches.py"
CASE = ROOT / "tests" / "cases" / "switches.spice"
WORKERS = 2

PLATES = ["P9", "P8", "P7", "P6", "P5", "P4", "P3", "P2", "P1", "P0", "PT"]
INPUTS = ["VIN", "TRACK"] + [f"PLATE{index}" for index in range(9, -1, -1)]

# the labels of a drawn cell, one line each: layer, text, x, y
LABELS = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
print(f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            print(f"label {info.layer}/{info.datatype} {shape.dtext.string} {shape.dtext.x:.3f} {shape.dtext.y:.3f}")
"""


def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH, so the layout script cannot run"
    return path


def environment():
    variables = dict(os.environ)
    if "KLAYOUT_PATH" not in variables and "PDK_ROOT" in variables:
        variables["KLAYOUT_PATH"] = os.path.join(variables["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    return variables


def draw(netlist, gds, script=SCRIPT):
    command = [klayout(), "-zz", "-r", str(script)]
    if netlist is not None:
        command += ["-rd", f"netlist={netlist}", "-rd", f"out={gds}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment())
    return {"code": result.returncode, "output": result.stdout + result.stderr, "gds": gds}


def edit(text, instance, old, new):
    pattern = re.compile(rf"^{instance} .*$", re.MULTILINE)
    line = pattern.search(text).group(0)
    assert old in line, (instance, old, line)
    return text.replace(line, line.replace(old, new, 1))


def without(text, instance):
    return re.sub(rf"^{instance} .*\n", "", text, flags=re.MULTILINE)


# variant: edit of the case netlist and a text that the refusal must show
REFUSED = {
    "device_missing": (lambda text: without(text, "xmpull_up5"), "the netlist lacks mpull_up5"),
    "capacitor_missing": (lambda text: without(text, "xcdown3"), "the netlist lacks cdown3"),
    "pmos_given_as_nmos": (lambda text: edit(text, "xmpull_up5", "sg13_hv_pmos", "sg13_hv_nmos"),
                           "mpull_up5 is nmos, the switches layout places it among the pmos"),
    "nmos_given_as_pmos": (lambda text: edit(text, "xmpull_down5", "sg13_hv_nmos", "sg13_hv_pmos"),
                           "mpull_down5 is pmos, the switches layout places it among the nmos"),
    "capacitor_given_as_transistor": (lambda text: edit(text, "xcgate", "gate VSS cap_cmim",
                                                        "gate VSS VSS VSS sg13_hv_nmos"),
                                      "cgate is a transistor, the switches layout places a cap_cmim there"),
    "transistor_given_as_capacitor": (lambda text: edit(text, "xmswitch_n8", "P8 gate VIN VSS sg13_hv_nmos",
                                                        "P8 VIN cap_cmim"),
                                      "mswitch_n8 is a cap_cmim, the switches layout places a transistor there"),
    "resistor": (lambda text: edit(text, "xcdown0", "cap_cmim", "rppd"), "xcdown0 is a rppd"),
    "unplaced_device": (lambda text: text.replace(".ends", "xmspare_n spare gate VSS VSS sg13_hv_nmos w=1u l=0.45u "
                                                           "ng=1\n.ends"),
                        "mspare_n has no place in the switches layout"),
    "length_0.43": (lambda text: edit(text, "xmup_na9", "l=0.45u", "l=0.43u"), "mup_na9 l=0.43 um is under the 0.44"),
    "length_missing": (lambda text: edit(text, "xmup_na9", " l=0.45u", ""), "xmup_na9 has no w and l in um"),
    "width_garbled": (lambda text: edit(text, "xmup_na9", "w=0.5u", "w=0.5x"), "xmup_na9 has no w and l in um"),
    "bulk_missing": (lambda text: edit(text, "xmup_nb9", "VSS VSS sg13", "VSS sg13"),
                     "xmup_nb9 has 3 nodes, a sg13_hv_nmos takes 4"),
    "multiplier": (lambda text: edit(text, "xmup_nb9", "ng=1", "ng=1 m=2"), "xmup_nb9 has m=2"),
    "nmos_bulk_on_vdda": (lambda text: edit(text, "xmpull_down5", "VSS VSS sg13", "VSS VDDA sg13"),
                          "mpull_down5 has its bulk off VSS"),
    "pmos_bulk_on_vss": (lambda text: edit(text, "xmpull_up5", "VDDA VDDA sg13", "VDDA VSS sg13"),
                         "have bulks VDDA, VSS"),
    "device_twice": (lambda text: text.replace(".ends", "xmup_nb9 up_stack9 enable VSS VSS sg13_hv_nmos w=0.5u "
                                                        "l=0.45u ng=1\n.ends"),
                     "xmup_nb9 appears twice"),
    "empty": (lambda text: "", "the netlist lacks mtrack_p"),
}


@pytest.fixture(scope="session")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches_layouts")
    text = CASE.read_text()
    runs = {"case": (CASE, folder / "case.gds")}
    accepted = {"length_0.44": edit(text, "xmup_na9", "l=0.45u", "l=0.44u")}
    for name, variant in [*((name, change(text)) for name, (change, _) in REFUSED.items()), *accepted.items()]:
        netlist = folder / f"{name}.spice"
        netlist.write_text(variant)
        runs[name] = (netlist, folder / f"{name}.gds")
    runs["absent"] = (folder / "absent.spice", folder / "absent.gds")
    runs["no_arguments"] = (None, None)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(draw, *arguments) for name, arguments in runs.items()}
    return {name: future.result() for name, future in futures.items()}


def read_labels(gds):
    script = gds.parent / "labels.py"
    script.write_text(LABELS)
    result = subprocess.run([klayout(), "-zz", "-r", str(script), "-rd", f"gds={gds}"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {"labels": {}}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "box":
            found["box"] = tuple(float(word) for word in words[1:])
        elif words[0] == "label":
            found["labels"][words[2]] = (words[1], float(words[3]), float(words[4]))
    return found


@pytest.fixture(scope="session")
def labels(results):
    return read_labels(results["case"]["gds"])


def test_case_netlist_is_drawn(results):
    result = results["case"]
    assert result["code"] == 0, result["output"]
    assert re.search(r"switches: [\d.]+ x [\d.]+ um", result["output"]), result["output"]
    assert result["gds"].stat().st_size > 0


@pytest.mark.parametrize("name", list(REFUSED))
def test_netlist_is_refused(results, name):
    result = results[name]
    assert result["code"] != 0, result["output"]
    assert REFUSED[name][1] in result["output"], result["output"]
    assert not result["gds"].exists()


def test_length_at_the_limit_is_drawn(results):
    result = results["length_0.44"]
    assert result["code"] == 0, result["output"]


def test_absent_netlist_is_refused(results):
    result = results["absent"]
    assert result["code"] != 0
    assert "absent.spice" in result["output"]
    assert not result["gds"].exists()


def test_no_arguments_gives_usage(results):
    result = results["no_arguments"]
    assert result["code"] != 0
    assert "usage: klayout -zz -r gigcap/layout/switches.py" in result["output"]


def test_plate_pins_on_the_top_edge_in_bit_order(labels):
    _, _, _, top = labels["box"]
    placed = [labels["labels"][name] for name in PLATES]
    assert all(layer == "50/25" and y == pytest.approx(top - 0.1, abs=0, rel=1e-9) for layer, _, y in placed)
    xs = [x for _, x, _ in placed]
    assert xs == sorted(xs)


def test_inputs_on_the_bottom_edge(labels):
    _, bottom, _, _ = labels["box"]
    for name in INPUTS:
        layer, _, y = labels["labels"][name]
        assert layer == "50/25" and y == pytest.approx(bottom + 0.1, abs=0, rel=1e-9), name


def test_supplies_on_their_straps(labels):
    assert labels["labels"]["VDDA"][0] == "10/25"
    assert labels["labels"]["VSS"][0] == "10/25"
    assert labels["labels"]["VDDA"][2] > labels["labels"]["VSS"][2]
    assert set(labels["labels"]) == set(PLATES) | set(INPUTS) | {"VDDA", "VSS"}
