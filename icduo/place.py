"""Gate columns and device shapes"""

from collections import defaultdict
from dataclasses import dataclass, field

from .layout import Box


@dataclass
class Placement:
    columns: int
    terminals: dict = field(default_factory=lambda: defaultdict(list))
    gates: dict = field(default_factory=lambda: defaultdict(list))


def contacted(net, fingers, ports):
    """A shared diffusion needs a contact unless it joins exactly two fingers and nothing else"""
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


def place(cell, order, row, fingers, ports):
    """Draw diffusion, gates and diffusion contacts; return every net's terminals"""
    placement = Placement(columns=0)
    half = row.cont // 2

    for kind, chain, shift in (("nmos", order.nmos, order.n_shift), ("pmos", order.pmos, order.p_shift)):
        slots = chain.gate_slots()
        spans = {}
        for slot, item in zip(slots, chain.items):
            gate_column = 2 * (slot + shift) + 1
            left, right = gate_column - 1, gate_column + 1
            y0, y1 = row.active_span(kind, item.finger.width)

            # Diffusion from contact column to contact column
            x0 = row.column_x(left) - half - row.active_cont
            x1 = row.column_x(right) + half + row.active_cont
            cell.add("Activ", Box(x0, y0, x1, y1), None)
            for column, net in ((left, item.left), (right, item.right)):
                old = spans.get(column)
                if old is None or old[1][1] - old[1][0] < y1 - y0:
                    spans[column] = (net, (y0, y1))

            # Gate poly with its end caps
            x = row.column_x(gate_column)
            box = Box(x - row.gate_length // 2, y0 - row.endcap, x + row.gate_length - row.gate_length // 2,
                      y1 + row.endcap)
            cell.add("GatPoly", box, item.finger.gate)
            placement.terminals[item.finger.gate].append(("GatPoly", box))
            placement.gates[item.finger.gate].append(box)
            placement.columns = max(placement.columns, right)

        # Contacts and their Metal1 where the diffusion leaves the chain
        for column, (net, (y0, y1)) in sorted(spans.items()):
            if not contacted(net, fingers, ports):
                continue
            x = row.column_x(column)
            stack = contact_stack(row, kind, y0, y1)
            for bottom in stack:
                cell.add("Cont", Box(x - half, bottom, x + half, bottom + row.cont), net)
            strip = Box(x - half - row.metal_endcap, stack[0], x + half + row.metal_endcap,
                        stack[-1] + row.cont)
            cell.add("Metal1", strip, net)
            placement.terminals[net].append(("Metal1", strip))

    return placement
