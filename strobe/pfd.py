"""Measurements on phase detector waveforms, one reference cycle at a time."""
import numpy as np

from strobe.measure import MeasurementError, crossings, _checked


def high_time(time, value, level, start, stop):
    """Time VALUE spends above LEVEL between START and STOP."""
    time, value = _checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    wave = np.interp(grid, time, value)
    above = wave >= level
    total = 0.0
    for i in range(grid.size - 1):
        t0, t1, v0, v1 = grid[i], grid[i + 1], wave[i], wave[i + 1]
        if above[i] and above[i + 1]:
            total += t1 - t0
        elif above[i] != above[i + 1]:
            cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            total += (t1 - cross) if above[i + 1] else (cross - t0)
    return total


def first_crossing(time, value, level, start, stop, edge="rise"):
    """First crossing of LEVEL inside [START, STOP); a window without one raises."""
    edges = crossings(time, value, level, edge)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise MeasurementError(f"no {edge} edge between {start:.4g} and {stop:.4g} s")
    return edges[0]


def linear_gain(offsets, difference):
    """Slope and intercept of DIFFERENCE against OFFSETS by least squares."""
    offsets = np.asarray(offsets, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if offsets.shape != difference.shape or offsets.size < 3 or np.ptp(offsets) == 0:
        raise MeasurementError("a gain needs three or more distinct offsets")
    slope, intercept = np.polyfit(offsets, difference, 1)
    return float(slope), float(intercept)


def dead_zone(offsets, difference, floor=0.5):
    """Largest |offset| whose response falls below FLOOR of the offset itself.

    Zero offsets carry no information and are skipped; zero means every
    offset tried moved the net pulse width by at least FLOOR of itself.
    """
    offsets = np.asarray(offsets, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if offsets.shape != difference.shape:
        raise MeasurementError("offsets and differences differ in length")
    used = offsets != 0
    if np.count_nonzero(used) < 2:
        raise MeasurementError("a dead zone needs two or more non-zero offsets")
    ratio = difference[used] / offsets[used]
    weak = np.abs(offsets[used])[ratio < floor]
    return float(weak.max()) if weak.size else 0.0


def flip_point(offsets, states):
    """Offset at which STATES changes, as the midpoint of the two offsets around it.

    The states must change exactly once along the sorted offsets, so a noisy or
    missing decision raises instead of giving a number.
    """
    offsets = np.asarray(offsets, dtype=float)
    states = np.asarray(states, dtype=bool)
    if offsets.shape != states.shape or offsets.size < 2:
        raise MeasurementError("a flip point needs two or more decisions")
    order = np.argsort(offsets)
    offsets, states = offsets[order], states[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasurementError("repeated offset in a decision sweep")
    changes = np.nonzero(states[1:] != states[:-1])[0]
    if changes.size != 1:
        raise MeasurementError(f"decision changes {changes.size} times, not once")
    i = changes[0]
    return float((offsets[i] + offsets[i + 1]) / 2), bool(states[-1])


def rearm_failures(time, value, level, edges, stops, settle):
    """Cycles in which VALUE is above LEVEL between SETTLE after EDGES and STOPS.

    EDGES holds the later input edge of each cycle and STOPS the end of that
    cycle, so an output that never clears and one that sets again both count.
    """
    edges = np.asarray(edges, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if edges.ndim != 1 or edges.shape != stops.shape or edges.size == 0:
        raise MeasurementError("edges and stops must be equal, non-empty lists")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(stops))):
        raise MeasurementError("an edge or stop is not finite")
    if np.any(stops <= edges + settle):
        raise MeasurementError("a cycle ends before its settling time")
    return sum(int(high_time(time, value, level, edge + settle, stop) > 0)
               for edge, stop in zip(edges, stops))


def held_high(time, value, level, start, stop):
    """True when VALUE stays above LEVEL all the way from START to STOP."""
    return high_time(time, value, level, start, stop) >= (stop - start) * (1 - 1e-9)


def held_low(time, value, level, start, stop):
    """True when VALUE stays below LEVEL all the way from START to STOP."""
    return high_time(time, value, level, start, stop) == 0.0


def width_at(offsets, widths, point):
    """Pulse width at offset POINT, interpolated between the measured offsets around it."""
    offsets = np.asarray(offsets, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if offsets.shape != widths.shape or offsets.size < 2:
        raise MeasurementError("offsets and widths must be equal lists of two or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(widths)) and np.isfinite(point)):
        raise MeasurementError("an offset or width is not finite")
    order = np.argsort(offsets)
    offsets, widths = offsets[order], widths[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasurementError("repeated offset")
    if not offsets[0] <= point <= offsets[-1]:
        raise MeasurementError(f"offset {point:.4g} lies outside the sweep")
    return float(np.interp(point, offsets, widths))
