import os
import re
import shutil
import subprocess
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


def guvora(*args, cwd=ROOT, environment=None):
    """Run the command line as the Makefile does; returns the finished process."""
    environment = dict(os.environ if environment is None else environment, PYTHONPATH=".")
    return subprocess.run([sys.executable, "-m", "guvora", *args], cwd=cwd, env=environment, capture_output=True, text=True, timeout=300)


def copy_project(destination):
    """A copy of the working tree that shares .venv, as a planted fault gets it."""
    shutil.copytree(ROOT, destination, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    (destination / ".venv").symlink_to(ROOT / ".venv")
    return destination


def make(target, cwd):
    environment = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "MAKEFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", target], cwd=cwd, env=environment, capture_output=True, text=True, timeout=900)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A project after make lib: layouts, extracted netlists and views, to be read and never written.

    Under make check it is the project of the lib step's build, which
    GUVORA_BUILT names. make test alone builds a copy of its own.
    """
    if "GUVORA_BUILT" in os.environ:
        return shared_build(os.environ["GUVORA_BUILT"], os.environ.get("GUVORA_LIB_STATUS"))
    copy = copy_project(tmp_path_factory.mktemp("built") / "project")
    done = make("lib", copy)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def shared_build(named, status):
    if status is None or not re.fullmatch(r"[0-9]+", status):
        pytest.fail(f"GUVORA_LIB_STATUS {status!r} is no exit status of the lib step, so its build {named} cannot be trusted", pytrace=False)
    if int(status) != 0:
        pytest.fail(f"the lib step failed with status {status}, so the tests that need its build {named} fail", pytrace=False)
    build = Path(named).resolve()
    if build.name != "build" or not build.is_dir():
        pytest.fail(f"GUVORA_BUILT {named} is no build folder of a project", pytrace=False)
    return build.parent


def writable_copy(built, destination):
    """A copy of the project and of the built library without build/char, for a test that writes."""
    copy = copy_project(destination)
    shutil.copytree(built / "build", copy / "build", ignore=lambda folder, names: ["char"] if Path(folder) == built / "build" else [])
    return copy


def draw_into(tmp_path_factory, cell, *options):
    """A build folder holding one drawn cell, for tests that must leave it as it is."""
    build = tmp_path_factory.mktemp(f"drawn_{cell}") / "build"
    first = guvora("--build", str(build), "cell", cell, *options)
    assert first.returncode == 0, first.stderr
    return build


def refused_without_change(build, cell, spec, message):
    """guvora cell with a bad spec file exits 2 with one line and changes nothing under build."""
    before = {path: path.read_bytes() for path in build.rglob("*") if path.is_file()}
    done = guvora("--build", str(build), "cell", cell, "--spec", str(spec))
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and message in done.stderr, done.stderr
    assert {path: path.read_bytes() for path in build.rglob("*") if path.is_file()} == before
