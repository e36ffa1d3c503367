"""Logic bench: vista_logic closed around the plant at the block records of tt, ss and ff.

Each case is one or more runs of the plant and the logic, and the runs go to worker
processes, one run folder each, that share one Icarus build. The rate writes of the count
windows run as dies side by side in a second build, each die for its own cycle count.
"""
import math
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import harness, measure, runs
from model.blocks import Blocks, BlocksError, Pfd
from model.harness import (CTRL, CTRL_RESET, ENABLE, K_ONE, MU, RATE, RATE_A, RATE_B, RESET_CYCLES,
                           STATUS, HarnessError, status_fields)
from model.plant import PlantError
from strobe import bench

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")

LOCK_LIMIT_S = 10e-6
OFFSET_PPM = 500
K_KEPT_PCT = 1.0
K_RELOCK_PCT = 2.0

# PFD wide threshold and reset overlap of each corner, from the pfd bench at tt and ff
# (wide_threshold_ps, known to 10 ps, and min_pulse_ps) and from the model bench's block runs
# at ss. The wide delay is an RC of the passives, so it follows rscale*cscale.
PFD = {"tt": (150e-12, 87e-12), "ss": (210e-12, 123e-12), "ff": (90e-12, 64e-12)}

# The precharge ladder's source resistance at vctrl by pre code, and whether the PFD stays idle
# while pre is set, from the filter and PFD block runs at each corner (strobe/pump.py
# precharge_ladder, strobe/pfd.py pre_hold)
LADDER_OHMS = {"tt": {1: 1070, 2: 1571, 3: 1462}, "ss": {1: 1346, 2: 1938, 3: 1901},
               "ff": {1: 825, 2: 1194, 3: 1081}}
PRE_HELD = True

# The tt record with the wide threshold cut to ff's, K started 30% off
FAST_WIDE_S = PFD["ff"][0]

# Ring gain cut to a twentieth about vdd/2, far below what icp can make up
SMALL_KVCO = 0.05

# A ring that leaves its band in TRACK, and a reference phase hit
RING_STEP_PPM = -250000
PHASE_HIT_S = 1e-9
EVENT_CYCLE = 5000

# The lock bound at the widest threshold: a ring held this far off, fast, with div starting
# just inside the window on the side from which the drift crosses all of it. The PFD must
# pair refd first there, so div is moved late by BOUND_PHASE_S, then into the reset overlap,
# where a div edge is lost and the pairing turns refd first whatever it was, then back.
BOUND_PPM = {"locks": 90, "never_locks": 110}
BOUND_CYCLES = 6000
BOUND_PHASE_S = PFD["ss"][0] - 10e-12
BOUND_FLIP_S = 40e-12
BOUND_MOVES = ((100, BOUND_PHASE_S), (150, BOUND_FLIP_S), (200, BOUND_PHASE_S))

# The DTC's delays scaled so that its whole range is 434 ps: at N = 16.3 the loop then needs
# codes past 1,023
SHORT_DTC_PS = 434.0
CLIP_RATIO = 16.3

# K preset below the short DTC's gain, so that LMS climbs into the clip after lock, and the
# record in which the clip must end in cal_fail
CLIP_K_START = 0.86
CLIP_RECORD = 20000

# Sequencer states, and ctrl.relock_off
BAND, KVCO, CLOSE, TRACK = 2, 3, 4, 5
RELOCK_OFF = 16

# A hold with the ring stepped out and relock off
HOLD_SPAN = 6000

# ctrl written with enable 0 and rate 1 early in band search, enable back, then rate A again
DISABLE_CYCLES = (140, 200)
ENABLE_BACK, RATE_BACK = 2400, 9000

# Cycles the frozen K and trim take to cross back to the reference domain and the log
FREEZE_SETTLE = 16

# Words just outside 12.8 and 19.2, and inside
# Cycles each rate-write run goes on past its write
WRITE_CYCLES = 3000

BELOW_RANGE = (12 << 20) | 838860
ABOVE_RANGE = (19 << 20) | 209716
RATE_A_RESET = harness.rate_word(runs.RATE_A_RATIO)
RATE_B_RESET = harness.rate_word(runs.RATE_B_RATIO)

# Set in the parent before the workers fork
RUNNER = {}


class Checks:
    """Named pass/fail results of one task, with the line printed for each."""

    def __init__(self):
        self.items = []

    def expect(self, name, passed, detail=""):
        self.items.append((name, bool(passed), detail))

    def lines(self):
        return [f"{'pass' if passed else 'FAIL'} {name} {detail}".rstrip()
                for name, passed, detail in self.items]


def first(condition, start=0):
    index = np.nonzero(condition[start:])[0]
    return int(index[0]) + start if index.size else None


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


def searches(log, start=0):
    """Times the sequencer entered band search from cycle `start` on."""
    state = log["state"][start:]
    return int(np.sum((state[1:] == BAND) & (state[:-1] != BAND)) + (state[0] == BAND))


def frozen(checks, log, tag, start, stop):
    """hold high from `start` to `stop`, K still and trim within one code of its value at
    `start`. Trim may dither between two codes while its level holds."""
    span = slice(start + FREEZE_SETTLE, stop)
    hold = log["hold"][start + 2:stop]
    checks.expect(f"{tag}_hold", hold.size > 0 and np.all(hold > 0),
                  f"hold high for {int(np.sum(hold > 0))} of {hold.size} cycles")
    k = log["k"][span]
    checks.expect(f"{tag}_k_frozen", k.size > 0 and np.ptp(k) == 0,
                  f"K moved {np.ptp(k) if k.size else np.nan:.3f} steps over {k.size} cycles")
    trim = log["trim"][span]
    before = log["trim"][start]
    moved = np.abs(trim - before).max() if trim.size else np.nan
    checks.expect(f"{tag}_trim_frozen", trim.size > 0 and np.ptp(trim) <= 1 and moved <= 1,
                  f"trim {int(trim.min()) if trim.size else -1} to {int(trim.max()) if trim.size else -1}, "
                  f"{int(before)} at the loss")


def pfd_of(corner):
    wide, overlap = PFD[corner]
    return {"wide_s": wide, "overlap_s": overlap}


def blocks_of(corner):
    """The corner's record, which was written before the block runs measured the PFD's timing
    and the precharge ladder, with the block runs' figures for them."""
    blocks = Blocks.load(CASES_DIR / f"blocks_{corner}.json")
    wide, overlap = PFD[corner]
    blocks.pfd = Pfd(overlap_s=overlap, wide_s=wide, pre_held=PRE_HELD)
    blocks.filter.precharge_ohms = dict(LADDER_OHMS[corner])
    return blocks


def check_lock(checks, log, blocks, ratio, tag, start=RESET_CYCLES, limit=LOCK_LIMIT_S):
    """Band, the lock flag within `limit` of `start` (or only its time, with no limit) and held,
    the ring within 100 ppm when the flag rose, vctrl inside the control window, no failure
    flag."""
    band = runs.band_at_half_supply(blocks, ratio)
    checks.expect(f"{tag}_band", log["band"][-1] == band,
                  f"band {log['band'][-1]:.0f}, ring curve nearest {band}")
    # the first rise of the flag after `start`, once it has fallen
    fell = first(log["locked"] == 0, start)
    locked = None if fell is None else first(log["locked"] > 0, fell)
    if locked is None:
        checks.expect(f"{tag}_lock_flag", False, "locked never asserted")
        return None
    flag = seconds_between(log, start, locked)
    checks.expect(f"{tag}_lock_flag", limit is None or flag <= limit, f"{flag * 1e6:.2f} us")
    checks.expect(f"{tag}_lock_held", np.all(log["locked"][locked:] > 0),
                  "locked stays high to the end of the run")
    error = mean_ppm(log, ratio, blocks.fref, locked)
    checks.expect(f"{tag}_lock_true", abs(error) <= runs.LOCK_PPM, f"{error:+.1f} ppm when locked rose")
    check_vctrl(checks, log, tag, locked, "when locked rose")
    checks.expect(f"{tag}_no_fail", not (log["cal_fail"][start:].any() or log["band_fail"][start:].any()))
    return locked


def check_vctrl(checks, log, tag, cycle, when):
    vctrl = log["vctrl"][cycle]
    checks.expect(f"{tag}_vctrl", runs.inside_window(vctrl), f"vctrl {vctrl:.3f} V {when}")


# Cases. Each task returns its Checks; RUNNER["runner"] is the shared Runner.

def corner_startup(corner, ratio, tag):
    """From reset with the K preset that the logic derives, at the corner's own PFD timing."""
    runner, checks = RUNNER["runner"], Checks()
    blocks = blocks_of(corner)
    path = runner.folder / f"blocks_{corner}.json"
    log = runner.run(tag, 4500, runs.rate_actions(ratio), pfd_of(corner), blocks_path=path)
    check_lock(checks, log, blocks, ratio, tag)
    checks.expect(f"{tag}_one_search", searches(log) == 1 and not log["lock_lost"].any(),
                  f"{searches(log)} band searches, lock_lost {int(log['lock_lost'][-1])}")
    k = runs.true_k(blocks, ratio)
    closed = first(log["state"] >= 4)
    preset = log["k"][closed + 20] if closed is not None else np.nan
    checks.expect(f"{tag}_k_preset", abs(preset / k - 1) <= 0.10,
                  f"K preset {preset:.0f} against the DTC's {k:.0f} ({100 * (preset / k - 1):+.1f}%)")
    return checks


def offset_ring(ppm, tag, plant=None, cycles=6000, phase_s=None):
    """vctrl held from the close with the ring `ppm` off and K at the DTC's gain."""
    runner, checks = RUNNER["runner"], Checks()
    ratio = runs.RATE_A_RATIO
    k = runs.true_k(runner.blocks, ratio)
    actions = [runs.k_action(k), {"cycle": "closed", "pin": {"ppm": ppm, "ratio": ratio}}]
    if phase_s is not None:
        # once the MASH's error is cancelled, the reference is moved to put div phase_s late
        actions += [{"cycle": "closed", "after": after, "phase": phase}
                    for after, phase in BOUND_MOVES]
    log = runner.run(tag, cycles, actions, plant or {})

    # A lost lock reruns the sequence, whose precharge moves vctrl off the pinned point, so the
    # offset is read where the flag first rose, if it did
    locked = first(log["locked"] > 0)
    at, when = (locked, "when locked rose") if locked is not None else (log["time"].size - 1, "at the end")
    error = mean_ppm(log, ratio, runner.blocks.fref, at)
    checks.expect(f"{tag}_applied", abs(error - ppm) < 20, f"ring {error:+.0f} ppm off {when}")
    return checks, log


def offset_500ppm():
    checks, log = offset_ring(OFFSET_PPM, "offset_500ppm")
    checks.expect("offset_500ppm_never_locked", not log["locked"].any(),
                  f"locked high for {int(log['locked'].sum())} cycles")
    return checks


def lock_bound(kind):
    """At ss's threshold, 110 ppm must never lock and 90 ppm must."""
    ppm = BOUND_PPM[kind]
    tag = f"bound_{ppm}ppm"
    checks, log = offset_ring(ppm, tag, pfd_of("ss"), BOUND_CYCLES, BOUND_PHASE_S)
    cycles = int(log["locked"].sum())
    if kind == "locks":
        checks.expect(f"{tag}_locked", cycles > 0, f"locked high for {cycles} cycles")
        if cycles:
            check_vctrl(checks, log, tag, first(log["locked"] > 0), "when locked rose")
    else:
        checks.expect(f"{tag}_never_locked", cycles == 0, f"locked high for {cycles} cycles")
    return checks


def startup_fast_wide(start):
    runner, checks = RUNNER["runner"], Checks()
    ratio = runs.RATE_A_RATIO
    k = runs.true_k(runner.blocks, ratio)
    tag = "fast_wide_k_high" if start > 1 else "fast_wide_k_low"
    log = runner.run(tag, 12000, [runs.k_action(start * k)], {"wide_s": FAST_WIDE_S})
    locked = first(log["locked"] > 0)
    checks.expect(f"{tag}_locks", locked is not None and np.all(log["locked"][locked:] > 0),
                  "never locked" if locked is None else f"locked at {log['time'][locked] * 1e6:.2f} us")
    if locked is not None:
        check_vctrl(checks, log, tag, locked, "when locked rose")
    until = log["time"].size if locked is None else locked
    settled = RESET_CYCLES + 10
    trim_moved = first(log["trim"][settled:until] != log["trim"][settled])
    k_moved = first(np.abs(log["k"][settled:until] / (start * k) - 1) > 0.01)
    checks.expect(f"{tag}_trim_before_lock", trim_moved is not None, "trim moved before locked rose")
    checks.expect(f"{tag}_lms_before_lock", k_moved is not None, "K moved 1% before locked rose")
    return checks


def flattened(blocks, factor):
    """The same record with every band's tuning cut by `factor` about vdd/2."""
    vctrl = np.asarray(blocks.ring.vctrl, float)
    half = blocks.vdd / 2
    for band, freq in blocks.ring.freq.items():
        centre = np.interp(half, vctrl, freq)
        blocks.ring.freq[band] = list(centre + factor * (np.asarray(freq) - centre))
    return blocks


def calibration_fails():
    runner, checks = RUNNER["runner"], Checks()
    blocks = flattened(Blocks.load(runner.blocks_path), SMALL_KVCO)
    path = runner.folder / "blocks_small_kvco.json"
    blocks.save(path)
    log = runner.run("cal_fail_small_kvco", 5000, [{"cycle": 4000, "read": STATUS}], blocks_path=path)
    checks.expect("cal_fail_raised", log["cal_fail"][-1] > 0)
    _, status = read_values(log, STATUS)
    checks.expect("cal_fail_in_status", status.size == 1 and status_fields(status[0])["cal_fail"] == 1)
    checks.expect("cal_fail_never_locked", not log["locked"].any(),
                  f"locked high for {int(log['locked'].sum())} cycles")
    checks.expect("cal_fail_no_rerun", searches(log) == 1 and not log["lock_lost"].any(),
                  f"{searches(log)} band searches, lock_lost {int(log['lock_lost'][-1])}")
    return checks


def rate_switch(corner="tt"):
    """3.2 to 4.8 GHz and back, on the corner's record, with K started 10% high. At tt K must
    also be kept over each switch; at ss and ff LMS is still closing on the gain at the first
    switch, so only relock, the flag, the band and cal_fail are checked there."""
    runner, checks = RUNNER["runner"], Checks()
    blocks = blocks_of(corner)
    prefix = "switch" if corner == "tt" else f"switch_{corner}"
    k = runs.true_k(blocks, runs.RATE_A_RATIO)
    start_k = 1.1 * k
    first_switch, second_switch, end = 5000, 9000, 13000
    log = runner.run(f"rate_switch_{corner}", end, [
        runs.k_action(start_k),
        {"cycle": first_switch, "write": [CTRL, CTRL_RESET | RATE]},
        {"cycle": second_switch, "write": [CTRL, CTRL_RESET]}],
        pfd_of(corner), blocks_path=runner.folder / f"blocks_{corner}.json")

    before = np.mean(log["k"][first_switch - 200:first_switch])
    checks.expect(f"{prefix}_lms_ran", abs(before / start_k - 1) > 0.02,
                  f"K moved {100 * (before / start_k - 1):+.1f}% before the switch")
    checks.expect(f"{prefix}_no_fail", not runs.failed(log, RESET_CYCLES))
    for switch, stop, ratio, tag in ((first_switch, second_switch, runs.RATE_B_RATIO, f"{prefix}_to_b"),
                                     (second_switch, end, runs.RATE_A_RATIO, f"{prefix}_to_a")):
        relock = runs.lock_time(log, ratio, blocks.fref, start_cycle=switch, until=stop)
        checks.expect(f"{tag}_relock", relock <= LOCK_LIMIT_S, f"{relock * 1e6:.2f} us to 100 ppm")
        flag = first(log["locked"][:stop] > 0, switch + 2)
        flag_s = np.inf if flag is None else seconds_between(log, switch, flag)
        checks.expect(f"{tag}_lock_flag", flag_s <= LOCK_LIMIT_S, f"{flag_s * 1e6:.2f} us")
        check_vctrl(checks, log, tag, stop - 1, "at the end")
        band = runs.band_at_half_supply(blocks, ratio)
        checks.expect(f"{tag}_band", log["band"][stop - 1] == band,
                      f"band {log['band'][stop - 1]:.0f}, ring curve nearest {band}")
        if corner != "tt":
            continue
        kept = np.mean(log["k"][switch - 200:switch])
        drift = 100 * np.abs(log["k"][switch:stop] / kept - 1).max()
        checks.expect(f"{tag}_k_kept", drift <= K_KEPT_PCT, f"K within {drift:.2f}% of its value before")
    return checks


def refused_writes():
    runner, checks = RUNNER["runner"], Checks()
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
        return checks
    flags = [status_fields(word)["write_refused"] for word in status]
    checks.expect("refused_rate_a_kept", rate_a[0] == RATE_A_RESET, f"rate_a reads {rate_a[0]:#x}")
    checks.expect("refused_rate_b_kept", rate_b[0] == RATE_B_RESET, f"rate_b reads {rate_b[0]:#x}")
    checks.expect("refused_flag_set", flags[0] == 1 and flags[1] == 1, f"write_refused {flags[:2]}")
    checks.expect("refused_flag_cleared", flags[2] == 0, "after an accepted write")
    error = mean_ppm(log, ratio, runner.blocks.fref, log["time"].size - 1)
    checks.expect("refused_loop_undisturbed", np.all(log["locked"][at:] > 0) and abs(error) <= runs.LOCK_PPM,
                  f"{error:+.1f} ppm at the end")
    check_vctrl(checks, log, "refused", -1, "at the end")
    return checks


def stepped(blocks, ppm):
    """The record with every band scaled by 1 + ppm, to find the band search should pick."""
    for band, freq in blocks.ring.freq.items():
        blocks.ring.freq[band] = list(np.asarray(freq) * (1 + ppm * 1e-6))
    return blocks


def loss_in_track():
    """The ring leaves its band in TRACK: one rerun, relocked, lock_lost set, K kept within 2%.

    CTRL is written with today's word before the step, so relock must still be on, and mu is
    written after the loss, which must leave lock_lost set.
    """
    runner, checks = RUNNER["runner"], Checks()
    blocks, ratio, at = runner.blocks, runs.RATE_A_RATIO, EVENT_CYCLE
    log = runner.run("loss_in_track", at + 5000, [
        {"cycle": at - 1000, "write": [CTRL, CTRL_RESET]},
        {"cycle": at, "plant": {"offset_ppm": RING_STEP_PPM}},
        {"cycle": at + 40, "write": [MU, 0xF41]},
        {"cycle": at + 4990, "read": STATUS}])
    lost = first(log["locked"] == 0, at)
    checks.expect("loss_flag_fell", lost is not None and lost < at + 20,
                  "locked still high" if lost is None else f"locked fell {lost - at} cycles after the step")
    checks.expect("loss_one_rerun", searches(log, at) == 1, f"{searches(log, at)} band searches after the step")
    rerun = first(log["state"] == BAND, at) or at + 1
    held = log["k"][at:rerun]
    kept = np.mean(log["k"][at - 200:at])
    checks.expect("loss_k_near", held.size > 0 and np.abs(held / kept - 1).max() < 0.005,
                  f"K within {100 * np.abs(held / kept - 1).max():.2f}% from the step to the rerun")
    if lost is not None:
        frozen(checks, log, "loss", lost, rerun)
    slowed = stepped(Blocks.load(runner.blocks_path), RING_STEP_PPM)
    check_lock(checks, log, slowed, ratio, "loss_relock", start=at, limit=None)
    after = np.mean(log["k"][-200:])
    checks.expect("loss_k_kept", abs(after / kept - 1) * 100 <= K_RELOCK_PCT,
                  f"K {100 * (after / kept - 1):+.2f}% from its value before the step")
    _, status = read_values(log, STATUS)
    checks.expect("loss_status_set", status.size == 1 and status_fields(status[0])["lock_lost"] == 1,
                  "lock_lost read after relock, with mu written after the loss")
    return checks


def phase_hit():
    """A 1 ns step of the reference phase in TRACK recovers with no rerun."""
    runner, checks = RUNNER["runner"], Checks()
    blocks, ratio, at = runner.blocks, runs.RATE_A_RATIO, EVENT_CYCLE
    log = runner.run("phase_hit", at + 3000, [{"cycle": at, "plant": {"ref_start": PHASE_HIT_S}}])
    checks.expect("hit_no_rerun", searches(log, at) == 0 and np.all(log["state"][at:] == TRACK),
                  f"{searches(log, at)} band searches after the hit")
    fell = first(log["locked"] == 0, at)
    back = None if fell is None else first(log["locked"] > 0, fell)
    detail = "locked never fell" if fell is None else (
        "locked did not return" if back is None else
        f"locked fell for {(back - fell) * 4e-3:.2f} us, lock_lost {int(log['lock_lost'][-1])}")
    checks.expect("hit_relocked", log["locked"][-1] > 0, detail)
    if fell is not None and back is not None:
        hold = log["hold"][fell + 2:back]
        checks.expect("hit_hold", np.all(hold > 0), f"hold high for {int(np.sum(hold > 0))} of "
                      f"{hold.size} cycles out of lock")
    error = mean_ppm(log, ratio, blocks.fref, log["time"].size - 1)
    checks.expect("hit_on_frequency", abs(error) <= runs.LOCK_PPM, f"{error:+.1f} ppm at the end")
    check_vctrl(checks, log, "hit", -1, "at the end")
    return checks


def profile_write(which):
    """A rewritten profile is searched in full: the active one at once (3.2 to 4.8 GHz into
    rate_a), the inactive one when it is next selected."""
    runner, checks = RUNNER["runner"], Checks()
    blocks = runner.blocks
    if which == "active":
        at, ratio, tag = EVENT_CYCLE, runs.RATE_B_RATIO, "active_write"
        actions = [{"cycle": at, "write": [RATE_A, RATE_B_RESET]}]
        cycles = at + 3200
    else:
        # B searched once and stored, then rewritten while A runs, then selected
        at, ratio, tag = 13000, 16.3, "inactive_write"
        actions = [{"cycle": 5000, "write": [CTRL, CTRL_RESET | RATE]},
                   {"cycle": 9000, "write": [CTRL, CTRL_RESET]},
                   {"cycle": at - 20, "write": [RATE_B, harness.rate_word(ratio)]},
                   {"cycle": at, "write": [CTRL, CTRL_RESET | RATE]}]
        cycles = at + 3200
    log = runner.run(tag, cycles, actions)
    check_lock(checks, log, blocks, ratio, tag, start=at)
    relock = runs.lock_time(log, ratio, blocks.fref, start_cycle=at)
    checks.expect(f"{tag}_relock", relock <= LOCK_LIMIT_S, f"{relock * 1e6:.2f} us to 100 ppm")
    return checks


def short_dtc(blocks):
    """The record with the DTC's delays scaled to a SHORT_DTC_PS range."""
    delay = np.asarray(blocks.dtc.delay, float)
    scale = SHORT_DTC_PS * 1e-12 / (delay[-1] - delay[0])
    blocks.dtc.delay = list(delay[0] + scale * (delay - delay[0]))
    return blocks


def clip_path():
    """The DTC too short for N = 16.3: the code clips, locked must not stand while it does,
    and cal_fail follows once mu has stepped down."""
    runner, checks = RUNNER["runner"], Checks()
    path = runner.folder / "blocks_short_dtc.json"
    blocks = Blocks.load(path)
    # K preset to this DTC's own gain, so that the code needs up to 2K/N from the close
    k = runs.true_k(blocks, CLIP_RATIO)
    log = runner.run("clip_path", 9000, runs.rate_actions(CLIP_RATIO) + [runs.k_action(k)], blocks_path=path)
    clipped = np.nonzero(log["code"] >= 1023)[0]
    checks.expect("clip_reached", clipped.size > 0, f"{clipped.size} cycles with the code at 1,023")
    # the clip reaches lock detection through a register and a two-flop synchroniser
    late = clipped[clipped + 6 < log["locked"].size] + 6
    standing = int(np.sum(log["locked"][late] > 0))
    checks.expect("clip_no_lock", standing == 0, f"locked high 6 cycles after {standing} clipped codes")
    checks.expect("clip_cal_fail", log["cal_fail"][-1] > 0, "cal_fail at the end of the run")
    return checks


def clip_freeze():
    """The short DTC with K preset below its gain: lock comes first, then LMS climbs into the
    clip. The loss must end in cal_fail within the record, after at most one rerun, with
    locked low from then on."""
    runner, checks = RUNNER["runner"], Checks()
    path = runner.folder / "blocks_short_dtc.json"
    k = runs.true_k(Blocks.load(path), CLIP_RATIO)
    log = runner.run("clip_freeze", CLIP_RECORD,
                     runs.rate_actions(CLIP_RATIO) + [runs.k_action(CLIP_K_START * k)], blocks_path=path)
    locked = first(log["locked"] > 0)
    clipped = first(log["code"] >= 1023, locked or 0)
    failed = first(log["cal_fail"] > 0)
    checks.expect("clip_freeze_locked_first", locked is not None and clipped is not None and locked < clipped,
                  f"locked at cycle {locked}, first clip after it at {clipped}")
    checks.expect("clip_freeze_cal_fail", failed is not None,
                  "cal_fail never raised" if failed is None else f"cal_fail at cycle {failed}")
    reruns = searches(log) - 1
    checks.expect("clip_freeze_reruns", reruns <= 1, f"{reruns} reruns")
    after = log["locked"][failed:] if failed is not None else log["locked"][-1:]
    checks.expect("clip_freeze_locked_low", not after.any(),
                  f"locked high for {int(np.sum(after > 0))} cycles after cal_fail")
    return checks


def relock_off_hold():
    """With relock off, the ring stepped out of its band holds K and trim for the whole span,
    with no rerun."""
    runner, checks = RUNNER["runner"], Checks()
    at = EVENT_CYCLE
    log = runner.run("relock_off_hold", at + HOLD_SPAN, [
        {"cycle": at - 1000, "write": [CTRL, CTRL_RESET | RELOCK_OFF]},
        {"cycle": at, "plant": {"offset_ppm": RING_STEP_PPM}}])
    lost = first(log["locked"] == 0, at)
    checks.expect("relock_off_flag_fell", lost is not None and lost < at + 20,
                  "locked still high" if lost is None else f"locked fell {lost - at} cycles after the step")
    checks.expect("relock_off_no_rerun", searches(log, at) == 0 and np.all(log["state"][at:] == TRACK),
                  f"{searches(log, at)} band searches after the step")
    if lost is not None:
        frozen(checks, log, "relock_off", lost, log["time"].size)
        checks.expect("relock_off_span", log["time"].size - lost - FREEZE_SETTLE >= 5000,
                      f"{log['time'].size - lost - FREEZE_SETTLE} cycles judged")
    checks.expect("relock_off_lock_lost", log["lock_lost"][-1] > 0 and not log["cal_fail"].any())
    return checks


def disabled_search(at):
    """ctrl written with enable 0 and rate 1 early in the first search, enable back, then
    rate A again: A's band must come from a search of its own and the flag within 10 us."""
    runner, checks = RUNNER["runner"], Checks()
    blocks, tag = runner.blocks, f"disable_{at}"
    idle = (CTRL_RESET & ~ENABLE) | RATE
    log = runner.run(tag, RATE_BACK + 2800, [
        {"cycle": at, "write": [CTRL, idle]},
        {"cycle": ENABLE_BACK, "write": [CTRL, CTRL_RESET | RATE]},
        {"cycle": RATE_BACK, "write": [CTRL, CTRL_RESET]}])
    checks.expect(f"{tag}_in_search", log["state"][at] == BAND and log["state"][at + 10] == 0,
                  f"state {log['state'][at]:.0f} at the write, {log['state'][at + 10]:.0f} after it")
    band_b = runs.band_at_half_supply(blocks, runs.RATE_B_RATIO)
    checks.expect(f"{tag}_b_band", log["band"][RATE_BACK - 1] == band_b,
                  f"band {log['band'][RATE_BACK - 1]:.0f}, ring curve nearest {band_b}")
    b_search = int(np.sum(log["state"][ENABLE_BACK:RATE_BACK] == BAND))
    a_search = int(np.sum(log["state"][RATE_BACK:] == BAND))
    checks.expect(f"{tag}_a_search", a_search <= b_search,
                  f"A searched for {a_search} cycles, B's full search {b_search}")
    check_lock(checks, log, blocks, runs.RATE_A_RATIO, tag, start=RATE_BACK)
    return checks


def k_write_in_track():
    """k_init written in TRACK leaves the running K alone, and the rate change after it
    closes on the written K."""
    runner, checks = RUNNER["runner"], Checks()
    blocks = runner.blocks
    at, switch = EVENT_CYCLE, EVENT_CYCLE + 400
    written = 1.06 * runs.true_k(blocks, runs.RATE_B_RATIO)
    log = runner.run("k_write_track", switch + 2800, [
        runs.k_action(written, at),
        {"cycle": switch, "write": [CTRL, CTRL_RESET | RATE]}])
    running = np.mean(log["k"][at - 200:at])
    moved = 100 * np.abs(log["k"][at:switch] / running - 1).max()
    checks.expect("k_write_track_running", moved <= 0.5, f"K within {moved:.2f}% of its value before the write")
    closed = first(log["state"] == CLOSE, switch)
    start = np.nan if closed is None else log["k"][closed + 20]
    exact = round(written * K_ONE) / K_ONE
    checks.expect("k_write_track_close", start == exact,
                  f"K {start:.2f} at the close, {exact:.2f} written, {running:.2f} running")
    check_lock(checks, log, blocks, runs.RATE_B_RATIO, "k_write_track", start=switch)
    return checks


def check_rate_write(checks, log, blocks, cycle, window):
    """A rate change written at one cycle of a count window must still end in B's band, locked."""
    ratio = runs.RATE_B_RATIO
    band = runs.band_at_half_supply(blocks, ratio)
    error = mean_ppm(log, ratio, blocks.fref, log["time"].size - 1)
    vctrl = log["vctrl"][-1]
    ok = (log["band"][-1] == band and log["locked"][-1] > 0 and abs(error) <= runs.LOCK_PPM
          and runs.inside_window(vctrl))
    checks.expect(f"write_{window}_{cycle}", ok, f"band {log['band'][-1]:.0f} of {band}, locked "
                  f"{int(log['locked'][-1])}, {error:+.0f} ppm, vctrl {vctrl:.3f} V")


def rate_writes(writes):
    """One die a write, each run for WRITE_CYCLES past its write, one check each.

    A die that stops early keeps its logic in the simulator, but nothing drives it any more.
    Dies left over in the build stop after one cycle.
    """
    runner, checks = RUNNER["sweep"], Checks()
    lanes = [{"actions": [{"cycle": cycle, "write": [CTRL, CTRL_RESET | RATE]}],
              "cycles": cycle + WRITE_CYCLES} for cycle, _ in writes]
    lanes += [{"actions": [], "cycles": 1}] * (RUNNER["dies"] - len(lanes))
    cycle, window = writes[0]
    try:
        logs = runner.run_dies(f"writes_{window}_{cycle}", max(lane["cycles"] for lane in lanes), lanes)
        for (cycle, window), log in zip(writes, logs):
            check_rate_write(checks, log, runner.blocks, cycle, window)
    except (HarnessError, measure.LogError, BlocksError, PlantError) as exc:
        for cycle, window in writes:
            checks.expect(f"write_{window}_{cycle}", False, f"could not run: {exc}")
    return checks


def window_cycles(runner):
    """Cycles of the first band-search window and the first Kvco window of start-up at A."""
    log = runner.run("window_reference", 1500)
    band, kvco = first(log["state"] == BAND), first(log["state"] == KVCO)
    if band is None or kvco is None:
        raise HarnessError("the reference run never reached band search and the Kvco count")
    settle = 25
    return {"band": range(band, band + settle + 64 + 2), "kvco": range(kvco, kvco + settle + 128 + 2)}


def _task(item):
    function, args = item
    start = time.time()
    try:
        checks = function(*args)
    except (HarnessError, measure.LogError, BlocksError, PlantError) as exc:
        checks = Checks()
        checks.expect(function.__name__, False, f"could not run: {exc}")
    return function.__name__, args, checks, time.time() - start


def tasks():
    items = [(corner_startup, (corner, ratio, f"startup_{corner}_{tag}")) for corner in CORNERS
              for ratio, tag in ((runs.RATE_A_RATIO, "a"), (runs.RATE_B_RATIO, "b"))]
    items += [(offset_500ppm, ()), (lock_bound, ("locks",)), (lock_bound, ("never_locks",)),
              (startup_fast_wide, (1.3,)), (startup_fast_wide, (0.7,)), (calibration_fails, ()),
              (refused_writes, ()), (loss_in_track, ()), (phase_hit, ()),
              (profile_write, ("active",)), (profile_write, ("inactive",)), (clip_path, ()),
              (clip_freeze, ()), (relock_off_hold, ()), (k_write_in_track, ())]
    items += [(disabled_search, (at,)) for at in DISABLE_CYCLES]
    items += [(rate_switch, (corner,)) for corner in CORNERS]
    return items


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    runner = runs.Runner(blocks_of("tt"), folder)
    for corner in CORNERS:
        blocks_of(corner).save(runner.folder / f"blocks_{corner}.json")
    short_dtc(Blocks.load(runner.blocks_path)).save(runner.folder / "blocks_short_dtc.json")
    RUNNER["runner"] = runner
    windows = window_cycles(runner)
    writes = [(cycle, window) for window, span in windows.items() for cycle in span]

    # The writes in one group a worker, side by side in one simulator
    workers = min(8, len(os.sched_getaffinity(0)))
    dies = math.ceil(len(writes) / workers)
    RUNNER["sweep"] = runs.Runner(blocks_of("tt"), folder / "writes", dies=dies)
    RUNNER["dies"] = dies
    items = tasks() + [(rate_writes, (writes[start:start + dies],)) for start in range(0, len(writes), dies)]

    failures = 0
    sweep = {window: [] for window in windows}
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        for name, args, checks, seconds in pool.map(_task, items):
            failures += sum(not passed for _, passed, _ in checks.items)
            if name == "rate_writes":
                for (cycle, window), item in zip(args[0], checks.items):
                    sweep[window].append((cycle, item[1]))
                print(f"case {name}({len(args[0])} writes from cycle {args[0][0][0]}): {seconds:.1f} s",
                      file=sys.stderr)
                continue
            for line in checks.lines():
                print(line, file=sys.stderr)
            print(f"case {name}{args}: {seconds:.1f} s", file=sys.stderr)
    for window, results in sweep.items():
        missed = [cycle for cycle, passed in results if not passed]
        print(f"{'pass' if not missed else 'FAIL'} rate_write_{window}_window: {len(results) - len(missed)} of "
              f"{len(results)} writes, one a cycle from cycle {results[0][0]}, ended in B's band, locked and "
              "with vctrl inside the control window"
              + (f"; missed at cycles {missed}" if missed else ""), file=sys.stderr)

    from strobe import reset_test
    unknown = reset_test.unknown_outputs(folder / "reset")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    with bench.accounted():
        try:
            main()
        except (OSError, BlocksError, HarnessError) as exc:
            print(f"logic bench failed: {exc}", file=sys.stderr)
            sys.exit(1)
