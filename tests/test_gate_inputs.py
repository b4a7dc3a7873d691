"""Inputs on gates only, which the copies of the triplicated flip-flop need because they share every input."""

import shutil

import pytest

from conftest import CASES, ROOT
from guvora import Error, Session, cells, rad, tools
from guvora.cells.dffr import FlipFlop

CELL = "DFFR_X1"
PLANTED = CASES / "dffr_x1_transmission_gate.spice"

LINES = """* an inverter of A and a pass gate of B
.subckt PASS A B C Y VDD VSS
{device}
MP0 Y A VDD VDD sg13_hv_pmos w=1.0u l=0.5u
XMN1 C A B VSS sg13_hv_nmos w=0.6u l=0.6u
R0 Y VSS 1e9
.ends PASS
"""
INVERTER_N = "MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.6u"


def inputs_of(generator):
    return [pin for pin, direction in generator.pins.items() if direction == "INPUT"]


def assert_gates_only(netlist, inputs):
    found = rad.diffusion_inputs(netlist, CELL, inputs)
    assert not found, f"{netlist}: {', '.join(found)} on a drain or source"


@pytest.fixture(scope="module")
def feedback_input(tmp_path_factory):
    """The schematic and the generator of the variant whose slave holds FB."""
    generator = FlipFlop(CELL, session=Session("sg13g2", corner="slow"), feedback="input")
    generator.size_circuit()
    path = tmp_path_factory.mktemp("feedback_input") / f"{CELL}.spice"
    generator.generate_netlist(path)
    return path, generator


@pytest.mark.parametrize("folder", ["spice", "extracted"])
def test_inputs_of_the_built_flip_flop_reach_gates_only(built, folder):
    inputs = inputs_of(cells.generator(CELL))
    assert {"D", "CLK", "RESET_B"} <= set(inputs)
    assert_gates_only(built / "build" / folder / f"{CELL}.spice", inputs)


def test_inputs_of_the_feedback_input_schematic_reach_gates_only(feedback_input):
    path, generator = feedback_input
    inputs = inputs_of(generator)
    assert {"D", "CLK", "RESET_B", "FB"} <= set(inputs)
    assert_gates_only(path, inputs)


def test_inputs_of_the_extracted_feedback_input_variant_reach_gates_only(feedback_input, tmp_path):
    schematic, generator = feedback_input
    work = tmp_path / "project"
    (work / "signoff").mkdir(parents=True)
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, work / "signoff" / path.name)
    (work / "build" / "gds").mkdir(parents=True)
    (work / "build" / "spice").mkdir()
    generator.generate_layout(work / "build" / "gds" / f"{CELL}.gds")
    shutil.copy(schematic, work / "build" / "spice" / f"{CELL}.spice")
    try:
        extracted = tools.extract([CELL], config=work / "signoff" / "guvora.toml", root=work)[CELL]
    except Error as error:
        if "the port FB has no label" not in str(error):
            raise
        pytest.xfail("the core draws FB as a Metal2 pad without a label, so signoff extract refuses the variant")
    assert_gates_only(extracted, inputs_of(generator))


def test_a_transmission_gate_on_d_is_refused():
    assert rad.diffusion_inputs(PLANTED, CELL, ["D", "CLK", "RESET_B"]) == ["D"]
    with pytest.raises(AssertionError, match="D on a drain or source"):
        assert_gates_only(PLANTED, ["D", "CLK", "RESET_B"])


@pytest.mark.parametrize(
    "device, found",
    [(INVERTER_N, ["B"]), ("MN0 A Y VSS VSS sg13_hv_nmos w=0.6u l=0.6u", ["A", "B"]), ("MN0 VSS A Y VSS sg13_hv_nmos w=0.6u l=0.6u", ["B"])],
    ids=["source_of_x_line", "drain_of_m_line", "gate_of_m_line"],
)
def test_drains_and_sources_of_x_and_m_lines(tmp_path, device, found):
    path = tmp_path / "pass.spice"
    path.write_text(LINES.format(device=device))
    assert rad.diffusion_inputs(path, "PASS", ["A", "B"]) == found
    assert rad.diffusion_inputs(path, "PASS", ["B", "A"]) == found[::-1]


def test_nets_are_compared_without_case(tmp_path):
    path = tmp_path / "pass.spice"
    path.write_text(LINES.format(device=INVERTER_N).replace("XMN1 C A B", "XMN1 C A b"))
    assert rad.diffusion_inputs(path, "PASS", ["A", "B"]) == ["B"]


@pytest.mark.parametrize(
    "device, message",
    [
        ("MN0 Y A VSS", "cannot read the device line 'MN0 Y A VSS'"),
        ("XR0 Y A rppd w=0.5u l=1u", "cannot read the device line"),
        ("MN0 Y A VSS VSS sg13_hv_nmos sg13_hv_pmos", "cannot read the device line"),
    ],
    ids=["short", "not_mos", "two_models"],
)
def test_an_unparsed_device_line_fails(tmp_path, device, message):
    path = tmp_path / "pass.spice"
    path.write_text(LINES.format(device=device))
    with pytest.raises(Error, match=message):
        rad.diffusion_inputs(path, "PASS", ["A", "B"])


def test_a_garbled_flip_flop_netlist_fails(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    text = PLANTED.read_text()
    path.write_text(text.replace("XMN1 mi clk_n D VSS sg13_hv_nmos", "XMN1 mi clk_n D VSS"))
    with pytest.raises(Error, match="cannot read the device line 'XMN1 mi clk_n D VSS w=0.6u"):
        rad.diffusion_inputs(path, CELL, ["D", "CLK", "RESET_B"])


@pytest.mark.parametrize(
    "cell, inputs, message",
    [("PASS", ["A", "FB"], "has no port FB"), ("PASS", [], "no input of PASS to check"), ("NOR2", ["A"], "holds no .subckt NOR2")],
    ids=["not_a_port", "no_input", "no_subckt"],
)
def test_inputs_need_their_ports_and_the_subckt(tmp_path, cell, inputs, message):
    path = tmp_path / "pass.spice"
    path.write_text(LINES.format(device=INVERTER_N))
    with pytest.raises(Error, match=message):
        rad.diffusion_inputs(path, cell, inputs)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(Error, match="no netlist"):
        rad.diffusion_inputs(tmp_path / f"{CELL}.spice", CELL, ["D"])
