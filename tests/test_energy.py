"""Energy bench tests, on synthetic logs and runs"""

import io
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from icduo.measure import energy, ngspice

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def limits():
    return ngspice.spec_rows("energy")


def within(name, value):
    return ngspice.within(limits()[name], value)


def expect_error(function, *fragments):
    with pytest.raises(energy.EnergyError) as caught:
        function()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


# Synthetic logs, printed as ngspice -b prints them

def energies(case):
    """E_k and Ein_k in fJ of a synthetic run, Ein_k 0 in the cycles where no input is pulled up"""
    design = energy.BY_NAME[case[0]]
    _, inputs = energy.measure_names(design)
    supply = [40 + cycle for cycle in design.measured]
    drawn = [10 + cycle / 10 if inputs[cycle] else 0 for cycle in design.measured]
    return supply, drawn


def measure(name, value, start, end):
    return f"{name:<20}=   {value:.5e} from=  {start * 1e-12:.5e} to=  {end * 1e-12:.5e}"


def sample(name, volts, time):
    return f"{name:<20}=  {volts:.6e} at=  {time * 1e-12:.6e}"


def log_text(case, echo=None, outputs=None):
    """Log of one case: the measures, the echo of the case and the measures again

    Each output sits on the rail of its function unless outputs gives its volts by measure.
    """
    design = energy.BY_NAME[case[0]]
    supply, drawn = energies(case)
    lines = ["  Measurements for Transient Analysis", ""]
    for cycle, value in zip(design.measured, supply):
        lines.append(measure(f"e_c{cycle:02d}", -value * 1e-15 / VDD, *energy.window(cycle)))
    for probe in energy.output_probes(design):
        volts = (outputs or {}).get(probe.measure, VDD * probe.level)
        lines.append(sample(probe.measure, volts, probe.time))

    # Share each cycle's input energy between its pieces
    counts = energy.measure_names(design)[1]
    for name in design.inputs:
        for piece, cycle, start, end in energy.charge_pieces(design.style, name):
            share = drawn[energy.MEASURED.index(cycle)] / len(counts[cycle])
            lines.append(measure(piece, -share * 1e-15 / VDD, start, end))
    lines.append(f"{'vdd_v':<20}=  {VDD:.6e}")
    block = "\n".join(lines) + "\n"
    name, load = echo or case
    return ("\nCircuit: * run at tt, 1.2 v, 27 c\n\nNo. of Data Rows : 72521\n\n" + block
            + f"\ndesign = {energy.BY_NAME[name].number}\nimbalance = {energy.LOADS[load]:g}\n"
            + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n" + block)


def edit(log, name, text, which=(0, 1)):
    """A log with the value of the named measure replaced in the given prints of it"""
    lines, seen = log.splitlines(), 0
    for index, line in enumerate(lines):
        if line.split("=")[0].strip() == name:
            if seen in which:
                words = line.split("=", 1)
                lines[index] = f"{words[0]}=   {text} " + " ".join(words[1].split()[1:])
            seen += 1
    return "\n".join(lines) + "\n"


def cut(log, name, which, keep=8):
    """A log cut keep characters into the value of a print of a measure"""
    start = -1
    for _ in range(which + 1):
        start = log.index(f"{name} ", start + 1)
    return log[:log.index("=", start) + keep]


@pytest.mark.parametrize("case", energy.CASES, ids=" ".join)
def test_read_log(case):
    print(f"a log of {' '.join(case)} gives back its E_k and Ein_k, each measure read once")
    run = energy.read_log(log_text(case), case)
    supply, drawn = energies(case)
    assert (run.design, run.load) == case
    assert run.vdd == VDD
    assert run.supply == pytest.approx(supply, rel=1e-5)
    if energy.BY_NAME[case[0]].flip_flop:
        assert run.inputs is None and run.total is None
        return
    assert run.inputs == pytest.approx(drawn, rel=1e-5, abs=1e-9)
    assert run.total == pytest.approx([a + b for a, b in zip(supply, drawn)], rel=1e-5)


CASE = ("nsddl", "matched")


@pytest.mark.parametrize("problem, change, fragments", [
    ("no e_c09", lambda log: "".join(line for line in log.splitlines(True)
                                     if not line.startswith("e_c09 ")), ["e_c09", "missing"]),
    ("e_c09 = nan", lambda log: edit(log, "e_c09", "nan"), ["e_c09", "not finite"]),
    ("a garbled e_c09", lambda log: edit(log, "e_c09", "-4.6x7507e-14"), ["e_c09", "not a number"]),
    ("an empty e_c09", lambda log: edit(log, "e_c09", ""), ["e_c09", "not a number"]),
    ("e_c09 printed twice with other values", lambda log: edit(log, "e_c09", "-4.1e-14", (1,)),
     ["e_c09", "twice"]),
    ("a cut in the first print", lambda log: cut(log, "e_c09", 0), ["missing", "design"]),
    ("a cut in the middle, at the echo", lambda log: log[:len(log) // 2], ["design"]),
    ("a cut in the second print", lambda log: cut(log, "e_c09", 1), ["e_c09", "twice"]),
    ("nothing", lambda log: "", ["missing", "design"]),
    ("an ngspice error line", lambda log: "Error: no such vector i(vdes)\n" + log,
     ["ngspice reported", "no such vector"]),
    ("a timestep too small", lambda log: log + "doAnalyses: TRAN:  Timestep too small; time = 1e-7\n",
     ["ngspice reported", "Timestep too small"]),
    ("a supply of 0 V", lambda log: edit(log, "vdd_v", "0"), ["supply reads 0"]),
])
def test_bad_log(problem, change, fragments):
    print(f"a log with {problem} fails")
    expect_error(lambda: energy.read_log(change(log_text(CASE)), CASE), *fragments)


# Output check

def probe_of(design, node, cycle, phase):
    return next(probe for probe in energy.output_probes(energy.BY_NAME[design])
                if (probe.node, probe.cycle, probe.phase) == (node, cycle, phase))


@pytest.mark.parametrize("design, node, cycle, phase", [
    ("sr_nand2", "y", 9, "evaluation"),
    ("scwddl_and2", "yf", 1, "precharge"),
    ("nsddl", "yt", 17, "discharge"),
    ("nsddl_dff", "qf", 6, "evaluation"),
    ("sr_dff", "q", 13, "precharge"),
])
@pytest.mark.parametrize("share", [0.5, 0.899, 0.101])
def test_output_off_rail(design, node, cycle, phase, share):
    print(f"{node} of {design} at {share:.1%} of VDD from its rail at the end of {phase} of cycle {cycle} fails")
    probe = probe_of(design, node, cycle, phase)
    volts = VDD * (share if probe.level == 0 else 1 - share)
    case = (design, "matched")
    expect_error(lambda: energy.read_log(log_text(case, outputs={probe.measure: volts}), case),
                 f"{design} matched", "1 of", "off their rail", node, f"cycle {cycle}", phase)


@pytest.mark.parametrize("share", [0.0, 0.099])
def test_output_near_rail(share):
    probe = probe_of("nsddl_dff", "qt", 5, "evaluation")
    volts = VDD * (share if probe.level == 0 else 1 - share)
    print(f"qt of nsddl_dff {share:.1%} of VDD from its rail ({volts:.3f} V) passes")
    case = ("nsddl_dff", "matched")
    assert energy.read_log(log_text(case, outputs={probe.measure: volts}), case).design == "nsddl_dff"


def test_flip_flop_stuck_high():
    print("nsddl_dff with both outputs high in every evaluation, the failure of a short DIS-to-PRE gap, fails")
    case = ("nsddl_dff", "matched")
    stuck = {probe.measure: VDD for probe in energy.output_probes(energy.BY_NAME["nsddl_dff"])
             if probe.phase == "evaluation"}
    expect_error(lambda: energy.read_log(log_text(case, outputs=stuck), case),
                 f"{len(energy.BITS) - 1} of {len(stuck) * len(energy.PHASES)} output samples are off their rail")


def test_flip_flop_outputs_carry_previous_bit():
    print("QT of nsddl_dff in evaluation is the bit of the cycle before, and Q of sr_dff the bit of its own cycle")
    for cycle in range(1, len(energy.BITS)):
        assert probe_of("nsddl_dff", "qt", cycle, "evaluation").level == energy.BITS[cycle - 1]
        assert probe_of("nsddl_dff", "qf", cycle, "evaluation").level == 1 - energy.BITS[cycle - 1]
        assert probe_of("nsddl_dff", "qt", cycle, "precharge").level == 1
        assert probe_of("nsddl_dff", "qf", cycle, "discharge").level == 0
        for phase in energy.PHASES:
            assert probe_of("sr_dff", "q", cycle, phase).level == energy.BITS[cycle]


@pytest.mark.parametrize("design", energy.DESIGNS, ids=lambda design: design.name)
def test_outputs_probed(design):
    print(f"every output of {design.name} is sampled at the end of each phase of every cycle after the warm-up")
    probes = energy.output_probes(design)
    assert len(probes) == len(design.outputs) * 3 * (len(design.sequence) - 1)
    for probe in probes:
        start, end = energy.window(probe.cycle)
        assert start < probe.time < end
        assert probe.time == energy.phase_end(probe.cycle, probe.phase) - energy.PROBE


@pytest.mark.parametrize("printed, read, fragments", [
    (("nsddl", "u05"), ("nsddl", "matched"), ["nsddl matched", "design 6", "imbalance 0.05"]),
    (("sr_and2", "matched"), ("sr_nand2", "matched"), ["sr_nand2 matched", "design 1"]),
    (("owddl_and2", "u15"), ("scwddl_and2", "u15"), ["scwddl_and2 u15", "design 4"]),
])
def test_log_of_another_case(printed, read, fragments):
    print(f"the log of {' '.join(printed)} read as {' '.join(read)} fails")
    log = log_text(read, echo=printed)
    expect_error(lambda: energy.read_log(log, read), *fragments)


# Figures

def test_figures_by_hand():
    print("Eav 10 fJ, maxdev 40%, sigma sqrt(44/16) fJ over 16 energies, not over 15")
    found = energy.figures([9] * 6 + [11] * 6 + [10, 10, 6, 14])
    assert found.eav == pytest.approx(10, abs=1e-12)
    assert found.maxdev_pct == pytest.approx(40, abs=1e-12)
    assert found.sigma == pytest.approx(math.sqrt(2.75), abs=1e-12)
    assert found.nsd_pct == pytest.approx(10 * math.sqrt(2.75), abs=1e-12)


@pytest.mark.parametrize("side, values, expected", [
    ("above", [10] * 14 + [13, 8], 100 * 2.9375 / 10.0625),
    ("below", [10] * 14 + [7, 12], 100 * 2.9375 / 9.9375),
])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_maxdev_side(side, values, expected, order):
    print(f"the largest deviation lies {side} the mean, energies in {order} order")
    values = values[::-1] if order == "reversed" else values
    assert energy.figures(values).maxdev_pct == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("values, fragments", [
    ([10.0] * 15, ["15 energies", "not 16"]),
    ([10.0] * 17, ["17 energies"]),
    ([10.0] * 15 + [math.nan], ["not finite"]),
    ([0.0] * 16, ["not positive"]),
    ([5.0] * 8 + [-6.0] * 8, ["not positive"]),
])
def test_bad_energies(values, fragments):
    print(f"figures of {len(values)} energies with a mean of {sum(values) / len(values)} fail")
    expect_error(lambda: energy.figures(values), *fragments)


# Synthetic runs with chosen NSDs, Eav 50 fJ for E_k and 70 fJ for E_k + Ein_k

def spread(mean, nsd, count=len(energy.MEASURED)):
    step = mean * nsd / 100
    return [mean + step * (-1) ** index for index in range(count)]


def make_runs(changes=None, cases=energy.CASES, schematic=False):
    """A run of every case, NSDs 1% but 20% and 25% for E_k + Ein_k of sr_and2 and sr_nand2"""
    settings = {case: {"own": 1.0, "total": 1.0} for case in cases}
    settings[("sr_and2", "matched")]["total"] = 20.0
    settings[("sr_nand2", "matched")]["total"] = 25.0
    for case, values in (changes or {}).items():
        settings[case].update(values)
    runs = []
    for case, nsd in settings.items():
        design = energy.BY_NAME[case[0]]
        supply = spread(50.0, nsd["own"], len(design.measured))
        if design.flip_flop:
            runs.append(energy.Run(*case, VDD, tuple(supply), None, schematic and case[0] == "nsddl_dff"))
            continue
        total = spread(70.0, nsd["total"])
        runs.append(energy.Run(*case, VDD, tuple(supply), tuple(t - s for t, s in zip(total, supply))))
    return runs


@pytest.mark.parametrize("lower", energy.SINGLE_RAIL)
def test_lower_single_rail(lower):
    print(f"{lower} has the lower NSD of E_k + Ein_k but the higher NSD of E_k")
    other = next(name for name in energy.SINGLE_RAIL if name != lower)
    table, ratios = energy.study(make_runs({(lower, "matched"): {"own": 9.0, "total": 4.0},
                                            (other, "matched"): {"own": 3.0, "total": 5.0}}))
    assert energy.lowest_single_rail(table) == lower
    assert table[(lower, "matched")]["inputs"].nsd_pct == pytest.approx(4.0)
    for load in energy.LOADS:
        assert ratios[f"nsddl_ratio_{load}"] == pytest.approx(4.0)


# How each figure of study() is set to a target by one run
TARGETS = {f"nsddl_ratio_{load}": (lambda x, load=load: {("nsddl", load): {"total": 20.0 / x}})
           for load in energy.LOADS}
TARGETS.update({
    "nsddl_nsd_matched_pct": lambda x: {("nsddl", "matched"): {"own": x}},
    "owddl_and2_nsd_matched_pct": lambda x: {("owddl_and2", "matched"): {"own": x}},
    "owddl_gain_matched": lambda x: {("scwddl_and2", "matched"): {"own": x}},
    "nsddl_dff_ratio": lambda x: {("nsddl_dff", "matched"): {"own": 1.0 / x}},
})


def test_figures_have_limits():
    print("study() gives the figures set here, each a row of the limits")
    _, ratios = energy.study(make_runs())
    assert set(ratios) == set(TARGETS)
    assert set(ratios) <= set(limits())


@pytest.mark.parametrize("name", TARGETS)
@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_limit_edge(name, factor):
    row = limits()[name]
    bound = row.get("min", row.get("max"))
    target = bound * factor
    passes = (factor > 1) == ("min" in row)
    _, ratios = energy.study(make_runs(TARGETS[name](target)))
    print(f"{name} of {target:.5f} against the limit {bound} reads {ratios[name]:.5f}, "
          f"{'inside' if passes else 'outside'}")
    assert ratios[name] == pytest.approx(target, rel=1e-9)
    assert within(name, ratios[name]) == passes


@pytest.mark.parametrize("missing", [("nsddl", "u15"), ("sr_dff", "matched")], ids=" ".join)
def test_missing_case(missing):
    print(f"study() without the {' '.join(missing)} run fails")
    runs = [run for run in make_runs() if (run.design, run.load) != missing]
    expect_error(lambda: energy.study(runs), f"no run of {' '.join(missing)}")


# The flip-flop ratio

@pytest.mark.parametrize("kit, own", [(20.0, 0.5), (0.5, 20.0)])
def test_flip_flop_ratio_sense(kit, own):
    print(f"NSD {kit}% of sr_dff over {own}% of nsddl_dff gives {kit / own:g}")
    runs = make_runs({("sr_dff", "matched"): {"own": kit}, ("nsddl_dff", "matched"): {"own": own},
                      ("nsddl_dff", "u15"): {"own": 3 * own}})
    table, ratios = energy.study(runs)
    assert table[("sr_dff", "matched")]["own"].nsd_pct == pytest.approx(kit)
    assert table[("nsddl_dff", "matched")]["own"].nsd_pct == pytest.approx(own)
    assert ratios["nsddl_dff_ratio"] == pytest.approx(kit / own)
    assert within("nsddl_dff_ratio", ratios["nsddl_dff_ratio"]) == (kit / own >= 10)


def test_flip_flop_ratio_schematic():
    print("a ratio from the schematic of nsddl_dff is printed apart and meets no row")
    _, ratios = energy.study(make_runs({("nsddl_dff", "matched"): {"own": 0.02}}, schematic=True))
    assert "nsddl_dff_ratio" not in ratios
    assert ratios["nsddl_dff_ratio_schematic"] == pytest.approx(50)
    assert "nsddl_dff_ratio_schematic" not in limits()
    out = io.StringIO()
    energy.print_figures(*energy.study(make_runs(schematic=True)), out=out)
    assert "nsddl_dff_ratio_schematic = " in out.getvalue()
    assert "\nnsddl_dff_ratio = " not in out.getvalue()


def test_flip_flop_left_out():
    print("the CI cases of an undrawn nsddl_dff give every other figure and no flip-flop ratio")
    cases = energy.planned(False, False)
    assert ("nsddl_dff", "matched") not in cases and ("sr_dff", "matched") in cases
    table, ratios = energy.study(make_runs(cases=cases))
    assert not [name for name in ratios if name.startswith("nsddl_dff")]
    assert set(table) == set(cases)


@pytest.mark.parametrize("every_load, flip_flop, added", [
    (False, True, [("nsddl_dff", "matched")]),
    (True, True, [("nsddl_dff", "matched"), ("nsddl_dff", "u05"), ("nsddl_dff", "u15")]),
    (True, False, []),
])
def test_planned_cases(every_load, flip_flop, added):
    print(f"every_load {every_load}, nsddl_dff run {flip_flop}: the flip-flop cases are sr_dff matched and {added}")
    cases = energy.planned(every_load, flip_flop)
    assert [case for case in cases if case[0] in energy.FLIP_FLOPS] == sorted(added) + [("sr_dff", "matched")]
    assert [case for case in cases if case[0] not in energy.FLIP_FLOPS] == [
        case for case in energy.CASES if case[0] not in energy.FLIP_FLOPS]


@pytest.mark.parametrize("cases, schematic, note", [
    (energy.CASES, True, "ran on its schematic netlist (build/netlist/nsddl_dff.spice)"),
    (energy.CASES, False, "ran on the netlist that signoff gave the bench"),
    (energy.BASE_CASES, False, "was not run"),
])
def test_table_names_netlist(cases, schematic, note):
    print(f"the tables of a corner say that nsddl_dff {note}")
    runs = make_runs(cases=cases, schematic=schematic)
    table, ratios = energy.study(runs)
    text = energy.markdown(table, ratios, runs, "tt")
    assert note in text
    assert "| Figure | " + " | ".join(f"{design} {load}" for design, load in cases
                                      if design in energy.FLIP_FLOPS) + " |" in text


SUBCKT = ".subckt nsddl_dff DT DF PRE DIS QT QF VDD VSS\n.ends\n"


@pytest.mark.parametrize("given, deck, every_load, plan", [
    (SUBCKT, "", False, (True, False)),
    (SUBCKT, "", True, (True, False)),
    ("", SUBCKT, False, (False, True)),
    ("", SUBCKT, True, (True, True)),
    ("* nsddl_dff, extracted by Magic\n", SUBCKT.lower(), False, (False, True)),
])
def test_flip_flop_plan(given, deck, every_load, plan):
    print(f"nsddl_dff {'in' if given.startswith('.subckt') else 'not in'} signoff's cells, "
          f"every_load {every_load}: runs {plan[0]}, on its schematic {plan[1]}")
    assert energy.flip_flop_plan(given, deck, every_load) == plan


def test_flip_flop_plan_without_netlist():
    print("a run in which nothing defines nsddl_dff fails")
    expect_error(lambda: energy.flip_flop_plan("* nsddl_dff\n", ".subckt nsddl_ph CLK\n", True),
                 "define nsddl_dff")


def test_flip_flop_figures_printed():
    print("the flip-flops print Eav, maxdev, sigma and NSD of E_k and nothing of E_k + Ein_k")
    out = io.StringIO()
    energy.print_figures(*energy.study(make_runs()), out=out)
    names = [line.split(" = ")[0] for line in out.getvalue().splitlines()]
    for design, load in (("sr_dff", "matched"), ("nsddl_dff", "matched"), ("nsddl_dff", "u15")):
        assert [name for name in names if name.startswith(f"{design}_{load}_")] == [
            f"{design}_{load}_{figure}" for figure in ("eav_fj", "maxdev_pct", "sigma_fj", "nsd_pct")]


# The deck and its case line

def test_committed_deck():
    print("benches/energy.sp is the text of write_deck()")
    assert energy.DECK.read_text(encoding="utf-8") == energy.write_deck()


@pytest.mark.parametrize("case", energy.CASES, ids=" ".join)
def test_case_of_deck(case):
    print(f"the deck set to {' '.join(case)} reads back as that case, its other lines unchanged")
    deck = energy.DECK.read_text(encoding="utf-8")
    text = energy.case_text(deck, case)
    assert energy.deck_case(text) == case
    changed = [(old, new) for old, new in zip(deck.splitlines(), text.splitlines()) if old != new]
    assert len(text.splitlines()) == len(deck.splitlines())
    assert all(old.startswith(".param design=") for old, _ in changed)


def test_deck_includes_schematic():
    print("the deck includes the schematic of nsddl_dff and runs the flip-flops for their own walk")
    deck = energy.DECK.read_text(encoding="utf-8")
    assert energy.SCHEMATIC_INCLUDE in deck.splitlines()
    assert (energy.DECK.parent / energy.SCHEMATIC_INCLUDE.split('"')[1]).resolve() == energy.SCHEMATIC
    control = deck.split(".control")[1]
    assert f"tran 10p {energy.BIT_STOP // 1000}n 0 10p" in control
    assert f"tran 10p {energy.STOP // 1000}n 0 10p" in control


def test_flip_flops_last():
    print("the flip-flops hold the last design numbers, which the deck's choice of transient needs")
    first = min(energy.BY_NAME[name].number for name in energy.FLIP_FLOPS)
    assert [design.flip_flop for design in energy.DESIGNS] == [design.number >= first for design in energy.DESIGNS]


def test_stage_drops_schematic_include(tmp_path):
    print("a deck staged outside signoff takes nsddl_dff from the netlists it is given")
    corner = ngspice.corners()[0]
    text = energy.stage([tmp_path / "cells.spice", tmp_path / "nsddl_dff.spice"], corner, tmp_path)
    assert energy.SCHEMATIC_INCLUDE not in text
    assert f'.include "{(tmp_path / "nsddl_dff.spice").resolve()}"' in text


def test_case_line_before_blank_line():
    print("setting the case keeps the blank line after the case line")
    deck = "title\n.param design=1 imbalance=0\n\n.end\n"
    assert energy.case_text(deck, ("nsddl", "u05")) == "title\n.param design=6 imbalance=0.05\n\n.end\n"


@pytest.mark.parametrize("deck, count", [
    ("title\n.param c0=10f\n.end\n", 0),
    ("title\n.param design=1 imbalance=0\n.param design=6 imbalance=0.15\n.end\n", 2),
])
def test_case_lines_not_one(deck, count):
    print(f"a deck with {count} case lines fails")
    expect_error(lambda: energy.deck_case(deck), f"{count} case lines")
    expect_error(lambda: energy.case_text(deck, CASE), f"{count} case lines")


@pytest.mark.parametrize("number, imbalance", [
    ("9", "0"), ("0", "0"), ("x", "0"), ("2.5", "0"), ("inf", "0"),
    ("6", "0.1"), ("6", "x"), ("1", "0.05"), ("2", "0.15"), ("8", "0.05"),
])
def test_unknown_case(number, imbalance):
    print(f"design {number} with the imbalance {imbalance} is no case")
    expect_error(lambda: energy.read_case(number, imbalance))


# The walk of input vectors

def test_walk_pairs():
    print("the measured cycles hold each ordered pair of vectors once")
    pairs = [(energy.VECTORS[cycle - 1], energy.VECTORS[cycle]) for cycle in energy.MEASURED]
    assert sorted(pairs) == [(u, v) for u in range(4) for v in range(4)]


def test_bit_walk_pairs():
    print("the measured cycles of the flip-flops hold each ordered pair of bits three times, in 13 bits")
    pairs = [(energy.BITS[cycle - 1], energy.BITS[cycle]) for cycle in energy.BIT_MEASURED]
    for pair in ((0, 0), (0, 1), (1, 0), (1, 1)):
        print(f"  {pair[0]}{pair[1]}: {pairs.count(pair)}")
    assert sorted(pairs) == sorted([(u, v) for u in range(2) for v in range(2)] * 3)
    assert len(energy.BIT_WALK) == 4 * 3 + 1
    assert energy.BITS[0] == energy.BIT_WALK[-2] and energy.BIT_WALK[0] == energy.BIT_WALK[-1]
    histories = {energy.BITS[cycle - 2:cycle + 1] for cycle in energy.BIT_MEASURED}
    assert len(histories) == 8


@pytest.mark.parametrize("design", energy.DESIGNS, ids=lambda design: design.name)
def test_measures(design):
    print(f"the input charge spans of {design.name} lie in their cycles, and its measures are unique")
    for name in design.inputs:
        for _, cycle, start, end in energy.charge_pieces(design.style, name):
            low, high = energy.window(cycle)
            assert cycle in energy.MEASURED
            assert low <= start < end <= high
    supply, inputs = energy.measure_names(design)
    probes = [probe.measure for probe in energy.output_probes(design)]
    names = ["vdd_v", *supply.values(), *(name for cycle in inputs.values() for name in cycle), *probes]
    assert len(set(names)) == len(names)
    declared = [line.split()[2] for line in energy.design_block(design, "if") if line.startswith(".meas")]
    assert sorted(declared) == sorted(names[1:])
    if design.flip_flop:
        assert not any(inputs.values())
        assert list(supply) == list(energy.BIT_MEASURED)


def rising_edges(pulses):
    return [rise for rise, _ in pulses]


def test_nsddl_dff_drivers():
    print("in each cycle the dnor_x1 input of the rail that is to fall rises 1 ns into evaluation, "
          "the other 1 ns into discharge, and both fall 1 ns into the next precharge")
    edges = {name: energy.high_intervals("nsddl_dff", name) for name in energy.DRIVER_INPUTS}
    for cycle, bit in enumerate(energy.BITS):
        start = cycle * energy.CYCLE
        early = start + energy.PRECHARGE + energy.LAG
        late = early + energy.EVALUATION
        assert (start + energy.CYCLE + energy.LAG if cycle < len(energy.BITS) - 1 else None) in [
            fall for rise, fall in edges["NT"] if start <= rise < start + energy.CYCLE]
        assert (early if bit == 0 else late) in rising_edges(edges["NT"])
        assert (late if bit == 0 else early) in rising_edges(edges["NF"])
    assert all(len(pulses) == len(energy.BITS) for pulses in edges.values())


def test_sr_dff_clock():
    print("sr_dff has one rising CLK edge per cycle, a quarter cycle after D moves")
    design = energy.BY_NAME["sr_dff"]
    clock = next(line for line in design.lines if line.startswith("VCLKD"))
    words = clock.split("PULSE(")[1].rstrip(")").split()
    assert words[2] == f"{energy.CAPTURE // 1000}n" and words[6] == f"{energy.CYCLE // 1000}n"
    assert energy.CAPTURE - energy.LAG == energy.CYCLE // 4
    for rise, fall in energy.high_intervals("sr_dff", "D"):
        assert rise == 0 or rise % energy.CYCLE == energy.LAG
        assert fall is None or fall % energy.CYCLE == energy.LAG


# The post script

def run_post(*options):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "icduo.measure.energy", *options], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=120)
    print(f"  exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  | {line}")
    return result


def test_post_on_empty_folder(tmp_path):
    print("the post script on an empty folder fails and names run.sp")
    result = run_post("--dir", str(tmp_path))
    assert result.returncode != 0
    assert "run.sp" in result.stderr
    assert "=" not in result.stdout


def test_post_without_folder():
    print("the post script without --dir or SIGNOFF_DIR fails")
    result = run_post()
    assert result.returncode != 0
    assert "--dir" in result.stderr


# Chart input

def test_chart_reads_report(tmp_path):
    from icduo.measure import energy_chart
    path = tmp_path / "energy.json"
    path.write_text('{"corner": "tt", "transitions": ["00-00", "00-01"], '
                    '"runs": [{"design": "sr_nand2", "load": "matched", '
                    '"supply_fj": [1.0, 2.0], "inputs_fj": [0.5, 0.0]}]}', encoding="utf-8")
    corner, transitions, runs = energy_chart.read_report(path)
    assert (corner, transitions, runs[0]["supply_fj"]) == ("tt", ["00-00", "00-01"], [1.0, 2.0])


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    '{"corner": "tt", "transitions": ["00-00"]}',
    '{"corner": "tt", "transitions": ["00-00", "00-01"], '
    '"runs": [{"design": "sr_nand2", "load": "matched", "supply_fj": [1.0], "inputs_fj": [0.5, 0.0]}]}',
])
def test_chart_refuses_bad_report(tmp_path, text):
    from icduo.measure import energy_chart
    path = tmp_path / "energy.json"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(energy_chart.ChartError):
        energy_chart.read_report(path)


def test_chart_reads_flip_flop(tmp_path):
    from icduo.measure import energy_chart
    path = tmp_path / "energy.json"
    path.write_text('{"corner": "tt", "transitions": ["00-00", "00-01", "01-01"], '
                    '"runs": [{"design": "sr_dff", "load": "matched", "transitions": ["0-0", "0-1"], '
                    '"supply_fj": [1.0, 2.0], "inputs_fj": null}]}', encoding="utf-8")
    _, _, runs = energy_chart.read_report(path)
    assert runs[0]["transitions"] == ["0-0", "0-1"] and runs[0]["inputs_fj"] is None


def test_chart_refuses_missing_report(tmp_path):
    from icduo.measure import energy_chart
    with pytest.raises(energy_chart.ChartError):
        energy_chart.read_report(tmp_path / "energy.json")
