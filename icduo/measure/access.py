"""Pin access of cell LEF views in OpenROAD"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# Every orientation that a row can give a cell with SYMMETRY X Y
ORIENTATIONS = ("R0", "MX", "MY", "R180")

# Room around each placed instance, in sites and rows
SITE = 480
ROW = 3780
GAP_SITES = 4

# OpenROAD runs of a few cells take seconds; this bounds a hung run
TIMEOUT = 300


class AccessError(Exception):
    pass


def platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise AccessError("FLOW_HOME is not set")
    path = Path(home) / "platforms" / "ihp-sg13g2"
    for name in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl"):
        if not (path / name).is_file():
            raise AccessError(f"{path / name}: missing")
    return path


def macro_pins(lef):
    """Macro name, width in nm and signal pins of a cell LEF"""
    text = Path(lef).read_text(encoding="utf-8")
    macro = re.search(r"^MACRO\s+(\S+)", text, re.M)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not macro or not size:
        raise AccessError(f"{lef}: no MACRO with a SIZE")
    pins = []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        if not re.search(r"USE\s+(POWER|GROUND)", body):
            pins.append(name)
    if not pins:
        raise AccessError(f"{lef}: no signal pins")
    return macro.group(1), round(float(size.group(1)) * 1000), pins


def script(lefs, cells, netlist, report):
    """OpenROAD script placing each cell once in every orientation and listing its access points"""
    path = platform()
    width = max(w for _, w, _ in cells) + GAP_SITES * SITE
    width = -(-width // SITE) * SITE
    columns = len(ORIENTATIONS)
    die_x = (columns * width + 2 * GAP_SITES * SITE) / 1000
    die_y = (len(cells) + 2) * 2 * ROW / 1000
    lines = [f"read_lef {path}/lef/sg13g2_tech.lef", f"read_lef {path}/lef/sg13g2_stdcell.lef"]
    lines += [f"read_lef {lef}" for lef in lefs]
    lines += [f"read_verilog {netlist}", "link_design access",
              f"initialize_floorplan -site CoreSite -die_area {{0 0 {die_x} {die_y}}} "
              f"-core_area {{0 {ROW / 1000} {die_x} {die_y - ROW / 1000}}}",
              f"source {path}/make_tracks.tcl", "set block [ord::get_db_block]"]
    for row, (macro, _, _) in enumerate(cells):
        for column, orient in enumerate(ORIENTATIONS):
            # Rows flipped about x start one row higher, so every instance sits on a row of its own
            x = GAP_SITES * SITE + column * width
            y = (1 + 2 * row) * ROW + (ROW if orient in ("MX", "R180") else 0)
            lines += [f"set inst [$block findInst {macro}_{orient}]",
                      f"$inst setOrient {orient}", f"$inst setLocation {x} {y}", "$inst setPlacementStatus PLACED"]
    lines += ["set_routing_layers -signal Metal2-Metal5",
              "pin_access",
              f"set out [open {report} w]",
              "foreach inst [$block getInsts] {",
              "  foreach iterm [$inst getITerms] {",
              "    if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} continue",
              "    puts $out \"[$inst getName] [[$iterm getMTerm] getName] [llength [$iterm getPrefAccessPoints]]\"",
              "  }",
              "}",
              "close $out",
              "exit 0"]
    return "\n".join(lines) + "\n"


def verilog(cells):
    """One instance per cell and orientation, each pin on a net of its own, since OpenROAD
    looks for access points only on connected pins"""
    lines = ["module access ();"]
    for macro, _, pins in cells:
        for orient in ORIENTATIONS:
            nets = [f"{macro}_{orient}_{pin}" for pin in pins]
            lines.append(f"    wire {', '.join(nets)};")
            ports = ", ".join(f".{pin}({net})" for pin, net in zip(pins, nets))
            lines.append(f"    {macro} {macro}_{orient} ({ports});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse(report, cells):
    """Access points of every signal pin of every placed instance, by (instance, pin)"""
    counts = {}
    for number, line in enumerate(Path(report).read_text(encoding="utf-8").splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not fields[2].isdigit():
            raise AccessError(f"{report}:{number}: cannot read '{line}'")
        counts[(fields[0], fields[1])] = int(fields[2])
    for macro, _, pins in cells:
        for orient in ORIENTATIONS:
            for pin in pins:
                if (f"{macro}_{orient}", pin) not in counts:
                    raise AccessError(f"{report}: no line for {macro}_{orient} {pin}")
    return counts


def access(lefs, folder=None):
    """Access points per (instance, pin) of the cells in the LEF files, each placed in every orientation

    Raises AccessError where OpenROAD is missing, fails, finds a pin with no access point or
    leaves its report incomplete.
    """
    if shutil.which("openroad") is None:
        raise AccessError("openroad is not on the PATH")
    lefs = [Path(lef).resolve() for lef in lefs]
    for lef in lefs:
        if not lef.is_file():
            raise AccessError(f"{lef}: no such LEF")
    cells = [macro_pins(lef) for lef in lefs]
    folder = Path(folder or tempfile.mkdtemp(prefix="icduo-access-"))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "access.v"
    netlist.write_text(verilog(cells), encoding="utf-8")
    report = folder / "access.txt"
    report.unlink(missing_ok=True)
    tcl = folder / "access.tcl"
    tcl.write_text(script(lefs, cells, netlist, report), encoding="utf-8")
    try:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(tcl)], cwd=folder,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AccessError(f"openroad did not finish in {TIMEOUT} s") from None
    (folder / "access.log").write_text(run.stdout + run.stderr, encoding="utf-8")
    missing = re.findall(r"No access point for (\S+)", run.stdout + run.stderr)
    if missing:
        raise AccessError(f"no access point for {', '.join(missing)}")
    if run.returncode != 0 or not report.is_file():
        raise AccessError(f"openroad failed with status {run.returncode}, log in {folder / 'access.log'}")
    counts = parse(report, cells)
    empty = sorted(f"{inst}/{pin}" for (inst, pin), count in counts.items() if count == 0)
    if empty:
        raise AccessError(f"no access point for {', '.join(empty)}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="icduo.measure.access")
    parser.add_argument("lefs", nargs="+", type=Path)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    try:
        counts = access(args.lefs, args.folder)
    except AccessError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    for (inst, pin), count in sorted(counts.items()):
        print(f"{inst:24} {pin:10} {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
