import klayout.db as db
import pytest

from conftest import guvora
from guvora import Error, cells, template
from guvora.views import lef


def spec(tmp_path, nmos, pmos, cell="INV_X1"):
    path = tmp_path / "spec.yaml"
    path.write_text(f"cell: {cell}\nwidths_um: {{nmos: {nmos}, pmos: {pmos}}}\n")
    return path


def test_committed_spec_sizes():
    generator = cells.generator("INV_X1")
    area = generator.size_circuit()
    assert generator.sites == 4
    assert area["mos_um2"] == pytest.approx(0.90 * 0.60 + 1.97 * 0.50)


def test_committed_widths_follow_the_square_law():
    # typical targets of the SG13G2 Process Specification, sections 2.4 and 2.5
    vdd = 3.3
    ucox_n = 2 * 560e-6 * 0.45 / (vdd - 0.70) ** 2
    ucox_p = 2 * 240e-6 * 0.40 / (vdd - 0.65) ** 2
    assert ucox_n == pytest.approx(74.6e-6, rel=1e-3) and ucox_p == pytest.approx(27.3e-6, rel=2e-3)
    generator = cells.generator("INV_X1")
    generator.size_circuit()
    wn, wp = generator.nmos_width / 1000, generator.pmos_width / 1000
    current_n = ucox_n / 2 * wn / 0.60 * (vdd - 0.70) ** 2
    current_p = ucox_p / 2 * wp / 0.50 * (vdd - 0.65) ** 2
    assert current_n == pytest.approx(378e-6, rel=2e-3)
    assert current_p == pytest.approx(current_n, abs=ucox_p / 2 * 0.005 / 0.50 * (vdd - 0.65) ** 2)


@pytest.mark.parametrize(
    "nmos, pmos, message",
    [
        (0.902, 2.05, "off the 5 nm grid"),
        (0.90, 2.051, "off the 5 nm grid"),
        (0.295, 2.05, "below the sg13_hv_nmos minimum of 0.3 um"),
        (0.90, 0.295, "below the sg13_hv_pmos minimum of 0.3 um"),
        (0.905, 2.05, "wider than the template's NMOS row"),
        (0.90, 2.185, "wider than the template's PMOS row"),
    ],
)
def test_bad_width_fails(tmp_path, nmos, pmos, message):
    with pytest.raises(Error, match=message):
        cells.generator("INV_X1", spec=spec(tmp_path, nmos, pmos)).size_circuit()


def test_widths_at_the_limits_size(tmp_path):
    generator = cells.generator("INV_X1", spec=spec(tmp_path, 0.30, 2.18))
    generator.size_circuit()
    assert (generator.nmos_width, generator.pmos_width) == (300, 2180)


def test_spec_for_another_cell_fails(tmp_path):
    with pytest.raises(Error, match="is for 'FILL'"):
        cells.generator("INV_X1", spec=spec(tmp_path, 0.9, 2.05, cell="FILL")).size_circuit()


def test_garbled_spec_fails(cases):
    with pytest.raises(Error, match="not valid YAML"):
        cells.generator("INV_X1", spec=cases / "inv_x1_garbled.yaml").size_circuit()


def test_unknown_cell_fails():
    with pytest.raises(Error, match="unknown cell INV_X7"):
        cells.generator("INV_X7")


def test_command_line_gives_one_line_and_keeps_the_old_layout(tmp_path):
    build = tmp_path / "build"
    first = guvora("--build", str(build), "cell", "INV_X1")
    assert first.returncode == 0, first.stderr
    gds = build / "gds" / "INV_X1.gds"
    before = gds.read_bytes()
    second = guvora("--build", str(build), "cell", "INV_X1", "--spec", str(spec(tmp_path, 0.902, 2.05)))
    assert second.returncode == 2
    assert second.stderr.count("\n") == 1 and "off the 5 nm grid" in second.stderr
    assert gds.read_bytes() == before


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
    assert sorted((box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.merged().each())) == [(500, 1970), (600, 900)]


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
    done = guvora("map", "MN33")
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "invalid choice: 'map'" in done.stderr


def test_cell_without_a_generator_gives_one_line(tmp_path):
    done = guvora("--build", str(tmp_path), "cell", "DFFR_X1")
    assert done.returncode == 2
    assert done.stderr == "guvora: DFFR_X1 has no generator yet\n"
    assert not (tmp_path / "gds").exists()
