"""The layout loop: sizes, layout, signoff extract and ngspice at the slow corner, resized until the spec is met."""

import re
import shutil
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from guvora import ROOT, Error, cells, core, corners, sizing, tools
from guvora.benches import Run, waveform
from guvora.benches import grid as grids
from guvora.benches.combinational import EDGES, CombinationalTest
from guvora.benches.combinational import measure as transient
from guvora.files import pending_rows, replacing

# the spec's figures, each with its unit and the precision that the build prints and a row quotes
FIGURES = {"rise_delay_ps": ("ps", 1), "fall_delay_ps": ("ps", 1), "energy_fj": ("fJ", 1), "area_um2": ("um2", 2)}
STARTS = ("record", "square-law")


def wanted(targets):
    """The spec's target of each figure."""
    edges = targets.edges()
    return {
        "rise_delay_ps": edges["rise"] * 1e12,
        "fall_delay_ps": edges["fall"] * 1e12,
        "energy_fj": targets.energy_j * 1e15,
        "area_um2": targets.area_um2,
    }


def shown(name, value):
    if name in core.FIGURES:
        return core.shown(name, value)
    unit, digits = FIGURES[name]
    return f"{value:.{digits}f} {unit}"


def misses(figures, targets):
    """The figures past their target, in the order of FIGURES."""
    return [name for name in FIGURES if figures[name] > targets[name]]


def worst(pairs):
    """The (value, arc) of largest value; the first of equal ones."""
    return core.worst(pairs, "arc")


class Point:
    """Every arc of a drawn cell at the spec's load and the smallest slew of the tables, at the slow corner."""

    def __init__(self, generator, netlist, targets, folder, grid=None, corner=None):
        if generator.sequential or not generator.functions:
            raise Error(f"{generator.name}: the loop measures the arcs of a combinational cell")
        grid = grid or grids.load()
        self.corner = corner or corners.select([sizing.CORNER])[0]
        self.generator, self.targets = generator, targets
        self.grid = replace(grid, slews=(min(grid.slews),), loads=(targets.load_f * 1e12,), capacitance_point=None)
        self.test = CombinationalTest(generator, netlist, self.corner, self.grid, folder=folder)

    def runs(self):
        return [Run(self.test.folder / arc.name, *self.test.arc_deck(arc)) for arc in self.test.arcs]

    def read(self):
        """{figure: value} and {figure: arc} after the runs."""
        delays, energies = {edge: [] for edge in EDGES}, []
        load = self.grid.loads[0] * 1e-12
        for arc in self.test.arcs:
            names = [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vin)", "i(vvdd)"]
            found = {}
            for edge in EDGES:
                wave = waveform.read(self.test.folder / arc.name / f"{edge}_0_0.txt", names)
                found[edge] = transient(wave, arc, edge, self.corner.vdd, load, self.grid)
                delays[edge].append((found[edge]["delay"], arc.name))
            energies.append((found["rise"]["energy"] + found["fall"]["energy"], arc.name))
        rise, fall, energy = worst(delays["rise"]), worst(delays["fall"]), worst(energies)
        figures = {
            "rise_delay_ps": rise[0] * 1e12,
            "fall_delay_ps": fall[0] * 1e12,
            "energy_fj": energy[0] * 1e15,
            "area_um2": self.generator.area_um2,
        }
        arcs = {"rise_delay_ps": rise[1], "fall_delay_ps": fall[1], "energy_fj": energy[1]}
        return figures, arcs


@dataclass
class Iteration:
    number: int
    sizes: dict
    figures: dict
    arcs: dict
    misses: list
    files: dict

    def worst(self, targets):
        """The figure furthest past its target, as measured over target."""
        return max(self.figures[name] / targets[name] for name in FIGURES)

    @property
    def worst_delay(self):
        return max(self.figures["rise_delay_ps"], self.figures["fall_delay_ps"])


def best(iterations):
    """Fewest misses, then least worst delay; the earlier of equal ones."""
    found = iterations[0]
    for iteration in iterations[1:]:
        if (len(iteration.misses), iteration.worst_delay) < (len(found.misses), found.worst_delay):
            found = iteration
    return found


def resize(generator, sizes, figures, targets):
    """Each group scaled by measured over wanted delay of the output edge that it makes, refitted to fingers.

    Where the new fingers would take the cell past the area bound, every
    group keeps its present number of fingers, each as wide as the row allows.
    """
    groups = generator.groups()
    resized, devices = {}, {}
    for group in groups:
        width, fingers = sizes[group.name]
        name = f"{group.edge}_delay_ps"
        ratio = figures[name] / targets[name]
        devices[group.name] = generator.session.device(group.generic)
        resized[group.name] = sizing.fit(width * fingers * ratio, devices[group.name], group.finger_nm, group.most_fingers, group.least_nm)

    added = any(resized[group.name][1] > sizes[group.name][1] for group in groups)
    if added and "area_um2" in targets:
        generator.size_circuit(sizes=resized)
        if generator.area_um2 > targets["area_um2"]:
            for group in groups:
                width, fingers = resized[group.name]
                if fingers > sizes[group.name][1]:
                    resized[group.name] = sizing.fit(width * fingers, devices[group.name], group.finger_nm, sizes[group.name][1], group.least_nm)
    return resized


def line(iteration, targets, cell):
    figures = ", ".join(f"{name} {shown(name, iteration.figures[name])} / {targets[name]:g}" for name in FIGURES)
    groups = ", ".join(f"{group} {fingers} x {width / 1000:.3f} um" for group, (width, fingers) in iteration.sizes.items())
    return f"{cell} iteration {iteration.number}: {figures}; {groups}; {len(iteration.misses)} missed"


def relative(path, root):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path(root).resolve())
    except ValueError:
        return path


def run(cell, spec, max_iter=None, start="record", log=print, root=ROOT, build=Path("build")):
    """guvora loop CELL SPEC: 0 when every figure meets the spec, 1 when the loop ends with misses."""
    if start not in STARTS:
        raise Error(f"start is one of {', '.join(STARTS)}, not {start!r}")
    root, build = Path(root), Path(build)
    generator = cells.generator(cell, spec=spec, build=build)
    if generator.sequential or not generator.functions:
        raise Error(f"{cell}: the loop measures the arcs of a combinational cell")
    if not generator.recorded:
        raise Error(f"{cell}: its generator is sized from its spec and keeps no record")
    targets = sizing.read_targets(spec, cell)
    limit = targets.iterations if max_iter is None else max_iter
    if limit < 1:
        raise Error(f"--max-iter must be at least 1, not {limit}")
    names = [group.name for group in generator.groups()]
    sizes = sizing.read_record(generator.record_path, cell, names) if start == "record" else generator.square_law(spec)
    goal = wanted(targets)
    grid = grids.load()
    corner = corners.select([sizing.CORNER])[0]
    log(f"{cell}: {spec} at {corner.name}, load {targets.load_f * 1e15:g} fF, input slew {min(grid.slews) * 1e3:g} ps, start from the {start}, at most {limit} iterations")

    with tempfile.TemporaryDirectory(prefix=f"guvora-loop-{cell}-") as scratch:
        work = Path(scratch)
        (work / "signoff").mkdir()
        for path in (root / "signoff").glob("*.toml"):
            shutil.copy(path, work / "signoff" / path.name)
        gds, netlist = work / "build" / "gds" / f"{cell}.gds", work / "build" / "spice" / f"{cell}.spice"
        gds.parent.mkdir(parents=True)
        netlist.parent.mkdir(parents=True)

        iterations, ended = [], None
        for number in range(1, limit + 1):
            generator.size_circuit(sizes=sizes)
            sizes = dict(generator.drawn)
            generator.generate_layout(gds)
            generator.generate_netlist(netlist)
            extracted = tools.extract([cell], config=work / "signoff" / "guvora.toml", root=work)[cell]
            folder = work / f"iteration_{number}"
            folder.mkdir()
            files = {}
            for kind, path in (("gds", gds), ("spice", netlist), ("extracted", extracted)):
                files[kind] = folder / f"{cell}.{kind}"
                shutil.copy(path, files[kind])
            point = Point(generator, files["extracted"], targets, folder / "char", grid, corner)
            tools.pool(point.runs())
            figures, arcs = point.read()
            iteration = Iteration(number, sizes, figures, arcs, misses(figures, goal), files)
            iterations.append(iteration)
            log(line(iteration, goal, cell))

            if not iteration.misses:
                ended = f"met at iteration {number}"
                break
            if len(iterations) > 1:
                before, now = iterations[-2].worst(goal), iteration.worst(goal)
                if before - now < targets.tolerance * before:
                    ended = f"no progress at iteration {number}: the worst figure went from {before:.3f} to {now:.3f} of its target, less than {targets.tolerance:g} better"
                    break
            if number == limit:
                ended = f"counter reached at iteration {number} of {limit}"
                break
            sizes = resize(generator, sizes, figures, goal)

        chosen = best(iterations)
        if chosen.misses:
            ended += f"; iteration {chosen.number} is written, with {len(chosen.misses)} missed"
        outputs = [build / "gds" / f"{cell}.gds", build / "spice" / f"{cell}.spice", build / "extracted" / f"{cell}.spice"]
        with replacing(*outputs) as new:
            for kind, path in zip(("gds", "spice", "extracted"), new):
                shutil.copy(chosen.files[kind], path)
        command = f"guvora loop {cell} {relative(spec, root)} --max-iter {limit}, started from the {start}"
        figures = {name: (round(chosen.figures[name], FIGURES[name][1]), goal[name]) for name in FIGURES}
        sizing.write_record(generator.record_path, cell, relative(spec, root), ended, chosen.sizes, figures, command)

    for name in chosen.misses:
        log(f"miss: {cell} {name} {shown(name, chosen.figures[name])} against {goal[name]:g}")
    log(f"{cell}: {ended}")
    return 1 if chosen.misses else 0


# rows loop:CELL:FIGURE of signoff/pending, for the spec's figures and a flip-flop core's targets,
# and loop:CELL:record for a cell that keeps no record
ROW = re.compile(r"loop:([A-Z0-9_]+):(\w+)\s+(\S.*)")
NAMES = (*FIGURES, *core.FIGURES)


def listed(pending):
    """{(cell, figure): reason} of the loop rows of a pending list."""
    path = Path(pending)
    rows = {}
    for number, text_line in pending_rows(path, "loop:"):
        match = ROW.fullmatch(text_line)
        if not match or (match.group(2) not in NAMES and match.group(2) != "record"):
            raise Error(f"{path.name} line {number}: a loop row is loop:CELL:FIGURE with a figure of {', '.join(NAMES)} or record, and a reason")
        rows[(match.group(1), match.group(2))] = match.group(3)
    return rows


def judge(measured, unrecorded, rows):
    """Problem lines: a miss without its row or its measured value, a row under a met figure or under no figure, a record row that is wrong.

    measured maps each cell to ({figure: value}, {figure: target}), the spec's
    figures of a cell built from its record or the core targets of a cell
    sized by the square law; unrecorded lists the cells of the build that
    keep no record.
    """
    problems = []
    for cell, (figures, targets) in measured.items():
        for name in targets:
            row = rows.get((cell, name))
            value = shown(name, figures[name])
            if figures[name] > targets[name]:
                if row is None:
                    problems.append(f"loop:{cell}:{name} misses, {value} against {targets[name]:g}, and is not listed")
                elif f"measured {value}" not in row:
                    problems.append(f"loop:{cell}:{name} is listed without its measured value, {value}")
            elif row is not None:
                problems.append(f"loop:{cell}:{name} is listed but met, {value} against {targets[name]:g}")
        if cell not in unrecorded:
            if (cell, "record") in rows:
                problems.append(f"loop:{cell}:record is listed, but {cell} is built from its record")
            problems += [f"loop:{cell}:{name} is listed, but {cell} has no target {name}" for (row_cell, name) in rows if row_cell == cell and name != "record" and name not in targets]
    for cell in unrecorded:
        if (cell, "record") not in rows:
            problems.append(f"{cell} keeps no record, and loop:{cell}:record is not listed")
        targets = measured.get(cell, ({}, {}))[1]
        for row_cell, name in rows:
            if row_cell == cell and name != "record" and name not in targets:
                problems.append(f"loop:{cell}:{name} is listed, but {cell} keeps no record" if name in FIGURES else f"loop:{cell}:{name} is listed, but {cell} has no target {name}")
    return problems
