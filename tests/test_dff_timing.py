"""nsddl_dff timing and function walk tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from icduo.measure import dff_function as function
from icduo.measure import dff_timing as timing
from icduo.measure import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dff_timing"
MODEL = ROOT / "cells" / "nsddl_dff" / "nsddl_dff.v"
VDD = 1.2


def expect_error(function_call, error, *fragments):
    with pytest.raises(error) as caught:
        function_call()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


def corner(name):
    return next(corner for corner in ngspice.corners() if corner.name == name)


@pytest.fixture(scope="module")
def netlists():
    """Schematic netlists of the cell, its drivers and nsddl_ph, which make test builds first"""
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("nsddl_dff", "dnor_x1", "nsddl_ph")]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    assert not missing, f"run make netlist first: missing {' '.join(missing)}"
    return paths[0]


@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    """Put first on the path an ngspice that prints a log, leaves a waveform file and exits"""
    def install(log, waves=None, status=0):
        folder = tmp_path / "bin"
        folder.mkdir()
        copy = f"cp '{waves}' waves.txt\n" if waves else ""
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{log}'\n{copy}exit {status}\n", encoding="utf-8")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


# Bisection

@pytest.mark.parametrize("kind", list(timing.SEARCHES))
def test_bisection_limits(kind):
    good, bad = timing.SEARCHES[kind]
    step = timing.RESOLUTION if bad > good else -timing.RESOLUTION
    middle = good + (bad - good) // 2 // step * step
    for last in (good, good + step, middle, bad - 2 * step, bad - step):
        calls = []

        def works(value):
            calls.append(value)
            return (value - last) * step <= 0

        found = timing.bisect(works, good, bad)
        print(f"{kind}: last working value {last} ps found as {found} in {len(calls)} runs")
        assert found == (last, last + step)
        assert len(calls) == timing.STEPS + 2


def test_bisection_outside_range():
    print("a cell that fails where the search starts stops it")
    expect_error(lambda: timing.bisect(lambda value: False, -1000, 400), timing.DffTimingError,
                 "starts from -1000 ps")
    print("a cell that still works where the search ends stops it")
    expect_error(lambda: timing.bisect(lambda value: True, 400, -1000), timing.DffTimingError,
                 "ends at -1000 ps")


def test_bisection_grid_and_steps():
    print("a range off the 10 ps grid and a count of steps that cannot close the span both fail")
    expect_error(lambda: timing.bisect(lambda value: value < 5, 0, 1905), timing.DffTimingError,
                 "grid")
    expect_error(lambda: timing.bisect(lambda value: value <= 730, 0, 1900, steps=5),
                 timing.DffTimingError, "open")


# Walk and stimulus

def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source))
    return [(float(at), float(share)) for at, share in
            re.findall(r"([-\d.]+)p \{vdd\*([-\d.e]+)\}", line)]


def crossings(points):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            found.append(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("kind", list(timing.SEARCHES))
def test_stimulus_at_range_ends(kind):
    for value in timing.SEARCHES[kind]:
        cycles = timing.walk(kind, value)
        text = timing.stimulus(cycles)
        print(f"{kind} at {value} ps: sources with rising times")
        for source in ("VPRE", "VDIS", "VINT", "VINF"):
            times = [at for at, _ in pwl_points(text, source)]
            assert times == sorted(times) and len(set(times)) == len(times), source
        tested = cycles[timing.TESTED[0]]
        if kind == "setup":
            assert tested.rises[tested.evaluated] == tested.dis_rise + value
        if kind == "hold":
            assert tested.rises[tested.other] == tested.dis_rise + value
        pre = crossings(pwl_points(text, "VPRE"))
        assert pre[1] - tested.dis_fall + timing.CYCLE == pytest.approx(tested.gap)


def test_walk_refuses_values_outside_search():
    expect_error(lambda: timing.walk("gap", 1950), timing.DffTimingError, "no precharge")
    expect_error(lambda: timing.walk("setup", 500), timing.DffTimingError, "outside")


def test_deck_stops_after_walk():
    print("the deck runs to the end of the walk that the module states")
    deck = timing.BENCH.read_text(encoding="utf-8")
    assert f"tran 1p {timing.STOP // 1000}n" in deck
    assert timing.walk("gap", timing.SEARCHES["gap"][1])[-1].end <= timing.STOP


def test_valid_levels():
    for share, found in ((timing.HIGH, 1), (timing.HIGH - 0.001, None),
                         (timing.LOW, 0), (timing.LOW + 0.001, None)):
        print(f"{share:.1%} of VDD reads as {found}")
        assert timing.level(share * VDD, VDD) == found


# Failed runs

def fake_bench(tmp_path):
    netlist = tmp_path / "nsddl_dff.spice"
    netlist.write_text(".subckt nsddl_dff DT DF PRE DIS QT QF VDD VSS\n.ends\n", encoding="utf-8")
    return timing.Bench(corner("tt"), netlist, tmp_path / "runs", tmp_path / "dnor_x1.spice")


@pytest.mark.parametrize("case, log, waves, status, kind, fragments", [
    ("an error line", "error_log.txt", None, 0, "setup", ["ngspice reported", "Error on line 14"]),
    ("exit code 1", "good_log.txt", None, 1, "hold", ["exited with 1"]),
    ("no waveforms", "good_log.txt", None, 0, "gap", ["waves.txt"]),
    ("garbled waveforms", "good_log.txt", "garbled_waves.txt", 0, "setup", ["not a row of numbers"]),
    ("no QF column", "good_log.txt", "no_qf_waves.txt", 0, "hold", ["no column v(qf)"]),
])
def test_failed_run(tmp_path, fake_run, case, log, waves, status, kind, fragments):
    figure = timing.NAMES[kind]
    print(f"a {figure} run with {case} fails and names the cell and the figure")
    fake_run(CASES / log, CASES / waves if waves else None, status)
    expect_error(lambda: fake_bench(tmp_path).run(kind, 0), timing.DffTimingError,
                 "nsddl_dff", f"{figure} at tt", *fragments)


def test_failed_run_stops_search(tmp_path, fake_run):
    print("a garbled run inside a search stops the whole measurement")
    fake_run(CASES / "good_log.txt", CASES / "garbled_waves.txt")
    expect_error(lambda: fake_bench(tmp_path).search("gap"), timing.DffTimingError,
                 "nsddl_dff DIS-to-PRE gap")


def test_failed_function_walk(tmp_path, fake_run):
    print("a function walk with an error line fails and names the cell and the walk")
    fake_run(CASES / "error_log.txt")
    expect_error(lambda: function.walk(CASES / "swapped_ports.spice", corner("ss"), tmp_path,
                                       generator=tmp_path / "nsddl_ph.spice"),
                 function.DffFunctionError, "nsddl_dff function walk at ss", "Error on line 14")


def test_refused_netlists(tmp_path, monkeypatch):
    print("a netlist with PRE and DIS exchanged or none at all is refused before any run")
    monkeypatch.setattr(timing, "RUN_DIR", tmp_path / "runs")
    expect_error(lambda: timing.measure(CASES / "swapped_ports.spice", folder=tmp_path / "runs"),
                 timing.DffTimingError, "DT DF DIS PRE QT QF VDD VSS")
    assert timing.main(["--netlist", str(tmp_path / "absent.spice")]) == 1
    assert not (tmp_path / "runs").exists()


# Checks one step outside each boundary

def run(kind, value, works):
    return timing.Run(kind, value, works, [], [])


@pytest.mark.parametrize("inner, outer, holds", [(True, False, True), (False, False, False),
                                                 (True, True, False)])
def test_bracket_check(inner, outer, holds):
    print(f"inner run {'works' if inner else 'fails'} and outer run "
          f"{'works' if outer else 'fails'}: the bracket {'holds' if holds else 'fails'}")
    found = {"kind": "hold", "bracket": (run("hold", -780, inner), run("hold", -810, outer))}
    if holds:
        timing.check_bracket("tt", found)
    else:
        expect_error(lambda: timing.check_bracket("tt", found), timing.DffTimingError,
                     "nsddl_dff hold against DIS at tt", "-780 ps", "-810 ps")


# Report against fresh runs

def reported_boundaries(name):
    text = (ROOT / "doc" / "nsddl_dff_timing.md").read_text(encoding="utf-8")
    netlist = re.search(r"netlist `([^`]+)`", text)
    assert netlist, "the report names no netlist"
    found = {}
    for kind, figure in timing.NAMES.items():
        row = re.search(rf"^\| {name} \| {figure} \| (-?\d+) ps, works \| (-?\d+) ps, fails \|",
                        text, re.MULTILINE)
        assert row, f"the report has no {name} row for the {figure}"
        found[kind] = int(row.group(1)), int(row.group(2))
    return ROOT / netlist.group(1), found


def test_report_boundaries_at_tt(tmp_path, netlists):
    print("doc/nsddl_dff_timing.md at tt: each last working value works and the next fails")
    netlist, found = reported_boundaries("tt")
    for kind, (last, first) in found.items():
        bench = timing.Bench(corner("tt"), netlist, tmp_path / kind)
        assert bench.works(kind, last) and not bench.works(kind, first)


def planted(netlist, name, folder):
    """A copy of the schematic netlist with one deliberate test bug applied"""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "nsddl_dff.spice"
    copy.write_text(Path(netlist).read_text(encoding="utf-8"), encoding="utf-8")
    subprocess.run(["patch", "-s", str(copy), str(CASES / f"nsddl_dff_{name}.patch")], check=True)
    return copy


def test_trial_reset_loses_bit_in_gap(tmp_path, netlists):
    gap = 400
    print(f"the trial's reset of stage B loses the bit in a {gap} ps gap at tt, the cell keeps it")
    trial = timing.Bench(corner("tt"), planted(netlists, "trial", tmp_path / "copy"), tmp_path / "trial")
    cell = timing.Bench(corner("tt"), netlists, tmp_path / "cell")
    assert not trial.works("gap", gap)
    assert cell.works("gap", gap)


# Function walk

def test_function_walk_at_tt(tmp_path, netlists):
    print("the schematic passes the walk at tt with PRE and DIS from nsddl_ph")
    result = function.walk(netlists, corner("tt"), tmp_path / "cell")
    print(result.table())
    assert result.passed
    assert len(result.rows) == len(function.BITS)


def test_function_walk_fails_on_inverted_outputs(tmp_path, netlists):
    print("a planted exchange of the outputs fails every judged evaluation and nothing else")
    result = function.walk(planted(netlists, "inverted", tmp_path / "copy"), corner("tt"), tmp_path / "inverted")
    print(result.table())
    assert not result.passed
    for row in result.rows:
        for phase, (_, _, good) in row.samples.items():
            assert good == (phase != "evaluation")


def test_walk_covers_every_pair():
    shown = function.BITS[:-1]
    pairs = set(zip(shown, shown[1:]))
    print(f"bits shown {shown} hold the pairs {sorted(pairs)}")
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}


# Verilog model

TESTBENCH = """
`timescale 1ns/1ps
module walk;
    reg DT = 1, DF = 1, PRE = 0, DIS = 0;
    wire QT, QF;
    integer index;
    reg [7:0] bits = 8'b10100110;
    nsddl_dff dut (.DT(DT), .DF(DF), .PRE(PRE), .DIS(DIS), .QT(QT), .QF(QF));
    initial begin
        #2;
        for (index = 0; index < 8; index = index + 1) begin
            PRE = 1; #0.2;
            if (bits[index]) DF = 0; else DT = 0;
            #0.7 $display("%0d evaluation %b %b", index, QT, QF);
            DIS = 1; #0.1 DT = 0; DF = 0;
            #0.8 $display("%0d discharge %b %b", index, QT, QF);
            DIS = 0;
            #0.4 $display("%0d gap %b %b", index, QT, QF);
            PRE = 0; #0.1 DT = 1; DF = 1;
            #1.4 $display("%0d precharge %b %b", index, QT, QF);
        end
    end
endmodule
"""


def test_verilog_model_walk(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on the path")
    print("the model walks the bits of the function walk with a 0.4 ns gap in every cycle, in")
    print("which the outputs keep their 0")
    bench = tmp_path / "walk.v"
    bench.write_text(TESTBENCH, encoding="utf-8")
    subprocess.run(["iverilog", "-o", str(tmp_path / "walk"), str(MODEL), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "walk")], check=True,
                            capture_output=True, text=True).stdout
    print(output)
    lines = [line.split() for line in output.splitlines() if line and line[0].isdigit()]
    assert len(lines) == 4 * len(function.BITS)
    for index, phase, qt, qf in lines:
        index = int(index)
        if phase == "evaluation" and index == 0:
            continue
        if phase == "evaluation":
            want = (str(function.BITS[index - 1]), str(1 - function.BITS[index - 1]))
        else:
            want = ("1", "1") if phase == "precharge" else ("0", "0")
        assert (qt, qf) == want, f"cycle {index} {phase}"
