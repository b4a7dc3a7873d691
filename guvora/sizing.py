"""Iterated square-law sizing from the look-up tables."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from guvora import Error
from guvora.files import read_yaml, replacing

# the delay target of a spec file holds at this corner
CORNER = "slow"
GRID_NM = 5

REQUIRED = {"cell", "load_ff", "delay_ps", "balance", "area_um2", "energy_fj"}
OPTIONAL = {"tolerance": 0.01, "iterations": 8, "start": 2}
# a flip-flop's targets section, which guvora.core reads and the square law does not use
SECTIONS = {"targets"}


@dataclass(frozen=True)
class Targets:
    cell: str
    load_f: float
    delay_s: float
    balance: float
    area_um2: float
    energy_j: float
    tolerance: float = 0.01
    iterations: int = 8
    start: int = 2

    def edges(self):
        """Delay wanted of the output's rise and fall; the worse one is the spec's delay."""
        if self.balance >= 1:
            return {"rise": self.delay_s, "fall": self.delay_s / self.balance}
        return {"rise": self.delay_s * self.balance, "fall": self.delay_s}


@dataclass(frozen=True)
class Group:
    """Devices sized together: a network that drives one edge of its stage.

    edge is the edge of the cell's output that the group's switching makes,
    share the part of that edge's delay given to the group's stage, and load
    the capacitance that the stage drives, in F, from the present result
    (None: the spec's load). A group of most_fingers is clipped to that many
    fingers of the row's width where its layout draws no more, and one of
    least_nm is held at that finger width where a narrower one leaves no room
    for its contacts.
    """

    name: str
    generic: str
    length_nm: int
    edge: str
    series: int = 1
    finger_nm: int = None
    share: float = 1.0
    load: object = None
    most_fingers: int = None
    least_nm: int = None


@dataclass(frozen=True)
class Step:
    step: int
    group: str
    generic: str
    w_nm: int
    l_nm: int
    vth: float
    ucox: float
    load_f: float
    delay_s: float
    current: float
    next_nm: int
    fingers: int


@dataclass
class Result:
    widths: dict
    fingers: dict
    steps: list = field(default_factory=list)
    converged: bool = False
    reason: str = ""

    def total_nm(self, group):
        return self.widths[group] * self.fingers[group]


def positive(value, what, whole=False):
    """A number above 0 (a whole one when whole is set), or one line naming what it is."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (whole and not isinstance(value, int)):
        raise Error(f"{what} is {value!r}, not {'a whole number' if whole else 'a number'}")
    if not value > 0:
        raise Error(f"{what} must be above 0, not {value}")
    return value


def number(data, key, where, integer=False):
    return positive(data[key], f"{where}: {key}", integer)


def read_targets(path, cell):
    """The targets of a spec file; every number is checked before sizing starts."""
    path = Path(path)
    where = f"{cell} spec {path.name}"
    data = read_yaml(path, f"{cell} spec")
    unknown = set(data) - REQUIRED - set(OPTIONAL) - SECTIONS
    if unknown:
        raise Error(f"{where}: unknown key {sorted(unknown)[0]}; a spec file holds targets only")
    missing = REQUIRED - set(data)
    if missing:
        raise Error(f"{where} has no {sorted(missing)[0]}")
    if data["cell"] != cell:
        raise Error(f"{cell}: spec {path} is for {data['cell']!r}")
    values = {key: data.get(key, default) for key, default in OPTIONAL.items()}
    for key in values:
        if key in data:
            number(data, key, where, integer=key != "tolerance")
    if not values["tolerance"] < 0.5:
        raise Error(f"{where}: tolerance {values['tolerance']} is a share of the width and must be below 0.5")
    return Targets(
        cell=cell,
        load_f=number(data, "load_ff", where) * 1e-15,
        delay_s=number(data, "delay_ps", where) * 1e-12,
        balance=number(data, "balance", where),
        area_um2=number(data, "area_um2", where),
        energy_j=number(data, "energy_fj", where) * 1e-15,
        **values,
    )


def snap(value_nm):
    return int(round(value_nm / GRID_NM)) * GRID_NM


def width_for(current, length_nm, series, vth, ucox, vdd):
    """W = 2 I L n / (uCox (VDD - vth)^2), in nm."""
    if not vdd > vth:
        raise Error(f"vth {vth:.3f} V is not below VDD {vdd:g} V")
    return 2 * current * length_nm * series / (ucox * (vdd - vth) ** 2)


def fit(width_nm, device, finger_nm, most=None, least=None):
    """Snap a wanted width to the grid, clip it to the device limits and to least, and split it into fingers, at most most of them."""
    widest = min(device.w_nm[1], finger_nm or device.w_nm[1])
    fingers = max(1, math.ceil(width_nm / widest - 1e-9))
    if most is not None:
        fingers = min(fingers, most)
    finger = min(max(snap(width_nm / fingers), device.w_nm[0], least or 0), widest)
    return finger, fingers


def size(session, corner, groups, targets, log=None):
    """The loop of the architecture: look up, compute, snap, until the widths settle or the counter runs out."""
    log = log or (lambda line: None)
    vdd = corner.vdd
    wanted = targets.edges()
    devices = {group.name: session.device(group.generic) for group in groups}
    result = Result({}, {})
    for group in groups:
        device = devices[group.name]
        result.widths[group.name], result.fingers[group.name] = fit(targets.start * device.w_nm[0], device, group.finger_nm, group.most_fingers, group.least_nm)

    log(f"{targets.cell} at {corner.name}: load {targets.load_f * 1e15:g} fF, VDD {vdd:g} V, fall {wanted['fall'] * 1e12:g} ps, rise {wanted['rise'] * 1e12:g} ps")
    log(f"{'step':>4} {'group':14} {'device':6} {'W um':>9} {'L um':>6} {'vth V':>7} {'uCox uA/V2':>10} {'C fF':>6} {'t ps':>6} {'I uA':>7} {'next W um':>12}")
    for step in range(1, targets.iterations + 1):
        largest, settled = (0, None, 0), True
        for group in groups:
            finger, fingers = result.widths[group.name], result.fingers[group.name]
            vth = session.lookup(group.generic, "vth", finger * 1e-9, group.length_nm * 1e-9, corner=corner.name)
            ucox = session.lookup(group.generic, "ucox", finger * 1e-9, group.length_nm * 1e-9, corner=corner.name)
            load = targets.load_f if group.load is None else group.load(result)
            delay = wanted[group.edge] * group.share
            current = load * vdd / (2 * delay)
            new_finger, new_fingers = fit(width_for(current, group.length_nm, group.series, vth, ucox, vdd), devices[group.name], group.finger_nm, group.most_fingers, group.least_nm)
            old_total, new_total = finger * fingers, new_finger * new_fingers
            change = abs(new_total - old_total)
            allowed = max(targets.tolerance * old_total, GRID_NM)
            settled = settled and change <= allowed
            if change > largest[0]:
                largest = (change, group.name, allowed)
            result.steps.append(Step(step, group.name, group.generic, finger * fingers, group.length_nm, vth, ucox, load, delay, current, new_total, new_fingers))
            shown = f"{new_fingers} x {new_finger / 1000:.3f}" if new_fingers > 1 else f"{new_finger / 1000:.3f}"
            present = f"{fingers} x {finger / 1000:.3f}" if fingers > 1 else f"{finger / 1000:.3f}"
            log(f"{step:4} {group.name:14} {group.generic:6} {present:>9} {group.length_nm / 1000:6.3f} {vth:7.4f} {ucox * 1e6:10.2f} {load * 1e15:6.2f} {delay * 1e12:6.1f} {current * 1e6:7.1f} {shown:>12}")
            result.widths[group.name], result.fingers[group.name] = new_finger, new_fingers
        if settled:
            result.converged = True
            result.reason = f"stopped at step {step}: tolerance reached, every width moved by no more than max({targets.tolerance:g} of its width, {GRID_NM} nm)"
            break
    else:
        change, name, allowed = largest
        result.reason = f"stopped at step {targets.iterations}: counter run out, {name} still moved by {change} nm against {allowed:g} nm allowed"
    log(result.reason)
    return result


# the sizing record of a cell: the widths and fingers that guvora loop ended on
RECORD_KEYS = {"cell", "spec", "ended", "groups", "figures"}


def record_path(root, cell):
    return Path(root) / "cells" / f"{cell}.sizes.yaml"


def read_record(path, cell, groups):
    """{group: (finger width in nm, fingers)} from a sizing record, with every group of the generator."""
    path = Path(path)
    where = f"{cell} record {path.name}"
    if not path.is_file():
        raise Error(f"{cell}: no sizing record {path}; guvora loop writes it")
    data = read_yaml(path, f"{cell} record")
    unknown = set(data) - RECORD_KEYS
    if unknown:
        raise Error(f"{where}: unknown key {sorted(unknown)[0]}")
    for key in ("cell", "groups"):
        if key not in data:
            raise Error(f"{where} has no {key}")
    if data["cell"] != cell:
        raise Error(f"{cell}: record {path} is for {data['cell']!r}")
    table = data["groups"]
    if not isinstance(table, dict) or set(table) != set(groups):
        names = sorted(table) if isinstance(table, dict) else table
        raise Error(f"{where}: groups {names!r} are not the generator's {sorted(groups)}")
    sizes = {}
    for name in groups:
        entry = table[name]
        if not isinstance(entry, dict) or set(entry) != {"width_um", "fingers"}:
            raise Error(f"{where}: group {name} holds width_um and fingers, not {entry!r}")
        width = number(entry, "width_um", f"{where}, group {name}")
        fingers = number(entry, "fingers", f"{where}, group {name}", integer=True)
        nm = width * 1000
        if abs(nm - snap(nm)) > 1e-6:
            raise Error(f"{where}: group {name} width {width} um is off the {GRID_NM} nm grid")
        sizes[name] = (snap(nm), fingers)
    return sizes


def write_record(path, cell, spec, ended, sizes, figures, command):
    """The record of a loop: a generated file that names its command."""
    lines = [
        f"# Generated by {command}.",
        "# The sizing record of the cell: make lib builds the cell from it and never resizes.",
        "# Edit nothing here; run the loop again.",
        f"cell: {cell}",
        f"spec: {spec}",
        f"ended: {json.dumps(ended)}",
        "groups:",
    ]
    lines += [f"  {name}: {{width_um: {width / 1000:.3f}, fingers: {fingers}}}" for name, (width, fingers) in sizes.items()]
    lines.append("# measured at the slow corner on the extracted netlist of these sizes, beside the spec's target")
    lines.append("figures:")
    lines += [f"  {name}: {{measured: {measured:g}, target: {target:g}}}" for name, (measured, target) in figures.items()]
    with replacing(path) as (new,):
        new.write_text("\n".join(lines) + "\n")
