import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from conftest import CASES, ROOT, guvora
from guvora import Error, core, loop, sizing
from guvora.benches import grid as grids

CELL = "DFFR_X1"
CORNER = "typ_3p3V_25C"
SPEC = ROOT / "specs" / "dffr_x1.yaml"
TARGETS = core.read(SPEC, CELL)
LIMITS = core.limits(TARGETS)
SEQUENTIAL = {"clock": "CLK", "data": "D", "output": "Q"}


def device_lines(count):
    lines = []
    for number in range(count):
        kind = "nmos" if number % 2 else "pmos"
        lines.append(f"XM{number} q a s{number} VSS sg13_hv_{kind} w=0.6u l=0.5u ng=1 m=1")
    return lines


def schematic(folder, count=24):
    path = folder / "spice" / f"{CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {CELL}, test input", f".subckt {CELL} D CLK RESET_B Q VDD VSS", *device_lines(count), f".ends {CELL}", ""]))
    return path


def template():
    return json.loads((CASES / "dffr_x1_figures.json").read_text())


def figure_file(folder, change=None):
    """The template's figures with change applied, written where guvora lib writes them."""
    data = template()
    if change:
        change(data)
    path = folder / "char" / CORNER / CELL / "figures.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def cell(sites=30):
    return SimpleNamespace(name=CELL, sequential=SEQUENTIAL, sites=sites, netlist_path=lambda build: Path(build) / "spice" / f"{CELL}.spice")


def measured(folder, change=None, sites=30, devices=24, targets=TARGETS, log=None):
    schematic(folder, devices)
    files = {CORNER: figure_file(folder, change)}
    return core.check(cell(sites), targets, files, folder, grids.load(), log=log or (lambda line: None))


def setting(name, value):
    """A change to the template that gives figure name the value, in the figure's unit."""

    def change(data):
        if name == "clk_to_q_ps":
            for edge in ("rise", "fall"):
                data["timing"]["CLK->Q"][f"delay_{edge}"][1][1] = value * 1e-12
        elif name == "clk_capacitance_ff":
            data["capacitance_f"]["CLK"]["rise"] = value * 1e-15
        elif name == "clock_energy_fj":
            data["clock_energy_stored_j"]["1"] = value * 1e-15
        elif name in ("setup_rise_ps", "setup_fall_ps"):
            data["constraints_s"]["D/setup"][name.split("_")[1]][1][1] = value * 1e-12

    return change


def test_the_spec_holds_every_target_and_its_square_law_keys():
    assert list(TARGETS) == list(core.FIGURES)
    assert LIMITS == {"devices": 30, "sites": 36, "clk_to_q_ps": 606, "clk_capacitance_ff": 6, "clock_energy_fj": 320, "setup_rise_ps": 350, "setup_fall_ps": 350}
    assert {target.corner for target in TARGETS.values()} == {None, CORNER}
    assert sizing.read_targets(SPEC, CELL).delay_s == pytest.approx(1.0e-9)


def test_the_template_meets_every_target(tmp_path):
    figures, limits = measured(tmp_path)
    assert figures == pytest.approx({"devices": 24, "sites": 30, "clk_to_q_ps": 510.0, "clk_capacitance_ff": 4.6, "clock_energy_fj": 260.0, "setup_rise_ps": 290.0, "setup_fall_ps": 300.0})
    assert loop.judge({CELL: (figures, limits)}, [CELL], {(CELL, "record"): "no record"}) == []


# each limit
@pytest.mark.parametrize("name", list(core.FIGURES))
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_a_figure_just_inside_its_limit_is_met_and_just_past_it_missed(tmp_path, name, past):
    limit = LIMITS[name]
    devices, sites, change = 24, 30, None
    if name == "devices":
        devices = limit + past
    elif name == "sites":
        sites = limit + past
    else:
        change = setting(name, limit * (1 + 1e-6 if past else 1 - 1e-6))
    figures, limits = measured(tmp_path, change, sites, devices)
    missed = [figure for figure in limits if figures[figure] > limits[figure]]
    assert missed == ([name] if past else [])


# the statistics
@pytest.mark.parametrize("first, second", [(3.1e-13, 2.9e-13), (2.9e-13, 3.1e-13)])
def test_clock_energy_is_the_worst_stored_value_in_either_order(tmp_path, first, second):
    lines = []

    def change(data):
        data["clock_energy_stored_j"] = {"0": first, "1": second}

    figures, _ = measured(tmp_path, change, log=lines.append)
    assert figures["clock_energy_fj"] == pytest.approx(310.0)
    stored = "0" if first > second else "1"
    assert f"spec DFFR_X1 clock_energy_fj: 310.0 fJ against 320, met (stored {stored})" in lines


@pytest.mark.parametrize("rise, fall", [(5.5e-15, 5.2e-15), (5.2e-15, 5.5e-15)])
def test_clk_capacitance_is_the_worse_edge_in_either_order(tmp_path, rise, fall):
    def change(data):
        data["capacitance_f"]["CLK"].update(rise=rise, fall=fall)

    figures, _ = measured(tmp_path, change)
    assert figures["clk_capacitance_ff"] == pytest.approx(5.5)


def test_clk_to_q_is_the_mean_of_rise_and_fall_at_the_middle_point(tmp_path):
    def change(data):
        data["timing"]["CLK->Q"]["delay_rise"][1][1] = 6.659e-10
        data["timing"]["CLK->Q"]["delay_fall"][1][1] = 5.469e-10

    figures, _ = measured(tmp_path, change)
    assert figures["clk_to_q_ps"] == pytest.approx(606.4)


def test_a_negative_setup_is_read(tmp_path):
    figures, _ = measured(tmp_path, setting("setup_fall_ps", -20.0))
    assert figures["setup_fall_ps"] == pytest.approx(-20.0)


# missing and garbled figures
def remove(*keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        del data[keys[-1]]

    return change


def put(value, *keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value

    return change


@pytest.mark.parametrize(
    "change, message",
    [
        (remove("clock_energy_stored_j"), "has no clock_energy_stored_j"),
        (put({"0": 2.6e-13}, "clock_energy_stored_j"), "clock_energy_stored_j must hold the energy with 0 and with 1 stored"),
        (put("fast", "clock_energy_stored_j", "1"), "clock_energy_stored_j 1 is 'fast'"),
        (put(-1e-15, "capacitance_f", "CLK", "fall"), "capacitance_f CLK fall is -1e-15, not a positive number"),
        (remove("capacitance_f", "CLK"), "has no capacitance_f CLK"),
        (remove("timing", "CLK->Q", "delay_fall"), "has no timing CLK->Q delay_fall"),
        (put(math.nan, "timing", "CLK->Q", "delay_rise", 1, 1), "timing CLK->Q delay_rise at [1][1] is nan"),
        (put([[5e-10]], "timing", "CLK->Q", "delay_rise"), "timing CLK->Q delay_rise is not a 3 by 3 table"),
        (put(None, "constraints_s", "D/setup", "fall", 1, 1), "constraints_s D/setup fall at [1][1] is None"),
        (remove("constraints_s", "D/setup", "rise"), "has no constraints_s D/setup rise"),
        (put([3e-11, 1.5e-10, 1.5e-9], "slews_s"), "0.2 ns is not a point of slews_s"),
        (put([2e-15, 6.5e-15, 6.4e-14], "loads_f"), "13 fF is not a point of loads_f"),
        (put([3e-11, 1.5e-9], "constraint_slews_s"), "0.2 ns is not a point of constraint_slews_s"),
        (put("slow_3p0V_125C", "corner"), "is of corner 'slow_3p0V_125C', not typ_3p3V_25C"),
        (put("INV_X1", "cell"), "is of cell 'INV_X1', not DFFR_X1"),
    ],
)
def test_a_missing_or_garbled_figure_fails_with_one_line(tmp_path, change, message):
    with pytest.raises(Error) as error:
        measured(tmp_path, change)
    assert message in str(error.value)
    assert "\n" not in str(error.value)


def test_a_figures_file_that_is_not_json_fails(tmp_path):
    schematic(tmp_path)
    path = figure_file(tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(Error, match="is not valid JSON"):
        core.check(cell(), TARGETS, {CORNER: path}, tmp_path, grids.load(), log=lambda line: None)


def test_a_missing_figures_file_fails(tmp_path):
    schematic(tmp_path)
    with pytest.raises(Error, match="cannot read the figures"):
        core.check(cell(), TARGETS, {CORNER: tmp_path / "figures.json"}, tmp_path, grids.load(), log=lambda line: None)


@pytest.mark.parametrize(
    "line, message",
    [
        ("R1 a b 1k", "is not a MOS device line"),
        ("XM99 q a VSS sg13_hv_nmos w=0.6u l=0.5u", "is not a MOS device line"),
        ("XM99 q a s VSS sg13_hv_nmos w=0.6u l=0.5u m=0", "has m=0"),
    ],
)
def test_a_garbled_schematic_fails(tmp_path, line, message):
    path = schematic(tmp_path)
    path.write_text(path.read_text().replace(f".ends {CELL}", f"{line}\n.ends {CELL}"))
    with pytest.raises(Error, match=message):
        core.count_devices(path, CELL)


def test_devices_count_each_multiple_and_a_missing_cell_fails(tmp_path):
    path = schematic(tmp_path, 4)
    path.write_text(path.read_text().replace("m=1", "m=2", 1))
    assert core.count_devices(path, CELL) == 5
    with pytest.raises(Error, match="holds no .subckt INV_X1"):
        core.count_devices(path, "INV_X1")


def test_the_pins_figures_need_the_capacitance_point(tmp_path):
    schematic(tmp_path)
    files = {CORNER: figure_file(tmp_path)}
    with pytest.raises(Error, match="asked at 0.15 ns and 6.5 fF, but the pins run measures it at 0.2 ns and 13 fF"):
        core.measure(CELL, TARGETS, files, tmp_path / "spice" / f"{CELL}.spice", 30, (0.2, 13.0))
    with pytest.raises(Error, match="the mean of the grid"):
        core.measure(CELL, TARGETS, files, tmp_path / "spice" / f"{CELL}.spice", 30, None)


# the targets section of a spec
def spec_with(tmp_path, change):
    data = yaml.safe_load(SPEC.read_text())
    change(data["targets"])
    path = tmp_path / "dffr_x1.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda targets: targets.update(hold_rise_ps={"limit": 1, "statistic": "value"}), "unknown figure 'hold_rise_ps'"),
        (lambda targets: targets["clk_to_q_ps"].update(statistic="worst of rise and fall"), "clk_to_q_ps is the mean of rise and fall"),
        (lambda targets: targets["setup_rise_ps"].pop("limit"), "setup_rise_ps has no limit"),
        (lambda targets: targets["clk_to_q_ps"].pop("load_ff"), "clk_to_q_ps has no load_ff"),
        (lambda targets: targets["devices"].update(corner=CORNER), "devices takes no corner"),
        (lambda targets: targets["devices"].update(limit=30.5), "limit is 30.5, not a whole number"),
        (lambda targets: targets["clock_energy_fj"].update(limit="320 fJ"), "limit is '320 fJ', not a number"),
        (lambda targets: targets["setup_fall_ps"].update(corner="nokit_3p3V_25C"), "is at corner 'nokit_3p3V_25C'"),
    ],
)
def test_a_garbled_targets_section_fails(tmp_path, change, message):
    with pytest.raises(Error, match=message):
        core.read(spec_with(tmp_path, change), CELL)


def test_a_spec_without_targets_has_none():
    assert core.read(ROOT / "specs" / "inv_x1.yaml", "INV_X1") == {}


# the loop rows of the pending list
def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("\n".join(["# open items", f"loop:{CELL}:record  sized by the square law", *rows, ""]))
    return loop.listed(path)


def test_a_miss_without_its_row_fails_the_build(tmp_path):
    figures, limits = measured(tmp_path, setting("setup_fall_ps", 380.0))
    problems = loop.judge({CELL: (figures, limits)}, [CELL], pending(tmp_path))
    assert problems == ["loop:DFFR_X1:setup_fall_ps misses, 380.0 ps against 350, and is not listed"]


def test_a_miss_with_its_measured_value_is_accepted(tmp_path):
    figures, limits = measured(tmp_path, setting("setup_fall_ps", 380.0), devices=34)
    rows = pending(tmp_path, "loop:DFFR_X1:setup_fall_ps  measured 380.0 ps against 350 ps", "loop:DFFR_X1:devices  measured 34 devices against 30")
    assert loop.judge({CELL: (figures, limits)}, [CELL], rows) == []


def test_a_row_without_the_measured_value_fails(tmp_path):
    figures, limits = measured(tmp_path, setting("clk_to_q_ps", 640.0))
    rows = pending(tmp_path, "loop:DFFR_X1:clk_to_q_ps  measured 630.0 ps against 606 ps")
    assert loop.judge({CELL: (figures, limits)}, [CELL], rows) == ["loop:DFFR_X1:clk_to_q_ps is listed without its measured value, 640.0 ps"]


def test_a_row_on_a_met_figure_fails(tmp_path):
    figures, limits = measured(tmp_path)
    rows = pending(tmp_path, "loop:DFFR_X1:clk_capacitance_ff  measured 4.60 fF against 6 fF")
    assert loop.judge({CELL: (figures, limits)}, [CELL], rows) == ["loop:DFFR_X1:clk_capacitance_ff is listed but met, 4.60 fF against 6"]


def test_a_target_row_of_a_cell_without_that_target_fails(tmp_path):
    rows = pending(tmp_path, "loop:DFFR_X1:sites  measured 48 sites against 36", "loop:DFFR_X1:energy_fj  measured 1.0 fJ", "loop:INV_X1:devices  measured 2 devices")
    inverter = {"rise_delay_ps": 240.0, "fall_delay_ps": 240.0, "energy_fj": 50.0, "area_um2": 9.0}
    goal = {"rise_delay_ps": 243.0, "fall_delay_ps": 243.0, "energy_fj": 60.0, "area_um2": 9.7}
    assert loop.judge({"INV_X1": (inverter, goal)}, [CELL], rows) == [
        "loop:INV_X1:devices is listed, but INV_X1 has no target devices",
        "loop:DFFR_X1:sites is listed, but DFFR_X1 has no target sites",
        "loop:DFFR_X1:energy_fj is listed, but DFFR_X1 keeps no record",
    ]


def test_an_unknown_figure_row_is_refused(tmp_path):
    with pytest.raises(Error, match="pending line 3"):
        pending(tmp_path, "loop:DFFR_X1:setup_ps  measured 380.0 ps")


def test_a_run_without_the_targets_corner_is_refused(built):
    done = guvora("lib", "--cell", CELL, "--corner", "slow", "--pending", "signoff/pending", cwd=built)
    assert done.returncode == 2
    assert done.stderr == "guvora: DFFR_X1: its targets are at typ_3p3V_25C, which this run does not characterise\n"
