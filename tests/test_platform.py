import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import copy_project, guvora
from guvora import Error
from guvora import platform as flow_platform
from guvora import template

KIT_LEF = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"


@pytest.fixture(scope="module")
def kit_cells():
    assert KIT_LEF.is_file(), f"no {KIT_LEF}"
    names = re.findall(r"^MACRO (\S+)", KIT_LEF.read_text(), flags=re.M)
    assert len(names) > 50
    return names


def with_views(built, destination):
    """A copy of the project holding the views and layouts of the built copy."""
    copy = copy_project(destination)
    for folder in ("views", "gds"):
        shutil.copytree(built / "build" / folder, copy / "build" / folder)
    return copy


def written(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def kit_names_in(folder, names):
    """Every kit cell name found in a text file of the platform."""
    found = []
    pattern = re.compile(r"\b(" + "|".join(re.escape(name) for name in names) + r")\b")
    for path in folder.rglob("*"):
        if path.is_file() and path.suffix != ".gds":
            found += [f"{path.name}: {hit}" for hit in pattern.findall(path.read_text(errors="replace"))]
    return found


@pytest.fixture(scope="module")
def platform_copy(built, tmp_path_factory):
    copy = with_views(built, tmp_path_factory.mktemp("platform") / "project")
    done = guvora("platform", cwd=copy)
    assert done.returncode == 0, done.stderr
    return copy


def test_platform_names_no_kit_cell(platform_copy, kit_cells):
    folder = platform_copy / "build" / "platform"
    assert kit_names_in(folder, kit_cells) == []
    config = (folder / "config.mk").read_text()
    assert "export FILL_CELLS = FILL\n" in config
    assert "export PLACE_SITE = guvora_site\n" in config


def test_kit_cell_name_is_found(platform_copy, kit_cells, tmp_path):
    folder = tmp_path / "platform"
    shutil.copytree(platform_copy / "build" / "platform", folder)
    config = folder / "config.mk"
    config.write_text(config.read_text() + "export MIN_BUF_CELL_AND_PORTS = sg13g2_buf_1 A X\n")
    assert kit_names_in(folder, kit_cells) == ["config.mk: sg13g2_buf_1"]


def test_template_numbers_reach_the_scripts(platform_copy):
    folder = platform_copy / "build" / "platform"
    pdn = (folder / "pdn.tcl").read_text()
    assert "-layer {Metal1} -width {0.44} -pitch {10.08} -offset {0} -followpins" in pdn
    tracks = (folder / "make_tracks.tcl").read_text()
    assert "make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n" in tracks
    assert "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n" in tracks
    lyt = (folder / "sg13g2.lyt").read_text()
    assert re.search(r"<map-file>/\S+/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map</map-file>", lyt)


def test_rail_width_of_the_template_reaches_the_pdn(built, tmp_path):
    copy = with_views(built, tmp_path / "project")
    path = copy / "pdk" / "template.yaml"
    text = path.read_text()
    assert "  width: 0.44\n" in text
    path.write_text(text.replace("  width: 0.44\n", "  width: 0.50\n"))
    done = guvora("platform", cwd=copy)
    assert done.returncode == 0, done.stderr
    pdn = (copy / "build" / "platform" / "pdn.tcl").read_text()
    assert "-layer {Metal1} -width {0.5} -pitch {10.08} -offset {0} -followpins" in pdn
    assert "{0.44}" not in pdn


@pytest.mark.parametrize("case", ["garbled_template", "no_flow_home", "no_kit_platform", "no_views"])
def test_refusal_leaves_the_platform(platform_copy, tmp_path, case):
    copy = tmp_path / "project"
    shutil.copytree(platform_copy, copy, symlinks=True)
    before = written(copy / "build" / "platform")
    environment = dict(os.environ)
    if case == "garbled_template":
        path = copy / "pdk" / "template.yaml"
        path.write_text(path.read_text().replace("  width: 0.44\n", "  width: wide\n"))
        message = "rails.width is 'wide', not a length"
    elif case == "no_flow_home":
        environment.pop("FLOW_HOME", None)
        message = "FLOW_HOME is not set"
    elif case == "no_kit_platform":
        environment["FLOW_HOME"] = str(tmp_path / "nokit")
        message = "no ORFS platform ihp-sg13g2"
    else:
        (copy / "build" / "views" / "guvora.lef").unlink()
        message = "guvora.lef; run make lib first"
    done = guvora("platform", cwd=copy, environment=environment)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and message in done.stderr, done.stderr
    assert written(copy / "build" / "platform") == before


def test_site_must_match_the_template():
    layout_template = template.load()
    good = "SITE guvora_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.04 ;\nEND guvora_site\n"
    flow_platform.site_of(good, layout_template)
    with pytest.raises(Error, match="is not 0.48 by 5.04 um"):
        flow_platform.site_of(good.replace("5.04", "5.46", 1), layout_template)
    with pytest.raises(Error, match="has no SITE guvora_site"):
        flow_platform.site_of(good.replace("guvora_site", "CoreSite"), layout_template)


def test_kit_script_must_hold_one_line_to_replace():
    line = "add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \\\n  -extend_to_core_ring\n"
    layout_template = template.load()
    assert "-pitch {10.08}" in flow_platform.pdn(line, layout_template)
    with pytest.raises(Error, match="has 0 lines"):
        flow_platform.pdn("pdngen\n", layout_template)
    with pytest.raises(Error, match="has 2 lines"):
        flow_platform.pdn(line + line, layout_template)


def test_input_capacitance_is_read_or_refused():
    lib = "  cell (INV_X1) {\n    pin (A) {\n      direction : input;\n      capacitance : 0.0065;\n    }\n  }\n"
    assert flow_platform.input_capacitance(lib, "INV_X1", "A") == pytest.approx(0.0065)
    with pytest.raises(Error, match="no capacitance of INV_X1 A"):
        flow_platform.input_capacitance(lib.replace("capacitance", "cap"), "INV_X1", "A")
