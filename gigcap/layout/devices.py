import math

import klayout.db as db

GRID = 0.005
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25

CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

VIA = 0.19
VIA_END = 0.05
WIRE = 0.2
PAD = 0.39
CONT = 0.16
# a Via1 landing on a narrow strip also has to reach the Metal1 minimum area
STRIP_LANDING = 0.31

# gate contact, reaching past the poly end cap
GATE_PAD_WIDTH = 0.5
GATE_PAD_LENGTH = 0.52
GATE_M1 = 0.3

# tap rings; ntap1 is 1 um wide, the width that the drawn-layout traps of signoff give for NBL.a
CONT_PITCH = 0.34
SEGMENT_SPARE = 0.04
TAP = {
    "ntap": {"pcell": "ntap1", "width": 1.0, "max": 10.0},
    "ptap": {"pcell": "ptap1", "width": 0.78, "max": 1000.0},
}

NWELL_OVER_TAP = 0.62
TGO_OVER_ACTIV = 0.3
PSD_OVER_PACTIV = 0.18
PSD_OVER_GATE = 0.4


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        if db.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    def index(self, layer, datatype=None):
        number, default = LAYERS[layer]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index(layer)).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        shapes = self.top.shapes(self.index(layer, LABEL_DATATYPE))
        shapes.insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"PCell {name} could not be created with {params}")
        return cell

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def boxes(self, cell, layer):
        found = []
        for shape in cell.shapes(self.index(layer)).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(shape.dbbox())
        return found

    def extent(self):
        return self.top.dbbox()


def via(canvas, cut, x, y):
    canvas.square(cut, x, y, VIA)


def stack(canvas, x, y, lower, upper):
    first = METALS.index(lower)
    last = METALS.index(upper)
    for level in range(first + 1, last + 1):
        via(canvas, CUT_BELOW[METALS[level]], x, y)
        if level < last:
            canvas.square(METALS[level], x, y, PAD)


def vertical_wire(canvas, layer, x, y_from, y_to, width=WIRE):
    low, high = sorted((y_from, y_to))
    canvas.box(layer, x - width / 2, low - VIA / 2 - VIA_END, x + width / 2, high + VIA / 2 + VIA_END)


def check_finger(name, w, ng):
    finger = w / ng
    steps = finger / 0.01
    if finger < 0.3 - 1e-9 and abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name}: finger width {finger:g} um is under 0.3 um and no multiple of 10 nm, "
                         "so the PCell would draw it without contacts")


# nmosHV or pmosHV PCell, with a contacted gate pad drawn at one end of every finger
class Mos:
    def __init__(self, canvas, name, kind, w, l, ng):
        check_finger(name, w, ng)
        self.canvas = canvas
        self.name = name
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        pcell = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
        self.cell = canvas.pcell(pcell, {"w": um(w), "l": um(l), "ng": str(ng)})
        activ = db.DBox()
        for box in canvas.boxes(self.cell, "Activ"):
            activ += box
        self.local_activ = activ
        self.local_strips = sorted(canvas.boxes(self.cell, "Metal1"), key=lambda box: box.left)
        self.local_fingers = sorted(canvas.boxes(self.cell, "GatPoly"), key=lambda box: box.left)
        if len(self.local_strips) != ng + 1 or len(self.local_fingers) != ng:
            raise RuntimeError(f"{name}: PCell gave {len(self.local_strips)} strips and "
                               f"{len(self.local_fingers)} fingers for ng={ng}")
        self.width = activ.width()
        self.height = activ.height()

    def local_pad_x(self, finger):
        # a long gate takes its pad at the left end of the finger, where the cells bring the gate net in
        if finger.width() >= 2 * GATE_PAD_WIDTH:
            return finger.left + GATE_PAD_WIDTH / 2
        return finger.center().x

    def set_left(self, left):
        self.dx = snap(left - self.local_activ.left)
        self.strip_xs = [snap(box.center().x + self.dx) for box in self.local_strips]
        self.pad_xs = [snap(self.local_pad_x(box) + self.dx) for box in self.local_fingers]

    def place(self, bottom, gate_side):
        dx = self.dx
        dy = snap(bottom - self.local_activ.bottom)
        self.canvas.place(self.cell, dx, dy)
        self.activ = self.local_activ.moved(dx, dy)
        self.strips = [box.moved(dx, dy) for box in self.local_strips]
        fingers = [box.moved(dx, dy) for box in self.local_fingers]
        self.pads = [self._gate_pad(finger, x, gate_side) for finger, x in zip(fingers, self.pad_xs)]

    def _gate_pad(self, finger, x, gate_side):
        if gate_side == "top":
            start, end = finger.top, finger.top + GATE_PAD_LENGTH
        else:
            start, end = finger.bottom, finger.bottom - GATE_PAD_LENGTH
        canvas = self.canvas
        canvas.box("GatPoly", x - GATE_PAD_WIDTH / 2, start, x + GATE_PAD_WIDTH / 2, end)
        y = snap((start + end) / 2)
        canvas.square("Cont", x, y, CONT)
        canvas.square("Metal1", x, y, GATE_M1)
        return (x, y)


# Each segment is a whole number of contact pitches plus 0.04 um, so the PCell leaves 0.11 um
# between its end contacts and its edge and contacts of abutted segments stay 0.22 um apart.
def segment_lengths(total, longest):
    most = max(3, int((longest - SEGMENT_SPARE) / CONT_PITCH + 1e-9))
    count = 1
    while True:
        pitches = max(3 * count, math.ceil((total - count * SEGMENT_SPARE) / CONT_PITCH - 1e-9))
        if pitches <= most * count:
            base, extra = divmod(pitches, count)
            return [snap((base + (1 if index < extra else 0)) * CONT_PITCH + SEGMENT_SPARE)
                    for index in range(count)]
        count += 1


def ring_inner(kind, inner_width, inner_height):
    tap = TAP[kind]
    outer = sum(segment_lengths(inner_width + 2 * tap["width"], tap["max"]))
    height = sum(segment_lengths(inner_height, tap["max"]))
    return snap(outer - 2 * tap["width"]), snap(height)


def tap_ring(canvas, kind, left, bottom, inner_width, inner_height):
    tap = TAP[kind]
    width = tap["width"]
    outer_width = inner_width + 2 * width
    rows = segment_lengths(outer_width, tap["max"])
    columns = segment_lengths(inner_height, tap["max"])
    if abs(sum(rows) - outer_width) > 1e-6 or abs(sum(columns) - inner_height) > 1e-6:
        raise ValueError(f"{kind} ring {inner_width:g} x {inner_height:g} is not a size that ring_inner gives")

    top = bottom + width + inner_height
    for y in (bottom, top):
        x = left
        for length in rows:
            canvas.place(canvas.pcell(tap["pcell"], {"w": um(length), "l": um(width)}), x, y)
            x += length
    for x in (left, left + width + inner_width):
        y = bottom + width
        for length in columns:
            canvas.place(canvas.pcell(tap["pcell"], {"w": um(width), "l": um(length)}), x, y)
            y += length

    right = left + outer_width
    outer_top = top + width
    canvas.box("Metal1", left, bottom, right, bottom + width)
    canvas.box("Metal1", left, top, right, outer_top)
    canvas.box("Metal1", left, bottom, left + width, outer_top)
    canvas.box("Metal1", right - width, bottom, right, outer_top)
    return db.DBox(left, bottom, right, outer_top)


def mim(canvas, x, y, w, l):
    cell = canvas.pcell("cmim", {"w": um(w), "l": um(l)})
    mim_box = canvas.boxes(cell, "MIM")[0]
    dx, dy = snap(x - mim_box.left), snap(y - mim_box.bottom)
    canvas.place(cell, dx, dy)
    bottom_plate = canvas.boxes(cell, "Metal5")[0].moved(dx, dy)
    top_plate = canvas.boxes(cell, "TopMetal1")[0].moved(dx, dy)
    return mim_box.moved(dx, dy), bottom_plate, top_plate
