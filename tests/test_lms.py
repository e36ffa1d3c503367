"""The lms runs: every die from its own starts, and the worst over dies, words and starts."""
from pathlib import Path

import numpy as np
import pytest

from model import runs
from model.blocks import Blocks, BlocksError
from model.harness import K_INIT, K_ONE

RECORD = Path(__file__).resolve().parent / "cases" / "model_record.json"


@pytest.fixture(scope="module")
def seeded():
    """The test record with three dies whose DTC gains differ by a few percent."""
    record = Blocks.load(RECORD)
    record.dtc.seeds = {seed: [delay * scale for delay in record.dtc.delay]
                        for seed, scale in ((101, 1.0), (102, 1.04), (103, 0.95))}
    record.pump.up_a = {seed: record.pump.unit_a * 16 for seed in (1, 2, 3)}
    record.pump.dn_a = dict(record.pump.up_a)
    record.pump.sense_s = {1: 1e-12, 2: -2e-12, 3: 0.0}
    return record


def k_written(lane):
    writes = [action["write"][1] for action in lane["actions"] if "write" in action and action["write"][0] == K_INIT]
    return writes[0] / K_ONE if writes else None


def test_each_die_starts_30_percent_off_its_own_gain(seeded):
    every = runs.dies(seeded, count=3)
    for start, scale in (("high", 1.3), ("low", 0.7)):
        job, keys = runs.lms_job(seeded, every, runs.RATE_B_RATIO, start)
        name, cycles, lanes, _, _, arguments = job
        assert cycles == runs.GAIN_CYCLES + runs.SPUR_RECORD
        assert keys == [(die, runs.RATE_B_RATIO, start) for die in every]
        for die, lane, (ratio, _, k) in zip(every, lanes, arguments):
            own = runs.true_k(seeded, runs.RATE_B_RATIO, die[0])
            assert k == pytest.approx(own)
            assert k_written(lane) == pytest.approx(scale * own, abs=1 / K_ONE)
            assert lane["plant"] == runs.die_plant(die)
        gains = [k for _, _, k in arguments]
        assert max(gains) / min(gains) > 1.08


def test_preset_runs_write_no_k(seeded):
    every = runs.dies(seeded, count=3)
    job, _ = runs.lms_job(seeded, every, 16.3, "reset")
    assert all(k_written(lane) is None for lane in job[2])
    assert all(any("write" in action for action in lane["actions"]) for lane in job[2])


class FakeRunner:
    """Stands in for Runner: each side-by-side job gives each lane a result named after it."""

    def __init__(self, blocks):
        self.blocks = blocks
        self.jobs = []

    def many(self, jobs):
        self.jobs += jobs
        return {job[0]: [f"{job[0]}:{index}" for index, _ in enumerate(job[2])] for job in jobs}


def test_lms_runs_cover_every_die_word_and_start(seeded, monkeypatch):
    monkeypatch.setattr(runs, "DIES", 3)
    runner = FakeRunner(seeded)
    found = runs.lms_runs(runner)
    every = runs.dies(seeded, count=3)
    expected = {(die, ratio, "reset") for die in every for ratio in runs.SPUR_RATIOS}
    expected |= {(die, ratio, start) for die in every for ratio in runs.GAIN_RATIOS + runs.GAIN_WORDS
                 for start in ("high", "low")}
    assert set(found) == expected
    assert len(runner.jobs) == len(runs.SPUR_RATIOS) + 2 * len(runs.GAIN_RATIOS) + 2 * len(runs.GAIN_WORDS)

    # the repeating words run the LMS budget alone, the others the spur record as well
    for name, cycles, *_ in runner.jobs:
        short = any(name.startswith(f"dies_{ratio:.6f}_") for ratio in runs.GAIN_WORDS)
        assert cycles == (runs.GAIN_CYCLES if short else runs.GAIN_CYCLES + runs.SPUR_RECORD)

    # each result belongs to its own lane
    die, ratio = every[2], runs.RATE_A_RATIO
    assert found[(die, ratio, "low")] == f"dies_{ratio:.6f}_low:2"


def test_lms_runs_need_the_dies():
    with pytest.raises(BlocksError):
        runs.lms_runs(FakeRunner(Blocks.load(RECORD)))


def result(spur=-50.0, gain=0.1, locked=True, vctrl=(0.30, 0.31), trim=(12, 14), mhz=1.953, step=0.2,
           wander=0.3, k_pp=0.1):
    return {"gain_err_pct": gain, "spur_dbc": spur, "spur_mhz": mhz, "spur_cycle": 28192, "step_ps": step,
            "step_cycle": 30000, "wander_ps": wander, "k_pp_pct": k_pp, "locked": locked,
            "vctrl_low": vctrl[0], "vctrl_high": vctrl[1], "trim_low": trim[0], "trim_high": trim[1]}


def every_run(**changes):
    results = {}
    for die in ((101, 1), (102, 2)):
        for ratio in runs.SPUR_RATIOS:
            results[(die, ratio, "reset")] = result()
        for ratio in runs.GAIN_RATIOS:
            for start in ("high", "low"):
                results[(die, ratio, start)] = result()
        for ratio in runs.GAIN_WORDS:
            for start in ("high", "low"):
                results[(die, ratio, start)] = budget_only()
    results.update(changes)
    return results


def budget_only(gain=0.1):
    """A run of the LMS budget alone, as reduce_spur gives it: no spur record's figures."""
    return result(gain=gain) | dict.fromkeys(runs.SPUR_FIELDS)


def test_a_repeating_word_counts_for_the_gain_row_in_both_orders():
    results = every_run()
    word = runs.GAIN_WORDS[1]
    results[((102, 2), word, "low")] = budget_only(gain=-2.6)
    results[((101, 1), runs.RATE_B_RATIO, "high")] = result(gain=1.5)
    for order in (list(results.items()), list(reversed(list(results.items())))):
        figures, notes, worst = runs.spur_figures(dict(order))
        assert notes == []
        assert figures["gain_err_pct"] == pytest.approx(2.6)
        assert worst["gain_err"] == ((102, 2), word, "low")
        assert figures[f"k_err_pct_{runs.tag_of(word)}"] == pytest.approx(2.6)
        assert figures["frac_spur_dbc"] == -50.0


@pytest.mark.parametrize("change", [{"locked": False}, {"vctrl": (0.14, 0.30)}, {"vctrl": (0.30, 0.52)},
                                    {"trim": (0, 5)}, {"trim": (20, 31)}])
def test_no_figure_from_a_run_that_missed_its_criteria(change):
    results = every_run()
    results[((101, 1), 16.3, "reset")] = result(-47.0, 0.9, **change)
    figures, notes, _ = runs.spur_figures(results)
    assert len(notes) == 1
    assert "frac_spur_dbc" not in figures and "gain_err_pct" not in figures


def test_worst_is_found_over_every_run_in_both_orders():
    # the worst spur from a 30% start on one die, the worst gain error on the other
    results = every_run(**{})
    results[((102, 2), runs.RATE_A_RATIO, "high")] = result(spur=-37.0)
    results[((101, 1), runs.RATE_B_RATIO, "low")] = result(gain=-1.4)
    results[((101, 1), 16.3, "reset")] = result(spur=-40.0, gain=3.0)
    for order in (list(results.items()), list(reversed(list(results.items())))):
        figures, notes, worst = runs.spur_figures(dict(order))
        assert notes == []
        assert figures["frac_spur_dbc"] == -37.0
        assert worst["frac_spur"] == ((102, 2), runs.RATE_A_RATIO, "high")
        # a preset start counts for K's error at its word, not for the gain row
        assert figures["gain_err_pct"] == pytest.approx(1.4)
        assert worst["gain_err"] == ((101, 1), runs.RATE_B_RATIO, "low")
        assert figures[f"k_err_pct_{runs.tag_of(16.3)}"] == pytest.approx(3.0)


def test_the_worst_spur_carries_its_frequency_and_the_record_figures_their_worst():
    results = every_run()
    results[((102, 2), runs.RATE_B_RATIO, "low")] = result(spur=-41.0, mhz=24.99, step=-2.1, k_pp=0.4)
    results[((101, 1), 16.3, "reset")] = result(spur=-44.0, mhz=0.122, step=1.5, wander=2.6, k_pp=0.9)
    results[((102, 2), 16.3, "reset")] = result(spur=-60.0, step=0.4, wander=1.2, k_pp=0.5)
    for order in (list(results.items()), list(reversed(list(results.items())))):
        figures, _, worst = runs.spur_figures(dict(order))
        assert (figures["frac_spur_dbc"], figures["frac_spur_mhz"]) == (-41.0, 24.99)
        assert figures["frac_spur_cycle"] == 28192
        assert worst["frac_spur"] == ((102, 2), runs.RATE_B_RATIO, "low")

        # the step is the largest either way, so a fall of 2.1 ps beats a rise of 1.5 ps
        assert figures["phase_step_ps"] == pytest.approx(2.1)
        assert worst["phase_step"] == ((102, 2), runs.RATE_B_RATIO, "low")
        assert figures["phase_step_cycle"] == 30000
        assert figures["phase_wander_ps"] == pytest.approx(2.6)
        assert worst["phase_wander"] == ((101, 1), 16.3, "reset")
        assert figures["k_pp_pct"] == pytest.approx(0.9)
        assert worst["k_pp"] == ((101, 1), 16.3, "reset")


def test_each_word_prints_its_own_worst():
    results = every_run()
    results[((101, 1), 16.3, "reset")] = result(spur=-44.0, mhz=0.488, wander=2.6, k_pp=0.03)
    results[((102, 2), 16.3, "reset")] = result(spur=-52.0, mhz=1.953, wander=0.4, k_pp=0.09)
    results[((102, 2), runs.RATE_A_RATIO, "low")] = result(spur=-41.0, mhz=24.99, k_pp=0.2)
    tag, rate_a = runs.tag_of(16.3), runs.tag_of(runs.RATE_A_RATIO)
    for order in (list(results.items()), list(reversed(list(results.items())))):
        figures, _, _ = runs.spur_figures(dict(order))
        assert (figures[f"spur_dbc_{tag}"], figures[f"spur_mhz_{tag}"]) == (-44.0, 0.488)
        assert figures[f"wander_ps_{tag}"] == pytest.approx(2.6)
        assert figures[f"k_pp_pct_{tag}"] == pytest.approx(0.09)
        assert (figures[f"spur_dbc_{rate_a}"], figures[f"spur_mhz_{rate_a}"]) == (-41.0, 24.99)
        assert figures[f"k_pp_pct_{rate_a}"] == pytest.approx(0.2)


@pytest.mark.parametrize("missing", ["spur", "step", "wander", "k_pp"])
def test_a_run_without_its_spur_fails(missing):
    results = every_run()
    results[((101, 1), runs.RATE_A_RATIO, "high")] = result(**{missing: None})
    with pytest.raises(ValueError, match="missing"):
        runs.spur_figures(results)
    results[((101, 1), runs.RATE_A_RATIO, "high")] = result(**{missing: np.nan})
    with pytest.raises(ValueError, match="missing"):
        runs.spur_figures(results)
