"""Oscillator decks and band-table arithmetic for the ring VCO."""
from pathlib import Path

import numpy as np

from strobe import measure, spice

WINDOW = (0.15, 0.50)
BANDS = 32
STEP = 1e-12
MAX_STEP = 1.5e-12


class BandTableError(ValueError):
    pass


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return ["hi" if band >> bit & 1 else "0" for bit in range(5)]


def deck(corner, cases, temp=None, title="ring oscillator"):
    """A deck with one bias cell and one oscillator for each (band, vctrl) case.

    Every oscillator gets its own bias cell and supply source, so the ring
    current of one case can be read alone and no case loads another's nbias.
    """
    temp = corner.temp if temp is None else temp
    lines = [f"* {title}", corner.includes().rstrip(),
             f".param rscale={corner.rscale} cscale={corner.cscale} cwire={corner.cwire}",
             f".temp {temp}", ".options method=trap",
             f"vdd vdd 0 {corner.vdd}",
             # A bare source on the band switch gates stalled the step control at ff,
             # so the high level comes through 100 ohm.
             f"vhi high 0 {corner.vdd}", "rhi high hi 100"]
    starts = []
    for i, (band, vctrl) in enumerate(cases):
        bits = " ".join(band_bits(band))
        lines += [
            f"vring{i} vdd{i} 0 {corner.vdd}",
            f"xbias{i} vdd 0 nbias{i} pbias{i} bias",
            # vctrl comes through 1 kohm and 1 pF, like the loop filter's output
            f"vset{i} set{i} 0 {vctrl}",
            f"rset{i} set{i} vctrl{i} 1k",
            f"cset{i} vctrl{i} 0 1p",
            f"xvco{i} vdd{i} 0 vctrl{i} nbias{i} {bits} out{i} vco",
            # 2 fF stands in for the divider's first cell and obuf until they exist
            f"cload{i} out{i} 0 2f",
        ]
        starts.append(f"v(xvco{i}.ring1)=0")
    lines.append(".ic " + " ".join(starts))
    return "\n".join(lines) + "\n"


def simulate(corner, folder, name, cases, stop=4e-9, temp=None, max_step=MAX_STEP):
    """Run CASES and return their frequencies in Hz and ring powers in W."""
    folder = Path(folder)
    text = deck(corner, cases, temp, title=name)
    vectors = [f"v(out{i})" for i in range(len(cases))]
    supplies = [f"i(vring{i})" for i in range(len(cases))]
    data_file = f"{name}.dat"
    text += (".control\n"
             f"tran {STEP:g} {stop:g} 0 {max_step:g}\n"
             f"wrdata {data_file} {' '.join(vectors + supplies)}\n"
             ".endc\n.end\n")
    spice.run(text, folder, name)
    columns = [f"out{i}" for i in range(len(cases))] + [f"ring{i}" for i in range(len(cases))]
    wave = spice.read_wrdata(folder / data_file, columns)

    # skip the first quarter, where the ring is still starting
    start = 0.25 * stop
    freqs, powers = [], []
    for i in range(len(cases)):
        freq = measure.frequency(wave["time"], wave[f"out{i}"], corner.vdd / 2, start=start)
        if freq * max_step * 50 > 1:
            raise measure.MeasurementError(f"{name}: {freq / 1e9:.2f} GHz gets under 50 steps a cycle")
        freqs.append(freq)
        powers.append(measure.mean_power(wave["time"], wave[f"ring{i}"], corner.vdd, start, stop))
    return freqs, powers


def tuning(corner, folder, band, vctrls):
    """Frequency in Hz of BAND at each control voltage in VCTRLS."""
    if not vctrls:
        raise ValueError("no control voltages given")
    freqs, _ = simulate(corner, Path(folder) / f"tuning_band{band}", "tuning",
                        [(band, v) for v in vctrls])
    return freqs


def settle_time(time, value, tolerance):
    """Time after which VALUE stays within TOLERANCE (relative) of its final value.

    The final value is the mean of the last 5% of the record, and the record
    must already be settled there, or the settling time cannot be told.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 20:
        raise measure.MeasurementError("settling needs equal time and value records of 20 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("settling needs finite values on a rising time axis")
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    final = value[tail].mean()
    if final == 0:
        raise measure.MeasurementError("final value is zero, so no relative band exists")
    outside = np.abs(value - final) > tolerance * abs(final)
    if np.any(outside[tail]):
        raise measure.MeasurementError("still moving at the end of the record")
    if not np.any(outside):
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1])


def _checked_table(table):
    if not table:
        raise BandTableError("empty band table")
    ranges = []
    for band, freqs in table.items():
        freqs = np.asarray(freqs, dtype=float)
        if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
            raise BandTableError(f"band {band} needs two or more finite, positive frequencies")
        ranges.append((float(freqs.min()), float(freqs.max())))
    return sorted(ranges, key=lambda r: (r[0] + r[1]) / 2)


def span(table):
    """Lowest and highest frequency that any band reaches, from {band: [f, ...]}."""
    ranges = _checked_table(table)
    return min(r[0] for r in ranges), max(r[1] for r in ranges)


def overlap_min_pct(table, low, high):
    """Least overlap in percent between neighbouring bands, judged inside LOW to HIGH.

    TABLE maps each band to the frequencies it reaches across the control
    window. Bands are put in order of their centre frequency, so either band
    direction works. A pair counts when the edge region between the two bands
    touches LOW to HIGH; a gap gives a negative overlap.
    """
    if not low < high:
        raise BandTableError("low must be below high")
    ranges = _checked_table(table)
    if len(ranges) < 2:
        raise BandTableError("overlap needs two or more bands")
    worst = None
    for (low_min, low_max), (high_min, high_max) in zip(ranges, ranges[1:]):
        edge_low, edge_high = min(low_max, high_min), max(low_max, high_min)
        if edge_high < low or edge_low > high:
            continue
        overlap = (low_max - high_min) / ((low_max + high_min) / 2) * 100
        worst = overlap if worst is None else min(worst, overlap)
    if worst is None:
        raise BandTableError(f"no pair of bands meets between {low:g} and {high:g}")
    return worst
