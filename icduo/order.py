"""Diffusion chains of each row"""

import itertools
from collections import Counter
from dataclasses import dataclass

from .template import SUPPLY_NETS


@dataclass(frozen=True)
class Placed:
    finger: object
    left: str
    right: str


@dataclass(frozen=True)
class Chain:
    """One row's fingers from left to right; a break separates diffusion islands"""

    items: tuple

    @property
    def breaks(self):
        return sum(1 for a, b in zip(self.items, self.items[1:]) if a.right != b.left)

    def gate_slots(self):
        """Gate column slot of each finger, counting a break as one empty slot"""
        slots = []
        slot = 0
        for index, item in enumerate(self.items):
            if index and self.items[index - 1].right != item.left:
                slot += 1
            slots.append(slot)
            slot += 1
        return slots

    @property
    def length(self):
        return self.gate_slots()[-1] + 1 if self.items else 0


def signature(finger):
    return (finger.device, finger.gate, frozenset((finger.drain, finger.source)), finger.width)


def chains(fingers, limit):
    """Orderings of the fingers, fewest breaks first, at most limit of them"""
    found = []
    fingers = list(fingers)

    def walk(sequence, remaining):
        if len(found) >= limit * 8:
            return
        if not remaining:
            found.append(Chain(tuple(sequence)))
            return
        tried = set()
        for index, finger in enumerate(remaining):
            key = signature(finger)
            if key in tried:
                continue
            tried.add(key)
            rest = remaining[:index] + remaining[index + 1:]
            orientations = [(finger.drain, finger.source)]
            if finger.source != finger.drain:
                orientations.append((finger.source, finger.drain))

            # Prefer orientations that continue the diffusion
            if sequence:
                orientations.sort(key=lambda pair: pair[0] != sequence[-1].right)
            for left, right in orientations:
                walk(sequence + [Placed(finger, left, right)], rest)

    walk([], fingers)
    found.sort(key=lambda chain: chain.breaks)
    return found[:limit] if found else [Chain(())]


class OrderError(Exception):
    pass


@dataclass(frozen=True)
class Side:
    """Both rows of one branch, each chain shifted by whole gate slots

    A gap is an empty slot across both rows, which leaves the channel room for wires.
    """

    nmos: Chain
    pmos: Chain
    n_shift: int
    p_shift: int
    gap: int | None = None

    @property
    def length(self):
        return max(self.nmos.length + self.n_shift, self.pmos.length + self.p_shift) + (self.gap is not None)

    def slots(self, kind):
        chain, shift = (self.nmos, self.n_shift) if kind == "nmos" else (self.pmos, self.p_shift)
        slots = []
        for slot, item in zip(chain.gate_slots(), chain.items):
            slot += shift
            if self.gap is not None and slot >= self.gap:
                slot += 1
            slots.append((slot, item))
        return slots

    def split_nets(self):
        """Nets other than the supplies whose shared diffusion the gap cuts"""
        split = 0
        for kind in ("nmos", "pmos"):
            slots = dict(self.slots(kind))
            before, after = slots.get(self.gap - 1), slots.get(self.gap + 1)
            if before and after and before.right == after.left and before.right not in SUPPLY_NETS:
                split += 1
        return split

    def score(self):
        n_slots = dict(self.slots("nmos"))
        p_slots = dict(self.slots("pmos"))
        aligned = sum(1 for slot, item in n_slots.items()
                      if slot in p_slots and p_slots[slot].finger.gate == item.finger.gate)
        split = self.split_nets() if self.gap is not None else 0
        boxed = sum(1 for slot, item in n_slots.items()
                    if slot in p_slots and p_slots[slot].finger.gate != item.finger.gate
                    and self.closed(slot - 1) and self.closed(slot))
        return (self.length - 2 * aligned + 2 * split + 2 * boxed, self.nmos.breaks + self.pmos.breaks)

    def closed(self, slot):
        """True where both rows run on through the gap after slot on a net that joins two fingers only

        Such a gap is drawn at the poly pitch, so a gate between two of them with other nets
        above and below it has no room beside it for a contact.
        """
        for kind in ("nmos", "pmos"):
            slots = dict(self.slots(kind))
            before, after = slots.get(slot), slots.get(slot + 1)
            if before is None or after is None or before.right != after.left or before.right in SUPPLY_NETS:
                return False
            chain = self.nmos if kind == "nmos" else self.pmos
            uses = sum((i.left == before.right) + (i.right == before.right) for i in chain.items)
            gates = sum(i.finger.gate == before.right for i in self.nmos.items + self.pmos.items)
            if uses > 2 or gates:
                return False
        return True


@dataclass(frozen=True)
class Order:
    """Gate slot of every finger in both rows; mirrored orders have the false branch reflected"""

    rows: tuple
    length: int
    mirrored: bool = False

    def slots(self, kind):
        return dict(self.rows)[kind]


def sides(fingers, limit):
    nmos = chains([f for f in fingers if f.kind == "nmos"], limit)
    pmos = chains([f for f in fingers if f.kind == "pmos"], limit)
    candidates = []
    for n_chain in nmos:
        for p_chain in pmos:
            span = max(n_chain.length, p_chain.length)
            for shift in range(span):
                if shift <= span - n_chain.length:
                    candidates.append(Side(n_chain, p_chain, shift, 0))
                if shift and shift <= span - p_chain.length:
                    candidates.append(Side(n_chain, p_chain, 0, shift))
    candidates.sort(key=Side.score)
    candidates = candidates[:limit]

    # Add each placement again with a gap between two of its slots
    spread = [Side(c.nmos, c.pmos, c.n_shift, c.p_shift, gap)
              for c in candidates for gap in range(1, c.length)]
    return sorted(candidates + spread, key=Side.score)[:limit]


def pair_key(finger):
    stem = finger.device[:-1]
    index = finger.name[len(finger.device):]
    return (stem + index, finger.kind)


def pairs(true, false):
    """Map each true finger to its false twin by name, or stop naming the odd ones"""
    twins = {pair_key(f): f for f in false}
    mapping = {}
    for finger in true:
        twin = twins.pop(pair_key(finger), None)
        if twin is None:
            raise OrderError(f"cannot pair devices column for column: {finger.device} has no false twin")
        mapping[finger] = twin
    if twins:
        names = ", ".join(sorted(f.device for f in twins.values()))
        raise OrderError(f"cannot pair devices column for column: {names} have no true twin")
    return mapping


def mirror_row(items, twins):
    """The twins of a row's fingers in reverse, oriented to share diffusion where the true row does"""
    reverse = [twins[item.finger] for item in reversed(items)]
    shared = [a.right == b.left for a, b in zip(items, items[1:])][::-1]
    best = None
    for choice in itertools.product((False, True), repeat=len(reverse)):
        placed = [Placed(f, f.source, f.drain) if flip else Placed(f, f.drain, f.source)
                  for f, flip in zip(reverse, choice)]
        if [a.right == b.left for a, b in zip(placed, placed[1:])] == shared:
            best = placed
            break
    return best


def orders(fingers, limit=40):
    """Candidate orders of both rows, best first"""
    true = [f for f in fingers if f.branch == "T"]
    false = [f for f in fingers if f.branch == "F"]
    shared = [f for f in fingers if f.branch == "S"]
    if not true and not false and len(groups(shared)) > 1:
        return strung(shared, limit)
    if not true and not false:
        return [Order((("nmos", tuple(side.slots("nmos"))), ("pmos", tuple(side.slots("pmos")))), side.length)
                for side in sides(shared, limit)]

    # Place the true branch, the shared devices in the middle and the false branch as a mirror image
    twins = pairs(true, false)
    middle = sides(shared, limit)[0] if shared else None
    found = []
    for side in sides(true, limit):
        rows = []
        gap = middle.length + 1 if middle else 0
        length = 2 * side.length + 1 + gap
        for kind in ("nmos", "pmos"):
            slots = side.slots(kind)
            twin_items = mirror_row([item for _, item in slots], twins)
            if twin_items is None:
                break
            row = list(slots)
            if middle:
                row += [(side.length + 1 + slot, item) for slot, item in middle.slots(kind)]
            row += [(length - 1 - slot, item) for (slot, _), item in zip(reversed(slots), twin_items)]
            rows.append((kind, tuple(sorted(row, key=lambda pair: pair[0]))))
        else:
            found.append(Order(tuple(rows), length, mirrored=True))
    if not found:
        names = ", ".join(sorted(f.device for f in true))
        raise OrderError(f"cannot pair devices column for column: no order of {names} has a mirrored twin")
    return found[:limit]


# Candidate local orders ranked and kept per group, and partial rows kept while groups are strung
# together. The ranking takes the same number of local orders whatever the number of placements
# asked for, so that the first placement does not depend on that number.
GROUP_SIDES = 12
GROUP_VARIANTS = 3
BEAM_WIDTH = 150

# Cost of one gate slot of cell width against one net passing one column
SLOT_COST = 12


@dataclass(frozen=True)
class Block:
    """Both rows of one channel-connected group, slots counted from its left edge"""

    rows: tuple
    length: int

    def items(self, kind):
        return dict(dict(self.rows)[kind])

    def end(self, kind, right):
        item = self.items(kind).get(self.length - 1 if right else 0)
        if item is None:
            return None
        return item.right if right else item.left

    def flipped(self):
        rows = []
        for kind, items in self.rows:
            turned = [(self.length - 1 - slot, Placed(item.finger, item.right, item.left)) for slot, item in items]
            rows.append((kind, tuple(sorted(turned, key=lambda pair: pair[0]))))
        return Block(tuple(rows), self.length)


def groups(fingers):
    """Fingers joined through diffusion on nets other than the supplies"""
    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for finger in fingers:
        ends = [net for net in (finger.drain, finger.source) if net not in SUPPLY_NETS]
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])

    found = {}
    for finger in fingers:
        ends = [net for net in (finger.drain, finger.source) if net not in SUPPLY_NETS]
        key = find(ends[0]) if ends else finger.name
        found.setdefault(key, []).append(finger)
    return sorted(found.values(), key=lambda group: min(f.name for f in group))


def blocks(group):
    """Local orders of one group, each also turned left to right"""
    found = []
    for side in sides(group, GROUP_SIDES)[:GROUP_VARIANTS]:
        block = Block(tuple((kind, tuple(side.slots(kind))) for kind in ("nmos", "pmos")), side.length)
        found += [block, block.flipped()]
    return found


def crowding(placed, frontier=None, open_nets=()):
    """Sum over the columns of the square of the number of nets that pass each one

    Supplies are left out. A net that still has terminals to place runs on to the frontier,
    where they will start. Squaring makes a few crowded columns cost more than many light ones.
    """
    low, high = {}, {}
    for offset, block in placed:
        for kind, items in block.rows:
            for slot, item in items:
                column = 2 * (offset + slot)
                for net, x in ((item.finger.gate, column + 1), (item.left, column), (item.right, column + 2)):
                    if net in SUPPLY_NETS:
                        continue
                    low[net] = min(low.get(net, x), x)
                    high[net] = max(high.get(net, x), x)
    if frontier is not None:
        for net in open_nets:
            if net in low:
                high[net] = max(high[net], frontier)
    passing = Counter()
    for net in low:
        passing.update(range(low[net] + 1, high[net]))
    return sum(count * count for count in passing.values())


def group_nets(group):
    return {net for f in group for net in (f.gate, f.drain, f.source)} - set(SUPPLY_NETS)


def joined_at(placed, length, block):
    """Slot at which block can follow the placed ones, one slot on where the diffusion ends clash"""
    if not placed:
        return 0
    last = placed[-1][1]
    for kind in ("nmos", "pmos"):
        left, right = last.end(kind, True), block.end(kind, False)
        if left is not None and right is not None and left != right:
            return length + 1
    return length


def strung(fingers, limit):
    """Orders that string the channel-connected groups side by side, cheapest first"""
    parts = groups(fingers)
    options = [blocks(group) for group in parts]
    nets = [group_nets(group) for group in parts]
    beam = [((), (), 0)]
    for _ in options:
        grown = []
        for used, placed, length in beam:
            for index, choices in enumerate(options):
                if index in used:
                    continue
                rest = [k for k in range(len(parts)) if k not in used and k != index]
                left = set().union(*(nets[k] for k in rest))
                waiting = len(set().union(*(nets[k] for k in used + (index,))) & left)
                remaining = sum(options[k][0].length for k in rest)
                for block in choices:
                    offset = joined_at(placed, length, block)
                    extended = placed + ((offset, block),)
                    end = offset + block.length
                    cost = (SLOT_COST * end + crowding(extended, 2 * end, left)
                            + 2 * waiting * waiting * remaining)
                    grown.append((cost, used + (index,), extended, end))
        grown.sort(key=lambda state: (state[0], state[1]))
        beam = [(used, placed, length) for _, used, placed, length in grown[:BEAM_WIDTH]]

    found = []
    seen = set()
    beam.sort(key=lambda state: (SLOT_COST * state[2] + crowding(state[1]), state[0]))
    for used, placed, length in beam:
        rows = []
        for kind in ("nmos", "pmos"):
            items = [(offset + slot, item) for offset, block in placed for slot, item in block.items(kind).items()]
            rows.append((kind, tuple(sorted(items, key=lambda pair: pair[0]))))
        order = Order(tuple(rows), length)
        if order not in seen:
            seen.add(order)
            found.append(order)
    return found[:limit]
