"""Measurements on simulated waveforms: edges, frequency, phase and power."""
import numpy as np


class MeasurementError(ValueError):
    pass


def checked(time, value, axis="time"):
    """TIME and VALUE as float arrays; unequal, short, non-finite or unsorted input raises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError(f"{axis} and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"a point of the {axis} or its values is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{axis} must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL, linearly interpolated.

    edge is 'rise', 'fall' or 'both'.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, value = checked(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None, skip=1):
    """Mean frequency from rising edges after START, skipping the first SKIP edges."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    edges = edges[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ppm(measured, target):
    """Relative error of MEASURED against TARGET in parts per million."""
    if target == 0 or not np.isfinite(target) or not np.isfinite(measured):
        raise MeasurementError("ppm needs a finite, non-zero target")
    return (measured - target) / target * 1e6


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is CURRENT.

    ngspice gives a voltage source's current flowing into its positive node,
    so a supply that delivers power shows a negative current.
    """
    time, current = checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    drawn = -np.interp(grid, time, current)
    return vdd * np.trapezoid(drawn, grid) / (stop - start)
