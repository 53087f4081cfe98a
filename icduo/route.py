"""GatPoly and Metal1 maze router"""

import bisect
import heapq
import itertools
from collections import Counter

from .layout import Box, centred
from .template import SUPPLY_NETS

METAL = "Metal1"
POLY = "GatPoly"

# Relative costs of a grid step on each layer and of a contact between them
STEP_COST = {METAL: 1.0, POLY: 3.0}
VIA_COST = 12.0
BEND_COST = 2.0

# Cost of crossing another net's wiring in a search for the nets to rip up, and of a
# node that such searches have fought over before
CROSSING_COST = 60.0
HISTORY_COST = 4.0

# Times one net may be ripped up, and rip-ups per net in all, before the router stops ripping
RIP_LIMIT = 4
RIP_TOTAL = 2

# Price of shared room in the first round of negotiation, its growth per round, and rounds
NEGOTIATION_START = 20.0
NEGOTIATION_GROWTH = 1.5
NEGOTIATION_ROUNDS = 40
NEGOTIATION_PATIENCE = 10

# Pin pads on a gate contact, in order of preference
PIN_PADS = ("tall", "wide")


class RouteError(Exception):
    def __init__(self, net, message, blockers=()):
        super().__init__(f"net {net}{message}")
        self.net = net
        self.blockers = tuple(blockers)
        self.walled = None


class Router:
    """Routes each net over a fine grid, checking spacing against every drawn shape"""

    def __init__(self, cell, row, terminals, gates, pins, columns=(0,), axis=None):
        self.cell = cell
        self.row = row
        self.terminals = terminals
        self.gates = gates
        self.pins = pins
        self.step_x = row.step_x
        self.step_y = row.step_y
        self.xs = grid(columns, self.step_x, cell.width, row.grid)
        self.ys = list(range(0, cell.height + 1, self.step_y))
        self.half = {METAL: row.metal_width // 2, POLY: row.gate_length // 2}
        self.space = {METAL: row.metal_space, POLY: row.poly_space}
        self.edge = row.metal_space // 2
        self.cache = {}
        self.index = None
        self.touched = []
        self.axis = axis
        self.twins = []
        self.history = Counter()
        self.ripped = Counter()

    # Shapes, found through buckets that hold every shape near them

    BUCKET = 1000
    REACH = 600

    # Cached answers near a changed shape are dropped, as far out as a via's pad and its spacing reach
    STALE = 600

    def insert(self, shape):
        grown = shape.box.grown(self.REACH)
        for bx in range(grown.x0 // self.BUCKET, grown.x1 // self.BUCKET + 1):
            for by in range(grown.y0 // self.BUCKET, grown.y1 // self.BUCKET + 1):
                self.index.setdefault((shape.layer, bx, by), []).append(shape)

    def near(self, layer, box):
        if self.index is None:
            self.index = {}
            for shape in self.cell.shapes:
                self.insert(shape)
        key = (layer, (box.x0 + box.x1) // 2 // self.BUCKET, (box.y0 + box.y1) // 2 // self.BUCKET)
        return self.index.get(key, [])

    def add(self, layer, box, net):
        shape = self.cell.add(layer, box, net, routed=True)
        if self.index is not None:
            self.insert(shape)
        self.touched.append(box)

    def actives(self, box):
        return [s.box for s in self.near("Activ", box)]

    def changed(self):
        """Forget cached answers near every shape added or removed since the last call"""
        for box in self.touched:
            grown = box.grown(self.STALE)
            columns = range(bisect.bisect_left(self.xs, grown.x0), bisect.bisect_right(self.xs, grown.x1))
            for iy in range(bisect.bisect_left(self.ys, grown.y0), bisect.bisect_right(self.ys, grown.y1)):
                for ix in columns:
                    self.cache.pop((ix, iy), None)
        self.touched = []

    def inside_cell(self, box):
        return box.x0 >= self.edge and box.x1 <= self.cell.width - self.edge

    def spacing(self, layer, other):
        if layer == METAL and min(other.width, other.height) > self.row.wide_width:
            return self.row.wide_space
        return self.space[layer]

    # Conflicts: None where a drawn shape of the cell forbids a box, else the routed nets it
    # comes too close to

    def conflicts(self, layer, box, net, pad=False):
        found = set()
        for shape in self.near(layer, box):
            if shape.net == net:
                continue
            other = shape.box
            space = self.spacing(layer, other)
            if pad:
                facing = max(min(box.x1, other.x1) - max(box.x0, other.x0),
                             min(box.y1, other.y1) - max(box.y0, other.y0))
                if facing <= self.row.wide_run:
                    space = self.space[layer]
            if box.distance(other) < space:
                if not shape.routed:
                    return None
                found.add(shape.net)
        return frozenset(found)

    def contact_conflicts(self, box, net):
        """Contacts too close to a contact, of any net, or to diffusion"""
        row = self.row
        if any(box.distance(a) < row.cont_poly_active for a in self.actives(box)):
            return None
        found = set()
        for shape in self.near("Cont", box):
            if box.distance(shape.box) < row.cont_space:
                if not shape.routed or shape.net == net:
                    return None
                found.add(shape.net)
        return frozenset(found)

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

    def node_conflicts(self, layer, ix, iy, net):
        here = self.cache.setdefault((ix, iy), {})
        key = (layer, net)
        if key not in here:
            box = self.square(layer, self.xs[ix], self.ys[iy])
            found = None
            if self.inside_cell(box) and self.joins(layer, box, net):
                found = self.conflicts(layer, box, net)
            if found is not None and layer == POLY and not self.own_gate(box, net):
                if any(box.distance(a) < self.row.poly_active for a in self.actives(box)):
                    found = None
            here[key] = found
        return here[key]

    def usable(self, layer, ix, iy, net):
        return self.node_conflicts(layer, ix, iy, net) == frozenset()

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

    def via_conflicts(self, ix, iy, net, pin=None):
        here = self.cache.setdefault((ix, iy), {})
        key = ("via", net, pin)
        if key not in here:
            cont, poly, metal = self.via_shapes(self.xs[ix], self.ys[iy], pin)
            found = None
            if (self.inside_cell(poly) and self.inside_cell(metal)
                    and all(poly.distance(a) >= self.row.poly_active for a in self.actives(poly))
                    and self.joins(POLY, poly, net) and self.joins(METAL, metal, net)):
                parts = [self.contact_conflicts(cont, net), self.conflicts(POLY, poly, net),
                         self.conflicts(METAL, metal, net, pad=bool(pin))]
                if all(part is not None for part in parts):
                    found = frozenset().union(*parts)
            here[key] = found
        return here[key]

    def via_ok(self, ix, iy, net, pin=None):
        return self.via_conflicts(ix, iy, net, pin) == frozenset()

    def pin_shape(self, ix, iy, net):
        return next((pin for pin in PIN_PADS if self.via_ok(ix, iy, net, pin)), None)

    # Search

    def nodes_under(self, layer, box):
        """Grid nodes whose square on layer overlaps the box"""
        half = self.half[layer]
        columns = range(bisect.bisect_right(self.xs, box.x0 - half), bisect.bisect_left(self.xs, box.x1 + half))
        rows = range(bisect.bisect_right(self.ys, box.y0 - half), bisect.bisect_left(self.ys, box.y1 + half))
        return [(layer, ix, iy) for ix in columns for iy in rows]

    def nodes_on(self, layer, boxes, net, soft=False):
        """Usable grid nodes whose square on layer overlaps any of the boxes"""
        found = set()
        for box in boxes:
            for node in self.nodes_under(layer, box):
                conflicts = self.node_conflicts(*node, net)
                if conflicts == frozenset() or (soft and conflicts is not None):
                    found.add(node)
        return found

    # Margin of a search window beyond the columns of its sources and targets
    MARGIN = 1500

    def window(self, sources, targets):
        """Grid columns a search keeps to first, around its sources and targets"""
        columns = [ix for _, ix, _ in sources] + [ix for _, ix, _ in targets]
        low = bisect.bisect_left(self.xs, self.xs[min(columns)] - self.MARGIN)
        high = bisect.bisect_right(self.xs, self.xs[max(columns)] + self.MARGIN)
        return low, high

    def estimate(self, targets):
        """Lower bound of the cost from each grid point to the nearest target, by a distance transform"""
        if not targets:
            return lambda node: 0.0
        xs, ys = self.xs, self.ys
        far = float("inf")
        table = [[far] * len(ys) for _ in xs]
        for _, ix, iy in targets:
            table[ix][iy] = 0.0

        # Sweep along x, then along y, in both senses
        for iy in range(len(ys)):
            for ix in range(1, len(xs)):
                table[ix][iy] = min(table[ix][iy], table[ix - 1][iy] + xs[ix] - xs[ix - 1])
            for ix in range(len(xs) - 2, -1, -1):
                table[ix][iy] = min(table[ix][iy], table[ix + 1][iy] + xs[ix + 1] - xs[ix])
        for column in table:
            for iy in range(1, len(ys)):
                column[iy] = min(column[iy], column[iy - 1] + ys[iy] - ys[iy - 1])
            for iy in range(len(ys) - 2, -1, -1):
                column[iy] = min(column[iy], column[iy + 1] + ys[iy + 1] - ys[iy])

        low = min(STEP_COST.values())
        return lambda node: low * table[node[1]][node[2]]

    def search(self, net, sources, goal, targets=(), soft=0.0, window=None):
        """Cheapest path from any source node to a node for which goal holds

        A soft search may cross other nets' wiring at a cost, which names the nets to rip up.
        A window keeps the search between two grid columns.
        """
        counter = itertools.count()
        bound = self.estimate(targets)

        # Charge a source node for the wiring it comes close to, as any other node
        start = {}
        for node in sorted(sources):
            conflicts = self.node_conflicts(*node, net)
            if conflicts is not None and (soft or not conflicts):
                start[(node, None, 0)] = soft * self.step_x * len(conflicts)
        best = dict(start)
        parent = {state: None for state in start}
        heap = [(cost + bound(state[0]), cost, next(counter), state) for state, cost in start.items()]
        heapq.heapify(heap)
        xs, step_y, rows = self.xs, self.step_y, len(self.ys)
        first, columns = window or (0, len(self.xs))
        cache, history, conflicts_at = self.cache, self.history, self.node_conflicts
        bend, via_step, crossing = BEND_COST * self.step_x, VIA_COST * self.step_x, soft * self.step_x
        fought = HISTORY_COST * self.step_x
        while heap:
            _, cost, _, state = heapq.heappop(heap)
            if cost > best[state]:
                continue
            node, heading, run = state
            if goal(node):
                path = []
                while state is not None:
                    path.append(state[0])
                    state = parent[state]
                return path[::-1]
            layer, ix, iy = node
            least = 2 * self.half[layer]
            rate = STEP_COST[layer]
            moves = []
            for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                jx, jy = ix + dx, iy + dy
                if not (first <= jx < columns and 0 <= jy < rows):
                    continue
                distance = abs(xs[jx] - xs[ix]) if dx else step_y
                if heading is None or heading == (dx, dy):
                    length = min(run + distance, least)
                    turn = 0.0
                elif run >= least and heading != (-dx, -dy):
                    length = distance
                    turn = bend
                else:
                    continue
                here = cache.get((jx, jy))
                conflicts = here.get((layer, net), False) if here else False
                if conflicts is False:
                    conflicts = conflicts_at(layer, jx, jy, net)
                if conflicts is None or (conflicts and not soft):
                    continue
                step = rate * distance + turn
                if history:
                    fights = history.get((layer, jx, jy), 0)
                    step += fought * fights
                    if conflicts:
                        step += crossing * len(conflicts) * (1 + fights)
                elif conflicts:
                    step += crossing * len(conflicts)
                moves.append((((layer, jx, jy), (dx, dy), length), step))
            other = POLY if layer == METAL else METAL
            extra = self.entry_cost(conflicts_at(other, ix, iy, net), crossing)
            if extra is not None:
                via = self.entry_cost(self.via_conflicts(ix, iy, net), crossing)
                if via is not None:
                    moves.append((((other, ix, iy), None, 0), via_step + extra + via))
            for target, step in moves:
                total = cost + step
                if total < best.get(target, float("inf")):
                    best[target] = total
                    parent[target] = state
                    heapq.heappush(heap, (total + bound(target[0]), total, next(counter), target))
        return None

    @staticmethod
    def entry_cost(conflicts, crossing):
        if conflicts is None or (conflicts and not crossing):
            return None
        return crossing * len(conflicts)

    def crossed(self, net, path):
        """Other nets whose wiring a path comes too close to"""
        nets = set()
        for index, (layer, ix, iy) in enumerate(path):
            nets |= self.node_conflicts(layer, ix, iy, net) or set()
            if index and path[index - 1][0] != layer:
                nets |= self.via_conflicts(ix, iy, net) or set()
        return nets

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
            self.add(layer, box, net)
        for index in range(1, len(path)):
            if path[index - 1][0] != path[index][0]:
                _, ix, iy = path[index]
                self.add_via(net, self.xs[ix], self.ys[iy])
        self.changed()

    def add_via(self, net, x, y, pin=None):
        cont, poly, metal = self.via_shapes(x, y, pin)
        self.add("Cont", cont, net)
        self.add(POLY, poly, net)
        self.add(METAL, metal, net)

    def rip(self, nets):
        """Take the wiring of the nets out again"""
        gone = [s for s in self.cell.shapes if s.routed and s.net in nets]
        self.cell.shapes = [s for s in self.cell.shapes if not (s.routed and s.net in nets)]
        self.twins = [pair for pair in self.twins if not set(pair) & set(nets)]
        self.touched += [s.box for s in gone]
        self.index = None
        self.changed()

    def nodes_of(self, boxes, net, soft=False):
        nodes = set()
        for layer in (METAL, POLY):
            mine = [box for lay, box in boxes if lay == layer]
            if mine:
                nodes |= self.nodes_on(layer, mine, net, soft)
        return nodes

    def path_boxes(self, path):
        boxes = self.runs(path)
        for index in range(1, len(path)):
            if path[index - 1][0] != path[index][0]:
                _, ix, iy = path[index]
                cont, poly, metal = self.via_shapes(self.xs[ix], self.ys[iy])
                boxes += [(POLY, poly), (METAL, metal)]
        return boxes

    def blocked(self, net, sources, goal, targets, message):
        """Error naming the nets whose wiring the cheapest crossing path runs into"""
        path = self.search(net, sources, goal, targets, soft=CROSSING_COST)
        for node in path or ():
            self.history[node] += 1
        return RouteError(net, message, sorted(self.crossed(net, path)) if path else ())

    def route_net(self, net, first=None, soft=0.0):
        """Connect every terminal of a net, and give a port that ends in poly a pin

        With soft set, paths may cross other nets' wiring at that cost per step, as negotiation
        needs.
        """
        groups = merge_touching([[(layer, box)] for layer, box in self.terminals.get(net, [])])
        if first in groups:
            groups.remove(first)
            groups.insert(0, first)
        tree = list(groups[0]) if groups else []
        pending = groups[1:]

        # Grow a tree from the first terminal to the nearest pending one
        while pending:
            sources = self.nodes_of(tree, net, bool(soft))
            owner = {}
            for index, group in enumerate(pending):
                for node in self.nodes_of(group, net, bool(soft)):
                    owner.setdefault(node, index)
            if not sources or not owner:
                soft_sources = self.nodes_of(tree, net, soft=True)
                soft_owner = {}
                for index, group in enumerate(pending):
                    for node in self.nodes_of(group, net, soft=True):
                        soft_owner.setdefault(node, index)
                raise self.blocked(net, soft_sources, lambda node: node in soft_owner, soft_owner,
                                   ": no free grid node on its terminals")
            path = self.search(net, sources, lambda node: node in owner, owner, soft, self.window(sources, owner))
            if path is None:
                path = self.search(net, sources, lambda node: node in owner, owner, soft)
            if path is None:
                error = self.blocked(net, sources, lambda node: node in owner, owner,
                                     " cannot be routed in GatPoly and Metal1")
                error.walled = pending[0]
                raise error
            self.commit(net, path)
            tree += self.path_boxes(path) + pending.pop(owner[path[-1]])

        # A port that ends only in poly gets a Metal1 pin on a contact
        if net in self.pins and not any(layer == METAL for layer, _ in tree):
            sources = {n for n in self.nodes_of(tree, net, bool(soft)) if n[0] == POLY}
            if not sources:
                raise RouteError(net, ": nothing to put a pin on")

            def goal(node):
                return node[0] == POLY and self.pin_shape(node[1], node[2], net) is not None

            def soft_goal(node):
                return node[0] == POLY and any(
                    self.via_conflicts(node[1], node[2], net, pin) is not None for pin in PIN_PADS)

            start = sorted(n for n in sources if goal(n))
            path = start[:1] or self.search(net, sources, goal, soft=soft)
            if not path and soft:
                path = self.search(net, sources, soft_goal, soft=soft)
            if not path:
                error = self.blocked(net, sources, soft_goal, (), ": no room for a Metal1 pin")
                end = self.search(net, sources, soft_goal, soft=CROSSING_COST)
                if end:
                    error.blockers = tuple(sorted(set(error.blockers) | self.least_pad(end[-1], net)[1]))
                raise error
            layer, ix, iy = path[-1]
            shape = self.pin_shape(ix, iy, net) or self.least_pad(path[-1], net)[0]
            self.commit(net, path)
            self.add_via(net, self.xs[ix], self.ys[iy], shape)
            self.changed()

    def least_pad(self, node, net):
        """The pin pad at a node that comes close to the fewest other nets, with those nets"""
        pads = [(pin, self.via_conflicts(node[1], node[2], net, pin)) for pin in PIN_PADS]
        return min(((pin, found) for pin, found in pads if found is not None), key=lambda pad: len(pad[1]))

    def clashes(self):
        """Routed shapes of one net that come too close to routed shapes of another"""
        routed = [s for s in self.cell.shapes if s.routed]
        found = []
        for index, a in enumerate(routed):
            for b in routed[index + 1:]:
                if a.net == b.net or a.layer != b.layer:
                    continue
                if a.layer == "Cont":
                    space = self.row.cont_space
                else:
                    space = max(self.spacing(a.layer, b.box), self.spacing(a.layer, a.box))
                if a.box.distance(b.box) < space:
                    found.append((a, b))
        return found

    def negotiate(self, nets, rounds):
        """Route every net, letting nets share room at a price that rises each round until none do

        The supplies go first and stay put, because their straps to the rails have nowhere else to go.
        """
        supplies = [net for net in nets if net in SUPPLY_NETS]
        self.route_in_turn(supplies)
        for shape in self.cell.shapes:
            if shape.net in supplies:
                shape.routed = False
        self.cache.clear()
        nets = [net for net in nets if net not in SUPPLY_NETS]
        crossing = NEGOTIATION_START
        reroute = list(nets)
        fewest, stalled = None, 0
        for _ in range(rounds):
            for net in reroute:
                self.rip({net})
                try:
                    self.route_net(net, soft=crossing)
                except RouteError as error:
                    # Start again from the terminal that the net's own wiring walled in
                    self.rip({net})
                    if not error.walled:
                        raise
                    self.route_net(net, error.walled, soft=crossing)
            clashing = self.clashes()
            if not clashing:
                return

            # Give up on a placement whose clashes stop falling
            if fewest is None or len(clashing) < fewest:
                fewest, stalled = len(clashing), 0
            else:
                stalled += 1
                if stalled >= NEGOTIATION_PATIENCE:
                    break
            nets_in = set()
            for a, b in clashing:
                nets_in |= {a.net, b.net}
                near = Box(max(a.box.x0, b.box.x0), max(a.box.y0, b.box.y0),
                           max(min(a.box.x1, b.box.x1), max(a.box.x0, b.box.x0) + 1),
                           max(min(a.box.y1, b.box.y1), max(a.box.y0, b.box.y0) + 1))
                for layer in (METAL, POLY):
                    self.history.update(self.nodes_under(layer, near.grown(self.row.metal_space)))
            reroute = [net for net in nets if net in nets_in]
            crossing *= NEGOTIATION_GROWTH
        worst = sorted({a.net for a, _ in self.clashes()} | {b.net for _, b in self.clashes()})
        raise RouteError(worst[0] if worst else "?", f" still shares room with {' '.join(worst[1:])} "
                         f"after {rounds} rounds of negotiation", worst)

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
                ok = self.contact_conflicts(box, twin) == frozenset()
            elif layer == POLY and not self.own_gate(box, twin):
                ok = self.conflicts(layer, box, twin) == frozenset() and all(
                    box.distance(a) >= row.poly_active for a in self.actives(box))
            else:
                ok = self.conflicts(layer, box, twin) == frozenset()
            if not (ok and self.inside_cell(box)):
                return False
        for layer, box in images:
            self.add(layer, box, twin)
        self.changed()
        return True

    def route(self, nets):
        """Route the nets in turn, and negotiate for room where ripping up does not settle it

        Negotiation routes twins apart, so a mirrored cell keeps to the first way.
        """
        try:
            self.route_in_turn(nets)
        except RouteError:
            if self.axis is not None:
                raise
            self.rip(set(nets))
            self.history.clear()
            self.negotiate(list(nets), NEGOTIATION_ROUNDS)

    def route_in_turn(self, nets):
        """Route the nets in turn, ripping up the nets that block one that fails"""
        pending = list(nets)
        self.ripped = Counter()
        while pending:
            net = pending.pop(0)
            try:
                self.route_net(net)
            except RouteError as error:
                self.rip({net})

                # Start again from the terminal that the net's own wiring walled in
                if error.walled and not error.blockers:
                    try:
                        self.route_net(net, error.walled)
                    except RouteError as again:
                        self.rip({net})
                        error = again
                    else:
                        pending = self.mirror_twin(net, pending)
                        continue
                blockers = [b for b in error.blockers if b != net]
                self.ripped.update(blockers)
                if (not blockers or max(self.ripped.values()) > RIP_LIMIT
                        or sum(self.ripped.values()) > RIP_TOTAL * len(nets)):
                    raise error
                twins = {twin_of(b) for b in blockers} & {b for pair in self.twins for b in pair}
                self.rip(set(blockers) | twins)
                pending = [net] + [n for n in pending if n not in blockers and n not in twins]
                pending += [n for n in blockers + sorted(twins - set(blockers)) if n != net]
                continue

            pending = self.mirror_twin(net, pending)

    def mirror_twin(self, net, pending):
        """Give the twin on the other rail the same wires, mirrored, and take it off the list"""
        twin = twin_of(net)
        drawn = [s for s in self.cell.shapes if s.routed and s.net == net]
        if twin in pending and self.mirror_net(net, twin, drawn):
            self.twins.append((net, twin))
            return [n for n in pending if n != twin]
        return pending


def twin_of(net):
    return net[:-1] + {"T": "F", "F": "T"}[net[-1]] if net[-1:] in ("T", "F") else None


def grid(columns, step, width, snap):
    """Router x positions: every placement column, and points no more than step apart between them"""
    columns = sorted(set(columns))
    xs = list(range(columns[0] % step, columns[0], step))
    for left, right in zip(columns, columns[1:]):
        parts = -(-(right - left) // step)
        xs += [left + round((right - left) * k / parts / snap) * snap for k in range(parts)]
    xs += list(range(columns[-1], width + 1, step))
    return xs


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
