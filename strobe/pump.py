"""Measurements for the charge pump, loop filter and reference spur."""
import numpy as np

from strobe.measure import MeasurementError


def _curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasurementError("sweep and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("sweep holds a non-finite point")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("sweep must rise strictly")
    return x, y


def window_error_pct(vctrl, current, low, high):
    """Worst deviation of CURRENT over vctrl LOW to HIGH from its value at the window centre."""
    vctrl, current = _curve(vctrl, current)
    if not (vctrl[0] <= low < high <= vctrl[-1]):
        raise MeasurementError("window lies outside the sweep")
    centre = np.interp(0.5 * (low + high), vctrl, current)
    if centre == 0:
        raise MeasurementError("no current at the window centre")
    inside = (vctrl >= low) & (vctrl <= high)
    points = np.concatenate([np.interp([low, high], vctrl, current), current[inside]])
    return float(np.max(np.abs(points / centre - 1)) * 100)


def step_max_pct(currents, reference=None):
    """Largest step between adjacent codes, in percent.

    Each step is taken against REFERENCE when given, else against the
    smaller of its two codes. Currents must rise with the code.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)):
        raise MeasurementError("need two or more finite currents")
    steps = np.diff(currents)
    if np.any(steps <= 0):
        raise MeasurementError("current does not rise with the code at code "
                               + str(int(np.argmax(steps <= 0))))
    base = currents[:-1] if reference is None else np.full(steps.size, float(reference))
    return float(np.max(steps / base) * 100)


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude of VALUE's component at FREQUENCY over whole CYCLES from START."""
    time, value = _curve(time, value)
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("need a positive frequency and a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("the cycles run past the waveform")
    grid = np.linspace(start, stop, 400 * int(cycles) + 1)
    wave = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    span = stop - start
    cosine = 2 / span * np.trapezoid(wave * np.cos(phase), grid)
    sine = 2 / span * np.trapezoid(wave * np.sin(phase), grid)
    return float(np.hypot(cosine, sine))


def spur_dbc(ripple_amplitude, kvco, fref):
    """Reference sideband of narrow-band FM by a ripple of the given fref amplitude."""
    if not (kvco > 0 and fref > 0 and np.isfinite(ripple_amplitude)) or ripple_amplitude < 0:
        raise MeasurementError("need a ripple amplitude, a positive gain and a reference")
    if ripple_amplitude == 0:
        return float("-inf")
    return float(20 * np.log10(kvco * ripple_amplitude / (2 * fref)))


def secant_root(points):
    """Offset where a straight line through the last two (offset, charge) points crosses zero."""
    if len(points) < 2:
        raise MeasurementError("need two or more (offset, charge) points")
    (x0, q0), (x1, q1) = [(float(x), float(q)) for x, q in points[-2:]]
    if not all(np.isfinite([x0, q0, x1, q1])):
        raise MeasurementError("offset or charge is not finite")
    if x0 == x1 or q0 == q1:
        raise MeasurementError("net charge does not change with the offset")
    return x1 - q1 * (x1 - x0) / (q1 - q0)


def ripple_amplitude(time, value, frequency, start, cycles):
    """Fundamental of VALUE at FREQUENCY after the drift between the window's ends is taken out.

    A small residual net charge leaves vctrl ramping, and a ramp has a
    component at every harmonic of the window, so the straight line through
    the two ends is removed first.
    """
    time, value = _curve(time, value)
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("the cycles run past the waveform")
    ends = np.interp([start, stop], time, value)
    line = ends[0] + (ends[1] - ends[0]) * (time - start) / (stop - start)
    return fourier_amplitude(time, value - line, frequency, start, cycles)


def spread_pct(ratios):
    """1-sigma spread in percent of UP/DN current RATIOS taken over seeds."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < 3 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasurementError("need three or more positive, finite UP/DN ratios")
    return float(np.std(ratios - 1, ddof=1) * 100)


def trim_code(up, dn_by_code):
    """DN trim code whose current comes closest to UP, and whether UP lies inside the trim range.

    DN_BY_CODE holds the DN current at every code in order. With mismatch a
    carry can step back, so only the ends of the range must lie in order.
    """
    dn = np.asarray(dn_by_code, dtype=float)
    if not np.isfinite(up) or up <= 0 or dn.ndim != 1 or dn.size < 2 or not np.all(np.isfinite(dn)):
        raise MeasurementError("need a positive UP current and a DN current for every trim code")
    if dn[-1] <= dn[0]:
        raise MeasurementError("DN current does not rise over the trim range")
    code = int(np.argmin(np.abs(dn - up)))
    half_step = 0.5 * (dn[-1] - dn[0]) / (dn.size - 1)
    covered = dn.min() - half_step <= up <= dn.max() + half_step
    return code, bool(covered)
