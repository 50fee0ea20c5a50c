import math
import os
import sys
from collections import defaultdict

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from gigcap.layout import devices  # noqa: E402
from gigcap.layout.devices import snap  # noqa: E402

CELL = "cdac"
DBU = 0.001

# Bits of the 8 by 8 matrix, north row first; S is the spare. MSB plates fill rows 0, 1, 6 and 7 and LSB
# plates rows 2 to 5, so each node is one TopMetal1 region (MSB in two bands joined west of the ring).
# Every bit of two or more units has its centroid at the centre; P7 and P2 are the two sets that are not
# rotation pairs, because P5 needs the MSB stalk at (5,3) and the bands need three LSB cells in MSB rows.
MAP = """
P7 P8 P6 P9 P9 P8 P9 P8
P9 P2 P2 P9 P9 P8 P9 P9
P4 P3 P4 P7 P1 P4 P3 P4
P4 P3 P4 P5 S  P4 P3 P4
P4 P3 P4 P0 PT P4 P3 P4
P4 P3 P4 P1 P2 P4 P3 P4
P9 P9 P8 P9 P9 P7 P7 P9
P8 P9 P8 P9 P9 P6 P8 P2
"""
# channel that each unit's Metal5 lane runs down: W into the channel west of it, E into the one east of it
SIDES = """
W E W E W E W E
W W W E W E W E
E W E W E W E W
E W E W W W E W
E W E W E W E W
E W E W E W E W
W E W E W W W E
W E W E W E W W
"""
MATRIX = 8
RING_DUMMIES = 36

# Metal5 lanes
LANE = 0.3
LANE_PITCH = 0.6
# first lane centre from the plate it serves, last lane centre from the plate across the channel
LANE_MARGIN = 0.8
LANE_END = 0.75
# stubs leave the plates above the centre line, clear of the TopMetal1 straps that cross there
STUB_RISE = 5.0
LABEL_DROP = 1.0
BUS_ROW = 0.6
BUS_ROW_PITCH = 1.2
BUS_ROW_DROP = 3.0

# TopMetal1
STRAP = 1.9
BUS = 2.0
# the guard line sits between every MSB or LSB edge and the next plate, so facing plates of the two nodes
# are more than 5 um apart
GUARD_SPACE = 1.75
GUARD = 1.94
NET_GAP = 5.44
BUS_OFFSET = 7.0
BRIDGE_TAP = 4.0

# plate ties of the dummies
TAB = 1.0
TAB_LENGTH = 1.3
TOP_VIA = 0.42
TOP_VIA_M5 = 0.1
TOP_VIA_TM1 = 0.42
TIE_TM1 = 1.9

# TopVia2 and TopMetal2
TOP_VIA2 = 0.9
TOP_VIA2_OVER = 0.5
TOP_VIA2_SPACE = 1.06
DUMMY_VIA2_OFFSET = 1.0
HALO_VIA2_STEP = 8.0
TM2_OVER = 4.2
TM2_MARGIN = 2.5
# openings over the guard lines keep every stretch of the plate under 30 um, as the slit rule Slt.c asks
OPENING = 2.8
OPENING_END = 1.0
OPENING_CLEAR = 1.2
OPENING_MIN = 2.4

# node switches
RING_SIDE = 0.6
RING_PAD_SIDE = 1.0
SWITCH_GAP = 8.0
SWITCH_PAD = 0.8
TIE_RISE = 4.0
GATE_REACH = 1.0


class NetlistError(Exception):
    pass


def read_netlist(path):
    """Capacitors and node switches of the generated netlist, checked against the matrix of this layout."""
    ports, caps, mos = None, {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                ports = words[2:]
                continue
            if not words[0].lower().startswith("x"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model, nodes = plain[-1], plain[:-1]
            name = words[0][1:].lower()
            size = {key: float(params[key].removesuffix("u")) for key in ("w", "l")}
            if model == "cap_cmim":
                caps[name] = size | {"top": nodes[0], "bottom": nodes[1]}
            elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                mos[name] = size | {"kind": model.removeprefix("sg13_hv_"), "ng": int(params.get("ng", "1")),
                                    "nodes": nodes}
            else:
                raise NetlistError(f"{path}: {words[0]} is a {model}, which this layout does not draw")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt line")

    units = {name: cap for name, cap in caps.items() if cap["bottom"] != "VSS" and name != "cbridge"}
    ring = [cap for name, cap in caps.items() if name.startswith("cdummy_")]
    spares = [cap for name, cap in caps.items() if name.startswith("cspare_")]
    bridge_dummies = [cap for name, cap in caps.items() if name.startswith("cbridge_dummy_")]
    if "cbridge" not in caps:
        raise NetlistError(f"{path}: no cbridge")
    bridge = caps["cbridge"]
    if (bridge["top"], bridge["bottom"]) != ("MSB", "LSB"):
        raise NetlistError(f"{path}: cbridge is {bridge['top']} {bridge['bottom']}, the layout draws MSB LSB")
    unit_sizes = {(cap["w"], cap["l"]) for cap in list(units.values()) + ring + spares}
    if len(unit_sizes) != 1:
        raise NetlistError(f"{path}: units and dummies differ in size: {sorted(unit_sizes)}")
    if {(cap["w"], cap["l"]) for cap in bridge_dummies} != {(bridge["w"], bridge["l"])}:
        raise NetlistError(f"{path}: the bridge dummies are not the size of the bridge")
    for cap in ring + spares + bridge_dummies:
        if (cap["top"], cap["bottom"]) != ("VSS", "VSS"):
            raise NetlistError(f"{path}: a dummy has plates {cap['top']} {cap['bottom']}")
    if len(ring) != RING_DUMMIES or len(bridge_dummies) != 2:
        raise NetlistError(f"{path}: {len(ring)} ring dummies and {len(bridge_dummies)} bridge dummies, "
                           f"the layout has {RING_DUMMIES} and 2")

    bits = defaultdict(int)
    node = {}
    for cap in units.values():
        bits[cap["bottom"]] += 1
        if node.setdefault(cap["bottom"], cap["top"]) != cap["top"]:
            raise NetlistError(f"{path}: {cap['bottom']} has top plates on two nodes")
    wanted = defaultdict(int)
    for row in rows(MAP):
        for bit in row:
            if bit != "S":
                wanted[bit] += 1
    if dict(bits) != dict(wanted) or len(spares) != sum(row.count("S") for row in rows(MAP)):
        raise NetlistError(f"{path}: units {dict(bits)} and {len(spares)} spare, the matrix holds "
                           f"{dict(wanted)} and {sum(row.count('S') for row in rows(MAP))} spare")

    expected = {"mmsb_init": ("pmos", ["MSB", "MSBINITN", "VDDA", "VDDA"]),
                "mlsb_init": ("nmos", ["LSB", "LSBINIT", "VSS", "VSS"])}
    for name, (kind, nodes) in expected.items():
        if name not in mos or mos[name]["kind"] != kind or mos[name]["nodes"] != nodes:
            raise NetlistError(f"{path}: {name} must be sg13_hv_{kind} on {' '.join(nodes)}")
    unit = next(iter(unit_sizes))
    return {"ports": ports, "unit": {"w": unit[0], "l": unit[1]}, "bridge": {"w": bridge["w"], "l": bridge["l"]},
            "node": node, "switches": mos}


def rows(text):
    return [line.split() for line in text.strip().splitlines()]


def matrix(text):
    table = rows(text)
    if len(table) != MATRIX or any(len(row) != MATRIX for row in table):
        raise ValueError("the matrix tables must be 8 by 8")
    return {(MATRIX - 1 - i, c): value for i, row in enumerate(table) for c, value in enumerate(row)}


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(DBU)


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def dbu(value):
    return round(value / DBU)


def local_boxes(canvas, cell, inset=None):
    mim = canvas.boxes(cell, "MIM")[0]
    shift = db.DVector(-mim.left, -mim.bottom)
    boxes = {layer: canvas.boxes(cell, layer)[0].moved(shift) for layer in ("MIM", "Metal5", "TopMetal1")}
    if inset is not None:
        boxes["TopMetal1"] = boxes["MIM"].enlarged(-inset, -inset)
    return boxes


class Array:
    def __init__(self, canvas, netlist):
        self.canvas = canvas
        self.netlist = netlist
        self.bits = matrix(MAP)
        self.sides = matrix(SIDES)
        self.node = netlist["node"]
        unit, bridge = netlist["unit"], netlist["bridge"]
        self.unit_cell = canvas.pcell("cmim", {"w": devices.um(unit["w"]), "l": devices.um(unit["l"])})
        self.bridge_cell = canvas.pcell("cmim", {"w": devices.um(bridge["w"]), "l": devices.um(bridge["l"])})
        self.unit = local_boxes(canvas, self.unit_cell)
        # the PCell stops TopMetal1 short of the MIM ends where its via grid does not fill the length, so the
        # bridge row gets a full cover with the units' inset
        inset = self.unit["TopMetal1"].left - self.unit["MIM"].left
        self.bridge_local = local_boxes(canvas, self.bridge_cell, inset)
        self.nets = {"MSB": db.Region(), "LSB": db.Region()}
        self.vss = db.Region()
        self.vss_pads = []
        self.tv2 = []

    # sizes

    def choose_pitch(self):
        plate = self.unit["Metal5"]
        pad = self.unit["TopMetal1"]
        self.runs = self.find_runs()
        self.tracks = max(len(self.runs[(k - 1, "E")]) + len(self.runs[(k, "W")]) for k in range(MATRIX + 1))
        metal5 = max(plate.width(), plate.height()) + LANE_MARGIN + (self.tracks - 1) * LANE_PITCH + LANE_END
        metal1 = max(pad.width(), pad.height()) + 2 * GUARD_SPACE + GUARD
        self.pitch = math.ceil(max(metal5, metal1) / 0.1 - 1e-9) * 0.1
        self.gap_tm1 = self.pitch - pad.width()
        if self.gap_tm1 <= 5.0:
            raise ValueError(f"pitch {self.pitch:g} um leaves {self.gap_tm1:g} um between plates of the two nodes")

    def find_runs(self):
        runs = {}
        for column in range(-1, MATRIX + 1):
            for side in "WE":
                runs[(column, side)] = []
        for column in range(MATRIX):
            for side in "WE":
                current = None
                for row in range(MATRIX - 1, -1, -1):
                    bit = self.bits[(row, column)]
                    if bit == "S" or self.sides[(row, column)] != side:
                        continue
                    if current is not None and current["bit"] == bit:
                        current["cells"].append((row, column))
                    else:
                        current = {"bit": bit, "cells": [(row, column)]}
                        runs[(column, side)].append(current)
        return runs

    def origin(self, row, column, local=None):
        return column * self.pitch, row * self.pitch

    def centre(self, row, column):
        x, y = self.origin(row, column)
        mim = self.unit["MIM"]
        return x + mim.width() / 2, y + mim.height() / 2

    def shape(self, layer, row, column):
        x, y = self.origin(row, column)
        return self.unit[layer].moved(db.DVector(x, y))

    def channel_centre(self, k):
        return (k - 1) * self.pitch + self.unit["MIM"].width() + (self.pitch - self.unit["MIM"].width()) / 2

    def gap_centre(self, j):
        return (j - 1) * self.pitch + self.unit["MIM"].height() + (self.pitch - self.unit["MIM"].height()) / 2

    # capacitors

    def place(self):
        canvas = self.canvas
        mim = self.unit_cell
        local = canvas.boxes(mim, "MIM")[0]
        for row in range(-1, MATRIX + 1):
            for column in range(-1, MATRIX + 1):
                x, y = self.origin(row, column)
                canvas.place(mim, x - local.left, y - local.bottom)
        inside = [(row, column) for row in range(MATRIX) for column in range(MATRIX)]
        for row, column in inside:
            bit = self.bits[(row, column)]
            pad = self.shape("TopMetal1", row, column).to_itype(DBU)
            if bit == "S":
                self.vss_pads.append(pad)
            else:
                self.nets[self.node[bit]].insert(pad)
        for row in range(-1, MATRIX + 1):
            for column in range(-1, MATRIX + 1):
                if not (0 <= row < MATRIX and 0 <= column < MATRIX):
                    self.vss_pads.append(self.shape("TopMetal1", row, column).to_itype(DBU))

    # bottom plates

    def lanes(self):
        canvas = self.canvas
        plate = self.unit["Metal5"]
        south = -self.pitch + plate.bottom
        self.south = south
        order = [port for port in self.netlist["ports"] if port in self.node]
        bus_y = {bit: south - BUS_ROW_DROP - index * BUS_ROW_PITCH for index, bit in enumerate(order)}
        reach = defaultdict(list)
        pieces = 0
        for k in range(MATRIX + 1):
            west = self.runs[(k - 1, "E")]
            east = self.runs[(k, "W")]
            if len(west) + len(east) > self.tracks:
                raise ValueError(f"channel {k} needs {len(west) + len(east)} lanes")
            left_edge = (k - 1) * self.pitch + plate.right
            right_edge = k * self.pitch + plate.left
            assigned = [(run, len(west) - 1 - index, left_edge) for index, run in enumerate(west)]
            assigned += [(run, self.tracks - len(east) + index, right_edge) for index, run in enumerate(east)]
            for run, track, edge in assigned:
                x = left_edge + LANE_MARGIN + track * LANE_PITCH
                top = self.centre(*run["cells"][0])[1] + STUB_RISE
                bottom = bus_y[run["bit"]] - devices.VIA / 2 - 0.06
                canvas.box("Metal5", x - LANE / 2, bottom, x + LANE / 2, top + LANE / 2)
                for cell in run["cells"]:
                    y = self.centre(*cell)[1] + STUB_RISE
                    canvas.box("Metal5", edge, y - LANE / 2, x, y + LANE / 2)
                canvas.label("Metal5", run["bit"], x, south - LABEL_DROP)
                devices.via(canvas, "Via4", x, bus_y[run["bit"]])
                reach[run["bit"]].append(x)
                pieces += 1
        for bit, xs in reach.items():
            y = bus_y[bit]
            canvas.box("Metal4", min(xs) - 0.3, y - BUS_ROW / 2, max(xs) + 0.3, y + BUS_ROW / 2)
        self.pieces = pieces
        self.bottom_edge = min(bus_y.values()) - BUS_ROW / 2

    def tie(self, mim_box, m5_box, pad_box, direction, label=True):
        # a tab of the bottom plate carries a TopVia1 up to the dummy's own top plate
        canvas = self.canvas
        x, y = mim_box.center().x, mim_box.center().y
        reach = TAB_LENGTH
        via_offset = reach - TOP_VIA / 2 - TOP_VIA_M5
        half = TIE_TM1 / 2
        if direction in ("N", "S"):
            sign = 1 if direction == "N" else -1
            edge = m5_box.top if sign > 0 else m5_box.bottom
            pad_edge = pad_box.top if sign > 0 else pad_box.bottom
            canvas.box("Metal5", x - TAB / 2, edge - sign * 0.1, x + TAB / 2, edge + sign * reach)
            vy = edge + sign * via_offset
            canvas.square("TopVia1", x, vy, TOP_VIA)
            tm1 = box(x - half, pad_edge - sign * 0.5, x + half, vy + sign * (TOP_VIA / 2 + TOP_VIA_TM1))
        else:
            sign = 1 if direction == "E" else -1
            edge = m5_box.right if sign > 0 else m5_box.left
            pad_edge = pad_box.right if sign > 0 else pad_box.left
            canvas.box("Metal5", edge - sign * 0.1, y - TAB / 2, edge + sign * reach, y + TAB / 2)
            vx = edge + sign * via_offset
            canvas.square("TopVia1", vx, y, TOP_VIA)
            tm1 = box(pad_edge - sign * 0.5, y - half, vx + sign * (TOP_VIA / 2 + TOP_VIA_TM1), y + half)
        self.vss.insert(tm1)
        if label:
            canvas.label("Metal5", "VSS", x, y)

    def dummy_ties(self):
        for row in range(-1, MATRIX + 1):
            for column in range(-1, MATRIX + 1):
                inside = 0 <= row < MATRIX and 0 <= column < MATRIX
                if inside and self.bits[(row, column)] != "S":
                    continue
                if row == MATRIX:
                    direction = "N"
                elif row == -1 or inside:
                    direction = "S"
                elif column == -1:
                    direction = "W"
                else:
                    direction = "E"
                self.tie(self.shape("MIM", row, column), self.shape("Metal5", row, column),
                         self.shape("TopMetal1", row, column), direction)

    # top plates

    def straps(self):
        for row in range(MATRIX):
            for column in range(MATRIX):
                bit = self.bits[(row, column)]
                if bit == "S":
                    continue
                x, y = self.centre(row, column)
                for d_row, d_column in ((0, 1), (1, 0)):
                    other = (row + d_row, column + d_column)
                    if other not in self.bits or self.bits[other] == "S":
                        continue
                    if self.node[self.bits[other]] != self.node[bit]:
                        continue
                    ox, oy = self.centre(*other)
                    if d_column:
                        strap = box(x, y - STRAP / 2, ox, y + STRAP / 2)
                    else:
                        strap = box(x - STRAP / 2, y, x + STRAP / 2, oy)
                    self.nets[self.node[bit]].insert(strap)

    def components(self, net):
        cells = {cell for cell, bit in self.bits.items() if bit != "S" and self.node[bit] == net}
        groups = []
        while cells:
            todo = [cells.pop()]
            group = set(todo)
            while todo:
                row, column = todo.pop()
                for other in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
                    if other in cells:
                        cells.remove(other)
                        group.add(other)
                        todo.append(other)
            groups.append(group)
        return groups

    def exits(self, net, column, bus_x):
        """One TopMetal1 exit through the ring for every region of a node, at a row gap of its edge column."""
        reach = []
        for group in self.components(net):
            pairs = [row for row in range(MATRIX - 1) if (row, column) in group and (row + 1, column) in group]
            x_cell = self.centre(0, column)[0]
            if pairs:
                middle = sum(row for row, _ in group) / len(group)
                row = min(pairs, key=lambda r: (abs(r + 0.5 - middle), r))
                y = self.gap_centre(row + 1)
                self.nets[net].insert(box(x_cell, y - STRAP / 2, bus_x, y + STRAP / 2))
            else:
                corner = [row for row in (0, MATRIX - 1) if (row, column) in group]
                if not corner:
                    raise ValueError(f"a {net} region has no exit in column {column}")
                row = corner[0]
                y = self.gap_centre(0 if row == 0 else MATRIX)
                _, y_cell = self.centre(row, column)
                self.nets[net].insert(box(x_cell - STRAP / 2, y_cell, x_cell + STRAP / 2, y))
                self.nets[net].insert(box(x_cell - STRAP / 2, y - STRAP / 2, bus_x, y + STRAP / 2))
            reach.append(y)
        return reach

    def buses(self):
        mim = self.unit["MIM"]
        self.west_x = -self.pitch - BUS_OFFSET
        self.east_x = MATRIX * self.pitch + mim.width() + BUS_OFFSET
        self.north_y = MATRIX * self.pitch + mim.height() + BUS_OFFSET
        msb_y = self.exits("MSB", 0, self.west_x)
        lsb_y = self.exits("LSB", MATRIX - 1, self.east_x)
        half = BUS / 2
        self.nets["MSB"].insert(box(self.west_x - half, min(msb_y) - half, self.west_x + half, self.north_y + half))
        self.nets["LSB"].insert(box(self.east_x - half, min(lsb_y) - half, self.east_x + half, self.north_y + half))
        self.msb_low, self.lsb_low = min(msb_y), min(lsb_y)

    def bridge(self):
        canvas = self.canvas
        local = self.bridge_local
        width = local["MIM"].width()
        left = 3.5 * self.pitch + self.unit["MIM"].width() / 2 - width / 2
        pad_bottom = self.north_y + BUS / 2 + NET_GAP
        bottom = pad_bottom - local["TopMetal1"].bottom
        cell_box = canvas.boxes(self.bridge_cell, "MIM")[0]
        self.bridge_boxes = []
        for index, x in enumerate((left - self.pitch, left, left + self.pitch)):
            canvas.place(self.bridge_cell, x - cell_box.left, bottom - cell_box.bottom)
            shifted = {layer: value.moved(db.DVector(x, bottom)) for layer, value in local.items()}
            self.bridge_boxes.append(shifted)
            if index != 1:
                self.vss_pads.append(shifted["TopMetal1"].to_itype(DBU))
                self.vss.insert(shifted["TopMetal1"].to_itype(DBU))
                self.tie(shifted["MIM"], shifted["Metal5"], shifted["TopMetal1"], "N")
        middle = self.bridge_boxes[1]
        self.nets["MSB"].insert(middle["TopMetal1"].to_itype(DBU))

        # MSB reaches the top plate from the west, LSB the bottom plate from the east
        half = BUS / 2
        strap_x = left + BRIDGE_TAP
        tap_x = left + width - BRIDGE_TAP
        self.nets["MSB"].insert(box(self.west_x - half, self.north_y - half, strap_x + STRAP / 2,
                                    self.north_y + half))
        self.nets["MSB"].insert(box(strap_x - STRAP / 2, self.north_y, strap_x + STRAP / 2, pad_bottom + 0.5))
        self.nets["LSB"].insert(box(tap_x - half, self.north_y - half, self.east_x + half, self.north_y + half))
        plate = middle["Metal5"]
        end = self.north_y - TOP_VIA / 2 - TOP_VIA_M5
        canvas.box("Metal5", tap_x - TAB / 2, end, tap_x + TAB / 2, plate.bottom + 0.1)
        canvas.square("TopVia1", tap_x, self.north_y, TOP_VIA)

    # node switches

    def switch(self, name, side):
        canvas = self.canvas
        size = self.netlist["switches"][name]
        kind = size["kind"]
        mos = devices.Mos(canvas, name, kind, size["w"], size["l"], size["ng"])
        tap_kind = "ntap" if kind == "pmos" else "ptap"
        tap = devices.TAP[tap_kind]["width"]
        inner_w, inner_h = devices.ring_inner(tap_kind, mos.width + 2 * RING_SIDE,
                                              RING_PAD_SIDE + mos.height + RING_SIDE)
        outer_w, outer_h = inner_w + 2 * tap, inner_h + 2 * tap
        centre_y = 3.5 * self.pitch + self.unit["MIM"].height() / 2
        if side == "W":
            left = self.west_x - BUS / 2 - SWITCH_GAP - outer_w
        else:
            left = self.east_x + BUS / 2 + SWITCH_GAP
        left, bottom = snap(left), snap(centre_y - outer_h / 2)
        ring = devices.tap_ring(canvas, tap_kind, left, bottom, inner_w, inner_h)
        mos.set_left(left + tap + RING_SIDE)
        if kind == "pmos":
            mos.place(bottom + tap + RING_PAD_SIDE, "bottom")
        else:
            mos.place(ring.top - tap - RING_PAD_SIDE - mos.height, "top")

        # sources to the ring, drain up to TopMetal1
        drain = None
        for index, strip in enumerate(mos.strips):
            if index % 2 == 0:
                if kind == "pmos":
                    canvas.box("Metal1", strip.left, strip.top - 0.05, strip.right, ring.top - tap + 0.05)
                else:
                    canvas.box("Metal1", strip.left, ring.bottom + tap - 0.05, strip.right, strip.bottom + 0.05)
            else:
                drain = strip
        x, y = snap(drain.center().x), snap(drain.center().y)
        canvas.square("Metal1", x, y, devices.STRIP_LANDING)
        devices.stack(canvas, x, y, "Metal1", "Metal5")
        canvas.square("Metal5", x, y, SWITCH_PAD)
        canvas.square("TopVia1", x, y, TOP_VIA)
        net = "MSB" if kind == "pmos" else "LSB"
        reach = TOP_VIA / 2 + TOP_VIA_TM1 + 0.35
        if side == "W":
            self.nets[net].insert(box(x - reach, y - STRAP / 2, self.west_x, y + STRAP / 2))
        else:
            self.nets[net].insert(box(self.east_x, y - STRAP / 2, x + reach, y + STRAP / 2))

        # gate pads joined on Metal2 and led out of the ring, away from the array
        gate = "MSBINITN" if kind == "pmos" else "LSBINIT"
        pads = mos.pads
        for px, py in pads:
            devices.via(canvas, "Via1", px, py)
        py = pads[0][1]
        low, high = min(px for px, _ in pads), max(px for px, _ in pads)
        if side == "W":
            end = ring.left - GATE_REACH
            canvas.box("Metal2", end, py - devices.WIRE / 2, high + devices.VIA / 2 + devices.VIA_END,
                       py + devices.WIRE / 2)
            canvas.label("Metal2", gate, end + 0.1, py)
        else:
            end = ring.right + GATE_REACH
            canvas.box("Metal2", low - devices.VIA / 2 - devices.VIA_END, py - devices.WIRE / 2, end,
                       py + devices.WIRE / 2)
            canvas.label("Metal2", gate, end - 0.1, py)

        # wells, implants and the ring's own label
        if kind == "pmos":
            well = ring.enlarged(devices.NWELL_OVER_TAP, devices.NWELL_OVER_TAP)
            canvas.box("NWell", well.left, well.bottom, well.right, well.top)
            activ = mos.activ
            canvas.box("pSD", activ.left - devices.PSD_OVER_PACTIV, activ.bottom - devices.PSD_OVER_GATE,
                       activ.right + devices.PSD_OVER_PACTIV, activ.top + devices.PSD_OVER_GATE)
            canvas.label("Metal1", "VDDA", ring.left + tap / 2, ring.center().y)
        else:
            canvas.label("Metal1", "VSS", ring.right - tap / 2, ring.center().y)
            # the substrate ring joins the array's VSS through a stack up to TopMetal1
            sx, sy = snap(ring.left + tap / 2), snap(y + TIE_RISE)
            devices.stack(canvas, sx, sy, "Metal1", "Metal5")
            canvas.square("Metal5", sx, sy, SWITCH_PAD)
            canvas.square("TopVia1", sx, sy, TOP_VIA)
            self.vss.insert(square(sx, sy, GUARD))
        oxide = ring.enlarged(devices.TGO_OVER_ACTIV, devices.TGO_OVER_ACTIV)
        canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
        return ring

    # ground: guard lines, TopVia2 and the TopMetal2 plate

    def ground(self):
        canvas = self.canvas
        nets = self.nets["MSB"] + self.nets["LSB"]
        nets.merge()
        for net, region in self.nets.items():
            region.merge()
            if region.count() != 1:
                raise ValueError(f"{net} TopMetal1 is in {region.count()} pieces")
        pads = db.Region(self.vss_pads)
        halo = nets.sized(dbu(GUARD_SPACE + GUARD)) - nets.sized(dbu(GUARD_SPACE))
        vss = halo + self.vss + pads
        close = dbu(0.85)
        vss = vss.sized(close).sized(-close)
        vss -= nets.sized(dbu(GUARD_SPACE))
        thin = dbu(0.82)
        vss = (vss.sized(-thin).sized(thin) + pads).merged()
        self.ground_tm1 = vss

        # TopVia2 sites: channel crossings, every dummy plate and along the guard lines outside the ring
        sites = []
        for k in range(MATRIX + 1):
            for j in range(MATRIX + 1):
                sites.append((self.channel_centre(k), self.gap_centre(j)))
        for pad in self.vss_pads:
            centre = pad.to_dtype(DBU).center()
            for dx in (-DUMMY_VIA2_OFFSET, DUMMY_VIA2_OFFSET):
                for dy in (-DUMMY_VIA2_OFFSET, DUMMY_VIA2_OFFSET):
                    sites.append((centre.x + dx, centre.y + dy))
        offset = BUS / 2 + GUARD_SPACE + GUARD / 2
        outside = nets - db.Region(box(-self.pitch, -self.pitch, (MATRIX + 1) * self.pitch,
                                       (MATRIX + 1) * self.pitch))
        for polygon in outside.each():
            b = polygon.bbox().to_dtype(DBU)
            if b.width() >= b.height():
                for x in frange(b.left, b.right, HALO_VIA2_STEP):
                    sites += [(x, b.center().y + offset), (x, b.center().y - offset)]
            else:
                for y in frange(b.bottom, b.top, HALO_VIA2_STEP):
                    sites += [(b.center().x + offset, y), (b.center().x - offset, y)]
        for polygon in self.vss.each():
            b = polygon.bbox().to_dtype(DBU)
            if b.width() >= TOP_VIA2 + 2 * TOP_VIA2_OVER and b.height() >= TOP_VIA2 + 2 * TOP_VIA2_OVER:
                sites.append((b.center().x, b.center().y))
        chosen = []
        for x, y in sites:
            x, y = snap(x), snap(y)
            landing = db.Region(square(x, y, TOP_VIA2 + 2 * TOP_VIA2_OVER))
            if not (landing - vss).is_empty():
                continue
            if any(abs(x - cx) < TOP_VIA2 + TOP_VIA2_SPACE and abs(y - cy) < TOP_VIA2 + TOP_VIA2_SPACE
                   for cx, cy in chosen):
                continue
            chosen.append((x, y))
        vias = db.Region([square(x, y, TOP_VIA2) for x, y in chosen])
        for polygon in vss.each():
            if db.Region(polygon).interacting(vias).is_empty():
                b = polygon.bbox().to_dtype(DBU)
                raise ValueError(f"ground TopMetal1 at {b.left:.2f}, {b.bottom:.2f} um has no TopVia2")

        # plate over the ring and every MSB or LSB shape, opened over the guard lines
        mim = self.unit["MIM"]
        low, high = -self.pitch - TM2_MARGIN, MATRIX * self.pitch + mim.width() + TM2_MARGIN
        plate = db.Region(box(low, low, high, high)) + nets.sized(dbu(TM2_OVER))
        plate += vias.sized(dbu(TOP_VIA2_OVER))
        for shapes in self.bridge_boxes[::2]:
            plate.insert(shapes["TopMetal1"].enlarged(TM2_MARGIN, TM2_MARGIN).to_itype(DBU))
        close = dbu(OPENING_MIN / 2)
        plate = plate.sized(close).sized(-close)
        openings = db.Region()
        for row in range(-1, MATRIX + 1):
            for k in range(-1, MATRIX + 2):
                x = self.channel_centre(k)
                y = row * self.pitch
                openings.insert(box(x - OPENING / 2, y + OPENING_END, x + OPENING / 2,
                                    y + mim.height() - OPENING_END))
        for column in range(-1, MATRIX + 1):
            for j in range(-1, MATRIX + 2):
                y = self.gap_centre(j)
                x = column * self.pitch
                openings.insert(box(x + OPENING_END, y - OPENING / 2, x + mim.width() - OPENING_END,
                                    y + OPENING / 2))
        row_boxes = [shapes["MIM"] for shapes in self.bridge_boxes]
        for first, second in zip(row_boxes, row_boxes[1:]):
            x = (first.right + second.left) / 2
            openings.insert(box(x - OPENING / 2, first.bottom + OPENING_END, x + OPENING / 2,
                                first.top - OPENING_END))
        below = row_boxes[1].bottom - (NET_GAP + BUS) / 2
        for shapes in row_boxes:
            openings.insert(box(shapes.left + OPENING_END, below - OPENING / 2, shapes.right - OPENING_END,
                                below + OPENING / 2))
        openings -= nets.sized(dbu(OPENING_CLEAR))
        openings -= vias.sized(dbu(TOP_VIA2_OVER + OPENING_CLEAR))
        openings &= plate.sized(-dbu(OPENING_MIN))
        half = dbu(OPENING_MIN / 2)
        openings = openings.sized(-half).sized(half)
        plate -= openings
        plate.merge()
        if plate.count() != 1:
            for polygon in plate.each():
                print("piece", polygon.bbox().to_dtype(DBU))
            raise ValueError(f"TopMetal2 is in {plate.count()} pieces")
        uncovered = nets - plate
        if not uncovered.is_empty():
            raise ValueError("TopMetal2 leaves MSB or LSB TopMetal1 uncovered")

        canvas.fill("TopMetal1", vss)
        canvas.fill("TopVia2", vias)
        canvas.fill("TopMetal2", plate)
        canvas.fill("TopMetal1", self.nets["MSB"])
        canvas.fill("TopMetal1", self.nets["LSB"])
        x, y = chosen[0]
        canvas.label("TopMetal2", "VSS", x, y)
        self.tv2 = chosen
        self.openings = openings.count()

        # one label for every ground TopMetal1 polygon that carries a dummy or the spare
        for polygon in vss.each():
            inside = [pad for pad in self.vss_pads if polygon.bbox().contains(pad.center())
                      and db.Region(polygon).interacting(db.Region(pad)).count()]
            if inside:
                centre = inside[0].to_dtype(DBU).center()
                canvas.label("TopMetal1", "VSS", centre.x, centre.y)
        for net in ("MSB", "LSB"):
            x = self.west_x if net == "MSB" else self.east_x
            y = (self.msb_low if net == "MSB" else self.lsb_low)
            canvas.label("TopMetal1", net, x, y)


def frange(low, high, step):
    count = max(1, int((high - low) / step))
    return [low + (index + 0.5) * (high - low) / count for index in range(count)]


def build(netlist_path, out_path):
    netlist = read_netlist(netlist_path)
    canvas = devices.Canvas(CELL)
    array = Array(canvas, netlist)
    array.choose_pitch()
    array.place()
    array.lanes()
    array.dummy_ties()
    array.straps()
    array.buses()
    array.bridge()
    array.switch("mmsb_init", "W")
    array.switch("mlsb_init", "E")
    array.ground()

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    canvas.layout.write(out_path)
    extent = canvas.extent()
    print(f"{CELL}: pitch {array.pitch:g} um, {array.tracks} Metal5 lanes a channel, {array.pieces} Metal5 "
          f"pieces, {len(array.tv2)} TopVia2, {extent.width():.2f} x {extent.height():.2f} um, "
          f"{extent.area():.0f} um2, written to {out_path}")


def main():
    # klayout -rd puts netlist and out among the globals
    netlist_path = globals().get("netlist")
    out_path = globals().get("out")
    if not netlist_path or not out_path:
        raise RuntimeError("usage: klayout -zz -r gigcap/layout/cdac.py -rd netlist=FILE.spice -rd out=FILE.gds")
    build(netlist_path, out_path)


main()
