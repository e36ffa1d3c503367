from pathlib import Path

import numpy as np
import pytest

from model import noise as device_noise
from model.blocks import Blocks, Dtc, Divider, Filter, Noise, Pump, Ring
from strobe import noise

CASES = Path(__file__).parent / "cases"
PERIOD = 300e-12
Q_MAX = 10e-15
CHARGE = 0.5e-15


def gamma(x):
    return 0.3 + 0.8 * np.cos(x) + 0.2 * np.sin(2 * x)


def kicked_edges(phases, window=6, lead=3):
    """Rising edges of a ring kicked once a window, each kick moving later edges by Γ·Δq/q_max.

    Each kick lands at its phase after the edge that starts its window, as the edges stand then.
    """
    edges = 1e-9 + np.arange(lead + window * len(phases)) * PERIOD
    kicks = []
    for index, phase in enumerate(phases):
        start = lead + window * index
        kicks.append(edges[start] + phase / (2 * np.pi) * PERIOD)
        edges[start + 1:] -= gamma(phase) * CHARGE / Q_MAX * PERIOD / (2 * np.pi)
    return edges, np.array(kicks)


def test_isf_from_kicks_has_known_size_and_sign():
    phases = (np.arange(20) + 0.5) / 20 * 2 * np.pi
    edges, kicks = kicked_edges(np.random.default_rng(3).permutation(phases))
    steps, found = noise.phase_shifts(edges, kicks, 2)
    expected = np.random.default_rng(3).permutation(phases)
    assert found == pytest.approx(expected, abs=1e-9)
    assert steps * Q_MAX / CHARGE == pytest.approx(gamma(expected), rel=1e-6, abs=1e-9)

    # Γ > 0 near x = 0 moves the edges earlier, a phase advance
    assert steps[np.argmin(np.abs(expected - 0.16))] > 0
    dc, rms, fit = noise.isf_fit(found, steps * Q_MAX / CHARGE)
    assert dc == pytest.approx(0.3, rel=1e-6)
    assert rms == pytest.approx(np.sqrt(0.3 ** 2 + 0.8 ** 2 / 2 + 0.2 ** 2 / 2), rel=1e-6)
    assert fit(np.array([1.0])) == pytest.approx(gamma(1.0), rel=1e-6)


def test_kick_pushing_a_falling_node_back_adds_no_edge():
    time = np.linspace(0, 4e-9, 40001)
    voltage = 0.2 + 0.2 * np.sin(2 * np.pi * time / 1e-9)
    # a bump on the falling side that crosses mid-swing up and down again
    voltage += 0.05 * np.exp(-((time - 1.52e-9) / 10e-12) ** 2)
    assert noise.measure.crossings(time, voltage, 0.2, "rise").size == 4
    edges = noise.rising_edges(time, voltage, 0.1, 0.3)
    assert edges == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-12)


def test_edge_inside_the_kick_pulse_is_not_the_reference():
    edges, kicks = kicked_edges([0.05, 3.0])
    # the kick counts from the edge a period back, which gives the same phase and step
    steps, phases = noise.phase_shifts(edges, kicks, 2, guard=0.1 * PERIOD)
    assert phases[0] == pytest.approx(0.05, abs=1e-9)
    assert steps[0] * Q_MAX / CHARGE == pytest.approx(gamma(0.05), rel=1e-6)


def test_kick_needs_settled_edges():
    edges, kicks = kicked_edges([1.0, 2.0], window=3)
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(edges, kicks, 2)
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts([1e-9, np.nan, 2e-9, 3e-9], [1.5e-9], 0)
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(edges, kicks[::-1], 0)
    with pytest.raises(noise.NoiseError):
        noise.isf_fit([0.1, 0.2], [1.0, 2.0])


def test_edge_jitter_from_sigma_and_slope():
    assert noise.edge_jitter(2e-3, 0.5e12) == pytest.approx(4e-15)
    assert noise.edge_jitter(2e-3, -0.5e12) == pytest.approx(4e-15)
    assert noise.edge_jitter(1e-3, 0.25e12) == pytest.approx(4e-15)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(1e-3, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(float("nan"), 1e12)


def test_accumulated_noise_grows_then_settles():
    # sqrt(1e-23 * 1e-10 / 2) / 1 fF
    assert noise.accumulated_sigma_v(1e-23, 1e-10, 1e-15) == pytest.approx(22.36e-3, rel=1e-3)
    # a long swing on 1 fF and 100 uS settles at sqrt(4e-24 / (4 * 1e-4 * 1e-15))
    assert noise.accumulated_sigma_v(4e-24, 1e-9, 1e-15, 1e-4) == pytest.approx(3.162e-3, rel=1e-3)
    short = noise.accumulated_sigma_v(1e-23, 1e-13, 1e-15, 1e-6)
    assert short == pytest.approx(noise.accumulated_sigma_v(1e-23, 1e-13, 1e-15), rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.accumulated_sigma_v(1e-23, 1e-10, 0.0)


def test_phase_noise_hand_case():
    # 0.25 * 1e-22 / (1e-28 * 2 * (2 pi 1 MHz)^2) = 3.166e-9
    assert noise.hajimiri_dbc(0.5, 1e-22, 10e-15, 1e6) == pytest.approx(-84.994, abs=0.01)
    assert noise.hajimiri_dbc(0.5, 1e-22, 10e-15, 10e6) == pytest.approx(-104.994, abs=0.01)
    assert noise.hajimiri_dbc(1.0, 1e-22, 10e-15, 1e6) == pytest.approx(-84.994 + 6.021, abs=0.01)
    assert noise.cubic_corner(100e3, 0.2, 0.5) == pytest.approx(16e3)
    with pytest.raises(noise.NoiseError):
        noise.hajimiri_dbc(0.5, 1e-22, 0.0, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.phase_noise_dbc(-1.0, 1e6)


def test_white_and_flicker_split():
    freq = np.logspace(3, 10, 36)
    white, flicker = noise.split_noise(freq, 1e-23 + 1e-18 / freq, 1e10)
    assert white == pytest.approx(1e-23, rel=1e-3)
    assert flicker / white == pytest.approx(1e5, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.split_noise(freq, -np.ones_like(freq), 1e10)
    with pytest.raises(noise.NoiseError):
        noise.split_noise(freq, np.ones_like(freq), 1e3)


def test_ring_structure_of_a_starved_ring():
    shape = noise.ring_structure((CASES / "noise_ring.spice").read_text())
    assert shape["loop"] == ["a", "b", "c"]
    assert shape["node"] == "a" and shape["input"] == "c"
    assert shape["supplies"] == {"rail": True}
    with pytest.raises(noise.NoiseError):
        noise.ring_structure((CASES / "noise_ring.spice").read_text(), "missing")
    with pytest.raises(noise.NoiseError):
        noise.ring_structure(".subckt vco vdd vss out\nN1 out vdd vss vss nmos_rvt\n.ends\n")


def test_local_deck_holds_every_neighbour():
    flat = noise.flatten(["xring vdd 0 vctrl nbias 0 0 0 0 0 out vco"],
                         (CASES / "noise_ring.spice").read_text())
    state = {n: 0.1 for n in ("vdd", "vctrl", "nbias", "out")}
    state |= {f"xring.{n}": 0.2 for n in ("a", "b", "c", "rail", "pdiode")}
    lines = noise.local_deck(["* test"], flat, state, "xring.a", set(), "a")
    assert sum(line.startswith("N") for line in lines) == 4
    assert any(line.startswith("vfix") and " xring.c " in line for line in lines)
    assert any(line.startswith("vhold0 xring.a ") for line in lines)
    with pytest.raises(noise.NoiseError):
        noise.local_deck(["* test"], flat, {"vdd": 0.7}, "xring.a", set(), "a")


def test_held_deck_needs_source_values():
    circuit = ["* test", "vdd vdd 0 pwl(0 0 1n 0.7)", "r1 vdd a 1k"]
    deck = noise.held_deck(circuit, {"vdd": 0.7, "a": 0.7}, {"a": 0.7}, ["a"], "t")
    assert "vdd vdd 0 dc 0.7" in deck and "vhold0 a 0 dc 0.7 ac 1" in deck
    with pytest.raises(noise.NoiseError):
        noise.held_deck(circuit, {"a": 0.7}, {"a": 0.7}, ["a"], "t")


def test_held_deck_leaves_bias_cell_to_its_own_nodeset():
    circuit = ["* test", "vdd vdd 0 dc 0.7", "r1 vdd a 1k"]
    state = {"vdd": 0.7, "a": 0.3, "xbias.core": 0.29}
    deck = noise.held_deck(circuit, state, {}, [], "t")
    assert "v(a)=0.3" in deck
    assert "xbias.core" not in deck


def test_lock_point_and_dtc_code():
    blocks = Blocks(corner="tt", vdd=0.7, temp=25, fref=250e6,
                    ring=Ring(vctrl=[0.2, 0.4], freq={3: [3e9, 4e9], 4: [3.5e9, 4.5e9]}, drift_per_k=0),
                    dtc=Dtc(codes=[0, 1000], delay=[100e-12, 1100e-12]),
                    pump=Pump(unit_a=3.125e-6, up_a={0: 5e-5}, dn_a={0: 5e-5}, trim_step=0.02),
                    filter=Filter(r=4e3, c1=2e-11, c2=1e-12), divider=Divider(delay_s=5e-11))
    assert noise.lock_point(blocks) == (4, 0.3, pytest.approx(4e9))
    assert noise.lock_point(blocks, (3, 0.4)) == (3, 0.4, pytest.approx(4e9))
    with pytest.raises(noise.NoiseError):
        noise.lock_point(blocks, (9, 0.3))
    assert noise.dtc_point(blocks, 4e9) == (250, pytest.approx(350e-12))
    blocks.dtc.delay = [1100e-12, 100e-12]
    with pytest.raises(noise.NoiseError):
        noise.dtc_point(blocks, 4e9)


def test_density_between_record_points():
    freq = np.array([1e3, 1e5, 1e7])
    density = np.array([1e-20, 1e-22, 1e-24])
    assert noise.at_frequency(freq, density, 1e4) == pytest.approx(1e-21, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.at_frequency(freq, density, 1e8)


def test_ring_offsets_follow_a_filtered_source():
    plain = Noise(ring_white_dbc=-90.0)
    f = np.array([1e6, 1e7])
    assert device_noise.ring_white(plain, f) == pytest.approx([1e-9, 1e-11])

    # a record 20 dB under the 1/f^2 line at 10 MHz and beyond
    filtered = Noise(ring_white_dbc=-90.0, ring_offsets_hz=[1e6, 1e7, 1e8],
                     ring_offsets_dbc=[-90.0, -130.0, -150.0])
    assert device_noise.ring_white(filtered, np.array([1e6, 1e7, 1e8, 1e9])) == pytest.approx(
        [1e-9, 1e-13, 1e-15, 1e-17])
    between = device_noise.ring_white(filtered, np.array([10 ** 6.5]))[0]
    assert between == pytest.approx(10 ** -11, rel=1e-9)

    garbled = Noise(ring_white_dbc=-90.0, ring_offsets_hz=[1e7, 1e6], ring_offsets_dbc=[-90.0, -110.0])
    with pytest.raises(ValueError):
        device_noise.ring_white(garbled, f)
    with pytest.raises(ValueError):
        device_noise.ring_white(Noise(ring_offsets_hz=[1e6, 1e7], ring_offsets_dbc=[-90.0]), f)
