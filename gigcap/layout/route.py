import heapq
import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field

# Metal3 runs along x and Metal4 along y, 0.2 um wide; a via leaves 0.05 um of each metal past its cut,
# so two wire ends on one line need 0.5 um between their nodes to keep the 0.21 um space
WIRE = 0.2
VIA = 0.19
END = VIA / 2 + 0.05
LINE_GAP = 0.48
END_GAP = 0.55
VIA_COST = 2.0
HORIZONTAL, VERTICAL = 0, 1
LAYER_NAMES = ("Metal3", "Metal4")
SUPPLY_PORTS = ("VDDA", "VDDD", "VDD", "VSS")


class RouteError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict


@dataclass
class Top:
    name: str
    ports: list
    instances: list

    def nets(self):
        found = {}
        for instance in self.instances:
            for port, net in instance.nets.items():
                found.setdefault(net, []).append((instance.name, port))
        return found

    def instance(self, cell):
        matches = [instance for instance in self.instances if instance.cell == cell]
        if len(matches) != 1:
            raise RouteError(f"{self.name} holds {len(matches)} instances of {cell}, the layout places exactly one")
        return matches[0]


def cards(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subckt_ports(text, name):
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise RouteError(f"no .subckt {name}")


def read_top(text, name, ports_of):
    """The top subcircuit: its ports and every instance with a net for each port of its cell.

    ports_of maps a cell name to its port order, taken from the cell's own netlist."""
    body = None
    ports = None
    for card in cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
        elif head == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise RouteError(f"no .subckt {name}")
    if ports is None or not ports:
        raise RouteError(f".subckt {name} has no ports")

    instances = []
    for words in body:
        if not words[0].lower().startswith("x"):
            raise RouteError(f"{name}: {words[0]} is not a subcircuit instance, and the top holds only cells")
        nodes = [word for word in words[1:] if "=" not in word]
        if any("=" in word for word in words[1:]):
            raise RouteError(f"{name}: {words[0]} carries parameters, which no cell of the top takes")
        cell = nodes.pop() if nodes else ""
        if cell not in ports_of:
            raise RouteError(f"{name}: {words[0]} is a {cell or 'nothing'}, which the layout does not place")
        order = ports_of[cell]
        if len(nodes) != len(order):
            raise RouteError(f"{name}: {words[0]} has {len(nodes)} nodes, {cell} has {len(order)} ports")
        if any(instance.name == words[0].lower() for instance in instances):
            raise RouteError(f"{name}: {words[0]} appears twice")
        instances.append(Instance(words[0].lower(), cell, dict(zip(order, nodes))))
    return Top(name, ports, instances)


@dataclass
class Pin:
    net: str
    owner: str
    layer: int
    x: float
    y: float
    # which way the stub leaves the cell: left, right, up or down
    escape: str


def edge_of(box, x, y):
    """The side of box (left, bottom, right, top) nearest to a point, as the way out of it."""
    left, bottom, right, top = box
    distances = {"left": abs(x - left), "right": abs(right - x), "down": abs(y - bottom), "up": abs(top - y)}
    return min(distances, key=distances.get)


def pin_table(top, placed, supplies=SUPPLY_PORTS):
    """Every signal pin of the top: placed maps an instance to its pins as {port: (layer, x, y, escape)} in top
    coordinates, and each pin takes the net that the top netlist gives its port. A port of the cell that the
    table lacks fails, except for supplies, which are strapped apart."""
    pins = []
    for instance in top.instances:
        table = placed.get(instance.name)
        if table is None:
            raise RouteError(f"instance {instance.name} ({instance.cell}) has no pins in the layout")
        for port, net in instance.nets.items():
            if port in supplies:
                continue
            if port not in table:
                raise RouteError(f"{instance.cell} has no pin {port} in its layout")
            if table[port] is None:
                continue
            layer, x, y, escape = table[port]
            pins.append(Pin(net, f"{instance.name}.{port}", layer, x, y, escape))
    return pins


def grid_lines(fixed, low, high, pitch):
    """Routing lines: every fixed line, and lines at the pitch between them that keep LINE_GAP from the rest."""
    lines = sorted(set(round(value, 3) for value in fixed))
    for first, second in zip(lines, lines[1:]):
        if second - first < LINE_GAP - 1e-9:
            raise RouteError(f"pin lines at {first:.3f} and {second:.3f} um are closer than {LINE_GAP} um")
    fill = []
    count = int(math.floor((high - low) / pitch)) + 1
    for index in range(count):
        value = round(low + index * pitch, 3)
        position = bisect_left(lines, value)
        near = [lines[i] for i in (position - 1, position) if 0 <= i < len(lines)]
        if all(abs(value - other) >= LINE_GAP - 1e-9 for other in near):
            fill.append(value)
    merged = sorted(lines + fill)
    cleaned = []
    for value in merged:
        if cleaned and value - cleaned[-1] < LINE_GAP - 1e-9:
            if value in lines:
                cleaned[-1] = value
            continue
        cleaned.append(value)
    return cleaned


@dataclass
class Grid:
    xs: list
    ys: list
    owner: list = field(default_factory=list)

    def __post_init__(self):
        self.nx, self.ny = len(self.xs), len(self.ys)
        if not self.owner:
            self.owner = [-1] * (2 * self.nx * self.ny)

    def node(self, layer, ix, iy):
        return (layer * self.ny + iy) * self.nx + ix

    def split(self, node):
        layer, rest = divmod(node, self.nx * self.ny)
        iy, ix = divmod(rest, self.nx)
        return layer, ix, iy

    def index_x(self, x):
        position = bisect_left(self.xs, x - 1e-6)
        if position >= self.nx or abs(self.xs[position] - x) > 1e-6:
            raise RouteError(f"x = {x:.3f} um is on no routing line")
        return position

    def index_y(self, y):
        position = bisect_left(self.ys, y - 1e-6)
        if position >= self.ny or abs(self.ys[position] - y) > 1e-6:
            raise RouteError(f"y = {y:.3f} um is on no routing line")
        return position

    def span(self, values, low, high):
        return range(bisect_left(values, low), bisect_right(values, high))

    def block(self, box, layers=(HORIZONTAL, VERTICAL), owner=-2):
        left, bottom, right, top = box
        for layer in layers:
            for iy in self.span(self.ys, bottom, top):
                base = (layer * self.ny + iy) * self.nx
                for ix in self.span(self.xs, left, right):
                    if owner == -2 or self.owner[base + ix] == -1:
                        self.owner[base + ix] = owner

    def free(self, node, net):
        return self.owner[node] in (-1, net)

    def claim(self, node, net):
        # a wire end on the next line node closer than END_GAP would break the metal space
        if self.owner[node] not in (-1, net):
            raise RouteError(f"node {self.split(node)} is taken")
        self.owner[node] = net
        layer, ix, iy = self.split(node)
        if layer == HORIZONTAL:
            neighbours = [(ix + step, iy) for step in (-1, 1) if 0 <= ix + step < self.nx
                          and abs(self.xs[ix + step] - self.xs[ix]) < END_GAP]
        else:
            neighbours = [(ix, iy + step) for step in (-1, 1) if 0 <= iy + step < self.ny
                          and abs(self.ys[iy + step] - self.ys[iy]) < END_GAP]
        for jx, jy in neighbours:
            other = self.node(layer, jx, jy)
            if self.owner[other] == -1:
                self.owner[other] = net

    def neighbours(self, node):
        layer, ix, iy = self.split(node)
        if layer == HORIZONTAL:
            for step in (-1, 1):
                jx = ix + step
                if 0 <= jx < self.nx:
                    yield node + step, abs(self.xs[jx] - self.xs[ix])
        else:
            for step in (-1, 1):
                jy = iy + step
                if 0 <= jy < self.ny:
                    yield node + step * self.nx, abs(self.ys[jy] - self.ys[iy])
        other = self.nx * self.ny
        yield (node + other if layer == HORIZONTAL else node - other), VIA_COST

    def position(self, node):
        layer, ix, iy = self.split(node)
        return layer, self.xs[ix], self.ys[iy]


def search(grid, sources, target, net):
    """Cheapest path from any source node to the target node over nodes free for net (A*, Manhattan bound)."""
    _, tx, ty = grid.position(target)

    def bound(node):
        _, x, y = grid.position(node)
        return abs(x - tx) + abs(y - ty)

    cost = {}
    before = {}
    heap = []
    for node in sources:
        cost[node] = 0.0
        before[node] = None
        heapq.heappush(heap, (bound(node), 0.0, node))
    while heap:
        _, spent, node = heapq.heappop(heap)
        if node == target:
            path = []
            while node is not None:
                path.append(node)
                node = before[node]
            return path[::-1]
        if spent > cost.get(node, math.inf):
            continue
        for other, step in grid.neighbours(node):
            if not grid.free(other, net):
                continue
            total = spent + step
            if total < cost.get(other, math.inf) - 1e-9:
                cost[other] = total
                before[other] = node
                heapq.heappush(heap, (total + bound(other), total, other))
    return None


def route(grid, nets):
    """Route each net, {name: [access node, ...]}, in the order given; returns {name: [path, ...]}.

    A net starts from its first node and reaches each further node, nearest first, from the tree it has so far."""
    ids = {name: index for index, name in enumerate(nets)}
    for name, nodes in nets.items():
        for node in nodes:
            grid.claim(node, ids[name])
    done = {}
    for name, nodes in nets.items():
        net = ids[name]
        tree = {nodes[0]}
        paths = []
        remaining = list(nodes[1:])
        while remaining:
            def distance(node):
                _, x, y = grid.position(node)
                return min(abs(x - grid.position(other)[1]) + abs(y - grid.position(other)[2]) for other in tree)
            remaining.sort(key=distance)
            target = remaining.pop(0)
            path = search(grid, tree, target, net)
            if path is None:
                layer, x, y = grid.position(target)
                raise RouteError(f"net {name}: no path to {LAYER_NAMES[layer]} at ({x:.3f}, {y:.3f}) um")
            for node in path:
                grid.claim(node, net)
            tree.update(path)
            paths.append(path)
        done[name] = paths
    return done


def segments(grid, path):
    """Wires and vias of one path: ([(layer, x1, y1, x2, y2)], [(x, y)])."""
    wires, vias = [], []
    start = path[0]
    for previous, node in zip(path, path[1:] + [None]):
        if node is not None and grid.split(node)[0] == grid.split(previous)[0]:
            continue
        layer, x1, y1 = grid.position(start)
        _, x2, y2 = grid.position(previous)
        wires.append((layer, x1, y1, x2, y2))
        if node is not None:
            _, x, y = grid.position(node)
            vias.append((x, y))
        start = node
    return wires, vias


def wire_box(layer, x1, y1, x2, y2):
    """The metal of a wire from node to node, 0.2 um wide, with END past each end node."""
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    if layer == HORIZONTAL:
        return (left - END, bottom - WIRE / 2, right + END, top + WIRE / 2)
    return (left - WIRE / 2, bottom - END, right + WIRE / 2, top + END)


def nudge(fixed, lines, low, high, step=0.1):
    """The least shift in [low, high], tried from 0 outwards, that keeps every line LINE_GAP and 0.05 um from the
    fixed lines."""
    count = int(round(max(abs(low), abs(high)) / step))
    for index in range(2 * count + 1):
        shift = round(((index + 1) // 2) * step * (1 if index % 2 else -1), 6)
        if not low - 1e-9 <= shift <= high + 1e-9:
            continue
        if all(abs(line + shift - other) >= LINE_GAP + 0.05 - 1e-9 for line in lines for other in fixed):
            return round(shift, 3)
    raise RouteError(f"no shift from {low:g} to {high:g} um keeps the pin lines apart")
