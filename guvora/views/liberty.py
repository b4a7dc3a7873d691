"""Liberty of one corner, from the figures of the test classes.

Units: ns, pF, pJ for internal energy, pW for leakage.
"""

from pathlib import Path

import numpy as np

from guvora import Error

DELAY_TEMPLATE = "delay_template"
ENERGY_TEMPLATE = "energy_template"


def number(value):
    """One Liberty number, in the form that the Verilog writer repeats."""
    if not np.isfinite(value):
        raise Error(f"a Liberty value is {value}")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, values, indent):
    rows = ", \\\n".join(f"{indent}    " + index(row) for row in np.asarray(values))
    return [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\", rows + " \\", f"{indent}  );", f"{indent}}}"]


def header(corner, grid):
    name = f"guvora_{corner.name}"
    low, delay, high = (round(100 * value) for value in (grid.slew_low, grid.delay, grid.slew_high))
    lines = [
        f"library ({name}) {{",
        '  comment : "written by guvora lib from ngspice runs on the netlists of signoff extract";',
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  input_threshold_pct_rise : {delay};",
        f"  input_threshold_pct_fall : {delay};",
        f"  output_threshold_pct_rise : {delay};",
        f"  output_threshold_pct_fall : {delay};",
        f"  slew_lower_threshold_pct_rise : {low};",
        f"  slew_lower_threshold_pct_fall : {low};",
        f"  slew_upper_threshold_pct_rise : {high};",
        f"  slew_upper_threshold_pct_fall : {high};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {number(grid.slews[-1])};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(grid.slews)});",
        f"    index_2 ({index(grid.loads)});",
        "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(grid.slews)});",
        f"    index_2 ({index(grid.loads)});",
        "  }",
    ]
    return lines


def filler(name, area):
    return [
        f"  cell ({name}) {{",
        f"    area : {number(area)};",
        "    dont_touch : true;",
        "    dont_use : true;",
        "    is_filler_cell : true;",
        "  }",
    ]


def sdf_cond(side):
    """A side state as an SDF condition ('B == 1'b1 && C == 1'b0')."""
    return " && ".join(f"{name} == 1'b{value}" for name, value in sorted(side.items()))


def arc(pin, entry, when=None, condition=None):
    """The timing and internal_power groups of one arc; with when, those of one side state."""
    conditions = [f'        when : "{when}";', f'        sdf_cond : "{condition}";'] if when else []
    lines = ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {entry['sense']};", "        timing_type : combinational;"]
    lines += conditions
    for kind, key in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"), ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        lines += table(kind, DELAY_TEMPLATE, np.asarray(entry[key]) * 1e9, "        ")
    lines += ["      }", "      internal_power () {", f'        related_pin : "{pin}";']
    lines += [line for line in conditions if "when" in line]
    for kind, key in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
        lines += table(kind, ENERGY_TEMPLATE, np.asarray(entry[key]) * 1e12, "        ")
    lines.append("      }")
    return lines


def cell(name, area, pins, functions, results, grid):
    """The cell group of a combinational cell."""
    leakage = results["leakage"]
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};"]
    lines.append(f"    cell_leakage_power : {number(np.mean([state['power'] for state in leakage]) * 1e12)};")
    for state in leakage:
        lines += ["    leakage_power () {", f'      when : "{state["when"]}";', f"      value : {number(state['power'] * 1e12)};", "    }"]
    for pin, direction in pins.items():
        if direction != "INPUT":
            continue
        capacitance = results["capacitance"][pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {number(capacitance['capacitance'] * 1e12)};",
            f"      rise_capacitance : {number(capacitance['rise'] * 1e12)};",
            f"      fall_capacitance : {number(capacitance['fall'] * 1e12)};",
            f"      max_transition : {number(grid.slews[-1])};",
            "    }",
        ]
    for output, function in functions.items():
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f'      function : "{function.text}";',
            f"      max_capacitance : {number(grid.loads[-1])};",
        ]
        for (pin, arc_output), entry in results["timing"].items():
            if arc_output != output:
                continue
            lines += arc(pin, entry)
            for when, state in entry.get("states", {}).items():
                lines += arc(pin, state, when, sdf_cond(state["side"]))
        lines.append("    }")
    lines.append("  }")
    return lines


def write(path, corner, grid, groups):
    lines = header(corner, grid)
    for group in groups:
        lines += group
    lines.append("}")
    Path(path).write_text("\n".join(lines) + "\n")
