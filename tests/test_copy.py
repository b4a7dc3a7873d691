import os
import shutil
import subprocess


def test_copy_runs_its_own_code(root, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    (copy / ".venv").symlink_to(root / ".venv")
    source = copy / "guvora" / "cells" / "fill.py"
    text = source.read_text()
    assert "written by guvora" in text
    source.write_text(text.replace("written by guvora", "written by the edited copy"))

    environment = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "MAKEFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "--no-print-directory", "lib"], cwd=copy, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "written by the edited copy" in (copy / "build" / "spice" / "FILL.spice").read_text()
