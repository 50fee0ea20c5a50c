import itertools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from gigcap.layout import route
from gigcap.layout.route import HORIZONTAL, VERTICAL, Grid, RouteError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "gigcap" / "layout" / "sar10.py"
BUILT = ROOT / "build" / "gds" / "sar10.gds"
NETLIST = ROOT / "build" / "netlists" / "sar10.spice"

PORTS = {"amp": ["IN", "OUT", "VDD", "VSS"], "load": ["A", "VSS"]}
TOP = """* toy top
.subckt top X Y VDD VSS
xamp X mid VDD VSS amp
xload mid VSS load
+
.ends top
"""


def test_top_netlist_gives_instances_and_nets():
    top = route.read_top(TOP, "top", PORTS)
    assert top.ports == ["X", "Y", "VDD", "VSS"]
    assert [(instance.name, instance.cell) for instance in top.instances] == [("xamp", "amp"), ("xload", "load")]
    assert top.nets()["mid"] == [("xamp", "OUT"), ("xload", "A")]
    assert top.instance("load").nets == {"A": "mid", "VSS": "VSS"}


@pytest.mark.parametrize("text, message", [
    (TOP.replace("xload mid VSS load", "xload mid load"), "has 1 nodes"),
    (TOP.replace("xload mid VSS load", "xload mid VSS buffer"), "does not place"),
    (TOP.replace("xload mid VSS load", "xload mid VSS load m=2"), "carries parameters"),
    (TOP.replace("xload mid VSS load", "rload mid VSS 1k"), "not a subcircuit instance"),
    (TOP.replace("xload mid VSS load", "xamp mid VSS load"), "appears twice"),
    (TOP.replace(".subckt top", ".subckt other"), "no .subckt top"),
    ("", "no .subckt top"),
])
def test_garbled_top_netlist_fails(text, message):
    with pytest.raises(RouteError, match=message):
        route.read_top(text, "top", PORTS)


def test_a_cell_placed_twice_or_never_fails():
    text = TOP.replace("xload mid VSS load", "xamp2 mid Y VDD VSS amp")
    top = route.read_top(text, "top", PORTS)
    with pytest.raises(RouteError, match="2 instances of amp"):
        top.instance("amp")
    with pytest.raises(RouteError, match="0 instances of load"):
        top.instance("load")


def test_pin_table_takes_nets_from_the_netlist_and_skips_supplies():
    top = route.read_top(TOP, "top", PORTS)
    placed = {"xamp": {"IN": (HORIZONTAL, 0.0, 1.0, "left"), "OUT": (HORIZONTAL, 5.0, 1.0, "right")},
              "xload": {"A": (VERTICAL, 8.0, 4.0, "up")}}
    pins = route.pin_table(top, placed)
    assert [(pin.net, pin.owner, pin.escape) for pin in pins] == [
        ("X", "xamp.IN", "left"), ("mid", "xamp.OUT", "right"), ("mid", "xload.A", "up")]


def test_pin_table_fails_on_a_port_without_a_pin():
    top = route.read_top(TOP, "top", PORTS)
    placed = {"xamp": {"IN": (HORIZONTAL, 0.0, 1.0, "left")}, "xload": {"A": (VERTICAL, 8.0, 4.0, "up")}}
    with pytest.raises(RouteError, match="amp has no pin OUT"):
        route.pin_table(top, placed)
    placed["xamp"]["OUT"] = (HORIZONTAL, 5.0, 1.0, "right")
    with pytest.raises(RouteError, match="xload .load. has no pins"):
        route.pin_table(top, {"xamp": placed["xamp"]})


@pytest.mark.parametrize("x, y, side", [(0.1, 5, "left"), (9.9, 5, "right"), (5, 0.2, "down"), (5, 19.7, "up")])
def test_edge_of_a_point(x, y, side):
    assert route.edge_of((0, 0, 10, 20), x, y) == side


def test_grid_lines_keep_pin_lines_and_their_gap():
    lines = route.grid_lines([1.03, 2.0, 2.5], 0.0, 5.0, 0.8)
    assert {1.03, 2.0, 2.5} <= set(lines)
    assert all(second - first >= route.LINE_GAP - 1e-9 for first, second in zip(lines, lines[1:]))
    assert lines[0] == 0.0 and lines[-1] >= 4.0


def test_grid_lines_refuse_pin_lines_too_close():
    with pytest.raises(RouteError, match="closer than"):
        route.grid_lines([1.0, 1.47], 0.0, 5.0, 0.8)


def test_wire_box_by_hand():
    assert route.wire_box(HORIZONTAL, 0.0, 0.0, 1.0, 0.0) == pytest.approx((-0.145, -0.1, 1.145, 0.1))
    assert route.wire_box(VERTICAL, 2.0, 3.0, 2.0, 1.0) == pytest.approx((1.9, 0.855, 2.1, 3.145))


def toy_grid(count=13, pitch=0.6):
    values = [round(index * pitch, 3) for index in range(count)]
    return Grid(list(values), list(values))


def spacing(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def metal(grid, routed):
    boxes = []
    for net, paths in routed.items():
        for path in paths:
            wires, _ = route.segments(grid, path)
            boxes += [(net, layer, route.wire_box(layer, *ends)) for layer, *ends in wires]
    return boxes


def test_crossing_nets_route_on_both_layers_and_keep_the_metal_space():
    grid = toy_grid()
    nets = {"across": [grid.node(HORIZONTAL, 0, 6), grid.node(HORIZONTAL, 12, 6)],
            "up": [grid.node(VERTICAL, 6, 0), grid.node(VERTICAL, 6, 12)],
            "corner": [grid.node(HORIZONTAL, 0, 1), grid.node(VERTICAL, 11, 12)]}
    routed = route.route(grid, nets)
    assert sorted(routed) == ["across", "corner", "up"]
    boxes = metal(grid, routed)
    for (net, layer, box), (other, other_layer, other_box) in itertools.combinations(boxes, 2):
        if net != other and layer == other_layer:
            assert spacing(box, other_box) >= 0.21 - 1e-9, (net, other, box, other_box)


def test_wire_ends_on_close_lines_keep_the_metal_space():
    # lines 0.48 um apart: two wire ends there would stand 0.19 um apart
    grid = Grid([0.0, 0.48, 0.96, 1.44, 1.92], [0.0, 0.6, 1.2])
    grid.claim(grid.node(HORIZONTAL, 2, 1), 0)
    assert not grid.free(grid.node(HORIZONTAL, 1, 1), 1)
    assert not grid.free(grid.node(HORIZONTAL, 3, 1), 1)
    assert grid.free(grid.node(VERTICAL, 1, 1), 1)
    assert grid.free(grid.node(HORIZONTAL, 2, 0), 1)


def test_a_walled_net_fails():
    grid = toy_grid()
    grid.block((3.5, -1.0, 3.7, 10.0))
    nets = {"walled": [grid.node(HORIZONTAL, 0, 3), grid.node(HORIZONTAL, 12, 3)]}
    with pytest.raises(RouteError, match="net walled: no path"):
        route.route(grid, nets)


@pytest.mark.parametrize("order", [(0, 6, 12), (12, 0, 6), (6, 12, 0)])
def test_a_net_joins_its_nearest_pin_first(order):
    grid = toy_grid()
    nets = {"line": [grid.node(HORIZONTAL, index, 4) for index in order]}
    routed = route.route(grid, nets)
    length = sum(len(path) - 1 for path in routed["line"])
    assert len(routed["line"]) == 2
    assert length == 12


def test_segments_of_a_path_by_hand():
    grid = toy_grid()
    path = [grid.node(HORIZONTAL, 0, 2), grid.node(HORIZONTAL, 1, 2), grid.node(VERTICAL, 1, 2),
            grid.node(VERTICAL, 1, 3), grid.node(VERTICAL, 1, 4)]
    wires, vias = route.segments(grid, path)
    assert wires == [(HORIZONTAL, 0.0, 1.2, 0.6, 1.2), (VERTICAL, 0.6, 1.2, 0.6, 2.4)]
    assert vias == [(0.6, 1.2)]


def test_nudge_finds_the_least_shift_either_way():
    assert route.nudge([10.0], [5.0], -3.0, 3.0) == 0.0
    assert route.nudge([10.0], [10.2], -3.0, 3.0) == pytest.approx(0.4)
    assert route.nudge([10.0], [9.8], -3.0, 3.0) == pytest.approx(-0.4)
    assert route.nudge([10.0], [10.2], 0.0, 3.0) == pytest.approx(0.4)
    assert route.nudge([10.0], [9.8], 0.0, 3.0) == pytest.approx(0.8)


def test_nudge_fails_where_no_shift_fits():
    with pytest.raises(RouteError, match="no shift"):
        route.nudge([10.0, 10.5, 11.0], [10.5], 0.0, 0.3)


# layout script on the built cells; CI runs these after make sarlogic layouts with GIGCAP_LAYOUT=1

LABELS = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
print("top", top.name)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    drawn = layout.find_layer(info.layer, 0)
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            on = drawn is not None and any(item.box.contains(point) for item in top.shapes(drawn).each()
                                           if item.is_box())
            print("label", info.layer, info.datatype, shape.text_string, int(on))
"""
METAL_NUMBERS = {8, 10, 30, 50, 67, 126, 134}


def built(path):
    if not path.exists():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{path} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{path} is not built (make sarlogic layouts; GIGCAP_LAYOUT=1 makes its absence a failure)")
    return path


def klayout(args):
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH"
    variables = dict(os.environ)
    if "KLAYOUT_PATH" not in variables and "PDK_ROOT" in variables:
        variables["KLAYOUT_PATH"] = os.path.join(variables["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    return subprocess.run([path, "-zz", *args], capture_output=True, text=True, cwd=ROOT, env=variables)


def test_built_layout_labels_every_top_port(tmp_path):
    gds = built(BUILT)
    text = built(NETLIST).read_text()
    ports = next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt sar10 "))
    script = tmp_path / "labels.py"
    script.write_text(LABELS)
    result = klayout(["-r", str(script), "-rd", f"gds={gds}"])
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines()]
    assert ["top", "sar10"] in lines
    labels = {}
    for words in lines:
        if words[0] == "label" and int(words[2]) == 25 and int(words[1]) in METAL_NUMBERS:
            labels.setdefault(words[3], []).append(words[4] == "1")
    missing = [port for port in ports if port not in labels]
    assert not missing, f"top ports without a label on datatype 25 of a metal: {missing}"
    loose = [port for port in ports if not all(labels[port])]
    assert not loose, f"labels that lie on no box of their metal in the top cell: {loose}"


def test_layout_refuses_an_msb_node_that_leaves_the_comparator(tmp_path):
    netlist = built(NETLIST).read_text()
    built(BUILT)
    edited = netlist.replace("xswitches VIN ", "xswitches msb ", 1)
    assert edited != netlist
    case = tmp_path / "sar10.spice"
    case.write_text(edited)
    result = klayout(["-r", str(SCRIPT), "-rd", f"netlist={case}", "-rd", f"out={tmp_path / 'sar10.gds'}"])
    assert result.returncode != 0
    assert "the MSB node must join exactly" in result.stdout + result.stderr
