"""The driver-shaped input edge: the output of INV_X1 driving its own input load, as shares of the swing."""

from pathlib import Path

import numpy as np

from guvora import Error
from guvora.benches import Run, subckt_ports, waveform

CELL = "INV_X1"
SHARES = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.94, 0.97, 0.99, 1.0)
# the tail is cut where the edge reaches this share, and that point is taken as the whole swing
END = 0.995
START = 0.005


def deck(netlist, corner, ramp_ns=0.2):
    """Stage 2 is the driver; stage 1 shapes its input and stage 3, loaded by stage 4, is its load."""
    ports = subckt_ports(netlist, CELL)
    if set(ports) != {"A", "Y", "VDD", "VSS"}:
        raise Error(f"{CELL} has ports {' '.join(ports)}, not those of an inverter")
    vdd = corner.vdd
    lines = [f"* driver-shaped edge of {CELL}, {corner.name}", corner.header().rstrip(), f".include {Path(netlist).resolve()}"]
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(f"vin n0 0 pwl(0 0 0.5n 0 {0.5 + ramp_ns / 0.6:g}n {vdd:g})")
    for stage in (1, 2, 3, 4):
        nets = {"A": f"n{stage - 1}", "Y": f"n{stage}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xs{stage} {' '.join(nets[port] for port in ports)} {CELL}")
    lines += [
        ".option method=gear reltol=1e-5 noinit",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(n2)",
        "tran 1p 4n 0 1p",
        "wrdata edge.txt v(n2)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def shape(time, value, vdd):
    """(time in units of the 20 to 80% time, share) points of a rising edge from START to END of the swing."""
    share = value / vdd
    times = []
    for target in SHARES:
        level = START + target * (END - START)
        crossed = waveform.crossing(time, share, level, True)
        if crossed is None:
            raise Error(f"the driver's edge never reaches {level:.1%} of the swing")
        times.append(crossed)
    times = np.array(times)
    low, high = (np.interp(level, SHARES, times) for level in (0.2, 0.8))
    times = (times - times[0]) / (high - low)
    if np.any(np.diff(times) <= 0):
        raise Error("the driver's edge does not rise at every point")
    return [[round(float(moment), 4), share] for moment, share in zip(times, SHARES)]


def measure(netlist, corner, folder):
    Run(Path(folder), deck(netlist, corner), ("edge.txt",))()
    wave = waveform.read(Path(folder) / "edge.txt", ["v(n2)"])
    return shape(wave["time"], wave["v(n2)"], corner.vdd)
