"""Layout measurements"""

from pathlib import Path

import klayout.db as db

from ..layout import LAYERS

# Spaces wider than this are not looked for
REACH = 2000


class MeasureError(Exception):
    pass


def read_layer(path, layer, optional=False):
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
    if region.is_empty() and not optional:
        raise MeasureError(f"{path}: no {layer} shapes")
    return region.merged()


def smallest_space(path, layer="GatPoly"):
    """Smallest space or notch between shapes of one layer, in nm; None if none is within REACH"""
    pairs = read_layer(path, layer).space_check(REACH)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def track_pitch(path, layer="Metal2"):
    """x pitch of a layer's tracks in a flow's make_tracks.tcl, in nm"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such track file")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] != ["make_tracks", layer]:
            continue
        options = dict(zip(words[2::2], words[3::2]))
        try:
            pitch = round(float(options["-x_pitch"]) * 1000)
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: cannot read the {layer} tracks from: {line.strip()}") from None
        if pitch <= 0:
            raise MeasureError(f"{path}: {layer} track pitch {pitch} nm is not positive")
        return pitch
    raise MeasureError(f"{path}: no {layer} tracks")


def blocked_tracks(path, pitch, site, wire, space):
    """Vertical Metal2 tracks that the cell's Metal2 blocks, worst over the cell's placements

    A track is blocked where a wire on it, running the cell's height, would come closer than
    space to a Metal2 shape. The cell's origin may sit on any site, so the tracks take every
    offset that a whole number of sites can have against the pitch. Returns the blocked count
    and the number of tracks across the cell at the worst offset.
    """
    width = read_layer(path, "prBoundary").bbox().width()
    metal2 = read_layer(path, "Metal2", optional=True)
    spans = [(p.bbox().left, p.bbox().right) for p in metal2.each()]
    reach = wire // 2 + space

    worst = None
    offsets = sorted({site * k % pitch for k in range(pitch)})
    for offset in offsets:
        tracks = range((pitch - offset) % pitch, width, pitch)
        blocked = sum(1 for x in tracks if any(x0 < x + reach and x1 > x - reach for x0, x1 in spans))
        if worst is None or blocked > worst[0]:
            worst = (blocked, len(tracks))
    return worst
