"""Model rows that need the logic: lock, LMS gain, fractional spur and the rate switch."""
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import harness, measure
from model.blocks import BlocksError
from model.harness import (CTRL, CTRL_RESET, K_INIT, K_ONE, RATE, RATE_B, RESET_CYCLES, rate_word,
                           ratio_of)

RATE_A_RATIO = 12 + 838861 / 2**20
RATE_B_RATIO = 19 + 209715 / 2**20
LOCK_PPM = 100.0
FREQUENCY_WINDOW = 128
CONTROL_WINDOW = (0.15, 0.50)
TRIM_CODES = (0, 31)

# Registers leave reset two reference edges after rst_n, so writes wait a little longer
WRITE_CYCLE = RESET_CYCLES + 8

# Lock: 20 us from reset, the last 2 us must stay inside
LOCK_CYCLES = 5000
HOLD_CYCLES = 500

# LMS budget from reset, K averaged over its last 1,000 cycles, then a spur record of 2^15 div
# edges read in three half-overlapping windows of 2^14. A window of 2^14 parts the tones of
# N = 13 + 2^-10 and 14.5 + 2^-10, fref/2048 apart, by eight bins, the width of a tone's main lobe.
# Half overlap is the least that leaves one window clear of any single step in the record.
# A start of None leaves K at the logic's own preset from the band.
GAIN_CYCLES = 20000
GAIN_AVERAGE = 1000
SPUR_RECORD = 32768
SPUR_WINDOW = 16384
STARTS = {"reset": None, "high": 1.3, "low": 0.7}
SPUR_RATIOS = (RATE_A_RATIO, RATE_B_RATIO, 16.3,
               13 + 2**-10, 16 - 2**-8, 18 + 2**-6,
               14.5 + 2**-10, 17.5 - 2**-8)
GAIN_RATIOS = (RATE_A_RATIO, RATE_B_RATIO)

# Words whose residue repeats within the trim's 64-cycle window, run from the 30% starts through
# the LMS budget alone, since they add to the gain row and not to the spur row
GAIN_WORDS = (13 + 2**-5, 18 + 2**-4)

# Mismatch: the i-th DTC seed and the i-th pump seed make die i, the pump seed's netlist giving
# its pump currents, sense offset and PFD overlap
DIES = 10

# K's start of an lms run, as a percentage off the die's own gain (0 for the logic's preset)
START_PCT = {"reset": 0, "high": 30, "low": -30}

# Rate switch: K starts 10% high so a reload of the preset shows
SWITCH_AT = (12000, 20000)
SWITCH_CYCLES = 28000
SWITCH_START = 1.1

WORKERS = 4


def exact_ratio(ratio):
    return ratio_of(rate_word(ratio))


def dies(blocks, count=DIES):
    """(DTC seed, pump seed) of each die, in seed order, or [None] for a record without
    mismatch seeds, which runs the nominal cells alone."""
    dtc, pump = sorted(blocks.dtc.seeds), sorted(blocks.pump.sense_s)
    if not dtc and not pump:
        return [None]
    if len(dtc) < count or len(pump) < count:
        raise BlocksError(f"the block record has {len(dtc)} DTC seeds and {len(pump)} pump seeds "
                          f"with a sense offset, and the model runs {count} dies")
    return list(zip(dtc[:count], pump[:count]))


def die_plant(die):
    if die is None:
        return {}
    dtc_seed, pump_seed = die
    return {"dtc_seed": dtc_seed, "pump_seed": pump_seed, "sense_seed": pump_seed}


def die_name(die):
    return "nominal" if die is None else f"die{die[0]}_{die[1]}"


def rate_actions(ratio, cycle=WRITE_CYCLE + 1):
    """Register writes that run profile B at `ratio` from `cycle`, or nothing for rate A."""
    if ratio == RATE_A_RATIO:
        return []
    actions = []
    if ratio != RATE_B_RATIO:
        actions.append({"cycle": cycle, "write": [RATE_B, rate_word(ratio)]})
    actions.append({"cycle": cycle, "write": [CTRL, CTRL_RESET | RATE]})
    return actions


def k_action(k, cycle=WRITE_CYCLE):
    return {"cycle": cycle, "write": [K_INIT, int(round(k * K_ONE))]}


class Runner:
    """One build of the logic shared by every run of a bench, with the wall time of each run.

    many() spreads runs over forked workers, each run in its own folder, and hands back what
    a reducing function makes of each log, so that the logs stay in the workers.
    """

    def __init__(self, blocks, folder, workers=WORKERS, dies=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.blocks = blocks
        self.blocks_path = self.folder / "blocks.json"
        blocks.save(self.blocks_path)
        self.simulator = harness.build(self.folder / "sim", dies=dies)
        self.workers = workers
        self.seconds = {}
        self.results = {}

    def run(self, name, cycles, actions=(), plant=None, blocks_path=None):
        script = {"blocks": str(blocks_path or self.blocks_path), "cycles": cycles,
                  "actions": list(actions), "plant": plant or {}}
        wall = time.time()
        log = harness.simulate(self.simulator, self.folder / "sim", name, script)
        self.seconds[name] = time.time() - wall
        return log

    def run_dies(self, name, cycles, lanes):
        """Logs of one run of every die side by side, LANES a list of {"actions", "plant"}."""
        script = {"blocks": str(self.blocks_path), "cycles": cycles, "dies": list(lanes)}
        wall = time.time()
        logs = harness.simulate(self.simulator, self.folder / "sim", name, script)
        self.seconds[name] = time.time() - wall
        return logs

    def many(self, jobs):
        """{name: reduce(log, *arguments)} of each job (name, cycles, actions, plant, reduce,
        arguments)."""
        # the workers fork with the runner, so only the jobs are pickled
        FORKED["runner"] = self
        context = multiprocessing.get_context("fork")
        results = {}
        with ProcessPoolExecutor(max_workers=self.workers, mp_context=context) as pool:
            for name, seconds, result in pool.map(_job, jobs):
                self.seconds[name] = seconds
                results[name] = result
        return results


FORKED = {}


def _job(job):
    name, cycles, actions, plant, reduce, arguments = job
    runner = FORKED["runner"]
    if plant is None:
        # a side-by-side run: ACTIONS holds the lanes, ARGUMENTS the reduction's arguments of each
        logs = runner.run_dies(name, cycles, actions)
        return name, runner.seconds[name], [reduce(log, *lane) for log, lane in zip(logs, arguments)]
    log = runner.run(name, cycles, actions, plant)
    return name, runner.seconds[name], reduce(log, *arguments)


def lock_time(log, ratio, fref, start_cycle=RESET_CYCLES, until=None):
    """Seconds from `start_cycle` until the averaged ring frequency stays within 100 ppm."""
    at, freq = measure.mean_frequency(log["edge_time"], log["edge_modulus"], FREQUENCY_WINDOW)
    if until is not None and until < log["time"].size:
        keep = at < log["time"][until]
        at, freq = at[keep], freq[keep]
    return measure.settle_time(at, freq, exact_ratio(ratio) * fref, LOCK_PPM,
                               start=log["time"][start_cycle], hold=HOLD_CYCLES)


def vctrl_at(log, seconds, start_cycle=RESET_CYCLES):
    """vctrl at the cycle where a lock time of `seconds` from `start_cycle` ends."""
    if not np.isfinite(seconds):
        return np.nan
    cycle = np.searchsorted(log["time"], log["time"][start_cycle] + seconds)
    return float(log["vctrl"][min(cycle, log["vctrl"].size - 1)])


def inside_window(vctrl):
    return bool(CONTROL_WINDOW[0] <= vctrl <= CONTROL_WINDOW[1])


def true_k(blocks, ratio, dtc_seed=None):
    """K (DTC steps per reference period) of the straight line through the codes the loop uses.

    The code runs from 0 to 2K/N, so the line is fitted over that span and the
    fit is repeated once with the span it gives.
    """
    codes = np.asarray(blocks.dtc.codes, float)
    delay = np.asarray(blocks.dtc.delay if dtc_seed is None else blocks.dtc.seeds[dtc_seed], float)
    fine = np.arange(0, codes[-1] + 1)
    curve = np.interp(fine, codes, delay)
    tref = 1 / blocks.fref
    span = fine.size
    for _ in range(2):
        slope = np.polyfit(fine[:span], curve[:span], 1)[0]
        if slope <= 0:
            raise BlocksError("the DTC delay does not rise with the code")
        k = tref / slope
        span = int(min(fine.size, max(16, np.ceil(2 * k / ratio) + 1)))
    return k


def band_at_half_supply(blocks, ratio):
    """Band whose ring curve is nearest ratio*fref at vdd/2."""
    target = ratio * blocks.fref
    vctrl = np.asarray(blocks.ring.vctrl, float)
    half = blocks.vdd / 2
    return min(blocks.ring.freq, key=lambda band: abs(np.interp(half, vctrl, blocks.ring.freq[band]) - target))


def spur_of(log, ratio, fref, record=SPUR_RECORD, window=SPUR_WINDOW):
    """The largest tone of the output phase over half-overlapping windows across the last
    RECORD div edges, with its frequency and the cycle where its window starts, and the phase
    step and wander over the whole record, in ps."""
    edge_time = log["edge_time"][-record:]
    modulus = log["edge_modulus"][-record:]
    if edge_time.size < record:
        raise measure.LogError(f"the log holds {edge_time.size} div edges against a record of {record}")
    f_out = exact_ratio(ratio) * fref
    phase = measure.output_phase(edge_time, modulus, f_out)
    tones = {start: measure.spur_dbc(phase[start:start + window])
             for start in range(0, record - window + 1, window // 2)}
    start = max(tones, key=lambda start: tones[start][0])
    dbc, share = tones[start]
    step, at = measure.phase_step(phase)
    seconds = 1 / (2 * np.pi * f_out)
    return {"spur_dbc": dbc, "spur_mhz": share * fref / 1e6, "spur_cycle": cycle_of(log, edge_time[start]),
            "step_ps": step * seconds * 1e12, "step_cycle": cycle_of(log, edge_time[at]),
            "wander_ps": measure.phase_wander(phase) * seconds * 1e12}


def cycle_of(log, edge_time):
    """The reference cycle in which a div edge falls."""
    return int(np.searchsorted(log["time"], edge_time, side="right")) - 1


SPUR_FIELDS = ("spur_dbc", "spur_mhz", "spur_cycle", "step_ps", "step_cycle", "wander_ps", "k_pp_pct")


# Reductions, run in the workers

def failed(log, start, stop=None):
    """cal_fail or band_fail raised between two cycles."""
    return bool(log["cal_fail"][start:stop].any() or log["band_fail"][start:stop].any())


def flag_us(log, start, stop=None):
    """Microseconds from cycle START until the lock flag rises and holds to cycle STOP."""
    return measure.flag_time(log["time"][:stop], log["locked"][:stop], log["time"][start]) * 1e6


def reduce_lock(log, ratio, fref):
    seconds = lock_time(log, ratio, fref)
    return {"lock_us": seconds * 1e6, "vctrl": vctrl_at(log, seconds), "flag_us": flag_us(log, RESET_CYCLES),
            "failed": failed(log, RESET_CYCLES)}


def reduce_spur(log, ratio, fref, k):
    """K's error at the end of the LMS budget, and over the record after it the spur, the phase
    step and wander, K's peak-to-peak as a percentage of the die's gain K, trim and vctrl. A run
    as long as the budget alone has none of the record's figures, and its last 1,000 cycles stand
    for the record."""
    budget = log["k"][GAIN_CYCLES - GAIN_AVERAGE:GAIN_CYCLES]
    long = log["k"].size > GAIN_CYCLES
    record = slice(GAIN_CYCLES, None) if long else slice(-GAIN_AVERAGE, None)
    result = {"gain_err_pct": measure.gain_error_pct(budget, k), **dict.fromkeys(SPUR_FIELDS),
              "locked": bool(np.all(log["locked"][record] > 0)),
              "vctrl_low": float(log["vctrl"][record].min()), "vctrl_high": float(log["vctrl"][record].max()),
              "trim_low": int(log["trim"][record].min()), "trim_high": int(log["trim"][record].max())}
    if long:
        result.update(spur_of(log, ratio, fref))
        result["k_pp_pct"] = 100 * float(np.ptp(log["k"][record])) / k
    return result


def reduce_switch(log, fref, k_of):
    first, second = SWITCH_AT
    relock, gain, vctrl, flag = {}, {}, {}, {}
    for switch, end, ratio in ((first, second, RATE_B_RATIO), (second, SWITCH_CYCLES, RATE_A_RATIO)):
        seconds = lock_time(log, ratio, fref, start_cycle=switch, until=end)
        relock[ratio] = seconds * 1e6
        vctrl[ratio] = vctrl_at(log, seconds, switch)
        flag[ratio] = flag_us(log, switch, end)

        # K over the first 1,000 cycles after relock, before LMS could win back a lost gain
        settled = switch + int(np.ceil(seconds * fref)) if np.isfinite(seconds) else end
        settled = min(settled, end - GAIN_AVERAGE)
        gain[ratio] = measure.gain_error_pct(log["k"][settled:settled + GAIN_AVERAGE], k_of[ratio])
    return {"relock_us": relock, "switch_gain_err_pct": gain, "vctrl": vctrl, "flag_us": flag,
            "failed": failed(log, RESET_CYCLES)}


# Jobs

def lms_job(blocks, every, ratio, start, cycles=GAIN_CYCLES + SPUR_RECORD):
    """One side-by-side run of every die from reset at RATIO, K from START (its preset, or 30%
    off the die's own gain), for CYCLES: by default the LMS budget and the spur record."""
    lanes, arguments = [], []
    for die in every:
        k = true_k(blocks, ratio, die[0])
        scale = STARTS[start]
        lanes.append({"actions": rate_actions(ratio) + ([] if scale is None else [k_action(scale * k)]),
                      "plant": die_plant(die)})
        arguments.append((ratio, blocks.fref, k))
    job = (f"dies_{ratio:.6f}_{start}", cycles, lanes, None, reduce_spur, arguments)
    return job, [(die, ratio, start) for die in every]


def lms_runs(runner):
    """Every die from its preset at every spur word and from 30% above and below its own gain at
    both rate words, each run through the spur record; results keyed (die, ratio, start)."""
    every = dies(runner.blocks, DIES)
    if every == [None]:
        raise BlocksError("the block record holds no mismatch seeds, and the lms runs need the dies")
    jobs = [lms_job(runner.blocks, every, ratio, "reset") for ratio in SPUR_RATIOS]
    jobs += [lms_job(runner.blocks, every, ratio, start) for ratio in GAIN_RATIOS for start in ("high", "low")]
    jobs += [lms_job(runner.blocks, every, ratio, start, GAIN_CYCLES) for ratio in GAIN_WORDS
             for start in ("high", "low")]
    found = runner.many([job for job, _ in jobs])
    return {key: result for job, keys in jobs for key, result in zip(keys, found[job[0]])}


def spur_figures(runs):
    """Figures of the spur and gain runs, keyed (die, ratio, start), and the run of each worst; no
    row figure from a run that lost lock, left the control window or took trim to an end of its
    range. The worst spur's frequency and window, K's peak-to-peak and the phase's step and
    wander over the records carry no row and are printed in any case. Runs of the LMS budget
    alone (no spur record) count for the gain row only."""
    figures, notes = {}, []
    for (die, ratio, start), result in runs.items():
        tag = f"{die_name(die)}, N = {ratio:.6f}, K from {start}"
        if not result["locked"]:
            notes.append(f"{tag}: locked fell during the record")
        if not (inside_window(result["vctrl_low"]) and inside_window(result["vctrl_high"])):
            notes.append(f"{tag}: vctrl {result['vctrl_low']:.3f} to {result['vctrl_high']:.3f} V, "
                         "outside the control window")
        if result["trim_low"] <= TRIM_CODES[0] or result["trim_high"] >= TRIM_CODES[1]:
            notes.append(f"{tag}: trim reached the end of its range ({result['trim_low']} to "
                         f"{result['trim_high']})")

    # Worst of the dies and starts at each word
    for ratio in SPUR_RATIOS:
        here = {key: result for key, result in runs.items() if key[1] == ratio}
        figures[f"k_err_pct_{tag_of(ratio)}"] = measure.worst(
            {key: abs(result["gain_err_pct"]) for key, result in here.items()})[1]
        tone = here[measure.worst({key: result["spur_dbc"] for key, result in here.items()})[0]]
        figures[f"spur_dbc_{tag_of(ratio)}"] = tone["spur_dbc"]
        figures[f"spur_mhz_{tag_of(ratio)}"] = tone["spur_mhz"]
        figures[f"k_pp_pct_{tag_of(ratio)}"] = measure.worst(
            {key: result["k_pp_pct"] for key, result in here.items()})[1]
        figures[f"wander_ps_{tag_of(ratio)}"] = measure.worst(
            {key: result["wander_ps"] for key, result in here.items()})[1]
    for ratio in GAIN_WORDS:
        here = {key: abs(result["gain_err_pct"]) for key, result in runs.items() if key[1] == ratio}
        if here:
            figures[f"k_err_pct_{tag_of(ratio)}"] = measure.worst(here)[1]
    gains = {key: abs(result["gain_err_pct"]) for key, result in runs.items()
             if key[1] in GAIN_RATIOS + GAIN_WORDS and key[2] != "reset"}
    recorded = {key: result for key, result in runs.items() if key[1] not in GAIN_WORDS}
    worst = {"gain_err": measure.worst(gains)[0],
             "frac_spur": measure.worst({key: result["spur_dbc"] for key, result in recorded.items()})[0],
             "k_pp": measure.worst({key: result["k_pp_pct"] for key, result in recorded.items()})[0],
             "phase_wander": measure.worst({key: result["wander_ps"] for key, result in recorded.items()})[0],
             "phase_step": measure.worst({key: result["step_ps"] for key, result in recorded.items()}, key=abs)[0]}
    figures["vctrl_low_v"] = min(result["vctrl_low"] for result in runs.values())
    figures["vctrl_high_v"] = max(result["vctrl_high"] for result in runs.values())
    figures["trim_low"] = min(result["trim_low"] for result in runs.values())
    figures["trim_high"] = max(result["trim_high"] for result in runs.values())
    if not notes:
        figures["gain_err_pct"] = abs(runs[worst["gain_err"]]["gain_err_pct"])
        figures["frac_spur_dbc"] = runs[worst["frac_spur"]]["spur_dbc"]
    spur = runs[worst["frac_spur"]]
    figures["frac_spur_mhz"] = spur["spur_mhz"]
    figures["frac_spur_cycle"] = spur["spur_cycle"]
    figures["k_pp_pct"] = runs[worst["k_pp"]]["k_pp_pct"]
    figures["phase_wander_ps"] = runs[worst["phase_wander"]]["wander_ps"]
    figures["phase_step_ps"] = abs(runs[worst["phase_step"]]["step_ps"])
    figures["phase_step_cycle"] = runs[worst["phase_step"]]["step_cycle"]
    return figures, notes, worst


def tag_of(ratio):
    return f"{ratio:.4f}".replace(".", "p")


def lock_rows(runner):
    """Lock time from reset at both ends of N, band search included, without mismatch."""
    jobs = [(f"lock_{ratio:.1f}", LOCK_CYCLES, rate_actions(ratio), {}, reduce_lock,
             (ratio, runner.blocks.fref)) for ratio in GAIN_RATIOS]
    return dict(zip(GAIN_RATIOS, runner.many(jobs).values()))


def rate_switch(runner, die):
    """Relock time and gain error of K after switching 3.2 to 4.8 GHz and back, on one die."""
    blocks = runner.blocks
    k_of = {ratio: true_k(blocks, ratio, None if die is None else die[0]) for ratio in GAIN_RATIOS}
    first, second = SWITCH_AT
    actions = [k_action(SWITCH_START * k_of[RATE_A_RATIO]),
               {"cycle": first, "write": [CTRL, CTRL_RESET | RATE]},
               {"cycle": second, "write": [CTRL, CTRL_RESET]}]
    job = ("switch", SWITCH_CYCLES, actions, die_plant(die), reduce_switch, (blocks.fref, k_of))
    return runner.many([job])["switch"]


def rows(blocks, folder):
    """The model bench's rows that run the logic, on the nominal cells, and the wall time of each run.

    Each run's own result goes to stderr, and a row whose runs missed their own criteria
    (lock held over the record, vctrl inside the control window) prints no figure.
    """
    runner = Runner(blocks, folder)
    figures, notes = {}, []

    locks = lock_rows(runner)
    for ratio, result in locks.items():
        print(f"lock_us {ratio:.6f}: {result['lock_us']:.4g}, vctrl {result['vctrl']:.3f} V, lock flag "
              f"{result['flag_us']:.4g} us, cal_fail or band_fail {int(result['failed'])}", file=sys.stderr)
        if not inside_window(result["vctrl"]):
            notes.append(f"lock at N = {ratio:.6f}: vctrl {result['vctrl']:.3f} V at lock")
        if result["failed"] or not np.isfinite(result["flag_us"]):
            notes.append(f"lock at N = {ratio:.6f}: cal_fail or band_fail raised, or the lock flag did not hold")
    if not any(note.startswith("lock at") for note in notes):
        figures["lock_us"] = measure.worst({ratio: result["lock_us"] for ratio, result in locks.items()})[1]
        figures["lock_flag_us"] = measure.worst({ratio: result["flag_us"] for ratio, result in locks.items()})[1]

    switch = rate_switch(runner, None)
    print(f"switch: {switch}", file=sys.stderr)
    outside = [ratio for ratio, vctrl in switch["vctrl"].items() if not inside_window(vctrl)]
    notes += [f"relock at N = {ratio:.6f}: vctrl {switch['vctrl'][ratio]:.3f} V at lock" for ratio in outside]
    unflagged = [ratio for ratio, seconds in switch["flag_us"].items() if not np.isfinite(seconds)]
    notes += [f"relock at N = {ratio:.6f}: the lock flag did not hold" for ratio in unflagged]
    if switch["failed"]:
        notes.append("rate switch: cal_fail or band_fail raised")
    if not (outside or unflagged or switch["failed"]):
        figures["relock_us"] = measure.worst(switch["relock_us"])[1]
        figures["relock_flag_us"] = measure.worst(switch["flag_us"])[1]
        figures["switch_gain_err_pct"] = abs(measure.worst(switch["switch_gain_err_pct"], key=abs)[1])

    for note in notes:
        print(f"no figure: {note}", file=sys.stderr)
    for name, seconds in runner.seconds.items():
        print(f"run {name}: {seconds:.1f} s", file=sys.stderr)
    return figures, runner.seconds


def lms_workers():
    """Worker processes for the side-by-side runs: the cores this bench finds, at most WORKERS."""
    return max(1, min(WORKERS, len(os.sched_getaffinity(0))))


def lms_rows(blocks, folder):
    """The fractional-spur and gain-error rows over the mismatch dies, every word and every start,
    with the die, word and start of each worst, and the wall time of each run. Beside them go the
    worst spur's frequency, and K's peak-to-peak and the phase's step and wander over the records.

    A row whose runs missed their own criteria (lock held over the record, vctrl inside the
    control window, trim inside its range) prints no figure.
    """
    runner = Runner(blocks, folder, workers=lms_workers(), dies=DIES)
    results = lms_runs(runner)
    every = dies(blocks, DIES)
    for (die, ratio, start), result in sorted(results.items(), key=str):
        print(f"die {every.index(die)} ({die_name(die)}) N {ratio:.6f} from {start}: " + ", ".join(
            f"{name} {value}" for name, value in result.items()), file=sys.stderr)
    figures, notes, worst = spur_figures(results)
    for row, (die, ratio, start) in worst.items():
        figures.update({f"{row}_die": every.index(die), f"{row}_n": ratio, f"{row}_k_start_pct": START_PCT[start]})
        print(f"worst {row}: die {every.index(die)} ({die_name(die)}), N = {ratio:.6f}, K from {start}",
              file=sys.stderr)
    spur, step = results[worst["frac_spur"]], results[worst["phase_step"]]
    print(f"worst spur: {spur['spur_dbc']:.1f} dBc at {spur['spur_mhz']:.3f} MHz in the window from cycle "
          f"{spur['spur_cycle']}", file=sys.stderr)
    print(f"largest phase step: {step['step_ps']:+.2f} ps at cycle {step['step_cycle']}", file=sys.stderr)
    for note in notes:
        print(f"no figure: {note}", file=sys.stderr)
    for name, seconds in runner.seconds.items():
        print(f"run {name}: {seconds:.1f} s", file=sys.stderr)
    return figures, runner.seconds
