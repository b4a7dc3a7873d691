"""The Liberty tables at the lightest load against ngspice under a 1 ps maximum step.

At typ_3p3V_25C every point of the lightest load's column of the delay and
transition tables is simulated again on the extracted cell of the lib step:
each arc of INV_X1 and MAJ3_X1 (the default arc and every conditional one)
and DFFR_X1's CLK to Q and RESET_B to Q. The decks are the characterisation's
own with their kind's options and a 1 ps maximum step, which resolves the
sharpest output edge of the library (about 25 ps from 20 to 80%). Each
committed figure must agree within 5% or 2 ps, the bound of the
specification's Liberty row. At this load the output edge is the shortest of
the table, so a step too long for it shows here first.
"""

import dataclasses
import math

import pytest

import libertyfile
from guvora import cells, corners, template, tools
from guvora.benches import Run
from guvora.benches import grid as grids
from guvora.benches.combinational import CombinationalTest
from guvora.benches.sequential import FlipFlopTest

CORNER = "typ"
STEP_NS = 0.001
SHARE = 0.05
TIME_NS = 0.002
COMBINATIONAL = ("INV_X1", "MAJ3_X1")
FLOP = "DFFR_X1"
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def agrees(table, simulated):
    """Whether a Liberty figure lies within SHARE or TIME_NS of the simulated one, both in ns."""
    for value in (table, simulated):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is no finite time")
    if simulated <= 0:
        raise ValueError(f"a simulated time of {simulated!r} ns is no delay or transition")
    difference = abs(table - simulated)
    return difference <= SHARE * simulated or difference <= TIME_NS


def disagreements(name, group, edges, rows):
    """Lines for each point where group's first column differs from rows {edge: {'delay': [...], 'slew': [...]}} in ns."""
    found = []
    for edge, figures in rows.items():
        for kind, key in zip(TABLES[edge], ("delay", "slew")):
            column = [row[0] for row in group.one(kind).table()]
            if len(column) != len(edges):
                found.append(f"{name} {kind}: {len(column)} rows against {len(edges)} slews")
                continue
            for slew, table, simulated in zip(edges, column, figures[key]):
                if not agrees(table, simulated):
                    found.append(f"{name} {kind} at {slew:g} ns: Liberty {table * 1e3:.1f} ps, ngspice {simulated * 1e3:.1f} ps ({table / simulated:.3f})")
    return found


def timing(pin, related, **attributes):
    groups = [
        group
        for group in pin.find("timing")
        if group.attributes["related_pin"] == related and all(group.attributes.get(key) == value for key, value in attributes.items())
    ]
    assert len(groups) == 1, f"{len(groups)} timing groups of {related} with {attributes}"
    return groups[0]


def lightest(grid):
    """The grid cut to its lightest load, with the arc decks' step at STEP_NS."""
    decks = {kind: dataclasses.replace(grid.decks[kind], max_step=STEP_NS) for kind in ("combinational_arc", "flip_flop_arc")}
    return dataclasses.replace(grid, loads=(min(grid.loads),), capacitance_point=None, decks={**grid.decks, **decks})


# the bound
@pytest.mark.parametrize(
    "table, simulated, holds",
    [
        (0.1049, 0.1, True),
        (0.1051, 0.1, False),
        (0.0951, 0.1, True),
        (0.0949, 0.1, False),
        (0.0319, 0.030, True),
        (0.0321, 0.030, False),
        (0.0281, 0.030, True),
        (0.0279, 0.030, False),
    ],
)
def test_bound_is_five_percent_or_two_ps_either_way(table, simulated, holds):
    assert agrees(table, simulated) is holds


@pytest.mark.parametrize("table, simulated", [(float("nan"), 0.1), (0.1, float("inf")), ("0.1", 0.1), (None, 0.1), (0.1, 0.0)])
def test_bound_refuses_a_garbled_figure(table, simulated):
    with pytest.raises(ValueError):
        agrees(table, simulated)


def test_a_table_of_another_length_is_a_disagreement():
    group = libertyfile.parse('timing () { cell_rise (t) { values ("0.1, 0.2", "0.3, 0.4"); } rise_transition (t) { values ("0.1, 0.2", "0.3, 0.4"); } }')
    found = disagreements("X", group, (0.03, 0.2, 1.5), {"rise": {"delay": [0.1, 0.3, 0.5], "slew": [0.1, 0.3, 0.5]}})
    assert found == ["X cell_rise: 2 rows against 3 slews", "X rise_transition: 2 rows against 3 slews"]


def test_a_point_past_the_bound_is_named():
    group = libertyfile.parse('timing () { cell_fall (t) { values ("0.1, 0.2", "0.3, 0.4"); } fall_transition (t) { values ("0.0651, 0.2", "0.3, 0.4"); } }')
    found = disagreements("X", group, (0.03, 0.2), {"fall": {"delay": [0.1, 0.3], "slew": [0.06, 0.3]}})
    assert found == ["X fall_transition at 0.03 ns: Liberty 65.1 ps, ngspice 60.0 ps (1.085)"]


def test_a_missing_table_fails():
    holder = libertyfile.Group("timing", [])
    with pytest.raises(AssertionError):
        disagreements("X", holder, (0.03,), {"rise": {"delay": [0.1], "slew": [0.1]}})


# the committed tables
def test_lightest_load_tables_agree_with_a_1ps_run(root, built, tmp_path):
    corner = corners.select([CORNER])[0]
    grid = grids.load()
    library = libertyfile.parse((root / "views" / f"guvora_{corner.name}.lib").read_text())
    template_loads = library.one("lu_table_template", "delay_template").complex["index_2"][0].split(",")
    assert float(template_loads[0]) == min(grid.loads), "the Liberty's first load is not the grid's lightest"
    one = lightest(grid)
    layout_template = template.load()
    generators = {}
    for name in COMBINATIONAL + (FLOP,):
        generator = cells.generator(name, layout_template=layout_template, build=built / "build")
        generator.size_circuit()
        generators[name] = generator
    netlists = {name: built / "build" / "extracted" / f"{name}.spice" for name in generators}

    combinational = [CombinationalTest(generators[name], netlists[name], corner, one, folder=tmp_path) for name in COMBINATIONAL]
    flop = FlipFlopTest(generators[FLOP], netlists[FLOP], corner, one, folder=tmp_path)
    runs = [run for test in combinational for run in test.generate_testbench()]
    runs += [Run(flop.folder / arc, *flop.arc_deck(arc)) for arc in flop.ARCS]
    leakage = Run(flop.folder / "leakage", flop.leakage_deck())
    logs = tools.pool(runs + [leakage])

    found = []
    for test in combinational:
        cell = library.one("cell", test.cell)
        for (pin, output), entry in test.check_results()["timing"].items():
            output_pin = cell.one("pin", output)
            rows = {edge: {key: entry[f"{key}_{edge}"][:, 0] * 1e9 for key in ("delay", "slew")} for edge in TABLES}
            found += disagreements(f"{test.cell} {pin} to {output}", timing(output_pin, pin, when=None), one.slews, rows)
            for when, state in entry["states"].items():
                rows = {edge: {key: state[f"{key}_{edge}"][:, 0] * 1e9 for key in ("delay", "slew")} for edge in TABLES}
                found += disagreements(f"{test.cell} {pin} to {output} when {when}", timing(output_pin, pin, when=when), one.slews, rows)

    powers = {entry["when"]: entry["power"] for entry in flop.read_leakage(logs[-1])}
    figures = {arc: flop.read_arc(arc, powers) for arc in flop.ARCS}
    q = library.one("cell", FLOP).one("pin", flop.output)
    edge = {"rise": {key: figures["clock_rise"][key][:, 0] * 1e9 for key in ("delay", "slew")}, "fall": {key: figures["clock_fall"][key][:, 0] * 1e9 for key in ("delay", "slew")}}
    found += disagreements(f"{FLOP} {flop.clock} to {flop.output}", timing(q, flop.clock, timing_type="rising_edge"), one.slews, edge)
    clear = {"fall": {key: figures["clear"][key][:, 0] * 1e9 for key in ("delay", "slew")}}
    found += disagreements(f"{FLOP} {flop.reset} to {flop.output}", timing(q, flop.reset, timing_type="clear"), one.slews, clear)
    assert not found, f"{len(found)} figures at the lightest load past 5% and 2 ps:\n" + "\n".join(found)
