"""Oscillator decks and band-table arithmetic for the ring VCO."""
from pathlib import Path

import numpy as np

from strobe import measure, spice

ROOT = Path(__file__).resolve().parents[1]

WINDOW = (0.15, 0.50)
BANDS = 32
STEP = 1e-12
MAX_STEP = 1.5e-12
MIN_STEPS_PER_CYCLE = 50
RETRY_MARGIN = 1.25

# One oscillator a deck. The operating point of four loaded oscillators in
# one deck failed at tt in band 16, and a deck of one costs no more per
# oscillator, since the whole matrix iterates whenever any case has an edge.
CASES_PER_DECK = 1

# planned runs
RUN_CYCLES = 20
PLANNED_STEPS_PER_CYCLE = 60
FIT_BANDS = 3

# Steps near 9 ps collapsed to nothing in the slow bands at tt, whatever the
# method, so planned runs never step coarser than this.
PLANNED_STEP_CAP = 4e-12
PHY_LOAD = "250f"

# vctrl staircases, several control voltages in one run
STARTUP_CYCLES = 6
STAIR_EDGE = 20e-12

# At the 5 ps step cap an edge of out is placed to about 0.2 ps, so a hold
# measures four periods and its two halves may differ by that much.
HOLD_SETTLE = 4
HOLD_CYCLES = 4
HOLD_SETTLED = 2e-3
STAIR_STEP_CAP = 5e-12

# With nothing measured yet, the first band's holds are planned from
# FIRST_PERIOD and FIRST_STEP, the second from the first stretched, and the
# rest from the bands just measured with a margin.
FIRST_PERIOD = 260e-12
FIRST_STEP = 2.5e-12
NEXT_STRETCH = 1.15
PLAN_MARGIN = 1.05
RETRY_STRETCH = 1.4

# A band search plans a band from one measured band, or its first band from FIRST_PERIOD
# and FIRST_STEP, on a period that grows by BAND_STRETCH of band 0's a code. At tt, ss and
# ff band 8 ran 0.71 to 0.73 and band 24 1.28 to 1.31 of band 16's period, which this line
# covers within PLAN_MARGIN. Band 16's first plan is then 622 ps, over the 520 ps of ss at
# the window's low end.
BAND_STRETCH = 0.08

# A run measured after its settling edges needs SETTLED_EDGES more, or runs once more
# SHORT_RETRY times as long
SETTLED_EDGES = 4
SHORT_RETRY = 2.0

# At ff one band stopped on "timestep too small" at a 3.7 ps step, so a run
# or staircase that stops is run again at a finer step.
RETRY_STEP = 0.7


class StepTooLong(measure.MeasurementError):
    """A case ran too fast for the deck's time step; FREQUENCY is the deck's fastest."""

    def __init__(self, message, frequency):
        super().__init__(message)
        self.frequency = frequency


class TooFewEdges(measure.MeasurementError):
    """A run planned on a period guess ended with too few settled edges to measure."""


class BandTableError(ValueError):
    pass


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return ["hi" if band >> bit & 1 else "0" for bit in range(5)]


def bias_state(corner, folder, prefix="xbias.", temp=None):
    """The bias cell's node voltages at its operating point, for .ic lines of a deck run
    from uic, with the ring's filter node (xvco.nfiltered) at nbias.

    The ring's 13 pF filter takes the sequencer's bias wait to charge, so a deck that
    starts from uic starts its bias and filter settled rather than at zero.
    """
    deck = "\n".join([
        "* bias cell operating point", corner.includes().rstrip(),
        f".param rscale={corner.rscale} cscale={corner.cscale} cwire={corner.cwire}",
        f".temp {corner.temp if temp is None else temp}", f"vdd vdd 0 {corner.vdd}", "xbias vdd 0 nbias pbias bias",
        ".control", "set filetype=binary", "op", "write bias_op.raw", ".endc", ".end"]) + "\n"
    spice.run(deck, folder, "bias_op")
    state = spice.final_state(Path(folder) / "bias_op.raw")
    # the beta multiplier also balances with no current
    if not 0.2 < state.get("nbias", 0.0) < corner.vdd - 0.1:
        raise spice.SimulationError(f"bias operating point has nbias at {state.get('nbias', 0.0):.3f} V")
    held = {("" if name in ("nbias", "pbias") else prefix) + name.removeprefix("xbias."): value
            for name, value in state.items() if name != "vdd"}
    held["xvco.nfiltered"] = state["nbias"]
    return held


_guesses = {}


def bias_guess(corner, temp):
    """bias_state at TEMP, run once for each corner and temperature."""
    key = (str(corner.folder), corner.name, temp)
    if key not in _guesses:
        _guesses[key] = bias_state(corner, Path(corner.folder) / "bias_guess", temp=temp)
    return _guesses[key]


def deck(corner, cases, temp=None, title="ring oscillator", lean=False):
    """A deck with one bias cell and one loaded oscillator for each (band, vctrl) case.

    Every oscillator gets its own bias cell and supply source, so the ring
    current of one case can be read alone and no case loads another's nbias.
    A vctrl given as a list of (time, volts) points is a PWL source. A lean
    deck keeps the gates that out sees (the divider's input inverter and obuf)
    but drops the divider cell behind them, which halves the cost of a run.
    """
    temp = corner.temp if temp is None else temp
    guess = bias_guess(corner, temp)
    lines = [f"* {title}", corner.includes().rstrip(),
             f".include {ROOT / 'spice/divider.sp'}",
             f".param rscale={corner.rscale} cscale={corner.cscale} cwire={corner.cwire}",
             f".temp {temp}",
             # The divider cell has no operating point of its own, hence rshunt. With
             # the default solver the operating point failed in 14 of 32 bands at ff,
             # and with KLU in none. The default 1 uV vntol collapsed the step at
             # random edges of the loaded ring.
             ".options method=trap rshunt=1e9 vntol=1e-5 klu",
             f"vdd vdd 0 {corner.vdd}",
             # A bare source on the band switch gates stalled the step control at ff,
             # so the high level comes through 100 ohm.
             f"vhi high 0 {corner.vdd}", "rhi high hi 100"]
    starts = []
    for i, (band, vctrl) in enumerate(cases):
        bits = " ".join(band_bits(band))
        lines += [
            f"vring{i} vdd{i} 0 {corner.vdd}",
            f"xbias{i} vdd 0 nbias{i} pbias{i} bias",
            # pre low, so the ring runs with its bias filter as in lock
            f"xvco{i} vdd{i} 0 vctrl{i} nbias{i} {bits} 0 0 out{i} vco",
            f"cwire_out{i} out{i} 0 {{cwire}}",
            # The bias cell's own nodeset holds its tt point, with which the transient's
            # operating point failed at ff (KLU), so each deck guesses its own corner.
            ".nodeset " + " ".join(f"v({node.replace('xbias.', f'xbias{i}.').replace('xvco.', f'xvco{i}.')}"
                                   f"{i if node in ('nbias', 'pbias') else ''})={value:.5g}"
                                   for node, value in guess.items()),
        ]
        if isinstance(vctrl, (list, tuple)):
            # no 1 pF here, since it would take nanoseconds to settle each step
            points = " ".join(f"{t:.6g} {v:.6g}" for t, v in vctrl)
            lines += [f"vset{i} set{i} 0 pwl({points})", f"rset{i} set{i} vctrl{i} 1k"]
        else:
            # vctrl comes through 1 kohm and 1 pF, like the loop filter's output
            lines += [f"vset{i} set{i} 0 {vctrl}", f"rset{i} set{i} vctrl{i} 1k",
                      f"cset{i} vctrl{i} 0 1p"]
        if lean:
            lines += [f"xbuffer{i}a out{i} inb{i} vdd 0 divider_inv", f"cwire_inb{i} inb{i} 0 {{cwire}}"]
        else:
            lines += [
                # The divider's input buffer and first 2/3 cell (dividing by 2) stand
                # in for the chain at modulus 16. Out sees only the buffer's gate, and
                # the whole chain made each deck many times slower for the same frequency.
                # The cell's outputs need a gate load each, since a bare modout slewed
                # so fast at start-up that the step control gave up.
                f"xbuffer{i}a out{i} inb{i} vdd 0 divider_inv",
                f"xbuffer{i}b inb{i} clock{i} vdd 0 divider_inv_wide",
                f"xcell{i} vdd 0 clock{i} q{i} 0 modout{i} 0 0 div23",
                f"xnext{i} q{i} qb{i} vdd 0 divider_inv",
                f"xretime{i} modout{i} modoutb{i} vdd 0 divider_inv",
                *(f"cwire_{net}{i} {net}{i} 0 {{cwire}}"
                  for net in ("inb", "clock", "q", "qb", "modout", "modoutb")),
            ]

        # output buffer into the PHY's clock tree
        lines += [f"xobuf{i} vdd 0 out{i} clk{i} obuf", f"cphy{i} clk{i} 0 {PHY_LOAD}"]
        # Out idles at mid-rail behind the self-biased restorer, which left the
        # divider cell without an operating point, so it is held low until the
        # start. Ring1 is held at 50 mV, since an off first-stage nmos at exactly
        # zero drain voltage made the matrix singular.
        starts.append(f"v(xvco{i}.ring1)=0.05 v(out{i})=0")
    lines.append(".ic " + " ".join(starts))
    return "\n".join(lines) + "\n"


def simulate(corner, folder, name, cases, stop=4e-9, temp=None, max_step=MAX_STEP, lean=False,
             settle_edges=None):
    """Run CASES and return their frequencies in Hz and ring powers in W.

    LEAN decks drop the divider cell behind out's buffer (see deck()). With SETTLE_EDGES,
    each frequency comes from the rising edges after the first SETTLE_EDGES and each power
    from the whole periods between them, rather than from the last three quarters of the run.
    """
    options = {} if not lean and settle_edges is None else {"lean": lean, "settle_edges": settle_edges}
    freqs, powers = [], []
    for first in range(0, len(cases), CASES_PER_DECK):
        part = name if len(cases) <= CASES_PER_DECK else f"{name}_{first // CASES_PER_DECK}"
        chunk = cases[first:first + CASES_PER_DECK]
        try:
            more = _simulate_deck(corner, Path(folder), part, chunk, stop, temp, max_step, **options)
        except spice.SimulationError:
            # band 16 at ff and 0.15 V stopped on "timestep too small" under a 4 ps cap
            more = _simulate_deck(corner, Path(folder), f"{part}_fine", chunk, stop, temp, RETRY_STEP * max_step,
                                  **options)
        except StepTooLong as slow:
            # The plan's period guess was too long for a case of this deck (a band bank
            # far from its usual law), so the deck runs again at a step from its fastest case.
            more = _simulate_deck(corner, Path(folder), part, chunk, stop, temp,
                                  1 / (slow.frequency * MIN_STEPS_PER_CYCLE * RETRY_MARGIN), **options)
        except TooFewEdges:
            # the guess was too short, so the deck runs again for longer
            more = _simulate_deck(corner, Path(folder), part, chunk, SHORT_RETRY * stop, temp, max_step,
                                  **options)
        freqs += more[0]
        powers += more[1]
    return freqs, powers


def _simulate_deck(corner, folder, name, cases, stop, temp, max_step, lean=False, settle_edges=None):
    # round as the deck prints them, so the power window ends on the last point
    stop, max_step = float(f"{stop:g}"), float(f"{max_step:g}")
    text = deck(corner, cases, temp, title=name, lean=lean)
    vectors = [f"v(out{i})" for i in range(len(cases))]
    supplies = [f"i(vring{i})" for i in range(len(cases))]
    data_file = f"{name}.dat"
    text += (f".save {' '.join(vectors + supplies)}\n.control\n"
             f"tran {STEP:g} {stop:g} 0 {max_step:g}\n"
             f"wrdata {data_file} {' '.join(vectors + supplies)}\n"
             ".endc\n.end\n")
    spice.run(text, folder, name)
    columns = [f"out{i}" for i in range(len(cases))] + [f"ring{i}" for i in range(len(cases))]
    wave = spice.read_wrdata(folder / data_file, columns)

    def window(i):
        if settle_edges is None:
            # skip the first quarter, where the ring is still starting
            return 0.25 * stop, stop, measure.frequency(wave["time"], wave[f"out{i}"], corner.vdd / 2,
                                                        start=0.25 * stop)
        edges = measure.crossings(wave["time"], wave[f"out{i}"], corner.vdd / 2, "rise")[settle_edges:]
        if edges.size < SETTLED_EDGES:
            raise TooFewEdges(f"{name}: {edges.size} rising edges after the first {settle_edges}, "
                              f"{SETTLED_EDGES} needed")
        return edges[0], edges[-1], (edges.size - 1) / (edges[-1] - edges[0])

    freqs, powers = [], []
    for i in range(len(cases)):
        start, end, freq = window(i)
        if freq * max_step * MIN_STEPS_PER_CYCLE > 1:
            fastest = max(window(j)[2] for j in range(len(cases)))
            raise StepTooLong(f"{name}: {freq / 1e9:.2f} GHz gets under {MIN_STEPS_PER_CYCLE} steps a cycle",
                              fastest)
        freqs.append(freq)
        powers.append(measure.mean_power(wave["time"], wave[f"ring{i}"], corner.vdd, start, end))
    return freqs, powers


def hold_frequencies(time, value, level, holds, settled=HOLD_SETTLED):
    """Frequency over each (start, stop) window of HOLDS, from the rising edges inside it.

    The mean period of the later half of the edges must match the earlier half
    within SETTLED, or the window caught the ring still moving.
    """
    edges = measure.crossings(time, value, level, "rise")
    freqs = []
    for start, stop in holds:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < HOLD_CYCLES + 1:
            raise measure.MeasurementError(f"{inside.size} rising edges between {start:.4g} and "
                                           f"{stop:.4g} s, {HOLD_CYCLES + 1} needed")
        periods = np.diff(inside)
        half = periods.size // 2
        early, late = periods[:half].mean(), periods[-half:].mean()
        if abs(late / early - 1) > settled:
            raise measure.MeasurementError(f"period still moving by {(late / early - 1) * 100:.3f}% "
                                           f"between {start:.4g} and {stop:.4g} s")
        freqs.append(float((inside.size - 1) / (inside[-1] - inside[0])))
    return freqs


def staircase_plan(periods):
    """PWL times of a vctrl staircase and the measured window of each hold.

    Every hold lasts HOLD_SETTLE then HOLD_CYCLES + 1 of its expected period, and
    the first one STARTUP_CYCLES more, for the ring's start. Returns the times
    at which each hold starts, the (start, stop) windows and the stop time.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.size == 0 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise BandTableError("a staircase needs finite, positive periods")
    begins, holds = [], []
    time = 0.0
    for index, period in enumerate(periods):
        begins.append(time)
        settle = HOLD_SETTLE + (STARTUP_CYCLES if index == 0 else 0)
        # one period more than measured, so the window holds HOLD_CYCLES + 1 edges
        time += (settle + HOLD_CYCLES + 1) * period
        holds.append((time - (HOLD_CYCLES + 1) * period, time))
    return begins, holds, time


def staircase(corner, folder, name, band, vctrls, periods, temp=None, step=None):
    """Frequency in Hz and ring power in W of BAND at each of VCTRLS, held in turn in one run.

    PERIODS are the expected periods at each point. A shorter one only costs
    time, while one too long leaves too few edges in its hold, which raises.
    """
    if len(vctrls) != len(periods) or not vctrls:
        raise BandTableError("one expected period is needed for each control voltage")
    begins, holds, stop = staircase_plan(periods)
    wave = [(0.0, vctrls[0])]
    for begin, before, after in zip(begins[1:], vctrls, vctrls[1:]):
        wave += [(begin, before), (begin + STAIR_EDGE, after)]
    step = step or min(min(periods) / PLANNED_STEPS_PER_CYCLE, STAIR_STEP_CAP)
    stop, step = float(f"{stop:g}"), float(f"{step:g}")
    text = deck(corner, [(band, wave)], temp, title=name, lean=True)
    text += (".save v(out0) i(vring0)\n.control\n"
             f"tran {STEP:g} {stop:g} 0 {step:g}\n"
             f"wrdata {name}.dat v(out0) i(vring0)\n"
             ".endc\n.end\n")
    folder = Path(folder)
    spice.run(text, folder, name)
    data = spice.read_wrdata(folder / f"{name}.dat", ["out", "ring"])
    freqs = hold_frequencies(data["time"], data["out"], corner.vdd / 2, holds)
    powers = [measure.mean_power(data["time"], data["ring"], corner.vdd, start, min(end, data["time"][-1]))
              for start, end in holds]
    return freqs, powers


def band_table(corner, folder, vctrls, bands=range(BANDS), temp=None, first=None):
    """Frequency of each band at every one of VCTRLS, one staircase a band.

    FIRST, when given, holds the expected periods of the first band. Returns
    {band: [Hz, ...]} and {band: [W, ...]}. A staircase whose holds came out
    too short runs once more with every hold RETRY_STRETCH longer, and one
    that ngspice stops runs once more at RETRY_STEP of its step.
    """
    folder = Path(folder)
    periods, table, powers = {}, {}, {}
    for band in bands:
        if len(periods) >= 2:
            expected = [PLAN_MARGIN * predict_periods({b: p[k] for b, p in periods.items()}, [band])[0]
                        for k in range(len(vctrls))]
        elif periods:
            expected = [NEXT_STRETCH * p for p in next(iter(periods.values()))]
        else:
            expected = list(first or [FIRST_PERIOD] * len(vctrls))
        step = planned_step(expected)
        if not periods and first is None:
            step = FIRST_STEP
        freqs, watts = band_curve(corner, folder, band, vctrls, expected, step, temp)
        periods[band] = [1 / f for f in freqs]
        table[band], powers[band] = freqs, watts
    return table, powers


def planned_step(expected):
    return min(min(expected) / PLANNED_STEPS_PER_CYCLE, STAIR_STEP_CAP)


def band_curve(corner, folder, band, vctrls, expected, step, temp=None):
    """Frequencies and ring powers of BAND at VCTRLS from one staircase planned on the
    EXPECTED periods, run once more longer or finer as band_table() says."""
    name = f"band{band:02d}"
    # a retry keeps the step, since a coarser one adds its own period jitter
    try:
        return staircase(corner, folder, name, band, vctrls, expected, temp, step)
    except measure.MeasurementError:
        return staircase(corner, folder, f"{name}_long", band, vctrls,
                         [RETRY_STRETCH * p for p in expected], temp, step)
    except spice.SimulationError:
        return staircase(corner, folder, f"{name}_fine", band, vctrls, expected, temp, RETRY_STEP * step)


def search_band(freq, target):
    """Band that band search settles on, from FREQ(band) at vdd/2 in Hz.

    The binary search leaves the slowest band still at or above TARGET (band 0 is the
    fastest), and the nearer to TARGET of it and the next slower band wins, the faster on
    a tie. FREQ is asked only for the bands the search visits, the pair last.
    """
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if freq(trial) >= target:
            band = trial
    if band == BANDS - 1:
        return band
    return min((band, band + 1), key=lambda b: abs(freq(b) - target))


def search_plan(measured, band, points):
    """Expected periods of BAND at each of POINTS control voltages, and the staircase's step,
    from MEASURED, {band: periods} of the bands that a search has run so far.

    Two measured bands give a straight line in the code through the two nearest, one gives
    its periods scaled by the line BAND_STRETCH, and none gives FIRST_PERIOD and FIRST_STEP
    on that line, all with PLAN_MARGIN on top.
    """
    if not measured:
        stretch = 1 + BAND_STRETCH * band
        return [PLAN_MARGIN * stretch * FIRST_PERIOD] * points, min(stretch * FIRST_STEP, STAIR_STEP_CAP)
    near = sorted(measured, key=lambda code: (abs(code - band), code))[:2]
    if len(near) == 1:
        scale = (1 + BAND_STRETCH * band) / (1 + BAND_STRETCH * near[0])
        expected = [scale * p for p in measured[near[0]]]
    else:
        low, high = sorted(near)
        expected = [a + (b - a) * (band - low) / (high - low) for a, b in zip(measured[low], measured[high])]
    if len(expected) != points or not all(np.isfinite(expected)) or min(expected) <= 0:
        raise BandTableError(f"no positive periods predicted for band {band}")
    expected = [PLAN_MARGIN * p for p in expected]
    return expected, planned_step(expected)


def band_runner(corner, folder, vctrls, middle):
    """FREQ(band) at VCTRLS[MIDDLE], which runs each band's staircase at every one of VCTRLS
    when first asked, planned on the bands run so far, with the frequency and ring power
    tables that it fills."""
    folder = Path(folder)
    table, powers = {}, {}

    def freq(band):
        if band not in table:
            measured = {b: [1 / f for f in freqs] for b, freqs in table.items()}
            expected, step = search_plan(measured, band, len(vctrls))
            table[band], powers[band] = band_curve(corner, folder, band, vctrls, expected, step)
        return table[band][middle]

    return freq, table, powers


def searched_table(corner, folder, vctrls, middle, target):
    """The band that search_band() picks for TARGET from the frequencies at VCTRLS[MIDDLE],
    with the frequencies and ring powers at every one of VCTRLS of each band it visits,
    each band run when the search first asks for it."""
    freq, table, powers = band_runner(corner, folder, vctrls, middle)
    return search_band(freq, target), table, powers


def margin_search(freq, target, margin):
    """Bands that a band search for TARGET can visit when a band whose frequency lies within
    MARGIN (a fraction) of TARGET may read as either fast enough or too slow, in the order
    that FREQ(band) first asks for them.

    Each such trial is followed both ways. On rising periods this also holds the band next
    to either band of a close pair, to which a search that starts from a stored band walks.
    """
    if not 0 <= margin < 1 or not target > 0:
        raise BandTableError("a margin search needs a positive target and a margin below one")
    visited = []

    def ask(band):
        found = freq(band)
        if band not in visited:
            visited.append(band)
        return found

    def near(band):
        return abs(ask(band) / target - 1) <= margin

    def follow(band, bit):
        if bit < 0:
            pair = [band] if band == BANDS - 1 else [band, band + 1]
            for code in pair:
                ask(code)
            return
        trial = band | 1 << bit
        fast = ask(trial) >= target
        for outcome in (fast, not fast) if near(trial) else (fast,):
            follow(trial if outcome else band, bit - 1)

    follow(0, 4)
    return visited


def margin_table(corner, folder, vctrls, middle, targets, margin, bands=()):
    """Frequencies and ring powers at every one of VCTRLS of each band that margin_search()
    visits for any of TARGETS from the frequencies at VCTRLS[MIDDLE], and of BANDS after
    them, each band run once, when it is first asked for, and planned as in searched_table()."""
    freq, table, powers = band_runner(corner, folder, vctrls, middle)
    for target in targets:
        margin_search(freq, target, margin)
    for band in bands:
        freq(band)
    return {band: table[band] for band in sorted(table)}, {band: powers[band] for band in sorted(powers)}


def predict_periods(measured, bands):
    """Periods of BANDS on the line through the last few measured bands.

    MEASURED maps band codes to periods. The band caps are close to binary, so
    the period is close to a straight line in the code, and a line through the
    nearest measured codes predicts the next few to a few percent.
    """
    codes = sorted(measured)
    if len(codes) < 2:
        raise BandTableError("a period prediction needs two or more measured bands")
    recent = codes[-FIT_BANDS:]
    periods = [measured[code] for code in recent]
    if not all(np.isfinite(periods)) or min(periods) <= 0:
        raise BandTableError("measured periods must be finite and positive")
    slope, offset = np.polyfit(recent, periods, 1)
    predicted = [offset + slope * band for band in bands]
    if min(predicted) <= 0:
        raise BandTableError(f"no positive period predicted for bands {list(bands)}")
    return predicted


def plan_run(periods, cycles=RUN_CYCLES):
    """Stop time and largest step for a deck whose oscillators have PERIODS.

    The run lasts CYCLES of the slowest case and steps PLANNED_STEPS_PER_CYCLE
    times in the fastest one, or finer. The margin over MIN_STEPS_PER_CYCLE
    absorbs a 20% error in the prediction, and a larger one fails the run.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.size == 0 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise BandTableError("a run plan needs finite, positive periods")
    step = min(float(periods.min()) / PLANNED_STEPS_PER_CYCLE, PLANNED_STEP_CAP)
    return cycles * float(periods.max()), step


def tuning(corner, folder, band, vctrls):
    """Frequency in Hz of BAND at each control voltage in VCTRLS."""
    if not vctrls:
        raise ValueError("no control voltages given")
    freqs, _ = simulate(corner, Path(folder) / f"tuning_band{band}", "tuning",
                        [(band, v) for v in vctrls])
    return freqs


def settle_time(time, value, tolerance):
    """Time after which VALUE stays within TOLERANCE (relative) of its final value.

    The final value is the mean of the last 5% of the record, and the record
    must already be settled there, or the settling time cannot be told.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 20:
        raise measure.MeasurementError("settling needs equal time and value records of 20 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("settling needs finite values on a rising time axis")
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    final = value[tail].mean()
    if final == 0:
        raise measure.MeasurementError("final value is zero, so no relative band exists")
    outside = np.abs(value - final) > tolerance * abs(final)
    if np.any(outside[tail]):
        raise measure.MeasurementError("still moving at the end of the record")
    if not np.any(outside):
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1])


def _checked_table(table):
    if not table:
        raise BandTableError("empty band table")
    ranges = []
    for band, freqs in table.items():
        freqs = np.asarray(freqs, dtype=float)
        if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
            raise BandTableError(f"band {band} needs two or more finite, positive frequencies")
        ranges.append((float(freqs.min()), float(freqs.max())))
    return sorted(ranges, key=lambda r: (r[0] + r[1]) / 2)


def span(table):
    """Lowest and highest frequency that any band reaches, from {band: [f, ...]}."""
    ranges = _checked_table(table)
    return min(r[0] for r in ranges), max(r[1] for r in ranges)


def overlap_min_pct(table, low, high):
    """Least overlap in percent between neighbouring bands, judged inside LOW to HIGH.

    TABLE maps each band to the frequencies it reaches across the control
    window. Bands are put in order of their centre frequency, so either band
    direction works. A pair counts when the edge region between the two bands
    touches LOW to HIGH; a gap gives a negative overlap.
    """
    if not low < high:
        raise BandTableError("low must be below high")
    ranges = _checked_table(table)
    if len(ranges) < 2:
        raise BandTableError("overlap needs two or more bands")
    worst = None
    for (low_min, low_max), (high_min, high_max) in zip(ranges, ranges[1:]):
        edge_low, edge_high = min(low_max, high_min), max(low_max, high_min)
        if edge_high < low or edge_low > high:
            continue
        overlap = (low_max - high_min) / ((low_max + high_min) / 2) * 100
        worst = overlap if worst is None else min(worst, overlap)
    if worst is None:
        raise BandTableError(f"no pair of bands meets between {low:g} and {high:g}")
    return worst


def serving_bands(middle, low, high):
    """Bands that band search can lock between LOW and HIGH, from their vdd/2 frequencies.

    These are the bands whose vdd/2 frequency lies between LOW and HIGH, and
    the nearest band outside each end, since the search may settle one step out.
    """
    order = _checked_middle(middle)
    inside = [i for i, band in enumerate(order) if low <= middle[band] <= high]
    below = [i for i, band in enumerate(order) if middle[band] < low]
    above = [i for i, band in enumerate(order) if middle[band] > high]
    first = below[-1] if below else (inside[0] if inside else None)
    last = above[0] if above else (inside[-1] if inside else None)
    if first is None or last is None:
        raise BandTableError(f"no band between {low:g} and {high:g}")
    return order[first:last + 1]


def tuning_margin_pct(table, middle, resolution_pct, bands=None, above_pct=0.0, below_pct=0.0):
    """Least room in percent left in the window after a band step plus the search resolution.

    Each band must reach one band step plus RESOLUTION_PCT above and below its
    vdd/2 frequency, the step being the larger one to its neighbours in
    frequency. ABOVE_PCT and BELOW_PCT are further needs on each side, such as
    the drift over temperature. BANDS limits the bands judged (default all).
    """
    order = _checked_middle(middle)
    _checked_table({band: table.get(band) for band in order})
    judged = order if bands is None else list(bands)
    if not judged or any(band not in middle for band in judged):
        raise BandTableError("the judged bands must all have a vdd/2 frequency")
    worst = None
    for band in judged:
        position = order.index(band)
        centre = middle[band]
        steps = [abs(middle[other] - centre) / centre * 100
                 for other in order[max(position - 1, 0):position + 2] if other != band]
        need = max(steps) + resolution_pct
        low, high = min(table[band]), max(table[band])
        room = min((high - centre) / centre * 100 - need - above_pct,
                   (centre - low) / centre * 100 - need - below_pct)
        worst = room if worst is None else min(worst, room)
    return worst


def _checked_middle(middle):
    if not middle or len(middle) < 2:
        raise BandTableError("a band step needs two or more bands")
    values = np.asarray(list(middle.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BandTableError("vdd/2 frequencies must be finite and positive")
    return sorted(middle, key=lambda band: middle[band])



def drift_needs_pct(drift_pct_per_k, temp, die_temps):
    """Window a locked band needs above and below its frequency for the die to reach DIE_TEMPS.

    A positive drift slows the ring as the die cools, and the loop makes that
    up by raising vctrl, so cooling needs room above and warming room below.
    """
    coldest, hottest = die_temps
    if not (np.isfinite(drift_pct_per_k) and coldest <= temp <= hottest):
        raise ValueError(f"drift {drift_pct_per_k} or temperature {temp} out of range")
    moves = [drift_pct_per_k * (end - temp) for end in (coldest, hottest)]
    return max([0.0] + [-move for move in moves]), max([0.0] + moves)
