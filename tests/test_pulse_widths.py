"""Minimum pulse widths of DFFR_X1 against a sweep of the width at the typical corner."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

import libertyfile
from conftest import CASES
from guvora import Error, corners, tools
from guvora.benches import grid as grids
from guvora.benches import waveform
from guvora.benches.sequential import every_crossing

CELL = "DFFR_X1"
CORNER = "typ_3p3V_25C"
COLUMNS = ["v(clk)", "v(reset_b)", "v(q)"]

# sweep layout, in ns
START = 0.2
GAP = 0.8
SETTLE = 1.0
MAX_STEP = 0.02
OPTIONS = "method=gear reltol=1e-4 noinit klu"
SPACING = 0.01
COUNT = 16

# share of the swing within which Q must sit before the pulse and end after it
SETTLED = 0.01
ENDS = 0.1


@dataclass(frozen=True)
class Kind:
    """Levels at time 0 under the clear, the pins that toggle in turn before the pulse, the pulse pin, Q before and
    after the pulse, the pulse edge that starts the CLK to Q delay (None where only Q's level counts) and the first
    width of the sweep in ns."""

    start: tuple
    history: tuple
    pin: str
    before: int
    after: int
    reference: int
    first: float


# Each sweep covers 150 ps around the width it expects, because 16 widths across the whole bracket would be too
# coarse to tell. A sweep that no longer straddles its width fails, and its first width must then be moved.
KINDS = {
    "clock_high": Kind((("RESET_B", 0), ("CLK", 0), ("D", 1)), ("RESET_B",), "CLK", 0, 1, 0, 0.18),
    "clock_low": Kind((("RESET_B", 0), ("CLK", 1), ("D", 1)), ("RESET_B",), "CLK", 0, 1, 1, 0.47),
    "reset_clock_low": Kind((("RESET_B", 0), ("CLK", 0), ("D", 1)), ("RESET_B", "CLK", "CLK"), "RESET_B", 1, 0, None, 0.22),
    "reset_clock_high": Kind((("RESET_B", 0), ("CLK", 0), ("D", 1)), ("RESET_B", "CLK"), "RESET_B", 1, 0, None, 0.15),
}


@pytest.fixture(scope="module")
def grid():
    return grids.load()


@pytest.fixture(scope="module")
def typ():
    return corners.select([CORNER])[0]


def widths(kind):
    return [round(KINDS[kind].first + index * SPACING, 6) for index in range(COUNT)]


def tolerance(grid):
    """One sweep spacing plus the last bracket of the class's bisection, in s.

    The class's width lies within its last bracket of the true one and the sweep's within one spacing above it. The
    sum leaves room for the different time steps and histories of the two decks.
    """
    s = grid.sequential
    low, high = s.pulse_bracket
    return (SPACING + (high - low) / 2**s.steps) * 1e-9


# deck
def edge_shape(grid, slew):
    """Times in ns from the 50% crossing and shares of the swing of the library's input edge."""
    times, shares = grid.edge(slew)
    return times - float(np.interp(grid.delay, shares, times)), shares


def source(level, edges, shape, vdd):
    times, shares = shape
    points = [(0.0, level)]
    for at in sorted(edges):
        rising = not points[-1][1]
        points += [(at + time, share if rising else 1 - share) for time, share in zip(times, shares)]
    stamps = [time for time, _ in points]
    if len(stamps) > 1 and stamps[1] <= 0 or any(b <= a for a, b in zip(stamps, stamps[1:])):
        raise Error(f"the edges at {', '.join(f'{at:g}' for at in sorted(edges))} ns overlap or start before the run")
    return " ".join(f"{time:.7g}n {vdd * value:.6g}" for time, value in points)


def layout(kind, width):
    """The 50% time of every edge by pin, the pulse edges and the end of one run, in ns."""
    spec = KINDS[kind]
    edges = {pin: [] for pin, _ in spec.start}
    at = START
    for pin in spec.history:
        edges[pin].append(at)
        at += GAP
    pulse = (at, at + width)
    edges[spec.pin] += list(pulse)
    return edges, pulse, pulse[1] + SETTLE


def sweep_deck(kind, netlist, corner, grid, runs):
    """One ngspice run of a transient per width in runs, each writing runK.txt."""
    spec = KINDS[kind]
    shape = edge_shape(grid, grid.sequential.pulse_slew)
    lines = [f"* {CELL} {kind} pulse sweep, {corner.name}", corner.header().rstrip(), f".include {Path(netlist).resolve()}"]
    lines += [f"xdut d clk reset_b q vdd vss {CELL}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin, _ in spec.start]
    lines += [f"cq q 0 {grid.sequential.load:g}p", f".option {OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(COLUMNS)}"]
    for index, width in enumerate(runs):
        edges, _, end = layout(kind, width)
        lines += [f"alter @vin_{pin.lower()}[pwl] = [ {source(level, edges[pin], shape, corner.vdd)} ]" for pin, level in spec.start]
        lines += [f"tran {MAX_STEP:g}n {end:.6g}n 0 {MAX_STEP:g}n", f"wrdata run{index}.txt {' '.join(COLUMNS)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(f"run{index}.txt" for index in range(len(runs)))


# judging


def judge(wave, kind, width, vdd, shape, limit=None):
    """(passes, CLK to Q delay in s or None) of one run; an error when Q is off its rail before the pulse."""
    spec = KINDS[kind]
    _, pulse, _ = layout(kind, width)
    time, q = wave["time"], wave["v(q)"]
    begin = (pulse[0] + shape[0][0]) * 1e-9
    level = float(np.interp(begin, time, q))
    if abs(level - spec.before * vdd) > SETTLED * vdd:
        raise Error(f"{kind} at {width:g} ns: Q sits at {level:.3f} V before the pulse, not at {spec.before * vdd:g} V")
    found = every_crossing(time, q, vdd / 2, begin)
    works = len(found) == 1 and found[0][1] == bool(spec.after) and abs(q[-1] - spec.after * vdd) <= ENDS * vdd
    if spec.reference is None:
        return works, None
    delay = found[0][0] - pulse[spec.reference] * 1e-9 if works else None
    return works and (limit is None or delay <= limit), delay


def least_passing(points):
    """The least width in s above the largest failing one, from (width, passes) in any order."""
    points = sorted(points)
    if not points:
        raise Error("the sweep has no runs")
    failed = [index for index, (_, passes) in enumerate(points) if not passes]
    if not failed:
        raise Error("the sweep never fails, so it does not reach the least width")
    if failed[-1] == len(points) - 1:
        raise Error(f"the sweep fails at its widest, {points[-1][0] * 1e9:g} ns")
    return points[failed[-1] + 1][0]


def larger(widths):
    """(case, width) of the larger of {case: width}."""
    case = max(widths, key=widths.get)
    return case, widths[case]


def sweep(kind, netlist, corner, grid, folder, runs=None):
    """The least passing width of kind in s, from one ngspice run of the reference width and the sweep."""
    s = grid.sequential
    runs = list(runs or widths(kind))
    if not Path(netlist).is_file():
        raise Error(f"no netlist {netlist}")
    far = s.pulse_bracket[1] + s.far
    deck, outputs = sweep_deck(kind, netlist, corner, grid, [far] + runs)
    tools.ngspice(deck, folder, outputs)
    return read_sweep(kind, folder, corner, grid, runs)


def read_sweep(kind, folder, corner, grid, runs):
    shape = edge_shape(grid, grid.sequential.pulse_slew)
    far = grid.sequential.pulse_bracket[1] + grid.sequential.far
    limit = None
    if KINDS[kind].reference is not None:
        works, delay = judge(waveform.read(Path(folder) / "run0.txt", COLUMNS), kind, far, corner.vdd, shape)
        if not works:
            raise Error(f"{kind} fails with the width far away ({folder})")
        limit = (1 + grid.sequential.pushout) * delay
    points = []
    for index, width in enumerate(runs, start=1):
        works, _ = judge(waveform.read(Path(folder) / f"run{index}.txt", COLUMNS), kind, width, corner.vdd, shape, limit)
        points.append((width * 1e-9, works))
    try:
        return least_passing(points)
    except Error as error:
        raise Error(f"{kind} from {runs[0]:g} to {runs[-1]:g} ns: {error}") from None


# the class's figures and the Liberty of the built copy
def extracted(built):
    path = built / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        raise Error(f"no extracted netlist {path}")
    return path


def class_widths(built, netlist):
    """The width of each kind in s from the figures of make lib, which must name netlist."""
    path = built / "build" / "char" / CORNER / CELL / "figures.json"
    try:
        data = json.loads(path.read_text())
        named, pulse, detail = data["netlist"], data["pulse_s"], data["pulse_detail_s"]["RESET_B/low"]
        found = {
            "clock_high": pulse["CLK/high"],
            "clock_low": pulse["CLK/low"],
            "reset_clock_low": detail["clk_low"],
            "reset_clock_high": detail["clk_high"],
        }
    except OSError:
        raise Error(f"no figures {path}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise Error(f"{path} holds no pulse width {error}") from None
    if Path(named).resolve() != Path(netlist).resolve():
        raise Error(f"{path} was measured on {named}, not on {netlist}")
    for kind, width in found.items():
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
            raise Error(f"{path}: {kind} width is {width!r}")
    return found


def published(built):
    """min_pulse_width_low of RESET_B in s from the copy's Liberty."""
    path = built / "build" / "views" / f"guvora_{CORNER}.lib"
    if not path.is_file():
        raise Error(f"no Liberty {path}")
    library = libertyfile.parse(path.read_text())
    if library.attributes.get("time_unit") != "1ns":
        raise Error(f"{path}: time_unit is {library.attributes.get('time_unit')!r}, not 1ns")
    pin = library.one("cell", CELL).one("pin", "RESET_B")
    try:
        return float(pin.attributes["min_pulse_width_low"]) * 1e-9
    except (KeyError, ValueError):
        raise Error(f"{path}: pin RESET_B of {CELL} gives no min_pulse_width_low") from None


# sweeps on the built copy
@pytest.fixture(scope="module")
def netlist(built):
    return extracted(built)


@pytest.fixture(scope="module")
def measured(built, netlist):
    return class_widths(built, netlist)


@pytest.fixture(scope="module")
def swept(netlist, typ, grid, tmp_path_factory):
    found = {}

    def width(kind):
        if kind not in found:
            found[kind] = sweep(kind, netlist, typ, grid, tmp_path_factory.mktemp(f"sweep_{kind}"))
        return found[kind]

    return width


def test_tolerance_stays_within_20_ps(grid):
    assert tolerance(grid) <= 20e-12


@pytest.mark.parametrize("kind", KINDS)
def test_pulse_width_agrees_with_a_sweep(kind, swept, measured, grid):
    width = swept(kind)
    assert abs(measured[kind] - width) <= tolerance(grid), f"{kind}: class {measured[kind] * 1e12:.1f} ps, sweep {width * 1e12:.1f} ps"


def test_reset_width_depends_on_the_clock_level(swept, measured, built, grid):
    sweeps = {level: swept(f"reset_clock_{level}") for level in ("low", "high")}
    classes = {level: measured[f"reset_clock_{level}"] for level in ("low", "high")}
    for pair in (sweeps, classes):
        assert abs(pair["low"] - pair["high"]) > tolerance(grid), pair
    level, width = larger(classes)
    assert larger(sweeps)[0] == level
    assert published(built) == pytest.approx(width, rel=1e-5)
    assert abs(published(built) - larger(sweeps)[1]) <= tolerance(grid)


# the sweep's own parts
def synthetic(kind, width, vdd, shape, q_at, q_end=None, glitch=False):
    """Waveform of one run with Q moving from its level before the pulse at q_at (ns), ending at q_end (V)."""
    spec = KINDS[kind]
    _, _, end = layout(kind, width)
    time = np.linspace(0, end, 4001) * 1e-9
    q = np.where(time < q_at * 1e-9, spec.before, spec.after) * vdd
    if q_end is not None:
        q = np.where(time > (q_at + 0.3) * 1e-9, q_end, q)
    if glitch:
        q = np.where((time > (q_at + 0.2) * 1e-9) & (time < (q_at + 0.3) * 1e-9), spec.before * vdd, q)
    return {"time": time, "v(clk)": np.zeros_like(time), "v(reset_b)": np.zeros_like(time), "v(q)": q}


@pytest.mark.parametrize("late, passes", [(0.0, True), (0.002, False)])
def test_push_out_limit(grid, typ, late, passes):
    shape = edge_shape(grid, 0.03)
    _, pulse, _ = layout("clock_low", 0.6)
    wave = synthetic("clock_low", 0.6, typ.vdd, shape, pulse[1] + 0.5 + late)
    works, delay = judge(wave, "clock_low", 0.6, typ.vdd, shape, limit=0.5005e-9)
    assert works == passes and delay == pytest.approx((0.5 + late) * 1e-9, abs=1e-12)


@pytest.mark.parametrize("q_end, passes", [(0.32, True), (0.34, False)])
def test_q_must_end_at_its_rail(grid, typ, q_end, passes):
    shape = edge_shape(grid, 0.03)
    _, pulse, _ = layout("reset_clock_high", 0.5)
    wave = synthetic("reset_clock_high", 0.5, typ.vdd, shape, pulse[0] + 0.3, q_end=q_end)
    assert judge(wave, "reset_clock_high", 0.5, typ.vdd, shape) == (passes, None)


def test_a_glitch_or_no_move_fails(grid, typ):
    shape = edge_shape(grid, 0.03)
    _, pulse, _ = layout("reset_clock_low", 0.3)
    assert judge(synthetic("reset_clock_low", 0.3, typ.vdd, shape, pulse[1] + 0.2), "reset_clock_low", 0.3, typ.vdd, shape)[0]
    glitch = synthetic("reset_clock_low", 0.3, typ.vdd, shape, pulse[1] + 0.2, glitch=True)
    assert not judge(glitch, "reset_clock_low", 0.3, typ.vdd, shape)[0]
    still = synthetic("reset_clock_low", 0.3, typ.vdd, shape, 100.0)
    assert not judge(still, "reset_clock_low", 0.3, typ.vdd, shape)[0]


def test_q_off_its_rail_before_the_pulse_fails(grid, typ):
    shape = edge_shape(grid, 0.03)
    _, pulse, _ = layout("clock_high", 0.3)
    wave = synthetic("clock_high", 0.3, typ.vdd, shape, pulse[0] + 0.5)
    for offset, works in ((0.032, True), (0.034, False)):
        wave["v(q)"] = np.where(wave["time"] < pulse[0] * 1e-9, offset, wave["v(q)"])
        if works:
            assert judge(wave, "clock_high", 0.3, typ.vdd, shape)[0]
        else:
            with pytest.raises(Error, match="Q sits at 0.034 V before the pulse, not at 0 V"):
                judge(wave, "clock_high", 0.3, typ.vdd, shape)


def test_least_passing_width_in_any_order():
    points = [(0.20, False), (0.22, True), (0.24, False), (0.26, True), (0.28, True)]
    # a pass below a failure does not count
    assert least_passing(points) == least_passing(points[::-1]) == 0.26


@pytest.mark.parametrize("passes, message", [(True, "never fails"), (False, "fails at its widest")])
def test_a_sweep_that_never_flips_fails(passes, message):
    with pytest.raises(Error, match=message):
        least_passing([(width * 1e-9, passes) for width in (0.2, 0.3)])


@pytest.mark.parametrize("low, high", [(0.30e-9, 0.46e-9), (0.46e-9, 0.30e-9)])
def test_larger_width_in_either_order(low, high):
    assert larger({"low": low, "high": high}) == (("low", low) if low > high else ("high", high))


def test_a_missing_or_garbled_run_fails(tmp_path, grid, typ):
    runs = [0.3, 0.4]
    for index in range(len(runs) + 1):
        (tmp_path / f"run{index}.txt").write_text("time v(clk) v(reset_b) v(q)\n0 0 0 0\n1e-9 0 0 x\n")
    with pytest.raises(Error, match="not numbers"):
        read_sweep("reset_clock_low", tmp_path, typ, grid, runs)
    for index in range(len(runs) + 1):
        (tmp_path / f"run{index}.txt").unlink()
    with pytest.raises(Error, match="no waveform"):
        read_sweep("reset_clock_low", tmp_path, typ, grid, runs)


def test_a_width_shorter_than_its_edges_is_refused(grid, typ, tmp_path):
    with pytest.raises(Error, match="overlap"):
        sweep_deck("clock_high", tmp_path / "absent.spice", typ, grid, [0.3, 0.05])


def test_a_run_that_stops_fails(tmp_path, grid, typ):
    broken = tmp_path / "dffr_x1_broken.spice"
    broken.write_text((CASES / "dffr_x1_schematic.spice").read_text().replace("sg13_hv_nmos", "nokit_nmos", 1))
    with pytest.raises(Error, match="ngspice"):
        sweep("clock_high", broken, typ, grid, tmp_path / "run", runs=[0.3])
    with pytest.raises(Error, match="no netlist"):
        sweep("clock_high", tmp_path / "absent.spice", typ, grid, tmp_path / "run", runs=[0.3])


def test_figures_of_another_netlist_or_none_fail(tmp_path):
    folder = tmp_path / "build" / "char" / CORNER / CELL
    folder.mkdir(parents=True)
    path = tmp_path / "build" / "extracted" / f"{CELL}.spice"
    with pytest.raises(Error, match="no extracted netlist"):
        extracted(tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(".subckt DFFR_X1 D CLK RESET_B Q VDD VSS\n.ends\n")
    with pytest.raises(Error, match="no figures"):
        class_widths(tmp_path, path)
    figures = {"netlist": str(tmp_path / "other.spice"), "pulse_s": {"CLK/high": 2.5e-10, "CLK/low": 6.2e-10}}
    (folder / "figures.json").write_text(json.dumps(figures))
    with pytest.raises(Error, match="holds no pulse width"):
        class_widths(tmp_path, path)
    figures["pulse_detail_s"] = {"RESET_B/low": {"clk_low": 3.0e-10, "clk_high": 4.7e-10}}
    (folder / "figures.json").write_text(json.dumps(figures))
    with pytest.raises(Error, match="was measured on"):
        class_widths(tmp_path, path)
    figures["netlist"] = str(path)
    (folder / "figures.json").write_text(json.dumps(figures))
    assert class_widths(tmp_path, path)["reset_clock_high"] == 4.7e-10


def test_liberty_without_the_reset_width_fails(tmp_path):
    with pytest.raises(Error, match="no Liberty"):
        published(tmp_path)
    path = tmp_path / "build" / "views" / f"guvora_{CORNER}.lib"
    path.parent.mkdir(parents=True)
    text = 'library (x) {\n  time_unit : "1ns";\n  cell (DFFR_X1) {\n    pin (RESET_B) {\n      direction : input;\n      min_pulse_width_low : 0.465;\n    }\n  }\n}\n'
    path.write_text(text)
    assert published(tmp_path) == pytest.approx(0.465e-9)
    path.write_text(text.replace("      min_pulse_width_low : 0.465;\n", ""))
    with pytest.raises(Error, match="gives no min_pulse_width_low"):
        published(tmp_path)
