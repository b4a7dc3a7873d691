import dataclasses
import shutil
import subprocess

import pytest

from conftest import copy_project, guvora
from guvora import Error, corners
from guvora import pdk as layer


@pytest.fixture(scope="module")
def sg13g2():
    return layer.load("sg13g2")


def one_line(done):
    return done.stderr.count("\n") == 1 and done.stdout == ""


def test_mn33_strict_is_the_thick_oxide_device():
    done = guvora("map", "MN33", "--strategy", "strict")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "MN33: sg13_hv_nmos (exact, strategy strict)"
    assert "  class     3.3 V nominal, 3.3 V maximum" in lines
    assert "  W         0.3 to 10 um" in lines
    assert "  L         0.45 to 10 um, rated at 3.3 V from 0.6 um" in lines


def test_mn18_next_higher_is_promoted_and_says_so():
    done = guvora("map", "MN18", "--strategy", "next-higher")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "MN18: sg13_hv_nmos (promoted through MN33, strategy next-higher)"
    assert "promoted from the 1.8 V class to the 3.3 V class of MN33" in done.stdout


def test_mn18_strict_is_refused():
    done = guvora("map", "MN18", "--strategy", "strict")
    assert done.returncode == 3
    assert one_line(done) and "refused by strategy strict" in done.stderr and "1.8 V" in done.stderr


@pytest.mark.parametrize("strategy", ["strict", "next-higher"])
def test_mn50_is_refused_under_every_strategy(strategy):
    done = guvora("map", "MN50", "--strategy", strategy)
    assert done.returncode == 3
    assert one_line(done) and "no MN device of 5.0 V or more" in done.stderr


@pytest.mark.parametrize(
    "generic, model, outcome",
    [
        ("MN", "sg13_lv_nmos", "exact"),
        ("MP", "sg13_lv_pmos", "exact"),
        ("MN12", "sg13_lv_nmos", "exact"),
        ("MP33", "sg13_hv_pmos", "exact"),
        ("MP25", "sg13_hv_pmos", "promoted"),
        ("NPN", "npn13G2", "exact"),
        ("RS", "rsil", "exact"),
        ("RP", "rppd", "exact"),
        ("RH", "rhigh", "exact"),
    ],
)
def test_map_next_higher(sg13g2, generic, model, outcome):
    found = sg13g2.map(generic, "next-higher")
    assert (found.device.model, found.outcome) == (model, outcome)


def test_facts_of_the_rated_devices(sg13g2):
    nmos, pmos = sg13g2.device("MN33"), sg13g2.device("MP33")
    assert (nmos.w_nm, nmos.l_nm, nmos.rated_l_nm) == ((300, 10000), (450, 10000), 600)
    assert (pmos.w_nm, pmos.l_nm, pmos.rated_l_nm) == ((300, 10000), (400, 10000), 500)
    assert sg13g2.device("MN").max_v < 1.8 < 3.3 == nmos.class_v
    assert sg13g2.device("RH").sheet_ohm == 1360


def test_every_corner_loads_the_rated_devices(sg13g2):
    for corner in corners.load():
        assert ("cornerMOShv.lib", {"typ": "mos_tt", "slow": "mos_ss"}[corner.short]) in sg13g2.libraries(corner)


def test_unknown_strategy_gives_one_line():
    done = guvora("map", "MN33", "--strategy", "nearest")
    assert done.returncode == 2
    assert one_line(done) and "invalid choice: 'nearest'" in done.stderr


def test_unknown_strategy_in_python(sg13g2):
    with pytest.raises(Error, match="unknown strategy nearest"):
        sg13g2.map("MN33", "nearest")


def test_made_up_kit_gives_one_line():
    done = guvora("map", "MN33", "--pdk", "nokit")
    assert done.returncode == 2
    assert one_line(done) and "no PDK nokit" in done.stderr


@pytest.mark.parametrize("generic, message", [("XN33", "unknown generic name"), ("RS33", "has no voltage class"), ("MN3", "unknown generic name")])
def test_unknown_name_gives_one_line(generic, message):
    done = guvora("map", generic)
    assert done.returncode == 2
    assert one_line(done) and message in done.stderr


@pytest.mark.parametrize(
    "case, message",
    [
        ("pdk_garbled.yaml", "is not valid YAML"),
        ("pdk_missing_device.yaml", "MN33 names sg13_hv_nmos, which is not in the devices table"),
        ("pdk_wrong_limit.yaml", "w_um gives 0.15 um where the kit's nmosHV_minW is 0.30u"),
        ("pdk_no_slow_section.yaml", "has no model section for slow"),
    ],
)
def test_bad_pdk_file_gives_one_line(tmp_path, cases, case, message):
    copy = copy_project(tmp_path / "copy")
    shutil.copy(cases / case, copy / "pdk" / "broken.yaml")
    done = guvora("map", "MN33", "--pdk", "broken", cwd=copy)
    assert done.returncode == 2
    assert one_line(done) and message in done.stderr


def test_thin_oxide_fault_is_refused_with_its_rating(tmp_path, root):
    copy = copy_project(tmp_path / "copy")
    patch = root / "tests" / "faults" / "mn33_thin_oxide.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    assert guvora("map", "MP33", cwd=copy).returncode == 2
    done = guvora("map", "MN33", "--strategy", "strict", cwd=copy)
    assert done.returncode == 2
    assert one_line(done)
    assert "MN33 names sg13_lv_nmos, which is rated to 1.65 V, below the 3.3 V class of MN33" in done.stderr


@pytest.mark.parametrize("order", [("MN25", "MN33"), ("MN33", "MN25")])
def test_next_higher_takes_the_lowest_higher_class(sg13g2, order):
    # two higher classes, listed in both orders; 2.5 V stands for a device the kit does not have
    hv = sg13g2.device("MN33")
    devices = {"middle": dataclasses.replace(hv, model="middle", class_v=2.5, max_v=2.75), "sg13_hv_nmos": hv}
    models = {"MN25": "middle", "MN33": "sg13_hv_nmos"}
    pdk = layer.Pdk("test", sg13g2.path, devices, {name: models[name] for name in order})
    found = pdk.map("MN18", "next-higher")
    assert (found.generic, found.device.model, found.outcome) == ("MN25", "middle", "promoted")
