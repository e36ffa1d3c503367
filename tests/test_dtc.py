from pathlib import Path

import numpy as np
import pytest

from model.blocks import Blocks
from strobe import dtc
from strobe.measure import MeasurementError

STEP = 1.5e-12
BASE = 100e-12


def linear(code):
    return BASE + code * STEP


def all_codes(delay):
    return {code: delay(code) for code in range(dtc.FULL + 1)}


def test_linear_transfer():
    figures = dtc.transfer(all_codes(linear))
    assert figures["span"] == pytest.approx(1023 * STEP)
    assert figures["step"] == pytest.approx(STEP)
    assert figures["weights"] == pytest.approx([(1 << bit) * STEP for bit in range(10)])
    assert max(abs(e) for e in figures["major_errors"].values()) < 1e-18
    assert max(abs(e) for e in figures["major_inl"].values()) < 1e-18


def test_heavy_msb_gives_known_step_error():
    extra = 3e-12
    figures = dtc.transfer(all_codes(lambda c: linear(c) + (extra if c & 512 else 0.0)))
    step = (1023 * STEP + extra) / 1023
    assert figures["span"] == pytest.approx(1023 * STEP + extra)
    assert figures["major_errors"][512] == pytest.approx(STEP + extra - step)
    assert figures["major_errors"][256] == pytest.approx(STEP - step)
    assert figures["major_inl"][511] == pytest.approx(511 * (STEP - step))


def test_light_msb_has_the_opposite_sign():
    figures = dtc.transfer(all_codes(lambda c: linear(c) - (3e-12 if c & 512 else 0.0)))
    assert figures["major_errors"][512] < -2.9e-12
    assert figures["major_errors"][256] > 0


def test_swapped_weight_sign():
    def swapped(code):
        return BASE + (code & 511) * STEP - (code >> 9) * 512 * STEP

    figures = dtc.transfer(all_codes(swapped))
    assert figures["weights"][9] == pytest.approx(-512 * STEP)
    assert figures["span"] == pytest.approx(-STEP)
    assert figures["major_errors"][512] == pytest.approx(-512 * STEP - 511 * STEP + STEP / 1023)


def bump(height, top):
    def delay(code):
        extra = height * np.sin(np.pi * code / top) if code <= top else 0.0
        return linear(code) + extra
    return delay


def test_used_span_ends_at_the_last_code_within_it():
    figures = dtc.transfer(all_codes(linear))
    assert figures["used_top"] == 416
    assert max(abs(e) for e in figures["used_inl"].values()) < 1e-18
    assert max(abs(e) for e in figures["inl"].values()) < 1e-18


def test_bow_in_the_used_span_has_its_height_and_sign():
    for height in (2e-12, -0.7e-12):
        figures = dtc.transfer(all_codes(bump(height, 416)))
        assert figures["used_top"] == 416
        assert figures["used_inl"][208] == pytest.approx(height)
        assert figures["inl"][208] == pytest.approx(height)
        assert max(figures["used_inl"]) == 416


def test_used_span_follows_the_step():
    figures = dtc.transfer(all_codes(lambda c: BASE + c * 2 * STEP))
    assert figures["used_top"] == 208


def test_bow_beyond_the_used_span_is_left_out():
    def late(code):
        return linear(code) + (3e-12 * np.sin(np.pi * (code - 500) / 400) if 500 <= code <= 900 else 0.0)

    figures = dtc.transfer(all_codes(late))
    assert max(abs(e) for e in figures["used_inl"].values()) < 1e-18
    assert figures["inl"][700] == pytest.approx(3e-12)


def test_no_code_within_the_used_span_fails():
    with pytest.raises(MeasurementError, match="used span"):
        dtc.transfer(all_codes(lambda c: BASE + c * 1e-9))


def test_missing_code_fails():
    delays = all_codes(linear)
    del delays[511]
    with pytest.raises(MeasurementError, match="511"):
        dtc.transfer(delays)


def test_non_finite_delay_fails():
    delays = all_codes(linear)
    delays[64] = float("nan")
    with pytest.raises(MeasurementError):
        dtc.transfer(delays)


def test_sweep_holds_every_needed_code():
    codes = dtc.sweep_codes()
    delays = {code: linear(code) for code in codes}
    assert dtc.transfer(delays)["span"] == pytest.approx(1023 * STEP)
    assert codes[-2:] == [dtc.FULL, dtc.FULL]
    assert set(dtc.SPAN_CODES) <= set(codes)


def test_sweep_finds_a_bow_in_the_used_span():
    codes = dtc.sweep_codes()
    figures = dtc.transfer({code: bump(1e-12, 416)(code) for code in codes})
    assert figures["used_top"] == 416
    assert max(figures["used_inl"].values()) > 0.9e-12


@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_span_codes_run_past_the_used_span_of_each_saved_record(corner):
    record = Blocks.load(Path(__file__).parent / "cases" / f"blocks_{corner}.json")
    figures = dtc.transfer(dict(zip(record.dtc.codes, record.dtc.delay)))
    assert figures["used_top"] in dtc.SPAN_CODES and figures["used_top"] < max(dtc.SPAN_CODES)


def test_code_sequence_checks_range():
    assert dtc.code_sequence([5, 6])[: dtc.WARMUP + 1] == [5] * (dtc.WARMUP + 1)
    with pytest.raises(ValueError):
        dtc.code_sequence([1024])
    with pytest.raises(ValueError):
        dtc.code_sequence([])


def pulses(time, edges, width, vdd):
    """Rail-to-rail pulses with 10 ps edges rising at EDGES."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.interp(time, [edge - 5e-12, edge + 5e-12, edge + width - 5e-12,
                                  edge + width + 5e-12], [0, vdd, vdd, 0], left=0, right=0)
    return value


def test_edge_delays_known_answer():
    vdd = 0.7
    time = np.arange(0, 20e-9, 1e-12)
    starts = [1e-9 + n * dtc.PERIOD for n in range(4)]
    wanted = [120e-12, 900e-12, 1.7e-9, 350e-12]
    vin = pulses(time, starts, dtc.PERIOD / 2, vdd)
    vout = pulses(time, [s + d for s, d in zip(starts, wanted)], 150e-12, vdd)
    found, edges = dtc.edge_delays(time, vin, vout, vdd, 4)
    assert found == pytest.approx(wanted, abs=0.05e-12)
    assert edges == pytest.approx(starts, abs=0.05e-12)


def test_edge_delays_use_the_rising_edge_of_out():
    vdd = 0.7
    time = np.arange(0, 10e-9, 1e-12)
    starts = [1e-9, 5e-9]
    vin = pulses(time, starts, dtc.PERIOD / 2, vdd)
    vout = vdd - pulses(time, [s + 300e-12 for s in starts], 150e-12, vdd)
    found, _ = dtc.edge_delays(time, vin, vout, vdd, 2)
    assert found == pytest.approx([450e-12, 450e-12], abs=0.05e-12)


def test_missing_out_edge_fails():
    vdd = 0.7
    time = np.arange(0, 10e-9, 1e-12)
    starts = [1e-9, 5e-9]
    vin = pulses(time, starts, dtc.PERIOD / 2, vdd)
    vout = pulses(time, [starts[0] + 200e-12], 150e-12, vdd)
    with pytest.raises(MeasurementError, match="cycle 1"):
        dtc.edge_delays(time, vin, vout, vdd, 2)


def test_out_edge_after_the_code_move_fails():
    vdd = 0.7
    time = np.arange(0, 10e-9, 1e-12)
    starts = [1e-9, 5e-9]
    vin = pulses(time, starts, dtc.PERIOD / 2, vdd)
    late = dtc.PERIOD - dtc.CODE_LEAD + 50e-12
    vout = pulses(time, [starts[0] + 200e-12, starts[1] + late], 150e-12, vdd)
    with pytest.raises(MeasurementError, match="cycle 1"):
        dtc.edge_delays(time, vin, vout, vdd, 2)


def test_too_few_input_edges_fail():
    vdd = 0.7
    time = np.arange(0, 10e-9, 1e-12)
    vin = pulses(time, [1e-9], dtc.PERIOD / 2, vdd)
    vout = pulses(time, [1.2e-9], 150e-12, vdd)
    with pytest.raises(MeasurementError, match="expected 2"):
        dtc.edge_delays(time, vin, vout, vdd, 2)


# paced cycles

PACED = {0: 150e-12, 544: 1.08e-9, 1023: 1.89e-9}


def test_paced_periods_of_a_known_curve():
    sequence = dtc.code_sequence([0, 1023, 544])
    periods = dtc.paced_periods(sequence, PACED)
    assert periods == pytest.approx([1.75e-9, 1.75e-9, 1.75e-9, 3.5e-9, 2.75e-9])


def test_paced_period_on_a_step_is_not_rounded_up():
    delay = (2.5e-9 - dtc.PACE_RECOVERY * 100e-12 - dtc.CODE_LEAD) / (1 + dtc.PACE_SPREAD)
    assert dtc.paced_periods([7], {0: 100e-12, 7: delay}) == pytest.approx([2.5e-9])
    assert dtc.paced_periods([7], {0: 100e-12, 7: delay + 1e-12}) == pytest.approx([2.75e-9])


def test_slow_code_keeps_the_full_period():
    assert dtc.paced_periods([1023, 0], {0: 213e-12, 1023: 2.99e-9}) == pytest.approx([dtc.PERIOD, 2e-9])


@pytest.mark.parametrize("delay_of", [{0: 150e-12}, {0: 150e-12, 9: float("nan")},
                                      {0: 150e-12, 9: -1e-12}, {0: 150e-12, 9: 3.4e-9}])
def test_paced_periods_refuse_a_code_without_a_fitting_delay(delay_of):
    with pytest.raises(ValueError, match="code 9"):
        dtc.paced_periods([0, 9, 0], delay_of)


@pytest.mark.parametrize("delay_of", [{9: 150e-12}, {0: 0.0, 9: 150e-12}, {0: float("nan"), 9: 150e-12}])
def test_paced_periods_need_the_delay_of_code_0(delay_of):
    with pytest.raises(ValueError, match="code 0"):
        dtc.paced_periods([9], delay_of)


def test_edge_times_follow_the_periods():
    assert dtc.edge_times(3) == pytest.approx([1e-9, 5e-9, 9e-9])
    assert dtc.edge_times(3, [1e-9, 2.5e-9, 4e-9]) == pytest.approx([1e-9, 2e-9, 4.5e-9])
    with pytest.raises(ValueError):
        dtc.edge_times(3, [1e-9, 2e-9])


def source_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = [float(v) for v in line.split("PWL(")[1].rstrip(")").split()]
    return values[0::2], values[1::2]


def test_paced_deck_moves_the_code_before_each_edge():
    class Corner:
        vdd = 0.7
        header = "header.spice"

    sequence = dtc.code_sequence([0, 1023, 544])
    periods = dtc.paced_periods(sequence, PACED)
    text = dtc.deck(Corner, "cells.spice", sequence, periods=periods)
    edges = [1e-9, 2.75e-9, 4.5e-9, 6.25e-9, 9.75e-9]
    times, levels = source_points(text, "Vcode9")
    assert times[1:] == pytest.approx([edges[3] - dtc.CODE_LEAD, edges[3] - dtc.CODE_LEAD + dtc.EDGE])
    assert levels == pytest.approx([0, 0, 0.7])
    times, levels = source_points(text, "Vcode4")
    assert times[1:] == pytest.approx([e - dtc.CODE_LEAD + d for e in edges[3:] for d in (0, dtc.EDGE)])
    assert levels == pytest.approx([0, 0, 0.7, 0.7, 0])
    times, levels = source_points(text, "Vref")
    falls = [t for t, a, b in zip(times[1:], levels, levels[1:]) if a > b]
    rises = [t for t, a, b in zip(times[1:], levels, levels[1:]) if a < b]
    assert falls == pytest.approx([e - 10e-12 for e in edges])
    highs = [1.05e-9, 1.05e-9, 1.05e-9, 2e-9, 2e-9]
    assert rises == pytest.approx([e - 10e-12 + h for e, h in zip(edges, highs)])
    guards = [t for t, a, b, c in zip(times[1:], levels, levels[1:], levels[2:]) if a == b == c == 0.7]
    assert guards == pytest.approx([e - 60e-12 for e in edges])
    assert f"tran 1p {12.5e-9:.6g} " in text


def test_paced_edge_delays_hold_each_cycle_to_its_own_deadline():
    vdd = 0.7
    time = np.arange(0, 8e-9, 1e-12)
    periods = [1e-9, 3e-9, 2e-9]
    starts = dtc.edge_times(3, periods)
    wanted = [200e-12, 1.9e-9, 1.2e-9]
    vin = pulses(time, starts, 0.25e-9, vdd)
    vout = pulses(time, [s + d for s, d in zip(starts, wanted)], 50e-12, vdd)
    found, _ = dtc.edge_delays(time, vin, vout, vdd, 3, periods)
    assert found == pytest.approx(wanted, abs=0.05e-12)
    with pytest.raises(MeasurementError, match="cycle 2"):
        dtc.edge_delays(time, vin, vout, vdd, 3, [1e-9, 3e-9, 1.75e-9])
    with pytest.raises(ValueError, match="periods"):
        dtc.edge_delays(time, vin, vout, vdd, 3, periods[:2])


def test_line_pace_of_known_ends():
    delays = dtc.line_pace([1023, 512, 1], 150e-12, 1.173e-9)
    assert delays == pytest.approx({0: 150e-12, 1: 151e-12, 512: 662e-12, 1023: 1.173e-9})


@pytest.mark.parametrize("ends", [(1e-9, 150e-12), (0.0, 1e-9), (150e-12, float("nan"))])
def test_line_pace_needs_a_rising_line(ends):
    with pytest.raises(ValueError):
        dtc.line_pace([0, 1023], *ends)


class Captured(Exception):
    pass


@pytest.mark.parametrize("last_full", [False, True])
def test_paced_run_may_end_on_a_whole_period(monkeypatch, tmp_path, last_full):
    def deck(corner, netlist, sequence, wave, max_step, periods):
        raise Captured(periods)

    monkeypatch.setattr(dtc, "deck", deck)
    corner = type("Corner", (), {"netlist": tmp_path / "cells.spice"})()
    with pytest.raises(Captured) as caught:
        dtc.simulate(corner, tmp_path, [0, 1023, 544], pace=PACED, last_full=last_full)
    periods = caught.value.args[0]
    assert periods[:-1] == pytest.approx([1.75e-9, 1.75e-9, 1.75e-9, 3.5e-9])
    assert periods[-1] == pytest.approx(dtc.PERIOD if last_full else 2.75e-9)
