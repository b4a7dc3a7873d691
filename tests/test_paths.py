import re

import numpy as np
import pytest

from conftest import guvora
from guvora import Error, corners
from guvora.benches import grid as grids
from guvora.benches import path


def row(stage, delay, slew, limit=path.STAGE_LIMIT):
    return {"stage": stage, "cell": "INV_X1", "delay_sta": delay, "delay_spice": 1.0, "slew_sta": slew, "slew_spice": 1.0, "delay_ratio": delay, "slew_ratio": slew, "limit": limit}


# limits
@pytest.mark.parametrize(
    "delay, slew, past",
    [(1.0499, 1.0, False), (1.0501, 1.0, True), (0.9501, 1.0, False), (0.9499, 1.0, True), (1.0, 1.0501, True), (1.0, 0.9499, True), (1.0, 0.9501, False)],
)
def test_stage_limit_on_delay_and_slew(delay, slew, past):
    assert path.past(row("u1_rise", delay, slew)) is past


@pytest.mark.parametrize("ratio, past", [(1.0299, False), (1.0301, True), (0.9699, True)])
def test_path_limit(ratio, past):
    assert path.past({"stage": "path_rise", "delay_ratio": ratio, "slew_ratio": None, "limit": path.PATH_LIMIT}) is past


def test_judge_finds_an_unlisted_miss_and_a_stale_row():
    results = {"typ_3p3V_25C": [row("u1_rise", 1.06, 1.0), row("u2_rise", 1.01, 0.99), row("u3_fall", 1.0, 0.90)]}
    unlisted, stale = path.judge(results, {("typ_3p3V_25C", "u2_rise"), ("typ_3p3V_25C", "u3_fall")})
    assert unlisted == [("typ_3p3V_25C", "u1_rise")]
    assert stale == [("typ_3p3V_25C", "u2_rise")]


def test_judge_finds_a_row_for_a_stage_that_the_chain_lacks():
    results = {"typ_3p3V_25C": [row("u1_rise", 1.0, 1.0)]}
    assert path.judge(results, {("typ_3p3V_25C", "u99_rise")}) == ([], [("typ_3p3V_25C", "u99_rise")])


def test_listed_rows_of_a_pending_file(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nguvora:drc:INV_X4  not drawn\npaths:typ_3p3V_25C:u1_rise  slew short\n")
    assert path.listed(pending) == {("typ_3p3V_25C", "u1_rise")}


@pytest.mark.parametrize("text", ["paths:typ_3p3V_25C  no stage\n", "paths:typ_3p3V_25C:u1_rise\n", "paths::u1_rise  empty corner\n"])
def test_garbled_pending_row_fails(tmp_path, text):
    pending = tmp_path / "pending"
    pending.write_text(text)
    with pytest.raises(Error, match="not a row paths:CORNER:STAGE"):
        path.listed(pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(Error, match="cannot read the pending list"):
        path.listed(tmp_path / "absent")


# OpenSTA's report
def report(edge, stages, skip=()):
    lines = [f"path {edge}", "  Slew    Delay     Time   Description", "  0.2000  0.0000   0.0000 ^ in (in)"]
    mark = "^" if edge == "rise" else "v"
    for stage in stages:
        if stage.name in skip:
            continue
        mark = mark if stage.cell == "MAJ3_X1" else ("v" if mark == "^" else "^")
        lines.append(f"  0.1000  0.0500   0.0500 {mark} {stage.name}/{stage.output} ({stage.cell})")
    return "\n".join(lines) + "\n"


def test_report_gives_every_stage_with_its_edge():
    found = path.read_sta(report("rise", path.CHAIN) + report("fall", path.CHAIN))
    assert found["rise"]["u0"] == {"edge": "fall", "delay": 0.05, "slew": 0.1}
    assert found["fall"]["u2"]["edge"] == "fall"


def test_report_without_a_path_fails():
    with pytest.raises(Error, match="no path from the fall of in"):
        path.read_sta(report("rise", path.CHAIN) + "path fall\nNo paths found.\n")


def test_report_that_misses_a_stage_fails():
    with pytest.raises(Error, match="misses u4"):
        path.read_sta(report("rise", path.CHAIN, skip=("u4",)) + report("fall", path.CHAIN))


def test_report_with_another_cell_fails():
    text = report("rise", path.CHAIN).replace("u2/X (MAJ3_X1)", "u2/X (INV_X1)") + report("fall", path.CHAIN)
    with pytest.raises(Error, match="u2/X as INV_X1"):
        path.read_sta(text)


# ngspice's waveform
def chain_wave(vdd=3.3, stuck=None):
    """Every stage switches 100 ps after its input with a linear 20 to 80% time of 60 ps."""
    time = np.linspace(0, path.STOP_NS * 1e-9, 24001)
    wave = {"time": time}
    names = path.nets()
    for index, name in enumerate(names):
        inverted = sum(stage.cell == "INV_X1" for stage in path.CHAIN[:index]) % 2
        level = np.zeros_like(time)
        for moment, rising in ((path.RISE_AT_NS, True), (path.FALL_AT_NS, False)):
            middle = (moment + 0.1 * index) * 1e-9
            edge = np.clip((time - middle) / 100e-12 + 0.5, 0, 1)
            level = level + (edge if rising != bool(inverted) else -edge)
        level = level + (1 if inverted else 0)
        wave[f"v({name})"] = vdd * level
        if name == stuck:
            wave[f"v({name})"] = np.full_like(time, vdd if inverted else 0.0)
    return wave


def test_waveform_gives_each_stage_delay_and_slew():
    found = path.read_spice(chain_wave(), 3.3, grids.load())
    assert found["rise"]["u0"]["edge"] == "fall" and found["rise"]["u2"]["edge"] == "rise"
    for edge in ("rise", "fall"):
        for stage in path.CHAIN:
            assert found[edge][stage.name]["delay"] == pytest.approx(0.1, abs=1e-3)
            assert found[edge][stage.name]["slew"] == pytest.approx(0.06, abs=1e-3)


def test_stage_that_never_switches_fails():
    with pytest.raises(Error, match="u5 \\(INV_X1\\) never switches"):
        path.read_spice(chain_wave(stuck="n5"), 3.3, grids.load())


def test_swapped_edge_between_the_tools_fails():
    timed = path.read_sta(report("rise", path.CHAIN) + report("fall", path.CHAIN))
    simulated = path.read_spice(chain_wave(), 3.3, grids.load())
    timed["rise"]["u3"]["edge"] = "rise" if timed["rise"]["u3"]["edge"] == "fall" else "fall"
    with pytest.raises(Error, match="u3: OpenSTA times"):
        path.compare(timed, simulated)


# both tools on the extracted cells
@pytest.fixture(scope="module")
def simulated(built, tmp_path_factory):
    corner = corners.select(["typ"])[0]
    netlists = {cell: built / "build" / "extracted" / f"{cell}.spice" for cell in path.CELLS}
    return path.spice(netlists, corner, grids.load(), tmp_path_factory.mktemp("paths_test") / "spice")


def test_doubled_capacitance_of_maj3_a_fails_the_path_test(root, built, simulated, tmp_path):
    liberty = (root / "views" / "guvora_typ_3p3V_25C.lib").read_text()
    timed = path.sta(root / "views" / "guvora_typ_3p3V_25C.lib", tmp_path / "sta")
    honest = {row["stage"]: row for row in path.compare(timed, simulated)}

    # double every capacitance of pin A in MAJ3_X1
    cell = liberty.index("cell (MAJ3_X1)")
    start = liberty.index("pin (A)", cell)
    end = liberty.index("}", start)
    pin = re.sub(r"(capacitance : )([\d.e-]+)", lambda match: f"{match.group(1)}{2 * float(match.group(2)):.6g}", liberty[start:end])
    doubled = tmp_path / "guvora_typ_3p3V_25C.lib"
    doubled.write_text(liberty[:start] + pin + liberty[end:])
    rows = {row["stage"]: row for row in path.compare(path.sta(doubled, tmp_path / "doubled"), simulated)}

    for stage in ("u1_rise", "u3_fall", "u3_rise", "u1_fall"):
        assert rows[stage]["delay_ratio"] > 1 + path.STAGE_LIMIT, stage
        assert rows[stage]["delay_ratio"] > honest[stage]["delay_ratio"] + 0.1, stage
    unlisted, _ = path.judge({"typ_3p3V_25C": list(rows.values())}, path.listed(root / "signoff" / "pending"))
    assert unlisted, "the doubled capacitance must leave a miss that the pending list does not hold"


def test_garbled_liberty_fails_in_opensta(root, tmp_path):
    broken = tmp_path / "guvora_typ_3p3V_25C.lib"
    broken.write_text((root / "views" / "guvora_typ_3p3V_25C.lib").read_text().replace("cell (MAJ3_X1)", "cell (MAJ3_X2)"))
    with pytest.raises(Error, match="OpenSTA"):
        path.sta(broken, tmp_path / "sta")


def test_liberty_that_opensta_warns_about_fails(root, tmp_path):
    liberty = (root / "views" / "guvora_typ_3p3V_25C.lib").read_text()
    start = liberty.index("cell_rise", liberty.index("cell (INV_X1)"))
    row = liberty.index('"', liberty.index("values", start))
    end = liberty.index(",", row)
    warned = tmp_path / "guvora_typ_3p3V_25C.lib"
    warned.write_text(liberty[:row + 1] + liberty[end + 2:])
    with pytest.raises(Error, match="(?i)OpenSTA: warning"):
        path.sta(warned, tmp_path / "sta")


def test_failed_ngspice_run_fails(built, cases, tmp_path):
    netlists = {"INV_X1": cases / "inv_x1_bad_device.spice", "MAJ3_X1": built / "build" / "extracted" / "MAJ3_X1.spice"}
    with pytest.raises(Error, match="ngspice"):
        path.spice(netlists, corners.select(["typ"])[0], grids.load(), tmp_path / "spice")


def test_paths_command_without_netlists_gives_one_line(tmp_path):
    done = guvora("--build", str(tmp_path / "build"), "paths", "--netlists", str(tmp_path / "none"))
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "run make lib first" in done.stderr


# the capacitance study
def test_study_counts_stages_past_their_limit():
    from guvora.scripts.capacitance_study import tally

    rows = [row("u1_rise", 1.06, 1.0), row("u2_rise", 1.0, 0.94), row("u3_rise", 1.0, 1.0)]
    rows += [{"stage": "path_rise", "delay_ratio": 1.01, "slew_ratio": None, "limit": path.PATH_LIMIT}, {"stage": "path_fall", "delay_ratio": 0.98, "slew_ratio": None, "limit": path.PATH_LIMIT}]
    assert tally(rows) == (2, [1.01, 0.98])


def test_study_without_a_path_fails():
    from guvora.scripts.capacitance_study import tally

    with pytest.raises(Error, match="lack stages or a path"):
        tally([row("u1_rise", 1.0, 1.0)])
