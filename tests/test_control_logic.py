"""Icarus runs of the control logic: band search, Kvco, lock detection, registers."""
import math
import re
import subprocess

import pytest

from tests.test_rtl import BENCHES, ROOT, compile_bench, figures, simulate

RTL = ROOT / "rtl"
N_A = (12, 838861)
N_B = (19, 209715)


def sources(*names):
    return [RTL / f"{name}.sv" for name in names]


BAND_SOURCES = ("div_counter", "count_window", "band_search")


@pytest.fixture(scope="module")
def band_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("band"), "tb_band_search", sources(*BAND_SOURCES))


@pytest.fixture(scope="module")
def short_band_bench(tmp_path_factory):
    """Band search with the long comparison switched off (CLOSE_COUNTS = 0)."""
    vvp = tmp_path_factory.mktemp("band_short") / "tb_band_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", "tb_band_search.CLOSE_COUNTS=0", "-o", str(vvp),
                    str(BENCHES / "tb_band_search.sv")] + [str(path) for path in sources(*BAND_SOURCES)],
                   check=True, capture_output=True)
    return vvp


@pytest.fixture(scope="module")
def lock_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("lock"), "tb_lock_detect",
                         sources("div_counter", "lock_detect"))


@pytest.fixture(scope="module")
def kvco_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("kvco"), "tb_kvco_cal",
                         sources("div_counter", "count_window", "divider", "kvco_cal"))


@pytest.fixture(scope="module")
def sequence_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("sequence"), "tb_vista_logic_sequence",
                         sorted(RTL.glob("*.sv")))


@pytest.fixture(scope="module")
def monitor_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("monitor"), "tb_lock_monitor", sources("lock_monitor"))


@pytest.fixture(scope="module")
def regs_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("regs"), "tb_regs", sources("divider", "regs"))


# Band search

BAND_NAMES = [f"{name}_{run}" for run in ("a", "b", "again")
              for name in ("band", "nearest", "band_fail", "error_pct", "cycles")]


def test_band_search_picks_the_nearest_band_at_both_rates(band_bench):
    result = figures(simulate(band_bench), BAND_NAMES)
    print(", ".join(f"{k} = {v:g}" for k, v in result.items()))

    # 3.2 GHz lies near band 30 and 4.8 GHz near band 5 of this ring
    for run in ("a", "b"):
        assert result[f"band_{run}"] == result[f"nearest_{run}"]
        assert abs(result[f"error_pct_{run}"]) < 0.2
        assert result[f"band_fail_{run}"] == 0
    assert result["nearest_a"] == 30 and result["nearest_b"] == 5

    # The stored band of profile A skips the binary search, five short windows for two
    assert result["band_again"] == result["band_a"]
    assert result["cycles_a"] - result["cycles_again"] > 3 * (25 + 64)


def test_abandoned_search_stores_nothing(band_bench):
    # A's search left after 140 and 200 cycles while B's N is live, as a write of enable 0
    # with rate 1 leaves it; A's next search is still a full one and finds A's band
    whole = figures(simulate(band_bench), BAND_NAMES)
    for cycles in (140, 200):
        result = figures(simulate(band_bench, f"abandon_at={cycles}"), BAND_NAMES)
        assert result["band_a"] == result["nearest_a"] == 30
        assert result["cycles_a"] == whole["cycles_a"]
        assert result["band_again"] == 30


# Bands 5.8% apart with 4.8 GHz 3.19% below band 5 and 2.59% above band 6 at vdd/2, and the
# mirror image. The two distances differ by 0.6%, under half a count of a 64-cycle window.
CLOSE_RINGS = {"band_6_nearer": (6.607683, 0.943987, 6), "band_5_nearer": (6.580673, 0.943659, 5)}
RING_OFFSETS_NS = [0.5 * step for step in range(8)]


def band_b(bench, fastest, ratio, offset):
    return figures(simulate(bench, f"fastest={fastest}", f"ratio={ratio}", f"offset_ns={offset}"),
                   BAND_NAMES)


@pytest.mark.parametrize("ring", CLOSE_RINGS)
def test_close_pair_is_settled_by_the_long_window(band_bench, ring):
    fastest, ratio, nearest = CLOSE_RINGS[ring]
    for offset in RING_OFFSETS_NS:
        result = band_b(band_bench, fastest, ratio, offset)
        assert result["nearest_b"] == nearest
        assert result["band_b"] == nearest, f"ring offset {offset} ns"


def test_short_windows_alone_get_the_tie_wrong(short_band_bench):
    fastest, ratio, nearest = CLOSE_RINGS["band_6_nearer"]
    picks = [band_b(short_band_bench, fastest, ratio, offset)["band_b"] for offset in RING_OFFSETS_NS]
    assert set(picks) == {nearest - 1, nearest}


def test_long_comparison_costs_one_long_window(band_bench, short_band_bench):
    fastest, ratio, _ = CLOSE_RINGS["band_6_nearer"]
    long = band_b(band_bench, fastest, ratio, 0)["cycles_b"]
    short = band_b(short_band_bench, fastest, ratio, 0)["cycles_b"]
    assert 25 + 256 < long - short <= 25 + 256 + 4


def test_clear_pick_takes_no_long_window(band_bench, short_band_bench):
    # 4.8 GHz on band 5 itself, its neighbours 5.8% off
    ratio = 0.943987
    fastest = 4.8 / ratio**5
    result = band_b(band_bench, fastest, ratio, 0)
    assert result["band_b"] == 5 and abs(result["error_pct_b"]) < 0.01
    assert result["cycles_b"] == band_b(short_band_bench, fastest, ratio, 0)["cycles_b"]


@pytest.mark.parametrize("fastest, band", [(3.0, 0), (9.0, 31)])
def test_band_fail_when_no_band_reaches(band_bench, fastest, band):
    result = figures(simulate(band_bench, f"fastest={fastest}"), BAND_NAMES)
    for run in ("a", "b"):
        assert result[f"band_{run}"] == band
        assert result[f"band_fail_{run}"] == 1


# Bandwidth calibration

def cal_numerator():
    """(8 + icp)*delta for 4 MHz, from Icp*R*Kvco/(2*pi*N)*(b - 1)/b with nint = N."""
    unit, resistor, c1, c2 = 3.125e-6, 4e3, 36e-12, 2.8e-12
    fref, vdd, count_cycles, bandwidth = 250e6, 0.7, 128, 4e6
    b = 1 + c1 / c2
    kvco_per_count = fref / (count_cycles * 0.35 * vdd)
    return 2 * math.pi * bandwidth * b / ((b - 1) * unit * resistor * kvco_per_count)


def test_cal_numerator_matches_its_derivation():
    assert round(cal_numerator()) == 272
    for name in ("kvco_cal", "vista_logic"):
        text = (RTL / f"{name}.sv").read_text()
        assert re.search(r"CAL_NUMERATOR\s*=\s*272\b", text), name


def test_kvco_sets_icp_for_4_mhz(kvco_bench):
    result = figures(simulate(kvco_bench, "gain=0.34", "nint=16", "mid=4.0"),
                     ["delta", "icp", "cal_fail"])

    # 128 cycles at 0.3 and 0.65 vdd: 4 GHz * 0.34 * 0.35 / 16 / 250 MHz * 128 = 15.2
    assert abs(result["delta"] - 15.2) <= 1
    assert result["icp"] == round(272 / result["delta"]) - 8
    assert result["cal_fail"] == 0

    kvco = 4e9 * 0.34 / 0.7
    b = 1 + 36 / 2.8
    bandwidth = 3.125e-6 * (8 + result["icp"]) * 4e3 * kvco / (2 * math.pi * 16) * (b - 1) / b
    assert abs(bandwidth / 4e6 - 1) < 0.1


@pytest.mark.parametrize("gain, icp", [(0.05, 15), (1.2, 0), (-0.3, 15)])
def test_cal_fail_when_icp_cannot_reach(kvco_bench, gain, icp):
    result = figures(simulate(kvco_bench, f"gain={gain}"), ["icp", "cal_fail"])
    assert result["icp"] == icp
    assert result["cal_fail"] == 1


# Lock detection

LOCK_NAMES = ["lock_cycle", "loss_cycle", "clears", "clear_rise_errors", "clear_fall_errors"]


def lock_run(bench, *plusargs):
    result = figures(simulate(bench, *plusargs), LOCK_NAMES)
    assert result["clear_rise_errors"] == 0 and result["clear_fall_errors"] == 0
    return result


def test_lock_after_1100_clean_cycles(lock_bench):
    result = lock_run(lock_bench)
    assert 1100 <= result["lock_cycle"] <= 1103
    assert result["loss_cycle"] == -1
    assert result["clears"] == 0


def test_no_lock_with_a_wide_every_300_cycles(lock_bench):
    result = lock_run(lock_bench, "wide_every=300", "cycles=4000")
    assert result["lock_cycle"] == -1
    assert result["clears"] == 4000 // 300


SS_PFD = ("window=210", "overlap=122")


@pytest.mark.parametrize("ppm, locks", [(90, True), (110, False), (500, False), (-500, False),
                                        (-90, True), (-110, False)])
def test_lock_window_holds_100_ppm_at_the_widest_threshold(lock_bench, ppm, locks):
    # With ss's 210 ps threshold, an edge that starts at one side of the window crosses all
    # 420 ps of it in 1,167 cycles at 90 ppm and in 955 at 110. The tri-state PFD lets a
    # drifting edge cross the whole window on its first pass only; after that, it pairs the
    # edges so that the window runs from the reset overlap to the threshold.
    result = lock_run(lock_bench, *SS_PFD, f"ppm={ppm}", f"start={-209 if ppm > 0 else 209}",
                      "cycles=4000")
    assert (result["lock_cycle"] > 0) == locks


def test_cycle_slip_drops_lock(lock_bench):
    result = lock_run(lock_bench, "ppm=500", "window=5000", "cycles=6000")
    assert 0 < result["lock_cycle"] < result["loss_cycle"]


@pytest.mark.parametrize("run, lost", [(3, False), (4, True)])
def test_run_of_wide_drops_lock(lock_bench, run, lost):
    result = lock_run(lock_bench, "wide_from=1500", f"wide_run={run}")
    assert result["lock_cycle"] > 0
    assert result["clears"] == run
    assert (result["loss_cycle"] > 0) == lost


def test_clipped_code_drops_lock_and_restarts_the_count(lock_bench):
    # One clipped cycle after lock drops it, and the count starts again from there
    result = lock_run(lock_bench, "clip_from=1500", "clip_run=1", "cycles=4000")
    assert 1100 <= result["lock_cycle"] <= 1103
    assert result["loss_cycle"] == 1501 or result["loss_cycle"] == 1502
    locked_again = lock_run(lock_bench, "clip_from=500", "clip_run=300", "cycles=4000")
    assert 800 + 1100 <= locked_again["lock_cycle"] <= 800 + 1103


# Loss of lock

MONITOR_NAMES = ["losses", "reruns", "rerun_after", "held", "hold_now"]


def test_lasting_loss_reruns_once_after_the_recovery_window(monitor_bench):
    result = figures(simulate(monitor_bench, "scenario=persist"), MONITOR_NAMES)
    # wide and slips before the first lock counted for nothing
    assert result["losses"] == 1 and result["reruns"] == 1
    assert 256 <= result["rerun_after"] <= 262
    assert result["hold_now"] == 0


def test_phase_hit_recovers_with_no_rerun(monitor_bench):
    result = figures(simulate(monitor_bench, "scenario=hit"), MONITOR_NAMES)
    assert result["losses"] == 1 and result["reruns"] == 0
    # trim and LMS held from the loss until locked returns, then released
    assert 820 <= result["held"] <= 830 and result["hold_now"] == 0


def test_bursts_with_quiet_gaps_never_rerun(monitor_bench):
    result = figures(simulate(monitor_bench, "scenario=bursts"), MONITOR_NAMES)
    assert result["losses"] == 1 and result["reruns"] == 0 and result["hold_now"] == 1


def test_relock_off_holds_with_no_rerun(monitor_bench):
    result = figures(simulate(monitor_bench, "scenario=relock_off"), MONITOR_NAMES)
    assert result["losses"] == 1 and result["reruns"] == 0 and result["hold_now"] == 1


def test_silent_hold_reruns_after_lock_and_recovery_cycles(monitor_bench):
    # No evidence ends the episode, but lock has not returned by 1,100 + 256 cycles
    result = figures(simulate(monitor_bench, "scenario=silent"), MONITOR_NAMES)
    assert result["losses"] == 1 and result["reruns"] == 1
    assert 1100 + 256 <= result["rerun_after"] <= 1100 + 256 + 6
    assert result["hold_now"] == 0


def test_silent_hold_lasts_with_relock_off(monitor_bench):
    result = figures(simulate(monitor_bench, "scenario=silent_relock_off"), MONITOR_NAMES)
    assert result["losses"] == 1 and result["reruns"] == 0
    assert result["held"] > 1500 and result["hold_now"] == 1


def test_relock_back_on_after_a_long_hold_reruns_at_once(monitor_bench):
    result = figures(simulate(monitor_bench, "scenario=silent_relock_back"), MONITOR_NAMES)
    assert result["reruns"] == 1
    assert 1600 <= result["rerun_after"] <= 1600 + 4


def test_calibration_failure_disarms(monitor_bench):
    result = figures(simulate(monitor_bench, "scenario=fail"), MONITOR_NAMES)
    assert result["losses"] == 0 and result["reruns"] == 0 and result["held"] == 0


# Registers

REGS_NAMES = ["recip_reset", "write_refused", "changed", "rate", "n_word", "recip_n",
              "refused_after_read_only", "refused_after_accepted", "status", "k", "mu_reset",
              "mu_read", "mu_ports"]


def n_word(nint, frac):
    return nint * 2**20 + frac


@pytest.mark.parametrize("profile, word", [(0, n_word(*N_A) - 1), (1, n_word(*N_B) + 1),
                                           (1, n_word(11, 0)), (0, n_word(25, 0))])
def test_refused_write_changes_nothing(regs_bench, profile, word):
    result = figures(simulate(regs_bench, f"profile={profile}", f"word={word}"), REGS_NAMES)
    assert result["write_refused"] == 1
    assert result["changed"] == 0
    assert result["n_word"] == n_word(*(N_B if profile else N_A))
    assert result["refused_after_read_only"] == 1
    assert result["refused_after_accepted"] == 0


@pytest.mark.parametrize("profile, nint, frac", [(0, *N_A), (1, *N_B), (1, 16, 314573),
                                                 (0, 15, 0), (1, 13, 1)])
def test_recip_n_follows_the_active_profile(regs_bench, profile, nint, frac):
    word = n_word(nint, frac)
    result = figures(simulate(regs_bench, f"profile={profile}", f"word={word}"), REGS_NAMES)
    assert result["write_refused"] == 0
    assert result["rate"] == profile
    assert result["n_word"] == word
    assert result["recip_n"] == round(2**21 / (word / 2**20))
    assert result["recip_reset"] == round(2**21 / 12.8)


STICKY_NAMES = ["relock_at_reset", "relock_after_ctrl", "lost_set", "lost_after_writes",
                "lost_after_clear", "lost_set_wins", "relock_after_off", "ctrl_read", "written_a",
                "written_b", "written_active"]


def test_lock_lost_is_sticky_and_relock_stays_on_for_todays_ctrl_words(regs_bench):
    result = figures(simulate(regs_bench, "sticky"), STICKY_NAMES)
    assert result["relock_at_reset"] == 1 and result["relock_after_ctrl"] == 1
    assert result["lost_set"] == 1
    # a write of mu and a write of 0 to the bit leave it set, a 1 clears it
    assert result["lost_after_writes"] == 1 and result["lost_after_clear"] == 0
    assert result["lost_set_wins"] == 1
    assert result["relock_after_off"] == 0 and result["ctrl_read"] == 0x1D
    # RATE_A is active; of the two words to RATE_B the second (N = 25) is refused
    assert (result["written_a"], result["written_b"], result["written_active"]) == (1, 1, 1)


def test_status_and_k_read_back(regs_bench):
    result = figures(simulate(regs_bench, "profile=1", f"word={n_word(16, 0)}"), REGS_NAMES)
    # band 7, icp 9, trim 16, state 5 from the testbench, flags low
    assert result["status"] == (7 << 4) | (9 << 9) | (16 << 13) | (5 << 18)
    assert result["k"] == 12345


def test_mu_register_holds_three_step_sizes(regs_bench):
    result = figures(simulate(regs_bench, "profile=0", f"word={n_word(16, 0)}"), REGS_NAMES)
    # mu_fast 1, mu_slow 4 and mu_track 15 at reset; a write keeps bits 11:0 alone
    assert result["mu_reset"] == 0xF41
    assert result["mu_read"] == 0x9A2 and result["mu_ports"] == 0x9A2


# The whole top

SEQUENCE_NAMES = [f"{name}_{run}" for run in ("a", "b")
                  for name in ("close", "track", "lock", "band", "icp", "cal_fail")]
SEQUENCE_NAMES += ["k_before", "k_close", "k_init"]


def test_start_up_locks_and_a_rate_change_keeps_k(sequence_bench):
    result = figures(simulate(sequence_bench), SEQUENCE_NAMES)
    print(", ".join(f"{k} = {v:g}" for k, v in result.items()))

    # Bias, search and Kvco take about 1,200 cycles, 284 of them for the long window that
    # every search on this ring ends with, then 500 to trim and LMS, 1,100 to lock
    for run in ("a", "b"):
        assert 1000 < result[f"close_{run}"] < 1250
        assert result[f"track_{run}"] - result[f"close_{run}"] == 500
        assert 1100 <= result[f"lock_{run}"] - result[f"close_{run}"] <= 1104
        assert 8 <= result[f"icp_{run}"] <= 10
        assert result[f"cal_fail_{run}"] == 0
    assert result["band_a"] == 30 and result["band_b"] == 5

    # K that LMS reached, not the preset, is loaded again when the loop closes. The random
    # sense walks K by about a DTC step (2^16) from cycle to cycle, and the kept value
    # crosses from the div domain a few cycles late, so it is compared within three steps.
    moved = abs(result["k_before"] - result["k_init"])
    assert abs(result["k_close"] - result["k_before"]) < 3 * 2**16 < moved / 5


def test_k_init_written_in_track_is_the_preset_at_the_next_close(sequence_bench):
    written = 3000 * 2**16
    result = figures(simulate(sequence_bench, f"k_write={written}"),
                     SEQUENCE_NAMES + ["k_after_write"])
    # LMS goes on from its own K in TRACK, and the rate change closes on the written one
    assert abs(result["k_after_write"] - result["k_before"]) < 3 * 2**16
    assert abs(result["k_before"] - written) > 100 * 2**16
    assert result["k_close"] == written
    assert result["lock_b"] > 0


def test_trim_and_lms_start_while_wide_fires_every_cycle(sequence_bench):
    result = figures(simulate(sequence_bench, "wide_always=1"), SEQUENCE_NAMES)
    for run in ("a", "b"):
        assert result[f"track_{run}"] - result[f"close_{run}"] == 500
        assert result[f"lock_{run}"] == -1


def test_failed_calibration_never_locks(sequence_bench):
    result = figures(simulate(sequence_bench, "gain=0.1"), SEQUENCE_NAMES)
    for run in ("a", "b"):
        assert result[f"icp_{run}"] == 15
        assert result[f"cal_fail_{run}"] == 1
        assert result[f"track_{run}"] > 0
        assert result[f"lock_{run}"] == -1
