"""Fingers: the placer's expansion and split, the cells drawn on them, and signoff's drc, lvs and lef of each case."""

import json
import shutil
import subprocess

import pytest

from conftest import copy_project, guvora
from guvora import Error, Session, cells
from guvora.layout import Canvas
from guvora.placer import Contact, Gate, Rows, fingers, share, split
from guvora.rules import GRID
from guvora.template import load as load_template

SUPPLY, OUTPUT = Contact("VSS", "VDD"), Contact("Y", "Y")


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def slow_session():
    return Session("sg13g2", corner="slow")


# placer
@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_fingers_alternate_source_and_drain(template, count):
    gate = Gate("A", 600, 1400)
    columns = fingers(gate, count, SUPPLY, OUTPUT)
    assert len(columns) == 2 * count + 1
    assert columns[1::2] == [gate] * count
    assert columns[0::2] == [SUPPLY if number % 2 == 0 else OUTPUT for number in range(count + 1)]
    rows = Rows("T", template, columns)
    assert rows.gates() == list(range(1, 2 * count, 2))


def test_fingers_of_none_are_refused():
    with pytest.raises(Error, match="whole number of fingers from 1 up, not 0"):
        fingers(Gate("A", 600, 1400), 0, SUPPLY, OUTPUT)


@pytest.mark.parametrize(
    "n, p, drawn",
    [
        ((900, 2), (2060, 1), (2, 900, 1030)),
        ((645, 3), (1455, 3), (3, 645, 1455)),
        ((675, 2), (2055, 1), (2, 675, 1030)),
        ((880, 3), (2050, 2), (3, 880, 1365)),
    ],
)
def test_share_splits_both_rows_over_the_larger_count(n, p, drawn):
    count, n_width, p_width = share(n, p, least=(300, 300))
    assert (count, n_width, p_width) == drawn
    for (width, number), finger in ((n, n_width), (p, p_width)):
        # the fingers take the group's whole width, within half a grid step each
        assert finger % GRID == 0
        assert abs(count * finger - width * number) <= count * GRID / 2


def test_split_keeps_the_least_width():
    assert split(400, 2) == 200
    assert split(400, 2, least=300) == 300
    assert share((400, 1), (2200, 2), least=(300, 300)) == (2, 300, 2200)


def test_poly_strip_joins_only_gates_of_one_net(template):
    columns = fingers(Gate("A", 600, 1400), 2, SUPPLY, OUTPUT) + [Gate("B", 600, 1400), SUPPLY]
    rows = Rows("T", template, columns)
    canvas = Canvas("T")
    rows.join(canvas, [1, 3], template.nmos_top + 140)
    with pytest.raises(Error, match="not gates of one net"):
        rows.join(canvas, [1, 5], template.nmos_top + 140)
    with pytest.raises(Error, match="not gates of one net"):
        rows.join(canvas, [1, 2], template.nmos_top + 140)
    with pytest.raises(Error, match="nearer than Gat.d or Cnt.e"):
        rows.join(canvas, [1, 3], template.nmos_top + 135)


def test_poly_strip_refuses_to_cross_another_gate(template):
    columns = [SUPPLY, Gate("A", 600, 1400), OUTPUT, Gate("B", 600, 1400), SUPPLY, Gate("A", 600, 1400), OUTPUT]
    rows = Rows("T", template, columns)
    with pytest.raises(Error, match="would cross the gate of column 3"):
        rows.join(Canvas("T"), [1, 5], template.nmos_top + 140)


# cells
def inverter(sizes, session):
    generator = cells.generator("INV_X1", session=session)
    generator.size_circuit(sizes=sizes)
    return generator


def test_one_finger_inverter_stays_four_sites(slow_session):
    generator = inverter({"pull-down": (895, 1), "pull-up": (2055, 1)}, slow_session)
    assert generator.sites == 4
    assert generator.drawn == {"pull-down": (895, 1), "pull-up": (2055, 1)}


@pytest.mark.parametrize("count", [2, 3])
def test_inverter_columns_and_netlist_are_as_drawn(slow_session, tmp_path, count):
    generator = inverter({"pull-down": (900, count), "pull-up": (2100, count - 1)}, slow_session)
    rows = generator.rows
    gates = [rows.columns[index] for index in rows.gates()]
    assert len(gates) == count and {gate.net for gate in gates} == {"A"}
    n_width, fingers_drawn = generator.drawn["pull-down"]
    assert fingers_drawn == count and sum(gate.n_nm for gate in gates) == 900 * count == n_width * count
    p_width = generator.drawn["pull-up"][0]
    assert abs(sum(gate.p_nm for gate in gates) - 2100 * (count - 1)) <= count * GRID / 2
    path = tmp_path / "INV_X1.spice"
    generator.generate_netlist(path)
    devices = [line.split() for line in path.read_text().splitlines() if line.startswith("XM")]
    widths = sorted((device[5], device[6]) for device in devices)
    assert widths == sorted([("sg13_hv_nmos", f"w={n_width / 1000:g}u")] * count + [("sg13_hv_pmos", f"w={p_width / 1000:g}u")] * count)


def test_majority_inverter_of_three_fingers_keeps_the_stage(slow_session):
    generator = cells.generator("MAJ3_X1", session=slow_session)
    generator.size_circuit(sizes={"out pull-down": (700, 3), "out pull-up": (2100, 2), "maj pull-down": (735, 1), "maj pull-up": (1670, 1)})
    assert generator.drawn == {"out pull-down": (700, 3), "out pull-up": (1400, 3), "maj pull-down": (735, 1), "maj pull-up": (1670, 1)}
    nets = [generator.rows.columns[index].net for index in generator.rows.gates()]
    assert nets == ["C", "A", "B", "B", "A", "xn", "xn", "xn"]


# signoff
@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project with every cell drawn, those that take a sizing record from their committed spec."""
    copy = copy_project(tmp_path_factory.mktemp("fingers") / "project")
    for name in cells.built():
        generator = cells.generator(name)
        options = ["--spec", f"specs/{generator.spec_path.name}"] if generator.recorded else []
        done = guvora("cell", name, *options, cwd=copy)
        assert done.returncode == 0, done.stderr
    return copy


@pytest.mark.parametrize(
    "cell, case, count, stage",
    [
        ("INV_X1", "inv_x1_two_fingers.yaml", 2, 0),
        ("INV_X1", "inv_x1_three_fingers.yaml", 3, 0),
        ("MAJ3_X1", "maj3_two_fingers.yaml", 2, 10),
    ],
)
def test_case_passes_drc_lvs_and_lef(project, cell, case, count, stage):
    done = guvora("cell", cell, "--spec", f"tests/cases/{case}", cwd=project)
    assert done.returncode == 0, done.stderr
    devices = [line for line in (project / "build" / "spice" / f"{cell}.spice").read_text().splitlines() if line.startswith("XM")]
    assert len(devices) == stage + 2 * count
    done = guvora("lef", cwd=project)
    assert done.returncode == 0, done.stderr

    command = shutil.which("signoff")
    assert command, "signoff is not on the path"
    run = subprocess.run([command, "run", "signoff/guvora.toml", "--only", "drc,lvs,lef"], cwd=project, capture_output=True, text=True, timeout=900)
    report = project / "build" / "signoff" / "guvora" / "report.json"
    assert report.is_file(), run.stdout + run.stderr
    checks = json.loads(report.read_text()).get("checks", {})
    for check in ("drc", "lvs", "lef"):
        assert check in checks, f"report.json has no {check}\n{run.stdout}"
        items = [item for item in checks[check].get("items", []) if item["name"] == cell or item["name"].startswith(f"{cell}/")]
        assert items, f"{check} has no item for {cell}\n{run.stdout}"
        failed = [item for item in items if item.get("status") != "pass"]
        assert not failed, f"{check}: {failed}"
