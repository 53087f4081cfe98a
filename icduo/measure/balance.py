"""Output and input pair balance bench"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .ngspice import KIT, log_errors, pdk_root, read_values
from .ngspice import run as run_ngspice

FREQUENCY = 1e6
AMPLITUDE = 1e-3
OUTPUTS = ("YT", "YF")
SUPPLIES = ("VDD", "VSS")

# Spacer of each dual-rail cell: the logic level of every input and output
SPACER = {
    "wddl_or2": 0,
    "owddl_and2": 0,
}


class BalanceError(Exception):
    pass


def logical_lines(text):
    """Join SPICE continuation lines and drop comments."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, cell):
    """Return the ports and the element lines of one subcircuit."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            break
    else:
        raise BalanceError(f"the netlist holds no .subckt {cell}")

    body = []
    for line in lines[index + 1:]:
        if line.split()[0].lower() == ".ends":
            return ports, body
        body.append(line)
    raise BalanceError(f".subckt {cell} has no .ends")


def read_ports(text, cell):
    """Return the ports of the cell in the order of its .subckt line."""
    ports, _ = subckt_body(text, cell)
    named = {port.upper() for port in ports}
    if len(named) != len(ports):
        raise BalanceError(f".subckt {cell} names a port twice: {' '.join(ports)}")
    missing = [port for port in OUTPUTS + SUPPLIES if port not in named]
    if missing:
        raise BalanceError(f".subckt {cell} lacks the ports {' '.join(missing)}")
    if len(ports) == len(OUTPUTS + SUPPLIES):
        raise BalanceError(f".subckt {cell} has no input port")
    input_pairs(ports)
    return ports


def input_pairs(ports):
    """Return the (true, false) rail pairs of the input ports, such as (AT, AF)."""
    inputs = [port.upper() for port in ports if port.upper() not in OUTPUTS + SUPPLIES]
    pairs = []
    for port in inputs:
        if port.endswith("T") and port[:-1] + "F" in inputs:
            pairs.append((port, port[:-1] + "F"))
    paired = {port for pair in pairs for port in pair}
    lone = [port for port in inputs if port not in paired]
    if lone:
        raise BalanceError(f"the inputs {' '.join(lone)} have no true or false twin")
    return pairs


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    """Read a SPICE value such as 0.1406p, 1.12u or 2.2e-17."""
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise BalanceError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def check_values(text, cell):
    """Refuse a cell whose element values cannot be read.

    ngspice reads a garbled value such as 9x.71f as far as it can (9 F here) and
    says nothing, so every value of the capacitors, resistors and transistors is
    read here first.
    """
    _, body = subckt_body(text, cell)
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        try:
            if kind in "CR":
                if len(words) < 4:
                    raise BalanceError("too few fields")
                spice_number(words[3])
            if kind in "CRXM":
                for _, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                    spice_number(value)
        except BalanceError as error:
            raise BalanceError(f"{error} in {line!r}") from None


def write_deck(cell, ports, header, netlist, vdd):
    """Return the AC deck that drives one output or input at a time at the spacer."""
    level = SPACER[cell] * vdd
    nodes = [port.lower() for port in ports]
    driven = [node for node in nodes if node.upper() not in SUPPLIES]
    driven.sort(key=lambda node: node.upper() not in OUTPUTS)
    lines = [
        f"* {cell} output and input capacitance at the spacer, {vdd:g} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {' '.join(nodes)} {cell}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
    ]

    # Hold every output and input at the spacer
    # The nets that carry no AC are held by AC-free sources, so the coupling between
    # two of them counts on both, as it does when one rail switches and the other stays.
    for node in driven:
        lines.append(f"v{node} {node} 0 dc {level:g} ac 0")

    # Drive one net at a time
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    previous = None
    for node in driven:
        if previous:
            lines.append(f"alter @v{previous}[acmag] = 0")
        lines += [
            f"alter @v{node}[acmag] = {AMPLITUDE:g}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let im_{node} = imag(i(v{node}))",
            f"print im_{node}",
        ]
        previous = node
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CURRENT_LINE = re.compile(r"\s*im_(\w+)\s*=(.*)", re.IGNORECASE)


def parse_currents(log, nets=OUTPUTS):
    """Return the imaginary part of each driven net's source current, in A."""
    pairs = []
    for line in log.splitlines():
        match = CURRENT_LINE.fullmatch(line)
        if match:
            pairs.append((match.group(1).upper(), match.group(2)))
    return read_values(pairs, nets, BalanceError, "current for")


def capacitance(imaginary, frequency=FREQUENCY, amplitude=AMPLITUDE):
    """Return the capacitance in F that draws this reactive current.

    ngspice counts a source's current from its + node through the source, so
    the current into the net is the negative of it.
    """
    value = -imaginary / (2 * math.pi * frequency * amplitude)
    if not value > 0:
        raise BalanceError(f"the capacitance is not positive: {value:g} F")
    return value


def mismatch_pct(c_yt, c_yf):
    return 100 * abs(c_yt - c_yf) / max(c_yt, c_yf)


def read_figures(log, pairs=()):
    """Return the figures of a bench run from its ngspice log.

    input_mismatch_pct is the worst of the input pairs.
    """
    errors = log_errors(log)
    if errors:
        raise BalanceError(f"ngspice reported {errors[0]!r}")
    inputs = tuple(port for pair in pairs for port in pair)
    currents = parse_currents(log, OUTPUTS + inputs)
    values = {net: capacitance(currents[net]) for net in OUTPUTS + inputs}
    found = {
        "c_yt_ff": values["YT"] * 1e15,
        "c_yf_ff": values["YF"] * 1e15,
        "mismatch_pct": mismatch_pct(values["YT"], values["YF"]),
    }
    for net in inputs:
        found[f"c_{net.lower()}_ff"] = values[net] * 1e15
    if pairs:
        found["input_mismatch_pct"] = worst_pair(pairs, values)[1]
    return found


def worst_pair(pairs, values):
    """Return the input pair with the largest mismatch and that mismatch."""
    worst = max(pairs, key=lambda pair: mismatch_pct(values[pair[0]], values[pair[1]]))
    return worst, mismatch_pct(values[worst[0]], values[worst[1]])


def run(cell, netlist, header, vdd, folder):
    """Simulate the cell at the spacer and return its figures."""
    if cell not in SPACER:
        raise BalanceError(f"no spacer is known for {cell}; known cells: {' '.join(SPACER)}")
    for label, path in (("netlist", netlist), ("header", header)):
        if not path.is_file():
            raise BalanceError(f"the {label} {path} does not exist")
    pdk_root(BalanceError)

    # Read the port order and check the values
    text = netlist.read_text(encoding="utf-8", errors="replace")
    ports = read_ports(text, cell)
    check_values(text, cell)

    # Stage the deck and run ngspice
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "balance.sp"
    deck.write_text(write_deck(cell, ports, header.resolve(), netlist.resolve(), vdd),
                    encoding="utf-8")
    log = run_ngspice(deck, folder, BalanceError)

    # Read the figures
    try:
        return read_figures(log, input_pairs(ports))
    except BalanceError as error:
        raise BalanceError(f"{error}, see {folder / 'balance.log'}") from None


@dataclass(frozen=True)
class Junction:
    bottom: float
    sti: float
    gate: float


# Kit subcircuit and the PSP model card that it instantiates with rfmode=0
KIT_MODELS = {
    "sg13_lv_nmos": "sg13g2_lv_nmos_psp",
    "sg13_lv_pmos": "sg13g2_lv_pmos_psp",
}


def kit_junctions(pdk_root=None, section="mos_tt"):
    """Return the zero-bias junction capacitance of each kit MOS per unit.

    The values are CJORBOT (F/m2), CJORSTI (F/m) and CJORGAT (F/m) of the PSP
    model cards in sg13g2_moslv_parm.lib, each scaled by its factor in the
    given section of cornerMOSlv.lib. They hold at the reference temperature
    TRJ of the cards.
    """
    folder = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / "models"
    try:
        cards = (folder / "sg13g2_moslv_parm.lib").read_text(encoding="utf-8")
        corners = (folder / "cornerMOSlv.lib").read_text(encoding="utf-8")
    except OSError as error:
        raise BalanceError(f"the kit's model files cannot be read: {error}") from None

    # Collect the corner factors
    block = re.search(rf"^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl", corners,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise BalanceError(f"cornerMOSlv.lib has no section {section}")
    factors = {name.lower(): float(value) for name, value in
               re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", block.group(1), re.MULTILINE)}

    junctions = {}
    for subckt, model in KIT_MODELS.items():
        card = model_card(cards, model)
        if card_value(card, "swjuncap", factors, model) != 3:
            raise BalanceError(f"{model} has swjuncap {card['swjuncap']}, not 3, "
                               "so its perimeter is split in another way")
        values = [card_value(card, name, factors, model) for name in ("cjorbot", "cjorsti", "cjorgat")]
        junctions[subckt] = Junction(*values)
    return junctions


def model_card(text, model):
    """Return the parameters of one .model card as text."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower() == model:
            pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)
            return {name.lower(): value.strip("'") for name, value in pairs}
    raise BalanceError(f"the kit has no .model {model}")


def card_value(card, name, factors, model):
    if name not in card:
        raise BalanceError(f"{model} has no {name}")
    value = 1.0
    for factor in card[name].split("*"):
        factor = factor.strip().lower()
        if factor in factors:
            value *= factors[factor]
            continue
        try:
            value *= float(factor)
        except ValueError:
            raise BalanceError(f"{model} {name} is {card[name]!r}, which cannot be read") from None
    return value


@dataclass(frozen=True)
class NetCapacitance:
    wiring: float
    junction: float

    @property
    def total(self):
        return self.wiring + self.junction


def on_net(node, net):
    # Resistive extraction splits a net into pieces named NET__n
    node, net = node.upper(), net.upper()
    return node == net or node.startswith(net + "__")


def net_capacitance(text, cell, net, junctions):
    """Sum the extracted capacitors and the drain and source junctions on a net.

    Junctions are taken at zero bias, with the PSP split of SWJUNCAP = 3: the
    gate edge (W) at CJORGAT and the rest of the perimeter at CJORSTI. The
    gate overlap and channel capacitance of the devices is not in the sum.
    """
    _, body = subckt_body(text, cell)
    wiring = junction = 0.0
    for line in body:
        words = line.split()
        kind = words[0][0].upper()

        # Add capacitors with exactly one end on the net
        if kind == "C":
            if len(words) < 4:
                raise BalanceError(f"capacitor with too few fields: {line}")
            if on_net(words[1], net) != on_net(words[2], net):
                wiring += spice_number(words[3])

        # Add the junctions of transistors with drain or source on the net
        elif kind in "XM":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 5:
                raise BalanceError(f"device with too few fields: {line}")
            drain, _, source, bulk, model = nodes[:5]
            ends = [end for end, node in (("d", drain), ("s", source)) if on_net(node, net)]
            if not ends or on_net(bulk, net):
                continue
            if model.lower() not in junctions:
                raise BalanceError(f"{words[0]} on {net} is a {model}, which has no junction values")
            unit = junctions[model.lower()]
            parameters = {name.lower(): spice_number(value) for name, value in
                          re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            for name in ("w", "ad", "as", "pd", "ps"):
                if name not in parameters:
                    raise BalanceError(f"{words[0]} has no {name}")
            width, count = parameters["w"], parameters.get("m", 1.0)
            for end in ends:
                area, perimeter = parameters[f"a{end}"], parameters[f"p{end}"]
                junction += count * (unit.bottom * area + unit.sti * max(perimeter - width, 0.0)
                                     + unit.gate * width)

    return NetCapacitance(wiring, junction)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m icduo.measure.balance",
        description="Capacitance of the outputs and of each input rail of a dual-rail cell at the spacer, from its "
                    "extracted netlist. Each option defaults to the SIGNOFF_ variable that "
                    "signoff sets.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="extracted netlist (SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="SPICE lines with models and temperature (SIGNOFF_HEADER)")
    parser.add_argument("--vdd", help="supply in V (SIGNOFF_VDD)")
    parser.add_argument("--dir", help="run folder (SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    try:
        # Take each input from its option or from signoff
        given = {}
        for name in ("netlist", "header", "vdd", "dir"):
            given[name] = getattr(options, name) or os.environ.get(f"SIGNOFF_{name.upper()}")
        missing = [name for name, value in given.items() if not value]
        if missing:
            raise BalanceError("give " + ", ".join(f"--{name}" for name in missing)
                               + " or run under signoff")
        try:
            vdd = float(given["vdd"])
        except ValueError:
            raise BalanceError(f"the supply is not a number: {given['vdd']!r}") from None
        if not vdd > 0:
            raise BalanceError(f"the supply must be positive, not {vdd:g} V")

        # Simulate and print the figures
        folder = Path(given["dir"])
        print(f"balance: {options.cell} at {vdd:g} V in {folder}", file=sys.stderr, flush=True)
        figures = run(options.cell, Path(given["netlist"]), Path(given["header"]), vdd, folder)
    except BalanceError as error:
        print(f"balance failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
