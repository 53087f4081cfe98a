"""Phase generator figures"""

import argparse
import math
import os
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

DECK = ngspice.ROOT / "benches" / "phases.sp"
CELL = "nsddl_ph"
PORTS = ("CLK", "RESET_B", "PRE", "DIS", "VDD", "VSS")
LOG = "run.log"
WAVES = "phases.txt"
CYCLES = 8
GENERATORS = ("1", "2")
COLUMNS = ("time", "v(vdd)", "v(reset_b)") + tuple(
    f"v({net}{generator})" for generator in GENERATORS for net in ("clk", "pre", "dis"))

# Q of each generator at the start, as the deck's .ic lines set it
START = {"1": 1, "2": 0}

# Expected (PRE, DIS) of each phase
PHASES = {"evaluation": (1, 0), "discharge": (1, 1), "precharge": (0, 0)}

# A sampled level counts as 1 above HIGH and as 0 below LOW, as shares of VDD
HIGH = 0.8
LOW = 0.2

# Each phase is sampled this far into its clock window, because the outputs lag the clock
SAMPLE = 0.75


class PhaseError(Exception):
    pass


@dataclass(frozen=True)
class Waves:
    time: list
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


@dataclass(frozen=True)
class Cycle:
    rise: float
    fall: float
    second_rise: float
    end: float

    def samples(self):
        """Sample time of each phase"""
        return {
            "evaluation": self.rise + SAMPLE * (self.fall - self.rise),
            "discharge": self.fall + SAMPLE * (self.second_rise - self.fall),
            "precharge": self.second_rise + SAMPLE * (self.end - self.second_rise),
        }


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PhaseError(f"the waveforms cannot be read: {error}") from None
    if not lines:
        raise PhaseError(f"{path} is empty")

    # Check the header
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise PhaseError(f"{path} has no column {' '.join(missing)}")

    # Read every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PhaseError(f"{path} line {number} is not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise PhaseError(f"{path} line {number} is not a full row: {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise PhaseError(f"{path} line {number} goes back in time")
        rows.append(row)
    if len(rows) < 2:
        raise PhaseError(f"{path} holds fewer than two time points")

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Waves(columns["time"], columns)


def crossings(time, values, level, rising):
    """Times at which a waveform crosses a level in one direction, interpolated"""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Waveform value at a time, interpolated"""
    if not time[0] <= when <= time[-1]:
        raise PhaseError(f"{when * 1e9:.3f} ns lies outside the run")
    index = bisect_left(time, when)
    if time[index] == when:
        return values[index]
    share = (when - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def highest(time, values, start, end):
    """Highest value of a waveform from start to end, ends included"""
    inside = values[bisect_right(time, start):bisect_left(time, end)]
    return max([value_at(time, values, start), value_at(time, values, end)] + inside)


def cycles(waves, generator, release):
    """Data cycles after the release, each from a rising CLK edge to the next but one"""
    clock = waves[f"v(clk{generator})"]
    half = supply(waves) / 2
    rises = [when for when in crossings(waves.time, clock, half, True) if when > release]
    falls = crossings(waves.time, clock, half, False)
    if len(rises) < 2 * CYCLES + 1:
        raise PhaseError(f"CLK{generator} rises {len(rises)} times after the release, "
                         f"{CYCLES} data cycles need {2 * CYCLES + 1}")

    found = []
    for index in range(CYCLES):
        rise, second_rise, end = rises[2 * index:2 * index + 3]
        fall = [when for when in falls if rise < when < second_rise]
        if len(fall) != 1:
            raise PhaseError(f"CLK{generator} falls {len(fall)} times in the period "
                             f"from {rise * 1e9:.3f} ns")
        found.append(Cycle(rise, fall[0], second_rise, end))
    return found


def supply(waves):
    vdd = waves["v(vdd)"][0]
    if not vdd > 0:
        raise PhaseError(f"the supply is {vdd:g} V")
    return vdd


def level(value, vdd):
    """Logic level of a sample, or None between the thresholds"""
    if value > HIGH * vdd:
        return 1
    if value < LOW * vdd:
        return 0
    return None


def missed_cycles(waves, generator, release):
    """Numbers of the data cycles with PRE or DIS out of phase at any sample"""
    vdd = supply(waves)
    pre, dis = waves[f"v(pre{generator})"], waves[f"v(dis{generator})"]
    missed = []
    for number, cycle in enumerate(cycles(waves, generator, release)):
        for phase, when in cycle.samples().items():
            seen = (level(value_at(waves.time, pre, when), vdd),
                    level(value_at(waves.time, dis, when), vdd))
            if seen != PHASES[phase]:
                missed.append(number)
                break
    return missed


def start_time(waves):
    """First RESET_B fall or CLK rise, before which every generator holds its start state"""
    half = supply(waves) / 2
    events = crossings(waves.time, waves["v(reset_b)"], half, False)
    for generator in GENERATORS:
        events += crossings(waves.time, waves[f"v(clk{generator})"], half, True)
    if not events:
        raise PhaseError("neither RESET_B nor a clock switches in the run")
    return min(events)


def check_start(waves):
    """Refuse a run whose generators did not start from the deck's .ic states

    A net that an .ic line names may be missing, as an inner net that extraction renamed
    would be, and ngspice then only warns and goes on, so each start is read back from PRE.
    """
    vdd = supply(waves)
    when = start_time(waves)
    for generator, expected in START.items():
        value = value_at(waves.time, waves[f"v(pre{generator})"], when)
        if level(value, vdd) != expected:
            raise PhaseError(f"X{generator} did not start from Q = {expected} (PRE{generator} at "
                             f"{value:.3f} V at {when * 1e9:.3f} ns), so the deck's .ic lines "
                             f"did not reach its inner nets")


def phase_length(waves, generator, when, phase):
    """Length of the phase around a time, between 50% crossings, or 0 if it is another phase"""
    half = supply(waves) / 2
    pre, dis = waves[f"v(pre{generator})"], waves[f"v(dis{generator})"]

    # Check the state at the sample
    seen = (int(value_at(waves.time, pre, when) > half), int(value_at(waves.time, dis, when) > half))
    if seen != PHASES[phase]:
        return 0.0

    # Find the crossings that bound it
    edges = sorted(crossings(waves.time, pre, half, True) + crossings(waves.time, pre, half, False)
                   + crossings(waves.time, dis, half, True) + crossings(waves.time, dis, half, False))
    start = max([waves.time[0]] + [edge for edge in edges if edge <= when])
    end = min([waves.time[-1]] + [edge for edge in edges if edge > when])
    return end - start


def measure(waves, release):
    """Figures of a run: phase lengths and glitch of X1, reset errors of both generators"""
    vdd = supply(waves)
    check_start(waves)
    first = cycles(waves, GENERATORS[0], release)

    # Take the shortest evaluation and discharge of X1
    evaluation = min(phase_length(waves, GENERATORS[0], cycle.samples()["evaluation"], "evaluation")
                     for cycle in first)
    discharge = min(phase_length(waves, GENERATORS[0], cycle.samples()["discharge"], "discharge")
                    for cycle in first)

    # Take the highest DIS of X1 from each rising CLK edge that starts an evaluation to its fall
    dis = waves[f"v(dis{GENERATORS[0]})"]
    glitch = max(highest(waves.time, dis, cycle.rise, cycle.fall) for cycle in first)

    # Count the cycles out of phase
    errors = sum(len(missed_cycles(waves, generator, release)) for generator in GENERATORS)

    # Floor the glitch at 0, because a lone max is refused when met only by a negative figure
    return {
        "eval_ns": evaluation * 1e9,
        "discharge_ns": discharge * 1e9,
        "glitch_pct": max(glitch, 0.0) / vdd * 100,
        "reset_errors": errors,
    }


def read_run(folder):
    """Figures of a finished run of the phase deck in its folder"""
    folder = Path(folder)
    log_path = folder / LOG
    try:
        log = log_path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise PhaseError(f"the log cannot be read: {error}") from None

    # Read the release time, then the waveforms
    errors = ngspice.log_errors(log)
    if errors:
        raise PhaseError(f"ngspice reported {errors[0]!r} in {log_path}")
    release = ngspice.read_figures(log, ["release_ns"], PhaseError)["release_ns"] * 1e-9
    return measure(read_waves(folder / WAVES), release)


def check_netlist(netlist, error=PhaseError):
    """Refuse a netlist without nsddl_ph or with its ports in another order"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise error(f"the netlist {netlist} does not exist")
    ports = ngspice.subckt_ports(netlist, CELL, error)
    if [port.upper() for port in ports] != list(PORTS):
        raise error(f"the .subckt {CELL} of {netlist} has the ports {' '.join(ports)}, "
                    f"not {' '.join(PORTS)}")
    return netlist


def simulate(netlist, corner, folder, deck=DECK):
    """Run the phase deck on a netlist at one corner in its own folder, as signoff would"""
    netlist, folder = check_netlist(netlist), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_file = folder / "corner.spice"
    corner_file.write_text(ngspice.header(corner), encoding="utf-8")
    staged = ngspice.stage_deck(deck, folder, [corner_file, netlist], name="run.sp")
    ngspice.run(staged, folder, PhaseError)
    return read_run(folder)


def print_figures(figures):
    print(f"eval_ns = {figures['eval_ns']:.4f}")
    print(f"discharge_ns = {figures['discharge_ns']:.4f}")
    print(f"glitch_pct = {figures['glitch_pct']:.3f}")
    print(f"reset_errors = {figures['reset_errors']:d}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.phases",
        description="Figures of a run of benches/phases.sp, read from run.log and phases.txt "
                    "in its run folder. Run by signoff after the deck, or with --netlist to "
                    "simulate a netlist at the CI corners in folders under --dir.")
    parser.add_argument("--dir", help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="simulate this nsddl_ph netlist first, at every CI corner")
    options = parser.parse_args(argv)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PhaseError("give --dir or run under signoff")

        # Simulate each corner in a folder of its own
        if options.netlist:
            for corner in ngspice.corners(error=PhaseError):
                run_folder = Path(folder) / corner.name
                print(f"phases: {options.netlist} at {corner.name} in {run_folder}", file=sys.stderr, flush=True)
                figures = simulate(options.netlist, corner, run_folder)
                print(f"corner = {corner.name}")
                print_figures(figures)
            return 0

        print(f"phases: reading {folder}", file=sys.stderr, flush=True)
        figures = read_run(folder)
    except (PhaseError, ngspice.NgspiceError) as error:
        print(f"phases failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
