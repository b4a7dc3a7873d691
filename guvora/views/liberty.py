"""Liberty of one corner, from the figures of the test classes.

Units: ns, pF, pJ for internal energy, pW for leakage.
"""

from pathlib import Path

import numpy as np

from guvora import Error

DELAY_TEMPLATE = "delay_template"
ENERGY_TEMPLATE = "energy_template"
CONSTRAINT_TEMPLATE = "constraint_template"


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


def header(corner, grid, constraint_slews=None):
    """The library's opening lines; with constraint_slews (ns), also the 3 by 3 constraint template."""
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
    if constraint_slews is not None:
        slews = _constraint_slews("the library", constraint_slews)
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f"    index_1 ({index(slews)});",
            f"    index_2 ({index(slews)});",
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


# flip-flop
def _entry(cell, mapping, key, where):
    if not isinstance(mapping, dict):
        raise Error(f"{cell}: {where} is not a dictionary of figures")
    if key not in mapping:
        raise Error(f"{cell}: no {key!r} in {where}")
    return mapping[key]


def _shape(shape):
    if not shape:
        return "a single value"
    if len(shape) == 1:
        return f"a list of {shape[0]}"
    return " by ".join(map(str, shape))


def _array(cell, value, shape, where, positive=False):
    """A table of finite numbers of the given shape, as floats."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise Error(f"{cell}: {where} is not a table of numbers") from None
    if array.shape != shape:
        raise Error(f"{cell}: {where} is {_shape(array.shape)}, not {_shape(shape)}")
    for position in np.ndindex(shape):
        value = array[position]
        place = ""
        if len(position) == 1:
            place = f" at entry {position[0] + 1}"
        elif len(position) == 2:
            place = f" at row {position[0] + 1}, column {position[1] + 1}"
        if not np.isfinite(value):
            raise Error(f"{cell}: {where} is {value}{place}")
        if positive and value <= 0:
            raise Error(f"{cell}: {where} is {value:g}{place}, not above 0")
    return array


def _constraint_slews(cell, slews):
    slews = _array(cell, slews, (3,), "constraint_slews", positive=True)
    if any(b <= a for a, b in zip(slews, slews[1:])):
        raise Error(f"{cell}: constraint_slews {', '.join(f'{value:g}' for value in slews)} do not increase")
    return tuple(float(value) for value in slews)


def flop_figures(name, pins, sequential, results, grid):
    """The figures of a flip-flop in Liberty units (ns, pF, pJ, pW), each checked.

    A rising-edge D flip-flop with active-low clear, results as
    guvora.benches.sequential describes them. A missing or misshapen figure,
    a value that is not finite, a width or capacitance that is not above 0,
    a published setup or hold below one of its low phases, or a setup and
    hold (recovery and removal) whose window is below 0 raises Error with
    one line.
    """
    roles = {role: _entry(name, sequential, role, "sequential") for role in ("clock", "data", "reset", "output", "clocked_on", "next_state", "clear")}
    clock, data, reset, output = (roles[role] for role in ("clock", "data", "reset", "output"))
    if (roles["clocked_on"], roles["next_state"], roles["clear"]) != (clock, data, f"!{reset}"):
        raise Error(f"{name}: only a D flip-flop on the rising {clock} with clear on {reset} low is written, not {roles}")
    for pin, direction in ((clock, "INPUT"), (data, "INPUT"), (reset, "INPUT"), (output, "OUTPUT")):
        if pins.get(pin) != direction:
            raise Error(f"{name}: pin {pin} is {pins.get(pin, 'absent')}, not {direction}")
    others = [pin for pin, direction in pins.items() if direction in ("INPUT", "OUTPUT") and pin not in (clock, data, reset, output)]
    if others:
        raise Error(f"{name}: pin {others[0]} is none of {data}, {clock}, {reset} and {output}")
    if not isinstance(results, dict):
        raise Error(f"{name}: the results are not a dictionary")

    shape = (len(grid.slews), len(grid.loads))
    timing = _entry(name, results, "timing", "the results")
    figures = {"clock": clock, "data": data, "reset": reset, "output": output, "arcs": {}}
    for pin, keys in ((clock, ("delay_rise", "slew_rise", "delay_fall", "slew_fall", "energy_rise", "energy_fall")), (reset, ("delay_fall", "slew_fall", "energy_fall"))):
        entry = _entry(name, timing, (pin, output), "timing")
        tables = {}
        for key in keys:
            scale = 1e12 if key.startswith("energy") else 1e9
            where = f"timing ({pin}, {output}) {key}"
            tables[key] = _array(name, _entry(name, entry, key, f"timing ({pin}, {output})"), shape, where, positive=not key.startswith("energy")) * scale
        figures["arcs"][pin] = tables

    figures["constraint_slews"] = _constraint_slews(name, _entry(name, results, "constraint_slews", "the results"))
    constraints = _entry(name, results, "constraints", "the results")
    for pin, kind, edges in ((data, "setup", ("rise", "fall")), (data, "hold", ("rise", "fall")), (reset, "recovery", ("rise",)), (reset, "removal", ("rise",))):
        entry = _entry(name, constraints, (pin, kind), "constraints")
        figures[kind] = {edge: _array(name, _entry(name, entry, edge, f"constraints ({pin}, {kind})"), (3, 3), f"constraints ({pin}, {kind}) {edge}") * 1e9 for edge in edges}
    for early, late, edges in (("setup", "hold", ("rise", "fall")), ("recovery", "removal", ("rise",))):
        for edge in edges:
            window = figures[early][edge] + figures[late][edge]
            if (window < 0).any():
                row, column = np.argwhere(window < 0)[0]
                raise Error(f"{name}: {early} plus {late} of the {edge} is {window[row, column]:.4g} ns at row {row + 1}, column {column + 1}, a window below 0")

    # the middle entry of a setup or hold table is the largest over the low phases
    phases = results.get("constraint_phases", {})
    if not isinstance(phases, dict):
        raise Error(f"{name}: constraint_phases is not a dictionary of constraints by low phase")
    for key, edges in phases.items():
        if key not in ((data, "setup"), (data, "hold")) or not isinstance(edges, dict):
            raise Error(f"{name}: constraint_phases holds {key!r}, which is no setup or hold of {data} by edge")
        pin, kind = key
        for edge, cases in edges.items():
            published = _entry(name, figures[kind], edge, f"constraints ({pin}, {kind})")[1, 1]
            if not isinstance(cases, dict) or not cases or not all(isinstance(phase, (int, float)) and not isinstance(phase, bool) for phase in cases):
                raise Error(f"{name}: constraint_phases ({pin}, {kind}) {edge} is not a dictionary of values by low phase in ns")
            for phase, value in cases.items():
                value = float(_array(name, value, (), f"constraint_phases ({pin}, {kind}) {edge} at {phase:g} ns")) * 1e9
                if value > published:
                    raise Error(f"{name}: constraints ({pin}, {kind}) {edge} is {published:.4g} ns at the middle point, below its case with CLK low for {phase:g} ns of {value:.4g} ns")

    pulse = _entry(name, results, "pulse", "the results")
    figures["pulse"] = {key: float(_array(name, _entry(name, pulse, key, "pulse"), (), f"pulse {key}", positive=True)) * 1e9 for key in ((clock, "high"), (clock, "low"), (reset, "low"))}
    details = results.get("pulse_detail", {})
    detail = details.get((reset, "low"), {}) if isinstance(details, dict) else None
    if not isinstance(detail, dict):
        raise Error(f"{name}: pulse_detail ({reset}, low) is not a dictionary of widths")
    for case, width in detail.items():
        width = float(_array(name, width, (), f"pulse_detail ({reset}, low) {case}")) * 1e9
        if width > figures["pulse"][(reset, "low")]:
            raise Error(f"{name}: pulse ({reset}, low) is {figures['pulse'][(reset, 'low')]:.4g} ns, below its {case} case of {width:.4g} ns")

    capacitance = _entry(name, results, "capacitance", "the results")
    figures["capacitance"] = {}
    for pin in (data, clock, reset):
        entry = _entry(name, capacitance, pin, "capacitance")
        figures["capacitance"][pin] = {key: float(_array(name, _entry(name, entry, key, f"capacitance {pin}"), (), f"capacitance {pin} {key}", positive=True)) * 1e12 for key in ("capacitance", "rise", "fall")}

    energy = _entry(name, results, "clock_energy", "the results")
    figures["clock_energy"] = {edge: float(_array(name, _entry(name, energy, edge, "clock_energy"), (), f"clock_energy {edge}")) * 1e12 for edge in ("rise", "fall")}

    leakage = _entry(name, results, "leakage", "the results")
    if not isinstance(leakage, (list, tuple)) or not leakage:
        raise Error(f"{name}: leakage is not a list of states")
    figures["leakage"] = []
    for position, state in enumerate(leakage, 1):
        when = _entry(name, state, "when", f"leakage state {position}")
        if not isinstance(when, str) or not when:
            raise Error(f"{name}: leakage state {position} has no when condition")
        figures["leakage"].append((when, float(_array(name, _entry(name, state, "power", f"leakage state {position}"), (), f"leakage {when}")) * 1e12))
    return figures


def constraint_table(kind, values, indent):
    return table(kind, CONSTRAINT_TEMPLATE, values, indent)


def scalar(kind, value, indent):
    """A table of one value on Liberty's built-in scalar template."""
    return [f"{indent}{kind} (scalar) {{", f'{indent}  values ("{number(value)}");', f"{indent}}}"]


def flop(name, area, pins, sequential, results, grid):
    """The cell group of a rising-edge D flip-flop with asynchronous active-low clear.

    Its constraint tables use the template that header() declares from the
    results' constraint_slews, so the flip-flops of one library share them.
    """
    figures = flop_figures(name, pins, sequential, results, grid)
    clock, data, reset, output = (figures[role] for role in ("clock", "data", "reset", "output"))
    powers = [power for _, power in figures["leakage"]]
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};", f"    cell_leakage_power : {number(np.mean(powers))};"]
    for when, power in figures["leakage"]:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(power)};", "    }"]
    lines += [
        "    ff (IQ, IQN) {",
        f'      next_state : "{data}";',
        f'      clocked_on : "{clock}";',
        f'      clear : "!{reset}";',
        "    }",
    ]

    def pin_lines(pin):
        capacitance = figures["capacitance"][pin]
        return [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {number(capacitance['capacitance'])};",
            f"      rise_capacitance : {number(capacitance['rise'])};",
            f"      fall_capacitance : {number(capacitance['fall'])};",
            f"      max_transition : {number(grid.slews[-1])};",
        ]

    def checks(timing_type, kind, edges):
        group = ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {timing_type};"]
        for edge in edges:
            group += constraint_table(f"{edge}_constraint", figures[kind][edge], "        ")
        return group + ["      }"]

    for pin in (pin for pin, direction in pins.items() if direction == "INPUT"):
        lines += pin_lines(pin)
        if pin == data:
            lines += checks("setup_rising", "setup", ("rise", "fall"))
            lines += checks("hold_rising", "hold", ("rise", "fall"))
        elif pin == clock:
            lines += [
                "      clock : true;",
                f"      min_pulse_width_high : {number(figures['pulse'][(clock, 'high')])};",
                f"      min_pulse_width_low : {number(figures['pulse'][(clock, 'low')])};",
                "      internal_power () {",
                *scalar("rise_power", figures["clock_energy"]["rise"], "        "),
                *scalar("fall_power", figures["clock_energy"]["fall"], "        "),
                "      }",
            ]
        elif pin == reset:
            lines.append(f"      min_pulse_width_low : {number(figures['pulse'][(reset, 'low')])};")
            lines += checks("recovery_rising", "recovery", ("rise",))
            lines += checks("removal_rising", "removal", ("rise",))
        lines.append("    }")

    edge = figures["arcs"][clock]
    clear = figures["arcs"][reset]
    lines += [
        f"    pin ({output}) {{",
        "      direction : output;",
        '      function : "IQ";',
        f"      max_capacitance : {number(grid.loads[-1])};",
        "      timing () {",
        f'        related_pin : "{clock}";',
        "        timing_sense : non_unate;",
        "        timing_type : rising_edge;",
    ]
    for kind, key in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"), ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        lines += table(kind, DELAY_TEMPLATE, edge[key], "        ")
    lines += ["      }", "      timing () {", f'        related_pin : "{reset}";', "        timing_sense : positive_unate;", "        timing_type : clear;"]
    for kind, key in (("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
        lines += table(kind, DELAY_TEMPLATE, clear[key], "        ")
    lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
    lines += table("rise_power", ENERGY_TEMPLATE, edge["energy_rise"], "        ")
    lines += table("fall_power", ENERGY_TEMPLATE, edge["energy_fall"], "        ")
    lines += ["      }", "      internal_power () {", f'        related_pin : "{reset}";']
    lines += table("fall_power", ENERGY_TEMPLATE, clear["energy_fall"], "        ")
    lines += ["      }", "    }", "  }"]
    return lines


def write(path, corner, grid, groups, constraint_slews=None):
    """The library file; constraint_slews (ns) declares the constraint template that flop() tables use."""
    lines = header(corner, grid, constraint_slews)
    for group in groups:
        if constraint_slews is None and any(f"({CONSTRAINT_TEMPLATE})" in line for line in group):
            raise Error(f"cell {group[0].split('(')[-1].split(')')[0]} uses {CONSTRAINT_TEMPLATE}, which needs the constraint slews")
        lines += group
    lines.append("}")
    Path(path).write_text("\n".join(lines) + "\n")
