import os
from dataclasses import dataclass, field

import klayout.db as db

from gigcap.layout import devices
from gigcap.layout.devices import snap

GROUND = "VSS"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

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
# ntap1 draws its nBuLay 0.24 um past the ring, and nBuLay of one net needs 1.5 um (NBL.b)
RING_GAP = 2.0
STAGE_GAP = 1.5
STRAP_VIA_PITCH = 0.6
TOP_VIA = 0.42
TOP_VIA_M5 = 0.1
TOP_METAL1 = 1.64
TOP_METAL1_SPACE = 1.64
N_STACK_BELOW_TOP = 0.18
# gate and strip columns share one pitch, which keeps 0.21 um of metal space only from this length up
MIN_LENGTH = 0.44

# Metal4 columns (NMOS risers, pins, top-plate vias) keep this pitch, two 0.39 um pads and 0.21 um apart
COLUMN_PITCH = 0.6
SEARCH_STEP = 0.05
ISLAND = TOP_VIA + 2 * TOP_VIA_M5
# TopMetal1 keeps 0.6 um from a MIM that it does not cover (MIM.e), the riser over an island too
MIM_SPACE = 0.6
ISLAND_OFFSET = TOP_METAL1 / 2 + 0.1
PLATE_VIA_PITCH = 2.0


@dataclass
class Transistor:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Capacitor:
    name: str
    w: float
    l: float
    top: str
    bottom: str


@dataclass
class Stage:
    pmos: list
    nmos: list


@dataclass
class Cell:
    name: str
    stages: list
    supplies: tuple = ("VDDA", GROUND)
    # signal port and the edge it leaves by: left or right on Metal3, top or bottom on Metal4
    ports: dict = field(default_factory=dict)
    # capacitor and the index of the stage to the right of its MIM column
    columns: dict = field(default_factory=dict)
    # capacitor and the index of the stage that it covers, bottom plate on a supply strap
    over: dict = field(default_factory=dict)
    # high-impedance nets, whose neighbouring rows keep off their span
    quiet: frozenset = frozenset()


def read_netlist(path):
    transistors, capacitors = {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop() if nodes else ""
            name = words[0][1:].lower()
            if model not in MODELS and model != "cap_cmim":
                raise ValueError(f"{path}: {words[0]} is a {model}, which this layout does not draw")
            if params.get("m", "1") != "1":
                raise ValueError(f"{path}: {words[0]} has m={params['m']}, which this layout does not draw")
            try:
                w, l = (float(params[key].removesuffix("u")) for key in ("w", "l"))
                ng = int(params.get("ng", "1"))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: {words[0]} has no w and l in um or no whole ng") from None
            if name in transistors or name in capacitors:
                raise ValueError(f"{path}: {words[0]} appears twice")
            if model == "cap_cmim" and len(nodes) == 2:
                capacitors[name] = Capacitor(name, w, l, *nodes)
            elif model in MODELS and len(nodes) == 4:
                transistors[name] = Transistor(name, MODELS[model], w, l, ng, *nodes)
            else:
                raise ValueError(f"{path}: {words[0]} has {len(nodes)} nodes, a {model} takes "
                                 f"{2 if model == 'cap_cmim' else 4}")
    return transistors, capacitors


def check(cell, transistors, capacitors, path):
    placed = [name for stage in cell.stages for name in stage.pmos + stage.nmos]
    drawn = list(cell.columns) + list(cell.over)
    for name in placed:
        if name in capacitors:
            raise ValueError(f"{path}: {name} is a cap_cmim, the {cell.name} layout places a transistor there")
    for name in drawn:
        if name in transistors:
            raise ValueError(f"{path}: {name} is a transistor, the {cell.name} layout places a cap_cmim there")
    missing = [name for name in placed if name not in transistors] + [name for name in drawn if name not in capacitors]
    if missing:
        raise KeyError(f"{path}: the netlist lacks {', '.join(missing)}")
    extra = sorted(set(transistors) - set(placed)) + sorted(set(capacitors) - set(drawn))
    if extra:
        raise ValueError(f"{path}: {', '.join(extra)} has no place in the {cell.name} layout")

    for index, stage in enumerate(cell.stages):
        if not stage.pmos or not stage.nmos:
            raise ValueError(f"{cell.name}: stage {index} needs both PMOS and NMOS")
        for side in ("pmos", "nmos"):
            for name in getattr(stage, side):
                device = transistors[name]
                if device.kind != side:
                    raise ValueError(f"{path}: {name} is {device.kind}, the {cell.name} layout places it "
                                     f"among the {side}")
                if device.l < MIN_LENGTH:
                    raise ValueError(f"{path}: {name} l={device.l:g} um is under the {MIN_LENGTH:g} um that the "
                                     "column routing of this layout can take")
        lifted = [name for name in stage.nmos if transistors[name].bulk != GROUND]
        if lifted:
            raise ValueError(f"{path}: {', '.join(lifted)} has its bulk off {GROUND}, where every ptap ring is tied")
        wells = sorted({transistors[name].bulk for name in stage.pmos})
        if len(wells) != 1 or wells[0] not in cell.supplies or wells[0] == GROUND:
            raise ValueError(f"{path}: the PMOS of stage {index} have bulks {', '.join(wells)}, "
                             "one supply is needed for their well")

    used = {net for device in transistors.values() for net in nets_of(device)}
    used |= {net for capacitor in capacitors.values() for net in (capacitor.top, capacitor.bottom)}
    unused = [net for net in list(cell.ports) + list(cell.supplies) if net not in used]
    if unused:
        raise ValueError(f"{path}: no device reaches {', '.join(unused)}")
    for name, edge in cell.ports.items():
        if edge not in ("left", "right", "top", "bottom"):
            raise ValueError(f"{cell.name}: port {name} leaves by {edge}, not by left, right, top or bottom")

    for name in drawn:
        capacitor = capacitors[name]
        if capacitor.top in cell.supplies:
            raise ValueError(f"{path}: {name} has its top plate on {capacitor.top}, which this layout does not draw")
        if name in cell.columns and capacitor.bottom in cell.supplies:
            raise ValueError(f"{path}: {name} in a MIM column needs signal nets on both plates")
        if name in cell.over and capacitor.bottom not in cell.supplies:
            raise ValueError(f"{path}: {name} over the rows needs its bottom plate on a supply")


def assign_rows(nets, quiet):
    # first fit, P-side nets first so that they take the upper rows
    order = sorted(nets, key=lambda net: (-nets[net]["p_share"], nets[net]["span"][0]))
    rows = []
    for net in order:
        low, high = nets[net]["span"]
        # a quiet net gets no overlapping track in a row beside it
        keepout = net in quiet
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


def free_x(taken, start, low, high):
    steps = int((high - low) / SEARCH_STEP) + 1
    for step in range(2 * steps + 1):
        offset = (step + 1) // 2 * SEARCH_STEP * (1 if step % 2 else -1)
        x = snap(start + offset)
        if low - 1e-9 <= x <= high + 1e-9 and all(abs(x - other) >= COLUMN_PITCH - 1e-9 for other in taken):
            return x
    raise ValueError(f"no free Metal4 column between x = {low:.3f} and {high:.3f} um")


def build(cell, netlist_path, out_path):
    transistors, capacitors = read_netlist(netlist_path)
    check(cell, transistors, capacitors, netlist_path)
    canvas = devices.Canvas(cell.name)
    supplies = set(cell.supplies)
    stages = [{"pmos": stage.pmos, "nmos": stage.nmos, "well": transistors[stage.pmos[0]].bulk}
              for stage in cell.stages]

    mos = {}
    for stage in stages:
        for name in stage["pmos"] + stage["nmos"]:
            device = transistors[name]
            mos[name] = devices.Mos(canvas, name, device.kind, device.w, device.l, device.ng)

    # ring sizes
    p_height = max(mos[name].height for stage in stages for name in stage["pmos"])
    n_height = max(mos[name].height for stage in stages for name in stage["nmos"])
    p_inner_height = RING_PAD_SIDE + p_height + RING_SIDE
    n_inner_height = RING_PAD_SIDE + n_height + RING_SIDE
    rings = []
    for stage in stages:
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

    # stages left to right, each with its columns, capacitors and pins
    column_before = {index: name for name, index in cell.columns.items()}
    covering = {index: [name for name, where in cell.over.items() if where == index] for index in range(len(stages))}
    pin_stage = {}
    for net, edge in cell.ports.items():
        if edge in ("top", "bottom"):
            reached = [index for index, stage in enumerate(stages)
                       if any(net in nets_of(transistors[name]) for name in stage["pmos"] + stage["nmos"])]
            if not reached:
                raise ValueError(f"{cell.name}: port {net} reaches no transistor, so its pin has no stage")
            pin_stage[net] = reached[0]
    taken = []
    cap_left = {}
    plates = {}
    pins = {}
    taps = {}
    tm1_right = None
    x = 0.0
    for index, (stage, ring) in enumerate(zip(stages, rings)):
        if index in column_before:
            cap = capacitors[column_before[index]]
            cap_left[cap.name] = x
            x = x + column_width(cap)
            tm1_right = column_top_x(cap_left[cap.name], cap) + TOP_METAL1 / 2
        elif index > 0:
            x += (WELL_GAP if stage["well"] != stages[index - 1]["well"] else RING_GAP) - STAGE_GAP
        column = max(ring["pmos"]["outer"], ring["nmos"]["outer"])
        if covering[index]:
            needed = sum(plate_span(capacitors[name]) for name in covering[index])
            column = max(column, needed + TOP_METAL1 * (len(covering[index]) - 1))
        for side in ("pmos", "nmos"):
            ring[side]["left"] = snap(x + (column - ring[side]["outer"]) / 2)
        for side in ("pmos", "nmos"):
            entry = ring[side]
            cursor = entry["left"] + devices.TAP[entry["kind"]]["width"] + RING_SIDE
            for name in stage[side]:
                mos[name].set_left(cursor)
                cursor += mos[name].width + DEVICE_GAP
        for name in stage["nmos"]:
            taken += mos[name].strip_xs + mos[name].pad_xs
        right = x + column

        # a supply other than the ring's own tie comes in on a track from a ring that carries it
        for side in ("pmos", "nmos"):
            tie = stage["well"] if side == "pmos" else GROUND
            for name in stage[side]:
                for net in nets_of(transistors[name]):
                    if net in supplies and net != tie and (index, net) not in taps:
                        taps[index, net] = tap_for(net, index, stages, rings, taken)

        # top plates reach their tracks through a Metal5 island right of the bottom plate
        cursor = x if tm1_right is None else max(x, tm1_right + TOP_METAL1)
        for name in covering[index]:
            capacitor = capacitors[name]
            nearest = snap(cursor + plate_span(capacitor) - TOP_METAL1 / 2)
            island = free_x(taken, nearest, nearest, nearest + 50.0)
            taken.append(island)
            plates[name] = {"left": snap(cursor), "island": island}
            tm1_right = island + TOP_METAL1 / 2
            right = max(right, tm1_right)
            cursor = tm1_right + TOP_METAL1

        for net, where in pin_stage.items():
            if where != index:
                continue
            xs = [position for name in stage["pmos"] + stage["nmos"]
                  for position in terminal_xs(mos[name], transistors[name], net)]
            # a crowded stage grows to the right to make room
            reach = right + len(pin_stage) * COLUMN_PITCH
            pins[net] = free_x(taken, snap(sum(xs) / len(xs)), x + COLUMN_PITCH / 2, reach)
            taken.append(pins[net])
            right = max(right, pins[net] + COLUMN_PITCH / 2)

        x = right + STAGE_GAP
    cell_right = x - STAGE_GAP

    # channel tracks
    terminals = []
    for stage in stages:
        for side in ("pmos", "nmos"):
            tie = stage["well"] if side == "pmos" else GROUND
            for name in stage[side]:
                device = mos[name]
                nets = transistors[name]
                for index, x in enumerate(device.strip_xs):
                    net = nets.source if index % 2 == 0 else nets.drain
                    terminals.append({"net": net, "side": side, "x": x, "tie": net == tie})
                for x in device.pad_xs:
                    terminals.append({"net": nets.gate, "side": side, "x": x, "tie": nets.gate == tie})
    for name, left in cap_left.items():
        capacitor = capacitors[name]
        terminals.append({"net": capacitor.bottom, "side": "cap", "x": snap(left + TAB / 2)})
        terminals.append({"net": capacitor.top, "side": "cap", "x": column_top_x(left, capacitor)})
    for name, plate in plates.items():
        terminals.append({"net": capacitors[name].top, "side": "cap", "x": plate["island"]})
    for tap in taps.values():
        terminals.append({"net": tap["net"], "side": tap["side"], "x": tap["x"]})
    for net, x in pins.items():
        terminals.append({"net": net, "side": "pin", "x": x})

    nets = {}
    for terminal in terminals:
        if terminal.get("tie"):
            continue
        entry = nets.setdefault(terminal["net"], {"xs": [], "pmos": 0, "nmos": 0, "cap": 0, "pin": 0})
        entry["xs"].append(terminal["x"])
        entry[terminal["side"]] += 1
    for net, entry in nets.items():
        low, high = min(entry["xs"]), max(entry["xs"])
        if cell.ports.get(net) == "left":
            low = 0.0
        if cell.ports.get(net) == "right":
            high = cell_right
        entry["span"] = (low, high)
        entry["p_share"] = entry["pmos"] / max(1, entry["pmos"] + entry["nmos"])
    row_of, row_count = assign_rows(nets, cell.quiet)

    # rows, bottom to top
    n_tap = devices.TAP["ptap"]["width"]
    p_tap = devices.TAP["ntap"]["width"]
    n_bottom = 0.0
    n_top = n_bottom + n_inner_height + 2 * n_tap
    channel = max(CHANNEL_MIN, (row_count - 1) * TRACK_PITCH + 2 * CHANNEL_MARGIN)
    p_bottom = snap(n_top + channel)
    track_y = {net: snap(p_bottom - CHANNEL_MARGIN - row * TRACK_PITCH) for net, row in row_of.items()}

    # devices and rings
    for stage, ring in zip(stages, rings):
        entry = ring["pmos"]
        entry["box"] = devices.tap_ring(canvas, "ntap", entry["left"], p_bottom, entry["inner"][0], entry["inner"][1])
        for name in stage["pmos"]:
            mos[name].place(p_bottom + p_tap + RING_PAD_SIDE, "bottom")
        entry = ring["nmos"]
        entry["box"] = devices.tap_ring(canvas, "ptap", entry["left"], n_bottom, entry["inner"][0], entry["inner"][1])
        for name in stage["nmos"]:
            mos[name].place(n_top - n_tap - RING_PAD_SIDE - mos[name].height, "top")

    # wells and implants
    for stage, ring in zip(stages, rings):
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
    for stage, ring in zip(stages, rings):
        for side, tie in (("pmos", stage["well"]), ("nmos", GROUND)):
            ring_box = ring[side]["box"]
            tap = devices.TAP[ring[side]["kind"]]["width"]
            for name in stage[side]:
                device = mos[name]
                nets_of_device = transistors[name]
                for index, strip in enumerate(device.strips):
                    net = nets_of_device.source if index % 2 == 0 else nets_of_device.drain
                    x = snap(strip.center().x)
                    if net == tie:
                        if side == "pmos":
                            canvas.box("Metal1", strip.left, strip.top - 0.05, strip.right, ring_box.top - tap + 0.05)
                        else:
                            canvas.box("Metal1", strip.left, ring_box.bottom + tap - 0.05, strip.right,
                                       strip.bottom + 0.05)
                        continue
                    if side == "pmos":
                        y = snap(strip.center().y)
                    else:
                        y = snap(min(strip.center().y, device.activ.top - N_STACK_BELOW_TOP))
                    canvas.square("Metal1", x, y, devices.STRIP_LANDING)
                    connect(canvas, side, x, y, track_y[net])
                for x, y in device.pads:
                    gate = nets_of_device.gate
                    if gate == tie:
                        half = devices.GATE_M1 / 2
                        if side == "pmos":
                            canvas.box("Metal1", x - half, ring_box.bottom + tap - 0.05, x + half, y)
                        else:
                            canvas.box("Metal1", x - half, y, x + half, ring_box.top - tap + 0.05)
                        continue
                    connect(canvas, side, x, y, track_y[gate])
    for tap in taps.values():
        box = rings[tap["stage"]][tap["side"]]["box"]
        width = devices.TAP[rings[tap["stage"]][tap["side"]]["kind"]]["width"]
        y = box.bottom + width / 2 if tap["side"] == "pmos" else box.top - width / 2
        connect(canvas, tap["side"], tap["x"], snap(y), track_y[tap["net"]])

    for net, entry in nets.items():
        low, high = entry["span"]
        extend_low = 0.0 if cell.ports.get(net) == "left" else TRACK_END
        extend_high = 0.0 if cell.ports.get(net) == "right" else TRACK_END
        canvas.box("Metal3", low - extend_low, track_y[net] - devices.WIRE / 2,
                   high + extend_high, track_y[net] + devices.WIRE / 2)

    for name, left in cap_left.items():
        draw_column(canvas, capacitors[name], left, track_y)

    # supply straps
    straps = {}
    for stage, ring in zip(stages, rings):
        straps.setdefault(stage["well"], []).append(ring["pmos"]["box"])
    straps[GROUND] = [ring["nmos"]["box"] for ring in rings]
    spans = {net: (min(box.left for box in boxes), max(box.right for box in boxes)) for net, boxes in straps.items()}
    for net, (low, high) in spans.items():
        for other, (other_low, other_high) in spans.items():
            if other != net and other != GROUND and net != GROUND and low < other_high and other_low < high:
                raise ValueError(f"{cell.name}: the wells of {net} and {other} interleave, so their straps would cross")
    strap_y = {}
    for net, boxes in straps.items():
        edge = "top" if net != GROUND else "bottom"
        tap = p_tap if net != GROUND else n_tap
        low, high = spans[net]
        y1 = boxes[0].top - tap if edge == "top" else boxes[0].bottom
        strap_y[net] = (low, high, y1 + tap / 2)
        canvas.box("Metal2", low, y1, high, y1 + tap)
        for box in boxes:
            count = int((box.width() - 2 * tap) / STRAP_VIA_PITCH)
            start = box.center().x - (count - 1) * STRAP_VIA_PITCH / 2
            for index in range(count):
                devices.via(canvas, "Via1", start + index * STRAP_VIA_PITCH, y1 + tap / 2)
        canvas.label("Metal2", net, low + tap, y1 + tap / 2)

    # capacitors over the rows
    cell_top = max(ring["pmos"]["box"].top for ring in rings)
    strap_columns = list(pins.values())
    for name, plate in plates.items():
        capacitor = capacitors[name]
        low, high, strap = strap_y[capacitor.bottom]
        if capacitor.bottom == GROUND:
            mim_bottom = n_bottom + PLATE_MARGIN
        else:
            mim_bottom = cell_top - PLATE_MARGIN - capacitor.l
        mim, bottom_plate, top_plate = devices.mim(canvas, plate["left"] + PLATE_MARGIN, snap(mim_bottom),
                                                 capacitor.w, capacitor.l)
        first = max(bottom_plate.left, low) + PLATE_VIA_PITCH / 4
        last = min(bottom_plate.right, high) - PLATE_VIA_PITCH / 4
        placed = 0
        for step in range(int((last - first) / PLATE_VIA_PITCH) + 1 if last >= first else 0):
            x = snap(first + step * PLATE_VIA_PITCH)
            if all(abs(x - other) >= COLUMN_PITCH for other in strap_columns):
                devices.stack(canvas, x, strap, "Metal2", "Metal5")
                strap_columns.append(x)
                placed += 1
        if not placed and last >= first:
            # a small plate has one grid place, which a pin can block, so take any free column on the plate
            try:
                x = free_x(strap_columns, first, first, last)
            except ValueError:
                pass
            else:
                devices.stack(canvas, x, strap, "Metal2", "Metal5")
                strap_columns.append(x)
                placed += 1
        if not placed:
            raise ValueError(f"{cell.name}: {name} has no room for a via from its bottom plate down to the "
                             f"{capacitor.bottom} strap")
        draw_island(canvas, plate["island"], track_y[capacitor.top], mim, top_plate)

    # edge ports
    extent = canvas.extent()
    for net, edge in cell.ports.items():
        low, high = nets[net]["span"]
        if edge == "left":
            canvas.box("Metal3", extent.left, track_y[net] - devices.WIRE / 2, low, track_y[net] + devices.WIRE / 2)
            canvas.label("Metal3", net, extent.left + 0.1, track_y[net])
        elif edge == "right":
            canvas.box("Metal3", high, track_y[net] - devices.WIRE / 2, extent.right, track_y[net] + devices.WIRE / 2)
            canvas.label("Metal3", net, extent.right - 0.1, track_y[net])
        else:
            x, y = pins[net], track_y[net]
            end = devices.VIA / 2 + devices.VIA_END
            devices.via(canvas, "Via3", x, y)
            if edge == "top":
                canvas.box("Metal4", x - devices.WIRE / 2, y - end, x + devices.WIRE / 2, extent.top)
                canvas.label("Metal4", net, x, extent.top - 0.1)
            else:
                canvas.box("Metal4", x - devices.WIRE / 2, extent.bottom, x + devices.WIRE / 2, y + end)
                canvas.label("Metal4", net, x, extent.bottom + 0.1)

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    canvas.layout.write(out_path)
    extent = canvas.extent()
    print(f"{cell.name}: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2, "
          f"{row_count} channel tracks, written to {out_path}")


def plate_span(cap):
    # bottom plate, gap, island and the half band of TopMetal1 around it
    return cap.w + 2 * PLATE_MARGIN + ISLAND_OFFSET + TOP_METAL1 / 2


def nets_of(device):
    return (device.drain, device.gate, device.source)


def terminal_xs(mos, device, net):
    xs = [x for index, x in enumerate(mos.strip_xs) if (device.source if index % 2 == 0 else device.drain) == net]
    return xs + (list(mos.pad_xs) if device.gate == net else [])


def tap_for(net, index, stages, rings, taken):
    # VSS lands on the top row of a ptap ring, a well supply on the bottom row of its ntap ring
    side = "nmos" if net == GROUND else "pmos"
    order = sorted(range(len(stages)), key=lambda other: abs(other - index))
    found = [other for other in order if side == "nmos" or stages[other]["well"] == net]
    if not found:
        raise ValueError(f"{net} reaches stage {index}, and no ring is tied to it")
    ring = rings[found[0]][side]
    width = devices.TAP[ring["kind"]]["width"]
    corner = snap(ring["left"] + width / 2)
    x = free_x(taken, corner, corner, ring["left"] + ring["outer"] - width / 2) if side == "nmos" else corner
    if side == "nmos":
        taken.append(x)
    return {"net": net, "side": side, "x": x, "stage": found[0]}


def clamp(value, low, high):
    if low > high:
        return (low + high) / 2
    return min(max(value, low), high)


def column_width(cap):
    return (CAP_CLEARANCE + PLATE_MARGIN + cap.w + PLATE_MARGIN + CAP_CLEARANCE + TOP_VIA / 2 + TOP_VIA_M5
            + TOP_METAL1 / 2 + CAP_CLEARANCE)


def column_top_x(left, cap):
    mim_left = snap(left + CAP_CLEARANCE + PLATE_MARGIN)
    return snap(mim_left + cap.w + PLATE_MARGIN + CAP_CLEARANCE + TOP_VIA / 2 + TOP_VIA_M5)


def draw_column(canvas, cap, left, track_y):
    # MIM centred between its two tracks, bottom plate reached by a Metal5 tab from the left
    mim_left = snap(left + CAP_CLEARANCE + PLATE_MARGIN)
    middle = (track_y[cap.bottom] + track_y[cap.top]) / 2
    mim_bottom = snap(middle - cap.l / 2)
    mim, bottom_plate, top_plate = devices.mim(canvas, mim_left, mim_bottom, cap.w, cap.l)

    y = track_y[cap.bottom]
    x = snap(left + TAB / 2)
    devices.stack(canvas, x, y, "Metal3", "Metal5")
    half = TAB / 2
    tab = clamp(y, bottom_plate.bottom + half, bottom_plate.top - half)
    canvas.box("Metal5", x - half, tab - half, bottom_plate.left + PLATE_MARGIN, tab + half)
    canvas.box("Metal5", x - half, min(y, tab) - half, x + half, max(y, tab) + half)

    draw_island(canvas, column_top_x(left, cap), track_y[cap.top], mim, top_plate)


def draw_island(canvas, x, y, mim, top_plate):
    # Metal5 island off the bottom plate, and a TopMetal1 band from the top plate
    devices.stack(canvas, x, y, "Metal3", "Metal5")
    canvas.square("Metal5", x, y, ISLAND)
    canvas.square("TopVia1", x, y, TOP_VIA)
    half = TOP_METAL1 / 2
    low, high = mim.bottom + MIM_SPACE + half, mim.top - MIM_SPACE - half
    # a riser that leaves the band runs beside the plate's edge, which is a notch when closer than TM1.b
    beside = not low <= y <= high and x - half - top_plate.right < TOP_METAL1_SPACE
    if low <= high and min(top_plate.width(), top_plate.height()) >= TOP_METAL1 and not beside:
        band = clamp(y, low, high)
        bottom, top = band - half, band + half
        start = top_plate.center().x
    else:
        # A top plate narrower than TopMetal1 may be (TM1.a), a MIM too short for a band clear of its
        # corners (MIM.e), or a plate with the riser beside it, is covered whole.
        bottom, top = mim.bottom - MIM_SPACE, mim.top + MIM_SPACE
        start = top_plate.left
    canvas.box("TopMetal1", start, bottom, x + half, top)
    canvas.box("TopMetal1", x - half, min(y - half, bottom), x + half, max(y + half, top))


def connect(canvas, side, x, y, track):
    if side == "pmos":
        devices.via(canvas, "Via1", x, y)
        devices.vertical_wire(canvas, "Metal2", x, y, track)
        devices.via(canvas, "Via2", x, track)
    else:
        devices.stack(canvas, x, y, "Metal1", "Metal4")
        devices.vertical_wire(canvas, "Metal4", x, y, track)
        devices.via(canvas, "Via3", x, track)


def run(cell, names):
    # klayout -rd puts netlist and out among the globals of the cell's script
    netlist_path = names.get("netlist")
    out_path = names.get("out")
    if not netlist_path or not out_path:
        raise RuntimeError(f"usage: klayout -zz -r gigcap/layout/{cell.name}.py -rd netlist=FILE.spice "
                           "-rd out=FILE.gds")
    build(cell, netlist_path, out_path)
