import re
import shutil
import subprocess
from collections import Counter

import pytest

from conftest import CASES, copy_project

VECTORS = 1 << 17
OUTPUTS = [f"S[{bit}]" for bit in range(8)] + ["CO"]
LINE = re.compile(r"([01]{8}) ([01]{8}) ([01]) ([01xzXZ]{8}) ([01xzXZ])")
PATH_DELAY = re.compile(r"\(\s*\w+\s*=>\s*\w+\s*\)\s*=\s*\(([^)]*)\)\s*;")


class Failed(Exception):
    pass


def simulate(rtl, models, work):
    """The testbench of tests/cases on the adder and the cells' models; returns what vvp printed."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    # the testbench waits 25 ns a vector, enough for 24 cells below 1 ns
    delays = [float(value) for match in PATH_DELAY.finditer(models.read_text()) for value in match.group(1).split(",")]
    assert delays, f"no path delays in {models}"
    assert max(delays) < 1.0, f"a path delay of {max(delays)} ns in {models}"

    # without -gspecify iverilog drops the path delays of the models
    program = work / "adder8_tb.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-o", str(program), str(CASES / "adder8_tb.v"), str(models), str(rtl)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    return run.stdout


def compare(output):
    """Every input combination exactly once, with {CO, S} equal to A + B + CI; raises Failed."""
    seen = set()
    wrong = Counter()
    for number, line in enumerate(output.splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match:
            raise Failed(f"line {number} cannot be read: {line!r}")
        a, b, ci, s, co = match.groups()
        if not set(co + s) <= {"0", "1"}:
            raise Failed(f"X or Z on an output at line {number}: {line}")
        inputs = (int(a, 2), int(b, 2), int(ci))
        if inputs in seen:
            raise Failed(f"line {number} repeats an input: {line}")
        seen.add(inputs)
        difference = int(co + s, 2) ^ sum(inputs)
        if difference:
            wrong.update(name for bit, name in enumerate(OUTPUTS) if difference >> bit & 1)

    if len(seen) != VECTORS:
        raise Failed(f"{len(seen)} of {VECTORS} input combinations simulated")
    if wrong:
        raise Failed("wrong outputs: " + ", ".join(f"{name} in {wrong[name]} of {VECTORS} vectors" for name in OUTPUTS if wrong[name]))


def check(rtl, models, work):
    compare(simulate(rtl, models, work))


def test_adder_gives_the_sum_of_every_input(built, tmp_path):
    check(built / "block" / "adder8.v", built / "build" / "views" / "guvora.v", tmp_path)


def test_swapped_sum_bits_fail(built, root, tmp_path):
    copy = copy_project(tmp_path / "copy")
    patch = root / "tests" / "faults" / "adder8_sum_swap.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)

    # bits 3 and 4 of A + B + CI differ in exactly half of the combinations
    message = r"wrong outputs: S\[3\] in 65536 of 131072 vectors, S\[4\] in 65536 of 131072 vectors"
    with pytest.raises(Failed, match=f"^{message}$"):
        check(copy / "block" / "adder8.v", built / "build" / "views" / "guvora.v", tmp_path)


# the parser on written output
@pytest.fixture(scope="module")
def written():
    lines = []
    for vector in range(VECTORS):
        a, b, ci = vector & 0xFF, vector >> 8 & 0xFF, vector >> 16
        total = a + b + ci
        lines.append(f"{a:08b} {b:08b} {ci} {total & 0xFF:08b} {total >> 8}")
    return "\n".join(lines) + "\n"


def test_written_output_passes(written):
    compare(written)


FOURTH = "00000011 00000000 0 00000011 0"


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text[: text.rindex("\n", 0, -1) + 1], "131071 of 131072 input combinations simulated"),
        (lambda text: text[:-5], "line 131072 cannot be read"),
        (lambda text: "", "0 of 131072 input combinations simulated"),
        (lambda text: "VCD info: dumpfile adder8.vcd opened for output.\n" + text, "line 1 cannot be read"),
        (lambda text: text.replace(FOURTH, "00000011 00000000 0 000000x1 0"), "X or Z on an output at line 4"),
        (lambda text: text.replace(FOURTH, "00000011 00000000 0 00000011 z"), "X or Z on an output at line 4"),
        (lambda text: text.replace(FOURTH, "00000010 00000000 0 00000010 0"), "line 4 repeats an input"),
        (lambda text: text.replace(FOURTH, "00000011 00000000 0 00000010 0"), r"^wrong outputs: S\[0\] in 1 of 131072 vectors$"),
    ],
    ids=["last line lost", "last line cut", "empty", "foreign line", "x on S", "z on CO", "repeated input", "wrong sum"],
)
def test_garbled_output_fails(written, garble, message):
    with pytest.raises(Failed, match=message):
        compare(garble(written))
