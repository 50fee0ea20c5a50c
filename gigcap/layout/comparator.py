import os
import sys

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from gigcap.layout import devices  # noqa: E402
from gigcap.layout.devices import snap  # noqa: E402

CELL = "comparator"
SUPPLIES = {"VDDA", "VDDD", "VSS"}
EDGE_PORTS = {"IN": "left", "OUT": "right", "AZN": "right", "EN": "right", "ENN": "right"}

# drain, gate, source; the body is the ring that holds the device
CONNECTIONS = {
    "mp1": ("out1", "IN", "sp1"),
    "mn1": ("out1", "IN", "sn1"),
    "mph1": ("sp1", "ENN", "VDDA"),
    "mnf1": ("sn1", "EN", "VSS"),
    "mpz1": ("out1", "AZN", "IN"),
    "mnc1": ("out1", "ENN", "VSS"),
    "mp2": ("out2", "in2", "sp2"),
    "mn2": ("out2", "in2", "sn2"),
    "mph2": ("sp2", "ENN", "VDDA"),
    "mnf2": ("sn2", "EN", "VSS"),
    "mpz2": ("out2", "AZN", "in2"),
    "mnc2": ("out2", "ENN", "VSS"),
    "mni2": ("in2", "ENN", "VSS"),
    "mp3": ("OUT", "out2", "VDDD"),
    "mn3": ("OUT", "out2", "VSS"),
}

# left to right; in2 devices face the coupling capacitor
STAGES = [
    {"pmos": ["mph1", "mp1", "mpz1"], "nmos": ["mnf1", "mn1", "mnc1"], "well": "VDDA"},
    {"pmos": ["mpz2", "mp2", "mph2"], "nmos": ["mni2", "mn2", "mnf2", "mnc2"], "well": "VDDA"},
    {"pmos": ["mp3"], "nmos": ["mn3"], "well": "VDDD"},
]

DEVICE_GAP = 0.8
RING_SIDE = 0.6
RING_PAD_SIDE = 1.0
TRACK_PITCH = 0.48
TRACK_END = 0.3
CHANNEL_MARGIN = 0.45
CHANNEL_MIN = 1.5
CAP_CLEARANCE = 1.0
PLATE_MARGIN = 0.6
TAB = 0.6
# ntap1 rings of VDDA and VDDD carry nBuLay, which needs 3.2 um between nets (NBL.c)
WELL_GAP = 4.0
STAGE_GAP = 1.5
STRAP_VIA_PITCH = 0.6
TOP_VIA = 0.42
TOP_VIA_M5 = 0.1
TOP_METAL1 = 1.64
N_STACK_BELOW_TOP = 0.18
# gate and strip columns share one pitch, which keeps 0.21 um of metal space only from this length up
MIN_LENGTH = 0.44


def read_netlist(path):
    """Device sizes from the generated netlist, so the layout follows whatever the generator wrote."""
    sizes, caps = {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            name = words[0][1:].lower()
            size = {key: float(params[key].removesuffix("u")) for key in ("w", "l")}
            if model == "cap_cmim":
                caps[name] = size
            elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                sizes[name] = size | {"kind": model.removeprefix("sg13_hv_"), "ng": int(params.get("ng", "1"))}
            else:
                raise ValueError(f"{path}: {words[0]} is a {model}, which this layout does not draw")
    missing = sorted(set(CONNECTIONS) - set(sizes))
    if missing or "cc" not in caps:
        raise KeyError(f"{path}: the netlist lacks {', '.join(missing + ['cc'] * ('cc' not in caps))}")
    for name, size in sizes.items():
        expected = "pmos" if name.startswith("mp") else "nmos"
        if size["kind"] != expected:
            raise ValueError(f"{path}: {name} is {size['kind']}, the comparator needs {expected}")
        if size["l"] < MIN_LENGTH:
            raise ValueError(f"{path}: {name} l={size['l']:g} um is under the {MIN_LENGTH:g} um that the "
                             "column routing of this layout can take")
    return sizes, caps["cc"]


def assign_rows(nets):
    # first fit, P-side nets first so that they take the upper rows
    order = sorted(nets, key=lambda net: (-nets[net]["p_share"], nets[net]["span"][0]))
    rows = []
    for net in order:
        low, high = nets[net]["span"]
        # in2 is high impedance, so no overlapping track may sit in a row beside it
        keepout = net == "in2"
        for index in range(len(rows) + 2):
            while index >= len(rows):
                rows.append([])
            if fits(rows, index, low, high, keepout):
                rows[index].append((low, high, net, keepout))
                break
    while rows and not rows[-1]:
        rows.pop()
    assignment = {}
    for index, row in enumerate(rows):
        for _, _, net, _ in row:
            assignment[net] = index
    return assignment, len(rows)


def fits(rows, index, low, high, keepout):
    for neighbour in range(index - 1, index + 2):
        if neighbour < 0 or neighbour >= len(rows):
            continue
        for other_low, other_high, _, other_keepout in rows[neighbour]:
            if neighbour != index and not (keepout or other_keepout):
                continue
            if low < other_high + 2 * TRACK_END and other_low < high + 2 * TRACK_END:
                return False
    return True


def build(netlist_path, out_path):
    sizes, cap = read_netlist(netlist_path)
    canvas = devices.Canvas(CELL)

    mos = {}
    for name in CONNECTIONS:
        size = sizes[name]
        mos[name] = devices.Mos(canvas, name, size["kind"], size["w"], size["l"], int(size["ng"]))

    # ring sizes
    p_height = max(mos[name].height for stage in STAGES for name in stage["pmos"])
    n_height = max(mos[name].height for stage in STAGES for name in stage["nmos"])
    p_inner_height = RING_PAD_SIDE + p_height + RING_SIDE
    n_inner_height = RING_PAD_SIDE + n_height + RING_SIDE
    rings = []
    for stage in STAGES:
        ring = {}
        for side, kind, height in (("pmos", "ntap", p_inner_height), ("nmos", "ptap", n_inner_height)):
            names = stage[side]
            width = sum(mos[name].width for name in names) + DEVICE_GAP * (len(names) - 1) + 2 * RING_SIDE
            ring[side] = {"kind": kind, "min": (width, height)}
        rings.append(ring)
    p_inner_height = devices.ring_inner("ntap", 1.0, p_inner_height)[1]
    n_inner_height = devices.ring_inner("ptap", 1.0, n_inner_height)[1]
    for ring in rings:
        for side, height in (("pmos", p_inner_height), ("nmos", n_inner_height)):
            entry = ring[side]
            entry["inner"] = devices.ring_inner(entry["kind"], entry["min"][0], height)
            entry["outer"] = entry["inner"][0] + 2 * devices.TAP[entry["kind"]]["width"]

    # columns, left to right
    x = 0.0
    cap_left = None
    for index, (stage, ring) in enumerate(zip(STAGES, rings)):
        if index == 1:
            cap_left = x
            x = cap_left + cap_column_width(cap)
        elif index == 2:
            x += WELL_GAP - STAGE_GAP
        column = max(ring["pmos"]["outer"], ring["nmos"]["outer"])
        for side in ("pmos", "nmos"):
            ring[side]["left"] = snap(x + (column - ring[side]["outer"]) / 2)
        x += column + STAGE_GAP
    cell_right = x - STAGE_GAP

    for stage, ring in zip(STAGES, rings):
        for side, gate_side in (("pmos", "bottom"), ("nmos", "top")):
            entry = ring[side]
            tap = devices.TAP[entry["kind"]]["width"]
            cursor = entry["left"] + tap + RING_SIDE
            for name in stage[side]:
                mos[name].set_left(cursor)
                cursor += mos[name].width + DEVICE_GAP

    # capacitor column
    cap_x = {}
    cap_x["out1"] = snap(cap_left + TAB / 2)
    cap_x["mim"] = snap(cap_left + CAP_CLEARANCE + PLATE_MARGIN)
    cap_x["in2"] = snap(cap_x["mim"] + cap["w"] + PLATE_MARGIN + CAP_CLEARANCE + TOP_VIA / 2 + TOP_VIA_M5)

    # channel tracks
    terminals = []
    for stage in STAGES:
        for side in ("pmos", "nmos"):
            for name in stage[side]:
                device = mos[name]
                drain, gate, source = CONNECTIONS[name]
                for index, x in enumerate(device.strip_xs):
                    net = source if index % 2 == 0 else drain
                    terminals.append({"net": net, "side": side, "x": x})
                for x in device.pad_xs:
                    terminals.append({"net": gate, "side": side, "x": x})
    terminals.append({"net": "out1", "side": "cap", "x": cap_x["out1"]})
    terminals.append({"net": "in2", "side": "cap", "x": cap_x["in2"]})

    nets = {}
    for terminal in terminals:
        if terminal["net"] in SUPPLIES:
            continue
        entry = nets.setdefault(terminal["net"], {"xs": [], "pmos": 0, "nmos": 0, "cap": 0})
        entry["xs"].append(terminal["x"])
        entry[terminal["side"]] += 1
    for net, entry in nets.items():
        low, high = min(entry["xs"]), max(entry["xs"])
        if EDGE_PORTS.get(net) == "left":
            low = 0.0
        if EDGE_PORTS.get(net) == "right":
            high = cell_right
        entry["span"] = (low, high)
        entry["p_share"] = entry["pmos"] / max(1, entry["pmos"] + entry["nmos"])
    row_of, row_count = assign_rows(nets)

    # rows, bottom to top
    n_tap = devices.TAP["ptap"]["width"]
    p_tap = devices.TAP["ntap"]["width"]
    n_bottom = 0.0
    n_top = n_bottom + n_inner_height + 2 * n_tap
    channel = max(CHANNEL_MIN, (row_count - 1) * TRACK_PITCH + 2 * CHANNEL_MARGIN)
    p_bottom = snap(n_top + channel)
    track_y = {net: snap(p_bottom - CHANNEL_MARGIN - row * TRACK_PITCH) for net, row in row_of.items()}

    # devices and rings
    for stage, ring in zip(STAGES, rings):
        entry = ring["pmos"]
        entry["box"] = devices.tap_ring(canvas, "ntap", entry["left"], p_bottom, entry["inner"][0], entry["inner"][1])
        for name in stage["pmos"]:
            mos[name].place(p_bottom + p_tap + RING_PAD_SIDE, "bottom")
        entry = ring["nmos"]
        entry["box"] = devices.tap_ring(canvas, "ptap", entry["left"], n_bottom, entry["inner"][0], entry["inner"][1])
        for name in stage["nmos"]:
            mos[name].place(n_top - n_tap - RING_PAD_SIDE - mos[name].height, "top")

    # wells and implants
    for stage, ring in zip(STAGES, rings):
        box = ring["pmos"]["box"].enlarged(devices.NWELL_OVER_TAP, devices.NWELL_OVER_TAP)
        canvas.box("NWell", box.left, box.bottom, box.right, box.top)
        activ = db.DBox()
        for name in stage["pmos"]:
            activ += mos[name].activ
        canvas.box("pSD", activ.left - devices.PSD_OVER_PACTIV, activ.bottom - devices.PSD_OVER_GATE,
                   activ.right + devices.PSD_OVER_PACTIV, activ.top + devices.PSD_OVER_GATE)
    oxide = db.DBox()
    for ring in rings:
        oxide += ring["pmos"]["box"]
        oxide += ring["nmos"]["box"]
    oxide = oxide.enlarged(devices.TGO_OVER_ACTIV, devices.TGO_OVER_ACTIV)
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # terminals to rings and tracks
    for stage, ring in zip(STAGES, rings):
        for side, tie in (("pmos", stage["well"]), ("nmos", "VSS")):
            ring_box = ring[side]["box"]
            tap = devices.TAP[ring[side]["kind"]]["width"]
            for name in stage[side]:
                device = mos[name]
                drain, gate, source = CONNECTIONS[name]
                for index, strip in enumerate(device.strips):
                    net = source if index % 2 == 0 else drain
                    x = snap(strip.center().x)
                    if net == tie:
                        if side == "pmos":
                            canvas.box("Metal1", strip.left, strip.top - 0.05, strip.right, ring_box.top - tap + 0.05)
                        else:
                            canvas.box("Metal1", strip.left, ring_box.bottom + tap - 0.05, strip.right, strip.bottom + 0.05)
                        continue
                    if net in SUPPLIES:
                        raise ValueError(f"{name} reaches {net} inside a ring tied to {tie}")
                    if side == "pmos":
                        y = snap(strip.center().y)
                    else:
                        y = snap(min(strip.center().y, device.activ.top - N_STACK_BELOW_TOP))
                    canvas.square("Metal1", x, y, devices.STRIP_LANDING)
                    connect(canvas, side, x, y, track_y[net])
                for x, y in device.pads:
                    connect(canvas, side, x, y, track_y[gate])

    for net, entry in nets.items():
        low, high = entry["span"]
        extend_low = 0.0 if EDGE_PORTS.get(net) == "left" else TRACK_END
        extend_high = 0.0 if EDGE_PORTS.get(net) == "right" else TRACK_END
        canvas.box("Metal3", low - extend_low, track_y[net] - devices.WIRE / 2,
                   high + extend_high, track_y[net] + devices.WIRE / 2)

    # coupling capacitor, centred between its two tracks
    middle = (track_y["out1"] + track_y["in2"]) / 2
    mim_bottom = snap(middle - cap["l"] / 2)
    _, bottom_plate, top_plate = devices.mim(canvas, cap_x["mim"], mim_bottom, cap["w"], cap["l"])

    y = track_y["out1"]
    x = cap_x["out1"]
    devices.stack(canvas, x, y, "Metal3", "Metal5")
    half = TAB / 2
    tab = clamp(y, bottom_plate.bottom + half, bottom_plate.top - half)
    canvas.box("Metal5", x - half, tab - half, bottom_plate.left + PLATE_MARGIN, tab + half)
    canvas.box("Metal5", x - half, min(y, tab) - half, x + half, max(y, tab) + half)

    y = track_y["in2"]
    x = cap_x["in2"]
    devices.stack(canvas, x, y, "Metal3", "Metal5")
    canvas.square("Metal5", x, y, TOP_VIA + 2 * TOP_VIA_M5)
    canvas.square("TopVia1", x, y, TOP_VIA)
    half = TOP_METAL1 / 2
    band = clamp(y, top_plate.bottom + half, top_plate.top - half)
    canvas.box("TopMetal1", top_plate.center().x, band - half, x + half, band + half)
    canvas.box("TopMetal1", x - half, min(y, band) - half, x + half, max(y, band) + half)

    # supply straps
    straps = {
        "VDDA": [ring["pmos"]["box"] for stage, ring in zip(STAGES, rings) if stage["well"] == "VDDA"],
        "VDDD": [ring["pmos"]["box"] for stage, ring in zip(STAGES, rings) if stage["well"] == "VDDD"],
        "VSS": [ring["nmos"]["box"] for ring in rings],
    }
    for net, boxes in straps.items():
        edge = "top" if net != "VSS" else "bottom"
        tap = p_tap if net != "VSS" else n_tap
        low = min(box.left for box in boxes)
        high = max(box.right for box in boxes)
        y1 = boxes[0].top - tap if edge == "top" else boxes[0].bottom
        canvas.box("Metal2", low, y1, high, y1 + tap)
        for box in boxes:
            count = int((box.width() - 2 * tap) / STRAP_VIA_PITCH)
            start = box.center().x - (count - 1) * STRAP_VIA_PITCH / 2
            for index in range(count):
                devices.via(canvas, "Via1", start + index * STRAP_VIA_PITCH, y1 + tap / 2)
        canvas.label("Metal2", net, low + tap, y1 + tap / 2)

    # edge ports
    extent = canvas.extent()
    for net, edge in EDGE_PORTS.items():
        low, high = nets[net]["span"]
        if edge == "left":
            canvas.box("Metal3", extent.left, track_y[net] - devices.WIRE / 2, low, track_y[net] + devices.WIRE / 2)
            canvas.label("Metal3", net, extent.left + 0.1, track_y[net])
        else:
            canvas.box("Metal3", high, track_y[net] - devices.WIRE / 2, extent.right, track_y[net] + devices.WIRE / 2)
            canvas.label("Metal3", net, extent.right - 0.1, track_y[net])

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    canvas.layout.write(out_path)
    extent = canvas.extent()
    print(f"{CELL}: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2, "
          f"{row_count} channel tracks, written to {out_path}")


def clamp(value, low, high):
    if low > high:
        return (low + high) / 2
    return min(max(value, low), high)


def cap_column_width(cap):
    return (CAP_CLEARANCE + PLATE_MARGIN + cap["w"] + PLATE_MARGIN + CAP_CLEARANCE + TOP_VIA / 2 + TOP_VIA_M5
            + TOP_METAL1 / 2 + CAP_CLEARANCE)


def connect(canvas, side, x, y, track):
    if side == "pmos":
        devices.via(canvas, "Via1", x, y)
        devices.vertical_wire(canvas, "Metal2", x, y, track)
        devices.via(canvas, "Via2", x, track)
    else:
        devices.stack(canvas, x, y, "Metal1", "Metal4")
        devices.vertical_wire(canvas, "Metal4", x, y, track)
        devices.via(canvas, "Via3", x, track)


def main():
    # klayout -rd puts netlist and out among the globals
    netlist_path = globals().get("netlist")
    out_path = globals().get("out")
    if not netlist_path or not out_path:
        raise RuntimeError("usage: klayout -zz -r gigcap/layout/comparator.py -rd netlist=FILE.spice -rd out=FILE.gds")
    build(netlist_path, out_path)


main()
