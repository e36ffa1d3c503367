"""Logic bench: vista_logic closed around the plant at the typical corner's block record."""
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import harness, measure, runs
from model.blocks import Blocks, BlocksError
from model.harness import (CTRL, CTRL_RESET, RATE, RATE_A, RATE_B, RESET_CYCLES, STATUS, HarnessError,
                           status_fields)
from model.plant import PlantError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "tests" / "cases" / "blocks_tt.json"

LOCK_LIMIT_S = 10e-6
OFFSET_PPM = 500
K_KEPT_PCT = 1.0

# The wide delay is an RC, so at ff (rscale and cscale 0.8) it is 0.64 of its 150 ps
FAST_WIDE_S = 150e-12 * 0.8 * 0.8

# Ring gain cut to a twentieth about vdd/2, far below what icp can make up
SMALL_KVCO = 0.05

# Words just outside 12.8 and 19.2, and inside
BELOW_RANGE = (12 << 20) | 838860
ABOVE_RANGE = (19 << 20) | 209716
RATE_A_RESET = harness.rate_word(runs.RATE_A_RATIO)
RATE_B_RESET = harness.rate_word(runs.RATE_B_RATIO)


class Checks:
    def __init__(self):
        self.results = {}

    def expect(self, name, passed, detail=""):
        self.results[name] = bool(passed)
        mark = "pass" if passed else "FAIL"
        print(f"{mark} {name} {detail}".rstrip(), file=sys.stderr)

    @property
    def failures(self):
        return sum(not passed for passed in self.results.values())


def first(condition):
    index = np.nonzero(condition)[0]
    return int(index[0]) if index.size else None


def seconds_between(log, start, stop):
    return log["time"][stop] - log["time"][start]


def mean_ppm(log, ratio, fref, at_cycle):
    """Averaged ring frequency against ratio*fref at a cycle, in ppm."""
    at, freq = measure.mean_frequency(log["edge_time"], log["edge_modulus"], runs.FREQUENCY_WINDOW)
    index = min(np.searchsorted(at, log["time"][at_cycle]), at.size - 1)
    return (freq[index] / (runs.exact_ratio(ratio) * fref) - 1) * 1e6


def read_values(log, addr):
    chosen = log["read_addr"] == addr
    return log["read_cycle"][chosen].astype(int), log["read_value"][chosen].astype(int)


def check_lock(checks, log, blocks, ratio, tag, start=RESET_CYCLES):
    band = runs.band_at_half_supply(blocks, ratio)
    checks.expect(f"{tag}_band", log["band"][-1] == band,
                  f"band {log['band'][-1]:.0f}, ring curve nearest {band}")

    locked = first(log["locked"][start:] > 0)
    if locked is None:
        checks.expect(f"{tag}_lock_flag", False, "locked never asserted")
        return
    locked += start
    flag = seconds_between(log, start, locked)
    checks.expect(f"{tag}_lock_flag", flag <= LOCK_LIMIT_S, f"{flag * 1e6:.2f} us")
    held = np.all(log["locked"][locked:] > 0)
    checks.expect(f"{tag}_lock_held", held, "locked stays high to the end of the run")
    error = mean_ppm(log, ratio, blocks.fref, locked)
    checks.expect(f"{tag}_lock_true", abs(error) <= runs.LOCK_PPM,
                  f"{error:+.1f} ppm when locked rose")
    checks.expect(f"{tag}_no_fail", not (log["cal_fail"].any() or log["band_fail"].any()))


def lock_at_both_rates(runner, checks):
    for ratio, tag in ((runs.RATE_A_RATIO, "lock_a"), (runs.RATE_B_RATIO, "lock_b")):
        log = runner.run(tag, 4000, runs.rate_actions(ratio))
        check_lock(checks, log, runner.blocks, ratio, tag)


def offset_ring(runner, checks):
    # K starts at the DTC's own gain, so the error walks through the window cleanly
    # and only the length of the clean run can keep lock away
    ratio = runs.RATE_A_RATIO
    k = runs.true_k(runner.blocks, ratio)
    log = runner.run("offset_500ppm", 6000,
                     [runs.k_action(k), {"cycle": "closed", "pin": {"ppm": OFFSET_PPM, "ratio": ratio}}])
    error = mean_ppm(log, ratio, runner.blocks.fref, log["time"].size - 1)
    checks.expect("offset_applied", abs(error - OFFSET_PPM) < 20, f"ring {error:+.0f} ppm off at the end")
    checks.expect("offset_never_locked", not log["locked"].any(),
                  f"locked high for {int(log['locked'].sum())} cycles")


def startup_fast_wide(runner, checks):
    blocks = runner.blocks
    ratio = runs.RATE_A_RATIO
    k = runs.true_k(blocks, ratio)
    for start, tag in ((1.3, "fast_wide_k_high"), (0.7, "fast_wide_k_low")):
        log = runner.run(tag, 12000, [runs.k_action(start * k)], {"wide_s": FAST_WIDE_S})
        locked = first(log["locked"] > 0)
        checks.expect(f"{tag}_locks", locked is not None and np.all(log["locked"][locked:] > 0),
                      "never locked" if locked is None else f"locked at {log['time'][locked] * 1e6:.2f} us")
        until = log["time"].size if locked is None else locked
        settled = RESET_CYCLES + 10
        trim_moved = first(log["trim"][settled:until] != log["trim"][settled])
        k_moved = first(np.abs(log["k"][settled:until] / (start * k) - 1) > 0.01)
        checks.expect(f"{tag}_trim_before_lock", trim_moved is not None, "trim moved before locked rose")
        checks.expect(f"{tag}_lms_before_lock", k_moved is not None, "K moved 1% before locked rose")


def flattened(blocks, factor):
    """The same record with every band's tuning cut by `factor` about vdd/2."""
    vctrl = np.asarray(blocks.ring.vctrl, float)
    half = blocks.vdd / 2
    for band, freq in blocks.ring.freq.items():
        centre = np.interp(half, vctrl, freq)
        blocks.ring.freq[band] = list(centre + factor * (np.asarray(freq) - centre))
    return blocks


def calibration_fails(runner, checks):
    blocks = flattened(Blocks.load(runner.blocks_path), SMALL_KVCO)
    path = runner.folder / "blocks_small_kvco.json"
    blocks.save(path)
    log = runner.run("cal_fail_small_kvco", 5000,
                     [{"cycle": 4000, "read": STATUS}], blocks_path=path)
    checks.expect("cal_fail_raised", log["cal_fail"][-1] > 0)
    _, status = read_values(log, STATUS)
    checks.expect("cal_fail_in_status", status.size == 1 and status_fields(status[0])["cal_fail"] == 1)
    checks.expect("cal_fail_never_locked", not log["locked"].any(),
                  f"locked high for {int(log['locked'].sum())} cycles")


def rate_switch(runner, checks):
    blocks = runner.blocks
    k = runs.true_k(blocks, runs.RATE_A_RATIO)
    start_k = 1.1 * k
    first_switch, second_switch, end = 5000, 9000, 13000
    log = runner.run("rate_switch", end, [
        runs.k_action(start_k),
        {"cycle": first_switch, "write": [CTRL, CTRL_RESET | RATE]},
        {"cycle": second_switch, "write": [CTRL, CTRL_RESET]}])

    before = np.mean(log["k"][first_switch - 200:first_switch])
    checks.expect("switch_lms_ran", abs(before / start_k - 1) > 0.02,
                  f"K moved {100 * (before / start_k - 1):+.1f}% before the switch")
    for switch, stop, ratio, tag in ((first_switch, second_switch, runs.RATE_B_RATIO, "switch_to_b"),
                                     (second_switch, end, runs.RATE_A_RATIO, "switch_to_a")):
        relock = runs.lock_time(log, ratio, blocks.fref, start_cycle=switch, until=stop)
        checks.expect(f"{tag}_relock", relock <= LOCK_LIMIT_S, f"{relock * 1e6:.2f} us to 100 ppm")
        flag = first(log["locked"][switch + 2:stop] > 0)
        flag_s = np.inf if flag is None else seconds_between(log, switch, switch + 2 + flag)
        checks.expect(f"{tag}_lock_flag", flag_s <= LOCK_LIMIT_S, f"{flag_s * 1e6:.2f} us")
        band = runs.band_at_half_supply(blocks, ratio)
        checks.expect(f"{tag}_band", log["band"][stop - 1] == band,
                      f"band {log['band'][stop - 1]:.0f}, ring curve nearest {band}")
        kept = np.mean(log["k"][switch - 200:switch])
        after = log["k"][switch:stop]
        drift = 100 * np.abs(after / kept - 1).max()
        checks.expect(f"{tag}_k_kept", drift <= K_KEPT_PCT, f"K within {drift:.2f}% of its value before")


def refused_writes(runner, checks):
    ratio = runs.RATE_A_RATIO
    at = 5000
    actions = [{"cycle": at, "write": [RATE_A, BELOW_RANGE]},
               {"cycle": at + 10, "read": RATE_A},
               {"cycle": at + 20, "read": STATUS},
               {"cycle": at + 30, "write": [RATE_B, ABOVE_RANGE]},
               {"cycle": at + 40, "read": RATE_B},
               {"cycle": at + 50, "read": STATUS},
               {"cycle": at + 60, "write": [RATE_B, RATE_B_RESET]},
               {"cycle": at + 70, "read": STATUS}]
    log = runner.run("refused_writes", 6000, actions)
    _, rate_a = read_values(log, RATE_A)
    _, rate_b = read_values(log, RATE_B)
    _, status = read_values(log, STATUS)
    if rate_a.size != 1 or rate_b.size != 1 or status.size != 3:
        checks.expect("refused_reads", False, "register reads missing from the log")
        return
    flags = [status_fields(word)["write_refused"] for word in status]
    checks.expect("refused_rate_a_kept", rate_a[0] == RATE_A_RESET, f"rate_a reads {rate_a[0]:#x}")
    checks.expect("refused_rate_b_kept", rate_b[0] == RATE_B_RESET, f"rate_b reads {rate_b[0]:#x}")
    checks.expect("refused_flag_set", flags[0] == 1 and flags[1] == 1, f"write_refused {flags[:2]}")
    checks.expect("refused_flag_cleared", flags[2] == 0, "after an accepted write")
    error = mean_ppm(log, ratio, runner.blocks.fref, log["time"].size - 1)
    checks.expect("refused_loop_undisturbed", np.all(log["locked"][at:] > 0) and abs(error) <= runs.LOCK_PPM,
                  f"{error:+.1f} ppm at the end")


CASES = (lock_at_both_rates, offset_ring, startup_fast_wide, calibration_fails, rate_switch,
         refused_writes)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    checks = Checks()
    blocks = Blocks.load(RECORD)
    runner = runs.Runner(blocks, folder)
    for case in CASES:
        start = time.time()
        try:
            case(runner, checks)
        except (HarnessError, measure.LogError, BlocksError, PlantError) as exc:
            checks.expect(case.__name__, False, f"could not run: {exc}")
        print(f"case {case.__name__}: {time.time() - start:.1f} s", file=sys.stderr)

    from strobe import reset_test
    unknown = reset_test.unknown_outputs(folder / "reset")

    print(f"failures = {checks.failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, BlocksError, HarnessError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
