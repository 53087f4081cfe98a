"""Kit comparison from Liberty tables"""

from pathlib import Path

import pytest

from icduo.views import compare, liberty

CASES = Path(__file__).parent / "cases" / "compare"


@pytest.fixture(scope="module")
def small():
    return liberty.read(CASES / "small.lib")


def table(library, output, related, kind, when=None):
    pin = library.child("cell", "gate").child("pin", output)
    for timing in pin.children("timing") + pin.children("internal_power"):
        if compare.related(timing) == related and (when is None or timing.get("when").strip('"') == when):
            for group in timing.children(kind):
                return liberty.Table(group, library, "small.lib")
    raise AssertionError("no such table")


def test_interpolation_expected(small):
    cell_rise = table(small, "Y", "A", "cell_rise", "B")

    # Corners are the entries, and the centre is their mean: (0.10 + 0.30 + 0.20 + 0.40) / 4
    assert compare.interpolate(cell_rise, 0.1, 0.0) == pytest.approx(0.10)
    assert compare.interpolate(cell_rise, 0.2, 0.02) == pytest.approx(0.40)
    centre = compare.interpolate(cell_rise, 0.15, 0.01)
    print(f"centre of the B table: {centre:.4f} ns, hand calculation 0.25 ns")
    assert centre == pytest.approx(0.25)

    # A quarter along the slew and three quarters along the load
    value = compare.interpolate(cell_rise, 0.125, 0.015)
    expected = 0.10 + 0.25 * 0.10 + 0.75 * 0.20
    print(f"at 0.125 ns and 15 fF: {value:.4f} ns, hand calculation {expected:.4f} ns")
    assert value == pytest.approx(expected)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.01), (0.2001, 0.01), (0.15, -0.0001), (0.15, 0.0201)],
                         ids=["slew_below", "slew_above", "load_below", "load_above"])
def test_outside_the_table_fails(small, slew, load):
    with pytest.raises(compare.CompareError, match="outside"):
        compare.interpolate(table(small, "Y", "A", "cell_rise", "B"), slew, load)


@pytest.mark.parametrize("edge, expected", [("rise", 0.65), ("fall", 0.15)])
def test_slowest_condition_either_order(small, monkeypatch, edge, expected):
    # The !B table is slower for the rise (0.65 against 0.25 ns) and faster for the fall (0.025
    # against 0.15 ns), so the pick must follow the values and not the order of the tables
    monkeypatch.setattr(compare, "SLEW_NS", 0.15)
    monkeypatch.setattr(compare, "LOAD_PF", 0.01)
    found = compare.delay(small, compare.Arc("gate", "Y", "A", edge), "small.lib")
    print(f"slowest {edge}: {found:.3f} ns")
    assert found == pytest.approx(expected)


def test_rise_and_fall_not_exchanged(small, monkeypatch):
    monkeypatch.setattr(compare, "SLEW_NS", 0.1)
    monkeypatch.setattr(compare, "LOAD_PF", 0.0)
    assert compare.energy(small, compare.Arc("gate", "Y", "A", "rise"), "small.lib") == pytest.approx(0.001)
    assert compare.energy(small, compare.Arc("gate", "Y", "A", "fall"), "small.lib") == pytest.approx(0.002)


@pytest.mark.parametrize("arc, message", [
    (compare.Arc("gate", "Y", "B", "rise"), "no cell_rise from B"),
    (compare.Arc("gate", "Z", "A", "rise"), "no pin Z"),
    (compare.Arc("other", "Y", "A", "rise"), "no cell other"),
], ids=["arc", "pin", "cell"])
def test_missing_arc_fails(small, arc, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.delay(small, arc, "small.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text((CASES / "small.lib").read_text().replace('"0.10, 0.30"', '"0.10, x"'))
    with pytest.raises(liberty.LibertyError, match="not a number"):
        compare.delay(liberty.read(path), compare.Arc("gate", "Y", "A", "rise"), str(path))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        compare.compare(tmp_path / "absent.lib", CASES / "small.lib")
