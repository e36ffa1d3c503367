import numpy as np
import pytest

from strobe import div
from strobe.measure import MeasurementError

PERIOD = 1 / 7e9


def edge_trains(moduli, delay=0.3, jitter=0.0, seed=1):
    """VCO edges and the div edges a perfect divider would give for MODULI."""
    vco = np.arange(sum(moduli) + 40) * PERIOD
    launch = 5 + np.concatenate([[0], np.cumsum(moduli)])
    shift = np.random.default_rng(seed).uniform(-jitter, jitter, launch.size)
    return vco, vco[launch] + (delay + shift) * PERIOD


def test_counts_match_moduli():
    moduli = [16, 11, 21, 15, 16, 15]
    vco, edges = edge_trains(moduli)
    assert list(div.count_cycles(vco, edges)) == moduli


def test_counts_survive_delay_wander():
    moduli = [12, 19, 13, 18]
    vco, edges = edge_trains(moduli, delay=0.8, jitter=0.3)
    assert list(div.count_cycles(vco, edges)) == moduli


def test_missing_vco_edge_shows_as_short_cycle():
    vco, edges = edge_trains([16, 11, 21])
    gap = np.searchsorted(vco, edges[1]) + 4
    assert list(div.count_cycles(np.delete(vco, gap), edges)) == [16, 10, 21]


def test_missing_div_edge_merges_cycles():
    vco, edges = edge_trains([16, 11, 21])
    assert list(div.count_cycles(vco, np.delete(edges, 2))) == [16, 32]


@pytest.mark.parametrize("vco, edges", [
    ([], [1e-9, 2e-9]),
    (np.arange(50) * PERIOD, []),
    (np.arange(50) * PERIOD, [3e-9, 2e-9, 4e-9]),
    (np.arange(50) * PERIOD, [2e-9, np.nan]),
    (np.arange(10) * PERIOD, [0.5 * PERIOD, 20 * PERIOD]),
])
def test_bad_edges_raise(vco, edges):
    with pytest.raises(MeasurementError):
        div.count_cycles(vco, edges)


def test_clock_to_div_delay():
    vco, edges = edge_trains([16, 11, 21], delay=0.4)
    delay, spread = div.clock_to_div(vco, edges)
    assert delay == pytest.approx(0.4 * PERIOD)
    assert spread == pytest.approx(0, abs=1e-15)


def test_moduli_from_bits():
    time = np.array([0.0, 1.0, 1.1, 2.0])
    value = [np.array([0.0, 0.0, 0.7, 0.7]), np.array([0.7, 0.7, 0.0, 0.0]),
             np.zeros(4), np.zeros(4), np.array([0.7, 0.7, 0.7, 0.7])]
    assert list(div.moduli_at(time, value, 0.35, [0.5, 1.5])) == [18, 17]
    with pytest.raises(MeasurementError):
        div.moduli_at(time, value, 0.35, [2.5])
    with pytest.raises(MeasurementError):
        div.moduli_at(time, [], 0.35, [0.5])


@pytest.mark.parametrize("counts", [[15, 17, 15, 16], [16, 15, 16, 15]])
def test_failed_modulus_is_the_expected_one(counts):
    expected = [15, 16, 15, 16]
    failed, checked = div.failed_moduli(counts, expected, [15, 16])
    wrong = {e for c, e in zip(counts, expected) if c != e}
    assert failed == sorted(wrong)
    assert checked == {15: 2, 16: 2}


def test_unchecked_modulus_fails():
    failed, checked = div.failed_moduli([15, 15, 16], [15, 15, 16], [15, 16])
    assert failed == [16]
    assert checked[16] == 1
    with pytest.raises(MeasurementError):
        div.failed_moduli([15, 16], [15], [15, 16])


def test_steps_are_directed():
    expected = [15, 16, 15, 16, 16, 15]
    assert div.steps(expected, 15, 16) == 2
    assert div.steps(expected, 16, 15) == 2
    assert div.steps(expected, 16, 16) == 1


def test_frequency_between_edges():
    vco = np.arange(200) * PERIOD
    assert div.frequency_between(vco, 10 * PERIOD, 150 * PERIOD) == pytest.approx(7e9)
    slow = np.arange(100) * 2 * PERIOD
    assert div.frequency_between(slow, 0, 150 * PERIOD) == pytest.approx(3.5e9)


def test_frequency_between_follows_the_window():
    vco = np.concatenate([np.arange(50) * 2 * PERIOD, 100 * PERIOD + np.arange(1, 100) * PERIOD])
    assert div.frequency_between(vco, 0, 98 * PERIOD) == pytest.approx(3.5e9)
    assert div.frequency_between(vco, 101 * PERIOD, 190 * PERIOD) == pytest.approx(7e9)


@pytest.mark.parametrize("start, stop", [(5 * PERIOD, 6 * PERIOD), (50 * PERIOD, 10 * PERIOD)])
def test_frequency_between_needs_a_window(start, stop):
    with pytest.raises(MeasurementError):
        div.frequency_between(np.arange(100) * PERIOD, start, stop)


def test_first_scored_follows_a_slipped_sequence():
    on_time = [16] * 10 + [11, 11, 11, 12]
    slipped = [16] * 8 + [11, 11, 11, 12]
    assert div.first_scored(on_time, 11, 7) == 10
    assert div.first_scored(slipped, 11, 7) == 8


def test_first_scored_fails_on_a_short_warmup_or_a_missing_modulus():
    with pytest.raises(MeasurementError):
        div.first_scored([16] * 5 + [11, 11], 11, 7)
    with pytest.raises(MeasurementError):
        div.first_scored([16] * 10 + [12, 12], 11, 7)
    with pytest.raises(MeasurementError):
        div.first_scored([[16, 11]], 11, 0)


def test_point_shares_follow_the_step_density():
    # coarse steps for the first 10 ns, four times finer for the next 10 ns
    time = np.concatenate([np.arange(0, 10e-9, 1e-12), np.arange(10e-9, 20e-9 + 1e-15, 0.25e-12)])
    shares = div.point_shares(time, [0.0, 10e-9, 20e-9])
    assert shares == pytest.approx([0.2, 0.8], abs=1e-3)
    assert div.point_shares(time, [0.0, 5e-9, 20e-9]) == pytest.approx([0.1, 0.9], abs=1e-3)


@pytest.mark.parametrize("time, bounds", [
    (np.linspace(0, 1e-9, 11), [0.0, 2e-9]),
    (np.linspace(0, 1e-9, 11), [0.5e-9, 0.2e-9]),
    (np.linspace(0, 1e-9, 11), [0.5e-9]),
    (np.array([0.0, 2e-10, 1e-10, 1e-9]), [0.0, 1e-9]),
    (np.array([0.0, np.nan, 1e-9]), [0.0, 1e-9]),
])
def test_point_shares_refuse_bad_spans(time, bounds):
    with pytest.raises(MeasurementError):
        div.point_shares(time, bounds)


class DivCorner:
    name = "tt"
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return "* models\n"


@pytest.mark.parametrize("trap_fails", [False, True])
def test_divider_run_falls_back_to_gear(monkeypatch, tmp_path, trap_fails):
    from benches import div as bench

    methods = []

    def run(deck, folder, name):
        methods.append("trap" if "method=trap" in deck else "gear" if "method=gear" in deck else "none")
        if trap_fails and methods[-1] == "trap":
            raise bench.spice.SimulationError("divider: timestep too small")
        return ""

    monkeypatch.setattr(bench.vco, "bias_state", lambda corner, folder: {"nbias": 0.39})
    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench, "score_divider", lambda corner, data: {"moduli_failed": 0})
    assert bench.run_divider(DivCorner(tmp_path)) == {"moduli_failed": 0}
    assert methods == (["trap", "gear"] if trap_fails else ["trap"])


def test_divider_run_fails_when_gear_stops_too(monkeypatch, tmp_path):
    from benches import div as bench

    def run(deck, folder, name):
        raise bench.spice.SimulationError("divider: timestep too small")

    monkeypatch.setattr(bench.vco, "bias_state", lambda corner, folder: {"nbias": 0.39})
    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(bench.spice.SimulationError):
        bench.run_divider(DivCorner(tmp_path))
