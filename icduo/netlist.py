"""xschem netlist reader"""

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Decimal exponent of each SPICE scale suffix
SUFFIXES = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d+))?([a-z]*)")


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int
    line: int

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def finger_w(self):
        return self.w / self.ng


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    path: Path

    @property
    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.bulk))
        return sorted(names)


def fail(path, line, message):
    return NetlistError(f"{path}:{line}: {message}")


def logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise fail(path, number, f"continuation with nothing to continue: {stripped}")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number, stripped])
    return lines


def parse_value(text, shift):
    """Parse a SPICE number, scaled by 10**shift, or return None."""
    found = NUMBER.fullmatch(text.lower())
    if not found or found.group(3) not in SUFFIXES:
        return None
    mantissa, exponent, suffix = found.groups()

    # Build the scaled number as a string so that 130n becomes exactly 0.13
    power = int(exponent or 0) + SUFFIXES[suffix] + shift
    return float(f"{mantissa}e{power}")


def parse_device(path, number, text):
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    nodes = tokens[1:first]
    params = tokens[first:]
    if len(tokens[0]) < 2 or not nodes:
        raise fail(path, number, f"cannot read device line: {text}")

    # Check the model and the pins
    model = nodes.pop().lower()
    if model not in MODELS:
        raise fail(path, number, f"unknown device model {model}: {text}")
    if len(nodes) != 4:
        raise fail(path, number, f"expected drain, gate, source and bulk, found {len(nodes)} nodes: {text}")

    # Read the sizes, with w and l in um
    sizes = {}
    for param in params:
        key, _, value = param.partition("=")
        key = key.lower()
        if not re.fullmatch(r"\w+", key) or "=" not in param:
            raise fail(path, number, f"cannot parse {param}: {text}")
        if key not in ("w", "l", "ng", "m"):
            continue
        if key in sizes:
            raise fail(path, number, f"{key} is given twice: {text}")
        sizes[key] = parse_value(value, 6 if key in ("w", "l") else 0)
        if sizes[key] is None:
            raise fail(path, number, f"cannot parse {param}: {text}")
    for key in ("w", "l", "ng", "m"):
        if key not in sizes:
            raise fail(path, number, f"{key} is missing: {text}")
        if not sizes[key] > 0:
            raise fail(path, number, f"{key} is not positive: {text}")
    for key in ("ng", "m"):
        if sizes[key] != int(sizes[key]):
            raise fail(path, number, f"{key} is not a whole number: {text}")

    return Device(tokens[0][1:], model, *nodes, sizes["w"], sizes["l"],
                  int(sizes["ng"]), int(sizes["m"]), number)


def read(path, cell=None):
    path = Path(path)
    cell = cell or path.stem
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise fail(path, 0, f"cannot read netlist: {error}") from None

    subckt = None
    start = 0
    seen = {}
    for number, line in logical_lines(path, text):
        words = line.split()
        directive = words[0].lower()

        # Find the cell, skipping every other subcircuit
        if subckt is None:
            if directive == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                if any("=" in word for word in words[2:]):
                    raise fail(path, number, f"parameters on .subckt are not supported: {line}")
                subckt = Subckt(words[1], words[2:], [], path)
                start = number
            continue

        # Read the cell body
        if directive == ".ends":
            return subckt
        if directive == ".end":
            raise fail(path, number, f".subckt {subckt.name} has no .ends before .end")
        if directive.startswith("x"):
            device = parse_device(path, number, line)
            if device.name.lower() in seen:
                raise fail(path, number,
                           f"instance X{device.name} is already used on line {seen[device.name.lower()]}")
            seen[device.name.lower()] = number
            subckt.devices.append(device)
            continue
        raise fail(path, number, f"cannot read line in .subckt {subckt.name}: {line}")

    if subckt is None:
        raise fail(path, 0, f"no .subckt {cell}")
    raise fail(path, start, f".subckt {subckt.name} has no .ends")
