import os
import sys

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from gigcap.layout import devices, route  # noqa: E402
from gigcap.layout.devices import snap  # noqa: E402
from gigcap.layout.route import HORIZONTAL, VERTICAL  # noqa: E402

TOP = "sar10"
CELLS = {
    "comparator": ("build/gds/comparator.gds", "build/netlists/comparator.spice"),
    "cdac": ("build/gds/cdac.gds", "build/netlists/cdac.spice"),
    "switches": ("build/gds/switches.gds", "build/netlists/switches.spice"),
    "levelshift": ("build/gds/levelshift.gds", "build/netlists/levelshift.spice"),
    "sarlogic": ("build/sarlogic/final.gds", "build/netlists/sarlogic.spice"),
}

# routing channels between the cells, in um
COMPARATOR_GAP = 4.0
CHANNEL_ARRAY = 14.0
CHANNEL_SHIFTED = 12.0
CHANNEL_LOGIC = 16.0
CHANNEL_PORTS = 10.0
CHANNEL_LEFT = 13.5
CHANNEL_RIGHT = 8.0
CLEARANCE = 1.0
PITCH = 0.8
LOGIC_OFFSET = 40.0

# supply trunks on TopMetal1 over the left channel, VDDD outermost; the router keeps off their via stacks
TRUNKS = ("VDDD", "VSS", "VDDA")
TRUNK = 2.0
TRUNK_GAP = 2.0
TRUNK_INSET = 0.5
STACK_KEEPOUT = 1.0
TM2_STRAP = 4.0
TOP_VIA2 = 0.9
TOP_VIA2_PITCH = 1.96
TOP_VIA1 = 0.42
M5_OVER_TOP_VIA1 = 0.1
DETOUR = 1.5

# the MSB node is tapped on the hold switch's drain riser, between the switch ring and the spine
MSB_TAP_ABOVE_RING = 3.0
BUS_RISER_SPACE = 0.8
SHIELD_STRAP_Y = 150.0

PORT_PITCH = 2.4
LABEL_INSET = 0.1


def box_of(dbox):
    return (dbox.left, dbox.bottom, dbox.right, dbox.top)


def read_cell(layout, name, path):
    """A cell and its hierarchy from its own GDS, renamed where a name is taken."""
    source = db.Layout()
    source.read(path)
    tops = source.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path} has {len(tops)} top cells")
    target = layout.create_cell(name)
    target.copy_tree(tops[0])
    labels = []
    for index in source.layer_indexes():
        info = source.get_info(index)
        for shape in tops[0].shapes(index).each():
            if shape.is_text():
                labels.append((info.layer, info.datatype, shape.text_string, shape.dtext.x, shape.dtext.y))
    return target, source, tops[0], labels


def region(source, cell, layer, datatype=0):
    index = source.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


class Placed:
    def __init__(self, canvas, name, cell, source, source_top, labels, trans):
        self.name, self.cell, self.source, self.source_top = name, cell, source, source_top
        self.trans = trans
        self.labels = [(layer, datatype, text, trans * db.DPoint(x, y)) for layer, datatype, text, x, y in labels]
        canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.box = box_of(source_top.dbbox().transformed(trans))

    def shapes(self, layer, datatype=0):
        dbu = self.source.dbu
        merged = region(self.source, self.source_top, layer, datatype)
        return [polygon.bbox().to_dtype(dbu).transformed(self.trans) for polygon in merged.each()]

    def label(self, layer, text):
        found = [point for number, datatype, name, point in self.labels
                 if number == layer and datatype == devices.LABEL_DATATYPE and name == text]
        if not found:
            raise RuntimeError(f"{self.name} has no label {text} on layer {layer}")
        return found[0]

    def pins(self, layer_number, route_layer):
        return labelled_pins(self.labels, self.box, layer_number, route_layer)


def labelled_pins(labels, box, layer_number, route_layer):
    """Labelled ports on one layer, each with its side of the cell."""
    table = {}
    for number, datatype, text, point in labels:
        if number == layer_number and datatype == devices.LABEL_DATATYPE:
            table[text] = (route_layer, snap(point.x), snap(point.y), route.edge_of(box, point.x, point.y))
    return table


def trans_to(cell_box, left=None, right=None, bottom=None, top=None, mirror=False):
    """The translation (and mirror at the y axis) that puts a cell's box at the given edges."""
    x1, y1, x2, y2 = cell_box
    if mirror:
        x1, x2 = -x2, -x1
    dx = left - x1 if left is not None else right - x2
    dy = bottom - y1 if bottom is not None else top - y2
    return db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(dx), snap(dy)))


def vertical_lines(pins):
    return [pin[1] for pin in pins.values() if pin[3] in ("up", "down")]


def via_stack(canvas, x, y, lower, upper):
    levels = devices.METALS + ["TopMetal1"]
    metals = levels[levels.index(lower):levels.index(upper) + 1]
    for below, above in zip(metals, metals[1:]):
        if above == "TopMetal1":
            canvas.square("Metal5", x, y, TOP_VIA1 + 2 * M5_OVER_TOP_VIA1)
            canvas.square("TopVia1", x, y, TOP_VIA1)
        else:
            devices.via(canvas, devices.CUT_BELOW[above], x, y)
            if above != upper:
                canvas.square(above, x, y, devices.PAD)


def top_via2_array(canvas, x, y, width):
    count = max(1, int((width - TOP_VIA2 - 1.0) / TOP_VIA2_PITCH) + 1)
    for dx in centred(count, TOP_VIA2_PITCH):
        for dy in centred(count, TOP_VIA2_PITCH):
            canvas.square("TopVia2", x + dx, y + dy, TOP_VIA2)


def centred(count, pitch):
    return [(index - (count - 1) / 2) * pitch for index in range(count)]


def build(netlist_path, out_path, root):
    # netlists and cells
    ports_of = {}
    for cell, (_, netlist) in CELLS.items():
        with open(os.path.join(root, netlist)) as handle:
            ports_of[cell] = route.subckt_ports(handle.read(), cell)
    with open(netlist_path) as handle:
        top = route.read_top(handle.read(), TOP, ports_of)
    for cell in CELLS:
        top.instance(cell)

    canvas = devices.Canvas(TOP)
    layout = canvas.layout
    loaded = {cell: read_cell(layout, cell, os.path.join(root, gds)) for cell, (gds, _) in CELLS.items()}

    def place(cell, trans):
        target, source, source_top, labels = loaded[cell]
        return Placed(canvas, cell, target, source, source_top, labels, trans)

    def source_box(cell):
        return box_of(loaded[cell][2].dbbox())

    # array at the origin, switches below it with their right edges in line
    cdac = place("cdac", db.DTrans())
    switch_box = source_box("switches")
    switches = place("switches", trans_to(switch_box, right=cdac.box[2], top=cdac.box[1] - CHANNEL_ARRAY))

    # MSB tap on the hold switch's drain riser, and the comparator mirrored beside it with IN facing the array
    hold_ring = [box for box in cdac.shapes(8) if box.left < cdac.box[0] + 10 and box.top < 0 and box.height() > 5
                 and box.width() > 4]
    if len(hold_ring) != 1:
        raise RuntimeError(f"found {len(hold_ring)} candidates for the MSB hold switch ring in the cdac layout")
    hold_ring = hold_ring[0]
    risers = [box for box in cdac.shapes(50) if box.left < hold_ring.right and box.right > hold_ring.left
              and box.bottom < hold_ring.top < box.top]
    if len(risers) != 1:
        raise RuntimeError(f"found {len(risers)} Metal4 risers from the MSB hold switch")
    msb_x = snap(risers[0].center().x)
    msb_y = snap(hold_ring.top + MSB_TAP_ABOVE_RING)
    if not risers[0].bottom + 0.5 < msb_y < risers[0].top - 0.5:
        raise RuntimeError("the MSB tap misses the hold switch's drain riser")
    comparator_box = source_box("comparator")
    comparator_in = loaded["comparator"][3]
    in_y = [y for layer, _, text, _, y in comparator_in if text == "IN" and layer == 30]
    if len(in_y) != 1:
        raise RuntimeError("the comparator has no IN label on Metal3")
    dx = cdac.box[0] - COMPARATOR_GAP - (-comparator_box[0])
    comparator = place("comparator", db.DTrans(db.DTrans.M90, db.DVector(snap(dx), snap(msb_y - in_y[0]))))

    # level shifters under the switches and the logic under them, nudged so that no two pin lines come close
    levelshift_box = source_box("levelshift")
    switch_pins = switches.pins(50, VERTICAL)
    trial = trans_to(levelshift_box, left=switches.box[0], top=switches.box[1] - CHANNEL_SHIFTED)
    trial_labels = [(layer, datatype, text, trial * db.DPoint(x, y))
                    for layer, datatype, text, x, y in loaded["levelshift"][3]]
    trial_pins = labelled_pins(trial_labels, box_of(loaded["levelshift"][2].dbbox().transformed(trial)), 50, VERTICAL)
    shift = route.nudge(vertical_lines(switch_pins), vertical_lines(trial_pins), 0.0, 3.0)
    levelshift = place("levelshift", trans_to(levelshift_box, left=switches.box[0] + shift,
                                             top=switches.box[1] - CHANNEL_SHIFTED))
    level_pins = levelshift.pins(50, VERTICAL)

    logic_box = source_box("sarlogic")
    logic_labels = loaded["sarlogic"][3]
    logic_vertical = [x for layer, datatype, _, x, y in logic_labels
                      if layer == 10 and datatype == devices.LABEL_DATATYPE]
    fixed = vertical_lines(switch_pins) + vertical_lines(level_pins)
    base_left = levelshift.box[0] + LOGIC_OFFSET
    shift = route.nudge(fixed, [base_left - logic_box[0] + x for x in logic_vertical], -30.0, 30.0)
    logic = place("sarlogic", trans_to(logic_box, left=base_left + shift, top=levelshift.box[1] - CHANNEL_LOGIC))
    logic_pins = {**logic.pins(10, VERTICAL), **logic.pins(30, HORIZONTAL)}

    # array pins: a riser from each bottom-plate bus, and the gates of both node switches
    buses = {}
    for port in ports_of["cdac"]:
        if port.startswith("P"):
            point = cdac.label(67, port)
            bus = [box for box in cdac.shapes(67) if box.contains(point) and box.height() < 1.5]
            if len(bus) != 1:
                raise RuntimeError(f"no Metal5 bus under the cdac label {port}")
            buses[port] = bus[0]
    bus_top = max(bus.top for bus in buses.values()) + 1.0
    metal4 = [box for box in cdac.shapes(50) if box.bottom < bus_top]
    taken = vertical_lines(switch_pins) + vertical_lines(level_pins) + vertical_lines(logic_pins)
    cdac_lines = []
    cdac_pins = {}
    risers_drawn = []
    for port, bus in sorted(buses.items(), key=lambda item: switch_pins[item[0]][1]):
        wanted = switch_pins[port][1]
        low, high = bus.left + 0.5, bus.right - 0.5
        best = None
        for step in range(0, 4000):
            for x in (wanted + step * 0.05, wanted - step * 0.05):
                x = snap(min(max(x, low), high))
                column = db.DBox(x - BUS_RISER_SPACE, cdac.box[1] - 1.0, x + BUS_RISER_SPACE, bus.center().y + 0.5)
                if any(box.overlaps(column) for box in metal4):
                    continue
                if abs(x - wanted) > 1e-6 and any(abs(x - other) < route.LINE_GAP + 0.3
                                                  for other in taken + cdac_lines):
                    continue
                best = x
                break
            if best is not None:
                break
        if best is None:
            raise RuntimeError(f"no free column for the riser of {port}")
        cdac_lines.append(best)
        cdac_pins[port] = (VERTICAL, best, cdac.box[1], "down")
        risers_drawn.append((best, bus.center().y))

    gate_stacks = []
    for port in ("MSBINITN", "LSBINIT"):
        point = cdac.label(10, port)
        bar = [box for box in cdac.shapes(10) if box.contains(point)]
        if len(bar) != 1:
            raise RuntimeError(f"no Metal2 gate bar under the cdac label {port}")
        x, y = snap(bar[0].center().x), snap(bar[0].center().y)
        column = db.DBox(x - 0.6, cdac.box[1] - 1.0, x + 0.6, y + 0.6)
        crowded = [box for layer in (30, 50) for box in cdac.shapes(layer) if box.overlaps(column)]
        if crowded:
            raise RuntimeError(f"the column below the {port} gate bar holds Metal3 or Metal4 of the cdac")
        if any(abs(x - other) < route.LINE_GAP + 0.3 for other in taken + cdac_lines):
            raise RuntimeError(f"the {port} column at x = {x:.3f} um comes close to another pin line")
        cdac_lines.append(x)
        cdac_pins[port] = (VERTICAL, x, cdac.box[1], "down")
        gate_stacks.append((x, y))
    cdac_pins["MSB"] = None
    cdac_pins["LSB"] = None

    comparator_pins = comparator.pins(30, HORIZONTAL)
    comparator_pins["IN"] = None

    placed = {
        top.instance("cdac").name: cdac_pins,
        top.instance("comparator").name: comparator_pins,
        top.instance("switches").name: switch_pins,
        top.instance("levelshift").name: level_pins,
        top.instance("sarlogic").name: logic_pins,
    }
    pins = route.pin_table(top, placed)
    msb = top.instance("cdac").nets["MSB"]
    if top.instance("comparator").nets["IN"] != msb or sum(1 for instance in top.instances
                                                          for net in instance.nets.values() if net == msb) != 2:
        raise RuntimeError("the MSB node must join exactly the cdac's MSB and the comparator's IN")
    lsb = top.instance("cdac").nets["LSB"]
    if sum(1 for instance in top.instances for net in instance.nets.values() if net == lsb) != 1:
        raise RuntimeError("the LSB node must stay inside the cdac")

    # routing area, with the supply trunks over its left channel
    cells = [cdac, comparator, switches, levelshift, logic]
    route_left = min(cell.box[0] for cell in cells if cell is not cdac) - CHANNEL_LEFT
    route_right = max(cell.box[2] for cell in cells) + CHANNEL_RIGHT
    route_bottom = logic.box[1] - CHANNEL_PORTS
    route_top = comparator.box[3] + CLEARANCE + 2.0
    trunk_x = {net: snap(route_left + TRUNK_INSET + TRUNK / 2 + index * (TRUNK + TRUNK_GAP))
               for index, net in enumerate(TRUNKS)}
    if max(trunk_x.values()) + TRUNK / 2 > route_left + CHANNEL_LEFT - CLEARANCE - 1.64:
        raise RuntimeError("the supply trunks do not fit the left channel")
    outline_left = snap(route_left - TRUNK_INSET)

    # top ports: digital ones at the bottom edge, VIN at the left edge
    signal_ports = [port for port in top.ports if port not in route.SUPPLY_PORTS]
    nets_at = top.nets()
    for port in signal_ports:
        if port not in nets_at:
            raise RuntimeError(f"top port {port} reaches no cell")
    port_nodes = {}
    straight = {}
    for port in signal_ports:
        for pin in pins:
            if pin.net == port and pin.owner.startswith(top.instance("sarlogic").name + ".") and pin.escape == "down":
                straight[port] = pin.x
    taken_x = [pin.x for pin in pins if pin.escape in ("up", "down")]
    candidates = iter(snap(logic.box[0] + 2.0 + index * PORT_PITCH) for index in range(1000))
    for port in signal_ports:
        if port == "VIN":
            continue
        if port in straight:
            port_nodes[port] = (VERTICAL, straight[port], route_bottom, "down")
            continue
        for x in candidates:
            if all(abs(x - other) >= route.LINE_GAP + 0.3 for other in taken_x):
                port_nodes[port] = (VERTICAL, x, route_bottom, "down")
                taken_x.append(x)
                break
    vin_y = snap((switches.box[1] + levelshift.box[3]) / 2)
    port_nodes["VIN"] = (HORIZONTAL, route_left, vin_y, "left")

    # supplies: straps of each cell out to its trunk
    trunk_span = {net: [] for net in TRUNKS}
    stacks = []

    def supply_of(instance_cell, port):
        net = top.instance(instance_cell).nets[port]
        if net not in trunk_span:
            raise RuntimeError(f"{instance_cell} {port} is on {net}, which has no trunk")
        return net

    def strap_out(cell, port, detour):
        point = cell.label(10, port)
        strap = [box for box in cell.shapes(10) if box.contains(point)]
        if len(strap) != 1:
            raise RuntimeError(f"no Metal2 strap under the {cell.name} label {port}")
        strap = strap[0]
        net = supply_of(cell.name, port)
        y = strap.center().y
        half = min(strap.height(), 1.0) / 2
        if detour:
            y = cell.box[3] + DETOUR if detour == "up" else cell.box[1] - DETOUR
            x = strap.left + 1.0
            canvas.box("Metal2", x - half, min(y, strap.center().y), x + half, max(y, strap.center().y))
            canvas.box("Metal2", trunk_x[net] - TRUNK / 4, y - half, x + half, y + half)
        else:
            canvas.box("Metal2", trunk_x[net] - TRUNK / 4, y - half, strap.left + 0.5, y + half)
        via_stack(canvas, trunk_x[net], y, "Metal2", "TopMetal1")
        trunk_span[net].append(y)
        stacks.append((trunk_x[net], y))

    strap_out(comparator, "VSS", None)
    strap_out(comparator, "VDDD", None)
    strap_out(comparator, "VDDA", "up")
    strap_out(switches, "VDDA", None)
    strap_out(switches, "VSS", None)
    strap_out(levelshift, "VDDA", None)
    strap_out(levelshift, "VSS", None)
    strap_out(levelshift, "VDDD", "up")

    # array: VDDA from the hold switch's ring, below the comparator; VSS from the shield on TopMetal2
    vdda = supply_of("cdac", "VDDA")
    y = snap(hold_ring.bottom + 0.5)
    x = snap(hold_ring.left + devices.TAP["ntap"]["width"] / 2)
    devices.via(canvas, "Via1", x, y)
    canvas.box("Metal2", trunk_x[vdda] - TRUNK / 4, y - 0.3, x + devices.PAD / 2, y + 0.3)
    via_stack(canvas, trunk_x[vdda], y, "Metal2", "TopMetal1")
    trunk_span[vdda].append(y)
    stacks.append((trunk_x[vdda], y))
    shield = [box for box in cdac.shapes(134) if box.height() > 100]
    if len(shield) != 1:
        raise RuntimeError("no TopMetal2 shield over the array")
    vss = supply_of("cdac", "VSS")
    canvas.box("TopMetal2", trunk_x[vss] - TRUNK / 2, SHIELD_STRAP_Y - TM2_STRAP / 2, shield[0].left + 2.0,
               SHIELD_STRAP_Y + TM2_STRAP / 2)
    top_via2_array(canvas, trunk_x[vss], SHIELD_STRAP_Y, TRUNK)
    trunk_span[vss].append(SHIELD_STRAP_Y)

    # logic: its lower TopMetal2 rings out to the trunks
    for port in ("VDD", "VSS"):
        net = supply_of("sarlogic", port)
        point = logic.label(134, port)
        ring = [box for box in logic.shapes(134) if box.contains(point)]
        if len(ring) != 1:
            raise RuntimeError(f"no TopMetal2 ring under the sarlogic label {port}")
        y = snap(ring[0].center().y)
        half = min(ring[0].height(), TM2_STRAP) / 2
        canvas.box("TopMetal2", trunk_x[net] - TRUNK / 2, y - half, ring[0].left + 2.0, y + half)
        top_via2_array(canvas, trunk_x[net], y, TRUNK)
        trunk_span[net].append(y)

    for net, ys_at in trunk_span.items():
        low, high = min(ys_at) - 3.0, max(ys_at) + 3.0
        canvas.box("TopMetal1", trunk_x[net] - TRUNK / 2, low, trunk_x[net] + TRUNK / 2, high)
        canvas.label("TopMetal1", net, trunk_x[net], low + 1.0)

    # routing grid
    xs = [pin.x for pin in pins if pin.escape in ("up", "down")]
    xs += [node[1] for node in port_nodes.values() if node[0] == VERTICAL]
    ys = [pin.y for pin in pins if pin.escape in ("left", "right")]
    ys += [node[2] for node in port_nodes.values() if node[0] == HORIZONTAL]
    grid = route.Grid(route.grid_lines(xs + [route_left, route_right], route_left, route_right, PITCH),
                      route.grid_lines(ys + [route_bottom, route_top], route_bottom, route_top, PITCH))
    for cell in cells:
        left, bottom, right, top_edge = cell.box
        grid.block((left - CLEARANCE, bottom - CLEARANCE, right + CLEARANCE, top_edge + CLEARANCE))
    for x, y in stacks:
        grid.block((x - STACK_KEEPOUT, y - STACK_KEEPOUT, x + STACK_KEEPOUT, y + STACK_KEEPOUT))
    # the MSB tap crosses the gap between comparator and array
    grid.block((comparator.box[2], comparator.box[1] - CLEARANCE, cdac.box[0], comparator.box[3] + CLEARANCE))

    def access(pin_x, pin_y, escape, box):
        if escape == "up":
            iy = next(i for i, y in enumerate(grid.ys) if y > box[3] + CLEARANCE + 1e-6)
            return grid.node(VERTICAL, grid.index_x(pin_x), iy)
        if escape == "down":
            iy = max(i for i, y in enumerate(grid.ys) if y < box[1] - CLEARANCE - 1e-6)
            return grid.node(VERTICAL, grid.index_x(pin_x), iy)
        if escape == "left":
            ix = max(i for i, x in enumerate(grid.xs) if x < box[0] - CLEARANCE - 1e-6)
            return grid.node(HORIZONTAL, ix, grid.index_y(pin_y))
        ix = next(i for i, x in enumerate(grid.xs) if x > box[2] + CLEARANCE + 1e-6)
        return grid.node(HORIZONTAL, ix, grid.index_y(pin_y))

    boxes = {top.instance(cell.name).name: cell.box for cell in cells}
    stubs = []
    nets = {}
    for pin in pins:
        box = boxes[pin.owner.split(".")[0]]
        node = access(pin.x, pin.y, pin.escape, box)
        nets.setdefault(pin.net, []).append(node)
        stubs.append((pin, node))
    for port, (layer, x, y, escape) in port_nodes.items():
        node = grid.node(layer, grid.index_x(x), grid.index_y(y))
        nets.setdefault(port, []).insert(0, node)
    for net, nodes in nets.items():
        if len(nodes) < 2:
            raise RuntimeError(f"net {net} has {len(nodes)} pin, nothing to route")

    # sarlogic pins on Metal2 get a Metal3 pad at their access node, kept clear of other nets
    def spread_box(node):
        _, x, y = grid.position(node)
        return (x - 0.7, y - 0.7, x + 0.7, y + 0.7)

    order = sorted(nets, key=lambda net: -(max(grid.position(n)[1] for n in nets[net])
                                           - min(grid.position(n)[1] for n in nets[net])
                                           + max(grid.position(n)[2] for n in nets[net])
                                           - min(grid.position(n)[2] for n in nets[net])))
    ordered = {net: nets[net] for net in order}
    ids = {net: index for index, net in enumerate(ordered)}
    for pin, node in stubs:
        if pin.owner.startswith(top.instance("sarlogic").name + ".") and pin.escape in ("up", "down"):
            grid.block(spread_box(node), layers=(HORIZONTAL,), owner=ids[pin.net])
    routed = route.route(grid, ordered)

    # routed wires
    for net, paths in routed.items():
        for path in paths:
            wires, vias = route.segments(grid, path)
            for layer, x1, y1, x2, y2 in wires:
                canvas.box(route.LAYER_NAMES[layer], *route.wire_box(layer, x1, y1, x2, y2))
            for x, y in vias:
                devices.via(canvas, "Via3", x, y)

    # stubs from the pins to their access nodes
    logic_name = top.instance("sarlogic").name
    for pin, node in stubs:
        _, nx, ny = grid.position(node)
        if pin.escape in ("up", "down"):
            metal = "Metal2" if pin.owner.startswith(logic_name + ".") else "Metal4"
            canvas.box(metal, *route.wire_box(VERTICAL, pin.x, pin.y, nx, ny))
            if metal == "Metal2":
                devices.via(canvas, "Via2", nx, ny)
                canvas.square("Metal3", nx, ny, devices.PAD)
                devices.via(canvas, "Via3", nx, ny)
                canvas.square("Metal4", nx, ny, devices.PAD)
        else:
            canvas.box("Metal3", *route.wire_box(HORIZONTAL, pin.x, pin.y, nx, ny))
    for port, (layer, x, y, escape) in port_nodes.items():
        if layer == VERTICAL:
            edge = route_bottom - 1.0
            canvas.box("Metal4", x - route.WIRE / 2, edge, x + route.WIRE / 2, y + route.END)
            canvas.label("Metal4", port, x, edge + LABEL_INSET)
        else:
            canvas.box("Metal3", outline_left, y - route.WIRE / 2, x + route.END, y + route.WIRE / 2)
            canvas.label("Metal3", port, outline_left + LABEL_INSET, y)

    # array risers and gate stacks
    for x, bus_y in risers_drawn:
        canvas.box("Metal4", *route.wire_box(VERTICAL, x, cdac.box[1], x, bus_y))
        devices.via(canvas, "Via4", x, bus_y)
    for x, y in gate_stacks:
        via_stack(canvas, x, y, "Metal2", "Metal4")
        canvas.square("Metal4", x, y, devices.PAD)
        canvas.box("Metal4", *route.wire_box(VERTICAL, x, y, x, cdac.box[1]))

    # MSB tap from the comparator's IN to the hold switch's drain riser
    canvas.box("Metal3", comparator.box[2] - 0.3, msb_y - route.WIRE / 2, msb_x + route.END, msb_y + route.WIRE / 2)
    devices.via(canvas, "Via3", msb_x, msb_y)
    in_point = comparator.label(30, "IN")
    if abs(in_point.y - msb_y) > 1e-3:
        raise RuntimeError("the comparator's IN does not line up with the MSB tap")

    # lower left corner to the origin, as the abstract expects
    extent = canvas.extent()
    canvas.top.transform(db.DTrans(db.DVector(-snap(extent.left), -snap(extent.bottom))))

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    extent = canvas.extent()
    wire = sum(len(paths) for paths in routed.values())
    print(f"{TOP}: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2, corner at "
          f"({extent.left:g}, {extent.bottom:g}), "
          f"{len(routed)} routed nets in {wire} connections, written to {out_path}")


def run(names):
    netlist_path = names.get("netlist")
    out_path = names.get("out")
    if not netlist_path or not out_path:
        raise RuntimeError("usage: klayout -zz -r gigcap/layout/sar10.py -rd netlist=FILE.spice -rd out=FILE.gds")
    build(netlist_path, out_path, names.get("root", ROOT))


run(globals())
