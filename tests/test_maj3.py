"""MAJ3_X1: sizing of its stacks, the placer, the layout's limits, and a second simulation of a delay."""

import numpy as np
import pytest

import libertyfile
from conftest import draw_into, guvora, refused_without_change
from guvora import Error, Session, cells, corners, pdk, sizing
from guvora.benches import grid as grids
from guvora.benches import lumped
from guvora.benches.combinational import Arc, slowest
from guvora.layout import Canvas
from guvora.placer import Contact, Gate, Rows, Shared
from guvora.template import load as load_template

EPSILON_0 = 8.8541878e-12


@pytest.fixture(scope="module")
def slow_session():
    return Session("sg13g2", corner="slow")


def sized(spec, session):
    generator = cells.generator("MAJ3_X1", spec=spec, session=session)
    generator.size_circuit()
    return generator


def test_first_step_of_the_nmos_stack_by_hand(cases, slow_session):
    """W = 2 I L n / (uCox (VDD - vth)^2) with n = 2, at the load of the inverter's gates."""
    generator = sized(cases / "maj3_square_law.yaml", slow_session)
    steps = {step.group: step for step in generator.sizing.steps if step.step == 1}
    vdd, ln, lp = 3.0, 0.60e-6, 0.50e-6
    # the inverter's widths after its own first step, which the stage then drives
    wn, wp = steps["out pull-down"].next_nm * 1e-9, steps["out pull-up"].next_nm * 1e-9
    # Process Specification, section 2.16 and 2.4 to 2.5: tox 7.5 and 7.3 nm, overlap 0.45 and 0.35 fF/um
    load = wn * (3.9 * EPSILON_0 / 7.5e-9 * ln + 2 * 0.45e-9) + wp * (3.9 * EPSILON_0 / 7.3e-9 * lp + 2 * 0.35e-9)
    step = steps["maj pull-down"]
    assert step.generic == "MN33" and step.w_nm == 600
    assert step.load_f == pytest.approx(load, rel=1e-6)
    delay = 490e-12 * (1 - 0.7)
    current = load * vdd / (2 * delay)
    assert step.current == pytest.approx(current, rel=1e-6)
    vth = slow_session.lookup("MN33", "vth", 0.6e-6, ln)
    ucox = slow_session.lookup("MN33", "ucox", 0.6e-6, ln)
    width_nm = 2 * current * ln * 2 / (ucox * (vdd - vth) ** 2) * 1e9
    assert abs(step.next_nm - width_nm) <= 2.5 + 1e-9
    # the same current through one device, or through the PMOS, gives another width
    assert abs(width_nm / 2 - step.next_nm) > 100
    pvth = slow_session.lookup("MP33", "vth", 0.6e-6, lp)
    pucox = slow_session.lookup("MP33", "ucox", 0.6e-6, lp)
    assert abs(2 * current * ln * 2 / (pucox * (vdd - pvth) ** 2) * 1e9 - step.next_nm) > 300


def test_square_law_example_fits_one_finger_and_thirteen_sites(cases, slow_session):
    generator = sized(cases / "maj3_square_law.yaml", slow_session)
    assert generator.sizing.converged
    assert set(generator.sizing.fingers.values()) == {1}
    assert generator.sites == 13
    assert generator.area_um2 == pytest.approx(31.45, abs=0.01)


def test_gate_load_by_the_process_specification():
    device = pdk.load().device("MN33")
    # 1 um by 1 um: Cox of 7.5 nm and two overlaps of 0.45 fF/um
    assert device.gate_capacitance(1000, 1000) == pytest.approx(3.9 * EPSILON_0 / 7.5e-9 * 1e-12 + 0.9e-15, rel=1e-9)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # sized from the spec, so that the lookup tables which a spec refused by the layout needs are built already
    return draw_into(tmp_path_factory, "MAJ3_X1", "--spec", "specs/maj3.yaml")


@pytest.mark.parametrize(
    "case, message",
    [
        ("maj3_no_load.yaml", "has no load_ff"),
        ("maj3_zero_delay.yaml", "delay_ps must be above 0, not 0"),
        ("maj3_negative_energy.yaml", "energy_fj must be above 0, not -300"),
    ],
)
def test_bad_spec_gives_one_line_and_keeps_the_build(drawn, cases, case, message):
    refused_without_change(drawn, "MAJ3_X1", cases / case, message)


def test_two_finger_case_draws_the_output_inverter_on_two_fingers(cases, slow_session):
    generator = sized(cases / "maj3_two_fingers.yaml", slow_session)
    assert generator.sizing.fingers["out pull-down"] == 2
    assert generator.drawn["out pull-down"] == (505, 2)
    assert [generator.rows.columns[index].net for index in generator.rows.gates()][-2:] == ["xn", "xn"]


def test_stage_of_two_fingers_is_refused(slow_session):
    generator = cells.generator("MAJ3_X1", session=slow_session)
    sizes = {"out pull-down": (875, 1), "out pull-up": (2005, 1), "maj pull-down": (600, 2), "maj pull-up": (1670, 1)}
    with pytest.raises(Error, match="the maj pull-down needs 2 fingers, and the majority stage is drawn with one"):
        generator.size_circuit(sizes=sizes)


def test_size_logs_every_step_of_every_group(cases):
    done = guvora("size", "MAJ3_X1", str(cases / "maj3_square_law.yaml"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    rows = [line for line in lines if line.split()[:1] and line.split()[0].isdigit()]
    assert len(rows) == 12
    assert lines[-2].startswith("stopped at step 3: tolerance reached")
    assert lines[-1].endswith("13 sites, 31.45 um2 against the bound of 31.5 um2")


# the characteriser's pick between the two side states of an arc
def test_worse_side_state_of_a_majority_arc_in_both_orders():
    logic_arcs = [Arc("A", "X", (("B", 0), ("C", 1)), "positive"), Arc("A", "X", (("B", 1), ("C", 0)), "positive")]
    first = {"delay": np.array([[3.0, 1.0]]), "slew": np.array([[30.0, 10.0]])}
    second = {"delay": np.array([[2.0, 4.0]]), "slew": np.array([[20.0, 40.0]])}
    for order in ((first, second), (second, first)):
        worst = slowest(dict(zip(logic_arcs, order)))
        assert worst["delay"].tolist() == [[3.0, 4.0]]
        assert worst["slew"].tolist() == [[30.0, 40.0]]


# placer
@pytest.fixture(scope="module")
def template():
    return load_template()


def test_placer_spaces_columns_by_the_rules(template):
    rows = Rows("T", template, [Contact("a", "a"), Gate("g", 600, 900), Shared(), Gate("h", 600, 900), Contact("b", "b")])
    # contact to gate: 80 + Cnt.f 110 + 300; gate to gate over shared diffusion: 600 + Gat.b1 250
    assert np.diff(rows.x).tolist() == [490, 425, 425, 490]


@pytest.mark.parametrize(
    "columns, message",
    [
        ([Contact("a", "a"), Contact("b", "b"), Gate("g", 600, 900), Contact("c", "c")], "cannot stand beside"),
        ([Contact("a", "a"), Gate("g", 600, 900), Gate("h", 600, 900), Contact("c", "c")], "cannot stand beside"),
        ([Contact("a", "a"), Gate("g", 600, 900)], "starts and ends with a contact"),
        ([Contact("a", "a"), Gate("g", 950, 900), Contact("c", "c")], "outside 150 to 900 nm"),
        ([Contact("a", "a"), Gate("g", 600, 2185), Contact("c", "c")], "outside 150 to 2180 nm"),
    ],
)
def test_placer_refuses_a_row_it_cannot_draw(template, columns, message):
    with pytest.raises(Error, match=message):
        Rows("T", template, columns)


def test_placer_refuses_a_gate_contact_nearer_than_cnt_e(template):
    rows = Rows("T", template, [Contact("a", "a"), Gate("g", 600, 900), Contact("b", "b")])
    canvas = Canvas("T")
    rows.gate_contact(canvas, 1, template.nmos_top + 140)
    with pytest.raises(Error, match="nearer than Cnt.e"):
        rows.gate_contact(canvas, 1, template.nmos_top + 135)
    with pytest.raises(Error, match="nearer than Cnt.e"):
        rows.gate_contact(canvas, 1, template.pmos_bottom - 135 - 160)


def test_pin_that_reaches_one_track_is_refused(root, slow_session):
    generator = sized(root / "specs" / "maj3.yaml", slow_session)
    # tracks lie at 240 + 480 k; a via with its endcap needs 145 nm either side
    generator.check_tracks("A", 95, 865)
    with pytest.raises(Error, match="pin A reaches 1 Metal2 tracks"):
        generator.check_tracks("A", 96, 865)


# the abstract
def test_committed_lef_holds_the_metal2_straps_as_obstruction(root):
    text = (root / "views" / "guvora.lef").read_text()
    macro = text[text.index("MACRO MAJ3_X1") : text.index("END MAJ3_X1")]
    obstruction = macro[macro.index("  OBS") :]
    assert "LAYER Metal2 ;" in obstruction
    for pin in ("A", "B", "C", "X"):
        assert f"  PIN {pin}\n" in macro


# the second simulation
def test_wiring_of_an_extracted_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt T A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u\nC0 A Y 1f\nC1 A VSS 2e-15\nC2 Y untied_substrate 0.5f\n.ends T\n")
    found = lumped.wiring(path, "T")
    assert found == pytest.approx({"A": 3e-15, "Y": 1.5e-15})


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt T A Y VDD VSS\nC0 A Y\n.ends T\n", "is not NAME NET NET VALUE"),
        (".subckt T A Y VDD VSS\nC0 A Y 1q\n.ends T\n", "cannot read the capacitance"),
        (".subckt T A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u\n.ends T\n", "holds no wiring capacitance"),
        (".subckt U A Y VDD VSS\nC0 A Y 1f\n.ends U\n", "holds no wiring capacitance of T"),
    ],
)
def test_garbled_extracted_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(Error, match=message):
        lumped.wiring(path, "T")


def test_wiring_on_a_net_the_schematic_lacks_fails(tmp_path):
    schematic, extracted = tmp_path / "s.spice", tmp_path / "e.spice"
    schematic.write_text(".subckt T A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u\n.ends T\n")
    extracted.write_text(".subckt T A Y VDD VSS\nC0 A inner 1f\n.ends T\n")
    with pytest.raises(Error, match="gives wiring to inner"):
        lumped.netlist(schematic, extracted, "T", tmp_path / "l.spice")


def test_delay_against_the_lumped_schematic(root, built, tmp_path):
    """C to X at typ, slew 1.5 ns and load 2 fF, where rise and fall differ by a fifth.

    The schematic with pre_layout=0 and the extracted wiring lumped on each
    net lacks the diffusion capacitance and the coupling of the extraction;
    the two agreed within 3% when the test was written. The bound is 5%,
    and the case holds that the two edges lie further apart than twice it,
    so that a swapped edge, or the faster side state, fails.
    """
    corner = corners.select(["typ"])[0]
    library = libertyfile.parse((root / "views" / "guvora_typ_3p3V_25C.lib").read_text())
    timing = [group for group in library.one("cell", "MAJ3_X1").one("pin", "X").find("timing") if group.attributes["related_pin"] in ("C", '"C"') and "when" not in group.attributes]
    assert len(timing) == 1
    timing = timing[0]
    generator = cells.generator("MAJ3_X1")
    generator.size_circuit()
    build = built / "build"
    netlist = tmp_path / "MAJ3_X1.lumped.spice"
    lumped.netlist(build / "spice" / "MAJ3_X1.spice", build / "extracted" / "MAJ3_X1.spice", "MAJ3_X1", netlist)
    slew = grids.load().slews.index(1.5)
    found = lumped.point(generator, netlist, corner, "C", slew, 0, tmp_path / "point")
    table = {edge: timing.one(f"cell_{edge}").table()[slew][0] * 1e-9 for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert found[edge][0][0] == pytest.approx(table[edge], rel=0.05), edge
    assert abs(table["rise"] - table["fall"]) > 2 * 0.05 * max(table.values())


# least widths and the one-finger stage
def test_narrow_spec_is_held_at_the_least_widths_and_draws(cases, slow_session, tmp_path):
    generator = sized(cases / "maj3_narrow.yaml", slow_session)
    assert generator.sizes["maj pull-up"] == (1080, 1)
    assert generator.sizes["out pull-up"][0] >= 1080
    generator.generate_layout(tmp_path / "MAJ3_X1.gds")


@pytest.mark.parametrize("width, expected", [(300, 360), (355, 360), (365, 365)])
def test_fit_holds_a_group_at_its_least_width(slow_session, width, expected):
    device = slow_session.device("MN33")
    assert sizing.fit(width, device, 900, 1, 360) == (expected, 1)


@pytest.mark.parametrize("width, expected", [(900, (900, 1)), (905, (900, 1)), (2000, (900, 1))])
def test_fit_clips_a_one_finger_group_at_the_row(slow_session, width, expected):
    device = slow_session.device("MN33")
    assert sizing.fit(width, device, 900, 1) == expected
    assert sizing.fit(width, device, 900)[1] == (1 if width <= 900 else 2 if width <= 1800 else 3)
