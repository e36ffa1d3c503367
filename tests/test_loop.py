import numpy as np
import pytest

from strobe import loop
from strobe.measure import MeasurementError

TREF = 4e-9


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
