"""Calls of the tools: ngspice batch runs in their own folders, and signoff extract."""

import locale
import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from guvora import ROOT, Error, kit

SIGNOFF_CONFIG = ROOT / "signoff" / "guvora.toml"

# lines of an ngspice log that void the run whatever its exit status
FATAL = re.compile(r"(?im)^.*(error|timestep too small|aborted|singular matrix|no such vector|can't find|could not find).*$")


def spiceinit():
    """The kit's .spiceinit, held to one thread."""
    path = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = path.read_text()
    except OSError:
        raise Error(f"cannot read the kit's {path}") from None
    return text + "\nset num_threads=1\n"


def ngspice(deck, folder, outputs=()):
    """Run one deck in batch mode in its own folder; return the log.

    The run fails on a non-zero exit, on a fatal line in the log, and when any
    of the files that the deck should write is missing or empty.
    """
    return ngspice_timed(deck, folder, outputs)[0]


def cores():
    """The cores that this process may run on, fewer than the machine's when it is pinned (taskset)."""
    return len(os.sched_getaffinity(0))


def printed(log, pattern, names, run, what):
    """{name: value} of the lines of an ngspice log that pattern reads as (name, value); every name exactly once, as a finite number."""
    found = {}
    for name, value in pattern.findall(log):
        if name in found:
            raise Error(f"{run} printed {what} {name} twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise Error(f"{run} printed no {what} {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise Error(f"{run} printed {found[name]!r} for {what} {name}, not a number") from None
        if not math.isfinite(values[name]):
            raise Error(f"{run} printed {found[name]} for {what} {name}")
    return values


def pool(jobs, workers=None):
    """Run callables on a pool of threads, each starting its own ngspice; return results in order.

    After the first failure the jobs that have not started are dropped, the
    running ones finish, and the failure of the earliest job in the list is
    raised.
    """
    jobs = list(jobs)
    executor = ThreadPoolExecutor(max_workers=workers or cores())
    futures = [executor.submit(job) for job in jobs]
    try:
        for future in as_completed(futures):
            if not future.cancelled() and future.exception() is not None:
                break
    finally:
        executor.shutdown(wait=True, cancel_futures=True)
    results, failure = [], None
    for future in futures:
        if future.cancelled():
            results.append(None)
            continue
        error = future.exception()
        if error is not None:
            failure = failure or error
            results.append(None)
        else:
            results.append(future.result())
    if failure is not None:
        raise failure
    return results


def extract(cells, config=SIGNOFF_CONFIG, root=ROOT):
    """Run signoff extract for the cells in the project at root; return the extracted netlist of each."""
    if shutil.which("signoff") is None:
        raise Error("signoff is not on PATH")
    root = Path(root)
    done = subprocess.run(["signoff", "extract", str(Path(config).relative_to(root)), *cells], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise Error(f"signoff extract failed: {lines[-1] if lines else 'no output'}")
    netlists = {}
    for cell in cells:
        path = root / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise Error(f"signoff extract wrote no {path.relative_to(root)}")
        netlists[cell] = path
    return netlists


def _decoded(stream):
    """What a child wrote to a temporary file, read as subprocess.run(text=True) would."""
    stream.seek(0)
    return stream.read().decode(locale.getpreferredencoding(False)).replace("\r\n", "\n").replace("\r", "\n")


def ngspice_timed(deck, folder, outputs=()):
    """ngspice(), returning the log and the CPU time, user and system, of that ngspice process in s."""
    if shutil.which("ngspice") is None:
        raise Error("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)

    # the kit's .spiceinit builds its paths from $PDK
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root().parent), OMP_NUM_THREADS="1")
    # the child is reaped by wait4, which gives its own resource use, so its output goes to files and not to pipes
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        log = "".join(_decoded(stream) for stream in (out, err))
    seconds = usage.ru_utime + usage.ru_stime
    (folder / "deck.log").write_text(log)
    where = folder / "deck.log"
    if child.returncode != 0:
        raise Error(f"ngspice stopped with status {child.returncode}, see {where}")
    fatal = FATAL.search(log)
    if fatal:
        raise Error(f"ngspice: {fatal.group(0).strip()} ({where})")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise Error(f"ngspice wrote no {name}, see {where}")
    return log, seconds
