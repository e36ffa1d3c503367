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
