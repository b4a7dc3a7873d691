"""Split-poly columns: two gate nets in one column, and each spacing that they set held by the kit's DRC at its limit and one grid step under it."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from guvora import Error, placer
from guvora.cells.base import CellGenerator
from guvora.layout import LAYERS, Canvas
from guvora.placer import Break, Contact, Gate, Rows, Shared, Split, spacing
from guvora.rules import GRID, RULES
from guvora.template import load as load_template

WIDTHS = (800, 1000)

# each case: its columns, and the pair of column kinds whose spacing the case holds
CASES = {
    "split_beside_contact": ([Contact("a", "a"), Split("g", "h", *WIDTHS), Contact("b", "b"), Gate("k", *WIDTHS), Contact("c", "c")], (Split, Contact)),
    "split_beside_shared": ([Contact("a", "a"), Split("g", "h", *WIDTHS), Shared(), Split("h", "g", *WIDTHS), Contact("b", "b")], (Split, Shared)),
    "contact_beside_break": ([Contact("a", "a"), Split("g", "h", *WIDTHS), Contact("b", "b"), Break(), Contact("c", "c"), Gate("k", *WIDTHS), Contact("d", "d")], (Contact, Break)),
}

# the rule that a case breaks one grid step under its spacing
BROKEN = {"split_beside_contact": "M1.b", "split_beside_shared": "Gat.b", "contact_beside_break": "Act.b"}


class Case(CellGenerator):
    """A test cell of placed columns: heads and contact columns wired up and down with Metal1 as wide as a Via1 needs."""

    def __init__(self, name, columns):
        super().__init__(name)
        self.rows = Rows(name, self.template, columns)
        self.sites = self.rows.sites

    def draw(self):
        t, r, rows = self.template, RULES, self.rows
        canvas = self.frame()
        metal = rows.draw(canvas)
        half = placer.head_metal()
        gate_bottom = t.well_edge - r["Cnt.a"] // 2
        for index in rows.gates():
            column = rows.columns[index]
            if isinstance(column, Gate):
                rows.gate_contact(canvas, index, gate_bottom)
                canvas.box("Metal1", rows.x[index] - half, gate_bottom - r["M1.c1"], rows.x[index] + half, t.pmos_top)
                continue
            # each head runs over its own row to where a lane would take it
            low = metal[(index, "n_gate")]
            high = metal[(index, "p_gate")]
            canvas.box("Metal1", low[0], t.nmos_bottom, low[2], low[3])
            canvas.box("Metal1", high[0], high[1], high[2], t.pmos_top)
        for index, column in enumerate(rows.columns):
            if isinstance(column, Contact):
                x = rows.x[index]
                canvas.box("Metal1", x - half, metal[(index, "n")][1], x + half, metal[(index, "p")][3])
        return canvas


def nudged(pair):
    """placer.spacing with the spacing of one pair of column kinds, in either order, one grid step short."""

    def short(left, right, length):
        value = spacing(left, right, length)
        return value - GRID if {type(left), type(right)} == set(pair) else value

    return short


def draw_cases(path, monkeypatch):
    """Every case at its spacing and one grid step under it, each its own cell, side by side in one top cell; returns {cell name: (left, right)} in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("SPLIT_CASES")
    places, x = {}, 0
    for name, (columns, pair) in CASES.items():
        for under in (False, True):
            with monkeypatch.context() as patch:
                if under:
                    patch.setattr(placer, "spacing", nudged(pair))
                case = Case(f"{name}_{'under' if under else 'limit'}".upper(), columns)
                canvas = case.draw()
            cell = layout.create_cell(case.name)
            cell.copy_tree(canvas.cell)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
            places[case.name] = (x, x + case.width)
            x += case.width + 4000
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return places


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """The kit's DRC of every case: {case: [rule, ...]} of the markers that the report gives each case's cell."""
    folder = tmp_path_factory.mktemp("split")
    with pytest.MonkeyPatch.context() as monkeypatch:
        places = draw_cases(folder / "cases.gds", monkeypatch)
    script = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    assert script.is_file(), f"the kit's DRC script {script} is missing"
    done = subprocess.run(
        [sys.executable, str(script), f"--path={folder / 'cases.gds'}", f"--run_dir={folder / 'drc'}", "--topcell=SPLIT_CASES", "--no_density", "--mp=1"],
        capture_output=True, text=True, timeout=900,
    )
    reports = sorted((folder / "drc").glob("*.lyrdb"))
    assert reports, f"the kit's DRC wrote no report\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    found = {name: [] for name in places}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        cell = database.cell_by_id(item.cell_id()).name()
        assert cell in found, f"a DRC marker of {rule} lies in {cell}, which is no case"
        found[cell] += [rule for _ in item.each_value()]
    return found


@pytest.mark.parametrize("name", list(CASES))
def test_each_case_at_its_limit_passes_the_kit_drc(checked, name):
    assert checked[f"{name}_LIMIT".upper()] == []


@pytest.mark.parametrize("name", list(CASES))
def test_each_case_one_grid_step_under_breaks_its_rule(checked, name):
    rules = checked[f"{name}_UNDER".upper()]
    assert any(rule.startswith(BROKEN[name]) for rule in rules), rules


def test_a_split_column_draws_two_gate_nets_each_with_its_own_contact(tmp_path):
    case = Case("TWO_NETS", CASES["split_beside_contact"][0])
    canvas = case.draw()
    canvas.write(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "case.gds"))
    top = layout.top_cell()
    region = lambda key: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()
    split = case.rows.x[1]
    poly = [polygon for polygon in region("GatPoly").each() if polygon.bbox().left < split < polygon.bbox().right or abs(polygon.bbox().center().x - split) < 500]
    assert len(poly) == 2
    contacts = region("Cont")
    for polygon in poly:
        inside = contacts & db.Region(polygon)
        assert inside.count() == 1
    heads = sorted(polygon.bbox().center().x for polygon in poly)
    assert heads[0] < split < heads[1]


def test_a_split_column_beside_a_break_is_refused():
    with pytest.raises(Error, match="cannot stand beside"):
        Rows("X", load_template(), [Contact("a", "a"), Split("g", "h", *WIDTHS), Break(), Contact("b", "b")])


def test_a_gap_too_narrow_for_the_heads_is_refused():
    template = load_template()
    object.__setattr__(template, "np_gap", template.np_gap - 200)
    with pytest.raises(Error, match="holds no head of a split column"):
        Rows("X", template, [Contact("a", "a"), Split("g", "h", *WIDTHS), Contact("b", "b")])


@pytest.mark.parametrize("row", ["n", "p"])
@pytest.mark.parametrize("first", [True, False])
def test_unequal_widths_either_side_of_a_shared_column_are_refused(row, first):
    narrow = {"n": (600, 1000), "p": (800, 900)}[row]
    gates = [Gate("g", *WIDTHS), Gate("h", *narrow)]
    if not first:
        gates.reverse()
    with pytest.raises(Error, match=f"the {row}-row gates either side of the shared column 2 are"):
        Rows("X", load_template(), [Contact("a", "a"), gates[0], Shared(), gates[1], Contact("b", "b")])


def test_equal_widths_either_side_of_a_shared_column_pass():
    Rows("X", load_template(), [Contact("a", "a"), Gate("g", *WIDTHS), Shared(), Split("h", "k", *WIDTHS), Contact("b", "b")])


def test_cells_without_split_columns_draw_byte_for_byte_as_before(tmp_path):
    import hashlib

    from guvora import cells

    wanted = {}
    for line in (Path(__file__).parent / "cases" / "drawn_before_split.md5").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            digest, name = line.split()
            wanted[name] = digest
    assert set(wanted) == {"FILL.gds", "INV_X1.gds", "MAJ3_X1.gds"}
    for name in wanted:
        generator = cells.generator(name.removesuffix(".gds"))
        generator.size_circuit()
        generator.generate_layout(tmp_path / name)
        assert hashlib.md5((tmp_path / name).read_bytes()).hexdigest() == wanted[name], name
