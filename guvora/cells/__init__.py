"""The cells of the library and the generator class of each."""

from guvora import Error
from guvora.cells.base import BUILD
from guvora.cells.dffr import FlipFlop
from guvora.cells.fill import Fill
from guvora.cells.inv import Inverter
from guvora.cells.maj3 import Majority

# the first release, in the order the architecture lists them
LIBRARY = ["INV_X1", "INV_X4", "BUF_X2", "TIEHI", "TIELO", "TAP", "FILL", "DFFR_X1", "MAJ3_X1", "TFILT_X1", "TMRDFFR_X1"]

GENERATORS = {"INV_X1": Inverter, "FILL": Fill, "DFFR_X1": FlipFlop, "MAJ3_X1": Majority}


def generator(name, spec=None, layout_template=None, build=BUILD, session=None):
    if name not in LIBRARY:
        raise Error(f"unknown cell {name}")
    if name not in GENERATORS:
        raise Error(f"{name} has no generator yet")
    return GENERATORS[name](name, spec=spec, layout_template=layout_template, build=build, session=session)


def built():
    """The cells that have a generator, in library order."""
    return [name for name in LIBRARY if name in GENERATORS]
