"""The path test over capacitance windows and points, on library copies rebuilt from one characterisation's waveforms."""

import argparse
import dataclasses
import itertools
import sys
from pathlib import Path

from guvora import ROOT, Error, corners, template, tools
from guvora.benches import grid as grids
from guvora.benches import path as path_test
from guvora.benches.combinational import CombinationalTest
from guvora.cli import generators_of_library
from guvora.views import liberty

WINDOWS = (0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 0.95)
POINTS = (None, (0, 1), (1, 1), (2, 1), (2, 2), (3, 1), (1, 0))


def tally(rows):
    """Stages past their limit, and the two path ratios, of one corner's compare rows."""
    stages = [row for row in rows if not row["stage"].startswith("path_")]
    paths = [row["delay_ratio"] for row in rows if row["stage"].startswith("path_")]
    if not stages or len(paths) != 2:
        raise Error("the chain's rows lack stages or a path")
    return sum(path_test.past(row) for row in stages), paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="capacitance_study")
    parser.add_argument("--ramp", action="store_true", help="a linear input ramp in place of the grid's waveform")
    parser.add_argument("--run", action="store_true", help="simulate the arc decks first (else they must be in build/study)")
    args = parser.parse_args(argv)
    base = grids.load()
    if args.ramp:
        base = dataclasses.replace(base, waveform=((0.0, 0.0), (1.0, 1.0)))
    folder = ROOT / "build" / "study" / ("ramp" if args.ramp else "waveform")
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in path_test.CELLS}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise Error(f"no {netlist}; run make lib first")

    generators = [generator for generator in generators_of_library(template.load(), ROOT / "build") if generator.functions]
    chosen = corners.select()
    tests = [CombinationalTest(generator, netlists[generator.name], corner, base, folder=folder / "char") for corner in chosen for generator in generators]
    if args.run:
        tools.pool([run for test in tests for run in test.generate_testbench()])
    simulated = {corner.name: path_test.spice(netlists, corner, base, folder / "spice" / corner.name) for corner in chosen}

    # one library copy for each window and point
    jobs = []
    for window, point in itertools.product(WINDOWS, POINTS):
        grid = dataclasses.replace(base, window=window, capacitance_point=point)
        label = f"w{window}_" + ("mean" if point is None else f"{point[0] + 1}_{point[1] + 1}")
        groups = {}
        for test in tests:
            test.grid = grid
            test.check_results()
            groups.setdefault(test.corner.name, []).append(test.create_model()[0])
        for corner in chosen:
            (folder / label).mkdir(parents=True, exist_ok=True)
            liberty.write(folder / label / f"guvora_{corner.name}.lib", corner, grid, groups[corner.name])
        jobs.append((window, point, label))

    def judge(label):
        return {corner.name: tally(path_test.compare(path_test.sta(folder / label / f"guvora_{corner.name}.lib", folder / label / "sta" / corner.name), simulated[corner.name])) for corner in chosen}

    results = tools.pool([lambda label=label: judge(label) for _, _, label in jobs])
    print(f"{'window':>6} {'point':>6} {'past':>4}  " + "  ".join(f"{corner.short} paths" for corner in chosen))
    for (window, point, _), found in zip(jobs, results):
        past = sum(count for count, _ in found.values())
        where = "mean" if point is None else f"{point[0] + 1},{point[1] + 1}"
        ratios = "  ".join(" ".join(f"{ratio:.3f}" for ratio in paths) for _, paths in found.values())
        print(f"{window:6g} {where:>6} {past:4d}  {ratios}")


if __name__ == "__main__":
    try:
        main()
    except Error as error:
        print(f"capacitance_study: {error}", file=sys.stderr)
        sys.exit(2)
