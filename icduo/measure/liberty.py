"""Liberty writer"""

import math
from pathlib import Path

# Liberty units, as multiples of the SI values that the characteriser holds
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12

DEFINITIONS = """\
Written by make lib (python3 -m icduo.measure.char) from ngspice runs of the netlists
in build/extracted. Run the command again rather than editing this file.

Input edges are straight ramps. Delays run between 50% crossings and slews between the
20% and 80% crossings. Every output carries the table's load, and the other outputs of
the cell carry the same load. A table whose condition allows more than one side state
holds the slowest of them at each point.

Internal energy of an arc is the energy that VDD delivers from the input edge until the
cell settles, less the standing current over that time and less C VDD^2 for every loaded
output that rises. Where one edge switches two outputs, each keeps half. The internal
energy of a clock pin is that of an edge at which no output switches, and the energy of
an output arc on the same clock edge does not hold it again.

Leakage is the power that VDD delivers in a static state, from a DC operating point with
gmin at 1e-15 S. cell_leakage_power is the mean of the states listed. A state that holds
an output by charge alone has no operating point and is not listed.
"""


def number(value, scale=1.0):
    text = f"{value * scale:.6g}"
    return "0" if text in ("-0", "0") else text


def index(values, scale):
    return '("' + ", ".join(number(value, scale) for value in values) + '")'


def table_lines(name, template, rows, columns, values, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  index_1 {index(rows, NS)};"]
    if columns is not None:
        lines.append(f"{pad}  index_2 {index(columns, PF)};")
        body = [", ".join(number(value, scale) for value in row) for row in values]
    else:
        body = [", ".join(number(value, scale) for value in values)]
    lines.append(f"{pad}  values ( \\")
    lines += [f'{pad}    "{row}"' + (", \\" if at + 1 < len(body) else " \\") for at, row in enumerate(body)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def scalar_lines(name, value, indent):
    pad = " " * indent
    return [f"{pad}{name} (scalar) {{", f'{pad}  values ("{number(value, NS)}");', f"{pad}}}"]


def shapes(results):
    """Every table shape in use, with the index of its first table"""
    found = {}
    for result in results:
        for table in result.tables.values():
            found.setdefault((len(table.slews), len(table.loads)), (table.slews, table.loads))
    return found


def header_lines(name, corner, results):
    process = {"tt": "typical", "ss": "slow", "ff": "fast"}.get(corner.section.removeprefix("mos_"), corner.section)
    comment = [f"/* {name}: icduo cells at the {process} corner, {corner.section} of cornerMOSlv.lib, "
               f"{corner.vdd:.2f} V, {corner.temp} C", ""]
    comment += [f"   {line}".rstrip() for line in DEFINITIONS.splitlines()]
    comment += ["*/", ""]
    lines = comment + [
        f"library ({name}) {{",
        '  comment : "icduo dual-rail precharge cells for IHP SG13G2";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.002;",
        "  default_input_pin_cap : 0.002;",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    for (rows, columns), (slews, loads) in sorted(shapes(results).items()):
        lines += [f"  lu_table_template (delay_{rows}x{columns}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 {index(slews, NS)};",
                  f"    index_2 {index(loads, PF)};",
                  "  }",
                  f"  power_lut_template (energy_{rows}x{columns}) {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 {index(slews, NS)};",
                  f"    index_2 {index(loads, PF)};",
                  "  }"]
    for rows, slews in sorted({len(slews): slews for slews, _ in shapes(results).values()}.items()):
        lines += [f"  power_lut_template (energy_{rows}) {{",
                  "    variable_1 : input_transition_time;",
                  f"    index_1 {index(slews, NS)};",
                  "  }"]
    return lines


def edges_of(result, arc):
    return [edge for edge in ("rise", "fall") if (arc.key, edge) in result.tables]


def timing_lines(result, arc):
    lines = ["      timing () {", f'        related_pin : "{arc.related}";']
    if arc.when:
        lines.append(f'        when : "{arc.when}";')
    if arc.sense:
        lines.append(f"        timing_sense : {arc.sense};")
    lines.append(f"        timing_type : {arc.kind};")
    for edge in edges_of(result, arc):
        table = result.tables[(arc.key, edge)]
        shape = f"delay_{len(table.slews)}x{len(table.loads)}"
        lines += table_lines(f"cell_{edge}", shape, table.slews, table.loads, table.delay, NS, 8)
        lines += table_lines(f"{edge}_transition", shape, table.slews, table.loads, table.slew, NS, 8)
    return lines + ["      }"]


def power_lines(result, arc):
    lines = ["      internal_power () {", f'        related_pin : "{arc.related}";']
    if arc.when:
        lines.append(f'        when : "{arc.when}";')
    for edge in edges_of(result, arc):
        table = result.tables[(arc.key, edge)]
        shape = f"energy_{len(table.slews)}x{len(table.loads)}"
        lines += table_lines(f"{edge}_power", shape, table.slews, table.loads, table.energy, PJ, 8)
    return lines + ["      }"]


def hidden_lines(result, arc):
    lines = ["      internal_power () {"]
    if arc.when:
        lines.append(f'        when : "{arc.when}";')
    for edge in edges_of(result, arc):
        table = result.tables[(arc.key, edge)]
        column = [row[0] for row in table.energy]
        lines += table_lines(f"{edge}_power", f"energy_{len(table.slews)}", table.slews, None, column, PJ, 8)
    return lines + ["      }"]


def constraint_lines(constraints):
    """One timing group for the constraints of one pin, related pin and kind, rise first"""
    first = constraints[0]
    lines = ["      timing () {", f'        related_pin : "{first.related}";', f"        timing_type : {first.kind};"]
    for edge in ("rise", "fall"):
        lines += [line for constraint in constraints if constraint.edge == edge
                  for line in scalar_lines(f"{edge}_constraint", constraint.value, 8)]
    return lines + ["      }"]


def cell_lines(result):
    cell = result.cell
    if not math.isfinite(result.area):
        raise ValueError(f"{cell.name} has no area")
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(result.area)};"]
    if result.leakage:
        mean = sum(watts for _, watts in result.leakage) / len(result.leakage)
        lines.append(f"    cell_leakage_power : {number(mean, PW)};")
        for when, watts in result.leakage:
            lines += ["    leakage_power () {", f"      value : {number(watts, PW)};",
                      f'      when : "{when}";', "    }"]
    if cell.ff:
        state, inverse, settings = cell.ff
        lines.append(f"    ff ({state}, {inverse}) {{")
        lines += [f'      {key} : "{value}";' for key, value in settings]
        lines.append("    }")

    # Inputs
    for pin in cell.inputs:
        slews = cell.slews_of(pin)
        lines += [f"    pin ({pin}) {{", '      direction : "input";']
        if pin in cell.clocks:
            lines.append("      clock : true;")
        lines.append(f"      capacitance : {number(result.capacitance[pin], PF)};")
        lines.append(f"      max_transition : {number(slews[-1], NS)};")
        for pulse in result.pulses:
            if pulse.pin == pin:
                lines.append(f"      min_pulse_width_{pulse.level} : {number(pulse.value, NS)};")
        groups = {}
        for constraint in result.constraints:
            if constraint.pin == pin:
                groups.setdefault((constraint.related, constraint.kind), []).append(constraint)
        for constraints in groups.values():
            lines += constraint_lines(constraints)
        for arc in cell.arcs:
            if arc.kind == "hidden" and arc.pin == pin and edges_of(result, arc):
                lines += hidden_lines(result, arc)
        lines.append("    }")

    # Outputs
    functions = dict(cell.functions)
    for pin in cell.outputs:
        lines += [f"    pin ({pin}) {{", '      direction : "output";',
                  f'      function : "{functions[pin]}";',
                  f"      max_capacitance : {number(cell.loads[-1], PF)};"]
        arcs = [arc for arc in cell.arcs if arc.pin == pin and arc.kind != "hidden" and edges_of(result, arc)]
        for arc in arcs:
            lines += timing_lines(result, arc)
        for arc in arcs:
            lines += power_lines(result, arc)
        lines.append("    }")
    return lines + ["  }"]


def library_text(name, corner, results):
    lines = header_lines(name, corner, results)
    for result in results:
        lines += cell_lines(result)
    return "\n".join(lines + ["}"]) + "\n"


def write(path, name, corner, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(name, corner, results), encoding="utf-8")
    return path
