"""Reference spur of the phase detector, pump and filter with mismatch, before trim."""
import os
import sys

import numpy as np

from strobe import bench, mismatch, pump, vco
from strobe.measure import MeasurementError
from strobe.spice import Corner, SimulationError, final_state, ic_lines, power_up_lines, run

FREF = 250e6
PERIOD = 1 / FREF
EDGE = 15e-12
SETTLE_CYCLES = 2
MEASURE_CYCLES = 3
SEEDS = (1, 2, 3)
START_PS = (-10.0, 10.0)
REFINE_STEPS = 3
TOLERANCE_PS = 0.1
C1 = 36e-12
C2 = 2.8e-12
ICP_CODE = 8
TRIM_CODE = 16

# Largest time step of a seed's decks, the next one taken when a deck stops or the offset
# does not settle. At tt 4 ps moved the spur by 0.6 dB from 1 ps, and 2 ps stopped on a time
# step too small at a clock edge of seed 1.
MAX_STEPS = (4e-12, 1e-12)

# At ff the bias cell's core node stopped decks at the first clock edge at 4 ps (seeds 1 and 2)
# and at 3 ps (seeds 2 and 3), so ff starts at 1 ps.
FIRST_STEP = {"ff": 1e-12}

# The start needs every node, but only at the power-up's end. The power-up steps at 20 ps,
# which moved the end state of seed 1 at tt by under 3 uV from 10 ps and 5 ps, and a
# power-up that stops runs again at 5 ps.
POWER_UP_KEPT = 10e-12
POWER_UP_STEPS = (20e-12, 5e-12)

# Oscillator gain from the middle band, over 0.1 V either side of vdd/2
KVCO_BAND = 16
KVCO_SPAN = 0.1


def clock(name, node, edges):
    """PWL clock, inverted, that a kit inverter turns into rising edges at the times EDGES."""
    points = ["0 {vdd}"]
    for t in edges:
        points += [f"{t - EDGE / 2:.6e} {{vdd}}", f"{t + EDGE / 2:.6e} 0",
                   f"{t + PERIOD / 2 - EDGE / 2:.6e} 0", f"{t + PERIOD / 2 + EDGE / 2:.6e} {{vdd}}"]
    return f"V{name} {node} 0 pwl(" + " ".join(points) + ")"


def code_pins(value, width):
    return " ".join("high" if (value >> i) & 1 else "low" for i in range(width))


def deck(corner, netlist, offset_ps, name, state=None, max_step=None):
    """Pump deck at OFFSET_PS; with STATE None, the power-up run that gives the start.
    MAX_STEP is the largest time step, by default the first of MAX_STEPS, or of
    POWER_UP_STEPS for a power-up."""
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    first = PERIOD / 4
    stop = first + cycles * PERIOD
    start_level = corner.vdd / 2
    if state is None:
        clocks = "Vref ref_src 0 {vdd}\nVdiv div_src 0 {vdd}"
        # Each seed starts from uic at the end of a power-up run with both clocks held low.
        # Trap stalled on the bias core in the first ps of a power-up at ff, so it uses gear.
        tail = "\n".join([".option method=gear"]
                         + power_up_lines(name, max_step or POWER_UP_STEPS[0], POWER_UP_KEPT))
    else:
        edges = first + PERIOD * np.arange(cycles + 1)
        clocks = clock("ref", "ref_src", edges) + "\n" + clock("div", "div_src", edges + offset_ps * 1e-12)
        start = dict(state, **{"vctrl": start_level, "xlf.c1_top": start_level})
        tail = "\n".join(ic_lines(start)) + (
            f"\n.tran 0.5p {stop:.6e} 0 {max_step or MAX_STEPS[0]:g} uic\n.save v(vctrl) v(xlf.c1_top)\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {name}.txt v(vctrl) v(xlf.c1_top)\n.endc\n.end")
    return body(corner, netlist, name, clocks, tail)


def body(corner, netlist, name, clocks, tail):
    return f"""* pump bench, {name}
.include {corner.header}
.include {netlist}

* Floating stack nodes in the PFD stall the operating point, so each node gets 1 Gohm to ground.
.option rshunt=1e9

Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vdrive drive 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vlow low 0 0

Xbias vdd vss nbias pbias bias

* refd and div behind kit inverters, div late by the offset
{clocks}
Nref_n refd ref_src vss vss nmos_rvt l=20n nfin=4
Nref_p refd ref_src drive drive pmos_rvt l=20n nfin=4
Ndiv_n div div_src vss vss nmos_rvt l=20n nfin=4
Ndiv_p div div_src drive drive pmos_rvt l=20n nfin=4

Xpfd vdd vss refd div up upb dn dnb sense wide low low low pfd
Xcp vdd vss up upb dn dnb vctrl nbias {code_pins(ICP_CODE, 4)} {code_pins(TRIM_CODE, 5)} cp
Xlf vctrl vss vdd low low lf

* sense and wide each drive one logic input
Nsense_n sense_load sense vss vss nmos_rvt l=20n nfin=2
Nsense_p sense_load sense vdd vdd pmos_rvt l=20n nfin=2
Nwide_n wide_load wide vss vss nmos_rvt l=20n nfin=2
Nwide_p wide_load wide vdd vdd pmos_rvt l=20n nfin=2

{tail}
"""


def read(path):
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise SimulationError(f"{path.name}: unexpected shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2]


def power_up(corner, netlist, folder, name):
    """End state of the power-up run at the first of POWER_UP_STEPS that goes through."""
    for step in POWER_UP_STEPS:
        try:
            run(deck(corner, netlist, 0.0, name, max_step=step), folder, name)
            return final_state(folder / f"{name}.raw")
        except SimulationError:
            if step == POWER_UP_STEPS[-1]:
                raise


def simulate(corner, netlist, offset_ps, folder, name, state, max_step=MAX_STEPS[0]):
    run(deck(corner, netlist, offset_ps, name, state, max_step), folder, name)
    time, vctrl, c1_top = read(folder / f"{name}.txt")

    # charge per cycle on C1 and C2, sampled just before each refd edge
    start = PERIOD / 4 + SETTLE_CYCLES * PERIOD - PERIOD / 8
    stop = start + MEASURE_CYCLES * PERIOD
    charge = corner.cscale * (C1 * np.interp([start, stop], time, c1_top)
                              + C2 * np.interp([start, stop], time, vctrl))
    per_cycle = float(np.diff(charge)[0]) / MEASURE_CYCLES
    return per_cycle, time, vctrl, start


def max_steps(corner_name):
    """MAX_STEPS from the corner's first step on."""
    first = FIRST_STEP.get(corner_name, MAX_STEPS[0])
    return tuple(step for step in MAX_STEPS if step <= first)


def balance(corner, netlist, folder, seed):
    """Offset at which the net charge per cycle is zero, and the waveform there, from the
    first of MAX_STEPS at which every deck of the seed goes through and the offset settles."""
    state = power_up(corner, netlist, folder, f"seed{seed}_power_up")
    steps = max_steps(corner.name)
    for max_step in steps:
        try:
            return settle(corner, netlist, folder, seed, state, max_step)
        except (SimulationError, MeasurementError) as error:
            if max_step == steps[-1]:
                raise
            print(f"seed {seed} runs again at a finer step: {error}", file=sys.stderr)


def settle(corner, netlist, folder, seed, state, max_step):
    """balance() from STATE with decks that step at most MAX_STEP."""
    tag = f"seed{seed}" if max_step == MAX_STEPS[0] else f"seed{seed}_{max_step * 1e12:g}ps"
    points = []
    for offset in START_PS:
        charge, *_ = simulate(corner, netlist, offset, folder, f"{tag}_{offset:+.0f}ps", state, max_step)
        points.append((offset, charge))
    for step in range(REFINE_STEPS):
        offset = pump.secant_root(points)
        charge, time, vctrl, start = simulate(corner, netlist, offset, folder, f"{tag}_step{step}", state,
                                              max_step)
        points.append((offset, charge))
        if abs(pump.secant_root(points) - offset) < TOLERANCE_PS:
            return offset, charge, time, vctrl, start
    raise MeasurementError(f"seed {seed}: net charge did not settle to zero in {REFINE_STEPS} steps")


def main(figures):
    corner = Corner()
    folder = corner.folder / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    source = corner.netlist.read_text()
    half = corner.vdd / 2

    # Each seed in a folder and a worker of its own, the oscillator's gain beside them
    calls = {}
    for seed in SEEDS:
        text, _ = mismatch.apply(source, ["cp", "pfd"], seed)
        netlist = folder / f"cells_seed{seed}.spice"
        netlist.write_text(text)
        calls[seed] = (balance, corner, netlist, folder / f"seed{seed}", seed)
    calls["kvco"] = (vco.tuning, corner, folder / "kvco", KVCO_BAND, [half - KVCO_SPAN, half + KVCO_SPAN])
    found = bench.run_all(calls, len(os.sched_getaffinity(0)))

    low, high = found["kvco"]
    kvco = (high - low) / (2 * KVCO_SPAN)
    if kvco <= 0:
        raise MeasurementError(f"oscillator gain {kvco:.3g} Hz/V is not positive")
    spurs = []
    for seed in SEEDS:
        offset, charge, time, vctrl, start = found[seed]
        ripple = pump.ripple_amplitude(time, vctrl, FREF, start, MEASURE_CYCLES)
        spur = pump.spur_dbc(ripple, kvco, FREF)
        spurs.append(spur)
        figures[f"offset_seed{seed}_ps"] = offset
        figures[f"ripple_seed{seed}_uv"] = ripple * 1e6
        figures[f"spur_seed{seed}_dbc"] = spur
        figures[f"residual_seed{seed}_fc"] = charge * 1e15
    figures["kvco_ghz_per_v"] = kvco / 1e9
    figures["ref_spur_dbc"] = max(spurs)


if __name__ == "__main__":
    bench.main("pump", main)
