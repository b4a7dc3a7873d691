"""The characterisation grid, input edge and transient settings of pdk/characterisation.yaml."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from guvora import ROOT, Error
from guvora.files import read_yaml

PATH = ROOT / "pdk" / "characterisation.yaml"

TRANSIENT = ["start", "settle", "settle_per_pf", "max_step", "steps_per_edge", "settled_share"]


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
    max_step: float
    steps_per_edge: int
    settled_share: float
    options: str
    window: float
    capacitance_point: tuple = None
    waveform: tuple = ((0.0, 0.0), (1.0, 1.0))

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


def load(path=PATH):
    path = Path(path)
    data = read_yaml(path, "characterisation")
    try:
        thresholds, transient = data["thresholds"], data["transient"]
        slews, loads = data["slews"], data["loads"]
        values = {key: transient[key] for key in TRANSIENT}
        options = transient["options"]
        delay, low, high = thresholds["delay"], thresholds["slew_low"], thresholds["slew_high"]
        window = data["capacitance"]["window"]
        point = data["capacitance"].get("point", "mean")
    except (KeyError, TypeError) as error:
        raise Error(f"{path} has no {error}") from None
    delay, low, high = (_number(value, name) for value, name in ((delay, "delay"), (low, "slew_low"), (high, "slew_high")))
    if not 0 < low < delay < high < 1:
        raise Error(f"{path}: thresholds must lie as 0 < slew_low < delay < slew_high < 1")
    values = {key: _number(value, key) for key, value in values.items()}
    if values["settled_share"] >= 0.1:
        raise Error(f"{path}: settled_share {values['settled_share']} is not below 0.1")
    if not isinstance(options, str):
        raise Error(f"{path}: transient options must be a string")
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
    return Grid(slews, loads, delay, low, high, options=options, window=window, capacitance_point=point, waveform=shape, **values)
