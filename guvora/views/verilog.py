"""Verilog models with specify delays taken from the typical Liberty."""

from pathlib import Path

import numpy as np

from guvora.views.liberty import flop_figures, number

# the table entry that each specify delay repeats: middle slew, third load
LOAD_INDEX = 2


def slew_index(grid):
    return (len(grid.slews) - 1) // 2


def module(name, pins, functions, results, grid):
    ports = list(pins)
    signals = [pin for pin in ports if pin not in ("VDD", "VSS")]
    lines = [f"module {name} ({', '.join(signals)});"]
    lines += [f"  input {pin};" for pin in signals if pins[pin] == "INPUT"]
    lines += [f"  output {pin};" for pin in signals if pins[pin] == "OUTPUT"]
    lines += [f"  assign {output} = {function.verilog()};" for output, function in functions.items()]
    lines.append("  specify")
    for (pin, output), entry in results["timing"].items():
        rise = np.asarray(entry["delay_rise"])[slew_index(grid), LOAD_INDEX] * 1e9
        fall = np.asarray(entry["delay_fall"])[slew_index(grid), LOAD_INDEX] * 1e9
        lines.append(f"    ({pin} => {output}) = ({number(rise)}, {number(fall)});")
    lines += ["  endspecify", "endmodule"]
    return lines


def constraint_index(slews):
    """The middle of the constraint tables' axes, for both related and constrained slew."""
    return (len(slews) - 1) // 2


def flop(name, pins, sequential, results, grid):
    """The module of a rising-edge D flip-flop with active-low clear.

    Delays are the Liberty entries at module()'s point (slew_index(grid),
    LOAD_INDEX); the clear path has one, as Q only falls on it. Each check
    limit is the Liberty value at the middle of both slew axes of its
    constraint table, and each width the pin's min_pulse_width. Setup and
    hold, and recovery and removal, go through $setuphold and $recrem, the
    checks whose limits may be negative (IEEE 1364-2005 15.5), so a negative
    hold or removal is written as its signed number, such as -0.05; the
    Liberty writer refuses a pair whose sum, the window, is below 0.
    """
    figures = flop_figures(name, pins, sequential, results, grid)
    clock, data, reset, output = (figures[role] for role in ("clock", "data", "reset", "output"))
    signals = [pin for pin in pins if pin not in ("VDD", "VSS")]
    point = (slew_index(grid), LOAD_INDEX)
    middle = constraint_index(figures["constraint_slews"])

    def limit(kind, edge):
        return number(figures[kind][edge][middle, middle])

    edge, clear = figures["arcs"][clock], figures["arcs"][reset]
    lines = [f"module {name} ({', '.join(signals)});"]
    lines += [f"  input {pin};" for pin in signals if pins[pin] == "INPUT"]
    lines += [f"  output {pin};" for pin in signals if pins[pin] == "OUTPUT"]
    lines += [
        "  reg IQ;",
        f"  always @(posedge {clock} or negedge {reset})",
        f"    if (!{reset}) IQ <= 1'b0;",
        f"    else IQ <= {data};",
        f"  buf ({output}, IQ);",
        "  specify",
        f"    (posedge {clock} => ({output} +: {data})) = ({number(edge['delay_rise'][point])}, {number(edge['delay_fall'][point])});",
        f"    (negedge {reset} => ({output} +: 1'b0)) = {number(clear['delay_fall'][point])};",
        f"    // limits at related slew index {middle + 1} and constrained slew index {middle + 1} of each constraint table",
        f"    $setuphold(posedge {clock}, posedge {data}, {limit('setup', 'rise')}, {limit('hold', 'rise')});",
        f"    $setuphold(posedge {clock}, negedge {data}, {limit('setup', 'fall')}, {limit('hold', 'fall')});",
        f"    $recrem(posedge {reset}, posedge {clock}, {limit('recovery', 'rise')}, {limit('removal', 'rise')});",
        f"    $width(posedge {clock}, {number(figures['pulse'][(clock, 'high')])});",
        f"    $width(negedge {clock}, {number(figures['pulse'][(clock, 'low')])});",
        f"    $width(negedge {reset}, {number(figures['pulse'][(reset, 'low')])});",
        "  endspecify",
        "endmodule",
    ]
    return lines


def write(path, corner, grid, modules):
    lines = [
        f"// written by guvora lib; specify delays are the {corner.name} Liberty values",
        f"// at slew index {slew_index(grid) + 1} and load index {LOAD_INDEX + 1} of each table",
        "`timescale 1ns/1ps",
        "",
    ]
    for module_lines in modules:
        lines += ["`celldefine", *module_lines, "`endcelldefine", ""]
    Path(path).write_text("\n".join(lines))
