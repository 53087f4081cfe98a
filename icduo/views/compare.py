"""Library cells beside the PDK's nearest cells"""

import argparse
import bisect
import datetime
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "doc" / "kit_comparison.md"
KIT_LIB = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"

# Corners: the project's Liberty beside the kit's nearest file
CORNERS = (
    ("tt", "build/lib/icduo_typ_1p20V_27C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("ss", "build/lib/icduo_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
)

# One common point, inside the index range of both libraries
SLEW_NS = 0.15
LOAD_PF = 0.01


@dataclass(frozen=True)
class Arc:
    """An output edge of a cell: the pin, the pin that drives it and the edge of the output"""
    cell: str
    output: str
    related: str
    edge: str


@dataclass(frozen=True)
class Row:
    """One output of an own cell beside the kit cell that does the same job"""
    label: str
    own: tuple
    kit: tuple


# Each row pairs an output rise and an output fall of the own cell with the kit's
ROWS = (
    Row("dnor_x1 OUT: precharge rise (PRE), evaluation fall (IN)",
        (Arc("dnor_x1", "OUT", "PRE", "rise"), Arc("dnor_x1", "OUT", "IN", "fall")),
        (Arc("sg13g2_nand2_1", "Y", "A", "rise"), Arc("sg13g2_nand2_1", "Y", "A", "fall"))),
    Row("owddl_and2 YT from AT",
        (Arc("owddl_and2", "YT", "AT", "rise"), Arc("owddl_and2", "YT", "AT", "fall")),
        (Arc("sg13g2_and2_1", "X", "A", "rise"), Arc("sg13g2_and2_1", "X", "A", "fall"))),
    Row("owddl_and2 YF from AF",
        (Arc("owddl_and2", "YF", "AF", "rise"), Arc("owddl_and2", "YF", "AF", "fall")),
        (Arc("sg13g2_or2_1", "X", "A", "rise"), Arc("sg13g2_or2_1", "X", "A", "fall"))),
    Row("wddl_or2 YT from AT",
        (Arc("wddl_or2", "YT", "AT", "rise"), Arc("wddl_or2", "YT", "AT", "fall")),
        (Arc("sg13g2_or2_1", "X", "A", "rise"), Arc("sg13g2_or2_1", "X", "A", "fall"))),
    Row("wddl_or2 YF from AF",
        (Arc("wddl_or2", "YF", "AF", "rise"), Arc("wddl_or2", "YF", "AF", "fall")),
        (Arc("sg13g2_and2_1", "X", "A", "rise"), Arc("sg13g2_and2_1", "X", "A", "fall"))),
    Row("nsddl_ph PRE from CLK",
        (Arc("nsddl_ph", "PRE", "CLK", "rise"), Arc("nsddl_ph", "PRE", "CLK", "fall")),
        (Arc("sg13g2_dfrbpq_1", "Q", "CLK", "rise"), Arc("sg13g2_dfrbpq_1", "Q", "CLK", "fall"))),
)

# Cells whose area is compared, with the kit cells that do the same job
AREAS = (
    ("dnor_x1", ("sg13g2_nand2_1",)),
    ("owddl_and2", ("sg13g2_and2_1", "sg13g2_or2_1")),
    ("wddl_or2", ("sg13g2_and2_1", "sg13g2_or2_1")),
    ("nsddl_ph", ("sg13g2_dfrbpq_1",)),
)


class CompareError(Exception):
    pass


def interpolate(table, slew, load):
    """Bilinear value of a delay or energy table at an input slew and a load, inside its range"""
    if len(table.index) != 2 or table.variables[0] not in ("input_net_transition", "input_transition_time") \
            or table.variables[1] != "total_output_net_capacitance":
        raise CompareError(f"table at line {table.line} is not indexed by input slew and load")
    slews, loads = table.index
    for value, axis, what in ((slew, slews, "slew"), (load, loads, "load")):
        if not axis[0] <= value <= axis[-1]:
            raise CompareError(f"the {what} {value} lies outside the table's {axis[0]} to {axis[-1]} "
                               f"(line {table.line})")

    def span(axis, value):
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        lower = upper - 1
        return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])

    row0, row1, along_slew = span(slews, slew)
    col0, col1, along_load = span(loads, load)
    values = table.values
    low = values[row0][col0] + (values[row0][col1] - values[row0][col0]) * along_load
    high = values[row1][col0] + (values[row1][col1] - values[row1][col0]) * along_load
    return low + (high - low) * along_slew


def cell_of(library, name, source):
    cell = library.child("cell", name)
    if cell is None:
        raise CompareError(f"{source} has no cell {name}")
    return cell


def pin_of(cell, name, source):
    pin = cell.child("pin", name)
    if pin is None:
        raise CompareError(f"{source}: cell {cell.name} has no pin {name}")
    return pin


def related(group):
    return (group.get("related_pin") or "").strip('"')


def largest(library, arc, source, group, kind):
    """Largest value at the common point of every table of one kind that the arc's groups hold"""
    pin = pin_of(cell_of(library, arc.cell, source), arc.output, source)
    found = [interpolate(liberty.Table(table, library, source), SLEW_NS, LOAD_PF)
             for child in pin.children(group) if related(child) == arc.related
             for table in child.children(kind)]
    if not found:
        raise CompareError(f"{source}: {arc.cell} has no {kind} from {arc.related} to {arc.output}")
    return max(found)


def delay(library, arc, source):
    """Slowest delay of an output edge at the common point, over every table that the arc has, in ns"""
    return largest(library, arc, source, "timing", f"cell_{arc.edge}")


def energy(library, arc, source):
    """Largest internal energy of an output edge at the common point, in the library's pJ"""
    return largest(library, arc, source, "internal_power", f"{arc.edge}_power")


def check_units(library, source):
    """Both libraries must give time in ns, load in pF and so energy in pJ"""
    time = liberty.unit(library.get("time_unit", "").strip('"'), liberty.SECONDS, "time unit", source)
    load = library.get("capacitive_load_unit")
    load = liberty.unit(load if isinstance(load, str) else "".join(str(part) for part in load),
                        liberty.FARADS, "capacitive load unit", source) if load else None
    if abs(time - 1e-9) > 1e-15 or load is None or abs(load - 1e-12) > 1e-18:
        raise CompareError(f"{source}: expected a time unit of 1 ns and a load unit of 1 pF")


def voltage(library, source):
    value = library.get("nom_voltage")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise CompareError(f"{source}: no nom_voltage") from None


def temperature(library, source):
    value = library.get("nom_temperature")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise CompareError(f"{source}: no nom_temperature") from None


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    folder = Path(root) / KIT_LIB
    if not folder.is_dir():
        raise CompareError(f"{folder}: no such folder")
    return folder


def compare(own_path, kit_path):
    """Areas, delays and switching energies of one corner"""
    own = liberty.read(own_path)
    kit = liberty.read(kit_path)
    for library, source in ((own, own_path), (kit, kit_path)):
        check_units(library, source)
    vdd = voltage(own, own_path)
    if abs(voltage(kit, kit_path) - vdd) > 1e-9:
        raise CompareError(f"{own_path} and {kit_path} are at different supplies")
    corner = {"vdd": vdd, "own_temp": temperature(own, own_path), "kit_temp": temperature(kit, kit_path)}

    areas = []
    for cell, kit_cells in AREAS:
        own_area = float(cell_of(own, cell, own_path).get("area"))
        kit_area = sum(float(cell_of(kit, name, kit_path).get("area")) for name in kit_cells)
        areas.append((cell, kit_cells, own_area, kit_area))

    # Switching energy of one rise and one fall: both internal energies and C VDD^2 of the load
    load_energy = LOAD_PF * vdd ** 2
    rows = []
    for row in ROWS:
        figures = {}
        for side, library, source in (("own", own, own_path), ("kit", kit, kit_path)):
            rise, fall = getattr(row, side)
            figures[side] = {
                "rise": delay(library, rise, source),
                "fall": delay(library, fall, source),
                "energy": energy(library, rise, source) + energy(library, fall, source) + load_energy,
            }
        rows.append((row, figures))
    return corner, areas, rows


def report(results, command):
    lines = [f"Generated by `{command}` on {datetime.date.today().isoformat()} from the project's "
             "Liberty in build/lib and the PDK's in libs.ref/sg13g2_stdcell/lib. Run the command again "
             "rather than editing this file.", "",
             "# The cells beside the PDK's", "",
             "Each icduo cell stands beside the PDK cell that does its job in a single-rail design: dnor_x1 "
             "beside sg13g2_nand2_1, each rail of the WDDL cells beside sg13g2_and2_1 or sg13g2_or2_1, and "
             "nsddl_ph beside the flip-flop sg13g2_dfrbpq_1. The figures come from the Liberty tables of both "
             f"libraries, read by bilinear interpolation at one common point: an input slew of {SLEW_NS} ns "
             f"(20 to 80%) and a load of {LOAD_PF * 1000:g} fF. A delay is the slowest table of its arc, over "
             "the `when` conditions that the library gives. The switching energy of an output is its internal "
             "energy of one rise and one fall, by the largest table of each, plus C VDD^2 of the load. The "
             "project's Liberty states its own definition of internal energy in its header. The PDK's files "
             "do not state theirs.", ""]
    for name, (corner, areas, rows) in results.items():
        lines += [f"## Corner {name}", "",
                  f"The project's file is at {corner['vdd']:.2f} V and {corner['own_temp']:g} C, the PDK's at "
                  f"{corner['vdd']:.2f} V and {corner['kit_temp']:g} C."
                  + (" The temperatures differ, so the delays are not of exactly the same corner."
                     if corner["own_temp"] != corner["kit_temp"] else ""), "",
                  "| Cell | PDK cells | Area (um2) | PDK area (um2) | Ratio |", "|---|---|---|---|---|"]
        for cell, kit_cells, own_area, kit_area in areas:
            lines.append(f"| {cell} | {' + '.join(kit_cells)} | {own_area:.2f} | {kit_area:.2f} | "
                         f"{own_area / kit_area:.2f} |")
        lines += ["", "| Output | PDK arc | Rise (ps) | PDK rise (ps) | Fall (ps) | PDK fall (ps) | "
                  "Energy (fJ) | PDK energy (fJ) |", "|---|---|---|---|---|---|---|---|"]
        for row, figures in rows:
            kit_arc = row.kit[0]
            own, kit = figures["own"], figures["kit"]
            lines.append(f"| {row.label} | {kit_arc.cell} {kit_arc.related} to {kit_arc.output} | "
                         f"{own['rise'] * 1000:.1f} | {kit['rise'] * 1000:.1f} | {own['fall'] * 1000:.1f} | "
                         f"{kit['fall'] * 1000:.1f} | {own['energy'] * 1000:.2f} | {kit['energy'] * 1000:.2f} |")
        lines.append("")
    lines += ["A dual-rail cell switches one of its two rails in every cycle, so a WDDL cell spends about the "
              "energy of one of its rows per cycle, and the single-rail pair of PDK cells spends that of one "
              "of its rows only when its output changes. dnor_x1 precharges and evaluates every cycle, and "
              "nsddl_ph switches PRE once per two clock periods.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m icduo.views.compare",
                                     description="Area, delay and energy of the icduo cells beside the PDK's")
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    given = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python3 -m icduo.views.compare"] + given)
    try:
        folder = kit_folder()
        results = {}
        for name, own_path, kit_name in CORNERS:
            print(f"compare: {name}: {own_path} beside {kit_name}", flush=True)
            results[name] = compare(ROOT / own_path, folder / kit_name)
        text = report(results, command)
    except (CompareError, liberty.LibertyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text, encoding="utf-8")
    print(f"compare: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
