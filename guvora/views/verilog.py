"""Verilog models with specify delays taken from the typical Liberty."""

from pathlib import Path

import numpy as np

from guvora.views.liberty import number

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
