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


def test_values_at_the_rules_load(tmp_path, data):
    data["rows"].update(nmos_margin=0.58, pmos_margin=0.58, np_gap=0.80)
    data["oxide"].update(side=0.27, top=0.42, bottom=0.42)
    data["digital_marker"].update(side=0.27, top=0.42, bottom=0.42)
    data["nwell"].update(side=0.24, top=0.39)
    data["tracks"]["metal2"]["offset"] = 0.235
    template.load(write(tmp_path, data))
    data["tracks"]["metal2"]["offset"] = 0.245
    template.load(write(tmp_path, data))


@pytest.mark.parametrize(
    "key, name, value, rule",
    [
        ("rails", "width", 0.155, "rails.width 0.155 um is below 0.160"),
        ("ties", "height", 0.295, "ties.height 0.295 um is below 0.300"),
        ("ties", "contact_pitch", 0.335, "Cnt.a plus Cnt.b"),
        ("ties", "contact_offset", 0.165, "Cnt.b to the contact"),
        ("rated_length", "nmos", 0.595, "section 2.4"),
        ("rated_length", "pmos", 0.495, "section 2.5"),
        ("rows", "nmos_margin", 0.575, "pSD.j1"),
        ("rows", "pmos_margin", 0.575, "pSD.i1"),
        ("rows", "np_gap", 0.79, "np_gap 0.790 um is below 0.800 um"),
        ("rows", "nmos_width", 0.145, "rows.nmos_width 0.145"),
        ("rows", "nmos_width", 3.0, "PMOS row width 0.080"),
        ("nwell", "top", 0.385, "NW.e1"),
        ("nwell", "side", 0.235, "NW.e1"),
        ("psd", "side", -0.005, "pSD must reach"),
        ("oxide", "side", 0.265, "oxide.side 0.265 um is below 0.270 um .TGO.a"),
        ("oxide", "top", 0.415, "oxide.top"),
        ("oxide", "bottom", 0.415, "oxide.bottom"),
        ("digital_marker", "side", 0.265, "digital_marker.side"),
        ("digital_marker", "top", 0.415, "digital_marker.top"),
        ("digital_marker", "bottom", 0.415, "digital_marker.bottom"),
        ("pins", "metal2_tracks", 1, "two Metal2 tracks"),
        ("site", "width", 0.475, "not the Metal2 pitch"),
        ("site", "width", 0.485, "not the Metal2 pitch"),
        ("site", "height", 5.035, "not 12 Metal1 tracks"),
        ("site", "height", 5.045, "not 12 Metal1 tracks"),
        ("rows", "np_gap", 0.795, "np_gap 0.795 um is below 0.800 um"),
        ("rated_length", "nmos", 0.605, "rated_length.nmos 0.605 um cannot be halved"),
        ("rows", "nmos_width", 0.902, "off the 5 nm grid"),
        ("site", "height", "5.04um", "not a length"),
    ],
)
def test_value_just_past_a_rule_fails(tmp_path, data, key, name, value, rule):
    data[key][name] = value
    with pytest.raises(Error, match=rule):
        template.load(write(tmp_path, data))


@pytest.mark.parametrize("offset", [0.23, 0.25])
def test_metal2_track_too_near_either_edge_fails(tmp_path, data, offset):
    data["tracks"]["metal2"]["offset"] = offset
    with pytest.raises(Error, match="Metal2 track to the nearer cell edge 0.230 um is below 0.235 um"):
        template.load(write(tmp_path, data))


def test_track_offset_at_the_pitch_fails(tmp_path, data):
    data["tracks"]["metal1"]["offset"] = 0.42
    with pytest.raises(Error, match="tracks.metal1.offset"):
        template.load(write(tmp_path, data))


def test_gap_that_cannot_be_halved_fails(tmp_path, data):
    data["rows"]["np_gap"] = 0.805
    data["rows"]["nmos_width"] = 0.895
    with pytest.raises(Error, match="cannot be halved"):
        template.load(write(tmp_path, data))


def test_every_fault_is_named_on_one_line(tmp_path, data):
    data["oxide"]["side"] = 0.24
    data["rows"]["np_gap"] = 0.79
    with pytest.raises(Error) as caught:
        template.load(write(tmp_path, data))
    message = str(caught.value)
    assert "oxide.side" in message and "np_gap" in message and "\n" not in message


def test_wrong_track_direction_fails(tmp_path, data):
    data["tracks"]["metal1"]["direction"] = "vertical"
    with pytest.raises(Error, match="horizontal metal1 tracks"):
        template.load(write(tmp_path, data))
