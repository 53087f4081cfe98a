"""Synthesiser tests on dnor_x1 and small cases"""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from icduo import cli, netlist, rules
from icduo.fold import FoldError, fold
from icduo.layout import LAYERS, Box, Cell
from icduo.measure.layout import smallest_space
from icduo.order import OrderError, orders
from icduo.place import column_offsets
from icduo.route import RouteError, Router
from icduo.template import ROW_HEIGHT, SITE_WIDTH, Row

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def row():
    return Row(rules.load())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    (out / "netlist").mkdir()
    shutil.copyfile(CASES / "dnor_x1.spice", out / "netlist" / "dnor_x1.spice")
    cell = cli.build("dnor_x1", Path("."), out)
    layout = db.Layout()
    layout.read(str(out / "gds" / "dnor_x1.gds"))
    return cell, layout, out


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def test_pitch_from_rules(row):
    print("contacted gate pitch is Gat.a + 2 Cnt.f + Cnt.a = 510 nm")
    assert row.pitch == 510
    assert row.half_pitch == 255


def test_uncontacted_gap_at_poly_pitch(row):
    subckt = netlist.read(CASES / "clocked_inverter.spice")
    fingers = fold(subckt.devices, row)
    order = orders(fingers)[0]
    xs = column_offsets(order, row, fingers, set(subckt.ports))
    print(f"clocked inverter columns at {xs}: gates {xs[3] - xs[1]} nm apart across the stack")
    assert xs[1] - xs[0] == 255
    assert xs[3] - xs[1] == 130 + 180
    assert xs[4] - xs[3] == 255


def test_contacted_gap_keeps_contact_pitch(row):
    fingers = fold(netlist.read(CASES / "dnor_x1.spice").devices, row)
    order = orders(fingers)[0]
    xs = column_offsets(order, row, fingers, {"IN", "PRE", "DIS", "OUT", "VDD", "VSS"})
    gates = xs[1::2]
    print(f"dnor_x1 gate columns at {gates}, a contact in every gap")
    assert {b - a for a, b in zip(gates, gates[1:])} == {510}


def test_clocked_inverter_drawn(row, tmp_path):
    (tmp_path / "netlist").mkdir()
    shutil.copyfile(CASES / "clocked_inverter.spice", tmp_path / "netlist" / "clocked_inverter.spice")
    cell = cli.build("clocked_inverter", Path("."), tmp_path)
    space = smallest_space(tmp_path / "gds" / "clocked_inverter.gds")
    print(f"clocked inverter is {cell.width} nm wide, smallest GatPoly space {space} nm")
    assert space == 180


def test_width_in_whole_sites(built):
    cell, layout, _ = built
    print(f"dnor_x1 is {cell.width} nm wide, a whole number of {SITE_WIDTH} nm sites")
    assert cell.width % SITE_WIDTH == 0
    assert layout.top_cell().bbox().height() >= ROW_HEIGHT


def test_nothing_above_metal1(built):
    _, layout, _ = built
    print("the GDS of dnor_x1 holds no layer above Metal1")
    allowed = {LAYERS[name] for name in LAYERS if name not in ("Via1", "Metal2")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not layout.top_cell().shapes(index).is_empty():
            assert (info.layer, info.datatype) in allowed


def test_pins_labelled(built):
    _, layout, _ = built
    top = layout.top_cell()
    pins = region(layout, "Metal1.pin")
    labels = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        labels[shape.text.string] = shape.text.trans.disp
    print(f"labels on the pin purpose: {sorted(labels)}")
    assert set(labels) == {"IN", "PRE", "DIS", "OUT", "VDD", "VSS"}
    for name, point in labels.items():
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & pins).is_empty(), f"label {name} is off its pin"


def test_lef_matches_layout(built):
    cell, _, out = built
    text = (out / "lef" / "dnor_x1.lef").read_text()
    print("LEF size and site follow the layout")
    assert f"SIZE {cell.width / 1000:g} BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    for port in ("IN", "PRE", "DIS", "OUT", "VDD", "VSS"):
        assert f"PIN {port}" in text


def test_build_repeats(built, tmp_path):
    _, _, out = built
    (tmp_path / "netlist").mkdir()
    shutil.copyfile(CASES / "dnor_x1.spice", tmp_path / "netlist" / "dnor_x1.spice")
    cli.build("dnor_x1", Path("."), tmp_path)
    print("a second build writes the same LEF")
    assert (tmp_path / "lef" / "dnor_x1.lef").read_text() == (out / "lef" / "dnor_x1.lef").read_text()


def test_fold_splits_wide_device(row):
    subckt = netlist.read(CASES / "dnor_x1.spice")
    device = subckt.devices[0]
    wide = type(device)(**{**device.__dict__, "w": 2.4, "ng": 1})
    fingers = fold([wide], row)
    print(f"a 2.4 um {wide.kind} folds into {len(fingers)} fingers of {fingers[0].width} nm")
    assert len(fingers) == 2
    assert sum(f.width for f in fingers) == 2400
    assert all(f.width <= row.max_width[wide.kind] for f in fingers)


def test_fold_rejects_narrow_finger(row):
    subckt = netlist.read(CASES / "dnor_x1.spice")
    device = subckt.devices[0]
    narrow = type(device)(**{**device.__dict__, "w": 0.2, "ng": 1})
    print("a 0.2 um finger cannot hold a contact and stops the build")
    with pytest.raises(FoldError, match=device.name):
        fold([narrow], row)


def test_order_shares_diffusion(row):
    fingers = fold(netlist.read(CASES / "dnor_x1.spice").devices, row)
    best = orders(fingers)[0]
    nmos = dict((item.finger.device, slot) for slot, item in best.slots("nmos"))
    pmos = dict((item.finger.device, slot) for slot, item in best.slots("pmos"))
    print(f"best order puts the nmos in slots {sorted(nmos.values())} and M1 over M2 on PRE")
    assert sorted(nmos.values()) == list(range(3))
    assert pmos["M1"] == nmos["M2"]


def test_unroutable_net_named(row):
    cell = Cell("wall", 2400, ROW_HEIGHT, ["A", "B"])
    a_left = Box(200, 1000, 360, 2500)
    a_right = Box(2040, 1000, 2200, 2500)
    wall = Box(1100, -500, 1300, 4300)
    cell.add("Metal1", a_left, "A")
    cell.add("Metal1", a_right, "A")
    cell.add("Metal1", wall, "B")
    cell.add("GatPoly", Box(1140, -500, 1260, 4300), "B")
    router = Router(cell, row, {"A": [("Metal1", a_left), ("Metal1", a_right)]}, {}, set())
    print("a net walled off in Metal1 and GatPoly stops with its name")
    with pytest.raises(RouteError, match="net A"):
        router.route(["A"])


def test_false_branch_mirrors_true(row):
    fingers = fold(netlist.read(CASES / "owddl_and2.spice").devices, row)
    order = orders(fingers)[0]
    print(f"owddl_and2: {order.length} gate slots, false branch reflected about the centre")
    assert order.mirrored
    for kind in ("nmos", "pmos"):
        slots = {item.finger.device: slot for slot, item in order.slots(kind)}
        for device, slot in slots.items():
            if device.endswith("T"):
                assert slots[device[:-1] + "F"] == order.length - 1 - slot


def test_unpaired_branch_named(row):
    fingers = fold(netlist.read(CASES / "owddl_and2_unpaired.spice", "owddl_and2").devices, row)
    print("a true device without a false twin stops the build with its name")
    with pytest.raises(OrderError, match="MNBT"):
        orders(fingers)


@pytest.mark.parametrize("name", ["owddl_and2", "wddl_or2"])
def test_dual_rail_cell_routes(row, name):
    subckt = netlist.read(CASES / f"{name}.spice")
    print(f"{name} is drawn with every net routed, in GatPoly and Metal1 alone")
    cell = cli.synthesise(subckt, row)
    assert not [s for s in cell.shapes if s.layer in ("Via1", "Metal2")]


def test_first_placement_whatever_the_limit(row):
    fingers = fold(netlist.read(CASES / "nsddl_ph.spice").devices, row)
    print("nsddl_ph: the first placement is the same when 1 or 12 placements are asked for")
    assert orders(fingers, 1)[0] == orders(fingers, 12)[0]


def test_nsddl_ph_first_placement_routes(row):
    subckt = netlist.read(CASES / "nsddl_ph.spice")
    print(f"nsddl_ph: {len(subckt.devices)} devices, routing the first placement only")
    cell = cli.synthesise(subckt, row, placements=1)
    metal2 = [s for s in cell.shapes if s.layer == "Metal2"]
    print(f"  {cell.width} nm wide with {len(metal2)} Metal2 shapes")
    assert metal2
    assert cell.width <= 32 * SITE_WIDTH
