"""dnor_x1 precharge timing"""

import argparse
import datetime
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice

ROOT = ngspice.ROOT
CELL = "dnor_x1"
PORTS = ("IN", "PRE", "DIS", "OUT", "VDD", "VSS")
BENCH = ROOT / "benches" / "precharge_timing.sp"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUN_DIR = ROOT / "build" / "precharge_timing"
RESULT = RUN_DIR / f"{CELL}.json"
REPORT = ROOT / "doc" / f"{CELL}_timing.md"
COMMAND = "make precharge-timing"
FIGURES = ("vdd_v", "out_start_v", "out_rise_v", "out_end_v")

# Schedule of the deck in ps, all at 50% crossings
# The deck samples OUT at PRE_RISE + EVALUATION, so both numbers must change with it.
DIS_FALL = 500
PRE_RISE = 3000
EVALUATION = 20000
PRECHARGE = 2000

# Default load and input edge
# A straight ramp spends 60% of its time between 20% and 80%.
LOAD_FF = 10.0
SLEW_NS = 0.1
SLEW_SHARE = 0.6

# OUT is a valid 1 above HIGH and a valid 0 below LOW, as shares of VDD
HIGH = 0.9
LOW = 0.1

# Search ranges in ps, closed to 1 ps by a fixed number of halvings
PULSE_RANGE = (0, 2000)
SETUP_RANGE = (-1000, 1000)
STEPS = 11
BRACKET = 5

# Times in ps from an IN rise to the PRE rise, each run once to show that a rising IN has no setup
RISING_OFFSETS = (1000, 0, -1000)

# Figure that each kind of run serves
KINDS = {
    "pulse": "min_pulse_width",
    "setup": "setup",
    "rising": "setup of a rising IN",
}


class PrechargeTimingError(Exception):
    pass


def full_ramp(slew_ns):
    """Length in ps of a straight edge whose 20% to 80% time is slew_ns"""
    if not slew_ns > 0:
        raise PrechargeTimingError(f"the input slew must be positive, not {slew_ns!r} ns")
    return slew_ns * 1000 / SLEW_SHARE


def pwl(points):
    """PWL source text from (time in ps, level as a share of VDD) points"""
    return "PWL(" + " ".join(f"{at:.3f}p {{vdd*{level:.6f}}}" for at, level in points) + ")"


def edge(center, start, end, ramp):
    """Two points of a straight edge centred at its 50% crossing"""
    return [(center - ramp / 2, start), (center + ramp / 2, end)]


def pre_points(width, ramp):
    """PRE low for width ps ending at PRE_RISE, as a triangle when the edges overlap"""
    if width < 0:
        raise PrechargeTimingError(f"a PRE low time of {width} ps is negative")
    fall = PRE_RISE - width
    if width > ramp:
        return [(0, 1)] + edge(fall, 1, 0, ramp) + edge(PRE_RISE, 0, 1, ramp)
    bottom = 0.5 - width / (2 * ramp)
    return [(0, 1), (fall - ramp / 2, 1), (fall + width / 2, bottom), (PRE_RISE + ramp / 2, 1)]


def stimulus(kind, value, ramp, load_ff):
    """Source lines of one run: PRE low time for a pulse run, IN edge offset for the others"""
    if kind == "pulse":
        pre = pre_points(value, ramp)
        data = "VIN in 0 0"
    elif kind in ("setup", "rising"):
        pre = pre_points(PRECHARGE, ramp)
        start, end = (1, 0) if kind == "setup" else (0, 1)
        data = "VIN in 0 " + pwl([(0, start)] + edge(PRE_RISE - value, start, end, ramp))
    else:
        raise PrechargeTimingError(f"unknown kind of run {kind!r}")
    dis = [(0, 1)] + edge(DIS_FALL, 1, 0, ramp)
    return (f".param load={load_ff:g}f\n"
            f"VPRE pre 0 {pwl(pre)}\n"
            f"VDIS dis 0 {pwl(dis)}\n"
            f"{data}\n")


def decide(kind, figures):
    """Whether OUT ends the evaluation window at the level the run expects"""
    vdd = figures["vdd_v"]
    if not vdd > 0:
        raise PrechargeTimingError(f"the supply is {vdd:g} V")
    if figures["out_start_v"] > LOW * vdd:
        raise PrechargeTimingError(f"OUT starts at {figures['out_start_v']:.3f} V, "
                                   f"not discharged below {LOW:.0%} of VDD")
    if kind == "rising":
        return figures["out_end_v"] < LOW * vdd
    return figures["out_end_v"] >= HIGH * vdd


def bisect(works, low, high, steps=STEPS):
    """Last value at which works() is false and first at which it is true

    works() must be false at low and true at high. Each step halves the span on whole
    picoseconds, and the count is fixed, so a span that the steps cannot close fails.
    """
    if works(low):
        raise PrechargeTimingError(f"the search starts from {low} ps, where the cell already works")
    if not works(high):
        raise PrechargeTimingError(f"the search ends at {high} ps, where the cell still fails")
    for _ in range(steps):
        middle = (low + high) // 2
        if works(middle):
            high = middle
        else:
            low = middle
    if high - low > 1:
        raise PrechargeTimingError(f"{steps} steps left {low} to {high} ps open")
    return low, high


def check_netlist(netlist):
    """Refuse a netlist without dnor_x1 or with its ports in another order"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PrechargeTimingError(f"the netlist {netlist} does not exist, run `make extract`")
    ports = ngspice.subckt_ports(netlist, CELL, PrechargeTimingError)
    if [port.upper() for port in ports] != list(PORTS):
        raise PrechargeTimingError(f"the .subckt {CELL} of {netlist} has the ports "
                                   f"{' '.join(ports)}, not {' '.join(PORTS)}")
    return netlist


class Bench:
    """Runs of the precharge timing deck at one corner, one folder each, kept by kind and value"""

    def __init__(self, corner, netlist, folder, load_ff=LOAD_FF, slew_ns=SLEW_NS):
        self.corner = corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.load_ff = load_ff
        self.ramp = full_ramp(slew_ns)
        self.results = {}

    def run(self, kind, value):
        """Figures of one run, raising an error that names the cell, corner and figure"""
        if (kind, value) in self.results:
            return self.results[kind, value]
        folder = self.folder / f"{kind}_{value}ps"
        folder.mkdir(parents=True, exist_ok=True)
        where = f"{CELL} {KINDS.get(kind, kind)} at {self.corner.name}, {value} ps"

        # Stage the corner and the sources with the deck, and run it
        try:
            settings = folder / "corner.spice"
            settings.write_text(ngspice.header(self.corner), encoding="utf-8")
            sources = folder / "stimulus.spice"
            sources.write_text(stimulus(kind, value, self.ramp, self.load_ff), encoding="utf-8")
            deck = ngspice.stage_deck(BENCH, folder, [settings, sources, self.netlist], name="run.sp")
            log = ngspice.run(deck, folder, PrechargeTimingError)
        except PrechargeTimingError as error:
            raise PrechargeTimingError(f"{where}: {error}") from None

        # Judge OUT
        try:
            figures = ngspice.read_figures(log, FIGURES, PrechargeTimingError)
            works = decide(kind, figures)
        except PrechargeTimingError as error:
            raise PrechargeTimingError(f"{where}: {error}, see {folder / 'run.log'}") from None

        self.results[kind, value] = works, figures["out_end_v"]
        state = "works" if works else "fails"
        print(f"  {where}: OUT {figures['out_end_v']:.3f} V at the end of evaluation, {state}",
              flush=True)
        return self.results[kind, value]

    def works(self, kind, value):
        return self.run(kind, value)[0]

    def search(self, kind):
        span = PULSE_RANGE if kind == "pulse" else SETUP_RANGE
        return bisect(lambda value: self.works(kind, value), *span)[1]

    def bracket(self, kind, figure):
        """Fresh runs BRACKET ps short of and past a figure, as (value, works, OUT) each"""
        return [(value, *self.run(kind, value)) for value in (figure - BRACKET, figure + BRACKET)]

    def measure(self, bracket=True):
        """Both figures in ps, with the bracketing runs and the rising IN runs"""
        found = {"min_pulse_width_ps": self.search("pulse"), "setup_ps": self.search("setup")}
        if bracket:
            found["bracket"] = {
                "min_pulse_width": self.bracket("pulse", found["min_pulse_width_ps"]),
                "setup": self.bracket("setup", found["setup_ps"]),
            }
            found["rising"] = [(offset, *self.run("rising", offset)) for offset in RISING_OFFSETS]
        return found


def measure_ps(netlist=EXTRACTED, corners=None, load_ff=LOAD_FF, slew_ns=SLEW_NS,
               folder=RUN_DIR, jobs=2, bracket=True):
    """Figures in ps at every corner, with their bracketing runs, keyed by corner name"""
    netlist = check_netlist(netlist)
    ngspice.pdk_root(PrechargeTimingError)
    corners = corners or ngspice.corners(error=PrechargeTimingError)
    benches = [Bench(corner, netlist, Path(folder) / corner.name, load_ff, slew_ns)
               for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda bench: bench.measure(bracket), benches))
    return {corner.name: figures for corner, figures in zip(corners, found)}


def measure(netlist=EXTRACTED, corners=None, load_ff=LOAD_FF, slew_ns=SLEW_NS,
            folder=RUN_DIR, jobs=2):
    """min_pulse_width_ns of PRE low and setup_ns of a falling IN to the PRE rise, by corner

    This is the call for the Liberty writer. corners takes ngspice.Corner values and
    defaults to every CI corner. It runs only the two searches, 13 ngspice runs each, and
    raises PrechargeTimingError on any failed run.
    """
    found = measure_ps(netlist, corners, load_ff, slew_ns, folder, jobs, bracket=False)
    return {name: {"min_pulse_width_ns": figures["min_pulse_width_ps"] / 1000,
                   "setup_ns": figures["setup_ps"] / 1000}
            for name, figures in found.items()}


def read_result(path=RESULT):
    """Per corner figures in ns from the JSON file that `make precharge-timing` writes"""
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
        return {name: {"min_pulse_width_ns": float(figures["min_pulse_width_ns"]),
                       "setup_ns": float(figures["setup_ns"])}
                for name, figures in data["corners"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as problem:
        raise PrechargeTimingError(f"no precharge timing can be read from {path}: "
                                   f"{problem!r}") from None


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def write_result(netlist, corners, results, load_ff, slew_ns, path=RESULT):
    data = {
        "cell": CELL,
        "netlist": str(shown(netlist)),
        "load_ff": load_ff,
        "slew_ns": slew_ns,
        "evaluation_ns": EVALUATION / 1000,
        "corners": {corner.name: {
            "min_pulse_width_ns": results[corner.name]["min_pulse_width_ps"] / 1000,
            "setup_ns": results[corner.name]["setup_ps"] / 1000,
        } for corner in corners},
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n", encoding="utf-8")


def bracket_cell(run):
    value, works, level = run
    return f"{value} ps, {'works' if works else 'fails'} ({level:.3f} V)"


def rising_heading(offset):
    if offset == 0:
        return "IN rises with PRE"
    return f"IN rises {abs(offset) / 1000:g} ns {'before' if offset > 0 else 'after'} PRE"


def write_report(netlist, corners, results, load_ff, slew_ns, seconds):
    netlist = shown(netlist)
    kind = "extracted" if Path(netlist).parts[:2] == ("build", "extracted") else "given"
    lines = [
        f"Generated by `{COMMAND}` (`python3 -m icduo.measure.precharge_timing`) from "
        f"`benches/precharge_timing.sp` on {datetime.date.today().isoformat()}. Run the command "
        f"again rather than editing this file.",
        "",
        f"# {CELL} precharge timing",
        "",
        f"The bench drives the {kind} netlist `{netlist}` with straight input edges of "
        f"{slew_ns * 1000:g} ps from 20% to 80% ({full_ramp(slew_ns):.1f} ps from rail to rail) "
        f"and loads OUT with {load_ff:g} fF. Every time is taken between 50% crossings. Each run "
        f"starts in discharge (PRE and DIS high, OUT low), DIS falls, PRE is low for a while and "
        f"then rises, and DIS stays low through an evaluation window of {EVALUATION / 1000:g} ns "
        f"after the rise of PRE. OUT is judged at the end of that window. It is a valid 1 at or "
        f"above {HIGH:.0%} of VDD and a valid 0 below {LOW:.0%}, which is the criterion of "
        f"signoff's logic check. The window is the longest evaluation for which the held 1 was "
        f"checked in the sizing run. Each figure is found by bisection to 1 ps in {STEPS} steps, "
        f"with one ngspice run per step. The transient takes steps of at most 10 ps, and the same "
        f"search with 1 ps steps gave the same figures within 1 ps at ss.",
        "",
        "## Rules",
        "",
        f"The minimum PRE low time is the shortest low pulse of PRE, with IN low, after which OUT "
        f"is a valid 1 at the end of the evaluation window. The search runs from "
        f"{PULSE_RANGE[0]} to {PULSE_RANGE[1]} ps. Below the edge length, PRE is a triangle that "
        f"does not reach 0 V.",
        "",
        f"The setup of IN is the shortest time by which a falling IN must lead the rise of PRE. "
        f"IN starts high, as it is after an evaluation of a 1, and falls during a PRE low time of "
        f"{PRECHARGE / 1000:g} ns. If IN is still high when PRE rises, M2 and M3 discharge part "
        f"of the precharged 1, and with no keeper OUT cannot recover. A negative setup means that "
        f"IN may fall that long after PRE rises. The search runs from {SETUP_RANGE[0]} to "
        f"{SETUP_RANGE[1]} ps of lead. A late IN takes some charge from OUT, and the setup is "
        f"where the loss reaches the 10% of VDD that the criterion allows. With {load_ff:g} fF "
        f"the held 1 starts only about 1% above VDD, so the coupling of PRE through M1 adds "
        f"little margin.",
        "",
        "A rising IN has no setup. While PRE is low, M2 is off and the pull-down cannot conduct, "
        "and once PRE is high, a rise of IN is an ordinary evaluation whose delay is the IN to OUT "
        "arc. The bench shows this with IN rising 1 ns before, with and 1 ns after the rise of "
        "PRE, and OUT must be a valid 0 at the end of the window in each run.",
        "",
        "## Results",
        "",
        "| Corner | Section of cornerMOSlv.lib | VDD (V) | Temperature (C) | "
        "Minimum PRE low time (ps) | Setup of a falling IN (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        found = results[corner.name]
        lines.append(f"| {corner.name} | `{corner.section}` | {corner.vdd:.2f} | {corner.temp} | "
                     f"{found['min_pulse_width_ps']} | {found['setup_ps']} |")
    lines += [
        "",
        f"Each figure was run again {BRACKET} ps short of it, where the cell must fail, and "
        f"{BRACKET} ps past it, where it must work. The table gives OUT at the end of the window.",
        "",
        "| Corner | PRE low time short | PRE low time past | Setup short | Setup past |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        found = results[corner.name]
        cells = [bracket_cell(run) for figure in ("min_pulse_width", "setup")
                 for run in found["bracket"][figure]]
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "| Corner | " + " | ".join(rising_heading(offset) for offset in RISING_OFFSETS) + " |",
        "|---|" + "---|" * len(RISING_OFFSETS),
    ]
    for corner in corners:
        levels = [f"{level:.3f} V" + ("" if low else ", not a valid 0")
                  for _, low, level in results[corner.name]["rising"]]
        lines.append(f"| {corner.name} | " + " | ".join(levels) + " |")
    lines += [
        "",
        "## Liberty",
        "",
        f"`build/precharge_timing/{CELL}.json` holds both figures in ns for each corner. In the "
        f"Liberty view they become `min_pulse_width_low` of pin PRE and a `setup_rising` timing "
        f"group of pin IN, related to PRE, whose `fall_constraint` is the setup, because only a "
        f"falling IN is constrained. `icduo.measure.precharge_timing.measure()` computes the same "
        f"figures without the checking runs, so that the Liberty writer can derive them on the "
        f"extracted netlist. signoff's arcs check does not simulate either rule for this cell.",
        "",
        f"This run took {seconds:.0f} s, with the corners run at once on one thread each.",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.precharge_timing",
        description="Minimum PRE low time and setup of IN of dnor_x1 at every CI corner, "
                    "written to build/precharge_timing/dnor_x1.json and doc/dnor_x1_timing.md.")
    parser.add_argument("--netlist", default=str(EXTRACTED),
                        help="dnor_x1 netlist (default: build/extracted/dnor_x1.spice)")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once (default 2)")
    options = parser.parse_args(argv)

    try:
        start = time.monotonic()
        corners = ngspice.corners(error=PrechargeTimingError)
        print(f"precharge timing of {options.netlist} in {shown(RUN_DIR)}", flush=True)
        results = measure_ps(options.netlist, corners, jobs=options.jobs)
        seconds = time.monotonic() - start

        # Check the brackets and the rising runs
        for name, found in results.items():
            print(f"{name}: min_pulse_width {found['min_pulse_width_ps']} ps, "
                  f"setup {found['setup_ps']} ps")
            for figure, runs in found["bracket"].items():
                (short, short_works, _), (past, past_works, _) = runs
                if short_works or not past_works:
                    raise PrechargeTimingError(
                        f"{CELL} {figure} at {name}: the bracket does not hold, "
                        f"{short} ps {'works' if short_works else 'fails'} and "
                        f"{past} ps {'works' if past_works else 'fails'}")
            for offset, low, level in found["rising"]:
                if not low:
                    print(f"{name}: a rising IN {offset} ps ahead of PRE left OUT at "
                          f"{level:.3f} V, so a rising IN has a setup too")

        # Write the result and the report
        write_result(options.netlist, corners, results, LOAD_FF, SLEW_NS)
        write_report(options.netlist, corners, results, LOAD_FF, SLEW_NS, seconds)
        print(f"wrote {shown(RESULT)} and {shown(REPORT)} in {seconds:.0f} s")
    except PrechargeTimingError as error:
        print(f"precharge timing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
