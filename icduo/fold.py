"""Device folding"""

from dataclasses import dataclass


class FoldError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    branch: str

    def other(self, net):
        return self.source if net == self.drain else self.drain


def branch_of(name):
    if name.endswith("T"):
        return "T"
    if name.endswith("F"):
        return "F"
    return "S"


def fold(devices, row):
    """Split each device into fingers that fit its row's diffusion

    The fingers of one device differ by at most one grid step, wider ones first, and add up to
    exactly the device's width. LVS merges parallel fingers and compares only the total.
    """
    fingers = []
    for device in devices:
        # Refuse a gate length the row does not draw
        length = round(device.l * 1000)
        if length != row.gate_length:
            raise FoldError(f"{device.name}: l = {device.l:g} um, but the row draws gates at "
                            f"Gat.a = {row.gate_length / 1000:g} um only")

        total = round(device.w * 1000)
        count = device.ng * device.m
        limit = row.max_width[device.kind]
        if total % row.grid:
            raise FoldError(f"{device.name}: {total} nm is off the {row.grid} nm grid")
        steps = total // row.grid

        # Add fingers until the widest fits the row
        while -(-steps // count) * row.grid > limit:
            count += device.m

        # Share the grid steps out, wider fingers first
        narrow, wide = divmod(steps, count)
        widths = [(narrow + 1) * row.grid] * wide + [narrow * row.grid] * (count - wide)
        if widths[-1] < row.cont + 2 * row.active_cont:
            raise FoldError(f"{device.name}: finger width {widths[-1]} nm cannot hold a contact")

        for index, width in enumerate(widths):
            name = device.name if count == 1 else f"{device.name}.{index}"
            fingers.append(Finger(name, device.name, device.kind, device.drain, device.gate,
                                  device.source, width, branch_of(device.name)))
    return fingers

