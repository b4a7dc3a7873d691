"""CombinationalTest: timing, energy, pin capacitance and leakage of a combinational cell."""

import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guvora import Error, logic, tools
from guvora.benches import Characterisation, Run, subckt_ports, waveform
from guvora.benches import grid as grids

SUPPLIES = ("VDD", "VSS")
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Arc:
    """A change of pin that moves output under one side state."""

    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def name(self):
        state = "_".join(f"{name}{value}" for name, value in self.side)
        return f"{self.pin}_{self.output}" + (f"_{state}" if state else "")

    @property
    def when(self):
        return logic.when(dict(self.side))

    def input_rises(self, output_edge):
        return (output_edge == "rise") == (self.sense == "positive")


def measure(wave, arc, output_edge, vdd, load, grid):
    """Delay, slew, internal energy and input charge of one transient, in s, J and C.

    The energy is what the VDD supply gives from the start of the input edge to
    the end of the run, less the static power of the starting state over that
    window, and less the load's C VDD^2 when the output rises. The charge is
    what the input source gives from the start of the edge until the input has
    moved grid.window of its swing.
    """
    time, pin, out = wave["time"], wave[f"v({arc.pin.lower()})"], wave[f"v({arc.output.lower()})"]
    rising = output_edge == "rise"
    start = grid.start * 1e-9
    settled = grid.settled_share * vdd
    if abs(out[0] - (0 if rising else vdd)) > settled:
        raise Error(f"{arc.name} {output_edge}: the output starts at {out[0]:.3f} V, not at its rail")
    if abs(out[-1] - (vdd if rising else 0)) > settled:
        raise Error(f"{arc.name} {output_edge}: the output ends at {out[-1]:.3f} V and has not settled")

    input_rising = arc.input_rises(output_edge)
    t_in = waveform.crossing(time, pin, grid.delay * vdd, input_rising, after=start)
    t_out = waveform.crossing(time, out, grid.delay * vdd, rising, after=start)
    t_low = waveform.crossing(time, out, grid.slew_low * vdd, rising, after=start)
    t_high = waveform.crossing(time, out, grid.slew_high * vdd, rising, after=start)
    if None in (t_in, t_out, t_low, t_high):
        raise Error(f"{arc.name} {output_edge}: a threshold is never crossed, so no delay or slew is measured")

    stop = time[-1]
    static = -vdd * wave["i(vvdd)"][0]
    supply = -vdd * waveform.integral(time, wave["i(vvdd)"], start, stop)
    energy = supply - static * (stop - start) - (load * vdd**2 if rising else 0.0)
    charge = window_charge(time, pin, wave["i(vin)"], vdd, input_rising, start, grid.window)
    if charge is None:
        raise Error(f"{arc.name} {output_edge}: the input never moves {grid.window:.0%} of its swing, so no pin capacitance is measured")
    return {
        "delay": t_out - t_in,
        "slew": abs(t_high - t_low),
        "energy": energy,
        "charge": charge,
    }


def window_charge(time, pin, current, vdd, rising, start, window):
    """Charge that the input source gives from start until the input has moved window of its swing; None if it never does.

    current is the source's branch current, which ngspice counts positive
    into its positive node, so the charge it gives is the integral of -current.
    """
    level = (window if rising else 1 - window) * vdd
    end = waveform.crossing(time, pin, level, rising, after=start)
    if end is None:
        return None
    return -waveform.integral(time, current, start, end)


def slowest(tables):
    """Per point, the side state with the largest delay; its delay and slew.

    tables maps each side state to {'delay': array, 'slew': array}.
    """
    states = list(tables)
    if not states:
        raise Error("no side state to choose from")
    delays = np.stack([tables[state]["delay"] for state in states])
    slews = np.stack([tables[state]["slew"] for state in states])
    pick = np.argmax(delays, axis=0)
    rows, columns = np.indices(pick.shape)
    return {"delay": delays[pick, rows, columns], "slew": slews[pick, rows, columns]}


def pin_capacitance(rise, fall):
    """Liberty capacitance of a pin: the larger of the rise and fall values."""
    return {"rise": rise, "fall": fall, "capacitance": max(rise, fall)}


class CombinationalTest(Characterisation):
    """Characterisation of one combinational cell at one corner on its extracted netlist."""

    def __init__(self, generator, netlist, corner, grid=None, folder=Path("build") / "char"):
        self.cell = generator.name
        self.pins = dict(generator.pins)
        self.area = generator.area_um2
        if not generator.functions:
            raise Error(f"{self.cell} has no logic function to characterise")
        self.functions = {output: logic.Function(text) for output, text in generator.functions.items()}
        self.inputs = [pin for pin, direction in self.pins.items() if direction == "INPUT"]
        for output, function in self.functions.items():
            unknown = set(function.inputs) - set(self.inputs)
            if unknown:
                raise Error(f"{self.cell}: function of {output} names {', '.join(sorted(unknown))}, which are not inputs")
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.grid = grid or grids.load()
        self.folder = Path(folder) / corner.name / self.cell
        self.ports = subckt_ports(self.netlist, self.cell)
        missing = set(self.pins) - set(self.ports)
        if missing:
            raise Error(f"{self.netlist}: .subckt {self.cell} lacks the ports {', '.join(sorted(missing))}")
        self.arcs = [
            Arc(pin, output, tuple(sorted(side.items())), sense)
            for output, function in self.functions.items()
            for pin in self.inputs
            for side, sense in logic.arcs(function, pin)
        ]
        self.runs = []
        self.results = None

    # decks
    def _circuit(self):
        vdd = self.corner.vdd
        lines = [
            f".include {self.netlist}",
            f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}",
            f"vvdd vdd 0 {vdd:g}",
            "vvss vss 0 0",
        ]
        return lines

    def _point(self, arc, output_edge, slew, load):
        vdd, grid = self.corner.vdd, self.grid
        rising = arc.input_rises(output_edge)
        before, after = (0, vdd) if rising else (vdd, 0)
        start = grid.start
        times, shares = grid.edge(slew)
        ramp = float(times[-1])
        stop = start + ramp + grid.settle + grid.settle_per_pf * load
        step = min(grid.decks["combinational_arc"].max_step, slew / (grid.slew_high - grid.slew_low) / grid.steps_per_edge)
        points = [(0, before)] + [(start + time, before + share * (after - before)) for time, share in zip(times, shares)] + [(stop + 1, after)]
        pwl = " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)
        return pwl, f"{load:g}p", f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n"

    def arc_deck(self, arc):
        vdd, grid = self.corner.vdd, self.grid
        pin, output = arc.pin.lower(), arc.output.lower()
        lines = [f"* {self.cell} arc {arc.name}, {self.corner.name}", self.corner.header().rstrip()]
        lines += self._circuit()
        for name, value in arc.side:
            lines.append(f"vside_{name.lower()} {name.lower()} 0 {vdd if value else 0:g}")
        lines.append(f"vin {pin} 0 pwl(0 0 1 0)")
        for other in self.functions:
            if other != arc.output:
                lines.append(f"cidle_{other.lower()} {other.lower()} 0 1f")
        lines.append(f"cload {output} 0 1f")
        lines.append(f".option {grid.decks['combinational_arc'].options}")
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save v({pin}) v({output}) i(vin) i(vvdd)"]
        outputs = []
        for output_edge in EDGES:
            for i, slew in enumerate(grid.slews):
                for j, load in enumerate(grid.loads):
                    pwl, capacitance, tran = self._point(arc, output_edge, slew, load)
                    name = f"{output_edge}_{i}_{j}.txt"
                    lines += [f"alter @vin[pwl] = [ {pwl} ]", f"alter cload = {capacitance}", tran]
                    lines += [f"wrdata {name} v({pin}) v({output}) i(vin) i(vvdd)", "destroy all"]
                    outputs.append(name)
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", tuple(outputs)

    def states(self):
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]

    def leakage_deck(self):
        vdd = self.corner.vdd
        lines = [f"* {self.cell} leakage, {self.corner.name}", self.corner.header().rstrip()]
        lines += self._circuit()
        lines += [f"vpin_{pin.lower()} {pin.lower()} 0 0" for pin in self.inputs]
        lines += [".control"]
        for index, state in enumerate(self.states()):
            lines += [f"alter vpin_{pin.lower()} = {vdd * value:g}" for pin, value in state.items()]
            lines.append("op")
            power = " ".join(f"- {vdd * value:g} * i(vpin_{pin.lower()})" for pin, value in state.items())
            lines.append(f"let leakage{index} = - {vdd:g} * i(vvdd) {power}")
            lines.append(f'echo "leakage {index} = $&leakage{index}"')
            for output in self.functions:
                lines.append(f"let level{index}{output.lower()} = v({output.lower()})")
                lines.append(f'echo "level {index} {output} = $&level{index}{output.lower()}"')
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def generate_testbench(self):
        self.runs = []
        for arc in self.arcs:
            deck, outputs = self.arc_deck(arc)
            self.runs.append(Run(self.folder / arc.name, deck, outputs))
        self.runs.append(Run(self.folder / "leakage", self.leakage_deck()))
        return self.runs

    def simulate(self):
        if not self.runs:
            self.generate_testbench()
        return tools.pool(self.runs)

    # results
    def read_leakage(self, log):
        values, levels = {}, {}
        for line in log.splitlines():
            words = line.split()
            try:
                if len(words) == 4 and words[0] == "leakage" and words[2] == "=":
                    values[int(words[1])] = float(words[3])
                elif len(words) == 5 and words[0] == "level" and words[3] == "=":
                    levels[(int(words[1]), words[2])] = float(words[4])
            except ValueError:
                raise Error(f"{self.cell} leakage: cannot read {line.strip()!r}") from None
        vdd, result = self.corner.vdd, []
        for index, state in enumerate(self.states()):
            if index not in values:
                raise Error(f"{self.cell} leakage: no figure for state {logic.when(state) or 'none'}")
            for output, function in self.functions.items():
                level = levels.get((index, output))
                if level is None:
                    raise Error(f"{self.cell} leakage: no level of {output} in state {logic.when(state)}")
                expected = vdd if function(state) else 0.0
                if abs(level - expected) > 0.1 * vdd:
                    raise Error(f"{self.cell}: {output} sits at {level:.3f} V in state {logic.when(state)}, not at {expected:g} V")
            if values[index] < 0:
                raise Error(f"{self.cell} leakage: state {logic.when(state)} gives negative power {values[index]:g} W")
            states = {**state, **{output: int(function(state)) for output, function in self.functions.items()}}
            result.append({"when": logic.when(states), "power": values[index]})
        return result

    def check_results(self):
        grid, vdd = self.grid, self.corner.vdd
        shape = (len(grid.slews), len(grid.loads))
        per_arc = {}
        for arc in self.arcs:
            folder = self.folder / arc.name
            figures = {edge: {key: np.zeros(shape) for key in ("delay", "slew", "energy", "charge")} for edge in EDGES}
            for edge in EDGES:
                for i, j in itertools.product(range(shape[0]), range(shape[1])):
                    names = [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vin)", "i(vvdd)"]
                    wave = waveform.read(folder / f"{edge}_{i}_{j}.txt", names)
                    point = measure(wave, arc, edge, vdd, grid.loads[j] * 1e-12, grid)
                    for key, value in point.items():
                        figures[edge][key][i, j] = value
            per_arc[arc] = figures

        timing = {}
        for output in self.functions:
            for pin in self.inputs:
                arcs = [arc for arc in self.arcs if arc.pin == pin and arc.output == output]
                if not arcs:
                    continue
                entry = {"sense": logic.timing_sense(arc.sense for arc in arcs), "states": {}}
                for edge in EDGES:
                    worst = slowest({arc: per_arc[arc][edge] for arc in arcs})
                    entry[f"delay_{edge}"] = worst["delay"]
                    entry[f"slew_{edge}"] = worst["slew"]
                    entry[f"energy_{edge}"] = np.mean([per_arc[arc][edge]["energy"] for arc in arcs], axis=0)

                # one conditional arc for each side state, beside the default
                if len(arcs) > 1:
                    for arc in arcs:
                        state = {"sense": logic.timing_sense([arc.sense]), "side": dict(arc.side)}
                        for edge in EDGES:
                            for key in ("delay", "slew", "energy"):
                                state[f"{key}_{edge}"] = per_arc[arc][edge][key]
                        entry["states"][arc.when] = state
                timing[(pin, output)] = entry

        capacitance = {}
        point = grid.capacitance_point
        if point is not None and not (point[0] < shape[0] and point[1] < shape[1]):
            raise Error(f"the capacitance point ({point[0] + 1}, {point[1] + 1}) lies outside the {shape[0]} by {shape[1]} grid")
        for pin in self.inputs:
            charges = {"rise": [], "fall": []}
            for arc in (arc for arc in self.arcs if arc.pin == pin):
                for edge in EDGES:
                    charge = per_arc[arc][edge]["charge"]
                    if point is not None:
                        charge = charge[point]
                    charges["rise" if arc.input_rises(edge) else "fall"].append(charge)
            if not charges["rise"] or not charges["fall"]:
                raise Error(f"{self.cell}: pin {pin} moves no output, so its capacitance is not measured")
            rise = float(np.mean(np.abs(charges["rise"]))) / (grid.window * vdd)
            fall = float(np.mean(np.abs(charges["fall"]))) / (grid.window * vdd)
            capacitance[pin] = pin_capacitance(rise, fall)

        path = self.folder / "leakage" / "deck.log"
        if not path.is_file():
            raise Error(f"{self.cell}: no leakage run in {path.parent}")
        leakage = self.read_leakage(path.read_text())
        self.results = {"timing": timing, "capacitance": capacitance, "leakage": leakage}
        return self.results

    def figures(self):
        """The results in SI units, as plain data for JSON."""
        if self.results is None:
            raise Error(f"{self.cell}: no results yet")
        def plain(entry):
            return {key: plain(value) if isinstance(value, dict) else value.tolist() if isinstance(value, np.ndarray) else value for key, value in entry.items()}

        timing = {f"{pin}->{output}": plain(entry) for (pin, output), entry in self.results["timing"].items()}
        return {
            "cell": self.cell,
            "corner": self.corner.name,
            "netlist": str(self.netlist),
            "slews_s": [slew * 1e-9 for slew in self.grid.slews],
            "loads_f": [load * 1e-12 for load in self.grid.loads],
            "timing": timing,
            "capacitance_f": self.results["capacitance"],
            "leakage_w": self.results["leakage"],
        }

    def create_model(self):
        """The Liberty cell group at this corner and the Verilog module of the cell."""
        from guvora.views import liberty, verilog

        if self.results is None:
            raise Error(f"{self.cell}: no results yet")
        group = liberty.cell(self.cell, self.area, self.pins, self.functions, self.results, self.grid)
        module = verilog.module(self.cell, self.pins, self.functions, self.results, self.grid)
        return group, module
