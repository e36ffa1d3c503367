"""Closed-loop measurements: phase error, frequency error, cycle counts and correction signs."""
import numpy as np

from strobe.measure import MeasurementError


def _edges(name, edges, least=1):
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
    refd = _edges("refd", refd)
    div = _edges("div", div)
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
    vco = _edges("vco", vco, 2)
    div = _edges("div", div, 2)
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
