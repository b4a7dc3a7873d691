import re
import shutil
import subprocess
from collections import Counter

import pytest

from conftest import CASES, copy_project
from guvora import Error
from guvora import block as routed_block

VECTORS = 1 << 17
OUTPUTS = [f"S[{bit}]" for bit in range(8)] + ["CO"]
LINE = re.compile(r"([01]{8}) ([01]{8}) ([01]) ([01xzXZ]{8}) ([01xzXZ])")
# a path delay of the models, plain or edge-sensitive, with one value or a rise and fall pair
PATH_DELAY = re.compile(r"^\s*\((?:posedge |negedge )?\w+\s*=>.*\)\s*=\s*\(?([-\d.,\s]+)\)?\s*;", re.M)


class Failed(Exception):
    pass


def simulate(testbench, rtl, models, work, arguments=(), plusargs=()):
    """A testbench of tests/cases on the RTL and the cells' models; returns what vvp printed."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    # the testbenches give every path 25 ns, enough for 24 cells below 1 ns
    delays = [float(value) for match in PATH_DELAY.finditer(models.read_text()) for value in match.group(1).split(",")]
    assert delays, f"no path delays in {models}"
    assert max(delays) < 1.0, f"a path delay of {max(delays)} ns in {models}"

    # without -gspecify iverilog drops the path delays of the models; it
    # parses the timing checks but does not apply them
    program = work / f"{testbench}.vvp"
    command = ["iverilog", "-g2012", "-gspecify", *arguments, "-o", str(program), str(CASES / f"{testbench}.v"), str(models), str(rtl)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, timeout=300)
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
    compare(simulate("adder8_tb", rtl, models, work))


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


# the accumulator of stage 2
STATE = [f"Q[{bit}]" for bit in range(8)] + ["CO"]
ACCUMULATOR_LINE = re.compile(r"([01]) ([01]{8}) ([01]) ([01xzXZ]{8}) ([01xzXZ]) ([01xzXZ]{8}) ([01xzXZ])")
CLOCKED = re.compile(r"^\s*DFFR_X1 state \(\.D\(sum\[i\]\),", re.M)

# a stand-in of DFFR_X1 in the form that guvora lib writes, for the tests that
# must not wait for the drawn cell
STAND_IN = """\
`celldefine
module DFFR_X1 (D, CLK, RESET_B, Q);
  input D;
  input CLK;
  input RESET_B;
  output Q;
  reg IQ;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) IQ <= 1'b0;
    else IQ <= D;
  buf (Q, IQ);
  specify
    (posedge CLK => (Q +: D)) = (0.61, 0.58);
    (negedge RESET_B => (Q +: 1'b0)) = 0.45;
    $setuphold(posedge CLK, posedge D, 0.2, -0.05);
    $setuphold(posedge CLK, negedge D, 0.25, -0.03);
    $recrem(posedge RESET_B, posedge CLK, 0.3, 0.1);
  endspecify
endmodule
`endcelldefine
"""


def stimulus():
    """RESET_B, A and CI of each cycle: two cycles of reset, then additions with three cycles of reset at step 57."""
    steps = []
    for step in range(128):
        reset_b = 0 if step < 2 or 57 <= step < 60 else 1
        steps.append((reset_b, (step * 167 + 89) & 0xFF, step * 7 >> 2 & 1))
    return steps


STEPS = stimulus()


def accumulate(steps, loads=range(8)):
    """{CO, Q} before and after each rising CLK edge; state bit i loads sum bit loads[i]."""
    state = None
    samples = []
    for reset_b, a, ci in steps:
        if not reset_b:
            state = 0
            samples.append((0, 0))
            continue
        assert state is not None, "the stimulus must start with a reset"
        before = state
        total = (state & 0xFF) + a + ci
        state = total & 0x100 | sum((total >> loads[bit] & 1) << bit for bit in range(8))
        samples.append((before, state))
    return samples


def printed(steps, samples):
    """The lines of tests/cases/accum8_tb.v for the given samples."""
    lines = []
    for (reset_b, a, ci), (before, after) in zip(steps, samples):
        lines.append(f"{reset_b} {a:08b} {ci} {before & 0xFF:08b} {before >> 8} {after & 0xFF:08b} {after >> 8}")
    return "\n".join(lines) + "\n"


def compare_accumulator(output, steps):
    """Every step once, in order, with {CO, Q} equal to the Python accumulation before and after its edge; raises Failed."""
    expected = accumulate(steps)
    lines = output.splitlines()
    wrong = Counter()
    for number, line in enumerate(lines, 1):
        match = ACCUMULATOR_LINE.fullmatch(line)
        if not match:
            raise Failed(f"line {number} cannot be read: {line!r}")
        if number > len(steps):
            raise Failed(f"line {number} is past the {len(steps)} steps")
        reset_b, a, ci, q_before, co_before, q_after, co_after = match.groups()
        if (int(reset_b), int(a, 2), int(ci)) != steps[number - 1]:
            raise Failed(f"line {number} does not hold the inputs of step {number}: {line}")
        if not set(q_before + co_before + q_after + co_after) <= {"0", "1"}:
            raise Failed(f"X or Z on an output at line {number}: {line}")
        for value, sample in zip((co_before + q_before, co_after + q_after), expected[number - 1]):
            difference = int(value, 2) ^ sample
            wrong.update(name for bit, name in enumerate(STATE) if difference >> bit & 1)

    if len(lines) != len(steps):
        raise Failed(f"{len(lines)} of {len(steps)} steps simulated")
    if wrong:
        samples = 2 * len(steps)
        raise Failed("wrong outputs: " + ", ".join(f"{name} in {wrong[name]} of {samples} samples" for name in STATE if wrong[name]))


def simulate_accumulator(rtl, models, work):
    memory = work / "accum8_stimulus.txt"
    memory.write_text("".join(f"{reset_b}{ci}{a:08b}\n" for reset_b, a, ci in STEPS))
    return simulate("accum8_tb", rtl, models, work, arguments=[f"-Paccum8_tb.STEPS={len(STEPS)}"], plusargs=[f"+stimulus={memory}"])


def with_stand_in(models, work):
    """The models with the stand-in in place of any DFFR_X1 they hold."""
    text = re.sub(r"`celldefine\nmodule DFFR_X1 .*?`endcelldefine\n", "", models.read_text(), flags=re.S)
    path = work / "models_with_stand_in.v"
    path.write_text(text + "\n" + STAND_IN)
    return path


def test_stimulus_moves_every_output():
    samples = accumulate(STEPS)
    for bit, name in enumerate(STATE):
        assert {after >> bit & 1 for _, after in samples} == {0, 1}, name
    assert {ci for _, _, ci in STEPS} == {0, 1}

    # the reset in the middle must clear a state with CO and several Q bits set
    before_reset = samples[56][1]
    assert before_reset >> 8 and bin(before_reset & 0xFF).count("1") >= 4


def test_accumulator_follows_the_python_sum(built, tmp_path):
    models = built / "build" / "views" / "guvora.v"
    assert re.search(r"^module DFFR_X1 ", models.read_text(), flags=re.M), f"{models} has no DFFR_X1"
    compare_accumulator(simulate_accumulator(built / "block" / "accum8.v", models, tmp_path), STEPS)


def test_accumulator_with_a_stand_in_flip_flop(root, tmp_path):
    models = with_stand_in(root / "views" / "guvora.v", tmp_path)
    compare_accumulator(simulate_accumulator(root / "block" / "accum8.v", models, tmp_path), STEPS)


def test_swapped_state_bits_fail(root, tmp_path):
    # bits 3 and 4 of the state load each other's sum bit
    text = (root / "block" / "accum8.v").read_text()
    assert len(CLOCKED.findall(text)) == 1, "the state flip-flop of accum8.v has changed"
    rtl = tmp_path / "accum8.v"
    rtl.write_text(CLOCKED.sub("      DFFR_X1 state (.D(sum[i == 3 ? 4 : i == 4 ? 3 : i]),", text))
    models = with_stand_in(root / "views" / "guvora.v", tmp_path)

    # the simulation fails exactly as the same fault computed in Python
    with pytest.raises(Failed) as modelled:
        compare_accumulator(printed(STEPS, accumulate(STEPS, loads=(0, 1, 2, 4, 3, 5, 6, 7))), STEPS)
    assert re.match(r"wrong outputs: .*Q\[3\] in \d+ of 256 samples, Q\[4\] in \d+ of 256 samples", str(modelled.value))
    with pytest.raises(Failed, match=f"^{re.escape(str(modelled.value))}$"):
        compare_accumulator(simulate_accumulator(rtl, models, tmp_path), STEPS)


# the parser on written output
@pytest.fixture(scope="module")
def accumulated():
    return printed(STEPS, accumulate(STEPS))


def test_written_accumulation_passes(accumulated):
    compare_accumulator(accumulated, STEPS)


def replace_line(text, number, change):
    lines = text.splitlines()
    lines[number - 1] = change(lines[number - 1])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text[: text.rindex("\n", 0, -1) + 1], "^127 of 128 steps simulated$"),
        (lambda text: text[:-3], "line 128 cannot be read"),
        (lambda text: "", "^0 of 128 steps simulated$"),
        (lambda text: "VCD info: dumpfile accum8.vcd opened for output.\n" + text, "line 1 cannot be read"),
        (lambda text: text + text.splitlines()[-1] + "\n", "line 129 is past the 128 steps"),
        (lambda text: replace_line(text, 5, lambda line: line[:13] + "x" + line[14:]), "X or Z on an output at line 5"),
        (lambda text: replace_line(text, 5, lambda line: line[:-1] + "z"), "X or Z on an output at line 5"),
        (lambda text: replace_line(text, 5, lambda line: "1" + line[1:] if line[0] == "0" else "0" + line[1:]), "line 5 does not hold the inputs of step 5"),
        (lambda text: replace_line(text, 5, lambda line: line[:-3] + ("1" if line[-3] == "0" else "0") + line[-2:]),
         r"^wrong outputs: Q\[0\] in 1 of 256 samples$"),
        (lambda text: replace_line(text, 58, lambda line: line[:-1] + "1"), r"^wrong outputs: CO in 1 of 256 samples$"),
    ],
    ids=["last line lost", "last line cut", "empty", "foreign line", "extra line", "x on Q", "z on CO", "inputs of another step",
         "wrong Q bit", "CO left set in reset"],
)
def test_garbled_accumulation_fails(accumulated, garble, message):
    with pytest.raises(Failed, match=message):
        compare_accumulator(garble(accumulated), STEPS)


# the timer's lines, as block/slack.tcl prints them
CORNERS = ("typ_3p3V_25C", "slow_3p0V_125C")
FLOPS = ["carry_state"] + [f"slice[{bit}].state" for bit in range(8)]


def timer_log(recovery=None, skews=(("clock", 4.2),), registers=9, flip_flops=9):
    """block/slack.tcl's output for the accumulator; recovery gives the slack at each flip-flop in order."""
    recovery = recovery or [15.75 - 0.01 * index for index in range(len(FLOPS))]
    lines = ["OpenROAD 26Q2", f"cell DFFR_X1 {flip_flops}", "cell FILL 2424", "cell INV_X1 16", "cell MAJ3_X1 24", f"registers {registers}"]
    for corner in CORNERS:
        lines += [f"slack {corner} setup 9.789", f"slack {corner} hold 0.795"]
        lines += [f"check {corner} register_hold {flop}/D {0.795 if flop == 'carry_state' else 0.996:.3f}" for flop in FLOPS]
        lines += [f"check {corner} recovery {flop}/RESET_B {value:.3f}" for flop, value in zip(FLOPS, recovery)]
        lines += [f"check {corner} removal {flop}/RESET_B 3.900" for flop in FLOPS]
        lines += [f"skew {corner} {clock} {value:.1f}" for clock, value in skews]
    return "\n".join(lines) + "\n"


def test_timer_log_gives_every_figure():
    timing = routed_block.timer_figures(timer_log(), CORNERS)
    assert timing.registers == 9
    for corner in CORNERS:
        assert timing.figures[(corner, "setup")] == 9.789
        assert timing.figures[(corner, "register_hold")] == 0.795
        assert timing.pins[(corner, "register_hold")] == "carry_state/D"
        assert timing.figures[(corner, "removal")] == 3.9
        assert timing.figures[(corner, "skew")] == 4.2


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "least last"])
def test_timer_log_takes_the_least_recovery(order):
    recovery = [15.5, 15.75, 15.6, 15.7, 15.8, 15.9, 16.0, 16.1, 16.2][::order]
    timing = routed_block.timer_figures(timer_log(recovery=recovery), CORNERS)
    assert timing.figures[("slow_3p0V_125C", "recovery")] == 15.5
    assert timing.pins[("slow_3p0V_125C", "recovery")] == FLOPS[recovery.index(15.5)] + "/RESET_B"


@pytest.mark.parametrize("skews", [(("clock", 4.2), ("other", 6.0)), (("other", 6.0), ("clock", 4.2))], ids=["greatest last", "greatest first"])
def test_timer_log_takes_the_greatest_skew(skews):
    assert routed_block.timer_figures(timer_log(skews=skews), CORNERS).figures[("typ_3p3V_25C", "skew")] == 6.0


def test_timer_log_without_registers_needs_setup_and_hold_alone():
    text = "cell INV_X1 16\ncell MAJ3_X1 24\nregisters 0\n" + "".join(f"slack {corner} setup 7.479\nslack {corner} hold 8.545\n" for corner in CORNERS)
    timing = routed_block.timer_figures(text, CORNERS)
    assert sorted(timing.figures) == sorted((corner, check) for corner in CORNERS for check in ("setup", "hold"))


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace("registers 9\n", ""), "did not count the registers"),
        (lambda text: text + "registers 9\n", "counted the registers twice"),
        (lambda text: timer_log(registers=8), "found 8 register clock pins for 9 instances"),
        (lambda text: timer_log(registers=10), "found 10 register clock pins for 9 instances"),
        (lambda text: text.replace("skew slow_3p0V_125C clock 4.2\n", ""), "gave no skew at slow_3p0V_125C"),
        (lambda text: text.replace("check typ_3p3V_25C recovery carry_state/RESET_B 15.750\n", ""), "gave recovery at typ_3p3V_25C for 8 of 9 registers"),
        (lambda text: text + "check typ_3p3V_25C removal carry_state/RESET_B 3.900\n", "gave removal at typ_3p3V_25C for 10 of 9 registers"),
        (lambda text: "\n".join(line for line in text.splitlines() if "slow_3p0V_125C register_hold" not in line), "gave no register hold at slow_3p0V_125C"),
        (lambda text: text.replace("slack typ_3p3V_25C setup 9.789", "slack typ_3p3V_25C setup none"), "cannot be read: 'slack typ_3p3V_25C setup none'"),
        (lambda text: text.replace("skew typ_3p3V_25C clock 4.2", "skew typ_3p3V_25C 4.2"), "cannot be read: 'skew typ_3p3V_25C 4.2'"),
        (lambda text: text + "slack typ_3p3V_25C hold 0.795\n", "gave hold slack at typ_3p3V_25C twice"),
        (lambda text: text.replace("slack slow_3p0V_125C setup 9.789\n", ""), "gave no setup at slow_3p0V_125C"),
        (lambda text: "", "did not count the registers"),
    ],
    ids=["no count", "two counts", "a register short", "a register over", "no skew", "a recovery short", "a removal over",
         "no register hold", "slack none", "skew without clock", "repeated slack", "no setup", "empty"],
)
def test_garbled_timer_log_fails(garble, message):
    with pytest.raises(Error, match=re.escape(message)):
        routed_block.timer_figures(garble(timer_log()), CORNERS)


# a stage waits for the Liberty of its cells
def test_accumulator_uses_its_cells(root):
    rtl = routed_block.verilog_files(root / "block" / "config.mk")
    assert rtl == [root / "block" / "accum8.v"]
    assert routed_block.used_cells(rtl) == ["INV_X1", "DFFR_X1", "MAJ3_X1"]


def test_verilog_files_outside_the_block_fail(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export VERILOG_FILES = $(BLOCK_DIR)accum8.v $(FLOW_HOME)/other.v\n")
    with pytest.raises(Error, match=re.escape("names $(FLOW_HOME)/other.v, not a file under $(BLOCK_DIR)")):
        routed_block.verilog_files(config)


def test_block_waits_for_the_liberty_of_every_cell(tmp_path):
    build = tmp_path / "build"
    (build / "platform" / "lib").mkdir(parents=True)
    (build / "platform" / "config.mk").write_text("")
    for corner in CORNERS:
        cells = ["INV_X1", "MAJ3_X1"] + (["DFFR_X1"] if corner == "typ_3p3V_25C" else [])
        text = f"library (guvora_{corner}) {{\n" + "".join(f"  cell ({name}) {{\n  }}\n" for name in cells) + "}\n"
        (build / "platform" / "lib" / f"guvora_{corner}.lib").write_text(text)
    figures = build / "block" / "figures.txt"
    figures.parent.mkdir()
    figures.write_text("block adder8\n")

    with pytest.raises(Error, match="^block: accum8 uses DFFR_X1, which has no Liberty at slow_3p0V_125C; run make lib once it is drawn$"):
        routed_block.run(build)
    assert sorted(path.name for path in (build / "block").iterdir()) == ["figures.txt"]
    assert figures.read_text() == "block adder8\n"
