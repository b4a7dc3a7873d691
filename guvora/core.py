"""The targets of a flip-flop's core, measured from its characterisation's figures and its drawn cell."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from guvora import Error, corners
from guvora.files import read_yaml
from guvora.sizing import positive

# keys of the point of each kind of figure in a spec's targets
TABLE = ("slew_ns", "load_ff")
CONSTRAINT = ("clock_slew_ns", "data_slew_ns")

# relative distance within which a point of the spec is the same as an index point of the figures
SAME = 1e-6


@dataclass(frozen=True)
class Figure:
    unit: str
    digits: int
    statistic: str
    point: tuple = ()


FIGURES = {
    "devices": Figure("devices", 0, "count"),
    "sites": Figure("sites", 0, "count"),
    "clk_to_q_ps": Figure("ps", 1, "mean of rise and fall", TABLE),
    "clk_capacitance_ff": Figure("fF", 2, "worst of rise and fall", TABLE),
    "clock_energy_fj": Figure("fJ", 1, "worst of stored 0 and 1", TABLE),
    "setup_rise_ps": Figure("ps", 1, "value", CONSTRAINT),
    "setup_fall_ps": Figure("ps", 1, "value", CONSTRAINT),
}

# figures that the pins run measures at the characterisation's capacitance point
PINS = ("clk_capacitance_ff", "clock_energy_fj")

# the edge of D of each setup figure
SETUP = {"setup_rise_ps": "rise", "setup_fall_ps": "fall"}


@dataclass(frozen=True)
class Target:
    figure: str
    limit: float
    statistic: str
    corner: str = None
    point: dict = field(default_factory=dict)


def shown(name, value):
    figure = FIGURES[name]
    return f"{value:.{figure.digits}f} {figure.unit}"


def read(path, cell):
    """{figure: Target} of the targets section of a spec file, empty when it has none."""
    path = Path(path)
    data = read_yaml(path, f"{cell} spec")
    section = data.get("targets")
    if section is None:
        return {}
    where = f"{cell} spec {path.name} targets"
    if not isinstance(section, dict) or not section:
        raise Error(f"{where}: a table of figures, each with its limit and statistic")
    names = [corner.name for corner in corners.load()]
    found = {}
    for name, entry in section.items():
        if name not in FIGURES:
            raise Error(f"{where}: unknown figure {name!r}, not one of {', '.join(FIGURES)}")
        figure = FIGURES[name]
        if not isinstance(entry, dict):
            raise Error(f"{where}: {name} needs a limit and a statistic")
        keys = {"limit", "statistic"} | ({"corner", *figure.point} if figure.point else set())
        missing, unknown = sorted(keys - set(entry)), sorted(set(entry) - keys, key=str)
        if missing:
            raise Error(f"{where}: {name} has no {missing[0]}")
        if unknown:
            raise Error(f"{where}: {name} takes no {unknown[0]}")
        limit = positive(entry["limit"], f"{where}: {name} limit", whole=figure.statistic == "count")
        if entry["statistic"] != figure.statistic:
            raise Error(f"{where}: {name} is the {figure.statistic}, not {entry['statistic']!r}")
        corner = entry.get("corner")
        if figure.point and corner not in names:
            raise Error(f"{where}: {name} is at corner {corner!r}, not one of {', '.join(names)}")
        point = {key: positive(entry[key], f"{where}: {name} {key}") for key in figure.point}
        found[name] = Target(name, limit, figure.statistic, corner, point)
    return found


def limits(targets):
    return {name: target.limit for name, target in targets.items()}


def count_devices(netlist, cell):
    """MOS devices of a cell's .subckt, each line counted m times."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise Error(f"{cell}: cannot read the schematic {netlist}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside, closed, count = False, False, 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            closed = True
            break
        nets = [word for word in words[1:] if "=" not in word]
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if words[0][0].upper() not in "XM" or len(nets) != 5 or not any(kind in nets[4].lower() for kind in ("nmos", "pmos")):
            raise Error(f"{netlist}: {line.strip()!r} in {cell} is not a MOS device line")
        multiple = settings.get("m", "1")
        if not multiple.isdigit() or int(multiple) < 1:
            raise Error(f"{netlist}: {words[0]} of {cell} has m={multiple}, not a whole number of devices")
        count += int(multiple)
    if not inside:
        raise Error(f"{netlist} holds no .subckt {cell}")
    if not closed:
        raise Error(f"{netlist}: .subckt {cell} has no .ends")
    if not count:
        raise Error(f"{netlist}: .subckt {cell} has no device")
    return count


def worst(pairs, what="value"):
    """The (value, label) of largest value; the first of equal ones."""
    if not pairs:
        raise Error(f"no {what} was measured")
    found = pairs[0]
    for pair in pairs[1:]:
        if pair[0] > found[0]:
            found = pair
    return found


class Figures:
    """One figures.json of FlipFlopTest, every value checked as it is read."""

    def __init__(self, path, cell, corner):
        self.path = Path(path)
        try:
            self.data = json.loads(self.path.read_text())
        except OSError as error:
            raise Error(f"{cell}: cannot read the figures {self.path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise Error(f"{self.path} is not valid JSON at line {error.lineno}") from None
        if not isinstance(self.data, dict):
            raise Error(f"{self.path} does not hold a table")
        for key, wanted in (("cell", cell), ("corner", corner)):
            if self.entry(key) != wanted:
                raise Error(f"{self.path} is of {key} {self.entry(key)!r}, not {wanted}")

    def entry(self, *keys):
        value = self.data
        for depth, key in enumerate(keys):
            if not isinstance(value, dict) or key not in value:
                raise Error(f"{self.path} has no {' '.join(keys[: depth + 1])}")
            value = value[key]
        return value

    def number(self, *keys, sign=True):
        return self.checked(self.entry(*keys), " ".join(keys), sign)

    def checked(self, value, what, sign=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or (sign and not value > 0):
            raise Error(f"{self.path}: {what} is {value!r}, not a {'positive ' if sign else ''}number")
        return float(value)

    def index(self, key, point, unit, scale):
        """Position of a spec's point in one of the file's own indices."""
        points = self.entry(key)
        if not isinstance(points, list) or not points:
            raise Error(f"{self.path}: {key} is not a list of points")
        for position, value in enumerate(self.checked(value, key) for value in points):
            if abs(value - point * scale) <= SAME * point * scale:
                return position
        raise Error(f"{self.path}: {point:g} {unit} is not a point of {key}")

    def table(self, keys, row, column, rows, columns, sign=True):
        """The value at (row, column) of a rows by columns table."""
        table = self.entry(*keys)
        if not isinstance(table, list) or len(table) != rows or any(not isinstance(line, list) or len(line) != columns for line in table):
            raise Error(f"{self.path}: {' '.join(keys)} is not a {rows} by {columns} table")
        return self.checked(table[row][column], f"{' '.join(keys)} at [{row}][{column}]", sign)


def measure(cell, targets, files, netlist, sites, capacitance_point, pins=("CLK", "D", "Q")):
    """({figure: value}, {figure: note}) of a cell's targets.

    files maps each corner to its figures file, sites is the drawn cell's
    width in sites, and capacitance_point is the (slew in ns, load in fF) at
    which the pins run measured the pin capacitance and clock energy.
    """
    clock, data, output = pins
    opened, values, notes = {}, {}, {}
    for name, target in targets.items():
        if name == "devices":
            values[name] = count_devices(netlist, cell)
            continue
        if name == "sites":
            values[name] = positive(sites, f"{cell}: sites", whole=True)
            continue
        if target.corner not in files:
            raise Error(f"{cell}: {name} is at {target.corner}, which has no figures file")
        if target.corner not in opened:
            opened[target.corner] = Figures(files[target.corner], cell, target.corner)
        figures, point = opened[target.corner], target.point

        # the pins run holds one point, which the figures file does not record
        if name in PINS:
            asked = (point["slew_ns"], point["load_ff"])
            if capacitance_point is None or any(abs(a - b) > SAME * b for a, b in zip(asked, capacitance_point)):
                at = "the mean of the grid" if capacitance_point is None else f"{capacitance_point[0]:g} ns and {capacitance_point[1]:g} fF"
                raise Error(f"{cell}: {name} is asked at {asked[0]:g} ns and {asked[1]:g} fF, but the pins run measures it at {at}")

        if name == "clk_to_q_ps":
            row = figures.index("slews_s", point["slew_ns"], "ns", 1e-9)
            column = figures.index("loads_f", point["load_ff"], "fF", 1e-15)
            slews, loads = len(figures.entry("slews_s")), len(figures.entry("loads_f"))
            arc = ("timing", f"{clock}->{output}")
            rise = figures.table((*arc, "delay_rise"), row, column, slews, loads)
            fall = figures.table((*arc, "delay_fall"), row, column, slews, loads)
            values[name] = (rise + fall) / 2 * 1e12
            notes[name] = f"rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps"
        elif name == "clk_capacitance_ff":
            pairs = [(figures.number("capacitance_f", clock, edge), edge) for edge in ("rise", "fall")]
            value, edge = worst(pairs)
            values[name], notes[name] = value * 1e15, edge
        elif name == "clock_energy_fj":
            if "clock_energy_stored_j" not in figures.data:
                raise Error(f"{figures.path} has no clock_energy_stored_j, the energy of a CLK cycle with each stored value")
            stored = figures.entry("clock_energy_stored_j")
            if not isinstance(stored, dict) or set(stored) != {"0", "1"}:
                raise Error(f"{figures.path}: clock_energy_stored_j must hold the energy with 0 and with 1 stored, not {stored!r}")
            pairs = [(figures.number("clock_energy_stored_j", level), f"stored {level}") for level in ("0", "1")]
            value, level = worst(pairs)
            values[name], notes[name] = value * 1e15, level
        else:
            row = figures.index("constraint_slews_s", point["clock_slew_ns"], "ns", 1e-9)
            column = figures.index("constraint_slews_s", point["data_slew_ns"], "ns", 1e-9)
            size = len(figures.entry("constraint_slews_s"))
            table = ("constraints_s", f"{data}/setup", SETUP[name])
            values[name] = figures.table(table, row, column, size, size, sign=False) * 1e12
    return values, notes


def check(generator, targets, files, build, grid, log=print):
    """Measure a drawn cell's targets and print one line for each; returns ({figure: value}, {figure: limit})."""
    if not generator.sequential:
        raise Error(f"{generator.name}: its spec has the targets of a flip-flop core, but it is not a flip-flop")
    point = None
    if grid.capacitance_point is not None:
        slew, load = grid.capacitance_point
        point = (grid.slews[slew], grid.loads[load] * 1e3)
    pins = tuple(generator.sequential[role] for role in ("clock", "data", "output"))
    figures, notes = measure(generator.name, targets, files, generator.netlist_path(build), generator.sites, point, pins)
    bounds = limits(targets)
    for name in targets:
        state = "missed" if figures[name] > bounds[name] else "met"
        where = f" ({notes[name]})" if name in notes else ""
        log(f"spec {generator.name} {name}: {shown(name, figures[name])} against {bounds[name]:g}, {state}{where}")
    return figures, bounds
