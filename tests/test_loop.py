import dataclasses
from pathlib import Path

import numpy as np
import pytest

from benches import loop as loop_bench
from model.blocks import Blocks
from strobe import blocks, loop
from strobe.measure import MeasurementError

TREF = 4e-9
TARGET = blocks.LOCK_FREQUENCY


def test_phase_error_sign_and_pairing():
    refd = np.arange(10) * TREF + 1e-9
    div = refd + 30e-12
    times, errors = loop.phase_errors(refd, div, TREF)
    assert times == pytest.approx(refd)
    assert errors == pytest.approx(np.full(10, 30e-12))
    _, early = loop.phase_errors(refd, refd - 30e-12, TREF)
    assert early == pytest.approx(np.full(10, -30e-12))


def test_frequency_error_from_drift():
    k = np.arange(200)
    slow = 0.4e-12 * k            # div period 0.4 ps long: 100 ppm slow
    assert loop.frequency_error_ppm(slow, TREF) == pytest.approx(-100.0)
    assert loop.frequency_error_ppm(-slow, TREF) == pytest.approx(100.0)
    assert loop.frequency_error_ppm(2 * slow, TREF) == pytest.approx(-200.0)
    with pytest.raises(MeasurementError):
        loop.frequency_error_ppm([1e-12], TREF)


def test_slipping_loop_is_not_locked():
    # 0.8 ns more each cycle, paired back into half a period: a 20% slow ring
    drift = 0.8e-9 * np.arange(100)
    wrapped = (drift + TREF / 2) % TREF - TREF / 2
    assert loop.frequency_error_ppm(wrapped, TREF) == pytest.approx(-2e5, rel=1e-6)


def test_cycle_counts_and_errors():
    period = 250e-12
    vco = np.arange(400) * period + 10e-12
    moduli = [16, 15, 17, 16]
    div = np.concatenate([[20e-12], 20e-12 + np.cumsum(moduli) * period])
    counts = loop.cycle_counts(vco, div)
    assert list(counts) == moduli
    assert loop.count_errors(counts, moduli) == 0
    assert loop.count_errors(counts, [16, 16, 17, 16]) == 1
    missing = np.delete(vco, 20)
    assert loop.count_errors(loop.cycle_counts(missing, div), moduli) == 1
    with pytest.raises(MeasurementError):
        loop.count_errors([], [])


def test_sign_errors_both_ways():
    errors = np.array([20e-12, -20e-12, 5e-12, 0.1e-12])
    right = np.array([1e-15, -1e-15, 2e-15, -3e-15])
    assert loop.sign_errors(errors, right) == (0, 3)
    assert loop.sign_errors(errors, -right) == (3, 3)
    with pytest.raises(MeasurementError):
        loop.sign_errors(errors, right[:2])


def test_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        loop.phase_errors([2e-9, 1e-9], [1e-9], TREF)
    with pytest.raises(MeasurementError):
        loop.phase_errors([1e-9], [3.5e-9], TREF)
    with pytest.raises(MeasurementError):
        loop.cycle_counts([], [1e-9, 2e-9])


# +1 -1 -1 +1 has no mean and no slope over every four cycles
RIPPLE = np.tile([1.0, -1.0, -1.0, 1.0], 6) * 1e-12


def test_window_spread_and_drift():
    k = np.arange(24)
    spread, drift = loop.window_figures(2e-12 + 0.1e-12 * k + RIPPLE, TREF)
    assert spread == pytest.approx(1e-12, rel=1e-6)
    assert drift == pytest.approx(2.3e-12, rel=1e-6)
    spread, drift = loop.window_figures(2e-12 - 0.2e-12 * k + 3 * RIPPLE, TREF)
    assert spread == pytest.approx(3e-12, rel=1e-6)
    assert drift == pytest.approx(-4.6e-12, rel=1e-6)
    with pytest.raises(MeasurementError):
        loop.window_figures([1e-12, np.nan, 2e-12], TREF)


def test_settled_needs_both_bounds_and_a_full_window():
    k = np.arange(24)
    errors = np.concatenate([np.full(10, 50e-12), -8e-12 + 0.1e-12 * k + RIPPLE])
    assert loop.is_settled(errors, TREF, 24, 1.5e-12, 3e-12)
    assert not loop.is_settled(errors, TREF, 24, 0.5e-12, 3e-12)
    assert not loop.is_settled(errors, TREF, 24, 1.5e-12, 2e-12)
    falling = np.concatenate([errors[:10], -8e-12 - 0.1e-12 * k + RIPPLE])
    assert not loop.is_settled(falling, TREF, 24, 1.5e-12, 2e-12)
    assert not loop.is_settled(errors[-20:], TREF, 24, 1.5e-12, 3e-12)
    # the window includes the start error
    assert not loop.is_settled(errors, TREF, 30, 1.5e-12, 3e-12)


def test_step_error_against_the_step():
    modelled = 50e-12 * np.exp(-np.arange(12) / 4)
    assert loop.step_error_pct(modelled + 5e-12, modelled, 50e-12) == pytest.approx(10.0)
    assert loop.step_error_pct(modelled, modelled + 5e-12, -25e-12) == pytest.approx(20.0)
    assert loop.step_error_pct(modelled, modelled, 50e-12) == 0
    with pytest.raises(MeasurementError):
        loop.step_error_pct(modelled, modelled[:-1], 50e-12)
    with pytest.raises(MeasurementError):
        loop.step_error_pct(modelled, modelled, 0.0)


def test_lead_point_before_the_last_div_edge():
    period = 250e-12
    ring = np.arange(100) * period + 10e-12
    div = ring[[16, 32, 48]] + 40e-12
    assert loop.lead_point(div, ring, 8) == pytest.approx(ring[40] + period / 2)
    assert loop.lead_point(div, ring, 3) == pytest.approx(ring[45] + period / 2)
    with pytest.raises(MeasurementError):
        loop.lead_point(div, ring, 16)
    with pytest.raises(MeasurementError):
        loop.lead_point(div[:1], ring, 8)


def test_settled_level_rejects_a_turning_point():
    # a slow undershoot whose bottom sits in the middle of the last window
    k = np.arange(48)
    undershoot = -16e-12 + 0.02e-12 * (k - 35.5) ** 2
    assert loop.is_settled(undershoot, TREF, 24, 2e-12, 3e-12)
    assert not loop.is_settled(undershoot, TREF, 24, 2e-12, 3e-12, level=True)
    flat = -8e-12 + np.tile(RIPPLE, 2)
    assert loop.is_settled(flat, TREF, 24, 2e-12, 3e-12, level=True)
    assert not loop.is_settled(flat[-40:], TREF, 24, 2e-12, 3e-12, level=True)


# Block figures of the loop bench

RECORD = Path(__file__).parent / "cases" / "blocks_tt.json"


def searched(blocks, bands):
    return dataclasses.replace(blocks, ring=dataclasses.replace(blocks.ring, freq={
        band: blocks.ring.freq[band] for band in bands}))


@pytest.mark.parametrize("between, band", [(0.2, 8), (0.8, 9)])
def test_pick_band_takes_the_nearer_of_the_pair(between, band):
    freq = {b: 7e9 / (1 + 0.08 * b) for b in range(32)}
    assert loop_bench.pick_band(freq.get, freq[8] + between * (freq[9] - freq[8])) == band


def test_block_figures_from_the_bands_that_band_search_visits():
    whole = Blocks.load(RECORD)
    figures = loop_bench.block_figures(whole, whole.vdd, TARGET)
    assert figures[0] == 9 and figures[2] == pytest.approx(0.3678, abs=5e-4)
    assert figures[3] == pytest.approx(1.710e-12, abs=2e-15)
    found = loop_bench.block_figures(searched(whole, (8, 9, 10, 12, 16)), whole.vdd, TARGET)
    assert found[0] == figures[0] and found[2] == figures[2] and found[3] == figures[3]
    assert np.array_equal(found[1][1], figures[1][1])


def test_block_figures_fail_on_a_band_the_record_lacks():
    whole = Blocks.load(RECORD)
    with pytest.raises(loop_bench.LoopError, match="lacks band 10"):
        loop_bench.block_figures(searched(whole, (8, 9, 12, 16)), whole.vdd, TARGET)


@pytest.mark.parametrize("step", [1.04e-12, 1.71e-12, 2.74e-12])
def test_dtc_step_reads_only_the_codes_that_the_loop_run_keeps(step):
    codes = sorted(blocks.dtc_codes())
    delay = [150e-12 + step * code + 0.3e-12 * np.sin(code / 40) for code in codes]
    kept = sorted(blocks.loop_codes(delay[0], delay[-1]))
    cut = [delay[codes.index(code)] for code in kept]
    assert len(kept) < len(codes)
    assert loop_bench.dtc_step(kept, cut) == loop_bench.dtc_step(codes, delay)
    # a cut that drops the top code of the fit reads another step
    line = (delay[-1] - delay[0]) / (codes[-1] - codes[0])
    top = max(code for code in kept if code <= 2 / (TARGET * line) + 128)
    short = [code for code in kept if code != top]
    assert loop_bench.dtc_step(short, [delay[codes.index(code)] for code in short]) != \
        loop_bench.dtc_step(codes, delay)


def test_dtc_step_of_a_known_line_and_a_falling_one():
    codes = np.array([0, 64, 128, 256, 1023])
    assert loop_bench.dtc_step(codes, 150e-12 + 1.7e-12 * codes) == pytest.approx(1.7e-12)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.dtc_step(codes, 150e-12 - 1.7e-12 * codes)


# Runs on the step schedule

def divider_shape():
    return loop_bench.PhaseDivider(ring=((0.2, 0.5), (4.0e9, 4.2e9)), f0=4.07e9, delay=30e-12,
                                   windows=loop_bench.edge_windows(150e-12))


def test_a_run_stopped_on_a_tiny_step_runs_again_at_the_fine_cap():
    shapes, repeats = [], []

    def run(shape):
        shapes.append(shape.windows)
        if shape.windows is not None:
            raise loop_bench.spice.SimulationError("settle: doAnalyses: TRAN:  Timestep too small; time = 9.8e-09")
        return "fine"

    assert loop_bench.scheduled(run, "settle", divider_shape(), repeats) == "fine"
    assert shapes[0] is not None and shapes[1] is None
    assert repeats == ["settle"]


def test_a_run_that_goes_through_is_not_repeated():
    repeats = []
    assert loop_bench.scheduled(lambda shape: len(shape.windows), "place0", divider_shape(), repeats) == 2
    assert repeats == []


def test_other_failures_are_not_repeated():
    def run(shape):
        raise loop_bench.spice.SimulationError("settle: ngspice failed: singular matrix")

    repeats = []
    with pytest.raises(loop_bench.spice.SimulationError):
        loop_bench.scheduled(run, "settle", divider_shape(), repeats)
    assert repeats == []


# Settled or no figure

def settling_errors(cycles, drift_per_cycle):
    """A 50 ps start decaying to -5 ps, then drifting DRIFT_PER_CYCLE seconds a cycle."""
    n = np.arange(cycles)
    return -5e-12 + 55e-12 * np.exp(-n / 8.0) + drift_per_cycle * n


def test_a_settled_run_gives_its_lock_figure():
    figures = {}
    errors = settling_errors(100, 0.1e-12)
    found, offset = loop_bench.settled_figures(errors, True, figures)
    assert found is errors and offset == pytest.approx(np.mean(errors[-loop_bench.WINDOW:]))
    # 0.1 ps a 4 ns cycle is 25 ppm slow
    assert figures["lock_ppm"] == pytest.approx(25.0, rel=0.01)
    assert figures["settled"] == 1 and figures["settle_cycles"] == 100


def test_an_unsettled_run_gives_no_lock_figure():
    figures = {}
    assert loop_bench.settled_figures(settling_errors(200, 0.1e-12), False, figures) == (None, None)
    assert "lock_ppm" not in figures
    assert figures["settled"] == 0 and figures["settle_cycles"] == 200


def test_a_short_settling_run_fails():
    with pytest.raises(loop_bench.LoopError):
        loop_bench.settled_figures(settling_errors(loop_bench.WINDOW + 1, 0.0), True, {})


# Filter charge of each cycle

def test_cycle_charges_of_a_known_ramp_and_step():
    time = np.linspace(0.0, 10e-9, 10001)
    # 1 fC/ns ramp, and a 5 fC step at 6 ns
    charge = 1e-15 * time / 1e-9 + 5e-15 * (time > 6e-9)
    span = (loop_bench.CHARGE_BEFORE + loop_bench.CHARGE_AFTER) / 1e-9 * 1e-15
    found = loop_bench.cycle_charges(time, charge, [2e-9, 6e-9])
    assert found == pytest.approx([span, span + 5e-15], rel=1e-3)
    assert loop_bench.cycle_charges(time, -charge, [6e-9])[0] == pytest.approx(-span - 5e-15, rel=1e-3)


def test_cycle_charges_fail_on_a_run_that_ends_early():
    time = np.linspace(0.0, 10e-9, 101)
    for edges in ([10e-9 - loop_bench.CHARGE_AFTER / 2], [loop_bench.CHARGE_BEFORE / 2], []):
        with pytest.raises(loop_bench.LoopError):
            loop_bench.cycle_charges(time, time, edges)
