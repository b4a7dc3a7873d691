import os
import subprocess
from bisect import bisect_right
from pathlib import Path

import pytest

from conftest import ROOT
from guvora import Error
from guvora import block as routed_block
from libertyfile import parse

VIEWS = ROOT / "views"
CORNERS = {"typ_3p3V_25C": VIEWS / "guvora_typ_3p3V_25C.lib", "slow_3p0V_125C": VIEWS / "guvora_slow_3p0V_125C.lib"}
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"

# the constraints of block/adder8.sdc
PERIOD, PORT_DELAY = 20.0, 4.0

UNPLACED = """\
read_lef {tech}
read_lef {cells}
read_verilog {verilog}
link_design adder8
write_db {odb}
"""


@pytest.fixture(scope="module")
def unplaced(tmp_path_factory):
    """The adder as a linked, unplaced database: the same timer, with no wire parasitics."""
    folder = tmp_path_factory.mktemp("unplaced")
    netlist = folder / "adder8.v"
    # the timer's reader takes no generate loop, so yosys writes the netlist flat
    commands = f"read_verilog {ROOT / 'block' / 'adder8.v'}; read_liberty -lib {CORNERS['typ_3p3V_25C']}; hierarchy -top adder8; flatten; write_verilog -noattr {netlist}"
    done = subprocess.run(["yosys", "-q", "-p", commands], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    script = folder / "unplaced.tcl"
    odb = folder / "adder8.odb"
    script.write_text(UNPLACED.format(tech=TECH_LEF, cells=VIEWS / "guvora.lef", verilog=netlist, odb=odb))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and odb.is_file(), done.stdout + done.stderr
    return odb


class Library:
    """Table lookups as a timer makes them: bilinear, extrapolated from the edge segments."""

    def __init__(self, path):
        top = parse(path.read_text())
        template = top.one("lu_table_template", "delay_template")
        self.slews = [float(value) for value in template.complex["index_1"][0].split(",")]
        self.loads = [float(value) for value in template.complex["index_2"][0].split(",")]
        self.cells = {cell.args[0]: cell for cell in top.find("cell")}

    def capacitance(self, cell, pin, edge):
        return float(self.cells[cell].one("pin", pin).attributes[f"{edge}_capacitance"])

    def arc(self, cell, pin, output, edge, slew, load, pick=max):
        """Delay and output slew of one arc for the output edge.

        With no case analysis the timer times the default and every conditional
        arc, and keeps the largest delay and, apart from it, the largest slew
        (the smallest of each for hold).
        """
        timings = [group for group in self.cells[cell].one("pin", output).find("timing") if group.attributes["related_pin"] == pin]
        return (pick(self.lookup(timing.one(f"cell_{edge}").table(), slew, load) for timing in timings),
                pick(self.lookup(timing.one(f"{edge}_transition").table(), slew, load) for timing in timings))

    def lookup(self, table, slew, load):
        def segment(index, value):
            place = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
            return place, (value - index[place]) / (index[place + 1] - index[place])

        row, x = segment(self.slews, slew)
        column, y = segment(self.loads, load)
        corners = [table[row][column], table[row][column + 1], table[row + 1][column], table[row + 1][column + 1]]
        return (1 - x) * (1 - y) * corners[0] + (1 - x) * y * corners[1] + x * (1 - y) * corners[2] + x * y * corners[3]


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def output_load():
    """set_load of the SDC: four INV_X1 inputs, as the first Liberty read gives it."""
    library = parse(CORNERS["typ_3p3V_25C"].read_text())
    cell = next(cell for cell in library.find("cell") if cell.args[0] == "INV_X1")
    return 4 * float(cell.one("pin", "A").attributes["capacitance"])


def port(library, edge, load):
    """Arrival and slew at an input port: the timer takes the driving cell's delay less its delay into no load."""
    delay, slew = library.arc("INV_X1", "A", "Y", edge, 0.0, load)
    unloaded, _ = library.arc("INV_X1", "A", "Y", edge, 0.0, 0.0)
    return PORT_DELAY + delay - unloaded, slew


def carry_chain_arrival(library, edge):
    """Arrival at S[7] along A[0], the eight carry gates, carry_out_inv and sum_gate of bit 7, for edge at A[0]."""

    def carry_load(index, edge):
        # carry[index] feeds bit index (C, B and its inverter) and bit index - 1's carry_out_inv
        if index == 8:
            return library.capacitance("INV_X1", "A", edge) + output_load()
        return (library.capacitance("MAJ3_X1", "C", edge) + library.capacitance("MAJ3_X1", "B", edge)
                + 2 * library.capacitance("INV_X1", "A", edge))

    time, slew = port(library, edge, 2 * library.capacitance("MAJ3_X1", "A", edge))
    delay, slew = library.arc("MAJ3_X1", "A", "X", edge, slew, carry_load(1, edge))
    time += delay
    for index in range(2, 9):
        delay, slew = library.arc("MAJ3_X1", "C", "X", edge, slew, carry_load(index, edge))
        time += delay
    edge = flip(edge)
    delay, slew = library.arc("INV_X1", "A", "Y", edge, slew, library.capacitance("MAJ3_X1", "A", edge))
    time += delay
    delay, slew = library.arc("MAJ3_X1", "A", "X", edge, slew, output_load())
    return time + delay


def shortest_arrival(library, edge):
    """Arrival at an output through one MAJ3_X1: CI into sum_gate of bit 0, or A[7] into carry_gate of bit 7."""
    carry_in_load = library.capacitance("MAJ3_X1", "C", edge) + library.capacitance("MAJ3_X1", "B", edge) + library.capacitance("INV_X1", "A", edge)
    time, slew = port(library, edge, carry_in_load)
    through_sum = time + library.arc("MAJ3_X1", "B", "X", edge, slew, output_load(), pick=min)[0]
    time, slew = port(library, edge, 2 * library.capacitance("MAJ3_X1", "A", edge))
    carry_out_load = library.capacitance("INV_X1", "A", edge) + output_load()
    through_carry = time + library.arc("MAJ3_X1", "A", "X", edge, slew, carry_out_load, pick=min)[0]
    return min(through_sum, through_carry)


def test_slack_agrees_with_the_library_tables(unplaced):
    found = routed_block.slack(unplaced, ROOT / "block" / "adder8.sdc", None, CORNERS)
    for corner, path in CORNERS.items():
        library = Library(path)
        setup = PERIOD - PORT_DELAY - max(carry_chain_arrival(library, edge) for edge in ("rise", "fall"))
        hold = PORT_DELAY + min(shortest_arrival(library, edge) for edge in ("rise", "fall"))
        assert found[(corner, "setup")] == pytest.approx(setup, abs=0.01), corner
        assert found[(corner, "hold")] == pytest.approx(hold, abs=0.01), corner
    assert found[("slow_3p0V_125C", "setup")] < found[("typ_3p3V_25C", "setup")]


def test_slack_needs_every_file(unplaced, tmp_path):
    with pytest.raises(Error, match="no .*missing.lib"):
        routed_block.slack(unplaced, ROOT / "block" / "adder8.sdc", None, {"typ_3p3V_25C": tmp_path / "missing.lib"})
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) {\n  cell (INV_X1 {\n")
    with pytest.raises(Error, match="the timer gave no slack"):
        routed_block.slack(unplaced, ROOT / "block" / "adder8.sdc", None, {"typ_3p3V_25C": garbled})
