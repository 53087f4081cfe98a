"""dnor_x1 sizing runs"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from icduo import netlist

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "dnor_x1" / "dnor_x1.sch"
NETLIST_DIR = ROOT / "build" / "netlist"
BENCH = ROOT / "benches" / "dnor_sizing.sp"
RUN_DIR = ROOT / "build" / "sizing"
REPORT = ROOT / "doc" / "dnor_x1_sizing.md"
COMMAND = "python3 -m icduo.sizing"
KIT = "ihp-sg13g2"


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: int


CORNERS = (
    Corner("tt", "mos_tt", 1.20, 27),
    Corner("ss", "mos_ss", 1.08, 125),
)

# Label and format each figure that the bench prints
FIGURES = {
    "vdd_v": ("Supply (V)", "{:.2f}"),
    "dnor_fall_ps": ("dnor_x1 OUT fall delay (ps)", "{:.1f}"),
    "nand2_fall_ps": ("sg13g2_nand2_1 Y fall delay (ps)", "{:.1f}"),
    "fall_ratio": ("Fall delay ratio, dnor_x1 over sg13g2_nand2_1", "{:.3f}"),
    "dnor_rise_ps": ("dnor_x1 OUT precharge rise delay (ps)", "{:.1f}"),
    "nand2_rise_ps": ("sg13g2_nand2_1 Y rise delay (ps)", "{:.1f}"),
    "held_pct": ("Lowest held 1 of OUT in evaluation (% of VDD)", "{:.1f}"),
}

FIGURE_LINE = re.compile(r"\s*(\w+)\s*=(.*)")


def parse_figures(log, names=tuple(FIGURES)):
    """Return the figures printed as "name = value" lines in an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise SizingError(f"figure {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"figure {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"figure {name} is not finite: {text!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"figures missing from the log: {', '.join(missing)}")
    return found


def run_netlister():
    NETLIST_DIR.mkdir(parents=True, exist_ok=True)

    # Give xschem an empty home, so no personal xschemrc is read
    with tempfile.TemporaryDirectory() as home:
        command = ["xschem", "-n", "-s", "-q", "-x",
                   "--rcfile", str(ROOT / "cells" / "xschemrc"),
                   "--tcl", "set undo_type memory",
                   "-o", str(NETLIST_DIR), str(SCHEMATIC)]
        result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, HOME=home),
                                capture_output=True, text=True)
    path = NETLIST_DIR / "dnor_x1.spice"
    if result.returncode != 0 or not path.is_file():
        raise SizingError(f"xschem could not netlist {SCHEMATIC.relative_to(ROOT)}:\n"
                          f"{result.stdout}{result.stderr}")
    try:
        return netlist.read(path)
    except netlist.NetlistError as error:
        raise SizingError(str(error)) from None


def run_corner(corner, pdk_root):
    folder = RUN_DIR / corner.name
    folder.mkdir(parents=True, exist_ok=True)

    # Stage the kit's .spiceinit and the corner in the run folder
    models = pdk_root / KIT / "libs.tech" / "ngspice"
    shutil.copyfile(models / ".spiceinit", folder / ".spiceinit")
    (folder / "sizing_corner.spice").write_text(
        f"* {corner.name} corner\n"
        f".lib cornerMOSlv.lib {corner.section}\n"
        f".param vdd={corner.vdd}\n"
        f".temp {corner.temp}\n",
        encoding="utf-8")

    # Run ngspice
    # The .spiceinit loads the OSDI models from $PDK_ROOT/$PDK, so PDK is set here
    # whatever the calling shell names.
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"ngspice did not run at {corner.name}: {error}") from None
    log = result.stdout + result.stderr
    log_path = folder / "ngspice.out"
    log_path.write_text(log, encoding="utf-8")
    if result.returncode != 0:
        raise SizingError(f"ngspice failed at {corner.name} with exit code {result.returncode}, "
                          f"see {log_path.relative_to(ROOT)}")

    # Read the figures
    try:
        figures = parse_figures(result.stdout)
    except SizingError as error:
        raise SizingError(f"{corner.name}: {error}, see {log_path.relative_to(ROOT)}") from None
    if abs(figures["vdd_v"] - corner.vdd) > 1e-6:
        raise SizingError(f"{corner.name}: the bench ran at {figures['vdd_v']} V, "
                          f"expected {corner.vdd} V")
    return figures


def write_report(cell, results):
    names = [corner.name for corner in CORNERS]
    lines = [
        f"Generated by `{COMMAND}` from `benches/dnor_sizing.sp`. Change the bench or the "
        "schematic and run the command again rather than editing this file.",
        "",
        "# dnor_x1 sizing",
        "",
        "The fall delay of OUT is compared with the fall delay of Y of `sg13g2_nand2_1`, "
        "both with 10 fF load and 50 ps input edges. dnor_x1 starts precharged and IN rises "
        "with PRE high and DIS low. sg13g2_nand2_1 sees the same edge on A while B is high. "
        "Delays run from 50% of the input to 50% of the output. The precharge rise of OUT "
        "runs from PRE falling. The held 1 is the lowest OUT level during a 20 ns evaluation "
        "with IN low and 2 fF load, after 20 ns each of precharge, discharge and precharge.",
        "",
        "## Devices",
        "",
        "| Instance | Model | Drain | Gate | Source | Bulk | W (um) | L (um) | Fingers |",
        "|---|---|---|---|---|---|---|---|---|",
    ]

    # List the devices as netlisted
    for device in cell.devices:
        lines.append(f"| {device.name} | {device.model} | {device.drain} | {device.gate} | "
                     f"{device.source} | {device.bulk} | {device.w:.2f} | {device.l:.2f} | "
                     f"{device.ng} |")

    # Tabulate the figures per corner
    lines += [
        "",
        "## Figures",
        "",
        "| Figure | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
        "| Section of cornerMOSlv.lib | " + " | ".join(f"`{corner.section}`" for corner in CORNERS) + " |",
        "| Temperature (C) | " + " | ".join(str(corner.temp) for corner in CORNERS) + " |",
    ]
    for name, (label, style) in FIGURES.items():
        values = " | ".join(style.format(results[corner][name]) for corner in names)
        lines.append(f"| {label} | {values} |")

    # Name the command
    lines += [
        "",
        "## Command",
        "",
        f"The figures were made with `{COMMAND}`, run from the repository root. "
        "It netlists `cells/dnor_x1/dnor_x1.sch` into `build/netlist/` and runs "
        "`ngspice -b benches/dnor_sizing.sp` once for each corner in `build/sizing/<corner>/`.",
        "",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines), encoding="utf-8")


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root or not (Path(pdk_root) / KIT).is_dir():
            raise SizingError(f"PDK_ROOT must name the folder that holds {KIT}")

        # Netlist the schematic
        print(f"netlisting {SCHEMATIC.relative_to(ROOT)}", flush=True)
        cell = run_netlister()

        # Simulate each corner
        results = {}
        for corner in CORNERS:
            print(f"running {corner.name} in {(RUN_DIR / corner.name).relative_to(ROOT)}",
                  flush=True)
            results[corner.name] = run_corner(corner, Path(pdk_root))
            for name, value in results[corner.name].items():
                print(f"  {name} = {value:g}", flush=True)

        # Write the report
        write_report(cell, results)
        print(f"wrote {REPORT.relative_to(ROOT)}")
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
