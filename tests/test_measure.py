import numpy as np
import pytest

from strobe import measure


def square(freq, duration, phase=0.0, points=20000, vdd=0.7):
    time = np.linspace(0.0, duration, points)
    return time, vdd * (np.sin(2 * np.pi * freq * time + phase) > 0)


def test_frequency_of_known_clock():
    time, value = square(4e9, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4e9, rel=2e-3)


def test_frequency_catches_factor_of_two():
    time, value = square(2e9, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(2e9, rel=2e-3)


def test_rising_and_falling_edges_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(time, value, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.zeros_like(time), 0.35)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_ppm_sign():
    assert measure.ppm(4.0004e9, 4e9) == pytest.approx(100.0)
    assert measure.ppm(3.9996e9, 4e9) == pytest.approx(-100.0)
    with pytest.raises(measure.MeasurementError):
        measure.ppm(1.0, 0.0)


def test_mean_power_of_drawn_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -1e-3 * np.ones_like(time)
    assert measure.mean_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7e-3)
    assert measure.mean_power(time, -current, 0.7, 1e-9, 9e-9) == pytest.approx(-0.7e-3)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(time, current, 0.7, 5e-9, 20e-9)
