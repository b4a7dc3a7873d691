"""FlipFlopTest: picks, searches, trials, clock energy and the sequential settings.

The slow tests run ngspice on tests/cases/dffr_x1_schematic.spice at the
typical corner, one search point each.
"""

import dataclasses
import json
import random
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES
from guvora import Error, corners, logic
from guvora.benches import Run
from guvora.benches import grid as grids
from guvora.benches.combinational import pin_capacitance
from guvora.benches.sequential import (
    CONSTRAINTS,
    PHASED,
    PULSES,
    FlipFlopTest,
    Outcome,
    Trial,
    clock_energies,
    constraint_value,
    judge,
    logic_levels,
    widest,
)

VDD = 3.3
NETLIST = CASES / "dffr_x1_schematic.spice"
PINS = {"D": "INPUT", "CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
SEQUENTIAL = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "output": "Q", "clock": "CLK", "data": "D", "reset": "RESET_B"}
STORAGE = {"master": ("master", "master_n"), "slave": ("slave", "slave_n")}


def flop():
    """The generator's face that FlipFlopTest reads, without sizing."""
    return SimpleNamespace(name="DFFR_X1", pins=dict(PINS), area_um2=120.0, functions={}, sequential=dict(SEQUENTIAL), storage=dict(STORAGE))


@pytest.fixture(scope="module")
def grid():
    return grids.load()


@pytest.fixture(scope="module")
def typ():
    return corners.select(["typ"])[0]


def bench(folder, grid=None, netlist=NETLIST):
    return FlipFlopTest(flop(), netlist, corners.select(["typ"])[0], grid, folder=folder)


def settings(grid, **changes):
    return dataclasses.replace(grid, sequential=dataclasses.replace(grid.sequential, **changes))


def nothing_written(test):
    assert test.results is None
    assert not (test.folder / "figures.json").exists()
    with pytest.raises(Error, match="no results yet"):
        test.figures()


# picks
@pytest.mark.parametrize("low, high", [(230e-12, 326e-12), (326e-12, 230e-12)])
def test_reset_width_is_the_larger_of_clock_low_and_clock_high(tmp_path, low, high):
    test = bench(tmp_path)
    pulse, detail = test.publish_pulses({"clock_high": 300e-12, "clock_low": 430e-12, "reset_clock_low": low, "reset_clock_high": high})
    assert pulse[("RESET_B", "low")] == max(low, high)
    assert detail[("RESET_B", "low")] == {"clk_low": low, "clk_high": high}
    assert pulse[("CLK", "high")] == 300e-12 and pulse[("CLK", "low")] == 430e-12


@pytest.mark.parametrize("cases", [{"clk_low": 1.0, "clk_high": 2.0}, {"clk_high": 2.0, "clk_low": 1.0}, {"clk_low": 2.0, "clk_high": 1.0}])
def test_widest_takes_the_larger_in_either_order(cases):
    width, case = widest(cases)
    assert width == 2.0 and cases[case] == 2.0


@pytest.mark.parametrize("rise, fall", [(4e-15, 3e-15), (3e-15, 4e-15)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    assert pin_capacitance(rise, fall)["capacitance"] == 4e-15


def search_values(test, table=0.4e-9, phase=None):
    """{(kind, label): s} of every constraint search, each table entry unequal, and the other phase at the middle point."""
    values = {}
    for kind, label in test.searches():
        if kind not in CONSTRAINTS:
            continue
        if test.search_phase(label) is None:
            i, j = (int(index) for index in label.split("_"))
            values[kind, label] = table + 1e-12 * (3 * i + j)
        else:
            values[kind, label] = phase
    return values


@pytest.mark.parametrize("table, other", [(0.52e-9, 0.31e-9), (0.31e-9, 0.52e-9)])
def test_middle_setup_and_hold_take_the_larger_low_phase(tmp_path, table, other):
    test = bench(tmp_path)
    values = search_values(test, table, other)
    constraints, phases = test.publish_constraints(values)
    middle = table + 4e-12
    for pin, kind, edge in (("D", "setup", "rise"), ("D", "setup", "fall"), ("D", "hold", "rise"), ("D", "hold", "fall")):
        published = constraints[(pin, kind)][edge]
        assert published[1, 1] == max(middle, other)
        assert phases[(pin, kind)][edge] == {2.0: middle, 0.8: other}
        expected = table + 1e-12 * (3 * np.arange(3)[:, None] + np.arange(3)[None, :])
        expected[1, 1] = max(middle, other)
        assert published == pytest.approx(expected, abs=0)
    assert constraints[("RESET_B", "recovery")]["rise"][1, 1] == middle
    assert set(phases) == {("D", "setup"), ("D", "hold")}


@pytest.mark.parametrize("missing, where", [("1_1_low0.8", "0.2 and 0.2 ns with CLK low for 0.8 ns"), ("0_2", "0.03 and 1.5 ns")])
def test_a_missing_search_result_fails(tmp_path, missing, where):
    test = bench(tmp_path)
    values = search_values(test, 0.4e-9, 0.5e-9)
    del values["setup_fall", missing]
    with pytest.raises(Error, match=f"^DFFR_X1: no setup_fall search at slews {where}$"):
        test.publish_constraints(values)


def test_a_phase_search_that_did_not_run_fails(tmp_path):
    test = bench(tmp_path)
    with pytest.raises(Error, match="no hold_rise search in .*hold_rise/1_1_low0.8"):
        test.value("hold_rise", "1_1_low0.8")


def test_every_setup_and_hold_runs_once_more_at_the_middle_point(tmp_path):
    test = bench(tmp_path)
    searches = test.searches()
    assert len(searches) == 6 * 9 + 4 + 4
    assert [search for search in searches if "low" in search[1]] == [(kind, "1_1_low0.8") for kind in PHASED]
    assert test.search_phase("1_1_low0.8") == 0.8 and test.search_phase("1_1") is None
    assert test.search_slews("1_1_low0.8") == (0.2, 0.2)
    with pytest.raises(Error, match=r"search point 1_1_low0.9 names none of the other low phases \(0.8 ns\)"):
        test.search_phase("1_1_low0.9")


# clock energy by stored level
def test_clock_energy_by_edge_and_by_stored_level():
    energy = {("rise", 0): [30e-15], ("fall", 0): [20e-15], ("rise", 1): [50e-15], ("fall", 1): [14e-15, 16e-15]}
    by_edge, by_stored = clock_energies(energy, "pins", "Q")
    assert by_edge == {"rise": pytest.approx(40e-15), "fall": pytest.approx(17.5e-15)}
    assert by_stored == {0: pytest.approx(50e-15), 1: pytest.approx(65e-15)}


@pytest.mark.parametrize("gone", [("rise", 1), ("fall", 0)])
def test_a_missing_stored_level_or_edge_fails(gone):
    energy = {("rise", 0): [30e-15], ("fall", 0): [20e-15], ("rise", 1): [50e-15], ("fall", 1): [15e-15]}
    energy[gone] = []
    with pytest.raises(Error, match=f"^pins has no CLK {gone[0]} that leaves Q at {gone[1]}$"):
        clock_energies(energy, "pins", "Q")
    del energy[gone]
    with pytest.raises(Error, match=f"no CLK {gone[0]} that leaves Q at {gone[1]}"):
        clock_energies(energy, "pins", "Q")


def pins_wave(test, trial, energies):
    """A pins run written as ngspice would: the sources of the trial, Q by the function, 3 fF on every input, and
    energies[(rising, Q before, Q after)] drawn from VDD just after the start of each CLK edge; no static power."""
    vdd = VDD
    placed = test.place(trial, test.capacitance_load(), spread=True)
    time = np.linspace(0, placed.end, int(placed.end * 1000) + 1)
    columns = {}
    for pin, level in trial.start:
        columns[f"v({pin.lower()})"] = np.interp(time, *test._points(level, placed.edges[pin])) * vdd
    seen, final = logic_levels(trial, "CLK", "D", "RESET_B")
    after = [q for _, q in seen[len(trial.history) + 1 :]] + [final]
    q, supply, levels = np.zeros_like(time), np.zeros_like(time), dict(trial.start)
    for (pin, at, edge_slew), (_, before), stored in zip(placed.block, seen[len(trial.history) :], after):
        start = at - test._half(edge_slew)[0]
        q = np.where(time >= at + 0.05, stored * vdd, q)
        rising = not levels[pin]
        levels[pin] ^= 1
        if pin == "CLK":
            supply -= np.where((time >= start + 0.01) & (time < start + 0.11), energies[rising, before, stored] / (vdd * 0.1e-9), 0.0)
    columns["v(q)"] = q
    for pin, _ in trial.start:
        columns[f"i(vin_{pin.lower()})"] = -3e-15 * np.gradient(columns[f"v({pin.lower()})"], time * 1e-9)
    columns["i(vvdd)"] = supply
    names = test.pins_columns()
    path = test.folder / "pins" / "pins_0.txt"
    path.parent.mkdir(parents=True)
    rows = np.column_stack([time * 1e-9] + [columns[name] for name in names])
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def zero_powers(test):
    return {logic.when({**inputs, "Q": q}): 0.0 for inputs, q in test.leakage_states()}


ENERGIES = {(True, 0, 0): 30e-15, (False, 0, 0): 20e-15, (True, 1, 1): 50e-15, (False, 1, 1): 15e-15, (True, 0, 1): 400e-15, (False, 1, 0): 400e-15}


def test_pins_run_gives_the_energy_of_a_clock_cycle_at_each_stored_level(tmp_path):
    test = bench(tmp_path)
    pins_wave(test, test.pins_trial(test.capacitance_slews()[0]), ENERGIES)
    capacitance, by_edge, by_stored = test.read_pins(zero_powers(test))
    assert by_stored == {0: pytest.approx(50e-15, rel=1e-3), 1: pytest.approx(65e-15, rel=1e-3)}
    assert by_edge == {"rise": pytest.approx(40e-15, rel=1e-3), "fall": pytest.approx(17.5e-15, rel=1e-3)}
    assert capacitance["CLK"]["capacitance"] == pytest.approx(3e-15, rel=1e-2)


def test_pins_run_without_a_one_stored_fails(tmp_path):
    test = bench(tmp_path)
    order = ("RESET_B", "D", "D", "CLK", "CLK", "RESET_B")
    test.pins_trial = lambda slew: Trial((("RESET_B", 0), ("CLK", 0), ("D", 0)), (), tuple((pin, float(index), slew) for index, pin in enumerate(order)), 0, 0, 0)
    pins_wave(test, test.pins_trial(test.capacitance_slews()[0]), ENERGIES)
    with pytest.raises(Error, match=r"^DFFR_X1: the pins run has no CLK rise that leaves Q at 1$"):
        test.read_pins(zero_powers(test))


def run(works, delay=None):
    return Outcome(works, delay)


def test_constraint_is_the_same_in_any_order():
    points = [(0.10e-9, run(False)), (0.15e-9, run(True, 0.9e-9)), (0.20e-9, run(False)), (0.30e-9, run(True, 0.7e-9)), (0.40e-9, run(True, 0.6e-9))]
    orders = [points, points[::-1]] + [random.Random(seed).sample(points, len(points)) for seed in range(3)]
    # a pass below a failure does not count: the bracket is the largest failure and the pass above it
    assert {constraint_value(order, 1.0e-9) for order in orders} == {(0.30e-9, (0.20e-9, 0.30e-9))}


def test_constraint_interpolates_the_push_out():
    points = [(0.2e-9, run(True, 1.2e-9)), (0.3e-9, run(True, 1.0e-9))]
    for order in (points, points[::-1]):
        assert constraint_value(order, 1.1e-9)[0] == pytest.approx(0.25e-9)


@pytest.mark.parametrize("works, message", [(True, "every offset .* passes"), (False, "the largest offset, .* fails")])
def test_a_bracket_that_never_flips_fails(works, message):
    with pytest.raises(Error, match=f"never flips: {message}"):
        constraint_value([(offset * 1e-9, run(works, 0.5e-9 if works else None)) for offset in (0.1, 0.2, 0.3)], 1e-9)


# trials
def test_every_run_starts_under_the_clear(tmp_path, grid):
    test = bench(tmp_path)
    trials = [test.trial(kind, 0.5, (0.2, 0.2)) for kind in CONSTRAINTS + PULSES]
    trials += [test.arc_trial(arc, 0.2) for arc in test.ARCS] + [test.pins_trial(0.2)]
    for trial in trials:
        assert dict(trial.start)["RESET_B"] == 0


@pytest.mark.parametrize("phase", [2.0, 0.8])
@pytest.mark.parametrize("kind", CONSTRAINTS)
def test_offsets_have_the_sign_of_the_definition(tmp_path, kind, phase):
    """By the function, the far side of the bracket stores as the run expects, the near side does not: setup and
    recovery count the constrained edge before CLK, hold and removal after it."""
    test = bench(tmp_path)
    for offset, stores in ((2.0, True), (-2.0, False)):
        trial = test.trial(kind, offset, (0.2, 0.2), phase)
        seen, q = logic_levels(trial, "CLK", "D", "RESET_B")
        assert seen[len(trial.history)][1] == trial.before
        assert (q == trial.after) == stores, (kind, offset)


@pytest.mark.parametrize("kind", PHASED)
@pytest.mark.parametrize("phase, slew", [(2.0, 1.5), (2.0, 0.2), (0.8, 0.2)])
def test_clock_is_low_for_the_phase_before_the_capture_edge(tmp_path, grid, kind, phase, slew):
    """After the history CLK is high and Q holds the trial's level; CLK then falls exactly phase before the capture
    rise at 50% and reaches 0 in between, at both ends of the bracket."""
    test = bench(tmp_path)
    for offset in grid.sequential.bracket:
        trial = test.trial(kind, offset, (slew, 0.2), phase)
        placed = test.place(trial, grid.sequential.load)
        times, shares = test._points(dict(trial.start)["CLK"], placed.edges["CLK"])
        assert np.interp(placed.begin, times, shares) == pytest.approx(1)
        assert logic_levels(trial, "CLK", "D", "RESET_B")[0][len(trial.history)][1] == trial.before
        fine = np.linspace(placed.begin, placed.end, 200001)
        clock = np.interp(fine, times, shares)
        fall = fine[np.argmax(clock < 0.5)]
        rise = fine[np.argmax((fine > fall) & (clock >= 0.5))]
        assert rise - fall == pytest.approx(phase, abs=1e-4)
        assert rise == pytest.approx(placed.reference, abs=1e-4)
        assert clock[(fine > fall) & (fine < rise)].min() == 0


@pytest.mark.parametrize("kind, level", [("reset_clock_low", 0), ("reset_clock_high", 1)])
def test_reset_pulse_runs_hold_clk_low_and_high(tmp_path, grid, kind, level):
    test = bench(tmp_path)
    trial = test.trial(kind, 0.4, (0.03, 0.03))
    placed = test.place(trial, grid.sequential.load)
    times, shares = test._points(dict(trial.start)["CLK"], placed.edges["CLK"])
    during = np.linspace(placed.begin, placed.end, 50)
    assert np.all(np.interp(during, times, shares) == level)
    assert trial.before == 1 and trial.after == 0
    assert [pin for pin, _, _ in placed.block] == ["RESET_B", "RESET_B"]


# leakage
def leakage_log(test, wrong=None):
    lines = []
    for index, (_, q) in enumerate(test.leakage_states()):
        level = VDD * q if index != wrong else VDD * (1 - q)
        lines += [f"leakage {index} = {6e-12 + index * 1e-13:g}", f"level {index} Q = {level:g}"]
    return "\n".join(lines) + "\n"


def test_leakage_has_states_with_q_at_0_and_1(tmp_path):
    test = bench(tmp_path)
    states = test.read_leakage(leakage_log(test))
    assert {"!CLK&!D&!Q&RESET_B", "!CLK&!D&Q&RESET_B", "CLK&D&!Q&!RESET_B"} <= {state["when"] for state in states}
    with pytest.raises(Error, match="Q sits at 0.000 V in state !CLK&!D&Q&RESET_B, not at 3.3 V"):
        test.read_leakage(leakage_log(test, wrong=1))
    deck = test.leakage_deck()
    assert ".nodeset v(xleak1.slave)=3.3 v(xleak1.slave_n)=0" in deck


# one run judged
def toggle(glitch=False):
    """A synthetic run: CLK 50% at 2.0 ns, Q 50% at 2.6 ns, and with glitch a dip of Q back to 0.2 V."""
    time = np.linspace(0, 4e-9, 4001)
    clock = np.clip((time - 1.9e-9) / 0.2e-9, 0, 1) * VDD
    q = np.clip((time - 2.5e-9) / 0.2e-9, 0, 1) * VDD
    if glitch:
        q = np.where((time > 3.0e-9) & (time < 3.3e-9), 0.2, q)
    return {"time": time, "v(clk)": clock, "v(q)": q}


def test_judge_reads_the_delay_and_refuses_a_glitch(tmp_path, grid):
    test = bench(tmp_path)
    trial = test.trial("clock_high", 1.0, (0.03, 0.03))
    placed = dataclasses.replace(test.place(trial, 0.002), begin=1.0)
    outcome = judge(toggle(), trial, placed, "Q", VDD, grid)
    assert outcome.works and outcome.delay == pytest.approx(0.6e-9, abs=1e-12)
    assert not judge(toggle(glitch=True), trial, placed, "Q", VDD, grid).works
    with pytest.raises(Error, match="history did not set it"):
        judge(toggle(), trial, dataclasses.replace(placed, begin=3.0), "Q", VDD, grid)


# the sequential: section
SECTION = "sequential:"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("  pushout: 0.1\n", "  pushout: ten percent\n", "sequential pushout is 'ten percent', not a number"),
        ("  pushout: 0.1\n", "  pushout: 1.5\n", "not a share below 1"),
        ("  steps: 8\n", "  steps: 2.5\n", "sequential steps is 2.5, not a whole number"),
        ("  far: 1.0\n", "", "sequential has no far"),
        ("  far: 1.0\n", "  far: 1.0\n  farther: 2.0\n", "unknown key farther"),
        ("constraint_slews: [0.03, 0.2, 1.5]", "constraint_slews: [0.01, 0.2, 1.5]", "outside the index, 0.03 to 1.5, so OpenSTA would extrapolate"),
        ("constraint_slews: [0.03, 0.2, 1.5]", "constraint_slews: [0.2, 0.03, 1.5]", "does not increase"),
        ("constraint_slews: [0.03, 0.2, 1.5]", "constraint_slews: [0.03, 1.5]", "has 2 slews, not the 3"),
        ("bracket: [-2.0, 2.0]", "bracket: [2.0, -2.0]", "sequential bracket runs from 2 to -2"),
        ("pulse_bracket: [0.12, 2.0]", "pulse_bracket: [0.05, 2.0]", "shorter than its edges"),
        ("  load: 0.002\n", "  load: 0.1\n", "sequential load 0.1 lies outside the index"),
        ("low_phases: [2.0, 0.8]", "low_phases: [2.0, short]", "sequential low_phases entry is 'short', not a number"),
        ("low_phases: [2.0, 0.8]", "low_phases: 2.0", "sequential low_phases needs a list of CLK low times"),
        ("low_phases: [2.0, 0.8]", "low_phases: []", "sequential low_phases needs a list of CLK low times"),
        ("low_phases: [2.0, 0.8]", "low_phases: [2.0, -0.8]", "sequential low_phases entry is -0.8, not above 0"),
        ("low_phases: [2.0, 0.8]", "low_phases: [0.8, 0.8]", "sequential low_phases 0.8, 0.8 repeats a phase"),
        ("low_phases: [2.0, 0.8]", "low_phases: [1.49, 0.8]", "low_phases entry 1.49 ns is no longer than the CLK edges around it at 1.5 ns, 1.5 ns"),
        ("low_phases: [2.0, 0.8]", "low_phases: [2.0, 0.27]", "low_phases entry 0.27 ns is no longer than the CLK edges around it at 0.2 ns, 0.275 ns"),
        ("  low_phases: [2.0, 0.8]\n", "", "sequential has no low_phases"),
    ],
)
def test_bad_sequential_section_fails(root, tmp_path, old, new, message):
    text = (root / "pdk" / "characterisation.yaml").read_text()
    assert old in text
    path = tmp_path / "grid.yaml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(Error, match=message.replace("(", r"\(").replace(")", r"\)")) as raised:
        grids.load(path)
    assert "\n" not in str(raised.value)


def test_low_phases_just_longer_than_their_edges_load(root, tmp_path):
    path = tmp_path / "grid.yaml"
    path.write_text((root / "pdk" / "characterisation.yaml").read_text().replace("low_phases: [2.0, 0.8]", "low_phases: [1.5, 0.28]"))
    assert grids.load(path).sequential.low_phases == (1.5, 0.28)


def test_missing_sequential_section_fails(root, tmp_path):
    text = (root / "pdk" / "characterisation.yaml").read_text()
    path = tmp_path / "grid.yaml"
    path.write_text(text[: text.index(SECTION)])
    with pytest.raises(Error, match="has no sequential section"):
        grids.load(path)


def test_committed_section_loads(grid):
    s = grid.sequential
    assert s.constraint_slews == (grid.slews[0], grid.slews[len(grid.slews) // 2], grid.slews[-1])
    assert s.load == grid.loads[0] and s.steps >= 1 and 0 < s.pushout < 1
    assert s.low_phases == (2.0, 0.8)


# searches in ngspice
@pytest.fixture(scope="module", params=[("setup_rise", "1_1"), ("setup_fall", "1_1"), ("setup_fall", "1_1_low0.8")], ids=lambda param: "-".join(param))
def setup_search(request, tmp_path_factory):
    """A setup at the middle point, by the class's search, under the tables' low phase and the other one."""
    kind, label = request.param
    test = bench(tmp_path_factory.mktemp("setup"))
    deck, outputs = test.search_deck(kind, label)
    Run(test.folder / kind / label, deck, outputs)()
    return test, kind, label


def second_method(folder, grid, corner, rising, phase, around):
    """Setup of D at CLK and D slews of 0.2 ns by a deck of its own: CLK takes D's first level at 1 ns, falls phase
    before its rise at 4.5 ns, and the D edge is swept before that rise, read where the CLK to Q delay has grown by
    the push-out over its value with D 2.5 ns ahead."""
    slew, clock, load = 0.2, 4.5, grid.sequential.load
    quick = grid.slews[0]

    def edge(at, edge_slew, up):
        times, shares = grid.edge(edge_slew)
        times = times - np.interp(0.5, shares, times)
        return " ".join(f"{(at + time):.6g}n {VDD * (share if up else 1 - share):.6g}" for time, share in zip(times, shares))

    first = 0 if rising else VDD
    clock_source = f"pwl(0 0 {edge(1.0, quick, True)} {edge(clock - phase, quick, False)} {edge(clock, slew, True)})"
    offsets = [2.5] + [around + step for step in (-0.045, -0.015, 0.015, 0.045)]
    lines = ["* setup of D, swept", corner.header().rstrip(), f".include {NETLIST}", "xdut d clk reset_b q vdd vss DFFR_X1"]
    lines += ["vvdd vdd 0 3.3", "vvss vss 0 0", "vrb reset_b 0 pwl(0 0 0.1n 0 0.15n 3.3)", f"vclk clk 0 {clock_source}"]
    lines += ["vd d 0 pwl(0 0 1 0)", f"cq q 0 {load}p", ".option method=gear reltol=1e-4 noinit klu", ".control"]
    for index, offset in enumerate(offsets):
        lines += [f"alter @vd[pwl] = [ 0 {first:g} {edge(clock - offset, slew, rising)} ]", "tran 0.02n 6.5n 0 0.02n"]
        lines += [f"meas tran q{index} when v(q)=1.65 {'rise' if rising else 'fall'}=1 td={clock - 1.5:g}n", f'echo "offset {offset:.6g} delay $&q{index}"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    log = Run(folder, "\n".join(lines) + "\n")()
    found = {float(words[1]): float(words[3]) - clock * 1e-9 for words in (line.split() for line in log.splitlines()) if len(words) == 4 and words[0] == "offset"}
    limit = (1 + grid.sequential.pushout) * found.pop(2.5)
    pairs = sorted(found.items())
    for (early, slow), (late, fast) in zip(pairs, pairs[1:]):
        if slow > limit >= fast:
            return (early + (late - early) * (slow - limit) / (slow - fast)) * 1e-9
    raise AssertionError(f"the sweep {pairs} does not straddle {limit:g} s")


def test_setup_agrees_with_a_sweep_of_the_data_edge(setup_search, grid, typ, tmp_path):
    test, kind, label = setup_search
    phase = test.search_phase(label) or grid.sequential.low_phases[0]
    value = constraint_value(*test.read_point(kind, label))[0]
    assert 0.2e-9 < value < 0.6e-9
    assert value == pytest.approx(second_method(tmp_path / "sweep", grid, typ, kind == "setup_rise", phase, value * 1e9), abs=10e-12)


@pytest.mark.parametrize("damage, message", [("step", "no waveform"), ("column", "has columns"), ("verdict", "not as the run judged it")])
def test_a_missing_measurement_fails_and_writes_nothing(setup_search, tmp_path, damage, message):
    searched, kind, label = setup_search
    test = bench(tmp_path)
    folder = test.folder / kind / label
    shutil.copytree(searched.folder / kind / label, folder)
    if damage == "step":
        (folder / "step3").unlink()
    elif damage == "column":
        lines = (folder / "step3").read_text().splitlines()
        (folder / "step3").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    else:
        # the run's own verdict of step 1 turned over
        lines = (folder / "deck.log").read_text().splitlines()
        lines = [f"step 1 verdict {1 - int(line.split()[-1])}" if line.startswith("step 1 verdict") else line for line in lines]
        (folder / "deck.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(Error, match=message):
        test.read_point(kind, label)
    with pytest.raises(Error):
        test.check_results()
    nothing_written(test)


def test_a_search_that_never_flips_fails_and_writes_nothing(grid, tmp_path):
    # setup passes all through 1.2 to 2 ns ahead of CLK
    test = bench(tmp_path, settings(grid, bracket=(1.2, 2.0), steps=2))
    test.runs = [run for run in test.generate_testbench() if run.folder == test.folder / "setup_rise" / "1_1"]
    test.simulate()
    with pytest.raises(Error, match="setup_rise at slews 0.2 and 0.2 ns, bracket 1.2 to 2 ns: the search never flips: every offset .* passes"):
        test.value("setup_rise", "1_1")
    with pytest.raises(Error):
        test.check_results()
    nothing_written(test)


def test_a_failed_ngspice_run_fails_and_writes_nothing(tmp_path):
    broken = tmp_path / "dffr_x1_broken.spice"
    broken.write_text(NETLIST.read_text().replace("XMN20 Q slave_n VSS VSS sg13_hv_nmos", "XMN20 Q slave_n VSS VSS sg13_hv_nmos_absent"))
    test = bench(tmp_path / "char", netlist=broken)
    test.runs = [run for run in test.generate_testbench() if run.folder.name == "leakage"]
    with pytest.raises(Error, match="ngspice"):
        test.simulate()
    with pytest.raises(Error):
        test.check_results()
    nothing_written(test)


def test_figures_are_plain_data(tmp_path, grid):
    test = bench(tmp_path)
    table = np.zeros((len(grid.slews), len(grid.loads)))
    square = np.zeros((3, 3))
    test.results = {
        "timing": {("CLK", "Q"): {"type": "rising_edge", "sense": "non_unate", "delay_rise": table}, ("RESET_B", "Q"): {"type": "clear", "delay_fall": table}},
        "constraints": {("D", "setup"): {"rise": square, "fall": square}, ("RESET_B", "removal"): {"rise": square}},
        "constraint_slews": (0.03, 0.2, 1.5),
        "pulse": {("CLK", "high"): 3e-10},
        "pulse_detail": {("RESET_B", "low"): {"clk_low": 2e-10, "clk_high": 3e-10}},
        "constraint_phases": {("D", "setup"): {"rise": {2.0: 4e-10, 0.8: 3e-10}, "fall": {2.0: 5e-10, 0.8: 6e-10}}},
        "capacitance": {"D": pin_capacitance(4e-15, 3e-15)},
        "clock_energy": {"rise": 1e-13, "fall": 2e-13},
        "clock_energy_stored": {0: 2.5e-13, 1: 3.5e-13},
        "leakage": [{"when": "!CLK&!D&!Q&RESET_B", "power": 6e-12}],
    }
    data = json.loads(test.save().read_text())
    assert data["timing"]["CLK->Q"]["delay_rise"] == table.tolist()
    assert data["constraints_s"]["D/setup"]["fall"] == square.tolist()
    assert data["constraints_low_phase_s"] == {"D/setup": {"rise": {"2.0": 4e-10, "0.8": 3e-10}, "fall": {"2.0": 5e-10, "0.8": 6e-10}}}
    assert data["pulse_detail_s"]["RESET_B/low"] == {"clk_low": 2e-10, "clk_high": 3e-10}
    assert data["clock_energy_stored_j"] == {"0": 2.5e-13, "1": 3.5e-13}
