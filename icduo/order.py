"""Diffusion chains of each row"""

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


@dataclass(frozen=True)
class Order:
    nmos: Chain
    pmos: Chain
    n_shift: int
    p_shift: int

    def score(self):
        n_slots = {slot + self.n_shift: item for slot, item in zip(self.nmos.gate_slots(), self.nmos.items)}
        p_slots = {slot + self.p_shift: item for slot, item in zip(self.pmos.gate_slots(), self.pmos.items)}
        aligned = sum(1 for slot, item in n_slots.items()
                      if slot in p_slots and p_slots[slot].finger.gate == item.finger.gate)
        length = max(self.nmos.length + self.n_shift, self.pmos.length + self.p_shift)
        return (length - 2 * aligned, self.nmos.breaks + self.pmos.breaks)


def orders(fingers, limit=40):
    """Candidate orders of both rows, best first"""
    nmos = chains([f for f in fingers if f.kind == "nmos"], limit)
    pmos = chains([f for f in fingers if f.kind == "pmos"], limit)
    candidates = []
    for n_chain in nmos:
        for p_chain in pmos:
            span = max(n_chain.length, p_chain.length)
            for shift in range(span):
                if shift <= span - n_chain.length:
                    candidates.append(Order(n_chain, p_chain, shift, 0))
                if shift and shift <= span - p_chain.length:
                    candidates.append(Order(n_chain, p_chain, 0, shift))
    candidates.sort(key=Order.score)
    return candidates[:limit]
