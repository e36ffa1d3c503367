"""Kvco count measurements and deck parts."""
import re
from pathlib import Path

import numpy as np
import pytest

from strobe import kvco_count, spice
from strobe.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
T = kvco_count.TREF


def reference(cycles=320):
    rises = np.arange(cycles) * T
    return rises, rises + T / 2


def parameter(path, name):
    match = re.search(rf"\b{name}\s*=\s*(\d+)", (ROOT / path).read_text())
    assert match, f"{path} has no {name}"
    return int(match.group(1))


# Window constants

def test_window_constants_are_the_logic_s():
    assert kvco_count.SETTLE_CYCLES == parameter("rtl/vista_logic.sv", "SETTLE_CYCLES")
    assert kvco_count.COUNT_CYCLES == parameter("rtl/vista_logic.sv", "KVCO_COUNT_CYCLES")
    assert kvco_count.QUOTIENT_LOW == parameter("rtl/kvco_cal.sv", "QUOTIENT_LOW")
    assert kvco_count.QUOTIENT_HIGH == parameter("rtl/kvco_cal.sv", "QUOTIENT_HIGH")


# Div edges in a window

def test_one_div_edge_a_cycle_counts_the_window():
    rises, falls = reference()
    div = (np.arange(300) + 0.75) * T
    count, (first, last) = kvco_count.window_count(rises, falls, div, 0)
    assert count == 128
    # read 25 and 153 cycles after the start, three cycles behind the reads
    assert first == pytest.approx(22.5 * T) and last == pytest.approx(150.5 * T)


def test_two_div_edges_a_cycle_count_twice():
    rises, falls = reference()
    div = (np.arange(600) + 0.25) * T / 2
    count, _ = kvco_count.window_count(rises, falls, div, 0)
    assert count == 256


def test_second_window_starts_where_the_first_ends():
    rises, falls = reference()
    start = kvco_count.SETTLE_CYCLES + kvco_count.COUNT_CYCLES + 1
    div = (np.arange(320) + 0.75) * T
    count, (first, last) = kvco_count.window_count(rises, falls, div, start)
    assert count == 128
    assert first == pytest.approx(176.5 * T) and last == pytest.approx(304.5 * T)


@pytest.mark.parametrize("shift, counted", [(-1e-12, 0), (1e-12, 1)])
def test_edge_at_the_first_bound(shift, counted):
    rises, falls = reference()
    div = np.array([1e-9, 22.5 * T + shift, 200 * T])
    count, _ = kvco_count.window_count(rises, falls, div, 0)
    assert count == counted


@pytest.mark.parametrize("shift, counted", [(-1e-12, 1), (1e-12, 0)])
def test_edge_at_the_last_bound(shift, counted):
    rises, falls = reference()
    div = np.array([1e-9, 150.5 * T + shift, 200 * T])
    count, _ = kvco_count.window_count(rises, falls, div, 0)
    assert count == counted


def test_bounds_are_falling_edges_not_rising_ones():
    rises, falls = reference()
    div = np.array([1e-9, 22.8 * T, 100 * T, 150.2 * T])
    assert kvco_count.window_count(rises, falls, div, 0)[0] == 3
    # rising and falling edges swapped put both bounds half a cycle later
    assert kvco_count.window_count(falls, rises + T, div, 0)[0] == 2


@pytest.mark.parametrize("case", ["no div", "late div", "unsorted div", "nan", "short run", "no falls",
                                  "fall missing", "negative start", "fractional start"])
def test_window_count_refuses_bad_input(case):
    rises, falls = reference()
    div = (np.arange(300) + 0.75) * T
    start = 0
    if case == "no div":
        div = np.array([])
    elif case == "late div":
        div = div[div > 30 * T]
    elif case == "unsorted div":
        div = div[::-1]
    elif case == "nan":
        rises = rises.copy()
        rises[5] = np.nan
    elif case == "short run":
        rises, falls = rises[:150], falls[:150]
    elif case == "no falls":
        falls = np.array([])
    elif case == "fall missing":
        falls = np.delete(falls, 22)
    elif case == "negative start":
        start = -1
    else:
        start = 1.5
    with pytest.raises(MeasurementError):
        kvco_count.window_count(rises, falls, div, start)


# Quotient and fail rule

@pytest.mark.parametrize("low, high, delta, quotient, fail", [
    (127, 134, 7, 39, True),
    (120, 136, 16, 17, False),
    (100, 132, 32, 9, False),      # 272/32 = 8.5 rounds up, as the logic's floor((544 + 32)/64)
    (100, 108, 8, 34, False),
    (100, 145, 45, 6, False),
    (100, 150, 50, 5, True),
])
def test_calibration_known_answers(low, high, delta, quotient, fail):
    assert kvco_count.calibration(low, high, 272) == (delta, quotient, fail)


def test_calibration_in_the_wrong_order_fails():
    assert kvco_count.calibration(134, 127, 272) == (-7, None, True)
    assert kvco_count.calibration(130, 130, 272) == (0, None, True)


def test_calibration_limits_at_36_and_37():
    # 272/7.4 cannot be asked, so the numerator moves instead
    assert kvco_count.calibration(0, 10, 360) == (10, 36, False)
    assert kvco_count.calibration(0, 10, 370) == (10, 37, True)


@pytest.mark.parametrize("low, high, numerator", [(12.5, 20, 272), (None, 20, 272), ("12", 20, 272),
                                                  (-1, 20, 272), (True, 20, 272), (10, 20, 0)])
def test_calibration_refuses_bad_input(low, high, numerator):
    with pytest.raises(MeasurementError):
        kvco_count.calibration(low, high, numerator)


def test_numerator_is_read_from_the_logic():
    from model import linear

    assert linear.cal_numerator(ROOT) == parameter("rtl/kvco_cal.sv", "CAL_NUMERATOR")


# PFD port list

NETLIST = """* cells
.subckt bias vdd vss nbias pbias
.ends
.SUBCKT PFD vdd vss refd div up upb dn dnb
+ sense wide wide_clear{extra}
N1 a b c d nmos_rvt l=20n nfin=2
.ends
"""


def pfd_instance(netlist):
    ports = spice.subckt_ports(netlist, "pfd")
    return ports, next(line for line in kvco_count.cells_lines(ports) if line.startswith("xpfd "))


def test_pfd_without_pre_pins():
    ports, line = pfd_instance(NETLIST.format(extra=""))
    assert ports == ["vdd", "vss", "refd", "div", "up", "upb", "dn", "dnb", "sense", "wide", "wide_clear"]
    assert line == "xpfd vdd 0 refd div up upb dn dnb sense wide wide_clear pfd"


def test_pfd_with_pre_pins_and_parameters():
    ports, line = pfd_instance(NETLIST.format(extra=" pre0\n+ pre1 w=2"))
    assert ports[-3:] == ["wide_clear", "pre0", "pre1"]
    assert line.endswith("wide wide_clear pre0 pre1 pfd")


def test_pins_in_another_order_follow_the_subckt():
    ports, line = pfd_instance(NETLIST.format(extra="").replace("up upb dn dnb", "dn dnb up upb"))
    assert line == "xpfd vdd 0 refd div dn dnb up upb sense wide wide_clear pfd"


@pytest.mark.parametrize("netlist", ["* no cells\n", NETLIST.format(extra="") * 2,
                                     ".subckt pfd\n.ends\n", ".subckt pfd a a\n.ends\n"])
def test_port_list_refuses_bad_netlists(netlist):
    with pytest.raises(spice.SimulationError):
        spice.subckt_ports(netlist, "pfd")


def test_instance_needs_a_net_for_every_port():
    ports = spice.subckt_ports(NETLIST.format(extra=" pre0 pre1"), "pfd")
    with pytest.raises(MeasurementError):
        kvco_count.instance_line("xpfd", "pfd", ports, {port: port for port in ports[:-1]})
    # a pin the deck does not know is refused, not left floating
    ports = spice.subckt_ports(NETLIST.format(extra=" hold"), "pfd")
    with pytest.raises(MeasurementError):
        kvco_count.cells_lines(ports)


def test_pfd_instance_from_the_built_netlist():
    netlist = ROOT / "build" / "netlist" / "pfd.spice"
    if not netlist.exists():
        pytest.fail("build/netlist/pfd.spice is missing: run make netlists")
    ports = spice.subckt_ports(netlist.read_text(), "pfd")
    line = next(line for line in kvco_count.cells_lines(ports) if line.startswith("xpfd "))
    assert line.split()[1:4] == ["vdd", "0", "refd"] and line.split()[-1] == "pfd"
    assert ("pre0" in ports) == ("pre0" in line.split())


# Precharge code and DTC code

def levels_at(lines, bit, at):
    text = next(line for line in lines if line.startswith(f"vpre{bit} "))
    values = [float(v) for v in re.search(r"PWL\((.*)\)", text).group(1).split()]
    times, volts = values[0::2], values[1::2]
    return round(float(np.interp(at, times, volts)) / 0.7)


def test_pre_codes_follow_the_sequencer():
    _, changes, stop = kvco_count.schedule()
    lines = kvco_count.pre_lines(0.7, changes)
    (low_at, low), (high_at, high) = changes
    assert (low, high) == (kvco_count.PRE_LOW, kvco_count.PRE_HIGH)
    # one cycle after each window's start edge, and the logic's delay after it
    assert low_at == pytest.approx(kvco_count.FIRST_EDGE + 5 * T + kvco_count.LOGIC_DELAY)
    assert high_at == pytest.approx(kvco_count.FIRST_EDGE + 159 * T + kvco_count.LOGIC_DELAY)
    assert stop == pytest.approx(kvco_count.FIRST_EDGE + 308.5 * T + kvco_count.END_TAIL)
    for at, code in [(low_at - 1e-9, 2), (low_at + 1e-9, 1), (high_at - 1e-9, 1), (high_at + 1e-9, 3), (stop, 3)]:
        assert levels_at(lines, 0, at) + 2 * levels_at(lines, 1, at) == code


def test_dtc_code_is_k_over_nint():
    codes = np.array([0, 64, 128, 512, 1023])
    step = T / 1520
    code, delay = kvco_count.dtc_code(codes, 200e-12 + codes * step, 19)
    assert code == 80
    assert delay == pytest.approx(200e-12 + 80 * step)


@pytest.mark.parametrize("codes, delays", [([0, 64, 1023], [3e-9, 2e-9, 1e-9]), ([0], [1e-10]),
                                           ([0, 64, 1023], [1e-10, np.nan, 3e-9])])
def test_dtc_code_refuses_bad_records(codes, delays):
    with pytest.raises(MeasurementError):
        kvco_count.dtc_code(codes, delays, 19)


# Phase-domain divider at a fixed modulus

def divider_edges(folder, vctrl, nint, delay):
    from strobe import measure, phase_ring, spice

    points, freqs = (0.1, 0.5), (4.0e9, 5.0e9)
    f0 = 4.5e9
    comparator = [line for line in kvco_count.divider_lines(0.7, f0, delay, nint) if "bench_inv" not in line]
    lines = ["* divider at a fixed modulus", f"vctrl vctrl 0 {vctrl}", *phase_ring.ring_lines(points, freqs, f0),
             *comparator, *spice.ic_lines({"ring_phase": 0.0})]
    deck = "\n".join(lines + spice.transient_lines("divider", 40e-9, 1e-12, 2e-12, ["v(div_src)"])) + "\n"
    spice.run(deck, folder, "divider", 120)
    data = spice.read_raw(folder / "divider.raw", ["v(div_src)"])
    rises, falls = (measure.crossings(data["time"], data["v(div_src)"], 0.35, edge) for edge in ("rise", "fall"))
    return float(np.interp(vctrl, points, freqs)), rises, falls


@pytest.mark.parametrize("vctrl, nint", [(0.2, 19), (0.45, 12)])
def test_divider_edges_every_nint_ring_cycles(tmp_path, vctrl, nint):
    delay = 60e-12
    freq, rises, falls = divider_edges(tmp_path, vctrl, nint, delay)
    assert rises.size >= 6
    # the first edge half a ring cycle before nint cycles, then one every nint cycles
    assert rises[0] == pytest.approx((nint - 0.5) / freq + delay, abs=0.5e-12)
    assert np.allclose(np.diff(rises), nint / freq, atol=0.5e-12)
    # div_src falls DIV_HOLD later, measured in cycles at the deck's f0
    assert np.allclose(falls[:rises.size] - rises[:falls.size], kvco_count.DIV_HOLD * 4.5e9 / freq, atol=1e-12)
