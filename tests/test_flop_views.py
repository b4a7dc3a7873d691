"""Liberty and Verilog of the flip-flop, written from a results dictionary of the test's own."""

import copy
import re
import subprocess

import numpy as np
import pytest

import libertyfile
from guvora import Error, corners
from guvora.benches import grid as grids
from guvora.views import liberty, verilog

CELL = "DFFR_X1"
PINS = {"D": "INPUT", "CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
SEQUENTIAL = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "output": "Q", "clock": "CLK", "data": "D", "reset": "RESET_B"}
AREA = 31.7952
SLEWS = [0.03, 0.2, 1.5]
WARNING = re.compile(r"(?im)^\s*(\[?(warning|error)\b.*)$")


@pytest.fixture(scope="module")
def grid():
    return grids.load()


@pytest.fixture(scope="module")
def corner():
    return corners.select(["typ"])[0]


def grid_table(grid, base, row_step, load_step):
    """base + row_step per slew index + load_step per pF, in ns or pJ."""
    return base + row_step * np.arange(len(grid.slews))[:, None] + load_step * np.asarray(grid.loads)[None, :]


def constraint(base, clock_step, pin_step):
    """A 3 by 3 table in ns: rows CLK slew, columns constrained pin slew, with unequal steps so a transpose shows."""
    return base + clock_step * np.arange(3)[:, None] + pin_step * np.arange(3)[None, :]


def make_results(grid):
    """SI figures as FlipFlopTest.check_results() gives them; rise and fall differ in every pair, and the middle hold is negative.
    At the middle point the setup takes its 2 ns low phase and the hold its 0.8 ns one."""
    ns, pj, ff = 1e-9, 1e-12, 1e-15
    results = {
        "timing": {
            ("CLK", "Q"): {
                "type": "rising_edge",
                "sense": "non_unate",
                "delay_rise": grid_table(grid, 0.31, 0.021, 3.1) * ns,
                "slew_rise": grid_table(grid, 0.12, 0.013, 7.3) * ns,
                "delay_fall": grid_table(grid, 0.37, 0.017, 2.3) * ns,
                "slew_fall": grid_table(grid, 0.09, 0.011, 5.1) * ns,
                "energy_rise": grid_table(grid, 0.052, 0.0031, 0.011) * pj,
                "energy_fall": grid_table(grid, 0.047, 0.0027, -0.013) * pj,
            },
            ("RESET_B", "Q"): {
                "type": "clear",
                "sense": "positive_unate",
                "delay_fall": grid_table(grid, 0.24, 0.029, 2.7) * ns,
                "slew_fall": grid_table(grid, 0.08, 0.009, 4.9) * ns,
                "energy_fall": grid_table(grid, 0.033, 0.0019, 0.007) * pj,
            },
        },
        "constraints": {
            ("D", "setup"): {"rise": constraint(0.121, 0.031, 0.007) * ns, "fall": constraint(0.183, 0.027, 0.011) * ns},
            ("D", "hold"): {"rise": constraint(-0.052, -0.009, 0.004) * ns, "fall": constraint(0.061, 0.013, -0.005) * ns},
            ("RESET_B", "recovery"): {"rise": constraint(0.211, 0.023, 0.009) * ns},
            ("RESET_B", "removal"): {"rise": constraint(0.043, 0.019, -0.006) * ns},
        },
        "constraint_slews": list(SLEWS),
        "pulse": {("CLK", "high"): 0.214 * ns, ("CLK", "low"): 0.263 * ns, ("RESET_B", "low"): 0.347 * ns},
        "pulse_detail": {("RESET_B", "low"): {"clk_low": 0.188 * ns, "clk_high": 0.347 * ns}},
        "capacitance": {
            "D": {"rise": 3.1 * ff, "fall": 2.9 * ff, "capacitance": 3.1 * ff},
            "CLK": {"rise": 4.2 * ff, "fall": 4.4 * ff, "capacitance": 4.4 * ff},
            "RESET_B": {"rise": 2.5 * ff, "fall": 2.7 * ff, "capacitance": 2.7 * ff},
        },
        "clock_energy": {"rise": 21e-15, "fall": 17e-15},
        "clock_energy_stored": {0: 36e-15, 1: 40e-15},
        "leakage": [{"when": "!CLK&!D&RESET_B&!Q", "power": 110e-12}, {"when": "!CLK&D&RESET_B&Q", "power": 160e-12}],
    }
    tables = results["constraints"]
    results["constraint_phases"] = {
        ("D", "setup"): {edge: {2.0: tables[("D", "setup")][edge][1, 1], 0.8: tables[("D", "setup")][edge][1, 1] - 0.034 * ns} for edge in ("rise", "fall")},
        ("D", "hold"): {edge: {2.0: tables[("D", "hold")][edge][1, 1] - 0.016 * ns, 0.8: tables[("D", "hold")][edge][1, 1]} for edge in ("rise", "fall")},
    }
    return results


@pytest.fixture(scope="module")
def results(grid):
    return make_results(grid)


@pytest.fixture(scope="module")
def views(tmp_path_factory, grid, corner, results):
    """A one-cell library and its Verilog."""
    folder = tmp_path_factory.mktemp("flop_views")
    lib = folder / f"guvora_{corner.name}.lib"
    liberty.write(lib, corner, grid, [liberty.flop(CELL, AREA, PINS, SEQUENTIAL, results, grid)], results["constraint_slews"])
    model = folder / "guvora.v"
    verilog.write(model, corner, grid, [verilog.flop(CELL, PINS, SEQUENTIAL, results, grid)])
    return {"folder": folder, "lib": lib, "v": model}


@pytest.fixture(scope="module")
def cell(views):
    return libertyfile.parse(views["lib"].read_text()).one("cell", CELL)


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def timing(pin, related, timing_type):
    found = [group for group in pin.find("timing") if group.attributes["related_pin"] == related and group.attributes["timing_type"] == timing_type]
    assert len(found) == 1, f"{len(found)} {timing_type} groups from {related} on {pin.args[0]}"
    return found[0]


def tables(group):
    return sorted(child.kind for child in group.groups)


# library header
def test_header_adds_the_constraint_template_and_keeps_the_others(grid, corner):
    plain = liberty.header(corner, grid)
    lines = liberty.header(corner, grid, SLEWS)
    assert lines[: len(plain)] == plain
    assert not any(liberty.CONSTRAINT_TEMPLATE in line for line in plain)
    library = libertyfile.parse("\n".join(lines + ["}"]))
    template = library.one("lu_table_template", liberty.CONSTRAINT_TEMPLATE)
    assert template.attributes == {"variable_1": "related_pin_transition", "variable_2": "constrained_pin_transition"}
    assert template.complex == {"index_1": ["0.03, 0.2, 1.5"], "index_2": ["0.03, 0.2, 1.5"]}


def test_library_without_the_constraint_slews_is_refused(tmp_path, grid, corner, results):
    group = liberty.flop(CELL, AREA, PINS, SEQUENTIAL, results, grid)
    with pytest.raises(Error, match=f"cell {CELL} uses constraint_template"):
        liberty.write(tmp_path / "flop.lib", corner, grid, [group])
    assert not (tmp_path / "flop.lib").exists()


# tools
def test_opensta_reads_the_library_with_no_warning(views):
    script = views["folder"] / "read.tcl"
    script.write_text(f"read_liberty {views['lib']}\nputs \"cells [llength [get_lib_cells */{CELL}]]\"\n")
    code, log = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], views["folder"])
    assert code == 0, log
    assert not WARNING.search(log), log
    assert "cells 1" in log, log


def dcalc(views, name, clock_slew, pin_slew, load):
    """OpenSTA's arcs of the flop in a one-cell design, as {(arc type, from, to): value}."""
    folder = views["folder"] / name
    folder.mkdir()
    (folder / "top.v").write_text(
        "module top (clk, d, rst, q);\n  input clk, d, rst;\n  output q;\n"
        f"  {CELL} u1 (.D(d), .CLK(clk), .RESET_B(rst), .Q(q));\nendmodule\n"
    )
    lines = [
        f"read_liberty {views['lib']}",
        "read_verilog top.v",
        "link_design top",
        "create_clock -name clk -period 10 [get_ports clk]",
        f"set_clock_transition {clock_slew:g} [get_clocks clk]",
        f"set_input_transition {pin_slew:g} [get_ports {{d rst}}]",
        "set_input_delay 1 -clock clk [get_ports {d rst}]",
        f"set_load {load:g} [get_ports q]",
    ]
    for check in ("-max", "-min"):
        lines += [f"report_dcalc {check} -from u1/{start} -to u1/{end} -digits 6" for start, end in (("CLK", "Q"), ("RESET_B", "Q"), ("CLK", "D"), ("CLK", "RESET_B"))]
    (folder / "dcalc.tcl").write_text("\n".join(lines) + "\n")
    code, log = run(["sta", "-no_init", "-no_splash", "-exit", "dcalc.tcl"], folder)
    assert code == 0 and not WARNING.search(log), log
    found, kind, edges = {}, None, None
    for line in log.splitlines():
        if line.startswith("Arc type:"):
            kind = line.split(":", 1)[1].strip()
        elif re.fullmatch(r"\w+ [v^] -> \w+ [v^]", line.strip()):
            edges = line.strip()
        elif re.match(r"(Delay|Slew|Check) = ", line):
            what, value = line.split(" = ")
            found[(kind, edges, what)] = float(value)
    return found


def test_opensta_takes_each_arc_from_its_table(views, grid, results):
    """Clock at the first constraint slew, D and RESET_B at the last: a transposed or swapped table shows."""
    clock_slew, pin_slew, load = SLEWS[0], SLEWS[2], grid.loads[2]
    row, column = grid.slews.index(clock_slew), grid.loads.index(load)
    reset_row = grid.slews.index(pin_slew)
    found = dcalc(views, "dcalc", clock_slew, pin_slew, load)
    ns = 1e9
    edge, clear = results["timing"][("CLK", "Q")], results["timing"][("RESET_B", "Q")]
    constraints = results["constraints"]
    expected = {
        ("Reg Clk to Q", "CLK ^ -> Q ^", "Delay"): edge["delay_rise"][row, column] * ns,
        ("Reg Clk to Q", "CLK ^ -> Q ^", "Slew"): edge["slew_rise"][row, column] * ns,
        ("Reg Clk to Q", "CLK ^ -> Q v", "Delay"): edge["delay_fall"][row, column] * ns,
        ("Reg Clk to Q", "CLK ^ -> Q v", "Slew"): edge["slew_fall"][row, column] * ns,
        ("Reg Set/Clr", "RESET_B v -> Q v", "Delay"): clear["delay_fall"][reset_row, column] * ns,
        ("Reg Set/Clr", "RESET_B v -> Q v", "Slew"): clear["slew_fall"][reset_row, column] * ns,
        ("setup", "CLK ^ -> D ^", "Check"): constraints[("D", "setup")]["rise"][0, 2] * ns,
        ("setup", "CLK ^ -> D v", "Check"): constraints[("D", "setup")]["fall"][0, 2] * ns,
        ("hold", "CLK ^ -> D ^", "Check"): constraints[("D", "hold")]["rise"][0, 2] * ns,
        ("hold", "CLK ^ -> D v", "Check"): constraints[("D", "hold")]["fall"][0, 2] * ns,
        ("recovery", "CLK ^ -> RESET_B ^", "Check"): constraints[("RESET_B", "recovery")]["rise"][0, 2] * ns,
        ("removal", "CLK ^ -> RESET_B ^", "Check"): constraints[("RESET_B", "removal")]["rise"][0, 2] * ns,
    }
    assert set(found) == set(expected), sorted(found)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=1e-6), key


def test_yosys_reads_the_library_and_maps_a_flop_to_it(views):
    code, log = run(["yosys", "-p", f"read_liberty -lib {views['lib']}"], views["folder"])
    assert code == 0 and "ERROR" not in log, log
    design = views["folder"] / "design.v"
    design.write_text("module design (input clk, rn, a, output reg q);\n  always @(posedge clk or negedge rn) if (!rn) q <= 0; else q <= a;\nendmodule\n")
    code, log = run(["yosys", "-p", f"read_liberty -lib {views['lib']}; read_verilog {design}; synth -top design; dfflibmap -liberty {views['lib']}; stat"], views["folder"])
    assert code == 0, log
    assert re.search(rf"mapped 1 \$_DFF_PN0_ cells to \\{CELL} cells", log), log


def test_yosys_reads_the_verilog_as_a_cell_model(views):
    """read_verilog -lib keeps the ports of a blackbox; '=' selects inside boxes."""
    code, log = run(["yosys", "-p", f"read_verilog -lib {views['v']}; select -assert-count 3 ={CELL}/i:*; select -assert-count 1 ={CELL}/o:Q"], views["folder"])
    assert code == 0 and "ERROR" not in log and "Warning" not in log, log


# the tables under their keys
def test_each_table_lands_under_its_timing_type_and_edge(cell, results):
    scale = {"ns": 1e9, "pJ": 1e12}
    edge, clear = results["timing"][("CLK", "Q")], results["timing"][("RESET_B", "Q")]
    constraints = results["constraints"]
    q, d, reset = cell.one("pin", "Q"), cell.one("pin", "D"), cell.one("pin", "RESET_B")
    expected = [
        (timing(q, "CLK", "rising_edge"), {"cell_rise": edge["delay_rise"], "rise_transition": edge["slew_rise"], "cell_fall": edge["delay_fall"], "fall_transition": edge["slew_fall"]}, "ns"),
        (timing(q, "RESET_B", "clear"), {"cell_fall": clear["delay_fall"], "fall_transition": clear["slew_fall"]}, "ns"),
        (timing(d, "CLK", "setup_rising"), {"rise_constraint": constraints[("D", "setup")]["rise"], "fall_constraint": constraints[("D", "setup")]["fall"]}, "ns"),
        (timing(d, "CLK", "hold_rising"), {"rise_constraint": constraints[("D", "hold")]["rise"], "fall_constraint": constraints[("D", "hold")]["fall"]}, "ns"),
        (timing(reset, "CLK", "recovery_rising"), {"rise_constraint": constraints[("RESET_B", "recovery")]["rise"]}, "ns"),
        (timing(reset, "CLK", "removal_rising"), {"rise_constraint": constraints[("RESET_B", "removal")]["rise"]}, "ns"),
    ]
    powers = {group.attributes["related_pin"]: group for group in q.find("internal_power")}
    assert sorted(powers) == ["CLK", "RESET_B"]
    expected += [
        (powers["CLK"], {"rise_power": edge["energy_rise"], "fall_power": edge["energy_fall"]}, "pJ"),
        (powers["RESET_B"], {"fall_power": clear["energy_fall"]}, "pJ"),
    ]
    for group, keys, unit in expected:
        assert tables(group) == sorted(keys), f"{group.attributes}"
        for kind, values in keys.items():
            template = group.one(kind).args[0]
            assert template == {"rise_constraint": "constraint_template", "fall_constraint": "constraint_template"}.get(kind, "delay_template" if unit == "ns" else "energy_template")
            assert np.array(group.one(kind).table()) == pytest.approx(np.asarray(values) * scale[unit], rel=1e-5), f"{group.attributes} {kind}"
    assert timing(q, "CLK", "rising_edge").attributes["timing_sense"] == "non_unate"
    assert timing(q, "RESET_B", "clear").attributes["timing_sense"] == "positive_unate"
    assert [group.attributes["timing_type"] for group in cell.one("pin", "CLK").find("timing")] == []


def test_state_function_and_pins(cell, grid, results):
    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff.attributes == {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
    assert float(cell.attributes["area"]) == AREA
    q = cell.one("pin", "Q")
    assert q.attributes["direction"] == "output" and q.attributes["function"] == "IQ"
    assert float(q.attributes["max_capacitance"]) == grid.loads[-1]
    for name in ("D", "CLK", "RESET_B"):
        pin = cell.one("pin", name)
        figures = results["capacitance"][name]
        assert pin.attributes["direction"] == "input"
        for key, figure in (("capacitance", "capacitance"), ("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
            assert float(pin.attributes[key]) == pytest.approx(figures[figure] * 1e12, rel=1e-6), f"{name} {key}"
        assert float(pin.attributes["max_transition"]) == grid.slews[-1]
        assert (pin.attributes.get("clock") == "true") == (name == "CLK")
    clock = cell.one("pin", "CLK")
    assert float(clock.attributes["min_pulse_width_high"]) == pytest.approx(0.214)
    assert float(clock.attributes["min_pulse_width_low"]) == pytest.approx(0.263)
    power = clock.one("internal_power")
    assert "related_pin" not in power.attributes
    assert power.one("rise_power", "scalar").table() == [[pytest.approx(0.021)]]
    assert power.one("fall_power", "scalar").table() == [[pytest.approx(0.017)]]
    assert "min_pulse_width_high" not in cell.one("pin", "RESET_B").attributes


def test_published_reset_width_is_the_pulse_entry(cell, results):
    published = float(cell.one("pin", "RESET_B").attributes["min_pulse_width_low"])
    assert published == pytest.approx(results["pulse"][("RESET_B", "low")] * 1e9, rel=1e-6)
    detail = results["pulse_detail"][("RESET_B", "low")]
    assert published != pytest.approx(detail["clk_low"] * 1e9)


def test_middle_setup_and_hold_are_the_larger_low_phase(cell, results):
    d = cell.one("pin", "D")
    for timing_type, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
        for edge in ("rise", "fall"):
            middle = float(timing(d, "CLK", timing_type).one(f"{edge}_constraint").table()[1][1])
            cases = results["constraint_phases"][("D", kind)][edge]
            assert middle == pytest.approx(max(cases.values()) * 1e9, rel=1e-5)
            assert middle != pytest.approx(min(cases.values()) * 1e9, rel=1e-5)


def test_leakage_per_state_and_the_mean(cell, results):
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert states == {state["when"]: pytest.approx(state["power"] * 1e12) for state in results["leakage"]}
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(135.0)


# verilog
def module_text(views):
    text = views["v"].read_text()
    found = re.search(rf"`celldefine\nmodule {CELL} \((.*?)\);\n(.*?)endmodule\n`endcelldefine", text, re.S)
    assert found, text
    return text, found[1], found[2]


def test_specify_delays_and_limits_are_the_liberty_entries_they_name(views, cell):
    text, ports, body = module_text(views)
    assert ports == "D, CLK, RESET_B, Q"
    slew, load = (int(value) - 1 for value in re.search(r"at slew index (\d+) and load index (\d+) of each table", text).groups())
    related, constrained = (int(value) - 1 for value in re.search(r"limits at related slew index (\d+) and constrained slew index (\d+) of each constraint table", body).groups())
    assert (slew, load, related, constrained) == (3, 2, 1, 1)

    def entry(group, kind, row, column):
        return group.one(kind).complex["values"][row].split(", ")[column]

    q, d, reset, clock = (cell.one("pin", name) for name in ("Q", "D", "RESET_B", "CLK"))
    rise, fall = re.search(r"\(posedge CLK => \(Q \+: D\)\) = \(([^,]+), ([^)]+)\);", body).groups()
    assert rise == entry(timing(q, "CLK", "rising_edge"), "cell_rise", slew, load)
    assert fall == entry(timing(q, "CLK", "rising_edge"), "cell_fall", slew, load)
    assert re.search(r"\(negedge RESET_B => \(Q \+: 1'b0\)\) = ([^;]+);", body)[1] == entry(timing(q, "RESET_B", "clear"), "cell_fall", slew, load)

    checks = re.findall(r"\$setuphold\(posedge CLK, (posedge|negedge) D, ([^,]+), ([^)]+)\);", body)
    assert sorted(edge for edge, _, _ in checks) == ["negedge", "posedge"]
    for edge, setup, hold in checks:
        kind = "rise_constraint" if edge == "posedge" else "fall_constraint"
        assert setup == entry(timing(d, "CLK", "setup_rising"), kind, related, constrained), edge
        assert hold == entry(timing(d, "CLK", "hold_rising"), kind, related, constrained), edge
    recovery, removal = re.search(r"\$recrem\(posedge RESET_B, posedge CLK, ([^,]+), ([^)]+)\);", body).groups()
    assert recovery == entry(timing(reset, "CLK", "recovery_rising"), "rise_constraint", related, constrained)
    assert removal == entry(timing(reset, "CLK", "removal_rising"), "rise_constraint", related, constrained)

    widths = {(edge, pin): limit for edge, pin, limit in re.findall(r"\$width\((posedge|negedge) (\w+), ([^)]+)\);", body)}
    assert widths == {
        ("posedge", "CLK"): clock.attributes["min_pulse_width_high"],
        ("negedge", "CLK"): clock.attributes["min_pulse_width_low"],
        ("negedge", "RESET_B"): reset.attributes["min_pulse_width_low"],
    }
    assert len(re.findall(r"^\s*[($]", body.split("specify", 1)[1], re.M)) == 8, "a path or check beyond those named"


def test_negative_hold_is_written_as_a_signed_limit(views):
    _, _, body = module_text(views)
    hold = re.search(r"\$setuphold\(posedge CLK, posedge D, [^,]+, ([^)]+)\);", body)[1]
    assert hold == "-0.057" and float(hold) < 0


TESTBENCH = """`timescale 1ns/1ps
module tb;
  reg D = 0, CLK = 0, RESET_B = 1;
  wire Q;
  DFFR_X1 dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));
  always @(Q) $display("change %b %.3f", Q, $realtime);
  initial begin
    #10 D = 1; #10 CLK = 1; #10 $display("one %b", Q); CLK = 0;
    #10 D = 0; #10 CLK = 1; #10 $display("zero %b", Q); CLK = 0;
    #10 D = 1; #10 CLK = 1; #10 $display("stored %b", Q);
    #10 RESET_B = 0; #10 $display("cleared %b", Q);
    #10 CLK = 0; #10 CLK = 1; #10 $display("held %b", Q);
    #10 RESET_B = 1; #10 $display("released %b", Q);
    #10 CLK = 0; #10 CLK = 1; #10 $display("again %b", Q);
    $finish;
  end
endmodule
"""


def simulate(views, name, *flags):
    bench = views["folder"] / "tb.v"
    bench.write_text(TESTBENCH)
    code, log = run(["iverilog", "-g2012", *flags, "-o", name, str(views["v"]), str(bench)], views["folder"])
    assert code == 0, log
    compiled = log
    code, log = run(["vvp", "-n", name], views["folder"])
    assert code == 0, log
    return compiled, log


def test_iverilog_clocks_a_one_and_a_zero_and_clears(views):
    compiled, log = simulate(views, "plain")
    assert compiled == "", compiled
    found = dict(re.findall(r"^(one|zero|stored|cleared|held|released|again) ([01x])$", log, re.M))
    assert found == {"one": "1", "zero": "0", "stored": "1", "cleared": "0", "held": "0", "released": "0", "again": "1"}, log


def test_iverilog_applies_the_specify_delays(views, cell):
    """Icarus with -gspecify moves Q by the Liberty delays; a swapped rise and fall would show."""
    _, log = simulate(views, "timed", "-gspecify")
    changes = [(value, float(time)) for value, time in re.findall(r"^change ([01x]) (\S+)$", log, re.M)]
    q = cell.one("pin", "Q")

    def delay(related, timing_type, kind):
        return float(timing(q, related, timing_type).one(kind).complex["values"][3].split(", ")[2])

    rise, fall, clear = delay("CLK", "rising_edge", "cell_rise"), delay("CLK", "rising_edge", "cell_fall"), delay("RESET_B", "clear", "cell_fall")
    expected = [("1", 20 + rise), ("0", 50 + fall), ("1", 80 + rise), ("0", 100 + clear), ("1", 180 + rise)]
    assert [value for value, _ in changes] == [value for value, _ in expected], log
    assert [time for _, time in changes] == pytest.approx([time for _, time in expected], abs=1.5e-3), log


# garbled results
def garble(results, path, value):
    garbled = copy.deepcopy(results)
    *keys, last = path
    target = garbled
    for key in keys:
        target = target[key]
    if value is None:
        del target[last]
    else:
        target[last] = value(target[last]) if callable(value) else value
    return garbled


def with_nan(table):
    table = np.array(table, dtype=float)
    table[1, 2] = np.nan
    return table


@pytest.mark.parametrize(
    "path, value, message",
    [
        (("timing", ("RESET_B", "Q"), "slew_fall"), None, r"no 'slew_fall' in timing \(RESET_B, Q\)"),
        (("timing", ("CLK", "Q")), None, r"no \('CLK', 'Q'\) in timing"),
        (("constraints", ("D", "setup"), "fall"), with_nan, r"constraints \(D, setup\) fall is nan at row 2, column 3"),
        (("timing", ("CLK", "Q"), "delay_rise"), lambda table: table[:, :3], r"timing \(CLK, Q\) delay_rise is 7 by 3, not 7 by 6"),
        (("constraints", ("RESET_B", "removal"), "rise"), lambda table: table[:2], r"is 2 by 3, not 3 by 3"),
        (("clock_energy", "rise"), float("inf"), r"clock_energy rise is inf"),
        (("constraint_slews",), None, r"no 'constraint_slews' in the results"),
        (("constraint_slews",), [0.03, 1.5, 0.2], r"constraint_slews 0.03, 1.5, 0.2 do not increase"),
        (("pulse", ("RESET_B", "low")), None, r"no \('RESET_B', 'low'\) in pulse"),
        (("pulse", ("CLK", "high")), -1e-10, r"pulse \('CLK', 'high'\) is -1e-10, not above 0"),
        (("pulse", ("RESET_B", "low")), 0.2e-9, r"pulse \(RESET_B, low\) is 0.2 ns, below its clk_high case of 0.347 ns"),
        (("constraints", ("D", "hold"), "rise"), lambda table: table - 0.3e-9, r"setup plus hold of the rise is -?[0-9.]+ ns at row 1, column 1, a window below 0"),
        (("capacitance", "CLK", "fall"), "a lot", r"capacitance CLK fall is not a table of numbers"),
        (("leakage",), [], r"leakage is not a list of states"),
        (("constraint_phases", ("D", "setup"), "fall", 0.8), lambda value: value + 0.035e-9, r"constraints \(D, setup\) fall is 0.221 ns at the middle point, below its case with CLK low for 0.8 ns of 0.222 ns"),
        (("constraint_phases", ("D", "hold"), "rise", 2.0), lambda value: value + 0.017e-9, r"constraints \(D, hold\) rise is -0.057 ns at the middle point, below its case with CLK low for 2 ns of -0.056 ns"),
        (("constraint_phases", ("D", "hold"), "rise", 0.8), float("nan"), r"constraint_phases \(D, hold\) rise at 0.8 ns is nan"),
        (("constraint_phases", ("D", "hold"), "fall"), {}, r"constraint_phases \(D, hold\) fall is not a dictionary of values by low phase in ns"),
        (("constraint_phases", ("RESET_B", "recovery")), {"rise": {2.0: 0.1e-9}}, r"constraint_phases holds \('RESET_B', 'recovery'\), which is no setup or hold of D by edge"),
        (("constraint_phases",), [0.2e-9], r"constraint_phases is not a dictionary of constraints by low phase"),
    ],
)
def test_garbled_results_fail_with_one_line(grid, results, path, value, message):
    garbled = garble(results, path, value)
    for write in (lambda: liberty.flop(CELL, AREA, PINS, SEQUENTIAL, garbled, grid), lambda: verilog.flop(CELL, PINS, SEQUENTIAL, garbled, grid)):
        with pytest.raises(Error, match=message) as failure:
            write()
        assert str(failure.value).startswith(f"{CELL}: ") and "\n" not in str(failure.value)


def test_other_sequential_functions_are_refused(grid, results):
    with pytest.raises(Error, match="only a D flip-flop on the rising CLK with clear on RESET_B low"):
        liberty.flop(CELL, AREA, PINS, {**SEQUENTIAL, "clocked_on": "!CLK"}, results, grid)
    with pytest.raises(Error, match="pin RESET_B is absent, not INPUT"):
        verilog.flop(CELL, {pin: kind for pin, kind in PINS.items() if pin != "RESET_B"}, SEQUENTIAL, results, grid)
    with pytest.raises(Error, match="pin SCE is none of D, CLK, RESET_B and Q"):
        verilog.flop(CELL, {**PINS, "SCE": "INPUT"}, SEQUENTIAL, results, grid)
