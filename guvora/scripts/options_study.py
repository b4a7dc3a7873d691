"""The ngspice options of each kind of deck against a tight run, at one point of each on the cells extracted in build/."""

import argparse
import dataclasses
import itertools
import math
import re
import statistics
import sys
from dataclasses import dataclass, field

import numpy as np

from guvora import ROOT, Error, corners, rad, template, tools
from guvora.benches import grid as grids
from guvora.benches import path as path_test
from guvora.benches import waveform
from guvora.benches.combinational import EDGES, CombinationalTest, measure
from guvora.benches.sequential import CONSTRAINTS, PULSES, FlipFlopTest, passes
from guvora.cli import generators_of_library

FOLDER = ROOT / "build" / "study" / "options"
CELLS = ("INV_X1", "MAJ3_X1", "DFFR_X1")
CORNER = "typ_3p3V_25C"

# the Liberty's middle point, in ns and pF
SLEW = 0.2
LOAD = 0.013
# the arc kinds run at the corners of these slews and loads: the middle point, and the lightest load with the sharpest
# input, where the output edge is the shortest of the table and a step too long for it shows first
ARC_SLEWS = (0.03, SLEW)
ARC_LOADS = (0.002, LOAD)
# every constraint and pulse kind, since a setting can hold one kind and miss another (the hold of D rising
# missed under gear with reltol 1e-3 where both setups held)
CONSTRAINT_KINDS = CONSTRAINTS
CONSTRAINT_POINT = "1_1"
PULSE_KINDS = PULSES

# the settings: the tight run, and every candidate beside today's
TIGHT_STEP = 0.001
METHODS = ("gear", "trap")
RELTOLS = ("1e-4", "1e-3")
STEPS = (0.02, 0.05)
# the arc kinds' candidates also hold the steps that resolve an output edge of 50 ps
ARC_STEPS = (0.005, 0.01) + STEPS

# the rules: a continuous figure within SHARE of the tight run, or TIME for a time, and a searched figure
# decided as the tight run decides it at each of FACTORS times the tight run's value
SHARE = 0.01
TIME = 2e-12
FACTORS = (0.97, 1.03)

# the strike of the continuous figures, as a share of the tight run's critical charge, and the band of its recovery
STRUCK = 0.5
BAND = 0.1

WORKERS = 3

# the CPU time of a candidate varies by a few tens of percent from run to run on a loaded machine, so its cost is
# the median of REPEATS runs; the tight run's cost is from one
REPEATS = 5


@dataclass(frozen=True)
class Setting:
    """An ngspice .option line and a maximum time step in ns."""

    options: str
    max_step: float

    @property
    def label(self):
        return f"{option(self.options, 'method')} {option(self.options, 'reltol')} {self.max_step * 1e3:g} ps"

    @property
    def slug(self):
        return self.label.replace(" ", "_")


@dataclass
class Result:
    """What one setting of a kind gave: the CPU time of its runs in s, its continuous figures as {name: (value, unit)},
    its decisions as {name: (at 0.97, at 1.03)}, and the searched values that its own searches found."""

    setting: Setting
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    decisions: dict = field(default_factory=dict)
    found: dict = field(default_factory=dict)


def merged(setting, parts):
    """One result from the results of a setting's runs: their CPU times added, their figures and decisions joined, and
    the decisions that come as {factor: yes or no} put in the order of FACTORS."""
    whole = Result(setting)
    for part in parts:
        whole.seconds += part.seconds
        for mine, theirs in ((whole.figures, part.figures), (whole.found, part.found)):
            twice = set(mine) & set(theirs)
            if twice:
                raise Error(f"{setting.label}: two runs gave {', '.join(sorted(twice))}")
            mine.update(theirs)
        for name, pair in part.decisions.items():
            whole.decisions.setdefault(name, {}).update(pair)
    for name, pair in whole.decisions.items():
        if sorted(pair) != sorted(FACTORS):
            raise Error(f"{setting.label}: {name} is decided at {', '.join(f'{factor:g}' for factor in sorted(pair))}, not at each of {', '.join(f'{factor:g}' for factor in FACTORS)}")
        whole.decisions[name] = tuple(pair[factor] for factor in FACTORS)
    return whole


# settings
def option(options, key):
    """The value of key=value in an .option line."""
    values = re.findall(rf"(?:^|\s){key}=(\S+)", options)
    if len(values) != 1:
        raise Error(f"the options {options!r} do not set {key} once")
    return values[0]


def retuned(options, method, reltol):
    """The options with method and reltol replaced and every other option kept."""
    for key in ("method", "reltol"):
        option(options, key)
    options = re.sub(r"(^|\s)method=\S+", rf"\g<1>method={method}", options)
    return re.sub(r"(^|\s)reltol=\S+", rf"\g<1>reltol={reltol}", options)


def candidates(today, steps=STEPS):
    """The tight setting, and today's setting followed by the others at today's step and at steps, each once."""
    tight = Setting(retuned(today.options, "gear", "1e-4"), TIGHT_STEP)
    found = [today]
    for method, reltol, step in itertools.product(METHODS, RELTOLS, (today.max_step, *steps)):
        setting = Setting(retuned(today.options, method, reltol), step)
        if setting not in found:
            found.append(setting)
    return tight, found


# rules
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Error(f"{what} is {value!r}, not a finite number")
    return float(value)


def change(name, tight, value):
    """(change against the tight run as a share, difference, holds) of one continuous figure, each given as (value, unit)."""
    try:
        (reference, unit), (measured, other) = tight, value
    except (TypeError, ValueError):
        raise Error(f"figure {name} is {value!r} against {tight!r}, not a value and a unit") from None
    if unit != other or unit not in ("s", "J", "C", "V"):
        raise Error(f"figure {name} has the units {unit!r} and {other!r}")
    reference, measured = number(reference, f"the tight run's {name}"), number(measured, f"figure {name}")
    difference = measured - reference
    share = difference / abs(reference) if reference else (0.0 if not difference else math.inf)
    holds = abs(difference) <= SHARE * abs(reference) or (unit == "s" and abs(difference) <= TIME)
    return share, difference, holds


def decided(name, tight, decisions):
    """Whether a setting decides a searched figure at each factor as the tight run does."""
    for pair in (tight, decisions):
        if not isinstance(pair, tuple) or len(pair) != len(FACTORS) or not all(isinstance(entry, bool) for entry in pair):
            raise Error(f"the decisions of {name} are {pair!r}, not one yes or no at each of {len(FACTORS)} factors")
    return decisions == tight


def judged(tight, result):
    """(rows of (name, share, difference, unit, holds), rows of (name, decisions, holds), holds every figure) of a result."""
    for names, kind in ((tight.figures, "figure"), (tight.decisions, "decision")):
        for name in names:
            if name not in (result.figures if kind == "figure" else result.decisions):
                raise Error(f"{result.setting.label} has no {kind} {name}")
    extra = (set(result.figures) - set(tight.figures)) | (set(result.decisions) - set(tight.decisions))
    if extra:
        raise Error(f"the tight run has no figure {', '.join(sorted(extra))}")
    figures = []
    for name, value in tight.figures.items():
        share, difference, holds = change(name, value, result.figures[name])
        figures.append((name, share, difference, value[1], holds))
    decisions = [(name, result.decisions[name], decided(name, pair, result.decisions[name])) for name, pair in tight.decisions.items()]
    return figures, decisions, all(row[-1] for row in figures + decisions)


def pick(tight, results):
    """The result of least CPU time among those that hold every figure, the tight run among them."""
    holding = [tight] + [result for result in results if judged(tight, result)[2]]
    for result in holding:
        number(result.seconds, f"the CPU time of {result.setting.label}")
    return min(holding, key=lambda result: result.seconds)


def excursion(time, value, start, vdd):
    """(peak excursion in V, recovery in s) of a struck node: its largest distance from its level at start, and the
    time from start until it is back within BAND of VDD of that level for good."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not time[0] <= start < time[-1]:
        raise Error(f"the strike at {start:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    level = float(np.interp(start, time, value))
    after = time > start
    distance = np.abs(value[after] - level)
    times = time[after]
    outside = distance > BAND * vdd
    if not outside.any():
        raise Error(f"the struck node never leaves {BAND:g} VDD of its level, so it has no recovery")
    last = int(np.nonzero(outside)[0][-1])
    if last == len(times) - 1:
        raise Error(f"the struck node is still past {BAND:g} VDD of its level at the end of the run")
    t0, t1, d0, d1 = times[last], times[last + 1], distance[last], distance[last + 1]
    back = t0 + (d0 - BAND * vdd) * (t1 - t0) / (d0 - d1)
    return float(distance.max()), float(back - start)


# kinds
def with_deck(grid, kind, setting):
    return dataclasses.replace(grid, decks={**grid.decks, kind: grids.Deck(setting.options, setting.max_step)})


def arc_points():
    """The (slew index, load index, name) of each point of the arc kinds."""
    return [(i, j, f"{slew:g} ns {load * 1e3:g} fF") for i, slew in enumerate(ARC_SLEWS) for j, load in enumerate(ARC_LOADS)]


def arc_grid(grid):
    return dataclasses.replace(grid, slews=ARC_SLEWS, loads=ARC_LOADS, capacitance_point=None)


class CombinationalArc:
    name = "combinational_arc"
    steps = ARC_STEPS

    def __init__(self, grid, generators, netlists, corner):
        self.grid = arc_grid(grid)
        self.generator, self.netlist, self.corner = generators["MAJ3_X1"], netlists["MAJ3_X1"], corner
        self.today = Setting(grid.decks[self.name].options, grid.decks[self.name].max_step)
        self.arc = self.test(self.today, FOLDER).arcs[0]
        held = ", ".join(f"{slew / (grid.slew_high - grid.slew_low) / grid.steps_per_edge * 1e3:.3g} ps at {slew:g} ns" for slew in ARC_SLEWS)
        self.title = f"MAJ3_X1 arc {self.arc.name} at {' and '.join(f'{slew:g}' for slew in ARC_SLEWS)} ns and {' and '.join(f'{load * 1e3:g}' for load in ARC_LOADS)} fF, both output edges (step held to {held} by steps_per_edge)"

    def test(self, setting, folder):
        return CombinationalTest(self.generator, self.netlist, self.corner, with_deck(self.grid, self.name, setting), folder=folder)

    def runs(self, setting, folder):
        test = self.test(setting, folder)

        def run():
            deck, outputs = test.arc_deck(self.arc)
            _, seconds = tools.ngspice_timed(deck, test.folder / self.arc.name, outputs)
            result = Result(setting, seconds)
            names = [f"v({self.arc.pin.lower()})", f"v({self.arc.output.lower()})", "i(vin)", "i(vvdd)"]
            for edge, (i, j, where) in itertools.product(EDGES, arc_points()):
                wave = waveform.read(test.folder / self.arc.name / f"{edge}_{i}_{j}.txt", names)
                point = measure(wave, self.arc, edge, self.corner.vdd, ARC_LOADS[j] * 1e-12, test.grid)
                for key, unit in (("delay", "s"), ("slew", "s"), ("energy", "J"), ("charge", "C")):
                    result.figures[f"{edge} {key} at {where}"] = (point[key], unit)
            return result

        return [run]

    def decisions(self, tight, setting, folder):
        return []


class FlipFlopArc:
    name = "flip_flop_arc"
    arcs = ("clock_rise", "clock_fall")
    steps = ARC_STEPS

    def __init__(self, grid, generators, netlists, corner):
        self.grid = arc_grid(grid)
        self.generator, self.netlist, self.corner = generators["DFFR_X1"], netlists["DFFR_X1"], corner
        self.today = Setting(grid.decks[self.name].options, grid.decks[self.name].max_step)
        self.title = (
            f"DFFR_X1 CLK to Q rise and fall at {' and '.join(f'{slew:g}' for slew in ARC_SLEWS)} ns and"
            f" {' and '.join(f'{load * 1e3:g}' for load in ARC_LOADS)} fF, with the leakage run for the static power"
        )

    def runs(self, setting, folder):
        test = FlipFlopTest(self.generator, self.netlist, self.corner, with_deck(self.grid, self.name, setting), folder=folder)

        def run(arc):
            def one():
                log = tools.ngspice(test.leakage_deck(), test.folder / f"leakage_{arc}")
                powers = {entry["when"]: entry["power"] for entry in test.read_leakage(log)}
                deck, outputs = test.arc_deck(arc)
                result = Result(setting, tools.ngspice_timed(deck, test.folder / arc, outputs)[1])
                figures = test.read_arc(arc, powers)
                edge = test.ARCS[arc][1]
                for (i, j, where), (key, unit) in itertools.product(arc_points(), (("delay", "s"), ("slew", "s"), ("energy", "J"))):
                    result.figures[f"{edge} {key} at {where}"] = (float(figures[key][i, j]), unit)
                return result

            return one

        return [run(arc) for arc in self.arcs]

    def decisions(self, tight, setting, folder):
        return []


class Search:
    """A constraint or pulse search of DFFR_X1: the search itself for its cost, and single trials for the decisions."""

    steps = STEPS

    def __init__(self, grid, generators, netlists, corner):
        self.grid, self.corner = grid, corner
        self.generator, self.netlist = generators["DFFR_X1"], netlists["DFFR_X1"]
        self.today = Setting(grid.decks[self.name].options, grid.decks[self.name].max_step)

    def test(self, setting, folder):
        return FlipFlopTest(self.generator, self.netlist, self.corner, with_deck(self.grid, self.name, setting), folder=folder)

    def runs(self, setting, folder):
        test = self.test(setting, folder)

        def search(kind):
            def run():
                deck, outputs = test.search_deck(kind, self.label)
                seconds = tools.ngspice_timed(deck, test.folder / kind / self.label, outputs)[1]
                return Result(setting, seconds, found={kind: (test.value(kind, self.label), "s")})

            return run

        return [search(kind) for kind in self.kinds]

    def decisions(self, tight, setting, folder):
        test = self.test(setting, folder)
        slews, load = test.search_slews(self.label), test.settings.load

        def decide(kind, factor):
            def run():
                value = tight.found[kind][0] * 1e9 * factor
                trials = [("trial", test.trial(kind, value, slews), load)]
                if test.pushed(kind):
                    trials.insert(0, ("reference", test.trial(kind, test.far(kind), slews), load))
                where = test.folder / "decisions" / f"{kind}_{factor:g}"
                deck, outputs = test.deck(f"{kind} at {value:.6g} ns", trials, test.search_columns(), kind=kind)
                tools.ngspice(deck, where, outputs)
                limit = None
                if test.pushed(kind):
                    reference = test.outcome(where / "reference.txt", trials[0][1], test.place(trials[0][1], load))
                    if not reference.works or reference.delay is None:
                        raise Error(f"{kind} fails with the edge far away ({where})")
                    limit = (1 + test.settings.pushout) * reference.delay
                outcome = test.outcome(where / "trial.txt", trials[-1][1], test.place(trials[-1][1], load))
                return Result(setting, decisions={kind: {factor: bool(passes(outcome, limit))}})

            return run

        return [decide(kind, factor) for kind in self.kinds for factor in FACTORS]


class ConstraintSearch(Search):
    name = "constraint_search"
    kinds = CONSTRAINT_KINDS
    label = CONSTRAINT_POINT

    @property
    def title(self):
        slews = self.grid.sequential.constraint_slews[1]
        return f"DFFR_X1 {' and '.join(self.kinds)} at CLK and D slews of {slews:g} ns, pass at 0.97 and 1.03 times the tight value"


class PulseSearch(Search):
    name = "pulse_search"
    kinds = PULSE_KINDS
    label = "pulse"

    @property
    def title(self):
        return f"DFFR_X1 {' and '.join(self.kinds)} at slews of {self.grid.sequential.pulse_slew:g} ns, pass at 0.97 and 1.03 times the tight width"


class CriticalCharge:
    name = "critical_charge"
    steps = STEPS

    def __init__(self, grid, generators, netlists, corner):
        self.strike, self.direction = rad.latch_strikes(generators["DFFR_X1"], netlists["DFFR_X1"], corner)[0]
        self.today = Setting(rad.OPTIONS, rad.MAX_STEP_NS)
        self.title = (
            f"DFFR_X1 {self.strike.node} struck {self.direction} with {self.strike.stored} stored at {self.strike.phase:g} T,"
            f" upset at 0.97 and 1.03 times the tight critical charge, excursion and recovery at {STRUCK:g} of it"
        )

    def struck(self, setting):
        return dataclasses.replace(self.strike, options=setting.options, max_step=setting.max_step)

    def runs(self, setting, folder):
        strike = self.struck(setting)

        def run():
            log, seconds = tools.ngspice_timed(strike.deck(self.direction), folder / "bisection")
            top = rad.TOP_SHARE * strike.strike_params()[0]
            charge, _ = rad.read_bisection(log, strike.stored, strike.vdd, rad.BOTTOM_C, top, self.direction)
            return Result(setting, seconds, found={"critical charge": (charge, "C")})

        return [run]

    def fixed(self, strike, charge, where):
        node = f"v(xdut.{strike.node.lower()})"
        tools.ngspice(strike.fixed_deck(self.direction, charge), where, ("strike.txt",))
        return waveform.read(where / "strike.txt", [node, "v(q)"]), node

    def decisions(self, tight, setting, folder):
        strike = self.struck(setting)
        charge = tight.found["critical charge"][0]

        def decide(factor):
            def run():
                wave, _ = self.fixed(strike, factor * charge, folder / f"strike_{factor:g}")
                q = float(np.interp(strike.times["judge"], wave["time"], wave["v(q)"]))
                return Result(setting, decisions={"critical charge": {factor: bool(rad.upset(q, strike.stored, strike.vdd))}})

            return run

        def figures():
            wave, node = self.fixed(strike, STRUCK * charge, folder / f"strike_{STRUCK:g}")
            peak, recovery = excursion(wave["time"], wave[node], strike.times["strike"], strike.vdd)
            return Result(setting, figures={"peak excursion": (peak, "V"), "recovery": (recovery, "s")})

        return [decide(factor) for factor in FACTORS] + [figures]


class PathChain:
    name = "path_chain"
    steps = STEPS

    def __init__(self, grid, generators, netlists, corner):
        self.grid, self.netlists, self.corner = grid, {cell: netlists[cell] for cell in path_test.CELLS}, corner
        self.today = Setting(grid.decks[self.name].options, grid.decks[self.name].max_step)
        self.title = f"the path test's chain of {len(path_test.CHAIN)} stages, delay and slew of each, both input edges"

    def runs(self, setting, folder):
        grid = with_deck(self.grid, self.name, setting)

        def run():
            names = [f"v({net})" for net in path_test.nets()]
            _, seconds = tools.ngspice_timed(path_test.deck(self.netlists, self.corner, grid), folder, ("chain.txt",))
            found = path_test.read_spice(waveform.read(folder / "chain.txt", names), self.corner.vdd, grid)
            result = Result(setting, seconds)
            for edge, stages in found.items():
                for stage, figures in stages.items():
                    for key in ("delay", "slew"):
                        result.figures[f"{edge} {stage} {key}"] = (figures[key] * 1e-9, "s")
            return result

        return [run]

    def decisions(self, tight, setting, folder):
        return []


KINDS = (CombinationalArc, FlipFlopArc, ConstraintSearch, PulseSearch, CriticalCharge, PathChain)


# report
def shown(value, unit):
    scale, name = {"s": (1e12, "ps"), "J": (1e15, "fJ"), "C": (1e15, "fC"), "V": (1, "V")}[unit]
    return f"{value * scale:.4g} {name}"


def verdict(pair):
    return " ".join(f"{factor:g} {'yes' if decision else 'no'}" for factor, decision in zip(FACTORS, pair))


def report(kinds, results, picks, repeats):
    """The table of every kind: each setting's figures against the tight run, largest change first, and the pick."""
    lines = [
        f"ngspice options study at {CORNER} on the cells of build/extracted, against a tight run of method=gear reltol=1e-4",
        f"with a {TIGHT_STEP * 1e3:g} ps maximum step. A continuous figure holds within {SHARE:.0%} of the tight run, or {TIME * 1e12:g} ps for a time,",
        f"and a searched one by the tight run's decisions at {' and '.join(f'{factor:g}' for factor in FACTORS)} times its value. CPU s is the user and",
        f"system time of the kind's ngspice processes (wait4), the median of {repeats} runs for a candidate; the runs of the",
        "decisions, the strike at a fixed charge and the flip-flop's leakage are not counted.",
        "",
    ]
    for kind in kinds:
        tight, others = results[kind.name]
        lines += [f"{kind.name}: {kind.title}"]
        values = [f"{name} {shown(*value)}" for name, value in {**tight.found, **tight.figures}.items()]
        values += [f"{name} {'upsets' if kind.name == 'critical_charge' else 'passes'} at {verdict(pair)}" for name, pair in tight.decisions.items()]
        lines += [f"  tight run ({tight.setting.label}), {tight.seconds:.1f} CPU s: {', '.join(values)}"]
        lines += [f"  {'setting':20} {'holds':5} {'CPU s':>7}  changes against the tight run, largest first"]
        for result in others:
            figures, decisions, holds = judged(tight, result)
            figures.sort(key=lambda row: -abs(row[1]))
            past = [row for row in figures if not row[4]]
            listed = past + [row for row in figures if row[4]][: max(0, 3 - len(past))]
            notes = [f"{name} {share:+.2%}" + (f" ({difference * 1e12:+.1f} ps)" if unit == "s" else "") + ("" if ok else " past") for name, share, difference, unit, ok in listed]
            if len(figures) > len(listed):
                notes.append(f"{len(figures) - len(listed)} more within the rule")
            notes += [f"{name} at {verdict(pair)}" + ("" if ok else " differs") for name, pair, ok in decisions]
            mark = " today" if result.setting == kind.today else ""
            label = f"{result.setting.label}{mark}"
            lines.append(f"  {label:20} {'yes' if holds else 'no':5} {result.seconds:7.2f}  {'; '.join(notes)}")
        chosen, today = picks[kind.name], next(result for result in others if result.setting == kind.today)
        saving = round(today.seconds - chosen.seconds, 2) + 0.0
        share = f" ({saving / today.seconds:.0%})" if today.seconds > 0 else ""
        lines += [f"  pick: {chosen.setting.label} ({chosen.setting.options}), {chosen.seconds:.2f} CPU s against {today.seconds:.2f} s today, saving {saving:.2f} s{share}", ""]
    return lines


def run(jobs, workers):
    """Run {key: [job]} on one pool; the results of each key's jobs."""
    flat = [(key, job) for key, group in jobs.items() for job in group]
    parts = {key: [] for key in jobs}
    for (key, _), result in zip(flat, tools.pool([job for _, job in flat], workers)):
        parts[key].append(result)
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="options_study")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    parser.add_argument("--repeats", type=int, default=REPEATS, help=f"runs of each candidate whose median CPU time is its cost (default {REPEATS})")
    parser.add_argument("--kind", action="append", choices=[kind.name for kind in KINDS], help="study this kind of deck only (default every kind)")
    args = parser.parse_args(argv)
    if args.workers < 1 or args.repeats < 1:
        raise Error("--workers and --repeats must be at least 1")
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise Error(f"no {netlist.relative_to(ROOT)}; run make lib first")
    grid = grids.load()
    for slew, load in itertools.product(ARC_SLEWS, ARC_LOADS):
        if slew not in grid.slews or load not in grid.loads:
            raise Error(f"the grid has no point at {slew:g} ns and {load:g} pF")
    corner = corners.select([CORNER])[0]
    generators = {generator.name: generator for generator in generators_of_library(template.load(), ROOT / "build")}
    kinds = [kind(grid, generators, netlists, corner) for kind in KINDS if not args.kind or kind.name in args.kind]

    # the tight run and every candidate, each candidate's runs again for its cost
    plan = []
    for kind in kinds:
        tight, others = candidates(kind.today, kind.steps)
        plan += [(kind, setting, setting is tight) for setting in [tight] + others]

    def folder(kind, setting, tight, repeat=0):
        where = FOLDER / kind.name if not repeat else FOLDER / kind.name / f"repeat{repeat}"
        return where / ("tight" if tight else setting.slug)

    jobs = {}
    for repeat in range(args.repeats):
        jobs.update({(kind.name, setting, repeat): kind.runs(setting, folder(kind, setting, tight, repeat)) for kind, setting, tight in plan if not (tight and repeat)})
    found = run(jobs, args.workers)
    seconds = {}
    for (name, setting, repeat), parts in found.items():
        seconds.setdefault((name, setting), []).append(merged(setting, parts).seconds)

    # decisions and figures at the tight run's values
    tight = {kind.name: merged(setting, found[(kind.name, setting, 0)]) for kind, setting, first in plan if first}
    later = run({(kind.name, setting): kind.decisions(tight[kind.name], setting, folder(kind, setting, first)) for kind, setting, first in plan}, args.workers)
    results = {}
    for kind, setting, first in plan:
        result = merged(setting, found[(kind.name, setting, 0)] + later[(kind.name, setting)])
        result.seconds = statistics.median(seconds[(kind.name, setting)])
        if first:
            results[kind.name] = (result, [])
        else:
            results[kind.name][1].append(result)

    picks = {kind.name: pick(*results[kind.name]) for kind in kinds}
    lines = report(kinds, results, picks, args.repeats)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "report.txt").write_text("\n".join(lines))
    print("\n".join(lines), end="")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        print(f"options_study: {error}", file=sys.stderr)
        sys.exit(2)
