"""Behavioural ring and divider in the phase domain, and the time-step schedule of the settling run."""
import numpy as np

from strobe.measure import MeasurementError

# The integrator holds the ring's phase less F0*t in cycles, on 1 nF, so that its node
# stays within a few volts and the solver's tolerances stay tight on it.
PHASE_FARADS = 1e-9


def ring_lines(points, freqs, f0):
    """Integrator of the band's tuning curve: v(ring_phase) + F0*time is the ring's phase in
    cycles, and v(ring_rate) is its frequency less F0, times PHASE_FARADS.

    The curve is held at its measured ends, as the loop model holds it.
    """
    pairs = ", ".join(f"{v:.6g}, {(f - f0) * PHASE_FARADS:.9g}" for v, f in zip(points, freqs))
    return [
        "* phase-domain ring on the band's tuning curve",
        f"bring_rate ring_rate 0 V = pwl(v(vctrl), {pairs})",
        "bring 0 ring_phase I = v(ring_rate)",
        f"cring ring_phase 0 {PHASE_FARADS:g}",
    ]


def smooth(x):
    """Expression rising smoothly from 0 at X <= 0 to 1 at X >= 1."""
    clipped = f"min(max({x}, 0), 1)"
    return f"({clipped})*({clipped})*(3 - 2*{clipped})"


def target_sum(first, width, vdd):
    """The divider's target in cycles: FIRST plus its bits, each a dac output of 0 or vdd."""
    return f"{first} + (" + " + ".join(f"{2 ** i}*v(target{i})" for i in range(width)) + f") / {vdd:.6g}"


def phase_past_target(f0):
    """Expression of the ring's phase past the target less half a cycle, in cycles."""
    return f"(time*{f0:.12g} + v(ring_phase) - v(threshold) + 0.5)"


def ring_frequency(f0):
    """Expression of the ring's frequency in Hz."""
    return f"({f0:.12g} + v(ring_rate) / {PHASE_FARADS:g})"


def divider_lines(vdd, f0, delay, first, width, edge):
    """Comparator whose output crosses vdd/2 DELAY after the ring's phase crosses the target
    less half a cycle, where a ring edge rises, with an EDGE-long smooth step, and falls with
    the gate. div_src reaches div through 200 ohm and a kit inverter pair, loaded by the
    logic's clock input.

    A clipped linear ramp stopped ngspice's Newton iterations at its upper corner at ff,
    where no breakpoint lies, so the step's slope is continuous.
    """
    ramp = edge * f0
    crossing = f"({phase_past_target(f0)} - {ring_frequency(f0)}*{delay:.9g}) / {ramp:.9g} + 0.5"
    return [
        "* divider: div rises as the phase crosses the target",
        f"bthreshold threshold 0 V = {target_sum(first, width, vdd)}",
        f"bdiv div_src 0 V = v(gate) * " + smooth(crossing),
        "rdiv div_src div_gate 200",
        "xdiv1 div_gate div_mid vdd 0 bench_inv",
        "xdiv2 div_mid div vdd 0 bench_inv",
        "* the logic's clock input on div",
        "xdiv_load div div_load vdd 0 bench_inv",
    ]


def gate_lines(vdd, hold, width, edge):
    """The gate falls HOLD after div rises and stays low for WIDTH, which ends div's pulse."""
    return [
        "* div's pulse ends HOLD after its edge",
        "agate_start div_d gate_start gate_hold",
        f".model gate_hold d_buffer rise_delay={hold:.6g} fall_delay={hold:.6g}",
        "agate_end gate_start gate_end gate_width",
        f".model gate_width d_buffer rise_delay={width:.6g} fall_delay={width:.6g}",
        "agate_low [gate_start ~gate_end] gate_low gate_and",
        ".model gate_and d_nand rise_delay=1e-12 fall_delay=1e-12",
        "agate_dac [gate_low] [gate] gate_dac",
        f".model gate_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd:.6g}"
        f" t_rise={edge:.6g} t_fall={edge:.6g}",
    ]


def check_windows(windows, period):
    """WINDOWS as (start, end) pairs in seconds from each reference edge, which must not
    overlap and must fit in one period from the first start."""
    windows = sorted(windows)
    if not windows:
        raise ValueError("no windows")
    for start, end in windows:
        if not end > start:
            raise ValueError(f"window {start:g} to {end:g} s is empty")
    for (_, end), (start, _) in zip(windows, windows[1:]):
        if start < end:
            raise ValueError("windows overlap")
    if windows[-1][1] - windows[0][0] + 2 * RAMP >= period:
        raise ValueError("the windows and their ramps span more than a period")
    return windows


# The schedule's envelope rises over RAMP before each window and falls over RAMP after it, and its
# quadrature pair runs at RATE with AMPLITUDE volts on 1 pF. At reltol 1e-4 and gear, the
# step that ngspice's truncation test then allows lay between 1.5 and 1.9 ps.
RAMP = 40e-12
RATE = 20e9
AMPLITUDE = 3.2e-3


def window_terms(first_edge, period, windows):
    """Envelope terms, one inside each of WINDOWS around every reference edge from FIRST_EDGE on."""
    windows = check_windows(windows, period)
    lead = RAMP - windows[0][0]
    offset = f"(time - {first_edge - lead:.9g})"
    local = f"({offset} - {period:.9g}*floor({offset} / {period:.9g}) - {lead:.9g})"
    terms = [smooth(f"({local} - {start - RAMP:.6g}) / {RAMP:g}") + "*"
             + smooth(f"({end + RAMP:.6g} - {local}) / {RAMP:g}") for start, end in windows]
    return f"(time > {first_edge - lead:.9g}) * ({' + '.join(terms)})"


def sine_lines(name, rate, amplitude):
    """A quadrature pair at RATE of AMPLITUDE volts on two 1 pF capacitors under v(NAME)."""
    omega = f"{2 * np.pi * rate:.9g}"
    return [
        f"b{name}_sine {name}_sine 0 V = {amplitude:g}*v({name})*sin({omega}*time)",
        f"b{name}_cosine {name}_cosine 0 V = {amplitude:g}*v({name})*cos({omega}*time)",
        f"c{name}_sine {name}_sine 0 1p",
        f"c{name}_cosine {name}_cosine 0 1p",
    ]


def schedule_lines(first_edge, period, windows):
    """Time-step schedule: inside WINDOWS around every reference edge from FIRST_EDGE on, a
    quadrature pair of fast sine waves on two capacitors holds the step that ngspice's
    truncation test allows near 2 ps, while the tran command's cap holds elsewhere.

    ngspice takes one cap for the whole transient, and a breakpoint drops the integration
    order to one for the step after it, which took three steps for each 2 ps where the
    DTC was moving. Truncation error keeps the order.
    """
    envelope = window_terms(first_edge, period, windows)
    return [
        "* time-step schedule: truncation error holds the step near 2 ps inside the edge windows",
        f"bschedule schedule 0 V = {envelope}",
        *sine_lines("schedule", RATE, AMPLITUDE),
    ]


# Around div's edge the PFD at ff stopped on a tiny step at a 2 ps cap, which a 1 ps cap
# ran through, so a second pair at DIV_RATE holds the step near 0.9 ps from DIV_LEAD
# before div_src's crossing, predicted from the ring's phase, to DIV_TAIL after it.
DIV_RATE = 50e9
DIV_AMPLITUDE = 1.5e-3
DIV_LEAD = 40e-12
DIV_TAIL = 60e-12
DIV_RAMP = 20e-12


def div_schedule_lines(f0, delay):
    """Schedule of the finer step around each rising edge of div_src, whose comparator leads
    by DELAY (see divider_lines)."""
    lag = f"({phase_past_target(f0)} / {ring_frequency(f0)} - {delay:.9g})"
    envelope = (smooth(f"({lag} + {DIV_LEAD + DIV_RAMP:.6g}) / {DIV_RAMP:g}") + "*"
                + smooth(f"({DIV_TAIL + DIV_RAMP:.6g} - {lag}) / {DIV_RAMP:g}"))
    return [
        "* finer step around div's rising edge",
        f"bschedule_div schedule_div 0 V = {envelope}",
        *sine_lines("schedule_div", DIV_RATE, DIV_AMPLITUDE),
    ]


def largest_step_near(time, edges, margin):
    """The largest time step with a point within MARGIN of any of EDGES."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be a rising list of two or more points")
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError("no edges to look at")
    if np.any(edges < time[0]) or np.any(edges > time[-1]):
        raise MeasurementError("an edge lies outside the run")
    steps = np.diff(time)
    largest = 0.0
    for edge in edges:
        first = max(np.searchsorted(time, edge - margin) - 1, 0)
        last = min(np.searchsorted(time, edge + margin, side="right"), steps.size)
        largest = max(largest, float(np.max(steps[first:last])))
    return largest
