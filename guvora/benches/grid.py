"""The characterisation grid, input edge and transient settings of pdk/characterisation.yaml."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guvora import ROOT, Error
from guvora.files import read_yaml

PATH = ROOT / "pdk" / "characterisation.yaml"

TRANSIENT = ["start", "settle", "settle_per_pf", "steps_per_edge", "settled_share"]
SEQUENTIAL = ["constraint_slews", "low_phases", "pulse_slew", "load", "pushout", "steps", "bracket", "pulse_bracket", "far", "history", "settle"]

# kinds of deck, each with its own ngspice options and maximum time step
DECKS = ["combinational_arc", "flip_flop_arc", "constraint_search", "pulse_search", "path_chain"]
DECK = ["options", "max_step"]


@dataclass(frozen=True)
class Deck:
    """The ngspice setting of one kind of deck: the .option line and the maximum time step in ns."""

    options: str
    max_step: float


@dataclass(frozen=True)
class Sequential:
    """The flip-flop settings: constraint table slews, search and transient, in ns and pF."""

    constraint_slews: tuple
    low_phases: tuple
    pulse_slew: float
    load: float
    pushout: float
    steps: int
    bracket: tuple
    pulse_bracket: tuple
    far: float
    history: float
    settle: float


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    delay: float
    slew_low: float
    slew_high: float
    start: float
    settle: float
    settle_per_pf: float
    steps_per_edge: int
    settled_share: float
    decks: dict
    window: float
    capacitance_point: tuple = None
    waveform: tuple = ((0.0, 0.0), (1.0, 1.0))
    sequential: Sequential = None

    def edge(self, slew):
        """Times from the start and shares of the swing of an input edge whose slew_low to slew_high time is slew."""
        times = np.array([point[0] for point in self.waveform])
        shares = np.array([point[1] for point in self.waveform])
        low, high = (np.interp(share, shares, times) for share in (self.slew_low, self.slew_high))
        return (times - times[0]) * slew / (high - low), shares

    def ramp(self, slew):
        """Whole length of the input edge whose slew_low to slew_high time is slew."""
        times, _ = self.edge(slew)
        return float(times[-1])


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Error(f"{PATH.name}: {where} is {value!r}, not a number")
    if positive and value <= 0:
        raise Error(f"{PATH.name}: {where} is {value}, not above 0")
    return float(value)


def _index(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise Error(f"{PATH.name}: {where} needs a list of at least two values")
    values = [_number(value, f"{where} entry") for value in values]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise Error(f"{PATH.name}: {where} does not increase")
    return tuple(values)


def _waveform(points, path):
    """(time, share) points that rise from 0 to 1 of the swing, strictly in both."""
    if points is None:
        return ((0.0, 0.0), (1.0, 1.0))
    if not isinstance(points, list) or len(points) < 2 or not all(isinstance(point, list) and len(point) == 2 for point in points):
        raise Error(f"{path}: waveform needs a list of at least two [time, share] pairs")
    pairs = [(_number(time, "waveform time", positive=False), _number(share, "waveform share", positive=False)) for time, share in points]
    if pairs[0][1] != 0 or pairs[-1][1] != 1:
        raise Error(f"{path}: waveform must start at share 0 and end at share 1")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(pairs, pairs[1:])):
        raise Error(f"{path}: waveform must rise in time and share at every point")
    return tuple(pairs)


def _count(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise Error(f"{PATH.name}: {where} is {value!r}, not a whole number of at least {least}")
    return value


def _pair(value, where, positive):
    if not isinstance(value, list) or len(value) != 2:
        raise Error(f"{PATH.name}: {where} needs a list of two values, low and high")
    low, high = (_number(entry, f"{where} entry", positive=positive) for entry in value)
    if not low < high:
        raise Error(f"{PATH.name}: {where} runs from {low:g} to {high:g}, which does not increase")
    return (low, high)


def _exact_keys(section, wanted, path, where, noun="key"):
    """Refuse a section that lacks one of the wanted keys or holds any other."""
    missing = [key for key in wanted if key not in section]
    if missing:
        raise Error(f"{path}: {where} has no {', '.join(missing)}")
    unknown = sorted(set(section) - set(wanted), key=str)
    if unknown:
        raise Error(f"{path}: {where} has the unknown {noun} {', '.join(map(str, unknown))}")


def _parts(shape, low, delay, high, slew):
    """(time from the start of an input edge to its delay crossing, from there to its end) in ns at a slew."""
    times, shares = np.array([point[0] for point in shape]), np.array([point[1] for point in shape])
    times = (times - times[0]) * slew / (np.interp(high, shares, times) - np.interp(low, shares, times))
    middle = float(np.interp(delay, shares, times))
    return middle, float(times[-1]) - middle


def _low_phases(value, path, slews, constraint_slews, shape, low, delay, high):
    """The CLK low phases before the capture edge of setup and hold, the first being the tables'. Each must hold the
    quick CLK fall after its 50% crossing and the capture rise before it, at the largest CLK slew that it runs with."""
    if not isinstance(value, list) or not value:
        raise Error(f"{path}: sequential low_phases needs a list of CLK low times in ns, the first for the tables")
    phases = tuple(_number(entry, "sequential low_phases entry") for entry in value)
    if len(set(phases)) != len(phases):
        raise Error(f"{path}: sequential low_phases {', '.join(f'{phase:g}' for phase in phases)} repeats a phase")
    fall = _parts(shape, low, delay, high, slews[0])[1]
    for position, phase in enumerate(phases):
        slew = constraint_slews[-1] if position == 0 else constraint_slews[len(constraint_slews) // 2]
        need = fall + _parts(shape, low, delay, high, slew)[0]
        if phase <= need:
            raise Error(f"{path}: sequential low_phases entry {phase:g} ns is no longer than the CLK edges around it at {slew:g} ns, {need:.3g} ns from 50% to 50%")
    return phases


def _sequential(data, path, slews, loads, shape, low, delay, high):
    """The sequential: section; every key is needed, slews and load lie inside the grid's index, and the shortest
    pulse is no shorter than its edges, so that a bisection moves the second edge without overlap."""
    section = data.get("sequential")
    if not isinstance(section, dict):
        raise Error(f"{path} has no sequential section")
    _exact_keys(section, SEQUENTIAL, path, "sequential")
    values = {key: _number(section[key], f"sequential {key}") for key in ("pulse_slew", "load", "pushout", "far", "history", "settle")}
    constraint_slews = _index(section["constraint_slews"], "sequential constraint_slews")
    if len(constraint_slews) != 3:
        raise Error(f"{path}: sequential constraint_slews has {len(constraint_slews)} slews, not the 3 of the 3 by 3 constraint tables")
    for name, value, index in [("constraint_slews entry", slew, slews) for slew in constraint_slews] + [("pulse_slew", values["pulse_slew"], slews), ("load", values["load"], loads)]:
        if not index[0] <= value <= index[-1]:
            raise Error(f"{path}: sequential {name} {value:g} lies outside the index, {index[0]:g} to {index[-1]:g}, so OpenSTA would extrapolate")
    if not values["pushout"] < 1:
        raise Error(f"{path}: sequential pushout {values['pushout']:g} is not a share below 1")
    pulse_bracket = _pair(section["pulse_bracket"], "sequential pulse_bracket", positive=True)
    ramp = sum(_parts(shape, low, delay, high, values["pulse_slew"]))
    if pulse_bracket[0] < ramp:
        raise Error(f"{path}: sequential pulse_bracket starts at {pulse_bracket[0]:g} ns, shorter than its edges of {ramp:.3g} ns at the pulse_slew")
    return Sequential(
        constraint_slews=constraint_slews,
        low_phases=_low_phases(section["low_phases"], path, slews, constraint_slews, shape, low, delay, high),
        steps=_count(section["steps"], "sequential steps", 1),
        bracket=_pair(section["bracket"], "sequential bracket", positive=False),
        pulse_bracket=pulse_bracket,
        **values,
    )


def _decks(data, path):
    """The decks: section; every kind and key is needed, and no other."""
    section = data.get("decks")
    if not isinstance(section, dict):
        raise Error(f"{path} has no decks section")
    _exact_keys(section, DECKS, path, "decks", "kind")
    found = {}
    for kind in DECKS:
        entry = section[kind]
        if not isinstance(entry, dict):
            raise Error(f"{path}: decks {kind} needs options and max_step")
        _exact_keys(entry, DECK, path, f"decks {kind}")
        options = entry["options"]
        if not isinstance(options, str) or not options.strip() or "\n" in options:
            raise Error(f"{path}: decks {kind} options must be one line of ngspice options")
        found[kind] = Deck(options, _number(entry["max_step"], f"decks {kind} max_step"))
    return found


def load(path=PATH):
    path = Path(path)
    data = read_yaml(path, "characterisation")
    try:
        thresholds, transient = data["thresholds"], data["transient"]
        slews, loads = data["slews"], data["loads"]
        values = {key: transient[key] for key in TRANSIENT}
        delay, low, high = thresholds["delay"], thresholds["slew_low"], thresholds["slew_high"]
        window = data["capacitance"]["window"]
        point = data["capacitance"].get("point", "mean")
    except (KeyError, TypeError) as error:
        raise Error(f"{path} has no {error}") from None
    delay, low, high = (_number(value, name) for value, name in ((delay, "delay"), (low, "slew_low"), (high, "slew_high")))
    if not 0 < low < delay < high < 1:
        raise Error(f"{path}: thresholds must lie as 0 < slew_low < delay < slew_high < 1")
    unknown = sorted(set(transient) - set(TRANSIENT), key=str)
    if unknown:
        raise Error(f"{path}: transient has the unknown key {', '.join(map(str, unknown))}")
    values = {key: _number(value, key) for key, value in values.items()}
    if values["settled_share"] >= 0.1:
        raise Error(f"{path}: settled_share {values['settled_share']} is not below 0.1")
    window = _number(window, "capacitance window")
    if not window < 1:
        raise Error(f"{path}: the capacitance window ends at {window}, which is not a share of the swing below 1")
    slews, loads = _index(slews, "slews"), _index(loads, "loads")
    if point == "mean":
        point = None
    elif isinstance(point, list) and len(point) == 2 and all(isinstance(value, int) and not isinstance(value, bool) for value in point):
        if not (1 <= point[0] <= len(slews) and 1 <= point[1] <= len(loads)):
            raise Error(f"{path}: the capacitance point {point} lies outside the {len(slews)} by {len(loads)} grid")
        point = (point[0] - 1, point[1] - 1)
    else:
        raise Error(f"{path}: the capacitance point must be mean or [slew index, load index] from 1")
    values["steps_per_edge"] = int(values["steps_per_edge"])
    shape = _waveform(data.get("waveform"), path)
    sequential = _sequential(data, path, slews, loads, shape, low, delay, high)
    return Grid(slews, loads, delay, low, high, decks=_decks(data, path), window=window, capacitance_point=point, waveform=shape, sequential=sequential, **values)
