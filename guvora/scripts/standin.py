"""CPU time of one ngspice run of a netlist of TMRDFFR_X1's size, built from the extracted cells, against a 1 ps run."""

import argparse
import math
import os
import re
import shlex
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from guvora import ROOT, Error, cells, corners, rad, tools
from guvora.benches import subckt_ports
from guvora.files import replacing

FLOP, VOTER, LOAD = "DFFR_X1", "MAJ3_X1", "INV_X1"
CELLS = (FLOP, VOTER, LOAD)
CORNERS = ("typ_3p3V_25C", "slow_3p0V_125C")
COPIES = "abc"
WORKERS = 3
REPEATS = 3

# stimulus in ns: the clear released early, then CLK rising at FIRST_EDGE_NS and every period, and D
# toggling every two periods at DATA_LEAD_NS before the edge that takes it
RELEASE_NS = 0.5
EDGE_NS = 0.05
FIRST_EDGE_NS = 1.5
PERIOD_NS = rad.PERIOD_NS
DATA_LEAD_NS = 1.5
STOP_NS = 40.0

# the strike run starts settled at SETTLED of the period after a rising edge and ends where the bench judges
SETTLED = 0.15
STORED = 1
STRUCK = "slave"

# a continuous figure holds when it stays within 1% or 2 ps of the 1 ps run
TOLERANCE_SHARE = 0.01
TOLERANCE_S = 2e-12

FIGURE = re.compile(r"^figure\s+(\S+)\s+(\S*)\s*$", re.M)


@dataclass(frozen=True)
class Size:
    name: str
    copies: int
    voters: int

    @property
    def letters(self):
        return COPIES[: self.copies]

    def instances(self):
        """{cell: count} of the stand-in."""
        return {FLOP: self.copies, VOTER: self.voters, LOAD: self.voters}


# the single flop scales the characterisation of DFFR_X1 to the stand-ins
SIZES = (Size("triple", 3, 3), Size("double", 2, 1), Size("single", 1, 0))


@dataclass(frozen=True)
class Setting:
    method: str
    reltol: float
    step_ps: float

    @property
    def tolerance(self):
        """reltol as 1e-4."""
        mantissa, exponent = f"{self.reltol:.0e}".split("e")
        return f"{mantissa}e{int(exponent)}"

    @property
    def label(self):
        return f"{self.method} {self.tolerance} {self.step_ps:g} ps"

    @property
    def folder(self):
        return f"{self.method}_{self.tolerance}_{self.step_ps:g}ps"

    def option(self):
        return f".option method={self.method} reltol={self.tolerance} noinit klu"

    def tran(self, stop_ns):
        return f"tran {self.step_ps:g}p {stop_ns:.6g}n 0 {self.step_ps:g}p"


REFERENCE = Setting("gear", 1e-4, 1)
TRANSIENTS = (
    REFERENCE,
    Setting("gear", 1e-4, 10),
    Setting("gear", 1e-4, 20),
    Setting("gear", 1e-4, 50),
    Setting("gear", 1e-3, 20),
    Setting("gear", 1e-3, 50),
    Setting("trap", 1e-4, 20),
    Setting("trap", 1e-4, 50),
)
STRIKES = TRANSIENTS[:6]


# netlists
def netlists_in(build):
    """{cell: extracted netlist} of the stand-in's cells in a build folder."""
    found = {}
    for cell in CELLS:
        path = Path(build) / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise Error(f"no {path}; run make lib first")
        found[cell] = path
    return found


def mos_count(netlist, cell):
    """MOS devices of a cell's .subckt in an extracted netlist."""
    return len(rad.devices(netlist, cell))


def devices(netlists, size):
    return sum(mos_count(netlists[cell], cell) * count for cell, count in size.instances().items())


# decks
def instance(name, netlist, cell, nets):
    ports = subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise Error(f"{netlist}: .subckt {cell} has ports {', '.join(missing)} that the stand-in does not drive")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def circuit(netlists, size, corner, title):
    rails = {"VDD": "vdd", "VSS": "vss"}
    lines = [f"* TMRDFFR_X1 stand-in {size.name}, {title}, {corner.name}", corner.header().rstrip()]
    lines += [f".include {Path(netlists[cell]).resolve()}" for cell in CELLS]
    for letter in size.letters:
        nets = {"D": "d", "CLK": "clk", "RESET_B": "reset_b", "Q": f"q{letter}", **rails}
        lines.append(instance(f"x{letter}", netlists[FLOP], FLOP, nets))

    # voter i takes the copies from copy i on, each output loaded by an inverter
    for index in range(size.voters):
        letter = COPIES[index]
        inputs = [f"q{size.letters[(index + offset) % size.copies]}" for offset in range(3)]
        lines.append(instance(f"xvote{letter}", netlists[VOTER], VOTER, {"A": inputs[0], "B": inputs[1], "C": inputs[2], "X": f"v{letter}", **rails}))
        lines.append(instance(f"xload{letter}", netlists[LOAD], LOAD, {"A": f"v{letter}", "Y": f"y{letter}", **rails}))
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    return lines


def data_at(time):
    """D at a time in ns: 0 at first, toggling every two periods at DATA_LEAD_NS before a rising edge."""
    first = FIRST_EDGE_NS + PERIOD_NS - DATA_LEAD_NS
    if time <= first:
        return 0
    return (math.floor((time - first) / (2 * PERIOD_NS)) + 1) % 2


def captures():
    """(rising CLK edge, whether Q rises, Q's edge of that direction) of every edge that changes Q, counted from 1."""
    found, q, seen, edge = [], 0, {True: 0, False: 0}, 1
    while FIRST_EDGE_NS + (edge - 1) * PERIOD_NS < STOP_NS - PERIOD_NS / 2:
        value = data_at(FIRST_EDGE_NS + (edge - 1) * PERIOD_NS)
        if value != q:
            q = value
            seen[bool(q)] += 1
            found.append((edge, bool(q), seen[bool(q)]))
        edge += 1
    return found


def transient_deck(netlists, size, corner, setting):
    """40 ns of a running clock, with every CLK to Q delay of every copy measured at 50%."""
    vdd, half = corner.vdd, corner.vdd / 2
    lines = circuit(netlists, size, corner, f"{STOP_NS:g} ns transient, {setting.label}")
    data_start = FIRST_EDGE_NS + PERIOD_NS - DATA_LEAD_NS - EDGE_NS / 2
    lines += [
        f"vreset_b reset_b 0 pwl(0 0 {RELEASE_NS:g}n 0 {RELEASE_NS + EDGE_NS:g}n {vdd:g})",
        f"vclk clk 0 pulse(0 {vdd:g} {FIRST_EDGE_NS - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n {PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
        f"vd d 0 pulse(0 {vdd:g} {data_start:g}n {EDGE_NS:g}n {EDGE_NS:g}n {2 * PERIOD_NS - EDGE_NS:g}n {4 * PERIOD_NS:g}n)",
        setting.option(),
        ".control",
        setting.tran(STOP_NS),
    ]
    for letter in size.letters:
        for number, (edge, rises, count) in enumerate(captures()):
            name = f"{letter}{number}"
            lines.append(f"meas tran d{name} trig v(clk) val={half:g} rise={edge} targ v(q{letter}) val={half:g} {'rise' if rises else 'fall'}={count}")
            lines.append(f'echo "figure {name} $&d{name}"')
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def strike_times():
    """Run times in ns of the CLK fall, the strike and the end of a strike run."""
    return {key: (share - SETTLED) * PERIOD_NS for key, share in (("fall", 0.5), ("strike", rad.SLAVE_HOLDS), ("stop", rad.JUDGED))}


def strike_params(corner):
    params = corner.params
    for key in ("strike_fc", "strike_rise_ps", "strike_fall_ps"):
        if key not in params:
            raise Error(f"corner {corner.name} has no parameter {key}")
    return params["strike_fc"] * 1e-15, params["strike_rise_ps"] * 1e-12, params["strike_fall_ps"] * 1e-12


def settled_circuit(netlists, size, corner, title):
    """The stand-in holding D = STORED with CLK high, settled by the transient's operating point with every latch held."""
    vdd, times = corner.vdd, strike_times()
    lines = circuit(netlists, size, corner, title)
    lines += [
        f"vreset_b reset_b 0 {vdd:g}",
        f"vd d 0 {vdd * STORED:g}",
        f"vclk clk 0 pwl(0 {vdd:g} {times['fall'] - EDGE_NS / 2:.6g}n {vdd:g} {times['fall'] + EDGE_NS / 2:.6g}n 0)",
    ]
    # nodesets lose the state once ngspice falls back to gmin stepping, as it does with the voters in, so .ic holds
    # the latches while the operating point is solved and releases them when the transient starts
    for letter in size.letters:
        for true, complement in cells.GENERATORS[FLOP].storage.values():
            lines.append(f".ic v(x{letter}.{true})={vdd * STORED:g} v(x{letter}.{complement})={vdd * (1 - STORED):g}")
    return lines


def strike_deck(netlists, size, corner, setting):
    """One strike of strike_fc on copy A's slave, from the settled state to the judging time, as rad.FlopStrike shapes it."""
    vdd, half, times = corner.vdd, corner.vdd / 2, strike_times()
    charge, rise, fall = strike_params(corner)
    lines = settled_circuit(netlists, size, corner, f"{charge * 1e15:g} fC strike on {STRUCK}, {setting.label}")
    node, q = f"x{size.letters[0]}.{STRUCK}", f"q{size.letters[0]}"
    points = rad.strike_points(charge, rise, fall, times["strike"] * 1e-9)

    # a high node takes an n-diffusion strike towards VSS
    lines.append(f"istrike {node} 0 pwl(0 0 " + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")")
    at = f"{times['strike']:.6g}n"
    lines += [
        setting.option(),
        ".control",
        setting.tran(times["stop"]),
        f"meas tran level find v({node}) at={at}",
        f"meas tran node trig at={at} targ v({node}) val={half:g} fall=1",
        f"meas tran q trig at={at} targ v({q}) val={half:g} fall=1",
    ]
    lines += [f'echo "figure {name} $&{name}"' for name in ("level", "node", "q")]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def load_deck(netlists, size, corner):
    """The strike run's circuit read, with no analysis: the share of a run that a bench of many strikes in one process pays once."""
    lines = settled_circuit(netlists, size, corner, "circuit read only")
    return "\n".join(lines + [REFERENCE.option(), ".control", "quit", ".endc", ".end"]) + "\n"


# runs
def read_figures(log, names):
    """{name: value} of the figure lines of a log; every name exactly once, as a finite number."""
    return tools.printed(log, FIGURE, names, "the run", "figure")


def delay_names(size):
    return [f"{letter}{number}" for letter in size.letters for number in range(len(captures()))]


def read_delays(log, size):
    """Every CLK to Q delay of a transient run in s, copy by copy and edge by edge."""
    figures = read_figures(log, delay_names(size))
    for name, value in figures.items():
        if not 0 < value < PERIOD_NS / 2 * 1e-9:
            raise Error(f"CLK to Q delay {name} is {value * 1e12:.1f} ps, outside half a period")
    return [figures[name] for name in delay_names(size)]


def read_strike(log, vdd):
    """(struck node's fall to VDD/2, Q's fall to VDD/2) after the strike's start in s; the node must sit high at the strike."""
    figures = read_figures(log, ("level", "node", "q"))
    if figures["level"] < 0.9 * vdd:
        raise Error(f"the struck node sits at {figures['level']:.3f} V at the strike, not high")
    window = (strike_times()["stop"] - strike_times()["strike"]) * 1e-9
    for name in ("node", "q"):
        if not 0 < figures[name] < window:
            raise Error(f"the {name} fall comes {figures[name] * 1e12:.1f} ps after the strike, outside the run")
    return [figures["node"], figures["q"]]


def change(reference, values):
    """(mean, largest) of the differences to the reference in s and (mean, largest) of them as shares of the reference, item by item."""
    if not reference or len(reference) != len(values):
        raise Error(f"{len(values)} figures to compare with {len(reference)} of the 1 ps run")
    differences = [abs(value - base) for base, value in zip(reference, values)]
    shares = [difference / abs(base) for base, difference in zip(reference, differences)]
    return statistics.fmean(differences), max(differences), statistics.fmean(shares), max(shares)


def holds(reference, values):
    """Every figure within TOLERANCE_SHARE or TOLERANCE_S of the reference."""
    change(reference, values)
    return all(abs(value - base) <= max(TOLERANCE_SHARE * abs(base), TOLERANCE_S) for base, value in zip(reference, values))


@dataclass
class Job:
    size: Size
    corner: object
    kind: str
    setting: Setting
    repeat: int
    folder: Path
    deck: str
    cpu: float = None
    figures: list = None

    @property
    def key(self):
        return self.size.name, self.corner.name, self.kind, self.setting

    def __call__(self):
        try:
            log, self.cpu = tools.ngspice_timed(self.deck, self.folder)
            if self.kind == "transient":
                self.figures = read_delays(log, self.size)
            elif self.kind == "strike":
                self.figures = read_strike(log, self.corner.vdd)
            else:
                self.figures = []
        except Error as error:
            raise Error(f"{self.size.name} {self.kind} {self.setting.label} at {self.corner.name}: {error}") from None
        return self


KINDS = {"load": "read only", "transient": f"{STOP_NS:g} ns", "strike": f"strike {(rad.JUDGED - SETTLED) * PERIOD_NS:g} ns"}


def jobs(netlists, chosen, folder, repeats):
    decks = []
    for size in SIZES:
        for corner in chosen:
            where = Path(folder) / size.name / corner.name
            decks.append((size, corner, "load", REFERENCE, where / "load", load_deck(netlists, size, corner)))
            decks += [(size, corner, "transient", setting, where / "transient" / setting.folder, transient_deck(netlists, size, corner, setting)) for setting in TRANSIENTS]
            decks += [(size, corner, "strike", setting, where / "strike" / setting.folder, strike_deck(netlists, size, corner, setting)) for setting in STRIKES]
    found = [Job(size, corner, kind, setting, repeat, place / str(repeat), deck) for repeat in range(1, repeats + 1) for size, corner, kind, setting, place, deck in decks]

    # each pass over the decks in turn, so that the repeats of a deck do not run side by side, and the 1 ps runs first
    return sorted(found, key=lambda job: (job.repeat, job.setting.step_ps, job.kind != "transient"))


def gather(done):
    """{key: (CPU times in s, figures)} of the runs; the repeats of a deck must give the same figures."""
    found = {}
    for job in done:
        times, figures = found.setdefault(job.key, ([], job.figures))
        if job.figures != figures:
            size, corner, kind, setting = job.key
            raise Error(f"{size} {kind} {setting.label} at {corner}: repeat {job.repeat} gives other figures than the first")
        times.append(job.cpu)
    return found


def table(found, counts):
    """The report's lines: one row a deck, its median CPU time over the repeats, and its figures against the 1 ps run of
    its netlist, corner and kind."""
    order = [(size.name, corner) for size in SIZES for corner in CORNERS]
    keys = sorted(found, key=lambda key: (order.index(key[:2]), list(KINDS).index(key[2]), TRANSIENTS.index(key[3])))
    header = f"{'netlist':<7} {'devices':>7} {'corner':<15} {'run':<13} {'setting':<16} {'CPU s':>7} {'range':>15}  figure against 1 ps"
    lines = [header]
    for key in keys:
        name, corner, kind, setting = key
        times, figures = found[key]
        reference = found[(name, corner, kind, REFERENCE)][1]
        if kind == "load":
            figure = "no figure"
        elif setting == REFERENCE:
            what = "CLK to Q delays" if kind == "transient" else "node and Q fall times"
            figure = f"reference: {len(reference)} {what}, mean {statistics.fmean(reference) * 1e12:.1f} ps"
        else:
            mean, largest, mean_share, largest_share = change(reference, figures)
            verdict = "holds" if holds(reference, figures) else "misses"
            figure = f"mean {mean * 1e12:.2f} ps {mean_share:.3%}, largest {largest * 1e12:.2f} ps {largest_share:.3%}, {verdict} 1% or 2 ps"
        label = "no analysis" if kind == "load" else setting.label
        spread = f"{min(times):.2f} to {max(times):.2f}"
        lines.append(f"{name:<7} {counts[name]:>7} {corner:<15} {KINDS[kind]:<13} {label:<16} {statistics.median(times):7.2f} {spread:>15}  {figure}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="standin")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder that holds extracted/ (default build)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    parser.add_argument("--repeats", type=int, default=REPEATS, help=f"runs of each deck (default {REPEATS})")
    args = parser.parse_args(argv)
    for option in ("workers", "repeats"):
        if getattr(args, option) < 1:
            raise Error(f"--{option} {getattr(args, option)} is not a count")
    netlists = netlists_in(args.build)
    counts = {size.name: devices(netlists, size) for size in SIZES}
    chosen = corners.select(CORNERS)
    folder = args.build / "study" / "standin"
    workers = min(args.workers, tools.cores())
    done = tools.pool(jobs(netlists, chosen, folder / "runs", args.repeats), workers)

    lines = table(gather(done), counts)
    total = sum(job.cpu for job in done)
    command = "env PYTHONPATH=. .venv/bin/python3 -m guvora.scripts.standin" + "".join(f" {shlex.quote(word)}" for word in (argv if argv is not None else sys.argv[1:]))
    cores = ",".join(str(core) for core in sorted(os.sched_getaffinity(0)))
    footer = [
        "",
        f"{len(done)} ngspice runs, {args.repeats} of each deck, {total:.1f} CPU s in all, {workers} at once on cores {cores}, one thread each",
        "CPU s is the median over the repeats of the user plus system time of the ngspice process, the reading of the models and the operating point included",
        "every run has .option noinit klu beside its method and reltol, and tran with the maximum step as its print step",
        f"{KINDS['transient']}: RESET_B released at {RELEASE_NS:g} ns, CLK rising from {FIRST_EDGE_NS:g} ns every {PERIOD_NS:g} ns, D toggling every two periods, edges of {EDGE_NS * 1e3:g} ps",
        f"{KINDS['strike']}: copy a's {STRUCK} struck towards VSS with stored {STORED} at {rad.SLAVE_HOLDS:g} T, from the state settled at {SETTLED:g} T to {rad.JUDGED:g} T",
        f"{KINDS['load']}: the strike run's circuit read with no analysis",
    ]
    text = "\n".join([f"TMRDFFR_X1 stand-in, written by {command}", "", *lines, *footer]) + "\n"
    print(text, end="")
    with replacing(folder / "report.txt") as (path,):
        path.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        print(f"standin: {error}", file=sys.stderr)
        sys.exit(2)
