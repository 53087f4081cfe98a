"""Characteriser tests"""

import copy
import json
import math
from pathlib import Path

import pytest

from icduo.measure import char, liberty, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
TT = ngspice.Corner("tt", "mos_tt", 1.2, 27)


def expect_error(function, *fragments):
    with pytest.raises(char.CharError) as caught:
        function()
    message = str(caught.value)
    print(f"  {message}")
    for fragment in fragments:
        assert fragment in message
    return message


def sweep(cell, related):
    return next(item for item in cell.sweeps if item.related == related)


def extracted(cell):
    path = char.EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"no extracted netlist {path}, run make extract"
    return path


# Straight-line rule

def straight_table():
    case = json.loads((CASES / "straight.json").read_text(encoding="utf-8"))
    nan = [[math.nan] * len(case["loads"]) for _ in case["slews"]]
    table = char.Table(tuple(case["slews"]), tuple(case["loads"]), case["delay"], nan, nan, nan)
    return table, case


def moved(table, at, error, above):
    """The table with one midpoint moved so that the line misses it by error, above or below it"""
    table = copy.deepcopy(table)
    row, column = at
    line = table.delay[row][column]
    table.delay[row][column] = line / (1 - error) if above else line / (1 + error)
    return table


def test_straight_table_passes():
    table, _ = straight_table()
    print("a table that is straight in both axes has no fault")
    assert char.straight_faults(("IN-OUT", "fall"), table) == []


@pytest.mark.parametrize("above", [True, False], ids=["above", "below"])
@pytest.mark.parametrize("index", range(4))
def test_straight_limit(index, above):
    table, case = straight_table()
    at = case["midpoints"][index]
    for error, fails in ((0.049, False), (0.051, True)):
        faults = char.straight_faults(("IN-OUT", "fall"), moved(table, at, error, above))
        side = "above" if above else "below"
        print(f"midpoint {at} {side} the line by {error:.1%}: {faults or 'no fault'}")
        assert bool(faults) == fails
        if fails:
            assert len(faults) == 1 and f"({error:.1%})" in faults[0]


def test_straight_centre_reported():
    table, case = straight_table()
    print("a centre off the bilinear value is reported as the worst centre and is no fault")
    table = moved(table, case["centre"], 0.08, True)
    assert char.straight_faults(("IN-OUT", "fall"), table) == []
    (edge, _), (centre, where) = char.worst_midpoints({("IN-OUT", "fall"): table})
    print(f"  worst midpoint {edge:.1%}, worst centre {centre:.1%} ({where})")
    assert edge < 1e-9 and centre == pytest.approx(0.08)


def test_between():
    print("the midpoint grid holds every index point and the midpoint of each neighbouring pair")
    assert char.between((1.0, 3.0, 7.0)) == (1.0, 2.0, 3.0, 5.0, 7.0)


# Side states

def samples(kind):
    rows = json.loads((CASES / "side_states.json").read_text(encoding="utf-8"))[kind]
    return [char.Sample(math.nan if row["delay"] is None else row["delay"],
                        math.nan if row["slew"] is None else row["slew"], row["energy"], row["state"])
            for row in rows]


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
def test_slowest_side_state(order):
    found = samples("delay")[::order]
    chosen = char.slowest(found)
    print(f"from {[sample.state for sample in found]} the slowest is {chosen.state}")
    assert chosen.state == "IN=1 DIS=1"
    assert chosen.delay == max(sample.delay for sample in found)


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
def test_highest_energy_without_delay(order):
    found = samples("energy")[::order]
    chosen = char.slowest(found)
    print(f"a clock pin's own energy takes the highest of {[sample.state for sample in found]}: {chosen.state}")
    assert chosen.state == "RESET_B=1"


def test_no_side_state():
    print("a point with no sample fails")
    expect_error(lambda: char.slowest([]), "no side state")


# Failed runs

def in_sweep(tmp_path):
    return char.run_sweep(char.DNOR_X1, sweep(char.DNOR_X1, "IN"), TT, CASES / "wrong_ports.spice",
                          tmp_path / "run", (0.06e-9,), (10e-15,))


def test_failed_run(tmp_path, fake_ngspice):
    print("an ngspice run that stops with an error stops the sweep, naming the cell and the arc")
    fake_ngspice((CASES / "failed.log").read_text(encoding="utf-8"), status=1)
    expect_error(lambda: in_sweep(tmp_path), "dnor_x1", "IN-OUT", "at tt", "ngspice")


def test_garbled_log(tmp_path, fake_ngspice):
    print("a garbled log stops the sweep, naming the cell and the arc")
    fake_ngspice((CASES / "garbled.log").read_text(encoding="utf-8"))
    expect_error(lambda: in_sweep(tmp_path), "dnor_x1", "IN-OUT", "at tt", "r0_s1")


def test_failed_run_stops_build(tmp_path, fake_ngspice, capsys):
    print("the command exits with 1 and names the cell and the arc")
    fake_ngspice((CASES / "failed.log").read_text(encoding="utf-8"), status=1)
    extracted("dnor_x1")
    status = char.main(["dnor_x1", "--corner", "tt", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(f"  exit {status}: {error.strip()}")
    assert status == 1
    assert "dnor_x1" in error and "PRE-OUT" in error
    assert not list(tmp_path.glob("*.lib"))


def test_missing_netlist(tmp_path):
    print("a cell without an extracted netlist fails before any run")
    expect_error(lambda: char.check_netlist(char.DNOR_X1, tmp_path), "dnor_x1", "does not exist",
                 "make extract")


def test_netlist_ports(tmp_path):
    print("a netlist whose ports are in another order fails")
    (tmp_path / "dnor_x1.spice").write_text((CASES / "wrong_ports.spice").read_text(encoding="utf-8"),
                                             encoding="utf-8")
    expect_error(lambda: char.check_netlist(char.DNOR_X1, tmp_path), "PRE IN DIS OUT VDD VSS")


def test_unexpected_output(tmp_path):
    print("an output that does not switch as the step says fails, naming the cell and the step")
    cell = char.DNOR_X1
    trial_ = sweep(cell, "IN").trials[0]
    slots, _ = char.schedule(cell, trial_, "IN", 0.06e-9)
    run = char.Run(0, char.Point(0.06e-9, 10e-15), trial_, slots)
    _, run.names = char.measure_lines(cell, run, 1.2, "IN")
    figures = {f"r0_{name}": 0.0 for name in run.names}
    figures["r0_a1_out"] = figures["r0_b1_out"] = 1.2
    expect_error(lambda: char.read_run(cell, run, figures, 1.2, "IN"), "dnor_x1", "IN=1",
                 "no output", "OUT fall")


def test_step_to_same_level():
    print("a step that sets a pin to the level it has is refused")
    cell = char.DNOR_X1
    broken = char.trial("broken", "IN=0 PRE=0 DIS=0", char.step("PRE=0"))
    slots, _ = char.schedule(cell, broken, "PRE", 0.02e-9)
    expect_error(lambda: char.sources(cell, broken, slots, 1.2), "PRE", "level it has")


# Schedule and energy

def test_schedule():
    cell = char.DNOR_X1
    trial_ = sweep(cell, "PRE").trials[0]
    slots, stop = char.schedule(cell, trial_, "PRE", 0.15e-9)
    print(f"slots of {trial_.state}: {[(round(slot.middle * 1e12), round(slot.ramp * 1e12)) for slot in slots]}")
    assert [round(slot.ramp * 1e12) for slot in slots] == [83, 250, 250]
    for slot, following in zip(slots, slots[1:]):
        assert following.start - (slot.start + slot.ramp) == pytest.approx(cell.settle)
        assert slot.window[1] == pytest.approx(following.window[0])
    assert stop == pytest.approx(slots[-1].start + slots[-1].ramp + cell.settle)


def test_table_interpolation():
    table = char.Table((1.0, 3.0), (10.0, 20.0), [[1.0, 2.0], [3.0, 4.0]], [[0.0] * 2] * 2,
                       [[1.0, 2.0], [3.0, 4.0]], [[""] * 2] * 2)
    print("tables are read as STA reads them, on straight lines extended past their ends")
    assert char.table_at(table, "energy", 2.0, 15.0) == pytest.approx(2.5)
    assert char.table_at(table, "energy", 5.0, 10.0) == pytest.approx(5.0)


# Liberty

def synthetic_result(limits):
    cell = char.DNOR_X1
    slews, loads = cell.slews_of("PRE"), cell.loads
    grid = [[1e-10 + index * 1e-12 for index, _ in enumerate(loads)] for _ in slews]
    states = [["IN=1 DIS=0"] * len(loads) for _ in slews]
    result = char.CellResult(cell, TT, area=9.072)
    for arc in cell.arcs:
        for edge in ("rise", "fall"):
            if any(take.arc == arc.key and take.edge == edge for item in cell.sweeps
                   for trial_ in item.trials for step in trial_.steps for take in step.takes):
                result.tables[(arc.key, edge)] = char.Table(slews, loads, grid, grid, grid, states)
    result.capacitance = {pin: 2e-15 for pin in cell.inputs}
    result.leakage = [("!PRE&!IN&!DIS", 15e-12), ("PRE&IN&DIS", 36e-12)]
    result.constraints, result.pulses = limits
    return result


def test_liberty_cell(tmp_path):
    print("the dnor_x1 cell holds its area, clock pins, function, arcs and energies")
    path = liberty.write(tmp_path / "test.lib", "icduo_test", TT, [synthetic_result(([], []))])
    text = path.read_text(encoding="utf-8")
    for fragment in ("nom_voltage : 1.2;", "nom_temperature : 27;", "area : 9.072;",
                     'function : "!(PRE&(IN|DIS))";', "timing_type : falling_edge;", 'when : "IN";',
                     "timing_sense : negative_unate;", "cell_leakage_power : 25.5;",
                     "slew_lower_threshold_pct_rise : 20;", "input_threshold_pct_fall : 50;"):
        assert fragment in text, fragment
    pins = text.split("pin (")
    assert sum("clock : true;" in pin for pin in pins) == 2
    assert "min_pulse_width" not in text and "setup_rising" not in text


def test_precharge_limits(tmp_path, monkeypatch):
    print("PRECHARGE_LIMITS of a corner enter its Liberty as a PRE low pulse and IN setups")
    monkeypatch.setattr(char, "PRECHARGE_LIMITS", {"tt": {"pre_low": 0.21e-9, "in_setup_fall": 0.035e-9}})
    limits = char.precharge_limits(TT)
    path = liberty.write(tmp_path / "test.lib", "icduo_test", TT, [synthetic_result(limits)])
    text = path.read_text(encoding="utf-8")
    assert "min_pulse_width_low : 0.21;" in text
    pin = text.split("pin (IN)")[1].split("pin (")[0]
    assert "timing_type : setup_rising;" in pin and 'related_pin : "PRE";' in pin
    assert 'fall_constraint (scalar) {\n          values ("0.035");' in pin
    assert "rise_constraint" not in pin
    monkeypatch.setattr(char, "PRECHARGE_LIMITS", {"tt": {"pre_high": 1e-10}})
    expect_error(lambda: char.precharge_limits(TT), "pre_high")


def test_recovery_removal_entries(tmp_path):
    print("recovery and removal of RESET_B are scalar entries against the CLK rise")
    result = char.CellResult(char.NSDDL_PH, TT, area=54.432)
    result.capacitance = {"CLK": 2e-15, "RESET_B": 3e-15}
    result.constraints = [char.Constraint("RESET_B", "CLK", "recovery_rising", "rise", -95e-12),
                          char.Constraint("RESET_B", "CLK", "removal_rising", "rise", 100e-12)]
    text = liberty.library_text("icduo_test", TT, [result])
    pin = text.split("pin (RESET_B)")[1].split("pin (")[0]
    assert "timing_type : recovery_rising;" in pin and 'values ("-0.095");' in pin
    assert "timing_type : removal_rising;" in pin and 'values ("0.1");' in pin
    assert "ff (IQ, IQN) {" in text and 'next_state : "IQN";' in text and 'clear : "!RESET_B";' in text


# One arc in ngspice

def test_in_arc_at_one_point(tmp_path):
    print("dnor_x1 IN to OUT at one point of its table, in ngspice at tt")
    cell = char.DNOR_X1
    corner = next(item for item in ngspice.corners() if item.name == "tt")
    tables, charges = char.run_sweep(cell, sweep(cell, "IN"), corner, extracted("dnor_x1"), tmp_path,
                                     (0.06e-9,), (10e-15,))
    table = tables[("IN-OUT", "fall")]
    delay, slew, energy = table.delay[0][0], table.slew[0][0], table.energy[0][0]
    print(f"  delay {delay * 1e12:.1f} ps, slew {slew * 1e12:.1f} ps, energy {energy * 1e15:.2f} fJ, "
          f"IN {charges['IN'][0] * 1e15:.2f} fF")
    assert 20e-12 < delay < 200e-12
    assert 20e-12 < slew < 200e-12
    assert 0 < charges["IN"][0] < 5e-15
    assert list(tables) == [("IN-OUT", "fall")]
