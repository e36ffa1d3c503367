"""Device-noise estimate of the ring, DTC, PFD, reference buffer and pump."""
import re
import resource
import sys
from pathlib import Path

import numpy as np

from model.blocks import Noise
from strobe import measure, spice
from strobe.reference import BENCH_CELLS, EDGE, TREF, reference
from strobe import vco as ring

ROOT = Path(__file__).resolve().parents[1]
LOCK_VCTRL = 0.3
OFFSET = 1e6
SEED = 7

# charge kicks
NODE_KICKS = 20
SUPPLY_KICKS = 6
KICK_CHARGE = 0.5e-15
KICK_FLAT = 2e-12
KICK_EDGE = 1e-12
NODE_WINDOW = 6
NODE_SETTLE = 2
FIT_EDGES = 3
SUPPLY_WINDOW = 9
SUPPLY_SETTLE = 5
WARMUP = 3e-9
LEAD_PERIODS = 4
ISF_ORDER = 4

# Largest step of the kick run, a fraction of the ring's period. At tt, 200 steps moved the
# ring's L(1 MHz) by 0.02 dB, gamma_rms by 0.5% and the ring's jitter by 0.3% from 100.
STEPS_PER_CYCLE = 100

# bias points
HOLD_PHASES = 6
NOISE_FSTART = 1e3
NOISE_FSTOP = 2e10
NOISE_PER_DECADE = 5
LOW_TOP = 3e7
RING_OFFSETS = np.logspace(5, 8, 13)
CAP_FREQUENCY = 1e9

# edge chain: reference buffer, DTC, PFD and pump
SUPPLY_RAMP = 0.2e-9
FIRST_EDGE = 0.6e-9
ICP = 8
TRIM = 16
CHAIN_STEP = 1e-12
STILL_MOVING = 0.25
TRACKING_V = 0.03
REFERENCE_STAGES = [("ref_gate", "ref_mid"), ("ref_mid", "ref_in")]
DTC_STAGES = [("ref_in", "xdtc.set_b"), ("xdtc.set_b", "xdtc.run"), ("xdtc.run", "xdtc.run_b"),
              ("xdtc.run_b", "xdtc.gate"), ("xdtc.gate", "xdtc.ramp"), ("xdtc.ramp", "xdtc.sharp"),
              ("xdtc.sharp", "xdtc.fire_b"), ("xdtc.fire_b", "refd")]
UP_STAGES = [("refd", "xpfd.ref_y"), ("xpfd.ref_y", "xpfd.ref_qb"), ("xpfd.ref_qb", "upb")]
DN_STAGES = [("div", "xpfd.div_y"), ("xpfd.div_y", "xpfd.div_yd"), ("xpfd.div_yd", "dn")]


class NoiseError(ValueError):
    pass


# ISF from the kicks

def rising_edges(time, voltage, low, high):
    """Rising crossings of (low + high) / 2, each counted only after the node fell below LOW.

    A kick on a falling node can push it back over the middle for a moment,
    which would add an edge and shift the count of every later one.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    crossings = measure.crossings(time, voltage, (low + high) / 2, "rise")
    below = time[voltage < low]
    edges = []
    for edge in crossings:
        last = edges[-1] if edges else -np.inf
        if np.any((below > last) & (below < edge)):
            edges.append(edge)
    return np.array(edges)


def phase_shifts(edges, kicks, settle, guard=0.0):
    """Phase step and kick phase, both in radians, of each kick.

    EDGES are the rising crossings of the kicked node, KICKS the kick centre
    times and SETTLE the periods after each kick left out while the ring
    settles. Before and after each kick a line through the nearest
    FIT_EDGES settled edges, against the edge count, is evaluated at the
    last edge before the kick. Edges within GUARD before a kick centre are
    taken as kicked, since the pulse has begun.
    A kick that moves the edges earlier gives a positive step.
    """
    edges = np.asarray(edges, float)
    kicks = np.asarray(kicks, float)
    settle = np.broadcast_to(np.asarray(settle, float), kicks.shape)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be four or more finite, rising times")
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be finite and rising")
    period = float(np.median(np.diff(edges)))
    steps, phases = [], []
    for k, kick in enumerate(kicks):
        low = kicks[k - 1] + settle[k - 1] * period if k else -np.inf
        high = kicks[k + 1] if k + 1 < kicks.size else np.inf
        before = np.flatnonzero((edges > low) & (edges < kick - guard))[-FIT_EDGES:]
        after = np.flatnonzero((edges > kick + settle[k] * period) & (edges < high))[:FIT_EDGES]
        if before.size < 2 or after.size < 2:
            raise NoiseError(f"kick {k} at {kick:.4g} s has too few settled edges around it")
        slope, offset = np.polyfit(before, edges[before], 1)
        slope_after, offset_after = np.polyfit(after, edges[after], 1)
        last = before[-1]
        reference = offset + slope * last
        shift = offset_after + slope_after * last - reference
        steps.append(-2 * np.pi * shift / slope)
        phases.append(2 * np.pi * (((kick - reference) / slope) % 1.0))
    return np.array(steps), np.array(phases)


def isf_fit(phases, values, order=ISF_ORDER):
    """Fourier fit of ISF samples: (dc, rms, callable). The rms includes the dc term."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 3:
        raise NoiseError("an ISF fit needs three or more equal phase and value samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("ISF samples must be finite")
    order = min(order, (phases.size - 1) // 2 - 1) if phases.size >= 5 else 0
    if order < 0:
        raise NoiseError("too few ISF samples for a fit")

    def basis(x):
        x = np.asarray(x, float)
        columns = [np.ones_like(x)]
        for n in range(1, order + 1):
            columns += [np.cos(n * x), np.sin(n * x)]
        return np.stack(columns, axis=-1)

    coefficients = np.linalg.lstsq(basis(phases), values, rcond=None)[0]
    dc = float(coefficients[0])
    rms = float(np.sqrt(dc ** 2 + np.sum(coefficients[1:] ** 2) / 2))
    return dc, rms, lambda x: basis(x) @ coefficients


# noise densities

def split_noise(freq, density, top):
    """White level (A^2/Hz) and flicker coefficient K (A^2) of density = white + K/f, up to TOP."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.shape != density.shape or freq.ndim != 1:
        raise NoiseError("frequency and density records differ")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(density <= 0):
        raise NoiseError("noise densities must be finite and positive")
    used = (freq > 0) & (freq <= top)
    if used.sum() < 4:
        raise NoiseError(f"fewer than four noise points below {top:.3g} Hz")
    f, s = freq[used], density[used]
    # relative error, so every decade counts alike
    white, flicker = np.linalg.lstsq(np.stack([1 / s, 1 / (f * s)], axis=1), np.ones_like(s),
                                     rcond=None)[0]
    if white <= 0:
        white = float(np.min(s))
        flicker = max(float(np.median((s - white) * f)), 0.0)
    return float(white), max(float(flicker), 0.0)


def at_frequency(freq, density, frequency):
    """A noise density at FREQUENCY, log-log between the record's points."""
    freq = np.asarray(freq, float)
    if not freq[0] <= frequency <= freq[-1]:
        raise NoiseError(f"noise record does not reach {frequency:.3g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(freq), np.log(density))))


def densities(freq, density, carrier):
    """White level near dc, flicker coefficient and the level at the carrier of a current noise."""
    white, flicker = split_noise(freq, density, LOW_TOP)
    if not freq[0] <= carrier <= freq[-1]:
        raise NoiseError(f"noise record does not reach the carrier at {carrier:.3g} Hz")
    return white, flicker, at_frequency(freq, density, carrier)


def phase_noise_dbc(weighted, offset):
    """L(offset) in dBc/Hz from the sum of (Γ/q_max)^2 · i_n^2/Δf over the noise sources.

    This is the white relation of "A general theory of phase noise in
    electrical oscillators", L = Γ_rms^2 / q_max^2 · (i_n^2/Δf) / (2 Δω^2),
    with i_n^2/Δf one-sided.
    """
    if not (np.isfinite(weighted) and weighted > 0 and offset > 0):
        raise NoiseError("phase noise needs a positive weighted density and offset")
    return float(10 * np.log10(weighted / (2 * (2 * np.pi * offset) ** 2)))


def hajimiri_dbc(gamma_rms, density, q_max, offset):
    if q_max <= 0:
        raise NoiseError("q_max must be positive")
    return phase_noise_dbc((gamma_rms / q_max) ** 2 * density, offset)


def cubic_corner(device_corner, gamma_dc, gamma_rms):
    """1/f^3 corner of L from the device flicker corner and the ISF."""
    if gamma_rms <= 0 or device_corner < 0:
        raise NoiseError("the 1/f^3 corner needs a positive Γ_rms and a device corner")
    return device_corner * (gamma_dc / gamma_rms) ** 2


def accumulated_sigma_v(white, duration, cap, conductance=0.0):
    """rms voltage that a white current (A^2/Hz, one-sided) leaves on CAP over DURATION.

    With a conductance on the node the variance settles at white / (4 g C),
    the node's stationary noise, instead of growing with the duration.
    """
    if white < 0 or duration <= 0 or cap <= 0 or conductance < 0:
        raise NoiseError("accumulated noise needs white >= 0, duration > 0, cap > 0 and g >= 0")
    if conductance == 0:
        return float(np.sqrt(white * duration / 2) / cap)
    settle = -np.expm1(-2 * duration * conductance / cap)
    return float(np.sqrt(white / (4 * conductance * cap) * settle))


def edge_jitter(sigma_v, slope):
    """rms edge jitter from the rms noise voltage and the slope (V/s) at the threshold."""
    if not (np.isfinite(sigma_v) and np.isfinite(slope)) or sigma_v < 0 or slope == 0:
        raise NoiseError("edge jitter needs a finite sigma >= 0 and a non-zero slope")
    return float(sigma_v / abs(slope))


# ring structure

def subckt(text, name):
    """Ports and element lines of subcircuit NAME in a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    lines = [line.split() for line in match.group(2).splitlines()
             if line.strip() and not line.lstrip().startswith(("*", "+", "."))]
    return match.group(1).split(), lines


def ring_structure(text, name="vco"):
    """Stage nodes of the ring loop, the kicked node, its input and its supply nodes.

    The loop is the longest cycle of gate-to-drain links between internal
    nodes. A supply node is a non-rail source of a device that drives the
    kicked node; it is shared when it also feeds another loop node.
    """
    ports, lines = subckt(text, name)
    devices = [line[1:5] for line in lines if line[0][0] in "nNmM" and len(line) >= 5]
    internal = {node for device in devices for node in device} - set(ports)
    links = {}
    for drain, gate, source, _ in devices:
        if gate in internal and drain in internal and gate != drain:
            links.setdefault(gate, set()).add(drain)

    best = []

    def walk(path, seen):
        nonlocal best
        for nxt in sorted(links.get(path[-1], ())):
            if nxt == path[0] and len(path) > len(best):
                best = list(path)
            elif nxt not in seen and nxt > path[0]:
                walk(path + [nxt], seen | {nxt})

    for start in sorted(links):
        walk([start], {start})
    if len(best) < 3:
        raise NoiseError(f"no ring loop of three or more stages found in {name}")
    node, previous = best[0], best[-1]
    rails = {"vdd", "vss"}
    drivers = [d for d in devices if d[1] == previous and node in (d[0], d[2])]
    supplies = {}
    for drain, _, source, _ in drivers:
        far = source if drain == node else drain
        if far in rails or far not in internal:
            continue
        others = [d for d in devices if far in (d[0], d[2]) and ({d[0], d[2]} & (set(best) - {node}))]
        supplies[far] = bool(others)
    return {"loop": best, "node": node, "input": previous, "supplies": supplies}


def internal_nodes(text, name):
    ports, lines = subckt(text, name)
    nodes = set()
    for line in lines:
        count = 4 if line[0][0] in "nNmM" else 2 if line[0][0] in "rRcC" else 0
        nodes.update(line[1:1 + count])
    return sorted(nodes - set(ports) - {"0"})


# DC decks at a bias point

def state_at(vectors, time):
    """Node voltages at TIME from a transient's vectors, device-internal nodes left out."""
    return {name[2:-1]: float(np.interp(time, vectors["time"], values))
            for name, values in vectors.items() if name.startswith("v(") and "#" not in name}


SOURCE = re.compile(r"^(v\S*)\s+(\S+)\s+(\S+)\s+(pwl|pulse)\s*\(", re.IGNORECASE)


def held_deck(circuit, state, holds, probes, name, cap_probe=None, fmax=NOISE_FSTOP):
    """A DC deck at a bias point with .noise of the short-circuit current into each probe.

    CIRCUIT holds the netlist lines of a transient deck. Its PWL and PULSE
    sources take their value in STATE, every node in STATE but the bias cell's becomes a
    .nodeset, each node in HOLDS is held by a source vhold<i>, and PROBES
    names the sources whose current noise is written, each to NAME_<source>.dat.
    KLU is dropped, since it breaks .noise.
    """
    lines = []
    for line in circuit:
        low = line.lower()
        if low.startswith(".ic"):
            continue
        if low.startswith(".options"):
            # An off band switch leaves its bank node floating at DC, which failed the
            # operating point at ff, so every node gets 1 Tohm to ground.
            line = re.sub(r"\s+klu\b", "", line, flags=re.IGNORECASE) + " rshunt=1e12"
        match = SOURCE.match(line)
        if match:
            source, plus, minus = match.group(1), match.group(2).lower(), match.group(3).lower()
            missing = [node for node in (plus, minus) if node != "0" and node not in state]
            if missing:
                raise NoiseError(f"{name}: no transient value of {', '.join(missing)} for {source}")
            value = state.get(plus, 0.0) - state.get(minus, 0.0)
            line = f"{source} {plus} {minus} dc {value:.6g}" + (" ac 1" if source in probes else "")
        lines.append(line)
    # The bias cell carries its own nodeset. A second one from the transient state failed the
    # operating point at ff on one held point, and leaving it out moved no other deck's output.
    seeds = {node: value for node, value in state.items() if not node.startswith("xbias.")}
    lines += [line.replace(".ic", ".nodeset", 1) for line in spice.ic_lines(seeds)]
    sources = {}
    for index, (node, value) in enumerate(holds.items()):
        sources[node] = f"vhold{index}"
        excited = node in probes or node == cap_probe
        lines.append(f"vhold{index} {node} 0 dc {value:.6g}" + (" ac 1" if excited else ""))
    control = ["op"]
    for index in range(len(holds)):
        control += [f"let ihold{index} = i(vhold{index})", f"print ihold{index}"]
    for count, source in enumerate(probes):
        source = sources.get(source, source)
        lines.append(f"hprobe{count} probe{count} 0 {source} 1")
        control += [f"noise v(probe{count}) {source} dec {NOISE_PER_DECADE} {NOISE_FSTART:g} {fmax:g}",
                    f"setplot noise{2 * count + 1}", f"wrdata {name}_{count}.dat onoise_spectrum"]
    if cap_probe is not None:
        source = sources[cap_probe]

        # the other probes' sources must not drive the node's neighbours
        control += [f"alter {sources.get(p, p)} acmag=0" for p in probes if p != cap_probe]
        control += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                    f"let cap = abs(imag(i({source}))) / {2 * np.pi * CAP_FREQUENCY:.6g}", "print cap"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def run_held(circuit, state, holds, probes, folder, name, cap_probe=None, fmax=NOISE_FSTOP):
    """Hold currents, noise spectra (A^2/Hz by probe) and the node capacitance of one bias point."""
    folder = Path(folder)
    deck = held_deck(circuit, state, holds, probes, name, cap_probe, fmax)
    log = spice.run(deck, folder, name)
    names = [f"ihold{index}" for index in range(len(holds))] + (["cap"] if cap_probe else [])
    values = spice.measures(log, names)
    currents = {node: values[f"ihold{index}"] for index, node in enumerate(holds)}
    spectra = {}
    for count, probe in enumerate(probes):
        data = np.loadtxt(folder / f"{name}_{count}.dat", ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 4:
            raise spice.SimulationError(f"{name}: noise spectrum of {probe} cut short")
        spectra[probe] = (data[:, 0], data[:, 1] ** 2)
    return currents, spectra, values.get("cap")


def flatten(lines, library):
    """Devices, resistors and capacitors of a deck with subcircuits expanded, nodes lower case."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)", library, re.IGNORECASE | re.MULTILINE):
        cells[match.group(1).lower()] = subckt(library, match.group(1))
    flat = []

    def expand(rows, prefix, ports):
        def node(name):
            name = name.lower()
            return "0" if name == "0" else ports.get(name, prefix + name)

        for row in rows:
            kind = row[0][0].lower()
            if kind == "x":
                inner, inner_rows = cells[row[-1].lower()]
                expand(inner_rows, f"{prefix}{row[0].lower()}.",
                       {p.lower(): node(n) for p, n in zip(inner, row[1:-1])})
            elif kind in "nm" and len(row) >= 5:
                flat.append((kind, [node(n) for n in row[1:5]], row[5:]))
            elif kind in "rc" and len(row) >= 4:
                flat.append((kind, [node(n) for n in row[1:3]], row[3:]))

    expand([line.split() for line in lines if line.strip() and line.strip()[0] not in "*.+"], "", {})
    return flat


def local_deck(header, flat, state, out, tracking, name):
    """The elements on node OUT and on the nodes that track it, every other node held.

    TRACKING holds the nodes that follow OUT through a closed switch (a DTC
    bank behind its switch), which stay free so their capacitance and the
    switch's noise reach OUT as they do in the circuit. OUT is held by vhold0,
    whose short-circuit current noise is written through hprobe0.
    """
    cluster = {out} | set(tracking)
    chosen = [element for element in flat if cluster & set(element[1])]
    if not chosen:
        raise NoiseError(f"{name}: no element on {out}")
    lines = list(header)
    for index, (kind, nodes, rest) in enumerate(chosen):
        prefix = "N" if kind in "nm" else kind.upper()
        lines.append(f"{prefix}local{index} {' '.join(nodes)} {' '.join(rest)}")
    neighbours = sorted({n for _, nodes, _ in chosen for n in nodes} - cluster - {"0"})
    missing = [n for n in sorted(cluster) + neighbours if n not in state]
    if missing:
        raise NoiseError(f"{name}: no transient value of {', '.join(missing)}")
    lines += [f"vfix{index} {node} 0 dc {state[node]:.6g}" for index, node in enumerate(neighbours)]
    lines += [f".nodeset v({node})={state[node]:.6g}" for node in sorted(cluster - {out})]
    lines += [f"vhold0 {out} 0 dc {state[out]:.6g} ac 1", "hprobe0 probe0 0 vhold0 1"]
    return lines


def tracking_nodes(flat, wave, out, start, stop):
    """Nodes next to OUT whose voltage stays within TRACKING_V of it from START to STOP.

    A DTC bank joins the ramp only once the ramp is a threshold below vdd, so
    the window is kept short, just ahead of the decision.
    """
    grid = np.linspace(start, stop, 21)
    followed = np.interp(grid, wave["time"], wave[f"v({out})"])
    found = set()
    for _, nodes, _ in flat:
        if out not in nodes:
            continue
        for node in set(nodes) - {out, "0"}:
            values = wave.get(f"v({node})")
            if values is not None and np.max(np.abs(np.interp(grid, wave["time"], values)
                                                    - followed)) < TRACKING_V:
                found.add(node)
    return found


# ring

def lock_point(blocks, lock=None):
    """Band, vctrl and expected frequency of the ring's lock point."""
    curves, vctrl = blocks.ring.freq, np.asarray(blocks.ring.vctrl, float)
    if not curves:
        raise NoiseError("the ring has no tuning curves")
    if lock is None:
        bands = sorted(curves)
        band, control = bands[len(bands) // 2], float(np.clip(LOCK_VCTRL, vctrl[0], vctrl[-1]))
    else:
        band, control = lock
        if band not in curves or not vctrl[0] <= control <= vctrl[-1]:
            raise NoiseError(f"lock point {lock} is outside the ring's curves")
    return band, control, float(np.interp(control, vctrl, curves[band]))


def ring_circuit(corner, band, vctrl, title):
    vdd = corner.vdd
    return [f"* {title}", corner.includes().rstrip(), f".include {ROOT / 'spice/divider.sp'}",
            f".param rscale={corner.rscale} cscale={corner.cscale} cwire={corner.cwire}",
            f".temp {corner.temp}", ".options method=trap vntol=1e-5 klu",
            f"vdd vdd 0 {vdd}", f"vhi high 0 {vdd}", "rhi high hi 100",
            "xbias vdd 0 nbias pbias bias",
            f"vset set 0 {vctrl}", "rset set vctrl 1k", "cset vctrl 0 1p",
            f"xvco vdd 0 vctrl nbias {' '.join(ring.band_bits(band))} 0 0 out vco",
            "cwire_out out 0 {cwire}",

            # out drives the divider's input buffer and the output buffer, as on the chip
            "xload out load vdd 0 divider_inv", "cwire_load load 0 {cwire}",
            "xobuf vdd 0 out clk obuf", f"cphy clk 0 {ring.PHY_LOAD}"]


def kick_pwl(times, charge):
    level = charge / (KICK_FLAT + KICK_EDGE)
    points = [(0.0, 0.0)]
    for centre in times:
        half = KICK_FLAT / 2
        points += [(centre - half - KICK_EDGE, 0.0), (centre - half, level),
                   (centre + half, level), (centre + half + KICK_EDGE, 0.0)]
    return "\n".join(f"+ {t:.9g} {v:.6g}" for t, v in points)


def kick_plan(targets, period, seed):
    """Kick times, targets and settling periods, one kick a window, at seeded phases."""
    rng = np.random.default_rng(seed)
    plan = []
    start = WARMUP + LEAD_PERIODS * period
    for target, count, window, settle in targets:
        for slot in rng.permutation(count):
            plan.append((start + (slot + 0.5) / count * period, target, settle))
            start += window * period
    return plan, start + period


def ring_noise(corner, folder, blocks, lock=None, seed=SEED):
    folder = Path(folder)
    text = Path(corner.netlist).read_text()
    shape = ring_structure(text)
    band, vctrl, expected = lock_point(blocks, lock)
    node, supplies = shape["node"], shape["supplies"]
    period = 1 / expected

    # one transient with every kick
    targets = [(node, NODE_KICKS, NODE_WINDOW, NODE_SETTLE)]
    targets += [(supply, SUPPLY_KICKS, SUPPLY_WINDOW, SUPPLY_SETTLE) for supply in supplies]
    plan, stop = kick_plan(targets, period, seed)
    circuit = ring_circuit(corner, band, vctrl, "ring impulse sensitivity")
    deck = list(circuit)
    for index, (target, *_) in enumerate(targets):
        times = [t for t, where, _ in plan if where == target]
        deck += [f"ikick{index} 0 xvco.{target} pwl(", kick_pwl(times, KICK_CHARGE), "+ )"]
    saved = ([f"v(xvco.{n})" for n in internal_nodes(text, "vco")]
             + [f"v(xbias.{n})" for n in internal_nodes(text, "bias")]
             + ["v(nbias)", "v(pbias)", "v(vctrl)", "v(out)"])
    step = period / STEPS_PER_CYCLE
    deck += [f".ic v(xvco.{node})=0.05", ".control", "save " + " ".join(saved),
             f"tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}",
             "set filetype=binary", "write ring.raw", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "ring")
    wave = spice.read_raw_all(folder / "ring.raw")
    time, voltage = wave["time"], wave[f"v(xvco.{node})"]

    first = plan[0][0]
    quiet = (time > first - 3 * period) & (time < first)
    bottom, top = voltage[quiet].min(), voltage[quiet].max()
    edges = rising_edges(time, voltage, bottom + 0.25 * (top - bottom), top - 0.25 * (top - bottom))
    steps, phases = phase_shifts(edges, [p[0] for p in plan], [p[2] for p in plan],
                                 guard=KICK_FLAT / 2 + KICK_EDGE)
    carrier = 1 / float(np.median(np.diff(edges[edges < first])[-4:]))
    print("# ISF samples (target, phase, rad/fC): " + " ".join(
        f"{where}:{x:.2f}:{step / KICK_CHARGE * 1e-15:.3f}"
        for (_, where, _), x, step in zip(plan, phases, steps)), file=sys.stderr)

    # bias points over one quiet period
    edge = edges[edges < first - 1.2 / carrier][-1]
    hold_phases = 2 * np.pi * np.arange(HOLD_PHASES) / HOLD_PHASES
    held = {f"xvco.{n}": n for n in [node, shape["input"], *supplies]}
    points = []
    for index, phase in enumerate(hold_phases):
        state = state_at(wave, edge + phase / (2 * np.pi) / carrier)
        holds = {full: state[full] for full in held}
        probes = [f"xvco.{node}"] + [f"xvco.{s}" for s in supplies]
        _, spectra, cap = run_held(circuit, state, holds, probes, folder / "held",
                                   f"point{index}", cap_probe=f"xvco.{node}")
        fits = {held[p]: densities(*spectra[p], carrier) for p in probes}
        points.append((fits, cap, state, spectra))

    # bias cell share of the supply node's noise, nbias held at the first point
    bias_note = ""
    if supplies:
        supply = f"xvco.{next(iter(supplies))}"
        state = points[0][2]
        holds = {full: state[full] for full in held} | {"nbias": state["nbias"]}
        _, cut, _ = run_held(circuit, state, holds, [supply], folder / "held", "nobias")
        free = points[0][3]
        shares = []
        for freq in (1e4, OFFSET):
            with_bias = np.interp(np.log(freq), np.log(free[supply][0]), free[supply][1])
            without = np.interp(np.log(freq), np.log(cut[supply][0]), cut[supply][1])
            shares.append(max(0.0, 1 - without / with_bias) * 100)
        bias_note = (f"estimate: the bias cell gives {shares[0]:.0f}% of the ring supply current "
                     f"noise at 10 kHz and {shares[1]:.0f}% at 1 MHz")

    return combine_ring(shape, plan, steps, phases, hold_phases, points, carrier,
                        float(top - bottom), bias_note)


def combine_ring(shape, plan, steps, phases, hold_phases, points, carrier, swing, bias_note):
    """Phase noise of the ring from the ISF of each kicked node and its noise over the cycle."""
    grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    stages = len(shape["loop"])
    targets = [shape["node"]] + list(shape["supplies"])
    white_sum = flicker_sum = 0.0
    offset_sums = np.zeros(RING_OFFSETS.size)
    figures = {}
    for target in targets:
        chosen = np.array([where == target for _, where, _ in plan])
        sensitivity = steps[chosen] / KICK_CHARGE
        _, _, fit = isf_fit(phases[chosen], sensitivity)
        white, flicker, high = (np.array([p[0][target][i] for p in points]) for i in range(3))
        white_x, flicker_x, high_x = (np.interp(grid, hold_phases, values, period=2 * np.pi)
                                      for values in (white, flicker, high))
        count = stages if target == shape["node"] or not shape["supplies"][target] else 1

        # The dc part of the ISF takes the noise near dc and the harmonics take it near the
        # carrier's multiples, which differ where the bias chain's noise rolls off.
        gamma = fit(grid)
        dc_part = np.mean(gamma * np.sqrt(white_x)) ** 2
        harmonics = np.mean(gamma ** 2 * high_x) - np.mean(gamma * np.sqrt(high_x)) ** 2
        white_sum += count * (dc_part + harmonics)

        # The same with the density at each offset, less its flicker fit, for a source
        # whose noise is filtered (the ring's nbias filter puts a pole near 245 kHz).
        for index, offset in enumerate(RING_OFFSETS):
            level = np.array([max(at_frequency(*p[3][f"xvco.{target}"], offset) - p[0][target][1] / offset, 0.0)
                              for p in points])
            level_x = np.interp(grid, hold_phases, level, period=2 * np.pi)
            offset_sums[index] += count * (np.mean(gamma * np.sqrt(level_x)) ** 2 + harmonics)
        flicker_sum += count * np.mean(gamma * np.sqrt(flicker_x)) ** 2
        figures.setdefault("parts", []).append(
            (target, count, phase_noise_dbc(count * (dc_part + harmonics), OFFSET),
             float(flicker.mean() / white.mean())))
        if target == shape["node"]:
            q_max = float(np.mean([p[1] for p in points])) * swing
            gamma_dc, gamma_rms, _ = isf_fit(phases[chosen], sensitivity * q_max)
            figures.update(gamma_dc=gamma_dc, gamma_rms=gamma_rms, q_max=q_max,
                           device_corner=float(flicker.mean() / white.mean()),
                           node_white=float(white.mean()))
    for target, count, dbc, corner in figures["parts"]:
        print(f"# ring {target} (x{count}): L(1 MHz) {dbc:.1f} dBc/Hz, device flicker corner "
              f"{corner / 1e3:.0f} kHz", file=sys.stderr)
    supplies = [10 ** (dbc / 10) for target, _, dbc, _ in figures["parts"] if target != shape["node"]]
    figures["supply_dbc"] = float(10 * np.log10(sum(supplies))) if supplies else -np.inf
    figures["offsets_dbc"] = [phase_noise_dbc(total, offset) for total, offset in zip(offset_sums, RING_OFFSETS)]
    print("# ring white L at offsets (Hz: dBc/Hz): " + " ".join(
        f"{offset:.3g}: {dbc:.1f}" for offset, dbc in zip(RING_OFFSETS, figures["offsets_dbc"])), file=sys.stderr)
    figures.update(carrier=carrier, white_dbc=phase_noise_dbc(white_sum, OFFSET),
                   cubic_corner=float(flicker_sum / white_sum), bias_note=bias_note,
                   samples=int(len(plan)))
    return figures


# edge blocks

def dtc_point(blocks, carrier):
    """The DTC code whose delay is one carrier period above code 0, and its delay."""
    codes = np.asarray(blocks.dtc.codes, float)
    delay = np.asarray(blocks.dtc.delay, float)
    if codes.size < 2 or np.any(np.diff(delay) <= 0):
        raise NoiseError("the DTC delay must rise with its code")
    code = int(round(np.interp(delay[0] + 1 / carrier, delay, codes)))
    return code, float(np.interp(code, codes, delay))


def chain_circuit(corner, code, vctrl, dtc_delay):
    vdd = corner.vdd
    ramp = f"pwl(0 0 {SUPPLY_RAMP:g} {vdd})"
    lines = ["* reference buffer, DTC, PFD and pump", corner.includes().rstrip(),
             f".param rscale={corner.rscale} cscale={corner.cscale} cwire={corner.cwire}",
             f".temp {corner.temp}", ".options method=trap", BENCH_CELLS.strip(),
             f"vdd vdd 0 {ramp}", f"vhigh high 0 {ramp}",
             f"vlock vctrl 0 pwl(0 0 {SUPPLY_RAMP:g} {vctrl})",
             *reference(vdd, FIRST_EDGE),

             # div arrives with refd, as in lock
             f"vdiv div_src 0 PULSE(0 {vdd} {FIRST_EDGE + dtc_delay:.6g} {EDGE} {EDGE} "
             f"{TREF / 2 - EDGE:.6g} {TREF:.6g})",
             "rdiv div_src div_gate 200", "xdiv1 div_gate div_mid vdd 0 bench_inv",
             "xdiv2 div_mid div vdd 0 bench_inv",
             "xbias vdd 0 nbias pbias bias",
             f"xdtc vdd 0 ref_in refd {' '.join(f'code{i}' for i in range(10))} dtc",
             # The wide latch has two stable states at power-up, so the clear holds it low
             # until just before the first reference edge.
             f"vclear wide_clear_src 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd} {FIRST_EDGE - 2 * EDGE:.6g} {vdd} "
             f"{FIRST_EDGE - EDGE:.6g} 0)",
             "rwide_clear wide_clear_src wide_clear 200",
             "xpfd vdd 0 refd div up upb dn dnb sense wide wide_clear 0 0 pfd",
             "xcp vdd 0 up upb dn dnb vctrl nbias " + " ".join(
                 [f"icp{i}" for i in range(4)] + [f"trim{i}" for i in range(5)]) + " cp"]
    for name, value, width in (("code", code, 10), ("icp", ICP, 4), ("trim", TRIM, 5)):
        lines += [f"r{name}{i} {name}{i} {'high' if value >> i & 1 else '0'} 200" for i in range(width)]
    return lines


def crossing(time, value, level, after):
    found = measure.crossings(time, value, level, "both")
    found = found[found > after]
    if found.size == 0:
        raise measure.MeasurementError(f"no crossing of {level:.3g} V after {after:.4g} s")
    return float(found[0])


def stage_points(wave, stages, start, vdd):
    """Bias point, slope and swing time of each stage on an edge that starts after START.

    A stage is read at its own vdd/2 crossing, or at the next stage's one
    where its output is still moving then (a slow ramp into a sharper stage
    decides at that stage's threshold, not at vdd/2).
    """
    time = wave["time"]
    begin = crossing(time, wave[f"v({stages[0][0]})"], vdd / 2, start) - 5e-12
    crossings = [crossing(time, wave[f"v({out})"], vdd / 2, begin) for _, out in stages]
    points = []
    for k, (node_in, node_out) in enumerate(stages):
        out = wave[f"v({node_out})"]
        rate = np.gradient(out, time)
        at = crossings[k]
        if k + 1 < len(stages) and crossings[k + 1] > at:
            later = crossings[k + 1]
            if np.interp(later, time, rate) / np.interp(at, time, rate) > STILL_MOVING:
                at = later
        slope = float(np.interp(at, time, rate))
        level = float(np.interp(at, time, out))
        duration = abs(float(np.interp(begin, time, out)) - level) / abs(slope)
        points.append({"in": node_in, "out": node_out, "time": at, "slope": slope,
                       "duration": duration})
    return points


def stage_jitter(header, flat, wave, point, folder, name):
    """rms jitter that a stage adds to its edge, from its current noise while its output swings."""
    state = state_at(wave, point["time"])
    top = 1 / (2 * np.pi * point["duration"])
    tracking = tracking_nodes(flat, wave, point["out"], point["time"] - 0.1 * point["duration"],
                              point["time"])
    lines = local_deck(header, flat, state, point["out"], tracking, name)
    control = [f"noise v(probe0) vhold0 dec {NOISE_PER_DECADE} {NOISE_FSTART:g} {max(10 * top, 1e10):g}",
               "setplot noise1", f"wrdata {name}_0.dat onoise_spectrum",
               f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
               f"let cap = abs(imag(i(vhold0))) / {2 * np.pi * CAP_FREQUENCY:.6g}", "print cap",
               "let conductance = abs(real(i(vhold0)))", "print conductance"]
    log = spice.run("\n".join(lines + [".control", "op", *control, ".endc", ".end"]) + "\n",
                    folder, name)
    found = spice.measures(log, ["cap", "conductance"])
    cap, conductance = found["cap"], found["conductance"]
    data = np.loadtxt(Path(folder) / f"{name}_0.dat", ndmin=2)
    white, _ = split_noise(data[:, 0], data[:, 1] ** 2, top)
    sigma_v = accumulated_sigma_v(white, point["duration"], cap, conductance)
    jitter = edge_jitter(sigma_v, point["slope"])
    print(f"# {name}: {point['in']} -> {point['out']}: {white:.3g} A2/Hz, {cap * 1e15:.2f} fF, "
          f"{conductance * 1e6:.1f} uS, "
          f"{point['duration'] * 1e12:.1f} ps, {jitter * 1e15:.1f} fs", file=sys.stderr)
    return jitter


def on_time(wave, vdd, start, stop):
    """Time both pump sources are steered into vctrl (upb low and dn high).

    In lock the DTC lines refd up with div, so the pump conducts for the
    reset overlap alone, whatever the offset of the bench's div edge.
    """
    grid = np.linspace(start, stop, 40001)
    upb = np.interp(grid, wave["time"], wave["v(upb)"])
    dn = np.interp(grid, wave["time"], wave["v(dn)"])
    return float(np.count_nonzero((upb < vdd / 2) & (dn > vdd / 2)) * (grid[1] - grid[0]))


def edge_noise(corner, folder, blocks, carrier, vctrl, supply_state):
    folder = Path(folder)
    vdd = corner.vdd
    text = Path(corner.netlist).read_text()
    code, dtc_delay = dtc_point(blocks, carrier)
    circuit = chain_circuit(corner, code, vctrl, dtc_delay)
    saved = [f"v({n})" for n in ("vdd", "ref_src", "ref_gate", "ref_mid", "ref_in", "div_src", "div_gate",
                                 "div_mid", "div", "refd", "up", "upb", "dn", "dnb", "vctrl",
                                 "nbias", "pbias", "high", "wide_clear_src", "wide_clear")]
    for cell, name in (("xdtc", "dtc"), ("xpfd", "pfd"), ("xcp", "cp"), ("xbias", "bias")):
        saved += [f"v({cell}.{n})" for n in internal_nodes(text, name)]
    edge = FIRST_EDGE + TREF
    stop = edge + dtc_delay + 0.6e-9
    deck = circuit + [".control", "save " + " ".join(saved),
                      f"tran {CHAIN_STEP:g} {stop:.6g} 0 {CHAIN_STEP:g}",
                      "set filetype=binary", "write chain.raw", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "chain")
    wave = spice.read_raw_all(folder / "chain.raw")

    header = ["* local noise of one stage", corner.includes().rstrip(),
              f".param rscale={corner.rscale} cscale={corner.cscale} cwire={corner.cwire}",
              f".temp {corner.temp}"]
    flat = flatten(circuit, text + BENCH_CELLS)
    start = edge - 10e-12
    jitter = {}
    for block, stages in (("ref", REFERENCE_STAGES), ("dtc", DTC_STAGES), ("up", UP_STAGES),
                          ("dn", DN_STAGES)):
        points = stage_points(wave, stages, start, vdd)
        jitter[block] = float(np.sqrt(sum(
            stage_jitter(header, flat, wave, point, folder / "held", f"{block}{k}") ** 2
            for k, point in enumerate(points))))

    # pump with both sources steered into vctrl, bias cell started from the ring's state
    on = on_time(wave, vdd, edge - 0.2e-9, edge + TREF / 2)
    state = state_at(wave, stop) | {k: v for k, v in supply_state.items() if k.startswith("xbias.")}
    holds = {"up": vdd, "upb": 0.0, "dn": vdd, "dnb": 0.0}
    pump = [line for line in circuit if not line.lower().startswith(("xdtc", "xpfd", "rcode"))]
    _, spectra, _ = run_held(pump, state | holds, holds, ["vlock"], folder / "held", "pump")
    white, flicker = split_noise(*spectra["vlock"], NOISE_FSTOP)
    return {"code": code, "dtc": jitter["dtc"], "ref": jitter["ref"],
            "pfd": float(np.hypot(jitter["up"], jitter["dn"])), "pump_white": white,
            "pump_corner": flicker / white, "on_fraction": on * blocks.fref}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def estimate(corner, folder, blocks, lock=None):
    """Device-noise estimate at CORNER, every figure an estimate.

    ASAP7's model cards carry no noise parameters, so BSIM-CMG's default noise
    coefficients stand. LOCK is the ring's (band, vctrl); by default the middle
    band at 0.3 V.
    """
    started = cpu_seconds()
    folder = Path(folder)
    ring_figures = ring_noise(corner, folder / "ring", blocks, lock)
    _, vctrl, _ = lock_point(blocks, lock)
    supply = spice.final_state(folder / "ring" / "ring.raw")
    edges = edge_noise(corner, folder / "edges", blocks, ring_figures["carrier"], vctrl, supply)
    print(f"# noise estimate at {corner.name}: {cpu_seconds() - started:.0f} s of CPU", file=sys.stderr)
    return Noise(ring_carrier_hz=ring_figures["carrier"], ring_white_dbc=ring_figures["white_dbc"],
                 ring_flicker_corner_hz=ring_figures["cubic_corner"],
                 pump_a2_per_hz=edges["pump_white"], pump_on_fraction=edges["on_fraction"],
                 dtc_jitter_s=edges["dtc"], pfd_jitter_s=edges["pfd"], ref_jitter_s=edges["ref"],
                 bias_note=ring_figures["bias_note"], ring_gamma_rms=ring_figures["gamma_rms"],
                 ring_gamma_dc=ring_figures["gamma_dc"], ring_supply_dbc=ring_figures["supply_dbc"],
                 ring_device_corner_hz=ring_figures["device_corner"],
                 pump_flicker_corner_hz=edges["pump_corner"], dtc_code=edges["code"],
                 ring_offsets_hz=[float(f) for f in RING_OFFSETS], ring_offsets_dbc=ring_figures["offsets_dbc"])
