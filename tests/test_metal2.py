"""Metal2 as the router's third layer"""

import json
from pathlib import Path

import pytest

from icduo import lef, rules
from icduo.layout import Box, Cell, finish
from icduo.route import METAL, METAL2, POLY, VIA1, Budget, RouteError, Router
from icduo.route.search import Costs
from icduo.template import ROW_HEIGHT, Row

CASES = Path(__file__).parent / "cases" / "route"


@pytest.fixture(scope="module")
def row():
    return Row(rules.load())


class Counting(Router):
    """Router that counts its path searches"""

    searches = 0

    def search(self, *args, **kwargs):
        self.searches += 1
        return super().search(*args, **kwargs)


def router_for(case, row, metal2, budget=Budget()):
    data = json.loads((CASES / f"{case}.json").read_text())
    cell = Cell(case, data["width"], ROW_HEIGHT, data["ports"])
    terminals = {}
    for net, boxes in data["terminals"].items():
        for layer, *corners in boxes:
            box = Box(*corners)
            cell.add(layer, box, net)
            terminals.setdefault(net, []).append((layer, box))
    for layer, *corners, net in data["fixed"]:
        cell.add(layer, Box(*corners), net)
    return Counting(cell, row, terminals, {}, set(), metal2=metal2, budget=budget), sorted(terminals)


def test_via1_pads_meet_rules(row):
    kit = rules.load()
    via = row.via1
    width, height = row.via1_metal1
    print(f"Via1 {via} nm, Metal1 pad {width} x {height} nm, Metal2 pad {row.via1_metal2} nm")
    assert via == round(kit["V1_a"] * 1000)
    assert (width - via) / 2 >= kit["V1_c"] * 1000
    assert (height - via) / 2 >= kit["V1_c1"] * 1000
    assert width * height >= kit["M1_d"] * 1e6
    width, height = row.via1_metal2
    assert width >= kit["Mn_a"] * 1000
    assert (width - via) / 2 >= kit["Mn_c"] * 1000
    assert (height - via) / 2 >= kit["Vn_c1"] * 1000
    assert row.metal2_edge * 2 >= kit["Mn_b"] * 1000


def test_wall_stops_two_layers(row):
    router, nets = router_for("wall", row, metal2=False)
    print("net A walled off in Metal1 and GatPoly fails in two layers")
    with pytest.raises(RouteError, match="net A cannot be routed in GatPoly and Metal1"):
        router.route(nets)


def test_wall_crossed_in_metal2(row, tmp_path):
    router, nets = router_for("wall", row, metal2=True)
    router.route(nets)
    cell = router.cell
    metal2 = [s.box for s in cell.shapes if s.layer == METAL2]
    vias = [s.box for s in cell.shapes if s.layer == VIA1]
    print(f"net A crosses the wall with {len(metal2)} Metal2 shapes and {len(vias)} Via1")
    assert metal2 and len(vias) >= 2
    assert not [s for s in cell.shapes if s.routed and s.layer == METAL and s.box.x0 < 1300 and s.box.x1 > 1100]

    # Keep Metal2 half its spacing inside the side edges and the rail margin inside the others
    for box in metal2:
        assert box.x0 >= row.metal2_edge and box.x1 <= cell.width - row.metal2_edge
        assert box.y0 >= row.metal2_rail_margin and box.y1 <= cell.height - row.metal2_rail_margin

    # Write the LEF with every Metal2 shape as an obstruction
    regions = finish(cell, {"Metal1": row.metal_space, "GatPoly": row.poly_space, "Metal2": row.metal2_space})
    for polygon in regions["Metal2"].each():
        assert polygon.area() >= row.metal2_area
    pins = {"A": regions["Metal1"].interacting(cell.region("Metal1", "A"))}
    cell.ports = ["A"]
    path = tmp_path / "wall.lef"
    lef.write(cell, pins, {"A": ("INPUT", "SIGNAL")},
              {"Metal1": regions["Metal1"] - pins["A"], "Metal2": regions["Metal2"]}, path)
    text = path.read_text()
    print(text)
    assert "    LAYER Metal2 ;" in text.split("  OBS")[1]


def test_rail_margin_from_rules(row):
    kit = rules.load()
    expected = (kit["V1_a"] / 2 + kit["Vn_c1"] + kit["Mn_b"]) * 1000
    print(f"Metal2 keeps {row.metal2_rail_margin} nm from the top and bottom edges, "
          f"V1.a / 2 + Vn.c1 + M2.b = {expected:.0f} nm")
    assert row.metal2_rail_margin == round(expected)
    assert row.metal2_rail_margin == 355


@pytest.mark.parametrize("edge, inset, inside", [
    ("bottom", 0, True),
    ("bottom", 5, False),
    ("top", 0, True),
    ("top", 5, False),
], ids=["bottom_at_margin", "bottom_5nm_inside", "top_at_margin", "top_5nm_inside"])
def test_metal2_rail_margin(row, edge, inset, inside):
    cell = Cell("margin", 2400, ROW_HEIGHT, [])
    router = Router(cell, row, {}, {}, set(), metal2=True)
    margin = row.metal2_rail_margin
    if edge == "bottom":
        box = Box(1000, margin - inset, 1200, margin - inset + 600)
    else:
        box = Box(1000, ROW_HEIGHT - margin + inset - 600, 1200, ROW_HEIGHT - margin + inset)
    print(f"Metal2 at {box} against a {margin} nm margin at the {edge} edge: allowed {inside}")
    assert router.inside_metal2(box) is inside


@pytest.mark.parametrize("y0, near", [
    (355, False),
    (350, True),
    (3780 - 355 - 600, False),
    (3780 - 355 - 595, True),
], ids=["bottom_at_margin", "bottom_5nm_inside", "top_at_margin", "top_5nm_inside"])
def test_metal2_near_rails(y0, near):
    import klayout.db as db

    from icduo.cli import near_rails

    metal2 = db.Region(db.Box(1000, y0, 1200, y0 + 600))
    print(f"Metal2 from y = {y0} to {y0 + 600} nm in a 3780 nm row with a 355 nm margin: near {near}")
    assert near_rails(metal2, 2400, 355) is near


class MetalOneDear(Router):
    """Router that prices Metal1 so high that every net hops over it in Metal2"""

    def costs(self, net):
        return Costs({METAL: 100.0, POLY: 100.0, METAL2: 1.0}, 1.0,
                     {frozenset((METAL, POLY)): 12.0, frozenset((METAL, METAL2)): 0.1})


def hop(row, gap):
    """Two Metal1 terminals of net A, gap apart, routed by a router that hops over Metal1"""
    cell = Cell("hop", 4800, ROW_HEIGHT, ["A"])
    terminals = {"A": [(METAL, Box(1000, 1400, 1160, 2400)), (METAL, Box(1160 + gap, 1400, 1320 + gap, 2400))]}
    for layer, box in terminals["A"]:
        cell.add(layer, box, "A")
    router = MetalOneDear(cell, row, terminals, {}, set(), metal2=True)
    router.route(["A"])
    return [s.box for s in cell.shapes if s.layer == VIA1]


@pytest.mark.parametrize("gap", [140, 1500], ids=["near", "far"])
def test_path_via1_keep_spacing(row, gap):
    vias = hop(row, gap)
    closest = min((a.distance(b) for a in vias for b in vias if a is not b), default=None)
    print(f"terminals {gap} nm apart: {len(vias)} Via1, closest pair {closest} nm, V1.b {row.via1_space} nm")
    assert closest is None or closest >= row.via1_space
    if gap == 1500:
        assert len(vias) == 2


def cut_pair(row, apart, join_metal1):
    """Two Via1 of net A with their pads, apart nm between centres, always joined in Metal2"""
    cell = Cell("pair", 2400, ROW_HEIGHT, ["A"])
    router = Router(cell, row, {}, {}, set(), metal2=True)
    for x in (1000, 1000 + apart):
        for layer, box in zip((VIA1, METAL, METAL2), router.via1_shapes(x, 1800)):
            cell.add(layer, box, "A", routed=True)
    if apart:
        cell.add(METAL2, Box(1000, 1700, 1000 + apart, 1900), "A", routed=True)
    if join_metal1:
        cell.add(METAL, Box(1000, 1720, 1000 + apart, 1880), "A", routed=True)
    return router


@pytest.mark.parametrize("apart, join_metal1, cuts", [(410, False, 2), (405, True, 1), (0, False, 1)],
                         ids=["at_v1b", "5nm_inside_joined", "same_place"])
def test_close_cuts_dropped(row, apart, join_metal1, cuts):
    router = cut_pair(row, apart, join_metal1)
    router.drop_close_cuts()
    left = [s.box for s in router.cell.shapes if s.layer == VIA1]
    print(f"Via1 centres {apart} nm apart, V1.a {row.via1} nm, V1.b {row.via1_space} nm: {len(left)} left")
    assert len(left) == cuts


def test_close_cuts_not_joined(row):
    router = cut_pair(row, 405, join_metal1=False)
    print("Via1 5 nm inside V1.b whose Metal1 pads stay apart stop the route with the net")
    with pytest.raises(RouteError, match="net A: Via1 at .* lie closer than V1.b"):
        router.drop_close_cuts()


def test_unroutable_stops_within_budget(row):
    budget = Budget(rounds=3)
    router, nets = router_for("walled", row, metal2=True, budget=budget)
    print("net A walled off in every layer stops with its name")
    with pytest.raises(RouteError, match="net A cannot be routed in GatPoly, Metal1 and Metal2"):
        router.route(nets)
    print(f"  after {router.searches} path searches")
    assert router.searches <= 16


def short_piece(row, room):
    """A lone Metal2 stub of net A, with a Metal2 wall of net B at a given room above and below"""
    cell = Cell("stub", 2400, ROW_HEIGHT, ["A"])
    router = Router(cell, row, {}, {}, set(), metal2=True)
    router.add(METAL2, Box(1100, 1700, 1300, 1990), "A")
    wall = row.metal2_space + room
    cell.add(METAL2, Box(400, 1990 + wall, 2000, 2190 + wall), "B")
    cell.add(METAL2, Box(400, 1500 - wall, 2000, 1700 - wall), "B")
    cell.add(METAL2, Box(1300 + row.metal2_space, 1000, 1500 + row.metal2_space, 2600), "B")
    cell.add(METAL2, Box(1100 - row.metal2_space - 200, 1000, 1100 - row.metal2_space, 2600), "B")
    return router


def test_short_metal2_lengthened(row):
    router = short_piece(row, 435)
    router.pad_metal2()
    boxes = [s.box for s in router.cell.shapes if s.layer == METAL2 and s.net == "A"]
    area = sum(b.width * b.height for b in boxes)
    print(f"a 200 x 290 nm Metal2 stub grows to {len(boxes)} shapes of {area} nm2, M2.d {row.metal2_area} nm2")
    assert len(boxes) == 2 and area == row.metal2_area
    assert boxes[1].x0 == boxes[0].x0 and boxes[1].y0 == boxes[0].y1


def test_short_metal2_without_room(row):
    router = short_piece(row, 430)
    print("a Metal2 stub walled in too closely for M2.d stops with its net")
    with pytest.raises(RouteError, match="net A: a Metal2 piece .* has no room to meet M2.d"):
        router.pad_metal2()


@pytest.mark.parametrize("placed, near", [
    ((1000, 0, 1200, 500), False),
    ((995, 0, 1195, 500), True),
    ((600, 0, 800, 500), True),
    ((935, 665, 1135, 1165), False),
    ((930, 660, 1130, 1160), True),
], ids=["at_clearance", "one_step_inside", "overlapping", "corner_past", "corner_inside"])
def test_metal2_near_pins(placed, near):
    import klayout.db as db

    from icduo.cli import near_pins

    pins = db.Region(db.Box(0, 0, 770, 500))
    metal2 = db.Region(db.Box(*placed))
    print(f"Metal2 at {placed} against a pin at (0, 0, 770, 500), clearance 230 nm: near {near}")
    assert near_pins(metal2, pins, 230) is near


def test_pin_escape_from_rules(row):
    kit = rules.load()
    width = max(kit["V1_a"] + 2 * kit["Mn_c"], kit["V1_a"] + 2 * kit["Vn_c1"], kit["Mn_a"]) * 1000
    length = 3.5 * kit["Mn_a"] * 1000
    print(f"Pin escape {row.pin_escape_width} x {row.pin_escape_length} nm beyond the via centre, "
          f"expected {width:.0f} x {length:.0f}")
    assert row.pin_escape_width == round(width) == 290
    assert row.pin_escape_length == round(length) == 700


@pytest.mark.parametrize("gap, free", [(210, True), (205, False)], ids=["at_m2b", "5nm_inside"])
@pytest.mark.parametrize("side", ["north", "south"])
def test_pin_escape_spacing(row, gap, free, side):
    cell = Cell("escape", 4800, ROW_HEIGHT, ["A"])
    router = Router(cell, row, {}, {}, {"A"}, metal2=True)
    x, y = 2400, 1890
    half, length = row.pin_escape_width // 2, row.pin_escape_length

    # Block the other side with net C, then put a wire of net B beside the escape under test
    if side == "north":
        cell.add(METAL2, Box(x - 100, y - length, x + 100, y - half - row.metal2_space), "C", routed=True)
        wire = Box(x + half + gap, y, x + half + gap + 200, y + 600)
    else:
        cell.add(METAL2, Box(x - 100, y + half + row.metal2_space, x + 100, y + length), "C", routed=True)
        wire = Box(x + half + gap, y - 600, x + half + gap + 200, y)
    cell.add(METAL2, wire, "B", routed=True)
    router.index = None
    escape = router.pin_escape(x, y, "A")
    print(f"{side} escape with net B {gap} nm away: {escape}")
    assert (escape is not None) is free


def test_reserved_escape_keeps_other_metal2_away(row):
    cell = Cell("escape", 4800, ROW_HEIGHT, ["A"])
    router = Router(cell, row, {}, {}, {"A"}, metal2=True)
    x, y = 2400, 1890
    router.reserve_escape("A", x, y)
    router.changed()
    edge = x + row.pin_escape_width // 2
    clear = Box(edge + row.metal2_space, y, edge + row.metal2_space + 200, y + 400)
    close = Box(edge + row.metal2_space - 5, y, edge + row.metal2_space + 195, y + 400)
    print(f"escape {router.escapes['A']}: wire at M2.b {router.conflicts(METAL2, clear, 'B')}, "
          f"5 nm closer {router.conflicts(METAL2, close, 'B')}")
    assert router.conflicts(METAL2, clear, "B") == frozenset()
    assert router.conflicts(METAL2, close, "B") == frozenset({"A"})

    # A routed wire inside the escape is a clash, and ripping the pin's net frees the room
    cell.add(METAL2, close, "B", routed=True)
    router.index = None
    assert any(a.net == "A" and b.net == "B" for a, b in router.clashes())
    router.rip({"A"})
    assert "A" not in router.escapes
    assert router.conflicts(METAL2, clear, "B") == frozenset()
