"""Layout measurements"""

from pathlib import Path

import klayout.db as db

from ..layout import LAYERS

# Spaces wider than this are not looked for
REACH = 2000


class MeasureError(Exception):
    pass


def read_layer(path, layer):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read the layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, expected one")
    index = layout.find_layer(*LAYERS[layer])
    region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
    if region.is_empty():
        raise MeasureError(f"{path}: no {layer} shapes")
    return region.merged()


def smallest_space(path, layer="GatPoly"):
    """Smallest space or notch between shapes of one layer, in nm; None if none is within REACH"""
    pairs = read_layer(path, layer).space_check(REACH)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None
