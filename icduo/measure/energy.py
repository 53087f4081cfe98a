"""Energy per transition"""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import ngspice

DECK = ngspice.ROOT / "benches" / "energy.sp"
LOG = "run.log"
REPORT = "energy.json"
TABLE = "energy.md"

# Bench timing in ps
CYCLE = 40000
PRECHARGE = 20000
EVALUATION = 10000
CLOCK_EDGE = 100
EDGE = 1000
# Data edges start this long after the clock edge of their phase, once PRE and DIS have settled
LAG = 1000
RELEASE = 10000
STEP = 10
# The kit flip-flop takes its CLK edge a quarter cycle after its D edge
CAPTURE = LAG + CYCLE // 4
# Outputs are sampled this long before the end of each phase, ahead of the next clock edge
PROBE = 100
# A sampled output counts as on its rail within this share of VDD
RAIL = 0.1

# Output load and the imbalance d = (Ct - Cf) / Ct of each load case
C0 = 10e-15
LOADS = {"matched": 0.0, "u05": 0.05, "u15": 0.15}

# Input vectors are numbered 2A + B. The walk is a de Bruijn sequence, so cycles
# 1 to 16 of it hold each ordered pair (u, v) once. The warm-up cycle takes the
# walk's second last vector, so that its first cycle follows the same vector as
# its last one does.
WALK = (0, 0, 1, 1, 0, 2, 1, 2, 2, 0, 3, 1, 3, 2, 3, 3, 0)
WARMUP = 3
VECTORS = (WARMUP,) + WALK
MEASURED = tuple(range(2, len(VECTORS)))
STOP = len(VECTORS) * CYCLE

# Bits of the flip-flops. Cycles 1 to 12 of the walk hold each ordered pair of
# bits three times and every three-bit history at least once. The warm-up cycle
# takes the second last bit, as above.
BIT_WALK = (0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 1, 0)
BIT_WARMUP = 1
BITS = (BIT_WARMUP,) + BIT_WALK
BIT_MEASURED = tuple(range(2, len(BITS)))
BIT_STOP = len(BITS) * CYCLE

SINGLE_INPUTS = ("A", "B")
DUAL_INPUTS = ("AT", "AF", "BT", "BF")
# Sources of the two dnor_x1 that drive DT and DF, named as the NAND2 and NOR2 outputs of the NSDDL AND
DRIVER_INPUTS = ("NT", "NF")
FLIP_FLOP_STYLES = ("nsddl_dff", "sr_dff")
PHASES = ("precharge", "evaluation", "discharge")


class EnergyError(Exception):
    pass


def seconds(picoseconds):
    """A time in ps as a SPICE value"""
    if picoseconds % 1000 == 0:
        return f"{picoseconds // 1000}n"
    return f"{picoseconds}p"


# Output functions of (previous vector, vector) in evaluation

def and2(previous, vector):
    return int(vector == 3)


def nand2(previous, vector):
    return int(vector != 3)


def or2(previous, vector):
    return int(vector != 0)


def nor2(previous, vector):
    return int(vector == 0)


def held(previous, bit):
    return previous


def held_inverse(previous, bit):
    return 1 - previous


def captured(previous, bit):
    return bit


@dataclass(frozen=True)
class Design:
    name: str
    number: int
    style: str
    cells: tuple
    lines: tuple
    loads: tuple
    outputs: tuple
    ci_loads: tuple = None

    @property
    def inputs(self):
        return {"single": SINGLE_INPUTS, "nsddl_dff": DRIVER_INPUTS, "sr_dff": ("D",)}.get(self.style, DUAL_INPUTS)

    @property
    def flip_flop(self):
        return self.style in FLIP_FLOP_STYLES

    @property
    def sequence(self):
        return sequence_of(self.style)

    @property
    def measured(self):
        return BIT_MEASURED if self.flip_flop else MEASURED


def sequence_of(style):
    return BITS if style in FLIP_FLOP_STYLES else VECTORS


# Designs of Tables 2.5.1 and 2.5.2 and the two flip-flops, each on its own supply vdes
DESIGNS = (
    Design("sr_and2", 1, "single", ("sg13g2_and2_1",),
           ("XAND y a b vdes 0 sg13g2_and2_1",
            "CY y 0 {c0}"), ("matched",), (("y", and2),)),
    Design("sr_nand2", 2, "single", ("sg13g2_nand2_1",),
           ("XNAND y a b vdes 0 sg13g2_nand2_1",
            "CY y 0 {c0}"), ("matched",), (("y", nand2),)),
    Design("scwddl_and2", 3, "wddl", ("sg13g2_and2_1", "sg13g2_or2_1"),
           ("XT yt at bt vdes 0 sg13g2_and2_1",
            "XF yf af bf vdes 0 sg13g2_or2_1",
            "CYT yt 0 {c0}",
            "CYF yf 0 {c0*(1-imbalance)}"), tuple(LOADS), (("yt", and2), ("yf", nand2))),
    Design("owddl_and2", 4, "wddl", ("owddl_and2",),
           ("XDUT at af bt bf yt yf vdes 0 owddl_and2",
            "CYT yt 0 {c0}",
            "CYF yf 0 {c0*(1-imbalance)}"), tuple(LOADS), (("yt", and2), ("yf", nand2))),
    Design("wddl_or2", 5, "wddl", ("wddl_or2",),
           ("XDUT at af bt bf yt yf vdes 0 wddl_or2",
            "CYT yt 0 {c0}",
            "CYF yf 0 {c0*(1-imbalance)}"), tuple(LOADS), (("yt", or2), ("yf", nor2))),
    Design("nsddl", 6, "nsddl", ("sg13g2_nand2_1", "sg13g2_nor2_1", "dnor_x1", "nsddl_ph"),
           ("XNAND nt at bt vdes 0 sg13g2_nand2_1",
            "XNOR nf af bf vdes 0 sg13g2_nor2_1",
            "XDT nt pre dis yt vdes 0 dnor_x1",
            "XDF nf pre dis yf vdes 0 dnor_x1",
            "CYT yt 0 {c0}",
            "CYF yf 0 {c0*(1-imbalance)}",
            "XPH clk reset_b pre dis vph 0 nsddl_ph"), tuple(LOADS), (("yt", and2), ("yf", nand2))),
    Design("nsddl_dff", 7, "nsddl_dff", ("dnor_x1", "nsddl_ph", "nsddl_dff"),
           ("XDT nt pre dis dt vdrv 0 dnor_x1",
            "XDF nf pre dis df vdrv 0 dnor_x1",
            "XDUT dt df pre dis qt qf vdes 0 nsddl_dff",
            "CQT qt 0 {c0}",
            "CQF qf 0 {c0*(1-imbalance)}",
            "XPH clk reset_b pre dis vph 0 nsddl_ph"), tuple(LOADS), (("qt", held), ("qf", held_inverse)),
           ("matched",)),
    Design("sr_dff", 8, "sr_dff", ("sg13g2_dfrbpq_1",),
           ("XDUT q clkd d vdes vdes 0 sg13g2_dfrbpq_1",
            "CQ q 0 {c0}",
            f"VCLKD clkd 0 PULSE(0 {{vdd}} {seconds(CAPTURE)} {seconds(CLOCK_EDGE)} {seconds(CLOCK_EDGE)} "
            f"{seconds(CYCLE // 2 - CLOCK_EDGE)} {seconds(CYCLE)})"), ("matched",), (("q", captured),)),
)
BY_NAME = {design.name: design for design in DESIGNS}
BY_NUMBER = {design.number: design for design in DESIGNS}
# nsddl_dff is not drawn yet, so the deck includes its schematic netlist itself. signoff drops
# that copy once the cell is in its library.
FLIP_FLOP = "nsddl_dff"
SCHEMATIC = ngspice.ROOT / "build" / "netlist" / f"{FLIP_FLOP}.spice"
SCHEMATIC_INCLUDE = f'.include "../build/netlist/{FLIP_FLOP}.spice"'
CELLS = tuple(sorted({cell for design in DESIGNS for cell in design.cells} - {FLIP_FLOP}))
# signoff's own run of the deck takes the shortest case, and the post runs the rest beside it
DEFAULT = ("sr_nand2", "matched")
CASES = tuple((design.name, load) for design in DESIGNS for load in design.loads)
CI_CASES = tuple((design.name, load) for design in DESIGNS for load in (design.ci_loads or design.loads))
# Every run of the post holds these cases; nsddl_dff joins them where its netlist is given
BASE_CASES = tuple(case for case in CI_CASES if case[0] != FLIP_FLOP)
SINGLE_RAIL = ("sr_and2", "sr_nand2")
FLIP_FLOPS = tuple(design.name for design in DESIGNS if design.flip_flop)
# make energy sets this to "all" for every load case and the schematic of an undrawn nsddl_dff
CASES_VARIABLE = "ICDUO_ENERGY_CASES"
CASE_LINE = re.compile(r"^\.param design=(\S+) imbalance=(\S+)[ \t]*$", re.MULTILINE)


def bits(vector, name):
    """Logic level of one input of a design for an input vector"""
    value = (vector >> 1) & 1 if name[0] == "A" else vector & 1
    return 1 - value if name.endswith("F") else value


def bit_level(bit, name):
    """Logic level of one flip-flop input for a bit, NT high in evaluation where DT is to fall"""
    return 1 - bit if name == "NT" else bit


def stop_of(style):
    return len(sequence_of(style)) * CYCLE


def high_intervals(style, name):
    """(rise, fall) start times of each pulse of one input, fall None if it stays high"""
    pulses = []
    for cycle, vector in enumerate(sequence_of(style)):
        start = cycle * CYCLE
        level = bit_level(vector, name) if style in FLIP_FLOP_STYLES else bits(vector, name)
        if style in ("single", "sr_dff"):
            rise, fall = start + LAG, start + CYCLE + LAG
            if not level:
                continue
            if cycle == 0:
                rise = 0
            if pulses and pulses[-1][1] == rise:
                pulses[-1] = (pulses[-1][0], fall)
            else:
                pulses.append((rise, fall))
        elif style == "wddl":
            if level:
                pulses.append((start + PRECHARGE + LAG, start + CYCLE + LAG))
        elif style == "nsddl":
            evaluation = start + PRECHARGE + LAG
            pulses.append((start + LAG, evaluation + EVALUATION if level else evaluation))
        elif style == "nsddl_dff":
            evaluation = start + PRECHARGE + LAG
            pulses.append((evaluation if level else evaluation + EVALUATION, start + CYCLE + LAG))
        else:
            raise EnergyError(f"no input schedule for the style {style}")

    # Pulses past the end stay high
    stop = stop_of(style)
    return [(rise, fall if fall < stop else None) for rise, fall in pulses]


def pwl(pulses):
    """PWL points of a 0 to vdd source with EDGE-long ramps"""
    points = [(0, "0")]
    for rise, fall in pulses:
        if rise == 0:
            points = [(0, "{vdd}")]
        else:
            points += [(rise, "0"), (rise + EDGE, "{vdd}")]
        if fall is not None:
            points += [(fall, "{vdd}"), (fall + EDGE, "0")]
    return " ".join(f"{seconds(time)} {value}" for time, value in points)


def window(cycle):
    return cycle * CYCLE, (cycle + 1) * CYCLE


def phase_end(cycle, phase):
    start = cycle * CYCLE
    return {"precharge": start + PRECHARGE, "evaluation": start + PRECHARGE + EVALUATION,
            "discharge": start + CYCLE}[phase]


def charge_pieces(style, name):
    """(measure, cycle, from, to) of each span of a measured cycle while an input is pulled up

    An input draws from its driver's supply from the start of its rise to the
    start of its fall, as a CMOS driver's pull-up would conduct.
    """
    if style in FLIP_FLOP_STYLES:
        return []
    pieces = []
    for rise, fall in high_intervals(style, name):
        fall = STOP if fall is None else fall
        for cycle in MEASURED:
            start, end = window(cycle)
            low, high = max(start, rise), min(end, fall)
            if high > low:
                pieces.append((cycle, low, high))

    # Name the spans of a cycle in time order
    named = []
    for cycle, low, high in sorted(pieces):
        part = sum(1 for entry in named if entry[1] == cycle)
        named.append((f"q_{name.lower()}_c{cycle:02d}_{part}", cycle, low, high))
    return named


def measure_names(design):
    """Names of the supply and input measures of a design, by cycle; a flip-flop has no input measures"""
    supply = {cycle: f"e_c{cycle:02d}" for cycle in design.measured}
    inputs = {cycle: [] for cycle in design.measured}
    for name in design.inputs:
        for measure, cycle, _, _ in charge_pieces(design.style, name):
            inputs[cycle].append(measure)
    return supply, inputs


def expected_level(design, logic, cycle, phase):
    """Level of an output at the end of a phase of a cycle"""
    sequence = design.sequence
    value = logic(sequence[cycle - 1], sequence[cycle])
    if design.style == "wddl" and phase == "precharge":
        return 0
    if design.style in ("nsddl", "nsddl_dff") and phase != "evaluation":
        return int(phase == "precharge")
    return value


@dataclass(frozen=True)
class Probe:
    measure: str
    node: str
    cycle: int
    phase: str
    time: int
    level: int


def output_probes(design):
    """Samples of every output at the end of each phase of every cycle after the warm-up"""
    probes = []
    for node, logic in design.outputs:
        for cycle in range(1, len(design.sequence)):
            for phase in PHASES:
                probes.append(Probe(f"v_{node}_c{cycle:02d}_{phase[0]}", node, cycle, phase,
                                    phase_end(cycle, phase) - PROBE,
                                    expected_level(design, logic, cycle, phase)))
    return probes


def design_block(design, keyword):
    lines = [f"* {design.name}", f".{keyword} (design == {design.number})"]
    lines += list(design.lines)

    # Data inputs
    for name in design.inputs:
        lines.append(f"V{name} {name.lower()} 0 PWL({pwl(high_intervals(design.style, name))})")

    # Supply and input charge in each measured cycle
    supply, _ = measure_names(design)
    currents = [] if design.flip_flop else [f"i(v{name.lower()})" for name in design.inputs]
    outputs = [f"v({node})" for node, _ in design.outputs]
    lines.append(f".save {' '.join(['i(vdes)', 'v(vdes)', *currents, *outputs])}")
    for cycle in design.measured:
        start, end = window(cycle)
        lines.append(f".meas tran {supply[cycle]} integ i(vdes) from={seconds(start)} to={seconds(end)}")
    for name in design.inputs:
        for measure, _, start, end in charge_pieces(design.style, name):
            lines.append(f".meas tran {measure} integ i(v{name.lower()}) "
                         f"from={seconds(start)} to={seconds(end)}")

    # Outputs at the end of each phase
    for probe in output_probes(design):
        lines.append(f".meas tran {probe.measure} find v({probe.node}) at={seconds(probe.time)}")
    return lines


def write_deck(step=STEP, case=DEFAULT):
    """Text of benches/energy.sp"""
    design, load = case
    walk = " ".join(str(vector) for vector in WALK)
    bit_walk = " ".join(str(bit) for bit in BIT_WALK)
    numbers = ", ".join(f"{entry.number} {entry.name}" for entry in DESIGNS)
    # The flip-flops are the last designs, so one comparison picks their shorter transient
    first_flip_flop = min(BY_NAME[name].number for name in FLIP_FLOPS)
    lines = [
        "energy per transition of the single-rail, WDDL and NSDDL designs and flip-flops",
        "* Generated by python3 -m icduo.measure.energy --write-deck, do not edit",
        f"* Walk of input vectors 2A + B after a warm-up cycle of {WARMUP}: {walk}",
        f"* Walk of flip-flop bits after a warm-up cycle of {BIT_WARMUP}: {bit_walk}",
        "* Cycle c runs from 40c ns for 40 ns: precharge 20 ns, evaluation and discharge 10 ns each.",
        f"* Cycles 2 to {MEASURED[-1]} of the gates and 2 to {BIT_MEASURED[-1]} of the flip-flops are measured,",
        "* cycle c holding the transition from the vector or bit of cycle c - 1 to its own.",
        "",
        f"* Case: design {numbers}",
        f".param design={BY_NAME[design].number} imbalance={LOADS[load]:g}",
        f".param c0={C0 * 1e15:g}f",
        ".csparam design={design}",
        ".csparam imbalance={imbalance}",
        "",
        f"* {FLIP_FLOP} is not drawn yet. signoff drops this copy of its schematic once the cell is in its library.",
        SCHEMATIC_INCLUDE,
        "",
        "* Supplies of the design, the phase generator and the flip-flop's data drivers",
        "VDES vdes 0 {vdd}",
        "VPH vph 0 {vdd}",
        "VDRV vdrv 0 {vdd}",
        "",
        "* Bench clock of 20 ns and a reset released at a falling edge",
        f"VCLK clk 0 PULSE(0 {{vdd}} 0 {seconds(CLOCK_EDGE)} {seconds(CLOCK_EDGE)} "
        f"{seconds(CYCLE // 4 - CLOCK_EDGE)} {seconds(CYCLE // 2)})",
        f"VRESET reset_b 0 PWL(0 0 {seconds(RELEASE - CLOCK_EDGE // 2)} 0 "
        f"{seconds(RELEASE + CLOCK_EDGE // 2)} {{vdd}})",
        "",
    ]
    for index, design_entry in enumerate(DESIGNS):
        lines += design_block(design_entry, "if" if index == 0 else "elseif")
        lines.append("")
    lines += [
        ".endif",
        "",
        ".meas tran vdd_v find v(vdes) at=1n",
        "",
        ".control",
        "set num_threads=1",
        f"if design >= {first_flip_flop}",
        f"tran {seconds(step)} {seconds(BIT_STOP)} 0 {seconds(step)}",
        "else",
        f"tran {seconds(step)} {seconds(STOP)} 0 {seconds(step)}",
        "end",
        'echo "design = $&design"',
        'echo "imbalance = $&imbalance"',
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def case_text(deck_text, case):
    """A deck's text with its case line set to another design and load"""
    design, load = case
    line = f".param design={BY_NAME[design].number} imbalance={LOADS[load]:g}"
    text, count = CASE_LINE.subn(line, deck_text)
    if count != 1:
        raise EnergyError(f"the deck holds {count} case lines, not one")
    return text


def deck_case(deck_text):
    """The (design, load) of a deck's case line"""
    found = CASE_LINE.findall(deck_text)
    if len(found) != 1:
        raise EnergyError(f"the deck holds {len(found)} case lines, not one")
    return read_case(*found[0])


def read_case(number, imbalance):
    try:
        if not float(number).is_integer():
            raise ValueError(number)
        design = BY_NUMBER[int(float(number))]
        load = {value: name for name, value in LOADS.items()}[float(imbalance)]
    except (KeyError, ValueError, OverflowError):
        raise EnergyError(f"no design {number} with the imbalance {imbalance}") from None
    if load not in design.loads:
        raise EnergyError(f"{design.name} has no load case {load}")
    return design.name, load


# Reading a run

@dataclass(frozen=True)
class Run:
    design: str
    load: str
    vdd: float
    supply: tuple
    inputs: tuple
    schematic: bool = False

    @property
    def total(self):
        if self.inputs is None:
            return None
        return tuple(own + drawn for own, drawn in zip(self.supply, self.inputs))


def read_log(log, case):
    """Energies in fJ of each measured cycle from the log of one case, after its output check"""
    design_name, load = case
    design = BY_NAME[design_name]
    errors = ngspice.log_errors(log)
    if errors:
        raise EnergyError(f"{design_name} {load}: ngspice reported {errors[0]!r}")

    # Check that the log is the case's
    try:
        printed = read_figures(log, ["design", "imbalance"])
    except EnergyError as error:
        raise EnergyError(f"{design_name} {load}: {error}") from None
    if read_case(printed["design"], printed["imbalance"]) != case:
        raise EnergyError(f"the log of {design_name} {load} is of design {printed['design']:g} "
                          f"with the imbalance {printed['imbalance']:g}")

    # Collect every measure of the design
    supply, inputs = measure_names(design)
    probes = output_probes(design)
    names = (["vdd_v"] + list(supply.values()) + [name for cycle in design.measured for name in inputs[cycle]]
             + [probe.measure for probe in probes])
    try:
        values = read_figures(log, names)
    except EnergyError as error:
        raise EnergyError(f"{design_name} {load}: {error}") from None
    vdd = values["vdd_v"]
    if not 0 < vdd < 5:
        raise EnergyError(f"{design_name} {load}: the supply reads {vdd} V")
    check_outputs(design, load, vdd, {probe.measure: values[probe.measure] for probe in probes})

    # A supply delivers a negative current, and VDD times its charge is the energy
    own = tuple(-vdd * values[supply[cycle]] * 1e15 for cycle in design.measured)
    if design.flip_flop:
        return Run(design_name, load, vdd, own, None)
    drawn = tuple(-vdd * sum(values[name] for name in inputs[cycle]) * 1e15 for cycle in design.measured)
    return Run(design_name, load, vdd, own, drawn)


def check_outputs(design, load, vdd, samples):
    """Fail a run in which an output is off the rail of its function at the end of a phase"""
    wrong = []
    probes = output_probes(design)
    for probe in probes:
        volts = samples[probe.measure]
        target = vdd * probe.level
        if abs(volts - target) > RAIL * vdd:
            wrong.append(f"{probe.node} at the end of {probe.phase} of cycle {probe.cycle} "
                         f"reads {volts:.3f} V, not {probe.level}")
    if wrong:
        raise EnergyError(f"{design.name} {load}: {len(wrong)} of {len(probes)} output samples are off their rail, "
                          f"so the design does not work and its energies are not taken: {'; '.join(wrong[:3])}")


def read_figures(log, names):
    """Named figures of a log, where a measure prints its window after the value

    ngspice -b prints the measures again after the control block, so a figure
    printed again with the same text is read once.
    """
    pairs = []
    for line in log.splitlines():
        match = ngspice.FIGURE_LINE.fullmatch(line)
        if match:
            words = match.group(2).split()
            pair = (match.group(1), words[0] if words else "")
            if pair not in pairs:
                pairs.append(pair)
    return ngspice.read_values(pairs, names, EnergyError)


@dataclass(frozen=True)
class Figures:
    eav: float
    maxdev_pct: float
    sigma: float
    nsd_pct: float


def figures(energies, count=len(MEASURED)):
    """Eav, maximum relative deviation, population sigma and NSD of the energies of a design"""
    energies = list(energies)
    if len(energies) != count:
        raise EnergyError(f"{len(energies)} energies, not {count}")
    if not all(math.isfinite(energy) for energy in energies):
        raise EnergyError("an energy is not finite")
    eav = sum(energies) / len(energies)
    if eav <= 0:
        raise EnergyError(f"the mean energy is {eav} fJ, not positive")
    maxdev = max(abs(energy - eav) for energy in energies) / eav
    sigma = math.sqrt(sum((energy - eav) ** 2 for energy in energies) / len(energies))
    return Figures(eav, 100 * maxdev, sigma, 100 * sigma / eav)


def study(runs, required=BASE_CASES):
    """Figures of every case, for E_k and for E_k + Ein_k of the gates, and the specification's ratios"""
    runs = {(run.design, run.load): run for run in runs}
    missing = [f"{design} {load}" for design, load in required if (design, load) not in runs]
    if missing:
        raise EnergyError(f"no run of {', '.join(missing)}")
    table = {}
    for case in CASES:
        if case not in runs:
            continue
        design = BY_NAME[case[0]]
        table[case] = {"own": figures(runs[case].supply, len(design.measured))}
        if not design.flip_flop:
            table[case]["inputs"] = figures(runs[case].total, len(design.measured))

    # Ratios of the single-rail NSD over the NSDDL design's
    ratios = {}
    single = min(table[(name, "matched")]["inputs"].nsd_pct for name in SINGLE_RAIL)
    for load in LOADS:
        ratios[f"nsddl_ratio_{load}"] = single / nsd_or_error(table, ("nsddl", load), "inputs")
    ratios["nsddl_nsd_matched_pct"] = table[("nsddl", "matched")]["own"].nsd_pct
    ratios["owddl_and2_nsd_matched_pct"] = table[("owddl_and2", "matched")]["own"].nsd_pct
    ratios["owddl_gain_matched"] = (table[("scwddl_and2", "matched")]["own"].nsd_pct
                                    / nsd_or_error(table, ("owddl_and2", "matched"), "own"))

    # The kit flip-flop over nsddl_dff, named apart when nsddl_dff ran on its schematic,
    # so that no schematic figure can meet the locked row
    case = (FLIP_FLOP, "matched")
    if case in table:
        name = ratio_name(runs[case].schematic)
        ratios[name] = table[("sr_dff", "matched")]["own"].nsd_pct / nsd_or_error(table, case, "own")
    return table, ratios


def ratio_name(schematic):
    return "nsddl_dff_ratio_schematic" if schematic else "nsddl_dff_ratio"


def nsd_or_error(table, case, kind):
    nsd = table[case][kind].nsd_pct
    if nsd <= 0:
        raise EnergyError(f"{' '.join(case)} has an NSD of {nsd} %, so no ratio can be formed")
    return nsd


def lowest_single_rail(table):
    """Name of the single-rail design with the lower NSD of E_k + Ein_k"""
    return min(SINGLE_RAIL, key=lambda name: table[(name, "matched")]["inputs"].nsd_pct)


def print_figures(table, ratios, out=sys.stdout):
    for (design, load), kinds in table.items():
        for kind, suffix in (("own", ""), ("inputs", "_inputs")):
            if kind not in kinds:
                continue
            entry = kinds[kind]
            prefix = f"{design}_{load}"
            print(f"{prefix}_eav{suffix}_fj = {entry.eav:.4f}", file=out)
            print(f"{prefix}_maxdev{suffix}_pct = {entry.maxdev_pct:.3f}", file=out)
            print(f"{prefix}_sigma{suffix}_fj = {entry.sigma:.4f}", file=out)
            print(f"{prefix}_nsd{suffix}_pct = {entry.nsd_pct:.4f}", file=out)
    for name, value in ratios.items():
        print(f"{name} = {value:.4f}", file=out)


FIGURE_ROWS = (("Eav (fJ)", "eav", ".2f"), ("maxdev (%)", "maxdev_pct", ".2f"),
               ("sigma (fJ)", "sigma", ".3f"), ("NSD (%)", "nsd_pct", ".3f"))


def figure_table(table, cases, kind, loads=False):
    names = [f"{design} {load}" if loads else design for design, load in cases]
    lines = ["| Figure | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(cases)]
    for label, field, form in FIGURE_ROWS:
        values = [format(getattr(table[case][kind], field), form) for case in cases]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return lines + [""]


def transition_table(table, runs, names):
    lines = ["| Transition | " + " | ".join(f"{run.design} {run.load}" for run in runs) + " |",
             "|---|" + "---|" * len(runs)]
    for index, name in enumerate(names):
        cells = []
        for run in runs:
            eav = table[(run.design, run.load)]["own"].eav
            cells.append(f"{run.supply[index]:.2f} ({100 * (run.supply[index] - eav) / eav:+.1f})")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def netlist_note(runs):
    """Where the netlist of nsddl_dff came from, if it ran"""
    for run in runs:
        if run.design == FLIP_FLOP:
            if run.schematic:
                return (f"{FLIP_FLOP} is not drawn yet and ran on its schematic netlist "
                        f"(build/netlist/{FLIP_FLOP}.spice), the other cells on their extracted netlists.")
            return f"{FLIP_FLOP} ran on the netlist that signoff gave the bench, as every other cell did."
    return f"{FLIP_FLOP} is not drawn yet and was not run; `make energy` runs its schematic netlist."


def markdown(table, ratios, runs, corner):
    """Tables of a corner in the layout of Tables 2.5.2 and 2.5.1 of the report"""
    walk = ", ".join(f"{vector >> 1}{vector & 1}" for vector in WALK)
    lines = [f"### Corner {corner}", "",
             f"Walk of (A, B) after a warm-up cycle of {WARMUP >> 1}{WARMUP & 1}: {walk}", ""]
    gates = [case for case in table if not BY_NAME[case[0]].flip_flop]
    flip_flops = [case for case in table if BY_NAME[case[0]].flip_flop]

    # Figures by design, one table per load case and energy
    for kind, title in (("own", "E_k"), ("inputs", "E_k + Ein_k")):
        for load in LOADS:
            cases = [case for case in gates if case[1] == load or (case[0] in SINGLE_RAIL and load == "matched")]
            lines += [f"{title}, {load} load, {corner}:", ""] + figure_table(table, cases, kind)

    # Flip-flops, E_k only
    bit_walk = ", ".join(str(bit) for bit in BIT_WALK)
    lines += [f"Flip-flops, walk of bits after a warm-up cycle of {BIT_WARMUP}: {bit_walk}. {netlist_note(runs)}", "",
              f"E_k of the flip-flops, {corner}:", ""]
    lines += figure_table(table, flip_flops, "own", loads=True)

    lines += [f"Figures of the specification at {corner}:", "", "| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.3f} |" for name, value in ratios.items()]

    # E_k and its deviation from Eav for every transition
    lines += ["", f"E_k of every transition at {corner}, in fJ and in % from Eav:", ""]
    lines += transition_table(table, [run for run in runs if not BY_NAME[run.design].flip_flop],
                              transition_names())
    lines += ["", f"E_k of every transition of bits at {corner}, in fJ and in % from Eav:", ""]
    lines += transition_table(table, [run for run in runs if BY_NAME[run.design].flip_flop],
                              transition_names(BY_NAME["sr_dff"]))
    return "\n".join(lines) + "\n"


def transition_names(design=None):
    if design is not None and design.flip_flop:
        return [f"{BITS[cycle - 1]}-{BITS[cycle]}" for cycle in BIT_MEASURED]
    return [f"{VECTORS[cycle - 1] >> 1}{VECTORS[cycle - 1] & 1}-{VECTORS[cycle] >> 1}{VECTORS[cycle] & 1}"
            for cycle in MEASURED]


def report(runs, corner):
    """Plain data of the runs and figures, for the charts"""
    table, ratios = study(runs)
    return {
        "corner": corner,
        "transitions": transition_names(),
        "runs": [{"design": run.design, "load": run.load, "vdd": run.vdd, "schematic": run.schematic,
                  "transitions": transition_names(BY_NAME[run.design]),
                  "supply_fj": list(run.supply), "inputs_fj": None if run.inputs is None else list(run.inputs)}
                 for run in runs],
        "figures": {f"{design} {load}": {kind: vars(entry) for kind, entry in kinds.items()}
                    for (design, load), kinds in table.items()},
        "ratios": ratios,
    }


# Running the cases

def absolute_includes(text, folder):
    """Deck text with relative .include and .lib paths resolved against a folder"""
    def resolve(match):
        keyword, path, rest = match.group(1), match.group(2), match.group(3)
        quoted = path.strip('"')
        if not os.path.isabs(quoted):
            quoted = str((Path(folder) / quoted).resolve())
        return f'{keyword} "{quoted}"{rest}'
    return re.sub(r'^(\.include|\.lib)\s+("[^"]+"|\S+)(.*)$', resolve, text,
                  flags=re.MULTILINE | re.IGNORECASE)


def run_case(deck_text, case, folder, schematic=False):
    """Run one case of a staged deck in a folder of its own and read its log"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(case_text(deck_text, case), encoding="utf-8")
    print(f"energy: {case[0]} {case[1]} in {folder}", file=sys.stderr, flush=True)
    log = ngspice.run(deck, folder, EnergyError)
    seconds_taken = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    print(f"energy: {case[0]} {case[1]} done, {seconds_taken.group(1) if seconds_taken else 'unknown'} s "
          "of ngspice analysis", file=sys.stderr, flush=True)
    run = read_log(log, case)
    return replace(run, schematic=schematic and case[0] == FLIP_FLOP)


def run_cases(deck_text, cases, folder, jobs, schematic=False):
    """Run cases in parallel, one ngspice process with one thread each"""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_case, deck_text, case, Path(folder) / f"{case[0]}_{case[1]}", schematic)
                   for case in longest_first(cases)]
        runs = {(run.design, run.load): run for run in (future.result() for future in futures)}
    return [runs[case] for case in cases]


def longest_first(cases):
    """Cases with the phase generator first, the flip-flops ahead of the gates"""
    return sorted(cases, key=lambda case: (case[0] not in FLIP_FLOPS, case[0] != "nsddl"))


def planned(every_load, flip_flop):
    """Cases of one corner: CI's, or every load case, with nsddl_dff where it is to run"""
    cases = CASES if every_load else CI_CASES
    return tuple(case for case in cases if flip_flop or case[0] != FLIP_FLOP)


def defines(text, cell):
    return re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def flip_flop_plan(given, deck_text, every_load):
    """(whether nsddl_dff runs, whether on its schematic) from signoff's cells and the staged deck"""
    drawn = defines(given, FLIP_FLOP)
    if not drawn and not defines(deck_text, FLIP_FLOP):
        raise EnergyError(f"neither signoff's cells nor the deck define {FLIP_FLOP}")
    if drawn:
        print(f"energy: {FLIP_FLOP} runs on the netlist that signoff gave", file=sys.stderr)
    elif every_load:
        print(f"energy: {FLIP_FLOP} is not drawn, so it runs on its schematic netlist", file=sys.stderr)
    else:
        print(f"energy: {FLIP_FLOP} is not drawn, so it is left out until it is; "
              "make energy runs its schematic netlist", file=sys.stderr)
    return drawn or every_load, not drawn


def post(folder, jobs, every_load=False):
    """After signoff's run of the deck, run the other cases beside it and read them all

    signoff gives the bench nsddl_dff once the cell is in its library, and CI then
    runs it. Until then the run.sp holds only the deck's copy of its schematic,
    which CI leaves out and every_load (make energy) runs.
    """
    folder = Path(folder)
    try:
        deck_text = (folder / "run.sp").read_text(encoding="utf-8")
        log = (folder / LOG).read_text(encoding="utf-8", errors="replace")
        given = (folder / "cells.spice").read_text(encoding="utf-8")
    except OSError as error:
        raise EnergyError(f"the run cannot be read: {error}") from None
    first = deck_case(deck_text)
    deck_text = absolute_includes(deck_text, folder)

    # Find the netlist of nsddl_dff
    wanted, schematic = flip_flop_plan(given, deck_text, every_load)
    cases = planned(every_load, wanted)
    if first not in cases:
        raise EnergyError(f"the deck's own case {' '.join(first)} is not one of this run")

    # Run the other cases beside signoff's
    runs = {first: read_log(log, first)}
    others = [case for case in cases if case != first]
    for run in run_cases(deck_text, others, folder / "cases", jobs, schematic):
        runs[(run.design, run.load)] = run
    return [runs[case] for case in cases]


def stage(netlists, corner, folder, step=STEP):
    """Deck text with a corner's models and the given netlists, for a run outside signoff"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_file = folder / "corner.spice"
    corner_file.write_text(ngspice.header(corner), encoding="utf-8")
    lines = [line for line in write_deck(step).splitlines() if line != SCHEMATIC_INCLUDE]
    includes = [f'.include "{Path(path).resolve()}"' for path in [corner_file, *netlists]]
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n"


def simulate(cases, extracted, corner, folder, step=STEP, jobs=None, flip_flop=None):
    """Runs of some cases at one corner outside signoff, on the netlists in a folder

    ngspice resolves the instances of every design, chosen or not, so the
    folder must hold every cell of the deck. nsddl_dff comes from the folder
    once it is extracted there, else from flip_flop or its schematic netlist,
    and it is included last, so that the extracted cells come first.
    """
    netlists = [Path(extracted) / f"{cell}.spice" for cell in CELLS]
    drawn = Path(extracted) / f"{FLIP_FLOP}.spice"
    netlists.append(drawn if drawn.is_file() else Path(flip_flop or SCHEMATIC))
    for netlist in netlists:
        if not netlist.is_file():
            raise EnergyError(f"the netlist {netlist} does not exist")
    deck_text = stage(netlists, corner, folder, step)
    return run_cases(deck_text, cases, folder, jobs or default_jobs(), schematic=not drawn.is_file())


def default_jobs():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.energy",
        description="Energy figures of benches/energy.sp. Run by signoff after its run of the deck, "
                    "it runs the other design and load cases beside it and prints the figures.")
    parser.add_argument("--dir", help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=default_jobs(), help="ngspice processes at once")
    parser.add_argument("--write-deck", metavar="PATH", help="write the deck and stop")
    parser.add_argument("--every-load", action="store_true",
                        help=f"run the flip-flops at every load case and an undrawn {FLIP_FLOP} on its schematic "
                             f"netlist, as {CASES_VARIABLE}=all does")
    options = parser.parse_args(argv)

    if options.write_deck:
        Path(options.write_deck).write_text(write_deck(), encoding="utf-8")
        print(f"energy: wrote {options.write_deck}", file=sys.stderr)
        return 0

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        if not folder:
            raise EnergyError("give --dir or run under signoff")
        every_load = options.every_load or os.environ.get(CASES_VARIABLE, "ci") == "all"
        runs = post(folder, options.jobs, every_load)
        table, ratios = study(runs)
        Path(folder, REPORT).write_text(json.dumps(report(runs, corner), indent=1) + "\n", encoding="utf-8")
        Path(folder, TABLE).write_text(markdown(table, ratios, runs, corner), encoding="utf-8")
    except (EnergyError, ngspice.NgspiceError) as error:
        print(f"energy failed: {error}", file=sys.stderr)
        return 1
    print_figures(table, ratios)
    return 0


if __name__ == "__main__":
    sys.exit(main())
