"""Delay of the DTC against its code, and the figures taken from it."""
import math
from pathlib import Path

import numpy as np

from strobe import measure, mismatch, spice

BITS = 10
FULL = 2 ** BITS - 1
PERIOD = 4e-9
FIRST_EDGE = 1e-9
WARMUP = 2
SUPPLY_RAMP = 0.2e-9

# The code moves this long before the next edge of in, which is as late as the loop logic
# may change it. At ss the longest delay ends about 3 ns after its edge, so the out edge
# of every cycle must come before the move, and edge_delays() checks that it does.
CODE_LEAD = 0.7e-9

EDGE = 20e-12
SOURCE_OHMS = 200

# Estimate of the detector's refd input, until out is loaded by the detector cell
LOAD_FARADS = 1e-15

MAJOR = (256, 512, 768)

# The loop uses codes up to 2K/N, which is two output periods at 3.2 GHz in delay
USED_SPAN = 2 / 3.2e9

# Codes through the used span at every corner, since it ends near code 230 at ss, 365 at tt
# and 600 at ff
SPAN_CODES = (48, 96, 160, 192, 224, 288, 320, 352, 384, 416, 448, 480, 544, 576, 608, 640)

# mismatch seeds of the dtc bench
SEEDS = (101, 102, 103)
MAX_STEP = 1e-12

# Paced cycles of the lms bench's seeds. A cycle holds its code's delay with 10% on top
# for the seeds' spread, then 4.5 delays of code 0 for the cell to recover, then CODE_LEAD.
# With 0.1 ns in place of the recovery the ss delays read up to 0.96 ps short, because the
# cell had not recovered from the cycle before, and 0.6 ns still left 0.04 ps. On the reach
# codes of the nominal cell and of seed 101 at tt, ss and ff the paced deck reads every
# delay within 0.02 ps of full cycles, in 46% to 62% of the time points.
PACE_STEP = 0.25e-9
PACE_SPREAD = 0.1
PACE_RECOVERY = 4.5


def code_sequence(codes):
    """The code of every simulated cycle, warm-up cycles first."""
    codes = [int(c) for c in codes]
    if not codes:
        raise ValueError("no codes to simulate")
    bad = [c for c in codes if not 0 <= c <= FULL]
    if bad:
        raise ValueError(f"codes out of range 0 to {FULL}: {bad}")
    return [codes[0]] * WARMUP + codes


def paced_periods(sequence, delay_of):
    """Period of each cycle of SEQUENCE, from DELAY_OF, the delay of each code without
    mismatch. A cycle lasts the delay of its code with PACE_SPREAD on top for the seeds,
    PACE_RECOVERY times the delay of code 0 and CODE_LEAD, rounded up to PACE_STEP, and at
    most PERIOD. A code whose delay leaves no time before the code moves in a full cycle
    raises ValueError.
    """
    if not 0 < delay_of.get(0, 0) < PERIOD:
        raise ValueError("pacing needs the delay of code 0")
    recovery = PACE_RECOVERY * delay_of[0]
    periods = []
    for code in sequence:
        delay = delay_of.get(code)
        if delay is None or not math.isfinite(delay) or delay <= 0:
            raise ValueError(f"code {code} has no delay to pace its cycle")
        if delay + CODE_LEAD >= PERIOD:
            raise ValueError(f"code {code} delays {delay * 1e9:.3g} ns, which ends after its code moves")
        need = delay * (1 + PACE_SPREAD) + recovery + CODE_LEAD
        periods.append(min(math.ceil(round(need / PACE_STEP, 6)) * PACE_STEP, PERIOD))
    return periods


def line_pace(codes, delay_zero, delay_full):
    """Delay of each of CODES on the line through code 0 and the full code, to pace a run."""
    if not (math.isfinite(delay_zero) and math.isfinite(delay_full) and 0 < delay_zero < delay_full):
        raise ValueError("pacing needs a delay that grows from code 0 to the full code")
    return {int(code): delay_zero + (delay_full - delay_zero) * int(code) / FULL for code in set(codes) | {0}}


def edge_times(count, periods=None):
    """Rising edge of in in each of COUNT cycles, every PERIOD or after each of PERIODS."""
    if periods is None:
        return [FIRST_EDGE + cycle * PERIOD for cycle in range(count)]
    if len(periods) != count:
        raise ValueError(f"{len(periods)} periods for {count} cycles")
    return list(FIRST_EDGE + np.concatenate(([0.0], np.cumsum(periods[:-1]))))


def _text(points):
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def _pwl(levels, vdd, edges):
    """PWL text for one code bit, moving CODE_LEAD before each of EDGES."""
    points = [(0.0, levels[0] * vdd)]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        move = edges[cycle] - CODE_LEAD
        points.append((move, levels[cycle - 1] * vdd))
        points.append((move + EDGE, levels[cycle] * vdd))
    return _text(points)


def _reference(vdd, edges, periods):
    """Reference source of paced cycles, high half of PERIOD where the cycle allows and
    otherwise until its code moves, in the same shape as the PULSE of full cycles."""
    points = [(0.0, vdd)]
    for edge, period in zip(edges, periods):
        start = edge - 30e-12
        high = min(PERIOD / 2, period - CODE_LEAD)

        # The flat corner restarts the time step 30 ps before the ramp, so the steps over
        # the ramp do not hang on the cycle before. Without it code 512 of seed 101 at ff
        # read 0.095 ps later than on full cycles, after a step cut just before the ramp.
        points.append((start - 30e-12, vdd))
        points += [(start, vdd), (start + EDGE, 0.0), (start + high, 0.0), (start + high + EDGE, vdd)]
    return f"PWL({_text(points)})"


def deck(corner, netlist, sequence, wave="dtc_wave.txt", max_step=MAX_STEP, periods=None):
    """ngspice deck that runs the DTC through SEQUENCE, one code per cycle of in, each
    cycle PERIOD long or as long as PERIODS gives."""
    vdd = corner.vdd
    edges = edge_times(len(sequence), periods)
    if periods is None:
        stop = FIRST_EDGE + len(sequence) * PERIOD
        reference = (f"PULSE({vdd} 0 {FIRST_EDGE - 30e-12:.6g} {EDGE} {EDGE} "
                     f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    else:
        stop = edges[-1] + periods[-1]
        reference = _reference(vdd, edges, periods)
    lines = [
        "* dtc delay against code",
        f".include {corner.header}",
        f".include {netlist}",
        ".options method=trap",
        "",
        "* Supplies ramp up from zero, because Newton finds no operating point for the",
        "* full cell at 0.7 V and the kit model returns NaN",
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP} {vdd})",
        "Vss vss 0 0",
        f"Vbench vbench 0 PWL(0 0 {SUPPLY_RAMP} {vdd})",
        "",
        "* reference through a kit inverter, so in has a real edge",
        f"Vref ref_src 0 {reference}",
        f"Rref ref_src ref_gate {SOURCE_OHMS}",
        "Nrefp in ref_gate vbench vbench pmos_rvt l=20n nfin=4",
        "Nrefn in ref_gate 0 0 nmos_rvt l=20n nfin=4",
        "",
        "* code bits",
    ]
    for bit in range(BITS):
        levels = [(code >> bit) & 1 for code in sequence]
        lines.append(f"Vcode{bit} code_src{bit} 0 PWL({_pwl(levels, vdd, edges)})")
        lines.append(f"Rcode{bit} code_src{bit} code{bit} {SOURCE_OHMS}")
    ports = " ".join(f"code{bit}" for bit in range(BITS))
    lines += [
        "",
        f"Xdtc vdd vss in out {ports} dtc",
        f"Cload out 0 {LOAD_FARADS}",
        "",
        # only the vectors written, which leaves the solution as it is
        ".save v(in) v(out) i(vdd)",
        ".control",
        f"tran 1p {stop:.6g} 0 {max_step:g}",
        f"wrdata {wave} v(in) v(out) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_delays(time, vin, vout, vdd, cycles, periods=None):
    """Delay from each rising edge of in to the next rising edge of out, at vdd/2.

    CYCLES counts the edges of in that must be found. The out edge must come before the
    code moves for the next cycle, PERIOD or the cycle's own of PERIODS after its edge;
    a missing or late edge raises MeasurementError.
    """
    if periods is not None and len(periods) != cycles:
        raise ValueError(f"{len(periods)} periods for {cycles} cycles")
    level = vdd / 2
    starts = measure.crossings(time, vin, level, "rise")
    stops = measure.crossings(time, vout, level, "rise")
    if starts.size < cycles:
        raise measure.MeasurementError(f"found {starts.size} rising edges of in, "
                                       f"expected {cycles}")
    delays = []
    for index, start in enumerate(starts[:cycles]):
        deadline = start + (PERIOD if periods is None else periods[index]) - CODE_LEAD
        after = stops[(stops > start) & (stops < deadline)]
        if after.size != 1:
            raise measure.MeasurementError(f"cycle {index}: {after.size} rising edges of out "
                                           "between the edge of in and the code move")
        delays.append(after[0] - start)
    return np.array(delays), starts[:cycles]


def simulate(corner, folder, codes, seed=None, name="dtc", max_step=MAX_STEP, pace=None, last_full=False):
    """Run CODES through the cell and return the delays, edge times and waveform. With
    PACE, the delay of each code without mismatch, each cycle lasts paced_periods(), and
    with LAST_FULL too the last one lasts PERIOD."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist
    if seed is not None:
        text, _ = mismatch.apply(Path(corner.netlist).read_text(), ["dtc"], seed)
        netlist = folder / f"{name}_cell.spice"
        netlist.write_text(text)
    sequence = code_sequence(codes)
    periods = None if pace is None else paced_periods(sequence, pace)
    if periods is not None and last_full:
        periods[-1] = PERIOD
    wave = f"{name}_wave.txt"
    spice.run(deck(corner, netlist, sequence, wave, max_step, periods), folder, name)
    data = spice.read_wrdata(folder / wave, ["in", "out", "idd"])
    delays, starts = edge_delays(data["time"], data["in"], data["out"], corner.vdd,
                                 len(sequence), periods)
    return delays[WARMUP:], starts[WARMUP:], data


def delays(corner, folder, codes, seed=None):
    """Delay in seconds of each code in CODES, in order, from one transient run."""
    found, _, _ = simulate(corner, folder, codes, seed)
    return [float(d) for d in found]


def transfer(delay_of):
    """Figures of a transfer measured by bit weights and major transitions.

    DELAY_OF maps codes to delays in seconds and must hold 0, every single bit, FULL and
    the code below each major transition. Returns the bit weights, the span, the mean
    step, the step error at each major transition, the error against the end-point line
    at the codes on either side of it and at every code given, and the error over the
    used span, all in seconds. The used span ends at the highest code given whose delay
    lies within USED_SPAN of code 0, and its errors are taken against the line through
    code 0 and that code.
    """
    needed = [0, FULL] + [1 << bit for bit in range(BITS)] + [m - 1 for m in MAJOR] + list(MAJOR)
    missing = sorted({c for c in needed if c not in delay_of})
    if missing:
        raise measure.MeasurementError(f"transfer lacks codes {missing}")
    codes = sorted(delay_of)
    if not np.all(np.isfinite([delay_of[c] for c in codes])):
        raise measure.MeasurementError("transfer holds a non-finite delay")
    base = delay_of[0]
    span = delay_of[FULL] - base
    step = span / FULL
    weights = [delay_of[1 << bit] - base for bit in range(BITS)]
    errors = {m: delay_of[m] - delay_of[m - 1] - step for m in MAJOR}
    inl = {c: delay_of[c] - base - c * step for c in sorted({m - 1 for m in MAJOR} | set(MAJOR))}
    whole = {c: delay_of[c] - base - c * step for c in codes}

    # used span
    top = max(c for c in codes if delay_of[c] - base <= USED_SPAN)
    if top == 0:
        raise measure.MeasurementError("no code above 0 lies within the used span")
    used_step = (delay_of[top] - base) / top
    used_inl = {c: delay_of[c] - base - c * used_step for c in codes if c <= top}
    return {"weights": weights, "span": span, "step": step, "major_errors": errors,
            "major_inl": inl, "inl": whole, "used_top": top, "used_inl": used_inl}


def sweep_codes():
    """Codes for one bit-weight run, ordered so large jumps test the bank settling."""
    codes = [0, FULL]
    for bit in range(BITS):
        codes += [1 << bit]
    for m in MAJOR:
        codes += [m - 1, m]
    codes += list(SPAN_CODES)
    codes += [0, FULL, FULL]
    return codes
