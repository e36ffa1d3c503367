"""Closed loop at one corner: block runs, the settling run and ten cycles on transistors."""
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from strobe import cosim, dtc, loop, measure, spice, vco
from strobe import div as divcount

ROOT = Path(__file__).resolve().parent.parent
FREF = 250e6
TREF = 1 / FREF
NINT = 16
FRAC = 314573
N_RATIO = NINT + FRAC / 2**20

# Presets: mid pump current and trim, no precharge while the loop runs
ICP = 8
TRIM = 16
START_ERROR = 50e-12
PLACE_STEPS = 4
PLACE_TOLERANCE = 3e-12
PLACE_GAIN = 0.8
IN_LOCK_ERROR = 30e-12

# A linear model of this loop leaves about 30 ppm in the last 30 of 60 cycles
# after a 50 ps start, and the transistor blocks cost about 2.5 s of CPU a ns.
SETTLE_CYCLES = 60
WINDOW = 30
TRANSISTOR_CYCLES = 10
SIGN_MARGIN = 5e-12

EDGE = 20e-12
SOURCE_OHMS = 1000
STEP = 1e-12
MAX_STEP = 2e-12

# The settling run has no ring on transistors, but the PFD's flip-flops fail to
# converge at steps over 2 ps.
SETTLE_MAX_STEP = 2e-12
LOGIC_DELAY = 100e-12

# d_cosim cannot take back a time step, and it needs a delay of its own to cut the
# analog step short of an output event; the rest of each delay is an XSPICE buffer.
COSIM_DELAY = 30e-12

# Settling with a behavioural ring and divider, then ten cycles on transistors
ROUTE = 2

CVCTRL_POINTS = (0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65)
DTC_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)

SETTLE_VECTORS = ["v(refd)", "v(div)", "v(vctrl)", "v(nbias)", "v(pbias)", "v(xlf.c1_top)"]
TRANSISTOR_VECTORS = (["v(xdut.refd)", "v(div)", "v(xdut.vco_out)", "v(xdut.vctrl)", "v(xdut.xlf.c1_top)",
                       "i(vdd)"] + [f"v(p{i})" for i in range(5)])

BENCH_CELLS = """
.subckt bench_inv a z vdd vss
N1 z a vdd vdd pmos_rvt l=20n nfin=4
N2 z a vss vss nmos_rvt l=20n nfin=4
.ends
"""


class LoopError(RuntimeError):
    pass


def bits(prefix, value, width):
    return [(f"{prefix}{i}", value >> i & 1) for i in range(width)]


def static_codes(vdd, band):
    """Preset control words, each through a source resistance like a register output."""
    lines = [f"vhigh high 0 {vdd}"]
    for name, level in bits("band", band, 5) + bits("icp", ICP, 4) + [("pre0", 0), ("pre1", 0), ("wide_clear", 0)]:
        lines.append(f"r{name} {name} {'high' if level else '0'} {SOURCE_OHMS}")
    return lines


def driven(names):
    """Logic outputs reach the cells through a source resistance."""
    return [f"r{name} {name}_x {name} {SOURCE_OHMS}" for name in names]


def reference(vdd, delay):
    """250 MHz reference with real edges, through a kit inverter pair."""
    return [
        f"vref ref_src 0 PULSE(0 {vdd} {delay:.6g} {EDGE} {EDGE} {TREF / 2 - EDGE:.6g} {TREF:.6g})",
        "rref ref_src ref_gate 200",
        "xref1 ref_gate ref_mid vdd 0 bench_inv",
        "xref2 ref_mid ref_in vdd 0 bench_inv",
    ]


# Block runs at the corner

def pick_band(corner, folder, target):
    """Binary search over the bands at vdd/2, as band search does, then the nearer neighbour."""
    half = corner.vdd / 2
    cache = {}

    def freq(band):
        if band not in cache:
            cache[band] = vco.tuning(corner, folder, band, [half])[0]
        return cache[band]

    slow_end = freq(31) < freq(0)
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        # higher band codes are slower when slow_end holds
        if (freq(trial) >= target) == slow_end:
            band = trial
    neighbours = [b for b in (band - 1, band, band + 1) if 0 <= b < 32]
    return min(neighbours, key=lambda b: abs(freq(b) - target)), cache


def fit_ring(corner, folder, band, target):
    freqs = np.array(vco.tuning(corner, folder, band, list(CVCTRL_POINTS)))
    if np.any(np.diff(freqs) <= 0):
        raise LoopError(f"band {band}: frequency does not rise with vctrl: {freqs}")
    if not freqs[0] < target < freqs[-1]:
        raise LoopError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return freqs, float(np.interp(target, freqs, CVCTRL_POINTS))


def fit_dtc(corner, folder):
    """DTC step from a straight line over the codes the loop uses (code <= 2K/N)."""
    delays = np.array(dtc.delays(corner, folder, list(DTC_CODES)))
    codes = np.array(DTC_CODES)
    step = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    used = codes <= 2 * TREF / step / N_RATIO + 128
    step = np.polyfit(codes[used], delays[used], 1)[0]
    if step <= 0:
        raise LoopError("DTC delay does not grow with code")
    return step, delays


def fit_divider(corner, folder, frequency):
    """Delay from a VCO edge to the div edge it launches, from the chain at the ring's frequency."""
    vdd = corner.vdd
    period = 1 / frequency
    cycles = 3 * NINT + 4
    deck = "\n".join([
        "* divider chain clock-to-div delay",
        corner.includes().rstrip(),
        f".include {ROOT / 'spice/divider.sp'}",
        BENCH_CELLS.strip(),
        f"vdd vdd 0 {vdd}",
        f"vclock source 0 PULSE(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})",
        "xclock1 source clockb vdd 0 bench_inv",
        "xclock2 clockb clock vdd 0 bench_inv",
        "xdivider vdd 0 clock 0 0 0 0 high div divider",
        "vhigh high 0 " + str(vdd),
        "* one PFD input",
        "xload div divload vdd 0 bench_inv",
        "cload div 0 {2f*cscale}",
        "* the chain has no operating point, so the run starts from uic",
        ".options method=gear abstol=1e-10",
        ".control",
        "set filetype=binary",
        f"tran {STEP:g} {cycles * period:.6g} 0 {MAX_STEP:g} uic",
        "write divider.raw v(clock) v(div)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, "divider")
    raw = spice.read_raw(Path(folder) / "divider.raw", ["v(clock)", "v(div)"])
    clock = measure.crossings(raw["time"], raw["v(clock)"], vdd / 2, "rise")
    div = measure.crossings(raw["time"], raw["v(div)"], vdd / 2, "rise")
    if div.size < 3:
        raise LoopError(f"the divider gave {div.size} div edges in {cycles} clock cycles")
    delay, _ = divcount.clock_to_div(clock, div[1:])
    return delay


# Logic

def settle_logic(folder, presets):
    """Loop logic plus the behavioural divider, compiled into one d_cosim model."""
    values = cosim.settings(presets)
    top = folder / "settle_top.v"
    ports = [f"p{i}" for i in range(5)] + [f"code{i}" for i in range(10)] + [f"trim{i}" for i in range(5)]
    body = "\n".join(f"    assign {name}_out = {name};" for name in ports if not name.startswith("p"))
    top.write_text(f"""`timescale 1ps / 1fs
module settle_top (
    input  wire vco,
    input  wire sense,
    output wire div,
{",".join(chr(10) + f"    output wire {name}_out" for name in ports if not name.startswith("p"))}
);
    wire {", ".join(ports)};

    divider_model #(.FIRST({NINT})) divider (
        .vco (vco), .p ({{p4, p3, p2, p1, p0}}), .div (div));

    cosim_top loop_core (.div (div), .sense (sense),
{",".join(chr(10) + f"        .{name} ({name})" for name in ports)});

{body}
endmodule
""")
    (folder / "cosim_top.v").write_text(cosim.wrapper(values))
    vvp = folder / "settle.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "settle_top", "-o", str(vvp), str(top),
                           str(folder / "cosim_top.v"), str(ROOT / "benches/models/divider_model.v")]
                          + [str(path) for path in cosim.RTL], capture_output=True, text=True)
    if proc.returncode != 0:
        raise LoopError("iverilog failed: " + proc.stderr.strip())
    return vvp, [p for p in ports if not p.startswith("p")]


# Decks

def settle_deck(corner, vvp, outputs, ring, ring_delay, band, reset, state, ref_delay, cycles, name):
    """Settling deck. With VVP None it is the operating-point deck: the logic's
    outputs and div sit at their reset levels and no co-simulation runs."""
    vdd = corner.vdd
    cntl, freqs = ring
    digital = " ".join(f"{name}_d" for name in outputs)
    lines = [
        "* closed loop settling run: transistor DTC, PFD, pump, filter and bias; behavioural ring and divider",
        corner.includes().rstrip(),
        BENCH_CELLS.strip(),
        "* trap stalls at the DTC's output pulse, so the settling run uses gear",
        ".options method=gear rshunt=1e9 abstol=1e-10 gmin=1e-10",
        f"vdd vdd 0 {vdd}",
        *reference(vdd, ref_delay),
        *static_codes(vdd, band),
        "xbias vdd 0 nbias pbias bias",
        "xdtc vdd 0 ref_in refd " + " ".join(f"code{i}" for i in range(10)) + " dtc",
        "xpfd vdd 0 refd div up upb dn dnb sense wide wide_clear pfd",
        "xcp vdd 0 up upb dn dnb vctrl nbias " + " ".join(f"icp{i}" for i in range(4)) + " "
        + " ".join(f"trim{i}" for i in range(5)) + " cp",
        "xlf vctrl 0 vdd pre0 pre1 lf",
        *[f"cwire_{net} {net} 0 {{cwire}}" for net in
          ("nbias", "pbias", "refd", "up", "upb", "dn", "dnb", "vctrl", "div")],
        "* the logic's flip-flop input on sense",
        "xsense sense sense_load vdd 0 bench_inv",
        *driven(outputs),
    ]
    if vvp is None:
        lines += ["vdiv_reset div 0 0"]
        lines += [f"v{n}_reset {n}_x 0 {vdd * reset[n]:.4g}" for n in outputs]
        return "\n".join(lines + operating_point_tail(name)) + "\n"
    lines += [
        "* behavioural ring, fitted to the oscillator bench at this band",
        "aring vctrl ring_d ring_model",
        ".model ring_model d_osc(cntl_array=[" + " ".join(f"{v:.4g}" for v in cntl)
        + "] freq_array=[" + " ".join(f"{f:.6e}" for f in freqs)
        + "] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "asense_adc [sense] [sense_d] sense_adc",
        f".model sense_adc adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [ring_d sense_d] [div_early {' '.join(f'{n}_early' for n in outputs)}] logic_model",
        f'.model logic_model d_cosim simulation="ivlng" sim_args=["{vvp}"] lib_args=["{cosim.LIBVVP}"] delay={COSIM_DELAY:.4g} irreversible=1',
        "* clock-to-div delay of the divider and the logic's output delay",
        "adiv_delay div_early div_d div_delay",
        f".model div_delay d_buffer rise_delay={max(ring_delay - COSIM_DELAY, 1e-12):.4g} fall_delay={max(ring_delay - COSIM_DELAY, 1e-12):.4g}",
        *[f"a{n}_delay {n}_early {n}_d logic_delay" for n in outputs],
        f".model logic_delay d_buffer rise_delay={LOGIC_DELAY - COSIM_DELAY:.4g} fall_delay={LOGIC_DELAY - COSIM_DELAY:.4g}",
        f"adac [div_d {digital}] [div {' '.join(f'{n}_x' for n in outputs)}] logic_dac",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise={EDGE} t_fall={EDGE}",
        *spice.ic_lines(state),
        ".save " + " ".join(SETTLE_VECTORS),
        ".control",
        "set filetype=binary",
        f"tran {STEP:g} {ref_delay + cycles * TREF:.6g} 0 {SETTLE_MAX_STEP:g} uic",
        f"write {name}.raw " + " ".join(SETTLE_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ngspice finds no DC operating point for the edge-held PFD latches, so the
# starting state is the end of a power-up transient with the clocks held low.
POWER_UP = 40e-9


def operating_point_tail(name):
    return [".control", "set filetype=binary",
            f"tran 10p {POWER_UP:g} 0 5p uic", f"write {name}.raw all", ".endc", ".end"]


def operating_point(deck, folder, name):
    """Node voltages at the end of DECK's power-up run."""
    spice.run(deck, folder, name)
    return spice.final_state(Path(folder) / f"{name}.raw")


def transistor_deck(corner, logic_lines, band, reset, state, ref_delay, cycles, name):
    """Whole loop on transistors. With LOGIC_LINES None it is the operating-point deck,
    with the logic's outputs at their reset levels."""
    vdd = corner.vdd
    outputs = [f"p{i}" for i in range(5)] + [f"code{i}" for i in range(10)] + [f"trim{i}" for i in range(5)]
    ports = (["ref_in", "clk_out", "vdd", "0", "div", "sense", "wide", "wide_clear"] + outputs[5:15] + outputs[:5]
             + [f"band{i}" for i in range(5)] + [f"icp{i}" for i in range(4)] + outputs[15:]
             + ["pre0", "pre1"])
    lines = [
        "* closed loop on transistors, started in lock",
        corner.includes().rstrip(),
        f".include {ROOT / 'spice/divider.sp'}",
        f".include {ROOT / 'spice/vista_strobe.sp'}",
        BENCH_CELLS.strip(),
        "* the divider chain stalls trap at ff, so gear",
        ".options method=gear rshunt=1e9 abstol=1e-10 gmin=1e-10",
        f"vdd vdd 0 {vdd}",
        *reference(vdd, ref_delay),
        *static_codes(vdd, band),
        "xdut " + " ".join(ports) + " vista_strobe",
        "* the PHY's clock tree",
        "cclk clk_out 0 250f",
        "xsense sense sense_load vdd 0 bench_inv",
        *driven(outputs),
    ]
    if logic_lines is None:
        lines += [f"v{n}_reset {n}_x 0 {vdd * reset[n]:.4g}" for n in outputs]
        return "\n".join(lines + operating_point_tail(name)) + "\n"
    lines += [
        logic_lines.rstrip(),
        *spice.ic_lines(state),
        ".save " + " ".join(TRANSISTOR_VECTORS),
        ".control",
        "set filetype=binary",
        f"tran {STEP:g} {ref_delay + cycles * TREF:.6g} 0 {MAX_STEP:g} uic",
        f"write {name}.raw " + " ".join(TRANSISTOR_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_data(path):
    raw = spice.read_raw(path, SETTLE_VECTORS)
    names = ["refd", "div", "vctrl", "nbias", "pbias", "c1_top"]
    return {"time": raw["time"], **{n: raw[v] for n, v in zip(names, SETTLE_VECTORS)}}


def transistor_data(path):
    raw = spice.read_raw(path, TRANSISTOR_VECTORS)
    names = ["refd", "div", "vco", "vctrl", "c1_top", "idd"] + [f"p{i}" for i in range(5)]
    return {"time": raw["time"], **{n: raw[v] for n, v in zip(names, TRANSISTOR_VECTORS)}}


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def reset_levels(k_steps):
    """Levels of the logic's outputs after reset: p = nint, trim at its preset, code = K/N."""
    code = round(k_steps / N_RATIO)
    levels = {f"p{i}": NINT >> i & 1 for i in range(5)}
    levels.update({f"code{i}": code >> i & 1 for i in range(10)})
    levels.update({f"trim{i}": TRIM >> i & 1 for i in range(5)})
    return levels


def settle_data_of(corner, vvp, outputs, ring, ring_delay, band, reset, start, delay, folder):
    """A three-cycle settling run with the reference at DELAY, as edge data."""
    spice.run(settle_deck(corner, vvp, outputs, ring, ring_delay, band, reset, start, delay, 3, "probe"),
              folder, "probe")
    return settle_data(Path(folder) / "probe.raw")


def place_reference(refd, div, probe_delay, error):
    """Delay of the reference source that puts the first refd edge ERROR ahead of the first div edge.

    The probe run had its first reference edge at PROBE_DELAY; refd edges before it
    come from the cells powering up and are not counted.
    """
    refd = refd[refd > probe_delay]
    if refd.size == 0 or div.size == 0:
        raise LoopError("the probe run gave no refd or no div edge")
    delay = probe_delay + div[0] - error - refd[0]
    if delay < 0:
        raise LoopError(f"the first div edge at {div[0] * 1e9:.3f} ns comes before any refd edge can")
    return delay


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    corner = spice.Corner()
    folder = corner.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    target = N_RATIO * FREF
    wall = time.monotonic()
    figures = {}

    # Block runs
    band, _ = pick_band(corner, folder / "band", target)
    freqs, vctrl = fit_ring(corner, folder / "ring", band, target)
    step, _ = fit_dtc(corner, folder / "dtc")
    ring_delay = fit_divider(corner, folder / "divider", target)
    k_steps = TREF / step
    if 2 * k_steps / N_RATIO > 1023:
        raise LoopError(f"the DTC step of {step * 1e12:.3f} ps cannot span two periods")
    figures.update(band=band, vctrl_preset_v=vctrl, dtc_step_ps=step * 1e12, k_preset=k_steps,
                   clock_to_div_ps=ring_delay * 1e12)
    print(f"blocks: band {band}, vctrl {vctrl:.4f} V, DTC step {step * 1e12:.3f} ps, K {k_steps:.1f}",
          file=sys.stderr)

    presets = {"nint": NINT, "frac": FRAC, "k_init": k_steps, "trim_init": TRIM, "vdd": vdd}

    # Settling run, behavioural ring and divider. The logic's reset state runs the
    # first divider cycles at nint, off the MASH's grid, so the start error is set on
    # the second edge pair: short runs move the reference until that pair is START_ERROR
    # apart, and the first pair is left as the reset makes it.
    settle_folder = folder / "settle"
    settle_folder.mkdir(parents=True, exist_ok=True)
    vvp, outputs = settle_logic(settle_folder, presets)
    ring = (CVCTRL_POINTS, freqs)
    # The first reference edge waits for the DTC to settle from the power-up state
    probe_delay = 2e-9
    reset = reset_levels(k_steps)
    # Runs start from uic at the powered-up state with the filter moved to its preset;
    # the reference stays low through the power-up run.
    start = operating_point(settle_deck(corner, None, outputs, ring, ring_delay, band, reset, None,
                                        1.0, 0, "settle_op"), settle_folder, "settle_op")
    start.update({"vctrl": vctrl, "xlf.c1_top": vctrl})

    def second_pair_error(delay, name):
        spice.run(settle_deck(corner, vvp, outputs, ring, ring_delay, band, reset, start, delay, 3, name),
                  settle_folder, name)
        data = settle_data(settle_folder / f"{name}.raw")
        refd = edges(data, "refd", vdd)
        _, errors = loop.phase_errors(refd[refd > delay], edges(data, "div", vdd), TREF)
        if errors.size < 2:
            raise LoopError(f"{name}: fewer than two edge pairs")
        return errors[1]

    data = settle_data_of(corner, vvp, outputs, ring, ring_delay, band, reset, start, probe_delay,
                          settle_folder)
    ref_delay = place_reference(edges(data, "refd", vdd), edges(data, "div", vdd), probe_delay,
                                START_ERROR)
    for attempt in range(PLACE_STEPS):
        error = second_pair_error(ref_delay, f"place{attempt}")
        if abs(error - START_ERROR) < PLACE_TOLERANCE:
            break
        # an earlier reference raises both pairs, the second less the loop's answer to the first
        ref_delay -= (START_ERROR - error) / PLACE_GAIN
    else:
        raise LoopError(f"the second edge pair stayed {error * 1e12:.1f} ps apart")
    spice.run(settle_deck(corner, vvp, outputs, ring, ring_delay, band, reset, start, ref_delay,
                          SETTLE_CYCLES, "settle"), settle_folder, "settle")
    data = settle_data(settle_folder / "settle.raw")
    times, errors = loop.phase_errors(edges(data, "refd", vdd), edges(data, "div", vdd), TREF)
    if errors.size < WINDOW + 10:
        raise LoopError(f"settling run paired only {errors.size} edges")
    lock_ppm = loop.frequency_error_ppm(errors[-WINDOW:], TREF)
    end = data["time"][-1]
    state = {name: float(np.interp(end, data["time"], data[name]))
             for name in ("vctrl", "nbias", "pbias", "c1_top")}
    np.savetxt(folder / "settle_errors.txt", np.column_stack([times, errors]),
               header="refd edge (s), div minus refd (s)")
    grid = np.linspace(data["time"][0], end, 4001)
    np.savetxt(folder / "settle_vctrl.txt", np.column_stack([grid, np.interp(grid, data["time"], data["vctrl"])]),
               header="time (s), vctrl (V)")
    settled_offset = float(np.mean(errors[-WINDOW:]))
    figures.update(first_pair_error_ps=errors[0] * 1e12, start_error_ps=errors[1] * 1e12,
                   settled_error_ps=float(np.mean(errors[-WINDOW:])) * 1e12,
                   settled_spread_ps=float(np.std(errors[-WINDOW:])) * 1e12,
                   vctrl_settled_v=state["vctrl"])
    settle_cpu = cpu_minutes()

    # Ten cycles on transistors, started in lock from the settled state
    tran_folder = folder / "transistor"
    _, logic_lines = cosim.build(tran_folder, presets,
                                 nodes={n: f"{n}_x" for n in [f"p{i}" for i in range(5)] + outputs})
    probe_delay = 0.1e-9
    start_state = operating_point(transistor_deck(corner, None, band, reset, None, 1.0, 0, "top_op"),
                                  tran_folder, "top_op")
    start_state.update({"xdut.vctrl": state["vctrl"], "xdut.xlf.c1_top": state["c1_top"],
                        "xdut.xvco.ring1": 0.0})
    # The ring and divider run through the power-up while the reference is held low,
    # so the PFD ends it with DN set; it starts from the idle state of the settling run.
    start_state.update({f"xdut.{node}": value for node, value in start.items()
                        if node.startswith("xpfd.") or node in ("up", "upb", "dn", "dnb", "wide")})
    start_state["sense"] = start["sense"]
    spice.run(transistor_deck(corner, logic_lines, band, reset, start_state, probe_delay, 1.5, "probe"),
              tran_folder, "probe")
    data = transistor_data(tran_folder / "probe.raw")
    ref_delay = place_reference(edges(data, "refd", vdd), edges(data, "div", vdd), probe_delay,
                                IN_LOCK_ERROR)
    cycles = TRANSISTOR_CYCLES + 2
    cpu_before = cpu_minutes()
    spice.run(transistor_deck(corner, logic_lines, band, reset, start_state, ref_delay, cycles, "cycles"),
              tran_folder, "cycles")
    transistor_cpu = cpu_minutes() - cpu_before
    data = transistor_data(tran_folder / "cycles.raw")
    refd, div, ring_edges = edges(data, "refd", vdd), edges(data, "div", vdd), edges(data, "vco", vdd)
    times, errors = loop.phase_errors(refd, div, TREF)
    pairs = min(TRANSISTOR_CYCLES, times.size)
    if pairs < TRANSISTOR_CYCLES:
        raise LoopError(f"transistor run paired only {times.size} edges")

    # Counts: p written after div edge k sets the cycle from edge k+1 to edge k+2
    div_pairs = np.array([div[np.argmin(np.abs(div - t))] for t in times[:pairs]])
    moduli = []
    for edge in div_pairs[:-2]:
        at = np.searchsorted(data["time"], edge + 1e-9)
        moduli.append(sum(int(data[f"p{i}"][at] > vdd / 2) << i for i in range(5)))
    counts = loop.cycle_counts(ring_edges, div_pairs)
    count_err = loop.count_errors(counts[1:], moduli)

    # Charge into the filter over each reference cycle, from its two capacitors
    c1, c2 = 36e-12 * corner.cscale, 2.8e-12 * corner.cscale
    charge = c1 * data["c1_top"] + c2 * data["vctrl"]
    charges = []
    for t in times[:pairs]:
        before = np.interp(t - 0.3e-9, data["time"], charge)
        after = np.interp(t + 1.5e-9, data["time"], charge)
        charges.append(after - before)
    # The pump and PFD settle the loop at a static phase offset (their mismatch before
    # trim), so a correction's sign is judged against the settled error, and cycles
    # closer to it than SIGN_MARGIN, where the offset alone decides the sign, are not.
    sign_err, judged = loop.sign_errors(errors[:pairs] - settled_offset, charges, SIGN_MARGIN)
    power = measure.mean_power(data["time"], data["idd"], vdd, times[0], times[pairs - 1])

    # Route: the two-run route was chosen from the measured cost of a transistor settling run
    # at tt (about 34 to 38 minutes against the 30 allowed); the estimate is printed on every
    # run, and the route stays fixed so that the machine's load cannot change what CI runs.
    settle_time = SETTLE_CYCLES * TREF
    full_minutes = transistor_cpu * settle_time / (cycles * TREF + ref_delay)
    route = ROUTE

    figures.update(first_error_ps=errors[0] * 1e12, count_judged=len(moduli), sign_judged=judged,
                   transistor_cpu_min=transistor_cpu, full_transistor_estimate_min=full_minutes,
                   route=route, settle_cpu_min=settle_cpu, bench_cpu_min=cpu_minutes(),
                   bench_wall_min=(time.monotonic() - wall) / 60)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"lock_ppm = {abs(lock_ppm):.6g}")
    print(f"count_err = {count_err}")
    print(f"sign_err = {sign_err}")
    print(f"power_mw = {power * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, LoopError, cosim.CosimError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
