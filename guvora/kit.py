"""Facts read from the kit under $PDK_ROOT."""

import os
from pathlib import Path

from guvora import Error

KIT = "ihp-sg13g2"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise Error("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(base) / KIT
    if not path.is_dir():
        raise Error(f"no kit {KIT} under PDK_ROOT ({base})")
    return path


def nm(text, where):
    """'0.45u' as 450, '1m' as 1000000."""
    units = {"m": 1000000, "u": 1000, "n": 1}
    try:
        return round(float(text[:-1]) * units[text[-1]])
    except (KeyError, ValueError, IndexError, TypeError):
        raise Error(f"{where}: {text!r} is not a length") from None
