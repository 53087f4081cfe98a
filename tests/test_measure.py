"""GatPoly space of the built cells"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from icduo import rules
from icduo.layout import LAYERS
from icduo.measure.layout import MeasureError, smallest_space

ROOT = Path(__file__).resolve().parent.parent


def poly_layout(path, xs, extra=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for x0, x1 in xs:
        top.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.Box(x0, 0, x1, 1000))
    if extra:
        top.shapes(layout.layer(*LAYERS[extra])).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def gat_b():
    return rules.load().dbu(rules.load()["Gat_b"])


def library():
    with open(ROOT / "signoff" / "icduo.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


@pytest.mark.parametrize("cell", library())
def test_built_cell_poly_space(cell, gat_b):
    space = smallest_space(ROOT / "build" / "gds" / f"{cell}.gds")
    print(f"{cell}: smallest GatPoly space {space} nm, Gat.b {gat_b} nm")
    assert space is None or space >= gat_b


def test_space_at_rule(tmp_path, gat_b):
    path = poly_layout(tmp_path / "at.gds", [(0, 130), (130 + gat_b, 260 + gat_b)])
    print(f"two gates exactly Gat.b apart measure {gat_b} nm")
    assert smallest_space(path) == gat_b


def test_space_one_step_under(tmp_path, gat_b):
    under = gat_b - 5
    path = poly_layout(tmp_path / "under.gds", [(0, 130), (130 + under, 260 + under)])
    print(f"two gates one grid step closer measure {under} nm, under Gat.b")
    assert smallest_space(path) == under < gat_b


@pytest.mark.parametrize("gaps", [(300, 200), (200, 300)])
def test_least_of_unequal_spaces(tmp_path, gaps):
    first, second = gaps
    xs = [(0, 130), (130 + first, 260 + first), (260 + first + second, 390 + first + second)]
    print(f"gaps {first} and {second} nm give the lesser")
    assert smallest_space(poly_layout(tmp_path / "gaps.gds", xs)) == 200


def test_lone_gate(tmp_path):
    print("a lone gate has no space within reach")
    assert smallest_space(poly_layout(tmp_path / "lone.gds", [(0, 130)])) is None


def test_missing_layout(tmp_path):
    print("a missing layout stops the measurement")
    with pytest.raises(MeasureError, match="no such layout"):
        smallest_space(tmp_path / "none.gds")


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n")
    print("a garbled layout stops the measurement")
    with pytest.raises(MeasureError):
        smallest_space(path)


def test_no_poly(tmp_path):
    path = poly_layout(tmp_path / "metal.gds", [], extra="Metal1")
    print("a layout without GatPoly stops the measurement")
    with pytest.raises(MeasureError, match="no GatPoly"):
        smallest_space(path)
