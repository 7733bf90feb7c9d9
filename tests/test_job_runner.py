# ---------------------------------------------------------------------------
# test_job_runner.py: job runner order, bounds and failures
# ---------------------------------------------------------------------------

import os
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import job_runner  # noqa: E402
from job_runner import RunError  # noqa: E402


# ---- runner -----------------------------------------------------------------

def test_runner_keeps_results_by_key():
    # the first job finishes last; results stay with their keys
    jobs = job_runner.Runner(room=lambda: True)
    for index, delay in enumerate([0.3, 0.2, 0.1, 0.0]):
        jobs.submit(("job", index), 0, lambda index, delay: time.sleep(delay) or index * 10, index, delay)
    assert [jobs.result(("job", index)) for index in range(4)] == [0, 10, 20, 30]
    jobs.close()


def counting_job(delay):
    """A job returning its argument, and the most jobs seen running at once."""
    lock, state = threading.Lock(), {"now": 0, "most": 0}

    def job(index):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(delay)
        with lock:
            state["now"] -= 1
        return index

    return job, state


def test_runner_bound_holds():
    jobs = job_runner.Runner(room=lambda: True)
    job, state = counting_job(0.05)
    for index in range(12):
        jobs.submit(index, 0, job, index)
    for index in range(12):
        jobs.result(index)
    jobs.close()
    assert state["most"] == job_runner.WORKERS == 4
    assert jobs.peak == 4


def test_runner_waits_for_room():
    # with the machine full only the first worker runs, one job at a time,
    # and every job still completes and close returns
    jobs = job_runner.Runner(room=lambda: False)
    job, state = counting_job(0.02)
    for index in range(6):
        jobs.submit(index, 0, job, index)
    assert [jobs.result(index) for index in range(6)] == list(range(6))
    jobs.close()
    assert state["most"] == 1 and jobs.peak == 1


@pytest.mark.parametrize("text, processors, expected", [
    ("0.52 0.40 0.31 3/208 4711\n", 8, True),
    ("8.24 10.03 8.33 8/208 6983\n", 8, True),
    ("8.24 10.03 8.33 9/208 6983\n", 8, False),
    ("9.10 9.00 8.90 12/208 6983\n", 4, False),
    ("0.52 0.40 0.31\n", 8, False),
    ("0.52 0.40 0.31 x/208 4711\n", 8, False),
])
def test_machine_has_room(tmp_path, text, processors, expected):
    path = tmp_path / "loadavg"
    path.write_text(text)
    assert job_runner.machine_has_room(str(path), processors) is expected


def test_machine_has_room_without_the_file(tmp_path):
    assert job_runner.machine_has_room(str(tmp_path / "missing"), 8) is False


def test_runner_priority_then_order():
    jobs = job_runner.Runner(workers=1)
    gate, order = threading.Event(), []
    jobs.submit("gate", 0, gate.wait)
    for key, priority in [("late", 2), ("first", 0), ("second", 0), ("middle", 1)]:
        jobs.submit(key, priority, order.append, key)
    gate.set()
    jobs.result("late")
    jobs.close()
    assert order == ["first", "second", "middle", "late"]


def test_runner_failure_raised():
    jobs = job_runner.Runner(room=lambda: True)
    jobs.submit("good", 0, lambda: 1)
    jobs.submit("bad", 0, lambda: (_ for _ in ()).throw(RunError("deck failed")))
    with pytest.raises(RunError, match="deck failed"):
        jobs.result("bad")
    assert jobs.result("good") == 1
    with pytest.raises(RunError, match="deck failed"):
        jobs.close()


def test_runner_failure_stops_the_wait():
    # a failed job ends the wait for another job at once
    jobs = job_runner.Runner(room=lambda: True)
    gate = threading.Event()
    jobs.submit("slow", 0, gate.wait)
    jobs.submit("bad", 0, lambda: (_ for _ in ()).throw(RunError("deck failed")))
    with pytest.raises(RunError, match="deck failed"):
        jobs.result("slow")
    gate.set()
    with pytest.raises(RunError, match="deck failed"):
        jobs.close()


def test_runner_unneeded_failure_still_fails():
    # nobody asks for the failed job's result, and close still raises it
    jobs = job_runner.Runner(room=lambda: True)
    jobs.submit("unread", 0, lambda: (_ for _ in ()).throw(RunError("unread run failed")))
    jobs.submit("read", 0, lambda: 2)
    assert jobs.result("read") == 2
    with pytest.raises(RunError, match="unread run failed"):
        jobs.close()


def test_runner_refuses_a_key_twice_and_unknown_keys():
    jobs = job_runner.Runner(room=lambda: True)
    jobs.submit("one", 0, lambda: 1)
    with pytest.raises(RunError, match="twice"):
        jobs.submit("one", 0, lambda: 2)
    with pytest.raises(RunError, match="no job"):
        jobs.result("two")
    jobs.close()


def test_runner_drop_cancels_waiting_jobs():
    jobs = job_runner.Runner(workers=1)
    gate, ran = threading.Event(), []
    jobs.submit("gate", 0, gate.wait)
    jobs.submit(("noise", 3), 1, ran.append, 3)
    jobs.submit(("noise", 4), 1, ran.append, 4)
    jobs.drop(lambda key: key[0] == "noise" and key[1] != 4)
    jobs.submit(("noise", 5), 1, ran.append, 5)
    jobs.drop(lambda key: key == ("noise", 5))
    with pytest.raises(RunError, match="dropped"):
        jobs.result(("noise", 3))
    with pytest.raises(RunError, match="dropped"):
        jobs.result(("noise", 5))
    gate.set()
    jobs.result(("noise", 4))
    jobs.close()
    assert ran == [4]


def test_runner_promote_runs_once_and_first():
    jobs = job_runner.Runner(workers=1)
    gate, order = threading.Event(), []
    jobs.submit("gate", 0, gate.wait)
    jobs.submit("other", 1, order.append, "other")
    jobs.submit("guess", 2, order.append, "guess")
    jobs.promote("guess", 0)
    gate.set()
    jobs.result("other")
    jobs.close()
    assert order == ["guess", "other"]
