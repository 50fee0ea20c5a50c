import os
import sys

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from gigcap.layout import devices  # noqa: E402
from gigcap.layout.devices import snap  # noqa: E402

CELL = "cdac"
MATRIX = 8
PITCH = 32.2
PLATE_NETS = ("MSB", "LSB")
GROUND = "VSS"

# the four central cells hold the single units and the spare, so no multi-unit bit needs one
CENTRE = {(3, 4): "P5", (4, 4): "P0", (3, 3): "PT", (4, 3): "spare"}

# TopMetal1 across a channel between two plate rows: gap, VSS rail, gap, net line, gap, VSS rail, gap.
# Rail and gap add to more than 5 um, so a line never comes within 5 um of a plate of the other net.
RAIL = 1.9
GAP = 1.64
LINE = 1.64
STUB = 2.0
STUB_GAP = 1.8
RUNG = 4.0
SPINE = 3.0
LINE_END = 1.0
BLOCK_GAP = 2.0

# the kit's cmim draws TopMetal1 0.24 um inside a long side, which is filled up to the 0.02 um of a short one
PLATE_INSET = 0.02
RIM = 0.6

# Bottom-plate wires run on Metal4, one a unit, in the column gap to the left of the unit and under a grounded
# Metal5 strip, down to a Metal5 bus for each bit south of the array. On Metal5 they crossed the TopMetal1 lines of
# the other node, which coupled about 0.33 fF a unit and made the LSB side 1.7 % heavy.
WIRE = 0.3
WIRE_PITCH = 0.6
TAB_REACH = 0.7
TAB_HEIGHT = 0.6
VIA4_X = 0.35
STRIP_TO_TAB = 0.6
STRIP_TO_PLATE = 0.6
BUS = 1.0
BUS_PITCH = 2.0
BUS_MARGIN = 3.0
VIA4 = 0.19
VIA4_END = 0.05

# dummy plates tie to the rail above them: the top plate by a stub, the bottom plate by a Metal5 tab and a TopVia1
TIE_OFFSET = 4.0
TAB = 1.0
TOP_VIA1 = 0.42
TOP_VIA1_M5 = 0.1
TOP_VIA1_SPACE = 0.42
TOP_VIA2 = 0.9
TOP_VIA2_SPACE = 1.06
TOP_VIA2_ENCLOSURE = 0.5
SHIELD_MARGIN = 1.0

# the shield is wider than the 30 um that TopMetal2 may have without slits, so slits are cut over the ground rails,
# where they open no MSB or LSB metal
SLIT = 2.8
SLIT_LENGTH = 18.0
SLIT_GAP = 3.0
SLIT_TO_VIA = 1.0
SLIT_TO_MIM = 0.6
SLIT_ENCLOSURE = 1.0
SLIT_FREE = 30.0

SWITCH_GAP = 3.0
DEVICE_SIDE = 0.6
RING_PAD_SIDE = 1.0

BOTTOM_PLATE_ORDER = ("P9", "P8", "P7", "P6", "P5", "P4", "P3", "P2", "P1", "P0", "PT")


def read_netlist(path):
    """Units of each bit, unit and bridge sizes and switches of the generated cdac netlist, its dummies checked."""
    ports, units, dummies = None, {}, {"ring": 0, "spare": 0, "bridge": 0}
    unit_size = bridge = None
    switches = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                ports = words[2:]
                continue
            if not words[0].lower().startswith("x"):
                continue
            params = {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            plain = [word for word in words if "=" not in word]
            name, model = plain[0][1:].lower(), plain[-1]
            size = {key: float(params[key].removesuffix("u")) for key in ("w", "l")}
            if model == "cap_cmim":
                top, bottom = plain[1], plain[2]
                if (top, bottom) == ("MSB", "LSB"):
                    bridge = size
                elif top == bottom == GROUND:
                    kind = "bridge" if name.startswith("cbridge_dummy") else "spare" if name.startswith("cspare") \
                        else "ring"
                    dummies[kind] += 1
                elif top in PLATE_NETS:
                    entry = units.setdefault(bottom, {"top": top, "count": 0})
                    entry["count"] += 1
                    unit_size = size
                else:
                    raise ValueError(f"{path}: {plain[0]} from {top} to {bottom} has no place in the array")
            elif model in ("sg13_hv_pmos", "sg13_hv_nmos"):
                switches[name] = size | {"kind": model.removeprefix("sg13_hv_"), "ng": int(params.get("ng", "1"))}
            else:
                raise ValueError(f"{path}: {plain[0]} is a {model}, which this layout does not draw")
    if ports is None or unit_size is None or bridge is None:
        raise ValueError(f"{path}: no cdac subcircuit with units and a bridge")
    if dummies != {"ring": 4 * MATRIX + 4, "spare": 1, "bridge": 2}:
        raise ValueError(f"{path}: dummies {dummies} do not fit an {MATRIX} by {MATRIX} matrix with its ring")
    if sorted(switches) != ["mlsb_init", "mmsb_init"]:
        raise ValueError(f"{path}: switches {sorted(switches)}, the array has mmsb_init and mlsb_init")
    return units, unit_size, bridge, switches


def placement(units):
    """Bit of every matrix cell. Multi-unit bits take pairs of cells mirrored through the centre, handed out
    from the centre outwards to whichever bit is furthest behind its share, so each bit spreads over every
    radius."""
    roles = dict(CENTRE)
    singles = sorted(bit for bit, entry in units.items() if entry["count"] == 1)
    if singles != sorted(role for role in CENTRE.values() if role != "spare"):
        raise ValueError(f"single units {singles} do not fit the central cells")
    pairs = sorted({min((i, j), (7 - i, 7 - j)) for i in range(MATRIX) for j in range(MATRIX)
                    if (i, j) not in CENTRE},
                   key=lambda cell: (max(abs(cell[0] - 3.5), abs(cell[1] - 3.5)),
                                     abs(cell[0] - 3.5) + abs(cell[1] - 3.5), cell))
    wanted = {bit: units[bit]["count"] // 2 for bit in BOTTOM_PLATE_ORDER if units[bit]["count"] > 1}
    if sum(wanted.values()) != len(pairs):
        raise ValueError(f"{sum(wanted.values())} pairs of units for {len(pairs)} pairs of cells")
    given = {bit: 0 for bit in wanted}
    for number, (i, j) in enumerate(pairs, 1):
        bit = max(wanted, key=lambda name: (wanted[name] * number / len(pairs) - given[name]
                                            if given[name] < wanted[name] else -1e9,
                                            -BOTTOM_PLATE_ORDER.index(name)))
        given[bit] += 1
        roles[(i, j)] = roles[(7 - i, 7 - j)] = bit
    return roles


class Channel:
    """Rails and line of the channel above plate row k - 1, in y."""

    def __init__(self, base, net, gap_plate):
        self.net = net
        self.rail_low = (base + gap_plate, base + gap_plate + RAIL)
        self.line = (self.rail_low[1] + GAP, self.rail_low[1] + GAP + LINE)
        self.rail_high = (self.line[1] + GAP, self.line[1] + GAP + RAIL)
        self.cuts = {"low": [], "high": []}


class Array:
    def __init__(self, canvas, units, unit, bridge):
        self.canvas = canvas
        self.unit = unit
        self.bridge = bridge
        self.half = half = unit["w"] / 2 - PLATE_INSET
        gap_plate = snap((PITCH - 2 * half - 2 * RAIL - 2 * GAP - LINE) / 2)
        if gap_plate < GAP:
            raise ValueError(f"pitch {PITCH} um leaves {gap_plate:.3f} um between plate and rail")
        self.gap_plate = gap_plate
        self.roles = placement(units)
        self.units = units
        self.vss_tm1 = []
        self.net_tm1 = []
        self.rails = []
        self.mims = []

        # channels 0 to 8 lie between the rows of the matrix and its ring, 9 above the ring, 10 above the bridge
        self.bridge_y = snap(9 * PITCH - half - PLATE_INSET + bridge["l"] / 2)
        bridge_top = self.bridge_y + bridge["l"] / 2 - PLATE_INSET
        self.channels = []
        for k in range(11):
            base = (k - 1) * PITCH + half if k <= 9 else bridge_top
            net = "MSB" if k == 9 else "LSB" if k == 10 else ("MSB" if k % 2 == 0 else "LSB")
            self.channels.append(Channel(base, net, gap_plate))
        self.bridge_x = 3.5 * PITCH

        plate_left, plate_right = -PITCH - half, MATRIX * PITCH + half
        self.bar = {"MSB": (plate_left - gap_plate - RAIL, plate_left - gap_plate),
                    "LSB": (plate_right + gap_plate, plate_right + gap_plate + RAIL)}
        self.spine = {"MSB": (self.bar["MSB"][0] - STUB_GAP - SPINE, self.bar["MSB"][0] - STUB_GAP),
                      "LSB": (self.bar["LSB"][1] + STUB_GAP, self.bar["LSB"][1] + STUB_GAP + SPINE)}
        self.guard = {"MSB": (self.spine["MSB"][0] - STUB_GAP - RAIL, self.spine["MSB"][0] - STUB_GAP),
                      "LSB": (self.spine["LSB"][1] + STUB_GAP, self.spine["LSB"][1] + STUB_GAP + RAIL)}

    # drawing helpers

    def tm1(self, x1, y1, x2, y2, net, via=True):
        self.canvas.box("TopMetal1", x1, y1, x2, y2)
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if net != GROUND:
            self.net_tm1.append(box)
        elif via:
            self.vss_tm1.append(box)
        else:
            self.rails.append(box)

    def capacitor(self, x, y, size, top):
        mim, bottom_plate, top_plate = devices.mim(self.canvas, x - size["w"] / 2, y - size["l"] / 2,
                                                   size["w"], size["l"])
        plate = mim.enlarged(-PLATE_INSET, -PLATE_INSET)
        self.canvas.box("TopMetal1", plate.left, plate.bottom, plate.right, plate.top)
        (self.rails if top == GROUND else self.net_tm1).append(plate)
        self.mims.append(mim)
        return mim, bottom_plate

    # units and dummies

    def draw_cells(self):
        wires = []
        for i in range(-1, MATRIX + 1):
            for j in range(-1, MATRIX + 1):
                role = self.roles.get((i, j), "ring")
                x, y = i * PITCH, j * PITCH
                if role in ("ring", "spare"):
                    self.dummy(x, y, self.unit, self.channels[j + 1])
                    continue
                net = self.units[role]["top"]
                self.capacitor(x, y, self.unit, net)
                below, above = self.channels[j], self.channels[j + 1]
                if below.net == net:
                    self.tm1(x - STUB / 2, y - self.half, x + STUB / 2, below.line[1], net)
                    below.cuts["high"].append(x)
                else:
                    self.tm1(x - STUB / 2, y + self.half, x + STUB / 2, above.line[0], net)
                    above.cuts["low"].append(x)
                wires.append((i, j, role))
        return wires

    def dummy(self, x, y, size, channel):
        mim, bottom_plate = self.capacitor(x, y, size, GROUND)
        rail = channel.rail_low
        self.tm1(x - TIE_OFFSET - STUB / 2, mim.top - PLATE_INSET, x - TIE_OFFSET + STUB / 2, rail[1], GROUND,
                 via=False)
        middle = (rail[0] + rail[1]) / 2
        self.canvas.box("Metal5", x + TIE_OFFSET - TAB / 2, bottom_plate.top - 0.1, x + TIE_OFFSET + TAB / 2,
                        middle + TOP_VIA1 / 2 + TOP_VIA1_M5 + 0.1)
        self.canvas.square("TopVia1", x + TIE_OFFSET, middle, TOP_VIA1)
        self.canvas.label("Metal5", GROUND, x, y)

    def draw_bridge(self):
        below, above = self.channels[9], self.channels[10]
        for dx in (-PITCH, PITCH):
            self.dummy(self.bridge_x + dx, self.bridge_y, self.bridge, above)
        x, y = self.bridge_x, self.bridge_y
        mim, bottom_plate = self.capacitor(x, y, self.bridge, "MSB")
        self.tm1(x - STUB / 2, mim.bottom + PLATE_INSET, x + STUB / 2, below.line[1], "MSB")
        below.cuts["high"].append(x)

        # the bottom plate reaches the LSB line above through two TopVia1
        middle = (above.line[0] + above.line[1]) / 2
        spread = (TOP_VIA1 + TOP_VIA1_SPACE) / 2 + 0.1
        reach = spread + TOP_VIA1 / 2 + TOP_VIA1_M5 + 0.1
        self.canvas.box("Metal5", x - reach, bottom_plate.top - 0.1, x + reach,
                        middle + TOP_VIA1 / 2 + TOP_VIA1_M5 + 0.1)
        for offset in (-spread, spread):
            self.canvas.square("TopVia1", x + offset, middle, TOP_VIA1)

        # rungs between the bridge and its dummies
        for dx in (-PITCH / 2, PITCH / 2):
            self.tm1(x + dx - RUNG / 2, below.rail_high[0], x + dx + RUNG / 2, above.rail_low[1], GROUND)

    # top-plate nets

    def draw_nets(self):
        rail_left, rail_right = self.bar["MSB"][0], self.bar["LSB"][1]
        msb_east = (MATRIX - 1) * PITCH + self.half + LINE_END
        lsb_west = -self.half - LINE_END
        for k, channel in enumerate(self.channels):
            if channel.net == "MSB":
                east = self.bridge_x + STUB / 2 + LINE_END if k == 9 else msb_east
                span, block = (self.spine["MSB"][0], east), (east + BLOCK_GAP, rail_right)
            else:
                west = self.bridge_x - STUB / 2 - LINE_END - 0.5 if k == 10 else lsb_west
                span, block = (west, self.spine["LSB"][1]), (rail_left, west - BLOCK_GAP)
            self.tm1(span[0], channel.line[0], span[1], channel.line[1], channel.net)
            self.tm1(block[0], channel.rail_low[0], block[1], channel.rail_high[1], GROUND)
            for side, rail in (("low", channel.rail_low), ("high", channel.rail_high)):
                start = rail_left
                for x in sorted(channel.cuts[side]):
                    self.tm1(start, rail[0], x - STUB / 2 - STUB_GAP, rail[1], GROUND, via=False)
                    start = x + STUB / 2 + STUB_GAP
                self.tm1(start, rail[0], rail_right, rail[1], GROUND, via=False)

        # rungs in the column gaps of every matrix row
        for i in range(MATRIX + 1):
            middle = i * PITCH - PITCH / 2
            for j in range(MATRIX):
                self.tm1(middle - RUNG / 2, self.channels[j].rail_high[0], middle + RUNG / 2,
                         self.channels[j + 1].rail_low[1], GROUND)

        # spines with their bars, guards and caps
        ends = {"MSB": (self.channels[0], self.channels[9]), "LSB": (self.channels[1], self.channels[10])}
        for net, (first, last) in ends.items():
            spine, bar, guard = self.spine[net], self.bar[net], self.guard[net]
            self.tm1(spine[0], first.line[0], spine[1], last.line[1], net)
            self.canvas.label("TopMetal1", net, (spine[0] + spine[1]) / 2, 4.5 * PITCH)
            outer = (min(guard[0], bar[0]), max(guard[1], bar[1]))
            self.tm1(outer[0], first.rail_low[0], outer[1], first.rail_low[1], GROUND)
            self.tm1(outer[0], last.rail_high[0], outer[1], last.rail_high[1], GROUND)
            self.tm1(guard[0], first.rail_low[0], guard[1], last.rail_high[1], GROUND)
            lines = sorted(channel.line for channel in self.channels if channel.net == net)
            start = first.rail_low[0]
            for low, high in lines:
                self.tm1(bar[0], start, bar[1], low - STUB_GAP, GROUND)
                start = high + STUB_GAP
            self.tm1(bar[0], start, bar[1], last.rail_high[1], GROUND)

    # bottom plates

    def draw_wires(self, wires):
        unit_w = self.unit["w"]
        south_plate = -PITCH - self.unit["l"] / 2 - RIM
        bus_y = {bit: snap(south_plate - BUS_MARGIN - BUS / 2 - number * BUS_PITCH)
                 for number, bit in enumerate(BOTTOM_PLATE_ORDER)}
        gap = PITCH - unit_w - 2 * RIM
        strip_width = gap - TAB_REACH - STRIP_TO_TAB - STRIP_TO_PLATE
        group = (MATRIX - 1) * WIRE_PITCH + WIRE
        if group > strip_width - 1.0:
            raise ValueError(f"{MATRIX} wires of {group:.2f} um do not fit under a {strip_width:.2f} um strip")
        xs = []
        for i, j, role in wires:
            x, y = i * PITCH, j * PITCH
            plate_left = x - unit_w / 2 - RIM
            strip_right = plate_left - TAB_REACH - STRIP_TO_TAB
            wire = snap(strip_right - (strip_width - group) / 2 - WIRE / 2 - j * WIRE_PITCH)
            via = snap(plate_left - VIA4_X)
            self.canvas.box("Metal5", plate_left - TAB_REACH, y - TAB_HEIGHT / 2, plate_left + 0.1, y + TAB_HEIGHT / 2)
            devices.via(self.canvas, "Via4", via, y)
            self.canvas.box("Metal4", wire - WIRE / 2, y - WIRE / 2, via + VIA4 / 2 + VIA4_END, y + WIRE / 2)
            self.canvas.box("Metal4", wire - WIRE / 2, bus_y[role] - VIA4 / 2 - VIA4_END, wire + WIRE / 2,
                            y + WIRE / 2)
            devices.via(self.canvas, "Via4", wire, bus_y[role])
            xs.append(wire)

        # grounded strips over the wires, tied to the rungs above them
        for i in range(MATRIX):
            plate_left = i * PITCH - unit_w / 2 - RIM
            strip_right = plate_left - TAB_REACH - STRIP_TO_TAB
            top = max(j for column, j, _ in wires if column == i) * PITCH + TAB_HEIGHT
            self.canvas.box("Metal5", strip_right - strip_width, -PITCH, strip_right, top)
            for j in range(MATRIX):
                if j * PITCH < top:
                    self.canvas.square("TopVia1", i * PITCH - PITCH / 2, j * PITCH, TOP_VIA1)

        left, right = min(xs) - WIRE, max(xs) + WIRE
        for bit, y in bus_y.items():
            self.canvas.box("Metal5", left, y - BUS / 2, right, y + BUS / 2)
            self.canvas.label("Metal5", bit, left + BUS / 2, y)
        return min(bus_y.values()) - BUS / 2

    # ground and shield

    def draw_ground(self):
        vias = []
        for box in self.vss_tm1:
            if box.width() < TOP_VIA2 + 2 * TOP_VIA2_ENCLOSURE - 1e-6 \
                    or box.height() < TOP_VIA2 + 2 * TOP_VIA2_ENCLOSURE - 1e-6:
                continue
            x, y = snap(box.center().x), snap(box.center().y)
            if any(abs(x - other[0]) < TOP_VIA2 + TOP_VIA2_SPACE and abs(y - other[1]) < TOP_VIA2 + TOP_VIA2_SPACE
                   for other in vias):
                continue
            vias.append((x, y))
            self.canvas.square("TopVia2", x, y, TOP_VIA2)

        # one label on every piece of ground TopMetal1
        ground = self.vss_tm1 + self.rails
        region = db.Region()
        scale = 1 / self.canvas.layout.dbu
        for box in ground:
            region.insert(db.Box(round(box.left * scale), round(box.bottom * scale), round(box.right * scale),
                                 round(box.top * scale)))
        for piece in region.merged().each():
            box = next(box for box in ground
                       if piece.inside(db.Point(round(box.center().x * scale), round(box.center().y * scale))))
            self.canvas.label("TopMetal1", GROUND, box.center().x, box.center().y)

        extent = db.DBox()
        for box in self.canvas.boxes(self.canvas.top, "TopMetal1"):
            extent += box
        shield = extent.enlarged(SHIELD_MARGIN, SHIELD_MARGIN)
        self.canvas.box("TopMetal2", shield.left, shield.bottom, shield.right, shield.top)
        self.canvas.label("TopMetal2", GROUND, self.bridge_x, 4.5 * PITCH)
        self.slits(shield, vias)
        return vias

    def slits(self, shield, vias):
        keep_out = [box.enlarged(0.005, 0.005) for box in self.net_tm1]
        keep_out += [mim.enlarged(SLIT_TO_MIM, SLIT_TO_MIM) for mim in self.mims]
        half = TOP_VIA2 / 2 + SLIT_TO_VIA
        keep_out += [db.DBox(x - half, y - half, x + half, y + half) for x, y in vias]
        inside = shield.enlarged(-SLIT_ENCLOSURE, -SLIT_ENCLOSURE)
        cut = []
        for rail in self.rails:
            if rail.height() <= RAIL + 1e-6:
                cut += slit_row(snap(rail.center().y), rail.left, rail.right, inside, keep_out)

        # the kit's rule: no TopMetal2 may be wider than 30 um once the slits are taken out. Open ground without a
        # rail below, as beside a long bridge, gets rows of slits of its own until the rule holds
        for _ in range(20):
            wide = wide_metal(self.canvas.layout.dbu, shield, cut)
            if wide.is_empty():
                break
            added = []
            for piece in wide.each():
                box = piece.bbox()
                scale = self.canvas.layout.dbu
                left, bottom, right, top = (value * scale for value in (box.left, box.bottom, box.right, box.top))
                spaced = keep_out + [slit.enlarged(SLIT_GAP, SLIT_GAP) for slit in cut + added]
                found = slit_row(snap((bottom + top) / 2), left, right, inside, spaced)
                # between capacitors a row meets a plate, so the slits stand upright in the gaps
                x = left
                while not found and x < right:
                    found = [transposed(slit) for slit in slit_row(snap(x), bottom, top, transposed(inside),
                                                                     [transposed(box) for box in spaced])]
                    x += 0.5
                added += found
            if not added:
                break
            cut += added
        for slit in cut:
            self.canvas.top.shapes(self.canvas.layout.layer(134, 24)).insert(slit)

        wide = wide_metal(self.canvas.layout.dbu, shield, cut)
        if not wide.is_empty():
            box = wide.bbox()
            scale = self.canvas.layout.dbu
            raise RuntimeError(f"the shield keeps TopMetal2 wider than {SLIT_FREE:g} um near "
                               f"({box.left * scale:.1f}, {box.bottom * scale:.1f}) um after {len(cut)} slits")


def slit_row(y, left, right, inside, keep_out):
    cut = []
    x = left
    while x + 2 * SLIT < right:
        length = min(SLIT_LENGTH, right - x)
        slit = db.DBox(snap(x), y - SLIT / 2, snap(x + length), y + SLIT / 2)
        if inside.contains(slit.p1) and inside.contains(slit.p2) and not any(slit.overlaps(box) for box in keep_out):
            cut.append(slit)
            x += length + SLIT_GAP
        else:
            x += 0.5
    return cut


def transposed(box):
    return db.DBox(box.bottom, box.left, box.top, box.right)


def wide_metal(dbu, shield, cut):
    scale = 1 / dbu
    metal = db.Region(db.Box(round(shield.left * scale), round(shield.bottom * scale), round(shield.right * scale),
                             round(shield.top * scale)))
    for slit in cut:
        metal -= db.Region(db.Box(round(slit.left * scale), round(slit.bottom * scale), round(slit.right * scale),
                                  round(slit.top * scale)))
    return metal.sized(-round(SLIT_FREE / 2 * scale)).sized(round(SLIT_FREE / 2 * scale))


def switch(canvas, name, size, centre, top, gate_label, tie):
    """One node switch in its own tap ring, centred on centre with the ring top at top. Returns the drain landing
    and the ring box."""
    kind = size["kind"]
    device = devices.Mos(canvas, name, kind, size["w"], size["l"], size["ng"])
    tap_kind = "ntap" if kind == "pmos" else "ptap"
    tap = devices.TAP[tap_kind]["width"]
    inner = devices.ring_inner(tap_kind, device.width + 2 * DEVICE_SIDE, RING_PAD_SIDE + device.height + DEVICE_SIDE)
    left = centre - inner[0] / 2 - tap
    bottom = top - inner[1] - 2 * tap
    ring = devices.tap_ring(canvas, tap_kind, left, bottom, inner[0], inner[1])
    device.set_left(left + tap + (inner[0] - device.width) / 2)
    device.place(bottom + tap + RING_PAD_SIDE, "bottom")

    if kind == "pmos":
        box = ring.enlarged(devices.NWELL_OVER_TAP, devices.NWELL_OVER_TAP)
        canvas.box("NWell", box.left, box.bottom, box.right, box.top)
        activ = device.activ
        canvas.box("pSD", activ.left - devices.PSD_OVER_PACTIV, activ.bottom - devices.PSD_OVER_GATE,
                   activ.right + devices.PSD_OVER_PACTIV, activ.top + devices.PSD_OVER_GATE)
    oxide = ring.enlarged(devices.TGO_OVER_ACTIV, devices.TGO_OVER_ACTIV)
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # sources to the ring, drains up
    drains = []
    for index, strip in enumerate(device.strips):
        if index % 2 == 0:
            canvas.box("Metal1", strip.left, strip.top - 0.05, strip.right, ring.top - tap + 0.05)
        else:
            drains.append((snap(strip.center().x), snap(strip.center().y)))

    # gates joined on Metal2 below the device
    ys = [y for _, y in device.pads]
    xs = [x for x, _ in device.pads]
    for x, y in device.pads:
        devices.via(canvas, "Via1", x, y)
    canvas.box("Metal2", min(xs) - devices.PAD / 2, ys[0] - devices.PAD / 2, max(xs) + devices.PAD / 2,
               ys[0] + devices.PAD / 2)
    canvas.label("Metal2", gate_label, xs[0], ys[0])
    canvas.label("Metal1", tie, ring.left + tap / 2, (ring.bottom + ring.top) / 2)
    return drains, ring


def drain_up(canvas, drains, spine, node_y):
    """The drain to the plate node's TopMetal1: a Metal4 wire from the device to a TopVia1 under the spine."""
    if len(drains) != 1:
        raise ValueError(f"a node switch with {len(drains)} drain strips, the layout joins one")
    x, y = drains[0]
    if not spine[0] + TOP_VIA1 / 2 + 0.42 <= x <= spine[1] - TOP_VIA1 / 2 - 0.42:
        raise ValueError(f"drain at x = {x:.3f} um is not under the spine from {spine[0]:.3f} to {spine[1]:.3f} um")
    canvas.square("Metal1", x, y, devices.STRIP_LANDING)
    devices.stack(canvas, x, y, "Metal1", "Metal4")
    for end in (y, node_y):
        canvas.square("Metal4", x, end, devices.PAD)
    canvas.box("Metal4", x - devices.WIRE / 2, min(y, node_y), x + devices.WIRE / 2, max(y, node_y))
    devices.via(canvas, "Via4", x, node_y)
    canvas.square("Metal5", x, node_y, TOP_VIA1 + 2 * TOP_VIA1_M5 + 0.1)
    canvas.square("TopVia1", x, node_y, TOP_VIA1)


def build(netlist_path, out_path):
    units, unit, bridge, switches = read_netlist(netlist_path)
    canvas = devices.Canvas(CELL)
    array = Array(canvas, units, unit, bridge)

    wires = array.draw_cells()
    array.draw_bridge()
    array.draw_nets()
    bus_bottom = array.draw_wires(wires)

    # node switches below the spines: the MSB hold PMOS in a VDDA n-well, the LSB reset NMOS in a VSS ring
    first = {"MSB": array.channels[0], "LSB": array.channels[1]}
    landing = {}
    for net, name, gate, tie in (("MSB", "mmsb_init", "MSBINITN", "VDDA"), ("LSB", "mlsb_init", "LSBINIT", "VSS")):
        spine = array.spine[net]
        node_x = snap((spine[0] + spine[1]) / 2)
        node_y = snap((first[net].line[0] + first[net].line[1]) / 2)
        ring_top = first[net].rail_low[0] - SWITCH_GAP
        drains, ring = switch(canvas, name, switches[name], node_x, ring_top, gate, tie)
        drain_up(canvas, drains, spine, node_y)
        landing[net] = ring

    # the reset switch's ring reaches the ground TopMetal1 above it through a stack on its top side
    ring = landing["LSB"]
    tap = devices.TAP["ptap"]["width"]
    x = snap(array.guard["LSB"][0] + RAIL / 2)
    y = snap(ring.top - tap / 2)
    canvas.box("Metal1", ring.right - tap, y - tap / 2, x + 0.5, y + tap / 2)
    devices.stack(canvas, x, y, "Metal1", "Metal5")
    canvas.square("Metal5", x, y, TOP_VIA1 + 2 * TOP_VIA1_M5 + 0.1)
    canvas.square("TopVia1", x, y, TOP_VIA1)
    guard_bottom = first["LSB"].rail_low[0]
    array.tm1(array.guard["LSB"][0], y - RAIL / 2, array.guard["LSB"][1], guard_bottom + 0.01, GROUND)

    array.draw_ground()

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    canvas.layout.write(out_path)
    extent = canvas.extent()
    print(f"{CELL}: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2, pitch {PITCH} um, "
          f"bus bottom at {bus_bottom:.2f} um, written to {out_path}")


def main():
    # klayout -rd puts netlist and out among the globals
    netlist_path = globals().get("netlist")
    out_path = globals().get("out")
    if not netlist_path or not out_path:
        raise RuntimeError("usage: klayout -zz -r gigcap/layout/cdac.py -rd netlist=FILE.spice -rd out=FILE.gds")
    build(netlist_path, out_path)


main()
