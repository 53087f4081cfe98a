"""GatPoly and Metal1 maze router"""

import heapq
import itertools

from .layout import Box, centred

METAL = "Metal1"
POLY = "GatPoly"

# Relative costs of a grid step on each layer and of a contact between them
STEP_COST = {METAL: 1.0, POLY: 3.0}
VIA_COST = 12.0
BEND_COST = 2.0

# Pin pads on a gate contact, in order of preference
PIN_PADS = ("tall", "wide")


class RouteError(Exception):
    def __init__(self, net, message):
        super().__init__(f"net {net}{message}")
        self.net = net


class Router:
    """Routes each net over a fine grid, checking spacing against every drawn shape"""

    def __init__(self, cell, row, terminals, gates, pins, origin=0, axis=None):
        self.cell = cell
        self.row = row
        self.terminals = terminals
        self.gates = gates
        self.pins = pins
        self.step_x = row.step_x
        self.step_y = row.step_y
        self.xs = list(range(origin % self.step_x, cell.width + 1, self.step_x))
        self.ys = list(range(0, cell.height + 1, self.step_y))
        self.half = {METAL: row.metal_width // 2, POLY: row.gate_length // 2}
        self.space = {METAL: row.metal_space, POLY: row.poly_space}
        self.edge = row.metal_space // 2
        self.cache = {}
        self.index = None
        self.axis = axis
        self.twins = []

    # Shapes, found through buckets that hold every shape near them

    BUCKET = 1000
    REACH = 600

    def near(self, layer, box):
        if self.index is None:
            self.index = {}
            for shape in self.cell.shapes:
                grown = shape.box.grown(self.REACH)
                for bx in range(grown.x0 // self.BUCKET, grown.x1 // self.BUCKET + 1):
                    for by in range(grown.y0 // self.BUCKET, grown.y1 // self.BUCKET + 1):
                        self.index.setdefault((shape.layer, bx, by), []).append(shape)
        key = (layer, (box.x0 + box.x1) // 2 // self.BUCKET, (box.y0 + box.y1) // 2 // self.BUCKET)
        return self.index.get(key, [])

    def others(self, layer, box, net):
        return [s.box for s in self.near(layer, box) if s.net != net]

    def actives(self, box):
        return [s.box for s in self.near("Activ", box)]

    def contacts(self, box):
        return [s.box for s in self.near("Cont", box)]

    def changed(self):
        self.cache.clear()
        self.index = None

    def inside_cell(self, box):
        return box.x0 >= self.edge and box.x1 <= self.cell.width - self.edge

    def spacing(self, layer, other):
        if layer == METAL and min(other.width, other.height) > self.row.wide_width:
            return self.row.wide_space
        return self.space[layer]

    def clear(self, layer, box, net):
        return all(box.distance(other) >= self.spacing(layer, other) for other in self.others(layer, box, net))

    def pad_clear(self, box, net):
        """Spacing of one Metal1 pad, which meets a wide shape's rule only over a long parallel run"""
        for other in self.others(METAL, box, net):
            facing = max(min(box.x1, other.x1) - max(box.x0, other.x0),
                         min(box.y1, other.y1) - max(box.y0, other.y0))
            space = self.spacing(METAL, other) if facing > self.row.wide_run else self.space[METAL]
            if box.distance(other) < space:
                return False
        return True

    def joins(self, layer, box, net):
        """A new square that touches its own net's shapes must lie within their width or height

        An offset overlap leaves a neck narrower than the width rule at the inner corners.
        """
        for shape in self.near(layer, box):
            if shape.net != net:
                continue
            other = shape.box
            if box.overlaps(other) or box.distance(other) == 0:
                if not ((other.x0 <= box.x0 and box.x1 <= other.x1) or (other.y0 <= box.y0 and box.y1 <= other.y1)):
                    return False
        return True

    def square(self, layer, x, y):
        size = 2 * self.half[layer]
        return centred(x, y, size, size)

    def own_gate(self, box, net):
        """A square in line with one of the net's gates, touching it, continues that gate"""
        return any(g.x0 <= box.x0 and box.x1 <= g.x1 and g.y0 <= box.y1 and box.y0 <= g.y1
                   for g in self.gates.get(net, []))

    def usable(self, layer, ix, iy, net):
        key = (layer, ix, iy, net)
        if key not in self.cache:
            box = self.square(layer, self.xs[ix], self.ys[iy])
            ok = self.inside_cell(box) and self.clear(layer, box, net) and self.joins(layer, box, net)
            if ok and layer == POLY and not self.own_gate(box, net):
                ok = all(box.distance(a) >= self.row.poly_active for a in self.actives(box))
            self.cache[key] = ok
        return self.cache[key]

    def via_shapes(self, x, y, pin=None):
        """Contact, poly pad and Metal1 of a gate contact; a pin pad is tall or wide to meet M1.d

        The wide pad rises from the contact's lower edge, which fits it into the track beside the
        VSS rail.
        """
        row = self.row
        pad = row.cont + 2 * row.poly_cont
        cont = centred(x, y, row.cont, row.cont)
        poly = centred(x, y, pad, pad)
        enclosed = row.cont + 2 * row.metal_endcap
        if pin == "tall":
            metal = centred(x, y, enclosed, row.up(max(-(-row.metal_area // enclosed), enclosed)))
        elif pin == "wide":
            height = max(row.track_height, row.cont)
            width = row.up(-(-row.metal_area // height))
            metal = Box(x - width // 2, cont.y0, x - width // 2 + width, cont.y0 + height)
        else:
            metal = centred(x, y, row.cont, enclosed)
        return cont, poly, metal

    def via_ok(self, ix, iy, net, pin=None):
        key = ("via", ix, iy, net, pin)
        if key not in self.cache:
            cont, poly, metal = self.via_shapes(self.xs[ix], self.ys[iy], pin)
            row = self.row
            ok = (self.inside_cell(poly) and self.inside_cell(metal)
                  and all(cont.distance(a) >= row.cont_poly_active for a in self.actives(poly))
                  and all(poly.distance(a) >= row.poly_active for a in self.actives(poly))
                  and all(cont.distance(c) >= row.cont_space for c in self.contacts(cont))
                  and self.clear(POLY, poly, net)
                  and (self.pad_clear(metal, net) if pin else self.clear(METAL, metal, net))
                  and self.joins(POLY, poly, net) and self.joins(METAL, metal, net))
            self.cache[key] = ok
        return self.cache[key]

    def pin_shape(self, ix, iy, net):
        return next((pin for pin in PIN_PADS if self.via_ok(ix, iy, net, pin)), None)

    # Search

    def nodes_on(self, layer, boxes, net):
        found = set()
        for ix, x in enumerate(self.xs):
            for iy, y in enumerate(self.ys):
                square = self.square(layer, x, y)
                if any(square.overlaps(b) for b in boxes) and self.usable(layer, ix, iy, net):
                    found.add((layer, ix, iy))
        return found

    def search(self, net, sources, goal):
        """Cheapest path from any source node to a node for which goal holds"""
        counter = itertools.count()
        start = [(node, None, 0) for node in sorted(sources)]
        best = {state: 0.0 for state in start}
        parent = {state: None for state in start}
        heap = [(0.0, next(counter), state) for state in start]
        heapq.heapify(heap)
        while heap:
            cost, _, state = heapq.heappop(heap)
            if cost > best.get(state, float("inf")):
                continue
            node, heading, run = state
            if goal(node):
                path = []
                while state is not None:
                    path.append(state[0])
                    state = parent[state]
                return path[::-1]
            layer, ix, iy = node
            moves = []
            for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                jx, jy = ix + dx, iy + dy
                if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys) and self.usable(layer, jx, jy, net):
                    step = STEP_COST[layer] * (self.step_x if dx else self.step_y)
                    if heading is None or heading == (dx, dy):
                        length = min(run + 1, 4)
                    elif run >= self.least_run(layer, heading) and heading != (-dx, -dy):
                        step += BEND_COST * self.step_x
                        length = 1
                    else:
                        continue
                    moves.append((((layer, jx, jy), (dx, dy), length), step))
            other = POLY if layer == METAL else METAL
            if self.usable(other, ix, iy, net) and self.via_ok(ix, iy, net):
                moves.append((((other, ix, iy), None, 0), VIA_COST * self.step_x))
            for target, step in moves:
                total = cost + step
                if total < best.get(target, float("inf")):
                    best[target] = total
                    parent[target] = state
                    heapq.heappush(heap, (total, next(counter), target))
        return None

    def least_run(self, layer, heading):
        """Grid steps a wire runs before it may turn, so that jogs keep the width rule"""
        step = self.step_x if heading[0] else self.step_y
        return -(-2 * self.half[layer] // step)

    # Drawing

    def runs(self, path):
        """Straight runs of a path on one layer, each as one rectangle"""
        boxes = []
        start = 0
        for index in range(1, len(path) + 1):
            ends = index == len(path)
            if not ends:
                a, b = path[index - 1], path[index]
                if a[0] == b[0]:
                    first = path[start]
                    if (first[1] == b[1]) or (first[2] == b[2]):
                        continue
            layer = path[start][0]
            squares = [self.square(layer, self.xs[ix], self.ys[iy]) for _, ix, iy in path[start:index]]
            boxes.append((layer, Box(min(q.x0 for q in squares), min(q.y0 for q in squares),
                                     max(q.x1 for q in squares), max(q.y1 for q in squares))))
            start = index if ends or path[index][0] != path[index - 1][0] else index - 1
        return boxes

    def commit(self, net, path):
        for layer, box in self.runs(path):
            self.cell.add(layer, box, net)
        for index in range(1, len(path)):
            if path[index - 1][0] != path[index][0]:
                _, ix, iy = path[index]
                self.add_via(net, self.xs[ix], self.ys[iy])
        self.changed()

    def add_via(self, net, x, y, pin=None):
        cont, poly, metal = self.via_shapes(x, y, pin)
        self.cell.add("Cont", cont, net)
        self.cell.add(POLY, poly, net)
        self.cell.add(METAL, metal, net)

    def nodes_of(self, boxes, net):
        nodes = set()
        for layer in (METAL, POLY):
            mine = [box for lay, box in boxes if lay == layer]
            if mine:
                nodes |= self.nodes_on(layer, mine, net)
        return nodes

    def path_boxes(self, path):
        boxes = self.runs(path)
        for index in range(1, len(path)):
            if path[index - 1][0] != path[index][0]:
                _, ix, iy = path[index]
                cont, poly, metal = self.via_shapes(self.xs[ix], self.ys[iy])
                boxes += [(POLY, poly), (METAL, metal)]
        return boxes

    def route_net(self, net):
        groups = merge_touching([[(layer, box)] for layer, box in self.terminals.get(net, [])])
        tree = list(groups[0]) if groups else []
        pending = groups[1:]

        # Grow a tree from the first terminal to the nearest pending one
        while pending:
            sources = self.nodes_of(tree, net)
            if not sources:
                raise RouteError(net, ": no free grid node on its terminals")
            owner = {}
            for index, group in enumerate(pending):
                for node in self.nodes_of(group, net):
                    owner.setdefault(node, index)
            path = self.search(net, sources, lambda node: node in owner)
            if path is None:
                raise RouteError(net, " cannot be routed in GatPoly and Metal1")
            self.commit(net, path)
            tree += self.path_boxes(path) + pending.pop(owner[path[-1]])

        # A port that ends only in poly gets a Metal1 pin on a contact
        if net in self.pins and not any(layer == METAL for layer, _ in tree):
            sources = {n for n in self.nodes_of(tree, net) if n[0] == POLY}
            if not sources:
                raise RouteError(net, ": nothing to put a pin on")

            def goal(node):
                return node[0] == POLY and self.pin_shape(node[1], node[2], net) is not None

            start = sorted(n for n in sources if goal(n))
            path = start[:1] or self.search(net, sources, goal)
            if not path:
                raise RouteError(net, ": no room for a Metal1 pin")
            layer, ix, iy = path[-1]
            shape = self.pin_shape(ix, iy, net)
            self.commit(net, path)
            self.add_via(net, self.xs[ix], self.ys[iy], shape)
            self.changed()

    def mirrored(self, box):
        axis = 2 * self.axis
        return Box(axis - box.x1, box.y0, axis - box.x0, box.y1)

    def mirror_net(self, net, twin, drawn):
        """Draw twin as the mirror image of net's routing, where the terminals allow it"""
        if self.axis is None:
            return False
        mine = sorted((layer, self.mirrored(box)) for layer, box in self.terminals.get(net, []))
        theirs = sorted(self.terminals.get(twin, []))
        if mine != theirs:
            return False
        row = self.row
        images = [(shape.layer, self.mirrored(shape.box)) for shape in drawn]
        for layer, box in images:
            if layer == "Cont":
                ok = (all(box.distance(c) >= row.cont_space for c in self.contacts(box))
                      and all(box.distance(a) >= row.cont_poly_active for a in self.actives(box)))
            elif layer == POLY and not self.own_gate(box, twin):
                ok = self.clear(layer, box, twin) and all(
                    box.distance(a) >= row.poly_active for a in self.actives(box))
            else:
                ok = self.clear(layer, box, twin)
            if not (ok and self.inside_cell(box)):
                return False
        for layer, box in images:
            self.cell.add(layer, box, twin)
        self.changed()
        return True

    def route(self, nets):
        pending = list(nets)
        while pending:
            net = pending.pop(0)
            start = len(self.cell.shapes)
            self.route_net(net)

            # Give the twin on the other rail the same wires, mirrored
            twin = net[:-1] + {"T": "F", "F": "T"}[net[-1]] if net[-1:] in ("T", "F") else None
            if twin in pending and self.mirror_net(net, twin, self.cell.shapes[start:]):
                pending.remove(twin)
                self.twins.append((net, twin))


def merge_touching(groups):
    """Join terminal groups whose shapes already touch on one layer"""
    merged = []
    for group in groups:
        joined = [m for m in merged if any(
            la == lb and (a.overlaps(b) or a.distance(b) == 0) for la, a in group for lb, b in m)]
        for m in joined:
            merged.remove(m)
            group = group + m
        merged.append(group)
    return merged

