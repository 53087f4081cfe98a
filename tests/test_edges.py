"""Cell edge and gate length tests"""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from icduo import cli, rules, template
from icduo.fold import FoldError
from icduo.layout import LAYERS, Box, Cell
from icduo.template import ROW_HEIGHT, Row

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def row():
    return Row(rules.load())


@pytest.fixture(scope="module")
def psd_c(row):
    return row.rules.dbu_up(row.rules["pSD_c"])


def build(case, name, out):
    (out / "netlist").mkdir()
    shutil.copyfile(CASES / f"{case}.spice", out / "netlist" / f"{name}.spice")
    return cli.build(name, Path("."), out)


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def short_enclosures(pmos, psd, needed):
    short = pmos.enclosed_check(psd, needed)
    for pair in short.each():
        print(f"  pSD encloses P+ diffusion by only {pair.distance()} nm at {pair.bbox()}")
    return short


@pytest.mark.parametrize("name", ["inverter", "clocked_inverter", "dnor_x1", "owddl_and2", "wddl_or2"])
def test_psd_encloses_pmos(psd_c, tmp_path, name):
    cell = build(name, name, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))

    # Take the pmos Activ inside NWell, which the well tap leaves by staying clear of pSD
    psd = region(layout, "pSD")
    pmos = region(layout, "Activ").inside(region(layout, "NWell")).overlapping(psd)
    assert not pmos.is_empty()

    # Measure the enclosure on every side
    box = pmos.bbox()
    print(f"{name} is {cell.width} nm wide, P+ diffusion {box.left} nm from the left edge "
          f"and {cell.width - box.right} nm from the right, pSD.c = {psd_c} nm")
    assert short_enclosures(pmos, psd, psd_c).is_empty()


def test_psd_reaches_both_edges(row, psd_c):
    cell = Cell("edges", 1440, ROW_HEIGHT, ["VDD", "VSS"])
    template.draw(cell, row)

    # Put a pmos diffusion as close to each edge as the first contact column lets it come
    edge = row.first_column - row.cont // 2 - row.active_cont
    y0, y1 = row.active_span("pmos", 640)
    pmos = db.Region()
    for box in (Box(edge, y0, edge + 400, y1), Box(cell.width - edge - 400, y0, cell.width - edge, y1)):
        pmos.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    psd = db.Region()
    for shape in cell.on("pSD"):
        psd.insert(db.Box(shape.box.x0, shape.box.y0, shape.box.x1, shape.box.y1))

    psd.merge()
    reach = (-psd.bbox().left, psd.bbox().right - cell.width)
    print(f"P+ diffusion {edge} nm inside both edges, pSD {reach[0]} and {reach[1]} nm past them, pSD.c = {psd_c} nm")
    assert short_enclosures(pmos, psd, psd_c).is_empty()


def test_gate_length_off_row_named(tmp_path):
    print("an nmos with l = 0.15 um stops the build with its name")
    with pytest.raises(FoldError, match=r"MN1: l = 0\.15 um") as error:
        build("inverter_l015", "inverter", tmp_path)
    print(f"  {error.value}")


def test_inverter_builds(tmp_path):
    cell = build("inverter", "inverter", tmp_path)
    print(f"inverter with l = 0.13 um builds, {cell.width} nm wide")
    assert (tmp_path / "lef" / "inverter.lef").is_file()
