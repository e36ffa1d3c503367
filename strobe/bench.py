"""Figure printing, exit status and forked workers for the command benches."""
import contextlib
import multiprocessing
import multiprocessing.connection
import os
import signal
import sys
import time

import numpy as np

from strobe.measure import MeasurementError
from strobe.spice import SimulationError

KNOWN_ERRORS = (SimulationError, MeasurementError, OSError, ValueError)


def show(figures, out=None):
    """Print FIGURES as `name = value` lines; a figure that is not finite raises."""
    out = out or sys.stdout
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            print(f"{name} = {value}", file=out)
            continue
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", file=out)


ACCOUNTING = "accounting:"


def accounting_line(cpu_s, wall_s):
    """The line that tools.budget reads: CPU and wall minutes of one bench run."""
    return f"{ACCOUNTING} {cpu_s / 60:.3f} cpu min, {wall_s / 60:.3f} wall min"


def cpu_seconds():
    """User and system seconds of this process and of every child it has waited for, and
    theirs in turn: ngspice runs, forked workers and the runs that those waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


@contextlib.contextmanager
def accounted(out=None):
    """On leaving, pass or fail, print accounting_line() of the time spent inside to stderr."""
    start = time.monotonic()
    try:
        yield
    finally:
        print(accounting_line(cpu_seconds(), time.monotonic() - start), file=out or sys.stderr, flush=True)


def main(name, run, errors=()):
    """Call run(figures), which fills the dict it is given, and print the figures.

    On one of the known errors, or one of ERRORS, the figures found so far go to
    stderr with the error, and the bench exits with status 1. Either way the bench's
    CPU and wall minutes go to stderr last.
    """
    figures = {}
    with accounted():
        try:
            run(figures)
            show(figures)
        except KNOWN_ERRORS + tuple(errors) as error:
            for figure, value in figures.items():
                print(f"found before the failure: {figure} = {value}", file=sys.stderr)
            print(f"{name} bench failed: {error}", file=sys.stderr)
            sys.exit(1)


class Worker:
    """FUNCTION(*ARGS) in a forked process, so that a bench keeps two ngspice runs going.

    result() waits for its return value or raises its error; stop() ends a worker whose
    result is no longer wanted. Fork it before the bench starts a thread of its own.
    """

    def __init__(self, function, *args):
        context = multiprocessing.get_context("fork")
        self.receive, send = context.Pipe(duplex=False)
        self.process = context.Process(target=_work, args=(send, function, args))
        self.process.start()
        send.close()

    def result(self):
        try:
            kind, value = self.receive.recv()
        except EOFError:
            self.process.join()
            raise RuntimeError(f"worker quit with exit code {self.process.exitcode} and no result") from None
        self.process.join()
        if kind == "error":
            raise value
        return value

    def stop(self):
        if self.process.is_alive():
            self.process.terminate()
        self.process.join()
        self.receive.close()


def run_all(calls, workers):
    """Results of CALLS, a dict of (function, *args) tuples, by the same keys in the same order.

    Each call runs in a Worker of its own, WORKERS at a time, started in the
    order of CALLS. The first error stops the running workers and is raised.
    """
    waiting = list(calls.items())
    running, results = {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < workers:
                key, (function, *args) = waiting.pop(0)
                worker = Worker(function, *args)
                running[worker.receive] = key, worker
            for ready in multiprocessing.connection.wait(list(running)):
                key, worker = running.pop(ready)
                try:
                    results[key] = worker.result()
                finally:
                    worker.stop()
    finally:
        for _, worker in running.values():
            worker.stop()
    return {key: results[key] for key in calls}


def _quit(number, frame):
    raise SystemExit(1)


def _work(send, function, args):
    # SIGTERM becomes SystemExit, so subprocess.run kills the ngspice run it is waiting on
    signal.signal(signal.SIGTERM, _quit)
    try:
        message = ("result", function(*args))
    except Exception as error:
        message = ("error", error)
    try:
        send.send(message)
    except Exception:
        send.send(("error", RuntimeError(f"{type(message[1]).__name__}: {message[1]}")))
    send.close()
