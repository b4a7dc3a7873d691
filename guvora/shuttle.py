"""The routed block as a shuttle tile: the kit's seal ring and fillers, then the kit's full deck with density."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from guvora import ROOT, Error, kit
from guvora.files import pending_rows, replacing

SCRIPTS = ROOT / "guvora" / "scripts"
ROUTED = Path("block") / "6_final.gds"

# room between the block and the tile edge, which holds the seal ring (about 36 um deep, 53 um in the corners)
MARGIN_UM = 60

# lines that run_drc.py logs as errors when the deck ran and found violations
SUMMARY = re.compile(r"^=+$|KLayout DRC Check Failed: Violations were detected|^Violated rules are : ")
LOGGED_ERROR = re.compile(r"\|\s*(?:ERROR|CRITICAL)\s*\|\s*(.*)$")
QUOTED = re.compile(r"'((?:[^'\\]|\\.)*)'")
FIGURE = re.compile(r"^(\w+_percent)\s*: ([-+0-9.eE]+)(?: \((\w+)[^)]*\))?$")


@dataclass
class Finding:
    rule: str
    count: int = 0
    ratio: float | None = None
    limit: float | None = None
    sense: str = ""
    gap: float = -1.0

    def detail(self):
        if self.ratio is None:
            return ""
        return f"{self.ratio:.2f} % ({self.sense} {self.limit:.2f} %)"


def category_path(text, where):
    """'M1.a' as M1.a, and a nested 'Density'.'M1.j' as Density.M1.j."""
    text = (text or "").strip()
    if re.fullmatch(r"[\w.]+", text):
        return text
    parts = QUOTED.findall(text)
    if not parts or ".".join(f"'{part}'" for part in parts) != text:
        raise Error(f"{where}: category {text!r} cannot be read")
    return ".".join(part.replace("\\'", "'") for part in parts)


def declared(element, prefix=""):
    names = set()
    for category in element.findall("category"):
        name = category.findtext("name")
        if not name:
            raise Error("category without a name")
        path = f"{prefix}{name}"
        names.add(path)
        nested = category.find("categories")
        if nested is not None:
            names |= declared(nested, f"{path}.")
    return names


def density_figures(item, where):
    figures = {}
    for value in item.iterfind("values/value"):
        text = value.text or ""
        if not text.startswith("text: '"):
            continue
        body = text[len("text: '"):].rstrip("'")
        if "_percent" not in body.split(":")[0]:
            continue
        match = FIGURE.match(body)
        if not match:
            raise Error(f"{where}: density figure {body!r} cannot be read")
        figures[match.group(1)] = (float(match.group(2)), match.group(3))
    return figures


def findings(path):
    """Markers of each rule in a KLayout report database, with the worst density window of a density rule."""
    path = Path(path)
    where = path.name
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise Error(f"cannot read the DRC report {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise Error(f"{where} is not a complete report database ({error})") from None
    if root.tag != "report-database":
        raise Error(f"{where} is not a KLayout report database")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise Error(f"{where} has no categories or no items section")
    try:
        names = declared(categories)
    except Error as error:
        raise Error(f"{where}: {error}") from None

    found = {}
    for number, item in enumerate(items, 1):
        if item.tag != "item":
            raise Error(f"{where}: {item.tag} in the items section")
        rule = category_path(item.findtext("category"), f"{where} item {number}")
        if rule not in names:
            raise Error(f"{where} item {number}: category {rule} is not declared")
        finding = found.setdefault(rule, Finding(rule))
        finding.count += 1
        figures = density_figures(item, f"{where} item {number}")
        if not figures:
            continue
        try:
            ratio, gap, (limit, sense) = figures["ratio_percent"][0], figures["gap_percent"][0], figures["limit_percent"]
        except KeyError as missing:
            raise Error(f"{where} item {number}: density marker without {missing.args[0]}") from None
        if gap > finding.gap:
            finding.ratio, finding.limit, finding.sense, finding.gap = ratio, limit, sense or "", gap
    return found


def report_lines(found, source, tile, added):
    lines = [
        f"written by guvora shuttle from {source}",
        f"tile of {tile.side:g} x {tile.side:g} um with the kit's seal ring, {added} shapes added by the kit's fillers",
    ]
    if not found:
        return lines + ["no rule fires"]
    width = max(len("rule"), *(len(rule) for rule in found))
    lines.append(f"{'rule':{width}} {'markers':>8}  density")
    for rule in sorted(found):
        finding = found[rule]
        lines.append(f"{rule:{width}} {finding.count:8d}  {finding.detail()}".rstrip())
    return lines


def check_drc_log(text):
    """A run_drc.py log whose errors are the violation summary alone."""
    for line in text.splitlines():
        if line.startswith("Traceback"):
            raise Error("run_drc.py stopped with a Python traceback")
        match = LOGGED_ERROR.search(line)
        if match and not SUMMARY.search(match.group(1).strip()):
            raise Error(f"run_drc.py: {match.group(1).strip()}")


def check_agreement(text, status, found):
    """run_drc.py's status and summary must agree with the report database."""
    violations = "Violations were detected" in text
    if status not in (0, 1) or (status == 1) != violations:
        raise Error(f"run_drc.py stopped with status {status}")
    if violations != bool(found):
        raise Error(f"run_drc.py reports {'violations' if violations else 'none'}, but the report database holds {len(found)} rules")


def pending_rules(path):
    """The rules that signoff/pending keeps open as shuttle:RULE rows."""
    path = Path(path)
    rules = set()
    for number, line in pending_rows(path, "shuttle:"):
        match = re.fullmatch(r"shuttle:([\w.]+)\s+\S.*", line)
        if not match:
            raise Error(f"{path.name} line {number}: a shuttle row needs a rule and a reason")
        rules.add(match.group(1))
    return rules


def compare_pending(found, rules):
    """One line naming each finding without a row and each row without a finding, or None when they agree."""
    unlisted, cleared = sorted(set(found) - rules), sorted(rules - set(found))
    parts = []
    if unlisted:
        parts.append(f"no shuttle row in the pending list for {', '.join(unlisted)}")
    if cleared:
        parts.append(f"the pending list keeps {', '.join('shuttle:' + rule for rule in cleared)}, which no longer fires")
    return "; ".join(parts) or None


@dataclass
class Tile:
    top: str
    left: float
    bottom: float
    side: float


class Run:
    def __init__(self, folder):
        self.folder = folder

    def step(self, name, command, environment=None):
        """Run one tool with its output in NAME.log and print its wall-clock and CPU time; return status, output and log."""
        log = self.folder / f"{name.replace(' ', '_')}.log"
        start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run([str(part) for part in command], stdout=handle, stderr=subprocess.STDOUT, cwd=self.folder, env=environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.monotonic() - start
        cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        print(f"step {name}: {wall:.0f} s wall, {cpu:.1f} s CPU, exit {done.returncode}", flush=True)
        return done.returncode, log.read_text(errors="replace"), log

    def script(self, name, script, **variables):
        command = ["klayout", "-b", "-r", script]
        for key, value in variables.items():
            command += ["-rd", f"{key}={value}"]
        status, output, log = self.step(name, command)
        if status != 0:
            raise Error(f"{name} stopped with status {status}: {last_line(output)} (see {log})")
        return output


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def shapes(run, name, gds):
    output = run.script(name, SCRIPTS / "shapes.py", input=gds)
    total = re.search(r"^shapes (\d+)$", output, re.M)
    if not total:
        raise Error(f"{name}: no shape count in the output of shapes.py")
    edge = re.search(r"^edgeseal ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)$", output, re.M)
    return int(total.group(1)), tuple(float(value) for value in edge.groups()) if edge else None


def run(build, gds=None, processes=2):
    build = Path(build)
    routed = Path(gds) if gds else build / ROUTED
    if not routed.is_file():
        raise Error(f"no {routed}; run make block first")
    if shutil.which("klayout") is None:
        raise Error("klayout is not on PATH")
    klayout_path = kit.root() / "libs.tech" / "klayout"
    kit_scripts = klayout_path / "tech" / "scripts"
    deck = klayout_path / "tech" / "drc" / "run_drc.py"
    for path in (kit_scripts / "sealring.py", kit_scripts / "filler.py", deck):
        if not path.is_file():
            raise Error(f"the kit has no {path}")
    if processes < 1:
        raise Error(f"--mp {processes} is not a count of processes")

    # the last good run stays in run/ until this one has its report
    shuttle = (build / "shuttle").resolve()
    folder = shuttle / "partial"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    work = Run(folder)

    # tile
    output = work.script("tile", SCRIPTS / "tile.py", input=routed.resolve(), output=folder / "tile.gds", margin=MARGIN_UM)
    match = re.search(r"^tile (\S+) ([-\d.]+) ([-\d.]+) ([\d.]+)$", output, re.M)
    if not match:
        raise Error("tile: no tile line in the output of tile.py")
    tile = Tile(match.group(1), *(float(value) for value in match.groups()[1:]))

    # seal ring
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path), PDK_ROOT=str(kit.root().parent), PDK=kit.KIT)
    status, output, log = work.step("sealring", [
        "klayout", "-n", "sg13g2", "-zz", "-r", kit_scripts / "sealring.py",
        "-rd", f"width={tile.side:g}", "-rd", f"height={tile.side:g}",
        "-rd", f"offset_x={tile.left:g}", "-rd", f"offset_y={tile.bottom:g}",
        "-rd", f"input={folder / 'tile.gds'}", "-rd", f"output={folder / 'sealed.gds'}",
    ], environment)
    if status != 0 or not (folder / "sealed.gds").is_file():
        raise Error(f"sealring.py stopped with status {status}: {last_line(output)} (see {log})")
    before, edge = shapes(work, "shapes sealed", folder / "sealed.gds")
    expected = (tile.left, tile.bottom, tile.left + tile.side, tile.bottom + tile.side)
    if edge is None or any(abs(a - b) > 0.001 for a, b in zip(edge, expected)):
        raise Error(f"the seal ring's EdgeSeal boundary {edge} is not the tile {expected}")

    # fillers
    status, output, log = work.step("fillers", [
        "klayout", "-n", "sg13g2", "-zz", "-r", kit_scripts / "filler.py",
        "-rd", f"output_file={folder / 'filled.gds'}", folder / "sealed.gds",
    ], environment)
    if status != 0 or not (folder / "filled.gds").is_file():
        raise Error(f"filler.py stopped with status {status}: {last_line(output)} (see {log})")
    after, _ = shapes(work, "shapes filled", folder / "filled.gds")
    if after <= before:
        raise Error(f"the kit's fillers added no shape ({before} shapes before, {after} after, see {log})")

    # full deck with density
    status, output, log = work.step("drc", [
        sys.executable, deck, f"--path={folder / 'filled.gds'}", f"--run_dir={folder / 'drc'}",
        f"--topcell={tile.top}", f"--mp={processes}", "--density_thr=1",
    ])
    check_drc_log(output)
    databases = sorted((folder / "drc").glob("*.lyrdb"))
    if len(databases) != 1:
        raise Error(f"run_drc.py left {len(databases)} report databases in {folder / 'drc'}, not one (see {log})")
    found = findings(databases[0])
    check_agreement(output, status, found)

    database = shuttle / "run" / databases[0].relative_to(folder)
    lines = report_lines(found, database.relative_to(ROOT) if database.is_relative_to(ROOT) else database, tile, after - before)
    with replacing(shuttle / "report.txt") as (new,):
        new.write_text("\n".join(lines) + "\n")
        if (shuttle / "run").exists():
            shutil.rmtree(shuttle / "run")
        folder.rename(shuttle / "run")
    return lines, found
