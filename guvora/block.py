"""The routed block: OpenROAD-flow-scripts on block/ with the written platform, and its figures."""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from guvora import ROOT, Error, cells, corners, tools
from guvora.files import replacing

BLOCK = ROOT / "block"
FINAL = ["6_final.odb", "6_final.gds"]

# ORFS stages in the order they run, as their logs are named
STAGES = ["1_1_yosys_canonicalize", "1_2_yosys", "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
          "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt",
          "5_2_route", "5_3_fillcell", "6_1_fill", "6_1_merge", "6_report"]

ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")

# lines of block/slack.tcl
TIMER_LINE = re.compile(r"^(slack|check|skew|cell|registers)\b.*$", re.M)
TIMER_FIGURE = {
    "slack": re.compile(r"slack (\S+) (setup|hold) (-?\d+\.\d+)"),
    "check": re.compile(r"check (\S+) (register_hold|recovery|removal) (\S+) (-?\d+\.\d+)"),
    "skew": re.compile(r"skew (\S+) (\S+) (-?\d+\.\d+)"),
    "cell": re.compile(r"cell (\w+) (\d+)"),
    "registers": re.compile(r"registers (\d+)"),
}
# the library's registers, each with one clock pin
REGISTERS = ("DFFR_X1", "TMRDFFR_X1")
CHECKS = ("setup", "hold")
REGISTER_CHECKS = ("register_hold", "recovery", "removal")


def design_name(config):
    found = re.findall(r"^export DESIGN_NAME = (\w+)$", config.read_text(), flags=re.M)
    if len(found) != 1:
        raise Error(f"block: {config} does not name one DESIGN_NAME")
    return found[0]


def verilog_files(config):
    found = re.findall(r"^export VERILOG_FILES = (.+)$", config.read_text(), flags=re.M)
    if len(found) != 1:
        raise Error(f"block: {config} does not name its VERILOG_FILES once")
    paths = []
    for word in found[0].split():
        if not word.startswith("$(BLOCK_DIR)") or "$" in word[len("$(BLOCK_DIR)"):]:
            raise Error(f"block: VERILOG_FILES of {config} names {word}, not a file under $(BLOCK_DIR)")
        paths.append(config.parent / word[len("$(BLOCK_DIR)"):])
    return paths


def used_cells(rtl_paths):
    """The library cells that the RTL instantiates by name."""
    text = ""
    for path in rtl_paths:
        try:
            text += re.sub(r"//[^\n]*", "", Path(path).read_text()) + "\n"
        except OSError as error:
            raise Error(f"block: cannot read {path}: {error.strerror}") from None
    return [name for name in cells.LIBRARY if re.search(rf"^\s*{name}\s+[\w\\]", text, flags=re.M)]


def missing_liberty(names, libraries):
    """(cell, corner) for every cell that a corner's Liberty lacks; libraries maps each corner to its file."""
    missing = []
    for corner, path in libraries.items():
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise Error(f"block: cannot read {path}: {error.strerror}") from None
        missing += [(name, corner) for name in names if not re.search(rf"^\s*cell \({name}\)", text, flags=re.M)]
    return missing


def tool(name):
    if shutil.which(name) is None:
        raise Error(f"block: {name} is not on PATH")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise Error("block: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return Path(home)


def stage_times(logs):
    """Wall and CPU seconds of every stage whose log holds ORFS's timing line."""
    times = {}
    for stage in STAGES:
        path = logs / f"{stage}.log"
        if not path.is_file():
            raise Error(f"block: ORFS left no log of stage {stage}")
        found = ELAPSED.findall(path.read_text(errors="replace"))
        if not found:
            raise Error(f"block: the log of stage {stage} has no elapsed time")
        wall = cpu = 0.0
        for hours, minutes, seconds, user, system in found:
            wall += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
            cpu += float(user) + float(system)
        times[stage] = (wall, cpu)
    return times


def route_figures(log_text):
    """Violations after each detailed-route iteration, and the last total wirelength."""
    violations = [int(count) for count in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log_text)]
    lengths = re.findall(r"^Total wire length = ([\d.]+) um\.", log_text, flags=re.M)
    if not violations or not lengths:
        raise Error("block: the detailed-route log has no violation count or wirelength")
    pins = re.search(r"#stdCellPinCnt\s+=\s+(\d+)", log_text)
    unreached = re.search(r"#stdCellPinNoAp\s+=\s+(\d+)", log_text)
    if not pins or not unreached:
        raise Error("block: the detailed-route log has no pin access figures")
    return {"violations": violations, "wirelength_um": float(lengths[-1]), "pins": int(pins.group(1)), "pins_unreached": int(unreached.group(1))}


def design_figures(report):
    try:
        metrics = json.loads(Path(report).read_text())
    except OSError as error:
        raise Error(f"block: cannot read {report}: {error.strerror}") from None
    except json.JSONDecodeError:
        raise Error(f"block: {report} is not a JSON report") from None
    if not isinstance(metrics, dict):
        raise Error(f"block: {report} is not a JSON report")
    keys = {
        "instances": "finish__design__instance__count__stdcell",
        "fill": "finish__design__instance__count__class:fill_cell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2": "finish__design__die__area",
        "utilisation": "finish__design__instance__utilization",
        "rows": "finish__design__rows",
    }
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise Error(f"block: the final report has no {', '.join(missing)}")
    return {name: metrics[key] for name, key in keys.items()}


@dataclass
class Timing:
    """What block/slack.tcl found: figures keyed (corner, figure) and the pin of each worst check."""

    registers: int
    figures: dict
    pins: dict


def timer_figures(text, corners):
    """Slack in ns and clock skew in ps from the lines of block/slack.tcl.

    Setup and hold are always needed. A design with registers also needs, at
    every corner, the least register to register hold slack, the least
    recovery and removal slack of every register, and the greatest skew of
    any clock.
    """
    figures = {}
    pins = {}
    ends = {}
    cell_count = {}
    registers = None
    for match in TIMER_LINE.finditer(text):
        line = match.group(0).rstrip()
        kind = match.group(1)
        parsed = TIMER_FIGURE[kind].fullmatch(line)
        if not parsed:
            raise Error(f"block: the timer printed a line that cannot be read: {line!r}")
        if kind == "registers":
            if registers is not None:
                raise Error("block: the timer counted the registers twice")
            registers = int(parsed.group(1))
        elif kind == "cell":
            cell_count[parsed.group(1)] = int(parsed.group(2))
        elif kind == "slack":
            key = (parsed.group(1), parsed.group(2))
            if key in figures:
                raise Error(f"block: the timer gave {key[1]} slack at {key[0]} twice")
            figures[key] = float(parsed.group(3))
        elif kind == "check":
            corner, figure, pin, value = parsed.groups()
            ends.setdefault((corner, figure), []).append((float(value), pin))
        else:
            corner, _, value = parsed.groups()
            figures[(corner, "skew")] = max(float(value), figures.get((corner, "skew"), float("-inf")))

    if registers is None:
        raise Error("block: the timer did not count the registers")
    expected = sum(cell_count.get(name, 0) for name in REGISTERS)
    if registers != expected:
        raise Error(f"block: the timer found {registers} register clock pins for {expected} instances of {', '.join(REGISTERS)}")
    for (corner, figure), found in ends.items():
        figures[(corner, figure)], pins[(corner, figure)] = min(found)
        if figure != "register_hold" and len(found) != registers:
            raise Error(f"block: the timer gave {figure} at {corner} for {len(found)} of {registers} registers")

    wanted = CHECKS + (REGISTER_CHECKS + ("skew",) if registers else ())
    for corner in corners:
        for figure in wanted:
            if (corner, figure) not in figures:
                raise Error(f"block: the timer gave no {figure.replace('_', ' ')} at {corner}")
    return Timing(registers, {(corner, figure): figures[(corner, figure)] for corner in corners for figure in wanted}, pins)


def slack(odb, sdc, spef, libraries):
    """Worst slack at every corner by OpenROAD's timer, keyed (corner, figure); libraries maps each corner to its Liberty.

    Setup and hold are always given; a design with registers adds the register
    to register hold, recovery and removal slack and the clock skew in ps.
    Without spef the nets carry no parasitics.
    """
    return timing(odb, sdc, spef, libraries).figures


def timing(odb, sdc, spef, libraries):
    """The Timing of the block, whose figures slack() gives."""
    environment = dict(os.environ, BLOCK_ODB=str(odb), BLOCK_SDC=str(sdc), BLOCK_SPEF=str(spef) if spef else "",
                       BLOCK_CORNERS=" ".join(libraries))
    for path in [odb, sdc] + ([spef] if spef else []) + list(libraries.values()):
        if not Path(path).is_file():
            raise Error(f"block: no {path}")
    for corner, path in libraries.items():
        environment[f"BLOCK_LIB_{corner}"] = str(Path(path).resolve())
    tool("openroad")
    try:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(BLOCK / "slack.tcl")], env=environment, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise Error("block: the timer ran past its 600 s guard") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or "Error" in text:
        lines = [line for line in text.splitlines() if "Error" in line] or text.strip().splitlines()[-1:]
        raise Error(f"block: the timer gave no slack ({lines[0] if lines else 'no output'})")
    return timer_figures(text, list(libraries))


def run(build):
    """Place and route the block; the finals under BUILD/block change only when every step succeeds."""
    home = flow_home()
    for name in ("make", "openroad", "yosys", "klayout"):
        tool(name)
    build = Path(build).resolve()
    platform = build / "platform"
    if not (platform / "config.mk").is_file():
        raise Error(f"block: no {platform / 'config.mk'}; run guvora platform first")
    design = design_name(BLOCK / "config.mk")
    libraries = {corner.name: platform / "lib" / f"guvora_{corner.name}.lib" for corner in corners.select(None)}

    # yosys stops on a cell that has no Liberty, so a stage waits for its cells
    missing = missing_liberty(used_cells(verilog_files(BLOCK / "config.mk")), libraries)
    if missing:
        name, corner = missing[0]
        raise Error(f"block: {design} uses {name}, which has no Liberty at {corner}; run make lib once it is drawn")

    work = build / "block" / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # yosys-abc hangs on a long TMPDIR, and make's own flags must not reach the flow
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}", f"PLATFORM_DIR={platform}",
               f"WORK_HOME={work}", f"NUM_CORES={tools.cores()}", "finish"]
    try:
        with open(work / "flow.txt", "w") as log:
            done = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    except subprocess.TimeoutExpired:
        raise Error(f"block: ORFS ran past its 3600 s guard, see {work / 'flow.txt'}") from None
    logs = work / "logs" / "ihp-sg13g2" / design / "base"
    results = work / "results" / "ihp-sg13g2" / design / "base"
    if done.returncode != 0:
        ran = [stage for stage in STAGES if (logs / f"{stage}.log").is_file()]
        where = ran[-1] if ran else "its start"
        raise Error(f"block: ORFS stopped at {where} with status {done.returncode}, see {work / 'flow.txt'}")
    for name in FINAL:
        if not (results / name).is_file():
            raise Error(f"block: ORFS wrote no {name}")

    times = stage_times(logs)
    route = route_figures((logs / "5_2_route.log").read_text(errors="replace"))
    figures = design_figures(logs / "6_report.json")
    timer = timing(results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef", libraries)

    lines = [f"block {design}: {figures['instances']} cells and {figures['fill']} FILL on {figures['rows']} rows",
             f"core {figures['core_area_um2']:.1f} um2, die {figures['die_area_um2']:.1f} um2, cells {figures['cell_area_um2']:.1f} um2, utilisation {figures['utilisation']:.3f}",
             f"wirelength {route['wirelength_um']:.0f} um; {route['pins']} cell pins, {route['pins_unreached']} without an access point",
             "detailed-route violations after each iteration: " + " ".join(str(count) for count in route["violations"])]
    for (corner, figure), value in timer.figures.items():
        if figure == "skew":
            lines.append(f"clock skew {corner} {value:.1f} ps over {timer.registers} register clock pins")
        elif (corner, figure) in timer.pins:
            lines.append(f"slack {corner} {figure.replace('_', ' ')} {value:.3f} ns at {timer.pins[(corner, figure)]}")
        else:
            lines.append(f"slack {corner} {figure} {value:.3f} ns")
    lines += [f"stage {stage} {wall:.1f} s wall, {cpu:.1f} s CPU" for stage, (wall, cpu) in times.items()]
    lines.append(f"stages in all {sum(wall for wall, _ in times.values()):.1f} s wall, {sum(cpu for _, cpu in times.values()):.1f} s CPU on {tools.cores()} cores")

    finals = [build / "block" / name for name in FINAL] + [build / "block" / "figures.txt"]
    with replacing(*finals) as new:
        for name, path in zip(FINAL, new):
            shutil.copyfile(results / name, path)
        new[-1].write_text("\n".join(lines) + "\n")
    return lines
