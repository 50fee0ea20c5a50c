import os
import sys

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from gigcap.generators.sarlogic import read_verilog  # noqa: E402
from gigcap.layout import route  # noqa: E402
from gigcap.views import abstract  # noqa: E402

LABEL_DATATYPE = 25
CELL_NETLISTS = {
    "comparator": "build/netlists/comparator.spice",
    "cdac": "build/netlists/cdac.spice",
    "switches": "build/netlists/switches.spice",
    "levelshift": "build/netlists/levelshift.spice",
    "sarlogic": "build/netlists/sarlogic.spice",
}
LOGIC_VERILOG = "build/sarlogic/synth.v"
# metal closer than this is covered by one obstruction, which keeps the abstract short
CLOSING = 6.0
# obstructions keep this far from a pin, so that a router can reach it
PIN_CLEARANCE = 0.5


def port_table(netlist_path, name):
    ports_of = {}
    for cell, path in CELL_NETLISTS.items():
        with open(os.path.join(ROOT, path)) as handle:
            ports_of[cell] = route.subckt_ports(handle.read(), cell)
    with open(netlist_path) as handle:
        top = route.read_top(handle.read(), name, ports_of)
    nets = {}
    for instance in top.instances:
        for port, net in instance.nets.items():
            nets.setdefault(net, []).append((instance.cell, port))
    logic_ports, _ = read_verilog(os.path.join(ROOT, LOGIC_VERILOG))
    outputs = {("sarlogic", port) for port, direction in logic_ports if direction == "output"}
    return top.ports, abstract.directions(top.ports, nets, outputs)


def main(gds, netlist_path, out):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu
    extent = top.dbbox()
    if abs(extent.left) > 1e-6 or abs(extent.bottom) > 1e-6:
        raise RuntimeError(f"{gds}: the lower left corner is at ({extent.left}, {extent.bottom}), not at the origin")

    ports, table = port_table(netlist_path, top.name)
    by_number = {number: name for name, number in abstract.GDS_LAYERS.items()}

    # pins: the top cell's own shape under each port label
    pins = []
    pin_region = {name: db.Region() for name in abstract.METALS}
    for port in ports:
        rects = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != LABEL_DATATYPE or info.layer not in by_number:
                continue
            metal = by_number[info.layer]
            drawn = layout.find_layer(info.layer, 0)
            for shape in top.shapes(index).each():
                if not shape.is_text() or shape.text_string != port:
                    continue
                point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                shapes = top.shapes(drawn).each() if drawn is not None else []
                under = [item.box for item in shapes if item.is_box() and item.box.contains(point)]
                if not under:
                    raise RuntimeError(f"label {port} on {metal} lies on no box of {metal} in the top cell")
                box = min(under, key=lambda item: item.area())
                rects.append((metal, (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))
                pin_region[metal].insert(box)
        if not rects:
            raise RuntimeError(f"port {port} has no label in the top cell of {gds}")
        direction, use = table[port]
        pins.append(abstract.Pin(port, direction, use, rects))

    # obstructions: every other metal, closed over small gaps
    closing = round(CLOSING / 2 / dbu)
    clearance = round(PIN_CLEARANCE / dbu)
    obstructions = {}
    for metal in abstract.METALS:
        drawn = layout.find_layer(abstract.GDS_LAYERS[metal], 0)
        if drawn is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(drawn)).merged()
        if metal_region.is_empty():
            continue
        # a placed cell is covered whole, so that its inner wiring does not show in the abstract
        closed = metal_region.sized(closing).sized(-closing)
        for instance in top.each_inst():
            if not instance.cell.bbox_per_layer(drawn).empty():
                closed.insert(instance.bbox())
        covered = (closed - pin_region[metal].sized(clearance)) + (metal_region - pin_region[metal])
        boxes = []
        for piece in covered.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if not piece.is_box():
                raise RuntimeError(f"{metal} holds a shape that is no rectangle after decomposition")
            box = piece.bbox()
            boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        obstructions[metal] = boxes

    text = abstract.lef(top.name, (extent.width(), extent.height()), pins, obstructions,
                        f"gigcap/views/lef.py from {os.path.relpath(gds, ROOT)}")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    count = sum(len(boxes) for boxes in obstructions.values())
    print(f"{top.name}: {extent.width():.2f} x {extent.height():.2f} um, {len(pins)} pins, {count} obstruction "
          f"rectangles, written to {out}")


def run(names):
    gds, netlist_path, out = names.get("gds"), names.get("netlist"), names.get("out")
    if not gds or not netlist_path or not out:
        raise RuntimeError("usage: klayout -zz -r gigcap/views/lef.py -rd gds=FILE.gds -rd netlist=FILE.spice "
                           "-rd out=FILE.lef")
    main(gds, netlist_path, out)


run(globals())
