import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

PLANTED = ROOT / "tests" / "cases" / "check"
STEPS = {"lib": "LIB_STEP", "tests": "TEST_STEP", "paths": "PATHS_STEP", "block": "BLOCK_STEP", "shuttle": "SHUTTLE_STEP", "signoff": "SIGNOFF_STEP"}
LEF = "VERSION 5.8 ;\n"


def clean_environment(**settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("GUVORA_", "PYTEST_", "MAKE", "MFLAGS"))}
    environment.pop("PYTHONPATH", None)
    return {**environment, **settings}


def small_project(folder, test):
    """A project of one planted test beside the real conftest and .ci, with a build of two views."""
    (folder / "tests").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "conftest.py", folder / "tests")
    shutil.copy(PLANTED / test, folder / "tests" / "test_planted.py")
    shutil.copytree(ROOT / ".ci", folder / ".ci")
    (folder / ".venv").symlink_to(ROOT / ".venv")
    views = folder / "build" / "views"
    views.mkdir(parents=True)
    (views / "guvora.lef").write_text(LEF)
    (views / "guvora_typ_3p3V_25C.lib").write_text("library (guvora_typ_3p3V_25C) {\n}\n")
    return folder


# the fixture built
def planted_session(tmp_path, **settings):
    project = small_project(tmp_path / "project", "reads_built.py")
    stubs = tmp_path / "bin"
    stubs.mkdir()
    shutil.copy(PLANTED / "make", stubs / "make")
    environment = clean_environment(PATH=f"{stubs}:{os.environ['PATH']}", **settings)
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_planted.py"]
    done = subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True, timeout=120)
    return project, done.returncode, done.stdout + done.stderr


def test_session_on_a_named_build_runs_no_make(tmp_path):
    project, status, output = planted_session(tmp_path, GUVORA_BUILT=str(tmp_path / "project" / "build"), GUVORA_LIB_STATUS="0")
    assert status == 0, output
    assert "1 passed" in output and "was called" not in output


@pytest.mark.parametrize("lib_status, message", [
    ("2", "the lib step failed with status 2"),
    (None, "GUVORA_LIB_STATUS None"),
    ("", "GUVORA_LIB_STATUS ''"),
    ("0x", "GUVORA_LIB_STATUS '0x'"),
], ids=["failed", "missing", "empty", "garbled"])
def test_failed_lib_step_fails_the_tests_that_need_it(tmp_path, lib_status, message):
    settings = {"GUVORA_BUILT": str(tmp_path / "project" / "build")}
    if lib_status is not None:
        settings["GUVORA_LIB_STATUS"] = lib_status
    _, status, output = planted_session(tmp_path, **settings)
    assert status == 1, output
    assert message in output and "1 error" in output, output
    assert "skipped" not in output and "passed" not in output and "was called" not in output


def test_named_folder_that_is_no_build_fails(tmp_path):
    _, status, output = planted_session(tmp_path, GUVORA_BUILT=str(tmp_path / "project" / "build" / "views"), GUVORA_LIB_STATUS="0")
    assert status == 1 and "is no build folder" in output, output


def test_session_without_the_variable_builds_its_own_copy(tmp_path):
    _, status, output = planted_session(tmp_path)
    assert status == 1
    assert "make --no-print-directory lib was called" in output, output


# the test step and its checksums of the build
def run_tests(project, build):
    environment = clean_environment(GUVORA_BUILT=str(build), GUVORA_LIB_STATUS="0")
    done = subprocess.run(["bash", ".ci/tests", "-p", "no:cacheprovider", "tests"], cwd=project, env=environment, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_reading_tests_pass_and_print_their_durations(tmp_path):
    project = small_project(tmp_path / "project", "reads_build.py")
    status, output = run_tests(project, project / "build")
    assert status == 0, output
    assert "1 passed" in output and "slowest durations" in output


def test_write_into_the_build_fails_the_step(tmp_path):
    project = small_project(tmp_path / "project", "writes_build.py")
    build = project / "build"
    status, output = run_tests(project, build)
    assert status == 1, output
    assert "1 passed" in output
    changes = output[output.index(f"tests: the tests changed {build}:"):].splitlines()[1:]
    assert [line.split() for line in changes] == [
        ["added", f"{build}/paths_test/chain.log"],
        ["changed", f"{build}/views/guvora.lef"],
        ["removed", f"{build}/views/guvora_typ_3p3V_25C.lib"],
    ]


def test_failed_test_fails_the_step(tmp_path):
    project = small_project(tmp_path / "project", "fails.py")
    status, output = run_tests(project, project / "build")
    assert status == 1 and "1 failed" in output and "changed" not in output, output


def test_missing_build_fails_the_step(tmp_path):
    project = small_project(tmp_path / "project", "reads_build.py")
    shutil.rmtree(project / "build")
    status, output = run_tests(project, project / "build")
    assert status != 0
    assert f"tests: no build folder {project / 'build'}" in output


def test_step_without_a_named_build_fails(tmp_path):
    project = small_project(tmp_path / "project", "reads_build.py")
    done = subprocess.run(["bash", ".ci/tests"], cwd=project, env=clean_environment(), capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and "GUVORA_BUILT names no build" in done.stdout


# make check with stand-in steps
def check(tmp_path, failing):
    project = tmp_path / "project"
    (project / ".ci").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", project)
    shutil.copy(ROOT / ".ci" / "step", project / ".ci")
    (project / "requirements.txt").write_text("")
    (project / ".venv").mkdir()
    (project / ".venv" / "installed").write_text("")
    os.utime(project / "requirements.txt", (0, 0))
    log = tmp_path / "steps.log"
    stub = PLANTED / "step"
    steps = [f"{variable}=sh {stub} {name} {3 if name in failing else 0}" for name, variable in STEPS.items()]
    done = subprocess.run(["make", "-C", str(project), "--no-print-directory", "check", *steps], env=clean_environment(STEP_LOG=str(log)),
                          capture_output=True, text=True, timeout=120)
    return project, done, log.read_text().splitlines()


@pytest.mark.parametrize("failing", [[], list(STEPS), *([name] for name in STEPS)], ids=["none", "all", *STEPS])
def test_check_runs_every_step_in_order(tmp_path, failing):
    project, done, log = check(tmp_path, failing)
    assert [line.split()[0] for line in log] == list(STEPS)
    reported = [line.split() for line in done.stdout.splitlines() if line.startswith("step ")]
    assert [(words[1], words[-1]) for words in reported] == [(f"{name}:", "3" if name in failing else "0") for name in STEPS], done.stdout
    assert (done.returncode != 0) == bool(failing), done.stdout + done.stderr

    # the lib step's build and status go to the test step only
    lib_status = "3" if "lib" in failing else "0"
    assert log[1] == f"tests {project / 'build'} {lib_status}"
    assert all(line.endswith(" none none") for index, line in enumerate(log) if index != 1), log
