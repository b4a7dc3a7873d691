import hashlib
import os
import shutil
from pathlib import Path

import pytest

import libertyfile
from conftest import guvora, writable_copy
from guvora import Error, cells, corners, loop, sizing
from guvora.benches import grid as grids
from test_characterisation import default_arc, interpolate

TARGETS = {"rise_delay_ps": 243.0, "fall_delay_ps": 243.0, "energy_fj": 60.0, "area_um2": 9.7}


def digest(project):
    """sha256 of every file under build/ and of the records, to show that nothing was replaced."""
    found = {}
    for folder in (project / "build", project / "cells"):
        for path in sorted(folder.rglob("*")):
            if path.is_file():
                found[str(path.relative_to(project))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def last_line(done):
    lines = (done.stdout + done.stderr).strip().splitlines()
    return lines[-1] if lines else ""


@pytest.fixture
def project(built, tmp_path):
    return writable_copy(built, tmp_path / "project")


# where the loop ends
def test_committed_record_meets_the_spec_at_the_first_iteration(project):
    done = guvora("loop", "INV_X1", "specs/inv_x1.yaml", cwd=project)
    assert done.returncode == 0, done.stdout + done.stderr
    assert last_line(done) == "INV_X1: met at iteration 1"
    iterations = [line for line in done.stdout.splitlines() if " iteration " in line and "missed" in line]
    assert len(iterations) == 1 and "0 missed" in iterations[0]


def test_too_small_a_start_is_resized_until_met(project, cases):
    shutil.copy(cases / "inv_x1_small.sizes.yaml", project / "cells" / "INV_X1.sizes.yaml")
    done = guvora("loop", "INV_X1", "specs/inv_x1.yaml", cwd=project)
    assert done.returncode == 0, done.stdout + done.stderr
    assert last_line(done).startswith("INV_X1: met at iteration ")
    assert int(last_line(done).split()[-1]) > 1
    record = sizing.read_record(project / "cells" / "INV_X1.sizes.yaml", "INV_X1", ["pull-down", "pull-up"])
    assert record["pull-down"][0] > 500 and record["pull-up"][0] > 1200


def test_a_spec_that_no_size_meets_ends_on_no_progress(project, cases):
    done = guvora("loop", "INV_X1", str(cases / "inv_x1_unreachable.yaml"), cwd=project)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "no progress at iteration 2" in last_line(done)
    assert "miss: INV_X1 area_um2 9.68 um2 against 1" in done.stdout


def test_the_counter_ends_the_loop_and_the_best_iteration_is_written(project, cases):
    shutil.copy(cases / "inv_x1_small.sizes.yaml", project / "cells" / "INV_X1.sizes.yaml")
    done = guvora("loop", "INV_X1", "specs/inv_x1.yaml", "--max-iter", "2", cwd=project)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "counter reached at iteration 2 of 2; iteration 2 is written" in last_line(done)
    assert [line for line in done.stdout.splitlines() if line.startswith("miss: INV_X1 ")]
    assert "counter reached" in (project / "cells" / "INV_X1.sizes.yaml").read_text()


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["INV_X1", "tests/cases/inv_x1_garbled.yaml"], "not valid YAML"),
        (["INV_X1", "specs/inv_x1.yaml", "--max-iter", "0"], "--max-iter must be at least 1"),
        (["DFFR_X1", "specs/dffr_x1.yaml"], "arcs of a combinational cell"),
        (["INV_X7", "specs/inv_x1.yaml"], "unknown cell INV_X7"),
    ],
)
def test_bad_input_exits_2_and_replaces_nothing(project, arguments, message):
    before = digest(project)
    done = guvora("loop", *arguments, cwd=project)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and message in done.stderr, done.stderr
    assert digest(project) == before


def test_a_missing_record_exits_2(project):
    (project / "cells" / "INV_X1.sizes.yaml").unlink()
    before = digest(project)
    done = guvora("loop", "INV_X1", "specs/inv_x1.yaml", cwd=project)
    assert done.returncode == 2 and "no sizing record" in done.stderr
    assert digest(project) == before


def failing(tmp_path, tool, message):
    """An environment whose tool prints message and exits with status 1."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / tool
    fake.write_text(f"#!/bin/sh\necho '{message}' >&2\nexit 1\n")
    fake.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize(
    "tool, message, expected",
    [
        ("signoff", "extract: the layout of INV_X1 cannot be read", "signoff extract failed: extract: the layout of INV_X1 cannot be read"),
        ("ngspice", "no simulation", "ngspice stopped with status 1"),
    ],
)
def test_a_failed_extraction_or_simulation_exits_2_and_replaces_nothing(project, tmp_path, tool, message, expected):
    before = digest(project)
    done = guvora("loop", "INV_X1", "specs/inv_x1.yaml", cwd=project, environment=failing(tmp_path, tool, message))
    assert done.returncode == 2
    assert expected in done.stderr and done.stderr.count("\n") == 1, done.stderr
    assert digest(project) == before


# the resize
class Stub:
    def __init__(self):
        self.session = cells.generator("INV_X1").session

    def groups(self):
        return cells.generator("INV_X1").groups()


@pytest.mark.parametrize("rise, fall", [(300.0, 200.0), (200.0, 300.0)])
def test_resize_widens_the_slow_edge_and_narrows_the_fast_one(rise, fall):
    sizes = {"pull-down": (600, 1), "pull-up": (1500, 1)}
    figures = {"rise_delay_ps": rise, "fall_delay_ps": fall}
    goal = {"rise_delay_ps": 250.0, "fall_delay_ps": 250.0}
    resized = loop.resize(Stub(), sizes, figures, goal)
    assert resized["pull-up"][0] == pytest.approx(1500 * rise / 250, abs=5)
    assert resized["pull-down"][0] == pytest.approx(600 * fall / 250, abs=5)
    assert (resized["pull-up"][0] > 1500) == (rise > 250)
    assert (resized["pull-down"][0] > 600) == (fall > 250)


def test_resize_past_the_row_adds_a_finger():
    resized = loop.resize(Stub(), {"pull-down": (800, 1), "pull-up": (1500, 1)}, {"rise_delay_ps": 250.0, "fall_delay_ps": 500.0}, {"rise_delay_ps": 250.0, "fall_delay_ps": 250.0})
    assert resized["pull-down"] == (800, 2)


# picks
@pytest.mark.parametrize("pairs", [[(2e-10, "A_X_B1_C0"), (3e-10, "B_X_A1_C0")], [(3e-10, "B_X_A1_C0"), (2e-10, "A_X_B1_C0")]])
def test_worst_arc_is_the_slowest_in_either_order(pairs):
    assert loop.worst(pairs) == (3e-10, "B_X_A1_C0")


def test_worst_of_no_arc_fails():
    with pytest.raises(Error, match="no arc"):
        loop.worst([])


def iteration(number, missed, rise, fall):
    figures = {"rise_delay_ps": rise, "fall_delay_ps": fall, "energy_fj": 10.0, "area_um2": 9.0}
    return loop.Iteration(number, {}, figures, {}, ["area_um2"] * missed, {})


@pytest.mark.parametrize("order", [1, -1])
def test_best_iteration_has_fewest_misses_then_least_worst_delay(order):
    fewer = iteration(1, 1, 400.0, 300.0)
    more = iteration(2, 2, 200.0, 200.0)
    assert loop.best([fewer, more][::order]) is fewer
    slow = iteration(3, 1, 300.0, 410.0)
    assert loop.best([fewer, slow][::order]) is fewer


def test_best_of_equal_iterations_is_the_earlier():
    first, second = iteration(1, 1, 300.0, 300.0), iteration(2, 1, 300.0, 300.0)
    assert loop.best([first, second]) is first


# the limit of each figure
@pytest.mark.parametrize("name", list(loop.FIGURES))
def test_a_figure_at_its_target_is_met_and_just_past_it_missed(name):
    figures = dict(TARGETS)
    assert loop.misses(figures, TARGETS) == []
    figures[name] = TARGETS[name] * (1 + 1e-6)
    assert loop.misses(figures, TARGETS) == [name]


def test_wanted_splits_the_delay_by_the_balance(cases):
    targets = sizing.read_targets(cases / "inv_x1_balance.yaml", "INV_X1")
    goal = loop.wanted(targets)
    assert goal["rise_delay_ps"] == pytest.approx(300.0)
    assert goal["fall_delay_ps"] == pytest.approx(200.0)


# the loop rows of the pending list
def test_rows_are_judged_against_the_figures():
    figures = dict(TARGETS, rise_delay_ps=250.04, energy_fj=30.0)
    rows = {("INV_X1", "rise_delay_ps"): "measured 250.0 ps against 243 ps", ("INV_X1", "energy_fj"): "measured 30.0 fJ"}
    problems = loop.judge({"INV_X1": (figures, TARGETS)}, [], rows)
    assert problems == ["loop:INV_X1:energy_fj is listed but met, 30.0 fJ against 60"]


def test_a_miss_without_its_row_or_value_fails():
    figures = dict(TARGETS, fall_delay_ps=260.0, area_um2=10.0)
    rows = {("INV_X1", "area_um2"): "measured 9.98 um2"}
    problems = loop.judge({"INV_X1": (figures, TARGETS)}, [], rows)
    assert problems == [
        "loop:INV_X1:fall_delay_ps misses, 260.0 ps against 243, and is not listed",
        "loop:INV_X1:area_um2 is listed without its measured value, 10.00 um2",
    ]


def test_record_rows():
    rows = {("INV_X1", "record"): "none", ("DFFR_X1", "energy_fj"): "measured 1.0 fJ"}
    problems = loop.judge({"INV_X1": (dict(TARGETS), TARGETS)}, ["DFFR_X1"], rows)
    assert problems == [
        "loop:INV_X1:record is listed, but INV_X1 is built from its record",
        "DFFR_X1 keeps no record, and loop:DFFR_X1:record is not listed",
        "loop:DFFR_X1:energy_fj is listed, but DFFR_X1 keeps no record",
    ]


@pytest.mark.parametrize("row", ["loop:INV_X1:delay_ps  measured 1 ps", "loop:INV_X1:area_um2", "loop:INV_X1  measured"])
def test_a_garbled_row_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(f"# open items\n{row}\n")
    with pytest.raises(Error, match="pending line 2"):
        loop.listed(path)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(Error, match="cannot read the pending list"):
        loop.listed(tmp_path / "pending")


# make lib from the records
def test_build_from_the_record_needs_a_row_for_each_miss(built, tmp_path):
    project = writable_copy(built, tmp_path / "project")
    spec = project / "specs" / "inv_x1.yaml"
    spec.write_text(spec.read_text().replace("delay_ps: 243", "delay_ps: 200"))
    pending = project / "signoff" / "pending"
    pending.write_text(pending.read_text() + "loop:INV_X1:energy_fj  measured 35.1 fJ against 60 fJ\n")
    done = guvora("cell", "INV_X1", cwd=project)
    assert done.returncode == 0, done.stderr
    done = guvora("lib", "--cell", "INV_X1", "--pending", "signoff/pending", cwd=project)
    assert done.returncode == 1, done.stdout + done.stderr
    problems = done.stderr.strip().splitlines()
    assert [problem.split(",")[0] for problem in problems] == [
        "guvora: loop:INV_X1:rise_delay_ps misses",
        "guvora: loop:INV_X1:fall_delay_ps misses",
        "guvora: loop:INV_X1:energy_fj is listed but met",
    ]

    # the same INV_X1 views as the build of the committed spec
    for corner in corners.select(None):
        name = f"guvora_{corner.name}.lib"
        ours = libertyfile.parse((project / "build" / "views" / name).read_text()).one("cell", "INV_X1")
        theirs = libertyfile.parse((built / "build" / "views" / name).read_text()).one("cell", "INV_X1")
        assert repr_group(ours) == repr_group(theirs)
    assert macro(project / "build" / "views" / "guvora.lef", "INV_X1") == macro(built / "build" / "views" / "guvora.lef", "INV_X1")
    for folder in ("spice", "extracted"):
        assert (project / "build" / folder / "INV_X1.spice").read_text() == (built / "build" / folder / "INV_X1.spice").read_text(), folder


def repr_group(group):
    return (group.kind, group.args, group.attributes, group.complex, [repr_group(inner) for inner in group.groups])


def macro(path, cell):
    text = Path(path).read_text()
    start = text.index(f"MACRO {cell}\n")
    return text[start : text.index(f"END {cell}\n", start)]


# second simulation
def test_worst_delay_of_maj3_agrees_with_the_liberty_table(built, tmp_path):
    generator = cells.generator("MAJ3_X1")
    generator.size_circuit()
    targets = sizing.read_targets(generator.spec_path, "MAJ3_X1")
    point = loop.Point(generator, built / "build" / "extracted" / "MAJ3_X1.spice", targets, tmp_path / "point")
    from guvora import tools

    tools.pool(point.runs())
    figures, arcs = point.read()
    corner = corners.select(["slow"])[0]
    library = libertyfile.parse((built / "build" / "views" / f"guvora_{corner.name}.lib").read_text())
    template = library.one("lu_table_template", "delay_template").complex
    slews = [float(value) for value in template["index_1"][0].split(",")]
    loads = [float(value) for value in template["index_2"][0].split(",")]
    grid = grids.load()
    for name, table in (("rise_delay_ps", "cell_rise"), ("fall_delay_ps", "cell_fall")):
        pin = arcs[name].split("_")[0]
        timing = default_arc(library.one("cell", "MAJ3_X1").one("pin", "X"), pin)
        expected = interpolate(timing.one(table).table(), slews, loads, min(grid.slews), targets.load_f * 1e12)
        assert figures[name] / 1e3 == pytest.approx(expected, rel=0.02), name


@pytest.mark.parametrize("bound, expected", [(9.7, (900, 1)), (20.0, (550, 2))])
def test_a_finger_past_the_area_bound_is_not_added(bound, expected):
    generator = cells.generator("INV_X1")
    sizes = {"pull-down": (895, 1), "pull-up": (2060, 1)}
    figures = {"rise_delay_ps": 243.0, "fall_delay_ps": 300.0}
    goal = {"rise_delay_ps": 243.0, "fall_delay_ps": 243.0, "area_um2": bound}
    resized = loop.resize(generator, sizes, figures, goal)
    assert resized["pull-down"] == expected
    assert resized["pull-up"] == (2060, 1)


# the record
GROUPS = ["pull-down", "pull-up"]


@pytest.mark.parametrize(
    "text, message",
    [
        ("cell: INV_X1\ngroups:\n  pull-down: {width_um: 0.895, fingers: 1}\n", "groups \\['pull-down'\\] are not the generator's"),
        ("cell: INV_X1\ngroups:\n  pull-down: {width_um: 0.897, fingers: 1}\n  pull-up: {width_um: 2.06, fingers: 1}\n", "off the 5 nm grid"),
        ("cell: INV_X1\ngroups:\n  pull-down: {width_um: 0.895, fingers: 1.5}\n  pull-up: {width_um: 2.06, fingers: 1}\n", "not a whole number"),
        ("cell: INV_X1\ngroups:\n  pull-down: {width_um: 0.895}\n  pull-up: {width_um: 2.06, fingers: 1}\n", "holds width_um and fingers"),
        ("cell: MAJ3_X1\ngroups: {}\n", "is for 'MAJ3_X1'"),
        ("cell: INV_X1\nwidths: {}\n", "unknown key widths"),
        ("cell: INV_X1\ngroups: [\n", "not valid YAML"),
    ],
)
def test_a_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "INV_X1.sizes.yaml"
    path.write_text(text)
    with pytest.raises(Error, match=message):
        sizing.read_record(path, "INV_X1", GROUPS)


def test_a_written_record_reads_back(tmp_path):
    path = tmp_path / "INV_X1.sizes.yaml"
    sizes = {"pull-down": (895, 1), "pull-up": (1030, 2)}
    sizing.write_record(path, "INV_X1", "specs/inv_x1.yaml", "met at iteration 2", sizes, {"area_um2": (9.68, 9.7)}, "guvora loop INV_X1 specs/inv_x1.yaml")
    assert sizing.read_record(path, "INV_X1", GROUPS) == sizes
    assert path.read_text().startswith("# Generated by guvora loop INV_X1 specs/inv_x1.yaml.")
