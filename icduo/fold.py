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
    """Split each device into equal fingers that fit its row's diffusion"""
    fingers = []
    for device in devices:
        total = round(device.w * 1000)
        count = device.ng * device.m
        limit = row.max_width[device.kind]

        # Add fingers until each fits the row
        while total / count > limit:
            count += device.m
        width = total / count
        if width % row.grid:
            raise FoldError(f"{device.name}: {total} nm in {count} fingers is off the {row.grid} nm grid")
        if width < row.cont + 2 * row.active_cont:
            raise FoldError(f"{device.name}: finger width {width:.0f} nm cannot hold a contact")

        for index in range(count):
            name = device.name if count == 1 else f"{device.name}.{index}"
            fingers.append(Finger(name, device.name, device.kind, device.drain, device.gate,
                                  device.source, int(width), branch_of(device.name)))
    return fingers

