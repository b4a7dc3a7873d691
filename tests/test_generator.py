import klayout.db as db
import pytest

from conftest import guvora
from guvora import Error, cells, template
from guvora.views import lef


def test_committed_record_sizes():
    generator = cells.generator("INV_X1")
    area = generator.size_circuit()
    assert generator.sizing is None
    assert generator.sites == 4
    assert area["mos_um2"] == pytest.approx(0.895 * 0.60 + 2.060 * 0.50)


def test_netlist_takes_its_models_through_the_map(tmp_path):
    generator = cells.generator("INV_X1")
    generator.size_circuit()
    path = tmp_path / "INV_X1.spice"
    generator.generate_netlist(path)
    devices = [line.split()[5:8] for line in path.read_text().splitlines() if line.startswith("XM")]
    assert devices == [["sg13_hv_nmos", "w=0.895u", "l=0.6u"], ["sg13_hv_pmos", "w=2.06u", "l=0.5u"]]


def test_spec_for_another_cell_fails(tmp_path, root):
    path = tmp_path / "spec.yaml"
    path.write_text((root / "specs" / "inv_x1.yaml").read_text().replace("cell: INV_X1", "cell: FILL"))
    with pytest.raises(Error, match="is for 'FILL'"):
        cells.generator("INV_X1", spec=path).size_circuit()


def test_garbled_spec_fails(cases):
    with pytest.raises(Error, match="not valid YAML"):
        cells.generator("INV_X1", spec=cases / "inv_x1_garbled.yaml").size_circuit()


def test_unknown_cell_fails():
    with pytest.raises(Error, match="unknown cell INV_X7"):
        cells.generator("INV_X7")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(Error, match="no kit ihp-sg13g2"):
        cells.generator("INV_X1").size_circuit()


def test_layout_has_the_template_frame(tmp_path):
    generator = cells.generator("INV_X1")
    generator.size_circuit()
    path = tmp_path / "INV_X1.gds"
    generator.generate_layout(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("INV_X1")

    def bbox(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.find_layer(layer, datatype))).bbox()

    t = template.load()
    assert bbox(189, 0) == db.Box(0, 0, 1920, t.height)
    assert bbox(44, 0) == db.Box(-270, -420, 1920 + 270, t.height + 420)
    assert bbox(31, 0) == db.Box(-240, t.well_edge, 1920 + 240, t.height + 390)
    gates = db.Region(top.begin_shapes_rec(layout.find_layer(5, 0))) & db.Region(top.begin_shapes_rec(layout.find_layer(1, 0)))
    assert sorted((box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.merged().each())) == [(500, 2060), (600, 895)]


def test_lef_refuses_a_label_off_metal(tmp_path):
    generator = cells.generator("FILL")
    generator.size_circuit()
    path = tmp_path / "FILL.gds"
    canvas = generator.frame()
    canvas.cell.shapes(canvas.index["Metal1.text"]).insert(db.Text("VDD", db.Trans(240, 2500)))
    canvas.write(path)
    with pytest.raises(Error, match="label VDD .* lies on no Metal1"):
        lef.abstract(path, generator)


def test_unknown_command_gives_one_line():
    done = guvora("place", "INV_X1")
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "invalid choice: 'place'" in done.stderr


def test_cell_without_a_generator_gives_one_line(tmp_path):
    done = guvora("--build", str(tmp_path), "cell", "TFILT_X1")
    assert done.returncode == 2
    assert done.stderr == "guvora: TFILT_X1 has no generator yet\n"
    assert not (tmp_path / "gds").exists()
