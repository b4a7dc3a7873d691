"""Strikes on the nodes of an extracted netlist, the judge of an upset, and the critical charge by bisection."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guvora import Error, tools

# the bracket of a critical charge, from BOTTOM_C to TOP_SHARE times the corner's strike_fc, bisected in log Q
BOTTOM_C = 1e-15
TOP_SHARE = 4
STEPS = 8

# the flop's clock period and the times in it, as the architecture sets them
PERIOD_NS = 5.0
MASTER_HOLDS = 0.25
SLAVE_HOLDS = 0.75
JUDGED = 0.95

# the first rising edge, which loads the stored value, comes after a clear released at RELEASE_NS
RELEASE_NS = 0.5
EDGE_NS = 1.5
CLOCK_EDGE_NS = 0.05

# ngspice setting of the strike decks, from the options study: the .option line and the maximum time step
OPTIONS = "method=gear reltol=1e-3"
MAX_STEP_NS = 0.05

# offsets of the points of the strike's current after its start, in units of the fall time constant
SAMPLES = np.concatenate(([0.0], np.geomspace(0.005, 12.0, 80)))

SUPPLIES = {"VDD", "VSS"}


@dataclass(frozen=True)
class Node:
    name: str
    n_diffusion: bool
    p_diffusion: bool


def strike_current(time, charge, rise, fall, start=0.0):
    """I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)) after start, in A."""
    if not 0 < rise < fall:
        raise Error(f"a strike needs 0 < rise < fall, not rise {rise:g} s and fall {fall:g} s")
    t = np.maximum(np.asarray(time, dtype=float) - start, 0.0)
    return charge / (fall - rise) * (np.exp(-t / fall) - np.exp(-t / rise))


def peak_time(rise, fall):
    """Time of the strike current's peak after its start, in s."""
    return rise * fall / (fall - rise) * math.log(fall / rise)


def strike_points(charge, rise, fall, start):
    """The strike as (time, current) points of a PWL source, in s and A."""
    times = start + SAMPLES * fall
    return list(zip(times, strike_current(times, charge, rise, fall, start)))


def devices(netlist, cell):
    """(nets, kind) of every MOS device of the cell's .subckt, kind 'n' or 'p' and nets as written from the drain on."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError:
        raise Error(f"no netlist {netlist}") from None
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside or not words[0].upper().startswith(("X", "M")):
            continue
        models = [word for word in words[1:] if "nmos" in word.lower() or "pmos" in word.lower()]
        if len(words) < 6 or len(models) != 1:
            raise Error(f"{netlist}: cannot read the device line {line.strip()!r}")
        found.append((words[1:5], "n" if "nmos" in models[0].lower() else "p"))
    if not inside:
        raise Error(f"{netlist} holds no .subckt {cell}")
    if not found:
        raise Error(f"{netlist}: .subckt {cell} has no device")
    return found


def nodes(netlist, cell):
    """Every net of the cell's .subckt that touches a drain or source, the supplies aside, with its diffusions."""
    found = {}
    for nets, kind in devices(netlist, cell):
        for net in (nets[0], nets[2]):
            if net not in SUPPLIES:
                n, p = found.get(net, (False, False))
                found[net] = (n or kind == "n", p or kind == "p")
    if not found:
        raise Error(f"{netlist}: .subckt {cell} has no drain or source off the supplies")
    return [Node(name, n, p) for name, (n, p) in sorted(found.items())]


def diffusion_inputs(netlist, cell, inputs):
    """The inputs of the cell's .subckt that are a drain or source of any MOS device, in the order given.

    Every input must be a port of the .subckt. Nets are compared without
    case, as SPICE reads them.
    """
    from guvora.benches import subckt_ports

    if not inputs:
        raise Error(f"{netlist}: no input of {cell} to check")
    found = devices(netlist, cell)
    ports = {port.lower() for port in subckt_ports(netlist, cell)}
    for pin in inputs:
        if pin.lower() not in ports:
            raise Error(f"{netlist}: .subckt {cell} has no port {pin}")
    diffusions = {net.lower() for nets, _ in found for net in (nets[0], nets[2])}
    return [pin for pin in inputs if pin.lower() in diffusions]


def polarity(node, level, vdd):
    """'down' for a high node with an n-diffusion, 'up' for a low node with a p-diffusion, else None."""
    if level > 0.9 * vdd:
        return "down" if node.n_diffusion else None
    if level < 0.1 * vdd:
        return "up" if node.p_diffusion else None
    raise Error(f"node {node.name} sits at {level:.3f} V, between the rails, so no strike polarity applies")


def upset(q, stored, vdd):
    """A flop is upset when Q at the judging time differs from the stored value."""
    return (q < vdd / 2) if stored else (q > vdd / 2)


def least(charges):
    """The least critical charge of {node: C} and its node."""
    if not charges:
        raise Error("no critical charge to choose from")
    name = min(charges, key=lambda key: (charges[key], key))
    return name, charges[name]


@dataclass(frozen=True)
class FlopStrike:
    """One node of a flip-flop, struck in one stored state and phase at one corner."""

    netlist: Path
    cell: str
    ports: tuple
    node: str
    stored: int
    phase: float
    corner: object
    header: str = None
    options: str = OPTIONS
    max_step: float = MAX_STEP_NS

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def times(self):
        edge = EDGE_NS * 1e-9
        period = PERIOD_NS * 1e-9
        return {"strike": edge + self.phase * period, "judge": edge + JUDGED * period, "stop": edge + JUDGED * period + 0.05e-9}

    def strike_params(self):
        params = self.corner.params
        for key in ("strike_fc", "strike_rise_ps", "strike_fall_ps"):
            if key not in params:
                raise Error(f"corner {self.corner.name} has no parameter {key}")
        return params["strike_fc"] * 1e-15, params["strike_rise_ps"] * 1e-12, params["strike_fall_ps"] * 1e-12

    def sources(self):
        vdd, edge, half = self.vdd, EDGE_NS, PERIOD_NS / 2
        ramp = CLOCK_EDGE_NS
        clock = f"0 0 {edge - ramp / 2:.6g}n 0 {edge + ramp / 2:.6g}n {vdd:g} {edge + half - ramp / 2:.6g}n {vdd:g} {edge + half + ramp / 2:.6g}n 0"
        reset = f"0 0 {RELEASE_NS:.6g}n 0 {RELEASE_NS + ramp:.6g}n {vdd:g}"
        return [
            f"vvdd vdd 0 {vdd:g}",
            "vvss vss 0 0",
            f"vd d 0 {vdd * self.stored:g}",
            f"vclk clk 0 pwl({clock})",
            f"vreset_b reset_b 0 pwl({reset})",
        ]

    def circuit(self, title, direction):
        """The deck's lines before its control block, with the strike source at zero."""
        pins = " ".join(port.lower() for port in self.ports)
        lines = [f"* {self.cell} {title}, stored {self.stored}, at {self.phase:g} T, {self.corner.name}"]
        lines.append((self.header or self.corner.header()).rstrip())
        lines += [f".include {Path(self.netlist).resolve()}", f"xdut {pins} {self.cell}", "cq q 0 2f"]
        lines += self.sources()
        node = f"xdut.{self.node}"
        ends = ("0", node) if direction == "up" else (node, "0")
        lines.append(f"istrike {ends[0]} {ends[1]} pwl(0 0 1 0)")
        lines.append(f".option {self.options}")
        return lines

    def shape(self):
        """The control lines that compose the strike of 1 C as the vectors times and shape."""
        _, rise, fall = self.strike_params()
        points = strike_points(1.0, rise, fall, self.times["strike"])
        return [
            "compose times values " + " ".join(f"({time:.12g}) (0)" for time, _ in points),
            "compose shape values " + " ".join(f"(0) ({value:.12g})" for _, value in points),
        ]

    def deck(self, direction):
        """The bisection of one node in one ngspice run: no strike, then the bottom and top of the bracket, then STEPS steps."""
        charge = self.strike_params()[0]
        bottom, top = BOTTOM_C, TOP_SHARE * charge
        times = self.times
        node = f"xdut.{self.node}"
        lines = self.circuit(f"strike on {self.node}", direction)
        step = f"{self.max_step:g}n"
        lines += [".control", f"let lo = {math.log(bottom):.12g}", f"let hi = {math.log(top):.12g}", "let k = 0", "let charge = 0"]
        lines += self.shape()
        judge = f"{times['judge']:.12g}"
        lines += [
            # reference run with no strike: the node's level at the strike and Q at the judging time
            "alter @istrike[pwl] = times",
            f"tran {step} {times['stop']:.12g} 0 {step}",
            f"meas tran level find v({node}) at={times['strike']:.12g}",
            f"meas tran qout find v(q) at={judge}",
            'echo "reference $&level $&qout"',
            "destroy all",
            # the bracket's ends, then the bisection
            "while k < " + str(STEPS + 2),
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
            f"  tran {step} {times['stop']:.12g} 0 {step}",
            f"  meas tran qout find v(q) at={judge}",
            '  echo "strike $&k $&charge $&qout"',
            "  if k > 1",
            f"    if {'qout lt' if self.stored else 'qout gt'} {self.vdd / 2:g}",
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

    def run(self, folder, direction):
        return tools.ngspice(self.deck(direction), folder)

    def fixed_deck(self, direction, charge):
        """One strike of charge (C), as a step of the bisection strikes it, writing the struck node and Q to strike.txt."""
        node = f"xdut.{self.node}"
        lines = self.circuit(f"strike of {charge * 1e15:.6g} fC on {self.node}", direction)
        step = f"{self.max_step:g}n"
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save v({node}) v(q)"]
        lines += self.shape()
        lines += [
            f"alter @istrike[pwl] = times + {charge:.12g} * shape",
            f"tran {step} {self.times['stop']:.12g} 0 {step}",
            f"wrdata strike.txt v({node}) v(q)",
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


def read_bisection(log, stored, vdd, bottom, top, direction):
    """The critical charge from a bisection's log: the middle of the last bracket in log Q, in C.

    The bottom of the bracket must not upset and its top must, the struck
    node must sit at the rail that the strike's direction assumes, and the
    log must hold the reference run and every step, or the search fails.
    """
    reference = re.findall(r"^reference\s+(\S+)\s+(\S+)\s*$", log, re.M)
    strikes = re.findall(r"^strike\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if len(reference) != 1:
        raise Error("the strike run printed no reference line")
    try:
        runs = [(int(k), float(q), float(out)) for k, q, out in strikes]
        level, q_reference = (float(value) for value in reference[0])
    except ValueError:
        raise Error("the strike run printed a line that is not numbers") from None
    if not all(math.isfinite(value) for value in (level, q_reference, *(value for _, charge, out in runs for value in (charge, out)))):
        raise Error("the strike run printed a value that is not finite")
    if [k for k, _, _ in runs] != list(range(STEPS + 2)):
        raise Error(f"the strike run printed {len(runs)} of {STEPS + 2} strikes")
    if (direction == "down" and level < 0.9 * vdd) or (direction == "up" and level > 0.1 * vdd):
        raise Error(f"the node sits at {level:.3f} V at the strike, which a strike {direction} does not fit")
    if upset(q_reference, stored, vdd):
        raise Error(f"Q is {q_reference:.3f} V at the judging time with no strike, not the stored {stored}")
    if upset(runs[0][2], stored, vdd):
        raise Error(f"the node upsets at the bottom of the bracket, {bottom * 1e15:g} fC")
    if not upset(runs[1][2], stored, vdd):
        raise Error(f"the node does not upset at the top of the bracket, {top * 1e15:g} fC")
    low, high = math.log(bottom), math.log(top)
    for _, charge, out in runs[2:]:
        if upset(out, stored, vdd):
            high = math.log(charge)
        else:
            low = math.log(charge)
    return math.exp((low + high) / 2), level


def latch_strikes(generator, netlist, corner, header=None):
    """The strikes of a flip-flop's latch nodes in their hold phase: (strike, direction) for both stored states."""
    from guvora.benches import subckt_ports

    ports = tuple(subckt_ports(netlist, generator.name))
    found = []
    for stored in (0, 1):
        for latch, phase in (("master", MASTER_HOLDS), ("slave", SLAVE_HOLDS)):
            true, inverted = generator.storage[latch]
            for node, level in ((true, stored), (inverted, 1 - stored)):
                direction = "down" if level else "up"
                found.append((FlopStrike(Path(netlist), generator.name, ports, node, stored, phase, corner, header), direction))
    return found


def critical_charges(strikes, folder):
    """Run the bisection of every strike on the pool; {(node, stored, phase): (C, level)}."""
    folder = Path(folder)

    def one(strike, direction):
        charge = strike.strike_params()[0]
        name = f"{strike.node}_{strike.stored}_{strike.phase:g}"
        log = strike.run(folder / name, direction)
        return read_bisection(log, strike.stored, strike.vdd, BOTTOM_C, TOP_SHARE * charge, direction)

    results = tools.pool([lambda strike=strike, direction=direction: one(strike, direction) for strike, direction in strikes])
    return {(strike.node, strike.stored, strike.phase): result for (strike, _), result in zip(strikes, results)}
