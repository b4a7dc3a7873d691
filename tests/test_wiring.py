"""The generators' own wiring checks: nets on Metal2 lanes and the gates under an input pin."""

import shutil
import subprocess
from dataclasses import dataclass

import pytest

from conftest import copy_project, draw_into, guvora
from guvora import Error
from guvora.cells.base import check_lanes, pin_gates
from guvora.placer import Contact, Gate, Rows, Shared
from guvora.rules import GRID, RULES
from guvora.template import load as load_template

SPACE = RULES["M2.b"]
LANE = 2480


@dataclass(frozen=True)
class SplitGate:
    """A gate column whose poly is cut in the gap, so each row has its own net."""

    n_net: str
    p_net: str
    n_nm: int
    p_nm: int


# lanes
@pytest.mark.parametrize(
    "gap, how",
    [(-300, "overlap"), (0, "touch"), (SPACE - GRID, f"lie {SPACE - GRID} nm apart, under M2.b")],
    ids=["overlap", "touch", "one_step_under"],
)
@pytest.mark.parametrize("reverse", [False, True], ids=["left_first", "right_first"])
def test_two_nets_too_near_on_a_lane_are_refused(gap, how, reverse):
    segments = [("master", LANE, 1000, 2000), ("rs", LANE, 2000 + gap, 3500)]
    if reverse:
        segments.reverse()
    with pytest.raises(Error, match=f"^DFFR_X1: nets master and rs {how}.* on the Metal2 lane at y {LANE} nm$"):
        check_lanes("DFFR_X1", segments)


@pytest.mark.parametrize("reverse", [False, True], ids=["left_first", "right_first"])
def test_two_nets_m2b_apart_on_a_lane_pass(reverse):
    segments = [("master", LANE, 1000, 2000), ("rs", LANE, 2000 + SPACE, 3500)]
    if reverse:
        segments.reverse()
    check_lanes("DFFR_X1", segments)


def test_boxes_of_one_net_may_touch_and_overlap():
    check_lanes("DFFR_X1", [("master", LANE, 1000, 2000), ("master", LANE, 2000, 2600), ("master", LANE, 2400, 3000), ("rs", LANE, 3000 + SPACE, 4000)])


def test_nets_on_different_lanes_may_overlap():
    check_lanes("DFFR_X1", [("master", LANE, 1000, 2000), ("rm", LANE - 410, 1000, 2000)])


@pytest.mark.parametrize("reverse", [False, True], ids=["left_first", "right_first"])
def test_a_box_inside_another_net_is_refused(reverse):
    # the box of rs lies inside the second box of master, beyond M2.b from the first
    segments = [("master", LANE, 0, 100), ("master", LANE, 500, 5000), ("rs", LANE, 600, 700)]
    if reverse:
        segments.reverse()
    with pytest.raises(Error, match="nets master and rs overlap"):
        check_lanes("DFFR_X1", segments)


@pytest.mark.parametrize("left, right", [(2000, 2000), (2000, 1000)], ids=["empty", "reversed"])
def test_a_garbled_box_is_refused(left, right):
    with pytest.raises(Error, match=f"the Metal2 box of rs on the lane at y {LANE} nm runs from {left} to {right} nm"):
        check_lanes("DFFR_X1", [("master", LANE, 0, 500), ("rs", LANE, left, right)])


# pin gates
@pytest.fixture(scope="module")
def rows():
    """Gates of D, CLK, CLK, a and D from the left, the last two in series."""
    columns = [
        Contact("y", "y"), Gate("D", 600, 1000), Contact(None, "VDD"), Gate("CLK", 600, 1000), Contact("VSS", "y"),
        Gate("CLK", 600, 1000), Contact("z", "z"), Gate("a", 600, 1000), Shared(), Gate("D", 600, 1000), Contact("VSS", "VDD"),
    ]
    return Rows("T", load_template(), columns)


@pytest.mark.parametrize("net, counts, chosen", [("D", (0,), [1]), ("D", (1,), [9]), ("CLK", (0, 1), [3, 5]), ("CLK", (1, 0), [5, 3])])
def test_pin_gates_count_from_the_left(rows, net, counts, chosen):
    assert pin_gates("T", rows, net, counts) == chosen


@pytest.mark.parametrize("net, counts, have", [("D", (2,), 2), ("CLK", (0, 2), 2), ("RESET_B", (0,), 0)])
def test_a_missing_pin_gate_is_refused(rows, net, counts, have):
    count = max(counts)
    with pytest.raises(Error, match=f"^T: the pin of {net} takes gate {count} of {net} from the left, counted from 0, and the cell has {have} gates of {net}$"):
        pin_gates("T", rows, net, counts)


@pytest.mark.parametrize("counts, message", [((), "takes no gate"), ((-1,), "takes gate -1, which is no count from 0"), ((0.5,), "takes gate 0.5")])
def test_a_garbled_count_is_refused(rows, counts, message):
    with pytest.raises(Error, match=message):
        pin_gates("T", rows, "D", counts)


def test_split_poly_is_a_gate_of_either_row(rows):
    # the placer draws no split gate yet, so one stands in for the series gate after placement
    split = Rows("T", rows.template, rows.columns)
    split.columns[7] = SplitGate("D", "CLK", 600, 1000)
    assert pin_gates("T", split, "D", (0, 1, 2)) == [1, 7, 9]
    assert pin_gates("T", split, "CLK", (2,)) == [7]
    split.columns[7] = SplitGate("RESET_B", "D", 600, 1000)
    assert pin_gates("T", split, "D", (1,)) == [7]
    assert pin_gates("T", split, "RESET_B", (0,)) == [7]
    with pytest.raises(Error, match="the cell has 1 gate of RESET_B$"):
        pin_gates("T", split, "RESET_B", (1,))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_into(tmp_path_factory, "DFFR_X1")


def test_a_missing_pin_gate_gives_exit_2_and_one_line(drawn, root, tmp_path):
    copy = copy_project(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-s", "-i", str(root / "tests" / "faults" / "dffr_x1_no_d_gate.patch")], cwd=copy, check=True)
    build = tmp_path / "build"
    shutil.copytree(drawn, build)
    before = {path: path.read_bytes() for path in build.rglob("*") if path.is_file()}

    done = guvora("--build", str(build), "cell", "DFFR_X1", cwd=copy)
    assert done.returncode == 2, done.stderr
    assert done.stderr.count("\n") == 1, done.stderr
    assert "DFFR_X1: the pin of D takes gate 0 of D from the left, counted from 0, and the cell has 0 gates of D" in done.stderr
    assert {path: path.read_bytes() for path in build.rglob("*") if path.is_file()} == before
