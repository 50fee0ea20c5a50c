import os
import random
from collections import defaultdict

import klayout.db as db

PITCH = 34.0
UNIT = 20.2
BRIDGE = (20.2, 21.9)
RIM = 0.6
INSET = 0.02
HALF = UNIT / 2 - INSET
VMIM = 0.42

# channel between two rows of plates, from the lower plate up
G1, RAIL, G2, LINE = 3.0, 1.0, 2.42, 1.0
WIDTH = 2 * (G1 + RAIL + G2) + LINE
RUNG = 8.0
STUB, STUB_GAP = 2.0, 1.5
WIRE, WIRE_PITCH, WIRE_MARGIN = 0.5, 1.0, 0.8
SOUTH = 5.0
SPINE, SPINE_GAP, GUARD_GAP, GUARD = 1.0, 5.0, 2.0, 1.0
CUT1, CUT2 = 0.42, 0.9

LAYERS = {"MIM": (36, 0), "Vmim": (129, 0), "Metal1": (8, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
          "TopMetal2 slit": (134, 24)}
BITS = [("P9", "MSB", 16), ("P8", "MSB", 8), ("P7", "MSB", 4), ("P6", "MSB", 2), ("P5", "MSB", 1),
        ("P4", "LSB", 16), ("P3", "LSB", 8), ("P2", "LSB", 4), ("P1", "LSB", 2), ("P0", "LSB", 1),
        ("PT", "LSB", 1)]
NET = {bit: net for bit, net, _ in BITS}
CENTRE = {(3, 4): "P5", (4, 4): "P0", (3, 3): "PT", (4, 3): "spare"}
RING = [(i, j) for i in range(-1, 9) for j in range(-1, 9) if not (0 <= i < 8 and 0 <= j < 8)]
PORTS = "MSB LSB P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 PT MSBINITN LSBINIT VDDA VSS".split()
SPINE_MSB_EAST = -PITCH - HALF - SPINE_GAP
SPINE_LSB_WEST = 8 * PITCH + HALF + SPINE_GAP
BRIDGE_X = 3.5 * PITCH
BRIDGE_Y = 9 * PITCH + BRIDGE[1] / 2 - INSET - HALF


def placement():
    roles = dict(CENTRE)
    pairs = sorted({min((i, j), (7 - i, 7 - j)) for i in range(8) for j in range(8) if (i, j) not in CENTRE})
    bits = [bit for bit, _, count in BITS for _ in range(count // 2)]
    random.Random(7).shuffle(bits)
    for (i, j), bit in zip(pairs, bits):
        roles[(i, j)] = roles[(7 - i, 7 - j)] = bit
    return roles


def first(roles, bit):
    return min(key for key, role in roles.items() if role == bit)


def channel(k):
    """Rails and line of channel k, which lies above plate row k - 1."""
    base = (k - 1) * PITCH + HALF if k <= 9 else BRIDGE_Y + BRIDGE[1] / 2 - INSET
    rail_lo = (base + G1, base + G1 + RAIL)
    line = (rail_lo[1] + G2, rail_lo[1] + G2 + LINE)
    rail_hi = (line[1] + G2, line[1] + G2 + RAIL)
    net = "MSB" if k == 9 else "LSB" if k == 10 else ("MSB" if k % 2 == 0 else "LSB")
    return {"rail_lo": rail_lo, "line": line, "rail_hi": rail_hi, "net": net}


class Drawing:
    def __init__(self):
        self.boxes = defaultdict(list)
        self.texts = defaultdict(list)

    def box(self, layer, x1, y1, x2, y2, net=None, tag=None):
        self.boxes[layer].append({"box": db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)),
                                  "net": net, "tag": tag})

    def text(self, layer, string, x, y, tag=None):
        self.texts[layer].append({"string": string, "x": x, "y": y, "tag": tag})

    def drop(self, tag):
        for store in (self.boxes, self.texts):
            for layer in store:
                store[layer] = [item for item in store[layer] if item["tag"] != tag]


def draw(roles=None, moves=None, ring=True, missing=(), guard_gap=GUARD_GAP, guard_start=None, guard_cuts=(),
         others=(),
         shield=True, shield_west=None, shield_label=True, shield_vias=True, top_on_msb=None, strap=None,
         dropped=(), extra=None, cut_wire=None, dummy_west=PITCH):
    roles = dict(placement() if roles is None else roles)
    moves = moves or {}
    cells = dict(roles)
    if ring:
        cells.update({key: "ring" for key in RING if key not in missing})
    drawing = Drawing()
    gaps = defaultdict(list)
    channels = [channel(k) for k in range(11)]

    # capacitors
    for (i, j), role in sorted(cells.items()):
        dx, dy = moves.get((i, j), (0.0, 0.0))
        x, y = i * PITCH + dx, j * PITCH + dy
        tag = f"cell {i} {j}"
        net = NET.get(role, "VSS")
        if (i, j) == top_on_msb:
            net = "MSB"
        drawing.box("MIM", x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2, tag=tag)
        drawing.box("Vmim", x - VMIM / 2, y - VMIM / 2, x + VMIM / 2, y + VMIM / 2, tag=tag)
        drawing.box("Metal5", x - UNIT / 2 - RIM, y - UNIT / 2 - RIM, x + UNIT / 2 + RIM, y + UNIT / 2 + RIM, tag=tag)
        drawing.box("TopMetal1", x - HALF, y - HALF, x + HALF, y + HALF, net=net, tag=tag)

        if role in NET:
            below, above = channels[j], channels[j + 1]
            if below["net"] == NET[role]:
                drawing.box("TopMetal1", x - STUB / 2, y - HALF, x + STUB / 2, below["line"][1], net=net, tag=tag)
                gaps[(j, "rail_hi")].append(x)
            else:
                drawing.box("TopMetal1", x - STUB / 2, y + HALF, x + STUB / 2, above["line"][0], net=net, tag=tag)
                gaps[(j + 1, "rail_lo")].append(x)
            wire = i * PITCH - UNIT / 2 - RIM - WIRE_MARGIN - WIRE / 2 - j * WIRE_PITCH
            south = -PITCH - UNIT / 2 - RIM - SOUTH
            drawing.box("Metal5", wire - WIRE / 2, y - WIRE / 2, x - UNIT / 2, y + WIRE / 2, tag=tag)
            if cut_wire is not None and cut_wire[0] == (i, j):
                # the wire is broken 2 um above its label, and bridged on Metal4 when cut_wire says so
                low, high = south + 3.0, south + 5.0
                drawing.box("Metal5", wire - WIRE / 2, south, wire + WIRE / 2, low, tag=tag)
                drawing.box("Metal5", wire - WIRE / 2, high, wire + WIRE / 2, y + WIRE / 2, tag=tag)
                if cut_wire[1]:
                    drawing.box("Metal4", wire - WIRE / 2, low - 1.0, wire + WIRE / 2, high + 1.0, tag=tag)
                    for middle in (low - 0.5, high + 0.5):
                        drawing.box("Via4", wire - 0.095, middle - 0.095, wire + 0.095, middle + 0.095, tag=tag)
            else:
                drawing.box("Metal5", wire - WIRE / 2, south, wire + WIRE / 2, y + WIRE / 2, tag=tag)
            drawing.text("Metal5", role, wire, south + WIRE / 2, tag=f"label {i} {j}")
        else:
            drawing.text("Metal5", "VSS", x, y - UNIT / 4, tag=f"label {i} {j}")
            if (i, j) == top_on_msb:
                drawing.box("TopMetal1", SPINE_MSB_EAST - SPINE, y - STUB / 2, x - HALF, y + STUB / 2, net="MSB",
                            tag=tag)
            elif j == 8:
                drawing.box("TopMetal1", x - STUB / 2, channels[8]["rail_hi"][1], x + STUB / 2, y - HALF,
                            net="VSS", tag=tag)
            else:
                drawing.box("TopMetal1", x - STUB / 2, y + HALF, x + STUB / 2, channels[j + 1]["rail_lo"][0],
                            net="VSS", tag=tag)

    if strap is not None:
        # ties a ring dummy of the west column to the farthest wire of column 0
        i, j = strap
        wire = -UNIT / 2 - RIM - WIRE_MARGIN - WIRE / 2 - 7 * WIRE_PITCH
        y = j * PITCH - UNIT / 4
        drawing.box("Metal5", i * PITCH + UNIT / 2, y - WIRE / 2, wire + WIRE / 2, y + WIRE / 2, tag="strap")
        drawing.drop(f"label {i} {j}")

    # bridge and its dummies
    for dx, role in ((-dummy_west, "dummy"), (0.0, "bridge"), (PITCH, "dummy")):
        x, y = BRIDGE_X + dx, BRIDGE_Y
        tag = f"bridge {dx:g}"
        net = "MSB" if role == "bridge" else "VSS"
        drawing.box("MIM", x - BRIDGE[0] / 2, y - BRIDGE[1] / 2, x + BRIDGE[0] / 2, y + BRIDGE[1] / 2, tag=tag)
        drawing.box("Vmim", x - VMIM / 2, y - VMIM / 2, x + VMIM / 2, y + VMIM / 2, tag=tag)
        drawing.box("Metal5", x - BRIDGE[0] / 2 - RIM, y - BRIDGE[1] / 2 - RIM, x + BRIDGE[0] / 2 + RIM,
                    y + BRIDGE[1] / 2 + RIM, tag=tag)
        bottom = y - BRIDGE[1] / 2 + INSET
        drawing.box("TopMetal1", x - BRIDGE[0] / 2 + INSET, bottom, x + BRIDGE[0] / 2 - INSET,
                    y + BRIDGE[1] / 2 - INSET, net=net, tag=tag)
        if role == "bridge":
            drawing.box("TopMetal1", x - STUB / 2, bottom, x + STUB / 2, channels[9]["line"][1], net=net, tag=tag)
            gaps[(9, "rail_hi")].append(x)
            line = channels[10]["line"]
            drawing.box("Metal5", x - 1.5, y, x + 1.5, line[1], tag=tag)
            for offset in (-0.6, 0.6):
                middle = (line[0] + line[1]) / 2
                drawing.box("TopVia1", x + offset - CUT1 / 2, middle - CUT1 / 2, x + offset + CUT1 / 2,
                            middle + CUT1 / 2, tag=tag)
        else:
            drawing.box("TopMetal1", x - STUB / 2, channels[9]["rail_hi"][1], x + STUB / 2, bottom, net="VSS",
                        tag=tag)
            drawing.text("Metal5", "VSS", x, y - UNIT / 4, tag=f"label {tag}")
    for dx in (-PITCH / 2, PITCH / 2):
        drawing.box("TopMetal1", BRIDGE_X + dx - RUNG / 2, channels[9]["rail_hi"][0], BRIDGE_X + dx + RUNG / 2,
                    channels[10]["rail_lo"][1], net="VSS", tag="bridge rung")

    # spines, guards and caps
    msb_east, lsb_west = SPINE_MSB_EAST, SPINE_LSB_WEST
    msb_west, lsb_east = msb_east - SPINE, lsb_west + SPINE
    msb_bottom, top = channels[0]["line"][0], channels[10]["rail_hi"][1]
    lsb_bottom, lsb_top = channels[1]["line"][0], channels[10]["line"][1]
    drawing.box("TopMetal1", msb_west, msb_bottom, msb_east, top, net="MSB", tag="msb spine")
    drawing.box("TopMetal1", lsb_west, lsb_bottom, lsb_east, lsb_top, net="LSB", tag="lsb spine")
    drawing.text("TopMetal1", "MSB", msb_west + SPINE / 2, 4.5 * PITCH, tag="msb label")
    drawing.text("TopMetal1", "LSB", lsb_west + SPINE / 2, 4.5 * PITCH, tag="lsb label")
    guard_bottom = msb_bottom - 3 if guard_start is None else msb_bottom + guard_start
    start = guard_bottom
    for y, length in sorted(guard_cuts) + [(top, 0.0)]:
        drawing.box("TopMetal1", msb_west - guard_gap - GUARD, start, msb_west - guard_gap, y, net="VSS",
                    tag="msb guard")
        start = y + length
    drawing.box("TopMetal1", msb_west - guard_gap - GUARD, msb_bottom - 3, msb_east + 3, msb_bottom - 2, net="VSS",
                tag="msb cap")
    drawing.box("TopMetal1", lsb_east + GUARD_GAP, lsb_bottom - 3, lsb_east + GUARD_GAP + GUARD, lsb_top + 3,
                net="VSS", tag="lsb guard")
    for y in (lsb_bottom - 3, lsb_top + 2):
        drawing.box("TopMetal1", lsb_west - 3, y, lsb_east + 3, y + 1, net="VSS", tag="lsb cap")
    lines = {net: [c["line"] for c in channels if c["net"] == net] for net in ("MSB", "LSB")}
    breaks = defaultdict(list)
    if top_on_msb is not None:
        breaks["MSB"].append((top_on_msb[1] * PITCH - STUB / 2, top_on_msb[1] * PITCH + STUB / 2))
    bars = {"MSB": (msb_east + 2, msb_east + 3, msb_bottom - 3, top),
            "LSB": (lsb_west - 3, lsb_west - 2, lsb_bottom - 3, lsb_top + 3)}
    for net, (left, right, low, high) in bars.items():
        cuts = sorted((a - STUB_GAP, b + STUB_GAP) for a, b in lines[net] + breaks[net])
        start = low
        for a, b in cuts:
            if a > start:
                drawing.box("TopMetal1", left, start, right, a, net="VSS", tag=f"{net.lower()} bar")
            start = max(start, b)
        if high > start:
            drawing.box("TopMetal1", left, start, right, high, net="VSS", tag=f"{net.lower()} bar")

    # channels
    rail_left, rail_right = msb_east + 2, lsb_west - 2
    for k, c in enumerate(channels):
        if c["net"] == "MSB":
            east = BRIDGE_X + STUB if k == 9 else 7 * PITCH + HALF + 1
            span, block = (msb_west, east), (east + 2, rail_right)
        else:
            west = BRIDGE_X - STUB if k == 10 else -HALF - 1
            span, block = (west, lsb_east), (rail_left, west - 2)
        drawing.box("TopMetal1", span[0], c["line"][0], span[1], c["line"][1], net=c["net"], tag=f"line {k}")
        drawing.box("TopMetal1", block[0], c["rail_lo"][0], block[1], c["rail_hi"][1], net="VSS", tag=f"block {k}")
        for side in ("rail_lo", "rail_hi"):
            low, high = c[side]
            start = rail_left
            for x in sorted(gaps[(k, side)]):
                drawing.box("TopMetal1", start, low, x - STUB / 2 - STUB_GAP, high, net="VSS", tag=f"{side} {k}")
                start = x + STUB / 2 + STUB_GAP
            drawing.box("TopMetal1", start, low, rail_right, high, net="VSS", tag=f"{side} {k}")

    # rungs between the plates of every matrix row
    for i in range(9):
        left, right = (i - 1) * PITCH + HALF, i * PITCH - HALF
        middle = (left + right) / 2
        for j in range(8):
            drawing.box("TopMetal1", middle - RUNG / 2, channels[j]["rail_hi"][0], middle + RUNG / 2,
                        channels[j + 1]["rail_lo"][1], net="VSS", tag=f"rung {i} {j}")

    # other ports
    south = -PITCH - UNIT / 2 - RIM - SOUTH
    for number, port in enumerate(("MSBINITN", "LSBINIT", "VDDA")):
        x, y = -PITCH + 5 * number, south - 5
        drawing.box("Metal1", x - 1, y - 1, x + 1, y + 1, tag=f"pad {port}")
        drawing.text("Metal1", port, x, y, tag=f"pad {port}")
    for distance, y in others:
        x = msb_west - distance
        drawing.box("TopMetal1", x - 1, y - PITCH / 2, x, y + PITCH / 2, net="VDDA", tag="other")
        drawing.text("TopMetal1", "VDDA", x - 0.5, y, tag="other")

    for tag in dropped:
        drawing.drop(tag)

    # ground: a label on every TopMetal1 piece, a TopVia2 on every guard shape, and the shield over all
    ground = db.Region()
    for item in drawing.boxes["TopMetal1"]:
        if item["net"] == "VSS":
            ground.insert(db.Box(round(item["box"].left * 1000), round(item["box"].bottom * 1000),
                                 round(item["box"].right * 1000), round(item["box"].top * 1000)))
    for piece in ground.merged().each():
        box = next(item["box"] for item in drawing.boxes["TopMetal1"] if item["net"] == "VSS"
                   and piece.inside(db.Point(round(item["box"].center().x * 1000),
                                             round(item["box"].center().y * 1000))))
        drawing.text("TopMetal1", "VSS", box.center().x, box.center().y, tag="vss label")
    if shield_vias:
        for item in list(drawing.boxes["TopMetal1"]):
            box = item["box"]
            if item["net"] == "VSS" and item["tag"] and not item["tag"].startswith(("cell", "bridge")) \
                    and box.width() >= 1 and box.height() >= 1:
                x, y = box.center().x, box.center().y
                drawing.box("TopVia2", x - CUT2 / 2, y - CUT2 / 2, x + CUT2 / 2, y + CUT2 / 2, tag="via2")
    if shield:
        extent = db.DBox()
        for item in drawing.boxes["TopMetal1"]:
            extent += item["box"]
        west = extent.left - 1 if shield_west is None else msb_west + shield_west
        drawing.box("TopMetal2", west, extent.bottom - 1, extent.right + 1, top, tag="shield")
        if shield_label:
            drawing.text("TopMetal2", "VSS", BRIDGE_X, 4.5 * PITCH, tag="shield")
    if extra:
        extra(drawing)
    return drawing


def write(drawing, path, name="cdac", nested_boxes=(), nested_texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    # nested shapes sit in a child cell placed off the origin, so a reader must flatten to see them
    child = layout.create_cell(f"{name}_array")
    offset = db.DVector(10.0, 20.0)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(offset)))
    for layer, items in drawing.boxes.items():
        target = child if layer in nested_boxes else cell
        shift = -offset if layer in nested_boxes else db.DVector()
        shapes = target.shapes(layout.layer(*LAYERS[layer]))
        for item in items:
            shapes.insert(item["box"].moved(shift))
    for layer, items in drawing.texts.items():
        number, _ = LAYERS[layer]
        target = child if layer in nested_texts else cell
        shift = -offset if layer in nested_texts else db.DVector()
        shapes = target.shapes(layout.layer(number, 25))
        for item in items:
            shapes.insert(db.DText(item["string"], db.DTrans(db.DVector(item["x"], item["y"]) + shift)))
    layout.write(path)


def netlist(path):
    lines = [".subckt cdac " + " ".join(PORTS)]
    for bit, net, count in BITS:
        lines += [f"xc{bit[0].lower()}{bit[1:].lower()}_{n} {net} {bit} cap_cmim w={UNIT:g}u l={UNIT:g}u"
                  for n in range(count)]
    lines.append(f"xcbridge MSB LSB cap_cmim w={BRIDGE[0]:g}u l={BRIDGE[1]:g}u")
    lines += [f"xcdummy_{n} VSS VSS cap_cmim w={UNIT:g}u l={UNIT:g}u" for n in range(36)]
    lines.append(f"xcspare_0 VSS VSS cap_cmim w={UNIT:g}u l={UNIT:g}u")
    lines += [f"xcbridge_dummy_{n} VSS VSS cap_cmim w={BRIDGE[0]:g}u l={BRIDGE[1]:g}u" for n in range(2)]
    lines.append("xmmsb_init MSB MSBINITN VDDA VDDA sg13_hv_pmos w=18u l=0.45u ng=2")
    lines.append("xmlsb_init LSB LSBINIT VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=1")
    lines.append(".ends cdac")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def swapped(roles, centre_cells, bit):
    """Moves a central pair out in exchange for a pair of bit, so every centroid stays put."""
    roles = dict(roles)
    a, b = centre_cells
    outer = first(roles, bit)
    partner = (7 - outer[0], 7 - outer[1])
    roles[outer], roles[partner] = roles[a], roles[b]
    roles[a] = roles[b] = bit
    return roles


def shift(roles, bit, distance, axis="x"):
    key = first(roles, bit)
    if axis == "x":
        return {key: (distance, 0.0)}
    toward = -1 if channel(key[1])["net"] == NET[bit] else 1
    return {key: (0.0, toward * distance)}


def odd_mim(drawing):
    drawing.box("MIM", 400, 400, 410, 410)


def unknown_label(drawing):
    drawing.text("Metal5", "P10", 0, -UNIT / 4)


def via_on_msb(drawing):
    top = channel(10)["rail_hi"][1]
    drawing.box("TopVia2", SPINE_MSB_EAST - 0.95, top - 40, SPINE_MSB_EAST - 0.05, top - 39.1)


def slit_over_msb(drawing):
    # across the MSB spine beside ring row 8, where no line joins it
    drawing.box("TopMetal2 slit", SPINE_MSB_EAST - SPINE - 0.4, 8 * PITCH - 1.4, SPINE_MSB_EAST + 0.4, 8 * PITCH + 1.4)


def slit_over_ground(drawing):
    # a slit over a rung between two plate columns, where only ground lies below
    middle = 3.5 * PITCH
    drawing.box("TopMetal2 slit", middle - 1.4, 2 * PITCH - 9.0, middle + 1.4, 2 * PITCH + 9.0)


def no_mim(drawing):
    drawing.boxes["MIM"] = []


def label_at(tag, y):
    def move(drawing):
        for item in drawing.texts["Metal5"]:
            if item["tag"] == tag:
                item["y"] = y
    return move


def without(layer, tag):
    def remove(drawing):
        drawing.boxes[layer] = [item for item in drawing.boxes[layer] if item["tag"] != tag]
    return remove


def pad_label_off_metal(drawing):
    # 0.5 um east of the 2 um pad
    for item in drawing.texts["Metal1"]:
        if item["string"] == "MSBINITN":
            item["x"] += 1.5


def stray_ground_label(drawing):
    drawing.text("Metal1", "VSS", -PITCH + 20, -PITCH - UNIT / 2 - RIM - SOUTH - 5)


def bridge_size_in_ring(drawing):
    # ring position (8, 3) drawn at the bridge size, its plates grown to match
    y = 3 * PITCH
    grown = {"MIM": BRIDGE[1] / 2, "Metal5": BRIDGE[1] / 2 + RIM, "TopMetal1": BRIDGE[1] / 2 - INSET}
    for layer, half in grown.items():
        for item in drawing.boxes[layer]:
            box = item["box"]
            if item["tag"] == "cell 8 3" and box.width() > 5:
                item["box"] = db.DBox(box.left, y - half, box.right, y + half)


def unlabelled_others(drawing):
    drawing.texts["TopMetal1"] = [item for item in drawing.texts["TopMetal1"] if item["tag"] != "other"]


def via_on_vdda(drawing):
    # onto the VDDA strip that the case draws 10 um west of the MSB spine
    x, y = SPINE_MSB_EAST - SPINE - 10.5, 4.5 * PITCH
    drawing.box("TopVia2", x - CUT2 / 2, y - CUT2 / 2, x + CUT2 / 2, y + CUT2 / 2)


def variants():
    roles = placement()
    p6, p9 = shift(roles, "P6", 0.22), shift(roles, "P9", 1.76)
    lsb_rail = "rail_lo 3"
    p9_label = "label {} {}".format(*first(roles, "P9"))
    cases = {
        "good": {},
        "ring_one_missing": {"missing": [(8, 5)]},
        "ring_corner_missing": {"missing": [(-1, -1)]},
        "ring_missing": {"ring": False},
        "ring_bottom_on_port": {"strap": (-1, 2)},
        "ring_top_on_msb": {"top_on_msb": (-1, 4)},
        "ring_label_missing": {"dropped": ["label -1 6"]},
        "centroid_p6_0.110": {"moves": p6},
        "centroid_p6_0.101": {"moves": shift(roles, "P6", 0.202)},
        "centroid_p6_0.100": {"moves": shift(roles, "P6", 0.2)},
        "centroid_p6_0.090": {"moves": shift(roles, "P6", 0.18)},
        "centroid_p9_0.110": {"moves": p9},
        "centroid_p9_0.090": {"moves": shift(roles, "P9", 1.44)},
        "centroid_p8_y_0.110": {"moves": shift(roles, "P8", 0.88, "y")},
        "centroid_p8_y_0.090": {"moves": shift(roles, "P8", 0.72, "y")},
        "centroid_p6_0.110_p9_0.050": {"moves": {**p6, **shift(roles, "P9", 0.8)}},
        "centroid_p6_0.050_p9_0.110": {"moves": {**shift(roles, "P6", 0.1), **p9}},
        "centroid_p6_0.090_p9_0.050": {"moves": {**shift(roles, "P6", 0.18), **shift(roles, "P9", 0.8)}},
        "centroid_p6_0.050_p9_0.090": {"moves": {**shift(roles, "P6", 0.1), **shift(roles, "P9", 1.44)}},
        "centre_p5_out": {"roles": swapped(roles, [(3, 4), (4, 3)], "P9")},
        "centre_p0_out": {"roles": swapped(roles, [(4, 4), (3, 3)], "P4")},
        "no_shield": {"shield": False},
        "shield_short": {"shield_west": 0.01},
        "shield_flush": {"shield_west": 0.0},
        "shield_unlabelled": {"shield_label": False},
        "shield_floating": {"shield_vias": False},
        "shield_on_msb": {"extra": via_on_msb},
        "guard_removed": {"dropped": ["msb guard"]},
        "lsb_rail_removed": {"dropped": [lsb_rail]},
        "guard_gap_4.99": {"guard_gap": 4.99},
        "guard_gap_5.01": {"guard_gap": 5.01},
        "guard_gap_5.00": {"guard_gap": 5.0},
        "guard_open_4.99": {"guard_start": 4.99},
        "guard_open_5.01": {"guard_start": 5.01},
        "guard_open_5.00": {"guard_start": 5.0},
        "other_net_4.99": {"others": [(4.99, 4.5 * PITCH)]},
        "other_net_5.01": {"others": [(5.01, 4.5 * PITCH)]},
        "other_net_5.00": {"others": [(5.0, 4.5 * PITCH)]},
        "other_nets_4.5_4.8": {"others": [(4.5, 2.5 * PITCH), (4.8, 6.5 * PITCH)]},
        "other_nets_4.8_4.5": {"others": [(4.8, 2.5 * PITCH), (4.5, 6.5 * PITCH)]},
        "guard_cuts_6_8": {"guard_cuts": [(2 * PITCH, 6.0), (6 * PITCH, 8.0)]},
        "guard_cuts_8_6": {"guard_cuts": [(2 * PITCH, 8.0), (6 * PITCH, 6.0)]},
        "offsets_p6_0.180_p9_0.100": {"moves": {**shift(roles, "P6", 0.18), **shift(roles, "P9", 0.1)}},
        "label_missing_port": {"dropped": [f"label {first(roles, 'P9')[0]} {first(roles, 'P9')[1]}"]},
        "label_missing_msb": {"dropped": ["msb label"]},
        "bridge_dummy_missing": {"dropped": [f"bridge {PITCH:g}", f"label bridge {PITCH:g}"]},
        "bridge_dummy_unlabelled": {"dropped": [f"label bridge {PITCH:g}"]},
        "bridge_dummy_apart": {"dummy_west": 2 * PITCH},
        "bridge_via_missing": {"extra": without("TopVia1", "bridge 0")},
        "vmim_missing": {"extra": without("Vmim", "cell 2 5")},
        "label_on_south_edge": {"extra": label_at(p9_label, -PITCH - UNIT / 2)},
        "label_below_south_edge": {"extra": label_at(p9_label, -PITCH - UNIT / 2 - 0.001)},
        "pad_label_off_metal": {"extra": pad_label_off_metal},
        "pad_missing": {"dropped": ["pad VDDA"]},
        "stray_ground_label": {"extra": stray_ground_label},
        "bridge_size_in_ring": {"extra": bridge_size_in_ring},
        "unlabelled_metal_4.99": {"others": [(4.99, 4.5 * PITCH)], "extra": unlabelled_others},
        "shield_on_vdda": {"others": [(10.0, 4.5 * PITCH)], "extra": via_on_vdda},
        "odd_mim": {"extra": odd_mim},
        "unknown_label": {"extra": unknown_label},
        "no_mim": {"extra": no_mim},
        "slit_over_msb": {"extra": slit_over_msb},
        "slit_over_ground": {"extra": slit_over_ground},
        "wire_bridged_on_metal4": {"cut_wire": (first(roles, "P9"), True)},
        "wire_cut": {"cut_wire": (first(roles, "P9"), False)},
        "hierarchical": {"nested_boxes": ("MIM", "Vmim", "Metal5", "TopMetal1")},
        "label_in_subcell": {"nested_texts": ("Metal5",)},
    }
    return cases


def main():
    # klayout -rd puts out among the globals
    folder = globals().get("out")
    if not folder:
        raise RuntimeError("usage: klayout -zz -r tests/cases/cdac_layouts.py -rd out=FOLDER")
    os.makedirs(folder, exist_ok=True)
    netlist(os.path.join(folder, "cdac.spice"))
    for name, options in variants().items():
        nesting = {key: options.pop(key) for key in ("nested_boxes", "nested_texts") if key in options}
        write(draw(**options), os.path.join(folder, f"{name}.gds"), **nesting)
    write(draw(), os.path.join(folder, "renamed.gds"), name="cdac_old")

    with open(os.path.join(folder, "good.gds"), "rb") as handle:
        good = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(good[:len(good) // 2])
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(random.Random(1).randbytes(len(good)))
    with open(os.path.join(folder, "empty.gds"), "wb") as handle:
        handle.write(b"")


main()
