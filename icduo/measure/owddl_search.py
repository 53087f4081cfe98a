"""oWDDL size search"""

import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import balance, energy, ngspice

ROOT = ngspice.ROOT
CELL = "owddl_and2"
SOURCE = ROOT / "build" / "netlist" / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "owddl_search"
REPORT = ROOT / "doc" / "owddl_sizing.md"
COMMAND = "make owddl-search"
CORNER = "tt"
LOAD = "matched"

# Widths in nm, on the 10 nm grid of the search
GRID = 10
# Narrowest and widest single finger, so that no candidate folds
LEAST = {"n": 300, "p": 300}
MOST = {"n": 1000, "p": 1200}

# Search variables and the devices that each one sizes
NAND_N = ("MNAT", "MNBT")
NAND_P = ("MPAT", "MPBT")
NOR_N = ("MNAF", "MNBF")
INVERTER_N = ("MNIT", "MNIF")
INVERTER_P = ("MPIT", "MPIF")
# The NOR2 pmos of each pair are set by the input balance, not by the grid
BALANCED = {"A": "MPAF", "B": "MPBF"}
PAIRS = {"A": ("AT", "AF"), "B": ("BT", "BF")}
DEVICES = NAND_N + NAND_P + NOR_N + INVERTER_N + INVERTER_P + tuple(BALANCED.values())
TYPE = {device: device[1].lower() for device in DEVICES}

# Inverter widths at scale 1, as in the first sizes
INVERTER = {"n": 740, "p": 1120}

# First sizes of the cell, from sg13g2_and2_1 and sg13g2_or2_1
FIRST = {"MNAT": 640, "MNBT": 640, "MPAT": 840, "MPBT": 840, "MNAF": 550, "MNBF": 550,
         "MPAF": 840, "MPBF": 840, "MNIT": 740, "MNIF": 740, "MPIT": 1120, "MPIF": 1120}

# Coarse grid: NAND2 nmos, NAND2 pmos, NOR2 nmos (nm) and inverter scale
COARSE = {
    "nand_n": (400, 640, 880),
    "nand_p": (500, 840, 1120),
    "nor_n": (350, 550, 750),
    "inverter": (0.8, 0.9, 1.0),
}
STAGES = 3
# Input pairs are trimmed until the worst is at most this, with at most this many rebuilds
TRIM_TARGET_PCT = 1.0
TRIMS = 2
LIMIT_PCT = 3.0


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    nand_n: int
    nand_p: int
    nor_n: int
    inverter: float

    def key(self):
        return f"n{self.nand_n}_p{self.nand_p}_f{self.nor_n}_i{round(self.inverter * 100)}"


@dataclass
class Result:
    name: str
    widths: dict
    capacitance_ff: dict = field(default_factory=dict)
    input_mismatch_pct: float = math.nan
    output_mismatch_pct: float = math.nan
    builds: int = 0
    nsd_pct: float = math.nan
    nsd_own_pct: float = math.nan
    eav_fj: float = math.nan
    width_um: float = math.nan
    delays_ps: dict = field(default_factory=dict)
    delay_ps: float = math.nan
    delay_limit_ps: float = math.nan
    point: dict = field(default_factory=dict)
    stage: int = 0
    error: str = ""

    @property
    def balanced(self):
        return not self.error and self.input_mismatch_pct <= LIMIT_PCT

    @property
    def fast(self):
        return self.delay_ps <= self.delay_limit_ps

    @property
    def scored(self):
        return self.balanced and self.fast and math.isfinite(self.nsd_pct)


def snap(width):
    return int(round(width / GRID)) * GRID


def widths_of(point, balanced):
    """Widths in nm of every device of a grid point, with the NOR2 pmos of each pair given"""
    widths = {}
    for devices, width in ((NAND_N, point.nand_n), (NAND_P, point.nand_p), (NOR_N, point.nor_n),
                           (INVERTER_N, snap(INVERTER["n"] * point.inverter)),
                           (INVERTER_P, snap(INVERTER["p"] * point.inverter))):
        for device in devices:
            widths[device] = width
    widths.update(balanced)
    check_widths(widths)
    return widths


def check_widths(widths):
    missing = [device for device in DEVICES if device not in widths]
    if missing:
        raise SearchError(f"no width for {' '.join(missing)}")
    for device, width in widths.items():
        kind = TYPE[device]
        if not (isinstance(width, int) and LEAST[kind] <= width <= MOST[kind] and width % GRID == 0):
            raise SearchError(f"{device} width {width} nm is off the grid or outside "
                              f"{LEAST[kind]} to {MOST[kind]} nm")


WIDTH = re.compile(r"(\bw\s*=\s*)(\S+)", re.IGNORECASE)


def sized_netlist(text, widths):
    """The schematic netlist of the cell with the widths of its devices replaced"""
    seen = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        device = words[0][1:].upper() if words and words[0][0] in "xXmM" else None
        if device in widths:
            if len(WIDTH.findall(line)) != 1:
                raise SearchError(f"{device} has no single w= in {line!r}")
            line = WIDTH.sub(lambda match: f"{match.group(1)}{widths[device] / 1000:g}u", line)
            seen.add(device)
        lines.append(line)
    missing = sorted(set(widths) - seen)
    if missing:
        raise SearchError(f"the netlist has no device {' '.join(missing)}")
    return "\n".join(lines) + "\n"


def schematic_widths(text):
    """Widths in nm of the cell's devices, read from its schematic netlist"""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or words[0][1:].upper() not in DEVICES:
            continue
        match = WIDTH.search(line)
        if not match:
            raise SearchError(f"no width in {line!r}")
        try:
            found[words[0][1:].upper()] = round(balance.spice_number(match.group(2)) * 1e9)
        except balance.BalanceError as error:
            raise SearchError(f"{error} in {line!r}") from None
    missing = [device for device in DEVICES if device not in found]
    if missing:
        raise SearchError(f"the netlist has no device {' '.join(missing)}")
    return found


def pick(results):
    """The scored result of lowest NSD, earliest first where two are equal"""
    scored = [result for result in results if result.scored]
    if not scored:
        raise SearchError("no candidate has balanced inputs, outputs as fast as the PDK pair and an energy figure")
    return min(scored, key=lambda result: result.nsd_pct)


def neighbourhood(point, step):
    """Grid of three levels around a point, at the given steps, kept inside the width limits"""
    levels = {}
    for name in ("nand_n", "nand_p", "nor_n"):
        kind = "p" if name == "nand_p" else "n"
        value = getattr(point, name)
        levels[name] = sorted({min(MOST[kind], max(LEAST[kind], snap(value + sign * step[name])))
                               for sign in (-1, 0, 1)})
    least, most = LEAST["n"] / INVERTER["n"], MOST["p"] / INVERTER["p"]
    levels["inverter"] = sorted({round(min(most, max(least, point.inverter + sign * step["inverter"])), 4)
                                 for sign in (-1, 0, 1)})
    return [Point(*values) for values in itertools.product(*(levels[name] for name in
                                                             ("nand_n", "nand_p", "nor_n", "inverter")))]


def coarse_points():
    return [Point(*values) for values in itertools.product(*COARSE.values())]


def coarse_steps():
    return {name: (levels[1] - levels[0]) for name, levels in COARSE.items()}


def first_guess(point, ratio):
    """NOR2 pmos width that gives AF the gate capacitance of AT, from the unit capacitances"""
    width = snap(point.nand_p + (point.nand_n - point.nor_n) * ratio)
    width = min(MOST["p"], max(LEAST["p"], width))
    return {pair: width for pair in BALANCED}


# Unit gate capacitance

def unit_capacitance(corner, folder, kind):
    """Gate capacitance per um of one device type in its state at the spacer, in fF

    The pmos is on with drain and source at VDD, the nmos off with its drain at VDD.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(ngspice.header(corner), encoding="utf-8")
    # Take the devices as extracted, with pre_layout=0, whose gate overlap is smaller
    devices = {"p": "xp vdd g vdd vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0",
               "n": "xn vdd g 0 0 sg13_lv_nmos w=1u l=0.13u pre_layout=0"}
    deck = folder / f"unit_{kind}.sp"
    deck.write_text("\n".join([
        f"* gate capacitance of a 1 um {kind}mos at the spacer",
        f'.include "{header.resolve()}"',
        devices[kind],
        f"vvdd vdd 0 {corner.vdd}",
        f"vg g 0 dc 0 ac {balance.AMPLITUDE:g}",
        ".control", "set num_threads=1", "set numdgt=10",
        f"ac lin 1 {balance.FREQUENCY:g} {balance.FREQUENCY:g}",
        "let im_g = imag(i(vg))", "print im_g", "quit", ".endc", ".end"]) + "\n", encoding="utf-8")
    log = ngspice.run(deck, folder, SearchError)
    current = balance.parse_currents(log, ("G",))["G"]
    return balance.capacitance(current) * 1e15


# Delay

# Input edge, length of each spacer and data slot, and load, as in the energy bench's C0
DELAY_EDGE = 100
DELAY_SLOT = 2000
DELAY_LOAD = 10
VECTORS = ("11", "01", "10", "00")
INSTANCES = {
    CELL: ["xdut at af bt bf yt yf vdd vss owddl_and2"],
    "scwddl_and2": ["xtrue yt at bt vdd vss sg13g2_and2_1", "xfalse yf af bf vdd vss sg13g2_or2_1"],
}


def delay_names():
    return [f"delay_{edge}_{vector}" for vector in VECTORS for edge in ("rise", "fall")]


def delay_deck(design, header, netlists, vdd):
    """Transient deck of the output delays of a WDDL AND from the spacer to each vector and back"""
    slots = 2 * len(VECTORS) + 1
    stop = slots * DELAY_SLOT
    lines = [f"* {design} output delays at {DELAY_LOAD} fF with {DELAY_EDGE} ps input edges",
             f'.include "{header}"']
    lines += [f'.include "{netlist}"' for netlist in netlists]
    lines += INSTANCES[design]
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
              f"cyt yt 0 {DELAY_LOAD}f", f"cyf yf 0 {DELAY_LOAD}f"]

    # Drive each rail from the spacer to its value of every vector and back
    for index, rail in enumerate(("at", "af", "bt", "bf")):
        bit, true = index // 2, rail.endswith("t")
        points = ["0 0"]
        for number, vector in enumerate(VECTORS):
            if (vector[bit] == "1") != true:
                continue
            start = (2 * number + 1) * DELAY_SLOT
            points += [f"{start}p 0", f"{start + DELAY_EDGE}p {vdd:g}",
                       f"{start + DELAY_SLOT}p {vdd:g}", f"{start + DELAY_SLOT + DELAY_EDGE}p 0"]
        lines.append(f"v{rail} {rail} 0 pwl({' '.join(points)})")

    # Measure from the middle of each input edge to the middle of the output edge
    # A measure with trig at= gives the time from that moment to the target.
    lines += [".control", "set num_threads=1", "set numdgt=10", f"tran 1p {stop}p 0 5p"]
    for number, vector in enumerate(VECTORS):
        output = "yt" if vector == "11" else "yf"
        start = (2 * number + 1) * DELAY_SLOT
        for edge, moment, sense in (("rise", start, "rise"), ("fall", start + DELAY_SLOT, "fall")):
            name = f"delay_{edge}_{vector}"
            lines += [f"meas tran m_{name} trig at={moment + DELAY_EDGE / 2:g}p targ v({output}) "
                      f"val={vdd / 2:g} {sense}=1 td={moment}p",
                      f"let {name} = m_{name} * 1e12",
                      f"echo {name} = $&{name}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(design, header, netlists, vdd, folder):
    """Output delays in ps of one design, by edge and vector"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "delay.sp"
    deck.write_text(delay_deck(design, Path(header).resolve(), [Path(netlist).resolve() for netlist in netlists],
                               vdd), encoding="utf-8")
    log = ngspice.run(deck, folder, SearchError)
    found = ngspice.read_figures(log, delay_names(), SearchError)
    for name, value in found.items():
        if not 0 < value < DELAY_SLOT:
            raise SearchError(f"{design}: {name} is {value:g} ps, outside its slot")
    return found


# One candidate

def stage_root(folder, text):
    """A project root of its own for one candidate: its netlist and the sign-off set-up"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "build" / "netlist").mkdir(parents=True)
    (folder / "signoff").mkdir()
    for name in ("icduo.toml", "icduo.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    (folder / "build" / "netlist" / f"{CELL}.spice").write_text(text, encoding="utf-8")
    return folder


def build_and_extract(folder, text, log):
    """Draw and extract the cell in its own root and return the extracted netlist"""
    root = stage_root(folder, text)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    steps = {"build": [sys.executable, "-m", "icduo.cli", "build", CELL, "--root", str(root)],
             "extraction": ["signoff", "extract", "signoff/icduo.toml", CELL]}
    for step, command in steps.items():
        result = subprocess.run(command, cwd=root, env=env, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
        if result.returncode != 0:
            tail = (result.stdout + result.stderr).strip().splitlines()[-1:]
            raise SearchError(f"the {step} failed: {' '.join(tail)}")
    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        raise SearchError(f"signoff extract wrote no {netlist}")
    return netlist


def layout_width(root):
    lef = Path(root) / "build" / "lef" / f"{CELL}.lef"
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY", lef.read_text(encoding="utf-8"), re.MULTILINE)
    if not match:
        raise SearchError(f"no SIZE in {lef}")
    return float(match.group(1))


def evaluate(name, point, guess, source, folder, units, header, with_energy=True):
    """Build one candidate, trim its input pairs and score it"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = Result(name, {}, point=vars(point))
    balanced = dict(guess)
    try:
        with open(folder / "search.log", "w", encoding="utf-8") as log:
            for attempt in range(TRIMS + 1):
                widths = widths_of(point, {BALANCED[pair]: width for pair, width in balanced.items()})
                root = folder / "root"
                netlist = build_and_extract(root, sized_netlist(source, widths), log)
                result.widths, result.builds = widths, attempt + 1
                figures = balance.run(CELL, netlist, header, units["vdd"], folder / f"balance_{attempt}")
                result.capacitance_ff = {net: figures[f"c_{net.lower()}_ff"]
                                         for pair in PAIRS.values() for net in pair}
                result.input_mismatch_pct = figures["input_mismatch_pct"]
                result.output_mismatch_pct = figures["mismatch_pct"]
                result.width_um = layout_width(root)
                log.write(f"attempt {attempt}: {widths} inputs {result.capacitance_ff} "
                          f"worst {result.input_mismatch_pct:.3f}%\n")
                if result.input_mismatch_pct <= TRIM_TARGET_PCT or attempt == TRIMS:
                    break

                # Move each NOR2 pmos by the missing capacitance of its pair
                for pair, (true, false) in PAIRS.items():
                    missing = result.capacitance_ff[true] - result.capacitance_ff[false]
                    width = snap(balanced[pair] + 1000 * missing / units["p"])
                    balanced[pair] = min(MOST["p"], max(LEAST["p"], width))

            # Time the outputs against the WDDL pair of PDK cells
            if result.balanced:
                result.delays_ps = delays(CELL, header, [netlist], units["vdd"], folder / "delay")
                result.delay_ps = max(result.delays_ps.values())
                result.delay_limit_ps = units["delay_ps"]

            if with_energy and result.balanced and result.fast:
                shown = score(netlist, folder / "energy", (LOAD,))
                figures = shown[LOAD]
                result.nsd_pct, result.nsd_own_pct, result.eav_fj = (
                    figures["inputs"].nsd_pct, figures["own"].nsd_pct, figures["inputs"].eav)
    except (SearchError, balance.BalanceError, energy.EnergyError, ngspice.NgspiceError) as error:
        result.error = str(error)
    print(f"owddl search: {name} {describe(result)}", file=sys.stderr, flush=True)
    return result


def describe(result):
    if result.error:
        return f"failed: {result.error}"
    text = f"inputs {result.input_mismatch_pct:.2f}% after {result.builds} builds"
    if math.isfinite(result.delay_ps):
        text += f", slowest output {result.delay_ps:.1f} ps"
    if math.isfinite(result.nsd_pct):
        text += f", NSD {result.nsd_pct:.3f}% with inputs, {result.nsd_own_pct:.3f}% own"
    return text


def score(netlist, folder, loads, corner=CORNER, design=CELL):
    """Energy figures of one design of the energy bench with the given owddl_and2, by load case"""
    folder = Path(folder)
    cells = folder / "cells"
    if cells.exists():
        shutil.rmtree(cells)
    cells.mkdir(parents=True)
    for cell in energy.CELLS:
        source = Path(netlist) if cell == CELL else EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise SearchError(f"no extracted netlist {source}; run make extract first")
        shutil.copy(source, cells / f"{cell}.spice")
    runs = energy.simulate([(design, load) for load in loads], cells, corner_named(corner),
                           folder / corner, jobs=1)
    return {run.load: {"own": energy.figures(run.supply), "inputs": energy.figures(run.total)}
            for run in runs}


def corner_named(name):
    for corner in ngspice.corners(error=SearchError):
        if corner.name == name:
            return corner
    raise SearchError(f"the specification has no corner {name}")


# The search

def search(jobs, stages=STAGES, folder=RUNS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        source = SOURCE.read_text(encoding="utf-8")
    except OSError as error:
        raise SearchError(f"the schematic netlist cannot be read: {error}; run make netlist") from None
    schematic_widths(source)
    corner = corner_named(CORNER)
    header = folder / "corner.spice"
    header.write_text(ngspice.header(corner), encoding="utf-8")
    units = {kind: unit_capacitance(corner, folder / "unit", kind) for kind in ("n", "p")}
    units["vdd"] = corner.vdd
    kit = delays("scwddl_and2", header, [EXTRACTED / f"{cell}.spice" for cell in ("sg13g2_and2_1", "sg13g2_or2_1")],
                 corner.vdd, folder / "delay_scwddl_and2")
    units["delay_ps"] = max(kit.values())
    units["scwddl_delays_ps"] = kit
    print(f"owddl search: gate capacitance per um at the spacer, pmos {units['p']:.4f} fF, "
          f"nmos {units['n']:.4f} fF; slowest output of the PDK pair {units['delay_ps']:.1f} ps",
          file=sys.stderr, flush=True)
    ratio = units["n"] / units["p"]

    # Stages of three-level grids, each around the best of the one before at half its steps
    results, tried = [], {}
    points, steps = coarse_points(), coarse_steps()
    for stage in range(stages):
        fresh = [point for point in points if point.key() not in tried]
        print(f"owddl search: stage {stage + 1}, {len(fresh)} new of {len(points)} points, "
              f"{jobs} at once", file=sys.stderr, flush=True)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            futures = {point.key(): pool.submit(evaluate, point.key(), point, first_guess(point, ratio),
                                                source, folder / "candidates" / point.key(), units, header)
                       for point in fresh}
            for key, future in futures.items():
                tried[key] = future.result()
                tried[key].stage = stage + 1
                results.append(tried[key])
        best = pick(results)
        best_point = point_of(best)
        steps = {name: (step / 2 if name == "inverter" else max(GRID, snap(step / 2)))
                 for name, step in steps.items()}
        points = neighbourhood(best_point, steps)
    best = pick(results)
    return units, results, best


def point_of(result):
    return Point(**result.point)


# Before and after, at every load case

def compare(best, jobs, folder=RUNS):
    """NSD of the first sizes, the chosen sizes and the WDDL pair of PDK cells at every load case"""
    folder = Path(folder)
    source = SOURCE.read_text(encoding="utf-8")
    loads = tuple(energy.LOADS)
    compared = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        futures = {label: pool.submit(final_case, label, widths, source, folder / "final" / label, loads)
                   for label, widths in (("first", FIRST), ("chosen", best.widths))}
        futures["scwddl_and2"] = pool.submit(score, EXTRACTED / f"{CELL}.spice", folder / "final" / "scwddl_and2",
                                             loads, design="scwddl_and2")
        for label, future in futures.items():
            compared[label] = future.result()
    return compared


def final_case(label, widths, source, folder, loads):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "build.log", "w", encoding="utf-8") as log:
        netlist = build_and_extract(folder / "root", sized_netlist(source, widths), log)
    figures = score(netlist, folder / "energy", loads)
    print(f"owddl search: {label} sizes, " + ", ".join(
        f"{load} NSD {figures[load]['inputs'].nsd_pct:.3f}%" for load in loads), file=sys.stderr, flush=True)
    return figures


# Report

def save(path, units, results, best, compared, run):
    """Write the search's results as JSON, from which the report is made"""
    data = {
        "run": run,
        "units": units,
        "results": [vars(result) for result in results],
        "best": best.name,
        "compared": {label: {load: {kind: vars(entry) for kind, entry in kinds.items()}
                             for load, kinds in loads.items()}
                     for label, loads in compared.items()},
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n", encoding="utf-8")


def markdown(data, command=COMMAND):
    results = data["results"]
    chosen = [result for result in results if result["name"] == data["best"]]
    if len(chosen) != 1:
        raise SearchError(f"the results hold {len(chosen)} candidates named {data['best']}, not one")
    best = chosen[0]
    units = data["units"]
    compared = data["compared"]
    scored = [result for result in results if math.isfinite(result["nsd_pct"]) and not result["error"]
              and result["input_mismatch_pct"] <= LIMIT_PCT and result["delay_ps"] <= result["delay_limit_ps"]]
    stages = sorted({result["stage"] for result in results})
    grid = ", ".join(f"{name} {' '.join(format(level, 'g') for level in levels)}"
                     for name, levels in COARSE.items())

    lines = [
        "# owddl_and2 size search",
        "",
        f"<!-- generated by python3 -m icduo.measure.owddl_search ({command}), do not edit -->",
        "",
        "The widths of owddl_and2 come from a search that minimises the NSD of E_k + Ein_k of the energy "
        f"bench's owddl_and2 design at matched load and {CORNER}, with both input pairs balanced. "
        f"This report was written by `python3 -m icduo.measure.owddl_search`, which `{command}` runs. "
        f"Its run of {data['run']['date']} tried {len(results)} candidates in {len(stages)} stages, "
        f"{data['run']['jobs']} at once on {data['run']['cores']} cores, in {data['run']['minutes']:.0f} minutes.",
        "",
        "## Method",
        "",
        "Every candidate is drawn by the synthesiser and extracted by `signoff extract` in a folder of its own, "
        "and is simulated from its extracted netlist. The layout moves the input pairs by several percent "
        "(the wiring of AT and AF differed by 0.11 fF in the first sizes), so a search on the schematic netlist "
        "would choose widths whose input pairs the extracted cell does not keep. The synthesiser draws owddl_and2 "
        "in a median of 9.5 s (`make benchmark`), which is less than a candidate's simulations take. A candidate "
        "that the synthesiser cannot route is listed with the synthesiser's error.",
        "",
        "| Step | Rule |",
        "|---|---|",
        f"| Grid | three levels of each variable, {grid} (nm, inverter as a scale of 0.74 and 1.12 um) |",
        f"| Stages | {STAGES}, each a three-level grid around the best point of the stage before at half its steps |",
        "| Inverters | MNIT = MNIF and MPIT = MPIF |",
        "| NAND2 (true rail) | MNAT = MNBT and MPAT = MPBT |",
        "| NOR2 (false rail) | MNAF = MNBF, while MPAF and MPBF are set by the input balance |",
        f"| Widths | {LEAST['n']} nm to {MOST['n']} nm (nmos) and {LEAST['p']} nm to {MOST['p']} nm (pmos), "
        f"on a {GRID} nm grid, so that no device folds |",
        f"| Input balance | MPAF and MPBF start from the unit gate capacitances below and are moved by the "
        f"measured difference of their pair, until the worst pair is at most {TRIM_TARGET_PCT:g}% or after "
        f"{TRIMS} rebuilds |",
        f"| Candidate kept | worst input pair at most {LIMIT_PCT:g}% on the extracted cell at {CORNER}, and no output "
        f"slower than the slowest output of the WDDL pair of PDK cells ({units['delay_ps']:.1f} ps) |",
        f"| Cost | NSD of E_k + Ein_k, {LOAD} load, {CORNER}, 10 ps maximum step, walk of the energy bench |",
        "| Runs | one ngspice process with one thread per run, one folder per candidate, no random draw |",
        "",
        f"The unit gate capacitances at the spacer ({CORNER}, 1 um, L = 0.13 um) were {units['p']:.4f} fF "
        f"for a pmos that is on and {units['n']:.4f} fF for an nmos that is off with its drain at VDD.",
        "",
        "Smaller compound gates lower the NSD because they shrink the data-dependent charge of the stack "
        "nodes and the Miller charge of the inputs, while the 10 fF loads hold Eav, so the search is bound "
        f"by delay. Each candidate's outputs are timed on its extracted netlist at {CORNER} with "
        f"{DELAY_LOAD} fF on each output and {DELAY_EDGE} ps input edges, from the spacer to each of the four "
        "vectors and back, between the middle of the input edge and the middle of the output edge. "
        "The slowest of these eight delays may not exceed the slowest of the WDDL pair of PDK cells "
        "(sg13g2_and2_1 and sg13g2_or2_1, extracted) on the same deck:",
        "",
        "| Delay | " + " | ".join(VECTORS) + " |",
        "|---|" + "---|" * len(VECTORS),
    ]
    for edge in ("rise", "fall"):
        lines.append(f"| PDK pair, output {edge} (ps) | " + " | ".join(
            f"{units['scwddl_delays_ps'][f'delay_{edge}_{vector}']:.1f}" for vector in VECTORS) + " |")
    lines += [
        "",
        "## Result",
        "",
        f"The search chose {best['name']}. Its layout is {best['width_um']:.2f} um wide.",
        "",
        "| Device | Rail | First W (um) | Chosen W (um) |",
        "|---|---|---|---|",
    ]
    for device in sorted(DEVICES, key=lambda name: (name[-1] == "F", name)):
        rail = "true" if device.endswith("T") else "false"
        lines.append(f"| {device} | {rail} | {FIRST[device] / 1000:.2f} | {best['widths'][device] / 1000:.2f} |")

    lines += ["", f"Input capacitance of the chosen cell at {CORNER} (balance method, extracted):", "",
              "| Pair | C(T) (fF) | C(F) (fF) | Mismatch (%) |", "|---|---|---|---|"]
    for pair, (true, false) in PAIRS.items():
        c_true, c_false = best["capacitance_ff"][true], best["capacitance_ff"][false]
        lines.append(f"| {pair} | {c_true:.3f} | {c_false:.3f} | {balance.mismatch_pct(c_true, c_false):.2f} |")

    lines += ["", f"NSD before and after the search at every load case, {CORNER}, extracted cells:", "",
              "| Load | First sizes, E_k + Ein_k (%) | Chosen, E_k + Ein_k (%) | scwddl_and2, E_k + Ein_k (%) "
              "| First sizes, E_k (%) | Chosen, E_k (%) | scwddl_and2, E_k (%) |",
              "|---|---|---|---|---|---|---|"]
    for load in energy.LOADS:
        row = [compared[label][load][kind]["nsd_pct"] for kind in ("inputs", "own")
               for label in ("first", "chosen", "scwddl_and2")]
        lines.append(f"| {load} | " + " | ".join(f"{value:.3f}" for value in row) + " |")

    lines += ["", "## Candidates", "",
              f"{len(scored)} of {len(results)} candidates kept their input pairs within {LIMIT_PCT:g}% and their "
              "outputs as fast as the PDK pair, and were scored. "
              "Widths are in nm, NSD and mismatch in %, Eav in fJ.", "",
              "| Stage | Candidate | NAND2 n | NAND2 p | NOR2 n | MPAF | MPBF | Inverter n/p | Builds "
              "| Inputs | Slowest output (ps) | NSD E_k + Ein_k | NSD E_k | Eav | Note |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda result: (result["stage"], result["name"])):
        widths = result["widths"]
        cells = [str(result["stage"]), result["name"]]
        if widths:
            cells += [str(widths[name]) for name in ("MNAT", "MPAT", "MNAF", "MPAF", "MPBF")]
            cells.append(f"{widths['MNIT']}/{widths['MPIT']}")
        else:
            cells += [""] * 6
        cells.append(str(result["builds"]))
        for name, form in (("input_mismatch_pct", ".2f"), ("delay_ps", ".1f"), ("nsd_pct", ".3f"),
                           ("nsd_own_pct", ".3f"), ("eav_fj", ".2f")):
            value = result[name]
            cells.append(format(value, form) if value is not None and math.isfinite(value) else "")
        note = result["error"] or ("chosen" if result["name"] == best["name"] else "")
        if not result["error"] and result["input_mismatch_pct"] > LIMIT_PCT:
            note = "inputs not balanced"
        elif not result["error"] and result["delay_ps"] > result["delay_limit_ps"]:
            note = "slower than the PDK pair"
        cells.append(note.replace("|", "/"))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.owddl_search",
        description="Size search of owddl_and2 on extracted candidates: the NSD of E_k + Ein_k "
                    "at matched load and tt, with both input pairs balanced.")
    parser.add_argument("--jobs", type=int, default=energy.default_jobs(), help="candidates at once")
    parser.add_argument("--stages", type=int, default=STAGES)
    parser.add_argument("--dir", type=Path, default=RUNS)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the results.json of an earlier search")
    options = parser.parse_args(argv)
    results_file = options.dir / "results.json"
    try:
        if not options.report_only:
            started = time.time()
            units, results, best = search(options.jobs, options.stages, options.dir)
            compared = compare(best, options.jobs, options.dir)
            run = {"date": time.strftime("%Y-%m-%d", time.gmtime(started)), "jobs": options.jobs,
                   "cores": os.cpu_count(), "minutes": round((time.time() - started) / 60, 1)}
            save(results_file, units, results, best, compared, run)
        try:
            data = json.loads(results_file.read_text(encoding="utf-8"))
        except (OSError, ValueError) as error:
            raise SearchError(f"the results cannot be read: {error}") from None
        try:
            text = markdown(data)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SearchError(f"the results are incomplete: {error!r}") from None
        options.report.write_text(text, encoding="utf-8")
    except (SearchError, energy.EnergyError, ngspice.NgspiceError, balance.BalanceError) as error:
        print(f"owddl search failed: {error}", file=sys.stderr)
        return 1
    print(f"owddl search: chose {data['best']}, wrote {options.report}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
