"""Test classes: one for each cell function, run on the extracted netlist."""

import json
from dataclasses import dataclass
from pathlib import Path

from guvora import Error, tools


@dataclass
class Run:
    """One ngspice deck, its folder and the files it must write."""

    folder: Path
    deck: str
    outputs: tuple = ()

    def __call__(self):
        return tools.ngspice(self.deck, self.folder, self.outputs)


def subckt_ports(netlist, cell):
    """Port order of a cell's .subckt line in a netlist."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError:
        raise Error(f"no netlist {netlist}") from None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise Error(f"{netlist}: .subckt {cell} has no ports")
            return ports
    raise Error(f"{netlist} holds no .subckt {cell}")


class Characterisation:
    """What the test classes share: their figures written as JSON beside their runs."""

    def save(self, path=None):
        path = Path(path or self.folder / "figures.json")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.figures(), indent=1) + "\n")
        return path
