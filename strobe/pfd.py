"""Phase detector decks, and measurements on its waveforms one reference cycle at a time."""
from pathlib import Path

import numpy as np

from strobe.measure import MeasurementError, checked, crossings
from strobe.spice import read_wrdata, run, subckt_ports

PERIOD = 4e-9
EDGE = 15e-12
START = PERIOD / 4
MAX_STEP = 2e-12
LOAD_SWITCH = 0.5e-15
LOAD_LOGIC = 0.3e-15
SIGNALS = ["refd", "div", "up", "upb", "dn", "dnb", "sense", "wide", "wide_clear", "supply"]

# Sense runs use a 1 ns cycle, since a decision settles within 200 ps and
# the 4 ns of the reference would only cost time.
SENSE_PERIOD = 1e-9
SENSE_PRESET = 60.0
SENSE_COARSE = [float(x) for x in range(-16, 9, 2)]
SENSE_FINE = 0.5
SENSE_FINE_TESTS = 3

# Timing for the loop model: cycles at zero offset after a warm-up, then the
# phase error on each side from 40 to 320 ps in 10 ps steps
TIMING_WARMUP = 2
TIMING_ZERO = 4
TIMING_SIDE = [float(x) for x in range(40, 321, 10)]
TIMING_WIDE = [side * x for side in (1, -1) for x in TIMING_SIDE]

# A search for the wide threshold runs every fourth offset of a side first
TIMING_COARSE = 4

# Overlap alone, on a seed's cells. The reset path does not see the
# reference period, so these runs use the sense runs' short cycle. At tt on
# the nominal cells this gave 86.30 ps against 86.36 ps from timing().
OVERLAP_WARMUP = 2
OVERLAP_ZERO = 2

# Hold under precharge: pre = 2 over the first two cycles (refd first, then div first), and
# the same two once it has fallen, where the PFD must answer
HOLD_OFFSETS = [300.0, -300.0, 300.0, -300.0]
HOLD_CYCLES = 2


def pulse_source(name, node, pulses):
    """Inverted PWL that a kit inverter turns into high pulses, each a (start, width) pair.
    A pulse that starts at zero is high from the operating point on."""
    points = ["0 0" if pulses and pulses[0][0] == 0 else "0 {vdd}"]
    for t, width in pulses:
        steps = ((t - EDGE / 2, "{vdd}"), (t + EDGE / 2, "0"),
                 (t + width - EDGE / 2, "0"), (t + width + EDGE / 2, "{vdd}"))
        for time, level in steps[2:] if t == 0 else steps:
            points.append(f"{time * 1e12:.4f}p {level}")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")\n"


def clock_source(name, node, edges, width=PERIOD / 2):
    return pulse_source(name, node, [(t, width) for t in edges])


def clear_pulses(ref_edges, clears, period=PERIOD):
    """wide_clear as the logic drives it, high from half a period after each reference
    edge whose CLEARS entry is set to the next reference edge. The latch is bistable
    at DC, so the clear is also high from the operating point to before the first edge."""
    clears = [True] * len(ref_edges) if clears is None else clears
    return [(0.0, period / 4 - 2 * EDGE)] + [(t + period / 2, period / 2)
                                              for t, clear in zip(ref_edges, clears) if clear]


def deck(corner, offsets, name, widths=None, period=PERIOD, netlist=None, clears=None, uic=False,
         max_step=MAX_STEP, held_until=None):
    """Deck with one reference cycle for each offset, div minus refd in ps.

    NETLIST replaces the corner's cells, for a copy with mismatch. CLEARS
    picks the cycles after which wide_clear rises, every cycle when left out.
    UIC starts the run with the supplies on and every node at zero. MAX_STEP is
    the transient's largest step. pre is 2 (pre1 high) up to HELD_UNTIL, an eighth of a
    period when left out, and 0 after it, on the cell's pre pins where it has them.
    """
    ref_width, div_width = widths or (period / 2, period / 2)
    ref_edges = [period / 4 + k * period for k in range(len(offsets))]
    div_edges = [t + x * 1e-12 for t, x in zip(ref_edges, offsets)]
    stop = len(offsets) * period
    text = f"* pfd bench, {name}\n"
    text += f".include {corner.header}\n.include {netlist or corner.netlist}\n"
    text += f".param vdd={corner.vdd}\n.temp {corner.temp}\n"

    # The stacked mid-nodes of the clocked inverters float at DC and stall the
    # operating point, so every node gets 1 Gohm to ground (under 1 nA each).
    # With the default abstol of 1 pA the supply branches stall the time step.
    text += ".option rshunt=1e9 abstol=1e-10\n"
    text += "vdd vdd 0 {vdd}\nvss vss 0 0\nvdrv vdrv 0 {vdd}\n"

    # Sources behind kit inverters
    text += clock_source("vref", "ref_src", ref_edges, ref_width)
    text += clock_source("vdiv", "div_src", div_edges, div_width)
    text += pulse_source("vclear", "wide_clear_src", clear_pulses(ref_edges, clears, period))
    for pin, src in (("refd", "ref_src"), ("div", "div_src"), ("wide_clear", "wide_clear_src")):
        text += f"rs_{pin} {src} {pin}_gate 200\n"
        text += f"Nd{pin} {pin} {pin}_gate vss vss nmos_rvt l=20n nfin=4\n"
        text += f"Nu{pin} {pin} {pin}_gate vdrv vdrv pmos_rvt l=20n nfin=4\n"

    # pre as the sequencer drives it, through a register's source resistance. The flip-flops
    # and their reset loop have no unique DC state, and ngspice found none at tt with pre at 0,
    # so the PFD leaves the operating point in reset, as it does after band search.
    held_until = period / 8 if held_until is None else held_until
    pre1 = f"pwl(0 {{vdd}} {held_until * 1e12:.4f}p {{vdd}} {(held_until + EDGE) * 1e12:.4f}p 0)"
    text += f"vpre0 pre0_src 0 0\nvpre1 pre1_src 0 {pre1}\nrpre0 pre0_src pre0 1k\nrpre1 pre1_src pre1 1k\n"
    ports = subckt_ports(Path(netlist or corner.netlist).read_text(), "pfd")
    text += "xpfd " + " ".join(ports) + " pfd\n"

    # Pump switch gates and logic inputs
    for pin in ("up", "upb", "dn", "dnb"):
        text += f"cl_{pin} {pin} 0 {LOAD_SWITCH}\n"
    for pin in ("sense", "wide"):
        text += f"cl_{pin} {pin} 0 {LOAD_LOGIC}\n"

    vectors = " ".join(f"v({s})" for s in SIGNALS[:-1]) + " i(vdd)"
    text += (f".tran 0.5p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p{' uic' if uic else ''}\n.save {vectors}\n"
             ".control\nrun\n"
             f"wrdata {name}.dat {vectors}\n"
             ".endc\n.end\n")
    return text, ref_edges, div_edges


def read_wave(path):
    """The deck's signals from its wrdata file, each time written once."""
    wave = read_wrdata(path, SIGNALS)

    # ngspice can write a breakpoint twice
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    return {key: value[keep] for key, value in wave.items()}


def cycles(wave, ref_edges, vdd, period=PERIOD):
    """Per-cycle edge times, pulse widths in ps and decisions, for a deck of PERIOD."""
    t = wave["time"]
    half = vdd / 2
    rows = []
    for start in ref_edges:
        # a run from uic writes its first point after zero
        lo, hi = max(start - period / 4, t[0]), min(start + 3 * period / 4, t[-1])
        ref = first_crossing(t, wave["refd"], half, lo, hi)
        div = first_crossing(t, wave["div"], half, lo, hi)
        late = max(ref, div) + period / 4
        rows.append({
            "offset": (div - ref) * 1e12,
            "up": high_time(t, wave["up"], half, lo, late) * 1e12,
            "dn": high_time(t, wave["dn"], half, lo, late) * 1e12,
            "wide": high_time(t, wave["wide"], half, lo, late) > 0,
            "sense": np.interp(late, t, wave["sense"]) > half,
            "start": lo,
            "ref": ref,
            "div": div,
        })
    return rows


def overlap(rows):
    """Mean width in ps of the UP and DN pulses of ROWS, cycles at zero offset.

    Both pulses last until the reset, so each is the overlap; a missing pulse
    or a wide flag in these cycles raises.
    """
    if not rows:
        raise MeasurementError("no cycles at zero offset")
    widths = np.array([[row["up"], row["dn"]] for row in rows], dtype=float)
    if not np.all(np.isfinite(widths)) or widths.min() <= 0:
        raise MeasurementError("an UP or DN pulse is missing at zero offset")
    if any(row["wide"] for row in rows):
        raise MeasurementError("wide is set at zero offset")
    return float(widths.mean())


def wide_threshold(rows):
    """Smaller over the UP and DN sides of the phase error in ps at which wide first sets.

    ROWS hold cycles on both sides of zero. On each side the pulse of that
    side must be the longer one, so swapped inputs raise.
    """
    points = []
    for side, other, sign in (("up", "dn", 1), ("dn", "up", -1)):
        chosen = [row for row in rows if np.sign(row["offset"]) == sign]
        if any(row[side] <= row[other] for row in chosen):
            raise MeasurementError(f"{side.upper()} is not the longer pulse on its side")
        point, high = flip_point([abs(row["offset"]) for row in chosen], [row["wide"] for row in chosen])
        if not high:
            raise MeasurementError(f"wide falls as the {side} error grows")
        points.append(point)
    return min(points)


def timing_rows(corner, folder, name, offsets, period, max_step=MAX_STEP):
    """Cycles of OFFSETS after TIMING_WARMUP cycles at zero, from one deck of PERIOD
    without mismatch, started as the pfd bench starts its own."""
    text, ref_edges, _ = deck(corner, [0.0] * TIMING_WARMUP + list(offsets), name, period=period,
                              max_step=max_step)
    run(text, folder, name)
    rows = cycles(read_wave(Path(folder) / f"{name}.dat"), ref_edges, corner.vdd, period)
    return rows[TIMING_WARMUP:]


def timing(corner, folder, period=PERIOD):
    """Reset overlap and wide flag threshold in seconds, from one deck of reference cycles
    of PERIOD without mismatch."""
    rows = timing_rows(corner, folder, "timing", [0.0] * TIMING_ZERO + TIMING_WIDE, period)
    return overlap(rows[:TIMING_ZERO]) * 1e-12, wide_threshold(rows[TIMING_ZERO:]) * 1e-12


def timing_search(corner, folder, period=PERIOD, max_step=MAX_STEP):
    """timing() from two shorter decks: the zero cycles with every TIMING_COARSE-th offset
    of each side, then the offsets of TIMING_SIDE between the two around each side's flip.

    The threshold is taken over the cycles of both decks, so it lies between the same two
    offsets as in timing(), and a flip that the second deck does not confirm raises.
    """
    side = TIMING_SIDE[::TIMING_COARSE]
    half = (side[1] - side[0]) / 2
    coarse = [sign * x for sign in (1, -1) for x in side]
    rows = timing_rows(corner, folder, "timing_coarse", [0.0] * TIMING_ZERO + coarse, period, max_step)
    wide = rows[TIMING_ZERO:]
    fine = []
    for index, sign in enumerate((1, -1)):
        states = [row["wide"] for row in wide[index * len(side):(index + 1) * len(side)]]
        point, _ = flip_point(side, states)
        fine += [sign * x for x in TIMING_SIDE if abs(x - point) < half]
    wide += timing_rows(corner, folder, "timing_fine", fine, period, max_step)
    return overlap(rows[:TIMING_ZERO]) * 1e-12, wide_threshold(wide) * 1e-12


def reset_overlap(corner, folder, netlist=None, name="overlap"):
    """Reset overlap in seconds on NETLIST (the corner's cells when left out), from a few
    cycles at zero offset after a warm-up.

    The run starts from uic as the sense runs do, since the latches of a seed's cells
    can leave ngspice without an operating point.
    """
    offsets = [0.0] * (OVERLAP_WARMUP + OVERLAP_ZERO)
    text, ref_edges, _ = deck(corner, offsets, name, period=SENSE_PERIOD, netlist=netlist, uic=True)
    run(text, folder, name)
    rows = cycles(read_wave(Path(folder) / f"{name}.dat"), ref_edges, corner.vdd, SENSE_PERIOD)
    return overlap(rows[OVERLAP_WARMUP:]) * 1e-12


def held_under_precharge(rows, held=HOLD_CYCLES):
    """True when neither UP nor DN pulses in the first HELD cycles of ROWS, while pre is set.

    The cycles after them, with pre at 0, must show the longer pulse on the side of their
    offset, or the deck cannot tell a held PFD from a dead one, and raise.
    """
    if len(rows) <= held:
        raise MeasurementError(f"{len(rows)} cycles, more than {held} needed")
    for row in rows[held:]:
        side, other = ("up", "dn") if row["offset"] > 0 else ("dn", "up")
        if not row[side] > row[other]:
            raise MeasurementError(f"with pre at 0 the PFD gave UP {row['up']:.1f} ps and DN {row['dn']:.1f} ps "
                                   f"at {row['offset']:+.1f} ps")
    return all(row["up"] == 0 and row["dn"] == 0 for row in rows[:held])


def pre_hold(corner, folder, name="pre_hold"):
    """Whether the PFD stays idle while the filter is precharged, and the longest UP or DN
    pulse in ps of the cycles with pre set."""
    release = HOLD_CYCLES * PERIOD
    text, ref_edges, _ = deck(corner, HOLD_OFFSETS, name, held_until=release)
    run(text, folder, name)
    rows = cycles(read_wave(Path(folder) / f"{name}.dat"), ref_edges, corner.vdd)
    return held_under_precharge(rows), max(max(row["up"], row["dn"]) for row in rows[:HOLD_CYCLES])


def high_time(time, value, level, start, stop):
    """Time VALUE spends above LEVEL between START and STOP."""
    time, value = checked(time, value)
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


def sense_offset(corner, folder, netlist=None, name="sense", max_step=MAX_STEP):
    """Div minus refd in seconds at which the sense flip-flop's decision flips.

    A coarse sweep finds the flip and a fine one places it within
    SENSE_FINE / 2. In the fine run each test cycle follows a preset cycle
    that forces the decision the test is expected to overturn.

    The runs start from uic: with mismatch ngspice finds no operating point
    for the latches of many seeds (11 of pump seeds 1 to 20 at tt), and the
    warm-up cycles set them. Without mismatch both starts give the same flip. MAX_STEP is
    the largest time step of both runs.
    """
    coarse = _sense_flip(corner, folder, [0.0] * 2 + SENSE_COARSE, 2, 1, f"{name}_coarse", netlist, max_step)
    return _sense_fine(corner, folder, coarse, name, netlist, max_step)


def sense_with_overlap(corner, folder, netlist=None, name="sense", max_step=MAX_STEP):
    """sense_offset() and reset_overlap() in seconds from the two sense decks alone.

    The coarse deck starts with reset_overlap()'s cycles at zero offset, and up to their end
    it is that deck, so its overlap is reset_overlap()'s. At tt on pump seeds 1, 4 and 7 both
    came out as from their own runs, the overlap to the digit.
    """
    zero = OVERLAP_WARMUP + OVERLAP_ZERO
    offsets = [0.0] * zero + SENSE_COARSE
    coarse = _sense_flip(corner, folder, offsets, zero, 1, f"{name}_coarse", netlist, max_step)
    _, ref_edges, _ = deck(corner, offsets, f"{name}_coarse", period=SENSE_PERIOD, netlist=netlist, uic=True,
                           max_step=max_step)
    rows = cycles(read_wave(Path(folder) / f"{name}_coarse.dat"), ref_edges[:zero], corner.vdd, SENSE_PERIOD)
    return _sense_fine(corner, folder, coarse, name, netlist, max_step), overlap(rows[OVERLAP_WARMUP:]) * 1e-12


def _sense_fine(corner, folder, coarse, name, netlist, max_step=MAX_STEP):
    offsets = [0.0] * 2
    for side in (-1, 1):
        for k in range(SENSE_FINE_TESTS):
            offsets += [-side * SENSE_PRESET, coarse + side * SENSE_FINE * (k + 0.5)]
    return _sense_flip(corner, folder, offsets, 3, 2, f"{name}_fine", netlist, max_step) * 1e-12


def _sense_flip(corner, folder, offsets, first, stride, name, netlist, max_step=MAX_STEP):
    text, ref_edges, div_edges = deck(corner, offsets, name, period=SENSE_PERIOD, netlist=netlist, uic=True,
                                      max_step=max_step)
    run(text, folder, name)
    wave = read_wrdata(Path(folder) / f"{name}.dat", SIGNALS)
    late = [max(ref, div) + SENSE_PERIOD / 4 for ref, div in zip(ref_edges, div_edges)]
    states = np.interp(late, wave["time"], wave["sense"]) > corner.vdd / 2
    point, high = flip_point(offsets[first::stride], states[first::stride])
    if high:
        raise MeasurementError("sense is set when refd leads")
    return point
