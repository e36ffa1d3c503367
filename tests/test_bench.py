import io
import os

import numpy as np
import pytest

from strobe import bench
from strobe.measure import MeasurementError
from strobe.spice import SimulationError


def test_show_prints_integers_and_floats():
    out = io.StringIO()
    bench.show({"count_err": 0, "lock_ppm": 28.81234567, "cycles": np.int64(32)}, out)
    assert out.getvalue().splitlines() == ["count_err = 0", "lock_ppm = 28.8123", "cycles = 32"]


def test_show_refuses_a_figure_that_is_not_finite():
    with pytest.raises(MeasurementError):
        bench.show({"power_mw": float("nan")}, io.StringIO())


def test_main_prints_figures(capsys):
    bench.main("check", lambda figures: figures.update(power_mw=0.81))
    assert capsys.readouterr().out == "power_mw = 0.81\n"


class OwnError(RuntimeError):
    pass


@pytest.mark.parametrize("error", [SimulationError("ngspice stopped"), MeasurementError("no edge"),
                                   OwnError("no lock")])
def test_main_exits_one_on_a_known_error(capsys, error):
    def run(figures):
        figures["band"] = 9
        raise error

    with pytest.raises(SystemExit) as stop:
        bench.main("check", run, (OwnError,))
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "band = 9" in captured.err and f"check bench failed: {error}" in captured.err


def test_main_lets_an_unknown_error_through():
    def run(figures):
        raise KeyError("code")

    with pytest.raises(KeyError):
        bench.main("check", run)


def _twice(value):
    return 2 * value


def _fail(message):
    raise MeasurementError(message)


def _sleep():
    import time
    time.sleep(60)


def test_worker_returns_its_result():
    worker = bench.Worker(_twice, np.arange(3))
    assert list(worker.result()) == [0, 2, 4]
    worker.stop()


def test_worker_raises_its_error():
    worker = bench.Worker(_fail, "no edges")
    with pytest.raises(MeasurementError, match="no edges"):
        worker.result()
    worker.stop()


def test_stopped_worker_ends_at_once():
    worker = bench.Worker(_sleep)
    worker.stop()
    assert worker.process.exitcode not in (None, 0)


def test_worker_that_dies_raises():
    worker = bench.Worker(os._exit, 3)
    with pytest.raises(RuntimeError, match="exit code 3"):
        worker.result()
    worker.stop()



def _interval(folder, name, seconds):
    import time
    start = time.monotonic()
    time.sleep(seconds)
    (folder / name).write_text(f"{start} {time.monotonic()}")
    return name


def test_run_all_gives_each_result_by_its_key_in_order(tmp_path):
    calls = {"slow": (_interval, tmp_path, "slow", 0.3)} | {k: (_twice, k) for k in range(6)}
    found = bench.run_all(calls, 3)
    assert found == {"slow": "slow"} | {k: 2 * k for k in range(6)}
    assert list(found) == list(calls)


def test_run_all_keeps_to_its_workers(tmp_path):
    calls = {f"run{k}": (_interval, tmp_path, f"run{k}", 0.3) for k in range(5)}
    assert bench.run_all(calls, 2) == {name: name for name in calls}
    spans = [[float(x) for x in (tmp_path / name).read_text().split()] for name in calls]
    running = [sum(start <= moment < end for start, end in spans) for moment, _ in spans]
    assert max(running) == 2


def test_run_all_stops_the_others_on_an_error(tmp_path):
    import time
    start = time.monotonic()
    calls = {"slow": (_sleep,), "broken": (_fail, "no edges"), "never": (_interval, tmp_path, "never", 0.0)}
    with pytest.raises(MeasurementError, match="no edges"):
        bench.run_all(calls, 2)
    assert time.monotonic() - start < 20
    assert not (tmp_path / "never").exists()
