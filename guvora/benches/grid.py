"""The characterisation grid and transient settings of pdk/characterisation.yaml."""

from dataclasses import dataclass
from pathlib import Path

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

    def ramp(self, slew):
        """Full-swing time of a linear input ramp whose low-to-high threshold time is slew."""
        return slew / (self.slew_high - self.slew_low)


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


def load(path=PATH):
    path = Path(path)
    data = read_yaml(path, "characterisation")
    try:
        thresholds, transient = data["thresholds"], data["transient"]
        slews, loads = data["slews"], data["loads"]
        values = {key: transient[key] for key in TRANSIENT}
        options = transient["options"]
        delay, low, high = thresholds["delay"], thresholds["slew_low"], thresholds["slew_high"]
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
    values["steps_per_edge"] = int(values["steps_per_edge"])
    return Grid(_index(slews, "slews"), _index(loads, "loads"), delay, low, high, options=options, **values)
