"""Margins and tables of tools/margins.py."""
import math

import pytest

from tools import margins


def write_log(root, bench, where, text):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_margin_of_a_lower_and_an_upper_limit():
    assert margins.margin_pct(3.0, {"min": 2.5, "max": 6.0}) == pytest.approx(20.0)
    assert margins.margin_pct(5.4, {"min": 2.5, "max": 6.0}) == pytest.approx(10.0)
    # a negative limit in dBc
    assert margins.margin_pct(-48.0, {"max": -32}) == pytest.approx(50.0)
    assert margins.margin_pct(-16.0, {"max": -32}) == pytest.approx(-50.0)
    assert margins.margin_pct(1.0, {"max": 0}) == -math.inf
    assert margins.margin_pct(0.0, {"max": 0}) is None
    assert margins.margin_pct(1.0, {}) is None


def test_tightest_row_wins_on_a_shared_figure():
    bounds = margins.limits_by_figure()
    # lock_typical and lock_corners share loop.lock_ppm; the stretch spur row is left out
    assert bounds["loop.lock_ppm"] == {"max": 100}
    assert bounds["pump.ref_spur_dbc"] == {"max": -32}
    assert bounds["model.bw_mhz"] == {"min": 2.5, "max": 6.0}


def test_figures_read_from_command_logs(tmp_path):
    write_log(tmp_path, "model", "tt", "model tt: bw_mhz=3.9\nbw_mhz = 3.9\npm_deg = 59\nwall: 3 min\n")
    write_log(tmp_path, "model", "ss", "bw_mhz = 4.2\n")
    found = margins.figures(tmp_path)
    assert found == {("model.bw_mhz", "tt"): 3.9, ("model.pm_deg", "tt"): 59.0, ("model.bw_mhz", "ss"): 4.2}


def test_garbled_figure_and_missing_runs_fail(tmp_path):
    with pytest.raises(margins.TableError):
        margins.figures(tmp_path)
    write_log(tmp_path, "model", "tt", "wall: 3 min\n")
    with pytest.raises(margins.TableError):
        margins.figures(tmp_path)
    write_log(tmp_path, "vco", "tt", "fmin_ghz = fast\n")
    with pytest.raises(margins.TableError):
        margins.figures(tmp_path)


def test_load_table_worst_corner_in_both_orders(tmp_path):
    base, loaded = tmp_path / "base", tmp_path / "loaded"
    for corner in margins.CORNERS:
        write_log(base, "model", corner, "bw_mhz = 4.0\n")
    write_log(loaded, "model", "tt", "bw_mhz = 3.0\n")
    write_log(loaded, "model", "ss", "bw_mhz = 5.7\n")
    write_log(loaded, "model", "ff", "bw_mhz = 4.0\n")
    original = margins.LOAD_FIGURES
    try:
        margins.LOAD_FIGURES = (("model.bw_mhz", "Bandwidth", "MHz"),)
        table = margins.load_table(base, loaded)
        # 5.7 against 6.0 is 5%, 3.0 against 2.5 is 20%
        assert "- 5%" in table and "- 3" in table and "- 5.7" in table
        write_log(tmp_path / "other", "model", "tt", "bw_mhz = 5.7\n")
        write_log(tmp_path / "other", "model", "ss", "bw_mhz = 3.0\n")
        assert "- 5%" in margins.load_table(base, tmp_path / "other")
        assert "no value" in margins.load_table(base, tmp_path / "other")
    finally:
        margins.LOAD_FIGURES = original


def test_crossing_table_takes_each_run_as_a_column(tmp_path):
    write_log(tmp_path / "a", "dtc", "ss_temp_-40.0", "range_ps = 700\n")
    write_log(tmp_path / "b", "dtc", "ff_temp_125.0_vdd_0.665", "range_ps = 1300\n")
    table = margins.crossing_table([tmp_path / "a", tmp_path / "b"])
    assert "ss_temp_-40.0" in table and "ff_temp_125.0_vdd_0.665" in table
    # 700 against the 650 minimum
    assert "- 8%" in table


def test_load_table_reads_corner_folders_named_with_their_sweep(tmp_path):
    write_log(tmp_path / "base", "model", "tt", "bw_mhz = 4.0\n")
    write_log(tmp_path / "loaded", "model", "tt_cwire_3e-16", "bw_mhz = 3.5\n")
    original = margins.LOAD_FIGURES
    try:
        margins.LOAD_FIGURES = (("model.bw_mhz", "Bandwidth", "MHz"),)
        table = margins.load_table(tmp_path / "base", tmp_path / "loaded")
        assert "- 3.5" in table and "- 40%" in table
    finally:
        margins.LOAD_FIGURES = original


def test_figures_found_before_a_failure_are_kept(tmp_path):
    write_log(tmp_path, "vco", "ff", "found before the failure: fmin_ghz = 2.69\nvco bench failed: cold\n")
    assert margins.figures(tmp_path) == {("vco.fmin_ghz", "ff"): 2.69}
