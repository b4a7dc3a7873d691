import json

import pytest

from guvora import Error
from guvora import block as routed_block

ROUTE_LOG = """[INFO DRT-0165] Start pin access.
#stdCellPinCnt         = 128
#stdCellPinNoAp        = 0
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 6.
Total wire length = 1265 um.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
Total wire length = 1297 um.
"""


def test_route_figures_take_every_pass_and_the_last_length():
    found = routed_block.route_figures(ROUTE_LOG)
    assert found == {"violations": [6, 0], "wirelength_um": 1297.0, "pins": 128, "pins_unreached": 0}


@pytest.mark.parametrize("cut", ["Number of violations", "Total wire length", "#stdCellPinNoAp"])
def test_route_log_without_a_figure_fails(cut):
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if cut not in line)
    with pytest.raises(Error, match="detailed-route log has no"):
        routed_block.route_figures(text)


def test_stage_times_add_every_timing_line(tmp_path):
    line = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 1KB.\n"
    for stage in routed_block.STAGES:
        (tmp_path / f"{stage}.log").write_text(line.format("0:01.50", "1.00", "0.25"))
    (tmp_path / "5_2_route.log").write_text(line.format("1:02:03.00", "100.00", "2.00") + line.format("0:00.50", "0.50", "0.00"))
    times = routed_block.stage_times(tmp_path)
    assert times["1_2_yosys"] == pytest.approx((1.5, 1.25))
    assert times["5_2_route"] == pytest.approx((3723.5, 102.5))


def test_stage_without_its_log_or_time_fails(tmp_path):
    for stage in routed_block.STAGES:
        (tmp_path / f"{stage}.log").write_text("Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.00 (99%).\n")
    (tmp_path / "6_report.log").write_text("no timing line\n")
    with pytest.raises(Error, match="stage 6_report has no elapsed time"):
        routed_block.stage_times(tmp_path)
    (tmp_path / "5_2_route.log").unlink()
    with pytest.raises(Error, match="no log of stage 5_2_route"):
        routed_block.stage_times(tmp_path)


def test_design_figures_need_every_metric(tmp_path):
    metrics = {key: 1 for key in (
        "finish__design__instance__count__stdcell", "finish__design__instance__count__class:fill_cell",
        "finish__design__instance__area__stdcell", "finish__design__core__area", "finish__design__die__area",
        "finish__design__instance__utilization", "finish__design__rows")}
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    assert routed_block.design_figures(path)["rows"] == 1
    del metrics["finish__design__core__area"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(Error, match="final report has no finish__design__core__area"):
        routed_block.design_figures(path)


@pytest.mark.parametrize("text", ["export PLATFORM = ihp-sg13g2\n", "export DESIGN_NAME = a\nexport DESIGN_NAME = b\n"])
def test_config_must_name_one_design(tmp_path, text):
    path = tmp_path / "config.mk"
    path.write_text(text)
    with pytest.raises(Error, match="does not name one DESIGN_NAME"):
        routed_block.design_name(path)


def test_garbled_or_missing_report_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__design__rows": 16,')
    with pytest.raises(Error, match="is not a JSON report"):
        routed_block.design_figures(path)
    with pytest.raises(Error, match="cannot read"):
        routed_block.design_figures(tmp_path / "missing.json")
