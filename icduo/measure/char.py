"""Liberty characterisation"""

import argparse
import itertools
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, ngspice, precharge_timing, reset_timing

ROOT = ngspice.ROOT
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
OUT = ROOT / "build" / "lib"
RUNS = OUT / "runs"

# Set-up edges take the quick slew, and every edge is a straight ramp whose 20% to 80% time is its slew
QUICK = 50e-12
RAMP_PER_SLEW = 1 / 0.6
FIRST_EDGE = 1e-9

# Energy windows open this long before an edge starts
LEAD = 20e-12

# A measured output must end within this share of VDD of its rail
SETTLED = 0.1

# Keep the time step at 10 ps or less, because meas integ sums the currents on straight lines
# between time points. At 100 ps the input charge of a 20 ps edge came out 15% high and some
# energies 9% off, while the delays did not move.
TRAN_OPTIONS = "method=gear chgtol=1e-16 trtol=0.15"
MAX_STEP = 10e-12

# Midpoints may lie off the straight line between their neighbours by this share
STRAIGHT = 0.05

# Recovery and removal are searched on this grid of release offsets from the CLK rise
RESET_STEP = 5e-12
RESET_SPAN = 60
RESET_STEPS = 7

# The energy cross-check of nsddl_ph runs at this clock and must agree to this share
CROSS_PERIOD = 4e-9
CROSS_SLEW = 0.08e-9
CROSS_LOAD = 30e-15
CROSS_LIMIT = 0.05


class CharError(Exception):
    pass


# Cell description

@dataclass(frozen=True)
class Arc:
    """A timing group of Liberty, or the own energy of a clock pin where kind is hidden"""
    key: str
    pin: str
    related: str
    kind: str
    sense: str = ""
    when: str = ""


@dataclass(frozen=True)
class Take:
    """One output edge of an arc measured at a step, with the share of the step's energy it keeps"""
    arc: str
    edge: str
    share: float = 1.0


@dataclass(frozen=True)
class Step:
    moves: tuple
    takes: tuple = ()
    less: tuple = ()


@dataclass(frozen=True)
class Trial:
    """A run through one side state: levels at the start, then steps one settle apart"""
    state: str
    start: tuple
    steps: tuple


@dataclass(frozen=True)
class Sweep:
    related: str
    trials: tuple


@dataclass(frozen=True)
class Rest:
    """A static state for leakage, with the inner nets that the operating point needs"""
    when: str
    levels: tuple
    nodeset: tuple = ()


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: tuple
    clocks: tuple
    arcs: tuple
    sweeps: tuple
    rests: tuple
    slews: tuple
    loads: tuple
    settle: float
    ff: tuple = ()

    def arc(self, key):
        for arc in self.arcs:
            if arc.key == key:
                return arc
        raise CharError(f"{self.name} has no arc {key}")

    def slews_of(self, pin):
        return dict(self.slews)[pin]


def levels(text):
    """Pin levels from words such as "PRE=1 IN=0" """
    found = []
    for word in text.split():
        pin, _, level = word.partition("=")
        if level not in ("0", "1"):
            raise CharError(f"{word!r} is not PIN=0 or PIN=1")
        found.append((pin, int(level)))
    return tuple(found)


def step(moves, *takes, less=()):
    return Step(levels(moves), tuple(Take(*take) for take in takes), tuple(less))


def trial(state, start, *steps):
    return Trial(state, levels(start), steps)


# Index points, each table's neighbours on a straight line to within STRAIGHT (make lib-midpoints)
# The WDDL and dnor_x1 delays bend at slews near their own delay, and a light dnor_x1 bends in
# load as well, so those axes have more points than the 3 of the nsddl_ph tables.
GATE_SLEWS = (0.02e-9, 0.06e-9, 0.15e-9, 0.4e-9)
GATE_LOADS = (2e-15, 10e-15, 40e-15)
DNOR_SLEWS = (0.02e-9, 0.05e-9, 0.12e-9, 0.25e-9, 0.4e-9)
DNOR_LOADS = (2e-15, 6e-15, 15e-15, 40e-15)
PHASE_SLEWS = (0.02e-9, 0.15e-9, 0.4e-9)
PHASE_LOADS = (10e-15, 50e-15, 150e-15)

DNOR_START = "IN=0 PRE=0 DIS=0"
DNOR_X1 = Cell(
    name="dnor_x1",
    ports=("IN", "PRE", "DIS", "OUT", "VDD", "VSS"),
    inputs=("IN", "PRE", "DIS"),
    outputs=("OUT",),
    functions=(("OUT", "!(PRE&(IN|DIS))"),),
    clocks=("PRE", "DIS"),
    arcs=(
        Arc("PRE-OUT~falling", "OUT", "PRE", "falling_edge"),
        Arc("PRE-OUT~rising@IN", "OUT", "PRE", "rising_edge", when="IN"),
        Arc("DIS-OUT", "OUT", "DIS", "rising_edge"),
        Arc("IN-OUT", "OUT", "IN", "combinational", "negative_unate"),
    ),
    sweeps=(
        Sweep("PRE", (
            trial("IN=1 DIS=0", DNOR_START, step("IN=1"),
                  step("PRE=1", ("PRE-OUT~rising@IN", "fall")), step("PRE=0", ("PRE-OUT~falling", "rise"))),
            trial("IN=1 DIS=1", DNOR_START, step("IN=1"), step("DIS=1"),
                  step("PRE=1", ("PRE-OUT~rising@IN", "fall")), step("PRE=0", ("PRE-OUT~falling", "rise"))),
            trial("IN=0 DIS=1", DNOR_START, step("DIS=1"), step("PRE=1"),
                  step("PRE=0", ("PRE-OUT~falling", "rise"))),
        )),
        Sweep("DIS", (
            trial("PRE=1 IN=0", DNOR_START, step("PRE=1"), step("DIS=1", ("DIS-OUT", "fall"))),
        )),
        Sweep("IN", (
            trial("PRE=1 DIS=0", DNOR_START, step("PRE=1"), step("IN=1", ("IN-OUT", "fall"))),
        )),
    ),
    # PRE high with IN and DIS low holds OUT by charge alone, which has no operating point
    rests=tuple(Rest(when, levels(state)) for when, state in (
        ("!PRE&!IN&!DIS", "IN=0 PRE=0 DIS=0 OUT=1"),
        ("!PRE&IN&!DIS", "IN=1 PRE=0 DIS=0 OUT=1"),
        ("!PRE&!IN&DIS", "IN=0 PRE=0 DIS=1 OUT=1"),
        ("!PRE&IN&DIS", "IN=1 PRE=0 DIS=1 OUT=1"),
        ("PRE&IN&!DIS", "IN=1 PRE=1 DIS=0 OUT=0"),
        ("PRE&!IN&DIS", "IN=0 PRE=1 DIS=1 OUT=0"),
        ("PRE&IN&DIS", "IN=1 PRE=1 DIS=1 OUT=0"),
    )),
    slews=(("PRE", DNOR_SLEWS), ("DIS", DNOR_SLEWS), ("IN", DNOR_SLEWS)),
    loads=DNOR_LOADS,
    settle=3e-9,
)


def wddl_rests(pins, true, false):
    """Every vector of two dual-rail inputs with no pair at (1, 1), as Liberty conditions"""
    found = []
    pairs = ((0, 0), (1, 0), (0, 1))
    for (at, af), (bt, bf) in itertools.product(pairs, pairs):
        values = dict(zip(pins, (at, af, bt, bf)))
        when = "&".join(pin if level else f"!{pin}" for pin, level in values.items())
        outputs = (("YT", int(true(at, bt))), ("YF", int(false(af, bf))))
        found.append(Rest(when, tuple(values.items()) + outputs))
    return tuple(found)


def wddl_sweep(related, arc, sides):
    """Both edges of one input rail, once for each side state that the arc's condition allows"""
    trials = []
    for side in sides:
        setup = [step(move) for move in side.split()]
        trials.append(trial(side or "spacer", "AT=0 AF=0 BT=0 BF=0", *setup,
                            step(f"{related}=1", (arc, "rise")), step(f"{related}=0", (arc, "fall"))))
    return Sweep(related, tuple(trials))


WDDL_PINS = ("AT", "AF", "BT", "BF")
WDDL_PORTS = ("AT", "AF", "BT", "BF", "YT", "YF", "VDD", "VSS")

OWDDL_AND2 = Cell(
    name="owddl_and2",
    ports=WDDL_PORTS,
    inputs=WDDL_PINS,
    outputs=("YT", "YF"),
    functions=(("YT", "AT&BT"), ("YF", "AF|BF")),
    clocks=(),
    arcs=(
        Arc("AT-YT@BT", "YT", "AT", "combinational", "positive_unate", "BT"),
        Arc("BT-YT@AT", "YT", "BT", "combinational", "positive_unate", "AT"),
        Arc("AF-YF@!BF", "YF", "AF", "combinational", "positive_unate", "!BF"),
        Arc("BF-YF@!AF", "YF", "BF", "combinational", "positive_unate", "!AF"),
    ),
    sweeps=(
        wddl_sweep("AT", "AT-YT@BT", ["BT=1"]),
        wddl_sweep("BT", "BT-YT@AT", ["AT=1"]),
        wddl_sweep("AF", "AF-YF@!BF", ["", "BT=1"]),
        wddl_sweep("BF", "BF-YF@!AF", ["", "AT=1"]),
    ),
    rests=wddl_rests(WDDL_PINS, lambda a, b: a and b, lambda a, b: a or b),
    slews=tuple((pin, GATE_SLEWS) for pin in WDDL_PINS),
    loads=GATE_LOADS,
    settle=3e-9,
)

WDDL_OR2 = Cell(
    name="wddl_or2",
    ports=WDDL_PORTS,
    inputs=WDDL_PINS,
    outputs=("YT", "YF"),
    functions=(("YT", "AT|BT"), ("YF", "AF&BF")),
    clocks=(),
    arcs=(
        Arc("AT-YT@!BT", "YT", "AT", "combinational", "positive_unate", "!BT"),
        Arc("BT-YT@!AT", "YT", "BT", "combinational", "positive_unate", "!AT"),
        Arc("AF-YF@BF", "YF", "AF", "combinational", "positive_unate", "BF"),
        Arc("BF-YF@AF", "YF", "BF", "combinational", "positive_unate", "AF"),
    ),
    sweeps=(
        wddl_sweep("AT", "AT-YT@!BT", ["", "BF=1"]),
        wddl_sweep("BT", "BT-YT@!AT", ["", "AF=1"]),
        wddl_sweep("AF", "AF-YF@BF", ["BF=1"]),
        wddl_sweep("BF", "BF-YF@AF", ["AF=1"]),
    ),
    rests=wddl_rests(WDDL_PINS, lambda a, b: a or b, lambda a, b: a and b),
    slews=tuple((pin, GATE_SLEWS) for pin in WDDL_PINS),
    loads=GATE_LOADS,
    settle=3e-9,
)


def phase_nodeset(clock, stored):
    """Inner nets of nsddl_ph in a steady state, since its latches have two operating points"""
    master = stored if clock else 1 - stored
    discharge = stored and not clock
    return (("ck", clock), ("ckb", 1 - clock), ("q", stored), ("qb", 1 - stored), ("m1", master),
            ("m2", 1 - master), ("pb", 1 - stored), ("disb", int(not discharge)))


PHASE_START = "CLK=0 RESET_B=0"
NSDDL_PH = Cell(
    name="nsddl_ph",
    ports=("CLK", "RESET_B", "PRE", "DIS", "VDD", "VSS"),
    inputs=("CLK", "RESET_B"),
    outputs=("PRE", "DIS"),
    functions=(("PRE", "IQ"), ("DIS", "IQ&!CLK")),
    clocks=("CLK",),
    ff=("IQ", "IQN", (("clocked_on", "CLK"), ("next_state", "IQN"), ("clear", "!RESET_B"))),
    arcs=(
        Arc("CLK-PRE", "PRE", "CLK", "rising_edge"),
        Arc("CLK-DIS", "DIS", "CLK", "combinational", "negative_unate"),
        Arc("RESET_B-PRE", "PRE", "RESET_B", "clear", "positive_unate"),
        Arc("RESET_B-DIS", "DIS", "RESET_B", "clear", "positive_unate"),
        Arc("CLK", "CLK", "CLK", "hidden"),
    ),
    sweeps=(
        # The rise that starts the precharge drops PRE and DIS together, so each keeps half its energy
        Sweep("CLK", (
            trial("RESET_B=1", PHASE_START, step("RESET_B=1"),
                  step("CLK=1", ("CLK-PRE", "rise")),
                  step("CLK=0", ("CLK-DIS", "rise"), less=(("CLK", "fall"),)),
                  step("CLK=1", ("CLK-PRE", "fall", 0.5), ("CLK-DIS", "fall", 0.5)),
                  step("CLK=0", ("CLK", "fall"))),
        )),
        Sweep("RESET_B", (
            trial("CLK=1", PHASE_START, step("RESET_B=1"), step("CLK=1"),
                  step("RESET_B=0", ("RESET_B-PRE", "fall"))),
            trial("CLK=0", PHASE_START, step("RESET_B=1"), step("CLK=1"), step("CLK=0"),
                  step("RESET_B=0", ("RESET_B-PRE", "fall", 0.5), ("RESET_B-DIS", "fall", 0.5))),
        )),
    ),
    rests=(
        Rest("!CLK&!RESET_B", levels("CLK=0 RESET_B=0 PRE=0 DIS=0"), phase_nodeset(0, 0)),
        Rest("CLK&!RESET_B", levels("CLK=1 RESET_B=0 PRE=0 DIS=0"), phase_nodeset(1, 0)),
        Rest("!CLK&RESET_B&!PRE", levels("CLK=0 RESET_B=1 PRE=0 DIS=0"), phase_nodeset(0, 0)),
        Rest("CLK&RESET_B&!PRE", levels("CLK=1 RESET_B=1 PRE=0 DIS=0"), phase_nodeset(1, 0)),
        Rest("!CLK&RESET_B&PRE", levels("CLK=0 RESET_B=1 PRE=1 DIS=1"), phase_nodeset(0, 1)),
        Rest("CLK&RESET_B&PRE", levels("CLK=1 RESET_B=1 PRE=1 DIS=0"), phase_nodeset(1, 1)),
    ),
    slews=(("CLK", PHASE_SLEWS), ("RESET_B", PHASE_SLEWS)),
    loads=PHASE_LOADS,
    settle=4e-9,
)

# Cells of the characteriser; a new row cell of the Makefile's CELLS needs an entry here
CELLS = {cell.name: cell for cell in (NSDDL_PH, DNOR_X1, OWDDL_AND2, WDDL_OR2)}

# Liberty files by corner name
LIBRARIES = {"tt": "icduo_typ_1p20V_27C", "ss": "icduo_slow_1p08V_125C"}

# dnor_x1 limits from the precharge timing bench, by corner name, in seconds
# dnor_x1 limits by corner: pre_low, the shortest low pulse of PRE, and in_setup_fall and
# in_setup_rise, the least time from an IN edge to the PRE rise, such as {"tt": {"pre_low": 0.2e-9}}.
# main fills it from the precharge timing bench. Each is written to the Liberty file of that
# corner as it stands, and a missing one is left out.
PRECHARGE_LIMITS = {}


# Schedule of a trial

@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Slot:
    """One step of a trial in time: its ramp start, its 50% time and its energy window"""
    start: float
    middle: float
    window: tuple
    ramp: float


def ramp(slew):
    return slew * RAMP_PER_SLEW


def schedule(cell, trial_, related, slew):
    """Time slots of the steps, each measured step of the related pin taking the point's slew"""
    slots, start = [], FIRST_EDGE
    for item in trial_.steps:
        moved = dict(item.moves)
        length = ramp(slew if related in moved and item.takes else QUICK)
        slots.append((start, start + length / 2, length))
        start += length + cell.settle
    found = []
    for index, (begin, middle, length) in enumerate(slots):
        end = slots[index + 1][0] if index + 1 < len(slots) else start
        found.append(Slot(begin, middle, (begin - LEAD, end - LEAD), length))
    return found, start


def sources(cell, trial_, slots, vdd):
    """PWL points of every input pin"""
    level = dict((pin, 0) for pin in cell.inputs)
    level.update(trial_.start)
    points = {pin: [(0.0, level[pin] * vdd)] for pin in cell.inputs}
    for item, slot in zip(trial_.steps, slots):
        for pin, new in item.moves:
            if pin not in points:
                raise CharError(f"{cell.name}: a step of {trial_.state} moves {pin}, which is no input")
            if new == level[pin]:
                raise CharError(f"{cell.name}: a step of {trial_.state} sets {pin} to the level it has")
            points[pin] += [(slot.start, level[pin] * vdd), (slot.start + slot.ramp, new * vdd)]
            level[pin] = new
    return points


# Decks

def node(pin):
    return pin.lower()


@dataclass
class Run:
    """Names printed by one transient and what each means"""
    index: int
    point: Point
    trial: Trial
    slots: list
    names: list = field(default_factory=list)


def measure_lines(cell, run, vdd, related):
    """meas lines of one transient and the names that the echo lines print"""
    lines, names = [], []

    def meas(name, text):
        lines.append(f"meas tran {name} {text}")
        names.append(name)

    for index, (item, slot) in enumerate(zip(run.trial.steps, run.slots)):
        if not item.takes:
            continue
        begin, end = slot.window
        meas(f"q{index}", f"integ i(vvdd) from={begin:.6e} to={end:.6e}")
        meas(f"s{index}", f"find i(vvdd) at={end:.6e}")
        if related in dict(item.moves):
            meas(f"c{index}", f"integ i(v{node(related)}) from={begin:.6e} to={end:.6e}")
        for output in cell.outputs:
            meas(f"a{index}_{node(output)}", f"find v({node(output)}) at={begin:.6e}")
            meas(f"b{index}_{node(output)}", f"find v({node(output)}) at={end:.6e}")
        for take in item.takes:
            arc = cell.arc(take.arc)
            if arc.kind == "hidden":
                continue
            word = "rise" if take.edge == "rise" else "fall"
            for label, share in (("m", 0.5), ("l", 0.2), ("h", 0.8)):
                meas(f"{label}{index}_{node(arc.pin)}",
                     f"when v({node(arc.pin)})={share * vdd:.6g} {word}=1 td={slot.start:.6e}")
    return lines, names


def sweep_deck(cell, sweep, corner, netlist, points):
    """The deck of one sweep: each trial at each point, altered in turn in one ngspice process"""
    vdd = corner.vdd
    runs = []
    lines = [
        f"{cell.name} {sweep.related} arcs at {corner.name}",
        ngspice.header(corner).rstrip(),
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    lines += [f".option {TRAN_OPTIONS}", ".control", "set numdgt=10"]

    for point, trial_ in itertools.product(points, sweep.trials):
        slots, stop = schedule(cell, trial_, sweep.related, point.slew)
        run = Run(len(runs), point, trial_, slots)
        lines.append(f"* run {run.index}: {trial_.state}, slew {point.slew * 1e12:g} ps, "
                     f"load {point.load * 1e15:g} fF")
        for pin, pairs in sources(cell, trial_, slots, vdd).items():
            text = " ".join(f"{at:.6e} {volts:.6g}" for at, volts in pairs)
            lines.append(f"alter @v{node(pin)}[pwl] = [ {text} ]")
        lines += [f"alter cload_{node(pin)} = {point.load:.6e}" for pin in cell.outputs]
        lines.append(f"tran 1p {stop:.6e} 0 {MAX_STEP:.6e}")
        measured, names = measure_lines(cell, run, vdd, sweep.related)
        lines += measured
        lines += [f'echo "r{run.index}_{name} = $&{name}"' for name in names]
        lines.append("destroy all")
        run.names = names
        runs.append(run)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", runs


# Results of one sweep

@dataclass(frozen=True)
class Sample:
    delay: float
    slew: float
    energy: float
    state: str


def read_run(cell, run, figures, vdd, related):
    """Samples of every take of one transient, {(arc, edge): Sample}, and the related pin's charges over VDD"""
    raw, samples, charges = {}, {}, []
    prefix = f"r{run.index}_"
    value = {name: figures[prefix + name] for name in run.names}
    where = f"{run.trial.state}, slew {run.point.slew * 1e12:g} ps, load {run.point.load * 1e15:g} fF"

    for index, (item, slot) in enumerate(zip(run.trial.steps, run.slots)):
        if not item.takes:
            continue
        begin, end = slot.window

        # Find the outputs that switched and check them against the takes
        rising, switched = 0, {}
        for output in cell.outputs:
            before, after = value[f"a{index}_{node(output)}"], value[f"b{index}_{node(output)}"]
            if (before < vdd / 2) != (after < vdd / 2):
                switched[output] = "rise" if after > before else "fall"
                rising += after > before
        expected = {}
        for take in item.takes:
            arc = cell.arc(take.arc)
            if arc.kind != "hidden":
                expected[arc.pin] = take.edge
        if switched != expected:
            raise CharError(f"{cell.name} {item_text(item)} in {where}: the outputs switched as "
                            f"{words(switched)}, and the step measures {words(expected)}")
        for output, edge in expected.items():
            after = value[f"b{index}_{node(output)}"]
            rail = vdd if edge == "rise" else 0.0
            if abs(after - rail) > SETTLED * vdd:
                raise CharError(f"{cell.name} {item_text(item)} in {where}: {output} ends at "
                                f"{after:.3f} V, not within {SETTLED:.0%} of {rail:g} V")

        # Energy from VDD over the window less the standing current and the rising loads
        charge = -value[f"q{index}"] + value[f"s{index}"] * (end - begin)
        raw[index] = vdd * charge - rising * run.point.load * vdd ** 2
        if f"c{index}" in value:
            charges.append(abs(value[f"c{index}"]) / vdd)

    for index, item in enumerate(run.trial.steps):
        for take in item.takes:
            arc = cell.arc(take.arc)
            energy = raw[index]
            for arc_key, edge in item.less:
                energy -= own_energy(cell, run, raw, arc_key, edge)
            delay = slew = math.nan
            if arc.kind != "hidden":
                slot = run.slots[index]
                delay = value[f"m{index}_{node(arc.pin)}"] - slot.middle
                slew = abs(value[f"h{index}_{node(arc.pin)}"] - value[f"l{index}_{node(arc.pin)}"])
            samples[(take.arc, take.edge)] = Sample(delay, slew, take.share * energy, run.trial.state)
    return samples, charges


def own_energy(cell, run, raw, arc_key, edge):
    for index, item in enumerate(run.trial.steps):
        for take in item.takes:
            if (take.arc, take.edge) == (arc_key, edge):
                return take.share * raw[index]
    raise CharError(f"{cell.name} {run.trial.state}: no step measures {arc_key} {edge}")


def item_text(item):
    return "step " + " ".join(f"{pin}={level}" for pin, level in item.moves)


def words(edges):
    return ", ".join(f"{pin} {edge}" for pin, edge in edges.items()) or "no output"


def slowest(samples):
    """The sample of the slowest side state, by delay, or by energy where there is no delay"""
    if not samples:
        raise CharError("no side state was measured")

    def rank(sample):
        return (sample.energy if math.isnan(sample.delay) else sample.delay, sample.state)
    return max(samples, key=rank)


@dataclass
class Table:
    """Values of one arc's output edge on the grid of its related pin's slews and the loads"""
    slews: tuple
    loads: tuple
    delay: list
    slew: list
    energy: list
    states: list


@dataclass
class CellResult:
    cell: Cell
    corner: object
    tables: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulses: list = field(default_factory=list)
    area: float = math.nan


def tables_of(cell, sweep, slews, loads, runs, figures, vdd):
    """Tables of the sweep's arcs from its runs, each point holding its slowest side state"""
    found, charges = {}, {sweep.related: []}
    for run in runs:
        samples, run_charges = read_run(cell, run, figures, vdd, sweep.related)
        for key, sample in samples.items():
            found.setdefault(key, {}).setdefault(run.point, []).append(sample)
        if run.point == Point(slews[0], loads[0]):
            charges[sweep.related] += run_charges

    tables = {}
    for key, by_point in found.items():
        grid = [[slowest(by_point[Point(slew, load)]) for load in loads] for slew in slews]
        tables[key] = Table(tuple(slews), tuple(loads),
                            [[sample.delay for sample in row] for row in grid],
                            [[sample.slew for sample in row] for row in grid],
                            [[sample.energy for sample in row] for row in grid],
                            [[sample.state for sample in row] for row in grid])
    return tables, charges


def run_sweep(cell, sweep, corner, netlist, folder, slews=None, loads=None):
    """Simulate one sweep in one ngspice process and return its tables and input charges"""
    slews = tuple(slews or cell.slews_of(sweep.related))
    loads = tuple(loads or cell.loads)
    points = [Point(slew, load) for slew in slews for load in loads]
    arcs = sorted({take.arc for trial_ in sweep.trials for item in trial_.steps for take in item.takes})
    what = f"{cell.name} arc {', '.join(arcs)} at {corner.name}"
    try:
        text, runs = sweep_deck(cell, sweep, corner, netlist, points)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "sweep.sp"
        deck.write_text(text, encoding="utf-8")
        log = ngspice.run(deck, folder, CharError)
        names = [f"r{run.index}_{name}" for run in runs for name in run.names]
        figures = ngspice.read_figures(log, names, CharError)
        return tables_of(cell, sweep, slews, loads, runs, figures, corner.vdd)
    except CharError as error:
        raise CharError(f"{what}: {error}") from None


# Leakage

def leakage_deck(cell, corner, netlist):
    """One copy of the cell for each static state, all solved in one operating point"""
    vdd = corner.vdd
    lines = [f"{cell.name} leakage at {corner.name}", ngspice.header(corner).rstrip(),
             f'.include "{Path(netlist).resolve()}"']
    for index, rest in enumerate(cell.rests):
        level = dict(rest.levels)
        missing = [pin for pin in cell.inputs + cell.outputs if pin not in level]
        if missing:
            raise CharError(f"{cell.name} leakage state {rest.when} sets no level on {' '.join(missing)}")
        nodes = [f"{node(port)}_{index}" for port in cell.ports]
        lines.append(f"x{index} {' '.join(nodes)} {cell.name}")
        lines.append(f"vvdd_{index} vdd_{index} 0 {vdd}")
        lines.append(f"vvss_{index} vss_{index} 0 0")
        lines += [f"v{node(pin)}_{index} {node(pin)}_{index} 0 {level[pin] * vdd}" for pin in cell.inputs]
        lines += [f".nodeset v({node(pin)}_{index})={level[pin] * vdd}" for pin in cell.outputs]
        lines += [f".nodeset v(x{index}.{net})={value * vdd}" for net, value in rest.nodeset]
    # Newton must start from the nodesets, because gmin stepping would lose them and settle the latches at 0
    lines += [".option itl1=1000", ".control", "option gmin=1e-15", "op"]
    for index, _ in enumerate(cell.rests):
        lines.append(f"let p{index} = -{vdd} * i(vvdd_{index})")
        lines.append(f'echo "leak{index} = $&p{index}"')
        for output in cell.outputs:
            lines.append(f"let o{index}_{node(output)} = v({node(output)}_{index})")
            lines.append(f'echo "out{index}_{node(output)} = $&o{index}_{node(output)}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leakage(cell, corner, netlist, folder):
    what = f"{cell.name} leakage at {corner.name}"
    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "leakage.sp"
        deck.write_text(leakage_deck(cell, corner, netlist), encoding="utf-8")
        log = ngspice.run(deck, folder, CharError)
        names = [f"leak{index}" for index, _ in enumerate(cell.rests)]
        names += [f"out{index}_{node(output)}" for index, _ in enumerate(cell.rests) for output in cell.outputs]
        figures = ngspice.read_figures(log, names, CharError)
    except CharError as error:
        raise CharError(f"{what}: {error}") from None
    found = []
    for index, rest in enumerate(cell.rests):
        level = dict(rest.levels)
        for output in cell.outputs:
            volts = figures[f"out{index}_{node(output)}"]
            if abs(volts - level[output] * corner.vdd) > SETTLED * corner.vdd:
                raise CharError(f"{what}: in state {rest.when} the operating point puts {output} at "
                                f"{volts:.3f} V, not at {level[output]}")
        watts = figures[f"leak{index}"]
        if not watts > 0:
            raise CharError(f"{what}: state {rest.when} draws {watts:g} W")
        found.append((rest.when, watts))
    return found


# Recovery and removal of nsddl_ph

RESET_DECK = """nsddl_ph RESET_B release against a rising CLK edge
{header}
.include "{netlist}"
.param offset={offset:.6e}
xdut clk reset_b pre dis vdd vss nsddl_ph
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl({clock})
vreset reset_b 0 pwl(0 0 {release0:.6e} 0 {release1:.6e} {vdd})
cpre pre 0 {load:.6e}
cdis dis 0 {load:.6e}
.option {options}
.control
tran 1p {stop:.6e} 0 {step:.6e}
meas tran pre_fall find v(pre) at={fall:.6e}
meas tran pre_end find v(pre) at={end:.6e}
meas tran pre_max max v(pre) from={edge:.6e} to={stop:.6e}
echo "vdd_v = {vdd}"
echo "pre_fall_v = $&pre_fall"
echo "pre_end_v = $&pre_end"
echo "pre_max_v = $&pre_max"
quit
.endc
.end
"""

# The clock has a rise under reset, then the edge under test, both a period apart
# These runs integrate nothing, so they take a longer time step than the tables.
RESET_PERIOD = 2e-9
RESET_MAX_STEP = 100e-12


def reset_deck(corner, netlist, offset, load, slew=QUICK):
    vdd, length = corner.vdd, ramp(slew)
    clock, points = [], [(0.0, 0.0)]
    for rise in (1e-9, 1e-9 + RESET_PERIOD, 1e-9 + 2 * RESET_PERIOD):
        fall = rise + RESET_PERIOD / 2
        points += [(rise - length / 2, 0.0), (rise + length / 2, vdd),
                   (fall - length / 2, vdd), (fall + length / 2, 0.0)]
    clock = " ".join(f"{at:.6e} {volts:g}" for at, volts in points)
    edge = 1e-9 + RESET_PERIOD
    release = edge + offset
    return RESET_DECK.format(
        header=ngspice.header(corner).rstrip(), netlist=Path(netlist).resolve(), offset=offset, vdd=vdd,
        clock=clock, release0=release - length / 2, release1=release + length / 2, load=load,
        options=TRAN_OPTIONS, stop=edge + RESET_PERIOD, step=RESET_MAX_STEP, fall=edge + RESET_PERIOD / 2,
        end=edge + RESET_PERIOD - 25e-12, edge=edge)


def reset_limits(corner, netlist, folder, load):
    """Recovery and removal of RESET_B against the CLK rise, in seconds, by bisection"""
    folder, results = Path(folder), {}

    def run(count):
        if count in results:
            return results[count]
        offset = count * RESET_STEP
        where = folder / f"{round(offset * 1e12)}ps"
        where.mkdir(parents=True, exist_ok=True)
        deck = where / "reset.sp"
        deck.write_text(reset_deck(corner, netlist, offset, load), encoding="utf-8")
        log = ngspice.run(deck, where, CharError)
        try:
            results[count] = reset_timing.decide(ngspice.read_figures(log, reset_timing.FIGURES, CharError))
        except reset_timing.ResetTimingError as error:
            raise CharError(str(error)) from None
        taken, held = results[count]
        state = "taken" if taken else "held" if held else "neither taken nor held"
        print(f"  nsddl_ph {corner.name} release {offset * 1e12:+.0f} ps: {state}", flush=True)
        return results[count]

    what = f"nsddl_ph arc RESET_B-CLK recovery and removal at {corner.name}"
    try:
        last_taken, _ = reset_timing.bisect(lambda count: run(count)[0], -RESET_SPAN, RESET_SPAN, RESET_STEPS)
        _, first_held = reset_timing.bisect(lambda count: not run(count)[1], -RESET_SPAN, RESET_SPAN, RESET_STEPS)
    except (CharError, reset_timing.ResetTimingError) as error:
        raise CharError(f"{what}: {error}") from None
    return -last_taken * RESET_STEP, first_held * RESET_STEP


@dataclass(frozen=True)
class Constraint:
    pin: str
    related: str
    kind: str
    edge: str
    value: float


@dataclass(frozen=True)
class Pulse:
    pin: str
    level: str
    value: float


def measure_precharge(corners, jobs, folder):
    """PRE low pulse and falling IN setup of dnor_x1 from its own bench, in PRECHARGE_LIMITS form

    A rising IN has no setup, because PRE keeps the pull-down off until it rises.
    """
    print("dnor_x1: PRE low pulse and IN setup by bisection", flush=True)
    try:
        found = precharge_timing.measure(netlist=Path(EXTRACTED) / "dnor_x1.spice", corners=corners,
                                         folder=folder, jobs=jobs)
    except precharge_timing.PrechargeTimingError as error:
        raise CharError(f"dnor_x1 PRE/IN limits: {error}") from None
    for name, figures in found.items():
        print(f"  {name}: PRE low {figures['min_pulse_width_ns'] * 1000:.0f} ps, "
              f"IN setup {figures['setup_ns'] * 1000:.0f} ps", flush=True)
    return {name: {"pre_low": figures["min_pulse_width_ns"] * 1e-9, "in_setup_fall": figures["setup_ns"] * 1e-9}
            for name, figures in found.items()}


def precharge_limits(corner):
    """dnor_x1 limits of PRECHARGE_LIMITS at a corner, as constraints and pulse widths"""
    table = PRECHARGE_LIMITS.get(corner.name, {})
    unknown = sorted(set(table) - {"pre_low", "in_setup_fall", "in_setup_rise"})
    if unknown:
        raise CharError(f"PRECHARGE_LIMITS of {corner.name} holds {' '.join(unknown)}")
    constraints, pulses = [], []
    for edge in ("rise", "fall"):
        if table.get(f"in_setup_{edge}") is not None:
            constraints.append(Constraint("IN", "PRE", "setup_rising", edge, table[f"in_setup_{edge}"]))
    if table.get("pre_low") is not None:
        pulses.append(Pulse("PRE", "low", table["pre_low"]))
    return constraints, pulses


# Area and netlists

def lef_area(cell, folder=LEF):
    path = Path(folder) / f"{cell}.lef"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as problem:
        raise CharError(f"{cell}: the LEF {path} cannot be read: {problem}") from None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]) * float(words[3])
    raise CharError(f"{cell}: the LEF {path} has no SIZE line")


def check_netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise CharError(f"{cell.name}: the extracted netlist {path} does not exist (run make extract)")
    ports = ngspice.subckt_ports(path, cell.name, CharError)
    if [port.upper() for port in ports] != list(cell.ports):
        raise CharError(f"{cell.name}: the .subckt of {path} has the ports {' '.join(ports)}, "
                        f"not {' '.join(cell.ports)}")
    return path


# Straight-line check

def between(values):
    """Each value and the midpoints of its neighbours"""
    found = []
    for low, high in zip(values, values[1:]):
        found += [low, (low + high) / 2]
    return tuple(found + [values[-1]])


@dataclass(frozen=True)
class Midpoint:
    slew: float
    load: float
    line: float
    simulated: float
    centre: bool

    @property
    def error(self):
        return abs(self.line - self.simulated) / abs(self.simulated)


def straight_errors(fine, field_name):
    """The straight line against ngspice at each midpoint of a table run on between() grids

    A midpoint between two neighbours on one axis takes their mean. A centre, a midpoint on
    both axes, takes the mean of its four corners, as bilinear interpolation does.
    """
    values = getattr(fine, field_name)
    found = []
    for row, slew in enumerate(fine.slews):
        for column, load in enumerate(fine.loads):
            if row % 2 == 0 and column % 2 == 0:
                continue
            rows = (row - 1, row + 1) if row % 2 else (row,)
            columns = (column - 1, column + 1) if column % 2 else (column,)
            corners = [values[a][b] for a in rows for b in columns]
            found.append(Midpoint(slew, load, sum(corners) / len(corners), values[row][column],
                                  bool(row % 2 and column % 2)))
    return found


def straight_faults(key, fine, limit=STRAIGHT):
    """Midpoints between neighbours on one axis that lie further than the limit from the line"""
    faults = []
    for field_name in ("delay", "slew"):
        if all(math.isnan(value) for row in getattr(fine, field_name) for value in row):
            continue
        for point in straight_errors(fine, field_name):
            if not point.centre and point.error > limit:
                faults.append(f"{key[0]} {key[1]} {field_name} at slew {point.slew * 1e12:.4g} ps, "
                              f"load {point.load * 1e15:.4g} fF: the line gives {point.line * 1e12:.4g} ps, "
                              f"ngspice {point.simulated * 1e12:.4g} ps ({point.error:.1%})")
    return faults


def worst_midpoints(tables):
    """The largest error on one axis and at a centre over a cell's tables, as (error, where)"""
    worst = {False: (0.0, ""), True: (0.0, "")}
    for key, fine in tables.items():
        for field_name in ("delay", "slew"):
            if all(math.isnan(value) for row in getattr(fine, field_name) for value in row):
                continue
            for point in straight_errors(fine, field_name):
                if point.error > worst[point.centre][0]:
                    worst[point.centre] = (point.error, f"{key[0]} {key[1]} {field_name} at slew "
                                                        f"{point.slew * 1e12:.4g} ps, load {point.load * 1e15:.4g} fF")
    return worst[False], worst[True]


# Energy cross-check of nsddl_ph

CROSS_DECK = """nsddl_ph supply energy over a running clock
{header}
.include "{netlist}"
xdut clk reset_b pre dis vdd vss nsddl_ph
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl({clock})
vreset reset_b 0 pwl(0 0 {release0:.6e} 0 {release1:.6e} {vdd})
cpre pre 0 {load:.6e}
cdis dis 0 {load:.6e}
.option {options}
.control
tran 1p {stop:.6e} 0 {step:.6e}
{measures}
quit
.endc
.end
"""

CROSS_CYCLES = 2


def cross_deck(corner, netlist, period=CROSS_PERIOD, slew=CROSS_SLEW, load=CROSS_LOAD):
    """A clock of CROSS_CYCLES data cycles after the reset, with one energy window per CLK period"""
    vdd, length = corner.vdd, ramp(slew)
    first = 1e-9 + period / 2
    rises = [first + index * period for index in range(2 * CROSS_CYCLES + 1)]
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - length / 2, 0.0), (rise + length / 2, vdd),
                   (fall - length / 2, vdd), (fall + length / 2, 0.0)]
    release = first - period / 2
    measures, windows = [], []
    for index, rise in enumerate(rises[:-1]):
        begin, end = rise - length / 2 - LEAD, rises[index + 1] - length / 2 - LEAD
        windows.append((begin, end))
        measures += [f"meas tran q{index} integ i(vvdd) from={begin:.6e} to={end:.6e}",
                     f'echo "period{index}_charge = $&q{index}"']
    text = CROSS_DECK.format(
        header=ngspice.header(corner).rstrip(), netlist=Path(netlist).resolve(), vdd=vdd,
        clock=" ".join(f"{at:.6e} {volts:g}" for at, volts in points),
        release0=release - length / 2, release1=release + length / 2, load=load,
        options=TRAN_OPTIONS, stop=rises[-1] + period / 2, step=MAX_STEP, measures="\n".join(measures))
    return text, windows


def interpolate(axis, values, at):
    """Straight line between the neighbouring index points, extended past the ends"""
    low = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= at) - 1))
    share = (at - axis[low]) / (axis[low + 1] - axis[low])
    return values[low] + share * (values[low + 1] - values[low])


def table_at(table, field_name, slew, load):
    values = getattr(table, field_name)
    rows = [interpolate(table.loads, row, load) for row in values]
    return interpolate(table.slews, rows, slew)


def cross_check(result, folder, period=CROSS_PERIOD, slew=CROSS_SLEW, load=CROSS_LOAD):
    """Supply energy of each CLK period of a running nsddl_ph against its Liberty energies"""
    corner = result.corner
    netlist = check_netlist(result.cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, windows = cross_deck(corner, netlist, period, slew, load)
    deck = folder / "cross.sp"
    deck.write_text(text, encoding="utf-8")
    try:
        log = ngspice.run(deck, folder, CharError)
        figures = ngspice.read_figures(log, [f"period{index}_charge" for index, _ in enumerate(windows)], CharError)
    except CharError as error:
        raise CharError(f"nsddl_ph energy cross-check at {corner.name}: {error}") from None
    vdd, tables = corner.vdd, result.tables

    def energy(arc, edge):
        table = tables[(arc, edge)]
        if result.cell.arc(arc).kind == "hidden":
            return interpolate(table.slews, [row[0] for row in table.energy], slew)
        return table_at(table, "energy", slew, load)

    load_energy = load * vdd ** 2
    leakage = sum(watts for _, watts in result.leakage) / len(result.leakage) * period
    # The first period after the release starts an evaluation, the second a precharge
    expected = (
        energy("CLK-PRE", "rise") + energy("CLK-DIS", "rise") + energy("CLK", "fall") + 2 * load_energy,
        energy("CLK-PRE", "fall") + energy("CLK-DIS", "fall") + energy("CLK", "fall"),
    )
    found = []
    for index, (begin, end) in enumerate(windows):
        drawn = -vdd * figures[f"period{index}_charge"]
        liberty_sum = expected[index % 2] + leakage
        found.append((index, drawn, liberty_sum, (liberty_sum - drawn) / drawn))
    return found


# Characterisation

@dataclass(frozen=True)
class Job:
    cell: Cell
    corner: object
    kind: str
    sweep: Sweep = None


def job_folder(job, root=RUNS):
    name = job.sweep.related if job.sweep else job.kind
    return Path(root) / job.corner.name / job.cell.name / name


def do_job(job, netlists, root, midpoints=False):
    started = time.monotonic()
    cell, corner = job.cell, job.corner
    if job.kind == "sweep":
        slews = cell.slews_of(job.sweep.related)
        loads = cell.loads
        if midpoints:
            slews, loads = between(slews), between(loads)
        found = run_sweep(cell, job.sweep, corner, netlists[cell.name], job_folder(job, root), slews, loads)
    elif job.kind == "leakage":
        found = run_leakage(cell, corner, netlists[cell.name], job_folder(job, root))
    elif job.kind == "reset":
        found = reset_limits(corner, netlists[cell.name], job_folder(job, root), cell.loads[0])
    else:
        raise CharError(f"unknown job {job.kind}")
    seconds = time.monotonic() - started
    label = job.sweep.related if job.sweep else job.kind
    print(f"{cell.name} {corner.name} {label}: done in {seconds:.1f} s", flush=True)
    return found


def jobs_of(cells, corners, midpoints=False):
    jobs = []
    for corner in corners:
        for cell in cells:
            if cell.name == "nsddl_ph" and not midpoints:
                jobs.append(Job(cell, corner, "reset"))
            jobs += [Job(cell, corner, "sweep", sweep) for sweep in cell.sweeps]
            if not midpoints:
                jobs.append(Job(cell, corner, "leakage"))
    return jobs


def cost(job, netlists, midpoints=False):
    """A rough count of simulated steps times the netlist's size, to start the longest jobs first"""
    size = Path(netlists[job.cell.name]).stat().st_size
    if job.kind == "sweep":
        points = len(job.cell.slews_of(job.sweep.related)) * len(job.cell.loads)
        if midpoints:
            points = (2 * len(job.cell.slews_of(job.sweep.related)) - 1) * (2 * len(job.cell.loads) - 1)
        return size * points * sum(len(trial_.steps) for trial_ in job.sweep.trials)
    if job.kind == "reset":
        return size * 3 * (2 + 2 * RESET_STEPS)
    return size


def characterise(cells, corners, jobs=1, root=RUNS, midpoints=False):
    """Run every job on a pool of `jobs` ngspice processes and gather each cell's results"""
    netlists = {cell.name: check_netlist(cell) for cell in cells}
    work = sorted(jobs_of(cells, corners, midpoints), key=lambda job: -cost(job, netlists, midpoints))
    print(f"characterising {' '.join(cell.name for cell in cells)} at "
          f"{' '.join(corner.name for corner in corners)}: {len(work)} ngspice jobs, {jobs} at once",
          flush=True)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(do_job, job, netlists, root, midpoints) for job in work]
        outcomes = []
        for job, future in zip(work, futures):
            try:
                outcomes.append((job, future.result()))
            except CharError as error:
                for other in futures:
                    other.cancel()
                raise error

    results = {(cell.name, corner.name): CellResult(cell, corner) for corner in corners for cell in cells}
    for job, found in outcomes:
        result = results[(job.cell.name, job.corner.name)]
        if job.kind == "sweep":
            tables, charges = found
            result.tables.update(tables)
            for pin, values in charges.items():
                result.capacitance.setdefault(pin, []).extend(values)
        elif job.kind == "leakage":
            result.leakage = found
        elif job.kind == "reset":
            recovery, removal = found
            result.constraints += [Constraint("RESET_B", "CLK", "recovery_rising", "rise", recovery),
                                   Constraint("RESET_B", "CLK", "removal_rising", "rise", removal)]
    for result in results.values():
        result.capacitance = {pin: sum(values) / len(values) for pin, values in result.capacitance.items()}
        missing = [pin for pin in result.cell.inputs if pin not in result.capacitance]
        if missing and not midpoints:
            raise CharError(f"{result.cell.name}: no capacitance was measured on {' '.join(missing)}")
    return results


def add_precharge_limits(results):
    for result in results.values():
        if result.cell.name == "dnor_x1":
            constraints, pulses = precharge_limits(result.corner)
            result.constraints += constraints
            result.pulses += pulses


def print_summary(results):
    for (cell, corner), result in results.items():
        for (arc, edge), table in result.tables.items():
            if not math.isnan(table.delay[0][0]):
                print(f"  {cell} {corner} {arc} {edge}: delay {table.delay[0][0] * 1e12:.1f} to "
                      f"{table.delay[-1][-1] * 1e12:.1f} ps, slew {table.slew[0][0] * 1e12:.1f} to "
                      f"{table.slew[-1][-1] * 1e12:.1f} ps, energy {table.energy[0][0] * 1e15:.2f} fJ")
            else:
                print(f"  {cell} {corner} {arc} {edge}: energy {table.energy[0][0] * 1e15:.2f} fJ")
        for constraint in result.constraints:
            print(f"  {cell} {corner} {constraint.pin} {constraint.kind}: {constraint.value * 1e12:.0f} ps")


def check_midpoints(results):
    faults = []
    for (cell, corner), result in results.items():
        for key, table in result.tables.items():
            faults += [f"{cell} {corner} {fault}" for fault in straight_faults(key, table)]
        (edge, edge_at), (centre, centre_at) = worst_midpoints(result.tables)
        print(f"{cell} {corner}: {len(result.tables)} tables, worst midpoint {edge:.1%} ({edge_at}), "
              f"worst centre {centre:.1%} ({centre_at})")
    if faults:
        raise CharError(f"the straight line misses by more than {STRAIGHT:.0%} at:\n  " + "\n  ".join(faults))
    print(f"every midpoint lies within {STRAIGHT:.0%} of the straight line")


def write_libraries(results, corners, out, root):
    """Cross-check the energies of nsddl_ph, then write one Liberty file for each corner"""
    for corner in corners:
        result = results.get(("nsddl_ph", corner.name))
        if result:
            for index, drawn, expected, error in cross_check(result, Path(root) / corner.name / "nsddl_ph" / "cross"):
                print(f"nsddl_ph {corner.name} energy of CLK period {index + 1}: supply {drawn * 1e15:.2f} fJ, "
                      f"Liberty {expected * 1e15:.2f} fJ ({error:+.1%})")
                if abs(error) > CROSS_LIMIT:
                    raise CharError(f"nsddl_ph {corner.name}: the Liberty energies of CLK period {index + 1} "
                                    f"differ from the supply's by {error:+.1%}, more than {CROSS_LIMIT:.0%}")
        chosen = [result for (_, name), result in results.items() if name == corner.name]
        for result in chosen:
            result.area = lef_area(result.cell.name)
        path = Path(out) / f"{LIBRARIES[corner.name]}.lib"
        liberty.write(path, LIBRARIES[corner.name], corner, chosen)
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.char",
        description="Characterise the library cells on their extracted netlists at every CI corner "
                    "and write one Liberty file per corner to build/lib.")
    parser.add_argument("cells", nargs="*", help=f"cells (default: {' '.join(CELLS)})")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (default 1)")
    parser.add_argument("--corner", action="append", help="a corner to run (default: every CI corner)")
    parser.add_argument("--out", default=str(OUT), help="folder of the Liberty files (default build/lib)")
    parser.add_argument("--midpoints", action="store_true",
                        help="simulate the midpoints between the index points as well, check the "
                             "straight-line rule and write no Liberty")
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        unknown = [name for name in options.cells if name not in CELLS]
        if unknown:
            raise CharError(f"no cell {' '.join(unknown)} in the characteriser (it knows {' '.join(CELLS)})")
        cells = [CELLS[name] for name in options.cells or CELLS]
        ngspice.pdk_root(CharError)
        corners = ngspice.corners(error=CharError)
        if options.corner:
            unknown = sorted(set(options.corner) - {corner.name for corner in corners})
            if unknown:
                raise CharError(f"no CI corner {' '.join(unknown)}")
            corners = tuple(corner for corner in corners if corner.name in options.corner)
        out = Path(options.out)
        root = out / ("midpoints" if options.midpoints else "runs")
        results = characterise(cells, corners, options.jobs, root, options.midpoints)
        if options.midpoints:
            check_midpoints(results)
        else:
            print_summary(results)
            if any(cell.name == "dnor_x1" for cell in cells):
                PRECHARGE_LIMITS.update(measure_precharge(corners, options.jobs, root / "precharge"))
                add_precharge_limits(results)
            write_libraries(results, corners, out, root)
    except CharError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print(f"characterisation took {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
