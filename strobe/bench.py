"""Figure printing, exit status and forked workers for the command benches."""
import multiprocessing
import multiprocessing.connection
import signal
import sys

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


def main(name, run, errors=()):
    """Call run(figures), which fills the dict it is given, and print the figures.

    On one of the known errors, or one of ERRORS, the figures found so far go to
    stderr with the error, and the bench exits with status 1.
    """
    figures = {}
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
