"""The critical-charge map of every node of INV_X1, MAJ3_X1 and DFFR_X1, and the transient of a strike on INV_X1."""

import dataclasses
import datetime
import itertools
import math
import re
import resource
import subprocess
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guvora import ROOT, Error, cells, corners, logic, rad, tools
from guvora.benches import Run, subckt_ports, waveform
from guvora.files import replacing

CELLS = ("INV_X1", "MAJ3_X1", "DFFR_X1")
LOAD_CELL = "INV_X1"
FANOUT = 4
REPORT = ROOT / "doc" / "qcrit.rst"

# combinational strikes land once the inputs have settled, and the run goes on past the strike's last point
SETTLE_NS = 0.5
TAIL_NS = 0.5
WAVE_STEP_PS = 2

REFERENCE = re.compile(r"^reference\s+(\S+)\s+(\S+)\s*$", re.M)
STRIKE = re.compile(r"^strike\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.M)
LEVEL = re.compile(r"^level\s+(\S+)\s+(\S*)\s*$", re.M)


class Outside(Error):
    """A critical charge outside the bracket, which is a failed item of the map and not a broken run."""


def net(node, ports):
    return node.lower() if node in ports else f"xdut.{node}"


def phase_name(phase):
    return "settled" if phase is None else f"{phase:g} T"


def state_name(state):
    return " ".join(f"{pin}={value}" for pin, value in state)


class FlopNodeStrike(rad.FlopStrike):
    """FlopStrike on any node of the flop, a port among them."""

    @property
    def high(self):
        return self.stored

    def deck(self, direction):
        text = super().deck(direction)
        if self.node in self.ports:
            # FlopStrike names the node inside xdut, which for a port is a new net that nothing else touches
            text = re.sub(rf"\bxdut\.{re.escape(self.node)}\b", self.node.lower(), text)
        return text

    def levels_deck(self, names):
        times = self.times
        lines = [f"* {self.cell} node levels, stored {self.stored}, at {self.phase:g} T, {self.corner.name}"]
        lines.append((self.header or self.corner.header()).rstrip())
        lines += [f".include {Path(self.netlist).resolve()}", f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}", "cq q 0 2f"]
        lines += self.sources()
        lines.append(f".option {self.options}")
        return "\n".join(lines + levels_control([net(name, self.ports) for name in names], names, times["strike"], times["stop"], self.max_step)) + "\n"


@dataclass(frozen=True)
class GateStrike:
    """One node of a combinational cell driving FANOUT INV_X1, struck in one input state once the inputs have settled."""

    netlist: Path
    load: Path
    cell: str
    ports: tuple
    output: str
    state: tuple
    high: int
    node: str
    corner: object
    header: str = None
    options: str = rad.OPTIONS
    max_step: float = rad.MAX_STEP_NS

    strike_params = rad.FlopStrike.strike_params

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def phase(self):
        return None

    @property
    def times(self):
        fall = self.strike_params()[2]
        strike = SETTLE_NS * 1e-9
        return {"strike": strike, "stop": strike + rad.SAMPLES[-1] * fall + TAIL_NS * 1e-9}

    def circuit(self, title):
        vdd, load_ports = self.vdd, subckt_ports(self.load, LOAD_CELL)
        lines = [f"* {self.cell} {title}, {state_name(self.state)}, {self.corner.name}", (self.header or self.corner.header()).rstrip()]
        lines += [f".include {Path(path).resolve()}" for path in dict.fromkeys((Path(self.netlist), Path(self.load)))]
        lines.append(f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}")
        out = self.output.lower()
        for index in range(FANOUT):
            pins = {"A": out, "Y": f"fanout{index}", "VDD": "vdd", "VSS": "vss"}
            lines.append(f"xload{index} {' '.join(pins[port] for port in load_ports)} {LOAD_CELL}")
        lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd * value:g}" for pin, value in self.state]
        return lines

    def strike_ends(self, direction):
        node = net(self.node, self.ports)
        return ("0", node) if direction == "up" else (node, "0")

    def deck(self, direction):
        """The bisection of one node in one run, as FlopStrike runs it, judged on the output's extreme after the strike."""
        charge, rise, fall = self.strike_params()
        bottom, top = rad.BOTTOM_C, rad.TOP_SHARE * charge
        times = self.times
        points = rad.strike_points(1.0, rise, fall, times["strike"])
        node, out = net(self.node, self.ports), self.output.lower()
        ends = self.strike_ends(direction)
        lines = self.circuit(f"strike on {self.node}")
        lines.append(f"istrike {ends[0]} {ends[1]} pwl(0 0 1 0)")
        lines.append(f".option {self.options}")
        step = f"{self.max_step:g}n"
        stop = f"{times['stop']:.12g}"
        extreme = f"meas tran qout {'min' if self.high else 'max'} v({out}) from={times['strike']:.12g} to={stop}"
        lines += [".control", f"let lo = {math.log(bottom):.12g}", f"let hi = {math.log(top):.12g}", "let k = 0", "let charge = 0"]
        lines.append("compose times values " + " ".join(f"({time:.12g}) (0)" for time, _ in points))
        lines.append("compose shape values " + " ".join(f"(0) ({value:.12g})" for _, value in points))
        lines += [
            "alter @istrike[pwl] = times",
            f"tran {step} {stop} 0 {step}",
            f"meas tran level find v({node}) at={times['strike']:.12g}",
            extreme,
            'echo "reference $&level $&qout"',
            "destroy all",
            f"while k < {rad.STEPS + 2}",
            "  if k = 0",
            "    let charge = exp(lo)",
            "  else",
            "    if k = 1",
            "      let charge = exp(hi)",
            "    else",
            "      let charge = exp((lo + hi) / 2)",
            "    end",
            "  end",
            "  alter @istrike[pwl] = times + charge * shape",
            f"  tran {step} {stop} 0 {step}",
            f"  {extreme}",
            '  echo "strike $&k $&charge $&qout"',
            "  if k > 1",
            f"    if {'qout lt' if self.high else 'qout gt'} {self.vdd / 2:g}",
            "      let hi = ln(charge)",
            "    else",
            "      let lo = ln(charge)",
            "    end",
            "  end",
            "  destroy all",
            "  let k = k + 1",
            "end",
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def levels_deck(self, names):
        times = self.times
        lines = self.circuit("node levels") + [f".option {self.options}"]
        return "\n".join(lines + levels_control([net(name, self.ports) for name in names], names, times["strike"], times["stop"], self.max_step)) + "\n"

    def wave_deck(self, direction):
        """One strike of strike_fc, with the output written as a waveform."""
        charge, rise, fall = self.strike_params()
        times = self.times
        points = rad.strike_points(charge, rise, fall, times["strike"])
        ends = self.strike_ends(direction)
        lines = self.circuit(f"strike of {charge * 1e15:g} fC on {self.node}")
        lines.append(f"istrike {ends[0]} {ends[1]} pwl(0 0 " + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")")
        out = self.output.lower()
        lines += [
            f".option {self.options}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save v({out})",
            f"tran {WAVE_STEP_PS}p {times['stop']:.12g} 0 {WAVE_STEP_PS}p",
            f"wrdata wave.txt v({out})",
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


def levels_control(nets, names, strike, stop, max_step):
    """A run with no strike that prints every node's voltage at the strike time; max_step in ns."""
    step = f"{max_step:g}n"
    lines = [".control", f"tran {step} {stop:.12g} 0 {step}"]
    for index, (where, name) in enumerate(zip(nets, names)):
        lines += [f"meas tran level{index} find v({where}) at={strike:.12g}", f'echo "level {name} $&level{index}"']
    return lines + ["quit", ".endc", ".end"]


def read_levels(log, names):
    """{node: V} from a levels run; every node exactly once, as a number."""
    return tools.printed(log, LEVEL, names, "the levels run", "level of node")


def read_search(log, high, vdd, bottom, top, direction):
    """The critical charge from a bisection's log, in C, by the rules of rad.read_bisection.

    high is the stored value of a flop or the output level of a gate, and
    rad.upset judges both. A charge outside the bracket raises Outside.
    """
    reference = REFERENCE.findall(log)
    strikes = STRIKE.findall(log)
    if len(reference) != 1:
        raise Error("the strike run printed no reference line")
    try:
        runs = [(int(k), float(charge), float(out)) for k, charge, out in strikes]
        level, out_reference = (float(value) for value in reference[0])
    except ValueError:
        raise Error("the strike run printed a line that is not numbers") from None
    if not all(math.isfinite(value) for value in (level, out_reference, *(value for _, charge, out in runs for value in (charge, out)))):
        raise Error("the strike run printed a value that is not finite")
    if [k for k, _, _ in runs] != list(range(rad.STEPS + 2)):
        raise Error(f"the strike run printed {len(runs)} of {rad.STEPS + 2} strikes")
    if (direction == "down" and level < 0.9 * vdd) or (direction == "up" and level > 0.1 * vdd):
        raise Error(f"the node sits at {level:.3f} V at the strike, which a strike {direction} does not fit")
    if rad.upset(out_reference, high, vdd):
        raise Error(f"the output reaches {out_reference:.3f} V with no strike, past half of {vdd:g} V")
    if rad.upset(runs[0][2], high, vdd):
        raise Outside(f"upsets at the bottom of the bracket, {bottom * 1e15:g} fC")
    if not rad.upset(runs[1][2], high, vdd):
        raise Outside(f"no upset at the top of the bracket, {top * 1e15:g} fC")
    low, upper = math.log(bottom), math.log(top)
    for _, charge, out in runs[2:]:
        if rad.upset(out, high, vdd):
            upper = math.log(charge)
        else:
            low = math.log(charge)
    return math.exp((low + upper) / 2)


def past_width(time, value, vdd, high):
    """How long, in s, the output stays past VDD/2 on the far side from its level high."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    past = rad.upset(value, high, vdd)
    if past[0]:
        raise Error(f"the output starts at {value[0]:.3f} V, past half of {vdd:g} V")
    if past[-1]:
        raise Error(f"the output is still past half of {vdd:g} V at the end of the run")
    half, width = vdd / 2, 0.0
    for index in np.nonzero(past[:-1] != past[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        crossed = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
        width += crossed if past[index] else -crossed
    return width


@dataclass
class Item:
    """One node in one state and phase at one corner: its level, strike direction and critical charge or failure."""

    cell: str
    corner: str
    node: str
    state: str
    phase: str
    level: float
    direction: str = None
    charge: float = None
    failure: str = None

    @property
    def failed(self):
        return self.failure is not None


@dataclass
class Setting:
    """A cell at one corner in one state and phase, and the strike that each of its nodes takes there."""

    cell: str
    corner: object
    strike: object
    folder: Path


def settings(netlists, chosen):
    found = []
    for corner in chosen:
        for cell in CELLS:
            netlist = netlists[cell]
            ports = tuple(subckt_ports(netlist, cell))
            generator = cells.GENERATORS[cell]
            folder = Path(cell) / corner.name
            if generator.functions:
                (output, text), = generator.functions.items()
                function = logic.Function(text)
                for values in itertools.product((0, 1), repeat=len(function.inputs)):
                    state = tuple(zip(function.inputs, values))
                    strike = GateStrike(netlist, netlists[LOAD_CELL], cell, ports, output, state, int(function(dict(state))), "", corner)
                    found.append(Setting(cell, corner, strike, folder / "".join(f"{pin.lower()}{value}" for pin, value in state)))
            else:
                for stored, phase in itertools.product((0, 1), (rad.MASTER_HOLDS, rad.SLAVE_HOLDS)):
                    strike = FlopNodeStrike(netlist, cell, ports, "", stored, phase, corner)
                    found.append(Setting(cell, corner, strike, folder / f"stored{stored}_{phase:g}T"))
    return found


def state_of(strike):
    return f"stored {strike.stored}" if isinstance(strike, rad.FlopStrike) else state_name(strike.state)


def check_output(strike, levels):
    """The gate's output must sit within a tenth of VDD of the level that its function gives."""
    expected = strike.vdd * strike.high
    if abs(levels[strike.output] - expected) > 0.1 * strike.vdd:
        where = f"{strike.cell} {state_name(strike.state)} at {strike.corner.name}"
        raise Error(f"{where}: {strike.output} sits at {levels[strike.output]:.3f} V, not at {expected:g} V")


def searched(strike, direction, folder):
    charge = strike.strike_params()[0]
    log = tools.ngspice(strike.deck(direction), folder)
    try:
        return read_search(log, strike.high, strike.vdd, rad.BOTTOM_C, rad.TOP_SHARE * charge, direction), None
    except Outside as failure:
        return None, str(failure)


def named(what, job):
    """The job, with its failure naming what it ran."""

    def run():
        try:
            return job()
        except Error as error:
            raise Error(f"{what}: {error}") from None

    return run


class Clock:
    """ngspice runs and the CPU time that they took, in s."""

    def __init__(self):
        self.runs, self.seconds = {}, {}

    def pool(self, kind, jobs, workers):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return tools.pool(jobs, workers)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.runs[kind] = self.runs.get(kind, 0) + len(jobs)
            self.seconds[kind] = self.seconds.get(kind, 0.0) + (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def study(netlists, every, folder, workers, clock):
    """Items of the map and the INV_X1 transient widths {corner: {state: s}}."""
    folder = Path(folder)
    diffusions = {cell: {node.name: node for node in rad.nodes(netlists[cell], cell)} for cell in CELLS}
    names = {cell: list(nodes) for cell, nodes in diffusions.items()}

    # levels with no strike
    def levels(setting):
        log = tools.ngspice(setting.strike.levels_deck(names[setting.cell]), folder / setting.folder / "levels")
        return read_levels(log, names[setting.cell])

    jobs = [named(f"{setting.cell} {state_of(setting.strike)} {phase_name(setting.strike.phase)} at {setting.corner.name}", lambda setting=setting: levels(setting)) for setting in every]
    found = clock.pool("node levels", jobs, workers)
    for setting, level in zip(every, found):
        if isinstance(setting.strike, GateStrike):
            check_output(setting.strike, level)

    # strike directions
    items, searches = [], []
    for setting, level in zip(every, found):
        strike = setting.strike
        for name in names[setting.cell]:
            item = Item(setting.cell, setting.corner.name, name, state_of(strike), phase_name(strike.phase), level[name])
            items.append(item)
            try:
                item.direction = rad.polarity(diffusions[setting.cell][name], level[name], strike.vdd)
            except Error:
                item.failure = "between the rails at the strike"
                continue
            if item.direction:
                searches.append((item, dataclasses.replace(strike, node=name), folder / setting.folder / name))

    # bisections
    jobs = []
    for item, strike, where in searches:
        what = f"{item.cell} {item.node} {item.state} {item.phase} at {item.corner}"
        jobs.append(named(what, lambda strike=strike, direction=item.direction, where=where: searched(strike, direction, where)))
    for (item, _, _), (charge, failure) in zip(searches, clock.pool("bisections", jobs, workers)):
        item.charge, item.failure = charge, failure

    # INV_X1 transients
    waves = []
    for setting, level in zip(every, found):
        if setting.cell != LOAD_CELL:
            continue
        strike = dataclasses.replace(setting.strike, node=setting.strike.output)
        direction = rad.polarity(diffusions[LOAD_CELL][strike.node], level[strike.node], strike.vdd)
        if direction is None:
            raise Error(f"{LOAD_CELL} {state_name(strike.state)} at {setting.corner.name}: the polarity rule gives its output no strike")
        waves.append((setting, strike, direction))

    def wave(strike, direction, where):
        Run(where, strike.wave_deck(direction), ("wave.txt",))()
        column = f"v({strike.output.lower()})"
        points = waveform.read(where / "wave.txt", [column])
        return past_width(points["time"], points[column], strike.vdd, strike.high)

    jobs = []
    for setting, strike, direction in waves:
        what = f"{LOAD_CELL} transient {state_name(strike.state)} at {setting.corner.name}"
        jobs.append(named(what, lambda strike=strike, direction=direction, where=folder / setting.folder / "transient": wave(strike, direction, where)))
    widths = {}
    for (setting, strike, _), width in zip(waves, clock.pool("transients", jobs, workers)):
        widths.setdefault(setting.corner.name, {})[state_name(strike.state)] = width
    return items, widths


def provenance():
    """The commit and date that the report names."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        raise Error("git is not on PATH, and the report must name its commit") from None
    if head.returncode != 0 or changes.returncode != 0:
        raise Error(f"{ROOT} is not a git work tree, and the report must name its commit")
    commit = head.stdout.strip()
    where = f"the working tree of commit {commit} with uncommitted changes" if changes.stdout.strip() else f"commit {commit}"
    return f"{where}, {datetime.date.today().isoformat()}"


def table(header, rows):
    """A simple reStructuredText table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def least_of(items):
    """The item of least critical charge, or None when no item has one."""
    charged = {index: item.charge for index, item in enumerate(items) if item.charge is not None}
    if not charged:
        return None
    index, _ = rad.least(charged)
    return items[index]


def outcome(item):
    if item.failed:
        return f"failed, {item.failure}"
    if item.direction is None:
        return "no strike"
    return f"{item.charge * 1e15:.1f}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78).splitlines() + [""]


def volts(value):
    return f"{round(value, 3) + 0.0:.3f}"


def report(items, widths, clock, run, chosen, strike):
    """The text of doc/qcrit.rst."""
    charge, rise, fall = strike
    window = (rad.SAMPLES[-1] * fall + TAIL_NS * 1e-9) * 1e9
    fanout = {4: "four"}.get(FANOUT, str(FANOUT))
    lines = [f".. written by guvora qcrit (make qcrit) on {run}", "", "Critical charge map", "===================", ""]
    lines += paragraph(
        f"Every node of the extracted {', '.join(CELLS[:-1])} and {CELLS[-1]} is struck at both corners with the strike"
        f" of doc/radiation.rst, whose time constants are {rise * 1e12:g} ps and {fall * 1e12:g} ps. The critical"
        f" charge of a node is found by the bisection of that document, {rad.STEPS} steps in log Q from"
        f" {rad.BOTTOM_C * 1e15:g} fC to {rad.TOP_SHARE * charge * 1e15:g} fC. The level of every node at the strike"
        " time comes from one run with no strike for each corner, state and phase, and the polarity rule of the"
        " strike bench gives the direction. A node that the rule does not strike is listed as such."
    )
    lines += paragraph(
        f"DFFR_X1 is struck in both stored states at {rad.MASTER_HOLDS:g} T and {rad.SLAVE_HOLDS:g} T after the"
        f" rising edge, with Q loaded by 2 fF, and is upset when Q differs from the stored value at {rad.JUDGED:g} T,"
        f" as in the bench dffr_seu. INV_X1 and MAJ3_X1 drive {fanout} INV_X1 and are struck in every input state"
        f" {SETTLE_NS:g} ns after the start of the run, with the inputs held by ideal sources. A combinational cell"
        f" is upset when its output crosses VDD/2 at any time from the strike to the end of the run, {window:g} ns"
        " later, because that transient is what a following flop or filter can catch."
    )
    lines += paragraph(
        "A node that upsets at the bottom of the bracket, does not upset at its top, or sits between the rails at"
        " the strike time is a failed item and has no critical charge in this map. ``guvora qcrit`` writes the"
        " report and then exits with status 1, because a node without a value leaves the map incomplete."
        f" The figures are from ``make qcrit`` on {run}."
    )
    lines += ["Least critical charge", "---------------------", ""]
    rows = []
    for cell in CELLS:
        for corner in chosen:
            group = [item for item in items if item.cell == cell and item.corner == corner.name]
            low = least_of(group)
            failed = sum(item.failed for item in group)
            if low is None:
                rows.append([cell, corner.name, "none", "", "", "", failed])
            else:
                rows.append([cell, corner.name, f"{low.charge * 1e15:.1f}", low.node, low.state, low.phase, failed])
    lines += table(["cell", "corner", "least fC", "node", "state", "phase", "failed items"], rows)

    lines += ["", "INV_X1 transient", "----------------", ""]
    lines += paragraph(
        f"INV_X1 drives {fanout} INV_X1 and takes a strike of {charge * 1e15:g} fC on its output Y in the direction"
        " of the polarity rule. The width is the time for which Y stays past VDD/2, and the figure of each corner"
        " is the larger of the two input states."
    )
    states = sorted({state for found in widths.values() for state in found})
    rows = [[name, *(f"{widths[name][state] * 1e12:.0f}" for state in states), f"{max(widths[name].values()) * 1e12:.0f}"] for name in widths]
    lines += table(["corner", *(f"{state} ps" for state in states), "larger ps"], rows)

    lines += ["", "Runs", "----", ""]
    lines += paragraph("Every run is one single-thread ngspice run in its own folder under build/qcrit.")
    rows = [[kind, clock.runs[kind], f"{clock.seconds[kind]:.0f}"] for kind in clock.runs]
    rows.append(["total", sum(clock.runs.values()), f"{sum(clock.seconds.values()):.0f}"])
    lines += table(["runs", "count", "CPU s"], rows)

    for cell in CELLS:
        for corner in chosen:
            group = [item for item in items if item.cell == cell and item.corner == corner.name]
            title = f"{cell} at {corner.name}"
            lines += ["", title, "-" * len(title), ""]
            rows = [[item.node, item.state, item.phase, volts(item.level), item.direction or "none", outcome(item)] for item in group]
            lines += table(["node", "state", "phase", "level V", "strike", "critical charge fC"], rows)
    return "\n".join(lines) + "\n"


def summary(items, widths, clock):
    """The lines that the command prints."""
    lines = []
    for cell in CELLS:
        for name in dict.fromkeys(item.corner for item in items if item.cell == cell):
            group = [item for item in items if item.cell == cell and item.corner == name]
            low = least_of(group)
            least = f"{low.charge * 1e15:.1f} fC on {low.node}, {low.state}, {low.phase}" if low else "no critical charge"
            lines.append(f"{cell} {name}: least {least}, {sum(item.failed for item in group)} of {len(group)} items failed")
    for name, found in widths.items():
        lines.append(f"{LOAD_CELL} transient {name}: {max(found.values()) * 1e12:.0f} ps past VDD/2")
    lines.append(f"{sum(clock.runs.values())} ngspice runs, {sum(clock.seconds.values()):.0f} CPU s")
    return lines


def run(build, path=REPORT, workers=None):
    """Map every node and write the report; returns the items, the INV_X1 widths and the clock."""
    netlists = {cell: Path(build) / "extracted" / f"{cell}.spice" for cell in CELLS}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise Error(f"no {netlist}; run make lib first")
    chosen = corners.select(None)
    every = settings(netlists, chosen)
    strikes = {setting.strike.strike_params() for setting in every}
    if len(strikes) != 1:
        raise Error("the corners differ in their strike, which one report cannot describe")
    named_run = provenance()
    clock = Clock()
    items, widths = study(netlists, every, Path(build) / "qcrit", workers or tools.cores(), clock)
    text = report(items, widths, clock, named_run, chosen, strikes.pop())
    with replacing(path) as (new,):
        new.write_text(text)
    return items, widths, clock
