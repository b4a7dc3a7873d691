"""DFFR_X1: the devices read back from the drawn columns, the feedback option, pins and a transient of the schematic."""

import re
import shutil
import subprocess

import pytest

from conftest import draw_into, refused_without_change
from guvora import Error, Session, cells, corners, tools
from guvora.cells.dffr import FlipFlop
from guvora.placer import Contact
from guvora.template import load as load_template


@pytest.fixture(scope="module")
def slow_session():
    return Session("sg13g2", corner="slow")


def sized(session, **options):
    generator = FlipFlop("DFFR_X1", session=session, **options)
    generator.size_circuit()
    return generator


# every device of the core as (row, gate, {drain, source}), with "*" for a node inside a stack
CORE = [
    ("n", "CLK", {"clk_n", "VSS"}), ("p", "CLK", {"clk_n", "VDD"}),
    ("n", "clk_n", {"clk_p", "VSS"}), ("p", "clk_n", {"clk_p", "VDD"}),
    ("n", "D", {"d_n", "VSS"}), ("p", "D", {"d_n", "VDD"}),
    # clocked inverter into the master, open while CLK is low
    ("n", "d_n", {"VSS", "*"}), ("n", "clk_n", {"*", "master"}), ("p", "d_n", {"VDD", "*"}), ("p", "clk_p", {"*", "master"}),
    # NAND of master and RESET_B
    ("n", "RESET_B", {"VSS", "*"}), ("n", "master", {"*", "master_n"}), ("p", "RESET_B", {"VDD", "master_n"}), ("p", "master", {"VDD", "master_n"}),
    # the master's clocked feedback, on while CLK is high
    ("n", "clk_p", {"master", "*"}), ("n", "master_n", {"*", "VSS"}), ("p", "clk_n", {"master", "*"}), ("p", "master_n", {"*", "VDD"}),
    # transmission gate into the slave, open while CLK is high
    ("n", "clk_p", {"master_n", "slave_n"}), ("p", "clk_n", {"master_n", "slave_n"}),
    # the slave's clocked NAND of slave and RESET_B, on while CLK is low, with an unclocked reset pull-up
    ("n", "clk_n", {"slave_n", "*"}), ("n", "slave", {"*"}), ("n", "RESET_B", {"*", "VSS"}),
    ("p", "clk_p", {"slave_n", "*"}), ("p", "slave", {"*", "VDD"}), ("p", "RESET_B", {"VDD", "slave_n"}),
    ("n", "slave_n", {"slave", "VSS"}), ("p", "slave_n", {"slave", "VDD"}),
    ("n", "slave_n", {"Q", "VSS"}), ("p", "slave_n", {"Q", "VDD"}),
]


def read_back(devices, ports):
    """The devices as (row, gate, {drain, source}) with every net that is not a named node as "*", sorted."""
    named = set(ports) | {"clk_n", "clk_p", "d_n", "master", "master_n", "slave", "slave_n"}
    found = []
    for name, drain, gate, source, *_ in devices:
        found.append((name[2].lower(), gate, frozenset(net if net in named else "*" for net in (drain, source))))
    return sorted(found, key=repr)


def wanted(table):
    return sorted(((row, gate, frozenset(nets)) for row, gate, nets in table), key=repr)


def test_columns_draw_the_devices_of_the_core(slow_session):
    generator = sized(slow_session)
    assert read_back(generator.devices(), generator.pins) == wanted(CORE)
    assert len(generator.devices()) == 30


def test_every_inner_node_joins_two_devices_of_one_row(slow_session):
    generator = sized(slow_session)
    named = set(generator.pins) | {"clk_n", "clk_p", "d_n", "master", "master_n", "slave", "slave_n"}
    ends = {}
    for name, drain, gate, source, *_ in generator.devices():
        for net in (drain, source):
            if net not in named:
                ends.setdefault(net, []).append(name[2])
    assert ends and all(len(rows) == 2 and len(set(rows)) == 1 for rows in ends.values())


def test_storage_nodes_are_nets_of_the_schematic(slow_session, tmp_path):
    generator = sized(slow_session)
    path = tmp_path / "DFFR_X1.spice"
    generator.generate_netlist(path)
    nets = set(path.read_text().split())
    for pair in generator.storage.values():
        assert set(pair) <= nets
    assert re.search(r"^\.subckt DFFR_X1 D CLK RESET_B Q VDD VSS$", path.read_text(), re.M)


def test_feedback_from_an_input_replaces_the_slave_node_at_the_holding_nand(slow_session, tmp_path):
    generator = sized(slow_session, feedback="input")
    table = [(row, "FB" if gate == "slave" else gate, nets) for row, gate, nets in CORE if "slave" not in nets]
    assert read_back(generator.devices(), generator.pins) == wanted(table)
    path = tmp_path / "core.spice"
    generator.generate_netlist(path)
    assert ".subckt DFFR_X1 D CLK RESET_B Q VDD VSS FB" in path.read_text()
    assert generator.storage["slave"] == ("Q", "slave_n")


def test_unknown_feedback_is_refused(slow_session):
    with pytest.raises(Error, match="feedback is 'keeper' or 'input'"):
        FlipFlop("DFFR_X1", session=slow_session, feedback="vote")


def test_committed_spec_fits_one_finger_and_36_sites(slow_session):
    generator = sized(slow_session)
    assert generator.sizing.converged
    assert set(generator.sizing.fingers.values()) == {1}
    assert generator.sites == 36
    assert generator.area_um2 == pytest.approx(87.09, abs=0.01)


def test_pins_reaching_too_few_tracks_are_refused(slow_session, tmp_path):
    template = load_template()
    object.__setattr__(template, "pin_tracks", 5)
    generator = FlipFlop("DFFR_X1", session=slow_session, layout_template=template)
    generator.size_circuit()
    with pytest.raises(Error, match="reaches .* Metal2 tracks, fewer than 5"):
        generator.generate_layout(tmp_path / "DFFR_X1.gds")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_into(tmp_path_factory, "DFFR_X1")


def test_spec_needing_two_fingers_is_refused(drawn, tmp_path):
    spec = tmp_path / "dffr_fast.yaml"
    spec.write_text("cell: DFFR_X1\nload_ff: 52\ndelay_ps: 300\nbalance: 1.0\narea_um2: 120\nenergy_fj: 600\n")
    refused_without_change(drawn, "DFFR_X1", spec, "fingers, and the flip-flop layout draws one")


DECK = """* DFFR_X1 schematic: capture, clear at both clock levels, and a clock edge during clear
{header}
.include {netlist}
xdut d clk rb q vdd 0 DFFR_X1
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd d 0 pwl(0 0 12n 0 12.1n {vdd} 32n {vdd} 32.1n 0 42n 0 42.1n {vdd})
vrb rb 0 pwl(0 0 2n 0 2.1n {vdd} 28n {vdd} 28.1n 0 30n 0 30.1n {vdd} 51n {vdd} 51.1n 0 58n 0 58.1n {vdd})
cq q 0 13f
.option method=gear reltol=1e-4
.control
tran 10p 68n 0 20p
meas tran captured find v(q) at=19n
meas tran cleared_high find v(q) at=29.8n
meas tran held find v(q) at=34n
meas tran recaptured find v(q) at=47.5n
meas tran cleared_low find v(q) at=53n
meas tran peak max v(q) from=54n to=58n
meas tran after find v(q) at=64n
meas tran final find v(q) at=67.5n
.endc
.end
"""


def test_schematic_captures_and_clears_at_either_clock_level(slow_session, tmp_path):
    """1 captured at 15 ns, cleared with CLK high at 28 ns, captured again at 45 ns and
    cleared with CLK low at 51 ns; the CLK rise at 55 ns during the clear leaves Q at 0, and the one at 65 ns after it captures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    generator = sized(slow_session)
    netlist = tmp_path / "DFFR_X1.spice"
    generator.generate_netlist(netlist)
    corner = corners.select(["typ_3p3V_25C"])[0]
    vdd = corner.vdd
    log = tools.ngspice(DECK.format(header=corner.header().rstrip(), netlist=netlist, vdd=vdd), tmp_path / "run")
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M))
    figures = {key: float(values[key]) for key in ("captured", "cleared_high", "held", "recaptured", "cleared_low", "peak", "after", "final")}
    assert figures["captured"] > 0.9 * vdd
    assert figures["cleared_low"] < 0.1 * vdd
    assert figures["held"] < 0.1 * vdd
    assert figures["recaptured"] > 0.9 * vdd
    assert figures["cleared_high"] < 0.1 * vdd
    assert figures["peak"] < 0.1 * vdd
    assert figures["after"] < 0.1 * vdd
    assert figures["final"] > 0.9 * vdd


@pytest.mark.parametrize("feedback", ["keeper", "input"])
def test_every_via_lands_on_metal2_of_the_least_area(slow_session, tmp_path, feedback):
    import klayout.db as db

    from guvora.layout import LAYERS
    from guvora.rules import RULES

    generator = sized(slow_session, feedback=feedback)
    path = tmp_path / "DFFR_X1.gds"
    generator.generate_layout(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()

    vias, metal2 = region("Via1"), region("Metal2")
    assert not vias.is_empty()
    assert (vias - metal2).is_empty()
    assert min(polygon.area() for polygon in metal2.each()) >= RULES["M2.d"]
