"""Wide dnor_x1 variants"""

from pathlib import Path

import pytest

from icduo import cli, netlist, rules
from icduo.fold import FoldError, fold
from icduo.template import Row

CASES = Path(__file__).parent / "cases"

# Case name, then the nmos and pmos finger widths in nm that fold must give
WIDE = {
    "dnor_wide_1p2": ([600, 600], [600]),
    "dnor_wide_1p6": ([800, 800], [600]),
    "dnor_wide_2p2": ([735, 735, 730], [600]),
    "dnor_wide_2p96": ([990, 985, 985], [600]),
    "dnor_wide_3p0": ([1000, 1000, 1000], [1200, 1200]),
}


@pytest.fixture(scope="module")
def row():
    return Row(rules.load())


def widened(kind, width):
    device = netlist.read(CASES / "dnor_x1.spice").devices[0]
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return type(device)(**{**device.__dict__, "model": model, "w": width / 1000, "ng": 1, "m": 1})


@pytest.mark.parametrize("case", sorted(WIDE))
def test_fold_wide_case(row, case):
    devices = netlist.read(CASES / f"{case}.spice", "dnor_x1").devices
    fingers = fold(devices, row)
    expected = dict(zip(("nmos", "pmos"), WIDE[case]))
    limits = " and ".join(f"{width} nm ({kind})" for kind, width in row.max_width.items())
    print(f"{case}: fingers within {limits}, summing to each device, at most {row.grid} nm apart")

    # Check every device on its own
    for device in devices:
        widths = [f.width for f in fingers if f.device == device.name]
        print(f"  {device.name} {device.kind} {round(device.w * 1000)} nm -> {widths}")
        assert widths == expected[device.kind]
        assert sum(widths) == round(device.w * 1000)
        assert max(widths) <= row.max_width[device.kind]
        assert max(widths) - min(widths) <= row.grid
        assert widths == sorted(widths, reverse=True)
        assert all(width % row.grid == 0 for width in widths)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_fold_at_and_past_limit(row, kind):
    limit = row.max_width[kind]
    at_limit = fold([widened(kind, limit)], row)
    past_limit = fold([widened(kind, limit + row.grid)], row)
    widths = [f.width for f in past_limit]
    print(f"{kind}: {limit} nm stays one finger, {limit + row.grid} nm folds into {widths}")
    assert [f.width for f in at_limit] == [limit]
    assert widths == [(limit + 2 * row.grid) // 2, limit // 2]


def test_fold_rejects_off_grid_width(row):
    device = widened("nmos", 2203)
    print("a 2203 nm nmos is off the 5 nm grid and stops the build with its name")
    with pytest.raises(FoldError, match=f"{device.name}: 2203 nm is off the {row.grid} nm grid"):
        fold([device], row)


def test_fold_rejects_narrow_uneven_finger(row):
    device = widened("nmos", 595)
    print("a 595 nm nmos in two fingers leaves a 295 nm finger that cannot hold a contact")
    device = type(device)(**{**device.__dict__, "ng": 2})
    with pytest.raises(FoldError, match="finger width 295 nm cannot hold a contact"):
        fold([device], row)


@pytest.mark.parametrize("case", sorted(WIDE))
def test_wide_case_builds(row, case):
    subckt = netlist.read(CASES / f"{case}.spice", "dnor_x1")
    print(f"{case} is drawn as dnor_x1 with every net routed")
    cell = cli.synthesise(subckt, row)
    print(f"  {case}: {cell.width} nm wide")
    assert cell.name == "dnor_x1"
