import io
import subprocess
import sys

import pytest

from strobe import bench
from tools import budget

BUSY = "import time\nwhile time.process_time() < 1.0: pass"


def test_accounted_counts_a_child_it_waited_for():
    out = io.StringIO()
    with bench.accounted(out):
        before = bench.cpu_seconds()
        subprocess.run([sys.executable, "-c", BUSY], check=True)
        spent = bench.cpu_seconds() - before
    assert 0.9 < spent < 1.4
    cpu, wall = budget.accounting(out.getvalue(), "test")
    assert cpu >= spent / 60 - 1e-3 and wall >= 0.9 / 60


def test_accounted_prints_on_a_failure_too():
    out = io.StringIO()
    with pytest.raises(SystemExit):
        with bench.accounted(out):
            sys.exit(1)
    assert out.getvalue().startswith(bench.ACCOUNTING)


def _log(folder, bench_name, corner, cpu, wall, extra=""):
    path = folder / bench_name / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"figure = 1\n{extra}{bench.accounting_line(cpu * 60, wall * 60)}\n")


def _run(tmp_path):
    for corner, cpu in zip(budget.CORNERS, (3.0, 5.0, 4.0)):
        _log(tmp_path / "spec", "vco", corner, cpu, cpu / 2)
    _log(tmp_path / "spec", "flow", "tt", 8.0, 2.0)
    for corner in ("tt", "ff"):
        _log(tmp_path / "faults" / "band_bit3" / "run" / "spec", "vco", corner, 6.0, 1.0)
    return tmp_path


def test_reads_every_bench_and_fault_with_its_sums(tmp_path):
    spec, faults = budget.read_run(_run(tmp_path))
    assert spec["vco"] == {"tt": (3.0, 1.5), "ss": (5.0, 2.5), "ff": (4.0, 2.0)}
    assert spec["flow"] == {"tt": (8.0, 2.0)}
    assert faults == {"band_bit3": ("vco", {"tt": (6.0, 1.0), "ff": (6.0, 1.0)})}
    text = "\n".join(budget.table(spec, faults, "run x", whole=(40.0, 10.0)))
    assert "Spec benches 20.0 CPU-minutes, faults 12.0" in text
    assert "took the other 8.0 CPU-minutes" in text
    assert "     - 5.0 (2.5)" in text


def test_a_bench_with_no_accounting_line_fails(tmp_path):
    _run(tmp_path)
    (tmp_path / "spec" / "vco" / "ss" / "command.log").write_text("figure = 1\n")
    with pytest.raises(budget.BudgetError, match="0 accounting lines"):
        budget.read_run(tmp_path)


def test_two_accounting_lines_fail(tmp_path):
    _log(tmp_path / "spec", "dtc", "tt", 1.0, 1.0, extra=bench.accounting_line(60, 60) + "\n")
    with pytest.raises(budget.BudgetError, match="2 accounting lines"):
        budget.read_run(tmp_path)


def test_a_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.read_run(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(budget.BudgetError, match="no bench"):
        budget.read_run(tmp_path)


def test_times_of_the_shell_and_its_children_add_up():
    assert budget.ci_times("0m1.500s 0m0.500s\n120m0.000s 6m0.000s\n") == pytest.approx(126 + 2 / 60)


@pytest.mark.parametrize("text", ["", "0m1.5s 0m0.5s\n", "0m1.5s 0m0.5s\n1:02 0m1s\n", "a b\nc d\n"])
def test_garbled_times_fail(text):
    with pytest.raises(budget.BudgetError):
        budget.ci_times(text)


def test_main_fails_on_a_bench_with_no_line(tmp_path, capsys):
    _run(tmp_path)
    (tmp_path / "spec" / "flow" / "tt" / "command.log").write_text("killed\n")
    assert budget.main([str(tmp_path)]) == 1
    assert "flow tt: 0 accounting lines" in capsys.readouterr().err
