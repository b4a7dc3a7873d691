"""FO4 delay of an inverter: a chain in which every stage drives four copies of itself."""

import re
from pathlib import Path

from guvora import Error
from guvora.benches import Run, subckt_ports

MEASURES = ("fall", "rise", "slew_in")
RESULT = re.compile(r"^\s*(fall|rise|slew_in)\s*=\s*(\S+)", re.MULTILINE)


def deck(cell, netlist, corner, ramp_ns=0.1):
    """Stage 2 (n1 to n2) is measured; stage 1 shapes its input and stage 3 gives its load its own load."""
    ports = subckt_ports(netlist, cell)
    if set(ports) != {"A", "Y", "VDD", "VSS"}:
        raise Error(f"{cell} has ports {' '.join(ports)}, not those of an inverter")

    def inverter(name, node_in, node_out):
        nets = {"A": node_in, "Y": node_out, "VDD": "vdd", "VSS": "vss"}
        return f"x{name} {' '.join(nets[port] for port in ports)} {cell}"

    vdd = corner.vdd
    lines = [f"* FO4 delay of {cell}, {corner.name}", corner.header().rstrip(), f".include {Path(netlist).resolve()}"]
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(f"vin n0 0 pwl(0 0 0.2n 0 {0.2 + ramp_ns:g}n {vdd:g} 3n {vdd:g} {3 + ramp_ns:g}n 0)")
    for stage in (1, 2, 3, 4):
        lines.append(inverter(f"s{stage}", f"n{stage - 1}", f"n{stage}"))
        if stage < 4:
            lines += [inverter(f"s{stage}_{load}", f"n{stage}", f"d{stage}_{load}") for load in (1, 2, 3)]
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    lines += [
        ".option method=gear reltol=1e-4",
        ".control",
        "tran 1p 6n 0 5p",
        f"meas tran fall trig v(n1) val={half:g} rise=1 targ v(n2) val={half:g} fall=1",
        f"meas tran rise trig v(n1) val={half:g} fall=1 targ v(n2) val={half:g} rise=1",
        f"meas tran slew_in trig v(n1) val={low:g} rise=1 targ v(n1) val={high:g} rise=1",
        'echo "fall = $&fall"',
        'echo "rise = $&rise"',
        'echo "slew_in = $&slew_in"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(log):
    """fall, rise and the input slew of the measured stage, in s."""
    found = {}
    for name, value in RESULT.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise Error(f"FO4: {name} is {value!r}, not a number") from None
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise Error(f"FO4: no {', '.join(missing)} in the ngspice output")
    if any(value <= 0 for value in found.values()):
        raise Error(f"FO4: a delay or slew is not positive: {found}")
    return found


def measure(cell, netlist, corner, folder):
    log = Run(Path(folder), deck(cell, netlist, corner))()
    return read(log)


def without_layout_estimate(netlist, path):
    """A copy of a schematic netlist whose MOS devices carry pre_layout=0."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word.startswith("sg13_") for word in words) and "pre_layout=" not in line:
            line += " pre_layout=0"
        lines.append(line)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
