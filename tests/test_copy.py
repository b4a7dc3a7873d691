from conftest import copy_project, make


def test_copy_runs_its_own_code(tmp_path):
    copy = copy_project(tmp_path / "copy")
    source = copy / "guvora" / "cells" / "fill.py"
    text = source.read_text()
    assert "written by guvora" in text
    source.write_text(text.replace("written by guvora", "written by the edited copy"))

    done = make("lib", copy)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "written by the edited copy" in (copy / "build" / "spice" / "FILL.spice").read_text()
