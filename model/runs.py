"""Model rows that need the logic: lock, LMS gain, fractional spur and the rate switch."""
import sys
import time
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

# Registers leave reset two reference edges after rst_n, so writes wait a little longer
WRITE_CYCLE = RESET_CYCLES + 8

# Lock: 20 us from reset, the last 2 us must stay inside
LOCK_CYCLES = 5000
HOLD_CYCLES = 500

# Gain: 20,000 cycles from reset, K averaged over the last 1,000
GAIN_CYCLES = 20000
GAIN_AVERAGE = 1000
GAIN_STARTS = (1.3, 0.7)

# Spur: LMS from the true gain, then a record of 2^14 div edges
SPUR_SETTLE = 8000
SPUR_RECORD = 16384
SPUR_RATIOS = (RATE_A_RATIO, RATE_B_RATIO, 16.3,
               13 + 2**-10, 16 - 2**-8, 18 + 2**-6,
               14.5 + 2**-10, 17.5 - 2**-8)

# Rate switch: K starts 10% high so a reload of the preset shows
SWITCH_AT = (12000, 20000)
SWITCH_CYCLES = 28000
SWITCH_START = 1.1


def exact_ratio(ratio):
    return ratio_of(rate_word(ratio))


def worst_pump_seed(blocks):
    """Seed with the largest UP to DN mismatch before trim."""
    pump = blocks.pump
    if not pump.up_a:
        raise BlocksError("the block record has no pump mismatch seeds")
    return max(pump.up_a, key=lambda seed: abs(pump.up_a[seed] / pump.dn_a[seed] - 1))


def worst_dtc_seed(blocks):
    """Seed whose delay departs furthest from its own straight line."""
    seeds = blocks.dtc.seeds
    if not seeds:
        raise BlocksError("the block record has no DTC mismatch seeds")
    codes = np.asarray(blocks.dtc.codes, float)

    def bow(seed):
        delay = np.asarray(seeds[seed], float)
        fit = np.polyval(np.polyfit(codes, delay, 1), codes)
        return np.abs(delay - fit).max()

    return max(seeds, key=bow)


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
    """One Icarus build shared by every run of a bench, with the wall time of each run."""

    def __init__(self, blocks, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.blocks = blocks
        self.blocks_path = self.folder / "blocks.json"
        blocks.save(self.blocks_path)
        self.simulator = harness.build(self.folder / "sim")
        self.seconds = {}
        self.results = {}

    def run(self, name, cycles, actions=(), plant=None, blocks_path=None):
        script = {"blocks": str(blocks_path or self.blocks_path), "cycles": cycles,
                  "actions": list(actions), "plant": plant or {}}
        wall = time.time()
        log = harness.simulate(self.simulator, self.folder / "sim", name, script)
        self.seconds[name] = time.time() - wall
        return log


def lock_time(log, ratio, fref, start_cycle=RESET_CYCLES, until=None):
    """Seconds from `start_cycle` until the averaged ring frequency stays within 100 ppm."""
    at, freq = measure.mean_frequency(log["edge_time"], log["edge_modulus"], FREQUENCY_WINDOW)
    if until is not None and until < log["time"].size:
        keep = at < log["time"][until]
        at, freq = at[keep], freq[keep]
    return measure.settle_time(at, freq, exact_ratio(ratio) * fref, LOCK_PPM,
                               start=log["time"][start_cycle], hold=HOLD_CYCLES)


def lock_us(runner):
    """Worst lock time from reset over both ends of N, band search included."""
    results = {}
    for ratio in (RATE_A_RATIO, RATE_B_RATIO):
        log = runner.run(f"lock_{ratio:.1f}", LOCK_CYCLES, rate_actions(ratio))
        results[ratio] = lock_time(log, ratio, runner.blocks.fref) * 1e6
    runner.results["lock_us"] = results
    return measure.worst(results)[1]


def gain_err_pct(runner):
    """Worst residual gain error after 20,000 cycles from K 30% high and 30% low."""
    blocks = runner.blocks
    pump_seed, dtc_seed = worst_pump_seed(blocks), worst_dtc_seed(blocks)
    results = {}
    for ratio in (RATE_A_RATIO, RATE_B_RATIO):
        k = true_k(blocks, ratio, dtc_seed)
        for start in GAIN_STARTS:
            log = runner.run(f"gain_{ratio:.1f}_{start:.1f}", GAIN_CYCLES,
                             rate_actions(ratio) + [k_action(start * k)],
                             {"pump_seed": pump_seed, "dtc_seed": dtc_seed})
            results[(ratio, start)] = measure.gain_error_pct(log["k"][-GAIN_AVERAGE:], k)
    runner.results["gain_err_pct"] = results
    return abs(measure.worst(results, key=abs)[1])


def spur_of(log, ratio, fref, record=SPUR_RECORD):
    edge_time = log["edge_time"][-record:]
    modulus = log["edge_modulus"][-record:]
    phase = measure.output_phase(edge_time, modulus, exact_ratio(ratio) * fref)
    return measure.spur_dbc(phase)[0]


def frac_spur_dbc(runner):
    """Worst spur of the output phase over the fractional words, LMS settled."""
    blocks = runner.blocks
    pump_seed, dtc_seed = worst_pump_seed(blocks), worst_dtc_seed(blocks)
    results = {}
    for ratio in SPUR_RATIOS:
        k = true_k(blocks, ratio, dtc_seed)
        log = runner.run(f"spur_{ratio:.6f}", SPUR_SETTLE + SPUR_RECORD,
                         rate_actions(ratio) + [k_action(k)],
                         {"pump_seed": pump_seed, "dtc_seed": dtc_seed})
        results[ratio] = spur_of(log, ratio, blocks.fref)
    runner.results["frac_spur_dbc"] = results
    return measure.worst(results)[1]


def rate_switch(runner):
    """Relock time and gain error of K after switching 3.2 to 4.8 GHz and back."""
    blocks = runner.blocks
    dtc_seed = worst_dtc_seed(blocks)
    k_a = true_k(blocks, RATE_A_RATIO, dtc_seed)
    first, second = SWITCH_AT
    actions = [k_action(SWITCH_START * k_a),
               {"cycle": first, "write": [CTRL, CTRL_RESET | RATE]},
               {"cycle": second, "write": [CTRL, CTRL_RESET]}]
    log = runner.run("switch", SWITCH_CYCLES, actions,
                     {"pump_seed": worst_pump_seed(blocks), "dtc_seed": dtc_seed})
    relock, gain = {}, {}
    for switch, end, ratio in ((first, second, RATE_B_RATIO), (second, SWITCH_CYCLES, RATE_A_RATIO)):
        seconds = lock_time(log, ratio, blocks.fref, start_cycle=switch, until=end)
        relock[ratio] = seconds * 1e6

        # K over the first 1,000 cycles after relock, before LMS could win back a lost gain
        settled = switch + int(np.ceil(seconds * blocks.fref)) if np.isfinite(seconds) else end
        settled = min(settled, end - GAIN_AVERAGE)
        window = log["k"][settled:settled + GAIN_AVERAGE]
        gain[ratio] = measure.gain_error_pct(window, true_k(blocks, ratio, dtc_seed))
    runner.results["relock_us"], runner.results["switch_gain_err_pct"] = relock, gain
    return measure.worst(relock)[1], abs(measure.worst(gain, key=abs)[1])


def rows(blocks, folder):
    """Every model row that runs the logic, and the wall time of each run.

    Each run's own result goes to stderr.
    """
    runner = Runner(blocks, folder)
    figures = {"lock_us": lock_us(runner), "gain_err_pct": gain_err_pct(runner),
               "frac_spur_dbc": frac_spur_dbc(runner)}
    figures["relock_us"], figures["switch_gain_err_pct"] = rate_switch(runner)
    for row, results in runner.results.items():
        for case, value in results.items():
            print(f"{row} {case}: {value:.4g}", file=sys.stderr)
    for name, seconds in runner.seconds.items():
        print(f"run {name}: {seconds:.1f} s", file=sys.stderr)
    return figures, runner.seconds
