import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import guvora
from guvora import Error, corners, qcrit, rad, tools
from guvora.benches import Run, waveform

VDD = 3.3
BOTTOM, TOP = rad.BOTTOM_C, 2e-12
CORNER = SimpleNamespace(name="typ_3p3V_25C", vdd=VDD)


def search_log(threshold, high, direction="down", past=0.5, level=None, reference=None):
    """A bisection log as the deck prints it, for a node that upsets from threshold up."""
    safe = VDD if high else 0.0
    crossed = VDD / 2 - past if high else VDD / 2 + past
    level = (VDD if direction == "down" else 0.0) if level is None else level
    lines = [f"reference {level:g} {safe if reference is None else reference:g}"]
    low, upper = math.log(BOTTOM), math.log(TOP)
    for k in range(rad.STEPS + 2):
        charge = math.exp(low) if k == 0 else math.exp(upper) if k == 1 else math.exp((low + upper) / 2)
        lines.append(f"strike {k} {charge:.6E} {crossed if charge >= threshold else safe:g}")
        if k > 1:
            if charge >= threshold:
                upper = math.log(charge)
            else:
                low = math.log(charge)
    return "\n".join(lines) + "\n"


def read(log, high, direction="down"):
    return qcrit.read_search(log, high, VDD, BOTTOM, TOP, direction)


# bisection reader
@pytest.mark.parametrize("high, direction", [(1, "down"), (0, "up")])
def test_bisection_finds_a_known_threshold(high, direction):
    log = search_log(80e-15, high, direction)
    found = read(log, high, direction)
    assert found == pytest.approx(80e-15, rel=0.03)
    assert found == rad.read_bisection(log, high, VDD, BOTTOM, TOP, direction)[0]


@pytest.mark.parametrize("high", [1, 0])
def test_output_just_past_half_vdd_upsets(high):
    assert read(search_log(80e-15, high, "down" if high else "up", past=0.001), high, "down" if high else "up") > 0
    with pytest.raises(qcrit.Outside, match="top of the bracket, 2000 fC"):
        read(search_log(80e-15, high, "down" if high else "up", past=-0.001), high, "down" if high else "up")


def test_upset_at_the_bottom_is_a_failed_item():
    with pytest.raises(qcrit.Outside, match="bottom of the bracket, 1 fC"):
        read(search_log(0.5e-15, 1), 1)


@pytest.mark.parametrize(
    "change",
    [
        lambda log: log.replace("reference", "ref"),
        lambda log: log.rsplit("strike", 1)[0],
        lambda log: log.replace("strike 4 ", "strike 4 1.0E-1x", 1),
        lambda log: log + "reference 3.3 3.3\n",
        lambda log: log.replace("strike 1 2.000000E-12 1.15", "strike 1 2.000000E-12 nan"),
    ],
)
def test_a_broken_search_log_fails_and_is_no_failed_item(change):
    with pytest.raises(Error) as raised:
        read(change(search_log(80e-15, 1)), 1)
    assert not isinstance(raised.value, qcrit.Outside)


@pytest.mark.parametrize("direction, limit, inside", [("down", 0.9 * VDD, 0.001), ("up", 0.1 * VDD, -0.001)])
def test_struck_node_just_off_its_rail_fails(direction, limit, inside):
    high = 1 if direction == "down" else 0
    assert read(search_log(80e-15, high, direction, level=limit + inside), high, direction) > 0
    with pytest.raises(Error, match="does not fit"):
        read(search_log(80e-15, high, direction, level=limit - inside), high, direction)


def test_output_past_half_vdd_with_no_strike_fails():
    with pytest.raises(Error, match="with no strike"):
        read(search_log(80e-15, 1, reference=VDD / 2 - 0.001), 1)


# node levels
def test_levels_reader():
    assert qcrit.read_levels("level Y 3.3\nlevel n1 -1e-3\n", ["Y", "n1"]) == {"Y": 3.3, "n1": -1e-3}


@pytest.mark.parametrize(
    "log, message",
    [
        ("level Y 3.3\n", "no level of node n1"),
        ("level Y 3.3\nlevel n1 3.3O\n", "not a number"),
        ("level Y 3.3\nlevel n1\n", "not a number"),
        ("level Y 3.3\nlevel n1 nan\n", "for level of node n1"),
        ("level Y 3.3\nlevel n1 0\nlevel Y 3.3\n", "twice"),
    ],
)
def test_levels_reader_refuses_a_missing_or_garbled_line(log, message):
    with pytest.raises(Error, match=message):
        qcrit.read_levels(log, ["Y", "n1"])


def gate(high):
    return qcrit.GateStrike(None, None, "INV_X1", ("A", "Y", "VDD", "VSS"), "Y", (("A", 1 - high),), high, "Y", CORNER)


@pytest.mark.parametrize("high", [1, 0])
def test_gate_output_just_past_a_tenth_of_vdd_fails(high):
    edge = VDD * high + (-0.1 if high else 0.1) * VDD
    qcrit.check_output(gate(high), {"Y": edge + (0.001 if high else -0.001)})
    with pytest.raises(Error, match="INV_X1 A=.* sits at"):
        qcrit.check_output(gate(high), {"Y": edge - (0.001 if high else -0.001)})


# transient width
def write_wave(path, time, value):
    path.write_text("time v(y)\n" + "".join(f"{t:.12g} {v:.12g}\n" for t, v in zip(time, value)))
    return waveform.read(path, ["v(y)"])


def pulse(time, start, stop, ramp):
    """1 inside [start, stop], with linear ramps of the given length centred on both ends."""
    return np.clip(np.minimum((time - start) / ramp + 0.5, (stop - time) / ramp + 0.5), 0.0, 1.0)


@pytest.mark.parametrize("high", [1, 0])
def test_width_of_a_written_pulse(tmp_path, high):
    time = np.linspace(0, 3e-9, 3001)
    share = pulse(time, 1.05e-9, 1.65e-9, 0.1e-9)
    wave = write_wave(tmp_path / "wave.txt", time, VDD * (1 - share) if high else VDD * share)
    assert qcrit.past_width(wave["time"], wave["v(y)"], VDD, high) == pytest.approx(600e-12, abs=1e-14)


def test_width_of_a_pulse_that_has_not_ended_fails(tmp_path):
    time = np.linspace(0, 3e-9, 3001)
    wave = write_wave(tmp_path / "wave.txt", time, VDD * (1 - pulse(time, 1.05e-9, 5e-9, 0.1e-9)))
    with pytest.raises(Error, match="still past"):
        qcrit.past_width(wave["time"], wave["v(y)"], VDD, 1)
    with pytest.raises(Error, match="starts at"):
        qcrit.past_width(wave["time"], wave["v(y)"], VDD, 0)


# report
def items(first, second):
    return [
        qcrit.Item("DFFR_X1", CORNER.name, "Q", "stored 1", "0.75 T", VDD, "down", failure="no upset at the top of the bracket, 2000 fC"),
        qcrit.Item("DFFR_X1", CORNER.name, "n1", "stored 1", "0.75 T", 0.0),
        qcrit.Item("DFFR_X1", CORNER.name, "slave", "stored 1", "0.75 T", VDD, "down", charge=first),
        qcrit.Item("DFFR_X1", CORNER.name, "master", "stored 1", "0.25 T", VDD, "down", charge=second),
        qcrit.Item("INV_X1", CORNER.name, "Y", "A=0", "settled", VDD, "down", charge=150e-15),
    ]


def clock():
    made = qcrit.Clock()
    made.runs, made.seconds = {"node levels": 2, "bisections": 3, "transients": 2}, {"node levels": 1.0, "bisections": 30.0, "transients": 2.0}
    return made


def written(first, second, widths):
    text = qcrit.report(items(first, second), {CORNER.name: widths}, clock(), "commit 0000000, 2026-01-01", [CORNER], (500e-15, 20e-12, 200e-12))
    return text.splitlines()


@pytest.mark.parametrize("first, second, node", [(50e-15, 60e-15, "slave"), (60e-15, 50e-15, "master")])
def test_report_picks_the_least_in_either_order(first, second, node):
    lines = written(first, second, {"A=0": 700e-12, "A=1": 650e-12})
    assert lines[0] == ".. written by guvora qcrit (make qcrit) on commit 0000000, 2026-01-01"
    least = next(line.split() for line in lines if line.startswith("DFFR_X1 ") and CORNER.name in line)
    assert least[2:4] == ["50.0", node] and least[-1] == "1"
    assert next(line for line in lines if line.startswith("MAJ3_X1 ")).split()[2] == "none"
    printed = qcrit.summary(items(first, second), {CORNER.name: {"A=0": 700e-12}}, clock())
    assert f"DFFR_X1 {CORNER.name}: least 50.0 fC on {node}" in printed[1]


@pytest.mark.parametrize("widths", [{"A=0": 700e-12, "A=1": 650e-12}, {"A=0": 650e-12, "A=1": 700e-12}])
def test_report_gives_the_larger_width(widths):
    row = next(line.split() for line in written(50e-15, 60e-15, widths) if line.startswith(CORNER.name))
    assert row[-1] == "700"


def test_report_shows_failed_and_unstruck_nodes():
    lines = written(50e-15, 60e-15, {"A=0": 700e-12, "A=1": 650e-12})
    rows = {line.split()[0]: line for line in lines if line.startswith(("Q ", "n1 ", "slave "))}
    assert "failed, no upset at the top of the bracket, 2000 fC" in rows["Q"]
    assert rows["n1"].split()[-3:] == ["none", "no", "strike"]
    assert rows["slave"].split()[-1] == "50.0"
    assert "2000" not in rows["slave"]


# decks
def test_port_node_of_the_flop_is_struck_on_its_own_net():
    corner = corners.select(["typ"])[0]
    strike = qcrit.FlopNodeStrike("DFFR_X1.spice", "DFFR_X1", ("D", "CLK", "RESET_B", "Q", "VDD", "VSS"), "Q", 0, 0.25, corner, "* models")
    deck = strike.deck("up")
    assert "istrike 0 q pwl" in deck and "v(q) at=" in deck and "xdut.Q" not in deck
    assert "istrike xdut.slave 0 pwl" in dataclasses.replace(strike, node="slave").deck("down")


def test_command_without_netlists_fails_and_keeps_the_report(tmp_path):
    report = tmp_path / "qcrit.rst"
    report.write_text("old\n")
    done = guvora("--build", str(tmp_path / "build"), "qcrit", "--report", str(report))
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "run make lib first" in done.stderr, done.stderr
    assert report.read_text() == "old\n"


# ngspice on the extracted cells
def test_inv_x1_output_on_ngspice(built, tmp_path):
    extracted = built / "build" / "extracted"
    netlists = {cell: extracted / f"{cell}.spice" for cell in qcrit.CELLS}
    corner = corners.select(["typ"])[0]
    setting = next(setting for setting in qcrit.settings(netlists, [corner]) if setting.cell == "INV_X1" and setting.strike.state == (("A", 0),))
    levels = qcrit.read_levels(tools.ngspice(setting.strike.levels_deck(["Y"]), tmp_path / "levels"), ["Y"])
    assert levels["Y"] == pytest.approx(VDD, abs=0.01)
    strike = dataclasses.replace(setting.strike, node="Y")
    charge, failure = qcrit.searched(strike, "down", tmp_path / "search")
    assert failure is None and BOTTOM < charge < 4 * 500e-15
    Run(tmp_path / "wave", strike.wave_deck("down"), ("wave.txt",))()
    wave = waveform.read(tmp_path / "wave" / "wave.txt", ["v(y)"])
    # a strike of strike_fc above the critical charge must leave a transient
    assert charge < 500e-15 and 0 < qcrit.past_width(wave["time"], wave["v(y)"], VDD, 1) < 2e-9


def test_flop_levels_see_q_on_its_port(built, tmp_path):
    netlist = built / "build" / "extracted" / "DFFR_X1.spice"
    corner = corners.select(["typ"])[0]
    strike = qcrit.FlopNodeStrike(netlist, "DFFR_X1", ("D", "CLK", "RESET_B", "Q", "VDD", "VSS"), "", 1, rad.SLAVE_HOLDS, corner)
    names = ["Q", "slave", "slave_n"]
    levels = qcrit.read_levels(tools.ngspice(strike.levels_deck(names), tmp_path / "levels"), names)
    assert levels["Q"] == pytest.approx(VDD, abs=0.01) and levels["slave"] == pytest.approx(VDD, abs=0.01) and abs(levels["slave_n"]) < 0.01
