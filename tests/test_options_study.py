"""The options study's rules, pick and strike figures, without ngspice."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import copy_project
from guvora import Error
from guvora.benches import grid as grids
from guvora.scripts.options_study import ARC_LOADS, ARC_SLEWS, ARC_STEPS, Result, Setting, arc_points, candidates, change, excursion, judged, merged, pick, retuned

TODAY = Setting("method=gear reltol=1e-4 noinit klu", 0.02)


@pytest.fixture
def grid():
    return grids.load()


def result(label_step, seconds=1.0, figures=None, decisions=None):
    return Result(Setting(TODAY.options, label_step), seconds, dict(figures or {}), dict(decisions or {}))


def tight(figures=None, decisions=None):
    return result(0.001, 100.0, figures, decisions)


# settings
def test_candidates_of_a_20_ps_deck():
    first, others = candidates(TODAY)
    assert first == Setting("method=gear reltol=1e-4 noinit klu", 0.001)
    assert others[0] == TODAY and len(others) == len(set(others)) == 8
    assert Setting("method=trap reltol=1e-3 noinit klu", 0.05) in others


def test_candidates_of_a_5_ps_deck_keep_today_and_add_both_steps():
    _, others = candidates(Setting("method=gear reltol=1e-4", 0.005))
    assert len(others) == 12 and {setting.max_step for setting in others} == {0.005, 0.02, 0.05}


def test_candidates_of_an_arc_kind_add_the_steps_of_a_50_ps_edge():
    _, others = candidates(TODAY, ARC_STEPS)
    assert others[0] == TODAY and len(others) == len(set(others)) == 16
    assert {setting.max_step for setting in others} == {0.005, 0.01, 0.02, 0.05}


def test_arc_points_hold_the_middle_and_the_sharpest_lightest_point(grid):
    points = {(ARC_SLEWS[i], ARC_LOADS[j]) for i, j, _ in arc_points()}
    assert (0.2, 0.013) in points and (min(grid.slews), min(grid.loads)) in points and len(points) == 4


def test_retuned_keeps_the_other_options():
    assert retuned("method=gear reltol=1e-4 noinit klu", "trap", "1e-3") == "method=trap reltol=1e-3 noinit klu"


def test_options_without_reltol_fail():
    with pytest.raises(Error, match="do not set reltol once"):
        candidates(Setting("method=gear noinit", 0.02))


# continuous figures
@pytest.mark.parametrize("share, holds", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_an_energy_holds_within_one_percent(share, holds):
    energy = 2e-13
    assert change("rise energy", (energy, "J"), (energy * (1 + share), "J"))[2] is holds


@pytest.mark.parametrize("off, holds", [(1.5e-12, True), (2.5e-12, False), (-1.5e-12, True), (-2.5e-12, False)])
def test_a_time_holds_within_two_picoseconds(off, holds):
    delay = 100e-12
    assert change("rise delay", (delay, "s"), (delay + off, "s"))[2] is holds


def test_a_long_time_holds_by_its_share():
    assert change("recovery", (1e-9, "s"), (1.009e-9, "s"))[2]
    assert not change("recovery", (1e-9, "s"), (1.011e-9, "s"))[2]


def test_a_figure_that_holds_decides_the_setting():
    base = tight({"fall slew": (100e-12, "s"), "fall energy": (1e-13, "J")})
    assert judged(base, result(0.05, figures={"fall slew": (101.5e-12, "s"), "fall energy": (1.009e-13, "J")}))[2]
    assert not judged(base, result(0.05, figures={"fall slew": (101.5e-12, "s"), "fall energy": (1.011e-13, "J")}))[2]


# searched figures
@pytest.mark.parametrize("decisions, holds", [((False, True), True), ((True, True), False), ((False, False), False)])
def test_a_searched_figure_holds_by_both_decisions(decisions, holds):
    base = tight(decisions={"setup_rise": (False, True)})
    assert judged(base, result(0.05, decisions={"setup_rise": decisions}))[2] is holds


def test_decisions_come_in_the_order_of_the_factors():
    parts = [result(0.02, 0.0, decisions={"upset": {1.03: True}}), result(0.02, 0.0, decisions={"upset": {0.97: False}})]
    assert merged(TODAY, parts).decisions == {"upset": (False, True)}


def test_a_decision_at_one_factor_only_fails():
    with pytest.raises(Error, match="decided at 0.97, not at each of 0.97, 1.03"):
        merged(TODAY, [result(0.02, decisions={"upset": {0.97: False}})])


# the pick
@pytest.mark.parametrize("costs", [(2.0, 3.0), (3.0, 2.0)])
def test_the_cheaper_of_two_holding_settings_is_picked(costs):
    figures = {"rise delay": (100e-12, "s")}
    first, second = result(0.02, costs[0], figures), result(0.05, costs[1], figures)
    assert pick(tight(figures), [first, second]) is (first if costs[0] < costs[1] else second)


def test_a_cheaper_setting_that_misses_is_not_picked():
    figures = {"rise delay": (100e-12, "s")}
    holding, missing = result(0.02, 3.0, figures), result(0.05, 1.0, {"rise delay": (103e-12, "s")})
    assert pick(tight(figures), [missing, holding]) is holding


def test_the_tight_run_is_picked_when_nothing_else_holds():
    base = tight({"rise delay": (100e-12, "s")})
    assert pick(base, [result(0.05, 1.0, {"rise delay": (103e-12, "s")})]) is base


# missing and garbled figures
def test_a_missing_figure_fails():
    base = tight({"rise delay": (100e-12, "s"), "rise slew": (80e-12, "s")})
    with pytest.raises(Error, match="has no figure rise slew"):
        judged(base, result(0.05, figures={"rise delay": (100e-12, "s")}))


def test_a_missing_decision_fails():
    with pytest.raises(Error, match="has no decision upset"):
        judged(tight(decisions={"upset": (False, True)}), result(0.05))


@pytest.mark.parametrize("value", [(math.nan, "s"), (math.inf, "s"), ("101e-12", "s"), (None, "s"), (True, "s"), (101e-12, "ns"), 101e-12])
def test_a_garbled_figure_fails(value):
    with pytest.raises(Error):
        judged(tight({"rise delay": (100e-12, "s")}), result(0.05, figures={"rise delay": value}))


@pytest.mark.parametrize("decisions", [(False,), (0, 1), ("no", "yes"), None])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(Error, match="not one yes or no"):
        judged(tight(decisions={"upset": (False, True)}), result(0.05, decisions={"upset": decisions}))


def test_a_garbled_cost_fails():
    figures = {"rise delay": (100e-12, "s")}
    with pytest.raises(Error, match="CPU time"):
        pick(tight(figures), [result(0.05, math.nan, figures)])


# the struck node
def struck(peak, back, level=0.0, vdd=3.3):
    """A node at level struck at 1 ns, rising to level + peak at 1.1 ns and back at 1.1 + back ns, then flat until 3 ns."""
    time = np.array([0.0, 1.0, 1.1, 1.1 + back, 3.0]) * 1e-9
    return time, np.array([level, level, level + peak, level, level]), vdd


def test_excursion_and_recovery_of_a_strike():
    time, value, vdd = struck(1.0, 0.5)
    peak, recovery = excursion(time, value, 1e-9, vdd)
    assert peak == pytest.approx(1.0)
    # back within 0.33 V of the level on the falling line from 1 V at 1.1 ns to 0 V at 1.6 ns
    assert recovery == pytest.approx(0.1e-9 + 0.5e-9 * (1 - 0.33))


def test_a_downward_strike_counts_its_distance():
    time, value, vdd = struck(-2.0, 0.4, level=3.3)
    peak, recovery = excursion(time, value, 1e-9, vdd)
    assert peak == pytest.approx(2.0) and recovery == pytest.approx(0.1e-9 + 0.4e-9 * (1 - 0.33 / 2.0))


def test_a_node_just_inside_the_band_has_no_recovery():
    time, value, vdd = struck(0.329, 0.5)
    with pytest.raises(Error, match="never leaves"):
        excursion(time, value, 1e-9, vdd)


def test_a_node_just_past_the_band_recovers():
    time, value, vdd = struck(0.331, 0.5)
    assert excursion(time, value, 1e-9, vdd)[1] > 0.1e-9


def test_a_node_that_stays_away_fails():
    time = np.array([0.0, 1.0, 1.1, 3.0]) * 1e-9
    with pytest.raises(Error, match="still past"):
        excursion(time, np.array([0.0, 0.0, 3.3, 3.3]), 1e-9, 3.3)


def test_a_strike_outside_the_run_fails():
    time, value, vdd = struck(1.0, 0.5)
    with pytest.raises(Error, match="outside the run"):
        excursion(time, value, 4e-9, vdd)


# the command
def test_a_build_without_extracted_cells_fails_with_one_line(tmp_path):
    copy = copy_project(tmp_path / "project")
    environment = dict(os.environ, PYTHONPATH=".")
    done = subprocess.run([sys.executable, "-m", "guvora.scripts.options_study"], cwd=copy, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and "no build/extracted/INV_X1.spice; run make lib first" in done.stderr
    assert not (copy / "build").exists()
