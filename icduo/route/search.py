"""Path search over the router grid"""

import bisect
import heapq
import itertools
from collections import Counter
from dataclasses import dataclass

from .grid import METAL, METAL2, POLY, Grid, RouteError

@dataclass(frozen=True)
class Costs:
    """Relative costs of a grid step on each layer, of a horizontal Metal2 step and of a via

    Horizontal Metal2 blocks every vertical track that crosses it, so it costs more than vertical.
    """

    steps: dict
    across: float
    vias: dict


COSTS = Costs({METAL: 1.0, POLY: 3.0, METAL2: 2.0}, 6.0,
              {frozenset((METAL, POLY)): 12.0, frozenset((METAL, METAL2)): 16.0})

# Costs of a net that spans the cell, which climbs to Metal2 at once and leaves the lower
# layers to the nets that stay near their devices
TRUNK_COSTS = Costs({METAL: 2.0, POLY: 4.0, METAL2: 1.0}, 1.5,
                    {frozenset((METAL, POLY)): 12.0, frozenset((METAL, METAL2)): 4.0})

BEND_COST = 2.0

# Layers that a via joins
NEIGHBOURS = {POLY: (METAL,), METAL: (POLY, METAL2), METAL2: (METAL,)}

# Cost of a node that earlier searches have fought over
HISTORY_COST = 4.0


class Search(Grid):
    """Cheapest paths between a net's terminals"""

    def __init__(self, *args, trunks=(), **kwargs):
        super().__init__(*args, **kwargs)
        self.history = Counter()
        self.trunks = set(trunks)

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

    def nodes_of(self, boxes, net, soft=False):
        nodes = set()
        for layer in (METAL, POLY, METAL2):
            if layer not in self.layers:
                continue
            mine = [box for lay, box in boxes if lay == layer]
            if mine:
                nodes |= self.nodes_on(layer, mine, net, soft)
        return nodes

    # Margin of a search window beyond the columns of its sources and targets
    MARGIN = 1500

    def window(self, sources, targets):
        """Grid columns a search keeps to first, around its sources and targets"""
        columns = [ix for _, ix, _ in sources] + [ix for _, ix, _ in targets]
        low = bisect.bisect_left(self.xs, self.xs[min(columns)] - self.MARGIN)
        high = bisect.bisect_right(self.xs, self.xs[max(columns)] + self.MARGIN)
        return low, high

    def costs(self, net):
        return TRUNK_COSTS if net in self.trunks else COSTS

    def estimate(self, targets, costs=COSTS):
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

        low = min(costs.steps[layer] for layer in self.layers)
        return lambda node: low * table[node[1]][node[2]]

    def search(self, net, sources, goal, targets=(), soft=0.0, window=None):
        """Cheapest path from any source node to a node for which goal holds

        A soft search may cross other nets' wiring at a cost, which names the nets to rip up.
        A window keeps the search between two grid columns.
        """
        counter = itertools.count()
        costs = self.costs(net)
        bound = self.estimate(targets, costs)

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
        bend = BEND_COST * self.step_x
        edges = {}
        effort = self.effort
        while heap:
            _, cost, _, state = heapq.heappop(heap)
            if cost > best[state]:
                continue
            effort.spent += 1
            if effort.spent > effort.limit:
                raise RouteError(net, f" is not routed: the pass has expanded its {effort.limit} grid states")
            node, heading, run = state
            if goal(node):
                path = []
                while state is not None:
                    path.append(state[0])
                    state = parent[state]
                return path[::-1]

            # Look up the moves out of a node once per search, since no shape changes during it
            out = edges.get(node)
            if out is None:
                out = edges[node] = self.moves_from(node, net, costs, soft, window)
            steps, vias = out
            least = 2 * self.half[node[0]]
            moves = []
            for direction, target, distance, base, extra in steps:
                if heading is None or heading == direction:
                    length = min(run + distance, least)
                    step = base + 0.0
                elif run >= least and heading != (-direction[0], -direction[1]):
                    length = distance
                    step = base + bend
                else:
                    continue
                for term in extra:
                    step += term
                moves.append(((target, direction, length), step))
            moves += vias
            for target, step in moves:
                total = cost + step
                if total < best.get(target, float("inf")):
                    best[target] = total
                    parent[target] = state
                    heapq.heappush(heap, (total + bound(target[0]), total, next(counter), target))
        return None

    def moves_from(self, node, net, costs, soft, window):
        """Legal steps out of a node with their costs before any bend, and its vias"""
        xs, step_y, rows = self.xs, self.step_y, len(self.ys)
        first, columns = window or (0, len(self.xs))
        cache, history, conflicts_at = self.cache, self.history, self.node_conflicts
        crossing = soft * self.step_x
        fought = HISTORY_COST * self.step_x
        layer, ix, iy = node
        rate = costs.steps[layer]
        steps = []
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if not (first <= jx < columns and 0 <= jy < rows):
                continue
            distance = abs(xs[jx] - xs[ix]) if dx else step_y
            here = cache.get((jx, jy))
            conflicts = here.get((layer, net), False) if here else False
            if conflicts is False:
                conflicts = conflicts_at(layer, jx, jy, net)
            if conflicts is None or (conflicts and not soft):
                continue
            extra = []
            if history:
                fights = history.get((layer, jx, jy), 0)
                extra.append(fought * fights)
                if conflicts:
                    extra.append(crossing * len(conflicts) * (1 + fights))
            elif conflicts:
                extra.append(crossing * len(conflicts))
            base = (costs.across if layer == METAL2 and dx else rate) * distance
            steps.append(((dx, dy), (layer, jx, jy), distance, base, tuple(extra)))
        vias = []
        for other in NEIGHBOURS[layer]:
            if other not in self.layers:
                continue
            extra = self.entry_cost(conflicts_at(other, ix, iy, net), crossing)
            if extra is not None:
                via = self.entry_cost(self.step_conflicts(layer, other, ix, iy, net), crossing)
                if via is not None:
                    cost_of_via = costs.vias[frozenset((layer, other))] * self.step_x
                    vias.append((((other, ix, iy), None, 0), cost_of_via + extra + via))
        return steps, vias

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
                nets |= self.step_conflicts(path[index - 1][0], layer, ix, iy, net) or set()
        return nets
