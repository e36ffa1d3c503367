"""Measurements on the per-cycle logs of the logic closed around the plant."""
from pathlib import Path

import numpy as np

FIELDS = ("time", "freq", "vctrl", "error", "code", "k", "trim", "band", "icp", "locked",
          "cal_fail", "band_fail", "status")
EDGE_FIELDS = ("edge_time", "edge_modulus")

# A cycle with no div edge near its refd edge has no phase error
MAY_LACK = ("error",)

# 4-term Blackman-Harris: sidelobes under -92 dB, main lobe four bins each side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4

# A peak is a tone where its lobe's mean power per bin stands this far above each of the two bins
# just outside the lobe. A step's leakage falls bin by bin and never clears the bin below it at any
# margin. The trim's dither spreads the fref/128 tone into a pedestal beside its lobe, which a
# margin of 10 dB took for the neighbouring bins on some dies.
TONE_MARGIN_DB = 3.0

# Steps and wander are read on 2,048-cycle means, which hold whole periods of the trim tone and of
# every fractional tone of a word whose MASH sequence repeats within 2,048 cycles. A record of eight
# blocks or more leaves most pairs of blocks clear of any single step.
BLOCK = 2048
STEP_BLOCKS = 8


class LogError(ValueError):
    pass


def _equal_arrays(log, names):
    missing = [name for name in names if name not in log]
    if missing:
        raise LogError(f"log lacks {', '.join(missing)}")
    arrays = {name: np.asarray(log[name], dtype=float) for name in names}
    length = arrays[names[0]].size
    for name, values in arrays.items():
        if values.ndim != 1 or values.size != length:
            raise LogError(f"log field {name} has {values.size} entries against {length}")
        if name not in MAY_LACK and not np.all(np.isfinite(values)):
            raise LogError(f"log field {name} holds a non-finite entry")
    if np.any(np.diff(arrays[names[0]]) <= 0):
        raise LogError(f"log field {names[0]} must rise")
    return arrays


def check(log):
    """Arrays of one log: the cycle fields equal in length, the div edges in their own pair."""
    arrays = _equal_arrays(log, FIELDS)
    if arrays["time"].size == 0:
        raise LogError("log is empty")
    arrays.update(_equal_arrays(log, EDGE_FIELDS))
    for name in set(log) - set(arrays):
        arrays[name] = np.asarray(log[name])
    return arrays


def save(path, log):
    arrays = check(log)
    with open(path, "wb") as stream:
        np.savez(stream, **arrays)


def load(path):
    try:
        with np.load(Path(path)) as data:
            log = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError) as exc:
        raise LogError(f"{path}: {exc}") from exc
    return check(log)


def settle_time(time, freq, target, ppm=100.0, start=0.0, hold=500):
    """Time from start until freq stays within ppm of target to the end of the log.

    A log whose last `hold` entries are not all inside gives infinity, since
    staying there cannot be shown.
    """
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if time.size == 0 or time.shape != freq.shape or target <= 0:
        raise LogError("settle_time needs equal non-empty time and frequency")
    if not np.all(np.isfinite(freq)):
        raise LogError("frequency log holds a non-finite entry")
    after = time >= start
    if np.count_nonzero(after) < hold:
        raise LogError(f"fewer than {hold} cycles logged after {start:g} s")
    inside = np.abs(freq[after] / target - 1) <= ppm * 1e-6
    if not np.all(inside[-hold:]):
        return np.inf
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    return time[after][first] - start


def flag_time(time, flag, start=0.0):
    """Time from start until a flag rises for the last time, once it holds to the end of the
    log. A flag that is low at the end gives infinity."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag)
    if time.size == 0 or time.shape != flag.shape:
        raise LogError("flag_time needs equal non-empty time and flag")
    after = time >= start
    if not np.any(after):
        raise LogError(f"nothing logged after {start:g} s")
    high = flag[after] > 0
    if not high[-1]:
        return np.inf
    low = np.nonzero(~high)[0]
    first = low[-1] + 1 if low.size else 0
    return time[after][first] - start


def mean_frequency(edge_time, edge_modulus, window=128):
    """Ring frequency averaged over the last `window` divider cycles, at each div edge.

    Div edges fall on whole ring periods, so the count over the time between
    two of them is exact. A correction of a few ps moves the ring by hundreds
    of ppm within one cycle through the filter's resistor, so lock is judged
    on this average and not on the frequency at an instant.
    """
    edge_time = np.asarray(edge_time, dtype=float)
    edge_modulus = np.asarray(edge_modulus, dtype=float)
    if edge_time.shape != edge_modulus.shape or edge_time.size <= window or window < 1:
        raise LogError(f"mean frequency needs more than {window} div edges")
    if not np.all(np.isfinite(edge_time)) or np.any(np.diff(edge_time) <= 0):
        raise LogError("div edges must be finite and rise")
    count = np.concatenate(([0.0], np.cumsum(edge_modulus[1:])))
    periods = count[window:] - count[:-window]
    return edge_time[window:], periods / (edge_time[window:] - edge_time[:-window])


def gain_error_pct(k, k_true):
    """Signed gain error of K against the DTC's true gain, in percent."""
    k = np.asarray(k, dtype=float)
    if k.size == 0 or not np.all(np.isfinite(k)) or not k_true > 0:
        raise LogError("gain error needs finite K values and a positive true gain")
    return 100.0 * (np.mean(k) / k_true - 1.0)


def output_phase(div_time, modulus, f_out):
    """Output phase error in radians at each div edge against an ideal clock at f_out.

    Div edge n comes after exactly sum(modulus[:n]) ring periods, so an ideal
    clock reaches the same count at that sum over f_out.
    """
    div_time = np.asarray(div_time, dtype=float)
    modulus = np.asarray(modulus, dtype=float)
    if div_time.size < 2 or div_time.shape != modulus.shape or not np.all(np.isfinite(div_time)):
        raise LogError("output phase needs finite div edges and one modulus each")
    count = np.concatenate(([0.0], np.cumsum(modulus[1:])))
    error = div_time - div_time[0] - count / f_out
    return 2 * np.pi * f_out * error


def window(length):
    x = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** i * a * np.cos(i * x) for i, a in enumerate(WINDOW_TERMS))


def _phase_record(phase, shortest):
    try:
        phase = np.asarray(phase, dtype=float)
    except (TypeError, ValueError) as exc:
        raise LogError(f"the phase record is not a list of numbers: {exc}") from exc
    if phase.ndim != 1 or phase.size < shortest or not np.all(np.isfinite(phase)):
        raise LogError(f"the measurement needs a finite phase record of at least {shortest} cycles")
    return phase


def spur_dbc(phase):
    """Largest tone of a sampled phase in dBc, and its frequency as a share of the sample rate.

    The phase is detrended, windowed and transformed. A tone's power is the sum over its main
    lobe and the lobe's mirror, halved, so a tone close to half the sample rate, whose lobes
    overlap, is still counted once. A peak counts only where it clears its neighbouring bins
    (TONE_MARGIN_DB), and a record without a tone gives minus infinity at no frequency.
    """
    phase = _phase_record(phase, 16 * LOBE)
    length = phase.size
    index = np.arange(length)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    weights = window(length)
    power = np.abs(np.fft.fft(weights * phase)) ** 2

    # local peaks whose lobe clears the bin below it and the bin above it
    half = length // 2
    peaks = np.arange(LOBE + 2, half + 1)
    lobes = power[(peaks[:, None] + np.arange(-LOBE, LOBE + 1)) % length]
    below = power[peaks - LOBE - 1]
    # within a lobe of half the rate the lobe meets its mirror, whose outer bin is the one below
    above = np.where(peaks + LOBE < half, power[(peaks + LOBE + 1) % length], below)
    clear = lobes.mean(axis=1) >= 10 ** (TONE_MARGIN_DB / 10) * np.maximum(below, above)
    tones = peaks[(power[peaks] >= lobes.max(axis=1)) & clear]

    best, share = 0.0, np.nan
    for peak in tones:
        lobe = np.arange(peak - LOBE, peak + LOBE + 1) % length
        total = power[np.union1d(lobe, (-lobe) % length)].sum() / 2
        if total > best:
            best, share = total, peak / length
    amplitude = 2 * np.sqrt(best / (length * np.sum(weights ** 2)))
    if amplitude <= 0:
        return -np.inf, share
    return 20 * np.log10(amplitude / 2), share


def _block_means(phase):
    sums = np.concatenate(([0.0], np.cumsum(phase)))
    return (sums[BLOCK:] - sums[:-BLOCK]) / BLOCK


def phase_wander(phase):
    """Peak-to-peak of the phase's 2,048-cycle mean over the record.

    No line is taken out first. A locked loop holds the mean frequency, so a drift of its phase
    is wander too.
    """
    means = _block_means(_phase_record(phase, STEP_BLOCKS * BLOCK))
    return means.max() - means.min()


def phase_step(phase):
    """Largest change of the phase's 2,048-cycle mean from one block to the next, and the index
    of the first sample after it.

    The median change over the record, its steady drift, is taken out first. A step of S at n
    gives a change of exactly S between the blocks that end and begin at n. The record must be
    long enough for the median to come from blocks that no single step reaches.
    """
    means = _block_means(_phase_record(phase, STEP_BLOCKS * BLOCK))
    change = means[BLOCK:] - means[:-BLOCK]
    change = change - np.median(change)
    at = int(np.argmax(np.abs(change)))
    return change[at], at + BLOCK


def worst(results, key=lambda value: value):
    """The (name, value) pair whose key is largest; NaN or nothing raises."""
    if not results:
        raise LogError("no results to pick the worst from")
    for name, value in results.items():
        if value is None or np.isnan(value):
            raise LogError(f"result {name} is missing")
    name = max(results, key=lambda item: key(results[item]))
    return name, results[name]
