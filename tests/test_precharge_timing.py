"""dnor_x1 precharge timing tests"""

import re
from pathlib import Path

import pytest

from icduo.measure import ngspice
from icduo.measure import precharge_timing as timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "precharge_timing"
VDD = 1.2
CHARGED = {"vdd_v": VDD, "out_start_v": 1e-5, "out_rise_v": 1.1, "out_end_v": 1.17}


def expect_error(function, *fragments):
    with pytest.raises(timing.PrechargeTimingError) as caught:
        function()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


def corner(name):
    return next(corner for corner in ngspice.corners() if corner.name == name)


# Decision

@pytest.mark.parametrize("kind", ["pulse", "setup"])
def test_valid_one_boundary(kind):
    for share, works in ((timing.HIGH + 0.001, True), (timing.HIGH - 0.001, False)):
        print(f"{kind} run ending at {share:.1%} of VDD: works {works}")
        assert timing.decide(kind, dict(CHARGED, out_end_v=share * VDD)) == works


def test_valid_zero_boundary():
    for share, low in ((timing.LOW - 0.001, True), (timing.LOW + 0.001, False)):
        print(f"rising IN run ending at {share:.1%} of VDD: low {low}")
        assert timing.decide("rising", dict(CHARGED, out_end_v=share * VDD)) == low


def test_start_not_discharged():
    print("a run whose OUT does not start low fails")
    expect_error(lambda: timing.decide("pulse", dict(CHARGED, out_start_v=0.5)), "not discharged")


def test_no_supply():
    print("a run at 0 V fails")
    expect_error(lambda: timing.decide("setup", dict(CHARGED, vdd_v=0.0)), "supply")


# Stimulus

def crossings(points, level=0.5):
    """Times at which a PWL of (time, share) points crosses a level"""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("width", [0, 40, 166, 167, 200, 2000])
def test_pre_pulse_width(width):
    ramp = timing.full_ramp(timing.SLEW_NS)
    points = timing.pre_points(width, ramp)
    found = crossings(points)
    print(f"PRE low for {width} ps crosses 50% at {', '.join(f'{t:.3f}' for t in found)} ps")
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    if width == 0:
        assert min(level for _, level in points) == pytest.approx(0.5)
    else:
        assert found == pytest.approx([timing.PRE_RISE - width, timing.PRE_RISE])


def test_deck_samples_end_of_window():
    print("the deck samples OUT at the end of the evaluation window the module states")
    deck = timing.BENCH.read_text(encoding="utf-8")
    end = (timing.PRE_RISE + timing.EVALUATION) / 1000
    assert f"out_end find v(out) at={end:g}n" in deck
    assert f"out_rise find v(out) at={timing.PRE_RISE / 1000:g}n" in deck


# Bisection

@pytest.mark.parametrize("low, high", [timing.PULSE_RANGE, timing.SETUP_RANGE])
def test_bisection_limits(low, high):
    for boundary in (low + 1, low + 2, (low + high) // 2 + 37, high - 1, high):
        calls = []

        def works(value):
            calls.append(value)
            return value >= boundary

        found = timing.bisect(works, low, high)
        print(f"first working value {boundary} ps found as {found} in {len(calls)} runs")
        assert found == (boundary - 1, boundary)
        assert len(calls) == timing.STEPS + 2


def test_bisection_outside_range():
    print("a cell that works at the start of the range stops the search")
    expect_error(lambda: timing.bisect(lambda value: True, 0, 2000), "from 0 ps")
    print("a cell that still fails at the end of the range stops the search")
    expect_error(lambda: timing.bisect(lambda value: False, 0, 2000), "at 2000 ps")


def test_too_few_steps():
    print("a search whose steps cannot reach 1 ps fails")
    expect_error(lambda: timing.bisect(lambda value: value >= 3, 0, 2000, steps=8), "open")


# Failed runs

def fake_bench(tmp_path):
    netlist = tmp_path / "dnor_x1.spice"
    netlist.write_text(".subckt dnor_x1 IN PRE DIS OUT VDD VSS\n.ends\n", encoding="utf-8")
    return timing.Bench(corner("tt"), netlist, tmp_path / "runs")


def test_good_fake_run(tmp_path, fake_ngspice):
    print("a log with all four figures is judged")
    fake_ngspice((CASES / "good.log").read_text(encoding="utf-8"))
    assert fake_bench(tmp_path).run("pulse", 300) == (True, 1.17)


@pytest.mark.parametrize("case, log, status, kind, fragments", [
    ("an error line", "error.log", 0, "pulse", ["ngspice reported", "unknown subckt"]),
    ("exit code 1", "good.log", 1, "setup", ["exited with 1"]),
    ("a garbled out_end_v", "garbled.log", 0, "pulse", ["out_end_v", "not a number"]),
    ("no out_end_v", "truncated.log", 0, "setup", ["out_end_v", "missing"]),
])
def test_failed_run(tmp_path, fake_ngspice, case, log, status, kind, fragments):
    figure = timing.KINDS[kind]
    print(f"a {figure} run with {case} fails and names the cell and the figure")
    fake_ngspice((CASES / log).read_text(encoding="utf-8"), status)
    expect_error(lambda: fake_bench(tmp_path).run(kind, 150),
                 "dnor_x1", f" {figure} at tt", *fragments)


def test_failed_run_stops_search(tmp_path, fake_ngspice):
    print("a garbled run inside a search stops the whole measurement")
    fake_ngspice((CASES / "garbled.log").read_text(encoding="utf-8"))
    expect_error(lambda: fake_bench(tmp_path).search("pulse"), "dnor_x1 min_pulse_width")


def test_missing_netlist(tmp_path, monkeypatch):
    print("the script fails on a netlist that does not exist, before any run")
    monkeypatch.setattr(timing, "RUN_DIR", tmp_path / "runs")
    assert timing.main(["--netlist", str(tmp_path / "absent.spice")]) == 1
    assert not (tmp_path / "runs").exists()


def test_swapped_ports(tmp_path):
    print("the measurement refuses a netlist with PRE and DIS exchanged")
    expect_error(lambda: timing.measure(CASES / "swapped_ports.spice", folder=tmp_path / "runs"),
                 "IN DIS PRE OUT VDD VSS")
    assert not (tmp_path / "runs").exists()


# Result file

def test_read_result():
    print("the Liberty writer reads both figures of both corners in ns")
    found = timing.read_result(CASES / "result.json")
    print(f"  {found}")
    assert found == {"tt": {"min_pulse_width_ns": 0.221, "setup_ns": -0.07},
                     "ss": {"min_pulse_width_ns": 0.304, "setup_ns": -0.096}}


def test_read_broken_result(tmp_path):
    print("a result without a setup or with no file fails")
    expect_error(lambda: timing.read_result(CASES / "result_no_setup.json"), "setup_ns")
    expect_error(lambda: timing.read_result(tmp_path / "absent.json"), "absent.json")


# Report against fresh runs

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_report_brackets(tmp_path, name):
    print(f"doc/dnor_x1_timing.md at {name}: each figure fails {timing.BRACKET} ps short of it "
          f"and works {timing.BRACKET} ps past it")
    text = (ROOT / "doc" / "dnor_x1_timing.md").read_text(encoding="utf-8")
    netlist = re.search(r"netlist `([^`]+)`", text)
    row = re.search(rf"^\| {name} \|[^|]*\|[^|]*\|[^|]*\| (-?\d+) \| (-?\d+) \|$", text, re.MULTILINE)
    assert netlist and row, f"the report has no netlist or no {name} row"
    pulse, setup = int(row.group(1)), int(row.group(2))
    print(f"  {netlist.group(1)}: min_pulse_width {pulse} ps, setup {setup} ps")
    bench = timing.Bench(corner(name), ROOT / netlist.group(1), tmp_path)
    for kind, figure in (("pulse", pulse), ("setup", setup)):
        assert not bench.works(kind, figure - timing.BRACKET)
        assert bench.works(kind, figure + timing.BRACKET)
