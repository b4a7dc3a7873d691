import dataclasses
import math

import numpy as np
import pytest

from conftest import guvora
from guvora import Error, Session, corners, lut, tools
from guvora import pdk as layer

WIDTHS = np.array(lut.axis(300, 10000, 8)) / 1000
LENGTHS = np.array(lut.axis(450, 10000, 6)) / 1000


def table(vth=None):
    vth = np.full((8, 6), 0.7) if vth is None else vth
    return lut.Table(WIDTHS, LENGTHS, {"vth": vth, "ucox": np.full((8, 6), 7e-5)}, {"generic": "MN33"})


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    # make lib builds only the slow tables, and a test must not add the typical ones to build/
    return Session("sg13g2", corner="typ", build=tmp_path_factory.mktemp("typical"))


def test_grid_of_the_architecture():
    assert list(WIDTHS) == [0.3, 0.495, 0.815, 1.35, 2.225, 3.67, 6.06, 10.0]
    assert list(LENGTHS) == [0.45, 0.835, 1.555, 2.895, 5.38, 10.0]


@pytest.mark.parametrize("w, l", [(0.3e-6, 0.45e-6), (10e-6, 0.45e-6), (0.3e-6, 10e-6), (10e-6, 10e-6)])
def test_size_at_each_edge_is_found(w, l):
    assert table().lookup("vth", w, l) == pytest.approx(0.7)


@pytest.mark.parametrize("w, l, label", [(0.295e-6, 1e-6, "W = 0.295 um"), (10.005e-6, 1e-6, "W = 10.005 um"), (1e-6, 0.445e-6, "L = 0.445 um"), (1e-6, 10.005e-6, "L = 10.005 um")])
def test_size_one_step_outside_fails(w, l, label):
    with pytest.raises(Error, match=f"{label} is outside the MN33 table"):
        table().lookup("vth", w, l)


@pytest.mark.parametrize("low, high", [(0.61, 0.83), (0.83, 0.61)])
def test_interpolation_takes_the_neighbours(low, high):
    # every other cell holds 5 V, so a wrong neighbour shows at once
    vth = np.full((8, 6), 5.0)
    vth[2, 1], vth[3, 1], vth[2, 2], vth[3, 2] = low, high, low, high
    w = math.exp(0.75 * math.log(WIDTHS[2]) + 0.25 * math.log(WIDTHS[3])) * 1e-6
    l = math.exp(0.5 * math.log(LENGTHS[1]) + 0.5 * math.log(LENGTHS[2])) * 1e-6
    assert table(vth).lookup("vth", w, l) == pytest.approx(0.75 * low + 0.25 * high, abs=2e-3)


def test_interpolation_in_length_takes_its_neighbours():
    vth = np.full((8, 6), 5.0)
    vth[4, 3], vth[4, 4] = 0.9, 0.6
    assert table(vth).lookup("vth", WIDTHS[4] * 1e-6, LENGTHS[3] * 1e-6) == pytest.approx(0.9)
    assert table(vth).lookup("vth", WIDTHS[4] * 1e-6, LENGTHS[4] * 1e-6) == pytest.approx(0.6)


def test_unknown_parameter_fails():
    with pytest.raises(Error, match="unknown parameter 'gm'"):
        table().lookup("gm", 1e-6, 1e-6)


def test_threshold_of_a_known_curve():
    # Id = A (1 + erf((V - p) / s)) / 2 is steepest at p, where the tangent meets zero at p - s sqrt(pi) / 2
    vgs = np.arange(0, 3.3001, lut.STEP_V)
    peak, spread = 1.0, 0.2
    ids = 1e-4 * (1 + np.vectorize(math.erf)((vgs - peak) / spread)) / 2
    expected = peak - spread * math.sqrt(math.pi) / 2 - lut.VDS_LINEAR / 2
    assert lut.threshold(vgs, ids) == pytest.approx(expected, abs=1e-3)


def test_threshold_at_the_end_of_the_sweep_fails():
    vgs = np.arange(0, 1.0001, lut.STEP_V)
    with pytest.raises(Error, match="end of the sweep"):
        lut.threshold(vgs, vgs**3)


def test_ucox_of_a_hand_case():
    # 550 uA through 10 um at L 0.45 um with 2.6 V of drive
    assert lut.ucox(550e-6, 10000, 450, 0.7, 3.3) == pytest.approx(2 * 550e-6 * 0.45 / (10 * 2.6**2))
    with pytest.raises(Error, match="outside 0 to 3.3 V"):
        lut.ucox(550e-6, 10000, 450, 3.4, 3.3)


def test_data_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "linear.data"
    path.write_text(" v-sweep i(vm0_0)\n 0.0 1e-12\n 0.005 2e-12\n")
    assert lut.read(path, ["i(vm0_0)"], 2).shape == (2, 2)
    with pytest.raises(Error, match="does not hold the columns"):
        lut.read(path, ["i(vm0_0)", "i(vm0_1)"], 2)
    with pytest.raises(Error, match="1 complete rows, not 2"):
        path.write_text(" v-sweep i(vm0_0)\n 0.0 1e-12\n")
        lut.read(path, ["i(vm0_0)"], 2)
    with pytest.raises(Error, match="not numbers"):
        path.write_text(" v-sweep i(vm0_0)\n 0.0 nan?\n")
        lut.read(path, ["i(vm0_0)"], 1)


def test_failed_run_writes_no_table(tmp_path):
    pdk = layer.load()
    corner = corners.select(["typ"])[0]
    device = pdk.devices["sg13_hv_nmos"]
    pdk.devices["sg13_hv_nmos"] = dataclasses.replace(device, sections={"typ": "mos_nokit", "slow": "mos_ss"})
    kept = tmp_path / lut.file_name("sg13g2", "MN33", corner)
    kept.write_bytes(b"an earlier table")
    with pytest.raises(Error, match="ngspice"):
        lut.build(pdk, "MN33", corner, tmp_path)
    assert kept.read_bytes() == b"an earlier table"


@pytest.mark.parametrize(
    "generic, w, l, vth_range, current_range",
    [
        # VTNHV10x045 and IDSNHV045 at |Vgs| = |Vds| = 3.3 V
        ("MN33", 10e-6, 0.45e-6, (0.63, 0.77), (480, 640)),
        # VTPHV10x04 and IDSPHV04, negative in the specification and stored as magnitudes
        ("MP33", 10e-6, 0.40e-6, (0.59, 0.71), (190, 290)),
    ],
)
def test_table_against_the_process_specification(typical, generic, w, l, vth_range, current_range):
    vth = typical.lookup(generic, "vth", w, l)
    ucox = typical.lookup(generic, "ucox", w, l)
    current_per_um = ucox / 2 * (w / l) * (3.3 - vth) ** 2 / (w * 1e6) * 1e6
    assert vth_range[0] <= vth <= vth_range[1]
    assert current_range[0] <= current_per_um <= current_range[1]


def test_table_is_per_device_and_corner(typical):
    nmos = typical.table("MN33")
    pmos = typical.table("MP33")
    slow = typical.table("MN33", corner="slow")
    assert (nmos.record["device"], pmos.record["device"]) == ("sg13_hv_nmos", "sg13_hv_pmos")
    assert (nmos.record["section"], slow.record["section"]) == ("mos_tt", "mos_ss")
    assert pmos.l_nm[0] == 400 and nmos.l_nm[0] == 450
    assert typical.lookup("MP33", "vth", 1e-6, 0.4e-6) > 0
    assert typical.lookup("MN33", "ucox", 1e-6, 0.6e-6, corner="slow") < typical.lookup("MN33", "ucox", 1e-6, 0.6e-6)


def test_missing_table_is_built_on_first_use(tmp_path, capsys):
    session = Session("sg13g2", corner="typ", build=tmp_path)
    assert session.lookup("MP33", "vth", 0.4e-6, 0.4e-6) > 0
    assert (tmp_path / "lut" / "sg13g2_MP33_typ.npz").is_file()
    assert "lut: MP33 (sg13_hv_pmos) at typ_3p3V_25C" in capsys.readouterr().err


def test_table_of_another_device_is_rebuilt(tmp_path, typical, capsys):
    folder = tmp_path / "lut"
    folder.mkdir()
    stale = typical.table("MP33")
    record = dict(stale.record, device="sg13_hv_nmos")
    lut.Table(stale.w_um, stale.l_um, stale.values, record).save(folder / "sg13g2_MP33_typ.npz")
    session = Session("sg13g2", corner="typ", build=tmp_path)
    assert session.table("MP33").record["device"] == "sg13_hv_pmos"
    assert "lut: MP33 (sg13_hv_pmos) at typ_3p3V_25C" in capsys.readouterr().err


def test_session_refuses_what_it_cannot_look_up(typical):
    with pytest.raises(Error, match="not in the map"):
        typical.lookup("MN18", "vth", 1e-6, 1e-6)
    with pytest.raises(Error, match="resistor; tables are built for MOS devices only"):
        typical.lookup("RP", "vth", 1e-6, 1e-6)
    with pytest.raises(Error, match="unknown parameter 'gm'"):
        typical.lookup("MN33", "gm", 1e-6, 1e-6)
    with pytest.raises(Error, match="unknown corner fast"):
        typical.lookup("MN33", "vth", 1e-6, 1e-6, corner="fast")
    with pytest.raises(Error, match="no PDK nokit"):
        Session("nokit")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sg13g2_MN33_typ.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(Error, match="cannot read the table"):
        lut.Table.load(path)


@pytest.mark.parametrize("generic, width_nm, length_nm", [("MN33", 895, 600), ("MP33", 2055, 500)])
def test_lookup_at_the_rated_length_against_its_own_run(tmp_path, generic, width_nm, length_nm):
    # a second simulation at the sizing point of INV_X1, which lies between table lengths
    session = Session("sg13g2", corner="slow")
    pdk, corner = session.pdk, session.corner
    device = pdk.device(generic)
    text, probes = lut.deck(device, corner, [width_nm, 10000], [length_nm])
    tools.ngspice(text, tmp_path, outputs=(lut.LINEAR, lut.SATURATION))
    vth, ucox = lut.measure(tmp_path, probes, [width_nm, 10000], [length_nm], lut.drive(device, corner))
    assert session.lookup(generic, "vth", width_nm * 1e-9, length_nm * 1e-9) == pytest.approx(vth[0, 0], abs=0.02)
    assert session.lookup(generic, "ucox", width_nm * 1e-9, length_nm * 1e-9) == pytest.approx(ucox[0, 0], rel=0.03)


def test_build_command_writes_one_file_per_device_and_corner(tmp_path):
    done = guvora("--build", str(tmp_path), "lut", "build", "MN33", "MP33", "--corner", "slow")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [str(tmp_path / "lut" / f"sg13g2_{name}_slow.npz") for name in ("MN33", "MP33")]
    assert done.stderr.count("lut: wrote") == 2


@pytest.mark.parametrize("args, message", [(["RP"], "RP is a resistor"), (["MN33", "--corner", "fast"], "unknown corner fast"), (["MN18"], "MN18 is not in the map")])
def test_build_command_refuses_with_one_line(tmp_path, args, message):
    done = guvora("--build", str(tmp_path), "lut", "build", *args)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and message in done.stderr
    assert not (tmp_path / "lut").exists()


@pytest.mark.parametrize("steep_first", [True, False])
def test_threshold_takes_the_steeper_rise(steep_first):
    # two erf steps; the tangent of the steeper one sets vth, whichever comes first
    vgs = np.arange(0, 3.3001, lut.STEP_V)
    erf = np.vectorize(math.erf)
    steps = [(1.0, 0.1, 1e-4), (2.2, 0.4, 1e-4)] if steep_first else [(1.0, 0.4, 1e-4), (2.2, 0.1, 1e-4)]
    ids = sum(height * (1 + erf((vgs - peak) / spread)) / 2 for peak, spread, height in steps)
    peak = steps[0][0] if steep_first else steps[1][0]
    current = sum(height * (1 + math.erf((peak - centre) / spread)) / 2 for centre, spread, height in steps)
    slope = sum(height * math.exp(-(((peak - centre) / spread) ** 2)) / (spread * math.sqrt(math.pi)) for centre, spread, height in steps)
    assert lut.threshold(vgs, ids) == pytest.approx(peak - current / slope - lut.VDS_LINEAR / 2, abs=2e-3)
