"""Strikes of guvora.rad: the source, the judge, the node choice and the critical charge of DFFR_X1 at typ."""

import dataclasses
import math
import os
import re

import numpy as np
import pytest

from conftest import CASES, guvora
from guvora import Error, cells, corners, rad, tools

CELL = "DFFR_X1"
CORNER = "typ_3p3V_25C"
SCHEMATIC = CASES / "dffr_x1_schematic.spice"
VDD = 3.3

# the strike source's own test
RISE = 20e-12
FALL = 200e-12
CHARGE = 500e-15
START = 0.1e-9
LOAD_OHMS = 1e3
HOLD_FARADS = 1e-12
PEAK_TOLERANCE = 3e-12

# fixed list of the second method, around the bench's least figure at typ (55.9 fC)
SWEEP_FC = np.geomspace(45.0, 70.0, 12)

WRITTEN = """* a nand2 with a pull-up of p-diffusion only, after a cell that must not be read
.subckt OTHER A Y VDD VSS
XMN0 Y A other VSS sg13_hv_nmos w=0.6u l=0.6u
.ends OTHER
.subckt NAND2 A B Y VDD VSS
XMN0 Y A mid VSS sg13_hv_nmos w=0.6u l=0.6u
XMN1 mid B VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XMP0 Y A VDD VDD sg13_hv_pmos w=1.0u l=0.5u
XMP1 VDD B Y VDD sg13_hv_pmos w=1.0u l=0.5u
XMP2 keep Y VDD VDD sg13_hv_pmos w=1.0u l=0.5u
C0 Y VSS 1f
.ends NAND2
"""

SOURCE_DECK = """* strike source into a grounded resistor and a grounded capacitor
istrike 0 load pwl({pwl})
rload load 0 {ohms:g}
icharge 0 hold pwl({pwl})
chold hold 0 {farads:g}
rleak hold 0 1t
.control
tran 1p {stop:g}
meas tran area integ v(load) from=0 to={stop:g}
meas tran peak max_at v(load)
meas tran held find v(hold) at={stop:g}
echo "source $&area $&peak $&held"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def corner():
    found = corners.select([CORNER])[0]
    assert found.vdd == VDD
    return found


@pytest.fixture(scope="module")
def netlist(built):
    path = built / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        raise Error(f"no extracted netlist {path}")
    return path


def latch_strike(netlist, corner, node, stored):
    """The bench's strike of one latch node in its hold phase, with its direction."""
    found = rad.latch_strikes(cells.generator(CELL), netlist, corner)
    match = [(strike, direction) for strike, direction in found if strike.node == node and strike.stored == stored]
    assert len(match) == 1, [strike.node for strike, _ in found]
    return match[0]


@pytest.fixture(scope="module")
def slave(netlist, corner):
    return latch_strike(netlist, corner, "slave", 1)


def fixed_charges(strike, direction, runs, folder, extra=()):
    """Q at the judging time and its least value after the strike, for each run, in one ngspice run.

    Each run is (source, phase, charge), and the circuit is the product's own deck of the strike up to its
    control block, with extra sources added beside its istrike.
    """
    deck = strike.deck(direction)
    circuit = deck[: deck.index(".control")].rstrip()
    _, rise, fall = strike.strike_params()
    edge, period = rad.EDGE_NS * 1e-9, rad.PERIOD_NS * 1e-9
    judge, stop = strike.times["judge"], strike.times["stop"]
    step = f"{strike.max_step:g}n"

    phases = sorted({phase for _, phase, _ in runs})
    lines = [circuit, *extra, ".control"]
    for index, phase in enumerate(phases):
        points = rad.strike_points(1.0, rise, fall, edge + phase * period)
        lines.append(f"compose at{index} values " + " ".join(f"({time:.12g}) (0)" for time, _ in points))
        lines.append(f"compose shape{index} values " + " ".join(f"(0) ({value:.12g})" for _, value in points))

    for number, (source, phase, charge) in enumerate(runs):
        index = phases.index(phase)
        if source:
            lines.append(f"alter @{source}[pwl] = at{index} + {charge:.12g} * shape{index}")
        lines.append(f"tran {step} {stop:.12g} 0 {step}")
        lines.append(f"meas tran qout find v(q) at={judge:.12g}")
        lines.append(f"meas tran qmin min v(q) from={edge + phase * period:.12g} to={judge:.12g}")
        lines.append(f'echo "run {number} $&qout $&qmin"')
        lines.append("destroy all")
        if source:
            lines.append(f"alter @{source}[pwl] = at{index}")
    lines += ["quit", ".endc", ".end"]

    log = tools.ngspice("\n".join(lines) + "\n", folder)
    found = re.findall(r"^run\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    assert [int(number) for number, *_ in found] == list(range(len(runs))), log[-2000:]
    return [tuple(float(value) for value in values) for _, *values in found]


def bracket_of(log, stored=1):
    """The last bracket of a bisection log, replayed from its lines, with every step's charge checked against the middle."""
    strikes = [(int(k), float(q), float(out)) for k, q, out in re.findall(r"^strike\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M)]
    low, high = math.log(strikes[0][1]), math.log(strikes[1][1])
    for _, charge, out in strikes[2:]:
        assert math.isclose(charge, math.exp((low + high) / 2), rel_tol=1e-5)
        if rad.upset(out, stored, VDD):
            high = math.log(charge)
        else:
            low = math.log(charge)
    return math.exp(low), math.exp(high)


def fake_log(critical, stored=1, steps=rad.STEPS, level=None, reference=None):
    """A bisection log as the deck prints it, for a node that upsets from the critical charge upward."""
    kept, flipped = VDD * stored, VDD * (1 - stored)
    level = (VDD if stored else 0.0) if level is None else level
    reference = kept if reference is None else reference
    lines = [f"reference {level:g} {reference:g}"]
    low, high = math.log(rad.BOTTOM_C), math.log(rad.TOP_SHARE * CHARGE)
    for k in range(steps + 2):
        charge = math.exp(low if k == 0 else high if k == 1 else (low + high) / 2)
        lines.append(f"strike {k} {charge:.6g} {flipped if charge >= critical else kept:g}")
        if k > 1:
            if charge >= critical:
                high = math.log(charge)
            else:
                low = math.log(charge)
    return "\n".join(lines) + "\n"


def read(log, stored=1, direction="down"):
    return rad.read_bisection(log, stored, VDD, rad.BOTTOM_C, rad.TOP_SHARE * CHARGE, direction)


# strike source
def closed_form_charge(end, rise, fall):
    return CHARGE / (fall - rise) * (fall * (1 - math.exp(-end / fall)) - rise * (1 - math.exp(-end / rise)))


def test_strike_current_matches_its_closed_form_charge_and_peak():
    time = np.linspace(0.0, 20 * FALL, 400001)
    current = rad.strike_current(time, CHARGE, RISE, FALL)
    assert math.isclose(np.trapezoid(current, time), CHARGE, rel_tol=1e-5)
    for end in (30e-12, 200e-12, 1e-9):
        inside = time <= end
        assert math.isclose(np.trapezoid(current[inside], time[inside]), closed_form_charge(end, RISE, FALL), rel_tol=1e-4)

    assert rad.peak_time(RISE, FALL) == pytest.approx(51.17e-12, abs=0.01e-12)
    assert time[np.argmax(current)] == pytest.approx(rad.peak_time(RISE, FALL), abs=time[1])
    assert rad.strike_current(START - 1e-12, CHARGE, RISE, FALL, start=START) == 0.0
    assert rad.strike_current(START + 1e-12, CHARGE, RISE, FALL, start=START) > 0.0


@pytest.mark.parametrize("rise, fall", [(200e-12, 20e-12), (20e-12, 20e-12), (0.0, 200e-12), (-1e-12, 200e-12)])
def test_strike_needs_rise_below_fall(rise, fall):
    with pytest.raises(Error, match="0 < rise < fall"):
        rad.strike_current([0.0], CHARGE, rise, fall)


def test_strike_points_span_twelve_fall_times_and_hold_the_charge():
    points = rad.strike_points(CHARGE, RISE, FALL, START)
    times, values = np.array(points).T
    assert len(points) == 81
    assert points[0] == (START, 0.0)
    assert times[-1] == pytest.approx(START + 12 * FALL, abs=1e-15)
    assert np.all(np.diff(times) > 0)
    assert math.isclose(np.trapezoid(values, times), CHARGE, rel_tol=0.01)


def test_simulated_strike_delivers_its_charge_at_its_peak(tmp_path):
    points = rad.strike_points(CHARGE, RISE, FALL, START)
    pwl = " ".join(f"{time:.12g} {value:.12g}" for time, value in points)
    stop = START + 13 * FALL
    log = tools.ngspice(SOURCE_DECK.format(pwl=pwl, ohms=LOAD_OHMS, farads=HOLD_FARADS, stop=stop), tmp_path / "source")
    found = re.findall(r"^source\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    assert len(found) == 1, log[-2000:]
    area, peak, held = (float(value) for value in found[0])
    charge, stored, peak = area / LOAD_OHMS, held * HOLD_FARADS, peak - START

    # ngspice-45 printed 500.8 fC through the resistor, 500.8 fC on the capacitor and the peak at 51.5 ps
    assert math.isclose(charge, CHARGE, rel_tol=0.01)
    assert math.isclose(stored, CHARGE, rel_tol=0.01)
    assert peak == pytest.approx(rad.peak_time(RISE, FALL), abs=PEAK_TOLERANCE)

    # a doubled charge, exponentials swapped without the factor, or points spread over the rise time would miss
    short = START + rad.SAMPLES * RISE
    spread = np.trapezoid(rad.strike_current(short, CHARGE, RISE, FALL, START), short)
    for wrong in (2 * CHARGE, -CHARGE, spread):
        assert not math.isclose(charge, wrong, rel_tol=0.01)
    for wrong in (rad.peak_time(2 * RISE, 2 * FALL), rad.peak_time(2 * RISE, FALL), rad.peak_time(RISE, 2 * FALL)):
        assert abs(peak - wrong) > PEAK_TOLERANCE


# judge
@pytest.mark.parametrize("stored, q, upset", [(1, 1.64, True), (1, 1.66, False), (0, 1.66, True), (0, 1.64, False)])
def test_upset_on_either_side_of_half_the_supply(stored, q, upset):
    assert rad.upset(q, stored, VDD) is upset


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("phase", [rad.MASTER_HOLDS, rad.SLAVE_HOLDS])
@pytest.mark.parametrize("late, upset", [(-20e-12, False), (20e-12, True)])
def test_written_q_is_judged_at_0p95_period(corner, stored, phase, late, upset):
    strike = rad.FlopStrike(SCHEMATIC, CELL, (), "slave", stored, phase, corner)
    times = strike.times
    kept, flipped = VDD * stored, VDD * (1 - stored)
    back = times["judge"] + late
    time = np.array([0.0, times["strike"], times["strike"] + 10e-12, back - 10e-12, back, times["stop"] + 1e-9])
    q = np.array([kept, kept, flipped, flipped, kept, kept])
    assert bool(rad.upset(np.interp(times["judge"], time, q), stored, VDD)) is upset


@pytest.fixture(scope="module")
def struck(slave, corner, tmp_path_factory):
    """Stored 1, every strike down at strike_fc or 1 fC: the slave (the product's istrike), the master and Q."""
    strike, direction = slave
    assert (strike.phase, direction) == (rad.SLAVE_HOLDS, "down")
    full = corner.params["strike_fc"] * 1e-15
    runs = {
        "reference": (None, rad.MASTER_HOLDS, 0.0),
        "slave_hold": ("istrike", rad.SLAVE_HOLDS, full),
        "slave_hold_1fc": ("istrike", rad.SLAVE_HOLDS, rad.BOTTOM_C),
        "slave_open": ("istrike", rad.MASTER_HOLDS, full),
        "master_hold": ("imaster", rad.MASTER_HOLDS, full),
        "master_hold_1fc": ("imaster", rad.MASTER_HOLDS, rad.BOTTOM_C),
        "output": ("iq", rad.SLAVE_HOLDS, full),
    }
    extra = ("imaster xdut.master 0 pwl(0 0 1 0)", "iq q 0 pwl(0 0 1 0)")
    found = fixed_charges(strike, direction, list(runs.values()), tmp_path_factory.mktemp("struck") / "run", extra)
    return dict(zip(runs, found))


# a struck Q flips and recovers, and a latch struck in its hold phase stays flipped
@pytest.mark.parametrize("run, upset", [("output", False), ("master_hold", True), ("slave_hold", True)])
def test_simulated_q_is_judged_at_0p95_period(struck, run, upset):
    qout, qmin = struck[run]
    assert qmin < VDD / 2
    assert rad.upset(qout, 1, VDD) is upset


def test_a_strike_on_the_slave_node_while_the_slave_is_open_leaves_q(struck):
    # while CLK is high the slave node drives only the slave's clocked NAND, which is off, and Q follows slave_n
    qout, qmin = struck["slave_open"]
    assert qmin > VDD / 2
    assert not rad.upset(qout, 1, VDD)


def test_latch_node_upsets_at_strike_fc_and_not_at_1fc(struck):
    assert not rad.upset(struck["reference"][0], 1, VDD)
    assert struck["reference"][1] > 0.9 * VDD
    for node in ("slave", "master"):
        assert rad.upset(struck[f"{node}_hold"][0], 1, VDD)
        assert not rad.upset(struck[f"{node}_hold_1fc"][0], 1, VDD)
        assert struck[f"{node}_hold_1fc"][1] > 0.9 * VDD


# bisection
@pytest.fixture(scope="module")
def bisection(slave, tmp_path_factory):
    strike, direction = slave
    log = strike.run(tmp_path_factory.mktemp("bisection") / "run", direction)
    top = rad.TOP_SHARE * strike.strike_params()[0]
    charge, level = rad.read_bisection(log, strike.stored, strike.vdd, rad.BOTTOM_C, top, direction)
    return log, charge, level


def test_bisection_runs_eight_steps_in_one_run(bisection):
    log, charge, level = bisection
    strikes = re.findall(r"^strike\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    assert [int(k) for k, _, _ in strikes] == list(range(10))
    assert math.isclose(float(strikes[0][1]), rad.BOTTOM_C, rel_tol=1e-5)
    assert math.isclose(float(strikes[1][1]), rad.TOP_SHARE * CHARGE, rel_tol=1e-5)

    low, high = bracket_of(log)
    assert math.isclose(charge, math.sqrt(low * high), rel_tol=1e-4)
    assert high / low == pytest.approx((rad.TOP_SHARE * CHARGE / rad.BOTTOM_C) ** (1 / 2**8), rel=1e-3)
    assert level > 0.9 * VDD


@pytest.mark.parametrize("steps", [7, 9])
def test_bisection_log_needs_exactly_eight_steps(steps):
    read(fake_log(60e-15, steps=8))
    with pytest.raises(Error, match="strikes"):
        read(fake_log(60e-15, steps=steps))


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("critical", [30e-15, 700e-15])
def test_bisection_of_a_written_log_brackets_its_charge(stored, critical):
    charge, _ = read(fake_log(critical, stored=stored), stored=stored, direction="down" if stored else "up")
    width = math.log(rad.TOP_SHARE * CHARGE / rad.BOTTOM_C) / 2**rad.STEPS
    assert abs(math.log(charge / critical)) <= width / 2


@pytest.mark.parametrize("critical, message", [(0.9e-15, "upsets at the bottom"), (2.1e-12, "does not upset at the top")])
def test_node_outside_the_bracket_fails(critical, message):
    with pytest.raises(Error, match=message):
        read(fake_log(critical))


@pytest.mark.parametrize("stored", [0, 1])
def test_reference_with_q_already_flipped_fails(stored):
    log = fake_log(60e-15, stored=stored, reference=VDD * (1 - stored))
    with pytest.raises(Error, match="with no strike"):
        read(log, stored=stored, direction="down" if stored else "up")


@pytest.mark.parametrize(
    "direction, level, fails",
    [
        ("down", 0.9 * VDD + 0.01, False),
        ("down", 0.9 * VDD - 0.01, True),
        ("up", 0.1 * VDD - 0.01, False),
        ("up", 0.1 * VDD + 0.01, True),
    ],
)
def test_node_at_the_wrong_rail_fails(direction, level, fails):
    log = fake_log(60e-15, level=level)
    if fails:
        with pytest.raises(Error, match="sits at"):
            read(log, direction=direction)
    else:
        read(log, direction=direction)


@pytest.mark.parametrize(
    "edit",
    [
        lambda log: "",
        lambda log: log.replace("reference", "ref"),
        lambda log: log + log.splitlines()[0] + "\n",
        lambda log: log.replace("strike 4 ", "strike 4 x"),
        lambda log: log.replace("\nstrike 5 ", "\nstrike 6 "),
    ],
    ids=["empty", "no_reference", "two_references", "garbled", "step_twice"],
)
def test_garbled_bisection_log_fails(edit):
    with pytest.raises(Error):
        read(edit(fake_log(60e-15)))


@pytest.mark.parametrize("line", ["reference", "strike 4"])
def test_nan_in_a_bisection_log_fails(line):
    log = re.sub(rf"^({line} \S+) \S+$", r"\1 nan", fake_log(60e-15), flags=re.M)
    assert "nan" in log
    with pytest.raises(Error, match="not finite"):
        read(log)


def broken(tmp_path, old, new):
    path = tmp_path / f"{CELL}.spice"
    text = SCHEMATIC.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


BROKEN = {
    "nokit_model": ("XMN20 Q slave_n VSS VSS sg13_hv_nmos", "XMN20 Q slave_n VSS VSS nokit_nmos"),
    "garbled": ("XMN20 Q slave_n VSS VSS sg13_hv_nmos w=0.9u", "XMN20 Q slave_n w=0.9u"),
}


@pytest.mark.parametrize("kind", BROKEN)
def test_failed_ngspice_run_fails_the_search(corner, tmp_path, kind):
    path = broken(tmp_path, *BROKEN[kind])
    strikes = rad.latch_strikes(cells.generator(CELL), path, corner)
    with pytest.raises(Error, match="ngspice"):
        rad.critical_charges(strikes, tmp_path / "strikes")


def test_bench_with_a_failed_run_writes_no_value(corner, tmp_path):
    path = broken(tmp_path, *BROKEN["nokit_model"])
    header = tmp_path / "header.spice"
    header.write_text(corner.header())
    folder = tmp_path / "dffr_seu"
    folder.mkdir()
    strike = {f"SIGNOFF_{key.upper()}": f"{corner.params[key]:g}" for key in ("strike_fc", "strike_rise_ps", "strike_fall_ps")}
    settings = {
        **strike,
        "SIGNOFF_CORNER": CORNER,
        "SIGNOFF_VDD": f"{corner.vdd:g}",
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(path),
        "SIGNOFF_DIR": str(folder),
    }
    done = guvora("bench", "dffr_seu", environment={**os.environ, **settings})
    assert done.returncode == 2, done.stdout + done.stderr
    assert "ngspice" in done.stderr and done.stderr.count("\n") == 1
    assert "qcrit_min_fc" not in done.stdout
    assert not (folder / "dffr_seu.txt").exists()


# node choice and polarity
def test_latch_strikes_cover_both_latches_in_their_hold_phase(corner):
    strikes = rad.latch_strikes(cells.generator(CELL), SCHEMATIC, corner)
    found = sorted((strike.node, strike.stored, strike.phase, direction) for strike, direction in strikes)
    wanted = []
    for stored in (0, 1):
        for true, phase in (("master", 0.25), ("slave", 0.75)):
            wanted.append((true, stored, phase, "down" if stored else "up"))
            wanted.append((f"{true}_n", stored, phase, "up" if stored else "down"))
    assert found == sorted(wanted)
    assert {strike.ports for strike, _ in strikes} == {("D", "CLK", "RESET_B", "Q", "VDD", "VSS")}


def test_fixed_strike_shares_the_bisection_circuit_and_setting(corner):
    strike, direction = rad.latch_strikes(cells.generator(CELL), SCHEMATIC, corner)[0]
    strike = dataclasses.replace(strike, options="method=trap reltol=1e-3", max_step=0.05)
    bisection, fixed = strike.deck(direction), strike.fixed_deck(direction, 46e-15)
    body = [deck[deck.index("\n") : deck.index("\nlet lo" if deck is bisection else "\nset wr_singlescale")] for deck in (bisection, fixed)]
    assert body[0] == body[1]
    assert ".option method=trap reltol=1e-3\n" in body[0] and "tran 0.05n " in bisection and "tran 0.05n " in fixed
    assert [line for line in bisection.splitlines() if line.startswith("compose")] == [line for line in fixed.splitlines() if line.startswith("compose")]
    assert "alter @istrike[pwl] = times + 4.6e-14 * shape" in fixed and f"wrdata strike.txt v(xdut.{strike.node}) v(q)" in fixed


@pytest.mark.parametrize(
    "charges, name",
    [
        ({("slave", 1, 0.75): 55.9e-15, ("master", 0, 0.25): 92.6e-15}, ("slave", 1, 0.75)),
        ({("master", 0, 0.25): 92.6e-15, ("slave", 1, 0.75): 55.9e-15}, ("slave", 1, 0.75)),
        ({("slave", 1, 0.75): 92.6e-15, ("master", 0, 0.25): 55.9e-15}, ("master", 0, 0.25)),
        ({("master", 0, 0.25): 55.9e-15, ("slave", 1, 0.75): 92.6e-15}, ("master", 0, 0.25)),
    ],
)
def test_least_picks_the_smaller_in_either_order(charges, name):
    assert rad.least(charges) == (name, charges[name])


def test_least_of_nothing_fails():
    with pytest.raises(Error, match="no critical charge"):
        rad.least({})


def test_nodes_of_a_written_netlist(tmp_path):
    path = tmp_path / "nand2.spice"
    path.write_text(WRITTEN)
    assert rad.nodes(path, "NAND2") == [rad.Node("Y", True, True), rad.Node("keep", False, True), rad.Node("mid", True, False)]


def test_nodes_of_the_schematic_hold_both_latches():
    found = {node.name: node for node in rad.nodes(SCHEMATIC, CELL)}
    for name in ("master", "master_n", "slave", "slave_n", "Q"):
        assert (found[name].n_diffusion, found[name].p_diffusion) == (True, True)
    assert not {"D", "CLK", "RESET_B", "VDD", "VSS"} & set(found)
    assert (found["n1a"].n_diffusion, found["n1a"].p_diffusion) == (True, False)


@pytest.mark.parametrize(
    "line",
    ["XMN0 Y A mid", "XMN0 Y A mid VSS w=0.6u l=0.6u", "XMN0 Y A mid VSS sg13_hv_nmos sg13_hv_pmos"],
    ids=["short", "no_model", "two_models"],
)
def test_nodes_refuse_a_garbled_device_line(tmp_path, line):
    path = tmp_path / "nand2.spice"
    path.write_text(WRITTEN.replace("XMN0 Y A mid VSS sg13_hv_nmos w=0.6u l=0.6u", line))
    with pytest.raises(Error, match="cannot read the device line"):
        rad.nodes(path, "NAND2")


@pytest.mark.parametrize("cell, message", [("NAND3", "holds no .subckt NAND3"), ("EMPTY", "has no device")])
def test_nodes_need_the_subckt_and_a_device(tmp_path, cell, message):
    path = tmp_path / "nand2.spice"
    path.write_text(WRITTEN + ".subckt EMPTY A VDD VSS\nC0 A VSS 1f\n.ends EMPTY\n")
    with pytest.raises(Error, match=message):
        rad.nodes(path, cell)


def test_nodes_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(Error, match="no netlist"):
        rad.nodes(tmp_path / "none.spice", "NAND2")


@pytest.mark.parametrize(
    "n, p, level, direction",
    [
        (True, False, VDD, "down"),
        (False, True, VDD, None),
        (False, True, 0.0, "up"),
        (True, False, 0.0, None),
        (True, True, 0.9 * VDD + 0.01, "down"),
        (True, True, 0.1 * VDD - 0.01, "up"),
    ],
)
def test_polarity_of_each_case(n, p, level, direction):
    assert rad.polarity(rad.Node("x", n, p), level, VDD) == direction


@pytest.mark.parametrize("level", [0.9 * VDD - 0.01, VDD / 2, 0.1 * VDD + 0.01])
def test_polarity_between_the_rails_fails(level):
    with pytest.raises(Error, match="between the rails"):
        rad.polarity(rad.Node("x", True, True), level, VDD)


# second method
@pytest.fixture(scope="module")
def sweep(slave, tmp_path_factory):
    strike, direction = slave
    runs = [("istrike", strike.phase, charge * 1e-15) for charge in SWEEP_FC]
    found = fixed_charges(strike, direction, runs, tmp_path_factory.mktemp("sweep") / "run")
    return [rad.upset(qout, strike.stored, strike.vdd) for qout, _ in found]


def test_sweep_agrees_with_the_bisection(sweep, bisection):
    log, charge, _ = bisection
    first = sweep.index(True)
    assert 0 < first and all(sweep[first:]) and not any(sweep[:first]), sweep

    # both brackets hold the critical charge, so they must overlap
    low, high = bracket_of(log)
    assert SWEEP_FC[first - 1] * 1e-15 < high
    assert SWEEP_FC[first] * 1e-15 > low
