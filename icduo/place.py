"""Gate columns and device shapes"""

from collections import defaultdict
from dataclasses import dataclass, field

from .layout import Box
from .template import SITE_WIDTH


@dataclass
class Placement:
    """x of every grid column; even columns hold contacts, odd ones gates"""

    xs: list
    terminals: dict = field(default_factory=lambda: defaultdict(list))
    gates: dict = field(default_factory=lambda: defaultdict(list))

    def column_x(self, index):
        return self.xs[index]

    @property
    def centre(self):
        return (self.xs[0] + self.xs[-1]) // 2


def contacted(net, fingers, ports):
    """A diffusion between two fingers needs a contact unless its net joins those two and nothing else"""
    if net in ports:
        return True
    uses = sum((f.drain == net) + (f.source == net) for f in fingers)
    gates = sum(f.gate == net for f in fingers)
    return uses > 2 or gates > 0


def contact_stack(row, kind, y0, y1):
    """Contacts in a diffusion span, as many as fit

    nmos contacts start low but above the contact floor, which keeps the Metal1
    track beside the VSS rail free. pmos contacts are centred.
    """
    if kind == "nmos":
        y0 = max(y0, row.n_contact_floor - row.active_cont)
    room = y1 - y0 - 2 * row.active_cont
    count = max(1, (room + row.cont_space) // (row.cont + row.cont_space))
    stack = count * row.cont + (count - 1) * row.cont_space
    if kind == "nmos":
        bottom = y0 + row.active_cont
    else:
        bottom = y0 + (y1 - y0 - stack) // 2
        bottom -= bottom % row.grid
    return [bottom + k * (row.cont + row.cont_space) for k in range(count)]


def tight(order, fingers, ports, slot):
    """True where the gap after slot has no contact in either row, so gates may sit Gat.b apart

    Each row either holds nothing on both sides of the gap or runs one diffusion of one
    width through it, on a net that needs no contact.
    """
    used = False
    for kind in ("nmos", "pmos"):
        items = dict(order.slots(kind))
        before, after = items.get(slot), items.get(slot + 1)
        if before is None and after is None:
            continue
        if before is None or after is None or before.right != after.left:
            return False
        if before.finger.width != after.finger.width or contacted(before.right, fingers, ports):
            return False
        used = True
    return used


def column_offsets(order, row, fingers, ports):
    """x of every column from the first contact column, with tight gaps at the poly pitch"""
    loose = row.half_pitch
    pitch = row.gate_length + row.poly_space
    left = pitch // 2 - (pitch // 2) % row.grid
    xs = [0, loose]
    for slot in range(1, order.length):
        if tight(order, fingers, ports, slot - 1):
            xs += [xs[-1] + left, xs[-1] + pitch]
        else:
            xs += [xs[-1] + loose, xs[-1] + 2 * loose]
    xs.append(xs[-1] + loose)
    return xs


def cell_width(order, row, fingers, ports):
    right = column_offsets(order, row, fingers, ports)[-1] + 2 * row.first_column
    return -(-right // SITE_WIDTH) * SITE_WIDTH


def place(cell, order, row, fingers, ports):
    """Draw diffusion, gates and diffusion contacts; return every net's terminals

    A mirrored order is centred in the cell so that its false branch reflects its true one
    about the cell's centre line, to the nearest grid step.
    """
    offsets = column_offsets(order, row, fingers, ports)
    origin = row.first_column
    if order.mirrored:
        spare = cell.width - 2 * row.first_column - offsets[-1]
        origin += spare // 2 - (spare // 2) % row.grid
    placement = Placement([origin + x for x in offsets])
    half = row.cont // 2

    for kind in ("nmos", "pmos"):
        spans = {}
        sides = defaultdict(int)
        items = dict(order.slots(kind))
        for slot, item in sorted(items.items()):
            gate_column = 2 * slot + 1
            left, right = gate_column - 1, gate_column + 1
            y0, y1 = row.active_span(kind, item.finger.width)
            x = placement.column_x(gate_column)

            # Diffusion from contact column to contact column
            x0 = placement.column_x(left) - half - row.active_cont
            x1 = placement.column_x(right) + half + row.active_cont

            # Where a shared neighbour is narrower, stop the extra height short of its gate
            before, after = items.get(slot - 1), items.get(slot + 1)
            extension = row.gate_length // 2 + row.source_extension
            low, high = y0, y1
            for neighbour, side in ((before, "left"), (after, "right")):
                shares = neighbour is not None and (
                    neighbour.right == item.left if side == "left" else item.right == neighbour.left)
                if shares and neighbour.finger.width < item.finger.width:
                    n0, n1 = row.active_span(kind, neighbour.finger.width)
                    low, high = max(low, n0), min(high, n1)
                    if side == "left":
                        x0 = x - extension
                    else:
                        x1 = x + extension
            cell.add("Activ", Box(x0, y0, x1, y1), None)
            cell.add("Activ", Box(placement.column_x(left) - half - row.active_cont, low,
                                  placement.column_x(right) + half + row.active_cont, high), None)

            # Contacts of a shared column fit the narrower finger
            for column, net in ((left, item.left), (right, item.right)):
                sides[column] += 1
                old = spans.get(column)
                if old is None or old[1][1] - old[1][0] > y1 - y0:
                    spans[column] = (net, (y0, y1))

            # Gate poly with its end caps
            box = Box(x - row.gate_length // 2, y0 - row.endcap, x + row.gate_length - row.gate_length // 2,
                      y1 + row.endcap)
            cell.add("GatPoly", box, item.finger.gate)
            placement.terminals[item.finger.gate].append(("GatPoly", box))
            placement.gates[item.finger.gate].append(box)

        # Contacts and their Metal1 where the diffusion leaves the chain
        for column, (net, (y0, y1)) in sorted(spans.items()):
            if sides[column] == 2 and not contacted(net, fingers, ports):
                continue
            x = placement.column_x(column)
            stack = contact_stack(row, kind, y0, y1)
            for bottom in stack:
                cell.add("Cont", Box(x - half, bottom, x + half, bottom + row.cont), net)
            strip = Box(x - half - row.metal_endcap, stack[0], x + half + row.metal_endcap,
                        stack[-1] + row.cont)
            cell.add("Metal1", strip, net)
            placement.terminals[net].append(("Metal1", strip))

    return placement


def join_columns(cell, placement, row):
    """Join a net's nmos and pmos gates that share a column with straight GatPoly

    Routed as ordinary nets, these joins often lose the column to another net's gate contact.
    """
    for net, boxes in list(placement.gates.items()):
        for low in list(boxes):
            for high in list(boxes):
                if (low.x0, low.x1) != (high.x0, high.x1) or low.y1 >= high.y0:
                    continue
                join = Box(low.x0, low.y1, low.x1, high.y0)
                clear = all(shape.box.distance(join) >= space
                            for layer, space in (("GatPoly", row.poly_space), ("Activ", row.poly_active),
                                                 ("Cont", row.cont_gate))
                            for shape in cell.on(layer) if shape.net != net or layer != "GatPoly")
                if clear:
                    cell.add("GatPoly", join, net)
                    placement.terminals[net].append(("GatPoly", join))
                    placement.gates[net].append(join)
