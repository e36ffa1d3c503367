"""The Kvco count's two windows on transistors, with the ring and divider in the phase domain."""
import resource
import time
from pathlib import Path

import numpy as np

from strobe import loop, measure, phase_ring, spice, vco
from strobe.measure import MeasurementError
from strobe.reference import BENCH_CELLS, EDGE, TREF, reference

TRIM = 16

# count_window and kvco_cal as vista_logic sets them
SETTLE_CYCLES = 25
COUNT_CYCLES = 128
QUOTIENT_LOW = 6
QUOTIENT_HIGH = 36

# div_counter takes the Gray count on two falling reference edges and registers it on a
# rising one, and count_window reads that register, so a count read at rising edge k holds
# the div edges up to the falling edge of cycle k - SAMPLE_LAG.
SAMPLE_LAG = 3

# kvco_cal sets pre on the window's start edge and the sequencer registers it once more,
# so the filter sees each new code one reference cycle after its window starts.
PRE_LAG = 1
PRE_MID, PRE_LOW, PRE_HIGH = 2, 1, 3

# Reference cycles at pre = 2 before the first window starts
STRETCH_CYCLES = 4
FIRST_EDGE = 1e-9
POWER_UP = 10e-9
POWER_UP_STEP = 5e-12
END_TAIL = 0.3e-9

SOURCE_OHMS = 1000
LOGIC_DELAY = 100e-12
STEP = 1e-12
QUIET_MAX_STEP = 20e-12
FINE_MAX_STEP = 2e-12

# div's pulse lasts about one ring cycle, as in the loop bench's settling run. The divider's
# phase wraps WRAP of a div cycle ahead of each edge, where div_src is flat at zero.
DIV_HOLD = 250e-12
WRAP = 0.25

# trtol 1, as an XSPICE device in the loop bench's decks sets it. At ngspice's default of 7,
# with the schedule's amplitude raised seven times to keep its step, a reference cycle took
# 21 s of CPU at ss against 12 s.
TRTOL = 1

# Fine windows around each reference source edge as in the loop bench: from its rise to the
# DTC's delay at the held code and on through the PFD's reset, and around its fall.
WINDOW_LEAD = 50e-12
DTC_MARGIN = 50e-12
RISE_TAIL = 400e-12
FALL_TAIL = 100e-12

# div edges fall anywhere in the reference cycle here, so one window follows each through the
# PFD's set and reset and div's fall. Split in two, with a gap from 180 to 210 ps after the
# edge, it let the run stop on a tiny step 192 ps after a div edge at tt.
DIV_WINDOW = (-40e-12, DIV_HOLD + 90e-12)
DIV_RAMP = 20e-12

VECTORS = ["v(ref_in)", "v(refd)", "v(div)", "v(vctrl)", "v(pre0)", "v(pre1)"]

class KvcoCountError(spice.SimulationError):
    pass


# Measurements

def window_count(rises, falls, div, start, settle=SETTLE_CYCLES, cycles=COUNT_CYCLES, lag=SAMPLE_LAG):
    """Div edges that count_window counts in the window that starts on rising reference edge
    START, and the two falling edges that bound them: div edges after the first and up to
    the second."""
    rises = loop.checked_edges("reference rising", rises, 2)
    falls = loop.checked_edges("reference falling", falls, 1)
    div = loop.checked_edges("div", div, 1)
    if int(start) != start or start < 0 or settle < lag or cycles < 1:
        raise MeasurementError(f"window start {start}, settle {settle}, count {cycles} make no window")

    def fall_after(index):
        if index >= rises.size:
            raise MeasurementError(f"the window needs rising reference edge {index}, and the run has "
                                   f"{rises.size}")
        at = np.searchsorted(falls, rises[index], side="right")
        if at == falls.size or (index + 1 < rises.size and falls[at] > rises[index + 1]):
            raise MeasurementError(f"no falling reference edge follows rising edge {index}")
        return float(falls[at])

    first = fall_after(int(start) + settle - lag)
    last = fall_after(int(start) + settle + cycles - lag)
    if div[0] > first:
        raise MeasurementError("the div edges start inside the window")
    count = int(np.searchsorted(div, last, side="right") - np.searchsorted(div, first, side="right"))
    return count, (first, last)


def calibration(low, high, numerator, limits=(QUOTIENT_LOW, QUOTIENT_HIGH)):
    """Delta, the quotient round(NUMERATOR/delta) as kvco_cal divides it (None when delta
    is not positive, where the logic does not divide), and whether cal_fail rises."""
    for name, value in (("low count", low), ("high count", high), ("numerator", numerator)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasurementError(f"{name} {value!r} is not a whole count")
    if numerator == 0:
        raise MeasurementError("the numerator is zero")
    delta = int(high) - int(low)
    if delta <= 0:
        return delta, None, True
    quotient = (2 * int(numerator) + delta) // (2 * delta)
    return delta, quotient, not limits[0] <= quotient <= limits[1]


# Netlist reading

def instance_line(instance, cell, ports, nets):
    """An instance of CELL with each of PORTS on its net in NETS."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MeasurementError(f"{cell}: no net for port " + ", ".join(missing))
    return " ".join([instance, *(nets[port] for port in ports), cell])


# Deck

def dtc_code(codes, delays, nint):
    """The DTC code before the loop closes, round(K/nint), K the reference period in the steps
    of the line fitted to the DTC's record, and the delay at that code."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise MeasurementError("the DTC record needs two or more codes, one delay each")
    step = np.polyfit(codes, delays, 1)[0]
    if not step > 0:
        raise MeasurementError("the DTC delay does not grow with code")
    code = round(TREF / step / nint)
    if not 0 <= code <= codes[-1]:
        raise MeasurementError(f"DTC code {code} lies outside the record")
    return code, float(np.interp(code, codes, delays))


def schedule():
    """The two windows' start edges, counted from the run's first reference edge, the
    precharge codes with their times, and the run's stop time."""
    first = STRETCH_CYCLES
    second = first + SETTLE_CYCLES + COUNT_CYCLES + 1
    last_read = second + SETTLE_CYCLES + COUNT_CYCLES - SAMPLE_LAG
    stop = FIRST_EDGE + (last_read + 0.5) * TREF + END_TAIL
    changes = [(FIRST_EDGE + (start + PRE_LAG) * TREF + LOGIC_DELAY, code)
               for start, code in ((first, PRE_LOW), (second, PRE_HIGH))]
    return (first, second), changes, stop


def pre_lines(vdd, changes):
    """pre0 and pre1 from PWL sources through SOURCE_OHMS: PRE_MID, then each code of CHANGES."""
    lines = []
    for bit in range(2):
        points = [(0.0, PRE_MID >> bit & 1)]
        for at, code in changes:
            level = code >> bit & 1
            if level != points[-1][1]:
                points += [(at, points[-1][1]), (at + EDGE, level)]
        pwl = " ".join(f"{t:.6g} {level * vdd:.4g}" for t, level in points)
        lines += [f"vpre{bit} pre{bit}_x 0 PWL({pwl})", f"rpre{bit} pre{bit}_x pre{bit} {SOURCE_OHMS}"]
    return lines


def static_lines(vdd, icp, code):
    lines = [f"vhigh high 0 {vdd}"]
    levels = ([(f"icp{i}", icp >> i & 1) for i in range(4)] + [(f"trim{i}", TRIM >> i & 1) for i in range(5)]
              + [(f"code{i}", code >> i & 1) for i in range(10)] + [("wide_clear", 0)])
    for name, level in levels:
        lines.append(f"r{name} {name} {'high' if level else '0'} {SOURCE_OHMS}")
    return lines


# The PFD's pins by name, so that pre0 and pre1 reach it only if its cell has them
PFD_NETS = {"vdd": "vdd", "vss": "0", **{net: net for net in ("refd", "div", "up", "upb", "dn", "dnb", "sense",
                                                               "wide", "wide_clear", "pre0", "pre1")}}


def cells_lines(pfd_ports):
    return [
        "xbias vdd 0 nbias pbias bias",
        "xdtc vdd 0 ref_in refd " + " ".join(f"code{i}" for i in range(10)) + " dtc",
        instance_line("xpfd", "pfd", pfd_ports, PFD_NETS),
        "xcp vdd 0 up upb dn dnb vctrl nbias " + " ".join(f"icp{i}" for i in range(4)) + " "
        + " ".join(f"trim{i}" for i in range(5)) + " cp",
        "xlf vctrl 0 vdd pre0 pre1 lf",
        *[f"cwire_{net} {net} 0 {{cwire}}" for net in
          ("nbias", "pbias", "refd", "up", "upb", "dn", "dnb", "vctrl", "div")],
        "* the logic's flip-flop input on sense",
        "xsense sense sense_load vdd 0 bench_inv",
    ]


def reference_windows(fire):
    """Fine windows from each reference source edge, with the DTC firing FIRE after it."""
    return [(-WINDOW_LEAD, DTC_MARGIN + fire + RISE_TAIL), (TREF / 2 - WINDOW_LEAD, TREF / 2 + FALL_TAIL)]


def divider_count(f0, delay, nint):
    """Expression of the div edges passed, less one: zero at the first edge, where the ring's
    phase passes NINT less half a cycle, DELAY earlier, as at phase_ring.divider_lines()'s first
    target, and one more every NINT ring cycles."""
    phase = f"(time*{f0:.12g} + v(ring_phase))"
    return f"(({phase} - {nint - 0.5} - {phase_ring.ring_frequency(f0)}*{delay:.9g}) / {nint})"


def divider_phase(f0, delay, nint):
    """Expression of the div cycle's phase, in div cycles from -WRAP to 1 - WRAP, which passes
    zero at each div edge."""
    past = f"({divider_count(f0, delay, nint)} + {WRAP})"
    return f"({past} - floor({past}) - {WRAP})"


def divider_lines(vdd, f0, delay, nint):
    """div_src rises with an EDGE-long smooth step where the divider's phase passes zero and
    falls DIV_HOLD later, flat at zero on both sides of the wrap. It reaches div through 200
    ohm and a kit inverter pair, loaded by the logic's clock input."""
    ramp = EDGE * f0
    cycles = f"({nint}*v(div_phase))"
    first = phase_ring.smooth(f"({divider_count(f0, delay, nint)} + {WRAP}) / {WRAP / 2}")
    return [
        "* divider at a fixed modulus: div rises each time the ring's phase passes nint more cycles",
        f"bdiv_phase div_phase 0 V = {divider_phase(f0, delay, nint)}",
        "* no edge comes before the first, and the count's wraps fall where div_src is flat at zero",
        f"bdiv div_src 0 V = {vdd:.6g}*{first}*" + phase_ring.smooth(f"{cycles} / {ramp:.9g} + 0.5") + "*"
        + phase_ring.smooth(f"({DIV_HOLD * f0:.9g} - {cycles}) / {ramp:.9g} + 0.5"),
        "rdiv div_src div_gate 200",
        "xdiv1 div_gate div_mid vdd 0 bench_inv",
        "xdiv2 div_mid div vdd 0 bench_inv",
        "* the logic's clock input on div",
        "xdiv_load div div_load vdd 0 bench_inv",
    ]


def schedule_lines(f0, nint, windows):
    """Time-step schedule as in phase_ring.schedule_lines(), in WINDOWS around each reference
    source edge and in DIV_WINDOW around each crossing of div_src, and finer from 40 ps before
    that crossing to 60 ps after it as in phase_ring.div_schedule_lines()."""
    lag = f"({nint}*v(div_phase) / {phase_ring.ring_frequency(f0)})"

    def envelope(spans, ramp):
        return " + ".join(phase_ring.smooth(f"({lag} - {start - ramp:.6g}) / {ramp:g}") + "*"
                          + phase_ring.smooth(f"({end + ramp:.6g} - {lag}) / {ramp:g}") for start, end in spans)

    near = (-phase_ring.DIV_LEAD, phase_ring.DIV_TAIL)
    return [
        "* time-step schedule: truncation error holds the step near 2 ps inside the edge windows",
        f"bschedule schedule 0 V = {phase_ring.window_terms(FIRST_EDGE, TREF, windows)}",
        *phase_ring.sine_lines("schedule", phase_ring.RATE, phase_ring.AMPLITUDE),
        f"bschedule_pulse schedule_pulse 0 V = {envelope([DIV_WINDOW], DIV_RAMP)}",
        *phase_ring.sine_lines("schedule_pulse", phase_ring.RATE, phase_ring.AMPLITUDE),
        "* finer step around div's rising edge",
        f"bschedule_div schedule_div 0 V = {envelope([near], phase_ring.DIV_RAMP)}",
        *phase_ring.sine_lines("schedule_div", phase_ring.DIV_RATE, phase_ring.DIV_AMPLITUDE),
    ]


def deck(corner, setup, state, power_up=False):
    """The count deck, or with POWER_UP its power-up: reference and div held low, pre at
    PRE_MID, from uic at STATE."""
    vdd = corner.vdd
    f0, delay, nint = setup["f0"], setup["delay"], setup["nint"]
    lines = [
        "* Kvco count: transistor DTC, PFD, pump, filter and bias; phase-domain ring and divider",
        corner.includes().rstrip(),
        BENCH_CELLS.strip(),
        "* trap stalls at the DTC's output pulse, so gear",
        f".options method=gear rshunt=1e9 abstol=1e-10 gmin=1e-10 trtol={TRTOL}",
        f"vdd vdd 0 {vdd}",
        *reference(vdd, 2 * POWER_UP if power_up else FIRST_EDGE),
        *static_lines(vdd, setup["icp"], setup["code"]),
        *pre_lines(vdd, setup["changes"]),
        *cells_lines(setup["pfd_ports"]),
    ]
    comparator = divider_lines(vdd, f0, delay, nint)
    if power_up:
        lines += ["vdiv_src div_src 0 0", *(line for line in comparator if line[0] in "rx*")]
        lines += spice.ic_lines({"vdd": vdd} | state)
        return "\n".join(lines + spice.power_up_lines("power_up", POWER_UP_STEP, 0.2e-9, POWER_UP)) + "\n"
    lines += [
        *phase_ring.ring_lines(setup["points"], setup["freqs"], f0),
        *comparator,
        *schedule_lines(f0, nint, setup["windows"]),
        *spice.ic_lines(state | {"ring_phase": 0.0}),
    ]
    return "\n".join(lines + spice.transient_lines("count", setup["stop"], STEP, QUIET_MAX_STEP, VECTORS)) + "\n"


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def deck_setup(corner, blocks, band, nint, icp):
    """What the decks take from the block record: the band's curve, the taps, the DTC's code
    and the schedule."""
    taps = blocks.filter.precharge_v
    if any(code not in taps for code in (PRE_LOW, PRE_MID, PRE_HIGH)):
        raise KvcoCountError(f"the block record lacks a precharge level: {taps}")
    if band not in blocks.ring.freq:
        raise KvcoCountError(f"the block record lacks band {band}")
    points = [float(v) for v in blocks.ring.vctrl]
    freqs = [float(f) for f in blocks.ring.freq[band]]
    if np.any(np.diff(freqs) <= 0):
        raise KvcoCountError(f"band {band}: frequency does not rise with vctrl")
    if not blocks.divider.delay_s > 0:
        raise KvcoCountError("the block record has no clock-to-div delay")
    code, code_delay = dtc_code(blocks.dtc.codes, blocks.dtc.delay, nint)
    starts, changes, stop = schedule()
    return {"points": points, "freqs": freqs, "taps": {code: float(taps[code]) for code in (1, 2, 3)},
            "f0": round(float(np.interp((taps[PRE_LOW] + taps[PRE_HIGH]) / 2, points, freqs))),
            "delay": blocks.divider.delay_s, "nint": nint, "icp": icp, "code": code, "starts": starts,
            "changes": changes, "stop": stop, "windows": reference_windows(code_delay),
            "pfd_ports": spice.subckt_ports(corner.netlist.read_text(), "pfd")}


def start_state(corner, folder, setup):
    """Node voltages after a power-up from the bias cell's operating point and the filter at
    the mid tap."""
    bias = {node: value for node, value in vco.bias_state(corner, folder).items() if not node.startswith("xvco.")}
    mid = setup["taps"][PRE_MID]
    spice.run(deck(corner, setup, bias | {"vctrl": mid, "xlf.c1_top": mid}, power_up=True), folder, "power_up")
    return spice.final_state(Path(folder) / "power_up.raw")


def edge_data(path, vdd):
    """Reference rising and falling edges from the first source edge on, div's rising edges,
    vctrl, and the largest time step near an edge of refd or div."""
    data = spice.read_raw(path, VECTORS)
    rises, falls = (measure.crossings(data["time"], data["v(ref_in)"], vdd / 2, edge) for edge in ("rise", "fall"))
    near = np.concatenate([measure.crossings(data["time"], data[name], vdd / 2, "both")
                           for name in ("v(refd)", "v(div)")])
    largest = phase_ring.largest_step_near(data["time"], near[near > FIRST_EDGE], EDGE)
    return {"rises": rises[rises > FIRST_EDGE], "falls": falls,
            "div": measure.crossings(data["time"], data["v(div)"], vdd / 2, "rise"),
            "time": data["time"], "vctrl": data["v(vctrl)"], "largest_step": largest}


def run(corner, folder, blocks, band, nint, icp, numerator):
    """Both windows of the Kvco count in BAND at modulus NINT and pump code ICP, and their figures."""
    wall, cpu = time.monotonic(), cpu_minutes()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = deck_setup(corner, blocks, band, nint, icp)
    state = start_state(corner, folder, setup)
    spice.run(deck(corner, setup, state), folder, "count", timeout=3 * 3600)
    found = edge_data(folder / "count.raw", corner.vdd)
    if found["largest_step"] > FINE_MAX_STEP * 1.001:
        raise KvcoCountError(f"a step of {found['largest_step'] * 1e12:.2f} ps lies within {EDGE * 1e12:g} ps "
                             "of an edge of refd or div")

    counts, ends = [], []
    for start in setup["starts"]:
        count, (_, last) = window_count(found["rises"], found["falls"], found["div"], start)
        counts.append(count)
        ends.append(float(np.interp(last, found["time"], found["vctrl"])))
    delta, quotient, fail = calibration(counts[0], counts[1], numerator)
    figures = {"low": counts[0], "high": counts[1], "delta": delta, "fail": int(fail),
               "vctrl_low_v": ends[0], "vctrl_high_v": ends[1],
               "tap_low_v": setup["taps"][PRE_LOW], "tap_high_v": setup["taps"][PRE_HIGH]}
    if quotient is not None:
        figures["quotient"] = quotient
    figures.update(dtc_code=setup["code"], edge_step_ps=found["largest_step"] * 1e12,
                   cpu_min=cpu_minutes() - cpu, wall_min=(time.monotonic() - wall) / 60)
    return figures
