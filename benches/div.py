"""Divider chain and output buffer testbench."""
import sys
import time as clock
from pathlib import Path

import numpy as np

from strobe import div as divcount
from strobe import bench, measure, spice, vco

ROOT = Path(__file__).resolve().parents[1]

EDGE = 15e-12
P_DELAY = 250e-12

# The ring runs on its fastest band with vctrl pulled up to the supply, where
# a start-up with UP held can leave it.
BAND = 0
CONTROL_R = "1k"
CONTROL_C = "1p"
STEP = 1.5e-12

# Seven warm-up cycles cover the bias start-up. The ring is within 0.1% of its
# final frequency after five at every corner (about 20 ns at ss).
WARMUP = [16] * 7
WARMUP_SLIP = 3
MODULI = list(range(11, 22))

# Each modulus runs twice, once entered from the modulus below and once from
# itself. A third cycle would repeat the second from the same state.
REPEAT = 2
STEPS = [15, 16, 15, 16, 16, 15, 15, 16, 17, 14, 18, 15, 16, 13, 16]
TAIL = [16, 16, 16]
SETTLED_PCT = 1.0
LOWEST_HZ = 3e9

OBUF_LOAD = 250e-15
OBUF_FAST_HZ = 4.8e9
OBUF_POWER_HZ = 4.0e9
OBUF_CYCLES = 24


def sequence():
    moduli = list(WARMUP)
    for modulus in MODULI:
        moduli += [modulus] * REPEAT
    return moduli + STEPS


def state_file(moduli):
    """d_state table that steps through MODULI on each div edge, then raises done.

    The p bits are stored inverted because each p pin is driven through one
    kit inverter. The tail states let the last modulus finish its cycle
    before done stops the run, even when a start-up pulse on div has
    already moved the sequence on by one state.
    """
    states = list(moduli) + TAIL
    rows = []
    last = len(states) - 1
    for state, modulus in enumerate(states):
        bits = " ".join("0s" if (modulus >> bit) & 1 else "1s" for bit in range(5))
        done = "1s" if state == last else "0s"
        after = min(state + 1, last)
        for level in ("0", "1"):
            rows.append(f"{state} {bits} {done} {level} -> {after}")
    return "\n".join(rows) + "\n"


def divider_deck(corner, stop, bias, method="gear"):
    vdd = corner.vdd
    bands = " ".join("vdd" if BAND >> bit & 1 else "0" for bit in range(5))
    p_drivers = "\n".join(
        f"Rp{bit} pdac{bit} pgate{bit} 1k\n"
        f"Np{bit}a p{bit} pgate{bit} vdd vdd pmos_rvt l=20n nfin=2\n"
        f"Np{bit}b p{bit} pgate{bit} 0 0 nmos_rvt l=20n nfin=2"
        for bit in range(5))
    return f"""* divider chain on ring band {BAND} with vctrl at the supply, corner {corner.name}
{corner.includes()}.include {ROOT / 'spice/divider.sp'}

Vsupply vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vdivider vdd_div 0 {vdd}

* ring with its bias
Xbias vdd 0 nbias pbias bias
Vcontrol control 0 {vdd}
Rcontrol control vctrl {CONTROL_R}
Ccontrol vctrl 0 {CONTROL_C}
Xvco vdd_ring 0 vctrl nbias {bands} 0 0 clock vco
Cwire_clock clock 0 {{cwire}}

* the ring's loads, as in the top level
Xdivider vdd_div 0 clock p0 p1 p2 p3 p4 div divider
Xobuf vdd 0 clock clk_out obuf
Ctree clk_out 0 {{{OBUF_LOAD * 1e15:g}f*cscale}}

* div load, one PFD input
Nloadp divload div vdd vdd pmos_rvt l=20n nfin=4
Nloadn divload div 0 0 nmos_rvt l=20n nfin=4
Cload div 0 {{2f*cscale}}

* modulus logic clocked by div
Vzero zero 0 0
Asense [div zero] [divd zerod] sense
.model sense adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
Asequence [zerod] divd zerod [b0 b1 b2 b3 b4 b5] sequencer
.model sequencer d_state(clk_delay={P_DELAY} reset_delay=1p state_file="moduli.txt" reset_state=0)
Adrive [b0 b1 b2 b3 b4 b5] [pdac0 pdac1 pdac2 pdac3 pdac4 done] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})
{p_drivers}

.ic v(xvco.ring1)=0 v(vctrl)={vdd}
* bias and ring filter start settled, as after the sequencer's bias wait
{chr(10).join(spice.ic_lines(bias))}

.option abstol=1e-10

.tran {STEP} {stop} uic
.control
option method={method}
stop when v(done) > {vdd / 2}
run
wrdata divider.txt v(clock) v(div) v(p0) v(p1) v(p2) v(p3) v(p4) i(vdivider) v(done)
.endc
.end
"""


def run_divider(corner):
    moduli = sequence()

    # The run stops on done, so its length is a count of div cycles. The
    # stop time is only a bound for a ring that never reached LOWEST_HZ.
    stop = (sum(moduli) + sum(TAIL)) / LOWEST_HZ
    folder = corner.folder / "divider"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "moduli.txt").write_text(state_file(moduli))
    bias = vco.bias_state(corner, folder)

    # Trap took 0.77 of gear's CPU time over the first 6 ns at tt, but an earlier deck
    # stalled with trap at ff, so a run that ngspice stops runs again with gear.
    try:
        spice.run(divider_deck(corner, stop, bias, "trap"), folder, "divider")
    except spice.SimulationError as error:
        print(f"divider run with trap stopped, run again with gear: {error}", file=sys.stderr)
        spice.run(divider_deck(corner, stop, bias, "gear"), folder, "divider")
    return score_divider(corner, folder / "divider.txt")


def score_divider(corner, data):
    wave = spice.read_wrdata(data, ["clock", "div", "p0", "p1", "p2", "p3", "p4", "idd", "done"])
    time = wave["time"]
    level = corner.vdd / 2
    if wave["done"][-1] < level:
        raise measure.MeasurementError("the run ended before the modulus sequence did")

    # The uic start can pulse div before the ring runs. No VCO edge launched
    # such a pulse, so it is dropped and the warm-up absorbs it.
    clock = measure.crossings(time, wave["clock"], level, "rise")
    div = measure.crossings(time, wave["div"], level, "rise")
    if clock.size < 2:
        raise measure.MeasurementError(f"only {clock.size} ring edges")
    div = div[div > clock[1]]
    if div.size < len(WARMUP) + 4:
        raise measure.MeasurementError(f"only {div.size} div edges")

    counts = divcount.count_cycles(clock, div)
    expected = divcount.moduli_at(time, [wave[f"p{bit}"] for bit in range(5)], level, div[:-1])
    first = divcount.first_scored(expected, MODULI[0], len(WARMUP) - WARMUP_SLIP)

    # ring frequency over the scored cycles
    rate = divcount.frequency_between(clock, div[first], div[-1])
    head = divcount.frequency_between(clock, div[first], div[first + 2])
    tail = divcount.frequency_between(clock, div[-3], div[-1])
    if abs(head / tail - 1) * 100 > SETTLED_PCT:
        raise measure.MeasurementError(
            f"ring still settling: {head / 1e9:.3f} GHz at the first scored cycle, "
            f"{tail / 1e9:.3f} GHz at the last")
    if rate * STEP * 50 > 1:
        raise measure.MeasurementError(f"{rate / 1e9:.2f} GHz gets under 50 steps a cycle")

    scored = slice(first, None)
    failed, checked = divcount.failed_moduli(counts[scored], expected[scored], MODULI)
    for modulus in failed:
        wrong = sorted({int(c) for c, e in zip(counts[scored], expected[scored])
                        if e == modulus and c != modulus})
        print(f"modulus {modulus} failed: {checked[modulus]} cycles checked, counts {wrong}",
              file=sys.stderr)
    for before, after in ((15, 16), (16, 15)):
        if divcount.steps(expected[scored], before, after) < 2:
            raise measure.MeasurementError(f"the run has fewer than two steps {before} to {after}")

    delay, spread = divcount.clock_to_div(clock, div[first:])
    power = measure.mean_power(time, wave["idd"], corner.vdd, div[first], div[-1])

    # share of the run in each part of the sequence
    steps_from = first + len(MODULI) * REPEAT
    tail_from = steps_from + len(STEPS)
    if tail_from >= div.size:
        raise measure.MeasurementError(f"only {div.size} div edges, the steps end at edge {tail_from}")
    shares = divcount.point_shares(time, [time[0], div[first], div[steps_from], div[tail_from], time[-1]])
    print("divider run by part: " + ", ".join(
        f"{part} {share * 100:.0f}%" for part, share in zip(("warm-up", "moduli", "steps", "tail"), shares)),
        file=sys.stderr)
    return {
        "moduli_failed": len(failed),
        "cycles_checked": int(sum(checked.values())),
        "clock_ghz": rate / 1e9,
        "t_clk_to_div_ps": delay * 1e12,
        "t_clk_to_div_spread_ps": spread * 1e12,
        "power_mw": power * 1e3,
    }


def obuf_deck(corner, frequency, cycles):
    vdd = corner.vdd
    period = 1.0 / frequency
    return f"""* output buffer at {frequency / 1e9:g} GHz, corner {corner.name}
{corner.includes()}
Vsupply vdd 0 {vdd}
Vbuffer vdd_buf 0 {vdd}

* ring output stage
Vclock source 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})
Nring0p ringb source vdd vdd pmos_rvt l=20n nfin=2
Nring0n ringb source 0 0 nmos_rvt l=20n nfin=2
Nring1p ring ringb vdd vdd pmos_rvt l=20n nfin=2
Nring1n ring ringb 0 0 nmos_rvt l=20n nfin=2

Xbuffer vdd_buf 0 ring out obuf
Ctree out 0 {{{OBUF_LOAD * 1e15:g}f*cscale}}

.option abstol=1e-10

.tran {period / 200} {cycles * period} uic
.control
option method=trap
run
wrdata obuf.txt v(ring) v(out) i(vbuffer)
.endc
.end
"""


def run_obuf(corner, frequency, name):
    period = 1.0 / frequency
    folder = corner.folder / name
    spice.run(obuf_deck(corner, frequency, OBUF_CYCLES), folder, "obuf")
    wave = spice.read_wrdata(folder / "obuf.txt", ["ring", "out", "idd"])
    time, vdd = wave["time"], corner.vdd
    start = OBUF_CYCLES // 2 * period

    def settled(edges):
        edges = edges[edges > start]
        if edges.size < 4:
            raise measure.MeasurementError(f"{name}: only {edges.size} edges after settling")
        return edges

    ring_rise = settled(measure.crossings(time, wave["ring"], vdd / 2, "rise"))
    ring_fall = settled(measure.crossings(time, wave["ring"], vdd / 2, "fall"))
    out_rise = settled(measure.crossings(time, wave["out"], vdd / 2, "rise"))
    out_fall = settled(measure.crossings(time, wave["out"], vdd / 2, "fall"))

    def delay(inputs, outputs):
        after = np.searchsorted(outputs, inputs[:-1])
        return float(np.median(outputs[after] - inputs[:-1]))

    def transition(low, high, edge):
        first = settled(measure.crossings(time, wave["out"], low * vdd, edge))
        second = settled(measure.crossings(time, wave["out"], high * vdd, edge))
        after = np.searchsorted(second, first[:-1])
        return float(np.median(second[after] - first[:-1]))

    rise = transition(0.1, 0.9, "rise")
    fall = transition(0.9, 0.1, "fall")
    high = float(np.median(out_fall[np.searchsorted(out_fall, out_rise[:-1])] - out_rise[:-1]))
    power = measure.mean_power(time, wave["idd"], vdd, start, start + (OBUF_CYCLES // 4) * period)
    return {
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "dcd_ps": (delay(ring_rise, out_rise) - delay(ring_fall, out_fall)) * 1e12,
        "duty_pct": high / period * 100,
        "power_mw": power * 1e3,
    }


def timed(seconds, name, run, *args):
    start = clock.monotonic()
    result = run(*args)
    seconds[name] = clock.monotonic() - start
    return result


def main(figures):
    corner = spice.Corner()
    seconds = {}
    figures.update(timed(seconds, "divider", run_divider, corner))
    fast = timed(seconds, "obuf_fast", run_obuf, corner, OBUF_FAST_HZ, "obuf_fast")
    slow = timed(seconds, "obuf_power", run_obuf, corner, OBUF_POWER_HZ, "obuf_power")
    print("div runs: " + ", ".join(f"{name} {value:.1f} s" for name, value in seconds.items()),
          file=sys.stderr)
    figures.update({
        "obuf_rise_ps": fast["rise_ps"],
        "obuf_fall_ps": fast["fall_ps"],
        "obuf_dcd_ps": fast["dcd_ps"],
        "obuf_duty_pct": fast["duty_pct"],
        "obuf_power_mw": slow["power_mw"],
    })


if __name__ == "__main__":
    bench.main("div", main)
