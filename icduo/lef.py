"""LEF abstract of a cell"""

from pathlib import Path

import klayout.db as db

from .template import ROW_HEIGHT


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def rects(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError(f"shape {polygon} is not Manhattan")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top))


def write(cell, pins, directions, obstructions, path):
    lines = [
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(cell.width)} BY {um(ROW_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # Pins in port order
    for net in cell.ports:
        direction, use = directions[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rects(pins[net])]
        lines += ["    END", f"  END {net}"]

    # Metal of inner nets, and every Metal2 shape
    layers = [(layer, region) for layer, region in obstructions.items() if not region.is_empty()]
    if layers:
        lines.append("  OBS")
        for layer, region in layers:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rects(region)]
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
