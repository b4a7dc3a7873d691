"""The routed block: OpenROAD-flow-scripts on block/ with the written platform, and its figures."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from guvora import ROOT, Error, corners
from guvora.files import replacing

BLOCK = ROOT / "block"
FINAL = ["6_final.odb", "6_final.gds"]

# ORFS stages in the order they run, as their logs are named
STAGES = ["1_1_yosys_canonicalize", "1_2_yosys", "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
          "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt",
          "5_2_route", "5_3_fillcell", "6_1_fill", "6_1_merge", "6_report"]

ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")
SLACK = re.compile(r"^slack (\S+) (setup|hold) (-?[\d.]+)$", re.M)


def design_name(config):
    found = re.findall(r"^export DESIGN_NAME = (\w+)$", config.read_text(), flags=re.M)
    if len(found) != 1:
        raise Error(f"block: {config} does not name one DESIGN_NAME")
    return found[0]


def tool(name):
    if shutil.which(name) is None:
        raise Error(f"block: {name} is not on PATH")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise Error("block: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return Path(home)


def cores():
    return len(os.sched_getaffinity(0))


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


def slack(odb, sdc, spef, libraries):
    """Worst setup and hold slack at every corner, by OpenROAD's timer; libraries maps each corner to its Liberty.

    Without spef the nets carry no parasitics.
    """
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
    found = {(corner, check): float(value) for corner, check, value in SLACK.findall(text)}
    wanted = [(corner, check) for corner in libraries for check in ("setup", "hold")]
    if done.returncode != 0 or "Error" in text or any(key not in found for key in wanted):
        lines = [line for line in text.splitlines() if "Error" in line] or text.strip().splitlines()[-1:]
        raise Error(f"block: the timer gave no slack ({lines[0] if lines else 'no output'})")
    return {key: found[key] for key in wanted}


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
    work = build / "block" / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # yosys-abc hangs on a long TMPDIR, and make's own flags must not reach the flow
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}", f"PLATFORM_DIR={platform}",
               f"WORK_HOME={work}", f"NUM_CORES={cores()}", "finish"]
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
    libraries = {corner.name: build / "platform" / "lib" / f"guvora_{corner.name}.lib" for corner in corners.select(None)}
    slacks = slack(results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef", libraries)

    lines = [f"block {design}: {figures['instances']} cells and {figures['fill']} FILL on {figures['rows']} rows",
             f"core {figures['core_area_um2']:.1f} um2, die {figures['die_area_um2']:.1f} um2, cells {figures['cell_area_um2']:.1f} um2, utilisation {figures['utilisation']:.3f}",
             f"wirelength {route['wirelength_um']:.0f} um; {route['pins']} cell pins, {route['pins_unreached']} without an access point",
             "detailed-route violations after each iteration: " + " ".join(str(count) for count in route["violations"])]
    lines += [f"slack {corner} {check} {value:.3f} ns" for (corner, check), value in slacks.items()]
    lines += [f"stage {stage} {wall:.1f} s wall, {cpu:.1f} s CPU" for stage, (wall, cpu) in times.items()]
    lines.append(f"stages in all {sum(wall for wall, _ in times.values()):.1f} s wall, {sum(cpu for _, cpu in times.values()):.1f} s CPU on {cores()} cores")

    finals = [build / "block" / name for name in FINAL] + [build / "block" / "figures.txt"]
    with replacing(*finals) as new:
        for name, path in zip(FINAL, new):
            shutil.copyfile(results / name, path)
        new[-1].write_text("\n".join(lines) + "\n")
    return lines
