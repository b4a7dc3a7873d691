"""A second simulation of a delay: the schematic, pre_layout=0, with the extracted wiring lumped on each net.

The extracted netlist of signoff extract holds the drawn devices, with their
diffusion areas, and the wiring as capacitors between nets. Here every such
capacitor is put to ground at both of its nets (at a supply or the
substrate, at its other net only), and added to the schematic that
generate_netlist wrote, whose devices then carry no layout estimate and no
diffusion. The difference from the characterised value is the diffusion
capacitance and the coupling that lumping drops.
"""

import re
from dataclasses import replace
from pathlib import Path

from guvora import Error, tools
from guvora.benches import Run, waveform
from guvora.benches import grid as grids
from guvora.benches.combinational import EDGES, CombinationalTest, measure
from guvora.benches.fo4 import without_layout_estimate

GROUNDS = {"VDD", "VSS", "untied_substrate", "0"}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text, where):
    found = VALUE.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise Error(f"{where}: cannot read the capacitance {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def wiring(extracted, cell):
    """Capacitance of each signal net to all else, in F, from the capacitors of an extracted netlist."""
    inside, found, count = False, {}, 0
    try:
        lines = Path(extracted).read_text().splitlines()
    except OSError:
        raise Error(f"no extracted netlist {extracted}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) != 4:
                raise Error(f"{extracted}:{number}: a capacitor line is not NAME NET NET VALUE")
            value = farads(words[3], f"{extracted}:{number}")
            count += 1
            for net in words[1:3]:
                if net not in GROUNDS:
                    found[net] = found.get(net, 0.0) + value
    if not count:
        raise Error(f"{extracted} holds no wiring capacitance of {cell}")
    return found


def netlist(schematic, extracted, cell, path):
    """The schematic with pre_layout=0 and a capacitor to VSS on each net that the extraction gives wiring to."""
    caps = wiring(extracted, cell)
    without_layout_estimate(schematic, path)
    lines = Path(path).read_text().splitlines()
    try:
        end = next(i for i, line in enumerate(lines) if line.split()[:2] == [".ends", cell])
    except StopIteration:
        raise Error(f"{schematic} holds no .ends {cell}") from None
    nets = {word for line in lines[:end] for word in line.split()[1:] if "=" not in word}
    unknown = sorted(set(caps) - nets)
    if unknown:
        raise Error(f"{extracted} gives wiring to {', '.join(unknown)}, which the schematic of {cell} does not have")
    added = [f"Clumped_{index} {net} VSS {value:.6g}" for index, (net, value) in enumerate(sorted(caps.items()))]
    lines[end:end] = ["* wiring of the extracted netlist, lumped"] + added
    Path(path).write_text("\n".join(lines) + "\n")
    return caps


def point(generator, netlist, corner, pin, slew_index, load_index, folder, grid=None):
    """Delay from pin to the output at one point of the grid, for each output edge, in s.

    Returns {edge: [(delay, side state), ...]}, slowest first, so that the
    first entry is the one that the Liberty table holds.
    """
    grid = grid or grids.load()
    if not (0 <= slew_index < len(grid.slews) and 0 <= load_index < len(grid.loads)):
        raise Error(f"point ({slew_index + 1}, {load_index + 1}) lies outside the {len(grid.slews)} by {len(grid.loads)} grid")
    one = replace(grid, slews=(grid.slews[slew_index],), loads=(grid.loads[load_index],), capacitance_point=None)
    test = CombinationalTest(generator, netlist, corner, one, folder=folder)
    arcs = [arc for arc in test.arcs if arc.pin == pin]
    if not arcs:
        raise Error(f"{generator.name} has no arc from {pin}")
    runs = [Run(test.folder / arc.name, *test.arc_deck(arc)) for arc in arcs]
    tools.pool(runs)
    found = {}
    for edge in EDGES:
        delays = []
        for arc in arcs:
            names = [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vin)", "i(vvdd)"]
            wave = waveform.read(test.folder / arc.name / f"{edge}_0_0.txt", names)
            delays.append((measure(wave, arc, edge, corner.vdd, one.loads[0] * 1e-12, one)["delay"], arc.when))
        found[edge] = sorted(delays, reverse=True)
    return found
