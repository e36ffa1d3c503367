import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import linear
from model.blocks import Blocks, BlocksError
from strobe import bench, blocks, dtc, pfd, pump, vco
from strobe.measure import MeasurementError
from strobe.spice import SimulationError

VDD = 0.7


class Corner:
    name = "tt"
    vdd = VDD
    temp = 25.0
    header = "header.spice"
    netlist = "cells.spice"


@pytest.fixture(autouse=True)
def pfd_cells(tmp_path, monkeypatch):
    """Cell netlists, with the mismatch seeds' copies, that the PFD decks read their ports from."""
    monkeypatch.chdir(tmp_path)
    for name in ["cells.spice"] + [f"cells_seed{seed}.spice" for seed in range(1, 11)]:
        (tmp_path / name).write_text(".subckt pfd vdd vss refd div up upb dn dnb sense wide wide_clear pre0 pre1\n"
                                     ".ends\n")


def square(holds, freqs, step=0.5e-12):
    """A clock whose frequency is FREQS[k] from the start of hold k on."""
    stop = holds[-1][1] + 50e-12
    time = np.arange(0.0, stop, step)
    rate = np.full(time.size, freqs[0])
    for (start, _), freq in zip(holds[1:], freqs[1:]):
        rate[time >= start - 200e-12] = freq
    phase = np.cumsum(rate) * step
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


# ring staircase

def test_hold_frequencies_of_a_known_staircase():
    freqs = [3.0e9, 3.5e9, 4.2e9]
    _, holds, _ = vco.staircase_plan([1 / f for f in freqs])
    time, value = square(holds, freqs)
    found = vco.hold_frequencies(time, value, VDD / 2, holds)
    assert found == pytest.approx(freqs, rel=1e-4)


def test_hold_that_catches_the_ring_moving_raises():
    holds = [(0.2e-9, 2.2e-9)]
    time = np.arange(0.0, 2.4e-9, 0.5e-12)
    chirp = 3e9 * (1 + 0.05 * time / 2.4e-9)
    value = VDD / 2 * (1 + np.sin(2 * np.pi * np.cumsum(chirp) * 0.5e-12))
    with pytest.raises(MeasurementError, match="still moving"):
        vco.hold_frequencies(time, value, VDD / 2, holds)


def test_hold_with_too_few_edges_raises():
    time, value = square([(0.0, 1e-9)], [3e9])
    with pytest.raises(MeasurementError, match="rising edges"):
        vco.hold_frequencies(time, value, VDD / 2, [(0.1e-9, 0.6e-9)])


def test_staircase_plan_gives_each_hold_its_cycles():
    begins, holds, stop = vco.staircase_plan([100e-12, 200e-12])
    first = (vco.STARTUP_CYCLES + vco.HOLD_SETTLE + vco.HOLD_CYCLES + 1) * 100e-12
    second = (vco.HOLD_SETTLE + vco.HOLD_CYCLES + 1) * 200e-12
    assert begins == pytest.approx([0.0, first])
    assert stop == pytest.approx(first + second)
    assert holds[1] == pytest.approx((stop - (vco.HOLD_CYCLES + 1) * 200e-12, stop))


@pytest.mark.parametrize("periods", [[], [100e-12, 0.0], [np.nan]])
def test_staircase_plan_refuses_bad_periods(periods):
    with pytest.raises(vco.BandTableError):
        vco.staircase_plan(periods)


def fake_staircase(failure, calls):
    def staircase(corner, folder, name, band, vctrls, periods, temp=None, step=None):
        calls.append((name, list(periods), step))
        if len(calls) == 1:
            raise failure
        return [1 / p for p in periods], [1e-4] * len(periods)
    return staircase


def test_band_table_runs_a_stopped_band_again_finer(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(vco, "staircase", fake_staircase(SimulationError("stopped"), calls))
    vco.band_table(Corner(), tmp_path, [0.2, 0.3], bands=[5], first=[300e-12, 250e-12])
    assert [c[0] for c in calls] == ["band05", "band05_fine"]
    assert calls[1][1] == calls[0][1]
    assert calls[1][2] == pytest.approx(vco.RETRY_STEP * calls[0][2])


def test_band_table_runs_a_short_band_again_longer(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(vco, "staircase", fake_staircase(MeasurementError("short"), calls))
    table, _ = vco.band_table(Corner(), tmp_path, [0.2, 0.3], bands=[5], first=[300e-12, 250e-12])
    assert [c[0] for c in calls] == ["band05", "band05_long"]
    assert calls[1][1] == pytest.approx([vco.RETRY_STRETCH * p for p in calls[0][1]])
    assert calls[1][2] == calls[0][2]
    assert table[5] == pytest.approx([1 / p for p in calls[1][1]])


# band search

PS = 1e-12
SHAPE = (1.12, 1.08, 1.0, 0.95, 0.93)


def ring_table(bands=range(vco.BANDS)):
    """Frequencies at the tt control points of a ring whose period grows 11.5 ps a code."""
    return {band: [1 / ((143 + 11.5 * band) * PS * scale) for scale in SHAPE] for band in bands}


def asked_search(table, target):
    asked = []

    def freq(band):
        asked.append(band)
        return table[band][2]

    return vco.search_band(freq, target), asked


def test_search_band_settles_on_the_nearer_of_the_pair():
    table = ring_table()
    band, asked = asked_search(table, blocks.LOCK_FREQUENCY)
    assert band == 9 and sorted(set(asked)) == [8, 9, 10, 12, 16]
    assert asked[:5] == [16, 8, 12, 10, 9]


@pytest.mark.parametrize("between, band", [(0.1, 8), (0.9, 9), (0.5, 8)])
def test_search_band_takes_either_band_of_the_pair(between, band):
    table = ring_table()
    target = table[8][2] + between * (table[9][2] - table[8][2])
    assert asked_search(table, target)[0] == band


def test_search_band_at_the_ends():
    table = ring_table()
    band, asked = asked_search(table, 1.1 * table[0][2])
    assert band == 0 and 0 in asked and 1 in asked
    assert asked_search(table, 0.9 * table[31][2])[0] == 31


def asked_margin(table, target, margin):
    return vco.margin_search(lambda band: table[band][2], target, margin)


def test_margin_search_without_a_margin_visits_what_search_band_visits():
    table = ring_table()
    for target in (blocks.LOCK_FREQUENCY, 3.2e9, 4.8e9, 1.1 * table[0][2], 0.9 * table[31][2]):
        _, asked = asked_search(table, target)
        assert sorted(asked_margin(table, target, 0.0)) == sorted(set(asked))


def test_margin_search_follows_a_close_trial_both_ways():
    table = ring_table()
    target = 1.01 * table[12][2]
    assert asked_margin(table, target, 0.0) == [16, 8, 12, 10, 11]
    assert asked_margin(table, target, 0.02) == [16, 8, 12, 10, 11, 14, 13]


def test_margin_search_at_the_ends():
    table = ring_table()
    assert asked_margin(table, 1.3 * table[5][2], 0.0) == [16, 8, 4, 2, 1, 0]
    assert asked_margin(table, 0.9 * table[31][2], 0.0) == [16, 24, 28, 30, 31]


def test_margin_record_serves_the_model_band_search_at_every_target():
    record = Blocks.load(CASE)
    record.ring = dataclasses.replace(record.ring, freq=ring_table(), vctrl=blocks.control_points(VDD))
    record.vdd = VDD
    for target in np.linspace(0.96 * ring_table()[31][2], 1.04 * ring_table()[0][2], 97):
        kept = asked_margin(record.ring.freq, target, blocks.SEARCH_MARGIN)
        part = dataclasses.replace(record, ring=dataclasses.replace(record.ring, freq={
            band: record.ring.freq[band] for band in kept}))
        nint = int(target // record.fref)
        frac = round((target / record.fref - nint) * 2 ** 20)
        assert linear.band_search(part, nint, frac) == linear.band_search(record, nint, frac)


@pytest.mark.parametrize("target, margin", [(0.0, 0.02), (4e9, -0.01), (4e9, 1.0)])
def test_margin_search_refuses_a_bad_target_or_margin(target, margin):
    with pytest.raises(vco.BandTableError):
        asked_margin(ring_table(), target, margin)


def test_margin_table_runs_each_band_once_over_several_targets(monkeypatch, tmp_path):
    table, calls = ring_table(), []
    monkeypatch.setattr(vco, "staircase", table_staircase(table, calls))
    vctrls = blocks.control_points(VDD)
    found, powers = vco.margin_table(Corner(), tmp_path, vctrls, 2, [blocks.LOCK_FREQUENCY, 4e9], 0.0, [0, 9])
    assert [name for name, _ in calls] == ["band16", "band08", "band12", "band10", "band09", "band00"]
    assert list(found) == [0, 8, 9, 10, 12, 16] and found[12] == table[12]
    assert powers[9] == [9e-6] * len(vctrls)


def test_margin_ring_record(monkeypatch, tmp_path):
    table = ring_table()
    monkeypatch.setattr(vco, "staircase", table_staircase(table, []))
    found = blocks.margin_ring(Corner(), tmp_path, [3.2e9, 4.8e9])
    search = {*asked_margin(table, 3.2e9, blocks.SEARCH_MARGIN), *asked_margin(table, 4.8e9, blocks.SEARCH_MARGIN)}
    assert sorted(found.freq) == sorted(search | {0}) and 0 not in search and 16 in search
    assert len(found.freq) < vco.BANDS
    assert found.drift_per_k == 0.0 and found.power_w == pytest.approx(16e-6)


def test_search_plan_of_the_first_band():
    expected, step = vco.search_plan({}, 16, 3)
    stretch = 1 + vco.BAND_STRETCH * 16
    assert expected == pytest.approx([vco.PLAN_MARGIN * stretch * vco.FIRST_PERIOD] * 3)
    assert step == pytest.approx(min(stretch * vco.FIRST_STEP, vco.STAIR_STEP_CAP))
    assert vco.search_plan({}, 0, 2) == (pytest.approx([vco.PLAN_MARGIN * vco.FIRST_PERIOD] * 2),
                                         vco.FIRST_STEP)


def test_search_plan_from_one_band_each_way():
    slower, _ = vco.search_plan({16: [300 * PS, 320 * PS]}, 24, 2)
    faster, step = vco.search_plan({16: [300 * PS, 320 * PS]}, 8, 2)
    up = (1 + 24 * vco.BAND_STRETCH) / (1 + 16 * vco.BAND_STRETCH)
    down = (1 + 8 * vco.BAND_STRETCH) / (1 + 16 * vco.BAND_STRETCH)
    assert slower == pytest.approx([vco.PLAN_MARGIN * up * p * PS for p in (300, 320)])
    assert faster == pytest.approx([vco.PLAN_MARGIN * down * p * PS for p in (300, 320)])
    assert step == pytest.approx(faster[0] / vco.PLANNED_STEPS_PER_CYCLE)


def test_search_plan_on_the_line_through_the_two_nearest_bands():
    measured = {0: [100 * PS], 8: [180 * PS], 16: [300 * PS]}
    assert vco.search_plan(measured, 10, 1)[0] == pytest.approx([vco.PLAN_MARGIN * 210 * PS])
    assert vco.search_plan(measured, 4, 1)[0] == pytest.approx([vco.PLAN_MARGIN * 140 * PS])
    assert vco.search_plan(measured, 20, 1)[0] == pytest.approx([vco.PLAN_MARGIN * 360 * PS])


@pytest.mark.parametrize("measured, points", [({8: [200 * PS, np.nan], 16: [300 * PS, 330 * PS]}, 2),
                                              ({8: [200 * PS], 16: [-300 * PS]}, 1),
                                              ({8: [200 * PS, 210 * PS]}, 3)])
def test_search_plan_refuses_garbled_periods(measured, points):
    with pytest.raises(vco.BandTableError):
        vco.search_plan(measured, 12, points)


def table_staircase(table, calls):
    """A staircase that gives TABLE's band, and fails a plan shorter than the band's periods."""
    def staircase(corner, folder, name, band, vctrls, periods, temp=None, step=None):
        calls.append((name, band))
        if any(p < 1 / f for p, f in zip(periods, table[band])):
            raise MeasurementError("short")
        return list(table[band]), [1e-6 * band] * len(periods)
    return staircase


def test_searched_table_runs_the_visited_bands_alone_and_on_plan(monkeypatch, tmp_path):
    table, calls = ring_table(), []
    monkeypatch.setattr(vco, "staircase", table_staircase(table, calls))
    vctrls = blocks.control_points(VDD)
    band, found, powers = vco.searched_table(Corner(), tmp_path, vctrls, 2, blocks.LOCK_FREQUENCY)
    assert band == 9
    assert calls == [("band16", 16), ("band08", 8), ("band12", 12), ("band10", 10), ("band09", 9)]
    assert found == {b: table[b] for b in (8, 9, 10, 12, 16)}
    assert powers[12] == [12e-6] * len(vctrls)


def test_searched_ring_record(monkeypatch, tmp_path):
    table = ring_table()
    monkeypatch.setattr(vco, "staircase", table_staircase(table, []))
    found = blocks.searched_ring(Corner(), tmp_path, blocks.LOCK_FREQUENCY)
    assert found.vctrl == blocks.control_points(VDD) and sorted(found.freq) == [8, 9, 10, 12, 16]
    assert found.drift_per_k == 0.0 and found.power_w == pytest.approx(16e-6)


def test_control_points_of_tt():
    assert blocks.control_points(0.7) == pytest.approx([0.15, 0.21, 0.35, 0.455, 0.5])


def test_control_points_merge_a_repeated_voltage():
    # 0.65 vdd lands on the window's top
    assert blocks.control_points(0.5 / 0.65) == pytest.approx([0.15, 0.2308, 0.3846, 0.5])


# drift

def test_drift_of_a_ring_that_speeds_up_when_hot():
    cold = [3.0e9, 4.0e9]
    hot = [3.0e9 * 1.02, 4.0e9 * 0.99]
    drift = blocks.drift_per_kelvin(cold, 25.0, hot, 45.0)
    assert drift == pytest.approx([0.001, -0.0005])


def test_drift_keeps_its_sign_from_the_colder_side():
    hot = [3.0e9, 4.0e9]
    cold = [3.0e9 / 1.02, 4.0e9 / 0.99]
    drift = blocks.drift_per_kelvin(hot, 125.0, cold, 105.0)
    assert drift[0] > 0 and drift[1] < 0
    assert drift == pytest.approx([(1 - 1 / 1.02) / 20, (1 - 1 / 0.99) / 20])


@pytest.mark.parametrize("other, other_temp", [([3e9], 45.0), ([3e9, 4e9], 25.0),
                                               ([3e9, 0.0], 45.0), ([3e9, np.nan], 45.0)])
def test_drift_refuses_bad_input(other, other_temp):
    with pytest.raises(MeasurementError):
        blocks.drift_per_kelvin([3e9, 4e9], 25.0, other, other_temp)


def test_drift_temperature_stays_inside_the_range():
    assert blocks.drift_temperature(25.0) == 45.0
    assert blocks.drift_temperature(-40.0) == -20.0
    assert blocks.drift_temperature(125.0) == 105.0


# pump

def test_trim_step_of_a_known_ladder():
    codes = list(range(32))
    currents = [50e-6 * (24 + code) / 40 for code in codes]
    assert pump.trim_step(codes, currents, 16) == pytest.approx(1 / 40)


@pytest.mark.parametrize("codes, currents", [([0, 1], [1e-6, 2e-6]), ([16], [1e-6]),
                                             ([15, 16], [1e-6, np.nan]), ([15, 16], [1e-6, 0.0])])
def test_trim_step_refuses_bad_input(codes, currents):
    with pytest.raises(MeasurementError):
        pump.trim_step(codes, currents, 16)


def test_pump_currents_read_from_the_log(monkeypatch, tmp_path):
    monkeypatch.setattr(pump, "run", lambda *args: "up = 5.1e-05\ndn16 = -4.9e-05\n")
    found = pump.currents(Corner(), "cells.spice", tmp_path, "seed1", 0.325, blocks.pump_cases())
    assert found == {"up": pytest.approx(51e-6), "dn16": pytest.approx(-49e-6)}


def test_pump_currents_missing_from_the_log_raise(monkeypatch, tmp_path):
    monkeypatch.setattr(pump, "run", lambda *args: "up = 5.1e-05\n")
    with pytest.raises(SimulationError, match="dn16"):
        pump.currents(Corner(), "cells.spice", tmp_path, "seed1", 0.325, blocks.pump_cases())


def test_pump_currents_after_a_singular_matrix_come_from_the_shunted_run(monkeypatch, tmp_path):
    logs = {"seed1": "Warning: singular matrix: check nodes a and b\nup = 3.1\ndn16 = -4.9e-05\n",
            "seed1_shunt": "up = 5.1e-05\ndn16 = -4.9e-05\n"}
    monkeypatch.setattr(pump, "run", lambda text, folder, name: logs[name])
    found = pump.currents(Corner(), "cells.spice", tmp_path, "seed1", 0.325, blocks.pump_cases())
    assert found["up"] == pytest.approx(51e-6)


def test_pump_currents_singular_twice_raise(monkeypatch, tmp_path):
    monkeypatch.setattr(pump, "run", lambda *args: "Warning: singular matrix\nup = 3.1\ndn16 = -4.9e-05\n")
    with pytest.raises(SimulationError, match="singular"):
        pump.currents(Corner(), "cells.spice", tmp_path, "seed1", 0.325, blocks.pump_cases())


def test_worst_seed_in_either_direction():
    up = {1: 50e-6, 2: 60e-6, 3: 50e-6}
    dn = {1: 49e-6, 2: 50e-6, 3: 45e-6}
    assert blocks.worst_seed(up, dn) == 2
    assert blocks.worst_seed(dn, up) == 2
    assert blocks.worst_seed({1: 50e-6, 2: 40e-6}, {1: 49e-6, 2: 50e-6}) == 2


def test_worst_seed_refuses_unequal_seeds():
    with pytest.raises(MeasurementError):
        blocks.worst_seed({1: 50e-6}, {2: 50e-6})


# sense offset

def sense_run(flip_ps, vdd=VDD):
    """A stand-in for ngspice that writes a sense flip-flop flipping at FLIP_PS."""
    def run(text, folder, name):
        times = []
        for line in text.splitlines():
            if line.startswith("vdiv"):
                times = [float(p[:-1]) * 1e-12 for p in line.split("(")[1].split()[0::2] if p.endswith("p")]
        div_edges = [time + pfd.EDGE / 2 for time in times[0::4]]
        ref_edges = [pfd.SENSE_PERIOD / 4 + k * pfd.SENSE_PERIOD for k in range(len(div_edges))]
        time = np.arange(0.0, len(ref_edges) * pfd.SENSE_PERIOD, 5e-12)
        sense = np.zeros(time.size)
        for ref, edge in zip(ref_edges, div_edges):
            offset = (edge - ref) * 1e12
            sense[time >= ref + 50e-12] = vdd if offset < flip_ps else 0.0
        columns = [time if k % 2 == 0 else sense for k in range(2 * len(pfd.SIGNALS))]
        np.savetxt(folder / f"{name}.dat", np.column_stack(columns))
        return ""
    return run


@pytest.mark.parametrize("flip", [-7.1, 3.3])
def test_sense_offset_of_a_known_flip(monkeypatch, tmp_path, flip):
    monkeypatch.setattr(pfd, "run", sense_run(flip))
    found = pfd.sense_offset(Corner(), tmp_path)
    assert found == pytest.approx(flip * 1e-12, abs=pfd.SENSE_FINE / 2 * 1e-12)


def test_sense_that_never_flips_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(pfd, "run", sense_run(100.0))
    with pytest.raises(MeasurementError):
        pfd.sense_offset(Corner(), tmp_path)


def test_sense_runs_the_netlist_it_is_given(monkeypatch, tmp_path):
    decks = []
    flip = sense_run(3.3)
    monkeypatch.setattr(pfd, "run", lambda text, folder, name: decks.append(text) or flip(text, folder, name))
    pfd.sense_offset(Corner(), tmp_path, netlist=tmp_path / "cells_seed4.spice")
    assert len(decks) == 2
    assert all(f".include {tmp_path / 'cells_seed4.spice'}\n" in deck and ".include cells.spice" not in deck
               and " 0 2p uic\n" in deck for deck in decks)


def test_sense_missing_data_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(pfd, "run", lambda *args: "")
    with pytest.raises(SimulationError, match="no data"):
        pfd.sense_offset(Corner(), tmp_path)


# filter

LF = """.subckt lf vctrl vss vdd pre0 pre1
R1 vctrl c1_top {4k*rscale}
C1 c1_top vss {36p*cscale}
C2 vctrl vss {2.8p*cscale}
R2 ladder_top tap65 {1.32k*rscale}
Cwire_c1_top c1_top vss {cwire}
.ends
"""


def test_filter_values_with_passive_scales():
    r, c1, c2 = pump.filter_values(LF, 1.2, 0.8)
    assert (r, c1, c2) == pytest.approx((4.8e3, 28.8e-12, 2.24e-12))


def test_filter_values_with_the_resistor_drawn_backwards():
    text = LF.replace("R1 vctrl c1_top", "R1 c1_top vctrl")
    assert pump.filter_values(text, 1.0, 1.0) == pytest.approx((4e3, 36e-12, 2.8e-12))


@pytest.mark.parametrize("old, new", [("C2 vctrl vss {2.8p*cscale}\n", ""),
                                      ("{36p*cscale}", "{36p*kscale}"),
                                      ("{4k*rscale}", "{four*rscale}"),
                                      (".subckt lf", ".subckt filter")])
def test_filter_values_refuse_a_garbled_cell(old, new):
    with pytest.raises(MeasurementError):
        pump.filter_values(LF.replace(old, new), 1.0, 1.0)


@pytest.mark.parametrize("text, value", [("4k", 4e3), ("36p", 36e-12), ("2.8e-12", 2.8e-12),
                                         ("1meg", 1e6), ("15", 15.0)])
def test_spice_numbers(text, value):
    assert pump.spice_number(text) == pytest.approx(value)


# PFD timing

def timing_rows(up_flip, dn_flip, calls, fine_flipped=False, steps=None):
    """pfd.timing_rows with wide set past UP_FLIP and DN_FLIP ps, each cycle's pulse the
    offset plus an 86 ps overlap, the (name, offsets, period) of each deck asked for, and
    its largest time step in STEPS."""
    steps = [] if steps is None else steps

    def rows(corner, folder, name, offsets, period, max_step=pfd.MAX_STEP):
        calls.append((name, list(offsets), period))
        steps.append(max_step)
        found = []
        for x in offsets:
            wide = abs(x) > (up_flip if x > 0 else dn_flip) if x else False
            if fine_flipped and name == "timing_fine":
                wide = not wide
            found.append({"offset": x, "up": 86.0 + max(x, 0.0), "dn": 86.0 + max(-x, 0.0), "wide": wide})
        return found
    return rows


def test_timing_search_finds_the_threshold_of_the_whole_sweep(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(pfd, "timing_rows", timing_rows(144.7, 151.0, calls))
    found = pfd.timing_search(Corner(), tmp_path, 2e-9)
    assert found == pytest.approx((86e-12, 145e-12))
    assert calls[0] == ("timing_coarse", [0.0] * 4 + [40.0 * k for k in range(1, 9)]
                        + [-40.0 * k for k in range(1, 9)], 2e-9)
    assert calls[1] == ("timing_fine", [130.0, 140.0, 150.0, -130.0, -140.0, -150.0], 2e-9)
    assert pfd.timing(Corner(), tmp_path, 2e-9) == pytest.approx(found)


def test_timing_search_steps_both_decks_as_told(monkeypatch, tmp_path):
    steps = []
    monkeypatch.setattr(pfd, "timing_rows", timing_rows(144.7, 151.0, [], steps=steps))
    pfd.timing_search(Corner(), tmp_path)
    pfd.timing_search(Corner(), tmp_path, pfd.PERIOD, 4e-12)
    assert steps == [2e-12, 2e-12, 4e-12, 4e-12]


def test_pfd_deck_steps_as_told_and_keeps_only_what_it_writes():
    corner = Corner()
    text, _, _ = pfd.deck(corner, [0.0, 20.0], "case")
    assert ".tran 0.5p 8000.0p 0 2p\n" in text
    written = text.split("wrdata case.dat ")[1].splitlines()[0]
    assert f".save {written}\n" in text and "i(vdd)" in written
    text, _, _ = pfd.deck(corner, [0.0, 20.0], "case", max_step=4e-12, uic=True)
    assert ".tran 0.5p 8000.0p 0 4p uic\n" in text


def test_timing_search_takes_the_smaller_side(monkeypatch, tmp_path):
    monkeypatch.setattr(pfd, "timing_rows", timing_rows(214.0, 93.0, []))
    assert pfd.timing_search(Corner(), tmp_path) == pytest.approx((86e-12, 95e-12))


def test_timing_search_refuses_a_fine_deck_that_disagrees(monkeypatch, tmp_path):
    monkeypatch.setattr(pfd, "timing_rows", timing_rows(144.7, 151.0, [], fine_flipped=True))
    with pytest.raises(MeasurementError, match="changes"):
        pfd.timing_search(Corner(), tmp_path)


def test_timing_search_without_a_flip_raises_before_the_fine_deck(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(pfd, "timing_rows", timing_rows(400.0, 151.0, calls))
    with pytest.raises(MeasurementError, match="changes 0 times"):
        pfd.timing_search(Corner(), tmp_path)
    assert [name for name, _, _ in calls] == ["timing_coarse"]


# record

def test_dtc_codes_hold_what_the_transfer_needs():
    codes = blocks.dtc_codes()
    assert len(codes) == len(set(codes)) == 16 + len(dtc.SPAN_CODES)
    dtc.transfer({code: code * 1.5e-12 for code in codes})


def test_reach_codes_of_a_known_line():
    codes = sorted(blocks.dtc_codes())
    delay = [100e-12 + 2e-12 * code for code in codes]
    reach = blocks.reach_codes(codes, delay, span=500e-12)
    assert reach == [code for code in blocks.dtc_codes() if code <= 255 or code == dtc.FULL]
    assert reach[:3] == [0, dtc.FULL, 1]
    assert blocks.reach_codes(codes, delay, span=2100e-12) == blocks.dtc_codes()


@pytest.mark.parametrize("codes, delay", [
    ([], []),
    ([0, 1, 2], [1e-10, 2e-10]),
    ([1, 2, 4], [1e-10, 2e-10, 3e-10]),
    ([0, 2, 1], [1e-10, 2e-10, 3e-10]),
    ([0, 1, 2], [1e-10, np.nan, 3e-10]),
])
def test_reach_codes_refuse_garbled_curves(codes, delay):
    with pytest.raises(MeasurementError):
        blocks.reach_codes(codes, delay)


@pytest.mark.parametrize("step, last", [(1.7e-12, 448), (3.4e-12, 288)])
def test_loop_codes_of_a_known_line(step, last):
    # the loop's fit ends at 2/(N*fref*step) + 128: 416.7 at 1.7 ps and 272.4 at 3.4 ps
    codes = blocks.loop_codes(150e-12, 150e-12 + dtc.FULL * step)
    assert codes == [code for code in blocks.dtc_codes() if code <= last or code == dtc.FULL]
    assert codes[:3] == [0, dtc.FULL, 1]


@pytest.mark.parametrize("zero, full", [(150e-12, 140e-12), (150e-12, 150e-12), (150e-12, np.nan)])
def test_loop_codes_refuse_a_line_that_does_not_rise(zero, full):
    with pytest.raises(MeasurementError):
        blocks.loop_codes(zero, full)


def test_loop_dtc_runs_the_ends_then_the_codes_they_place(monkeypatch, tmp_path):
    runs = []

    def dtc_delays(corner, folder, seed=None, codes=None, pace=None):
        runs.append((folder.name, seed, list(codes), pace))
        return sorted(codes), [150e-12 + 1.7e-12 * code for code in sorted(codes)]

    monkeypatch.setattr(blocks, "dtc_delays", dtc_delays)
    codes, delay = blocks.loop_dtc(Corner(), tmp_path)
    kept = blocks.loop_codes(150e-12, 150e-12 + 1.7e-12 * dtc.FULL)
    assert runs == [("ends", None, [0, dtc.FULL], None), ("reach", None, kept, None)]
    assert codes == sorted(kept) and delay[-1] == pytest.approx(150e-12 + 1.7e-12 * dtc.FULL)


def test_cut_delay_line_needs_a_rising_curve_to_the_full_code():
    codes = [0, 1, 2, 4, dtc.FULL]
    delay = [100e-12 + 2e-12 * code for code in codes]
    line = blocks.delay_line(codes, delay, {101: delay}, whole=False)
    assert line.codes == codes and line.seeds == {101: delay}
    with pytest.raises(MeasurementError):
        blocks.delay_line(codes, delay, {101: delay[::-1]}, whole=False)
    with pytest.raises(MeasurementError):
        blocks.delay_line(codes[:-1], delay[:-1], {}, whole=False)
    with pytest.raises(MeasurementError):
        blocks.delay_line(codes, delay, {})


CASE = Path(__file__).parent / "cases" / "blocks_tt.json"


def test_saved_record_loads_with_its_added_fields(tmp_path):
    blocks_tt = Blocks.load(CASE)
    path = tmp_path / "again.json"
    blocks_tt.save(path)
    again = Blocks.load(path)
    assert again == blocks_tt
    assert len(again.pump.trim_a) == 32 and again.pump.held_v > 0 and again.divider.frequency_hz > 0
    assert len(again.ring.freq) == vco.BANDS


def test_garbled_record_raises(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text(CASE.read_text().replace('"ring"', '"rung"'))
    with pytest.raises(BlocksError):
        Blocks.load(path)


# the block runs

CELLS = ".subckt cp a b\nN1 a b 0 0 nmos_rvt\n.ends\n.subckt pfd a\nN2 a 0 0 0 nmos_rvt\n.ends\n"


def fake_runs(monkeypatch, tmp_path, record):
    """Block runs that give RECORD's parts, one after another in this process, and the
    (part, seed, netlist) of each run asked for."""
    corner = Corner()
    corner.netlist = tmp_path / "cells.spice"
    corner.netlist.write_text(CELLS)
    asked = []

    def dtc_delays(corner, folder, seed=None, codes=None, pace=None):
        asked.append(("dtc", seed, codes and tuple(codes)))
        if pace is not None:
            asked.append(("pace", seed, pace))
        delay = dict(zip(record.dtc.codes, record.dtc.seeds.get(seed, record.dtc.delay)))
        return sorted(codes or delay), [delay[code] for code in sorted(codes or delay)]

    def charge_pump(corner, folder, netlists, trims=blocks.TRIM_CODES):
        asked.extend(("pump", seed, netlist.name) for seed, netlist in netlists.items())
        asked.append(("trims", None, tuple(trims)))
        return dataclasses.replace(record.pump, up_a={s: 5e-5 for s in netlists},
                                   dn_a={s: 5e-5 for s in netlists}, sense_offset_s=0.0)

    def sense_offset(corner, folder, netlist=None, name="sense", max_step=pfd.MAX_STEP):
        asked.append(("sense", folder.name, netlist and netlist.name))
        if max_step != pfd.MAX_STEP:
            asked.append(("sense step", folder.name, max_step))
        return -7e-12 if netlist is None else int(netlist.stem.removeprefix("cells_seed")) * 1e-12

    def pfd_timing(corner, folder, period=pfd.PERIOD):
        asked.append(("pfd", None, period))
        return 86e-12, 150e-12

    def pfd_search(corner, folder, period=pfd.PERIOD, max_step=pfd.MAX_STEP):
        asked.append(("pfd search", max_step, period))
        return 86.1e-12, 150e-12

    def searched_ring(corner, folder, target):
        asked.append(("ring", None, target))
        return dataclasses.replace(record.ring, freq={b: record.ring.freq[b] for b in (8, 9, 10, 12, 16)})

    def margin_ring(corner, folder, targets):
        asked.append(("ring words", None, tuple(targets)))
        return dataclasses.replace(record.ring, freq={b: record.ring.freq[b] for b in range(4, 17)})

    def reset_overlap(corner, folder, netlist=None):
        asked.append(("overlap", folder.name, netlist and netlist.name))
        return 80e-12 + int(netlist.stem.removeprefix("cells_seed")) * 1e-12

    def sense_with_overlap(corner, folder, netlist=None):
        asked.append(("sense and overlap", folder.name, netlist and netlist.name))
        return sense_offset(corner, folder, netlist), 79e-12 + int(netlist.stem.removeprefix("cells_seed")) * 1e-12

    class Here:
        def __init__(self, function, *args):
            self.value = function(*args)

        def result(self):
            return self.value

        def stop(self):
            pass

    def in_turn(calls, workers):
        return {key: function(*args) for key, (function, *args) in calls.items()}

    monkeypatch.setattr(blocks, "Worker", Here)
    monkeypatch.setattr(blocks, "run_all", in_turn)
    monkeypatch.setattr(blocks, "ring", lambda corner, folder: record.ring)
    monkeypatch.setattr(blocks, "searched_ring", searched_ring)
    monkeypatch.setattr(blocks, "margin_ring", margin_ring)
    monkeypatch.setattr(blocks, "dtc_delays", dtc_delays)
    monkeypatch.setattr(blocks, "charge_pump", charge_pump)
    monkeypatch.setattr(blocks, "compliance", lambda corner, folder: [0.034, 0.658])
    monkeypatch.setattr(blocks, "loop_filter", lambda corner, folder: record.filter)
    monkeypatch.setattr(blocks, "divider", lambda corner, folder: record.divider)
    monkeypatch.setattr(pfd, "sense_offset", sense_offset)
    monkeypatch.setattr(pfd, "timing", pfd_timing)
    monkeypatch.setattr(pfd, "timing_search", pfd_search)
    monkeypatch.setattr(pfd, "reset_overlap", reset_overlap)
    monkeypatch.setattr(pfd, "sense_with_overlap", sense_with_overlap)
    monkeypatch.setattr(pfd, "pre_hold", lambda corner, folder: (True, 0.0))
    return corner, asked


def test_block_record_holds_every_seed_and_the_new_parts(monkeypatch, tmp_path):
    record = Blocks.load(CASE)
    record.dtc.seeds = {seed: [d + seed * 1e-15 for d in record.dtc.delay] for seed in blocks.DTC_SEEDS}
    corner, asked = fake_runs(monkeypatch, tmp_path, record)
    found = blocks.measure(corner, tmp_path)
    assert found.dtc.seeds == record.dtc.seeds and len(found.dtc.seeds) == 10
    assert found.dtc.delay == record.dtc.delay
    assert sorted(found.pump.up_a) == list(blocks.PUMP_SEEDS)
    assert found.pump.sense_s == {seed: pytest.approx(seed * 1e-12) for seed in range(1, 11)}
    assert found.pump.sense_offset_s == -7e-12
    assert found.pump.compliance_v == [0.034, 0.658]
    assert (found.pfd.overlap_s, found.pfd.wide_s, found.pfd.pre_held) == (86e-12, 150e-12, True)
    senses = {folder: netlist for part, folder, netlist in asked if part == "sense"}
    assert senses == {"nominal": None} | {f"seed{seed}": f"cells_seed{seed}.spice" for seed in range(1, 11)}
    assert ("pfd", None, pfd.PERIOD) in asked and ("trims", None, tuple(range(32))) in asked
    assert found.ring == record.ring


def test_loop_record_leaves_out_what_the_loop_does_not_read(monkeypatch, tmp_path):
    record = Blocks.load(CASE)
    corner, asked = fake_runs(monkeypatch, tmp_path, record)
    found = blocks.loop_measure(corner, tmp_path)
    delay = dict(zip(record.dtc.codes, record.dtc.delay))
    kept = blocks.loop_codes(delay[0], delay[dtc.FULL])
    assert 416 in kept and 480 not in kept and len(kept) < len(record.dtc.codes)
    assert sorted(asked, key=str) == [("dtc", None, (0, dtc.FULL)), ("dtc", None, tuple(kept)),
                                      ("pfd search", pfd.MAX_STEP, pfd.PERIOD), ("pump", 1, "cells_seed1.spice"),
                                      ("ring", None, blocks.LOCK_FREQUENCY), ("trims", None, (15, 16, 17))]
    assert sorted(found.ring.freq) == [8, 9, 10, 12, 16]
    assert found.dtc.codes == sorted(kept) and found.dtc.delay == [delay[code] for code in sorted(kept)]
    assert not found.dtc.seeds
    assert found.pump.sense_offset_s == 0.0 and not found.pump.sense_s
    assert (found.pfd.overlap_s, found.pfd.wide_s) == (86.1e-12, 150e-12) and found.pump.compliance_v


def test_model_record_leaves_out_what_the_model_does_not_read(monkeypatch, tmp_path):
    record = Blocks.load(CASE)
    corner, asked = fake_runs(monkeypatch, tmp_path, record)

    def margin_ring(corner, folder, targets):
        asked.append(("bands", None, tuple(targets)))
        return dataclasses.replace(record.ring, freq={b: record.ring.freq[b] for b in (0, 8, 9, 10, 12, 16)})

    monkeypatch.setattr(blocks, "margin_ring", margin_ring)
    found = blocks.model_measure(corner, tmp_path, [3.2e9, 4.8e9])
    delay = dict(zip(record.dtc.codes, record.dtc.delay))
    kept = blocks.loop_codes(delay[0], delay[dtc.FULL])
    assert sorted(asked, key=str) == [("bands", None, (3.2e9, 4.8e9)), ("dtc", None, (0, dtc.FULL)),
                                      ("dtc", None, tuple(kept)), ("pfd search", 3e-12, pfd.PERIOD),
                                      ("pump", 1, "cells_seed1.spice"), ("sense step", "nominal", 3e-12),
                                      ("sense", "nominal", None), ("trims", None, tuple(blocks.TRIM_CODES))]
    assert sorted(found.ring.freq) == [0, 8, 9, 10, 12, 16] and found.dtc.codes == sorted(kept)
    assert found.pump.sense_offset_s == -7e-12 and not found.pump.sense_s and not found.dtc.seeds
    assert found.pfd.overlap_s == 86.1e-12 and found.pump.compliance_v


def test_pfd_step_needs_the_search(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(pfd, "timing_search", lambda corner, folder, period, step: tried.append(step) or (1, 2))
    assert blocks.pfd_timing(Corner(), tmp_path, search=True, max_step=4e-12) == (1, 2) and tried == [4e-12]
    with pytest.raises(ValueError):
        blocks.pfd_timing(Corner(), tmp_path, max_step=4e-12)


@pytest.mark.parametrize("error", [SimulationError("timing: ngspice failed: Timestep too small"),
                                   MeasurementError("decision changes 3 times, not once")])
def test_pfd_search_at_its_own_step_runs_again_at_the_deck_step(monkeypatch, tmp_path, error):
    tried = []

    def search(corner, folder, period, max_step=pfd.MAX_STEP):
        tried.append((folder.name, max_step))
        if max_step != pfd.MAX_STEP:
            raise error
        return 86e-12, 150e-12

    monkeypatch.setattr(pfd, "timing_search", search)
    assert blocks.pfd_timing(Corner(), tmp_path, search=True, max_step=4e-12) == (86e-12, 150e-12)
    assert tried == [("4ns_4ps", 4e-12), ("4ns", pfd.MAX_STEP)]


def test_sense_at_its_own_step_runs_again_at_the_deck_step(monkeypatch, tmp_path):
    tried = []

    def sense_offset(corner, folder, netlist=None, name="sense", max_step=pfd.MAX_STEP):
        tried.append((name, netlist, max_step))
        if max_step != pfd.MAX_STEP and netlist == "cells_seed2.spice":
            raise SimulationError("sense: ngspice failed: Timestep too small")
        return -7e-12

    monkeypatch.setattr(pfd, "sense_offset", sense_offset)
    assert blocks.sense_run(Corner(), tmp_path, None, 4e-12) == -7e-12
    assert blocks.sense_run(Corner(), tmp_path, "cells_seed2.spice", 4e-12) == -7e-12
    assert blocks.sense_run(Corner(), tmp_path) == -7e-12
    assert tried == [("sense_4ps", None, 4e-12), ("sense_4ps", "cells_seed2.spice", 4e-12),
                     ("sense", "cells_seed2.spice", pfd.MAX_STEP), ("sense", None, pfd.MAX_STEP)]


LMS_WORDS = (3.2e9, 4.075e9, 4.8e9)


def test_lms_record_holds_the_ten_dies_at_the_codes_they_reach(monkeypatch, tmp_path):
    record = Blocks.load(CASE)
    record.dtc.seeds = {seed: [d + seed * 1e-15 for d in record.dtc.delay] for seed in blocks.DTC_SEEDS}
    corner, asked = fake_runs(monkeypatch, tmp_path, record)
    found = blocks.lms_measure(corner, tmp_path, LMS_WORDS)
    reach = blocks.reach_codes(record.dtc.codes, record.dtc.delay)
    assert dtc.FULL in reach and 640 not in reach and len(reach) < len(record.dtc.codes)
    assert found.dtc.codes == sorted(reach)
    kept = [record.dtc.codes.index(code) for code in found.dtc.codes]
    assert found.dtc.delay == [record.dtc.delay[i] for i in kept]
    assert found.dtc.seeds == {seed: [delay[i] for i in kept] for seed, delay in record.dtc.seeds.items()}
    dtc_runs = [(seed, codes) for part, seed, codes in asked if part == "dtc"]
    assert dtc_runs[:2] == [(None, (0, dtc.FULL)), (None, None)]
    assert dict(dtc_runs[2:]) == {seed: tuple(reach) for seed in blocks.DTC_SEEDS}
    paces = {seed: pace for part, seed, pace in asked if part == "pace"}
    assert {seed: pace for seed, pace in paces.items() if seed} == {
        seed: dict(zip(record.dtc.codes, record.dtc.delay)) for seed in blocks.DTC_SEEDS}

    # the nominal sweep paced by the line through its two ends
    zero, full = record.dtc.delay[0], record.dtc.delay[-1]
    assert paces[None] == pytest.approx({code: zero + code * (full - zero) / dtc.FULL
                                         for code in blocks.dtc_codes()})
    assert sorted(found.pump.up_a) == sorted(found.pump.sense_s) == list(range(1, 11))
    assert found.pfd.overlap_seeds == {seed: pytest.approx(79e-12 + seed * 1e-12) for seed in range(1, 11)}
    assert (found.pfd.overlap_s, found.pfd.wide_s) == (86e-12, 150e-12)
    assert ("pfd", None, 2e-9) in asked and ("trims", None, tuple(range(32))) in asked

    # each seed's overlap from its sense decks, and no overlap run of its own
    merged = {folder: netlist for part, folder, netlist in asked if part == "sense and overlap"}
    assert merged == {f"seed{seed}": f"cells_seed{seed}.spice" for seed in range(1, 11)}
    assert not [run for run in asked if run[0] == "overlap"]
    assert found.pump.compliance_v == [0.034, 0.658]

    # no nominal sense run, and the ring at the dies' words alone
    senses = {folder: netlist for part, folder, netlist in asked if part == "sense"}
    assert senses == {f"seed{seed}": f"cells_seed{seed}.spice" for seed in range(1, 11)}
    assert found.pump.sense_offset_s == 0.0
    assert ("ring words", None, LMS_WORDS) in asked and sorted(found.ring.freq) == list(range(4, 17))


def test_line_paced_dtc_runs_its_ends_first(monkeypatch, tmp_path):
    runs = fake_simulate(monkeypatch)
    codes, delay = blocks.line_paced_dtc(Corner(), tmp_path)
    assert codes == sorted(blocks.dtc_codes()) and delay == pytest.approx([code * 1e-12 for code in codes])
    assert [(folder, pace is None) for folder, _, pace in runs] == [("nominal_3ps", True), ("nominal_paced_3ps", False)]
    assert runs[1][2] == pytest.approx({code: code * 1e-12 for code in blocks.dtc_codes()})


def test_line_paced_dtc_too_slow_runs_on_full_cycles(monkeypatch, tmp_path):
    runs = fake_simulate(monkeypatch, MeasurementError("cycle 9: 0 rising edges of out"))
    codes, _ = blocks.line_paced_dtc(Corner(), tmp_path)
    assert codes == sorted(blocks.dtc_codes())
    assert [folder for folder, _, _ in runs] == ["nominal_3ps", "nominal_paced_3ps", "nominal_3ps"]
    assert runs[-1][2] is None


def test_paced_nominal_needs_paced_seeds(monkeypatch, tmp_path):
    corner, _ = fake_runs(monkeypatch, tmp_path, Blocks.load(CASE))
    with pytest.raises(ValueError, match="paced seeds"):
        blocks.measure_blocks(corner, tmp_path, dtc_reach=blocks.DTC_REACH, dtc_line_pace=True)


def test_paced_dtc_needs_the_reach(monkeypatch, tmp_path):
    corner, _ = fake_runs(monkeypatch, tmp_path, Blocks.load(CASE))
    with pytest.raises(ValueError, match="reach"):
        blocks.measure_blocks(corner, tmp_path, dtc_pace=True)


@pytest.mark.parametrize("options", [{}, {"dtc_seeds": (), "dtc_reach": blocks.DTC_REACH}])
def test_loop_dtc_curve_takes_no_seeds(monkeypatch, tmp_path, options):
    corner, _ = fake_runs(monkeypatch, tmp_path, Blocks.load(CASE))
    with pytest.raises(ValueError, match="no seeds"):
        blocks.measure_blocks(corner, tmp_path, dtc_loop=True, **options)


def fake_simulate(monkeypatch, slow=None):
    """dtc.simulate that gives each code 1 ps per unit as its delay, and fails every paced
    run with SLOW, the (folder, max step, pace) of each run asked for."""
    runs = []

    def simulate(corner, folder, codes, seed=None, name="dtc", max_step=dtc.MAX_STEP, pace=None):
        runs.append((folder.name, max_step, pace))
        if pace is not None and slow is not None:
            raise slow
        return np.array(codes) * 1e-12, None, None

    monkeypatch.setattr(dtc, "simulate", simulate)
    return runs


def test_paced_dtc_run_gives_the_delays_of_its_codes(monkeypatch, tmp_path):
    runs = fake_simulate(monkeypatch)
    pace = {0: 1e-10, 4: 2e-10, 2: 3e-10}
    assert blocks.dtc_delays(Corner(), tmp_path, 101, [0, 4, 2], pace) == ([0, 2, 4], [0.0, 2e-12, 4e-12])
    assert runs == [("seed101_paced_3ps", 3e-12, pace)]


def test_seed_too_slow_for_its_paced_cycles_runs_again_on_full_cycles(monkeypatch, tmp_path):
    runs = fake_simulate(monkeypatch, MeasurementError("cycle 4: 0 rising edges of out"))
    found = blocks.dtc_delays(Corner(), tmp_path, 101, [0, 4, 2], {0: 1e-10, 4: 2e-10, 2: 3e-10})
    assert found == ([0, 2, 4], [0.0, 2e-12, 4e-12])
    assert [folder for folder, _, _ in runs] == ["seed101_paced_3ps", "seed101_3ps"]
    assert runs[-1][2] is None


def test_paced_dtc_run_refuses_a_curve_without_its_codes(monkeypatch, tmp_path):
    def simulate(corner, folder, codes, seed=None, name="dtc", max_step=dtc.MAX_STEP, pace=None):
        if pace is not None:
            dtc.paced_periods(dtc.code_sequence(codes), pace)
        return np.array(codes) * 1e-12, None, None

    monkeypatch.setattr(dtc, "simulate", simulate)
    with pytest.raises(ValueError, match="code 4"):
        blocks.dtc_delays(Corner(), tmp_path, 101, [0, 4], {0: 1e-10})


def test_unpaced_dtc_run_keeps_its_measurement_error(monkeypatch, tmp_path):
    def late(*args, **kwargs):
        raise MeasurementError("cycle 4: 0 rising edges of out")

    monkeypatch.setattr(dtc, "simulate", late)
    with pytest.raises(MeasurementError, match="cycle 4"):
        blocks.dtc_delays(Corner(), tmp_path, 101, [0, 4, 2])


def test_paced_dtc_run_goes_again_at_the_finer_step(monkeypatch, tmp_path):
    runs = fake_simulate(monkeypatch, SimulationError("dtc: ngspice failed: Timestep too small"))
    with pytest.raises(SimulationError, match="Timestep"):
        blocks.dtc_delays(Corner(), tmp_path, 101, [0, 4], {0: 1e-10, 4: 2e-10})
    assert [(folder, step) for folder, step, _ in runs] == [("seed101_paced_3ps", 3e-12),
                                                            ("seed101_paced_2ps", 2e-12)]


def test_pfd_timing_runs_again_at_the_next_period(monkeypatch, tmp_path):
    tried = []

    def timing(corner, folder, period):
        tried.append((folder.name, period))
        if period < 3e-9:
            raise SimulationError("timing: ngspice failed: Timestep too small")
        return 86e-12, 150e-12

    monkeypatch.setattr(pfd, "timing", timing)
    assert blocks.pfd_timing(Corner(), tmp_path, (2e-9, 4e-9)) == (86e-12, 150e-12)
    assert tried == [("2ns", 2e-9), ("4ns", 4e-9)]
    tried.clear()
    with pytest.raises(SimulationError, match="Timestep"):
        blocks.pfd_timing(Corner(), tmp_path, (1e-9, 2e-9))
    assert tried == [("1ns", 1e-9), ("2ns", 2e-9)]


def test_lms_runs_fail_with_a_seed_overlap_run(monkeypatch, tmp_path):
    def broken(corner, folder, netlist=None):
        if folder.name == "seed7":
            raise SimulationError("overlap: ngspice failed")
        return -7e-12, 80e-12

    corner, _ = fake_runs(monkeypatch, tmp_path, Blocks.load(CASE))
    monkeypatch.setattr(pfd, "sense_with_overlap", broken)
    with pytest.raises(SimulationError, match="overlap"):
        blocks.lms_measure(corner, tmp_path, LMS_WORDS)


@pytest.mark.parametrize("ring, measure", [("ring", blocks.measure), ("searched_ring", blocks.loop_measure)])
def test_block_runs_fail_with_the_ring_run(monkeypatch, tmp_path, ring, measure):
    def broken(corner, folder, target=None):
        raise SimulationError("band07: ngspice failed")

    corner = Corner()
    corner.netlist = tmp_path / "cells.spice"
    corner.netlist.write_text(CELLS)
    monkeypatch.setattr(blocks, ring, broken)
    for name in ("dtc_delays", "loop_dtc", "charge_pump", "compliance", "loop_filter", "divider"):
        monkeypatch.setattr(blocks, name, lambda *args: None)
    for name in ("timing", "timing_search", "sense_offset", "pre_hold"):
        monkeypatch.setattr(pfd, name, lambda *args: None)
    with pytest.raises(SimulationError, match="band07"):
        measure(corner, tmp_path)


def test_block_runs_fail_with_any_other_run(monkeypatch, tmp_path):
    def broken(corner, folder, netlist=None):
        raise MeasurementError("sense is set when refd leads")

    record = Blocks.load(CASE)
    corner, _ = fake_runs(monkeypatch, tmp_path, record)
    monkeypatch.setattr(blocks, "run_all", bench.run_all)
    monkeypatch.setattr(pfd, "sense_offset", broken)
    with pytest.raises(MeasurementError, match="refd leads"):
        blocks.measure(corner, tmp_path)


def fake_pump(monkeypatch, tmp_path):
    """A corner on CELLS whose pump runs print UP at 51 uA and DN rising 0.5 uA a trim code
    from 45 uA, and the list of decks they were given."""
    corner = Corner()
    corner.netlist = tmp_path / "cells.spice"
    corner.netlist.write_text(CELLS)
    lines = "up = 5.1e-05\n" + "".join(f"dn{code} = -{(4.5 + 0.05 * code) * 1e-5:.6g}\n" for code in range(32))
    decks = []
    monkeypatch.setattr(pump, "run", lambda text, folder, name: decks.append(text) or lines)
    return corner, decks


def test_pump_record_from_the_seeds_netlists(monkeypatch, tmp_path):
    corner, decks = fake_pump(monkeypatch, tmp_path)
    netlists = blocks.pump_netlists(corner, tmp_path, (1, 2))
    found = blocks.charge_pump(corner, tmp_path, netlists)
    assert sorted(found.up_a) == [1, 2] and found.sense_offset_s == 0.0 and not found.sense_s
    assert found.unit_a == pytest.approx((5.1e-5 + 5.3e-5) / 2 / 16)
    assert all("N2 a 0 0 0 nmos_rvt delvtrand=" in netlist.read_text() for netlist in netlists.values())
    assert netlists[1].read_text() != netlists[2].read_text()
    assert len(decks) == 3
    assert all(f".include {netlist}\n" in deck for deck, netlist in zip(decks, [corner.netlist, *netlists.values()]))
    assert found.trim_a == pytest.approx([(4.5 + 0.05 * code) * 1e-5 for code in range(32)])
    assert found.trim_step == pytest.approx(0.05 / 5.3)


def test_loop_pump_record_from_the_trims_around_the_middle(monkeypatch, tmp_path):
    corner, decks = fake_pump(monkeypatch, tmp_path)
    netlists = blocks.pump_netlists(corner, tmp_path, (1,))
    found = blocks.charge_pump(corner, tmp_path, netlists, blocks.LOOP_TRIMS)
    assert [line for line in decks[0].splitlines() if line.startswith("print")] == [
        "print up", "print dn15", "print dn16", "print dn17"]
    assert found.unit_a == pytest.approx((5.1e-5 + 5.3e-5) / 2 / 16) and found.trim_a == []
    assert found.trim_step == pytest.approx(0.05 / 5.3)
    with pytest.raises(MeasurementError, match="middle"):
        blocks.charge_pump(corner, tmp_path, netlists, (14, 15))
