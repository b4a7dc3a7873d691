"""FlipFlopTest: timing, constraints, pulse widths, energy, pin capacitance and leakage of a flip-flop.

Every transient starts under the clear (RESET_B low at time 0, so that the
operating point has one solution) and sets the flop by a history of quick
edges before its measured edges, which have the library's driver-shaped
edge and are placed by their 50% crossings. The runs, each one ngspice
process that tools.pool runs beside the others:

    clock_rise, clock_fall, clear
        one transient per grid point (slew by load), swept with alter
    pins
        one transient through edges of D, CLK and RESET_B, for the pin
        capacitance (combinational's window charge) and the energy of CLK
        edges that leave Q alone
    leakage
        one operating point of a copy of the cell in each state, held by
        nodesets on the storage nodes that the generator names
    KIND/I_J, KIND/I_J_lowP and KIND/pulse
        one search each (lowP: a setup or hold at the middle point with CLK
        low for P ns): the reference run with the edge far away, then a
        bisection of the bracket in the control block, each step one
        transient that judges itself and moves the bracket; the runs at
        the bracket's ends follow when the steps saw no failure or no pass

A constraint (setup, hold, recovery, removal) is the least offset of the
constrained edge to CLK, at 50%, counted positive when the constrained edge
comes first for setup and recovery and after CLK for hold and removal, at
which Q ends right with no glitch past 50% and, except for removal, its
CLK to Q delay has grown by no more than settings.pushout over the
reference. A pulse width is the least width that does the same (RESET_B
pulses: Q falls once and stays 0). check_results() judges every step's
waveform again, and the value lies between the largest failing offset and
the least passing one above it, interpolated in delay where the failing
one only missed the push-out.

check_results() returns, in SI units (s, F, J, W) with numpy arrays, the
dictionary that liberty.flop() and verilog.flop() read:

    timing
        ("CLK", "Q"): type "rising_edge", sense "non_unate", delay_rise,
            slew_rise, delay_fall, slew_fall, energy_rise, energy_fall, each
            (CLK slew, Q load) on the library grid
        ("RESET_B", "Q"): type "clear", sense "positive_unate", delay_fall,
            slew_fall, energy_fall (RESET_B falling with Q at 1, CLK low)
    constraints, (3, 3) arrays, rows CLK slew, columns constrained pin slew
        ("D", "setup"), ("D", "hold"): {"rise": ..., "fall": ...}
        ("RESET_B", "recovery"), ("RESET_B", "removal"): {"rise": ...}
    constraint_phases: ("D", "setup"), ("D", "hold"): {"rise": {low phase in
        ns: s}, "fall": ...} at the middle point, the published entry being
        the largest
    constraint_slews: the three slews of both constraint axes, in ns
    pulse: ("CLK", "high"), ("CLK", "low"), ("RESET_B", "low") in s
    pulse_detail: ("RESET_B", "low"): {"clk_low": s, "clk_high": s}, the
        published width being the larger
    capacitance: pin -> {"rise", "fall", "capacitance"} for D, CLK, RESET_B
    clock_energy: {"rise": J, "fall": J} of CLK edges that leave Q unchanged
    clock_energy_stored: {0: J, 1: J}, one CLK rise and one fall that leave
        Q at that level
    leakage: [{"when": ..., "power": W}] with Q stored 0 and 1

The generator handed in has name, pins (D CLK RESET_B Q VDD VSS), area_um2,
functions = {}, sequential = {"clocked_on": "CLK", "next_state": "D",
"clear": "!RESET_B", "output": "Q", "clock": "CLK", "data": "D",
"reset": "RESET_B"} and storage = {"master": ("master", "master_n"),
"slave": ("slave", "slave_n")}.
"""

import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guvora import Error, logic, tools
from guvora.benches import Characterisation, Run, subckt_ports, waveform
from guvora.benches import grid as grids
from guvora.benches.combinational import Arc, measure, pin_capacitance, window_charge

ROLES = ("clock", "data", "reset", "output")

# share of the swing from its rail within which Q must end a constraint or pulse run
ENDS = 0.1

# the searches: constraints on a (CLK slew, constrained slew) grid, and pulse widths
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
PULSES = ("clock_high", "clock_low", "reset_clock_low", "reset_clock_high")

# the searches that hold CLK low for a set phase before the capture edge
PHASED = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


# Newton iterations of the leakage operating point
LEAKAGE_ITERATIONS = 500


@dataclass(frozen=True)
class Trial:
    """One transient from the reset state: the history that sets the flop, then the measured edges.

    start gives every input's level at time 0, where the reset holds the flop
    at Q=0, so that the operating point has one solution. history lists the
    pins, or tuples of pins that toggle together, that toggle one step after
    another at the quick slew; block lists the
    measured edges as (pin, time of the 50% crossing in ns from the block's
    reference, slew in ns), each pin toggling at each of its edges. The
    delay runs from the block edge at index reference to Q's 50% crossing.
    before and after are Q's levels before the block and at the end.
    """

    start: tuple
    history: tuple
    block: tuple
    reference: int
    before: int
    after: int


@dataclass(frozen=True)
class Placed:
    """A trial laid out in time, in ns: each pin's edges as (50% time, slew), the block's edges as (pin, 50% time, slew),
    where the block starts, its reference edge and the end."""

    edges: dict
    block: tuple
    begin: float
    reference: float
    end: float
    shift: float


@dataclass(frozen=True)
class Outcome:
    """What one constraint or pulse run did: Q ends right with no glitch past 50%, and its delay (s) from the reference edge, None when Q does not switch."""

    works: bool
    delay: float


def clock_energies(energy, where, output):
    """From {(edge, stored level): [J]} of CLK edges that leave Q alone, the energy of each edge as the mean over the
    stored levels of each one's mean, and that of a whole CLK cycle (one rise and one fall) at each stored level."""
    means = {}
    for edge, stored in itertools.product(("rise", "fall"), (0, 1)):
        values = energy.get((edge, stored))
        if not values:
            raise Error(f"{where} has no CLK {edge} that leaves {output} at {stored}")
        means[edge, stored] = float(np.mean(values))
    by_edge = {edge: float(np.mean([means[edge, 0], means[edge, 1]])) for edge in ("rise", "fall")}
    by_stored = {stored: means["rise", stored] + means["fall", stored] for stored in (0, 1)}
    return by_edge, by_stored


def widest(cases):
    """The published pulse width and the case that sets it: the largest of {case: width}."""
    if not cases:
        raise Error("no pulse width to choose from")
    case = max(cases, key=lambda key: cases[key])
    return cases[case], case


def passes(outcome, limit):
    """A run passes when Q ends right with no glitch and, under a push-out limit (s), switches within it."""
    return outcome.works and (limit is None or (outcome.delay is not None and outcome.delay <= limit))


def constraint_value(points, limit):
    """The least offset that passes, from (offset, Outcome) points of a search, in s.

    The bracket is the largest failing offset and the least passing offset
    above it, whatever order the points come in, so that a pass below a
    failure never counts. Where the failing end switched within its run but
    past the push-out limit, the offset is interpolated in delay between the
    two ends; otherwise it is the passing end.
    """
    points = sorted(points, key=lambda point: point[0])
    if not points:
        raise Error("no run to read a constraint from")
    failed = [index for index, (_, outcome) in enumerate(points) if not passes(outcome, limit)]
    if not failed:
        raise Error(f"the search never flips: every offset from {points[0][0] * 1e9:.4g} to {points[-1][0] * 1e9:.4g} ns passes")
    if failed[-1] == len(points) - 1:
        raise Error(f"the search never flips: the largest offset, {points[-1][0] * 1e9:.4g} ns, fails")
    (low, miss), (high, hit) = points[failed[-1]], points[failed[-1] + 1]
    if limit is not None and miss.works and miss.delay is not None and miss.delay > limit >= hit.delay:
        return high + (low - high) * (limit - hit.delay) / (miss.delay - hit.delay), (low, high)
    return high, (low, high)


def judge(wave, trial, placed, output, vdd, grid):
    """The Outcome of one run; an error when Q is not at its rail before the block, which means the history failed."""
    time, q = wave["time"], wave[f"v({output.lower()})"]
    begin = placed.begin * 1e-9
    level = float(np.interp(begin, time, q))
    if abs(level - trial.before * vdd) > grid.settled_share * vdd:
        raise Error(f"{output} sits at {level:.3f} V before the measured edges, not at {trial.before * vdd:g} V: the history did not set it")
    threshold = grid.delay * vdd
    crossings = every_crossing(time, q, threshold, begin)
    ends = abs(q[-1] - trial.after * vdd) <= ENDS * vdd
    if trial.before == trial.after:
        return Outcome(ends and not crossings, None)
    if not crossings or crossings[0][1] != bool(trial.after):
        return Outcome(False, None)
    # the block's earlier edges of the reference pin go the other way, so its first crossing in this direction is the reference
    pin = trial.block[trial.reference][0]
    t_reference = waveform.crossing(time, wave[f"v({pin.lower()})"], threshold, reference_rises(trial), after=begin)
    delay = None if t_reference is None else crossings[0][0] - t_reference
    return Outcome(ends and len(crossings) == 1 and delay is not None, delay)


def every_crossing(time, value, level, after):
    """Every (time, rising) at which value crosses level after the time after, in order."""
    above = value >= level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        if time[index + 1] > after:
            t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[index + 1])))
    return found


def reference_rises(trial):
    """Whether the reference edge of the block rises: its pin's level after the history and the block edges before it."""
    pin = trial.block[trial.reference][0]
    level = dict(trial.start)[pin]
    level ^= sum(1 for pins in history_steps(trial.history) if pin in pins) % 2
    level ^= sum(1 for name, _, _ in trial.block[: trial.reference] if name == pin) % 2
    return not level


def history_steps(history):
    """The history as tuples of pins that toggle together."""
    return [(step,) if isinstance(step, str) else tuple(step) for step in history]


def advance(levels, q, pins, clock, data, reset):
    """Toggle pins together in levels and return Q after them by the function: RESET_B low clears, a CLK rise takes D."""
    for pin in pins:
        levels[pin] ^= 1
    if not levels[reset]:
        return 0
    if clock in pins and levels[clock]:
        return levels[data]
    return q


def logic_levels(trial, clock, data, reset):
    """Q before each history step and block edge in time order, as (pins, Q), and Q at the end, by the function.

    Every trial starts under the clear, so Q starts at 0.
    """
    levels, q, seen = dict(trial.start), 0, []
    order = history_steps(trial.history) + [(pin,) for pin, _, _ in sorted(trial.block, key=lambda edge: edge[1])]
    for pins in order:
        seen.append((pins, q))
        q = advance(levels, q, pins, clock, data, reset)
    return seen, q


class FlipFlopTest(Characterisation):
    """Characterisation of one D flip-flop with active-low clear at one corner on its extracted netlist."""

    def __init__(self, generator, netlist, corner, grid=None, folder=Path("build") / "char"):
        self.cell = generator.name
        self.pins = dict(generator.pins)
        self.area = generator.area_um2
        self.sequential = dict(getattr(generator, "sequential", None) or {})
        missing = [role for role in ROLES + ("clear",) if role not in self.sequential]
        if missing:
            raise Error(f"{self.cell} has no sequential {', '.join(missing)} to characterise")
        self.clock, self.data, self.reset, self.output = (self.sequential[role] for role in ROLES)
        if self.sequential["clear"] != f"!{self.reset}":
            raise Error(f"{self.cell}: clear {self.sequential['clear']!r} is not !{self.reset}; only a clear on {self.reset} low is characterised")
        for role, pin in (("clocked_on", self.clock), ("next_state", self.data)):
            if self.sequential.get(role, pin) != pin:
                raise Error(f"{self.cell}: {role} {self.sequential[role]!r} is not {pin}; only a D flip-flop on the rising clock is characterised")
        self.inputs = [pin for pin, direction in self.pins.items() if direction == "INPUT"]
        if sorted(self.inputs) != sorted((self.clock, self.data, self.reset)):
            raise Error(f"{self.cell}: inputs {', '.join(self.inputs)} are not {self.clock}, {self.data} and {self.reset}")
        if self.pins.get(self.output) != "OUTPUT":
            raise Error(f"{self.cell}: {self.output} is not an output")
        self.storage = dict(getattr(generator, "storage", None) or {})
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.grid = grid or grids.load()
        if self.grid.sequential is None:
            raise Error("the grid has no sequential settings")
        self.settings = self.grid.sequential
        self.folder = Path(folder) / corner.name / self.cell
        self.ports = subckt_ports(self.netlist, self.cell)
        missing = set(self.pins) - set(self.ports)
        if missing:
            raise Error(f"{self.netlist}: .subckt {self.cell} lacks the ports {', '.join(sorted(missing))}")
        self.runs = []
        self.results = None

    # trials
    def trial(self, kind, offset, slews, phase=None):
        """The run of a constraint or pulse kind at offset (ns); slews (ns) are (CLK, constrained pin), or the pulse slew twice.

        A setup or hold run leaves CLK high after its history and lets it fall
        phase ns (the tables' low phase when None) before the capture rise,
        both at 50%, so that CLK has been low for the same time at every
        offset. The fall takes the quick slew, because a fall at the CLK slew
        of 1.5 ns lasts 4.4 ns past its 50% crossing and would never let CLK
        reach 0 in a 2 ns phase.
        """
        clock, data, reset = self.clock, self.data, self.reset
        low = ((reset, 0), (clock, 0), (data, 0))
        high = ((reset, 0), (clock, 0), (data, 1))
        related, constrained = slews
        phase = self.settings.low_phases[0] if phase is None else phase
        fall = (clock, -phase, self.grid.slews[0])
        trials = {
            # CLK takes D=0, falls, D rises offset before the CLK rise, which takes it: Q 0 to 1
            "setup_rise": lambda: Trial(low, (reset, clock), (fall, (data, -offset, constrained), (clock, 0.0, related)), 2, 0, 1),
            # CLK takes D=1, falls, D falls offset before the CLK rise: Q 1 to 0
            "setup_fall": lambda: Trial(high, (reset, clock), (fall, (data, -offset, constrained), (clock, 0.0, related)), 2, 1, 0),
            # CLK takes D=1 and D falls, CLK falls and the CLK rise takes D=0, D rises offset after it: Q 1 to 0
            "hold_rise": lambda: Trial(high, (reset, clock, data), (fall, (clock, 0.0, related), (data, offset, constrained)), 1, 1, 0),
            # CLK takes D=0 and D rises, CLK falls and the CLK rise takes D=1, D falls offset after it: Q 0 to 1
            "hold_fall": lambda: Trial(low, (reset, clock, data), (fall, (clock, 0.0, related), (data, offset, constrained)), 1, 0, 1),
            # RESET_B rises offset before the CLK rise, which takes D=1: Q 0 to 1
            "recovery": lambda: Trial(high, (), ((reset, -offset, constrained), (clock, 0.0, related)), 1, 0, 1),
            # RESET_B rises offset after the CLK rise, which must not take D=1: Q stays 0
            "removal": lambda: Trial(high, (), ((clock, 0.0, related), (reset, offset, constrained)), 0, 0, 0),
            # CLK high for offset takes D=1: Q 0 to 1
            "clock_high": lambda: Trial(high, (reset,), ((clock, 0.0, related), (clock, offset, related)), 0, 0, 1),
            # from the clear with CLK high, which leaves the master at 0, CLK low for offset, then the CLK rise takes D=1: Q 0 to 1
            "clock_low": lambda: Trial(((reset, 0), (clock, 1), (data, 1)), (reset,), ((clock, 0.0, related), (clock, offset, related)), 1, 0, 1),
            # RESET_B low for offset with CLK low clears Q=1, which stays 0 after the release
            "reset_clock_low": lambda: Trial(high, (reset, clock, clock), ((reset, 0.0, related), (reset, offset, related)), 0, 1, 0),
            # the same with CLK high
            "reset_clock_high": lambda: Trial(high, (reset, clock), ((reset, 0.0, related), (reset, offset, related)), 0, 1, 0),
        }
        if kind not in trials:
            raise Error(f"unknown search kind {kind}")
        return trials[kind]()

    def arc_trial(self, arc, slew):
        """The run of a timing arc at one slew (ns): CLK to Q rise and fall, and RESET_B to Q."""
        clock, data, reset = self.clock, self.data, self.reset
        high = ((reset, 0), (clock, 0), (data, 1))
        trials = {
            # D=1 taken into Q=0
            "clock_rise": Trial(high, (reset,), ((clock, 0.0, slew),), 0, 0, 1),
            # Q set to 1, CLK and D fall together, then D=0 taken
            "clock_fall": Trial(high, (reset, clock, (clock, data)), ((clock, 0.0, slew),), 0, 1, 0),
            # Q set to 1 and CLK low, then RESET_B falls
            "clear": Trial(high, (reset, clock, clock), ((reset, 0.0, slew),), 0, 1, 0),
        }
        return trials[arc]

    def pins_trial(self, slew):
        """One run through the edges that measure pin capacitance and the energy of CLK edges that leave Q alone."""
        clock, data, reset = self.clock, self.data, self.reset
        order = (reset, data, data, clock, data, data, clock, data, clock, clock, clock, clock, reset)
        return Trial(((reset, 0), (clock, 0), (data, 0)), (), tuple((pin, float(index), slew) for index, pin in enumerate(order)), 0, 0, 0)

    # time
    def _half(self, slew):
        """(time from an edge's start to its 50% crossing, from there to its end), in ns."""
        times, shares = self.grid.edge(slew)
        middle = float(np.interp(self.grid.delay, shares, times))
        return middle, float(times[-1]) - middle

    def place(self, trial, load, shift=None, spread=None):
        """Lay a trial out in time (ns). History steps at the quick slew, each once the one before has ended and the
        flop has had settings.history, plus settle_per_pf of the load where the step moved Q; then the block, and
        settle plus settle_per_pf of the load after its last edge.
        shift (ns) sets the block's reference at that time, so that the runs of a bisection share their layout; spread,
        for the pins run, sets the block edges apart by their ramp and that time.
        """
        s, grid = self.settings, self.grid
        quick = grid.slews[0]
        lead, tail = self._half(quick)
        edges = {pin: [] for pin, _ in trial.start}
        levels, q, begin = dict(trial.start), 0, grid.start
        for pins in history_steps(trial.history):
            for pin in pins:
                edges[pin].append((begin + lead, quick))
            moved = q != (q := advance(levels, q, pins, self.clock, self.data, self.reset))
            begin += lead + tail + s.history + (grid.settle_per_pf * load if moved else 0.0)
        gap = s.history + grid.settle_per_pf * load
        block = trial.block
        if spread is not None:
            block = tuple((pin, index * (sum(self._half(slew)) + gap), slew) for index, (pin, _, slew) in enumerate(block))
        if shift is None:
            shift = begin - min(at - self._half(slew)[0] for _, at, slew in block)
        block = tuple((pin, shift + at, slew) for pin, at, slew in block)
        for pin, at, slew in block:
            edges[pin].append((at, slew))
        end = max(at + self._half(slew)[1] for _, at, slew in block) + s.settle + grid.settle_per_pf * load
        return Placed(edges, block, begin, block[trial.reference][1], end, shift)

    def _pwl(self, level, edges):
        """The PWL text of a source, in ns and V."""
        return " ".join(f"{time:.7g}n {self.corner.vdd * value:.6g}" for time, value in zip(*self._points(level, edges)))

    def _points(self, level, edges):
        """(times in ns, shares of the swing) of a source that starts at level and toggles at each (50% time, slew), edges that overlap adding up."""
        shapes = []
        for index, (at, slew) in enumerate(sorted(edges)):
            times, shares = self.grid.edge(slew)
            middle = float(np.interp(self.grid.delay, shares, times))
            rising = (level + index) % 2 == 0
            shapes.append((times - middle + at, shares if rising else -shares))
        points = np.unique(np.concatenate([[0.0], *(times for times, _ in shapes)]))
        if points[0] < 0:
            raise Error(f"{self.cell}: an edge starts before the run does")
        values = np.clip(level + sum((np.interp(points, times, shares) for times, shares in shapes), np.zeros_like(points)), 0, 1)
        return points, values

    # decks
    def setting(self, kind=None):
        """The deck setting of a search kind, or of the arc, pins and leakage runs when kind is None."""
        if kind is None:
            return self.grid.decks["flip_flop_arc"]
        return self.grid.decks["pulse_search" if kind in PULSES else "constraint_search"]

    def _circuit(self, title, setting):
        vdd = self.corner.vdd
        lines = [f"* {self.cell} {title}, {self.corner.name}", self.corner.header().rstrip()]
        lines += [
            f".include {self.netlist}",
            f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}",
            f"vvdd vdd 0 {vdd:g}",
            "vvss vss 0 0",
        ]
        lines += [f"vin_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines += [f"cload {self.output.lower()} 0 1f", f".option {setting.options}"]
        return lines

    def deck(self, title, trials, columns, spread=None, kind=None):
        """One ngspice run of trials [(name, trial, load in pF)], each one transient that writes name.txt with columns,
        under the setting of the search kind, or of the arc runs when kind is None."""
        setting = self.setting(kind)
        lines = self._circuit(title, setting)
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(columns)}"]
        outputs = []
        step = setting.max_step
        for name, trial, load in trials:
            placed = self.place(trial, load, spread=spread)
            for pin, level in trial.start:
                lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {self._pwl(level, placed.edges[pin])} ]")
            lines += [f"alter cload = {load:g}p", f"tran {step:.4g}n {placed.end:.6g}n 0 {step:.4g}n"]
            lines += [f"wrdata {name}.txt {' '.join(columns)}", "destroy all"]
            outputs.append(f"{name}.txt")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", tuple(outputs)

    def search_columns(self):
        return [f"v({pin.lower()})" for pin in (self.clock, self.data, self.reset, self.output)]

    def arc_columns(self, pin):
        return [f"v({pin.lower()})", f"v({self.output.lower()})", f"i(vin_{pin.lower()})", "i(vvdd)"]

    def pins_columns(self):
        pins = (self.clock, self.data, self.reset)
        return [f"v({pin.lower()})" for pin in pins + (self.output,)] + [f"i(vin_{pin.lower()})" for pin in pins] + ["i(vvdd)"]

    ARCS = {"clock_rise": ("clock", "rise"), "clock_fall": ("clock", "fall"), "clear": ("reset", "fall")}

    def arc_deck(self, arc):
        pin = getattr(self, self.ARCS[arc][0])
        grid = self.grid
        trials = [(f"{i}_{j}", self.arc_trial(arc, slew), load) for i, slew in enumerate(grid.slews) for j, load in enumerate(grid.loads)]
        return self.deck(f"arc {arc}", trials, self.arc_columns(pin))

    def capacitance_slews(self):
        """The slews of the pins runs: that of the capacitance point, or every slew for the mean of the grid."""
        point = self.grid.capacitance_point
        return [self.grid.slews[point[0]]] if point is not None else list(self.grid.slews)

    def capacitance_load(self):
        point = self.grid.capacitance_point
        return self.grid.loads[point[1]] if point is not None else self.settings.load

    def pins_deck(self):
        trials = [(f"pins_{index}", self.pins_trial(slew), self.capacitance_load()) for index, slew in enumerate(self.capacitance_slews())]
        return self.deck("pins and clock energy", trials, self.pins_columns(), spread=True)

    def leakage_states(self):
        """(inputs, Q) of every state: each CLK, D and Q with RESET_B high, and each CLK and D under the clear."""
        states = []
        for clock, data, q in itertools.product((0, 1), repeat=3):
            states.append(({self.clock: clock, self.data: data, self.reset: 1}, q))
        for clock, data in itertools.product((0, 1), repeat=2):
            states.append(({self.clock: clock, self.data: data, self.reset: 0}, 0))
        return states

    def stored(self, inputs, q):
        """{latch: level} in a state: the master follows D while CLK is low and holds Q while it is high; the slave holds Q; the clear clears both."""
        if not inputs[self.reset]:
            return {"master": 0, "slave": 0}
        return {"master": inputs[self.data] if not inputs[self.clock] else q, "slave": q}

    def leakage_deck(self):
        """One operating point of a copy of the cell for each state, each held in its state by nodesets on its latches."""
        if set(self.storage) != {"master", "slave"}:
            raise Error(f"{self.cell}: the generator names no master and slave storage nodes, which the leakage states need")
        vdd = self.corner.vdd
        lines = [f"* {self.cell} leakage, {self.corner.name}", self.corner.header().rstrip(), f".include {self.netlist}", "vvss vss 0 0"]
        controls = [".control", "op"]
        for index, (inputs, q) in enumerate(self.leakage_states()):
            nodes = {port: f"{port.lower()}_{index}" for port in self.ports if port != "VSS"}
            nodes["VSS"] = "vss"
            lines.append(f"xleak{index} {' '.join(nodes[port] for port in self.ports)} {self.cell}")
            lines.append(f"vvdd_{index} {nodes['VDD']} 0 {vdd:g}")
            lines += [f"vin_{pin.lower()}_{index} {nodes[pin]} 0 {vdd * level:g}" for pin, level in inputs.items()]
            for latch, level in self.stored(inputs, q).items():
                true, complement = self.storage[latch]
                lines.append(f".nodeset v(xleak{index}.{true.lower()})={vdd * level:g} v(xleak{index}.{complement.lower()})={vdd * (1 - level):g}")
            power = " ".join(f"- {vdd * level:g} * i(vin_{pin.lower()}_{index})" for pin, level in inputs.items())
            controls += [f"let leakage{index} = - {vdd:g} * i(vvdd_{index}) {power}", f'echo "leakage {index} = $&leakage{index}"']
            controls += [f"let level{index} = v({nodes[self.output]})", f'echo "level {index} {self.output} = $&level{index}"']
        # After its 100 iterations the operating point falls back to gmin stepping, which loses
        # the nodesets of latches whose feedback is clocked, so Newton gets room to converge from them.
        lines += [".option " + self.setting().options + f" itl1={LEAKAGE_ITERATIONS}"] + controls + ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def generate_testbench(self):
        self.runs = []
        for arc in self.ARCS:
            deck, outputs = self.arc_deck(arc)
            self.runs.append(Run(self.folder / arc, deck, outputs))
        deck, outputs = self.pins_deck()
        self.runs.append(Run(self.folder / "pins", deck, outputs))
        self.runs.append(Run(self.folder / "leakage", self.leakage_deck()))
        for kind, label in self.searches():
            deck, outputs = self.search_deck(kind, label)
            self.runs.append(Run(self.folder / kind / label, deck, outputs))
        return self.runs

    def simulate(self):
        if not self.runs:
            self.generate_testbench()
        return tools.pool(self.runs)

    # searches
    def pushed(self, kind):
        """Whether a kind is judged by the push-out of the CLK to Q delay as well as by Q's level."""
        return kind not in ("removal", "reset_clock_low", "reset_clock_high")

    def whole(self, kind):
        """The bracket of a kind, in ns: offsets for constraints, widths for pulses."""
        return self.settings.pulse_bracket if kind in PULSES else self.settings.bracket

    def far(self, kind):
        """The offset or width of the reference run, beyond the bracket."""
        return self.whole(kind)[1] + self.settings.far

    def search_slews(self, label):
        """(CLK slew, constrained slew) in ns of a search point: i_j on the constraint grid, i_j_lowP at a low phase of
        P ns, or the pulse slew."""
        if label == "pulse":
            return (self.settings.pulse_slew,) * 2
        i, j = (int(index) for index in label.split("_")[:2])
        return self.settings.constraint_slews[i], self.settings.constraint_slews[j]

    def search_phase(self, label):
        """The CLK low phase (ns) of a search point, None for the tables' own."""
        words = label.split("_")
        if len(words) < 3:
            return None
        phases = {f"low{phase:g}": phase for phase in self.settings.low_phases[1:]}
        if len(words) != 3 or words[2] not in phases:
            others = ", ".join(f"{phase:g} ns" for phase in phases.values()) or "none"
            raise Error(f"{self.cell}: search point {label} names none of the other low phases ({others})")
        return phases[words[2]]

    def phase_label(self, phase):
        """The label of a setup or hold search at the middle point of the tables under another low phase (ns)."""
        middle = len(self.settings.constraint_slews) // 2
        return f"{middle}_{middle}_low{phase:g}"

    def searches(self):
        """(kind, label) of every search: each constraint at each point of its grid, each setup and hold at the middle
        point under every other low phase, and each pulse once."""
        size = len(self.settings.constraint_slews)
        found = [(kind, f"{i}_{j}") for kind in CONSTRAINTS for i in range(size) for j in range(size)]
        found += [(kind, self.phase_label(phase)) for kind in PHASED for phase in self.settings.low_phases[1:]]
        return found + [(kind, "pulse") for kind in PULSES]

    def bisection(self, kind, slews, phase=None):
        """Each source of a bisection step as a linear function of the offset x and of the block's shift, both in s.

        The runs at both ends of the bracket are laid out with the block far
        after the history; the history's PWL points stay where they are, and
        each block point is its time at x = 0 plus its move times x plus the
        shift, which place() sets so that the block's first edge starts where
        the history ends. Returns ({pin: (times, shares, moves, in the block)},
        the block's starts, ends and reference edge as (time at x = 0, move),
        and where the history ends), times in ns.
        """
        low, high = self.whole(kind)
        load = self.settings.load
        trials = [self.trial(kind, offset, slews, phase) for offset in (low, high)]
        far = 1e3 + max(self.place(trial, load).end for trial in trials)
        placed = [self.place(trial, load, far) for trial in trials]

        def linear(values):
            """(value at x = 0, move) of a value at both ends; moves are -1, 0 or 1."""
            move = (values[1] - values[0]) / (high - low)
            if not np.all(np.isclose(move, 0, atol=1e-6) | np.isclose(np.abs(move), 1, atol=1e-6)):
                raise Error(f"{self.cell}: {kind}: the edges change order inside the bracket {low:g} to {high:g} ns")
            move = np.round(move)
            return values[0] - low * move, move

        sources = {}
        for pin, level in trials[0].start:
            (t_low, v_low), (t_high, v_high) = (self._points(level, one.edges[pin]) for one in placed)
            if len(t_low) != len(t_high) or not np.allclose(v_low, v_high, atol=1e-9):
                raise Error(f"{self.cell}: {kind}: the edges of {pin} overlap inside the bracket {low:g} to {high:g} ns")
            block = t_low > far / 2
            times, moves = linear(np.array([t_low - far * block, t_high - far * block]))
            if np.any(moves[~block]):
                raise Error(f"{self.cell}: {kind}: the history of {pin} moves with the offset")
            sources[pin] = (times, v_low, moves, block)
        edges = [[(at - far, slew) for _, at, slew in one.block] for one in placed]
        starts = [linear(np.array([edges[0][i][0], edges[1][i][0]]) - self._half(edges[0][i][1])[0]) for i in range(len(edges[0]))]
        ends = [linear(np.array([edges[0][i][0], edges[1][i][0]]) + self._half(edges[0][i][1])[1]) for i in range(len(edges[0]))]
        index = trials[0].reference
        reference = linear(np.array([edges[0][index][0], edges[1][index][0]]))
        return sources, starts, ends, reference, placed[0].begin

    def search_deck(self, kind, label):
        """One ngspice run of a search: the reference run with the edge far away, then a bisection of the bracket in the
        control block, each step one transient that judges itself as judge() does and writes stepK; the ends of the
        bracket run after the steps when the steps saw no failure or no pass. Returns the deck and its outputs."""
        s, grid, vdd = self.settings, self.grid, self.corner.vdd
        slews, phase = self.search_slews(label), self.search_phase(label)
        load, columns = s.load, self.search_columns()
        q = f"v({self.output.lower()})"
        low, high = self.whole(kind)
        threshold = grid.delay * vdd
        setting = self.setting(kind)
        step = f"{setting.max_step:.4g}n"
        lines = self._circuit(f"{kind} search {self.point_text(label)}", setting)
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(columns)}"]
        # vectors made before the first analysis live in the constant plot, through every destroy all
        lines += ["let limit = 0", "let k = 0", "let x = 0", f"let lo = {low * 1e-9:.12g}", f"let hi = {high * 1e-9:.12g}"]
        lines += ["let seenpass = 0", "let seenfail = 0", "let run = 0", "let shift = 0", "let tstop = 0", "let tlim = 0", f"alter cload = {load:g}p"]
        outputs = []
        if self.pushed(kind):
            trial = self.trial(kind, self.far(kind), slews, phase)
            placed = self.place(trial, load)
            lines += [f"alter @vin_{pin.lower()}[pwl] = [ {self._pwl(level, placed.edges[pin])} ]" for pin, level in trial.start]
            lines += [f"tran {step} {placed.end:.6g}n 0 {step}", f"wrdata reference.txt {' '.join(columns)}"]
            lines += [
                f"meas tran tqref when {q}={threshold:g} {'rise' if trial.after else 'fall'}=1 td={placed.begin:.7g}n",
                f"let limit = {1 + s.pushout:g} * (tqref - {placed.reference * 1e-9:.12g})",
                "destroy all",
            ]
            outputs.append("reference.txt")
        sources, starts, ends, (reference, moving), begin = self.bisection(kind, slews, phase)
        for pin, (times, values, moves, block) in sources.items():
            name = pin.lower()
            # each value in parentheses, since compose reads "0 -1" as one difference
            lines.append(f"compose base_{name} values " + " ".join(f"({time * 1e-9:.12g}) ({vdd * value:.6g})" for time, value in zip(times, values)))
            lines.append(f"compose move_{name} values " + " ".join(f"({move:g}) (0)" for move in moves))
            lines.append(f"compose block_{name} values " + " ".join(f"({int(flag)}) (0)" for flag in block))
        trial = self.trial(kind, low, slews, phase)
        target = trial.after * vdd

        def largest(terms):
            """A control expression for the largest of linear terms (time at x = 0 in ns, move), in s."""
            found = None
            for time, move in terms:
                term = f"({time * 1e-9:.12g} + x * {move:g})"
                found = term if found is None else f"(({found} + {term} + abs({found} - {term})) / 2)"
            return found

        least = largest([(-time, -move) for time, move in starts])
        lines += [
            "while k < " + str(s.steps + 2),
            "  let run = 1",
            f"  if k < {s.steps}",
            "    let x = (lo + hi) / 2",
            "  else",
            f"    if k = {s.steps}",
            f"      let x = {low * 1e-9:.12g}",
            "      let run = seenfail = 0",
            "    else",
            f"      let x = {high * 1e-9:.12g}",
            "      let run = seenpass = 0",
            "    end",
            "  end",
            "  if run",
            # the block's first edge starts where the history ends, as place() lays it out
            f"    let shift = {begin * 1e-9:.12g} + {least}",
        ]
        lines += [f"    alter @vin_{pin.lower()}[pwl] = base_{pin.lower()} + x * move_{pin.lower()} + shift * block_{pin.lower()}" for pin in sources]
        lines.append(f"    let tstop = shift + {largest(ends)} + {(s.settle + self.grid.settle_per_pf * load) * 1e-9:.6g}")
        if self.pushed(kind):
            # the run lasts past the push-out limit, which the reference run has set
            lines += [
                f"    let tlim = shift + {reference * 1e-9:.12g} + x * {moving:g} + limit",
                f"    let tstop = (tstop + tlim + {s.settle * 1e-9:.6g} + abs(tstop - tlim - {s.settle * 1e-9:.6g})) / 2",
            ]
        lines += [
            f"    tran {step} $&tstop 0 {step}",
            f"    let qq = {q}",
            "    let n = length(qq)",
            f"    let above = qq ge {threshold:g}",
            f"    let late = time gt {begin * 1e-9:.12g}",
            # the count of crossings after the history, a mean times a length, so compared within a half
            "    let flips = mean(abs(above[1,n-1] - above[0,n-2]) * late[1,n-1]) * (n - 1)",
            "    let none = flips lt 0.5",
            "    let once = (flips gt 0.5) & (flips lt 1.5)",
            f"    let ends = abs(qq[n-1] - {target:g}) le {ENDS * vdd:g}",
        ]
        if trial.before == trial.after:
            lines.append("    let ok = none & ends")
        elif self.pushed(kind):
            lines += [f"    meas tran qlim find {q} at=$&tlim", f"    let inside = qlim {'ge' if trial.after else 'lt'} {threshold:g}", "    let ok = once & ends & inside"]
        else:
            lines.append("    let ok = once & ends")
        lines += [
            '    echo "step $&k verdict $&ok"',
            f"    wrdata step$&k {' '.join(columns)}",
            "    if ok",
            "      let hi = x",
            "      let seenpass = 1",
            "    else",
            "      let lo = x",
            "      let seenfail = 1",
            "    end",
            "    destroy all",
            "  end",
            "  let k = k + 1",
            "end",
            "quit",
            ".endc",
            ".end",
        ]
        outputs += [f"step{k}" for k in range(s.steps)]
        return "\n".join(lines) + "\n", tuple(outputs)

    def read_point(self, kind, label):
        """(offset in s, Outcome) of every step of one search, and the push-out limit in s or None.

        The steps are replayed from the bracket with the verdicts that the run
        printed, each step's waveform is judged again here, and a verdict that
        differs from the run's is an error.
        """
        s = self.settings
        slews, phase = self.search_slews(label), self.search_phase(label)
        folder = self.folder / kind / label
        path = folder / "deck.log"
        if not path.is_file():
            raise Error(f"{self.cell}: no {kind} search in {folder}")
        verdicts = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[0] == "step" and words[2] == "verdict":
                try:
                    verdicts[int(words[1])] = bool(float(words[3]))
                except ValueError:
                    raise Error(f"{self.cell}: {kind} search {label}: cannot read {line.strip()!r}") from None
        limit = None
        if self.pushed(kind):
            trial = self.trial(kind, self.far(kind), slews, phase)
            outcome = self.outcome(folder / "reference.txt", trial, self.place(trial, s.load))
            if not outcome.works or outcome.delay is None:
                raise Error(f"{self.cell}: {kind} {self.point_text(label)} fails with the edge far away ({folder})")
            limit = (1 + s.pushout) * outcome.delay
        low, high = self.whole(kind)
        lo, hi = low, high
        seen, points = set(), []
        for k in range(s.steps + 2):
            x = (lo + hi) / 2 if k < s.steps else low if k == s.steps else high
            due = k < s.steps or (k == s.steps and False not in seen) or (k == s.steps + 1 and True not in seen)
            if not due:
                continue
            if k not in verdicts:
                raise Error(f"{self.cell}: {kind} search {label} printed no verdict for step {k} ({path})")
            trial = self.trial(kind, x, slews, phase)
            outcome = self.outcome(folder / f"step{k}", trial, self.place(trial, s.load))
            verdict = passes(outcome, limit)
            if verdict != verdicts[k]:
                raise Error(f"{self.cell}: {kind} search {label}: step {k} at {x:.6g} ns {'passes' if verdict else 'fails'} by its waveform, not as the run judged it")
            seen.add(verdict)
            if k < s.steps:
                lo, hi = (lo, x) if verdict else (x, hi)
            points.append((x * 1e-9, outcome))
        return points, limit

    def value(self, kind, label):
        """The constraint or pulse width of one search, in s."""
        points, limit = self.read_point(kind, label)
        try:
            return constraint_value(points, limit)[0]
        except Error as error:
            low, high = self.whole(kind)
            raise Error(f"{self.cell}: {kind} {self.point_text(label)}, bracket {low:g} to {high:g} ns: {error}") from None

    def point_text(self, label):
        slews, phase = self.search_slews(label), self.search_phase(label)
        return f"at slews {slews[0]:g} and {slews[1]:g} ns" + (f" with CLK low for {phase:g} ns" if phase is not None else "")

    def outcome(self, path, trial, placed):
        return judge(waveform.read(path, self.search_columns()), trial, placed, self.output, self.corner.vdd, self.grid)

    # results
    def window(self, wave, begin):
        """The wave from grid.start before begin (s), with time shifted so that begin falls at grid.start, as measure() reads a run."""
        time = wave["time"]
        t0 = begin - self.grid.start * 1e-9
        if not time[0] <= t0 < time[-1]:
            raise Error(f"{self.cell}: the measured edge at {begin:g} s lies outside its run")
        keep = time > t0
        return {name: np.concatenate(([np.interp(t0, time, values)], values[keep])) - (t0 if name == "time" else 0.0) for name, values in wave.items()}

    def state(self, trial, edges=0):
        """The Liberty when of the state after the trial's history and its first edges of the block, Q included."""
        seen, q = logic_levels(trial, self.clock, self.data, self.reset)
        levels = dict(trial.start)
        order = history_steps(trial.history) + [(pin,) for pin, _, _ in sorted(trial.block, key=lambda edge: edge[1])]
        for pins in order[: len(trial.history) + edges]:
            for pin in pins:
                levels[pin] ^= 1
        q = seen[len(trial.history) + edges][1] if len(trial.history) + edges < len(seen) else q
        return logic.when({**levels, self.output: q})

    def supply_energy(self, wave, start, stop, static):
        """What the VDD supply gives from start to stop (s), less the static power over that time, in J."""
        vdd = self.corner.vdd
        return -vdd * waveform.integral(wave["time"], wave["i(vvdd)"], start, stop) - static * (stop - start)

    def read_arc(self, arc, powers):
        """Delay, slew, energy and input charge tables of one timing arc.

        The figures are those of combinational.measure(). The energy takes the
        static power of the starting state from its operating point in the
        leakage run (powers, by when), since a run that starts from a history
        is not quite settled when the measured edge starts.
        """
        role, edge = self.ARCS[arc]
        pin, grid, vdd = getattr(self, role), self.grid, self.corner.vdd
        shape = (len(grid.slews), len(grid.loads))
        figures = {key: np.zeros(shape) for key in ("delay", "slew", "energy", "charge")}
        columns = self.arc_columns(pin)
        # the output rises with the input for a positive arc
        sense = "negative" if arc == "clock_fall" else "positive"
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                trial = self.arc_trial(arc, slew)
                placed = self.place(trial, load)
                wave = waveform.read(self.folder / arc / f"{i}_{j}.txt", columns)
                window = self.window(wave, placed.begin * 1e-9)
                window["i(vin)"] = window.pop(f"i(vin_{pin.lower()})")
                point = measure(window, Arc(pin, self.output, (), sense), edge, vdd, load * 1e-12, grid)
                when = self.state(trial)
                if when not in powers:
                    raise Error(f"{self.cell}: the leakage run has no state {when}, where the {arc} runs start")
                begin = placed.begin * 1e-9
                point["energy"] = self.supply_energy(wave, begin, wave["time"][-1], powers[when]) - (load * 1e-12 * vdd**2 if edge == "rise" else 0.0)
                for key, value in point.items():
                    figures[key][i, j] = value
        return figures

    def read_pins(self, powers):
        """Pin capacitance of each input, and the internal energy of CLK edges that leave Q alone, by edge and by stored
        level, from the pins runs, each energy less the static power of the state before its edge (powers, by when)."""
        grid, vdd = self.grid, self.corner.vdd
        load = self.capacitance_load()
        columns = self.pins_columns()
        charges = {pin: {"rise": [], "fall": []} for pin in self.inputs}
        energy = {}
        for index, slew in enumerate(self.capacitance_slews()):
            trial = self.pins_trial(slew)
            placed = self.place(trial, load, spread=True)
            wave = waveform.read(self.folder / "pins" / f"pins_{index}.txt", columns)
            time, q = wave["time"], wave[f"v({self.output.lower()})"]
            levels = dict(trial.start)
            seen = logic_levels(trial, self.clock, self.data, self.reset)[0][len(trial.history):]
            starts = [at - self._half(slew)[0] for _, at, slew in placed.block]
            for number, ((pin, _, _), (_, stored)) in enumerate(zip(placed.block, seen)):
                start = starts[number] * 1e-9
                rising = not levels[pin]
                levels[pin] ^= 1
                level = float(np.interp(start, time, q))
                if abs(level - stored * vdd) > grid.settled_share * vdd:
                    raise Error(f"{self.cell}: {self.output} sits at {level:.3f} V before edge {number + 1} of the pins run, not at {stored * vdd:g} V")
                charge = window_charge(time, wave[f"v({pin.lower()})"], wave[f"i(vin_{pin.lower()})"], vdd, rising, start, grid.window)
                if charge is None:
                    raise Error(f"{self.cell}: {pin} never moves {grid.window:.0%} of its swing in the pins run, so no pin capacitance is measured")
                charges[pin]["rise" if rising else "fall"].append(abs(charge) / (grid.window * vdd))
                if pin == self.clock and number + 1 < len(seen) and seen[number + 1][1] == stored:
                    when = self.state(trial, number)
                    if when not in powers:
                        raise Error(f"{self.cell}: the leakage run has no state {when}, where a CLK edge of the pins run starts")
                    energy.setdefault(("rise" if rising else "fall", stored), []).append(self.supply_energy(wave, start, starts[number + 1] * 1e-9, powers[when]))
        capacitance = {}
        for pin in (self.data, self.clock, self.reset):
            rise, fall = charges[pin]["rise"], charges[pin]["fall"]
            if not rise or not fall:
                raise Error(f"{self.cell}: the pins run moves {pin} only one way")
            capacitance[pin] = pin_capacitance(float(np.mean(rise)), float(np.mean(fall)))
        return (capacitance, *clock_energies(energy, f"{self.cell}: the pins run", self.output))

    def read_leakage(self, log):
        values, levels = {}, {}
        for line in log.splitlines():
            words = line.split()
            try:
                if len(words) == 4 and words[0] == "leakage" and words[2] == "=":
                    values[int(words[1])] = float(words[3])
                elif len(words) == 5 and words[0] == "level" and words[3] == "=":
                    levels[int(words[1])] = float(words[4])
            except ValueError:
                raise Error(f"{self.cell} leakage: cannot read {line.strip()!r}") from None
        vdd, result = self.corner.vdd, []
        for index, (inputs, q) in enumerate(self.leakage_states()):
            state = {**inputs, self.output: q}
            when = logic.when(state)
            if index not in values or index not in levels:
                raise Error(f"{self.cell} leakage: no figure for state {when}")
            if abs(levels[index] - q * vdd) > 0.1 * vdd:
                raise Error(f"{self.cell}: {self.output} sits at {levels[index]:.3f} V in state {when}, not at {q * vdd:g} V")
            if values[index] < 0:
                raise Error(f"{self.cell} leakage: state {when} gives negative power {values[index]:g} W")
            result.append({"when": when, "power": values[index]})
        return result

    def check_results(self):
        s = self.settings
        path = self.folder / "leakage" / "deck.log"
        if not path.is_file():
            raise Error(f"{self.cell}: no leakage run in {path.parent}")
        leakage = self.read_leakage(path.read_text())
        powers = {entry["when"]: entry["power"] for entry in leakage}
        arcs = {arc: self.read_arc(arc, powers) for arc in self.ARCS}
        timing = {
            (self.clock, self.output): {
                "type": "rising_edge",
                "sense": "non_unate",
                **{f"{key}_{edge}": arcs[f"clock_{edge}"][key] for edge in ("rise", "fall") for key in ("delay", "slew", "energy")},
            },
            (self.reset, self.output): {
                "type": "clear",
                "sense": "positive_unate",
                **{f"{key}_fall": arcs["clear"][key] for key in ("delay", "slew", "energy")},
            },
        }
        constraints, phases = self.publish_constraints({(kind, label): self.value(kind, label) for kind, label in self.searches() if kind in CONSTRAINTS})
        pulse, detail = self.publish_pulses({kind: self.value(kind, "pulse") for kind in PULSES})
        capacitance, clock_energy, stored_energy = self.read_pins(powers)
        self.results = {
            "timing": timing,
            "constraints": constraints,
            "constraint_phases": phases,
            "constraint_slews": tuple(s.constraint_slews),
            "pulse": pulse,
            "pulse_detail": detail,
            "capacitance": capacitance,
            "clock_energy": clock_energy,
            "clock_energy_stored": stored_energy,
            "leakage": leakage,
        }
        return self.results

    def publish_constraints(self, values):
        """(constraints, constraint_phases) of the results from {(kind, label): s} of every constraint search.

        Every table entry is the search at the tables' low phase, except that
        at the middle point a setup or hold takes the largest over the low
        phases, and constraint_phases keeps each phase's value there.
        """
        s = self.settings
        size, middle = len(s.constraint_slews), len(s.constraint_slews) // 2

        def get(kind, label):
            if (kind, label) not in values:
                raise Error(f"{self.cell}: no {kind} search {self.point_text(label)}")
            return values[kind, label]

        found, cases = {}, {}
        for kind in CONSTRAINTS:
            found[kind] = np.array([[get(kind, f"{i}_{j}") for j in range(size)] for i in range(size)], dtype=float)
            if kind in PHASED:
                cases[kind] = {s.low_phases[0]: found[kind][middle, middle]}
                cases[kind].update({phase: get(kind, self.phase_label(phase)) for phase in s.low_phases[1:]})
                found[kind][middle, middle] = max(cases[kind].values())
        constraints = {
            (self.data, "setup"): {"rise": found["setup_rise"], "fall": found["setup_fall"]},
            (self.data, "hold"): {"rise": found["hold_rise"], "fall": found["hold_fall"]},
            (self.reset, "recovery"): {"rise": found["recovery"]},
            (self.reset, "removal"): {"rise": found["removal"]},
        }
        phases = {
            (self.data, "setup"): {"rise": cases["setup_rise"], "fall": cases["setup_fall"]},
            (self.data, "hold"): {"rise": cases["hold_rise"], "fall": cases["hold_fall"]},
        }
        return constraints, phases

    def publish_pulses(self, widths):
        """(pulse, pulse_detail) of the results from the width of each pulse kind in s: the RESET_B width is the larger
        of its runs with CLK low and with CLK high, and the detail keeps both."""
        detail = {"clk_low": widths["reset_clock_low"], "clk_high": widths["reset_clock_high"]}
        pulse = {(self.clock, "high"): widths["clock_high"], (self.clock, "low"): widths["clock_low"], (self.reset, "low"): widest(detail)[0]}
        return pulse, {(self.reset, "low"): detail}

    def figures(self):
        """The results in SI units, as plain data for JSON."""
        if self.results is None:
            raise Error(f"{self.cell}: no results yet")

        def plain(value):
            if isinstance(value, dict):
                return {"/".join(key) if isinstance(key, tuple) else key: plain(entry) for key, entry in value.items()}
            if isinstance(value, (np.ndarray, tuple)):
                return np.asarray(value).tolist()
            return value

        results = self.results
        timing = {f"{pin}->{output}": plain(entry) for (pin, output), entry in results["timing"].items()}
        return {
            "cell": self.cell,
            "corner": self.corner.name,
            "netlist": str(self.netlist),
            "slews_s": [slew * 1e-9 for slew in self.grid.slews],
            "loads_f": [load * 1e-12 for load in self.grid.loads],
            "constraint_slews_s": [slew * 1e-9 for slew in results["constraint_slews"]],
            "timing": timing,
            "constraints_s": plain(results["constraints"]),
            "constraints_low_phase_s": {
                "/".join(key): {edge: {str(float(phase)): value for phase, value in cases.items()} for edge, cases in edges.items()}
                for key, edges in results["constraint_phases"].items()
            },
            "pulse_s": plain(results["pulse"]),
            "pulse_detail_s": plain(results["pulse_detail"]),
            "capacitance_f": plain(results["capacitance"]),
            "clock_energy_j": plain(results["clock_energy"]),
            "clock_energy_stored_j": {str(stored): energy for stored, energy in results["clock_energy_stored"].items()},
            "leakage_w": results["leakage"],
        }

    def create_model(self):
        """The Liberty cell group at this corner and the Verilog module of the cell."""
        from guvora.views import liberty, verilog

        if self.results is None:
            raise Error(f"{self.cell}: no results yet")
        group = liberty.flop(self.cell, self.area, self.pins, self.sequential, self.results, self.grid)
        module = verilog.flop(self.cell, self.pins, self.sequential, self.results, self.grid)
        return group, module
