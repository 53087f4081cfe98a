"""Reset timing tests"""

import re
from pathlib import Path

import pytest

from icduo.measure import ngspice
from icduo.measure import reset_timing as timing

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
TAKEN = {"vdd_v": VDD, "pre_fall_v": 1.199, "pre_end_v": 1.2, "pre_max_v": 1.201}
HELD = {"vdd_v": VDD, "pre_fall_v": 1e-6, "pre_end_v": 1e-6, "pre_max_v": 2e-3}
GOOD_LOG = "vdd_v = 1.2\npre_fall_v = 1.199\npre_end_v = 1.2\npre_max_v = 1.201\n"


def expect_error(function, *fragments):
    with pytest.raises(timing.ResetTimingError) as caught:
        function()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


# Decision

def test_clear_cases():
    print("PRE high through the period is taken, PRE near 0 is held")
    assert timing.decide(TAKEN) == (True, False)
    assert timing.decide(HELD) == (False, True)


@pytest.mark.parametrize("name", ["pre_fall_v", "pre_end_v"])
def test_taken_boundary(name):
    for value, taken in ((0.501 * VDD, True), (0.499 * VDD, False)):
        print(f"{name} at {value / VDD:.1%} of VDD: taken {taken}")
        assert timing.decide(dict(TAKEN, **{name: value}))[0] == taken


def test_held_boundary():
    for value, held in ((0.099 * VDD, True), (0.101 * VDD, False)):
        print(f"highest PRE at {value / VDD:.1%} of VDD: held {held}")
        assert timing.decide(dict(HELD, pre_max_v=value))[1] == held


def test_between_is_neither():
    print("PRE that rises to 30% and falls back is neither taken nor held")
    assert timing.decide(dict(HELD, pre_max_v=0.36)) == (False, False)


def test_no_supply():
    print("a run at 0 V fails")
    expect_error(lambda: timing.decide(dict(TAKEN, vdd_v=0.0)), "supply")


# Bisection

@pytest.mark.parametrize("boundary", [-1000, -30, 0, 137, 998])
def test_bisection_finds_boundary(boundary):
    calls = []

    def holds(offset):
        calls.append(offset)
        return offset <= boundary

    found = timing.bisect(holds, timing.EARLIEST, timing.LATEST)
    print(f"boundary after {boundary} ps found as {found} in {len(calls)} runs")
    assert found == (boundary, boundary + 1)
    assert len(calls) == timing.STEPS + 2


def test_bisection_bracket():
    print("a test that fails at the earliest release stops the search")
    expect_error(lambda: timing.bisect(lambda offset: False, -1000, 1000), "-1000 ps")
    print("a test that holds at the latest release stops the search")
    expect_error(lambda: timing.bisect(lambda offset: True, -1000, 1000), "1000 ps")


def test_too_few_steps():
    print("a search whose steps cannot reach 1 ps fails")
    expect_error(lambda: timing.bisect(lambda offset: offset <= 3, -1000, 1000, steps=8), "open")


# Failed runs

def search(tmp_path):
    netlist = tmp_path / "nsddl_ph.spice"
    netlist.write_text(".subckt nsddl_ph CLK RESET_B PRE DIS VDD VSS\n.ends\n", encoding="utf-8")
    return timing.Search(ngspice.corners()[0], netlist, tmp_path / "runs")


def test_good_fake_run(tmp_path, fake_ngspice):
    print("a log with all four figures is judged")
    fake_ngspice(GOOD_LOG)
    assert search(tmp_path).run(-500) == (True, False)


@pytest.mark.parametrize("case, log, status, fragments", [
    ("an error line", "Error on line 12 : unknown subckt\n" + GOOD_LOG, 0, ["ngspice reported"]),
    ("exit code 1", GOOD_LOG, 1, ["exited with 1"]),
    ("no pre_max_v", GOOD_LOG.replace("pre_max_v = 1.201\n", ""), 0, ["pre_max_v", "missing"]),
    ("a garbled pre_fall_v", GOOD_LOG.replace("pre_fall_v = 1.199", "pre_fall_v = 1.1x99"), 0,
     ["pre_fall_v", "not a number"]),
    ("an empty pre_end_v", GOOD_LOG.replace("pre_end_v = 1.2", "pre_end_v = "), 0,
     ["pre_end_v", "not a number"]),
])
def test_failed_run(tmp_path, fake_ngspice, case, log, status, fragments):
    print(f"a run with {case} fails")
    fake_ngspice(log, status)
    expect_error(lambda: search(tmp_path).run(0), *fragments)


def test_missing_netlist(tmp_path):
    print("the script fails on a netlist that does not exist")
    assert timing.main(["--netlist", str(tmp_path / "absent.spice")]) == 1


@pytest.mark.parametrize("case, text", [
    ("PRE and DIS exchanged", ".subckt nsddl_ph CLK RESET_B DIS PRE VDD VSS\n.ends\n"),
    ("another cell", ".subckt dnor_x1 IN PRE DIS OUT VDD VSS\n.ends\n"),
    ("a cut-off .subckt", ".subckt nsddl_ph CLK RESET_B PRE DIS VDD VSS\nXMCKN ckb CLK VSS VSS\n"),
])
def test_bad_netlist(tmp_path, monkeypatch, case, text):
    print(f"the script fails on a netlist with {case}, before any run")
    monkeypatch.setattr(timing, "RUN_DIR", tmp_path / "runs")
    path = tmp_path / "nsddl_ph.spice"
    path.write_text(text, encoding="utf-8")
    assert timing.main(["--netlist", str(path)]) == 1
    assert not (tmp_path / "runs").exists()


# Report against a fresh run

def test_report_boundary_at_tt(tmp_path):
    print("doc/nsddl_ph_reset.md at tt: a release at the recovery is taken and 1 ps later is not,")
    print("and a release at the removal is held and 1 ps earlier is not")
    text = (ROOT / "doc" / "nsddl_ph_reset.md").read_text(encoding="utf-8")
    row = re.search(r"^\| tt \|.*?\| \w+, `([^`]+)` \| (-?\d+) \| (-?\d+) \|$", text, re.MULTILINE)
    assert row, "the report has no tt row"
    netlist, recovery, removal = ROOT / row.group(1), int(row.group(2)), int(row.group(3))
    print(f"  {netlist.relative_to(ROOT)}: recovery {recovery} ps, removal {removal} ps")
    runs = timing.Search(next(c for c in ngspice.corners() if c.name == "tt"), netlist, tmp_path)
    assert runs.run(-recovery)[0] and not runs.run(-recovery + 1)[0]
    assert runs.run(removal)[1] and not runs.run(removal - 1)[1]
