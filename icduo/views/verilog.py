"""Verilog models with specify blocks from Liberty"""

import argparse
import re
import sys
from pathlib import Path

from . import liberty
from .liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS_DIR = ROOT / "cells"
PROGRAM = "python3 -m icduo.views.verilog"

DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall",
               "rising_edge", "falling_edge", "clear", "preset")
CHECK_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
               "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
               "min_pulse_width")
POLARITY = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
WORDS = {"input_net_transition": "input transition",
         "total_output_net_capacitance": "output load",
         "related_pin_transition": "related pin transition",
         "constrained_pin_transition": "constrained pin transition"}


class ModelError(Exception):
    pass


# Boolean expressions

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def translate(text, names, where):
    """Liberty boolean expression as Verilog, each name mapped through names"""
    tokens = []
    for match in EXPRESSION_TOKEN.finditer(text):
        identifier, constant, mark = match.groups()
        if identifier:
            tokens.append(("name", identifier))
        elif constant:
            tokens.append(("name", f"1'b{constant}"))
        elif mark and not mark.isspace():
            tokens.append(("mark", mark))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def fail(message):
        raise ModelError(f"{where}: {message} in {text!r}")

    # Each level returns (text, precedence): 0 or, 1 xor, 2 and, 3 operand
    def operand():
        nonlocal position
        kind, value = peek()
        if value == "!":
            position += 1
            inner, level = operand()
            result = (f"~{inner}" if level == 3 else f"~({inner})", 3)
        elif value == "(":
            position += 1
            inner, level = either()
            if peek()[1] != ")":
                fail("a bracket is not closed")
            position += 1
            result = (inner, level)
        elif kind == "name":
            position += 1
            if value.startswith("1'b"):
                result = (value, 3)
            elif value in names:
                mapped = names[value]
                result = (mapped, 3 if re.fullmatch(r"~?\w+", mapped) else 0)
            else:
                fail(f"{value} is no port of the cell")
        else:
            fail("an operand is missing")
        while peek()[1] == "'":
            position += 1
            inner, level = result
            result = (f"~{inner}" if level == 3 else f"~({inner})", 3)
        return result

    def chain(lower, marks, symbol, level, implicit=False):
        nonlocal position
        parts = [lower()]
        while True:
            kind, value = peek()
            if value in marks:
                position += 1
            elif not (implicit and (kind == "name" or value in ("!", "("))):
                break
            parts.append(lower())
        if len(parts) == 1:
            return parts[0]
        texts = [text if inner >= level else f"({text})" for text, inner in parts]
        return (f" {symbol} ".join(texts), level)

    def conjunction():
        return chain(operand, ("&", "*"), "&", 2, implicit=True)

    def exclusive():
        return chain(conjunction, ("^",), "^", 1)

    def either():
        return chain(exclusive, ("|", "+"), "|", 0)

    result, _ = either()
    if position != len(tokens):
        fail(f"{tokens[position][1]!r} is not expected")
    return result


def names_in(text):
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text or ""))


# Behavioural source

class Behaviour:
    def __init__(self, cell, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise ModelError(f"{cell}: no behavioural model {shown(self.path)}")
        self.text = self.path.read_text(encoding="utf-8")
        code = re.sub(r"//[^\n]*|/\*.*?\*/", "", self.text, flags=re.DOTALL)

        modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)", code)
        if len(modules) != 1 or modules[0][0] != cell:
            raise ModelError(f"{cell}: {shown(self.path)} must hold exactly one module, named {cell}")
        self.ports = [port.strip() for port in modules[0][1].split(",") if port.strip()]
        if re.search(r"\bspecify\b", code):
            raise ModelError(f"{cell}: {shown(self.path)} already has a specify block")
        if len(re.findall(r"\bendmodule\b", code)) != 1:
            raise ModelError(f"{cell}: {shown(self.path)} must end its module with one endmodule")

        scale = re.search(r"`timescale\s+(\d+)\s*(\w+)\s*/", code)
        if not scale:
            raise ModelError(f"{cell}: {shown(self.path)} has no `timescale")
        self.time_unit = liberty.unit(scale.group(1) + scale.group(2), liberty.SECONDS,
                                      "timescale", str(self.path))

    def with_specify(self, block):
        end = self.text.rindex("endmodule")
        return self.text[:end] + block + self.text[end:]


# Library

class Library:
    def __init__(self, path):
        self.path = Path(path)
        self.group = liberty.read(self.path)
        source = str(self.path)
        time_unit = self.group.get("time_unit", "1ns")
        load_unit = self.group.get("capacitive_load_unit", ["1", "pf"])
        self.time_unit = liberty.unit(time_unit, liberty.SECONDS, "time_unit", source)
        self.units = {"time": display_unit(time_unit, "s"), "load": display_unit(load_unit, "F")}

    def cell(self, name):
        group = self.group.child("cell", name)
        if group is None:
            raise ModelError(f"{name}: no cell {name} in {self.path}")
        return group

    def entry(self, group, kind):
        """Middle entry of the table of this kind in group, or None"""
        tables = group.children(kind)
        if not tables:
            return None
        table = liberty.Table(tables[0], self.group, str(self.path))
        value, point = table.middle()
        words = []
        for variable, index in point:
            factor, name = self.units["load" if "capacitance" in variable else "time"]
            words.append(f"{WORDS.get(variable, variable)} {format_number(index * factor)} {name}")
        return Entry(value, " and ".join(words))

    def describe(self, corner=None):
        """Library name with its corner and nominal conditions"""
        conditions = [f"{corner} corner"] if corner else []
        conditions += [f"{format_number(float(self.group.get(name)))} {suffix}"
                       for name, suffix in (("nom_voltage", "V"), ("nom_temperature", "C"))
                       if self.group.get(name) is not None]
        return f"{self.group.name} ({', '.join(conditions)})" if conditions else self.group.name


class Entry:
    def __init__(self, value, point):
        self.value = value
        self.point = point


def display_unit(text, base):
    """Factor and name in which index values of this unit are printed, such as (1, "ns")"""
    if isinstance(text, list):
        text = "".join(text)
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if not match:
        return 1.0, ""
    letters = match.group(2).lower()
    return float(match.group(1)), (letters[0] if len(letters) > 1 else "") + base


def format_number(value):
    text = f"{round(value, 9):.9f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


# Paths and timing checks

class ModulePath:
    """A simple or edge-sensitive module path"""

    def __init__(self, source, target, edge, polarity, data, rise, fall, when):
        self.source = source
        self.target = target
        self.edge = edge
        self.polarity = polarity
        self.data = data
        self.rise = rise
        self.fall = fall
        self.when = when
        self.condition = None

    def key(self):
        return (self.source, self.target, self.edge)

    def text(self, factor):
        numbers = [format_number(entry.value * factor) for entry in (self.rise, self.fall) if entry]
        delay = numbers[0] if len(numbers) == 1 else f"({', '.join(numbers)})"
        if self.edge:
            path = f"({self.edge} {self.source} => ({self.target} {self.polarity}: {self.data}))"
        else:
            path = f"({self.source} {self.polarity}=> {self.target})"
        condition = f"if ({self.condition}) " if self.condition else ""
        return f"{condition}{path} = {delay};"


class TimingCheck:
    """A Verilog timing check of pin, against reference where it has one"""

    def __init__(self, task, pin, edge, limit, reference=None, reference_edge=None):
        self.task = task
        self.pin = pin
        self.edge = edge
        self.limit = limit
        self.reference = reference
        self.reference_edge = reference_edge
        self.removal = None

    def pair(self):
        return (self.pin, self.edge, self.reference, self.reference_edge)

    def text(self, factor):
        limit = format_number(self.limit.value * factor)
        data = f"{self.edge} {self.pin}"
        if self.task == "$width":
            return f"$width({data}, {limit});"
        reference = f"{self.reference_edge} {self.reference}"
        if self.task == "$setup":
            return f"$setup({data}, {reference}, {limit});"
        if self.task == "$hold":
            return f"$hold({reference}, {data}, {limit});"
        if self.task == "$recrem":
            removal = format_number(self.removal.value * factor)
            return f"$recrem({data}, {reference}, {limit}, {removal});"
        return f"{self.task}({data}, {reference}, {limit});"


class Model:
    """Specify block of one cell, built from its Liberty group"""

    def __init__(self, name, library, behaviour, corner=None):
        self.name = name
        self.library = library
        self.behaviour = behaviour
        self.corner = corner
        self.group = library.cell(name)
        self.pins = {pin.name: pin for pin in self.group.children("pin")
                     if pin.get("direction") != "internal"}
        self.paths = []
        self.checks = []
        self.dropped_when = False
        self.check_ports()
        self.states = self.state_variables()

        # Read every timing group and pulse width
        for pin in self.pins.values():
            for timing in pin.children("timing"):
                self.add_timing(pin, timing)
            self.add_pulse_widths(pin)
        self.require_arcs()
        self.merge_recovery_removal()

    def where(self, group):
        return f"{self.name} ({self.library.path}:{group.line})"

    def check_ports(self):
        ports = set(self.behaviour.ports)
        pins = set(self.pins)
        if ports - pins:
            raise ModelError(f"{self.name}: port {', '.join(sorted(ports - pins))} of "
                             f"{shown(self.behaviour.path)} has no pin in {self.library.path}")
        if pins - ports:
            raise ModelError(f"{self.name}: pin {', '.join(sorted(pins - ports))} in "
                             f"{self.library.path} is no port of {shown(self.behaviour.path)}")

    def state_variables(self):
        """Each state variable of the ff and latch groups, with its group and whether it is the inverted one"""
        states = {}
        for kind in ("ff", "latch"):
            for group in self.group.children(kind):
                for index, variable in enumerate(group.names[:2]):
                    states[variable] = (group, index == 1)
        return states

    def port_names(self):
        return {port: port for port in self.behaviour.ports}

    # Delay arcs

    def add_timing(self, pin, timing):
        kind = timing.get("timing_type", "combinational")
        sources = related_pins(timing)
        if not sources:
            raise ModelError(f"{self.where(timing)}: a timing group of pin {pin.name} has no "
                             "related_pin")
        for source in sources:
            if source not in self.pins:
                raise ModelError(f"{self.where(timing)}: related_pin {source} of pin {pin.name} "
                                 "is no pin of the cell")
            if kind in DELAY_TYPES:
                self.add_path(pin, source, timing, kind)
            elif kind in CHECK_TYPES:
                self.add_check(pin, source, timing, kind)
            else:
                raise ModelError(f"{self.where(timing)}: timing_type {kind} of pin {pin.name} "
                                 "has no Verilog form here")

    def add_path(self, pin, source, timing, kind):
        rise = self.library.entry(timing, "cell_rise")
        fall = self.library.entry(timing, "cell_fall")
        if not rise and not fall:
            raise ModelError(f"{self.where(timing)}: the {kind} arc from {source} to {pin.name} "
                             "has neither cell_rise nor cell_fall")
        sense = timing.get("timing_sense", "non_unate")
        if sense not in POLARITY:
            raise ModelError(f"{self.where(timing)}: the {kind} arc from {source} to {pin.name} "
                             f"has the timing_sense {sense}")

        # Fire clear and preset on the edge that asserts them
        if kind in ("clear", "preset"):
            if sense == "non_unate":
                raise ModelError(f"{self.where(timing)}: the {kind} arc from {source} to "
                                 f"{pin.name} is non_unate")
            edge = "negedge" if sense == "positive_unate" else "posedge"
        else:
            edge = {"rising_edge": "posedge", "falling_edge": "negedge"}.get(kind)

        polarity, data = self.data_source(pin, timing, kind, source, rise, fall) if edge else \
            (POLARITY[sense], None)
        self.paths.append(ModulePath(source, pin.name, edge, polarity, data, rise, fall,
                                     timing.get("when")))

    def data_source(self, pin, timing, kind, source, rise, fall):
        """Polarity and data source of an edge path, which only document the value passed on"""
        if not (rise and fall):
            return "+", "1'b1" if rise else "1'b0"

        # Take the next state of a flip-flop output, else the output function
        function = (pin.get("function") or "").strip()
        if function in self.states:
            group, inverted = self.states[function]
            names = self.port_names()
            for variable, (other, other_inverted) in self.states.items():
                if other is group:
                    names[variable] = f"~{pin.name}" if other_inverted != inverted else pin.name
            data = translate(group.get("next_state", ""), names, self.where(group))
            return "-" if inverted else "+", data
        if function and names_in(function) <= set(self.pins):
            return "+", translate(function, self.port_names(), self.where(pin))
        raise ModelError(f"{self.where(timing)}: cannot name the data source of the {kind} arc "
                         f"from {source} to {pin.name}")

    def require_arcs(self):
        # Require an arc from every pin that an output function reads
        arcs = {(path.source, path.target) for path in self.paths}
        for pin in self.pins.values():
            function = pin.get("function")
            if not function or pin.get("direction") == "input":
                continue
            needed = set()
            for name in names_in(function):
                if name in self.pins:
                    needed.add(name)
                elif name in self.states:
                    group, _ = self.states[name]
                    for attribute in ("clocked_on", "clocked_on_also", "enable", "clear", "preset"):
                        needed |= names_in(group.get(attribute)) & set(self.pins)
            for source in sorted(needed):
                if (source, pin.name) not in arcs:
                    raise ModelError(f"{self.name}: no timing arc from pin {source} to pin "
                                     f"{pin.name} in {self.library.path}")

        # Require recovery and removal of each asynchronous clear or preset against its clock
        for group, inverted in self.states.values():
            if inverted:
                continue
            clocks = names_in(group.get("clocked_on")) & set(self.pins)
            controls = (names_in(group.get("clear")) | names_in(group.get("preset"))) & set(self.pins)
            for control in sorted(controls):
                for clock in sorted(clocks):
                    for task in ("$recovery", "$removal"):
                        if not any(check.task == task and check.pin == control and
                                   check.reference == clock for check in self.checks):
                            raise ModelError(f"{self.name}: no {task[1:]} of pin {control} "
                                             f"against pin {clock} in {self.library.path}")

    # Timing checks

    def add_check(self, pin, source, timing, kind):
        rise = self.library.entry(timing, "rise_constraint")
        fall = self.library.entry(timing, "fall_constraint")
        if not rise and not fall:
            raise ModelError(f"{self.where(timing)}: the {kind} check of {pin.name} against "
                             f"{source} has no rise_constraint or fall_constraint")

        # Rise and fall constraints of a pulse width are the high and low pulses
        if kind == "min_pulse_width":
            for edge, entry in (("posedge", rise), ("negedge", fall)):
                if entry:
                    self.checks.append(TimingCheck("$width", pin.name, edge, entry))
            return

        task, reference = kind.rsplit("_", 1)
        reference_edge = "posedge" if reference == "rising" else "negedge"
        for edge, entry in (("posedge", rise), ("negedge", fall)):
            if entry:
                self.checks.append(TimingCheck(f"${task}", pin.name, edge, entry,
                                               source, reference_edge))

    def add_pulse_widths(self, pin):
        for attribute, edge in (("min_pulse_width_high", "posedge"),
                                ("min_pulse_width_low", "negedge")):
            if attribute in pin.attributes:
                value = liberty.numbers([pin.get(attribute)], str(self.library.path), pin.line)[0]
                self.checks.append(TimingCheck("$width", pin.name, edge, Entry(value, "")))

    def merge_recovery_removal(self):
        removals = {check.pair(): check for check in self.checks if check.task == "$removal"}
        merged = []
        for check in self.checks:
            if check.task == "$recovery" and check.pair() in removals:
                check.task = "$recrem"
                check.removal = removals.pop(check.pair()).limit
                merged.append(check)
            elif check.task != "$removal":
                merged.append(check)
        self.checks = merged + list(removals.values())

    # Output

    def resolve_conditions(self):
        """Keep a when only where it tells two arcs of one path apart"""
        counts = {}
        for path in self.paths:
            counts[path.key()] = counts.get(path.key(), 0) + 1
        for path in self.paths:
            if counts[path.key()] == 1:
                self.dropped_when |= bool(path.when)
            elif path.when:
                path.condition = translate(path.when, self.port_names(),
                                           f"{self.name} when of {path.source} to {path.target}")
            else:
                raise ModelError(f"{self.name}: two arcs from {path.source} to {path.target} "
                                 f"that no when tells apart in {self.library.path}")

    def specify(self):
        self.resolve_conditions()
        factor = self.library.time_unit / self.behaviour.time_unit
        order = {port: index for index, port in enumerate(self.behaviour.ports)}
        paths = sorted(self.paths, key=lambda path: (order[path.target], order[path.source],
                                                     path.edge or "", path.condition or ""))
        checks = sorted(self.checks, key=lambda check: (order[check.pin], check.task, check.edge))

        # Say where the numbers come from, on each line where the tables differ
        lines = ["", f"    // Middle entry of each table of {self.library.describe(self.corner)}"]
        delays = [labelled(path.rise, "rise", path.fall, "fall") for path in paths]
        limits = [labelled(check.limit, "recovery", check.removal, "removal") for check in checks]
        delays_shared = len({point for points in delays for _, point in points}) <= 1
        limits_shared = len({point for points in limits for _, point in points}) <= 1
        if delays_shared:
            lines += [f"    // Delays at {point}" for point in sorted({point for points in delays
                                                                       for _, point in points})]
        if limits_shared:
            lines += [f"    // Limits at {point}" for point in sorted({point for points in limits
                                                                       for _, point in points})]
        if self.dropped_when:
            lines.append("    // The when of a single arc is left out, so that every edge of "
                         "its path takes the delay.")
        widths = [check for check in checks if check.task == "$width"]
        if widths:
            lines.append("    // Yosys reads no single-signal timing check, so $width is hidden "
                         "from it.")

        lines.append("    specify")
        for path, points in zip(paths, delays):
            lines.append(f"        {path.text(factor)}{'' if delays_shared else note(points)}")
        for check, points in zip(checks, limits):
            if check.task != "$width":
                lines.append(f"        {check.text(factor)}{'' if limits_shared else note(points)}")
        if widths:
            lines.append("`ifndef YOSYS")
            lines += [f"        {check.text(factor)}{'' if limits_shared else note(points)}"
                      for check, points in zip(checks, limits) if check.task == "$width"]
            lines.append("`endif")
        lines.append("    endspecify")
        return "\n".join(lines) + "\n"


def labelled(first, first_label, second, second_label):
    """Table points of one or two entries, each with its label where they differ"""
    entries = [(label, entry.point) for label, entry in ((first_label, first), (second_label, second))
               if entry and entry.point]
    if len({point for _, point in entries}) == 1:
        return [("", entries[0][1])]
    return entries


def note(points):
    if not points:
        return ""
    return "  // " + ", ".join(f"{label} at {point}" if label else f"at {point}"
                              for label, point in points)


def related_pins(timing):
    return (timing.get("related_pin") or "").split()


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def generate(cell, library_path, out_dir, cells_dir=CELLS_DIR, corner=None, library=None):
    library = library or Library(library_path)
    behaviour = Behaviour(cell, Path(cells_dir) / cell / f"{cell}.v")
    model = Model(cell, library, behaviour, corner)
    block = model.specify()

    # Write the header line, then the behaviour with the block before endmodule
    command = f"{PROGRAM} --lib {shown(library_path)} --out {shown(out_dir)}"
    if corner:
        command += f" --corner {corner}"
    if Path(cells_dir).resolve() != CELLS_DIR:
        command += f" --cells-dir {shown(cells_dir)}"
    command += f" {cell}"
    header = (f"// Generated by `{command}` from {shown(library_path)} and "
              f"{shown(behaviour.path)}, do not edit\n")
    out = Path(out_dir) / f"{cell}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header + behaviour.with_specify(block), encoding="utf-8")
    return out, model


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Write each cell's behavioural model with a specify block whose delays and "
                    "timing checks are the middle entries of its Liberty tables.")
    parser.add_argument("--lib", required=True, help="Liberty file, normally the typical corner")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("--corner", help="corner of the Liberty file as the comment names it, such as tt")
    parser.add_argument("--cells-dir", default=str(CELLS_DIR),
                        help="folder of the behavioural models CELL/CELL.v (default cells/)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)

    try:
        library = Library(options.lib)
        for cell in options.cells:
            out, model = generate(cell, options.lib, options.out, options.cells_dir,
                                  options.corner, library)
            print(f"{cell}: {len(model.paths)} paths and {len(model.checks)} timing checks, "
                  f"wrote {shown(out)}", flush=True)
    except (ModelError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
