"""Diffusion chains of each row"""

import itertools
from dataclasses import dataclass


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
            if before and after and before.right == after.left and before.right not in ("VDD", "VSS"):
                split += 1
        return split

    def score(self):
        n_slots = dict(self.slots("nmos"))
        p_slots = dict(self.slots("pmos"))
        aligned = sum(1 for slot, item in n_slots.items()
                      if slot in p_slots and p_slots[slot].finger.gate == item.finger.gate)
        split = self.split_nets() if self.gap is not None else 0
        return (self.length - 2 * aligned + 2 * split, self.nmos.breaks + self.pmos.breaks)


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
