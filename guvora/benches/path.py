"""The path test: a chain of INV_X1 and MAJ3_X1 timed by OpenSTA from the Liberty and by ngspice on the extracted cells."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from guvora import Error
from guvora.benches import Run, subckt_ports, waveform
from guvora.files import pending_rows

# limits of the test
PATH_LIMIT = 0.03
STAGE_LIMIT = 0.05

INPUT_SLEW_NS = 0.2
RISE_AT_NS = 0.5
FALL_AT_NS = 12.0
STOP_NS = 24.0


@dataclass(frozen=True)
class Stage:
    name: str
    cell: str
    pin: str
    output: str
    ties: dict = field(default_factory=dict)
    loads: int = 0


# u1 and u4 drive two and three inputs; MAJ3_X1 is passed through A, B and C under both ties of A and B
CHAIN = (
    Stage("u0", "INV_X1", "A", "Y"),
    Stage("u1", "INV_X1", "A", "Y", loads=1),
    Stage("u2", "MAJ3_X1", "A", "X", {"B": 1, "C": 0}),
    Stage("u3", "INV_X1", "A", "Y"),
    Stage("u4", "MAJ3_X1", "A", "X", {"B": 0, "C": 1}, loads=2),
    Stage("u5", "INV_X1", "A", "Y"),
    Stage("u6", "MAJ3_X1", "B", "X", {"A": 1, "C": 0}),
    Stage("u7", "MAJ3_X1", "C", "X", {"A": 0, "B": 1}),
    Stage("u8", "INV_X1", "A", "Y"),
    Stage("u9", "MAJ3_X1", "B", "X", {"A": 0, "C": 1}),
    Stage("u10", "INV_X1", "A", "Y", loads=1),
)

CELLS = ("INV_X1", "MAJ3_X1")


def nets(chain=CHAIN):
    """Input net of each stage, and the chain's output."""
    names = ["in"] + [f"n{index}" for index in range(len(chain) - 1)] + ["out"]
    return names


def verilog(chain=CHAIN):
    names = nets(chain)
    lines = ["module chain (in, hi, lo, out);", "  input in, hi, lo;", "  output out;"]
    lines.append("  wire " + ", ".join(names[1:-1]) + ";")
    for index, stage in enumerate(chain):
        pins = {stage.pin: names[index], stage.output: names[index + 1]}
        pins.update({pin: "hi" if value else "lo" for pin, value in stage.ties.items()})
        connections = ", ".join(f".{pin}({net})" for pin, net in sorted(pins.items()))
        lines.append(f"  {stage.cell} {stage.name} ({connections});")
        for load in range(stage.loads):
            lines.append(f"  INV_X1 {stage.name}_load{load} (.A({names[index + 1]}), .Y({stage.name}_open{load}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(liberty, netlist, slew_ns=INPUT_SLEW_NS):
    return "\n".join(
        [
            f"read_liberty {liberty}",
            f"read_verilog {netlist}",
            "link_design chain",
            "create_clock -name vclk -period 100",
            "set_input_delay 0 -clock vclk [get_ports in]",
            "set_output_delay 0 -clock vclk [get_ports out]",
            f"set_input_transition {slew_ns:g} [get_ports in]",
            "set_load 0 [get_ports out]",
            "set_case_analysis 1 [get_ports hi]",
            "set_case_analysis 0 [get_ports lo]",
            'puts "path rise"',
            "report_checks -rise_from [get_ports in] -to [get_ports out] -fields {slew} -digits 5 -format full",
            'puts "path fall"',
            "report_checks -fall_from [get_ports in] -to [get_ports out] -fields {slew} -digits 5 -format full",
            "",
        ]
    )


PIN_LINE = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def read_sta(log, chain=CHAIN):
    """Delay and output slew of every stage from the two reports, in ns, keyed by the chain's input edge."""
    outputs = {f"{stage.name}/{stage.output}": stage for stage in chain}
    found, edge = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["path"] and len(words) == 2:
            edge = words[1]
            found[edge] = {}
            continue
        match = PIN_LINE.match(line)
        if not match or edge is None:
            continue
        slew, delay, _, mark, pin, cell = match.groups()
        stage = outputs.get(pin)
        if stage is None:
            continue
        if cell != stage.cell:
            raise Error(f"OpenSTA reports {pin} as {cell}, not {stage.cell}")
        found[edge][stage.name] = {"edge": "rise" if mark == "^" else "fall", "delay": float(delay), "slew": float(slew)}
    for edge in ("rise", "fall"):
        stages = found.get(edge)
        if not stages:
            raise Error(f"OpenSTA reports no path from the {edge} of in")
        missing = [stage.name for stage in chain if stage.name not in stages]
        if missing:
            raise Error(f"OpenSTA's path from the {edge} of in misses {', '.join(missing)}")
    return found


def sta(liberty, folder, chain=CHAIN, slew_ns=INPUT_SLEW_NS):
    if shutil.which("sta") is None:
        raise Error("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(verilog(chain))
    (folder / "chain.tcl").write_text(sta_script(Path(liberty).resolve(), (folder / "chain.v").resolve(), slew_ns))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "chain.tcl"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise Error(f"OpenSTA on the chain ran past 300 s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    if done.returncode != 0:
        raise Error(f"OpenSTA stopped with status {done.returncode}, see {folder / 'sta.log'}")
    # sta writes "Warning 1259: ...", openroad "[WARNING STA-1259] ..."
    warning = re.search(r"(?im)^\s*(\[?(warning|error)\b.*)$", log)
    if warning:
        raise Error(f"OpenSTA: {warning.group(1).strip()} ({folder / 'sta.log'})")
    return read_sta(log, chain)


def deck(netlists, corner, grid, chain=CHAIN, slew_ns=INPUT_SLEW_NS):
    """The chain in ngspice, its input rising at RISE_AT_NS and falling at FALL_AT_NS with the library's input edge."""
    names = nets(chain)
    vdd, setting = corner.vdd, grid.decks["path_chain"]
    lines = [f"* path test chain, {corner.name}", corner.header().rstrip()]
    ports = {}
    for cell in CELLS:
        lines.append(f".include {Path(netlists[cell]).resolve()}")
        ports[cell] = subckt_ports(netlists[cell], cell)
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]

    def instance(name, cell, pins):
        pins = {**pins, "VDD": "vdd", "VSS": "vss"}
        missing = set(ports[cell]) - set(pins)
        if missing:
            raise Error(f"the chain leaves {', '.join(sorted(missing))} of {name} ({cell}) open")
        return f"x{name} {' '.join(pins[port] for port in ports[cell])} {cell}"

    for index, stage in enumerate(chain):
        pins = {stage.pin: names[index], stage.output: names[index + 1]}
        pins.update({pin: "vdd" if value else "vss" for pin, value in stage.ties.items()})
        lines.append(instance(stage.name, stage.cell, pins))
        for load in range(stage.loads):
            lines.append(instance(f"{stage.name}_load{load}", "INV_X1", {"A": names[index + 1], "Y": f"{stage.name}_open{load}"}))
    points = edge_points(grid, slew_ns, vdd)
    lines.append(f"vin in 0 pwl({points})")
    lines += [
        f".option {setting.options}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(f'v({net})' for net in names)}",
        f"tran 1p {STOP_NS:g}n 0 {setting.max_step * 1e3:g}p",
        f"wrdata chain.txt {' '.join(f'v({net})' for net in names)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_points(grid, slew_ns, vdd):
    """PWL pairs of one rise at RISE_AT_NS and one fall at FALL_AT_NS, each the shape scaled so 20 to 80% takes slew_ns."""
    times, shares = grid.edge(slew_ns)
    pairs = [(0.0, 0.0)]
    pairs += [(RISE_AT_NS + time, share * vdd) for time, share in zip(times, shares)]
    pairs += [(FALL_AT_NS + time, (1 - share) * vdd) for time, share in zip(times, shares)]
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in pairs)


def read_spice(wave, vdd, grid, chain=CHAIN):
    """Delay and output slew of every stage from the chain's waveform, in ns, keyed by the chain's input edge."""
    names = nets(chain)
    delay, low, high = grid.delay, grid.slew_low, grid.slew_high
    time = wave["time"]
    found = {}
    for edge, after in (("rise", RISE_AT_NS * 1e-9), ("fall", FALL_AT_NS * 1e-9)):
        rising = edge == "rise"
        start = waveform.crossing(time, wave["v(in)"], delay * vdd, rising, after=after)
        if start is None:
            raise Error(f"the chain's input never crosses {delay:.0%} on its {edge}")
        stages = {}
        for index, stage in enumerate(chain):
            inverting = stage.cell == "INV_X1"
            rising = not rising if inverting else rising
            out = wave[f"v({names[index + 1]})"]
            t_out = waveform.crossing(time, out, delay * vdd, rising, after=start)
            t_low = waveform.crossing(time, out, low * vdd, rising, after=after)
            t_high = waveform.crossing(time, out, high * vdd, rising, after=after)
            if None in (t_out, t_low, t_high):
                raise Error(f"{stage.name} ({stage.cell}) never switches after the {edge} of in")
            stages[stage.name] = {"edge": "rise" if rising else "fall", "delay": (t_out - start) * 1e9, "slew": abs(t_high - t_low) * 1e9}
            start = t_out
        found[edge] = stages
    return found


def spice(netlists, corner, grid, folder, chain=CHAIN, slew_ns=INPUT_SLEW_NS):
    names = nets(chain)
    text = deck(netlists, corner, grid, chain, slew_ns)
    Run(Path(folder), text, ("chain.txt",))()
    wave = waveform.read(Path(folder) / "chain.txt", [f"v({net})" for net in names])
    return read_spice(wave, corner.vdd, grid, chain)


def compare(timed, simulated, chain=CHAIN):
    """Rows of stage figures from both tools, and the path of each input edge."""
    rows = []
    for edge in ("rise", "fall"):
        path = {"sta": 0.0, "spice": 0.0}
        for stage in chain:
            one, two = timed[edge][stage.name], simulated[edge][stage.name]
            if one["edge"] != two["edge"]:
                raise Error(f"{stage.name}: OpenSTA times its {one['edge']} where ngspice sees a {two['edge']}")
            if two["delay"] <= 0 or two["slew"] <= 0:
                raise Error(f"{stage.name}: ngspice gives a delay or slew that is not positive")
            rows.append(
                {
                    "stage": f"{stage.name}_{two['edge']}",
                    "cell": stage.cell,
                    "delay_sta": one["delay"],
                    "delay_spice": two["delay"],
                    "slew_sta": one["slew"],
                    "slew_spice": two["slew"],
                    "delay_ratio": one["delay"] / two["delay"],
                    "slew_ratio": one["slew"] / two["slew"],
                    "limit": STAGE_LIMIT,
                }
            )
            path["sta"] += one["delay"]
            path["spice"] += two["delay"]
        ratio = path["sta"] / path["spice"]
        rows.append(
            {
                "stage": f"path_{edge}",
                "cell": "",
                "delay_sta": path["sta"],
                "delay_spice": path["spice"],
                "slew_sta": None,
                "slew_spice": None,
                "delay_ratio": ratio,
                "slew_ratio": None,
                "limit": PATH_LIMIT,
            }
        )
    return rows


def past(row):
    """True where the row's delay or slew lies beyond its limit."""
    ratios = [ratio for ratio in (row["delay_ratio"], row["slew_ratio"]) if ratio is not None]
    return any(abs(ratio - 1) > row["limit"] for ratio in ratios)


def listed(pending):
    """Rows paths:CORNER:STAGE of a pending file, as (corner, stage)."""
    rows = set()
    for _, line in pending_rows(pending, "paths:"):
        words = line.split()
        parts = words[0].split(":")
        if len(parts) != 3 or not all(parts) or len(words) < 2:
            raise Error(f"{pending}: {words[0]} is not a row paths:CORNER:STAGE with a reason")
        rows.add((parts[1], parts[2]))
    return rows


def judge(results, rows):
    """Unlisted misses and rows that stand under a stage within its limit; both fail the test.

    results maps each corner to its compare rows; rows are the listed (corner, stage) pairs.
    """
    unlisted, stale = [], []
    known = set()
    for corner, table in results.items():
        for row in table:
            key = (corner, row["stage"])
            known.add(key)
            if past(row) and key not in rows:
                unlisted.append(key)
            if not past(row) and key in rows:
                stale.append(key)
    for key in sorted(rows):
        if key[0] in results and key not in known:
            stale.append(key)
    return unlisted, stale
