"""Router grid and obstacles"""

import bisect

from ..layout import Box, Shape, centred

METAL = "Metal1"
POLY = "GatPoly"
METAL2 = "Metal2"
VIA1 = "Via1"

# Pin pads on a gate contact, in order of preference
PIN_PADS = ("tall", "wide")


class RouteError(Exception):
    def __init__(self, net, message, blockers=()):
        super().__init__(f"net {net}{message}")
        self.net = net
        self.blockers = tuple(blockers)
        self.walled = None


class Grid:
    """Grid nodes on each layer and the drawn shapes that forbid or crowd them

    A node's conflicts are None where a fixed shape of the cell forbids it, and otherwise the
    routed nets that it comes too close to.
    """

    def __init__(self, cell, row, terminals, gates, pins, columns=(0,), axis=None, metal2=False):
        self.cell = cell
        self.row = row
        self.terminals = terminals
        self.gates = gates
        self.pins = pins
        self.step_x = row.step_x
        self.step_y = row.step_y
        self.xs = grid(columns, self.step_x, cell.width, row.grid)
        self.ys = list(range(0, cell.height + 1, self.step_y))
        self.layers = (METAL, POLY, METAL2) if metal2 else (METAL, POLY)
        self.half = {METAL: row.metal_width // 2, POLY: row.gate_length // 2, METAL2: row.metal2_width // 2}
        self.space = {METAL: row.metal_space, POLY: row.poly_space, METAL2: row.metal2_space}
        self.edge = row.metal_space // 2
        self.cache = {}
        self.index = None
        self.touched = []
        self.axis = axis
        self.escapes = {}

    # Shapes, found through buckets that hold every shape near them

    BUCKET = 1000
    REACH = 800

    # Cached answers near a changed shape are dropped, as far out as a via's pad and its spacing reach
    STALE = 800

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

    def inside_metal2(self, box):
        """Metal2 keeps half its spacing from the left and right edges, so abutted cells cannot
        violate M2.b, and the rail margin from the top and bottom edges, where a power strap's
        via stack may land on the rail
        """
        edge = self.row.metal2_edge
        rail = self.row.metal2_rail_margin
        return (box.x0 >= edge and box.x1 <= self.cell.width - edge
                and box.y0 >= rail and box.y1 <= self.cell.height - rail)

    def spacing(self, layer, other):
        if layer == METAL and min(other.width, other.height) > self.row.wide_width:
            return self.row.wide_space
        if layer == METAL2 and min(other.width, other.height) > self.row.metal2_wide_width:
            return self.row.metal2_wide_space
        return self.space[layer]

    # Conflicts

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

        # Keep Metal2 clear of the pins and of their escapes, so that a router above can reach them
        if layer == METAL2:
            for shape in self.near(METAL, box):
                if shape.net in self.pins and box.distance(shape.box) < self.row.pin_clearance:
                    if not shape.routed:
                        return None
                    found.add(shape.net)
            for pinned, escape in self.escapes.items():
                if pinned != net and box.distance(escape) < self.row.metal2_space:
                    found.add(pinned)
        elif layer == METAL and net in self.pins and METAL2 in self.layers:
            for shape in self.near(METAL2, box):
                if box.distance(shape.box) < self.row.pin_clearance:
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

    def via1_spacing(self, box, net):
        """Via1 too close to another Via1, of any net"""
        found = set()
        for shape in self.near(VIA1, box):
            if box.distance(shape.box) < self.row.via1_space:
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
            if layer == METAL2:
                # Ports stay in Metal1, where all of their metal is pin
                if net not in self.pins and self.inside_metal2(box) and self.joins(layer, box, net):
                    found = self.conflicts(layer, box, net)
            elif self.inside_cell(box) and self.joins(layer, box, net):
                found = self.conflicts(layer, box, net)
            if found is not None and layer == POLY and not self.own_gate(box, net):
                if any(box.distance(a) < self.row.poly_active for a in self.actives(box)):
                    found = None
            here[key] = found
        return here[key]

    def usable(self, layer, ix, iy, net):
        return self.node_conflicts(layer, ix, iy, net) == frozenset()

    # Gate contacts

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
        if METAL2 in self.layers and self.pin_escape(self.xs[ix], self.ys[iy], net) is None:
            return None
        return next((pin for pin in PIN_PADS if self.via_ok(ix, iy, net, pin)), None)

    # Pin escapes

    def escape_boxes(self, x, y):
        """Metal2 of a Via1 at a pin and its stub, north then south, where they fit the cell"""
        half = self.row.pin_escape_width // 2
        length = self.row.pin_escape_length
        boxes = (Box(x - half, y - half, x + half, y + length), Box(x - half, y - length, x + half, y + half))
        return [box for box in boxes if self.inside_metal2(box)]

    def escape_conflicts(self, box, net):
        found = set()
        for shape in self.near(METAL2, box):
            if shape.net != net and box.distance(shape.box) < self.row.metal2_space:
                if not shape.routed:
                    return None
                found.add(shape.net)
        return frozenset(found)

    def pin_escape(self, x, y, net):
        """The first escape from a pin pad at (x, y) that no other net's Metal2 comes near"""
        return next((box for box in self.escape_boxes(x, y) if self.escape_conflicts(box, net) == frozenset()), None)

    def reserve_escape(self, net, x, y):
        """Keep the escape of a pin pad free of other nets' Metal2, the freest one if none is free"""
        choices = [(box, self.escape_conflicts(box, net)) for box in self.escape_boxes(x, y)]
        choices = [(len(found), index, box) for index, (box, found) in enumerate(choices) if found is not None]
        if not choices:
            raise RouteError(net, f": no room for a Metal2 escape from its pin at ({x}, {y})")
        box = min(choices)[2]
        self.escapes[net] = box
        self.touched.append(box)

    # Via1

    def via1_shapes(self, x, y):
        """Via1 with its Metal1 and Metal2 pads, long along y; the Metal1 pad alone meets M1.d"""
        row = self.row
        return (centred(x, y, row.via1, row.via1),
                centred(x, y, row.via1_metal1[0], row.via1_metal1[1]),
                centred(x, y, row.via1_metal2[0], row.via1_metal2[1]))

    def via1_conflicts(self, ix, iy, net):
        here = self.cache.setdefault((ix, iy), {})
        key = ("via1", net)
        if key not in here:
            via, metal, metal2 = self.via1_shapes(self.xs[ix], self.ys[iy])
            found = None
            if (net not in self.pins and self.inside_cell(metal) and self.inside_metal2(metal2)
                    and self.joins(METAL, metal, net) and self.joins(METAL2, metal2, net)):
                parts = [self.via1_spacing(via, net), self.conflicts(METAL, metal, net),
                         self.conflicts(METAL2, metal2, net)]
                if all(part is not None for part in parts):
                    found = frozenset().union(*parts)
            here[key] = found
        return here[key]

    def step_conflicts(self, layer, other, ix, iy, net):
        """Conflicts of changing from layer to other at a node, or None where no via fits"""
        if {layer, other} == {METAL, POLY}:
            return self.via_conflicts(ix, iy, net)
        return self.via1_conflicts(ix, iy, net)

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

    def via_boxes(self, path):
        """Shapes of every layer change along a path"""
        boxes = []
        for index in range(1, len(path)):
            before, after = path[index - 1][0], path[index][0]
            if before == after:
                continue
            _, ix, iy = path[index]
            x, y = self.xs[ix], self.ys[iy]
            if {before, after} == {METAL, POLY}:
                cont, poly, metal = self.via_shapes(x, y)
                boxes += [("Cont", cont), (POLY, poly), (METAL, metal)]
            else:
                via, metal, metal2 = self.via1_shapes(x, y)
                boxes += [(VIA1, via), (METAL, metal), (METAL2, metal2)]
        return boxes

    def commit(self, net, path):
        for layer, box in self.runs(path) + self.via_boxes(path):
            self.add(layer, box, net)
        self.changed()

    def add_via(self, net, x, y, pin=None):
        cont, poly, metal = self.via_shapes(x, y, pin)
        self.add("Cont", cont, net)
        self.add(POLY, poly, net)
        self.add(METAL, metal, net)

    def path_boxes(self, path):
        return self.runs(path) + [(layer, box) for layer, box in self.via_boxes(path) if layer in self.layers]

    def rip(self, nets):
        """Take the wiring of the nets, and the escapes of their pins, out again"""
        for net in nets:
            if net in self.escapes:
                self.touched.append(self.escapes.pop(net))
        gone = [s for s in self.cell.shapes if s.routed and s.net in nets]
        self.cell.shapes = [s for s in self.cell.shapes if not (s.routed and s.net in nets)]
        self.touched += [s.box for s in gone]
        self.index = None
        self.changed()

    def clashes(self):
        """Routed shapes of one net that come too close to routed shapes of another"""
        routed = [s for s in self.cell.shapes if s.routed]
        found = []
        for index, a in enumerate(routed):
            for b in routed[index + 1:]:
                if a.net == b.net:
                    continue
                if a.layer != b.layer:
                    pinned = a.net if a.layer == METAL else b.net
                    if ({a.layer, b.layer} == {METAL, METAL2} and pinned in self.pins
                            and a.box.distance(b.box) < self.row.pin_clearance):
                        found.append((a, b))
                    continue
                if a.layer == "Cont":
                    space = self.row.cont_space
                elif a.layer == VIA1:
                    space = self.row.via1_space
                else:
                    space = max(self.spacing(a.layer, b.box), self.spacing(a.layer, a.box))
                if a.box.distance(b.box) < space:
                    found.append((a, b))
        for net, escape in sorted(self.escapes.items()):
            reserved = Shape(METAL2, escape, net, routed=True)
            for shape in routed:
                if shape.layer == METAL2 and shape.net != net and escape.distance(shape.box) < self.row.metal2_space:
                    found.append((reserved, shape))
        return found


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
