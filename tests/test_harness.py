import copy
import time
from pathlib import Path

import numpy as np
import pytest

from model import harness, measure, runs
from model.blocks import Blocks, BlocksError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "tests" / "cases" / "model_record.json"
TREF = 4e-9


@pytest.fixture(scope="module")
def blocks():
    return Blocks.load(RECORD)


def test_phase_error_pairs_the_nearest_div_edge():
    refd = np.arange(6) * TREF + 0.3e-9
    div = refd + np.array([20e-12, -35e-12, 0.0, 1e-9, -1.9e-9, 5e-12])
    error = harness.phase_errors(refd, div, TREF)
    assert error == pytest.approx([20e-12, -35e-12, 0.0, 1e-9, -1.9e-9, 5e-12])

    # A missing div edge pairs with no neighbour more than Tref/2 away
    lonely = harness.phase_errors(refd, np.delete(div, 3), TREF)
    assert np.isnan(lonely[3]) and np.isfinite(np.delete(lonely, 3)).all()
    assert np.isnan(harness.phase_errors(refd, [], TREF)).all()


def test_rate_words_and_status_fields():
    assert harness.rate_word(runs.RATE_A_RATIO) == (12 << 20) | 838861
    assert harness.rate_word(runs.RATE_B_RATIO) == (19 << 20) | 209715
    assert harness.ratio_of(harness.rate_word(16.3)) == pytest.approx(16.3, abs=1e-6)
    status = 1 | 1 << 3 | 21 << 4 | 9 << 9 | 30 << 13 | 5 << 18
    assert harness.status_fields(status) == {"locked": 1, "cal_fail": 0, "band_fail": 0,
                                             "write_refused": 1, "band": 21, "icp": 9,
                                             "trim": 30, "state": 5, "lock_lost": 0}
    assert harness.status_fields(status | 1 << 21)["lock_lost"] == 1
    assert harness.status_fields(1 << 22)["lock_lost"] == 0


def test_true_k_of_a_straight_and_a_bowed_dtc(blocks):
    straight = copy.deepcopy(blocks)
    straight.dtc.delay = [40e-12 + 1.6e-12 * code for code in straight.dtc.codes]
    assert runs.true_k(straight, 12.8) == pytest.approx(TREF / 1.6e-12, rel=1e-9)
    assert runs.true_k(straight, 19.2) == pytest.approx(TREF / 1.6e-12, rel=1e-9)

    # Codes stay under 2K/N, where a bow that sags at mid-code makes the slope steeper
    bowed = runs.true_k(blocks, 12.8)
    assert 0.8 * TREF / 1.62e-12 < bowed < TREF / 1.62e-12
    with pytest.raises(BlocksError):
        backward = copy.deepcopy(straight)
        backward.dtc.delay = backward.dtc.delay[::-1]
        runs.true_k(backward, 12.8)


def test_dies_pair_the_seeds_in_order(blocks):
    record = copy.deepcopy(blocks)
    assert runs.dies(record) == [None]
    assert runs.die_plant(None) == {}
    record.dtc.seeds = {seed: list(record.dtc.delay) for seed in (105, 101, 103)}
    record.pump.up_a = {seed: 50e-6 for seed in (2, 1, 3)}
    record.pump.dn_a = dict(record.pump.up_a)
    record.pump.sense_s = {3: 1e-12, 1: -2e-12, 2: 0.0}
    assert runs.dies(record, count=3) == [(101, 1), (103, 2), (105, 3)]
    assert runs.die_plant((103, 2)) == {"dtc_seed": 103, "pump_seed": 2, "sense_seed": 2}
    with pytest.raises(BlocksError):
        runs.dies(record, count=4)
    record.pump.sense_s = {}
    with pytest.raises(BlocksError):
        runs.dies(record, count=3)


def test_reduce_spur_reads_the_budget_then_the_record():
    cycles = runs.GAIN_CYCLES + runs.SPUR_RECORD
    log = synthetic_log(0, 0, cycles)
    log["k"] = np.where(np.arange(cycles) < runs.GAIN_CYCLES - runs.GAIN_AVERAGE, 500.0, 1010.0)
    log["k"][-runs.GAIN_AVERAGE:] = 1000.0
    log["locked"] = np.ones(cycles)
    log["vctrl"] = np.full(cycles, 0.3)
    log["vctrl"][runs.GAIN_CYCLES + 5] = 0.45
    log["vctrl"][runs.GAIN_CYCLES - 5] = 0.6
    log["trim"] = np.full(cycles, 16.0)
    result = runs.reduce_spur(log, 16.25, 250e6, 1000.0)
    assert result["gain_err_pct"] == pytest.approx(1.0)
    assert (result["vctrl_low"], result["vctrl_high"]) == (0.3, 0.45)
    assert result["spur_dbc"] < -150
    assert result["k_pp_pct"] == pytest.approx(1.0)
    assert abs(result["step_ps"]) < 1e-3 and result["wander_ps"] < 1e-3

    # the budget alone: none of the record's figures, and its last 1,000 cycles are judged
    short = {name: values[:runs.GAIN_CYCLES] for name, values in log.items()}
    result = runs.reduce_spur(short, 16.25, 250e6, 1000.0)
    assert all(result[name] is None for name in runs.SPUR_FIELDS)
    assert result["gain_err_pct"] == pytest.approx(1.0)
    assert (result["vctrl_low"], result["vctrl_high"]) == (0.3, 0.6)


def test_band_nearest_the_rate_at_half_supply(blocks):
    vctrl = np.asarray(blocks.ring.vctrl)
    half = {band: np.interp(blocks.vdd / 2, vctrl, freq) for band, freq in blocks.ring.freq.items()}
    for ratio in (runs.RATE_A_RATIO, runs.RATE_B_RATIO):
        band = runs.band_at_half_supply(blocks, ratio)
        error = abs(half[band] - ratio * blocks.fref)
        assert all(error <= abs(f - ratio * blocks.fref) for f in half.values())
    assert runs.band_at_half_supply(blocks, 19.2) < runs.band_at_half_supply(blocks, 12.8)


def synthetic_log(ppm, switch, cycles, fref=250e6):
    """Div edges at N = 16.25 of a ring `ppm` fast until cycle `switch`, then on frequency."""
    moduli = np.tile([16.0, 16.0, 16.0, 17.0], cycles // 4)
    fast = np.where(np.arange(moduli.size) < switch, 1 + ppm * 1e-6, 1.0)
    log = {name: np.zeros(moduli.size) for name in measure.FIELDS}
    log["time"] = np.arange(moduli.size) / fref
    log["edge_time"] = np.cumsum(moduli / (16.25 * fref * fast))
    log["edge_modulus"] = moduli
    return log


def test_lock_time_from_the_averaged_frequency():
    log = synthetic_log(400, 1500, 3000)
    seconds = runs.lock_time(log, 16.25, 250e6, start_cycle=0)

    # The 128-cycle average is inside 100 ppm once a quarter of it or less is 400 ppm fast
    assert seconds == pytest.approx((1500 + 96) * TREF, abs=3 * TREF)
    later = runs.lock_time(log, 16.25, 250e6, start_cycle=1000)
    assert later == pytest.approx(seconds - 1000 * TREF, abs=TREF / 10)
    assert runs.lock_time(synthetic_log(-400, 1500, 3000), 16.25, 250e6, start_cycle=0) == \
        pytest.approx(seconds, abs=3 * TREF)
    assert runs.lock_time(synthetic_log(400, 2800, 3000), 16.25, 250e6) == np.inf


def late(log, seconds):
    """LOG with its div edges moved later by SECONDS, one entry an edge."""
    moved = dict(log)
    moved["edge_time"] = log["edge_time"] + seconds
    return moved


def test_spur_of_a_log_with_a_known_phase_tone_and_step():
    f_out = 16.25 * 250e6
    cycles = runs.SPUR_RECORD + 500
    amplitude, peak = 0.01, 328                  # -46 dBc at 5.005 MHz, on a bin of the window
    share = peak / runs.SPUR_WINDOW
    edges = np.arange(cycles)
    wobble = amplitude / (2 * np.pi * f_out) * np.sin(2 * np.pi * share * edges)
    jump = np.where(edges >= 500 + 20000, 2e-12, 0.0)
    found = runs.spur_of(late(synthetic_log(0, 0, cycles), wobble + jump), 16.25, 250e6)
    assert found["spur_dbc"] == pytest.approx(20 * np.log10(amplitude / 2), abs=0.5)
    assert found["spur_mhz"] == pytest.approx(share * 250, rel=1e-12)
    assert found["step_ps"] == pytest.approx(2.0, rel=0.1)
    assert found["step_cycle"] == 20500
    assert found["wander_ps"] == pytest.approx(2.0, rel=0.1)

    # the step alone is no tone, only a step, and the rounding of the edge times is all there is
    alone = runs.spur_of(late(synthetic_log(0, 0, cycles), -jump), 16.25, 250e6)
    assert alone["spur_dbc"] < -150
    assert alone["step_ps"] == pytest.approx(-2.0, rel=0.1)


@pytest.mark.parametrize("first", [True, False])
def test_spur_of_the_window_that_holds_the_larger_tone(first):
    f_out = 16.25 * 250e6
    cycles = runs.SPUR_RECORD
    edges = np.arange(cycles)
    weak = 0.002 * np.sin(2 * np.pi * 1000 / runs.SPUR_WINDOW * edges)
    strong = 0.02 * np.sin(2 * np.pi * 3000 / runs.SPUR_WINDOW * edges)
    quarter = runs.SPUR_WINDOW // 2
    strong = np.where(edges < quarter if first else edges >= cycles - quarter, strong, 0.0)
    found = runs.spur_of(late(synthetic_log(0, 0, cycles), (weak + strong) / (2 * np.pi * f_out)), 16.25, 250e6)
    assert found["spur_mhz"] == pytest.approx(3000 / runs.SPUR_WINDOW * 250)
    assert found["spur_cycle"] == (0 if first else cycles - runs.SPUR_WINDOW)
    assert found["spur_dbc"] > 20 * np.log10(0.002 / 2) + 3


def test_spur_of_a_short_or_garbled_log_fails():
    log = synthetic_log(0, 0, runs.SPUR_RECORD - 4)
    with pytest.raises(measure.LogError):
        runs.spur_of(log, 16.25, 250e6)
    log = synthetic_log(0, 0, runs.SPUR_RECORD)
    log["edge_time"] = log["edge_time"].copy()
    log["edge_time"][5000] = np.nan
    with pytest.raises(measure.LogError):
        runs.spur_of(log, 16.25, 250e6)
    log = synthetic_log(0, 0, runs.SPUR_RECORD)
    log["edge_modulus"] = log["edge_modulus"][:-1]
    with pytest.raises(measure.LogError):
        runs.spur_of(log, 16.25, 250e6)


def test_smoke_a_few_hundred_cycles(blocks, tmp_path):
    runner = runs.Runner(blocks, tmp_path)
    start = time.time()
    log = runner.run("smoke", 400, [{"cycle": 20, "read": harness.RATE_A}])
    assert time.time() - start < 30

    assert log["time"].size == 400
    assert np.diff(log["time"]) == pytest.approx(np.full(399, TREF))
    assert log["read_value"].tolist() == [harness.rate_word(runs.RATE_A_RATIO)]

    # Band search has begun: div edges come from the ring at the ladder voltage
    assert log["edge_time"].size > 100
    assert np.all(np.isin(log["edge_modulus"], np.arange(11, 22)))


def test_a_lane_logs_every_field_of_its_rows(blocks):
    assert set(harness.ROW) == set(measure.FIELDS) - {"error"} | set(harness.INNER)
    lane = harness.Lane(0, harness.Plant(blocks))
    lane.rows += [tuple(float(10 * row + column) for column in range(len(harness.ROW))) for row in range(3)]
    log = lane.log()
    for column, name in enumerate(harness.ROW):
        assert log[name].tolist() == [column, 10 + column, 20 + column], name
    assert np.isnan(log["error"]).all() and log["edge_time"].size == 0
    assert log["read_cycle"].size == 0
