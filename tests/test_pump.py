import numpy as np
import pytest

from strobe import pump
from strobe.measure import MeasurementError
from strobe.spice import SimulationError

FREF = 250e6
KVCO = 2e9


def ripple(amplitude, cycles=4, ramp=0.0, harmonic=0.0, points=4000):
    time = np.linspace(0, cycles / FREF, points)
    value = (0.35 + amplitude * np.sin(2 * np.pi * FREF * time + 0.3)
             + harmonic * np.sin(4 * np.pi * FREF * time) + ramp * time * FREF)
    return time, value


def test_known_ripple_gives_known_spur():
    time, value = ripple(1e-3)
    amplitude = pump.ripple_amplitude(time, value, FREF, 0.0, 4)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    expected = 20 * np.log10(KVCO * 1e-3 / (2 * FREF))
    assert pump.spur_dbc(amplitude, KVCO, FREF) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(-47.96, abs=0.01)


def test_doubled_ripple_adds_six_db():
    single = pump.spur_dbc(pump.ripple_amplitude(*ripple(1e-3), FREF, 0.0, 4), KVCO, FREF)
    double = pump.spur_dbc(pump.ripple_amplitude(*ripple(2e-3), FREF, 0.0, 4), KVCO, FREF)
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_drift_and_harmonic_are_ignored():
    time, value = ripple(1e-3, ramp=2e-3, harmonic=3e-3)
    assert pump.ripple_amplitude(time, value, FREF, 0.0, 4) == pytest.approx(1e-3, rel=1e-2)


def test_spur_rises_with_gain():
    low = pump.spur_dbc(1e-3, KVCO, FREF)
    high = pump.spur_dbc(1e-3, 2 * KVCO, FREF)
    assert high - low == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.3]),
    ([0.0, 1e-9, 2e-9], [0.3, np.nan, 0.3]),
    ([0.0, 2e-9, 1e-9], [0.3, 0.3, 0.3]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasurementError):
        pump.ripple_amplitude(time, value, FREF, 0.0, 1)


def test_window_past_waveform_fails():
    time, value = ripple(1e-3, cycles=2)
    with pytest.raises(MeasurementError):
        pump.ripple_amplitude(time, value, FREF, 0.0, 3)


def test_bad_spur_inputs_fail():
    with pytest.raises(MeasurementError):
        pump.spur_dbc(1e-3, 0.0, FREF)
    with pytest.raises(MeasurementError):
        pump.spur_dbc(np.nan, KVCO, FREF)


def test_window_error_finds_worst_end():
    vctrl = np.linspace(0.1, 0.6, 21)
    falling_low = np.where(vctrl < 0.325, 50e-6 * (1 - (0.325 - vctrl)), 50e-6)
    falling_high = np.where(vctrl > 0.325, 50e-6 * (1 - 2 * (vctrl - 0.325)), 50e-6)
    assert pump.window_error_pct(vctrl, falling_low, 0.15, 0.50) == pytest.approx(17.5, abs=0.01)
    assert pump.window_error_pct(vctrl, falling_high, 0.15, 0.50) == pytest.approx(35.0, abs=0.01)


def test_window_error_of_flat_current_is_zero():
    vctrl = np.linspace(0.1, 0.6, 51)
    assert pump.window_error_pct(vctrl, np.full(51, 50e-6), 0.15, 0.50) == pytest.approx(0.0)


def test_window_outside_sweep_fails():
    vctrl = np.linspace(0.2, 0.6, 41)
    with pytest.raises(MeasurementError):
        pump.window_error_pct(vctrl, np.full(41, 50e-6), 0.15, 0.50)


def test_step_of_the_icp_law():
    currents = 3.125e-6 * (8 + np.arange(16))
    assert pump.step_max_pct(currents) == pytest.approx(12.5)
    assert pump.step_max_pct(currents, reference=currents[8]) == pytest.approx(6.25)


def test_step_picks_the_largest_in_either_place():
    assert pump.step_max_pct([10.0, 11.0, 11.5]) == pytest.approx(10.0)
    assert pump.step_max_pct([10.0, 10.5, 11.5]) == pytest.approx(100 / 10.5, rel=1e-6)


def test_step_that_falls_fails():
    with pytest.raises(MeasurementError):
        pump.step_max_pct([10.0, 12.0, 11.0])
    with pytest.raises(MeasurementError):
        pump.step_max_pct([10.0])


def test_secant_root_in_both_orders():
    line = [(-10.0, -2.0), (10.0, 6.0)]
    assert pump.secant_root(line) == pytest.approx(-5.0)
    assert pump.secant_root(line[::-1]) == pytest.approx(-5.0)


def test_secant_root_extrapolates():
    assert pump.secant_root([(-10.0, 1.0), (10.0, 3.0)]) == pytest.approx(-20.0)


def test_secant_root_needs_a_slope():
    with pytest.raises(MeasurementError):
        pump.secant_root([(-10.0, 1.0), (10.0, 1.0)])
    with pytest.raises(MeasurementError):
        pump.secant_root([(0.0, 1.0)])


def test_spread_of_known_ratios():
    ratios = [0.9, 1.0, 1.1]
    assert pump.spread_pct(ratios) == pytest.approx(10.0)
    assert pump.spread_pct([1.2, 1.0, 0.8]) == pytest.approx(20.0)


@pytest.mark.parametrize("ratios", [[1.0, 1.1], [1.0, np.nan, 1.1], [1.0, -0.2, 1.1], [[1.0, 1.1, 1.2]]])
def test_bad_spread_input_fails(ratios):
    with pytest.raises(MeasurementError):
        pump.spread_pct(ratios)


TRIM = 50e-6 * (24 + np.arange(32)) / 40


def test_trim_code_finds_the_nearest_code():
    assert pump.trim_code(50e-6, TRIM) == (16, True)
    assert pump.trim_code(50e-6 * 1.10, TRIM) == (20, True)
    assert pump.trim_code(50e-6 * 0.75, TRIM) == (6, True)


def test_trim_code_flags_a_seed_outside_the_range():
    assert pump.trim_code(50e-6 * 1.45, TRIM) == (31, False)
    assert pump.trim_code(50e-6 * 0.50, TRIM) == (0, False)
    assert pump.trim_code(50e-6 * 1.38, TRIM) == (31, True)


def test_trim_code_takes_a_carry_that_steps_back():
    dn = TRIM.copy()
    dn[16] = dn[15] - 0.5e-6
    code, covered = pump.trim_code(dn[16], dn)
    assert code == 16 and covered


@pytest.mark.parametrize("up, dn", [
    (0.0, TRIM), (np.nan, TRIM), (50e-6, TRIM[::-1]), (50e-6, TRIM[:1]),
    (50e-6, np.where(np.arange(32) == 3, np.nan, TRIM)),
])
def test_bad_trim_input_fails(up, dn):
    with pytest.raises(MeasurementError):
        pump.trim_code(up, dn)


PERIOD = 1 / FREF
ERRORS = np.array([-60e-12, -30e-12, -10e-12, 10e-12, 30e-12, 60e-12])
UP_A, DN_A = 50e-6, 48e-6


def exact_charges(up=UP_A, dn=DN_A):
    return np.where(ERRORS > 0, up, dn) * ERRORS


def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 4 * PERIOD, 40001)
    current = np.zeros_like(time)
    for cycle, width in enumerate([0.0, 40e-12, 100e-12]):
        start = cycle * PERIOD + PERIOD / 4
        current[(time >= start) & (time < start + width)] = 50e-6
    edges = PERIOD / 4 + PERIOD * np.arange(4)
    charges = pump.cycle_charges(time, current, edges, PERIOD / 8)
    assert charges == pytest.approx([0.0, 2e-15, 5e-15], abs=0.02e-15)


def test_cycle_charges_past_the_waveform_fail():
    time = np.linspace(0, 2 * PERIOD, 2001)
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, np.zeros_like(time), [PERIOD, 2 * PERIOD, 3 * PERIOD], PERIOD / 8)
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, np.zeros_like(time), [PERIOD], PERIOD / 8)


def test_exact_charge_has_no_gain_error():
    cycles, slope = pump.charge_gain_errors(ERRORS, exact_charges(), UP_A, DN_A)
    assert np.max(np.abs(cycles)) == pytest.approx(0.0, abs=1e-12)
    assert slope == pytest.approx(0.0, abs=1e-12)


def test_short_up_charge_is_found_on_either_side():
    low_up = exact_charges(up=0.9 * UP_A)
    cycles, slope = pump.charge_gain_errors(ERRORS, low_up, UP_A, DN_A)
    assert cycles[-1] == pytest.approx(-0.10) and cycles[0] == pytest.approx(0.0)
    low_dn = exact_charges(dn=0.9 * DN_A)
    cycles, _ = pump.charge_gain_errors(ERRORS, low_dn, UP_A, DN_A)
    assert cycles[0] == pytest.approx(-0.10) and cycles[-1] == pytest.approx(0.0)
    assert -0.07 < slope < -0.03


def test_doubled_current_reads_as_half():
    cycles, slope = pump.charge_gain_errors(ERRORS, exact_charges(), 2 * UP_A, 2 * DN_A)
    assert cycles == pytest.approx(np.full(6, -0.5))
    assert slope == pytest.approx(-0.5)


def test_swapped_sign_gives_a_full_error():
    cycles, slope = pump.charge_gain_errors(ERRORS, -exact_charges(), UP_A, DN_A)
    assert cycles == pytest.approx(np.full(6, -2.0))
    assert slope == pytest.approx(-2.0)


@pytest.mark.parametrize("errors, charges, up, dn", [
    (ERRORS, exact_charges()[:5], UP_A, DN_A),
    (ERRORS[3:], exact_charges()[3:], UP_A, DN_A),
    (np.where(ERRORS == 10e-12, 0.0, ERRORS), exact_charges(), UP_A, DN_A),
    (ERRORS, np.where(ERRORS == 30e-12, np.nan, exact_charges()), UP_A, DN_A),
    (ERRORS, exact_charges(), 0.0, DN_A),
    (ERRORS, exact_charges(), UP_A, np.nan),
    ([], [], UP_A, DN_A),
])
def test_missing_or_garbled_charge_input_fails(errors, charges, up, dn):
    with pytest.raises(MeasurementError):
        pump.charge_gain_errors(errors, charges, up, dn)


# compliance

class Corner:
    vdd = 0.7
    header = "header.spice"


def headroom(vctrl, knee_low=0.05, knee_high=0.62, amps=50e-6):
    """UP current that falls linearly from KNEE_HIGH to zero 80 mV higher, and DN current,
    negative, that falls linearly from KNEE_LOW to zero at 0 V."""
    up = amps * np.clip((knee_high + 0.08 - vctrl) / 0.08, 0, 1)
    dn = -amps * np.clip(vctrl / knee_low, 0, 1)
    return up, dn


def test_compliance_of_known_knees():
    vctrl = np.linspace(0.0, 0.7, 351)
    up, dn = headroom(vctrl)
    assert pump.compliance((vctrl, up), (vctrl, dn), 0.325) == pytest.approx([0.025, 0.66], abs=1e-9)


def test_half_current_point_goes_the_way_it_is_told():
    vctrl = np.linspace(0.0, 0.7, 351)
    current = 50e-6 * np.clip(1 - abs(vctrl - 0.3) / 0.2, 0, 1)
    assert pump.half_current_point(vctrl, current, 0.3, True) == pytest.approx(0.4)
    assert pump.half_current_point(vctrl, current, 0.3, False) == pytest.approx(0.2)


def test_swapped_currents_never_halve_and_raise():
    vctrl = np.linspace(0.0, 0.7, 351)
    up, dn = headroom(vctrl)
    with pytest.raises(MeasurementError, match="above half"):
        pump.compliance((vctrl, dn), (vctrl, up), 0.325)


def test_current_that_stays_up_to_the_sweep_end_raises():
    vctrl = np.linspace(0.0, 0.6, 301)
    up, _ = headroom(vctrl)
    with pytest.raises(MeasurementError, match="above half"):
        pump.half_current_point(vctrl, up, 0.325, True)


@pytest.mark.parametrize("vctrl, current, centre", [
    ([], [], 0.325),
    ([0.0, 0.35, 0.7], [1e-6, 1e-6], 0.325),
    ([0.0, 0.35, 0.7], [1e-6, np.nan, 0.0], 0.325),
    ([0.0, 0.7, 0.35], [1e-6, 0.0, 1e-6], 0.325),
    ([0.0, 0.35, 0.7], [1e-6, 1e-6, 0.0], 0.8),
    ([0.0, 0.35, 0.7], [0.0, 0.0, 0.0], 0.325),
])
def test_garbled_sweep_raises(vctrl, current, centre):
    with pytest.raises(MeasurementError):
        pump.half_current_point(vctrl, current, centre, True)


def test_sweep_reads_each_case(monkeypatch, tmp_path):
    def run(text, folder, name):
        assert "Xbias vdd vss nbias pbias bias" in text and "dc Vctrl 0 0.7 0.002" in text
        vctrl = np.linspace(0.0, 0.7, 351)
        for case, current in zip(("up", "dn16"), headroom(vctrl)):
            np.savetxt(folder / f"{case}.txt", np.column_stack([vctrl, current]))

    monkeypatch.setattr(pump, "run", run)
    cases = {"up": pump.pump_state(1, 0), "dn16": pump.pump_state(0, 1)}
    found = pump.sweep(Corner(), "cells.spice", tmp_path, "compliance", cases, 2e-3)
    assert pump.compliance(found["up"], found["dn16"], 0.325) == pytest.approx([0.025, 0.66])


def test_sweep_without_its_data_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(pump, "run", lambda *args: "")
    with pytest.raises(SimulationError, match="no data"):
        pump.sweep(Corner(), "cells.spice", tmp_path, "compliance", {"up": pump.pump_state(1, 0)}, 2e-3)


# pump bench: a seed's balance and its decks

class PumpCorner:
    name = "tt"
    vdd = 0.7
    header = "header.spice"
    cscale = 1.0


def linear_charge(root, fails, names):
    """A pump deck whose net charge is 0.05 fC a ps of offset past ROOT, and which stops at
    the steps in FAILS."""
    def simulate(corner, netlist, offset, folder, name, state, max_step):
        names.append((name, max_step))
        if max_step in fails:
            raise SimulationError(f"{name}: ngspice failed: Timestep too small")
        return 0.05e-15 * (offset - root), np.zeros(2), np.zeros(2), 0.0
    return simulate


def test_balance_finds_the_root_at_the_first_step(monkeypatch, tmp_path):
    from benches import pump as bench
    names = []
    monkeypatch.setattr(bench, "power_up", lambda *args: {})
    monkeypatch.setattr(bench, "simulate", linear_charge(3.0, (), names))
    offset, charge, *_ = bench.balance(PumpCorner(), "cells.spice", tmp_path, 2)
    assert offset == pytest.approx(3.0) and abs(charge) < 1e-24
    assert names == [("seed2_-10ps", 4e-12), ("seed2_+10ps", 4e-12), ("seed2_step0", 4e-12)]


def test_balance_runs_the_whole_seed_again_at_the_finer_step(monkeypatch, tmp_path):
    from benches import pump as bench
    names = []
    monkeypatch.setattr(bench, "power_up", lambda *args: {})
    monkeypatch.setattr(bench, "simulate", linear_charge(-7.0, (4e-12,), names))
    offset, *_ = bench.balance(PumpCorner(), "cells.spice", tmp_path, 1)
    assert offset == pytest.approx(-7.0)
    assert names == [("seed1_-10ps", 4e-12), ("seed1_1ps_-10ps", 1e-12), ("seed1_1ps_+10ps", 1e-12),
                     ("seed1_1ps_step0", 1e-12)]
    names.clear()
    monkeypatch.setattr(bench, "simulate", linear_charge(-7.0, (4e-12, 1e-12), names))
    with pytest.raises(SimulationError):
        bench.balance(PumpCorner(), "cells.spice", tmp_path, 1)


def test_balance_starts_at_the_fine_step_at_ff(monkeypatch, tmp_path):
    from benches import pump as bench
    names = []
    monkeypatch.setattr(bench, "power_up", lambda *args: {})
    monkeypatch.setattr(bench, "simulate", linear_charge(3.0, (), names))
    corner = PumpCorner()
    corner.name = "ff"
    bench.balance(corner, "cells.spice", tmp_path, 3)
    assert names[0] == ("seed3_1ps_-10ps", 1e-12) and {step for _, step in names} == {1e-12}
    assert bench.max_steps("tt") == (4e-12, 1e-12) and bench.max_steps("ss") == (4e-12, 1e-12)
    assert bench.max_steps("ff") == (1e-12,)


def test_pump_deck_steps_as_told_and_writes_what_it_keeps():
    from benches import pump as bench
    text = bench.deck(PumpCorner(), "cells.spice", 5.0, "case", {"vctrl": 0.3}, max_step=1e-12)
    assert ".tran 0.5p 2.100000e-08 0 1e-12 uic\n.save v(vctrl) v(xlf.c1_top)\n" in text
    assert "wrdata case.txt v(vctrl) v(xlf.c1_top)" in text
    assert "0 4e-12 uic" in bench.deck(PumpCorner(), "cells.spice", 5.0, "case", {"vctrl": 0.3})


def test_power_up_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    from benches import pump as bench
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if "2e-11 uic" in deck:
            raise SimulationError(f"{name}: ngspice failed: Timestep too small")

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "final_state", lambda path: {"vctrl": 0.35})
    assert bench.power_up(PumpCorner(), "cells.spice", tmp_path, "seed1_power_up") == {"vctrl": 0.35}
    assert ["tran 1e-11 4e-08 3.999e-08 2e-11 uic" in deck for deck in decks] == [True, False]
    assert "tran 1e-11 4e-08 3.999e-08 5e-12 uic" in decks[1] and "write seed1_power_up.raw all" in decks[1]
    monkeypatch.setattr(bench, "run", lambda deck, folder, name: (_ for _ in ()).throw(SimulationError("stop")))
    with pytest.raises(SimulationError):
        bench.power_up(PumpCorner(), "cells.spice", tmp_path, "seed1_power_up")


def test_source_ohms_of_a_known_ladder():
    # 5 uA each way across 2.5 kohm moves vctrl by 12.5 mV either side
    assert pump.source_ohms(0.35 + 0.0125, 0.35 - 0.0125) == pytest.approx(2500.0)
    assert pump.source_ohms(0.375, 0.325, test_a=20e-6) == pytest.approx(1250.0)


@pytest.mark.parametrize("pushed, pulled", [(0.325, 0.375), (0.35, 0.35), (np.nan, 0.3)])
def test_swapped_or_garbled_ladder_readings_raise(pushed, pulled):
    with pytest.raises(MeasurementError):
        pump.source_ohms(pushed, pulled)


def test_precharge_deck_pushes_and_pulls_each_code():
    class Corner:
        vdd = 0.7

        def includes(self):
            return ""

    deck = pump.precharge_deck(Corner(), (1, 3))
    for name in ("pre1", "push1", "pull1", "pre3", "push3", "pull3"):
        assert f"print {name}" in deck
    assert "alter Itest dc = 5e-06" in deck and "alter Itest dc = -5e-06" in deck
