"""The settling run's phase-domain ring and divider against the counting divider they
replace, and the measurements that go with them."""
import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from strobe import cosim, measure, phase_ring, spice
from strobe.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7

# Made-up band around the output frequency
CURVE_POINTS = (0.2, 0.275, 0.35, 0.425, 0.5)
CURVE_FREQS = (4.00e9, 4.06e9, 4.10e9, 4.14e9, 4.17e9)
F0 = round(loop.N_RATIO * loop.FREF)
RING_DELAY = json.loads((CASES / "blocks_tt.json").read_text())["divider"]["delay_s"]

# The modulus of each div cycle; the first cycle counts NINT ring edges
MODULI = (16, 17, 15, 18, 16, 16, 17, 15, 16, 18, 17, 16, 15, 16, 17, 18, 16, 15, 17, 16, 16, 18, 15, 17)

# The old bench's d_osc, with its 1 ps rise delay
OSC_RISE = 1e-12
# ngspice's d_osc puts its edges on the phase crossing and ignores rise_delay, so the old
# div edge lags the counted ring edge by the clock-to-div delay and half the dac's ramp
OLD_LAG = loop.EDGE / 2
TOLERANCE = 1e-12
MAX_STEP = 2e-12


def modulus_stub():
    """p for each div cycle from MODULI, written after each div edge as the loop logic writes it."""
    cases = "\n".join(f"            {k}: p <= 5'd{m};" for k, m in enumerate(MODULI[1:]))
    return f"""`timescale 1ps / 1fs
module modulus_list (
    input  wire       div,
    output reg  [4:0] p
);
    integer count;

    initial begin
        p = 5'd{MODULI[0]};
        count = 0;
    end

    always @(posedge div) begin
        case (count)
{cases}
        endcase
        count <= count + 1;
    end
endmodule
"""


def counting_top():
    return f"""`timescale 1ps / 1fs
module counting_top (
    input  wire vco,
    output wire div
);
    wire [4:0] p;

    divider_model #(.FIRST({loop.NINT})) divider (.vco (vco), .p (p), .div (div));
    modulus_list moduli (.div (div), .p (p));
endmodule
"""


def phase_top(width):
    ports = ",\n".join(f"    output wire target{i}" for i in range(width))
    assigns = "\n".join(f"    assign target{i} = target[{i}];" for i in range(width))
    return f"""`timescale 1ps / 1fs
module phase_top (
    input  wire div,
{ports}
);
    wire [4:0] p;
    wire [{width - 1}:0] target;

    phase_divider #(.WIDTH({width})) divider (.div (div), .p (p), .target (target));
    modulus_list moduli (.div (div), .p (p));

{assigns}
endmodule
"""


def compile_top(folder, name, text, model):
    (folder / f"{name}.v").write_text(text)
    vvp = folder / f"{name}.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(vvp), str(folder / f"{name}.v"),
                           str(folder / "modulus_list.v"), str(model)], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return vvp


def cosim_model(name, vvp):
    return (f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp}"] lib_args=["{cosim.LIBVVP}"]'
            f" delay={loop.COSIM_DELAY:.4g} irreversible=1")


def ring_frequency(vctrl):
    return float(np.interp(vctrl, CURVE_POINTS, CURVE_FREQS))


def stop_time(vctrl):
    return (loop.NINT + sum(MODULI) + 1) / ring_frequency(vctrl) + 1e-9


def counting_deck(vvp, vctrl):
    """The settling run's ring and divider before the phase domain: a d_osc ring clocks the
    counting divider, whose div goes through the clock-to-div buffer and the dac."""
    buffer = max(RING_DELAY - loop.COSIM_DELAY, 1e-12)
    lines = [
        "* counting divider on a d_osc ring",
        f"vctrl vctrl 0 {vctrl}",
        "aring vctrl ring_d ring_model",
        ".model ring_model d_osc(cntl_array=[" + " ".join(f"{v:.4g}" for v in CURVE_POINTS)
        + "] freq_array=[" + " ".join(f"{f:.6e}" for f in CURVE_FREQS)
        + f"] duty_cycle=0.5 init_phase=0 rise_delay={OSC_RISE:g} fall_delay={OSC_RISE:g})",
        "alogic [ring_d] [div_early] counting_model",
        cosim_model("counting_model", vvp),
        "adiv_delay div_early div_d div_delay",
        f".model div_delay d_buffer rise_delay={buffer:.4g} fall_delay={buffer:.4g}",
        "adac [div_d] [div] div_dac",
        f".model div_dac dac_bridge out_low=0 out_high={VDD:.4g} out_undef={VDD / 2:.4g}"
        f" t_rise={loop.EDGE} t_fall={loop.EDGE}",
    ]
    return "\n".join(lines + spice.transient_lines("counting", stop_time(vctrl), 1e-12, MAX_STEP,
                                                   ["v(div)"])) + "\n"


def phase_deck(vvp, vctrl, width):
    """The settling run's phase-domain ring and divider with no inverter pair, so div is
    read at div_src and the comparator leads by no pair delay."""
    comparator = [line for line in phase_ring.divider_lines(VDD, F0, RING_DELAY, loop.NINT, width, loop.EDGE)
                  if "bench_inv" not in line]
    targets = [f"target{i}" for i in range(width)]
    lines = [
        "* phase-domain ring and divider",
        f"vctrl vctrl 0 {vctrl}",
        *phase_ring.ring_lines(CURVE_POINTS, CURVE_FREQS, F0),
        *comparator,
        *phase_ring.gate_lines(VDD, loop.DIV_HOLD, loop.DIV_GATE, loop.EDGE),
        "adiv_adc [div_src] [div_d] div_adc",
        f".model div_adc adc_bridge in_low={VDD / 2:.4g} in_high={VDD / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [div_d] [{' '.join(f'{n}_early' for n in targets)}] phase_model",
        cosim_model("phase_model", vvp),
        *[f"a{n}_delay {n}_early {n}_d target_delay" for n in targets],
        f".model target_delay d_buffer rise_delay={loop.TARGET_DELAY - loop.COSIM_DELAY:.4g}"
        f" fall_delay={loop.TARGET_DELAY - loop.COSIM_DELAY:.4g}",
        f"atarget_dac [{' '.join(f'{n}_d' for n in targets)}] [{' '.join(targets)}] target_dac",
        f".model target_dac dac_bridge out_low=0 out_high={VDD:.4g} out_undef=0"
        f" t_rise={loop.EDGE} t_fall={loop.EDGE}",
        *spice.ic_lines({"ring_phase": 0.0}),
    ]
    return "\n".join(lines + spice.transient_lines("phase", stop_time(vctrl), 1e-12, MAX_STEP,
                                                   ["v(div_src)"])) + "\n"


def rising_edges(path, vector):
    data = spice.read_raw(path, [vector])
    return measure.crossings(data["time"], data[vector], VDD / 2, "rise")


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase_ring")
    (folder / "modulus_list.v").write_text(modulus_stub())
    width = loop.TARGET_WIDTH
    counting = compile_top(folder, "counting_top", counting_top(), CASES / "counting_divider.v")
    phase = compile_top(folder, "phase_top", phase_top(width), loop.ROOT / "benches/models/phase_divider.v")
    return folder, counting, phase, width


@pytest.mark.parametrize("vctrl", [0.25, 0.45])
def test_phase_divider_matches_counting_divider(models, vctrl):
    root, counting, phase, width = models
    folder = root / f"vctrl_{vctrl * 1000:.0f}mV"
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(spice.run, counting_deck(counting, vctrl), folder, "counting", 120),
                pool.submit(spice.run, phase_deck(phase, vctrl, width), folder, "phase", 120)]
        for run in runs:
            run.result()
    old = rising_edges(folder / "counting.raw", "v(div)")
    new = rising_edges(folder / "phase.raw", "v(div_src)")
    edges = len(MODULI) + 1
    assert old.size >= edges and new.size >= edges, f"{old.size} old and {new.size} new div edges"
    old, new = old[:edges], new[:edges]

    # the old divider counted the listed moduli
    freq = ring_frequency(vctrl)
    assert np.array_equal(np.rint(np.diff(old) * freq), MODULI)
    assert (old[0] - OLD_LAG - RING_DELAY) * freq == pytest.approx(loop.NINT - 0.5, abs=0.01)

    difference = old - OLD_LAG - new
    worst = np.max(np.abs(difference))
    print(f"vctrl {vctrl} V: old minus new div edges up to {worst * 1e12:.3f} ps over {edges - 1} cycles")
    assert worst < TOLERANCE, (f"vctrl {vctrl} V ({freq / 1e9:.4f} GHz): old minus new div edges up to"
                               f" {worst * 1e12:.3f} ps over {edges - 1} cycles: {np.round(difference * 1e12, 3)}")


# largest_step_near

def uneven_grid():
    """1 ps steps from 0 to 100 ps but one of 5 ps from 50 to 55 ps."""
    return np.concatenate([np.arange(0, 51), np.arange(55, 101)]) * 1e-12


def test_largest_step_near_finds_the_large_step():
    assert phase_ring.largest_step_near(uneven_grid(), [56.5e-12], 2e-12) == pytest.approx(5e-12)
    assert phase_ring.largest_step_near(uneven_grid(), [20.5e-12, 52.5e-12], 1e-12) == pytest.approx(5e-12)


def test_largest_step_near_ignores_a_step_far_from_the_edges():
    assert phase_ring.largest_step_near(uneven_grid(), [20.5e-12, 80.5e-12], 2e-12) == pytest.approx(1e-12)
    assert phase_ring.largest_step_near(uneven_grid(), [58.5e-12], 2e-12) == pytest.approx(1e-12)


def test_largest_step_near_rejects_an_edge_outside_the_run():
    with pytest.raises(MeasurementError):
        phase_ring.largest_step_near(uneven_grid(), [20.5e-12, 120e-12], 2e-12)
    with pytest.raises(MeasurementError):
        phase_ring.largest_step_near(uneven_grid(), [-1e-12], 2e-12)


def test_largest_step_near_rejects_no_edges():
    with pytest.raises(MeasurementError):
        phase_ring.largest_step_near(uneven_grid(), [], 2e-12)


def test_largest_step_near_rejects_a_garbled_time_axis():
    time = uneven_grid()
    time[30], time[31] = time[31], time[30]
    with pytest.raises(MeasurementError):
        phase_ring.largest_step_near(time, [20.5e-12], 2e-12)
    with pytest.raises(MeasurementError):
        phase_ring.largest_step_near(np.vstack([uneven_grid()] * 2), [20.5e-12], 2e-12)


# check_windows

def test_check_windows_sorts_the_windows():
    windows = phase_ring.check_windows([(1.95e-9, 2.5e-9), (-50e-12, 600e-12)], 4e-9)
    assert windows == [(-50e-12, 600e-12), (1.95e-9, 2.5e-9)]


def test_check_windows_reject_empty_and_overlapping_windows():
    for windows in [[], [(1e-9, 1e-9)], [(2e-9, 1e-9)], [(0.0, 1e-9), (0.9e-9, 2e-9)]]:
        with pytest.raises(ValueError):
            phase_ring.check_windows(windows, 4e-9)


def test_check_windows_keep_the_ramps_inside_a_period():
    # the schedule ramps up RAMP before the first window and down RAMP after the last
    fits = 4e-9 - 2 * phase_ring.RAMP - 10e-12
    assert phase_ring.check_windows([(-50e-12, 0.0), (1e-9, fits - 50e-12)], 4e-9)
    for span in (fits + 20e-12, 4e-9):
        with pytest.raises(ValueError):
            phase_ring.check_windows([(-50e-12, 0.0), (1e-9, span - 50e-12)], 4e-9)


# target_sum

def evaluate(expression, levels):
    """The value of a B-source expression in v(targetN), with LEVELS[N] on each node."""
    text = re.sub(r"v\(target(\d+)\)", lambda match: repr(levels[int(match.group(1))]), expression)
    assert re.fullmatch(r"[0-9eE.+\-*/() ]+", text), text
    return eval(text)


def test_target_sum_reads_the_bits():
    width = 9
    bits = [37 >> i & 1 for i in range(width)]
    assert evaluate(phase_ring.target_sum(16, width, VDD), [VDD * b for b in bits]) == pytest.approx(16 + 37)
    assert evaluate(phase_ring.target_sum(16, width, VDD), [0.0] * width) == pytest.approx(16)
    assert evaluate(phase_ring.target_sum(16, width, VDD), [VDD] * width) == pytest.approx(16 + 511)


# benches.loop's divider measurements

def test_edge_windows():
    (rise_start, rise_end), (fall_start, fall_end) = loop.edge_windows(100e-12)
    two_ring_periods = 2 * loop.TREF / loop.N_RATIO
    assert two_ring_periods == pytest.approx(490.8e-12, abs=0.1e-12)
    assert rise_start == pytest.approx(-loop.WINDOW_LEAD)
    assert rise_end == pytest.approx(loop.DTC_FIRST_MARGIN + 100e-12 + two_ring_periods + loop.RISE_TAIL)
    assert fall_start == pytest.approx(loop.TREF / 2 - loop.WINDOW_LEAD)
    assert fall_end == pytest.approx(loop.TREF / 2 + loop.FALL_TAIL)
    # a slower DTC moves the rising window's end alone, one for one
    (later_start, later_end), later_fall = loop.edge_windows(300e-12)
    assert later_start == pytest.approx(rise_start)
    assert later_end - rise_end == pytest.approx(200e-12)
    assert later_fall == pytest.approx((fall_start, fall_end))
    # div's pulse ends inside the rising window for the DTC's longest delay
    assert loop.DIV_HOLD + loop.EDGE < loop.RISE_TAIL
    # both reference edges lie inside the windows, which fit in a period with their ramps
    windows = phase_ring.check_windows(loop.edge_windows(100e-12), loop.TREF)
    for edge in (0.0, loop.TREF / 2):
        assert any(start < edge < end for start, end in windows)


def pulses(time, rises, ramp=20e-12, width=1e-9):
    """Trapezoid pulses whose rising edges cross VDD/2 at RISES."""
    value = np.zeros_like(time)
    for rise in rises:
        value += (np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - width) / ramp + 0.5, 0, 1))
    return VDD * value


def pair_data(source, div):
    time = np.arange(0, 10001) * 1e-12
    return {"time": time, "div_src": pulses(time, source), "div": pulses(time, div)}


def test_pair_delay_is_the_mean_delay():
    source = [1e-9, 4e-9, 7e-9]
    div = [1.020e-9, 4.025e-9, 7.036e-9]
    assert loop.pair_delay(pair_data(source, div), VDD) == pytest.approx(27e-12, abs=0.01e-12)


def test_pair_delay_rejects_a_count_mismatch():
    with pytest.raises(loop.LoopError):
        loop.pair_delay(pair_data([1e-9, 4e-9, 7e-9], [1.02e-9, 4.02e-9]), VDD)
    with pytest.raises(loop.LoopError):
        loop.pair_delay(pair_data([], []), VDD)


def test_pair_delay_rejects_a_negative_delay():
    with pytest.raises(loop.LoopError):
        loop.pair_delay(pair_data([1e-9, 4e-9, 7e-9], [1.02e-9, 3.98e-9, 7.02e-9]), VDD)


# The finer step around div's edge

def envelope_at(lag, f0=4.075e9, delay=30e-12, time=20e-9, rate=4.1e9):
    """schedule_div's value where div_src's crossing is LAG seconds behind."""
    line = next(line for line in phase_ring.div_schedule_lines(f0, delay) if line.startswith("bschedule_div "))
    expression = line.split(" V = ", 1)[1]
    ring_rate = (rate - f0) * phase_ring.PHASE_FARADS
    # the phase that puts the comparator's crossing LAG ago
    threshold = 300.0
    ring_phase = threshold - 0.5 + rate * (lag + delay) - time * f0
    text = (expression.replace("v(ring_phase)", repr(ring_phase)).replace("v(threshold)", repr(threshold))
            .replace("v(ring_rate)", repr(ring_rate)).replace("time", repr(time)))
    text = text.replace("min(", "_min(").replace("max(", "_max(")
    return eval(text, {"_min": min, "_max": max})


def test_div_schedule_holds_around_the_crossing_alone():
    for lag in (-phase_ring.DIV_LEAD, 0.0, phase_ring.DIV_TAIL):
        assert envelope_at(lag) == pytest.approx(1.0)
    for lag in (-2 * phase_ring.DIV_LEAD - phase_ring.DIV_RAMP, 2 * phase_ring.DIV_TAIL + phase_ring.DIV_RAMP,
                1e-9):
        assert envelope_at(lag) == pytest.approx(0.0)
    # the lead and the tail are not swapped
    assert envelope_at(-phase_ring.DIV_TAIL - phase_ring.DIV_RAMP / 2) < 0.5 < envelope_at(
        phase_ring.DIV_TAIL + phase_ring.DIV_RAMP / 4)
