"""Closed loop at one corner: block runs, the settling run and ten cycles on transistors."""
import argparse
import resource
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

from model.blocks import Blocks
from model.step import phase_step
from strobe import bench, cosim, loop, measure, phase_ring, spice, vco
from strobe.blocks import loop_measure
from strobe.reference import BENCH_CELLS, EDGE, FREF, TREF, reference

ROOT = Path(__file__).resolve().parent.parent
NINT = 16
FRAC = 314573
N_RATIO = NINT + FRAC / 2**20

# Presets: mid pump current and trim, no precharge while the loop runs
ICP = 8
TRIM = 16

# The sequencer's precharge code before the loop closes (0.5 vdd)
POWER_UP_PRE = 2

# The runs start as in lock, so the settling run's power-up clocks the PFD from
# WARM_START, with div following refd and the filter at its preset, which leaves the
# pump's switch nodes as the cycles of lock do. Ref ends low 1 ns before WARM_STOP.
WARM_START = 17e-9
WARM_STOP = 80e-9

# The power-up starts far from its operating point. At ss and ff it stopped on a tiny step
# 44 to 83 ps in under a 20 ps cap, since ngspice ties its least step to the cap, so its
# first POWER_UP_FINE runs on its own at the fine cap and the rest from where it ends.
POWER_UP_FINE = 2e-9
START_ERROR = 50e-12
PLACE_STEPS = 4
PLACE_TOLERANCE = 3e-12
PLACE_GAIN = 0.8
IN_LOCK_ERROR = 30e-12

# The first div edge comes about 16 ring cycles, 3.9 ns, into a settling deck, so the probe
# ends PROBE_CYCLES after its reference edge at 2 ns, and a placement run ends PLACE_CYCLES
# after its first reference edge, past the second pair at the DTC's longest delay.
PROBE_CYCLES = 0.75
PLACE_CYCLES = 1.5

# The settling run pauses every CHECK_CYCLES reference cycles and ends once the
# last WINDOW phase errors lie within SETTLED_SPREAD rms of their fitted line, that
# line drifts less than SETTLED_DRIFT across the window, and the window's mean lies
# within SETTLED_DRIFT of the window before it, or at SETTLE_CAP. The last test keeps
# the run from ending on the flat bottom of the undershoot, as it once did at ff.
WINDOW = 24
CHECK_CYCLES = 4
SETTLE_CAP = 200
SETTLED_SPREAD = 2e-12
SETTLED_DRIFT = 3e-12
TRANSISTOR_CYCLES = 10
STEP_CYCLES = 16
SIGN_MARGIN = 5e-12

SOURCE_OHMS = 1000
STEP = 1e-12
MAX_STEP = 2e-12
RETRY_MAX_STEP = 1e-12

# The settling run has no ring on transistors, but the PFD's flip-flops fail to
# converge at steps over 2 ps, so that cap holds in windows around the edges of each
# reference cycle and QUIET_MAX_STEP elsewhere.
SETTLE_MAX_STEP = 2e-12
QUIET_MAX_STEP = 20e-12

# div's pulse lasts DIV_HOLD, about one ring cycle as a counter's terminal count does,
# so that both its edges fall inside the fine window of the reference's rising edge. The
# gate that ends it stays low for DIV_GATE, and the divider's target moves on
# TARGET_DELAY after the edge, inside that gate.
DIV_HOLD = 250e-12
DIV_GATE = 400e-12
TARGET_DELAY = DIV_HOLD + 200e-12
ENABLE_AT = 500e-12

# Fine-step windows: from WINDOW_LEAD before each reference source edge to the DTC's
# longest delay, with DTC_FIRST_MARGIN on its code-0 delay and the ref inverters, then
# RISE_TAIL for div's pulse and the PFD's reset, and from WINDOW_LEAD before the source's
# falling edge for FALL_TAIL, for the ref inverters and the DTC's input. Without the
# falling edge's window the ff power-up stopped on a tiny step at the reference's fall.
WINDOW_LEAD = 50e-12
DTC_FIRST_MARGIN = 50e-12
RISE_TAIL = 400e-12
FALL_TAIL = 100e-12

# The target's bits hold the moduli of every cycle up to the cap
TARGET_WIDTH = int(np.ceil(np.log2(32 * (SETTLE_CAP + 8))))
LOGIC_DELAY = 100e-12

# d_cosim cannot take back a time step, and it needs a delay of its own to cut the
# analog step short of an output event; the rest of each delay is an XSPICE buffer.
COSIM_DELAY = 30e-12

# Settling with a behavioural ring and divider, and ten cycles on transistors. The
# route was chosen from the measured cost of a transistor settling run at tt (about 34
# to 38 minutes against the 30 allowed). Every run prints the estimate again, and the
# route stays fixed so that the machine's load cannot change what CI runs.
ROUTE = 2

SETTLE_VECTORS = ["v(refd)", "v(div)", "v(vctrl)", "v(nbias)", "v(pbias)", "v(xlf.c1_top)", "v(div_src)"]
TRANSISTOR_VECTORS = (["v(xdut.refd)", "v(div)", "v(xdut.vco_out)", "v(xdut.vctrl)", "v(xdut.xlf.c1_top)",
                       "i(vdd)"] + [f"v(p{i})" for i in range(5)])

class LoopError(RuntimeError):
    pass


def bits(prefix, value, width):
    return [(f"{prefix}{i}", value >> i & 1) for i in range(width)]


def static_codes(vdd, band, pre=0):
    """Preset control words, each through a source resistance like a register output."""
    lines = [f"vhigh high 0 {vdd}"]
    for name, level in bits("band", band, 5) + bits("icp", ICP, 4) + bits("pre", pre, 2) + [("wide_clear", 0)]:
        lines.append(f"r{name} {name} {'high' if level else '0'} {SOURCE_OHMS}")
    return lines


def driven(names):
    """Logic outputs reach the cells through a source resistance."""
    return [f"r{name} {name}_x {name} {SOURCE_OHMS}" for name in names]


# Block figures from the model's block record

def pick_band(freq, target):
    """The band that band search settles on, from FREQ(band) at vdd/2, which is asked only
    for the bands that the search visits."""
    return vco.search_band(freq, target)


def ring_curve(points, freqs, band, target):
    """The band's tuning curve and the control voltage at TARGET."""
    freqs = np.asarray(freqs, dtype=float)
    if np.any(np.diff(freqs) <= 0):
        raise LoopError(f"band {band}: frequency does not rise with vctrl: {freqs}")
    if not freqs[0] < target < freqs[-1]:
        raise LoopError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return freqs, float(np.interp(target, freqs, points))


def dtc_step(codes, delays):
    """DTC step from a straight line over the codes the loop uses (code <= 2K/N)."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    step = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    if step <= 0:
        raise LoopError("DTC delay does not grow with code")
    used = codes <= 2 * TREF / step / N_RATIO + 128
    if np.count_nonzero(used) < 2:
        raise LoopError("fewer than two DTC codes lie in the range the loop uses")
    step = np.polyfit(codes[used], delays[used], 1)[0]
    if step <= 0:
        raise LoopError("DTC delay does not grow with code")
    return step


def block_figures(blocks, vdd, target):
    """Band, tuning curve, vctrl preset, DTC step and clock-to-div delay from the record."""
    points = np.asarray(blocks.ring.vctrl, dtype=float)

    def middle(band):
        if band not in blocks.ring.freq:
            raise LoopError(f"the block record lacks band {band}, which band search visits")
        return float(np.interp(vdd / 2, points, blocks.ring.freq[band]))

    band = pick_band(middle, target)
    freqs, vctrl = ring_curve(points, blocks.ring.freq[band], band, target)
    if not blocks.divider.delay_s > 0:
        raise LoopError("the block record has no clock-to-div delay")
    step = dtc_step(blocks.dtc.codes, blocks.dtc.delay)
    return band, (tuple(points), freqs), vctrl, step, blocks.divider.delay_s


# Logic

def settle_logic(folder, presets, width):
    """Loop logic plus the phase-domain divider's target, compiled into one d_cosim model."""
    values = cosim.settings(presets)
    top = folder / "settle_top.v"
    ports = [f"p{i}" for i in range(5)] + [f"code{i}" for i in range(10)] + [f"trim{i}" for i in range(5)]
    outputs = [name for name in ports if not name.startswith("p")] + [f"target{i}" for i in range(width)]
    body = "\n".join(f"    assign {name}_out = {name};" for name in ports if not name.startswith("p"))
    body += "\n" + "\n".join(f"    assign target{i}_out = target[{i}];" for i in range(width))
    top.write_text(f"""`timescale 1ps / 1fs
module settle_top (
    input  wire div,
    input  wire sense,
    input  wire enable,
{",".join(chr(10) + f"    output wire {name}_out" for name in outputs)}
);
    wire {", ".join(ports)};
    wire [{width - 1}:0] target;
    wire div_enabled = div & enable;

    phase_divider #(.WIDTH({width})) divider (
        .div (div_enabled), .p ({{p4, p3, p2, p1, p0}}), .target (target));

    cosim_top loop_core (.div (div_enabled), .sense (sense),
{",".join(chr(10) + f"        .{name} ({name})" for name in ports)});

{body}
endmodule
""")
    (folder / "cosim_top.v").write_text(cosim.wrapper(values))
    vvp = folder / "settle.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "settle_top", "-o", str(vvp), str(top),
                           str(folder / "cosim_top.v"), str(ROOT / "benches/models/phase_divider.v")]
                          + [str(path) for path in cosim.RTL], capture_output=True, text=True)
    if proc.returncode != 0:
        raise LoopError("iverilog failed: " + proc.stderr.strip())
    return vvp, outputs


# Decks

def settle_deck(corner, vvp, outputs, divider, band, reset, state, ref_delay, cycles, name):
    """Settling deck. With VVP None it is the power-up deck: the logic's outputs sit
    at their reset levels, div follows refd, the filter starts at STATE and no
    co-simulation runs; with CYCLES 0 it is the power-up's first POWER_UP_FINE, and with
    CYCLES 1 the rest of it. With CYCLES None the deck has no control block."""
    vdd = corner.vdd
    driven_outputs = [n for n in outputs if not n.startswith("target")]
    first_edge = WARM_START - POWER_UP_FINE if vvp is None else ref_delay
    if vvp is None and cycles == 0:
        divider = divider._replace(windows=None)
    lines = [
        "* closed loop settling run: transistor DTC, PFD, pump, filter and bias; behavioural ring and divider",
        corner.includes().rstrip(),
        BENCH_CELLS.strip(),
        "* trap stalls at the DTC's output pulse, so the settling run uses gear",
        ".options method=gear rshunt=1e9 abstol=1e-10 gmin=1e-10",
        f"vdd vdd 0 {vdd}",
        *reference(vdd, first_edge),
        *static_codes(vdd, band),
        "xbias vdd 0 nbias pbias bias",
        "xdtc vdd 0 ref_in refd " + " ".join(f"code{i}" for i in range(10)) + " dtc",
        "xpfd vdd 0 refd div up upb dn dnb sense wide wide_clear pre0 pre1 pfd",
        "xcp vdd 0 up upb dn dnb vctrl nbias " + " ".join(f"icp{i}" for i in range(4)) + " "
        + " ".join(f"trim{i}" for i in range(5)) + " cp",
        "xlf vctrl 0 vdd pre0 pre1 lf",
        *[f"cwire_{net} {net} 0 {{cwire}}" for net in
          ("nbias", "pbias", "refd", "up", "upb", "dn", "dnb", "vctrl", "div")],
        "* the logic's flip-flop input on sense",
        "xsense sense sense_load vdd 0 bench_inv",
        *driven(driven_outputs),
    ]
    cap = SETTLE_MAX_STEP
    if divider.windows is not None:
        lines += phase_ring.schedule_lines(first_edge, TREF, divider.windows)
        cap = QUIET_MAX_STEP
    if vvp is None:
        # div follows refd through two inverters, so the PFD runs as in lock
        lines += ["xwarm1 refd warm vdd 0 bench_inv", "xwarm2 warm div vdd 0 bench_inv"]
        lines += [f"v{n}_reset {n}_x 0 {vdd * reset[n]:.4g}" for n in driven_outputs]
        lines += spice.ic_lines(state)
        # only the end of the power-up is read
        stop = POWER_UP_FINE if cycles == 0 else WARM_STOP - POWER_UP_FINE
        return "\n".join(lines + spice.transient_lines(name, stop, 10e-12, cap, start=stop - 0.2e-9)) + "\n"
    digital = " ".join(f"{n}_d" for n in driven_outputs)
    targets = [n for n in outputs if n.startswith("target")]
    lines += [
        *phase_ring.ring_lines(*divider.ring, divider.f0),
        *phase_ring.divider_lines(vdd, divider.f0, divider.delay, NINT, len(targets), EDGE),
        *phase_ring.div_schedule_lines(divider.f0, divider.delay),
        *phase_ring.gate_lines(vdd, DIV_HOLD, DIV_GATE, EDGE),
        "* div's inverter pair starts from uic with its device nodes unset, which lifts div over",
        "* vdd/2 at the start, so the logic and the divider take div only after ENABLE_AT",
        f"venable enable 0 PWL(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + EDGE:.6g} {vdd})",
        "adiv_adc [div sense enable] [div_d sense_d enable_d] div_adc",
        f".model div_adc adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [div_d sense_d enable_d] [{' '.join(f'{n}_early' for n in outputs)}] logic_model",
        f'.model logic_model d_cosim simulation="ivlng" sim_args=["{vvp}"] lib_args=["{cosim.LIBVVP}"] delay={COSIM_DELAY:.4g} irreversible=1',
        "* the logic's output delay, and the target's move once div's pulse has ended",
        *[f"a{n}_delay {n}_early {n}_d logic_delay" for n in driven_outputs],
        f".model logic_delay d_buffer rise_delay={LOGIC_DELAY - COSIM_DELAY:.4g} fall_delay={LOGIC_DELAY - COSIM_DELAY:.4g}",
        *[f"a{n}_delay {n}_early {n}_d target_delay" for n in targets],
        f".model target_delay d_buffer rise_delay={TARGET_DELAY - COSIM_DELAY:.4g} fall_delay={TARGET_DELAY - COSIM_DELAY:.4g}",
        f"adac [{digital}] [{' '.join(f'{n}_x' for n in driven_outputs)}] logic_dac",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise={EDGE} t_fall={EDGE}",
        f"atarget_dac [{' '.join(f'{n}_d' for n in targets)}] [{' '.join(targets)}] target_dac",
        f".model target_dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 t_rise={EDGE} t_fall={EDGE}",
        *spice.ic_lines(state | {"div_gate": 0.0, "div_mid": vdd, "div_load": vdd, "ring_phase": 0.0}),
    ]
    if cycles is None:
        return "\n".join(lines + [".save " + " ".join(SETTLE_VECTORS), ".end"]) + "\n"
    lines += spice.transient_lines(name, ref_delay + cycles * TREF, STEP, cap, SETTLE_VECTORS)
    return "\n".join(lines) + "\n"


def operating_point(deck, folder, name):
    """Node voltages at the end of DECK's power-up run."""
    spice.run(deck, folder, name)
    return spice.final_state(Path(folder) / f"{name}.raw")


def transistor_deck(corner, logic_lines, band, reset, state, ref_delay, cycles, name, max_step=MAX_STEP):
    """Whole loop on transistors. With LOGIC_LINES None it is the power-up deck,
    with the logic's outputs at their reset levels, pre set as before the loop closes,
    and the filter started at STATE."""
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
        *static_codes(vdd, band, POWER_UP_PRE if logic_lines is None else 0),
        "xdut " + " ".join(ports) + " vista_strobe",
        "* the PHY's clock tree",
        "cclk clk_out 0 250f",
        "xsense sense sense_load vdd 0 bench_inv",
        *driven(outputs),
    ]
    if logic_lines is None:
        lines += [f"v{n}_reset {n}_x 0 {vdd * reset[n]:.4g}" for n in outputs]
        # Without vdd in the .ic, uic starts each capacitor to vdd as if vdd were at 0 V,
        # which put pbias 0.29 V over the supply.
        lines += spice.ic_lines({"vdd": vdd} | state)
        # at ff the chain stops the power-up on a tiny step at a 5 ps cap
        # only its last div cycles are read
        tail = spice.power_up_lines(name, MAX_STEP, POWER_UP_KEPT, TRANSISTOR_POWER_UP)
        return "\n".join(lines + tail) + "\n"
    lines += [logic_lines.rstrip(), *spice.ic_lines(state)]
    lines += spice.transient_lines(name, ref_delay + cycles * TREF, STEP, max_step, TRANSISTOR_VECTORS)
    return "\n".join(lines) + "\n"


def settle_data(path):
    raw = spice.read_raw(path, SETTLE_VECTORS)
    names = ["refd", "div", "vctrl", "nbias", "pbias", "c1_top", "div_src"]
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
    """CPU time of the bench and the runs it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))) / 60


def settle_errors(path, vdd, ref_delay):
    """Settling data and its phase errors from the first reference edge on."""
    data = settle_data(path)
    refd = edges(data, "refd", vdd)
    times, errors = loop.phase_errors(refd[refd > ref_delay], edges(data, "div", vdd), TREF)
    return data, times, errors


# Band curve, F0, the comparator's delay ahead of the inverter pair, and the fine windows
PhaseDivider = namedtuple("PhaseDivider", "ring f0 delay windows")


def edge_windows(dtc_first):
    """Fine-step windows around the reference's rising edge, from WINDOW_LEAD before the
    source edge to the DTC's longest delay plus RISE_TAIL, and around its falling edge."""
    reach = DTC_FIRST_MARGIN + dtc_first + 2 * TREF / N_RATIO
    return [(-WINDOW_LEAD, reach + RISE_TAIL), (TREF / 2 - WINDOW_LEAD, TREF / 2 + FALL_TAIL)]


def pair_delay(data, vdd):
    """Mean delay from div_src to div over the rising edges of a run."""
    source, div = edges(data, "div_src", vdd), edges(data, "div", vdd)
    if source.size == 0 or source.size != div.size:
        raise LoopError(f"{source.size} div_src edges against {div.size} div edges")
    delays = div - source
    if np.any(delays <= 0) or np.any(delays > 100e-12):
        raise LoopError(f"inverter pair delays {delays * 1e12} ps are not between 0 and 100 ps")
    return float(np.mean(delays))


def fine_near_edges(data, vdd, name):
    """The largest time step within EDGE of a refd or div edge, which must not exceed the fine cap."""
    times = np.concatenate([measure.crossings(data["time"], data[node], vdd / 2, "both") for node in ("refd", "div")])
    largest = phase_ring.largest_step_near(data["time"], times[times > data["time"][0] + EDGE], EDGE)
    if largest > SETTLE_MAX_STEP * 1.001:
        raise LoopError(f"{name}: a step of {largest * 1e12:.2f} ps lies within {EDGE * 1e12:g} ps of an edge")
    return largest


# The transistor run starts from the power-up state START_LEAD ring cycles before a
# div edge, so that its first div edge comes after the first reference edge can. The
# power-up writes only its last POWER_UP_KEPT, two div cycles. The bias cell and the pump
# start warm from the settling run's power-up, so the power-up only starts the ring and
# the divider, and TRANSISTOR_POWER_UP covers that and the kept span.
START_LEAD = 8
POWER_UP_KEPT = 8e-9
TRANSISTOR_POWER_UP = 40e-9

# The probe ends PROBE_TAIL after the power-up's last div edge, counted from the start
# point; the probe's reference only brings its first div edge sooner. The cycles end
# CYCLES_TAIL after the last judged pair's charge is read, which covers the DTC's swing
# about its reset code.
PROBE_TAIL = 0.5e-9
CHARGE_BEFORE = 0.3e-9
CHARGE_AFTER = 1.5e-9
CYCLES_TAIL = 0.5e-9


def warm_bias(start):
    """The bias cell's and the pump's nodes at the end of the settling run's power-up."""
    return {f"xdut.{node}": value for node, value in start.items()
            if node.startswith(("xbias.", "xcp.")) or node in ("nbias", "pbias")}


def start_time(path, vdd):
    """A time in the whole loop's power-up run START_LEAD ring cycles before its last div edge."""
    data = spice.read_raw(path, ["v(div)", "v(xdut.vco_out)"])
    at = loop.lead_point(measure.crossings(data["time"], data["v(div)"], vdd / 2, "rise"),
                         measure.crossings(data["time"], data["v(xdut.vco_out)"], vdd / 2, "rise"),
                         START_LEAD)
    if np.interp(at, data["time"], data["v(div)"]) > vdd / 2:
        raise LoopError(f"div is high at {at * 1e9:.3f} ns of the power-up")
    return at, float(measure.crossings(data["time"], data["v(div)"], vdd / 2, "rise")[-1] - at)


def cycle_charges(time, charge, edges):
    """Charge into the filter from CHARGE_BEFORE before each reference edge to CHARGE_AFTER
    after it. The run must hold both points of every edge."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or edges[0] - CHARGE_BEFORE < time[0] or edges[-1] + CHARGE_AFTER > time[-1]:
        raise LoopError(f"the run from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not hold the "
                        f"charge of every edge ({edges.size} edges)")
    return list(np.interp(edges + CHARGE_AFTER, time, charge) - np.interp(edges - CHARGE_BEFORE, time, charge))


def step_response_error(blocks, band, vctrl, k_steps, errors):
    """step_err_pct: the model's answer to the settling run's phase step against the run's own.

    The model starts at the run's pair-1 error and runs as many pairs. Each response is
    taken about the mean of its own last WINDOW pairs, so that the static offset (pump
    mismatch, sense offset) does not enter, and pairs 1 to STEP_CYCLES are compared.
    """
    try:
        modelled = phase_step(blocks, band, ICP, TRIM, vctrl, errors[1], errors.size, NINT, FRAC, k_steps)
    except (RuntimeError, ValueError) as error:
        raise LoopError(f"model phase step: {error}") from error
    measured = errors - np.mean(errors[-WINDOW:])
    modelled = modelled - np.mean(modelled[-WINDOW:])
    compared = slice(1, 1 + STEP_CYCLES)
    return loop.step_error_pct(measured[compared], modelled[compared], measured[1])


def run(figures, saved=None, settle_only=False):
    corner = spice.Corner()
    folder = corner.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    target = N_RATIO * FREF
    wall = time.monotonic()

    # Block runs give the presets and the behavioural parts
    if saved:
        blocks = Blocks.load(saved)
        print(f"note: blocks from {saved}, not from block runs", file=sys.stderr)
    else:
        blocks = loop_measure(corner, folder / "blocks")
        blocks.save(folder / "blocks.json")
    band, ring, vctrl, step, ring_delay = block_figures(blocks, vdd, target)
    blocks_cpu = cpu_minutes()
    k_steps = TREF / step
    if 2 * k_steps / N_RATIO > 1023:
        raise LoopError(f"the DTC step of {step * 1e12:.3f} ps cannot span two periods")
    figures.update(band=band, vctrl_preset_v=vctrl, dtc_step_ps=step * 1e12, k_preset=k_steps,
                   clock_to_div_ps=ring_delay * 1e12)
    walls = {"blocks": time.monotonic() - wall}
    print(f"blocks: band {band}, vctrl {vctrl:.4f} V, DTC step {step * 1e12:.3f} ps, K {k_steps:.1f}",
          file=sys.stderr)

    presets = {"nint": NINT, "frac": FRAC, "k_init": k_steps, "trim_init": TRIM, "vdd": vdd}

    # Settling run, behavioural ring and divider. The logic's reset state runs the
    # first divider cycles at nint, off the MASH's grid, so the start error is set on
    # the second edge pair: short runs move the reference until that pair is START_ERROR
    # apart, and the first pair is left as the reset makes it.
    settle_folder = folder / "settle"
    settle_folder.mkdir(parents=True, exist_ok=True)
    vvp, outputs = settle_logic(settle_folder, presets, TARGET_WIDTH)
    f0 = round(target)
    divider = PhaseDivider(ring=ring, f0=f0, delay=ring_delay,
                           windows=edge_windows(blocks.dtc.delay[0]))
    # The first reference edge waits for the DTC to settle from the power-up state
    probe_delay = 2e-9
    reset = reset_levels(k_steps)
    # Runs start from uic at the powered-up state with the filter at its preset. The
    # power-up run starts the filter there too, so the pump's output nodes settle at that
    # vctrl, and clocks the PFD with div following refd, ending with both low.
    preset = {"vctrl": vctrl, "xlf.c1_top": vctrl}
    start = operating_point(settle_deck(corner, None, outputs, divider, band, reset, preset,
                                        1.0, 0, "settle_start"), settle_folder, "settle_start")
    repeats = []
    start = scheduled(lambda shape: operating_point(settle_deck(corner, None, outputs, shape, band, reset, start,
                                                                1.0, 1, "settle_op"), settle_folder, "settle_op"),
                      "settle_op", divider, repeats)
    start.pop("warm")
    start.update({"vctrl": vctrl, "xlf.c1_top": vctrl})

    def deck(delay, cycles, name, shape):
        return settle_deck(corner, vvp, outputs, shape, band, reset, start, delay, cycles, name)

    if settle_only:
        errors, _ = settle(deck, divider, vdd, folder, probe_delay, figures, repeats)
        figures.update(settle_cpu_min=cpu_minutes() - blocks_cpu, quiet_step_ps=QUIET_MAX_STEP * 1e12)
        if errors is not None:
            figures["step_err_pct"] = step_response_error(blocks, band, vctrl, k_steps, errors)
        return

    # The transistor run starts from the same preset, not from the settled filter, so it
    # runs beside the settling run. The settled vctrl lay within 0.06 mV of the preset at
    # every corner, and the settled error is needed only to judge the signs afterwards.
    worker = bench.Worker(transistor_cycles, corner, folder / "transistor", presets, band, reset, start,
                          {"xdut.vctrl": vctrl, "xdut.xlf.c1_top": vctrl})
    forked = time.monotonic()
    try:
        errors, settled_offset = settle(deck, divider, vdd, folder, probe_delay, figures, repeats)
        settle_cpu = cpu_minutes()
        walls["settling"] = time.monotonic() - forked
        transistor = worker.result()
    finally:
        worker.stop()
    walls["transistor"] = transistor.pop("wall_s")
    print("wall: " + ", ".join(f"{name} {seconds / 60:.1f} min" for name, seconds in walls.items())
          + ", the last two side by side", file=sys.stderr)

    # The pump and PFD settle the loop at a static phase offset (their mismatch before
    # trim), so a correction's sign is judged against the settled error, and cycles
    # closer to it than SIGN_MARGIN, where the offset alone decides the sign, are not.
    # Without a settled error no sign is judged.
    on_transistors, charges = transistor.pop("errors"), transistor.pop("charges")
    figures.update(transistor)
    if errors is not None:
        sign_err, judged = loop.sign_errors(on_transistors - settled_offset, charges, SIGN_MARGIN)
        figures.update(sign_judged=judged, sign_err=sign_err)
    transistor_cpu = figures["transistor_cpu_min"]
    estimate = transistor_cpu * figures["settle_cycles"] / figures["transistor_run_cycles"]
    figures.update(full_transistor_estimate_min=estimate,
                   route=ROUTE, blocks_cpu_min=blocks_cpu, settle_cpu_min=settle_cpu - blocks_cpu,
                   bench_cpu_min=cpu_minutes(),
                   bench_wall_min=(time.monotonic() - wall) / 60)
    if errors is not None:
        figures["step_err_pct"] = step_response_error(blocks, band, vctrl, k_steps, errors)


def scheduled(run, name, shape, repeats):
    """RUN(SHAPE), and when ngspice stops it on a tiny step, RUN again at the fine cap
    throughout, with NAME added to REPEATS. ngspice takes its least step as 1e-11 of the
    cap, and at ss a div edge needed less than the 20 ps cap allows."""
    try:
        return run(shape)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{name}: ngspice stopped on a tiny time step, so it runs again at the "
              f"{SETTLE_MAX_STEP * 1e12:g} ps cap throughout", file=sys.stderr)
        repeats.append(name)
        return run(shape._replace(windows=None))


def settle(deck, divider, vdd, folder, probe_delay, figures, repeats):
    """Place the reference, run until settled, and return the phase errors and the settled
    error, or None for both when the run ends at its cap unsettled. Runs repeated at the
    fine cap are added to REPEATS."""
    settle_folder = folder / "settle"

    def second_pair_error(delay, name):
        scheduled(lambda shape: spice.run(deck(delay, PLACE_CYCLES, name, shape), settle_folder, name), name,
                  divider, repeats)
        data, _, errors = settle_errors(settle_folder / f"{name}.raw", vdd, delay)
        fine_near_edges(data, vdd, name)
        if errors.size < 2:
            raise LoopError(f"{name}: fewer than two edge pairs")
        return errors[1]

    # The probe runs at the fine cap throughout, since its div edges may fall anywhere in
    # the cycle, and gives the inverter pair's delay, which the comparator then leads by.
    spice.run(deck(probe_delay, PROBE_CYCLES, "probe", divider._replace(windows=None)), settle_folder, "probe")
    data = settle_data(settle_folder / "probe.raw")
    pair = pair_delay(data, vdd)
    divider = divider._replace(delay=divider.delay - pair)
    figures["div_pair_ps"] = pair * 1e12
    ref_delay = place_reference(edges(data, "refd", vdd), edges(data, "div", vdd) - pair, probe_delay,
                                START_ERROR)
    for attempt in range(PLACE_STEPS):
        error = second_pair_error(ref_delay, f"place{attempt}")
        if abs(error - START_ERROR) < PLACE_TOLERANCE:
            break
        # an earlier reference raises both pairs, the second less the loop's answer to the first
        ref_delay -= (START_ERROR - error) / PLACE_GAIN
    else:
        raise LoopError(f"the second edge pair stayed {error * 1e12:.1f} ps apart")

    # The run pauses half a period after each check's last reference edge. The first
    # pair, off the MASH's grid, is not in any window.
    def settled(path):
        _, _, errors = settle_errors(path, vdd, ref_delay)
        return loop.is_settled(errors[1:], TREF, WINDOW, SETTLED_SPREAD, SETTLED_DRIFT, level=True)

    checks = [ref_delay + (cycles + 0.5) * TREF for cycles in range(2 * WINDOW, SETTLE_CAP,
                                                                     CHECK_CYCLES)]
    def settle_run(shape):
        cap = SETTLE_MAX_STEP if shape.windows is None else QUIET_MAX_STEP
        tran = f"{STEP:g} {ref_delay + SETTLE_CAP * TREF:.6g} 0 {cap:g} uic"
        spice.run_in_pieces(deck(ref_delay, None, "settle", shape), settle_folder, "settle", tran, SETTLE_VECTORS,
                            checks, settled)

    scheduled(settle_run, "settle", divider, repeats)
    figures["settle_repeats"] = len(repeats)
    data, times, errors = settle_errors(settle_folder / "settle.raw", vdd, ref_delay)
    figures["settle_edge_step_ps"] = fine_near_edges(data, vdd, "settle") * 1e12

    np.savetxt(folder / "settle_errors.txt", np.column_stack([times, errors]),
               header="refd edge (s), div minus refd (s)")
    grid = np.linspace(data["time"][0], data["time"][-1], 4001)
    np.savetxt(folder / "settle_vctrl.txt", np.column_stack([grid, np.interp(grid, data["time"], data["vctrl"])]),
               header="time (s), vctrl (V)")
    figures["vctrl_settled_v"] = float(data["vctrl"][-1])
    return settled_figures(errors, settled(settle_folder / "settle.raw"), figures)


def settled_figures(errors, is_settled, figures):
    """Window figures of the settling run's phase ERRORS into FIGURES, and the errors and the
    settled error. A run that ended unsettled gives no lock_ppm, so its row fails, and None
    for both."""
    if errors.size < WINDOW + 2:
        raise LoopError(f"settling run paired only {errors.size} edges")
    window = errors[-WINDOW:]
    spread, drift = loop.window_figures(window, TREF)
    settled_offset = float(np.mean(window))
    figures.update(first_pair_error_ps=errors[0] * 1e12, start_error_ps=errors[1] * 1e12,
                   settle_cycles=errors.size, settled=int(is_settled),
                   settle_spread_ps=spread * 1e12, settle_drift_ps=drift * 1e12,
                   settled_error_ps=settled_offset * 1e12)
    if not is_settled:
        print(f"settling run ended at {errors.size} cycles unsettled: no lock_ppm, sign_err or step_err_pct",
              file=sys.stderr)
        return None, None
    figures["lock_ppm"] = abs(loop.frequency_error_ppm(window, TREF))
    return errors, settled_offset


def transistor_cycles(corner, tran_folder, presets, band, reset, start, filter_state):
    """Whole loop on transistors: a power-up run with the filter at FILTER_STATE gives the
    start state, a short probe run places the reference, then the cycles. Returns the
    figures, and the phase errors and filter charges whose signs are judged against the
    settled error."""
    wall = time.monotonic()
    vdd = corner.vdd
    outputs = [f"code{i}" for i in range(10)] + [f"trim{i}" for i in range(5)]
    _, logic_lines = cosim.build(tran_folder, presets,
                                 nodes={n: f"{n}_x" for n in [f"p{i}" for i in range(5)] + outputs})
    # The ring's bias filter needs the sequencer's bias wait, far longer than the power-up
    # run, so that filter starts at its operating point. The bias cell and the pump start
    # as the settling run's power-up left them, clocked as in lock.
    bias = {f"xdut.{node}": value for node, value in vco.bias_state(corner, tran_folder).items()}
    bias.update(warm_bias(start))
    spice.run(transistor_deck(corner, None, band, reset, filter_state | bias, 1.0, 0, "top_op"),
              tran_folder, "top_op")
    begin, lead = start_time(tran_folder / "top_op.raw", vdd)
    start_state = spice.final_state(tran_folder / "top_op.raw", at=begin)
    start_state.update(filter_state)
    # The PFD ends the power-up with DN set, since div edges come while the reference
    # is held low, so it starts from the idle state of the settling run's power-up.
    start_state.update({f"xdut.{node}": value for node, value in start.items()
                        if node.startswith("xpfd.") or node in ("up", "upb", "dn", "dnb", "wide")})
    start_state["sense"] = start["sense"]
    # the power-up held DN, so the pump starts warm once more
    start_state.update(warm_bias(start))

    # At ff the PFD's reset after a pair with div first once stopped the run on a tiny
    # step at the 2 ps cap, so a run that stops that way is run again at RETRY_MAX_STEP.
    def run_cycles(delay, cycles, name):
        for max_step in (MAX_STEP, RETRY_MAX_STEP):
            try:
                spice.run(transistor_deck(corner, logic_lines, band, reset, start_state, delay, cycles, name,
                                          max_step), tran_folder, name)
                return max_step
            except spice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or max_step == RETRY_MAX_STEP:
                    raise
                print(f"{name}: ngspice stopped on a tiny time step, so it runs again at a "
                      f"{RETRY_MAX_STEP * 1e12:g} ps cap", file=sys.stderr)

    probe_delay = 0.1e-9
    run_cycles(probe_delay, (lead + PROBE_TAIL - probe_delay) / TREF, "probe")
    data = transistor_data(tran_folder / "probe.raw")
    first_div = edges(data, "div", vdd)
    ref_delay = place_reference(edges(data, "refd", vdd), first_div, probe_delay, IN_LOCK_ERROR)
    cpu_before = cpu_minutes()
    # the first refd edge comes IN_LOCK_ERROR ahead of the probe's first div edge
    last_read = first_div[0] - IN_LOCK_ERROR + (TRANSISTOR_CYCLES - 1) * TREF + CHARGE_AFTER
    run_length = (last_read + CYCLES_TAIL - ref_delay) / TREF
    cycles_step = run_cycles(ref_delay, run_length, "cycles")
    transistor_cpu = cpu_minutes() - cpu_before
    data = transistor_data(tran_folder / "cycles.raw")
    refd, div, ring_edges = edges(data, "refd", vdd), edges(data, "div", vdd), edges(data, "vco", vdd)
    times, errors_on = loop.phase_errors(refd, div, TREF)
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
    charges = cycle_charges(data["time"], c1 * data["c1_top"] + c2 * data["vctrl"], times[:pairs])
    power = measure.mean_power(data["time"], data["idd"], vdd, times[0], times[pairs - 1])
    return {"first_error_ps": errors_on[0] * 1e12, "count_judged": len(moduli),
            "transistor_cpu_min": transistor_cpu, "transistor_run_cycles": run_length,
            "cycles_max_step_ps": cycles_step * 1e12,
            "count_err": count_err, "power_mw": power * 1e3,
            "errors": errors_on[:pairs], "charges": charges, "wall_s": time.monotonic() - wall}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=Path, help="a saved block record in place of the block runs")
    parser.add_argument("--settle-only", action="store_true", help="the settling run alone, for a convergence run")
    parser.add_argument("--quiet-step", type=float, help=f"the settling run's cap outside its windows (s, "
                        f"{QUIET_MAX_STEP:g} by default)")
    args = parser.parse_args()
    if args.quiet_step:
        QUIET_MAX_STEP = args.quiet_step
    bench.main("loop", lambda figures: run(figures, args.blocks, args.settle_only), (LoopError, cosim.CosimError))
