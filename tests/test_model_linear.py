"""Continuous loop figures, noise bandwidth, worst-of picks and the calibration law."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, noise
from model.blocks import Blocks, Noise

CASE = Path(__file__).parent / "cases" / "model_record.json"


def test_crossover_without_c2():
    # G = A(1 + s R C1)/s^2: with w R C1 = 1 at 4 MHz, |G| = 1 needs A = w^2/sqrt(2), margin 45
    omega = 2 * math.pi * 4e6
    c1, n, kvco = 36e-12, 16, 4e9
    r = 1 / (omega * c1)
    icp = omega ** 2 / math.sqrt(2) * n * c1 / kvco
    f, margin = linear.crossover(icp, kvco, n, r, c1, 0.0)
    assert f == pytest.approx(4e6, rel=1e-6)
    assert margin == pytest.approx(45.0, abs=1e-4)


def test_crossover_at_the_margin_peak():
    # C1/C2 = 13, crossover at 1/(R sqrt(C1 Cs)) where the margin peaks at atan((b-1)/(2 sqrt b))
    r, c1 = 4e3, 36e-12
    c2 = c1 / 13
    series = c1 * c2 / (c1 + c2)
    omega = 1 / (r * math.sqrt(c1 * series))
    z = math.hypot(1, omega * r * c1) / (omega * (c1 + c2) * math.hypot(1, omega * r * series))
    n, kvco = 16.3, 3.8e9
    icp = omega * n / (z * kvco)
    f, margin = linear.crossover(icp, kvco, n, r, c1, c2)
    assert f == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(13 / (2 * math.sqrt(14)))), abs=1e-4)


def test_noise_bandwidth_known_case():
    # zeta = 1/2: Bl = omega_n/2
    assert linear.noise_bandwidth(0.5, 2e6) == pytest.approx(1e6)


def test_noise_bandwidth_against_the_integral():
    zeta, omega_n = 0.7, 2 * math.pi * 1e6
    f = np.linspace(0, 2e9, 4_000_001)
    s = 2j * math.pi * f
    h = (2 * zeta * omega_n * s + omega_n ** 2) / (s ** 2 + 2 * zeta * omega_n * s + omega_n ** 2)
    density = np.abs(h) ** 2
    integral = np.sum((density[1:] + density[:-1]) / 2 * np.diff(f))
    assert linear.noise_bandwidth(zeta, omega_n) == pytest.approx(integral, rel=2e-3)


def test_second_order_terms():
    # omega_n^2 = Icp Kvco/(N C1), zeta = omega_n R C1/2
    zeta, omega_n = linear.second_order(50e-6, 4e9, 16, 4e3, 36e-12)
    assert omega_n == pytest.approx(math.sqrt(50e-6 * 4e9 / (16 * 36e-12)))
    assert zeta == pytest.approx(omega_n * 4e3 * 36e-12 / 2)


@pytest.mark.parametrize("values, worst", [([3.0, 5.9], 5.9), ([5.9, 3.0], 5.9), ([2.4, 5.0], 2.4),
                                           ([5.0, 2.4], 2.4), ([2.6, 6.3], 6.3), ([6.3, 2.6], 6.3)])
def test_worst_bandwidth_in_both_orders(values, worst):
    assert linear.worst_bandwidth(values) == worst


@pytest.mark.parametrize("values", [[55.0, 62.0], [62.0, 55.0]])
def test_worst_margin_in_both_orders(values):
    assert linear.worst_margin(values) == 55.0


def test_derived_numerator_puts_the_crossover_on_target():
    numerator = linear.derived_cal_numerator()
    # a count difference of 20 over 128 cycles at nint = 16, with N = nint
    delta, nint = 20, 16
    kvco = delta * 250e6 * nint / (128 * 0.35 * 0.7)
    f, _ = linear.crossover(3.125e-6 * numerator / delta, kvco, nint, 4e3, 36e-12, 2.8e-12)
    assert f == pytest.approx(4e6, rel=1e-9)


def test_numerator_is_read_from_the_rtl(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "kvco_cal.sv").write_text("parameter int unsigned CAL_NUMERATOR = 544\n")
    assert linear.cal_numerator(tmp_path) == 544
    (tmp_path / "rtl" / "kvco_cal.sv").write_text("parameter int unsigned COUNT_CYCLES = 256\n")
    with pytest.raises(ValueError):
        linear.cal_numerator(tmp_path)
    with pytest.raises(OSError):
        linear.cal_numerator(tmp_path / "nowhere")


def test_icp_follows_the_counts():
    blocks = Blocks.load(CASE)
    icp, delta = linear.icp_code(blocks, 9, 16, 272)
    assert icp == math.floor(272 / delta + 0.5) - 8
    # four times the numerator asks for more current, clipped at 15
    assert linear.icp_code(blocks, 9, 16, 4 * 272)[0] == 15


def test_loop_at_tt_lands_near_target():
    blocks = Blocks.load(CASE)
    loop = linear.loop_at(blocks, 16.3, 272)
    assert 2.5 < loop["bw_mhz"] < 6
    assert loop["pm_deg"] > 55
    assert blocks.ring.freq[loop["band"]][0] < 16.3 * 250e6 < blocks.ring.freq[loop["band"]][-1]


def test_resistor_noise_sits_on_vctrl():
    # far below the crossover the loop cancels it; at C2 = 0 and high offset vctrl carries 4kTR
    blocks = Blocks.load(CASE)
    loop = {"n": 16.0, "icp_a": 1e-12, "kvco": 4e9}
    blocks.filter.c2 = 0.0
    f = np.array([1e8])
    density = noise.output_noise(blocks, Noise(), loop, f)["resistor"]
    expected = 4 * 1.380649e-23 * 298.15 * 4e3 * (4e9 / 1e8) ** 2
    assert density[0] == pytest.approx(expected, rel=1e-3)


def test_reference_jitter_passes_in_band():
    blocks = Blocks.load(CASE)
    loop = linear.loop_at(blocks, 16.0, 272)
    f = np.array([1e4])
    density = noise.output_noise(blocks, Noise(ref_jitter_s=1e-12), loop, f)["reference"]
    expected = (2 * math.pi * 4e9) ** 2 * 2 * 1e-24 / 250e6
    assert density[0] == pytest.approx(expected, rel=1e-3)


def test_jitter_of_white_ring_noise_scales_with_its_level():
    blocks = Blocks.load(CASE)
    loop = linear.loop_at(blocks, 16.0, 272)
    _, quiet = noise.random_jitter(blocks, Noise(ring_carrier_hz=4e9, ring_white_dbc=-100), loop)
    _, loud = noise.random_jitter(blocks, Noise(ring_carrier_hz=4e9, ring_white_dbc=-80), loop)
    assert loud["ring"] / quiet["ring"] == pytest.approx(10, rel=1e-6)
    assert loud["resistor"] == pytest.approx(quiet["resistor"])


def test_band_search_picks_the_nearer_band():
    blocks = Blocks.load(CASE)
    half = blocks.vdd / 2
    for n_ratio in np.linspace(12.8, 19.2, 161):
        nint = int(n_ratio)
        frac = round((n_ratio - nint) * 2 ** 20)
        band = linear.band_search(blocks, nint, frac)
        error = {b: abs(linear.Plant(blocks, band=b).ring(half) / (n_ratio * blocks.fref) - 1)
                 for b in (band - 1, band, band + 1) if 0 <= b < 32}
        # one long count resolves about 0.4% of frequency between the pair
        assert error[band] <= min(error.values()) + 0.008, n_ratio


def test_output_variance_stays_linear_in_reference_jitter():
    # four times the DTC's code-0 delay, so a bound at the undelayed edge would cut 40% of
    # the edges; the same seed draws the same normals at both levels
    blocks = Blocks.load(CASE)
    blocks.noise = Noise()
    loop = linear.loop_at(blocks, 16.0, 272)
    large = 4 * blocks.dtc.delay[0]
    gains = []
    for sigma in (1e-12, large):
        _, output, _ = linear.reference_response(blocks, loop["band"], loop["icp"], 16, cycles=20000,
                                                 sigma_s=sigma)
        gains.append(np.var(output) / sigma ** 2)
    assert gains[1] == pytest.approx(gains[0], rel=0.05)


def with_ladder(blocks, ohms, held):
    return dataclasses.replace(blocks, filter=dataclasses.replace(blocks.filter,
                                                                  precharge_ohms={1: ohms, 2: ohms, 3: ohms}),
                               pfd=dataclasses.replace(blocks.pfd, pre_held=held))


def test_kvco_counts_at_the_taps_without_a_ladder_record():
    blocks = Blocks.load(CASE)
    low, high = linear.kvco_counts(blocks, 9, 16)
    assert low == linear.div_count(blocks, 9, linear.KVCO_LOW * blocks.vdd, 16, linear.KVCO_CYCLES)
    assert high == linear.div_count(blocks, 9, linear.KVCO_HIGH * blocks.vdd, 16, linear.KVCO_CYCLES)


def test_a_stiff_ladder_counts_as_the_taps_do():
    blocks = Blocks.load(CASE)
    ideal = linear.kvco_counts(blocks, 9, 16)
    counts = linear.kvco_counts(with_ladder(blocks, 1.0, held=True), 9, 16)
    assert all(abs(a - b) <= 1 for a, b in zip(counts, ideal))


def test_the_pump_against_a_soft_ladder_shrinks_the_difference():
    blocks = Blocks.load(CASE)
    low, high = linear.kvco_counts(with_ladder(blocks, 1.0, held=True), 9, 16)
    held = linear.kvco_counts(with_ladder(blocks, 3000.0, held=True), 9, 16, icp=15)
    free = linear.kvco_counts(with_ladder(blocks, 3000.0, held=False), 9, 16, icp=15)
    # settling alone costs a little, the pump far more (30, 26 and 1 counts)
    assert 0.8 * (high - low) <= held[1] - held[0] < high - low
    assert free[1] - free[0] < (held[1] - held[0]) / 2
