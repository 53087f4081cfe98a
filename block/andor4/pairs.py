"""andor4 pair capacitance"""

import argparse
import datetime
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "build" / "block"
EXTRACTED = ROOT / "build" / "extracted"
REPORT = ROOT / "doc" / "andor4_pairs.md"
KIT = "ihp-sg13g2"

STAGES = ("ab", "o", "y")
BITS = range(4)
PAIRS = tuple((f"{stage}t{bit}", f"{stage}f{bit}") for bit in BITS for stage in STAGES)

# Metal text layers that Magic's IHP tech reads as labels
TEXT_LAYERS = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
FLAT_CELL = "andor4_flat"

# Magic's figure, less the cells' own pin-net capacitance, must be at least 0.95 and less than 1.9
# times OpenRCX's. Magic's IHP rules give about 1.7 to 2 times as much per length as the platform's
# RCX rules for an isolated Metal2 or Metal3 wire and for coupling at minimum spacing, and the ratio
# of a whole net depends on what surrounds it. The long pairs of the routed trial blocks read 1.04
# to 1.73, and the band keeps about 10% from both. It is exactly a factor of 2 wide, so no value can
# pass together with its double.
RATIO_LOW = 0.95
RATIO_HIGH = 1.9

# Each tool run is one thread and normally takes seconds, so these only stop a hung run
OPENROAD_TIMEOUT = 300
MAGIC_TIMEOUT = 300

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPEF_CAP_UNITS = {"PF": 1e3, "FF": 1.0, "NF": 1e6, "UF": 1e9}


class PairsError(Exception):
    pass


@dataclass
class Segment:
    layer: str
    start: tuple
    end: tuple

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])


@dataclass
class Net:
    name: str
    pins: list
    segments: list


@dataclass
class Design:
    units: int
    components: dict
    nets: dict

    def length(self, name):
        """Routed centre-line length of a net in um, without vias and patches"""
        return sum(segment.length for segment in self.net(name).segments) / self.units

    def net(self, name):
        if name not in self.nets:
            raise PairsError(f"the DEF has no net {name}")
        return self.nets[name]


@dataclass
class Row:
    true: str
    false: str
    ct: float
    cf: float
    length_t: float
    length_f: float

    @property
    def mismatch(self):
        return mismatch(self.ct, self.cf)

    @property
    def length(self):
        return self.length_t + self.length_f


@dataclass
class Rail:
    name: str
    magic: float
    cells: float
    rcx: float

    @property
    def remainder(self):
        return self.magic - self.cells

    @property
    def ratio(self):
        return self.remainder / self.rcx


@dataclass
class CrossCheck:
    row: Row
    true: Rail
    false: Rail
    reason: str

    @property
    def passed(self):
        return agrees(self.true.remainder, self.false.remainder, self.row.ct, self.row.cf)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PairsError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise PairsError(f"{what}: {text!r} is not a finite number")
    return value


def spice_number(text, what):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.lower())
    if not found:
        raise PairsError(f"{what}: {text!r} is not a number")
    return float(found[1]) * SPICE_SCALE.get(found[2], 1.0)


# Figures

def mismatch(ct, cf):
    """Mismatch of a pair in percent of the larger rail"""
    if not (ct > 0 and cf > 0):
        raise PairsError(f"a pair needs two positive capacitances, not {ct} and {cf}")
    return 100 * abs(ct - cf) / max(ct, cf)


def worst(rows):
    if not rows:
        raise PairsError("there are no pairs")
    return max(rows, key=lambda row: row.mismatch)


def median_mismatch(rows):
    if not rows:
        raise PairsError("there are no pairs")
    return statistics.median(row.mismatch for row in rows)


def within_band(magic, rcx):
    """Whether Magic's remainder is within the expected band of OpenRCX's figure"""
    if not rcx > 0:
        raise PairsError(f"OpenRCX gives {rcx} fF")
    return RATIO_LOW <= magic / rcx < RATIO_HIGH


def agrees(magic_t, magic_f, rcx_t, rcx_f):
    """Magic's Ct and Cf each in the band of OpenRCX's figure on the same rail"""
    return within_band(magic_t, rcx_t) and within_band(magic_f, rcx_f)


def exchange_shows(magic_t, magic_f, rcx_t, rcx_f):
    """Whether the comparison fails when Magic's rails are exchanged"""
    return not agrees(magic_f, magic_t, rcx_t, rcx_f)


def cross_check_pair(rows, remainders):
    """Longest pair, by summed length, on which an exchange of the rails would be caught"""
    ranked = sorted(rows, key=lambda row: row.length, reverse=True)
    for place, row in enumerate(ranked):
        if exchange_shows(remainders[row.true], remainders[row.false], row.ct, row.cf):
            if place == 0:
                return row, "the longest pair"
            skipped = [f"{each.true}/{each.false}" for each in ranked[:place]]
            listed = skipped[0] if len(skipped) == 1 else ", ".join(skipped[:-1]) + " and " + skipped[-1]
            return row, (f"the longest pair whose rails differ enough for an exchange to fail the "
                         f"comparison. The longer {listed} would still pass with Ct and Cf exchanged")
    raise PairsError("no pair has rails that differ enough for an exchange of Ct and Cf to fail "
                     "the comparison")


# SPEF

def read_spef(path):
    """Total capacitance of every net in fF, from the D_NET lines, checked against the CAP sections"""
    path = Path(path)
    if not path.is_file():
        raise PairsError(f"{path}: no SPEF")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    if not lines or not lines[0].startswith("*SPEF"):
        raise PairsError(f"{path}: not a SPEF file")

    # Walk the header, the name map and each net's own CAP section
    scale = None
    names = {}
    totals = {}
    summed = {}
    net = None
    part = None
    for index, raw in enumerate(lines, 1):
        where = f"{path.name} line {index}"
        fields = raw.split("//")[0].split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in SPEF_CAP_UNITS:
                raise PairsError(f"{where}: unreadable *C_UNIT line {raw.strip()!r}")
            scale = number(fields[1], where) * SPEF_CAP_UNITS[fields[2].upper()]
        elif keyword == "*NAME_MAP":
            part = "map"
        elif keyword == "*D_NET":
            if scale is None:
                raise PairsError(f"{where}: a *D_NET comes before *C_UNIT")
            if len(fields) != 3:
                raise PairsError(f"{where}: unreadable *D_NET line {raw.strip()!r}")
            net = names.get(fields[1], fields[1])
            if net in totals:
                raise PairsError(f"{where}: net {net} has a second *D_NET")
            totals[net] = number(fields[2], where) * scale
            summed[net] = 0.0
            part = None
        elif keyword == "*CAP":
            if net is None:
                raise PairsError(f"{where}: *CAP outside a *D_NET")
            part = "cap"
        elif keyword == "*END":
            net = None
            part = None
        elif keyword.startswith("*") and keyword[1:2].isalpha():
            part = None
        elif part == "map":
            if len(fields) != 2 or not keyword[1:].isdigit():
                raise PairsError(f"{where}: unreadable name map line {raw.strip()!r}")
            names[keyword] = fields[1]
        elif part == "cap":
            if not keyword.isdigit() or len(fields) not in (3, 4):
                raise PairsError(f"{where}: unreadable *CAP line {raw.strip()!r}")
            summed[net] += number(fields[-1], where) * scale
    if not totals:
        raise PairsError(f"{path}: no *D_NET lines")

    # Each net's own CAP entries must add up to its D_NET total
    for net, total in totals.items():
        if abs(summed[net] - total) > 1e-3 + 1e-3 * total:
            raise PairsError(f"{path}: net {net} has a *D_NET total of {total:.4f} fF but its "
                             f"*CAP entries add up to {summed[net]:.4f} fF")
    return totals


def pair_rows(totals, design):
    rows = []
    for true, false in PAIRS:
        for name in (true, false):
            if name not in totals:
                raise PairsError(f"the SPEF has no net {name}")
            if not totals[name] > 0:
                raise PairsError(f"the SPEF gives net {name} a capacitance of {totals[name]} fF")
        rows.append(Row(true, false, totals[true], totals[false],
                        design.length(true), design.length(false)))
    return rows


# DEF

def read_def(path):
    """Units, component masters, and the pins and routed segments of every net"""
    path = Path(path)
    if not path.is_file():
        raise PairsError(f"{path}: no DEF")
    text = path.read_text(encoding="utf-8", errors="replace")
    found = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not found:
        raise PairsError(f"{path}: no UNITS DISTANCE MICRONS line")
    units = int(found[1])

    components = {}
    for statement in section(text, "COMPONENTS", path):
        fields = statement.split()
        if len(fields) >= 3 and fields[0] == "-":
            components[fields[1]] = fields[2]

    nets = {}
    for statement in section(text, "NETS", path):
        try:
            net = read_net(statement.split(), path)
        except (ValueError, IndexError):
            raise PairsError(f"{path}: unreadable net statement {statement[:60]!r}") from None
        if net:
            nets[net.name] = net
    return Design(units, components, nets)


def section(text, name, path):
    found = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not found:
        raise PairsError(f"{path}: no {name} section")
    return [statement.strip() for statement in found[1].split(";") if statement.strip()]


def read_net(tokens, path):
    if len(tokens) < 2 or tokens[0] != "-":
        return None
    name = tokens[1]
    pins = []
    segments = []
    index = 2

    # Read the connections
    while index < len(tokens) and tokens[index] == "(":
        end = tokens.index(")", index)
        pins.append(tuple(tokens[index + 1:index + 3]))
        index = end + 1

    # Follow the routing, one wire after each ROUTED, FIXED, COVER or NEW
    layer = None
    last = None
    while index < len(tokens):
        token = tokens[index]
        if token == "+":
            layer = None
            if index + 1 < len(tokens) and tokens[index + 1] in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
                index += 2
                layer, last = tokens[index] if index < len(tokens) else None, None
            index += 1
        elif token == "NEW" and layer is not None:
            layer, last = tokens[index + 1], None
            index += 2
        elif layer is None:
            index += 1
        elif token == "(":
            end = tokens.index(")", index)
            point = tokens[index + 1:end]
            if len(point) not in (2, 3):
                raise PairsError(f"{path}: net {name} has an unreadable point ( {' '.join(point)} )")
            x = last[0] if point[0] == "*" and last else int(number(point[0], f"{path}: net {name}"))
            y = last[1] if point[1] == "*" and last else int(number(point[1], f"{path}: net {name}"))
            if last is not None:
                segments.append(Segment(layer, last, (x, y)))
            last = (x, y)
            index = end + 1
        elif token in ("RECT", "VIRTUAL"):
            end = tokens.index(")", index)
            index = end + 1
            last = None if token == "VIRTUAL" else last
        elif token in ("MASK", "STYLE", "TAPERRULE", "SHAPE"):
            index += 2
        elif token == "TAPER":
            index += 1
        else:
            # A via ends the wire's known layer; what follows it is counted but not labelled
            layer = "via:" + token
            index += 1
    return Net(name, pins, segments)


def label_point(design, name):
    """Layer and point in um at the middle of the longest labelled-layer segment of a net"""
    segments = [segment for segment in design.net(name).segments
                if segment.layer in TEXT_LAYERS and segment.length > 0]
    if not segments:
        raise PairsError(f"net {name} has no routed segment on {', '.join(TEXT_LAYERS)}")
    longest = max(segments, key=lambda segment: segment.length)
    x = (longest.start[0] + longest.end[0]) / 2 / design.units
    y = (longest.start[1] + longest.end[1]) / 2 / design.units
    return longest.layer, round(x, 3), round(y, 3)


# Cell netlists

def net_capacitance(lines, net, what):
    """Sum of every capacitor with one end on the net, in fF"""
    total = 0.0
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and net in fields[1:3] and fields[1] != fields[2]:
            total += spice_number(fields[3], f"{what}, {fields[0]}") * 1e15
    return total


def spice_lines(path):
    path = Path(path)
    if not path.is_file():
        raise PairsError(f"{path}: missing")
    return [line for line in path.read_text(encoding="utf-8", errors="replace").splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def cell_pin_capacitance(design, name, extracted=EXTRACTED):
    """Capacitance that the extracted cells give the pins of a net, in fF"""
    total = 0.0
    for instance, pin in design.net(name).pins:
        if instance == "PIN":
            continue
        master = design.components.get(instance)
        if master is None:
            raise PairsError(f"net {name} connects {instance}, which the DEF does not place")
        path = Path(extracted) / f"{master}.spice"
        value = net_capacitance(spice_lines(path), pin, str(path))
        if not value > 0:
            raise PairsError(f"{path} gives pin {pin} no capacitance")
        total += value
    return total


# Tool runs

def flow_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PairsError("FLOW_HOME is not set")
    path = Path(home) / "platforms" / KIT
    if not (path / "rcx_patterns.rules").is_file():
        raise PairsError(f"{path / 'rcx_patterns.rules'}: missing (set FLOW_HOME)")
    return path


def magic_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PairsError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise PairsError(f"{path}: missing")
    return path


def run_tool(command, folder, log, timeout, what):
    print(f"  {what}: {shlex.join(str(part) for part in command)}", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise PairsError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise PairsError(f"{what} did not finish in {timeout} s, see {folder / log}") from None
    seconds = time.monotonic() - start
    (folder / log).write_text(done.stdout, encoding="utf-8")
    if done.returncode != 0:
        raise PairsError(f"{what} exited with {done.returncode}, see {folder / log}")
    print(f"  {what} took {seconds:.1f} s", flush=True)
    return done.stdout, seconds


def fresh_folder(folder):
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run_openrcx(odb, folder):
    folder = fresh_folder(folder)
    spef = folder / "andor4.spef"
    rules = flow_platform() / "rcx_patterns.rules"
    script = folder / "rcx.tcl"
    script.write_text(
        f"read_db {{{Path(odb).resolve()}}}\n"
        "set_thread_count 1\n"
        "define_process_corner -ext_model_index 0 X\n"
        f"extract_parasitics -ext_model_file {{{rules}}}\n"
        f"write_spef {{{spef}}}\n"
        "exit 0\n", encoding="utf-8")
    _, seconds = run_tool(["openroad", "-exit", "-no_init", "-threads", "1", script.name],
                          folder, "rcx.log", OPENROAD_TIMEOUT, "OpenRCX")
    return spef, seconds


def labelled_gds(gds, labels, out):
    """A flat copy of the block whose only labels are the given nets, so Magic names them"""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PairsError(f"{gds} has {len(tops)} top cells")
    top = tops[0]

    # Drop every text, since like-named cell pins would join unrelated nets once flat
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            cell.shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    top.name = FLAT_CELL

    # Label each chosen wire
    for name, (layer, x, y) in labels.items():
        top.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(db.DText(name, x, y))
    layout.write(str(out))


def run_magic(gds, labels, folder):
    folder = fresh_folder(folder)
    labelled = folder / "labelled.gds"
    labelled_gds(gds, labels, labelled)
    script = folder / "extract.tcl"
    script.write_text(
        "crashbackups stop\n"
        "if {[catch {\n"
        "drc off\n"
        f"gds read {labelled.name}\n"
        f"if {{[cellname list exists {FLAT_CELL}] eq 0}} {{ error {{no cell {FLAT_CELL} in the GDS}} }}\n"
        f"load {FLAT_CELL}\n"
        "select top cell\n"
        "extract do local\n"
        "extract all\n"
        "ext2spice hierarchy off\n"
        "ext2spice cthresh 0\n"
        f"ext2spice -o {FLAT_CELL}.spice\n"
        "} problem]} { puts \"Error: $problem\" } else { puts \"SCRIPT FINISHED\" }\n"
        "quit -noprompt\n", encoding="utf-8")
    text, seconds = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), script.name],
                             folder, "extract.log", MAGIC_TIMEOUT, "Magic")
    if not re.search(r"^SCRIPT FINISHED$", text, re.M):
        raise PairsError(f"Magic stopped early, see {folder / 'extract.log'}")
    lines = spice_lines(folder / f"{FLAT_CELL}.spice")
    totals = {}
    for name in labels:
        totals[name] = net_capacitance(lines, name, f"Magic's net {name}")
        if not totals[name] > 0:
            raise PairsError(f"Magic's netlist has no capacitance on {name}; the label at "
                             f"{labels[name]} may have missed its wire")
    return totals, seconds


# Report

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def outside_phrase(count):
    if count == 0:
        return "all of them lie inside the band"
    if count == 1:
        return "one of them lies outside it"
    return f"{count} of them lie outside it"


def write_report(rows, checks, ratios, command, times, block, spef, report=REPORT):
    worst_row = worst(rows)
    longest = max(rows, key=lambda row: row.length)
    low_net = min(ratios, key=ratios.get)
    high_net = max(ratios, key=ratios.get)
    outside = sum(not RATIO_LOW <= ratio < RATIO_HIGH for ratio in ratios.values())
    lines = [
        f"Generated by `block/andor4/pairs.py` on {datetime.date.today().isoformat()} with "
        f"`{command}`. If you change the cells or the flow, run `make block` and then that command "
        "again rather than editing this file.",
        "",
        "# andor4 pair capacitance",
        "",
        f"OpenRCX extracts the routed block (`{shown(block / 'andor4.odb')}`) with the platform's "
        f"`rcx_patterns.rules` and writes `{shown(spef)}`. Ct and Cf are the total capacitance of the "
        "true and the false net of each pair, which is the routed wire to ground plus its coupling to "
        "every other net. Cell pin and cell-internal capacitance are not included, so the figures "
        "measure the routing alone. The mismatch is 100 |Ct - Cf| / max(Ct, Cf). The lengths are the routed "
        "centre lines of each net in the DEF, without vias and patches, and pairs are ranked by the "
        "sum of their two lengths. No limit applies to these figures.",
        "",
        "| Pair | Ct (fF) | Cf (fF) | Mismatch (%) | True length (um) | False length (um) | "
        "Summed length (um) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.true}/{row.false} | {row.ct:.3f} | {row.cf:.3f} | {row.mismatch:.2f} | "
                     f"{row.length_t:.2f} | {row.length_f:.2f} | {row.length:.2f} |")
    lines += [
        "",
        f"The worst pair is {worst_row.true}/{worst_row.false} with a mismatch of "
        f"{worst_row.mismatch:.2f}%. The median mismatch of the {len(rows)} pairs is "
        f"{median_mismatch(rows):.2f}%. The longest pair is {longest.true}/{longest.false} with "
        f"{longest.length:.2f} um of routed wire.",
        "",
        "## Cross-check with Magic",
        "",
        f"Magic extracts a flat copy of `{shown(block / 'andor4.gds')}` with coupling capacitance "
        "(cthresh 0). Every text is removed from the copy first, and each net of the pairs is "
        "labelled at the middle of its longest routed segment. Magic also counts the driver's output "
        "strap and the receiver's input shapes inside the cells, which OpenRCX leaves out, so the "
        "capacitance that `build/extracted` gives those cell pins is subtracted from Magic's total. "
        "A net that ends at a block pin has no receiver. The remainder of each rail is compared with "
        "OpenRCX's figure for the same rail.",
        "",
        f"The remainder must be at least {RATIO_LOW:g} and less than {RATIO_HIGH:g} times OpenRCX's "
        "figure. Magic's IHP rules give about 1.7 to 2 times as much capacitance per length as the "
        "platform's RCX rules for an isolated Metal2 or Metal3 wire and for coupling at minimum "
        "spacing, and the ratio of a whole net depends on what surrounds its wires. Because the band "
        "is exactly a factor of 2 wide, a "
        "value that passes fails when it is doubled or halved. The band applies to the checked pairs "
        f"only. Over all {len(ratios)} nets of the pairs the ratio runs from {ratios[low_net]:.2f} "
        f"({low_net}) to {ratios[high_net]:.2f} ({high_net}), and "
        f"{outside_phrase(outside)}.",
        "",
        " ".join(f"{check.row.true}/{check.row.false} is checked as {check.reason}." for check in checks),
        "",
        "| Net | Magic total (fF) | Cell pins (fF) | Magic less cells (fF) | OpenRCX (fF) | Ratio | "
        "Ratio with the rails exchanged |",
        "|---|---|---|---|---|---|---|",
    ]
    for check in checks:
        exchanged = {check.true.name: check.false.remainder / check.row.ct,
                     check.false.name: check.true.remainder / check.row.cf}
        for rail in (check.true, check.false):
            lines.append(f"| {rail.name} | {rail.magic:.3f} | {rail.cells:.3f} | {rail.remainder:.3f} | "
                         f"{rail.rcx:.3f} | {rail.ratio:.3f} | {exchanged[rail.name]:.3f} |")
    failed = [f"{check.row.true}/{check.row.false}" for check in checks if not check.passed]
    verdict = f"The cross-check fails on {' and '.join(failed)}." if failed else "The cross-check passes."
    lines += [
        "",
        f"{verdict} OpenRCX took {times['openrcx']:.1f} s and Magic's extraction {times['magic']:.1f} s.",
    ]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="block/andor4/pairs.py",
        description="Ct, Cf and mismatch of every true/false pair of the routed andor4 block, "
                    "cross-checked with Magic and written to doc/andor4_pairs.md.")
    parser.add_argument("--block", type=Path, default=BLOCK,
                        help="folder with andor4.odb, .def and .gds (default build/block)")
    parser.add_argument("--run-dir", type=Path, help="run folder (default BLOCK/pairs)")
    parser.add_argument("--spef", type=Path, help="read this SPEF instead of running OpenRCX")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="folder of the extracted cell netlists (default build/extracted)")
    parser.add_argument("--report", type=Path, default=REPORT, help="report (default doc/andor4_pairs.md)")
    options = parser.parse_args(argv)
    given = sys.argv[1:] if argv is None else list(argv)
    command = shlex.join([".venv/bin/python", "block/andor4/pairs.py"] + [str(part) for part in given])

    try:
        block = options.block
        run_dir = options.run_dir or block / "pairs"
        for name in ("andor4.odb", "andor4.def", "andor4.gds"):
            if not (block / name).is_file():
                raise PairsError(f"{block / name}: missing, run make block first")
        print(f"andor4 pairs of {block} in {run_dir}", flush=True)

        # Extract with OpenRCX unless a SPEF is given
        if options.spef:
            spef, rcx_seconds = options.spef, 0.0
        else:
            spef, rcx_seconds = run_openrcx(block / "andor4.odb", run_dir / "rcx")
        totals = read_spef(spef)

        # Read the pairs
        design = read_def(block / "andor4.def")
        rows = pair_rows(totals, design)
        for row in rows:
            print(f"  {row.true}/{row.false}: Ct {row.ct:.3f} fF, Cf {row.cf:.3f} fF, "
                  f"mismatch {row.mismatch:.2f}%, {row.length_t:.2f} + {row.length_f:.2f} um", flush=True)
        worst_row = worst(rows)
        print(f"worst pair {worst_row.true}/{worst_row.false} at {worst_row.mismatch:.2f}%, "
              f"median {median_mismatch(rows):.2f}%", flush=True)

        # Extract every pair net with Magic and take off the cells' pin nets
        names = [name for pair in PAIRS for name in pair]
        labels = {name: label_point(design, name) for name in names}
        magic, magic_seconds = run_magic(block / "andor4.gds", labels, run_dir / "magic")
        rcx = {name: value for row in rows for name, value in ((row.true, row.ct), (row.false, row.cf))}
        rails = {name: Rail(name, magic[name], cell_pin_capacitance(design, name, options.extracted),
                            rcx[name]) for name in names}
        for rail in rails.values():
            if not rail.remainder > 0:
                raise PairsError(f"Magic gives {rail.name} {rail.magic:.3f} fF, no more than its "
                                 f"cell pins' {rail.cells:.3f} fF")
            print(f"  {rail.name}: Magic {rail.magic:.3f} fF less cells {rail.cells:.3f} fF = "
                  f"{rail.remainder:.3f} fF, {rail.ratio:.3f} times OpenRCX", flush=True)

        # Cross-check the longest pair, and the longest one that shows an exchange of its rails
        longest = max(rows, key=lambda each: each.length)
        checks = [CrossCheck(longest, rails[longest.true], rails[longest.false], "the longest pair")]
        row, reason = cross_check_pair(rows, {name: rail.remainder for name, rail in rails.items()})
        if row is not longest:
            checks.append(CrossCheck(row, rails[row.true], rails[row.false], reason))
        for check in checks:
            print(f"cross-check of {check.row.true}/{check.row.false}, {check.reason}", flush=True)
        ratios = {name: rail.ratio for name, rail in rails.items()}
        write_report(rows, checks, ratios, command, {"openrcx": rcx_seconds, "magic": magic_seconds},
                     block, Path(spef), options.report)
        print(f"wrote {options.report}")
        for check in checks:
            if not check.passed:
                raise PairsError(f"Magic's remainder on {check.row.true}/{check.row.false} is not within "
                                 f"{RATIO_LOW:g} to {RATIO_HIGH:g} times OpenRCX's figure")
            print(f"cross-check of {check.row.true}/{check.row.false} passed")
    except PairsError as error:
        print(f"pairs failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
