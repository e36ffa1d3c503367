import numpy as np
import pytest

from strobe import measure
from strobe import vco

GHZ = 1e9


def test_overlap_of_known_table():
    table = {0: [5.0 * GHZ, 4.0 * GHZ], 1: [4.2 * GHZ, 3.4 * GHZ], 2: [3.5 * GHZ, 3.0 * GHZ]}
    # 4.0 against 4.2 overlaps by 0.2 GHz, 3.4 against 3.5 by 0.1 GHz
    expected = min(0.2 / 4.1, 0.1 / 3.45) * 100
    assert vco.overlap_min_pct(table, 3.2 * GHZ, 4.8 * GHZ) == pytest.approx(expected)


def test_overlap_ignores_band_order():
    forward = {0: [3.0 * GHZ, 3.5 * GHZ], 1: [3.4 * GHZ, 4.2 * GHZ], 2: [4.0 * GHZ, 5.0 * GHZ]}
    backward = {0: forward[2], 1: forward[1], 2: forward[0]}
    low = vco.overlap_min_pct(forward, 3.2 * GHZ, 4.8 * GHZ)
    assert vco.overlap_min_pct(backward, 3.2 * GHZ, 4.8 * GHZ) == pytest.approx(low)


def test_overlap_picks_worst_pair_in_either_place():
    narrow_low = {0: [3.0 * GHZ, 3.5 * GHZ], 1: [3.45 * GHZ, 4.2 * GHZ], 2: [3.9 * GHZ, 5.0 * GHZ]}
    narrow_high = {0: [3.0 * GHZ, 3.7 * GHZ], 1: [3.4 * GHZ, 4.2 * GHZ], 2: [4.15 * GHZ, 5.0 * GHZ]}
    assert vco.overlap_min_pct(narrow_low, 3.2 * GHZ, 4.8 * GHZ) == pytest.approx(0.05 / 3.475 * 100)
    assert vco.overlap_min_pct(narrow_high, 3.2 * GHZ, 4.8 * GHZ) == pytest.approx(0.05 / 4.175 * 100)


def test_gap_gives_negative_overlap():
    table = {0: [3.0 * GHZ, 3.9 * GHZ], 1: [4.1 * GHZ, 5.0 * GHZ]}
    assert vco.overlap_min_pct(table, 3.2 * GHZ, 4.8 * GHZ) == pytest.approx(-0.2 / 4.0 * 100)


def test_pairs_outside_the_range_do_not_count():
    table = {0: [2.0 * GHZ, 2.4 * GHZ], 1: [2.5 * GHZ, 4.0 * GHZ], 2: [3.8 * GHZ, 5.0 * GHZ]}
    assert vco.overlap_min_pct(table, 3.2 * GHZ, 4.8 * GHZ) == pytest.approx(0.2 / 3.9 * 100)


def test_bad_tables_fail():
    with pytest.raises(vco.BandTableError):
        vco.overlap_min_pct({}, 3.2 * GHZ, 4.8 * GHZ)
    with pytest.raises(vco.BandTableError):
        vco.overlap_min_pct({0: [3.0 * GHZ, 4.0 * GHZ]}, 3.2 * GHZ, 4.8 * GHZ)
    with pytest.raises(vco.BandTableError):
        vco.overlap_min_pct({0: [3.0 * GHZ, float("nan")], 1: [3.5 * GHZ, 4.5 * GHZ]},
                            3.2 * GHZ, 4.8 * GHZ)
    with pytest.raises(vco.BandTableError):
        vco.span({0: [3.0 * GHZ]})
    with pytest.raises(vco.BandTableError):
        vco.overlap_min_pct({0: [1.0 * GHZ, 1.1 * GHZ], 1: [1.2 * GHZ, 1.3 * GHZ]},
                            3.2 * GHZ, 4.8 * GHZ)


def test_span_in_both_orders():
    table = {0: [4.0 * GHZ, 5.1 * GHZ], 1: [2.9 * GHZ, 3.6 * GHZ]}
    assert vco.span(table) == (2.9 * GHZ, 5.1 * GHZ)
    assert vco.span({0: table[1], 1: table[0]}) == (2.9 * GHZ, 5.1 * GHZ)


def test_settle_time_of_first_order_rise():
    time = np.linspace(0, 500e-9, 5001)
    value = 0.4 * (1 - np.exp(-time / 20e-9))
    # within 1% after 20 ns * ln(100)
    assert vco.settle_time(time, value, 0.01) == pytest.approx(20e-9 * np.log(100), rel=0.01)


def test_settle_time_sees_a_late_dip():
    time = np.linspace(0, 500e-9, 5001)
    value = np.full_like(time, 0.4)
    value[(time > 200e-9) & (time < 210e-9)] = 0.3
    assert vco.settle_time(time, value, 0.01) == pytest.approx(210e-9, abs=0.2e-9)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 500e-9, 5001)
    with pytest.raises(measure.MeasurementError):
        vco.settle_time(time, time * 1e6, 0.01)
    with pytest.raises(measure.MeasurementError):
        vco.settle_time(time[:5], time[:5], 0.01)


def test_band_bits_are_lsb_first():
    assert vco.band_bits(1) == ["hi", "0", "0", "0", "0"]
    assert vco.band_bits(16) == ["0", "0", "0", "0", "hi"]
    with pytest.raises(ValueError):
        vco.band_bits(32)


PS = 1e-12


def test_period_prediction_on_a_line():
    measured = {0: 100 * PS, 1: 110 * PS, 2: 120 * PS}
    assert vco.predict_periods(measured, [3, 5]) == pytest.approx([130 * PS, 150 * PS])


def test_period_prediction_uses_the_nearest_bands():
    measured = {0: 40 * PS, 1: 100 * PS, 2: 110 * PS, 3: 120 * PS}
    assert vco.predict_periods(measured, [4]) == pytest.approx([130 * PS])


def test_period_prediction_needs_two_good_bands():
    with pytest.raises(vco.BandTableError):
        vco.predict_periods({0: 100 * PS}, [1])
    with pytest.raises(vco.BandTableError):
        vco.predict_periods({0: 100 * PS, 1: float("nan")}, [2])
    with pytest.raises(vco.BandTableError):
        vco.predict_periods({0: 100 * PS, 1: 50 * PS}, [4])


def test_run_plan_takes_slowest_for_length_and_fastest_for_step():
    for periods in ([100 * PS, 200 * PS], [200 * PS, 100 * PS]):
        stop, step = vco.plan_run(periods)
        assert stop == pytest.approx(vco.RUN_CYCLES * 200 * PS)
        assert step == pytest.approx(100 * PS / vco.PLANNED_STEPS_PER_CYCLE)


def test_run_plan_caps_the_step():
    _, step = vco.plan_run([600 * PS])
    assert step == pytest.approx(vco.PLANNED_STEP_CAP)


def test_run_plan_rejects_bad_periods():
    for periods in ([], [float("nan")], [-100 * PS], [0.0]):
        with pytest.raises(vco.BandTableError):
            vco.plan_run(periods)


def margin_table():
    # vdd/2 frequencies 3.0, 3.3, 3.6 GHz, each band tuning +-12% and -8%/+10%
    middle = {0: 3.6 * GHZ, 1: 3.3 * GHZ, 2: 3.0 * GHZ}
    table = {band: [f * 0.88, f, f * 1.12] for band, f in middle.items()}
    table[1] = [3.3 * GHZ * 0.92, 3.3 * GHZ, 3.3 * GHZ * 1.10]
    return table, middle


def test_tuning_margin_of_known_table():
    table, middle = margin_table()
    # band 1: steps 0.3/3.3 each way, room 8% below
    expected = 8 - (0.3 / 3.3 * 100 + 1.6)
    assert vco.tuning_margin_pct(table, middle, 1.6) == pytest.approx(expected)


def test_tuning_margin_adds_the_side_needs():
    table, middle = margin_table()
    plain = vco.tuning_margin_pct(table, middle, 1.6, bands=[1])
    assert vco.tuning_margin_pct(table, middle, 1.6, [1], below_pct=1.0) == pytest.approx(plain - 1.0)
    # 10% above against 8% below, so 1% more above still leaves the low side worst
    assert vco.tuning_margin_pct(table, middle, 1.6, [1], above_pct=1.0) == pytest.approx(plain)
    assert vco.tuning_margin_pct(table, middle, 1.6, [1], above_pct=3.0) == pytest.approx(plain - 1.0)


def test_tuning_margin_ignores_band_order():
    table, middle = margin_table()
    flipped = {2 - band: value for band, value in table.items()}
    flipped_middle = {2 - band: value for band, value in middle.items()}
    assert vco.tuning_margin_pct(flipped, flipped_middle, 1.6) == pytest.approx(
        vco.tuning_margin_pct(table, middle, 1.6))


def test_tuning_margin_bad_input_fails():
    table, middle = margin_table()
    with pytest.raises(vco.BandTableError):
        vco.tuning_margin_pct(table, {0: middle[0]}, 1.6)
    with pytest.raises(vco.BandTableError):
        vco.tuning_margin_pct({0: table[0], 1: table[1]}, middle, 1.6)
    with pytest.raises(vco.BandTableError):
        vco.tuning_margin_pct(table, middle, 1.6, bands=[7])
    with pytest.raises(vco.BandTableError):
        vco.tuning_margin_pct(table, {**middle, 1: float("nan")}, 1.6)


def test_serving_bands_take_one_band_beyond_each_end():
    middle = {band: (2.0 + 0.25 * band) * GHZ for band in range(12)}
    # 3.2 to 4.8 GHz holds 2.0 + 0.25 * (5 to 11); band 4 at 3.0 GHz lies one step below
    assert vco.serving_bands(middle, 3.2 * GHZ, 4.8 * GHZ) == list(range(4, 12))
    reversed_middle = {11 - band: value for band, value in middle.items()}
    assert vco.serving_bands(reversed_middle, 3.2 * GHZ, 4.8 * GHZ) == list(range(7, -1, -1))


def test_serving_bands_fail_without_a_band_in_reach():
    with pytest.raises(vco.BandTableError):
        vco.serving_bands({0: 1.0 * GHZ}, 3.2 * GHZ, 4.8 * GHZ)


def test_drift_needs_by_sign():
    # 0.02 %/K at 25 C: cooling to -40 loses 1.3%, warming to 125 gains 2%
    assert vco.drift_needs_pct(0.02, 25.0, (-40.0, 125.0)) == pytest.approx((1.3, 2.0))
    assert vco.drift_needs_pct(-0.02, 25.0, (-40.0, 125.0)) == pytest.approx((2.0, 1.3))
    assert vco.drift_needs_pct(0.02, 125.0, (-40.0, 125.0)) == pytest.approx((3.3, 0.0))
    with pytest.raises(ValueError):
        vco.drift_needs_pct(float("nan"), 25.0, (-40.0, 125.0))
    with pytest.raises(ValueError):
        vco.drift_needs_pct(0.02, 150.0, (-40.0, 125.0))


class BiasCorner:
    name = "tt"
    vdd = 0.7
    temp = 25.0
    rscale = cscale = 1.0
    cwire = 0.15e-15

    def includes(self):
        return "* models\n"


def test_bias_state_names_nodes_for_the_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(vco.spice, "run", lambda *args: "")
    monkeypatch.setattr(vco.spice, "final_state", lambda path: {
        "vdd": 0.7, "nbias": 0.39, "pbias": 0.29, "xbias.core": 0.30})
    state = vco.bias_state(BiasCorner(), tmp_path, prefix="xdut.xbias.")
    assert state == {"nbias": 0.39, "pbias": 0.29, "xdut.xbias.core": 0.30, "xvco.nfiltered": 0.39}


def test_bias_state_refuses_the_zero_current_state(monkeypatch, tmp_path):
    monkeypatch.setattr(vco.spice, "run", lambda *args: "")
    monkeypatch.setattr(vco.spice, "final_state", lambda path: {"vdd": 0.7, "nbias": 0.01, "pbias": 0.69})
    with pytest.raises(vco.spice.SimulationError):
        vco.bias_state(BiasCorner(), tmp_path)
    monkeypatch.setattr(vco.spice, "final_state", lambda path: {"vdd": 0.7, "pbias": 0.3})
    with pytest.raises(vco.spice.SimulationError):
        vco.bias_state(BiasCorner(), tmp_path)


def test_deck_too_fast_for_its_step_runs_again_at_a_shorter_one(monkeypatch, tmp_path):
    steps = []

    def deck(corner, folder, name, cases, stop, temp, max_step, **options):
        steps.append(max_step)
        if len(steps) == 1:
            raise vco.StepTooLong("too fast", 5e9)
        return [4e9] * len(cases), [1e-3] * len(cases)

    monkeypatch.setattr(vco, "_simulate_deck", deck)
    freqs, _ = vco.simulate(None, tmp_path, "tuning", [1, 2], max_step=5e-12)
    assert freqs == [4e9, 4e9]
    assert steps[0] == 5e-12
    assert steps[1] == pytest.approx(1 / (5e9 * vco.MIN_STEPS_PER_CYCLE * vco.RETRY_MARGIN))


def test_deck_that_stops_runs_again_at_a_finer_step(monkeypatch, tmp_path):
    runs = []

    def deck(corner, folder, name, cases, stop, temp, max_step, **options):
        runs.append((name, max_step))
        if len(runs) == 1:
            raise vco.spice.SimulationError("timestep too small")
        return [4e9] * len(cases), [1e-3] * len(cases)

    monkeypatch.setattr(vco, "_simulate_deck", deck)
    freqs, _ = vco.simulate(None, tmp_path, "bands", [1], max_step=4e-12)
    assert freqs == [4e9]
    assert runs == [("bands", 4e-12), ("bands_fine", pytest.approx(2.8e-12))]


def test_deck_that_stops_twice_fails(monkeypatch, tmp_path):
    def deck(corner, folder, name, cases, stop, temp, max_step, **options):
        raise vco.spice.SimulationError("timestep too small")

    monkeypatch.setattr(vco, "_simulate_deck", deck)
    with pytest.raises(vco.spice.SimulationError):
        vco.simulate(None, tmp_path, "bands", [1])


def test_deck_still_too_fast_fails(monkeypatch, tmp_path):
    def deck(corner, folder, name, cases, stop, temp, max_step, **options):
        raise vco.StepTooLong("too fast", 5e9)

    monkeypatch.setattr(vco, "_simulate_deck", deck)
    with pytest.raises(measure.MeasurementError):
        vco.simulate(None, tmp_path, "tuning", [1, 2])


def settled_wave(periods, current=-1e-3, points=40):
    """A square wave at vdd = 0.7 V whose cycles last PERIODS in turn, with a fixed ring current."""
    time = np.concatenate([[0.0], np.cumsum(periods)])
    grid = np.concatenate([np.linspace(start, stop, points, endpoint=False) for start, stop in zip(time, time[1:])]
                          + [[time[-1]]])
    phase = np.interp(grid, time, np.arange(time.size)) % 1
    return {"time": grid, "out0": np.where(phase < 0.5, 0.0, 0.7), "ring0": np.full(grid.size, current)}


def test_settled_window_skips_the_start(monkeypatch, tmp_path):
    # six slow cycles of 150 ps, then 100 ps, so only the settled edges give 10 GHz
    wave = settled_wave([150e-12] * 6 + [100e-12] * 8)
    monkeypatch.setattr(vco, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(vco.spice, "run", lambda *args: "")
    monkeypatch.setattr(vco.spice, "read_wrdata", lambda path, columns: wave)
    freqs, powers = vco._simulate_deck(BiasCorner(), tmp_path, "band", [(0, 0.35)], wave["time"][-1], None,
                                       1e-12, lean=True, settle_edges=6)
    assert freqs[0] == pytest.approx(10e9, rel=1e-3)
    assert powers[0] == pytest.approx(0.7e-3, rel=1e-6)
    skipped, _ = vco._simulate_deck(BiasCorner(), tmp_path, "band", [(0, 0.35)], wave["time"][-1], None,
                                    1e-12, lean=True, settle_edges=1)
    assert skipped[0] < 9.5e9


def test_settled_window_needs_its_edges(monkeypatch, tmp_path):
    wave = settled_wave([100e-12] * 8)
    monkeypatch.setattr(vco, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(vco.spice, "run", lambda *args: "")
    monkeypatch.setattr(vco.spice, "read_wrdata", lambda path, columns: wave)
    with pytest.raises(vco.TooFewEdges):
        vco._simulate_deck(BiasCorner(), tmp_path, "band", [(0, 0.35)], wave["time"][-1], None,
                           1e-12, settle_edges=6)


def test_short_run_goes_again_longer(monkeypatch, tmp_path):
    stops = []

    def deck(corner, folder, name, cases, stop, temp, max_step, **options):
        stops.append(stop)
        assert options == {"lean": True, "settle_edges": 6}
        if len(stops) == 1:
            raise vco.TooFewEdges("short")
        return [4e9] * len(cases), [1e-3] * len(cases)

    monkeypatch.setattr(vco, "_simulate_deck", deck)
    freqs, _ = vco.simulate(None, tmp_path, "band", [1], stop=2e-9, lean=True, settle_edges=6)
    assert freqs == [4e9]
    assert stops == [2e-9, pytest.approx(vco.SHORT_RETRY * 2e-9)]


def test_short_run_still_short_fails(monkeypatch, tmp_path):
    def deck(corner, folder, name, cases, stop, temp, max_step, **options):
        raise vco.TooFewEdges("short")

    monkeypatch.setattr(vco, "_simulate_deck", deck)
    with pytest.raises(measure.MeasurementError):
        vco.simulate(None, tmp_path, "band", [1], settle_edges=6)
