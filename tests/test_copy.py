import re
import subprocess

from conftest import copy_project


def test_copy_runs_its_own_code(tmp_path):
    copy = copy_project(tmp_path / "copy")
    source = copy / "guvora" / "cells" / "fill.py"
    text = source.read_text()
    assert "written by guvora" in text
    source.write_text(text.replace("written by guvora", "written by the edited copy"))

    # the Makefile's own command line, run in the copy
    makefile = (copy / "Makefile").read_text()
    assert re.search(r"^PY := \$\(VENV\)/bin/python3$", makefile, re.M)
    assert re.search(r"^GUVORA := env PYTHONPATH=\. \$\(PY\) -m guvora$", makefile, re.M)
    done = subprocess.run(["env", "PYTHONPATH=.", ".venv/bin/python3", "-m", "guvora", "cell", "FILL"], cwd=copy, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "written by the edited copy" in (copy / "build" / "spice" / "FILL.spice").read_text()
