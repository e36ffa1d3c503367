"""Closed-loop measurements: phase error, frequency error, cycle counts and correction signs."""
import numpy as np

from strobe.measure import MeasurementError


def checked_edges(name, edges, least=1):
    """EDGES as an array, at least LEAST finite times that rise strictly; anything else raises."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name}: need at least {least} finite edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edges must rise strictly")
    return edges


def phase_errors(refd, div, tref):
    """Pair each reference edge with the nearest div edge within half a period.

    Returns (reference edge times, div minus reference in seconds). A
    positive error means div lags refd, which the pump must answer with UP.
    """
    refd = checked_edges("refd", refd)
    div = checked_edges("div", div)
    times, errors = [], []
    for edge in refd:
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) < tref / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasurementError("no div edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def frequency_error_ppm(errors, tref):
    """Oscillator frequency error from the drift of the phase error, in ppm.

    A div period longer than tref by d means the oscillator runs slow by
    d/tref, so the least-squares slope of the error gives -slope/tref. A
    cycle slip wraps the paired error by one period, so it is unwrapped first.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        raise MeasurementError("need three or more finite phase errors")
    errors = np.unwrap(errors * 2 * np.pi / tref) * tref / (2 * np.pi)
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return -slope / tref * 1e6


def cycle_counts(vco, div):
    """Rising oscillator edges in each interval between successive div edges."""
    vco = checked_edges("vco", vco, 2)
    div = checked_edges("div", div, 2)
    return np.diff(np.searchsorted(vco, div))


def count_errors(counts, moduli):
    """Cycles whose count differs from the modulus the logic asked for."""
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if counts.size == 0 or counts.shape != moduli.shape:
        raise MeasurementError("counts and moduli must be equal, non-empty lists")
    return int(np.count_nonzero(counts != moduli))


def sign_errors(errors, charges, least=1e-12):
    """Cycles whose pump charge has the wrong sign for their phase error.

    Cycles with an error under LEAST are not judged. Returns (wrong, judged).
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.shape != charges.shape:
        raise MeasurementError("errors and charges must be equal, non-empty lists")
    judged = np.abs(errors) >= least
    wrong = judged & (np.sign(errors) != np.sign(charges))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def _unwrapped(errors, tref, least):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < least or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"need {least} or more finite phase errors")
    return np.unwrap(errors * 2 * np.pi / tref) * tref / (2 * np.pi)


def window_figures(errors, tref):
    """Spread and drift of a window of phase errors, in seconds.

    The spread is the rms distance from the least-squares line, and the drift
    is that line's change from the first cycle of the window to the last.
    """
    errors = _unwrapped(errors, tref, 3)
    cycles = np.arange(errors.size)
    slope, offset = np.polyfit(cycles, errors, 1)
    spread = float(np.sqrt(np.mean((errors - (offset + slope * cycles)) ** 2)))
    return spread, float(slope * (errors.size - 1))


def is_settled(errors, tref, window, spread, drift, level=False):
    """True when the last WINDOW errors lie within SPREAD and DRIFT (seconds).

    With LEVEL, the mean of the last WINDOW errors must also lie within DRIFT of
    the mean of the WINDOW before them, which a turning point does not pass.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < (2 if level else 1) * window:
        return False
    found_spread, found_drift = window_figures(errors[-window:], tref)
    settled = found_spread <= spread and abs(found_drift) <= drift
    if level:
        last = _unwrapped(errors[-2 * window:], tref, 2 * window)
        settled = settled and abs(np.mean(last[window:]) - np.mean(last[:window])) <= drift
    return settled


def step_error_pct(measured, modelled, step):
    """Rms difference of two per-cycle phase-error responses to a phase step, as % of STEP."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if (measured.ndim != 1 or measured.size < 2 or measured.shape != modelled.shape
            or not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled))):
        raise MeasurementError("need two equal, finite per-cycle responses")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be finite and non-zero")
    return float(np.sqrt(np.mean((measured - modelled) ** 2)) / abs(step) * 100)


def lead_point(div, ring, lead):
    """Time midway between the ring edges LEAD + 1 and LEAD before the last div edge.

    A run started from that instant has LEAD ring edges to go before its next
    div edge. The point must lie after the div edge before the last one.
    """
    div = checked_edges("div", div, 2)
    ring = checked_edges("ring", ring, 2)
    between = ring[(ring > div[-2]) & (ring < div[-1])]
    if between.size < lead + 1:
        raise MeasurementError(f"only {between.size} ring edges between the last two div edges")
    return float((between[-lead - 1] + between[-lead]) / 2)
