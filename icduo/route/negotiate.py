"""Net order, rip-up and negotiation"""

from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from ..layout import Box, close_gaps
from ..template import SUPPLY_NETS
from .grid import METAL, METAL2, PIN_PADS, POLY, VIA1, RouteError, merge_touching
from .search import Search

# Cost of crossing another net's wiring in a search for the nets to rip up
CROSSING_COST = 60.0

# Price of shared room in the first round of negotiation and its growth per round
NEGOTIATION_START = 20.0
NEGOTIATION_GROWTH = 1.5


@dataclass(frozen=True)
class Budget:
    """Effort of the router, all by count

    rips: times one net may be ripped up; rips_per_net: rip-ups in all, per net of the cell;
    rounds: rounds of negotiation; patience: rounds without fewer clashes before giving up;
    states: grid states that the path searches may expand in all, over every placement of one pass.
    """

    rips: int = 4
    rips_per_net: int = 2
    rounds: int = 40
    patience: int = 10
    states: int = 10 ** 9


class Effort:
    """Grid states expanded so far in one pass over the placements"""

    def __init__(self, limit):
        self.limit = limit
        self.spent = 0


class Router(Search):
    """Routes each net over a fine grid, checking spacing against every drawn shape"""

    def __init__(self, *args, budget=Budget(), effort=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.budget = budget
        self.effort = effort or Effort(budget.states)
        self.twins = []
        self.ripped = Counter()

    def rip(self, nets):
        self.twins = [pair for pair in self.twins if not set(pair) & set(nets)]
        super().rip(nets)

    def layer_names(self):
        names = [POLY, METAL] + [layer for layer in self.layers if layer == METAL2]
        return ", ".join(names[:-1]) + " and " + names[-1]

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
                                     f" cannot be routed in {self.layer_names()}")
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
            if METAL2 in self.layers:
                self.reserve_escape(net, self.xs[ix], self.ys[iy])
            self.changed()

    def least_pad(self, node, net):
        """The pin pad at a node that comes close to the fewest other nets, with those nets"""
        pads = [(pin, self.via_conflicts(node[1], node[2], net, pin)) for pin in PIN_PADS]
        return min(((pin, found) for pin, found in pads if found is not None), key=lambda pad: len(pad[1]))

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
                if stalled >= self.budget.patience:
                    break
            nets_in = set()
            for a, b in clashing:
                nets_in |= {a.net, b.net}
                near = Box(max(a.box.x0, b.box.x0), max(a.box.y0, b.box.y0),
                           max(min(a.box.x1, b.box.x1), max(a.box.x0, b.box.x0) + 1),
                           max(min(a.box.y1, b.box.y1), max(a.box.y0, b.box.y0) + 1))
                for layer in self.layers:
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
            inside = self.inside_metal2(box) if layer in (METAL2, VIA1) else self.inside_cell(box)
            if layer == "Cont":
                ok = self.contact_conflicts(box, twin) == frozenset()
            elif layer == VIA1:
                ok = self.via1_spacing(box, twin) == frozenset()
            elif layer == POLY and not self.own_gate(box, twin):
                ok = self.conflicts(layer, box, twin) == frozenset() and all(
                    box.distance(a) >= row.poly_active for a in self.actives(box))
            else:
                ok = self.conflicts(layer, box, twin) == frozenset()
            if not (ok and inside):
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
            if self.axis is not None or not self.budget.rounds:
                raise
            self.rip(set(nets))
            self.history.clear()
            self.negotiate(list(nets), self.budget.rounds)
        if METAL2 in self.layers:
            self.drop_close_cuts()
            self.pad_metal2()

    def drop_close_cuts(self):
        """Take out one of two Via1 of a net that lie closer than V1.b

        A path may climb to Metal2 and drop back to Metal1 a few grid steps further on, which
        leaves two cuts too close for V1.b. Where the finished Metal1 and Metal2 of the net
        already join the two, one cut is enough. Otherwise the net cannot be drawn as routed.
        """
        row = self.row
        space = {METAL: row.metal_space, METAL2: row.metal2_space}
        dropped = False
        for net in sorted({s.net for s in self.cell.shapes if s.layer == VIA1}):
            joined = {}
            kept = []
            cuts = sorted((s for s in self.cell.shapes if s.layer == VIA1 and s.net == net), key=lambda s: s.box)
            for cut in cuts:
                near = [k for k in kept if cut.box.distance(k.box) < row.via1_space]
                if not near:
                    kept.append(cut)
                    continue
                joined = joined or {layer: close_gaps(self.cell, layer, net, space[layer]).merged() for layer in space}
                for other in near:
                    if not all(same_piece(joined[layer], cut.box, other.box) for layer in space):
                        raise RouteError(net, f": Via1 at {other.box} and {cut.box} lie closer than V1.b "
                                              f"without Metal1 and Metal2 joining them")
                self.cell.shapes.remove(cut)
                self.touched.append(cut.box)
                dropped = True
        if dropped:
            self.index = None
            self.changed()

    def pad_metal2(self):
        """Lengthen every Metal2 piece below the area rule, vertically where there is room"""
        for net in sorted({s.net for s in self.cell.shapes if s.layer == METAL2}):
            for piece in self.pieces(METAL2, net):
                missing = self.row.metal2_area - merged_area(piece)
                if missing > 0 and self.lengthen(net, piece, missing) is None:
                    raise RouteError(net, f": a Metal2 piece at {piece[0]} has no room to meet M2.d")

    def pieces(self, layer, net):
        """Groups of a net's shapes on one layer that touch"""
        groups = merge_touching([[(layer, s.box)] for s in self.cell.shapes if s.layer == layer and s.net == net])
        return [[box for _, box in group] for group in groups]

    def lengthen(self, net, piece, missing):
        """Add a run beyond one end of a piece that makes up the missing area, if any fits

        Each run starts at the piece's outermost edge on its side, so it overlaps none of the
        piece's own shapes and adds its whole area.
        """
        up = self.row.up
        top = max(piece, key=lambda b: (b.y1, b.width))
        bottom = min(piece, key=lambda b: (b.y0, -b.width))
        right = max(piece, key=lambda b: (b.x1, b.height))
        left = min(piece, key=lambda b: (b.x0, -b.height))
        for grown in (Box(top.x0, top.y1, top.x1, top.y1 + up(missing / top.width)),
                      Box(bottom.x0, bottom.y0 - up(missing / bottom.width), bottom.x1, bottom.y0),
                      Box(right.x1, right.y0, right.x1 + up(missing / right.height), right.y1),
                      Box(left.x0 - up(missing / left.height), left.y0, left.x0, left.y1)):
            if self.inside_metal2(grown) and self.conflicts(METAL2, grown, net) == frozenset():
                self.add(METAL2, grown, net)
                self.changed()
                return grown
        return None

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
                if (not blockers or max(self.ripped.values()) > self.budget.rips
                        or sum(self.ripped.values()) > self.budget.rips_per_net * len(nets)):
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


def same_piece(region, a, b):
    """True where one polygon of the region reaches both boxes"""
    first = db.Region(db.Box(a.x0, a.y0, a.x1, a.y1))
    second = db.Region(db.Box(b.x0, b.y0, b.x1, b.y1))
    return not region.interacting(first).interacting(second).is_empty()


def merged_area(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged().area()


def twin_of(net):
    return net[:-1] + {"T": "F", "F": "T"}[net[-1]] if net[-1:] in ("T", "F") else None
