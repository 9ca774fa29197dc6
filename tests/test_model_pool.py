import sys
import threading
import time
from contextlib import contextmanager

import pytest

from benches import model
from benches.deck import BenchError


@contextmanager
def routed():
    # pytest sets its own stdout around fixtures, so the router goes in inside each test
    output = model.PartOutput(sys.stdout)
    sys.stdout = output
    try:
        yield output
    finally:
        sys.stdout = output.stream


def held_job(release, record, name):
    release.wait(5)
    record.append(name)
    return name


# POOL

def test_never_more_than_three_runs_at_once():
    with routed() as output:
        pool = model.Pool(3, output)
        lock = threading.Lock()
        running, peak = [0], [0]

        def job():
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

        futures = [pool.submit(0, job) for _ in range(9)]
        for future in futures:
            future.result(5)
        pool.close()
        assert peak[0] == 3


def test_lowest_priority_first_then_in_submitted_order():
    with routed() as output:
        pool = model.Pool(1, output)
        release = threading.Event()
        order = []
        first = pool.submit(0, held_job, release, order, "running")
        time.sleep(0.05)
        futures = [pool.submit(priority, held_job, release, order, name)
                   for priority, name in ((5, "late"), (1, "early a"), (3, "middle"), (1, "early b"))]
        release.set()
        for future in [first] + futures:
            future.result(5)
        pool.close()
        assert order == ["running", "early a", "early b", "middle", "late"]


def test_a_failed_run_reaches_its_part():
    with routed() as output:
        pool = model.Pool(2, output)

        def fails():
            raise BenchError("ngspice exited 1")

        future = pool.submit(0, fails)
        with pytest.raises(BenchError, match="exited 1"):
            future.result(5)
        pool.close()


def test_close_cancels_queued_runs_and_refuses_new_ones():
    with routed() as output:
        pool = model.Pool(1, output)
        release = threading.Event()
        order = []
        running = pool.submit(0, held_job, release, order, "running")
        time.sleep(0.05)
        queued = pool.submit(0, held_job, release, order, "queued")
        closing = threading.Thread(target=pool.close)
        closing.start()
        time.sleep(0.05)
        release.set()
        closing.join(5)
        assert running.result(1) == "running"
        assert queued.cancelled()
        assert order == ["running"]
        with pytest.raises(BenchError, match="closed"):
            pool.submit(0, held_job, release, order, "late").result(1)


# PART LINES

def test_each_part_keeps_its_own_lines_in_order():
    with routed() as output:
        pool = model.Pool(2, output)
        turns = [threading.Event() for _ in range(4)]

        def speaker(name, mine, theirs):
            for index in mine:
                turns[index].wait(5)
                model.log(f"{name} {index}")
                if index + 1 < len(turns):
                    turns[index + 1].set()
            # a run in the pool prints into the part that submitted it
            pool.submit(0, print, f"{name} run").result(5)
            return name

        first = model.Part(output, speaker, "first", [0, 2], [1, 3])
        second = model.Part(output, speaker, "second", [1, 3], [0, 2])
        turns[0].set()
        assert first.result() == "first" and second.result() == "second"
        pool.close()
        assert "".join(first.lines) == "# first 0\n# first 2\nfirst run\n"
        assert "".join(second.lines) == "# second 1\n# second 3\nsecond run\n"


def test_a_failed_part_keeps_its_lines():
    with routed() as output:
        def fails():
            model.log("before the failure")
            raise BenchError("no lock")

        part = model.Part(output, fails)
        with pytest.raises(BenchError, match="no lock"):
            part.result()
        assert "".join(part.lines) == "# before the failure\n"


def test_lines_outside_a_part_go_straight_out(capsys):
    with routed():
        model.log("main thread")
        assert capsys.readouterr().out == "# main thread\n"
