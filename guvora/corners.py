"""Corners of the specification and the model header of each."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from guvora import ROOT, Error, kit

LIMITS = ROOT / "signoff" / "guvora.limits.toml"
KEYS = ("name", "process", "vdd", "temp", "res", "cap", "hbt")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    params: dict = field(default_factory=dict)

    @property
    def short(self):
        """typ_3p3V_25C as typ."""
        return self.name.split("_")[0]

    @property
    def typical(self):
        return self.process == "tt"

    def header(self, pdk=None):
        """The .lib, .temp and .param lines that open every deck of this corner."""
        from guvora import pdk as layer

        pdk = pdk or layer.load()
        folder = kit.root() / "libs.tech" / "ngspice" / "models"
        lines = [f".lib {folder / library} {section}" for library, section in pdk.libraries(self)]
        lines.append(f".temp {self.temp:g}")
        lines.append(f".param vdd={self.vdd:g}")
        lines += [f".param {key}={value:g}" for key, value in sorted(self.params.items())]
        return "\n".join(lines) + "\n"


def load(path=LIMITS):
    """Every [[corner]] of the specification, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise Error(f"cannot read the corners from {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise Error(f"{path} is not valid TOML: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise Error(f"{path}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        params = entry.get("params", {})
        for key, value in params.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise Error(f"{path}: corner {entry['name']} parameter {key} is {value!r}, not a number")
        if isinstance(entry["vdd"], bool) or not isinstance(entry["vdd"], (int, float)) or entry["vdd"] <= 0:
            raise Error(f"{path}: corner {entry['name']} has vdd {entry['vdd']!r}")
        corners.append(Corner(**{key: entry[key] for key in KEYS}, params=dict(params)))
    if not corners:
        raise Error(f"{path} names no corner")
    if sum(corner.typical for corner in corners) != 1:
        raise Error(f"{path} must have exactly one typical (tt) corner")
    return corners


def select(names=None, path=LIMITS):
    """The corners asked for, by full or short name (typ, slow); all of them without names."""
    corners = load(path)
    if not names:
        return corners
    chosen = []
    for name in names:
        match = [corner for corner in corners if name in (corner.name, corner.short)]
        if not match:
            raise Error(f"unknown corner {name}; the specification has {', '.join(c.name for c in corners)}")
        if match[0] not in chosen:
            chosen.append(match[0])
    return chosen
