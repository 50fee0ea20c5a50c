import os
import re
import statistics
import sys
import traceback
from collections import defaultdict

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETLIST = os.path.join(ROOT, "build", "netlists", "cdac.spice")
CELL = "cdac"
DBU = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"

MIM = (36, 0)
VMIM = (129, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)
# the kit's slit layer, whose shapes are cut out of TopMetal2
TOP_METAL2_SLIT = (134, 24)
LABEL_DATATYPE = 25
PORT_METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
               "TopMetal2": 134}
PLATE_NETS = ("MSB", "LSB")
GROUND = "VSS"

MATRIX = 8
CENTROID_LIMIT = 0.1
GUARD_DISTANCE = 5.0
# stubs, junctions and corners leave short stretches of edge that face nothing; one longer than the
# guard distance is taken as a missing guard line
OPEN_LIMIT = 5.0
GRID_TOLERANCE = 0.01
# the PCell draws TopMetal1 0.02 um inside the MIM
PLATE_INSET = 0.05
NEAREST_RANGE = 20.0
LISTED = 3
BUCKET = 20000

EXIT_FAILED = 1
EXIT_UNCHECKED = 2


class CheckError(Exception):
    pass


def um(value):
    return f"{value * DBU:.3f}"


def at(x, y):
    return f"({um(x)}, {um(y)})"


def listing(items):
    shown = "; ".join(items[:LISTED])
    return shown + (f"; and {len(items) - LISTED} more" if len(items) > LISTED else "")


# netlist

LENGTH_SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


def length_dbu(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match or match.group(2) not in LENGTH_SCALE:
        raise CheckError(f"{where}: length {text} is not understood")
    return round(float(match.group(1)) * LENGTH_SCALE[match.group(2)] / DBU)


class Netlist:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise CheckError(f"netlist {path}: no such file")
        self.path = path
        self.ports = None
        self.units = {}
        self.ring = self.spares = self.bridge_dummies = self.bridges = 0
        unit_sizes, bridge_sizes = set(), set()

        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
        inside = False
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = len(words) > 1 and words[1] == CELL
                if inside:
                    self.ports = words[2:]
                continue
            if head == ".ends":
                inside = False
                continue
            if not inside or not head.startswith("x"):
                continue
            plain = [word for word in words if "=" not in word]
            if plain[-1].lower() != "cap_cmim":
                continue
            where = f"netlist {path} line {number}"
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(plain) != 4 or "w" not in params or "l" not in params:
                raise CheckError(f"{where}: cap_cmim line is not 'name top bottom cap_cmim w= l='")
            name, top, bottom = head[1:], plain[1], plain[2]
            size = tuple(sorted((length_dbu(params["w"], where), length_dbu(params["l"], where))))

            if (top, bottom) == ("MSB", "LSB"):
                self.bridges += 1
                bridge_sizes.add(size)
            elif top == bottom == GROUND:
                if name.startswith("cbridge_dummy"):
                    self.bridge_dummies += 1
                    bridge_sizes.add(size)
                elif name.startswith("cspare"):
                    self.spares += 1
                    unit_sizes.add(size)
                elif name.startswith("cdummy"):
                    self.ring += 1
                    unit_sizes.add(size)
                else:
                    raise CheckError(f"{where}: dummy {name} is neither cdummy, cspare nor cbridge_dummy")
            elif top in PLATE_NETS and bottom not in (*PLATE_NETS, GROUND):
                entry = self.units.setdefault(bottom, {"top": top, "count": 0})
                if entry["top"] != top:
                    raise CheckError(f"{where}: {bottom} units have top plates on both MSB and LSB")
                entry["count"] += 1
                unit_sizes.add(size)
            else:
                raise CheckError(f"{where}: capacitor {name} from {top} to {bottom} fits no role of the contract")

        if self.ports is None:
            raise CheckError(f"netlist {path}: no .subckt {CELL}")
        missing = [port for port in (*self.units, *PLATE_NETS, GROUND) if port not in self.ports]
        if missing:
            raise CheckError(f"netlist {path}: {', '.join(missing)} not among the ports of {CELL}")
        if len(unit_sizes) != 1 or len(bridge_sizes) != 1 or self.bridges != 1:
            raise CheckError(f"netlist {path}: expected one unit size, one bridge and one bridge size, found "
                             f"{len(unit_sizes)} unit sizes, {self.bridges} bridges, {len(bridge_sizes)} bridge sizes")
        self.unit_size = unit_sizes.pop()
        self.bridge_size = bridge_sizes.pop()
        if self.unit_size == self.bridge_size:
            raise CheckError(f"netlist {path}: unit and bridge have one size, so the layout cannot tell them apart")
        placed = sum(entry["count"] for entry in self.units.values()) + self.spares
        if placed != MATRIX * MATRIX or self.ring != 4 * MATRIX + 4:
            raise CheckError(f"netlist {path}: {placed} units and spares and {self.ring} ring dummies do not fill "
                             f"a {MATRIX} by {MATRIX} matrix and its ring")
        self.singles = [port for port, entry in self.units.items() if entry["count"] == 1]
        if len(self.singles) + self.spares != 4:
            raise CheckError(f"netlist {path}: {len(self.singles)} single units and {self.spares} spares do not "
                             "fill the four central cells")


# layout

def read_layout(path):
    if not path:
        raise CheckError("no GDS given, run with -rd gds=FILE")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: the GDS cannot be read ({str(error).split(' in Layout.read')[0]})")
    if abs(layout.dbu - DBU) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, the contract has {DBU} um")
    cell = layout.cell(CELL)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"{path}: no cell {CELL} (top cells: {tops})")
    if not cell.is_top():
        raise CheckError(f"{path}: {CELL} is not a top cell")
    return layout, cell


class Shapes:
    """Polygons and texts of one layer of the flattened cell."""

    def __init__(self, layout, cell, spec):
        self.spec = spec
        self.region = db.Region()
        self.texts = []
        self.odd = []
        index = layout.find_layer(*spec)
        if index is None:
            return
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                self.texts.append((text.string, text.x, text.y))
            elif shape.polygon is not None:
                self.region.insert(shape.polygon)
            else:
                self.odd.append(shape)


class Plane:
    """Merged polygons of one metal with the labels that lie on each."""

    def __init__(self, name, region, texts):
        self.name = name
        self.polygons = list(region.merged().each())
        self.buckets = defaultdict(list)
        for number, polygon in enumerate(self.polygons):
            for key in self.keys(polygon.bbox()):
                self.buckets[key].append(number)
        self.labels = [set() for _ in self.polygons]
        self.floating = []
        for string, x, y in texts:
            point = db.Point(x, y)
            hits = [number for number in self.candidates(db.Box(point, point))
                    if self.polygons[number].inside(point)]
            for number in hits:
                self.labels[number].add(string)
            if not hits:
                self.floating.append((string, x, y))

    @staticmethod
    def keys(box):
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                yield i, j

    def candidates(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.buckets.get(key, ()))
        return [number for number in sorted(found) if self.polygons[number].bbox().overlaps(box)
                or self.polygons[number].bbox().contains(box.center())]

    def covering(self, box):
        probe = db.Region(box)
        return [number for number in self.candidates(box)
                if box.inside(self.polygons[number].bbox()) and (probe - db.Region(self.polygons[number])).is_empty()]

    def overlapping(self, box):
        probe = db.Region(box)
        return [number for number in self.candidates(box)
                if not (probe & db.Region(self.polygons[number])).is_empty()]

    def region(self, numbers):
        region = db.Region()
        for number in numbers:
            region.insert(self.polygons[number])
        return region


class Nets:
    """Connectivity of Metal5, TopMetal1 and TopMetal2 through TopVia1 and TopVia2."""

    def __init__(self, planes, vias):
        self.parent = {}
        self.links = defaultdict(set)
        for lower, cut, upper in (("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"),
                                  ("TopMetal1", "TopVia2", "TopMetal2")):
            self.connect(planes[lower], vias[cut], planes[upper])
        self.names = defaultdict(set)
        for plane in planes.values():
            for number, labels in enumerate(plane.labels):
                self.names[self.find((plane.name, number))].update(labels)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def connect(self, lower, cuts, upper):
        for number, polygon in enumerate(lower.polygons):
            landed = cuts.overlapping(db.Region(polygon))
            if landed.is_empty():
                continue
            for other in upper.candidates(landed.bbox()):
                if not landed.overlapping(db.Region(upper.polygons[other])).is_empty():
                    a, b = (lower.name, number), (upper.name, other)
                    self.links[a].add(b)
                    self.links[b].add(a)
                    self.parent[self.find(a)] = self.find(b)

    def net(self, node):
        return self.names.get(self.find(node), set())


class Capacitor:
    def __init__(self, box, kind):
        self.box = box
        self.kind = kind
        self.x = box.center().x
        self.y = box.center().y
        self.x_exact = (box.left + box.right) / 2
        self.y_exact = (box.bottom + box.top) / 2
        self.bottom = self.top = None
        self.bottom_plate = self.top_plate = None
        self.top_problem = None
        self.vmim = False
        self.cell = None
        self.place = "outside"
        self.offset = (0.0, 0.0)

    def role(self):
        if self.bottom is None or len(self.bottom) != 1:
            return None
        return next(iter(self.bottom))

    def where(self):
        if self.cell is None:
            return f"at {at(self.x, self.y)} um"
        return f"cell ({self.cell[0]}, {self.cell[1]}) at {at(self.x, self.y)} um"


def names(labels):
    return " and ".join(sorted(labels)) if labels else "no label"


# geometry of the matrix

def clusters(values, gap):
    ordered = sorted(values)
    groups = [[ordered[0]]]
    for value in ordered[1:]:
        if value - groups[-1][-1] > gap:
            groups.append([])
        groups[-1].append(value)
    return [statistics.median(group) for group in groups]


def fit_axis(values, gap, axis):
    lines = clusters(values, gap)
    if len(lines) < 2:
        raise CheckError(f"the unit capacitors form {len(lines)} {axis}, so no pitch can be found")
    steps = [b - a for a, b in zip(lines, lines[1:])]
    rough = statistics.median(steps)
    last = round((lines[-1] - lines[0]) / rough)
    pitch = (lines[-1] - lines[0]) / last
    indexes = [round((line - lines[0]) / pitch) for line in lines]
    worst = max(abs(line - lines[0] - index * pitch) for line, index in zip(lines, indexes))
    if worst > GRID_TOLERANCE / DBU or len(set(indexes)) != len(indexes):
        spacing = ", ".join(um(step) for step in steps)
        raise CheckError(f"the {axis} of unit capacitors are not on one pitch (spacings {spacing} um)")
    return lines[0], pitch


class Check:
    def __init__(self, layout, cell, netlist):
        self.netlist = netlist
        self.results = []
        self.issues = []
        self.ports = set(netlist.ports)

        self.scan_subcells(layout, cell)
        cell.flatten(-1, True)
        self.bbox = cell.bbox()
        layers = {spec: Shapes(layout, cell, spec) for spec in (MIM, VMIM, METAL4, VIA4, METAL5, TOP_VIA1, TOP_METAL1,
                                                                 TOP_VIA2, TOP_METAL2, TOP_METAL2_SLIT)}
        self.labels = {name: Shapes(layout, cell, (number, LABEL_DATATYPE)) for name, number in PORT_METALS.items()}
        self.metals = {name: layers[(number, 0)].region if (number, 0) in layers
                       else Shapes(layout, cell, (number, 0)).region for name, number in PORT_METALS.items()}
        self.scan_content(layers)

        shield = layers[TOP_METAL2].region - layers[TOP_METAL2_SLIT].region
        regions = {"Metal4": layers[METAL4].region, "Metal5": layers[METAL5].region,
                   "TopMetal1": layers[TOP_METAL1].region, "TopMetal2": shield}
        self.planes = {name: Plane(name, region, self.labels[name].texts) for name, region in regions.items()}
        for plane in self.planes.values():
            for string, x, y in plane.floating:
                self.issues.append(f"label {string} at {at(x, y)} um lies on no {plane.name}")
        self.nets = Nets(self.planes, {"Via4": layers[VIA4].region.merged(),
                                       "TopVia1": layers[TOP_VIA1].region.merged(),
                                       "TopVia2": layers[TOP_VIA2].region.merged()})
        self.vmim = layers[VMIM].region
        self.capacitors = self.find_capacitors(layers[MIM].region)
        self.plates()

    def add(self, name, ok, text):
        self.results.append((name, ok, text))

    # unexpected content

    def scan_subcells(self, layout, cell):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != LABEL_DATATYPE or info.layer not in PORT_METALS.values():
                continue
            for child in cell.called_cells():
                texts = [shape.text.string for shape in layout.cell(child).shapes(index).each() if shape.is_text()]
                if texts:
                    strings = ", ".join(sorted(set(texts))[:LISTED])
                    self.issues.append(f"{len(texts)} labels on {info.layer}/{info.datatype} ({strings}) sit in "
                                       f"subcell {layout.cell(child).name}, not in {CELL}")

    def scan_content(self, layers):
        for spec, shapes in layers.items():
            for string, x, y in shapes.texts:
                self.issues.append(f"text {string} on drawing layer {spec[0]}/{spec[1]} at {at(x, y)} um "
                                   f"(labels go on datatype {LABEL_DATATYPE})")
            if shapes.odd:
                self.issues.append(f"{len(shapes.odd)} edge or point shapes on {spec[0]}/{spec[1]}")
        for name, shapes in self.labels.items():
            number = PORT_METALS[name]
            if not shapes.region.is_empty() or shapes.odd:
                self.issues.append(f"{shapes.region.count() + len(shapes.odd)} shapes other than text on "
                                   f"{name} label layer {number}/{LABEL_DATATYPE}")
            for string, x, y in shapes.texts:
                if string not in self.ports:
                    self.issues.append(f"label {string} on {number}/{LABEL_DATATYPE} at {at(x, y)} um is no "
                                       f"port of {CELL}")

    # capacitors and their plates

    def find_capacitors(self, region):
        sizes = {self.netlist.unit_size: "unit", self.netlist.bridge_size: "bridge"}
        found = []
        if region.is_empty():
            self.issues.append(f"no MIM ({MIM[0]}/{MIM[1]}) shapes in {CELL}")
        if region.merged().count() != region.count():
            self.issues.append(f"MIM rectangles overlap ({region.count()} drawn, {region.merged().count()} merged)")
        for polygon in region.each():
            box = polygon.bbox()
            if not polygon.is_box():
                self.issues.append(f"MIM shape at {at(box.center().x, box.center().y)} um is no rectangle")
                continue
            kind = sizes.get(tuple(sorted((box.width(), box.height()))))
            if kind is None:
                self.issues.append(f"MIM rectangle of {um(box.width())} x {um(box.height())} um at "
                                   f"{at(box.center().x, box.center().y)} um is neither unit nor bridge")
                continue
            found.append(Capacitor(box, kind))
        found.sort(key=lambda capacitor: (capacitor.y, capacitor.x))
        return found

    def plates(self):
        metal5, metal1 = self.planes["Metal5"], self.planes["TopMetal1"]
        for capacitor in self.capacitors:
            box = capacitor.box
            under = metal5.covering(box)
            if len(under) == 1:
                capacitor.bottom_plate = under[0]
                # the bottom plate takes the names of its net, which may reach its label through Metal4
                capacitor.bottom = self.nets.net(("Metal5", under[0]))
            plate = box.enlarged(-round(PLATE_INSET / DBU), -round(PLATE_INSET / DBU))
            over = metal1.overlapping(box)
            if not over:
                capacitor.top_problem = "no TopMetal1 over the MIM"
            elif len(over) > 1:
                capacitor.top_problem = f"{len(over)} separate TopMetal1 shapes over the MIM"
            elif not metal1.covering(plate):
                capacitor.top_problem = "TopMetal1 does not cover the MIM"
            else:
                capacitor.top_plate = over[0]
                capacitor.top = metal1.labels[over[0]]
            capacitor.vmim = not self.vmim.interacting(db.Region(box)).is_empty()

    # matrix and ring

    def place(self):
        units = [capacitor for capacitor in self.capacitors if capacitor.kind == "unit"]
        if not units:
            raise CheckError("no unit capacitors")
        gap = self.netlist.unit_size[0] / 2
        x0, pitch_x = fit_axis([unit.x_exact for unit in units], gap, "columns")
        y0, pitch_y = fit_axis([unit.y_exact for unit in units], gap, "rows")
        if abs(pitch_x - pitch_y) > GRID_TOLERANCE / DBU:
            raise CheckError(f"pitch {um(pitch_x)} um in x and {um(pitch_y)} um in y, the contract has one pitch")
        pitch = (pitch_x + pitch_y) / 2

        grid = {}
        for unit in units:
            column = round((unit.x_exact - x0) / pitch)
            row = round((unit.y_exact - y0) / pitch)
            unit.offset = (unit.x_exact - x0 - column * pitch, unit.y_exact - y0 - row * pitch)
            grid.setdefault((column, row), []).append(unit)

        ports = set(self.netlist.units)
        columns = [key[0] for key in grid]
        rows = [key[1] for key in grid]
        scores = {}
        for left in range(min(columns) - MATRIX + 1, max(columns) + 1):
            for bottom in range(min(rows) - MATRIX + 1, max(rows) + 1):
                scores[(left, bottom)] = sum(unit.role() in ports for (column, row), cell in grid.items()
                                             for unit in cell if left <= column < left + MATRIX
                                             and bottom <= row < bottom + MATRIX)
        best = max(scores.values())
        origins = [origin for origin, score in scores.items() if score == best]
        if best == 0:
            raise CheckError("no unit carries a port label on its bottom plate, so the matrix cannot be found")
        if len(origins) > 1:
            raise CheckError(f"the matrix fits {len(origins)} places equally well")
        left, bottom = origins[0]

        self.pitch = pitch
        self.centre = (x0 + (left + (MATRIX - 1) / 2) * pitch, y0 + (bottom + (MATRIX - 1) / 2) * pitch)
        self.cells = {}
        self.origin = (x0 + left * pitch, y0 + bottom * pitch)
        for (column, row), cell in grid.items():
            key = (column - left, row - bottom)
            self.cells[key] = cell
            for unit in cell:
                unit.cell = key
                unit.place = place_of(key)
        return units

    def matrix(self, units):
        problems = []
        for unit in units:
            if unit.place == "outside":
                problems.append(f"unit-size capacitor {unit.where()} lies outside the matrix and its ring")
            if max(abs(unit.offset[0]), abs(unit.offset[1])) > self.pitch / 4:
                problems.append(f"capacitor {unit.where()} is {um(max(map(abs, unit.offset)))} um off the grid")
        for column in range(MATRIX):
            for row in range(MATRIX):
                held = self.cells.get((column, row), [])
                if not held:
                    problems.append(f"matrix cell ({column}, {row}) at {self.point(column, row)} um is empty")
                elif len(held) > 1:
                    problems.append(f"matrix cell ({column}, {row}) holds {len(held)} capacitors")
        offset = max((max(abs(unit.offset[0]), abs(unit.offset[1])) for unit in units), default=0.0)
        if problems:
            self.add("rule 1 matrix", False, listing(problems))
        else:
            self.add("rule 1 matrix", True, f"{MATRIX} by {MATRIX} on a pitch of {um(self.pitch)} um, largest "
                                            f"offset from the grid {um(offset)} um")

    def point(self, column, row):
        return at(self.origin[0] + column * self.pitch, self.origin[1] + row * self.pitch)

    def ring(self):
        problems = []
        empty = 0
        positions = [(column, row) for column in range(-1, MATRIX + 1) for row in range(-1, MATRIX + 1)
                     if place_of((column, row)) == "ring"]
        for key in positions:
            held = self.cells.get(key, [])
            if not held:
                empty += 1
                problems.append(f"ring position {key} at {self.point(*key)} um is empty")
                continue
            if len(held) > 1:
                problems.append(f"ring position {key} holds {len(held)} capacitors")
            for unit in held:
                if unit.bottom is None:
                    problems.append(f"ring dummy {unit.where()} has no Metal5 plate covering its MIM")
                elif unit.bottom != {GROUND}:
                    problems.append(f"ring dummy {unit.where()} has its bottom plate on {names(unit.bottom)}")
                if unit.top != {GROUND}:
                    problems.append(f"ring dummy {unit.where()} has its top plate on "
                                    f"{unit.top_problem or names(unit.top)}")
        if problems:
            summary = f"{empty} of {len(positions)} positions empty; " if empty else ""
            self.add("rule 1 ring", False, summary + listing(problems))
        else:
            self.add("rule 1 ring", True, f"{len(positions)} of {len(positions)} positions hold dummies with both "
                                          f"plates on {GROUND}")

    def centroid(self, units):
        worst = None
        problems = []
        for port, entry in self.netlist.units.items():
            if entry["count"] < 2:
                continue
            members = [unit for unit in units if unit.role() == port]
            if not members:
                problems.append(f"no unit of {port}")
                continue
            x = sum(unit.x_exact for unit in members) / len(members)
            y = sum(unit.y_exact for unit in members) / len(members)
            distance = ((x - self.centre[0]) ** 2 + (y - self.centre[1]) ** 2) ** 0.5 * DBU
            if worst is None or distance > worst[1]:
                worst = (port, distance, x - self.centre[0], y - self.centre[1])
        if worst is None:
            self.add("rule 2 centroid", False, listing(problems) or "no bit of two or more units")
            return
        port, distance, dx, dy = worst
        figure = (f"worst {port} {distance:.3f} um from the centre (dx {um(dx)}, dy {um(dy)} um, "
                  f"limit {CENTROID_LIMIT} um)")
        ok = distance <= CENTROID_LIMIT + 1e-9 and not problems
        self.add("rule 2 centroid", ok, "; ".join(problems + [figure]))

    def centre_cells(self):
        wanted = sorted(self.netlist.singles + ["spare"] * self.netlist.spares)
        middle = (MATRIX // 2 - 1, MATRIX // 2)
        held = []
        for column in middle:
            for row in middle:
                for unit in self.cells.get((column, row), []):
                    role = unit.role()
                    held.append(("spare" if role == GROUND else role or "unlabelled", (column, row)))
        found = sorted(role for role, _ in held)
        text = ", ".join(f"{role} {key}" for role, key in sorted(held, key=lambda item: item[1]))
        if found == wanted:
            self.add("rule 2 centre cells", True, text)
        else:
            missing = [role for role in wanted if role not in found]
            self.add("rule 2 centre cells", False, f"central cells hold {text or 'nothing'}; "
                                                   f"{', '.join(missing) or 'extra units'} not there")

    def counts(self, units):
        bridges = [capacitor for capacitor in self.capacitors if capacitor.kind == "bridge"]
        found = defaultdict(int)
        for unit in units:
            role = unit.role()
            if role in self.netlist.units:
                found[role] += 1
            elif role == GROUND:
                found[{"matrix": "spare", "ring": "ring"}.get(unit.place, "stray dummy")] += 1
            else:
                found["no role"] += 1
        for bridge in bridges:
            if bridge.top == {"MSB"}:
                found["bridge"] += 1
            elif bridge.top == {GROUND} and bridge.bottom == {GROUND}:
                found["bridge dummies"] += 1
            else:
                found["no role"] += 1
        wanted = {port: entry["count"] for port, entry in self.netlist.units.items()}
        wanted.update({"spare": self.netlist.spares, "ring": self.netlist.ring, "bridge": self.netlist.bridges,
                       "bridge dummies": self.netlist.bridge_dummies, "stray dummy": 0, "no role": 0})
        text = ", ".join(f"{name} {found[name]}" + ("" if found[name] == count else f" (netlist {count})")
                         for name, count in wanted.items() if count or found[name])
        self.add("counts", all(found[name] == count for name, count in wanted.items()), text)

    # plates

    def bottom_plates(self):
        if not self.capacitors:
            self.add("rule 3 bottom plates", False, "no capacitors to check")
            return
        problems = []
        south = min(capacitor.box.bottom for capacitor in self.capacitors)
        ports = set(self.netlist.units)
        for capacitor in self.capacitors:
            if capacitor.bottom_plate is None:
                problems.append(f"{capacitor.kind} {capacitor.where()} has no Metal5 plate covering its MIM")
            elif capacitor.kind == "unit" and capacitor.role() not in ports | {GROUND}:
                problems.append(f"unit {capacitor.where()} has Metal5 with {names(capacitor.bottom)}")
            elif capacitor.kind == "bridge" and capacitor.top == {"MSB"} and not capacitor.bottom <= {"LSB"}:
                problems.append(f"bridge {capacitor.where()} has Metal5 with {names(capacitor.bottom)}")
            elif capacitor.kind == "bridge" and capacitor.top == {GROUND} and capacitor.bottom != {GROUND}:
                problems.append(f"bridge dummy {capacitor.where()} has Metal5 with {names(capacitor.bottom)}")
            elif capacitor.kind == "bridge" and not (capacitor.bottom <= {"LSB"} or capacitor.bottom == {GROUND}):
                problems.append(f"bridge-size capacitor {capacitor.where()} has Metal5 with {names(capacitor.bottom)}")
        for string, x, y in self.labels["Metal5"].texts:
            if string in ports and y >= south:
                problems.append(f"label {string} at {at(x, y)} um is not south of the capacitors (y < {um(south)})")
        if problems:
            self.add("rule 3 bottom plates", False, listing(problems))
        else:
            self.add("rule 3 bottom plates", True, f"{len(self.capacitors)} capacitors, each on Metal5 of one "
                                                   f"labelled net, port labels south of y = {um(south)} um")

    def top_plates(self):
        if not self.capacitors:
            self.add("rule 4 top plates", False, "no capacitors to check")
            return
        problems = []
        ports = self.netlist.units
        for capacitor in self.capacitors:
            if not capacitor.vmim:
                problems.append(f"{capacitor.kind} {capacitor.where()} has no Vmim")
            if capacitor.top_problem:
                problems.append(f"{capacitor.kind} {capacitor.where()}: {capacitor.top_problem}")
                continue
            if len(capacitor.top) != 1:
                problems.append(f"{capacitor.kind} {capacitor.where()} has TopMetal1 with {names(capacitor.top)}")
                continue
            role = capacitor.role()
            if capacitor.kind == "unit" and role in ports and capacitor.top != {ports[role]["top"]}:
                problems.append(f"{role} unit {capacitor.where()} has its top plate on {names(capacitor.top)}, "
                                f"the netlist on {ports[role]['top']}")
            if capacitor.kind == "unit" and role == GROUND and capacitor.top != {GROUND}:
                problems.append(f"dummy {capacitor.where()} has its top plate on {names(capacitor.top)}")
        problems += self.bridge_group()
        if problems:
            self.add("rule 4 top plates", False, listing(problems))
        else:
            self.add("rule 4 top plates", True, f"{len(self.capacitors)} capacitors, each under TopMetal1 with one "
                                                f"label, bridge bottom plate on LSB through TopVia1")

    def bridge_group(self):
        problems = []
        group = [capacitor for capacitor in self.capacitors if capacitor.kind == "bridge"]
        bridges = [capacitor for capacitor in group if capacitor.top == {"MSB"}]
        dummies = [capacitor for capacitor in group if capacitor.top == {GROUND} and capacitor.bottom == {GROUND}]
        if len(bridges) != 1:
            return problems + [f"{len(bridges)} bridge-size capacitors with the top plate on MSB"]
        bridge = bridges[0]
        if bridge.bottom_plate is not None:
            landed = set()
            for plane, number in self.nets.links[("Metal5", bridge.bottom_plate)]:
                landed |= self.planes[plane].labels[number]
            if "LSB" not in landed:
                problems.append(f"bridge {bridge.where()} has no TopVia1 from its Metal5 to LSB TopMetal1")
        if hasattr(self, "pitch"):
            ring = db.Box(round(self.origin[0] - 1.5 * self.pitch), round(self.origin[1] - 1.5 * self.pitch),
                          round(self.origin[0] + (MATRIX + 0.5) * self.pitch),
                          round(self.origin[1] + (MATRIX + 0.5) * self.pitch))
            for capacitor in group:
                if capacitor.box.overlaps(ring):
                    problems.append(f"bridge-size capacitor {capacitor.where()} lies inside the ring")
            for dummy in dummies:
                if not dummy.box.enlarged(round(self.pitch), round(self.pitch)).overlaps(bridge.box):
                    problems.append(f"bridge dummy {dummy.where()} is not beside the bridge")
        return problems

    # nets and shield

    def connectivity(self):
        problems = []
        for root, labels in self.nets.names.items():
            if len(labels) > 1:
                plane, number = root
                box = self.planes[plane].polygons[number].bbox()
                problems.append(f"{names(labels)} are joined (net through {plane} at {at(box.left, box.bottom)} um)")
        for net in PLATE_NETS:
            roots = {root for root, labels in self.nets.names.items() if net in labels}
            if len(roots) > 1:
                problems.append(f"{net} is in {len(roots)} unconnected parts on Metal5, TopMetal1 and TopMetal2")
            if not roots:
                problems.append(f"no metal carries a {net} label")
        if problems:
            self.add("nets", False, listing(problems))
        else:
            self.add("nets", True, f"no shorts between labelled nets, {' and '.join(PLATE_NETS)} each in one piece")

    def tm1_by_net(self):
        plane = self.planes["TopMetal1"]
        groups = defaultdict(list)
        for number in range(len(plane.polygons)):
            labels = self.nets.net(("TopMetal1", number))
            groups[next(iter(labels)) if len(labels) == 1 else None].append(number)
        return {net: plane.region(numbers) for net, numbers in groups.items()}, plane

    def guards(self):
        regions, plane = self.tm1_by_net()
        distance = round(GUARD_DISTANCE / DBU)
        outline = db.Region(self.bbox).edges()
        problems, figures = [], []
        for net in PLATE_NETS:
            own = regions.get(net, db.Region())
            if own.is_empty():
                problems.append(f"no TopMetal1 whose net is {net} alone")
                continue
            others = db.Region()
            for name, region in regions.items():
                if name not in (net, GROUND):
                    others += region
            near = own.separation_check(others, round(NEAREST_RANGE / DBU), False, db.Metrics.Projection)
            closest = min(near.each(), key=lambda pair: pair.distance(), default=None)
            if closest is not None and closest.distance() < distance:
                edge = closest.first
                problems.append(f"{net} TopMetal1 at {at(edge.p1.x, edge.p1.y)} um faces other metal "
                                f"{um(closest.distance())} um away (limit {GUARD_DISTANCE} um)")
            nearest = "over " + f"{NEAREST_RANGE:g}" if closest is None else um(closest.distance())

            guard = regions.get(GROUND, db.Region())
            # separation_check finds edges closer than its limit, and a guard exactly at the limit is a guard
            covered = own.separation_check(guard, distance + 1, False, db.Metrics.Projection).first_edges()
            covered += own.space_check(distance, False, db.Metrics.Projection).edges()
            gaps = ((own.edges() - covered) - outline).merged()
            longest = max(gaps.each(), key=lambda edge: edge.length(), default=None)
            if longest is not None and longest.length() > round(OPEN_LIMIT / DBU):
                count = sum(edge.length() > round(OPEN_LIMIT / DBU) for edge in gaps.each())
                problems.append(f"{count} stretches of {net} edge face no {GROUND} within {GUARD_DISTANCE} um, "
                                f"longest {um(longest.length())} um from {at(longest.p1.x, longest.p1.y)} to "
                                f"{at(longest.p2.x, longest.p2.y)} um (limit {OPEN_LIMIT} um)")
            open_length = um(longest.length()) if longest is not None else "0.000"
            figures.append(f"{net} nearest other net {nearest} um, longest unguarded stretch {open_length} um")
        if problems:
            self.add("rule 5 guard lines", False, listing(problems))
        else:
            self.add("rule 5 guard lines", True, "; ".join(figures) + f" (limits {GUARD_DISTANCE} um)")

    def shield(self):
        regions, _ = self.tm1_by_net()
        nets = db.Region()
        for net in PLATE_NETS:
            nets += regions.get(net, db.Region())
        absent = [net for net in PLATE_NETS if regions.get(net, db.Region()).is_empty()]
        if absent:
            self.add("rule 5 shield", False, f"no TopMetal1 whose net is {' or '.join(absent)} alone, "
                                             "so the shield cannot be checked")
            return
        top = self.planes["TopMetal2"]
        plates, problems = [], []
        for number, labels in enumerate(top.labels):
            if GROUND not in labels:
                continue
            reached = set()
            for node in self.nets.links[("TopMetal2", number)]:
                reached |= self.nets.net(node) or {"unlabelled metal"}
            box = top.polygons[number].bbox()
            if not reached:
                problems.append(f"TopMetal2 {GROUND} plate at {at(box.left, box.bottom)} um has no TopVia2 to "
                                f"TopMetal1")
            elif reached != {GROUND}:
                problems.append(f"TopMetal2 {GROUND} plate at {at(box.left, box.bottom)} um reaches TopMetal1 of "
                                f"{names(reached)}")
            else:
                plates.append(number)
        if not plates or problems:
            self.add("rule 5 shield", False, listing(problems) or f"no TopMetal2 with a {GROUND} label")
            return
        uncovered = nets - top.region(plates)
        if uncovered.is_empty():
            self.add("rule 5 shield", True, f"{nets.area() * DBU * DBU:.0f} um2 of {' and '.join(PLATE_NETS)} "
                                            f"TopMetal1 under {len(plates)} grounded TopMetal2 plate"
                                            + ("s" if len(plates) > 1 else ""))
        else:
            box = uncovered.bbox()
            self.add("rule 5 shield", False, f"{uncovered.area() * DBU * DBU:.3f} um2 of "
                                             f"{' and '.join(PLATE_NETS)} TopMetal1 not under grounded TopMetal2, "
                                             f"within {at(box.left, box.bottom)} to {at(box.right, box.top)} um")

    def port_labels(self):
        missing, floating = [], []
        for port in self.netlist.ports:
            seen = False
            for name, shapes in self.labels.items():
                for string, x, y in shapes.texts:
                    if string != port:
                        continue
                    point = db.Box(x - 1, y - 1, x + 1, y + 1)
                    if self.metals[name].interacting(db.Region(point)).is_empty():
                        floating.append(f"{port} on {name} at {at(x, y)} um has no {name} under it")
                    else:
                        seen = True
            if not seen:
                missing.append(port)
        if missing or floating:
            text = (f"no label on metal for {', '.join(missing)}" if missing else "")
            self.add("rule 6 port labels", False, "; ".join(filter(None, [text, listing(floating)])))
        else:
            self.add("rule 6 port labels", True, f"all {len(self.netlist.ports)} ports of {CELL} labelled on metal")

    def run(self):
        if self.issues:
            self.add("layers", False, listing(self.issues))
        else:
            self.add("layers", True, f"{len(self.capacitors)} MIM rectangles, labels on datatype "
                                     f"{LABEL_DATATYPE} naming ports")
        units = [capacitor for capacitor in self.capacitors if capacitor.kind == "unit"]
        try:
            units = self.place()
        except CheckError as error:
            for rule in ("rule 1 matrix", "rule 1 ring", "rule 2 centroid", "rule 2 centre cells"):
                self.add(rule, False, f"not checked, {error}")
        else:
            self.matrix(units)
            self.ring()
            self.centroid(units)
            self.centre_cells()
        self.counts(units)
        self.bottom_plates()
        self.top_plates()
        self.connectivity()
        self.guards()
        self.shield()
        self.port_labels()
        return self.results


def place_of(key):
    column, row = key
    if 0 <= column < MATRIX and 0 <= row < MATRIX:
        return "matrix"
    if -1 <= column <= MATRIX and -1 <= row <= MATRIX:
        return "ring"
    return "outside"


def main():
    # klayout -rd puts gds and netlist among the globals
    gds = globals().get("gds")
    netlist_path = globals().get("netlist") or NETLIST
    try:
        netlist = Netlist(netlist_path)
        layout, cell = read_layout(gds)
        results = Check(layout, cell, netlist).run()
    except CheckError as error:
        print(f"FAIL input: {error}")
        sys.exit(EXIT_UNCHECKED)
    except Exception as error:
        traceback.print_exc()
        print(f"FAIL check: stopped by {type(error).__name__}: {error}")
        sys.exit(EXIT_UNCHECKED)
    for name, ok, text in results:
        print(f"{'PASS' if ok else 'FAIL'} {name}: {text}")
    failed = [name for name, ok, _ in results if not ok]
    print(f"{CELL} layout check of {gds}: " + (f"{len(failed)} of {len(results)} rules failed" if failed
                                                       else "every rule passed"))
    # klayout returns the code of sys.exit only when it is an integer
    sys.exit(EXIT_FAILED if failed else 0)


main()
