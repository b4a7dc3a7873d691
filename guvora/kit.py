"""Facts read from the kit under $PDK_ROOT."""

import json
import os
from pathlib import Path

from guvora import Error

KIT = "ihp-sg13g2"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# the names under which sg13g2_tech.json lists each device
TECH_PREFIX = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise Error("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(base) / KIT
    if not path.is_dir():
        raise Error(f"no kit {KIT} under PDK_ROOT ({base})")
    return path


def nm(text, where):
    """'0.45u' as 450."""
    units = {"u": 1000, "n": 1}
    try:
        return round(float(text[:-1]) * units[text[-1]])
    except (KeyError, ValueError, IndexError, TypeError):
        raise Error(f"{where}: {text!r} is not a length") from None


def limits(device):
    """W and L limits of a kit MOS device, in nm."""
    if device not in TECH_PREFIX:
        raise Error(f"unknown kit device {device}")
    path = root() / TECH_JSON
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError):
        raise Error(f"cannot read the device limits from {path}") from None
    prefix = TECH_PREFIX[device]
    out = {}
    for key in ("minW", "maxW", "minL", "maxL"):
        name = f"{prefix}_{key}"
        if name not in params:
            raise Error(f"{path.name} has no {name}")
        out[key] = nm(params[name], f"{path.name} {name}")
    return out
