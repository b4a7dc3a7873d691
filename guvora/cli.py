"""python3 -m guvora: the command line."""

import argparse
import sys
from pathlib import Path

from guvora import Error, cells, template
from guvora.files import replacing
from guvora.views import lef

BUILD = Path("build")

# benches that the rows of signoff/guvora.toml name
BENCHES = ["tmr_seu", "tmr_capture", "tmr_layout", "tmr_reset", "tfilt", "dffr_seu"]


def draw(args):
    layout_template = template.load()
    if args.spec and len(args.cell) > 1:
        raise Error("--spec takes one cell")
    generators = [cells.generator(name, spec=args.spec, layout_template=layout_template) for name in args.cell]
    for generator in generators:
        generator.size_circuit()
    for generator in generators:
        gds, netlist = generator.gds_path(args.build), generator.netlist_path(args.build)
        with replacing(gds, netlist) as (new_gds, new_netlist):
            generator.generate_layout(new_gds)
            generator.generate_netlist(new_netlist)
        print(f"{generator.name}: {generator.sites} sites, {gds} and {netlist}")


def lib(args):
    layout_template = template.load()
    generators = []
    for name in cells.built():
        generator = cells.generator(name, layout_template=layout_template)
        generator.size_circuit()
        generators.append(generator)
    path = args.build / "views" / "guvora.lef"
    with replacing(path) as (new,):
        lef.write(new, layout_template, generators, args.build / "gds")
    print(f"{path}: {len(generators)} macros")


def listing(args):
    print(" ".join(cells.built()))


def bench(args):
    if args.name not in BENCHES:
        raise Error(f"unknown bench {args.name}")
    raise Error(f"bench {args.name} is not built yet")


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
    views = commands.add_parser("lib", help="write the library views in BUILD/views")
    views.set_defaults(run=lib)
    names = commands.add_parser("cells", help="list the cells that have a generator")
    names.set_defaults(run=listing)
    run = commands.add_parser("bench", help="run a bench of the specification")
    run.add_argument("name")
    run.set_defaults(run=bench)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except Error as error:
        print(f"guvora: {error}", file=sys.stderr)
        return 2
    return 0
