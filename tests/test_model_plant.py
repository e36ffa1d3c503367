"""Sampled plant: filter steps, static offset and sense sign, open-loop counts."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model.blocks import Blocks, BlocksError, Noise
from model.plant import Filter, Interpolation, Plant, PlantError

CASE = Path(__file__).parent / "cases" / "model_record.json"


@pytest.fixture(scope="module")
def blocks():
    return Blocks.load(CASE)


def test_filter_relaxes_to_the_shared_voltage():
    # equal capacitors, C2 at 1 V and C1 at 0: half a volt each, tau = R*C/2
    filt = Filter(1e3, 1e-12, 1e-12)
    v_c1, vctrl = filt.state(0.0, 1.0, 0.0, 0.5e-9)
    assert vctrl == pytest.approx(0.5 + 0.5 * math.exp(-1), rel=1e-12)
    assert v_c1 == pytest.approx(0.5 - 0.5 * math.exp(-1), rel=1e-12)


def test_filter_step_under_current():
    # 1 uA into 1 pF + 1 pF through 1 kohm: the charge ramps, the drop settles at I*R*C1/(C1+C2)
    filt = Filter(1e3, 1e-12, 1e-12)
    t = 2e-9
    v_c1, vctrl = filt.state(0.0, 0.0, 1e-6, t)
    tau = 0.5e-9
    across = 0.5e-3 * (1 - math.exp(-t / tau))
    assert v_c1 + vctrl == pytest.approx(1e-6 * t / 1e-12, rel=1e-12)
    assert vctrl - v_c1 == pytest.approx(across, rel=1e-12)


def test_filter_without_c2_steps_by_ir():
    filt = Filter(4e3, 36e-12, 0.0)
    v_c1, vctrl = filt.state(0.3, 0.3, 50e-6, 100e-12)
    assert v_c1 == pytest.approx(0.3 + 50e-6 * 100e-12 / 36e-12)
    assert vctrl - v_c1 == pytest.approx(50e-6 * 4e3)


def test_scalar_interpolation_matches_np_interp(blocks):
    line = Interpolation([0.0, 1.0, 3.0], [10.0, 20.0, 0.0])
    for x, expected in ((-1.0, 10.0), (0.0, 10.0), (0.5, 15.0), (1.0, 20.0), (2.0, 10.0),
                        (3.0, 0.0), (4.0, 0.0)):
        assert line.at(x) == expected
    assert math.isnan(line.at(math.nan))
    assert Interpolation([0, 2], [5.0, 1.0]).at(1) == 3.0

    # a measured curve, to the bit, inside, on the points and past both ends
    vctrl, freq = blocks.ring.vctrl, blocks.ring.freq[9]
    points = np.concatenate((np.random.default_rng(3).uniform(-0.1, 0.8, 500), vctrl))
    curve = Interpolation(vctrl, freq)
    assert [curve.at(x) for x in points.tolist()] == np.interp(points, vctrl, freq).tolist()


@pytest.mark.parametrize("linear_ends", [False, True])
def test_phase_gain_matches_the_array_form(blocks, linear_ends):
    railed = Blocks.load(CASE)
    railed.pump.compliance_v = [0.12, 0.52]
    second = dataclasses.replace(blocks, filter=dataclasses.replace(blocks.filter, c2=0.0))
    nodes, weights = np.polynomial.legendre.leggauss(6)
    for record, vctrl in ((blocks, 0.34), (railed, 0.51), (blocks, 0.66), (blocks, 0.06), (second, 0.34),
                          (second, 0.06)):
        plant = Plant(record, band=9, pre=0, vctrl=vctrl, offset_ppm=300.0, temp=record.temp + 20,
                      linear_ends=linear_ends)
        plant.v_c1 = vctrl - 0.01
        for current, span in ((40e-6, 150e-12), (-40e-6, 4e-9), (400e-6, 2e-9), (0.0, 1e-9)):
            times = span / 2 * (nodes + 1)
            _, volts = plant.filter.state(plant.v_c1, plant.vctrl, current, times)
            expected = float(np.dot(weights, plant.ring(np.clip(volts, *plant.rails)))) * span / 2
            assert plant._phase_gain(current, span) == expected

    # a settled filter with no current gains f*span
    plant = Plant(blocks, band=9, pre=0, vctrl=0.3)
    assert plant._phase_gain(0.0, 1e-9) == pytest.approx(plant.frequency() * 1e-9, rel=1e-12)


def test_ring_follows_each_change_of_its_scale(blocks):
    record = Blocks.load(CASE)
    record.ring.drift_per_k = -2e-4
    plant = Plant(record, band=9, pre=0, vctrl=0.3)
    bare = plant.frequency()
    plant.offset_ppm = 500.0
    assert plant.frequency() == pytest.approx(bare * 1.0005, rel=1e-12)
    plant.temp = record.temp + 10
    assert plant.frequency() == pytest.approx(bare * 1.0005 * 0.998, rel=1e-12)
    plant.fm = -1e-3
    assert plant.frequency() == pytest.approx(bare * 1.0005 * 0.998 * 0.999, rel=1e-12)
    plant.offset_ppm = plant.fm = 0.0
    plant.temp = record.temp
    assert plant.frequency() == bare


def settle(plant, modulus, cycles):
    plant.code = 100
    for _ in range(cycles):
        plant.next_div(modulus)
    div = np.array(plant.div_times[-21:-1])
    refd = np.array(plant.refd_times)
    paired = np.array([refd[np.argmin(abs(refd - d))] for d in div])
    senses = [e.value for e in plant.events if e.kind == "refd"][-20:]
    return float(np.mean(div - paired)), senses


@pytest.mark.parametrize("trim, sign, sense", [(20, 1, 0), (12, -1, 1)])
def test_stronger_dn_leaves_div_late(blocks, trim, sign, sense):
    plant = Plant(blocks, band=9, icp=1, trim=trim, pre=0, vctrl=0.34, phase=-0.9)
    error, senses = settle(plant, 16, 1500)
    # the longer side carries the error on top of the overlap, and the charges cancel
    ratio = 1 + blocks.pump.trim_step * (trim - 16)
    overlap = blocks.pfd.overlap_s
    expected = overlap * (ratio - 1) if ratio > 1 else -overlap * (1 / ratio - 1)
    assert error == pytest.approx(expected, rel=0.02)
    assert np.sign(error) == sign
    assert set(senses) == {sense}


def test_precharge_runs_the_ring_open_loop(blocks):
    plant = Plant(blocks, band=9, pre=3)
    first = plant.next_div(16)
    second = plant.next_div(16)
    frequency = float(plant.ring(0.65 * blocks.vdd))
    assert second - first == pytest.approx(16 / frequency, rel=1e-9)
    assert plant.vctrl == pytest.approx(0.65 * blocks.vdd)


def test_missed_modulus_raises(blocks):
    plant = Plant(blocks, band=9, pre=2)
    plant.advance(10e-9)
    with pytest.raises(PlantError):
        plant.next_div(16)


def test_unknown_seed_raises(blocks):
    with pytest.raises(BlocksError):
        Plant(blocks, pump_seed=99)


def test_garbled_record_raises(tmp_path):
    text = CASE.read_text().replace('"filter"', '"filtre"')
    (tmp_path / "bad.json").write_text(text)
    with pytest.raises(BlocksError):
        Blocks.load(tmp_path / "bad.json")
    with pytest.raises(BlocksError):
        Blocks.load(tmp_path / "missing.json")

    # a DTC code measured twice has no slope between its two delays
    repeated = Blocks.load(CASE)
    repeated.dtc.codes[2] = repeated.dtc.codes[1]
    with pytest.raises(BlocksError):
        repeated.check()


def test_noise_is_off_by_default_and_seeded(blocks):
    def edges(**options):
        plant = Plant(blocks, band=9, pre=2, **options)
        for _ in range(50):
            plant.next_div(16)
        return np.array(plant.refd_times), np.array(plant.div_times)

    quiet = edges()
    assert np.all(np.diff(quiet[0]) == pytest.approx(4e-9, abs=1e-18))
    loud = Noise(ref_jitter_s=1e-12, ring_carrier_hz=4e9, ring_white_dbc=-80, ring_flicker_corner_hz=1e5)
    first, second = edges(noise=loud, seed=5), edges(noise=loud, seed=5)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert not np.array_equal(first[0], edges(noise=loud, seed=6)[0])


def test_reference_jitter_has_its_sigma(blocks):
    plant = Plant(blocks, band=9, pre=2, noise=Noise(dtc_jitter_s=2e-12), seed=2)
    plant.advance(4e-9 * 4000)
    refd = np.array(plant.refd_times)
    deviation = refd - 4e-9 * np.arange(refd.size) - plant.dtc(0)
    assert np.std(deviation) == pytest.approx(2e-12, rel=0.05)


def test_white_fm_accumulates_as_c_t(blocks):
    # L(1 MHz) = -80 dBc/Hz at 4 GHz: c = 1e-8 * 1e12 / 16e18, timing variance c*t
    plant = Plant(blocks, band=9, pre=2, noise=Noise(ring_carrier_hz=4e9, ring_white_dbc=-80), seed=4)
    for _ in range(30001):
        plant.next_div(16)
    div = np.array(plant.div_times)
    span = 100
    windows = np.diff(div[::span])
    c = 1e-8 * 1e12 / 4e9 ** 2
    assert np.var(windows) == pytest.approx(c * np.mean(windows), rel=0.3)


def test_band_missing_from_the_record_raises(blocks):
    plant = Plant(blocks, band=9)
    with pytest.raises(BlocksError):
        plant.ring(0.35, band=40)


@pytest.mark.parametrize("start", [0.2, 0.5])
def test_acquires_through_cycle_slips(blocks, start):
    plant = Plant(blocks, band=9, icp=1, pre=0, vctrl=start)
    plant.code = 100
    for _ in range(400):
        plant.next_div(16)
    assert plant.frequency() == pytest.approx(16 * blocks.fref, rel=100e-6)
    assert sum(event.kind == "wide" for event in plant.events) > 10


def test_measured_trim_curve_sets_dn(blocks):
    plant = Plant(blocks, icp=8, trim=20, pump_seed=0)
    assert plant.currents()[1] == pytest.approx(blocks.pump.dn_a[0] * 1.1)
    blocks_with_curve = Blocks.load(CASE)
    blocks_with_curve.pump.trim_a = [1e-6 * (30 + code) for code in range(32)]
    plant = Plant(blocks_with_curve, icp=8, trim=20, pump_seed=0)
    assert plant.currents()[1] == pytest.approx(blocks.pump.dn_a[0] * 50 / 46)


def test_ring_held_at_its_measured_ends_unless_linear(blocks):
    vctrl = np.asarray(blocks.ring.vctrl, float)
    freq = np.asarray(blocks.ring.freq[9], float)
    held = Plant(blocks, band=9)
    assert held.ring(vctrl[-1] + 0.2) == pytest.approx(freq[-1])
    assert held.ring(vctrl[0] - 0.1) == pytest.approx(freq[0])
    linear = Plant(blocks, band=9, linear_ends=True)
    slope = (freq[-1] - freq[-2]) / (vctrl[-1] - vctrl[-2])
    assert linear.ring(vctrl[-1] + 0.2) == pytest.approx(freq[-1] + 0.2 * slope)
    assert linear.ring(vctrl[1]) == pytest.approx(held.ring(vctrl[1]))


def test_reference_jitter_moves_the_reference_edge_unbounded(blocks):
    # ten times the DTC's code-0 delay, with no DTC or PFD jitter: refd follows its own edge
    sigma = 10 * blocks.dtc.delay[0]
    plant = Plant(blocks, band=9, pre=2, noise=Noise(ref_jitter_s=sigma), seed=3)
    plant.advance(4e-9 * 4000)
    ref = np.array([event.time for event in plant.events if event.kind == "ref"])
    refd = np.array(plant.refd_times[:ref.size])
    assert np.allclose(refd - ref, plant.dtc(0), atol=1e-18)
    deviation = ref - 4e-9 * np.arange(ref.size)
    assert np.std(deviation) == pytest.approx(sigma, rel=0.05)
    assert np.min(deviation) < -3 * blocks.dtc.delay[0]


def test_vctrl_stays_inside_the_pump_compliance(blocks):
    # band 31 cannot reach 16 x fref, so the loop drives vctrl up until the pump runs out
    railed = Blocks.load(CASE)
    railed.pump.compliance_v = [0.12, 0.52]
    for record, high in ((railed, 0.52), (blocks, blocks.vdd)):
        plant = Plant(record, band=31, icp=8, pre=0, vctrl=0.35)
        for _ in range(3000):
            plant.next_div(16)
        assert plant.vctrl == pytest.approx(high, abs=1e-9)
        assert plant.v_c1 <= high + 1e-12


def test_pfd_timing_comes_from_the_record_or_the_caller(blocks):
    bare = Blocks.load(CASE)
    bare.pfd = None
    with pytest.raises(PlantError):
        Plant(bare, band=9, pre=0, vctrl=0.34).next_div(16)
    plant = Plant(bare, band=9, pre=0, vctrl=0.34, overlap_s=60e-12, wide_s=200e-12)
    plant.next_div(16)
    assert (plant.overlap_s, plant.wide_s) == (60e-12, 200e-12)
    assert Plant(blocks).overlap_s == blocks.pfd.overlap_s


def test_sense_offset_follows_the_seed(blocks):
    seeded = Blocks.load(CASE)
    seeded.pump.sense_s = {0: 3e-12}
    assert Plant(seeded, sense_seed=0).sense_offset_s == 3e-12
    assert Plant(seeded).sense_offset_s == blocks.pump.sense_offset_s
    with pytest.raises(BlocksError):
        Plant(seeded, sense_seed=4)


def test_pfd_overlap_follows_the_pump_seed(tmp_path):
    seeded = Blocks.load(CASE)
    seeded.pump.up_a[1], seeded.pump.dn_a[1] = seeded.pump.up_a[0], seeded.pump.dn_a[0]
    seeded.pfd.overlap_seeds = {0: 70e-12, 1: 95e-12}
    seeded.save(tmp_path / "seeded.json")
    loaded = Blocks.load(tmp_path / "seeded.json")
    assert Plant(loaded, pump_seed=0).overlap_s == 70e-12
    assert Plant(loaded, pump_seed=1).overlap_s == 95e-12
    assert Plant(loaded).overlap_s == seeded.pfd.overlap_s
    assert Plant(loaded, pump_seed=1, overlap_s=60e-12).overlap_s == 60e-12

    # a record with overlaps by seed must hold the seed asked for, and each inside the wide threshold
    del loaded.pump.up_a[1], loaded.pump.dn_a[1]
    loaded.pfd.overlap_seeds = {0: 70e-12}
    loaded.pump.up_a[2] = loaded.pump.dn_a[2] = loaded.pump.up_a[0]
    with pytest.raises(BlocksError):
        Plant(loaded, pump_seed=2)
    loaded.pfd.overlap_seeds = {0: 2 * seeded.pfd.wide_s}
    with pytest.raises(BlocksError):
        loaded.check()
    loaded.pfd.overlap_seeds = {5: 70e-12}
    with pytest.raises(BlocksError):
        loaded.check()


def laddered(blocks, held, ohms=2000.0):
    record = dataclasses.replace(blocks, filter=dataclasses.replace(blocks.filter, precharge_ohms={1: ohms, 2: ohms, 3: ohms}),
                                 pfd=dataclasses.replace(blocks.pfd, pre_held=held))
    return record


def test_ladder_settles_through_its_source_resistance(blocks):
    record = laddered(blocks, held=True)
    plant = Plant(record, band=9, pre=3, vctrl=0.35)
    tau = 2000.0 * (record.filter.c1 + record.filter.c2)
    tap = record.filter.precharge_v[3]
    plant.advance(tau)
    assert plant.vctrl == pytest.approx(tap + (0.35 - tap) * math.exp(-1), rel=1e-9)
    assert plant.v_c1 == plant.vctrl
    plant.advance(30 * tau)
    assert plant.vctrl == pytest.approx(tap, abs=1e-9)


def band_at(record, share, modulus=16):
    """The band whose ring at the top tap runs nearest `share` times modulus*fref."""
    tap = record.filter.precharge_v[3]
    plant = Plant(record)
    return min(record.ring.freq, key=lambda band: abs(float(plant.ring(tap, band)) / (modulus * record.fref) - share))


@pytest.mark.parametrize("share, sign", [(0.95, 1), (1.05, -1)])
def test_pump_pulls_vctrl_off_the_tap_unless_held(blocks, share, sign):
    tap = blocks.filter.precharge_v[3]
    offsets = {}
    for held in (False, True):
        record = laddered(blocks, held)
        plant = Plant(record, band=band_at(record, share), pre=3, vctrl=tap)
        for _ in range(200):
            plant.next_div(16)
        offsets[held] = plant.vctrl - tap
    # a slow ring gets UP and a fast one DN, some tens of mV against 2 kohm
    assert np.sign(offsets[False]) == sign and 5e-3 < abs(offsets[False]) < 0.2
    assert offsets[True] == pytest.approx(0.0, abs=1e-9)
