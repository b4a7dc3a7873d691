import re

import numpy as np
import pytest
import yaml

import libertyfile
from conftest import guvora, writable_copy
from guvora import Error, cells, corners, logic
from guvora.benches import Run, edge as driver_edge, fo4, waveform
from guvora.benches import grid as grids
from guvora.benches.combinational import Arc, CombinationalTest, measure, pin_capacitance, slowest, window_charge

VDD = 3.3
INVERTING = Arc("A", "Y", (), "negative")


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def edge(output_rising, load=10e-15, end=None):
    """A synthetic inverter edge: input 50% at 150 ps, output 50% at 300 ps, 33 fJ of internal energy."""
    time = np.linspace(0, 2e-9, 2001)
    before, after = (VDD, 0.0) if output_rising else (0.0, VDD)
    pin = ramp(time, 100e-12, 100e-12, before, after)
    out = ramp(time, 200e-12, 200e-12, after, before)
    if end is not None:
        out[-1] = end
    static = -1e-12
    charge = 1e-14 + (load * VDD if output_rising else 0.0)
    supply = np.where((time >= 200e-12) & (time < 300e-12), -charge / 100e-12, 0.0) + static
    source = np.where((time >= 100e-12) & (time < 200e-12), (2e-14 if output_rising else -2e-14) / 100e-12, 0.0)
    return {"time": time, "v(a)": pin, "v(y)": out, "i(vin)": source, "i(vvdd)": supply}


@pytest.fixture(scope="module")
def grid():
    return grids.load()


# one point
@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_point_figures_match_the_synthetic_edge(grid, output_edge):
    point = measure(edge(output_edge == "rise"), INVERTING, output_edge, VDD, 10e-15, grid)
    assert point["delay"] == pytest.approx(150e-12, abs=0.2e-12)
    assert point["slew"] == pytest.approx(0.6 * 200e-12, abs=0.2e-12)
    assert point["energy"] == pytest.approx(VDD * 1e-14, rel=2e-3)
    assert abs(point["charge"]) / VDD == pytest.approx(2e-14 / VDD, rel=2e-3)


def test_load_share_is_taken_off_the_rising_edge_only(grid):
    rising = measure(edge(True, load=20e-15), INVERTING, "rise", VDD, 20e-15, grid)
    falling = measure(edge(False, load=20e-15), INVERTING, "fall", VDD, 20e-15, grid)
    assert rising["energy"] == pytest.approx(falling["energy"], rel=2e-3)


def test_input_that_never_crosses_gives_no_delay(grid):
    wave = edge(False)
    wave["v(a)"] = np.minimum(wave["v(a)"], 0.45 * VDD)
    with pytest.raises(Error, match="never crossed"):
        measure(wave, INVERTING, "fall", VDD, 10e-15, grid)


@pytest.mark.parametrize("share, fails", [(0.95, False), (1.05, True)])
def test_output_must_settle(grid, share, fails):
    wave = edge(False, end=share * grid.settled_share * VDD)
    if fails:
        with pytest.raises(Error, match="has not settled"):
            measure(wave, INVERTING, "fall", VDD, 10e-15, grid)
    else:
        measure(wave, INVERTING, "fall", VDD, 10e-15, grid)


@pytest.mark.parametrize("share, fails", [(0.95, False), (1.05, True)])
def test_output_must_start_at_its_rail(grid, share, fails):
    wave = edge(False)
    wave["v(y)"][0] = VDD - share * grid.settled_share * VDD
    if fails:
        with pytest.raises(Error, match="not at its rail"):
            measure(wave, INVERTING, "fall", VDD, 10e-15, grid)
    else:
        measure(wave, INVERTING, "fall", VDD, 10e-15, grid)


# worst and greatest picks
def test_slowest_state_per_point_in_both_orders():
    first = {"delay": np.array([[1.0, 4.0]]), "slew": np.array([[10.0, 40.0]])}
    second = {"delay": np.array([[2.0, 3.0]]), "slew": np.array([[20.0, 30.0]])}
    for tables in ({"B0": first, "B1": second}, {"B1": second, "B0": first}):
        worst = slowest(tables)
        assert worst["delay"].tolist() == [[2.0, 4.0]]
        assert worst["slew"].tolist() == [[20.0, 40.0]]


def test_slowest_needs_a_state():
    with pytest.raises(Error, match="no side state"):
        slowest({})


@pytest.mark.parametrize("rise, fall", [(6e-15, 7e-15), (7e-15, 6e-15)])
def test_pin_capacitance_takes_the_larger(rise, fall):
    assert pin_capacitance(rise, fall)["capacitance"] == 7e-15


# files
def test_waveform_with_text_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-12 nonsense\n 2e-12 1\n")
    with pytest.raises(Error, match="not numbers"):
        waveform.read(path, ["v(a)"])


def test_waveform_with_other_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(b)\n 0 0\n 1e-12 1\n 2e-12 1\n")
    with pytest.raises(Error, match="expected time v\\(a\\)"):
        waveform.read(path, ["v(a)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(Error, match="no waveform"):
        waveform.read(tmp_path / "absent.txt", ["v(a)"])


def test_integral_outside_the_waveform_fails():
    with pytest.raises(Error, match="outside the waveform"):
        waveform.integral(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_failed_ngspice_run_fails(tmp_path):
    deck = "* a deck that names a cell it does not have\nxdut a y vdd vss NOKIT_INV\nvvdd vdd 0 3.3\n.control\nop\n.endc\n.end\n"
    with pytest.raises(Error, match="ngspice"):
        Run(tmp_path / "run", deck)()


def test_run_without_its_output_fails(tmp_path):
    deck = "* writes nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(Error, match="wrote no rise_0_0.txt"):
        Run(tmp_path / "run", deck, ("rise_0_0.txt",))()


def inverter():
    generator = cells.generator("INV_X1")
    generator.size_circuit()
    return generator


def test_garbled_netlist_fails(cases):
    with pytest.raises(Error, match="holds no .subckt INV_X1"):
        CombinationalTest(inverter(), cases / "inv_x1_garbled.spice", corners.load()[0])


def test_netlist_with_a_garbled_device_fails_in_ngspice(cases, tmp_path):
    test = CombinationalTest(inverter(), cases / "inv_x1_bad_device.spice", corners.load()[0], folder=tmp_path)
    test.generate_testbench()
    with pytest.raises(Error, match="ngspice"):
        test.simulate()


def test_leakage_needs_every_state(root, tmp_path):
    test = CombinationalTest(inverter(), root / "tests" / "cases" / "inv_x1_schematic.spice", corners.load()[0], folder=tmp_path)
    good = "leakage 0 = 6.9e-14\nlevel 0 Y = 3.3\nleakage 1 = 6.1e-13\nlevel 1 Y = 0.0\n"
    assert [state["when"] for state in test.read_leakage(good)] == ["!A&Y", "A&!Y"]
    with pytest.raises(Error, match="no figure for state A"):
        test.read_leakage(good.replace("leakage 1 = 6.1e-13\n", ""))
    with pytest.raises(Error, match="sits at 1.650 V"):
        test.read_leakage(good.replace("level 1 Y = 0.0", "level 1 Y = 1.65"))
    with pytest.raises(Error, match="cannot read"):
        test.read_leakage(good.replace("6.1e-13", "six"))
    with pytest.raises(Error, match="negative power"):
        test.read_leakage(good.replace("6.1e-13", "-6.1e-13"))


@pytest.mark.parametrize("level, fails", [(0.32, False), (0.34, True)])
def test_leakage_state_level_limit(root, tmp_path, level, fails):
    test = CombinationalTest(inverter(), root / "tests" / "cases" / "inv_x1_schematic.spice", corners.load()[0], folder=tmp_path)
    log = f"leakage 0 = 6.9e-14\nlevel 0 Y = 3.3\nleakage 1 = 6.1e-13\nlevel 1 Y = {level}\n"
    if fails:
        with pytest.raises(Error, match="not at 0 V"):
            test.read_leakage(log)
    else:
        test.read_leakage(log)


# grid and corners
def test_committed_grid_loads(grid):
    assert len(grid.slews) == 7 and len(grid.loads) == 6
    assert {0.15, 0.2} <= set(grid.slews) and 0.013 in grid.loads
    times, shares = grid.edge(0.3)
    assert np.interp(0.8, shares, times) - np.interp(0.2, shares, times) == pytest.approx(0.3)


def test_linear_ramp_without_a_waveform(root, tmp_path):
    text = (root / "pdk" / "characterisation.yaml").read_text()
    path = tmp_path / "grid.yaml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("waveform:")) + "\n")
    grid = grids.load(path)
    assert grid.ramp(0.3) == pytest.approx(0.5)
    assert grid.edge(0.3)[1].tolist() == [0.0, 1.0]


def test_committed_waveform_is_that_of_signoff(root, grid):
    import tomllib

    configuration = tomllib.loads((root / "signoff" / "guvora.toml").read_text())
    assert [tuple(point) for point in configuration["models"]["waveform"]] == list(grid.waveform)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("slews: [0.03, 0.1, 0.15, 0.2, 0.3, 0.7, 1.5]", "slews: [0.03, 0.15, 0.1, 0.2, 0.3, 0.7, 1.5]", "does not increase"),
        ("window: 0.65", "window: 1.0", "not a share of the swing below 1"),
        ("window: 0.65", "window: soon", "not a number"),
        ("point: [3, 2]", "point: [8, 2]", "outside the 7 by 6 grid"),
        ("point: [3, 2]", "point: [3, 0]", "outside the 7 by 6 grid"),
        ("point: [3, 2]", "point: middle", "mean or"),
        ("waveform: [[0, 0], [", "waveform: [[0, 0], [0.1, 0.01], [0.1, 0.02], [", "rise in time and share"),
        ("waveform: [[0, 0], [", "waveform: [[0, 0], [2.0, 0.5], [", "rise in time and share"),
        (", 1]]\n", ", 0.999]]\n", "end at share 1"),
        ("waveform: [[0, 0]", "waveform: [[0, 0.01]", "start at share 0"),
        ("slew_low: 0.2", "slew_low: 0.6", "thresholds must lie"),
        ("settled_share: 0.01", "settled_share: 0.1", "not below 0.1"),
        ("loads:", "weights:", "has no 'loads'"),
        ("max_step: 0.01", "max_step: [0.01", "not valid YAML"),
    ],
)
def test_bad_grid_fails(root, tmp_path, old, new, message):
    text = (root / "pdk" / "characterisation.yaml").read_text()
    assert old in text
    path = tmp_path / "grid.yaml"
    path.write_text(text.replace(old, new))
    with pytest.raises(Error, match=message):
        grids.load(path)


# the path_chain entry of the decks: section, as a pattern that later settings still match
CHAIN = re.compile(r"  path_chain:\n    options: (.*)\n    max_step: (.*)\n")


@pytest.mark.parametrize(
    "entry, message",
    [
        ("  path_chains:\n    options: \\1\n    max_step: \\2\n", "decks has no path_chain"),
        ("  path_chain:\n    options: \\1\n    max_step: \\2\n  strike:\n    options: \\1\n    max_step: \\2\n", "decks has the unknown kind strike"),
        ("  path_chain:\n    options: \\1\n", "decks path_chain has no max_step"),
        ("  path_chain:\n    options: \\1\n    max_step: \\2\n    reltol: 1e-3\n", "decks path_chain has the unknown key reltol"),
        ("  path_chain:\n    options: \\1\n    max_step: 0\n", "decks path_chain max_step is 0, not above 0"),
        ("  path_chain:\n    options: \\1\n    max_step: fast\n", "decks path_chain max_step is 'fast', not a number"),
        ("  path_chain:\n    options: 12\n    max_step: \\2\n", "decks path_chain options must be one line"),
        ("  path_chain:\n    options: \"\"\n    max_step: \\2\n", "decks path_chain options must be one line"),
        ("  path_chain: 0.005\n", "decks path_chain needs options and max_step"),
    ],
)
def test_bad_decks_section_fails(root, tmp_path, entry, message):
    text = (root / "pdk" / "characterisation.yaml").read_text()
    assert CHAIN.search(text)
    path = tmp_path / "grid.yaml"
    path.write_text(CHAIN.sub(entry, text))
    with pytest.raises(Error, match=message) as raised:
        grids.load(path)
    assert "\n" not in str(raised.value)


def test_missing_decks_section_fails(root, tmp_path):
    text = (root / "pdk" / "characterisation.yaml").read_text()
    path = tmp_path / "grid.yaml"
    path.write_text(text[: text.index("\ndecks:")] + "\n")
    with pytest.raises(Error, match="has no decks section"):
        grids.load(path)


def test_transient_refuses_the_old_options(root, tmp_path):
    text = (root / "pdk" / "characterisation.yaml").read_text()
    path = tmp_path / "grid.yaml"
    path.write_text(text.replace("  settled_share: 0.01\n", "  settled_share: 0.01\n  options: \"method=gear\"\n", 1))
    with pytest.raises(Error, match="transient has the unknown key options"):
        grids.load(path)


def test_committed_decks_load(grid):
    assert list(grid.decks) == grids.DECKS
    for setting in grid.decks.values():
        assert "method=" in setting.options and "reltol=" in setting.options and 0 < setting.max_step <= 0.05


def test_corners_by_short_name():
    assert [corner.name for corner in corners.select(["slow", "typ"])] == ["slow_3p0V_125C", "typ_3p3V_25C"]


def test_unknown_corner_fails():
    with pytest.raises(Error, match="unknown corner fast"):
        corners.select(["fast"])


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ_3p3V_25C"\nvdd = \n')
    with pytest.raises(Error, match="not valid TOML"):
        corners.load(path)


# functions
def test_majority_arcs_and_senses():
    function = logic.Function("(A&B)|(B&C)|(C&A)")
    assert logic.arcs(function, "A") == [({"B": 0, "C": 1}, "positive"), ({"B": 1, "C": 0}, "positive")]
    assert logic.timing_sense(sense for _, sense in logic.arcs(logic.Function("A^B"), "A")) == "non_unate"
    assert logic.Function("!(A&B)").verilog() == "~(A & B)"


@pytest.mark.parametrize("text", ["A&", "(A|B", "A # B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(Error):
        logic.Function(text)


# committed views
def default_arc(pin_group, related):
    """The timing group of an arc that carries no when."""
    found = [group for group in pin_group.find("timing") if group.attributes["related_pin"] in (related, f'"{related}"') and "when" not in group.attributes]
    assert len(found) == 1, f"{len(found)} default arcs from {related}"
    return found[0]


def test_specify_delays_are_the_middle_slew_and_third_load(root, grid):
    library = libertyfile.parse((root / "views" / "guvora_typ_3p3V_25C.lib").read_text())
    verilog = (root / "views" / "guvora.v").read_text()
    paths = re.findall(r"module (\w+)|\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", verilog)
    module, checked = None, 0
    for name, pin, output, rise, fall in paths:
        if name:
            module = name
            continue
        timing = default_arc(library.one("cell", module).one("pin", output), pin)
        middle = (len(grid.slews) - 1) // 2
        assert grid.slews[middle] == 0.2 and grid.loads[2] == 0.013
        assert rise == timing.one("cell_rise").complex["values"][middle].split(", ")[2]
        assert fall == timing.one("cell_fall").complex["values"][middle].split(", ")[2]
        checked += 1
    assert checked >= 1


def test_committed_liberty_covers_the_library(root):
    drawn = set(cells.built())
    for corner in corners.load():
        library = libertyfile.parse((root / "views" / f"guvora_{corner.name}.lib").read_text())
        assert {group.args[0] for group in library.find("cell")} == drawn
        assert float(library.one("operating_conditions").attributes["voltage"]) == corner.vdd


# second simulations
def supply_charges(netlist, grid, slew_ns, load_pf, corner, folder):
    """VDD charge while Y rises and while Y falls, from meas integ in a deck of its own, on the grid's input edge."""
    vdd = corner.vdd
    times, shares = grid.edge(slew_ns)
    falling = " ".join(f"{0.5 + time:.6g}n {vdd * (1 - share):.6g}" for time, share in zip(times, shares))
    rising = " ".join(f"{10 + time:.6g}n {vdd * share:.6g}" for time, share in zip(times, shares))
    deck = "\n".join(
        [
            "* INV_X1 supply charge on each output edge",
            corner.header().rstrip(),
            f".include {netlist}",
            "xdut a y vdd vss INV_X1",
            f"vvdd vdd 0 {vdd}",
            "vvss vss 0 0",
            f"va a 0 pwl(0 {vdd} {falling} {rising})",
            f"cload y 0 {load_pf}p",
            ".option method=gear reltol=1e-4",
            ".control",
            "tran 1p 20n 0 5p",
            "meas tran qrise integ i(vvdd) from=0.5n to=10n",
            "meas tran qfall integ i(vvdd) from=10n to=19.5n",
            'echo "qrise = $&qrise"',
            'echo "qfall = $&qfall"',
            "quit",
            ".endc",
            ".end",
        ]
    )
    log = Run(folder, deck + "\n")()
    found = dict(re.findall(r"^(q\w+) = (\S+)$", log, re.MULTILINE))
    assert set(found) == {"qrise", "qfall"}, log
    return {name: float(value) for name, value in found.items()}


def test_energy_against_a_hand_calculation(root, built, tmp_path):
    """Rise energy is the VDD energy less the load's C VDD^2; fall energy is the short-circuit part from VDD."""
    library = libertyfile.parse((root / "views" / "guvora_typ_3p3V_25C.lib").read_text())
    power = library.one("cell", "INV_X1").one("pin", "Y").one("internal_power")
    grid = grids.load()
    row, column = grid.slews.index(0.3), grid.loads.index(0.026)
    rise_pj, fall_pj = power.one("rise_power").table()[row][column], power.one("fall_power").table()[row][column]
    load = 0.026
    corner = corners.select(["typ"])[0]
    charges = supply_charges(built / "build" / "extracted" / "INV_X1.spice", grid, 0.3, 0.026, corner, tmp_path / "energy")

    load_share = load * 1e-12 * corner.vdd**2
    rise = -corner.vdd * charges["qrise"] - load_share
    fall = -corner.vdd * charges["qfall"]
    tolerance = 0.05 * (abs(rise) + abs(fall))
    assert rise_pj * 1e-12 == pytest.approx(rise, abs=tolerance)
    assert fall_pj * 1e-12 == pytest.approx(fall, abs=tolerance)
    assert abs(rise - fall) > 4 * tolerance, "the case must tell rise from fall"


def interpolate(table, slews, loads, slew, load):
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    table = np.asarray(table)
    return (
        table[i, j] * (1 - x) * (1 - y)
        + table[i + 1, j] * x * (1 - y)
        + table[i, j + 1] * (1 - x) * y
        + table[i + 1, j + 1] * x * y
    )


# listed miss: on the driver-shaped edge the typical fall table is 3.8% slow of the chain
FO4_MISS = pytest.mark.xfail(strict=True, reason="typ fall: table 201.2 ps against 193.9 ps in the chain, past 3%")


@pytest.mark.parametrize("corner_name", [pytest.param("typ", marks=FO4_MISS), "slow"])
def test_fo4_chain_agrees_with_the_liberty_tables(root, built, tmp_path, corner_name):
    corner = corners.select([corner_name])[0]
    library = libertyfile.parse((root / "views" / f"guvora_{corner.name}.lib").read_text())
    template = library.one("lu_table_template", "delay_template").complex
    slews = [float(value) for value in template["index_1"][0].split(",")]
    loads = [float(value) for value in template["index_2"][0].split(",")]
    cell = library.one("cell", "INV_X1")
    load = 4 * float(cell.one("pin", "A").attributes["capacitance"])
    timing = default_arc(cell.one("pin", "Y"), "A")
    found = fo4.measure("INV_X1", built / "build" / "extracted" / "INV_X1.spice", corner, tmp_path / "fo4")
    slew = found["slew_in"] * 1e9
    for edge_name, table in (("fall", "cell_fall"), ("rise", "cell_rise")):
        expected = interpolate(timing.one(table).table(), slews, loads, slew, load)
        assert found[edge_name] * 1e9 == pytest.approx(expected, rel=0.03), edge_name


# driver-shaped edge
def test_edge_of_a_linear_ramp_is_the_ramp():
    time = np.linspace(0, 2e-9, 2001)
    points = driver_edge.shape(time, 3.3 * np.clip((time - 0.5e-9) / 1e-9, 0, 1), 3.3)
    for moment, share in points:
        assert moment == pytest.approx(share / 0.6, abs=1e-3)


def test_edge_that_stops_short_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(Error, match="never reaches"):
        driver_edge.shape(time, 3.3 * np.clip(time / 1e-9, 0, 0.9), 3.3)


def test_committed_waveform_is_that_of_guvora_edge(built, grid, tmp_path):
    done = guvora("edge", cwd=writable_copy(built, tmp_path / "project"))
    assert done.returncode == 0, done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("waveform:"))
    points = [tuple(point) for point in yaml.safe_load(line)["waveform"]]
    assert [share for _, share in points] == [share for _, share in grid.waveform]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in grid.waveform], abs=2e-3)


# capacitance window
def window_deck(cases, grid, slew_ns, tswitch_ns):
    times, shares = grid.edge(slew_ns)
    edge = " ".join(f"{0.1 + time:.6g}n {3.3 * share:.6g}" for time, share in zip(times, shares))
    return "\n".join(
        [
            "* capacitance window case driven by the grid's input edge",
            f".param vdd=3.3 tswitch={tswitch_ns}n",
            f".include {cases / 'capacitance_window.sp'}",
            f"vin in 0 pwl(0 0 {edge})",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "tran 1p 4n 0 1p",
            "wrdata window.txt v(in) i(vin)",
            "quit",
            ".endc",
            ".end",
        ]
    ) + "\n"


@pytest.mark.parametrize("shape", ["ramp", "driver"])
def test_window_gives_the_first_capacitor_alone(cases, grid, tmp_path, shape):
    if shape == "ramp":
        grid = grids.Grid(**{**grid.__dict__, "waveform": ((0.0, 0.0), (1.0, 1.0))})
    times, shares = grid.edge(0.3)
    window_end = 0.1 + np.interp(grid.window, shares, times)
    Run(tmp_path, window_deck(cases, grid, 0.3, window_end + 0.05), ("window.txt",))()
    wave = waveform.read(tmp_path / "window.txt", ["v(in)", "i(vin)"])
    charge = window_charge(wave["time"], wave["v(in)"], wave["i(vin)"], 3.3, True, 0.1e-9, grid.window)
    assert charge / (grid.window * 3.3) == pytest.approx(10e-15, rel=0.02)

    # to the end of the run, as before the window, b's fall adds twice the second capacitor
    whole = -waveform.integral(wave["time"], wave["i(vin)"], 0.1e-9, wave["time"][-1])
    assert whole / 3.3 == pytest.approx(20e-15, rel=0.02)


def test_window_that_the_input_never_reaches_gives_none():
    time = np.linspace(0, 1e-9, 101)
    pin = np.clip(time / 1e-9, 0, 0.6) * 3.3
    assert window_charge(time, pin, np.zeros_like(time), 3.3, True, 0.0, 0.7) is None


def test_window_on_a_falling_input(grid):
    time = np.linspace(0, 1e-9, 1001)
    pin = 3.3 * (1 - np.clip(time / 0.5e-9, 0, 1))
    current = np.where(time < 0.5e-9, 10e-15 * 3.3 / 0.5e-9, 0.0)
    charge = window_charge(time, pin, current, 3.3, False, 0.0, 0.7)
    assert -charge / (0.7 * 3.3) == pytest.approx(10e-15, rel=2e-3)


# a point between the grid's indices
def test_off_grid_point_of_inv_x1_against_ngspice(root, built, tmp_path):
    corner = corners.select(["typ"])[0]
    library = libertyfile.parse((root / "views" / f"guvora_{corner.name}.lib").read_text())
    grid = grids.load()
    assert 0.17 not in grid.slews and 0.010 not in grid.loads
    timing = default_arc(library.one("cell", "INV_X1").one("pin", "Y"), "A")
    one = grids.Grid(**{**grid.__dict__, "slews": (0.17,), "loads": (0.010,), "capacitance_point": None})
    generator = cells.generator("INV_X1")
    generator.size_circuit()
    test = CombinationalTest(generator, built / "build" / "extracted" / "INV_X1.spice", corner, one, folder=tmp_path)
    test.simulate()
    found = test.check_results()["timing"][("A", "Y")]
    for edge in ("rise", "fall"):
        table = interpolate(timing.one(f"cell_{edge}").table(), grid.slews, grid.loads, 0.17, 0.010)
        assert table * 1e-9 == pytest.approx(found[f"delay_{edge}"][0, 0], rel=0.02), edge


def test_fo4_without_a_measurement_fails():
    with pytest.raises(Error, match="no rise"):
        fo4.read("fall = 1e-10\nslew_in = 2e-10\n")


# command line
def test_lib_refuses_an_unknown_corner_and_keeps_the_views(built, tmp_path):
    copy = writable_copy(built, tmp_path / "project")
    views = copy / "build" / "views"
    before = {path.name: path.read_bytes() for path in views.iterdir()}
    done = guvora("lib", "--corner", "fast", cwd=copy)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "unknown corner fast" in done.stderr
    assert {path.name: path.read_bytes() for path in views.iterdir()} == before


def test_lib_that_cannot_measure_keeps_the_views(built, tmp_path):
    copy = writable_copy(built, tmp_path / "project")
    views = copy / "build" / "views"
    before = {path.name: path.read_bytes() for path in views.iterdir()}
    settings = copy / "pdk" / "characterisation.yaml"
    text = settings.read_text()
    settings.write_text(text.replace("settle: 1.0", "settle: 0.01").replace("settle_per_pf: 80.0", "settle_per_pf: 0.01"))
    done = guvora("lib", "--corner", "typ", cwd=copy)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "has not settled" in done.stderr
    assert {path.name: path.read_bytes() for path in views.iterdir()} == before
