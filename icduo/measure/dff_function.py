"""nsddl_dff function walk on nsddl_ph"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice, phases
from .dff_timing import (CELL, DRIVER, DRIVER_NETLIST, DRIVER_PORTS, LOAD_FF, SCHEMATIC, WAVES,
                         DffTimingError, check_netlist, edge, expected, level, pwl, read_waves,
                         shown)

ROOT = ngspice.ROOT
BENCH = ROOT / "benches" / "dff_function.sp"
PHASE_EXTRACTED = ROOT / "build" / "extracted" / "nsddl_ph.spice"
PHASE_SCHEMATIC = ROOT / "build" / "netlist" / "nsddl_ph.spice"
RUN_DIR = ROOT / "build" / "dff_function"
COLUMNS = ("time", "v(vdd)", "v(clk)", "v(pre)", "v(dis)", "v(dt)", "v(df)", "v(qt)", "v(qf)")

# Bits captured in each data cycle
# Cycles 1 to 7 show the first seven, which hold every ordered pair of bits.
BITS = (0, 1, 1, 0, 0, 1, 0, 1)

# Clock of the deck in ps at 50%
# The first evaluation starts with the CLK rise at FIRST, and each data cycle is two periods.
FIRST = 3025
PERIOD = 2000

# The evaluated driver's IN rises DATA_RISE after the CLK rise that starts an evaluation,
# which is after PRE rises at every corner, and falls DATA_FALL after the next CLK fall, in
# discharge
DATA_RISE = 600
DATA_FALL = 700

# Phases are sampled SAMPLE ps before the edge that ends them leaves its rail by 10% of VDD
SAMPLE = 10
EDGE_SHARE = 0.1


class DffFunctionError(Exception):
    pass


def phase_generator(path=None):
    """The nsddl_ph netlist of the walk: the given one, else the extracted, else the schematic"""
    if path:
        return Path(path)
    return PHASE_EXTRACTED if PHASE_EXTRACTED.is_file() else PHASE_SCHEMATIC


def stimulus(bits=BITS, load_ff=LOAD_FF):
    """IN sources of both driver DNORs and the load"""
    inputs = {"dt": [(0, 0)], "df": [(0, 0)]}
    for index, bit in enumerate(bits):
        rise = FIRST + 2 * PERIOD * index
        rail = "df" if bit else "dt"
        inputs[rail] += edge(rise + DATA_RISE, 0, 1) + edge(rise + PERIOD // 2 + DATA_FALL, 1, 0)
    return (f".param load={load_ff:g}f\n"
            f"VINT int 0 {pwl(inputs['dt'])}\n"
            f"VINF inf 0 {pwl(inputs['df'])}\n")


@dataclass
class Row:
    cycle: int
    bit: int
    shown: int = None
    samples: dict = field(default_factory=dict)
    gap_ps: float = 0.0

    @property
    def passed(self):
        return all(good for _, _, good in self.samples.values())


@dataclass
class Walk:
    corner: str
    generator: Path
    rows: list

    @property
    def passed(self):
        return all(row.passed for row in self.rows)

    @property
    def gap_ps(self):
        return max(row.gap_ps for row in self.rows)

    def report_lines(self):
        kind = "extracted" if shown(self.generator).parts[:2] == ("build", "extracted") else \
            "schematic" if shown(self.generator).parts[:2] == ("build", "netlist") else "given"
        lines = [
            f"{CELL} function walk at {self.corner}, PRE and DIS from the {kind} nsddl_ph "
            f"(`{shown(self.generator)}`), QT and QF in V at the end of each phase:",
            "",
            "| Cycle | Bit captured | Expected in evaluation | Evaluation | Discharge | Precharge | "
            "DIS-to-PRE gap (ps) | Result |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for row in self.rows:
            cells = []
            for phase in ("evaluation", "discharge", "precharge"):
                if phase in row.samples:
                    qt, qf, good = row.samples[phase]
                    cells.append(f"{qt:.3f}, {qf:.3f}" + ("" if good else " (wrong)"))
                else:
                    cells.append("not judged")
            want = "power-up" if row.shown is None else \
                f"{expected('evaluation', row.shown)[0]}, {expected('evaluation', row.shown)[1]}"
            lines.append(f"| {row.cycle} | {row.bit} | {want} | " + " | ".join(cells) +
                         f" | {row.gap_ps:.0f} | {'pass' if row.passed else 'FAIL'} |")
        lines.append("")
        return lines

    def table(self):
        return "\n".join(self.report_lines())


def judge(waves, corner, generator, bits=BITS):
    """QT and QF at the end of every phase of the walk, phases taken from PRE and DIS"""
    vdd = waves.supply()
    release = FIRST - PERIOD // 2
    pre_rises = waves.crossings("v(pre)", vdd / 2, True, release)
    pre_falls = waves.crossings("v(pre)", vdd / 2, False, release)
    dis_rises = waves.crossings("v(dis)", vdd / 2, True, release)
    dis_falls = waves.crossings("v(dis)", vdd / 2, False, release)
    count = len(bits)
    if (len(pre_rises) < count + 1 or len(pre_falls) < count or len(dis_rises) < count
            or len(dis_falls) < count):
        raise DffFunctionError(
            f"nsddl_ph gives {len(pre_rises)} PRE rises, {len(pre_falls)} PRE falls, "
            f"{len(dis_rises)} DIS rises and {len(dis_falls)} DIS falls, and {count} data "
            f"cycles need {count + 1}, {count}, {count} and {count}")

    rows = []
    for index, bit in enumerate(bits):
        start, next_start = pre_rises[index], pre_rises[index + 1]
        if not start < dis_rises[index] < dis_falls[index] < pre_falls[index] < next_start:
            raise DffFunctionError(f"cycle {index}: PRE and DIS are out of order")

        # Find where each phase ends, just before its closing edge leaves the rail
        ends = {
            "evaluation": waves.first("v(dis)", EDGE_SHARE * vdd, True, start, "DIS rise"),
            "discharge": waves.first("v(dis)", (1 - EDGE_SHARE) * vdd, False, dis_rises[index],
                                     "DIS fall"),
            "precharge": waves.first("v(pre)", EDGE_SHARE * vdd, True, pre_falls[index], "PRE rise"),
        }
        row = Row(index, bit, bits[index - 1] if index else None,
                  gap_ps=pre_falls[index] - dis_falls[index])
        for phase, end in ends.items():
            if phase == "evaluation" and row.shown is None:
                continue
            qt, qf = waves.at("v(qt)", end - SAMPLE), waves.at("v(qf)", end - SAMPLE)
            want = expected(phase, row.shown if row.shown is not None else 0)
            row.samples[phase] = (qt, qf, (level(qt, vdd), level(qf, vdd)) == want)
        rows.append(row)
    return Walk(corner, Path(generator), rows)


def walk(netlist, corner, folder, driver=DRIVER_NETLIST, generator=None, load_ff=LOAD_FF):
    """Run the walk at one corner in its own folder and judge it"""
    generator = phase_generator(generator)
    where = f"{CELL} function walk at {corner.name}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    try:
        settings = folder / "corner.spice"
        settings.write_text(ngspice.header(corner), encoding="utf-8")
        sources = folder / "stimulus.spice"
        sources.write_text(stimulus(load_ff=load_ff), encoding="utf-8")
        deck = ngspice.stage_deck(BENCH, folder, [settings, sources, generator, driver, netlist],
                                  name="run.sp")
        ngspice.run(deck, folder, DffFunctionError)
    except DffFunctionError as error:
        raise DffFunctionError(f"{where}: {error}") from None

    # Judge the outputs
    try:
        return judge(read_waves(folder / WAVES, COLUMNS, DffFunctionError), corner.name, generator)
    except DffFunctionError as error:
        raise DffFunctionError(f"{where}: {error}, see {folder / 'run.log'}") from None


def walk_all(netlist=SCHEMATIC, corners=None, driver=DRIVER_NETLIST, generator=None,
             folder=RUN_DIR, jobs=2):
    """The walk at every corner, keyed by corner name"""
    try:
        netlist = check_netlist(netlist)
        driver = check_netlist(driver, DRIVER, DRIVER_PORTS)
        generator = phases.check_netlist(phase_generator(generator), DffTimingError)
    except DffTimingError as error:
        raise DffFunctionError(str(error)) from None
    ngspice.pdk_root(DffFunctionError)
    corners = corners or ngspice.corners(error=DffFunctionError)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda corner: walk(netlist, corner, Path(folder) / corner.name,
                                                  driver, generator), corners))
    return {corner.name: result for corner, result in zip(corners, found)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.dff_function",
        description="Walk nsddl_dff through every ordered pair of bits with PRE and DIS from "
                    "nsddl_ph and print QT and QF at the end of each phase.")
    parser.add_argument("--netlist", default=str(SCHEMATIC),
                        help="nsddl_dff netlist (default: build/netlist/nsddl_dff.spice)")
    parser.add_argument("--driver", default=str(DRIVER_NETLIST),
                        help="dnor_x1 netlist of the data drivers (default: the schematic one)")
    parser.add_argument("--phase-generator", default=None,
                        help="nsddl_ph netlist (default: the extracted one if built, else the "
                             "schematic one)")
    parser.add_argument("--corner", action="append", help="corner to run (default: every CI corner)")
    parser.add_argument("--dir", default=str(RUN_DIR), help="run folder (default: build/dff_function)")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once (default 2)")
    options = parser.parse_args(argv)

    try:
        corners = ngspice.corners(error=DffFunctionError)
        if options.corner:
            unknown = set(options.corner) - {corner.name for corner in corners}
            if unknown:
                raise DffFunctionError(f"the limits file has no corner {' '.join(sorted(unknown))}")
            corners = tuple(corner for corner in corners if corner.name in options.corner)
        print(f"{CELL} function walk of {options.netlist} in {options.dir}", flush=True)
        walks = walk_all(options.netlist, corners, options.driver, options.phase_generator,
                         options.dir, options.jobs)
        for result in walks.values():
            print(result.table())
        failed = [name for name, result in walks.items() if not result.passed]
        if failed:
            print(f"{CELL} function walk fails at {' and '.join(failed)}", file=sys.stderr)
            return 1
        print(f"{CELL} function walk passes at {' and '.join(walks)}")
    except DffFunctionError as error:
        print(f"dff function walk failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
