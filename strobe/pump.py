"""Charge pump and loop filter decks, and measurements for them and the reference spur."""
import re
from pathlib import Path

import numpy as np

from strobe.measure import MeasurementError, checked
from strobe.spice import SimulationError, measures, read_wrdata, run


def window_error_pct(vctrl, current, low, high):
    """Worst deviation of CURRENT over vctrl LOW to HIGH from its value at the window centre."""
    vctrl, current = checked(vctrl, current, "sweep")
    if not (vctrl[0] <= low < high <= vctrl[-1]):
        raise MeasurementError("window lies outside the sweep")
    centre = np.interp(0.5 * (low + high), vctrl, current)
    if centre == 0:
        raise MeasurementError("no current at the window centre")
    inside = (vctrl >= low) & (vctrl <= high)
    points = np.concatenate([np.interp([low, high], vctrl, current), current[inside]])
    return float(np.max(np.abs(points / centre - 1)) * 100)


def step_max_pct(currents, reference=None):
    """Largest step between adjacent codes, in percent.

    Each step is taken against REFERENCE when given, else against the
    smaller of its two codes. Currents must rise with the code.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)):
        raise MeasurementError("need two or more finite currents")
    steps = np.diff(currents)
    if np.any(steps <= 0):
        raise MeasurementError("current does not rise with the code at code "
                               + str(int(np.argmax(steps <= 0))))
    base = currents[:-1] if reference is None else np.full(steps.size, float(reference))
    return float(np.max(steps / base) * 100)


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude of VALUE's component at FREQUENCY over whole CYCLES from START."""
    time, value = checked(time, value)
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("need a positive frequency and a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("the cycles run past the waveform")
    grid = np.linspace(start, stop, 400 * int(cycles) + 1)
    wave = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    span = stop - start
    cosine = 2 / span * np.trapezoid(wave * np.cos(phase), grid)
    sine = 2 / span * np.trapezoid(wave * np.sin(phase), grid)
    return float(np.hypot(cosine, sine))


def spur_dbc(ripple_amplitude, kvco, fref):
    """Reference sideband of narrow-band FM by a ripple of the given fref amplitude."""
    if not (kvco > 0 and fref > 0 and np.isfinite(ripple_amplitude)) or ripple_amplitude < 0:
        raise MeasurementError("need a ripple amplitude, a positive gain and a reference")
    if ripple_amplitude == 0:
        return float("-inf")
    return float(20 * np.log10(kvco * ripple_amplitude / (2 * fref)))


def secant_root(points):
    """Offset where a straight line through the last two (offset, charge) points crosses zero."""
    if len(points) < 2:
        raise MeasurementError("need two or more (offset, charge) points")
    (x0, q0), (x1, q1) = [(float(x), float(q)) for x, q in points[-2:]]
    if not all(np.isfinite([x0, q0, x1, q1])):
        raise MeasurementError("offset or charge is not finite")
    if x0 == x1 or q0 == q1:
        raise MeasurementError("net charge does not change with the offset")
    return x1 - q1 * (x1 - x0) / (q1 - q0)


def ripple_amplitude(time, value, frequency, start, cycles):
    """Fundamental of VALUE at FREQUENCY after the drift between the window's ends is taken out.

    A small residual net charge leaves vctrl ramping, and a ramp has a
    component at every harmonic of the window, so the straight line through
    the two ends is removed first.
    """
    time, value = checked(time, value)
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("the cycles run past the waveform")
    ends = np.interp([start, stop], time, value)
    line = ends[0] + (ends[1] - ends[0]) * (time - start) / (stop - start)
    return fourier_amplitude(time, value - line, frequency, start, cycles)


def cycle_charges(time, current, edges, lead):
    """Charge of CURRENT in each reference cycle, taken from LEAD before one edge to LEAD before the next."""
    time, current = checked(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("need two or more rising edge times")
    bounds = edges - lead
    if bounds[0] < time[0] or bounds[-1] > time[-1] * (1 + 1e-12):
        raise MeasurementError("the cycles run past the waveform")
    running = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.diff(np.interp(bounds, time, running))


def charge_gain_errors(errors, charges, up, dn):
    """Relative error of each cycle's charge, and of the charge-to-error slope, against the DC currents.

    ERRORS are phase errors in s, positive where div is late and UP fires;
    CHARGES are the charges those cycles put into vctrl beyond a cycle at zero
    error. UP and DN are the DC currents in A. The slope is a least-squares
    line through every point against the same line through UP x error and
    DN x error. Returns the errors of the cycles and of the slope as fractions.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise MeasurementError("need one charge for each of two or more phase errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))) or np.any(errors == 0):
        raise MeasurementError("phase errors must be finite and non-zero, charges finite")
    if not (errors.min() < 0 < errors.max()):
        raise MeasurementError("phase errors must include both signs")
    if not (np.isfinite(up) and np.isfinite(dn) and up > 0 and dn > 0):
        raise MeasurementError("need positive UP and DN currents")
    expected = np.where(errors > 0, up, dn) * errors
    slope = np.polyfit(errors, charges, 1)[0] / np.polyfit(errors, expected, 1)[0]
    return charges / expected - 1, float(slope - 1)


def spread_pct(ratios):
    """1-sigma spread in percent of UP/DN current RATIOS taken over seeds."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < 3 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasurementError("need three or more positive, finite UP/DN ratios")
    return float(np.std(ratios - 1, ddof=1) * 100)


def trim_code(up, dn_by_code):
    """DN trim code whose current comes closest to UP, and whether UP lies inside the trim range.

    DN_BY_CODE holds the DN current at every code in order. With mismatch a
    carry can step back, so only the ends of the range must lie in order.
    """
    dn = np.asarray(dn_by_code, dtype=float)
    if not np.isfinite(up) or up <= 0 or dn.ndim != 1 or dn.size < 2 or not np.all(np.isfinite(dn)):
        raise MeasurementError("need a positive UP current and a DN current for every trim code")
    if dn[-1] <= dn[0]:
        raise MeasurementError("DN current does not rise over the trim range")
    code = int(np.argmin(np.abs(dn - up)))
    half_step = 0.5 * (dn[-1] - dn[0]) / (dn.size - 1)
    covered = dn.min() - half_step <= up <= dn.max() + half_step
    return code, bool(covered)


def bits(name, value, width):
    return {f"{name}{i}": (value >> i) & 1 for i in range(width)}


def drivers(names):
    # static levels through 1k, as from a register output
    lines = []
    for name in names:
        lines.append(f"V{name} {name}_drive 0 0")
        lines.append(f"R{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def alter(levels, vdd):
    return "\n".join(f"alter V{name} dc = {vdd if bit else 0}" for name, bit in levels.items())


def pump_state(up, dn):
    return {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}


FALLBACK_SHUNT = 1e9

# Test current of the ladder's source resistance: at 10 uA the op at ff did not converge
# with the current pulled out at the 0.3 vdd tap
PRECHARGE_TEST_A = 5e-6
CONTROLS = (["up", "upb", "dn", "dnb"] + [f"icp{i}" for i in range(4)]
            + [f"trim{i}" for i in range(5)])


def currents_deck(corner, netlist, held, cases, shunt=1e12):
    """DC deck that prints the pump's current into vctrl, held at HELD, for each case.

    CASES maps a name to the control levels of that case (see pump_state and
    bits). The bias cell feeds nbias, as in the loop.
    """
    body = []
    for name, levels in cases.items():
        body += [alter(levels, corner.vdd), "op", f"let {name} = i(Vctrl)", f"print {name}"]
    return pump_deck("pump currents into a held vctrl", corner, netlist, held, body, shunt)


def sweep_deck(corner, netlist, cases, step):
    """DC deck that writes the pump's current into vctrl, swept from 0 to vdd, for each
    case to NAME.txt, set up as in currents_deck."""
    body = []
    for name, levels in cases.items():
        body += [alter(levels, corner.vdd), f"dc Vctrl 0 {corner.vdd} {step:g}",
                 f"wrdata {name}.txt i(Vctrl)"]
    return pump_deck("pump currents against vctrl", corner, netlist, corner.vdd / 2, body)


def pump_deck(title, corner, netlist, held, body, shunt=1e12):
    vdd = corner.vdd
    body = "\n".join(body)
    return f"""* {title}
.include {corner.header}
.include {netlist}

* A deselected leg leaves a node floating between two off devices, which stalls the operating point.
.option rshunt={shunt:g}

Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vdd vss nbias pbias bias
Vctrl vctrl 0 {held}
{drivers(CONTROLS)}
Xcp vdd vss up upb dn dnb vctrl nbias icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 cp

.control
{body}
.endc
.end
"""


def sweep(corner, netlist, folder, name, cases, step):
    """vctrl and the current in A into it for each case of sweep_deck, by case name."""
    run(sweep_deck(corner, netlist, cases, step), folder, name)
    found = {}
    for case in cases:
        data = read_wrdata(Path(folder) / f"{case}.txt", ["current"])
        found[case] = (data["time"], data["current"])
    return found


def half_current_point(vctrl, current, centre, rising):
    """vctrl at which CURRENT first falls to half its value at CENTRE, going up from CENTRE
    when RISING and down otherwise, interpolated between the sweep's points."""
    vctrl, current = checked(vctrl, current, "sweep")
    if not vctrl[0] <= centre <= vctrl[-1]:
        raise MeasurementError(f"centre {centre:g} V lies outside the sweep")
    at_centre = np.interp(centre, vctrl, current)
    if at_centre == 0:
        raise MeasurementError("no current at the centre")
    side = vctrl > centre if rising else vctrl < centre
    outward = 1 if rising else -1
    points = np.concatenate(([centre], vctrl[side][::outward]))
    ratios = np.concatenate(([1.0], (current[side] / at_centre)[::outward]))
    below = np.nonzero(ratios <= 0.5)[0]
    if below.size == 0:
        raise MeasurementError(f"current stays above half its centre value to {points[-1]:g} V")
    k = below[0]
    return float(points[k - 1] + (0.5 - ratios[k - 1]) * (points[k] - points[k - 1])
                 / (ratios[k] - ratios[k - 1]))


def compliance(up, dn, centre):
    """[low, high]: vctrl at which the DN current falls to half its value at CENTRE going
    down, and the UP current going up. UP and DN are (vctrl, current) sweeps."""
    return [half_current_point(*dn, centre, False), half_current_point(*up, centre, True)]


def currents(corner, netlist, folder, name, held, cases):
    """Current in A into vctrl for each case of currents_deck, by case name."""
    log = run(currents_deck(corner, netlist, held, cases), folder, name)
    found = measures(log, list(cases))
    singular = singular_cases(log, list(cases))
    if singular:
        # At ff one seed's operating point went singular and left 3 A of UP
        # current. 1 Gohm shunts cure it and leak under 1 nA against tens of uA.
        again = {case: cases[case] for case in singular}
        log = run(currents_deck(corner, netlist, held, again, FALLBACK_SHUNT), folder, f"{name}_shunt")
        if singular_cases(log, list(again)):
            raise SimulationError(f"{name}: singular matrix in the operating point")
        found.update(measures(log, list(again)))
    return found


def singular_cases(log, names):
    """Cases whose operating point ngspice reported singular, from the order of the log."""
    singular, warned = [], False
    for line in log.splitlines():
        if "singular matrix" in line.lower():
            warned = True
        name = line.split("=")[0].strip()
        if "=" in line and name in names:
            if warned:
                singular.append(name)
            warned = False
    return singular


def precharge_deck(corner, codes, test_a=PRECHARGE_TEST_A):
    """DC deck that prints the filter's vctrl for each precharge code, and vctrl with TEST_A
    pushed into it and pulled out of it, whose difference gives the ladder's source resistance.

    The filter stands alone, since the pump adds only gates and sub-nA leakage
    on vctrl, and with the bias cell the operating point failed at ff.
    """
    vdd = corner.vdd
    body = []
    for code in codes:
        body += [alter(bits("pre", code, 2), vdd), "alter Itest dc = 0", "op", f"let pre{code} = v(vctrl)",
                 f"print pre{code}"]
        for sign, name in ((1, "push"), (-1, "pull")):
            body += [f"alter Itest dc = {sign * test_a:g}", "op", f"let {name}{code} = v(vctrl)", f"print {name}{code}"]
    body = "\n".join(body)
    return f"""* filter precharge levels and source resistance
{corner.includes()}.option rshunt=1e12

Vsupply vdd 0 {vdd}
{drivers(["pre0", "pre1"])}
Xlf vctrl 0 vdd pre0 pre1 lf
Itest 0 vctrl dc 0

.control
{body}
.endc
.end
"""


def source_ohms(pushed, pulled, test_a=PRECHARGE_TEST_A):
    """Source resistance from vctrl with TEST_A pushed in and pulled out."""
    ohms = (pushed - pulled) / (2 * test_a)
    if not np.isfinite(ohms) or ohms <= 0:
        raise MeasurementError(f"vctrl {pushed:.4g} V pushed against {pulled:.4g} V pulled gives no source resistance")
    return float(ohms)


def precharge_ladder(corner, folder, codes=(1, 2, 3)):
    """vctrl in V that each precharge code gives, and the ladder's source resistance in ohm
    at vctrl, by code, from one DC run."""
    log = run(precharge_deck(corner, codes), folder, "precharge")
    names = [f"{kind}{code}" for code in codes for kind in ("pre", "push", "pull")]
    found = measures(log, names)
    levels = {code: found[f"pre{code}"] for code in codes}
    ohms = {code: source_ohms(found[f"push{code}"], found[f"pull{code}"]) for code in codes}
    return levels, ohms


def trim_step(codes, currents, middle):
    """Least-squares change of current per trim step, as a fraction of the current at MIDDLE."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape or codes.size < 2 or np.ptp(codes) == 0:
        raise MeasurementError("a trim step needs two or more distinct codes, one current each")
    if not np.all(np.isfinite(currents)) or middle not in codes:
        raise MeasurementError("trim currents must be finite and include the middle code")
    reference = currents[int(np.nonzero(codes == middle)[0][0])]
    if reference <= 0:
        raise MeasurementError("no current at the middle trim code")
    return float(np.polyfit(codes, currents, 1)[0] / reference)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Value of a SPICE number such as 4k, 36p or 2.8e-12."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def filter_values(netlist, rscale, cscale):
    """R, C1 and C2 of the lf cell in NETLIST, with the corner's passive scales applied.

    R runs from vctrl to the node of C1, and C2 sits on vctrl itself; wire
    loads (Cwire_*) are left out.
    """
    inside = False
    parts = []
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lf"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0].lower() in "rc" and not words[0].lower().startswith("cwire"):
            parts.append(words)
    resistors = [w for w in parts if w[0][0].lower() == "r" and "vctrl" in w[1:3]]
    if len(resistors) != 1:
        raise MeasurementError(f"lf: {len(resistors)} resistors on vctrl, one expected")
    r_words = resistors[0]
    series = r_words[2] if r_words[1] == "vctrl" else r_words[1]
    values = {}
    for name, node in (("c1", series), ("c2", "vctrl")):
        found = [w for w in parts if w[0][0].lower() == "c" and node in w[1:3] and "vss" in w[1:3]]
        if len(found) != 1:
            raise MeasurementError(f"lf: {len(found)} capacitors from {node} to vss, one expected")
        values[name] = _scaled(found[0][3], {"cscale": cscale})
    return _scaled(r_words[3], {"rscale": rscale}), values["c1"], values["c2"]


def _scaled(text, scales):
    # {4k*rscale} as xschem writes it
    body = text.strip("{}")
    value, _, scale = body.partition("*")
    if scale and scale not in scales:
        raise MeasurementError(f"lf: unknown scale {scale!r} in {text}")
    return spice_number(value) * (scales[scale] if scale else 1.0)
