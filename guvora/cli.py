"""python3 -m guvora: the command line."""

import argparse
import dataclasses
import resource
import sys
import time
from pathlib import Path

from guvora import ROOT, Error, cells, core, corners, lut, rad, sizing, template, tools
from guvora import loop as layout_loop
from guvora import block as routed_block
from guvora import platform as flow_platform
from guvora import pdk as layer
from guvora import shuttle as shuttle_tile
from guvora.benches import fo4 as fo4_bench
from guvora.benches import edge as edge_bench
from guvora.benches import lumped
from guvora.benches import path as path_test
from guvora.benches import grid as grids
from guvora.benches.combinational import CombinationalTest
from guvora.benches.sequential import FlipFlopTest
from guvora.files import replacing
from guvora.views import lef, liberty, verilog

BUILD = Path("build")

# benches that the rows of signoff/guvora.toml name
BENCHES = ["tmr_seu", "tmr_capture", "tmr_layout", "tmr_reset", "tfilt", "dffr_seu"]


def draw(args):
    layout_template = template.load()
    if args.spec and len(args.cell) > 1:
        raise Error("--spec takes one cell")
    generators = [cells.generator(name, spec=args.spec, layout_template=layout_template, build=args.build) for name in args.cell]
    for generator in generators:
        generator.size_circuit()
    for generator in generators:
        gds, netlist = generator.gds_path(args.build), generator.netlist_path(args.build)
        with replacing(gds, netlist) as (new_gds, new_netlist):
            generator.generate_layout(new_gds)
            generator.generate_netlist(new_netlist)
        print(f"{generator.name}: {generator.sites} sites, {gds} and {netlist}")
        if generator.sizing:
            print(f"{generator.name}: sizing {generator.sizing.reason}")
        elif generator.recorded:
            print(f"{generator.name}: sizes from {generator.record_path.relative_to(ROOT)}")
    # a cell whose sizing ran out of steps is drawn, and the command reports the miss
    return 1 if any(generator.sizing and not generator.sizing.converged for generator in generators) else 0


def generators_of_library(layout_template, build=BUILD, names=None):
    generators = []
    for name in names or cells.built():
        generator = cells.generator(name, layout_template=layout_template, build=build)
        generator.size_circuit()
        generators.append(generator)
    return generators


def abstracts(args):
    layout_template = template.load()
    # the abstract is read from each drawn GDS, so the cells are not sized here
    generators = [cells.generator(name, layout_template=layout_template, build=args.build) for name in cells.built()]
    path = args.build / "views" / "guvora.lef"
    with replacing(path) as (new,):
        lef.write(new, layout_template, generators, args.build / "gds")
    print(f"{path}: {len(generators)} macros")


def children_cpu():
    """User and system time of every child process that has ended, in s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def lib(args):
    if args.build.resolve() != (ROOT / BUILD).resolve():
        raise Error("lib works in the project's build/ only, because signoff extract reads build/gds")
    for name in args.cell or []:
        if name not in cells.built():
            raise Error(f"unknown cell {name}" if name not in cells.LIBRARY else f"{name} has no generator yet")
    rows = layout_loop.listed(args.pending) if args.pending else None
    layout_template = template.load()
    generators = generators_of_library(layout_template, args.build, args.cell)
    chosen = corners.select(args.corner)
    grid = grids.load()
    logic_cells = [generator for generator in generators if generator.functions or generator.sequential]

    # a flip-flop core's targets, whose corners this run must characterise
    cores = {generator.name: core.read(generator.spec_path, generator.name) for generator in logic_cells if generator.spec_path.is_file()}
    cores = {name: targets for name, targets in cores.items() if targets}
    characterised = {corner.name for corner in chosen}
    for name, targets in cores.items():
        absent = sorted({target.corner for target in targets.values() if target.corner} - characterised)
        if absent and rows is not None:
            raise Error(f"{name}: its targets are at {', '.join(absent)}, which this run does not characterise")

    # extraction and characterisation
    netlists = tools.extract([generator.name for generator in logic_cells]) if logic_cells else {}
    tests = [
        (FlipFlopTest if generator.sequential else CombinationalTest)(generator, netlists[generator.name], corner, grid, folder=args.build / "char")
        for corner in chosen
        for generator in logic_cells
    ]

    # the spec's figures of every cell built from its record, measured as guvora loop measures them
    specified = [generator for generator in logic_cells if generator.spec_path.is_file()]
    points = {
        generator.name: layout_loop.Point(generator, netlists[generator.name], sizing.read_targets(generator.spec_path, generator.name), args.build / "char" / "spec" / generator.name, grid)
        for generator in specified
        if generator.recorded
    }
    unrecorded = [generator.name for generator in specified if not generator.recorded]

    # the combinational cells go first, so that a table they cannot measure stops the run before the flip-flops' searches
    models = {}
    for number, batch in enumerate(([test for test in tests if not isinstance(test, FlipFlopTest)], [test for test in tests if isinstance(test, FlipFlopTest)])):
        extra = [run for point in points.values() for run in point.runs()] if number == 0 else []
        if not batch and not extra:
            continue
        runs = [run for test in batch for run in test.generate_testbench()] + extra
        cells_named = {test.cell for test in batch} | (set(points) if extra else set())
        print(f"characterisation: {len(runs)} ngspice runs for {len(cells_named)} cells at {len(chosen)} corners" + (f", {len(extra)} of them the spec's figures at {sizing.CORNER}" if extra else ""))
        start, used = time.monotonic(), children_cpu()
        tools.pool(runs)
        print(f"characterisation: {time.monotonic() - start:.1f} s wall, {children_cpu() - used:.1f} s of ngspice CPU time")
        for test in batch:
            test.check_results()
            test.save()
            models[(test.corner.name, test.cell)] = test.create_model()

    # views
    views = args.build / "views"
    paths = [views / "guvora.lef"] + [views / f"guvora_{corner.name}.lib" for corner in chosen]
    typical = next((corner for corner in chosen if corner.typical), None)
    if typical:
        paths.append(views / "guvora.v")
    with replacing(*paths) as new:
        lef.write(new[0], layout_template, generators, args.build / "gds")
        for corner, path in zip(chosen, new[1:]):
            groups = []
            for generator in generators:
                if (corner.name, generator.name) in models:
                    groups.append(models[(corner.name, generator.name)][0])
                elif generator.lef_class == "CORE SPACER":
                    groups.append(liberty.filler(generator.name, generator.area_um2))
            slews = grid.sequential.constraint_slews if any(generator.sequential for generator in logic_cells) else None
            liberty.write(path, corner, grid, groups, constraint_slews=slews)
        if typical:
            modules = [models[(typical.name, generator.name)][1] for generator in logic_cells]
            verilog.write(new[-1], typical, grid, modules)
    for path in paths:
        print(path)

    # the spec's figures, judged against the loop rows of the pending list
    measured = {}
    for name, point in points.items():
        figures, arcs = point.read()
        goal = layout_loop.wanted(point.targets)
        measured[name] = (figures, goal)
        for figure in layout_loop.FIGURES:
            state = "missed" if figure in layout_loop.misses(figures, goal) else "met"
            where = f" ({arcs[figure]})" if figure in arcs else ""
            print(f"spec {name} {figure}: {layout_loop.shown(figure, figures[figure])} against {goal[figure]:g}, {state}{where}")
    for name in unrecorded:
        print(f"spec {name}: sized by the square law from its spec, with no record")
    for generator in logic_cells:
        targets = cores.get(generator.name)
        if not targets:
            continue
        if {target.corner for target in targets.values() if target.corner} - characterised:
            print(f"spec {generator.name}: its targets are not measured in a run without their corner")
            continue
        files = {test.corner.name: test.folder / "figures.json" for test in tests if test.cell == generator.name}
        measured[generator.name] = core.check(generator, targets, files, args.build, grid)
    if rows is None:
        return 0
    problems = layout_loop.judge(measured, unrecorded, rows)
    for problem in problems:
        print(f"guvora: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"every spec miss stands in {args.pending}")
    return 0


def run_loop(args):
    return layout_loop.run(args.cell, args.spec, args.max_iter, args.start, build=args.build)


def fo4(args):
    """FO4 of INV_X1 on the extracted netlist and on the schematic with and without the models' layout estimate."""
    cell = "INV_X1"
    schematic = ROOT / BUILD / "spice" / f"{cell}.spice"
    extracted = ROOT / BUILD / "extracted" / f"{cell}.spice"
    for path in (schematic, extracted):
        if not path.is_file():
            raise Error(f"no {path.relative_to(ROOT)}; run make lib first")
    folder = ROOT / BUILD / "char" / "fo4"
    bare = fo4_bench.without_layout_estimate(schematic, folder / f"{cell}.pre_layout0.spice")
    netlists = {"extracted": extracted, "schematic": schematic, "schematic, pre_layout=0": bare}
    print(f"{'corner':16} {'netlist':26} {'fall ps':>8} {'rise ps':>8} {'input slew ps':>14}")
    for corner in corners.select(args.corner):
        for index, (label, netlist) in enumerate(netlists.items()):
            found = fo4_bench.measure(cell, netlist, corner, folder / f"{corner.name}_{index}")
            print(f"{corner.name:16} {label:26} {found['fall'] * 1e12:8.1f} {found['rise'] * 1e12:8.1f} {found['slew_in'] * 1e12:14.1f}")


def one_point(args):
    """Delays of one arc at one grid point on the extracted netlist, the schematic with pre_layout=0, and that schematic with the wiring lumped."""
    generator = cells.generator(args.cell)
    generator.size_circuit()
    schematic = ROOT / BUILD / "spice" / f"{args.cell}.spice"
    extracted = ROOT / BUILD / "extracted" / f"{args.cell}.spice"
    for path in (schematic, extracted):
        if not path.is_file():
            raise Error(f"no {path.relative_to(ROOT)}; run make lib first")
    folder = ROOT / BUILD / "char" / "point" / args.cell
    bare = fo4_bench.without_layout_estimate(schematic, folder / f"{args.cell}.pre_layout0.spice")
    lumped.netlist(schematic, extracted, args.cell, folder / f"{args.cell}.lumped.spice")
    netlists = {"extracted": extracted, "schematic, pre_layout=0": bare, "pre_layout=0, wiring lumped": folder / f"{args.cell}.lumped.spice"}
    grid = grids.load()
    slew, load = args.slew - 1, args.load - 1
    if not (0 <= slew < len(grid.slews) and 0 <= load < len(grid.loads)):
        raise Error(f"point ({args.slew}, {args.load}) lies outside the {len(grid.slews)} by {len(grid.loads)} grid")
    print(f"{args.cell} {args.pin}: slew {grid.slews[slew] * 1e3:g} ps, load {grid.loads[load] * 1e3:g} fF")
    print("each edge: the slowest side state's delay in ps, then every other state's in parentheses")
    print(f"{'corner':16} {'netlist':28} {'rise':32} {'fall':32}")

    def states(found):
        first, others = found[0], found[1:]
        rest = ", ".join(f"{delay * 1e12:.1f} {state}" for delay, state in others)
        return f"{first[0] * 1e12:.1f} {first[1]}" + (f" ({rest})" if rest else "")

    for corner in corners.select(args.corner):
        found = {}
        for index, (label, netlist) in enumerate(netlists.items()):
            found[label] = lumped.point(generator, netlist, corner, args.pin, slew, load, folder / f"{corner.name}_{index}", grid)
            print(f"{corner.name:16} {label:28} {states(found[label]['rise']):32} {states(found[label]['fall']):32}")
        ratio = {edge: found["extracted"][edge][0][0] / found["schematic, pre_layout=0"][edge][0][0] for edge in ("rise", "fall")}
        print(f"{corner.name:16} {'layout overhead':28} {ratio['rise']:<32.3f} {ratio['fall']:<32.3f}")


def paths(args):
    """The chain of INV_X1 and MAJ3_X1 timed by OpenSTA from the Liberty and simulated on the extracted cells."""
    grid = grids.load(args.grid) if args.grid else grids.load()
    netlists = {cell: args.netlists / f"{cell}.spice" for cell in path_test.CELLS}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise Error(f"no {netlist}; run make lib first")
    chosen = corners.select(args.corner)
    libraries = {corner.name: args.liberty / f"guvora_{corner.name}.lib" for corner in chosen}
    for library in libraries.values():
        if not library.is_file():
            raise Error(f"no Liberty {library}")
    rows = path_test.listed(args.pending) if args.pending else set()
    folder = args.build / "paths"

    def one(corner):
        timed = path_test.sta(libraries[corner.name], folder / corner.name / "sta")
        simulated = path_test.spice(netlists, corner, grid, folder / corner.name / "spice")
        return path_test.compare(timed, simulated)

    results = dict(zip((corner.name for corner in chosen), tools.pool([lambda corner=corner: one(corner) for corner in chosen])))
    print(f"path test: input slew {path_test.INPUT_SLEW_NS:g} ns, stage limit {path_test.STAGE_LIMIT:.0%}, path limit {path_test.PATH_LIMIT:.0%}")
    print(f"{'corner':16} {'stage':12} {'cell':8} {'delay sta':>10} {'spice':>8} {'ratio':>7} {'slew sta':>9} {'spice':>8} {'ratio':>7}  ")
    for corner, table in results.items():
        for row in table:
            slew = f"{row['slew_sta'] * 1e3:9.1f} {row['slew_spice'] * 1e3:8.1f} {row['slew_ratio']:7.3f}" if row["slew_ratio"] else f"{'':9} {'':8} {'':7}"
            mark = "past" if path_test.past(row) else ""
            listed = "listed" if (corner, row["stage"]) in rows else ""
            print(f"{corner:16} {row['stage']:12} {row['cell']:8} {row['delay_sta'] * 1e3:10.1f} {row['delay_spice'] * 1e3:8.1f} {row['delay_ratio']:7.3f} {slew}  {mark} {listed}".rstrip())
    unlisted, stale = path_test.judge(results, rows)
    if args.pending is None:
        return 0
    if unlisted or stale:
        problems = [f"paths:{corner}:{stage} is past its limit and not listed" for corner, stage in unlisted]
        problems += [f"paths:{corner}:{stage} is listed but within its limit" for corner, stage in stale]
        print(f"guvora: path test: {'; '.join(problems)}", file=sys.stderr)
        return 1
    print(f"path test: every stage past its limit is listed in {args.pending}")
    return 0


def driver_edge(args):
    """The rising output of INV_X1 driving its own input load, for the waveform of pdk/characterisation.yaml."""
    netlist = ROOT / BUILD / "extracted" / "INV_X1.spice"
    if not netlist.is_file():
        raise Error(f"no {netlist.relative_to(ROOT)}; run make lib first")
    corner = corners.select([args.corner])[0]
    points = edge_bench.measure(netlist, corner, args.build / "char" / "edge" / corner.name)
    print(f"# written by guvora edge --corner {corner.short}: INV_X1 driving INV_X1, in units of the 20 to 80% time")
    print("waveform: [" + ", ".join(f"[{time:g}, {share:g}]" for time, share in points) + "]")


def mapping(args):
    pdk = layer.load(args.pdk)
    found = pdk.map(args.name, args.strategy)
    device = found.device
    via = f" through {found.generic}" if found.generic != found.name else ""
    print(f"{found.name}: {device.model} ({found.outcome}{via}, strategy {args.strategy})")
    if found.note:
        print(f"  {found.note}")
    for line in device.describe():
        print(line)


def tables(args):
    pdk = layer.load(args.pdk)
    chosen = corners.select(args.corner)
    for name in args.name:
        lut.mos(pdk, name)
    folder = args.build / "lut"
    jobs = [(name, corner) for corner in chosen for name in args.name]
    tools.pool([lambda name=name, corner=corner: lut.build(pdk, name, corner, folder) for name, corner in jobs])
    for name, corner in jobs:
        print(folder / lut.file_name(pdk.name, name, corner))


def size(args):
    generator = cells.generator(args.cell, spec=args.spec, build=args.build)
    targets = sizing.read_targets(generator.spec_path, generator.name)
    generator.size_circuit(log=print)
    widths = ", ".join(f"{group} {generator.sizing.fingers[group]} x {width / 1000:.3f} um" for group, width in generator.sizing.widths.items())
    print(f"{generator.name}: {widths}, {generator.sites} sites, {generator.area_um2:.2f} um2 against the bound of {targets.area_um2:g} um2")
    if not generator.sizing.converged or generator.area_um2 > targets.area_um2:
        return 1
    return 0


def platform(args):
    path = flow_platform.write(args.build)
    print(f"{path}: ORFS platform of {', '.join(cells.built())}")


def block(args):
    for line in routed_block.run(args.build):
        print(line)


def shuttle(args):
    rules = shuttle_tile.pending_rules(args.pending) if args.pending else set()
    lines, found = shuttle_tile.run(args.build, gds=args.gds, processes=args.mp)
    print(f"{args.build / 'shuttle' / 'report.txt'}:")
    for line in lines:
        print(line)
    if not args.pending:
        return 1 if found else 0
    difference = shuttle_tile.compare_pending(found, rules)
    if difference:
        print(f"guvora: {difference}", file=sys.stderr)
        return 1
    print(f"every finding stands in {args.pending}")
    return 0


def listing(args):
    print(" ".join(cells.built()))


def bench(args):
    if args.name not in BENCHES:
        raise Error(f"unknown bench {args.name}")
    if args.name != "dffr_seu":
        raise Error(f"bench {args.name} is not built yet")
    settings = signoff_settings()
    generator = cells.generator("DFFR_X1")
    header = f".include {settings['header']}"
    strikes = rad.latch_strikes(generator, settings["netlist"], settings["corner"], header)
    found = rad.critical_charges(strikes, settings["dir"] / "strikes")
    lines = [f"{'node':10} {'stored':>6} {'phase':>6} {'strike':>6} {'qcrit fC':>9}"]
    for (strike, direction) in strikes:
        charge, _ = found[(strike.node, strike.stored, strike.phase)]
        lines.append(f"{strike.node:10} {strike.stored:6} {strike.phase:5g}T {direction:>6} {charge * 1e15:9.1f}")
    (settings["dir"] / "dffr_seu.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    node, charge = rad.least({key: value[0] for key, value in found.items()})
    print(f"qcrit_min_fc = {charge * 1e15:.4g}")


def signoff_settings():
    """The corner, header, netlist and folder that signoff gives a bench command in its environment."""
    import os

    def value(key):
        if f"SIGNOFF_{key}" not in os.environ:
            raise Error(f"SIGNOFF_{key} is not set; a bench command runs under signoff run")
        return os.environ[f"SIGNOFF_{key}"]

    name = value("CORNER")
    corner = corners.select([name])[0]
    try:
        vdd = float(value("VDD"))
        params = {key: float(value(key.upper())) for key in ("strike_fc", "strike_rise_ps", "strike_fall_ps")}
    except ValueError:
        raise Error("a SIGNOFF_ setting of the corner is not a number") from None
    if abs(vdd - corner.vdd) > 1e-9:
        raise Error(f"SIGNOFF_VDD {vdd:g} V differs from corner {name}'s {corner.vdd:g} V")
    corner = dataclasses.replace(corner, params={**corner.params, **params})
    folder = Path(value("DIR"))
    return {"corner": corner, "header": Path(value("HEADER")), "netlist": Path(value("NETLIST")), "dir": folder}


def charge_map(args):
    from guvora import qcrit

    items, widths, clock = qcrit.run(args.build, args.report)
    for line in qcrit.summary(items, widths, clock):
        print(line)
    print(args.report)
    failed = sum(item.failed for item in items)
    if failed:
        print(f"guvora: qcrit: {failed} of {len(items)} items failed and have no critical charge, see {args.report}", file=sys.stderr)
        return 1
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(prog="guvora")
    parser.add_argument("--build", type=Path, default=BUILD, help="output folder (default build)")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="draw cells: GDS and schematic")
    one.add_argument("cell", nargs="+")
    one.add_argument("--spec", type=Path, help="spec file of a single cell (default specs/CELL.yaml)")
    one.set_defaults(run=draw)
    views = commands.add_parser("lib", help="extract, characterise and write the library views in build/views")
    views.add_argument("--corner", action="append", help="typ or slow, or a full corner name (default every corner)")
    views.add_argument("--cell", action="append", help="a cell to build alone (default every cell with a generator)")
    views.add_argument("--pending", type=Path, help="fail unless every spec miss is a loop:CELL:FIGURE row of this list with its measured value")
    views.set_defaults(run=lib)
    closing = commands.add_parser("loop", help="size, draw, extract and simulate a cell until its spec is met; writes cells/CELL.sizes.yaml")
    closing.add_argument("cell")
    closing.add_argument("spec", type=Path)
    closing.add_argument("--max-iter", type=int, help="iterations at most (default the spec's iterations)")
    closing.add_argument("--start", choices=layout_loop.STARTS, default="record", help="first sizes: the cell's record or the spec's square law (default record)")
    closing.set_defaults(run=run_loop)
    lef_only = commands.add_parser("lef", help="write BUILD/views/guvora.lef alone")
    lef_only.set_defaults(run=abstracts)
    chain = commands.add_parser("fo4", help="FO4 delay of INV_X1, extracted and schematic")
    chain.add_argument("--corner", action="append", help="typ or slow (default both)")
    chain.set_defaults(run=fo4)
    at = commands.add_parser("point", help="one arc at one grid point: extracted, schematic with pre_layout=0, and wiring lumped")
    at.add_argument("cell")
    at.add_argument("pin")
    at.add_argument("--slew", type=int, default=3, help="slew index from 1 (default 3)")
    at.add_argument("--load", type=int, default=3, help="load index from 1 (default 3)")
    at.add_argument("--corner", action="append", help="typ or slow (default both)")
    at.set_defaults(run=one_point)
    chained = commands.add_parser("paths", help="path test: a chain of INV_X1 and MAJ3_X1 in OpenSTA and in ngspice on the extracted cells")
    chained.add_argument("--liberty", type=Path, default=Path("views"), help="folder of guvora_CORNER.lib (default views)")
    chained.add_argument("--netlists", type=Path, default=BUILD / "extracted", help="folder of the extracted cells (default build/extracted)")
    chained.add_argument("--grid", type=Path, help="characterisation file whose input edge drives the chain (default pdk/characterisation.yaml)")
    chained.add_argument("--corner", action="append", help="typ or slow (default both)")
    chained.add_argument("--pending", type=Path, help="fail unless the stages past their limit are exactly the paths:CORNER:STAGE rows of this list")
    chained.set_defaults(run=paths)
    shaped = commands.add_parser("edge", help="the driver-shaped input edge: INV_X1 driving its own input load, extracted")
    shaped.add_argument("--corner", default="typ", help="typ or slow (default typ)")
    shaped.set_defaults(run=driver_edge)
    device = commands.add_parser("map", help="map a generic device name to the kit")
    device.add_argument("name")
    device.add_argument("--strategy", choices=layer.STRATEGIES, default="strict")
    device.add_argument("--pdk", default="sg13g2")
    device.set_defaults(run=mapping)
    table = commands.add_parser("lut", help="look-up tables of vth and uCox")
    table_commands = table.add_subparsers(dest="action", required=True)
    table_build = table_commands.add_parser("build", help="build BUILD/lut/PDK_NAME_CORNER.npz")
    table_build.add_argument("name", nargs="+")
    table_build.add_argument("--corner", action="append", help="typ or slow (default both)")
    table_build.add_argument("--pdk", default="sg13g2")
    table_build.set_defaults(run=tables)
    sized = commands.add_parser("size", help="square-law sizing of a cell from its spec file, with the log of every step")
    sized.add_argument("cell")
    sized.add_argument("spec", type=Path)
    sized.set_defaults(run=size)
    flow = commands.add_parser("platform", help="write BUILD/platform for OpenROAD-flow-scripts from the kit's platform and the template")
    flow.set_defaults(run=platform)
    routed = commands.add_parser("block", help="place and route block/ with OpenROAD-flow-scripts on BUILD/platform")
    routed.set_defaults(run=block)
    tile = commands.add_parser("shuttle", help="the routed block as a shuttle tile with the kit's seal ring and fillers, checked by the kit's full deck with density")
    tile.add_argument("--gds", type=Path, help="routed GDS (default BUILD/block/6_final.gds)")
    tile.add_argument("--mp", type=int, default=2, help="processes of the kit's deck (default 2)")
    tile.add_argument("--pending", type=Path, help="pass when the findings are exactly the shuttle:RULE rows of this list")
    tile.set_defaults(run=shuttle)
    names = commands.add_parser("cells", help="list the cells that have a generator")
    names.set_defaults(run=listing)
    run = commands.add_parser("bench", help="run a bench of the specification")
    run.add_argument("name")
    run.set_defaults(run=bench)
    study = commands.add_parser("qcrit", help="critical charge of every node of INV_X1, MAJ3_X1 and DFFR_X1 at both corners, and the INV_X1 strike transient")
    study.add_argument("--report", type=Path, default=ROOT / "doc" / "qcrit.rst", help="report to write (default doc/qcrit.rst)")
    study.set_defaults(run=charge_map)
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except layer.Refused as error:
        print(f"guvora: {error}", file=sys.stderr)
        return 3
    except Error as error:
        print(f"guvora: {error}", file=sys.stderr)
        return 2
