import re

import pytest

from conftest import guvora
from guvora import Error, shuttle

SUMMARY = """20-Dec-2026 02:40:59 | ERROR   | ==================================================================================
20-Dec-2026 02:40:59 | ERROR   | ❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌
20-Dec-2026 02:40:59 | ERROR   | Violated rules are : {'M2.b'}
20-Dec-2026 02:40:59 | INFO    | Total DRC Run time: 103.56 seconds (including execution, analysis, and reporting)
"""


@pytest.mark.parametrize("pending", [[], ["--pending", "signoff/pending"]], ids=["alone", "as make shuttle"])
def test_missing_routed_gds_leaves_the_report(tmp_path, pending):
    build = tmp_path / "build"
    report = build / "shuttle" / "report.txt"
    report.parent.mkdir(parents=True)
    report.write_text("an earlier report\n")
    done = guvora("--build", str(build), "shuttle", *pending)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "block/6_final.gds" in done.stderr, done.stderr
    assert report.read_text() == "an earlier report\n"
    assert sorted(path.name for path in build.rglob("*")) == ["report.txt", "shuttle"]


def test_markers_of_each_rule(cases):
    found = shuttle.findings(cases / "shuttle_markers.lyrdb")
    assert {rule: finding.count for rule, finding in found.items()} == {"M2.b": 3, "V1.b": 1, "AFil.g2": 2, "MFil.k_M2": 2}
    assert found["M2.b"].ratio is None and found["M2.b"].detail() == ""


def test_worst_window_in_either_order(cases):
    found = shuttle.findings(cases / "shuttle_markers.lyrdb")
    # the worse window comes second for AFil.g2 and first for MFil.k_M2
    assert (found["AFil.g2"].ratio, found["AFil.g2"].limit, found["AFil.g2"].sense) == (16.5, 25.0, "min")
    assert (found["MFil.k_M2"].ratio, found["MFil.k_M2"].limit, found["MFil.k_M2"].sense) == (81.0, 75.0, "max")
    assert found["AFil.g2"].detail() == "16.50 % (min 25.00 %)"


def test_report_lists_every_rule(cases):
    tile = shuttle.Tile("adder8", -62, -62, 244)
    lines = shuttle.report_lines(shuttle.findings(cases / "shuttle_markers.lyrdb"), "markers.lyrdb", tile, 120)
    assert lines[0] == "written by guvora shuttle from markers.lyrdb"
    assert "244 x 244 um" in lines[1] and "120 shapes" in lines[1]
    rows = [line.split() for line in lines[3:]]
    assert [row[:2] for row in rows] == [["AFil.g2", "2"], ["M2.b", "3"], ["MFil.k_M2", "2"], ["V1.b", "1"]]
    assert shuttle.report_lines({}, "clean.lyrdb", tile, 120)[-1] == "no rule fires"


def test_truncated_report_fails(cases, tmp_path):
    text = (cases / "shuttle_markers.lyrdb").read_text()
    path = tmp_path / "truncated.lyrdb"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(Error, match="not a complete report database"):
        shuttle.findings(path)


def test_garbled_category_fails(cases):
    with pytest.raises(Error, match="item 2: category .* cannot be read"):
        shuttle.findings(cases / "shuttle_garbled.lyrdb")


@pytest.mark.parametrize(
    "edits, message",
    [
        ([("'V1.b'", "'V9.z'")], "V9.z is not declared"),
        ([("ratio_percent     : 16.500", "ratio_percent     : n/a")], "density figure .* cannot be read"),
        ([("<items>", "<markers>"), ("</items>", "</markers>")], "no categories or no items section"),
    ],
)
def test_report_that_cannot_be_read_fails(cases, tmp_path, edits, message):
    text = (cases / "shuttle_markers.lyrdb").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "edited.lyrdb"
    path.write_text(text)
    with pytest.raises(Error, match=message):
        shuttle.findings(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(Error, match="cannot read the DRC report"):
        shuttle.findings(tmp_path / "absent.lyrdb")


def test_deck_log_agrees_with_the_report():
    shuttle.check_drc_log(SUMMARY)
    shuttle.check_agreement(SUMMARY, 1, {"M2.b": shuttle.Finding("M2.b", 1)})
    passed = "20-Dec-2026 02:40:59 | INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅\n"
    shuttle.check_drc_log(passed)
    shuttle.check_agreement(passed, 0, {})


@pytest.mark.parametrize(
    "text, message",
    [
        (SUMMARY + "20-Dec-2026 02:40:59 | ERROR   | density generated an exception: boom\n", "density generated an exception"),
        ("20-Dec-2026 02:40:59 | ERROR   | Layout has multiple topcells. Please specify one using --topcell.\n", "multiple topcells"),
        ("Traceback (most recent call last):\n", "traceback"),
    ],
)
def test_deck_log_with_an_error_fails(text, message):
    with pytest.raises(Error, match=message):
        shuttle.check_drc_log(text)


@pytest.mark.parametrize(
    "text, status, rules, message",
    [
        (SUMMARY, 1, 0, "holds 0 rules"),
        ("", 0, 1, "reports none"),
        ("", 1, 0, "status 1"),
        ("", -9, 0, "status -9"),
    ],
)
def test_deck_status_that_disagrees_fails(text, status, rules, message):
    found = {"M2.b": shuttle.Finding("M2.b", 1)} if rules else {}
    with pytest.raises(Error, match=message):
        shuttle.check_agreement(text, status, found)


# findings against the shuttle rows of the pending list
PENDING = """# shuttle tile
guvora:routed:TAP  TAP is not drawn yet
shuttle:M1.j  Metal1 density 21.12 % against 35 %
shuttle:AFil.g  Activ density 21.02 % against 35 %
"""


def test_pending_rows_match_the_findings(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    rules = shuttle.pending_rules(path)
    assert rules == {"M1.j", "AFil.g"}
    found = {"AFil.g": shuttle.Finding("AFil.g", 1), "M1.j": shuttle.Finding("M1.j", 1)}
    assert shuttle.compare_pending(found, rules) is None


@pytest.mark.parametrize(
    "found, message",
    [
        (["AFil.g", "M1.j", "M2.j"], r"^no shuttle row in the pending list for M2.j$"),
        (["AFil.g"], r"^the pending list keeps shuttle:M1.j, which no longer fires$"),
        (["M2.b", "AFil.g"], r"^no shuttle row .* for M2.b; the pending list keeps shuttle:M1.j, which no longer fires$"),
    ],
    ids=["unlisted finding", "stale row", "both"],
)
def test_pending_rows_differ(tmp_path, found, message):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    difference = shuttle.compare_pending({rule: shuttle.Finding(rule, 1) for rule in found}, shuttle.pending_rules(path))
    assert difference is not None
    assert re.search(message, difference), difference


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING + "shuttle:M2.j\n")
    with pytest.raises(Error, match="line 5: a shuttle row needs a rule and a reason"):
        shuttle.pending_rules(path)
    with pytest.raises(Error, match="cannot read"):
        shuttle.pending_rules(tmp_path / "missing")
