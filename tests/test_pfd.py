from pathlib import Path

import numpy as np
import pytest

from strobe import pfd
from strobe.measure import MeasurementError
from strobe.spice import SimulationError


@pytest.fixture(autouse=True)
def cells(tmp_path, monkeypatch):
    """The cell netlists that the decks read their PFD ports from."""
    monkeypatch.chdir(tmp_path)
    for name in ("cells.spice", "cells_seed3.spice"):
        (tmp_path / name).write_text(".subckt pfd vdd vss refd div up upb dn dnb sense wide wide_clear pre0 pre1\n"
                                     ".ends\n")

PS = 1e-12


def pulse_train(starts, widths, step=0.1 * PS, stop=4000 * PS, edge=2 * PS):
    """Trapezoid pulses of 0.7 V whose half-level widths are WIDTHS."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((start + width - time) / edge + 0.5, 0, 1)
        value = np.maximum(value, 0.7 * np.minimum(rise, fall))
    return time, value


def test_high_time_known_widths():
    time, value = pulse_train([500 * PS, 2500 * PS], [80 * PS, 150 * PS])
    assert pfd.high_time(time, value, 0.35, 0, 2000 * PS) == pytest.approx(80 * PS, abs=0.05 * PS)
    assert pfd.high_time(time, value, 0.35, 2000 * PS, 3999 * PS) == pytest.approx(150 * PS, abs=0.05 * PS)


def test_high_time_no_pulse_is_zero():
    time, value = pulse_train([], [])
    assert pfd.high_time(time, value, 0.35, 0, 3000 * PS) == 0.0


def test_high_time_window_outside_fails():
    time, value = pulse_train([500 * PS], [80 * PS])
    with pytest.raises(MeasurementError):
        pfd.high_time(time, value, 0.35, 0, 5000 * PS)


def test_first_crossing_and_missing_edge():
    time, value = pulse_train([500 * PS], [80 * PS])
    assert pfd.first_crossing(time, value, 0.35, 0, 4000 * PS) == pytest.approx(500 * PS, abs=0.05 * PS)
    assert pfd.first_crossing(time, value, 0.35, 0, 4000 * PS, "fall") == pytest.approx(580 * PS, abs=0.05 * PS)
    with pytest.raises(MeasurementError):
        pfd.first_crossing(time, value, 0.35, 1000 * PS, 4000 * PS)


def test_gain_from_up_minus_dn_and_swapped():
    offsets = np.array([-200, -100, 0, 100, 200], dtype=float)
    up = 60 + np.maximum(offsets, 0)
    dn = 60 + np.maximum(-offsets, 0)
    slope, intercept = pfd.linear_gain(offsets, up - dn)
    assert slope == pytest.approx(1.0)
    assert intercept == pytest.approx(0.0, abs=1e-9)
    slope, _ = pfd.linear_gain(offsets, dn - up)
    assert slope == pytest.approx(-1.0)


def test_gain_needs_points():
    with pytest.raises(MeasurementError):
        pfd.linear_gain([], [])
    with pytest.raises(MeasurementError):
        pfd.linear_gain([1.0, 1.0, 1.0], [0.0, 0.0, 0.0])


def test_dead_zone():
    offsets = [-5.0, -2.0, -1.0, 1.0, 2.0, 5.0]
    assert pfd.dead_zone(offsets, offsets) == 0.0
    response = [-5.0, 0.0, 0.0, 0.0, 0.0, 5.0]
    assert pfd.dead_zone(offsets, response) == 2.0
    assert pfd.dead_zone(offsets[::-1], response[::-1]) == 2.0
    # a response of the wrong sign is a dead zone too
    assert pfd.dead_zone(offsets, [5.0, 2.0, 1.0, 1.0, 2.0, 5.0]) == 5.0
    with pytest.raises(MeasurementError):
        pfd.dead_zone([], [])


def test_flip_point_both_orders_and_directions():
    offsets = [-6.0, -3.0, 0.0, 3.0, 6.0]
    states = [True, True, False, False, False]
    assert pfd.flip_point(offsets, states) == (-1.5, False)
    assert pfd.flip_point(offsets[::-1], states[::-1]) == (-1.5, False)
    assert pfd.flip_point(offsets, [not s for s in states]) == (-1.5, True)


def test_flip_point_garbled_or_empty_fails():
    with pytest.raises(MeasurementError):
        pfd.flip_point([-1.0, 0.0, 1.0, 2.0], [True, False, True, False])
    with pytest.raises(MeasurementError):
        pfd.flip_point([-1.0, 1.0], [True, True])
    with pytest.raises(MeasurementError):
        pfd.flip_point([], [])


def test_rearm_clean_train_has_no_failure():
    time, value = pulse_train([500 * PS, 2500 * PS], [90 * PS, 90 * PS])
    edges = [520 * PS, 2520 * PS]
    stops = [2000 * PS, 3999 * PS]
    assert pfd.rearm_failures(time, value, 0.35, edges, stops, 150 * PS) == 0


def test_rearm_counts_set_again_and_never_cleared():
    # the first cycle clears and sets again while its clock is still high,
    # the second never clears
    time, value = pulse_train([500 * PS, 700 * PS, 2500 * PS], [90 * PS, 800 * PS, 1000 * PS])
    edges = [520 * PS, 2520 * PS]
    stops = [2000 * PS, 3999 * PS]
    assert pfd.rearm_failures(time, value, 0.35, edges, stops, 150 * PS) == 2
    assert pfd.rearm_failures(time, value, 0.35, edges[:1], stops[:1], 150 * PS) == 1
    assert pfd.rearm_failures(time, value, 0.35, edges[1:], stops[1:], 150 * PS) == 1


def test_rearm_pulse_inside_settling_time_is_clean():
    time, value = pulse_train([500 * PS], [140 * PS])
    assert pfd.rearm_failures(time, value, 0.35, [500 * PS], [2000 * PS], 150 * PS) == 0
    assert pfd.rearm_failures(time, value, 0.35, [500 * PS], [2000 * PS], 70 * PS) == 1


def test_rearm_garbled_input_fails():
    time, value = pulse_train([500 * PS], [90 * PS])
    with pytest.raises(MeasurementError):
        pfd.rearm_failures(time, value, 0.35, [], [], 150 * PS)
    with pytest.raises(MeasurementError):
        pfd.rearm_failures(time, value, 0.35, [520 * PS, 2520 * PS], [2000 * PS], 150 * PS)
    with pytest.raises(MeasurementError):
        pfd.rearm_failures(time, value, 0.35, [520 * PS], [600 * PS], 150 * PS)
    with pytest.raises(MeasurementError):
        pfd.rearm_failures(time, value, 0.35, [520 * PS], [5000 * PS], 150 * PS)
    with pytest.raises(MeasurementError):
        pfd.rearm_failures(time, value, 0.35, [float("nan")], [2000 * PS], 150 * PS)
    value[10] = np.nan
    with pytest.raises(MeasurementError):
        pfd.rearm_failures(time, value, 0.35, [520 * PS], [2000 * PS], 150 * PS)


def test_held_high_and_low_follow_a_known_pulse():
    time, value = pulse_train([1000 * PS], [1500 * PS])
    assert pfd.held_high(time, value, 0.35, 1100 * PS, 2400 * PS)
    assert not pfd.held_high(time, value, 0.35, 1100 * PS, 2600 * PS)
    assert not pfd.held_high(time, value, 0.35, 900 * PS, 2400 * PS)
    assert pfd.held_low(time, value, 0.35, 2600 * PS, 3900 * PS)
    assert not pfd.held_low(time, value, 0.35, 2400 * PS, 3900 * PS)


def test_held_outside_the_waveform_fails():
    time, value = pulse_train([1000 * PS], [1500 * PS])
    with pytest.raises(MeasurementError):
        pfd.held_high(time, value, 0.35, 1000 * PS, 5000 * PS)
    with pytest.raises(MeasurementError):
        pfd.held_low(time, value, 0.35, 3000 * PS, 2000 * PS)


def test_width_at_interpolates_in_either_order():
    offsets = [60.0, 100.0, 140.0, 180.0]
    widths = [146.0, 186.0, 226.0, 266.0]
    assert pfd.width_at(offsets, widths, 150.0) == pytest.approx(236.0)
    assert pfd.width_at(offsets[::-1], widths[::-1], 150.0) == pytest.approx(236.0)


@pytest.mark.parametrize("offsets, widths, point", [
    ([60.0, 100.0], [146.0, 186.0], 200.0),
    ([60.0, 60.0], [146.0, 186.0], 60.0),
    ([60.0], [146.0], 60.0),
    ([60.0, 100.0], [146.0, np.nan], 80.0),
    ([60.0, 100.0, 140.0], [146.0, 186.0], 80.0),
])
def test_width_at_bad_input_fails(offsets, widths, point):
    with pytest.raises(MeasurementError):
        pfd.width_at(offsets, widths, point)


def test_clear_pulses_follow_the_period_and_skipped_cycles():
    period = 1e-9
    edges = [period / 4 + k * period for k in range(3)]
    pulses = pfd.clear_pulses(edges, [True, False, True], period)
    expected = [(0.0, period / 4 - 2 * pfd.EDGE), (edges[0] + period / 2, period / 2),
                (edges[2] + period / 2, period / 2)]
    assert np.array(pulses) == pytest.approx(np.array(expected))
    assert len(pfd.clear_pulses(edges, None, period)) == 4


def test_clear_ends_before_the_first_edge_and_at_each_next_one():
    for period in (pfd.PERIOD, pfd.SENSE_PERIOD):
        edges = [period / 4 + k * period for k in range(4)]
        pulses = pfd.clear_pulses(edges, None, period)
        assert pulses[0][0] == 0.0 and sum(pulses[0]) < edges[0]
        for (start, width), edge, following in zip(pulses[1:], edges, edges[1:] + [edges[-1] + period]):
            assert start > edge and start + width == pytest.approx(following)


# timing for the loop model

class Corner:
    vdd = 0.7
    temp = 25.0
    header = "header.spice"
    netlist = "cells.spice"


def timing_rows(up_flip, dn_flip, overlap=86.0):
    """Cycles on both sides whose wide flag sets past UP_FLIP and DN_FLIP ps."""
    rows = []
    for offset in pfd.TIMING_WIDE:
        error = abs(offset)
        late, early = error + overlap, overlap
        up, dn = (late, early) if offset > 0 else (early, late)
        rows.append({"offset": offset, "up": up, "dn": dn,
                     "wide": error > (up_flip if offset > 0 else dn_flip)})
    return rows


def test_overlap_is_the_mean_of_both_pulses():
    rows = [{"up": 80.0, "dn": 90.0, "wide": False}, {"up": 84.0, "dn": 90.0, "wide": False}]
    assert pfd.overlap(rows) == pytest.approx(86.0)


@pytest.mark.parametrize("rows", [
    [],
    [{"up": 80.0, "dn": 0.0, "wide": False}],
    [{"up": 80.0, "dn": np.nan, "wide": False}],
    [{"up": 80.0, "dn": 90.0, "wide": True}],
])
def test_overlap_refuses_a_missing_pulse_or_a_wide_flag(rows):
    with pytest.raises(MeasurementError):
        pfd.overlap(rows)


def test_wide_threshold_takes_the_smaller_side_in_either_order():
    assert pfd.wide_threshold(timing_rows(147.0, 203.0)) == pytest.approx(145.0)
    assert pfd.wide_threshold(timing_rows(203.0, 147.0)) == pytest.approx(145.0)
    assert pfd.wide_threshold(timing_rows(203.0, 147.0)[::-1]) == pytest.approx(145.0)


def test_wide_threshold_of_swapped_inputs_raises():
    rows = [row | {"up": row["dn"], "dn": row["up"]} for row in timing_rows(147.0, 203.0)]
    with pytest.raises(MeasurementError, match="longer"):
        pfd.wide_threshold(rows)


@pytest.mark.parametrize("rows", [
    [],
    timing_rows(147.0, 400.0),
    [row | {"wide": not row["wide"]} for row in timing_rows(147.0, 203.0)],
    [row for row in timing_rows(147.0, 203.0) if row["offset"] > 0],
])
def test_wide_threshold_without_one_flip_a_side_raises(rows):
    with pytest.raises(MeasurementError):
        pfd.wide_threshold(rows)


def corners_wave(pulses, stop, edge=2 * PS):
    """Signals of 0.7 V trapezoid PULSES, (start, width) lists by name, on one time axis
    holding every corner, so that each signal is exact between the points."""
    corners = {}
    for name, spans in pulses.items():
        times, levels = [0.0], [0.0]
        for start, width in spans:
            times += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
            levels += [0.0, 0.7, 0.7, 0.0]
        corners[name] = (times + [stop], levels + [0.0])
    time = np.unique(np.concatenate([times for times, _ in corners.values()]))
    return {"time": time} | {name: np.interp(time, *corners[name]) for name in corners}


def timing_wave(offsets, up_flip, dn_flip, overlap=86 * PS, period=pfd.PERIOD):
    """What the detector does for OFFSETS in ps: both pulses end OVERLAP after the later
    edge, and wide sets when the error passes UP_FLIP or DN_FLIP ps."""
    pulses = {name: [] for name in pfd.SIGNALS}
    for k, offset in enumerate(offsets):
        ref = period / 4 + k * period
        div = ref + offset * PS
        end = max(ref, div) + overlap
        pulses["refd"].append((ref, period / 2))
        pulses["div"].append((div, period / 2))
        pulses["up"].append((ref, end - ref))
        pulses["dn"].append((div, end - div))
        if abs(offset) > (up_flip if offset > 0 else dn_flip):
            pulses["wide"].append((end - 10 * PS, ref + period / 2 - end))
    return corners_wave(pulses, len(offsets) * period)


def test_cycles_of_a_known_waveform():
    wave = timing_wave([0.0, 100.0, -50.0], 60.0, 60.0)
    rows = pfd.cycles(wave, [pfd.PERIOD / 4 + k * pfd.PERIOD for k in range(3)], 0.7)
    assert [row["offset"] for row in rows] == pytest.approx([0.0, 100.0, -50.0], abs=1e-6)
    assert [row["up"] for row in rows] == pytest.approx([86.0, 186.0, 86.0], abs=1e-6)
    assert [row["dn"] for row in rows] == pytest.approx([86.0, 86.0, 136.0], abs=1e-6)
    assert [row["wide"] for row in rows] == [False, True, False]


def test_cycles_of_a_short_period():
    period = pfd.SENSE_PERIOD
    wave = timing_wave([0.0, 60.0, -40.0, 0.0], 500.0, 500.0, overlap=31 * PS, period=period)
    rows = pfd.cycles(wave, [period / 4 + k * period for k in range(4)], 0.7, period)
    assert [row["offset"] for row in rows] == pytest.approx([0.0, 60.0, -40.0, 0.0], abs=1e-6)
    assert [row["up"] for row in rows] == pytest.approx([31.0, 91.0, 31.0, 31.0], abs=1e-6)
    assert [row["dn"] for row in rows] == pytest.approx([31.0, 31.0, 71.0, 31.0], abs=1e-6)


def test_reset_overlap_of_a_known_detector(monkeypatch, tmp_path):
    decks = []
    cycles = pfd.OVERLAP_WARMUP + pfd.OVERLAP_ZERO
    monkeypatch.setattr(pfd, "run", lambda text, folder, name: decks.append(text))

    # the warm-up cycles come out of uic and are left out, and the first point is after zero
    def wave(path):
        settled = timing_wave([0.0] * cycles, 500.0, 500.0, overlap=31 * PS, period=pfd.SENSE_PERIOD)
        cold = timing_wave([0.0] * cycles, 500.0, 500.0, overlap=55 * PS, period=pfd.SENSE_PERIOD)
        early = settled["time"] < pfd.OVERLAP_WARMUP * pfd.SENSE_PERIOD
        wave = {name: np.where(early, np.interp(settled["time"], cold["time"], cold[name]), values)
                for name, values in settled.items()} | {"time": settled["time"]}
        after_zero = wave["time"] > 0
        return {name: values[after_zero] for name, values in wave.items()}

    monkeypatch.setattr(pfd, "read_wave", wave)
    overlap = pfd.reset_overlap(Corner(), tmp_path, Path("cells_seed3.spice"))
    assert overlap == pytest.approx(31 * PS, abs=1e-3 * PS)
    assert ".include cells_seed3.spice" in decks[0] and " uic" in decks[0]
    assert f" {cycles * pfd.SENSE_PERIOD * 1e12:.1f}p " in decks[0]


def test_reset_overlap_without_a_pulse_raises(monkeypatch, tmp_path):
    cycles = pfd.OVERLAP_WARMUP + pfd.OVERLAP_ZERO
    wave = timing_wave([0.0] * cycles, 500.0, 500.0, overlap=31 * PS, period=pfd.SENSE_PERIOD)
    wave["dn"] = np.zeros_like(wave["dn"])
    monkeypatch.setattr(pfd, "run", lambda *args: "")
    monkeypatch.setattr(pfd, "read_wave", lambda path: wave)
    with pytest.raises(MeasurementError, match="missing"):
        pfd.reset_overlap(Corner(), tmp_path)


def test_reset_overlap_without_its_waveform_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(pfd, "run", lambda *args: "")
    with pytest.raises(SimulationError, match="no data"):
        pfd.reset_overlap(Corner(), tmp_path)


def test_timing_of_a_known_detector(monkeypatch, tmp_path):
    decks = []
    offsets = [0.0] * (pfd.TIMING_WARMUP + pfd.TIMING_ZERO) + pfd.TIMING_WIDE
    monkeypatch.setattr(pfd, "run", lambda text, folder, name: decks.append(text))
    monkeypatch.setattr(pfd, "read_wave", lambda path: timing_wave(offsets, 203.0, 147.0))
    overlap, wide = pfd.timing(Corner(), tmp_path)
    assert overlap == pytest.approx(86 * PS, abs=1e-3 * PS)
    assert wide == pytest.approx(145 * PS, abs=1e-3 * PS)
    assert ".include cells.spice" in decks[0] and " uic" not in decks[0]


def test_timing_at_a_shorter_period(monkeypatch, tmp_path):
    decks = []
    offsets = [0.0] * (pfd.TIMING_WARMUP + pfd.TIMING_ZERO) + pfd.TIMING_WIDE
    period = 2e-9
    monkeypatch.setattr(pfd, "run", lambda text, folder, name: decks.append(text))
    monkeypatch.setattr(pfd, "read_wave", lambda path: timing_wave(offsets, 147.0, 203.0, period=period))
    overlap, wide = pfd.timing(Corner(), tmp_path, period)
    assert overlap == pytest.approx(86 * PS, abs=1e-3 * PS)
    assert wide == pytest.approx(145 * PS, abs=1e-3 * PS)
    assert f" {len(offsets) * period * 1e12:.1f}p " in decks[0]


def test_timing_without_its_waveform_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(pfd, "run", lambda *args: "")
    with pytest.raises(SimulationError, match="no data"):
        pfd.timing(Corner(), tmp_path)


def test_sense_with_overlap_of_a_known_detector(monkeypatch, tmp_path):
    from tests.test_blocks import sense_run

    decks = []
    flip = sense_run(-7.1)
    monkeypatch.setattr(pfd, "run", lambda text, folder, name: decks.append(text) or flip(text, folder, name))
    zero = pfd.OVERLAP_WARMUP + pfd.OVERLAP_ZERO
    wave = timing_wave([0.0] * zero + pfd.SENSE_COARSE, 500.0, 500.0, overlap=31 * PS, period=pfd.SENSE_PERIOD)
    monkeypatch.setattr(pfd, "read_wave", lambda path: wave if path.name == "sense_coarse.dat" else None)
    sense, overlap = pfd.sense_with_overlap(Corner(), tmp_path, Path("cells_seed3.spice"))
    assert sense == pytest.approx(-7.1 * PS, abs=pfd.SENSE_FINE / 2 * PS)
    assert sense == pfd.sense_offset(Corner(), tmp_path)
    assert overlap == pytest.approx(31 * PS, abs=1e-3 * PS)

    # the coarse deck holds the overlap run's cycles first, then the coarse sweep
    coarse = f" {(zero + len(pfd.SENSE_COARSE)) * pfd.SENSE_PERIOD * 1e12:.1f}p "
    assert coarse in decks[0] and ".include cells_seed3.spice" in decks[0] and " uic" in decks[0]


def test_sense_with_overlap_without_a_pulse_raises(monkeypatch, tmp_path):
    from tests.test_blocks import sense_run

    monkeypatch.setattr(pfd, "run", sense_run(-7.1))
    zero = pfd.OVERLAP_WARMUP + pfd.OVERLAP_ZERO
    wave = timing_wave([0.0] * zero + pfd.SENSE_COARSE, 500.0, 500.0, overlap=31 * PS, period=pfd.SENSE_PERIOD)
    wave["up"] = np.zeros_like(wave["up"])
    monkeypatch.setattr(pfd, "read_wave", lambda path: wave)
    with pytest.raises(MeasurementError, match="missing"):
        pfd.sense_with_overlap(Corner(), tmp_path)


def hold_rows(held_widths, free_widths):
    """Rows of cycles at +300 and -300 ps, each (up, dn) width in ps."""
    rows = []
    for index, (up, dn) in enumerate(held_widths + free_widths):
        rows.append({"offset": 300.0 if index % 2 == 0 else -300.0, "up": up, "dn": dn})
    return rows


def test_a_held_pfd_is_found():
    rows = hold_rows([(0.0, 0.0), (0.0, 0.0)], [(386.0, 86.0), (86.0, 386.0)])
    assert pfd.held_under_precharge(rows) is True


def test_a_pfd_that_answers_under_precharge_is_not_held():
    rows = hold_rows([(386.0, 86.0), (0.0, 0.0)], [(386.0, 86.0), (86.0, 386.0)])
    assert pfd.held_under_precharge(rows) is False
    rows = hold_rows([(0.0, 0.0), (86.0, 386.0)], [(386.0, 86.0), (86.0, 386.0)])
    assert pfd.held_under_precharge(rows) is False


@pytest.mark.parametrize("free", [[(0.0, 0.0), (0.0, 0.0)], [(86.0, 386.0), (386.0, 86.0)], []])
def test_a_dead_or_swapped_pfd_after_precharge_raises(free):
    with pytest.raises(MeasurementError):
        pfd.held_under_precharge(hold_rows([(0.0, 0.0), (0.0, 0.0)], free))


def test_deck_wires_pre_only_where_the_cell_has_it(tmp_path):
    class Corner:
        vdd, temp, header = 0.7, 25, "header.spice"

    for ports, wired in (("vdd vss refd div up upb dn dnb sense wide wide_clear", False),
                         ("vdd vss refd div up upb dn dnb sense wide wide_clear pre0 pre1", True)):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(f".subckt pfd {ports}\n.ends\n")
        Corner.netlist = netlist
        text, _, _ = pfd.deck(Corner(), [300.0, -300.0], "hold", held_until=4e-9)
        line = next(line for line in text.splitlines() if line.startswith("xpfd"))
        assert line.endswith("wide_clear pre0 pre1 pfd") == wired
        assert "vpre1 pre1_src 0 pwl(0 {vdd} 4000.0000p {vdd}" in text
