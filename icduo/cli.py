"""icduo command line"""

import argparse
import sys
import time
from pathlib import Path

from . import lef, netlist, rules, template
from .fold import FoldError, fold
from .layout import Cell, Label, finish, net_metal, write_gds
from .order import OrderError, orders
from .place import cell_width, place
from .route import RouteError, Router
from .template import ROW_HEIGHT, Row

SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}

# Placement candidates tried per cell
ORDER_LIMIT = 12


class BuildError(Exception):
    pass


def cell_names(root):
    return sorted(p.parent.name for p in (root / "cells").glob("*/*.sch") if p.stem == p.parent.name)


def check_bulks(subckt):
    for device in subckt.devices:
        supply = "VSS" if device.kind == "nmos" else "VDD"
        if device.bulk != supply:
            raise BuildError(f"{subckt.name}: {device.name} has its bulk on {device.bulk}, the row ties it to {supply}")
    for port in SUPPLIES:
        if port not in subckt.ports:
            raise BuildError(f"{subckt.name}: no {port} port")


def directions(subckt):
    table = {}
    for port in subckt.ports:
        if port in SUPPLIES:
            table[port] = SUPPLIES[port]
        elif any(port in (d.drain, d.source) for d in subckt.devices):
            table[port] = ("OUTPUT", "SIGNAL")
        else:
            table[port] = ("INPUT", "SIGNAL")
    return table


def first_order(nets, terminals):
    """Supplies, then nets on diffusion, then nets on gates alone

    Gate nets go last because their pins can sit wherever room is left.
    """
    def gates_only(net):
        return all(layer == "GatPoly" for layer, _ in terminals.get(net, []))

    signals = sorted((n for n in nets if n not in SUPPLIES), key=lambda n: (gates_only(n), n))
    return [n for n in SUPPLIES if n in nets] + signals


def synthesise(subckt, row, placements=ORDER_LIMIT):
    """Draw the cell on the first of its candidate placements that routes"""
    check_bulks(subckt)
    fingers = fold(subckt.devices, row)
    ports = set(subckt.ports)
    nets = sorted({f.gate for f in fingers} | {f.drain for f in fingers} | {f.source for f in fingers} | ports)
    failure = None

    for order in orders(fingers, placements):
        cell = Cell(subckt.name, cell_width(order, row, fingers, ports), ROW_HEIGHT, list(subckt.ports))
        template.draw(cell, row)
        placement = place(cell, order, row, fingers, ports)
        terminals = placement.terminals
        for supply in SUPPLIES:
            terminals[supply] += [("Metal1", s.box) for s in cell.on("Metal1") if s.net == supply]
        pins = ports - set(SUPPLIES)
        axis = placement.centre if order.mirrored else None
        router = Router(cell, row, terminals, placement.gates, pins, placement.xs, axis)
        try:
            router.route(first_order(nets, terminals))
            return cell
        except RouteError as error:
            failure = error
    raise BuildError(f"{subckt.name}: {failure}")


def build(name, root, out):
    row = Row(rules.load())
    subckt = netlist.read(out / "netlist" / f"{name}.spice", name)
    cell = synthesise(subckt, row)
    regions = finish(cell, {"Metal1": row.metal_space, "GatPoly": row.poly_space})

    # Metal1 area rule on every piece
    for polygon in regions["Metal1"].each():
        if polygon.area() < row.metal_area:
            raise BuildError(f"{name}: Metal1 piece at {polygon.bbox()} has {polygon.area() / 1e6:.4f} um2, below M1.d")

    # Pins, labels and obstructions
    pins = {}
    for port in subckt.ports:
        metal = net_metal(cell, regions, port)
        if metal.is_empty():
            raise BuildError(f"{name}: port {port} has no Metal1")
        pins[port] = metal
        if port in SUPPLIES:
            y = 0 if port == "VSS" else ROW_HEIGHT
            cell.labels.append(Label(port, cell.width // 2, y))
        else:
            box = max(lef.rects(metal), key=lambda b: (b.area(), -b.left))
            cell.labels.append(Label(port, box.center().x, box.center().y))
    obstructions = regions["Metal1"] - sum((pins[p] for p in pins), type(regions["Metal1"])())

    write_gds(cell, regions, pins, out / "gds" / f"{name}.gds")
    lef.write(cell, pins, directions(subckt), obstructions, out / "lef" / f"{name}.lef")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icduo")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="draw cells from their netlists")
    builder.add_argument("cells", nargs="*")
    builder.add_argument("--all", action="store_true")
    builder.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)

    root = args.root
    out = root / "build"
    names = cell_names(root) if args.all else args.cells
    if not names:
        parser.error("name cells or give --all")

    failed = 0
    for name in names:
        start = time.perf_counter()
        try:
            cell = build(name, root, out)
        except (BuildError, FoldError, OrderError, RouteError, netlist.NetlistError, rules.RuleError) as error:
            print(f"icduo: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"icduo: {name} {cell.width / 1000:.2f} x {ROW_HEIGHT / 1000:.2f} um "
              f"in {time.perf_counter() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
