import itertools
import re
import subprocess

import numpy as np
import pytest

import libertyfile
from guvora import corners, logic

CORNERS = [corner.name for corner in corners.load()]
TYPICAL = corners.select(["typ"])[0].name
STA = "sta"
LOAD_INDEX = 2
TOLERANCE = 0.5e-3


def views(root):
    return root / "views"


def library_path(root, corner):
    return views(root) / f"guvora_{corner}.lib"


def library(root, corner):
    return libertyfile.parse(library_path(root, corner).read_text())


def grid(library):
    template = library.one("lu_table_template", "delay_template").complex
    return [[float(value) for value in template[name][0].split(",")] for name in ("index_1", "index_2")]


def arcs(library):
    """Each combinational arc of the library as (cell, output pin, related pin, default group, conditional groups)."""
    for cell in (cell for cell in library.find("cell") if not cell.find("ff")):
        for output in (pin for pin in cell.find("pin") if pin.attributes["direction"] == "output"):
            groups = output.find("timing")
            for related in sorted({group.attributes["related_pin"] for group in groups}):
                mine = [group for group in groups if group.attributes["related_pin"] == related]
                defaults = [group for group in mine if "when" not in group.attributes]
                assert len(defaults) == 1, f"{cell.args[0]} {related}: {len(defaults)} default arcs"
                yield cell, output, related, defaults[0], [group for group in mine if "when" in group.attributes]


def side_state(when):
    terms = [re.fullmatch(r"(!?)([A-Za-z_]\w*)", term.strip()) for term in when.split("&")]
    assert all(terms), f"when {when!r} is not a conjunction of inputs"
    return sorted((term[2], 0 if term[1] else 1) for term in terms)


def sdf_state(condition):
    terms = [re.fullmatch(r"(\w+) == 1'b([01])", term) for term in condition.split(" && ")]
    assert all(terms), f"sdf_cond {condition!r} is not a conjunction of pin tests"
    return sorted((term[1], int(term[2])) for term in terms)


def entry(table, row, column):
    return table.complex["values"][row].split(", ")[column]


# conditions
@pytest.mark.parametrize("corner", CORNERS)
def test_conditional_arcs_are_the_sensitising_side_states(root, corner):
    checked = 0
    for cell, output, pin, _, conditional in arcs(library(root, corner)):
        function = logic.Function(output.attributes["function"])
        others = sorted(group.args[0] for group in cell.find("pin") if group.attributes["direction"] == "input" and group.args[0] != pin)
        sensitising = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            if function({**side, pin: 0}) != function({**side, pin: 1}):
                sensitising.append(sorted(side.items()))

        states = [side_state(group.attributes["when"]) for group in conditional]
        for group, state in zip(conditional, states):
            assert [name for name, _ in state] == others, f"{cell.args[0]} {pin}: when {group.attributes['when']!r}"
            assert state in sensitising, f"{cell.args[0]} {pin}: {group.attributes['when']!r} does not move {output.args[0]}"
            assert sdf_state(group.attributes["sdf_cond"]) == state, f"{cell.args[0]} {pin}: {group.attributes['sdf_cond']!r}"
        assert len({tuple(state) for state in states}) == len(states)
        assert sorted(states) == (sorted(sensitising) if len(sensitising) > 1 else [])
        checked += len(states)
    assert checked >= 6


@pytest.mark.parametrize("corner", CORNERS)
def test_internal_power_carries_the_timing_conditions(root, corner):
    for cell in library(root, corner).find("cell"):
        for output in (pin for pin in cell.find("pin") if pin.attributes["direction"] == "output"):
            timing = sorted((group.attributes["related_pin"], group.attributes.get("when", "")) for group in output.find("timing"))
            power = sorted((group.attributes["related_pin"], group.attributes.get("when", "")) for group in output.find("internal_power"))
            assert power == timing, cell.args[0]


# default arc
@pytest.mark.parametrize("corner", CORNERS)
def test_default_arc_is_the_slowest_state_at_every_point(root, corner):
    checked = 0
    for cell, _, pin, default, conditional in arcs(library(root, corner)):
        if not conditional:
            continue
        differing = False
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            delays = np.array([group.one(delay).table() for group in conditional])
            transitions = np.array([group.one(transition).table() for group in conditional])
            worst = delays.max(axis=0)
            assert default.one(delay).table() == worst.tolist(), f"{cell.args[0]} {pin} {delay}"

            # at a tie either state's transition will do
            matching = (delays == worst) & (transitions == np.array(default.one(transition).table()))
            assert matching.any(axis=0).all(), f"{cell.args[0]} {pin} {transition}"
            differing |= bool((delays != worst).any())
        assert differing, f"{cell.args[0]} {pin}: the side states give the same tables"
        checked += 1
    assert checked >= 3


# opensta under case analysis
def sta_delay(root, folder, ties):
    folder.mkdir()
    typical = library(root, TYPICAL)
    slews, loads = grid(typical)
    netlist = folder / "top.v"
    netlist.write_text(
        "module top (in, b, c, out);\n"
        "  input in, b, c;\n"
        "  output out;\n"
        "  MAJ3_X1 u1 (.A(in), .B(b), .C(c), .X(out));\n"
        "endmodule\n"
    )
    script = folder / "script.tcl"
    script.write_text(
        f"read_liberty {library_path(root, TYPICAL)}\n"
        f"read_verilog {netlist}\n"
        "link_design top\n"
        "create_clock -name vclk -period 100\n"
        "set_input_delay 0 -clock vclk [get_ports in]\n"
        "set_output_delay 0 -clock vclk [get_ports out]\n"
        f"set_input_transition {slews[(len(slews) - 1) // 2]:g} [get_ports in]\n"
        f"set_load {loads[LOAD_INDEX]:g} [get_ports out]\n"
        f"set_case_analysis {ties['B']} [get_ports b]\n"
        f"set_case_analysis {ties['C']} [get_ports c]\n"
        "report_checks -rise_from [get_ports in] -fields {slew} -digits 5\n"
    )
    done = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True, text=True, timeout=120)
    report = done.stdout + done.stderr
    assert done.returncode == 0 and "Error" not in report, f"sta failed:\n{report}"
    line = re.search(r"^\s*\S+\s+(\S+)\s+\S+\s+\^\s+u1/X \(MAJ3_X1\)", report, re.M)
    assert line, f"sta reports no rising path through u1/X:\n{report}"
    return float(line[1])


def test_opensta_takes_the_conditional_arc_of_the_tied_inputs(root, tmp_path):
    typical = library(root, TYPICAL)
    slews, _ = grid(typical)
    groups = typical.one("cell", "MAJ3_X1").one("pin", "X").find("timing")
    found = {}
    for when, ties in (("B&!C", {"B": 1, "C": 0}), ("!B&C", {"B": 0, "C": 1})):
        arc = [group for group in groups if group.attributes["related_pin"] == "A" and group.attributes.get("when") == when]
        assert len(arc) == 1, f"no single {when} arc for A in MAJ3_X1"
        expected = arc[0].one("cell_rise").table()[(len(slews) - 1) // 2][LOAD_INDEX]
        found[when] = sta_delay(root, tmp_path / f"b{ties['B']}_c{ties['C']}", ties)
        assert found[when] == pytest.approx(expected, abs=TOLERANCE), when
    assert abs(found["B&!C"] - found["!B&C"]) > 2 * TOLERANCE, found


# verilog
def test_specify_repeats_the_default_arc_beside_conditional_arcs(root):
    typical = library(root, TYPICAL)
    slews, _ = grid(typical)
    row = (len(slews) - 1) // 2
    verilog = (views(root) / "guvora.v").read_text()
    timing = {(cell.args[0], pin, output.args[0]): (default, conditional) for cell, output, pin, default, conditional in arcs(typical)}
    checked = set()
    for name, body in re.findall(r"module (\w+) \(.*?\n(.*?)endmodule", verilog, re.S):
        for pin, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", body):
            default, conditional = timing[(name, pin, output)]
            if not conditional:
                continue
            for value, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
                assert value == entry(default.one(kind), row, LOAD_INDEX), f"{name} {pin} {kind}"
                assert any(value != entry(group.one(kind), row, LOAD_INDEX) for group in conditional), f"{name} {pin} {kind}"
            checked.add((name, pin))
    assert {("MAJ3_X1", pin) for pin in "ABC"} <= checked
