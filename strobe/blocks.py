"""Block runs at one corner for the loop model."""
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model.blocks import Blocks, Divider, Dtc, Filter, Pfd, Pump, Ring
from strobe import div, dtc, mismatch, pfd, pump, spice, vco
from strobe.bench import Worker, run_all
from strobe.measure import MeasurementError

FREF = 250e6
LOCK_FREQUENCY = (16 + 314573 / 2**20) * FREF
ICP = 8
TRIM = 16
TRIM_CODES = range(32)
# The loop's plant reads the pump at TRIM alone, so its record takes the trim step from
# the codes either side
LOOP_TRIMS = (TRIM - 1, TRIM, TRIM + 1)
PUMP_SEEDS = tuple(range(1, 21))
PUMP_CELLS = ["cp", "pfd"]
SENSE_SEEDS = PUMP_SEEDS[:10]
DTC_SEEDS = tuple(range(101, 111))
COMPLIANCE_STEP = 2e-3
DRIFT_BAND = 16
DRIFT_STEP = 20.0
DRIFT_MARGIN = 1.1
TEMP_RANGE = (-40.0, 125.0)
# 3 ps reads every delay about 0.3 ps later than 1 ps, and the steps between
# codes within 0.1 ps. At 4 ps the step control gave up at a code move, so a
# run that fails at 3 ps is run again at 2 ps.
DTC_MAX_STEPS = (3e-12, 2e-12)

# The lms dies reach codes up to 1.3 times two output periods at 3.2 GHz, since K can
# start 30% high. 10% on top covers the seeds' spread in gain. At tt the cut sweep
# ends at code 544, and every code it kept read within 0.003 ps of the whole sweep.
# The two div edges after reset still run on K's reset value and can ask for codes
# up to about 780, which the plant reads off the line from the top code to 1023.
DTC_REACH = 1.3 * 1.1 * dtc.USED_SPAN

# The PFD timing of the lms bench runs 2 ns cycles. At tt this gave the same wide
# threshold as 4 ns and an overlap 0.03 ps shorter, for 124 s of CPU against 218 s.
# At ss the 2 ns run stopped on a time step too small, so a failed run goes again at 4 ns.
LMS_PFD_PERIODS = (2e-9, pfd.PERIOD)

# The model bench's PFD decks step at 3 ps. At 4 ps the timing search stopped at ff on a time
# step too small at the first reference edge. At tt the overlap read 86.67 ps at 3 ps, 86.86 at
# 4 ps and 86.36 at 2 ps, and every wide and sense decision was the same.
MODEL_PFD_STEP = 3e-12

# The loop bench's DTC step fits a line over the codes up to 2K/N and this many more,
# with K the reference period in steps of the line from code 0 to the full code
LOOP_CODE_MARGIN = 128

# Band search counts over 64 reference cycles, so a count reads a band to 1/64 of the
# target, and the logic's count can differ by one from the model's. A band within two
# counts of the target can go either way.
SEARCH_MARGIN = 2 / 64

# The plant runs in band 0 until the logic's first band reaches it, one reference cycle in
START_BAND = 0

# Points closer than this are one point
SAME_VOLTS = 1e-3

# Processes for the runs beside the ring's, each run in a folder of its own
WORKERS = 4


def control_points(vdd):
    """The window's ends and 0.3, 0.5 and 0.65 of vdd, rising."""
    points = []
    for volts in sorted([*vco.WINDOW, 0.3 * vdd, 0.5 * vdd, 0.65 * vdd]):
        if not points or volts - points[-1] > SAME_VOLTS:
            points.append(round(volts, 4))
    return points


def drift_per_kelvin(freqs, temp, other_freqs, other_temp):
    """Fractional change of frequency per kelvin at each point, against the frequency at TEMP."""
    base = np.asarray(freqs, dtype=float)
    other = np.asarray(other_freqs, dtype=float)
    if base.ndim != 1 or base.shape != other.shape or base.size == 0:
        raise MeasurementError("drift needs two equal, non-empty frequency sets")
    both = np.concatenate([base, other])
    if not np.all(np.isfinite(both) & (both > 0)) or other_temp == temp:
        raise MeasurementError("drift needs finite, positive frequencies at two temperatures")
    return (other - base) / (other_temp - temp) / base


def drift_temperature(temp):
    """DRIFT_STEP away from TEMP, towards the middle of the temperature range."""
    other = temp + DRIFT_STEP
    return other if other <= TEMP_RANGE[1] else temp - DRIFT_STEP


def worst_seed(up, dn):
    """Seed whose UP to DN ratio lies furthest from one, either way."""
    if not up or set(up) != set(dn):
        raise MeasurementError("UP and DN currents must cover the same seeds")
    if min(*up.values(), *dn.values()) <= 0:
        raise MeasurementError("pump currents must be positive")
    return max(up, key=lambda seed: abs(np.log(up[seed] / dn[seed])))


def pump_cases(trims=(TRIM,)):
    cases = {"up": pump.pump_state(1, 0) | pump.bits("icp", ICP, 4) | pump.bits("trim", TRIM, 5)}
    for code in trims:
        cases[f"dn{code}"] = pump.pump_state(0, 1) | pump.bits("icp", ICP, 4) | pump.bits("trim", code, 5)
    return cases


def ring(corner, folder):
    vctrls = control_points(corner.vdd)
    table, powers = vco.band_table(corner, folder, vctrls)
    other = drift_temperature(corner.temp)
    expected = [DRIFT_MARGIN / freq for freq in table[DRIFT_BAND]]
    moved, _ = vco.band_table(corner, folder / f"temp{other:g}", vctrls, [DRIFT_BAND], other, expected)
    drift = drift_per_kelvin(table[DRIFT_BAND], corner.temp, moved[DRIFT_BAND], other)
    middle = vctrls.index(round(0.5 * corner.vdd, 4))
    return Ring(vctrl=vctrls, freq=table, drift_per_k=float(drift[middle]),
                power_w=float(powers[DRIFT_BAND][middle]))


def searched_ring(corner, folder, target):
    """Ring record of the bands that band search visits for TARGET, each at every control point.

    No drift run: the plant scales the ring by drift_per_k times the distance of its
    temperature from the record's, and the loop's runs keep the record's, so the record
    holds zero. The power is band 16's, the search's first trial, as in ring().
    """
    vctrls = control_points(corner.vdd)
    middle = vctrls.index(round(0.5 * corner.vdd, 4))
    _, table, powers = vco.searched_table(corner, folder, vctrls, middle, target)
    return Ring(vctrl=vctrls, freq=table, drift_per_k=0.0, power_w=float(powers[DRIFT_BAND][middle]))


def margin_ring(corner, folder, targets, margin=SEARCH_MARGIN):
    """Ring record of the bands that vco.margin_search() visits for each of TARGETS and of
    START_BAND, each at every control point, without a drift run and with band 16's power,
    as in searched_ring()."""
    vctrls = control_points(corner.vdd)
    middle = vctrls.index(round(0.5 * corner.vdd, 4))
    table, powers = vco.margin_table(corner, folder, vctrls, middle, targets, margin, [START_BAND])
    return Ring(vctrl=vctrls, freq=table, drift_per_k=0.0, power_w=float(powers[DRIFT_BAND][middle]))


def dtc_codes():
    """Zero, every bit, full code and both sides of each major transition, in the bench's order."""
    return list(dict.fromkeys(dtc.sweep_codes()))


def reach_codes(codes, delay, span=DTC_REACH):
    """Codes of the sweep whose delay lies within SPAN of code 0's, the first code past
    SPAN and the full code, in the bench's order.

    Each code keeps its place in the sweep, so most keep the code before them too. The
    full code stays to hold the line's far end for the plant's interpolation.
    """
    if len(codes) != len(delay) or not codes or sorted(set(codes)) != list(codes):
        raise MeasurementError("reach needs rising codes, each with one delay")
    if codes[0] != 0 or not np.all(np.isfinite(delay)):
        raise MeasurementError("reach needs code 0 and finite delays")
    above = np.asarray(delay, dtype=float) - delay[0]
    past = [code for code, rise in zip(codes, above) if rise > span]
    top = past[0] if past else codes[-1]
    return [code for code in dtc_codes() if code in codes and (code <= top or code == dtc.FULL)]


def loop_codes(delay_zero, delay_full):
    """Codes of the sweep that the loop bench's DTC step fits, the first code past them and
    the full code, in the bench's order, from the delays of code 0 and the full code.

    The code past them stays, since the curve that the step reads comes from another run,
    whose line can move the end of the fit by a fraction of a code.
    """
    step = (delay_full - delay_zero) / dtc.FULL
    if not (np.isfinite(step) and step > 0):
        raise MeasurementError("the DTC delay does not grow from code 0 to the full code")
    end = 2 / (LOCK_FREQUENCY * step) + LOOP_CODE_MARGIN
    past = [code for code in sorted(dtc_codes()) if code > end]
    last = past[0] if past else dtc.FULL
    return [code for code in dtc_codes() if code <= last or code == dtc.FULL]


def loop_dtc(corner, folder):
    """Codes and delays without mismatch at the codes of loop_codes(), which a run of code 0
    and the full code places."""
    _, ends = dtc_delays(corner, folder / "ends", codes=[0, dtc.FULL])
    return dtc_delays(corner, folder / "reach", codes=loop_codes(*ends))


def line_paced_dtc(corner, folder):
    """dtc_delays() of the whole sweep without mismatch, its cycles paced by the line through
    the delays of code 0 and the full code from a run of those two codes.

    The line lies within a few ps of the curve, which PACE_SPREAD's 10% and the rounding of
    each cycle cover, and a sweep too slow for its paced cycles runs again on full cycles.
    """
    _, (zero, full) = dtc_delays(corner, folder / "ends", codes=[0, dtc.FULL])
    line = {code: zero + code * (full - zero) / dtc.FULL for code in dtc_codes()}
    return dtc_delays(corner, folder, pace=line)


def dtc_run(corner, folder, name, codes, seed, pace):
    """Delays of CODES from the first of DTC_MAX_STEPS whose run goes through."""
    for step in DTC_MAX_STEPS:
        try:
            found, _, _ = dtc.simulate(corner, folder / f"{name}_{step * 1e12:g}ps", codes, seed,
                                       max_step=step, pace=pace)
            return found
        except spice.SimulationError:
            if step == DTC_MAX_STEPS[-1]:
                raise


def dtc_delays(corner, folder, seed=None, codes=None, pace=None):
    """Rising codes and their delays. CODES picks part of the sweep, in the bench's order.
    PACE, the delays without mismatch by code, paces the cycles by dtc.paced_periods()."""
    codes = dtc_codes() if codes is None else list(codes)
    name = "nominal" if seed is None else f"seed{seed}"
    if pace is None:
        found = dtc_run(corner, folder, name, codes, seed, None)
    else:
        try:
            found = dtc_run(corner, folder, f"{name}_paced", codes, seed, pace)
        except MeasurementError:
            # A seed too slow for its paced cycles runs again on full cycles
            found = dtc_run(corner, folder, name, codes, seed, None)
    order = np.argsort(codes)
    return [int(codes[i]) for i in order], [float(found[i]) for i in order]


def delay_line(codes, delay, seeds, whole=True):
    """DTC record from the delays without mismatch and those of each seed, each checked as
    a transfer. A sweep that is not WHOLE lacks codes that the transfer needs, so its
    curves are checked as finite and rising from code 0 to the full code instead."""
    for values in [delay, *seeds.values()]:
        if whole:
            dtc.transfer(dict(zip(codes, values)))
        elif (len(values) != len(codes) or codes[0] != 0 or codes[-1] != dtc.FULL
              or not np.all(np.isfinite(values)) or values[-1] <= values[0]):
            raise MeasurementError("a DTC curve is not finite and rising from code 0 to the full code")
    return Dtc(codes=codes, delay=delay, seeds=seeds)


def pfd_timing(corner, folder, periods=(pfd.PERIOD,), search=False, max_step=None):
    """PFD overlap and wide threshold from the first of PERIODS whose runs go through, by
    pfd.timing_search() with SEARCH, else by pfd.timing(). MAX_STEP, which needs SEARCH,
    replaces the search's largest time step, and a search at MAX_STEP that stops or reads
    no threshold runs again at the PFD decks' own step."""
    if max_step and not search:
        raise ValueError("a PFD time step of its own needs the search")
    timing = pfd.timing_search if search else pfd.timing
    for period in periods:
        name = f"{period * 1e9:g}ns"
        try:
            if max_step:
                try:
                    return timing(corner, folder / f"{name}_{max_step * 1e12:g}ps", period, max_step)
                except (spice.SimulationError, MeasurementError) as error:
                    print(f"PFD timing runs again at {pfd.MAX_STEP * 1e12:g} ps: {error}", file=sys.stderr)
            return timing(corner, folder / name, period)
        except spice.SimulationError:
            if period == periods[-1]:
                raise


def sense_run(corner, folder, netlist=None, max_step=None):
    """pfd.sense_offset() on NETLIST at MAX_STEP, run again at the PFD decks' own step when
    it stops or reads no flip."""
    if max_step:
        try:
            return pfd.sense_offset(corner, folder, netlist, f"sense_{max_step * 1e12:g}ps", max_step)
        except (spice.SimulationError, MeasurementError) as error:
            print(f"sense runs again at {pfd.MAX_STEP * 1e12:g} ps: {error}", file=sys.stderr)
    return pfd.sense_offset(corner, folder, netlist)


def pump_netlists(corner, folder, seeds):
    """Copies of the corner's cells with the pump cells' mismatch of each seed, by seed."""
    source = corner.netlist.read_text()
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for seed in seeds:
        text, _ = mismatch.apply(source, PUMP_CELLS, seed)
        netlists[seed] = folder / f"cells_seed{seed}.spice"
        netlists[seed].write_text(text)
    return netlists


def charge_pump(corner, folder, netlists, trims=TRIM_CODES):
    """Pump record from the sweep of TRIMS without mismatch and the currents on each of
    NETLISTS, by seed; sense offsets and compliance are left at the record's defaults.
    The record holds the DN current by trim code only for the whole of TRIM_CODES."""
    held = sum(vco.WINDOW) / 2
    trims = list(trims)
    nominal = pump.currents(corner, corner.netlist, folder, "nominal", held, pump_cases(trims))
    up = nominal["up"]
    dn = {code: -nominal[f"dn{code}"] for code in trims}
    up_a, dn_a = {}, {}
    for seed, netlist in netlists.items():
        found = pump.currents(corner, netlist, folder, f"seed{seed}", held, pump_cases())
        up_a[seed], dn_a[seed] = found["up"], -found[f"dn{TRIM}"]
    for name, value in [("up", up), *((f"seed {s} up", v) for s, v in up_a.items()),
                        *((f"seed {s} dn", v) for s, v in dn_a.items())]:
        if not value > 0:
            raise MeasurementError(f"pump {name} current {value:.3g} A is not positive")
    step = pump.trim_step(trims, list(dn.values()), TRIM)
    return Pump(unit_a=(up + dn[TRIM]) / 2 / (8 + ICP), up_a=up_a, dn_a=dn_a, trim_step=step,
                held_v=held, trim_a=list(dn.values()) if trims == list(TRIM_CODES) else [])


def compliance(corner, folder):
    """[low, high] vctrl at which DN and UP fall to half their current at the window's centre."""
    found = pump.sweep(corner, corner.netlist, folder, "compliance", pump_cases(), COMPLIANCE_STEP)
    return pump.compliance(found["up"], found[f"dn{TRIM}"], sum(vco.WINDOW) / 2)


def loop_filter(corner, folder):
    r, c1, c2 = pump.filter_values(corner.netlist.read_text(), corner.rscale, corner.cscale)
    levels, ohms = pump.precharge_ladder(corner, folder)
    return Filter(r=r, c1=c1, c2=c2, precharge_v=levels, precharge_ohms=ohms)


def divider(corner, folder):
    return Divider(delay_s=div.delay(corner, folder, LOCK_FREQUENCY), frequency_hz=LOCK_FREQUENCY)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(run, *args):
    """RUN(*ARGS), the CPU seconds of the ngspice runs it waited for, and its start and end
    on the monotonic clock, which every process shares."""
    before, start = cpu_seconds(), time.monotonic()
    result = run(*args)
    return result, cpu_seconds() - before, (start, time.monotonic())


def measure_blocks(corner, folder, dtc_seeds=DTC_SEEDS, pump_seeds=PUMP_SEEDS, sense_seeds=SENSE_SEEDS,
                   sense=True, overlap_seeds=(), dtc_reach=None, dtc_pace=False, pfd_periods=(pfd.PERIOD,),
                   band_target=None, dtc_loop=False, trims=TRIM_CODES, pfd_search=False, band_targets=(),
                   pfd_step=None, sense_nominal=True, overlap_in_sense=False, dtc_line_pace=False):
    """Blocks record of CORNER from its block runs in FOLDER, with the CPU seconds and the
    start and end of each part. SENSE_SEEDS and OVERLAP_SEEDS must be pump seeds; without
    SENSE no sense run is made and the record keeps its defaults, and without SENSE_NOMINAL
    the cells without mismatch keep the default sense offset. With OVERLAP_IN_SENSE a seed
    with both a sense and an overlap run takes its overlap from its sense decks, by
    pfd.sense_with_overlap().

    With DTC_REACH the DTC seeds run only the codes of reach_codes() on the nominal curve,
    so they wait for it, and the record holds those codes alone. DTC_PACE, which needs
    DTC_REACH, also paces the seeds' cycles by that curve, and DTC_LINE_PACE, which needs
    DTC_PACE, paces the nominal curve's own cycles by line_paced_dtc(). With DTC_LOOP, which
    takes no seeds, the nominal curve holds only the codes of loop_dtc(). The PFD timing runs
    at the first of PFD_PERIODS that goes through, by a search with PFD_SEARCH. PFD_STEP, which
    needs the search, replaces the largest time step of the timing and sense runs, each run
    again at the decks' own step when it stops. The nominal pump run sweeps TRIMS.

    The ring runs in a Worker of its own beside WORKERS for the other runs: the whole band
    table and a drift run, with BAND_TARGET only the bands that band search visits, or with
    BAND_TARGETS, in Hz, the bands of margin_ring().
    """
    if dtc_pace and not dtc_reach:
        raise ValueError("paced DTC seeds need the reach of the nominal curve")
    if dtc_line_pace and not dtc_pace:
        raise ValueError("a paced nominal DTC curve goes with paced seeds")
    if dtc_loop and (dtc_seeds or dtc_reach):
        raise ValueError("the loop's DTC curve takes no seeds and no reach")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlists = pump_netlists(corner, folder / "pump", pump_seeds)

    # Longest runs first, so that the short ones fill in at the end
    dtc_calls = {("dtc", seed): (dtc_delays, corner, folder / "dtc", seed) for seed in (None, *dtc_seeds)}
    if dtc_loop:
        dtc_calls = {("dtc", None): (loop_dtc, corner, folder / "dtc")}
    calls = {("dtc", None): dtc_calls.pop(("dtc", None))} if dtc_reach else {}
    if dtc_line_pace:
        calls[("dtc", None)] = (line_paced_dtc, corner, folder / "dtc")
    calls[("pfd", None)] = (pfd_timing, corner, folder / "pfd", pfd_periods, pfd_search, pfd_step)
    calls[("pre_hold", None)] = (pfd.pre_hold, corner, folder / "pre_hold")
    if not dtc_reach:
        calls |= dtc_calls
    calls[("pump", None)] = (charge_pump, corner, folder / "pump", netlists, trims)
    if sense:
        if sense_nominal:
            calls[("sense", None)] = (sense_run, corner, folder / "sense" / "nominal", None, pfd_step)
        calls |= {("sense", seed): (sense_run, corner, folder / "sense" / f"seed{seed}", netlists[seed],
                                    pfd_step) for seed in sense_seeds}
    shared = set(sense_seeds) & set(overlap_seeds) if sense and overlap_in_sense else set()
    for seed in shared:
        calls[("sense", seed)] = (pfd.sense_with_overlap, corner, folder / "sense" / f"seed{seed}", netlists[seed])
    calls |= {("overlap", seed): (pfd.reset_overlap, corner, folder / "overlap" / f"seed{seed}",
                                  netlists[seed]) for seed in overlap_seeds if seed not in shared}
    calls[("divider", None)] = (divider, corner, folder / "divider")
    calls[("compliance", None)] = (compliance, corner, folder / "compliance")
    calls[("filter", None)] = (loop_filter, corner, folder / "filter")

    ring_run = (ring, corner, folder / "ring")
    if band_target:
        ring_run = (searched_ring, corner, folder / "ring", band_target)
    if band_targets:
        ring_run = (margin_ring, corner, folder / "ring", tuple(band_targets))
    worker = Worker(timed, *ring_run)
    try:
        runs = run_all({key: (timed, *call) for key, call in calls.items()}, WORKERS)
        if dtc_reach:
            codes, delay = runs[("dtc", None)][0]
            reach = reach_codes(codes, delay, dtc_reach)
            pace = dict(zip(codes, delay)) if dtc_pace else None
            runs |= run_all({key: (timed, *call, reach, pace) for key, call in dtc_calls.items()}, WORKERS)
        runs[("ring", None)] = worker.result()
    finally:
        worker.stop()

    found = {key: result for key, (result, _, _) in runs.items()}
    for seed in shared:
        found[("sense", seed)], found[("overlap", seed)] = found[("sense", seed)]
    codes, delay = found[("dtc", None)]
    if dtc_reach:
        delay = [value for code, value in zip(codes, delay) if code in reach]
        codes = sorted(reach)
    line = delay_line(codes, delay, {seed: found[("dtc", seed)][1] for seed in dtc_seeds},
                      whole=not (dtc_reach or dtc_loop))
    charge = found[("pump", None)]
    charge.compliance_v = found[("compliance", None)]
    if sense:
        if sense_nominal:
            charge.sense_offset_s = found[("sense", None)]
        charge.sense_s = {seed: found[("sense", seed)] for seed in sense_seeds}
    overlaps = {seed: found[("overlap", seed)] for seed in overlap_seeds}
    held, longest = found[("pre_hold", None)]
    print(f"PFD under precharge: {'held' if held else 'not held'}, longest UP or DN pulse {longest:.1f} ps",
          file=sys.stderr)
    timing = Pfd(*found[("pfd", None)], overlap_seeds=overlaps, pre_held=held)
    blocks = Blocks(corner=corner.name, vdd=corner.vdd, temp=corner.temp, fref=FREF,
                    ring=found[("ring", None)], dtc=line, pump=charge, filter=found[("filter", None)],
                    divider=found[("divider", None)], pfd=timing)
    blocks.check()

    parts = {}
    for (part, _), (_, seconds, (start, end)) in runs.items():
        cpu, first, last = parts.get(part, (0.0, start, end))
        parts[part] = (cpu + seconds, min(first, start), max(last, end))
    return blocks, parts


def measure(corner, folder):
    """The loop model's block parameters at CORNER, noise left at its default."""
    return logged(*measure_blocks(corner, folder))


def loop_measure(corner, folder):
    """The block runs that the loop bench reads.

    The loop takes its presets from the ring, the DTC without mismatch and the divider, and
    its model step response runs the plant without mismatch, where the sense offset only
    reaches the LMS that the step response leaves out. So the DTC seeds, the sense runs and
    all but one pump seed are left out. The one seed is there because the record's check
    wants a pump seed.

    The ring runs only the bands that band search visits for the lock frequency, the DTC
    only the codes that the loop's step fits, and the pump only the trim codes around TRIM,
    the one the plant runs at. The PFD timing searches for the wide threshold over the
    offsets of the full sweep in two shorter decks. It keeps the model bench's 4 ns cycles,
    since at tt the search's first deck at 2 ns stopped on a time step too small.
    """
    return logged(*measure_blocks(corner, folder, dtc_seeds=(), pump_seeds=PUMP_SEEDS[:1], sense_seeds=(),
                                  sense=False, band_target=LOCK_FREQUENCY, dtc_loop=True, trims=LOOP_TRIMS,
                                  pfd_search=True))


def model_measure(corner, folder, targets):
    """The block runs that the model bench reads, with TARGETS in Hz, every frequency that a
    band search of the model or of the logic's runs looks for.

    Only the nominal cells run, since the mismatch dies run in the lms bench, but for one
    pump seed that the record's check wants. The ring runs the bands of margin_ring() and
    the DTC the codes of loop_dtc(), whose fit over two periods of the loop bench's rate and
    128 codes also holds the codes of two periods at 3.2 GHz. The PFD timing searches for
    the wide threshold in two shorter decks, as for the loop bench, and the PFD's timing and
    sense runs step at MODEL_PFD_STEP.
    """
    return logged(*measure_blocks(corner, folder, dtc_seeds=(), pump_seeds=PUMP_SEEDS[:1], sense_seeds=(),
                                  band_targets=targets, dtc_loop=True, pfd_search=True,
                                  pfd_step=MODEL_PFD_STEP))


def lms_measure(corner, folder, words):
    """The block runs that the lms bench reads, for its ten mismatch dies at WORDS, their
    output frequencies in Hz.

    Die i takes DTC seed 101 + i and pump seed 1 + i, whose cells give the pump currents,
    the sense offset and the PFD overlap. The DTC seeds run only the codes the dies reach,
    in cycles paced by the nominal curve. The ring runs only the bands of margin_ring(), and
    the sense offset is taken on the seeds' cells alone, since every die's plant reads its
    own seed's offset and never the nominal one. Each seed's PFD overlap comes from its sense
    decks, and the nominal DTC curve's cycles are paced by line_paced_dtc().
    """
    dies = len(DTC_SEEDS)
    return logged(*measure_blocks(corner, folder, pump_seeds=PUMP_SEEDS[:dies], sense_seeds=PUMP_SEEDS[:dies],
                                  overlap_seeds=PUMP_SEEDS[:dies], dtc_reach=DTC_REACH, dtc_pace=True,
                                  pfd_periods=LMS_PFD_PERIODS, band_targets=words, sense_nominal=False,
                                  overlap_in_sense=True, dtc_line_pace=True))


def logged(blocks, parts):
    """BLOCKS, after a line on stderr with the CPU seconds of each part and the wall seconds
    from its first run's start to its last run's end."""
    begin = min(first for _, first, _ in parts.values())
    end = max(last for _, _, last in parts.values())
    print("blocks: " + ", ".join(f"{name} {cpu:.1f} s cpu in {last - first:.1f} s"
                                 for name, (cpu, first, last) in parts.items())
          + f", total {sum(cpu for cpu, _, _ in parts.values()):.1f} s cpu in {end - begin:.1f} s",
          file=sys.stderr)
    return blocks
