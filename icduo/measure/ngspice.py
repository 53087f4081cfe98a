"""ngspice runs and the figures they print"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "icduo.limits.toml"
TIMEOUT = 600

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|interrupted due to error|no simulations run|aborted|"
    r"timestep too small|singular matrix|could not find|cannot open|unable to open|"
    r"unknown (subckt|model|parameter|device)|too (few|many) (nodes|parameters)|"
    r"ic on non-existent node",
    re.IGNORECASE)
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=(.*)")


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: int


def corners(path=LIMITS, error=NgspiceError):
    """The CI corners of the locked specification, each with its section of cornerMOSlv.lib"""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        return tuple(Corner(corner["name"], f"mos_{corner['process']}", corner["vdd"], corner["temp"])
                     for corner in table["corner"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as problem:
        raise error(f"no corners can be read from {path}: {problem!r}") from None


def spec_rows(bench, path=LIMITS, error=NgspiceError):
    """Rows of the locked specification whose figures a bench prints, by figure name"""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
        return {row["figure"].removeprefix(f"{bench}."): row for row in rows
                if row["figure"].startswith(f"{bench}.")}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as problem:
        raise error(f"no spec rows can be read from {path}: {problem!r}") from None


def within(row, value):
    """Whether a value meets a spec row's min and max"""
    return row.get("min", value) <= value <= row.get("max", value)


def header(corner):
    """Models, supply and temperature of a corner, as the lines of an include file"""
    return (f"* {corner.name} corner\n"
            f".lib cornerMOSlv.lib {corner.section}\n"
            f".param vdd={corner.vdd}\n"
            f".temp {corner.temp}\n")


def read_values(pairs, names, error, what="figure"):
    """Numbers of the named figures from (name, text) pairs, each printed once"""
    found = {}
    for name, text in pairs:
        if name not in names:
            continue
        text = text.strip()
        if name in found:
            raise error(f"the {what} {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise error(f"the {what} {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise error(f"the {what} {name} is not finite: {text!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"missing from the log: no {what} {' '.join(missing)}")
    return found


def read_figures(log, names, error):
    """The named figures of a log, printed as "name = value" lines"""
    pairs = []
    for line in log.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            pairs.append((match.group(1), match.group(2)))
    return read_values(pairs, names, error)


def log_errors(log):
    """Lines of an ngspice log that void the run"""
    return [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]


def pdk_root(error=NgspiceError):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise error(f"PDK_ROOT must name the folder that holds {KIT}")
    return Path(root)


def subckt_ports(path, cell, error=NgspiceError):
    """Ports of one subcircuit of a netlist file, in the order of its .subckt line"""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"the netlist {path} cannot be read: {problem}") from None

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    words = [line.split() for line in lines]

    # Find the one definition and its end
    starts = [index for index, line in enumerate(words)
              if len(line) >= 2 and line[0].lower() == ".subckt" and line[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise error(f"the netlist {path} holds {len(starts)} .subckt {cell}, not one")
    if not any(line and line[0].lower() == ".ends" for line in words[starts[0] + 1:]):
        raise error(f"the .subckt {cell} of {path} has no .ends")
    return [word for word in words[starts[0]][2:] if "=" not in word]


def stage_deck(deck, folder, includes, name=None):
    """Copy a signoff deck into a run folder with include lines after its title"""
    lines = Path(deck).read_text(encoding="utf-8").splitlines()
    added = [f'.include "{Path(path).resolve()}"' for path in includes]
    path = Path(folder) / (name or Path(deck).name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines[:1] + added + lines[1:]) + "\n", encoding="utf-8")
    return path


def run(deck, folder, error=NgspiceError, timeout=TIMEOUT):
    """Run ngspice -b on a deck in its run folder and return the log, kept there as DECK.log"""
    root = pdk_root(error)
    deck = Path(deck).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{deck.stem}.log"

    # Stage the kit's .spiceinit with one thread
    # Under signoff, SPICE_USERINIT_DIR names signoff's own .spiceinit, which ngspice
    # reads in place of this copy.
    try:
        init = (root / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text(encoding="utf-8")
    except OSError as problem:
        raise error(f"the kit's .spiceinit cannot be read: {problem}") from None
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n", encoding="utf-8")

    # Run ngspice
    # The .spiceinit loads the OSDI models from $PDK_ROOT/$PDK, so PDK is set here
    # whatever the calling shell names.
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice did not finish {deck} within {timeout} s") from None
    except OSError as problem:
        raise error(f"ngspice did not run: {problem}") from None
    log = result.stdout + result.stderr
    log_path.write_text(log, encoding="utf-8")

    # Judge the log, because ngspice exits with 0 after most errors
    errors = log_errors(log)
    if errors:
        raise error(f"ngspice reported {errors[0]!r}, see {log_path}")
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}, see {log_path}")
    return log
