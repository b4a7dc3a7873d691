"""The process pool: results in order, and a failure that stops the queue."""

import os
import subprocess
import sys
import threading
import time

import pytest

from guvora import Error, tools


def test_results_come_back_in_the_order_of_the_jobs():
    assert tools.pool([lambda value=value: value * 2 for value in range(10)], workers=3) == [value * 2 for value in range(10)]


def test_a_failure_drops_the_queued_jobs_and_lets_the_running_ones_finish():
    started, finished = [], []
    gate = threading.Event()

    def failing():
        started.append("bad")
        gate.wait(5)
        raise Error("run 0 failed")

    def slow(index):
        started.append(index)
        gate.set()
        time.sleep(0.05)
        finished.append(index)
        return index

    jobs = [failing] + [lambda index=index: slow(index) for index in range(1, 20)]
    with pytest.raises(Error, match="run 0 failed"):
        tools.pool(jobs, workers=2)
    # one worker runs the failing job, the other goes on until the failure is seen
    assert len(started) < len(jobs)
    assert finished == [index for index in started if index != "bad"]


def test_the_earliest_failure_in_the_list_is_raised_in_either_order():
    def fail(message):
        raise Error(message)

    for first, second in (("first", "second"), ("second", "first")):
        with pytest.raises(Error, match=f"^{first}$"):
            tools.pool([lambda: fail(first), lambda: fail(second)], workers=2)


# pool size from the cores the process may run on
@pytest.mark.parametrize("allowed, machine", [({3}, 2), ({2, 5}, 1)], ids=["one of two cores", "two cores, one counted"])
def test_pool_takes_its_size_from_the_affinity(monkeypatch, allowed, machine):
    sizes = []

    class Recorded(tools.ThreadPoolExecutor):
        def __init__(self, max_workers):
            sizes.append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(tools.os, "sched_getaffinity", lambda pid: set(allowed))
    monkeypatch.setattr(tools.os, "cpu_count", lambda: machine)
    monkeypatch.setattr(tools, "ThreadPoolExecutor", Recorded)
    assert tools.cores() == len(allowed)
    assert tools.pool([lambda value=value: value for value in range(4)]) == [0, 1, 2, 3]
    assert tools.pool([lambda: 0], workers=3) == [0]
    assert sizes == [len(allowed), 3]


# cpu time that guvora lib prints for each batch
def test_children_cpu_counts_an_ended_child():
    from guvora import cli

    before = cli.children_cpu()
    child = subprocess.Popen([sys.executable, "-c", "sum(range(3_000_000))"])
    _, _, usage = os.wait4(child.pid, 0)
    spent = cli.children_cpu() - before
    assert spent > 0
    assert spent == pytest.approx(usage.ru_utime + usage.ru_stime, abs=0.01)
