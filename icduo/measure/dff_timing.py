"""nsddl_dff setup, hold and DIS-to-PRE gap"""

import argparse
import datetime
import math
import resource
import sys
import time
from bisect import bisect_left
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice

ROOT = ngspice.ROOT
CELL = "nsddl_dff"
PORTS = ("DT", "DF", "PRE", "DIS", "QT", "QF", "VDD", "VSS")
DRIVER = "dnor_x1"
DRIVER_PORTS = ("IN", "PRE", "DIS", "OUT", "VDD", "VSS")
BENCH = ROOT / "benches" / "dff_timing.sp"
SCHEMATIC = ROOT / "build" / "netlist" / f"{CELL}.spice"
DRIVER_NETLIST = ROOT / "build" / "netlist" / f"{DRIVER}.spice"
RUN_DIR = ROOT / "build" / "dff_timing"
REPORT = ROOT / "doc" / f"{CELL}_timing.md"
COMMAND = "make dff-timing"
WAVES = "waves.txt"
COLUMNS = ("time", "v(vdd)", "v(pre)", "v(dis)", "v(dt)", "v(df)", "v(qt)", "v(qf)")

# Schedule in ps at 50% crossings
# Cycle k evaluates from FIRST + k CYCLE, DIS rises EVALUATION later and falls DISCHARGE after
# that, and PRE falls the gap after DIS. The deck stops at STOP.
FIRST = 2000
CYCLE = 4000
EVALUATION = 1000
DISCHARGE = 1000
STOP = 18000
RAMP = 50

# Data edges
# The IN of the evaluated driver rises DATA_RISE into evaluation, and every IN falls
# DATA_FALL after DIS rises, while DIS holds both rails low.
DATA_RISE = 100
DATA_FALL = 500

# Gap of the setup and hold runs, about the extracted nsddl_ph's at ss
GAP = 300
LOAD_FF = 10.0

# Walk of every run
# BITS are captured one per cycle, the TESTED cycles take the edge under test, and QT and QF
# are judged at the end of every phase of the CHECKED cycles.
BITS = (0, 1, 0, 1)
TESTED = (1, 2)
CHECKED = (1, 2, 3)

# An output is a valid 1 at or above HIGH and a valid 0 at or below LOW, as shares of VDD,
# sampled SAMPLE ps before the edge that ends its phase starts
HIGH = 0.9
LOW = 0.1
SAMPLE = 10

# Searches in ps
# Each starts from the end where the cell works and closes to RESOLUTION in STEPS halvings.
RESOLUTION = 10
STEPS = 8
SEARCHES = {
    "setup": (-1000, 400),
    "hold": (400, -1000),
    "gap": (0, 1900),
}
NAMES = {
    "setup": "setup against DIS",
    "hold": "hold against DIS",
    "gap": "DIS-to-PRE gap",
}


class DffTimingError(Exception):
    pass


# Netlists

def check_netlist(netlist, cell=CELL, ports=PORTS, error=DffTimingError):
    """Refuse a netlist without the cell or with its ports in another order"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise error(f"the netlist {netlist} does not exist")
    found = ngspice.subckt_ports(netlist, cell, error)
    if [port.upper() for port in found] != list(ports):
        raise error(f"the .subckt {cell} of {netlist} has the ports {' '.join(found)}, "
                    f"not {' '.join(ports)}")
    return netlist


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


# Waveforms

@dataclass(frozen=True)
class Waves:
    time: list
    columns: dict
    error: type = DffTimingError

    def at(self, name, when):
        """Value of a column at a time in ps, interpolated"""
        seconds = when * 1e-12
        time = self.time
        if not time[0] <= seconds <= time[-1]:
            raise self.error(f"{when:.0f} ps lies outside the run")
        index = bisect_left(time, seconds)
        if time[index] == seconds:
            return self.columns[name][index]
        values = self.columns[name]
        share = (seconds - time[index - 1]) / (time[index] - time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossings(self, name, level, rising, start=None, end=None):
        """Times in ps at which a column crosses a level in one direction"""
        time, values = self.time, self.columns[name]
        found = []
        for index in range(1, len(time)):
            before, after = values[index - 1], values[index]
            if (before < level <= after) if rising else (before > level >= after):
                share = (level - before) / (after - before)
                when = (time[index - 1] + share * (time[index] - time[index - 1])) * 1e12
                if (start is None or when >= start) and (end is None or when <= end):
                    found.append(when)
        return found

    def first(self, name, level, rising, start, what):
        """First crossing in ps after start, which must exist"""
        found = self.crossings(name, level, rising, start)
        if not found:
            raise self.error(f"no {what} after {start:.0f} ps")
        return found[0]

    def supply(self):
        return self.columns["v(vdd)"][0]


def read_waves(path, columns, error=DffTimingError):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"no waveforms can be read from {path}: {problem}") from None
    if not lines:
        raise error(f"{path} is empty")

    # Check the header
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise error(f"{path} has no column {' '.join(missing)}")

    # Read every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path} line {number} is not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise error(f"{path} line {number} is not a full row: {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise error(f"{path} line {number} goes back in time")
        rows.append(row)
    if len(rows) < 2:
        raise error(f"{path} holds fewer than two time points")

    table = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    if not table["v(vdd)"][0] > 0:
        raise error(f"{path} has a supply of {table['v(vdd)'][0]:g} V")
    return Waves(table["time"], table, error)


def level(value, vdd):
    """1 for a valid 1, 0 for a valid 0 and None between"""
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    return None


def expected(phase, bit):
    """(QT, QF) of a phase, with the bit shown in evaluation"""
    if phase == "evaluation":
        return bit, 1 - bit
    return (0, 0) if phase == "discharge" else (1, 1)


# Stimulus

def pwl(points):
    """PWL source text from (time in ps, level as a share of VDD) points"""
    return "PWL(" + " ".join(f"{at:.1f}p {{vdd*{share:g}}}" for at, share in points) + ")"


def edge(center, start, end):
    """Two points of a straight edge centred at its 50% crossing"""
    return [(center - RAMP / 2, start), (center + RAMP / 2, end)]


@dataclass
class Cycle:
    start: float
    bit: int
    gap: float
    rises: dict = field(default_factory=dict)

    @property
    def dis_rise(self):
        return self.start + EVALUATION

    @property
    def dis_fall(self):
        return self.dis_rise + DISCHARGE

    @property
    def pre_fall(self):
        return self.dis_fall + self.gap

    @property
    def end(self):
        return self.start + CYCLE

    @property
    def evaluated(self):
        """Rail that falls to select the bit, DF for a 1"""
        return "df" if self.bit else "dt"

    @property
    def other(self):
        return "dt" if self.bit else "df"

    def phase_ends(self):
        """Time at which each phase is sampled"""
        return {
            "evaluation": self.dis_rise - RAMP / 2 - SAMPLE,
            "discharge": self.dis_fall - RAMP / 2 - SAMPLE,
            "precharge": self.end - RAMP / 2 - SAMPLE,
        }


def walk(kind, value):
    """Cycles of one run with the rise time of each driver IN that rises"""
    if kind not in SEARCHES:
        raise DffTimingError(f"unknown kind of run {kind!r}")
    gap = value if kind == "gap" else GAP
    if not 0 <= gap <= CYCLE - EVALUATION - DISCHARGE - 2 * RAMP:
        raise DffTimingError(f"a gap of {gap} ps leaves no precharge")
    low, high = sorted(SEARCHES[kind])
    if not low <= value <= high:
        raise DffTimingError(f"{value} ps lies outside the {NAMES[kind]} search, {low} to {high} ps")

    cycles = []
    for index, bit in enumerate(BITS):
        cycle = Cycle(FIRST + index * CYCLE, bit, gap)
        cycle.rises[cycle.evaluated] = cycle.start + DATA_RISE
        if index in TESTED and kind == "setup":
            cycle.rises[cycle.evaluated] = cycle.dis_rise + value
        if index in TESTED and kind == "hold":
            cycle.rises[cycle.other] = cycle.dis_rise + value
        cycles.append(cycle)
    if cycles[-1].end > STOP:
        raise DffTimingError(f"the walk ends at {cycles[-1].end} ps, after the deck stops")
    return cycles


def stimulus(cycles, load_ff=LOAD_FF):
    """Source lines of one run"""
    pre, dis = [(0, 0)], [(0, 0)]
    inputs = {"dt": [(0, 0)], "df": [(0, 0)]}
    for cycle in cycles:
        pre += edge(cycle.start, 0, 1) + edge(cycle.pre_fall, 1, 0)
        dis += edge(cycle.dis_rise, 0, 1) + edge(cycle.dis_fall, 1, 0)
        for rail, rise in sorted(cycle.rises.items()):
            inputs[rail] += edge(rise, 0, 1) + edge(cycle.dis_rise + DATA_FALL, 1, 0)
    return (f".param load={load_ff:g}f\n"
            f"VPRE pre 0 {pwl(pre)}\n"
            f"VDIS dis 0 {pwl(dis)}\n"
            f"VINT int 0 {pwl(inputs['dt'])}\n"
            f"VINF inf 0 {pwl(inputs['df'])}\n")


# Judgement of one run

@dataclass(frozen=True)
class Fall:
    cycle: int
    evaluated: str
    evaluated_ps: float
    other: str
    other_ps: float

    @property
    def separation_ps(self):
        return self.other_ps - self.evaluated_ps


@dataclass
class Run:
    kind: str
    value: int
    works: bool
    samples: list
    falls: list
    failure: str = ""


def judge(kind, value, cycles, waves):
    """Whether QT and QF follow the walk, with the fall of the rail under test against DIS"""
    vdd = waves.supply()
    samples, failure = [], ""
    for index in CHECKED:
        cycle, shown_bit = cycles[index], cycles[index - 1].bit
        for phase, when in cycle.phase_ends().items():
            qt, qf = waves.at("v(qt)", when), waves.at("v(qf)", when)
            want = expected(phase, shown_bit)
            good = (level(qt, vdd), level(qf, vdd)) == want
            samples.append((index, phase, qt, qf, good))
            if not good and not failure:
                failure = (f"cycle {index} {phase}: QT {qt:.3f} V and QF {qf:.3f} V, "
                           f"not {want[0]} and {want[1]}")

    # Time both rails of each tested cycle against the DIS rise
    falls = []
    for index in TESTED:
        cycle = cycles[index]
        dis = waves.first("v(dis)", vdd / 2, True, cycle.start, "DIS rise")
        times = {rail: waves.first(f"v({rail})", vdd / 2, False, cycle.start - RAMP,
                                   f"fall of {rail.upper()}") - dis
                 for rail in (cycle.evaluated, cycle.other)}
        falls.append(Fall(index, cycle.evaluated.upper(), times[cycle.evaluated],
                          cycle.other.upper(), times[cycle.other]))
    return Run(kind, value, not failure, samples, falls, failure)


# Runs and searches

def bisect(works, good, bad, steps=STEPS, resolution=RESOLUTION):
    """Last value from good towards bad at which works() holds, and the next one, which fails

    The values lie on a grid of resolution ps from good. works() must hold at good and fail
    at bad, and the count of halvings is fixed, so a span that they cannot close fails.
    """
    if (bad - good) % resolution:
        raise DffTimingError(f"the search from {good} to {bad} ps is not on a {resolution} ps grid")
    direction = 1 if bad > good else -1
    if not works(good):
        raise DffTimingError(f"the search starts from {good} ps, where the cell already fails")
    if works(bad):
        raise DffTimingError(f"the search ends at {bad} ps, where the cell still works")
    low, high = 0, abs(bad - good) // resolution
    for _ in range(steps):
        middle = (low + high) // 2
        if works(good + direction * middle * resolution):
            low = middle
        else:
            high = middle
    if high - low > 1:
        raise DffTimingError(f"{steps} steps left {good + direction * low * resolution} to "
                             f"{good + direction * high * resolution} ps open")
    return good + direction * low * resolution, good + direction * high * resolution


class Bench:
    """Runs of the timing deck at one corner, one folder each, kept by kind and value"""

    def __init__(self, corner, netlist, folder, driver=DRIVER_NETLIST, load_ff=LOAD_FF):
        self.corner = corner
        self.netlist = Path(netlist)
        self.driver = Path(driver)
        self.folder = Path(folder)
        self.load_ff = load_ff
        self.results = {}

    def where(self, kind, value):
        return f"{CELL} {NAMES.get(kind, kind)} at {self.corner.name}, {value} ps"

    def run(self, kind, value, fresh=False):
        """One run, raising an error that names the cell, figure and corner"""
        if (kind, value) in self.results and not fresh:
            return self.results[kind, value]
        where = self.where(kind, value)
        folder = self.folder / f"{kind}_{value}ps"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / WAVES).unlink(missing_ok=True)

        # Stage the corner and the sources with the deck, and run it
        try:
            cycles = walk(kind, value)
            settings = folder / "corner.spice"
            settings.write_text(ngspice.header(self.corner), encoding="utf-8")
            sources = folder / "stimulus.spice"
            sources.write_text(stimulus(cycles, self.load_ff), encoding="utf-8")
            deck = ngspice.stage_deck(BENCH, folder, [settings, sources, self.driver, self.netlist],
                                      name="run.sp")
            ngspice.run(deck, folder, DffTimingError)
        except DffTimingError as error:
            raise DffTimingError(f"{where}: {error}") from None

        # Judge the outputs
        try:
            result = judge(kind, value, cycles, read_waves(folder / WAVES, COLUMNS))
        except DffTimingError as error:
            raise DffTimingError(f"{where}: {error}, see {folder / 'run.log'}") from None
        self.results[kind, value] = result
        falls = "".join(f", {fall.evaluated} {fall.evaluated_ps:+.0f} ps and {fall.other} "
                        f"{fall.other_ps:+.0f} ps" for fall in result.falls)
        state = "works" if result.works else f"fails ({result.failure})"
        print(f"  {where}{falls}: {state}", flush=True)
        return result

    def works(self, kind, value):
        return self.run(kind, value).works

    def search(self, kind):
        """Last working and first failing value of one search"""
        return bisect(lambda value: self.works(kind, value), *SEARCHES[kind])

    def bracket(self, kind, last, first):
        """Fresh runs one step further out on each side of the boundary"""
        direction = 1 if first > last else -1
        inner = self.run(kind, last - direction * RESOLUTION, fresh=True)
        outer = self.run(kind, first + direction * RESOLUTION, fresh=True)
        return inner, outer

    def measure(self, kind, bracket=True):
        last, first = self.search(kind)
        found = {"kind": kind, "last": self.results[kind, last], "first": self.results[kind, first]}
        if bracket:
            found["bracket"] = self.bracket(kind, last, first)
        return found


def figure_ps(found):
    """The figure of a search in ps from its last working run

    Setup is how long before the DIS rise the evaluated rail must fall, hold how long after
    the DIS rise the other rail may fall first, both taken from the rails of the run and the
    later of the two, and the gap is the set DIS-to-PRE gap.
    """
    run = found["last"]
    if found["kind"] == "gap":
        return run.value
    if found["kind"] == "setup":
        return round(max(-fall.evaluated_ps for fall in run.falls))
    return round(max(fall.other_ps for fall in run.falls))


def separation_ps(found):
    """Shortest time from the fall of the evaluated rail to the fall of the other in the last
    working run of a setup or hold search"""
    return round(min(fall.separation_ps for fall in found["last"].falls))


def check_bracket(corner, found):
    """Refuse a search whose runs one step further out do not work and fail as they should"""
    inner, outer = found["bracket"]
    if not inner.works or outer.works:
        raise DffTimingError(
            f"{CELL} {NAMES[found['kind']]} at {corner}: the bracket does not hold, "
            f"{inner.value} ps {'works' if inner.works else 'fails'} and "
            f"{outer.value} ps {'works' if outer.works else 'fails'}")


def measure_all(netlist=SCHEMATIC, corners=None, driver=DRIVER_NETLIST, load_ff=LOAD_FF,
                folder=RUN_DIR, jobs=2, bracket=True, kinds=tuple(SEARCHES)):
    """Every search at every corner, keyed by corner name and kind"""
    netlist = check_netlist(netlist)
    driver = check_netlist(driver, DRIVER, DRIVER_PORTS)
    ngspice.pdk_root(DffTimingError)
    corners = corners or ngspice.corners(error=DffTimingError)
    tasks = [(corner, kind) for corner in corners for kind in kinds]

    # Run each search in its own folder, so no two ngspice runs share one
    def one(task):
        corner, kind = task
        bench = Bench(corner, netlist, Path(folder) / corner.name / kind, driver, load_ff)
        return bench.measure(kind, bracket)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(one, tasks))
    results = {corner.name: {} for corner in corners}
    for (corner, kind), search in zip(tasks, found):
        results[corner.name][kind] = search
    return results


def measure(netlist=SCHEMATIC, corners=None, driver=DRIVER_NETLIST, load_ff=LOAD_FF,
            folder=RUN_DIR, jobs=2):
    """setup_ns, hold_ns and gap_ns of nsddl_dff by corner, without the bracketing runs

    This is the call for the Liberty writer. setup_ns is how long before the DIS rise the
    evaluated rail (DT or DF) must fall, and hold_ns how long after the DIS rise the other
    rail may fall first. corners takes ngspice.Corner values and defaults to every CI corner.
    """
    found = measure_all(netlist, corners, driver, load_ff, folder, jobs, bracket=False)
    return {name: {f"{kind}_ns": figure_ps(search) / 1000 for kind, search in searches.items()}
            for name, searches in found.items()}


# Report

def run_cell(run):
    return f"{run.value} ps, {'works' if run.works else 'fails'}"


def write_report(netlist, driver, corners, results, function, seconds, cpu):
    netlist = shown(netlist)
    kind = "schematic" if Path(netlist).parts[:2] == ("build", "netlist") else \
        "extracted" if Path(netlist).parts[:2] == ("build", "extracted") else "given"
    lines = [
        f"Generated by `{COMMAND}` (`python3 -m icduo.measure.dff_timing`) from "
        f"`benches/dff_timing.sp` and `benches/dff_function.sp` on "
        f"{datetime.date.today().isoformat()}. Run the command again rather than editing this file.",
        "",
        f"# {CELL} timing",
        "",
        f"The bench drives the {kind} netlist `{netlist}` with ideal PRE and DIS (straight "
        f"{RAMP} ps edges) and takes DT and DF from two dnor_x1 (`{shown(driver)}`) whose "
        f"IN is stepped. QT and QF carry {LOAD_FF:g} fF each. A data cycle is "
        f"{CYCLE / 1000:g} ns: {EVALUATION / 1000:g} ns of evaluation, {DISCHARGE / 1000:g} ns of "
        f"discharge, the gap in which DIS is low and PRE still high, and precharge for the rest. "
        f"Each run captures the bits {', '.join(map(str, BITS))}. The edge under test is applied "
        f"in cycles {TESTED[0]} and {TESTED[1]}, so both rails are tried, and QT and QF are "
        f"judged at the end of every phase of cycles {CHECKED[0]} to {CHECKED[-1]}. A valid 1 is "
        f"at or above {HIGH:.0%} of VDD and a valid 0 at or below {LOW:.0%}. The setup and hold "
        f"runs have a gap of {GAP} ps.",
        "",
        "| Figure | What is moved | Search (ps) | Definition |",
        "|---|---|---|---|",
        f"| Setup against DIS | IN of the evaluated driver, from the DIS rise | "
        f"{SEARCHES['setup'][0]} to {SEARCHES['setup'][1]} | time from the 50% fall of the "
        f"evaluated rail to the 50% rise of DIS in the latest run that captures the bit |",
        f"| Hold against DIS | IN of the other driver, from the DIS rise | "
        f"{SEARCHES['hold'][1]} to {SEARCHES['hold'][0]} | time from the 50% rise of DIS to "
        f"the 50% fall of the other rail in the earliest run that keeps the bit |",
        f"| DIS-to-PRE gap | PRE fall after the DIS fall, which shortens precharge | "
        f"{SEARCHES['gap'][0]} to {SEARCHES['gap'][1]} | longest gap at which the walk passes |",
        "",
        f"Each search closes to {RESOLUTION} ps in {STEPS} halvings, with one ngspice run per "
        f"step. Of the two rails of a run, the figure takes the one that needs the more margin.",
        "",
        "## Results",
        "",
        "| Corner | VDD (V) | Temperature (C) | Setup (ps) | Hold (ps) | Rail separation at "
        "setup (ps) | Rail separation at hold (ps) | Longest gap (ps) | nsddl_ph gap (ps) | "
        "Gap margin |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        found = results[corner.name]
        gap = figure_ps(found["gap"])
        own = function[corner.name].gap_ps
        lines.append(f"| {corner.name} | {corner.vdd:.2f} | {corner.temp} | "
                     f"{figure_ps(found['setup'])} | {figure_ps(found['hold'])} | "
                     f"{separation_ps(found['setup'])} | {separation_ps(found['hold'])} | {gap} | "
                     f"{own:.0f} | {gap / own:.1f} times |")
    lines += [
        "",
        "A rail separation is the time from the fall of the evaluated rail to the fall of the "
        "other rail in the last working run of the search. The nsddl_ph gap is the longest of "
        "the function walk below, in which nsddl_ph drives PRE and DIS.",
        "",
        "Every boundary was checked with fresh runs one step further out on each side. The "
        "last column gives the first wrong output of the first failing run.",
        "",
        "| Corner | Figure | Last working | First failing | Inner check | Outer check | "
        "First failing run |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for kind, found in results[corner.name].items():
            inner, outer = found["bracket"]
            lines.append(f"| {corner.name} | {NAMES[kind]} | {run_cell(found['last'])} | "
                         f"{run_cell(found['first'])} | {run_cell(inner)} | {run_cell(outer)} | "
                         f"{found['first'].failure} |")
    lines += ["", "## Function walk", ""]
    for corner in corners:
        lines += function[corner.name].report_lines()
    lines += [
        "",
        f"This run took {seconds:.0f} s and {cpu:.0f} CPU s of ngspice, one thread per run.",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n", encoding="utf-8")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    from . import dff_function

    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.dff_timing",
        description="Setup and hold of DT and DF against DIS and the longest DIS-to-PRE gap of "
                    "nsddl_dff at every CI corner, with the function walk on nsddl_ph, written "
                    "to doc/nsddl_dff_timing.md.")
    parser.add_argument("--netlist", default=str(SCHEMATIC),
                        help="nsddl_dff netlist (default: build/netlist/nsddl_dff.spice)")
    parser.add_argument("--driver", default=str(DRIVER_NETLIST),
                        help="dnor_x1 netlist of the data drivers (default: the schematic one)")
    parser.add_argument("--phase-generator", default=None,
                        help="nsddl_ph netlist of the function walk (default: the extracted one "
                             "if built, else the schematic one)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    options = parser.parse_args(argv)

    try:
        start = time.monotonic()
        corners = ngspice.corners(error=DffTimingError)
        print(f"{CELL} timing of {options.netlist} in {shown(RUN_DIR)}", flush=True)

        # Walk the function with PRE and DIS from nsddl_ph
        walks = dff_function.walk_all(options.netlist, corners, options.driver,
                                      options.phase_generator, jobs=options.jobs)
        for result in walks.values():
            print(result.table())
        failed = [name for name, result in walks.items() if not result.passed]
        if failed:
            raise DffTimingError(f"the function walk fails at {' and '.join(failed)}")

        # Search each figure and check its brackets
        results = measure_all(options.netlist, corners, options.driver, jobs=options.jobs)
        for name, searches in results.items():
            for kind, found in searches.items():
                check_bracket(name, found)
                print(f"{name}: {NAMES[kind]} {figure_ps(found)} ps")

        seconds, cpu = time.monotonic() - start, child_cpu()
        write_report(options.netlist, options.driver, corners, results, walks, seconds, cpu)
        print(f"wrote {shown(REPORT)} in {seconds:.0f} s, {cpu:.0f} CPU s")
    except (DffTimingError, dff_function.DffFunctionError) as error:
        print(f"dff timing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
