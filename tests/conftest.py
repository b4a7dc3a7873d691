import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


def guvora(*args, cwd=ROOT):
    """Run the command line as the Makefile does; returns the finished process."""
    import subprocess

    environment = dict(os.environ, PYTHONPATH=".")
    return subprocess.run([sys.executable, "-m", "guvora", *args], cwd=cwd, env=environment, capture_output=True, text=True, timeout=300)
