"""icduo command line"""

import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from . import lef, netlist, rules, template
from .fold import FoldError, fold
from .layout import Cell, Label, finish, net_metal, write_gds
from .order import OrderError, orders
from .place import cell_width, join_columns, place
from .route import Budget, Effort, RouteError, Router
from .template import ROW_HEIGHT, Row

SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}

# Placement candidates, and the effort of each pass over them, first in GatPoly and Metal1 and
# then with Metal2. The two-layer pass keeps the rip-up and negotiation counts that routed the
# cells drawn before Metal2 came in, and a count of expanded grid states in all stops a large
# cell from spending minutes there. wddl_or2 expands 436,000 of them. The Metal2 pass rips up
# nothing and negotiates from the first net that fails.
ORDER_LIMIT = 12
TWO_LAYERS = Budget(states=600_000)
THREE_LAYERS = Budget(rips=0, rounds=40, states=16_000_000)

# A net whose terminals lie further apart than this is routed first and mostly in Metal2
TRUNK_SPAN = 3000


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


def attempt(subckt, order, row, fingers, nets, metal2, budget, effort=None):
    """Route one placement, returning the cell, or raise the router's error"""
    ports = set(subckt.ports)
    cell = Cell(subckt.name, cell_width(order, row, fingers, ports), ROW_HEIGHT, list(subckt.ports))
    template.draw(cell, row)
    placement = place(cell, order, row, fingers, ports)
    terminals = placement.terminals
    for supply in SUPPLIES:
        terminals[supply] += [("Metal1", s.box) for s in cell.on("Metal1") if s.net == supply]
    pins = ports - set(SUPPLIES)
    axis = placement.centre if order.mirrored else None
    if metal2:
        join_columns(cell, placement, row)
    trunks = trunk_nets(nets, terminals) if metal2 else []
    router = Router(cell, row, terminals, placement.gates, pins, placement.xs, axis, metal2=metal2, budget=budget,
                    effort=effort, trunks=trunks)
    ordered = first_order(nets, terminals)
    router.route([n for n in ordered if n in SUPPLIES] + trunks + [n for n in ordered if n not in SUPPLIES
                                                                   and n not in trunks])
    return cell


def trunk_nets(nets, terminals):
    """Signal nets whose terminals span more than TRUNK_SPAN, widest first"""
    spans = {}
    for net in nets:
        boxes = [box for _, box in terminals.get(net, [])]
        if net not in SUPPLIES and boxes:
            spans[net] = max(b.x1 for b in boxes) - min(b.x0 for b in boxes)
    return sorted((n for n in spans if spans[n] > TRUNK_SPAN), key=lambda n: (-spans[n], n))


def synthesise(subckt, row, placements=ORDER_LIMIT, layers=(2, 3)):
    """Draw the cell on the first of its candidate placements that routes

    Every placement is tried in GatPoly and Metal1 before any is tried with Metal2, so a cell
    that routes in two layers never gains Metal2.
    """
    check_bulks(subckt)
    fingers = fold(subckt.devices, row)
    ports = set(subckt.ports)
    nets = sorted({f.gate for f in fingers} | {f.drain for f in fingers} | {f.source for f in fingers} | ports)
    candidates = orders(fingers, placements)
    failures = []
    for count in layers:
        budget = TWO_LAYERS if count == 2 else THREE_LAYERS
        effort = Effort(budget.states)
        failure = None
        for order in candidates:
            try:
                return attempt(subckt, order, row, fingers, nets, count == 3, budget, effort)
            except RouteError as error:
                failure = error
            if effort.spent >= effort.limit:
                break
        failures.append(f"{failure}")
    raise BuildError(f"{subckt.name}: none of {len(candidates)} placements routed within the budget; " + "; ".join(
        f"last in {count} layers: {text}" for count, text in zip(layers, failures)))


def near_pins(metal2, pins, clearance):
    """True where Metal2 overlaps a pin or comes closer to one than clearance, measured Euclidean"""
    return not (metal2 & pins).is_empty() or metal2.separation_check(pins, clearance).count() > 0


def near_rails(metal2, width, margin):
    """True where Metal2 comes closer than margin to the cell's top or bottom edge"""
    band = db.Region(db.Box(-width, margin, 2 * width, ROW_HEIGHT - margin))
    return not (metal2 - band).is_empty()


def metal2_summary(cell, regions):
    """Metal2 area, pieces, Via1 and nets of a built cell, or None without Metal2"""
    metal2 = regions["Metal2"]
    if metal2.is_empty():
        return None
    nets = sorted({s.net for s in cell.shapes if s.layer == "Metal2"})
    vias = len({s.box for s in cell.shapes if s.layer == "Via1"})
    return (f"Metal2 {metal2.area() / 1e6:.2f} um2 in {metal2.count()} pieces with {vias} Via1, "
            f"nets {' '.join(nets)}")


def build(name, root, out):
    row = Row(rules.load())
    subckt = netlist.read(out / "netlist" / f"{name}.spice", name)
    cell = synthesise(subckt, row)
    regions = finish(cell, {"Metal1": row.metal_space, "GatPoly": row.poly_space, "Metal2": row.metal2_space})

    # Area rules on every piece
    for layer, least, rule in (("Metal1", row.metal_area, "M1.d"), ("Metal2", row.metal2_area, "M2.d")):
        for polygon in regions[layer].each():
            if polygon.area() < least:
                raise BuildError(f"{name}: {layer} piece at {polygon.bbox()} has {polygon.area() / 1e6:.4f} um2, "
                                 f"below {rule}")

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
    signals = sum((pins[p] for p in pins if p not in SUPPLIES), type(regions["Metal1"])())
    if near_pins(regions["Metal2"], signals, row.pin_clearance):
        raise BuildError(f"{name}: Metal2 comes within {row.pin_clearance} nm of a pin")
    if near_rails(regions["Metal2"], cell.width, row.metal2_rail_margin):
        raise BuildError(f"{name}: Metal2 comes within {row.metal2_rail_margin} nm of the top or bottom edge")
    covered = sum((pins[p] for p in pins), type(regions["Metal1"])())
    obstructions = {"Metal1": regions["Metal1"] - covered, "Metal2": regions["Metal2"]}

    summary = metal2_summary(cell, regions)
    if summary:
        print(f"icduo: {name} {summary}")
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
