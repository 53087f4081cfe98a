"""Cell shapes and GDS output"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# IHP SG13G2 layer numbers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True, order=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d):
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def distance(self, other):
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


def centred(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


@dataclass(eq=False)
class Shape:
    layer: str
    box: Box
    net: str | None = None
    routed: bool = False


@dataclass
class Label:
    text: str
    x: int
    y: int


@dataclass
class Cell:
    name: str
    width: int
    height: int
    ports: list
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, box, net=None, routed=False):
        shape = Shape(layer, box, net, routed)
        self.shapes.append(shape)
        return shape

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def region(self, layer, net=None):
        region = db.Region()
        for shape in self.shapes:
            if shape.layer == layer and (net is None or shape.net == net):
                region.insert(db.Box(shape.box.x0, shape.box.y0, shape.box.x1, shape.box.y1))
        return region.merged()


def close_gaps(cell, layer, net, space):
    """One net's shapes on one layer with gaps under space filled"""
    half = space // 2
    return cell.region(layer, net).sized(half).sized(-half)


def finish(cell, space):
    """Merged shapes of every layer, with same-net gaps under the spacing rule filled"""
    closed = ("Metal1", "GatPoly", "Metal2")
    regions = {}
    for layer in LAYERS:
        if layer in ("Metal1.pin", "Metal1.text"):
            continue
        if layer in closed:
            region = db.Region()
            for net in {s.net for s in cell.shapes if s.layer == layer}:
                region += close_gaps(cell, layer, net, space[layer])
            regions[layer] = region.merged()
        else:
            regions[layer] = cell.region(layer)
    return regions


def net_metal(cell, regions, net):
    """Metal1 of one net after finishing"""
    return regions["Metal1"].interacting(cell.region("Metal1", net))


def write_gds(cell, regions, pins, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    for name, region in regions.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region)

    # Pins on the pin purpose and labels on the text purpose, as the kit's cells have them
    pin_layer = layout.layer(*LAYERS["Metal1.pin"])
    text_layer = layout.layer(*LAYERS["Metal1.text"])
    for net, region in pins.items():
        top.shapes(pin_layer).insert(region)
    for label in cell.labels:
        top.shapes(text_layer).insert(db.Text(label.text, db.Trans(label.x, label.y)))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
