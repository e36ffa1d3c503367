import numpy as np
import pytest

from model import measure
from model.measure import LogError

FREF = 250e6
TREF = 1 / FREF


def tone(length, share, amplitude, phase=0.3):
    return amplitude * np.cos(2 * np.pi * share * np.arange(length) + phase)


@pytest.mark.parametrize("share", [0.01234, 0.1717, 0.3, 0.4871])
def test_spur_of_a_known_tone(share):
    amplitude = 0.02                       # rad, so sidebands at -40 dBc
    phase = tone(16384, share, amplitude)
    phase += np.random.default_rng(1).normal(0, 1e-5, phase.size)
    dbc, found = measure.spur_dbc(phase)
    assert dbc == pytest.approx(20 * np.log10(amplitude / 2), abs=0.5)
    assert found == pytest.approx(share, abs=5 / phase.size)


def test_spur_scales_with_amplitude_and_ignores_a_ramp():
    base = tone(8192, 0.2, 0.01)
    ramp = 1e-3 * np.arange(base.size)
    low, _ = measure.spur_dbc(base + ramp)
    high, _ = measure.spur_dbc(2 * base)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.1)


def test_spur_picks_the_larger_of_two_tones_in_either_order():
    small = tone(8192, 0.05, 0.001)
    large = tone(8192, 0.33, 0.004)
    assert measure.spur_dbc(small + large)[1] == pytest.approx(0.33, abs=1e-3)
    assert measure.spur_dbc(3 * small + 0.5 * large)[1] == pytest.approx(0.05, abs=1e-3)


def test_spur_refuses_short_or_garbled_records():
    with pytest.raises(LogError):
        measure.spur_dbc(np.zeros(10))
    bad = tone(1024, 0.1, 0.01)
    bad[7] = np.nan
    with pytest.raises(LogError):
        measure.spur_dbc(bad)
    with pytest.raises(LogError):
        measure.spur_dbc(np.zeros((2, 1024)))


def step(length, at, size, width=1):
    """A phase that moves by SIZE over WIDTH cycles ending at AT."""
    return size * np.clip((np.arange(length) - at + width) / width, 0, 1)


@pytest.mark.parametrize("peak", [37, 1024, 5000, 8190])
def test_a_tone_on_a_bin_is_found_at_its_level_and_bin(peak):
    length = 16384
    for amplitude in (0.01, 0.02):
        phase = tone(length, peak / length, amplitude)
        dbc, found = measure.spur_dbc(phase)
        assert dbc == pytest.approx(20 * np.log10(amplitude / 2), abs=0.5)
        assert found == peak / length


def test_a_step_alone_is_no_tone_but_a_step_of_its_size():
    size = 0.054                           # rad, 2.1 ps at 4.075 GHz
    for width in (1, 250):
        for at in (3000, 8192, 12000):
            dbc, found = measure.spur_dbc(step(16384, at, size, width))
            assert dbc == -np.inf and np.isnan(found)
        for at in (3000, 16384, 29000):
            phase = step(32768, at, size, width)
            change, index = measure.phase_step(phase)
            assert change == pytest.approx(size, rel=0.1)
            assert abs(index - at) <= width
            assert measure.phase_wander(phase) == pytest.approx(size, rel=0.1)
    assert measure.phase_step(step(32768, 20000, -size))[0] == pytest.approx(-size)
    assert measure.phase_step(step(32768, 20000, 2 * size))[0] == pytest.approx(2 * size)


def test_a_tone_beside_a_step_is_found_and_so_is_the_step():
    length, size, amplitude, peak = 16384, 0.054, 0.0112, 640       # -45 dBc at 9.8 MHz
    phase = step(length, 7000, size, 250) + tone(length, peak / length, amplitude)
    dbc, found = measure.spur_dbc(phase)
    assert dbc == pytest.approx(20 * np.log10(amplitude / 2), abs=0.5)
    assert found == peak / length
    assert measure.phase_step(phase) == (pytest.approx(size, rel=0.1), pytest.approx(7000, abs=250))


def test_a_tone_alone_makes_no_step_or_wander():
    # the 2,048-cycle means hold whole periods of the comb at fref/2048 and average a faster tone
    phase = tone(32768, 0.3000002, 0.02) + tone(32768, 5 / 2048, 0.01)
    assert abs(measure.phase_step(phase)[0]) < 0.01 * 0.02
    assert measure.phase_wander(phase) < 0.01 * 0.02


def test_a_steady_drift_is_wander_and_no_step():
    phase = 1e-6 * np.arange(32768)
    assert measure.phase_step(phase)[0] == pytest.approx(0, abs=1e-12)
    assert measure.phase_wander(phase) == pytest.approx(1e-6 * (32768 - 2048))


def test_the_larger_step_in_either_order():
    length = 32768
    small, large = step(length, 8000, 0.02), step(length, 24000, -0.05)
    assert measure.phase_step(small + large) == (pytest.approx(-0.05), 24000)
    small, large = step(length, 24000, 0.02), step(length, 8000, -0.05)
    assert measure.phase_step(small + large) == (pytest.approx(-0.05), 8000)
    assert measure.phase_step(step(length, 8000, 0.05) + step(length, 24000, -0.02))[0] == pytest.approx(0.05)


@pytest.mark.parametrize("measurement", [measure.phase_step, measure.phase_wander])
def test_step_and_wander_refuse_short_or_garbled_records(measurement):
    with pytest.raises(LogError):
        measurement(np.zeros(measure.STEP_BLOCKS * measure.BLOCK - 1))
    bad = np.zeros(32768)
    bad[100] = np.nan
    with pytest.raises(LogError):
        measurement(bad)
    with pytest.raises(LogError):
        measurement(np.zeros((2, 32768)))
    with pytest.raises(LogError):
        measurement(["late"] * 32768)


def test_output_phase_of_a_slow_edge():
    f_out = 16.25 * FREF
    moduli = np.array([16, 16, 17, 16, 16, 17, 16, 16])
    ideal = np.concatenate(([0.0], np.cumsum(moduli[1:]))) / f_out
    late = ideal.copy()
    late[5] += 10e-12
    phase = measure.output_phase(late, moduli, f_out)
    assert phase[5] == pytest.approx(2 * np.pi * f_out * 10e-12)
    assert np.abs(np.delete(phase, 5)).max() < 1e-9
    with pytest.raises(LogError):
        measure.output_phase(late[:-1], moduli, f_out)


def test_mean_frequency_counts_whole_periods():
    f_out = 16.3 * FREF * (1 + 250e-6)
    moduli = np.tile([16, 17, 16, 16, 17, 16, 16, 17, 16, 16], 50)
    time = np.concatenate(([0.0], np.cumsum(moduli[1:]))) / f_out
    time = time + 5e-12 * np.sin(np.arange(time.size))
    at, freq = measure.mean_frequency(time, moduli, window=100)
    assert at[0] == time[100]
    assert np.abs(freq / f_out - 1).max() < 1e-12 / (100 * TREF) * 10
    assert freq.mean() / (16.3 * FREF) - 1 == pytest.approx(250e-6, abs=3e-6)
    with pytest.raises(LogError):
        measure.mean_frequency(time[:50], moduli[:50], window=100)


def test_settle_time_needs_the_frequency_to_stay():
    time = np.arange(3000) * TREF
    target = 4e9
    freq = np.full(time.size, target * (1 + 300e-6))
    freq[1000:] = target * (1 + 50e-6)
    freq[1200] = target * (1 - 150e-6)
    assert measure.settle_time(time, freq, target) == pytest.approx(1201 * TREF)
    assert measure.settle_time(time, freq, target, start=100 * TREF) == pytest.approx(1101 * TREF)
    assert measure.settle_time(time, np.full(time.size, target * (1 + 99e-6)), target) == 0.0

    # Too short a stay, and never inside
    freq[2800] = target * 1.01
    assert measure.settle_time(time, freq, target) == np.inf
    assert measure.settle_time(time, freq, 3e9) == np.inf
    with pytest.raises(LogError):
        measure.settle_time(time[:100], freq[:100], target)


def test_gain_error_sign_and_factor():
    assert measure.gain_error_pct([1300, 1300], 1000) == pytest.approx(30.0)
    assert measure.gain_error_pct([700], 1000) == pytest.approx(-30.0)
    assert measure.gain_error_pct([1010, 1030], 1000) == pytest.approx(2.0)
    with pytest.raises(LogError):
        measure.gain_error_pct([], 1000)
    with pytest.raises(LogError):
        measure.gain_error_pct([1000], 0)


def test_worst_in_both_orders():
    assert measure.worst({"up": 1.5, "down": -2.5}, key=abs) == ("down", -2.5)
    assert measure.worst({"down": -2.5, "up": 1.5}, key=abs) == ("down", -2.5)
    assert measure.worst({"a": -40.0, "b": -35.0}) == ("b", -35.0)
    assert measure.worst({"b": -35.0, "a": -40.0}) == ("b", -35.0)
    assert measure.worst({"a": 3.0, "b": np.inf}) == ("b", np.inf)
    with pytest.raises(LogError):
        measure.worst({})
    with pytest.raises(LogError):
        measure.worst({"a": 1.0, "b": np.nan})


def log_of(length):
    log = {name: np.zeros(length) for name in measure.FIELDS}
    log["time"] = np.arange(length) * TREF
    log["error"][:3] = np.nan
    log["edge_time"] = np.arange(length) * TREF + 0.1e-9
    log["edge_modulus"] = np.full(length, 16)
    return log


def shortened(log):
    log["k"] = log["k"][:-1]


def backward(log):
    log["time"][10] = 0


def non_finite(log):
    log["k"][4] = np.nan


@pytest.mark.parametrize("spoil", [shortened, backward, non_finite,
                                   lambda log: log.pop("freq"), lambda log: log.pop("edge_modulus")])
def test_garbled_logs_raise(spoil):
    log = log_of(50)
    spoil(log)
    with pytest.raises(LogError):
        measure.check(log)


def test_log_round_trip_and_unreadable_logs(tmp_path):
    path = tmp_path / "run.npz"
    measure.save(path, log_of(50))
    assert measure.load(path)["time"].size == 50
    with pytest.raises(LogError):
        measure.check(log_of(0))

    (tmp_path / "garbled.npz").write_bytes(b"not a log")
    with pytest.raises(LogError):
        measure.load(tmp_path / "garbled.npz")
    with pytest.raises(LogError):
        measure.load(tmp_path / "missing.npz")


def test_flag_time_counts_to_the_last_rise():
    time = np.arange(100) * TREF
    flag = np.zeros(100)
    flag[30:40] = 1
    flag[60:] = 1
    assert measure.flag_time(time, flag) == pytest.approx(60 * TREF)
    assert measure.flag_time(time, flag, start=10 * TREF) == pytest.approx(50 * TREF)


def test_flag_low_at_the_end_never_counts():
    time = np.arange(100) * TREF
    flag = np.zeros(100)
    flag[20:99] = 1
    assert measure.flag_time(time, flag) == np.inf


@pytest.mark.parametrize("time, flag", [([], []), ([0.0, 1.0], [1])])
def test_garbled_flag_log_raises(time, flag):
    with pytest.raises(measure.LogError):
        measure.flag_time(time, flag)
