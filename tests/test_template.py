import pytest
import yaml

from guvora import Error, template


def write(tmp_path, data):
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.fixture
def data(root):
    return yaml.safe_load((root / "pdk" / "template.yaml").read_text())


def test_committed_template_loads():
    t = template.load()
    assert (t.site_width, t.height) == (480, 5040)
    assert t.nmos_top + t.np_gap == t.pmos_bottom
    assert t.pmos_width == 2180


def test_garbled_file_fails(cases):
    with pytest.raises(Error, match="not valid YAML"):
        template.load(cases / "template_garbled.yaml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(Error, match="cannot read"):
        template.load(tmp_path / "absent.yaml")


def test_missing_key_fails(tmp_path, data):
    del data["rows"]["np_gap"]
    with pytest.raises(Error, match="no rows.np_gap"):
        template.load(write(tmp_path, data))


def test_unknown_key_fails(tmp_path, data):
    data["rail"] = data["rails"]
    with pytest.raises(Error, match="unknown key rail"):
        template.load(write(tmp_path, data))


def test_gap_at_the_rule_loads(tmp_path, data):
    data["rows"]["np_gap"] = 0.80
    template.load(write(tmp_path, data))


@pytest.mark.parametrize(
    "key, name, value, rule",
    [
        ("rows", "np_gap", 0.79, "pSD.j1 plus pSD.i1"),
        ("rows", "nmos_margin", 0.575, "pSD.j1"),
        ("rows", "pmos_margin", 0.575, "pSD.i1"),
        ("oxide", "side", 0.265, "TGO.a"),
        ("oxide", "top", 0.415, "TGO.a"),
        ("nwell", "side", 0.235, "NW.e1"),
        ("nwell", "top", 0.385, "NW.e1"),
        ("ties", "height", 0.25, "Cnt.c"),
        ("rated_length", "nmos", 0.595, "section 2.4"),
        ("rated_length", "pmos", 0.495, "section 2.5"),
    ],
)
def test_value_just_past_a_rule_fails(tmp_path, data, key, name, value, rule):
    data[key][name] = value
    with pytest.raises(Error, match=rule):
        template.load(write(tmp_path, data))


def test_gap_past_the_rule_names_it(tmp_path, data):
    # the gap must also be halved on the grid, so 0.795 um is refused either way; the rule is named first
    data["rows"]["np_gap"] = 0.795
    with pytest.raises(Error, match="np_gap 0.795 um is below 0.800 um"):
        template.load(write(tmp_path, data))


def test_off_grid_fails(tmp_path, data):
    data["rows"]["nmos_width"] = 0.902
    with pytest.raises(Error, match="off the 5 nm grid"):
        template.load(write(tmp_path, data))


def test_text_for_a_length_fails(tmp_path, data):
    data["site"]["height"] = "5.04um"
    with pytest.raises(Error, match="not a length"):
        template.load(write(tmp_path, data))
