"""GatPoly space and Metal2 tracks of the built cells"""

import os
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from icduo import rules
from icduo.layout import LAYERS
from icduo.measure.layout import MeasureError, blocked_tracks, smallest_space, track_pitch
from icduo.template import SITE_WIDTH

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


# Metal2 tracks

def metal2_layout(path, width, boxes, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    if boundary:
        top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, width, 3780))
    for box in boxes:
        top.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(*box))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def flow_pitch():
    return track_pitch(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl")


@pytest.fixture(scope="module")
def metal2_rules():
    kit = rules.load()
    return kit.dbu(kit["Mn_a"]), kit.dbu(kit["Mn_b"])


@pytest.mark.parametrize("cell", library())
def test_built_cell_metal2_tracks(cell, flow_pitch, metal2_rules):
    wire, space = metal2_rules
    blocked, tracks = blocked_tracks(ROOT / "build" / "gds" / f"{cell}.gds", flow_pitch, SITE_WIDTH, wire, space)
    print(f"{cell}: Metal2 blocks {blocked} of {tracks} vertical tracks at a {flow_pitch} nm pitch, worst placement")
    assert 0 <= blocked <= tracks


def test_flow_metal2_pitch(flow_pitch):
    print(f"the flow's Metal2 tracks are {flow_pitch} nm apart")
    assert flow_pitch == 420


def test_one_vertical_wire_blocks_two(tmp_path, flow_pitch, metal2_rules):
    wire, space = metal2_rules
    path = metal2_layout(tmp_path / "wire.gds", 4800, [(2300, 400, 2500, 3300)])
    print(f"a lone 200 nm vertical wire: wire {wire} nm, space {space} nm, pitch {flow_pitch} nm")
    assert blocked_tracks(path, flow_pitch, SITE_WIDTH, wire, space) == (2, 12)


def test_horizontal_run_blocks_every_track(tmp_path, flow_pitch, metal2_rules):
    wire, space = metal2_rules
    path = metal2_layout(tmp_path / "run.gds", 4800, [(105, 1000, 4695, 1200)])
    blocked, tracks = blocked_tracks(path, flow_pitch, SITE_WIDTH, wire, space)
    print(f"a run across the cell blocks {blocked} of {tracks} tracks")
    assert blocked == tracks == 12


def test_no_metal2_blocks_nothing(tmp_path, flow_pitch, metal2_rules):
    wire, space = metal2_rules
    path = metal2_layout(tmp_path / "none.gds", 4800, [])
    print("a cell without Metal2 blocks no track")
    assert blocked_tracks(path, flow_pitch, SITE_WIDTH, wire, space)[0] == 0


@pytest.mark.parametrize("x0, blocked", [(790, 0), (785, 1)], ids=["at_space", "5nm_inside"])
def test_track_at_spacing(tmp_path, x0, blocked):
    path = metal2_layout(tmp_path / "edge.gds", 960, [(x0, 400, x0 + 200, 3300)])
    print(f"one offset, tracks at 0 and 480 nm, a wire from x = {x0} nm blocks {blocked}")
    assert blocked_tracks(path, 480, 480, 200, 210) == (blocked, 2)


@pytest.mark.parametrize("boxes", [[(19, 0, 21, 10), (39, 0, 41, 10)], [(9, 0, 11, 10), (29, 0, 31, 10)]],
                         ids=["worst_first", "worst_last"])
def test_worst_offset_either_order(tmp_path, boxes):
    path = metal2_layout(tmp_path / "offsets.gds", 100, boxes)
    print(f"offsets 0 and 10 on a 20 nm pitch, wires {boxes}: the worst offset blocks 2 of 5")
    assert blocked_tracks(path, 20, 10, 2, 1) == (2, 5)


def test_tracks_missing_layout(tmp_path):
    print("a missing layout stops the track count")
    with pytest.raises(MeasureError, match="no such layout"):
        blocked_tracks(tmp_path / "none.gds", 420, 480, 200, 210)


def test_tracks_without_boundary(tmp_path):
    path = metal2_layout(tmp_path / "open.gds", 960, [(100, 400, 300, 3300)], boundary=False)
    print("a layout without prBoundary stops the track count")
    with pytest.raises(MeasureError, match="no prBoundary"):
        blocked_tracks(path, 420, 480, 200, 210)


@pytest.mark.parametrize("text, match", [
    (None, "no such track file"),
    ("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n", "no Metal2 tracks"),
    ("make_tracks Metal2 -x_offset 0.0 -x_pitch wide\n", "cannot read"),
    ("make_tracks Metal2 -x_offset 0.0 -x_pitch 0\n", "not positive"),
], ids=["missing", "no_layer", "garbled", "zero"])
def test_track_file_faults(tmp_path, text, match):
    path = tmp_path / "make_tracks.tcl"
    if text is not None:
        path.write_text(text)
    print(f"a track file that is {match} stops the count")
    with pytest.raises(MeasureError, match=match):
        track_pitch(path)
