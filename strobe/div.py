"""Divider cycle counts from edge times, for the div and loop benches, and the divider's delay."""
from pathlib import Path

import numpy as np

from strobe.measure import MeasurementError, crossings
from strobe.spice import read_wrdata, run

ROOT = Path(__file__).resolve().parents[1]
DELAY_EDGE = 20e-12


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges must rise strictly")
    return edges


def count_cycles(vco_edges, div_edges):
    """Number of VCO periods in each div cycle, one count per pair of div edges.

    Each div edge is tied to the VCO edge that launched it by the median
    clock-to-div delay, and the VCO edges are counted between those launch
    points with half a VCO period of slack either side. A div edge with no
    VCO edge before it, or past the last VCO edge, raises.
    """
    vco = _edges(vco_edges, "VCO")
    div = _edges(div_edges, "div")
    if vco.size < 3 or div.size < 2:
        raise MeasurementError("need three VCO edges and two div edges to count a cycle")
    if div[0] <= vco[0] or div[-1] > vco[-1]:
        raise MeasurementError("div edges fall outside the VCO edges")

    before = np.searchsorted(vco, div, side="left") - 1
    delay = float(np.median(div - vco[before]))
    period = float(np.median(np.diff(vco)))
    launch = div - delay + 0.5 * period
    marks = np.searchsorted(vco, launch, side="right")
    return np.diff(marks).astype(int)


def clock_to_div(vco_edges, div_edges):
    """Median and spread of the delay from the launching VCO edge to each div edge."""
    vco = _edges(vco_edges, "VCO")
    div = _edges(div_edges, "div")
    if div[0] <= vco[0]:
        raise MeasurementError("a div edge comes before the first VCO edge")
    before = np.searchsorted(vco, div, side="left") - 1
    delay = div - vco[before]
    return float(np.median(delay)), float(np.max(delay) - np.min(delay))


def frequency_between(vco_edges, start, stop):
    """Mean VCO frequency over the edges from START to STOP."""
    vco = _edges(vco_edges, "VCO")
    if not start < stop:
        raise MeasurementError("start must come before stop")
    inside = vco[(vco >= start) & (vco <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"only {inside.size} VCO edges between start and stop")
    return (inside.size - 1) / (inside[-1] - inside[0])


def moduli_at(time, bits, level, when):
    """Binary value of the p bits (p0 first) at each time in WHEN."""
    time = np.asarray(time, dtype=float)
    when = np.asarray(when, dtype=float)
    if len(bits) == 0 or when.size == 0:
        raise MeasurementError("no p bits or no sample times")
    if when.min() < time[0] or when.max() > time[-1]:
        raise MeasurementError("a sample time lies outside the waveform")
    value = np.zeros(when.size, dtype=int)
    for weight, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError(f"p{weight} does not match the time axis")
        value += (np.interp(when, time, wave) > level).astype(int) << weight
    return value


def failed_moduli(counts, expected, moduli, least=2):
    """Moduli of MODULI that divided wrongly, and the number of cycles checked for each.

    A modulus with fewer than LEAST checked cycles counts as failed, since it
    was never shown to work.
    """
    counts = np.asarray(counts, dtype=int)
    expected = np.asarray(expected, dtype=int)
    if counts.shape != expected.shape or counts.ndim != 1:
        raise MeasurementError("counts and expected moduli must be equal 1-D arrays")
    checked = {m: 0 for m in moduli}
    failed = set()
    for count, modulus in zip(counts, expected):
        if modulus in checked:
            checked[modulus] += 1
            if count != modulus:
                failed.add(modulus)
    failed |= {m for m, n in checked.items() if n < least}
    return sorted(failed), checked


def steps(expected, first, second):
    """Number of consecutive cycle pairs going from modulus FIRST to SECOND."""
    expected = np.asarray(expected, dtype=int)
    return int(np.sum((expected[:-1] == first) & (expected[1:] == second)))


def first_scored(expected, modulus, least_before):
    """Index of the first cycle that expects MODULUS, with LEAST_BEFORE cycles or more ahead of it.

    The sequence starts on div, so a start-up pulse can move it on by a state
    or two before the ring runs. Scoring starts where the sequence reaches its
    first scored modulus rather than at a fixed count.
    """
    expected = np.asarray(expected, dtype=int)
    if expected.ndim != 1:
        raise MeasurementError("expected moduli must be a 1-D array")
    found = np.nonzero(expected == modulus)[0]
    if found.size == 0:
        raise MeasurementError(f"no cycle expects modulus {modulus}")
    if found[0] < least_before:
        raise MeasurementError(f"only {found[0]} warm-up cycles before modulus {modulus}")
    return int(found[0])


def point_shares(time, bounds):
    """Share of a run's time points in each span between successive BOUNDS.

    The solver's cost goes with its time points, so this splits a run's wall
    time between the parts of its stimulus.
    """
    time = np.asarray(time, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("time points must be finite and in order")
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasurementError("span bounds must rise strictly")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasurementError("a span bound lies outside the run")
    points = np.diff(np.searchsorted(time, bounds))
    return points / points.sum()


def delay_deck(corner, frequency, cycles, modulus=16):
    """The divider chain clocked at FREQUENCY through two inverters, div with one PFD input's load."""
    vdd = corner.vdd
    period = 1 / frequency
    pins = " ".join("high" if modulus >> bit & 1 else "0" for bit in range(5))
    return "\n".join([
        "* divider chain, VCO edge to div edge",
        corner.includes().rstrip(),
        f".include {ROOT / 'spice/divider.sp'}",
        # the chain has no operating point, so the run starts from uic
        ".options method=gear abstol=1e-10",
        f"vdd vdd 0 {vdd}",
        f"vhigh high 0 {vdd}",
        f"vsource source 0 PULSE(0 {vdd} 0 {DELAY_EDGE} {DELAY_EDGE} "
        f"{period / 2 - DELAY_EDGE:.6g} {period:.6g})",
        "xshape source clockb vdd 0 divider_inv_wide",
        "xclock clockb clock vdd 0 divider_inv_wide",
        f"xdivider vdd 0 clock {pins} div divider",
        "xload div divload vdd 0 divider_inv_wide",
        "cload div 0 {2f*cscale}",
        ".save v(clock) v(div)",
        ".control",
        f"tran 1p {cycles * period:.6g} 0 2p uic",
        "wrdata delay.dat v(clock) v(div)",
        ".endc",
        ".end",
    ]) + "\n"


def delay(corner, folder, frequency, cycles=None, modulus=16):
    """Median time from a clock edge at the divider's input to the div edge it launches.

    The first div edge comes out of the start-up state and is not counted.
    """
    cycles = cycles or 2 * modulus + 8
    run(delay_deck(corner, frequency, cycles, modulus), folder, "delay")
    data = read_wrdata(Path(folder) / "delay.dat", ["clock", "div"])
    clock = crossings(data["time"], data["clock"], corner.vdd / 2, "rise")
    div = crossings(data["time"], data["div"], corner.vdd / 2, "rise")
    if div.size < 2:
        raise MeasurementError(f"the divider gave {div.size} div edges in {cycles} clock cycles")
    return clock_to_div(clock, div[1:])[0]
