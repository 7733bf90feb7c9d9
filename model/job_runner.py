# ---------------------------------------------------------------------------
# job_runner.py: worker threads for the ngspice and Icarus runs
# ---------------------------------------------------------------------------

import itertools
import math
import os
import queue
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, Future, wait


# ngspice and Icarus processes that one command job runs at once
WORKERS = 4

# The sign-off already runs a job on every processor while it works through
# the spec rows, and more processes than processors only slow each of them.
# Beyond the first, a worker therefore starts a run only while the machine's
# run queue leaves a processor free, which it has when the sign-off runs fewer
# jobs (faults, the last jobs of the spec). The results do not depend on it.
ROOM_POLL = 2.0


def machine_has_room(path="/proc/loadavg", processors=None):
    """True while fewer processes are runnable than there are processors,
    this one included; False where the run queue can't be read."""
    processors = processors or os.cpu_count() or 1
    try:
        with open(path) as handle:
            runnable = int(handle.read().split()[3].split("/")[0])
    except (OSError, ValueError, IndexError):
        return False
    return runnable <= processors


class RunError(RuntimeError):
    pass


class Runner:
    """Jobs on WORKERS threads, the lowest priority number first and then in
    the order submitted. Each job starts at most one child process at a time.
    Results are kept by key, so the order in which jobs finish never shows.
    Every worker but the first takes a job only while room() is true."""

    def __init__(self, workers=WORKERS, room=machine_has_room):
        self.waiting = queue.PriorityQueue()
        self.jobs = {}
        self.failed = Future()
        self.calls = {}
        self.unwanted = []
        self.order = itertools.count()
        self.lock = threading.Lock()
        self.busy = 0
        self.peak = 0
        self.room = room
        self.closing = threading.Event()
        self.threads = [threading.Thread(target=self.work, args=(index,), daemon=True)
                        for index in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, key, priority, function, *arguments):
        with self.lock:
            if key in self.jobs:
                raise RunError(f"job {key} submitted twice")
            self.calls[key] = (function, arguments)
            future = Future()
            self.jobs[key] = future
            if any(unwanted(key) for unwanted in self.unwanted):
                future.cancel()
                future.set_running_or_notify_cancel()
                return future
        self.waiting.put((priority, next(self.order), future, function, arguments))
        return future

    def promote(self, key, priority):
        """Queue a waiting job again at a lower priority number. The worker
        that takes it first runs it, and the other entry is passed over."""
        with self.lock:
            future = self.jobs[key]
            function, arguments = self.calls[key]
        if not future.done() and not future.running():
            self.waiting.put((priority, next(self.order), future, function, arguments))

    def drop(self, unwanted):
        """Cancel the jobs not started whose key unwanted(key) accepts, now
        and when submitted later."""
        with self.lock:
            self.unwanted.append(unwanted)
            futures = [future for key, future in self.jobs.items() if unwanted(key)]
            for future in futures:
                if not future.cancelled() and future.cancel():
                    future.set_running_or_notify_cancel()

    def has(self, key):
        with self.lock:
            return key in self.jobs

    def result(self, key):
        """The job's result, or the first failure of any job as soon as there
        is one, so that a failed run stops the command early."""
        with self.lock:
            if key not in self.jobs:
                raise RunError(f"no job {key}")
            future = self.jobs[key]
        if future.cancelled():
            raise RunError(f"job {key} was dropped")
        wait([future, self.failed], return_when=FIRST_COMPLETED)
        if future.done():
            return future.result()
        return self.failed.result()

    def work(self, index):
        while True:
            if index > 0:
                if self.closing.is_set():
                    return
                if not self.room():
                    time.sleep(ROOM_POLL)
                    continue
                try:
                    entry = self.waiting.get(timeout=ROOM_POLL)
                except queue.Empty:
                    continue
            else:
                entry = self.waiting.get()
            _, _, future, function, arguments = entry
            if future is None:
                return
            with self.lock:
                if future.running() or future.done() or not future.set_running_or_notify_cancel():
                    continue
                self.busy += 1
                self.peak = max(self.peak, self.busy)
            try:
                result = function(*arguments)
            except BaseException as error:
                future.set_exception(error)
                with self.lock:
                    if not self.failed.done():
                        self.failed.set_exception(error)
            else:
                future.set_result(result)
            finally:
                with self.lock:
                    self.busy -= 1

    def close(self):
        """Cancel the jobs not started, wait for the rest and raise the first
        failure of any job that ran, needed or not."""
        with self.lock:
            futures = list(self.jobs.items())
        for _, future in futures:
            future.cancel()
        self.closing.set()
        for _ in self.threads:
            self.waiting.put((math.inf, next(self.order), None, None, None))
        for thread in self.threads:
            thread.join()
        for key, future in futures:
            if not future.cancelled() and future.exception() is not None:
                raise future.exception()


def log(text):
    print(text, file=sys.stderr, flush=True)
